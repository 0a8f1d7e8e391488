# Output buffer

Each output of the low-swing ring (about 0.40 V between VDD - 0.4 V and VDD) is turned into a full-swing clock by an AC-coupled, self-biased inverter followed by three CMOS inverters, as in Phase-Locked Loops, Lecture 42 (slide at 00:15). A cap_mim_m3_1 capacitor passes the ring swing to the gate of the first inverter, and a res_high_po resistor from that inverter's output back to its gate holds the gate at the inverter's own threshold. The offset of the first inverter therefore cancels. Only the offset of the second inverter remains, and it is divided by the gain of the first.

Two instances hang on outp and outn of the last ring stage, so both ring outputs carry the same load. The first clocks the divider and the TDC's ckp, and the second feeds the clock switch and the TDC's ckn.

All figures here are from schematic simulation with junction areas and estimated wire loads.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | one ring output, 0.40 V swing near VDD, 400 to 1250 MHz |
| out | output | full-swing clock, non-inverting |
| vdd, vss | supply | |

## Sizes

| Device | Size | Reason |
|---|---|---|
| coupling capacitor | cap_mim_m3_1 14 um x 14 um (about 400 fF) | about 25 times the gate it drives, so over 90% of the swing arrives |
| feedback resistor | res_high_po 0.35 um x 800 um (800 kOhm) | high-pass corner below 10 MHz at every corner, with the Miller gain of the first stage |
| first inverter | nfet_01v8_lvt 1.89/0.15, pfet_01v8_lvt 4.5/0.35 | low threshold keeps it out of weak inversion at ss and -40 °C, threshold near VDD/2 |
| second inverter | nfet_01v8_lvt 2.52/0.15, pfet_01v8_lvt 7.5/0.35 | same devices as the first, so its threshold follows the bias point. The pfet is 25% over the first stage's ratio, which centres the tile duty cycle between ff at 400 MHz and ss at 800 MHz (see the note on the duty cycle at ff) |
| third inverter | nfet 3.0/0.15, pfet 7.2/0.15 | same ratio |
| driver | nfet 3.0/0.15, pfet 7.2/0.15 | 20 to 30 fF of clock load with edges near 50 ps |

The first two stages use the same low-threshold devices, so the second stage's threshold follows the first one's bias point over the corners. The third inverter and the driver use standard devices with the first sizes' ratio. They see full-swing edges, so the step in threshold between stages 2 and 3 moves the duty cycle by less than 0.1% (variant C in the note on the cold corner). The self-bias cancels the offset of the first inverter only, so the second inverter is made large enough to hold the mismatch spread of the duty cycle near 1% (see the note on buffer mismatch).

## Small-signal figures

From an AC run of one buffer with 15 fF on its output (dev testbench, schematic), with the first sizes (standard-threshold first and second inverters). These runs have not been repeated for the present sizes.

| Corner | High-pass corner | DC gain of first stage | Input capacitance at 800 MHz |
|---|---|---|---|
| tt_27C_1v80 | 6.3 MHz | 10.1 | 18.5 fF |
| ss_125C_1v71 | 5.6 MHz | 10.5 | 21.5 fF |
| ff_n40C_1v89 | 6.9 MHz | 8.7 | 15.7 fF |
| ss_n40C_1v71 | 5.2 MHz | 4.6 | 21.3 fF |
| ff_125C_1v71 | 6.3 MHz | 8.6 | 15.7 fF |

About 13 fF of the input capacitance is the parasitic capacitance of the long feedback resistor at its gate end, seen through the coupling capacitor. The ring should count 16 to 22 fF on each of outp and outn.

At ss_n40C_1v71 the first sizes' inverter sat near the sum of the two thresholds, so its gain and current fell, and the buffer failed there (see the note on the cold corner).

## Start-up

The high-pass time constant is about 20 ns. The balanced operating point of the ring is about 40 mV above the mean of the oscillating ring, so a testbench that starts from the operating point sees a duty error of about 20% that decays over 100 ns. The buffer testbench removes most of that error by starting each buffer gate with an initial condition derived from the short frequency search, which measures the ring's oscillating mean.

## Results

The present sizes are judged in the note on the buffer duty cycle at ff, with 12 mismatch samples at tt and ss and 40 at ff. The figures below are from the earlier sizes with the second pfet at 5.4 um and the ring before the six-fold replica cell.

Duty cycle of the tile clock from the buffer testbench (nominal runs, schematic, runs in /work/runs/corners/exp/final):

| Corner | duty_min_pct | duty_max_pct | min_pulse_ns | Buffers at 800 MHz (both) |
|---|---|---|---|---|
| tt_27C_1v80 | 50.07 | 50.53 | 0.615 | 0.84 mW |
| ss_125C_1v71 | 50.55 | 51.73 | 0.603 | 0.66 mW |
| ff_n40C_1v89 | 47.42 | 48.84 | 0.595 | 1.26 mW |

With the first sizes the same runs gave 49.54 to 50.32% (tt), 50.43 to 52.14% (ss_125C_1v71) and 48.55 to 49.09% (ff_n40C_1v89), at 0.50, 0.47 and 0.59 mW.

Mismatch was checked with the first sizes on the dev testbench only (sine-driven buffers with the switch and tile load, at 800 MHz). Against the nominal run, the tile duty cycle moved by -1.2 to 0.0% over four samples at tt_27C_1v80, -1.6 to -0.2% over three at ss_125C_1v71 and -0.8 to -0.3% over three at ff_n40C_1v89. These runs leave out the ring's own mismatch. The 12-sample runs of the buffer testbench have not been made.

With the first sizes the buffer failed at ss_n40C_1v71 (see the note on the cold corner). With the present sizes every crossing passes on the full testbench, from 46.24% at ss_n40C_1v71 to 53.06% at ff_125C_1v71 (see the crossings note).
