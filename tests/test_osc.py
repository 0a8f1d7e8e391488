import math

import numpy as np
import pytest

import osc
from measure import MeasureError


# BAND TABLES

EVEN = [[300, 420], [380, 520], [480, 640], [600, 760], [720, 900]]


def test_cover_spans_merged_bands():
    assert osc.cover(EVEN) == (300, 900)
    assert osc.covered_ranges(EVEN) == [(300, 900)]


def test_cover_takes_the_range_holding_most_of_the_window():
    gap_low = [[300, 420], [380, 450], [470, 640], [600, 900]]
    assert osc.cover(gap_low) == (470, 900)
    gap_high = [[300, 420], [380, 700], [720, 800], [790, 900]]
    assert osc.cover(gap_high) == (300, 700)


def test_cover_ignores_band_order():
    shuffled = [EVEN[k] for k in (3, 0, 4, 2, 1)]
    assert osc.cover(shuffled) == (300, 900)


def test_overlap_is_a_share_of_the_lower_band():
    table = [[400, 500], [450, 700]]
    assert osc.overlap_min_pct(table) == pytest.approx(50.0)


def test_overlap_picks_the_least_pair_in_both_orders():
    small_first = [[300, 400], [395, 500], [450, 700], [600, 900]]
    assert osc.overlap_min_pct(small_first) == pytest.approx(5.0)
    small_last = [[300, 400], [350, 500], [450, 700], [690, 900]]
    assert osc.overlap_min_pct(small_last) == pytest.approx(4.0)


def test_overlap_skips_pairs_outside_the_window():
    table = [[100, 200], [199, 300], [290, 420], [380, 600], [500, 850]]
    assert osc.overlap_min_pct(table) == pytest.approx(100 * 40 / 130)


def test_gap_gives_negative_overlap():
    table = [[300, 500], [520, 900]]
    assert osc.overlap_min_pct(table) == pytest.approx(-10.0)


@pytest.mark.parametrize("table", [
    [],
    [[300, 400]],
    [[300, 400], [350]],
    [[300, 400], [350, float("nan")]],
    [[300, 400], [500, 450]],
    [[300, 400], [0, 450]],
])
def test_garbled_band_table_fails(table):
    with pytest.raises(MeasureError):
        osc.cover(table)
    with pytest.raises(MeasureError):
        osc.overlap_min_pct(table)


def test_no_band_in_window_fails_overlap():
    with pytest.raises(MeasureError):
        osc.overlap_min_pct([[100, 200], [190, 300]])


# SWING AND SUPPLY

def test_swing_error_takes_the_largest_deviation_in_both_orders():
    assert osc.swing_error_pct([0.38, 0.41], [0.4, 0.4]) == pytest.approx(5.0)
    assert osc.swing_error_pct([0.41, 0.38], [0.4, 0.4]) == pytest.approx(5.0)
    assert osc.swing_error_pct([0.44, 0.39], [0.4, 0.4]) == pytest.approx(10.0)


def test_swing_error_uses_each_set_value():
    assert osc.swing_error_pct([0.4, 0.4], [0.4, 0.5]) == pytest.approx(20.0)


@pytest.mark.parametrize("swings, sets", [([], []), ([0.4], [0.4, 0.4]), ([float("nan")], [0.4]), ([0.4], [0.0])])
def test_garbled_swing_fails(swings, sets):
    with pytest.raises(MeasureError):
        osc.swing_error_pct(swings, sets)


def test_supply_sensitivity_of_a_square_root_law():
    f = lambda v: 800 * math.sqrt(v)
    assert osc.supply_sensitivity(f(0.99), f(1.0), f(1.01)) == pytest.approx(0.5, rel=1e-3)


def test_supply_sensitivity_is_a_magnitude():
    assert osc.supply_sensitivity(804.0, 800.0, 796.0) == pytest.approx(0.5)
    assert osc.supply_sensitivity(796.0, 800.0, 804.0) == pytest.approx(0.5)


def test_garbled_supply_runs_fail():
    with pytest.raises(MeasureError):
        osc.supply_sensitivity(float("nan"), 800.0, 804.0)
    with pytest.raises(MeasureError):
        osc.supply_sensitivity(796.0, 0.0, 804.0)


# CODES AND DECKS

def test_choose_code_interpolates_the_fine_code():
    assert osc.choose_code([[300, 500], [460, 700]], 400) == (0, 128)


def test_choose_code_prefers_the_band_with_the_target_near_its_middle():
    table = [[300, 420], [380, 520], [400, 640]]
    assert osc.choose_code(table, 500) == (2, 106)
    assert osc.choose_code(table, 410) == (1, 55)


def test_choose_code_takes_the_nearest_end_outside_the_table():
    table = [[420, 500], [460, 700], [650, 760]]
    assert osc.choose_code(table, 400) == (0, 0)
    assert osc.choose_code(table, 800) == (2, 255)
    reversed_top = [[420, 500], [460, 790], [650, 760]]
    assert osc.choose_code(reversed_top, 800) == (1, 255)


def test_choose_code_fails_in_a_gap():
    with pytest.raises(MeasureError):
        osc.choose_code([[300, 500], [520, 700]], 510)


def test_bits_are_msb_first():
    assert osc.bits(5, 1) == [0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1]
    assert osc.bits(8, 128) == [1, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0]


