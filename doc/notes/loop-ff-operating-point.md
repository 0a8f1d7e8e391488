# Loop deck operating point at ff_n40C_1v89

In the CI run of the loop bench, the ff corner stopped in its tuning step. The run of the whole analog deck on the loop's own loads, with static codes and its oscillator and buffers started by `.ic` from the settled DCO, found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which ramps the supplies and loses the settled state. That 60 ns run took 35 minutes and read 692.29 MHz, 108 MHz below the DCO deck, so the bench asked for fine code 378 and failed. The loop rows therefore have no figure at ff (`lock_corners`, and `power_mw` at that corner).

What was run afterwards, outside CI, on copies of that deck:

| Try | Operating point |
|---|---|
| the same deck without the `.ic` lines | converges by true gmin stepping |
| the same deck with `.options rshunt=1e12` | fails as before, then the transient operating point |
| the settled state taken where both buffer outputs sit farthest from mid-supply, instead of the last point | fails as before |
| `uic` with the settled state, every other node from zero | no operating point is needed, but ck_main ran at 265 to 267 MHz from 40 to 60 ns, so the start from zero upsets the ring |
| `.nodeset` in place of `.ic` for the settled state | converges by true gmin stepping (215 s for the 60 ns run), but the ring restarts from its DC point: ck_main ran at 861.9 MHz in the first 10 ns and then 802.76, 802.49, 802.16, 801.94 and 801.90 MHz in the 10 ns windows that followed |

The last points of the settled runs at all three corners already had both buffer outputs at a rail, so a clock caught mid-edge is not the cause. The failure comes from holding the oscillator's nodes at their oscillating values while the divider, TDC and clock switch at -40 °C look for their own DC state, and it does not appear at tt or ss. The next try is to start with `uic` from a full state: the settled DCO, and the divider, TDC and switch nodes from an operating point of the deck without `.ic`. With `.nodeset` the deck starts, but the settled state is lost, and the drift it brings is the one the snapshot was made to avoid.

The same operating point also stood at the start of the first transistor run at ff (a development run with `signoff sim`), which was stopped after 26 minutes.

## Fix: every node held

Two more tries followed, outside CI, in folders holding signoff's `.spiceinit`. The first ran in the bench at tt and ss (its ff run was stopped once those two showed the offset); the second ran on copies of the ss and ff loaded decks that the first had written, with `uic` taken out:

| Try | Result |
|---|---|
| the operating point of the loaded deck found without `.ic`, the oscillator and buffer nodes replaced by the settled state, and the transient started with `uic` from that full state | no operating point is needed, but ck_main ran 2.05 MHz (6.3 LSB) fast at tt and 2.11 MHz (9.5 LSB) fast at ss over the 60 ns, from 787 MHz in the first 5 ns through 808 MHz back to 800.3 MHz at the end (ss) |
| the same full state given as `.ic` without `uic`, so that the operating point holds every node | the operating point converges at once, also at ff; over 10 ns windows ck_main stays within 0.3 MHz of the DCO deck's figure at the same code (ss 799.8 to 800.3 MHz against 799.91, ff 799.7 to 800.3 MHz against 800.12) |

The `uic` start fails because each kit device has three inner body nodes (`#body`, `#dbody`, `#sbody`; 6,366 of the 7,003 vectors of the loaded deck), which `.ic` cannot name. With `uic` they start at zero, so every pfet's junctions are forward biased at the first step, and the charge drawn shakes the filtered bias nodes, which recover over tens of nanoseconds. Holding every named node instead lets the operating point solve those inner nodes alone, and nothing in the held state contradicts itself, because the state not taken from the settled run comes from an operating point of the same deck.

The loop bench now starts both whole-loop decks this way:

- the loaded tuning run holds the oscillator and buffers at the settled DCO state and every other node at the loaded deck's own operating point (found in a run of its own, with no node held), and writes every node at its end;
- the transistor run holds every node of the loop at the end of the loaded run, and the reference path, the logic's bridges and their drivers at its own operating point, with the bridges' outputs at the preset codes.

Each whole-loop deck therefore costs one more ngspice run for its operating point: 9 to 10 s at tt in the hand runs of doc/notes/run-time.md on 2026-12-22.

