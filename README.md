# SkyTileClock

SkyTileClock is an all-digital PLL for the tiles of a many-core chip on SKY130. Each tile gets its own clock from 400 to 800 MHz in 50 MHz steps (N = 8 to 16) from a shared 50 MHz reference, at 1.8 V ±5% and -40 to 125 °C. The oscillator is a four-stage low-swing differential ring whose swing is held at VDD - Vref by a replica cell and amplifier, so its frequency follows the tail current alone. A band DAC and a fine DAC set that current through an amplifier V-to-I. A 32-tap TDC compares the reference with the divider, and a PI filter in SystemVerilog, with gains normalised by N, by the TDC step and by the DCO step, closes the loop at the reference rate. The logic calibrates itself after reset, stores a band and a locked fine code for each N, hops between frequencies with frequency acquisition, and holds the code when the reference is lost. A phase-domain model in Python, fed by block measurements at each corner, predicts bandwidth, jitter, hops and holdover.

## Block diagram

```
 ref 50 MHz ──► clkbuf_4 ──┬──────────────────────────────► tdc start ──┐ q[31:0]
                           │                 div ─────────► tdc stop    │
                           │                                            ▼
                           │   ┌──────── logic on ref (sky130_fd_sc_hd) ──────────────┐
                           │   │ tdc_decode ► loop_filter ► sigma_delta ► fine         │
                           │   │ lock_detect · sequencer · band_search · tdc_norm ·    │
                           │   │ dco_norm · hop_sequencer · regs                       │
                           │   │ on div: freq_counter · watchdog                       │
                           │   └───┬──────────┬───────────┬─────────┬────────┬────────┘
                           │    band[3:0]  fine[7:0]    n[4:0]    align   tile_sel, ref_lost
                           │       ▼          ▼           │         │        │  (codes via buf_2)
                           │   band_dac    fine_dac       │         │        │
                           │       └─► vtoi ◄─┘           │         │        │
                           │  bias_ref ─┘  │ ntail        │         │        │
                           │               ▼              ▼         ▼        │
                           │  replica_amp ◄ replica_cell  divider ◄─┘        │
                           │       │ pgate                  ▲                │
                           │       ▼                        │ ck_main        ▼
                           │  ring (4 × delay_cell) ─outp─► out_buffer ─┬─► divider, tdc ckp
                           │                        └outn─► out_buffer ─┴─► clock_switch, tdc ckn
                           └───────────────────────────────► clock_switch ─► tile_clk (clkbuf_16 + 200 fF)
```

## Results

The figures below come from one `signoff run` of `signoff/skytileclock.toml` at commit a1292b4, made by `.ci/run` on a clean clone in 41.8 minutes (2,508 s) on 8 cores. Schematic figures are from ngspice on the kit devices with junction areas and estimated wire loads; nothing is drawn yet. Model figures are from the phase-domain model on block measurements that the model bench makes on the schematic at the same corner. Jitter is an estimate from simulated sensitivities and device noise. Limits are the specification's, and every row not met or part not built is listed in `signoff/pending`. The duty rows carry 12 fixed-seed mismatch samples at each corner besides the nominal run.

