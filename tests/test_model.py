import contextlib
import copy
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import analysis, loop, rows  # noqa: E402
from model.plant import Dco, Plant, load_params  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_handtyped_tt.json"
MEASURED = ROOT / "tests" / "cases" / "model_params_tt.json"
PERIOD = 20e-9


def synthetic(step_hz=0.3e6, tap_s=34e-12, lag_s=0.0, slow_fraction=0.0, slow_lag_s=0.0):
    """Sixteen linear bands 60 MHz apart, each spanning 255 fine steps."""
    bands = [[400e6 + 60e6 * (b - 6), 400e6 + 60e6 * (b - 6) + 255 * step_hz] for b in range(16)]
    return {
        "corner": "tt_synthetic", "bands_hz": bands,
        "lock": {"band": 13, "fine": 0}, "fine_step_hz": step_hz, "carries": [],
        "response": {"delay_s": 0.0, "lag_s": lag_s, "slow_fraction": slow_fraction,
                     "slow_lag_s": slow_lag_s},
        "tdc": {"tap_s": tap_s, "phase16_s": 0.0, "cal_codes": [3, 21]},
        "divider_delay_s": 0.0, "noise": None,
    }


@pytest.fixture(scope="module")
def typical():
    return load_params(TYPICAL)


@pytest.fixture(scope="module")
def measured():
    return load_params(MEASURED)


# PLANT
def test_frequency_follows_the_band_ends_and_slope():
    plant = Plant(synthetic())
    assert plant.frequency(6, 0) == pytest.approx(400e6)
    assert plant.frequency(6, 255) == pytest.approx(400e6 + 255 * 0.3e6)
    assert plant.frequency(7, 10) - plant.frequency(7, 9) == pytest.approx(0.3e6)


def test_carry_step_lands_between_its_two_codes():
    params = synthetic()
    params["carries"] = [{"code": 127, "step_hz": 0.9e6}]
    plant = Plant(params)
    assert plant.frequency(6, 128) - plant.frequency(6, 127) == pytest.approx(0.9e6)
    assert plant.frequency(6, 127) - plant.frequency(6, 126) == pytest.approx(0.3e6)
    assert plant.frequency(6, 129) - plant.frequency(6, 128) == pytest.approx(0.3e6)


def test_a_band_measured_for_n8_keeps_its_own_carries_and_response():
    params = synthetic(lag_s=2e-9)
    params["carries"] = [{"code": 127, "step_hz": 0.9e6}]
    params["n_bands"] = {"8": {"band": 5, "fine": 100, "fine_step_hz": 0.3e6,
                               "carries": [{"code": 63, "step_hz": 0.6e6}],
                               "response": {"delay_s": 0.0, "lag_s": 8e-9, "slow_fraction": 0.0,
                                            "slow_lag_s": 0.0}}}
    plant = Plant(params)
    assert plant.frequency(5, 64) - plant.frequency(5, 63) == pytest.approx(0.6e6)
    assert plant.frequency(5, 128) - plant.frequency(5, 127) == pytest.approx(0.3e6)
    assert plant.frequency(6, 128) - plant.frequency(6, 127) == pytest.approx(0.9e6)
    assert plant.tuning(8)["band"] == 5 and plant.tuning(12)["band"] == 13
    assert plant.response_of(5)["lag_s"] == 8e-9 and plant.response_of(6)["lag_s"] == 2e-9

    # The slower lag of band 5 leaves more of a code step still to come after 4 ns.
    steps = {}
    for band in (5, 6):
        dco = Dco(plant, band, 100)
        dco.set_code(band, 110)
        dco.advance(4e-9)
        steps[band] = dco.frequency - plant.frequency(band, 100)
    assert steps[5] == pytest.approx(3e6 * (1 - math.exp(-0.5)), rel=1e-6)
    assert steps[6] == pytest.approx(3e6 * (1 - math.exp(-2)), rel=1e-6)


def test_an_n_band_out_of_range_fails():
    params = synthetic()
    params["n_bands"] = {"8": {"band": 16, "fine": 100, "fine_step_hz": 0.3e6,
                               "response": dict(params["response"])}}
    with pytest.raises(ValueError):
        Plant(params)
    params["n_bands"] = {"8": {"band": 5, "fine": 100, "response": dict(params["response"])}}
    with pytest.raises(KeyError):
        Plant(params)


