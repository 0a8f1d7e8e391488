# Ring headroom for extraction

The drawn ring will run slower than its schematic. At ss_125C_1v71 the schematic used to top out at 900.7 MHz, so an extracted-to-schematic frequency ratio under 0.888 would have lost 800 MHz. More current could not make up for it. At the ss top code the V-to-I's pass device was in triode (vs 1.114 V, ntail 1.058 V), and bands 13 to 15 were compressed to spans of 36, 21 and 12 MHz.

The ring now reaches 800 MHz at ss with every stage node's capacitance raised by a quarter. The code is band 13, fine 184, and bands 14 and 15 above it are not compressed. Three sizes changed, and the ring subcircuit carries a parameter that stands in for extraction until the core is drawn. Every figure in this note is from the schematic with junction areas and wire estimates.

| Device | Before | Now | Reason |
|---|---|---|---|
| stage capacitor (delay_cell xcda, xcdb) | two cap_mim_m3_1 4.75 x 4.75 um, 96 fF at tt | two 4.1 x 4.1 um, 72 fF at tt (84 fF at ss) | a faster ring for the same current, and the trim left for the drawn core |
| V-to-I xrload, xrdeg0, xrdeg1 | res_high_po w=5.73 l=13, about 790 Ohm at tt | w=7.5 l=13, about 600 Ohm | about 0.1 V more on vs at the ss top code |
| band DAC base (xbasea0 to xbaseb1) | nfet_01v8 w=14.2 l=2 | w=10 l=2 | band 0 at the search code (fine 32) stays under 400 MHz at ff with the faster ring |

## Node capacitance parameter

`analog/ring.sp` takes `node_cap_scale` (default 1). Every one of the eight stage nodes gets (node_cap_scale - 1) times `node_cap` more capacitance to ground. `node_cap` is 310 fF, each node's capacitance as the ring's frequency sees it. It was found at ss_125C_1v71, band 10, fine 128 on the final sizes: with 75 fF added to each node the frequency fell from 854.6 to 687.9 MHz, a ratio of 1.2425, which gives 309 fF. The swing also falls by 5% when the nodes are loaded, so this count overstates the node a little and the check is somewhat harder than a plain 25%. On the old sizes the same count gave 343 fF at ss and 290 fF at tt.

The osc bench reads the value from `signoff sim ... --at node_cap_scale=1.25` and sets it with `alterparam` before the first run. CI passes nothing, so CI's figures do not depend on the parameter. pgate and ntail keep their own wire estimates, since their capacitance belongs to the replica loop and the mirror and does not set the frequency.

The stage capacitor counts twice across a differential node. At ss its two plates are 84 fF, which is 168 fF of each node's 309 fF, about 54% (before, 222 fF of 343 fF, about 65%). The stage capacitor is the trim for the extracted ring. Removing it entirely would make up for an extraction that added about half of each node.

## Extraction check at ss

`signoff sim signoff/skytileclock.toml osc --corner ss_125C_1v71 -j 1 --at node_cap_scale=1.25` at 0a0fe50 (119 s of wall time with about seven ngspice processes on the 8-core machine):

| Band | Fine 0 (MHz) | Fine 255 (MHz) | Span (MHz) |
|---|---|---|---|
| 0 | 153.9 | 226.5 | 72.6 |
| 4 | 376.5 | 445.1 | 68.6 |
| 8 | 567.6 | 623.1 | 55.5 |
| 11 | 689.3 | 740.2 | 50.9 |
| 12 | 727.7 | 777.4 | 49.7 |
| 13 | 765.1 | 813.5 | 48.4 |
| 14 | 801.6 | 848.2 | 46.6 |
| 15 | 836.8 | 880.5 | 43.7 |

cover_low_mhz 153.9, cover_high_mhz 880.5, overlap_min_pct 24.25, swing_error_pct 7.86, supply_sensitivity 0.185. The bench's 800 MHz code is band 13, fine 184 (800.3 MHz, swing 0.473 V against 0.475 V). The spans fall smoothly to the top, so no band is compressed, and 80 MHz of range is left above 800 MHz. With the base at w=11 (0922008) the same run put 800 MHz at band 13, fine 151, with the top at 885.6 MHz.

