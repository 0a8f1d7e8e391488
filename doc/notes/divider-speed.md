# Divider: counter speed at the slow corner

## What failed

With a sky130_fd_sc_hd__nor3_1 for the bit 3 borrow (all lower bits zero), the counter failed at ss_125C_1v71 at 1.3 GHz. Bit 3 stayed high, so the state never passed from 8 to 7, and the terminal flag never rose. It worked at 1.2 GHz, which left less than 10% above the 1.1 GHz aim at that corner.

## Cause

The borrow rises when the lower bits fall to 000, and the rising output of nor3_1 goes through three series PMOS into the input of an xnor2. That edge, followed by the xnor2 and the nand2 that merges the load, is the longest path of the counter.

## Fix

The borrow gate is a nor3_2. With it the counter worked at 1.3 GHz at ss_125C_1v71 and 1.8 GHz at tt_27C_1v80 in quick schematic runs with a code of 16 (fail at 1.4 and 2.0 GHz). A stronger xnor2 after it gave no further gain. The terminal-count decode also moved from a nor4b and an a21o to a nor2, a nor2b and an a22o, which did not change the limit on its own.
