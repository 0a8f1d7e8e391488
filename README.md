# SkyTileClock

SkyTileClock is an all-digital PLL for the tiles of a many-core chip on SKY130. Each tile gets its own clock from 400 to 800 MHz in 50 MHz steps (N = 8 to 16) from a shared 50 MHz reference, at 1.8 V ±5% and -40 to 125 °C. The oscillator is a four-stage low-swing differential ring whose swing is held at VDD - Vref by a replica cell and amplifier, so its frequency follows the tail current alone. A band DAC and a fine DAC set that current through an amplifier V-to-I. A 32-tap TDC compares the reference with the divider, and a PI filter in SystemVerilog, with gains normalised by N, by the TDC step and by the DCO step, closes the loop at the reference rate. The logic calibrates itself after reset, stores a band and a locked fine code with four fraction bits for each N, hops between frequencies with frequency acquisition, and holds the code when the reference is lost. A phase-domain model in Python, fed by block measurements at each corner, predicts bandwidth, jitter, hops and holdover.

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

Every figure below comes from one clean-clone `.ci/run` at commit 6f9537f (`signoff run signoff/skytileclock.toml`, 8 cores, empty HOME), which ended SIGNOFF OPEN with exit status 0: every item that failed is on the pending list. Every printed figure is the same as in the clean-clone runs at b0d2a6f and f441ac5, because the decks did not change since b0d2a6f; what changed is how the benches share the cores (Run time, below). The logic bench runs on plant files written from the model bench of the run at b0d2a6f, and nine of its hops to 400 MHz at tt and ff are listed misses (`tests/cases/logic_listed_misses.txt`, `doc/notes/model-hop-400.md`). Schematic figures are ngspice runs on the kit devices with junction areas and estimated wire loads. The ring core is drawn (Layout, below), but no bench simulates its extraction yet. Model figures are from the phase-domain model on the block measurements that the model bench makes on the schematic at the same corner. Jitter is an estimate from simulated sensitivities and device noise. The limits are the specification's. Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench, kind | Status |
|---|---|---|---|---|---|---|
| range low, high (MHz) | at most 400, at least 800 | 261.1, 1452 | 192.5, 1091 | 356.6, 1906 | osc, schematic | met |
| least band overlap (%) | at least 10 | 24.59 | 24.11 | 25.28 | osc, schematic | met |
| swing error, 400 to 800 MHz (%) | at most 10 | 2.253 | 2.473 | 2.59 | osc, schematic | met |
| supply sensitivity (%/%), stretch | at most 0.3 | 0.3329 | 0.2843 | 0.4083 | osc, schematic | stretch missed at tt and ff |
| lowest and highest duty, nominal and 12 mismatch samples (%) | 45 to 55 | 48.40, 51.93 | 49.96, 53.42 | 46.34, 51.83 | buffer, schematic | met |
| shortest tile-clock pulse (ns) | at least 0.55 | 0.605 | 0.585 | 0.613 | buffer, schematic | met |
| rms jitter 10 kHz to 25 MHz at 800 MHz (ps) | at most 15 (stretch 12) | 14.87 | | | model bench, model estimate | met, stretch missed |
| bandwidth at N = 8, 16 (MHz) | 1.5 to 2.5 | 2.01, 1.97 | 1.85, 1.95 | 2.06, 2.02 | model bench, model | met |
| peaking at N = 8, 16 (dB) | at most 2 | 0.66, 0.71 | 0.72, 0.74 | 0.63, 0.69 | model bench, model | met |
| settling after a 400 to 800 MHz hop (us) | at most 4 | 2.44 | 2.48 | 2.46 | model bench, model | met |
| reference loss detected (periods) | at most 4 | 3.00 | 3.00 | 3.00 | model bench, model | met |
| holdover error over 100 us (%) | at most 1 | 0.046 | 0.016 | 0.062 | model bench, model | met |
| noise method against a known injected noise (dB) | at most 2 | 0.27 | | | noise_method, schematic and model estimate | met |
| lock on transistors | at least 1 | 1 | 1 | 1 | loop, schematic | met |
| analog power, locked at 800 MHz (mW) | at most 22 | 10.7 | 13.14 | 9.99 | loop, schematic | met |
| model agreement on per-cycle corrections (%) | at most 20 | 16.9 | 9.15 | 41.5 | loop, schematic and model | missed at ff, pending |
| logic bench failures, cases | at most 0, at least 8 | 0, 142 | | | logic (Verilator, cocotb with Icarus, Icarus reset test) | met |
| routing violations, setup and hold slack | | | | | flow | not built yet |

