# Feedback divider

The divider is a 4-bit synchronous down-counter on nine-transistor TSPC flops, with kit gates (sky130_fd_sc_hd) for the next-state logic. Eight TSPC flops share one local clock net: four count bits, a terminal-count flag, two align synchroniser stages and the retime flop that drives div. Because div always comes from the same flop on the same clock net, its delay from ck does not depend on N.

| Port | Direction | Function |
|---|---|---|
| ck | in | Clock from the out_buffer, 400 to 1250 MHz in use |
| n4 n3 n2 n1 n0 | in | Division ratio N, 8 to 16, binary, from the logic through sky130_fd_sc_hd__buf_2 |
| align | in | High holds the counter in its start state, falling restarts the count |
| div | out | Divided clock to the TDC stop input and the logic |
| vdd vss | supply | 1.8 V |

## Counting

The state runs L, L-1, ..., 1 and then reloads L, where L is n[3:0] and a value of 0 counts as 16. A registered flag t is high exactly in state 1. Since one less than state 1 is 0000, the load is merged into the decrement as D = decrement(q) OR (t AND L), so there is no multiplexer in the count path. n4 forces L to 0, so codes 0 and 16 to 31 all give N = 16. Codes 1 to 7 are outside the range and are not supported, because div then gets pulses shorter than two ck periods.

The critical path is a count bit through nor3, xnor2 and nand2 into the next flop. The nor3 is a sky130_fd_sc_hd__nor3_2, because the rising output of nor3_1 through three series PMOS limited the counter at the slow corner (see the speed note).

## Output

div is the retimed decode of state 3 or below (a nor2 of the two upper bits). It is high for 3 ck periods and low for N - 3 (high 4 and low 12 at N = 16). The rising edge of div is launched by the ck edge that leaves state 3, for every N.

## Loading n

n is sampled on the ck rising edge two periods after the one that raises div. That edge ends the count in progress, so a change of n that arrives anywhere else only sets the length of the next period. Every period is either the old N or the new N, and the new N starts with the first period that begins after the sampling edge.

A change of n inside the load window around that edge can load a mix of old and new bits for one period. At tt_27C_1v80 (window run of `make divider`, schematic, doc/notes/divider-load-window.md) a change at the n pins 188 ps or more before the sampling edge was taken cleanly and one 57 ps or less before it was cleanly left for the next load, so n must not move from 190 ps to 55 ps before the edge. The window moves later at the slow corner with the kit gate delays.

In lock, div rises within a few TDC steps of ref, so the sampling edge falls about 2 ck periods after the rising edge of ref (2.3 ns at 800 MHz, 4.8 ns at 400 MHz). The logic should therefore change n on the falling edge of ref, which keeps every change at least 5 ns from a sampling edge for ck from 400 to 800 MHz. A change clocked on the rising edge of ref would keep only about 1 ns of margin at 800 MHz, after the clock-to-output and buffer delays of the logic.

## Align

align passes through two TSPC synchroniser flops (s1, s2), so the counter sees it on the second ck edge. While align is high the counter finishes the count in progress and then parks in state 1 with t held high and the load value forced to 1. div stays high while parked, so the logic sees no div edge during align. Parking needs align high for at least N + 3 ck periods.

When align falls, the first div rising edge is launched by the N-th ck rising edge after the first ck rising edge that samples align low, so it comes N ck periods plus the ck to div delay after that edge. The counter reloads on the second edge after that first one, and div falls one period later, so the first low time is N - 3 periods.

## Results

Schematic figures from the divider testbench. The functional run at each corner counted every period exactly (count_errors = 0, all nine codes seen), had no runt on div, and gave an align latency of exactly N ck periods for N = 8 and 16. div was high for at least 3 and low for at least 5 ck periods.

| Corner | ck to div, N = 8 (ps) | ck to div, N = 16 (ps) | Spread (ps) | Power, 800 MHz, N = 16 (mW) | 400 MHz | Highest pass (MHz) | Aim (MHz) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 235.8 | 235.8 | 0.4 | 0.280 | pass | 1800 | 1500 |
| ss_125C_1v71 | 308.6 | 308.6 | 0.01 | 0.258 | pass | 1300 | 1100 |
| ff_n40C_1v89 | 183.0 | 183.0 | 0.04 | 0.304 | pass | 2400 | 1800 |

The highest pass is the last passing step of the sweep. The next step failed at each corner (1900, 1400 and 2500 MHz). The sweep has a resolution of 100 MHz.

