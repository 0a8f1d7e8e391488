#!/usr/bin/env python3
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE)]
import model.loop as model_loop  # noqa: E402
import model.ring_noise as ring_noise  # noqa: E402
import blocks  # noqa: E402
import control_dc  # noqa: E402
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

# The known answer tests the method, not the layout, so its held runs take the
# ring's schematic level alone on the DCO's bias. On the whole extracted core,
# replica and amplifier included, the injected run took 2.9 times as long and
# the bench 12 minutes, the last bench of the CI run to end.
SCHEMATIC_RING = True
CYCLES = 1000
LAG_CYCLES = 4                    # past the kick's amplitude disturbance, which lasts about a cycle
SEED = 1
# The injected source is sized for this period jitter, about three times what
# the ring's own white device noise gives and far above the numerical floor of
# a noiseless run (0.06 ps at tt).
TARGET_PERIOD_JITTER = 4e-12
ANCHOR = (8, blocks.SEARCH_FINE)  # held run that scales the tail currents to frequency
NOMINAL_EXPONENT = 0.81           # f against tail current, only to pick the band
NEIGHBOURS = 3                    # codes either side of the line's estimate
BAND_TRIES = 3
TABLE_CODE_HZ = 800e6             # the model's ring table is taken at the 800 MHz code


def note(text):
    blocks.note(text)


# KNOWN ANSWER

def predicted_diffusion(isf_phases, isf, density, frequency_hz, nodes=ring_noise.NODES):
    """Time-error variance growth (s^2/s) that the ring's noise method predicts
    for a white current of the given one-sided density into each ring output.

    The source takes the place of the device densities in the method's own
    chain: the ring's phase noise, then the model's frequency noise.
    """
    phases = np.arange(blocks.CELL_PHASES) / blocks.CELL_PHASES
    ring = ring_noise.ring_phase_noise(isf_phases, isf, phases, np.full(len(phases), float(density)),
                                       np.zeros(len(phases)), nodes)
    frequency_psd = model_loop.ring_frequency_psd(ring, TABLE_CODE_HZ, np.array([ring_noise.OFFSET]))[0]
    return ring_noise.time_error_diffusion(frequency_psd, frequency_hz), ring


def diffusion(crossings, lag=LAG_CYCLES):
    """Time-error variance growth (s^2/s) from crossings, its relative standard
    error, and the mean period.

    The time error is taken against the mean period, and its increments over
    lag cycles, overlapping, give the variance. For a random walk over n
    periods their relative standard error is sqrt(2 (2 lag^2 + 1) / (3 lag n)).
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)):
        raise MeasureError("crossings must be a finite list of times")
    periods = np.diff(crossings)
    if np.any(periods <= 0):
        raise MeasureError("crossings do not rise")
    count = len(periods)
    if int(lag) != lag or lag < 1 or count < 20 * lag:
        raise MeasureError(f"{count} periods are too few for increments over {lag} cycles")
    period = float(np.mean(periods))
    error = crossings - crossings[0] - period * np.arange(len(crossings))
    increments = error[lag:] - error[:-lag]
    rate = float(np.mean(increments ** 2)) / (lag * period)
    if rate <= 0:
        raise MeasureError("the crossings carry no jitter")
    spread = math.sqrt(2 * (2 * lag ** 2 + 1) / (3 * lag * count))
    return rate, spread, period


def error_db(measured, predicted):
    if not (measured > 0 and predicted > 0):
        raise MeasureError("measured and predicted jitter must be positive")
    return 10 * math.log10(measured / predicted)


def density_for(isf_phases, isf, period, target=TARGET_PERIOD_JITTER):
    """White density whose predicted period jitter is the target."""
    unit, _ = predicted_diffusion(isf_phases, isf, 1e-22, 1 / period)
    return 1e-22 * target ** 2 / (unit * period)


# CODE AT 800 MHZ

def code_currents(header, netlist, folder, pairs):
    """Tail current of one ring cell at each (band, fine), and vref, by operating points."""
    lines = blocks.path_body(header, netlist, *pairs[0])
    lines += ["", ".control", "set num_threads=1", "let vdd_value = @vdd_ctrl[dc]"]
    for band, fine in pairs:
        lines += control_dc.alter_lines(band, fine)
        lines += ["op", "let itail = -i(vtail)", "let vref_now = v(vref)",
                  f"echo row {band} {fine} $&itail $&vref_now"]
    lines += ["quit", ".endc", ".end"]
    table = blocks.rows(blocks.run_deck(folder, "code_currents", "\n".join(lines) + "\n"), "row", 4)
    if [(int(b), int(f)) for b, f in table[:, :2]] != list(pairs):
        raise MeasureError("the current sweep lost a code")
    if np.any(table[:, 2] <= 0):
        raise MeasureError("a tail current is not positive")
    return table[:, 2], float(np.median(table[:, 3]))


def fine_guess(f_low, f_high):
    """Fine code at 800 MHz on the line through the two slope codes, unbounded."""
    low_code, high_code = blocks.SLOPE_CODES
    if not (0 < f_low < f_high):
        raise MeasureError("the band's frequency does not rise from one slope code to the other")
    return round(low_code + (blocks.TARGET - f_low) * (high_code - low_code) / (f_high - f_low))


def held_frequencies(header, netlist, folder, vdd, pairs):
    """Frequency of the ring alone at each (band, fine), on the DCO's bias there."""
    biases = blocks.dco_bias(header, netlist, folder, vdd, pairs)
    return [blocks.held_frequency(header, netlist, folder, vdd, held, schematic_ring=SCHEMATIC_RING) for held in biases]


