#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
import levels  # noqa: E402
from measure import (MeasureError, average_power, crossings, duty_cycles, frequency, load_wrdata,
                     pulse_widths)

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9

# CODE PLAN
# One band step is worth 255 / 1.35 fine steps, because the fine DAC spans 1.35 band steps.
FINE_PER_BAND = 255 / 1.35
TARGETS_MHZ = (800.0, 400.0)
FREQUENCY_TOLERANCE = 0.05
GATE_GAIN_LIMITS = (3.0, 20.0)

# The search opens on the plan's two middle codes and takes the next plan code outward while
# a target lies more than the reach beyond the measured frequencies. A pick and a gate start
# use only the points around their target, so a code further out would change neither.
SEARCH_CODES = ((0, 32), (2, 128), (6, 128), (12, 128))
FIRST_CODES = SEARCH_CODES[1:3]
SEARCH_REACH = 0.02
# Past the plan's end a code is placed on the geometric ratio of the two nearest points. It
# aims 10% beyond the target, because the ratio of a band step falls toward the top codes.
PLACED_MARGIN = 0.10
TOP_CODE = 15 * FINE_PER_BAND + 255

# TIMING, ns
# Each tile run holds ref_lost high for its first 2 ns. The operating point leaves the
# reference side of the switch enabled, and the pulse clears it, so the DCO reaches tile_clk
# within a few of its own cycles. The reference falls at 15.2 ns and every 20 ns after, and
# each select change is placed just before a falling edge so that no handover waits a whole
# reference period longer.
SEARCH_START = 5.0
SEARCH_STOP = 18.5
LOST_RELEASE = 2.0
SETTLE = 15.0
DUTY_STOP = 42.0
# The 800 MHz duty is flat within a few cycles of the start, so its window opens at 10 ns
# and a sample's 800 MHz run can stop at 26 ns. A sample with a poor 400 MHz gate start
# still drifts by 2% at 10 ns, so that window keeps 15 ns.
HIGH_START = 10.0
HIGH_STOP = 25.5
TO_REF = 30.5
BAND_CHANGE = 56.0
TO_DCO = 93.0
TO_REF_AGAIN = 126.0
REF_STOP = 165.0
REF_LOST = 180.0
STOP = 210.0
STARTUP = [(0, 1), (LOST_RELEASE, 0)]
CYCLES_HIGH = 10
CYCLES_LOW = 9
RESUME_CYCLES = 8


# FIGURES

def window(t, v, start, stop):
    """Samples of v from start to stop, with the end points interpolated in."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    inside = (t > start) & (t < stop)
    return (np.concatenate([[start], t[inside], [stop]]),
            np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]]))


def duty_in_window(t, v, level, start, stop, cycles):
    """Duty of every complete cycle in the window. At least cycles of them must be there."""
    wt, wv = window(t, v, start, stop)
    duty = duty_cycles(wt, wv, level)
    if len(duty) < cycles:
        raise MeasureError(f"{len(duty)} complete cycles between {start:.4g} and {stop:.4g} s, "
                           f"expected {cycles}")
    return duty


def duty_extremes(*duties):
    """Lowest and highest single-cycle duty over all given windows, in percent."""
    if not duties or any(len(d) == 0 for d in duties):
        raise MeasureError("a duty window holds no cycle")
    joined = np.concatenate([np.asarray(d, dtype=float) for d in duties])
    if np.any(joined <= 0) or np.any(joined >= 1):
        raise MeasureError("duty outside 0 to 1")
    return 100 * float(joined.min()), 100 * float(joined.max())


def shortest_pulse(t, v, level, start, stop):
    """Shortest complete high or low pulse in the window."""
    wt, wv = window(t, v, start, stop)
    high, low = pulse_widths(wt, wv, level)
    widths = np.concatenate([high, low])
    if len(widths) == 0:
        raise MeasureError(f"no complete pulse between {start:.4g} and {stop:.4g} s")
    return float(widths.min())


def rising_edges_after(t, v, level, start):
    """Count of rising edges after start."""
    return int(np.count_nonzero(crossings(t, v, level, "rise") > start))


def cycle_mean(t, v, edges):
    """Time average of v from the first to the last of edges."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges for a cycle mean")
    wt, wv = window(t, v, edges[0], edges[-1])
    return float(np.sum(np.diff(wt) * (wv[1:] + wv[:-1]) / 2) / (wt[-1] - wt[0]))


