# SkyTileClock

SkyTileClock is an all-digital PLL for the tiles of a many-core chip on SKY130. Each tile gets its own clock from 400 to 800 MHz in 50 MHz steps (N = 8 to 16) from a shared 50 MHz reference, at 1.8 V ±5% and -40 to 125 °C. The oscillator is a four-stage low-swing differential ring whose swing is held at VDD - Vref by a replica cell and amplifier, so its frequency follows the tail current alone. A band DAC and a fine DAC set that current through an amplifier V-to-I. A 32-tap TDC compares the reference with the divider, and a PI filter in SystemVerilog, with gains normalised by N, by the TDC step and by the DCO step, closes the loop at the reference rate.

## Block diagram

```
 ref 50 MHz ──► clkbuf_4 ──┬──────────────────────────────► tdc start ──┐ q[31:0]
                           │                 div ─────────► tdc stop    │
                           │                                            ▼
                           │   ┌──────── logic on ref (sky130_fd_sc_hd) ───────────┐
                           │   │ tdc_decode ► loop_filter ► sigma_delta ► fine      │
                           │   │ lock_detect, registers (band, N, gains, norms)     │
                           │   └───┬──────────┬───────────┬──────────┬─────────────┘
                           │    band[3:0]  fine[7:0]    n[4:0]     align      (each via buf_2)
                           │       ▼          ▼           │          │
                           │   band_dac    fine_dac       │          │
                           │       └─► vtoi ◄─┘           │          │
                           │  bias_ref ─┘  │ ntail        │          │
                           │               ▼              ▼          ▼
                           │  replica_amp ◄ replica_cell  divider ◄──┘
                           │       │ pgate                  ▲
                           │       ▼                        │ ck_main
                           │  ring (4 × delay_cell) ─outp─► out_buffer ─┬─► divider, tdc ckp
                           │                        └outn─► out_buffer ─┴─► clock_switch, tdc ckn
                           └───────────────────────────────► clock_switch ─► tile_clk (clkbuf_16 + 200 fF)
```

## Results

Every figure below is from the schematic (junction areas and estimated wire loads); nothing is drawn yet. Each names the run that made it. Limits are the specification's. Rows not met or not built yet are listed in `signoff/pending`.

The figures come from one `signoff run` of `signoff/skytileclock.toml` at commit fcda05e, made by `.ci/run` on a clean clone in 56 minutes on 8 cores (the osc, buffer, loop and logic benches). The duty rows carry 12 fixed-seed mismatch samples at each corner besides the nominal run.

| Row (specification) | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench | Status |
|---|---|---|---|---|---|---|
| range low (MHz) | at most 400 | 250.7 | 190.9 | 328.6 | osc, schematic | met |
| range high (MHz) | at least 800 | 1279 | 950.3 | 1678 | osc, schematic | met |
| least band overlap (%) | at least 10 | 24.88 | 24.49 | 25.6 | osc, schematic | met |
| swing error, 400 to 800 MHz (%) | at most 10 | 5.55 | 6.13 | 4.93 | osc, schematic | met |
| supply sensitivity (%/%), stretch | at most 0.3 | 0.361 | 0.318 | 0.434 | osc, schematic | missed (stretch) |
| lowest duty, with mismatch (%) | at least 45 | 48.27 | 49.37 | 47.93 | buffer, schematic | met |
| highest duty, with mismatch (%) | at most 55 | 51.32 | 52.78 | 50.80 | buffer, schematic | met |
| shortest tile-clock pulse (ns) | at least 0.55 | 0.615 | 0.607 | 0.602 | buffer, schematic | met |
| logic bench failures | at most 0 | 0 | | | logic (Verilator and Icarus) | met |
| logic bench cases | at least 8 | 24 | | | logic (Verilator and Icarus) | met |
| lock on transistors, typical | at least 1 | 1 | | | loop, schematic | met |
| lock on transistors, every corner | at least 1 | 1 | 1 | 1 | loop, schematic | met |
| power of the analog blocks, locked (mW) | at most 22 | 5.918 | | | loop, schematic | met |
| model agreement | | | | | loop and model | not built yet |
| jitter, bandwidth, peaking, hop settling, reference loss, holdover | | | | | model | not built yet |
| routing violations, setup and hold slack | | | | | flow | not built yet |

