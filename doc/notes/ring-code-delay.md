# Delay from fine code to ring frequency

The fine code reaches the ring frequency 4.7 to 10.1 ns (delay and lag together) after its edge at the lock code. The model bench measures it with a 1-LSB DCO step against an unstepped run (doc/notes/model-blocks.md). The figures below are from `signoff sim signoff/skytileclock.toml model --corner C` on 57800bb, schematic, one corner at a time beside one other run of ours:

| Corner | Lock band, fine | Step | Delay (ns) | Lag (ns) | Together (ns) | Current path alone (ns) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 7, 44 | bit 0 | 5.48 | 2.62 | 8.10 | 4.15 |
| ss_125C_1v71 | 11, 167 | carry into bit 3 | 5.67 | 4.42 | 10.09 | 1.40 |
| ff_n40C_1v89 | 4, 33 | carry into bit 1 | 1.91 | 2.81 | 4.72 | 2.01 |

The limit is half a reference period (10 ns). tt and ff meet it, and ss misses it by 0.09 ns.

## Cause

The delay has two parts in series, and their mean delays add.

- The current path (fine DAC, V-to-I and the ntail mirror). Before 57800bb it took about 7 ns at ss for every step, mostly in the 4.9 pF on iin and in the V-to-I's own loop. The note on the speed of a fine code step gives the cause, the attempts and their figures. It now takes 0.4 to 2 ns for carries, and 3.4 to 5.8 ns for a step of bit 0 alone, because of the steering switch's gate feedthrough.
- The ring and its replica loop. A step of tail current first raises the swing across the triode loads, and the frequency moves only as the replica amplifier pulls pgate to restore the swing. At ss this part is about 8.7 ns (10.09 less 1.40), at tt about 4 ns and at ff about 2.7 ns.

A run with the compensation capacitor four times larger (the old planted circuit fault) gave a delay of 39.8 ns and a lag of 13.4 ns at tt for the step from fine 142 to 143, against 16.9 and 2.4 ns with the value drawn then, which supports the second part (development runs of the model bench's DCO step deck on the typical header, before the cascoded amplifier).

| Run | tt | ss | ff |
|---|---|---|---|
| CI run at 8e695bd (ns) | 17.8 | 31.7 | 11.5 |
| Clean-clone CI run at 0ecb604 (ns) | 6.7 | 17.9 | 9.5 |
| Model bench on 6ef8c2b, ss only (ns) | | 17.9 (lock 215) | |
| Model bench on 57800bb (ns) | 8.10 (lock 44) | 10.09 (lock 167) | 4.72 (lock 33) |

## What we did

- The model carries the measured delay and lag, and the bandwidth and peaking rows are computed with them.
- The control path was made faster (57800bb). The register defaults were not changed. The loop rows moved with the shorter lag and the new fine steps (model bench, same runs as the table above):

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Bandwidth at N = 8, 16 (MHz) | 1.60, 1.68 | 1.57, 1.59 | 1.68, 1.61 |
| Peaking at N = 8, 16 (dB) | 0.75, 0.78 | 0.78, 0.82 | 0.75, 0.75 |
| Hop settling (us) | 2.68 | 2.66 | 4.90 |
| Fine step at the lock code (MHz per LSB) | 0.305 | 0.199 | 0.459 |
| Bias settling (us) | 46.2 | 58.1 | 36.4 |
| Jitter (ps, model estimate) | 18.2 | | |

On 6ef8c2b the same bench at ss gave 1.68 and 1.73 MHz, 0.83 and 0.85 dB and 2.48 us. The bandwidths now lie within 0.1 MHz of the 1.5 MHz floor at ss.

At ff the 400 to 800 MHz hop with a stored code 3 LSB high takes 4.9 us against the 4 us limit. The loop holds the frequency 0.2% high for about 80 cycles and then wanders up to 0.47% before it settles. On 6ef8c2b the model bench at ff gave 2.64 us, with a delay of 6.63 ns and a lag of 2.90 ns at N = 16 (lock band 4, fine 98). The hop is a threshold in the N = 16 delay alone. With the run's own model_params.json and only that delay changed (the model's `analysis.hop_settling`), 2.8 and 3.0 ns give 4.94 and 4.88 us, and 3.5, 4.0 and 6.63 ns give 2.72 us. Changing the N = 8 response instead leaves 4.9 us. A faster fine code should not slow a hop, so the hop's relock (its gains or its acquisition) needs a look at small delays. We did not slow the control path to pass the row. The lock codes at ff are also low in their bands (band 0, fine 37 at N = 8), because the V-to-I's larger offset raised the band plan.

## Still open

At ss the figure misses 10 ns by 0.09 ns at a lock code whose step is a carry. A step of bit 0 alone takes about 4 ns more in the current path at ss (5.5 to 5.8 ns against 1.4 ns), so a lock code one higher or lower would read about 14 ns. The replica loop takes most of what is left at ss, and the current path's bit-0 step most of the rest. The item stays in `signoff/pending` as `fine_code_delay`.
