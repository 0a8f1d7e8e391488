# Control path: band decoder hazard

## What failed

A 100 ns transient at tt stepped the band code from 7 to 8 and back through sky130_fd_sc_hd__buf_2 drivers (fine code 128). On 8 to 7, t9 = t8·b0 + t10 goes high for a moment because t8 falls after b0 rises, so the DAC passes through code 9. The tail current peaked at 349 uA between the band 8 level (320 uA) and band 7 (291 uA), one band step above the larger code. With four inputs changing at once the hazard is a function hazard, so no choice of gates removes it.

## First fix

A 4.9 pF cap_mim_m3_1 was placed across Rload, which put a pole near 40 MHz on iin. The same transient then peaked at 325 uA on 8 to 7 (0.2 band step above band 8) and not above 320 uA on 7 to 8. The pole also slowed every fine code step by about 5 ns at ss, because it sits in the path of the fine DAC's current too (see the note on the speed of a fine code step).

## Fix

The filter now sits on the band switches' gates. Each thermometer line reaches its switch through res_high_po w=0.35 l=55 (about 50 kOhm) with a 7 x 7 um cap_mim_m3_1 (about 100 fF) to vss, so about 5 ns. A hazard shorter than a nanosecond lifts the gate by less than 0.35 V, below the switch's threshold, and iin needs no capacitor. A band change now takes a few tens of nanoseconds longer, which the hop's relock does not notice.

The tail current of one ring cell for band steps at fine 128, as the largest excursion beyond the higher settled level, in band steps (`benches/control_dc.py --band-steps`, schematic):

| Step | 8 to 7 | 4 to 3 | 12 to 11 | 7 to 8 | 0 to 15 | 15 to 0 |
|---|---|---|---|---|---|---|
| tt, capacitor on iin (6ef8c2b) | 0.21 | 0.33 | 0.26 | 0.00 | 0.00 | 0.00 |
| tt, no capacitor and no gate filter | 0.71 | 0.94 | 0.80 | 0.02 | 0.00 | 0.01 |
| tt, gate filter (57800bb) | 0.00 | 0.00 | 0.00 | 0.03 | 0.01 | 0.00 |
| ss_125C_1v71, gate filter (57800bb) | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 0.01 |

Without either filter the rising steps also dipped by up to 0.09 band step below the lower level. The two rows on the first trees are from dev decks of the same testbench on the osc bench's tt header, and the gate-filter rows are from the bench on the osc bench's tt and ss headers.
