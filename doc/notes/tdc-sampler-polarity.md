# TDC: sampler aperture depends on the data edge

## What failed

The first cut used a single inverter chain, so the passing edge falls at even taps and rises at odd taps. In the tt offset sweep (schematic, 100 ps steps) every word carried a run of bubbles above the edge, for example `11110101000...`. The odd samplers read a one about four taps before the edge reached them.

## Cause

A positive-edge TSPC flop does not sample both data edges at the same instant. After the clock rises, the first stage can still pull its output low, so a rising data edge that arrives after the clock can still stop the evaluation and be read as a one. A falling data edge must instead charge the first stage through two series pfets before the clock closes it. A bench of single samplers at tt, with data ramps stepped in 10 ps against a clock loaded like the sampler spine, gave:

| Sampler sizes | Rising data aperture | Falling data aperture |
|---|---|---|
| first cut | +93 ps | -130 ps |
| wider evaluate nfets, wider data pfets, stronger clock driver | +29 ps | -74 ps |

No sizing brought the gap near a tap delay (34 ps), and it moves with the corner.

## Fix

The chain is now pseudo-differential. Two rails of equal inverters are tied at every stage by a pair of small coupling inverters, so each tap has both polarities at the same instant. Each sampler takes the rail that rises when the edge passes, so all 32 samplers see the same edge and share one aperture. The inversion of alternate taps is thereby corrected inside the block, and every output uses the same polarity. The rails are started by a split inverter and an always-on pass gate of matched delay, and four lead stages let the remaining rail skew decay before tap 0.
