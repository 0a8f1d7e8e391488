# Control path: speed of a fine code step

A 1-LSB fine step now reaches the ring tail current within about 1.4 ns (delay and lag together) at the ss lock code, against 7.8 ns before. Three changes in the control path did it:

- vtoi has no load capacitor on iin. The band DAC's switch gates are fed through about 5 ns of RC instead, which keeps the decoder hazard away from iin (see the note on the band decoder hazard).
- The V-to-I pass devices xmpa and xmpb are pfet_01v8_lvt w=160 l=0.35, the shortest length the kit allows, which lightens d1.
- The switches of fine bits 0 and 1 (steering and dump) are l=0.5.

The step that remains large is the step of bit 0 alone, at about 5.5 ns at ss (see Still open).

## What failed

The model bench at ss on 6ef8c2b (`signoff sim signoff/skytileclock.toml model --corner ss_125C_1v71`, schematic) locked at band 11, fine 215 and gave a DCO step delay of 9.96 ns and a lag of 7.92 ns, so 17.9 ns together. Its current-path decks (tail current of one ring cell, 1-LSB step) gave these figures:

| Step | 63 | 127 | 191 | 207 | 215 | 223 | 239 |
|---|---|---|---|---|---|---|---|
| Delay and lag (ns) | 7.00 | 9.67 | 7.77 | 6.98 | 7.78 | 6.45 | 7.62 |

Every step took about 7 ns, whichever bits moved. The fine DAC itself was not the cause. In a transient of the same deck with the internal nodes saved (215 to 216 at ss, band 11), the DAC current (through vdac) reached 91% of its step 1 ns after the code edge, and the cells' common nodes n0 and n1 settled within 2 ns. The slow part sat after the DAC:

- The 4.9 pF across Rload made a pole on iin. An .ac run from a current at iin to the tail current fell by 3 dB at 25 MHz (ss, band 12, fine 64), and 50 MHz without the capacitor.
- With the capacitor gone, the V-to-I's own loop set that 50 MHz. d1 carries the gates of both pass devices, 0.41 pF each, and is driven by xp1 at 73 uA and 0.87 mS. At the ss lock code the pass devices are in triode (Vds 0.20 V, gds 1.3 mS against gm 2.4 mS), which lowers the gain from d1 to vs to about 0.5.
- The mirror pole on ntail (ten diode units against 44 tail gates) adds about a nanosecond, and the ring's tail units fix it.

## Attempts

All runs are schematic with junction areas and wire estimates. The dev decks are the model bench's current-path decks (`blocks.tail_currents` and `blocks.current_steps`) on the osc bench's ss and tt headers. They can now be rerun with `benches/control_dc.py --code-steps BAND:FINE,...`, and the band steps with `--band-steps`.

| Attempt | Change | Current path at ss (ns) | DCO step at ss (ns) | Kept |
|---|---|---|---|---|
| base (6ef8c2b) | | 7.78 (215) | 17.9 (215) | |
| 1 | no iin capacitor, band gate RC | 2.60 (215) | 12.0 (215) | yes |
| 2 | and pass devices at l=0.35 | 1.78 (215) | | yes |
| 3 | and bit 0 and 1 switches at l=0.5 | 1.40 (167) | 10.1 (167) | yes |
| 4 | and dummy switch pairs | 4.79 (167) | | no |

The DCO step figures are the model bench at ss (attempt 1 on the tree of attempt 1, uncommitted; attempt 3 on 57800bb). The current-path figures for attempts 1 and 3 come from the same runs, and those for attempts 2 and 4 from dev decks. The lock code moved from 215 to 167 with attempt 2, because the tail at a given code rose by about 1.7% (below).

**Attempt 1.** Removing the capacitor alone brought the bit-3 carry at ss (215 to 216) from 7.8 to 2.6 ns, and the carry at 127 to 128 from 9.7 to 4.2 ns (dev decks). Without any other change the decoder hazard on a band step came back, up to 0.94 band step at tt. The gate RC in band_dac removes it (the hazard note has the figures).

