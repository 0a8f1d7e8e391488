import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

import decks
import loop
import loop_behavioural
from measure import MeasureError

TARGET = 800e6


def criterion(codes, flags=None, frequency=TARGET):
    flags = np.ones(len(codes)) if flags is None else flags
    return loop.lock_criterion(codes, flags, frequency)


# LOCK CRITERION

def test_centred_codes_lock():
    assert criterion([16] * 20) == 1


def test_window_edges_lock_on_both_sides():
    assert criterion([14, 18] * 10) == 1


@pytest.mark.parametrize("outlier", [13, 19])
def test_one_code_outside_fails_on_either_side(outlier):
    codes = [16] * 20
    codes[7] = outlier
    assert criterion(codes) == 0


def test_only_the_last_cycles_count():
    assert criterion([30] * 15 + [16] * 20) == 1
    assert criterion([16] * 15 + [30] + [16] * 19) == 0


@pytest.mark.parametrize("offset, expected", [(0.0009, 1), (-0.0009, 1), (0.0011, 0),
                                              (-0.0011, 0)])
def test_frequency_tolerance_both_signs(offset, expected):
    assert criterion([16] * 20, frequency=TARGET * (1 + offset)) == expected


def test_frequency_off_by_a_factor_of_two_fails():
    assert criterion([16] * 20, frequency=TARGET / 2) == 0


def test_detector_must_be_asserted_in_every_cycle():
    flags = np.ones(20)
    flags[-1] = 0
    assert criterion([16] * 20, flags) == 0
    flags = np.ones(25)
    flags[0] = 0
    assert criterion([16] * 25, flags) == 1


@pytest.mark.parametrize("codes, flags, frequency", [
    ([16] * 19, [1] * 19, TARGET),
    ([16] * 19 + [33], [1] * 20, TARGET),
    ([16] * 19 + [-1], [1] * 20, TARGET),
    ([16] * 19 + [16.5], [1] * 20, TARGET),
    ([16] * 19 + [np.nan], [1] * 20, TARGET),
    ([16] * 20, [1] * 19 + [2], TARGET),
    ([16] * 20, [1] * 19, TARGET),
    ([16] * 20, [1] * 20, np.nan),
    ([16] * 20, [1] * 20, -TARGET),
])
def test_garbled_input_fails(codes, flags, frequency):
    with pytest.raises(MeasureError):
        loop.lock_criterion(codes, flags, frequency)


# LOOP FIGURES ON SYNTHETIC WAVEFORMS

def square(t, rises, high_time, vdd):
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + high_time)] = vdd
    return v


def ramped(t, rises, high_time, vdd, edge=40e-12):
    """Trapezoids with linear edges, so that a crossing interpolates exactly."""
    knots = [(t[0], 0.0)]
    for rise in rises:
        knots += [(rise, 0.0), (rise + edge, vdd), (rise + high_time, vdd),
                  (rise + high_time + edge, 0.0)]
    times, values = zip(*sorted(knots))
    return np.interp(t, times, values)


def code_waves(t, refs, values, bits, vdd, top):
    """Bit waveforms of a word that takes values[k] from 10 ns after refs[k]."""
    word = np.zeros_like(t, dtype=int)
    for rise, value in zip(refs, values):
        word[t >= rise + 10e-9] = value
    return {name: (t, ((word & weight) > 0) * vdd)
            for name, weight in zip(bits, [top >> k for k in range(len(bits))])}


def synthetic_run(phases, codes, flags, fine=None, frequency=TARGET, current=5e-3, vdd=1.8,
                  first_ref=60e-9):
    """Waveforms as the loop decks write them: the reference, a divider whose
    rises are every 16th rise of ck_main, and the logic's outputs."""
    cycles = len(codes)
    step = 2e-12
    t = np.arange(0, first_ref + (cycles + 1) * loop.T_REF, step)
    period = 1 / frequency
    refs = first_ref + np.arange(cycles + 1) * loop.T_REF
    # ck_main rises so that each divider rise falls `phase` after its reference edge
    divs = np.concatenate([first_ref - np.arange(3, 0, -1) * 16 * period + phases[0],
                           refs[:cycles] + np.asarray(phases), [refs[cycles] + phases[-1]]])
    clocks = np.concatenate([np.linspace(d0, d1, 17)[:-1] for d0, d1 in zip(divs[:-1], divs[1:])])
    data = {"refck": (t, square(t, refs, loop.T_REF / 2, vdd)),
            "div": (t, square(t, divs, loop.T_REF / 4, vdd)),
            "ck_main": (t, ramped(t, clocks - 0.25e-9, period / 2, vdd))}
    data.update(code_waves(t, refs, codes, loop.COUNT_BITS, vdd, 32))
    fine = [137] * cycles if fine is None else fine
    data.update(code_waves(t, refs, fine, [f"f{k}" for k in range(7, -1, -1)], vdd, 128))
    flag_wave = np.zeros_like(t)
    for k, rise in enumerate(refs[:cycles]):
        flag_wave[t >= rise + 10e-9] = flags[k]
    data["lock"] = (t, flag_wave * vdd)
    data["idd"] = (t, np.full_like(t, -current))
    return data


def test_divided_frequency_counts_periods():
    divs = 1e-9 + np.arange(11) * 20e-9
    assert loop.divided_frequency(divs, 0, 1) == pytest.approx(800e6)
    assert loop.divided_frequency(divs, 0, 1, ratio=8) == pytest.approx(400e6)
    assert loop.divided_frequency(divs[::2], 0, 1) == pytest.approx(400e6)
    with pytest.raises(MeasureError):
        loop.divided_frequency(divs, 0, 10e-9)


def test_settling_figures_of_a_locked_run():
    tap = 34e-12
    phases = np.concatenate([np.linspace(12, 0, 10), np.zeros(20)]) * tap
    codes = [28] + [26] * 4 + [16, 17, 15] * 8 + [16]
    flags = [0] * 8 + [1] * 22
    figures = loop.settling_figures(synthetic_run(phases, codes, flags), 1.8, tap, 0.0)
    assert figures["locked"] == 1
    assert figures["errors_steps"][0] == pytest.approx(12, abs=0.1)
    assert figures["codes"].tolist() == codes
    assert figures["first_lock"] == 8
    assert figures["mean_frequency"] == pytest.approx(TARGET, rel=1e-4)


def test_settling_phase_is_counted_from_the_count16_point():
    tap = 34e-12
    figures = loop.settling_figures(synthetic_run(np.full(25, 5 * tap), [16] * 25, [1] * 25),
                                    1.8, tap, 2 * tap)
    assert figures["errors_steps"][0] == pytest.approx(3, abs=0.05)


def test_settling_figures_of_an_early_divider_are_negative():
    tap = 34e-12
    phases = -np.linspace(12, 0, 30) * tap
    figures = loop.settling_figures(synthetic_run(phases, [16] * 30, [1] * 30), 1.8, tap, 0.0)
    assert figures["errors_steps"][0] == pytest.approx(-12, abs=0.1)


def test_settling_figures_of_unlocked_runs():
    tap = 34e-12
    codes = [16] * 25 + [20] + [16] * 4
    assert loop.settling_figures(synthetic_run(np.zeros(30), codes, [1] * 30), 1.8, tap,
                                 0.0)["locked"] == 0
    slow = np.arange(30) * -30e-12
    assert loop.settling_figures(synthetic_run(slow, [16] * 30, [1] * 30), 1.8, tap,
                                 0.0)["locked"] == 0


def test_figures_fail_without_reference_edges():
    tap = 34e-12
    data = synthetic_run(np.zeros(30), [16] * 30, [1] * 30)
    t = data["refck"][0]
    data["refck"] = (t, np.zeros_like(t))
    with pytest.raises((loop.BenchError, MeasureError)):
        loop.settling_figures(data, 1.8, tap, 0.0)


