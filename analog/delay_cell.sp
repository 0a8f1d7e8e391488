.subckt delay_cell inp inn outp outn pgate ntail vdd vss

* INPUT PAIR
xm1a outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four 4 um fingers a side, so 700 uA steers fully within the 0.4 V swing
xm1b outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOADS
xm3a outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice minimum length for flicker, width keeps pgate off ground up to 560 uA at ss
xm3b outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The resistor carries part of the load current. It keeps the load nearly linear at the low end of the
* range, where the triode devices have only 0.2 to 0.3 V of overdrive and the swing would sag.
xr3 outn vdd vss sky130_fd_pr__res_high_po w=0.69 l=20  $ 10 kOhm, near the load resistance at the bottom band
xr4 outp vdd vss sky130_fd_pr__res_high_po w=0.69 l=20

* TAIL
xt1 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ the V-to-I output unit, so the ring tail copies its current 1:1
xt2 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt3 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt4 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt5 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STAGE CAPACITANCE
xcd outp outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 34 fF across the outputs, sets 800 MHz near 290 uA at tt

* WIRE ESTIMATES
cwtail tail vss 2f
.ends
