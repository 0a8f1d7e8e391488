# SkyTileClock datasheet

SkyTileClock is an integer-N all-digital PLL that clocks one tile from 400 to 800 MHz (N = 8 to 16) off a 50 MHz reference. It runs from 1.8 V ±5% over -40 to 125 °C on SKY130. After reset it calibrates itself, stores one band and one locked fine code for each N, and hops between frequencies on a register write.

Every figure here is marked as one of three kinds. Schematic figures come from ngspice runs of the kit devices with junction areas and estimated wire loads. Extracted-core figures come from the same benches with the drawn ring core (the four delay cells, the replica cell and the replica amplifier) extracted from its layout with capacitance only, and every other block on its schematic. Model figures come from the phase-domain model in `model/`, whose parameters the model bench measures at the same corner, on the extracted core where the table says so. Every figure names its run: the clean-clone CI run at 302ab0f for the extracted core, and the earlier clean-clone runs at 6f9537f and b0d2a6f, which printed the same figures, for the schematic. Jitter and phase noise are estimates from simulated sensitivities and device noise, not from a noise simulation of the running loop.

## Operation

The ring is four differential cells with nfet_01v8_lvt input pairs and pfet_01v8 triode loads. A replica cell of 24 tail units (2.4 ring tails, six replicas of the first build in parallel so that its own noise averages down) carries all of its current on one side, and the replica amplifier drives the load gates (pgate) until the replica's low output equals vref. The oscillating ring's swing then sits at VDD - Vref, and each stage delay follows the tail current. bias_ref makes both the DAC unit current (nbias) and vref from a constant-gm core on res_high_po. The band DAC (15 thermometer cells, each steering its current to vdd while its line is low, and a base current) and the fine DAC (8 bits, 1.35 band steps full scale) sink current from the V-to-I, whose amplifier forces the control voltage across a res_high_po degeneration resistor and mirrors the result onto the ring tails (ntail).

Two AC-coupled self-biased output buffers restore CMOS levels on outp and outn of one stage. The first clocks the TSPC divider and the TDC's ckp, the second feeds the glitch-free clock switch and the TDC's ckn. The TDC is a 32-tap pseudo-differential inverter chain started by the reference and sampled by TSPC flops on the divider edge after a 16-tap centring delay, so the count reads 16 at zero phase error. The logic captures the count on the falling edge of the reference and updates the fine code on the next rising edge.

## Operating modes

| Mode | What the logic does | Figure |
|---|---|---|
| Start-up and calibration | Waits 4096 reference cycles (82 us) for the bias, then searches band and fine code at N = 16, normalises the TDC and DCO steps, locks briefly at N = 16 to record the fine code, and repeats the search and short lock for N = 8 to 15. A target no band reaches stops calibration with the failure bit set. | bias settling to 1% in at most 58.1 us (ss, schematic, model bench at 40d137a) |
| Lock | The PI filter runs at the reference rate with gains normalised by N, the TDC step and the DCO step, and a first-order sigma-delta dithers the fine code. Lock is flagged after 32 cycles within ±2 TDC steps. | bandwidth, peaking and jitter below (model) |
| Hop | The tile takes the reference while N, band and stored fine code load on one div edge. The divider is realigned, the fine code is corrected from the div edges counted over 64 reference periods, read to a quarter edge from the TDC codes at the window's two ends, and the loop closes with raised gains before the tile returns to the DCO. | hop settling below (model) |
| Holdover | The watchdog on div flags a reference missing for two div edges, releases the switch's reference side and holds the last code of the current N. | detection and holdover error below (model) |

## Ports of the analog top (`pll_analog`)

| Port | Direction | Description |
|---|---|---|
| ref | in | 50 MHz reference, after a sky130_fd_sc_hd__clkbuf_4 |
| b3 ... b0 | in | band code |
| f7 ... f0 | in | fine code |
| n4 ... n0 | in | division ratio, 8 to 16 (16 for codes 0 and 16 and above) |
| align | in | holds the divider while high, restarts the count when released |
| cal1, cal0 | in | TDC calibration enable and sample select |
| sel | in | clock switch: 1 selects the DCO, 0 the reference |
| ref_lost | in | releases the switch's reference side at once |
| q31 ... q0 | out | TDC thermometer word, q[k] = 1 when the reference edge has passed tap k |
| div | out | divider output, retimed on the DCO clock |
| tile_clk | out | tile clock, drives a clkbuf_16 input and 200 fF of wire |
| vdd, vss | supply | 1.8 V ±5% |

