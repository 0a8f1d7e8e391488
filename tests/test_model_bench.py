import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import blocks
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


# BAND SEARCH AND TUNING

def band_table(lowest=300e6, step=50e6, span=70e6):
    return [[lowest + band * step, lowest + band * step + span] for band in range(16)]


def test_band_search_keeps_the_largest_band_at_or_below_the_target():
    estimate = blocks.fine32_estimate(band_table())
    assert estimate[0] == pytest.approx(300e6 + 70e6 * 32 / 255)
    # 300 + 50 b + 8.8 MHz <= 800 MHz holds up to band 9
    assert blocks.band_search(estimate) == 9


def test_band_search_takes_a_band_exactly_on_the_target():
    assert blocks.band_search([790e6, 800e6, 810e6]) == 1
    assert blocks.band_search([790e6, 800.1e6, 810e6]) == 0


def test_band_search_fails_when_every_band_is_above_the_target():
    with pytest.raises(MeasureError):
        blocks.band_search([810e6, 850e6])
    with pytest.raises(MeasureError):
        blocks.band_search([700e6, float("nan")])


def test_garbled_band_table_fails():
    with pytest.raises(MeasureError):
        blocks.fine32_estimate([[400e6, 350e6]] * 16)
    with pytest.raises(MeasureError):
        blocks.fine32_estimate([[400e6]] * 16)


def measured_band(band, fine, step_hz):
    response = {"delay_s": 0.0, "lag_s": 0.0, "slow_fraction": 0.0, "slow_lag_s": 0.0}
    return {"band": band, "fine": fine, "fine_step_hz": step_hz, "carries": [], "response": response,
            "dco_step": {}, "frequency_per_current": 0.8, "codes_hz": {}}


def test_the_bench_and_the_model_logic_pick_the_same_band():
    import model_bench
    from model import logic
    from model.plant import Plant

    table = np.array(band_table())
    params = model_bench.corner_params(table, measured_band(9, 100, 70e6 / 255),
                                       measured_band(1, 100, 70e6 / 255))
    plant = Plant(params)
    for n in (8, 16):
        band, _ = model_bench.lock_band(table, n * 50e6)
        assert logic.nearest_code(plant, n)[0] == band
    assert model_bench.lock_band(table, 800e6)[0] == 9 and model_bench.lock_band(table, 400e6)[0] == 1


def test_band_table_guesses_each_period_as_the_osc_bench_does(monkeypatch, tmp_path):
    written = []

    def run_deck(folder, name, text):
        written.append(text)
        raise blocks.BlockError("stop after the deck is written")

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__buf_2 a b c d e f\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.band_table(tmp_path / "h.spice", cells, tmp_path, 1.8)
    # only band 0 at fine 255 allows a whole band span (1.6 x 1.1 x 50 steps a guessed cycle)
    assert sum(line.startswith("tran ") for line in written[0].splitlines()) == 32
    assert written[0].count("let step_next = guess / 88") == 1
    assert written[0].count("let step_next = guess / 55") == 30
    assert " klu" in written[0]


def test_line_frequency_at_a_fine_code():
    import model_bench
    table = np.array(band_table())
    assert model_bench.line_frequency(table, 1, 192) == pytest.approx(350e6 + 70e6 * 192 / 255)
    assert model_bench.line_frequency(table, 0, 0) == pytest.approx(300e6)
    with pytest.raises(MeasureError):
        model_bench.line_frequency(np.array([[400e6, 350e6]] * 16), 1, 192)


def test_cycle_step_gives_fifty_steps_a_cycle_with_margin():
    # 50 steps a cycle of a ring 10% above 400 MHz
    assert blocks.cycle_step(400e6) == pytest.approx(1 / (50 * 440e6))
    assert blocks.cycle_step(400e6) == pytest.approx(45.45e-12, rel=1e-3)
    # an 800 MHz ring keeps the decks' own 25 ps step
    assert blocks.cycle_step(800e6) == blocks.decks.MAX_STEP == 25e-12
    assert blocks.cycle_step(200e6) > blocks.cycle_step(400e6) * 1.9


