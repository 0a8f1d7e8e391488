# Buffer duty cycle under mismatch

## What failed

With the first sizes (first and second inverters at nfet 0.42 um and pfet 1.0 um, all at 0.15 um), six mismatch samples at tt_27C_1v80 gave a ck_tile duty cycle from 36% to 56% against 50% without mismatch. The dev testbench drove both buffers from an 800 MHz sine with a third harmonic behind 1.5 kOhm, and fed the clock switch and tile load (schematic).

## Cause

The self-bias cancels the offset of the first inverter only. The second inverter compares the first one's output with its own threshold, and with devices of 0.06 to 0.15 um2 their threshold offsets reach several tens of mV. In one sample the second inverter's threshold sat about 85 mV from the first one's bias point. At 800 MHz the first stage has a gain of only about 2, so the second stage switches on a slow, small waveform and each mV of offset moves the edge by about 0.5 ps. The third inverter, driven by a weak second stage, added its own share.

## Fix

The chain was widened: first inverter nfet 1.26 um and pfet 3.0 um, second nfet 2.52 um and pfet 6.0 um, third and driver nfet 3.0 um and pfet 7.2 um. On the same samples the tile duty cycle now moves by at most 1.2% from its value without mismatch. The input capacitance rose from 15 to 18 fF at tt, and the coupling capacitor went to 14 um x 14 um to keep the high-pass corner at 6.3 MHz (tt) and 6.9 MHz (ff_n40C_1v89).

Widening the chain a further third cut the spread by about a third on two of the samples, but added 1.6 fF of input load and 0.17 mW of standing current to each buffer, so we stopped at the sizes above.

## Spread with the quiet DCO

With the six-fold replica cell (ea0f7c0) the 12 CI samples at ff_n40C_1v89 gave a sigma of 0.344% in the lowest duty and 0.475% in the highest, and 0.605% and 0.519% at ss_125C_1v71 after the second pfet went to 7.5 um (52fbfce). The spread stayed near these figures, and the miss at ff came from the centring (see the note on the buffer duty cycle at ff).
