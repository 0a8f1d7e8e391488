#!/usr/bin/env python3
import argparse
import json
import math
import os
import resource
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import cores  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
from decks import (CODES, F_REF, MAX_STEP, SOLVER, T_REF, TDC_BITS, TDC_CENTRE,  # noqa: E402
                   Netlists, bits, buffer_cell, concurrently, deck_text, default_header, full_state,
                   header_vdd, initial_conditions, note, operating_point, run_ngspice,
                   static_drivers, tdc_step, tuning_run)
from decks import divider_delay as divider_fit  # noqa: E402
from decks import DeckError as BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ["pll_cosim.sv", "tdc_decode.sv", "loop_filter.sv", "sigma_delta.sv", "lock_detect.sv",
       "pll_logic.sv"]

# LOOP SETTINGS
# CI runs N = 16. Another division ratio is set through LOOP_N in the
# environment, and the band is then tuned for N times the reference.
RATIO = int(os.environ.get("LOOP_N", "16"))
TARGET = RATIO * F_REF
# A corner runs one ngspice process at a time unless LOOP_JOBS or --jobs
# allows more. CI gives it three.
JOBS = int(os.environ.get("LOOP_JOBS", "1"))
SETTLING_STEPS = 12               # starting phase error of the settling run, divider late
# The settling run ends once the lock criterion can hold, and this cap lies
# four times Kp/Ki (64 cycles) past its start, so a slow lock is seen.
SETTLING_CYCLES = 256
LOCKED_STEPS = 5                  # phase step of the run started in lock, divider late
LOCKED_CYCLES = 10
CODE_TOLERANCE = 1                # TDC LSB between a code and the phase on the waveforms
DITHER = 1                        # fine LSB of sigma-delta dither
LOCK_CYCLES = 20                  # window of the lock criterion
LOCK_WINDOW = 2                   # TDC LSB about the centre
FREQUENCY_TOLERANCE = 1e-3
TAP_NOMINAL = 34e-12
STEP_NOMINAL = 0.3e6
GAINS = {"KP_MANT": 176, "KP_SHIFT": 12, "KI_MANT": 22, "KI_SHIFT": 15}
SETTLING_SKIP = 0                 # divider rises before the aligned reference starts
LOCKED_SKIP = 1                   # one more, for the preset's open-loop window
MODEL_REACH = 6                   # fine codes either side of the preset that the model knows
TWIN_CYCLES = 5
TWIN_LIMIT = 0.1                  # TDC steps a cycle between the twin and the tuning
REFERENCE_RAMP = 100e-12          # edges of the reference bridge
LOGIC_DELAY = 10e-12              # of every d_cosim output
REFERENCE_START = "reference_start.txt"   # first reference rise, written by the stimulus
EDGE_TOLERANCE = 0.05e-12         # half the finest step that a twin's deck writes an edge in
FRACTION_BITS = 4                 # of the logic's preset word
HOLD_TIME = 1e-9                  # preset held on the code bits while d_cosim starts

# TIME STEPS
SETTLING_STEP = 200e-12           # 100 steps a reference cycle, the fastest clock of that deck
BAND_TIME = 50e-9                 # ranks the bands; 0.04% below 80 ns at ff
BAND_RATIO = 1.07                 # between neighbouring bands, until two runs give it
SETTLE_TIME = 300e-9              # the output buffers' self-bias settles with about 50 ns
SHORT_TIME = 150e-9               # code 192, whose drift from here on is code 64's within 0.1% of the step
LOADED_TIME = 60e-9               # two divider periods after the first rise

# HELD OPERATING POINTS
# With every node held and KLU, the operating point's direct Newton attempt
# ran out its 100 iterations at tt and ss before dynamic gmin stepping found
# the point. Gmin stepping starts from zero, so without that attempt the
# twin's deck at tt reached the same point to ten digits 33 s sooner. The
# transistor run, on the default solver, converges directly and keeps it.
GMIN_FIRST = True

# TRUNCATION ERROR
# ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device. The
# transistor run keeps 7, the default that the tuning runs setting its preset
# integrate the ring at: at 1 its ring ran 0.3 to 0.5 MHz faster than at 7
# (1 to 1.5 LSB at tt), which is how far its open-loop window read above the
# run on the loop's loads. The settling run keeps 1, because at its 200 ps
# step a trtol of 7 scattered the reference and divider edges by tens of ps.
TRTOL = 7

COUNT_BITS = [f"c{k}" for k in range(5, -1, -1)]


class Timed:
    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.start = time.monotonic()
        return self

    def __exit__(self, *exception):
        self.seconds = time.monotonic() - self.start
        note(f"step {self.name}: {self.seconds:.1f} s wall")
        return False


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


def divided_frequency(div_edges, start, stop, ratio=RATIO):
    """Mean oscillator frequency from the divider rises between start and stop."""
    div_edges = np.asarray(div_edges, dtype=float)
    inside = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} divider edges between {start} and {stop} s")
    return ratio * (len(inside) - 1) / (inside[-1] - inside[0])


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


