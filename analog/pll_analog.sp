.subckt pll_analog ref b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 n4 n3 n2 n1 n0 align cal1 cal0 sel ref_lost
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 q0 div tile_clk vdd vss

* OSCILLATOR AND BUFFERS
* Both buffers hang on one ring stage so outp and outn carry equal loads.
xdco b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 outp outn vdd vss dco
xbufp outp ck_main vdd vss out_buffer
xbufn outn ck_tile vdd vss out_buffer

* DIVIDER AND TDC
xdiv ck_main n4 n3 n2 n1 n0 align div vdd vss divider
xtdc ref div cal1 cal0 ck_main ck_tile
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd vss tdc

* TILE CLOCK
xswitch ck_tile ref sel ref_lost tile_clk vdd vss clock_switch

* WIRE ESTIMATES
cwmain ck_main vss 5f       $ divider and TDC ckp
cwtile ck_tile vss 5f       $ clock switch and TDC ckn
.ends pll_analog
