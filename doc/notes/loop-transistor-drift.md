# Transistor loop drifts fast after a start in lock

`make loop` at tt (schematic) ran the two-run form with the TDC stand-in in the settling run. The settling run locked: the count entered 16 ± 2 after 10 cycles, the lock detector asserted after 42 cycles, and the mean frequency over the last 20 cycles was 799.9868 MHz. The ten cycles on transistors did not hold the count, so the bench printed `locked = 0`.

| Figure | Value |
|---|---|
| settle_locked | 1 |
| count_ok | 0 |
| sign_ok | 1 |
| power_mw (ten transistor cycles, not locked) | 5.96 |

The transistor run started 1.3 steps early and then drifted by about 1.3 steps a cycle, to -9.1 steps after ten cycles (TDC codes 18, 16, 15, 14, 12, 11, 10, 8, 7, 7, 7). That is the DCO running about 0.25% (2 MHz) fast at the preset fine code 147, which the tuning run had put at 799.93 MHz. The fine code fell from 147 to 141 in the right direction, but the proportional step of about 0.7 LSB a step cannot cancel a 6 LSB offset in ten cycles.

The same offset showed in the earlier single-run try, where the first buffer output ran at 801.1 to 801.9 MHz at fine 137 against 799.95 MHz in its tuning run.

We first suspected the buffer loads. Later runs showed that the loads move the frequency by only 0.005%. The cause is the output buffers' self-bias, which settles for about 250 ns after the operating point and moves the ring by about 2 MHz, while the tuning deck measured from 80 to 120 ns.

Fix: each tuning run settles for 300 ns, and the transistor run starts its oscillator and buffers from the voltages settled at the preset code (doc/notes/loop-tuning-settling.md). The preset is timed again in the transistor run before the reference starts.
