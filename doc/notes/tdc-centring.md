# TDC: code at zero offset

## What failed

With 20 centring stages sized as the tap (nfet 2.0 um, pfet 4.5 um), the tt sweep (schematic, 12.5 ps resolution) put zero offset at 0.83 of bin 15, so the code at lock read 15, not 16. Bin 16 was centred at +25 ps.

Halving the first clock driver inverter, to slow the stop path, made it 10 ps faster instead. The smaller inverter unloads the kit mux that drives it by more than its own delay grows. The timing run at tt then read 15 at +16 ps and at -18 ps.

## Cause

A centring stage carries a sampler dummy, a coupling dummy and a wire estimate, but not the second rail. It runs at 32.5 ps in a chain of its own at tt, while a pseudo-differential tap runs at 34.4 ps.

## Fix

The centring stages (and the ten calibration delay stages, which are the same cell) are now nfet 1.8 um and pfet 4.0 um, 33.6 ps each in the same chain bench, which adds about 23 ps over 20 stages. At tt the sampler clock now follows the stop port by 987 ps instead of 962 ps. Shifting the measured transitions by the extra 25 ps places zero offset near the middle of bin 16, about -19 ps to +18 ps. The check offsets of the tt run confirm the code (see the design note). The stages track the tap delay over the corners because they are the same kind of inverter with similar loads.
