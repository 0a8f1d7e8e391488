.subckt delay_cell inp inn outp outn pgate ntail vdd vss

* INPUT PAIR
* Every width is twice the first build's, at the same swing and frequency, which halves the ring's
* phase-noise power for twice its current.
xm1a outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight 4 um fingers a side, so 1.4 mA steers fully within the 0.4 V swing
xm1b outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1e outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1f outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1g outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1h outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2e outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2f outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2g outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2h outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOADS
xm3a outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice minimum length for flicker, width keeps pgate off ground up to 1.1 mA at ss
xm3b outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3d outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3e outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3f outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4d outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4e outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4f outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The resistors carry part of the load current. They keep the load nearly linear at the low end of the
* range, where the triode devices have only 0.2 to 0.3 V of overdrive and the swing would sag.
xr3a outn vdd vss sky130_fd_pr__res_high_po w=0.69 l=14  $ 3.5 kOhm a side, against the triode loads' sag at the bottom of the range
xr3b outn vdd vss sky130_fd_pr__res_high_po w=0.69 l=14
xr4a outp vdd vss sky130_fd_pr__res_high_po w=0.69 l=14
xr4b outp vdd vss sky130_fd_pr__res_high_po w=0.69 l=14

* TAIL
xt1 tail ntail vss tail_unit  $ ten units, so the ring tail copies the ntail diode 1:1
xt2 tail ntail vss tail_unit
xt3 tail ntail vss tail_unit
xt4 tail ntail vss tail_unit
xt5 tail ntail vss tail_unit
xt6 tail ntail vss tail_unit
xt7 tail ntail vss tail_unit
xt8 tail ntail vss tail_unit
xt9 tail ntail vss tail_unit
xt10 tail ntail vss tail_unit

* STAGE CAPACITANCE
xcda outp outn sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  $ about 72 fF in two plates, half of each node; the trim once the core is extracted
xcdb outp outn sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
.ends
