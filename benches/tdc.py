#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import cores
import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["tdc_tap", "tdc_tap_copy", "tdc_sampler", "tdc_sampler_dummy"]
LEVEL = ROOT / "analog/tdc.sp"
TAPS = 32
CENTRE = 16
PERIOD = 20e-9              # reference period
FIRST_EDGE = 2e-9           # first reference rising edge
SOURCE_EDGE = 100e-12
CK_PERIOD = 1.25e-9         # 800 MHz
HALF_PERIOD_PS = 625.0
HIGH = 0.8                  # fraction of vdd read as a one
LOW = 0.2                   # fraction of vdd read as a zero
PS = 1e-12


# CODE ARITHMETIC

def bits_from_levels(levels, vdd, strict=True):
    """Turn 32 output voltages (q0 first) into bits.

    In strict mode a level between the logic thresholds is an error. Otherwise
    the bit is taken at half supply, because a sweep that bisects a transition
    will meet the sampler's metastable window on purpose.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TAPS,):
        raise MeasureError(f"expected {TAPS} levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("levels contain NaN or infinite values")
    if not strict:
        return (levels >= 0.5 * vdd).astype(int)
    ones = levels >= HIGH * vdd
    zeros = levels <= LOW * vdd
    undecided = np.flatnonzero(~(ones | zeros))
    if len(undecided):
        raise MeasureError(f"outputs {list(undecided)} sit between the logic levels")
    return ones.astype(int)


def decode(bits):
    """Thermometer count and bubble count of one word (q0 first).

    The count is the number of ones, as the logic takes it, and a bubble is a
    position that differs from the ideal thermometer word of that count.
    """
    bits = np.asarray(bits)
    if bits.shape != (TAPS,):
        raise MeasureError(f"expected {TAPS} bits, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("word holds values other than 0 and 1")
    count = int(bits.sum())
    ideal = (np.arange(TAPS) < count).astype(int)
    return count, int(np.sum(bits != ideal))


def tap_transitions(offsets, words):
    """Bracket the offset at which each q[k] turns from 0 to 1.

    Returns an array (TAPS, 2) of [last offset reading 0, first offset reading 1].
    Each bit must be monotonic in the offset, all zeros at the lowest offset and
    all ones at the highest, or the sweep is rejected.
    """
    offsets = np.asarray(offsets, dtype=float)
    words = np.asarray(words)
    if offsets.ndim != 1 or words.shape != (len(offsets), TAPS):
        raise MeasureError("offsets and words do not match")
    if len(np.unique(offsets)) != len(offsets):
        raise MeasureError("offsets repeat")
    order = np.argsort(offsets)
    offsets, words = offsets[order], words[order]
    brackets = np.empty((TAPS, 2))
    for k in range(TAPS):
        bit = words[:, k]
        if bit[0] != 0 or bit[-1] != 1:
            raise MeasureError(f"q{k} does not go from 0 to 1 over the sweep")
        change = np.flatnonzero(np.diff(bit) != 0)
        if len(change) != 1:
            raise MeasureError(f"q{k} is not monotonic in the offset")
        i = change[0]
        brackets[k] = offsets[i], offsets[i + 1]
    return brackets


def tap_delay(edges):
    """Least-squares slope of the transition offsets against tap index."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (TAPS,) or not np.all(np.isfinite(edges)):
        raise MeasureError("need one finite transition per tap")
    if np.any(np.diff(edges) < 0):
        raise MeasureError("transitions fall with tap index")
    slope, _ = np.polyfit(np.arange(TAPS), edges, 1)
    return float(slope)


def dnl(edges, tap):
    """Width of each inner bin (code k for k = 1 .. 31) in taps, minus one."""
    edges = np.asarray(edges, dtype=float)
    if tap <= 0:
        raise MeasureError("tap delay must be positive")
    return np.diff(edges) / tap - 1.0


def code_at(offset, edges):
    """Code that the transitions give at one offset."""
    return int(np.sum(np.asarray(edges) <= offset))


def zero_position(edges):
    """Where offset zero falls inside its bin, 0 at the lower edge and 1 at the upper."""
    edges = np.asarray(edges, dtype=float)
    code = code_at(0.0, edges)
    if code == 0 or code == TAPS:
        raise MeasureError("offset zero lies outside the range")
    low, high = edges[code - 1], edges[code]
    if high <= low:
        raise MeasureError("the bin around offset zero is not resolved")
    return float((0.0 - low) / (high - low))


