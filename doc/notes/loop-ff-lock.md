# Lock at ff from a fractional preset

In the clean-clone CI runs at 2123e8b and ea0f7c0 the settling run at ff_n40C_1v89 did not lock: from cycle 20 its phase error stayed at -1.7 to -2.1 TDC steps, on the edge of the lock detector's ±2 window, and the run ended after 70 cycles with `settle_cycles_to_lock` 52 and the detector never asserted.

## Cause

- The preset was a whole fine code, up to half an LSB from the code for 800 MHz. At ff the proportional gain is about 0.35 LSB a TDC step, so half an LSB holds the phase 1.43 steps off until the integrator takes the offset up.
- The integrator's share of the 12-step start adds about 1.25 steps on the same side, so the error sat near -2 steps.
- Ki/Kp is 1/64, so the integrator takes the offset up with a time constant of about 64 reference cycles, and the run stopped at 70 cycles.
- At ff the preset lies at band 4, fine 31 to 32, across a carry whose step (0.546 MHz) is 19% above the band's mean step (0.460 MHz), so a whole code cannot come closer than the carry allows.

## Fix

- The tuning measures the code for 800 MHz to 1/16 LSB on the loop's own loads. The tail current of one ring cell is swept over the 13 codes about the preset, each code's frequency follows f ∝ I^k anchored at the run on the loop's loads, and 800 MHz is placed on the line between the two codes about it. The logic's integrator starts from that 8.4 word, and the logic drives the nearest whole code while the loop is open, which is the code the run on the loop's loads settled.
- The settling run's stand-in reaches 800 MHz at the fractional preset with the local step there, the transistor run and the model start from the same word, and the frozen twin holds the whole code that the logic drives while open.
- The settling run ends once the lock criterion can hold, and its cap is 256 cycles, four times Kp/Ki.

## Result

Every run is `LOOP_JOBS=1 signoff sim signoff/skytileclock.toml loop --corner CORNER -j 1` by hand on 2026-12-24, schematic, N = 16, with the logic's fractional preset merged (fff989b). The ff run is at 8448b62, the tt run at ded83af, which differs from it only in 50 ns band runs, and the ss run at 6892798, which also runs its steps one after another.

| Figure | ff_n40C_1v89 (8448b62) | tt_27C_1v80 (ded83af) | ss_125C_1v71 (6892798) |
|---|---|---|---|
| band, fractional preset (word), code driven while open | 4, 31.875 (510), 32 | 7, 41.3125 (661), 41 | 11, 158.625 (2538), 159 |
| band's mean fine step, local step at the preset (MHz) | 0.4599, 0.5457 | 0.3065, 0.2976 | 0.2002, 0.1719 |
| tuning_error_lsb (the code driven while open, on the loop's loads) | 0.164 | -0.300 | 0.320 |
| settling run: cycles until the count stays in 16 ± 2 | 8 | 10 | 10 |
| settling run: lock detector asserted after | 40 cycles | 42 cycles | 42 cycles |
| settling run: reference periods simulated (the run ended on lock) | 64 | 66 | 66 |
| settling run: mean frequency over the last 20 cycles | 799.9820 MHz | 799.9853 MHz | 799.9921 MHz |
| settle_locked, count_ok, divider_ok, sign_ok | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 |
| locked | 1 | 1 | 1 |
| power_mw | 11.01 | 12.27 | 15.49 |
| open_error_lsb, twin_error_lsb, twin_excess_steps | 0.194, 0.216, -0.022 | -0.375, -0.263, -0.008 | 0.322, 0.079, 0.025 |
| model_error_pct (limit 20) | 49.7 | 12.7 | 17.6 |
| model_replay_error_pct, model_replay_fine_ok | 30.5, 1 | 12.7, 1 | 11.9, 1 |

- At ff the settling run's phase error fell from 11.8 steps to within 0.6 steps by cycle 15 and then stayed between -0.3 and +0.6 steps, with the fine code dithering between 31 and 33 about the preset of 31.875. At 2123e8b it had stayed at -1.7 to -2.1 steps.
- The ff run missed model_agreement (49.7% against 20). It was 22.6% at ff in the CI run at 2123e8b, and with the transistor run's counts replayed the model now gives 30.5%. In the first two cycles, before the gain words are valid, the transistor run's phase moved 0.17 steps a cycle and the model's 0.09, the twin's drift at the same code. The cause was not looked into, and the row stays on the pending list.
- The ff corner run again at 6892798 printed the same figures as the run at 8448b62.
- At ss the local step at the preset is 14% below the band's mean, so a fraction taken on the mean step would have put the word about 0.05 LSB off. At ff it is 19% above.

## Whole bench at ff with the held twin

The bench at d57b914 was run once more at ff_n40C_1v89 (`signoff sim signoff/skytileclock.toml loop --corner ff_n40C_1v89 --out build/run_ff`, one ngspice process at a time, with 5 to 9 other ngspice processes on the 8-core machine). Its frozen twin started from the run on the loop's loads with every node held and ran in 364 s. The bench took 3,351 s (tuning 949 s, divider fit 13 s, TDC step 126 s, transistor run 1,005 s, twin 364 s, code response 162 s, settling run 654 s) and printed locked 1, power_mw 9.988, model_error_pct 41.5, settle_locked 1, settle_cycles_to_lock 10, tuning_error_lsb -0.247, open_error_lsb -0.392, twin_error_lsb -0.346, twin_excess_steps 0.052, model_replay_error_pct 21.7, and count_ok, divider_ok and sign_ok 1. Band 3 and the word 1812 (113.25) were those of the stopped CI run at f8a1515. The settling run's lock detector asserted after 42 cycles.
