# Tile duty lost in the switch driver

## What failed

With a tile driver of nfet 2.4 um and pfet 5.6 um, the tile clock at 800 MHz had a duty cycle of 46.3% for 51.4% at ck_dco (tt_27C_1v80, dev testbench with a kit inverter chain driving ck_dco, schematic). The 20 to 80% rise time was 315 ps and the fall time 225 ps.

## Cause

The tile load is 200 fF of wire plus the input of a sky130_fd_sc_hd__clkbuf_16, about 10 fF. The driver was too small for it, and the slow rising edge shortened the high phase by 60 ps.

## Fix

The driver is now nfet 2 x 2.0 um and pfet 2 x 5.5 um (ratio 2.75), with a pre-driver of nfet 1.6 um and pfet 4.0 um. Edges are 148 ps rising and 136 ps falling at tt, and the duty change through the switch is -0.3% at tt, +1.7% at ss_125C_1v71 and -1.7% at ff_n40C_1v89. The switch then draws 0.70 mW with its load at 800 MHz, within its 1.0 mW budget.