## V-to-I at the ss top code

Dev deck of the control_dc bench's circuit (one ring cell's tail, drain at 0.9 V) with the ss header and the cells of 0922008, whose base was w=11. The w=10 base takes about 0.14 band steps (9 uA) off every code, which the table does not include.

| Code | Tail (uA) | vs (V) | Pass device Vsd / vdsat (V) | d1 (V) |
|---|---|---|---|---|
| 15, 255 before (ea0f7c0) | 1075.8 | 1.114 | 0.056 / 0.488 | 0.293 |
| 15, 255 | 1150.1 | 1.227 | 0.139 / 0.322 | 0.635 |
| 14, 0 | 1012.6 | 1.278 | 0.243 / 0.256 | 0.775 |
| 13, 151 (800 MHz with the nodes a quarter heavier at 0922008) | 999.6 | 1.283 | 0.253 / 0.252 | 0.784 |

vs is 0.112 V higher at the top code, and the amplifier no longer drives d1 towards ground. By BSIM's vdsat the pass device is still in triode at the top code, and it is at the edge of saturation at the 800 MHz code of the extraction check. The control_dc bench on the first sizes of this work (plates 3.8 um, same V-to-I) gave a small-signal gain from iin to the tail of 1.73 at the top code against 0.32 before, and a smallest band step of 57.9 uA against 28.8 uA.

## pgate at the ss top band

`make replica_loop` at 025b2c3 (the sizes of 0922008): at 1155 uA, just above the ss top code, pgate sits at 0.222 V, and with the set point raised the loop holds the swing down to pgate 0.158 V. pgate is therefore 0.2 V or more at the ss top band, where before this work the bench read 0.175 V as the lowest pgate that still held the swing.

The load overdrive at 400 MHz at tt falls with the smaller current there. pgate is 0.697 V at 220 uA, so the overdrive is about 0.16 V (|Vth| near 0.94 V) against 1.2 times the 0.384 V swing, about 0.46 V.

## Three corners on the new sizes

`signoff sim signoff/skytileclock.toml osc --corner CORNER -j 1` at 0a0fe50 (131 to 194 s a corner under load), against the clean-clone CI run at 2123e8b in brackets:

| Corner | cover_low_mhz | cover_high_mhz | overlap_min_pct | swing_error_pct | supply_sensitivity |
|---|---|---|---|---|---|
| tt_27C_1v80 | 261.0 (280.2) | 1451 (1287) | 24.51 (24.51) | 2.05 (4.29) | 0.338 (0.247) |
| ss_125C_1v71 | 192.5 (208.1) | 1091 (900.7) | 24.05 (24.2) | 2.47 (6.24) | 0.284 (0.218) |
| ff_n40C_1v89 | 356.6 (376.5) | 1906 (1703) | 25.21 (25.23) | 2.64 (3.15) | 0.406 (0.316) |

Every binding row of the osc bench holds. The supply sensitivity's stretch limit of 0.3%/% is now missed at tt as well as at ff (see Supply sensitivity).

The codes for 400 and 800 MHz, and one ring cell's tail current there, at 0922008 (base w=11):

| Corner | 400 MHz | 800 MHz |
|---|---|---|
| tt_27C_1v80 | band 1, fine 40, 220 uA | band 5, fine 178, 500 uA (was about 600) |
| ss_125C_1v71 | band 2, fine 110, 303 uA | band 9, fine 99, 734 uA (was about 880) |
| ff_n40C_1v89 | band 0, fine 31, 169 uA | band 3, fine 91, 367 uA (was about 430) |

## Loop figures

Model bench, `signoff sim signoff/skytileclock.toml model --corner CORNER -j 1` (the ss and ff runs with their own `--out`). Jitter is a model estimate from simulated sensitivities and device noise.

