Written by benches/replica_loop.py at 6144962, tt_27C_1v80, 293 uA a cell (800 MHz bias), one ring and replica on pgate. Schematic. Swing 0.4042 V, replica gain from pgate to vrep 4.292.

Fractional swing noise per root Hz:

| Group | 0.1 MHz | 1 MHz | 3 MHz | Jitter estimate (ps) |
|---|---|---|---|---|
| vref filter | 6.43e-08 | 6.69e-09 | 2.23e-09 | 0.42 |
| vref source | 1.92e-07 | 8.16e-09 | 1.9e-09 | 0.64 |
| bias core | 1.55e-07 | 8.59e-10 | 9.15e-11 | 0.48 |
| amplifier | 2.09e-07 | 8.52e-08 | 5.96e-08 | 7.28 |
| replica tail | 1.51e-06 | 5.79e-07 | 3.73e-07 | 46.15 |
| replica cell | 1.54e-07 | 6.89e-08 | 5.78e-08 | 6.94 |
| control path (own line) | 1.34e-06 | 5.29e-07 | 3.54e-07 | 43.49 |
| ring cells (own line) | 2.64e-12 | 1.03e-11 | 2.04e-11 | 0.00 |
| swing loop line | 1.55e-06 | 5.9e-07 | 3.82e-07 | 47.24 |

The jitter column integrates each group from 10 kHz to 25 MHz through the error function of a second-order 1.9 MHz loop at 800 MHz (estimate).

Largest devices of the swing loop's line (fractional swing noise per root Hz):

| Frequency | Device | Noise |
|---|---|---|
| 0.1 MHz | m.xrep1.xt1.msky130_fd_pr__nfet_01v8 | 7.53e-07 |
| 0.1 MHz | m.xrep1.xt2.msky130_fd_pr__nfet_01v8 | 7.53e-07 |
| 0.1 MHz | m.xrep1.xt3.msky130_fd_pr__nfet_01v8 | 7.53e-07 |
| 0.1 MHz | m.xrep1.xt4.msky130_fd_pr__nfet_01v8 | 7.53e-07 |
| 0.1 MHz | m.xbias.xmv.msky130_fd_pr__nfet_01v8 | 1.92e-07 |
| 0.1 MHz | m.xbias.xm1.msky130_fd_pr__nfet_01v8 | 1.4e-07 |
| 0.1 MHz | m.xrep1.xm3a.msky130_fd_pr__pfet_01v8 | 8.83e-08 |
| 0.1 MHz | m.xrep1.xm3b.msky130_fd_pr__pfet_01v8 | 8.83e-08 |
| 1 MHz | m.xrep1.xt1.msky130_fd_pr__nfet_01v8 | 2.9e-07 |
| 1 MHz | m.xrep1.xt2.msky130_fd_pr__nfet_01v8 | 2.9e-07 |
| 1 MHz | m.xrep1.xt3.msky130_fd_pr__nfet_01v8 | 2.9e-07 |
| 1 MHz | m.xrep1.xt4.msky130_fd_pr__nfet_01v8 | 2.9e-07 |
| 1 MHz | m.xrep1.xm3a.msky130_fd_pr__pfet_01v8 | 3.87e-08 |
| 1 MHz | m.xrep1.xm3b.msky130_fd_pr__pfet_01v8 | 3.87e-08 |
| 1 MHz | m.xrep1.xm3c.msky130_fd_pr__pfet_01v8 | 3.87e-08 |
| 1 MHz | m.xamp.xn4a.msky130_fd_pr__nfet_01v8 | 3.26e-08 |
| 3 MHz | m.xrep1.xt1.msky130_fd_pr__nfet_01v8 | 1.87e-07 |
| 3 MHz | m.xrep1.xt2.msky130_fd_pr__nfet_01v8 | 1.87e-07 |
| 3 MHz | m.xrep1.xt3.msky130_fd_pr__nfet_01v8 | 1.87e-07 |
| 3 MHz | m.xrep1.xt4.msky130_fd_pr__nfet_01v8 | 1.87e-07 |
| 3 MHz | m.xrep1.xm3a.msky130_fd_pr__pfet_01v8 | 3.2e-08 |
| 3 MHz | m.xrep1.xm3b.msky130_fd_pr__pfet_01v8 | 3.2e-08 |
| 3 MHz | m.xrep1.xm3c.msky130_fd_pr__pfet_01v8 | 3.2e-08 |
| 3 MHz | m.xamp.xn4a.msky130_fd_pr__nfet_01v8 | 2.23e-08 |
