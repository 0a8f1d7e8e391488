# Calibration, hops and the watchdog

The calibrating top `skytileclock_logic` runs the start-up on the reference and counts div in the div domain. After reset it waits a fixed count of reference cycles for the bias, then calibrates every N from the frequency counter, normalises the TDC step near 800 MHz and the DCO step on the band of each N, and hands over to the running loop at the requested N. Hops reuse the stored band and fine code of the new N, so the loop restarts close to lock.

## Start-up sequence

- Reset, then `BIAS_WAIT_CYCLES` = 4096 reference cycles (82 µs) with the loop open. The model bench's bias power-up run puts the tail current within 1% of its final value 40.9, 50.6 and 32.8 µs after the supply ramp at tt, ss and ff, about 4.6 time constants, so the wait holds at least five time constants of the slowest corner. The sequencer leaves the wait whether or not enable is set, and calibration starts when enable is written.
- Band and fine search at N = 16.
- TDC normalisation, then DCO normalisation on the N = 16 band.
- Short lock at N = 16 with the normalised gains.
- For each N from 8 to 15: band and fine search, DCO normalisation on the band just found, and a short lock with that N's own factor.
- A hop to the requested N, after which the watchdog is armed.

The loop filter always takes the factor of the N it runs, so the loop gain at N = 8 follows the N = 8 band's own fine step. With one factor counted near 800 MHz, the N = 8 loop would run at 2.64, 2.94 and 2.21 MHz at tt, ss and ff on today's plant, against 1.89, 1.79 and 1.88 MHz with its own factor (model, generated plant files, 1.87, 1.98 and 1.76 MHz at N = 16). The tt band 1 step is 400.1 kHz against 319.6 kHz for band 7 (model bench at 3277970), and the factors are 96 against 119.

The eight extra normalisations cost about 4,130 reference cycles each (two settling waits and two windows of 1024 periods, the read-back and the division). In the cocotb bench on the generated tt plant file, calibration to the hand-over took 72,095 reference cycles (1.44 ms) against 38,806 (0.78 ms) for the logic before this change (f9e4640) on the same file, 33,289 cycles or 0.67 ms more. At ss and ff it took 72,020 and 72,523 cycles.

With `reuse` set in CONTROL, enable after a completed calibration goes straight to the hop and keeps the table and normalisations.

## Counter windows

| Use | Window | Settling before the window | Target |
|---|---|---|---|
| band search (fine 32) | 128 ref periods | 16 cycles after a band change | 128 div edges (N · 50 MHz) |
| fine search and failure checks | 128 ref periods | 128 cycles after a fine change | 128 div edges |
| DCO normalisation (fine 64 and 192), each N | 1024 ref periods | 1024 cycles | span of the two counts |
| hop frequency acquisition | 64 ref periods | none, the loop holds the stored code | 64 div edges |

The window opens and closes through two div flops, so both ends carry the same latency and the count is within one of f_div · M · 20 ns. The count comes back through a ready flag and two ref flops. The settling after a fine change is long because the first fine DAC's step carried a slow tail (in the hand-typed plant, 70% overshoot decaying with 3 µs). Over 1024 cycles that tail leaves under 0.1% of the 64-to-192 span, where 16 cycles left about 10%. The model bench measures no slow tail on today's steered DAC at any CI corner, but the waits were kept.

The factor is dco_norm = round(128 · 0.3 MHz / step) = round(100664 / (N · span)), because a window of 1024 periods counts div edges, so the span of a given fine step halves as N doubles. At N = 16 it gives the same result as the first single factor. A span of 2048 or more (a step over 6 MHz) fails the calibration.

## Search and failure rule