| Corner (commit) | jitter_ps | Delay + lag, N = 16 (ns) | Delay + lag, N = 8 (ns) | bw_n8_mhz, bw_n16_mhz | fine_step_mhz | Lock code, N = 16 | Wall (s) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 (0922008) | 14.70 | 4.20 + 1.33 | 5.18 + 3.84 | 2.01, 1.91 | 0.387 | band 5, fine 169 | 1194 |
| ss_125C_1v71 (0922008) | | 5.62 + 4.02 | 5.57 + 3.95 | 1.89, 1.90 | 0.251 | band 9, fine 98 | 769 |
| ff_n40C_1v89 (0a0fe50) | | 4.96 + 1.50 | 3.02 + 5.00 | 2.06, 1.97 | 0.573 | band 3, fine 114 | 845 |

At 2123e8b the CI run gave 13.30 ps and delay and lag of 5.94, 6.78 and 6.17 ns at tt, ss and ff. The ss figure is now 9.65 ns, under the plan's 10 ns but with little to spare. The lock code at ss carries 734 uA against about 880 uA before, and the ntail pole slows with the current. The model bench was not rerun at tt or ss after the base moved from w=11 to w=10 (0a0fe50), for lack of time. The base sets where band 0 starts and moves every code by about 0.14 band steps, not the current at the lock code, so we expect the jitter to move little, but 14.70 ps is the figure of 0922008 and was not measured on the final sizes.

Replica loop, `make replica_loop` at 025b2c3 (53 s), with the tails above. Phase margin in degrees, one load and two (cells twice as wide):

| Corner | 400 MHz tail | Margin | 800 MHz tail | Margin |
|---|---|---|---|---|
| tt_27C_1v80 | 220 uA | 68.4, 72.3 | 500 uA | 65.8, 69.5 |
| ss_125C_1v71 | 305 uA | 66.7, 70.4 | 735 uA | 71.6, 73.8 |
| ff_n40C_1v89 | 170 uA | 69.9, 73.9 | 365 uA | 63.3, 68.0 |

The least margin is 63.3° at ff, against 63.6° at 836e829. The swing loop's jitter estimate is 6.17 ps against 6.64 ps at 836e829 (the note Swing loop noise table).

Loop bench at tt, `LOOP_JOBS=1 signoff sim signoff/skytileclock.toml loop --corner tt_27C_1v80 -j 1` at c7ad76b (the sizes of 0922008, base w=11): locked, power_mw 10.66 against 12.27 at 2123e8b, model_error_pct 14.5, settle_cycles_to_lock 11. It took 2,370 s with one ngspice process at a time beside one or two other runs of ours.

The 14 mW analog budget leaves 3.3 mW. A ring cell carries 500 uA at 800 MHz at tt, and the ring, replica and ntail diode together 7.4 cell currents, 3.7 mA. If extraction added a quarter to every node and the stage capacitor were not trimmed, these would need about 0.9 mA more, 1.7 mW (estimate from the currents, not a run), which would take the loop to about 12.3 mW. The budget holds up to about 1.9 mA more, half the ring's current again.

## Supply sensitivity

