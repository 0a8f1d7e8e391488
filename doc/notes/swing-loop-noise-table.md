Written by benches/replica_loop.py at 836e829, tt_27C_1v80, 600 uA a cell (800 MHz bias), one ring and replica on pgate. Schematic. Swing 0.3844 V, replica gain from pgate to vrep 3.354.

Fractional swing noise per root Hz:

| Group | 0.1 MHz | 1 MHz | 3 MHz | Jitter estimate (ps) |
|---|---|---|---|---|
| vref filter | 6.75e-08 | 7.02e-09 | 2.34e-09 | 0.44 |
| vref source | 5.58e-08 | 3.41e-09 | 1.02e-09 | 0.24 |
| bias core | 4.79e-08 | 3.67e-10 | 3.53e-11 | 0.14 |
| amplifier | 8.97e-08 | 3.97e-08 | 3.03e-08 | 3.66 |
| replica tail | 7.88e-08 | 3.74e-08 | 3.01e-08 | 3.61 |
| replica cell | 5.16e-08 | 2.38e-08 | 2.03e-08 | 2.43 |
| control path (own line) | 1.79e-07 | 1.03e-07 | 9.16e-08 | 10.82 |
| ring cells (own line) | 2.4e-11 | 1.11e-10 | 2.64e-10 | 0.06 |
| swing loop line | 1.64e-07 | 6e-08 | 4.73e-08 | 5.71 |

The jitter column integrates each group from 10 kHz to 25 MHz through the error function of a second-order 1.9 MHz loop at 800 MHz (estimate).

Largest devices of the swing loop's line (fractional swing noise per root Hz):

| Frequency | Device | Noise |
|---|---|---|
| 0.1 MHz | r.xbias.xrv.rbody | 6.74e-08 |
| 0.1 MHz | m.xbias.xmva0.msky130_fd_pr__nfet_01v8 | 3.39e-08 |
| 0.1 MHz | m.xbias.xmva1.msky130_fd_pr__nfet_01v8 | 3.39e-08 |
| 0.1 MHz | m.xbias.xm1a0.msky130_fd_pr__nfet_01v8 | 2.28e-08 |
| 0.1 MHz | m.xbias.xm1a1.msky130_fd_pr__nfet_01v8 | 2.28e-08 |
| 0.1 MHz | r.xbias.xrf.rbody | 2.15e-08 |
| 0.1 MHz | m.xbias.xmvb0.msky130_fd_pr__nfet_01v8 | 1.81e-08 |
| 0.1 MHz | m.xbias.xmvb1.msky130_fd_pr__nfet_01v8 | 1.81e-08 |
| 1 MHz | m.xamp.xn3a.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 1 MHz | m.xamp.xn3b.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 1 MHz | m.xamp.xn3c.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 1 MHz | m.xamp.xn3d.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 1 MHz | m.xamp.xn3e.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 1 MHz | m.xamp.xn3f.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 1 MHz | m.xamp.xn4a.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 1 MHz | m.xamp.xn4b.msky130_fd_pr__nfet_01v8 | 7.31e-09 |
| 3 MHz | m.xamp.xn4a.msky130_fd_pr__nfet_01v8 | 5.77e-09 |
| 3 MHz | m.xamp.xn4b.msky130_fd_pr__nfet_01v8 | 5.77e-09 |
| 3 MHz | m.xamp.xn4c.msky130_fd_pr__nfet_01v8 | 5.77e-09 |
| 3 MHz | m.xamp.xn4d.msky130_fd_pr__nfet_01v8 | 5.77e-09 |
| 3 MHz | m.xamp.xn4e.msky130_fd_pr__nfet_01v8 | 5.77e-09 |
| 3 MHz | m.xamp.xn4f.msky130_fd_pr__nfet_01v8 | 5.77e-09 |
| 3 MHz | m.xamp.xn3a.msky130_fd_pr__nfet_01v8 | 5.74e-09 |
| 3 MHz | m.xamp.xn3b.msky130_fd_pr__nfet_01v8 | 5.74e-09 |