**Attempt 2.** With the pass devices at l=0.35, the .ac corner at ss, 215, rose from 50 to 79 MHz, and the current path at 215 fell from 2.60 to 1.78 ns. The control_dc bench at tt (`benches/control_dc.py` on the osc bench's tt header) gave:

| Figure at tt | 6ef8c2b | Attempt 2 |
|---|---|---|
| ntail pole at low, target, high code (MHz) | 28.5, 33.9, 31.3 | 66.4, 117.9, 101.0 |
| Intercept (% of full scale) | 1.01 | 2.55 |
| Control noise at 100 kHz, 1 MHz (per root Hz) | 1.70e-7, 5.29e-8 | 1.68e-7, 5.22e-8 |
| Tail at band 0, fine 0 (uA) | 157.0 | 174.5 |

The same bench on 57800bb gives the attempt 2 figures again at tt, and at ss_125C_1v71 (without noise):

| Figure at ss | 6ef8c2b | 57800bb |
|---|---|---|
| ntail pole at low, target, high code (MHz) | 22.1, 25.8, 26.6 | 55.8, 99.4, 64.5 |
| Intercept (% of full scale) | 0.86 | 2.35 |
| Gain from iin to the tail at the top code | 0.40 | 0.32 |
| Smallest band step (uA) | 26.8 | 28.8 |

The upper bands at ss compress on both trees, because the pass devices run out of headroom at the top code, and the osc bench still reaches 898.9 MHz there.

The shorter pass device sits at a lower Vsg, so d1 rises and xp1 runs at a smaller Vds than xp2. The amplifier's offset grows, and the tail gains about 17 uA at every code at tt. At ff_n40C_1v89 the osc bench's lowest frequency rose from 335.8 to 376.4 MHz, which still meets the 400 MHz limit with less margin. A w=112 l=0.35 pass device (the old W/L) gave about the same offset. The tail at ff band 0, fine 0 was 179.4 uA with it, 182.9 uA at w=160 l=0.35 and 161.6 uA on 6ef8c2b (operating points).

**Attempt 3.** A step of bit 0 alone stayed slow after attempt 2: 6.26 ns at ss (214 to 215) and 4.55 ns at tt (174 to 175), against 1.7 and 0.6 ns for the carries beside them. With l=0.15 switches, n0 sat 29 mV apart in its two states at ss (DIBL of the switch at 0.25 V against 0.76 V of Vds), and the quarter-unit current slewed it for about a nanosecond. A diagnostic run with the dump drains of bits 0 and 1 on an ideal 1.18 V source (the iin level) gave 5.09 ns, and l=0.5 switches gave 5.32 ns (l=1 gave 5.99 ns). We kept l=0.5. At tt the bit-0 steps went from 4.55 to 3.38 ns (174) and from 3.87 to 3.64 ns (176).

**Attempt 4.** A dummy pair beside each switch pair, with the gates crossed (drain on iout with gate fkb, drain on vdd with gate fk, and a common node of their own), was meant to cancel the gate feedthrough onto iout. The bit-0 steps at ss improved (166 to 167 from 5.83 to 4.33 ns with dummies on bits 0 and 1, 4.10 ns on every bit), but the carries slowed (167 to 168 from 1.71 to 4.79 ns, 127 to 128 from 3.06 to 9.70 ns with dummies on every bit). The dummies' common node carries no current, so after each edge it drifts back through subthreshold leakage. Not kept.

## Checks on the kept tree (57800bb)

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| osc: range low, high (MHz) | 280.2, 1283 | 208.2, 898.9 | 376.4, 1697 |
| osc: smallest band overlap (%) | 24.52 | 24.2 | 25.24 |
| osc: swing error (%) | 4.076 | 6.125 | 2.951 |
| osc: supply sensitivity (%/%) | 0.2544 | 0.2261 | 0.3274 |
| osc on 6ef8c2b: range low (MHz), supply sensitivity | 253.8, 0.2551 | 190.4, 0.3048 | 335.8, 0.343 |

Runs: `signoff sim signoff/skytileclock.toml osc --corner C` for each corner, one at a time beside one other run of ours. The supply sensitivity limit (0.3) was already missed at ss and ff on 6ef8c2b, and our changes lower it at both. The model bench figures at the three corners are in the note on the delay from fine code to ring frequency.

## Still open

A step of bit 0 alone still takes 5.5 to 5.8 ns in the current path at ss (166 to 167 and 168 to 169 on 57800bb, dev decks), and 3.4 to 3.6 ns at tt. The cause is the gate feedthrough of the steering switch onto iin. A rising gate pushes about 0.25 fC into iin (0.12 uA of DAC step at tt times 2.1 ns of mean delay in the DAC current), which opposes a one-LSB step. Steps in which more switches fall than rise get the opposite sign and look early, which is why the carries are fast. The figure that the model bench reports therefore depends on whether the lock code's step is a carry. Ways left open are a lower gate swing for the small bits, driven from a rail near 1 V, or a current divider that lets bits 0 and 1 steer a whole unit.
