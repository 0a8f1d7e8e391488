#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ["pll_cosim.sv", "tdc_decode.sv", "loop_filter.sv", "sigma_delta.sv", "lock_detect.sv",
       "pll_logic.sv"]

# LOOP SETTINGS
F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 16
TARGET = RATIO * F_REF
PHASE_STEPS = 12                  # starting phase error, TDC steps, divider late
RUN_CYCLES = 125                  # 2.5 us of reference
LOCKED_STEPS = 3                  # error of the run started in lock, reference early
LOCKED_CYCLES = 10
COUNT_MARGIN = 3                  # TDC LSB beyond the starting error
DITHER = 1                        # fine LSB of sigma-delta dither
LOCK_CYCLES = 20                  # window of the lock criterion
LOCK_WINDOW = 2                   # TDC LSB about the centre
TDC_CENTRE = 16
FREQUENCY_TOLERANCE = 1e-3
TAP_NOMINAL = 34e-12
STEP_NOMINAL = 0.3e6
GAINS = {"KP_MANT": 176, "KP_SHIFT": 12, "KI_MANT": 22, "KI_SHIFT": 15}

# TIME STEPS
MAX_STEP = 25e-12                 # 50 steps a cycle at 800 MHz
TUNING_TIME = 120e-9              # the ring drifts by about 1 MHz over its first 100 ns
TUNING_SKIP = 80e-9
PILOT_TIME = 80e-9
FIRST_REF = 40e-9                 # earliest first reference edge of the loop run

CODES = ([f"b{k}" for k in range(3, -1, -1)] + [f"f{k}" for k in range(7, -1, -1)]
         + [f"n{k}" for k in range(4, -1, -1)])
TDC_BITS = [f"q{k}" for k in range(31, -1, -1)]
COUNT_BITS = [f"c{k}" for k in range(5, -1, -1)]


class BenchError(Exception):
    pass


def note(text):
    print(text.replace("=", " "), file=sys.stderr, flush=True)


class Timed:
    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.start = time.monotonic()
        return self

    def __exit__(self, *exception):
        note(f"step {self.name}: {time.monotonic() - self.start:.1f} s wall")
        return False


