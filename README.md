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

The figures come from one `signoff run` of `signoff/skytileclock.toml` at commit 36f016a, made by `.ci/run` on a clean clone (the osc, buffer and logic benches). The duty rows carry 12 fixed-seed mismatch samples at each corner besides the nominal run.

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
| lock on transistors, power, model agreement | | | | | loop | pending |
| jitter, bandwidth, peaking, hop settling, reference loss, holdover | | | | | model | not built yet |
| routing violations, setup and hold slack | | | | | flow | not built yet |

The loop bench is written in the two-run form that the specification allows where one transistor run would pass 30 minutes a corner, but it has not run end to end yet and is not in the configuration. Its state, the measured run times and the short runs made so far are in `doc/notes/loop-bench.md` and `doc/notes/loop-timing.md`.

A development run of the loop bench at tt (`make loop`, schematic, not signed off) gave these results:
- The settling run locked from a 12-step error. The count entered 16 ± 2 after 10 cycles, the lock detector asserted after 42 cycles, and the mean frequency was 799.987 MHz. The oscillator, divider and TDC were fitted stand-ins in this run.
- The ten cycles on transistors corrected in the right direction. They drifted out of the count window, though, because the loaded DCO ran about 0.25% fast at its preset code (`locked = 0`).
- The analog blocks drew 5.96 mW over those ten cycles, against the 22 mW limit. The loop was not locked at the time, so this is not the `power` row's figure.

`doc/notes/loop-transistor-drift.md` has the details.

![Lock transient at tt](doc/img/lock_transient.png)

![DCO bands at the three corners](doc/img/tuning.png)

Both plots are made by `doc/plots.py` (`make plots`): the tuning curves from the osc run folders of the CI run above, and the lock transient from the log of `make loop`.

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog 13, Verilator 5, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make setup loop      # Python packages, then the two-run closed loop at tt_27C_1v80 and its plot
make test            # builds the RTL, runs pytest and signoff run on signoff/skytileclock.toml
```

`make loop` runs the loop bench outside the configuration, on a typical-corner header that it builds from the PDK, with the TDC replaced by a fitted stand-in in the settling run. It takes about an hour and writes `doc/img/lock_transient.png`. `.ci/run` installs what the tests need and calls `make test`, which takes about 40 minutes on 8 cores. Other targets run one bench at one corner, for example `make osc CORNER=ss_125C_1v71`, `make buffer`, `make loop-behavioural` (the bring-up loop with behavioural stand-ins, never a signed-off run), and `make plots`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, and the levels `ring`, `dco` and `pll_analog` |
| `rtl/` | the loop logic in SystemVerilog |
| `benches/` | bench scripts and decks, and the measurement module |
| `tests/` | pytest tests, the Verilator loop bench and Icarus reset test (`tests/rtl`), cases and faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
