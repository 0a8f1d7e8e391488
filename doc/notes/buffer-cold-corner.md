# Buffer duty cycle at ss_n40C_1v71

## What failed

At the crossing corner ss_n40C_1v71 the buffer alone gave a duty cycle of 44.3% at ck_tile, and the tile clock through the switch 40.6%, against the specification's 45 to 55%. This was one nominal run of the dev testbench, with an 800 MHz sine and third harmonic of 0.4 V behind 1.5 kOhm (schematic). The other crossing, ff_125C_1v71, gave 50.0% at ck_tile and 52.7% at the tile.

The full buffer testbench (`benches/buffer.py` through `signoff sim` at ss_125C_1v71 with `--at temp=-40 --at vdd=1.71`) did worse. In the 18.5 ns search runs ck_main did not toggle at band 2, 6 or 12, so the bench stopped before any duty figure. The first inverter's output swung only 0.75 to 1.02 V at band 12, fine 128, with its mean about 0.13 V above the gate's start level, and the second inverter never crossed.

## Cause

At slow process, -40 °C and 1.71 V the thresholds of nfet_01v8 and pfet_01v8 add up to nearly the supply. The self-biased first inverter then sits in weak inversion. Its standing current is 3.5 uA against 36 uA at tt (operating point of the bare inverter), and its DC gain is 4.6 against 10. The ring swing is also at its smallest here (VDD - Vref = 0.27 V), so the first stage's output at 800 MHz is small, slow and offset, and the later inverters and the switch add to the error.

## Fix

The first two inverters use nfet_01v8_lvt and pfet_01v8_lvt, the pfet at its 0.35 um minimum length. The first inverter is half as wide again as before (nfet 1.89 um, pfet 4.5 um), and the second inverter's pfet is 5.4 um, 10% below the first stage's ratio. With low-threshold devices the bare first inverter carries 36 uA at ss_n40C_1v71, and its switching point stays within 0.85 to 0.88 V from tt to ss_n40C_1v71 and ff_n40C_1v89 (0.83 V at ff_125C_1v71). The second stage uses the same device types as the first, because its threshold must follow the first stage's bias point over the corners. The third inverter and the driver keep nfet_01v8 and pfet_01v8, because they see full-swing edges.

## Attempts

Every figure below is from one nominal run of the full buffer testbench (schematic), in /work/runs/corners/exp (the folder named after each variant). The duty figures are the lowest and highest single-cycle tile duty over the 400 and 800 MHz windows.

| Variant | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 |
|---|---|---|---|---|---|
| first sizes, nfet_01v8 and pfet_01v8 | 49.54 to 50.32 | 50.43 to 52.14 | 48.55 to 49.09 | search fails, no figure | 48.24 to 51.21 |
| A: stages 1 and 2 lvt, first sizes | 51.11 to 52.51 | 51.51 to 53.05 | 48.81 to 50.27 | 46.84 to 50.30 | 50.77 to 54.63 |
| C: A with stage 3 lvt too | not run | not run | not run | not run | 50.88 to 54.70 |
| F: A with the first stage 1.5 times wider | not run | not run | not run | 47.21 to 49.37 | 49.85 to 53.94 |
| G: F with the second pfet at 5.4 um (kept) | 50.07 to 50.53 | 50.55 to 51.73 | 47.42 to 48.84 | 46.24 to 48.81 | 49.22 to 53.06 |

Variant A mended the cold corner but moved the duty cycle up by 1 to 3% elsewhere, most at 800 MHz and ff_125C_1v71. Variant C showed that the step from low-threshold to standard devices between stages 2 and 3 is not the cause. The shift comes from the first two stages' own edges at 800 MHz, which a stronger first stage (F) and a slightly lower second-stage threshold (G) pull back.

## Cost

| Figure, kept sizes against first sizes | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| shortest tile-clock pulse (ns) | 0.615 (0.617) | 0.603 (0.598) | 0.595 (0.601) |
| both buffers at 800 MHz (mW) | 0.844 (0.499) | 0.661 (0.468) | 1.264 (0.594) |
| osc swing error (%) | 7.36 (5.55) | 7.60 (6.13) | 7.14 (4.93) |
| osc cover_high_mhz | 1265 (1279) | 942.1 (950.3) | 1654 (1678) |

The power of both buffers stays within their 1.5 mW budget, with the least margin at ff_n40C_1v89. The osc figures in brackets are the CI run's with the first sizes, and the new ones are `signoff sim` runs in /work/runs/corners/final. The larger input gate loads the last ring stage, which lowers the top of the range by about 1% and raises the swing error by 1.2 to 2.2%, still within the specification's 10%. The AC figures of the design note have not been repeated for the new sizes.

After the change the buffer bench was run with its 12 mismatch samples at the three CI corners (`signoff sim signoff/skytileclock.toml buffer osc -j 3`, schematic). The tile duty lay between 47.05% (ff_n40C_1v89, sample 8) and 51.66% (ss_125C_1v71, sample 3), the shortest pulse was 0.603 ns, and the osc rows held with a worst swing error of 7.6% at ss_125C_1v71.