The crossings were run once with the sweep alone (codes 16, 15, 9 and 8 counted exactly at each passing step). At ss_n40C_1v71 the divider passed at 400 MHz and up to 1200 MHz, and failed at 1300 MHz. At ff_125C_1v71 it passed at 400 MHz and up to 2000 MHz, and failed at 2100 MHz.

The functional, power and window runs at tt were made before wire estimates of 1 to 2 fF were added on eleven slow nodes of the load path (n4b, alignb, k0, l0 to l3, m0 to m3). The tt sweep and every other corner use the netlist as it stands.

## Sizes

| Device | W (um) | L (um) | Reason |
|---|---|---|---|
| TSPC input pmos, two in series | 0.84 | 0.15 | Twice the nmos width |
| TSPC input nmos | 0.42 | 0.15 | One gate load on x |
| TSPC y precharge pmos | 0.64 | 0.15 | Precharge within half a period |
| TSPC y stack nmos | 1.0 | 0.15 | y falls before the z stack pulls z far down |
| TSPC z pull-up pmos | 0.84 | 0.15 | Restores z after y falls |
| TSPC z stack nmos | 0.64 | 0.15 | Weaker than the y stack, small dip on z |
| Count flop output inverter | 0.84 / 0.42 | 0.15 | Up to six kit gate inputs |
| Retime flop output inverter | 1.68 / 0.84 | 0.15 | TDC stop and logic buffer |
| Clock buffer, first inverter | 1.26 / 0.64 | 0.15 | Small load on the out_buffer |
| Clock buffer, second inverter | 3.78 / 1.92 | 0.15 | Clock gates of eight flops |

The load on the ck input is about 3 fF of gate plus the 1 fF wire estimate. Each n input and align drives one kit gate input.

## Testbench

`benches/divider.py` builds its decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs ngspice in `$SIGNOFF_DIR` (or `--workdir`) and prints `name = number` lines. It exits non-zero when a simulation fails. It is a development bench and no signed-off row reads it yet.

- ck comes from a pulse source with 50 ps edges through a sky130_fd_sc_hd__clkinv_2 and a clkinv_4. n and align come from PWL sources through sky130_fd_sc_hd__buf_2 cells. div is loaded by a sky130_fd_sc_hd__clkbuf_2 (TDC stop), a sky130_fd_sc_hd__buf_2 (logic) and 4 fF of wire. The divider has its own supply source for the power figure.
- Run `function` (800 MHz): steps n through 16, 8, 9, ..., 16, 8 with each change half a ck period away from any ck edge and at a different point of the count, then parks on align twice (n = 8, and n changed to 16 while parked). Every div period is counted in ck periods and compared with the code that was present at its sampling edge.
- Run `power`: N = 16 at 800 MHz, supply power of the divider alone over three div periods.
- Run `sweep`: codes 16, 15, 9 and 8 after an align release at 400 MHz, then from 800 MHz upwards in 200 MHz steps to the first failure, and one 100 MHz step above the last pass. A frequency passes when every period has its exact count and div has no runt.
- Run `window`: 21 align releases at 800 MHz, each with n changed from 13 to 14 at a different offset (25 ps steps) from the first load edge.

The decks use `reltol=1e-4`, because with the default the trap integrator lost its time step (below 1e-22 s) on one 1 GHz run at tt.

| Figure | Meaning |
|---|---|
| count_errors | Periods whose ck count differs from the code sampled for them |
| ambiguous_periods | Periods with a code change within 0.3 ck of their sampling edge (0 by construction) |
| delay_n8_ps, delay_n16_ps | ck rising edge (mid-level at the ck pin) to div rising edge, mean over periods of that N |
| delay_spread_ps | Largest minus smallest of those delays over both codes |
| align_latency_n8_ck, align_latency_n16_ck | ck periods from the first ck edge after align falls to the edge that launches the first div rise |
| div_min_high_ck, div_min_low_ck | Shortest div high and low time in ck periods |
| runt_pulses | div pulses that do not cross 20% and 80% of VDD cleanly |
| power_mw | Divider supply power at 800 MHz, N = 16 |
| works_400mhz, fmax_mhz | Pass at 400 MHz, and the highest passing step |
| load_window_start_ps, load_window_end_ps | Latest n change (pin, before the load edge) taken cleanly, and earliest one cleanly ignored |
