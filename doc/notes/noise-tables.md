# Noise tables

`benches/noise_tables.py` (`make noise-tables`) gives two tables at the 800 MHz code at tt. Both are estimates from `.noise` and the ring's impulse sensitivity function, on the schematic with junction areas and wire estimates.

- The control path. Every device and resistor of bias, DACs, code buffers, V-to-I and ntail diode, as fractional tail-current noise of one ring cell per root Hz, largest at 1 MHz first. The deck is the control_dc testbench with the ring cell's tail as the measured load. The ring's own tail is left out, because it belongs to the ring.
- The ring, split by device group (pair, loads, load resistors, tails, degeneration). Each group's noise current into outp along the cycle, from `.noise` on one held delay cell at 16 bias points, goes through the same ISF as the model bench's. Flicker adds as amplitudes inside a group, so the groups' powers do not sum exactly to the line "all".

Given the model bench's `model_params.json` at tt, the script also integrates the jitter of each ring group and each control block alone through the model's linear loop (model estimate, 10 kHz to 25 MHz). The control blocks use the model bench's spots (10 kHz to 25 MHz) as well as 3 MHz.

The ring power in the figure of merit is four ring tails at VDD, taken from the control testbench's tail current. The full per-device table of each run is `control_table.md` in its work folder. Below, the largest rows and the group sums are given.

Every run here used signoff's tt header and cell netlist from a `signoff sim ... model --corner tt_27C_1v80` run at the same commit, with `--params` from that run. `make noise-tables` builds its own tt header from the PDK's library file, and on the first build it gave 14.5 ps for the ring against 15.0 ps from signoff's header, with the control rows the same.

## First build (f9e4640)

Lock code band 7 fine 173, tail 297 uA a cell, ring at 829 MHz in the ISF run (no buffers). Model bench at tt: jitter_ps 42.5.

| Device | Group | 100 kHz | 1 MHz | 3 MHz |
|---|---|---|---|---|
| xvtoi.xmt0 to xmt4 (each) | mirror | 1.99e-7 | 7.66e-8 | 4.94e-8 |
| xvtoi.xp1 | vtoi | 2.54e-8 | 1.86e-8 | 1.79e-8 |
| xvtoi.xp2 | vtoi | 2.52e-8 | 1.84e-8 | 1.76e-8 |
| xbias.xm1 | bias | 4.31e-7 | 1.76e-8 | 4.04e-9 |
| xvtoi.xrdeg | vtoi | 1.44e-8 | 1.44e-8 | 1.44e-8 |
| xvtoi.xrload | vtoi | 1.43e-8 | 1.43e-8 | 1.43e-8 |
| xbias.xrf | bias | 1.41e-7 | 1.42e-8 | 4.72e-9 |
| xvtoi.xrs1 | vtoi | 1.35e-8 | 1.35e-8 | 1.35e-8 |
| xband.xbasea0, xbasea1 (each) | dacs | 2.90e-8 | 1.21e-8 | 8.73e-9 |
| xvtoi.xi10 to xi14 (each) | vtoi | 2.21e-8 | 1.02e-8 | 8.11e-9 |

| Group | 100 kHz | 1 MHz | 3 MHz | Jitter alone (ps) |
|---|---|---|---|---|
| mirror (ntail diode) | 4.45e-7 | 1.71e-7 | 1.10e-7 | 34.3 |
| bias | 4.78e-7 | 2.42e-8 | 6.71e-9 | 17.9 |
| vtoi | 8.30e-8 | 5.06e-8 | 4.60e-8 | 9.9 |
| dacs | 1.02e-7 | 4.02e-8 | 3.12e-8 | 8.3 |
| whole path | 6.66e-7 | 1.85e-7 | 1.24e-7 | |

| Ring group | White at 1 MHz (dBc/Hz) | Flicker corner (kHz) | L at 1 MHz (dBc/Hz) | Jitter alone (ps) |
|---|---|---|---|---|
| pair | -99.3 | 2 | -99.2 | 4.5 |
| loads | -97.5 | 109 | -97.1 | 5.8 |
| load resistors | -107.0 | 0 | -107.0 | 1.8 |
| tails | -91.0 | 196 | -90.2 | 13.0 |
| all | -89.5 | 158 | -88.9 | 15.0 |

Ring power 2.14 mW, figure of merit -143.9 dB. The ring tails set the ring's noise, white and flicker alike, and the ntail diode sets the control path's from 1 MHz up. Below 100 kHz the bias core's reference device xm1 (w=2 l=1) leads.

## First redesign (attempt 1)

Degenerated tail units (nfet_01v8 w=20 l=1 on about 1.6 kOhm of res_high_po) in the ring cell (ten), the replica (four) and the ntail diode (ten, at twice the DAC current), ring widths doubled, bias core devices at four times their area with a 20 pF filter. The netlists of this run were an uncommitted tree on 61bc1fe, kept as `/work/runs/dco/a1/cells.spice`. Lock code band 5 fine 175, tail 570 uA a cell, ring at 818 MHz in the ISF run. Model bench at tt: jitter_ps 15.6.

