#!/usr/bin/env python3
import argparse
import json
import math
import os
import resource
import signal
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE)]
import model.ring_noise as ring_noise  # noqa: E402
from model import logic  # noqa: E402
from model.plant import Plant  # noqa: E402
import blocks  # noqa: E402
import cores  # noqa: E402
import decks  # noqa: E402
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

ROW_FIGURES = ("bw_n8_mhz", "bw_n16_mhz", "peaking_n8_db", "peaking_n16_db", "jitter_ps",
               "hop_settle_us", "refloss_detect_periods", "holdover_error_pct")
PARTS = ("hop_settle_down_us", "holdover_locked_pct", "holdover_hop_settled_pct", "holdover_hop_end_pct")   # printed beside the rows
LOCK_NEIGHBOURS = 3               # codes either side of the estimated lock code
LOW_N = 8                         # the other N whose band the model needs
REF_HZ = 50e6
STEP_SETTLE = 50e-9               # code step in the DCO step decks


def note(text):
    blocks.note(text)


class Steps:
    def __init__(self):
        self.times = {}

    def __call__(self, name):
        steps = self

        class Step:
            def __enter__(self):
                self.start = time.monotonic()

            def __exit__(self, *exception):
                seconds = time.monotonic() - self.start
                steps.times[name] = seconds
                note(f"step {name}: {seconds:.1f} s wall")
                return False

        return Step()


# TUNING

def lock_band(table, target=blocks.TARGET):
    """Band by the logic's search rule on the table's line through fine 0 and 255."""
    estimate = blocks.fine32_estimate(table)
    return blocks.band_search(estimate, target), estimate


def tuning(header, netlist, folder, vdd, band, middle, target=blocks.TARGET,
           max_step=blocks.decks.MAX_STEP):
    """Fine step, frequency per current, lock code and carry steps of the lock band."""
    low_code, high_code = blocks.SLOPE_CODES
    f_low, f_high = decks.concurrently(
        lambda: blocks.settled_frequency(header, netlist, folder, vdd, band, low_code, middle, max_step=max_step),
        lambda: blocks.settled_frequency(header, netlist, folder, vdd, band, high_code, middle, max_step=max_step))
    slope = (f_high - f_low) / (high_code - low_code)
    if slope <= 0:
        raise MeasureError(f"band {band} does not rise from fine {low_code} to {high_code}")
    guess = int(round(low_code + (target - f_low) / slope))
    near = [code for code in range(guess - LOCK_NEIGHBOURS, guess + LOCK_NEIGHBOURS + 1)
            if 0 <= code < blocks.FINE_CODES]
    if not near:
        raise MeasureError(f"band {band} needs fine code {guess} for the target")
    carries = sorted(set().union(*(blocks.carry_codes(code) for code in near)))
    codes = sorted({low_code, high_code, *near, *carries, *(code + 1 for code in carries)})
    currents = dict(zip(codes, blocks.tail_currents(header, netlist, folder, band, codes)))
    exponent = blocks.frequency_per_current(f_low, f_high, currents[low_code], currents[high_code])

    def frequency(code):
        return float(blocks.frequencies_from_currents([currents[code]], f_low, currents[low_code],
                                                      exponent)[0])

    fine = min(near, key=lambda code: abs(frequency(code) - target))
    if fine in (near[0], near[-1]) and 0 < fine < blocks.FINE_CODES - 1:
        raise MeasureError(f"the code nearest the target ({fine}) lies at the edge of the codes tried")
    frequencies = {code: frequency(code) for code in codes}
    steps = [{"code": code, "step_hz": frequencies[code + 1] - frequencies[code],
              "dnl_lsb": (frequencies[code + 1] - frequencies[code]) / slope - 1.0}
             for code in blocks.carry_codes(fine)]
    note(f"band {band}: {f_low / 1e6:.3f} MHz at {low_code}, {f_high / 1e6:.3f} MHz at {high_code},"
         f" {slope / 1e3:.2f} kHz per LSB, d ln f / d ln I {exponent:.3f}")
    note(f"lock band {band} fine {fine}, {frequencies[fine] / 1e6:.3f} MHz from the tail current")
    return {"fine": fine, "slope": slope, "exponent": exponent, "frequencies": frequencies,
            "currents": currents, "carries": steps,
            "codes_hz": {str(code): frequencies[code] for code in near}}