# RUN STARTED IN LOCK

def test_codes_that_follow_the_phase_pass():
    tap, phase16 = 34e-12, 10e-12
    phases = phase16 + np.array([5.3, 4.1, 2.2, 0.4, -0.7, -1.5]) * tap
    codes = np.floor(16 + (phases - phase16) / tap)
    assert loop.code_check(codes, phases, tap, phase16) == 1


@pytest.mark.parametrize("offset", [2, -2])
def test_a_code_off_by_two_fails_either_way(offset):
    tap = 34e-12
    phases = np.array([5.3, 4.1, 2.2, 0.4]) * tap
    codes = np.floor(16 + phases / tap)
    codes[2] += offset
    assert loop.code_check(codes, phases, tap, 0.0) == 0


def test_a_stop_path_offset_is_taken_up_by_the_count16_point():
    # The stop path is 1.3 taps longer than the start path, so the codes read
    # high against the bare phase, and the step run finds the code-16 point
    # earlier by as much.
    tap = 23e-12
    offset = 1.3
    phases = np.array([5.75, 3.8, 1.75, -0.25, -2.2]) * tap
    codes = np.floor(16 + offset + phases / tap)
    assert loop.code_check(codes, phases, tap, 0.0) == 0
    assert loop.code_check(codes, phases, tap, -offset * tap) == 1
    codes[1] += 2
    assert loop.code_check(codes, phases, tap, -offset * tap) == 0


def test_a_later_divider_expects_a_higher_code():
    tap = 34e-12
    expected = loop.expected_codes([-2.5 * tap, 3.5 * tap], tap, 0.0)
    assert expected.tolist() == [13, 19]


def test_a_code_one_below_a_late_phase_still_passes():
    # The stop path of the loop may differ from the step run's by part of a
    # tap, so a code one below its expected value must still pass.
    tap = 34e-12
    phases = np.array([3.9, 11.2]) * tap
    assert loop.code_check([18, 26], phases, tap, 0.0) == 1
    assert loop.code_check([18, 25], phases, tap, 0.0) == 0


@pytest.mark.parametrize("codes, phases, tap", [
    ([16, 17], [0.0], 34e-12),
    ([16, 16.5], [0.0, 0.0], 34e-12),
    ([16, 16], [0.0, np.nan], 34e-12),
    ([16, 16], [0.0, 0.0], -34e-12),
    ([], [], 34e-12),
])
def test_garbled_code_check_input_fails(codes, phases, tap):
    with pytest.raises(MeasureError):
        loop.code_check(codes, phases, tap, 0.0)


def test_positive_error_raising_the_code_passes():
    codes = [19, 19, 19, 18, 18, 17, 17, 16, 16, 16]
    fine = [137, 137, 139, 139, 139, 138, 138, 138, 137, 137]
    assert loop.sign_check(codes, fine, 137) == 1


def test_negative_error_lowering_the_code_passes():
    codes = [13, 13, 13, 14, 14, 15, 15, 16, 16, 16]
    fine = [137, 137, 135, 135, 135, 136, 136, 136, 137, 137]
    assert loop.sign_check(codes, fine, 137) == 1


@pytest.mark.parametrize("codes", [[19] * 6, [13] * 6])
def test_code_moving_against_the_error_fails(codes):
    wrong = 135 if codes[0] > 16 else 139
    assert loop.sign_check(codes, [137, 137] + [wrong] * 4, 137) == 0


def test_a_code_that_never_moves_fails():
    assert loop.sign_check([19] * 6, [137] * 6, 137) == 0


def test_dither_against_the_error_is_tolerated():
    codes = [19, 19, 19, 19, 19, 19]
    fine = [137, 137, 139, 136, 139, 140]
    assert loop.sign_check(codes, fine, 137) == 1
    assert loop.sign_check(codes, fine, 137, dither=0) == 0


def test_response_is_read_one_cycle_later():
    # A code that follows the count of its own cycle, not the one before, is
    # caught by the offset of the first wrong cycle.
    codes = [16, 19, 13, 19, 13, 16]
    late = [137, 137, 139, 135, 139, 135]
    same = [137, 139, 135, 139, 135, 137]
    assert loop.sign_check(codes, late, 137) == 1
    assert loop.sign_check(codes, same, 137) == 0


def test_the_first_cycle_is_skipped():
    assert loop.sign_check([22, 16, 16, 16], [137, 130, 137, 137], 137) == 0
    assert loop.sign_check([16, 19, 16, 16], [137, 137, 140, 137], 137) == 1


def test_no_clear_error_gives_zero():
    assert loop.sign_check([17, 16, 15, 16], [137, 138, 137, 136], 137) == 0


@pytest.mark.parametrize("codes, fine, preset", [
    ([19, 19], [137], 137),
    ([19, 19], [137, 256], 137),
    ([19, 19.5], [137, 137], 137),
    ([19, 40], [137, 137], 137),
    ([19, 19], [137, 137], 300),
    ([], [], 137),
])
def test_garbled_sign_input_fails(codes, fine, preset):
    with pytest.raises(MeasureError):
        loop.sign_check(codes, fine, preset)


def test_settle_cycles():
    assert loop.settle_cycles([28, 24, 19, 17, 16, 15, 16]) == 3
    assert loop.settle_cycles([16, 16]) == 0
    assert loop.settle_cycles([16, 19]) == -1
    assert loop.settle_cycles([12, 16, 20, 16]) == 3



def divider_edges(counts, period=1.25e-9, delay=0.25e-9):
    clocks = np.arange(sum(counts) + 4) * period
    divs = np.cumsum([0] + list(counts)) * period + delay
    return divs, clocks


def test_divider_of_exact_periods_passes():
    assert loop.divider_check(*divider_edges([16] * 10)) == 1


@pytest.mark.parametrize("wrong", [15, 17])
def test_one_divider_period_off_fails(wrong):
    counts = [16] * 10
    counts[4] = wrong
    assert loop.divider_check(*divider_edges(counts)) == 0
    assert loop.divider_check(*divider_edges(counts), ratio=8) == 0


def test_divider_by_eight_is_not_sixteen():
    assert loop.divider_check(*divider_edges([8] * 10)) == 0
    assert loop.divider_check(*divider_edges([8] * 10), ratio=8) == 1


@pytest.mark.parametrize("divs, clocks", [
    ([1e-9], np.arange(40) * 1.25e-9),
    ([1e-9, 21e-9], []),
    ([21e-9, 1e-9], np.arange(40) * 1.25e-9),
    ([1e-9, 21e-9], np.arange(10) * 1.25e-9),
    ([1e-9, np.nan], np.arange(40) * 1.25e-9),
])
def test_garbled_divider_input_fails(divs, clocks):
    with pytest.raises(MeasureError):
        loop.divider_check(divs, clocks)


def corner(tap=34e-12, phase16=10e-12, step=0.32e6, fine=137):
    return {"tap": tap, "phase16": phase16, "step": step, "fine": fine, "preset": fine + 0.25}


def locked_case(frequency=TARGET, bad_code=None, fine=None):
    tap, phase16 = 34e-12, 10e-12
    steps = np.array([5.4, 4.6, 3.5, 2.6, 1.7, 1.1, 0.6, 0.3, 0.1, -0.2])
    phases = phase16 + steps * tap
    codes = np.floor(16 + steps).astype(int)
    if bad_code is not None:
        codes[bad_code] += 2
    fine = [137, 137, 141, 140, 139, 139, 138, 138, 137, 137] if fine is None else fine
    data = synthetic_run(phases, codes, [1] * 10, fine=fine, frequency=frequency)
    return loop.locked_figures(data, 1.8, corner(tap, phase16), cycles=10)


