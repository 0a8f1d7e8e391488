# Loop bench

benches/loop.py is the command bench of the `loop` rows. It runs once for each corner, from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, and includes analog/ring.sp, analog/dco.sp and analog/pll_analog.sp as the levels above the leaves. The closed loop is shown in two runs, because one transistor run of 125 reference cycles takes hours. It prints the figures below on stdout and the wall time of each step on stderr, and exits with 1 when a simulation or a measurement fails.

## Why two runs

The whole loop on transistors (about 1,350 devices, 795 of them in the TDC) costs 10 to 13 s of wall time per simulated nanosecond, plus about 170 s of netlist expansion and 190 s of operating point. A ten-cycle run took 2480 s at tt, so 125 cycles would take about nine hours a corner. The specification allows two runs in place of one where the single run would take over 30 minutes a corner: a settling run with behavioural oscillator and divider fitted to their benches at that corner, and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign.

## Steps

1. Corner steps, three ngspice processes at once, all on transistors:
   - Tuning. The DCO, loaded by both output buffers, is run with static codes through buf_2 cells. A binary search keeps the largest band whose frequency at fine 32 is at or below 800 MHz. Fine codes 64 and 192 of that band give the fine step, and a last run at the interpolated code checks it within two steps and gives the start voltages of the buffer gates. Each run lasts 120 ns and is measured from 80 ns on, because the ring drifts by about 1 MHz over its first 100 ns.
   - TDC step. The TDC alone gets seven start and stop pairs with stop offsets from -180 to +180 ps, the start through a clkbuf_4 as in the loop. The step is the inverse slope of the count against the measured stop delay. The same fit gives the stop delay at which the count is 16 (the TDC zero) and the deck gives the clkbuf_4 delay.
   - Divider fit. The divider alone divides by 16 a clkbuf_4 clock at 800 MHz, with 10 fF on div. The mean delay from a ck rise to the div rise it causes is kept for the behavioural divider. The first divider period is short (the count starts from its operating point) and is skipped.
2. Registers. tdc_norm = 128·step/34 ps, dco_norm = 128·0.3 MHz/fine step, gains at their defaults (doc/notes/logic-loop-gain.md). The RTL is compiled with these values for d_cosim.
3. The two closed-loop runs below, as two ngspice processes at once.

## Settling run

The deck is the whole loop with the RTL in d_cosim, with two blocks replaced by the stand-ins of benches/loop_behavioural.py, fitted at the corner:

| Stand-in | Fit |
|---|---|
| dco | frequency on the straight line through the measured fine codes 64 and 192 of the tuned band, as a d_osc. Its outputs swing differentially from VDD − 0.4 V to VDD with 50 ps edges, so the output buffers stay transistors. |
| divider | d_fdiv by 16 with the measured ck to div delay, less the 21 ps of its bridges |

The TDC, the output buffers, the clock switch, the tile load and every standard cell stay transistors. The swing of the oscillator stand-in ramps in over the first 20 ps, so the operating point puts outp and outn at their oscillating mean and the buffer coupling capacitors start charged as they would be with the ring. `--full-swing` replaces the output buffers as well, with a full-swing oscillator. `--tdc-standin` replaces the TDC too, by 32 taps of the measured step that read 16 at the measured zero, for when the transistor TDC makes the run too slow (see below).

A pilot of 80 ns with the logic held in reset gives the divider edges and the clkbuf_4 delay, and the reference source is then delayed so that its first edge leads a divider edge by 12 TDC steps. The run itself lasts 125 reference cycles (2.5 µs) from the same initial state.

## Transistor run

Every analog block is transistors and the RTL runs in d_cosim with the preset codes from step 1, so no pilot is needed. The reference comes from a testbench stimulus (benches/ref_align.sv) compiled into the same VVP image as the logic, because the Icarus shim runs one image a simulation (a second d_cosim instance stops with "This VVP simulation has already run"). The stimulus waits for the second divider rise (the first divider period after the operating point is 13 ck cycles) and then gives a 50 MHz reference whose edges lead the following divider edges by a chosen time. The reference leaves the logic through a dac_bridge with 100 ps edges and enters the loop through the clkbuf_4.

The lead is the sum of the two bridge delays (20 ps), half the ramp (50 ps), the clkbuf_4 delay, the TDC zero and 3 TDC steps, so the first count reads about 19 and the fine code should rise. The divider period is taken as 20 ns, so the detuning of the preset code adds a little to the first error (about 20 ps at 0.1%). The run lasts 14 reference periods (280 ns), so 10 reference cycles after the first reference edge, the wait for two divider edges and some margin. The output buffers must start switching at once for this, so their gates start at the values from the tuning run. Without them the buffers of the tt deck did not switch before 51 ns.

## Figures

