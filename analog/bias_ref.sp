.subckt bias_ref nbias vref vdd vss

* CONSTANT-GM CORE
xpa pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt keeps pg above 0.6 V at ss cold
xpb nraw pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xpa
xm1 nraw nraw vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ DAC unit reference, 20 uA
xm2a pg nraw ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ K = 4 against xm1
xm2b pg nraw ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm2c pg nraw ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm2d pg nraw ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=25.5 $ sets 20 uA at tt

* START-UP
xsa sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up, about 1 uA (the l=20 bin fails its model check at ss cold)
xsb sx nraw vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outruns xsa once the core runs
xsc pg sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pulls pg down from the zero-current state

* NBIAS FILTER
xrf nraw nbias vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 500k
xcf0 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 10 pF total, corner near 30 kHz
xcf1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf2 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf3 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* SWING REFERENCE
xmv vr0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the unit current
xrsw vdd vr0 vss sky130_fd_pr__res_high_po w=0.69 l=39.5 $ 0.40 V drop at tt
xrv vr0 vref vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 500k, corner near 32 kHz; 1M left vref settling past the bias wait at ss
xcv0 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 10 pF to vdd, so vref follows supply steps
xcv1 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcv2 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcv3 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* WIRE
cw_pg pg vss 2f $ wire estimate
cw_nraw nraw vss 2f $ wire estimate
cw_ns ns vss 2f $ wire estimate
cw_sx sx vss 2f $ wire estimate
cw_vr0 vr0 vss 2f $ wire estimate
.ends bias_ref
