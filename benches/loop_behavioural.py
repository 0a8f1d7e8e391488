# OSCILLATOR AND DIVIDER STAND-IN
# The settling run's oscillator stands for the ring with both output buffers,
# and its divider counts the oscillator's events digitally, so no analog node
# of that deck runs at the oscillator's rate and only div enters it. The band
# is fixed for the run, so the control takes the fine code alone.
OSCILLATOR_DIVIDER = """.subckt oscillator_divider f7 f6 f5 f4 f3 f2 f1 f0 div vdd vss
* control in MHz, one volt a megahertz
bcontrol control vss v = (@BASE@ + @FINE_STEP@ * (128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4)
+ + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / v(vdd)) / 1e6
rcontrol control vss 1meg
aosc control clock dco_osc
.model dco_osc d_osc cntl_array=[0 2000] freq_array=[0 2e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
acount clock divided divide_by
.model divide_by d_fdiv div_factor=@RATIO@ high_cycles=@HALF@ i_count=0
+ rise_delay=@DIV_DELAY@ fall_delay=@DIV_DELAY@
aout [divided] [div] divider_out
.model divider_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends oscillator_divider
"""

# Half the output bridge's 40 ps ramp, which the measured delay already holds.
BRIDGE_DELAY = 20e-12


def oscillator_divider(f64, fine_step, divider_delay, ratio=16):
    """Netlist of the stand-in on the straight line through the measured fine
    code 64 and the measured fine step, with the measured ck to div delay."""
    if not (f64 > 0 and fine_step > 0 and divider_delay > BRIDGE_DELAY):
        raise ValueError("fitted oscillator and divider values must be positive")
    values = {"@BASE@": f"{f64 - 64 * fine_step:.9g}", "@FINE_STEP@": f"{fine_step:.9g}",
              "@RATIO@": str(ratio), "@HALF@": str(ratio // 2),
              "@DIV_DELAY@": f"{divider_delay - BRIDGE_DELAY:.6g}"}
    text = OSCILLATOR_DIVIDER
    for key, value in values.items():
        text = text.replace(key, value)
    return text