## Ports of the logic top (`skytileclock_logic`)

| Port | Dir | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, after the clkbuf_4 |
| div_clk | in | 1 | divider output, up to 170 MHz during band search |
| rst_n | in | 1 | asynchronous reset, active low |
| q | in | 32 | TDC word |
| reg_write | in | 1 | register write strobe, sampled on the rising edge of ref |
| reg_address | in | 4 | register address |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of reg_address, combinational |
| band | out | 4 | band code to the band DAC |
| fine | out | 8 | fine code to the fine DAC |
| n | out | 5 | division ratio to the divider |
| align | out | 1 | holds the divider while high, its fall restarts the count |
| tdc_cal | out | 2 | {calibration mode, ckn sample} to the TDC, changed on the falling edge of ref |
| tile_sel | out | 1 | clock switch select, 1 for the DCO |
| ref_lost | out | 1 | from the watchdog, div domain, to the clock switch |
| lock | out | 1 | lock detector |

band, fine and n come from the div-side bank for the few div periods of a hop's load and from the ref domain otherwise.

## Registers

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | [0] enable, [1] reuse (enable locks from the stored table without calibrating, once a calibration has completed), [12:8] target N | enable 0, N 16 |
| 1 | KP | rw | [7:0] kp_mant, [11:8] kp_shift | 176, 12 |
| 2 | KI | rw | [7:0] ki_mant, [11:8] ki_shift | 22, 15 |
| 3 | STATUS | r, bit 4 write 1 to clear | [0] calibration done, [1] calibration failed, [2] lock, [3] ref_lost, [4] write error, [5] hop busy, [6] lock timeout | 0 |
| 4 | NORMS | r | [7:0] tdc_norm, [15:8] dco_norm of the entry that TABLE reads | 128, 128 |
| 5 | TABLE_SELECT | rw | [4:0] N of the table entry that TABLE and FRACTION write. Reads of TABLE, FRACTION and NORMS [15:8] come from this entry until calibration completes, and from the entry of the target N after. | 16 |
| 6 | TABLE | rw | [7:0] fine, whole code, [11:8] band; a write with bits [15:12] set (a band above 15) is refused | 0, 0 |
| 7 | HALF_TAPS | r | [9:0] taps in half a DCO period from the TDC calibration, 4 fraction bits | 0 |
| 8 | COUNT_SPAN | r | [12:0] count at fine 192 less count at fine 64 | 0 |
| 9 | FRACTION | rw | read: [3:0] fraction of the fine code that TABLE reads, in sixteenths; write: [3:0] fraction taken by the next TABLE write, then cleared | 0 |

A refused write changes nothing and sets the write error bit. Writes are refused for N outside 8 to 16 (CONTROL, TABLE_SELECT), for set bits outside the fields (for CONTROL, bits [15:13]; its bits [7:2] are ignored), and for addresses 4, 7, 8 and 10 to 15. A TABLE write is taken only while no search runs. While a hop runs, the gains are raised by one step of kp_shift and two of ki_shift (Kp doubled, Ki four times), which doubles the bandwidth at the same damping.

## Block figures

Every figure in this table is from the schematic, on the block's own testbench named in the last column. These runs predate the steered fine DAC and the low-threshold buffer inverters unless the row says otherwise; the control path's static figures and the osc rows were rerun at tt after the fine DAC change and did not move.