In the same run the circuit fault that leaves out the nbias filter's plates failed the jitter row, and the logic fault failed the logic bench. Three model tests of our own, hops to 400 MHz and a reference loss during a hop on the tt plant, are listed misses, as are nine logic bench cases of the same kind (`doc/notes/model-hop-400.md`).

The ring core alone has its own configuration, `signoff/ring_cells.toml`, which CI now runs after the one above. Its row, the swing error at 400 and 800 MHz with 8 mismatch samples at tt, read 4.359% against at most 10 on the schematic at a9075cd, outside the CI run. It stays pending until the core is drawn (note Ring core testbench).

The loop bench is the specification's two-run form, because one transistor run long enough for the lock criterion would take over an hour a corner. At each corner it tunes the DCO on the loop's own loads to a sixteenth of an LSB, measures the TDC step, the divider delay and the preset's code response, runs the settling run (the TDC, reference buffer and code buffers on transistors, the RTL in d_cosim, the oscillator with its buffers and the divider as one stand-in fitted at the corner) until the lock criterion holds, and runs ten reference cycles with every analog block on transistors from a held start, beside a frozen twin of that run with the codes tied. Its figures in the same run:

| Loop bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band and fractional preset (fine code) | 5, 200.1875 | 9, 129.8750 | 3, 113.25 |
| settling run: cycles to enter 16 ± 2, lock detector asserted after | 10, 42 | 9, 41 | 10, 42 |
| settling run: mean frequency over the last 20 cycles (MHz) | 800.0089 | 800.0181 | 800.0075 |
| transistor run: codes against the waveform phase, divider periods, sign of correction | all met | all met | all met |
| transistor run: open-loop error before the first reference edge (LSB) | -0.271 | 0.536 | -0.392 |
| frozen twin: open-loop error at the preset (LSB) | -0.258 | 0.202 | -0.346 |
| wall time of the bench, three ngspice runs at a time (minutes) | 22.6 | 19.5 | 29.3 |
| ngspice user and system time of the bench (minutes) | 42.3 | 37.9 | 48.3 |

## Run time

The whole `.ci/run` at 6f9537f took 40.2 minutes of wall time and 251.4 minutes of user and system time (bash `time` around it). The spec check took 31.9 minutes and the faults 6.3. Every ngspice run holds one of the machine's cores while it runs (`benches/cores.py`), so the machine never holds more runs than cores, and the loop bench's runs take a freed core first. The loop bench runs its transistor run, frozen twin and settling run side by side (three ngspice runs a corner), the model bench runs its independent decks three at a time, and every bench but the loop runs under nice 10. The loop and model benches log the user and system time of their ngspice runs; for the other benches the table gives the sum of their runs' wall times, which includes their waits for a core:

| Bench | Runs | Longest run (minutes) | Core-minutes | Measure | Plan's budget |
|---|---|---|---|---|---|
| loop | 3 | 29.3 (ff) | 128.4 | user and system time | 75 |
| buffer | 39 | 9.8 | 81.7 | sum of wall times | 45 |
| model | 3 | 24.0 | 35.7 | user and system time | 30 |
| osc | 3 | 6.9 | 15.0 | sum of wall times | 20 with the next two |
| noise_method | 1 | 4.7 | 4.7 | wall time | |
| logic | 1 | 3.2 | 3.2 | wall time | |
| faults (model bench at tt, logic bench) | 2 | 6.3 | 15.2 | user and system time, wall time | 30 |
| whole `.ci/run` | | 40.2 | 251.4 | user and system time | about 200 |

