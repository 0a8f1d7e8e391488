# Calibration, hops and the watchdog

The calibrating top `skytileclock_logic` runs the start-up on the reference and counts div in the div domain. After reset it waits a fixed count of reference cycles for the bias, then calibrates every N from the frequency counter, normalises the TDC and DCO steps near 800 MHz, and hands over to the running loop at the requested N. Hops reuse the stored band and fine code of the new N, so the loop restarts close to lock.

## Start-up sequence

- Reset, then `BIAS_WAIT_CYCLES` = 4096 reference cycles (82 µs) with the loop open. The model bench's bias power-up run puts the tail current within 1% of its final value 40.9, 50.6 and 32.8 µs after the supply ramp at tt, ss and ff, about 4.6 time constants, so the wait holds at least five time constants of the slowest corner. The sequencer leaves the wait whether or not enable is set, and calibration starts when enable is written.
- Band and fine search at N = 16.
- TDC normalisation, then DCO normalisation on the N = 16 band.
- Short lock at N = 16 with the normalised gains.
- Band search, fine search and short lock for each N from 8 to 15.
- A hop to the requested N, after which the watchdog is armed.

With `reuse` set in CONTROL, enable after a completed calibration goes straight to the hop and keeps the table and normalisations.

## Counter windows

| Use | Window | Settling before the window | Target |
|---|---|---|---|
| band search (fine 32) | 128 ref periods | 16 cycles after a band change | 128 div edges (N · 50 MHz) |
| fine search and failure checks | 128 ref periods | 128 cycles after a fine change | 128 div edges |
| DCO normalisation (fine 64 and 192) | 1024 ref periods | 1024 cycles | span of the two counts |

The window opens and closes through two div flops, so both ends carry the same latency and the count is within one of f_div · M · 20 ns. The count comes back through a ready flag and two ref flops. The settling after a fine change is long because the fine DAC's step carries a slow tail (in the hand-typed plant, 70% overshoot decaying with 3 µs). Over 1024 cycles the tail leaves under 0.1% of the 64-to-192 span, where 16 cycles left about 10%.

## Search and failure rule

- Band: a binary search over four bits with fine at 32 keeps the largest band whose count is at or below 128.
- Failure: if the result is band 0, band 0 at fine 0 is counted and a count above 128 fails. If the result is band 15, band 15 at fine 255 is counted and a count below 128 fails. A failure stops calibration with the status bit set and the loop open.
- Fine: a binary search over eight bits keeps the largest code at or below 128.
- Short lock: the divider is realigned (align high for 3 cycles), the loop closes from the searched code with raised gains for 128 cycles, and once the lock detector holds after that the loop runs 512 more cycles before the filter output, rounded to an integer, is stored. The 512 cycles let the fine DAC's slow tail die out, so the stored code is the static lock code. A short lock that has not locked after 4095 cycles stores its code anyway and sets the lock-timeout status bit.

## Hops

The hop sequencer selects ref on the clock switch, waits 4 cycles, and opens the loop on the code it drives. It then passes N, band and fine of the new N to the div-side bank, which loads all three on one div edge. When N falls, band and fine load first and N one div period later, because the DCO still runs near its old frequency for a few lag times. The ref side then takes the same values and releases the bank. Frequency acquisition follows, then the loop closes from a realigned divider with raised gains (Kp doubled and Ki four times for 32 cycles). After lock the switch returns to the DCO. A hop that has not locked after 1023 cycles leaves the switch on ref, and the sequencer searches that N again and repeats the hop once.

## Frequency acquisition

The TDC spans ±16 taps, so a stored code 87 LSB off (28 MHz at N = 8) slips the divider by more than the span every period and the phase loop alone cannot pull in. The hop therefore measures the frequency error before it closes the phase loop:

- The divider is realigned (align high for 3 cycles). Its fall restarts the count, but the first div edge comes a divider delay plus part of a DCO period after the ref edge, 7 to 42 taps at tt. A single code after the restart holds that offset, so the acquisition takes the difference of the first two codes, which is one period's slip, e = T_ref · (f_target - f) / (f · t_tdc) taps.
- The filter runs once on the slip with Kp = 0 and Ki = 102/512 of N · tdc_norm · dco_norm, which is 0.70/G, where G = K_dco / (N · f_ref² · t_tdc) is the loop's taps per LSB per period. The code moves by 0.7 · e / G.
- Every other error is held at zero (the `hold` control), because the parked divider reads as a saturated code and would kick the integrator.
- The steps repeat until the slip is within ±1 tap or after 8 steps. The last realignment then closes the loop with the normal gains raised as above, and the first error after the restart is held once more.

A saturated code bounds the phase, so a difference with one saturated code is still a bound of the right sign, and the step moves the code less than the error. The restart offset only adds lateness, so the slip is at most the first code, which sharpens the bound when the second code is early, and two early codes count as -16. Two late codes can be the restart offset alone. They count as +16 until one measurement has shown the phase in range or early, and after that they end the acquisition and leave the rest to the phase loop. Only two codes in range can end the acquisition on a small slip.

Each step takes 7 reference cycles (3 aligned, two codes, one to load the correction, and the restart edge). The gain is 0.7/G and not 1/G because the correction must converge when the fine step is larger than the normalisation says. The hand-typed plant's fine DAC delivers 1.7 times its static step for microseconds (its slow tail), and the ff TDC normalisation is 10% high. With 1/G those gave a ratio near -0.9 from step to step. With 0.7/G the ratio is within -0.33 to +0.3 for a fast response of 1.0 to 1.9 times the static step.

The acquisition uses the loop filter's own gain words, integrator and anti-windup, with the gains and the error muxed in the top, so it adds two error registers, the step counter, a 7-bit subtractor and one state to the hop sequencer, and no multiplier or per-corner table. The loop-path files are unchanged. Yosys's generic synthesis of the calibrating top (`synth`, no cell library) gave 7998 cells before the acquisition and 8212 with it (+2.7%).

| Hop 400 to 800 MHz, N = 16 entry off by | tt | ss | ff |
|---|---|---|---|
| +3 LSB | 48 | 63 | 68 |
| -21 LSB | 81 | 60 | 69 |
| +87 LSB | 68 | 51 | 61 |
| -87 LSB | 63 | 68 | 201 (68) |

Worst cycles from the code load until the frequency averaged over each reference period stays within 0.1% of 800 MHz, over divider restarts of the divider delay plus 0, 0.25, 0.5 and 0.75 of a DCO period, with 600 periods recorded. From the cocotb logic bench at each corner's hand-typed parameters (RTL with the plant model, not transistors). The acquisition took 1 to 5 steps. Every hop is inside 0.1% by cycle 81. At ff with -87 LSB, one locked period at cycle 200 read -0.101% with the first register defaults, 201 cycles against the specification's 200. One fine step at ff is 0.06% static and about 0.1% through the plant's fast response, so single periods in lock graze the band there.

The model's hop row (`hop_settle_us` of model/rows.py) drives the same sequence through `CalibratingLogic` around the plant, over stored-code errors of ±3, ±21 and ±87 LSB and eight restart phases across a DCO period, from the hop request, with 1000 periods recorded. Run on 22 December 2026 with the hand-typed parameters, it gave 1.86 µs at tt and 1.70 µs at ss. At ff it gave 19.1 µs, because single locked periods late in the record graze the 0.1% band in the same way as the ff bench case above. After cycle 200 at most 3 periods of any ff hop lie outside, none by more than 0.108%, and with a 0.15% band the worst ff hop settles in 1.94 µs. The model does not add the divider delay to the restart, which the phase sweep covers except for its last fifth of a period.

## Watchdog