| Device | Group | 100 kHz | 1 MHz | 3 MHz |
|---|---|---|---|---|
| xvtoi.xp1 | vtoi | 2.66e-8 | 1.95e-8 | 1.87e-8 |
| xvtoi.xrload | vtoi | 1.51e-8 | 1.50e-8 | 1.50e-8 |
| xvtoi.xrs1 | vtoi | 1.42e-8 | 1.42e-8 | 1.41e-8 |
| xband.xbasea0, xbasea1 (each) | dacs | 3.33e-8 | 1.38e-8 | 9.80e-9 |
| xvtoi.xi10 to xi14 (each) | vtoi | 2.32e-8 | 1.08e-8 | 8.52e-9 |
| xvtoi.xp2a, xp2b (each) | vtoi | 1.32e-8 | 9.64e-9 | 9.22e-9 |
| xbias.xrf | bias | 9.29e-8 | 9.32e-9 | 3.12e-9 |
| xbias.xm1a0, xm1a1 (each) | bias | 1.28e-7 | 5.27e-9 | 1.19e-9 |

| Group | 100 kHz | 1 MHz | 3 MHz | Jitter alone (ps) |
|---|---|---|---|---|
| mirror (ntail diode) | 4.78e-8 | 2.28e-8 | 1.84e-8 | 4.0 |
| bias | 2.36e-7 | 1.42e-8 | 4.20e-9 | 8.2 |
| vtoi | 7.57e-8 | 4.61e-8 | 4.19e-8 | 8.0 |
| dacs | 1.09e-7 | 4.11e-8 | 3.16e-8 | 7.7 |
| whole path | 2.75e-7 | 6.73e-8 | 5.58e-8 | |

| Ring group | White at 1 MHz (dBc/Hz) | Flicker corner (kHz) | L at 1 MHz (dBc/Hz) | Jitter alone (ps) |
|---|---|---|---|---|
| pair | -106.6 | 18 | -106.5 | 1.9 |
| loads | -104.5 | 18 | -104.4 | 2.4 |
| load resistors | -113.8 | 0 | -113.8 | 0.8 |
| tails | -105.6 | 29 | -105.5 | 2.1 |
| degeneration | -106.4 | 0 | -106.4 | 1.9 |
| all | -99.5 | 3 | -99.5 | 4.3 |

Ring power 4.10 mW, figure of merit -151.6 dB.

## Second redesign (attempt 2)

Bias core and band DAC devices at 16 times the first build's gate area (w=4 l=2 and w=14.2 or 6.06 l=2 in the same stacks), pfet mirror of the core at w=32 l=8, 40 pF on nbias behind 125 kOhm, stage capacitor 4.75 um plates, replica loads 3.85 um. Netlists as `/work/runs/dco/a2/cells.spice` (uncommitted tree on 61bc1fe). Lock code band 6 fine 207, tail 599 uA a cell, ring at 821 MHz in the ISF run. Model bench at tt: jitter_ps 14.0.

| Device | Group | 100 kHz | 1 MHz | 3 MHz |
|---|---|---|---|---|
| xvtoi.xp1 | vtoi | 2.54e-8 | 1.86e-8 | 1.79e-8 |
| xvtoi.xrload | vtoi | 1.43e-8 | 1.43e-8 | 1.43e-8 |
| xvtoi.xrs1 | vtoi | 1.35e-8 | 1.35e-8 | 1.35e-8 |
| xvtoi.xi10 to xi14 (each) | vtoi | 2.21e-8 | 1.02e-8 | 8.11e-9 |
| xvtoi.xp2a, xp2b (each) | vtoi | 1.26e-8 | 9.19e-9 | 8.79e-9 |
| xband.xbasea0, xbasea1 (each) | dacs | 1.62e-8 | 8.11e-9 | 6.73e-9 |
| xfine.xrl | dacs | 6.30e-8 | 7.21e-9 | 2.40e-9 |
| xvtoi.xrdeg0, xrdeg1 (each) | vtoi | 7.18e-9 | 7.18e-9 | 7.17e-9 |

| Group | 100 kHz | 1 MHz | 3 MHz | Jitter alone (ps) |
|---|---|---|---|---|
| mirror (ntail diode) | 4.62e-8 | 2.19e-8 | 1.77e-8 | 3.9 |
| bias | 1.37e-7 | 9.67e-9 | 2.65e-9 | 4.8 |
| vtoi | 7.21e-8 | 4.39e-8 | 3.99e-8 | 7.7 |
| dacs | 8.42e-8 | 3.09e-8 | 2.69e-8 | 6.0 |
| whole path | 1.82e-7 | 5.88e-8 | 5.14e-8 | |

| Ring group | White at 1 MHz (dBc/Hz) | Flicker corner (kHz) | L at 1 MHz (dBc/Hz) | Jitter alone (ps) |
|---|---|---|---|---|
| pair | -102.7 | 31 | -102.5 | 3.0 |
| loads | -101.8 | 0 | -101.8 | 3.3 |
| load resistors | -111.3 | 0 | -111.3 | 1.1 |
| tails | -103.5 | 167 | -102.9 | 3.0 |
| degeneration | -104.2 | 0 | -104.2 | 2.5 |
| all | -96.8 | 40 | -96.6 | 6.0 |

