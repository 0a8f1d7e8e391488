# Control path

The control path turns the band code b[3:0] and the fine code f[7:0] into the tail current of the ring. bias_ref sets a unit current on nbias. band_dac and fine_dac copy it into current sinks that pull their summed current out of iin. vtoi turns that current into a voltage on a resistor, forces the same voltage across a matched resistor, and mirrors the resulting current onto ntail with a copy of the ring's tail unit.

## Design

**Bias.** A constant-gm core (K = 4, 20 uA a branch at tt) sets the unit. Its diode device xm1 (nfet_01v8 w=2 l=1) is the nbias reference, and nbias is xm1's gate through a 500 kΩ, 10 pF filter (corner near 30 kHz). A weak pull-up and two small NMOS devices start the core from the zero-current state and turn off once it runs. A copy of the unit current through Rsw (res_high_po, about 20 kΩ) sets vref = VDD - Iref·Rsw, and vref leaves through a 100 kΩ, 3.6 pF filter returned to vdd. The core and the swing reference draw 0.11 mW at tt.

**Band DAC.** A fixed base source and 15 unit cells (`band_cell`) sink current from iout. Every source is two parallel stacks of two nfet_01v8 l=2 devices, the bias core's own device, which keeps the reference's W/L and corner behaviour. A cell's output switch (nfet_01v8 w=1 l=0.15) is saturated when on and acts as a cascode. While the cell's line is low a dump switch of the same size takes its current to vdd, so the source never stops and its channel charge stays off nbias (note "Band DAC: steering instead of switching"). The binary-to-thermometer decoder is 15 sky130_fd_sc_hd cells (or2, and2, a21o, buf_1) on the block's own supply, and each of its outputs reaches its cell through about 5 ns of RC against the decoder's hazards (see the control-decoder-glitch note). Both switches are driven from that filtered gate, the dump switch at about 1.0 V and the output switch at about 0.7 V, so both are on together while a cell changes.

**Fine DAC.** A copy of a band cell feeds a 4 to 1 pfet_01v8_lvt mirror into a local diode of 12 unit devices (nfet_01v8 w=1 l=4), filtered by 500 kΩ and 3.6 pF. The eight binary cells are built from the same unit: bits 2 to 7 are 1 to 32 units in parallel, and bits 1 and 0 are stacks of 2 and 4 units in series. Full scale is about 1.35 band steps at every corner, because the reference is a band cell.

**V-to-I.** Rload and Rdeg are equal res_high_po resistors (w=5.73 l=13, about 790 Ω at tt) from vdd to iin and to vs. A common-gate pfet_01v8_lvt pair, each side biased by a degenerated 100 uA sink, compares vs with iin and drives the gate of the pass device xmp. The loop holds vs at iin, so the current in xmp equals the DAC current, with no threshold term. The two 100 uA bias currents flow through matched resistors and cancel. xmp feeds the ntail diode, which is five nfet_01v8 w=3 l=0.3, the ring's tail unit. iin carries no filter capacitor, so a fine code step reaches the tail within a few nanoseconds (see the control-code-step note).

Both DACs sink current from iin. Vctrl (the iin node) sits 0.13 V below VDD at band 0 and 0.50 V below at the top code at tt, counting the 100 uA of the amplifier.

## Ports

| Block | Port | Direction | Level at tt |
|---|---|---|---|
| bias_ref | nbias | out | 0.873 V, gate of the w=2 l=1 unit at 20.2 uA, 500 kΩ source impedance |
| bias_ref | vref | out | VDD - 0.398 V, 100 kΩ source impedance |
| band_dac | b3 b2 b1 b0 | in | CMOS from sky130_fd_sc_hd__buf_2 |
| band_dac, fine_dac | nbias | in | gates only |
| band_dac, fine_dac | iout | out | current sink into iin |
| fine_dac | f7 ... f0 | in | CMOS from sky130_fd_sc_hd__buf_2 |
| vtoi | iin | in | Vctrl, 1.30 to 1.67 V |
| vtoi | ntail | out | diode voltage, 0.75 to 0.95 V |

## Key sizes

