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

This is the lag and carry step of the fine DAC that the first-loop review found in its single-run try. The tuning step avoids it by settling each code from its own operating point. It still acts in the closed loop, where every code change kicks nlf. The fix belongs to the fine DAC: steer each cell's current into a dummy drain when it is off, so the sources never leave saturation. The model bench's step-response and DNL measurements will carry what is left. Until then the loop's gain for a code change is not the static slope, and the transistor run judges only the count, the divider and the sign of the correction.

## In the transistor run

The first full run of the reworked loop bench at tt (schematic, development run with `signoff sim`, before the loaded tuning check was added) started 4.3 TDC steps off with the preset 0.71 LSB fast. The phase error over the ten cycles was 4.3, 4.06, 3.76, 2.39, 1.0, -1.42, -2.69, -3.76, -4.27 and -4.87 steps, with fine codes 142, 142, 144, 145, 143, 143, 141, 140, 139 and 139. The first corrections have the right sign and size, but the phase goes on falling after the code has dropped 3 LSB below the preset, where the static slope would slow the ring by about 1 MHz. The raised codes of cycles 2 and 3 left nlf kicked up, and the ring kept their extra current. The transistor run's figures (count, divider, sign) hold, but a loop-gain comparison with the model will not agree until the fine DAC steers its cells.

## Loads and time step

With the tuning settled, the preset still ran fast in the transistor run: 800.23 MHz at tt against 799.98 MHz in the DCO deck (+0.71 LSB), and 800.40 against 799.91 MHz at ss (+1.87 LSB at 0.212 MHz per LSB). The excess was steady over the open phase, not a drift. Two causes were measured at tt, fine 142, each from its own operating point or settled state:

| Deck | Maximum step | Frequency (MHz) |
|---|---|---|
| DCO with 5 fF on the buffer outputs | 25 ps | 799.981 |
| DCO with 5 fF on the buffer outputs | 10 ps | 800.944 |
| whole analog loop, static codes, from the settled DCO | 25 ps | 799.826 |

- The loop's own loads (divider, TDC clock gates, clock switch and tile load) lower the frequency by 0.16 MHz.
- The trapezoidal rule at a 25 ps step (50 steps a cycle) reads the ring about 0.12% slow against a 10 ps step. The error goes with the square of the step, so the transistor run, whose TDC, divider and bridge edges crowd its time points to about 60 accepted a nanosecond, reads several tenths of a MHz faster than a deck of the same circuit held to 25 ps.

Fix: the tuning step now runs the preset once on the loop's own loads (the whole analog deck with static codes, started from the settled DCO, timed over whole divider periods), corrects the code once with the offset found there, and measures again. `tuning_error_lsb` is that measurement. The transistor run still times its open phase and prints it as `open_error_lsb`. It differs from the tuning figure by the step-size error above and gates nothing, because the count and sign checks follow the phase on the waveforms whatever the drift. A smaller step in every deck would shrink the difference but would make the transistor run about twice as long.
