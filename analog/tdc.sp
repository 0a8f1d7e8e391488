.subckt tdc start stop cal1 cal0 ckp ckn q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* START SELECT AND RAIL SPLIT
xstartmux start launch cal1 vss vss vdd vdd chainin sky130_fd_sc_hd__mux2_1
cwchainin chainin vss 2f $ wire estimate
xmsplitn railb chainin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the second rail
xmsplitp railb chainin vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half a tap, matched to the pass gate
xmpassn raila vdd chainin vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ always-on pass gate, delay matched to the split inverter
xmpassp raila vss chainin vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ pass gate, ratio as the split inverter
cwraila raila vss 1f $ wire estimate
cwrailb railb vss 1f $ wire estimate

* LEAD STAGES
* A sampler dummy on alternate rails gives each lead stage the load of a tap.
xlead0 raila railb la0 lb0 vdd vss tdc_tap
cwla0 la0 vss 2f $ wire estimate
cwlb0 lb0 vss 2f $ wire estimate
xlead0dummy lb0 vdd vss tdc_sampler_dummy
xlead1 la0 lb0 la1 lb1 vdd vss tdc_tap
cwla1 la1 vss 2f $ wire estimate
cwlb1 lb1 vss 2f $ wire estimate
xlead1dummy la1 vdd vss tdc_sampler_dummy
xlead2 la1 lb1 la2 lb2 vdd vss tdc_tap
cwla2 la2 vss 2f $ wire estimate
cwlb2 lb2 vss 2f $ wire estimate
xlead2dummy lb2 vdd vss tdc_sampler_dummy
xlead3 la2 lb2 la3 lb3 vdd vss tdc_tap
cwla3 la3 vss 2f $ wire estimate
cwlb3 lb3 vss 2f $ wire estimate
xlead3dummy la3 vdd vss tdc_sampler_dummy

