import math

import numpy as np
import pytest

import blocks
import noise_method
from measure import MeasureError
from model import ring_noise

PERIOD = 1.25e-9
PHASES = np.arange(20) / 20


def random_walk(rate, cycles=1000, seed=0, period=PERIOD):
    """Crossings whose time error spreads by rate (s^2/s), independent periods."""
    rng = np.random.default_rng(seed)
    periods = period + math.sqrt(rate * period) * rng.standard_normal(cycles)
    return np.concatenate([[0.0], np.cumsum(periods)])


# MEASURED JITTER

def test_diffusion_of_a_known_random_walk():
    rate = 1.6e-14                      # 4.5 ps of period jitter at 800 MHz
    estimates = [noise_method.diffusion(random_walk(rate, seed=seed))[0] for seed in range(40)]
    assert np.mean(estimates) == pytest.approx(rate, rel=0.04, abs=0)
    assert noise_method.diffusion(random_walk(rate, seed=99))[0] == pytest.approx(rate, rel=0.25, abs=0)


def test_stated_spread_matches_the_scatter_of_the_estimate():
    rate = 1e-14
    estimates = np.array([noise_method.diffusion(random_walk(rate, seed=seed))[0] for seed in range(200)])
    _, spread, _ = noise_method.diffusion(random_walk(rate, seed=0))
    assert spread == pytest.approx(math.sqrt(2 * 33 / (3 * 4 * 1000)))
    assert np.std(estimates) / rate == pytest.approx(spread, rel=0.3, abs=0)


def test_diffusion_ignores_a_frequency_offset_and_a_start_time():
    crossings = random_walk(1e-14, seed=3)
    slow = 5e-9 + crossings * 1.01
    rate, _, period = noise_method.diffusion(slow)
    assert period == pytest.approx(PERIOD * 1.01, rel=1e-3, abs=0)
    assert rate == pytest.approx(noise_method.diffusion(crossings)[0] * 1.01, rel=1e-6, abs=0)


def test_diffusion_scales_with_the_square_of_the_jitter():
    base = noise_method.diffusion(random_walk(1e-14, seed=5))[0]
    error = random_walk(1e-14, seed=5) - PERIOD * np.arange(1001)
    doubled = PERIOD * np.arange(1001) + 2 * error
    assert noise_method.diffusion(doubled)[0] == pytest.approx(4 * base, rel=0.02, abs=0)


def test_garbled_crossings_fail():
    crossings = random_walk(1e-14)
    with pytest.raises(MeasureError):
        noise_method.diffusion(crossings[:50])
    with pytest.raises(MeasureError):
        noise_method.diffusion(np.where(np.arange(1001) == 500, np.nan, crossings))
    with pytest.raises(MeasureError):
        noise_method.diffusion(crossings[::-1])
    with pytest.raises(MeasureError):
        noise_method.diffusion(PERIOD * np.arange(1001))
    with pytest.raises(MeasureError):
        noise_method.diffusion(crossings, lag=0)


def test_error_in_db_keeps_its_sign():
    assert noise_method.error_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert noise_method.error_db(1.0, 2.0) == pytest.approx(-3.0103, abs=1e-4)
    with pytest.raises(MeasureError):
        noise_method.error_db(0.0, 1.0)


# PREDICTION

def test_prediction_of_a_constant_sensitivity_in_closed_form():
    h, density, f0 = 1.2e13, 1e-21, 820e6
    rate, ring = noise_method.predicted_diffusion(PHASES, np.full(20, h), density, f0)
    assert rate == pytest.approx(8 * h ** 2 * density / (2 * (2 * math.pi * f0) ** 2), rel=1e-9, abs=0)
    one, _ = noise_method.predicted_diffusion(PHASES, np.full(20, h), density, f0, nodes=1)
    assert rate / one == pytest.approx(8, rel=1e-9, abs=0)


def test_time_error_diffusion_units():
    assert ring_noise.time_error_diffusion(2.0, 1e9) == pytest.approx(1e-18, abs=0)
    with pytest.raises(ValueError):
        ring_noise.time_error_diffusion(-1.0, 1e9)
    with pytest.raises(ValueError):
        ring_noise.time_error_diffusion(float("nan"), 1e9)


def test_prediction_agrees_with_a_simulated_phase_equation():
    """dphi/dt = h(phase) i(t) with one white node, integrated in small steps,
    then measured as crossings: the chain must agree within the statistics."""
    f0 = 800e6
    period = 1 / f0
    steps = 100
    cycles = 4000
    density = 1e-21
    shape = lambda x: 1e13 * (0.3 + np.sin(2 * math.pi * x) + 0.5 * np.cos(4 * math.pi * x))  # noqa: E731
    rng = np.random.default_rng(11)
    dt = period / steps
    current = math.sqrt(density / (2 * dt)) * rng.standard_normal(cycles * steps)
    weights = np.tile(shape((np.arange(steps) + 0.5) / steps), cycles)
    phase = np.cumsum(weights * current * dt).reshape(cycles, steps)[:, -1]
    crossings = period * np.arange(1, cycles + 1) - phase / (2 * math.pi * f0)
    measured, spread, _ = noise_method.diffusion(np.concatenate([[0.0], crossings]))
    predicted, _ = noise_method.predicted_diffusion(PHASES, shape(PHASES), density, f0, nodes=1)
    assert measured == pytest.approx(predicted, rel=4 * spread, abs=0)
    assert abs(noise_method.error_db(measured, predicted)) < 0.5


