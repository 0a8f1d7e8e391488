# Ring core testbench

`benches/ring.py` is the command testbench of the ring core's own configuration, `signoff/ring_cells.toml`. It runs `ring_core` (the four delay cells with the return wire, the replica cell and the replica amplifier) alone, at the two tail currents that give 400 and 800 MHz, and prints `swing_error_pct`, the largest deviation of the differential swing from VDD - Vref. The locked row `ring_swing` holds it to 10% with 8 mismatch samples. Until the core is drawn it runs on the schematic, and once `ring_core` has its layout signoff gives it the extracted core in the same place.

## Circuit

| Part | Model |
|---|---|
| ring core | `ring_core` as signoff supplies it, schematic or extracted |
| tail mirror | ten `tail_unit` diode-connected on ntail and fed by an ideal current, so each ring tail copies that current 1:1 |
| bias | `bias_ref`, which gives vref and nbias as in the DCO |
| output load | 25 fF on outp and on outn |

The mirror and the bias block are taken from `analog/` when the netlist does not hold them, because an extracted core is flat and carries no `tail_unit`. The deck reaches the core only through its ports, so nothing in it changes when the core is drawn.

The output buffers would be the realistic load, but their self-bias drifts for hundreds of nanoseconds after the operating point. A capacitor stands in for each. An AC run of one `out_buffer` with a sky130_fd_sc_hd__inv_1 on its output gave 25.5 fF at its input from 400 to 800 MHz at tt (dev deck, not part of the testbench). With 10 fF, the figure the ISF runs use, the swing at tt read about 3% higher (5.39% against 1.91%).

## Search for the tail currents

The currents come from the ring's own frequency at the corner. Every run starts from the operating point with outp at VDD and outn 0.4 V below, and all runs share one ngspice session in pipe mode, so the kit is expanded once a sample.

1. 200 uA, frequency alone, in a window long enough for a ring at half the guessed 400 MHz.
2. The farther target, at a current scaled from the first run in proportion to frequency.
3. Each target still missed, at the current that a power law through the two points nearest it predicts (the points either side of it where there are such).

A target is met by a run within 2% of it that holds 2 settling cycles, 5 measured cycles and at least 45 steps a cycle. The bench stops with an error after 8 runs. In the runs below every sample needed four or five runs. A miss of 1.1% at 800 MHz moved the swing by less than 0.1 mV (tt, two runs of an earlier version of the bench with 10 fF loads, at 791.1 and 799.9 MHz).

## Figure

The swing is the largest peak of outp - outn over the five measured cycles, and the set value is the mean of VDD - Vref over the run, as in the osc testbench. `swing_error_pct` is the larger of |swing / set value - 1| at the two currents, in percent, and the function is the osc testbench's own.

The replica loop starts settled, because the run starts from its operating point. In a longer run at tt (dev deck, 80 ns at 800 MHz and 160 ns at 400 MHz) pgate moved by less than 0.1 mV, and the swing over the last five cycles was 0.4% (800 MHz) and 0.6% (400 MHz) lower than over cycles 3 to 7, so the figure at tt reads about 0.6 percentage points high against a fully settled ring.

## Results

Schematic of `ring_core` at commit a9075cd. The nominal runs come from `signoff sim signoff/ring_cells.toml ring --corner tt_27C_1v80,ss_125C_1v71,ff_n40C_1v89 -j 2 --samples 0`, the samples from `signoff sim signoff/ring_cells.toml ring --corner C -j 2 --samples 8` at each corner.

| Corner | Tail at 400 MHz (uA) | Tail at 800 MHz (uA) | VDD - Vref (V) | Nominal (%) | 8 samples (%) | Sigma of samples (%) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 218.7 (403.0 MHz) | 490.7 (791.2 MHz) | 0.383 | 1.913 | 0.925 to 4.359 | 1.16 |
| ss_125C_1v71 | 300.5 (400.9 MHz) | 716.0 (787.3 MHz) | 0.475 | 1.918 | 1.693 to 3.571 | 0.71 |
| ff_n40C_1v89 | 165.5 (396.2 MHz) | 362.7 (796.2 MHz) | 0.327 | 1.865 | 1.234 to 4.245 | 0.94 |

The currents agree with those that the DAC codes give in the DCO (220, 303 and 169 uA at 400 MHz and 500, 734 and 367 uA at 800 MHz, in the note Ring headroom for extraction). At tt the osc testbench read 0.392 and 0.387 V at 400 and 800 MHz on the same set value, against 0.3905 and 0.3850 V here.

`signoff run signoff/ring_cells.toml -j 2` at a9075cd ended SIGNOFF OPEN. The row samples at the typical corner only, so the run made the 8 tt samples and gave `ring_swing/schematic` 4.359% (met), the same values as the tt samples above. The row itself fails because the core has no layout, and stands on the pending list. DRC, LVS, PEX and LEF were not applicable with no layout, and the lock check passed. The ss and ff sample figures above were therefore run with `signoff sim` only.

Not run: the extracted core (not drawn yet), the crossed corners, and any sample count other than 8.

## Run time

One sample takes 8.0 to 11.4 s of wall time, nearly all of it ngspice user and system time, for four or five transients in one session. The 24 samples at the three corners took 229 s of ngspice time (3.8 core-minutes) and the three nominal runs 30 s. The whole `signoff run` took 39.3 s of wall time and 78 s of user and system time with two ngspice runs at a time, ours being the only ngspice processes on the 8-core machine while it ran.

## When the core is drawn

LVS compares the layout with the schematic files listed for `ring_core`, and ideal elements fail. The leaves still carry their wire estimates (`cw...` in `delay_cell`, `tail_unit`, `replica_cell`, `replica_amp`, `ring` and `ring_core`), so they must leave those files in the same change that gives `ring_core` its layout. Before then they stay, and the schematic figures do not move. From that change on, every bench of this configuration simulates the extracted core, so the estimates inside the core have nothing left to stand for. Note that `tail_unit` also builds the ntail diode of the V-to-I, which stays schematic, and its 2 fF source estimate sits on a node held by a 1.6 kOhm resistor. We expect its removal to move nothing measurable there, which the osc and model runs at tt should confirm once.

The benches of the models configuration probe the ring under `xdco.xcore.xring` and pgate as `xdco.xcore.pgate`. pgate keeps its name in an extracted core, but the stage nodes become `xring_s1p` and so on, so those probes must follow when the models configuration takes the drawn core.
