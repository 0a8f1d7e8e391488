# Loop logic RTL

The loop logic runs on the 50 MHz reference. The TDC word is counted and captured on the falling edge of ref, half a period after the stop edge, when the TDC flops have settled. The next rising edge loads the integrator and the sigma-delta output, so a new fine code reaches the DAC one period after the error it answers.

Two tops share the loop path. `pll_logic` takes band, N and the preset from ports and is what the loop bench runs in d_cosim (through `pll_cosim`). `skytileclock_logic` is the calibrating top: it adds the sequencer, the calibrations, the hop sequencer, the registers and the two div-clocked blocks (frequency counter and watchdog), and drives the same loop modules. The loop modules are unchanged, so the loop bench's figures do not move.

| Module | File | Function |
|---|---|---|
| tdc_decode | rtl/tdc_decode.sv | Ones count of q[31:0] (0 to 32), captured on the falling edge. phase_error = count - 16. A bubble swaps a one and a zero and leaves the count unchanged. |
| loop_filter | rtl/loop_filter.sv | PI filter with normalised gain words, saturation and anti-windup. Output in 8.4 format. |
| sigma_delta | rtl/sigma_delta.sv | First-order sigma-delta from 8.4 to the 8-bit fine code, clamped at 255. While the loop is open it drives the preset's nearest code. |
| lock_detect | rtl/lock_detect.sv | Lock after 32 consecutive cycles within ±2 steps, loss after 4 consecutive cycles outside ±8 steps. |
| pll_logic | rtl/pll_logic.sv | Top of the loop logic alone, registers on ports. |
| freq_counter | rtl/freq_counter.sv | Counts div edges in the div domain over 128, 1024 or (in a hop) 64 ref periods. The window reaches div through two flops and the count comes back by a ready handshake through two ref flops. A div that returns nothing within 64 periods reads as a count of 0. |
| watchdog | rtl/watchdog.sv | On div. A three-bit Gray count of ref falling edges is the edge flag. Two div edges that read no new count assert ref_lost, which stays until the watchdog is disarmed. |
| norm_divide | rtl/norm_divide.sv | 18-bit sequential divider shared in form by both normalisations (one instance each). |
| tdc_norm | rtl/tdc_norm.sv | Sums 16 codes on the ckp edge and 16 on the ckn edge (after 4 discarded periods each) and forms tdc_norm = round(128 · 625 ps / (34 ps · taps)). |
| dco_norm | rtl/dco_norm.sv | Counts 1024 ref periods at fine 64 and 192 of each N's band, after 1024 cycles of settling each, and forms dco_norm = round(100664 / (N · span)). Holds one factor for each N from 8 to 16, and gives the loop the factor of the N it runs. |
| band_search | rtl/band_search.sv | Band and fine search for one N, the short lock that records the integrator with its fraction, and the table of band and 8.4 fine code for N = 8 to 16. |
| hop_sequencer | rtl/hop_sequencer.sv | Hops, the div-side code bank that loads N, band and fine on one div edge, and the frequency acquisition that counts div edges over 64 ref periods and corrects the code once before the divider is realigned and the loop closes. |
| regs | rtl/regs.sv | Register block, refuses out-of-range writes. |
| sequencer | rtl/sequencer.sv | Bias wait, calibration order, hand-over to the running loop, and a second search when a hop does not lock. |
| skytileclock_logic | rtl/skytileclock_logic.sv | Calibrating top. |
| pll_cosim | rtl/pll_cosim.sv | Simulation wrapper for ngspice d_cosim with the registers as parameters. Not synthesised. |

## pll_logic ports

| Port | Dir | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, after the clkbuf_4 |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | closes the loop, sampled on the rising edge |
| q | in | 32 | TDC word, q[k] = 1 when the ref edge has passed tap k |
| band_set | in | 4 | band register |
| fine_preset | in | 12 | integrator start, 8.4; its nearest code drives fine while the loop is open |
| n_set | in | 5 | division ratio, 8 to 16 |
| kp_mant, kp_shift | in | 8, 4 | proportional gain |
| ki_mant, ki_shift | in | 8, 4 | integral gain |
| tdc_norm | in | 8 | TDC step over 34 ps, U1.7 |
| dco_norm | in | 8 | 0.3 MHz over the DCO fine step, U1.7 |
| band | out | 4 | band code to the band DAC |
| fine | out | 8 | fine code to the fine DAC |
| n | out | 5 | division ratio to the divider |
| align | out | 1 | registered inverse of enable, so the divider is held to ref while the loop is open |
| lock | out | 1 | lock detector |
| tdc_count | out | 6 | captured count, for observation |
| phase_error | out | 6 | count - 16, signed, for observation |