- Band: a binary search over four bits with fine at 32 keeps the largest band whose count is at or below 128.
- Failure: if the result is band 0, band 0 at fine 0 is counted and a count above 128 fails. If the result is band 15, band 15 at fine 255 is counted and a count below 128 fails. A failure stops calibration with the status bit set and the loop open.
- Fine: a binary search over eight bits keeps the largest code at or below 128.
- Short lock: the divider is realigned (align high for 3 cycles), the loop closes from the searched code with raised gains for 128 cycles, and once the lock detector holds after that the loop runs 512 more cycles before the integrator is stored with its 4 fraction bits. The 512 cycles let the fine DAC's slow tail die out, so the stored code is the static lock code. The integrator is stored rather than the filter output, which adds Kp times the last phase error. A hop presets the filter with the stored 8.4 code (see the note Fractional preset). A short lock that has not locked after 4095 cycles stores its code anyway and sets the lock-timeout status bit.

## Hops

The hop sequencer selects ref on the clock switch, waits 4 cycles, and opens the loop on the code it drives. It then passes N, band and fine of the new N to the div-side bank, which loads all three on one div edge. When N falls, band and fine load first and N one div period later, because the DCO still runs near its old frequency for a few lag times. The ref side then takes the same values and releases the bank. Frequency acquisition follows, then the loop closes from a realigned divider with raised gains (Kp doubled and Ki four times for 64 cycles). After lock the switch returns to the DCO. A hop that has not locked after 1023 cycles leaves the switch on ref, and the sequencer searches that N again and repeats the hop once.

## Frequency acquisition

The TDC spans ±16 taps, so a stored code 87 LSB off (28 MHz at N = 16) slips the divider by more than the span every period and the phase loop alone cannot pull in. The first acquisition measured that slip as the difference of the first two codes after a realignment. The restarted divider's first edge comes its delay plus up to one DCO period after the ref edge, up to 2.8 ns at 400 MHz, which is past the TDC's span once the restart passes about a third of a period. Those codes saturate and the acquisition read the offset as frequency error, so hops at late restarts never settled (model, 20 µs at tt and ff).

The acquisition now counts div edges, and reads the TDC only at the two ends of the count window:

- After the bank has been released, the loop closes on the stored code with its error held at zero, and the frequency counter counts div edges over 64 reference periods. The divider runs on through the window, so its restart phase does not matter.
- The TDC code of the ref edges that open and close the window gives the part of a div period since the last div edge at each end, in quarters (table below).
- The count error in quarter edges, e4 = 4 · (64 - count) + q_open - q_close, limited to ±112 (28 edges), is positive when the DCO is slow. One div edge is N · 50 MHz / 64 of DCO frequency.
- The filter takes the whole edges of e4 (e4 shifted right by two) for 8 cycles and the two low bits of e4 on the first 2 of them, with Kp = 0, Ki = 167/512 of N · dco_norm and the TDC factor held at 128, so the code moves by (e4 / 4) · N · 50 MHz / (64 · step) in all and every input stays within the filter's six bits. A single cycle at the whole gain would overflow the 16-bit gain word at N = 16.
- The divider is then realigned, the loop closes with raised gains, and the first error after the restart is held once more.

| TDC code at the window's edge | Div edge | Quarters since the last div edge |
|---|---|---|
| +1 to +15 | just after the ref edge | 4 |
| +16 (saturated late) | later in the first half period | 3 |
| 0 | on the ref edge | 2 |
| -16 (saturated early) | in the half period before | 1 |
| -15 to -1 | just before the ref edge | 0 |

The count alone is exact to one div edge (1/64, 1.6%). With the two ends read to a quarter, the code is left within half an edge (0.8%) of the target frequency at any restart phase and N, and within three quarters when an end reads exactly 0. That residual and the restart offset are left to the phase loop. The rule assumes that the TDC and the counter's div flops see a div edge on the same side of the ref edge. A skew between them of a few taps reads a window end that falls within the skew a whole edge wrong, which is no worse than the count alone. The note on the hop at short code delays gives the cause and the figures. We chose 64 periods from the model on the measured parameters (attempts below). A window of 96 periods brought the ff 800 to 400 MHz hop down in a sampled run but not the 400 to 800 MHz hop of the row, and every period of the window adds to every hop.