* TAPS
xtap0 la3 lb3 ta0 tb0 vdd vss tdc_tap
cwta0 ta0 vss 2f $ wire estimate
cwtb0 tb0 vss 2f $ wire estimate
xtap1 ta0 tb0 ta1 tb1 vdd vss tdc_tap
cwta1 ta1 vss 2f $ wire estimate
cwtb1 tb1 vss 2f $ wire estimate
xtap2 ta1 tb1 ta2 tb2 vdd vss tdc_tap
cwta2 ta2 vss 2f $ wire estimate
cwtb2 tb2 vss 2f $ wire estimate
xtap3 ta2 tb2 ta3 tb3 vdd vss tdc_tap
cwta3 ta3 vss 2f $ wire estimate
cwtb3 tb3 vss 2f $ wire estimate
xtap4 ta3 tb3 ta4 tb4 vdd vss tdc_tap
cwta4 ta4 vss 2f $ wire estimate
cwtb4 tb4 vss 2f $ wire estimate
xtap5 ta4 tb4 ta5 tb5 vdd vss tdc_tap
cwta5 ta5 vss 2f $ wire estimate
cwtb5 tb5 vss 2f $ wire estimate
xtap6 ta5 tb5 ta6 tb6 vdd vss tdc_tap
cwta6 ta6 vss 2f $ wire estimate
cwtb6 tb6 vss 2f $ wire estimate
xtap7 ta6 tb6 ta7 tb7 vdd vss tdc_tap
cwta7 ta7 vss 2f $ wire estimate
cwtb7 tb7 vss 2f $ wire estimate
xtap8 ta7 tb7 ta8 tb8 vdd vss tdc_tap
cwta8 ta8 vss 2f $ wire estimate
cwtb8 tb8 vss 2f $ wire estimate
xtap9 ta8 tb8 ta9 tb9 vdd vss tdc_tap
cwta9 ta9 vss 2f $ wire estimate
cwtb9 tb9 vss 2f $ wire estimate
xtap10 ta9 tb9 ta10 tb10 vdd vss tdc_tap
cwta10 ta10 vss 2f $ wire estimate
cwtb10 tb10 vss 2f $ wire estimate
xtap11 ta10 tb10 ta11 tb11 vdd vss tdc_tap
cwta11 ta11 vss 2f $ wire estimate
cwtb11 tb11 vss 2f $ wire estimate
xtap12 ta11 tb11 ta12 tb12 vdd vss tdc_tap
cwta12 ta12 vss 2f $ wire estimate
cwtb12 tb12 vss 2f $ wire estimate
xtap13 ta12 tb12 ta13 tb13 vdd vss tdc_tap
cwta13 ta13 vss 2f $ wire estimate
cwtb13 tb13 vss 2f $ wire estimate
xtap14 ta13 tb13 ta14 tb14 vdd vss tdc_tap
cwta14 ta14 vss 2f $ wire estimate
cwtb14 tb14 vss 2f $ wire estimate
xtap15 ta14 tb14 ta15 tb15 vdd vss tdc_tap
cwta15 ta15 vss 2f $ wire estimate
cwtb15 tb15 vss 2f $ wire estimate
xtap16 ta15 tb15 ta16 tb16 vdd vss tdc_tap
cwta16 ta16 vss 2f $ wire estimate
cwtb16 tb16 vss 2f $ wire estimate
xtap17 ta16 tb16 ta17 tb17 vdd vss tdc_tap
cwta17 ta17 vss 2f $ wire estimate
cwtb17 tb17 vss 2f $ wire estimate
xtap18 ta17 tb17 ta18 tb18 vdd vss tdc_tap
cwta18 ta18 vss 2f $ wire estimate
cwtb18 tb18 vss 2f $ wire estimate
xtap19 ta18 tb18 ta19 tb19 vdd vss tdc_tap
cwta19 ta19 vss 2f $ wire estimate
cwtb19 tb19 vss 2f $ wire estimate
xtap20 ta19 tb19 ta20 tb20 vdd vss tdc_tap
cwta20 ta20 vss 2f $ wire estimate
cwtb20 tb20 vss 2f $ wire estimate
xtap21 ta20 tb20 ta21 tb21 vdd vss tdc_tap
cwta21 ta21 vss 2f $ wire estimate
cwtb21 tb21 vss 2f $ wire estimate
xtap22 ta21 tb21 ta22 tb22 vdd vss tdc_tap
cwta22 ta22 vss 2f $ wire estimate
cwtb22 tb22 vss 2f $ wire estimate
xtap23 ta22 tb22 ta23 tb23 vdd vss tdc_tap
cwta23 ta23 vss 2f $ wire estimate
cwtb23 tb23 vss 2f $ wire estimate
xtap24 ta23 tb23 ta24 tb24 vdd vss tdc_tap
cwta24 ta24 vss 2f $ wire estimate
cwtb24 tb24 vss 2f $ wire estimate
xtap25 ta24 tb24 ta25 tb25 vdd vss tdc_tap
cwta25 ta25 vss 2f $ wire estimate
cwtb25 tb25 vss 2f $ wire estimate
xtap26 ta25 tb25 ta26 tb26 vdd vss tdc_tap
cwta26 ta26 vss 2f $ wire estimate
cwtb26 tb26 vss 2f $ wire estimate
xtap27 ta26 tb26 ta27 tb27 vdd vss tdc_tap
cwta27 ta27 vss 2f $ wire estimate
cwtb27 tb27 vss 2f $ wire estimate
xtap28 ta27 tb27 ta28 tb28 vdd vss tdc_tap
cwta28 ta28 vss 2f $ wire estimate
cwtb28 tb28 vss 2f $ wire estimate
xtap29 ta28 tb28 ta29 tb29 vdd vss tdc_tap
cwta29 ta29 vss 2f $ wire estimate
cwtb29 tb29 vss 2f $ wire estimate
xtap30 ta29 tb29 ta30 tb30 vdd vss tdc_tap
cwta30 ta30 vss 2f $ wire estimate
cwtb30 tb30 vss 2f $ wire estimate
xtap31 ta30 tb30 ta31 tb31 vdd vss tdc_tap
cwta31 ta31 vss 2f $ wire estimate
cwtb31 tb31 vss 2f $ wire estimate
* end load so the last tap sees the same fan-out
xtapend ta31 tb31 tenda tendb vdd vss tdc_tap
cwtenda tenda vss 2f $ wire estimate
cwtendb tendb vss 2f $ wire estimate