def test_cycle_step_rejects_a_missing_frequency():
    for frequency in (0.0, -400e6, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            blocks.cycle_step(frequency)


def test_frequency_per_current_of_a_power_law():
    exponent = blocks.frequency_per_current(100e6 * 2 ** 0.8, 100e6 * 3 ** 0.8, 2e-4, 3e-4)
    assert exponent == pytest.approx(0.8)
    frequencies = blocks.frequencies_from_currents([2e-4, 4e-4], 500e6, 2e-4, 0.8)
    assert frequencies[1] / frequencies[0] == pytest.approx(2 ** 0.8)


def test_frequency_per_current_rejects_swapped_or_missing_points():
    with pytest.raises(MeasureError):
        blocks.frequency_per_current(800e6, 700e6, 2e-4, 3e-4)
    with pytest.raises(MeasureError):
        blocks.frequency_per_current(700e6, 800e6, 3e-4, 2e-4)
    with pytest.raises(MeasureError):
        blocks.frequency_per_current(700e6, 800e6, 0.0, 2e-4)


def test_nearest_code():
    frequencies = 760e6 + 0.32e6 * np.arange(256)
    assert blocks.nearest_code(frequencies) == 125
    with pytest.raises(MeasureError):
        blocks.nearest_code(frequencies[::-1])
    with pytest.raises(MeasureError):
        blocks.nearest_code(frequencies + 100e6)


def test_carry_codes_near_the_lock_code():
    assert blocks.carry_codes(142) == [63, 111, 127, 143, 159, 191]
    assert blocks.carry_codes(10) == [15, 31, 63, 127, 191]
    with pytest.raises(MeasureError):
        blocks.carry_codes(256)


def test_carry_steps_and_the_worst_dnl_in_either_order():
    slope = 0.3e6
    frequencies = 760e6 + slope * np.arange(256)
    frequencies[128:] += 0.5 * slope      # 127 to 128 is 1.5 LSB
    frequencies[192:] -= 0.7 * slope      # 191 to 192 is 0.3 LSB
    steps = blocks.carry_steps(frequencies, [63, 127, 191], slope)
    assert [step["dnl_lsb"] for step in steps] == pytest.approx([0.0, 0.5, -0.7])
    assert blocks.worst_dnl(steps) == pytest.approx(-0.7)
    assert blocks.worst_dnl(steps[::-1]) == pytest.approx(-0.7)
    steps[1]["dnl_lsb"] = 0.9
    assert blocks.worst_dnl(steps) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        blocks.carry_steps(frequencies, [255], slope)
    with pytest.raises(MeasureError):
        blocks.worst_dnl([])


# STEP RESPONSE

def synthetic_step(delay, lag, share, slow_lag, edge=20e-9, end=12e-6):
    t = np.unique(np.concatenate([np.linspace(0, edge, 50), edge + np.geomspace(1e-12, end - edge, 2000)]))
    return t, blocks.response_curve(t - edge, delay, lag, share, slow_lag)


@pytest.mark.parametrize("delay, lag", [(2e-9, 5e-9), (0.5e-9, 10e-9), (4e-9, 1e-9)])
def test_fit_recovers_delay_and_lag(delay, lag):
    t, y = synthetic_step(delay, lag, 0.0, 0.0)
    fit = blocks.fit_response(t, y, 20e-9)
    assert fit["delay_s"] == pytest.approx(delay, rel=0.1, abs=0.1e-9)
    assert fit["lag_s"] == pytest.approx(lag, rel=0.1)
    assert fit["slow_fraction"] == 0.0


@pytest.mark.parametrize("share", [-0.4, 0.3])
def test_fit_recovers_a_slow_tail_of_either_sign(share):
    t, y = synthetic_step(1e-9, 4e-9, share, 3e-6)
    fit = blocks.fit_response(t, y, 20e-9)
    assert fit["slow_fraction"] == pytest.approx(share, rel=0.1)
    assert fit["slow_lag_s"] == pytest.approx(3e-6, rel=0.1)
    assert fit["lag_s"] == pytest.approx(4e-9, rel=0.25)


def test_fit_counts_a_glitch_as_delay():
    t, y = synthetic_step(0.0, 2e-9, 0.0, 0.0)
    dip = (t > 20e-9) & (t < 22e-9)
    y = np.where(dip, -0.5, y)
    plain = blocks.fit_response(*synthetic_step(0.0, 2e-9, 0.0, 0.0), 20e-9)
    fit = blocks.fit_response(t, y, 20e-9)
    assert fit["delay_s"] + fit["lag_s"] > plain["delay_s"] + plain["lag_s"] + 1.5e-9


def test_fit_rejects_short_unsettled_or_garbled_responses():
    t, y = synthetic_step(1e-9, 4e-9, 0.0, 0.0)
    with pytest.raises(MeasureError):
        blocks.fit_response(t, 0.3 * y, 20e-9)
    with pytest.raises(MeasureError):
        blocks.fit_response(t[:10], y[:10], 20e-9)
    with pytest.raises(MeasureError):
        blocks.fit_response(t, np.where(t > 1e-6, np.nan, y), 20e-9)
    short = t < 500e-9
    with pytest.raises(MeasureError):
        blocks.fit_response(t[short], y[short], 20e-9)


# BAND STEP

def band_step_trace(current_tail=0.03, current_lag=8e-6, vref_dip=5e-3, vref_lag=4e-6, end=80e-6, edge=20e-9):
    """Tail current stepping from 200 to 500 uA with a decaying overshoot, and
    vref dipping and recovering, on a grid like a transient's."""
    t = np.unique(np.concatenate([np.linspace(0, edge, 20), edge + np.geomspace(1e-10, end - edge, 3000)]))
    u = np.clip(t - edge, 0, None)
    current = np.where(t < edge, 200e-6, 500e-6 * (1 + current_tail * np.exp(-u / current_lag)))
    vref = 1.4 - vref_dip * (np.exp(-u / (2 * vref_lag)) - np.exp(-u / vref_lag)) * 4
    return t, current, vref


def test_band_step_deviation_adds_the_current_and_swing_terms():
    t, current, vref = band_step_trace()
    deviation = blocks.band_step_deviation(t, current, vref, 1.8, 0.8, -0.5)
    at = np.searchsorted(t, 20e-9 + 8e-6)
    swing = 1.8 - vref[at]
    expected = 0.8 * math.log(current[at] / 500e-6) - 0.5 * math.log(swing / 0.4)
    assert deviation[at] == pytest.approx(expected, rel=1e-3)
    assert deviation[at] > 0
    # twice the exponent gives twice the current term, and the swing's sign counts
    doubled = blocks.band_step_deviation(t, current, vref, 1.8, 1.6, -0.5)
    assert doubled[at] - deviation[at] == pytest.approx(0.8 * math.log(current[at] / 500e-6), rel=1e-3)
    # a dip of vref widens the swing, which slows the ring where the swing's exponent is negative
    flipped = blocks.band_step_deviation(t, current, vref, 1.8, 0.8, 0.5)
    assert flipped[at] > deviation[at]


def test_band_step_deviation_rejects_unsettled_or_garbled_traces():
    t, current, vref = band_step_trace()
    with pytest.raises(MeasureError, match="not settled"):
        blocks.band_step_deviation(*band_step_trace(current_lag=40e-6)[:2], vref, 1.8, 0.8, -0.5)
    with pytest.raises(MeasureError):
        blocks.band_step_deviation(t, np.where(t > 1e-6, np.nan, current), vref, 1.8, 0.8, -0.5)
    with pytest.raises(MeasureError):
        blocks.band_step_deviation(t[:10], current[:10], vref[:10], 1.8, 0.8, -0.5)
    with pytest.raises(MeasureError):
        blocks.band_step_deviation(t, current, vref + 1.0, 1.8, 0.8, -0.5)
    with pytest.raises(MeasureError):
        blocks.band_step_deviation(t, current, vref, 1.8, 0.0, -0.5)
    short = t < 5e-6
    with pytest.raises(MeasureError):
        blocks.band_step_deviation(t[short], current[short], vref[short], 1.8, 0.8, -0.5)


def test_band_tail_recovers_amplitudes_on_its_lags():
    t = np.unique(np.concatenate([np.linspace(0, 20e-9, 20), 20e-9 + np.geomspace(1e-10, 80e-6, 3000)]))
    u = np.clip(t - 20e-9, 0, None)
    deviation = np.where(t < 20e-9, 0.0, 0.02 * np.exp(-u / 3e-6) - 0.005 * np.exp(-u / 10e-6))
    fit = blocks.band_tail(t, deviation, 20e-9)
    amplitudes = dict(zip(fit["lags_s"], fit["amplitudes"]))
    assert amplitudes[3e-6] == pytest.approx(0.02, rel=1e-3)
    assert amplitudes[10e-6] == pytest.approx(-0.005, rel=1e-3)
    assert abs(amplitudes[0.3e-6]) < 1e-5 and fit["fit_rms"] < 1e-6


def test_band_tail_rejects_a_short_run_or_a_shape_off_its_lags():
    t = 20e-9 + np.geomspace(1e-10, 80e-6, 3000)
    ramp = 0.01 * np.clip(1 - (t - 20e-9) / 40e-6, 0, None) * np.sin((t - 20e-9) / 2e-6)
    with pytest.raises(MeasureError, match="does not fit"):
        blocks.band_tail(t, ramp, 20e-9)
    short = t < 40e-6
    with pytest.raises(MeasureError, match="too short"):
        blocks.band_tail(t[short], 0.01 * np.exp(-t[short] / 3e-6), 20e-9)


def test_band_step_deck_steps_band_and_fine_bits_together():
    deck = blocks.band_step_deck("/kit/header.spice", "/cells.spice", (1, 198), (7, 167), 1.8).splitlines()
    sources = {line.split()[0]: line for line in deck if line.startswith(("vb", "vf"))}
    # band 1 to 7 raises b1 and b2, fine 198 to 167 (11000110 to 10100111) moves f0, f5 and f6
    assert sources["vb1"] == "vb1 pb1 0 pwl(0 0 1.995e-08 0 2.005e-08 1.8)"
    assert sources["vb2"] == "vb2 pb2 0 pwl(0 0 1.995e-08 0 2.005e-08 1.8)"
    assert sources["vb0"] == "vb0 pb0 0 {1*vdd}" and sources["vb3"] == "vb3 pb3 0 {0*vdd}"
    assert sources["vf0"] == "vf0 pf0 0 pwl(0 0 1.995e-08 0 2.005e-08 1.8)"
    assert sources["vf6"] == "vf6 pf6 0 pwl(0 1.8 1.995e-08 1.8 2.005e-08 0)"
    assert sources["vf5"] == "vf5 pf5 0 pwl(0 0 1.995e-08 0 2.005e-08 1.8)"
    assert sources["vf7"] == "vf7 pf7 0 {1*vdd}"
    assert "wrdata band_step.txt itail v(vref) v(nbias)" in deck
    assert any(line.startswith("tran 1n 8e-05 ") for line in deck)


def test_code_step_deck_steps_the_fine_bits_alone():
    deck = blocks.code_step_deck("/kit/header.spice", "/cells.spice", 7, 127, 128, 1.8).splitlines()
    sources = {line.split()[0]: line for line in deck if line.startswith(("vb", "vf"))}
    assert all("pwl" not in sources[f"vb{k}"] for k in range(4))
    assert sources["vf7"] == "vf7 pf7 0 pwl(0 0 1.995e-08 0 2.005e-08 1.8)"
    assert all(sources[f"vf{k}"] == f"vf{k} pf{k} 0 pwl(0 1.8 1.995e-08 1.8 2.005e-08 0)" for k in range(7))
    assert "wrdata step_127_128.txt itail" in deck


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-6, 20001)
    current = 300e-6 * (1 - np.exp(-t / 5e-6))
    assert blocks.settle_time(t, current, 300e-6) == pytest.approx(5e-6 * math.log(100), rel=1e-3)
    overshoot = 300e-6 * (1 + 0.5 * np.exp(-t / 5e-6))
    assert blocks.settle_time(t, overshoot, 300e-6) == pytest.approx(5e-6 * math.log(50), rel=1e-3)


