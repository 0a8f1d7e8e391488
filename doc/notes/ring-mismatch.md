# Ring swing under mismatch

## What failed

A 10-sample mismatch run at tt_27C_1v80 (dev testbench, schematic, seeds 1 to 10, 130 and 290 uA of tail current) spread the swing error far wider than the nominal design suggests:

| Tail current | Frequency | Mean error | Sigma | Worst samples |
|---|---|---|---|---|
| 130 uA | 412 MHz | -5.6% | 9.2% | -18.5%, +11.6% |
| 290 uA | 810 MHz | -3.0% | 6.6% | -12.2%, +9.5% |

The specification's swing row carries no sample count, so the osc testbench does not run this case. It remains open.

## Cause

Two effects multiply:

- The ratio of the ring cell's tail current to the replica's varies with a sigma of about 2.7% between samples (operating point of the same run). Both tails are built from the shared 3 um / 0.3 um unit, which is fixed by the V-to-I.
- The swing moves 2.1 to 2.2 times as much as the replica current. A 2% extra current drawn from the replica tail lowered the swing by 4.1% at 130 uA and 4.4% at 290 uA (tt). The pfet_01v8 loads run close to saturation (see the note on load linearity), so the static drop at the full ring current is about 1.9 times the replica's 0.4 V, and small current errors are amplified.

The amplifier offset adds less. Its pair was enlarged to 8 um / 1 um and its mirrors to 3 um / 1.5 um, which brought the sigma of vrep - vref from about 7 mV to about 5 mV, but the swing spread did not change.

## Options

Both options need a change to the plan, so neither is in the design.

- pfet_01v8_lvt loads. Three 2.5 um / 0.35 um fingers a side with no parallel resistor gave a sigma of 4.8% at 434 MHz and 2.8% at 848 MHz in the same kind of run, about half of the present figures. The nominal error then sits from -10% to -2% over the corners, so the replica ratio would need re-centring (for example with replica loads a little narrower than the ring's).
- A larger tail unit, shared with the V-to-I, would cut the tail ratio spread by the square root of its area.