def test_codes_out_of_range_raise():
    plant = Plant(synthetic())
    for band, fine in ((16, 0), (0, 256), (-1, 3)):
        with pytest.raises(ValueError):
            plant.frequency(band, fine)


def test_garbled_parameters_raise():
    params = synthetic()
    params["bands_hz"] = params["bands_hz"][:15]
    with pytest.raises(ValueError):
        Plant(params)
    params = synthetic()
    del params["tdc"]
    with pytest.raises(KeyError):
        Plant(params)
    params = synthetic()
    params["response"]["lag_s"] = float("nan")
    with pytest.raises(ValueError):
        Plant(params)


def test_tdc_count_sign_step_and_saturation():
    params = synthetic(tap_s=35e-12)
    params["tdc"]["phase16_s"] = -10e-12
    plant = Plant(params)
    assert plant.tdc_count(-10e-12) == 16
    assert plant.tdc_count(-11e-12) == 15
    assert plant.tdc_count(25.5e-12) == 17          # late divider counts up
    assert plant.tdc_count(-45.5e-12) == 14
    assert plant.tdc_count(1e-9) == 32
    assert plant.tdc_count(-1e-9) == 0
    assert plant.tdc_word(25.5e-12) == (1 << 17) - 1
    assert plant.tdc_word(-1e-9) == 0


def test_dco_counts_cycles_and_lags_a_step():
    plant = Plant(synthetic(lag_s=4e-9))
    dco = Dco(plant, 6, 0)
    assert dco.advance(PERIOD) == pytest.approx(400e6 * PERIOD)
    dco.set_code(6, 10)
    step = 10 * 0.3e6
    expected = (400e6 + step) * PERIOD - step * 4e-9 * (1 - math.exp(-PERIOD / 4e-9))
    assert dco.advance(PERIOD) == pytest.approx(expected, rel=1e-12)


def test_negative_slow_fraction_overshoots_then_decays():
    plant = Plant(synthetic(slow_fraction=-0.5, slow_lag_s=1e-6))
    dco = Dco(plant, 6, 100)
    base = dco.frequency
    dco.set_code(6, 110)
    dco.advance(1e-12)
    assert dco.frequency - base == pytest.approx(1.5 * 10 * 0.3e6, rel=1e-3)
    dco.advance(20e-6)
    assert dco.frequency - base == pytest.approx(10 * 0.3e6, rel=1e-6)


def with_band_step(params, amplitudes=(0.02, -0.005), lags=(3e-6, 10e-6), start=(6, 100), end=(7, 100)):
    params = copy.deepcopy(params)
    params["band_step"] = {"from": {"band": start[0], "fine": start[1]}, "to": {"band": end[0], "fine": end[1]},
                           "lags_s": list(lags), "amplitudes": list(amplitudes)}
    return params


def test_band_change_without_a_measured_step_takes_the_fine_code_lag_alone():
    plant = Plant(synthetic(slow_fraction=-0.5, slow_lag_s=1e-6))
    dco = Dco(plant, 6, 100)
    dco.set_code(7, 100)
    dco.advance(1e-12)
    assert dco.frequency == pytest.approx(plant.frequency(7, 100))


def test_band_tail_shares_scale_the_measured_step_by_its_band_part():
    # fine 100 to 200 on bands 6 to 7: the band part is 60 MHz and the settled frequency 490 MHz
    plant = Plant(with_band_step(synthetic(), end=(7, 200)))
    settled = 400e6 + 60e6 + 200 * 0.3e6
    assert plant.band_tail[0] == pytest.approx((-0.02 * settled / 60e6, 3e-6))
    assert plant.band_tail[1] == pytest.approx((0.005 * settled / 60e6, 10e-6))


def test_band_step_overshoots_by_its_tail_and_decays_in_either_direction():
    plant = Plant(with_band_step(synthetic()))
    for start, end in ((6, 7), (7, 6)):
        dco = Dco(plant, start, 100)
        dco.set_code(end, 100)
        settled = plant.frequency(end, 100)
        dco.advance(1e-12)
        assert dco.frequency - settled == pytest.approx(0.015 * 490e6 * (end - start), rel=1e-5)
        dco.advance(3e-6)
        expected = (0.02 * math.exp(-1) - 0.005 * math.exp(-0.3)) * 490e6 * (end - start)
        assert dco.frequency - settled == pytest.approx(expected, rel=1e-6)
        dco.advance(200e-6)
        assert dco.frequency == pytest.approx(settled, rel=1e-9)