def test_density_sizing_hits_its_target():
    h = 1e13 * np.sin(2 * math.pi * PHASES) + 3e12
    density = noise_method.density_for(PHASES, h, PERIOD, target=4e-12)
    rate, _ = noise_method.predicted_diffusion(PHASES, h, density, 1 / PERIOD)
    assert math.sqrt(rate * PERIOD) == pytest.approx(4e-12, rel=1e-9, abs=0)


# INJECTED SOURCE

def test_noise_current_samples_have_the_density_asked_for():
    rng = np.random.default_rng(2)
    spacing = 6.25e-12
    samples = blocks.noise_current(1e-21, spacing, 200000, rng)
    assert np.var(samples) == pytest.approx(1e-21 / (2 * spacing), rel=0.02, abs=0)

    # one-sided density at low frequency, from the mean of many block sums
    sums = samples.reshape(-1, 100).sum(axis=1) * spacing
    assert np.var(sums) / (100 * spacing) * 2 == pytest.approx(1e-21, rel=0.1, abs=0)


def test_noise_current_rejects_bad_input():
    rng = np.random.default_rng(0)
    with pytest.raises(MeasureError):
        blocks.noise_current(0.0, 1e-12, 100, rng)
    with pytest.raises(MeasureError):
        blocks.noise_current(1e-21, -1e-12, 100, rng)


def test_fine_guess_on_the_slope_line():
    assert noise_method.fine_guess(760e6, 800e6) == 192
    assert noise_method.fine_guess(780e6, 820e6) == 128
    assert noise_method.fine_guess(850e6, 890e6) < 0
    assert noise_method.fine_guess(700e6, 740e6) > 255
    with pytest.raises(MeasureError):
        noise_method.fine_guess(800e6, 790e6)


# HELD RING DECK

def test_a_held_deck_runs_the_ring_alone_under_the_dco_names(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlists = blocks.decks.Netlists(tmp_path, header, [])
    text = blocks.dco_deck(netlists, 1.8, 7, 41, 41, 1e-8, 1e-8, "held.txt", buffers=False,
                           held=(0.4716, 0.8634), saved=list(blocks.cell_nodes(netlists.have).values()))
    assert "xdco.xcore outp outn xdco.ntail held_vref held_nbias vdda 0 ring_core" in text
    assert "vpgate xdco.xcore.pgate 0 0.471600" in text and "vntail xdco.ntail 0 0.863400" in text
    assert "vnbias held_nbias 0 0" in text
    assert "v(xdco.xcore.xring.s3p)" in text and "v(xdco.xcore.xring.s1p)=1.8" in text
    assert "xdco b3" not in text and "dco.sp" not in text and "drive_f0" not in text
    full = blocks.dco_deck(netlists, 1.8, 7, 41, 41, 1e-8, 1e-8, "full.txt", buffers=False)
    assert "xdco b3 b2 b1 b0" in full and "vpgate" not in full


def test_a_held_schematic_ring_on_an_extracted_core_keeps_the_hierarchy(tmp_path):
    """With the core extracted flat in the netlist, the noise method's held
    deck takes the ring level of analog/ and probes it by its hierarchical
    names, while the core's own held deck probes the flat names."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_core outp outn ntail vref nbias vdd vss\n.ends\n"
                       ".subckt tail_unit d g vss\n.ends\n")
    netlists = blocks.decks.Netlists(tmp_path, header, [netlist])
    names = blocks.names_of(netlists, schematic_ring=True)
    text = blocks.dco_deck(netlists, 1.8, 7, 41, 41, 1e-8, 1e-8, "held.txt", buffers=False,
                           held=(0.4716, 0.8634), schematic_ring=True,
                           saved=list(blocks.cell_nodes(names).values()))
    assert "xdco.xcore.xring outp outn xdco.xcore.pgate xdco.ntail vdda 0 ring" in text
    assert "analog/ring.sp" in text and "analog/delay_cell.sp" in text
    assert "tail_unit.sp" not in text and "ring_core.sp" not in text and "held_nbias" not in text
    assert "v(xdco.xcore.xring.s3p)" in text and "v(xdco.xcore.xring.s1p)=1.8" in text
    core = blocks.dco_deck(netlists, 1.8, 7, 41, 41, 1e-8, 1e-8, "core.txt", buffers=False,
                           held=(0.4716, 0.8634), saved=list(blocks.cell_nodes(netlists.have).values()))
    assert "held_nbias" in core and "v(xdco.xcore.xring_s3p)" in core and "v(xdco.xcore.xring_s1p)=1.8" in core
    assert blocks.ring_nodes(names)[0] == "xdco.xcore.xring.s1p"
    assert blocks.ring_nodes(netlists.have)[0] == "xdco.xcore.xring_s1p"
