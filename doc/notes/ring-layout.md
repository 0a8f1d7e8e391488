# Ring core layout

The whole ring core is drawn: the four delay cells of `analog/ring.sp` in one row with the return wire from stage four to stage one, the replica cell beside the row, and the replica amplifier with its compensation capacitor. `layout/ring_core.tcl` draws them in Magic from the kit's device generators, and `make layout` saves `ring_row`, `replica_cell`, `replica_amp` and the top cell `ring_core` in `build/layout`, checks each in Magic's full rules, extracts it twice (for LVS, and with every capacitance for simulation) and writes its GDS. The row was drawn and simulated first, and the sections below on the row describe it alone. With the extracted row in place of the schematic ring, the oscillator runs at 0.87 to 0.90 of its schematic frequency and still covers 400 to 800 MHz at every CI corner, so the stage capacitors keep their size.

## Floorplan

Every device is drawn once by its generator into a cell of its own and placed as an instance. One generator finger is one schematic device, so the extracted netlist has the schematic's devices one for one. The delay cell is one Magic cell placed four times at a 22 um pitch. From the bottom it holds the ten tail resistors, the ten tail devices as five pairs that share a drain, the input pair, the loads, and the four load resistors turned on their side. The two stage capacitors sit over the tail devices at the right.

- The input pair is one 16-finger device whose strips alternate outn, tail, outp and tail, so its gates fall in the common-centroid order ABBAABBAABBAABBA. inp takes the top gate contacts and inn the bottom ones.
- The loads are one 12-finger device with vdd on the even strips and outn and outp alternating on the odd ones. The load resistors are in ABBA order.
- Each tail source drops straight onto its own resistor in metal 2, so the ten units stay apart as in `analog/tail_unit.sp`.
- Every device has the generator's guard ring. The p-tap rings are tied to vss rails at the bottom and top of the cell and to each other, and the n-well ring of the loads to vdd.
- The outputs of a stage run up the right edge of its cell as two metal 3 lines. The next cell's gate buses reach back over them in metal 2.
- The return wire is two metal 4 wires of about 88 um, one just above the input pairs and one just below them. Stage four's outn lands on stage one's inp and its outp on inn, which is the crossing of `analog/ring.sp`.
- MIM plates must stay 1.34 um from other metal 3, so both plates of each stage capacitor reach the output lines in metal 4.

The row is 90.0 um wide and 56.3 um high. signoff reports 5058 um2 for it.

| Port | Layer in the top cell |
|---|---|
| outp, outn | metal 3, stage four's output lines |
| pgate | metal 2 |
| ntail | metal 2 |
| vdd | metal 2 |
| vss | metal 1 |

The stage nodes s1p to s3n are labelled on metal 3 too, so the extracted netlist keeps the names that the osc bench's `.ic` reaches.

## Checks as run

All on commit eb5f9ef, with `make layout` and the files it writes in `build/layout`.

| Check | Tool | Result |
|---|---|---|
| DRC, Magic full rules | `drc style drc(full)`, `drc check`, `drc count total` | 0 errors |
| DRC, kit's KLayout deck | `sky130A_mr.drc` with feol, beol and offgrid on | 0 items |
| LVS | Magic extraction and netgen with the kit's `sky130A_setup.tcl` | circuits match uniquely, 108 devices and 56 nets after merging |
| sign-off drc, lvs, pex | `signoff run /work/runs/row/row.toml --only drc,lvs,pex` | all three passed, wiring 582 fF |

The LVS reference is a copy of `tail_unit.sp`, `delay_cell.sp` and `ring.sp` in the run folder with the wire-estimate capacitors and the node capacitance parameter removed and the inline comments stripped, because netgen reads a `$` comment as parameters. Magic names each generated res_high_po by its fixed width (`sky130_fd_pr__res_high_po_0p69`, `_1p41`), while the schematic uses `sky130_fd_pr__res_high_po` with w. Both the LVS netlist and the simulated copy take the schematic's name and w, which changes no size.

Antennas and density were not checked, and the replica cell, its amplifier and `analog/ring_core.sp` are not part of this row.

