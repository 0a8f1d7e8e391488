# Model agreement with the transistor run

The loop bench compares the per-cycle corrections of the transistor run, Δe(k) = e(k) - e(k-1) for k = 1 to 9, with those of the model started the same way, and prints 100 × rms(Δe_transistor - Δe_model) / rms(Δe_transistor) as `model_error_pct`.

## How the model is started

- The bench knows only the preset band. After tuning it takes the tail current at each fine code within 6 of the preset (operating points of the control path) and the ring's d ln f / d ln I between codes 64 and 192 on the loop's loads, and sets each code's frequency by the tail-current law, anchored at the transistor run's open-loop frequency at the preset.
- The delay and lag of a 1-LSB step at the preset come from the same DCO step runs as the model bench's.
- The model's logic leaves reset at the first reference edge, as the transistor run's logic does, so its gain pipeline is empty for the first two edges and the first correction comes at the same edge (fine codes 142, 142, 144, 145 at tt in both).
- The first phase error is the transistor run's own.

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
