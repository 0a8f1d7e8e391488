#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
import levels  # noqa: E402
from measure import MeasureError, differential_peak, frequency, load_wrdata  # noqa: E402

BANDS = 16
FINE_CODES = (0, 255)
WINDOW_MHZ = (400.0, 800.0)
SUPPLY_STEP = 0.01

# Transients are counted in cycles of a guessed period. A band run guesses
# from the runs before it (see band_runs), a target run from its target. The
# step is set for a ring GUESS_MARGIN faster than guessed, or BAND_ZERO_SPAN
# faster where the guess may be a whole band span slow, so that it still gets
# 50 steps a cycle. The first run spans 35 ns in steps for 500 MHz, above the
# lowest band at every corner.
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 2
MEASURE_CYCLES = 5
GUESS_MARGIN = 1.1
BAND_ZERO_SPAN = 1.6      # fine 255 over fine 0 in band 0, an upper bound
FIRST_STEP = 40e-12
FIRST_STOP = 35e-9
FIRST_START = 5e-9
PREVIOUS = "previous"     # guess from the run before, which may be a band span slower



# FIGURES

def _band_table(table):
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("band table is not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasureError("band table must have one row of (fine 0, fine 255) per band, two bands at least")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("band table holds a missing, infinite or non-positive frequency")
    if np.any(table[:, 1] <= table[:, 0]):
        raise MeasureError("a band does not rise from fine code 0 to 255")
    return table


def covered_ranges(table):
    """Merged frequency intervals covered by the bands, lowest first."""
    table = _band_table(table)
    ranges = []
    for low, high in sorted(map(tuple, table)):
        if ranges and low <= ranges[-1][1]:
            ranges[-1][1] = max(ranges[-1][1], high)
        else:
            ranges.append([low, high])
    return [tuple(r) for r in ranges]


def cover(table, window=WINDOW_MHZ):
    """(low, high) of the continuous range that covers most of the window.

    A gap inside the window splits the range, so one of the two figures then
    fails its limit."""
    low, high = window
    best = None
    for start, stop in covered_ranges(table):
        share = min(stop, high) - max(start, low)
        distance = 0.0 if share > 0 else min(abs(start - high), abs(stop - low))
        key = (share > 0, share if share > 0 else -distance)
        if best is None or key > best[0]:
            best = (key, (start, stop))
    return best[1]


def overlap_min_pct(table, window=WINDOW_MHZ):
    """Least overlap of adjacent bands as a percentage of the lower band's span.

    Only pairs whose two bands both reach into the window count. A gap gives a
    negative overlap."""
    table = _band_table(table)
    low, high = window
    reach = (table[:, 1] >= low) & (table[:, 0] <= high)
    shares = []
    for band in range(len(table) - 1):
        if reach[band] and reach[band + 1]:
            overlap = min(table[band, 1], table[band + 1, 1]) - max(table[band, 0], table[band + 1, 0])
            shares.append(100.0 * overlap / (table[band, 1] - table[band, 0]))
    if not shares:
        raise MeasureError("fewer than two adjacent bands reach the window")
    return float(min(shares))


def swing_error_pct(swings, set_values):
    """Largest deviation of the swing from its set value, in percent."""
    swings = np.asarray(swings, dtype=float)
    set_values = np.asarray(set_values, dtype=float)
    if swings.ndim != 1 or swings.shape != set_values.shape or len(swings) == 0:
        raise MeasureError("swing and set value lists must be equal and not empty")
    if not (np.all(np.isfinite(swings)) and np.all(np.isfinite(set_values))) or np.any(set_values <= 0):
        raise MeasureError("swing or set value missing or not positive")
    return float(np.max(np.abs(swings / set_values - 1.0)) * 100.0)


def supply_sensitivity(f_low, f_nominal, f_high, step=SUPPLY_STEP):
    """Frequency change in percent per percent of supply, from runs at -step and +step."""
    values = np.array([f_low, f_nominal, f_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or not 0 < step < 0.5:
        raise MeasureError("supply sensitivity needs three positive frequencies and a small step")
    return float(abs(f_high - f_low) / (2 * step * 100) / f_nominal * 100)


def transient(f_guess_mhz):
    """(step, start of measurement, stop) in seconds for a ring near f_guess_mhz."""
    if f_guess_mhz is None:
        return FIRST_STEP, FIRST_START, FIRST_STOP
    if not math.isfinite(f_guess_mhz) or f_guess_mhz <= 0:
        raise MeasureError("frequency guess must be positive")
    period = 1 / (f_guess_mhz * 1e6 * GUESS_MARGIN)
    step = period / STEPS_PER_CYCLE
    return step, SETTLE_CYCLES * period, (SETTLE_CYCLES + MEASURE_CYCLES) * period


def choose_code(table, target):
    """(band, fine code) expected to give target, the band with target nearest its middle.

    A target outside every band takes the nearest end of the table, so the
    swing and supply runs still go ahead and the cover figures show the miss."""
    table = _band_table(table)
    best = None
    for band, (low, high) in enumerate(table):
        if low <= target <= high:
            middle = abs((target - low) / (high - low) - 0.5)
            if best is None or middle < best[0]:
                fine = round(FINE_CODES[0] + (target - low) / (high - low) * (FINE_CODES[1] - FINE_CODES[0]))
                best = (middle, band, int(fine))
    if best is not None:
        return best[1], best[2]
    if target < table[:, 0].min():
        return int(np.argmin(table[:, 0])), FINE_CODES[0]
    if target > table[:, 1].max():
        return int(np.argmax(table[:, 1])), FINE_CODES[1]
    raise MeasureError(f"{target:.0f} MHz falls in a gap between bands")


# DECKS

def kit_library():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    if ".subckt sky130_fd_sc_hd__buf_2" in netlist:
        return None
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def bits(band, fine):
    band_bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    fine_bits = [(fine >> k) & 1 for k in range(7, -1, -1)]
    return band_bits + fine_bits


PINS = ["b3", "b2", "b1", "b0", "f7", "f6", "f5", "f4", "f3", "f2", "f1", "f0"]


def band_runs(vdd):
    """Band runs in rising band order, each with the period it guesses.

    A guess is an ngspice expression of earlier periods, which are kept in
    variables because every plot is destroyed after its run, and how much
    faster than that the ring may be. Band k at fine 0 lies below band k-1 at
    fine 255 while the bands overlap, and band k's span is taken to be no
    wider than band k-1's, which holds as the bands narrow towards the top."""
    runs = []
    for band in range(BANDS):
        low = f"$period_{label(band, FINE_CODES[0])}"
        if band == 0:
            guesses = (None, (low, BAND_ZERO_SPAN))
        else:
            below_low, below_high = (f"$period_{label(band - 1, fine)}" for fine in FINE_CODES)
            guesses = ((below_high, 1.0), (f"{low} * {below_high} / {below_low}", 1.0))
        for fine, guess in zip(FINE_CODES, guesses):
            runs.append((label(band, fine), band, fine, vdd, guess))
    return runs


def label(band, fine):
    return f"band{band:02d}_fine{fine:03d}"


def deck(name, vdd, runs, root):
    """One deck with a transient for each (label, band, fine, supply, guess) in runs.

    guess is a frequency in MHz, (ngspice expression for the period from
    earlier runs, how much faster the ring may be), PREVIOUS, or None for the
    first run."""
    library = kit_library()
    have = levels.defined([os.environ["SIGNOFF_NETLIST"]])
    s1p, s1n = (levels.ring_node(node, have) for node in ("s1p", "s1n"))
    first = runs[0]
    lines = [
        f"* osc {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]
    if library is not None:
        lines.append(f".include {library}")
    lines += [
        *(f".include {path}" for path in levels.files(["dco"], have)),
        "",
        f"vdd vdd 0 dc {first[3]:.6f}",
    ]

    # Codes through kit buffers
    level = bits(first[1], first[2])
    for pin, bit in zip(PINS, level):
        lines.append(f"v{pin} s{pin} 0 dc {first[3] * bit:.6f}")
        lines.append(f"xb{pin} s{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")

    lines += [
        "",
        "xdco " + " ".join(PINS) + " outp outn vdd 0 dco",
        "xbufp outp ckp vdd 0 out_buffer",
        "xbufn outn ckn vdd 0 out_buffer",
        "xloadp ckp 0 0 vdd vdd ckp_load sky130_fd_sc_hd__clkinv_4",
        "xloadn ckn 0 0 vdd vdd ckn_load sky130_fd_sc_hd__clkinv_4",
        "cwp ckp 0 10f",
        "cwn ckn 0 10f",
        "",
        "* The ring has a balanced DC point, so one stage is started off balance.",
        f".ic v({s1p})={first[3]:.4f} v({s1n})={first[3] - 0.4:.4f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
    ]
    previous = None
    for run_label, band, fine, supply, guess in runs:
        if guess == PREVIOUS:
            guess = (f"$period_{previous}", BAND_ZERO_SPAN)
        previous = run_label
        lines.append(f"alter vdd dc = {supply:.6f}")
        for pin, bit in zip(PINS, bits(band, fine)):
            lines.append(f"alter v{pin} dc = {supply * bit:.6f}")
        if isinstance(guess, tuple):
            # A failed measure leaves its period at zero, which stops the runs that guess from it.
            expression, ahead = guess
            lines += [
                f"let guess = {expression}",
                f"let step_next = guess / {ahead * GUESS_MARGIN * STEPS_PER_CYCLE:.4g}",
                f"let start_next = guess * {SETTLE_CYCLES}",
                f"let stop_next = guess * {SETTLE_CYCLES + MEASURE_CYCLES}",
                "set step = \"$&step_next\"",
                "set start = \"$&start_next\"",
                "set stop = \"$&stop_next\"",
                "tran $step $stop $start $step",
            ]
        else:
            step, start, stop = transient(guess)
            lines.append(f"tran {step:.4e} {stop:.4e} {start:.4e} {step:.4e}")
        lines += [
            f"wrdata {run_label}.txt v(outp) v(outn) v(xdco.vref) v(vdd)",
            "let rise_first = 0",
            "let rise_last = 0",
            "meas tran rise_first when v(outp)=v(outn) rise=1",
            "meas tran rise_last when v(outp)=v(outn) rise=3",
            "let period = (rise_last - rise_first) / 2",
            f"set period_{run_label} = \"$&period\"",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(workdir, name, vdd, runs, root):
    path = workdir / f"{name}.sp"
    path.write_text(deck(name, vdd, runs, root))
    for label, *_ in runs:
        (workdir / f"{label}.txt").unlink(missing_ok=True)
    with open(workdir / f"{name}.log", "w") as log:
        with cores.core():
            result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=log,
                                    stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}")
    return {label: measure_run(workdir / f"{label}.txt") for label, *_ in runs}


def measure_run(path):
    """(frequency in MHz, differential peak, set value VDD-Vref) of one transient."""
    data = load_wrdata(path, ["outp", "outn", "vref", "vdd"])
    t, outp = data["outp"]
    outn = data["outn"][1]
    difference = outp - outn
    if np.ptp(difference) < 0.05:
        raise MeasureError(f"{path.name}: the ring does not oscillate")
    f = frequency(t, difference, 0.0, skip=1) / 1e6
    swing = differential_peak(t, outp, outn)
    set_value = float(np.mean(data["vdd"][1] - data["vref"][1]))
    return f, swing, set_value


# BENCH

def run(workdir, vdd, root):
    table = np.zeros((BANDS, 2))
    swings, set_values = [], []
    results = simulate(workdir, "bands", vdd, band_runs(vdd), root)

    for band in range(BANDS):
        for column, fine in enumerate(FINE_CODES):
            f, swing, set_value = results[label(band, fine)]
            table[band, column] = f
            if WINDOW_MHZ[0] <= f <= WINDOW_MHZ[1]:
                swings.append(swing)
                set_values.append(set_value)
        print(f"band {band:2d}: {table[band, 0]:7.1f} to {table[band, 1]:7.1f} MHz", file=sys.stderr)

    runs = []
    for target in WINDOW_MHZ:
        band, fine = choose_code(table, target)
        for tag, supply in (("low", vdd * (1 - SUPPLY_STEP)), ("nom", vdd), ("high", vdd * (1 + SUPPLY_STEP))):
            runs.append((f"f{target:.0f}_{tag}", band, fine, supply, target))
    results = simulate(workdir, "targets", vdd, runs, root)

    sensitivities = []
    for target in WINDOW_MHZ:
        f_low, _, _ = results[f"f{target:.0f}_low"]
        f_nom, swing, set_value = results[f"f{target:.0f}_nom"]
        f_high, _, _ = results[f"f{target:.0f}_high"]
        swings.append(swing)
        set_values.append(set_value)
        sensitivities.append(supply_sensitivity(f_low, f_nom, f_high))
        print(f"target {target:.0f} MHz: {f_nom:.1f} MHz, swing {swing:.3f} V against {set_value:.3f} V, "
              f"{f_low:.1f} and {f_high:.1f} MHz at minus and plus 1 percent supply", file=sys.stderr)

    low, high = cover(table)
    return {
        "cover_low_mhz": low,
        "cover_high_mhz": high,
        "overlap_min_pct": overlap_min_pct(table),
        "swing_error_pct": swing_error_pct(swings, set_values),
        "supply_sensitivity": max(sensitivities),
    }


def main():
    began = time.monotonic()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"{name} is not set", file=sys.stderr)
            return 2
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not math.isfinite(vdd) or vdd <= 0:
        print("SIGNOFF_VDD is not a supply voltage", file=sys.stderr)
        return 2
    try:
        figures = run(workdir, vdd, Path.cwd().resolve())
    except (MeasureError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"osc bench wall time {time.monotonic() - began:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
