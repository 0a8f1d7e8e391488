# SkyTileClock datasheet

SkyTileClock is an integer-N all-digital PLL that clocks one tile from 400 to 800 MHz (N = 8 to 16) off a 50 MHz reference. It runs from 1.8 V ±5% over -40 to 125 °C on SKY130.

Every figure here comes from the schematic (kit devices with junction areas and estimated wire loads) unless it says otherwise. No block is drawn yet, so no figure comes from an extracted layout, and the area is not reported. Random jitter and phase noise are not reported yet. They will be estimates from simulated sensitivities and device noise, made by the phase-domain model, which is not built yet.

## Operation

The ring is four differential cells with nfet_01v8_lvt input pairs and pfet_01v8 triode loads. A replica cell carries four fifths of a ring tail with all of its current on one side, and the replica amplifier drives the load gates (pgate) until the replica's low output equals vref. The oscillating ring's swing then sits at VDD - Vref, and each stage delay follows the tail current. bias_ref makes both the DAC unit current (nbias) and vref from a constant-gm core on res_high_po. The band DAC (15 thermometer cells and a base current) and the fine DAC (8 bits, 1.35 band steps full scale) sink current from the V-to-I, whose amplifier forces the control voltage across a res_high_po degeneration resistor and mirrors the result onto the ring tails (ntail).

Two AC-coupled self-biased output buffers restore CMOS levels on outp and outn of one stage. The first clocks the TSPC divider and the TDC's ckp, the second feeds the glitch-free clock switch and the TDC's ckn. The TDC is a 32-tap pseudo-differential inverter chain started by the reference and sampled by TSPC flops on the divider edge after a 16-tap centring delay, so the count reads 16 at zero phase error. The logic captures the count on the falling edge of the reference and updates the fine code on the next rising edge.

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

## Block figures

| Block | Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| ring | tail current at 800 MHz | 293 uA | 364 uA | 236 uA | ring testbench with a bench tail current |
| ring and replica | power at 800 MHz | 2.54 mW | | | ring testbench |
| replica_amp | phase margin, full pgate load | 72.0° | 74.6° | 69.4° | `.ac` at the operating point, 60 to 450 uA |
| control path | zero-code intercept | 1.6% | 1.7% | 1.8% | control_dc bench |
| control path | ntail pole | 39 MHz | 28 MHz | 52 MHz | control_dc bench, `.ac` |
| control path | power of DACs and V-to-I at the 800 MHz code | 1.41 mW | | | control_dc bench |
| bias_ref | VDD - vref (swing set value) | 0.398 V | 0.482 V | 0.339 V | control_dc bench |
| out_buffer | input capacitance at 800 MHz | 18.5 fF | 21.5 fF | 15.7 fF | `.ac` of one buffer |
| out_buffer | high-pass corner | 6.3 MHz | 5.6 MHz | 6.9 MHz | `.ac` of one buffer |
| divider | highest working clock | 1.8 GHz | 1.3 GHz | 2.4 GHz | divider bench, frequency sweep |
| divider | ck to div delay, N = 8 and 16 | 235.8 ps | 308.6 ps | 183.0 ps | divider bench |
| divider | power at 800 MHz, N = 16 | 0.28 mW | 0.26 mW | 0.30 mW | divider bench |
| tdc | tap delay | 35.5 ps | 47.1 ps | about 27 ps | tdc bench, code slope (ff from the chain alone) |
| tdc | calibration codes, ckn - ckp | 17 taps | 13 taps | 21 taps | tdc bench, calibration mode |
| tdc | power with ckp and ckn at 800 MHz | 0.37 mW | 0.34 mW | 0.40 mW | tdc bench |
| clock_switch | power with the tile load at 800 MHz | 0.70 mW | 0.63 mW | 0.81 mW | buffer bench |

## Closed loop

The loop bench locks the whole loop at N = 16 in the specification's two-run form, at the three corners. The figures below come from its CI run at commit fcda05e (schematic).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band and fine code at 800 MHz, tuned on the loop's loads | 7, 142 | 12, 64 | 4, 153 |
| fine step near 800 MHz (codes 64 to 192) | 0.3218 MHz | 0.2119 MHz | 0.4779 MHz |
| TDC step in the loop's own start path | 35.32 ps | 48.42 ps | 27.20 ps |
| ck to div delay at N = 16 | 253.2 ps | 328.7 ps | 197.2 ps |
| tdc_norm and dco_norm registers | 133, 119 | 182, 181 | 102, 80 |
| settling run from 12 TDC steps: cycles into 16 ± 2, lock detector after | 10, 42 | 9, 41 | 11, 43 |
| ten transistor cycles from 3.7 to 4.4 steps: count, divider and sign | met | met | met |
| analog power in the transistor run | 5.918 mW | 6.959 mW | 5.542 mW |

The logic's power is not reported yet, because the flow is not built.

The signed-off figures of the specification's rows are in the README's results table, each with its run.

## Known limits of this version

- The loads cannot keep the planned overdrive of twice the swing at 400 MHz, because pfet_01v8 at 0.3 um has a threshold of 0.94 to 1.08 V. A res_high_po resistor in parallel with each load keeps the swing within its row instead.
- The swing spreads under mismatch (one sigma of 9% at 400 MHz over ten seeds at tt), mostly from the ratio of ring and replica tails. The specification's swing row carries no mismatch samples, so this is recorded here and in the ring notes.
- The TDC tap is 35.5 ps at tt against a planned 33 to 35 ps, and at ff its calibration codes differ from half a period by more than one tap.
- The swing set value moves with the corner (0.27 to 0.60 V over the five corners run), because the constant-gm unit current and the swing resistor do not track exactly.
- The output buffer gives 40.6% tile duty at ss_n40C_1v71 on its block testbench.
- The fine DAC switches its cells' sources off rather than steering them, so a code step kicks its filtered mirror gate, which recovers over about 3 us. The frequency then follows the code's history for microseconds, and the transistor loop overshoots.
- At a 25 ps time step the simulated ring runs about 0.12% slow against a 10 ps step, so a frequency to one fine LSB depends on the deck's time points.