The acquisition adds a 14-bit subtractor, a limiter and two states to the hop sequencer and a third window length to the counter, and drops the two error registers, the step counter and the slip logic of the first acquisition. The per-N factors add a 72-bit table and a 16-bit product to dco_norm. Yosys's generic synthesis of the calibrating top (`make -C tests/rtl synth`, no cell library) gives 8914 cells against 8265 before this change (+7.9%).

| Hop, entry of the new N off by | 400 to 800 MHz, tt | ss | ff | 800 to 400 MHz, tt | ss | ff |
|---|---|---|---|---|---|---|
| -87 LSB | 115 | 128 | 163 | 142 | 118 | 163 |
| -21 LSB | 119 | 135 | 108 | 132 | 116 | 164 |
| -3 LSB | 110 | 112 | 108 | 124 | 156 | 147 |
| +3 LSB | 109 | 116 | 108 | 171 | 114 | **202** |
| +21 LSB | 119 | 123 | 112 | 128 | 116 | **not settled** |
| +87 LSB | 109 | 129 | 151 | 133 | 116 | 165 |

Worst cycles from the code load until the frequency averaged over each reference period stays within 0.1% of the target, over 16 divider restarts at the divider delay plus (k + 0.5)/16 of a DCO period, with 260 periods recorded. From the cocotb logic bench on the generated plant files (RTL with the plant model, schematic block figures, `python3 benches/logic.py` at 31be929 by hand, 149 s for the cocotb suite on one core). Every 400 to 800 MHz hop settles within 163 cycles. At ff two 800 to 400 MHz cases miss the bench's 200-cycle limit and are listed misses: from a code 3 LSB high the latest restart takes 202 cycles, and from 21 LSB high the settling grows with the restart phase from 195 cycles to beyond the record at the three latest. The count leaves the code up to one edge in 64 off, and at N = 8 the restart is up to a 2.5 ns DCO period late (92 taps at ff), so the phase loop pulls in a larger step there with its integral path.

Design attempts on the 800 to 400 MHz hop at ff, model on the generated ff file, worst over the phases tried:

| Attempt | 400 to 800 MHz | 800 to 400 MHz |
|---|---|---|
| count of 64 periods, raised gains for 32 cycles | 6.44 µs | 9.80 µs |
| the same, raised gains for 64 cycles (kept) | 3.78 µs | 5.24 µs |
| count of 64 periods, raised gains for 128 cycles | 3.64 µs | 4.72 µs, and the first hop from N = 16 to 8 took 4.44 µs against 2.72 |
| count of 96 periods, raised gains for 64 cycles | 3.86 µs | 4.12 µs |
| count of 128 periods, raised gains for 64 cycles | 3.76 µs | 4.76 µs |

The first three rows cover every case of the hop row. The last two were run on restart phases 0, 5, 10 and 15 of 16 and on errors of -87, +3, +21 and +87 LSB only. At ss, in the sampling of the last two rows, 128 cycles of raised gains gave nothing over 64. Three more attempts were not kept:

- Kp four times and Ki sixteen times for the first 16 cycles of the relock brought the ff 800 to 400 MHz hop to 3.66 µs (phases 0, 3, 6, 9, 12 and 15, every error), but those gains give 10 to 18 dB of peaking in the linear loop at every corner and an unstable loop at ss, N = 16. A transient that only settles because the TDC saturates was not taken.
- Realigning the divider before the count, so that the window starts a known part of a period after the restart, and rounding the count error to half an edge. The count still moved by one edge with the restart phase when the first div edge fell next to the window's opening edge (ff, N = 8, 65.7 expected edges counted as 65 at restart 0.03 and 66 at 0.97), so the rounding left up to 1.3 edges and some hops did not settle.
- Freezing the integrator while the TDC reads saturated during the relock left the loop on the proportional path alone, and hops with a residual error did not settle.

## Watchdog

