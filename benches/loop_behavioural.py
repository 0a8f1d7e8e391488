# OSCILLATOR AND DIVIDER STAND-IN
# The settling run's oscillator stands for the ring with both output buffers,
# and the divider for the transistor divider, so no analog node of that deck
# runs at the oscillator's rate and only div enters it. The band is fixed for
# the run, so the control takes the fine code alone.
# The oscillator phase is integrated at the divided rate, which gives div at
# every sixteenth cycle exactly as a count would, because events at the full
# rate would each force an analog time point.
OSCILLATOR_DIVIDER = """.subckt oscillator_divider f7 f6 f5 f4 f3 f2 f1 f0 div vdd vss
* control in MHz of the oscillator, one volt a megahertz
bcontrol control vss v = (@BASE@ + @FINE_STEP@ * (128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4)
+ + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / v(vdd)) / 1e6
rcontrol control vss 1meg
adivided control divided divided_osc
.model divided_osc d_osc cntl_array=[0 2000] freq_array=[0 @TOP@] duty_cycle=0.5 init_phase=0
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
              "@TOP@": f"{2e9 / ratio:.9g}", "@DIV_DELAY@": f"{divider_delay - BRIDGE_DELAY:.6g}"}
    text = OSCILLATOR_DIVIDER
    for key, value in values.items():
        text = text.replace(key, value)
    return text
