# Phase-domain model

The model in `model/` is a discrete-time loop at the 50 MHz reference rate. Each reference edge measures the divider edge against the reference with the TDC, runs the loop logic bit for bit, and applies the new fine code to a DCO whose frequency follows the code through the measured delay and lags. The divider counts DCO cycles, so the phase is the integral of the DCO frequency. The loop logic is the logic's own Python mirror (`model/logic.py`), which follows the RTL's arithmetic, so TDC and sigma-delta quantisation come out of the simulation itself.

## Equations

Let T = 20 ns and f0 = N·f_ref. The divider edge's lateness at reference edge k is φ[k], positive when the divider is late.

- TDC: count = floor(16 + (φ - φ16)/τ), held to 0 to 32, where τ is the tap and φ16 the phase at which the count steps to 16.
- Logic: the count captured on the falling edge of edge k sets the fine code loaded on edge k+1. The gain words are formed from the registers, N, tdc_norm and dco_norm exactly as in the RTL.
- DCO: a fine-code step Δ moves the static frequency by f(b, c+Δ) - f(b, c) after the delay d. A share 1 - s arrives with the lag τ1 and the share s with the slow lag τ2. A negative s is an overshoot that decays over τ2. A band step Δ_b = f(b', c) - f(b, c) takes the measured band-step tail: a share s_k arrives with the lag τ_k of each of six fixed lags (0.1 to 30 us) and the rest with τ1. The shares come from the model bench's code step from N = 8's lock code to N = 16's on the current path, whose fractional frequency deviation d(t) = Σ a_k exp(-t/τ_k) is scaled by that step's band part, s_k = -a_k f(b16, c16) / (f(b16, c8) - f(b8, c8)). Parameters without a band step (the loop bench's agreement plant) give band steps τ1 alone, and the rows stop without one.
- Divider: the DCO phase is integrated exactly over each period, and φ[k] = (cycles left to the next divider edge)/f + t_div.

The linearised loop, with e in TDC steps and u in fine LSB, is

    G = K_dco / (N · f_ref² · τ)
    C(z) = Kp + Ki/(z - 1)
    L(z) = G · P(z) · C(z) · z^-1 / (z - 1)
    H(z) = L / (1 + L)

where P(z) is the period-averaged response of the frequency to a held code step, computed from d, τ1, s and τ2 as a finite impulse response of up to 6000 taps. With P = 1 and the default registers this gives 1.76 MHz and 0.70 dB, the gain note's figures at one period of latency, and a test holds that.

Static tuning is linear between each band's ends at fine 0 and 255. The measured step at every listed carry replaces the slope there, as an excess in LSB. A band measured for another N (`n_bands` of the parameters, today N = 8) keeps its own carries and code response, and every other band takes those of the N = 16 lock band.

The linearised loop of each N takes that N's own fine step K_dco and response P(z), and the gains that the logic forms with that N's own dco_norm. The factor is the one the logic counts over 1024 periods at fine 64 and 192 of the band that calibration finds for N (`dco_norm_counted` of the logic mirror). K_dco is the step between the two measured codes whose frequencies bracket N × 50 MHz (`codes_hz` of the parameters), because the sigma-delta dithers across exactly that step in lock. Where the parameters hold those codes, their band must be the one the logic's search picks on the plant, or the model stops with an error. Older parameters without `codes_hz` take the slope from fine 64 to 192. An N without a band of its own in the parameters falls back on the lock band's step and response.

## Noise injection

Every noise source is a seeded sequence (`numpy.random.default_rng`). The time-domain loop runs 2,000 cycles to settle and then 131,072 cycles, and the output time error is sampled once per reference period. Welch segments of 16,384 cycles give 3 kHz bins, below the 10 kHz band edge.

| Source | Injected as | From |
|---|---|---|
| ring | period-averaged frequency offset, shaped to 2·L(f)·f² | `noise.ring`, L(f) = white · (1 MHz/f)² · (1 + fc/f) |
| bias, DACs, V-to-I, ntail mirror | frequency offset (d ln f/d ln I · f0)² · S_I(f) | `noise.control`, log-log interpolation of each table |
| reference | white jitter of the reference edge, 1 ps rms | the reference line of the architecture's jitter budget, used unless the parameters give `noise.reference_jitter_s` |
| TDC quantisation | none, it comes from the bit-exact loop | |
| sigma-delta | none, it comes from the bit-exact loop | |

