import math

import numpy as np
import pytest

import ring
from measure import MeasureError

PERIOD = 2e-9                     # 500 MHz


def outputs(swing, offset=0.0, periods=10, samples=400, early=None):
    """Time, outp and outn of a sine of differential amplitude swing, with
    offset added to outp, and a larger amplitude early for the first two periods."""
    t = np.linspace(0, periods * PERIOD, periods * samples + 1)
    amplitude = np.full_like(t, swing / 2)
    if early is not None:
        amplitude[t < 2 * PERIOD] = early / 2
    phase = np.sin(2 * np.pi * t / PERIOD + 0.3)
    return t, 1.2 + offset + amplitude * phase, 1.2 - amplitude * phase


def write_run(path, t, outp, outn, vref=1.4, vdd=1.8):
    columns = []
    for values in (outp, outn, np.full_like(t, vref), np.full_like(t, vdd)):
        columns += [t, values]
    np.savetxt(path, np.column_stack(columns))
    return path


# SWING AND FREQUENCY

def test_settled_cycles_reads_the_differential_peak_and_frequency():
    f, swing = ring.settled_cycles(*outputs(0.42))
    assert f == pytest.approx(1 / PERIOD, rel=1e-4)
    assert swing == pytest.approx(0.42, rel=1e-3)


def test_settled_cycles_takes_outp_minus_outn():
    t, outp, outn = outputs(0.4, offset=0.02)
    assert ring.settled_cycles(t, outp, outn)[1] == pytest.approx(0.42, rel=1e-3)
    assert ring.settled_cycles(t, outn, outp)[1] == pytest.approx(0.38, rel=1e-3)


def test_settled_cycles_leaves_out_the_start():
    t, outp, outn = outputs(0.4, early=0.6)
    assert ring.settled_cycles(t, outp, outn)[1] == pytest.approx(0.4, rel=1e-3)
    assert ring.settled_cycles(t, outp, outn, settle=0)[1] == pytest.approx(0.6, rel=1e-3)


def test_settled_cycles_needs_every_measured_cycle():
    t, outp, outn = outputs(0.4, periods=7)
    with pytest.raises(MeasureError):
        ring.settled_cycles(t, outp, outn)


def test_measure_run_gives_megahertz_swing_and_set_value(tmp_path):
    path = write_run(tmp_path / "run.txt", *outputs(0.42))
    f, swing, set_value = ring.measure_run(path, 20e-12)
    assert f == pytest.approx(500.0, rel=1e-4)
    assert swing == pytest.approx(0.42, rel=1e-3)
    assert set_value == pytest.approx(0.4)
    assert ring.swing_error_pct([swing], [set_value]) == pytest.approx(5.0, rel=0.02)


def test_measure_run_gives_no_swing_from_a_short_or_coarse_run(tmp_path):
    short = write_run(tmp_path / "short.txt", *outputs(0.42, periods=6))
    f, swing, _ = ring.measure_run(short, 20e-12)
    assert f == pytest.approx(500.0, rel=1e-4) and swing is None
    coarse = write_run(tmp_path / "coarse.txt", *outputs(0.42))
    assert ring.measure_run(coarse, PERIOD / 40)[1] is None
    assert ring.measure_run(coarse, PERIOD / 50)[1] == pytest.approx(0.42, rel=1e-3)


def test_swing_error_is_that_of_the_osc_bench():
    assert ring.swing_error_pct([0.38, 0.41], [0.4, 0.4]) == pytest.approx(5.0)
    assert ring.swing_error_pct([0.2, 0.4], [0.4, 0.4]) == pytest.approx(50.0)


def test_garbled_runs_fail(tmp_path):
    t, outp, outn = outputs(0.42)
    step = 20e-12
    with pytest.raises(MeasureError):
        ring.measure_run(tmp_path / "missing.txt", step)
    three = tmp_path / "three.txt"
    np.savetxt(three, np.column_stack([t, outp, t, outn, t, outn]))
    with pytest.raises(MeasureError):
        ring.measure_run(three, step)
    broken = outp.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        ring.measure_run(write_run(tmp_path / "nan.txt", t, broken, outn), step)
    with pytest.raises(MeasureError):
        ring.measure_run(write_run(tmp_path / "vref.txt", t, outp, outn, vref=1.9), step)
    with pytest.raises(MeasureError):
        ring.measure_run(write_run(tmp_path / "flat.txt", t, np.full_like(t, 1.2), np.full_like(t, 1.2)), step)
    with pytest.raises(MeasureError):
        ring.measure_run(write_run(tmp_path / "few.txt", *outputs(0.42, periods=4)), step)


