# Replica-biased ring

The oscillator is a four-stage differential ring of low-swing cells. Each cell steers its tail current between two triode loads whose gates share one node, pgate. A replica cell carries a fixed share of the same tail current with all of it on one side, and an amplifier moves pgate until the replica's low output sits at vref. The swing is then held at VDD - Vref (0.40 V), and the stage delay follows the tail current alone, so the frequency is close to linear in the current code.

All figures in this note are from schematic simulation with junction areas and estimated wire loads. The sizes below are those of the noise redesign (see the note DCO noise redesign), which doubled every width of the cell and built its tail from degenerated units. The tuning, replica-loop, power and mismatch tables further down were taken on the first build, whose cell was half as wide with five short tail devices. The dev testbench drives ntail from a bench current into a diode of five tail units and sets vref to VDD - 0.40 V behind 10 kOhm. The osc testbench uses the real bias, DAC and V-to-I blocks.

## Files and ports

| File | Subcircuit |
|---|---|
| `analog/delay_cell.sp` | `delay_cell inp inn outp outn pgate ntail vdd vss` |
| `analog/replica_cell.sp` | `replica_cell vrep pgate ntail vdd vss` |
| `analog/replica_amp.sp` | `replica_amp inp inn out nbias vdd vss` |
| `analog/ring.sp` | `ring outp outn pgate ntail vdd vss` |
| `analog/tail_unit.sp` | `tail_unit drain gate vss` |
| `analog/ring_core.sp` | `ring_core outp outn ntail vref nbias vdd vss` (ring, replica cell and amplifier, the cell to be drawn) |
| `analog/dco.sp` | `dco b3 b2 b1 b0 f7 ... f0 outp outn vdd vss` |

Each stage is non-inverting from inp to outp. Stage four feeds stage one crossed, which gives the loop its one inversion. outp and outn are the outputs of stage four and carry the two output buffers. In the DCO, the replica amplifier takes vrep on inp and vref on inn.

## Sizes

| Device | Size | Reason |
|---|---|---|
| input pair | nfet_01v8_lvt, 8 x 4 um / 0.3 um a side | steers 1.4 mA fully within 0.4 V |
| loads | pfet_01v8, 6 x 4 um / 0.3 um a side | twice minimum length, pgate off ground up to 1.1 mA at ss |
| load resistor | two res_high_po 0.69 um x 14 um, 3.5 kOhm a side | keeps the load linear at the low end |
| tail | 10 tail units (nfet_01v8 20 um / 1 um on 1.6 kOhm of res_high_po) | the ntail diode's own unit, copied 1:1 |
| stage capacitor | two cap_mim_m3_1 4.1 um x 4.1 um across outp and outn | 800 MHz at ss with every node a quarter heavier (see the note Ring headroom for extraction) |
| replica | first-build size, loads 3 x 3.9 um a side, 7.2 kOhm resistors, 4 tail units | see below |
| amplifier | symmetric OTA, nfet_01v8 8/1 pair, pfet_01v8_lvt 3/1.5 mirrors, nfet_01v8 4/1 output mirror, 20 uA tail from nbias | offset, output reaches 0.1 V |
| compensation | two cap_mim_m3_1 30 um x 30 um from pgate to VDD (3.8 pF) | dominant pole on pgate |

The wire estimates are 3 fF on every inner stage node, 5 fF on outp, outn, pgate and ntail, and 2 fF on each tail node. The ring's `node_cap_scale` adds a share of each stage node's whole capacitance on top, for the extraction check (see the note Ring headroom for extraction).

The loads cannot meet the plan's overdrive of twice the swing at 400 MHz. The pfet_01v8 threshold at L = 0.3 um is 0.94 V at tt and 1.08 V at ss, -40 °C, so the overdrive at 400 MHz is about 0.2 V (tt). The parallel resistor restores the swing accuracy instead (see the note on load linearity).

## Replica finger count

The oscillating ring reaches only part of the static swing that an identical replica sets, because each node has a few RC time constants before its input reverses. With four of the five units in the replica tail, the ring swing lands between 6.5% under and 0.6% over the set value from 400 to 800 MHz at the five corners (dev testbench). Three units put it 53 to 95% over and five units 36 to 44% under (tt_27C_1v80 at 130 and 290 uA), so four is the count. The swing moves more than the replica current does because the loads are not linear, so the replica tail must match the ring tail closely. The replica's off side has its gate on vss (see the note on the replica latch).

## Tuning

Frequency against tail current per ring cell, dev testbench. The tt column was taken with the final amplifier. The other corners were taken with the first amplifier sizing (4/0.5 pair, 2/1 mirrors, 1.9 pF), which at tt ran about 0.5% faster with about 1% more swing.

| Tail (uA) | tt_27C_1v80 (MHz) | ss_125C_1v71 (MHz) | ff_n40C_1v89 (MHz) | ss_n40C_1v71 (MHz) | ff_125C_1v71 (MHz) |
|---|---|---|---|---|---|
| 60 | 208 | 173 | 253 | 185 | 225 |
| 130 | 399 | 339 | 472 | 362 | 425 |
| 240 | 681 | 573 | 811 | 632 | 713 |
| 370 | 962 | 811 | 1152 | 902 | 1004 |
| 560 | 1326 | 1110 | 1581 | 1224 | 1374 |
| 700 | 1552 | 1230 | 1869 | 1304 | 1596 |

