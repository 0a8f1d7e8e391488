.subckt tspc_flop d ck q vdd vss

* TSPC STAGES
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two pmos in series, twice the nmos width
xp2 x ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two pmos in series, twice the nmos width
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x carries one gate
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharges y well within half a period
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; y falls before the z stack can pull z far down
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; y falls before the z stack can pull z far down
xp4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores z quickly after y falls
xn4 z ck c vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than the y stack, small dip on z
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than the y stack, small dip on z

* OUTPUT INVERTER
xp5 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives up to six kit gate inputs
xn6 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives up to six kit gate inputs

* WIRE
c_x x vss 0.5f ; wire estimate
c_y y vss 0.5f ; wire estimate
c_z z vss 0.5f ; wire estimate
.ends tspc_flop
