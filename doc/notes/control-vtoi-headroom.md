# Control path: V-to-I headroom at the top code

## What failed

With Rload = Rdeg near 935 Ω at tt and a w=40 l=0.5 pass device, the V-to-I lost regulation at the top code (band 15, fine 255) at hot corners. At ss_125C_1v71 the tail carried 501 uA for 545 uA of DAC current, and at ff_125C_1v71 676 uA for 879 uA. The constant-gm current rises by about 1.6 times from tt to ff at 125 °C, so the drop across Rdeg reached 0.76 V, the pass device went into triode and its gate (d1) fell until the amplifier's sink left saturation.

## Fix

- Rload and Rdeg are now res_high_po w=5.73 l=13 (about 790 Ω at tt). At the top code the drop is 0.50 V at tt, counting the 100 uA of the amplifier.
- The pass device is pfet_01v8_lvt w=160 l=0.5, so its gate stays above 0.5 V at ss_125C_1v71.

At ss_125C_1v71 the top code now gives 525 uA, with a small-signal gain of 0.76 from iin to the tail (control_dc bench, schematic).

## Still open

At ff_125C_1v71 (a crossing, not a sign-off corner) the DAC current at the top code is 1.7 times the tt value and the upper bands still compress. The sweep stays monotonic, but the last band step is 17 uA against 44 uA lower down and the gain from iin to the tail is 0.17 at the top code. The ring needs a much smaller code than that for 800 MHz at this corner, because the swing there is 0.60 V, so we keep the resistor rather than give up noise at every corner.

The pass devices have since moved to l=0.35 for speed (see the control-code-step note). On the trees after the noise redesign the ss top code compresses again: the small-signal gain from iin to the tail at band 15, fine 255 is 0.40 on 6ef8c2b and 0.32 on 57800bb (control_dc bench, ss_125C_1v71), and the smallest band step is 26.8 and 28.8 uA against a mean near 58 uA.

xrload and xrdeg are now w=7.5 l=13 (about 600 Ω at tt). At ss_125C_1v71 the top code gives vs 1.227 V against 1.114 V before (0922008). With the first stage plates of that work the gain from iin to the tail at band 15, fine 255 was 1.73 against 0.32, and the smallest band step 57.9 uA (control_dc bench at 7bf3001). The runs are in the note Ring headroom for extraction.