def bits(value, width):
    """MSB first."""
    if not 0 <= value < 1 << width:
        raise BenchError(f"{value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


# LOCK CRITERION

def lock_criterion(codes, lock_flags, mean_frequency, target=TARGET, cycles=LOCK_CYCLES,
                   window=LOCK_WINDOW, tolerance=FREQUENCY_TOLERANCE):
    """1 when the last cycles TDC codes stay within window of the centre, the
    mean frequency is within tolerance of target and the lock detector is
    asserted in every one of those cycles, else 0."""
    codes = np.asarray(codes, dtype=float)
    flags = np.asarray(lock_flags, dtype=float)
    if codes.ndim != 1 or flags.ndim != 1 or len(codes) != len(flags):
        raise MeasureError("codes and lock flags must be 1-D and of equal length")
    if len(codes) < cycles:
        raise MeasureError(f"{len(codes)} reference cycles, the criterion needs {cycles}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(flags))):
        raise MeasureError("codes or lock flags are not finite")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 2 * TDC_CENTRE):
        raise MeasureError("TDC codes must be integers from 0 to 32")
    if np.any((flags != 0) & (flags != 1)):
        raise MeasureError("lock flags must be 0 or 1")
    if not (math.isfinite(mean_frequency) and mean_frequency > 0):
        raise MeasureError("mean frequency must be positive and finite")

    codes = codes[-cycles:]
    flags = flags[-cycles:]
    in_window = bool(np.all(np.abs(codes - TDC_CENTRE) <= window))
    on_frequency = abs(mean_frequency - target) <= tolerance * target
    detected = bool(np.all(flags == 1))
    return int(in_window and on_frequency and detected)


def settle_cycles(codes, window=LOCK_WINDOW):
    """Reference cycles before the TDC code enters the window for good, -1
    when the last code is outside it."""
    codes = checked_codes(codes, 2 * TDC_CENTRE, "TDC codes")
    outside = np.flatnonzero(np.abs(codes - TDC_CENTRE) > window)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(codes) - 1:
        return -1
    return int(outside[-1] + 1)


# FIGURES OF THE RUN STARTED IN LOCK

def checked_codes(codes, top, name):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise MeasureError(f"{name} must be integers")
    if np.any(codes < 0) or np.any(codes > top):
        raise MeasureError(f"{name} must lie from 0 to {top}")
    return codes.astype(int)


def count_check(codes, start_error=LOCKED_STEPS, margin=COUNT_MARGIN):
    """1 when every TDC count lies within the starting error plus margin of
    the centre and none sits on a rail, else 0."""
    codes = checked_codes(codes, 2 * TDC_CENTRE, "TDC codes")
    inside = np.all(np.abs(codes - TDC_CENTRE) <= abs(start_error) + margin)
    saturated = np.any((codes == 0) | (codes == 2 * TDC_CENTRE))
    return int(bool(inside) and not saturated)


def sign_check(codes, fine, preset, first=1, latency=1, dither=DITHER):
    """1 when the fine code answers the TDC error in the right direction.

    The count of cycle k acts on the fine code read in cycle k + latency.
    Cycles before first are skipped (the gain words are not yet valid). Over
    the cycles whose error is 2 LSB or more, no fine code may lie on the wrong
    side of the preset by more than the dither, and the sum of error times
    fine offset must be positive. With no such cycle the check gives 0."""
    codes = checked_codes(codes, 2 * TDC_CENTRE, "TDC codes")
    fine = checked_codes(fine, 255, "fine codes")
    if len(codes) != len(fine):
        raise MeasureError("TDC and fine codes must be of equal length")
    if not 0 <= preset <= 255:
        raise MeasureError(f"preset fine code {preset} out of range")
    errors = codes[first:len(codes) - latency] - TDC_CENTRE
    offsets = fine[first + latency:] - preset
    clear = np.abs(errors) >= 2
    if not clear.any():
        return 0
    errors, offsets = errors[clear], offsets[clear]
    wrong = (errors * offsets < 0) & (np.abs(offsets) > dither)
    return int(not wrong.any() and np.sum(errors * offsets) > 0)


# NGSPICE

def run_ngspice(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    # The Icarus shim reports a few picoseconds of time reversal as an error
    # after a rejected time step, and carries on correctly, so it is only counted.
    reversals = result.stdout.count("time reversal")
    if reversals:
        note(f"{deck.name}: {reversals} time reversals of the Icarus shim after rejected steps")
    failed = [line for line in result.stdout.splitlines()
              if (re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                  and "time reversal" not in line)
              or "simulation interrupted" in line.lower()
              or "mismatched xspice/co-simulator" in line.lower()
              or "unable to open" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {deck.name}: "
                         + (failed[0].strip() if failed else f"exit {result.returncode}"))
    return result.stdout


def default_header(folder, corner="tt"):
    """Typical corner header built from the PDK, for runs outside signoff."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = ["* typical corner", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/tt.spice",
                 "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"]:
        lines.append(f".include {root / name}")
    lines += [".temp 27", ".param vdd=1.8"]
    path = folder / "header_tt.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_vdd(header):
    match = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"no .param vdd in {header}")
    return float(match[-1])


class Netlists:
    """What a deck includes: models, standard cells, leaves, levels and stand-ins."""

    def __init__(self, folder, header, leaves, standins):
        self.folder = folder
        self.header = Path(header).resolve()
        self.leaves = [Path(name).resolve() for name in leaves or []]
        self.standins = None
        self.replaced = set()
        if standins:
            self.standins = folder / "standins.sp"
            self.standins.write_text(standins)
            self.replaced = set(re.findall(r"^\.subckt\s+(\S+)", standins, re.MULTILINE))
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.cells = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    def text(self, levels):
        lines = [f".include {self.header}"]
        has_cells = any(".subckt sky130_fd_sc_hd__buf_2" in leaf.read_text().lower()
                        for leaf in self.leaves)
        if not has_cells:
            lines.append(f".include {self.cells}")

        # ngspice keeps the first definition of a subcircuit and ignores a
        # redefinition, so the stand-ins come ahead of the leaf netlist that
        # also holds the transistor blocks they replace.
        if self.standins:
            lines.append(f".include {self.standins}")
        lines += [f".include {leaf}" for leaf in self.leaves]
        if "dco" in levels and "dco" not in self.replaced:
            levels = ["ring"] + levels
        for level in levels:
            if level not in self.replaced:
                lines.append(f".include {ROOT / 'analog' / (level + '.sp')}")
        return "\n".join(lines)


def buffer_cell(name, source, output, supply="vddd"):
    return f"x{name} {source} 0 0 {supply} {supply} {output} sky130_fd_sc_hd__buf_2"


def static_drivers(values, supply="vddd"):
    """Static code bits through buf_2 cells from the rails."""
    lines = []
    for name, value in values.items():
        rail = supply if value else "0"
        lines.append(buffer_cell(f"drive_{name}", rail, name, supply))
    return lines


def control_block(run_time):
    return "\n".join([
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {run_time:.6g} 0 {MAX_STEP:.6g}",
        "{wrdata}",
        ".endc",
    ])


def deck_text(title, body, run_time, save, data_file):
    control = control_block(run_time).replace(
        "{wrdata}", f"wrdata {data_file} " + " ".join(save))
    return f"{title}\n{body}\n{control}\n.end\n"


# STEP A: WHAT THE LOOP NEEDS

def ring_start(netlists, prefix, vdd):
    """.ic terms that start the ring off its balanced DC point."""
    if "dco" in netlists.replaced:
        return []
    return [f"v({prefix}xring.s1p)={vdd:.4f}", f"v({prefix}xring.s1n)={vdd - 0.4:.4f}"]


def cycle_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    window_t = np.concatenate([[start], t[inside], [stop]])
    window_v = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(np.diff(window_t) * (window_v[1:] + window_v[:-1]) / 2) / (stop - start))


def tuning_run(netlists, folder, vdd, band, fine):
    """DCO frequency at one code, loaded by both output buffers, and the buffer
    gate voltages to start from."""
    codes = dict(zip(CODES[:12], bits(band, 4) + bits(fine, 8)))
    buffers = "out_buffer" not in netlists.replaced
    body = "\n".join([
        netlists.text(["dco"]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        *static_drivers(codes),
        "xdco " + " ".join(CODES[:12]) + " outp outn vdda 0 dco",
        "xbufp outp ck_main vdda 0 out_buffer",
        "xbufn outn ck_tile vdda 0 out_buffer",
        "cwmain ck_main 0 5f",
        "cwtile ck_tile 0 5f",
        *([".ic " + " ".join(ring_start(netlists, "xdco.", vdd))]
          if ring_start(netlists, "xdco.", vdd) else []),
    ])
    names = ["outp", "outn"] + (["gate_p", "gate_n"] if buffers else [])
    save = ["v(outp)", "v(outn)"] + (["v(xbufp.gate)", "v(xbufn.gate)"] if buffers else [])
    stem = f"tune_b{band}_f{fine}"
    deck = folder / f"{stem}.cir"
    deck.write_text(deck_text(f"* DCO tuning, band {band} fine {fine}", body, TUNING_TIME,
                              save, f"{stem}.txt"))
    run_ngspice(deck, folder / f"{stem}.log")
    data = measure.load_wrdata(folder / f"{stem}.txt", names)
    t, outp = data["outp"]
    difference = outp - data["outn"][1]
    keep = t >= TUNING_SKIP
    frequency = measure.frequency(t[keep], difference[keep], 0.0)

    # The operating point charges each coupling capacitor to the balanced ring
    # level, while the oscillating ring has another mean. Starting each buffer
    # gate shifted by the difference avoids waiting several high-pass time constants.
    gates = None
    if buffers:
        rises = measure.crossings(t[keep], difference[keep], 0.0, "rise")
        gates = []
        for ring, gate in (("outp", "gate_p"), ("outn", "gate_n")):
            mean = cycle_mean(t, data[ring][1], rises[0], rises[-1])
            gates.append(float(data[gate][1][0] - (mean - data[ring][1][0])))
    return frequency, gates


def tune(netlists, folder, vdd):
    """Largest band at or below the target at fine 32, then the fine step
    from codes 64 and 192 and the code for the target."""
    low, high = 0, 15
    found = None
    while low <= high:
        band = (low + high) // 2
        frequency, _ = tuning_run(netlists, folder, vdd, band, 32)
        note(f"band {band} fine 32: {frequency / 1e6:.2f} MHz")
        if frequency <= TARGET:
            found, low = band, band + 1
        else:
            high = band - 1
    if found is None:
        raise BenchError("band 0 at fine 32 is already above the target")

    f64, _ = tuning_run(netlists, folder, vdd, found, 64)
    f192, _ = tuning_run(netlists, folder, vdd, found, 192)
    step = (f192 - f64) / 128
    if step <= 0:
        raise BenchError(f"fine step {step / 1e6:.3f} MHz per LSB is not positive")
    fine = int(round(64 + (TARGET - f64) / step))
    if not 0 <= fine <= 255:
        raise BenchError(f"band {found} needs fine code {fine} for the target")
    frequency, gates = tuning_run(netlists, folder, vdd, found, fine)
    note(f"band {found}: {f64 / 1e6:.2f} MHz at 64, {f192 / 1e6:.2f} MHz at 192,"
         f" step {step / 1e6:.4f} MHz per LSB, fine {fine} gives {frequency / 1e6:.3f} MHz")
    if abs(frequency - TARGET) > 2 * step:
        raise BenchError(f"fine {fine} gives {frequency / 1e6:.3f} MHz, over two steps from the target")
    return found, fine, step, gates, f64


def tdc_step(netlists, folder, vdd):
    """TDC step from the slope of the count against stop minus start."""
    offsets = np.arange(-6, 7, 2) * 30e-12
    start = 5e-9
    edge = 100e-12
    ref = [(0.0, 0.0)]
    stop = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = start + k * T_REF
        ref += [(rise, 0.0), (rise + edge, vdd), (rise + T_REF / 2, vdd),
                (rise + T_REF / 2 + edge, 0.0)]
        stop += [(rise + offset, 0.0), (rise + offset + edge, vdd),
                 (rise + offset + T_REF / 4, vdd), (rise + offset + T_REF / 4 + edge, 0.0)]

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    run_time = start + len(offsets) * T_REF
    body = "\n".join([
        netlists.text([]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        f"vstart start_source 0 {pwl(ref)}",
        f"vstop stop_source 0 {pwl(stop)}",
        "xstartbuf start_source 0 0 vddd vddd start sky130_fd_sc_hd__clkbuf_4",
        buffer_cell("stopbuf", "stop_source", "stop"),
        *static_drivers({"cal1": 0, "cal0": 0, "ckp": 0, "ckn": 0}),
        "xtdc start stop cal1 cal0 ckp ckn " + " ".join(TDC_BITS) + " vdda 0 tdc",
        *[f"cq{k} q{k} 0 2f" for k in range(32)],
    ])
    deck = folder / "tdc_step.cir"
    names = ["start", "stop"] + TDC_BITS
    deck.write_text(deck_text("* TDC step", body, run_time,
                              [f"v({name})" for name in names], "tdc_step.txt"))
    run_ngspice(deck, folder / "tdc_step.log")
    data = measure.load_wrdata(folder / "tdc_step.txt", names)
    t = data["start"][0]
    starts = measure.crossings(*data["start"], vdd / 2, "rise")
    stops = measure.crossings(*data["stop"], vdd / 2, "rise")
    if len(starts) != len(offsets) or len(stops) != len(offsets):
        raise BenchError("TDC step deck lost start or stop edges")
    delays = stops - starts
    counts = []
    for rise in starts:
        sample = rise + T_REF / 2 - 1e-9
        counts.append(sum(int(np.interp(sample, t, data[name][1]) > vdd / 2)
                          for name in TDC_BITS))
    counts = np.array(counts)
    inside = (counts > 0) & (counts < 32)
    if inside.sum() < 6:
        raise BenchError(f"TDC counts {counts.tolist()} leave too few points off the rails")
    slope, intercept = np.polyfit(delays[inside], counts[inside], 1)
    if slope <= 0:
        raise BenchError(f"TDC count falls with a later stop: counts {counts.tolist()}")
    sources = start + np.arange(len(offsets)) * T_REF + edge / 2
    buffer_delay = float(np.mean(starts - sources))
    zero = float((TDC_CENTRE - intercept) / slope)
    note(f"TDC counts {counts.tolist()} for stop delays "
         f"{[round(d * 1e12) for d in delays]} ps, count 16 at {zero * 1e12:.1f} ps,"
         f" clkbuf_4 delay {buffer_delay * 1e12:.1f} ps")
    return 1 / slope, zero, buffer_delay


def divider_delay(netlists, folder, vdd, frequency=TARGET, run_time=70e-9):
    """Mean delay from a ck rise to the div rise it causes, dividing by 16."""
    period = 1 / frequency
    edge = 30e-12
    body = "\n".join([
        netlists.text([]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        f"vck ck_source 0 pulse(0 {vdd} 1n {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        "xckbuf ck_source 0 0 vddd vddd ck sky130_fd_sc_hd__clkbuf_4",
        "cwck ck 0 5f",
        *static_drivers(dict(zip(CODES[12:], bits(RATIO, 5)), align=0)),
        "xdiv ck " + " ".join(CODES[12:]) + " align div vdda 0 divider",
        "cwdiv div 0 10f",             # TDC stop input and wire
    ])
    deck = folder / "divider_fit.cir"
    deck.write_text(deck_text("* divider delay", body, run_time, ["v(ck)", "v(div)"],
                              "divider_fit.txt"))
    run_ngspice(deck, folder / "divider_fit.log")
    data = measure.load_wrdata(folder / "divider_fit.txt", ["ck", "div"])
    clocks = measure.crossings(*data["ck"], vdd / 2, "rise")
    divs = measure.crossings(*data["div"], vdd / 2, "rise")
    divs = divs[divs > clocks[0]] if len(clocks) else divs
    if len(divs) < 3:
        raise BenchError(f"{len(divs)} divider edges in the divider deck")

    # The count starts from its operating point, so the first period is short.
    ratios = np.diff(divs)[1:] / period
    divs = divs[1:]
    if np.any(np.abs(ratios - RATIO) > 0.5):
        raise BenchError(f"divider periods of {np.round(ratios, 2).tolist()} ck cycles")
    delays = [d - clocks[clocks < d][-1] for d in divs]
    delay = float(np.mean(delays))
    note(f"divider: ck to div {delay * 1e12:.1f} ps over {len(delays)} edges")
    return delay


# STEP B: THE CLOSED LOOP

def build_logic(folder, band, fine, tdc_norm, dco_norm, lead=None):
    """Compile the RTL for d_cosim with the registers as top parameters, with
    the aligned reference stimulus when a lead is given."""
    values = dict(GAINS, BAND=band, FINE=fine, N=RATIO, TDC_NORM=tdc_norm, DCO_NORM=dco_norm)
    sources = [ROOT / "rtl" / name for name in RTL]
    top = "pll_cosim"
    if lead is not None:
        top = "loop_stimulus"
        values.update(PERIOD=int(round(T_REF * 1e12)), LEAD=int(round(lead * 1e12)))
        sources.append(ROOT / "benches" / "ref_align.sv")
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in values.items()]
    command += [str(name) for name in sources]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stdout.strip())
    return image


def loop_deck(netlists, folder, name, vdd, image, band, fine, gates, first_ref, run_time,
              hold_reset):
    """The closed loop. With first_ref None the reference comes from the
    aligned stimulus inside the logic image."""
    codes = dict(zip(CODES, bits(band, 4) + bits(fine, 8) + bits(RATIO, 5)))
    aligned = first_ref is None
    logic_in = ["refck", "reset_n", "enable"] + TDC_BITS + (["div"] if aligned else [])
    logic_out = CODES + ["align", "lock"] + COUNT_BITS
    digital_in = [f"{net}_d" for net in logic_in]
    digital_out = [f"{net}_d" for net in logic_out]
    driven = CODES + ["align"]
    # The VVP sees no event from an input that starts low, so reset falls after time zero.
    reset = f"pwl(0 {vdd} 20p {vdd} 30p 0" + (")" if hold_reset else f" 200p 0 210p {vdd})")
    edge = 100e-12

    lines = [
        netlists.text(["dco", "pll_analog"]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",

        "* REFERENCE",
        *([f"vref ref_source 0 pulse(0 {vdd} {first_ref:.6g} {edge} {edge}"
           f" {T_REF / 2 - edge:.6g} {T_REF:.6g})"] if not aligned else [
            "aref [ref_out_d] [ref_source] ref_bridge",
            f".model ref_bridge dac_bridge out_low=0 out_high={vdd} t_rise={edge:.6g}"
            f" t_fall={edge:.6g}",
            "rref ref_source 0 1meg"]),
        "xrefbuf ref_source 0 0 vddd vddd refck sky130_fd_sc_hd__clkbuf_4",

        "* LOGIC",
        f"vreset reset_n 0 {reset}",
        f"venable enable 0 {vdd}",
        f"alogic_in [{' '.join(logic_in)}] [{' '.join(digital_in)}] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}"
        " rise_delay=10p fall_delay=10p",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out + (['ref_out_d'] if aligned else []))}]"
        " logic",
        # ngspice lowers the case of model strings, so the image is named from the run folder.
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=10p',
        f"alogic_out [{' '.join(digital_out)}] [{' '.join(net + '_a' for net in logic_out)}]"
        " from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        *[buffer_cell(f"drive_{net}", f"{net}_a", net) for net in driven],
        *static_drivers({"cal1": 0, "cal0": 0, "sel": 1, "ref_lost": 0}),

        "* ANALOG",
        "xpll refck " + " ".join(driven) + " cal1 cal0 sel ref_lost " + " ".join(TDC_BITS)
        + " div tile_clk vdda 0 pll_analog",
        "xtile tile_clk 0 0 vddd vddd tile_out sky130_fd_sc_hd__clkbuf_16",
        "cwtile tile_clk 0 200f",
        "ctileout tile_out 0 5f",

        "* START",
        # The logic drives nothing during the operating point, so the code bits
        # are preset here and the logic takes over within the first picoseconds.
        ".ic " + " ".join(f"v({net})={vdd if value else 0}" for net, value in codes.items()),
        *([".ic " + " ".join(ring_start(netlists, "xpll.xdco.", vdd))]
          if ring_start(netlists, "xpll.xdco.", vdd) else []),
        *([f".ic v(xpll.xbufp.gate)={gates[0]:.5f} v(xpll.xbufn.gate)={gates[1]:.5f}"]
          if gates else []),
    ]
    fine_bits = CODES[4:12]
    save = ["v(refck)", "v(div)", "v(xpll.ck_main)", "v(lock_a)", "i(vdda)"] + \
        [f"v({net}_a)" for net in COUNT_BITS] + [f"v({net})" for net in fine_bits]
    names = ["refck", "div", "ck_main", "lock", "idd"] + COUNT_BITS + fine_bits
    deck = folder / f"{name}.cir"
    data = f"{name}.txt"
    deck.write_text(deck_text(f"* closed loop, {name}", "\n".join(lines), run_time, save, data))
    run_ngspice(deck, folder / f"{name}.log")
    return measure.load_wrdata(folder / data, names)


def cycle_data(data, vdd, tap):
    """Per reference cycle: edge times, TDC codes, lock flags, fine codes and
    divider phase errors in TDC steps."""
    t = data["refck"][0]
    refs = measure.crossings(*data["refck"], vdd / 2, "rise")
    if len(refs) < 2:
        raise BenchError(f"{len(refs)} reference edges in the loop run")
    divs = measure.crossings(*data["div"], vdd / 2, "rise")
    paired_refs, errors = measure.phase_pairs(refs, divs, T_REF)

    # Codes are read just before the next reference edge, well after the falling-edge capture.
    samples = refs[:-1] + T_REF - 1e-9
    codes = np.zeros(len(samples), dtype=int)
    for weight, name in zip([32, 16, 8, 4, 2, 1], COUNT_BITS):
        codes += weight * (np.interp(samples, t, data[name][1]) > vdd / 2)
    flags = (np.interp(samples, t, data["lock"][1]) > vdd / 2).astype(int)
    fine = np.zeros(len(samples), dtype=int)
    if "f0" in data:
        for k in range(8):
            fine += (1 << k) * (np.interp(samples, *data[f"f{k}"]) > vdd / 2)
    return {"refs": refs, "codes": codes, "flags": flags, "fine": fine,
            "errors_steps": errors / tap, "error_times": paired_refs,
            "first_lock": int(np.argmax(flags)) if flags.any() else -1}


def loop_figures(data, vdd, tap):
    figures = cycle_data(data, vdd, tap)
    refs = figures["refs"]
    if len(refs) < LOCK_CYCLES + 2:
        raise BenchError(f"{len(refs)} reference edges in the loop run, the criterion needs"
                         f" {LOCK_CYCLES + 2}")
    window_start, window_stop = refs[-LOCK_CYCLES - 1], refs[-1]
    t_main, v_main = data["ck_main"]
    inside = (t_main >= window_start) & (t_main <= window_stop)
    figures["mean_frequency"] = measure.frequency(t_main[inside], v_main[inside], vdd / 2)
    figures["locked"] = lock_criterion(figures["codes"], figures["flags"],
                                       figures["mean_frequency"])
    figures["first_window"] = settle_cycles(figures["codes"])
    power = measure.average_power(*data["idd"], vdd, window_start, window_stop, sign=-1.0,
                                  allow_negative=True)
    figures["power_mw"] = power * 1e3
    return figures


def report_cycles(figures):
    errors = figures["errors_steps"]
    note(f"phase error per cycle {np.round(errors, 2).tolist()} steps")
    note(f"TDC codes {figures['codes'].tolist()}")
    note(f"fine codes {figures['fine'].tolist()}")
    note(f"lock asserted after {figures['first_lock']} reference cycles")


def pilot_run(netlists, folder, vdd, image, band, fine, gates, tap):
    """Delay of the reference source that puts its first edge 12 TDC steps
    ahead of a divider edge, from a run with the logic held in reset."""
    with Timed("pilot"):
        pilot = loop_deck(netlists, folder, "pilot", vdd, image, band, fine, gates, 10e-9,
                          PILOT_TIME, hold_reset=True)
        refs = measure.crossings(*pilot["refck"], vdd / 2, "rise")
        divs = measure.crossings(*pilot["div"], vdd / 2, "rise")
        if len(refs) == 0:
            raise BenchError("no reference edge in the pilot run")
        buffer_delay = refs[0] - 10e-9 - 50e-12
        later = divs[divs >= FIRST_REF + PHASE_STEPS * tap]
        if len(later) == 0:
            raise BenchError("the divider gives no edge in the pilot run")
        if len(divs) >= 2:
            note(f"pilot: divider period {np.median(np.diff(divs)) * 1e9:.4f} ns")
        target_ref = later[0] - PHASE_STEPS * tap
        first_ref = target_ref - buffer_delay - 50e-12
        note(f"pilot: divider edge at {later[0] * 1e9:.4f} ns, ref buffer"
             f" {buffer_delay * 1e12:.1f} ps, first ref source edge {first_ref * 1e9:.4f} ns")
    return first_ref


def registers(tap, step):
    tdc_norm = int(round(128 * tap / TAP_NOMINAL))
    dco_norm = int(round(128 * STEP_NOMINAL / step))
    if not (0 < tdc_norm < 256 and 0 < dco_norm < 256):
        raise BenchError(f"normalisation out of range: tdc {tdc_norm}, dco {dco_norm}")
    return tdc_norm, dco_norm


def corner_steps(netlists, folder, vdd):
    """Tuning, TDC step and divider delay on transistors, as three ngspice
    processes at once."""
    def timed(name, function):
        with Timed(name):
            return function(netlists, folder, vdd)

    with ThreadPoolExecutor(max_workers=3) as pool:
        tuning = pool.submit(timed, "tuning", tune)
        tdc = pool.submit(timed, "tdc step", tdc_step)
        divider = pool.submit(timed, "divider fit", divider_delay)
        return tuning.result(), tdc.result(), divider.result()


def settling_run(folder, header, leaves, vdd, band, fine, step, f64, delay, tap, cycles,
                 low_swing=True, tdc=None):
    """Settling run, behavioural oscillator and divider fitted at the corner."""
    import loop_behavioural
    folder.mkdir(parents=True, exist_ok=True)
    standins = loop_behavioural.fitted_netlist(band, f64, step, delay, low_swing=low_swing,
                                               tdc=tdc)
    if tdc:
        note("settling run: TDC replaced by a stand-in with the measured step and zero")
    netlists = Netlists(folder, header, leaves, standins)
    note("settling run: " + ("low-swing oscillator stand-in into the transistor output buffers"
                             if low_swing else "output buffers replaced by stand-ins as well"))
    image = build_logic(folder, band, fine, *registers(tap, step))
    first_ref = pilot_run(netlists, folder, vdd, image, band, fine, None, tap)
    with Timed("settling run"):
        data = loop_deck(netlists, folder, "settling", vdd, image, band, fine, None, first_ref,
                         first_ref + cycles * T_REF, hold_reset=False)
    cycles_seen = cycle_data(data, vdd, tap)
    note("settling run, behavioural oscillator and divider fitted at the corner")
    report_cycles(cycles_seen)
    return loop_figures(data, vdd, tap)


def reference_lead(tap, zero, buffer_delay, start_error=LOCKED_STEPS):
    """Lead of the digital reference edge over the next divider edge that puts
    the clkbuf_4 output start_error TDC steps ahead of the count-16 point. The
    two bridges add 10 ps each and the 100 ps ramp crosses mid-supply after 50 ps."""
    return 20e-12 + 50e-12 + buffer_delay + zero + start_error * tap


def locked_run(folder, header, leaves, vdd, band, fine, step, gates, tap, zero, buffer_delay,
               cycles):
    """Ten reference cycles on transistors, started in lock."""
    folder.mkdir(parents=True, exist_ok=True)
    netlists = Netlists(folder, header, leaves, None)
    lead = reference_lead(tap, zero, buffer_delay)
    note(f"locked run: reference lead {lead * 1e12:.0f} ps for {LOCKED_STEPS} steps")
    image = build_logic(folder, band, fine, *registers(tap, step), lead=lead)
    with Timed("transistor run"):
        data = loop_deck(netlists, folder, "locked", vdd, image, band, fine, gates, None,
                         (cycles + 4) * T_REF, hold_reset=False)
    figures = cycle_data(data, vdd, tap)
    codes, fines = figures["codes"][:cycles], figures["fine"][:cycles]

    # The lists carry a prefix so that the lock transient plot reads the settling run only.
    prefix = "ten reference cycles on transistors, started in lock:"
    note(f"{prefix} first reference edge at {figures['refs'][0] * 1e9:.3f} ns")
    note(f"{prefix} phase error per cycle"
         f" {np.round(figures['errors_steps'][:cycles], 2).tolist()} steps")
    note(f"{prefix} TDC codes {figures['codes'].tolist()}")
    note(f"{prefix} fine codes {figures['fine'].tolist()}")
    if len(codes) < max(cycles, 1):
        raise BenchError(f"{len(figures['codes'])} reference cycles in the locked run,"
                         f" {cycles} wanted")
    refs = figures["refs"]
    power = measure.average_power(*data["idd"], vdd, refs[0], refs[cycles], sign=-1.0,
                                  allow_negative=True)
    return {"count_ok": count_check(codes), "sign_ok": sign_check(codes, fines, fine),
            "power_mw": power * 1e3, "codes": codes, "fine": fines}


def run_folder(folder, header):
    """The resolved run folder, the header (built for tt when none is given) and its supply."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = default_header(folder)
    return folder, header, header_vdd(header)


def run_bench(folder, header=None, leaves=None, fixed=None, cycles=RUN_CYCLES,
              locked_cycles=LOCKED_CYCLES, runs=("settling", "transistor"), low_swing=True,
              tdc_standin=False):
    """Two-run form: the settling run and the transistor run started in lock,
    side by side after the corner steps."""
    folder, header, vdd = run_folder(folder, header)
    netlists = Netlists(folder, header, leaves, None)

    try:
        if fixed:
            band, fine, step, gates, f64, tap, zero, buffer_delay, delay = fixed
        else:
            (band, fine, step, gates, f64), (tap, zero, buffer_delay), delay = \
                corner_steps(netlists, folder, vdd)
        note(f"tap {tap * 1e12:.2f} ps, fine step {step / 1e6:.4f} MHz, band {band}, fine {fine},"
             f" f64 {f64 / 1e6:.3f} MHz, divider delay {delay * 1e12:.1f} ps,"
             f" registers tdc_norm {registers(tap, step)[0]} dco_norm {registers(tap, step)[1]}")

        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = locked = None
            if "settling" in runs:
                settling = pool.submit(settling_run, folder / "settling", header, leaves, vdd,
                                       band, fine, step, f64, delay, tap, cycles, low_swing,
                                       (tap, zero) if tdc_standin else None)
            if "transistor" in runs:
                locked = pool.submit(locked_run, folder / "transistor", header, leaves, vdd, band,
                                     fine, step, gates, tap, zero, buffer_delay, locked_cycles)
            settled = settling.result() if settling else None
            started = locked.result() if locked else None
    except (BenchError, MeasureError) as error:
        note(f"loop bench failed: {error}")
        return 1

    if settled is None or started is None:
        note("one of the two runs was left out, so no figures are printed")
        return 1
    first_in_window = settled["first_window"]
    locked_figure = int(settled["locked"] and started["count_ok"] and started["sign_ok"])
    note(f"settling run: mean frequency {settled['mean_frequency'] / 1e6:.4f} MHz over the last"
         f" {LOCK_CYCLES} cycles")
    print(f"locked = {locked_figure}")
    print(f"power_mw = {started['power_mw']:.4g}")
    print(f"settle_locked = {settled['locked']}")
    print(f"count_ok = {started['count_ok']}")
    print(f"sign_ok = {started['sign_ok']}")
    print(f"settle_cycles_to_lock = {first_in_window}")
    return 0


def run_single(folder, header=None, leaves=None, standins=None, fixed_tuning=None,
              fixed_tap=None, fixed_first_ref=None, cycles=RUN_CYCLES):
    folder, header, vdd = run_folder(folder, header)
    netlists = Netlists(folder, header, leaves, standins)

    try:
        with Timed("tuning"):
            if fixed_tuning:
                band, fine, step, gates = fixed_tuning[:4]
            else:
                band, fine, step, gates, _ = tune(netlists, folder, vdd)
        with Timed("tdc step"):
            tap = fixed_tap or tdc_step(netlists, folder, vdd)[0]
        tdc_norm = int(round(128 * tap / TAP_NOMINAL))
        dco_norm = int(round(128 * STEP_NOMINAL / step))
        if not (0 < tdc_norm < 256 and 0 < dco_norm < 256):
            raise BenchError(f"normalisation out of range: tdc {tdc_norm}, dco {dco_norm}")
        note(f"tap {tap * 1e12:.2f} ps, fine step {step / 1e6:.4f} MHz, band {band}, fine {fine},"
             f" registers tdc_norm {tdc_norm} dco_norm {dco_norm}")
        image = build_logic(folder, band, fine, tdc_norm, dco_norm)

        if fixed_first_ref:
            first_ref = fixed_first_ref
        else:
            first_ref = pilot_run(netlists, folder, vdd, image, band, fine, gates, tap)

        with Timed("loop"):
            run_time = first_ref + cycles * T_REF
            data = loop_deck(netlists, folder, "loop", vdd, image, band, fine, gates, first_ref,
                             run_time, hold_reset=False)
        report_cycles(cycle_data(data, vdd, tap))
        figures = loop_figures(data, vdd, tap)
    except (BenchError, MeasureError) as error:
        note(f"loop bench failed: {error}")
        return 1

    note(f"mean fine code {figures['fine'][-LOCK_CYCLES:].mean():.2f} and mean frequency"
         f" {figures['mean_frequency'] / 1e6:.4f} MHz over the last {LOCK_CYCLES} cycles")
    print(f"locked = {figures['locked']}")
    print(f"power_mw = {figures['power_mw']:.4g}")
    return 0


def main():
    parser = argparse.ArgumentParser(
        description="Closed loop at one corner: settling run with fitted stand-ins and ten"
                    " reference cycles on transistors started in lock.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="leaf netlist, or comma-separated leaf files")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES,
                        help="reference cycles of the settling run (or of the --single run)")
    parser.add_argument("--locked-cycles", type=int, default=LOCKED_CYCLES,
                        help="reference cycles of the transistor run started in lock")
    parser.add_argument("--only", choices=["settling", "transistor"], default=None,
                        help="run one of the two closed-loop runs, while designing")
    parser.add_argument("--preset", default="",
                        help="band,fine,step_hz,tap_s[,gate_p,gate_n] from an earlier run at the"
                             " same corner, to skip the corner steps while designing")
    parser.add_argument("--corner-fit", default="",
                        help="f64_hz,tdc_zero_s,clkbuf_delay_s,divider_delay_s to go with"
                             " --preset (defaults from the typical corner)")
    parser.add_argument("--full-swing", action="store_true",
                        help="replace the output buffers in the settling run as well")
    parser.add_argument("--tdc-standin", action="store_true",
                        help="replace the TDC in the settling run by a fitted stand-in as well")
    parser.add_argument("--single", action="store_true",
                        help="one run of the whole transistor loop from a 12-step error")
    parser.add_argument("--first-ref", type=float, default=None,
                        help="reference source delay from an earlier pilot (--single only)")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by stand-ins (dco, out_buffer,"
                             " divider, tdc, clock_switch) in a --single run")
    arguments = parser.parse_args()

    if not arguments.netlist and not arguments.behavioural:
        note("no leaf netlist: set SIGNOFF_NETLIST or pass --netlist")
        return 2
    leaves = [name for name in (arguments.netlist or "").split(",") if name]
    values = [float(value) for value in arguments.preset.split(",") if value]

    if arguments.single:
        standins = None
        if arguments.behavioural:
            import loop_behavioural
            blocks = [name for name in arguments.behavioural.split(",") if name]
            base = TARGET - 52e6 * 7 - STEP_NOMINAL * 131.37
            standins = loop_behavioural.standin_netlist(blocks, base)
        fixed_tuning = fixed_tap = None
        if values:
            gates = values[4:6] if len(values) >= 6 else None
            fixed_tuning = (int(values[0]), int(values[1]), values[2], gates)
            fixed_tap = values[3]
        return run_single(Path(arguments.dir), header=arguments.header, leaves=leaves,
                          standins=standins, fixed_tuning=fixed_tuning, fixed_tap=fixed_tap,
                          fixed_first_ref=arguments.first_ref, cycles=arguments.cycles)

    fixed = None
    if values:
        band, fine, step, tap = int(values[0]), int(values[1]), values[2], values[3]
        gates = values[4:6] if len(values) >= 6 else None
        fit = [float(value) for value in arguments.corner_fit.split(",") if value]
        f64, zero, buffer_delay, delay = fit if fit else (
            TARGET - (fine - 64) * step, 12e-12, 101.7e-12, 300e-12)
        fixed = (band, fine, step, gates, f64, tap, zero, buffer_delay, delay)
    runs = (arguments.only,) if arguments.only else ("settling", "transistor")
    return run_bench(Path(arguments.dir), header=arguments.header, leaves=leaves, fixed=fixed,
                     cycles=arguments.cycles, locked_cycles=arguments.locked_cycles, runs=runs,
                     low_swing=not arguments.full_swing, tdc_standin=arguments.tdc_standin)


if __name__ == "__main__":
    sys.exit(main())