def responses(header, netlist, folder, vdd, band, tuned):
    currents = tuned["currents"]
    codes = sorted({tuned["fine"], *(carry["code"] for carry in tuned["carries"])})
    result = blocks.current_steps(header, netlist, folder, vdd, band,
                                  [(code, code + 1, (currents[code], currents[code + 1])) for code in codes])
    for code in codes:
        shape = result[code]
        note(f"current path, step {code} to {code + 1}: delay {shape['delay_s'] * 1e9:.2f} ns, lag"
             f" {shape['lag_s'] * 1e9:.2f} ns, slow share {shape['slow_fraction']:.3f} over"
             f" {shape['slow_lag_s'] * 1e6:.2f} us")
    return result


def dco_check(header, netlist, folder, vdd, band, tuned, max_step=blocks.decks.MAX_STEP):
    """The DCO's own step at the lock code, and the step that the tail current predicts."""
    fine = tuned["fine"]
    dco = blocks.dco_frequency_step(header, netlist, folder, vdd, band, fine, fine + 1, settle=STEP_SETTLE,
                                    max_step=max_step)
    currents = tuned["currents"]
    predicted = dco["frequency_hz"] * ((currents[fine + 1] / currents[fine]) ** tuned["exponent"] - 1)
    error = 100 * (predicted / dco["step_hz"] - 1)
    note(f"DCO step {fine} to {fine + 1}: {dco['step_hz'] / 1e3:.1f} kHz at {dco['frequency_hz'] / 1e6:.2f} MHz,"
         f" tail current predicts {predicted / 1e3:.1f} kHz ({error:+.1f} percent), delay"
         f" {dco['delay_s'] * 1e9:.2f} ns, lag {dco['lag_s'] * 1e9:.2f} ns")
    return dict(dco, predicted_step_hz=predicted, conversion_error_pct=error)


# NOISE AT TYPICAL

def noise(header, netlist, folder, vdd, band, fine, exponent, steps):
    def control_path():
        with steps("control noise"):
            return blocks.control_noise(header, netlist, folder, band, fine)

    # The kicks run on the ring alone, with pgate and ntail held at the DCO's
    # operating point, because the whole DCO took seven times as long.
    def kicks():
        with steps("ring impulse sensitivity"):
            held = blocks.dco_bias(header, netlist, folder, vdd, [(band, fine)])[0]
            isf = blocks.ring_isf(header, netlist, folder, vdd, band, fine, held=held)
        note(f"ISF from {blocks.KICKS} kicks, period {isf['period'] * 1e12:.1f} ps, double-charge"
             f" kicks off by {isf['linearity_error'] * 100:.1f} percent of the peak")
        return isf

    control, isf = decks.concurrently(control_path, kicks)
    bias = isf["cell_bias"]

    def cell():
        with steps("cell noise"):
            return blocks.cell_noise(header, netlist, folder, vdd, bias)

    def swing_loop():
        with steps("swing noise"):
            return blocks.swing_noise(header, netlist, folder, vdd, float(np.mean(bias["ntail"])),
                                      float(np.mean((bias["inp"] + bias["inn"]) / 2)))

    (low, high), swing = decks.concurrently(cell, swing_loop)
    white, flicker = ring_noise.split_density(low, high, *blocks.CELL_SPOTS)
    ring = ring_noise.ring_phase_noise(isf["phases"], isf["sensitivity"], isf["cell_phases"],
                                       white, flicker)
    summary = ring_noise.isf_summary(isf["phases"], isf["sensitivity"])
    note(f"ring phase noise estimate: {ring['white_dbc_hz_at_1mhz']:.1f} dBc/Hz at 1 MHz, flicker"
         f" corner {ring['flicker_corner_hz'] / 1e3:.1f} kHz")
    at_1mhz = sum(dict(map(tuple, table))[1e6] for table in swing["groups"].values())
    note(f"swing {swing['swing_v'] * 1e3:.1f} mV, fractional noise {math.sqrt(at_1mhz):.3g} per root Hz at"
         f" 1 MHz, replica loop bandwidth {swing['bandwidth_hz'] / 1e6:.2f} MHz for a step of vref")
    return {
        "about": "estimate from simulated sensitivities and device noise",
        "ring": ring,
        "control": control,
        "swing": swing,
        "frequency_per_current": exponent,
        "isf": {"phases": isf["phases"].tolist(), "rad_per_coulomb": isf["sensitivity"].tolist(),
                "dc_over_rms": summary["dc_over_rms"], "linearity_error": isf["linearity_error"],
                "period_s": isf["period"]},
    }


# BAND STEP