def gate_start(t, ring, gate, first, edges):
    """Start voltage of a buffer gate that puts its oscillating mean on its settled value.

    The operating point charges the coupling capacitor to the balanced ring level, but
    the oscillating ring has another mean, so the gate would start shifted by the
    difference and take several high-pass time constants to recover. The settled gate
    mean is where the mean of the first inverter's output equals it, found by one
    Newton step from the two halves of the search window.
    """
    if len(edges) < 5:
        raise MeasureError("too few cycles to estimate the gate bias")
    middle = len(edges) // 2
    halves = (edges[:middle + 1], edges[middle:])
    g1, g2 = (cycle_mean(t, gate, half) for half in halves)
    f1, f2 = (cycle_mean(t, first, half) for half in halves)
    gain = -(f2 - f1) / (g2 - g1) if g2 != g1 else GATE_GAIN_LIMITS[1]
    gain = float(np.clip(gain, *GATE_GAIN_LIMITS))
    settled = g2 + (f2 - g2) / (1 + gain)
    shift = cycle_mean(t, ring, edges) - ring[0]
    return float(settled - shift)


def pick_codes(points, target_hz):
    """Band and fine code for target_hz from (band, fine, frequency) search points.

    The frequency is interpolated, piecewise linear, in band * FINE_PER_BAND + fine,
    because the tail current is linear in both codes. The band is the highest that
    reaches the target with the fine code at or above 32. A target beyond the last
    point is extrapolated from the nearest segment, and one outside the codes gets
    the nearest end code, which the frequency check after the run then rejects.
    """
    if len(points) < 2:
        raise MeasureError("at least two search points are needed")
    codes = np.array([band * FINE_PER_BAND + fine for band, fine, _ in points], dtype=float)
    hertz = np.array([frequency for _, _, frequency in points], dtype=float)
    if not (np.all(np.isfinite(hertz)) and np.all(hertz > 0)):
        raise MeasureError("search frequencies are not usable")
    order = np.argsort(codes)
    codes, hertz = codes[order], hertz[order]
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasureError("frequency does not rise with the code")
    segment = int(np.clip(np.searchsorted(hertz, target_hz) - 1, 0, len(codes) - 2))
    slope = (hertz[segment + 1] - hertz[segment]) / (codes[segment + 1] - codes[segment])
    code = codes[segment] + (target_hz - hertz[segment]) / slope
    return split_code(code)


def gate_for(starts, target_hz):
    """Gate starts [p, n] for target_hz from (frequency, [p, n]) pairs in any order.

    They are interpolated in frequency and held at the end values beyond the pairs. A slow
    search code can hold too few cycles for a gate start, so it has no pair.
    """
    if not starts:
        raise MeasureError("no search code gave enough cycles for the buffer gate start")
    ordered = sorted(starts, key=lambda start: start[0])
    try:
        hertz = np.array([frequency for frequency, _ in ordered], dtype=float)
        gates = np.array([start for _, start in ordered], dtype=float)
    except ValueError as error:
        raise MeasureError("a buffer gate start is not usable") from error
    if gates.shape != (len(ordered), 2) or not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(gates))):
        raise MeasureError("a buffer gate start is not usable")
    if np.any(np.diff(hertz) <= 0):
        raise MeasureError("two gate starts share a frequency")
    return [float(np.interp(target_hz, hertz, gates[:, side])) for side in (0, 1)]


def split_code(code):
    """Band and fine code for a position in band * FINE_PER_BAND + fine, fine at or above 32."""
    code = float(np.clip(code, 0, TOP_CODE))
    band = int(np.clip(math.floor((code - 32) / FINE_PER_BAND), 0, 15))
    fine = int(np.clip(round(code - band * FINE_PER_BAND), 0, 255))
    return band, fine


def code_position(band, fine):
    return band * FINE_PER_BAND + fine


def placed_code(points, target_hz):
    """Code at which the frequency reaches target_hz on the geometric ratio of two points."""
    (band1, fine1, hertz1), (band2, fine2, hertz2) = points
    code1, code2 = code_position(band1, fine1), code_position(band2, fine2)
    values = np.array([hertz1, hertz2, target_hz], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)) or code1 == code2:
        raise MeasureError("the points for a placed code are not usable")
    if (hertz2 - hertz1) * (code2 - code1) <= 0:
        raise MeasureError("frequency does not rise with the code")
    per_code = math.log(hertz2 / hertz1) / (code2 - code1)
    return split_code(code1 + math.log(target_hz / hertz1) / per_code)


