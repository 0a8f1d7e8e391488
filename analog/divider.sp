.subckt divider ck n4 n3 n2 n1 n0 align div vdd vss

* CLOCK BUFFER
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; small load on the ring buffer
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; small load on the ring buffer
xcki_p cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 ; drives clock gates of eight flops
xcki_n cki ckb vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 ; drives clock gates of eight flops
c_ckb ckb vss 1f ; wire estimate
c_cki cki vss 5f ; wire estimate

* COUNT FLOPS
xc0 d0 cki q0 vdd vss tspc_flop
xc1 d1 cki q1 vdd vss tspc_flop
xc2 d2 cki q2 vdd vss tspc_flop
xc3 d3 cki q3 vdd vss tspc_flop
xtc dt cki t vdd vss tspc_flop

* ALIGN SYNCHRONISER
xs1 alignb cki s1q vdd vss tspc_flop
xs2 s1q cki asb vdd vss tspc_flop

* RETIME FLOP
* The core matches tspc_flop, but the output stage is twice as wide, so this flop stays inline.
xrt_p1 rt_a h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two pmos in series, twice the nmos width
xrt_p2 rt_x cki rt_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two pmos in series, twice the nmos width
xrt_n1 rt_x h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x carries one gate
xrt_p3 rt_y cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharges y well within half a period
xrt_n2 rt_y rt_x rt_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; y falls before the z stack can pull z far down
xrt_n3 rt_b cki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; y falls before the z stack can pull z far down
xrt_p4 rt_z rt_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores z quickly after y falls
xrt_n4 rt_z cki rt_c vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than the y stack, small dip on z
xrt_n5 rt_c rt_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than the y stack, small dip on z
xrt_p5 div rt_z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the TDC stop and the logic buffer
xrt_n6 div rt_z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the TDC stop and the logic buffer
c_rt_x rt_x vss 0.5f ; wire estimate
c_rt_y rt_y vss 0.5f ; wire estimate
c_rt_z rt_z vss 0.5f ; wire estimate

* LOAD VALUE
xu_n4b n4 vss vss vdd vdd n4b sky130_fd_sc_hd__inv_1
xu_alb align vss vss vdd vdd alignb sky130_fd_sc_hd__inv_1
xu_as asb vss vss vdd vdd as sky130_fd_sc_hd__inv_1
xu_k0 n0 n4b vss vss vdd vdd k0 sky130_fd_sc_hd__nand2_1
xu_l0 k0 asb vss vss vdd vdd l0 sky130_fd_sc_hd__nand2_1
xu_l1 n1 n4b asb vss vss vdd vdd l1 sky130_fd_sc_hd__and3_1
xu_l2 n2 n4b asb vss vss vdd vdd l2 sky130_fd_sc_hd__and3_1
xu_l3 n3 n4b asb vss vss vdd vdd l3 sky130_fd_sc_hd__and3_1
xu_m0 t l0 vss vss vdd vdd m0 sky130_fd_sc_hd__nand2_1
xu_m1 t l1 vss vss vdd vdd m1 sky130_fd_sc_hd__nand2_1
xu_m2 t l2 vss vss vdd vdd m2 sky130_fd_sc_hd__nand2_1
xu_m3 t l3 vss vss vdd vdd m3 sky130_fd_sc_hd__nand2_1

* DECREMENT
xu_x1 q1 q0 vss vss vdd vdd e1 sky130_fd_sc_hd__xor2_1
xu_z2 q1 q0 vss vss vdd vdd z2 sky130_fd_sc_hd__nor2_1
xu_x2 q2 z2 vss vss vdd vdd e2 sky130_fd_sc_hd__xnor2_1
xu_z3 q2 q1 q0 vss vss vdd vdd z3 sky130_fd_sc_hd__nor3_2
xu_x3 q3 z3 vss vss vdd vdd e3 sky130_fd_sc_hd__xnor2_1
xu_d0 q0 m0 vss vss vdd vdd d0 sky130_fd_sc_hd__nand2_1
xu_d1 e1 m1 vss vss vdd vdd d1 sky130_fd_sc_hd__nand2_1
xu_d2 e2 m2 vss vss vdd vdd d2 sky130_fd_sc_hd__nand2_1
xu_d3 e3 m3 vss vss vdd vdd d3 sky130_fd_sc_hd__nand2_1

* TERMINAL COUNT AND OUTPUT DECODE
xu_h q3 q2 vss vss vdd vdd h sky130_fd_sc_hd__nor2_1
xu_g q0 q1 vss vss vdd vdd g sky130_fd_sc_hd__nor2b_1
xu_dt h g as t vss vss vdd vdd dt sky130_fd_sc_hd__a22o_1

* WIRE
c_q0 q0 vss 3f ; wire estimate
c_q1 q1 vss 3f ; wire estimate
c_q2 q2 vss 3f ; wire estimate
c_q3 q3 vss 2f ; wire estimate
c_t t vss 2f ; wire estimate
c_d0 d0 vss 1f ; wire estimate
c_d1 d1 vss 1f ; wire estimate
c_d2 d2 vss 1f ; wire estimate
c_d3 d3 vss 1f ; wire estimate
c_dt dt vss 1f ; wire estimate
c_e1 e1 vss 1f ; wire estimate
c_e2 e2 vss 1f ; wire estimate
c_e3 e3 vss 1f ; wire estimate
c_z2 z2 vss 1f ; wire estimate
c_z3 z3 vss 1f ; wire estimate
c_h h vss 2f ; wire estimate
c_g g vss 1f ; wire estimate
c_asb asb vss 3f ; wire estimate
c_as as vss 1f ; wire estimate
c_s1q s1q vss 1f ; wire estimate
c_alignb alignb vss 1f ; wire estimate
c_n4b n4b vss 2f ; wire estimate
c_k0 k0 vss 1f ; wire estimate
c_l0 l0 vss 1f ; wire estimate
c_l1 l1 vss 1f ; wire estimate
c_l2 l2 vss 1f ; wire estimate
c_l3 l3 vss 1f ; wire estimate
c_m0 m0 vss 1f ; wire estimate
c_m1 m1 vss 1f ; wire estimate
c_m2 m2 vss 1f ; wire estimate
c_m3 m3 vss 1f ; wire estimate
c_div div vss 3f ; wire estimate
.ends divider