The edge flag is a three-bit Gray count of ref falling edges. A div edge that reads a count other than its last one has seen the flag. Two div edges in a row that see none assert ref_lost, which releases the switch's ref side and stays until the watchdog is disarmed. The ref-domain logic stops with ref, so the code that the DACs and divider hold is the last one of the current N. The watchdog is armed from the hand-over to the running loop, in lock and during hops, and never during search or normalisation. In lock a stopped reference is flagged 3 periods after its first missing rising edge. When the divider is parked by align, there are no div edges and no detection, so a reference lost within the 3 cycles of a realignment is detected only after align falls.

## Logic bench

`python3 benches/logic.py` runs four suites (`make -C tests/rtl bench reset cocotb replay`) one after another and prints `failures` and `cases` over all of them. The cocotb suite (tests/rtl/logic_cocotb.py, Icarus 13, cocotb 2.1) drives div as a real clock from the DCO phase of `model/plant.py` (band table, carries, delay and lags of each measured band) and makes the TDC word from the div-to-ref phase. The corner parameters tests/cases/model_params_{tt,ss,ff}.json are written by tests/cases/write_plant_files.py from the `model_params.json` that `signoff sim signoff/skytileclock.toml model --corner X` leaves, and each file names its run. The present files come from the model bench of 3277970 at the three CI corners (schematic). They carry no slow tail, a code delay of 14.3, 22.5 and 7.0 ns at N = 16 and a band of its own for N = 8. After a circuit change the bench is rerun at each corner and the generator run again:

    python3 tests/cases/write_plant_files.py --run "commit and date of the runs" --tt PATH --ss PATH --ff PATH

The logic bench at 31be929, run by hand on one core with nothing else of ours running:

| Suite | Cases | Failed | Wall time |
|---|---|---|---|
| Verilator loop bench of pll_logic | 19 | 1, a listed miss (n8_fine_plus20) | under 1 s |
| Icarus reset test, both tops | 13 | 0 | under 1 s |
| cocotb bench of skytileclock_logic | 90 | 2, listed misses (the ff 800 to 400 MHz hops from +3 and +21 LSB), which pass after the quarter-edge refinement | 149 s |
| model vectors replayed into pll_logic and into skytileclock_logic | 6 | 0 | 2 s |
| whole bench | 128 | 3, all listed misses (failures = 0) | 151 s |

At 7851cb0, after the fractional preset, the bench ran 142 cases in 171 s on one process, with 7 ngspice runs of other work on the 8-core machine: the Verilator bench 22 (1 failed, the listed miss n8_fine_plus20), the reset test 13, cocotb 92 (the FRACTION register cases added) and the replay 15 (the nine preset cases added), with `failures = 0`. The stored fine codes now carry fractions, for example band 7, fine 45.0625 for N = 16 at tt. The worst hop settling over the 72 cases was 165 cycles (ff, 800 to 400 MHz, entry 87 LSB low). The case table below is still from the run at 31be929.

At 8d14578 the Verilator bench runs the register defaults of the gains (kp 176 and ki 22), which it had kept at 153 and 19 since those defaults were restored. Its pull-in case n8_fine_plus20 then locks after 557 of its 600 cycles and has left the listed misses. The bench gave 142 cases, `failures = 0` and `listed_misses = 0` in 165 s on one process, with 8 ngspice runs of other work on the machine.

