# Loop gain at the lock code

The model's bandwidth and peaking rows take the fine step that the loop really sees in lock. The sigma-delta dithers the fine code between the two codes whose frequencies bracket N × 50 MHz, so the loop gain is set by that one step and not by the band's mean. The model bench now records the frequencies of the seven codes about the lock code (`codes_hz`, from the tail currents and the band's power law), for N = 16 and N = 8, and the model takes the step between the bracketing pair. The gains come from the dco_norm that the logic counts at fine 64 and 192 on the band its search picks, as before. The bench picks each N's band by the same search rule on the band table's line, and it measures an N again if the model's logic picks another band once the carries are in. Where the two still differ, the model stops with an error instead of mixing bands.

## What was wrong

- The rows used the mean step from fine 64 to 192. Every carry into bit 2 or above was 0.25 to 0.44 LSB larger than that mean, and the steps between carries 0.04 to 0.16 LSB smaller (tail currents, table below). At ss the N = 16 lock code 159 sat on the carry into bit 5. With that carry's step of 243.9 kHz in place of the 200.1 kHz mean, the plant file of 40d137a gives 2.63 MHz at N = 16 against 1.875 MHz on the mean (`analysis.LinearLoop` on `tests/cases/model_params_ss.json` with `fine_step_hz` replaced).
- At ff the bench picked band 3 for N = 16 from settled runs near the target, while the logic's search on the band table's line picks band 4. The model then took band 3's step with a dco_norm counted on band 4, which gave 2.16 MHz.

## Fine DAC carries

Bits 0 and 1 of the fine DAC are stacks of four and two unit devices in series. The upper devices of a stack sit above ground, so body effect raises their threshold, and at unit width the stacks gave 0.86 to 0.89 of a quarter unit and 0.90 to 0.93 of a half unit. Every carry out of bit 1 therefore jumps by the missing 0.25 to 0.32 LSB. We widened the stack devices from 1 um to 1.11 um (bit 0) and 1.07 um (bit 1). Narrow-width effect makes the current rise faster than the width, so the first try at 1.14 and 1.09 um overshot to -0.09 LSB at the carries at tt.

Tail current of one ring cell at all 256 fine codes, by operating points (`blocks.tail_currents` run by hand on the control path deck, the tt header from signoff and the ss and ff headers written the same way from the kit's corner files), in LSB of the mean step from fine 64 to 192:

| Corner, band | Version | Step at code 4k+3 | Worst other step | Carry 127 | Carries 31, 95, 159, 223 |
|---|---|---|---|---|---|
| tt, 7 | before | +0.29 | -0.12 | +0.36 | +0.21 |
| tt, 7 | after | +0.006 | -0.006 | +0.08 | -0.08 |
| ss, 11 | before | +0.32 | -0.16 | +0.44 | +0.21 to +0.24 |
| ss, 11 | after | +0.06 | -0.05 | +0.18 | -0.02 to -0.05 |
| ff, 4 | before | +0.25 | -0.11 | +0.30 | +0.17 |
| ff, 4 | after | -0.06 | +0.03 | -0.01 | -0.14 |

The step at code 4k+3 is the mean over every such code. What is left follows the corner through body effect (+6% at ss, -6% at ff), and the carries into bits 5 and 7 differ from the rest by a further 0.06 to 0.12 LSB. The full-scale current from fine 0 to 255 moved by 0.1%, and the band ends with it.

## Results

Runs: `signoff sim signoff/skytileclock.toml model --corner C -j 1` (ss on d9b9696, tt and ff on ad0c30d with `--out build/runs/model_C`), schematic. Two runs at a time were ours, beside the other worktrees' runs (load average 7 to 9 on 8 cores). "Before" is the model of ea0f7c0 on the plant files of 40d137a, with the mean step and the DAC before the mend.

| Corner | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| N = 16: band, lock code, bracketing pair | 7, 41, 41 to 42 | 11, 159, 158 to 159 | 4, 31, 31 to 32 |
| N = 16: mean step, step at the lock code | 306.7, 309.3 kHz | 200.1, 196.9 kHz | 460.1, 421.3 kHz |
| N = 8: band, lock code, bracketing pair | 1, 74, 74 to 75 | 2, 204, 204 to 205 | 0, 37, 36 to 37 |
| N = 8: mean step, step at the lock code | 418.7, 419.4 kHz | 300.1, 293.1 kHz | 588.5, 599.5 kHz |
| dco_norm of N = 8 and 16 (logic's band) | 91, 126 | 128, 197 | 66, 84 |
| DCO's own step at the N = 16 lock code | 319.2 kHz (41 to 42) | 195.0 kHz (159 to 160) | 448.3 kHz (31 to 32) |
| bw_n8_mhz, bw_n16_mhz | 2.011, 2.018 | 1.871, 1.889 | 2.095, 1.679 |
| peaking_n8_db, peaking_n16_db | 0.68, 0.69 | 0.75, 0.71 | 0.66, 0.72 |
| before: bw_n8_mhz, bw_n16_mhz | 2.011, 1.932 | 1.873, 1.875 | 2.001, 2.162 |
| before: peaking_n8_db, peaking_n16_db | 0.68, 0.71 | 0.72, 0.73 | 0.68, 0.65 |
| code delay and lag, N = 16 | 4.14, 1.58 ns | 5.69, 0.01 ns | 0.00, 0.01 ns |
| code delay and lag, N = 8 | 5.12, 2.74 ns | 5.50, 3.16 ns | 2.79, 3.56 ns |
| jitter_ps (model estimate) | 13.34 | | |
| hop_settle_us | 2.40 | 2.52 | 2.62 |
| bench wall time | 1134 s | 798 s | 908 s |

Every row is met at the three corners. The ff lock code at N = 16 moved from band 3 to band 4 with the search rule, and it now sits on the carry into bit 5 (31 to 32), which the mended DAC still leaves 8.4% short of the mean. The linear loop gives 1.68 MHz there.

## Margin when the lock codes move

The V-to-I and ring changes under way will move every lock code, so we also put the extreme steps of the mended DAC into the model with each run's parameters (the mean step scaled by the worst ratios of the tail-current sweep, which leaves out the power law's small curvature, an estimate):

| Corner | Smallest step | bw_n16, bw_n8 there | Largest step | bw_n16, bw_n8 there |
|---|---|---|---|---|
| tt | 0.916 (carries into bit 5) | 1.77, 1.81 MHz | 1.076 (carry 127) | 2.22, 2.28 MHz |
| ss | 0.945 | 1.72, 1.79 MHz | 1.184 (carry 127) | 2.47, 2.49 MHz |
| ff | 0.851 (carries into bit 5) | 1.51, 1.64 MHz | 1.043 | 1.99, 2.17 MHz |

Peaking stays between 0.63 and 0.76 dB. The rows would hold at every code, but with under 1% of margin at ss on the carry into bit 7 and at ff on the carries into bit 5. Those two carries are what to mend next. Bit 5 runs about 0.06 LSB short of the bits below it at all three corners, and bit 7 0.07 to 0.12 LSB over, which is 0.1 to 0.2% of either bit, so a fix would have to come from the cells' drain voltages rather than from sizing.

## Open points

- At ff the DCO step fit at N = 16 gave no delay and a lag of 0.01 ns (step 31 to 32, every bit from 0 to 5 switching), where the earlier runs on other codes gave 4.7 to 9.4 ns together. At ss it gave a lag of 0.01 ns. A carry that switches on bit 5 before bits 0 to 4 are off moves the phase early, which the fit reads as a short delay. The model takes these figures as they are, and we did not look further.


## Oscillator rows on the mended DAC

`signoff sim signoff/skytileclock.toml osc --corner C -j 1 --out build/runs/osc_C` on fc53879 (ss, ff) and afb267e (tt), whose oscillator files equal those of d9b9696, and the same at ff on a copy of ea0f7c0 for comparison, schematic, two of our runs at a time:

| Figure | ss, mended | ff, mended | ff, ea0f7c0 | tt, mended |
|---|---|---|---|---|
| cover_low_mhz (at most 400) | 208.1 | 376.5 | 376.5 | 280.2 |
| cover_high_mhz (at least 800) | 900.8 | 1703 | 1703 | 1287 |
| overlap_min_pct (at least 10) | 24.28 | 25.32 | 25.23 | 24.6 |
| swing_error_pct (at most 10) | 6.247 | 3.127 | 3.147 | 4.271 |
| supply_sensitivity (at most 0.3 %/%) | 0.2179 | 0.3157, missed | 0.3157, missed | 0.2463 |
| wall time | 282 s | 311 s | 324 s | 277 s |

The supply sensitivity at ff misses by the same 0.3157 %/% before and after the mend. It is set at the 400 MHz code (band 0), where the frequency reads 399.0 and 401.5 MHz at 1% below and above the supply, and the mend does not move it. The cause was not looked into.