The register inputs are static ports in pll_logic. Gain formulas and default values are in doc/notes/logic-loop-gain.md.

## skytileclock_logic ports

| Port | Dir | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, after the clkbuf_4 |
| div_clk | in | 1 | divider output, up to 170 MHz during band search |
| rst_n | in | 1 | asynchronous reset, active low |
| q | in | 32 | TDC word |
| reg_write | in | 1 | register write strobe, sampled on the rising edge of ref |
| reg_address | in | 4 | register address |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of reg_address, combinational |
| band | out | 4 | band code to the band DAC |
| fine | out | 8 | fine code to the fine DAC |
| n | out | 5 | division ratio to the divider |
| align | out | 1 | holds the divider while high, its fall restarts the count |
| tdc_cal | out | 2 | {calibration mode, ckn sample} to the TDC, changed on the falling edge of ref |
| tile_sel | out | 1 | clock switch select, 1 for the DCO |
| ref_lost | out | 1 | from the watchdog, div domain, to the clock switch |
| lock | out | 1 | lock detector |

band, fine and n come from the div-side bank for the few div periods of a hop's load and from the ref domain otherwise.

## skytileclock_logic registers

The register map, with the writes that are refused, is in the datasheet's Registers section.

## Sequence

- Reset clears the count to 16, the lock flag and align. While the loop is open (`run` low), the fine output is the nearest code to fine_preset, taken combinationally, so the DAC sees the preset from reset onwards and not one ref period later.
- `run` follows enable one rising edge later. The first closed-loop edge starts the integrator from fine_preset with its 4 fraction bits, and the sigma-delta from a residue of one half.
- The gain words are products of static registers and are pipelined over two edges, so the loop acts from the third rising edge after reset.
- Opening the loop again returns the fine code to fine_preset. Holding the last code is part of the later hop and holdover work.

## Arithmetic

- Gain words hold 12 fraction bits and saturate at 16 LSB per step. The integrator holds 8.12 bits and is clamped to 0 to 255.9998.
- The sum of integrator and proportional term saturates to the code range. While it is saturated the integrator does not move further in the same direction (conditional integration).
- The sigma-delta adds the 4 fraction bits to a residue each period and carries into the integer code. The residue is held at one half while the loop is open, so the first closed-loop output on an unchanged code is the open-loop one (see the note Fractional preset, section Design).

## Timing

The path from the count register (falling edge) through the 6 by 16 multiply, the sum, the saturation and the sigma-delta to the fine register (rising edge) has half a period, 10 ns. The gain-word multipliers are full-period paths from static registers. Yosys maps the design onto sky130_fd_sc_hd (typical library) in 3798 cells and 27,500 µm², most of it in the two gain-word multipliers. The flow's slack figures decide whether the half-period path needs another register, which would add one period of latency (see the D = 2 row of the gain note).

## Verification run

The runs of the calibrating top are in doc/notes/logic-calibration.md. The runs below are of pll_logic.

- Verilator 5.046 lint with -Wall (`make -C tests/rtl lint`): clean for pll_logic and for skytileclock_logic.
- Verilator loop bench (tests/rtl/loop_bench.cpp, `make -C tests/rtl bench`): closes the loop around a behavioural DCO and TDC model in C++, with the register defaults of the gains. 22 checks: lock from ±12 steps at N = 8 and 16, lock from +12 steps with a fractional preset at the lock code and half an LSB either side, pull-in from 20 LSB with the TDC saturated, the first proportional step against Kp at both N and with normalisation, a 45 ps tap with a 0.24 MHz step, bubbles in half the words, saturation at both ends of the code with no wrap and recovery, 32 cycles before lock, loss after exactly 4 cycles outside ±8, and the open loop holding the preset.
- Icarus 13 reset test (tests/rtl/reset_tb.sv, `make -C tests/rtl reset`): every output of pll_logic and of skytileclock_logic is known in reset, at release, after 40 cycles and 2200 cycles into band search, and every register reads known. 13 checks pass.
- Yosys with read_slang: `synth -top pll_logic` completes with no warning. It was not taken through the OpenROAD flow here.
