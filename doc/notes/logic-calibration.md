# Calibration, hops and the watchdog

The calibrating top `skytileclock_logic` runs the start-up on the reference and counts div in the div domain. After reset it waits a fixed count of reference cycles for the bias, then calibrates every N from the frequency counter, normalises the TDC and DCO steps near 800 MHz, and hands over to the running loop at the requested N. Hops reuse the stored band and fine code of the new N, so the loop restarts close to lock.

## Start-up sequence

- Reset, then `BIAS_WAIT_CYCLES` = 2048 reference cycles (41 µs) with the loop open. The nbias filter is 500 kOhm with 10 pF (5 µs) behind the vref filter, and the tail current settles in 20 to 30 µs, so the wait is eight nbias time constants. The sequencer leaves the wait whether or not enable is set, and calibration starts when enable is written.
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

The hop sequencer selects ref on the clock switch, waits 4 cycles, and opens the loop on the code it drives. It then passes N, band and fine of the new N to the div-side bank, which loads all three on one div edge. When N falls, band and fine load first and N one div period later, because the DCO still runs near its old frequency for a few lag times. The ref side then takes the same values, releases the bank, realigns the divider and closes the loop with raised gains (Kp doubled and Ki four times for 128 cycles). After lock the switch returns to the DCO. A hop that has not locked after 1023 cycles leaves the switch on ref, and the sequencer searches that N again and repeats the hop once.

## Watchdog

The edge flag is a three-bit Gray count of ref falling edges. A div edge that reads a count other than its last one has seen the flag. Two div edges in a row that see none assert ref_lost, which releases the switch's ref side and stays until the watchdog is disarmed. The ref-domain logic stops with ref, so the code that the DACs and divider hold is the last one of the current N. The watchdog is armed from the hand-over to the running loop, in lock and during hops, and never during search or normalisation. In lock a stopped reference is flagged 3 periods after its first missing rising edge. When the divider is parked by align, there are no div edges and no detection, so a reference lost within the 3 cycles of a realignment is detected only after align falls.

## Logic bench

`python3 benches/logic.py` runs four suites (`make -C tests/rtl bench reset cocotb replay`) one after another and prints `failures` and `cases` over all of them. The cocotb suite (tests/rtl/logic_cocotb.py, Icarus 13, cocotb 2.1) drives div as a real clock from the DCO phase of `model/plant.py` (band table, carries, lag and slow tail) and makes the TDC word from the div-to-ref phase. The corner parameters are tests/cases/model_params_{tt,ss,ff}.json. The ss and ff files are hand-typed test inputs, with the typical band table scaled so that the datasheet's 800 MHz code of that corner gives 800 MHz.

Run on this machine on 22 December 2026, one process at a time, load average 3 to 4 on 8 cores, RTL simulation with the hand-typed plant (no transistor runs):

| Suite | Cases | Failed | Wall time |
|---|---|---|---|
| Verilator loop bench of pll_logic | 19 | 0 | under 1 s (9 s with a fresh build) |
| Icarus reset test, both tops | 13 | 0 | under 1 s |
| cocotb bench of skytileclock_logic | 51 | 1 | 69 s |
| model vectors replayed into pll_logic | 3 | 0 | under 1 s |
| whole bench, through `signoff sim signoff/skytileclock.toml logic --corner tt_27C_1v80` | 86 | 1 | 70 s |

The cocotb bench runs at about 80 µs of simulated time per second of wall time (0.013 s per simulated µs).

| Case | Result |
|---|---|
| calibration at tt, ss and ff: completion, first window after the bias wait (cycle 2069), stored fine codes within 16 to 239, every stored code within 4 LSB of N · 50 MHz in the plant, dco_norm within 3%, norms equal to the model's arithmetic, lock at N = 16 without ref_lost | pass at all three. Tables: tt band 1 to 7, fine 31 to 216; ss band 3 to 12, fine 28 to 185; ff band 0 to 4, fine 45 to 215. dco_norm 119, 175 and 83 against 118.8, 175.5 and 82.9 |
| TDC half period within 1 tap of 625 ps over the tap | pass at tt (17 against 17.7) and ss (13 against 12.9), **miss at ff**: the hand-typed ff codes are 21 taps apart against 23.0 expected from a 27.2 ps tap, so tdc_norm is 112 against 102. The logic's arithmetic is right (norms-match case), and the offset is the TDC's, as the datasheet's known limits say |
| div as a real clock at 45, 50, 55, 60, 120 and 122 MHz | counts 115, 128, 140, 154, 307 and 312, each within 1 of f · 2.56 µs |
| band search with div at 122 MHz | no ref_lost |
| unreachable target (band table scaled by 0.45) | calibration fails and flags it, loop open |
| writes of N = 7 and 17 and of band 16 | refused and flagged, an in-range write taken |
| hop 800 to 400 MHz with the stored fine code off by +3, -21 and +87 LSB | relock in 156 and 157 cycles for +3 and -21. At +87 the phase-only loop cannot pull in, the hop times out after 1023 cycles, and the second search and hop lock after 4583 cycles (92 µs) |
| hops 800 to 400 to 800 MHz | no ref_lost, div 28.0 to 50.6 MHz through both |
| 100,000 locked cycles with the TDC dithered by ±1 tap | no ref_lost, lock held, fine 141 to 146, phase errors -2 to 2 |
| reference stopped in lock | ref_lost 3.0 periods after the first missing edge, code held |
| reference lost 1 µs into a 800 to 400 MHz hop | ref_lost after 3.0 periods, switch still on ref with ref_lost set, n 8 and band 1 of the N = 8 entry, fine 151 against the stored 155 |
| model vectors (lock from a 12-tap phase step, then a hop to N = 8) at tt, ss and ff | 1200 cycles each, no bit differs |

The planted fault tests/faults/logic_watchdog_armed_in_search.patch arms the watchdog from the enable register. On a copy of the repository with it applied, the bench gave `failures = 6` (ref_lost during band search at 122 MHz, during the calibrations at tt and ff, on the 800 to 400 to 800 MHz hops and in the long lock, besides the ff miss) against `failures = 1` without it.

## Not covered

- The model mirrors the loop path, the normalisation arithmetic and the watchdog bit for bit. Band search, the sequencer and the hop sequencer are not mirrored in `model/logic.py` yet, so the replay covers the loop path of pll_logic, with the hop done by its preset and enable.
- The +87 LSB hop relocks only through the second search, so it takes about 90 µs, not the specification's 4 µs. Settling within 4 µs from that start needs frequency acquisition, which the phase-only loop does not have.
- The bench's divider loads N on the div edge itself, while the transistor divider samples it two ck periods later. The timing of that path, and of the bank's mux, is for the flow to check.
- The logic was linted with Verilator 5.046 (-Wall, clean) and simulated only. It has not been through the flow.
