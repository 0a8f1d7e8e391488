Written by benches/replica_loop.py at 025b2c3, tt_27C_1v80, 500 uA a cell (800 MHz bias), one ring and replica on pgate. Schematic. Swing 0.3841 V, replica gain from pgate to vrep 3.696.

Fractional swing noise per root Hz:

| Group | 0.1 MHz | 1 MHz | 3 MHz | Jitter estimate (ps) |
|---|---|---|---|---|
| vref filter | 6.76e-08 | 7.02e-09 | 2.34e-09 | 0.45 |
| vref source | 5.58e-08 | 3.41e-09 | 1.02e-09 | 0.24 |
| bias core | 4.79e-08 | 3.67e-10 | 3.55e-11 | 0.14 |
| amplifier | 8.98e-08 | 3.97e-08 | 3.03e-08 | 3.66 |
| replica tail | 8.81e-08 | 4.22e-08 | 3.43e-08 | 4.11 |
| replica cell | 5.81e-08 | 2.68e-08 | 2.28e-08 | 2.73 |
| control path (own line) | 2.26e-07 | 1.34e-07 | 1.21e-07 | 14.28 |
| ring cells (own line) | 2.61e-11 | 1.24e-10 | 3e-10 | 0.07 |
| swing loop line | 1.71e-07 | 6.44e-08 | 5.12e-08 | 6.17 |

The jitter column integrates each group from 10 kHz to 25 MHz through the error function of a second-order 1.9 MHz loop at 800 MHz (estimate).

Largest devices of the swing loop's line (fractional swing noise per root Hz):

| Frequency | Device | Noise |
|---|---|---|
| 0.1 MHz | r.xbias.xrv.rbody | 6.75e-08 |
| 0.1 MHz | m.xbias.xmva0.msky130_fd_pr__nfet_01v8 | 3.39e-08 |
| 0.1 MHz | m.xbias.xmva1.msky130_fd_pr__nfet_01v8 | 3.39e-08 |
| 0.1 MHz | m.xbias.xm1a0.msky130_fd_pr__nfet_01v8 | 2.28e-08 |
| 0.1 MHz | m.xbias.xm1a1.msky130_fd_pr__nfet_01v8 | 2.28e-08 |
| 0.1 MHz | r.xbias.xrf.rbody | 2.15e-08 |
| 0.1 MHz | m.xbias.xmvb0.msky130_fd_pr__nfet_01v8 | 1.81e-08 |
| 0.1 MHz | m.xbias.xmvb1.msky130_fd_pr__nfet_01v8 | 1.81e-08 |
| 1 MHz | m.xrep1.xt1.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 1 MHz | m.xrep1.xt2.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 1 MHz | m.xrep1.xt3.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 1 MHz | m.xrep1.xt4.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 1 MHz | m.xrep1.xt5.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 1 MHz | m.xrep1.xt6.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 1 MHz | m.xrep1.xt7.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 1 MHz | m.xrep1.xt8.xm.msky130_fd_pr__nfet_01v8 | 7.72e-09 |
| 3 MHz | m.xrep1.xt1.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
| 3 MHz | m.xrep1.xt2.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
| 3 MHz | m.xrep1.xt3.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
| 3 MHz | m.xrep1.xt4.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
| 3 MHz | m.xrep1.xt5.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
| 3 MHz | m.xrep1.xt6.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
| 3 MHz | m.xrep1.xt7.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
| 3 MHz | m.xrep1.xt8.xm.msky130_fd_pr__nfet_01v8 | 5.85e-09 |
