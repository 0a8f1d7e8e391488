# Clock switch

The tile clock is taken from the DCO (sel = 1) or the reference (sel = 0) by a glitch-free switch. Each side has an enable that is synchronised by two flops on the falling edge of its own clock, and each side may only request its enable while the other side's enable is low. An enable therefore changes only while its clock is low, and the two gated clocks are never on together. The gated clocks are merged by a NAND-NAND pair and driven onto the tile load.

The flops and the request gates are kit cells (sky130_fd_sc_hd dfrtn_1, o21a_1, nor2_1, inv_1). The clock gates, the merge and the driver are our own transistors, sized so that the high time is kept through the path.

All figures here are from schematic simulation with estimated wire loads.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck_dco | input | DCO clock from the second output buffer |
| ck_ref | input | 50 MHz reference after a sky130_fd_sc_hd__clkbuf_4 |
| sel | input | 1 selects ck_dco, 0 selects ck_ref (from a sky130_fd_sc_hd__buf_2) |
| ref_lost | input | 1 releases the reference side at once and hands the tile to the DCO |
| tile_clk | output | tile clock, drives a sky130_fd_sc_hd__clkbuf_16 input and 200 fF of wire |
| vdd, vss | supply | |

## Enables

| Side | Request | Flops | Reset |
|---|---|---|---|
| DCO | (sel or ref_lost) and not ref_enable | two dfrtn_1 on the falling edge of ck_dco | none |
| reference | not sel and not dco_enable | two dfrtn_1 on the falling edge of ck_ref | ref_lost, asynchronous |

ref_lost clears both reference flops at once. This is safe only because a lost reference is static, so no reference pulse can be cut short. If the reference stopped high, the tile clock falls when ref_lost is asserted, which ends a long high phase. The DCO request includes ref_lost, so the DCO side is enabled two DCO falling edges later and its first high phase is complete.

The enable of the DCO side must change within the low phase of ck_dco. The clock-to-output delay of dfrtn_1 is 0.18 ns at ff_n40C_1v89, 0.23 ns at tt and 0.33 ns at ss_n40C_1v71, against a low phase of 0.625 ns at 800 MHz.

There is no reset port. After power-up both enables can be high for up to two reference periods until the interlock clears one of them. The tile clock is not used in that time.

## Sizes

| Device | Size | Reason |
|---|---|---|
| clock gates and merge (NAND2) | series nfet_01v8 1.0/0.15, parallel pfet_01v8 1.2/0.15 | rise and fall balanced, same gate for both clocks |
| pre-driver | nfet 1.6/0.15, pfet 4.0/0.15 | fan-out of about 4 into the driver |
| driver | nfet 2 x 2.0/0.15, pfet 2 x 5.5/0.15 | 215 fF of tile load with edges near 150 ps, ratio 2.75 centres the duty at tt |

## Duty through the switch

Duty cycle change from ck_dco to tile_clk with an 800 MHz clock of clean edges (dev testbench, schematic):

| Corner | Change |
|---|---|
| tt_27C_1v80 | -0.3% |
| ss_125C_1v71 | +1.7% |
| ff_n40C_1v89 | -1.7% |

The spread comes from the ratio of pfet to nfet strength, which moves with temperature. It takes about a third of the 45 to 55% window, so the buffers and the ring must stay within about 3% of 50%. At the crossing corners (dev testbench with a sine-driven buffer, one nominal run each) the switch moved the duty cycle by -3.7% at ss_n40C_1v71 and +2.8% at ff_125C_1v71.

## Results

From the buffer testbench at 800 MHz, nominal runs (schematic):

| Corner | Switch power with tile load | min_pulse_ns |
|---|---|---|
| tt_27C_1v80 | 0.70 mW | 0.617 |
| ss_125C_1v71 | 0.63 mW | 0.598 |
| ff_n40C_1v89 | 0.81 mW | 0.601 |

In each run the handovers to the reference and back, the band change while the reference was selected, and the reference stopped high and followed by ref_lost gave no pulse shorter than a phase of the 800 MHz clock.

Under mismatch the switch adds up to about 0.6% to the duty error of the buffer (dev testbench, tt_27C_1v80, four samples).