def test_band_tail_counts_its_cycles():
    plant = Plant(with_band_step(synthetic(), amplitudes=(0.01,), lags=(2e-6,)))
    dco = Dco(plant, 6, 100)
    dco.set_code(7, 100)
    counted = dco.advance(20e-6)
    expected = 490e6 * 20e-6 + 0.01 * 490e6 * 2e-6 * (1 - math.exp(-10))
    assert counted == pytest.approx(expected, rel=1e-9)


def test_garbled_band_steps_fail():
    for change in ({"amplitudes": [0.01]}, {"lags_s": [0.0, 1e-6]}, {"amplitudes": [float("nan"), 0.0]},
                   {"to": {"band": 6, "fine": 100}}, {"from": {"band": 16, "fine": 0}}):
        params = with_band_step(synthetic())
        params["band_step"].update(change)
        with pytest.raises((KeyError, ValueError)):
            Plant(params)
    params = with_band_step(synthetic())
    del params["band_step"]["lags_s"]
    with pytest.raises(KeyError):
        Plant(params)


# LOOP
def locked_loop(params, phase_s):
    closed = loop.Loop(params, n=16, phase_s=phase_s)
    closed.preset_locked()
    return closed


def test_late_divider_raises_the_fine_code_and_early_lowers_it():
    params = synthetic()
    params["lock"] = {"band": 13, "fine": 100}
    late = [r["fine"] for r in locked_loop(params, 8 * 34e-12).run(3)]
    early = [r["fine"] for r in locked_loop(params, -8 * 34e-12).run(3)]
    assert late[0] == early[0] == 100
    assert late[1] > 100 > early[1]


def test_first_proportional_step_matches_kp():
    params = synthetic()
    params["lock"] = {"band": 13, "fine": 100}
    kp, _ = analysis.gains(params, 16)
    records = locked_loop(params, 8.5 * 34e-12).run(2)
    assert records[0]["count"] == 24
    assert records[1]["fine"] - 100 == pytest.approx(8 * kp, abs=1)


def test_loop_locks_from_twelve_steps(typical):
    records = locked_loop(typical, 12 * typical["tdc"]["tap_s"]).run(200)
    assert records[-1]["lock"] == 1
    assert all(abs(r["count"] - 16) <= 2 for r in records[-30:])


def test_normalisation_forms_the_registers():
    assert loop.tdc_norm_from_codes((4, 21)) == round(128 * 625 / (17 * 34))
    assert loop.tdc_norm_from_codes((3, 21)) < loop.tdc_norm_from_codes((4, 21))
    count_low, count_high = loop.div_count(764e6, 16), loop.div_count(805.2e6, 16)
    assert loop.dco_norm_from_counts(count_low, count_high) == pytest.approx(119, abs=2)
    with pytest.raises(ValueError):
        loop.tdc_norm_from_codes((21, 4))
    with pytest.raises(ValueError):
        loop.dco_norm_from_counts(50, 50)


def test_shaped_sequence_keeps_its_density():
    rng = np.random.default_rng(3)
    density = 1e4
    sequence = loop.shaped_sequence(lambda f: np.full_like(f, density), 1 << 16, 50e6, rng)
    assert np.var(sequence) == pytest.approx(density * 25e6, rel=0.05)


def test_noise_table_must_be_positive():
    with pytest.raises(ValueError):
        loop.interpolate_psd([[1e4, -1.0], [1e5, 1e-12]], np.array([3e4]))
    value = loop.interpolate_psd([[1e4, 1e-10], [1e6, 1e-14]], np.array([1e5, 1e7]))
    assert value == pytest.approx([1e-12, 1e-16])


# LINEAR LOOP
def plain_loop(scale=1.0):
    """The gain note's loop at its defaults with D = 1: 1.76 MHz and 0.70 dB."""
    params = synthetic()
    return analysis.LinearLoop(params, 16, kp=scale * 176 * 16 / 4096, ki=scale * 22 * 16 / 32768)


