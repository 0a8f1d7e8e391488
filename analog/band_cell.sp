.subckt band_cell t nbias iout vdd vss

* CURRENT SOURCE
* Two parallel pairs of series l=2 devices, the bias core's own device. The stack keeps the
* reference's W/L and its corner behaviour at 16 times the first build's gate area, against flicker.
xcsa0 n nbias m0 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7 $ 1.4 units, about 27.5 uA band step
xcsb0 m0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcsa1 n nbias m1 vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7
xcsb1 m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 as=1.7574 ad=1.7574 ps=12.7 pd=12.7

* STEERING
* The cell steers its current to vdd while its line is low instead of stopping it. A stopped
* source fell into deep triode, and its channel charge kicked nbias at every band change.
* With both switches alike, n sits one switch Vgs below vdd in either state, so the source
* stays saturated and only the overlap capacitance couples the switching to nbias.
xsw iout gs n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output switch, saturated when on so it also cascodes
xsd vdd gb n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ dump switch, same size as the output switch

* GATE FILTER
* The decoder's function hazards (9 for a moment on 8 to 7) last under a nanosecond. The line
* reaches both switch drivers through about 5 ns of RC, so a 1 ns hazard moves g by about
* 0.35 V at most from either rail, and neither driver threshold is crossed.
xrg t g vss sky130_fd_pr__res_high_po w=0.35 l=55 $ about 50k
xcg g vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* SWITCH DRIVERS
* Both switches are driven from g, the dump switch at a threshold near 1.0 V and the output
* switch near 0.7 V. On the slow edge of g the two are on together for 1 to 5 ns, so the
* source always has a path and n never leaves its level. With the output switch on g and one
* inverter for the dump switch, n fell to about 0.1 V at every change, and each cell kicked
* nbias by up to 0.6 mV for a few nanoseconds.
xdp gb g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ wide p and long n put the dump threshold near 1.0 V
xdn gb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlp gx g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long p and wide n put the output threshold near 0.7 V
xln gx g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xop gs gx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter, restores the output switch's polarity
xon gs gx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* WIRE
cw_n n vss 0.5f $ wire estimate
cw_gb gb vss 0.5f $ wire estimate
cw_gx gx vss 0.5f $ wire estimate
cw_gs gs vss 0.5f $ wire estimate
.ends band_cell
