# Control path: band decoder hazard

## What failed

A 100 ns transient at tt stepped the band code from 7 to 8 and back through sky130_fd_sc_hd__buf_2 drivers (fine code 128). On 8 to 7, t9 = t8·b0 + t10 goes high for a moment because t8 falls after b0 rises, so the DAC passes through code 9. The tail current peaked at 349 uA between the band 8 level (320 uA) and band 7 (291 uA), one band step above the larger code. With four inputs changing at once the hazard is a function hazard, so no choice of gates removes it.

## Fix

A 4.9 pF cap_mim_m3_1 is placed across Rload, which puts a pole near 40 MHz on iin. The same transient then peaks at 325 uA on 8 to 7 (0.2 band step above band 8) and not above 320 uA on 7 to 8. The pole lowers the ntail pole to about 28 MHz at ss_125C_1v71, band 0, which still meets the 20 MHz limit.
