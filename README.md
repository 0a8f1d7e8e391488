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

RESULTS_TABLE

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog 13, Verilator 5, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make setup loop      # Python packages, then the closed loop at tt_27C_1v80 through signoff sim
make test            # builds the RTL, runs pytest and signoff run on signoff/skytileclock.toml
```

`.ci/run` installs what the tests need and calls `make test`. Other targets run one bench at one corner, for example `make osc CORNER=ss_125C_1v71`, `make buffer`, `make loop-behavioural` (the bring-up loop with behavioural stand-ins, never a signed-off run), and `make plots`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, and the levels `ring`, `dco` and `pll_analog` |
| `rtl/` | the loop logic in SystemVerilog |
| `benches/` | bench scripts and decks, and the measurement module |
| `tests/` | pytest tests, the Verilator loop bench and Icarus reset test (`tests/rtl`), cases and faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
