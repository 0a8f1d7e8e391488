import numpy as np
import pytest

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


def synthetic_run(errors, codes, flags, frequency=TARGET, current=5e-3, vdd=1.8):
    """Waveforms as the loop deck writes them, with known phase errors and codes."""
    cycles = len(codes)
    step = 2e-12
    t = np.arange(0, (cycles + 1) * loop.T_REF, step)
    refs = 5e-9 + np.arange(cycles) * loop.T_REF
    divs = refs + np.asarray(errors)
    data = {"refck": (t, square(t, refs, loop.T_REF / 2, vdd)),
            "div": (t, square(t, divs, loop.T_REF / 4, vdd))}
    period = 1 / frequency
    ck_rises = np.arange(1e-9, t[-1] - period, period)
    data["ck_main"] = (t, square(t, ck_rises, period / 2, vdd))

    # each count and flag is valid from 10 ns after its reference edge
    code_wave = np.zeros_like(t, dtype=int)
    flag_wave = np.zeros_like(t)
    for k, rise in enumerate(refs):
        later = t >= rise + 10e-9
        code_wave[later] = codes[k]
        flag_wave[later] = flags[k]
    for weight, name in zip([32, 16, 8, 4, 2, 1], loop.COUNT_BITS):
        data[name] = (t, ((code_wave & weight) > 0) * vdd)
    data["lock"] = (t, flag_wave * vdd)
    data["idd"] = (t, np.full_like(t, -current))
    return data


def test_figures_of_a_locked_run():
    cycles = 30
    tap = 34e-12
    errors = np.concatenate([np.linspace(12, 0, 10), np.zeros(20)]) * tap
    codes = [28] + [26] * 4 + [16, 17, 15] * 8 + [16]
    flags = [0] * 8 + [1] * 22
    figures = loop.loop_figures(synthetic_run(errors, codes, flags), 1.8, tap)
    assert figures["locked"] == 1
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["errors_steps"][0] == pytest.approx(12, abs=0.1)
    assert figures["codes"].tolist() == codes[:cycles - 1]
    assert figures["first_lock"] == 8
    assert figures["mean_frequency"] == pytest.approx(TARGET, rel=1e-4)


def test_figures_of_an_early_divider_are_negative():
    tap = 34e-12
    errors = -np.linspace(12, 0, 30) * tap
    figures = loop.loop_figures(synthetic_run(errors, [16] * 30, [1] * 30), 1.8, tap)
    assert figures["errors_steps"][0] == pytest.approx(-12, abs=0.1)


def test_figures_of_an_unlocked_run():
    tap = 34e-12
    codes = [16] * 25 + [20] + [16] * 4
    figures = loop.loop_figures(synthetic_run(np.zeros(30), codes, [1] * 30), 1.8, tap)
    assert figures["locked"] == 0
    figures = loop.loop_figures(
        synthetic_run(np.zeros(30), [16] * 30, [1] * 30, frequency=TARGET * 1.002), 1.8, tap)
    assert figures["locked"] == 0


def test_figures_fail_without_reference_edges():
    tap = 34e-12
    data = synthetic_run(np.zeros(30), [16] * 30, [1] * 30)
    t = data["refck"][0]
    data["refck"] = (t, np.zeros_like(t))
    with pytest.raises((loop.BenchError, MeasureError)):
        loop.loop_figures(data, 1.8, tap)


# DECK PIECES

def test_bits_are_msb_first():
    assert loop.bits(16, 5) == [1, 0, 0, 0, 0]
    assert loop.bits(131, 8) == [1, 0, 0, 0, 0, 0, 1, 1]
    with pytest.raises(loop.BenchError):
        loop.bits(256, 8)


def test_standins_fill_every_value():
    text = loop_behavioural.standin_netlist(
        ["dco", "out_buffer", "divider", "tdc", "clock_switch"], 396.6e6)
    assert "@" not in text
    assert "div_factor=16 high_cycles=8" in text
    assert "rise_delay=5.44e-10" in text
    with pytest.raises(ValueError):
        loop_behavioural.standin_netlist(["ring"], 396.6e6)