def half_period_taps(code_p, code_n):
    """Taps between the ckp sample and the following ckn sample."""
    for code in (code_p, code_n):
        if not 0 < code < TAPS:
            raise MeasureError(f"calibration code {code} is saturated")
    if code_n <= code_p:
        raise MeasureError("ckn code is not above ckp code")
    return code_n - code_p


# DECKS

def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise MeasureError(f"missing {path}")
    return path


def pwl(points):
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def clock_points(rises, high_time, t_end):
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + SOURCE_EDGE, "{vdd}"),
                   (rise + high_time, "{vdd}"), (rise + high_time + SOURCE_EDGE, 0)]
    points.append((t_end, 0))
    return points


def level_points(levels, t_end):
    """Static level for each period, changing at the reference falling edge before it."""
    points = [(0.0, "{vdd}" if levels[0] else 0)]
    for n in range(1, len(levels)):
        t = FIRST_EDGE + (n - 1) * PERIOD + PERIOD / 2
        points += [(t, "{vdd}" if levels[n - 1] else 0), (t + SOURCE_EDGE, "{vdd}" if levels[n] else 0)]
    points.append((t_end, "{vdd}" if levels[-1] else 0))
    return points


def deck(setup, offsets, cal1, cal0, ck, save_native, wrfile, t_step, ck_duty=0.5, t_max=None, stop=None):
    """One transient of len(offsets) reference periods, or up to stop; offsets in seconds."""
    periods = len(offsets)
    t_max = t_step if t_max is None else t_max
    t_end = FIRST_EDGE + periods * PERIOD
    ref = [FIRST_EDGE + n * PERIOD for n in range(periods)]
    div = [r + x for r, x in zip(ref, offsets)]
    qnames = " ".join(f"q{k}" for k in range(TAPS - 1, -1, -1))
    lines = [
        "* tdc testbench",
        f".include {setup['header']}",
        f".include {setup['cells']}",
        *(f".include {leaf}" for leaf in setup["leaves"]),
        f".include {setup['level']}",
        "",
        "* SUPPLIES",
        "vtdc vddtdc 0 {vdd}",
        "vrest vdd 0 {vdd}",
        "",
        "* REFERENCE AND DIVIDER THROUGH KIT BUFFERS",
        f"vref refsrc 0 pwl({pwl(clock_points(ref, PERIOD / 2, t_end))})",
        "xrefbuf refsrc 0 0 vdd vdd start sky130_fd_sc_hd__clkbuf_4",
        f"vdiv divsrc 0 pwl({pwl(clock_points(div, PERIOD / 2, t_end))})",
        "xdivbuf divsrc 0 0 vdd vdd stop sky130_fd_sc_hd__clkbuf_4",
        "",
        "* MODE THROUGH buf_2",
        f"vcal1 cal1src 0 pwl({pwl(level_points(cal1, t_end))})",
        "xcal1buf cal1src 0 0 vdd vdd cal1 sky130_fd_sc_hd__buf_2",
        f"vcal0 cal0src 0 pwl({pwl(level_points(cal0, t_end))})",
        "xcal0buf cal0src 0 0 vdd vdd cal0 sky130_fd_sc_hd__buf_2",
        "",
        "* OSCILLATOR PHASES THROUGH KIT BUFFERS",
    ]
    if ck:
        high = ck_duty * CK_PERIOD - SOURCE_EDGE
        low_start = 0.3e-9
        lines += [
            f"vckp ckpsrc 0 pulse(0 {{vdd}} {low_start:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
            f"{high:.4e} {CK_PERIOD:.4e})",
            f"vckn cknsrc 0 pulse(0 {{vdd}} {low_start + CK_PERIOD / 2:.4e} {SOURCE_EDGE:.4e} "
            f"{SOURCE_EDGE:.4e} {high:.4e} {CK_PERIOD:.4e})",
        ]
    else:
        lines += ["vckp ckpsrc 0 0", "vckn cknsrc 0 0"]
    lines += [
        "xckpbuf ckpsrc 0 0 vdd vdd ckp sky130_fd_sc_hd__clkbuf_2",
        "xcknbuf cknsrc 0 0 vdd vdd ckn sky130_fd_sc_hd__clkbuf_2",
        "",
        "* DEVICE AND LOGIC LOAD",
        f"xdut start stop cal1 cal0 ckp ckn {qnames} vddtdc 0 tdc",
    ]
    for k in range(TAPS):
        lines.append(f"xload{k} q{k} 0 0 vdd vdd ql{k} sky130_fd_sc_hd__buf_2")
    vectors = " ".join(f"v(q{k})" for k in range(TAPS))
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {t_step:.4e} {stop or t_end:.6e} 0 {t_max:.4e}",
    ]
    if save_native:
        lines.append(f"wrdata {wrfile} v(start) v(stop) v(xdut.clk) i(vtdc) {vectors}")
    else:
        lines += ["linearize " + vectors, f"wrdata {wrfile} {vectors}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(setup, name, text, run=None):
    """ngspice on the deck text in the setup's folder. run, when given, takes
    the deck's path and gives ngspice's output and exit code, so that a caller
    can count the run among its own."""
    path = setup["dir"] / f"{name}.sp"
    data_file = setup["dir"] / f"{name}.dat"
    if setup["reuse"] and path.exists() and data_file.exists() and path.read_text() == text:
        return data_file
    path.write_text(text)
    log = setup["dir"] / f"{name}.log"
    if run is None:
        with open(log, "w") as handle, cores.core():
            returncode = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                        cwd=setup["dir"]).returncode
    else:
        output, returncode = run(path)
        log.write_text(output)
    body = log.read_text().lower()
    if returncode != 0 or "simulation interrupted" in body or "error" in body:
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    if not data_file.exists():
        raise MeasureError(f"ngspice wrote no data for {name}")
    return data_file


