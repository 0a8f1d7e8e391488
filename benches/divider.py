#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
from measure import MeasureError, crossings, load_wrdata, average_power  # noqa: E402

LEVEL = Path(__file__).resolve().parent.parent / "analog/divider.sp"

LOAD_DELAY_CK = 2       # n is sampled this many ck periods after the edge that raises div
SYNC_STAGES = 2         # align is sampled through this many flops before the first load
GUARD_CK = 0.3          # code changes this close to a sampling edge may go either way
SWEEP_START_HZ = 0.8e9
SWEEP_COARSE_HZ = 0.2e9  # coarse steps to the first failure, then one fine step above the last pass
SWEEP_FINE_HZ = 0.1e9
SWEEP_STOP_HZ = 3.0e9
LOW_HZ = 0.4e9
FUNCTION_HZ = 0.8e9
WAVES = ["ck", "div", "align", "idd"]


# PERIOD ARITHMETIC

def _increasing(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} must be a finite 1-D array")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} are not increasing")
    return edges


def clock_period(ck_rises, tolerance=0.2):
    """Median ck period. A missing or extra ck edge is an error."""
    ck_rises = _increasing(ck_rises, "ck edges")
    if len(ck_rises) < 3:
        raise MeasureError(f"{len(ck_rises)} ck edges, need at least 3")
    spacing = np.diff(ck_rises)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > tolerance * period):
        raise MeasureError("ck edges are not evenly spaced (missing or extra edge)")
    return period


def count_periods(ck_rises, div_rises):
    """ck rising edges in each div period, by the ck edge that launched each div edge.

    A div edge is launched by the last ck edge before it, so the count is the
    difference of launching indices. Every div edge must lie within the ck record.
    """
    period = clock_period(ck_rises)
    ck_rises = np.asarray(ck_rises, dtype=float)
    div_rises = _increasing(div_rises, "div edges")
    if len(div_rises) < 2:
        raise MeasureError(f"{len(div_rises)} div edges, need at least 2 for a period")
    if div_rises[0] <= ck_rises[0] or div_rises[-1] > ck_rises[-1] + period:
        raise MeasureError("div edges lie outside the ck record")
    launch = np.searchsorted(ck_rises, div_rises) - 1
    return np.diff(launch)


def launch_delays(ck_rises, div_rises):
    """Time from the launching ck edge to each div edge."""
    ck_rises = _increasing(ck_rises, "ck edges")
    div_rises = _increasing(div_rises, "div edges")
    launch = np.searchsorted(ck_rises, div_rises) - 1
    if np.any(launch < 0):
        raise MeasureError("a div edge comes before the first ck edge")
    return div_rises - ck_rises[launch]


def code_at(schedule, time):
    """Code in force at time; schedule is a list of (start time, code)."""
    code = None
    for start, value in schedule:
        if start <= time:
            code = value
    if code is None:
        raise MeasureError(f"no code in force at {time:.3e} s")
    return code


def expected_counts(div_rises, delays, ck_period, schedule):
    """Allowed counts for each div period as sets.

    The code is sampled on the ck edge LOAD_DELAY_CK periods after the one that
    raised div. A change within GUARD_CK periods of that edge allows either code.
    """
    allowed = []
    for rise, delay in zip(div_rises[:-1], delays[:-1]):
        sample = rise - delay + LOAD_DELAY_CK * ck_period
        early = code_at(schedule, sample - GUARD_CK * ck_period)
        late = code_at(schedule, sample + GUARD_CK * ck_period)
        allowed.append({early, late})
    return allowed


def count_errors(counts, allowed):
    if len(counts) != len(allowed):
        raise MeasureError("counts and expectations differ in length")
    return sum(1 for count, codes in zip(counts, allowed) if count not in codes)


def align_latency(ck_rises, align_fall, div_rises):
    """ck periods from the first ck edge after align falls to the edge that launches the
    first div rise after it."""
    ck_rises = _increasing(ck_rises, "ck edges")
    div_rises = _increasing(div_rises, "div edges")
    first = np.searchsorted(ck_rises, align_fall)
    later = div_rises[div_rises > align_fall]
    if first >= len(ck_rises) or len(later) == 0:
        raise MeasureError("no ck or div edge after align falls")
    launch = np.searchsorted(ck_rises, later[0]) - 1
    return int(launch - first)