The sensitivity at 800 MHz barely moved. At 400 MHz it rose. Dev runs of the first sizes of this work at tt, band 2, fine 128 and 1.782 and 1.818 V (ideal supply, the osc bench's deck) split the rise at one code:

| Sizes | Frequency (MHz) | Sensitivity (%/%) |
|---|---|---|
| before | 497.4 | 0.218 |
| V-to-I resistors at w=7.5 only | 503.0 | 0.230 |
| 3.8 um plates only | 620.1 | 0.245 |
| 3.8 um plates, w=7.5, base w=9.5 | 551.2 | 0.275 |

The smaller stage capacitor leaves the junction and gate capacitances, which move with the supply, a larger share of each node. The smaller base current then puts 400 MHz at a code with less current, where a fixed error current of the control path counts for more. We did not find a change that undoes this without giving back the range at ss.

## What failed: jitter with 3.8 um plates

The first sizes of this work had 3.8 um plates and a base of w=9.5. They reached 800 MHz in band 12 in the extraction check (top 937.0 MHz), but the model bench at tt (3a89bd9) gave 15.31 ps against the specification's 15 ps, with a fine step of 0.418 MHz at the lock code. The model bench at ss gave 9.21 ns of delay and lag at N = 16 and 9.78 ns at N = 8.

Cause: a smaller stage capacitor raises the frequency gained per microampere, so the control path's current noise, which did not shrink with the current, moves the frequency further. At tt the slope near 800 MHz was 0.963 MHz/uA before, 1.333 with 3.8 um plates and 1.166 with 4.1 um plates (dev runs of band fine 0 and 255 and their tail currents). A fit of jitter squared against the slope squared through the two model runs (13.3 ps at 2123e8b, 15.31 ps) predicted 14.4 ps for 4.1 um plates.

Fix: 4.1 um plates and a base of w=11, which keep 800 MHz below the top of the range in the extraction check with less speed-up. The model gave 14.70 ps on them (0922008).

## What failed: band search at ff

With the base at w=11 the model bench at ff (0922008) stopped in its N = 8 band search: band 0 at the search code, fine 32, ran at 402.3 MHz, above the 400 MHz target. The osc bench's range low (378.4 MHz at fine 0) hid this, because the faster ring also widened band 0 to about 190 MHz at ff. The base is now w=10, which puts band 0 at 356.6 MHz at fine 0 (osc bench at 0a0fe50), and a dev run of the first change to w=9.5 gave 367.3 MHz at fine 32 against 400.2 MHz at w=11.

## Attempts

Dev runs of single codes with the osc bench's deck at ss_125C_1v71, node_cap 300 to 310 fF. f(band, fine) at scale 1.25 is the frequency with every node a quarter heavier.

| Attempt | Plates (um) | V-to-I w (um) | Base w (um) | At scale 1.25 | Band 0, fine 0 at ff (MHz) | Kept |
|---|---|---|---|---|---|---|
| before | 4.75 | 5.73 | 14.2 | | 375.8 | |
| V-to-I alone | 4.75 | 7.5 | 14.2 | f(15, 255) 796.8, f(14, 0) 729.8 | | no, short of 800 MHz |
| C1 | 4.0 | 7.5 | 12.0 | f(13, 0) 796.4 | 408.7 | no, range low at ff |
| C2 | 3.9 | 7.5 | 10.0 | f(13, 0) 799.4, f(12, 0) 760.5 | 371.1 | no |
| C3 | 3.7 | 7.5 | 9.0 | f(12, 0) 784.0 | 362.8 | no, more jitter than C2.5 |
| C2.5 | 3.8 | 7.5 | 9.5 | 800 MHz at band 12, fine 122 (bench) | 366.7 (bench) | no, jitter 15.31 ps |
| D2 | 4.3 | 7.5 | 12.5 | f(14, 0) 789.6, f(15, 255) 863.5 | 393.5 | no, too near 400 MHz at ff |
| D1 | 4.1 | 7.5 | 11.0 | 800 MHz at band 13, fine 151 (bench) | 378.4 (bench), 402.3 at fine 32 (model bench) | no, see below |
| final | 4.1 | 7.5 | 10.0 | 800 MHz at band 13, fine 184 (bench) | 356.6 (bench) | yes |

The V-to-I sweep at ss before the stage capacitor changed (w of xrload and xrdeg, band 15 fine 255): w=5.73 gave 1076 uA with Vsd 0.055 V, w=6.9 gave 1161 uA and 0.088 V, w=7.5 gave 1179 uA and 0.117 V.

## Not done

- No layout exists, so the 25% is an assumption, not an extracted figure.
- The extraction check ran at ss_125C_1v71 alone, and the osc bench at the crossings was not run.
- pgate was not measured in the oscillating ring at the ss top code, only in the replica loop bench.
- The tail unit's headroom in a ring cell was checked at 1120 uA (see the note DCO noise redesign). The ss top code now gives 1150 uA, and that check was not rerun.