def expected_codes(phases, tap, phase16):
    """The code that each measured phase gives, floor(16 + (phase - phase16) / tap),
    phase16 being the phase at which the count steps to 16 in the TDC step run."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or not np.all(np.isfinite(phases)):
        raise MeasureError("phases must be a finite 1-D sequence")
    if not (math.isfinite(tap) and tap > 0 and math.isfinite(phase16)):
        raise MeasureError("the TDC step must be positive and the zero finite")
    return np.floor(TDC_CENTRE + (phases - phase16) / tap).astype(int)


def code_check(codes, phases, tap, phase16, tolerance=CODE_TOLERANCE):
    """1 when every TDC code lies within tolerance of the code that the phase
    measured on the waveforms gives, else 0."""
    codes = checked_codes(codes, 2 * TDC_CENTRE, "TDC codes")
    expected = expected_codes(phases, tap, phase16)
    if len(codes) != len(expected):
        raise MeasureError("codes and phases must be of equal length")
    return int(bool(np.all(np.abs(codes - expected) <= tolerance)))


def divider_check(div_edges, clock_edges, ratio=RATIO):
    """1 when every divider period holds exactly ratio clock rises, else 0."""
    div_edges = np.asarray(div_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if div_edges.ndim != 1 or clock_edges.ndim != 1:
        raise MeasureError("edges must be 1-D")
    if len(div_edges) < 2:
        raise MeasureError("need two divider edges for a period")
    if not (np.all(np.isfinite(div_edges)) and np.all(np.isfinite(clock_edges))):
        raise MeasureError("edges must be finite")
    if np.any(np.diff(div_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edges must be increasing")
    if len(clock_edges) == 0 or clock_edges[0] > div_edges[0] or clock_edges[-1] < div_edges[-1]:
        raise MeasureError("clock edges do not span the divider edges")
    counts = np.diff(np.searchsorted(clock_edges, div_edges))
    return int(bool(np.all(counts == ratio)))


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


# STEP A: WHAT THE LOOP NEEDS

def next_band(known, low, high, target=TARGET, ratio=BAND_RATIO):
    """Band to run next in the search for the largest band at or below target
    at fine 32: where the bands' frequencies, geometric between the nearest
    runs, reach the target, kept within low and high."""
    if not known:
        return (low + high) // 2
    below = [band for band in known if known[band] <= target]
    above = [band for band in known if known[band] > target]
    if below and above:
        first, second = max(below), min(above)
    else:
        ordered = sorted(known, key=lambda band: abs(math.log(known[band] / target)))
        first, second = (sorted(ordered[:2]) if len(ordered) > 1 else (ordered[0], None))
    if second is not None and second != first and known[second] > known[first] > 0:
        ratio = (known[second] / known[first]) ** (1 / (second - first))
    position = first + math.log(target / known[first]) / math.log(ratio)
    band = math.floor(position)
    if band in known:
        band += 1
    return min(max(band, low), high)


def band_search(measure_band, bands=16, target=TARGET):
    """Largest band whose frequency at fine 32 is at or below target, found
    as a binary search would, but with each probe placed where the runs so
    far put the target."""
    known = {}
    low, high = 0, bands - 1
    found = None
    while low <= high:
        band = next_band(known, low, high, target)
        known[band] = measure_band(band)
        if known[band] <= target:
            found, low = band, band + 1
        else:
            high = band - 1
    if found is None:
        raise BenchError("band 0 at fine 32 is already above the target")
    return found


def tune(netlists, folder, vdd, spread=None):
    """Largest band at or below the target at fine 32, then the fine step from
    codes 64 and 192, the code nearest the target, each settled from its own
    operating point, and on the loop's loads the fractional preset.

    These runs start with the outputs at the rail and last 300 ns. Started
    mid-swing, 120 ns read the preset 0.42 LSB above the run on the loop's
    loads at tt, against 0.006 LSB for these (doc/notes/loop-bench.md)."""
    def measure_band(band):
        frequency, _, _ = tuning_run(netlists, folder, vdd, band, 32, BAND_TIME)
        note(f"band {band} fine 32: {frequency / 1e6:.2f} MHz")
        return frequency

    found = band_search(measure_band)

    # Code 192 runs for half the time and takes the drift that code 64 shows
    # over the rest, because the buffers' self-bias moves both codes alike.
    (early64, f64), (early192,) = [run[0] for run in concurrently(
        lambda: tuning_run(netlists, folder, vdd, found, 64, SETTLE_TIME,
                           ends=(SHORT_TIME, SETTLE_TIME)),
        lambda: tuning_run(netlists, folder, vdd, found, 192, SHORT_TIME, ends=(SHORT_TIME,)))]
    if spread is not None:
        spread.set()
    f192 = early192 + f64 - early64
    note(f"band {found} after {SHORT_TIME * 1e9:.0f} ns: {early64 / 1e6:.3f} MHz at 64,"
         f" {early192 / 1e6:.3f} MHz at 192")
    step = (f192 - f64) / 128
    if step <= 0:
        raise BenchError(f"fine step {step / 1e6:.3f} MHz per LSB is not positive")
    note(f"band {found}: {f64 / 1e6:.3f} MHz at 64, {f192 / 1e6:.3f} MHz at 192,"
         f" step {step / 1e6:.4f} MHz per LSB")

    # The first preset run goes to the code that the tail currents put
    # nearest the target, which sees the carries that the line misses.
    currents = local_currents(netlists, folder, found, int(round(64 + (TARGET - f64) / step)))
    exponent = blocks.frequency_per_current(f64, f192, currents[64], currents[192])
    swept = sorted(currents)
    estimates = blocks.frequencies_from_currents([currents[code] for code in swept], f64,
                                                 currents[64], exponent)
    nearest = int(np.argmin(np.abs(estimates - TARGET)))
    fine = swept[nearest]
    if not 0 <= fine <= 255:
        raise BenchError(f"band {found} needs fine code {fine} for the target")

    def settled_run(code):
        return tuning_run(netlists, folder, vdd, found, code, SETTLE_TIME, snapshot=True)[:2]

    # The code on the target's other side by the currents runs beside the
    # first. The preset runs or the runs on the loads reach it whenever the
    # first reads more than half an LSB off (ss and ff in the clean-clone
    # runs), and it then costs no time on the corner's longest path.
    other = fine - 1 if estimates[nearest] > TARGET else fine + 1
    first = [fine, other] if 0 <= other <= 255 else [fine]
    ready = dict(zip(first, concurrently(*(lambda code=code: settled_run(code) for code in first))))
    tried = {}
    while fine not in tried and len(tried) < 3:
        if not 0 <= fine <= 255:
            raise BenchError(f"band {found} needs fine code {fine} for the target")
        tried[fine] = ready[fine] if fine in ready else settled_run(fine)
        ready[fine] = tried[fine]
        error = (tried[fine][0] - TARGET) / step
        note(f"preset band {found} fine {fine}: {tried[fine][0] / 1e6:.4f} MHz settled,"
             f" {error:+.2f} LSB from the target")
        fine -= int(round(error))
    fine = min(tried, key=lambda code: abs(tried[code][0] - TARGET))
    frequency, settled = tried[fine]

    # The loop's own loads move the frequency by up to about half an LSB, so
    # the preset is run on them. Its fraction comes from the tail currents
    # about that code, which carry the carries' DNL, and the logic drives the
    # code nearest the word while the loop is open. Where that code is not
    # the one run on the loads, the run on the loads at that code is taken
    # (the one beside, or one more), so the transistor run starts settled at
    # the code it is given.
    if any(code not in currents for code in range(fine - 2, fine + 3) if 0 <= code <= 255):
        currents = local_currents(netlists, folder, found, fine)
    # The code beside it on the target's other side by the DCO deck runs on
    # the loads beside it, where that code's DCO deck has run: the loads put
    # the target in that code's cell at ss and ff in the clean-clone runs.
    beside = fine - 1 if frequency > TARGET else fine + 1
    first = [fine] + ([beside] if beside in ready and beside in currents else [])
    on_loads = dict(zip(first, concurrently(
        *(lambda code=code: loaded_run(netlists, folder, vdd, found, code, ready[code][1])
          for code in first))))
    loaded = {}
    for attempt in range(2):
        if fine in on_loads:
            measured, state = on_loads[fine]
        else:
            measured, state = loaded_run(netlists, folder, vdd, found, fine, settled)
        offset = measured - frequency
        preset, local_step = fractional_preset(currents, exponent, fine, measured)
        error = (measured - TARGET) / step
        loaded[fine] = {"error": error, "offset": offset, "state": state, "preset": preset,
                        "local_step": local_step, "frequency": measured}
        note(f"preset band {found} fine {fine} on the loop's loads: {measured / 1e6:.4f} MHz,"
             f" {error:+.2f} LSB from the target, {offset / 1e6:+.4f} MHz from the DCO deck,"
             f" target at fine {preset:.3f} (local step {local_step / 1e6:.4f} MHz)")
        opened = open_code(preset_word(preset))
        if opened == fine or attempt == 1:
            break
        fine = opened
        if fine not in currents:
            raise BenchError(f"band {found} needs fine code {fine}, outside the swept currents")
        if fine in ready:
            # The code's DCO deck ran among the preset runs above, and the same
            # deck gives the same run, so its frequency and state are kept.
            frequency, settled = ready[fine]
        else:
            frequency, settled = settled_run(fine)
        note(f"preset band {found} fine {fine}: {frequency / 1e6:.4f} MHz settled")
    matching = [code for code in loaded if open_code(preset_word(loaded[code]["preset"])) == code]
    fine = min(matching or loaded, key=lambda code: abs(loaded[code]["preset"] - code))
    kept = loaded[fine]
    word = preset_word(kept["preset"])
    if open_code(word) != fine:
        # Both codes put the target in the other's cell (a carry between
        # them), so the word is kept in the cell of the code whose state is held.
        half = 1 << FRACTION_BITS - 1
        word = min(max(word, (fine << FRACTION_BITS) - half), (fine << FRACTION_BITS) + half - 1)
        note(f"preset word {word} held in the cell of fine {fine}")
    note(f"preset band {found} fine {fine}, word {word} ({word / (1 << FRACTION_BITS):.4f}),"
         f" {kept['error']:+.2f} LSB at fine {fine} on the loop's loads")
    return {"band": found, "fine": fine, "word": word, "preset": word / (1 << FRACTION_BITS),
            "local_step": kept["local_step"], "loaded_frequency": kept["frequency"],
            "step": step, "f64": f64 + kept["offset"], "f192": f192 + kept["offset"],
            "currents": currents, "exponent": exponent,
            "tuning_error_lsb": kept["error"], "state": kept["state"]}


# FRACTIONAL PRESET

def preset_word(code):
    """The logic's FINE word for a fractional code, rounded half up as the model rounds it."""
    word = math.floor(code * (1 << FRACTION_BITS) + 0.5)
    if not 0 <= word < 256 << FRACTION_BITS:
        raise BenchError(f"preset code {code:.3f} is out of range")
    return word