def runt_count(t, v, vdd):
    """Complete pulses that do not cross the 20% and 80% levels exactly once each way.

    A pulse is the time between two mid-level crossings; a clean high pulse crosses
    80% twice and a clean low pulse crosses 20% twice.
    """
    def both(level):
        return np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))

    middle = both(0.5 * vdd)
    low, high = both(0.2 * vdd), both(0.8 * vdd)
    rising = set(crossings(t, v, 0.5 * vdd, "rise").tolist())
    runts = 0
    for start, stop in zip(middle[:-1], middle[1:]):
        levels = high if start in rising else low
        if np.count_nonzero((levels > start) & (levels < stop)) != 2:
            runts += 1
    return runts


def pulse_counts(ck_rises, div_rises, div_falls):
    """Shortest div high and low time, in ck periods, over complete pulses."""
    ck_rises = _increasing(ck_rises, "ck edges")
    rises = np.searchsorted(ck_rises, _increasing(div_rises, "div rises")) - 1
    falls = np.searchsorted(ck_rises, _increasing(div_falls, "div falls")) - 1
    highs = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
    lows = [rises[rises > f][0] - f for f in falls if np.any(rises > f)]
    if not highs or not lows:
        raise MeasureError("no complete div pulse")
    return int(min(highs)), int(min(lows))


# DECKS

def code_sources(schedule, vdd_name="vdd"):
    lines = []
    for bit in range(5):
        points = []
        level = None
        for start, code in schedule:
            value = (code >> bit) & 1
            if level is None:
                points.append(f"0 {{{vdd_name}*{value}}}")
            elif value != level:
                points.append(f"{start:.4e} {{{vdd_name}*{level}}}")
                points.append(f"{start + 50e-12:.4e} {{{vdd_name}*{value}}}")
            level = value
        lines.append(f"vn{bit} code{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xbn{bit} code{bit} vss vss vdd vdd n{bit} sky130_fd_sc_hd__buf_2")
    return lines


def align_source(releases):
    """releases: (rise, fall) times of each align pulse; a rise at 0 starts high."""
    points = ["0 {vdd}" if releases[0][0] == 0 else "0 0"]
    for rise, fall in releases:
        if rise > 0:
            points += [f"{rise:.4e} 0", f"{rise + 50e-12:.4e} {{vdd}}"]
        points += [f"{fall:.4e} {{vdd}}", f"{fall + 50e-12:.4e} 0"]
    return [f"valign align_in 0 pwl({' '.join(points)})",
            "xbalign align_in vss vss vdd vdd align sky130_fd_sc_hd__buf_2"]


def deck(title, frequency, schedule, releases, t_stop, wrdata, kit, extra=""):
    ck_period = 1 / frequency
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if kit:
        lines.append(f".include {kit}")
    lines += [
        f".include {LEVEL}",
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vdivider vddd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* CLOCK",
        f"vck cksrc 0 pulse(0 {{vdd}} 0 50p 50p {ck_period / 2 - 50e-12:.4e} {ck_period:.4e})",
        "xck1 cksrc vss vss vdd vdd ckn sky130_fd_sc_hd__clkinv_2",
        "xck2 ckn vss vss vdd vdd ck sky130_fd_sc_hd__clkinv_4",
        "cck ck vss 3f ; wire estimate",
        "",
        "* CODE AND ALIGN",
        *code_sources(schedule),
        *align_source(releases),
        "",
        "* DIVIDER AND LOADS",
        "xdut ck n4 n3 n2 n1 n0 align div vddd vss divider",
        "xstop div vss vss vdd vdd stop sky130_fd_sc_hd__clkbuf_2",
        "xlogic div vss vss vdd vdd divlogic sky130_fd_sc_hd__buf_2",
        "cdiv div vss 4f ; wire estimate to the TDC and the logic",
        "",
        "* trap lost its time step at 1 GHz with the default reltol",
        ".options method=trap reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"tran {ck_period / 50:.4e} {t_stop:.4e} 0 {ck_period / 50:.4e}",
        f"wrdata {wrdata} v(ck) v(div) v(align) i(vdivider) {extra}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kit_library():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if ".subckt sky130_fd_sc_hd__buf_2" in netlist.lower():
        return None
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def simulate(workdir, name, text, names=WAVES):
    deck_path = workdir / f"{name}.sp"
    data_path = workdir / f"{name}.txt"
    deck_path.write_text(text)
    if data_path.exists():
        data_path.unlink()
    with open(workdir / f"{name}.log", "w") as log:
        with cores.core():
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                    stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}")
    return load_wrdata(data_path, names)


def edges(wave, vdd):
    """Mid-level edges of a run: ck rises, div rises and falls, align falls."""
    t, v = wave["ck"]
    ck_rises = crossings(t, v, vdd / 2, "rise")
    t, v = wave["div"]
    div_rises = crossings(t, v, vdd / 2, "rise")
    div_falls = crossings(t, v, vdd / 2, "fall")
    t, v = wave["align"]
    align_falls = crossings(t, v, vdd / 2, "fall")
    if len(ck_rises) < 3 or len(div_rises) < 2:
        raise MeasureError("ck or div does not toggle")
    return ck_rises, div_rises, div_falls, align_falls


