# Buffer testbench run time

The buffer testbench now starts two ngspice processes for each corner and sample instead of three. The search deck runs as before. The whole circuit (DCO, both buffers, clock switch and tile load) runs in one process: first the 400 MHz duty run, then, after a reset, the 250 ns hop for a nominal run or the 800 MHz duty run for a mismatch sample. Every window, stimulus, time step and check is the same as before, and all figures are still measured on transistors.

Under load a mismatch sample took 58 to 99 s (mean 70 s) against 82 to 132 s (mean 113 s) before, and a nominal run 103 to 149 s against 168 to 251 s. Weighted as in CI (36 samples and 3 nominal runs), these means give 38% less. The figures are unchanged at tt and within 0.001% at ss. At ff and in one tt sample the solver change moved them by less than the 25 ps step's own error.

## Changes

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

## Where the time goes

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

## Figures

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

## Resolution

At 800 MHz the 25 ps step is 50 steps a cycle, and it leaves a cycle-to-cycle scatter in the single-cycle duty that a round-off change can move. We halved the step of the whole-circuit runs (the search kept 25 ps, so the codes did not change) at ff_n40C_1v89, once with each solver, through `signoff sim` as above:

| ff_n40C_1v89 | Sparse, 25 ps (before) | KLU, 25 ps (after) | Sparse, 12.5 ps | KLU, 12.5 ps |
|---|---|---|---|---|
| duty_min_pct | 47.587 | 47.587 | 47.747 | 47.747 |
| duty_max_pct | 49.259 | 49.317 | 49.213 | 49.214 |
| min_pulse_ns | 0.6028 | 0.6017 | 0.6076 | 0.6076 |
| 800 MHz single-cycle duty (%) | 48.73 to 49.26 | 48.67 to 49.32 | 49.12 to 49.21 | 49.12 to 49.21 |

At 25 ps the figures at ff are off by up to 0.16% in duty and 6 ps in min_pulse, and KLU moved them by 0.058% and 1.1 ps, inside that error. At 12.5 ps the two solvers agree within 0.001%. The tt sample 2 change of 0.017% is 0.4 ps of a 400 MHz period.

## Run time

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

## What was kept

- The 25 ps step at 400 MHz. It is 100 steps a cycle, twice the tool notes' figure for frequency, but duty needs it. Hand runs of the tt 400 MHz duty deck (plain ngspice settings, not signoff's) gave single-cycle duties of 50.087 to 50.155% at 10 ps, 50.075 to 50.145% at 25 ps and 49.783 to 49.992% at 50 ps. The 50 ps run moved the edges by about 7 ps and was no faster, because it rejected 245 of 2138 points and took more iterations for each.
- The 55 ns before the duty windows. In the duty runs the switch hands tile_clk to the DCO only after two falling reference edges (15.2 and 35.2 ns), and the first whole DCO cycle on tile_clk ends at about 43 ns at all three corners (the runs before, above). At 400 MHz the buffer is still settling. A 300 ns copy of the tt 400 MHz duty run (signoff's settings, reference static after 105 ns as in the duty run) read 49.962 to 50.050% in the bench's window, as signoff does, but about 50.19% at 280 ns. After the window the gate mean moved another 1 mV and the first inverter's mean 4 mV, with a time constant of about 75 ns. A window from 45 ns read duty_min 0.019% lower, twice the step's resolution at 400 MHz, and a window from 35 ns holds only 8 DCO cycles, one short of the check.
- The search. Its four codes bracket both targets at every corner. Its window (5 to 18 ns) gives band 2 fine 128 six rising edges at tt and seven at ff, just over the five that the gate start needs, so a shorter run would move the 400 MHz gate start to a faster code. A larger step at the slow codes would shift their frequency by about 0.1% (as at 400 MHz with 50 ps) and can move the picked code by one LSB.
- The hop sequence. Each handover waits for synchroniser edges of the reference, and the 250 ns end leaves room for the eight rising edges after ref_lost.

## Findings

- At ff_n40C_1v89 the 25 ps step spreads the single-cycle duty at 800 MHz over 0.5 to 0.65% against 0.1% at 12.5 ps (table above). The lowest 800 MHz cycle read 48.73% at 25 ps and 49.12% at 12.5 ps. The printed figures at ff come from other cycles and are off by up to 0.16%, but any single-cycle extreme can carry up to 0.4% of this spread. Halving the step of the whole-circuit runs took about 1.6 times as long at ff.
- The 400 MHz gate start is taken from the slowest search code with five rising edges, which runs at 450 MHz at tt, 547 MHz at ss and 591 MHz at ff, because the interpolation holds its end value. This is likely part of why the 400 MHz duty at tt still rises by about 0.2% after its window. It was left as it is, because a better start would change the figures.