def open_code(word):
    """The fine code that the logic drives while the loop is open, the
    nearest to the word, half up."""
    return min((word + (1 << FRACTION_BITS - 1)) >> FRACTION_BITS, 255)


def local_currents(netlists, folder, band, fine, reach=MODEL_REACH):
    """Tail current of one ring cell at codes 64, 192 and each code within reach of fine."""
    codes = sorted({64, 192, *range(max(fine - reach, 0), min(fine + reach, 255) + 1)})
    netlist = single_netlist(folder, netlists.leaves)
    with Timed("tail currents"):
        values = blocks.tail_currents(netlists.header, netlist, folder, band, codes)
    return dict(zip(codes, values))


def fractional_preset(currents, exponent, fine, frequency, target=TARGET):
    """The fractional fine code at which the frequency reaches target, and
    the step between the two codes about it. Each code's frequency follows
    its tail current, f = frequency (I / I_fine)^exponent, and the target is
    placed on the straight line between its two neighbours."""
    codes = sorted(code for code in currents if abs(code - fine) <= MODEL_REACH)
    if fine not in codes or not (math.isfinite(frequency) and frequency > 0 and exponent > 0):
        raise BenchError(f"no current or frequency at the preset fine {fine}")
    values = np.array([currents[code] for code in codes], dtype=float)
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise BenchError("a tail current about the preset is not positive")
    frequencies = frequency * (values / currents[fine]) ** exponent
    if np.any(np.diff(codes) != 1) or np.any(np.diff(frequencies) <= 0):
        raise BenchError("the fine codes about the preset do not rise in frequency")
    if not frequencies[0] <= target < frequencies[-1]:
        raise BenchError(f"the target is beyond fine {codes[0]} to {codes[-1]}")
    below = int(np.searchsorted(frequencies, target, side="right")) - 1
    local_step = float(frequencies[below + 1] - frequencies[below])
    return codes[below] + (target - frequencies[below]) / local_step, local_step


def registers(tap, step):
    tdc_norm = int(round(128 * tap / TAP_NOMINAL))
    dco_norm = int(round(128 * STEP_NOMINAL / step))
    if not (0 < tdc_norm < 256 and 0 < dco_norm < 256):
        raise BenchError(f"normalisation out of range: tdc {tdc_norm}, dco {dco_norm}")
    return tdc_norm, dco_norm


# STEP B: THE CLOSED LOOP

def build_logic(folder, band, fine, tdc_norm, dco_norm, lead, skip, done=0, edges=0):
    """Compile the RTL for d_cosim with the registers as top parameters, fine
    being the 8.4 preset word, and the reference stimulus aligned to the
    divider. The stimulus raises its done output after done cycles with the
    lock flag held, or 2 ns after its reference edge number edges, whichever
    is set."""
    values = dict(GAINS, BAND=band, FINE=fine, N=RATIO, TDC_NORM=tdc_norm, DCO_NORM=dco_norm,
                  PERIOD=int(round(T_REF * 1e12)), LEAD=int(round(lead * 1e12)), SKIP=skip,
                  DONE=done, EDGES=edges, TAIL=2000)
    sources = [ROOT / "rtl" / name for name in RTL] + [ROOT / "benches" / "ref_align.sv"]
    top = "loop_stimulus"
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in values.items()]
    command += [str(name) for name in sources]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stdout.strip())
    return image


def reference_lead(tap, phase16, buffer_delay, steps):
    """Lead of the digital reference edge over the next divider edge that puts
    the divider steps TDC steps behind the count-16 point. The two bridges add
    10 ps each and the 100 ps ramp crosses mid-supply after 50 ps."""
    return 20e-12 + 50e-12 + buffer_delay + phase16 + steps * tap


def code_drivers(drive):
    """buf_2 cells from the bridges' outputs onto the nets in drive, and the
    TDC's calibration inputs tied low."""
    return [*[buffer_cell(f"drive_{net}", f"{net}_a", net) for net in drive],
            *static_drivers({"cal1": 0, "cal0": 0})]


def logic_lines(vdd, image, band, fine, drive, preset=True):
    """Reference stimulus and loop logic in d_cosim, with the codes through
    buf_2 cells onto the nets in drive, preset for the operating point unless
    the deck starts from a full state."""
    logic_in = ["refck", "reset_n", "enable"] + TDC_BITS + ["div"]
    logic_out = CODES + ["align", "lock"] + COUNT_BITS
    digital_in = [f"{net}_d" for net in logic_in]
    digital_out = [f"{net}_d" for net in logic_out]
    codes = dict(zip(CODES, bits(band, 4) + bits(fine, 8) + bits(RATIO, 5)))
    presets = dict(codes, align=0)
    held = {net: f"{net}_h" for net in drive}
    edge = REFERENCE_RAMP
    return [
        "* REFERENCE",
        "aref [ref_out_d] [ref_source] ref_bridge",
        f".model ref_bridge dac_bridge out_low=0 out_high={vdd} t_rise={edge:.6g}"
        f" t_fall={edge:.6g}",
        "rref ref_source 0 1meg",
        "xrefbuf ref_source 0 0 vddd vddd refck sky130_fd_sc_hd__clkbuf_4",

        "* LOGIC",
        # The VVP sees no event from an input that starts low, so reset falls after time zero.
        f"vreset reset_n 0 pwl(0 {vdd} 20p {vdd} 30p 0 200p 0 210p {vdd})",
        f"venable enable 0 {vdd}",
        f"alogic_in [{' '.join(logic_in)}] [{' '.join(digital_in)}] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}"
        " rise_delay=10p fall_delay=10p",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)} ref_out_d done_d] logic",
        # ngspice lowers the case of model strings, so the image is named from the run folder.
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image.name}"]'
        f' delay={LOGIC_DELAY * 1e12:g}p',
        f"alogic_out [{' '.join(held.get(net, net + '_d') for net in logic_out)} done_d]"
        f" [{' '.join(net + '_a' for net in logic_out)} done_a] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        *code_drivers(drive),

        "* PRESET HOLD",
        # d_cosim drives its outputs only from its first evaluation, and until
        # then the bridges pulled every code bit to 0 for about 150 ps, which
        # kicked the DCO at the start. The preset is held on the driven bits
        # through the first nanosecond.
        f"vhold hold 0 pwl(0 {vdd} {HOLD_TIME:.6g} {vdd} {HOLD_TIME + 10e-12:.6g} 0)",
        "ahold [hold] [hold_d] to_logic",
        "ainvert_hold hold_d hold_n_d hold_inverter",
        ".model hold_inverter d_inverter rise_delay=1p fall_delay=1p",
        *[f"ahold_{net} [{net}_d {'hold_d' if presets[net] else 'hold_n_d'}] {held[net]}"
          f" {'hold_or' if presets[net] else 'hold_and'}" for net in drive],
        ".model hold_or d_or rise_delay=1p fall_delay=1p",
        ".model hold_and d_and rise_delay=1p fall_delay=1p",

    ] + ([
        # The logic drives nothing during the operating point, so the code bits
        # are preset here and the logic takes over within the first picoseconds.
        ".ic " + " ".join(f"v({net})={vdd if value else 0}" for net, value in codes.items()
                          if net in drive),
    ] if preset else [])


