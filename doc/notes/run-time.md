# Run time of the benches

Every bench prints its wall time, and every figure here was taken with at most one ngspice process per core unless a section says otherwise. Wall times move with the host and its load, so the sections also give time points or iterations where they were counted.

## CI budget

The plan's budget is about 200 core-minutes for the whole CI run (loop bench 75, model 30, buffer 45, osc, noise method and logic 20, faults 30), so a 2-core machine still finishes within CI's 120 minutes.

The clean-clone `.ci/run` at b0d2a6f (8 cores, empty HOME, CI=true, nothing else running) took 46.2 minutes of wall time and 209 minutes of user and system time (bash `time`), and ended SIGNOFF OPEN. The spec check took 33 minutes and the faults 11.5. Core time by bench, from the run folders' file times, and for the loop bench the sum of its ngspice runs' elapsed times, since it runs two at a time:

| Bench | Runs | Longest run (minutes) | Core-minutes |
|---|---|---|---|
| loop | 3 | 33.0 (ff) | 130.0 |
| buffer | 39 | 2.8 | 51.5 |
| model | 3 | 12.9 | 36.0 |
| osc | 3 | 3.5 | 9.6 |
| noise_method | 1 | 4.2 | 4.2 |
| logic | 1 | 3.1 | 3.1 |
| faults | 2 | 11.5 | 14.4 |

The benches' sum (249) is over the user and system time because a run's wall time includes its waits for a core. The loop bench's steps at tt, ss and ff were tuning 408, 383 and 626 s, TDC step 72, 73 and 85 s, transistor run 861, 788 and 943 s, twin 296, 257 and 349 s, code response 130, 121 and 152 s and settling run 693, 618 and 657 s.