The last clean-clone `.ci/run`, at 2123e8b (six-fold replica cell, larger replica amplifier, faster fine DAC and V-to-I, quarter-edge hop count, register defaults kp 176 and ki 22, two ngspice runs a loop corner), took 62.5 minutes and about 333 core-minutes on 8 cores and ended SIGNOFF FAIL. Three rows failed that are not on the pending list: lock at ff (the settling run's lock detector did not assert, 0 against 1), the lowest duty at ff in mismatch sample 1 (44.45% against 45), and the noise method's known answer, whose bench did not finish within its 20 minutes under the load. Their causes have not been looked into yet. Its other figures, schematic unless marked:

| Row (CI run at 2123e8b) | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| range low, high (MHz) | at most 400, at least 800 | 280.2, 1287 | 208.1, 900.7 | 376.5, 1703 | met |
| least band overlap (%) | at least 10 | 24.51 | 24.2 | 25.23 | met |
| swing error (%) | at most 10 | 4.29 | 6.24 | 3.15 | met |
| supply sensitivity (%/%), stretch | at most 0.3 | 0.247 | 0.218 | 0.316 | stretch missed at ff |
| lowest and highest duty, 12 mismatch samples and nominal (%) | 45 to 55 | 46.58, 49.66 | 48.51, 50.37 | 44.45, 48.75 | missed at ff |
| shortest tile-clock pulse (ns) | at least 0.55 | 0.607 | 0.619 | 0.589 | met |
| jitter (ps, model estimate) | at most 15 (stretch 12) | 13.30 | | | met, stretch missed |
| bandwidth N = 8, 16 (MHz, model) | 1.5 to 2.5 | 2.01, 1.93 | 1.87, 1.87 | 2.00, 2.16 | met |
| peaking N = 8, 16 (dB, model) | at most 2 | 0.68, 0.71 | 0.72, 0.73 | 0.68, 0.65 | met |
| hop settling (us, model) | at most 4 | 2.42 | 2.62 | 2.46 | met |
| reference loss (periods), holdover (%) (model) | at most 4, at most 1 | 3.00, 0.002 | 3.00, 0.028 | 3.00, 0.035 | met |
| fine code delay and lag (ns, model bench) | at most 10 (plan) | 5.94 | 6.78 | 6.17 | met |
| lock on transistors | at least 1 | 1 | 1 | 0 | missed at ff |
| analog power, locked (mW) | at most 22 | 12.27 | 15.49 | 11.01 | met |
| model agreement (%) | at most 20 | 24.6 | 14.7 | 22.6 | missed at tt and ff (pending) |
| loop bench wall time (minutes) | 25 (plan) | 37.7 | 35.3 | 45.5 | missed |
| model bench wall time (minutes) | | 29.5 | 21.2 | 24.2 | |

The table after this paragraph is still the run at a1292b4.

| Row (specification) | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench, kind | Status |
|---|---|---|---|---|---|---|
| range low (MHz) | at most 400 | 246.2 | 188.0 | 321.9 | osc, schematic | met |
| range high (MHz) | at least 800 | 1265 | 942.1 | 1654 | osc, schematic | met |
| least band overlap (%) | at least 10 | 24.91 | 24.52 | 25.63 | osc, schematic | met |
| swing error, 400 to 800 MHz (%) | at most 10 | 7.36 | 7.60 | 7.14 | osc, schematic | met |
| supply sensitivity (%/%), stretch | at most 0.3 | 0.351 | 0.310 | 0.439 | osc, schematic | missed (stretch) |
| lowest duty, with mismatch (%) | at least 45 | 48.63 | 49.32 | 47.05 | buffer, schematic | met |
| highest duty, with mismatch (%) | at most 55 | 50.61 | 51.66 | 49.84 | buffer, schematic | met |
| shortest tile-clock pulse (ns) | at least 0.55 | 0.618 | 0.611 | 0.602 | buffer, schematic | met |
| rms jitter 10 kHz to 25 MHz at 800 MHz (ps) | at most 15 (stretch 12) | 42.5 | | | model bench, model estimate | missed |
| bandwidth at N = 8 and 16 (MHz) | 1.5 to 2.5 | 1.864, 1.866 | 1.981, 1.983 | 1.756, 1.756 | model bench, model | met |
| peaking at N = 8 and 16 (dB) | at most 2 | 0.83, 0.83 | 0.90, 0.91 | 0.79, 0.79 | model bench, model | met |
| settling after a 400 to 800 MHz hop (us) | at most 4 | 20 (unsettled) | 1.96 | 20 (unsettled) | model bench, model | missed |
| reference loss detected (periods) | at most 4 | 3.0 | 3.0 | 3.0 | model bench, model | met |
| holdover error over 100 us (%) | at most 1 | 0.027 | 0.020 | 0.035 | model bench, model | met |
| lock on transistors, typical | at least 1 | 1 | | | loop, schematic | met |
| lock on transistors, every corner | at least 1 | 1 | 1 | 1 | loop, schematic | met |
| power of the analog blocks, locked (mW) | at most 22 | 6.34 | | | loop, schematic | met |
| model agreement (%) | at most 20 | 25.8 | 27.8 | 43.5 | loop, schematic and model | missed |
| logic bench failures | at most 0 | 0 | | | logic (Verilator, cocotb with Icarus, Icarus reset test) | met |
| logic bench cases | at least 8 | 101 | | | logic | met |
| routing violations, setup and hold slack | | | | | flow | not built yet |

The logic bench also reports two listed misses, cases that fail and stay in: the TDC normalisation at ff is 10% high because of the TDC's own calibration offset, and phase-only pull-in at N = 8 from 20 LSB no longer completes within 600 cycles with the lowered register defaults (`tests/cases/logic_listed_misses.txt`).

The loop bench is the specification's two-run form, because one transistor run long enough for the lock criterion would take over an hour a corner (`doc/notes/loop-timing.md`). At each corner it tunes the DCO on the loop's own loads, measures the TDC step, the divider delay and the preset's code response, runs the two closed loops one ngspice process at a time, and then runs the model from the transistor run's start. The figures of the CI run above:

| Loop bench, CI run at a1292b4 | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| tuned band and fine code | 7, 173 | 12, 101 | 4, 179 |
| preset on the loop's loads, tuning step (LSB) | +0.171 | -0.288 | -0.153 |
| fine step (MHz per LSB) and TDC step (ps) | 0.3195, 35.36 | 0.2102, 48.42 | 0.4727, 27.20 |
| delay and lag from fine code to frequency at the preset (ns) | 14.3, 3.5 | 22.5, 7.4 | 7.0, 4.5 |
| settling run: cycles to enter 16 ± 2, lock detector asserted after | 10, 42 | 11, 43 | 12, 44 |
| settling run: mean frequency over the last 20 cycles (MHz) | 799.971 | 800.003 | 799.980 |
| transistor run: codes against the waveform phase, divider periods, sign of correction | all met | all met | all met |
| transistor run: open-loop preset before the first reference edge (LSB) | +0.35 | -0.81 | -0.60 |
| transistor run: analog power over the ten cycles (mW) | 6.34 | 7.283 | 6.249 |
| model agreement on per-cycle corrections (%) | 25.8 | 27.8 | 43.5 |
| wall time of the bench (minutes) | 28.1 | 29.6 | 32.4 |

- The settling run has the TDC, the reference buffer and the code buffers on transistors and the RTL in d_cosim. The oscillator with its buffers and the divider are one stand-in fitted at the corner. It starts 11.6 to 11.9 TDC steps off and ends 22 cycles after the lock detector asserts.
- The transistor run has every analog block on transistors and the RTL in d_cosim. It starts 4.0 to 4.7 TDC steps off, from a deck whose every node is held at the start (`doc/notes/loop-ff-operating-point.md`), and ends 2 ns after the reference edge that closes its tenth cycle.
- ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices. The transistor run keeps 7, the tuning runs' own, because at 1 its ring ran 0.3 to 0.5 MHz faster than the tuning runs at the same code. The settling run keeps 1 (`doc/notes/loop-timing.md`).
- At tt the model's first seven corrections now agree with the transistor run's within 0.08 steps. At ss and ff the open-loop window that anchors the model reads about 0.5 LSB below the tuning step, and the agreement misses there most (`doc/notes/model-agreement.md`).

| Bench in the CI run at a1292b4 | Runs | Longest run (minutes) | Core-minutes |
|---|---|---|---|
| loop | 3 | 32.7 | 90.6 |
| buffer | 39 | 2.5 | 45.1 |
| model | 3 | 7.8 | 21.5 |
| osc | 3 | 2.5 | 7.4 |
| logic | 1 | 1.8 | 1.8 |
| fault_circuit_model_row (model bench) | 3 | 8.4 | 22.5 |
| fault_logic (logic bench) | 1 | 1.7 | 1.7 |
| whole `.ci/run` | | 41.8 | 191 |

A second clean-clone `.ci/run` at 6ddec64, whose only code change is the buffer bench's wall-time line, gave every figure of the table above again in 37.2 minutes (2,231 s: spec check 1,778 s, faults 403 s) and about 185 core-minutes, the loop bench's ff corner taking about 29 minutes.

In the run at a1292b4 the spec check took 1,960 s and ended with the loop bench's ff corner, which signoff starts first. The faults took 505 s after it, and the setup (packages, RTL build and lint, pytest) about 45 s. Core-minutes are from the run folders' file times, and the whole run's from the shell's user and system time.

![Lock transient at tt](doc/img/lock_transient.png)

![DCO bands at the three corners](doc/img/tuning.png)

![Phase noise by source at tt, model estimate](doc/img/phase_noise.png)

The first two plots are made by `doc/plots.py` (`make plots`) from the run folders of the CI run above: the tuning curves from the osc bench, and the lock transient from the loop bench at tt. The phase-noise plot is made by `model/plot_noise.py` from the model bench's tt parameters of the same run.

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog 13, Verilator 5, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make setup loop      # Python packages, then the loop bench at tt_27C_1v80 and its lock-transient plot
make test            # builds the RTL, runs pytest and signoff run on signoff/skytileclock.toml
```

`make loop` runs the loop bench at one corner through `signoff sim` (tt by default, `CORNER=` for another) and writes `doc/img/lock_transient.png` from its log. It runs at most two ngspice processes at once (`LOOP_JOBS`) and took 22.7 minutes at tt by hand on quiet cores, and 35 to 46 minutes a corner in the CI run at 2123e8b. `.ci/run` installs what the tests need and calls `make test`, which took 41.8 minutes and about 191 core-minutes on 8 cores in the run above (the table of benches above, and `doc/notes/loop-timing.md`). Other targets run one bench at one corner, for example `make osc CORNER=ss_125C_1v71` and `make buffer`, and `make plots` redraws both plots from the run folders of the last `signoff run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block or repeated group, and the levels `ring`, `dco`, `tdc`, `divider` and `pll_analog` |
| `rtl/` | the loop and calibrating logic in SystemVerilog |
| `model/` | the phase-domain model, its plant, the logic's bit-exact mirror and the phase-noise plot |
| `benches/` | bench scripts and decks, and the measurement module |
| `tests/` | pytest tests, the logic suites (`tests/rtl`: Verilator loop bench, cocotb bench, vector replays, Icarus reset test), cases and faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