| Figure | Run | Rule |
|---|---|---|
| `settle_locked` | settling | the last 20 TDC counts lie within 16 ± 2, the mean frequency of ck_main over them is within 0.1% of 800 MHz, and the lock detector is asserted in all of them |
| `settle_cycles_to_lock` | settling | reference cycles before the count enters 16 ± 2 for good (−1 if the last count is outside) |
| `count_ok` | transistor | every count lies within 16 ± (3 + 3) and none is 0 or 32 |
| `sign_ok` | transistor | see below |
| `power_mw` | transistor | mean power of the pll_analog supply from the first to the eleventh reference edge |
| `locked` | both | 1 when settle_locked, count_ok and sign_ok are all 1 |

For `sign_ok` the count of cycle k is paired with the fine code read in cycle k + 1 (the filter output reaches the fine code at the next reference edge), and cycle 0 is skipped because the gain words are not yet valid. Over the pairs whose error is at least 2 TDC steps, no fine code may lie on the wrong side of the preset code by more than 1 LSB (the sigma-delta dither), and the sum of error times fine offset must be positive. With no such pair the figure is 0. Counts and fine codes of both runs are read from the logic outputs 1 ns before the next reference edge and printed on stderr with the phase error of each cycle. The standard cells (reference buffer, code buffers, tile load) are on a separate supply and are not counted in `power_mw`.

The figure extraction, the lock criterion, count_ok, sign_ok and the reference lead have tests in tests/test_loop.py on synthetic data with known answers, both signs, a saturated count and garbled input.

## Start state

The logic outputs nothing during the operating point, so the code nets are preset with `.ic`. On transistors the ring is started off balance with `.ic` on its first stage (xpll.xdco.xring.s1p and s1n), and the buffer gates start at the values from the tuning run. The divider and TDC start from the operating point.

## Single run

`--single` keeps the one-run form, the whole transistor loop for 125 cycles from a 12-step error with the pilot above. It is a make target outside CI and takes hours a corner. `--behavioural dco,divider,...` replaces blocks by the unfitted stand-ins in that form (the bring-up loop of doc/notes/loop-behavioural.md), which is never a signed-off figure.

## Status in the configuration

The bench is not in signoff/skytileclock.toml yet. It has not run end to end there, and its default settling run (transistor TDC) would take four to five hours a corner. The rows lock_typical, lock_corners and power stand in signoff/pending with that reason. `make loop` runs it at tt on the header that it builds from the PDK, with `--tdc-standin`, which is a development run and never a signed-off figure.

## Pieces tried at tt (schematic, typical corner header, shortened runs)

The two-run form was tried piece by piece, not end to end. Wall times are on a machine with every core busy.

| Piece | Result | Wall time |
|---|---|---|
| Tuning, 120 ns runs measured from 80 ns | band 7, 773.19 MHz at 64, 814.37 MHz at 192, step 0.3217 MHz per LSB, fine 147 gives 799.93 MHz | 591 s |
| TDC step, seven offsets | counts 11, 13, 15, 16, 18, 20, 21 for stop delays −172 to +189 ps, step 35.98 ps, count 16 at −1.8 ps, clkbuf_4 delay 89.0 ps | 372 s |
| Divider fit | ck to div 253.2 ps | 47 s |
| Settling pilot, 80 ns, transistor TDC | divider period 20.0004 ns, so the low-swing stand-in drives the transistor buffers | 688 s |
| Settling pilot, 80 ns, TDC stand-in | divider period 20.0042 ns | 146 s |
| Settling run, 2 cycles, transistor TDC, preset band 7 fine 137 | phase error 12.0 and 12.1 steps, first count 28 | 465 s |
| Settling run, 25 cycles, TDC stand-in, band 7 fine 147 from the tuning above | phase error 11.99, 12.12, 12.23, 10.55, 8.93, 7.47, 6.36, 5.14, 4.28, 3.55, 2.86, 2.3, 1.74, 1.37, 1.11, 0.84, 0.69, 0.55, 0.61, 0.48, 0.34, 0.16, 0.25, 0.12, −0.03 steps, counts 16 from cycle 15 on, fine codes 147 to 155 and back to 147 and 148, lock detector not yet asserted after 25 cycles | 473 s |
| Transistor run, aligned reference, 70 ns, preset band 7 fine 137 and the gate values of the tuning run | buffers switch from 1.9 ns, divider rises at 15.85, 35.90 and 55.94 ns, first reference edge (refck) at 55.81 ns, div − refck 133 ps against 154 ps intended (108 ps plus 46 ps of detuning at 798.6 MHz), first TDC count 20 | 765 s |