* CENTRING DELAY
xcentre0 stop cd0 vdd vss tdc_tap_copy
xcentre0dummy cd0 vdd vss tdc_sampler_dummy
cwcd0 cd0 vss 2f $ wire estimate
xcentre1 cd0 cd1 vdd vss tdc_tap_copy
xcentre1dummy cd1 vdd vss tdc_sampler_dummy
cwcd1 cd1 vss 2f $ wire estimate
xcentre2 cd1 cd2 vdd vss tdc_tap_copy
xcentre2dummy cd2 vdd vss tdc_sampler_dummy
cwcd2 cd2 vss 2f $ wire estimate
xcentre3 cd2 cd3 vdd vss tdc_tap_copy
xcentre3dummy cd3 vdd vss tdc_sampler_dummy
cwcd3 cd3 vss 2f $ wire estimate
xcentre4 cd3 cd4 vdd vss tdc_tap_copy
xcentre4dummy cd4 vdd vss tdc_sampler_dummy
cwcd4 cd4 vss 2f $ wire estimate
xcentre5 cd4 cd5 vdd vss tdc_tap_copy
xcentre5dummy cd5 vdd vss tdc_sampler_dummy
cwcd5 cd5 vss 2f $ wire estimate
xcentre6 cd5 cd6 vdd vss tdc_tap_copy
xcentre6dummy cd6 vdd vss tdc_sampler_dummy
cwcd6 cd6 vss 2f $ wire estimate
xcentre7 cd6 cd7 vdd vss tdc_tap_copy
xcentre7dummy cd7 vdd vss tdc_sampler_dummy
cwcd7 cd7 vss 2f $ wire estimate
xcentre8 cd7 cd8 vdd vss tdc_tap_copy
xcentre8dummy cd8 vdd vss tdc_sampler_dummy
cwcd8 cd8 vss 2f $ wire estimate
xcentre9 cd8 cd9 vdd vss tdc_tap_copy
xcentre9dummy cd9 vdd vss tdc_sampler_dummy
cwcd9 cd9 vss 2f $ wire estimate
xcentre10 cd9 cd10 vdd vss tdc_tap_copy
xcentre10dummy cd10 vdd vss tdc_sampler_dummy
cwcd10 cd10 vss 2f $ wire estimate
xcentre11 cd10 cd11 vdd vss tdc_tap_copy
xcentre11dummy cd11 vdd vss tdc_sampler_dummy
cwcd11 cd11 vss 2f $ wire estimate
xcentre12 cd11 cd12 vdd vss tdc_tap_copy
xcentre12dummy cd12 vdd vss tdc_sampler_dummy
cwcd12 cd12 vss 2f $ wire estimate
xcentre13 cd12 cd13 vdd vss tdc_tap_copy
xcentre13dummy cd13 vdd vss tdc_sampler_dummy
cwcd13 cd13 vss 2f $ wire estimate
xcentre14 cd13 cd14 vdd vss tdc_tap_copy
xcentre14dummy cd14 vdd vss tdc_sampler_dummy
cwcd14 cd14 vss 2f $ wire estimate
xcentre15 cd14 cd15 vdd vss tdc_tap_copy
xcentre15dummy cd15 vdd vss tdc_sampler_dummy
cwcd15 cd15 vss 2f $ wire estimate
xcentre16 cd15 cd16 vdd vss tdc_tap_copy
xcentre16dummy cd16 vdd vss tdc_sampler_dummy
cwcd16 cd16 vss 2f $ wire estimate
xcentre17 cd16 cd17 vdd vss tdc_tap_copy
xcentre17dummy cd17 vdd vss tdc_sampler_dummy
cwcd17 cd17 vss 2f $ wire estimate
xcentre18 cd17 cd18 vdd vss tdc_tap_copy
xcentre18dummy cd18 vdd vss tdc_sampler_dummy
cwcd18 cd18 vss 2f $ wire estimate
xcentre19 cd18 cd19 vdd vss tdc_tap_copy
xcentre19dummy cd19 vdd vss tdc_sampler_dummy
cwcd19 cd19 vss 2f $ wire estimate
xstopmux cd19 calsample cal1 vss vss vdd vdd clksel sky130_fd_sc_hd__mux2_1
cwclksel clksel vss 2f $ wire estimate

* SAMPLE CLOCK DRIVER
xmdrive1n clkb clksel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first of two, sized as a tap
xmdrive1p clkb clksel vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ first of two, sized as a tap
cwclkb clkb vss 2f $ wire estimate
xmdrive2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 32 samplers and the spine
xmdrive2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ drives 32 samplers and the spine
cwclk clk vss 30f $ wire estimate, clock spine along 32 samplers