def test_locked_figures_of_a_good_run():
    figures = locked_case()
    assert figures["count_ok"] == 1
    assert figures["divider_ok"] == 1
    assert figures["sign_ok"] == 1
    assert figures["open_error_lsb"] == pytest.approx(0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_locked_figures_catch_a_wrong_code():
    assert locked_case(bad_code=3)["count_ok"] == 0


@pytest.mark.parametrize("offset_lsb", [1.5, -1.5])
def test_locked_figures_give_the_preset_error_in_lsb(offset_lsb):
    figures = locked_case(frequency=TARGET + offset_lsb * 0.32e6)
    assert figures["open_error_lsb"] == pytest.approx(offset_lsb, abs=0.1)


def test_locked_figures_catch_a_code_moving_the_wrong_way():
    figures = locked_case(fine=[137, 137, 133, 134, 135, 135, 136, 136, 137, 137])
    assert figures["sign_ok"] == 0


# TDC STEP

@pytest.mark.parametrize("tap, phase16", [(34e-12, 12e-12), (23e-12, -30e-12),
                                          (50e-12, 40e-12)])
def test_tdc_fit_recovers_step_and_count16_point(tap, phase16):
    delays = np.arange(-6, 7) * 30e-12 + 3e-12
    counts = np.floor(16 + (delays - phase16) / tap)
    fitted_tap, fitted_phase16 = decks.tdc_fit(delays, counts)
    assert fitted_tap == pytest.approx(tap, rel=0.05)
    assert fitted_phase16 == pytest.approx(phase16, abs=0.3 * tap)


def test_tdc_fit_rejects_a_falling_count():
    delays = np.arange(-6, 7) * 30e-12
    with pytest.raises(loop.BenchError):
        decks.tdc_fit(delays, np.floor(16 - delays / 34e-12))


def test_tdc_fit_needs_counts_off_the_rails():
    delays = np.arange(-6, 7) * 30e-12
    with pytest.raises(loop.BenchError):
        decks.tdc_fit(delays, np.clip(np.floor(16 + delays / 5e-12), 0, 32))
    with pytest.raises(MeasureError):
        decks.tdc_fit(delays, np.floor(16 + delays / 34e-12)[:-1])


def test_reference_lead_adds_the_delays():
    lead = loop.reference_lead(36e-12, 12e-12, 100e-12, steps=3)
    assert lead == pytest.approx((20 + 50 + 100 + 12 + 108) * 1e-12)
    assert loop.reference_lead(36e-12, 12e-12, 100e-12, steps=-3) < lead - 200e-12


# STAND-IN

def test_standin_follows_the_measured_line():
    text = loop_behavioural.oscillator_divider(776.4e6, 0.32e6, 321e-12)
    base = 776.4e6 - 64 * 0.32e6
    assert f"({base:.9g} + 320000 * (128*v(f7)" in text
    assert "freq_array=[0 125000000]" in text
    assert "freq_array=[0 250000000]" in loop_behavioural.oscillator_divider(
        776.4e6, 0.32e6, 321e-12, ratio=8)
    assert "rise_delay=3.01e-10 fall_delay=3.01e-10" in text
    assert "@" not in text
    with pytest.raises(ValueError):
        loop_behavioural.oscillator_divider(776.4e6, -0.32e6, 321e-12)


# TWO-RUN PLUMBING

@pytest.fixture
def stubbed_runs(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    calls = {"tuning": 0.3}
    monkeypatch.setattr(loop, "corner_steps", lambda *a: {
        "band": 7, "fine": 137, "preset": 137.25, "word": 2196, "step": 0.32e6, "tap": 36e-12,
        "phase16": -2e-12,
        "divider_delay": 253e-12, "tuning_error_lsb": calls["tuning"]})

    def settling(*arguments):
        calls["settling"] = arguments
        return {"locked": 1, "first_window": 12, "mean_frequency": 800e6}

    edges = [61e-9 + k * 20e-9 for k in range(6)]

    def locked(*arguments):
        calls["locked"] = arguments
        arguments[0].mkdir(parents=True, exist_ok=True)
        (arguments[0] / loop.REFERENCE_START).write_text("60940\n")
        return {"count_ok": 1, "divider_ok": 1, "sign_ok": calls.get("sign_ok", 1),
                "power_mw": 5.7, "open_error_lsb": 1.4, "reference_edges": edges + [181e-9],
                "cycles": {"errors_steps": [5.0, 4.9], "codes": [21, 20], "fine": [137, 138],
                           "phases": [150e-12, 146e-12]}}

    def twin(*arguments):
        calls["twin"] = arguments
        return {"frequency": 800e6 + 0.25 * 0.32e6, "excess_steps": 0.04}

    monkeypatch.setattr(loop, "code_response", lambda *a: {"currents": {}})
    monkeypatch.setattr(loop, "settling_run", settling)
    monkeypatch.setattr(loop, "locked_run", locked)
    monkeypatch.setattr(loop, "frozen_twin", twin)
    monkeypatch.setattr(loop, "model_error", lambda *a: calls.setdefault("model", a) and (
        12.5, {"pct": 8.25, "same_fine": 1}))
    return header, calls


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_two_runs_print_their_figures(stubbed_runs, tmp_path, capsys):
    header, calls = stubbed_runs
    assert loop.run_bench(tmp_path / "run", header=header, leaves=[]) == 0
    assert printed(capsys) == {"locked": "1", "power_mw": "5.7", "settle_locked": "1",
                               "settle_cycles_to_lock": "12", "tuning_error_lsb": "0.300",
                               "open_error_lsb": "1.400", "twin_error_lsb": "0.250",
                               "twin_excess_steps": "0.040", "model_replay_error_pct": "8.25",
                               "model_replay_fine_ok": "1",
                               "count_ok": "1", "divider_ok": "1", "sign_ok": "1",
                               "model_error_pct": "12.5"}
    assert calls["settling"][4]["band"] == 7
    assert calls["locked"][4]["fine"] == 137
    # the twin takes the transistor run's reference, and the model the twin's frequency
    assert calls["twin"][5] == pytest.approx([61e-9 + k * 20e-9 for k in range(6)], abs=1e-18)
    assert calls["model"][2] == pytest.approx(800e6 + 0.25 * 0.32e6)
    assert (tmp_path / "run" / "model_inputs.json").exists()


@pytest.mark.parametrize("key, value", [("sign_ok", 0), ("tuning", 1.2), ("tuning", -1.2)])
def test_a_failed_check_clears_locked(stubbed_runs, tmp_path, capsys, key, value):
    header, calls = stubbed_runs
    calls[key] = value
    assert loop.run_bench(tmp_path / "run", header=header, leaves=[]) == 0
    lines = printed(capsys)
    assert lines["locked"] == "0" and lines["settle_locked"] == "1"


def test_locked_figures_need_an_open_divider_period():
    tap = 34e-12
    data = synthetic_run(np.full(10, 5 * tap), [21] * 10, [1] * 10, first_ref=60e-9)
    t, div = data["div"]
    data["div"] = (t, np.where(t < 50e-9, 0.0, div))
    with pytest.raises((loop.BenchError, MeasureError)):
        loop.locked_figures(data, 1.8, corner(tap, 0.0), cycles=10)


# START STATE

def test_full_state_takes_settled_nodes_over_the_operating_point():
    operating = {"xpll.xdco.a": 0.9, "xpll.xdiv.q": 0.0, "refck": 0.0}
    settled = {"xpll.xdco.a": 1.7, "drive_refck.x": 1.8}
    state = loop.full_state(operating, settled, "xpll.")
    assert state == {"xpll.xdco.a": 1.7, "xpll.xdiv.q": 0.0, "refck": 0.0}


def test_full_state_refuses_a_settled_node_missing_from_the_deck():
    operating = {"xpll.xdco.a": 0.9, "xpll.xdiv.q": 0.0}
    with pytest.raises(loop.BenchError):
        loop.full_state(operating, {"xpll.xdco.a": 1.7, "xpll.xdco.b": 0.2}, "xpll.")


def test_full_state_refuses_a_settled_state_with_nothing_in_common():
    with pytest.raises(loop.BenchError):
        loop.full_state({"xpll.xdco.a": 0.9}, {"xdco.a": 1.7}, "xpll.")


def test_dco_state_keeps_the_oscillator_buffers_and_clocks():
    nodes = {"xdco.xcore.xring.s1p": 1.0, "xbufp.mid": 0.9, "ck_main": 1.8, "ck_tile": 0.0,
             "outp": 1.2, "outn": 0.4, "f7": 1.8, "drive_f7.x": 0.0}
    assert sorted(decks.dco_state(nodes)) == ["ck_main", "ck_tile", "outn", "outp",
                                             "xbufp.mid", "xdco.xcore.xring.s1p"]



# TUNING

class Runs(list):
    """Codes run on the loads and preset runs, with the timed runs of codes 64 and 192 apart."""

    def __init__(self):
        super().__init__()
        self.timed = []


def stub_tuning(monkeypatch, loaded_offsets, centre=64, carry=None, carry_extra=0.0, early=None):
    """A DCO of 0.2 MHz per LSB through 800 MHz at fine centre of band 12,
    with carry_extra LSB more from fine carry up, loads that move each code
    by its own offset in LSB, and a tail current in proportion to the DCO
    deck's frequency. A window that ends before the full settling time reads
    early(fine) Hz low. Gives the codes run on the loads and the preset runs."""
    step = 0.2e6
    runs = Runs()
    early = early or (lambda fine: 0.0)

    def dco(band, fine):
        extra = carry_extra if carry is not None and fine >= carry else 0.0
        return 800e6 + (band - 12) * 40e6 + (fine - centre + extra) * step

    def tuning_run(netlists, folder, vdd, band, fine, run_time, snapshot=False, middle=None,
                   ends=None):
        assert middle is None
        if snapshot:
            runs.append(f"dco {fine}")
        if ends is None:
            frequency = dco(band, fine)
        else:
            assert max(ends) == run_time
            runs.timed.append((fine, round(run_time * 1e9)))
            frequency = [dco(band, fine) - (early(fine) if end < loop.SETTLE_TIME else 0.0)
                         for end in ends]
        return frequency, ({"xdco.a": float(fine)} if snapshot else None), 1.5 + band / 100

    def loaded_run(netlists, folder, vdd, band, fine, state):
        assert state == {"xdco.a": float(fine)}
        runs.append(fine)
        return dco(band, fine) + loaded_offsets.get(fine, 0.0) * step, {"xpll.fine": float(fine)}

    def local_currents(netlists, folder, band, fine):
        codes = [64, 192, *range(fine - loop.MODEL_REACH, fine + loop.MODEL_REACH + 1)]
        return {code: dco(band, code) * 1e-12 for code in codes}

    monkeypatch.setattr(loop, "tuning_run", tuning_run)
    monkeypatch.setattr(loop, "loaded_run", loaded_run)
    monkeypatch.setattr(loop, "local_currents", local_currents)
    return runs


def test_tuning_within_the_cell_needs_one_loaded_run(monkeypatch):
    runs = stub_tuning(monkeypatch, {64: -0.3})
    corner = loop.tune(None, None, 1.71)
    assert runs == ["dco 64", "dco 65", 64, 65]
    assert (corner["band"], corner["fine"]) == (12, 64)
    assert corner["preset"] == pytest.approx(64.3125)
    assert corner["word"] == 1029
    assert corner["tuning_error_lsb"] == pytest.approx(-0.3)
    assert corner["local_step"] == pytest.approx(0.2e6, rel=1e-3)
    assert corner["state"] == {"xpll.fine": 64.0}


def test_code_192_takes_the_drift_of_code_64(monkeypatch):
    # both codes read 0.3 MHz low at 150 ns, 1.5 LSB, which the step must not see
    runs = stub_tuning(monkeypatch, {64: -0.3}, early=lambda fine: 0.3e6)
    corner = loop.tune(None, None, 1.71)
    assert runs.timed == [(64, 300), (192, 150)]
    assert corner["step"] == pytest.approx(0.2e6, rel=1e-9)
    assert corner["f192"] - corner["f64"] == pytest.approx(128 * 0.2e6, rel=1e-9)
    assert runs == ["dco 64", "dco 65", 64, 65] and corner["word"] == 1029


def test_a_drift_apart_between_the_codes_moves_the_step(monkeypatch):
    # code 192 still 25.6 kHz lower than code 64 at 150 ns puts the step 0.1% low
    stub_tuning(monkeypatch, {64: -0.3}, early=lambda fine: 0.3e6 + (25.6e3 if fine == 192 else 0.0))
    corner = loop.tune(None, None, 1.71)
    assert corner["step"] == pytest.approx(0.2e6 - 200.0, rel=1e-9)


def test_tuning_keeps_a_target_within_half_an_lsb_below(monkeypatch):
    runs = stub_tuning(monkeypatch, {64: 0.4})
    corner = loop.tune(None, None, 1.71)
    assert runs == ["dco 64", "dco 65", 64, 65]
    assert corner["fine"] == 64 and corner["word"] == 1018


def test_tuning_moves_to_the_code_nearest_the_target(monkeypatch):
    # 64 reads +0.7 LSB on the loads, so the target lies at 63.3
    runs = stub_tuning(monkeypatch, {64: 0.7, 63: 0.7})
    corner = loop.tune(None, None, 1.71)
    assert runs == ["dco 64", "dco 65", 64, 65, "dco 63", 63]
    assert corner["fine"] == 63 and corner["word"] == 1013
    assert corner["tuning_error_lsb"] == pytest.approx(-0.3)
    assert corner["state"] == {"xpll.fine": 63.0}
    assert corner["f64"] == pytest.approx(800e6 + 0.7 * 0.2e6)


def test_tuning_across_a_carry_keeps_the_word_in_the_held_cell(monkeypatch):
    # 64 puts the target at 63.3 and 63 puts it at 64.3
    runs = stub_tuning(monkeypatch, {64: 0.7, 63: -1.3})
    corner = loop.tune(None, None, 1.71)
    assert runs == ["dco 64", "dco 65", 64, 65, "dco 63", 63]
    assert (corner["fine"], corner["word"]) == (64, 1016)
    assert loop.open_code(corner["word"]) == corner["fine"]
    assert corner["state"] == {"xpll.fine": float(corner["fine"])}


def test_the_first_preset_run_follows_the_tail_currents(monkeypatch):
    # a carry of three LSB at 80 puts the target at 97, where the line
    # through 64 and 192 gives 99
    runs = stub_tuning(monkeypatch, {97: 0.0}, centre=100, carry=80, carry_extra=3.0)
    corner = loop.tune(None, None, 1.71)
    assert runs == ["dco 97", "dco 98", 97, 98]
    assert corner["fine"] == 97 and corner["word"] == 97 * 16


def test_the_code_on_the_targets_other_side_runs_beside_the_first(monkeypatch):
    # 64 reads +0.2 LSB in the DCO deck and by the currents, so 63 runs beside it
    # in the DCO deck and on the loads
    runs = stub_tuning(monkeypatch, {64: 0.2}, centre=63.8)
    corner = loop.tune(None, None, 1.71)
    assert runs == ["dco 64", "dco 63", 64, 63]
    assert corner["fine"] == 64 and corner["tuning_error_lsb"] == pytest.approx(0.4)


def test_a_code_run_among_the_presets_is_not_run_again_for_the_loads(monkeypatch):
    # The DCO deck has a carry of -0.7 LSB at 100 that the tail currents miss,
    # so the preset runs go to 100 (-0.7 LSB) and then 101 (+0.3). On the
    # loads 101 reads +0.9 and puts the target in the cell of 100, whose DCO
    # deck has run already.
    runs = stub_tuning(monkeypatch, {101: 0.6, 100: 0.6}, centre=100, carry=100, carry_extra=-0.7)

    def local_currents(netlists, folder, band, fine):
        codes = [64, 192, *range(fine - loop.MODEL_REACH, fine + loop.MODEL_REACH + 1)]
        return {code: (800e6 + (band - 12) * 40e6 + (code - 100) * 0.2e6) * 1e-12 for code in codes}

    monkeypatch.setattr(loop, "local_currents", local_currents)
    corner = loop.tune(None, None, 1.71)
    assert runs == ["dco 100", "dco 101", 101, 100]
    assert corner["fine"] == 100 and loop.open_code(corner["word"]) == 100
    assert corner["state"] == {"xpll.fine": 100.0}


# FRACTIONAL PRESET

def straight_currents(fine=140, step_ua=0.2, carry=None, carry_extra=0.0):
    currents = {code: 300e-6 + step_ua * 1e-6 * (code - 64)
                for code in [64, 192, *range(fine - 6, fine + 7)]}
    for code in currents:
        if carry is not None and code >= carry:
            currents[code] += carry_extra * step_ua * 1e-6
    return currents


def test_fractional_preset_on_a_straight_line():
    currents = straight_currents()
    frequency = 800e6 - 0.3 * 0.5e6
    code, local = loop.fractional_preset(currents, 1.0, 140, frequency)
    # f = frequency * I / I_140, so one code is frequency * 0.2 / I_140 uA
    step = frequency * 0.2e-6 / currents[140]
    assert local == pytest.approx(step, rel=1e-9)
    assert code == pytest.approx(140 + (800e6 - frequency) / step, abs=1e-6)


@pytest.mark.parametrize("offset_lsb", [-0.8, -0.3, 0.3, 0.8])
def test_fractional_preset_has_the_sign_of_the_error(offset_lsb):
    currents = straight_currents()
    step = 800e6 * 0.2e-6 / currents[140]
    code, _ = loop.fractional_preset(currents, 1.0, 140, 800e6 + offset_lsb * step)
    assert code == pytest.approx(140 - offset_lsb, abs=0.01)


def test_fractional_preset_takes_the_step_across_a_carry():
    # the 140 to 141 step carries twice the current of the others
    currents = straight_currents(carry=141, carry_extra=1.0)
    frequency = 800e6 - 0.9 * 0.16e6
    code, local = loop.fractional_preset(currents, 1.0, 140, frequency)
    single = frequency * 0.2e-6 / currents[140]
    assert local == pytest.approx(2 * single, rel=1e-9)
    assert code == pytest.approx(140 + (800e6 - frequency) / (2 * single), abs=1e-6)


def test_fractional_preset_follows_the_exponent():
    currents = straight_currents()
    frequency = 800e6 - 0.2e6
    code_one, step_one = loop.fractional_preset(currents, 1.0, 140, frequency)
    code_half, step_half = loop.fractional_preset(currents, 0.5, 140, frequency)
    assert step_half == pytest.approx(step_one / 2, rel=0.01)
    assert code_half - 140 == pytest.approx(2 * (code_one - 140), rel=0.01)


@pytest.mark.parametrize("currents, exponent, frequency", [
    (straight_currents(), 1.0, 790e6),            # target beyond the swept codes
    (straight_currents(step_ua=-0.2), 1.0, 800e6),
    ({**straight_currents(), 140: 0.0}, 1.0, 800e6),
    (straight_currents(), 1.0, float("nan")),
    (straight_currents(), -1.0, 800e6),
    ({code: value for code, value in straight_currents().items() if code != 140}, 1.0, 800e6),
])
def test_fractional_preset_refuses_garbled_input(currents, exponent, frequency):
    with pytest.raises(loop.BenchError):
        loop.fractional_preset(currents, exponent, 140, frequency)


def test_standin_line_reaches_the_target_at_the_fractional_preset():
    f64, step = loop.standin_line({"preset": 31.875, "local_step": 0.5457e6})
    assert step == 0.5457e6
    assert f64 + (31.875 - 64) * step == pytest.approx(TARGET, abs=1e-3)
    assert f64 == pytest.approx(TARGET + 32.125 * 0.5457e6)
    for step in (0.0, -0.3e6, float("nan")):
        with pytest.raises(loop.BenchError):
            loop.standin_line({"preset": 31.875, "local_step": step})


def test_preset_word_and_open_code():
    assert loop.preset_word(142.37) == 2278 and loop.preset_word(142.40625) == 2279
    assert loop.open_code(2279) == 142 and loop.open_code(2264) == 141 + 1
    assert loop.open_code(2263) == 141 and loop.open_code(2280) == 143
    assert loop.open_code(4095) == 255
    for code in (-0.1, 256.0):
        with pytest.raises(loop.BenchError):
            loop.preset_word(code)


# MODEL ON THE TRANSISTOR RUN'S START

MODEL_CORNER = {"band": 7, "fine": 142, "preset": 142.0, "tap": 35e-12, "phase16": -20e-12,
                "divider_delay": 250e-12, "step": 0.32e6}


def model_local(step_ua=0.14, exponent=0.8, carry=144, carry_extra=0.0):
    currents = {code: 280e-6 + step_ua * 1e-6 * (code - 64) for code in [64, 192, *range(136, 149)]}
    for code in currents:
        if code >= carry:
            currents[code] += carry_extra * step_ua * 1e-6
    return {"currents": currents, "exponent": exponent,
            "response": {"delay_s": 10e-9, "lag_s": 2e-9, "slow_fraction": 0.0, "slow_lag_s": 0.0}}


def test_model_params_anchor_the_preset_and_its_step():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model.plant import Plant
    params = loop.model_params(MODEL_CORNER, model_local(carry_extra=0.5), 800.2e6)
    plant = Plant(params)
    assert plant.frequency(7, 142) == pytest.approx(800.2e6, abs=1)
    steps = {c["code"]: c["step_hz"] for c in params["carries"]}
    # the 143/144 carry carries half an LSB more current, and the law is nearly linear here
    assert steps[143] / steps[142] == pytest.approx(1.5, rel=0.02)
    assert plant.frequency(7, 144) - plant.frequency(7, 143) == pytest.approx(steps[143], rel=1e-6)
    assert plant.frequency(7, 142) - plant.frequency(7, 141) == pytest.approx(steps[141], rel=1e-6)


def test_model_params_need_rising_codes_about_the_preset():
    local = model_local()
    local["currents"] = {code: value for code, value in local["currents"].items()
                         if code in (64, 192, 142)}
    with pytest.raises(loop.BenchError):
        loop.model_params(MODEL_CORNER, local, 800e6)
    falling = model_local(step_ua=-0.14)
    with pytest.raises(loop.BenchError):
        loop.model_params(MODEL_CORNER, falling, 800e6)


def model_run(params, start, corner=MODEL_CORNER):
    """A transistor run as the model would give it: errors, counts and fine codes."""
    errors, fine = loop.model_errors(params, corner, start, 128, 128)
    codes = np.floor(16 + np.asarray(errors)).astype(int)
    phases = np.asarray(errors) * corner["tap"] + corner["phase16"]
    return {"cycles": {"errors_steps": list(errors), "codes": codes, "fine": np.asarray(fine),
                       "phases": phases}}


def test_model_error_is_zero_on_its_own_response_and_grows_with_gain():
    local = model_local()
    params = loop.model_params(MODEL_CORNER, local, 800.1e6)
    start = [5.0] + [0.0] * 9
    started = model_run(params, start)
    with_local = dict(MODEL_CORNER, local=local)
    pct, replay = loop.model_error(with_local, started, 800.1e6, 128, 128)
    assert pct == pytest.approx(0, abs=1e-9)
    assert replay == {"pct": pytest.approx(0, abs=1e-9), "same_fine": 1}

    # a transistor loop whose fine step is 1.5 times the model's
    strong = loop.model_params(MODEL_CORNER, model_local(step_ua=0.21), 800.1e6)
    started = model_run(strong, start)
    pct, replay = loop.model_error(with_local, started, 800.1e6, 128, 128)
    assert pct > 20 and replay["pct"] > 20


def test_model_corrections_have_the_sign_of_the_step():
    params = loop.model_params(MODEL_CORNER, model_local(), 800e6)
    late, fine = loop.model_errors(params, MODEL_CORNER, [5.0] + [0.0] * 9, 128, 128)
    assert late[-1] < late[0] and max(fine) > MODEL_CORNER["fine"]
    early, fine = loop.model_errors(params, MODEL_CORNER, [-5.0] + [0.0] * 9, 128, 128)
    assert early[-1] > early[0] and min(fine) < MODEL_CORNER["fine"]


# NGSPICE OUTPUT

class FakeProcess:
    def __init__(self, output, returncode=0):
        self.output, self.returncode = output, returncode

    def communicate(self):
        return self.output, None


def fake_ngspice(monkeypatch, output, returncode=0):
    monkeypatch.setattr(decks.subprocess, "Popen",
                        lambda command, **kwargs: FakeProcess(output, returncode))


def test_an_interrupted_transient_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "doAnalyses: pause requested\ntran simulation interrupted\n")
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(tmp_path / "deck.cir", tmp_path / "deck.log")


def test_a_transient_ended_by_its_stop_condition_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "1 : condition met: stop  when v(done_a) > 0.9\n"
                              "doAnalyses: pause requested\ntran simulation interrupted\n")
    output = loop.run_ngspice(tmp_path / "deck.cir", tmp_path / "deck.log")
    assert "condition met" in (tmp_path / "deck.log").read_text() and output


