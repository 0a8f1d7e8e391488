import numpy as np
import pytest

import divider
from measure import MeasureError, load_wrdata

NS = 1e-9
PS = 1e-12
CK = 1.25 * NS
DELAY = 230 * PS
VDD = 1.8


# SYNTHETIC EDGES

def ck_edges(count, period=CK, start=0.1 * NS):
    return start + period * np.arange(count)


def div_edges(ck, launches, delay=DELAY):
    return ck[np.asarray(launches)] + delay


def launches_for(periods, first=5):
    return np.concatenate([[first], first + np.cumsum(periods)])


def trapezoid(edge_times, t_end, start_high=False, slew=40 * PS, step=5 * PS):
    """Waveform crossing VDD/2 exactly at each toggle time."""
    t = np.arange(0.0, t_end, step)
    level = np.full_like(t, VDD if start_high else 0.0)
    state = start_high
    for toggle in edge_times:
        ramp = np.clip((t - toggle) / slew + 0.5, 0, 1)
        level = np.where(t >= toggle - slew / 2, VDD * (1 - ramp) if state else VDD * ramp, level)
        state = not state
    return t, level


# CLOCK PERIOD

def test_clock_period_is_median_spacing():
    assert divider.clock_period(ck_edges(40)) == pytest.approx(CK, rel=1e-12)


def test_missing_ck_edge_fails():
    ck = np.delete(ck_edges(40), 17)
    with pytest.raises(MeasureError):
        divider.clock_period(ck)


def test_extra_ck_edge_fails():
    ck = np.sort(np.append(ck_edges(40), 10.3 * CK))
    with pytest.raises(MeasureError):
        divider.clock_period(ck)


# PERIOD COUNTS

@pytest.mark.parametrize("periods", [[8, 16, 9], [16, 8, 15], [12, 12, 12, 13]])
def test_counts_match_known_periods(periods):
    ck = ck_edges(120)
    div = div_edges(ck, launches_for(periods))
    assert divider.count_periods(ck, div).tolist() == periods


def test_count_is_not_halved_or_doubled_by_delay_near_a_period():
    ck = ck_edges(120)
    div = div_edges(ck, launches_for([8, 16]), delay=0.9 * CK)
    assert divider.count_periods(ck, div).tolist() == [8, 16]


def test_missing_div_edge_shows_as_a_wrong_count():
    ck = ck_edges(120)
    div = np.delete(div_edges(ck, launches_for([8, 8, 8])), 1)
    counts = divider.count_periods(ck, div)
    assert counts.tolist() == [16, 8]
    assert divider.count_errors(counts, [{8}, {8}]) == 1


def test_garbled_div_edges_fail():
    ck = ck_edges(120)
    div = div_edges(ck, launches_for([8, 9]))
    with pytest.raises(MeasureError):
        divider.count_periods(ck, div[::-1])
    with pytest.raises(MeasureError):
        divider.count_periods(ck, np.array([div[0], np.nan, div[2]]))
    with pytest.raises(MeasureError):
        divider.count_periods(ck, div[:1])


def test_div_edge_outside_ck_record_fails():
    ck = ck_edges(30)
    with pytest.raises(MeasureError):
        divider.count_periods(ck, np.array([ck[2] + DELAY, ck[-1] + 3 * CK]))


# DELAY

def test_launch_delay_is_from_the_preceding_ck_edge():
    ck = ck_edges(60)
    div = div_edges(ck, launches_for([8, 16]), delay=DELAY)
    assert divider.launch_delays(ck, div) == pytest.approx([DELAY] * 3, abs=1e-15)


def test_delay_differences_by_code_keep_their_sign():
    ck = ck_edges(60)
    div = div_edges(ck, launches_for([8, 16]))
    div[1] += 3 * PS
    delays = divider.launch_delays(ck, div)
    assert delays[1] - delays[2] == pytest.approx(3 * PS, abs=1e-16)
    assert delays[2] - delays[1] == pytest.approx(-3 * PS, abs=1e-16)


# EXPECTED COUNTS

def test_change_mid_count_takes_effect_at_the_next_load():
    ck = ck_edges(200)
    launches = launches_for([10, 10, 14, 14])
    div = div_edges(ck, launches)
    change = ck[launches[1] + 5] + 0.5 * CK
    schedule = [(0.0, 10), (change, 14)]
    allowed = divider.expected_counts(div, divider.launch_delays(ck, div), CK, schedule)
    assert allowed == [{10}, {10}, {14}, {14}]


def test_change_before_the_load_edge_is_taken_at_once():
    ck = ck_edges(200)
    launches = launches_for([10, 14, 14])
    div = div_edges(ck, launches)
    change = ck[launches[0] + 1] + 0.5 * CK
    allowed = divider.expected_counts(div, divider.launch_delays(ck, div), CK, [(0.0, 10), (change, 14)])
    assert allowed == [{14}, {14}, {14}]
    allowed = divider.expected_counts(div, divider.launch_delays(ck, div), CK, [(0.0, 14), (change, 10)])
    assert allowed == [{10}, {10}, {10}]


def test_change_on_the_load_edge_allows_either_code():
    ck = ck_edges(200)
    launches = launches_for([9, 9])
    div = div_edges(ck, launches)
    change = ck[launches[0] + divider.LOAD_DELAY_CK]
    allowed = divider.expected_counts(div, divider.launch_delays(ck, div), CK, [(0.0, 9), (change, 12)])
    assert allowed[0] == {9, 12}


def test_code_before_the_schedule_fails():
    with pytest.raises(MeasureError):
        divider.code_at([(1 * NS, 8)], 0.5 * NS)


# ALIGN

