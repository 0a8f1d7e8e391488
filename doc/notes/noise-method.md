# Ring noise method and swing loop noise

## Known answer for the ISF method

The ring's phase noise is an estimate from the impulse sensitivity function (20 charge kicks in one transient) and the cell's `.noise` at 16 points along the cycle. To show that this chain is right, the `noise_method` bench injects a white current of known density into the ring in a transient and compares the jitter that accumulates with the method's prediction for that same source.

The bench works on the ring alone, with pgate and ntail held by sources at the DCO's operating point for the chosen code. Each output is loaded by 10 fF for a buffer's input, and the runs take 200 time steps a cycle. It runs as follows:

- The band is picked by the band-search rule from the tail currents at fine 32 and one short run of the held ring, and the fine code from held runs at fine 64 and 192 and the tail currents near the estimate. Each held run takes pgate and ntail from an operating point of the whole DCO at its code, and its frequency from the second half of 40 cycles at 50 steps a cycle.
- `blocks.ring_isf` measures the ISF at that code on the same held ring.
- A seeded white current (numpy `default_rng([1, node])`) goes into each of the eight ring outputs, independent from node to node, for 1000 cycles after a lead of 10 cycles. Its density is sized from the measured ISF for 4 ps of period jitter, about three times what the ring's own white device noise gives.
- The time error of the rising differential crossings against their mean period gives the variance growth, from increments over 4 cycles. Their relative standard error is sqrt(2 (2m² + 1) / (3 m n)) for m = 4 and n = 1000, that is 7.4% or 0.31 dB.
- The prediction passes the injected density, in place of the device densities, through `ring_noise.ring_phase_noise` with its eight nodes, then through the model's `ring_frequency_psd`, and turns the white frequency noise into the same variance growth.

`error_db` is the absolute difference of the two in dB, and the `noise_method_error` row holds it to 2 dB at tt.

We use XSPICE `filesource` for the injected currents. It interpolates its samples linearly, as a PWL source does. A PWL source puts a breakpoint at each sample, after which ngspice cuts the step to a tenth and the integration order to one. Over 100 cycles, PWL samples every 12.5 ps gave 52,805 time points and 104 s, while filesource samples every 6.25 ps gave 21,134 points and 45 s (hand runs at tt of an earlier model bench's ISF reference deck with eight sources added, one ngspice process). The XSPICE device would cut trtol to 1, so the deck sets it back to 7, as in the ISF runs.

### Result

Run: `signoff sim signoff/skytileclock.toml noise_method --corner tt_27C_1v80 -j 1` on 3f3a1d2, schematic, held ring. The machine had a load average of 7 to 9 on its 8 cores, two of the processes ours (this run and a model bench).

| Figure | Value |
|---|---|
| code | band 6, fine 202 (799.96 MHz for the held ring, from the tail current) |
| held bias | pgate 0.4762 V, ntail 0.8601 V |
| ring in the ISF run | period 1248.4 ps (801.0 MHz) |
| ISF double-charge kicks | 1.3% of the peak off the single-charge ISF |
| injected density | 4.52e-21 A²/Hz into each of eight nodes |
| method's phase noise for it | -80.85 dBc/Hz at 1 MHz |
| predicted period jitter | 4.00 ps |
| measured, lag 4 cycles | 3.94 ps |
| error | -0.13 dB, statistical uncertainty 0.31 dB (1 sigma) |
| noiseless ISF run, period jitter | 0.006 ps |
| injected run | 1000 cycles at 800.91 MHz |
| wall time | 254 s in the bench (search and ISF 49 s, injected run 205 s), 4 min 15 s for the whole `signoff sim` |

The density that gives 4 ps on the held ring is 10% below the one that the whole DCO's ISF at 40d137a gives (5.02e-21 A²/Hz, from the model bench's parameters at tt), so holding the two bias nodes changes the ring's sensitivity little.

### Run time