def test_fitted_standins_follow_the_measured_line():
    text = loop_behavioural.fitted_netlist(7, 776.4e6, 0.32e6, 321e-12)
    base = 776.4e6 - 64 * 0.32e6 - 52e6 * 7
    assert f"({base:.9g} + 52000000 *" in text
    assert "+ + 320000 * (128*v(f7)" in text
    assert "@" not in text
    assert "rise_delay=3e-10 fall_delay=3e-10" in text
    assert "out_buffer" not in text
    assert ".subckt out_buffer" in loop_behavioural.fitted_netlist(7, 776.4e6, 0.32e6, 321e-12,
                                                                    low_swing=False)
    with pytest.raises(ValueError):
        loop_behavioural.fitted_netlist(7, 776.4e6, -0.32e6, 321e-12)


# RUN STARTED IN LOCK

def test_counts_within_the_margin_pass():
    assert loop.count_check([19, 18, 17, 16, 15, 14, 13, 16, 22, 10]) == 1


@pytest.mark.parametrize("outlier", [9, 23])
def test_a_count_past_the_margin_fails_on_either_side(outlier):
    assert loop.count_check([19, 18, outlier, 16]) == 0


def test_margin_follows_the_starting_error():
    assert loop.count_check([24], start_error=5) == 1
    assert loop.count_check([24], start_error=-5) == 1
    assert loop.count_check([24], start_error=4) == 0


def test_saturated_counts_fail():
    assert loop.count_check([19, 32, 17], start_error=20) == 0
    assert loop.count_check([19, 0, 17], start_error=20) == 0
    assert loop.count_check([19, 31, 1], start_error=20) == 1


@pytest.mark.parametrize("codes", [[], [16, 16.5], [16, np.nan], [16, 33], [[16, 16]], [16, -1]])
def test_garbled_counts_fail(codes):
    with pytest.raises(MeasureError):
        loop.count_check(codes)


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


def test_reference_lead_adds_the_delays():
    lead = loop.reference_lead(36e-12, 12e-12, 100e-12, start_error=3)
    assert lead == pytest.approx((20 + 50 + 100 + 12 + 108) * 1e-12)
    assert loop.reference_lead(36e-12, 12e-12, 100e-12, start_error=-3) < lead - 200e-12


# TWO-RUN PLUMBING

@pytest.fixture
def stubbed_runs(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    calls = {}
    monkeypatch.setattr(loop, "tune", lambda *a: (7, 137, 0.32e6, [0.9, 0.9], 776.4e6))
    monkeypatch.setattr(loop, "tdc_step", lambda *a: (36e-12, -2e-12, 89e-12))
    monkeypatch.setattr(loop, "divider_delay", lambda *a: 253e-12)

    def settling(*arguments):
        calls["settling"] = arguments
        return {"locked": 1, "first_window": 12, "mean_frequency": 800e6}

    def locked(*arguments):
        calls["locked"] = arguments
        return {"count_ok": 1, "sign_ok": calls.get("sign_ok", 1), "power_mw": 5.7}

    monkeypatch.setattr(loop, "settling_run", settling)
    monkeypatch.setattr(loop, "locked_run", locked)
    return header, calls


def test_two_runs_get_the_corner_values(stubbed_runs, tmp_path, capsys):
    header, calls = stubbed_runs
    assert loop.run_bench(tmp_path / "run", header=header, leaves=[]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines == {"locked": "1", "power_mw": "5.7", "settle_locked": "1", "count_ok": "1",
                     "sign_ok": "1", "settle_cycles_to_lock": "12"}
    assert calls["settling"][4:11] == (7, 137, 0.32e6, 776.4e6, 253e-12, 36e-12, 125)
    assert calls["locked"][4:12] == (7, 137, 0.32e6, [0.9, 0.9], 36e-12, -2e-12, 89e-12, 10)


def test_a_wrong_sign_clears_locked(stubbed_runs, tmp_path, capsys):
    header, calls = stubbed_runs
    calls["sign_ok"] = 0
    assert loop.run_bench(tmp_path / "run", header=header, leaves=[]) == 0
    out = capsys.readouterr().out
    assert "locked = 0" in out and "settle_locked = 1" in out


def test_fitted_tdc_reads_16_at_the_zero():
    text = loop_behavioural.fitted_netlist(7, 776.4e6, 0.32e6, 321e-12, tdc=(36e-12, -2e-12))
    assert ".subckt tdc" in text
    assert "rise_delay=3.6e-11" in text
    assert "rise_delay=5.78e-10" in text
    assert ".subckt tdc" not in loop_behavioural.fitted_netlist(7, 776.4e6, 0.32e6, 321e-12)