def next_search_code(points, tried):
    """Next search code after the codes in tried, or None once both targets are in reach.

    points holds (band, fine, frequency) of the tried codes that gave one. A tried code
    without a point ran too slow for a frequency, so nothing below it is tried.
    """
    tried = [tuple(code) for code in tried]
    if len(set(tried)) != len(tried):
        raise MeasureError("a search code ran twice")
    for first in FIRST_CODES:
        if first not in tried:
            return first

    measured = {}
    for point in points:
        if len(point) != 3:
            raise MeasureError(f"search point {point} is not band, fine and frequency")
        band, fine, hertz = point
        if (band, fine) not in tried or (band, fine) in measured:
            raise MeasureError(f"search point {band} {fine} is not one of the tried codes")
        if not (math.isfinite(hertz) and hertz > 0):
            raise MeasureError(f"search code {band} {fine} has no usable frequency")
        measured[(band, fine)] = hertz
    ordered = sorted(measured, key=lambda code: code_position(*code))
    hertz = [measured[code] for code in ordered]
    if any(later <= earlier for earlier, later in zip(hertz, hertz[1:])):
        raise MeasureError("frequency does not rise with the code")

    low, high = min(TARGETS_MHZ) * 1e6, max(TARGETS_MHZ) * 1e6
    positions = [code_position(*code) for code in tried]
    sides = []
    if not measured:
        sides.append(1)
    else:
        if code_position(*ordered[0]) == min(positions) and hertz[0] * (1 - SEARCH_REACH) > low:
            sides.append(-1)
        if hertz[-1] * (1 + SEARCH_REACH) < high:
            sides.append(1)

    # Beyond means past every tried code on that side, and past the plan for a placed code
    for side in sides:
        edge = min(positions) if side < 0 else max(positions)
        beyond = sorted((code for code in SEARCH_CODES if side * (code_position(*code) - edge) > 0),
                        key=lambda code: side * code_position(*code))
        if beyond:
            return beyond[0]
        plan_end = max(side * code_position(*code) for code in SEARCH_CODES)
        if any(side * position > plan_end for position in positions) or len(ordered) < 2:
            continue
        pair = ordered[:2] if side < 0 else ordered[-2:]
        target = low * (1 - PLACED_MARGIN) if side < 0 else high * (1 + PLACED_MARGIN)
        code = placed_code([(*code, measured[code]) for code in pair], target)
        if side * (code_position(*code) - edge) > 0:
            return code
    return None


