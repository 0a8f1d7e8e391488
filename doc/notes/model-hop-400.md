# Hops to 400 MHz on the plant files

The plant files in `tests/cases` were written again from the model bench's parameters of the clean-clone CI run at b0d2a6f. On these files our own 800 to 400 MHz hops miss the 4 us bar of the model and the 200-cycle bar of the logic bench. The specification's `hop_settling` row is the 400 to 800 MHz hop, and it is met at three corners (2.44, 2.48 and 2.46 us in that CI run).

The cases stay in as listed misses: two model tests and the reference loss during a hop in `tests/test_model.py`, and nine logic bench cases (tt at -87, -21, -3, +21 and +87 LSB, 222 to 251 cycles, and ff at -87, -21, +3 and +87 LSB, 225 to 254 cycles, in the clean-clone CI run at fd17685) in `tests/cases/logic_listed_misses.txt`. The pending row is `model_hop_400_tt`. Over the model row's full case set, the ff down hops also miss in six of 96 cases (up to 5.94 us), which the earlier hand runs of eight cases a corner did not show.

Every figure below is from the model on the plant files (schematic block measurements), run at bf6de9d with the scripts in `/work/runs/hop/s20`. A hop case set is the model row's own: six stored-code errors and 16 restart phases, 96 hops a direction and 16 first hops out of reset, each with a 1000-cycle (20 us) record.

## Why the per-period frequency leaves 0.1%

At N = 8 the bar is 400 kHz. The lock point lies a fraction f of an LSB above code k, and the first-order sigma-delta dithers between k and k+1. A single period on a code reads only part of its step, because the fine code reaches the ring with a delay and a lag. That part is the first tap of the period-averaged response (w below).

| N = 8, model plant | tt | ss | ff |
|---|---|---|---|
| band, lock code | 1, 73.115 | 2, 142.645 | 0, 62.581 |
| LSB at the lock code | 516.2 kHz (1.29 per mille) | 373.9 kHz (0.93 per mille) | 694.9 kHz (1.74 per mille) |
| codes k-1, k, k+1, k+2 held (ppm) | -1439, -148, +1142, +2433 | -1537, -603, +332, +1268 | -2747, -1010, +727, +2346 |
| share of a step seen in its first period (w) | 0.737 | 0.637 | 0.638 |
| settled Kp, Ki (LSB per TDC count) | 0.214, 0.00317 | 0.387, 0.00586 | 0.123, 0.00171 |
| Kp times the LSB | 110.5 kHz | 144.8 kHz | 85.7 kHz |
| TDC count in lock, 15 / 16 / 17 (cycles 500 to 1000 after a hop) | 42 / 416 / 42 | 8 / 484 / 8 | 92 / 315 / 93 |
| lock points where a period in lock can read outside 0.1% (count spread of one) | about 35% | none | about 34% |
| LSB that keeps every lock point inside | 393 kHz | 401 kHz | 493 kHz |

At tt the per-period record in lock shows the mechanism directly. Code 73 held reads -148 ppm and a single period on 74 reads +803 ppm, both inside. When the count drops to 15 for a few cycles, the proportional path takes the code to 72.9, and the sigma-delta puts out single periods on 72, which read -1,100 ppm. The count spread is one count either side at every corner, and these kicks go on for as long as the record runs. The worst tt down hop therefore reads 19.8 to 20.0 us, the length of the record, and a 400-cycle record reads just under 8 us.

The fractions follow from three conditions for a lock point f at or below one half (the upper half mirrors them):

- A kick reaches k-1 when f is below Kp, and a single period there reads (f + w) LSB low. At tt this is outside for f from 0.04 to 0.21.
- A single minority period reads (w - f) LSB away. At ff, w times the LSB is 443 kHz, so lock points within 0.06 LSB of a code read outside without any kick (12% of the lock points there).
- A kick that takes the code past k + 1/2 gives runs of k + 1, which read (1 - f) LSB high. At ff this is outside for f from 0.38 to 0.42, and mirrored from 0.58 to 0.62 (the model's ff lock point is 0.581).

Every lock point stays inside when w times the LSB plus Kp times the LSB is at most 400 kHz. Kp times the LSB is fixed by the loop gain, which the bandwidth rows hold, so the LSB must come down to about 393 kHz at tt and 493 kHz at ff. That is 0.76 and 0.71 of today's steps.

## What the circuit would need

The fine DAC's full scale is about 1.25 band steps, so adjacent bands keep their overlap. The band step at 400 MHz is set by the range and by the headroom for the drawn ring (the architecture's Analog blocks table and its Frequency plan paragraph). It is 99.3 MHz at tt (band 1) and 130.2 MHz at ff (band 0), and today's full scale is 131.6 and 177.2 MHz. An 8-bit DAC at 393 kHz spans 100 MHz, one band step, so the overlap would be gone. The smaller LSB needs a ninth fine bit at the same full scale (258 kHz at tt and 347 kHz at ff). The fine code, the sigma-delta, the code table and the fine DAC would each gain a bit. The other way is about a third more bands on a 5-bit band DAC, which makes the band step and the full scale smaller. A slower fine path (a smaller w) would also help, but it adds delay to the loop. We did not try a circuit change.

