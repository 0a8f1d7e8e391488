# Buffer and switch testbench

`benches/buffer.py` is a command testbench. It runs the DCO with both output buffers, the clock switch and the tile load on transistors, and prints the tile-clock duty cycle at 400 and 800 MHz and the shortest tile-clock pulse through a hop and a reference loss.

## Circuit

| Part | Model |
|---|---|
| oscillator | `dco` with its bias, DACs and V-to-I, codes from PWL sources through sky130_fd_sc_hd__buf_2 |
| buffers | two `out_buffer` on outp and outn, own supply for the power figure |
| buffer loads | a sky130_fd_sc_hd__inv_1 for the divider and one for each TDC clock input, 5 fF of wire on each output |
| reference | 50 MHz PWL source with 100 ps edges through sky130_fd_sc_hd__clkbuf_4 |
| sel, ref_lost | PWL sources through sky130_fd_sc_hd__buf_2 |
| switch | `clock_switch`, own supply for the power figure |
| tile load | sky130_fd_sc_hd__clkbuf_16 with 50 fF on its output, 200 fF of wire on tile_clk |

A 100 uA current pulse of 0.2 ns into one ring node starts the ring from its balanced operating point.

## Runs

The testbench runs two ngspice processes in `$SIGNOFF_DIR`, one after the other: the search, then the whole circuit, which runs the 400 MHz duty run and, after a reset, the hop (nominal run) or the 800 MHz duty run alone up to 26 ns (mismatch sample).

1. Search. The oscillator and buffers alone, for 18.5 ns at each search code, measured from 5 ns. The plan has four codes (band 0 fine 32, band 2 fine 128, band 6 fine 128, band 12 fine 128), and the search runs only those it needs (below). The frequency at each code gives the codes for 800 and 400 MHz by piecewise-linear interpolation in band x 189 + fine. A code too slow to give two cycles is left out. The same run gives the start voltage of each buffer gate for both targets (see the note on buffer settling).
2. Duty at 400 MHz. The whole circuit for 42.5 ns at the 400 MHz code with sel = 1, and the duty window from 15 to 42 ns.
3. Hop. The whole circuit for 210 ns on the sequence below.

The search opens on band 2 fine 128 and band 6 fine 128. It then runs the next plan code outward on each side where a target lies more than 2% beyond the frequencies measured so far, and stops once both targets are within that reach. ngspice runs the search in pipe mode, so the testbench reads each code's data before it sends the next one, and every code runs in the same process. A code too slow to give a frequency ends the search downward. When a target still lies beyond the plan's last code on its side, one more code is placed past it on the geometric ratio of the two nearest points, aimed 10% beyond the target because the gain of a band step falls toward the top codes. The search stops after that code, and a miss is caught by the frequency check after the run.

The interpolation uses only the two codes around a target, and the gate start only the codes with five rising edges around it. While both targets lie between the codes that ran, a plan code left out therefore changes neither. A target up to 2% outside them is reached by extrapolation, which from the nominal ss frequencies can land up to about 4 fine steps from the full plan's pick. The nominal runs took these codes, in this order:

| Corner | Codes run (band fine at MHz) |
|---|---|
| tt_27C_1v80 | 2 128 at 528, 6 128 at 845, 0 32 at 281 |
| ss_125C_1v71 | 2 128 at 398, 6 128 at 647, 12 128 at 939 |
| ff_n40C_1v89 | 2 128 at 698, 6 128 at 1106, 0 32 at 382 |

These are the three codes that a table keyed by corner gave before, and the search data of every code was byte for byte the same as when they ran in ascending order (see the section on the buffer bench in the note on run time). At tt and ff band 12 runs above 1.2 GHz. At ss band 0 fine 32 runs near 200 MHz, too slow for a gate start. A sample whose band 2 fine 128 runs more than 2% above 400 MHz (one ss sample of twelve in CI) adds band 0 fine 32 and band 12 fine 128 to the same process.

Every whole-circuit run starts with ref_lost high for its first 2 ns. The operating point leaves the reference side of the switch enabled, and the pulse clears it, so the DCO reaches tile_clk within a few of its own cycles (3 to 6 ns). Without it the DCO took over only after the reference's falling edges at 15.2 and 35.2 ns, which cost 40 ns of every run. Once ref_lost is low again the reference side stays off, because its request is held low while sel is high.