def logic_at_rest(vdd, band, fine, drive):
    """The analog side of logic_lines as it stands at time zero, with sources
    on the bridges' outputs in place of d_cosim, for an operating point.

    At ff_n40C_1v89 the whole loop's operating point needs ngspice's
    transient fallback, and with d_cosim in the deck every event of the
    logic started that fallback again, so the operating point never ended."""
    codes = dict(zip(CODES, bits(band, 4) + bits(fine, 8) + bits(RATIO, 5)))
    outputs = dict(codes, align=0, lock=0, done=0, **{bit: 0 for bit in COUNT_BITS})
    return [
        "* LOGIC AT REST",
        "vref_rest ref_source 0 0",
        "xrefbuf ref_source 0 0 vddd vddd refck sky130_fd_sc_hd__clkbuf_4",
        *[f"vrest_{net} {net}_a 0 {vdd if value else 0}" for net, value in outputs.items()],
        *code_drivers(drive),
    ]


def run_deck(folder, name, lines, run_time, save, max_step=MAX_STEP, snapshot=False,
             stop=None, solver=SOLVER, trtol=None, gmin_first=False):
    """Run a closed-loop deck and read back {name: (t, value)} for save, a
    list of (vector, name) pairs; with snapshot, also every node at the end."""
    deck = folder / f"{name}.cir"
    raw = f"{name}.raw" if snapshot else None
    deck.write_text(deck_text(f"* closed loop, {name}", "\n".join(lines), run_time,
                              [vector for vector, _ in save], f"{name}.txt", max_step=max_step,
                              snapshot=raw, stop=stop, solver=solver, trtol=trtol,
                              gmin_first=gmin_first))
    run_ngspice(deck, folder / f"{name}.log")
    data = measure.load_wrdata(folder / f"{name}.txt", [label for _, label in save])
    if snapshot:
        return data, measure.last_point(folder / raw)
    return data


def observed(extra=()):
    """Vectors that the cycle figures read, with any extra in front."""
    return (list(extra) + [("v(refck)", "refck"), ("v(div)", "div"), ("v(lock_a)", "lock")]
            + [(f"v({net}_a)", net) for net in COUNT_BITS]
            + [(f"v({net})", net) for net in CODES[4:12]])


def cycle_data(data, vdd, tap, phase16=0.0):
    """Per reference cycle: edge times, TDC codes, lock flags, fine codes and
    divider phases, the phases also in TDC steps from the count-16 point."""
    t = data["refck"][0]
    refs = measure.crossings(*data["refck"], vdd / 2, "rise")
    if len(refs) < 2:
        raise BenchError(f"{len(refs)} reference edges in the loop run")
    divs = measure.crossings(*data["div"], vdd / 2, "rise")
    paired_refs, phases = measure.phase_pairs(refs, divs, T_REF)
    if len(paired_refs) != len(refs) or np.any(paired_refs != refs):
        raise BenchError("a reference edge has no divider edge within half a period")

    # Codes are read just before the next reference edge, well after the falling-edge capture.
    samples = refs[:-1] + T_REF - 1e-9
    codes = np.zeros(len(samples), dtype=int)
    for weight, name in zip([32, 16, 8, 4, 2, 1], COUNT_BITS):
        codes += weight * (np.interp(samples, t, data[name][1]) > vdd / 2)
    flags = (np.interp(samples, t, data["lock"][1]) > vdd / 2).astype(int)
    fine = np.zeros(len(samples), dtype=int)
    for k in range(8):
        fine += (1 << k) * (np.interp(samples, *data[f"f{k}"]) > vdd / 2)
    return {"refs": refs, "divs": divs, "codes": codes, "flags": flags, "fine": fine,
            "phases": phases[:-1], "errors_steps": (phases[:-1] - phase16) / tap,
            "first_lock": int(np.argmax(flags)) if flags.any() else -1}


def report_cycles(figures, prefix=""):
    note(f"{prefix}phase error per cycle {np.round(figures['errors_steps'], 2).tolist()} steps")
    note(f"{prefix}TDC codes {figures['codes'].tolist()}")
    note(f"{prefix}fine codes {figures['fine'].tolist()}")


def settling_figures(data, vdd, tap, phase16):
    figures = cycle_data(data, vdd, tap, phase16)
    refs = figures["refs"]
    if len(refs) < LOCK_CYCLES + 2:
        raise BenchError(f"{len(refs)} reference edges in the loop run, the criterion needs"
                         f" {LOCK_CYCLES + 2}")
    figures["mean_frequency"] = divided_frequency(figures["divs"], refs[-LOCK_CYCLES - 1],
                                                  refs[-1] + T_REF / 2)
    figures["locked"] = lock_criterion(figures["codes"], figures["flags"],
                                       figures["mean_frequency"])
    figures["first_window"] = settle_cycles(figures["codes"])
    return figures


def standin_line(corner):
    """Frequency at fine 64 and step of the stand-in's line, which reaches
    the target at the fractional preset with the step that the loop sees there."""
    step = corner["local_step"]
    if not (math.isfinite(step) and step > 0):
        raise BenchError(f"local fine step {step} is not positive")
    return TARGET - (corner["preset"] - 64) * step, step


