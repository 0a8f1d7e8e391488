# Hop relock at short code delays

With the faster control path (fine code to ring frequency 4.7 ns of delay and lag at ff, 8.1 at tt, 10.1 at ss), the model's 400 to 800 MHz hop row came to 4.9 µs at ff against its 4 µs limit. The worst case was a stored N = 16 code 3 LSB high at the latest restart phase. The code delay was not the cause. It moved the divider's phase at the opening of the acquisition's count window, and the count's one-edge quantisation did the rest. We fixed the logic, and the model needed no change.

## Cause

A code 3 LSB high at ff runs the DCO 0.2% fast, so the 64-period window holds 64.13 div edges. The count reads 64 or 65 depending on where the div edges fall against the window's two ref edges. At the failing phase it read 65, so the acquisition took one whole edge (1.6%, 27 LSB at ff) off a code that was only 0.13 edge high. The loop was left 1.4% slow. At a late restart the first div edge is already about 50 taps late, and the slow DCO adds about 0.27 ns a period, so the TDC reads +16 for about 135 cycles. The integrator ramps through the target frequency while that phase is still owed, and the frequency overshoots to 0.47% high to pay it back. This is the "holds 0.2% high for about 80 cycles" (the count window and its read-back) followed by the wander up.

Changing only the N = 16 code delay changes the divider phase at which the window opens, so which restart phases read the extra edge. This is why 2.8 and 3.0 ns failed while 3.5, 4.0 and 6.63 ns passed. At 3.0 ns and the latest restart the count read 64 and that hop settled in 2.40 µs. The model's treatment of the delay is sound.

We measured how large a residual the relock handles by forcing the count error to zero and offsetting the stored code (model, 57800bb ff and tt files, restarts 0, 5, 10 and 15 of 16):

| Residual after the acquisition (div edges) | ff | tt |
|---|---|---|
| -0.75 | 3.74 µs | 3.22 µs |
| -0.5 | 2.96 µs | 2.64 µs |
| -0.25 | 2.50 µs | 2.40 µs |
| +0.25 | 2.48 µs | 2.40 µs |
| +0.5 | 3.12 µs | 2.66 µs |
| +0.75 | 4.26 µs | 3.30 µs |

A residual of a whole edge does not fit the 4 µs row at ff. Half an edge does.

## Fix

The TDC code of the two ref edges that open and close the count window tells where the nearest div edge lies at each end. A code inside the span puts it within a few taps of the ref edge, on the side the sign gives. A saturated code puts it in the half period before or after. The hop sequencer reads the code one cycle after each of those edges and adds the part of a div period at each end, in quarters, to the count. The worst residual falls from one edge to half an edge, or three quarters when an end reads exactly 0. The whole edges go to the filter over the usual 8 acquisition cycles and the quarters on the first 2, so the hop takes no longer. The acquisition limit falls from 31 to 28 edges, which still covers every case (the largest is about 8 edges, 87 LSB at N = 8 and ff).

The hazard is a skew between the TDC and the counter's div flops. If they disagree on which side of a ref edge a div edge fell, that end is read a whole edge wrong, which is no better than the count alone. The flow must keep that skew within a few taps.

The RTL change is in the hop sequencer (a TDC input, two 3-bit registers, a 6-bit register and a 16-bit subtractor in place of the 14-bit one), mirrored in `model/logic.py`. Yosys's generic synthesis of the calibrating top (`make -C tests/rtl synth`, no cell library) gives 9130 cells against 8914 at 7a91cd8 (+2.4%).

## Figures

Model on the three parameter files of 57800bb (schematic block measurements), every case of the row, `analysis.hop_settling` and `rows.figures_of_corner`. The old logic is 7a91cd8 and the new is fb4fbdc.

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| hop_settle_us (400 to 800 MHz, limit 4) | 2.68 | 2.42 | 2.66 | 2.44 | 4.90 | 2.68 |
| bw_n8_mhz, bw_n16_mhz | 1.601, 1.684 | same | 1.569, 1.594 | same | 1.680, 1.615 | same |
| peaking_n8_db, peaking_n16_db | 0.750, 0.776 | same | 0.783, 0.821 | same | 0.751, 0.751 | same |
| refloss_detect_periods | 3.000 | same | 3.001 | same | 3.001 | same |
| holdover_error_pct | 0.037 | same | 0.018 | same | 0.029 | same |
| jitter_ps (estimate) | 18.21 | same | | | | |

Over the stored-code errors of ±3, ±21 and ±87 LSB, the worst 400 to 800 MHz case at ff after the fix is 2.68 µs (+3 LSB) and at tt and ss it is 2.42 and 2.44 µs. The ff sweep of the N = 16 code delay alone on the new logic gave 2.50, 3.28, 2.48, 2.46 and 2.48 µs at 2.8, 3.0, 3.5, 4.0 and 6.63 ns, against 4.94, 4.88, 2.72, 2.72 and 2.72 µs before.

The 800 to 400 MHz hops and the first hop are read by no row and did not change: 3.26 µs at ss, and at tt and ff the record of 1000 cycles ends outside 0.1% (first hop 7.12 and 8.4 µs). At N = 8 one fine LSB is about 0.1% of 400 MHz, and in lock the per-period frequency steps to 0.102% and 0.103% for a cycle or two at tt and ff (+3 LSB, restart 1 of 16). That is the sigma-delta's dither meeting the tolerance, not a hop that fails to settle. It needs a decision on how the down hop is measured.

The logic bench, `signoff sim signoff/skytileclock.toml logic --corner tt_27C_1v80` on the tree of fb4fbdc, gave `failures = 0`, `listed_misses = 1` and `cases = 128` in 169 s. The cocotb suite passed all 90 cases, and the two ff 800 to 400 MHz hops that were listed misses now settle within 163 and 164 cycles (limit 200), so they were taken off the list. The replay of model vectors into both tops (6 cases) found no bit that differs. n8_fine_plus20 stays a listed miss.

| Hop, entry of the new N off by | 400 to 800 MHz, tt | ss | ff | 800 to 400 MHz, tt | ss | ff |
|---|---|---|---|---|---|---|
| -87 LSB | 115 | 115 | 108 | 120 | 118 | 161 |
| -21 LSB | 118 | 110 | 108 | 117 | 119 | 164 |
| -3 LSB | 117 | 112 | 108 | 124 | 115 | 147 |
| +3 LSB | 109 | 116 | 108 | 129 | 114 | 163 |
| +21 LSB | 109 | 115 | 112 | 129 | 116 | 164 |
| +87 LSB | 109 | 111 | 109 | 133 | 116 | 124 |

Worst cycles from the code load to within 0.1%, over the 16 restart phases, on the bench's own plant files (tests/cases, from 3277970), RTL with the plant model.

## Attempts

- The delay itself was ruled out first. Tracing the ff case showed the count reading 65 at 2.8 ns and 64 at 3.0, 3.5, 4.0 and 6.63 ns at the same restart phase, with everything after the count following from that one edge.
- A longer window or a second count was not taken, because 64 more periods add 1.28 µs to every hop, against about 2.4 µs for a hop today.
- Dropping a count error of one edge would suit the listed stored-code errors but would leave a true error near two edges half corrected, so it was not tried.

## Not covered

- The bench of the transistor loop was not run, and the flow was not run on the new RTL.
- `python3 -m pytest -q tests` passed (588 tests) on fb4fbdc.
- The logic bench was run at tt only, as its configuration runs it. Its cocotb suite covers tt, ss and ff plant files.