The linear sum takes the same sources through the closed-loop transfers: the DCO sources through T/(f0·(z-1)) and 1/(1+L), the reference and a white TDC error of τ²/12 through H, and the sigma-delta's white code error of 1/12 LSB² through P(z) and 1/(1+L), since the first-order shaping cancels the DCO's integration. Integrated 10 kHz to 25 MHz, the two agree within 1% on the typical parameters. Above 3 MHz the time-domain spectrum lies a few dB over the linear one, because the quantisation of the bit-exact loop is not white. That region adds little to the total.

## Parameters

Every figure the model uses comes from the parameter file of the corner, which the `model` bench writes from its block runs. The logic bench and the hop tests use the files that tests/cases/write_plant_files.py writes from those runs. The unit tests that need fixed figures use the hand-typed typical file tests/cases/model_params_handtyped_tt.json, whose `about` string says so, and the table below is that file's.

| Parameter | Hand-typed typical value | From |
|---|---|---|
| band ends | 250.7 to 1279 MHz over 16 bands | power law in the DAC current fitted to the datasheet's range ends, the lock code and a fine span of 1.35 band steps, not a per-band measurement |
| lock code | band 7, fine 142 | datasheet, closed-loop table |
| fine step | 0.3218 MHz | datasheet, closed-loop table |
| 127/128 carry | 0.4364 MHz | the largest fine-DAC step of the fine DAC linearity note (0.198 against 0.146 uA) |
| lag τ1 | 4.08 ns | ntail pole of 39 MHz, datasheet block table |
| slow tail s, τ2 | -0.7, 3 us | DCO settling note, +70% overshoot of a small step decaying over about 3 us |
| band-step tail | 2.05, 1.59, 0.93 and 0.16% at 0.3, 1, 3 and 8 us on six lags | a development run of the model bench at tt on the extracted core, before the band DAC steered its cells |
| delay d | 0 | not measured |
| TDC tap, φ16 | 35.32 ps, -19 ps | datasheet closed-loop table, TDC centring note |
| calibration codes | 4 and 21 | 17 taps apart as in the datasheet, with the ckp code taken a few taps above zero |
| divider delay | 253.2 ps | datasheet closed-loop table |
| control noise | path and ntail diode at 10 kHz to 10 MHz | control path noise note, table at tt |
| d ln f/d ln I | 0.81 | control path noise note |
| ring noise | -100 dBc/Hz at 1 MHz, 1 MHz flicker corner | placeholder of the size of the budget's ring line, not an ISF result |

tdc_norm and dco_norm come from the logic's own normalisation arithmetic (`TdcNorm` and `DcoNorm` of the logic mirror) on settled codes and counts: 138 from the two calibration codes (the tap alone would give 133, so the loop gain is 4% high) and 119 from the div counts over 1024 periods at fine 64 and 192.

## Row figures

Model figures on the hand-typed typical parameters (the `rows.figures` run of this version, 4.5 s of CPU). The second column sets s = 0, which stands for a fine DAC without the slow tail.

| Row | Limit | Hand-typed tt | Same, s = 0 |
|---|---|---|---|
| bw_n8_mhz, bw_n16_mhz | 1.5 to 2.5 | 4.39, 4.39 | 1.93, 1.93 |
| peaking_n8_db, peaking_n16_db | at most 2 | 0.40, 0.40 | 0.70, 0.70 |
| jitter_ps (estimate) | at most 15, stretch 12 | 26.7 | 37.0 |
| hop_settle_us | at most 4 | 20 (not settled) | 20 (not settled) |
| refloss_detect_periods | at most 4 | 3.0 | 3.0 |
| holdover_error_pct | at most 1 | 0.051 | 0.030 |

Jitter by source at tt, from the linear sum (ps rms, 10 kHz to 25 MHz, estimate):