def test_bandwidth_of_the_plain_loop():
    bandwidth, peaking = analysis.bandwidth_and_peaking(plain_loop())
    assert bandwidth == pytest.approx(1.76e6, rel=0.02)
    assert peaking == pytest.approx(0.70, abs=0.05)
    assert analysis.stable(plain_loop())


def test_gain_moves_the_bandwidth_the_right_way():
    low, _ = analysis.bandwidth_and_peaking(plain_loop(0.5))
    nominal, _ = analysis.bandwidth_and_peaking(plain_loop())
    high, _ = analysis.bandwidth_and_peaking(plain_loop(2.0))
    assert low < 0.7 * nominal
    assert high > 1.4 * nominal


def with_n8_band(step_hz, table_step_hz):
    """Synthetic corner whose N = 8 band (band 5) measures step_hz near its lock code
    while its band table rises table_step_hz per code."""
    params = synthetic()
    params["bands_hz"][5] = [340e6, 340e6 + 255 * table_step_hz]
    params["n_bands"] = {"8": {"band": 5, "fine": 100, "fine_step_hz": step_hz, "carries": [],
                               "response": dict(params["response"])}}
    return params


def test_each_n_takes_its_own_band_step_and_normalisation():
    params = with_n8_band(0.6e6, 0.6e6)
    low, high = analysis.LinearLoop(params, 8), analysis.LinearLoop(params, 16)
    assert (low.step_hz, high.step_hz) == (0.6e6, 0.3e6)
    tdc_norm, dco_norms = analysis.norms(Plant(params))
    assert dco_norms[8] == pytest.approx(64, abs=1) and dco_norms[16] == pytest.approx(128, abs=1)
    bandwidth8, _ = analysis.bandwidth_and_peaking(low)
    bandwidth16, _ = analysis.bandwidth_and_peaking(high)
    assert bandwidth8 == pytest.approx(bandwidth16, rel=0.05)


def test_a_norm_that_misses_the_n8_step_moves_its_bandwidth():
    # The step near the lock code is twice what the band table gives, so the
    # counted factor leaves the N = 8 loop twice as fast.
    params = with_n8_band(0.6e6, 0.3e6)
    bandwidth8, _ = analysis.bandwidth_and_peaking(analysis.LinearLoop(params, 8))
    bandwidth16, _ = analysis.bandwidth_and_peaking(analysis.LinearLoop(params, 16))
    assert bandwidth8 > 1.4 * bandwidth16


def with_lock_codes(carry_hz=0.6e6):
    """Synthetic corner locked on band 12, the band the search picks for 800 MHz,
    with measured codes about 800 MHz and a carry of carry_hz from 133 to 134."""
    params = synthetic()
    params["lock"] = {"band": 12, "fine": 133}
    frequency = 760e6 + 131 * 0.3e6
    params["codes_hz"] = {}
    for code in range(131, 137):
        params["codes_hz"][str(code)] = frequency
        frequency += carry_hz if code == 133 else 0.3e6
    return params


def test_the_loop_takes_the_step_its_lock_code_dithers_across():
    params = with_lock_codes()
    assert Plant(params).frequency(12, 133) < 800e6 < Plant(params).frequency(12, 134)
    local = analysis.LinearLoop(params, 16)
    assert local.step_hz == pytest.approx(0.6e6)
    del params["codes_hz"]
    mean = analysis.LinearLoop(params, 16)
    assert mean.step_hz == pytest.approx(0.3e6)
    faster, _ = analysis.bandwidth_and_peaking(local)
    slower, _ = analysis.bandwidth_and_peaking(mean)
    assert faster > 1.4 * slower


def test_a_step_measured_off_the_searched_band_fails():
    params = with_lock_codes()
    params["lock"]["band"] = 13
    with pytest.raises(ValueError, match="picks band 12"):
        analysis.LinearLoop(params, 16)


def test_lock_codes_that_fall_or_miss_the_target_fail():
    params = with_lock_codes()
    params["codes_hz"]["135"] = params["codes_hz"]["134"] - 1.0
    with pytest.raises(ValueError, match="rise"):
        Plant(params)
    params = with_lock_codes()
    params["codes_hz"] = {code: value for code, value in params["codes_hz"].items() if int(code) > 133}
    with pytest.raises(ValueError, match="brackets"):
        analysis.LinearLoop(params, 16)


