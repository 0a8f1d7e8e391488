Written by benches/replica_loop.py at 074e827, tt_27C_1v80, 293 uA a cell (800 MHz bias), one ring and replica on pgate. Schematic. Swing 0.4010 V, replica gain from pgate to vrep 4.210.

Fractional swing noise per root Hz:

| Group | 0.1 MHz | 1 MHz | 3 MHz | Jitter estimate (ps) |
|---|---|---|---|---|
| vref filter | 6.5e-08 | 6.77e-09 | 2.26e-09 | 0.43 |
| vref source | 1.94e-07 | 8.25e-09 | 1.92e-09 | 0.64 |
| bias core | 1.56e-07 | 8.62e-10 | 8.89e-11 | 0.49 |
| amplifier | 2.15e-07 | 8.78e-08 | 6.16e-08 | 7.52 |
| replica tail | 1.5e-06 | 5.76e-07 | 3.71e-07 | 45.88 |
| replica cell | 1.52e-07 | 6.83e-08 | 5.74e-08 | 6.88 |
| control path (own line) | 1.33e-06 | 5.26e-07 | 3.52e-07 | 43.24 |
| ring cells (own line) | 3.53e-12 | 1.37e-11 | 2.71e-11 | 0.00 |
| swing loop line | 1.54e-06 | 5.87e-07 | 3.8e-07 | 47.01 |

The jitter column integrates each group from 10 kHz to 25 MHz through the error function of a second-order 1.9 MHz loop at 800 MHz (estimate).

Largest devices of the swing loop's line (fractional swing noise per root Hz):

| Frequency | Device | Noise |
|---|---|---|
| 0.1 MHz | m.xrep1.xt1.msky130_fd_pr__nfet_01v8 | 7.48e-07 |
| 0.1 MHz | m.xrep1.xt2.msky130_fd_pr__nfet_01v8 | 7.48e-07 |
| 0.1 MHz | m.xrep1.xt3.msky130_fd_pr__nfet_01v8 | 7.48e-07 |
| 0.1 MHz | m.xrep1.xt4.msky130_fd_pr__nfet_01v8 | 7.48e-07 |
| 0.1 MHz | m.xbias.xmv.msky130_fd_pr__nfet_01v8 | 1.94e-07 |
| 0.1 MHz | m.xbias.xm1.msky130_fd_pr__nfet_01v8 | 1.41e-07 |
| 0.1 MHz | m.xrep1.xm3a.msky130_fd_pr__pfet_01v8 | 8.72e-08 |
| 0.1 MHz | m.xrep1.xm3b.msky130_fd_pr__pfet_01v8 | 8.72e-08 |
| 1 MHz | m.xrep1.xt1.msky130_fd_pr__nfet_01v8 | 2.88e-07 |
| 1 MHz | m.xrep1.xt2.msky130_fd_pr__nfet_01v8 | 2.88e-07 |
| 1 MHz | m.xrep1.xt3.msky130_fd_pr__nfet_01v8 | 2.88e-07 |
| 1 MHz | m.xrep1.xt4.msky130_fd_pr__nfet_01v8 | 2.88e-07 |
| 1 MHz | m.xrep1.xm3a.msky130_fd_pr__pfet_01v8 | 3.83e-08 |
| 1 MHz | m.xrep1.xm3b.msky130_fd_pr__pfet_01v8 | 3.83e-08 |
| 1 MHz | m.xrep1.xm3c.msky130_fd_pr__pfet_01v8 | 3.83e-08 |
| 1 MHz | m.xamp.xn3a.msky130_fd_pr__nfet_01v8 | 3.42e-08 |
| 3 MHz | m.xrep1.xt1.msky130_fd_pr__nfet_01v8 | 1.86e-07 |
| 3 MHz | m.xrep1.xt2.msky130_fd_pr__nfet_01v8 | 1.86e-07 |
| 3 MHz | m.xrep1.xt3.msky130_fd_pr__nfet_01v8 | 1.86e-07 |
| 3 MHz | m.xrep1.xt4.msky130_fd_pr__nfet_01v8 | 1.86e-07 |
| 3 MHz | m.xrep1.xm3a.msky130_fd_pr__pfet_01v8 | 3.18e-08 |
| 3 MHz | m.xrep1.xm3b.msky130_fd_pr__pfet_01v8 | 3.18e-08 |
| 3 MHz | m.xrep1.xm3c.msky130_fd_pr__pfet_01v8 | 3.18e-08 |
| 3 MHz | m.xamp.xn3a.msky130_fd_pr__nfet_01v8 | 2.33e-08 |
