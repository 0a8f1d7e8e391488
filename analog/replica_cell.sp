.subckt replica_cell vrep pgate ntail vdd vss

* INPUT PAIR
* The inn gate is tied to vss, because a gate on vrep closes a positive loop through the tail and latches the replica.
xm1a vrep vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four 4 um fingers a side, so 700 uA steers fully within the 0.4 V swing
xm1b vrep vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c vrep vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d vrep vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a high vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b high vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c high vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d high vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOADS
xm3a vrep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice minimum length for flicker, width keeps pgate off ground up to 560 uA at ss
xm3b vrep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c vrep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a high pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b high pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c high pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The resistor carries part of the load current. It keeps the load nearly linear at the low end of the
* range, where the triode devices have only 0.2 to 0.3 V of overdrive and the swing would sag.
xr3 vrep vdd vss sky130_fd_pr__res_high_po w=0.69 l=20  $ 10 kOhm, near the load resistance at the bottom band
xr4 high vdd vss sky130_fd_pr__res_high_po w=0.69 l=20

* TAIL
xt1 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ four of the ring cell's five units, from the oscillating ring's swing; three or five miss it by more than 35%
xt2 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt3 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt4 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE ESTIMATES
cwtail tail vss 2f
cwhigh high vss 1f
.ends
