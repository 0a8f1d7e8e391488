# Delay from fine code to ring frequency

The fine code reaches the ring frequency 11 to 32 ns (delay and lag together) after it reaches the tail current. The model bench measures it with a 1-LSB DCO step against an unstepped run (doc/notes/model-blocks.md). The figures below are from its CI run at 8e695bd, after the output buffer's change:

| Corner | Delay (ns) | Lag (ns) | Current path alone (ns) |
|---|---|---|---|
| tt_27C_1v80 | 14.3 | 3.5 | under 2.3 |
| ss_125C_1v71 | 23.0 | 8.7 | under 2.3 |
| ff_n40C_1v89 | 7.0 | 4.5 | under 2.3 |

Delay and lag together exceed half a reference period (10 ns) at every corner, which the plan's rule for the fine code's lag treats as a fault to mend.

## Cause

The tail current sets the delay of a cell only while the replica loop holds the swing. A step of tail current first raises the swing across the triode loads, and the frequency moves only as the replica amplifier pulls pgate to restore it. The amplifier's dominant pole is its 3.8 pF compensation capacitor on pgate, driven by a 20 uA pair, so its loop answers in about 20 ns. The current path itself (fine DAC and V-to-I) answers within about 2 ns since the fine DAC steers its cells (doc/notes/control-fine-dac-steering.md).

A run with the compensation capacitor four times larger (the planted circuit fault) gave a delay of 39.8 ns and a lag of 13.4 ns at tt for the step from fine 142 to 143, against 16.9 and 2.4 ns with the drawn value, which supports this cause (development runs of the model bench's DCO step deck on the typical header).

## What we did

- The model carries the measured delay and lag, and the bandwidth and peaking rows are computed with them.
- With the delay, the first register defaults (kp 176 >> 12, ki 22 >> 15) put the bandwidth at 2.42, 2.52 and 2.17 MHz at tt, ss and ff (model, on the model bench's schematic parameters). The defaults are now kp 153 >> 12 and ki 19 >> 15, which give 1.93, 2.03 and 1.76 MHz with at most 0.92 dB of peaking on the same parameters, and 1.87, 2.01 and 1.76 MHz in the model bench's CI run.

## Still open

The adopted amplifier meets 10 ns at tt (5.74 ns) and ff (8.41 ns) and misses it at ss (16.45 ns). The figure depends on the lock code. At tt the lock code moved from 186 to 175, because the smaller offset lowers the swing, and 175 to 176 is a carry whose current path takes 1.75 ns. A bit-0 step at tt (186 to 187 without cascodes) took 10.56 ns, and one with the adopted amplifier was not run. At ss the lock code's bit-0 step takes 8.8 ns in the current path alone, so a faster loop cannot close the rest. The fine DAC's bit-0 step and the V-to-I's iin pole set it. The item stays in `signoff/pending` as `fine_code_delay` with these figures.