| Case | Result |
|---|---|
| calibration at tt, ss and ff: completion, first window after the bias wait, stored fine codes within 16 to 239, every stored code within 4 LSB of N · 50 MHz in the plant, dco_norm of N = 16 within 3%, norms equal to the model's arithmetic (N = 15's factor from the last span), lock at N = 16 without ref_lost | pass at all three. Tables: tt band 1 to 7, fine 61 to 210; ss band 3 to 12, fine 56 to 209; ff band 0 to 4, fine 57 to 187. dco_norm of N = 16 is 119, 180 and 80 against 118.5, 180.0 and 80.6 |
| the stored factor of N = 8 against the plant's N = 8 band | pass at all three: 96, 132 and 72 against 95.8, 132.9 and 72.5, on bands 1, 3 and 0, which are the bands the model bench measured for N = 8. The factors of N = 8 to 16 are 96 to 119 at tt, 132 to 180 at ss and 72 to 81 at ff |
| TDC half period within 1 tap of 625 ps over the tap | pass at tt (17 against 17.7), ss (13 against 12.9) and ff (22 against 23.0). The ff case was a listed miss on the hand-typed file |
| div as a real clock at 45, 50, 55, 60, 120 and 122 MHz | counts 115, 128, 141, 154, 307 and 312, each within 1 of f · 2.56 µs |
| band search with div at 122 MHz, unreachable target, writes out of range | as before: no ref_lost, failure flagged with the loop open, writes refused and flagged |
| hops 400 to 800 MHz and 800 to 400 MHz, entry of the new N off by ±3, ±21 and ±87 LSB, 16 restart phases with the divider delay, at tt, ss and ff; the first of them is the first hop from N = 16 to 8 after calibration | the table above. 70 of 72 cases within 200 cycles, no hop timeout and no ref_lost in any |
| hop 800 to 400 MHz with the N = 8 entry off by +3, -21 and +87 LSB (divider restarting on the ref edge) | lock 195, 187 and 218 cycles after the write, no second search, code within 1 LSB of the stored one |
| hops 800 to 400 to 800 MHz | no ref_lost, div 34.6 to 53.3 MHz through both |
| 100,000 locked cycles with the TDC dithered by ±1 tap | no ref_lost, lock held, fine 174 to 177, phase errors -2 to 2 |
| reference stopped in lock | ref_lost 3.0 periods after the first missing edge, code held |
| reference lost 1 µs into a 800 to 400 MHz hop | ref_lost after 3.5 periods, switch still on ref with ref_lost set, n 8, band 1 and fine 198 of the N = 8 entry |
| model vectors (lock from a 12-tap phase step, then a hop to N = 8) at tt, ss and ff | 1200 cycles each, no bit differs |
| calibrating-top vectors: the model top closed around the plant from a completed calibration with a factor for each N (forced in the replay bench), hops to N = 16 with the entry 87 LSB off, to N = 8 and back, at tt, ss and ff | 6216 cycles each, no bit differs in band, fine, n, align, tile_sel, ref_lost, lock, TDC count and the STATUS read, and the tile ends on the DCO at N = 16 |

The planted fault tests/faults/logic_watchdog_armed_in_search.patch arms the watchdog from the enable register. On a copy of 0215e9f with it applied, the bench gave `failures = 27` (ref_lost in band search at 122 MHz, at the hand-over at tt and ff and in every hop settling case there, on the 800 to 400 to 800 MHz hops and in the long lock) against `failures = 0` without it.

## Not covered

- `model/logic.py` mirrors the loop path, the registers, the frequency counter, band search, the sequencer, the hop sequencer with the acquisition, the watchdog and the calibrating top (`CalibratingLogic`) bit for bit at the reference cycle. The TDC and DCO normalisations are mirrored by their results only, so the model top starts from a completed calibration and raises if it reaches them. The cocotb bench runs them on the RTL.
- The bench's divider restarts on the ref edge itself except in the hop settling cases, which add the divider delay and a swept part of a DCO period. The short locks of calibration were not run with the restart offset.
- The replay of the calibrating top places up to four div edges between the rising and the falling edge of ref, which fixes the order of the div-side flops against ref. Other orders were not replayed.
- The settling counts (SETTLE_FINE, RECORD_CYCLES, the DCO normalisation's 1024 cycles) were sized for the first fine DAC's slow tail, which today's plant does not show. They were kept, so calibration is longer than today's plant needs.
- Acquisition near the ends of the fine range is weak: a correction that would take the code past 255 or below 0 is refused by the filter's anti-windup, so such a hop relies on the phase loop. No case reaches that.
- A reference lost during the 64-period count leaves the code at the stored entry, up to 87 LSB off in the cases above, until ref returns.
- The bench's divider loads N on the div edge itself, while the transistor divider samples it two ck periods later. The timing of that path, and of the bank's mux, is for the flow to check.
- The logic was linted with Verilator 5.046 (-Wall, clean) and simulated only. It has not been through the flow.
