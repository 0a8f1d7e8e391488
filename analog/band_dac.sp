.subckt band_dac b3 b2 b1 b0 nbias iout vdd vss

* BINARY TO THERMOMETER
* b3 is buffered so that t8 lands with the other outputs
xdt8 b3 vss vss vdd vdd t8 sky130_fd_sc_hd__buf_1
xdt4 b3 b2 vss vss vdd vdd t4 sky130_fd_sc_hd__or2_1
xdt12 b3 b2 vss vss vdd vdd t12 sky130_fd_sc_hd__and2_1
xdt2 t4 b1 vss vss vdd vdd t2 sky130_fd_sc_hd__or2_1
xdt6 t4 b1 t8 vss vss vdd vdd t6 sky130_fd_sc_hd__a21o_1
xdt10 t8 b1 t12 vss vss vdd vdd t10 sky130_fd_sc_hd__a21o_1
xdt14 t12 b1 vss vss vdd vdd t14 sky130_fd_sc_hd__and2_1
xdt1 t2 b0 vss vss vdd vdd t1 sky130_fd_sc_hd__or2_1
xdt3 t2 b0 t4 vss vss vdd vdd t3 sky130_fd_sc_hd__a21o_1
xdt5 t4 b0 t6 vss vss vdd vdd t5 sky130_fd_sc_hd__a21o_1
xdt7 t6 b0 t8 vss vss vdd vdd t7 sky130_fd_sc_hd__a21o_1
xdt9 t8 b0 t10 vss vss vdd vdd t9 sky130_fd_sc_hd__a21o_1
xdt11 t10 b0 t12 vss vss vdd vdd t11 sky130_fd_sc_hd__a21o_1
xdt13 t12 b0 t14 vss vss vdd vdd t13 sky130_fd_sc_hd__a21o_1
xdt15 t14 b0 vss vss vdd vdd t15 sky130_fd_sc_hd__and2_1

* BASE CURRENT
* The base source is two parallel pairs of series l=2 devices, the bias core's
* own device, as each cell's source is. It is never switched, so it needs no
* dump switch.
xbasea0 nbase nbias basem0 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 2.5 units, so band 0 at the search code (fine 32) stays under 400 MHz at ff with the smaller stage capacitor
xbaseb0 basem0 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbasea1 nbase nbias basem1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbaseb1 basem1 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbasec iout vdd nbase vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ always-on copy of the cell switch

* UNIT CELLS
* Each cell sinks one band step from iout while its line is high and steers it to vdd while
* the line is low (band_cell has the devices and their reasons).
xcell1 t1 nbias iout vdd vss band_cell
xcell2 t2 nbias iout vdd vss band_cell
xcell3 t3 nbias iout vdd vss band_cell
xcell4 t4 nbias iout vdd vss band_cell
xcell5 t5 nbias iout vdd vss band_cell
xcell6 t6 nbias iout vdd vss band_cell
xcell7 t7 nbias iout vdd vss band_cell
xcell8 t8 nbias iout vdd vss band_cell
xcell9 t9 nbias iout vdd vss band_cell
xcell10 t10 nbias iout vdd vss band_cell
xcell11 t11 nbias iout vdd vss band_cell
xcell12 t12 nbias iout vdd vss band_cell
xcell13 t13 nbias iout vdd vss band_cell
xcell14 t14 nbias iout vdd vss band_cell
xcell15 t15 nbias iout vdd vss band_cell

* WIRE
cw_t1 t1 vss 1f $ wire estimate
cw_t2 t2 vss 1f $ wire estimate
cw_t3 t3 vss 1f $ wire estimate
cw_t4 t4 vss 1f $ wire estimate
cw_t5 t5 vss 1f $ wire estimate
cw_t6 t6 vss 1f $ wire estimate
cw_t7 t7 vss 1f $ wire estimate
cw_t8 t8 vss 1f $ wire estimate
cw_t9 t9 vss 1f $ wire estimate
cw_t10 t10 vss 1f $ wire estimate
cw_t11 t11 vss 1f $ wire estimate
cw_t12 t12 vss 1f $ wire estimate
cw_t13 t13 vss 1f $ wire estimate
cw_t14 t14 vss 1f $ wire estimate
cw_t15 t15 vss 1f $ wire estimate
cw_nbase nbase vss 1f $ wire estimate
cw_iout iout vss 5f $ wire estimate
.ends band_dac