The same command on ea0f7c0, with the whole DCO in every run, did not finish within the bench's 20 minutes beside the model bench at ss and the other worktrees' runs (load average 7 to 9). Its search took about 3 minutes and its ISF pair about 2.5 minutes, and its injected run, started 5.5 minutes in, was still running when signoff stopped the bench. In a 110-cycle copy of that injected deck run by hand beside it, the whole DCO took 126 s and the held ring 21 s for the same 23,608 time points. Device evaluation is most of a time point, and the control path, replica cell and amplifier hold most of the devices.

The held ring keeps the known answer a test of the method. The method describes the ring's cells, and the ISF and the injected run now see the same circuit. What the held bias leaves out is the ripple on pgate and ntail (0.1 mV peak to peak at tt in the whole DCO's ISF run) and any noise that the injected currents could couple onto those nodes, neither of which the method models. The run stays at 1000 cycles and 200 steps a cycle.

### Earlier runs on the whole DCO

Before the held ring, the bench ran the whole DCO with its control path at the code for 800 MHz with both output buffers, and `signoff sim signoff/skytileclock.toml noise_method --corner tt_27C_1v80` gave these figures, one ngspice process at a time, load average about 8 on the 8 cores. The ring ran without buffers at 829 MHz there.

| Figure | Value |
|---|---|
| code | band 7, fine 173 (800.12 MHz with buffers, from the tail current) |
| ring without buffers | 829.4 MHz (period 1205.8 ps in the ISF run) |
| ISF double-charge kicks | 12.6% of the peak off the single-charge ISF |
| injected density | 7.545e-22 A²/Hz into each of eight nodes |
| method's phase noise for it | -80.40 dBc/Hz at 1 MHz |
| predicted period jitter | 4.00 ps |
| measured, lag 4 cycles | 4.18 ps |
| error | +0.39 dB, statistical uncertainty 0.31 dB (1 sigma) |
| noiseless ISF run, period jitter | 0.056 ps |
| wall time | 595 s, of which 456 s for the injected run |

Other runs of the known answer, all at tt on the schematic:

| Run | Error | Wall time |
|---|---|---|
| the same command at 3399011, one generator for all eight nodes | +0.26 dB | 596 s |
| the same at c0121b2, band retry added | +0.26 dB (same to six digits) | 636 s, load average about 11 |
| hand run of `noise_method.run` with seed 2, one generator, without signoff's `.spiceinit` (tree at b5772bc) | +0.73 dB | 541 s |
| hand run with 100 steps a cycle in the injected run only (tree at 755242f), 993 cycles | +0.05 dB | 312 s for the injected run |

In the seed 2 run the ISF came out the same to the picosecond of period, but its double-charge check read 5.7% instead of 12.6%. Each node now draws from its own generator (`default_rng([seed, node])`), so a longer run keeps the earlier samples.

Every run on the whole DCO read high, by 0.05 to 0.73 dB, so the method may read a few tenths of a dB low. The held ring's run reads 0.13 dB low, within its statistical uncertainty. Part of this is its own quadrature: the ISF interpolated linearly onto the 16 cell phases has a mean square 0.12 dB below that of its 20 measured points. The ISF's power lies 81% in its first harmonic and under 1% above its fifth.

The measured figure does not depend on the lag beyond its statistics. From the crossings of the run at 3399011, the period jitter equivalent at lags of 1, 2, 4, 8, 16 and 32 cycles reads 3.99, 4.01, 4.12, 4.09, 3.91 and 3.66 ps (relative standard errors of the variance 4.5% to 21%), and the two halves of the record give 4.01 and 4.23 ps.

The test covers the white part of the method: the ISF's rms over the cycle, the count of equal nodes, and the factors of two between one-sided densities, single-sideband phase noise and time error. It does not cover the flicker upconversion through the ISF's mean, because the injected source is white. The samples every 6.25 ps attenuate the injected density by 1.8% at the ISF's 10th harmonic (8.3 GHz) and by 0.4% at its 5th, which moves the measured jitter by well under 0.1%.

