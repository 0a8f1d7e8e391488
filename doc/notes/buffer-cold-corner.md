# Buffer duty cycle at ss_n40C_1v71

## What failed

At the crossing corner ss_n40C_1v71 the buffer alone gave a duty cycle of 44.3% at ck_tile, and the tile clock through the switch 40.6%, against 45 to 55%. This was one nominal run of the dev testbench, with an 800 MHz sine and third harmonic of 0.4 V behind 1.5 kOhm (schematic). The limit is the specification's, and this corner is outside the three sign-off corners. The other crossing, ff_125C_1v71, gave 50.0% at ck_tile and 52.7% at the tile.

## Cause

At slow process, -40 C and 1.71 V the thresholds of nfet_01v8 and pfet_01v8 add up to nearly the supply. The self-biased first inverter then sits in weak inversion, with a DC gain of 4.6 against 10 at tt and a standing current of 11 uA. Its output edges at 800 MHz are slow and unequal, and the later inverters and the switch add to the error (the switch alone moves the duty cycle by -3.7% here).

## Status

Not mended. Candidate fixes are low-threshold devices in the first two inverters (pfet_01v8_lvt needs at least 0.35 um length) or a wider first stage. Either changes the input load and the power, so it must be checked against the ring's frequency plan. The case is listed as open, and the full testbench has not been run at this corner.
