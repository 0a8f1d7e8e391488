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

The ring, the replica cell and the replica amplifier are drawn as one cell, `ring_core` (Layout, below).


## Results

Every figure below comes from one clean-clone `.ci/run` at commit 2e3e3c6 (`signoff run` on `signoff/skytileclock.toml` and `signoff/ring_cells.toml`, 8 cores, empty HOME), which ended with exit status 0 after 101.0 minutes (Run time, below): the models configuration ended SIGNOFF OPEN, every item that failed being on the pending list, and the ring core's configuration ended SIGNOFF PASS. Every one of its 124 row values equals that of the clean-clone run at 7bfa720, which the datasheet cites, since the changes between them are in the order and limits of runs alone. The ring core (the four delay cells, the replica cell and the replica amplifier) is drawn, and every bench simulates its extraction (capacitance only) with the other blocks on their schematics; signoff's table calls such a mixed netlist schematic. These figures are marked "extracted core" below. The earlier schematic figures, from the clean-clone run at 6f9537f, are beside them in the datasheet. The noise method's known answer holds the ring's schematic level alone (note "Ring noise method and swing loop noise", section "On the extracted ring core"). Model figures are from the phase-domain model on the block measurements that the model bench makes at the same corner on the extracted core. Jitter is an estimate from simulated sensitivities and device noise. The logic bench runs on plant files written from the model bench of the run at b0d2a6f (schematic), and nine of its hops to 400 MHz at tt and ff are listed misses (`tests/cases/logic_listed_misses.txt`, `doc/notes/model-hop-400.md`). The limits are the specification's. Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench, kind | Status |
|---|---|---|---|---|---|---|
| range low, high (MHz) | at most 400, at least 800 | 233.5, 1261 | 178.2, 957.7 | 309.9, 1639 | osc, extracted core | met |
| least band overlap (%) | at least 10 | 24.77 | 24.45 | 25.48 | osc, extracted core | met |
| swing error, 400 to 800 MHz (%) | at most 10 | 2.208 | 3.682 | 1.51 | osc, extracted core | met |
| supply sensitivity (%/%), stretch | at most 0.3 | 0.2848 | 0.204 | 0.3663 | osc, extracted core | stretch missed at ff |
| lowest and highest duty, nominal and 12 mismatch samples (%) | 45 to 55 | 48.69, 52.27 | 48.39, 54.04 | 45.11, 51.27 | buffer, extracted core | met |
| shortest tile-clock pulse (ns) | at least 0.55 | 0.6015 | 0.5862 | 0.6133 | buffer, extracted core | met |
| rms jitter 10 kHz to 25 MHz at 800 MHz (ps) | at most 15 (stretch 12) | 13.96 | | | model bench, model estimate on the extracted core | met, stretch missed |
| bandwidth at N = 8, 16 (MHz) | 1.5 to 2.5 | 2.01, 1.96 | 1.90, 1.95 | 2.10, 2.01 | model bench, model | met |
| peaking at N = 8, 16 (dB) | at most 2 | 0.67, 0.70 | 0.73, 0.74 | 0.65, 0.67 | model bench, model | met |
| settling after a 400 to 800 MHz hop (us) | at most 4 | 2.40 | 2.44 | 2.44 | model bench, model | met |
| reference loss detected (periods) | at most 4 | 3.00 | 3.00 | 3.00 | model bench, model | met |
| holdover error over 100 us, reference lost in lock, as a hop settles and as it ends (%) | at most 1 | 0.155 | 0.231 | 0.325 | model bench, model | met |
| noise method against a known injected noise (dB) | at most 2 | 0.26 | | | noise_method, schematic ring and model estimate | met |
| lock on transistors | at least 1 | 1 | 1 | 1 | loop, extracted core | met |
| analog power, locked at 800 MHz (mW) | at most 22 | 12.73 | 15.44 | 11.86 | loop, extracted core | met |
| model agreement on per-cycle corrections (%) | at most 20 | 15.4 | 10.1 | 26.1 | loop, extracted core and model | missed at ff, pending |
| logic bench failures, cases | at most 0, at least 8 | 0, 142 | | | logic (Verilator, cocotb with Icarus, Icarus reset test) | met |
| drawn ring's swing error at 400 and 800 MHz, 8 mismatch samples (%) | at most 10 | 5.105 | | | ring (`signoff/ring_cells.toml`), extracted core | met |
| routing violations, setup and hold slack | | | | | flow | not built yet |

In the same run the circuit fault that leaves out the nbias filter's plates failed the jitter row, the logic fault failed the logic bench, and the layout fault (one gate contact in four of every input pair on the wrong bus) failed the ring core's LVS. Three model tests of our own, hops to 400 MHz and a reference loss during a hop on the tt plant, are listed misses, as are nine logic bench cases of the same kind (`doc/notes/model-hop-400.md`).

signoff judges the ring core's swing row with mismatch at the typical corner only. By `signoff sim` at ss and ff with the same 8 samples the row read 3.059 to 6.923% and 1.051 to 6.107% (note "Ring core layout", section "Swing trim on the extracted core").

The loop bench is the specification's two-run form, because one transistor run long enough for the lock criterion would take over an hour a corner. At each corner it tunes the DCO on the loop's own loads to a sixteenth of an LSB, measures the TDC step, the divider delay and the preset's code response, runs the settling run (the TDC, reference buffer and code buffers on transistors, the RTL in d_cosim, the oscillator with its buffers and the divider as one stand-in fitted at the corner) until the lock criterion holds, and runs ten reference cycles with every analog block on transistors from a held start, beside a frozen twin of that run with the codes tied. Its figures in the same run, on the extracted core:

