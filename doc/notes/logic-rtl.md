# Loop logic RTL

The loop logic runs on the 50 MHz reference. The TDC word is counted and captured on the falling edge of ref, half a period after the stop edge, when the TDC flops have settled. The next rising edge loads the integrator and the sigma-delta output, so a new fine code reaches the DAC one period after the error it answers. Band and N pass from their registers unchanged in this version.

| Module | File | Function |
|---|---|---|
| tdc_decode | rtl/tdc_decode.sv | Ones count of q[31:0] (0 to 32), captured on the falling edge. phase_error = count - 16. A bubble swaps a one and a zero and leaves the count unchanged. |
| loop_filter | rtl/loop_filter.sv | PI filter with normalised gain words, saturation and anti-windup. Output in 8.4 format. |
| sigma_delta | rtl/sigma_delta.sv | First-order sigma-delta from 8.4 to the 8-bit fine code, clamped at 255. |
| lock_detect | rtl/lock_detect.sv | Lock after 32 consecutive cycles within ±2 steps, loss after 4 consecutive cycles outside ±8 steps. |
| pll_logic | rtl/pll_logic.sv | Top of the loop logic. |
| pll_cosim | rtl/pll_cosim.sv | Simulation wrapper for ngspice d_cosim with the registers as parameters. Not synthesised. |

## pll_logic ports

| Port | Dir | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, after the clkbuf_4 |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | closes the loop, sampled on the rising edge |
| q | in | 32 | TDC word, q[k] = 1 when the ref edge has passed tap k |
| band_set | in | 4 | band register |
| fine_preset | in | 8 | fine code while the loop is open, and the integrator start |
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

The register inputs are static ports in this version. Gain formulas and default values are in doc/notes/logic-loop-gain.md.

## Sequence

- Reset clears the count to 16, the lock flag and align. While the loop is open (`run` low), the fine output is taken from fine_preset combinationally, so the DAC sees the preset from reset onwards and not one ref period later.
- `run` follows enable one rising edge later. The first closed-loop edge starts the integrator from fine_preset.
- The gain words are products of static registers and are pipelined over two edges, so the loop acts from the third rising edge after reset.
- Opening the loop again returns the fine code to fine_preset. Holding the last code is part of the later hop and holdover work.

## Arithmetic

- Gain words hold 12 fraction bits and saturate at 16 LSB per step. The integrator holds 8.12 bits and is clamped to 0 to 255.9998.
- The sum of integrator and proportional term saturates to the code range. While it is saturated the integrator does not move further in the same direction (conditional integration).
- The sigma-delta adds the 4 fraction bits to a residue each period and carries into the integer code.

## Timing

The path from the count register (falling edge) through the 6 by 16 multiply, the sum, the saturation and the sigma-delta to the fine register (rising edge) has half a period, 10 ns. The gain-word multipliers are full-period paths from static registers. Yosys maps the design onto sky130_fd_sc_hd (typical library) in 3798 cells and 27,500 µm², most of it in the two gain-word multipliers. The flow's slack figures decide whether the half-period path needs another register, which would add one period of latency (see the D = 2 row of the gain note).

## Verification run

- Verilator 5.046 lint with -Wall: clean for the five synthesised modules.
- Verilator loop bench (tests/rtl/loop_bench.cpp, `make -C tests/rtl bench`): closes the loop around a behavioural DCO and TDC model in C++. 19 checks pass: lock from ±12 steps at N = 8 and 16, pull-in from 20 LSB, the first proportional step against Kp at both N and with normalisation, a 45 ps tap with a 0.24 MHz step, bubbles in half the words, saturation at both ends of the code with no wrap and recovery, 32 cycles before lock, loss after exactly 4 cycles outside ±8, and the open loop holding the preset.
- Icarus 13 reset test (tests/rtl/reset_tb.sv, `make -C tests/rtl reset`): every output is known in reset, at release and after 40 cycles, 5 checks pass.
- Yosys with read_slang: `synth -top pll_logic` completes with no warning. It was not taken through the OpenROAD flow here.