def test_a_stopped_transient_still_fails_on_an_error(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "1 : condition met: stop  when v(done_a) > 0.9\n"
                              "Error: no such vector done_a\n")
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(tmp_path / "deck.cir", tmp_path / "deck.log")


def test_an_aborted_transient_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "doAnalyses: out of memory\n\ntran simulation(s) aborted\n")
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(tmp_path / "deck.cir", tmp_path / "deck.log")


def test_a_deck_keeps_its_truncation_factor_only_when_asked():
    kept = loop.deck_text("* t", "r1 a 0 1k", 1e-9, ["v(a)"], "a.txt", trtol=7)
    plain = loop.deck_text("* t", "r1 a 0 1k", 1e-9, ["v(a)"], "a.txt")
    assert "set xtrtol=7\n" in kept and "xtrtol" not in plain
    assert ".options method=trap klu\n" in plain
    assert ".options method=trap\n" in loop.deck_text("* t", "r1 a 0 1k", 1e-9, ["v(a)"], "a.txt",
                                                       solver="")


def test_a_held_deck_can_start_its_operating_point_with_gmin_stepping():
    assert ".options method=trap klu noopiter\n" in loop.deck_text(
        "* t", "r1 a 0 1k", 1e-9, ["v(a)"], "a.txt", gmin_first=True)


