.subckt tdc_sampler_dummy node vdd vss
xmn vss node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equals the sampler data nfet
xmp vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equals the sampler data pfet
.ends tdc_sampler_dummy
