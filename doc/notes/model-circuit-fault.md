# Circuit fault on a model row

The planted circuit fault `fault_circuit_model_row` leaves out the sixteen MIM plates of the nbias filter in the bias reference (`tests/faults/bias_nbias_filter_left_out.patch`). The 125k resistor stays, so the netlist still connects and every DC level is unchanged, which is how such a slip would pass a quick look at operating points. Without the 40 pF the filter's corner moves from about 30 kHz to far above the loop bandwidth, and the bias core's noise reaches every block that mirrors nbias. The fault's entry names the jitter row, which is judged at tt alone, so CI reruns the model bench once for it.

## Figures

Runs at tt, schematic, `signoff sim signoff/skytileclock.toml model --corner tt_27C_1v80 -j 1`. The patched run ran in a copy of the tree at 8fc9f3e (`git archive` and `patch -p1`), with `--out build/runs/fault_tt`. The unpatched run is the one of ad0c30d in the note Loop gain at the lock code, whose bench files equal those of 8fc9f3e.

| Figure | Without the patch | With the patch |
|---|---|---|
| jitter_ps (model estimate, row at most 15 ps) | 13.34, met | 21.82, missed |
| control path's share (linear loop estimate) | 8.72 ps | 20.17 ps |
| swing loop's share | 5.88 ps | 6.68 ps |
| ring's share | 4.70 ps | 4.69 ps |
| bias_settle_us | 46.2 | 14.5 |
| bw_n16_mhz, peaking_n16_db | 2.018, 0.69 | 2.017, 0.69 |
| bench wall time | 1134 s | 1316 s |

Both runs shared the machine with one other run of ours and the other worktrees' runs (load average 7 to 9 on 8 cores). Before the bench run, a `.noise` run of the control path at the tt lock code (`blocks.control_noise` by hand on both netlists) showed the bias group's fractional current noise rising 16 times at 100 kHz and 57 times at 1 MHz, and the model on the tt plant file of 40d137a went from 13.28 to 21.84 ps with that table alone.

The bias settles faster, because the filter no longer slows it, and no other row of the model moves.

A second patched copy, of afb267e, whose bench runs the ISF on the held ring (doc/notes/run-time.md), gave 21.77 ps with the same control and swing shares and 4.78 ps from the ring, in 907 s of bench wall time. The unpatched bench on that ISF gave 13.36 ps (fc53879).

With the shorter model bench of 43990ea (the note Run time of the benches, section Band table guesses, the 400 MHz decks and the TDC tails) the patched copy gave 21.862 ps at tt in 677 s (`--out /work/runs/model/fault50_tt`), and the unpatched bench 14.866 ps (`after50_tt`). The control path's share was 20.22 ps against 11.31 ps.