def test_measured_corner_bandwidth_at_both_n(measured):
    for n in (8, 16):
        bandwidth, peaking = analysis.bandwidth_and_peaking(analysis.LinearLoop(measured, n))
        assert 1.5e6 <= bandwidth <= 2.5e6 and peaking <= 2.0


def test_runaway_gain_is_unstable():
    assert not analysis.stable(plain_loop(20.0))


def test_response_taps():
    instant = analysis.response_taps({"delay_s": 0, "lag_s": 0, "slow_fraction": 0, "slow_lag_s": 0})
    assert instant[0] == 1.0 and not instant[1:].any()
    taps = analysis.response_taps({"delay_s": 0, "lag_s": 5e-9, "slow_fraction": 0, "slow_lag_s": 0})
    assert taps.sum() == pytest.approx(1.0)
    assert taps[0] == pytest.approx(1 - 0.25 * (1 - math.exp(-4)))


def test_integrate_band_of_a_flat_density():
    frequencies = np.linspace(0, 25e6, 10001)
    jitter = analysis.integrate_band(frequencies, np.full_like(frequencies, 1e-30))
    assert jitter == pytest.approx(math.sqrt(1e-30 * (25e6 - 10e3)), rel=1e-3)
    with pytest.raises(ValueError):
        analysis.integrate_band(frequencies, np.full_like(frequencies, np.nan))


def test_time_domain_jitter_agrees_with_the_linear_sum(typical):
    total, _ = analysis.jitter_time_domain(typical, cycles=1 << 16)
    linear, parts = analysis.jitter_linear(typical)
    assert total == pytest.approx(linear, rel=0.15)
    assert set(parts) == {"ring", "control", "reference", "tdc", "sigma_delta"}


# HOP, REFERENCE LOSS, HOLDOVER
def test_settle_time_counts_to_the_last_period_outside():
    record = [790e6] * 10 + [800.5e6] * 20
    assert analysis.settle_time(record, 800e6) == pytest.approx(10 * PERIOD)
    record = [800e6] * 5 + [801e6] + [800e6] * 5
    assert analysis.settle_time(record, 800e6) == pytest.approx(6 * PERIOD)
    assert analysis.settle_time([790e6] * 4, 800e6) == math.inf
    with pytest.raises(ValueError):
        analysis.settle_time([], 800e6)


def test_watchdog_needs_two_silent_div_edges():
    watchdog = analysis.WatchdogEdges()
    for _ in range(10):
        watchdog.div_edge(1)
        watchdog.ref_falling()
    assert watchdog.ref_lost == 0
    lost_at = None
    for edge in range(6):
        watchdog.div_edge(1)
        if watchdog.ref_lost and lost_at is None:
            lost_at = edge
    assert lost_at == 3


def test_disarmed_watchdog_never_asserts():
    watchdog = analysis.WatchdogEdges()
    for _ in range(10):
        watchdog.div_edge(0)
    assert watchdog.ref_lost == 0


def test_reference_loss_and_holdover(typical):
    detect, error = analysis.refloss_case(typical, 1)
    assert 2 <= detect <= 4
    assert 0 < error < 0.01


def test_band_search_keeps_the_largest_band_below_target(typical):
    plant = Plant(typical)
    band, fine = analysis.band_search(plant, 16)
    assert plant.frequency(band, 32) <= 800e6 < plant.frequency(band + 1, 32)
    assert abs(plant.frequency(band, fine) - 800e6) <= plant.fine_step_hz


def test_rows_pick_the_worst_corner():
    first = {"bw_n8_mhz": 2.3, "peaking_n8_db": 0.4, "jitter_ps": 9.0, "hop_settle_us": 1.0}
    second = {"bw_n8_mhz": 1.6, "peaking_n8_db": 1.1, "jitter_ps": None, "hop_settle_us": 3.5}
    for order in ((first, second), (second, first)):
        combined = rows.worst(dict(zip(("a", "b"), order)))
        assert combined == {"bw_n8_mhz": 1.6, "peaking_n8_db": 1.1, "jitter_ps": 9.0, "hop_settle_us": 3.5}
    with pytest.raises(ValueError):
        rows.worst({})
    with pytest.raises(ValueError):
        rows.worst({"a": {"bw_n8_mhz": float("nan")}})