| Corner | Tail at 400 MHz (uA) | Tail at 800 MHz (uA) | Swing error, 400 to 800 MHz | pgate at 400 / 800 MHz (V) |
|---|---|---|---|---|
| tt_27C_1v80 | 130 | 293 | -6.1 to -3.4% | 0.66 / 0.47 |
| ss_125C_1v71 | 157 | 364 | -4.1 to +0.6% | 0.64 / 0.39 |
| ff_n40C_1v89 | 107 | 236 | -5.9 to -4.5% | 0.72 / 0.56 |
| ss_n40C_1v71 | 145 | 319 | -6.5 to -3.9% | 0.42 / 0.25 |
| ff_125C_1v71 | 121 | 278 | -3.6 to -1.0% | 0.77 / 0.56 |

Above about 560 uA at the slow corners pgate approaches ground, the replica loop loses gain and the swing rises (+25% at 700 uA, ss_n40C_1v71). The frequency still rises there, but the control path should keep the top code below that current.

## Replica loop

The loop gain was taken by AC analysis at the DC operating point, with the loop broken at the amplifier's inp through a 1 GH inductor and driven through 1 F. The full pgate load (four ring cells and the replica) is present. The ring sits at its balanced DC point in this analysis, so the load capacitance is that of the balanced state.

| Corner | Least phase margin, 60 to 450 uA | Unity-gain frequency | DC loop gain |
|---|---|---|---|
| tt_27C_1v80 | 72.0° | 9 to 28 MHz | 44 to 55 dB |
| ss_125C_1v71 | 74.6° | 6 to 21 MHz | 36 to 53 dB |
| ff_n40C_1v89 | 69.4° | 6 to 39 MHz | 40 to 56 dB |
| ss_n40C_1v71 | 71.3° | 13 to 33 MHz | 36 to 55 dB |
| ff_125C_1v71 | 73.8° | 5 to 22 MHz | 37 to 52 dB |

A 240 to 300 uA tail step in the oscillating ring settles pgate to 2% in 13 to 35 ns with at most 1.6% overshoot at tt_27C_1v80, ff_n40C_1v89 and ss_125C_1v71.

## Power

At tt_27C_1v80 and 800 MHz the ring and replica draw 2.54 mW (dev testbench, interpolated at 293 uA), and the amplifier 40 uA (0.07 mW). The worst corner at 800 MHz is ss_125C_1v71 at 2.93 mW.

## Supply sensitivity

With an ideal tail current and vref tracking VDD, the ring moves 0.26%/% at 400 MHz and 0.21%/% at 800 MHz (dev testbench, tt). The tail node follows VDD, so we expect channel-length modulation of the fixed tail unit to account for most of this, but the parts were not separated. The osc testbench, with the real control path, gives more (see below).

## Osc testbench

`benches/osc.py` runs the DCO with both output buffers, each buffer loaded by a sky130_fd_sc_hd__clkinv_4 and 10 fF. The codes enter through sky130_fd_sc_hd__buf_2 cells from static sources. One ngspice deck runs every band at fine codes 0 and 255 in rising order, and each transient takes its step and length from a period guessed from the runs before it (see the note Osc bench run time). A run has 2 cycles to settle and 5 to measure, at 50 steps a cycle or more. A second deck runs the codes nearest 400 and 800 MHz at nominal supply and at ±1%.

| Figure | How it is formed |
|---|---|
| cover_low_mhz, cover_high_mhz | ends of the merged band range that covers most of 400 to 800 MHz |
| overlap_min_pct | least overlap of adjacent bands that both reach 400 to 800 MHz, over the lower band's span |
| swing_error_pct | largest deviation of the peak of outp - outn from VDD - Vref, over band runs between 400 and 800 MHz and the two target runs |
| supply_sensitivity | frequency change per 1% of supply, the worse of 400 and 800 MHz |

Results (schematic, bias, DACs and V-to-I as they stood at the time of the run):

| Corner | cover_low_mhz | cover_high_mhz | overlap_min_pct | swing_error_pct | supply_sensitivity | Wall time |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 253.0 | 1285 | 24.8 | 4.5 | 0.37 | 355 s |
| ss_125C_1v71 | 192.4 | 954 | 24.5 | 5.3 | 0.32 | 333 s |
| ff_n40C_1v89 | 332.7 | 1690 | 25.6 | 3.7 | 0.44 | 373 s |
| ss_n40C_1v71 | 202.2 | 1073 | 24.0 | 2.0 | 0.40 | 473 s |
| ff_125C_1v71 | 331.9 | 1361 | 24.4 | 6.1 | 0.41 | 370 s |

The last two rows are the crossings, run once outside CI. The set value VDD - Vref from the bias block was 0.398 V at tt, 0.482 V at ss_125C_1v71, 0.339 V at ff_n40C_1v89, 0.273 V at ss_n40C_1v71 and 0.597 V at ff_125C_1v71, and the ring followed it within the swing row in each case. Every binding row holds at all five corners. The supply sensitivity misses the stretch limit of 0.3%/% at all five. The ring alone accounts for 0.21 to 0.26%/% of it at tt (dev testbench), and the rest comes from the control path.

## Mismatch

A 10-sample mismatch run at tt_27C_1v80 (dev testbench, seeds 1 to 10) gives a swing error of -5.6% ± 9.2% (one sigma) at 400 MHz and -3.0% ± 6.6% at 800 MHz, with single samples from -18.5% to +11.6%. A 12-sample run of the swing row would very likely fail. The cause and the options are in the note on mismatch.

## Not done

- No layout exists, so no figure here is extracted.
- Phase noise has not been estimated.
