# TDC: tap delay at tt above the window

## What failed

The tt offset sweep (schematic, 25 ps steps and one bisection pass) gave a tap delay of 35.5 ps from the code slope, against a window of 33 to 35 ps. A bench of the bare pseudo-differential chain with the same loads gave 34.4 ps. Rerun on the present netlist with 25 ps steps and no bisection, the code slope is 35.84 ps.

## Cause

The sampler clock load depends on the states of the samplers, and the clock reaches them about 1 ps sooner for each extra one in the word. The clock therefore moves against the edge as the code rises, and the slope that the logic sees is the chain delay plus about 1 ps.

## Fix

Not applied. We tried widening the tap inverters by 5% and 10% (nfet 2.2 um, pfet 4.95 um at 10%), with the tap copies of the centring and calibration delays widened by the same share (nfet 1.98 um, pfet 4.4 um) so the centring still tracks the chain. Only part of a tap's load is its own next stage, so 10% of width gives about 4% of delay.

## Attempts

tdc bench with 25 ps coarse steps, no bisection and calibration at 50% duty (schematic, runs in /work/runs/corners/tdc under pre_, tapB_ and tapC_).

| Taps (nfet / pfet, um) | Corner | Tap from the code slope (ps) | Code at zero | Calibration ckp / ckn | ckn - ckp against 625 ps over the tap (taps) | Power (mW) |
|---|---|---|---|---|---|---|
| 2.0 / 4.5 | tt_27C_1v80 | 35.84 | 16 | 3 / 20 | 17 against 17.44 (-0.44) | 0.371 |
| 2.1 / 4.7 | tt_27C_1v80 | 35.11 | 16 | 3 / 20 | 17 against 17.80 (-0.80) | 0.374 |
| 2.2 / 4.95 (tried) | tt_27C_1v80 | 34.31 | 16 | 3 / 20 | 17 against 18.22 (-1.22) | 0.384 |
| 2.2 / 4.95 (tried) | ss_125C_1v71 | 45.50 | 16 | 3 / 17 | 14 against 13.74 (+0.26) | 0.359 |
| 2.2 / 4.95 (tried) | ff_n40C_1v89 | 26.39 | 16 | 3 / 25 | 22 against 23.68 (-1.68) | 0.418 |
| 2.0 / 4.5 | ff_n40C_1v89 | 27.40 | 16 | 3 / 24 | 21 against 22.81 (-1.81) | 0.399 |

With 10% the tap lies in its window at tt and within the plan's limits at ss (at most 50 ps) and ff (at least 23 ps). The calibration difference did not follow the tap. It read 17 at tt for all three sizes, so the shorter tap moves the tt calibration error from -0.44 to -1.22 taps. The calibration shortfall is a separate fault (see the TDC design note) and is still open at tt and ff.

We kept the 2.0/4.5 um taps. The wider taps would trade the tt tap window for a tt calibration error outside ±1 tap, and a shorter tap moves the loop's gain normalisation and every loop figure, so the loop bench would have to be rerun at every corner. The calibration shortfall has to be found first.