* SAMPLERS
xsampler0 tb0 clk q0 vdd vss tdc_sampler
cwq0 q0 vss 3f $ wire estimate, route to the logic
xsampler1 ta1 clk q1 vdd vss tdc_sampler
cwq1 q1 vss 3f $ wire estimate, route to the logic
xsampler2 tb2 clk q2 vdd vss tdc_sampler
cwq2 q2 vss 3f $ wire estimate, route to the logic
xsampler3 ta3 clk q3 vdd vss tdc_sampler
cwq3 q3 vss 3f $ wire estimate, route to the logic
xsampler4 tb4 clk q4 vdd vss tdc_sampler
cwq4 q4 vss 3f $ wire estimate, route to the logic
xsampler5 ta5 clk q5 vdd vss tdc_sampler
cwq5 q5 vss 3f $ wire estimate, route to the logic
xsampler6 tb6 clk q6 vdd vss tdc_sampler
cwq6 q6 vss 3f $ wire estimate, route to the logic
xsampler7 ta7 clk q7 vdd vss tdc_sampler
cwq7 q7 vss 3f $ wire estimate, route to the logic
xsampler8 tb8 clk q8 vdd vss tdc_sampler
cwq8 q8 vss 3f $ wire estimate, route to the logic
xsampler9 ta9 clk q9 vdd vss tdc_sampler
cwq9 q9 vss 3f $ wire estimate, route to the logic
xsampler10 tb10 clk q10 vdd vss tdc_sampler
cwq10 q10 vss 3f $ wire estimate, route to the logic
xsampler11 ta11 clk q11 vdd vss tdc_sampler
cwq11 q11 vss 3f $ wire estimate, route to the logic
xsampler12 tb12 clk q12 vdd vss tdc_sampler
cwq12 q12 vss 3f $ wire estimate, route to the logic
xsampler13 ta13 clk q13 vdd vss tdc_sampler
cwq13 q13 vss 3f $ wire estimate, route to the logic
xsampler14 tb14 clk q14 vdd vss tdc_sampler
cwq14 q14 vss 3f $ wire estimate, route to the logic
xsampler15 ta15 clk q15 vdd vss tdc_sampler
cwq15 q15 vss 3f $ wire estimate, route to the logic
xsampler16 tb16 clk q16 vdd vss tdc_sampler
cwq16 q16 vss 3f $ wire estimate, route to the logic
xsampler17 ta17 clk q17 vdd vss tdc_sampler
cwq17 q17 vss 3f $ wire estimate, route to the logic
xsampler18 tb18 clk q18 vdd vss tdc_sampler
cwq18 q18 vss 3f $ wire estimate, route to the logic
xsampler19 ta19 clk q19 vdd vss tdc_sampler
cwq19 q19 vss 3f $ wire estimate, route to the logic
xsampler20 tb20 clk q20 vdd vss tdc_sampler
cwq20 q20 vss 3f $ wire estimate, route to the logic
xsampler21 ta21 clk q21 vdd vss tdc_sampler
cwq21 q21 vss 3f $ wire estimate, route to the logic
xsampler22 tb22 clk q22 vdd vss tdc_sampler
cwq22 q22 vss 3f $ wire estimate, route to the logic
xsampler23 ta23 clk q23 vdd vss tdc_sampler
cwq23 q23 vss 3f $ wire estimate, route to the logic
xsampler24 tb24 clk q24 vdd vss tdc_sampler
cwq24 q24 vss 3f $ wire estimate, route to the logic
xsampler25 ta25 clk q25 vdd vss tdc_sampler
cwq25 q25 vss 3f $ wire estimate, route to the logic
xsampler26 tb26 clk q26 vdd vss tdc_sampler
cwq26 q26 vss 3f $ wire estimate, route to the logic
xsampler27 ta27 clk q27 vdd vss tdc_sampler
cwq27 q27 vss 3f $ wire estimate, route to the logic
xsampler28 tb28 clk q28 vdd vss tdc_sampler
cwq28 q28 vss 3f $ wire estimate, route to the logic
xsampler29 ta29 clk q29 vdd vss tdc_sampler
cwq29 q29 vss 3f $ wire estimate, route to the logic
xsampler30 tb30 clk q30 vdd vss tdc_sampler
cwq30 q30 vss 3f $ wire estimate, route to the logic
xsampler31 ta31 clk q31 vdd vss tdc_sampler
cwq31 q31 vss 3f $ wire estimate, route to the logic

* CALIBRATION CLOCK GATES
xgatelaunch ckp cal1 vss vss vdd vdd ckl sky130_fd_sc_hd__and2_1
xgatep ckp cal1 vss vss vdd vdd cks sky130_fd_sc_hd__and2_1
xgaten ckn cal1 vss vss vdd vdd ckns sky130_fd_sc_hd__and2_1
xgatedummy ckn cal1 vss vss vdd vdd ckdummy sky130_fd_sc_hd__and2_1
cwckl ckl vss 2f $ wire estimate
cwcks cks vss 1f $ wire estimate
cwckns ckns vss 1f $ wire estimate