# RUNS

def sample_words(setup, data_file, instants, strict=True):
    names = [f"q{k}" for k in range(TAPS)]
    data = measure.load_wrdata(data_file, names)
    t = data["q0"][0]
    if instants[-1] > t[-1]:
        raise MeasureError(f"{data_file} ends before the last sample")
    words, undecided = [], 0
    for when in instants:
        levels = np.array([np.interp(when, *data[n]) for n in names])
        undecided += int(np.sum((levels > LOW * setup["vdd"]) & (levels < HIGH * setup["vdd"])))
        words.append(bits_from_levels(levels, setup["vdd"], strict))
    return np.array(words), undecided


def sweep(setup, name, offsets):
    """Codes for each port offset (seconds) at the reference falling edge; one warm-up period leads.

    An output that changes between 2 ns after stop and the reference falling
    edge, or that sits between the logic levels there, is counted, not fatal,
    because a bisected transition lands in the sampler's metastable window.
    """
    offsets = list(offsets)
    all_offsets = [0.0] + [x - setup["skew"] for x in offsets]
    text = deck(setup, all_offsets, [0] * len(all_offsets), [0] * len(all_offsets), False, False,
                f"{name}.dat", 100 * PS, t_max=setup["t_max"])
    data_file = simulate(setup, name, text)
    ref = np.array([FIRST_EDGE + n * PERIOD for n in range(1, len(all_offsets))])
    words, undecided = sample_words(setup, data_file, ref + PERIOD / 2, strict=False)
    early, _ = sample_words(setup, data_file, ref + np.array(all_offsets[1:]) + 2e-9, strict=False)
    setup["late_changes"] += int(np.sum(early != words))
    setup["undecided"] += undecided
    return words


def offset_sweep(setup, coarse_step, passes):
    """Coarse sweep, then bisection of each tap's transition."""
    offsets = list(np.round(np.arange(-700, 700.001, coarse_step), 3))
    words = list(sweep(setup, "sweep0", [x * PS for x in offsets]))

    # A slow corner may not saturate within 700 ps, so extend until it does
    for extra in range(1, 6):
        low = [] if not np.any(words[int(np.argmin(offsets))]) else [min(offsets) - coarse_step * n for n in (1, 2)]
        high = [] if np.all(words[int(np.argmax(offsets))]) else [max(offsets) + coarse_step * n for n in (1, 2)]
        if not low and not high:
            break
        more = [round(x, 3) for x in low + high]
        words += list(sweep(setup, f"sweep0_{extra}", [x * PS for x in more]))
        offsets += more
    for n in range(1, passes + 1):
        brackets = tap_transitions(offsets, words)
        middles = sorted({round((lo + hi) / 2, 3) for lo, hi in brackets} - set(offsets))
        words += list(sweep(setup, f"sweep{n}", [x * PS for x in middles]))
        offsets += middles
    return np.array(offsets), np.array(words)


