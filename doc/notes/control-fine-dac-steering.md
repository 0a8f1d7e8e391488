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