| Block | Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| ring | tail current at 800 MHz | 293 uA | 364 uA | 236 uA | ring testbench with a bench tail current |
| ring and replica | power at 800 MHz | 2.54 mW | | | ring testbench |
| replica_amp | phase margin, full pgate load | 72.0° | 74.6° | 69.4° | `.ac` at the operating point, 60 to 450 uA |
| control path | zero-code intercept | 1.6% | 1.7% | 1.8% | control_dc bench |
| control path | ntail pole | 39 MHz | 28 MHz | 52 MHz | control_dc bench, `.ac` |
| control path | power of the DACs and V-to-I supply at the 800 MHz code | 2.52 mW | 2.33 mW | 2.81 mW | control path testbench, steered band cells |
| bias_ref | VDD - vref (swing set value) | 0.398 V | 0.482 V | 0.339 V | control_dc bench |
| out_buffer | input capacitance at 800 MHz | 18.5 fF | 21.5 fF | 15.7 fF | `.ac` of one buffer, first sizes, not rerun after the low-threshold inverters |
| out_buffer | high-pass corner | 6.3 MHz | 5.6 MHz | 6.9 MHz | `.ac` of one buffer, first sizes, not rerun after the low-threshold inverters |
| divider | highest working clock | 1.8 GHz | 1.3 GHz | 2.4 GHz | divider bench, frequency sweep |
| divider | ck to div delay, N = 8 and 16 | 235.8 ps | 308.6 ps | 183.0 ps | divider bench |
| divider | power at 800 MHz, N = 16 | 0.28 mW | 0.26 mW | 0.30 mW | divider bench |
| tdc | tap delay | 35.5 ps | 47.1 ps | about 27 ps | tdc bench, code slope (ff from the chain alone) |
| tdc | calibration codes, ckn - ckp | 17 taps | 13 taps | 21 taps | tdc bench, calibration mode |
| tdc | power with ckp and ckn at 800 MHz | 0.37 mW | 0.34 mW | 0.40 mW | tdc bench |
| clock_switch | power with the tile load at 800 MHz | 0.70 mW | 0.63 mW | 0.81 mW | buffer bench |

![DCO bands at the three corners, schematic](img/tuning.png)

The tuning curves are drawn by `doc/plots.py` from the osc bench's runs at the three corners in the clean-clone CI run at 302ab0f (extracted core).

## Model parameters

The model bench measures these at each corner, then runs the model on them. Each cell gives the schematic's figure (clean-clone CI run at b0d2a6f; those at f441ac5 and 6f9537f printed the same) and then the extracted core's with the steered band cells (clean-clone CI run at 7bfa720). The fine step is the one between the two measured codes around 800 MHz on the band that the logic's search picks for N = 16. On the extracted core 800 MHz lies two to three bands higher, because the drawn ring's nodes carry about ten times the schematic's wire estimates.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band and fine code nearest 800 MHz | 5, 200; 7, 169 | 9, 130; 11, 225 | 3, 114; 4, 181 |
| fine step at that code (kHz) | 386.1; 316.7 | 250.7; 216.1 | 575.4; 468.4 |
| worst carry error near the lock code (LSB) | -0.09; -0.08 | +0.14; +0.15 | -0.09; -0.10 |
| delay and lag from fine code to frequency (ns) | 4.5, 2.5; 3.0, 3.2 | 5.5, 4.0; 6.5, 3.2 | 3.0, 3.2; 3.5, 1.1 |
| TDC step (ps) | 35.36; 35.36 | 48.42; 48.42 | 27.20; 27.20 |
| divider delay at N = 16 (ps) | 253.2; 253.2 | 328.7; 328.7 | 197.2; 197.2 |
| tail current within 1% after power-up (us) | 47.5; 46.3 | 58.3; 58.2 | 37.0; 36.8 |
| DCO off its settled frequency 1 us after the N = 8 to N = 16 band and fine step (%) | not measured; -0.003 | not measured; -0.006 | not measured; -0.003 |
| ring phase noise at 1 MHz, flicker corner (estimate) | -97.7 dBc/Hz, 34.1 kHz; -97.4 dBc/Hz, 25.4 kHz | | |

The fine DAC's bit 0 and 1 stacks are widened against their body effect, so the carries into bit 2 and above are within about 0.2 LSB (`doc/notes/model-lock-step.md`).

## Loop figures (model)

From the model bench on the parameters above, schematic (b0d2a6f) and then extracted core with the steered band cells (7bfa720) in each cell. The limits are the specification's, and the status is the extracted core's. The schematic's holdover figures are for a reference lost in lock alone; on the extracted core the row takes the worst of a loss in lock, in the reference period in which a 400 to 800 MHz hop settles within 0.1%, and in the one in which the hop ends (note "Phase-domain model").

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| bandwidth at N = 8 and 16 (MHz) | 1.5 to 2.5 | 2.01, 1.97; 2.01, 1.96 | 1.85, 1.95; 1.90, 1.95 | 2.06, 2.02; 2.10, 2.01 | met |
| peaking at N = 8 and 16 (dB) | at most 2 | 0.66, 0.71; 0.67, 0.70 | 0.72, 0.74; 0.73, 0.74 | 0.63, 0.69; 0.65, 0.67 | met |
| rms jitter 10 kHz to 25 MHz at 800 MHz, estimate (ps) | at most 15 (stretch 12) | 14.87; 13.96 | | | met, stretch missed |
| settling after a 400 to 800 MHz hop (us) | at most 4 | 2.44; 2.40 | 2.48; 2.44 | 2.46; 2.44 | met |
| reference loss detected (periods) | at most 4 | 3.00; 3.00 | 3.00; 3.00 | 3.00; 3.00 | met |
| holdover error over 100 us (%) | at most 1 | 0.046; 0.155 | 0.016; 0.231 | 0.062; 0.325 | met |