def test_the_tdc_step_waits_for_codes_64_and_192(monkeypatch):
    events = []

    def tuning_run(netlists, folder, vdd, band, fine, run_time, snapshot=False, middle=None,
                   ends=None):
        events.append(f"start {fine}")
        time.sleep(0.1)
        events.append(f"end {fine}")
        frequency = 790e6 + (band - 7) * 50e6 + (fine - 64) * 0.3e6
        return frequency if ends is None else [frequency] * len(ends), {"xdco.a": 1.0}, 1.5

    monkeypatch.setattr(loop, "tuning_run", tuning_run)
    monkeypatch.setattr(loop, "loaded_run", lambda *a: (800e6, {"xpll.a": 1.0}))
    monkeypatch.setattr(loop, "local_currents", lambda netlists, folder, band, fine: {
        code: 1e-6 * code for code in [64, 192, *range(fine - 6, fine + 7)]})
    monkeypatch.setattr(loop, "tdc_step", lambda *a: events.append("tdc") or (35e-12, -20e-12, 88e-12))
    monkeypatch.setattr(loop, "divider_fit", lambda *a: events.append("divider") or 253e-12)
    decks.allow_runs(2)
    try:
        corner = loop.corner_steps(None, None, 1.8)
    finally:
        decks.allow_runs(1)
    assert events.index("tdc") > max(events.index("end 64"), events.index("end 192"))
    assert events.index("divider") < events.index("start 64")
    assert (corner["tap"], corner["divider_delay"]) == (35e-12, 253e-12)