def settling_run(folder, header, leaves, vdd, corner, cycles=SETTLING_CYCLES):
    """Settling run: the oscillator with its buffers and the divider as fitted
    stand-ins, the TDC, reference buffer and code buffers on transistors."""
    import loop_behavioural
    folder.mkdir(parents=True, exist_ok=True)
    standins = loop_behavioural.oscillator_divider(*standin_line(corner),
                                                   corner["divider_delay"], RATIO)
    netlists = Netlists(folder, header, leaves, standins)
    lead = reference_lead(corner["tap"], corner["phase16"], corner["buffer_delay"],
                          SETTLING_STEPS)
    # The run ends once the lock flag has held for the criterion's window and
    # two cycles more, or after cycles without that.
    image = build_logic(folder, corner["band"], corner["word"],
                        *registers(corner["tap"], corner["step"]), lead, SETTLING_SKIP,
                        done=LOCK_CYCLES + 2)
    fine_bits = CODES[4:12]
    lines = [
        netlists.text(["tdc"]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        *logic_lines(vdd, image, corner["band"], corner["fine"], fine_bits),
        *static_drivers({"ckp": 0, "ckn": 0}),

        "* OSCILLATOR, BUFFERS AND DIVIDER FITTED AT THE CORNER",
        "xosc " + " ".join(fine_bits) + " div vdda 0 oscillator_divider",
        "cwdiv div 0 10f",

        "* TDC",
        "xtdc refck div cal1 cal0 ckp ckn " + " ".join(TDC_BITS) + " vdda 0 tdc",
    ]
    # No analog node of this deck runs at the oscillator's rate.
    run_time = (SETTLING_SKIP + 2 + cycles) * T_REF + 2e-9
    with Timed("settling run") as timer:
        data = run_deck(folder, "settling", lines, run_time, observed(), max_step=SETTLING_STEP,
                        stop=f"v(done_a) > {vdd / 2:.6g}")
    figures = settling_figures(data, vdd, corner["tap"], corner["phase16"])
    simulated = data["refck"][0][-1] / T_REF
    note(f"settling run: {simulated:.1f} reference periods simulated,"
         f" {timer.seconds / simulated:.2f} s wall a period")
    note("settling run, oscillator and divider fitted at the corner:")
    report_cycles(figures)
    note(f"lock asserted after {figures['first_lock']} reference cycles")
    return figures


def locked_figures(data, vdd, corner, cycles=LOCKED_CYCLES):
    """Tuning error at the preset before the reference starts, the count and
    sign checks over the ten cycles and the analog power over them."""
    figures = cycle_data(data, vdd, corner["tap"], corner["phase16"])
    refs, divs = figures["refs"], figures["divs"]
    if len(refs) < cycles + 1:
        raise BenchError(f"{len(refs)} reference edges in the transistor run, {cycles + 1} wanted")
    clocks = measure.crossings(*data["ck_main"], vdd / 2, "rise")

    # The preset is timed on ck_main from the last divider rise before the
    # first reference edge, so the window is most of a divider period. The
    # DCO is still rising there, so that window is kept where the CI runs
    # took it, one divider period after the first rise.
    open_divs = divs[divs < refs[0]]
    if len(open_divs) == 0:
        raise BenchError("no divider rise before the reference starts")
    preset = divided_frequency(clocks, open_divs[-1], refs[0], ratio=1)
    codes, fines = figures["codes"][:cycles], figures["fine"][:cycles]
    judged = divs[(divs > refs[0] - T_REF / 2) & (divs < refs[cycles] - T_REF / 2)]
    power = measure.average_power(*data["idd"], vdd, refs[0], refs[cycles], sign=-1.0,
                                  allow_negative=True)
    return {
        "open_error_lsb": (preset - TARGET) / corner["step"],
        "preset_frequency": preset,
        "count_ok": code_check(codes, figures["phases"][:cycles], corner["tap"],
                               corner["phase16"]),
        "divider_ok": divider_check(judged, clocks),
        "sign_ok": sign_check(codes, fines, corner["preset"]),
        "power_mw": power * 1e3,
        "cycles": figures,
        "expected": expected_codes(figures["phases"][:cycles], corner["tap"], corner["phase16"]),
    }


def analog_lines(netlists, vdd):
    """The whole analog loop with the tile load."""
    return [
        netlists.text(["dco", "divider", "tdc", "pll_analog"]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        # The tile select and ref_lost are held as in lock.
        *static_drivers({"sel": 1, "ref_lost": 0}),

        "* ANALOG",
        "xpll refck " + " ".join(CODES) + " align cal1 cal0 sel ref_lost " + " ".join(TDC_BITS)
        + " div tile_clk vdda 0 pll_analog",
        "xtile tile_clk 0 0 vddd vddd tile_out sky130_fd_sc_hd__clkbuf_16",
        "cwtile tile_clk 0 200f",
        "ctileout tile_out 0 5f",
    ]


def loaded_run(netlists, folder, vdd, band, fine, state):
    """Frequency at a static code on the loop's own loads, over whole divider
    periods after the first divider rise, and every node at the end.

    Every node is held by .ic during the operating point: the oscillator and
    its buffers at the state settled in the DCO deck, every other node at the
    deck's own operating point found without them. With only the oscillator
    held, no operating point was found at ff_n40C_1v89, and a start with uic
    left the kit devices' inner body nodes at zero, which ran the ring 0.25%
    fast (doc/notes/loop-ff-operating-point.md)."""
    codes = dict(zip(CODES, bits(band, 4) + bits(fine, 8) + bits(RATIO, 5)))
    lines = analog_lines(netlists, vdd) + static_drivers(
        dict(codes, align=0, cal1=0, cal0=0, refck=0))
    name = f"loaded_b{band}_f{fine}"
    operating = operating_point(folder, f"{name}_op", "\n".join(lines))
    start = full_state(operating, {"xpll." + node: value for node, value in state.items()},
                       "xpll.")
    data, final = run_deck(folder, name, lines + initial_conditions(start), LOADED_TIME,
                           [("v(xpll.ck_main)", "ck_main"), ("v(div)", "div")],
                           snapshot=True, gmin_first=GMIN_FIRST)
    clocks = measure.crossings(*data["ck_main"], vdd / 2, "rise")
    divs = measure.crossings(*data["div"], vdd / 2, "rise")
    if len(divs) < 3:
        raise BenchError(f"{len(divs)} divider rises in the loaded tuning run")
    return divided_frequency(clocks, divs[1], divs[-1], ratio=1), final


def locked_run(folder, header, leaves, vdd, corner, cycles=LOCKED_CYCLES):
    """Ten reference cycles with every analog block on transistors, started
    from the settled oscillator at the preset code and a phase step."""
    folder.mkdir(parents=True, exist_ok=True)
    netlists = Netlists(folder, header, leaves)
    lead = reference_lead(corner["tap"], corner["phase16"], corner["buffer_delay"],
                          LOCKED_STEPS)
    # The run ends 2 ns after the reference edge that closes the last cycle.
    image = build_logic(folder, corner["band"], corner["word"],
                        *registers(corner["tap"], corner["step"]), lead, LOCKED_SKIP,
                        edges=cycles + 1)
    driven = CODES + ["align"]
    # Every node of the loop is held by .ic where the loaded tuning run left
    # it, and the reference path and the logic's drivers at the operating
    # point of this deck with the logic at rest; only the kit devices' inner
    # nodes are solved.
    operating = operating_point(folder, "locked_op", "\n".join(
        analog_lines(netlists, vdd) + logic_at_rest(vdd, corner["band"], corner["fine"], driven)))
    start = full_state(operating, corner["state"], "xpll.")
    # The bridges' outputs hold the preset codes from the start, as the buffers they drive do.
    codes = dict(zip(CODES, bits(corner["band"], 4) + bits(corner["fine"], 8) + bits(RATIO, 5)),
                 align=0)
    start.update({f"{net}_a": vdd if codes[net] else 0.0 for net in driven})
    lines = analog_lines(netlists, vdd) + logic_lines(
        vdd, image, corner["band"], corner["fine"], driven, preset=False) + initial_conditions(start)
    run_time = (LOCKED_SKIP + 2 + cycles) * T_REF + 2e-9
    with Timed("transistor run"):
        data = run_deck(folder, "locked", lines, run_time,
                        observed([("v(xpll.ck_main)", "ck_main"), ("i(vdda)", "idd"),
                                  ("v(ref_source)", "ref_source")]),
                        stop=f"v(done_a) > {vdd / 2:.6g}", solver="", trtol=TRTOL)
    figures = locked_figures(data, vdd, corner, cycles)
    figures["reference_edges"] = measure.crossings(*data["ref_source"], vdd / 2, "rise")
    prefix = "ten reference cycles on transistors, started in lock: "
    note(f"{prefix}preset runs at {figures['preset_frequency'] / 1e6:.4f} MHz,"
         f" {figures['open_error_lsb']:+.2f} LSB")
    report_cycles({key: value[:cycles] for key, value in figures["cycles"].items()
                   if key in ("errors_steps", "codes", "fine")}, prefix)
    note(f"{prefix}codes expected from the phase {figures['expected'].tolist()}")
    periods = (np.diff(figures["cycles"]["divs"]) - T_REF) / corner["tap"]
    note(f"{prefix}every divider period from the start, {np.round(periods, 3).tolist()}"
         " steps off the reference period")
    return figures


# FROZEN TWIN

def stimulus_edges(text, count, ramp=REFERENCE_RAMP):
    """The first count reference edges of a loop deck, where its bridge's
    ramps cross mid-supply, from the stimulus's first rise in whole ps."""
    if not text.endswith("\n") or not text.strip().isdigit():
        raise MeasureError(f"the stimulus wrote {text!r} for its first reference rise")
    first = int(text) + round((LOGIC_DELAY + ramp / 2) * 1e12)
    period = round(T_REF * 1e12)
    return [(first + k * period) * 1e-12 for k in range(count)]


def stimulus_reference(path, ended, count=TWIN_CYCLES + 1, poll=1.0):
    """The transistor run's reference edges, read as soon as its stimulus
    starts the reference, or None once that run has failed. ended holds the
    outcome of the run, "failed" or "done", once it is over."""
    waited = time.monotonic()
    while True:
        outcome = ended.get("outcome")
        text = path.read_text() if path.exists() else ""
        if outcome == "failed" or decks.RUNS.stopped:
            return None
        if text.endswith("\n"):
            note(f"frozen twin: reference of the transistor run known after"
                 f" {time.monotonic() - waited:.1f} s")
            return stimulus_edges(text, count)
        if outcome == "done":
            raise BenchError(f"the transistor run ended without writing {path.name}")
        ended["event"].wait(poll)


def same_reference(measured, used, tolerance=EDGE_TOLERANCE):
    """Raise unless the twin's reference edges are the transistor run's first edges."""
    measured = np.asarray(measured, dtype=float)
    used = np.asarray(used, dtype=float)
    if len(measured) < len(used):
        raise BenchError(f"{len(measured)} reference edges in the transistor run, the twin"
                         f" took {len(used)}")
    apart = np.abs(measured[:len(used)] - used)
    if not np.all(np.isfinite(apart)) or np.any(apart > tolerance):
        raise BenchError(f"the twin's reference edges lie up to {np.nanmax(apart) * 1e12:.3f} ps"
                         " from the transistor run's")


def reference_source(vdd, edges, ramp=REFERENCE_RAMP):
    """The reference as a source whose ramps cross mid-supply at edges, into
    the clkbuf_4 of the loop decks."""
    points = ["0 0"]
    for edge in edges:
        rise = edge - ramp / 2
        points += [f"{rise:.6g} 0", f"{rise + ramp:.6g} {vdd}", f"{rise + T_REF / 2:.6g} {vdd}",
                   f"{rise + T_REF / 2 + ramp:.6g} 0"]
    return [f"vref ref_source 0 pwl({' '.join(points)})",
            "xrefbuf ref_source 0 0 vddd vddd refck sky130_fd_sc_hd__clkbuf_4"]


def twin_drift(phases, tap, loaded_frequency, ratio=RATIO):
    """Mean phase drift a cycle of the frozen twin in TDC steps, the open-loop
    frequency it gives, and its excess over the drift that the frequency on
    the loop's loads predicts, in TDC steps a cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("the twin needs two finite phases or more")
    if not (tap > 0 and loaded_frequency > 0):
        raise MeasureError("the TDC step and the frequency must be positive")
    drift = (phases[-1] - phases[0]) / (len(phases) - 1)
    frequency = ratio / (T_REF + drift)
    expected = ratio / loaded_frequency - T_REF
    return drift / tap, frequency, (drift - expected) / tap


def frozen_twin(folder, header, leaves, vdd, corner, edges, cycles=TWIN_CYCLES):
    """The transistor run's deck and start with the codes tied to the preset by
    static drivers instead of the logic, and that run's reference edges, over
    cycles reference cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    netlists = Netlists(folder, header, leaves)
    if len(edges) < cycles + 1:
        raise BenchError(f"{len(edges)} reference edges for {cycles} cycles of the twin")
    codes = dict(zip(CODES, bits(corner["band"], 4) + bits(corner["fine"], 8) + bits(RATIO, 5)),
                 align=0, cal1=0, cal0=0)
    lines = (analog_lines(netlists, vdd) + static_drivers(codes)
             + reference_source(vdd, edges[:cycles + 1]))
    # The twin holds every node of the loaded run's end and leaves the reference
    # buffer and the drivers to the transient's own operating point. An
    # operating point of this deck with nothing held ran over 8 minutes at
    # ff_n40C_1v89 in ngspice's transient fallback, where the ring oscillates.
    with Timed("frozen twin"):
        data = run_deck(folder, "twin", lines + initial_conditions(corner["state"]),
                        edges[cycles] + 2e-9,
                        [("v(refck)", "refck"), ("v(div)", "div")], gmin_first=GMIN_FIRST)
    refs = measure.crossings(*data["refck"], vdd / 2, "rise")
    divs = measure.crossings(*data["div"], vdd / 2, "rise")
    paired, phases = measure.phase_pairs(refs, divs, T_REF)
    if len(refs) != cycles + 1 or len(paired) != len(refs):
        raise BenchError(f"{len(paired)} of {len(refs)} reference edges of the twin paired with div")
    loaded = TARGET + corner["tuning_error_lsb"] * corner["step"]
    drift, frequency, excess = twin_drift(phases, corner["tap"], loaded)
    steps = (phases - corner["phase16"]) / corner["tap"]
    periods = (np.diff(divs) - T_REF) / corner["tap"]
    note(f"frozen twin: every divider period from the start, {np.round(periods, 3).tolist()}"
         " steps off the reference period")
    note(f"frozen twin: phase per cycle {np.round(steps, 3).tolist()} steps, drift"
         f" {np.round(np.diff(steps), 3).tolist()} steps a cycle, mean {drift:+.3f}")
    note(f"frozen twin: open loop at the preset {frequency / 1e6:.4f} MHz,"
         f" {(frequency - TARGET) / corner['step']:+.2f} LSB, against {loaded / 1e6:.4f} MHz on"
         f" the loop's loads, {excess:+.3f} steps a cycle apart (limit {TWIN_LIMIT})")
    if abs(excess) > TWIN_LIMIT:
        note("frozen twin: a node of the transistor run's start is away from its settled value")
    return {"frequency": frequency, "drift_steps": drift, "excess_steps": excess, "phases": phases}


# STEP C: THE MODEL ON THE TRANSISTOR RUN'S START

def single_netlist(folder, leaves):
    """The leaf netlists as one file, as the block measurements take them."""
    if len(leaves) == 1:
        return str(Path(leaves[0]).resolve())
    joined = folder / "leaves_joined.sp"
    joined.write_text("".join(Path(name).read_text() + "\n" for name in leaves))
    return str(joined)


def local_tuning(folder, header, leaves, vdd, corner):
    """The delay and lag of a 1-LSB step at the preset, with the tail
    currents and d ln f / d ln I that the tuning measured."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = single_netlist(folder, leaves)
    currents, exponent = corner["currents"], corner["exponent"]
    _, response = blocks.code_step_response(header, netlist, folder, vdd,
                                            corner["band"], corner["fine"], frequency=TARGET,
                                            exponent=exponent, currents=currents)
    return {"currents": currents, "exponent": exponent, "response": response}


def loop_tdc_zero(phases, codes, tap):
    """The phase at which the count steps to 16 as the TDC shows it in the
    loop's own deck: the middle of the zeros for which floor(16 + (phase -
    zero) / tap) gives every count off the rails, or, where no zero gives
    them all, the mean of the zeros that put each phase mid-code."""
    phases = np.asarray(phases, dtype=float)
    codes = checked_codes(codes, 2 * TDC_CENTRE, "TDC codes")
    if phases.shape != codes.shape or not np.all(np.isfinite(phases)):
        raise MeasureError("phases and codes must be finite and of equal length")
    if not (math.isfinite(tap) and tap > 0):
        raise MeasureError("the TDC step must be positive")
    inside = (codes > 0) & (codes < 2 * TDC_CENTRE)
    if not inside.any():
        raise MeasureError("every count lies on a rail")
    phases, codes = phases[inside], codes[inside]
    low = float(np.max(phases - (codes - TDC_CENTRE + 1) * tap))
    high = float(np.min(phases - (codes - TDC_CENTRE) * tap))
    if low < high:
        return 0.5 * (low + high)
    return float(np.mean(phases - (codes - TDC_CENTRE + 0.5) * tap))


def model_params(corner, local, preset_frequency, tdc_zero=None, reach=MODEL_REACH):
    """Model parameters of the preset band from the loop bench's own measurements.

    The loop bench knows only the preset band, so every band entry repeats it
    and no other band is ever selected. Each code's frequency follows the tail
    current, f = f_preset (I / I_preset)^k, anchored at the transistor run's
    open-loop frequency at the preset."""
    fine, currents = corner["fine"], local["currents"]
    codes = [code for code in sorted(currents) if abs(code - fine) <= reach]
    if fine not in codes or len(codes) < 3:
        raise BenchError(f"too few fine codes about the preset {fine} for the model")
    frequency = {code: preset_frequency * (currents[code] / currents[fine]) ** local["exponent"]
                 for code in codes}
    steps = {code: frequency[code + 1] - frequency[code] for code in codes[:-1]}
    slope = (frequency[codes[-1]] - frequency[codes[0]]) / (codes[-1] - codes[0])
    if slope <= 0 or min(steps.values()) <= 0:
        raise BenchError("the fine codes about the preset do not rise in frequency")
    below = sum(step / slope - 1 for code, step in steps.items() if code < fine)
    low = preset_frequency - slope * (fine + below)
    return {
        "source": "schematic",
        "bands_hz": [[low, low + 255 * slope]] * 16,
        "lock": {"band": corner["band"], "fine": fine},
        "fine_step_hz": slope,
        "carries": [{"code": code, "step_hz": step} for code, step in steps.items()],
        "response": local["response"],
        "tdc": {"tap_s": corner["tap"],
                "phase16_s": corner["phase16"] if tdc_zero is None else tdc_zero,
                "cal_codes": [0, int(round(T_REF / (2 * RATIO) / corner["tap"]))]},
        "divider_delay_s": corner["divider_delay"],
    }


def model_errors(params, corner, errors_steps, tdc_norm, dco_norm, counts=None):
    """The model's phase error per cycle in TDC steps, started as the transistor
    run starts: logic out of reset at the first reference edge, the preset
    code, and the same first phase error."""
    sys.path.insert(0, str(ROOT))
    from model import agreement
    registers = {name.lower(): value for name, value in GAINS.items()}
    registers.update(tdc_norm=tdc_norm, dco_norm=dco_norm, n_set=RATIO)
    step = errors_steps[0] * corner["tap"] + corner["phase16"]
    result = agreement.phase_step_response(params, corner["band"], corner["preset"], step,
                                           len(errors_steps), registers, from_reset=True,
                                           counts=counts)
    return (np.asarray(result["phase_s"]) - corner["phase16"]) / corner["tap"], result["fine"]


def model_error(corner, started, open_frequency, tdc_norm, dco_norm, cycles=LOCKED_CYCLES):
    """model_error_pct of the transistor run against the model anchored at the
    open-loop frequency that the frozen twin measured, its TDC zero where the
    transistor run's counts put it."""
    sys.path.insert(0, str(ROOT))
    from model import agreement
    errors = np.asarray(started["cycles"]["errors_steps"][:cycles], dtype=float)
    zero = loop_tdc_zero(started["cycles"]["phases"][:cycles], started["cycles"]["codes"][:cycles],
                         corner["tap"])
    note(f"TDC zero in the loop's deck {zero * 1e12:.1f} ps, in the TDC step run"
         f" {corner['phase16'] * 1e12:.1f} ps")
    params = model_params(corner, corner["local"], open_frequency, zero)
    modelled, fine = model_errors(params, corner, errors, tdc_norm, dco_norm)
    pct = agreement.model_error_pct(errors, modelled)
    note(f"model from the transistor run's start: phase error per cycle"
         f" {np.round(modelled, 2).tolist()} steps, fine codes {list(fine)}")
    note(f"corrections per cycle, transistor {np.round(np.diff(errors), 2).tolist()},"
         f" model {np.round(np.diff(modelled), 2).tolist()} steps")

    # The same model with the logic fed the transistor run's TDC counts shows
    # how much of the figure comes from a count that falls the other way.
    counts = np.asarray(started["cycles"]["codes"][:cycles], dtype=int)
    replayed, replayed_fine = model_errors(params, corner, errors, tdc_norm, dco_norm, counts)
    replay = {"pct": agreement.model_error_pct(errors, replayed),
              "same_fine": int(list(replayed_fine) == list(started["cycles"]["fine"][:cycles]))}
    note(f"model fed the transistor run's TDC counts: fine codes {list(replayed_fine)},"
         f" corrections {np.round(np.diff(replayed), 2).tolist()} steps,"
         f" {replay['pct']:.3g}% from the transistor run")
    return pct, replay


