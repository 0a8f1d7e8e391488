import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))
import control_dc  # noqa: E402
import decks  # noqa: E402
import levels  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
import tdc  # noqa: E402
from decks import DeckError as BlockError, note, run_deck, window_frequencies, with_klu  # noqa: E402,F401
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 800e6
BANDS = 16
FINE_CODES = 256
SEARCH_FINE = 32                  # band search holds the fine code here
SLOPE_CODES = (64, 192)           # DCO normalisation codes
MAJOR_CARRIES = (63, 127, 191)
CARRY_REACH = 32                  # bit-4 carries this close to the lock code
SEARCH_MARGIN = 0.003             # band table closer than this to the target is rerun settled
DCO_TIME = 300e-9                 # six buffer self-bias time constants; 200 ns left 1.4 LSB
SETTLED_TIME = 120e-9             # outputs held mid-swing at the operating point
DCO_STEP_AT = 60e-9               # ring and replica loop settled, no buffers
DCO_STEP_SPAN = 160e-9
DCO_STEP_LEAD = 10e-9
CALIBRATION_TAIL = 1e-9           # after the last calibration code is read
CYCLE_STEPS = 50                  # time steps a cycle, for frequency
STEP_MARGIN = 1.1                 # the ring may run this much above its line estimate

# STEP RESPONSE OF THE CURRENT PATH
STEP_EDGE = 20e-9
STEP_TIME = 12e-6                 # four slow-tail time constants after the code step
STEP_MAX = 20e-9
STEP_RELTOL = 1e-6
SOURCE_EDGE = 100e-12
SLOW_SHARE_FLOOR = 0.02           # a slow share below this is reported as none
SLOW_SPLIT = 300e-9               # the fast lag is over by then

# BAND STEP OF THE CURRENT PATH
BAND_STEP_TIME = 80e-6            # vref's filter is the slowest, about 40 us to recover
BAND_STEP_SETTLED = 10e-6         # last stretch, taken as the settled value
BAND_STEP_FLAT = 1e-4             # largest drift over that stretch, as a share of the frequency
BAND_TAIL_LAGS = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6, 30e-6)
BAND_TAIL_FLOOR = 1e-5            # a fit this close in share of the frequency is exact enough
BAND_TAIL_FIT = 0.05              # else its rms residual within this share of the peak
BAND_TAIL_POINTS = 400
BAND_STEP_TIMES = (0.3e-6, 1e-6, 3e-6, 8e-6, 16e-6, 30e-6)   # logged deviations

# BIAS POWER-UP
RAMP_TIME = 1e-6
POWER_UP_TIME = 100e-6            # twice the slowest corner's settling
POWER_UP_STEP = 100e-9
SETTLE_TOLERANCE = 0.01

# NOISE AT TYPICAL
NOISE_SPOTS = (1e4, 1e5, 1e6, 1e7, 2.5e7)
KICKS = 20
KICK_SPACING = 2                  # whole cycles between kicks, for the amplitude to recover
KICK_CHECKS = (0.0, 0.25, 0.5, 0.75)   # phases given a second kick at twice the charge
KICK_CHARGE = 0.4e-15
KICK_WIDTH = 10e-12
ISF_STEPS = 200                   # time steps a cycle
ISF_START_CYCLES = 10
BUFFER_INPUT = 10e-15             # an output buffer's input, its first gate through 400 fF
CELL_PHASES = 16
CELL_SPOTS = (1e4, 1e8)           # flicker and white ends of the cell noise


# BAND SEARCH AND TUNING

def fine32_estimate(table, fine=SEARCH_FINE):
    """Frequency of every band at the search code, on the line through fine 0 and 255."""
    table = osc._band_table(table)
    return table[:, 0] + (table[:, 1] - table[:, 0]) * fine / (FINE_CODES - 1)


def band_search(frequencies, target=TARGET):
    """Largest band whose frequency at the search code is at or below the target."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("band frequencies must be a finite 1-D list")
    below = np.flatnonzero(frequencies <= target)
    if len(below) == 0:
        raise MeasureError("band 0 at the search code already runs above the target")
    return int(below[-1])


def frequency_per_current(f_low, f_high, i_low, i_high):
    """d ln f / d ln I between two settled codes."""
    values = np.array([f_low, f_high, i_low, i_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("frequencies and currents must be positive")
    if f_high <= f_low or i_high <= i_low:
        raise MeasureError("frequency and current must both rise from the low code to the high")
    return float(math.log(f_high / f_low) / math.log(i_high / i_low))


def frequencies_from_currents(currents, f_ref, i_ref, exponent):
    """f = f_ref (I / I_ref)^k, the ring's tuning law near the reference code."""
    currents = np.asarray(currents, dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("tail currents must be positive")
    if not (f_ref > 0 and i_ref > 0 and exponent > 0):
        raise MeasureError("reference frequency, current and exponent must be positive")
    return f_ref * (currents / i_ref) ** exponent


def nearest_code(frequencies, target=TARGET):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) != FINE_CODES:
        raise MeasureError(f"need {FINE_CODES} fine-code frequencies")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequency does not rise with the fine code")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError("the target lies outside the band's fine range")
    return int(np.argmin(np.abs(frequencies - target)))


def carry_codes(lock_fine):
    """Lower codes of the carries: the major ones and each bit-4 carry near the lock code."""
    if not 0 <= lock_fine < FINE_CODES:
        raise MeasureError(f"lock code {lock_fine} out of range")
    codes = set(MAJOR_CARRIES)
    for upper in range(16, FINE_CODES, 16):
        if abs(upper - lock_fine) <= CARRY_REACH:
            codes.add(upper - 1)
    return sorted(codes)


def carry_steps(frequencies, codes, slope):
    """[{code, step_hz, dnl_lsb}] for the step from each code to the next."""
    frequencies = np.asarray(frequencies, dtype=float)
    if slope <= 0:
        raise MeasureError("fine step must be positive")
    steps = []
    for code in codes:
        if not 0 <= code < len(frequencies) - 1:
            raise MeasureError(f"carry {code} outside the fine range")
        step = float(frequencies[code + 1] - frequencies[code])
        steps.append({"code": int(code), "step_hz": step, "dnl_lsb": step / slope - 1.0})
    return steps


def worst_dnl(steps):
    if not steps:
        raise MeasureError("no carry steps")
    return max((step["dnl_lsb"] for step in steps), key=abs)


# STEP RESPONSE

def response_curve(t, delay, lag, slow_fraction, slow_lag):
    """Normalised response to a unit step at t = 0: a delay, then a fast lag
    carrying 1 - slow_fraction and a slow lag carrying the rest."""
    u = np.clip(np.asarray(t, dtype=float) - delay, 0.0, None)
    slow = slow_fraction * np.exp(-u / slow_lag) if slow_lag > 0 else 0.0
    return 1.0 - (1.0 - slow_fraction) * np.exp(-u / lag) - slow


