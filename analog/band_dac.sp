.subckt band_dac b3 b2 b1 b0 nbias iout vdd vss

* BINARY TO THERMOMETER
* b3 is buffered so that t8 lands with the other outputs
xdt8 b3 vss vss vdd vdd t8 sky130_fd_sc_hd__buf_1
xdt4 b3 b2 vss vss vdd vdd t4 sky130_fd_sc_hd__or2_1
xdt12 b3 b2 vss vss vdd vdd t12 sky130_fd_sc_hd__and2_1
xdt2 t4 b1 vss vss vdd vdd t2 sky130_fd_sc_hd__or2_1
xdt6 t4 b1 t8 vss vss vdd vdd t6 sky130_fd_sc_hd__a21o_1
xdt10 t8 b1 t12 vss vss vdd vdd t10 sky130_fd_sc_hd__a21o_1
xdt14 t12 b1 vss vss vdd vdd t14 sky130_fd_sc_hd__and2_1
xdt1 t2 b0 vss vss vdd vdd t1 sky130_fd_sc_hd__or2_1
xdt3 t2 b0 t4 vss vss vdd vdd t3 sky130_fd_sc_hd__a21o_1
xdt5 t4 b0 t6 vss vss vdd vdd t5 sky130_fd_sc_hd__a21o_1
xdt7 t6 b0 t8 vss vss vdd vdd t7 sky130_fd_sc_hd__a21o_1
xdt9 t8 b0 t10 vss vss vdd vdd t9 sky130_fd_sc_hd__a21o_1
xdt11 t10 b0 t12 vss vss vdd vdd t11 sky130_fd_sc_hd__a21o_1
xdt13 t12 b0 t14 vss vss vdd vdd t13 sky130_fd_sc_hd__a21o_1
xdt15 t14 b0 vss vss vdd vdd t15 sky130_fd_sc_hd__and2_1

* BASE CURRENT
* Every current source is two parallel pairs of series l=2 devices, the bias
* core's own device. The stack keeps the reference's W/L and its corner
* behaviour at 16 times the first build's gate area, against flicker.
xbasea0 nbase nbias basem0 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 2.5 units, so band 0 at the search code (fine 32) stays under 400 MHz at ff with the smaller stage capacitor
xbaseb0 basem0 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbasea1 nbase nbias basem1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbaseb1 basem1 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbasec iout vdd nbase vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ always-on copy of the cell switch

* UNIT CELLS
xcs1a0 n1 nbias cs1m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7 $ 1.4 units, about 27.5 uA band step
xcs1b0 cs1m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs1a1 n1 nbias cs1m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs1b1 cs1m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw1 iout g1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, saturated when on so it also cascodes
xcs2a0 n2 nbias cs2m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs2b0 cs2m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs2a1 n2 nbias cs2m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs2b1 cs2m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw2 iout g2 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs3a0 n3 nbias cs3m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs3b0 cs3m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs3a1 n3 nbias cs3m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs3b1 cs3m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw3 iout g3 n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs4a0 n4 nbias cs4m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs4b0 cs4m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs4a1 n4 nbias cs4m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs4b1 cs4m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw4 iout g4 n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5a0 n5 nbias cs5m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs5b0 cs5m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs5a1 n5 nbias cs5m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs5b1 cs5m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw5 iout g5 n5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6a0 n6 nbias cs6m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs6b0 cs6m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs6a1 n6 nbias cs6m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs6b1 cs6m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw6 iout g6 n6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7a0 n7 nbias cs7m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs7b0 cs7m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs7a1 n7 nbias cs7m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs7b1 cs7m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw7 iout g7 n7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs8a0 n8 nbias cs8m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs8b0 cs8m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs8a1 n8 nbias cs8m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs8b1 cs8m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw8 iout g8 n8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs9a0 n9 nbias cs9m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs9b0 cs9m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs9a1 n9 nbias cs9m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs9b1 cs9m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw9 iout g9 n9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs10a0 n10 nbias cs10m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs10b0 cs10m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs10a1 n10 nbias cs10m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs10b1 cs10m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw10 iout g10 n10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs11a0 n11 nbias cs11m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs11b0 cs11m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs11a1 n11 nbias cs11m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs11b1 cs11m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw11 iout g11 n11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs12a0 n12 nbias cs12m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs12b0 cs12m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs12a1 n12 nbias cs12m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs12b1 cs12m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw12 iout g12 n12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs13a0 n13 nbias cs13m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs13b0 cs13m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs13a1 n13 nbias cs13m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs13b1 cs13m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw13 iout g13 n13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs14a0 n14 nbias cs14m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs14b0 cs14m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs14a1 n14 nbias cs14m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs14b1 cs14m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw14 iout g14 n14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs15a0 n15 nbias cs15m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs15b0 cs15m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs15a1 n15 nbias cs15m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcs15b1 cs15m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xsw15 iout g15 n15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* GATE FILTERS
* The decoder's function hazards (9 for a moment on 8 to 7) last under a
* nanosecond. Each switch gate is fed through about 5 ns of RC, so a hazard
* never reaches the switch's threshold and the summing node needs no filter.
xrg1 t1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=55 $ about 50k
xcg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
xrg2 t2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg3 t3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg4 t4 g4 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg5 t5 g5 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg5 g5 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg6 t6 g6 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg7 t7 g7 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg7 g7 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg8 t8 g8 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg8 g8 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg9 t9 g9 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg9 g9 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg10 t10 g10 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg10 g10 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg11 t11 g11 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg11 g11 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg12 t12 g12 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg12 g12 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg13 t13 g13 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg13 g13 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg14 t14 g14 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg14 g14 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg15 t15 g15 vss sky130_fd_pr__res_high_po w=0.35 l=55
xcg15 g15 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* WIRE
cw_t1 t1 vss 1f $ wire estimate
cw_t2 t2 vss 1f $ wire estimate
cw_t3 t3 vss 1f $ wire estimate
cw_t4 t4 vss 1f $ wire estimate
cw_t5 t5 vss 1f $ wire estimate
cw_t6 t6 vss 1f $ wire estimate
cw_t7 t7 vss 1f $ wire estimate
cw_t8 t8 vss 1f $ wire estimate
cw_t9 t9 vss 1f $ wire estimate
cw_t10 t10 vss 1f $ wire estimate
cw_t11 t11 vss 1f $ wire estimate
cw_t12 t12 vss 1f $ wire estimate
cw_t13 t13 vss 1f $ wire estimate
cw_t14 t14 vss 1f $ wire estimate
cw_t15 t15 vss 1f $ wire estimate
cw_nbase nbase vss 1f $ wire estimate
cw_n1 n1 vss 0.5f $ wire estimate
cw_n2 n2 vss 0.5f $ wire estimate
cw_n3 n3 vss 0.5f $ wire estimate
cw_n4 n4 vss 0.5f $ wire estimate
cw_n5 n5 vss 0.5f $ wire estimate
cw_n6 n6 vss 0.5f $ wire estimate
cw_n7 n7 vss 0.5f $ wire estimate
cw_n8 n8 vss 0.5f $ wire estimate
cw_n9 n9 vss 0.5f $ wire estimate
cw_n10 n10 vss 0.5f $ wire estimate
cw_n11 n11 vss 0.5f $ wire estimate
cw_n12 n12 vss 0.5f $ wire estimate
cw_n13 n13 vss 0.5f $ wire estimate
cw_n14 n14 vss 0.5f $ wire estimate
cw_n15 n15 vss 0.5f $ wire estimate
cw_iout iout vss 5f $ wire estimate
.ends band_dac