def band_step(header, netlist, folder, vdd, low, top, exponent, swing_exponent):
    """The hop's code step from N = 8's band and lock code to N = 16's on the current path."""
    stepped = blocks.band_step(header, netlist, folder, vdd, (low["band"], low["fine"]),
                               (top["band"], top["fine"]), exponent, swing_exponent)
    deviations = ", ".join(f"{value * 100:+.3f}% at {when}" for when, value in stepped["deviation_at"].items())
    note(f"band step {low['band']}/{low['fine']} to {top['band']}/{top['fine']}: frequency off its settled value"
         f" by {deviations}; nbias moved {stepped['nbias_move_v'] * 1e3:.2f} mV and vref"
         f" {stepped['vref_move_v'] * 1e3:.2f} mV; tail fit {stepped['fit_rms'] * 100:.4f}% rms")
    return stepped


# BENCH

def line_frequency(table, band, fine):
    """Frequency of a band at a fine code on the line through its fine 0 and 255."""
    return float(blocks.fine32_estimate(table, fine)[band])


def band_at(header, netlist, folder, vdd, table, middle, n, steps, band=None, handoff=None):
    """Band, lock code, fine step, carries and code step response of the band
    that calibration finds for n * 50 MHz, or of the band given. Its decks go
    to the subfolder nN of folder. Once the lock code is tuned, handoff (if
    given) gets the band, the code and the tuning."""
    # The current-path and DCO step files are named by fine code alone, so
    # two bands measured at once must not share a folder.
    folder = Path(folder) / f"n{n}"
    folder.mkdir(parents=True, exist_ok=True)
    target = n * REF_HZ
    if band is None:
        band, at_search = lock_band(table, target)
        note(f"N = {n}: band {band}, {at_search[band] / 1e6:.2f} MHz at fine {blocks.SEARCH_FINE} on the line")
    # The 400 MHz band's DCO decks take 50 steps a cycle of their own ring, not of 800 MHz.
    max_step = blocks.cycle_step(line_frequency(table, band, blocks.SLOPE_CODES[1]))
    note(f"N = {n}: DCO decks at a {max_step * 1e12:.1f} ps maximum step")
    with steps(f"fine tuning and carries n{n}"):
        tuned = tuning(header, netlist, folder, vdd, band, middle, target, max_step)
    if handoff is not None:
        handoff.give((band, tuned["fine"], tuned))

    def current_path():
        with steps(f"code step responses n{n}"):
            return responses(header, netlist, folder, vdd, band, tuned)

    def dco_path():
        with steps(f"dco step n{n}"):
            return dco_check(header, netlist, folder, vdd, band, tuned, max_step)

    shapes, dco = decks.concurrently(current_path, dco_path)
    fine = tuned["fine"]
    return {
        "band": band,
        "fine": fine,
        "fine_step_hz": tuned["slope"],
        "codes_hz": tuned["codes_hz"],
        "carries": [dict(carry, current_path_response={key: shapes[carry["code"]][key]
                                                       for key in ("delay_s", "lag_s", "slow_fraction",
                                                                   "slow_lag_s")})
                    for carry in tuned["carries"]],
        "response": blocks.combined_response(dco, shapes[fine]),
        "dco_step": {key: dco[key] for key in ("step_hz", "predicted_step_hz", "conversion_error_pct",
                                               "frequency_hz", "delay_s", "lag_s")},
        "frequency_per_current": tuned["exponent"],
    }, tuned


def corner_params(table, top, low, tdc=None, divider=None):
    """The model's parameters of one corner. Without the TDC and divider
    figures they stand in with placeholders, for the band search alone."""
    return {
        "corner": None, "source": "schematic", "vdd": None, "temp": None,
        "bands_hz": table.tolist(),
        "lock": {"band": top["band"], "fine": top["fine"]},
        "fine_step_hz": top["fine_step_hz"],
        "codes_hz": top["codes_hz"],
        "carries": top["carries"],
        "response": top["response"],
        "dco_step": top["dco_step"],
        "n_bands": {str(LOW_N): low},
        "tdc": tdc or {"tap_s": 1.0, "phase16_s": 0.0, "cal_codes": [0, 1]},
        "divider_delay_s": divider or 0.0,
        "bias_settle_s": None,
        "frequency_per_current": top["frequency_per_current"],
        "noise": None,
    }


class Handoff:
    """A value that one lane gives another once it is known, or word that it
    never will be."""

    def __init__(self):
        self._known = threading.Event()
        self._value = None
        self._failed = False

    def give(self, value):
        self._value = value
        self._known.set()

    def fail(self):
        if not self._known.is_set():
            self._failed = True
            self._known.set()

    def wait(self):
        self._known.wait()
        if self._failed:
            raise decks.RunStopped("the lane that measures this value failed")
        return self._value


