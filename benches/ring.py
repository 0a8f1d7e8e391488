#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
from measure import MeasureError, crossings, differential_peaks, load_wrdata  # noqa: E402
from osc import swing_error_pct  # noqa: E402

TARGETS_MHZ = (400.0, 800.0)
TOLERANCE = 0.02                  # of the target frequency, which moves the swing by under 0.1%
MAX_RUNS = 8
MIRROR_UNITS = 10                 # a ring cell's tail, so the mirror is 1:1

# The first run's frequency is known only roughly, so it measures the
# frequency alone, in a window that holds a ring up to START_SLOWER times
# slower than guessed. The second aims at the farther target as if the
# frequency rose in proportion to the current. It rises more slowly, so that
# window reaches SECOND_SLOWER below the aim. Every later run aims at a
# target still missed, on a power law through the points nearest it.
START_CURRENT = 200e-6
START_GUESS_MHZ = 400.0
START_SLOWER = 2.0
SECOND_SLOWER = 1.5

STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 2
MEASURE_CYCLES = 5
FREQUENCY_CYCLES = 2              # the least that gives a frequency alone
GUESS_MARGIN = 1.1
EXTRA_CYCLES = 1.5                # past the last measured crossing
STEP_DONE = "ring step done"

# The output buffers' self-bias drifts for hundreds of nanoseconds after the
# operating point, so their input stands here as a capacitor, the 25.5 fF that
# an out_buffer with an inverter load shows from 400 to 800 MHz at tt (AC).
BUFFER_INPUT = 25e-15


# FIGURES

def settled_cycles(t, outp, outn, settle=SETTLE_CYCLES, cycles=MEASURE_CYCLES):
    """(frequency in Hz, differential swing) over cycles complete cycles of
    outp - outn after the first settle, the swing being the largest peak."""
    t = np.asarray(t, dtype=float)
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    rises = crossings(t, outp - outn, 0.0, "rise")
    if len(rises) < settle + cycles + 1:
        raise MeasureError(f"{len(rises)} rising crossings of outp - outn, need {settle + cycles + 1}")
    first, last = rises[settle], rises[settle + cycles]

    # The samples either side of both crossings, so that each measured cycle is complete
    start = max(int(np.searchsorted(t, first)) - 1, 0)
    stop = int(np.searchsorted(t, last)) + 1
    peaks = differential_peaks(t[start:stop], outp[start:stop], outn[start:stop])
    if len(peaks) != cycles:
        raise MeasureError(f"{len(peaks)} complete cycles between the measured crossings, expected {cycles}")
    return cycles / (last - first), float(peaks.max())


def measure_run(path, step):
    """(frequency in MHz, differential swing, set value VDD - Vref) of one
    transient at a largest time step of step. The swing is None where the run
    holds too few cycles or too few steps a cycle to measure it."""
    data = load_wrdata(path, ["outp", "outn", "vref", "vdd"])
    t, outp = data["outp"]
    outn = data["outn"][1]
    name = Path(path).name
    if np.ptp(outp - outn) < 0.05:
        raise MeasureError(f"{name}: the ring does not oscillate")
    set_value = float(np.mean(data["vdd"][1] - data["vref"][1]))
    if not set_value > 0:
        raise MeasureError(f"{name}: Vref is not below VDD")
    rises = len(crossings(t, outp - outn, 0.0, "rise"))
    cycles = min(rises - SETTLE_CYCLES - 1, MEASURE_CYCLES)
    if cycles < FREQUENCY_CYCLES:
        raise MeasureError(f"{name}: {rises} rising crossings of outp - outn, too few for a frequency")
    f, swing = settled_cycles(t, outp, outn, cycles=cycles)
    if cycles < MEASURE_CYCLES or not step > 0 or 1 / (f * step) < STEPS_PER_CYCLE / GUESS_MARGIN:
        swing = None
    return f / 1e6, swing, set_value


# SEARCH

