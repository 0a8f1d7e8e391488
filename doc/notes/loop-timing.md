# Run time of the loop decks

Every figure here is wall time of one single-threaded ngspice run at tt_27C_1v80 (schematic), on the 8-core machine with at most seven ngspice processes running at once, helpers' runs included, so no run shared a core. Runs beside others share the memory bandwidth, so a figure can vary by about a third with the load. The decks are those of benches/loop.py. ngspice's `rusage all` gives the split.

| Deck | Simulated | Wall time | Split |
|---|---|---|---|
| DCO with both output buffers, static codes | 150 ns | 24 s | 3 s expansion, 20 s transient for 6,217 time points, 0.13 s/ns |
| DCO with both output buffers, from its operating point (a tuning run) | 300 ns | 47 to 59 s | |
| whole analog loop, static codes, from the settled DCO (the loaded tuning run) | 60 ns | 313 s | |
| whole analog loop (pll_analog with the tile load), static codes, TDC idle, no d_cosim | 150 ns | 270 s | 71 s expansion, 18 s parsing, 198 s transient for 6,123 time points, 1.3 s/ns |
| whole loop with the RTL in d_cosim (transistor run), 25 ps maximum step | 40 ns | 221 s | 92 s expansion, 22 s parsing, 123 s transient for 3,046 time points (655 rejected), 3.1 s/ns |
| the transistor run, ten cycles after two divider periods | 290 ns | 1,262 to 1,703 s | 4.3 to 5.9 s/ns in all, with three to six other runs on the machine |
| TDC alone, 13 start and stop pairs, free step | 265 ns | 630 s | |
| the same, 25 ps maximum step | 265 ns | 203 s | 29 s expansion, 11,112 time points |
| the same, 50 ps maximum step | 265 ns | 98 s | 7,135 time points |
| the same, 100 ps maximum step | 265 ns | 86 to 95 s | 23 s expansion, 5,101 time points |
| the same, 500 ps maximum step | 265 ns | 104 s | 3,602 time points, 707 rejected |
| settling run: TDC, reference and code buffers on transistors, RTL in d_cosim, fitted oscillator and divider, 100 ps maximum step | 75 cycles | 927 s | 13.3 s a reference cycle |

- The TDC deck with a free step took three times as long as with a 25 ps step, and the codes at 50 and 100 ps agree within one count and 2 ps of stop delay with those at 25 ps. The TDC step run and the settling run therefore use a 100 ps maximum step.
- In the transistor run the bridges and d_cosim more than double the cost of each nanosecond against the same analog deck without them (3.1 against 1.3 s/ns), and about 20% of its time points are rejected.

## One run or two

The lock criterion needs about 70 reference cycles (1.4 us): the count enters the window after about 10 cycles, the lock detector asserts 32 cycles later, and the criterion looks at the last 20. At the 3.1 s/ns measured above, one transistor run of that length would take about 4,400 s of transient plus two minutes of set-up, 75 minutes a corner, and even the analog deck alone at 1.3 s/ns would take over 30 minutes. The loop bench therefore uses the specification's two-run form.

## The bench at one corner

The tuning step takes about 5 minutes in the DCO deck (four band runs of 130 ns and three or four settled runs of 300 ns) and 5 to 11 minutes on the loop's loads (one or two runs), the TDC step about 2 minutes, the divider fit 10 s, the settling run about 17 minutes and the transistor run 25 to 28 minutes, so 55 to 65 minutes a corner with six other ngspice runs on the machine, one process at a time. The bench's time limit in the configuration is 80 minutes: half as much again as the 52 minutes of the slowest corner in CI, and short enough that a stuck corner still leaves the whole CI run within its two hours.

The first loop's notes gave 6 to 13 s/ns for the whole loop, timed beside up to eight other ngspice runs, against 3.1 s/ns here. The 250 ns slice at ff that the plan asked for was not run on its own; the transistor run at ff in the section "With every node held at the start" below gives that figure. The ff corner of the bench's first full run is timed step by step in its log.

## In CI

