import math

import numpy as np
import pytest

import replica_loop


# SYNTHETIC LOOP
# A forward gain A drives the x side through Zx, and the y side loads it with Zy.
# The loop gain with both loads in place is A Zy / (Zx + Zy).

def injections(gain, source, load):
    gain, source, load = (np.asarray(value, dtype=complex) for value in (gain, source, load))
    vy = 1 / (1 + gain + source / load)
    vx = vy - 1
    junction = 1 / (1 / load + (1 + gain) / source)
    ibreak = (1 + gain) * junction / source
    return vx, vy, ibreak


def two_pole(frequencies, dc_gain, first, second):
    s = 1j * np.asarray(frequencies, dtype=float)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    grid = np.logspace(0, 12, 400001)
    gain = two_pole(grid, dc_gain, first, second)
    index = np.flatnonzero(np.abs(gain) <= 1)[0]
    return grid[index], 180 + math.degrees(np.angle(gain[index]))


FREQUENCIES = np.logspace(3, 10, 7 * 40 + 1)


def test_double_injection_removes_the_loading():
    gain = two_pole(FREQUENCIES, 300.0, 1e6, 3e8)
    source = np.full(FREQUENCIES.shape, 5e3, dtype=complex)
    load = 1 / (2j * np.pi * FREQUENCIES * 1e-12) + 2e3
    vx, vy, ibreak = injections(gain, source, load)
    expected = gain * load / (source + load)
    assert np.allclose(replica_loop.loop_gain(vx, vy, ibreak), expected, rtol=1e-9)
    # The voltage ratio alone reads the loaded loop wrong by far more than the tolerance
    assert not np.allclose(-vx / vy, expected, rtol=0.1)


def test_light_load_gives_the_voltage_ratio():
    gain = two_pole(FREQUENCIES, 100.0, 1e6, 1e9)
    vx, vy, ibreak = injections(gain, np.full(gain.shape, 1.0), np.full(gain.shape, 1e12))
    assert np.allclose(replica_loop.loop_gain(vx, vy, ibreak), gain, rtol=1e-6)


def test_margin_of_a_two_pole_loop():
    for dc_gain, second in ((300.0, 3e8), (1000.0, 2e8), (100.0, 1e9)):
        gain = two_pole(FREQUENCIES, dc_gain, 1e6, second)
        crossover, phase_margin = replica_loop.margin(FREQUENCIES, gain)
        exact_crossover, exact_phase = exact_margin(dc_gain, 1e6, second)
        assert crossover == pytest.approx(exact_crossover, rel=0.01)
        assert phase_margin == pytest.approx(exact_phase, abs=0.5)


def test_margin_tells_poor_from_good():
    slow = replica_loop.margin(FREQUENCIES, two_pole(FREQUENCIES, 100.0, 1e6, 1e8))
    fast = replica_loop.margin(FREQUENCIES, two_pole(FREQUENCIES, 100.0, 1e6, 1e9))
    assert slow[1] < 60 < fast[1]
    assert slow[0] < fast[0]


def test_margin_refuses_a_positive_loop():
    with pytest.raises(replica_loop.LoopError):
        replica_loop.margin(FREQUENCIES, -two_pole(FREQUENCIES, 300.0, 1e6, 3e8))


def test_margin_refuses_a_loop_without_gain():
    with pytest.raises(replica_loop.LoopError):
        replica_loop.margin(FREQUENCIES, two_pole(FREQUENCIES, 0.5, 1e6, 3e8))
    with pytest.raises(replica_loop.LoopError):
        replica_loop.margin(FREQUENCIES, np.full(FREQUENCIES.shape, 10.0 + 0j))


def test_loop_gain_refuses_garbled_runs():
    gain = two_pole(FREQUENCIES, 300.0, 1e6, 3e8)
    vx, vy, ibreak = injections(gain, np.full(gain.shape, 1e3), np.full(gain.shape, 1e9))
    with pytest.raises(replica_loop.LoopError):
        replica_loop.loop_gain(vx[:-1], vy, ibreak)
    vy = vy.copy()
    vy[3] = np.nan
    with pytest.raises(replica_loop.LoopError):
        replica_loop.loop_gain(vx, vy, ibreak)


# RANGE

def range_rows(errors, pgates, vref=1.23):
    raised = np.arange(len(errors)) * 0.01
    return np.column_stack([raised, vref + raised + np.asarray(errors), vref + raised, pgates])


def test_range_stops_where_the_error_grows():
    errors = [-0.008, -0.0082, -0.0085, -0.009, -0.011, -0.02, -0.05]
    pgates = [0.25, 0.24, 0.23, 0.22, 0.21, 0.19, 0.15]
    # 1% of a swing near 0.45 V allows about 4.5 mV of growth: the row at 0.21 V holds, 0.19 V does not
    assert replica_loop.lowest_held_pgate(range_rows(errors, pgates), 1.71) == (0.21, pytest.approx(0.04))


def test_range_ignores_a_steady_offset():
    errors = [-0.02] * 5
    pgates = [0.25, 0.23, 0.21, 0.19, 0.17]
    assert replica_loop.lowest_held_pgate(range_rows(errors, pgates), 1.71)[0] == 0.17


