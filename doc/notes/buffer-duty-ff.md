# Buffer duty cycle at ff_n40C_1v89

## What failed

After the six-fold replica cell, the lowest tile-clock duty cycle at ff_n40C_1v89 missed the specification's 45% in mismatch sample 1 of the clean-clone CI runs (44.452%). We ran the buffer bench of ea0f7c0 again at that corner with CI's samples (`signoff sim signoff/skytileclock.toml buffer --corner ff_n40C_1v89 -j 2`, schematic):

| ff_n40C_1v89, ea0f7c0 | Nominal | 12 samples | Sigma |
|---|---|---|---|
| duty_min_pct | 45.118 | 44.452 to 45.750 | 0.344 |
| duty_max_pct | 48.109 | 47.280 to 48.752 | 0.475 |
| min_pulse_ns | 0.5892 | | |

Samples 1 and 8 missed (44.452 and 44.987%). The spread of each figure is small. The lowest duty is low in every sample because it sits near 45% without mismatch, so the row needed centring more than a smaller spread. The 1.3% sigma around 47% quoted for this corner pools the lowest and highest duty, which come from different frequencies.

At tt and ss the nominal runs of the same bench gave 47.308 to 48.853% and 49.644 to 49.838% (`--samples 0`).

## Cause

At ff the lowest duty always comes from the 400 MHz window. There the DCO runs at band 0 fine 28, near the bottom of its range, and the ring's own single-ended waveform is asymmetric. We saved every node of the chain in a copy of the sample-1 deck (old sizes, 25 ps step) and measured the duty of each over a settled window:

| Node | 400 MHz | 800 MHz |
|---|---|---|
| outn, at its mid-level | 42.50 | 46.85 |
| outn, at its mean | 44.15 | 47.28 |
| buffer gate, at its mean | 44.23 | 47.29 |
| first inverter output, at its mean (inverted) | 53.75 | 50.58 |
| second inverter output | 45.16 | 47.78 |
| third inverter output (inverted) | 54.54 | 51.60 |
| ck_tile | 45.26 | 48.06 |
| tile_clk | 44.73 | 46.97 |

The self-bias places the first inverter's decision at the gate's mean, so the ring's asymmetry passes into the buffer almost whole. The first inverter takes back about 2%, and the second, with its pfet 10% under the first stage's ratio, gives 1.1 to 1.6% of it away again. The switch shortens every high pulse by about 13 ps, which is 0.5% at 400 MHz and 1.1% at 800 MHz.

The ring is not changed here. Its single-ended duty of 42.5% at the bottom band at ff is a property of the low-swing cell, and a buffer on one ring output can only shift its threshold against it.

## Attempts

Each attempt replaced `out_buffer` in the netlist that signoff wrote for ff sample 1 and ran the bench of 74c483c by hand with that sample's header, so every device drew the same mismatch as in CI. The changed devices had no junction areas in these runs.

| Second inverter | ff sample 1 duty_min_pct | ff sample 1 duty_max_pct | Nominal ss_125C_1v71 | Nominal tt_27C_1v80 |
|---|---|---|---|---|
| nfet 2.52, pfet 5.4 (as built) | 44.602 | 47.386 | not run | not run |
| nfet 2.52, pfet 7.5 | 46.340 | 50.254 | 51.667 to 52.977, min_pulse 0.5860 | not run |
| nfet 2.52, pfet 8.0 | 46.930 | 50.698 | 52.104 to 53.592, min_pulse 0.5771 | 49.087 to 52.032 |
| nfet 1.26, pfet 4.0 (half the area, same ratio as 8.0) | 46.221 | 49.916 | not run | not run |

A wider second pfet raises the threshold of the second inverter and lifts the duty everywhere, but by about 1.4 times as much at 800 MHz as at 400 MHz, because the first inverter's output is slower against the period at 800 MHz. The highest duty at ss, which comes from 800 MHz, therefore limits the shift. Halving the second inverter did not change the ratio of the two shifts.

The pfet of 8.0 um left ss at 53.6% without mismatch and min_pulse at 0.577 ns, because the low phase at 800 MHz shortens as the duty rises. We kept 7.5 um, which puts the margins to 45% at ff and to 55% at ss about equal.

## Fix

The second inverter's pfet is 7.5 um (was 5.4 um), 25% over the first stage's ratio. The input load on the ring is unchanged, because only the second stage changed.

## Results

Runs through `signoff sim signoff/skytileclock.toml buffer --corner CORNER --samples N -j 2` at 52fbfce (schematic), with the fixed seeds that CI uses. Sigma is the sample standard deviation that signoff prints.

| Corner, samples | duty_min_pct nominal | duty_min_pct samples | Mean, sigma | duty_max_pct nominal | duty_max_pct samples | Mean, sigma | min_pulse_ns |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80, 12 | 48.679 | 48.077 to 49.399 | 48.691, 0.412 | 51.491 | 50.833 to 52.143 | 51.491, 0.443 | 0.6044 |
| ss_125C_1v71, 12 | 51.667 | 49.848 to 52.239 | 51.407, 0.605 | 52.868 | 52.059 to 53.516 | 52.793, 0.519 | 0.5867 |
| ff_n40C_1v89, 40 | 47.129 | 46.347 to 47.885 | 47.086, 0.373 | 50.769 | 50.053 to 52.201 | 50.851, 0.472 | 0.6078 |

Every duty, pulse and frequency check passed at the three corners. At ff the mean of the lowest duty is 5.6 sigma above 45% (45 + 3 sigma is 46.12%), and the mean of the highest duty is 8.8 sigma below 55% (55 - 3 sigma is 53.58%). At ss the highest duty's mean is 4.2 sigma below 55%, the least margin of any corner.

The first 12 seeds at ff are CI's samples. They gave 46.347 to 47.885% (mean 46.897%, sigma 0.416) and 50.151 to 51.626% (mean 50.700%, sigma 0.405), against 44.452 to 45.750% and 47.280 to 48.752% at ea0f7c0 on the same draws. The samples that missed, 1 and 8, now read 46.347 and 46.709%.

The tt run reads the 400 MHz duty about 0.5% below its settled value (see the note on the buffer testbench run time), so the lowest duty at tt is pessimistic. The runs took 548 s (tt), 528 s (ss) and 2,147 s (ff) of wall time with two of our ngspice processes at a time and 6 to 8 on the machine.

## Power

Buffer power of both buffers at 800 MHz, from the nominal runs above against those of ea0f7c0:

| Corner | ea0f7c0 | 52fbfce |
|---|---|---|
| tt_27C_1v80 | 0.845 mW | 0.897 mW |
| ss_125C_1v71 | 0.660 mW | 0.703 mW |
| ff_n40C_1v89 | 1.261 mW | 1.352 mW |

The wider pfet loads the first inverter and carries more crossover current in the slow-edged second stage. At tt the buffers take 0.052 mW more. The loop bench, which gives the analog power of the whole DCO and buffers against the 14 mW budget, was not run. The switch's power moved by less than 0.02 mW.