def test_settle_time_interpolates_between_coarse_samples():
    t = np.linspace(0, 100e-6, 101)
    current = 300e-6 * (1 - np.exp(-t / 5e-6))
    assert blocks.settle_time(t, current, 300e-6) == pytest.approx(5e-6 * math.log(100), rel=2e-3)
    assert blocks.settle_time(t, current, 300e-6, start=1e-6) == pytest.approx(5e-6 * math.log(100) - 1e-6,
                                                                              rel=2e-3)


def test_settle_time_fails_when_the_trace_ends_unsettled():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        blocks.settle_time(t, 300e-6 * (1 - np.exp(-t / 5e-6)), 300e-6)
    with pytest.raises(MeasureError):
        blocks.settle_time(t, np.full(101, np.nan), 300e-6)


# SETTLED FREQUENCY

def test_window_frequencies_of_a_drifting_ring():
    t = np.arange(0, 120e-9, 5e-12)
    # 800 MHz until 90 ns, then 801 MHz
    phase = 800e6 * t + 1e6 * np.clip(t - 90e-9, 0, None)
    earlier, last = blocks.window_frequencies(t, np.sin(2 * np.pi * phase), 120e-9, 30e-9)
    assert earlier == pytest.approx(800e6, rel=2e-5)
    assert last == pytest.approx(801e6, rel=2e-5)


