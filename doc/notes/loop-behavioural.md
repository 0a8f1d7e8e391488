# Behavioural bring-up loop

The bring-up loop closes the RTL around behavioural stand-ins in ngspice, to debug the logic and the d_cosim link before the transistor blocks are ready. It was the make target `loop-behavioural` and was never a signed-off run. It ran the first loop bench's tuning, TDC, pilot and loop decks with analog/pll_analog.sp unchanged and only the five blocks under it replaced. The target and its stand-ins were removed once the loop ran on transistors, and the settling run's single oscillator and divider stand-in took their place (doc/notes/loop-bench.md). This note keeps what the bring-up found.

| Stand-in | Model |
|---|---|
| dco | B source forms a control voltage from the buffered code bits, f = base + 52 MHz·band + 0.3 MHz·fine. An XSPICE d_osc makes the clock, a dac_bridge gives outp and outn. The base puts 800 MHz at band 7, fine 131.37. |
| out_buffer | adc_bridge and dac_bridge, 40 ps edges |
| divider | XSPICE d_fdiv by 16 with 100 ps delay. It ignores n and align. |
| tdc | 32 d_buffer taps of 34 ps from start, stop delayed by 16 taps, 32 d_dff samplers, dac_bridge outputs |
| clock_switch | B source selecting ck_dco or ck_ref |

The reference enters through a clkbuf_4, the logic outputs drive buf_2 cells, and the tile load is a clkbuf_16 with 200 fF, all on the kit's transistor models at the typical corner, as in the transistor loop.

## Result (behavioural stand-ins, typical corner models for the standard cells)

Run with `python3 benches/loop_behavioural.py`, 125 reference cycles.

| Item | Value |
|---|---|
| Tuning found | band 7, fine 131, step 0.300 MHz per LSB |
| TDC step from the TDC deck | 33.69 ps (the stand-in has 34 ps, the fit uses the count floor) |
| Registers | tdc_norm 127, dco_norm 128, kp 176 and 12, ki 22 and 15 |
| Starting phase error | 11.99 steps, divider late, first TDC code 27 |
| Within ±2 steps | from cycle 10 on |
| Lock detector asserted | after 42 reference cycles |
| TDC codes in the last 20 cycles | 15 and 16 |
| Fine codes | 131, 131, 138, 139, 138, 136, 137, 135, then 131 and 132 |
| Mean fine code, last 20 cycles | 131.35 (the stand-in locks at 131.37) |
| Mean frequency, last 20 cycles | 799.9943 MHz (-7 ppm) |
| locked | 1 |
| power_mw | 0 (the stand-ins draw no supply current) |

The phase error fell as 11.99, 12.08, 12.16, 10.87, 8.99, 7.52, 6.49, 5.16, 4.45, 3.79, 2.74 steps over the first cycles. It holds for three cycles because the gain words become valid on the third edge after reset and the new code acts one period later. The same run in the Verilator bench model locks after 42 cycles as well.

## Problems met on the way

- The first loop run kept every code at zero. The image path in the d_cosim model line was lowered to small letters by ngspice and not found, and d_cosim reported only a count mismatch. The deck now names the image relative to its folder, and the bench fails on that warning.
- A smoke test with the reset source low from time zero left every logic output unknown, because the VVP sees no edge on an input that starts low. The reset now falls at 20 ps.
- The Icarus shim printed 39 "time reversal" lines in the 125-cycle run after rejected steps. The loop was not disturbed, and the bench counts them.
