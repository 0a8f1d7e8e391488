# Fine DAC: steering instead of switching

## What failed

The fine DAC's cells switched their current sources off. A cell whose bit went low pulled its source drain to ground, so the source fell into triode and its channel charge moved onto nlf, the filtered gate that every cell shares. nlf sits behind 500 kOhm and 3.6 pF, so it took about 3 us to recover (doc/notes/loop-tuning-settling.md). In the closed loop every code change kicked the tail current by more than its static step, and the transistor run overshot (the first-loop review saw 0.59 MHz per LSB against 0.32 static).

The tail current after a code step, on the control path's testbench (bias, band DAC, fine DAC, V-to-I, 24 ring tails as load), tt, band 7, schematic:

| Step | Time after the step | Switched cells | Steered cells | Static step |
|---|---|---|---|---|
| fine 142 to 155 | 5 ns | 2.98 uA | 1.19 uA | 1.87 uA |
| | 50 ns | 2.56 uA | 1.87 uA | |
| | 1 us | 2.37 uA | 1.87 uA | |
| | 2.8 us | 2.14 uA | 1.87 uA | |
| fine 127 to 128 | 5 ns | 8.56 uA | 0.187 uA | 0.198 uA |
| | 100 ns | -0.099 uA | 0.198 uA | |
| | 2.8 us | 0.062 uA | 0.198 uA | |

With switched cells the 127/128 carry spiked to 43 static steps and then ran backwards for microseconds. nlf moved by up to 3 mV.

## Fix

Each cell now has a second switch, of the same size as its output switch, that takes its current to vdd while the bit is low, driven through a minimum inverter inside the block. The sources stay in saturation in both states, and only the overlap capacitance couples the drain swing to nlf. nlf now stays within 0.01 mV through either step, and the tail current settles to its static step with the V-to-I's pole (about 5 ns) and no slow tail.

The static figures did not move: at tt the fine LSB is 0.146 uA, the steps lie between 0.128 and 0.198 uA and the sweep is monotonic (`make control`), and the osc bench at tt gives the same cover, overlap, swing and supply sensitivity as before (`signoff sim ... osc --corner tt_27C_1v80`). The dumped current adds at most 37 uA at full scale to the control supply.

The step runs are a 3 us transient from the operating point with the code stepped at 100 ns through the logic buffers, 0.2 ns output step and 1 ns maximum step. Each took about 10 s on one core.

## In the loop

The loop bench at tt (`signoff sim signoff/skytileclock.toml loop --corner tt_27C_1v80`, schematic, one ngspice at a time) locked with the steered DAC. The transistor run started 5 TDC steps late in both cases:

| Fine DAC | Phase error per cycle (TDC steps) | Fine codes |
|---|---|---|
| switched (CI run at fcda05e) | 4.40, 4.15, 3.85, 2.51, 1.09, -1.35, -2.61, -3.66, -4.19, -4.78 | 142, 142, 144, 145, 143, 143, 141, 140, 139, 139 |
| steered | 4.35, 4.10, 3.79, 3.33, 2.45, 1.41, 0.62, 0.06, -0.54, -0.93 | 142, 142, 144, 145, 144, 143, 143, 142, 142, 142 |

With switched cells the same codes drove the phase 9 steps in ten cycles and past zero by almost 5 steps. With steered cells the correction follows the static fine step, and the phase settles near zero. The tuning error on the loop's loads was -0.30 LSB and the power 5.943 mW.