# FROZEN TWIN

def test_twin_drift_gives_the_open_loop_frequency():
    tap = 35e-12
    # a DCO 0.5 MHz above 800 MHz: each divider period is 16 / 800.5 MHz
    frequency = 800.5e6
    phases = 100e-12 + np.arange(6) * (16 / frequency - 20e-9)
    drift, measured, excess = loop.twin_drift(phases, tap, 800.5e6)
    assert measured == pytest.approx(frequency, rel=1e-9)
    assert drift == pytest.approx((16 / frequency - 20e-9) / tap, rel=1e-9)
    assert drift < 0 and excess == pytest.approx(0, abs=1e-9)


def test_twin_excess_has_the_sign_of_the_gap_to_the_tuning():
    tap = 35e-12
    phases = np.arange(6) * (16 / 800.5e6 - 20e-9)
    # the tuning read 800.3 MHz, so the twin's divider arrives earlier than it predicts
    _, _, excess = loop.twin_drift(phases, tap, 800.3e6)
    expected = (16 / 800.5e6 - 16 / 800.3e6) / tap
    assert excess == pytest.approx(expected, rel=1e-6) and excess < -0.1
    _, _, excess = loop.twin_drift(phases, tap, 800.7e6)
    assert excess == pytest.approx(-expected, rel=1e-3)


@pytest.mark.parametrize("phases, tap, loaded", [([1e-12], 35e-12, 800e6),
                                                  ([0.0, float("nan")], 35e-12, 800e6),
                                                  ([0.0, 1e-12], 0.0, 800e6),
                                                  ([0.0, 1e-12], 35e-12, -1.0)])
def test_twin_drift_refuses_garbled_input(phases, tap, loaded):
    with pytest.raises(MeasureError):
        loop.twin_drift(phases, tap, loaded)


def test_twin_reference_crosses_mid_supply_at_the_given_edges():
    lines = loop.reference_source(1.8, [61e-9, 81e-9])
    points = [float(value) for value in lines[0].split("pwl(")[1].rstrip(")").split()]
    t, v = np.array(points[0::2]), np.array(points[1::2])
    assert np.all(np.diff(t) > 0)
    rises = [t[k] + (t[k + 1] - t[k]) * (0.9 - v[k]) / (v[k + 1] - v[k])
             for k in range(len(t) - 1) if v[k] < 0.9 <= v[k + 1]]
    assert rises == pytest.approx([61e-9, 81e-9], abs=1e-15)
    assert "clkbuf_4" in lines[1] and lines[1].split()[1] == "ref_source"


def test_stimulus_edges_follow_the_first_rise():
    # rise at 54271 ps, then the logic's 10 ps and half the 100 ps ramp
    edges = loop.stimulus_edges("54271\n", 3)
    assert edges == pytest.approx([54.331e-9, 74.331e-9, 94.331e-9], abs=1e-18)
    assert loop.reference_source(1.8, edges)[0].startswith(
        "vref ref_source 0 pwl(0 0 5.4281e-08 0 5.4381e-08 1.8 6.4281e-08 1.8")


