# TDC: slow or intermediate output near a tap edge

## What failed

In the tt offset sweep (schematic, 25 ps steps, revision before the centring change) one output, q26 at +400 ps, was still low 2 ns after the stop edge and then rose slowly. It reached 1.37 V after about 5 ns and stayed there until the clock fell. The bench counts such outputs (late_output_changes, undecided_outputs) instead of stopping.

## Cause

The stop edge arrived while tap 26 was switching. The TSPC second stage then stopped part way through its discharge, and its node floats at an intermediate level while the clock is high. Neither the third stage nor the output inverter regenerates, so the output settles at a level set by a ratio, not at a rail. The later runs met the same effect again (q17 at +48 ps in a tt timing run, where the output sat at 1.31 V and fell to 0.07 V when the clock fell, and two outputs in the ss sweep), so the window is wider than the picosecond that a bench of single samplers suggested.

## Status

Not fixed. For offsets within a few picoseconds of a tap edge the logic's input flop can see a degraded level, or a level that changes near the falling edge of ref when the sampler clock (stop) falls at the same time. A weak keeper from q back to the third-stage node would turn the output pair into a latch and restore the rail. It was tried only in the single-sampler bench, where the run did not land in the window, so no result can be quoted for it.
