# Buffer testbench start-up and band-change settling

## What failed

The first buffer testbench started the ring from its operating point and read the tile duty cycle after 20 ns. At tt_27C_1v80 the duty cycle read 30% at first and took about 100 ns to reach 50% (schematic). After a band change from 800 to 400 MHz it dropped to 37% and took about 130 ns to recover.

## Cause

The operating point holds the ring balanced, with both outputs at the balanced level (1.64 V at tt). The oscillating ring has a mean about 40 mV lower, and the coupling capacitor of each buffer is charged to the balanced level. The gate of the first inverter therefore starts 40 mV off its bias point and recovers with the high-pass time constant of about 25 ns. A band change moves the ring's mean again (by about 11 mV from 800 to 400 MHz at tt) while the replica loop resettles pgate over about 30 ns, and the buffer follows with the same time constant.

This is not a fault of the buffer in use, because a hop returns the tile to the DCO only after the loop has relocked, microseconds later. It is a cost of the testbench.

## Fix

The testbench now starts each buffer gate with an initial condition. The frequency search measures, for each search code, the ring's oscillating mean and the settled gate bias. The settled bias is found by one Newton step on the means of the gate and of the first inverter's output over two halves of the search window. Both are interpolated to the target frequency and the gate is started at the settled bias less the ring's shift. With the final buffer sizes the duty cycle is then within about 0.5% of its settled value 55 ns after the start.

After a band change the settling is slower still. With the final sizes the tile duty cycle at 400 MHz fell to 39% and recovered with a time constant of about 55 ns, because the averaged gain of a switching inverter is well below its small-signal gain. The testbench therefore measures the 400 MHz duty cycle in a run of its own that starts at the 400 MHz code, and the hop run checks only the pulse widths after the band change.

The duty windows opened at 15 ns once the DCO reached tile_clk within a few ns. At ff and ss the duty was then within 0.2% of its later value from the first cycle. At tt the 400 MHz gate start was low, because no search code near 400 MHz gives the five rising edges that the estimate needs, and the duty still rose by about 0.5% from the window to 100 ns.

The 800 MHz window now opens at 10 ns, and the 400 MHz window keeps 15 ns. In the nominal runs at d57b914 the 400 MHz duty fell from its first cycle at 5.6 ns by 0.4% at tt and 0.3 to 0.4% at ff before it flattened, and in ff sample 10006 it fell from 52.3% at 5.5 ns to 51.9% at 10.5 ns and 49.7% at 38 ns. From 8 ns the 800 MHz duty stayed within about 0.1% of the range of its later cycles in the same runs, and the largest of those moves came from cycles around the reference edge at 15.2 ns (see the section on the buffer bench in the note on run time).