def test_window_frequencies_at_chosen_ends():
    t = np.arange(0, 300e-9, 5e-12)
    # 800 MHz until 140 ns, then 801 MHz
    phase = 800e6 * t + 1e6 * np.clip(t - 140e-9, 0, None)
    early, last = blocks.window_frequencies(t, np.sin(2 * np.pi * phase), 300e-9, 30e-9,
                                            ends=(140e-9, 300e-9))
    assert early == pytest.approx(800e6, rel=2e-5)
    assert last == pytest.approx(801e6, rel=2e-5)
    stopped = np.where(t < 250e-9, np.sin(2 * np.pi * phase), -1.0)
    with pytest.raises(MeasureError):
        blocks.window_frequencies(t, stopped, 300e-9, 30e-9, ends=(140e-9, 300e-9))


def test_window_frequencies_need_edges_in_both_windows():
    t = np.arange(0, 120e-9, 5e-12)
    wave = np.where(t < 90e-9, np.sin(2 * np.pi * 800e6 * t), -1.0)
    with pytest.raises(MeasureError):
        blocks.window_frequencies(t, wave, 120e-9, 30e-9)


# DECKS

def test_klu_goes_into_the_one_options_line():
    deck = "* title\nr1 a 0 1\n.options method=trap\n.control\ntran 1n 10n\n.endc\n.end\n"
    assert ".options method=trap klu\n.control" in blocks.with_klu(deck)
    with pytest.raises(MeasureError):
        blocks.with_klu(deck.replace(".options method=trap\n", ""))
    with pytest.raises(MeasureError):
        blocks.with_klu(deck + ".options method=trap\n")