def next_current(points, target):
    """Tail current expected to give target MHz, from (current, MHz) points.

    A power law runs through the points nearest the target on either side, or
    through the two nearest where all lie on one side."""
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("search points are not numbers") from None
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise MeasureError("the search needs two (current, frequency) points at least")
    if not np.all(np.isfinite(points)) or np.any(points <= 0) or not target > 0:
        raise MeasureError("a search point or the target is missing or not positive")
    distance = np.log(points[:, 1] / target)
    below, above = np.flatnonzero(distance < 0), np.flatnonzero(distance >= 0)
    if len(below) and len(above):
        pair = [below[np.argmax(distance[below])], above[np.argmin(distance[above])]]
    else:
        pair = list(np.argsort(np.abs(distance))[:2])
    (i0, f0), (i1, f1) = points[pair]
    if i0 == i1 or f0 == f1:
        raise MeasureError("two search points share a current or a frequency")
    exponent = math.log(f1 / f0) / math.log(i1 / i0)
    if not 0.2 < exponent < 5:
        raise MeasureError(f"frequency does not rise with the tail current (exponent {exponent:.3g})")
    return float(i0 * (target / f0) ** (1 / exponent))


def accepted(points, target, tolerance=TOLERANCE):
    """Index of the point with a measured swing nearest target on a log scale,
    if it lies within tolerance, else None. A point is (current, MHz, swing or None)."""
    best = None
    for index, (_, f, swing) in enumerate(points):
        if swing is None:
            continue
        if not (math.isfinite(f) and f > 0):
            raise MeasureError("a measured frequency is missing or not positive")
        distance = abs(math.log(f / target))
        if best is None or distance < best[0]:
            best = (distance, index)
    if best is None or best[0] > math.log(1 + tolerance):
        return None
    return best[1]


def plan(points):
    """(tail current, guessed MHz, slower, faster, cycles) of the next run, or
    None once every target has a measured swing. A point is (current, MHz,
    swing or None)."""
    if not points:
        return START_CURRENT, START_GUESS_MHZ, START_SLOWER, 1.0, FREQUENCY_CYCLES
    if len(points) == 1:
        current, f, _ = points[0]
        if not (current > 0 and f > 0):
            raise MeasureError("the first run gave no usable point")
        target = max(TARGETS_MHZ, key=lambda value: abs(math.log(value / f)))
        return current * target / f, target, SECOND_SLOWER, GUESS_MARGIN, MEASURE_CYCLES
    for target in TARGETS_MHZ:
        if accepted(points, target) is None:
            current = next_current([point[:2] for point in points], target)
            return current, target, GUESS_MARGIN, GUESS_MARGIN, MEASURE_CYCLES
    return None


# DECKS

def window(guess_mhz, slower, faster, cycles=MEASURE_CYCLES):
    """(step, stop) in seconds for a ring between slower times slower and
    faster times faster than guess_mhz, with cycles measured after settling."""
    if not (math.isfinite(guess_mhz) and guess_mhz > 0 and slower >= 1 and faster >= 1):
        raise MeasureError("a frequency guess must be positive, and its margins at least 1")
    step = 1 / (guess_mhz * 1e6 * faster * STEPS_PER_CYCLE)
    return step, (SETTLE_CYCLES + cycles + EXTRA_CYCLES) * slower / (guess_mhz * 1e6)


def leaf_includes(netlist, root):
    """Leaves that the bench needs and the netlist lacks: the tail unit of the
    mirror and the bias block, which a drawn core does not carry."""
    text = Path(netlist).read_text().lower()
    return [root / f"analog/{name}.sp" for name in ("tail_unit", "bias_ref")
            if f".subckt {name} " not in text]


