# TDC design

The TDC compares the reference edge (start) with the divider edge (stop). The start edge runs down a 32-tap pseudo-differential inverter chain, and 32 TSPC samplers take the chain on the stop edge after a centring delay of about 16 taps. At lock the two edges coincide at the ports and the code sits at 16. In calibration mode a one-shot launches a single ckp edge into the idle chain and the chain is sampled on that ckp edge or on the next ckn edge, so the two codes differ by half a DCO period.

## Ports

| Port | Direction | Function |
|---|---|---|
| start | in | 50 MHz reference, from a sky130_fd_sc_hd__clkbuf_4 |
| stop | in | divider output, CMOS |
| cal1 | in | calibration mode, static for a reference period |
| cal0 | in | in calibration, 0 samples on the launch ckp edge, 1 on the next ckn rising edge |
| ckp, ckn | in | CMOS outputs of the two output buffers, opposite phases of the ring |
| q31 ... q0 | out | thermometer word, each loaded by a sky130_fd_sc_hd__buf_2 input |
| vdd, vss | supply | |

## Output convention

q[k] is 1 when the start rising edge has passed tap k at the sampling instant. The count c is the number of ones, and the phase error in taps is c - 16. A code above 16 means the reference edge came before the divider edge, so the divider is late and the DCO is slow. Outside the range the word saturates at all zeros (divider early by more than about 16 taps) or all ones (divider late by more than about 16 taps).

The chain inverts at every stage, but each sampler reads the rail that rises when the edge passes (see the note on sampler polarity), so no output is inverted and every q[k] has the same sense.

## Circuit

- Start select. A sky130_fd_sc_hd__mux2_1 passes start, or the calibration launch when cal1 = 1.
- Rail split. A split inverter and an always-on pass gate of matched delay make the two rails, and four cross-coupled lead stages let the rail skew decay before tap 0.
- Taps. Each stage is two inverters (nfet 2.0 um, pfet 4.5 um) with a pair of coupling inverters (0.42/0.84 um) between the rails. An end stage gives tap 31 the same load.
- Centring delay. The stop edge passes 20 inverters (nfet 1.8 um, pfet 4.0 um) that copy a tap with its load (sampler input, coupling input, wire), then a mux2_1 that selects the calibration sample clock when cal1 = 1, and a two-stage driver (2.0/4.5 um, then 4.0/8.6 um) onto the sampler clock.
- Samplers. Positive-edge TSPC, nine transistors, with an output inverter that drives q. The data pfet is 0.42 um to keep the tap load small. The evaluate nfets are 0.84 um so that the second stage commits quickly after the clock edge.
- Calibration. ckp and ckn are gated by cal1 in sky130_fd_sc_hd__and2_1 cells, so the one-shot draws no clock power in normal mode. Two flops on ckp turn the start edge into a window one ckp period long. A clock gate (sky130_fd_sc_hd__dlclkp_1) passes one ckp pulse, which sets a latch that holds the chain input high until the window flop sees start fall. A second clock gate gives the ckp sample, and a third, on ckn, gives the following ckn sample. Its enable is the window held in a latch that is transparent while ckp is low, so the enable is stable when ckn rises. The two samples merge in a NOR whose pull-up is two series stacks in opposite order, so both inputs see the same delay, and then pass ten tap copies that place the ckp code a few taps above zero.

Every MOS is sized in the netlist, with junction areas and a wire estimate of 1 to 3 fF on each routed node and 30 fF on the sampler clock spine.

## Timing

- The sampler clock follows the stop port by 987 ps at tt and 1280 ps at ss_125C_1v71 (centring delay, mux and driver).
- q settles 1.2 to 1.4 ns after the stop edge at tt and within 3.5 ns at ss_125C_1v71, then holds until the next stop edge, 20 ns later. The logic captures q on the falling edge of ref, 10 ns after the stop edge. A stop edge that lands on a tap edge can break this (see the note on sampler metastability).
- The chain returns to idle after the start falling edge and is ready for the next reference edge. In calibration the launch latch clears on the first ckp edge after start falls.
- cal1 and cal0 may change on the falling edge of ref. The first period after a change of cal1 must be discarded, because the one-shot flops start from the state they held.
- The TSPC output stage holds its level dynamically while the clock is low. The timing run checks that no output crosses half supply twice within a period.

