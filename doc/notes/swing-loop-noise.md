# Swing loop noise

The swing loop holds the replica's low output vrep at vref by moving pgate, and every ring cell's loads sit on pgate. Noise anywhere in the loop moves pgate. Up to the loop's crossover (39 to 92 MHz with the present amplifier) the swing follows it, and the frequency follows the swing through the measured d ln f / d ln V (-0.445 at tt). The budget gives the swing loop a 3 ps line.

The loop's own noise comes from vref and its filter, from the amplifier, and from the replica cell's devices (its tail units, loads and resistors). All of them move every ring cell's loads at once, so nothing averages over the ring. Two changes take the swing loop from 14.9 to 6.6 ps in the model at tt, and the total jitter estimate from 18.9 to 14.0 ps:

- The replica cell is six first-build replicas in parallel: 24 pair fingers a side, 18 loads of 3.9 um a side, six 7.2 kOhm resistors a side and 24 tail units. The current per load width is unchanged, so the swing is unchanged, and the replica's share of the swing noise falls by the square root of six. It draws about 1.44 mA at 800 MHz at tt.
- The amplifier runs at three times its current (240 uA in its tail), with 16 pair fingers of 6/0.5 a side, PMOS mirrors and cascodes at three times their width, and its NMOS output mirror at 6 fingers of 10/1 a side (the same W/L at twice the length). Compensation is about 12 pF in five plates (2.5 pF a plate at 2 fF per square um).

Every figure here is from the schematic with junction areas and wire estimates, and every jitter figure is an estimate from simulated device noise and sensitivities.

## Method

Two benches read the swing loop's noise.

- The model bench (`blocks.swing_noise`) holds ntail at its oscillating mean, loads pgate with the ring's four cells, and reads the swing of a sense copy of the replica cell. The model multiplies it by the measured d ln f / d ln V and passes it through the loop. This is the figure that counts.
- `make replica_loop` (benches/replica_loop.py) runs the loop with the V-to-I fed by a bench current and reads pgate, turned into swing through the replica's gain. It gives a per-device table (the note Swing loop noise table) and a rough jitter column through a second-order 1.9 MHz loop with no swing sensitivity. It reads about 0.9 times the model's linear figure on this design.

The replica loop bench now takes ring-cell tail currents of today's band plan and feeds iin at half of each, because the V-to-I gives the ntail diode twice its input. The currents at 400 and 800 MHz are 260 and 600 uA at tt and 390 and 880 uA at ss (ring testbench), and 180 and 430 uA at ff. The ff pair comes from transients of the bench's own ring, which ran at 433 and 875 MHz at 200 and 480 uA. The ss top band stays at 1120 uA.

