# Transistor loop drifts fast after a start in lock

`make loop` at tt (schematic) ran the two-run form with the TDC stand-in in the settling run. The settling run locked: the count entered 16 ± 2 after 10 cycles, the lock detector asserted after 42 cycles, and the mean frequency over the last 20 cycles was 799.9868 MHz. The ten cycles on transistors did not hold the count, so the bench printed `locked = 0`.

| Figure | Value |
|---|---|
| settle_locked | 1 |
| count_ok | 0 |
| sign_ok | 1 |
| power_mw (ten transistor cycles, not locked) | 5.96 |
| wall time | corner steps 559 s, settling run 2,635 s, transistor run 2,725 s |

The transistor run started 1.3 steps early and then drifted by about 1.3 steps a cycle, to -9.1 steps after ten cycles (TDC codes 18, 16, 15, 14, 12, 11, 10, 8, 7, 7, 7). That is the DCO running about 0.25% (2 MHz) fast at the preset fine code 147, which the tuning run had put at 799.93 MHz. The fine code fell from 147 to 141 in the right direction, but the proportional step of about 0.7 LSB a step cannot cancel a 6 LSB offset in ten cycles.

The same offset showed in the earlier single-run try, where the first buffer output ran at 801.1 to 801.9 MHz at fine 137 against 799.95 MHz in its tuning run.

Cause, not yet confirmed: the tuning deck loads the output buffers with 5 fF of wire only, while in the loop they drive the divider, the TDC clock inputs and the clock switch. The control path also drifts for about 100 ns after the operating point.

Fix to try next: measure the tuning in the loop deck itself, with the logic held open, so that the preset code matches the loaded ring. Then rerun the ten cycles.
