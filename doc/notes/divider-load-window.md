# Divider: mixed code at the load edge

## What failed

In the first functional run at tt and 800 MHz, one period counted 15 where the code changed from 13 to 14. The change reached the n pins within a few tens of picoseconds of the ck edge that loads the counter. Bit 0 was still taken from the old code and bit 1 already from the new one, so the counter loaded 01111.

## Cause

n comes from the logic clocked by ref, so it is asynchronous to ck. The five bits reach the count flops through paths of different depth (nand2 and nand2 for bit 0, and3 and nand2 for bits 1 to 3), so there is a window around the load edge in which some bits are sampled old and some new. No single-edge capture can close this window for an asynchronous binary bus.

## Fix

The design keeps the single sampling edge and states the window as a timing rule for the logic. The load edge is placed two ck periods after the edge that raises div, and the window was measured in a dedicated run (testbench run `window`: a change from 13 to 14 swept in 25 ps steps around the load edge after an align release). At tt_27C_1v80, 800 MHz, schematic, in the run of `make divider` on 2026-12-22 (the divider built from its `tspc_flop` leaf, typical header from the kit, outside signoff), a change of n1 at the pin 188 ps or more before the ck edge was taken cleanly and one 57 ps or less before it was cleanly ignored until the next load; the 5 changes in between (25 ps apart) gave mixed codes. The first figures of this note, 157 ps and 38 ps, came from an earlier state of the divider and its bench and were not reproduced by that run, so they are replaced.

The testbench now changes n half a ck period away from any ck edge in its functional run, so the counts it checks are those of the counting logic and not of the window.
