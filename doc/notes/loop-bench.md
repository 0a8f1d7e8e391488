# Loop bench

benches/loop.py is the command bench of the `loop` rows. signoff runs it once a corner from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The deck helpers that it shares with the model bench's block measurements (benches/blocks.py) live in benches/decks.py: running ngspice and judging its output, deck text, corner headers, the start state, the DCO tuning run, the TDC step and the divider fit. It includes analog/ring.sp, analog/dco.sp and analog/pll_analog.sp as the levels above the leaves, and it runs one ngspice process at a time. `LOOP_JOBS` or `--jobs` allows more, and with 2 the tuning goes beside the TDC step and divider fit. The closed-loop step then has three lanes: the transistor run, its frozen twin, and the code response followed by the settling run. CI gives the bench 3, so the three lanes run at once, and with 2 or 1 they share the runs allowed (the timing note, section Loop bench). signoff counts a command bench as one core. The figures go to stdout, and each step's wall time, the whole bench's wall time and the per-cycle lists go to stderr. It exits with 1 when a simulation or a measurement fails.

The closed loop is shown in the specification's two-run form. One transistor run long enough for the lock criterion (about 70 reference cycles, 1.4 us) would take over 30 minutes a corner (doc/notes/run-time.md).

## Corner steps

All three are on transistors at the corner.

- Tuning. The DCO, loaded by both output buffers, is run with static codes through buf_2 cells. Each run starts from its own operating point, lasts 300 ns and is measured over its last 30 ns, because the output buffers' self-bias takes about 250 ns to settle (doc/notes/loop-tuning-settling.md). The band search keeps the largest band whose frequency at fine 32 is at or below N × 50 MHz, from shorter runs of 50 ns, which rank bands 9 to 13% apart at ff. It narrows its range as a binary search does, but it places each run where the bands run so far, taken as geometric, put the target. On the design of 2026-12-24 it took three runs at tt and ss (bands 7, 5, 6 and 7, 9, 10) and four at ff (7, 1, 4, 3). Fine codes 64 and 192 of that band give the fine step. Code 64 runs the full 300 ns and code 192 only 150 ns, and code 192 is given the drift that code 64 shows between its window ending at 150 ns and its last window. The self-bias moves both codes alike: in 300 ns runs saved from 90 ns, their difference at 150 ns was within 0.042 MHz (0.08% of the step) of its value at 300 ns at tt, and within 0.004 MHz at ss and ff, while each code alone was still 0.05 to 0.27 MHz low (doc/notes/run-time.md). Code 64 keeps its full run because its frequency anchors the first preset run. The tail current of one ring cell is then swept by operating points over codes 64, 192 and the 13 codes about the code that the line through 64 and 192 gives, and each code's frequency follows f = f64 (I / I64)^k, with k from codes 64 and 192. The first preset run goes to the code that this law puts nearest 800 MHz, so a carry between 64 and the preset is seen, and the code is corrected until it lies within half a step, at most three runs. The run at that code writes every node voltage at its end.
- Tuning on the loop's loads. The whole analog deck with static codes, its oscillator and buffers started from those voltages (Start state, below), runs for 60 ns and writes every node voltage at its end, and the frequency of ck_main is taken over whole divider periods after the first divider rise. The tail-current law, anchored at that frequency, places 800 MHz on the straight line between the two codes about it, and that fractional code, rounded to 1/16, is the preset word (8.4) that the logic's integrator starts from. While the loop is open the logic drives the code nearest the word. Where that is not the code run on the loads, that code is settled in the DCO deck and run on the loop's loads once more, and the code whose word falls in its own half-step is kept (where neither does, across a carry, the word is held at the edge of the kept code's half-step). `tuning_error_lsb` is the kept code's error on the loop's loads in mean fine steps.
- TDC step. The TDC alone gets 13 start and stop pairs with stop offsets from -180 to +180 ps, the start through a clkbuf_4 as in the loop. A line through the counts against the measured stop delay gives the step τ, and the delay φ16 at which the count steps from 15 to 16, where the line crosses 15.5. The deck also gives the clkbuf_4 delay.
- Divider fit. The divider alone divides by N a clkbuf_4 clock at N × 50 MHz, with 10 fF on div. The mean delay from a ck rise to the div rise it causes is kept for the settling run's divider. The first divider period is short (the count starts from its operating point) and is skipped.