| Time (ns) | Event |
|---|---|
| 0 | 800 MHz code, sel = 1, ref_lost = 1, buffer gates started from the search |
| 2 | ref_lost = 0 |
| 10 to 25.5 | duty window at 800 MHz |
| 30.5 | sel = 0, the reference takes over at 55.2 ns |
| 56 | band and fine code step to the 400 MHz code while the reference is selected |
| 93 | sel = 1, the DCO takes over at about 120 ns |
| 126 | sel = 0, the reference takes over at 155.2 ns |
| 165 | last reference rising edge, the reference then stays high |
| 180 | ref_lost = 1, the DCO takes over about 5 ns later |
| 210 | end |

The 800 MHz window opens at 10 ns, 5 ns before the 400 MHz one, because in the runs we checked (tt and ff nominal, five ff samples) the 800 MHz duty settled within a few cycles of the start, while a sample with a poor 400 MHz gate start still drifts by about 2% at 10 ns (see the section on the buffer bench in the note on run time).

Each select change is placed just before a falling edge of the reference, so no handover waits an extra reference period. After the band change the buffers take over 150 ns to settle on the new ring level (see the note on buffer settling), so the 400 MHz duty cycle has its own run. The switch back at 93 ns lands on a buffer that is still settling, which makes the pulse check harder than a real hop, where the tile returns to the DCO only after relock.

## Figures

| Figure | Definition |
|---|---|
| duty_min_pct | lowest single-cycle duty cycle of tile_clk at VDD/2 over both duty windows |
| duty_max_pct | highest single-cycle duty cycle over both duty windows |
| min_pulse_ns | shortest complete high or low pulse of tile_clk in the hop run, from 15 ns to the end |

The testbench exits non-zero when a simulation fails, when a window holds too few cycles, when the tile clock in a window is more than 5% off its target frequency, or when fewer than 8 tile-clock rising edges follow ref_lost. The figures are printed before the last two checks, so a run that misses its frequency still shows them.

The arithmetic is in `window`, `duty_in_window`, `duty_extremes`, `shortest_pulse`, `rising_edges_after`, `cycle_mean`, `gate_start`, `gate_for`, `pick_codes`, `split_code`, `placed_code` and `next_search_code`, with tests in `tests/test_buffer.py`.

## Results

Nominal runs at the three sign-off corners, one thread each, without mismatch (buffer testbench, schematic). The testbench was run by hand with the corner model headers and a netlist that includes every analog leaf.

| Corner | 800 MHz code | 400 MHz code | duty_min_pct | duty_max_pct | min_pulse_ns | Buffers at 800 MHz | Switch at 800 MHz | Run time |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 7 150 | 1 175 | 49.54 | 50.32 | 0.617 | 0.50 mW | 0.70 mW | 7.0 min |
| ss_125C_1v71 | 12 68 | 3 145 | 50.43 | 52.14 | 0.598 | 0.47 mW | 0.63 mW | 6.4 min |
| ff_n40C_1v89 | 4 165 | 0 127 | 48.55 | 49.09 | 0.601 | 0.59 mW | 0.81 mW | 8.9 min |

Through the sign-off tool (`signoff sim signoff/skytileclock.toml buffer --corner tt_27C_1v80 --samples 0`) the nominal run at tt_27C_1v80 gave duty_min_pct = 49.35, duty_max_pct = 50.22 and min_pulse_ns = 0.615 in 7.5 minutes. The hand run used the dev corner header and our own leaf netlist, and the small difference between the two was not traced.

In every run the tile clock resumed on the DCO after ref_lost with no pulse shorter than half a DCO period. The shortest pulse is always a phase of the 800 MHz clock, so min_pulse_ns follows the duty cycle at 800 MHz.

These hand runs took 6 to 9 minutes, with 12 to 22 s of subcircuit expansion a deck, on a header and start-up file of their own. Without signoff's start-up file (which sets `ngbehavior=hsa` and `ng_nomodcheck`) a copy of the loop's deck on its loads took 80 s to expand against 5 s, so that is the likely cause, though these runs were not repeated. Through signoff a launch costs 2 to 3 s. The run time of the testbench and of each change to it is kept in the section on the buffer bench of the note on run time.
