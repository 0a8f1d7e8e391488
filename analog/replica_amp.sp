.subckt replica_amp inp inn out nbias vdd vss

* TAIL
xt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the 20 uA reference unit

* INPUT PAIR
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ area for offset, since 1 mV of offset moves the swing by about 0.5%
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* MIRRORS
* Low-threshold diodes hold d1 and d2 high enough that the pair stays saturated with its gates 0.4 V below VDD.
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long for output resistance and offset
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide for low saturation voltage, so out reaches 0.1 V
xn4 out d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
xcc0 vdd out sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 3.8 pF in two plates, dominant pole well below the mirror poles
xcc1 vdd out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The capacitor returns to VDD so that pgate follows supply steps and the load overdrive holds.

* WIRE ESTIMATES
cwtail tail vss 1f
cwd1 d1 vss 1f
cwd2 d2 vss 1f
cwd3 d3 vss 1f
.ends