| Device | Size | Reason |
|---|---|---|
| bias_ref xm1 | 2 × 2 stack of nfet_01v8 w=4 l=2 | nbias unit, 20 uA, the band DAC's own device |
| bias_ref xm2 | four copies of the xm1 stack | K = 4 |
| bias_ref xrs | res_high_po w=1.41 l=25.5 | 20 uA at tt |
| bias_ref xpa, xpb | pfet_01v8_lvt w=32 l=8 | headroom at ss cold, area against flicker |
| bias_ref xrf, xcf | res_high_po 125 kOhm, 16 cap_mim_m3_1 (40 pF) | 5 us, the first build's time constant |
| bias_ref xrsw | res_high_po w=0.69 l=39.5 | 0.40 V swing at tt |
| band_dac base | 2 × 2 nfet_01v8 w=10 l=2 | 2.5 units, so band 0 at the search code stays under 400 MHz at ff |
| band_cell source | 2 × 2 nfet_01v8 w=6.06 l=2 | 1.4 units, the band step |
| fine_dac unit | nfet_01v8 w=1 l=4 | LSB 0.32 uA a ring cell (a quarter unit) |
| fine_dac bit 0 and 1 switches | nfet_01v8 w=0.42 l=0.5 | less DIBL on the small cells' common node |
| band_cell gate filter | res_high_po w=0.35 l=55, cap_mim_m3_1 7 x 7 um | about 5 ns against decoder hazards |
| band_cell switches | nfet_01v8 w=1 l=0.15, output and dump | the source's drain sits at the same level in either state |
| band_cell drivers | inverter with pfet w=1.68, nfet w=0.42 l=1; buffer whose first stage has pfet w=0.42 l=0.5, nfet w=0.84 | thresholds near 1.0 and 0.7 V, so the switches overlap |
| fine_dac xrl, xcl | res_high_po 500 kOhm, 7.2 pF | local filter, against xrl's own noise |
| vtoi xrload | res_high_po w=5.73 l=13 | 0.50 V at the top code at tt |
| vtoi xrdeg0, xrdeg1 | two copies of xrload | the diode carries twice the DAC current |
| vtoi xp1, xp2a, xp2b | pfet_01v8_lvt w=160 l=0.5 | gm divides the pair's and the sinks' noise |
| vtoi sinks | 100 uA and 200 uA on 0.3 V of res_high_po | |
| vtoi xmpa, xmpb | pfet_01v8_lvt w=160 l=0.35 each | headroom at the top code, light load on d1 |
| vtoi xmt0 to xmt9 | 10 tail units | the ring cell's tail, copied 1:1 |

These are the sizes of the noise redesign (see the note DCO noise redesign). The results and band table below are the first build's, in which one ring cell's tail was half the current it is now.

## Results

Runs: control_dc bench (benches/control_dc.py), schematic with junction areas and wire estimates, one ring tail unit as the measured load with its drain at 0.9 V and 19 more tail gates on ntail, codes driven through sky130_fd_sc_hd__buf_2. The DC sweep covers every band at fine 0 and 255 and every fine code in band 6. The ntail pole is the -3 dB frequency of an .ac run from a current injected at iin to the tail current. Power is taken at the code nearest 278 uA in band 6, which is the 800 MHz current in the ring tuning at tt. At the other corners that code is only a reference point.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 |
|---|---|---|---|---|---|
| Tail at band 0, fine 0 (uA) | 78.3 | 81.2 | 78.3 | 51.2 | 139.4 |
| Tail at band 15, fine 255 (uA) | 528.5 | 524.8 | 534.1 | 342.5 | 757.3 |
| Mean band step (uA) | 27.57 | 27.42 | 27.88 | 17.85 | 40.27 |
| Smallest band step (uA) | 27.34 | 26.37 | 27.72 | 17.75 | 16.98 |
| Mean fine step, band 6 (uA) | 0.1456 | 0.1450 | 0.1485 | 0.0931 | 0.2316 |
| Smallest fine step (uA) | 0.128 | 0.126 | 0.133 | 0.085 | 0.197 |
| Largest fine step (uA) | 0.198 | 0.208 | 0.192 | 0.136 | 0.316 |
| Fine span (band steps) | 1.347 | 1.348 | 1.358 | 1.329 | 1.466 |
| Smallest band overlap (%) | 25.7 | 25.3 | 26.3 | 24.7 | 25.0 |
| Band sweep monotonic | 1 | 1 | 1 | 1 | 1 |
| Fine sweep monotonic | 1 | 1 | 1 | 1 | 1 |
| Tail over DAC current, bands 0 to 7 | 0.982 | 0.978 | 0.983 | 0.986 | 0.940 |
| Zero-code intercept (% of full scale) | 1.63 | 1.65 | 1.79 | 1.51 | 3.64 |
| Intercept of a fit over every code (%) | 1.83 | 2.09 | 1.96 | 1.67 | 6.48 |
| ntail pole, band 0 fine 0 (MHz) | 38.0 | 28.3 | 51.6 | 30.6 | 46.5 |
| ntail pole, 278 uA code (MHz) | 39.0 | 29.0 | 53.0 | 31.4 | 49.2 |
| ntail pole, top code (MHz) | 39.1 | 27.4 | 53.1 | 31.6 | 79.8 |
| Small-signal gain iin to tail, top code | 0.97 | 0.76 | 0.97 | 0.98 | 0.17 |
| VDD - vref (V) | 0.399 | 0.482 | 0.339 | 0.273 | 0.598 |
| nbias (V) | 0.873 | 0.896 | 0.858 | 0.848 | 0.951 |
| bias_ref power (mW) | 0.112 | 0.109 | 0.119 | 0.067 | 0.175 |
| DACs and vtoi power at the 278 uA code (mW) | 1.41 | 1.27 | 1.57 | 0.93 | 1.79 |

