# TDC: calibration code offset and merge skew

## What failed

In the first calibration run at tt (schematic, cal1 = 1, ckp and ckn at 800 MHz) the ckp code read 0 and the ckn code read 13. The ckp sample reached the samplers before the launched edge had passed tap 0, so that code saturated and the half period could not be measured.

After the sample path was lengthened, the ckp and ckn codes were 4 and 20, a difference of 16 taps where about 18 were expected. Internal waveforms showed the ckp and ckn sample pulses 621 ps apart at the clock gates, as they should be, but 607 ps apart after the sky130_fd_sc_hd__or2_1 that merged them. The rest of the shortfall came from the sampler clock arriving about 18 ps earlier when more samplers held a one, because the clock load of a TSPC sampler depends on its state.

## Cause

- The launch passes the one-shot latch, the start mux, the rail split and four lead stages before tap 0, while the sample pulse passed only the merge gate and the clock driver.
- The two inputs of a two-input OR differ in delay because of the order of the series pfets, by 14 ps here.

## Fix

- Ten tap copies (the centring stage with its load) follow the merge, so the ckp code sits a few taps above zero and tracks the tap delay over the corners. With 625 ps at 23 ps per tap at ff, the ckn code still fits in 32 taps.
- The merge is a transistor NOR whose pull-up is two series stacks in opposite order, so both inputs see the same delay.
- The state-dependent clock delay affects the normal sweep in the same way, so it is part of the tap delay that the slope gives and largely cancels in the comparison. It is not removed.