In the clean-clone CI run at fcda05e the bench ran through at the three corners, ff among them, and `locked` read 1 at each (tuning errors on the loop's loads -0.21, +0.53 and +0.14 LSB at tt, ss and ff), so `lock_corners` left the pending list.


## Time step and run-to-run spread

The same tuning deck at ff, fine 153, read 800.119 MHz in the CI run and 801.231 MHz when the identical deck file was run again by hand, with 13,344 and 13,388 time points. The cause is the start-up file: signoff writes a `.spiceinit` into its run folders (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue`, `set numdgt=10`, `set num_threads=1`), and ngspice reads it from the folder it runs in, while the hand runs had none. The band search's first deck at ff (band 7, fine 32, 130 ns) read 998.40 MHz under signoff and 999.67 MHz by hand; the same deck file run by hand in a folder holding signoff's `.spiceinit` read 998.40 MHz again. Which of the settings moves the figure was not looked into. A run outside signoff that is to be set beside a CI figure therefore runs in a folder with the same `.spiceinit`.

At a 25 ps maximum step the trapezoidal rule's phase error is about 0.12% (doc/notes/loop-tuning-settling.md), so a figure that must hold to one fine LSB (0.04 to 0.06%) is judged only against figures from decks with the same step.

## The transistor run's operating point with the logic in the deck

The transistor run takes the reference path and the logic's drivers from an operating point of its own deck, run before the held transient. In the clean-clone CI run at 848ae0b (new V-to-I, stage plates and fine DAC, band 3, fine 113 at ff) that operating point ran for 50 minutes at ff_n40C_1v89 without ending, while tt and ss took under a minute. Its log repeated the same sequence: dynamic gmin stepping failed, true gmin stepping failed, source stepping failed, and the transient operating point finished. At ff the whole loop's operating point needs ngspice's transient fallback, and with d_cosim in the deck every event of the logic started the whole search again.

We ran copies of that deck by hand beside the CI run:

| Try | Result |
|---|---|
| `.options noopiter` | the same repeated sequence, stopped after 5 minutes |
| `.nodeset` at the loaded run's end state | the same, stopped after 5 minutes |
| the fine DAC, or the band DAC, V-to-I and delay cell, of ea0f7c0 in place of today's | the same, stopped after 5 minutes |
| the logic and its bridges replaced by sources at their time-zero outputs | the transient fallback once, 55 s in all |

A `.ic` line does not hold a node in a standalone `op`, so holding the loaded state that way changed nothing. The fix is the last try: the transistor run's operating point is now found with the logic at rest (`logic_at_rest` in benches/loop.py), which drives the bridges' outputs with sources at the preset codes, align low and the reference low. Only the reference path, the drivers and the kit devices' inner nodes are taken from it, because every loop node is then held at the loaded run's end.

The frozen twin's own operating point (the twin's deck with the reference low and nothing held) hung the same way at ff in the clean-clone CI run at f8a1515: it had run over 8 minutes in the transient fallback when the run was stopped. The twin now takes no operating point of its own and holds every node of the loaded run's end by `.ic`, leaving the reference buffer and the drivers to the transient's own operating point. Run by hand on that run's ff deck and loaded state at c5eda26, the twin took 415 s for its five cycles and read the open loop at 799.80 MHz (-0.35 LSB), against -0.39 LSB before the first reference edge of that run's transistor run.

## The loaded deck's own operating point on the extracted core

With the extracted ring core and the trimmed replica, the loop bench at ff_n40C_1v89 (`signoff sim -j 1 ... loop --corner ff_n40C_1v89` on a copy of 722e912, in `/work/runs/me/s25/loopff`) stopped in the operating point of the loaded deck with no node held, `loaded_b4_f180_op`: the ngspice process had run 25 minutes at one core when it was stopped, while the same step took 20 to 26 s at tt and ss, where true gmin stepping converges. Copies of that deck, run by hand in `/work/runs/me/s25/opdbg`:

| Try | Result |
|---|---|
| the deck file alone, in a folder without signoff's `.spiceinit` | converges, 156 s |
| the same with signoff's `.spiceinit` (`set ngbehavior=hsa` and the rest) | dynamic gmin, true gmin and source stepping fail, and the transient operating point (10 us by ngspice's default) was still running after 10 minutes |
| `.options itl1=1000`; `gminsteps=50 srcsteps=50`; `rshunt=1e12`; `itl1=300 gminsteps=20` (with the `.spiceinit`) | the same three failures, then the transient operating point; stopped |
| `.nodeset` on all 857 nodes from the converged run without the `.spiceinit` | the same three failures, then the transient operating point |
| `.nodeset` on the 365 DCO nodes from that run | the same three failures; the transient operating point finished, 129 s in all |
| `optran 1 1 1 50p 5n 0` before `op` | the same three failures; the transient operating point of 5 ns finished, 52 s in all |
| `optran 1 1 1 100p 20n 0` before `op` | the same three failures; the transient operating point of 20 ns finished, 58 s in all |

Why the stepping fails under `ngbehavior=hsa` alone was not found. The loaded run keeps only the divider, TDC and switch nodes of this operating point and replaces the oscillator's, its buffers' and the control path's by the settled DCO state, so a transient fallback of a few cycles serves it as well as a converged point. `decks.operating_point` therefore sets `optran 1 1 1 100p 20n 0` before its `op`. Where Newton or gmin stepping converges, as at tt and ss, the fallback is not reached and nothing changes.
