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
| coupling capacitor | cap_mim_m3_1 14 um x 14 um (about 400 fF) | about 50 times the gate it drives, so 95% of the swing arrives |
| feedback resistor | res_high_po 0.35 um x 800 um (800 kOhm) | high-pass corner below 10 MHz at every corner, with the Miller gain of the first stage |
| first inverter | nfet_01v8 1.26/0.15, pfet_01v8 3.0/0.15 | input load against the gain that drives the second stage, threshold near VDD/2 |
| second inverter | nfet 2.52/0.15, pfet 6.0/0.15 | its offset sets the duty error under mismatch |
| third inverter | nfet 3.0/0.15, pfet 7.2/0.15 | same ratio |
| driver | nfet 3.0/0.15, pfet 7.2/0.15 | 20 to 30 fF of clock load with edges near 50 ps |

Every stage has the same pfet to nfet ratio, so the thresholds of the later stages follow the first one's bias point over the corners. A skewed ratio would move the duty cycle by a different amount at 400 and 800 MHz. The self-bias cancels the offset of the first inverter only, so the second inverter is made large enough to hold the mismatch spread of the duty cycle near 1% (see the note on buffer mismatch).

## Small-signal figures

From an AC run of one buffer with 15 fF on its output (dev testbench, schematic):

| Corner | High-pass corner | DC gain of first stage | Input capacitance at 800 MHz |
|---|---|---|---|
| tt_27C_1v80 | 6.3 MHz | 10.1 | 18.5 fF |
| ss_125C_1v71 | 5.6 MHz | 10.5 | 21.5 fF |
| ff_n40C_1v89 | 6.9 MHz | 8.7 | 15.7 fF |
| ss_n40C_1v71 | 5.2 MHz | 4.6 | 21.3 fF |
| ff_125C_1v71 | 6.3 MHz | 8.6 | 15.7 fF |

About 13 fF of the input capacitance is the parasitic capacitance of the long feedback resistor at its gate end, seen through the coupling capacitor. The ring should count 16 to 22 fF on each of outp and outn.

At ss_n40C_1v71 the first inverter sits near the sum of the two thresholds, so its gain and current fall. The chain still squares the signal up, but this is the corner with the least margin.

## Start-up

The high-pass time constant is about 20 ns. The balanced operating point of the ring is about 40 mV above the mean of the oscillating ring, so a testbench that starts from the operating point sees a duty error of about 20% that decays over 100 ns. The buffer testbench removes most of that error by starting each buffer gate with an initial condition derived from the short frequency search, which measures the ring's oscillating mean.

## Results

Duty cycle of the tile clock from the buffer testbench (nominal runs, schematic):

| Corner | duty_min_pct | duty_max_pct | Buffers at 800 MHz (both) |
|---|---|---|---|
| tt_27C_1v80 | 49.54 | 50.32 | 0.50 mW |
| ss_125C_1v71 | 50.43 | 52.14 | 0.47 mW |
| ff_n40C_1v89 | 48.55 | 49.09 | 0.59 mW |

Mismatch was checked on the dev testbench only (sine-driven buffers with the switch and tile load, at 800 MHz). Against the nominal run, the tile duty cycle moved by -1.2 to 0.0% over four samples at tt_27C_1v80, -1.6 to -0.2% over three at ss_125C_1v71 and -0.8 to -0.3% over three at ff_n40C_1v89. These runs leave out the ring's own mismatch. The 12-sample runs of the buffer testbench have not been made.

At the crossings the buffer alone gave 44.3% at ss_n40C_1v71, which fails (see the note on the cold corner), and 50.0% at ff_125C_1v71.