- The settling deck with the transistor TDC costs 6 to 7 s of wall time per simulated nanosecond, so its 125 cycles would take about four to five hours a corner. With `--tdc-standin` 25 cycles took 473 s, so 125 cycles should take about 40 minutes.
- The transistor run takes 14 reference periods (280 ns). The 70 ns try took 765 s in all, so the full run should take 30 to 55 minutes, depending on whether the 6 to 10 s per nanosecond of the shorter runs or the 10 to 13 s of the earlier long ones applies. Both closed-loop runs are therefore at or over the 30 minutes a corner, and the settling run by far.
- The clkbuf_4 delay is 89 ps in the TDC deck and 102 ps in the pilot, where refck also drives the clock switch. The lead is computed from the TDC deck, so the reference edge comes about 13 ps late and the first count reads about 0.35 step below the intended 19.
- With the tt preset codes and no buffer gate start values, the buffers did not switch before 51 ns, so a 70 ns transistor deck saw no reference edge. The default path always has the gate values from the tuning run.

## Earlier single-run results (typical corner, schematic)

| Step | Result | Wall time |
|---|---|---|
| Tuning (15 to 40 ns window) | band 7, 765.75 MHz at fine 32, step 0.3234 MHz per LSB, fine 137 gives 799.948 MHz | 249 s |
| TDC step | 36.73 ps, count 16 at +12 ps | 382 s |
| Registers | tdc_norm 138, dco_norm 119 | |
| Pilot, 80 ns | divider period 19.99 ns, first buffer output 800.82 MHz with the preset code, analog supply 5.75 mW from 20 to 80 ns | 1040 s |

The pilot is the whole loop on transistors (about 1,350 devices with the 795 of the TDC) and took 13 s of wall time per nanosecond on a machine with every core busy. The full loop run of 125 cycles would take about 9 hours a corner at that rate, far past the 30 minutes a corner allowed for one run. This is why the bench now uses the two-run form.

## Ten cycles from a 12-step error (single-run form)

A shortened run (`--cycles 10` with the tuning, TDC step and pilot above) closed the loop on transistors at tt from the preset codes. The phase error at the ten reference edges was 10.83, 9.62, 8.37, 6.37, 2.35, -1.74, -4.51, -6.67, -7.71 and -8.56 steps, with TDC codes 27, 26, 25, 22, 18, 14, 11, 9, 8 and fine codes 137, 137, 143, 144, 141, 139, 135, 134, 133. The first correction has the right sign and size (+6 LSB for +11 steps, Kp·e = 7.6), but the error overshoots to -8.6 steps, far more than the linear design allows. The run took 2480 s for 258 ns, and the analog supply drew 5.73 mW on average over it (not locked, so this is not power_mw).

The frequency of the first buffer output in each reference period shows why:

| Period from (ns) | Fine code | Frequency (MHz) |
|---|---|---|
| 20 | 137 | 801.07 |
| 40 | 137 | 801.43 |
| 58 | 137 | 801.75 |
| 78 | 137 | 801.85 |
| 98 | 143 | 803.02 |
| 118 | 144 | 805.99 |
| 138 | 141 | 806.09 |
| 158 | 139 | 804.04 |
| 178 | 135 | 803.17 |
| 198 | 134 | 801.46 |
| 218 | 133 | 801.25 |

- At a fixed code the ring drifts up by about 0.8 MHz between 20 and 100 ns, so it is not settled when the tuning window (15 to 40 ns) is measured and the loop starts 0.2% fast. The tuning window is now 80 to 120 ns. This change has not been rerun on transistors.
- The step from 137 to 144 raised the frequency by 4.1 MHz, 0.59 MHz per LSB against the 0.32 MHz per LSB of the 64 to 192 slope, and the frequency kept rising for one more period after the code fell to 141. Static runs in the same 15 to 40 ns window gave 799.95 MHz at 137, 798.23 MHz at 143 and 798.63 MHz at 144, so the fine DAC near these codes is either not monotonic or not settled in that window. The DCO's owners should check the fine DAC around 143 and 144 (f2 to f4 switching) and the settling of the control path before the loop gain is trusted.

## Options for designing

`--preset band,fine,step,tap[,gate_p,gate_n]` with `--corner-fit f64,tdc_zero,clkbuf_delay,divider_delay` skips the corner steps by reusing an earlier run at the same corner, `--cycles` and `--locked-cycles` shorten the two runs, and `--only settling` or `--only transistor` runs one of them. A signed-off run uses none of them. With fewer than 22 settling cycles the bench prints the per-cycle codes and then fails, because the lock criterion needs 20 cycles.

## Problems met on the way

- ngspice keeps the first definition of a subcircuit and only warns about a redefinition. The stand-ins were first included after the leaf netlist, so a settling deck ran the transistor divider in place of the fitted one. The stand-ins are now included ahead of the leaves.
- A second d_cosim instance with its own Icarus image stops with "This VVP simulation has already run and can not be reused". The reference stimulus is therefore compiled into the logic image (top module loop_stimulus in benches/ref_align.sv), with the divider as one more input and the reference as one more output.
- The divider's first period after the operating point is 13 ck cycles, not 16, because the count starts from wherever the operating point leaves it. The divider fit skips it.
