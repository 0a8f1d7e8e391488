.subckt fine_dac f7 f6 f5 f4 f3 f2 f1 f0 nbias iout vdd vss

* LOCAL REFERENCE
* The reference is a copy of a band cell, so the fine span tracks the band step
* over the corners. A single narrow copy of nbias drifted by 20% against it.
xfra0 pd nbias frm0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7 $ band cell copy, about 27 uA
xfrb0 frm0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xfra1 pd nbias frm1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xfrb1 frm1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xpd0 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 to 1 mirror, long for match
xpd1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd2 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd3 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpo nl pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnl0 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 12 units, 48 LSB, so full scale is about 1.35 band steps
xnl1 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl2 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl3 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl4 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl5 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl6 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl7 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl8 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl9 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl10 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnl11 nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrl nl nlf vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 500k
xcl0 nlf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.2 pF, corner near 45 kHz, against xrl's own noise
xcl1 nlf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 nlf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 nlf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* BINARY CELLS
* Every cell from bit 2 up is built from one unit device, so width effects
* cannot skew those ratios. Bits 1 and 0 are stacks of 2 and 4 devices in
* series, widened to 1.07 and 1.11 um. At unit width their upper devices lose
* current to body effect, so bit 0 gave 0.86 to 0.89 LSB and every carry into
* bit 2 or above was 0.25 to 0.32 LSB too large at the three corners.
* A cell whose bit is low steers its current to vdd instead of stopping it.
* A stopped source fell into triode and its channel charge kicked nlf, which
* then took about 3 us to recover and gave a code step 40 to 60% too large.
* The switches of bits 1 and 0 are l=0.5 against DIBL. At l=0.15 the common
* node of bit 0 sat 29 mV apart in the two states at ss, and its quarter-unit
* current took about a nanosecond to slew it on every step of that bit.
xcs0s0 n0 nlf n0s1 vss sky130_fd_pr__nfet_01v8 w=1.11 l=4 as=0.3219 ad=0.3219 ps=2.8 pd=2.8 $ series stack, a quarter unit, widened for body effect
xcs0s1 n0s1 nlf n0s2 vss sky130_fd_pr__nfet_01v8 w=1.11 l=4 as=0.3219 ad=0.3219 ps=2.8 pd=2.8
xcs0s2 n0s2 nlf n0s3 vss sky130_fd_pr__nfet_01v8 w=1.11 l=4 as=0.3219 ad=0.3219 ps=2.8 pd=2.8
xcs0s3 n0s3 nlf vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=4 as=0.3219 ad=0.3219 ps=2.8 pd=2.8
xsw0 iout f0 n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd0 vdd f0b n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dump switch, same size as its cell's switch
xcs1s0 n1 nlf n1s1 vss sky130_fd_pr__nfet_01v8 w=1.07 l=4 as=0.3103 ad=0.3103 ps=2.72 pd=2.72 $ series stack, half a unit, widened for body effect
xcs1s1 n1s1 nlf vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=4 as=0.3103 ad=0.3103 ps=2.72 pd=2.72
xsw1 iout f1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd1 vdd f1b n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcs2p0 n2 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit, 4 LSB or 0.5 uA
xsw2 iout f2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd2 vdd f2b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcs3p0 n3 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs3p1 n3 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw3 iout f3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd3 vdd f3b n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcs4p0 n4 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs4p1 n4 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs4p2 n4 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs4p3 n4 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw4 iout f4 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd4 vdd f4b n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcs5p0 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5p1 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5p2 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5p3 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5p4 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5p5 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5p6 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs5p7 n5 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw5 iout f5 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsd5 vdd f5b n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcs6p0 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p1 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p2 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p3 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p4 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p5 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p6 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p7 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p8 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p9 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p10 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p11 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p12 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p13 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p14 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs6p15 n6 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw6 iout f6 n6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd6 vdd f6b n6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcs7p0 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p1 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p2 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p3 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p4 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p5 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p6 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p7 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p8 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p9 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p10 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p11 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p12 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p13 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p14 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p15 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p16 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p17 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p18 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p19 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p20 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p21 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p22 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p23 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p24 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p25 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p26 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p27 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p28 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p29 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p30 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcs7p31 n7 nlf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw7 iout f7 n7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xsd7 vdd f7b n7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* STEERING INVERTERS
xinp0 f0b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter, loads only its dump switch
xinn0 f0b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp1 f1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinn1 f1b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp2 f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinn2 f2b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp3 f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinn3 f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp4 f4b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinn4 f4b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp5 f5b f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinn5 f5b f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp6 f6b f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinn6 f6b f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinp7 f7b f7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinn7 f7b f7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* WIRE
cw_pd pd vss 2f $ wire estimate
cw_nl nl vss 2f $ wire estimate
cw_nlf nlf vss 2f $ wire estimate
cw_frm0 frm0 vss 2f $ wire estimate
cw_frm1 frm1 vss 2f $ wire estimate
cw_n0 n0 vss 0.5f $ wire estimate
cw_n1 n1 vss 0.5f $ wire estimate
cw_n2 n2 vss 0.5f $ wire estimate
cw_n3 n3 vss 0.5f $ wire estimate
cw_n4 n4 vss 0.5f $ wire estimate
cw_n5 n5 vss 0.5f $ wire estimate
cw_n6 n6 vss 0.5f $ wire estimate
cw_n7 n7 vss 0.5f $ wire estimate
cw_iout iout vss 3f $ wire estimate
cw_f0b f0b vss 0.5f $ wire estimate
cw_f1b f1b vss 0.5f $ wire estimate
cw_f2b f2b vss 0.5f $ wire estimate
cw_f3b f3b vss 0.5f $ wire estimate
cw_f4b f4b vss 0.5f $ wire estimate
cw_f5b f5b vss 0.5f $ wire estimate
cw_f6b f6b vss 0.5f $ wire estimate
cw_f7b f7b vss 0.5f $ wire estimate
.ends fine_dac