def fit_response(t, y, edge, split=SLOW_SPLIT):
    """Delay, fast lag and slow tail of a normalised step response y(t) whose
    code source crossed mid-supply at edge. y runs from 0 before the step to 1
    when settled.

    The slow tail is fitted after split. The fast part is then matched in its
    area and its half-way time, so a switching glitch counts as delay by the
    phase it costs."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 20:
        raise MeasureError("a step response needs twenty points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or np.any(np.diff(t) < 0):
        raise MeasureError("step response times or values are not finite and rising")
    after = t >= edge
    u, y = t[after] - edge, y[after]
    if len(u) < 20 or u[-1] < 4 * split:
        raise MeasureError("the step response is too short after the code step")
    tail = u >= split
    if abs(np.median(y[u > 0.8 * u[-1]]) - 1) > 0.2 or np.max(np.abs(y)) > 5:
        raise MeasureError("the response does not reach its settled value")

    # Slow tail
    share, slow_lag = 0.0, 0.0
    try:
        (share, slow_lag), _ = curve_fit(lambda x, a, tau: 1 - a * np.exp(-x / tau), u[tail], y[tail],
                                         p0=(1 - y[tail][0], 3e-6), bounds=([-5, 50e-9], [0.9, 100e-6]))
    except (RuntimeError, ValueError):
        raise MeasureError("the slow tail does not fit an exponential") from None
    if abs(share) < SLOW_SHARE_FLOOR:
        share, slow_lag = 0.0, 0.0

    # Fast part, as a delayed first-order lag
    slow = share * np.exp(-u / slow_lag) if slow_lag > 0 else 0.0
    fast = (y + slow - share) / (1 - share)
    early = u <= split
    area = float(np.sum(np.diff(u[early]) * (1 - 0.5 * (fast[early][1:] + fast[early][:-1]))))
    if not np.any(fast[early] >= 0.5):
        raise MeasureError("the fast part never reaches half its step")
    rising = np.flatnonzero(fast[early] < 0.5)
    last_below = rising[-1]
    x0, x1 = u[last_below], u[last_below + 1]
    f0, f1 = fast[last_below], fast[last_below + 1]
    half = x0 + (0.5 - f0) * (x1 - x0) / (f1 - f0)
    lag = (area - half) / (1 - math.log(2))
    delay = area - lag
    if lag <= 0 or delay < 0:
        # An overshoot or glitch makes the two conditions disagree, so the lag
        # alone is kept, from the area where that is positive.
        delay, lag = 0.0, max(area, half / math.log(2))
    if not lag > 0:
        raise MeasureError("the fast part has no positive lag")
    model = response_curve(u, delay, lag, share, slow_lag)
    error = float(np.sqrt(np.mean((model - y)[u > delay + lag] ** 2)))
    return {"delay_s": float(delay), "lag_s": float(lag), "slow_fraction": float(share),
            "slow_lag_s": float(slow_lag), "fit_rms": error}


def settle_time(t, value, final, start=0.0, tolerance=SETTLE_TOLERANCE):
    """Time from start until value stays within tolerance of final. The last
    entry into the tolerance band is interpolated between its two samples."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != value.shape or len(t) < 2:
        raise MeasureError("a settling trace needs two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(value))) or not final > 0:
        raise MeasureError("settling trace or final value is not finite and positive")
    excess = np.abs(value - final) - tolerance * final
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("the trace has not settled by its end")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


# IMPULSE SENSITIVITY

def kick_times(first, period, kicks=KICKS, spacing=KICK_SPACING, checks=KICK_CHECKS):
    """Kick instants stepping through the cycle, then the check kicks at set phases."""
    times = [first + k * (spacing + 1.0 / kicks) * period for k in range(kicks)]
    last = times[-1] + spacing * period
    base = last - (last - first) % period + spacing * period
    times += [base + k * (spacing + 1) * period + phase * period for k, phase in enumerate(checks)]
    return np.array(times)


def phase_shifts(reference, kicked, kicks, period):
    """Crossing delay added by each kick, in seconds, and the phase of the kick
    in the cycle (0 to 1 after the rising crossing of the kicked run).

    The delay is the shift of the kicked run's crossings against the
    unkicked run's, averaged over the crossings between this kick and the next,
    less the same average before this kick."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if not (period > 0 and len(kicks) > 0):
        raise MeasureError("need a period and kicks")
    count = min(len(reference), len(kicked))
    if count < 4:
        raise MeasureError("too few crossings")
    if np.any(np.abs(kicked[:count] - reference[:count]) > period / 4):
        raise MeasureError("kicked and unkicked crossings do not pair; the kick is too large")
    reference, kicked = reference[:count], kicked[:count]
    shift = kicked - reference
    bounds = np.concatenate([kicks, [kicked[-1] + period]])
    delays, phases = [], []
    previous = shift[kicked < kicks[0]]
    if len(previous) == 0:
        raise MeasureError("no crossing before the first kick")
    before = float(np.mean(previous[-2:]))
    for k, when in enumerate(kicks):
        # the first crossing after a kick still carries the kick's amplitude disturbance
        window = shift[(kicked > when + period) & (kicked < bounds[k + 1])]
        if len(window) == 0:
            raise MeasureError(f"no crossing settled between kick {k} and the next")
        last = kicked[kicked <= when]
        after = float(np.mean(window))
        delays.append(after - before)
        phases.append(((when - last[-1]) / period) % 1.0)
        before = after
    return np.array(delays), np.array(phases)


def isf_from_delays(delays, period, charge):
    """Phase sensitivity in radians per coulomb: a delay is a phase lag."""
    if not (period > 0 and charge > 0):
        raise MeasureError("period and charge must be positive")
    return -2 * math.pi * np.asarray(delays, dtype=float) / period / charge


def linearity_error(phases, sensitivity, check_phases, check_sensitivity):
    """Largest gap between the double-charge kicks and the single-charge
    sensitivity at the same phase, relative to the largest sensitivity."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    y = np.tile(np.asarray(sensitivity, dtype=float)[order], 3)
    expected = np.interp(check_phases, x, y)
    scale = np.max(np.abs(sensitivity))
    if scale <= 0:
        raise MeasureError("the sensitivity is zero everywhere")
    return float(np.max(np.abs(np.asarray(check_sensitivity) - expected)) / scale)


def rows(text, tag, width):
    try:
        table = control_dc.parse_rows(text, tag, width)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{tag} rows hold a value that is not finite")
    return table


@contextmanager
def corner_files(header, netlist):
    """The osc bench reads its header and leaves from the environment."""
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def band_table(header, netlist, folder, vdd):
    """Every band at fine 0 and 255 in Hz, the osc bench's runs and loads, and
    the level halfway through the ring's swing, between vdd and the replica's
    reference."""
    runs = osc.band_runs(vdd)
    folder = Path(folder)
    with corner_files(header, netlist):
        deck = with_klu(osc.deck("bands", vdd, runs, ROOT))
    for label, *_ in runs:
        (folder / f"{label}.txt").unlink(missing_ok=True)
    run_deck(folder, "bands", deck)
    results = {label: osc.measure_run(folder / f"{label}.txt") for label, *_ in runs}
    table = np.array([[results[f"band{band:02d}_fine{fine:03d}"][0] * 1e6
                       for fine in (0, FINE_CODES - 1)] for band in range(BANDS)])
    osc._band_table(table)
    swing = float(np.median([result[2] for result in results.values()]))
    if not 0 < swing < vdd:
        raise MeasureError(f"the ring's swing of {swing:.3f} V does not fit in the supply")
    return table, vdd - swing / 2


def dco_frequency(header, netlist, folder, vdd, band, fine, run_time=DCO_TIME):
    """Settled frequency of the DCO with both output buffers, from its own operating point."""
    netlists = decks.Netlists(folder, header, [netlist])
    frequency, _, _ = decks.tuning_run(netlists, folder, vdd, band, fine, run_time)
    return frequency


def settled_frequency(header, netlist, folder, vdd, band, fine, middle, run_time=SETTLED_TIME,
                      max_step=decks.MAX_STEP):
    """Frequency of the DCO with both output buffers over the last window of a
    run from its own operating point with the outputs held at middle, the
    level halfway through their swing."""
    netlists = decks.Netlists(folder, header, [netlist])
    frequency, _, _ = decks.tuning_run(netlists, folder, vdd, band, fine, run_time, middle=middle,
                                       max_step=max_step)
    return frequency


def cycle_step(frequency):
    """Maximum time step of a DCO deck whose ring runs near frequency: 50
    steps a cycle of a ring STEP_MARGIN faster, and never below decks.MAX_STEP."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError("a time step needs a positive frequency")
    return max(decks.MAX_STEP, 1 / (CYCLE_STEPS * STEP_MARGIN * frequency))


def path_body(header, netlist, band, fine):
    return control_dc.deck_head(header, netlist) + control_dc.deck_circuit(band, fine)


def tail_currents(header, netlist, folder, band, codes):
    """Settled tail current of one ring cell at each fine code, by operating points."""
    lines = path_body(header, netlist, band, codes[0])
    lines += ["", ".control", "set num_threads=1", "let vdd_value = @vdd_ctrl[dc]"]
    for fine in codes:
        lines += control_dc.alter_lines(band, fine)
        lines += ["op", "let itail = -i(vtail)", f"echo row {fine} $&itail"]
    lines += ["quit", ".endc", ".end"]
    table = rows(run_deck(folder, f"currents_b{band}", "\n".join(lines) + "\n"), "row", 2)
    if [int(code) for code in table[:, 0]] != list(codes):
        raise MeasureError("the current sweep lost a code")
    if np.any(table[:, 1] <= 0):
        raise MeasureError("a tail current is not positive")
    return table[:, 1]


def stepped_path(header, netlist, before, after, vdd):
    """Current path lines with band and fine code stepping together from
    before to after, each a (band, fine) pair, at STEP_EDGE."""
    (band, fine), (new_band, new_fine) = before, after
    lines = path_body(header, netlist, band, fine)
    for letter, old_code, new_code, width in (("b", band, new_band, 4), ("f", fine, new_fine, 8)):
        for k in range(width):
            old, new = ((old_code >> k) & 1) * vdd, ((new_code >> k) & 1) * vdd
            if old == new:
                continue
            pattern = re.compile(rf"^v{letter}{k} p{letter}{k} 0 .*$")
            step = (f"v{letter}{k} p{letter}{k} 0 pwl(0 {old:g} {STEP_EDGE - SOURCE_EDGE / 2:.6g} {old:g}"
                    f" {STEP_EDGE + SOURCE_EDGE / 2:.6g} {new:g})")
            lines = [step if pattern.match(line) else line for line in lines]
    return lines


def code_step_deck(header, netlist, band, before, after, vdd, run_time=STEP_TIME):
    """Current path with the fine code stepping from before to after at STEP_EDGE."""
    lines = stepped_path(header, netlist, (band, before), (band, after), vdd)
    # A 1-LSB step is 5e-4 of the tail current, below the default reltol, so the tolerance is tightened.
    lines += ["", f".options method=trap reltol={STEP_RELTOL:g}", ".control", "set num_threads=1",
              "set wr_singlescale", f"tran 0.1n {run_time:.6g} 0 {STEP_MAX:.6g}", "let itail = -i(vtail)",
              f"wrdata step_{before}_{after}.txt itail", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_step(header, netlist, folder, vdd, band, before, after, settled):
    """Normalised tail-current response to a fine-code step, fitted."""
    name = f"step_{before}_{after}"
    run_deck(folder, name, code_step_deck(header, netlist, band, before, after, vdd))
    data = measure.load_wrdata(Path(folder) / f"{name}.txt", ["itail"])
    t, current = data["itail"]
    start, end = settled
    if end == start:
        raise MeasureError(f"codes {before} and {after} give the same tail current")
    y = (current - start) / (end - start)
    return fit_response(t, y, STEP_EDGE)


def current_steps_deck(header, netlist, band, steps, vdd):
    """The current path with each (before, after) step of steps run in turn,
    the fine bits set for each run by alter."""
    lines = path_body(header, netlist, band, steps[0][0])

    # Each fine bit becomes a PWL source for alter to reach.
    for k in range(8):
        pattern = re.compile(rf"^vf{k} pf{k} 0 .*$")
        lines = [f"vf{k} pf{k} 0 pwl(0 0 1 0)" if pattern.match(line) else line for line in lines]
    lines += ["", f".options method=trap klu reltol={STEP_RELTOL:g}", ".control", "set num_threads=1",
              "set wr_singlescale"]
    for before, after in steps:
        for k in range(8):
            old, new = ((before >> k) & 1) * vdd, ((after >> k) & 1) * vdd
            lines.append(f"alter @vf{k}[pwl] = [ 0 {old:g} {STEP_EDGE - SOURCE_EDGE / 2:.6g} {old:g}"
                         f" {STEP_EDGE + SOURCE_EDGE / 2:.6g} {new:g} ]")
        lines += [f"tran 0.1n {STEP_TIME:.6g} 0 {STEP_MAX:.6g}", "let itail = -i(vtail)",
                  f"wrdata step_{before}_{after}.txt itail", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_steps(header, netlist, folder, vdd, band, steps):
    """current_step for each (before, after, settled) in steps, every run in
    one ngspice session: {before: fit}."""
    folder = Path(folder)
    for before, after, _ in steps:
        (folder / f"step_{before}_{after}.txt").unlink(missing_ok=True)
    deck = current_steps_deck(header, netlist, band, [step[:2] for step in steps], vdd)
    run_deck(folder, f"steps_b{band}", deck)
    fits = {}
    for before, after, (start, end) in steps:
        data = measure.load_wrdata(folder / f"step_{before}_{after}.txt", ["itail"])
        t, current = data["itail"]
        if end == start:
            raise MeasureError(f"codes {before} and {after} give the same tail current")
        fits[before] = fit_response(t, (current - start) / (end - start), STEP_EDGE)
    return fits


def combined_response(dco, path):
    """Delay and fast lag from the DCO's own step, slow tail from the current path's."""
    return {"delay_s": dco["delay_s"], "lag_s": dco["lag_s"], "slow_fraction": path["slow_fraction"],
            "slow_lag_s": path["slow_lag_s"]}


# BAND STEP

def band_step_deck(header, netlist, before, after, vdd, run_time=BAND_STEP_TIME):
    """Current path with band and fine code stepping together from before to
    after, each a (band, fine) pair, at STEP_EDGE, run long enough to settle."""
    lines = stepped_path(header, netlist, before, after, vdd)
    # Trapezoidal steps ring in the tail current by 0.02% from point to point, which reads as drift.
    lines += ["", ".options method=gear", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1n {run_time:.6g} 0 {STEP_MAX:.6g}", "let itail = -i(vtail)",
              "wrdata band_step.txt itail v(vref) v(nbias)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_step_deviation(t, current, vref, vdd, exponent, swing_exponent, settled=BAND_STEP_SETTLED):
    """Fractional frequency deviation from the settled value after a code step,
    from the tail current and the swing reference:
    d = exponent * ln(I / I_end) + swing_exponent * ln((vdd - vref) / (vdd - vref_end)),
    with the end values the means over the last settled seconds."""
    t, current, vref = (np.asarray(value, dtype=float) for value in (t, current, vref))
    if t.ndim != 1 or not t.shape == current.shape == vref.shape or len(t) < 20:
        raise MeasureError("a band step needs twenty points or more of time, current and vref")
    if not all(np.all(np.isfinite(value)) for value in (t, current, vref)) or np.any(np.diff(t) < 0):
        raise MeasureError("band step times or values are not finite and rising")
    if not (math.isfinite(exponent) and exponent > 0 and math.isfinite(swing_exponent)):
        raise MeasureError("the frequency's sensitivities to current and swing must be finite")
    if np.any(current <= 0) or np.any(vref >= vdd):
        raise MeasureError("the tail current must be positive and vref below the supply")
    late = t >= t[-1] - settled
    if late.sum() < 5 or t[-1] - settled <= t[0]:
        raise MeasureError("the band step run is shorter than its settled stretch")
    swing = vdd - vref
    deviation = (exponent * np.log(current / np.mean(current[late]))
                 + swing_exponent * np.log(swing / np.mean(swing[late])))
    drift = float(np.ptp(deviation[late]))
    if drift > BAND_STEP_FLAT:
        raise MeasureError(f"the band step has not settled: {drift:.2e} of drift over its last"
                           f" {settled * 1e6:.0f} us")
    return deviation


def band_tail(t, deviation, edge, lags=BAND_TAIL_LAGS, split=SLOW_SPLIT, points=BAND_TAIL_POINTS):
    """Amplitudes a_k of d(t) = sum a_k exp(-(t - edge) / lag_k) on fixed lags,
    by least squares on a logarithmic grid from split after the edge."""
    t = np.asarray(t, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if t.ndim != 1 or t.shape != deviation.shape or len(t) < 20:
        raise MeasureError("a band tail needs twenty points or more")
    if t[-1] - edge <= 2 * max(lags):
        raise MeasureError("the band step run is too short for its longest lag")
    u = np.geomspace(split, t[-1] - edge, points)
    d = np.interp(edge + u, t, deviation)
    basis = np.exp(-u[:, None] / np.asarray(lags)[None, :])
    amplitudes, *_ = np.linalg.lstsq(basis, d, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ amplitudes - d) ** 2)))
    peak = float(np.max(np.abs(d)))
    if residual > max(BAND_TAIL_FLOOR, BAND_TAIL_FIT * peak):
        raise MeasureError(f"the band tail does not fit its lags: {residual:.2e} rms against a peak of {peak:.2e}")
    return {"lags_s": [float(lag) for lag in lags], "amplitudes": [float(a) for a in amplitudes],
            "fit_rms": residual}


def band_step(header, netlist, folder, vdd, before, after, exponent, swing_exponent):
    """The current path's band step from before to after ((band, fine) pairs)
    as a fractional frequency deviation of the settled DCO: its samples at
    BAND_STEP_TIMES, its fit on the lags and the largest moves of nbias and vref."""
    folder = Path(folder)
    (folder / "band_step.txt").unlink(missing_ok=True)
    run_deck(folder, "band_step", band_step_deck(header, netlist, before, after, vdd))
    data = measure.load_wrdata(folder / "band_step.txt", ["itail", "vref", "nbias"])
    t, current = data["itail"]
    vref, nbias = data["vref"][1], data["nbias"][1]
    deviation = band_step_deviation(t, current, vref, vdd, exponent, swing_exponent)
    tail = band_tail(t, deviation, STEP_EDGE)
    start = t < STEP_EDGE
    if not start.any():
        raise MeasureError("the band step run holds no point before the step")
    late = t >= t[-1] - BAND_STEP_SETTLED
    return dict(tail, **{
        "from": {"band": int(before[0]), "fine": int(before[1])},
        "to": {"band": int(after[0]), "fine": int(after[1])},
        "deviation_at": {f"{when * 1e6:g}us": float(np.interp(STEP_EDGE + when, t, deviation))
                         for when in BAND_STEP_TIMES},
        "current_ratio": float(np.mean(current[late]) / np.mean(current[start])),
        "nbias_move_v": float(np.max(np.abs(nbias - nbias[start][-1]))),
        "vref_move_v": float(np.max(np.abs(vref - vref[start][-1]))),
        "exponent": float(exponent), "swing_exponent": float(swing_exponent),
    })


def code_step_response(header, netlist, folder, vdd, band, fine, frequency=None,
                       exponent=None, currents=None):
    """Local fine step (Hz per LSB at fine) and the response to the step from
    fine to fine + 1. Without frequency and exponent (the DCO's frequency at
    fine and its d ln f / d ln I), two settled DCO runs at codes 64 and 192
    give them. Tail currents already swept over those codes can be passed in
    currents, by code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 0 <= fine < FINE_CODES - 1:
        raise MeasureError(f"fine code {fine} has no step above it")
    codes = sorted({SLOPE_CODES[0], SLOPE_CODES[1], fine, fine + 1})
    if currents is None or any(code not in currents for code in codes):
        currents = dict(zip(codes, tail_currents(header, netlist, folder, band, codes)))
    if frequency is None or exponent is None:
        f_low = dco_frequency(header, netlist, folder, vdd, band, SLOPE_CODES[0])
        f_high = dco_frequency(header, netlist, folder, vdd, band, SLOPE_CODES[1])
        exponent = frequency_per_current(f_low, f_high, currents[SLOPE_CODES[0]],
                                         currents[SLOPE_CODES[1]])
        frequency = float(frequencies_from_currents([currents[fine]], f_low,
                                                    currents[SLOPE_CODES[0]], exponent)[0])
    upper = float(frequencies_from_currents([currents[fine + 1]], frequency, currents[fine],
                                            exponent)[0])
    path = current_step(header, netlist, folder, vdd, band, fine, fine + 1,
                        (currents[fine], currents[fine + 1]))
    dco = dco_frequency_step(header, netlist, folder, vdd, band, fine, fine + 1)
    return upper - frequency, combined_response(dco, path)


def power_up(header, netlist, folder, vdd, band, fine, final):
    """Time from the start of a 1 us supply ramp until the tail current stays
    within 1% of its settled value."""
    lines = path_body(header, netlist, band, fine)
    ramp = f"pwl(0 0 {RAMP_TIME:.6g} {{vdd}})"
    lines = [re.sub(r"^(vdd_\w+ \w+ 0) \{vdd\}$", rf"\1 {ramp}", line) for line in lines]
    lines = [re.sub(r"^(v[bf]\d p[bf]\d 0) \{(\d)\*vdd\}$",
                    lambda m: f"{m.group(1)} pwl(0 0 {RAMP_TIME:.6g} {{{m.group(2)}*vdd}})", line)
             for line in lines]
    lines += ["", ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 10n {POWER_UP_TIME:.6g} 0 {POWER_UP_STEP:.6g}", "let itail = -i(vtail)",
              "wrdata power_up.txt itail", "quit", ".endc", ".end"]
    run_deck(folder, "power_up", "\n".join(lines) + "\n")
    data = measure.load_wrdata(Path(folder) / "power_up.txt", ["itail"])
    return settle_time(*data["itail"], final)


def tdc_figures(header, netlist, folder, vdd):
    """TDC step, phase of the count-16 step and the two calibration codes."""
    folder = Path(folder)
    netlists = decks.Netlists(folder, header, [netlist])
    setup = dict(header=Path(header).resolve(), cells=tdc.kit_cells(), leaves=[Path(netlist).resolve()],
                 level=tdc.LEVEL, dir=folder.resolve(), vdd=vdd, t_max=100e-12, reuse=False,
                 late_changes=0, undecided=0)
    (tap, phase16, _), codes = decks.concurrently(
        lambda: decks.tdc_step(netlists, folder, vdd, trimmed=True),
        lambda: tdc_calibration(setup))
    if len(set(codes[0])) != 1 or len(set(codes[1])) != 1:
        raise MeasureError(f"calibration codes vary between periods: {codes}")
    code_p, code_n = codes[0][0], codes[1][0]
    tdc.half_period_taps(code_p, code_n)
    return {"tap_s": tap, "phase16_s": phase16, "cal_codes": [int(code_p), int(code_n)]}


def tdc_calibration(setup, periods=2, ck_duty=0.5, name="calibration"):
    """The TDC bench's calibration run with KLU: ckp and ckn codes of every
    period but the first of each group, by cal0. The run stops 1 ns after
    the last code is read."""
    cal0 = [0] * periods + [1] * periods
    edges = np.array([tdc.FIRST_EDGE + n * tdc.PERIOD for n in range(len(cal0))])
    text = with_klu(tdc.deck(setup, [0.0] * len(cal0), [1] * len(cal0), cal0, True, False, f"{name}.dat",
                             50 * tdc.PS, ck_duty, stop=edges[-1] + tdc.PERIOD / 2 + CALIBRATION_TAIL))
    data_file = tdc.simulate(setup, name, text, run=lambda deck: decks.RUNS.run(deck))
    words, _ = tdc.sample_words(setup, data_file, edges + tdc.PERIOD / 2)
    codes = {0: [], 1: []}
    for n, word in enumerate(words):
        if n % periods:
            codes[cal0[n]].append(tdc.decode(word)[0])
    return codes


def divider_delay(header, netlist, folder, vdd):
    netlists = decks.Netlists(folder, header, [netlist])
    return decks.divider_delay(netlists, Path(folder), vdd)


def names_of(netlists, schematic_ring=False):
    """The subcircuits by whose names a deck's ring nodes go: the netlist's, or
    with the schematic ring level in the deck, the hierarchy of that level."""
    return netlists.have | {"ring"} if schematic_ring else netlists.have


def dco_deck(netlists, vdd, band, before, after, edge, run_time, data_file, buffers=True, start=0.0,
             max_step=decks.MAX_STEP, kicks=(), charge=0.0, saved=("outp", "outn"), held=None,
             schematic_ring=False):
    """DCO whose fine code steps from before to after at edge, with both output
    buffers or with their estimated input capacitance, and charge kicks into
    outp at (time, scale) pairs. With held, a (pgate, ntail) pair, the ring
    core runs on those two levels and the codes are unused; with
    schematic_ring as well, the ring level of analog/ alone runs on them."""
    if held and schematic_ring:
        pgate, ntail = held
        # The ring's schematic level, without the replica and amplifier.
        # Instance and node names keep the DCO's hierarchy, so every probe holds.
        lines = [netlists.text(["ring"]), f"vdda vdda 0 {vdd}",
                 "xdco.xcore.xring outp outn xdco.xcore.pgate xdco.ntail vdda 0 ring",
                 f"vpgate xdco.xcore.pgate 0 {pgate:.6f}", f"vntail xdco.ntail 0 {ntail:.6f}"]
    elif held:
        pgate, ntail = held
        # The ring core alone, with its amplifier's tail off and a source on its
        # inner pgate node. Instance and node names keep the DCO's hierarchy, so
        # every probe holds.
        lines = [netlists.text(["ring_core"]), f"vdda vdda 0 {vdd}",
                 "xdco.xcore outp outn xdco.ntail held_vref held_nbias vdda 0 ring_core",
                 f"vpgate xdco.xcore.pgate 0 {pgate:.6f}", f"vntail xdco.ntail 0 {ntail:.6f}",
                 f"vvref held_vref 0 {vdd / 2:.6f}", "vnbias held_nbias 0 0"]
    else:
        codes_before = dict(zip(decks.CODES[:12], decks.bits(band, 4) + decks.bits(before, 8)))
        codes_after = dict(zip(decks.CODES[:12], decks.bits(band, 4) + decks.bits(after, 8)))
        lines = [netlists.text(["dco"]), f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}"]
        for name in decks.CODES[:12]:
            old, new = codes_before[name] * vdd, codes_after[name] * vdd
            lines.append(f"v{name} {name}_source 0 pwl(0 {old} {edge - SOURCE_EDGE / 2:.6g} {old}"
                         f" {edge + SOURCE_EDGE / 2:.6g} {new})")
            lines.append(decks.buffer_cell(f"drive_{name}", f"{name}_source", name))
        lines.append("xdco " + " ".join(decks.CODES[:12]) + " outp outn vdda 0 dco")
    if buffers:
        lines += ["xbufp outp ck_main vdda 0 out_buffer", "xbufn outn ck_tile vdda 0 out_buffer",
                  "cwmain ck_main 0 5f", "cwtile ck_tile 0 5f"]
    else:
        # The buffers' self-bias drifts the ring for 300 ns after the operating
        # point and follows the mean charge of kicks with about 50 ns.
        lines += [f"cbufp outp 0 {BUFFER_INPUT:g}", f"cbufn outn 0 {BUFFER_INPUT:g}"]
    if kicks:
        points = ["0 0"]
        for when, scale in kicks:
            peak = 2 * charge * scale / KICK_WIDTH
            points += [f"{when:.6g} 0", f"{when + KICK_WIDTH / 2:.6g} {peak:.6g}",
                       f"{when + KICK_WIDTH:.6g} 0"]
        lines.append(f"ikick 0 outp pwl({' '.join(points)})")
    lines += decks.initial_conditions(decks.ring_start("xdco.", vdd, names_of(netlists, schematic_ring)))
    return decks.deck_text(f"* DCO, band {band}, fine {before} to {after}", "\n".join(lines), run_time,
                          [f"v({node})" for node in saved], data_file, start=start, max_step=max_step)


def dco_step(header, netlist, folder, vdd, band, before, after, settle=300e-9, span=1.5e-6,
             window=10e-9):
    """Frequency of the full DCO in windows around a fine-code step, outside CI:
    (window centres after the step, frequencies)."""
    folder = Path(folder)
    netlists = decks.Netlists(folder, header, [netlist])
    name = f"dco_step_{before}_{after}"
    deck = folder / f"{name}.cir"
    deck.write_text(dco_deck(netlists, vdd, band, before, after, settle, settle + span, f"{name}.txt"))
    decks.run_ngspice(deck, folder / f"{name}.log")
    data = measure.load_wrdata(folder / f"{name}.txt", ["outp", "outn"])
    t, outp = data["outp"]
    rises = measure.crossings(t, outp - data["outn"][1], 0.0, "rise")
    edges = np.arange(rises[0], rises[-1], window)
    centres, frequencies = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = rises[(rises >= low) & (rises < high)]
        if len(inside) >= 2:
            centres.append(0.5 * (inside[0] + inside[-1]) - settle)
            frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(centres), np.array(frequencies)


# RING NOISE AT TYPICAL

CELL_KEYS = ("inp", "inn", "outp", "outn", "pgate", "ntail")


def cell_nodes(have):
    """The last stage's terminals in the DCO, named as the netlist whose
    subcircuits are have names them."""
    return {"inp": levels.ring_node("s3p", have), "inn": levels.ring_node("s3n", have), "outp": "outp",
            "outn": "outn", "pgate": "xdco.xcore.pgate", "ntail": "xdco.ntail"}


def ring_isf(header, netlist, folder, vdd, band, fine, charge=KICK_CHARGE, held=None, schematic_ring=False):
    """Phase sensitivity of the ring to charge into outp, in radians per
    coulomb, at phases 0 to 1 after the rising differential crossing, from
    kicks in one transient against an unkicked one. Also the node voltages of
    the last stage over one cycle, for the cell noise. held and
    schematic_ring as in dco_deck."""
    folder = Path(folder)
    netlists = decks.Netlists(folder, header, [netlist])
    names = list(CELL_KEYS)
    probes = cell_nodes(names_of(netlists, schematic_ring))

    def run(name, kicks, period_guess):
        step = period_guess / ISF_STEPS
        start = (ISF_START_CYCLES - 2) * period_guess
        deck = folder / f"{name}.cir"
        deck.write_text(dco_deck(netlists, vdd, band, fine, fine, run_time, run_time, f"{name}.txt",
                                 buffers=False, start=start, max_step=step, kicks=kicks, charge=charge,
                                 saved=[probes[key] for key in names], held=held,
                                 schematic_ring=schematic_ring))
        decks.run_ngspice(deck, folder / f"{name}.log")
        data = measure.load_wrdata(folder / f"{name}.txt", names)
        t = data["outp"][0]
        return data, measure.crossings(t, data["outp"][1] - data["outn"][1], 0.0, "rise")

    guess = 1 / TARGET
    cycles = round(ISF_START_CYCLES + KICKS * KICK_SPACING + 1 + (len(KICK_CHECKS) + 2) * (KICK_SPACING + 1) + 3)
    run_time = cycles * guess
    data, reference = run("isf_reference", [], guess)
    if len(reference) < cycles - ISF_START_CYCLES:
        raise MeasureError("the unkicked ring gave too few crossings")
    period = float(np.mean(np.diff(reference)))
    times = kick_times(reference[1] + 0.05 * period, period)
    if times[-1] + (KICK_SPACING + 1) * period > reference[-1]:
        raise MeasureError("the kicks run past the end of the transient")
    scales = [1.0] * KICKS + [2.0] * len(KICK_CHECKS)
    _, kicked = run("isf_kicked", list(zip(times, scales)), guess)
    delays, phases = phase_shifts(reference, kicked, times, period)
    sensitivity = isf_from_delays(delays[:KICKS], period, charge)
    checks = isf_from_delays(delays[KICKS:], period, 2 * charge)
    nonlinear = linearity_error(phases[:KICKS], sensitivity, phases[KICKS:], checks)

    # Last stage's nodes over one settled cycle
    t = data["outp"][0]
    base = reference[len(reference) // 2]
    instants = base + np.arange(CELL_PHASES) * period / CELL_PHASES
    bias = {key: np.interp(instants, t, data[key][1]) for key in names}
    return {"period": period, "phases": phases[:KICKS], "sensitivity": sensitivity,
            "linearity_error": nonlinear, "cell_phases": np.arange(CELL_PHASES) / CELL_PHASES,
            "cell_bias": bias, "crossings": reference}


# RING ON HELD BIAS

HELD_CYCLES = 40                  # a held ring settles within a few cycles
HELD_STEPS = 50                   # a cycle, for frequency


def dco_bias(header, netlist, folder, vdd, pairs):
    """(pgate, ntail) of the DCO at each (band, fine), by operating points."""
    netlists = decks.Netlists(folder, header, [netlist])
    lines = ["* DCO bias", netlists.text(["dco"]), f"vdda vdda 0 {vdd}"]
    lines += [f"v{name} {name} 0 0" for name in decks.CODES[:12]]
    lines += ["xdco " + " ".join(decks.CODES[:12]) + " outp outn vdda 0 dco",
              f"cbufp outp 0 {BUFFER_INPUT:g}", f"cbufn outn 0 {BUFFER_INPUT:g}",
              ".options method=trap klu", ".control", "set num_threads=1"]
    for band, fine in pairs:
        levels = decks.bits(band, 4) + decks.bits(fine, 8)
        lines += [f"alter v{name} dc = {level * vdd}" for name, level in zip(decks.CODES[:12], levels)]
        lines += ["op", "let pgate_now = v(xdco.xcore.pgate)", "let ntail_now = v(xdco.ntail)",
                  f"echo bias {band} {fine} $&pgate_now $&ntail_now"]
    lines += ["quit", ".endc", ".end"]
    table = rows(run_deck(folder, "dco_bias", "\n".join(lines) + "\n"), "bias", 4)
    if [(int(b), int(f)) for b, f in table[:, :2]] != list(pairs):
        raise MeasureError("the bias sweep lost a code")
    if np.any(table[:, 2:] <= 0) or np.any(table[:, 2:] >= vdd):
        raise MeasureError("a held bias lies outside the supply")
    return [tuple(row) for row in table[:, 2:]]


def held_frequency(header, netlist, folder, vdd, held, cycles=HELD_CYCLES, schematic_ring=False):
    """Frequency of the ring alone on a held (pgate, ntail), over its second
    half; schematic_ring as in dco_deck."""
    folder = Path(folder)
    netlists = decks.Netlists(folder, header, [netlist])
    period = 1 / TARGET
    name = f"held_{held[0]:.5f}_{held[1]:.5f}"
    deck = folder / f"{name}.cir"
    deck.write_text(dco_deck(netlists, vdd, 0, 0, 0, cycles * period, cycles * period, f"{name}.txt",
                             buffers=False, start=cycles * period / 2, max_step=period / HELD_STEPS,
                             held=held, schematic_ring=schematic_ring))
    decks.run_ngspice(deck, folder / f"{name}.log")
    data = measure.load_wrdata(folder / f"{name}.txt", ["outp", "outn"])
    t = data["outp"][0]
    rises = measure.crossings(t, data["outp"][1] - data["outn"][1], 0.0, "rise")
    if len(rises) < cycles // 4:
        raise MeasureError(f"the held ring gave {len(rises)} crossings in {cycles} cycles")
    return (len(rises) - 1) / (rises[-1] - rises[0])


# NOISE INJECTED IN A TRANSIENT

def ring_nodes(have):
    """The ring's eight stage nodes, named as the netlist whose subcircuits are have names them."""
    return tuple(levels.ring_node(node, have) for node in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n")) + ("outp", "outn")
INJECTION_LEAD_CYCLES = 10        # ring started and settled before the crossings count
INJECTION_TRTOL = 7               # as in the ISF runs, which hold no XSPICE device


def noise_current(density, spacing, count, rng):
    """Samples, spacing apart, of a current whose linear interpolation has the
    one-sided density (A^2/Hz) well below 1/spacing."""
    if not (density > 0 and spacing > 0 and count >= 2):
        raise MeasureError("a noise current needs a positive density, spacing and two samples")
    return math.sqrt(density / (2 * spacing)) * rng.standard_normal(count)


def injected_ring(header, netlist, folder, vdd, band, fine, density, cycles, period, seed, held=None,
                  schematic_ring=False):
    """Rising crossings of outp - outn with an independent white current of the
    given density into every ring output, in the ISF runs' deck and time step.

    The currents are seeded sample files read by XSPICE filesource, which
    interpolates linearly as a PWL source does. A PWL source would put a
    breakpoint at every sample, and ngspice cuts the step to a tenth and the
    order to one after each, which took 2.5 times the time points.
    """
    folder = Path(folder)
    netlists = decks.Netlists(folder, header, [netlist], None)
    step = period / ISF_STEPS
    lead = INJECTION_LEAD_CYCLES * period
    # Spare cycles, because a ring run with fewer steps a cycle ran 1% slower
    # than the ISF run that gives the period.
    run_time = lead + (cycles + cycles // 50 + 3) * period
    times = np.arange(0.0, run_time + 4 * step, step)
    lines = []
    for k, node in enumerate(ring_nodes(names_of(netlists, schematic_ring))):
        name = f"injected_{k}.txt"
        values = noise_current(density, step, len(times), np.random.default_rng([seed, k]))
        np.savetxt(folder / name, np.column_stack([times, values]), fmt="%.9e")
        lines += [f"anoise{k} %i([{node}]) noise{k}",
                  f".model noise{k} filesource (file=\"{name}\" amploffset=[0] amplscale=[1]"
                  " timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    deck = dco_deck(netlists, vdd, band, fine, fine, run_time, run_time, "injected.txt", buffers=False,
                    start=lead - 2 * period, max_step=step, held=held, schematic_ring=schematic_ring)
    anchor = "\n.options method=trap"
    if deck.count(anchor) != 1 or deck.count("set num_threads=1\n") != 1:
        raise MeasureError("the DCO deck has no single options line to place the noise sources before")
    deck = deck.replace(anchor, "\n" + "\n".join(lines) + anchor)
    deck = deck.replace("set num_threads=1\n", f"set num_threads=1\nset xtrtol={INJECTION_TRTOL}\n")
    path = folder / "injected.cir"
    path.write_text(deck)
    try:
        decks.run_ngspice(path, folder / "injected.log")
    except decks.DeckError as error:
        raise BlockError(str(error)) from None
    data = measure.load_wrdata(folder / "injected.txt", ["outp", "outn"])
    t, outp = data["outp"]
    rises = measure.crossings(t, outp - data["outn"][1], 0.0, "rise")
    rises = rises[rises >= lead]
    if len(rises) < cycles + 1:
        raise MeasureError(f"the injected run gave {len(rises)} crossings for {cycles} cycles")
    return rises[:cycles + 1]


def held_cell_lines(title, header, netlist, vdd, bias):
    """One delay cell with every terminal held at the first bias point, its outp current sensed."""
    lines = [title, f".include {header}", f".include {netlist}", *levels.schematic_leaves(netlist, ["delay_cell"]),
             f"vsupply vdd 0 {vdd}"]
    for key in CELL_KEYS:
        held = f"{key}_held" if key == "outp" else key
        source = " ac 1" if key == "inp" else ""
        lines.append(f"v{key} {held} 0 dc {bias[key][0]:.6f}{source}")
    return lines + ["vsense outp outp_held 0",
                    "xcell inp inn outp outn pgate ntail vdd 0 delay_cell",
                    "hsense sense 0 vsense 1", "rsense sense 0 1g",
                    ".control", "set num_threads=1"]


def cell_noise(header, netlist, folder, vdd, bias):
    """Noise current density into outp (A^2/Hz, outp and outn held) of one
    delay cell with every terminal held at each bias point, at CELL_SPOTS."""
    count = len(bias["outp"])
    lines = held_cell_lines("* delay cell noise along the cycle", header, netlist, vdd, bias)
    low, high = CELL_SPOTS
    decades = round(math.log10(high / low))
    for j in range(count):
        lines += [f"alter v{key} dc = {bias[key][j]:.6f}" for key in CELL_KEYS]
        lines += [f"noise v(sense) vinp dec 1 {low:g} {high:g}", "setplot noise1",
                  "let low_density = onoise_spectrum[0]",
                  f"let high_density = onoise_spectrum[{decades}]",
                  f"echo cell {j} $&low_density $&high_density", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    table = rows(run_deck(folder, "cell_noise", "\n".join(lines) + "\n"), "cell", 3)
    if len(table) != count or np.any(table[:, 1:] <= 0):
        raise MeasureError("cell noise lost a bias point or gave a density that is not positive")
    return table[:, 1] ** 2, table[:, 2] ** 2


CONTROL_GROUPS = (("mirror", "xvtoi.xmt"), ("vtoi", "xvtoi."), ("dacs", "xband."), ("dacs", "xfine."),
                  ("dacs", "xbuf"), ("bias", "xbias."))


def control_group(device):
    """Block of a device in an ngspice noise summary name, None for the ring's own tails."""
    name = device.split(".", 1)[1] if "." in device else device
    for group, prefix in CONTROL_GROUPS:
        if name.startswith(prefix):
            return group
    return None


def control_noise(header, netlist, folder, band, fine, spots=NOISE_SPOTS):
    """Fractional tail-current noise (per Hz, one-sided) of bias, DACs, V-to-I
    and the tail mirror at the lock code, by block."""
    folder = Path(folder)
    result = {"bias": [], "dacs": [], "vtoi": [], "mirror": []}
    names = [f"control_noise_{spot:.0e}".replace("+", "") for spot in spots]
    circuit = control_dc.noise_deck(header, netlist, band, fine, spots[0]).split(".control\n")[0]
    lines = [circuit + ".control", "set num_threads=1", "op", "let itail = -i(vtail)", "echo oprow $&itail"]
    for spot, name in zip(spots, names):
        (folder / f"{name}.txt").unlink(missing_ok=True)
        lines += [f"noise v(nsense) vdd_ctrl dec 1 {spot:g} {spot:g} 1", "setplot noise1",
                  f"print all > {folder / name}.txt", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    current = float(rows(run_deck(folder, "control_noise", "\n".join(lines) + "\n"), "oprow", 1)[0][0])
    return grouped_noise(folder, spots, names, ("bias", "dacs", "vtoi", "mirror"), control_group, current,
                         "noise summary", "a control block gave no noise")


def grouped_noise(folder, spots, names, groups, group_of, scale, summary, silent):
    """Noise power of each group at each spot from ngspice noise summaries, over scale squared."""
    result = {group: [] for group in groups}
    for spot, name in zip(spots, names):
        try:
            _, devices = control_dc.noise_contributions(folder / f"{name}.txt")
        except (ValueError, OSError) as error:
            raise MeasureError(f"{summary} at {spot:g} Hz unreadable: {error}") from None
        sums = dict.fromkeys(result, 0.0)
        for device, density in devices.items():
            group = group_of(device)
            if group is not None:
                sums[group] += density ** 2
        for group, power in sums.items():
            result[group].append([float(spot), power / scale ** 2])
    if any(row[1] <= 0 for rows_ in result.values() for row in rows_):
        raise MeasureError(silent)
    return result


# SWING LOOP NOISE AT TYPICAL

SWING_SPOTS = (1e4, 1e5, 3e5, 1e6, 3e6, 1e7, 2.5e7)
SWING_GROUPS = (("vref", "xbias."), ("amplifier", "xamp."), ("replica", "xrep."))
SWING_AC = (1e4, 1e9, 20)         # start, stop and points a decade of the reference response


def swing_group(device):
    """Part of the swing loop that a noise summary's device belongs to, None for the held cells."""
    name = device.split(".", 1)[1] if "." in device else device
    for group, prefix in SWING_GROUPS:
        if name.startswith(prefix):
            return group
    return None


def loop_bandwidth(frequencies, magnitude):
    """Frequency at which a response falls 3 dB below its first point."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequencies.shape != magnitude.shape or len(frequencies) < 3 or np.any(magnitude <= 0):
        raise MeasureError("the swing loop's response needs three positive points or more")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.flatnonzero(level < -3.0103)
    if len(below) == 0:
        raise MeasureError("the swing loop's response never falls 3 dB")
    i = below[0]
    fraction = (-3.0103 - level[i - 1]) / (level[i] - level[i - 1])
    return float(frequencies[i - 1] * (frequencies[i] / frequencies[i - 1]) ** fraction)


def swing_noise(header, netlist, folder, vdd, ntail, inputs, spots=SWING_SPOTS):
    """Fractional noise of the swing that the ring's loads are set to (per Hz,
    one-sided) from vref, the replica amplifier and the replica cell, by part,
    with the swing, and the replica loop's bandwidth for a step of vref.

    A sense copy of the replica cell follows pgate through a unity VCVS, so its
    output is the swing of a cell whose own devices are left out. The ring's
    four cells, inputs held at their cycle mean, load pgate. ntail is held by a
    source at its oscillating mean, because its noise is the control path's.
    """
    folder = Path(folder)
    lines = ["* swing loop noise", f".include {header}", f".include {netlist}",
             *levels.schematic_leaves(netlist, ["replica_amp", "replica_cell", "delay_cell"]),
             f"vsupply vdd 0 {vdd}", f"vntail ntail 0 {ntail:.6f}", f"vinput cellin 0 {inputs:.6f}",
             "xbias nbias vref vdd 0 bias_ref",
             "vstep vref_in vref dc 0 ac 1",
             "xamp vrep vref_in pgate nbias vdd 0 replica_amp",
             "xrep vrep pgate ntail vdd 0 replica_cell",
             "cwpgate pgate 0 5f", "cwvref vref 0 2f", "cwvrep vrep 0 2f"]
    lines += [f"xload{k} cellin cellin loadp{k} loadn{k} pgate ntail vdd 0 delay_cell" for k in range(4)]
    lines += ["efollow psense 0 pgate 0 1",
              "xsense vsense psense ntail vdd 0 replica_cell",
              ".control", "set num_threads=1", "op",
              "let swing_now = v(vdd) - v(vsense)", "let pgate_now = v(pgate)",
              "echo swingrow $&swing_now $&pgate_now"]
    start, stop, points = SWING_AC
    lines += [f"ac dec {points} {start:g} {stop:g}", "let response = mag(v(vsense))",
              "print response > swing_ac.txt", "destroy all"]
    names = [f"swing_noise_{spot:.0e}".replace("+", "") for spot in spots]
    for spot, name in zip(spots, names):
        (folder / f"{name}.txt").unlink(missing_ok=True)
        lines += [f"noise v(vsense) vstep dec 1 {spot:g} {spot:g} 1", "setplot noise1",
                  f"print all > {folder / name}.txt", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    (folder / "swing_ac.txt").unlink(missing_ok=True)
    swing, pgate = rows(run_deck(folder, "swing_noise", "\n".join(lines) + "\n"), "swingrow", 2)[0]
    if not 0 < swing < vdd:
        raise MeasureError(f"the set swing of {swing:.3f} V does not fit in the supply")

    try:
        table = np.array([[float(line.split()[1]), float(line.split()[-1])]
                          for line in (folder / "swing_ac.txt").read_text().splitlines()
                          if line.strip()[:1].isdigit()])
    except (ValueError, IndexError):
        table = np.zeros(0)
    if table.ndim != 2 or len(table) < 3:
        raise MeasureError("the swing loop's ac response is unreadable")
    bandwidth = loop_bandwidth(table[:, 0], table[:, 1])

    result = grouped_noise(folder, spots, names, [group for group, _ in SWING_GROUPS], swing_group, swing,
                           "swing noise summary", "a part of the swing loop gave no noise")
    return {"groups": result, "swing_v": float(swing), "pgate_v": float(pgate), "bandwidth_hz": bandwidth}


SWING_SHIFT_CURRENT = 80e-9       # into vref, about 10 mV through the reference's 120 kOhm
SWING_RUN = 80e-9                 # the replica loop settles within a few ns
SWING_WINDOW = 40e-9
SWING_STEPS = 50                  # a cycle, for frequency


def swing_sensitivity(header, netlist, folder, vdd, band, fine, period, current=SWING_SHIFT_CURRENT):
    """d ln f / d ln (VDD - vref) of the DCO at a code, in the ISF runs' deck,
    from two runs with a small DC current into vref and out of it.

    vref itself is saved, so the shift need not be known in advance, and no
    netlist is changed."""
    folder = Path(folder)
    netlists = decks.Netlists(folder, header, [netlist], None)

    def reading(sign, name):
        deck = dco_deck(netlists, vdd, band, fine, fine, SWING_RUN, SWING_RUN, f"{name}.txt", buffers=False,
                        start=SWING_RUN - SWING_WINDOW, max_step=period / SWING_STEPS,
                        saved=("outp", "outn", "xdco.vref"))
        anchor = "\n.options method=trap"
        if deck.count(anchor) != 1:
            raise MeasureError("the DCO deck has no single options line to place the vref shift before")
        deck = deck.replace(anchor, f"\nishift 0 xdco.vref dc {sign * current:.6g}" + anchor)
        path = folder / f"{name}.cir"
        path.write_text(deck)
        try:
            decks.run_ngspice(path, folder / f"{name}.log")
        except decks.DeckError as error:
            raise BlockError(str(error)) from None
        data = measure.load_wrdata(folder / f"{name}.txt", ["outp", "outn", "vref"])
        t, outp = data["outp"]
        rises = measure.crossings(t, outp - data["outn"][1], 0.0, "rise")
        if len(rises) < 10:
            raise MeasureError(f"{name} gave {len(rises)} crossings")
        return (len(rises) - 1) / (rises[-1] - rises[0]), vdd - float(np.mean(data["vref"][1]))

    (f_up, v_up), (f_down, v_down) = decks.concurrently(lambda: reading(1, "swing_up"),
                                                        lambda: reading(-1, "swing_down"))
    return {"sensitivity": log_slope(f_down, f_up, v_down, v_up, vdd),
            "swings_v": [v_down, v_up], "frequencies_hz": [f_down, f_up]}


def log_slope(f_down, f_up, v_down, v_up, vdd):
    """d ln f / d ln V between two runs."""
    values = np.array([f_down, f_up, v_down, v_up], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or max(v_down, v_up) >= vdd:
        raise MeasureError("frequencies and swings must be positive, and the swings below the supply")
    if abs(v_up / v_down - 1) < 1e-3:
        raise MeasureError(f"the vref shift moved the swing only from {v_down:.4f} to {v_up:.4f} V")
    return float(math.log(f_up / f_down) / math.log(v_up / v_down))


# FREQUENCY STEP OF THE DCO

def phase_ramp(t, delay, lag, step):
    """Cycles gained after a frequency step through a delay and a first-order lag."""
    u = np.clip(np.asarray(t, dtype=float) - delay, 0.0, None)
    return step * (u - lag * (1 - np.exp(-u / lag)))


def fit_phase_step(t, cycles, span):
    """Delay, lag and settled size of a frequency step from the cycles that the
    stepped ring gains on an unstepped one, t from the code source's edge."""
    t = np.asarray(t, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if t.ndim != 1 or t.shape != cycles.shape or len(t) < 20:
        raise MeasureError("a phase step needs twenty crossings or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(cycles))):
        raise MeasureError("phase step times or values are not finite")
    after = (t >= 0) & (t <= span)
    if after.sum() < 20 or t[after][-1] < 0.8 * span:
        raise MeasureError("too few crossings after the code step")
    late = t >= 0.6 * span
    rate = float(np.polyfit(t[late], cycles[late], 1)[0])
    if rate == 0:
        raise MeasureError("the code step moves no frequency")
    bounds = ([0.0, 1e-11, -abs(rate) * 10], [span / 2, span / 3, abs(rate) * 10])
    start = (0.0, 2e-9, rate)
    try:
        values, _ = curve_fit(phase_ramp, t[after], cycles[after], p0=start, bounds=bounds, maxfev=20000)
    except (RuntimeError, ValueError):
        raise MeasureError("the phase step does not fit a delayed lag") from None
    delay, lag, step = (float(value) for value in values)
    residual = cycles[after] - phase_ramp(t[after], delay, lag, step)
    error = float(np.sqrt(np.mean(residual ** 2)) / (abs(step) * span))
    if error > 0.05:
        raise MeasureError(f"phase step fit leaves {error:.3f} of its ramp")
    return {"delay_s": delay, "lag_s": lag, "step_hz": step, "fit_rms": error}


def dco_frequency_step(header, netlist, folder, vdd, band, before, after, settle=DCO_STEP_AT,
                       max_step=decks.MAX_STEP):
    """Delay, fast lag and size of the DCO's frequency step for a fine-code
    step at settle, from a stepped run against an unstepped one from the same
    operating point."""
    folder = Path(folder)
    netlists = decks.Netlists(folder, header, [netlist])
    run_time = settle + DCO_STEP_SPAN

    def rises(name, target):
        stem = f"dco_{name}_{before}_{after}"
        deck = folder / f"{stem}.cir"
        deck.write_text(dco_deck(netlists, vdd, band, before, target, settle, run_time, f"{stem}.txt",
                                 buffers=False, start=settle - DCO_STEP_LEAD, max_step=max_step))
        decks.run_ngspice(deck, folder / f"{stem}.log")
        data = measure.load_wrdata(folder / f"{stem}.txt", ["outp", "outn"])
        t, outp = data["outp"]
        return measure.crossings(t, outp - data["outn"][1], 0.0, "rise")

    reference, stepped = decks.concurrently(lambda: rises("unstepped", before), lambda: rises("stepped", after))
    count = min(len(reference), len(stepped))
    if count < 40:
        raise MeasureError("the DCO step runs gave too few crossings")
    reference, stepped = reference[:count], stepped[:count]
    period = float(np.mean(np.diff(reference)))
    if np.any(np.abs(stepped - reference) > period / 2):
        raise MeasureError("stepped and unstepped crossings do not pair")
    cycles = (reference - stepped) / period
    fit = fit_phase_step(stepped - settle, cycles, DCO_STEP_SPAN)
    fit["frequency_hz"] = 1 / period
    return fit