def test_transient_counts_cycles_of_the_guess():
    step, start, stop = osc.transient(400.0)
    period = 1 / (400e6 * osc.GUESS_MARGIN)
    assert step == pytest.approx(period / 50)
    assert start == pytest.approx(osc.SETTLE_CYCLES * period)
    assert stop / step == pytest.approx(50 * (osc.SETTLE_CYCLES + osc.MEASURE_CYCLES))
    with pytest.raises(MeasureError):
        osc.transient(0.0)


def evaluate_guess(guess, periods):
    """Shortest period a band run's guess allows, with the periods of a band table."""
    expression, ahead = guess
    for name, period in periods.items():
        expression = expression.replace(f"$period_{name}", repr(period))
    return eval(expression) / ahead


def periods_of(table):
    return {osc.label(band, fine): 1 / table[band][column]
            for band in range(len(table)) for column, fine in enumerate(osc.FINE_CODES)}


def test_band_runs_guess_from_earlier_runs_only():
    runs = osc.band_runs(1.8)
    assert [(band, fine) for _, band, fine, _, _ in runs[:3]] == [(0, 0), (0, 255), (1, 0)]
    assert len(runs) == 2 * osc.BANDS
    assert runs[0][4] is None
    done = set()
    for name, _, _, supply, guess in runs:
        assert supply == 1.8
        if guess is not None:
            used = {word.split("period_")[1] for word in guess[0].split() if word.startswith("$period_")}
            assert used and used <= done
        done.add(name)


def test_band_guesses_run_a_little_ahead_of_the_ring():
    # Bands that narrow towards the top and overlap by about a fifth, as the osc bench finds them.
    table = [[200 + 60 * band, 280 + 59.5 * band] for band in range(osc.BANDS)]
    periods = periods_of(table)
    for name, band, fine, _, guess in osc.band_runs(1.8)[1:]:
        ahead = periods[name] / evaluate_guess(guess, periods)
        assert 1.0 <= ahead < 1.3, (name, ahead)
        # the measuring window still holds five cycles of the ring, less a tenth
        cycles = evaluate_guess((guess[0], 1.0), periods) * osc.MEASURE_CYCLES / periods[name]
        assert cycles > 0.9 * osc.MEASURE_CYCLES, (name, cycles)


def test_band_guess_of_band_zero_allows_its_span():
    table = [[200, 300], [280, 360]]
    periods = periods_of(table)
    guess = osc.band_runs(1.8)[1][4]
    assert evaluate_guess(guess, periods) == pytest.approx(1 / (200 * osc.BAND_ZERO_SPAN))


def test_previous_guess_allows_a_whole_band_span(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    runs = [("first", 0, 0, 1.8, None), ("second", 0, 255, 1.8, osc.PREVIOUS)]
    text = osc.deck("bands", 1.8, runs, tmp_path)
    assert "let guess = $period_first\n" in text
    assert f"let step_next = guess / {osc.BAND_ZERO_SPAN * osc.GUESS_MARGIN * 50:.4g}\n" in text


def test_deck_probes_the_ring_by_its_netlist_names(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    runs = osc.band_runs(1.8)[:2]
    schematic = osc.deck("bands", 1.8, runs, tmp_path)
    assert ".ic v(xdco.xcore.xring.s1p)=1.8000 v(xdco.xcore.xring.s1n)=1.4000" in schematic
    assert "analog/ring.sp" in schematic and "analog/ring_core.sp" in schematic
    assert schematic.count("\ntran ") == 2 and "set period_band00_fine000" in schematic
    netlist.write_text(netlist.read_text() + ".subckt ring_core outp outn ntail vref nbias vdd vss\n.ends\n")
    extracted = osc.deck("bands", 1.8, runs, tmp_path)
    assert ".ic v(xdco.xcore.xring_s1p)=1.8000 v(xdco.xcore.xring_s1n)=1.4000" in extracted
    assert "analog/ring.sp" not in extracted and "analog/ring_core.sp" not in extracted
    assert "analog/dco.sp" in extracted


# WAVEFORMS

def write_run(path, f, amplitude, vref=1.4, vdd=1.8, cycles=12, points=60):
    t = np.arange(cycles * points) / (f * points)
    outp = vdd - amplitude / 2 + amplitude / 2 * np.sin(2 * np.pi * f * t)
    outn = vdd - amplitude / 2 - amplitude / 2 * np.sin(2 * np.pi * f * t)
    columns = []
    for v in (outp, outn, np.full_like(t, vref), np.full_like(t, vdd)):
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns))


def test_measure_run_reads_frequency_swing_and_set_value(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 625e6, 0.4)
    f, swing, set_value = osc.measure_run(path)
    assert f == pytest.approx(625.0, rel=1e-3)
    assert swing == pytest.approx(0.4, rel=2e-3)
    assert set_value == pytest.approx(0.4)


def test_measure_run_fails_on_a_still_ring(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 625e6, 0.0)
    with pytest.raises(MeasureError):
        osc.measure_run(path)


def test_measure_run_fails_on_garbled_files(tmp_path):
    missing = tmp_path / "missing.txt"
    with pytest.raises(MeasureError):
        osc.measure_run(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8 0 1.4\n1e-9 nan 1e-9 1.4\n")
    with pytest.raises(MeasureError):
        osc.measure_run(garbled)