def deck(vdd, current, root):
    """The ring core on its tail mirror and bias block, with the mirror fed current."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = ["* ring core", f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    lines += [f".include {path}" for path in leaf_includes(netlist, root)]
    return "\n".join(lines + [
        "",
        f"vdd vdd 0 dc {vdd:.6f}",
        "xbias nbias vref vdd 0 bias_ref",
        "",
        "* Tail mirror",
        f"itail vdd ntail dc {current:.6e}",
        *(f"xmirror{k} ntail ntail 0 tail_unit" for k in range(MIRROR_UNITS)),
        "",
        "xcore outp outn ntail vref nbias vdd 0 ring_core",
        f"cbufp outp 0 {BUFFER_INPUT:g}",
        f"cbufn outn 0 {BUFFER_INPUT:g}",
        "",
        "* The ring has a balanced DC point, so it starts off balance. The replica",
        "* loop starts from its own operating point, which is where it settles.",
        f".ic v(outp)={vdd:.4f} v(outn)={vdd - 0.4:.4f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]) + "\n"


def run_commands(data, current, step, stop):
    return [f"alter itail dc = {current:.6e}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata {data} v(outp) v(outn) v(vref) v(vdd)", "destroy all", f"echo {STEP_DONE}"]


def failed(text):
    """True where ngspice reports an error or a stopped analysis. The operating
    point it prints names every node, so only whole words count."""
    return re.search(r"\berror\b|timestep too small|simulation interrupted|aborted", text.lower()) is not None


def send(process, log, commands):
    """Send commands to an ngspice in pipe mode and wait for the closing echo."""
    process.stdin.write("\n".join(commands) + "\n")
    process.stdin.flush()
    lines = []
    while True:
        line = process.stdout.readline()
        if not line:
            raise MeasureError("ngspice ended in the middle of a run")
        log.write(line)
        # The command echo also holds the marker, so only a bare line closes the run
        if line.strip() == STEP_DONE:
            break
        lines.append(line)
    if failed("".join(lines)):
        raise MeasureError("ngspice failed on a run, see ring.log")


def search(workdir, vdd, root):
    """Every run's (current, MHz, swing or None) and set value.

    ngspice runs in pipe mode, so that one process and one expansion of the kit
    serve every run while each current follows from the frequencies before it."""
    points, set_values = [], []
    deck_file = workdir / "ring.sp"
    deck_file.write_text(deck(vdd, START_CURRENT, root))
    with open(workdir / "ring.log", "w") as log, cores.core():
        process = subprocess.Popen(["ngspice", "-p", deck_file.name], stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=workdir)
        try:
            while (step_plan := plan(points)) is not None:
                if len(points) == MAX_RUNS:
                    raise MeasureError(f"no swing within {TOLERANCE:.0%} of every target after {MAX_RUNS} runs")
                current, guess, slower, faster, cycles = step_plan
                step, stop = window(guess, slower, faster, cycles)
                data = workdir / f"run{len(points)}.txt"
                data.unlink(missing_ok=True)
                send(process, log, run_commands(data.name, current, step, stop))
                f, swing, set_value = measure_run(data, step)
                points.append((current, f, swing))
                set_values.append(set_value)
                swing_text = "no swing" if swing is None else f"swing {swing:.4f} V"
                print(f"{data.stem}: {current * 1e6:.2f} uA, {f:.1f} MHz, {swing_text} against {set_value:.4f} V",
                      file=sys.stderr)
        finally:
            process.stdin.close()
            log.write(process.stdout.read())
            process.wait()
    if process.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck_file.name}")
    return points, set_values


# BENCH

def run(workdir, vdd, root):
    points, set_values = search(workdir, vdd, root)
    swings, sets = [], []
    for target in TARGETS_MHZ:
        index = accepted(points, target)
        current, f, swing = points[index]
        swings.append(swing)
        sets.append(set_values[index])
        print(f"{target:.0f} MHz: {current * 1e6:.2f} uA a cell gives {f:.1f} MHz, "
              f"swing {swing:.4f} V against {set_values[index]:.4f} V", file=sys.stderr)
    return {"swing_error_pct": swing_error_pct(swings, sets)}


def main():
    began = time.monotonic()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"{name} is not set", file=sys.stderr)
            return 2
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        vdd = float("nan")
    if not math.isfinite(vdd) or vdd <= 0:
        print("SIGNOFF_VDD is not a supply voltage", file=sys.stderr)
        return 2
    try:
        figures = run(workdir, vdd, Path(__file__).resolve().parent.parent)
    except (MeasureError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ring bench wall time {time.monotonic() - began:.1f} s, "
          f"ngspice user and system time {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