The band table gives the tail current of one ring tail unit in uA, at fine 0 and at fine 255.

| Band | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 |
|---|---|---|---|---|---|
| 0 | 78.3 / 115.5 | 81.2 / 118.1 | 78.3 / 116.3 | 51.2 / 75.0 | 139.4 / 194.3 |
| 1 | 106.0 / 143.3 | 108.7 / 145.8 | 106.3 / 144.3 | 69.1 / 92.9 | 180.1 / 236.9 |
| 2 | 133.7 / 171.0 | 136.4 / 173.5 | 134.3 / 172.3 | 87.0 / 110.8 | 222.4 / 280.3 |
| 3 | 161.4 / 198.7 | 164.1 / 201.2 | 162.3 / 200.3 | 105.0 / 128.7 | 265.5 / 324.0 |
| 4 | 189.1 / 226.3 | 191.8 / 228.8 | 190.3 / 228.2 | 122.9 / 146.6 | 309.2 / 368.0 |
| 5 | 216.8 / 253.9 | 219.4 / 256.5 | 218.2 / 256.1 | 140.8 / 164.5 | 353.1 / 412.1 |
| 6 | 244.4 / 281.6 | 247.1 / 284.1 | 246.2 / 284.0 | 158.6 / 182.4 | 397.1 / 456.2 |
| 7 | 272.0 / 309.1 | 274.7 / 311.6 | 274.1 / 311.9 | 176.5 / 200.2 | 441.2 / 500.2 |
| 8 | 299.6 / 336.7 | 302.3 / 339.1 | 302.0 / 339.8 | 194.3 / 218.0 | 485.3 / 544.1 |
| 9 | 327.2 / 364.2 | 329.8 / 366.6 | 329.8 / 367.6 | 212.2 / 235.9 | 529.3 / 587.7 |
| 10 | 354.7 / 391.7 | 357.3 / 394.0 | 357.7 / 395.4 | 230.0 / 253.7 | 573.0 / 630.8 |
| 11 | 382.2 / 419.1 | 384.7 / 421.3 | 385.5 / 423.2 | 247.8 / 271.5 | 616.2 / 672.5 |
| 12 | 409.6 / 446.5 | 412.0 / 448.4 | 413.3 / 450.9 | 265.6 / 289.2 | 658.6 / 709.3 |
| 13 | 437.1 / 473.9 | 439.2 / 475.2 | 441.0 / 478.7 | 283.4 / 307.0 | 698.0 / 733.3 |
| 14 | 464.4 / 501.2 | 466.2 / 501.2 | 468.8 / 506.4 | 301.2 / 324.7 | 726.6 / 747.8 |
| 15 | 491.8 / 528.5 | 492.5 / 524.8 | 496.5 / 534.1 | 318.9 / 342.5 | 743.6 / 757.3 |

The sign-off corners (tt, ss_125C_1v71, ff_n40C_1v89) and ss_n40C_1v71 meet the block's limits on intercept, ntail pole, monotonicity, overlap and power. The path misses its share of the jitter budget (see the control-noise note). At ff_125C_1v71 the top four bands compress (see the control-vtoi-headroom note) and the small-signal gain at the top code falls to 0.17. The intercept there is 3.6% from the lower bands and 6.5% from a straight line over every code.

## Notes for the ring and the integration

- The constant-gm unit moves with temperature and process. Relative to tt the tail currents are 0.65 times at ss_n40C_1v71 and 1.4 to 1.8 times at ff_125C_1v71. VDD - vref follows the same unit: 0.27 V at ss_n40C_1v71, 0.34 V at ff_n40C_1v89, 0.40 V at tt, 0.48 V at ss_125C_1v71 and 0.60 V at ff_125C_1v71. The ring's frequency then depends on the current over the swing, which a tuning table taken at a fixed 0.40 V swing does not show.
- The 800 MHz code at tt is band 6, fine 231 (278 uA). The DACs and vtoi draw 1.41 mW there and bias_ref 0.11 mW, against 2.0 mW and 0.3 mW.
- nbias has a 500 kΩ source impedance and settles with a 5 us time constant after power-up. Only gates may load it.
- The ntail load in the bench is the ring's and replica's tail gates and 30 fF. Without the capacitor that iin once carried, the ntail pole is 66 to 118 MHz over the codes at tt and 56 to 99 MHz at ss_125C_1v71 (control_dc bench on 57800bb, see the control-code-step note).
- The ntail diode sits at 0.75 V (band 0) to 0.95 V (top code) at tt. A ring tail whose drain is below that carries less current than the diode.
- The fractional tail-current noise of the path is given in the control-noise note. From 1 MHz up it is dominated by the ntail diode.

## Not run

- No mismatch run. The fine DAC's steps at a major carry and the intercept are nominal figures only.
- No supply step or supply sensitivity run of the path.
- `.noise` was run at tt only.
- The decoder hazard transient was run at tt only.