# RUNS

def run_function(workdir, vdd, kit):
    """Every code from 8 to 16 at 800 MHz, mid-count changes, and two align releases."""
    ck = 1 / FUNCTION_HZ
    codes = [16, 8, 9, 10, 11, 12, 13, 14, 15, 16, 8]
    schedule = []
    time = 12.5 * ck
    for code in codes:
        schedule.append((time, code))
        time += (2 * code + code % 5) * ck
    schedule[0] = (0.0, 16)

    # park at n = 8, release, then park again and change to n = 16 while parked
    first = (time, time + 30 * ck)
    second = (first[1] + 45 * ck, first[1] + 75 * ck)
    schedule.append((second[0] + 5 * ck, 16))
    releases = [(0, 8.5 * ck), first, second]
    t_stop = second[1] + 3.3 * 16 * ck

    wave = simulate(workdir, "function", deck("divider function", FUNCTION_HZ, schedule, releases, t_stop,
                                              "function.txt", kit))
    ck_rises, div_rises, div_falls, align_falls = edges(wave, vdd)
    period = clock_period(ck_rises)
    figures = {"runt_pulses": runt_count(*wave["div"], vdd)}

    # counting between the align releases
    counted = div_rises[(div_rises > releases[0][1]) & (div_rises < time)]
    counts = count_periods(ck_rises, counted)
    delays = launch_delays(ck_rises, counted)
    allowed = expected_counts(counted, delays, period, schedule)
    figures["periods_checked"] = len(counts)
    figures["count_errors"] = count_errors(counts, allowed)
    figures["codes_seen"] = len(set(counts.tolist()) & set(range(8, 17)))
    figures["ambiguous_periods"] = sum(1 for codes in allowed if len(codes) > 1)

    # delay by code
    by_code = {}
    for delay, count in zip(delays[1:], counts):
        by_code.setdefault(int(count), []).append(delay)
    for code in (8, 16):
        if code not in by_code:
            raise MeasureError(f"no period of {code} to time")
    figures["delay_n8_ps"] = 1e12 * float(np.mean(by_code[8]))
    figures["delay_n16_ps"] = 1e12 * float(np.mean(by_code[16]))
    everything = np.concatenate([by_code[8], by_code[16]])
    figures["delay_spread_ps"] = 1e12 * float(everything.max() - everything.min())

    # align releases
    if len(align_falls) != 3:
        raise MeasureError(f"{len(align_falls)} align releases, expected 3")
    latency_n8 = align_latency(ck_rises, align_falls[1], div_rises)
    latency_n16 = align_latency(ck_rises, align_falls[2], div_rises)
    figures["align_latency_n8_ck"] = latency_n8
    figures["align_latency_n16_ck"] = latency_n16
    figures["align_error_ck"] = max(abs(latency_n8 - 8), abs(latency_n16 - 16))
    after = div_rises[div_rises > align_falls[2]]
    tail = count_periods(ck_rises, after)
    figures["count_errors"] += int(np.sum(tail != 16))

    high, low = pulse_counts(ck_rises, div_rises[div_rises > releases[0][1]], div_falls[div_falls > releases[0][1]])
    figures["div_min_high_ck"] = high
    figures["div_min_low_ck"] = low
    return figures


def load_outcomes(trials, old, new):
    """Sort (offset, count) trials into the offsets that took new, kept old or went wrong.

    Returns (latest offset that took new, earliest offset that kept old, wrong trials).
    Offsets are n's change minus the load edge; a clean result needs every new
    before every old.
    """
    trials = sorted(trials)
    took = [offset for offset, count in trials if count == new]
    kept = [offset for offset, count in trials if count == old]
    wrong = [offset for offset, count in trials if count not in (old, new)]
    if not took or not kept:
        raise MeasureError("the offsets do not span the load edge")
    if max(took) > min(kept):
        wrong += [offset for offset in took if offset > min(kept)]
        took = [offset for offset in took if offset <= min(kept)]
    return max(took), min(kept), len(wrong)