The loop bench is the specification's two-run form, because one transistor run long enough for the lock criterion would take over an hour a corner (`doc/notes/loop-timing.md`). At each corner it tunes the DCO on the loop's own loads, measures the TDC step and the divider delay, and then runs the two closed loops below, one ngspice process at a time. The figures of the CI run above:

| Loop bench, CI run at fcda05e | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| tuned band and fine code | 7, 142 | 12, 64 | 4, 153 |
| preset on the loop's loads, tuning step (LSB) | -0.206 | +0.533 | +0.135 |
| fine step (MHz per LSB) and TDC step (ps) | 0.3218, 35.32 | 0.2119, 48.42 | 0.4779, 27.20 |
| settling run: cycles to enter 16 ± 2, lock detector asserted after | 10, 42 | 9, 41 | 11, 43 |
| settling run: mean frequency over the last 20 cycles (MHz) | 800.009 | 799.946 | 800.017 |
| transistor run: codes against the waveform phase, divider periods, sign of correction | all met | all met | all met |
| transistor run: analog power over the ten cycles (mW) | 5.918 | 6.959 | 5.542 |
| wall time of the bench (minutes) | 40 | 38 | 47 |

- The settling run has the TDC, the reference buffer and the code buffers on transistors and the RTL in d_cosim. The oscillator with its buffers and the divider are one stand-in fitted at the corner.
- The transistor run has every analog block on transistors and the RTL in d_cosim. It starts 3.7 to 4.4 TDC steps off. Every node of its deck is held at the start: the loop's nodes where the run on the loop's loads ended, the reference path and the logic's drivers at the deck's own operating point (`doc/notes/loop-ff-operating-point.md`).
- At ss the preset code 64 read +0.53 LSB on the loop's loads and code 63 read -1.00 LSB, a step of 1.5 LSB across the 63/64 carry, so the bench kept 64.
- The fine code's response is not the static slope. A code step kicks the fine DAC's filtered mirror gate, which recovers over about 3 us, so the ten transistor cycles overshoot, as the plot shows. That is listed in `signoff/pending` and is not mended yet (`doc/notes/loop-tuning-settling.md`).

![Lock transient at tt](doc/img/lock_transient.png)

![DCO bands at the three corners](doc/img/tuning.png)

Both plots are made by `doc/plots.py` (`make plots`) from the run folders of the CI run above: the tuning curves from the osc bench, and the lock transient from the loop bench at tt.

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog 13, Verilator 5, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make setup loop      # Python packages, then the loop bench at tt_27C_1v80 and its lock-transient plot
make test            # builds the RTL, runs pytest and signoff run on signoff/skytileclock.toml
```

`make loop` runs the loop bench at one corner through `signoff sim` (tt by default, `CORNER=` for another) and writes `doc/img/lock_transient.png` from its log. It takes 40 to 50 minutes, one ngspice process at a time. `.ci/run` installs what the tests need and calls `make test`, which took 56 minutes on 8 cores in the run above. Other targets run one bench at one corner, for example `make osc CORNER=ss_125C_1v71` and `make buffer`, and `make plots` redraws both plots from the run folders of the last `signoff run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block or repeated group, and the levels `ring`, `dco`, `tdc`, `divider` and `pll_analog` |
| `rtl/` | the loop logic in SystemVerilog |
| `benches/` | bench scripts and decks, and the measurement module |
| `tests/` | pytest tests, the Verilator loop bench and Icarus reset test (`tests/rtl`), cases and faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