Ring power 4.31 mW, figure of merit -148.6 dB. The ring moved by 3 dB between the two redesigns, more than their small changes to the ring explain. The ISF's double-charge check was off by 14.3% in attempt 1 and 21.6% in attempt 2 (12.6% on the first build). The bench's kick is a fixed 0.4 fC, and the doubled ring's nodes carry about 2.5 times the charge, so the kick's phase shift is smaller against the simulator's own scatter. The ring's figure should be read as good to about 3 dB until the kick follows the node charge.

## Third redesign (attempt 3)

The fine DAC's local filter at 14.4 pF and the V-to-I sinks on 0.3 V, over attempt 2. Netlists as `/work/runs/dco/a3/cells.spice`. Lock code band 6 fine 208. Model bench at tt: jitter_ps 13.9.

| Group | 100 kHz | 1 MHz | 3 MHz | Jitter alone (ps) |
|---|---|---|---|---|
| mirror (ntail diode) | 4.62e-8 | 2.19e-8 | 1.77e-8 | 4.0 |
| bias | 1.34e-7 | 9.67e-9 | 2.66e-9 | 4.8 |
| vtoi | 6.17e-8 | 4.02e-8 | 3.74e-8 | 7.2 |
| dacs | 5.69e-8 | 3.01e-8 | 2.68e-8 | 5.5 |
| whole path | 1.64e-7 | 5.57e-8 | 4.94e-8 | |

The ring was unchanged from attempt 2 and gave 6.5 ps (white -96.4 dBc/Hz at 1 MHz, flicker corner 39 kHz, figure of merit -148.1 dB).

## Committed design (268f898)

The V-to-I pair at w=160 l=0.5, the fine DAC's filter back to 7.2 pF, and 3.5 kOhm load resistors in the ring (the replica's scaled with its 3.9 um loads), over attempt 3. Run: `signoff sim signoff/skytileclock.toml model --corner tt_27C_1v80` on the tree committed as 268f898, then the noise tables on its parameters. Lock code band 7 fine 94, tail 608 uA a cell, ring at 822 MHz in the ISF run. jitter_ps 13.1.

| Device | Group | 100 kHz | 1 MHz | 3 MHz |
|---|---|---|---|---|
| xvtoi.xrload | vtoi | 1.39e-8 | 1.39e-8 | 1.38e-8 |
| xvtoi.xp1 | vtoi | 2.15e-8 | 1.38e-8 | 1.28e-8 |
| xvtoi.xrs1 | vtoi | 9.91e-9 | 9.91e-9 | 9.88e-9 |
| xband.xbasea0, xbasea1 (each) | dacs | 1.58e-8 | 7.88e-9 | 6.54e-9 |
| xvtoi.xrdeg0, xrdeg1 (each) | vtoi | 6.97e-9 | 6.97e-9 | 6.97e-9 |
| xbias.xrf | bias | 6.52e-8 | 6.80e-9 | 2.38e-9 |
| xvtoi.xp2a, xp2b (each) | vtoi | 1.01e-8 | 6.55e-9 | 6.11e-9 |
| xvtoi.xi10 to xi14 (each) | vtoi | 1.33e-8 | 6.15e-9 | 4.86e-9 |

| Group | 100 kHz | 1 MHz | 3 MHz | Jitter alone (ps) |
|---|---|---|---|---|
| mirror (ntail diode) | 4.57e-8 | 2.16e-8 | 1.74e-8 | 4.0 |
| bias | 1.45e-7 | 1.05e-8 | 2.89e-9 | 5.2 |
| vtoi | 4.95e-8 | 3.20e-8 | 2.97e-8 | 5.7 |
| dacs | 5.41e-8 | 2.88e-8 | 2.54e-8 | 5.3 |
| whole path | 1.69e-7 | 4.94e-8 | 4.29e-8 | |

| Ring group | White at 1 MHz (dBc/Hz) | Flicker corner (kHz) | L at 1 MHz (dBc/Hz) | Jitter alone (ps) |
|---|---|---|---|---|
| pair | -104.5 | 27 | -104.4 | 2.5 |
| loads | -104.1 | 5 | -104.0 | 2.6 |
| load resistors | -111.9 | 0 | -111.9 | 1.1 |
| tails | -105.8 | 90 | -105.4 | 2.3 |
| degeneration | -106.4 | 0 | -106.4 | 2.0 |
| all | -98.8 | 19 | -98.7 | 4.8 |

Ring power 4.38 mW, figure of merit -150.6 dB. The diode's ten resistors give 9.5e-9 of its 2.2e-8 at 1 MHz, and its devices the rest. Below 100 kHz the upper devices of the bias core's xm1 stack (6.9e-8 each) and the nbias filter resistor (6.5e-8) still lead.