@pytest.mark.parametrize("code", [8, 16])
def test_align_latency_counts_from_first_edge_after_release(code):
    ck = ck_edges(80)
    release = ck[10] + 0.4 * CK
    div = div_edges(ck, [3, 11 + code, 11 + 2 * code])
    assert divider.align_latency(ck, release, div) == code


def test_align_latency_without_a_later_div_edge_fails():
    ck = ck_edges(40)
    with pytest.raises(MeasureError):
        divider.align_latency(ck, ck[30], div_edges(ck, [3, 11]))


# PULSES

def test_pulse_counts_pick_each_shortest():
    ck = ck_edges(100)
    rises = div_edges(ck, [5, 17, 25])
    falls = div_edges(ck, [9, 19, 30])
    assert divider.pulse_counts(ck, rises, falls) == (2, 6)
    rises = div_edges(ck, [5, 15, 25])
    falls = div_edges(ck, [8, 20, 30])
    assert divider.pulse_counts(ck, rises, falls) == (3, 5)


def test_runt_pulse_is_found():
    t, v = trapezoid([2 * NS, 6 * NS, 10 * NS, 14 * NS], 18 * NS)
    assert divider.runt_count(t, v, VDD) == 0
    runt = (t > 7 * NS) & (t < 7.2 * NS)
    assert divider.runt_count(t, np.where(runt, 0.45 * VDD, v), VDD) == 1
    dip = (t > 4 * NS) & (t < 4.1 * NS)
    assert divider.runt_count(t, np.where(dip, 0.6 * VDD, v), VDD) == 1
    short = (t > 8 * NS) & (t < 8.05 * NS)
    assert divider.runt_count(t, np.where(short, 0.7 * VDD, v), VDD) == 1


def test_record_ending_on_an_edge_is_not_a_runt():
    t, v = trapezoid([2 * NS, 6 * NS, 10 * NS, 14 * NS], 14.01 * NS)
    assert divider.runt_count(t, v, VDD) == 0


# WAVEFORM FILES

def write_run(path, ck_toggles, div_toggles, t_end):
    t, ck = trapezoid(ck_toggles, t_end)
    _, div = trapezoid(div_toggles, t_end)
    align = np.where(t < 3 * NS, VDD, 0.0)
    idd = np.full_like(t, -1e-4)
    rows = np.column_stack([t, ck, t, div, t, align, t, idd])
    np.savetxt(path, rows)


def test_counts_from_a_waveform_file(tmp_path):
    ck_rise = ck_edges(90)
    ck_toggles = np.sort(np.concatenate([ck_rise, ck_rise + CK / 2]))
    launches = launches_for([8, 16, 11])
    rises = div_edges(ck_rise, launches)
    div_toggles = np.sort(np.concatenate([rises, rises + np.array([3, 5, 2, 4]) * CK]))
    path = tmp_path / "run.txt"
    write_run(path, ck_toggles, div_toggles, ck_rise[-1] + CK)
    ck, div, falls, align = divider.edges(load_wrdata(path, divider.WAVES), VDD)
    assert divider.count_periods(ck, div).tolist() == [8, 16, 11]
    assert len(falls) == 4 and len(align) == 1


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0 0 0 0 0 0 0\n1e-9 0.1 1e-9 oops 1e-9 0 1e-9 0\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, divider.WAVES)


def test_flat_waveform_fails(tmp_path):
    path = tmp_path / "run.txt"
    t = np.linspace(0, 10 * NS, 200)
    np.savetxt(path, np.column_stack([t, 0 * t, t, 0 * t, t, 0 * t, t, 0 * t]))
    with pytest.raises(MeasureError):
        divider.edges(load_wrdata(path, divider.WAVES), VDD)


# LOAD WINDOW

def test_load_window_edges_are_picked_in_both_orders():
    trials = [(-200 * PS, 14), (-100 * PS, 14), (-50 * PS, 14), (0.0, 15), (50 * PS, 13), (100 * PS, 13)]
    assert divider.load_outcomes(trials, 13, 14) == (-50 * PS, 50 * PS, 1)
    assert divider.load_outcomes(trials[::-1], 13, 14) == (-50 * PS, 50 * PS, 1)


def test_load_window_with_a_late_new_code_counts_it_wrong():
    trials = [(-100 * PS, 14), (0.0, 13), (100 * PS, 14), (200 * PS, 13)]
    assert divider.load_outcomes(trials, 13, 14) == (-100 * PS, 0.0, 1)


def test_load_window_not_spanning_the_edge_fails():
    with pytest.raises(MeasureError):
        divider.load_outcomes([(-100 * PS, 14), (0.0, 14)], 13, 14)


# DECK

def test_deck_includes_the_level_after_the_leaf_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = divider.deck("* divider", 0.8e9, [(0.0, 16)], [(0, 1e-9)], 10e-9, "x.txt", tmp_path / "kit.spice")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [str(tmp_path / "h.spice"), str(tmp_path / "cells.spice"), str(tmp_path / "kit.spice"),
                        str(divider.LEVEL)]
    assert "xdut ck n4 n3 n2 n1 n0 align div vddd vss divider" in text


def test_level_repeats_the_flop_leaf():
    level = divider.LEVEL.read_text()
    flops = [line.split()[0] for line in level.splitlines() if line.rstrip().endswith(" tspc_flop")]
    assert flops == ["xc0", "xc1", "xc2", "xc3", "xtc", "xs1", "xs2"]
    leaf = (divider.LEVEL.parent / "tspc_flop.sp").read_text()
    assert leaf.splitlines()[0] == ".subckt tspc_flop d ck q vdd vss"
    assert " m=" not in level + leaf