def write_model_inputs(path, corner, started, twin):
    """What the model was given and what it was compared with, for runs of
    the model outside the bench."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(item) for item in value]
        if isinstance(value, (np.integer, int)):
            return int(value)
        if isinstance(value, (np.floating, float)):
            return float(value)
        return value

    kept = {key: value for key, value in corner.items() if key != "state"}
    cycles = {key: started["cycles"][key] for key in ("errors_steps", "codes", "fine", "phases")}
    path.write_text(json.dumps(plain({"ratio": RATIO, "corner": kept, "transistor": cycles,
                                      "twin_frequency": twin["frequency"]}), indent=1) + "\n")


def run_folder(folder, header):
    """The resolved run folder, the header (built for tt when none is given) and its supply."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = default_header(folder)
    return folder, header, header_vdd(header)


def corner_steps(netlists, folder, vdd):
    """Tuning beside the TDC step and the divider fit."""
    spread = threading.Event()

    def tuning():
        try:
            with Timed("tuning"):
                return tune(netlists, folder, vdd, spread)
        finally:
            spread.set()

    # The TDC step waits for codes 64 and 192, which take both runs, and
    # then goes beside the preset's runs, which leave one free.
    def timing():
        with Timed("divider fit"):
            divider = divider_fit(netlists, folder, vdd, RATIO)
        spread.wait()
        with Timed("tdc step"):
            return tdc_step(netlists, folder, vdd), divider

    with Timed("corner steps"):
        corner, (tdc, divider) = concurrently(tuning, timing)
    corner["tap"], corner["phase16"], corner["buffer_delay"] = tdc
    corner["divider_delay"] = divider
    return corner