def test_current_steps_deck_sets_every_fine_bit_for_each_run():
    deck = blocks.current_steps_deck("/kit/header.spice", "/cells.spice", 7, [(127, 128), (173, 174)], 1.8)
    alters = [line for line in deck.splitlines() if line.startswith("alter @vf")]
    assert len(alters) == 16
    # 127 to 128 turns bits 0 to 6 off and bit 7 on
    assert alters[0] == "alter @vf0[pwl] = [ 0 1.8 1.995e-08 1.8 2.005e-08 0 ]"
    assert alters[7] == "alter @vf7[pwl] = [ 0 0 1.995e-08 0 2.005e-08 1.8 ]"
    # 173 to 174 moves bits 0 and 1 only
    assert alters[8] == "alter @vf0[pwl] = [ 0 1.8 1.995e-08 1.8 2.005e-08 0 ]"
    assert alters[9] == "alter @vf1[pwl] = [ 0 0 1.995e-08 0 2.005e-08 1.8 ]"
    assert alters[10] == "alter @vf2[pwl] = [ 0 1.8 1.995e-08 1.8 2.005e-08 1.8 ]"
    lines = deck.splitlines()
    positions = [number for number, line in enumerate(lines) if line.startswith("alter @vf")]
    assert positions[7] < lines.index("wrdata step_127_128.txt itail") < positions[8]
    assert "wrdata step_173_174.txt itail" in lines
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert all(f"vf{k} pf{k} 0 pwl(0 0 1 0)" in lines for k in range(8))
    assert ".options method=trap klu reltol=1e-06" in lines


# IMPULSE SENSITIVITY

def kicked_crossings(period, kicks, delay_of_phase, count):
    """Rising crossings of a ring whose kicks each add delay_of_phase(phase)."""
    crossings = []
    shift = 0.0
    pending = list(kicks)
    for n in range(count):
        nominal = n * period + shift
        while pending and pending[0] < nominal:
            last = (n - 1) * period + shift
            phase = ((pending[0] - last) / period) % 1.0
            shift += delay_of_phase(phase)
            pending.pop(0)
            nominal = n * period + shift
        crossings.append(nominal)
    return np.array(crossings)


def test_isf_from_kicks_of_known_sensitivity():
    period, charge = 1.25e-9, 0.5e-15
    sensitivity = lambda phase: 1e13 * math.sin(2 * math.pi * phase) + 2e12  # noqa: E731
    delay = lambda phase: -sensitivity(phase) * charge * period / (2 * math.pi)  # noqa: E731
    kicks = blocks.kick_times(3.05 * period, period)
    reference = np.arange(120) * period
    kicked = kicked_crossings(period, kicks, delay, 120)
    delays, phases = blocks.phase_shifts(reference, kicked, kicks, period)
    measured = blocks.isf_from_delays(delays, period, charge)
    expected = np.array([sensitivity(phase) for phase in phases])
    assert measured == pytest.approx(expected, rel=1e-3, abs=1e9)
    assert sorted(np.round(phases[:blocks.KICKS] * blocks.KICKS) % blocks.KICKS) == list(range(blocks.KICKS))


def test_a_delay_is_a_negative_phase():
    assert blocks.isf_from_delays([1e-12], 1e-9, 1e-15)[0] < 0


