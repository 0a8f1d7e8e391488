# Model agreement with the transistor run

The loop bench compares the per-cycle corrections of the transistor run, Δe(k) = e(k) - e(k-1) for k = 1 to 9, with those of the model started the same way, and prints 100 × rms(Δe_transistor - Δe_model) / rms(Δe_transistor) as `model_error_pct`.

## How the model is started

- The bench knows only the preset band. After tuning it takes the tail current at each fine code within 6 of the preset (operating points of the control path) and the ring's d ln f / d ln I between codes 64 and 192 on the loop's loads, and sets each code's frequency by the tail-current law, anchored at the open-loop frequency at the preset that the frozen twin measures (doc/notes/loop-bench.md). Up to the CI run at a1292b4 the anchor was the transistor run's own open period before its first reference edge.
- The delay and lag of a 1-LSB step at the preset come from the same DCO step runs as the model bench's.
- The model's logic leaves reset at the first reference edge, as the transistor run's logic does, so its gain pipeline is empty for the first two edges and the first correction comes at the same edge (fine codes 142, 142, 144, 145 at tt in both).
- The first phase error is the transistor run's own.
- The model's TDC has the step of the TDC step run and the zero that the transistor run's counts give against its waveform phases: the middle of the zeros that reproduce every count, or the mean of the mid-code zeros where none does. The zero from the TDC step run is still the one that `count_ok` uses.

## What it shows

At tt, on the transistor run of the development loop run after the fine DAC was mended (register defaults kp 176 and ki 22), the model gave 29%:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Δe transistor (TDC steps) | -0.25 | -0.31 | -0.46 | -0.88 | -1.04 | -0.79 | -0.56 | -0.60 | -0.39 |
| Δe model | -0.15 | -0.15 | -0.18 | -0.63 | -0.82 | -0.64 | -0.62 | -0.36 | -0.35 |

The fine codes agree, so the logic and its timing match. The difference is a steady extra drift of 0.1 to 0.25 steps a cycle in the transistor run, already in the first two cycles while the code is still at the preset. The transistor DCO runs about 0.15 to 0.3 MHz faster in the closed run than its open-loop reading at the preset (800.21 MHz, +0.66 LSB) says. With the carries about the preset taken from the tail currents the figure moved by less than 1%, and a delay of 10 ns instead of the measured 16.9 ns gave 27%.

We have not found the source of the drift. Candidates are the output buffers' self-bias moving once the divider and TDC loads start switching at the reference rate, and the preset reading itself, which is taken over one divider period before the first reference edge. The row stays in `signoff/pending` with the figure of the CI run.

## CI run at 8e695bd

With the register defaults kp 153 and ki 19 and the mended output buffer, the loop bench gave 25.5, 26.7 and 39.3% at tt, ss and ff (schematic and model). The pattern is the same at every corner: the fine codes agree, and the transistor run's corrections are larger than the model's in the first cycles, before any code has changed.

| Corner | Δe transistor, cycles 1 to 9 (TDC steps) | Δe model |
|---|---|---|
| tt_27C_1v80 | -0.33, -0.38, -0.48, -0.87, -0.88, -0.67, -0.82, -0.49, -0.48 | -0.25, -0.25, -0.30, -0.64, -0.63, -0.50, -0.63, -0.47, -0.43 |
| ss_125C_1v71 | -0.18, -0.23, -0.21, -0.56, -0.79, -0.82, -0.78, -0.66, -0.47 | -0.10, -0.10, -0.10, -0.34, -0.58, -0.64, -0.59, -0.54, -0.49 |
| ff_n40C_1v89 | -0.19, -0.21, -0.21, -0.44, -0.71, -0.73, -0.78, -0.46, -0.20 | -0.12, -0.12, -0.35, -0.66, -0.43, -0.36, -0.66, -0.43, -0.36 |

At ff the fine codes differ as well: the transistor run held 179, 179, 179, 180, 180, 180, 180, 179, 179, 179 and the model 179, 179, 180, 180, 179, 180, 180, 179, 180, 179. One ff LSB is 0.06% of the frequency, so a single dithered code moves a correction by about 0.4 steps (G = 0.43 steps per LSB per period), and that makes the ff figure the largest.

## The preset reading is not settled

Hand runs at tt on 2026-12-23, on the DCO tuning deck of the loop bench at 3ca68c0 (band 7, both buffers loaded by 5 fF, schematic), point at a slow rise of the DCO after its operating point:

