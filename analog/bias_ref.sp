.subckt bias_ref nbias vref vdd vss

* CONSTANT-GM CORE
* The core's devices have 16 times the first build's gate area at the same W/L, against their
* flicker. xm1 and xm2 are stacks of the band DAC's own device, so the DAC ratios hold.
xpa pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt keeps pg above 0.6 V at ss cold
xpb nraw pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ matched to xpa
xm1a0 nraw nraw xm1m0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ DAC unit reference, 20 uA
xm1b0 xm1m0 nraw vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1a1 nraw nraw xm1m1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm1b1 xm1m1 nraw vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2aa0 pg nraw xm2am0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ K = 4 against xm1
xm2ab0 xm2am0 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2aa1 pg nraw xm2am1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2ab1 xm2am1 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2ba0 pg nraw xm2bm0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2bb0 xm2bm0 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2ba1 pg nraw xm2bm1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2bb1 xm2bm1 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2ca0 pg nraw xm2cm0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2cb0 xm2cm0 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2ca1 pg nraw xm2cm1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2cb1 xm2cm1 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2da0 pg nraw xm2dm0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2db0 xm2dm0 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2da1 pg nraw xm2dm1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2db1 xm2dm1 nraw ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=25.5 $ sets 20 uA at tt

* START-UP
xsa sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up, about 1 uA (the l=20 bin fails its model check at ss cold)
xsb sx nraw vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outruns xsa once the core runs
xsc pg sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pulls pg down from the zero-current state

* NBIAS FILTER
* Above its corner the filter's own noise falls as 1/sqrt(R) for a given C, so at a fixed time
* constant a larger C is the only lever. The time constant is held by the sequencer's bias wait.
xrf nraw nbias vss sky130_fd_pr__res_high_po w=0.35 l=135 $ 125k
xcf0 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 40 pF total, corner near 30 kHz
xcf1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf2 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf3 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf4 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf5 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf6 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf7 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf8 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf9 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf10 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf11 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf12 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf13 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf14 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf15 nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* SWING REFERENCE
xmva0 vr0 nbias xmvm0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of the unit current
xmvb0 xmvm0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmva1 vr0 nbias xmvm1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmvb1 xmvm1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrsw vdd vr0 vss sky130_fd_pr__res_high_po w=0.69 l=39.5 $ 0.40 V drop at tt
xrv vr0 vref vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 500k, corner near 32 kHz; 1M left vref settling past the bias wait at ss
xcv0 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 10 pF to vdd, so vref follows supply steps
xcv1 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcv2 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcv3 vref vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* WIRE
cw_pg pg vss 2f $ wire estimate
cw_nraw nraw vss 4f $ wire estimate
cw_ns ns vss 2f $ wire estimate
cw_sx sx vss 2f $ wire estimate
cw_vr0 vr0 vss 2f $ wire estimate
.ends bias_ref