On the whole DCO the bench took 10 minutes on quieter cores. Its injected run was 1000 cycles at 200 steps a cycle at about 2.3 ms a time point. With 100 steps a cycle the known answer held (table above), but the ring ran at 821.4 MHz instead of 829.4 MHz and the run ended 7 cycles short, so the bench kept 200 steps a cycle and 2% spare cycles.

### On the extracted ring core

Once `ring_core` carries its layout key, the held deck instantiates the whole extracted core (the row, the replica cell and the amplifier, capacitance only), with a source on its inner pgate node and the amplifier's tail off, so the known answer tests the method on the circuit whose ISF the model bench uses for the jitter row. Run: `signoff sim -j 1 signoff/skytileclock.toml noise_method --corner tt_27C_1v80` on a copy of d7cab02 with the bench's minutes raised to 20, in `/work/runs/me/s25/nm2`, beside two loop benches, a model bench and an osc bench (7 to 8 ngspice runs on the 8 cores).

| Figure | Value |
|---|---|
| code | band 7, fine 139 (800.13 MHz for the held core, from the tail current) |
| held bias | pgate 0.4848 V, ntail 0.8600 V |
| ISF double-charge kicks | 2.0% of the peak off the single-charge ISF |
| injected density | 4.091e-21 A²/Hz into each of eight nodes |
| measured and predicted jitter over 4 cycles | 3.9647 and 4.0007 ps |
| error_db | 0.0785 dB (limit 2) |
| wall time | 735 s: search and ISF 125 s, injected run 609 s (603 s of ngspice analysis for 1.289 us, 0.47 s per simulated ns) |

The injected run took 2.9 times its 205 s on the schematic ring alone. The replica cell and amplifier add about 70% to the devices, and the 638 extracted capacitors the rest. The bench's minutes went from 10 to 20. The same command on the core before the replica trim (3f5d832, minutes 10) was stopped by signoff at 10 minutes, during its injected run.

In the clean-clone CI run at fc8bfc6 the bench started 36 minutes into the spec check, behind the buffer bench's 39 runs, and its 12 minutes on the held core made it the last bench to end, about 4 minutes after the loop bench at ff, with one ngspice run on the 8 cores. The held runs of the bench therefore take the ring's schematic level alone again (`SCHEMATIC_RING` in `benches/noise_method.py`), on the bias of the DCO with the extracted core, and the minutes are back at 10. The known answer is a test of the method on a ring, which the schematic ring serves as well. The model bench's ISF still runs on the held extracted core, so the jitter row keeps the layout's ISF. Run: the same command on a copy of the worktree after the change, in `/work/runs/me/s25/nm3`, beside the faults of that CI run: band 6, fine 26 (800.01 MHz), held at pgate 0.5335 V and ntail 0.8248 V, ISF double-charge kicks 1.7% off, error_db 0.260 dB (limit 2), 316 s in the bench (search and ISF 55 s, injected run 261 s).

## Swing loop noise

The replica amplifier holds the replica's low output (vrep) on vref, and its output (pgate) sets the triode loads of every ring cell. Noise of vref and its filter, of the amplifier, and of the replica cell's own devices therefore moves the loads of all four cells together, and the frequency with them. None of this was in the model before.

### Measurement

`blocks.swing_noise` runs `.noise` on the swing loop at the 800 MHz bias, taken from the ISF run: ntail held at its mean over the cycle, and the ring's four cells, inputs held at their cycle mean, as the load on pgate. The noise is read at a sense copy of the replica cell whose pgate follows the loop's pgate through a unity VCVS. Its output is the swing that a cell sees when its own devices are left out of the summary. This catches the replica tail's noise, which the loop removes from vrep by moving pgate, so a reading at vrep itself would miss it. The reading is the change of the set swing that would move pgate as far, which is what the sensitivity below is taken against. ntail is held by a source because its noise belongs to the control path's source.

The densities are summed by part (vref for the bias_ref devices, amplifier, replica) and divided by the set swing squared. The table already carries the replica loop's roll-off, so the model applies none of its own. The loop's bandwidth for a step of vref, from an ac run of the same deck, is 37 MHz, well above the band that counts.