# SEARCH

def power_law(current):
    return 800.0 * (current / 500e-6) ** 0.85


def test_next_current_is_exact_on_a_power_law():
    points = [(200e-6, power_law(200e-6)), (500e-6, power_law(500e-6))]
    assert ring.next_current(points, 400.0) == pytest.approx(500e-6 * 0.5 ** (1 / 0.85), rel=1e-9)
    assert ring.next_current(points, 900.0) == pytest.approx(500e-6 * (900 / 800) ** (1 / 0.85), rel=1e-9)


def test_next_current_takes_the_points_either_side():
    points = [(100e-6, 300.0), (200e-6, 390.0), (300e-6, 600.0)]
    exponent = math.log(600 / 390) / math.log(1.5)
    assert ring.next_current(points, 400.0) == pytest.approx(200e-6 * (400 / 390) ** (1 / exponent), rel=1e-9)


@pytest.mark.parametrize("points", [
    [(200e-6, 400.0)],
    [(200e-6, 400.0), (500e-6, float("nan"))],
    [(200e-6, 400.0), (0.0, 800.0)],
    [(200e-6, 400.0), (200e-6, 800.0)],
    [(200e-6, 800.0), (500e-6, 400.0)],
    [(200e-6, 400.0), ("500 uA", 800.0)],
])
def test_garbled_search_points_fail(points):
    with pytest.raises(MeasureError):
        ring.next_current(points, 600.0)


def test_accepted_needs_a_measured_swing_within_tolerance():
    points = [(200e-6, 401.0, None), (210e-6, 410.0, 0.4), (500e-6, 799.0, 0.41)]
    assert ring.accepted(points, 800.0) == 2
    assert ring.accepted(points, 400.0) is None
    assert ring.accepted(points + [(205e-6, 396.0, 0.39)], 400.0) == 3


def test_plan_starts_then_aims_at_the_far_target_then_at_each_missed_one():
    assert ring.plan([]) == (200e-6, 400.0, 2.0, 1.0, 2)
    current, guess, slower, faster, cycles = ring.plan([(200e-6, 380.0, None)])
    assert current == pytest.approx(200e-6 * 800 / 380) and guess == 800.0 and slower == 1.5 and cycles == 5
    current, guess, _, _, _ = ring.plan([(200e-6, 900.0, None)])
    assert current == pytest.approx(200e-6 * 400 / 900) and guess == 400.0
    points = [(200e-6, power_law(200e-6), None), (500e-6, power_law(500e-6), None)]
    current, guess, slower, faster, _ = ring.plan(points)
    assert current == pytest.approx(500e-6 * 0.5 ** (1 / 0.85)) and guess == 400.0 and slower == faster == 1.1
    points.append((current, 400.0, 0.39))
    assert ring.plan(points)[1] == 800.0
    points.append((500e-6, 800.0, 0.41))
    assert ring.plan(points) is None


def test_window_counts_cycles_of_the_slowest_ring():
    step, stop = ring.window(400.0, 1.1, 1.1, 5)
    assert step == pytest.approx(1 / (440e6 * 50))
    assert stop == pytest.approx(8.5 * 1.1 / 400e6)
    with pytest.raises(MeasureError):
        ring.window(0.0, 1.1, 1.1, 5)


# DECK

def test_deck_feeds_the_core_through_its_ports(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tail_unit drain gate vss\n.ends\n.subckt ring_core a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    text = ring.deck(1.8, 2e-4, tmp_path)
    assert "xcore outp outn ntail vref nbias vdd 0 ring_core" in text
    assert "itail vdd ntail dc 2.000000e-04" in text
    assert text.count(" ntail ntail 0 tail_unit") == 10
    assert "analog/bias_ref.sp" in text and "analog/tail_unit.sp" not in text
    assert "xcore." not in text and "xring" not in text
    commands = ring.run_commands("run1.txt", 5e-4, 2e-11, 2e-8)
    assert commands[0] == "alter itail dc = 5.000000e-04" and commands[-1] == f"echo {ring.STEP_DONE}"


def test_failed_reads_errors_and_not_node_names():
    assert not ring.failed("xmirror0.source    0.036419\nxcore.xamp.d1    1.04\n")
    assert ring.failed("Error: unknown subckt: xcore outp ring_core\n")
    assert ring.failed("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert ring.failed("tran simulation(s) aborted\n")