def at_lock_code(header, netlist, folder, vdd, steps, typical, top, low_code):
    """Bias power-up, swing sensitivity, the N = 8 to N = 16 band step and (at
    typical) the noise sources, at N = 16's band and lock code top = (band,
    fine, tuning). low_code() gives N = 8's band and lock code."""
    band, fine, tuned = top

    def power():
        with steps("bias power-up"):
            return blocks.power_up(header, netlist, folder, vdd, band, fine, tuned["currents"][fine])

    def swing_and_band_step():
        with steps("swing sensitivity"):
            shifted = blocks.swing_sensitivity(header, netlist, folder, vdd, band, fine,
                                               1 / tuned["frequencies"][fine])
        note(f"d ln f / d ln V {shifted['sensitivity']:.3f} between swings of {shifted['swings_v'][0] * 1e3:.1f}"
             f" and {shifted['swings_v'][1] * 1e3:.1f} mV")
        low_band, low_fine = low_code()
        with steps("band step"):
            stepped = band_step(header, netlist, folder, vdd, {"band": low_band, "fine": low_fine},
                                {"band": band, "fine": fine}, tuned["exponent"], shifted["sensitivity"])
        return shifted, stepped

    def phase_noise():
        return noise(header, netlist, folder, vdd, band, fine, tuned["exponent"], steps) if typical else None

    settle, (shifted, stepped), sources = decks.concurrently(power, swing_and_band_step, phase_noise)
    return settle, shifted, stepped, sources


def measure_corner(header, netlist, folder, vdd, corner, temp, typical):
    steps = Steps()
    tuned_at = {16: Handoff(), LOW_N: Handoff()}

    def oscillator():
        try:
            with steps("band table"):
                table, middle = blocks.band_table(header, netlist, folder, vdd)
            (top, tuned), (low, _) = decks.concurrently(
                lambda: band_at(header, netlist, folder, vdd, table, middle, 16, steps, handoff=tuned_at[16]),
                lambda: band_at(header, netlist, folder, vdd, table, middle, LOW_N, steps,
                                handoff=tuned_at[LOW_N]))
        finally:
            for handoff in tuned_at.values():
                handoff.fail()
        return table, middle, top, tuned, low

    def timing():
        with steps("tdc"):
            tdc = blocks.tdc_figures(header, netlist, folder, vdd)
        with steps("divider"):
            divider = blocks.divider_delay(header, netlist, folder, vdd)
        return tdc, divider

    def low_code():
        return tuned_at[LOW_N].wait()[:2]

    # The measurements at N = 16's lock code start once its tuning is known,
    # beside that band's step responses and N = 8's band.
    def at_lock():
        return at_lock_code(header, netlist, folder, vdd, steps, typical, tuned_at[16].wait(), low_code)

    (table, middle, top, tuned, low), (tdc, divider), late = decks.concurrently(oscillator, timing, at_lock)
    # The model's logic searches on the plant, whose carries can move a band
    # at its edge, so an N whose band differs is measured again on that band,
    # and so are the measurements at its code.
    for n in (16, LOW_N):
        entry = top if n == 16 else low
        picked, _ = logic.nearest_code(Plant(corner_params(table, top, low)), n)
        if picked != entry["band"]:
            note(f"N = {n}: the logic's search picks band {picked}, not {entry['band']}, so it is measured")
            if n == 16:
                top, tuned = band_at(header, netlist, folder, vdd, table, middle, n, steps, picked)
            else:
                low, _ = band_at(header, netlist, folder, vdd, table, middle, n, steps, picked)
            late = at_lock_code(header, netlist, folder, vdd, steps, typical,
                                (top["band"], top["fine"], tuned), lambda: (low["band"], low["fine"]))
    settle, shifted, stepped, sources = late
    if sources:
        sources["swing"]["frequency_per_swing"] = shifted["sensitivity"]
    params = dict(corner_params(table, top, low, tdc, divider), corner=corner, vdd=vdd, temp=temp,
                  bias_settle_s=settle, noise=sources, band_step=stepped)
    return params, steps.times