The registers follow: tdc_norm = 128·τ/34 ps and dco_norm = 128·0.3 MHz/fine step, with the default gains (doc/notes/logic-loop-gain.md). The RTL is compiled with them for d_cosim, together with the reference stimulus of benches/ref_align.sv. The stimulus waits for the first divider rise (settling run) or the second (transistor run) and then gives a 50 MHz reference whose first edge leads the next divider rise by the chosen lead. It also raises a done output that ends each run through a `stop when` in its deck. The reference leaves the logic through a dac_bridge with 100 ps edges and enters the loop through the clkbuf_4. The code bits that the logic drives pass an OR gate (bits preset to 1) or an AND gate (bits preset to 0) with a hold signal that lasts the deck's first nanosecond, because d_cosim drives nothing before its first evaluation and the bridges then pulled every bit to 0 V for about 150 ps.

## Settling run

| Part | In the deck |
|---|---|
| oscillator with both output buffers, and divider | one stand-in (benches/loop_behavioural.py): a d_osc on the straight line that reaches 800 MHz at the fractional preset with the step between the two codes about it, a d_fdiv by 16 and a dac_bridge for div, with the measured ck to div delay |
| TDC, reference clkbuf_4, fine-code buf_2 cells | transistors |
| loop logic | RTL in d_cosim |

The stand-in meets the divider digitally, so no analog node of the deck runs at 800 MHz and only div enters it. The clock switch and the tile load belong to the transistor run. The TDC's clock inputs are held low, as they are gated off outside calibration. The lead puts div 12 TDC steps behind the count-16 point. The logic starts from the fractional preset word. The run ends on the falling reference edge after the lock detector has been asserted for 22 cycles, or after 256 reference cycles without that, four times Ki/Kp's 64 cycles, so a lock that waits for the integrator is seen. Its maximum step is 200 ps, 100 steps a reference cycle, because a free step made the TDC deck three times slower. Like every deck with an XSPICE device, it runs at the trtol of 1 to which ngspice cuts the default, because at 7 its measured phase scattered by about a step from cycle to cycle.

## Transistor run

Every analog block is transistors, the RTL runs in d_cosim from the preset band and fractional preset word, and the tile select is held on the DCO. Every node of the loop starts where the run on the loop's loads left it. The logic drives the code nearest the word until the first reference edge, which comes one divider period after the second divider rise, and the frequency of ck_main over that open period is printed. The lead puts div 5 TDC steps behind the count-16 point, and the run ends 2 ns after the reference edge that closes the tenth cycle. It keeps trtol at 7 with `set xtrtol=7`, the tolerance of the tuning runs that set its preset, and the default Sparse solver, because KLU with d_cosim and `.ic` in one deck stops ngspice at once. Every other deck of the bench uses KLU, and the run on the loop's loads and the twin start their held operating point with gmin stepping (`noopiter`), because KLU's direct attempt there ran out its iterations at tt and ss (doc/notes/run-time.md).

## Frozen twin