The jitter estimate by source, from the linear sum on the tt parameters (schematic 14.45 ps in all against 14.87 ps from the bit-exact loop; extracted core 13.20 ps against 13.96 ps), against the lines of the jitter budget:

| Source (model estimate) | Schematic, b0d2a6f (ps rms) | Extracted core, 7bfa720 (ps rms) | Budget line (ps rms) |
|---|---|---|---|
| bias, DACs, V-to-I and ntail mirror | 11.22 | 9.71 | 5 |
| ring | 4.96 | 5.08 | 7.5 |
| swing loop | 6.48 | 6.27 | 3 |
| TDC quantisation | 3.34 | 3.35 | 3.5 |
| fine code after sigma-delta | 2.24 | 1.86 | 2 |
| reference | 0.33 | 0.33 | 1 |

The control path and the swing loop miss their lines. On the extracted core the control path's share fell from 11.22 to 9.71 ps with 800 MHz two bands higher; which of its devices moved was not looked into. The smaller stage plates and wider V-to-I resistors that give the ring its headroom for extraction raised the control path's share from 8.9 to about 11 ps (`doc/notes/ring-extraction-headroom.md`).

![Phase noise by source at tt, model estimate](img/phase_noise.png)

The plot is drawn by `model/plot_noise.py` from the model bench's tt parameters of the clean-clone CI run at 302ab0f (extracted core, model estimate).

## Closed loop

The loop bench locks the whole loop at N = 16 in the specification's two-run form, at the three corners. Each cell gives the schematic's figure (clean-clone CI run at 6f9537f) and then the extracted core's with the steered band cells (clean-clone CI run at 7bfa720); the agreement row sets the model beside each.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band and fractional preset, tuned on the loop's loads | 5, 200.1875; 7, 169.0000 | 9, 129.8750; 12, 34.0625 | 3, 113.25; 4, 180.5625 |
| fine step near 800 MHz (MHz) | 0.3912; 0.3165 | 0.2521; 0.2109 | 0.5736; 0.4684 |
| TDC step in the loop's own start path (ps) | 35.36; 35.36 | 48.42; 48.42 | 27.20; 27.20 |
| tdc_norm and dco_norm registers, from the measured steps | 133, 98; 133, 121 | 182, 152; 182, 182 | 102, 67; 102, 82 |
| delay and lag of the preset's code response (ns) | 4.4, 2.8; 2.9, 3.4 | 7.6, 1.7; 7.7, 3.5 | 2.2, 2.6; 1.8, 2.8 |
| settling run from 12 TDC steps: cycles into 16 ± 2, lock detector after | 10, 42; 9, 41 | 9, 41; 9, 41 | 10, 42; 9, 41 |
| ten transistor cycles: count, divider and sign | all met; all met | all met; all met | all met; all met |
| analog power in the transistor run (mW) | 10.7; 12.73 | 13.14; 15.44 | 9.99; 11.86 |
| model agreement on per-cycle corrections, model against the run (%) | 16.9; 15.4 | 9.15; 10.1 | 41.5; 26.1, missed |

The analog power rose by about 15% on the extracted core, because the ring needs more tail current for 800 MHz against its larger node capacitance, and the steered band cells add the current they dump to vdd (12.28, 15.27 and 11.2 mW on the extracted core before them, clean-clone CI run at 302ab0f); it stays within the specification's 22 mW and the plan's 14 mW at tt.

![Lock transient at tt, extracted core](img/lock_transient.png)

The plot is drawn by `doc/plots.py` from the loop bench's log at tt in the clean-clone CI run at 302ab0f: the settling run from 12 TDC steps and the ten transistor cycles from their held start.

The logic's power is not reported yet, because the flow is not built.

## Layout

| Cell | Size | Area | Contents |
|---|---|---|---|
| ring_core | 189.8 by 95.2 um | 18,059 um² | four delay cells in a row with the return wire, replica cell, replica amplifier with its five filter plates |

