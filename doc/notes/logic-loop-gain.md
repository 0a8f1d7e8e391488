# Loop gain of the digital PI filter

## Linearised loop

We model the loop once per reference period T = 20 ns. Let e[k] be the TDC error at reference edge k in TDC steps, positive when the divider edge is late, and u[k] the fine code during period k, taken from the code that would give exactly N·f_ref. A fine step K_dco changes the output frequency f = N·f_ref by K_dco, so the divider edge moves earlier by T·K_dco/f in one period. In steps of t_tdc:

    e[k+1] = e[k] - G·u[k],   G = K_dco / (N · f_ref² · t_tdc)

With K_dco = 0.3 MHz, t_tdc = 34 ps and f_ref = 50 MHz, G = 3.53/N steps per LSB and period, which is 0.221 at N = 16 and 0.441 at N = 8.

The filter output is u = Kp·e + Ki·Σe. The RTL captures the TDC count on the falling edge of ref and loads the new fine code on the next rising edge, and the integrator adds e[k] one edge after the proportional path uses it:

    C(z) = Kp + Ki/(z - 1)
    L(z) = G · C(z) · z^-D / (z - 1)
    H(z) = L(z) / (1 + L(z))

D is one period for the logic. The fine DAC and V-to-I add a fraction of a period (the ntail pole is above 20 MHz, under 8 ns), so we design at D = 1.25 and check D = 1 and 2. Bandwidth is the -3 dB point of |H| and peaking its maximum, evaluated on the unit circle up to f_ref/2.

## Normalisation

The filter forms its gains as

    Kp = kp_mant · 2^-kp_shift · N · (tdc_norm/128) · (dco_norm/128)
    Ki = ki_mant · 2^-ki_shift · N · (tdc_norm/128) · (dco_norm/128)

in fine LSB per TDC step. With tdc_norm = 128·t_tdc/34 ps and dco_norm = 128·0.3 MHz/K_dco, the loop gain a = Kp·G = 3.53 · kp_mant · 2^-kp_shift depends on neither N, t_tdc nor K_dco. The ratio r = Ki/Kp = ki_mant·2^-ki_shift / (kp_mant·2^-kp_shift) sets the peaking.

A ratio of 1/32 gives 1.3 dB of peaking at D = 1 for any gain that reaches 1.9 MHz, so we use 1/64, which stays under 0.8 dB for D = 1 to 2.

## Register defaults

| Register | Value | Meaning |
|---|---|---|
| kp_mant, kp_shift | 176, 12 | a = 0.152, Kp = 0.688 LSB/step at N = 16, 0.344 at N = 8 |
| ki_mant, ki_shift | 22, 15 | Ki/Kp = 1/64, Ki = 0.0107 LSB/step at N = 16 |
| tdc_norm | 128 | 34 ps step (U1.7) |
| dco_norm | 128 | 0.3 MHz per LSB (U1.7) |

The internal gain words keep 12 fraction bits. At N = 8 the integral word is 22 counts, so a normalisation off 128 is rounded by at most 5% in Ki, which moves the peaking by less than 0.05 dB.

## Closed-loop figures (linear model, from the equations above)

| Latency D (periods) | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|
| 1 | 1.76 | 0.70 |
| 1.25 | 1.88 | 0.72 |
| 1.5 | 2.01 | 0.74 |
| 2 | 2.32 | 0.79 |

The figures hold for N = 8 and 16 alike because a does not depend on N. At D = 1.25 the bandwidth stays within 1.5 to 2.5 MHz for loop-gain errors from -15% to +21%, and at D = 1 from -12% to +28%. The TDC normalisation leaves ±1 tap (±8% at ss) and the DCO normalisation ±2%, so both fit with margin. These are results of the linear model only. The transient check so far is the Verilator bench (lock from ±12 steps in about 10 cycles, lock asserted after 40 to 44 cycles) and the behavioural ngspice loop (doc/notes/loop-behavioural.md).

## Pull-in

The TDC spans ±16 steps (±0.54 ns), a small part of the period, so outside it the loop sees only the sign of the wrapped phase and has no frequency detector. The integrator then gains only from the unequal time spent on each side of the span, which is slow. In the Verilator bench model (behavioural DCO and TDC, phase wrapped at ±T/2) we measured the cycles until the lock detector asserts:

| Start | N = 16 | N = 8 |
|---|---|---|
| 20 LSB (6 MHz) off | 157 | 555 |
| 40 LSB off | 536 | not locked in 2000 |
| 60 LSB off | 1145 to 1184 | not run |

Calibration must therefore leave the starting code within a few LSB of lock, as the stored fine codes do. The raised gains after a hop are later work and will shorten these times.

## Defaults with the measured code delay

The model bench later measured the delay from fine code to ring frequency at 12 to 31 ns (doc/notes/ring-code-delay.md), more than the quarter period assumed above. With kp 176 and ki 22 the model's bandwidth came to 2.42, 2.52 and 2.17 MHz at tt, ss and ff, over the window at ss. The defaults are now kp_mant 153 and ki_mant 19 (shifts unchanged, Ki/Kp still about 1/64), which give 1.87, 2.01 and 1.76 MHz with at most 0.92 dB of peaking on the model bench's parameters (model, schematic parameters). The loop bench runs the transistor loop with the same defaults.

## Defaults after the faster control path

The faster fine DAC and V-to-I and the larger replica loop brought delay and lag together down to 5.9, 6.8 and 6.2 ns at tt, ss and ff (model bench runs at 40d137a, `signoff sim signoff/skytileclock.toml model --corner C`, schematic). With kp 153 and ki 19 the model's bandwidth then fell to 1.60 to 1.66 MHz at tt and 1.55 MHz at ss, within 0.05 MHz of the floor. We went back to kp_mant 176 and ki_mant 22 (shifts unchanged). On the same three parameter files (model, `rows.figures_of_corner` with the hop logic of 2c60cd3):

| Defaults | tt N = 8, 16 (MHz) | ss N = 8, 16 (MHz) | ff N = 8, 16 (MHz) | Largest peaking (dB) | Jitter at tt (ps, linear, estimate) |
|---|---|---|---|---|---|
| 153, 19 | 1.66, 1.60 | 1.55, 1.56 | 1.66, 1.77 | 0.80 | 13.27 |
| 168, 21 | 1.89, 1.81 | 1.76, 1.76 | 1.87, 2.02 | 0.75 | |
| 176, 22 (adopted) | 2.01, 1.93 | 1.87, 1.88 | 2.00, 2.16 | 0.73 | 12.33 |
| 184, 23 | 2.15, 2.06 | 2.00, 2.00 | 2.13, 2.31 | 0.71 | |

With 176 and 22 the bit-exact loop gives 13.3 ps at tt, and the hop rows 2.42, 2.62 and 2.46 us. The 800 to 400 MHz hops, which no row reads, settle within 2.74 to 3.52 us on these files. The logic bench at tt (`signoff sim signoff/skytileclock.toml logic --corner tt_27C_1v80`) passed with 128 cases and one listed miss, n8_fine_plus20, which still does not pull in within 600 cycles.