def test_typical_rows_carry_every_key(typical):
    figures = rows.figures(typical, workers=os.cpu_count() or 1)
    assert set(figures) == {"bw_n8_mhz", "bw_n16_mhz", "peaking_n8_db", "peaking_n16_db", "jitter_ps",
                            "hop_settle_us", "hop_settle_down_us", "hop_settle_first_us",
                            "refloss_detect_periods", "holdover_error_pct", "holdover_locked_pct",
                            "holdover_hop_settled_pct", "holdover_hop_end_pct"}
    assert figures["jitter_ps"] > 0
    assert figures["holdover_error_pct"] == max(figures["holdover_locked_pct"], figures["holdover_hop_settled_pct"],
                                                figures["holdover_hop_end_pct"])


def test_typical_corner_without_noise_fails(typical):
    params = copy.deepcopy(typical)
    params["noise"] = None
    with pytest.raises(ValueError):
        rows.figures(params)


def test_a_corner_without_its_band_step_fails(typical):
    params = copy.deepcopy(typical)
    del params["band_step"]
    with pytest.raises(ValueError, match="band step"):
        rows.figures(params)


@pytest.mark.parametrize("moment", [analysis.refloss_at_hop_end, analysis.refloss_at_hop_settle])
def test_reference_lost_as_a_hop_settles_or_ends_holds_the_band_tail(measured, moment):
    # Detection takes three or four periods by where the div edges fall in the period.
    quiet = with_band_step(measured, amplitudes=(0.0,), lags=(8e-6,), start=(1, 67), end=(5, 200))
    detect, error = moment(quiet, 0.125)
    assert 2 <= detect <= 4.01
    assert error < 0.005
    # a tail of 2% of the settled frequency, 1.8 to 2% when the hop settles or ends, is held by the frozen code
    kicked = with_band_step(measured, amplitudes=(0.02,), lags=(30e-6,), start=(1, 67), end=(5, 200))
    detect, error = moment(kicked, 0.125)
    assert 2 <= detect <= 4.01
    assert 0.015 < error < 0.025


def test_a_hop_that_settles_before_it_ends_loses_more_at_its_settling(measured):
    # a tail of 1.5% over 3 us: the loop tracks it out of its lock window, so the hop ends late
    tail = with_band_step(measured, amplitudes=(0.015,), lags=(3e-6,), start=(1, 67), end=(5, 200))
    _, settled = analysis.refloss_at_hop_settle(tail, 0.125)
    _, ended = analysis.refloss_at_hop_end(tail, 0.125)
    assert settled > 2 * ended


def test_hop_from_the_exact_code_reaches_800_mhz(measured):
    record, first = analysis.hop_case(measured, 0, 0.0625, cycles=400)
    assert abs(np.mean(record[-100:]) / 800e6 - 1) < 1e-4
    assert analysis.settle_time(record, 800e6) < 4e-6
    assert abs(np.mean(first[-100:]) / 400e6 - 1) < 1e-4


# The restarted divider is late by its delay and part of a DCO period, more
# than the TDC spans at N = 8, which the acquisition must not take for
# frequency error.
# LISTED MISSES
# On the tt plant of the clean-clone CI run at b0d2a6f one fine LSB at N = 8 is
# 1.3 to 1.4 per mille of 400 MHz, so a single period on the code below the
# dither pair reads 1.1 per mille low and the 400 MHz side never stays within
# 0.1% (doc/notes/model-hop-400.md). Both cases stay in as listed misses.
@pytest.mark.xfail(strict=False, reason="listed miss: the N = 8 dither at tt leaves single periods 0.11% low")
@pytest.mark.parametrize("start_n, n", [(8, 16), (16, 8)])
def test_hop_from_a_far_code_settles_at_a_late_restart(measured, start_n, n):
    record, first = analysis.hop_case(measured, 87, 0.96875, cycles=400, start_n=start_n, n=n)
    assert analysis.settle_time(record, n * 50e6) < 4e-6
    assert analysis.settle_time(first, start_n * 50e6) < 4e-6