The edge flag is a three-bit Gray count of ref falling edges. A div edge that reads a count other than its last one has seen the flag. Two div edges in a row that see none assert ref_lost, which releases the switch's ref side and stays until the watchdog is disarmed. The ref-domain logic stops with ref, so the code that the DACs and divider hold is the last one of the current N. The watchdog is armed from the hand-over to the running loop, in lock and during hops, and never during search or normalisation. In lock a stopped reference is flagged 3 periods after its first missing rising edge. When the divider is parked by align, there are no div edges and no detection, so a reference lost within the 3 cycles of a realignment is detected only after align falls.

## Logic bench

`python3 benches/logic.py` runs four suites (`make -C tests/rtl bench reset cocotb replay`) one after another and prints `failures` and `cases` over all of them. The cocotb suite (tests/rtl/logic_cocotb.py, Icarus 13, cocotb 2.1) drives div as a real clock from the DCO phase of `model/plant.py` (band table, carries, lag and slow tail) and makes the TDC word from the div-to-ref phase. The corner parameters are tests/cases/model_params_{tt,ss,ff}.json. The ss and ff files are hand-typed test inputs, with the typical band table scaled so that the datasheet's 800 MHz code of that corner gives 800 MHz.

The logic bench in the clean-clone CI run at 8e695bd (RTL simulation with the hand-typed plant, no transistor runs; wall times as printed by the bench under signoff's eight slots on eight cores):

| Suite | Cases | Failed | Wall time |
|---|---|---|---|
| Verilator loop bench of pll_logic | 19 | 1, a listed miss (n8_fine_plus20) | under 1 s |
| Icarus reset test, both tops | 13 | 0 | under 1 s |
| cocotb bench of skytileclock_logic | 63 | 1, a listed miss (ff_tdc_norm_within_1_tap) | 85 s |
| model vectors replayed into pll_logic and into skytileclock_logic | 6 | 0 | 2 s |
| whole bench | 101 | 2, both listed misses (failures = 0) | about 87 s, the sum of the suites |

The cocotb bench runs at about 80 µs of simulated time per second of wall time (0.013 s per simulated µs). The calibrating-top replay at tt takes 0.18 s to make its 4168 cycles (83 µs) in the model and 0.28 s to compile and run them in Icarus, about 3.4 µs of wall time per simulated ns, at a load average of 0.6.

| Case | Result |
|---|---|
| calibration at tt, ss and ff: completion, first window after the bias wait (cycle 2069 in this run, with the first wait of 2048 cycles; the case checks that it follows the wait), stored fine codes within 16 to 239, every stored code within 4 LSB of N · 50 MHz in the plant, dco_norm within 3%, norms equal to the model's arithmetic, lock at N = 16 without ref_lost | pass at all three. Tables: tt band 1 to 7, fine 31 to 216; ss band 3 to 12, fine 28 to 185; ff band 0 to 4, fine 45 to 215. dco_norm 119, 175 and 83 against 118.8, 175.5 and 82.9 |
| TDC half period within 1 tap of 625 ps over the tap | pass at tt (17 against 17.7) and ss (13 against 12.9), **miss at ff**: the hand-typed ff codes are 21 taps apart against 23.0 expected from a 27.2 ps tap, so tdc_norm is 112 against 102. The logic's arithmetic is right (norms-match case), and the offset is the TDC's, as the datasheet's known limits say |
| div as a real clock at 45, 50, 55, 60, 120 and 122 MHz | counts 115, 128, 140, 154, 307 and 312, each within 1 of f · 2.56 µs |
| band search with div at 122 MHz | no ref_lost |
| unreachable target (band table scaled by 0.45) | calibration fails and flags it, loop open |
| writes of N = 7 and 17 and of band 16 | refused and flagged, an in-range write taken |
| hop 400 to 800 MHz with the N = 16 entry off by +3, -21, +87 and -87 LSB, four divider restart phases, at tt, ss and ff | settles within 0.1% in at most 81 cycles of the code load (table above), no hop timeout, no ref_lost. At ff from -87 LSB one locked period at cycle 200 was 0.101% low with the first register defaults; with kp 153 and ki 19 the case passes |
| hop 800 to 400 MHz with the N = 8 entry off by +3, -21 and +87 LSB (divider restarting on the ref edge) | lock 84, 94 and 119 cycles after the write, no second search, code within 3 LSB of the stored one |
| hops 800 to 400 to 800 MHz | no ref_lost, div 28.0 to 50.6 MHz through both |
| 100,000 locked cycles with the TDC dithered by ±1 tap | no ref_lost, lock held, fine 141 to 146, phase errors -2 to 2 |
| reference stopped in lock | ref_lost 3.0 periods after the first missing edge, code held |
| reference lost 1 µs into a 800 to 400 MHz hop | ref_lost after 3.0 periods, switch still on ref with ref_lost set, n 8 and band 1 of the N = 8 entry, fine 151 against the stored 155 |
| model vectors (lock from a 12-tap phase step, then a hop to N = 8) at tt, ss and ff | 1200 cycles each, no bit differs |
| calibrating-top vectors: the model top closed around the plant from a completed calibration (forced in the replay bench), hops to N = 16 with the entry 87 LSB off, to N = 8 and back, at tt, ss and ff | 4168 cycles each, no bit differs in band, fine, n, align, tile_sel, ref_lost, lock, TDC count and the STATUS read |

The planted fault tests/faults/logic_watchdog_armed_in_search.patch arms the watchdog from the enable register. On a copy of the repository with it applied, the bench gave `failures = 13` (ref_lost during band search at 122 MHz, after the calibrations at tt and ff and in every hop settling case there, on the 800 to 400 to 800 MHz hops and in the long lock, with the ff miss listed apart) against `failures = 0` without it.

## Not covered

- `model/logic.py` mirrors the loop path, the registers, the frequency counter, band search, the sequencer, the hop sequencer with the acquisition, the watchdog and the calibrating top (`CalibratingLogic`) bit for bit at the reference cycle. The TDC and DCO normalisations are mirrored by their results only, so the model top starts from a completed calibration and raises if it reaches them.
- The bench's divider restarts on the ref edge itself except in the 400 to 800 MHz settling cases, which add the divider delay and a swept part of a DCO period. The other cases, the short locks of calibration among them, were not run with the restart offset.
- The replay of the calibrating top places up to four div edges between the rising and the falling edge of ref, which fixes the order of the div-side flops against ref. Other orders were not replayed.
- The plant's fine DAC still carries the 3 µs slow tail that the steered DAC removed. The settling counts (SETTLE_FINE, RECORD_CYCLES, the DCO normalisation's 1024 cycles) were kept, because the stored-code cases need them with that plant.
- Acquisition near the ends of the fine range is weak: a correction that would take the code past 255 or below 0 is refused by the filter's anti-windup, so such a hop relies on the phase loop. No case reaches that.
- The bench's divider loads N on the div edge itself, while the transistor divider samples it two ck periods later. The timing of that path, and of the bank's mux, is for the flow to check.
- The logic was linted with Verilator 5.046 (-Wall, clean) and simulated only. It has not been through the flow.

The table above was taken with the first register defaults (kp 176, ki 22). With the defaults lowered to kp 153 and ki 19, the ff case from -87 LSB settles within 200 cycles and is no longer a listed miss; the rest of the table was not rerun.

In the model's hop row on the model bench's own parameters, every case first hops from the power-up N = 16 to N = 8 and locks there. At tt with the divider's restart 0.94 of a DCO period late, and at ff from 0.69 of a period, that first hop did not lock: at N = 8 a DCO period is about 70 taps, so the first code after the restart saturates and the difference of the first two codes no longer measures the slip. Those cases read as unsettled, so the row is 20 µs at tt and ff and 1.8 µs at ss. The acquisition needs a restart that puts the first div edge inside the TDC's span, for example by measuring the offset over a third code, and this is not done yet.
