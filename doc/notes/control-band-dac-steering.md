# Band DAC: steering instead of switching

## What failed

The band DAC's cells switched their current sources off at the drain, as the fine DAC's once did (note "Fine DAC: steering instead of switching"). A cell whose line went low stopped its source, which fell into deep triode, and the charge under its l=2 gates moved onto nbias. nbias is restored only through the bias core's 125 kOhm into 40 pF, and vref and the fine DAC's local reference follow nbias through their own filters. Every band change therefore left the tail current and the swing moving for tens of microseconds. While the reference is there the loop follows that tail with the fine code. A reference lost before the tail has decayed freezes the code, and the held frequency then drifts by what remained of the tail.

The model gave a band step the fine code's fast lag alone, and the control path's own band-step runs lasted 300 ns, so no bench saw it.

## How the bench shows it

The model bench now steps the current path (bias, both DACs, V-to-I, the ring's tail units) from N = 8's band and lock code to N = 16's and runs 80 us (`blocks.band_step`). The tail current and vref give the DCO's fractional deviation from its settled frequency through the measured d ln f/d ln I and d ln f/d ln (VDD - vref), and the model's DCO takes it as a tail on six fixed lags. The holdover row loses the reference in the period in which a 400 to 800 MHz hop settles and in the period in which it ends (note "Phase-domain model").

Before the change, model bench block runs through `signoff sim` at each CI corner on the extracted core (`/work/runs/model/before_*`; the tt run integrated the band step with trapezoidal steps, the others with gear), deviation from the settled frequency after the step:

| Corner, codes | 0.3 us | 1 us | 3 us | 8 us | 16 us | 30 us | nbias, vref moved |
|---|---|---|---|---|---|---|---|
| tt, 1/197 to 7/169 | +2.05% | +1.59% | +0.93% | +0.16% | -0.07% | -0.03% | 4.82, 5.16 mV |
| ss, 3/132 to 11/225 | +2.28% | +1.97% | +1.26% | +0.31% | -0.11% | -0.09% | 7.17, 7.45 mV |
| ff, 0/158 to 4/181 | +1.40% | +1.11% | +0.55% | +0.03% | -0.04% | -0.01% | 3.09, 3.41 mV |

The tail current alone stays high for longer (+1.0% at 8 us at tt), but the dip of vref widens the swing and slows the ring, so the frequency falls back faster. A run of the whole DCO outside CI (both buffers, the same codes, 8.5 us after the step against a run held at the N = 16 code, tt, `/work/runs/model/dco_band_step.py`) read +1.93, 1.61, 1.24, 0.94, 0.51 and 0.17% at 0.3, 1, 2, 3, 5 and 8 us, which the prediction meets within 0.12% at every point.

Model rows on those parameters:

| Figure (model) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| holdover, loss as the hop settles (%) | 1.011 | 1.354 | 1.129 |
| holdover, loss as the hop ends (%) | 0.095 | 0.167 | 0.060 |
| holdover, loss in lock (%) | 0.032 | 0.020 | 0.036 |
| settling after a 400 to 800 MHz hop (us) | 3.46 | 3.48 | 3.46 |

The loss as the hop settles misses the row at every corner. The loss as the hop ends does not, because the loop follows the decaying tail with a phase error of about ten TDC steps, outside the lock detector's window, so lock comes about 11 us after the request (583 reference periods at tt). The RTL in Icarus around the same tt plant (a scratch cocotb test on the logic bench's harness, `/work/runs/model/cocotb`) ended the hop after 553 periods and held the loss at its end within 0.077%.

## Fix

Each unit cell is now a subcircuit of its own, `band_cell`, which steers its current to vdd through a dump switch of the output switch's size while its line is low. The source stays saturated in either state, because its drain sits one switch Vgs below vdd through either switch. Both switches are driven from the filtered gate, the dump switch's inverter near 1.0 V and the output switch's buffer near 0.7 V, so both are on together for 1 to 5 ns on every change. The sources, the gate filter, the decoder and the base current are unchanged.

The first version drove the output switch from the filtered gate and the dump switch through one inverter. The drain then fell to about 0.1 V at every change, and each change moved nbias by 1.8 mV at tt and 3.2 mV at ss for about 10 ns.

## After the fix

Control path, band and fine stepped from the N = 8 to the N = 16 code (60 us, 5 ns step, schematic leaves): the tail current is within 0.1% of its final value 91, 30 and 33 ns after the step at tt, ss and ff (25, 33 and 19 us before), and nbias moves 0.014, 0.024 and 0.012 mV. Every band's static current at fine 0 and 255 is within 0.002 uA of before at the three corners, and the osc bench's figures did not move. The decoder hazard steps now dip below their lower level by up to 0.006 band step for a few ns (0.002 before), from the output switch's charge on its buffered gate. The dumped current adds 0.56 to 0.60 mW to the control supply at the 800 MHz code.

Model bench through `signoff sim` at each CI corner after the change (`/work/runs/model/after_*`):

| Figure (model) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| deviation 0.3 us after the code step | -0.004% | -0.007% | -0.003% |
| holdover, loss as the hop settles (%) | 0.155 | 0.231 | 0.325 |
| holdover, loss as the hop ends (%) | 0.047 | 0.027 | 0.038 |
| settling after a 400 to 800 MHz hop (us) | 2.40 | 2.44 | 2.44 |
| jitter (estimate, ps) | 13.96 | | |

The RTL around the new tt plant ended the hop after 169 periods, detected the loss at its end 3.0 periods after the first missing edge, and held within 0.006%.

The clean-clone CI runs at 7bfa720 and 62e253c printed these model figures again, detection 3.0006, 3.0012 and 3.0003 periods (losses in lock), and the loop bench locked at every corner with 12.73, 15.44 and 11.86 mW of analog power (12.28, 15.27 and 11.2 mW at 302ab0f, before the change). The buffer bench's duty read 45.11 to 54.04% over the corners and samples at 7bfa720; the kit draws mismatch in instance order, so the cells' added devices changed every numbered sample.

## Cost in simulation time

Each cell now has 12 MOSFETs besides its gate filter, against 5 before (the four sources and one switch), so every deck with the band DAC costs more: the model bench's DCO deck at tt grew from 4,332 to 4,902 equations and took 19% longer (note "Run time of the benches"). A cell whose dump switch takes a shared bias on its gate instead of its own drivers would need 6 MOSFETs; it was begun and stopped without a result, and is not built.

## Not run

- Before CI, the osc bench ran on the new cells at the three corners and the buffer bench at ff (12 samples, lowest duty 45.11%, highest 51.27%, shortest pulse 0.613 ns). The loop bench ran in CI only.
- No mismatch run of the band step, and no band step at the crossings.
