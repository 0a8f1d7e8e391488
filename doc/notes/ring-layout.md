# Ring row layout

The first part of the ring core is drawn: the four delay cells of `analog/ring.sp` in one row with the return wire from stage four to stage one. `layout/ring_core.tcl` draws it in Magic from the kit's device generators, and `make layout` writes `build/layout/ring_row.mag` and `.gds`, checks Magic's full rules and extracts the row twice (for LVS, and with every capacitance for simulation). The replica cell and the replica amplifier are not drawn yet. With the extracted row in place of the schematic ring, the oscillator runs at 0.87 to 0.90 of its schematic frequency and still covers 400 to 800 MHz at every CI corner, so the stage capacitors keep their size.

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

## Failed attempts

- Labels placed in the top cell over the subcells' metal fell to space, because Magic keeps a label only on paint of its own cell. Each label now has a small square of its layer under it.
- With the output lines touching the MIM bottom plates, 360 errors: capm.11 (metal 3 within 1.34 um of a MIM plate) and met1.6 (unused gate contacts of 0.29 by 0.23 um under the minimum area). The capacitors moved 1.3 um left and reach the lines in metal 4, and every unused gate contact is grown to 0.29 by 0.32 um.
- A second run loaded the delay cell saved by the first and placed the capacitors twice. Every cell is now emptied before it is drawn.
- A metal 4 bar painted in the delay cell over the MIM contact of the capacitor cell broke Magic's rule on partial overlap between subcells. The bars now start at the edge of the top plate.
- Capacitors stacked 5.0 um apart put one plate 0.7 um from the other's MIM. They are 5.8 um apart.
- Extraction in the Magic session that drew the cells left out all 56 resistors, so the tail sources floated and the first osc runs found the ring stopped with both outputs at VDD. `make layout` now checks and extracts in a second Magic that reads the saved cells. LVS had matched, because it was run on an extraction from a fresh session.
- netgen's `equate classes` held for only one of the two resistor names, so the names are mapped in the netlists instead.

## Run time

Wall times on the 8-core machine:

| Step | Wall time | Load |
|---|---|---|
| `make layout` (draw, Magic DRC, two extractions) | 2.2 s | one Magic |
| KLayout DRC deck, one thread | 4.5 s | alone |
| netgen LVS | 0.1 s | alone |
| `signoff run ... --only drc,lvs,pex` | 6.6 s | alone |
| osc bench, extracted row, three corners at once | 245 s (ss), 251 s (tt), 277 s (ff) | 4 ngspice processes |
| osc bench, schematic, three corners at once | 235 s (ss), 257 s (tt), 258 s (ff) | 5 ngspice processes |

The extracted row adds 392 capacitors to the ring and costs the osc bench no measurable time.