## Extracted capacitance

Capacitance only (`ext2spice cthresh 0`, no resistance). The table gives all the capacitance Magic puts on each node, with the part to supplies and bias lines, to other ring nodes and to the tail nodes. The schematic's estimates are the wire capacitors of `analog/ring.sp`.

| Node | Extracted total (fF) | To vdd, vss, pgate, ntail (fF) | To ring nodes (fF) | To tail nodes (fF) | Schematic estimate (fF) |
|---|---|---|---|---|---|
| s1p, s2p, s3p | 33.7 | 12.0 | 15.8 | 5.9 | 3 |
| s1n, s2n, s3n | 39.3 | 15.4 | 14.9 | 9.0 | 3 |
| outp | 39.1 | 14.2 | 17.5 | 7.4 | 5 |
| outn | 44.2 | 17.7 | 17.9 | 8.6 | 5 |
| pgate | 32.0 | 19.9 | 12.1 | 0 | 5 |
| ntail | 133.5 | 25.5 | 13.1 | 94.9 | 5 |

12.2 fF of each stage's ring coupling lies between its own outp and outn (13.6 fF for stage four). 3.6 fF of that is the fringe of the two MIM top plates onto their bottom plates, which Magic extracts beside the MIM device, and most of the rest is the pair's and loads' drain strips and buses. The n side carries more because the MIM bottom plates are outn and the pair has five outn strips against four outp strips. The ntail figure is mostly the tail devices' own drain and source strips beside their 20 um gates (12.2 fF to each cell's tail node and 1.2 fF to each unit's source). Against this, shared diffusion halves the drain junctions: a stage node has 8.1 to 9.3 um2 of drain area against 16.24 um2 in the schematic.

## Frequency against the schematic

The osc bench at three corners, once on the worktree at eb5f9ef (schematic, the circuits of 6f9537f) and once on a scratch copy of it in which `analog/ring.sp` holds the extracted row (`/work/runs/row/make_ring.sh`). Runs in `/work/runs/row/sch/CORNER` and `/work/runs/row/ext/CORNER`. The extracted row came from the drawing script before its last comment-only edit, and its devices and node capacitances equal those of eb5f9ef. The ratio at the 800 MHz code is taken at the band and fine code that the schematic run chose for 800 MHz, interpolated linearly in fine code between the extracted band's two ends (both ends give the same ratio within 0.003).

| Corner | Top of range, schematic (MHz) | Top of range, extracted (MHz) | Ratio at the top | Schematic 800 MHz code | Ratio there | Extracted 800 MHz code |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1451.6 | 1285.5 | 0.886 | band 5, fine 209 | 0.885 | band 7, fine 107 |
| ss_125C_1v71 | 1090.7 | 979.6 | 0.898 | band 9, fine 132 | 0.896 | band 11, fine 121 |
| ff_n40C_1v89 | 1905.9 | 1666.9 | 0.875 | band 3, fine 123 | 0.871 | band 4, fine 144 |

The osc rows on the extracted row:

| Row | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit |
|---|---|---|---|---|---|---|---|
| cover_low_mhz | 261.1 | 235.6 | 192.5 | 177.6 | 356.6 | 314.6 | at most 400 |
| cover_high_mhz | 1452 | 1285 | 1091 | 979.6 | 1906 | 1667 | at least 800 |
| overlap_min_pct | 24.59 | 24.75 | 24.11 | 24.35 | 25.28 | 25.43 | at least 10 |
| swing_error_pct | 2.253 | 6.94 | 2.473 | 8.887 | 2.59 | 5.715 | at most 10 |
| supply_sensitivity | 0.3329 | 0.2983 | 0.2843 | 0.2228 | 0.4083 | 0.3764 | at most 0.3, stretch |

400 to 800 MHz stays covered at every corner. At ss, 800 MHz falls in band 11 of 15, and bands 14 and 15 still span 50 and 46 MHz, so the top is not compressed and 180 MHz of range is left above 800 MHz. The stage capacitors are therefore unchanged.

