# DCO noise redesign

The first build's jitter estimate was 42.5 ps against the specification's 15 ps (model bench at tt, f9e4640). The noise tables (see the note Noise tables) put 34.3 ps of it on the ntail diode, 17.9 ps on the bias core, 9.9 ps on the V-to-I, 8.3 ps on the DACs and 15.0 ps on the ring, whose own tails gave 13.0 ps. This note covers the redesign of the tails, the control path and the ring. Every figure is from the schematic with junction areas and wire estimates, and every jitter figure is a model estimate.

## Tail unit

Every tail current of the oscillator is now built from one subcircuit, `tail_unit` (`analog/tail_unit.sp`): an nfet_01v8 of w=20 l=1 with a res_high_po of w=1.41 l=6.7 (about 1.6 kOhm) in its source. Each unit takes the place of one first-build tail device (w=3 l=0.3) at 22 times its gate area. A ring cell holds ten units, the replica 24 (four in this note's runs) and the ntail diode ten.

| Place | Units | Current at 800 MHz, tt |
|---|---|---|
| ring cell tail | 10 | about 600 uA |
| replica tail | 4 in this note's runs, now 24 | about 240 uA, now about 1.44 mA |
| ntail diode | 10 | about 600 uA |

The diode copies a ring cell 1:1, at twice the first build's diode area and current, so its share of the noise power is half that of a diode of one first-build cell. The V-to-I gives the diode twice the DAC current, so the DACs were left at their first-build currents (see the V-to-I below).

The resistor is sized at the slow, hot top band. At ss_125C_1v71 with res high, a ring cell at 1120 uA (above the control path's top code of 1060 uA there) keeps its tail node at 0.61 V or more over the cycle, the unit's source sits at 0.24 V and its Vdsat is about 0.24 V, so the device keeps 0.38 V against the 0.29 V that Vdsat + 50 mV asks (ring testbench with an ideal ntail source, `/work/runs/dco/dev`, cap 4.75 um plates). At tt and 800 MHz the resistor drops about 0.1 V, and gm·R is about 1.1.

A larger resistor would cut the device's noise further, but the drop adds to the diode's Vgs on ntail. At the ss top code ntail reaches 1.05 V while the V-to-I's output node vs sits at 1.125 V, so the pass device is already out of saturation there and the path's small-signal gain at the top code falls to 0.3. The tail current still rises to 1060 uA, and the bands from 12 up compress (band 15 spans 1045 to 1061 uA). 800 MHz at ss needs about 880 uA (band 11), below the compression.

The note Ring headroom for extraction has since widened xrload and xrdeg to w=7.5, which puts vs 0.112 V higher at the ss top code and removes the compression, and cut the stage capacitor to two 4.1 um plates, so 800 MHz at tt now falls near 500 uA a cell. The ss top code now gives 1150 uA, a little above the 1120 uA at which the tail unit's headroom above was checked, and that check has not been rerun.

## Ring

Every width of the delay cell is twice the first build's (eight pair fingers and six load fingers a side, ten tail units), with two 4.75 um stage capacitor plates, so 800 MHz falls near 600 uA a cell at tt. The replica kept the first build's size and four tail units in this note's runs. It is now six such replicas in parallel, 24 units, for the swing loop's noise (see the note Swing loop noise). With the degenerated tails the replica no longer carries the extra current that the short tail gave it through its higher drain voltage, and the ring's swing came out 5 to 18% high with identical loads. A 3.6 um replica load gave -17 to -9%, so the swing moves about 2.5 times the replica's width change.

With 3.85 um replica loads and the first build's 5 kOhm a side, the osc bench at ss_125C_1v71 read the swing 12.2% low at 400 MHz (0.417 V against 0.475 V) and 2.1% low at 800 MHz, a miss of the swing row. The triode loads sag at the bottom of the range, and the degenerated tails no longer offset that. The load resistors are now 3.5 kOhm a side, which carries more of the load current at the low end, and the replica's loads are 3.9 um with 7.2 kOhm. On the ring testbench this moved the swing at ss from -9.9 and +0.2% (390 and 880 uA) to -4.2 and +3.1%, and at tt from -7.5 and -3.0% (260 and 600 uA) to -0.8 and 0.0%. The resistor must stay above the load resistance at 400 MHz at every corner and crossing (about 2.5 kOhm at ff_125C_1v71, where the swing is 0.6 V), so it was not taken lower.

pgate is 0.35 V at 880 uA at ss_125C_1v71 on the ring testbench, and 0.21 V at 1120 uA with the 5 kOhm resistors (the 3.5 kOhm resistors raise it, but the top code was not rerun).

The load overdrive at 400 MHz is about 0.2 V at tt (pgate 0.65 V at 260 uA, |Vth| of pfet_01v8 near 0.94 V), half the 1.2 times the swing that the plan asks. The load conductance at the ss top band is about 3.4 times that at 400 MHz at tt (current over swing), and with pgate held at 0.2 V there the overdrive at the top is at most about 0.6 V, which leaves about 0.18 V at 400 MHz for a triode load. A low-threshold load would give about 0.29 V by the same count. Both miss the rule, and the parallel resistor makes the ratio worse, so this rule is written down as missed.

## Control path

- Bias core: xm1, xm2 and the swing reference's copy are stacks of two by two nfet_01v8 w=4 l=2, the band DAC's own device, so the DAC ratios hold at 16 times the first build's gate area. The pfet mirror is w=32 l=8. nbias is filtered by 125 kOhm and 40 pF, the first build's time constant, because the sequencer's bias wait leaves no room for a slower one.
- Band DAC: every source device is w=14.2 or 6.06 and l=2, four times the area at the same W/L. The fine DAC's band-cell copy follows. The fine DAC's local filter is 500 kOhm with 7.2 pF.
- V-to-I: xrdeg is two copies of xrload in parallel, and the xrdeg side of the amplifier carries 200 uA through two copies of xp1, so the bias currents still cancel and the diode carries twice the DAC current. The pair devices are pfet_01v8_lvt w=160 l=0.5, nearer weak inversion, because the pair's gm divides both its own noise and that of the sinks. The sinks are degenerated by 0.3 V.

## Attempts

Model bench at tt (`signoff sim signoff/skytileclock.toml model --corner tt_27C_1v80`), split by `benches/noise_tables.py` on the same run's parameters. Jitter in ps rms, model estimate.

| Run | Change | jitter_ps | Ring | Diode | Bias | V-to-I | DACs | Path at 100 kHz / 1 MHz |
|---|---|---|---|---|---|---|---|---|
| first build, f9e4640 | | 42.5 | 15.0 | 34.3 | 17.9 | 9.9 | 8.3 | 6.7e-7 / 1.9e-7 |
| attempt 1 | tail units, K = 2 ring, diode of ten units, bias core at 4 times its area, 20 pF on nbias | 15.6 | 4.3 | 4.0 | 8.2 | 8.0 | 7.7 | 2.8e-7 / 6.7e-8 |
| attempt 2 | bias core and band DAC at 16 times, 40 pF on nbias, stage capacitor and replica loads for 800 MHz at 600 uA | 14.0 | 6.0 | 3.9 | 4.8 | 7.7 | 6.0 | 1.8e-7 / 5.9e-8 |
| attempt 3 | fine DAC filter 14.4 pF, V-to-I sinks at 0.3 V | 13.9 | 6.5 | 4.0 | 4.8 | 7.2 | 5.5 | 1.6e-7 / 5.6e-8 |
| attempt 4 | V-to-I pair at w=160 l=0.5, fine DAC filter 7.2 pF | 13.5 | | | | | | 1.8e-7 / 5.3e-8 (control_dc) |
| 268f898 | ring load resistors 3.5 kOhm, replica loads 3.9 um | 13.1 | 4.8 | 4.0 | 5.2 | 5.7 | 5.3 | 1.7e-7 / 4.9e-8 |
| line | | 10.4 | 7.5 | 3 | 3 | 2 | 2 | 1e-7 / 3e-8 |

The runs of attempts 1 to 4 were made on uncommitted trees, whose netlists are kept as `cells.spice` in `/work/runs/dco/a1` to `a4`. Attempt 4's split was not run, and its path densities are from the control_dc bench at tt on its netlists. Attempt 3's fine DAC filter raised bias_settle_us from 46.6 to 55.9 us at tt, so it was halved again. The other figures of the model bench moved little: bw_n16_mhz 1.87 on the first build, 1.71 to 1.96 over the attempts, peaking at most 0.85 dB.

The fine step at the lock code is 0.31 MHz per LSB on 268f898 (0.32 on the first build). Attempt 1 read 0.36 MHz, because the stacked bias devices raised the unit current by 14%. The stage capacitor and the bias resistor were set in attempt 2 to bring the band plan back.

## Lines still missed

After the attempts above, on 268f898 at tt (model estimate):

| Line | Best figure | Limit |
|---|---|---|
| total jitter | 13.1 ps | 10.4 ps (specification 15 ps, met) |
| ntail diode | 4.0 ps | 3 ps |
| bias core | 4.8 ps (attempt 2) | 3 ps |
| V-to-I | 5.7 ps | 2 ps |
| DACs | 5.3 ps | 2 ps |
| whole path at 1 MHz | 4.9e-8 per root Hz | 3e-8 |
| whole path at 100 kHz | 1.6e-7 per root Hz (attempt 3) | 1e-7 |
| load overdrive at 400 MHz | about 0.2 V | 1.2 times the swing |

The ring's line (7.5 ps) is met at 4.8 ps, and its figure of merit is -150.6 dB against the -147 dB asked.

What holds each one:

- Diode. Its devices and its resistors give about equal parts at 1 MHz. A larger resistor or a longer device both raise ntail, and ntail already takes the V-to-I's pass device out of saturation at the ss top code. A longer or wider device also loads ntail, whose pole is 22 MHz at the ss low code (attempt 3, control_dc bench).
- Bias core. Below 100 kHz the xm1 stack's flicker and the nbias filter resistor's thermal noise lead. The filter's noise above its corner falls only as 1/sqrt(C) at a fixed time constant, and the time constant is held by the sequencer's bias wait. The filtered band mirror with a logic bypass was not built. The tables show that it would remove the bias core's and the band DAC's share above its corner, which is most of the 100 kHz figure.
- V-to-I. Its resistors' thermal noise alone is 1.6e-8 at 1 MHz (xrload and the two xrdeg). It falls as 1/sqrt(V·I), and a larger drop at the 800 MHz code takes headroom from the ss top code, where there is none left.
- DACs. Flicker of the band DAC's base and cells at l=2. A longer device would break the match with the bias core's stack or take its area up again by four.
- Load overdrive. See the ring section above.

## Bias power-up and the ntail pole

bias_settle_us at tt was 41.0 on the first build, 40.0, 46.6, 55.9 and 46.6 over attempts 1 to 4, and 46.8 on 268f898. The sequencer's bias wait is 4096 reference cycles (81.9 us), so the 1% settling time must stay under about 75 us (4.6 time constants within a fifth of the wait per time constant) at every corner. At ss_125C_1v71 the first build settled in 50.6 us.

The ntail pole (control_dc bench, .ac from iin to a ring cell's tail) on attempt 3's netlists: 28.7, 34.2 and 29.7 MHz at the low, 800 MHz and top codes at tt, and 22.3, 25.9 and 25.0 MHz at ss_125C_1v71. The V-to-I pair and filter changes after attempt 3 do not load ntail.


## Closed loop on 268f898

`signoff sim signoff/skytileclock.toml loop --corner X`, three corners run at once (three ngspice processes of ours, the machine shared with other runs at a load near 10 on 8 cores).

| Corner | locked | power_mw | model_error_pct | Wall |
|---|---|---|---|---|
| tt_27C_1v80 | 1 | 9.38 | 12.9 | 1602 s |
| ss_125C_1v71 | 1 | 11.71 | 17.9 | 1553 s |
| ff_n40C_1v89 | 1 | 8.60 | 52.5 (misses 20) | 1765 s |

The analog power at tt is 9.4 mW against the 14 mW budget (6.3 mW on the first build). model_error_pct at ff was 43.5% in the CI run at a1292b4 and is 52.5% here, so the ff miss is not new. Its cause was not looked into in this work.

## Jitter by source with the mended fine DAC

`signoff sim signoff/skytileclock.toml model --corner tt_27C_1v80 -j 1` on ad0c30d (ISF on the whole DCO) and on fc53879 (ISF on the ring alone with its bias held), schematic. The shares are the linear loop's, one source at a time, and every figure is an estimate from simulated sensitivities and device noise.

| Source | ad0c30d | fc53879 |
|---|---|---|
| ring | 4.70 ps | 4.78 ps |
| control path | 8.72 ps | 8.72 ps |
| swing loop | 5.88 ps | 5.88 ps |
| TDC quantisation | 3.39 ps | 3.39 ps |
| sigma-delta | 1.87 ps | 1.87 ps |
| reference | 0.33 ps | 0.33 ps |
| linear sum | 12.16 ps | 12.19 ps |
| bit-exact loop (`jitter_ps`, row at most 15 ps) | 13.34 ps | 13.36 ps |

## Not run

- The model bench at ss and ff, so bias_settle_us at the slow corner is not known for this design (46.8 us at tt).
- `make crossings` on 268f898. It was started and stopped for lack of time, so the crossings note holds the first build's figures only.
- The buffer bench at ss and ff, and the control_dc bench on the final netlists (the ntail poles above are attempt 3's).
- pgate at the ss top code with the 3.5 kOhm load resistors.