def test_phase_shifts_reject_unpaired_crossings_and_empty_windows():
    period = 1e-9
    reference = np.arange(50) * period
    kicks = np.array([10.2e-9])
    with pytest.raises(MeasureError):
        blocks.phase_shifts(reference, reference + 0.4 * period, kicks, period)
    with pytest.raises(MeasureError):
        blocks.phase_shifts(reference, reference, np.array([60.2e-9]), period)


def test_linearity_error_finds_a_charge_dependent_sensitivity():
    phases = np.arange(20) / 20
    sensitivity = np.sin(2 * math.pi * phases)
    checks = np.array([0.25, 0.75])
    assert blocks.linearity_error(phases, sensitivity, checks, np.sin(2 * math.pi * checks)) < 0.02
    assert blocks.linearity_error(phases, sensitivity, checks, 0.6 * np.sin(2 * math.pi * checks)) > 0.35


def test_control_groups():
    assert blocks.control_group("m.xvtoi.xmt3.msky130_fd_pr__nfet_01v8") == "mirror"
    assert blocks.control_group("m.xvtoi.xp1.msky130_fd_pr__pfet_01v8_lvt") == "vtoi"
    assert blocks.control_group("m.xfine.xcs5p1.msky130_fd_pr__nfet_01v8") == "dacs"
    assert blocks.control_group("m.xband.xa0.msky130_fd_pr__nfet_01v8") == "dacs"
    assert blocks.control_group("m.xbias.xm1.msky130_fd_pr__nfet_01v8") == "bias"
    assert blocks.control_group("m.xtail0.msky130_fd_pr__nfet_01v8") is None


# TDC

def test_calibration_run_stops_a_nanosecond_after_its_last_code(monkeypatch, tmp_path):
    import tdc
    written = []

    def simulate(setup, name, text, run=None):
        written.append(text)
        raise MeasureError("stop after the deck is written")

    monkeypatch.setattr(tdc, "simulate", simulate)
    setup = dict(header=tmp_path / "h.spice", cells=tmp_path / "c.spice", leaves=[], level=tmp_path / "tdc.sp",
                 dir=tmp_path, vdd=1.8)
    with pytest.raises(MeasureError):
        blocks.tdc_calibration(setup)
    # four periods from 2 ns, the last code read at its reference falling edge, 72 ns
    tran = [line for line in written[0].splitlines() if line.startswith("tran")]
    assert tran == ["tran 5.0000e-11 7.300000e-08 0 5.0000e-11"]
    assert "klu" in written[0]


# BENCH