The run is within the plan's 45 minutes on 8 cores, and about 50 core-minutes over its budget of about 200; the loop bench's ff corner takes 29.3 minutes against 25. Earlier clean-clone runs took 46.0 minutes and 297 core-minutes at f441ac5 and 43.2 minutes and 273 core-minutes at 78bc7dd, with up to 20 ngspice runs on the 8 cores. The budget and the loop bench's time stay on the pending list (`loop_bench_time`, `doc/notes/run-time.md`).

![Lock transient at tt](doc/img/lock_transient.png)

![DCO bands at the three corners](doc/img/tuning.png)

![Phase noise by source at tt, model estimate](doc/img/phase_noise.png)

The three plots were drawn by `make plots` from the run folders of the clean-clone CI run at b0d2a6f, and drawn again from those of the run at 6f9537f, which gave the same files byte for byte: the tuning curves from the osc bench (`doc/plots.py`), the lock transient from the loop bench's settling run and transistor run at tt (`doc/plots.py`), and the phase noise from the model bench's tt parameters (`model/plot_noise.py`).

## Layout

The ring core (`ring_core`: the four delay cells in one row with the return wire, the replica cell and the replica amplifier) is drawn in Magic by `layout/ring_core.tcl` on the kit's device generators, one finger a device, with the input pairs, loads and resistors interdigitated and every port labelled in the top cell. It is 189.8 by 95.2 um (18,059 um²), and `make test` builds it. Magic's full rules, the kit's KLayout deck, netgen's LVS and signoff's drc, lvs and pex passed on it outside CI (`doc/notes/ring-layout.md`). With the core extracted (capacitance only) in place of its schematic, the osc bench still covers 400 to 800 MHz at the three corners (top of range 0.875 to 0.898 of the schematic's), and its swing error rises to 7.0, 8.9 and 5.7% at tt, ss and ff against the limit of 10%. These are hand runs of the extracted layout on a scratch copy of ab59bb3, not CI's. The core does not yet have its layout key in the sign-off, so CI's benches and loop still simulate its schematic (pending `layout_ring_cells`).

![Drawn ring core](doc/img/ring_core.png)

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog 13, Verilator 5, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make setup loop      # Python packages, then the loop bench at tt_27C_1v80 and its lock-transient plot
make test            # builds the RTL and the ring core's layout, runs pytest, then signoff run on signoff/skytileclock.toml and signoff/ring_cells.toml
```

`make loop` runs the loop bench at one corner through `signoff sim` into `build/loop/CORNER` (tt by default, `CORNER=` for another), prints the bench's log as each step ends, and draws `doc/img/lock_transient.png` from it whatever the rows say. When a row misses it still ends with a non-zero status and names the rows. The bench runs three ngspice processes at a time, as the sign-off gives it, and took 22.6 minutes at tt in the CI run above (24.6 minutes for `make setup loop` on a fresh clone at 74d78bf, with two at a time). `.ci/run` installs what the tests need and calls `make test`. `make test` runs both configurations whatever the first one gives, and fails when either fails. Other targets run one bench at one corner, for example `make osc CORNER=ss_125C_1v71`, `make buffer` and `make ring`, `make layout` draws the ring core in Magic into `build/layout` (GDS and extracted netlists, never committed), and `make plots` redraws the tuning, lock and layout plots from the run folders of the last `signoff run` and that build.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block or repeated group, and the levels `ring`, `ring_core`, `dco`, `tdc`, `divider` and `pll_analog` |
| `rtl/` | the loop and calibrating logic in SystemVerilog |
| `model/` | the phase-domain model, its plant, the logic's bit-exact mirror and the phase-noise plot |
| `benches/` | bench scripts and decks, and the measurement module |
| `tests/` | pytest tests, the logic suites (`tests/rtl`: Verilator loop bench, cocotb bench, vector replays, Icarus reset test), cases and faults |
| `layout/` | the Magic script that draws the ring core, and its plot script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