| Source | Hand-typed tt | s = 0 |
|---|---|---|
| ring (placeholder) | 4.1 | 5.4 |
| bias, DACs and V-to-I | 25.8 | 36.9 |
| reference | 0.5 | 0.3 |
| TDC quantisation | 4.7 | 3.4 |
| sigma-delta | 3.7 | 2.1 |
| linear sum | 26.8 | 37.5 |
| bit-exact loop | 26.7 | 37.0 |
| bit-exact loop without injected noise | 6.8 | 8.2 |

The plot `doc/img/phase_noise.png` shows these spectra, made by `model/plot_noise.py` from the hand-typed parameters.

Hop settling runs the logic's own top (`CalibratingLogic` of the logic mirror) from a completed calibration around the plant, with the table holding the band-search codes and the N = 16 entry off by the given error. After the top has locked at N = 8 for 200 cycles, the hop to 16 is requested, and the time is counted from that request. The divider's restart after each realignment is swept over eight fractions of a DCO period, and every record lasts 20 us. A case that has not settled by the end of its record gives the row the record length, 20 us. Settling times at tt on the hand-typed parameters (us):

| Stored fine error (LSB) | -87 | -21 | -3 | +3 | +21 | +87 |
|---|---|---|---|---|---|---|
| restart at 0.06 of a DCO period | 1.52 | 1.46 | 1.38 | 1.36 | 1.38 | 1.56 |
| restart at 0.19 | 1.54 | 1.54 | 1.56 | 1.56 | 1.34 | 1.62 |
| restart at 0.31 | 1.60 | 1.58 | 1.66 | 1.48 | 1.58 | 1.60 |
| restart at 0.44 to 0.94 | not settled | not settled | not settled | not settled | not settled | not settled |

Reference loss is detected 3.0 reference periods after the first missing edge at every one of eight loss instants, by the logic mirror's watchdog (`Watchdog`), fed with every div edge and every falling edge of ref. The held code then stays within 0.051% of the locked mean for 100 us. With the reference lost 1 us into a 400 to 800 MHz hop of the logic's top (stored code off by ±3 and ±21 LSB), detection reads 4.0 periods (3.98 to 4.005), and the held frequency stays within 0.43% of 800 MHz for 100 us.

The holdover row also loses the reference during hops. After 2,500 locked cycles at N = 8, so that the first hop's band tail has died away, the top hops to 16 with its exact stored code at four restart phases, and the reference stops low after the period in which the hop settles (the first period from which the record stays within 0.1% of 800 MHz, as the hop settling row counts it) and, in a second run, after the period in which the hop ends (hop busy clear, lock set). The held frequency is judged against the mean of the last ten periods before the loss. A band tail that the loop has taken into its fine code at the loss is held by the frozen code and decays in holdover, so it reads in full. The detection row takes the losses in lock alone. The hop runs go through the logic's divided plant, which takes every div edge of a reference period before the period's falling edge, as the logic's vector replay does. Where div leads ref by a few ps, the watchdog then counts the last fall one div edge late, and detection reads four periods instead of three. The same holds for the loss 1 us into a hop above. The RTL in Icarus around the same plant, whose harness places each edge at its own time, detected a loss as the hop ended 3.0 periods after the first missing edge at tt.

The jitter was also run at TDC taps of 30, 33 and 35 ps (calibration codes following the tap) with 800 MHz at a fraction of 0.1, 0.3 and 0.5 of a fine step above a code (`jitter_sweep`, 65,536 cycles each, hand-typed tt):

| Tap | Fraction 0.1 | 0.3 | 0.5 | Same without injected noise, 0.1 / 0.3 / 0.5 |
|---|---|---|---|---|
| 30 ps | 27.6 | 27.6 | 27.6 | 8.2 / 6.6 / 1.7 |
| 33 ps | 27.5 | 27.6 | 27.5 | 9.4 / 7.8 / 1.7 |
| 35 ps | 27.7 | 27.7 | 27.6 | 9.2 / 7.8 / 1.7 |

Without noise the loop settles into limit cycles whose size depends on the code fraction, up to 9.4 ps. With the noise injected the dither removes that dependence, and the control path sets the figure.

## On the first measured parameters

A development run of the `model` bench's block measurements (schematic, the three CI corners, not a CI run) wrote its first parameter files while this note was written. We ran the model on them unchanged. They differ from the hand-typed file mainly in the fine code's response, which has no slow tail (s = 0) but a delay of 16.9 ns at tt, 23.0 ns at ss and 9.4 ns at ff, and in the ring noise (-89.4 dBc/Hz at 1 MHz, flicker corner 93 kHz, from the ISF and `.noise`).