In the CI run at 5fd21f5 (eight benches at a time on 8 cores) the loop bench took 52 minutes at tt and 49 at ss: tuning 625 and 619 s (each with one run on the loop's loads), TDC step 92 and 89 s, divider fit 10 s, settling run 979 and 925 s, transistor run 1,436 and 1,290 s. signoff starts the loop bench after the oscillator and buffer runs, and the whole CI run took 62 minutes. At ff the run on the loop's loads fell back to a transient operating point and took 35 minutes before the bench stopped (doc/notes/loop-ff-operating-point.md).

The CI run at e78da3f gave 54 minutes at tt and 48 at ss (tuning 701 and 645 s, settling run 991 and 915 s, transistor run 1,429 and 1,196 s), the ff corner stopped after 35 minutes as before, and the whole CI run took 66 minutes.

## With every node held at the start

After the whole-loop decks were changed to hold every node during their operating point (doc/notes/loop-ff-operating-point.md), the bench at e677738 was run by hand at the three corners at once, in folders holding signoff's `.spiceinit`, beside a TDC development bench: four to five ngspice runs on 8 cores.

| Step | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| tuning, with one run (two at ss) on the loop's loads (s) | 1,059 | 1,458 | 1,224 |
| TDC step (s) | 208 | 182 | 260 |
| divider fit (s) | 24 | 16 | 25 |
| settling run, 70 cycles (s) | 1,547 | 1,473 | 1,553 |
| transistor run, 262 ns of the whole loop with its operating-point run (s) | 1,595 | 1,259 | 1,706 |
| whole bench (minutes, about) | 74 | 74 | 79 |

- One run on the loop's loads now costs about 330 s: 22 s for the operating point with no node held, then 70 s for the operating point with every node held and 230 s for the 60 ns (2,523 time points, most of it in the matrix load).
- The transistor run at ff is the 250 ns slice of the whole loop that the plan asked to time (R11): 262 ns, every block on transistors and the RTL in d_cosim, in 1,706 s with its expansion and operating points, about 6.5 s of wall time per simulated ns with four to five runs on the machine.
- The settling runs took 21 to 22 s a reference cycle, against 13 to 14 s in the CI runs before; the cause was not looked into.

The bench's `minutes` was raised from 80 to 100 on these figures. The whole CI run is now well over the 30-minute aim, and the loop bench is the long pole.

## The same decks on another day

On 2026-12-22 in the afternoon the decks of the bench at fcda05e were run again by hand at tt_27C_1v80, in folders holding signoff's `.spiceinit`, with one to seven ngspice runs on 8 cores, on the Makefile's typical-corner development header (`build/dev/header_tt.spice`). At band 7, fine 142 its DCO deck read 799.9806 MHz and its run on the loop's loads 799.9339 MHz, the same figures as the tt corner of the CI run below.

| Step | Wall time (s) | Runs on the machine | Notes |
|---|---|---|---|
| DCO tuning run, 300 ns | 51 to 56 | 5 | 12,800 time points, 600 rejected, 0.18 s/ns |
| TDC step run | 80 | 5 | 5,102 time points |
| divider fit | 9 | 5 | |
| one run on the loop's loads | 123 | 2 | 10 s operating point with no node held, 112 s for the held operating point and 60 ns |
| settling run, 20 cycles (23 reference periods simulated) | 226 | 5 | 9.8 s a simulated period, 15,377 time points of which 3,331 rejected |
| transistor run, ten cycles | 1,031 | 1 to 2 | 9 s operating point, then 262 ns in 1,021 s: 26,032 time points of which 6,828 rejected, 3.9 s/ns |

- Seven copies of the TDC step run at once took 80 to 96 s each, against 80 s beside four other runs, so the load of the machine's own cores moved these figures by a fifth at most.
- The same decks took two to two and a half times as long in the hand runs of the section above (the run on the loop's loads 330 s against 123 s, the settling run 21 to 22 s a cycle against 10). The host's speed varied between the two days by more than the load of its own cores did, so a figure from one day is not a bound for another.
- In the settling run a 200 or 400 ps maximum step saved 9 and 18% of its time, and a free step took 991 s for the same 20 cycles, four times as long. The time points gather in windows of about 2.5 ns around each edge of the reference, where the edge runs through the TDC's 32 taps, rising and then falling: about 145 time points a window. The codes of the four runs, read cycle by cycle, differ by one count at most, so the step stays at 100 ps.

## In CI with every node held at the start

`.ci/run` on a clean clone of fcda05e, with an empty HOME, on 8 cores on 2026-12-22, exited 0 in 3,343 s (56 minutes). The osc and buffer runs filled the cores first; the three loop corners started 8 minutes after `.ci/run` did, and the ff corner ended last, 48 minutes later.

| Step (s) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| tuning | 389 (one run on the loop's loads) | 521 (two) | 445 (one) |
| TDC step | 80 | 73 | 96 |
| divider fit | 9 | 9 | 9 |
| settling run, 70 cycles | 776 (11.1 s a cycle) | 795 (11.4) | 871 (12.4) |
| transistor run | 1,167 | 901 | 1,394 |
| whole bench (minutes, about) | 40 | 38 | 47 |

The transistor run at ff, 262 ns of the whole loop with its operating-point runs, took 1,394 s, 5.3 s of wall time a simulated ns, with the three loop corners running on the machine. The bench's `minutes` of 100 is about twice the slowest corner here; on the slower host of the section "With every node held at the start" the same bench took 74 to 79 minutes a corner, so the whole CI run would come near its two hours there.

## CI budget at 8e695bd

The clean-clone CI run at 8e695bd (`.ci/run`, empty HOME, 8 cores, nothing else running) took 4,025 s, 67 minutes, with SIGNOFF OPEN. The spec check took 3,329 s and the two faults 658 s after it. Core time by bench, from the run folders' file times (approximate for osc, buffer and logic) and the benches' printed wall times:

| Bench | Runs | Core-minutes | Longest run |
|---|---|---|---|
| osc | 3 | 6 | about 2 min |
| buffer | 39 (13 at each corner) | 68 | about 2 min |
| model | 3 | 27 | 9.9 min (tt) |
| loop | 3 | 123 | 45 min (ff) |
| logic | 1 | 1.4 | 1.4 min |
| fault_circuit_model_row (model bench at three corners) | 3 | 30 | 10.9 min |
| fault_logic (logic bench) | 1 | about 1.5 | |
| total | | about 257 | |

The loop bench's corners started about 16 minutes into the run, after the osc, buffer and model runs had taken the slots, and the ff corner then ran 45 minutes. The faults run after every other check, so the model bench's 11 minutes add to the end. The run is over the 45 minutes and the 200 core-minutes aimed at. The loop bench's steps at ff were tuning 467 s, TDC step 83 s, divider fit 9 s, code response 67 s, settling run 780 s and transistor run 1,322 s. The cuts examined so far (a 400 ps settling step, which saved 8% of that step in one hand run and moved the first TDC codes by one, and a shorter pre-roll) are each worth a few percent, so the budget needs a shorter transistor run or a cheaper buffer mismatch run.

## Cuts for the 45-minute budget

The loop bench is the long pole of CI, so we cut its work without dropping a step or a check. Every figure below is from `signoff sim signoff/skytileclock.toml loop --corner tt_27C_1v80` on 2026-12-23 (schematic), with 2 to 7 ngspice processes on the 8-core machine, or from hand copies of its decks beside it. Wall times moved by up to half with that load, so the table also gives the Newton iterations, which do not.

The baseline is the bench at 3ca68c0, whose figures equal the CI run at 8e695bd (power 6.335 mW, model_error_pct 25.5, tuning +0.171 LSB). It took about 50 minutes: tuning 429 s, TDC step 81 s, divider fit 9 s, code response 80 s, settling run 963 s and transistor run 1,433 s.

| Change | Deck | Before | After |
|---|---|---|---|
| Band search runs of 80 ns instead of 130 ns | each band run | 18,162 to 18,619 iterations | 10,830 to 10,980 iterations, band 8 at fine 32 814.00 against 813.93 MHz, the same band chosen |
| Settling run ends on a done flag from its stimulus, 22 cycles after the lock detector asserts, and runs at a 200 ps maximum step instead of 100 ps | settling run | 73 periods, 51,287 time points, 186,299 iterations | 66 periods, 41,079 time points, 149,900 iterations, lock after 42 cycles and the same TDC and fine codes cycle for cycle |
| KLU instead of Sparse on every deck but the transistor run | run on the loop's loads, side by side | 122 s of transient | 89 s, the same frequency to 1e-12 |
| the same | settling run | 857 s (heavy load) | 499 s (light load), the same 149,923 iterations |
| Transistor run ends 2 ns after the reference edge that closes its tenth cycle | transistor run | 262 ns | 242 to 262 ns, by where the first divider rise falls |
| Transistor run keeps trtol at 7 (see below) | transistor run | 242 ns at e5a74cc: 25,419 time points (7,037 rejected), 100,262 iterations, 1,338 s | about 250 ns: 11,511 time points (704 rejected), 53,808 iterations, 573 s |

At tt the changed bench took 341 s to tune, 66 s for the TDC step, 10 s for the divider fit, 73 s for the code response, 499 s for the settling run and 573 s for the transistor run, about 26 minutes with 2 to 4 ngspice processes on the machine (the settling run from the run at 51f107e, the rest from a1292b4's parent, which differ only in the settling run's tolerance).

- KLU moved the TDC step run's result by one count at the 6 to 8 ps stop delay, so the step read 35.36 ps against 35.32 and the count-16 phase -23.0 ps against -20.2. The tuning run at fine 192 read 806.128 against 806.096 MHz. Both are within the scatter of the decks' own time steps.
- With d_cosim and `.ic` in one deck, as in the transistor run, KLU stops ngspice at once with "doAnalyses: out of memory". The same deck without `.ic`, and the settling run with d_cosim but no `.ic`, run with KLU. The transistor run therefore keeps Sparse. An aborted transient now fails the bench.
- ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, so the two closed-loop runs integrated at a tighter tolerance than the tuning runs that set their preset. In the transistor run trtol 1 ran the ring 0.3 to 0.5 MHz faster than trtol 7 (the note on model agreement has the windows), so the transistor run now keeps 7 with `set xtrtol=7`. At tt it then read its open-loop preset at +0.35 LSB against +0.17 LSB on the loop's loads (+1.09 LSB at trtol 1), and model_error_pct was 25.8%.
- In the settling run a trtol of 7 at the 200 ps step moved the measured phase off a smooth path by about one TDC step from cycle to cycle (266 s for the run), so that run keeps the cut to 1.
- Starting the transistor run's reference one divider period earlier saved 20 ns but moved model_error_pct from 25.5 to 38.3%, because the open-loop window that anchors the model then falls in the DCO's first 20 ns, where it still reads low. That start was kept for the settling run only.
- Not adopted: tuning runs started from a state settled at another code (their readings moved by up to 0.27 LSB), device bypass (0.2% off in frequency), saving only the vectors that are read (no gain) and a trtol of 7 in the settling run.

## CI budget at a1292b4

`.ci/run` on a clean clone of a1292b4, with shared/ beside it, an empty HOME and CI=true, on 8 cores with nothing else running, exited 0 after 2,508 s (41.8 minutes) with SIGNOFF OPEN. The setup (packages, RTL build and lint, pytest) took about 45 s, the spec check 1,960 s and the two faults 505 s. The shell's user and system time came to 191 core-minutes.

| Bench | Runs | Core-minutes | Longest run (minutes) |
|---|---|---|---|
| loop | 3 | 90.6 | 32.7 (ff) |
| buffer | 39 (13 at each corner) | 45.1 | 2.5 |
| model | 3 | 21.5 | 7.8 (tt) |
| osc | 3 | 7.4 | 2.5 |
| logic | 1 | 1.8 | 1.8 |
| fault_circuit_model_row (model bench at three corners) | 3 | 22.5 | 8.4 (tt) |
| fault_logic (logic bench) | 1 | 1.7 | 1.7 |
| total | | 190.6 | |

The figures are from the run folders' file times. The loop bench's steps, in seconds:

| Step | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| tuning | 393 (one run on the loop's loads) | 533 (two) | 433 (one) |
| TDC step | 60 | 79 | 89 |
| divider fit | 9 | 10 | 8 |
| code response | 64 | 64 | 68 |
| settling run | 545 (66 periods) | 510 (67) | 580 (68) |
| transistor run | 616 | 581 | 763 |
| whole bench (minutes) | 28.1 | 29.6 | 32.4 |

signoff started the three loop corners first, so the spec check ended with the ff corner. The other benches had finished about 20 minutes into the run. The bench's `minutes` stays at 100, three times the slowest corner here, because the host's speed has varied between days by more than a factor of two.

A second clean-clone run at 6ddec64 (the buffer bench now prints its wall time, no other code change) exited 0 after 2,231 s (37.2 minutes): spec check 1,778 s, faults 403 s, 184.5 core-minutes of user and system time. Every row's figure equalled the run at a1292b4. The loop bench's steps at ff were tuning 479 s, TDC step 79 s, divider fit 9 s, code response 70 s, settling run 520 s and transistor run 606 s, and the buffer bench's runs took at most 134 s by its own clock.

## The frozen twin and the 25-minute aim

The bench gained the frozen twin (a sixth ngspice deck of the whole analog loop, about 160 ns with its operating points) and lost two of its four band runs at tt. Every run below is `signoff sim signoff/skytileclock.toml loop` by hand on a copy of the named commit in its own folder, schematic, on 2026-12-23 with two of the runs mine. The machine's ngspice count was sampled every 30 s.

| Step (s) | tt, base (f9e4640 copy) | ss, 92c89ac | tt at N = 8, bd27554 |
|---|---|---|---|
| tuning | 303 (4 band runs, 1 run on the loop's loads) | 471 (3 band runs, 2 on the loop's loads) | 289 (4 band runs, 1) |
| TDC step | 62 | 59 | 50 |
| divider fit | 8 | 7 | 7 |
| code response | 58 | 57 | 61 |
| settling run | 451 (66 periods) | 408 (67) | 498 (69) |
| transistor run | 557 | 496 | 480 |
| frozen twin | | 259 | 250 |
| whole bench | 1,446 (24.1 minutes) | 1,771 (29.5) | 1,645 (27.4) |
| ngspice runs on the machine | 5 to 7 (sampled from 08:57 only) | 3 to 7, mean 5 | 4 to 8, mean 5 |

- The twin costs 250 to 260 s: about 46 s for its operating point with every node held, where KLU takes about 180 Newton iterations, and 208 s for 6,550 time points. The transistor run's held operating point, with the default solver, took 28 iterations and 12 s, and the run on the loop's loads (KLU) 168 iterations and 40 s. Side by side on the twin's deck of the ss run at 92c89ac, with only those two runs on the machine, the default solver took 289 s (26 operating-point iterations, 273 s of transient) against 245 s with KLU (181 iterations, 193 s of transient), so the twin keeps KLU.
- The twin's 160 ns are set by the transistor run's open pre-roll of two divider periods and by the 25 ps maximum step (40 time points a ns).
- The new band search saved two 80 ns runs at tt (11 s each) and one at ss. At N = 8 it took as many runs as the binary search.
- Tuning runs of 120 ns from a mid-swing start would have saved about 24 s a run, three to four runs a corner, but they read the loop's loads 0.42 LSB worse at tt (doc/notes/loop-bench.md), so they were not adopted.

The runs with the preset hold (f43cb3a, tt and ss side by side, 4 to 13 ngspice runs on the machine, mean 7.4, because another helper's buffer samples ran then):

| Step (s) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 (676ebbd) |
|---|---|---|---|
| tuning | 359 (2 band runs, 1 on the loop's loads) | 542 (3 band runs, 2 on the loop's loads) | 334 (4 band runs, 1) |
| TDC step | 61 | 75 | 65 |
| divider fit | 9 | 7 | 8 |
| code response | 63 | 64 | 56 |
| settling run | 503 | 418 | 457 |
| transistor run | 577 | 516 | 552 |
| frozen twin | 279 | 258 | 280 |
| whole bench | 1,865 (31.1 minutes) | 1,896 (31.6 minutes) | 1,796 (29.9 minutes) |

The ff run went beside the N = 8 run (1,427 s) from 10:26 to 10:56 with nothing else on the machine: 1 to 2 ngspice runs, both ours, mean 1.8 in the samples. So on quiet cores the bench with the twin takes about 30 minutes at ff, and the load of the tt and ss runs above (mean 7.4) cost them about a tenth.

With the twin the bench takes 30 to 32 minutes a corner at N = 16, about 30 even on quiet cores, so it misses the 25-minute aim by 5 to 7 minutes, and by more under CI's load of three loop corners and the other benches. The twin alone is 250 to 280 s of it. The cuts still open are the held operating points under KLU (about 40 s each in the twin and the run on the loop's loads), a transistor run and twin that start their reference one divider period earlier (20 ns each, about 70 s, which moves the window that the model compares), and a transistor run with KLU. None of these was run to a figure. KLU in the transistor run still stops at once with "doAnalyses: out of memory" when the `.ic` terms on the bridges' outputs (the `_a` nets and ref_source) are left out of the deck (3 ns hand runs of the base run's deck at tt, 5 s each), so the trigger is d_cosim with `.ic` on any node.

## Two runs at once

The bench now runs two ngspice processes at a time at each corner, in threads that share one pool of processes (`LOOP_JOBS` sets another count, and 1 gives the old order). The decks are the same, and only their order changed:

| Stage | One lane | The other lane |
|---|---|---|
| corner steps | band search, then codes 64 and 192 side by side, then the preset's runs and the runs on the loop's loads | divider fit beside the band search, then the TDC step beside the preset's runs |
| closed-loop runs | transistor run, then the frozen twin | code response, then the settling run |

The twin cannot go beside the transistor run, because its reference source is built from the edges that the transistor run's reference bridge produced. A corner therefore takes its tuning plus the transistor run and the twin, and the code response and settling run fit beside them. The TDC step waits for codes 64 and 192 because in the first run below it held a process while one of them queued, which cost the tuning about 28 s. Any failed run or measurement kills the bench's other ngspice processes and fails the bench, and so does a SIGTERM. tests/test_loop.py checks both with a stand-in for ngspice.

In the twin's deck and the run on the loop's loads, KLU's direct Newton attempt at the held operating point ran out its 100 iterations, and dynamic gmin stepping then found the point in 67 more. Gmin stepping starts again from zero, so it does not use what the failed attempt reached. We cut a hand copy of the first run's twin deck to 50 ps and ran it with and without `noopiter`, beside each other with 5 to 6 ngspice runs on the machine. All 781 nodes of the initial solution agreed to the ten digits printed, the waveforms were the same, and the run took 31.7 s against 65.2 s. Both decks now start with gmin stepping. At ss the twin took 181 iterations in the runs at 92c89ac (above), so its direct attempt failed there too. At ff we ran a copy of the bench's deck on the loop's loads (ff run below) with the direct attempt and cut to 50 ps: the operating point took 183 iterations against 82, and all 779 nodes of its initial solution equalled the bench's to the ten digits printed. The transistor run on Sparse converges directly in 41 iterations and keeps the attempt, and the operating points with no node held (7 to 12 s each) were left as they were.

Both runs are `signoff sim signoff/skytileclock.toml loop --corner tt_27C_1v80 -j 1` by hand on 2026-12-23 (schematic), with nothing else of ours running. The machine's ngspice count was sampled every 30 s.

| Step (s) | 13a5257 (order only) | 0f6929b (with the TDC wait and gmin first) |
|---|---|---|
| tuning (2 band runs, 1 run on the loop's loads) | 352 | 377 |
| divider fit | 37 (about 28 of it waiting for a process) | 8 |
| TDC step | 68 | 108 |
| code response | 79 | 116 |
| settling run, 67 periods | 578 | 979 |
| transistor run | 684 | 1,060 |
| frozen twin | 306 | 325 |
| closed-loop runs, both lanes | 1,008 | 1,410 |
| whole bench | 1,360 (22.7 minutes) | 1,788 (29.8 minutes) |
| user and system time of `signoff sim` | 2,122 s | 3,081 s |
| ngspice runs on the machine | 2 to 7, mean 4.3 | 3 to 7, mean 5.5 |

Both runs printed the same figures, equal to the tt corner of the clean-clone CI run at 0ecb604 where that run gives them (locked 1, power 9.60 mW, model_error_pct 5.99): locked 1, power_mw 9.598, model_error_pct 5.99, settle_locked 1, settle_cycles_to_lock 11, tuning_error_lsb -0.085, open_error_lsb 0.132, twin_error_lsb -0.088, twin_excess_steps 0.001, model_replay_error_pct 5.99, model_replay_fine_ok 1, and count_ok, divider_ok and sign_ok 1. Their logs are the same line for line apart from the wall times.

- Every transient of the 18 runs took the same number of iterations in both bench runs, and each held operating point of the second took 67 iterations against 168 (twin 24 s against 55 s, run on the loop's loads 23 s against 54 s). The unchanged decks took 1.35 to 1.7 times as long in the second run (85 s against 63 s for the tuning run at code 64, 979 s against 578 s for the settling run and 1,060 s against 684 s for the transistor run), so the host was slower then and the two whole-bench times cannot be compared.
- On the first run's host, the second run's order and operating points would give about 290 s of tuning and 977 s of closed-loop runs, about 21 minutes (estimate from the first run's deck times, not run).
- The bench adds no work by running two processes: the ngspice runs' own elapsed times in the first run add up to 2,111 s against 2,122 s of user and system time for the whole command.
- Per simulated ns in the first run: transistor run 2.6 s (262 ns), twin 1.9 s with its operating point and 1.5 s for the transient alone (159 ns), run on the loop's loads 2.5 s with its operating point and 1.5 s for the transient (60 ns), settling run 0.43 s (8.6 s a reference period), tuning runs 0.21 s, TDC step 0.25 s.

The bench at e80f43c, whose code runs as 0f6929b's does, was also run at ff_n40C_1v89 in the same way (3 to 6 ngspice runs on the machine, mean 4.8). It took 2,042 s (34.0 minutes): tuning 591 s with four band runs and one run on the loop's loads, divider fit 13 s, TDC step 105 s, code response 97 s, settling run 616 s (9.2 s a period), transistor run 950 s and twin 427 s, so the closed-loop runs took 1,451 s. The user and system time was 2,996 s against 2,981 s of the runs' own elapsed times. It printed locked 1, power_mw 8.828, model_error_pct 40.9 (40.9 in the CI run at 0ecb604), settle_locked 1, settle_cycles_to_lock 11, tuning_error_lsb 0.262, open_error_lsb 0.487, twin_error_lsb 0.437, twin_excess_steps -0.075, model_replay_error_pct 33.6, model_replay_fine_ok 1, and count_ok, divider_ok and sign_ok 1. The ff corner is the slowest, because its transistor run and twin take about 1,400 s on this host, and ss was not run.

signoff counts a command bench as one core, so in CI the three loop corners now put up to six ngspice processes on the 8 cores beside the benches that signoff starts with them. The whole work stays the same, but a corner's wall time under that load was not measured. No CI run was made with this order.

## Clean-clone CI run at 2123e8b

`.ci/run` on a clean clone of 2123e8b (empty HOME, CI=true, 8 cores, nothing else running) took 62.5 minutes with about 333 core-minutes of user and system time, and ended SIGNOFF FAIL. The spec check took 3,470 s. The loop bench took 37.7, 35.3 and 45.5 minutes at tt, ss and ff, and the model bench 29.5, 21.2 and 24.2 minutes. With two ngspice runs a loop corner, three corners and the model, osc and buffer benches beside them put 9 to 12 ngspice runs on the 8 cores for most of the run, so each run took longer than on quiet cores (ff tuning 877 s against 591 s by hand). The noise_method bench did not finish within its 20 minutes. The larger replica cell and amplifier also made every DCO deck longer (the model bench at tt took 923 s on quieter cores against about 650 s before). The whole run is over the 45-minute aim and the 200 core-minute budget, and the scheduling of the loop bench beside the others has to be revisited.
