# RTL in the ngspice loop through d_cosim

The loop decks run the synthesisable RTL inside ngspice 45 through the XSPICE d_cosim model with Icarus Verilog 13 (`simulation="ivlng"`). The wrapper rtl/pll_cosim.sv instantiates pll_logic and sets its registers from parameters, which the bench overrides at compile time for each corner.

## Build

```
iverilog -g2012 -s pll_cosim -o pll_cosim.vvp \
  -Ppll_cosim.BAND=7 -Ppll_cosim.FINE=131 -Ppll_cosim.N=16 \
  -Ppll_cosim.KP_MANT=176 -Ppll_cosim.KP_SHIFT=12 -Ppll_cosim.KI_MANT=22 -Ppll_cosim.KI_SHIFT=15 \
  -Ppll_cosim.TDC_NORM=128 -Ppll_cosim.DCO_NORM=128 \
  rtl/pll_cosim.sv rtl/tdc_decode.sv rtl/loop_filter.sv rtl/sigma_delta.sv rtl/lock_detect.sv rtl/pll_logic.sv
```

benches/loop.py runs this itself (build_logic) with the codes and normalisation it measures, and writes the image into its run folder. ngspice finds ivlng.so, ivlng.vpi and libvvp.so in its own library folder.

## Netlist

```
alogic_in [refck reset_n enable q31 ... q0] [refck_d reset_n_d enable_d q31_d ... q0_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
alogic [refck_d reset_n_d enable_d q31_d ... q0_d] [b3_d ... b0_d f7_d ... f0_d n4_d ... n0_d align_d lock_d c5_d ... c0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10p
alogic_out [b3_d ... c0_d] [b3_a ... c0_a] from_logic
.model from_logic dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
```

Each dac_bridge output of band, fine, n and align drives a sky130_fd_sc_hd__buf_2, and the buffer output is the net the analog block sees. The reference reaches both the analog blocks and the adc_bridge from the output of a sky130_fd_sc_hd__clkbuf_4. Lock and the count are observed at the dac_bridge outputs.

## Things to know

- The shim connects the ports of the top module in declaration order, inputs first and then outputs, each port MSB first. Every port must be 32 bits or narrower, because the shim keeps one 32-bit word for each port. The Verilator shim that vlnggen builds shifts a plain int for each bit as well, as its source shows, and it orders the ports its own way, so one input vector of 35 bits cannot work there either. We use Icarus and did not run the Verilator route.
- The input count must match exactly. A short list leaves the last input unknown, and a mismatch is reported only as a warning, so the bench treats that warning as a failure.
- An input that is low from time zero raises no event in the VVP, so an asynchronous reset held low from the start never fires and every output stays unknown. The reset source therefore starts high and falls at 20 ps.
- d_cosim gives no output during the operating point, so the code bits are zero there. The bench presets the code nets with `.ic` and the logic drives the same values from about 50 ps on.
- ngspice lowers the case of strings in a `.model` line, so an absolute image path with capitals is not found. The deck names the image relative to its run folder and ngspice runs in that folder.
- The Icarus shim prints "Error: time reversal" when SPICE rejects a step after the VVP has run a few picoseconds ahead. The run carries on, and the bench counts these lines without failing. The behavioural loop showed 17 of them in 40 reference cycles.
- Each ngspice time point costs about 2 ms in the behavioural deck, almost all of it in the BSIM4 models of the standard cells (matrix load is 12.5 s of a 16.5 s analysis). In a 30 ns test the deck with d_cosim took twice as long as the same deck without it.