def code_response(netlists, folder, vdd, corner):
    """The preset's code response on transistors, for the model."""
    with Timed("code response"):
        local = local_tuning(folder / "response", netlists.header, netlists.leaves, vdd, corner)
    response = local["response"]
    note(f"preset code response: delay {response['delay_s'] * 1e9:.1f} ns, lag"
         f" {response['lag_s'] * 1e9:.1f} ns, d ln f / d ln I {local['exponent']:.3f}")
    return local


def closed_loop(netlists, folder, vdd, corner, runs, cycles, locked_cycles):
    """The transistor run, its frozen twin and the code response followed by
    the settling run, as three lanes. The twin starts once the transistor
    run's stimulus has written its first reference rise."""
    header, leaves = netlists.header, netlists.leaves
    start_file = folder / "transistor" / REFERENCE_START
    start_file.unlink(missing_ok=True)
    ended = {"event": threading.Event()}

    def transistor():
        try:
            started = locked_run(folder / "transistor", header, leaves, vdd, corner,
                                 locked_cycles)
            ended["outcome"] = "done"
            return started
        except BaseException:
            ended["outcome"] = "failed"
            raise
        finally:
            ended["event"].set()

    def twin():
        edges = stimulus_reference(start_file, ended)
        if edges is None:
            return None, None
        return frozen_twin(folder / "twin", header, leaves, vdd, corner, edges), edges

    def settling():
        local = code_response(netlists, folder, vdd, corner)
        if "settling" not in runs:
            return local, None
        return local, settling_run(folder / "settling", header, leaves, vdd, corner, cycles)

    # With one run at a time the lanes go in this order, and the twin then
    # finds the stimulus's file at once.
    with Timed("closed-loop runs"):
        if "transistor" not in runs:
            local, settled = concurrently(settling)[0]
            return local, settled, None, None
        started, (twinned, edges), (local, settled) = concurrently(transistor, twin, settling)
    same_reference(started["reference_edges"], edges)
    return local, settled, started, twinned


