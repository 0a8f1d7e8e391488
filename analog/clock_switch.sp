.subckt clock_switch ck_dco ck_ref sel ref_lost tile_clk vdd vss

* DCO SIDE ENABLE
* ref_lost forces the DCO request so the DCO side takes over once the ref side is cleared.
xreqd sel ref_lost ref_enable_n vss vss vdd vdd dco_request sky130_fd_sc_hd__o21a_1
xsd1 ck_dco dco_request vdd vss vss vdd vdd dco_sync sky130_fd_sc_hd__dfrtn_1
xsd2 ck_dco dco_sync vdd vss vss vdd vdd dco_enable sky130_fd_sc_hd__dfrtn_1
cdreq dco_request vss 1f      $ wire estimate
cdsync dco_sync vss 1f        $ wire estimate
cden dco_enable vss 3f        $ wire estimate

* REF SIDE ENABLE
* ref_lost clears both ref flops asynchronously. This is safe only because a lost reference is static.
xreqr sel dco_enable vss vss vdd vdd ref_request sky130_fd_sc_hd__nor2_1
xlost ref_lost vss vss vdd vdd lost_n sky130_fd_sc_hd__inv_1
xsr1 ck_ref ref_request lost_n vss vss vdd vdd ref_sync sky130_fd_sc_hd__dfrtn_1
xsr2 ck_ref ref_sync lost_n vss vss vdd vdd ref_enable sky130_fd_sc_hd__dfrtn_1
xrefn ref_enable vss vss vdd vdd ref_enable_n sky130_fd_sc_hd__inv_1
crreq ref_request vss 1f      $ wire estimate
clost lost_n vss 2f           $ wire estimate
crsync ref_sync vss 1f        $ wire estimate
cren ref_enable vss 3f        $ wire estimate
crenn ref_enable_n vss 1f     $ wire estimate

* CLOCK GATES
* The enables change on the falling edge of their own clock, so each gate only opens or closes while its clock is low.
xgd1n dco_gate_n ck_dco gd_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.16 pd=2.58 ps=1.3        $ series pair at twice the pull-up strength
xgd2n gd_mid dco_enable vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.16 as=0.29 pd=1.3 ps=2.58
xgd1p dco_gate_n ck_dco vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ balances the series nmos pair
xgd2p dco_gate_n dco_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgr1n ref_gate_n ck_ref gr_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.16 pd=2.58 ps=1.3        $ same gate as the DCO side so both paths match
xgr2n gr_mid ref_enable vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.16 as=0.29 pd=1.3 ps=2.58
xgr1p ref_gate_n ck_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgr2p ref_gate_n ref_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
cgdn dco_gate_n vss 1f        $ wire estimate
cgrn ref_gate_n vss 1f        $ wire estimate

* MERGE
xm1n merged dco_gate_n m_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.16 pd=2.58 ps=1.3         $ NAND of the two gated clocks forms their OR
xm2n m_mid ref_gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.16 as=0.29 pd=1.3 ps=2.58
xm1p merged dco_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2p merged ref_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
cmerged merged vss 2f         $ wire estimate

* TILE DRIVER
xp1n drive_n merged vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78           $ fan-out of about 4 into the driver
xp1p drive_n merged vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdrive drive_n vss 2f         $ wire estimate
xdrn tile_clk drive_n vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16      $ 215 fF of tile load with edges near 150 ps
xdrp tile_clk drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16     $ ratio 2.75 centres the tile duty at tt

.ends clock_switch
