# Buffer high-pass corner above 10 MHz

## What failed

The first cut of the output buffer had a 130 fF coupling capacitor and a 500 kOhm feedback resistor. An AC run at tt_27C_1v80 (dev testbench, schematic) put the high-pass corner at 26 MHz, against a limit below 10 MHz.

## Cause

The feedback resistor is bridged across an inverter with a DC gain of about 9, so the gate sees it divided by 1 + A (Miller). The corner is (1 + A) / (2 pi R C), three times what R C alone suggests.

## Fix

The capacitor went to 12 um x 12 um (about 300 fF) and the resistor to 800 kOhm. The corner is now 7.9 MHz at tt, 6.4 MHz at ss_125C_1v71 and 8.9 MHz at ff_n40C_1v89. A larger resistor would lower it further but adds parasitic capacitance at the gate, which the ring sees as load, so we kept the resistor as short as the limit allows and grew the capacitor instead.
