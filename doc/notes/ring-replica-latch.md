# Replica latch

## What failed

The first replica cell held its inp gate at VDD and its inn gate on vrep, so the off side saw the same gate level as the low side of a ring cell. At 100 uA of tail current the replica output swung between 1.07 V and 1.64 V at about 400 MHz instead of settling at vref, and the ring swing read 44% high (dev testbench, tt_27C_1v80, schematic).

## Cause

With inn on vrep, a rise in vrep steers tail current to the off side, which lowers the current in the vrep load and raises vrep further. This positive loop through the shared tail has a gain of about gm·R/2, well above one, so the replica latched and, together with the amplifier, relaxed back and forth.

## Fix

The inn gate of the replica is tied to vss, so the off side carries no current and the replica has no internal loop. The small current that the off side of a ring cell still conducts is covered by the choice of the replica finger count, which was made from the oscillating ring.