The swing error is the figure to watch. It rose from 2.5 to 8.9% at ss, with the swing at 400 MHz 0.435 V against its set value of 0.475 V. The replica cell is still schematic, with its full junction areas, while the ring now has halved drain junctions and its own wiring, so the replica no longer matches the ring it copies. Drawing the replica in the same way should bring the two back together, and the swing row must be rerun on the whole extracted core.

## Replica cell, amplifier and core

### Floorplan

The replica cell is three replica slices side by side at the delay cell's 22 um pitch. A slice is the delay cell's floorplan drawn by the same loop of the script, with these differences:

- eight tail units (four tail pairs over an eight-resistor array) instead of ten, so the three slices hold the 24 units of `analog/replica_cell.sp`,
- loads of w = 4 um and load resistors of l = 13.7 um (3.9 and 14.4 um until the swing trim below), each from a generator cell of its own, while the pair and the tail pairs are the row's own cells,
- no stage capacitors,
- the pair's top gate bus tied to vdd and its bottom bus to vss, so outn becomes vrep and outp the replica's high node,
- the tail drain bar running the whole slice, so that the three slices share one tail node.

The three vrep lines and the three high lines are joined on two metal 4 wires at the heights of the row's return wire. The replica cell is 68.0 um by 56.2 um.

The amplifier stands right of the replica. Its n devices stack in one column above the vss rail, and its p devices share one row near the top with their guard rings overlapped.

| Device | Generator cell | Fingers and strips |
|---|---|---|
| xt1 to xt12, xbn | nfet w 2 l 1, 13 fingers | vss and tail alternate, the last strip is vcas, so xbn is the thirteenth finger |
| xm1, xm2 | nfet w 6 l 0.5, 32 fingers | d1, tail, d2, tail, so the gates fall ABBA as in the ring's pair. inp (vrep) takes the top gate contacts and inn (vref) the bottom ones |
| xn3, xn4 | nfet w 10 l 1, 12 fingers | vss on odd strips, d3 on strips 0, 4, 8, 12 and out on 2, 6, 10. Every gate is d3 |
| xp1 and xp3, xp2 and xp4 | pfet_lvt w 5 l 0.5, 6 fingers each | vdd on odd strips, the diode's drain and the copy's drain alternate on the even ones |
| xc3, xc4 | pfet_lvt w 8 l 0.5, 3 fingers each | x3 (x4) on strips 0 and 2 |
| xb1, xb2 | pfet_lvt w 2.5 l 0.5, one finger each | |
| xcc0 to xcc4 | MIM w 35 l 35, array of five | top plates vdd, bottom plates out |

Every net between two devices rises on its own vertical metal 3 lane, and each device's strips meet on metal 2 buses. The five MIM plates lie in one row under the whole core. Their top plates meet on a metal 4 wire above the row of plates and their bottom plates on one below it, and each wire reaches the amplifier on its own metal 4 vertical, so the two never cross.

`ring_core` places the row at the origin, the replica cell at x = 88 um and the amplifier at x = 157.5 um. The replica abuts the row as a fifth cell would, so the pgate and ntail buses, the vdd line and the vss rails run straight on from the row through the replica. vrep crosses to the amplifier's input lane on a metal 4 wire, and the amplifier's output climbs over its own p devices on metal 3 to the end of the pgate bus. The core is 189.8 um wide and 95.2 um high. signoff reports 18059 um2 for it, of which the five plates take about 6500.

| Port | Layer in the top cell |
|---|---|
| outp, outn | metal 3, stage four's output lines |
| ntail | metal 2 |
| vref | metal 2, the amplifier's inn bus |
| nbias | metal 2, the amplifier's tail gate bus |
| vdd | metal 2 |
| vss | metal 1 |

vrep (metal 4), pgate (metal 3) and the stage nodes s1p to s3n are labelled as well, so the extracted netlist keeps their names.

### Checks as run

