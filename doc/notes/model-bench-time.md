# Model bench: run time

The model bench measures every block on transistors at its corner, one ngspice process at a time, and then runs the model (see the note Model bench: block measurements). CI runs it at three corners and again at three corners for the circuit fault, so its cost counts six times. The CI run at 8e695bd took 592, 469 and 566 s at tt, ss and ff. The aim is about 5 minutes a corner under load (6 at tt, which adds the noise runs).

## Where the time goes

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

## What was changed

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

## What was not cut

- **Band table.** These are the osc bench's runs, 13 cycles from each operating point, whose buffers have not settled. A shorter or a settled run would move the band ends by up to about 6 LSB, so the deck is kept and only given KLU.
- **TDC step.** The loop bench's deck, kept as it is. A 400 ps maximum step saves 20% of its iterations, but the note Run time of the loop decks found a free step three times slower and 500 ps no faster than 100 ps.
- **TDC calibration.** ckp and ckn run at 800 MHz through the whole 82 ns, and the 50 ps step is already 25 steps a cycle, half what the tool notes ask for. It is now the largest single deck.
- **DCO step.** Both runs need 50 steps a cycle and the 160 ns span. Fitting the unchanged runs over 130 ns instead moves the delay by 0.9 ns at tt and 2.7 ns at ff, because delay and lag trade off in the fit. The 60 ns before the step could be about 35 ns (the DCO without buffers is within 20 ppm of its period 25 ns after its operating point), which would save about 11% of this step, but `dco_frequency_step` is shared with the loop bench's code-step response and was left alone. Both runs stay in separate launches, because the stepped run must start from exactly the operating point of the unstepped one. A second operating point in the same session would start its iterations from the first run's last state, and was not tried.
- **ISF.** Two 90 ns runs at 200 steps a cycle with 20 kicks and 4 check kicks. The unkicked run cannot be replaced by a straight line through the kicked run's crossings, because the ring's period still moves by 0.25 ps in its first 25 ns, against kick shifts of 0.01 to 1.5 ps.
- **Current-path steps.** The 12 us length is four time constants of the slowest tail the fit allows. No tail shows at present, but the run is there to find one.
- **Device bypass** (`.options bypass=1`) made the tuning deck 30% faster but moved its frequency by 1.17 MHz (3.7 LSB at tt), so it is not used.
- **Saving only the vectors that are read** (`.save`) on the TDC step deck cut its memory from 980 to 854 MB and its wall time by 4%, within the scatter from the machine's load, so it is not used.

## Results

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

## Open points

- The aim is not met: 609 s at tt, 366 s at ss and 461 s at ff after the change, against 360 and 300 s. What is left is the band table, the TDC decks, the DCO step and the ISF, each at the length and step that its measurement needs (above).
- The loop bench's tuning runs use the same 300 ns start from an output at the rail, so its frequencies at 64 and 192 and its fine step also read low at ss. Its run on the loop's own loads starts from the end of such a run and lasts 60 ns, so its preset may be a code off at ss. We have not checked this in the loop bench.
- The model rows at ss moved with the lock code. With the circuit fault (the replica amplifier's compensation plates four times larger) planted in a worktree of cd664c4, the changed bench gave peaking_n16 of 1.21, 3.21 and 0.91 dB at tt, ss and ff (runs `fault_new_tt`, `fault_new_ss`, `fault_new_ff`), so the fault still fails its row at ss. Its settled runs passed their window check, with changes of 13 to 37 kHz. The unchanged bench was not run with the fault, and CI was not run.

## In CI

Since 51f107e the loop bench's deck text carries KLU itself, so the bench's own KLU netlist class was dropped and its decks are otherwise unchanged. In the clean-clone CI run at a1292b4 (eight runs at a time on 8 cores) the bench took 465, 384 and 441 s at tt, ss and ff by its own clock and printed lock code 101 at ss. Its figures are in the README and the datasheet. We did not compare them figure by figure with the "after" columns above. The circuit fault reran it at the three corners in 6.4 to 8.4 minutes and failed peaking_n16 at ss with 3.21 dB.