| Start of the run | Length | Frequency at fine 173 (MHz) |
|---|---|---|
| operating point (the bench's tuning run) | 300 ns | 800.042 |
| state settled 300 ns at fine 64, code stepped to 173 | 100 ns | 800.082 |
| the same | 150 ns | 800.084 |
| operating point, output buffers held at the state settled at fine 64 | 100 ns | 798.673 |
| the same | 150 ns | 799.598 |

- Holding the buffers alone leaves the run further off, so the slow part is in the ring or the control path, not the buffers' self-bias.
- From a settled state the stepped code reads 0.13 LSB above the 300 ns run from the operating point, so that run has not settled either.
- In the same day's loop bench at tt (baseline run of the CI timing work, figures equal to the CI run at 8e695bd) the transistor run's open-loop window read 800.349 MHz (+1.09 LSB) against 800.055 MHz (+0.17 LSB) in the run on the loop's loads that it starts from, so the DCO keeps rising there too.

A node with a time constant of hundreds of nanoseconds or more is still moving when the tuning runs end. Finding it and starting it settled is the next step for this row. The 128-LSB step from 64 to 192 read 806.114 and 806.027 MHz at 100 and 150 ns against 806.096 MHz from the operating point, so a large code step also disturbs a slow node.

## Truncation error in the decks with d_cosim

ngspice cuts trtol from 7 to 1 in every deck that holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log), so the settling and transistor runs integrated the ring and the TDC more tightly than the tuning runs and the TDC step run, which have no XSPICE device and keep 7. We ran the first 100 ns of the transistor deck of the baseline run at tt (3ca68c0's bench, schematic) both ways, beside each other:

| Window of the run (ns) | 2 to 20 | 20 to 40 | 40 to 60 | 60 to 80 | 80 to 99 |
|---|---|---|---|---|---|
| ck_main at trtol 1 (MHz) | 799.805 | 800.298 | 800.407 | 800.458 | 800.578 |
| ck_main at trtol 7 (MHz) | 799.524 | 800.033 | 800.036 | 800.204 | 800.061 |

- Up to 40 ns the code is still at the preset. At trtol 7 the ring runs at 800.03 MHz there, as the run on the loop's loads read it (800.055 MHz), while at trtol 1 it runs 0.27 MHz (0.8 LSB) faster. Most of the gap between the tuning step and the transistor run's open-loop window is therefore the tolerance, not a node left unsettled.
- trtol 1 took 34,522 Newton iterations and 8,582 time points (2,086 rejected) for the 100 ns, trtol 7 20,101 and 4,396 (218 rejected).
- The loop decks now set `xtrtol` to 7, so every deck of the bench integrates at the same tolerance. The absolute error of the ring's frequency at trtol 7 was not measured against a finer step.

With the transistor run at trtol 7 (loop bench at 62f7ebc, tt, hand run through `signoff sim`, schematic and model), the transistor run's open-loop window read +0.35 LSB and the corrections were:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Δe transistor (TDC steps) | -0.09 | -0.08 | -0.11 | -0.28 | -0.41 | -0.52 | -0.49 | -0.23 | -0.55 |
| Δe model | -0.08 | -0.08 | -0.11 | -0.31 | -0.49 | -0.49 | -0.47 | -0.30 | -0.30 |

The first seven cycles now agree within 0.08 steps, and the steady extra drift of the earlier runs is gone. model_error_pct was still 25.8%, almost all of it from cycles 8 and 9, where the transistor run's corrections are -0.23 and -0.55 steps against the model's -0.30 and -0.30 with the same fine codes. We have not found what moves those two cycles.

## CI run at a1292b4

The clean-clone CI run at a1292b4 gave 25.8, 27.8 and 43.5% at tt, ss and ff (schematic and model), against 25.5, 26.7 and 39.3% at 8e695bd.

| Corner | Open-loop window, tuning on the loop's loads (LSB) | Δe transistor, cycles 1 to 9 (TDC steps) | Δe model |
|---|---|---|---|
| tt_27C_1v80 | +0.35, +0.17 | -0.09, -0.08, -0.11, -0.28, -0.41, -0.52, -0.49, -0.23, -0.55 | -0.08, -0.08, -0.11, -0.31, -0.49, -0.49, -0.47, -0.30, -0.30 |
| ss_125C_1v71 | -0.81, -0.29 | -0.06, 0.01, 0.02, -0.31, -0.48, -0.58, -0.56, -0.54, -0.50 | 0.09, 0.09, 0.09, -0.14, -0.39, -0.45, -0.45, -0.45, -0.40 |
| ff_n40C_1v89 | -0.60, -0.15 | 0.10, -0.01, -0.19, -0.48, -0.45, -0.59, -0.42, -0.39, -0.26 | 0.26, 0.26, 0.03, -0.27, -0.45, -0.49, -0.29, -0.28, -0.28 |

At ss and ff the open-loop window now reads about 0.5 LSB below the run on the loop's loads, and the first cycles, with the code still at the preset, drift less than the model anchored on that window. The window lies in the transistor run's first 40 ns, where the hand runs at tt also read low (799.52 MHz from 2 to 20 ns against 800.03 MHz after). The frozen twin of the architecture, which takes the frequency from five cycles of the deck with its codes tied, was the next attempt (below).

## The frozen twin as the anchor

The twin (doc/notes/loop-bench.md) reads the open-loop frequency after the transistor run's first reference edge, over the cycles that the model compares, instead of the open period before it.

| Run | Twin (LSB) | Twin less the loop's loads (TDC steps a cycle) | Twin's drift, cycles 1 to 5 (TDC steps) |
|---|---|---|---|
| tt, hand run of the twin on the corner of the base run below, reference edges at 60 + 20k ns | +0.32 (800.1030 MHz) | -0.034 | -0.073, -0.075, -0.061, -0.076, -0.079 |
| ss, bench at 92c89ac | -0.02 (799.9959 MHz) | -0.029 | +0.004, +0.005, +0.011, 0.000, -0.009 |
| tt at N = 8, bench at bd27554 | -0.35 (399.8591 MHz) | -0.012 | +0.157, +0.182, +0.172, +0.217, +0.269 |

Every twin lies within the 0.1-step rule of the run on the loop's loads, so no node of the start has been found away from its settled value by that rule. The base run is `signoff sim` on a copy of f9e4640 at tt (the bench before this work; every figure equal to the CI run at a1292b4).

| Anchor and TDC zero | tt (base run, offline) | ss (92c89ac) |
|---|---|---|
| open window before the first reference edge, step-run zero (CI) | 26.3 | 28.2 (offline) |
| twin, step-run zero | 26.6 | 11.8 (bench), 12.3 (offline) |
| twin, the loop's own zero | 26.6 | 10.3 (offline) |
| run on the loop's loads, step-run zero | 17.8 | 15.5 (offline) |

The offline figures rerun the bench's code response step on the run's corner files and then the model with the bench's own code (`/work/runs/loop/offline`), so they differ from the bench's by a few tenths. At ss the twin takes the figure from 28 to 12%, because the open window read 0.8 LSB low and the twin -0.02 LSB. At tt the twin and the window agree within 0.03 LSB, and the figure stays at 26%.

## Counts that fall the other way

At tt the model's phase error of cycle 7 is 1.99 steps, the transistor run's 2.04, either side of the count boundary, so the model's TDC gives 17 where the transistor's gave 18. From there its integrator and sigma-delta take another path (fine codes 174, 174, 173 in cycles 7 to 9 against 175, 174, 174), and cycles 8 and 9 carry most of the 26%. The bench now also runs the model with its logic fed the transistor run's TDC counts and prints that figure as `model_replay_error_pct`, which gates nothing. Replayed, the model gives the transistor run's fine codes exactly at tt and ss, and 15.1 and 10.3% (offline, twin anchor), so about 15% is left in the plant's response at tt. By hand, a code delay of 18 ns instead of the measured 14.3 ns would take the closed-loop tt figure to 13.4% and a lag of 7 ns instead of 3.5 ns to 15.4%. These were not adopted, because they fit the model to the run it is judged against.

## Preset hold at the start

The transistor run's code bits dipped to 0 V for about 150 ps at its start (f7 at 0.01 V from 10 to 130 ps in the base run at tt), because d_cosim drives its outputs only from its first evaluation and the bridges pull every bit to 0 until then. Every 1-bit of band, fine and n dipped, which kicked the DCO before the first reference edge; at N = 8 the transistor run's first divider period came 0.59 steps late against the twin's 0.20. The closed-loop decks now hold the preset on the bits for their first nanosecond through XSPICE gates (f43cb3a).

With the hold (bench at f43cb3a, `signoff sim` by hand, schematic and model), the transistor run's divider periods before its first reference edge read -0.05 to -0.12 steps off the reference period at tt, as the twin's do (-0.05 to -0.11), and its open window moved from +0.35 to +0.31 LSB at tt and from -0.81 to -0.07 LSB at ss. model_error_pct came to 21.2% at tt and 10.2% at ss:

| Corner | Twin (LSB), less the loop's loads (steps a cycle) | TDC zero, loop and step run (ps) | Δe transistor, cycles 1 to 9 | Δe model | model_error_pct | replayed counts |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | +0.28, -0.025 | -22.4, -23.0 | -0.08, -0.07, -0.12, -0.28, -0.42, -0.52, -0.45, -0.33, -0.48 | -0.06, -0.06, -0.09, -0.30, -0.47, -0.48, -0.45, -0.29, -0.28 | 21.2 | 8.46, fine codes equal |
| ss_125C_1v71 | -0.02, -0.029 | -21.5, -19.6 | 0.03, -0.03, 0.03, -0.32, -0.50, -0.56, -0.58, -0.49, -0.45 | 0.00, 0.00, 0.00, -0.23, -0.47, -0.53, -0.54, -0.48, -0.44 | 10.2 | 10.2, fine codes equal |

At tt the model's fine code of cycle 7 is again one LSB below the transistor run's (174 against 175), after its integrator took a count at the boundary the other way, and its cycle 9 correction is -0.28 against -0.48 steps, which gives most of the 21.2%. With the transistor run's counts the model gives 8.5%.

At ff (676ebbd, the same bench with no change of behaviour) the figure is 36.8% against 43.5% in CI:

| Corner | Twin (LSB), less the loop's loads | TDC zero, loop and step run (ps) | Δe transistor, cycles 1 to 9 | Δe model | model_error_pct | replayed counts |
|---|---|---|---|---|---|---|
| ff_n40C_1v89 | -0.23, +0.035 | -13.5, -17.8 | 0.05, 0.02, -0.34, -0.49, -0.34, -0.53, -0.45, -0.40, -0.16 | 0.10, 0.10, -0.13, -0.43, -0.44, -0.44, -0.44, -0.44, -0.44 | 36.8 | 26.0, fine codes equal |

At ff the fine step is 0.47 MHz (one LSB moves a correction by about 0.4 steps), the code of cycle 8 dithers to 179 in the transistor run, and the transistor run answers its first code step faster than the model does (cycle 3, -0.34 against -0.13 steps). Its second divider period before the first reference edge also read 0.26 steps against the twin's 0.11, so a start effect remains there that the hold does not cover.

## Where the row stands

model_agreement is met at ss (10.2%) and missed at tt (21.2%) and ff (36.8%) after the twin anchor, the loop's own TDC zero and the preset hold, which took the figures from 25.8, 27.8 and 43.5% in CI. Both misses are dominated by one dithered or boundary count in the last cycles; with the transistor run's counts replayed the model gives 8.5, 10.2 and 26.0%. The replayed figure would judge the plant model without the count coincidences, but it is not the row's figure, and the choice between them is not ours.

## Attempts

| Attempt | Result |
|---|---|
| Carries about the preset from the tail currents | model_error_pct moved by less than 1% at tt |
| A code delay of 10 ns instead of the measured 16.9 ns | 27% at tt against 29% |
| The transistor run's reference one divider period earlier | 38.3% at tt against 25.5%, not adopted |
| The transistor run at trtol 7, the tuning runs' own | 25.8, 27.8 and 43.5% at tt, ss and ff in CI |
| The frozen twin as the anchor | 26.6% at tt (offline), 11.8% at ss (bench at 92c89ac), 22.4% at tt and N = 8 (bd27554) |
| The model's TDC zero where the transistor run's counts put it | 26.6% at tt, 10.3% at ss (offline) |
| The preset held on the code bits through the first nanosecond | 21.2% at tt, 10.2% at ss (f43cb3a), 36.8% at ff (676ebbd) |

## On the extracted ring core

In the clean-clone CI run at 302ab0f, with the drawn ring core extracted (capacitance only) and the other blocks on their schematics, model_agreement read 12.5% at tt and 5.83% at ss, both met, and 35.9% at ff against 20 (41.5% on the schematic at 6f9537f). With the transistor run's TDC counts replayed into the model, ff reads 22% (12.5 and 5.83% at tt and ss, where the counts agree). At ff the frozen twin, with the codes tied, ran at 800.2903 MHz against 800.1299 MHz for the loaded tuning run at the same code, +0.62 LSB open-loop error, and drifted -0.147 steps a cycle from the loaded run's frequency against the bench's 0.1, and the bench noted that a node of the transistor run's start is away from its settled value. So at ff the transistor run still does not start where the loaded tuning run left the loop, and the model, which starts from the loaded frequency, sees a different first few cycles. Which node moves was not found in this session; the row stays pending with these figures, after the attempts above.