def test_bench_fails_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/model_bench.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_bench_fails_on_a_missing_header(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "nokit.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_27C_1v80", SIGNOFF_TEMP="27",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run([sys.executable, str(ROOT / "benches/model_bench.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert not (tmp_path / "model_params.json").exists()


# DCO FREQUENCY STEP

@pytest.mark.parametrize("delay, lag, step", [(10e-9, 4e-9, 0.41e6), (2e-9, 8e-9, -0.3e6)])
def test_phase_step_fit_recovers_delay_lag_and_size(delay, lag, step):
    t = np.arange(-10e-9, 160e-9, 1.25e-9)
    cycles = blocks.phase_ramp(t, delay, lag, step)
    fit = blocks.fit_phase_step(t, cycles, 160e-9)
    assert fit["delay_s"] == pytest.approx(delay, rel=0.05, abs=0.2e-9)
    assert fit["lag_s"] == pytest.approx(lag, rel=0.05)
    assert fit["step_hz"] == pytest.approx(step, rel=0.01)


def test_phase_step_fit_rejects_no_step_or_garbled_input():
    t = np.arange(-10e-9, 160e-9, 1.25e-9)
    with pytest.raises(MeasureError):
        blocks.fit_phase_step(t, np.zeros_like(t), 160e-9)
    with pytest.raises(MeasureError):
        blocks.fit_phase_step(t[:10], t[:10], 160e-9)
    cycles = blocks.phase_ramp(t, 5e-9, 4e-9, 0.4e6)
    with pytest.raises(MeasureError):
        blocks.fit_phase_step(t, np.where(t > 50e-9, np.inf, cycles), 160e-9)
    with pytest.raises(MeasureError):
        blocks.fit_phase_step(t, cycles + 0.02 * np.sin(t / 3e-9), 160e-9)


def fake_dco_runs(monkeypatch, frequency, step, delay):
    """ngspice stand-in for the DCO step decks: a ring at frequency whose
    stepped copy gains step (Hz) delay after the code edge, and the deck texts."""
    written = []

    def run(deck, log):
        text = deck.read_text()
        written.append(text)
        run_time, start, max_step = (float(word) for word in text.split("tran 5p ")[1].split()[:3])
        edge = float(text.split("pwl(0 ")[1].split()[1]) + blocks.SOURCE_EDGE / 2
        t = np.arange(start, run_time, 2e-12)
        gained = step * np.clip(t - edge - delay, 0, None) if deck.stem.startswith("dco_stepped") else 0.0
        wave = np.sin(2 * np.pi * (frequency * t + gained))
        rows = ["time v(outp) v(outn)"] + [f"{a:.12e} {0.9 + 0.3 * b:.6f} {0.9 - 0.3 * b:.6f}"
                                            for a, b in zip(t, wave)]
        (deck.parent / f"{deck.stem}.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(blocks.decks, "run_ngspice", run)
    return written


@pytest.mark.parametrize("settle, max_step", [(60e-9, 25e-12), (40e-9, 45e-12)])
def test_dco_step_runs_from_its_settle_time(monkeypatch, tmp_path, settle, max_step):
    written = fake_dco_runs(monkeypatch, 400e6, 0.5e6, 3e-9)
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("\n")
    cells.write_text(".subckt sky130_fd_sc_hd__buf_2 a b c d e f\n.ends\n")
    fit = blocks.dco_frequency_step(header, cells, tmp_path, 1.8, 1, 67, 68, settle=settle, max_step=max_step)
    assert fit["step_hz"] == pytest.approx(0.5e6, rel=0.02)
    assert fit["delay_s"] + fit["lag_s"] == pytest.approx(3e-9, abs=0.3e-9)
    assert fit["frequency_hz"] == pytest.approx(400e6, rel=1e-6)
    run_time = settle + blocks.DCO_STEP_SPAN
    assert len(written) == 2
    for text in written:
        assert f"tran 5p {run_time:.6g} {settle - blocks.DCO_STEP_LEAD:.6g} {max_step:.6g}" in text


def test_combined_response_takes_the_fast_part_from_the_dco():
    dco = {"delay_s": 10e-9, "lag_s": 4e-9, "step_hz": 4e5}
    path = {"delay_s": 0.0, "lag_s": 1.3e-9, "slow_fraction": -0.2, "slow_lag_s": 3e-6}
    assert blocks.combined_response(dco, path) == {"delay_s": 10e-9, "lag_s": 4e-9, "slow_fraction": -0.2,
                                                   "slow_lag_s": 3e-6}


# LANES

def stub_frequency(band, code):
    """A band at 300 MHz times 1.15 per band at fine 64, f rising as I^0.8."""
    return 300e6 * 1.15 ** band * (stub_current(code) / stub_current(64)) ** 0.8


def stub_current(code):
    return 1e-4 * (1 + code / 256)


@pytest.fixture
def stub_blocks(monkeypatch):
    """Every block measurement of the bench on the stub ring, each one holding
    a run slot for 20 ms; the most slots held at once is counted."""
    import threading
    import time

    import decks
    import model_bench

    count = {"now": 0, "most": 0, "failing": None}
    lock = threading.Lock()

    def busy(value, name=""):
        with decks.RUNS.slots:
            if decks.RUNS.stopped:
                raise decks.RunStopped(f"{name} not run, because another run failed")
            with lock:
                count["now"] += 1
                count["most"] = max(count["most"], count["now"])
            time.sleep(0.02)
            with lock:
                count["now"] -= 1
        if name and name == count["failing"]:
            raise MeasureError(f"{name} gave no edges")
        return value

    def dco_step(header, netlist, folder, vdd, band, before, after, settle, max_step):
        return busy({"step_hz": stub_frequency(band, after) - stub_frequency(band, before),
                     "frequency_hz": stub_frequency(band, before), "delay_s": 4e-9, "lag_s": 2.5e-9,
                     "fit_rms": 0.01}, f"dco step band {band}")

    table = np.array([[stub_frequency(band, 0), stub_frequency(band, 255)] for band in range(16)])
    path = {"delay_s": 0.0, "lag_s": 0.5e-9, "slow_fraction": 0.0, "slow_lag_s": 0.0}
    stubs = {
        "band_table": lambda *args: busy((table, 1.4)),
        "settled_frequency": lambda h, n, f, v, band, code, middle, max_step: busy(stub_frequency(band, code)),
        "tail_currents": lambda h, n, f, band, codes: busy(np.array([stub_current(code) for code in codes])),
        "current_steps": lambda h, n, f, v, band, steps: busy({step[0]: dict(path) for step in steps}),
        "dco_frequency_step": dco_step,
        "tdc_figures": lambda *args: busy({"tap_s": 35e-12, "phase16_s": -20e-12, "cal_codes": [18, 18]}),
        "divider_delay": lambda *args: busy(250e-12),
        "power_up": lambda *args: busy(45e-6),
        "swing_sensitivity": lambda h, n, f, v, band, fine, period: busy(
            {"sensitivity": -0.45, "swings_v": [0.39, 0.41], "frequencies_hz": [801e6, 799e6]}),
        "band_step": lambda h, n, f, v, before, after, exponent, swing: busy(
            {"lags_s": [1e-6, 10e-6], "amplitudes": [0.0, 0.0], "fit_rms": 0.0,
             "from": {"band": before[0], "fine": before[1]}, "to": {"band": after[0], "fine": after[1]},
             "deviation_at": {"1us": 0.0, "8us": 0.0}, "nbias_move_v": 0.0, "vref_move_v": 0.0,
             "exponent": exponent, "swing_exponent": swing}, "band step"),
    }
    for name, stub in stubs.items():
        monkeypatch.setattr(blocks, name, stub)
    yield count
    decks.allow_runs(1)


def measure_with(jobs, folder):
    import decks
    import model_bench

    decks.allow_runs(jobs)
    params, _ = model_bench.measure_corner(Path("h.spice"), Path("c.spice"), folder, 1.71, "ss_125C_1v71",
                                           125.0, False)
    return params


def test_lanes_give_the_parameters_of_one_run_at_a_time(stub_blocks, tmp_path):
    alone = measure_with(1, tmp_path / "one")
    assert stub_blocks["most"] == 1
    together = measure_with(3, tmp_path / "three")
    assert stub_blocks["most"] == 3
    assert json_text(together) == json_text(alone)
    assert alone["lock"]["band"] == 7 and alone["n_bands"]["8"]["band"] == 2
    assert alone["fine_step_hz"] == pytest.approx((stub_frequency(7, 192) - stub_frequency(7, 64)) / 128)
    assert (tmp_path / "three" / "n16").is_dir() and (tmp_path / "three" / "n8").is_dir()


def test_a_band_that_the_logic_picks_again_is_measured_at_its_own_code(stub_blocks, tmp_path, monkeypatch):
    import model_bench

    searched = model_bench.logic.nearest_code

    def picks(plant, n):
        band, fine = searched(plant, n)
        return (6 if n == 16 else band), fine

    monkeypatch.setattr(model_bench.logic, "nearest_code", picks)
    params = measure_with(3, tmp_path)
    assert params["lock"]["band"] == 6
    assert params["band_step"]["to"]["band"] == 6 and params["band_step"]["from"]["band"] == 2


def test_a_failed_lane_fails_the_corner_with_its_own_error(stub_blocks, tmp_path):
    import decks

    stub_blocks["failing"] = "dco step band 2"
    with pytest.raises(MeasureError, match="band 2 gave no edges") as raised:
        measure_with(3, tmp_path)
    assert not isinstance(raised.value, decks.RunStopped)


def json_text(params):
    import json
    return json.dumps(params, sort_keys=True)


# CALIBRATION RUN

def test_calibration_run_counts_among_the_bench_runs(monkeypatch, tmp_path):
    import decks
    decks.allow_runs(2)
    seen = []

    def run(deck):
        seen.append(deck)
        return "doAnalyses: Error: no convergence\n", 0

    monkeypatch.setattr(decks.RUNS, "run", run)
    setup = dict(header=tmp_path / "h.spice", cells=tmp_path / "c.spice", leaves=[], level=tmp_path / "tdc.sp",
                 dir=tmp_path, vdd=1.8, reuse=False)
    try:
        with pytest.raises(MeasureError):
            blocks.tdc_calibration(setup)
    finally:
        decks.allow_runs(1)
    assert seen == [tmp_path / "calibration.sp"]
    assert "no convergence" in (tmp_path / "calibration.log").read_text()


def test_tdc_simulate_through_a_given_run(tmp_path):
    import tdc
    setup = {"dir": tmp_path, "reuse": False}

    def run(deck, output="run ends\n", code=0, data=True):
        if data:
            (deck.parent / "probe.dat").write_text("time v(q0)\n")
        return output, code

    assert tdc.simulate(setup, "probe", "* probe\n", run=run) == tmp_path / "probe.dat"
    assert (tmp_path / "probe.log").read_text() == "run ends\n"
    for failed in ({"code": 1}, {"output": "Error: unknown subckt\n"}, {"data": False}):
        (tmp_path / "probe.dat").unlink(missing_ok=True)
        with pytest.raises(MeasureError):
            tdc.simulate(setup, "probe", "* probe\n", run=lambda deck: run(deck, **failed))
