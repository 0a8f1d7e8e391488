#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

# BEHAVIOURAL STAND-INS
# Same names and ports as the transistor blocks, so analog/pll_analog.sp runs
# unchanged around them. The divider ignores n and align and always divides by
# the dividing ratio set below, and the TDC ignores its calibration inputs.
DCO_HEAD = """.subckt dco b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 outp outn vdd vss
* control in MHz, one volt a megahertz
bcontrol control vss v = (@BASE@ + @BAND_STEP@ * (8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / v(vdd)
+ + @FINE_STEP@ * (128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / v(vdd)) / 1e6
rcontrol control vss 1meg
aosc control clock dco_osc
.model dco_osc d_osc cntl_array=[0 2000] freq_array=[0 2e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
"""

STANDINS = {
    "dco": DCO_HEAD + """aout [clock ~clock] [outp outn] dco_out
.model dco_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.ends dco
""",
    "dco_low_swing": DCO_HEAD + """araw [clock] [raw] dco_raw
.model dco_raw dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
* The swing ramps in from zero so the operating point puts outp and outn at
* their oscillating mean, as the buffer coupling capacitors expect.
vswing swing vss pwl(0 0 20p 1)
boutp outp vss v = v(vdd) - 0.2 + 0.2 * v(swing) * (2 * v(raw) - 1)
boutn outn vss v = v(vdd) - 0.2 - 0.2 * v(swing) * (2 * v(raw) - 1)
.ends dco
""",
    "out_buffer": """.subckt out_buffer in out vdd vss
ain [in] [level] buffer_in
.model buffer_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
aout [level] [out] buffer_out
.model buffer_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends out_buffer
""",
    "divider": """.subckt divider ck n4 n3 n2 n1 n0 align div vdd vss
ain [ck] [clock] divider_in
.model divider_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
acount clock divided divide_by
.model divide_by d_fdiv div_factor=@RATIO@ high_cycles=@HALF@ i_count=0
+ rise_delay=@DIV_DELAY@ fall_delay=@DIV_DELAY@
aout [divided] [div] divider_out
.model divider_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends divider
""",
    "clock_switch": """.subckt clock_switch ck_dco ck_ref sel ref_lost tile_clk vdd vss
btile tile_clk vss v = v(sel) > 0.5*v(vdd) ? v(ck_dco) : v(ck_ref)
.ends clock_switch
""",
}


def tdc_standin():
    taps = 32
    lines = [".subckt tdc start stop cal1 cal0 ckp ckn "
             + " ".join(f"q{k}" for k in range(taps - 1, -1, -1)) + " vdd vss",
             "ain [start stop] [launch sample] tdc_in",
             ".model tdc_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12",
             "* stop waits for half the chain, so lock sits at 16 ones",
             "acentre sample strobe centre",
             ".model centre d_buffer rise_delay=@CENTRE@ fall_delay=@CENTRE@",
             ".model tap d_buffer rise_delay=@TAP@ fall_delay=@TAP@",
             ".model sampler d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12"
             " rise_delay=1e-12 fall_delay=1e-12"]
    previous = "launch"
    for k in range(taps):
        lines.append(f"atap{k} {previous} t{k} tap")
        lines.append(f"aflop{k} t{k} strobe null null d{k} nd{k} sampler")
        previous = f"t{k}"
    lines.append("aout [" + " ".join(f"d{k}" for k in range(taps - 1, -1, -1)) + "] ["
                 + " ".join(f"q{k}" for k in range(taps - 1, -1, -1)) + "] tdc_out")
    lines.append(".model tdc_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p")
    lines.append(".ends tdc")
    return "\n".join(lines) + "\n"


STANDINS["tdc"] = tdc_standin()


def standin_netlist(blocks, dco_base, dco_band_step=52e6, dco_fine_step=0.3e6, tap=34e-12,
                    ratio=16, divider_delay=100e-12, tdc_zero=0.0):
    """Netlist text of the chosen stand-ins with their parameters."""
    unknown = set(blocks) - set(STANDINS)
    if unknown:
        raise ValueError(f"no stand-in for {', '.join(sorted(unknown))}")
    values = {"@BASE@": f"{dco_base:.9g}", "@BAND_STEP@": f"{dco_band_step:.9g}",
              "@FINE_STEP@": f"{dco_fine_step:.9g}", "@RATIO@": str(ratio),
              "@HALF@": str(ratio // 2), "@TAP@": f"{tap:.6g}", "@CENTRE@": f"{16 * tap - tdc_zero:.6g}",
              "@DIV_DELAY@": f"{divider_delay:.6g}"}
    text = "\n".join(STANDINS[name] for name in blocks)
    for key, value in values.items():
        text = text.replace(key, value)
    return text


# FITTED AT THE CORNER
# Edge delays of the bridges around the divider count: 1 ps in, half of the
# 40 ps output ramp.
DIVIDER_BRIDGES = 21e-12


def fitted_netlist(band, f64, fine_step, divider_delay, low_swing=True, band_step=52e6,
                   tdc=None):
    """Oscillator on the straight line through the measured fine codes 64 and
    192 of the tuned band, and divider with the measured ck to div delay. The
    low-swing oscillator drives the transistor output buffers, otherwise the
    buffers are replaced too. With tdc as (step, zero) the TDC is replaced by
    taps of the measured step that read 16 at the measured zero."""
    if not (f64 > 0 and fine_step > 0 and divider_delay > 0):
        raise ValueError("fitted oscillator and divider values must be positive")
    base = f64 - 64 * fine_step - band_step * band
    blocks = ["dco_low_swing", "divider"] if low_swing else ["dco", "out_buffer", "divider"]
    tap, zero = tdc if tdc else (34e-12, 0.0)
    if tdc:
        blocks.append("tdc")
    return standin_netlist(blocks, base, dco_band_step=band_step, dco_fine_step=fine_step,
                           divider_delay=max(divider_delay - DIVIDER_BRIDGES, 1e-12),
                           tap=tap, tdc_zero=zero)


def main():
    parser = argparse.ArgumentParser(
        description="Closed loop with the RTL in d_cosim around behavioural DCO, TDC and divider.")
    parser.add_argument("--dir", default="build/loop_behavioural", help="run folder")
    parser.add_argument("--header", default=None, help="corner model header")
    parser.add_argument("--lock-code", type=float, default=131.37,
                        help="fine code at which the stand-in DCO gives 800 MHz")
    parser.add_argument("--cycles", type=int, default=loop.RUN_CYCLES,
                        help="reference cycles of the loop run")
    arguments = parser.parse_args()

    blocks = ["dco", "out_buffer", "divider", "tdc", "clock_switch"]
    band = 7
    base = loop.TARGET - 52e6 * band - 0.3e6 * arguments.lock_code
    netlist = standin_netlist(blocks, base)
    return loop.run_single(Path(arguments.dir), header=arguments.header, leaves=None,
                           standins=netlist, cycles=arguments.cycles)


if __name__ == "__main__":
    sys.exit(main())