# DECKS

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("buffer bench: missing environment " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


CODE_NAMES = [f"b{k}" for k in (3, 2, 1, 0)] + [f"f{k}" for k in range(7, -1, -1)]
SEARCH_VECTORS = ["v(ck_main)", "v(outp)", "v(outn)", "v(xbufp.gate)", "v(xbufn.gate)", "v(xbufp.first)",
                  "v(xbufn.first)"]
TILE_VECTORS = ["v(tile_clk)", "i(vbuffer)", "i(vswitch)"]
GATE_PARAMETERS = ("gate_start_p", "gate_start_n")
STEP_DONE = "search step done"

# One run of the whole circuit: its data file, its stop time in ns, the start of each buffer
# gate, and the PWL points of every source by name
Run = namedtuple("Run", "data stop gates sources")


def code_points(steps, vdd):
    """PWL points of each code bit, by bit name.

    steps lists (time_ns, band, fine); the first entry holds from time zero.
    """
    points = {name: [] for name in CODE_NAMES}
    previous = {}
    for number, (time, band, fine) in enumerate(steps):
        for name, bit in zip(CODE_NAMES, bits(band, 4) + bits(fine, 8)):
            level = bit * vdd
            if number == 0:
                points[name] += ["0", f"{level}"]
            else:
                points[name] += [f"{time}n", f"{previous[name]}", f"{time + 0.1}n", f"{level}"]
            previous[name] = level
    return points


def deck(env, vdd, codes, control, switch=None, saved=()):
    cells = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    have = levels.defined([env["SIGNOFF_NETLIST"]])
    lines = [
        "buffer bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {cells}",
        f".include {env['SIGNOFF_NETLIST']}",
        *(f".include {path}" for path in levels.files(["dco"], have)),
        ".options method=trap klu",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* CODES",
        *codes,
        "",
        "* OSCILLATOR AND BUFFERS",
        f"xdco {' '.join(CODE_NAMES)} outp outn vdd vss dco",
        "vbuffer vdd_buffer 0 {vdd}",
        "xbufp outp ck_main vdd_buffer vss out_buffer",
        "xbufn outn ck_tile vdd_buffer vss out_buffer",
        # A short current pulse into one ring node starts the ring from its balanced operating point.
        f"ikick {levels.ring_node('s1p', have)} vss pulse(0 100u 0.1n 50p 50p 0.2n 1)",
        "",
        "* DIVIDER AND TDC INPUTS",
        "xdivin ck_main vss vss vdd vdd div_in sky130_fd_sc_hd__inv_1",
        "xtdcp ck_main vss vss vdd vdd tdc_p sky130_fd_sc_hd__inv_1",
        "xtdcn ck_tile vss vss vdd vdd tdc_n sky130_fd_sc_hd__inv_1",
        "cwmain ck_main vss 5f",
        "cwtile ck_tile vss 5f",
    ]
    if switch:
        lines += switch
    if saved:
        lines += ["", ".save " + " ".join(saved)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_part(sources):
    return [
        "",
        "* REFERENCE, SELECT AND REFERENCE LOSS",
        pwl_line("vref", "ref_s", sources["vref"]),
        "xrefbuf ref_s vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        pwl_line("vsel", "sel_s", sources["vsel"]),
        "xselbuf sel_s vss vss vdd vdd sel sky130_fd_sc_hd__buf_2",
        pwl_line("vlost", "lost_s", sources["vlost"]),
        "xlostbuf lost_s vss vss vdd vdd ref_lost sky130_fd_sc_hd__buf_2",
        "",
        "* SWITCH AND TILE LOAD",
        "vswitch vdd_switch 0 {vdd}",
        "xswitch ck_tile ref sel ref_lost tile_clk vdd_switch vss clock_switch",
        "xtile tile_clk vss vss vdd vdd tile_tree sky130_fd_sc_hd__clkbuf_16",
        "ctilewire tile_clk vss 200f",
        "ctree tile_tree vss 50f",
    ]


def search_deck(env, vdd, code):
    # The oscillator and buffers come first in both decks, so they draw the same mismatch
    codes = []
    for name, bit in zip(CODE_NAMES, bits(code[0], 4) + bits(code[1], 8)):
        codes.append(f"v{name} {name}_s 0 dc {bit * vdd}")
        codes.append(f"xd{name} {name}_s vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return deck(env, vdd, codes, [], saved=SEARCH_VECTORS)


def search_step(data, number, code, vdd):
    """Commands that run one search code, the first code being the deck's own."""
    commands = []
    if number:
        commands += [f"alter v{name} dc = {bit * vdd}"
                     for name, bit in zip(CODE_NAMES, bits(code[0], 4) + bits(code[1], 8))]
    commands += [f"tran 25p {SEARCH_STOP}n", f"wrdata {data}_{number}.txt {' '.join(SEARCH_VECTORS)}",
                 f"echo {STEP_DONE}"]
    return commands


def tile_inputs(vdd, code_steps, select, lost, ref_stop):
    """PWL points of every source of the whole circuit, by source name."""
    sources = {f"v{name}": points for name, points in code_points(code_steps, vdd).items()}
    sources["vref"] = reference_points(vdd, ref_stop)
    sources["vsel"] = step_points(select, vdd)
    sources["vlost"] = step_points(lost, vdd)
    return sources


def tile_deck(env, vdd, runs):
    """One deck for every run of the whole circuit, so that the kit is expanded once."""
    if not runs:
        raise MeasureError("no run of the whole circuit")
    names = set(runs[0].sources)
    for run in runs:
        if set(run.sources) != names or not all(run.sources.values()):
            raise MeasureError(f"run {run.data} does not drive every source of the circuit")
        if len(run.gates) != 2 or not all(math.isfinite(gate) for gate in run.gates):
            raise MeasureError(f"run {run.data} has no usable buffer gate start")
        if not run.stop > 0:
            raise MeasureError(f"run {run.data} has no stop time")

    first = runs[0]
    codes = []
    for name in CODE_NAMES:
        codes.append(pwl_line(f"v{name}", f"{name}_s", first.sources[f"v{name}"]))
        codes.append(f"xd{name} {name}_s vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    codes.append(".param " + " ".join(f"{name}={gate:.5f}" for name, gate in zip(GATE_PARAMETERS, first.gates)))
    codes.append(".ic " + " ".join(f"v(xbuf{side}.gate)={{{name}}}" for side, name in zip("pn", GATE_PARAMETERS)))

    # A new gate start reaches .ic only through reset, which also undoes every alter, so
    # each later run alters its sources after the reset
    control = []
    for number, run in enumerate(runs):
        if number:
            control += [f"alterparam {name}={gate:.5f}" for name, gate in zip(GATE_PARAMETERS, run.gates)]
            control.append("reset")
            control += [f"alter @{name}[pwl] = [ {' '.join(points)} ]" for name, points in run.sources.items()]
        control += [f"tran 25p {run.stop}n", f"wrdata {run.data} {' '.join(TILE_VECTORS)}"]
    return deck(env, vdd, codes, control, switch_part(first.sources), saved=TILE_VECTORS)


def pwl_line(name, node, points):
    return f"{name} {node} 0 pwl({' '.join(points)})"


def reference_points(vdd, ref_stop):
    # 50 MHz with 100 ps edges, left high after its last rising edge
    points = ["0", "0"]
    rise = 5.0
    while rise < ref_stop:
        points += [f"{rise}n", "0", f"{rise + 0.1}n", f"{vdd}", f"{rise + 10}n", f"{vdd}", f"{rise + 10.1}n", "0"]
        rise += 20
    points += [f"{rise}n", "0", f"{rise + 0.1}n", f"{vdd}"]
    return points


def step_points(changes, vdd):
    points = ["0", f"{changes[0][1] * vdd}"]
    for (time, level), (_, previous) in zip(changes[1:], changes[:-1]):
        points += [f"{time}n", f"{previous * vdd}", f"{time + 0.1}n", f"{level * vdd}"]
    return points


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle, cores.core():
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=folder)
    if result.returncode != 0 or failed(log.read_text()):
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")


def failed(text):
    return "rror" in text or "simulation interrupted" in text.lower()


def step(process, log, commands):
    """Send commands to an ngspice in pipe mode and wait for the step's closing echo."""
    process.stdin.write("\n".join(commands) + "\n")
    process.stdin.flush()
    lines = []
    while True:
        line = process.stdout.readline()
        if not line:
            raise MeasureError("ngspice ended in the middle of a search step")
        log.write(line)
        # The command echo also holds the marker, so only a bare line closes the step
        if line.strip() == STEP_DONE:
            break
        lines.append(line)
    if failed("".join(lines)):
        raise MeasureError("ngspice failed on a search step, see its log")


def search(env, folder, name, vdd):
    """Search points (band, fine, frequency) and gate starts (frequency, [p, n]).

    ngspice runs in pipe mode, so that one process and one expansion of the kit serve
    every code while each code follows from the frequencies before it.
    """
    data = folder / name
    level = vdd / 2
    points = []
    starts = []
    tried = []
    code = next_search_code(points, tried)
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(search_deck(env, vdd, code))
    # The pipe session holds its core from the first code to the last
    with open(folder / f"{name}.log", "w") as log, cores.core():
        process = subprocess.Popen(["ngspice", "-p", str(deck_file)], stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
        try:
            while code is not None:
                number = len(tried)
                step(process, log, search_step(data, number, code, vdd))
                tried.append(code)
                waves = load_wrdata(f"{data}_{number}.txt",
                                    ["ck_main", "outp", "outn", "gate_p", "gate_n", "first_p", "first_n"])
                t, v = waves["ck_main"]
                wt, wv = window(t, v, SEARCH_START * NS, (SEARCH_STOP - 0.5) * NS)
                try:
                    hertz = frequency(wt, wv, level)
                except MeasureError:
                    print(f"search code {code[0]} {code[1]} gave too few cycles", file=sys.stderr)
                else:
                    points.append((*code, hertz))
                    edges = crossings(wt, wv, level, "rise")
                    if len(edges) >= 5:
                        starts.append((hertz, [gate_start(t, waves["out" + side][1], waves["gate_" + side][1],
                                                          waves["first_" + side][1], edges) for side in "pn"]))
                code = next_search_code(points, tried)
        finally:
            process.stdin.close()
            log.write(process.stdout.read())
            process.wait()
    if process.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck_file.name}")

    points.sort(key=lambda point: code_position(point[0], point[1]))
    return points, starts


# BENCH

def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    level = vdd / 2

    points, starts = search(env, folder, "buffer_search", vdd)

    gates = {target: gate_for(starts, target * 1e6) for target in TARGETS_MHZ}
    high = pick_codes(points, TARGETS_MHZ[0] * 1e6)
    low = pick_codes(points, TARGETS_MHZ[1] * 1e6)
    found = ", ".join(f"{band} {fine} at {hertz / 1e6:.0f} MHz" for band, fine, hertz in points)
    print(f"search {found}, so codes {high[0]} {high[1]} and {low[0]} {low[1]}", file=sys.stderr)

    # Duty at 400 MHz from its own start, because a band change leaves the buffers
    # settling for longer than the hop can wait
    duty_data = folder / "buffer_duty.txt"
    runs = [Run(duty_data, DUTY_STOP + 0.5, gates[TARGETS_MHZ[1]],
                tile_inputs(vdd, [(0, *low)], [(0, 1)], STARTUP, DUTY_STOP + 20))]

    # A mismatch sample judges duty alone, because only the duty rows carry samples,
    # so it takes the 800 MHz duty from a short run in place of the 210 ns hop. That run
    # ends where its window closes.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    if sample:
        high_data = folder / "buffer_duty_high.txt"
        runs.append(Run(high_data, HIGH_STOP + 0.5, gates[TARGETS_MHZ[0]],
                        tile_inputs(vdd, [(0, *high)], [(0, 1)], STARTUP, DUTY_STOP + 20)))
    else:
        high_data = folder / "buffer_hop.txt"
        select = [(0, 1), (TO_REF, 0), (TO_DCO, 1), (TO_REF_AGAIN, 0)]
        runs.append(Run(high_data, STOP, gates[TARGETS_MHZ[0]],
                        tile_inputs(vdd, [(0, *high), (BAND_CHANGE, *low)], select, [*STARTUP, (REF_LOST, 1)],
                                    REF_STOP)))
    simulate(folder, "buffer_tile", tile_deck(env, vdd, runs))

    t, tile = load_wrdata(duty_data, ["tile_clk", "i_buffer", "i_switch"])["tile_clk"]
    windows = [(t, tile, SETTLE * NS, DUTY_STOP * NS, CYCLES_LOW, TARGETS_MHZ[1])]
    waves = load_wrdata(high_data, ["tile_clk", "i_buffer", "i_switch"])
    t, tile = waves["tile_clk"]
    windows.append((t, tile, HIGH_START * NS, HIGH_STOP * NS, CYCLES_HIGH, TARGETS_MHZ[0]))

    problems = []
    duties = []
    for wave_t, wave, start, stop, cycles, target in windows:
        wt, wv = window(wave_t, wave, start, stop)
        measured = frequency(wt, wv, level) / 1e6
        print(f"tile clock {measured:.0f} MHz for {target:.0f} MHz", file=sys.stderr)
        if abs(measured / target - 1) > FREQUENCY_TOLERANCE:
            problems.append(f"tile clock at {measured:.0f} MHz misses {target:.0f} MHz")
        duties.append(duty_in_window(wave_t, wave, level, start, stop, cycles))
    duty_min, duty_max = duty_extremes(*duties)

    print(f"duty_min_pct = {duty_min:.3f}")
    print(f"duty_max_pct = {duty_max:.3f}")
    if sample:
        if problems:
            raise MeasureError(". ".join(problems))
        return

    pulse = shortest_pulse(t, tile, level, SETTLE * NS, (STOP - 0.5) * NS)
    resumed = rising_edges_after(t, tile, level, REF_LOST * NS)

    for name in ("buffer", "switch"):
        current_t, current = waves["i_" + name]
        power = average_power(current_t, current, vdd, SETTLE * NS, TO_REF * NS, sign=-1) * 1e3
        print(f"{name} power at 800 MHz {power:.3f} mW", file=sys.stderr)

    print(f"min_pulse_ns = {pulse / NS:.4f}")
    if resumed < RESUME_CYCLES:
        problems.append(f"tile clock gave {resumed} rising edges after ref_lost, expected {RESUME_CYCLES}")
    # The figures are printed first so that a run at the wrong frequency still shows them
    if problems:
        raise MeasureError(". ".join(problems))


if __name__ == "__main__":
    began = time.monotonic()
    try:
        run()
    except MeasureError as error:
        print(f"buffer bench: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"buffer bench wall time {time.monotonic() - began:.0f} s", file=sys.stderr)