def run_window(workdir, vdd, kit):
    """n changes from 13 to 14 at offsets around the first load edge after a release."""
    ck = 1 / FUNCTION_HZ
    old, new = 13, 14
    offsets = np.arange(-250e-12, 251e-12, 25e-12)
    schedule = [(0.0, old)]
    releases = []
    start = 10.0 * ck
    for offset in offsets:
        release = start + 0.5 * ck
        load = start + (1 + SYNC_STAGES) * ck
        schedule += [(load + offset, new), (release + 22 * ck, old)]
        releases.append((releases[-1][1] + 18 * ck if releases else 0, release))
        start += 40 * ck
    t_stop = start
    names = WAVES + ["n1"]
    wave = simulate(workdir, "window", deck("divider load window", FUNCTION_HZ, schedule, releases, t_stop,
                                            "window.txt", kit, "v(n1)"), names)
    ck_rises, div_rises, _, align_falls = edges(wave, vdd)
    t, v = wave["n1"]
    changes = crossings(t, v, vdd / 2, "rise")
    if len(align_falls) != len(offsets) or len(changes) != len(offsets):
        raise MeasureError("align or n edges missing in the window run")
    trials = []
    for fall, change in zip(align_falls, changes):
        first = np.searchsorted(ck_rises, fall)
        load_edge = ck_rises[first + SYNC_STAGES]
        trials.append((change - load_edge, align_latency(ck_rises, fall, div_rises)))
    took, kept, wrong = load_outcomes(trials, old, new)
    return {"load_window_start_ps": 1e12 * took, "load_window_end_ps": 1e12 * kept, "load_wrong_trials": wrong}


def sweep_case(frequency):
    ck = 1 / frequency
    schedule = [(0.0, 16)]
    time = 6.5 * ck + 2 * 16 * ck
    for code in (15, 9, 8):
        schedule.append((time, code))
        time += 2 * code * ck
    return schedule, [(0, 6.5 * ck)], time + 10 * ck


def works_at(workdir, vdd, kit, frequency):
    """Every period after the release counts exactly, with no runt on div."""
    schedule, releases, t_stop = sweep_case(frequency)
    name = f"sweep_{frequency / 1e6:.0f}"
    wave = simulate(workdir, name, deck(f"divider at {frequency / 1e6:.0f} MHz", frequency, schedule, releases,
                                        t_stop, f"{name}.txt", kit))
    try:
        ck_rises, div_rises, _, _ = edges(wave, vdd)
    except MeasureError:
        return False
    div_rises = div_rises[div_rises > releases[0][1]]
    if len(div_rises) < 7 or runt_count(*wave["div"], vdd):
        return False
    try:
        counts = count_periods(ck_rises, div_rises)
    except MeasureError:
        return False
    period = clock_period(ck_rises)
    allowed = expected_counts(div_rises, launch_delays(ck_rises, div_rises), period, schedule)
    return count_errors(counts, allowed) == 0 and set(counts.tolist()) == {16, 15, 9, 8}


def run_sweep(workdir, vdd, kit):
    figures = {"works_400mhz": int(works_at(workdir, vdd, kit, LOW_HZ))}
    best = 0.0
    frequency = SWEEP_START_HZ
    while frequency <= SWEEP_STOP_HZ + 1 and works_at(workdir, vdd, kit, frequency):
        best = frequency
        frequency += SWEEP_COARSE_HZ
    if best and best + SWEEP_FINE_HZ < frequency and works_at(workdir, vdd, kit, best + SWEEP_FINE_HZ):
        best += SWEEP_FINE_HZ
    figures["fmax_mhz"] = best / 1e6
    return figures


def run_power(workdir, vdd, kit):
    ck = 1 / FUNCTION_HZ
    schedule = [(0.0, 16)]
    releases = [(0, 8.5 * ck)]
    wave = simulate(workdir, "power", deck("divider power", FUNCTION_HZ, schedule, releases, 80 * ck,
                                           "power.txt", kit))
    t, v = wave["div"]
    rises = crossings(t, v, vdd / 2, "rise")
    rises = rises[rises > 8.5 * ck]
    if len(rises) < 4:
        raise MeasureError("too few div periods for power")
    t, i = wave["idd"]
    return {"power_mw": 1e3 * average_power(t, i, vdd, rises[-4], rises[-1], sign=-1)}


def main():
    parser = argparse.ArgumentParser(description="Divider testbench, schematic")
    parser.add_argument("--runs", default="function,power,sweep", help="comma list of function, power, sweep, window")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            print(f"{name} is not set", file=sys.stderr)
            return 2
    if not args.workdir:
        print("no work folder: set SIGNOFF_DIR or --workdir", file=sys.stderr)
        return 2
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text().split("\n")
        vdd = float([line for line in header if line.startswith(".param vdd")][0].split("=")[1])
    kit = kit_library()

    runs = {"function": run_function, "power": run_power, "sweep": run_sweep, "window": run_window}
    try:
        for name in args.runs.split(","):
            for key, value in runs[name](workdir, vdd, kit).items():
                print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)
    except MeasureError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