All on commit ab59bb3, and repeated after the comment-only edits that follow it, with `make layout`, the KLayout deck and netgen run by hand as for the row, and the references in `/work/runs/core_layout/lvs` (the schematic subcircuits and `ring_core` of `analog/ring_core.sp` as it stands on the core schematic's branch, with the wire-estimate capacitors removed and the inline comments stripped).

| Cell | Magic full rules | KLayout deck | netgen LVS |
|---|---|---|---|
| ring_row | 0 errors | 0 items | match, 108 devices and 56 nets |
| replica_cell | 0 errors | 0 items | match, 54 devices and 31 nets |
| replica_amp | 0 errors | 0 items | match, 15 devices and 14 nets |
| ring_core | 0 errors | 0 items | match, 177 devices and 93 nets |

Device and net counts are after netgen merges parallel devices. `signoff run /work/runs/core_layout/core.toml --only drc,lvs,pex`, with `ring_core` as the one cell of a scratch analog configuration, passed drc, lvs and pex and reports 18059 um2 and 1809 fF of wiring. The ports and nets of `analog/ring_core.sp` suit the drawing as they are. Antennas and density were not checked.

### Node capacitance

From `ring_core_pex.spice`, capacitance only. The schematic's estimate is the wire capacitor of `analog/ring_core.sp` or of the leaf cell.

| Node | Extracted total (fF) | Largest parts (fF) | Schematic estimate (fF) |
|---|---|---|---|
| vrep | 93.3 | vss 21.9, high 18.7, vdd 17.8, replica tail 15.4, amplifier tail and d2 9.2 | 2 |
| pgate | 736.5 | vdd 580.4, vss 125.1 | 5 in the row |
| high | 66.4 | vrep 18.6, replica tail 14.5, vdd 13.9, vss 13.4 | 6 |

Most of pgate's figure is one capacitor of 0.58 pF to vdd that Magic extracts beside the five MIM devices. It is about 0.097 fF/um2 of the top plates' area, so it looks like metal 4 over metal 3 counted through the MIM's own top plate, as the row's 1.8 fF a stage capacitor does. We have not checked whether it is real. If kept, it adds 5% to the 12 pF of compensation. The 125 fF to vss is mostly the bottom plates' metal 3 over the substrate. The row alone puts 32.0 fF on pgate and the replica cell 24.0 fF.

### Oscillator on the extracted core

The osc bench at three corners on two scratch copies of the worktree. The first (`/work/runs/core_layout/make_scratch.sh`, at 2d9b425) holds the extracted row in `analog/ring.sp` and the extracted replica cell in `analog/replica_cell.sp`, with the amplifier still schematic. The second (`/work/runs/core_layout/make_core_scratch.sh`, at ab59bb3) has the DCO instantiate the extracted `ring_core` in place of the ring, the replica and the amplifier, with `cwvrep` dropped. Runs in `/work/runs/core_layout/ext/CORNER` and `/work/runs/core_layout/core/CORNER`. The schematic and extracted-row columns are the runs of the section above, on the same circuits.

| Row | Corner | Schematic | Row extracted | Row and replica extracted | Core extracted |
|---|---|---|---|---|---|
| cover_low_mhz | tt_27C_1v80 | 261.1 | 235.6 | 235.6 | 235.5 |
| | ss_125C_1v71 | 192.5 | 177.6 | 177.6 | 177.5 |
| | ff_n40C_1v89 | 356.6 | 314.6 | 314.6 | 314.4 |
| cover_high_mhz | tt_27C_1v80 | 1452 | 1285 | 1286 | 1285 |
| | ss_125C_1v71 | 1091 | 979.6 | 979.6 | 979.3 |
| | ff_n40C_1v89 | 1906 | 1667 | 1667 | 1666 |
| overlap_min_pct | tt_27C_1v80 | 24.59 | 24.75 | 24.75 | 24.75 |
| | ss_125C_1v71 | 24.11 | 24.35 | 24.35 | 24.35 |
| | ff_n40C_1v89 | 25.28 | 25.43 | 25.43 | 25.44 |
| swing_error_pct | tt_27C_1v80 | 2.253 | 6.94 | 6.941 | 7.009 |
| | ss_125C_1v71 | 2.473 | 8.887 | 8.889 | 8.931 |
| | ff_n40C_1v89 | 2.59 | 5.715 | 5.69 | 5.721 |

The limits are those of the row's table above, and every figure is within them. Frequencies are set by the row alone, and the drawn replica and amplifier move them by less than 0.1%.

The drawn replica does not bring the swing back. At ss the swing at 400 MHz is 0.434 V with the whole core extracted, against 0.435 V with the row alone and 0.469 V on the schematic (set value 0.475 V), and at 800 MHz it is 0.465 V in both extracted runs. The replica was expected to follow the ring's halved drain junctions, but the error barely moves, so its cause lies in the extracted row itself, at the low end of the range. To see how much of it the stage-node capacitance alone explains, we ran the schematic with `node_cap_scale` at 1.12, which adds about 37 fF to every stage node (close to the extracted figures) and gives the extracted top of range at ss (980.1 MHz against 979.6). The scratch copy is made by `/work/runs/core_layout/make_cap_scratch.sh` at 9d8069b, and the runs are in `/work/runs/core_layout/cap/CORNER`, at tt and ss only.

| Corner | swing_error_pct, schematic | at node_cap_scale 1.12 | core extracted | Swing at 400 MHz, scale 1.12 (V) |
|---|---|---|---|---|
| tt_27C_1v80 | 2.253 | 4.576 | 7.009 | 0.372 against 0.383 |
| ss_125C_1v71 | 2.473 | 6.114 | 8.931 | 0.447 against 0.475 |

So about half of the rise (49% at tt, 56% at ss) comes with the added node capacitance alone, and again the swing falls at 400 MHz rather than at 800 MHz. The rest must come from what the scale leaves out, such as the 12 fF between each stage's outp and outn and the 134 fF on ntail. Neither has been tried on its own. The swing row still has to be looked at with the extracted core before the stage capacitors or the replica's load width are trimmed.

## Swing trim on the extracted core

With `ring_core` under its layout key, the ring bench of `signoff/ring_cells.toml` runs on the extracted core. At first (replica loads of 3.9 um and resistors of 14.4 um, commit 3f5d832) it missed its row at every corner, with the ring's swing below the set value at both currents in every sample:

| Corner | swing_error_pct, 8 samples | Sample 1 at 400 MHz (V) | Sample 1 at 800 MHz (V) | Set value (V) |
|---|---|---|---|---|
| tt_27C_1v80 | 2.353 to 10.83 (run of the earlier session) | 0.3684 | 0.3702 | 0.3894 |
| ss_125C_1v71 | 5.654 to 13.23, 3 of 8 over 10 | 0.4407 | 0.4680 | 0.4817 |
| ff_n40C_1v89 | 2.195 to 11.99, 2 of 8 over 10 | 0.3211 | 0.3126 | 0.3328 |

The limit is at most 10%. The schematic's swing on the same seeds was 1 to 4% above the set value. The replica sets pgate so that its own load drops VDD - Vref at its full current, and the ring copies that drop only as far as its loads match the replica's; on the layout the ring's stage nodes carry 34 to 44 fF against the schematic's 3 to 5 (table above), so the ring's swing falls by about 5% against the same pgate. A stronger replica load raises pgate, which weakens the ring's loads and raises its swing. The replica's resistors act mostly at the 400 MHz current, where they carry more of the load current, and its triode loads mostly at 800 MHz.

Each attempt edits `layout/ring_core.tcl` and `analog/replica_cell.sp` together in a copy of the worktree, rebuilds with `make layout` (Magic's full rules 0 errors in every cell each time) and runs `signoff sim -j 2 --out DIR signoff/ring_cells.toml ring --corner C` (8 mismatch samples, the sign-off's seeds). Runs in `/work/runs/me/s25/ringss`, `ringff`, `trim1/{ss,ff}` and `trim2/{tt,ss,ff}`.

| Attempt | Replica loads, resistors | tt | ss | ff | Outcome |
|---|---|---|---|---|---|
| before | 3.9 um, 14.4 um | 2.353 to 10.83 | 5.654 to 13.23 | 2.195 to 11.99 | missed at every corner |
| 1 | 4.1 um, 13.7 um | not run | 7.131 to 11.09 | 0.3596 to 6.328 | missed at ss: the 800 MHz swing now 7 to 11% above the set value (0.5161 V against 0.4817 in sample 1), the 400 MHz swing within 1% |
| 2 | 4.0 um, 13.7 um | 0.6617 to 5.105 | 3.059 to 6.923 | 1.051 to 6.107 | met at every corner, adopted |

Attempt 1 moved the ss swing by +8% at 400 MHz and +12.5% at 800 MHz, more than the 5% strength it added, because the replica loop's gain on pgate is high. Attempt 2 keeps the shorter resistor and takes back half the load width. Its worst sample at ss (sample 5) reads 0.4449 V at 400 MHz against 0.4780 V, -6.9%, and its 800 MHz swings lie 0.2 to 3.6% above the set value. The mismatch spread fell as well, from a sigma of 2.45 to 1.15 points at ss. The schematic's swing rises with the trim too, since the schematic ring keeps its small node capacitances; the schematic is no longer what any row judges, and it was not rerun.

`signoff run signoff/ring_cells.toml` on a copy of the worktree with attempt 2 and the layout fault (made by `make layout` first, since signoff builds nothing) ended in SIGNOFF PASS: lvs, pex and drc passed, ring_swing read 0.6617 to 5.105% at tt, and `fault_layout` was caught. signoff runs a row with samples at the typical corner only, so ss and ff are held by the signoff sim runs of the table above, not by CI.

## Benches on the extracted core

With `ring_core` under its layout key, the benches of `signoff/skytileclock.toml` simulate the extracted core (capacitance only) with every other block on its schematic. Hand runs, one bench at one corner each, by `signoff sim -j J --out DIR signoff/skytileclock.toml BENCH --corner C` on copies of the worktree with the circuits of 722e912 (the trimmed replica), in `/work/runs/me/s25/BENCHCORNER`, with up to 8 ngspice runs on the 8 cores:

| Bench | Row | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| osc | range low, high (MHz) | 233.5, 1261 | 178.2, 957.7 | 309.9, 1639 |
| osc | least band overlap (%) | 24.77 | 24.45 | 25.48 |
| osc | swing error (%) | 2.208 | 3.682 | 1.51 |
| osc | supply sensitivity (%/%), stretch | 0.2848 | 0.204 | 0.3662 |
| buffer | duty low, high, 12 samples (%); shortest pulse (ns) | not run | not run | 46.467, 51.156; 0.6121 |
| model | jitter (ps, model estimate) | 13.91 | | |
| model | bandwidth N = 8, 16 (MHz) | 2.015, 1.962 | 1.890, 1.940 | 2.096, 2.008 |
| model | peaking N = 8, 16 (dB) | 0.671, 0.698 | 0.734, 0.741 | 0.647, 0.665 |
| model | hop settling (us) | 2.42 | 2.44 | 2.52 |
| loop | lock, power (mW) | 1, 12.28 | 1, 15.27 | stopped, see below |
| loop | model agreement (%) | 12.5 | 5.83 | |
| noise_method | error (dB) | 0.079 | | |

Every row is within its limit but the supply sensitivity's stretch at ff. The osc runs at tt and ss before the trim (3f5d832) read a swing error of 8.135% at tt. At ff the loop bench first stopped in its loaded deck's operating point (note "Loop deck operating point at ff_n40C_1v89"); with the fix, a second run passed the loaded tuning (799.7713 MHz at band 4, fine 180, 0.0144 MHz below the DCO deck) and the transistor run's operating point, and was stopped during its transistor run to free the cores for CI. The loop rows at ff come from CI.

## Layout fault

`tests/faults/layout_pair_gate_contact_slipped.patch` changes the input pair's gate contact pattern in `layout/ring_core.tcl` from `k % 4 < 2` to `k % 4 < 1`, so the second gate of each group of four takes the bottom contact and joins the other input. Magic's rules still pass (0 errors in every cell), and signoff's lvs on the patched copy reported 15 lvt nfets in the layout against 10 in the schematic (parallel ones as one) and port outp on one more lvt gate in the layout. `[[fault]] fault_layout` in `signoff/ring_cells.toml` rebuilds with `make layout` and expects lvs to fail, which it did in the run above.

## Failed attempts

- Labels placed in the top cell over the subcells' metal fell to space, because Magic keeps a label only on paint of its own cell. Each label now has a small square of its layer under it.
- With the output lines touching the MIM bottom plates, 360 errors: capm.11 (metal 3 within 1.34 um of a MIM plate) and met1.6 (unused gate contacts of 0.29 by 0.23 um under the minimum area). The capacitors moved 1.3 um left and reach the lines in metal 4, and every unused gate contact is grown to 0.29 by 0.32 um.
- A second run loaded the delay cell saved by the first and placed the capacitors twice. Every cell is now emptied before it is drawn.
- A metal 4 bar painted in the delay cell over the MIM contact of the capacitor cell broke Magic's rule on partial overlap between subcells. The bars now start at the edge of the top plate.
- Capacitors stacked 5.0 um apart put one plate 0.7 um from the other's MIM. They are 5.8 um apart.
- Extraction in the Magic session that drew the cells left out all 56 resistors, so the tail sources floated and the first osc runs found the ring stopped with both outputs at VDD. `make layout` now checks and extracts in a second Magic that reads the saved cells. LVS had matched, because it was run on an extraction from a fresh session.
- netgen's `equate classes` held for only one of the two resistor names, so the names are mapped in the netlists instead.
- The first replica cell failed LVS with three tail nodes, one a slice, where the schematic has one. Each slice's tail drain bar now runs the whole slice and joins its neighbours.
- The kit's KLayout deck found two li.3 errors (0.135 um against 0.17) between vss rail contacts and the narrower tail resistor array's guard ring. The replica slice's rail contacts stop 6.0 um from the centre instead of 9.0.
- The amplifier's vdd via stack left a metal 3 island of 0.14 um2 (m3.6 in the KLayout deck, which Magic did not flag). It is grown to 0.28 um2.
- signoff's LVS of the first `ring_core` found 74 res_generic_po and no res_high_po, because the GDS written in the drawing session had no 86/20 implant layer, although `ring_row.gds` written there did. The GDS is now written in the checking session, after extraction, since a first try that wrote it before extraction lost every resistor from both extracted netlists again.
- The first osc runs on the extracted core stopped with the ring at rest, because the DCO named the instance `xcore` and the bench's `.ic` reaches `xdco.xring.s1p`. The scratch copy keeps the instance name `xring`.

## Run time

Wall times on the 8-core machine:

| Step | Wall time | Load |
|---|---|---|
| `make layout` (draw, Magic DRC, two extractions) | 2.2 s | one Magic |
| `make layout`, four cells with the core | 12.1 s | one Magic, 3 ngspice processes on the machine |
| KLayout DRC deck, ring_core | 9.3 s | alone |
| netgen LVS, ring_core | 0.13 s | alone |
| `signoff run /work/runs/core_layout/core.toml --only drc,lvs,pex` | 13.2 s | alone |
| osc bench, row and replica extracted, three corners at once | 220 s (ss), 229 s (tt), 238 s (ff) | 3 ngspice processes |
| osc bench, core extracted, three corners at once | 225 s (ss), 225 s (tt), 240 s (ff) | 3 ngspice processes |
| osc bench, schematic at node_cap_scale 1.12, tt and ss at once | 220 s (ss), 223 s (tt) | 2 ngspice processes |
| KLayout DRC deck, one thread | 4.5 s | alone |
| netgen LVS | 0.1 s | alone |
| `signoff run ... --only drc,lvs,pex` | 6.6 s | alone |
| osc bench, extracted row, three corners at once | 245 s (ss), 251 s (tt), 277 s (ff) | 4 ngspice processes |
| osc bench, schematic, three corners at once | 235 s (ss), 257 s (tt), 258 s (ff) | 5 ngspice processes |

The extracted row adds 392 capacitors to the ring and costs the osc bench no measurable time. The whole extracted core has 638 capacitors and costs none either.