The twin is the transistor run's deck and start with the logic taken out. The band, fine and divider codes are tied to the preset by buf_2 cells from the rails, and the reference is a source whose 100 ps ramps cross mid-supply at the instants where the transistor run's reference bridge crossed it, into the same clkbuf_4. Its nodes are held at the same start (the run on the loop's loads for the loop, its own operating point for the rest), it runs at the default trtol of 7 with KLU, and it ends 2 ns after the fifth reference cycle. Both runs print every divider period from their start.

The reference edges cannot be worked out before the transistor run. Its stimulus (benches/ref_align.sv) starts the reference one reference period less the lead after the second divider rise, as d_cosim hands that rise to the logic, in whole picoseconds. The logic sees the rise only at the first time step above mid-supply (at tt in the clean-clone CI run at b0d2a6f, the rise crossed at 34,567.4 ps, the step above it fell at 34,573.5 ps and the logic took 34,583 ps with the bridge's 10 ps). The twin's own second rise in that run came 0.8 ps later than the transistor run's, so edges taken from the twin's own divider would not give the same deck. The stimulus therefore writes its first reference rise to `reference_start.txt` in the run folder as soon as it knows it, about 35 ns into the transistor run. The twin waits for that file, and its edges are that rise plus the logic's 10 ps output delay and half the 100 ps ramp, then one every 20 ns. When both runs are over, the bench fails unless the transistor run's measured reference edges lie within 0.05 ps of the twin's. In the runs at b0d2a6f they agreed with the edges computed this way within 5e-6 ps at all three corners, and the twin's source line came out character for character as in that run's decks.

The twin's phase drift over its five cycles gives the transistor DCO's open-loop frequency at the preset in the loop's own deck, `twin_error_lsb` in LSB from the target, and the model is anchored there. `twin_excess_steps` is the twin's drift less the drift that the run on the loop's loads predicts, in TDC steps a cycle. Beyond 0.1 steps a cycle a node of the start is away from its settled value, and the bench says so in its log.

## Figures

| Figure | Run | Rule |
|---|---|---|
| `settle_locked` | settling | over the last 20 cycles the TDC counts lie within 16 ± 2, the mean frequency from the divider edges is within 0.1% of 800 MHz, and the lock detector is asserted in every cycle |
| `settle_cycles_to_lock` | settling | cycles before the count enters 16 ± 2 for good, or -1 when the last count is outside |
| `tuning_error_lsb` | tuning | (frequency on the loop's loads at the code driven while the loop is open - 800 MHz) / fine step |
| `open_error_lsb` | transistor | the same, timed in the transistor run before the reference starts; it reads a few tenths of an LSB high because that deck's dense time points cut the trapezoidal rule's error, and it gates nothing |
| `twin_error_lsb` | twin | the open-loop frequency from the twin's drift over five cycles, less the target, over the fine step; it anchors the model and gates nothing |
| `twin_excess_steps` | twin | the twin's drift less the drift at the frequency on the loop's loads, in TDC steps a cycle; it gates nothing |
| `count_ok` | transistor | every count of the ten cycles lies within 1 of floor(16 + (φ - φ16)/τ), the code that the TDC step run predicts for φ, the div edge less the buffered reference edge on the waveforms |
| `divider_ok` | transistor | every divider period of the ten cycles holds exactly 16 rises of ck_main |
| `sign_ok` | transistor | over the cycles whose error is at least 2 steps, the fine code of the next cycle moves from the fractional preset to reduce it, allowing 1 LSB of dither (cycle 0 is skipped, because the gain words are valid from the third reference edge) |
| `power_mw` | transistor | mean power of the pll_analog supply over the ten cycles |
| `locked` | all | settle_locked, count_ok, divider_ok and sign_ok, with the tuning error within 1 LSB |

Counts and fine codes are read from the logic outputs 1 ns before the next reference edge. The standard cells (reference buffer, code buffers, tile load) are on a separate supply and are not in `power_mw`. The lock flag is not preset in the transistor run, because no figure reads it there. `model_error_pct` compares the transistor run with the model anchored at the twin (doc/notes/model-agreement.md).

The lock criterion, the frequency from the divider edges, the count, divider and sign checks, the TDC fit, the stand-in's values, the band search, the twin's drift and reference, the edges taken from the stimulus's file and the check against the transistor run's edges have tests in tests/test_loop.py on synthetic edges with known answers, both signs, one code off by 2, a 1.3-tap stop-path offset, divider periods of 15 and 17, and garbled input. The tuning run's reading and its mid-swing check have tests in tests/test_loop_decks.py on a synthetic ring. The reading of the settled node voltages has its tests in tests/test_measure.py.

## Figures at the three corners

`signoff sim` by hand on copies of f43cb3a (tt, ss) and 676ebbd (ff, the same behaviour), schematic, N = 16:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band, preset fine code, fine step (MHz) | 7, 173, 0.3195 | 12, 101, 0.2102 | 4, 179, 0.4727 |
| tuning_error_lsb | 0.171 | -0.288 | -0.153 |
| open_error_lsb | 0.314 | -0.073 | -0.536 |
| twin_error_lsb, twin_excess_steps | 0.279, -0.025 | -0.024, -0.029 | -0.234, +0.035 |
| settle_locked, settle_cycles_to_lock | 1, 10 | 1, 11 | 1, 12 |
| count_ok, divider_ok, sign_ok | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| locked | 1 | 1 | 1 |
| power_mw | 6.339 | 7.283 | 6.25 |
| model_error_pct (limit 20) | 21.2 | 10.2 | 36.8 |
| model_replay_error_pct, model_replay_fine_ok | 8.46, 1 | 10.2, 1 | 26.0, 1 |

Step times and the machine's load are in doc/notes/run-time.md, and the model's figures in doc/notes/model-agreement.md.

The latest runs, `signoff sim` by hand at 40cd2dd (tt, ss, run folders `/work/runs/loop/full_CORNER`) and at d57b914 (ff, `/work/main/build/run_ff`), schematic, N = 16. The two commits differ only in the length of the code 192 run, and the ff tuning at 40cd2dd, run alone, gave the same band, code, frequency on the loop's loads and preset word as at d57b914:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band, preset fine code, word, fine step (MHz) | 5, 200, 3203, 0.3909 | 9, 130, 2078, 0.2521 | 3, 113, 1812, 0.5736 |
| tuning_error_lsb | -0.160 | 0.150 | -0.247 |
| open_error_lsb | -0.271 | 0.536 | -0.392 |
| twin_error_lsb, twin_excess_steps | -0.258, 0.027 | 0.202, -0.007 | -0.346, 0.052 |
| settle_locked, settle_cycles_to_lock | 1, 10 | 1, 9 | 1, 10 |
| count_ok, divider_ok, sign_ok | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| locked | 1 | 1 | 1 |
| power_mw | 10.7 | 13.14 | 9.988 |
| model_error_pct (limit 20) | 16.9 | 9.15 | 41.5 |
| model_replay_error_pct, model_replay_fine_ok | 23, 1 | 9.15, 1 | 21.7, 1 |

## The main command on a fresh clone

`make setup loop` was run as a new user would run it, on a fresh clone of 1e13b21 with an empty HOME (`/work/runs/me/newuser`, one or two other ngspice processes on the 8-core machine). It printed the bench's steps as each ended, drew `doc/img/lock_transient.png` from its own log and ended with status 0 after 24.6 minutes (38.2 minutes of user time, with two ngspice runs at a time). It printed locked 1, power_mw 10.7, model_error_pct 16.9, settle_locked 1, settle_cycles_to_lock 10, tuning_error_lsb -0.160, open_error_lsb -0.271, twin_error_lsb -0.258, twin_excess_steps 0.027, and count_ok, divider_ok and sign_ok 1, and the rows power, lock_typical, lock_corners and model_agreement were met at tt. The path where a row misses was not run in this check.

## Division ratio

CI runs the bench at N = 16. `LOOP_N` in the environment sets another ratio, and the band search, the divider fit, the stand-in, the logic's n register, the divider check and the model then work at N × 50 MHz. `make loop-n8` runs it at N = 8 and tt through `signoff sim` and copies the log to build/loop_n8/command.log, because `signoff sim` writes where the N = 16 run does.

The target itself was not run; both runs below used its command from a copy of the commit. Two runs at N = 8 and tt_27C_1v80 (schematic, by hand with `LOOP_N=8 signoff sim`) locked on transistors, the first before the preset hold (bd27554, 4 to 8 ngspice runs on the machine), the second with it (676ebbd, beside the ff run and other helpers' runs):

| Figure | bd27554 | 676ebbd |
|---|---|---|
| band, preset fine code, fine step | 1, 193, 0.400 MHz per LSB | the same |
| tuning_error_lsb | -0.373 | -0.373 |
| settling run | in window after 13 cycles, lock after 45, 399.9853 MHz over the last 20 | in window after 13, lock after 45 |
| transistor run | count_ok, divider_ok and sign_ok 1, fine codes 193, 193, 193, 194 (six cycles), 193 | the same fine codes and checks |
| first divider period of the transistor run, twin's (steps off the reference period) | 0.588, 0.195 | 0.195, 0.195 |
| frozen twin | -0.352 LSB, -0.012 steps a cycle from the loop's loads | -0.372 LSB, 0.000 |
| locked | 1 | 1 |
| power_mw | 3.702 | 3.703 |
| model_error_pct | 22.4 (step-run TDC zero) | 18.6 (the loop's TDC zero), the same with replayed counts |

The twin's drift wanders between 0.10 and 0.33 steps a cycle over its five cycles at 400 MHz, more than at 800 MHz, but its mean stays within the 0.1-step rule of the run on the loop's loads.

## Start state

In the tuning runs the ring is started off balance with `.ic` on its first stage, and the code nets are driven from the rails through buf_2 cells.

The whole-loop decks hold every named node with `.ic` during their operating point, so that ngspice solves only the kit devices' inner body nodes, which `.ic` cannot name:

- On the loop's loads, the oscillator, its buffers and their outputs are held at the last point of the settled DCO run at the preset code, and every other node at the operating point of the same deck, found first in a run of its own with no node held.
- In the transistor run, every node of the loop is held at the last point of the run on the loop's loads, the reference path, the logic's bridges and the code buffers at this deck's own operating point, and the bridges' outputs at the preset codes. The hold gates keep the preset on the bridges until the logic drives the same codes, from its first evaluation.

Holding only the oscillator and buffers found no operating point at ff_n40C_1v89, and a `uic` start left the inner body nodes at zero and ran the ring 0.25% fast (doc/notes/loop-ff-operating-point.md).

## Problems met on the way

- A tuning run started with the outputs held mid-swing for 120 ns, as the model bench's are, reads the loop's loads worse than the 300 ns run from the rail. At tt on band 7, fine 173 (hand runs on the corner of a copy of f9e4640 run through `signoff sim`, schematic), the 300 ns run read 800.0566 MHz and the run on the loop's loads from its end 800.0546 MHz (-0.002 MHz), while the 120 ns mid-swing run read 800.1584 MHz and the run on the loop's loads from its end 800.0236 MHz (-0.135 MHz, 0.42 LSB). Fine codes 64 and 192 read 765.290 and 806.063 MHz mid-swing against 765.227 and 806.128 MHz, a fine step 1% smaller. The loop therefore keeps its 300 ns runs, which cost about 44 s each against 20 s.

- ngspice keeps the first definition of a subcircuit and only warns about a redefinition, so stand-ins must not share a name with a leaf. The settling stand-in has a name of its own.
- A second d_cosim instance with its own Icarus image stops with "This VVP simulation has already run and can not be reused". The reference stimulus is therefore compiled into the logic image (top module loop_stimulus).
- The divider's first period after the operating point is 13 ck cycles, not 16, because the count starts from wherever the operating point leaves it. The stimulus and the tuning figure skip it. The transistor run now starts with the divider where the run on the loop's loads left it, and the first period is still skipped.
- The DCO drifted after the operating point, and a settled state could not be reused for another code (doc/notes/loop-tuning-settling.md).
- The first waveform count check took the unfloored 16 + (φ - φ16)/τ as the expected code, so a correct floor sits 0 to 1 below it and any offset of the loop's stop path from the step run's pushed some codes past -1. At ss a run whose codes all matched their floored phase read count_ok 0 (12 against 13.09). The expected code is now the floor, and the window of ±1 is about it.
- Hand runs of a deck gave other frequencies than the same deck under signoff, because signoff's run folders hold a `.spiceinit` and the hand runs' folders did not (doc/notes/loop-ff-operating-point.md).
- signoff starts its benches in the order of the specification's rows, so the loop bench starts after the oscillator and buffer runs, whatever its place in the configuration.