@pytest.mark.parametrize("text", ["", "54271", "-54271\n", "5.4e4\n", "ref\n"])
def test_stimulus_edges_refuse_a_garbled_file(text):
    with pytest.raises(MeasureError):
        loop.stimulus_edges(text, 3)


def test_twin_reads_the_reference_once_written(tmp_path):
    path = tmp_path / loop.REFERENCE_START
    decks.allow_runs(2)
    ended = {"event": loop.threading.Event()}
    path.write_text("60940\n")
    assert loop.stimulus_reference(path, ended, count=2) == pytest.approx([61e-9, 81e-9],
                                                                          abs=1e-18)


def test_twin_waits_for_the_reference(tmp_path):
    path = tmp_path / loop.REFERENCE_START
    decks.allow_runs(2)
    ended = {"event": loop.threading.Event()}
    writer = loop.threading.Timer(0.3, lambda: path.write_text("60940\n"))
    writer.start()
    start = time.monotonic()
    edges = loop.stimulus_reference(path, ended, count=2, poll=0.05)
    assert time.monotonic() - start >= 0.25
    assert edges[0] == pytest.approx(61e-9, abs=1e-18)


def test_twin_gives_up_with_the_transistor_run(tmp_path):
    path = tmp_path / loop.REFERENCE_START
    decks.allow_runs(2)
    ended = {"event": loop.threading.Event(), "outcome": "failed"}
    assert loop.stimulus_reference(path, ended) is None
    ended["outcome"] = "done"
    with pytest.raises(loop.BenchError):
        loop.stimulus_reference(path, ended)
    path.write_text("609")
    with pytest.raises(loop.BenchError):
        loop.stimulus_reference(path, ended)


def test_twin_must_take_the_transistor_runs_reference():
    measured = [61e-9 + k * 20e-9 for k in range(11)]
    loop.same_reference(measured, measured[:6])
    loop.same_reference(measured, [edge + 0.01e-12 for edge in measured[:6]])
    with pytest.raises(loop.BenchError):
        loop.same_reference(measured, [edge + 1e-12 for edge in measured[:6]])
    with pytest.raises(loop.BenchError):
        loop.same_reference(measured, measured[:5] + [measured[5] - 0.2e-12])
    with pytest.raises(loop.BenchError):
        loop.same_reference(measured[:5], measured[:6])
    with pytest.raises(loop.BenchError):
        loop.same_reference(measured[:5] + [float("nan")], measured[:6])


def test_model_error_follows_the_twins_anchor():
    local = model_local()
    params = loop.model_params(MODEL_CORNER, local, 800.1e6)
    started = model_run(params, [5.0] + [0.0] * 9)
    with_local = dict(MODEL_CORNER, local=local)
    assert loop.model_error(with_local, started, 800.1e6, 128, 128)[0] == pytest.approx(0, abs=1e-9)
    assert loop.model_error(with_local, started, 800.1e6 + 0.32e6, 128, 128)[0] > 20


def test_replayed_counts_give_the_transistor_runs_codes():
    local = model_local()
    params = loop.model_params(MODEL_CORNER, local, 800.1e6)
    started = model_run(params, [5.0] + [0.0] * 9)
    # one count of the transistor run fell the other way: its logic took another path
    started["cycles"]["codes"][3] -= 1
    with_local = dict(MODEL_CORNER, local=local)
    replayed, fine = loop.model_errors(params, MODEL_CORNER, [5.0] + [0.0] * 9, 128, 128,
                                       counts=started["cycles"]["codes"])
    own, own_fine = loop.model_errors(params, MODEL_CORNER, [5.0] + [0.0] * 9, 128, 128)
    assert list(fine) != list(own_fine)
    started["cycles"]["fine"] = np.asarray(fine)
    _, replay = loop.model_error(with_local, started, 800.1e6, 128, 128)
    assert replay["same_fine"] == 1


# BAND SEARCH

def binary_search(table, target):
    low, high, found = 0, len(table) - 1, None
    while low <= high:
        band = (low + high) // 2
        if table[band] <= target:
            found, low = band, band + 1
        else:
            high = band - 1
    return found


@pytest.mark.parametrize("table", [
    [753.47e6 / 1.08 ** (7 - b) for b in range(16)],                  # tt, geometric
    [500e6 + 40e6 * b for b in range(16)],                            # linear
    [300e6 * 1.12 ** b for b in range(16)],                            # wider bands
    [700e6 * 1.01 ** b for b in range(16)],                            # all below
    [810e6 * 1.05 ** b for b in range(16)],                            # all above
    [600e6, 620e6, 700e6, 705e6, 790e6, 799e6, 801e6, 900e6] + [950e6 + b for b in range(8)],
])
@pytest.mark.parametrize("target", [800e6, 400e6])
def test_band_search_agrees_with_a_binary_search(table, target):
    runs = []

    def measure_band(band):
        runs.append(band)
        return table[band]

    expected = binary_search(table, target)
    if expected is None:
        with pytest.raises(loop.BenchError):
            loop.band_search(measure_band, target=target)
    else:
        assert loop.band_search(measure_band, target=target) == expected
    assert len(runs) == len(set(runs)) and len(runs) <= 6


def test_band_search_needs_two_runs_when_the_bands_are_as_estimated():
    table = [753.47e6 * 1.08 ** (b - 7) for b in range(16)]
    runs = []
    assert loop.band_search(lambda band: runs.append(band) or table[band]) == 7
    assert runs == [7, 8]


def test_model_inputs_are_written_as_plain_json(tmp_path):
    import json
    corner = {"band": np.int64(7), "tap": np.float64(35e-12), "state": {"xpll.a": 1.0},
              "local": {"currents": {142: 3e-4}, "response": {"delay_s": 1.4e-8}}}
    started = {"cycles": {"errors_steps": np.array([4.0, 3.9]), "codes": np.array([19, 19]),
                          "fine": np.array([173, 173]), "phases": np.array([1e-10, 9e-11]),
                          "refs": np.array([1.0])}}
    loop.write_model_inputs(tmp_path / "m.json", corner, started, {"frequency": np.float64(8e8)})
    written = json.loads((tmp_path / "m.json").read_text())
    assert "state" not in written["corner"] and written["corner"]["band"] == 7
    assert written["corner"]["local"]["currents"] == {"142": 3e-4}
    assert written["transistor"]["codes"] == [19, 19] and written["twin_frequency"] == 8e8


# TDC ZERO IN THE LOOP'S DECK

def test_loop_tdc_zero_reproduces_every_count():
    tap, zero = 35e-12, -20e-12
    phases = zero + np.array([4.02, 3.95, 3.81, 3.2, 2.6, 2.05, 1.5, 1.1, 0.4, -0.3]) * tap
    codes = np.floor(16 + (phases - zero) / tap).astype(int)
    found = loop.loop_tdc_zero(phases, codes, tap)
    assert np.all(np.floor(16 + (phases - found) / tap) == codes)
    # the phases bound the zero to within 0.05 of a step here
    assert found == pytest.approx(zero, abs=0.05 * tap)


def test_loop_tdc_zero_moves_with_the_counts():
    tap = 35e-12
    phases = np.array([4.01, 3.93, 3.85]) * tap
    # the TDC read 19 where a zero of 0 gives 20: the zero lies just above 0.01 steps
    found = loop.loop_tdc_zero(phases, [19, 19, 19], tap)
    assert 0.01 * tap < found <= 0.85 * tap
    assert np.all(np.floor(16 + (phases - found) / tap) == 19)
    assert loop.loop_tdc_zero(-phases, [12, 12, 12], tap) < 0


