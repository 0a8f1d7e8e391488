.subckt out_buffer in out vdd vss

* COUPLING AND SELF BIAS
xcc in gate sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                    $ 400 fF, about 25x the first gate so the 0.4 V swing passes
xrf gate first vss sky130_fd_pr__res_high_po w=0.35 l=800                                            $ 800 kOhm, corner below 10 MHz with the Miller gain of the first stage
xm0n first gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36  $ lvt keeps the self-bias out of weak inversion at ss and -40 C
xm0p first gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ lvt at its 0.35 um minimum length, threshold near VDD/2
cgate gate vss 1f                                                                                    $ wire estimate
cfirst first vss 1f                                                                                  $ wire estimate

* SQUARING INVERTERS
* The second stage sees the first one's bias point directly, so its offset sets the duty
* error, and its area sets the mismatch spread. It must use the first
* stage's device types, or its threshold leaves that bias point over the corners.
xm1n second first vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ same devices as the first stage so its threshold tracks the bias
xm1p second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25% over the first stage's ratio, lifts ff at 400 MHz and keeps ss at 800 MHz under 54%
csecond second vss 1f                                                                                $ wire estimate
xm2n third second vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58    $ same ratio again
xm2p third second vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
cthird third vss 1f                                                                                  $ wire estimate

* OUTPUT DRIVER
xm3n out third vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58       $ 20 to 30 fF of clock load with edges near 50 ps
xm3p out third vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
cout out vss 2f                                                                                      $ wire estimate

.ends out_buffer