The core is drawn by `layout/ring_core.tcl`, and the area is the bounding box of the GDS that `make layout` built in the clean-clone CI run at 302ab0f, where it passed signoff's drc, lvs and pex (`signoff/ring_cells.toml`). The logic is not placed and routed yet, so its area is not given. The replica's loads (4 um) and resistors (13.7 um) were trimmed on the extracted core, where the ring's added node capacitance had lowered its swing by about 5% against the set value. The osc rows, schematic (clean-clone CI run at 6f9537f, with the replica's first sizes) beside extracted core (clean-clone CI run at 302ab0f):

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| top of range, schematic and extracted core (MHz) | 1452, 1261 | 1091, 957.7 | 1906, 1639 |
| lowest frequency, schematic and extracted core (MHz) | 261.1, 233.5 | 192.5, 178.2 | 356.6, 309.9 |
| least band overlap, schematic and extracted core (%) | 24.59, 24.77 | 24.11, 24.45 | 25.28, 25.48 |
| swing error, schematic and extracted core (%) | 2.253, 2.208 | 2.473, 3.682 | 2.59, 1.51 |
| supply sensitivity, schematic and extracted core (%/%) | 0.3329, 0.2848 | 0.2843, 0.204 | 0.4083, 0.3663 |
| lowest and highest duty with 12 mismatch samples, schematic and extracted core (%) | 48.40, 51.93; 48.69, 52.27 | 49.96, 53.42; 48.39, 54.04 | 46.34, 51.83; 45.11, 51.27 |
| shortest tile-clock pulse, schematic and extracted core (ns) | 0.605, 0.6015 | 0.585, 0.5862 | 0.613, 0.6133 |
| drawn ring's swing error, 8 mismatch samples (%) | 5.105 (CI) | 6.923 (signoff sim) | 6.107 (signoff sim) |

The last row is the ring core's own row, at the tail currents that give 400 and 800 MHz, with a limit of 10%; signoff judges it with mismatch at tt only, and the ss and ff figures are hand runs of `signoff sim` on the same samples (note "Ring core layout"). The duty and pulse rows' extracted figures are from the clean-clone CI run at 7bfa720, where the other osc rows printed the same as at 302ab0f. The kit draws mismatch in instance order, so the band cells' added devices changed every numbered sample; at 302ab0f the duty read 48.82 to 52.29% at tt, 48.64 to 53.72% at ss and 46.47 to 51.16% at ff, and the shortest pulse 0.6012, 0.5862 and 0.6121 ns.

![Drawn ring core](img/ring_core.png)

## Known limits of this version

- The estimated jitter is 13.96 ps at tt on the extracted core, within the specification's 15 ps but over its 12 ps stretch and the budget's 10.4 ps. The control path (about 9.7 ps) and the swing loop (about 6.3 ps) miss their lines.
- The model's corrections after a phase step differ from the transistor run's by 26.1% at ff on the extracted core, against 20 (model agreement, `doc/notes/model-agreement.md`).
- The loads cannot keep the planned overdrive of 1.2 times the swing at 400 MHz, because pfet_01v8 at 0.3 um has a threshold of 0.94 to 1.08 V and pgate must stay at 0.2 V or more at the ss top band (0.222 V there). The swing row, which stands for it, is met.
- The V-to-I's pass device is at the edge of saturation at the 800 MHz code of the ss extraction check and in triode at the very top code (`doc/notes/ring-extraction-headroom.md`).
- The TDC tap is 35.8 ps at tt against a planned 33 to 35 ps, and its calibration codes differ from half a period by -0.44 taps at tt and -1.81 at ff.
- In the model, hops from 800 to 400 MHz do not stay within 0.1% within 4 us at tt (every case, up to the 20 us record) and at ff (6 of 96 cases, up to 5.94 us), on the plant files written from the clean-clone CI run at b0d2a6f. One N = 8 LSB is 1.29 per mille of 400 MHz at tt and 1.74 at ff, so single reference cycles of the lock dither and one-count kicks of the proportional path read outside 0.1%. Three loop changes were tried and none kept every row; a smaller LSB needs a ninth fine bit or more bands. The specification's 400 to 800 MHz row is met (`doc/notes/model-hop-400.md`).
- The supply sensitivity misses the specification's stretch limit of 0.3%/% at ff (0.3663 on the extracted core).
- At a 25 ps time step the simulated ring runs about 0.12% slow against a 10 ps step, so a frequency to one fine LSB depends on the deck's time points.

