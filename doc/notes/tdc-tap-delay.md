# TDC: tap delay at tt above the window

## What failed

The tt offset sweep (schematic, 25 ps steps and one bisection pass) gives a tap delay of 35.5 ps from the code slope, against a window of 33 to 35 ps. A bench of the bare pseudo-differential chain with the same loads gave 34.4 ps.

## Cause

The sampler clock load depends on the states of the samplers, and the clock reaches them about 1 ps sooner for each extra one in the word. The clock therefore moves against the edge as the code rises, and the slope that the logic sees is the chain delay plus about 1 ps.

## Fix

Not applied yet. Widening the tap inverters by about 5% (nfet 2.1 um, pfet 4.7 um) should bring the slope to about 34 ps. A stronger second clock driver stage would shrink the state dependence at some cost in power. Either change needs the sweep repeated at every corner.
