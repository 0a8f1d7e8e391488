# Loop deck operating point at ff_n40C_1v89

In the CI run of the loop bench, the ff corner stopped in its tuning step. The run of the whole analog deck on the loop's own loads, with static codes and its oscillator and buffers started by `.ic` from the settled DCO, found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which ramps the supplies and loses the settled state. That 60 ns run took 35 minutes and read 692.29 MHz, 108 MHz below the DCO deck, so the bench asked for fine code 378 and failed. The loop rows therefore have no figure at ff (`lock_corners`, and `power_mw` at that corner).

What was run afterwards, outside CI, on copies of that deck:

| Try | Operating point |
|---|---|
| the same deck without the `.ic` lines | converges by true gmin stepping |
| the same deck with `.options rshunt=1e12` | fails as before, then the transient operating point |
| the settled state taken where both buffer outputs sit farthest from mid-supply, instead of the last point | fails as before |
| `uic` with the settled state, every other node from zero | no operating point is needed, but ck_main ran at 265 to 267 MHz from 40 to 60 ns, so the start from zero upsets the ring |
| `.nodeset` in place of `.ic` for the settled state | converges by true gmin stepping (215 s for the 60 ns run), but the ring restarts from its DC point: ck_main ran at 861.9 MHz in the first 10 ns and then 802.76, 802.49, 802.16, 801.94 and 801.90 MHz in the 10 ns windows that followed |

The last points of the settled runs at all three corners already had both buffer outputs at a rail, so a clock caught mid-edge is not the cause. The failure comes from holding the oscillator's nodes at their oscillating values while the divider, TDC and clock switch at -40 °C look for their own DC state, and it does not appear at tt or ss. The next try is to start with `uic` from a full state: the settled DCO, and the divider, TDC and switch nodes from an operating point of the deck without `.ic`. With `.nodeset` the deck starts, but the settled state is lost, and the drift it brings is the one the snapshot was made to avoid.

The same operating point also stood at the start of the first transistor run at ff (a development run with `signoff sim`), which was stopped after 26 minutes.

## Time step and run-to-run spread

The same tuning deck at ff, fine 153, read 800.119 MHz in the CI run and 801.231 MHz when the identical deck file was run again by hand, with 13,344 and 13,388 time points. Three hand runs agreed to the bit, with and without `OMP_NUM_THREADS=1`, so the cause of the CI run's different step sequence is not known. At a 25 ps maximum step the trapezoidal rule's phase error is about 0.12% (doc/notes/loop-tuning-settling.md), and a change in the step sequence moves the frequency within that error. A figure that must hold to one fine LSB (0.04 to 0.06%) needs a smaller step in the tuning decks.