# Listed miss: the code held is the stored entry 21 LSB off, which is 1.03% at tt
# with the fine step of the CI run at b0d2a6f (doc/notes/model-hop-400.md).
@pytest.mark.xfail(strict=False, reason="listed miss: 21 LSB of the tt fine step is 1.03%")
def test_reference_lost_during_a_hop_is_held_near_the_target(measured):
    # While the hop counts, div is not phase-aligned with ref, so the watchdog's
    # three periods end on a div edge up to one period after the third missing edge.
    for after_s in (0.6e-6, 0.8e-6, 1e-6, 1.2e-6):
        detect, error = analysis.refloss_in_hop(measured, 21, after_s=after_s)
        assert 2.9 <= detect < 4.0
        assert error < 0.01


def test_target_fraction_moves_the_lock_band(typical):
    changed = analysis.with_tap_and_fraction(typical, 30e-12, 0.3)
    plant = Plant(changed)
    low = plant.frequency(7, 142)
    assert low + 0.3 * (plant.frequency(7, 143) - low) == pytest.approx(800e6, abs=1.0)
    assert changed["tdc"]["cal_codes"][1] - changed["tdc"]["cal_codes"][0] == 21
    assert typical["tdc"]["tap_s"] == 35.32e-12


def test_reference_jitter_defaults_to_the_budget_line(typical):
    params = copy.deepcopy(typical)
    del params["noise"]["reference_jitter_s"]
    _, parts = analysis.jitter_linear(params)
    _, given = analysis.jitter_linear(typical)
    assert parts["reference"] == pytest.approx(given["reference"])
    params["noise"]["reference_jitter_s"] = 2e-12
    _, doubled = analysis.jitter_linear(params)
    assert doubled["reference"] == pytest.approx(2 * given["reference"])


def scaled(value, factor):
    if value < 0:
        raise ValueError("a negative case")
    return value * factor


HELD = []


@contextlib.contextmanager
def counted():
    HELD.append(os.getpid())
    yield


def test_cases_in_workers_come_back_in_order():
    cases = [(value, 10) for value in (3, 1, 2, 5)]
    assert analysis.each_case(scaled, cases, workers=2) == [30, 10, 20, 50]
    assert analysis.each_case(scaled, cases, workers=1) == [30, 10, 20, 50]
    HELD.clear()
    assert analysis.each_case(scaled, cases, workers=1, hold=counted) == [30, 10, 20, 50]
    assert HELD == [os.getpid()] * 4
    assert analysis.each_case(scaled, cases, workers=2, hold=counted) == [30, 10, 20, 50]
    with pytest.raises(ValueError, match="negative"):
        analysis.each_case(scaled, [(1, 2), (-1, 2)], workers=2)


def test_hops_in_workers_give_the_same_cases(typical):
    alone = analysis.hop_settling(typical, errors=(3,), phases=2, workers=1)
    shared = analysis.hop_settling(typical, errors=(3,), phases=2, workers=2)
    assert alone == shared


def test_a_hop_that_never_starts_reads_as_unsettled(monkeypatch, typical):
    def fails(params, error, phase, start_n, n):
        if error == 3 and start_n == 8:
            raise analysis.HopStartError("the loop did not lock at N = 8 before the hop")
        return np.full(50, n * 50e6), np.full(50, start_n * 50e6)

    monkeypatch.setattr(analysis, "hop_case", fails)
    worst, cases = analysis.hop_settling(typical, errors=(-3, 3), phases=2)
    assert worst == float("inf")
    assert cases[("up", -3, 0)] < 1e-6 and cases[("up", 3, 1)] == float("inf")
    assert cases[("down", 3, 1)] < 1e-6 and cases[("first", 1)] == float("inf")


def test_hop_row_takes_the_slowest_up_hop_and_keeps_the_others(monkeypatch, typical):
    def record(params, error, phase, start_n, n):
        late = {(8, -3): 60, (16, 3): 100}.get((start_n, error), 10)
        frequencies = np.full(300, n * 50e6)
        frequencies[:late] *= 1.01
        first = np.full(50, start_n * 50e6)
        first[:30] *= 0.99
        return frequencies, first

    monkeypatch.setattr(analysis, "hop_case", record)
    worst, cases = analysis.hop_settling(typical, errors=(-3, 3), phases=2)
    assert worst == pytest.approx(60 * 20e-9)
    assert analysis.worst_of(cases, "down") == pytest.approx(100 * 20e-9)
    assert analysis.worst_of(cases, "first") == pytest.approx(30 * 20e-9)
    assert cases[("up", 3, 1)] == pytest.approx(10 * 20e-9)
