# Model bench: block measurements

The `model` bench (benches/model_bench.py, with the measurements in benches/blocks.py) measures the blocks that the phase-domain model needs at one corner, writes them to `model_params.json` in the run folder and hands them to the model. Every figure below comes from the schematic with estimated wire loads. They are from `signoff sim signoff/skytileclock.toml model --corner NAME --out /work/runs/model-blocks/out/CORNER`, one run a corner, the three corners at once on three cores.

## Measurements

| Step | What runs | Result |
|---|---|---|
| Band table | The osc bench's deck with its own period guesses: every band at fine 0 and 255, 2 cycles to settle and 5 to measure from the operating point, both buffers loaded | `bands_hz` |
| Band search | Largest band at or below N × 50 MHz at fine 32, on the line through each band's ends, which is the logic's search on the plant; an N is measured again where the model's logic picks another band once the carries are in | `lock.band`, `n_bands` |
| Tuning | DCO with both buffers (the loop bench's tuning deck), 120 ns from its own operating point with the outputs held mid-swing, at codes 64 and 192 of each N's band | `fine_step_hz`, `frequency_per_current` |
| Fine codes | Operating points of the control path (bias, DACs, V-to-I, the ring's 24 tail devices, the osc codes through buf_2) at the codes near the lock code and either side of each carry | `lock.fine`, `carries`, `codes_hz` |
| Current-path step | The same path in transient, fine code stepped by 1 LSB at 20 ns, 12 us long, reltol 1e-6 | slow tail of `response`, `carries[].current_path_response` |
| DCO step | DCO without buffers from its operating point, fine code stepped by 1 LSB at 50 ns, against the same deck unstepped, 160 ns after the step | `response.delay_s`, `response.lag_s`, `dco_step` |
| TDC | The loop bench's TDC step deck and the TDC bench's calibration deck, each stopped 1 ns after its last count is read | `tdc` |
| Divider | The loop bench's divider deck, N = 16 at 800 MHz | `divider_delay_s` |
| Bias power-up | The control path with every supply and code ramped from 0 in 1 us, 150 us long | `bias_settle_s` |
| Noise (tt only) | `.noise` of the control path at the lock code, ISF kicks and `.noise` of one delay cell | `noise` |

The tuning and DCO step decks of an N take 50 steps a cycle of a ring 10% faster than the band table's line at fine 192 of that N's band, with the 25 ps of the loop decks as the shortest maximum step. That is 25 ps at N = 16 and about 40 ps at N = 8, whose ring runs at half the frequency.

The bench runs its independent decks at once, up to `--jobs N` ngspice runs (eight in CI), as the note Run time of the benches describes in its Model bench section. The two bands' decks are written to the subfolders `n16` and `n8` of the run folder. The measurements at N = 16's lock code (bias power-up, swing sensitivity, band step and, at tt, the noise) start as soon as that band's tuning has given the code, beside its step responses and N = 8's band; the band step also waits for N = 8's code. Where the model's logic then picks another band, that band is measured and so are the measurements at its code, again. The model's hop and reference-loss cases run in `--jobs N` worker processes, each case holding one of the machine's cores as an ngspice run does; every case starts from the parameters alone and draws no random numbers, so the figures do not depend on the number of workers.

The frequency at a fine code is the tail-current law f = f64 (I/I64)^k, with k = d ln f / d ln I from the two settled DCO runs. A code step is 5e-4 of the tail current, below the default reltol, so the step decks tighten reltol to 1e-6. Without that the 127/128 step wandered by ±7% of an LSB.

The response model is a delay, then a first-order lag carrying 1 - s of the step and a slow lag carrying s. The DCO step gives the delay and the lag. It is fitted to the cycles that the stepped ring gains on the unstepped one, so a switching glitch counts by the phase it costs. The current-path run gives s and its time constant. The buffers are left off the DCO step deck and loaded by 10 fF each, because their self-bias still drifts the ring by about 40 kHz per 50 ns at 300 ns.

## Results

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Bands (MHz) | 250.7 to 1278.5 | 190.9 to 950.3 | 328.6 to 1677.5 |
| Lock band, fine | 7, 142 | 12, 64 | 4, 153 |
| Fine step (kHz/LSB) | 321.9 | 211.9 | 477.8 |
| d ln f / d ln I | 0.807 | 0.784 | 0.851 |
| Worst carry DNL (LSB) | +0.35 (127) | +0.43 (127) | +0.30 (127) |
| DCO step at lock (kHz) | 286.1 | 188.9 | 464.1 |
| Tail-current prediction of it | +0.0% | -0.7% | -0.5% |
| Delay (ns) | 16.9 | 23.0 | 9.4 |
| Fast lag (ns) | 2.4 | 8.1 | 2.9 |
| Slow share | 0 | 0 | 0 |
| TDC step (ps) | 35.32 | 48.42 | 27.20 |
| Phase of code 16 (ps) | -20.2 | -19.6 | -17.8 |
| Calibration codes (ckp, ckn) | 3, 20 | 3, 16 | 3, 25 |
| Divider delay (ps) | 253.2 | 328.7 | 197.2 |
| Bias settling to 1% (us) | 40.9 | 50.6 | 32.8 |

Every bit-4 carry steps 0.15 to 0.43 LSB high, at every corner. Bits 0 and 1 are the series stacks of the fine DAC and give less than their share, so each carry past them lands high. No carry reaches 1 LSB. At tt the lock step (142 to 143) turns on bit 0 alone and is 0.89 LSB.

No 1-LSB step shows a slow tail above 2% of the step. The kick of the fine DAC's filtered gate that the note on DCO settling found after a 13-LSB step does not show at 1 LSB.

## The delay from code to frequency

The current path alone answers a 1-LSB step within 0.1 to 2.3 ns (delay plus lag), except the bit-0 step at tt, where a switching dip makes it 6.7 ns. The DCO answers the same step 12 to 24 ns later than its tail current. The extra time is in the ring and its replica loop, which we have not analysed further. Delay plus lag is 19.3 ns at tt, 31.2 ns at ss and 12.3 ns at ff, which is more than half a reference period at every corner. The design review's rule for the fine code's lag (finding L5) therefore calls for a change to the control path or the ring. No analog block was changed here. The model carries the measured delay and lag.

## Checks of the conversion at tt

Outside CI, we ran the DCO with both buffers settled for 700 ns and then stepped the code, 1.4 us in all (`blocks.dco_step`, folders /work/runs/model-blocks/check_*_long).

| Run | Step (kHz) | Delay (ns) | Lag (ns) |
|---|---|---|---|
| 142 to 143, DCO with buffers, settled 700 ns | 280.9 at 799.97 MHz | 15.0 | 3.9 |
| 142 to 143, tail-current law | 282.4 at 799.97 MHz | | |
| 142 to 143, in-bench deck without buffers | 286.1 at 810.45 MHz | 16.9 | 2.4 |
| 143 to 144, DCO with buffers, settled 700 ns | 404.1 at 800.25 MHz | 11.1 | 2.2 |
| 143 to 144, tail-current law | 405.5 at 800 MHz | | |
| 143 to 144, in-bench deck without buffers | 412.1 at 810.7 MHz | 10.0 | 4.1 |
| 143 to 144, current path alone | | 0.0 | 1.3 |

The tail-current law is scaled to the frequency of the run it is compared with. The settled frequency at fine 142 was 799.97 MHz, against 799.94 MHz from the tuning step.

The tail-current law gives the step within 0.6%. The in-bench deck without buffers gives the phase-equivalent delay (delay plus lag) within 1 ns of the buffered run. A first try that settled only 300 ns before the step read the step 36% high, because the buffer self-bias was still moving. The same drift made 200 ns tuning runs read 0.44 MHz (1.4 LSB) low, so the tuning runs last 300 ns, as in the loop bench.

## Ring and control noise at tt

These are estimates from simulated sensitivities and device noise, not a noise simulation of the oscillator.

- ISF. The ring alone runs 90 ns at 200 steps a cycle, with pgate and ntail held at the whole DCO's operating point for the lock code (before fc53879 the whole DCO without buffers ran, doc/notes/run-time.md). Twenty triangular kicks of 0.4 fC, 10 ps wide, go into outp, 2.05 cycles apart, so they step through the cycle. Each kick's phase shift is the change in the crossing delay against an unkicked run of the same deck, read from the second crossing after the kick. Four more kicks at twice the charge land near phases 0, 0.25, 0.5 and 0.75. They differ from the single-charge ISF by 6.9% of its peak, so the kick is in the linear range.
- Cell noise. One delay cell has every terminal held at the last stage's voltages at 16 phases of the same cycle. The noise current into outp is read at 10 kHz and 100 MHz and split into white and 1/f parts.
- Phase noise. model/ring_noise.py combines the two, with eight equal and independent nodes. The white level is -89.4 dBc/Hz at 1 MHz, and the 1/f^3 corner is 93 kHz. The ISF's mean is 0.19 of its rms. The correlation of a cell's two outputs through its tail is left out, which can misstate the tail's share by up to a factor of 2.
- Control path. `.noise` of the control_dc deck at the lock code, at 10 kHz, 100 kHz, 1 MHz, 10 MHz and 25 MHz, summed by block as fractional tail-current noise per Hz. At 1 MHz the mirror (ntail diode) gives 3.0e-14, the V-to-I 2.6e-15, the DACs 1.6e-15 and the bias 6.0e-16. The measured ring tail device is left out, because the cell noise already holds it.

## Open points

- Delay plus lag from fine code to frequency exceeds half a reference period at every corner (above). The analog blocks are unchanged.
- The band ends come from the osc bench's 13-cycle runs, whose buffers have not settled. At tt the line through band 7's ends gives 798.1 MHz at fine 142, against 799.97 MHz settled (about 6 LSB). The lock code, the fine step and the carries come from settled runs and do not share this error, so the model should place the lock band by them rather than by the band ends.
- The bias settles to 1% in 50.6 us at ss, about 4.6 time constants of 11 us. Five time constants at the slowest corner is about 55 us, or 2750 reference cycles of wait before band search.
- Only outp is kicked. The ISF of the other seven ring nodes is taken to be the same, shifted along the cycle.

## Run time

Wall time of each step, with the three corners running at once and two to four ngspice runs of other work on the same 8 cores:

| Step | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| Band table | 102 | 99 | 105 |
| Tuning and fine codes | 108 | 98 | 123 |
| Current-path steps | 20 | 22 | 21 |
| DCO step | 65 | 63 | 63 |
| TDC step and calibration | 154 | 143 | 190 |
| Divider | 9 | 9 | 10 |
| Bias power-up | 7 | 9 | 10 |
| Control noise, ISF, cell noise | 105 | | |
| Total | 570 | 443 | 522 |

Every corner stays under 12 minutes in these runs, but every corner is over its aim (8 minutes at tt, 5 at ss and ff). A repeat at tt (out/tt2) ran while the machine was oversubscribed (load average 12 on 8 cores), so its wall time is not a timing. In the clean-clone CI run at 8e695bd, with signoff's eight slots on eight cores, the bench took 592, 469 and 566 s at tt, ss and ff. The TDC decks take the most time. At ff the step deck took 90 s and the calibration deck 100 s.

| Deck | Simulated | s per simulated ns |
|---|---|---|
| Current-path step, 20 ns max step | 12 us | 0.0003 |
| Bias power-up, 50 ns max step | 150 us | 0.00006 |
| DCO step without buffers, 25 ps max step | 2 × 220 ns | 0.15 |
| ISF, DCO without buffers, 6 ps max step | 2 × 90 ns | 0.54 |
| DCO with buffers, 25 ps max step (check) | 1.4 us | 0.17 |