The architecture's Noise paragraph takes df/f = -dV/V. We measured d ln f / d ln (VDD - Vref) with two runs of the DCO at the lock code in the ISF runs' deck, with 80 nA into and out of vref (`blocks.swing_sensitivity`). It gives -0.570 at tt. A hand run on a copy of dco.sp with ±10 mV in series with the amplifier's vref input, 200 steps a cycle, gave -0.575, and showed the ring's own peak swing moving only 0.79 times as far as the set swing. The model takes the measured figure, `noise.swing.frequency_per_swing`, so it predicts 4.8 dB less swing noise than that rule would.

### Result

Run: `signoff sim signoff/skytileclock.toml model --corner tt_27C_1v80` on a04a432, schematic (swing noise 1.3 s, sensitivity 32.7 s, bench 443 s), repeated on 4020389 with the same figures (bench 464 s). Set swing 400.6 mV.

| Frequency | vref | amplifier | replica cell | sum |
|---|---|---|---|---|
| 10 kHz | 5.2e-6 | 6.5e-7 | 3.9e-6 | 6.5e-6 |
| 100 kHz | 8.7e-7 | 2.6e-7 | 1.5e-6 | 1.8e-6 |
| 1 MHz | 9.9e-8 | 1.2e-7 | 5.8e-7 | 6.0e-7 |
| 10 MHz | 6.1e-9 | 7.9e-8 | 2.3e-7 | 2.4e-7 |

(fractional swing noise per root Hz)

| Jitter at tt, 10 kHz to 25 MHz (ps rms, estimate) | before | with the swing loop |
|---|---|---|
| ring | 15.0 | 15.0 |
| control path | 40.9 | 40.9 |
| swing loop: vref 27.2, amplifier 16.4, replica cell 81.1 | not modelled | 87.1 |
| TDC quantisation | 3.3 | 3.3 |
| sigma-delta | 2.1 | 2.1 |
| reference | 0.3 | 0.3 |
| linear sum | 43.7 | 97.4 |
| bit-exact loop (`jitter_ps`) | 42.5 | 95.8 |

The first column takes the same parameters without the swing loop (42.5 ps, as in the CI run at a1292b4). The swing sequence is drawn after the others, so the other sources' sequences are unchanged. The per-part figures come from `analysis.jitter_linear` with one part at a time. The plot `doc/img/phase_noise.png` is drawn from the same parameters.

### Finding

The swing loop is now the largest source, at 87 ps against its 3 ps line, and the replica cell's tail gives most of it. Its four nfet_01v8 units (w=3 l=0.3, no degeneration) carry 59.8 uA each, and their flicker noise moves the swing of every cell. Two factors make it large:

- The tail current itself is noisy. One unit alone at the same gate voltage, with 1.1 V on its drain against 0.95 V in the cell, reads 2.4e-11 A per root Hz at 1 MHz, 3.9e-7 of its 60.9 uA (hand `.noise` run at tt on that model bench run's netlists), so the four give 2.0e-7 of the replica's 239 uA.
- The loop turns a current error into a larger swing error. To hold vrep it must move the loads by the current error times their incremental resistance at vrep, 4.9 kOhm, while the swing is set by their large-signal resistance, V/I = 1.68 kOhm. A hand ac run of the swing deck with a current into the replica's tail node gave 4.9 kOhm at vsense up to 1 MHz (4.8 kOhm at 10 MHz), so the swing error is 2.9 times the fractional current error, 5.8e-7 at 1 MHz.

With d ln f / d ln V = -0.57, the replica tail's fractional noise reaches the frequency 1.67 times over, against 0.81 for the control path's tail current. The cure is the one planned for the ring's tails and the ntail diode: a long, degenerated replica tail, and more units. Loads with more overdrive, whose incremental resistance lies closer to their large-signal one, would also cut the second factor. vref (the bias core's copy and its 100 kOhm filter, mostly below 300 kHz) and the amplifier (its pair and the nfet mirror xn3, xn4) come next, each several times over the line. The replica cell and the amplifier belong to the ring's designers, so nothing was changed here.
