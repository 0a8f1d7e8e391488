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
xm3a vrep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.3 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ twice minimum length for flicker, 3.9 um against the ring's 4 um, which centres the ring's swing on the set value
xm3b vrep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.3 ad=1.131 as=1.131 pd=8.38 ps=8.38
xm3c vrep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.3 ad=1.131 as=1.131 pd=8.38 ps=8.38
xm4a high pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.3 ad=1.131 as=1.131 pd=8.38 ps=8.38
xm4b high pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.3 ad=1.131 as=1.131 pd=8.38 ps=8.38
xm4c high pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.3 ad=1.131 as=1.131 pd=8.38 ps=8.38
* The resistor carries part of the load current. It keeps the load nearly linear at the low end of the
* range, where the triode devices have only 0.2 to 0.3 V of overdrive and the swing would sag.
xr3 vrep vdd vss sky130_fd_pr__res_high_po w=0.69 l=14.4  $ scaled with the loads
xr4 high vdd vss sky130_fd_pr__res_high_po w=0.69 l=14.4

* TAIL
* The replica keeps the first build's size. Its four units against the ring cell's ten give the
* same current per load width as the first build's four of five.
xt1 tail ntail vss tail_unit  $ from the oscillating ring's swing; three or five first-build units miss it by more than 35%
xt2 tail ntail vss tail_unit
xt3 tail ntail vss tail_unit
xt4 tail ntail vss tail_unit

* WIRE ESTIMATES
cwtail tail vss 2f
cwhigh high vss 1f
.ends