def test_range_refuses_garbled_rows():
    with pytest.raises(replica_loop.LoopError):
        replica_loop.lowest_held_pgate(np.zeros((5, 3)), 1.71)
    with pytest.raises(replica_loop.LoopError):
        replica_loop.lowest_held_pgate(np.zeros((1, 4)), 1.71)


# NOISE

def test_fractional_noise_groups_and_scales():
    devices = {"m.xamp.xm1a.msky130_fd_pr__nfet_01v8": 3e-9, "m.xamp.xm2a.msky130_fd_pr__nfet_01v8": 4e-9,
               "r.xbias.xrv0.rbody": 1e-9, "m.xrep1.xt1.msky130_fd_pr__nfet_01v8": 2e-9,
               "m.xrep1.xm3a.msky130_fd_pr__pfet_01v8": 1e-9, "m.xvtoi.xmt0.msky130_fd_pr__nfet_01v8": 8e-9,
               "m.xring1.x1.xt1.msky130_fd_pr__nfet_01v8": 1e-12}
    groups = replica_loop.fractional_noise(devices, 4.0, 0.4)
    assert groups["amplifier"] == pytest.approx(5e-9 * 10)
    assert groups["vref filter"] == pytest.approx(1e-8)
    assert groups["replica tail"] == pytest.approx(2e-8)
    assert groups["replica cell"] == pytest.approx(1e-8)
    assert groups["control path"] == pytest.approx(8e-8)
    assert groups["ring cells"] == pytest.approx(1e-11)
    # the V-to-I and the ring cells have their own lines
    assert replica_loop.line_total(groups) == pytest.approx(math.sqrt(5e-8 ** 2 + 2 * 1e-8 ** 2 + 2e-8 ** 2))


def test_fractional_noise_refuses_bad_input():
    with pytest.raises(replica_loop.LoopError):
        replica_loop.fractional_noise({}, 4.0, 0.4)
    with pytest.raises(replica_loop.LoopError):
        replica_loop.fractional_noise({"m.xamp.xm1a.m": float("nan")}, 4.0, 0.4)
    with pytest.raises(replica_loop.LoopError):
        replica_loop.fractional_noise({"m.xamp.xm1a.m": 1e-9}, 0.0, 0.4)


def test_jitter_of_white_swing_noise():
    frequencies = np.logspace(4, 8, 41)
    # 2.3e-8 per root Hz, white, is about 3 ps through a 1.9 MHz loop at 800 MHz
    jitter = replica_loop.jitter_estimate(frequencies, np.full(frequencies.shape, 2.3e-8))
    assert jitter == pytest.approx(2.7e-12, rel=0.05)
    doubled = replica_loop.jitter_estimate(frequencies, np.full(frequencies.shape, 4.6e-8))
    assert doubled == pytest.approx(2 * jitter, rel=1e-6)


def test_jitter_weights_the_loop_band_over_low_frequencies():
    frequencies = np.logspace(4, 8, 41)
    low = np.where(frequencies < 2e5, 1e-7, 1e-9)
    high = np.where((frequencies > 1e6) & (frequencies < 4e6), 1e-7, 1e-9)
    assert replica_loop.jitter_estimate(frequencies, high) > 5 * replica_loop.jitter_estimate(frequencies, low)


def test_jitter_refuses_a_short_sweep():
    frequencies = np.logspace(5, 8, 31)
    with pytest.raises(replica_loop.LoopError):
        replica_loop.jitter_estimate(frequencies, np.full(frequencies.shape, 1e-8))


# FILES

def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("frequency density\n1e4 2e-7\n1e5 1e-7\n")
    data = replica_loop.read_columns(path, ["density"])
    assert data.shape == (2, 2) and data[1, 1] == pytest.approx(1e-7)
    with pytest.raises(replica_loop.LoopError):
        replica_loop.read_columns(path, ["other"])
    path.write_text("frequency density\n1e4 2e-7\n1e5 x\n")
    with pytest.raises(replica_loop.LoopError):
        replica_loop.read_columns(path, ["density"])
    with pytest.raises(replica_loop.LoopError):
        replica_loop.read_columns(tmp_path / "missing.txt", ["density"])


def test_noise_spots_cover_the_table_and_the_jitter_band():
    spots = replica_loop.noise_spots()
    assert set(replica_loop.NOISE_SPOTS) <= set(spots)
    assert spots[0] <= 1e4 and spots[-1] >= 2.5e7
    assert spots == sorted(spots)


def test_jitter_takes_a_silent_group():
    frequencies = np.logspace(4, 8, 41)
    assert replica_loop.jitter_estimate(frequencies, np.zeros(frequencies.shape)) < 1e-20
    with pytest.raises(replica_loop.LoopError):
        replica_loop.jitter_estimate(frequencies, np.full(frequencies.shape, -1e-8))


def test_bench_current_feeds_the_vtoi_for_the_ring_tail():
    lines = replica_loop.circuit("header.spice", "leaves.sp", 1.8, 600e-6, 1, broken=False)
    assert "iset iin 0 dc 0.0003" in lines
    with pytest.raises(replica_loop.LoopError):
        replica_loop.circuit("header.spice", "leaves.sp", 1.8, 600e-6, 0, broken=False)


def test_corner_tails_rise_from_400_to_800_mhz():
    for corner, (low, high) in replica_loop.TAILS.items():
        assert corner in replica_loop.CORNERS
        assert 0 < low < high < replica_loop.TOP_BAND_TAIL
