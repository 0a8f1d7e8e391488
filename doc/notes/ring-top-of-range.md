# Top of the ring's range

## What failed

With two 4 um load fingers the ring frequency folded back at the top of the current range. At ss_n40C_1v71 it rose to 1007 MHz at 450 uA, then fell to 917 MHz at 560 uA and 637 MHz at 700 uA. At ss_125C_1v71 it peaked at 979 MHz (dev testbench, schematic, bench tail mirror).

## Cause

pgate reached ground near 450 uA, so the load resistance could not fall further. Beyond that point the swing grows with the current, the output common mode falls, and the tail devices leave saturation, which slows the stage. A falling tuning curve would make the band search keep a band that is too high, and it would reverse the sign of the fine code's gain inside the loop.

## Fix

The loads were widened to three 4 um fingers. pgate now stays above 0.07 V up to 560 uA at the slow corners. At 700 uA and ss_n40C_1v71 it reaches ground again, but the frequency still rises over the whole 60 to 700 uA table at all five corners run (see the design note). The wider loads cost about 4% of frequency at a given current, which moved 800 MHz at tt from 278 uA to 292 uA.
