# Ring load linearity

## What failed

With plain pfet_01v8 triode loads (two 4 um fingers, L = 0.3 um) and the replica tail at four of five units, the oscillating swing sagged at the bottom of the range. The dev testbench (schematic, bench tail mirror, vref = VDD - 0.40 V) gave these swing errors:

| Corner | 400 MHz | 800 MHz |
|---|---|---|
| tt_27C_1v80 | -14% | -1% |
| ss_125C_1v71 | -5% | +10% |
| ff_n40C_1v89 | -23% | -8% |
| ss_n40C_1v71 | -17% | +3% |

The spread of about 33% cannot be centred inside ±10% by any replica finger count.

## Cause

At L = 0.3 um the pfet_01v8 threshold is 0.94 V at tt and 1.08 V at ss, -40 °C (BSIM `vth` at the operating point). With pgate kept above about 0.1 V at 1.71 V, the largest overdrive is about 0.55 V. The load resistance must halve from 400 to 800 MHz, so at 400 MHz the overdrive is only 0.2 to 0.3 V, less than the 0.4 V drop across the load. The load then runs saturated near the bottom of each swing. Its incremental resistance rises there, each node settles more slowly than the static replica assumes, and the ring falls further short of the replica's swing than it does at 800 MHz.

An overdrive of twice the swing at 400 MHz cannot be reached with this device at 1.71 V. A low-threshold load would reach it, but the specification names pfet_01v8 for the loads.

## Fix

A 10 kOhm res_high_po (w = 0.69 um, l = 20 um) is placed in parallel with each load, in the ring cells and in the replica. At 400 MHz it carries about a third of the load current, so the load stays close to linear over the swing. The bottom of the tuning curve is now bounded by the resistor, near 170 MHz at ss_125C_1v71, which is still well below the band plan.

The same testbench with the resistor gives swing errors from -6.3% to +3.1% between 400 and 800 MHz at the four corners above. The loads were then widened to three fingers (see the note on the top of the range), which left the errors between -6% and +1%.