| Row | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| bw_n8_mhz, bw_n16_mhz | 2.42, 2.42 | 2.52, 2.52 | 2.17, 2.17 |
| peaking_n8_db, peaking_n16_db | 0.76, 0.76 | 0.85, 0.86 | 0.70, 0.70 |
| jitter_ps (estimate) | 38.9 | | |
| hop_settle_us | 20 (not settled) | 20 (not settled) | 20 (not settled) |
| refloss_detect_periods | 3.0 | 3.0 | 3.0 |
| holdover_error_pct | 0.031 | 0.024 | 0.046 |

- The ss bandwidth misses 2.5 MHz by 0.02 MHz with the register defaults. Near 2 MHz the closed-loop gain falls slowly (from -1.5 dB at 1.8 MHz to -4.6 dB at 3 MHz at tt), so the -3 dB point moves far for a small change of gain.
- One set of defaults, kp = 153, shift 12 and ki = 19, shift 15, puts all three corners inside the window: 1.93, 2.03 and 1.76 MHz with at most 0.92 dB of peaking (`centring_gains` over the three files).
- The tt jitter splits into 36.9 ps from the control path, 14.0 ps from the ring, 3.6 ps from TDC quantisation, 2.3 ps from the sigma-delta and 0.4 ps from the reference (linear sum 39.7 ps).
- The hops fail as on the hand-typed parameters, for the reason given below.

## Each N's own gain and the counted acquisition

The model bench of 3277970 measures the N = 8 band beside the N = 16 lock band (schematic, the three CI corners, by hand with `signoff sim signoff/skytileclock.toml model --corner X`). The model was then run on the plant files generated from those runs, at 31be929 (`rows.figures_of_corner`, 34 to 41 s a corner on one core).

| Corner | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| N = 16: band, lock code, fine step | 7, 173, 319.6 kHz | 12, 101, 210.4 kHz | 4, 179, 472.7 kHz |
| N = 8: band, lock code, fine step | 1, 193, 400.1 kHz | 3, 153, 286.8 kHz | 0, 143, 530.5 kHz |
| code delay and lag, N = 16 | 14.3, 3.5 ns | 22.5, 7.4 ns | 7.0, 4.5 ns |
| code delay and lag, N = 8 | 10.9, 7.3 ns | 16.0, 4.8 ns | 11.2, 4.5 ns |
| dco_norm of N = 8 and 16 | 96, 119 | 132, 180 | 73, 81 |
| bw_n8_mhz, bw_n16_mhz | 1.886, 1.866 | 1.793, 1.983 | 1.882, 1.756 |
| bw_n8_mhz with the N = 16 factor | 2.641 | 2.942 | 2.206 |
| peaking_n8_db, peaking_n16_db | 0.81, 0.83 | 0.85, 0.91 | 0.80, 0.79 |
| hop_settle_us (400 to 800 MHz) | 2.70 | 2.96 | 3.78 |
| 800 to 400 MHz, worst | 3.64 | 3.28 | 5.24 |
| first hop from reset N = 16 to 8, worst | 2.78 | 2.78 | 2.72 |
| refloss_detect_periods, holdover_error_pct | 3.0, 0.027 | 3.0, 0.020 | 3.0, 0.035 |

The hop row runs the logic's own top from a completed calibration with a factor for each N, over stored-code errors of ±3, ±21 and ±87 LSB, 16 restart phases ((k + 0.5)/16 of a DCO period, after the divider delay, which the phased plant now adds at each restart) and both directions. Each run first hops from N = 16 out of reset to the starting N with its exact entry, locks there for 200 cycles and then hops. `hop_settle_us` is the worst 400 to 800 MHz case, and a first hop that does not lock makes it unsettled. The 800 to 400 MHz hops and the first hops are returned beside the row as `hop_settle_down_us` and `hop_settle_first_us`, which no row reads. The acquisition is the count of div edges described in the calibration note. At ff the 800 to 400 MHz hop from a code 21 LSB high takes 5.24 µs, because the count leaves up to 1.6% and the restart at 400 MHz is up to 2.5 ns late.