def run_bench(folder, header=None, leaves=None, runs=("settling", "transistor"),
              cycles=SETTLING_CYCLES, locked_cycles=LOCKED_CYCLES, jobs=JOBS):
    """Two-run form: the corner steps, then the settling run beside the
    transistor run started in lock and its frozen twin, at most jobs ngspice
    processes at once."""
    folder, header, vdd = run_folder(folder, header)
    netlists = Netlists(folder, header, leaves)
    decks.allow_runs(jobs)
    note(f"loop bench at N {RATIO}, {TARGET / 1e6:g} MHz, at most {jobs} ngspice runs at once")
    start = time.monotonic()
    try:
        return bench_figures(folder, netlists, vdd, runs, cycles, locked_cycles)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = used.ru_utime + used.ru_stime
        note(f"loop bench: {time.monotonic() - start:.1f} s wall, {cpu:.1f} s CPU in its child"
             " processes (user plus system)")


def bench_figures(folder, netlists, vdd, runs, cycles, locked_cycles):
    try:
        with Timed("loop bench"):
            corner = corner_steps(netlists, folder, vdd)
            tdc_norm, dco_norm = registers(corner["tap"], corner["step"])
            note(f"tap {corner['tap'] * 1e12:.2f} ps, fine step {corner['step'] / 1e6:.4f} MHz,"
                 f" band {corner['band']}, preset {corner['preset']:.4f} (word {corner['word']},"
                 f" fine {corner['fine']} while open), divider delay"
                 f" {corner['divider_delay'] * 1e12:.1f} ps, registers tdc_norm {tdc_norm}"
                 f" dco_norm {dco_norm}")
            corner["local"], settled, started, twin = closed_loop(
                netlists, folder, vdd, corner, runs, cycles, locked_cycles)
            if started is not None:
                with Timed("model"):
                    error_pct, replay = model_error(corner, started, twin["frequency"],
                                                    tdc_norm, dco_norm)
                write_model_inputs(folder / "model_inputs.json", corner, started, twin)
    except (BenchError, MeasureError) as error:
        note(f"loop bench failed: {error}")
        return 1

    if settled is None or started is None:
        note("one of the two runs was left out, so no figures are printed")
        return 1
    in_tune = abs(corner["tuning_error_lsb"]) <= 1
    locked = int(settled["locked"] and in_tune and started["count_ok"]
                 and started["divider_ok"] and started["sign_ok"])
    note(f"settling run: mean frequency {settled['mean_frequency'] / 1e6:.4f} MHz over the"
         f" last {LOCK_CYCLES} cycles")
    print(f"locked = {locked}")
    print(f"power_mw = {started['power_mw']:.4g}")
    print(f"model_error_pct = {error_pct:.3g}")
    print(f"settle_locked = {settled['locked']}")
    print(f"settle_cycles_to_lock = {settled['first_window']}")
    print(f"tuning_error_lsb = {corner['tuning_error_lsb']:.3f}")
    print(f"open_error_lsb = {started['open_error_lsb']:.3f}")
    print(f"twin_error_lsb = {(twin['frequency'] - TARGET) / corner['step']:.3f}")
    print(f"twin_excess_steps = {twin['excess_steps']:.3f}")
    print(f"model_replay_error_pct = {replay['pct']:.3g}")
    print(f"model_replay_fine_ok = {replay['same_fine']}")
    print(f"count_ok = {started['count_ok']}")
    print(f"divider_ok = {started['divider_ok']}")
    print(f"sign_ok = {started['sign_ok']}")
    return 0


def main():
    parser = argparse.ArgumentParser(
        description="Closed loop at one corner: settling run with fitted stand-ins and ten"
                    " reference cycles on transistors started in lock.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="leaf netlist, or comma-separated leaf files")
    parser.add_argument("--cycles", type=int, default=SETTLING_CYCLES,
                        help="reference cycles of the settling run")
    parser.add_argument("--locked-cycles", type=int, default=LOCKED_CYCLES,
                        help="reference cycles of the transistor run started in lock")
    parser.add_argument("--only", choices=["settling", "transistor"], default=None,
                        help="run one of the two closed-loop runs, while designing")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help="ngspice runs at once")
    arguments = parser.parse_args()

    cores.FIRST = True

    # A bench that is ended kills its ngspice runs on the way out.
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
    if not arguments.netlist:
        note("no leaf netlist: set SIGNOFF_NETLIST or pass --netlist")
        return 2
    leaves = [name for name in arguments.netlist.split(",") if name]
    runs = (arguments.only,) if arguments.only else ("settling", "transistor")
    return run_bench(Path(arguments.dir), header=arguments.header, leaves=leaves, runs=runs,
                     cycles=arguments.cycles, locked_cycles=arguments.locked_cycles,
                     jobs=arguments.jobs)


if __name__ == "__main__":
    sys.exit(main())