## Three attempts in the loop

Each attempt changes the model's logic only below N = 12 (patched in `/work/runs/hop/s20/attempts.py`), so the jitter run at N = 16 is bit for bit the same as before. The measurement and its bars were not changed. Bandwidth and peaking are from the linear loop, which sees attempt 1's gains but neither clamp.

1. Settled gains lowered at N below 12. Kp is scaled by 7/8 and Ki by 3/2, which keeps `bandwidth_n8` at 1.63 MHz at ss, 0.13 MHz inside its window. A Kp below the tt lock fraction (0.115) would take the bandwidth to 1.0 to 1.2 MHz.
2. One-count clamp in lock. With lock asserted and a phase error of -1, 0 or +1 count, the filter output is held within the half LSB that holds the integrator. The sigma-delta then never leaves the integrator's pair of codes on a one-count kick and never forms runs on the far code. The proportional path acts as before on larger errors and out of lock.
3. Attempt 2 with the relock's raised gains (Kp doubled, Ki quadrupled) held for 128 cycles after a hop instead of 64. This attacks the ff misses of attempt 2, which come from the integral tail after the relock. There the phase error sits at -2 to -3 counts before lock is asserted, so the clamp does not act.

| Model, 96 down hops and 16 first hops a corner | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| 800 to 400 MHz, worst (cases over 4 us), tt | 20.00 us (96) | 20.00 us (96) | 3.94 us (0) | 4.70 us (2) |
| same, ss | 3.38 us (0) | 20.00 us (32) | 3.38 us (0) | 4.08 us (2) |
| same, ff | 5.94 us (6) | 20.00 us (64) | 5.94 us (6) | 4.06 us (2) |
| first hop out of reset, worst, tt / ss / ff | 7.72 / 3.40 / 3.32 us | 7.40 / 3.00 / 3.42 us | 3.48 / 3.46 / 3.32 us | 3.76 / 3.92 / 3.82 us |
| 400 to 800 MHz (the row), tt / ss / ff | 2.44 / 2.48 / 2.46 us | 2.90 / 2.50 / 2.46 us | 2.44 / 2.50 / 2.46 us | 2.80 / 2.48 / 2.48 us |
| bandwidth at N = 8, tt / ss / ff | 2.01 / 1.85 / 2.06 MHz | 1.76 / 1.63 / 1.79 MHz | as before | as before |
| peaking at N = 8, tt / ss / ff | 0.66 / 0.72 / 0.63 dB | 1.19 / 1.30 / 1.14 dB | as before | as before |
| bandwidth and peaking at N = 16 | 1.97 / 1.95 / 2.02 MHz, 0.71 / 0.74 / 0.69 dB | as before | as before | as before |
| jitter at tt, N = 16 (model estimate) | 14.87 ps | 14.87 ps | 14.87 ps | 14.87 ps |
| jitter at tt, N = 8 in lock (model estimate, no row) | 15.89 ps | 16.39 ps | 18.28 ps | 18.28 ps |

None of the three meets every bar, so the model and the RTL are unchanged. Attempt 2 is the best. It clears every tt and ss case of the model, but the ff cases stay at 5.94 us, and it costs 2.4 ps of jitter at 400 MHz in lock, since the clamp acts on the small errors that the noise makes. Attempt 1 is worse at every corner, and we did not trace why. Holding the raised gains for longer clears the ff tail, but two cases a corner then read 4.06 to 4.70 us, and the tt row hop rises to 2.80 us.

We also tried four more variants. The first three were run on the full sets at three corners, the last on the 87 LSB cases at tt and ff only.

- The one-count clamp to the integrator's whole pair of codes instead of its half LSB gave the same worst cases as attempt 2.
- The pair clamp for every phase error in lock read 4.12 us at tt (one case), 3.38 us at ss and 5.94 us at ff (six cases).
- A dead zone of one count on the proportional path in lock read 19.98 us at tt (94 cases), 3.80 us at ss and 19.76 us at ff (33 cases).
- The half-LSB clamp for errors up to two counts, or for every count, still read 4.2 us at ff (87 LSB off, restart phase 4.5/16), because that excursion comes before lock is asserted.

With the tt noise injected at N = 8 in lock, 3.1% of the periods read outside 0.1% before any change, and 2.3% with attempt 2. With noise, a per-period 0.1% bar at 400 MHz is therefore missed in lock even without a hop.

## What was run and what was not

- We ran the model's full hop sets and linear rows at three corners for every loop in the table, and the jitter estimates at tt (`full.py`, `jitter_attempt.py` and `jitter8.py` in `/work/runs/hop/s20`).
- The logic bench was not run, because no attempt was brought into the RTL. No ngspice run and no circuit change were made.
- The reference loss during a hop is not addressed. Its held error of 1.03% against 1% comes from the stored entry 21 LSB off at 800 MHz (21 times 0.391 MHz), which the watchdog holds, and no loop change moves it.