def calibration(setup, periods, ck_duty, name):
    """cal0 low for `periods` reference periods, then high, with cal1 held; first period of each group dropped."""
    cal0 = [0] * periods + [1] * periods
    count = len(cal0)
    text = deck(setup, [0.0] * count, [1] * count, cal0, True, False, f"{name}.dat", 50 * PS, ck_duty)
    data_file = simulate(setup, name, text)
    ref = np.array([FIRST_EDGE + n * PERIOD for n in range(count)])
    words, _ = sample_words(setup, data_file, ref + PERIOD / 2)
    codes = {0: [], 1: []}
    bubbles = 0
    for n, word in enumerate(words):
        if n % periods == 0:
            continue
        code, bubble = decode(word)
        codes[cal0[n]].append(code)
        bubbles += bubble
    return codes, bubbles


def timing_and_power(setup, tap_ps):
    """Normal mode with the oscillator phases running; offsets step so that outputs toggle."""
    steps = [0.0, -tap_ps, 0.0, tap_ps, 0.0]
    offsets = [x * PS for x in steps]
    count = len(offsets)
    text = deck(setup, offsets, [0] * count, [0] * count, True, True, "timing.dat", 20 * PS, t_max=50 * PS)
    data_file = simulate(setup, "timing", text)
    names = ["start", "stop", "clk", "itdc"] + [f"q{k}" for k in range(TAPS)]
    data = measure.load_wrdata(data_file, names)
    vdd = setup["vdd"]
    t = data["start"][0]

    start_edges = measure.crossings(*data["start"], vdd / 2, "rise")
    stop_edges = measure.crossings(*data["stop"], vdd / 2, "rise")
    clk_edges = measure.crossings(*data["clk"], vdd / 2, "rise")
    if len(start_edges) != count or len(stop_edges) != count or len(clk_edges) != count:
        raise MeasureError("timing run: wrong number of start, stop or sample clock edges")
    skew = np.median(stop_edges - start_edges - np.array(offsets))

    settle = []
    double = 0
    for n in range(1, count):
        latest = stop_edges[n]
        for k in range(TAPS):
            edges = measure.crossings(*data[f"q{k}"], vdd / 2, "rise")
            edges = np.concatenate([edges, measure.crossings(*data[f"q{k}"], vdd / 2, "fall")])
            inside = edges[(edges > stop_edges[n]) & (edges < stop_edges[n] + PERIOD)]
            if len(inside) > 1:
                print(f"q{k} toggles twice in period {n}", file=sys.stderr)
                double += 1
            elif len(inside):
                latest = max(latest, inside[0])
        settle.append(latest - stop_edges[n])
    toggled = sum(1 for s in settle if s > 0)
    if toggled < 2:
        raise MeasureError("timing run: outputs did not toggle")

    itdc = data["itdc"][1]
    power = measure.average_power(t, itdc, vdd, FIRST_EDGE + PERIOD, FIRST_EDGE + count * PERIOD, sign=-1)
    clk_delay = np.median(clk_edges - stop_edges)
    return dict(skew=skew, settle=max(settle), clk_delay=clk_delay, power=power, double=double)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST")
                        or ",".join(str(ROOT / f"analog/{name}.sp") for name in LEAVES),
                        help="leaf netlists, comma-separated; analog/tdc.sp is included after them")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or "build/tdc")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    parser.add_argument("--coarse", type=float, default=20.0, help="coarse offset step in ps")
    parser.add_argument("--passes", type=int, default=3, help="bisection passes")
    parser.add_argument("--tmax", type=float, default=100.0, help="largest time step of a sweep in ps")
    parser.add_argument("--reuse", action="store_true", help="keep the results of an identical deck in --dir")
    parser.add_argument("--check-offsets", default="", help="comma-separated port offsets in ps, codes printed")
    parser.add_argument("--skip-sweep", action="store_true")
    parser.add_argument("--skip-timing", action="store_true")
    parser.add_argument("--skip-duty", action="store_true", help="no calibration run at 45 % duty")
    parser.add_argument("--skip-cal", action="store_true")
    args = parser.parse_args()

    figures = {}
    try:
        if not args.header or not Path(args.header).exists():
            raise MeasureError("no corner header (SIGNOFF_HEADER or --header)")
        vdd = args.vdd
        if vdd <= 0:
            for line in Path(args.header).read_text().splitlines():
                if line.lower().startswith(".param vdd="):
                    vdd = float(line.split("=")[1])
        if vdd <= 0:
            raise MeasureError("supply voltage unknown")
        work = Path(args.dir)
        work.mkdir(parents=True, exist_ok=True)
        setup = dict(header=Path(args.header).resolve(), cells=kit_cells(),
                     leaves=[Path(name).resolve() for name in args.netlist.split(",") if name],
                     level=LEVEL, dir=work.resolve(), vdd=vdd,
                     t_max=args.tmax * PS, reuse=args.reuse, late_changes=0, undecided=0)

        # The stop port carries more load than the start port, so offsets are corrected to the ports
        setup["skew"] = 0.0
        if not args.skip_timing:
            timing = timing_and_power(setup, 34.0)
            setup["skew"] = timing["skew"]
            figures.update(
                power_mw=timing["power"] * 1e3,
                q_settle_ps=timing["settle"] / PS,
                stop_to_clock_ps=timing["clk_delay"] / PS,
                port_skew_ps=timing["skew"] / PS,
                q_double_toggles=timing["double"],
            )

        if args.check_offsets:
            checks = [float(x) for x in args.check_offsets.split(",")]
            words = sweep(setup, "check", [x * PS for x in checks])
            for x, w in zip(checks, words):
                label = f"minus{-x:g}" if x < 0 else f"{x:g}"
                figures[f"code_at_{label}_ps"] = decode(w)[0]

        tap_ps = 34.0
        if not args.skip_sweep:
            offsets, words = offset_sweep(setup, args.coarse, args.passes)
            brackets = tap_transitions(offsets, words)
            edges = brackets.mean(axis=1)
            tap_ps = tap_delay(edges)
            bins = dnl(edges, tap_ps)
            counts = [decode(w) for w in words]
            figures.update(
                tap_ps=tap_ps,
                code_at_zero=code_at(0.0, edges),
                code_at_zero_words=decode(words[int(np.argmin(np.abs(offsets)))])[0],
                dnl_max=bins.max(),
                dnl_min=bins.min(),
                range_low_ps=edges[0],
                range_high_ps=edges[-1],
                code_low_end=counts[int(np.argmin(offsets))][0],
                code_high_end=counts[int(np.argmax(offsets))][0],
                bubbles=sum(b for _, b in counts),
                transition_resolution_ps=float(np.max(brackets[:, 1] - brackets[:, 0])),
                late_output_changes=setup["late_changes"],
                undecided_outputs=setup["undecided"],
            )
            resolved = np.all(np.diff(edges) > 0)
            if resolved:
                figures["zero_bin_fraction"] = zero_position(edges)
            with open(work / "transitions.txt", "w") as handle:
                for k, (lo, hi) in enumerate(brackets):
                    width = f" {bins[k]:.3f}" if k < len(bins) else ""
                    handle.write(f"{k} {lo:.3f} {hi:.3f}{width}\n")


        if not args.skip_cal:
            duties = ((0.5, ""),) if args.skip_duty else ((0.5, ""), (0.45, "_duty45"))
            for duty, label in duties:
                codes, bubbles = calibration(setup, 2, duty, "cal" + label)
                if len(set(codes[0])) != 1 or len(set(codes[1])) != 1:
                    print(f"calibration codes vary between periods: {codes}", file=sys.stderr)
                code_p = float(np.mean(codes[0]))
                code_n = float(np.mean(codes[1]))
                figures["cal_code_p" + label] = code_p
                figures["cal_code_n" + label] = code_n
                figures["cal_bubbles" + label] = bubbles
                figures["cal_half_period_taps" + label] = half_period_taps(code_p, code_n)
            figures["cal_expected_taps"] = HALF_PERIOD_PS / tap_ps
            figures["cal_error_taps"] = figures["cal_half_period_taps"] - figures["cal_expected_taps"]
    except MeasureError as error:
        report(figures)
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1

    report(figures)
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