* ONE-SHOT
xarm ckl start vss vss vdd vdd armed sky130_fd_sc_hd__dfxtp_1
xarmed ckl armed vss vss vdd vdd armedlate sky130_fd_sc_hd__dfxtp_1
xwindow armedlate armed vss vss vdd vdd window sky130_fd_sc_hd__and2b_1
xfire ckl window vss vss vdd vdd fire sky130_fd_sc_hd__dlclkp_1
xhold window ckl vss vss vdd vdd windowheld sky130_fd_sc_hd__dlxtn_1
xdisarm armed vss vss vdd vdd disarm sky130_fd_sc_hd__inv_1
xsetl fire launch vss vss vdd vdd launchb sky130_fd_sc_hd__nor2_1
xsetr disarm launchb vss vss vdd vdd launch sky130_fd_sc_hd__nor2_1
cwarmed armed vss 2f $ wire estimate
cwarmedlate armedlate vss 2f $ wire estimate
cwwindow window vss 2f $ wire estimate
cwfire fire vss 2f $ wire estimate
cwwindowheld windowheld vss 2f $ wire estimate
cwdisarm disarm vss 2f $ wire estimate
cwlaunchb launchb vss 2f $ wire estimate
cwlaunch launch vss 2f $ wire estimate

* CALIBRATION SAMPLE CLOCK
xwindowp cal0 window vss vss vdd vdd windowp sky130_fd_sc_hd__and2b_1
xwindown windowheld cal0 vss vss vdd vdd windown sky130_fd_sc_hd__and2_1
xsamplep cks windowp vss vss vdd vdd samplep sky130_fd_sc_hd__dlclkp_1
xsamplen ckns windown vss vss vdd vdd samplen sky130_fd_sc_hd__dlclkp_1
* symmetric merge, so the ckp and ckn samples see the same delay
xmmergena samplecalb samplep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down on either sample pulse
xmmergenb samplecalb samplen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down on either sample pulse
xmmergepa1 mergeu samplep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacks in opposite order balance the pins
xmmergepb1 samplecalb samplen mergeu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacks in opposite order balance the pins
xmmergepb2 mergev samplen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacks in opposite order balance the pins
xmmergepa2 samplecalb samplep mergev vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacks in opposite order balance the pins
xmmergeoutn samplecal samplecalb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a tap inverter
xmmergeoutp samplecal samplecalb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half a tap inverter
cwwindowp windowp vss 2f $ wire estimate
cwwindown windown vss 2f $ wire estimate
cwsamplep samplep vss 2f $ wire estimate
cwsamplen samplen vss 2f $ wire estimate
cwsamplecalb samplecalb vss 2f $ wire estimate
cwsamplecal samplecal vss 2f $ wire estimate

* CALIBRATION DELAY
xcaldelay0 samplecal cs0 vdd vss tdc_tap_copy
xcaldelay0dummy cs0 vdd vss tdc_sampler_dummy
cwcs0 cs0 vss 2f $ wire estimate
xcaldelay1 cs0 cs1 vdd vss tdc_tap_copy
xcaldelay1dummy cs1 vdd vss tdc_sampler_dummy
cwcs1 cs1 vss 2f $ wire estimate
xcaldelay2 cs1 cs2 vdd vss tdc_tap_copy
xcaldelay2dummy cs2 vdd vss tdc_sampler_dummy
cwcs2 cs2 vss 2f $ wire estimate
xcaldelay3 cs2 cs3 vdd vss tdc_tap_copy
xcaldelay3dummy cs3 vdd vss tdc_sampler_dummy
cwcs3 cs3 vss 2f $ wire estimate
xcaldelay4 cs3 cs4 vdd vss tdc_tap_copy
xcaldelay4dummy cs4 vdd vss tdc_sampler_dummy
cwcs4 cs4 vss 2f $ wire estimate
xcaldelay5 cs4 cs5 vdd vss tdc_tap_copy
xcaldelay5dummy cs5 vdd vss tdc_sampler_dummy
cwcs5 cs5 vss 2f $ wire estimate
xcaldelay6 cs5 cs6 vdd vss tdc_tap_copy
xcaldelay6dummy cs6 vdd vss tdc_sampler_dummy
cwcs6 cs6 vss 2f $ wire estimate
xcaldelay7 cs6 cs7 vdd vss tdc_tap_copy
xcaldelay7dummy cs7 vdd vss tdc_sampler_dummy
cwcs7 cs7 vss 2f $ wire estimate
xcaldelay8 cs7 cs8 vdd vss tdc_tap_copy
xcaldelay8dummy cs8 vdd vss tdc_sampler_dummy
cwcs8 cs8 vss 2f $ wire estimate
xcaldelay9 cs8 calsample vdd vss tdc_tap_copy
xcaldelay9dummy calsample vdd vss tdc_sampler_dummy
cwcalsample calsample vss 2f $ wire estimate
.ends tdc