The run at fd17685, on the same host about two hours later and with the same decks (only the logic bench's plant files differ), took 59.9 minutes and 298 minutes of user and system time, every bench 30 to 45% slower (loop 184, buffer 78, model 60 core-minutes), so a run's time on this host can move by that much.

The budget of about 200 core-minutes is met in user and system time at b0d2a6f and missed in the benches' own sum. The loop bench, at about 43 core-minutes a corner against 25, is the share left over, and its transistor run, settling run and twin are each at the length their figures need.

### Three lanes, parallel model decks and nice

The loop bench's frozen twin now runs beside its transistor run (three ngspice runs a corner), and the model bench runs its independent decks three at a time. Both log the user and system time of their ngspice runs. Two clean-clone `.ci/run`s were made with these changes (8 cores, empty HOME, CI=true, nothing else running); every printed figure was the same as at b0d2a6f in both.

- At d94f93f every bench ran at normal priority. The three model corners at three runs each, the loop's three lanes a corner and the other benches put 13 to 16 ngspice runs on the 8 cores, and the loop's corner steps took 1,027, 983 and 1,564 s at tt, ss and ff, against 408, 383 and 626 s at b0d2a6f. The model bench took 879 to 956 s a corner, with 1,103 to 1,262 s of ngspice user and system time. The run was stopped after 30 minutes, when the ff loop corner had not yet started its closed-loop runs, because it could not end within 45 minutes.
- At f441ac5 every bench but the loop runs under nice 10. The run ended SIGNOFF OPEN in 46.0 minutes, with 297 minutes of user and system time. The spec check took 37.8 minutes and the faults 6.5 (11.5 at b0d2a6f), where the model bench at tt took 386 s of wall time and 792 s of ngspice time with the machine almost to itself. During the spec check the machine held 8 to 20 ngspice runs, mostly 14 to 20, from its second to its 27th minute (sampled every 30 s).

| Loop bench step at f441ac5 (s) | tt | ss | ff |
|---|---|---|---|
| tuning (corner steps) | 470.2 | 443.9 | 703.5 |
| code response | 118.2 | 84.5 | 86.9 |
| settling run | 784.9 | 731.3 | 829.6 |
| transistor run | 1,034.3 | 856.5 | 1,203.2 |
| frozen twin | 427.4 | 371.7 | 455.8 |
| whole bench | 1,528.1 | 1,325.1 | 1,971.8 |
| ngspice user and system time | 2,833.4 | 2,518.9 | 3,383.0 |

The ff corner took as long as at b0d2a6f (1,980 s). Its closed-loop step fell from 1,354 to 1,268 s, but its tuning and transistor run were each about a quarter slower under the heavier load. Every ngspice run costs more CPU time when the machine holds more runs than cores: the model bench's decks took 1,073 s at tt during the spec check against 792 s in the fault run, and the whole run's user and system time rose from 209 to 297 minutes. The cores are therefore best held at one ngspice run each. The next change was a cap on the machine's ngspice runs at one a core (next section).

### One ngspice run a core

Every ngspice run of every bench now holds one of the machine's cores while it runs, through a lock file for each core (`benches/cores.py`), and the loop bench's runs take a freed core before any other bench's. Before the change we timed one loop tuning deck (`tune_b5_f32_50ns` at tt, 50 ns) run as 1, 4, 8 and 16 copies at once on the quiet machine:

| Copies at once | Wall time each (s) | User and system time each (s) |
|---|---|---|
| 1 | 17.9 | 18.0 |
| 4 | 25.2 | 25.3 |
| 8 | 26.5 | 26.6 |
| 16 | 60.2 | 30.8 |

Most of the rise comes from the first few busy cores (the host's clock and shared memory), which a cap cannot remove. Above 8, a run costs another sixth of CPU time, which the cap does remove. The model bench at tt on the capped benches gave the same 25 figures as CI at 78bc7dd, with 692 s of ngspice time at three to four runs on the machine.

The clean-clone `.ci/run` at 6f9537f (8 cores, empty HOME, CI=true, nothing else simulating; two helpers were drawing and reading without ngspice) ended SIGNOFF OPEN with exit status 0 in 40.2 minutes and 251.4 minutes of user and system time (273 at 78bc7dd, 297 at f441ac5). The spec check took 31.9 minutes and the faults 6.3. Sampled every 30 s, the machine held 8 ngspice runs in 54 of 102 samples and never more. Every printed figure is the same as at b0d2a6f.

| Bench | Runs | Longest run (minutes) | Core-minutes | Measure | Budget |
|---|---|---|---|---|---|
| loop | 3 | 29.3 (ff) | 128.4 | ngspice user and system time | 75 |
| model | 3 | 24.0 | 35.7 | ngspice user and system time | 30 |
| buffer | 39 | 9.8 | 81.7 | sum of wall times, waits for a core included | 45 |
| osc | 3 | 6.9 | 15.0 | sum of wall times | 20 with the next two |
| noise_method | 1 | 4.7 | 4.7 | wall time | |
| logic | 1 | 3.2 | 3.2 | wall time | |
| faults (model bench at tt, logic bench) | 2 | 6.3 | 15.2 | model 12.3 user and system, logic 2.9 wall | 30 |
| whole `.ci/run` | | 40.2 | 251.4 | user and system time | about 200 |

| Loop bench step at 6f9537f (s) | tt | ss | ff |
|---|---|---|---|
| tuning (corner steps) | 465.1 | 453.4 | 715.8 |
| code response | 110.6 | 89.8 | 91.4 |
| settling run | 632.4 | 558.4 | 600.2 |
| transistor run | 817.0 | 684.2 | 908.6 |
| frozen twin | 364.6 | 321.8 | 411.8 |
| whole bench | 1,355.9 | 1,168.8 | 1,757.9 |
| ngspice user and system time | 2,536.9 | 2,272.9 | 2,896.0 |

The cap took 3 minutes off the wall time and 22 core-minutes off the whole run. The loop bench itself gained little (128.4 core-minutes against 132 at 78bc7dd), since nice 10 had already kept its runs on their cores. The model bench fell from 47 to 36 core-minutes and the osc bench from about 38 to 15 minutes of wall time. The 200 core-minutes are still missed by about a quarter, and the loop bench by 53. The ff corner's 29.3 minutes are over the 25 a corner, and its tuning step is the longest part (the band search needs four band runs there against three at tt, two 300 ns runs bracket the preset, and the operating point of the run on the loop's loads took 108 s against 23 at tt). Its closed-loop step took 134 s more than its transistor run, because nine loop lanes shared eight cores at its start.

A run's user and system time on this host moves with the load and the day (209 minutes at b0d2a6f and 298 at fd17685 on the same decks). A machine with 2 cores runs at most two ngspice runs at once, where one deck took 18 to 25 s against 26.6 s with 8 at once, so the same work there should take fewer core-minutes than here; this is an estimate from the table above, and no run on 2 cores was made.

### Steered band cells, a slower host and the preset runs side by side

Three things moved the run time after 302ab0f.

- The steered band cells (note "Band DAC: steering instead of switching") have 12 MOSFETs each besides their gate filters, against 5 before, in each of the 15 cells. The DCO deck of the model bench's code step at tt (band 7, fine 169 to 170, 8,416 time points in both) grew from 4,332 to 4,902 equations, its matrix load time from 73.1 to 85.9 s and its wall time from 114.9 to 136.3 s (+19%), run alone one after the other on the same day. The same deck took 143.1 s on the next day.
- The host ran slower per CPU second than at 302ab0f. The model bench at tt on the tree of 8c73c91 (before the band cells) took 819 s of wall time and 1,735 s of ngspice user and system time with the machine to itself, against 493 and 993 s in the fault run of the clean-clone run at 302ab0f, which also ran nearly alone. Why the host slowed was not found (its clock read 1,995 MHz and nothing else ran).
- The model bench now measures the N = 8 to N = 16 band step on the current path for 80 us and the swing sensitivity at every corner (about 1 and 1.5 minutes alone at tt, 2 to 6 minutes each beside the loop's runs).

The clean-clone `.ci/run` at 090d26c (8 cores, empty HOME) took 100.6 minutes and failed: the model bench stopped at its limit of 45 minutes at all three corners, so every model row went unmeasured, and the loop bench took 55.8, 59.5 and 83.3 minutes at tt, ss and ff (27.5, 30.7 and 44.2 at 302ab0f). The limits were then raised to 90 minutes for the model bench and 110 for the loop bench.

The clean-clone run at 7bfa720, with those limits, ended with exit status 0 (SIGNOFF OPEN) but took 121.7 minutes of wall time and 748.9 minutes of user and system time, over CI's 120. The spec check took 95.7 minutes and the faults 20.3 (the fault's model bench at tt alone: 1,206 s of wall time, 2,540 s of ngspice time). The model bench took 65.3, 41.9 and 64.9 minutes at tt, ss and ff with 40.7, 35.3 and 41.2 minutes of ngspice time, and its runs beside the loop's slowed them: the loop bench took 58.4, 69.4 and 95.6 minutes (103.6, 108.5 and 142.8 minutes of ngspice time). At ff the tuning step took 45.9 minutes and the transistor run 45.9. Of the tuning, the first preset code (fine 181) read +0.54 LSB, so fine 180 ran after it, and on the loads fine 180 put the target in 181's cell, so 181's 300 ns DCO deck ran a second time (the same deck and the same 800.2546 MHz) and then its run on the loads: three 300 ns runs and two runs on the loads in a row, 34 minutes from the end of the tail currents to the end of the tuning.

The tuning now runs the neighbour that the tail currents put on the target's other side beside the first preset code, takes a code's DCO run from the runs made instead of running it again, and runs the neighbour on the target's other side by the DCO deck on the loads beside the chosen code (3d9bb1a, 4ecb9ce, 62e253c). The chosen code, word and state are those of the order before; the stub tests of the tuning give the same figures with the extra runs. At tt, where the first code is kept, the two extra runs cost CPU time beside the corner's longest path.

The clean-clone run at 62e253c printed the same loop and model figures as at 7bfa720 at every corner. The tuning step took 1,408, 1,469 and 1,861 s at tt, ss and ff (1,251, 2,138 and 2,755 s at 7bfa720), and the loop bench 60.9, 57.5 and 73.2 minutes with 111.6, 111.5 and 132.7 minutes of ngspice time. The model bench took 69.8, 68.2 and 70.6 minutes with 39.8, 34.3 and 40.1 minutes of ngspice time. But the loop's added runs held the cores early in the run: the osc bench at ff ended its band table 15 minutes after its start and wrote nothing more before its 30 minutes ran out, and the buffer bench's tt sample 1 wrote its first deck and no output in its 30 minutes, with every core held by other runs for most of that time (the cores' waits were not logged). One sample of the ring core's configuration, which runs beside the main one, likewise wrote its deck and no output in its 30 minutes. The spec check therefore ended ERROR after 88.6 minutes, with the osc rows at ff, one duty sample and one ring sample unmeasured, and the run failed after 110.2 minutes of wall time and 710.1 minutes of user and system time (faults 15.5 minutes). The three benches now have 60 minutes; no run was made with that limit.

Even so, the run is at the edge of CI's 120 minutes: about 9 minutes of set-up, tests and layout, a spec check of about 89 minutes and faults of 15.5 to 20.3 would make 114 to 118. The fault run's model bench at tt is a chain: its band table is one ngspice run of the 32 band ends (425 s alone in the fault run at 7bfa720), and the ring's impulse sensitivity (278 s) starts only after both N's code steps. Splitting the band table and starting the noise runs once N = 16's code is known, a cheaper band cell (note "Band DAC: steering instead of switching"), and a shorter buffer mismatch run are the cuts left to try.

### Time limits, the lock-code runs and the model's cases in workers

The official CI of e08e6ec (the osc, buffer and ring benches at 60 minutes) failed after 6,713 s with the spec check failed; the part of its output on record holds only the ring core's configuration, so which item failed is not known. Three things were changed at 2e3e3c6.

- Limits. The noise_method bench had a limit of 10 minutes and took 8.6 minutes in the run at 62e253c, where it is the last bench of the spec check to start; it now has 30. The osc, buffer and ring benches have 100 minutes, because their runs wait for cores while the loop and model corners hold them (one buffer sample waited about 30 minutes at 62e253c), and the model bench has 100 (68 to 71 minutes a corner at 62e253c). `make signoff` prints the main configuration's check lines, its failed and unmeasured items and its verdict again after the ring core's output, so that the tail of a CI log names what failed.
- Model bench. The bias power-up, swing sensitivity, band step and (at tt) noise runs at N = 16's lock code start once that band's tuning has given the code, beside its step responses and N = 8's band, where they used to wait for both bands' step responses. The bench allows 8 ngspice runs at once (6 before). `signoff sim` of the model bench at tt alone at 2e3e3c6 printed every line of the tt model bench of the run at 62e253c unchanged but its count of runs at once, in 726 s: block measurements 699 s (784 s in the fault run at 62e253c, on a host then a little faster: the band table took 346 s against 343), of which the band table 346 s, N = 16's tuning 151 s and the impulse sensitivity 192 s are the longest path.
- Model cases in workers. The model's 192 hop cases and 16 reference-loss cases run in worker processes (`--jobs` of them in the model bench, each case holding a core as an ngspice run does). Every case starts from the parameters alone and draws no random numbers. On the tt parameters of the run at 62e253c, `rows.figures` gave the same figures with 8 workers in 31 s and with 1 in 143 s; the model step of the bench at tt took 27 s. The test that runs the hand-typed tt parameters through every row took 315 s alone and now 48 s, and the whole pytest 84 s (306 s in the run at 62e253c).

Device bypass (`.options bypass=1`) halved the time of one DCO tuning deck (band 4, fine 32, 50 ns at ff: 34.5 s against 69.1 s) but moved its frequency by 0.51% (732.93 against 729.24 MHz), so it was not adopted.

The clean-clone `.ci/run` at 2e3e3c6 (8 cores, empty HOME, CI=true, nothing else running) ended SIGNOFF OPEN with exit status 0 in 101.0 minutes of wall time and 688.6 minutes of user and system time (bash `time`). Every printed figure of the loop, model, osc, buffer, logic and noise method benches is the same as at 7bfa720 and 62e253c. The set-up, RTL, layout and pytest took about 3.5 minutes (pytest 91 s), the spec check 85.4 minutes and the faults 13.5 (810 s; the fault's model bench at tt 797 s of wall time and 2,359 s of ngspice time, its band table 416 s against 346 s alone earlier that day).

| Bench | Runs | Wall time (minutes) | Core-minutes | Measure |
|---|---|---|---|---|
| loop | 3 | 55.8, 54.0, 66.8 at tt, ss, ff | 326.3 | ngspice user and system time (102.9, 100.7, 122.7) |
| model | 3 | 62.8, 64.1, 62.5 | 113.3 | ngspice user and system time (38.1, 36.4, 38.8) |
| buffer | 39 | longest 27.4 | 181.1 | sum of wall times, waits for a core included |
| osc | 3 | longest 38.3 | 75.1 | sum of wall times, waits included |
| noise method | 1 | 9.4 | 9.4 | wall time |
| logic | 1 | 6.0 | 6.0 | wall time |
| faults (model bench at tt, logic bench) | 2 | 13.5 | 39.3 for the model bench | ngspice user and system time |
| whole `.ci/run` | | 101.0 | 688.6 | user and system time |

The loop bench's tuning took 1,276, 1,409 and 1,430 s at tt, ss and ff (1,408, 1,469 and 1,861 s at 62e253c, with the same runs); why the ff corner's was shorter was not looked into. The loop corners ended 55.8, 54.0 and 66.8 minutes after their start and the model corners 62.5 to 64.1; the 39 buffer runs, the logic bench and the noise method bench, which signoff starts after them in the order of the rows, ran from about 60 minutes on, and the noise method bench, started last at 75.9 minutes, ended the spec check at 85.3 (it would have run within 0.6 minutes of its old limit of 10). The run is 19 minutes inside CI's 120 and 3.4 times the plan's 200 core-minutes, which stays on the pending list (`loop_bench_time`).

Cuts left to try: splitting the model bench's band table (416 s of the fault run's 797 s; each part's first band then needs a period guess of its own, so the band ends' decks and figures change slightly), a cheaper band cell, a shorter buffer mismatch run (the lowest duty, 45.11% at ff, lies 0.11 points inside its limit, so a change there is weighed against that), and a shorter noise method bench (signoff starts it last, and its injected run is one transient of 459 s).

## Loop bench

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

### One run or two

The lock criterion needs about 70 reference cycles (1.4 us): the count enters the window after about 10 cycles, the lock detector asserts 32 cycles later, and the criterion looks at the last 20. At the 3.1 s/ns measured above, one transistor run of that length would take about 4,400 s of transient plus two minutes of set-up, 75 minutes a corner, and even the analog deck alone at 1.3 s/ns would take over 30 minutes. The loop bench therefore uses the specification's two-run form.

### The bench at one corner

The tuning step takes about 5 minutes in the DCO deck (four band runs of 130 ns and three or four settled runs of 300 ns) and 5 to 11 minutes on the loop's loads (one or two runs), the TDC step about 2 minutes, the divider fit 10 s, the settling run about 17 minutes and the transistor run 25 to 28 minutes, so 55 to 65 minutes a corner with six other ngspice runs on the machine, one process at a time. The bench's time limit in the configuration is 80 minutes: half as much again as the 52 minutes of the slowest corner in CI, and short enough that a stuck corner still leaves the whole CI run within its two hours.

The first loop's notes gave 6 to 13 s/ns for the whole loop, timed beside up to eight other ngspice runs, against 3.1 s/ns here. The 250 ns slice at ff that the plan asked for was not run on its own; the transistor run at ff in the section "With every node held at the start" below gives that figure. The ff corner of the bench's first full run is timed step by step in its log.

### In CI

In the CI run at 5fd21f5 (eight benches at a time on 8 cores) the loop bench took 52 minutes at tt and 49 at ss: tuning 625 and 619 s (each with one run on the loop's loads), TDC step 92 and 89 s, divider fit 10 s, settling run 979 and 925 s, transistor run 1,436 and 1,290 s. signoff starts the loop bench after the oscillator and buffer runs, and the whole CI run took 62 minutes. At ff the run on the loop's loads fell back to a transient operating point and took 35 minutes before the bench stopped (doc/notes/loop-ff-operating-point.md).

The CI run at e78da3f gave 54 minutes at tt and 48 at ss (tuning 701 and 645 s, settling run 991 and 915 s, transistor run 1,429 and 1,196 s), the ff corner stopped after 35 minutes as before, and the whole CI run took 66 minutes.

### With every node held at the start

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

### The same decks on another day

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

### In CI with every node held at the start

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

### CI budget at 8e695bd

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

### Cuts for the 45-minute budget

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

### CI budget at a1292b4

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

### The frozen twin and the 25-minute aim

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

### Two runs at once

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

### Clean-clone CI run at 2123e8b

`.ci/run` on a clean clone of 2123e8b (empty HOME, CI=true, 8 cores, nothing else running) took 62.5 minutes with about 333 core-minutes of user and system time, and ended SIGNOFF FAIL. The spec check took 3,470 s. The loop bench took 37.7, 35.3 and 45.5 minutes at tt, ss and ff, and the model bench 29.5, 21.2 and 24.2 minutes. With two ngspice runs a loop corner, three corners and the model, osc and buffer benches beside them put 9 to 12 ngspice runs on the 8 cores for most of the run, so each run took longer than on quiet cores (ff tuning 877 s against 591 s by hand). The noise_method bench did not finish within its 20 minutes. The larger replica cell and amplifier also made every DCO deck longer (the model bench at tt took 923 s on quieter cores against about 650 s before). The whole run is over the 45-minute aim and the 200 core-minute budget, and the scheduling of the loop bench beside the others has to be revisited.

### One run at a time

signoff starts the three loop corners at once beside the other benches, and with two ngspice runs a corner the loop alone asked for six of the 8 cores in CI and all of a 2-core machine twice over. The bench now runs one ngspice process at a time (`LOOP_JOBS` defaults to 1), so a corner holds one core for its whole run and its wall time is its core time. With one run allowed, the lanes of the corner steps and of the closed-loop runs run one after another, so that each step's printed wall time holds no wait for the other lane's run. `LOOP_JOBS=2` gives the old order for a quiet machine.

The runs below are `LOOP_JOBS=1 signoff sim signoff/skytileclock.toml loop --corner CORNER -j 1` by hand on 2026-12-24, schematic, N = 16. Two of them ran at a time, and the machine's ngspice count, sampled every 30 s, was 4 to 8 (mean 6.6) from 00:39 to 01:31. On this day a 300 ns DCO run took 91 to 148 s against 51 to 56 s on 2026-12-22, so the host was slower, and the time points are the figures to compare. The first two runs interleaved their lanes on one process (8448b62 and ded83af), so their step times hold waits, and the table gives each deck's own elapsed time from its `rusage`.

| Deck (s, time points) | ff_n40C_1v89, 8448b62 | tt_27C_1v80, ded83af |
|---|---|---|
| band runs at fine 32 | 4 of 80 ns: 26.7 to 29.4 s, 3,477 to 3,510 each | 2 of 50 ns: 19.8 and 20.8 s, 2,053 and 2,056 |
| codes 64 and 192, 300 ns | 99.3 and 106.3 s, 13,441 and 13,459 | 130.4 and 114.7 s, 12,794 and 12,906 |
| tail-current sweep (15 operating points) | about 3 s | about 3 s |
| preset runs, 300 ns | 2 (fine 31, 32): 147.6 and 113.1 s, 13,311 and 13,330 | 1 (fine 41): 90.6 s, 12,966 |
| run on the loop's loads, its operating point first | 19.5 + 159.9 s, 2,667 | 7.4 + 139.8 s, 2,608 |
| TDC step | 104.6 s, 5,505 | 70.5 s, 5,098 |
| divider fit | 7.6 s | 9.1 s |
| code response (two DCO step runs and the current step) | 75.0 + 66.7 s and the current step | 50.2 + 58.5 s and the current step |
| transistor run, its operating point first | 41.8 + 906.2 s, 12,633 (1,271 rejected) | 14.2 + 798.5 s, 11,731 (826 rejected) |
| frozen twin, its operating point first | 27.6 + 460.5 s, 7,500 | 9.1 + 364.4 s, 7,032 |
| settling run | 614.3 s, 64 periods, 39,521 (9,034 rejected) | 660.6 s, 66 periods, 41,160 (10,479 rejected) |
| whole bench | 3,074 s (51.2 minutes) | 2,569 s (42.8 minutes) |

The ngspice runs' own elapsed times add up to within 20 s of the whole bench, so one process at a time adds no idle time.

The ss run at 6892798 ran its steps one after another, so its printed step times are clean (3 to 8 ngspice runs on the machine, mean 6.0, from 01:33 to 02:13):

| Step | ss_125C_1v71, 6892798 (s) | Time points |
|---|---|---|
| tuning: 3 band runs of 50 ns, codes 64 and 192, 1 preset run, the tail currents, 1 run on the loop's loads | 551.6 | band runs 2,010 to 2,012 each, 300 ns runs 12,223 to 12,251, run on the loop's loads 2,447 |
| divider fit | 8.3 | 3,476 |
| TDC step | 82.2 | 4,949 |
| transistor run | 760.6 | 10,716 |
| frozen twin | 303.9 | 6,576 |
| code response | 116.9 | 8,816 in each DCO step run |
| settling run, 66 periods (8.24 s a period) | 543.6 | 39,105 (9,400 rejected) |
| whole bench | 2,384.7 (39.7 minutes) | |

The ff corner was run again at 6892798 in the same way (2 to 8 ngspice runs on the machine, mean 5.1, from 01:35 to 02:27). Every printed figure equalled the run at 8448b62, so the 50 ns band runs changed none of them. Its four band runs took 19.9 to 25.6 s with 2,112 to 2,144 time points each, against 26.7 to 29.4 s and 3,477 to 3,510 at 80 ns. Its steps took: tuning 787.9 s (4 band runs, 2 preset runs, 1 run on the loop's loads), divider fit 9.1 s, TDC step 93.5 s, transistor run 961.4 s, frozen twin 409.8 s, code response 111.8 s and settling run 565.0 s (64 periods, 8.83 s a period), and the whole bench 3,005.7 s (50.1 minutes).

### Cuts toward 25 core-minutes

| Cut | Before | After | Printed figures |
|---|---|---|---|
| band runs of 50 ns instead of 80 ns | band 4 and band 7 of the ff deck at 8448b62, run by hand: 26.7 and 27.5 s, 3,486 and 3,510 time points | 20.6 and 15.1 s, 2,139 and 2,144 time points | the band frequencies read 0.04% and 0.03% lower (799.73 against 799.40 MHz, 1047.90 against 1047.63 MHz); the band found is the same at ff (band 4, confirmed in the ff run at 6892798) |
| first preset run placed by the tail currents, not by the line through codes 64 and 192 | | | no run saved in these runs: the line and the currents both gave fine 31 at ff and 41 at tt; at ff the law read fine 31 at 799.73 MHz against 799.52 MHz settled, so the run at 32 was still needed |
| tail-current sweep moved from the code response into the tuning | | the same deck, about 3 s | the code response takes the same currents |
| one ngspice run at a time | two at once: 2,122 s of user and system time for 1,360 s of wall time (tt, 13a5257) | the whole bench's wall time is its core time | none |

Measured and not adopted:

- Band runs at a 50 ps maximum step read 0.3 to 0.6% low (band 7 at ff 1041.46 MHz against 1047.90 MHz at 80 ns and 25 ps), enough to move the band found where a band lies near 800 MHz at fine 32, as band 4 does at ff. They saved 16 to 24% of a band run.
- Codes 64 and 192 in 150 ns instead of 300 ns (tt, band 7, on the development header, 6 to 8 ngspice runs on the machine): 806.8548 and 846.1111 MHz against 807.0734 and 846.3407 MHz, in 21,936 against 45,719 transient iterations (53.8 s against 93.7 s for code 64). The fine step moved by 0.03%, but both codes read 0.027% low, which puts the first preset run about 0.7 LSB high and costs a second preset run of about 90 s about as often as not.

The bench still takes 40 to 51 core-minutes a corner on this host, about twice the aim of 25. The three closed-loop decks are 1,610 to 1,980 s of it and none of them was cut: the transistor run and the twin are held to 40 time points a ns by their 25 ps maximum step, which sets the ring's frequency to the precision that the twin reads (a 50 ps step moved the DCO by 0.3 to 0.6%), and the settling run spends its time points in the TDC at each reference edge. The settling run now ends on the lock criterion, after 64 to 66 periods, as before.

### Tuning step and held starts

The tuning step of d57b914 was run alone at tt_27C_1v80 and ss_125C_1v71 by a script that calls `tune` (run folder `/work/runs/loop/exp`, `base_tt` and `base_ss`, in folders holding signoff's `.spiceinit` settings, schematic), two of them at once with 6 to 8 ngspice runs on the 8 cores. Each deck's `rusage` gives its share:

| Deck (s) | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| band runs, 50 ns | 3: 21.3, 14.0, 14.8 | 3: 20.9, 19.0, 17.1 |
| codes 64 and 192, 300 ns | 141.2, 138.6 | 119.8, 127.9 |
| tail currents | 2.7 | 3.1 |
| preset runs, 300 ns | 1: 124.9 | 1: 105.3 |
| loop's loads, operating point with nothing held | 19.1 | 26.7 |
| loop's loads, held operating point and 60 ns | 162.4 | 149.9 (about 33 s operating point, 110.6 s transient, 2,440 time points) |
| tuning | 643 | 592 |

The 300 ns DCO runs are about 60% of the step, the run on the loop's loads about 30% and the band runs about 10%.

Codes 64 and 192, run for 300 ns from their operating points and read over 30 ns windows, were still low at 150 ns by 0.214 and 0.256 MHz at tt, 0.271 and 0.275 MHz at ss and 0.047 and 0.051 MHz at ff, but their difference was within 0.042, 0.004 and 0.003 MHz of its value at 300 ns. At ss neither code had settled at 300 ns (code 64 still rose 0.042 MHz over the last 30 ns, after falling from 120 to 150 ns). Code 192 now runs 150 ns and is given code 64's drift from its window ending at 150 ns to its last window, so the fine step moves by 0.08% at tt and 0.01% at ss and ff. Code 64 keeps its 300 ns, because it places the first preset run and at 150 ns it would put that run 0.55 LSB high at tt and 1.07 LSB high at ss.

Measured and not adopted:

- Starting a DCO run from another code's settled state, every node held by `.ic` for its operating point (tt, band 5, from the state settled at fine 200): fine 192, 201 and 64 were flat within 0.01 MHz from 45 ns on, but fine 192 and 64 read 0.02 to 0.03 MHz (0.05 to 0.08 LSB) above their 300 ns runs from their own operating points, with fine 192 still rising about 0.02 MHz from 90 to 150 ns. The held starts read nearer the settled value, not farther: fine 64 run from its own operating point for 600 ns read 746.750 MHz at 300 ns and 746.767 to 746.784 MHz from 420 ns on, where the held start read 746.763 to 746.787 MHz from 45 ns on. A preset run of about 100 ns started this way would have saved about 200 ns of every preset run, but it would move the tuning by about 0.06 LSB at tt from the 300 ns runs that the rest of the bench was set against, so it was left for a change of its own.
- The band runs cannot be fewer without moving the band found. The geometric placement from band 7 took three runs at tt and ss and four at ff, and a larger assumed band ratio (1.10) saves one run at ff and costs one at ss.
- Shorter runs on the loop's loads. The frequency is already taken over one divider period (the first divider rise came at 7.1 ns at ss and 14.6 ns at tt), and the end state is the transistor run's start.

The whole bench at 40cd2dd was then run with `signoff sim signoff/skytileclock.toml loop --corner CORNER -j 1` at tt and ss at once (run folders `/work/runs/loop/full_tt_27C_1v80` and `/work/runs/loop/full_ss_125C_1v71`, schematic, N = 16), with 5 to 8 ngspice runs on the 8 cores where they were counted. The ff column is the unchanged bench at d57b914 run beside them (`/work/main/build/run_ff`), and the ff tuning of 40cd2dd was run alone by the script above (`new_ff`):

| Step (s) | tt, before (tuning alone) | tt, 40cd2dd | ss, before (tuning alone) | ss, 40cd2dd | ff, d57b914 | ff, 40cd2dd (tuning alone) |
|---|---|---|---|---|---|---|
| tuning | 643 | 584.5 | 592 | 560.2 | 949.1 | 798 |
| code 192 | 138.6 (300 ns) | 51.6 (150 ns) | 127.9 | 50.3 | 179.0 | 62.7 |
| divider fit | | 8.9 | | 8.8 | 13.4 | |
| TDC step | | 91.2 | | 79.2 | 125.5 | |
| transistor run | | 879.5 | | 746.7 | 1,005.0 | |
| frozen twin | | 341.1 | | 307.2 | 363.5 | |
| code response | | 106.7 | | 141.9 | 161.9 | |
| settling run | | 605.2 (66 periods) | | 502.4 (65 periods) | 653.5 | |
| whole bench | | 2,645.5 (44.1 minutes) | | 2,375.0 (39.6 minutes) | 3,350.8 (55.8 minutes) | |

The band, the preset code, the run on the loop's loads and the preset word are the same as before at all three corners (tt: band 5, fine 200, 799.9376 MHz, word 3203; ss: band 9, fine 130, 800.0379 MHz, word 2078; ff: band 3, fine 113 after 114, 799.8583 MHz, word 1812). `tuning_error_lsb` moved by the step's change alone, from -0.1596 to -0.1597 at tt. The cut saves 78 to 116 s of deck time a corner, about an eighth of the tuning step's deck time and 3 to 4% of the bench, far from the third that was sought. The other deck times moved with the machine's load by as much as the cut (code 64 took 137.9 against 141.2 s at tt, 152.2 against 119.8 s at ss).

### Held operating points of the whole-loop decks

The run on the loop's loads at ss (108 `.ic` lines of 8 nodes, 857 nodes) had 5.6 s of expansion, against the 71 to 92 s of the whole-loop decks in the first table of this section. Why those were so much longer was not looked into. The same deck as an operating point with its 857 nodes on `.ic` lines of 8, one a line, or all on one line took 19.7, 20.6 and 24.7 s with 5.4, 6.2 and 6.1 s of expansion, and 23.3 s with 7.5 s of expansion without them, so the `.ic` lines cost nothing measurable and were left as they are. The time is in the held operating point itself, with 12,686 equations of which only the 857 named nodes are held. That held operating point, alone in a 10 ps transient, took:

| Start of the held operating point | Wall time (s) | Note |
|---|---|---|
| gmin stepping first (`noopiter`, as the bench does) | 47.8 | dynamic gmin stepping completed |
| direct Newton first | 97.7 | direct iteration failed, then dynamic gmin stepping |
| direct Newton with `itl1=400` | over 175 | stopped |
| source stepping first (`noopiter gminsteps=0`) | 59.5 | |
| fixed gmin ladder of 4 steps | 133.7 | the ladder failed, then source stepping |

So the decks keep gmin stepping first.

The ff corner of the unchanged bench at d57b914 (`signoff sim`, run folder `/work/main/build/run_ff`, beside the runs above) gives the same split for every deck that holds its start. Expansion is again 5 to 7 s, so the `.ic` lines cannot cost more than that, and the operating points with nothing held are the larger part at ff:

| Deck at ff_n40C_1v89 | Expansion (s) | Held operating point (s) | Operating point run with nothing held (s) |
|---|---|---|---|
| run on the loop's loads | 6.9 | 38.1 | 90.0 (gmin stepping failed both ways, then source stepping) |
| transistor run (Sparse, no stepping reported) | 6.8 | 40.6 | 78.7 (the same) |
| frozen twin | 5.4 | 36.8 | none |

In the runs at 40cd2dd the held operating points took 36 and 35 s on the loop's loads, 44 and 28 s in the transistor run and 29 and 42 s in the twin (tt and ss), with 5.4 to 8.6 s of expansion in every whole-loop deck.

Starting the loop's-loads operating point at ff with source stepping (`noopiter gminsteps=0`) failed there and fell back to ngspice's transient operating point (58 s), so the gmin attempts stay in front of it.

### Three lanes

The twin no longer waits for the whole transistor run. The reference stimulus writes its first reference rise to a file as soon as the second divider rise fixes it, and the twin builds the same edges from that file (the loop bench note, section Frozen twin). The closed-loop step is therefore three lanes (transistor run, twin, code response then settling run), and CI gives the bench `--jobs 3`. With `--jobs 2` the lanes share two runs, and with 1 they run one after another in that order.

The bench at ec3d996 was run as `signoff sim signoff/skytileclock.toml loop --corner tt_27C_1v80 -j 1 --out /work/runs/loop/s20/tt` (schematic), beside other benches, with 2 to 7 ngspice processes on the 8-core machine (mean 4.3, sampled every 30 s, 3 of them ours at most). The earlier figures are the tt corner of the clean-clone CI run at b0d2a6f, with two runs at once and the rest of CI beside it, so the two hosts' loads differ.

| Step (s) | b0d2a6f, CI, `--jobs 2` | ec3d996, by hand, `--jobs 3` |
|---|---|---|
| divider fit | 14.1 | 7.8 |
| TDC step | 72.2 | 84.9 |
| tuning, and the corner steps | 408.2 | 452.6 |
| code response | 130.2 | 148.0 |
| settling run, 66 periods | 692.6 | 796.9 |
| transistor run | 861.1 | 936.3 |
| frozen twin | 296.2 | 384.9 (started 173 s into the transistor lane) |
| closed-loop runs | 1,181.9 | 961.4 |
| whole bench | 1,590.1 | 1,414.1 |

The bench's child processes used 2,883 s of user and system time in the new run, so about two cores on average. Every deck was slower on this host than in CI (transistor run by 9%, settling run by 15%, twin by 30%), and still the closed-loop step took 220 s less. Run one after the other on this host, the transistor run and twin would have taken 1,321 s. The closed-loop step now ends with the transistor lane, 25 s after the transistor run's transient, which is the time of its operating point and logic build.

The figures were the same as at b0d2a6f: locked 1, power_mw 10.7, model_error_pct 16.9, settle_locked 1, settle_cycles_to_lock 10, tuning_error_lsb -0.160, open_error_lsb -0.271, twin_error_lsb -0.258, twin_excess_steps 0.027, model_replay_error_pct 23, model_replay_fine_ok 1, and count_ok, divider_ok and sign_ok 1. The twin's, transistor run's and settling run's decks and their waveform files were byte for byte those of b0d2a6f once the folder paths are set aside, and the log differs only in wall times, the order of its lines, the runs allowed at once and two new lines (when the twin started and the CPU time).

At ff the CI run at b0d2a6f took 943 s for the transistor run, 349 s for the twin and 809 s for the code response and settling run, so the closed-loop step should come down from 1,354 s to the transistor lane's 970 s or so, and the corner from 1,980 s to about 1,600 s (estimate from that run's deck times, not run). ss and ff were not run with this change. In CI the three loop corners can now put nine ngspice processes on the 8 cores beside the other benches, and how that load stretches each run was not measured.

### Earlier wall times from other loop notes

- The first behavioural settling run at tt (the note on the behavioural loop): tuning 72 s, TDC deck 9 s, pilot 41 s and the loop 1,400 s, on a loaded machine.
- The first transistor two-run form at tt with `make loop` (the note on the transistor loop's drift): corner steps 559 s, settling run 2,635 s, transistor run 2,725 s.

## Model bench

The model bench measures every block on transistors at its corner, since 5f3870a with up to three ngspice processes at once in CI (see Three runs at once below), and then runs the model (see the note Model bench: block measurements). CI runs it at three corners and again at three corners for the circuit fault, so its cost counts six times. The CI run at 8e695bd took 592, 469 and 566 s at tt, ss and ff. The aim is about 5 minutes a corner under load (6 at tt, which adds the noise runs).

### Where the time goes

Every deck of the bench in which a ring or a clock runs sits at the step that the tool notes ask for (50 steps a cycle for frequency, 200 for the ISF), so its cost is its simulated length times the time points that step allows and 2 to 5 Newton iterations a point. Device evaluation takes about 70% of the transient time and matrix factor and solve the rest. A launch costs 1 to 3 s (netlist loading 0.3 to 0.5 s, subcircuit expansion 0.5 to 2.7 s, parsing up to 0.7 s). The corner header from signoff includes the model files directly, so no launch pays the 12 s of the kit's `.lib` call. Launching fewer processes therefore saves seconds, not minutes.

Decks of the unchanged bench at tt (`rusage all`, run `base_tt` below):

| Deck | Simulated | Maximum step | Time points | Newton iterations | Wall (s) |
|---|---|---|---|---|---|
| Band table, 32 runs of 13 cycles from their operating points | | 1/50 of a cycle | | | 115 |
| Tuning, DCO with both buffers, codes 64 and 192 | 2 × 300 ns | 25 ps | 2 × 12,270 | 2 × 45,800 | 115 |
| Current-path steps, 7 runs, reltol 1e-6 | 7 × 12 us | 20 ns | 7 × 720 | | 22 |
| DCO step, stepped and unstepped | 2 × 220 ns | 25 ps | 2 × 8,816 | 2 × 26,440 | 69 |
| TDC step (the loop bench's deck, 5,930 equations) | 265 ns | 100 ps | 4,418 | 20,883 | 93 |
| TDC calibration, ckp and ckn at 800 MHz | 82 ns | 50 ps | | | 81 |
| Divider | 70 ns | 25 ps | 3,476 | 14,153 | 9 |
| Bias power-up | 150 us | 50 ns | 3,018 | 6,405 | 7 |
| Control-path noise, 5 launches | | | | | 8 |
| ISF, kicked and unkicked | 2 × 90 ns | 6.25 ps | 2 × 14,540 | 2 × 32,190 | 107 |

### What was changed

The changes are in commit cd664c4, with a check that the measured swing fits in the supply added after the runs below.

- **Tuning runs.** For its operating point the loop bench's tuning deck holds the first ring stage off balance, which puts outp at the rail and outn about 0.8 V below it. The output buffers' 400 fF coupling capacitors charge to those levels, and in oscillation both outputs sit near 1.6 V, so the buffers' self-bias must recover 0.2 and 0.6 V, with a time constant of about 50 ns. After 300 ns this recovery is not finished. The bench now also holds outp and outn at the middle of their swing, vdd less half of (vdd - Vref) as the band table measures it, for the operating point. The run is 120 ns long, and the frequencies over its last two 30 ns windows must agree within 1e-4 (their own scatter is up to 3.6e-5), or the bench fails.
- **KLU** on every transient deck of the bench (band table, tuning, current-path steps, DCO step, TDC step and calibration, divider, ISF). It halves the TDC step deck's factor and solve time (19.3 s to 9.1 s) and saves 0.7 to 2.3 s on a DCO deck. The `.noise` decks keep the default solver.
- **One session** for the seven current-path steps (each fine bit's PWL source set by `alter` before each transient) and one for the five control-noise frequencies.
- **Bias power-up** runs 100 us at a 100 ns maximum step, twice the slowest corner's settling time, and the 1% crossing is interpolated between its two samples. Before, the first sample after the crossing was taken, which could be up to 50 ns late.

Frequencies of the tuning deck in 30 ns windows (schematic, probe runs in /work/runs/model_speed/probe):

| Corner, code | Old start, end of 300 ns | Old start, later | New start, from 45 to 75 ns on | Bench, 120 ns |
|---|---|---|---|---|
| tt, band 7 fine 64 | 765.223 MHz | 765.27 to 765.29 MHz from 330 to 600 ns | 765.268 to 765.291 MHz | 765.282 MHz |
| tt, band 7 fine 192 | 806.096 MHz | | 806.154 to 806.204 MHz up to 300 ns | 806.188 MHz |
| ss, band 12 fine 64 | 791.997 MHz | 792.24 to 792.25 MHz from 555 to 690 ns | 792.248 to 792.251 MHz | 792.249 MHz |
| ff, band 4 fine 192 | 805.977 MHz | | 805.965 to 805.979 MHz | 805.972 MHz |

The old runs read 60 to 90 kHz low at tt and 250 to 270 kHz low at ss (1.2 LSB of ss's 210 kHz step), and agree within the window scatter at ff. The new start reaches the value that the old one approaches after 600 ns.

### What was not cut

- **Band table.** These are the osc bench's runs, 13 cycles from each operating point, whose buffers have not settled. A shorter or a settled run would move the band ends by up to about 6 LSB, so the deck is kept and only given KLU.
- **TDC step.** The loop bench's deck, kept as it is. A 400 ps maximum step saves 20% of its iterations, but the note Run time of the loop decks found a free step three times slower and 500 ps no faster than 100 ps.
- **TDC calibration.** ckp and ckn run at 800 MHz through the whole 82 ns, and the 50 ps step is already 25 steps a cycle, half what the tool notes ask for. It is now the largest single deck.
- **DCO step.** Both runs need 50 steps a cycle and the 160 ns span. Fitting the unchanged runs over 130 ns instead moves the delay by 0.9 ns at tt and 2.7 ns at ff, because delay and lag trade off in the fit. The 60 ns before the step could be about 35 ns (the DCO without buffers is within 20 ppm of its period 25 ns after its operating point), which would save about 11% of this step, but `dco_frequency_step` is shared with the loop bench's code-step response and was left alone. Both runs stay in separate launches, because the stepped run must start from exactly the operating point of the unstepped one. A second operating point in the same session would start its iterations from the first run's last state, and was not tried.
- **ISF.** Two 90 ns runs at 200 steps a cycle with 20 kicks and 4 check kicks. The unkicked run cannot be replaced by a straight line through the kicked run's crossings, because the ring's period still moves by 0.25 ps in its first 25 ns, against kick shifts of 0.01 to 1.5 ps.
- **Current-path steps.** The 12 us length is four time constants of the slowest tail the fit allows. No tail shows at present, but the run is there to find one.
- **Device bypass** (`.options bypass=1`) made the tuning deck 30% faster but moved its frequency by 1.17 MHz (3.7 LSB at tt), so it is not used.
- **Saving only the vectors that are read** (`.save`) on the TDC step deck cut its memory from 980 to 854 MB and its wall time by 4%, within the scatter from the machine's load, so it is not used.

### Results

Every run is `signoff sim signoff/skytileclock.toml model --corner CORNER -j 1 --out /work/runs/model_speed/NAME`, schematic. "Before" is commit 3ca68c0, run from a worktree of it. "After" is the bench files of cd664c4. Each column pair ran side by side, so both saw the same load: `base2_tt` and `new_tt` with 5 ngspice processes on the 8-core machine, `base2_ss` and `new2_ss` with 3, `base2_ff` and `new2_ff` with 2 to 5, two of them ours each time. The unchanged bench took 653 s at tt in an earlier run (`base_tt`, 2 to 6 processes) against 798 s here, so a wall time scatters by about 20% with the load.

Wall time of each step (s):

| Step | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Band table | 145.2 | 113.3 | 119.4 | 99.7 | 124.2 | 102.4 |
| Tuning, fine codes and carries | 135.7 | 56.3 | 106.3 | 46.0 | 147.7 | 55.8 |
| Current-path steps | 26.1 | 16.0 | 19.2 | 12.4 | 27.9 | 18.2 |
| DCO step | 85.7 | 95.5 | 68.6 | 58.8 | 83.3 | 61.4 |
| TDC step and calibration | 241.1 | 169.1 | 175.0 | 127.6 | 209.4 | 184.3 |
| Divider | 15.1 | 10.7 | 10.8 | 7.9 | 9.1 | 8.5 |
| Bias power-up | 12.5 | 6.0 | 7.5 | 4.3 | 7.5 | 3.7 |
| Control-path noise | 9.2 | 2.5 | | | | |
| ISF and cell noise | 102.6 | 115.2 | | | | |
| Whole bench, model included | 798 | 609 | 519 | 366 | 636 | 461 |

A first pair of rounds, with the ss and ff runs of each column side by side and 4 to 6 processes on the machine, gave 663 and 830 s before (`base_ss`, `base_ff`) and 456 and 504 s after (`new_ss`, `new_ff`). The decks that report `rusage` (tuning, DCO step, TDC step, divider, ISF) took 243,950, 169,442 and 192,253 Newton iterations before and 190,267, 121,608 and 132,524 after, at tt, ss and ff. The rest of the spread, as in the DCO step at tt, is the machine's load.

Figures printed by the bench:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| tap_ps | 35.3245 | 35.3605 | 48.4234 | 48.4234 | 27.2013 | 27.2013 |
| fine_step_mhz | 0.319285 | 0.319579 | 0.210238 | 0.210363 | 0.472799 | 0.472709 |
| bias_settle_us | 41.025 | 40.974 | 50.625 | 50.602 | 32.875 | 32.827 |
| carry_dnl_worst_lsb | 0.352164 | 0.352164 | 0.432738 | 0.432738 | 0.297483 | 0.297483 |
| lag_ns | 3.52224 | 3.52225 | 8.65924 | 7.41375 | 4.47185 | 4.47185 |
| delay_ns | 14.3179 | 14.3179 | 22.9776 | 22.4752 | 7.01086 | 7.01086 |
| frequency_per_current | 0.810688 | 0.811358 | 0.78567 | 0.785884 | 0.855342 | 0.85518 |
| conversion_error_pct | 0.992587 | 1.07606 | 0.556053 | 0.151336 | 0.618997 | 0.599931 |
| lock_band | 7 | 7 | 12 | 12 | 4 | 4 |
| lock_fine | 173 | 173 | 102 | 101 | 179 | 179 |
| bw_n8_mhz | 1.86474 | 1.86446 | 2.01114 | 1.98067 | 1.75614 | 1.75567 |
| bw_n16_mhz | 1.86583 | 1.86556 | 2.01298 | 1.98257 | 1.75614 | 1.75567 |
| peaking_n8_db | 0.828421 | 0.828476 | 0.911417 | 0.900625 | 0.790827 | 0.790932 |
| peaking_n16_db | 0.827874 | 0.827929 | 0.92322 | 0.912219 | 0.790827 | 0.790932 |
| jitter_ps | 42.4388 | 42.5494 | | | | |
| hop_settle_us | 20 | 20 | 1.82 | 1.96 | 20 | 20 |
| refloss_detect_periods | 3.00047 | 3.00043 | 3.00102 | 3.00101 | 3.00046 | 3.00011 |
| holdover_error_pct | 0.027005 | 0.0269225 | 0.0197589 | 0.0197589 | 0.0350318 | 0.0349668 |

At tt and ff, where the lock code is unchanged:

- The fine step moves by +0.09% and -0.02%, and d ln f / d ln I by +0.08% and -0.02%, which is the old runs' unsettled error. The conversion error follows d ln f / d ln I, so it moves by 0.08 and 0.02 percentage points.
- The bias settling time is 0.05% to 0.15% shorter, from the interpolated crossing.
- Delay, lag, DCO step, carries, divider delay, calibration codes, band ends (within 1.2e-6), ring noise and control noise are unchanged.
- The jitter estimate moves by +0.26%, bandwidth and peaking by 0.03% or less, and the holdover error by 0.2% to 0.3%.
- At tt the TDC step deck's seventh pair, whose stop edge lands 8 ps after start, reads 6.2 ps and count 17 with KLU against 8.2 ps and count 16 before. The TDC step moves by 0.036 ps and the phase of code 16 from -20.2 to -23.0 ps. The solver alone moves this pair, so it sits at the deck's numerical resolution. At ss and ff the TDC figures are unchanged.

At ss the lock code moves from 102 to 101, because the old tuning runs read 1.2 LSB low there. The figures that do not depend on the code (TDC, bias, worst carry, divider, band ends) agree as at the other corners. Delay, lag, DCO step, conversion error, bandwidth (-1.5%), peaking (-1.2%) and hop settling (1.82 to 1.96 us) are now those of the step from 101 to 102 instead of 102 to 103.

### Open points

- The aim is not met: 609 s at tt, 366 s at ss and 461 s at ff after the change, against 360 and 300 s. What is left is the band table, the TDC decks, the DCO step and the ISF, each at the length and step that its measurement needs (above).
- The loop bench's tuning runs use the same 300 ns start from an output at the rail, so its frequencies at 64 and 192 and its fine step also read low at ss. Its run on the loop's own loads starts from the end of such a run and lasts 60 ns, so its preset may be a code off at ss. We have not checked this in the loop bench.
- The model rows at ss moved with the lock code. With the circuit fault (the replica amplifier's compensation plates four times larger) planted in a worktree of cd664c4, the changed bench gave peaking_n16 of 1.21, 3.21 and 0.91 dB at tt, ss and ff (runs `fault_new_tt`, `fault_new_ss`, `fault_new_ff`), so the fault still fails its row at ss. Its settled runs passed their window check, with changes of 13 to 37 kHz. The unchanged bench was not run with the fault, and CI was not run.

### In CI

Since 51f107e the loop bench's deck text carries KLU itself, so the bench's own KLU netlist class was dropped and its decks are otherwise unchanged. In the clean-clone CI run at a1292b4 (eight runs at a time on 8 cores) the bench took 465, 384 and 441 s at tt, ss and ff by its own clock and printed lock code 101 at ss. Its figures are in the README and the datasheet. We did not compare them figure by figure with the "after" columns above. The circuit fault reran it at the three corners in 6.4 to 8.4 minutes and failed peaking_n16 at ss with 3.21 dB.

### The quiet DCO's bench

With the six-fold replica cell, the faster control path and the N = 8 band, the bench takes 13 to 19 minutes a corner beside other work, against an aim of about 10 core-minutes. Runs of `signoff sim signoff/skytileclock.toml model --corner C -j 1 --out build/runs/NAME`, schematic, with two of our ngspice processes and the other worktrees' runs on the 8 cores (load average 7 to 9). Wall time of each step (s):

| Step | tt, ad0c30d | tt, fc53879 | ss, d9b9696 | ff, ad0c30d |
|---|---|---|---|---|
| Band table | 196.0 | 230.2 | 200.6 | 189.1 |
| Tuning, fine codes and carries, N = 16 and 8 | 81.5 + 83.2 | 80.7 + 104.7 | 74.9 + 76.3 | 95.9 + 95.6 |
| Current-path steps, N = 16 and 8 | 14.6 + 15.2 | 15.8 + 19.9 | 12.2 + 19.3 | 15.6 + 14.9 |
| DCO step, N = 16 and 8 | 115.0 + 124.8 | 167.8 + 165.4 | 114.8 + 115.2 | 113.7 + 122.4 |
| TDC step and calibration | 148.8 | 173.3 | 134.0 | 202.1 |
| Divider and bias power-up | 13.5 | 15.2 | 12.3 | 13.2 |
| Control and cell noise | 2.7 | 2.5 | | |
| ISF | 230.7 | 32.4 | | |
| Swing noise and sensitivity | 64.2 | 54.8 | | |
| Whole bench, model included | 1134 | 1106 | 798 | 908 |

The fc53879 run saw a heavier load than the ad0c30d run at tt, so that every step that did not change took 10% to 45% longer.

#### Cuts

- **ISF on the held ring.** The two kick runs now run the ring alone, with pgate and ntail held by sources at the DCO's operating point for the lock code, as in the noise method bench (doc/notes/noise-method.md). This took the step from 230.7 to 32.4 s at tt. The ISF period is 1234.4 ps against 1234.3 ps on the whole DCO, the double-charge check 0.9% against 3.6% of the peak, the ring's phase noise -97.8 against -98.0 dBc/Hz at 1 MHz, the ring's share of the jitter 4.78 against 4.70 ps, and `jitter_ps` 13.356 against 13.338 ps (model estimate). Every other printed figure is unchanged.
- **Band search.** The bench no longer reruns settled the bands whose line estimate at fine 32 lies within 0.3% of the target, because each N's band now follows the logic's search on the band table's line (doc/notes/model-lock-step.md). That saved up to two 120 ns runs with both buffers, about 35 s each, at the corners where a band sat that close.

#### Not cut

The band table, the TDC decks, the tuning runs and the DCO step for each N are each at the length and step that their measurement needs (above), and the model reads every one of them. The N = 8 band adds 210 to 290 s a corner under this load. The aim of about 10 core-minutes a corner is not met: about 13 minutes at ss, 15 at ff and 18 at tt in these runs.

### Band table guesses, the 400 MHz decks and the TDC tails

The model bench took 18.2 minutes at tt in the last clean-clone CI run, 51 core-minutes over its three corners, against a plan share of 30. We timed it at d57b914 and cut it in f387222 and 43990ea. No deck was given a maximum step longer than a fiftieth of its ring's cycle, and every measurement still comes from its own corner.

- **Band table.** The runs now take the osc bench's own period guesses (`osc.band_runs`). Before, every run guessed from the run before it and allowed a ring a whole band span (1.6 times) faster, so most runs took about 88 steps a guessed cycle. The saved points of the 32 runs fell from 14,420 to 9,470 at tt.
- **N = 8 decks.** The tuning and DCO step decks of the 400 MHz band ran at the 25 ps step of 800 MHz, which is 100 steps a cycle. They now take 50 steps a cycle of a ring 10% faster than the band table's line at fine 192 (39.4 ps at tt). The N = 16 decks keep 25 ps.
- **DCO step.** The code steps at 50 ns instead of 60 ns. In the tt runs stepped at 40 ns (below) the unstepped ring reads within 6 ppm of its mean from 30 ns on at N = 16 and within 17 ppm at N = 8 (10 ns windows), against steps of 490 and 1,360 ppm, and both runs of a pair share that drift.
- **TDC.** The step deck ends at the last reference falling edge (255 ns instead of 265 ns) and the calibration deck 1 ns after its last code is read (73 ns instead of 82 ns).
- **Swing sensitivity (tt).** The two runs last 80 ns instead of 100 ns, with the same 40 ns window. The replica loop's bandwidth is 131 MHz, and the two frequencies moved by 3 and 7 ppm against the 10% between them.

The loop bench's decks keep their old lengths and steps, because the new arguments default to the old behaviour.

#### Wall time

Runs of `signoff sim signoff/skytileclock.toml model --corner C -j 1 --out /work/runs/model/NAME`, schematic, two of ours at a time on two cores: before_tt beside before_ss, before_ff beside the first after_tt (below), after50_tt beside a circuit fault run, after50_ss beside after50_ff. The other worktrees' runs shared the 8 cores, with a load average of 3 to 7.5 and up to 7 ngspice processes on the machine. The load moves a step's wall time by up to 40% (the N = 16 tuning decks, unchanged to the last iteration, took 134.6 s before and 86.7 s after at tt), so the Newton iterations are given as well.

| Step (s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Band table | 214.0 | 118.0 | 186.7 | 111.9 | 279.7 | 136.4 |
| Tuning and carries, N = 16 | 134.6 | 86.7 | 126.7 | 69.9 | 112.9 | 114.4 |
| Current-path steps, N = 16 | 21.1 | 14.4 | 18.2 | 15.2 | 15.1 | 14.9 |
| DCO step, N = 16 | 145.2 | 108.8 | 144.4 | 109.3 | 131.3 | 94.3 |
| Tuning and carries, N = 8 | 104.0 | 66.1 | 71.8 | 49.0 | 88.5 | 68.2 |
| Current-path steps, N = 8 | 17.1 | 15.8 | 19.3 | 14.1 | 14.3 | 13.8 |
| DCO step, N = 8 | 163.1 | 72.2 | 147.9 | 77.9 | 149.0 | 74.2 |
| TDC step and calibration | 185.9 | 136.1 | 170.5 | 112.4 | 213.5 | 155.3 |
| Divider and bias power-up | 22.4 | 12.1 | 14.6 | 12.3 | 16.3 | 12.5 |
| Control and cell noise | 3.1 | 2.4 |  |  |  |  |
| ISF | 46.0 | 30.4 |  |  |  |  |
| Swing noise and sensitivity | 85.1 | 53.0 |  |  |  |  |
| Whole bench, model included | 1202 | 757 | 946 | 613 | 1067 | 727 |

| Points / Newton iterations | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Tuning, both N | 20,533 / 72,764 | 17,395 / 63,720 | 19,602 / 67,842 | 15,938 / 57,316 | 21,307 / 79,987 | 18,278 / 71,134 |
| DCO step, both N | 35,264 / 107,814 | 27,527 / 84,579 | 35,264 / 107,605 | 26,532 / 81,283 | 35,264 / 108,151 | 28,186 / 87,195 |
| TDC step | 5,098 / 20,958 | 4,931 / 20,282 | 4,949 / 20,502 | 4,787 / 19,846 | 5,505 / 25,881 | 5,323 / 25,102 |
| Swing sensitivity | 8,134 / 25,764 | 6,512 / 20,746 |  |  |  |  |

The band table and the calibration deck print no `rusage`. Their saved points fell by 34% and 11%.

The measured cut is 7.4, 5.5 and 5.7 minutes at tt, ss and ff. Scaling each step's time before by its own fall in iterations or points gives 3.3, 2.9 and 3.1 minutes at equal load (at tt: band table 73 s, N = 8 DCO step 63 s, N = 8 tuning 27 s, swing sensitivity 15 s, TDC 13 s, N = 16 DCO step 7 s), so part of the measured cut is the lighter load of the later runs. The 5 minutes a corner aimed at are not reached at equal load, and the bench still takes 10 to 13 minutes a corner on this machine, over the aim of 10. We did not run CI.

#### Figures before and after

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| jitter_ps (at most 15, model estimate) | 14.918 | 14.866 |  |  |  |  |
| bw_n8_mhz (1.5 to 2.5) | 1.952 | 2.006 | 1.894 | 1.849 | 2.084 | 2.058 |
| bw_n16_mhz (1.5 to 2.5) | 1.943 | 1.971 | 1.891 | 1.950 | 2.018 | 2.021 |
| peaking_n8_db (at most 2) | 0.670 | 0.660 | 0.727 | 0.719 | 0.627 | 0.626 |
| peaking_n16_db (at most 2) | 0.704 | 0.710 | 0.742 | 0.738 | 0.690 | 0.690 |
| hop_settle_us (at most 4) | 2.44 | 2.44 | 2.60 | 2.48 | 2.50 | 2.46 |
| refloss_detect_periods (at most 4) | 3.0004 | 3.0011 | 3.0002 | 3.0006 | 3.0008 | 3.0013 |
| holdover_error_pct (at most 1) | 0.0354 | 0.0464 | 0.0003 | 0.0159 | 0.0399 | 0.0619 |
| N = 16 delay, lag (ns) | 4.42, 2.77 | 4.54, 2.53 | 7.55, 1.74 | 5.54, 3.97 | 4.95, 1.08 | 2.96, 3.19 |
| N = 8 lock code | 67 | 67 | 136 | 137 | 60 | 61 |
| N = 8 delay, lag (ns) | 2.32, 3.03 | 2.39, 2.87 | 6.47, 2.81 | 5.40, 1.87 | 3.19, 4.80 | 3.64, 3.64 |
| N = 8 fine step (kHz) | 517.7 | 516.6 | 373.6 | 372.7 | 701.6 | 700.0 |

Every row is met before and after. The TDC and divider figures, the N = 16 band, lock code, codes, fine step, carries and tuning law, the bias settling and every noise table but the swing's d ln f / d ln V (-0.43942 before, -0.43941 after) are bit for bit the same.

- The N = 8 frequencies read 0.09 to 0.11% lower at 50 steps a cycle (398.641 to 398.285 MHz at fine 64 and 464.907 to 464.404 MHz at fine 192, tt), which is the error that the N = 16 runs already carry at their 25 ps step. The N = 8 lock code moves up by one at ss and ff, and the bracketing pair at tt, so bw_n8 and the holdover error move with the code.
- The band ends read 0.07 to 0.09% lower (median of the 32, at most 0.25%), the trapezoidal error of about 55 instead of 88 steps a cycle. The band search picks the same bands at every corner.
- The DCO step's fit of delay and lag is not repeatable. The same ss deck at 50 ns (the same text but for its include paths), run once by hand (`blocks.dco_frequency_step` on the bench's corner files, /work/runs/model/diag) and once in the bench, took 25,889 and 25,904 Newton iterations in its unstepped run and gave 7.61 and 1.69 ns against 5.54 and 3.97 ns, with sums of 9.29 and 9.51 ns. At tt the two runs of one deck gave 4.73 and 2.47 ns against 4.54 and 2.53 ns. bw_n16 follows the split (+3.1% at ss). We did not find why ngspice iterates differently on the same deck text.
- jitter_ps moves from 14.918 to 14.866 ps. Perturbing the old tt parameters alone, band ends 0.05% higher give 14.908 ps and the N = 16 delay and lag of the 40 ns run 14.923 ps, so the row sits within 0.15 ps of its limit either way.

#### A first step at 40 ns

f387222 stepped the code at 40 ns. Every row was met at the three corners (runs after_tt, after_ss and after_ff, 879, 731 and 774 s of wall time), with jitter_ps 14.883 ps. The N = 16 delay and lag became 5.67 and 1.59 ns at tt, 5.63 and 4.00 ns at ss and 2.81 and 3.46 ns at ff, and bw_n16 moved by +1.7%, +3.3% and +0.3%. At tt this lies outside the 0.2 ns by which two runs at 50 ns differ, so we moved the step to 50 ns, which costs about 10 s a corner. At ss the 40 ns split equals one of the two that the 50 ns deck gives.

#### Circuit fault

The planted fault (`tests/faults/bias_nbias_filter_left_out.patch` with `patch -p1` on a `git archive` copy) still fails its row. At tt the patched bench gave jitter_ps 21.862 ps with 43990ea (run fault50_tt, 677 s) and 21.898 ps with f387222 (run fault_tt, 802 s), against at most 15 ps. The control path's share rose from 11.31 to 20.22 ps and bias_settle_us fell from 47.5 to 23.8 us, as in the note Circuit fault on a model row.

### Three runs at once

The circuit fault's rerun of this bench at tt is the last item of CI, so since 5f3870a the bench takes `--jobs N` and CI gives it 3. It runs its independent decks at once under the loop bench's run limit (`decks.allow_runs`, with `concurrently` now in the decks module). The decks and their order with `--jobs 1` are those of before. The lanes are these:

- The band table runs beside the TDC step deck and the calibration deck, and the divider follows the TDC decks.
- Once the band table is in, the N = 16 and N = 8 bands run at once. In each, the tuning runs at codes 64 and 192 go together, then the current-path steps go beside the DCO step, whose stepped and unstepped runs also go together.
- After the band check, the bias power-up goes beside the noise runs (tt). Control noise goes beside the ISF runs, and then the cell noise, the swing noise and the two swing sensitivity runs go together.

Each N's decks are written to the subfolders `n16` and `n8` of the run folder, because the current-path step files and the DCO step decks are named by fine code alone and would collide. The calibration deck used to start ngspice outside the bench's limit and now counts against it. The loop bench's code response takes the same DCO step, so its stepped and unstepped runs also go together where its own limit leaves a run free. A failed lane kills the other lanes' runs and fails the bench, which reports the first failure. At its end the bench notes its wall time and the user and system time of its ngspice runs (`RUSAGE_CHILDREN`). We did not run the loop bench with this change.

#### Wall time

Runs of `signoff sim signoff/skytileclock.toml model --corner C -j 1 --out /work/runs/model/s20/NAME`, schematic. "CI" is the clean-clone CI run at fd17685 (eight benches at a time on 8 cores). "Before" is the unchanged bench (bf6de9d, from a `git archive` copy) at tt, one ngspice run at a time, with 0 to 3 other ngspice processes on the machine (load average 0.5 to 4.6). "After" is 5f3870a with `--jobs 3`. Beside it ran 1 to 3 other ngspice processes at tt, 3 to 4 at ss and none at ff (load average 3.2 to 6.5, 3.3 to 7.8 and 0.7 to 2.9). A step's time in the after columns overlaps other steps.

| Step (s) | tt CI | tt before | tt after | ss CI | ss after | ff CI | ff after |
|---|---|---|---|---|---|---|---|
| Band table | 172.5 | 154.2 | 106.3 | 204.1 | 186.6 | 214.8 | 164.8 |
| TDC step and calibration | 246.3 | 208.1 | 68.2 | 208.7 | 97.3 | 303.4 | 131.5 |
| Divider | 18.0 | 8.9 | 7.5 | 17.4 | 7.8 | 13.7 | 11.6 |
| Tuning and carries, N = 16 | 149.9 | 106.6 | 48.4 | 124.7 | 78.1 | 167.6 | 99.8 |
| Current-path steps, N = 16 | 26.5 | 22.8 | 18.3 | 24.7 | 17.0 | 24.8 | 14.2 |
| DCO step, N = 16 | 179.4 | 188.8 | 96.8 | 177.5 | 86.0 | 184.6 | 90.1 |
| Tuning and carries, N = 8 | 89.0 | 110.0 | 69.1 | 92.7 | 104.5 | 128.7 | 50.3 |
| Current-path steps, N = 8 | 24.2 | 28.4 | 15.7 | 27.0 | 13.5 | 24.0 | 23.6 |
| DCO step, N = 8 | 111.6 | 105.4 | 90.7 | 114.2 | 100.6 | 164.1 | 84.0 |
| Bias power-up | 7.0 | 6.3 | 4.8 | 8.5 | 6.1 | 8.0 | 4.9 |
| Control noise | 2.7 | 3.2 | 2.1 | | | | |
| ISF | 53.0 | 34.5 | 29.2 | | | | |
| Cell noise | 1.0 | 0.3 | 0.3 | | | | |
| Swing noise | 7.4 | 4.7 | 3.9 | | | | |
| Swing sensitivity | 77.9 | 66.7 | 30.1 | | | | |
| Block measurements | 1166 | 1049 | 325 | 999 | 398 | 1234 | 360 |
| Whole bench, model included | 1233 | 1103 | 378 | 1059 | 447 | 1305 | 409 |

In the after run at tt the critical path was the band table (106 s), then the N = 8 lane (160 s, its decks waiting for slots beside the N = 16 lane), then the noise lane (about 60 s), then the model (53 s). The two idle slots while the band table runs alone (about 30 s after the TDC decks and the divider end) cannot be filled, because every other deck needs the table. The ngspice runs took 772, 880 and 936 s of user and system time at tt, ss and ff, so about two runs were busy on average. The same decks' own elapsed times moved by up to 1.7 times between the before and after runs at tt (the TDC step 114 s against 68 s), so the cut is partly the machine's load.

#### Figures

Every printed figure (25 at tt, 24 at ss and ff) is the same as in the CI run at fd17685, and `model_params.json` is byte for byte the same at the three corners. Every note line but the timings is the same as well. The deck texts (25 at tt, 17 at ss and ff) differ only in their include paths. The before run at tt printed the same figures.

#### Circuit fault

With the circuit fault's patch applied with `patch -p1` to a `git archive` copy of 5f3870a, the bench at tt took 501 s with `--jobs 3` (run fault_tt, no other ngspice process on the machine, load average 0.7 to 2.9), against 839 s by the bench's clock in the CI run at fd17685. It printed jitter_ps 21.8615 ps as that run did, so the jitter row still fails. Its ngspice runs took 1,053 s of user and system time against 772 s in the unpatched after run at tt, and its band table took 167 s against 106 s. We did not find out whether the host or the patched circuit made that difference. We did not run CI.

## Buffer bench

The buffer testbench starts two ngspice processes for each corner and sample: the search, and the whole circuit (DCO, both buffers, clock switch and tile load) with its two runs. Every whole-circuit run begins with a 2 ns ref_lost pulse, so the DCO drives tile_clk from 3 to 6 ns instead of from about 40 ns. The latest change, search codes chosen from the measured frequencies, comes first below. The three search codes at a sign-off corner with an 800 MHz window from 10 ns, the start pulse and the change to one process for the whole circuit follow it.

### Search codes from the measured frequencies

The search used to take three of its four plan codes from a table keyed by the corner's name and to run the whole plan again in a second process when they missed a target. It now opens on band 2 fine 128 and band 6 fine 128 and adds the next plan code outward only while a target lies more than 2% beyond the frequencies measured so far. ngspice runs it in pipe mode, so every code still runs in one process. The rule is given in the note on the buffer and switch testbench.

At the three sign-off corners the rule runs the same three codes as the table, in another order, so a nominal run or a sample there costs three search runs and two processes as before. A corner, a drawn ring or a changed circuit outside the table used to pay the full plan of four codes, and now pays only the codes it needs. A sample such as CI's ss sample 3 at b0d2a6f (band 2 fine 128 at 409 MHz) ran three codes, then all four in a second process, seven runs in all, and now runs four codes in one process. A code past the plan's end is placed only when the whole plan leaves a target more than 2% beyond its frequencies, where the old bench could only extrapolate. That case costs one run more than the full plan did, and it cannot arise at a corner the plan brackets.

#### Figures

Before is the bench of bf6de9d, run from an exported copy of that commit, and after is the bench of this change. Both ran through `signoff sim signoff/skytileclock.toml buffer --corner CORNER -j 1 --samples 0` (at ff also `--samples 3 --seed 1`, which runs the nominal case again) on the circuit of bf6de9d, schematic. Run folders are under /work/runs/buffer/s20 (before_CORNER, after_CORNER, before_samples_ff_n40C_1v89, after_samples_ff_n40C_1v89). CI is the nominal run of each corner in the clean-clone CI run at b0d2a6f.

| Run | duty_min_pct CI, before, after | duty_max_pct CI, before, after | min_pulse_ns CI, before, after |
|---|---|---|---|
| tt_27C_1v80 | 49.073, 49.073, 49.073 | 51.377, 51.377, 51.377 | 0.6046, 0.6046, 0.6046 |
| ss_125C_1v71 | 50.610, 50.610, 50.610 | 52.895, 52.895, 52.895 | 0.5850, 0.5850, 0.5850 |
| ff_n40C_1v89 | 47.126, 47.126, 47.126 | 50.418, 50.418, 50.418 | 0.6125, 0.6125, 0.6125 |

The CI run drew other seeds, so the samples are compared with the before run alone.

| ff_n40C_1v89 | duty_min_pct before, after | duty_max_pct before, after |
|---|---|---|
| sample 10001 | 46.911, 46.911 | 50.166, 50.166 |
| sample 10002 | 47.678, 47.678 | 50.772, 50.772 |
| sample 10003 | 47.579, 47.579 | 50.788, 50.788 |

The picked codes, tile-clock frequencies and power figures printed on stderr are equal too. Every search data file of the new bench is byte for byte the file of the same code in the before run, and so are the whole-circuit data files, so running the codes out of order changes nothing.

#### Run time

Wall seconds of each run (search + whole-circuit deck, from the file times), and the number of ngspice processes on the 8-core machine, sampled every 15 s. Other sessions started their benches between the before and after runs.

| Run | CI at b0d2a6f (s) | Before (s) | After (s) | ngspice processes before, after |
|---|---|---|---|---|
| tt_27C_1v80 | 137 | 108 (17 + 91) | 110 (19 + 91) | 1, 1 to 2 |
| ss_125C_1v71 | 131 | 109 (23 + 85) | 145 (25 + 120) | 1, 1 to 6 |
| ff_n40C_1v89 | 168 | 127 (24 + 103) | 192 (23 + 168) | 1, 3 to 6 |
| ff_n40C_1v89, nominal beside the samples | | 179 (29 + 149) | 204 (28 + 175) | 3 to 4, 3 to 7 |
| ff_n40C_1v89 sample 10001 | | 96 (36 + 60) | 97 (41 + 56) | 5 to 7, 2 to 3 |
| ff_n40C_1v89 sample 10002 | | 115 (44 + 70) | 75 (24 + 51) | 5 to 7, 2 to 5 |
| ff_n40C_1v89 sample 10003 | | 105 (39 + 65) | 102 (45 + 57) | 3 to 4, 3 |

The after run at tt ran a working copy whose gate-start interpolation was later moved into its own function, which also sorts the starts by frequency. Every other after run ran the committed bench, which ran tt once more (final_tt_27C_1v80) and gave the same figures and data files in 166 s (29 + 138) beside 2 to 4 ngspice processes.

The whole-circuit deck and its data are the same before and after, so the longer whole-circuit times at ss and ff come from the load alone. The search, the part that changed, took 17 to 24 s before and 19 to 25 s after for the nominal runs. The pipe mode adds no process and no expansion of the kit.

### Three search codes and an earlier 800 MHz window

The clean-clone CI run charged the bench 68 core-minutes for its 39 runs (longest 3.1 minutes), against the plan's 45. A mismatch sample has to cost about a third less to fit.

#### Where the time goes

We copied the two decks of ff_n40C_1v89 sample 1 (seed 10001) from `signoff sim signoff/skytileclock.toml buffer --corner ff_n40C_1v89 --samples 4 --seed 1 -j 2`, added `rusage all` after every wrdata and put signoff's `set ngbehavior=hsa` in a .spiceinit. The old and new copies ran one after the other on one core, with 6 ngspice processes on the 8-core machine (schematic, bench of d57b914 and of this change).

| Deck, ff sample 1 | Transient time points | Transient iterations | Analysis (s) | Elapsed (s) |
|---|---|---|---|---|
| search before, 4 codes of 18.5 ns | 805 + 866 + 882 + 863 | 15,271 | 8.0 + 10.3 + 9.9 + 9.9 | 40.5 |
| search after, 3 codes | 805 + 866 + 882 | 10,759 | 7.4 + 9.3 + 8.4 | 27.5 |
| whole circuit before, 400 MHz run (42.5 ns) | 1,928 | 7,821 | 29.3 | 31.6 |
| whole circuit before, 800 MHz run (31 ns) | 1,435 | 7,041 | 17.8 | 18.7 |
| whole circuit after, 400 MHz run (42.5 ns) | 1,928 | 7,821 | 21.9 | 24.4 |
| whole circuit after, 800 MHz run (26 ns) | 1,210 | 5,932 | 18.3 | 19.2 |

Reading the kit and expanding the subcircuits took 3.2 s in each process, and the reset before the second whole-circuit run about 1.4 s. The rest is the transient. The search (4,459 equations) and the whole circuit (5,545) cost about the same for each time point on this host, 11 to 15 ms, so the search held half of a sample's time (3,416 of 6,779 time points). The same 400 MHz run took 29.3 s and 21.9 s in the two copies, so wall times on this machine scatter by a third, and the time points and iterations are the figures to compare.

#### What changed

- At a sign-off corner the search runs the three codes that bracket both targets there (tt and ff leave out band 12 fine 128, ss leaves out band 0 fine 32). The codes are picked by interpolation between the two search points around each target, and the gate starts come from the codes with five rising edges around it, so the code left out changes neither at tt and ff. At ss a sample whose band 2 fine 128 runs above 400 MHz takes its 400 MHz code by extrapolation from band 2 and band 6 instead of by interpolation from band 0. A target more than 2% beyond the corner's codes sends the search to the full plan in a second deck, which costs one more process and four more codes.
- The 800 MHz duty window opens at 10 ns instead of 15 ns and keeps its 15.5 ns, so it ends at 25.5 ns and a sample's 800 MHz run ends at 26 ns instead of 31 ns. The hop's 800 MHz window moves the same way. The 400 MHz window (15 to 42 ns) and the pulse window (from 15 ns) are unchanged.
- Cycle counts (9 and 10), the 5% frequency tolerance, the pulse check and the resume count are unchanged, and so are the time step, the hop and the decks' circuits.

A sample now takes 5,691 time points and 24,512 iterations against 6,779 and 30,133 (16% and 19% fewer). A nominal run loses one search code (about 860 time points of about 14,000). Scaled from CI's 68 core-minutes by these counts (36 samples at about 17% less, 3 nominal runs at about 7% less), the bench would take about 58 core-minutes, still about 13 over the plan's 45.

#### Figures

Before is the bench of d57b914 and after the bench of this change, both through `signoff sim signoff/skytileclock.toml buffer --corner CORNER --seed 1` with `--samples 0 -j 1`, or `--samples 4 -j 2` at ff, on the circuit of d57b914, schematic. Run folders are under /work/runs/buffer (before_tt, before_ss, before_ff, after3_tt, after3_ss, after3_ff).

| Run | duty_min_pct before, after | duty_max_pct before, after | min_pulse_ns before, after |
|---|---|---|---|
| tt_27C_1v80 | 49.073, 49.073 | 51.377, 51.377 | 0.6046, 0.6046 |
| ss_125C_1v71 | 50.610, 50.610 | 52.838, 52.895 | 0.5850, 0.5850 |
| ff_n40C_1v89 | 47.126, 47.126 | 50.418, 50.418 | 0.6125, 0.6125 |
| ff_n40C_1v89 sample 10001 | 46.911, 46.911 | 50.128, 50.166 | |
| ff_n40C_1v89 sample 10002 | 47.678, 47.678 | 50.772, 50.772 | |
| ff_n40C_1v89 sample 10003 | 47.579, 47.579 | 50.788, 50.788 | |
| ff_n40C_1v89 sample 10004 | 46.727, 46.727 | 50.295, 50.298 | |

The search frequencies, picked codes and gate starts are equal in every pair, so every change comes from the 800 MHz window.

The 12 CI seeds at ff (before_ff12, after2_ff12, `--samples 12 -j 2`) and four seeds at ss (before_ss4, after2_ss4) ran with a first version of this change, which also opened the 400 MHz window and the pulse window at 10 ns. Its decks equal the final version's, so the table below applies the final windows to the waveforms of those runs.

| Sample | duty_min_pct before, after | duty_max_pct before, after |
|---|---|---|
| ff 10001 | 46.911, 46.911 | 50.128, 50.166 |
| ff 10002 | 47.678, 47.678 | 50.772, 50.772 |
| ff 10003 | 47.579, 47.579 | 50.788, 50.788 |
| ff 10004 | 46.727, 46.727 | 50.295, 50.298 |
| ff 10005 | 47.054, 47.054 | 50.402, 50.348 |
| ff 10006 | 49.684, 49.684 | 51.190, 51.190 |
| ff 10007 | 47.340, 47.340 | 50.933, 50.933 |
| ff 10008 | 47.507, 47.507 | 50.625, 50.637 |
| ff 10009 | 46.791, 46.791 | 50.417, 50.417 |
| ff 10010 | 46.767, 46.767 | 49.955, 49.939 |
| ff 10011 | 47.820, 47.820 | 50.672, 50.672 |
| ff 10012 | 47.272, 47.272 | 50.602, 50.709 |
| ss 10001 | 50.306, 50.306 | 52.572, 52.572 |
| ss 10002 | 50.954, 50.948 | 52.886, 52.890 |
| ss 10003 | 51.082, 51.082 | 53.570, 53.616 |
| ss 10004 | 50.615, 50.615 | 52.699, 52.737 |

Over the 12 ff samples duty_min_pct is 46.727 to 49.684 (sigma 0.804) in both, and duty_max_pct 49.955 to 51.190 (sigma 0.346) before and 49.939 to 51.190 (sigma 0.350) after. In ss sample 10002 band 2 fine 128 ran at 402 MHz, so the three codes reached 400 MHz by extrapolation and picked band 2 fine 122 where the full plan picked fine 123, which moved duty_min by 0.006%. Every other change is the 800 MHz window's, from 0.054% lower to 0.107% higher. Its largest moves came from single cycles at the window's ends, the cycle that holds the reference's falling edge at 15.2 ns in ff 10012 and one that ends after 25.5 ns in ff 10005. No sample needed the full plan.

The first version read duty_max of ff sample 10006 as 51.899% against 51.190%. The 400 MHz duty of that sample fell from 52.3% at 5.5 ns to 51.9% at 10.5 ns and 49.7% at 38 ns, so the window from 10 ns took in a cycle of an unsettled buffer. Opening that window early gave no time back, since the 400 MHz run still has to reach 42 ns, so the final version keeps it at 15 ns, and the pulse window too. The first version's nominal runs gave 49.073, 51.377 and 0.6043 at tt and 50.610, 52.895 and 0.5842 at ss (after2_tt, after2_ss).

Sample 10006 also shows a weakness of the bench as it stands. Its 400 MHz duty still falls by about 0.2% a cycle at the end of the window, so its duty_min of 49.684% (2 to 3% above the other samples) reads an unsettled buffer, and its settled value is likely lower. Its 400 MHz code is band 0 fine 90, the highest of the 12, with band 0 fine 32 at 362 MHz. We did not look into its gate start further.

#### Run time

The after column comes from the first version's runs (after2_*), whose decks equal the final version's.

| Run | Before (s) | After (s) | ngspice processes on the machine |
|---|---|---|---|
| tt_27C_1v80, nominal | 184 (34 + 150) | 153 (18 + 134) | 5 to 8 before, 6 to 8 after |
| ss_125C_1v71, nominal | 139 (27 + 112) | 137 (33 + 103) | 6 to 8 |
| ff_n40C_1v89, nominal | 216 (65 + 150) | 205 (35 + 170) | 5 to 8 before, 6 to 8 after |
| ff_n40C_1v89, 4 samples | 99 to 147, mean 119 | 105 to 123, mean 117 | 5 to 8 before, 6 to 8 after |
| ss_125C_1v71, 4 samples | 70 to 76, mean 72 | 61 to 74, mean 66 | 5 to 8 |
| ff_n40C_1v89, 12 samples | 71 to 111, mean 96 | 78 to 110, mean 94 | 2 to 7 (mostly 4 to 6) before, 5 to 10 (mostly 7 or 8) after |

The final version's runs (after3_*) took 130 s (23 + 107) at tt, 115 s (22 + 93) at ss, 145 s (30 + 115) for the ff nominal run and 65 to 81 s (mean 74) for the four ff samples, with 3 to 6 ngspice processes on the machine, so they are not comparable with the before runs either.

The parts in brackets are the search and the whole-circuit deck. Under this load the samples' wall times showed little of the cut, and the 12 ff samples after ran beside more processes than those before. The four ff samples' searches took 36 to 74 s before and 39 to 53 s after, and their whole-circuit decks 56 to 73 s and 64 to 77 s, for fewer time points after.

#### Attempts not kept

Two search codes placed near each corner's targets (for example band 0 fine 82 and band 3 fine 120 at ff, 18.5 and 14.5 ns), with a 400 MHz window from 10 to 36.5 ns and an 800 MHz window from 10 to 24.5 ns, cut a sample's data rows by about a third (4,087 instead of 6,324, of which the search 1,406 instead of 3,164). The picked codes landed closer to the targets (395 to 398 MHz and 798 to 800 MHz against 399 and 808 MHz), but at ff the 400 MHz gate start came from a code at 414 MHz and sat about 5 mV above the one interpolated from the 380 and 693 MHz codes. The 400 MHz duty then started 1.1 to 1.5% high and fell by 0.7 to 0.9% through the window, where the old start gave a trace flat within 0.3%. The lowest duty rose by 0.75 to 0.87% in every sample, so the tight ff row would have read easier than with the old start.

| ff_n40C_1v89 | duty_min_pct before, two codes | duty_max_pct before, two codes |
|---|---|---|
| sample 10001 | 46.911, 47.685 | 50.128, 49.913 |
| sample 10002 | 47.678, 48.548 | 50.772, 50.610 |
| sample 10003 | 47.579, 48.330 | 50.788, 50.795 |
| sample 10004 | 46.727, 47.595 | 50.295, 50.328 |

At tt the nominal run gave 49.190, 51.234 and 0.6098 against 49.073, 51.377 and 0.6046 (run folders after1_tt and after1_ff). The run also shows how much the 400 MHz figure leans on the gate start. At ff a start 5 mV off moved the lowest duty in the window by about 0.16% for each mV, so a search change that moves the start by a fraction of a mV is enough to move the figures by hundredths.

A shorter 400 MHz window (10 to 36.5 ns, the 26.5 ns that ten cycles need at 5% below 400 MHz) was judged on the waveforms of the before runs, because a shorter run gives the same waveform up to its end. It raised duty_min by 0.169% in ff sample 10001 and by 0.077% in sample 10002, because it leaves out the cycles around the falling reference edge at 35.2 ns, and was not kept. The tt and ff nominal figures did not change with it.


### Start pulse and earlier windows

In the old runs the DCO reached tile_clk only after two falling reference edges (15.2 and 35.2 ns), because the operating point leaves the switch's reference side enabled. The buffers had settled long before that. In the sample-1 deck at ff (old sizes) the single-cycle duty of ck_tile at 400 MHz read 45.37% from 5 to 20 ns and 45.26% from 40 to 62 ns. A ref_lost pulse for the first 2 ns clears the reference side, and the DCO takes over at its own next falling edges. The reference still runs through the windows, as before.

| Run | Before (ns) | After (ns) |
|---|---|---|
| 400 MHz duty run, window | 82.5, 55 to 82 | 42.5, 15 to 42 |
| 800 MHz duty run of a sample, window | 71, 55 to 70.5 | 31, 15 to 30.5 |
| hop of a nominal run | 250 | 210, every event 40 ns earlier |
| search | 4 x 18.5 | 4 x 18.5 |

Time points (ngspice's data rows) and wall time, before at ea0f7c0 and after at 52fbfce, each through `signoff sim signoff/skytileclock.toml buffer --corner CORNER -j 2` with two of our ngspice processes at a time:

| Run | Search points | Whole-circuit points | Wall time (s) | ngspice processes on the machine |
|---|---|---|---|---|
| ff sample, before (sample 2) | 3,197 | 3,462 + 3,024 | 106 to 124, mean 116 (12 samples) | 4 to 7 |
| ff sample, after (sample 2) | 3,157 | 1,809 + 1,357 | 72 to 131, mean 101 (40 samples) | 6 to 8 |
| ff nominal, before | 3,193 | 3,457 + 10,467 | 180 | 4 to 7 |
| ff nominal, after | 3,181 | 1,806 + 8,808 | 163 | 6 to 8 |
| tt nominal, after | 3,101 | 1,783 + 8,683 | 120 | 6 to 8 |
| ss sample, after (sample 2) | 3,047 | 1,754 + 1,290 | 60 to 73, mean 66 (12 samples) | 6 to 8 |
| ss nominal, after | 3,050 | 1,753 + 8,568 | 131 | 6 to 8 |

A sample's whole-circuit points fell by half and its total by 35%, and a nominal run's total by 19%. The search now holds about half of a sample's points. The circuits of the two runs differ by one pfet width, which does not change the cost of a time point, but the after runs had a heavier load on the machine, so their seconds are not comparable with the before run's.

For a fair comparison we ran both benches side by side on ff sample 2 of 52fbfce (the bench of ea0f7c0 and that of 52fbfce, each as signoff runs it, with that sample's header and netlist), with 8 ngspice processes on the machine:

| ff sample 2 | Search (s) | Whole circuit (s) | Total (s) | duty_min_pct | duty_max_pct |
|---|---|---|---|---|---|
| bench of ea0f7c0 | 35 | 99 | 134 | 47.257 | 51.003 |
| bench of 52fbfce | 43 | 51 | 94 | 46.973 | 51.091 |

The new bench's figures equal those of the signoff run of that sample. The figures moved by up to 0.28%, because the windows hold other cycles (see below). A sample took 30% less time. Weighted as in CI (36 samples at 30% less and 3 nominal runs at 19% less, from their time points), CI's 87 core-minutes at ea0f7c0 would become about 62, still above the 45 that the plan gives the bench. We did not find a further cut that keeps every figure. The search's four codes are needed to bracket both targets at every corner, and its window is as short as the gate start allows.

The earlier windows read the 400 MHz duty at tt before its buffer has quite settled. In a nominal tt run at 52fbfce with the 400 MHz run extended to 102 ns (a copy of the bench on `signoff sim`'s header and netlist), the single-cycle duty read 48.68 to 48.91% from 15 to 42 ns, 48.95 to 49.13% from 55 to 82 ns and 49.11 to 49.25% from 75 to 102 ns. The search's gate start at 400 MHz is low at tt, where no search code near 400 MHz has the five rising edges that the estimate needs. The ring's mean stays at 1.606 V while the gate's mean climbs, so the drift is the buffer's own high-pass settling. The new window therefore reads the lowest duty at tt about 0.27% lower than the old one, which was itself low. At ff the gate start comes from a search code at 402 MHz and the duty is flat from the first cycle. Taking the gate start from three rising edges instead of five, so that the 298 MHz search code enters it at tt, made the start worse (48.37 to 48.73% from 15 to 42 ns) and was not kept.

### One process for the whole circuit

This change brought the testbench from three ngspice processes for each corner and sample to two. The search deck runs as before. The whole circuit (DCO, both buffers, clock switch and tile load) runs in one process: first the 400 MHz duty run, then, after a reset, the 250 ns hop for a nominal run or the 800 MHz duty run for a mismatch sample. Every window, stimulus, time step and check is the same as before, and all figures are still measured on transistors.

Under load a mismatch sample took 58 to 99 s (mean 70 s) against 82 to 132 s (mean 113 s) before, and a nominal run 103 to 149 s against 168 to 251 s. Weighted as in CI (36 samples and 3 nominal runs), these means give 38% less. The figures are unchanged at tt and within 0.001% at ss. At ff and in one tt sample the solver change moved them by less than the 25 ps step's own error.

#### Changes

- KLU in place of Sparse 1.3 (`.options method=trap klu`) in both decks. It cuts the 82.5 ns duty run by about 30% (table below). The time points and rejected points are the same as with Sparse at tt.
- One process for the two whole-circuit runs. `.ic` takes the gate starts through two parameters (gate_start_p, gate_start_n). For the second run, `alterparam` and `reset` set the new gate starts, and `alter @vname[pwl]` then sets every source, because a reset undoes each earlier alter. The deck and the order of its devices are unchanged, so every run draws the same mismatch as before. With Sparse, the merged process gave the unchanged bench's figures exactly at ff (below). The reset costs about 1 s, and a new process cost about 3 s.
- The sample's 800 MHz duty run ends at 71 ns instead of 82.5 ns, because its window closes at 70.5 ns (TO_REF). Its figures did not change.
- `.save` of the vectors that the script reads (3 in the whole-circuit deck, 7 in the search). This brings a process from 444 to 723 MB down to 400 to 522 MB. Its effect on time was within the scatter of these measurements.

KLU against Sparse on the tt 400 MHz duty deck. Each row is a hand copy of that deck with signoff's settings (below), run twice, once in each of two slots that ran side by side (3 to 5 ngspice processes on the 8-core machine):

| Solver, saved vectors | Wall (s) | Transient (s) | Device evaluation (s) | Factor and solve (s) |
|---|---|---|---|---|
| Sparse, all | 35.4, 32.5 | 32.9, 30.0 | 22.1, 19.7 | 7.3, 6.7 |
| Sparse, read only | 40.0, 30.4 | 36.8, 27.4 | 25.7, 18.4 | 8.1, 6.4 |
| KLU, all | 23.7, 28.1 | 21.3, 25.4 | 14.4, 17.5 | 3.2, 3.6 |
| KLU, read only | 22.8, 24.0 | 20.8, 21.7 | 14.3, 15.2 | 3.2, 3.4 |

#### Where the time goes

These are the rusage figures of each deck at tt, from hand copies of the decks that `signoff sim signoff/skytileclock.toml buffer --corner tt_27C_1v80 --samples 0` wrote (before at 3ca68c0, after at 42c01c5). Each copy had `rusage all` after each wrdata and ran with `set ngbehavior=hsa` in a .spiceinit, which gives signoff's figures at tt exactly. The before and after sets ran side by side, with 3 to 6 ngspice processes on the machine.

| Deck | Simulated | Time points (rejected) | Read and expansion (s) | Operating points (s) | Transient (s) | Wall (s) |
|---|---|---|---|---|---|---|
| search before, four runs | 4 x 18.5 ns | 3192 (113) | 2.0 | 2.5 | 20.5 | 24.7 |
| 400 MHz duty before | 82.5 ns | 3510 (99) | 2.2 | 1.5 | 45.3 | 48.4 |
| hop before | 250 ns | 10627 (302) | 2.8 | 0.9 | 106.4 | 109.4 |
| search after | 4 x 18.5 ns | 3192 (113) | 1.7 | 1.4 | 12.9 | 15.7 |
| whole circuit after, 400 MHz duty | 82.5 ns | 3510 (99) | 2.3 | 0.8 | 24.1 | 26.7 |
| whole circuit after, hop after the reset | 250 ns | 10627 (302) | 1.0 | 0.5 | 77.1 | 78.2 |

With signoff's settings the kit is read and expanded in 2 to 3 s a process, far less than the 12 to 22 s given under Results in the note on the buffer and switch testbench. Nearly all the time is in the transient, 10 to 13 ms per time point of the whole circuit before the change and about 7 ms after, of which device evaluation is about two thirds. Each whole-circuit time point is set by the 25 ps maximum step (40 points a ns against 43 taken).

#### Figures

Each pair below ran side by side through `signoff sim signoff/skytileclock.toml buffer --corner CORNER -j 1` with `--samples 0` or, at tt, `--samples 2`. Before is the bench of 3ca68c0 and after is the bench of 42c01c5 (round 1 ran a working copy that wrote the same decks), both on the circuit of 3ca68c0, schematic. Two rounds gave the same figures.

| Run | duty_min_pct before, after | duty_max_pct before, after | min_pulse_ns before, after |
|---|---|---|---|
| tt_27C_1v80 | 49.962, 49.962 | 50.291, 50.291 | 0.6183, 0.6183 |
| ss_125C_1v71 | 50.261, 50.261 | 51.082, 51.083 | 0.6112, 0.6112 |
| ff_n40C_1v89 | 47.587, 47.587 | 49.259, 49.317 | 0.6028, 0.6017 |
| tt_27C_1v80 sample 1 | 49.476, 49.475 | 49.859, 49.859 | |
| tt_27C_1v80 sample 2 | 49.989, 50.006 | 50.446, 50.446 | |

The search codes and frequencies, the tile-clock frequencies and the switch power printed on stderr are equal in every run. The buffer power at ff went from 1.265 to 1.266 mW.

To separate the two changes at ff, the merged process without KLU was run the same way (a copy of the new bench with `.options method=trap`). It gave 47.587, 49.259 and 0.6028, the unchanged bench's figures, so the differences come from KLU's round-off alone. The new bench run a second time at ff gave 49.317 and 0.6017 again. In the samples duty_high is exact, and it comes from the run after the reset, so the reset keeps the sample's mismatch.

#### Resolution

At 800 MHz the 25 ps step is 50 steps a cycle, and it leaves a cycle-to-cycle scatter in the single-cycle duty that a round-off change can move. We halved the step of the whole-circuit runs (the search kept 25 ps, so the codes did not change) at ff_n40C_1v89, once with each solver, through `signoff sim` as above:

| ff_n40C_1v89 | Sparse, 25 ps (before) | KLU, 25 ps (after) | Sparse, 12.5 ps | KLU, 12.5 ps |
|---|---|---|---|---|
| duty_min_pct | 47.587 | 47.587 | 47.747 | 47.747 |
| duty_max_pct | 49.259 | 49.317 | 49.213 | 49.214 |
| min_pulse_ns | 0.6028 | 0.6017 | 0.6076 | 0.6076 |
| 800 MHz single-cycle duty (%) | 48.73 to 49.26 | 48.67 to 49.32 | 49.12 to 49.21 | 49.12 to 49.21 |

At 25 ps the figures at ff are off by up to 0.16% in duty and 6 ps in min_pulse, and KLU moved them by 0.058% and 1.1 ps, inside that error. At 12.5 ps the two solvers agree within 0.001%. The tt sample 2 change of 0.017% is 0.4 ps of a 400 MHz period.

#### Run time

Wall seconds for each run, from the file times of each deck and its log, before and after, in two rounds. Two of our ngspice processes ran at a time. On the machine as a whole there were 2 to 7 ngspice processes in round 1 (mostly 4 or 5) and 2 to 6 in round 2 (mostly 3 to 5).

| Run | Round 1 before | Round 1 after | Round 2 before | Round 2 after |
|---|---|---|---|---|
| tt_27C_1v80 | 202 (32 + 40 + 130) | 132 (28 + 103) | 177 (23 + 32 + 122) | 113 (15 + 98) |
| ss_125C_1v71 | 178 (25 + 37 + 116) | 138 (25 + 112) | 188 (29 + 40 + 118) | 117 (15 + 101) |
| ff_n40C_1v89 | 251 (31 + 64 + 155) | 149 (26 + 123) | 203 (26 + 60 + 117) | 147 (36 + 112) |
| tt_27C_1v80 beside its samples | 195 (25 + 45 + 125) | 109 (16 + 92) | 168 (22 + 43 + 103) | 103 (18 + 85) |
| tt_27C_1v80 sample 1 | 128 (28 + 41 + 59) | 99 (34 + 65) | 82 (20 + 29 + 32) | 59 (16 + 43) |
| tt_27C_1v80 sample 2 | 132 (35 + 48 + 49) | 62 (17 + 45) | 109 (23 + 41 + 44) | 58 (16 + 41) |

The parts are the search, then the 400 MHz duty and the hop or 800 MHz duty before, or the one whole-circuit deck after. A sample averaged 113 s before and 70 s after, and a nominal run 195 s and 126 s. A nominal run stays above a minute because its hop simulates 250 ns of the whole circuit.

#### What was kept

- The 25 ps step at 400 MHz. It is 100 steps a cycle, twice the tool notes' figure for frequency, but duty needs it. Hand runs of the tt 400 MHz duty deck (plain ngspice settings, not signoff's) gave single-cycle duties of 50.087 to 50.155% at 10 ps, 50.075 to 50.145% at 25 ps and 49.783 to 49.992% at 50 ps. The 50 ps run moved the edges by about 7 ps and was no faster, because it rejected 245 of 2138 points and took more iterations for each.
- The 55 ns before the duty windows, which the start pulse above later cut to 15 ns. In the duty runs the switch hands tile_clk to the DCO only after two falling reference edges (15.2 and 35.2 ns), and the first whole DCO cycle on tile_clk ends at about 43 ns at all three corners (the runs before, above). At 400 MHz the buffer is still settling. A 300 ns copy of the tt 400 MHz duty run (signoff's settings, reference static after 105 ns as in the duty run) read 49.962 to 50.050% in the bench's window, as signoff does, but about 50.19% at 280 ns. After the window the gate mean moved another 1 mV and the first inverter's mean 4 mV, with a time constant of about 75 ns. A window from 45 ns read duty_min 0.019% lower, twice the step's resolution at 400 MHz, and a window from 35 ns holds only 8 DCO cycles, one short of the check.
- The search. Its four codes bracket both targets at every corner. Its window (5 to 18 ns) gives band 2 fine 128 six rising edges at tt and seven at ff, just over the five that the gate start needs, so a shorter run would move the 400 MHz gate start to a faster code. A larger step at the slow codes would shift their frequency by about 0.1% (as at 400 MHz with 50 ps) and can move the picked code by one LSB.
- The hop sequence. Each handover waits for synchroniser edges of the reference, and the 250 ns end leaves room for the eight rising edges after ref_lost.

#### Findings

- At ff_n40C_1v89 the 25 ps step spreads the single-cycle duty at 800 MHz over 0.5 to 0.65% against 0.1% at 12.5 ps (table above). The lowest 800 MHz cycle read 48.73% at 25 ps and 49.12% at 12.5 ps. The printed figures at ff come from other cycles and are off by up to 0.16%, but any single-cycle extreme can carry up to 0.4% of this spread. Halving the step of the whole-circuit runs took about 1.6 times as long at ff.
- The 400 MHz gate start is taken from the slowest search code with five rising edges, which runs at 450 MHz at tt, 547 MHz at ss and 591 MHz at ff, because the interpolation holds its end value. This is likely part of why the 400 MHz duty at tt still rises by about 0.2% after its window. It was left as it is, because a better start would change the figures.

## Osc bench

The osc bench runs 32 band transients (every band at fine 0 and 255) in one ngspice session and six target transients (400 and 800 MHz at nominal supply and ±1%) in a second one. In the clean-clone CI run at ea0f7c0 it took 18 core-minutes over its three corners, against a plan share of 20 core-minutes for osc, the noise method and the logic together.

### Where the time went

One band run at tt with the old settings (`rusage everything`, dev deck of one run) had 661 time points, 4.5 s of analysis, of which 3.3 s was device evaluation, and its operating point took about 0.45 s. Loading and expanding the deck costs about 9 s a session. The transient is therefore most of the cost, and it scales with the time points a run takes.

The old runs took their step from the run before, raised by 30% in case the ring was faster, and ran 3 cycles to settle and 10 to measure. Because the runs alternate between fine 0 and fine 255, the run before was often the wrong guess, so most runs took about 65 steps a cycle over 13 cycles. The first run spanned 45 ns in 25 ps steps (1,800 points).

### What changed

- Each band run guesses its period from the runs before it (`band_runs` in `benches/osc.py`). Band k at fine 0 guesses band k-1 at fine 255, which it lies below while the bands overlap. Band k at fine 255 guesses band k at fine 0 times band k-1's span, which is no narrower than band k's. The step allows a ring 10% faster than the guess, and band 0 at fine 255 allows a whole band span (1.6).
- A run settles for 2 cycles and measures 5, and the step stays at 50 steps a cycle or more.
- The first run spans 35 ns in 40 ps steps, which is 50 steps a cycle up to 500 MHz, above band 0 at every corner.
- The model bench's band table calls the same deck with the old `PREVIOUS` guess. Such a run now measures over five cycles of the previous run's period, with the step allowing a whole band span, so it still holds five cycles when the ring is a band span slower or faster.

Measured settling over the 5 cycles of the new runs at ss (schematic): band 0's period drifts 0.5% and its peak swing 0.5%, and the runs from band 3 up drift under 0.2%. The old runs had the same drift over their first cycles.

### Before and after

Both benches on the circuits of ea0f7c0 at ss_125C_1v71, `signoff sim signoff/skytileclock.toml osc --corner ss_125C_1v71 -j 1`, the old bench from a copy of ea0f7c0 and the new one from a copy with only `benches/osc.py` and `analog/ring.sp` of c7ad76b. They ran one after the other, with one model bench of ours beside them and five ngspice processes on the 8-core machine (load average near 8):

| Bench | Wall (s) | User (s) | Time points saved a band run | Wall a band run (s) | cover_low_mhz | cover_high_mhz | overlap_min_pct | swing_error_pct | supply_sensitivity |
|---|---|---|---|---|---|---|---|---|---|
| ea0f7c0 | 212.7 | 210.4 | 501 | 4.3 to 6.3, mean 5.3 | 208.1 | 900.7 | 24.20 | 6.241 | 0.2179 |
| c7ad76b | 182.8 | 181.2 | 276 | 3.1 to 6.8, mean 4.6 | 208.0 | 900.5 | 24.23 | 6.208 | 0.2180 |

The cut is 14%, far less than the halved time points promise. A band run still costs about 4.6 s on the loaded machine, so a cost that does not follow the time points remains in each run (its operating point, the start of each transient from the off-balance stage, or the machine's load). We ran out of time to find it with `rusage` on a quiet core. The figures agree within 0.2 MHz on the range and within 0.04 percentage points on the swing error and overlap.

An earlier pass with 3 cycles to settle and 6 to measure took 168.6 s against 217.6 s for the old bench at ss (run alone at 00:31, about four ngspice processes on the machine), but the two were not run under the same load. On the final sizes the bench took 145 to 226 s a corner, depending on the load. CI's three corners should take about 15 core-minutes instead of 18, an estimate from these runs and not from a CI run.

## Model hop sets at N = 8

The loop attempts on the 800 to 400 MHz hops (note "Hops to 400 MHz on the plant files") ran the model's full hop set (192 hops of 1000 cycles, whose runs also give the 16 first hops) and the linear rows once per corner and loop, one Python process at a time and no ngspice. One such run took 38 to 47 s of wall time, about 0.2 s per hop, on an 8-core machine whose load average was 2.3 to 3.1 from other sessions. Twenty-one runs took about 15 minutes in all. A jitter estimate of 131,072 reference cycles took 2.6 to 4.6 s. The first batch stopped after its first run because the result held numpy integers that the JSON writer refused, and it was restarted unchanged.

## Ring row layout

The drawn ring row (note "Ring row layout") costs seconds to build and check. On the 8-core machine, `make layout` (drawing, Magic's full DRC and two extractions in two Magic sessions) took 2.2 s, the kit's KLayout deck 4.5 s on one thread, netgen 0.1 s, and `signoff run --only drc,lvs,pex` on a scratch configuration 6.6 s. The osc bench with the extracted row in place of the schematic ring took 245 to 277 s a corner with the three corners at once and four ngspice processes on the machine, and the schematic ring 235 to 258 s with five, so its 392 extracted capacitors cost no measurable time. The first extracted runs stopped after 10 to 17 s, because extraction in the drawing session had left out the resistors and the ring did not oscillate.

## Ring bench

The ring bench (note "Ring core testbench") runs four or five transients of the ring core alone in one ngspice session in pipe mode. At a9075cd one sample took 8.0 to 11.4 s of wall time, nearly all of it ngspice user and system time, and the 24 samples at the three corners took 229 s of ngspice time (3.8 core-minutes). `signoff run signoff/ring_cells.toml -j 2` samples the typical corner only and took 39.3 s of wall time and 78 s of user and system time, with our two ngspice runs the only ones on the 8-core machine. In CI it adds about 1.2 core-minutes and under a minute of wall time after the models configuration.

Earlier versions, at tt, nominal, one ngspice run beside four others on the machine:

- The first run failed after its first transient, because the check for ngspice errors looked for "rror", which every node of the tail mirror (`xmirror0` and on) holds in the printed operating point. The check now matches whole words.
- With a 1% frequency tolerance and a first run that also measured the swing (42.5 ns at 31 ps), the bench made five transients in 17.6 s. A 2% tolerance and a first run of frequency alone (27.5 ns at 50 ps) brought it to four transients in 11.5 s.

Switching the DCO to the `ring_core` level (69a1297) left every figure of the osc and model benches at tt as before, and the osc bench's waveform files and the model bench's parameter file byte for byte equal. With our runs and zero to three other ngspice runs on the machine, the osc bench took 207 s before and 182 s after, and the model bench, restricted to two cores with `taskset -c 0,1`, 562 and 572 s of wall time and 997 and 1,010 s of user and system time. The buffer bench's nominal run at tt (`--samples 0`) also gave the same three figures before and after (duty 49.073 and 51.377%, shortest pulse 0.6046 ns) in 132 and 126 s, the two side by side; its mismatch samples and the loop bench were not run.

## Ring core layout

With the replica cell, the amplifier and the top cell added, `make layout` (four cells drawn, checked, extracted twice and written) took 12.1 s in one Magic while three ngspice processes ran on the 8-core machine. On the whole core the kit's KLayout deck took 9.3 s, netgen 0.13 s and `signoff run --only drc,lvs,pex` 13.2 s, each alone. The osc bench with the extracted core (638 capacitors) in place of the schematic ring, replica and amplifier took 225 to 240 s a corner with the three corners at once and three ngspice processes, the same as with the extracted row alone. A first set of those runs stopped after 104 to 130 s because the `.ic` did not reach the ring (note "Ring core layout").


## Benches on the extracted core

Hand runs of one bench at one corner each on copies of the worktree with the circuits of 722e912 (note "Ring core layout", section "Benches on the extracted core"), with 5 to 8 ngspice runs on the 8 cores and the core locks of `benches/cores.py` shared between them. Seconds per simulated ns are the ngspice wall time over the simulated time where a run's log gives both.

| Bench, corner | Wall time | User and system time | s per simulated ns |
|---|---|---|---|
| ring, one sample (five transients, 101.9 ns in all) | 12.0 to 16.7 s | 12.1 to 16.7 s | 0.12 to 0.16 |
| noise_method, tt | 735 s | 727 s | 0.47 in the injected run (603 s for 1.289 us), against 205 s on the schematic ring |
| osc, tt, ss, ff | 450, 344, 295 s | 269, 267, 295 s | |
| model, tt, ss, ff | 553, 768, 768 s | 1,118, 836, 972 s of ngspice time | |
| buffer, ff, 12 samples and nominal, three at a time | 895 s | 1,390 s | |
| loop, tt, ss | 1,606, 1,744 s | 3,147, 3,095 s of ngspice time | |

The loop bench at tt took 526 s to tune, 702 s for the settling run and 1,050 s for the transistor run, against 465, 646 and 1,010 s in the clean-clone CI run at 6f9537f on the schematic. The held-core decks are the ones the extraction slows: the model bench's ISF pair took 76 s at tt against 32 s on the schematic ring, and the noise method's injected run 2.9 times as long, because the held deck now holds the replica cell and the amplifier as well as the ring. The first loop run at ff spent 25 minutes in one operating point before it was stopped (note "Loop deck operating point at ff_n40C_1v89"); the operating point's transient fallback is now bounded to 20 ns, 58 s for that deck.

## Clean-clone CI on the extracted core

Two clean-clone `.ci/run`s (8 cores, empty HOME, nothing else simulating; ngspice runs sampled every 30 s), both exit status 0, the models configuration SIGNOFF OPEN with every failed item pending and the ring core's configuration SIGNOFF PASS. Every figure but the noise method's was the same in both.

- At fc8bfc6: 62.0 minutes and 355 minutes of user and system time. The spec check took 50.6 minutes and the faults 8.4, then the ring core's configuration about a minute. The noise method, whose held runs then took the whole extracted core, started 36 minutes into the spec check behind the buffer bench's 39 runs and ended about 7 minutes after the loop bench's ff corner, with one ngspice run on the machine from the 43rd minute.
- At 302ab0f, with the noise method's held runs on the ring's schematic level, the model bench at six runs at once and the ring core's configuration beside the main one: 55.0 minutes and 341.2 minutes of user and system time. The spec check took 44.3 minutes, ended by the loop bench's ff corner, and the faults 8.4 (the model bench at tt 493 s of wall time and 993 s of ngspice time, against 496 s at three runs at once).

| Bench at 302ab0f | Runs | Longest run (minutes) | Core-minutes | Measure |
|---|---|---|---|---|
| loop | 3 | 44.2 (ff) | 177.8 | ngspice user and system time |
| model | 3 | 31.9 (tt) | 48.3 | ngspice user and system time |
| buffer | 39 | 12.0 | 120.6 | sum of wall times, waits for a core included |
| osc | 3 | 5.4 | 14.4 | sum of wall times |
| noise_method | 1 | 5.6 | 5.6 | wall time |
| logic | 1 | 3.3 | 3.3 | wall time |
| faults | 2 | 8.4 | 16.6 for the model bench | ngspice user and system time |
| whole `.ci/run` | | 55.0 | 341.2 | user and system time |

| Loop bench step at 302ab0f (s) | tt | ss | ff |
|---|---|---|---|
| tuning (corner steps) | 570.1 | 891.8 | 1,391.0 |
| code response | 114.8 | 131.3 | 146.6 |
| settling run | 838.2 | 696.6 | 751.7 |
| transistor run | 1,045.0 | 921.5 | 1,146.6 |
| frozen twin | 466.5 | 391.0 | 495.7 |
| whole bench | 1,649.1 | 1,843.5 | 2,652.1 |
| ngspice user and system time | 3,266.7 | 3,224.0 | 4,175.3 |

Against 6f9537f on the schematic (465.1, 453.4 and 715.8 s of tuning), the ff tuning doubled: 800 MHz now lies between two codes whose loaded runs both ran, each with its operating point through the 20 ns transient fallback (note "Loop deck operating point at ff_n40C_1v89"). The loop's 177.8 core-minutes against 128.4 are most of the rise in the whole run's time. The budget of about 200 core-minutes and 45 minutes stays missed (pending `loop_bench_time`).

A third clean-clone run at 6d83582, with only the docs, the plots and the plot titles changed since 302ab0f, printed every figure the same and ended with exit status 0 in 48.8 minutes and 304.7 minutes of user and system time (spec check 39.6 minutes, faults 7.0).