def target_code(header, netlist, folder, vdd):
    """Band by the band-search rule and the fine code nearest 800 MHz for the
    ring on held bias, from short runs and the tail current's power law."""
    bands = [(band, blocks.SEARCH_FINE) for band in range(blocks.BANDS)]
    currents, _ = code_currents(header, netlist, folder, bands)
    anchor, = held_frequencies(header, netlist, folder, vdd, [ANCHOR])
    estimate = anchor * (currents / currents[ANCHOR[0]]) ** NOMINAL_EXPONENT
    band = blocks.band_search(estimate)

    # The band's own line moves the band by one where the estimate missed.
    low_code, high_code = blocks.SLOPE_CODES
    for _ in range(BAND_TRIES):
        f_low, f_high = held_frequencies(header, netlist, folder, vdd, [(band, low_code), (band, high_code)])
        guess = fine_guess(f_low, f_high)
        step = -1 if guess < 0 else 1 if guess >= blocks.FINE_CODES else 0
        if step == 0 or not 0 <= band + step < blocks.BANDS:
            break
        note(f"band {band} needs fine code {guess} for 800 MHz, so band {band + step} is tried")
        band += step
    near = [code for code in range(guess - NEIGHBOURS, guess + NEIGHBOURS + 1) if 0 <= code < blocks.FINE_CODES]
    if not near:
        raise MeasureError(f"band {band} needs fine code {guess} for 800 MHz")
    codes = [low_code, high_code, *near]
    line, _ = code_currents(header, netlist, folder, [(band, code) for code in codes])
    exponent = blocks.frequency_per_current(f_low, f_high, line[0], line[1])
    frequencies = blocks.frequencies_from_currents(line[2:], f_low, line[0], exponent)
    nearest = int(np.argmin(np.abs(frequencies - blocks.TARGET)))
    fine = near[nearest]
    if nearest in (0, len(near) - 1) and 0 < fine < blocks.FINE_CODES - 1:
        raise MeasureError(f"the code nearest 800 MHz ({fine}) lies at the edge of the codes tried")
    note(f"800 MHz code of the held ring: band {band} fine {fine}, {frequencies[nearest] / 1e6:.2f} MHz from"
         f" the tail current, d ln f / d ln I {exponent:.3f}")
    return band, fine


# BENCH

def run(header, netlist, folder, vdd):
    began = time.monotonic()
    band, fine = target_code(header, netlist, folder, vdd)
    held = blocks.dco_bias(header, netlist, folder, vdd, [(band, fine)])[0]
    note(f"ring held at pgate {held[0]:.4f} V and ntail {held[1]:.4f} V; {time.monotonic() - began:.0f} s wall")
    isf = blocks.ring_isf(header, netlist, folder, vdd, band, fine, held=held, schematic_ring=SCHEMATIC_RING)
    floor, _, _ = diffusion(isf["crossings"][1:], lag=1)
    note(f"ISF from {blocks.KICKS} kicks, period {isf['period'] * 1e12:.1f} ps, double-charge kicks off"
         f" by {isf['linearity_error'] * 100:.1f} percent of the peak")
    density = density_for(isf["phases"], isf["sensitivity"], isf["period"])
    searched = time.monotonic()

    crossings = blocks.injected_ring(header, netlist, folder, vdd, band, fine, density, CYCLES,
                                     isf["period"], SEED, held=held, schematic_ring=SCHEMATIC_RING)
    measured, spread, period = diffusion(crossings)
    predicted, ring = predicted_diffusion(isf["phases"], isf["sensitivity"], density, 1 / period)
    error = error_db(measured, predicted)
    note(f"injected {density:.4g} A^2/Hz into each of {ring_noise.NODES} ring outputs, seed {SEED},"
         f" {CYCLES} cycles at {1e-6 / period:.2f} MHz; method predicts"
         f" {ring['white_dbc_hz_at_1mhz']:.2f} dBc/Hz at 1 MHz")
    note(f"search and ISF {searched - began:.0f} s, injected run {time.monotonic() - searched:.0f} s wall,"
         " one ngspice process")
    return {
        "error_db": abs(error),
        "signed_error_db": error,
        "uncertainty_db": 10 * math.log10(1 + spread),
        "measured_jitter_ps": math.sqrt(measured * period) * 1e12,
        "predicted_jitter_ps": math.sqrt(predicted * period) * 1e12,
        "floor_jitter_ps": math.sqrt(floor * period) * 1e12,
        "density_a2_hz": density,
        "cycles": len(crossings) - 1,
        "band": band,
        "fine": fine,
        "wall_s": time.monotonic() - began,
    }


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        note(f"noise method bench: {', '.join(missing)} not set")
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        note("noise method bench: SIGNOFF_VDD is not a number")
        return 2
    try:
        figures = run(Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                      Path(os.environ["SIGNOFF_NETLIST"]).resolve(), folder, vdd)
    except (blocks.BlockError, loop.BenchError, MeasureError, OSError, ValueError) as error:
        note(f"noise method bench failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
