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