| Loop bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band and fractional preset (fine code) | 7, 169.0000 | 12, 34.0625 | 4, 180.5625 |
| settling run: cycles to enter 16 ± 2, lock detector asserted after | 9, 41 | 9, 41 | 9, 41 |
| transistor run: codes against the waveform phase, divider periods, sign of correction | all met | all met | all met |
| transistor run: open-loop error before the first reference edge (LSB) | 0.146 | -0.264 | 0.875 |
| frozen twin: open-loop error at the preset (LSB) | 0.106 | -0.510 | 0.646 |
| wall time of the bench, three ngspice runs at a time (minutes) | 55.8 | 54.0 | 66.8 |
| ngspice user and system time of the bench (minutes) | 102.9 | 100.7 | 122.7 |

## Run time

The whole `.ci/run` at 2e3e3c6 took 101.0 minutes of wall time and 688.6 minutes of user and system time (bash `time` around it), on 8 cores with nothing else running, within CI's 120 minutes. Set-up, RTL, layout and pytest took about 3.5 minutes, the models configuration's spec check 85.4 and its faults 13.5; the ring core's configuration ran beside them. Every ngspice run holds one of the machine's cores while it runs (`benches/cores.py`), so the machine never holds more runs than cores, and the loop bench's runs take a freed core first. The loop bench runs its transistor run, frozen twin and settling run side by side (three ngspice runs a corner), the model bench runs its independent decks eight at a time and its model cases in eight processes, each holding a core, and every bench but the loop runs under nice 10.

| Bench | Runs | Longest run (minutes) | Core-minutes | Measure | Plan's budget |
|---|---|---|---|---|---|
| loop | 3 | 66.8 (ff) | 326.3 | ngspice user and system time | 75 |
| model | 3 | 64.1 (ss) | 113.3 | ngspice user and system time | 30 |
| buffer | 39 | 27.4 | 181.1 | sum of wall times, waits for a core included | 45 |
| osc | 3 | 38.3 | 75.1 | sum of wall times, waits included | 20 with the next two |
| noise method, logic | 2 | 9.4 | 15.4 | wall times | |
| faults (model bench at tt, logic bench) | 2 | 13.5 | 39.3 for the model bench | user and system time | 30 |
| whole `.ci/run` | | 101.0 | 688.6 | user and system time | about 200 |

Against the run at 302ab0f (55.0 minutes, 341.2 core-minutes) the steered band cells make every deck with the band DAC about a fifth dearer, the host runs slower per CPU second, and the model bench measures the band step and the swing sensitivity at every corner. The whole run is 3.4 times the plan's budget of about 200 core-minutes, and the loop bench 4.4 times its 75; both stay on the pending list (`loop_bench_time`, `doc/notes/run-time.md`, section "Time limits, the lock-code runs and the model's cases in workers").

![Lock transient at tt](doc/img/lock_transient.png)

![DCO bands at the three corners](doc/img/tuning.png)

![Phase noise by source at tt, model estimate](doc/img/phase_noise.png)

The three plots were drawn by `make plots` from the run folders of the clean-clone CI run at 302ab0f (extracted ring core): the tuning curves from the osc bench (`doc/plots.py`), the lock transient from the loop bench's settling run and transistor run at tt (`doc/plots.py`), and the phase noise from the model bench's tt parameters (`model/plot_noise.py`). The layout plot is drawn by the same target from the GDS that `make layout` built in that run (`layout/plot_layout.py`).

## Layout

The ring core (`ring_core`: the four delay cells in one row with the return wire, the replica cell and the replica amplifier) is drawn in Magic by `layout/ring_core.tcl` on the kit's device generators, one finger a device, with the input pairs, loads and resistors interdigitated and every port labelled in the top cell. It is 189.8 by 95.2 um (18,059 um²), and `make test` builds it. In the clean-clone run above it passed signoff's drc, lvs and pex, and every bench of the models configuration simulated its extraction (capacitance only) in place of its schematic. The extraction moved the range down by 12 to 14% against the schematic, and 400 to 800 MHz stays covered at every corner; the replica's loads and resistors were trimmed on the extracted core to bring the swing back to its set value (`doc/notes/ring-layout.md`). The datasheet sets every moved figure beside its schematic value.

![Drawn ring core](doc/img/ring_core.png)

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog 13, Verilator 5, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make setup loop      # Python packages, then the loop bench at tt_27C_1v80 and its lock-transient plot
make test            # builds the RTL and the ring core's layout, runs pytest, then signoff run on signoff/skytileclock.toml and signoff/ring_cells.toml
```

`make loop` runs the loop bench at one corner through `signoff sim` into `build/loop/CORNER` (tt by default, `CORNER=` for another), prints the bench's log as each step ends, and draws `doc/img/lock_transient.png` from it whatever the rows say. When a row misses it still ends with a non-zero status and names the rows. The bench runs three ngspice processes at a time, as the sign-off gives it, and took 58.4 minutes at tt in the CI run above, beside the other benches (24.6 minutes for `make setup loop` on a fresh clone at 74d78bf, on the schematic with two at a time; not rerun on the extracted core). `.ci/run` installs what the tests need and calls `make test`. `make test` runs both configurations whatever the first one gives, and fails when either fails. Other targets run one bench at one corner, for example `make osc CORNER=ss_125C_1v71`, `make buffer` and `make ring`, `make layout` draws the ring core in Magic into `build/layout` (GDS and extracted netlists, never committed), and `make plots` redraws the tuning, lock and layout plots from the run folders of the last `signoff run` and that build.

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