The 0.1% band is tight at ff, N = 8. There the fine step is 530 kHz, 0.13% of 400 MHz, and in lock the per-period frequency already spreads up to 0.75‰ from the target (the last 400 of 1000 periods after a hop, against 0.24‰ at tt and 0.69‰ at ss for N = 8, and at most 0.34‰ at N = 16). The relock's tail therefore has 0.25‰ left before a period counts as unsettled.

Measuring the N = 8 band adds about 100 to 110 s to the model bench at each corner (band search, tuning, code steps and the DCO step at 400 MHz: 104 s at tt, 110 s at ss and 101 s at ff in the runs above, with up to two of our processes on the core). The whole bench took 506, 451 and 502 s.

## Run time

No SPICE deck is run by the model. On one core of this machine, with a load average of about 4 on its 8 cores, the time-domain loop takes about 15 us of CPU per reference cycle, so one jitter run of 133,000 cycles takes about 2 s. `rows.figures` took 12.5 s at tt with 48 hop cases. With the 192 hop runs of both directions it takes 39 s at tt (jitter included) and 34 to 41 s at ss and ff, on one core with no other process of ours running. The jitter sweep above takes 22 s and is not part of the rows.

## What fails, and why

- **Bandwidth with the fine DAC's slow tail.** The measured overshoot of a small code step (+70%, decaying over 3 us) raises the loop gain at every frequency above about 50 kHz by 1.7 times, so the bandwidth reads 4.4 MHz against 2.5 MHz. The fix belongs to the fine DAC (steered cells, as the DCO settling note proposes), and the first measured parameters above show no slow tail. With the current DAC, the register defaults that centre the loop at 1.9 MHz are kp = 53, shift 11 and ki = 7, shift 15 (1.90 MHz, 0.25 dB at N = 8 and 16). With s = 0 the defaults give 1.93 MHz and 0.70 dB, within the window, and kp = 44, shift 10, ki = 15, shift 15 would centre it (1.89 MHz, 0.49 dB). No RTL default was changed.
- **Jitter from the control path.** The bias and ntail-mirror noise of the control path noise note gives 26 ps on its own. About 21.6 ps comes from the ntail diode and 14.2 ps from the rest of the path, most of it between 10 kHz and 3 MHz, where the loop only partly suppresses it. The note's own estimate integrated the open loop from 2 MHz up (we reproduce its 10.5 ps there) and so left out the in-band part. Centring the bandwidth with the gains above raises the jitter to 44 ps, because the lower integral gain suppresses less in band. The mirror options in the control path noise note (longer tail unit, a diode of K units) are the fix to pursue.
- **Hop acquisition and the divider restart (mended, see above).** The first hop sequencer's frequency acquisition realigned the divider and took the next TDC code as one period of frequency error. The restarted divider is also late by the part of a DCO period before its first counted edge, up to 1.25 ns (35 taps at tt), and by the divider delay, which the plant model of the logic mirror leaves out. Once the restart passes about a third of a DCO period, the code saturates, the acquisition moves the fine code by 16 taps over G (about 50 LSB), and the hop does not lock within 20 us. At restarts up to 0.31 of a period every case settles in 1.3 to 1.7 us, the ±87 LSB ones included. The model does not add the divider delay to this restart, so the margin is smaller still. The acquisition now counts div edges over 64 periods instead, which reads no TDC code.

## Not modelled yet

- The ring's noise is a placeholder until the ring noise from the ISF and `.noise` is in the parameters.
- The hop's plant is the logic mirror's divided plant. Its divider delay enters only at a restart, as an offset. Cold start and the calibrations are not run, because the mirror holds the normalisations by their results only.
- Each div edge is taken to fall between two falling edges of ref when the watchdog is fed, which holds while the divider phase stays within half a period. The calibration sequences themselves (sample discard, count windows) are not run, and the normalisations take settled codes and counts.
- The table codes come from the band-search rule on the static tuning (`nearest_code` of the logic mirror), not from a simulated search.
- Holdover is at fixed supply and temperature with no noise injected, so the free ring's frequency wander is not in the figure.
- The slow tail is linear in the code step. The DCO settling note shows a larger share for a small step than for a large one.