def test_loop_tdc_zero_falls_back_to_mid_code_when_no_zero_fits():
    tap = 35e-12
    phases = np.array([0.2, 0.2]) * tap
    assert loop.loop_tdc_zero(phases, [16, 17], tap) == pytest.approx(-0.8 * tap)


@pytest.mark.parametrize("phases, codes, tap", [([0.0, 1e-12], [16], 35e-12),
                                                 ([0.0], [0], 35e-12),
                                                 ([float("nan")], [16], 35e-12),
                                                 ([0.0], [16], -35e-12)])
def test_loop_tdc_zero_refuses_garbled_input(phases, codes, tap):
    with pytest.raises(MeasureError):
        loop.loop_tdc_zero(phases, codes, tap)


# PRESET HOLD

def test_the_bridges_take_the_preset_while_the_logic_starts():
    lines = loop.logic_lines(1.8, Path("loop_stimulus.vvp"), 7, 173, loop.CODES + ["align"],
                             preset=False)
    gates = {line.split()[0]: line for line in lines if line.startswith("ahold_")}
    presets = dict(zip(loop.CODES, loop.bits(7, 4) + loop.bits(173, 8) + loop.bits(16, 5)),
                   align=0)
    assert len(gates) == len(presets)
    for net, value in presets.items():
        words = gates[f"ahold_{net}"].split()
        # a 1-bit is ORed with the hold, a 0-bit ANDed with its inverse
        assert words[1:3] == [f"[{net}_d", "hold_d]" if value else "hold_n_d]"]
        assert words[-1] == ("hold_or" if value else "hold_and")
    bridge = next(line for line in lines if line.startswith("alogic_out"))
    inputs = bridge.split("]")[0]
    assert "f7_h" in inputs and "f7_d" not in inputs and "lock_d" in inputs
    hold = next(line for line in lines if line.startswith("vhold"))
    assert "1e-09 1.8 1.01e-09 0" in hold


def test_the_settling_run_holds_only_the_bits_it_drives():
    lines = loop.logic_lines(1.8, Path("loop_stimulus.vvp"), 7, 173, loop.CODES[4:12])
    gates = [line for line in lines if line.startswith("ahold_")]
    assert len(gates) == 8 and not any("ahold_b" in line for line in gates)
    bridge = next(line for line in lines if line.startswith("alogic_out"))
    assert "b3_d" in bridge and "f0_h" in bridge


# CONCURRENT RUNS

FAKE_NGSPICE = """#!/bin/sh
# Every run leaves a file in $RUNS while it lasts and notes how many it saw.
touch "$RUNS/$$"
ls "$RUNS" | wc -l >> "$RUNS.counts"
case "$2" in
  slow*) rm "$RUNS/$$"; echo $$ >> "$RUNS.slow"; exec sleep 30 ;;
  aborted*) echo "doAnalyses: out of memory"; echo "tran simulation(s) aborted" ;;
  *) sleep 0.3; echo "run ends" ;;
esac
rm "$RUNS/$$"
"""


@pytest.fixture
def slow_ngspice(monkeypatch, tmp_path):
    """An ngspice stand-in on PATH that sleeps 30 s on a deck named slow*,
    reports an aborted transient on aborted* and takes 0.3 s on any other."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    runs = tmp_path / "live"
    runs.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("RUNS", str(runs))
    decks.allow_runs(2)
    yield tmp_path
    decks.allow_runs(1)


def slow_pids(folder):
    # A slow run that a quicker failure stopped before it started leaves no file.
    slow = folder / "live.slow"
    return [int(pid) for pid in slow.read_text().split()] if slow.exists() else []


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def deck_run(folder, name):
    def run():
        deck = folder / f"{name}.cir"
        deck.write_text("* stand-in\n")
        return loop.run_ngspice(deck, folder / f"{name}.log")
    return run


def test_one_run_at_a_time_runs_the_tasks_in_order(monkeypatch):
    decks.allow_runs(1)
    events = []
    assert loop.concurrently(lambda: events.append(1) or "a", lambda: events.append(2) or "b") \
        == ["a", "b"]
    assert events == [1, 2]


def test_concurrent_tasks_give_their_results_in_order():
    assert loop.concurrently(lambda: (time.sleep(0.2), 1)[1], lambda: 2) == [1, 2]


@pytest.mark.parametrize("stopped_first", [True, False])
def test_a_stopped_run_does_not_hide_the_failure_that_stopped_it(stopped_first):
    def stopped():
        raise decks.RunStopped("slow.cir not run, because another run failed")

    def cause():
        time.sleep(0.1)
        raise MeasureError("no divider edges")

    lanes = (stopped, cause) if stopped_first else (cause, stopped)
    decks.allow_runs(2)
    try:
        with pytest.raises(MeasureError, match="no divider edges"):
            decks.concurrently(*lanes)
    finally:
        decks.allow_runs(1)


def test_no_more_runs_at_once_than_allowed(slow_ngspice):
    outputs = loop.concurrently(*[deck_run(slow_ngspice, f"quick{k}") for k in range(5)])
    assert all("run ends" in output for output in outputs)
    counts = [int(line) for line in (slow_ngspice / "live.counts").read_text().split()]
    assert len(counts) == 5 and max(counts) == 2


@pytest.mark.parametrize("failing", ["aborted", "garbled"])
def test_a_failed_run_ends_the_other_lane_and_fails(slow_ngspice, failing):
    def garbled():
        deck_run(slow_ngspice, "quick")()
        raise MeasureError("no divider edges")

    failed = deck_run(slow_ngspice, "aborted") if failing == "aborted" else garbled
    start = time.monotonic()
    with pytest.raises((loop.BenchError, MeasureError)) as raised:
        loop.concurrently(deck_run(slow_ngspice, "slow"), failed)
    assert time.monotonic() - start < 10
    # the first failure is raised, not the slow run that it ended
    assert "slow" not in str(raised.value)
    assert not any(alive(pid) for pid in slow_pids(slow_ngspice))
    with pytest.raises(loop.BenchError):
        deck_run(slow_ngspice, "quick")()


def test_a_failed_lane_fails_the_bench(stubbed_runs, slow_ngspice, tmp_path, monkeypatch, capsys):
    header, calls = stubbed_runs
    monkeypatch.setattr(loop, "settling_run", lambda *a: deck_run(slow_ngspice, "slow")())
    monkeypatch.setattr(loop, "locked_run", lambda *a: deck_run(slow_ngspice, "aborted")())
    start = time.monotonic()
    assert loop.run_bench(tmp_path / "run", header=header, leaves=[]) == 1
    assert time.monotonic() - start < 10
    assert capsys.readouterr().out == ""
    assert "twin" not in calls


def test_a_bench_ended_by_sigterm_kills_its_runs(slow_ngspice, tmp_path):
    lane = slow_ngspice / "lane.py"
    lane.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(Path(loop.__file__).parent)!r})\n"
        "import signal, decks, loop\n"
        "from pathlib import Path\n"
        "signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))\n"
        "decks.allow_runs(2)\n"
        "folder = Path(sys.argv[1])\n"
        "def run(name):\n"
        "    (folder / f'{name}.cir').write_text('* stand-in')\n"
        "    return lambda: loop.run_ngspice(folder / f'{name}.cir', folder / f'{name}.log')\n"
        "loop.concurrently(run('slow1'), run('slow2'))\n")
    process = subprocess.Popen([sys.executable, str(lane), str(slow_ngspice)])
    slow = slow_ngspice / "live.slow"
    for _ in range(200):
        if slow.exists() and len(slow.read_text().split()) == 2:
            break
        time.sleep(0.05)
    process.terminate()
    assert process.wait(timeout=10) != 0
    time.sleep(0.2)
    assert len(slow_pids(slow_ngspice)) == 2
    assert not any(alive(pid) for pid in slow_pids(slow_ngspice))