The attempts were screened with a scratch script that calls `blocks.swing_noise` on netlists varied by script (ntail held at 0.861 V, the ntail diode's voltage at 600 uA, cell inputs at 1.6 V), integrated through the replica loop bench's jitter function with a sensitivity of 0.57. Its jitter reads about half of the model's, so the screening figures below are for comparison between attempts only. Densities at 1 MHz are the model bench's own quantity.

## Results

Model bench at tt (`signoff sim signoff/skytileclock.toml model --corner tt_27C_1v80`), linear loop split in ps rms:

| Run | jitter_ps | Swing loop | Ring | Control | Swing noise at 1 MHz (per root Hz) | Replica loop bandwidth |
|---|---|---|---|---|---|---|
| 6ef8c2b (before) | 18.87 | 14.86 | 5.03 | 9.81 | 1.40e-7 | 68.7 MHz |
| six-plate version (attempt 8) | 14.14 | 6.73 | 5.09 | 10.09 | 5.89e-8 | 81.9 MHz |
| 836e829 | 13.99 | 6.64 | 5.02 | 9.96 | 5.89e-8 | 104.6 MHz |

The 6ef8c2b run was made on an archive of that commit in a separate folder. The 836e829 run measured every block, but the bench passed its 20-minute limit just before the model step (three of our runs and other work on the machine), so its rows were computed by hand from that run's model_params.json with the bench's own calls (`model.rows.figures` and `noise_split`, 50 s). The same run gives bw_n16_mhz 1.75, peaking_n16_db 0.80, hop_settle_us 3.38 and bias_settle_us 46.8. The six-plate run differs from 836e829 only in the compensation (six plates, about 15 pF), and it took 923 s with the machine less busy. A first run on 836e829 also passed the limit, in the ring's impulse sensitivity step.

`make replica_loop` at 836e829 (swing loop line, jitter column of that bench):

| Group | 1 MHz, 6ef8c2b | 1 MHz, 836e829 | Estimate, 6ef8c2b (ps) | Estimate, 836e829 (ps) |
|---|---|---|---|---|
| vref, filter and bias core | 7.9e-9 | 7.9e-9 | 0.53 | 0.53 |
| amplifier | 9.26e-8 | 3.97e-8 | 7.98 | 3.66 |
| replica tail | 9.17e-8 | 3.74e-8 | 8.84 | 3.61 |
| replica cell (pair, loads, resistors) | 5.84e-8 | 2.38e-8 | 5.94 | 2.43 |
| swing loop line | 1.43e-7 | 6.00e-8 | 13.32 | 5.71 |

Both columns use the bench's new tail currents. The earlier table (47 ps) was made before the tail units reached the replica and at the old currents.

## Checks

Replica loop bench (`make replica_loop` at 836e829): the least phase margin is 63.6° (ff, 430 uA, drawn load), against 70.7° before, and every crossover is at or above its value before (38.9 MHz at ss and 880 uA against 30.2). pgate holds the swing down to 0.175 V at the ss top band against 0.189 V before and the 0.2 V asked.

osc bench (`signoff sim signoff/skytileclock.toml osc --corner C` at 836e829's netlists, against 6ef8c2b):

| Corner | swing_error_pct | supply_sensitivity (%/%) |
|---|---|---|
| tt_27C_1v80 | 4.24 (4.14) | 0.247 (0.255) |
| ss_125C_1v71 | 6.32 (6.18) | 0.294 (0.305) |
| ff_n40C_1v89 | 3.09 (2.92) | 0.332 (0.343) |

The ff supply sensitivity misses 0.3 %/% on both commits, and the ss one now meets it. The swing row and the range rows are met at all three corners.

Fine code delay and lag (DCO step deck of the model bench at the same code for both designs, netlists swapped into the model bench's cells, ns):

| Step | 6ef8c2b | 836e829 |
|---|---|---|
| tt, band 1, 130 to 131 | 7.27 + 5.12 | 6.87 + 5.36 |
| tt, band 7, 92 to 93 | 8.20 + 4.28 | 6.79 + 5.03 |
| ss, band 11, 207 to 208 | 8.60 + 8.35 | 8.39 + 6.68 |
| ff, band 4, 96 to 97 | 5.62 + 4.31 | 6.22 + 3.20 |

The model bench at ss on 836e829 gives 7.22 + 8.13 ns at its lock code (band 11, fine 207) and 8.14 + 6.10 ns at N = 8 (band 3, fine 56), with bias_settle_us 57.9, under the 75 us that the bias wait allows. At ff it gives 5.85 + 3.50 ns at band 4, fine 96, and 6.14 + 4.87 ns at N = 8 (band 0, fine 104), with bias_settle_us 37.2. The ss and ff runs print no jitter, as the bench measures noise at tt only. The model bench at tt on 836e829 locks at band 7, fine 92 (95 on 6ef8c2b, a carry with a fast current path) and gives delay and lag of 7.72 and 4.52 ns. The same deck reads a few tenths of a ns apart from run to run, so delay and lag together are no worse at any of the four steps.

Power. The loop bench at tt on the six-plate version (`signoff sim signoff/skytileclock.toml loop --corner tt_27C_1v80`) gave 12.27 mW, locked, with model_error_pct 12.4. The plates draw no current, so 836e829 draws the same. That is within the 14 mW analog budget, against 9.60 mW in the CI run at 0ecb604. In the replica loop bench the supply current at tt and 600 uA rose from 3986 to 5438 uA.

## Attempts

Earlier work:

1. vref filter. 100 kOhm with 3.8 pF put the corner near 420 kHz. 500 kOhm with 10 pF puts it near 32 kHz and takes vref and its filter from 5.9 to 0.8 ps (old bench). A 1 MOhm version left vref 86.8 us from power-up to within 1% at ss_125C_1v71, past the logic's bias wait of 82 us. Adopted at 500 kOhm.
2. The faster amplifier (doc/notes/ring-code-delay.md), 40 uA a side, with output cascodes. Adopted.
3. NMOS output mirror at l=1 (2 x 10/1) with 5.7 pF, without cascodes. Least margin 61.2°, but crossover at ss and 800 MHz fell to 49.9 MHz. Not adopted then.
4. NMOS output mirror degenerated by 1 and 2 kOhm, without cascodes. pgate reached only 0.207 and 0.225 V at the ss top band. Not adopted.

This work, screened at tt as described under Method (fractional swing noise at 1 MHz, screening jitter in ps, 6ef8c2b reads 1.41e-7 and 7.54):

5. Replica in parallel copies, with the amplifier as before. The replica group falls as the square root of the copies, and the swing stays at 385.5 mV.

   | Copies | Tail units | Replica at 1 MHz | Total at 1 MHz | Screening jitter |
   |---|---|---|---|---|
   | 1 | 4 | 1.06e-7 | 1.41e-7 | 7.54 |
   | 2 | 8 | 7.53e-8 | 1.20e-7 | 6.23 |
   | 4 | 16 | 5.32e-8 | 1.07e-7 | 5.47 |
   | 6 | 24 | 4.34e-8 | 1.03e-7 | 5.19 |
   | 8 | 32 | 3.76e-8 | 1.00e-7 | 5.04 |

   With the old amplifier the amplifier (9.26e-8) then leads.

6. Amplifier noise with the replica as before (amplifier at 1 MHz, 9.26e-8 before). Scaling the whole amplifier by M keeps its voltages and cuts its noise by the square root of M.

   | Change | Amplifier at 1 MHz |
   |---|---|
   | NMOS mirror 2 x 10/1 a side | 7.44e-8 |
   | pair at 8 fingers a side | 7.88e-8 |
   | pair fingers 12/1 | 8.05e-8 |
   | M = 2, 5.2 pF | 6.57e-8 (crossover 185 MHz) |
   | M = 2, 10.4 pF, NMOS mirror 10/1 | 5.27e-8 |
   | the same with 16 pair fingers a side | 4.36e-8 |
   | M = 2, NMOS mirror 20/2 | 4.81e-8 |
   | M = 3, 16 pair fingers, NMOS mirror 10/1 (adopted) | 3.97e-8 |
   | M = 4, 16 pair fingers, NMOS mirror 10/1 | 3.75e-8 |

   Beyond M = 3 the gain is small for the current, because the pair's fingers cannot grow with it.

7. Larger pair gates, on the six-fold replica, replica loop bench. Pair fingers 12/1 at M = 2 gave 3.80e-8 but a least margin of 50.1°. Pair fingers 12/0.5 at M = 3 gave 3.35e-8 with 58.1° at ff and 430 uA (60.6° with eight replica copies). Not adopted. The pair's gate capacitance on vrep still limits it, as its comment says.
8. Six replica copies with the M = 3 amplifier and six plates, about 15 pF (three times the old plates): 5.89e-8 at 1 MHz and 6.73 ps of swing loop in the model, least margin 68.5°. But the DCO step at tt, band 1, 130 to 131, took 7.46 + 5.27 ns against 7.27 + 5.12 before, and the model bench at ss read 7.97 + 8.76 ns at band 11, 207 to 208. The 20 added tail units load ntail, which slows the step. With four plates (5.2 pF) the step took 6.43 + 5.26 ns, but the least margin fell to 58.7° at ff. Five plates give 6.87 + 5.36 ns and at least 63.6°. Adopted at five plates.

Eight copies (32 units) would take the swing loop down by only about 8% more for another 0.5 mA, so we kept six.

## Still open

- The swing loop's 3 ps line. At 836e829 it gives 6.64 ps. The replica and the amplifier now give about equal parts, and halving either part's noise power costs twice its current. The replica alone would need about 20 copies (4.8 mA) to reach its share of 3 ps.
- A quieter loop of a different kind was not built. In a slow swing loop with the tail current fed forward to pgate, noise above the slow loop's bandwidth would no longer reach the loads, but the feed-forward must track the fine code within the code delay at every corner.
- The amplifier's thermal part and its PMOS mirrors grow to lead once the flicker is taken further down.
- No transient check of df/f = -dV/V for the nonlinear loads has been made beyond the model bench's two-run sensitivity.
- The loop bench at ss and ff and `make crossings` were not run in this work.
