# Control path: PMOS device choice

## What failed

The first constant-gm core used pfet_01v8 (w=16, l=2) for its mirror. At tt it settled with pg at 0.1 V and M2 in triode, so the loop of the core never reached its intended point. A probe of pfet_01v8 (w=10, l=1, Vsd = 0.9 V) gave 0.9 uA at Vsg = 1.0 V at tt and 54 nA at ss, -40 °C. The threshold is close to 1 V, which leaves no headroom for a mirror diode at 1.71 V.

The start-up pull-up was first a pfet_01v8 w=0.42 l=20. At ss_n40C_1v71 ngspice stops with a fatal BSIM parameter check (negative Pclm) in that size bin, so the whole deck fails.

## Fix

- Every PMOS that carries signal current in the control path (bias mirror, fine DAC mirror, error amplifier, V-to-I pass device) is pfet_01v8_lvt. The same probe gave 87 uA at Vsg = 1.0 V at tt and 44 uA at ss cold.
- The start-up pull-up is pfet_01v8 w=0.42 l=10, which simulates at every corner and sinks about 1 uA at ss cold.

Other blocks that use pfet_01v8 near 1 V of Vsg should expect the same shortage of headroom at ss and 1.71 V.
