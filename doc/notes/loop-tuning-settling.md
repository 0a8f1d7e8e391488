# DCO settling after the operating point and after a code step

The ten transistor cycles of the first loop ran about 0.25% fast at their preset code (doc/notes/loop-transistor-drift.md). We suspected the buffer loads. Runs of the DCO with both output buffers at tt (schematic, band 7, one ngspice process on an otherwise idle machine) show two other causes.

## Output buffer self-bias

At fine 147, from the operating point, the DCO frequency over 50 ns windows was:

| Window from (ns) | Frequency (MHz) | Buffer gate (V) |
|---|---|---|
| 50 | 799.721 | 0.825 |
| 100 | 800.286 | 0.855 |
| 150 | 800.989 | 0.864 |
| 200 | 801.437 | 0.867 |
| 250 | 801.532 | 0.868 |
| 300 to 1450 | 801.569 to 801.573 | 0.867 to 0.868 |

- nbias, vref, pgate, ntail, vrep and iin do not move over the run (within 0.1 mV). The control path is settled at the operating point.
- The drift follows the gate of the output buffers' self-biased inverter. The operating point charges the coupling capacitor to the balanced ring level, while the oscillating ring has another mean, and the gate then settles with a time constant of about 50 ns. The buffer input capacitance moves with its bias, so the ring frequency moves with it, by about 43 MHz per volt of gate.
- The full loop deck with the TDC, divider, clock switch and tile load on the buffer outputs ran at 800.06 and 800.45 MHz in the windows from 100 and 125 ns, against 800.10 and 800.48 MHz for the DCO with 5 fF loads. The loads themselves move the frequency by about 0.005%.

The old tuning measured from 80 to 120 ns, so its code was about 1.5 MHz (0.2%) off the settled value.

Fix: every tuning run lasts 300 ns from its own operating point and is measured over its last 30 ns. The run at the preset code also writes every node voltage at its end. The transistor run starts the oscillator and both buffers from those voltages with `.ic`, so its ring begins settled. A check of this: a deck started from the voltages at 300 ns ran at 801.531, 801.539 and 801.570 MHz in its first three 25 ns windows, against 801.57 MHz settled.

## Fine DAC after a large code step

A settled state cannot be reused for another code. From the state settled at fine 32, a step to fine 192 gave:

| Time after the step (ns) | Frequency (MHz) | nlf (V) |
|---|---|---|
| 50 | 829.21 | 0.7108 |
| 500 | 827.19 | 0.7084 |
| 1000 | 825.35 | 0.7063 |
| 1950 | 822.66 | 0.7030 |

From its own operating point, fine 192 settles at 816.00 MHz within 300 ns with nlf at 0.6947 V. The step leaves nlf, the filtered gate of the fine DAC's current sources, 16 mV high, and it recovers with a time constant of about 3 us (500 kOhm with 3.6 pF and the gate capacitance of the cells). The cells switch their sources on and off rather than steer them, so each switch moves the channel charge of its source devices onto nlf. A +13 LSB step from a settled state overshoots the final frequency step by about 70% in the first 20 ns and leaves a tail that has not settled after 200 ns.

This is the lag and carry step of the fine DAC that the first-loop review found in its single-run try. The tuning step avoids it by settling each code from its own operating point. The fine DAC now steers each cell's current to vdd when its bit is low, so the sources never leave saturation and a code step no longer kicks nlf (doc/notes/control-fine-dac-steering.md).
