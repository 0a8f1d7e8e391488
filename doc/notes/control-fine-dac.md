# Control path: fine DAC linearity and tracking

## What failed

- The first fine DAC used one device per bit at l=8, with widths from 0.5 um (LSB) to 64 um (MSB). At tt the LSB step came out 0.084 uA against a mean of 0.12 uA, and every major carry stepped 3 to 4 LSB. The narrow devices carry about 30% less current per width than the wide ones.
- The local fine reference was a w=0.57 l=1 copy of nbias. Against the w=2 l=1 reference its ratio moved from 0.304 (ff_n40C_1v89) to 0.246 (ss_n40C_1v71), while the band cells stayed within ±3%. At ss_n40C_1v71 the fine span fell to 1.10 band steps and the band overlap to 8.5%, below the specification's 10%.

## Fix

- Every fine cell is built from one unit device (nfet_01v8 w=1 l=4). Bits 2 to 7 are 1 to 32 units in parallel, and bits 1 and 0 are stacks of 2 and 4 units in series. The local diode is 12 units.
- The local reference is an exact copy of a band cell (two parallel stacks of two nfet_01v8 w=3.03 l=1), divided by a 4 to 1 pfet_01v8_lvt mirror into the local diode. The fine span then follows the band step at every corner.

After the fix the fine steps at tt lie between 0.128 and 0.198 uA (LSB 0.146 uA), and the fine span is 1.33 to 1.35 band steps at tt, ss_125C_1v71 and ss_n40C_1v71 (control_dc bench, schematic). Mismatch has not been simulated, so the steps at a major carry are a nominal figure only.