def noise_split(params):
    """Integrated jitter of each source through the linear loop, as text lines (estimate)."""
    from model import analysis
    total, each = analysis.jitter_linear(params)
    for name in ("ring", "control", "swing", "tdc", "sigma_delta", "reference"):
        if name in each:
            note(f"jitter from {name.replace('_', '-')}: {each[name] * 1e12:.2f} ps rms, linear loop estimate")
        else:
            note(f"jitter from {name.replace('_', '-')}: not in the parameters")
    note(f"jitter, linear sum of all sources: {total * 1e12:.2f} ps rms")


def diagnostics(params):
    plant = Plant(params)
    return {
        "lock_step_mhz": plant.local_step(16) / 1e6,
        "lock_step_n8_mhz": plant.local_step(LOW_N) / 1e6,
        "tap_ps": params["tdc"]["tap_s"] * 1e12,
        "fine_step_mhz": params["fine_step_hz"] / 1e6,
        "bias_settle_us": params["bias_settle_s"] * 1e6,
        "carry_dnl_worst_lsb": blocks.worst_dnl(params["carries"]),
        "lag_ns": params["response"]["lag_s"] * 1e9,
        "delay_ns": params["response"]["delay_s"] * 1e9,
        "frequency_per_current": params["frequency_per_current"],
        "conversion_error_pct": params["dco_step"]["conversion_error_pct"],
        "lock_band": params["lock"]["band"],
        "lock_fine": params["lock"]["fine"],
        "fine_step_n8_mhz": params["n_bands"]["8"]["fine_step_hz"] / 1e6,
        "lag_n8_ns": params["n_bands"]["8"]["response"]["lag_s"] * 1e9,
        "delay_n8_ns": params["n_bands"]["8"]["response"]["delay_s"] * 1e9,
        "lock_band_n8": params["n_bands"]["8"]["band"],
        "lock_fine_n8": params["n_bands"]["8"]["fine"],
        "frequency_per_swing": params["band_step"]["swing_exponent"],
        "band_step_1us_pct": params["band_step"]["deviation_at"]["1us"] * 100,
        "band_step_8us_pct": params["band_step"]["deviation_at"]["8us"] * 100,
        "band_step_nbias_mv": params["band_step"]["nbias_move_v"] * 1e3,
    }


def bench(jobs):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        note(f"model bench: {', '.join(missing)} not set")
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        note("model bench: SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
        return 2
    if not (math.isfinite(vdd) and vdd > 0):
        note("model bench: SIGNOFF_VDD is not a supply voltage")
        return 2

    decks.allow_runs(jobs)
    note(f"model bench at {corner}, at most {jobs} ngspice runs at once")
    began = time.monotonic()
    try:
        params, _ = measure_corner(header, netlist, folder, vdd, corner, temp, corner.startswith("tt"))
    except (blocks.BlockError, loop.BenchError, MeasureError, OSError, ValueError) as error:
        note(f"model bench failed: {error}")
        return 1
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    note(f"block measurements took {time.monotonic() - began:.0f} s, parameters in model_params.json")
    for name, value in diagnostics(params).items():
        print(f"{name} = {value:.6g}")

    try:
        import model.rows as rows
    except ImportError as error:
        note(f"model bench: the model's rows are not available ({error}), so no row figure is given")
        note(json.dumps(params).replace("=", " "))
        return 1
    try:
        # Each case of the model holds a core, as an ngspice run does.
        figures = rows.figures(params, workers=jobs, hold=cores.core)
    except Exception as error:  # the model is another block's code, so any failure fails the bench
        note(f"model bench: the model failed on these parameters: {type(error).__name__} {error}")
        return 1
    if params["noise"]:
        try:
            noise_split(params)
        except Exception as error:  # the model is another block's code, so any failure fails the bench
            note(f"model bench: the model's noise split failed: {type(error).__name__} {error}")
            return 1
    for name in ROW_FIGURES:
        value = figures.get(name)
        if value is None and name == "jitter_ps" and params["noise"] is None:
            continue
        if value is None or not math.isfinite(float(value)):
            note(f"model bench: the model gave no {name}")
            return 1
        print(f"{name} = {float(value):.6g}")
    for name in PARTS:
        print(f"{name} = {float(figures[name]):.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Block measurements at the signoff corner, then the model's rows.")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        note(f"model bench: --jobs {arguments.jobs} allows no ngspice run")
        return 2

    # A bench that is ended kills its ngspice runs on the way out.
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
    began = time.monotonic()
    try:
        return bench(arguments.jobs)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"model bench wall time {time.monotonic() - began:.0f} s, its ngspice runs"
             f" {used.ru_utime + used.ru_stime:.0f} s of user and system time")


if __name__ == "__main__":
    sys.exit(main())