## Results

Schematic simulation with `benches/tdc.py` (pseudo-differential chain, wire estimates, q loaded by buf_2 inputs, start and stop through sky130_fd_sc_hd__clkbuf_4, ckp and ckn through sky130_fd_sc_hd__clkbuf_2). Offsets are stop minus start at the ports.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| tap delay from the code slope (ps) | 35.5 (a) | 47.1 | 27.0 (d) |
| code at -30 / -15 / 0 / +15 / +30 ps | 15 / 16 / 16 / 16 / 17 | 15 / - / 16 / - / 17 | 15 / - / 16 / - / 17 |
| zero offset within bin 16 | about 0.5 (b) | not resolved | not resolved |
| first and last transition (ps) | -544 and +556 (b) | -725 and +725 | not run |
| code at -700 / +700 ps | 0 / 32 | 1 / 31 (0 / 32 at -750 / +750) | not run |
| DNL, smallest and largest bin (taps) | -0.65 and +0.41 (a, c) | not resolved | not resolved |
| bubbles in the sweep words | 0 | 0 | not run |
| calibration codes, ckp / ckn | 3 / 20 | 3 / 16 | 3 / 24 |
| ckn minus ckp (taps) | 17 | 13 | 21 |
| 625 ps over the tap delay (taps) | 17.6 | 13.3 | 22.3 to 23.1 (d) |
| calibration codes at 45% duty | not run | not run | not run |
| power with ckp and ckn at 800 MHz (mW) | 0.371 | 0.344 | 0.399 |
| stop port to sampler clock (ps) | 987 | 1280 | 787 |
| latest q settling after stop (ns) | 1.40 | 3.49 | 0.99 |

(a) From the sweep before the centring change, which used the same chain and samplers. The sweep used 25 ps steps and one bisection pass, so each transition is known to 12.5 ps and each DNL figure to about ±0.35 taps.
(b) Transitions of that sweep moved by the 25 ps that the centring change added to the stop path, as measured in the timing run.
(c) The smallest bin is bin 0, where the rail skew left by the split has not fully decayed.
(d) From a bench of the bare pseudo-differential chain with sampler and wire loads, not from the code slope. The ff offset sweep was stopped for lack of time.

The ss sweep used 50 ps steps without bisection, which is enough for the slope, the code at zero offset and saturation, but not for DNL. The same chain bench gave 34.4 ps at tt and 44.4 ps at ss, so it reads about 1 ps (tt) to 3 ps (ss) below the code slope. The ss run had to extend the sweep to ±750 ps before the word saturated, because 32 taps of 47 ps span more than 1.4 ns.

The crossings (ss_n40C_1v71, ff_125C_1v71) were not run.

## Known limits

- The tap delay at tt is 35.5 ps, above the 35 ps limit (see the note on tap delay).
- A stop edge within a few picoseconds of a tap edge can leave one output slow or between the logic levels for up to 10 ns, because the TSPC sampler does not regenerate. The sweeps met this twice at tt and twice at ss (see the note on sampler metastability).
- At ff the calibration difference is 21 taps against 22.3 to 23.1 taps expected from the chain bench, outside the ±1 tap aim. The ff tap delay from the code slope is still to be measured, so the size of this error is an estimate.
- DNL is resolved only at tt and only to about ±0.35 taps.
- The sampler clock spine is one lumped capacitor, so the skew along 32 samplers is not modelled.
- The calibration difference was simulated only with ckp and ckn at 50% duty. The 45% duty run, a change of cal1 within a run, and any calibration run at the crossings were not simulated.
