import io

import numpy as np
import pytest

import buffer
from measure import MeasureError, load_wrdata

NS = 1e-9
PS = 1e-12
VDD = 1.8


# SYNTHETIC CLOCKS

def clock(edges, t_end, edge=50 * PS, seed=3):
    """Trapezoid clock that starts low and toggles at the given 50% crossing times."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(5 * PS, 25 * PS, size=int(t_end / (5 * PS)) + 10))
    t = np.concatenate([[0.0], t[t < t_end], [t_end]])
    corners = []
    for time in edges:
        corners += [time - edge / 2, time + edge / 2]
    t = np.unique(np.concatenate([t, corners]))
    v = np.zeros_like(t)
    for number, time in enumerate(edges):
        ramp = np.clip((t - (time - edge / 2)) / edge, 0, 1)
        v += VDD * ramp if number % 2 == 0 else -VDD * ramp
    return t, v


def square(period, duty, cycles, start=1 * NS):
    edges = []
    for k in range(cycles):
        edges += [start + k * period, start + (k + duty) * period]
    return edges


# DUTY

def test_duty_of_known_clock():
    t, v = clock(square(1.25 * NS, 0.42, 30), 40 * NS)
    duty = buffer.duty_in_window(t, v, VDD / 2, 5 * NS, 35 * NS, 20)
    assert np.allclose(duty, 0.42, atol=2e-3)
    t, v = clock(square(2.5 * NS, 0.58, 16), 42 * NS)
    duty = buffer.duty_in_window(t, v, VDD / 2, 3 * NS, 40 * NS, 12)
    assert np.allclose(duty, 0.58, atol=2e-3)


def test_duty_window_needs_enough_cycles():
    t, v = clock(square(1.25 * NS, 0.5, 30), 40 * NS)
    with pytest.raises(MeasureError):
        buffer.duty_in_window(t, v, VDD / 2, 5 * NS, 10 * NS, 8)


def test_window_outside_data_fails():
    t, v = clock(square(1.25 * NS, 0.5, 10), 15 * NS)
    with pytest.raises(MeasureError):
        buffer.window(t, v, 10 * NS, 20 * NS)


def test_window_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    wt, wv = buffer.window(t, v, 0.5, 1.5)
    assert wt[0] == 0.5 and wt[-1] == 1.5
    assert wv[0] == pytest.approx(0.5) and wv[-1] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [([0.46, 0.47], [0.52, 0.53]), ([0.52, 0.53], [0.46, 0.47])])
def test_duty_extremes_in_both_orders(first, second):
    low, high = buffer.duty_extremes(np.array(first), np.array(second))
    assert low == pytest.approx(46.0)
    assert high == pytest.approx(53.0)


def test_duty_extremes_rejects_empty_or_impossible():
    with pytest.raises(MeasureError):
        buffer.duty_extremes(np.array([0.5]), np.array([]))
    with pytest.raises(MeasureError):
        buffer.duty_extremes(np.array([0.5, 1.2]))


def test_duty_of_nan_waveform_fails():
    t, v = clock(square(1.25 * NS, 0.5, 30), 40 * NS)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError):
        buffer.duty_in_window(t, v, VDD / 2, 5 * NS, 35 * NS, 20)


# PULSES

@pytest.mark.parametrize("where", [6 * NS, 14 * NS])
def test_short_high_pulse_is_found(where):
    # A 0.2 ns glitch inside the first low phase after where
    base = square(1.25 * NS, 0.5, 16)
    low_start = [e for e in base[1::2] if e > where][0]
    glitch = [low_start + 0.2 * NS, low_start + 0.4 * NS]
    t, v = clock(sorted(base + glitch), 25 * NS)
    assert buffer.shortest_pulse(t, v, VDD / 2, 2 * NS, 22 * NS) == pytest.approx(0.2 * NS, abs=2 * PS)


def test_short_low_pulse_is_found():
    base = square(2.5 * NS, 0.5, 8)
    # A 0.3 ns drop inside the fourth high phase
    rise = base[6]
    t, v = clock(sorted(base + [rise + 0.5 * NS, rise + 0.8 * NS]), 25 * NS)
    assert buffer.shortest_pulse(t, v, VDD / 2, 2 * NS, 22 * NS) == pytest.approx(0.3 * NS, abs=2 * PS)


def test_clean_clock_shortest_pulse_is_its_shorter_phase():
    t, v = clock(square(1.25 * NS, 0.44, 20), 30 * NS)
    assert buffer.shortest_pulse(t, v, VDD / 2, 2 * NS, 25 * NS) == pytest.approx(0.55 * NS, abs=2 * PS)


def test_rising_edges_after_counts_only_later_edges():
    t, v = clock(square(2.5 * NS, 0.5, 10), 30 * NS)
    assert buffer.rising_edges_after(t, v, VDD / 2, 10.5 * NS) == 6


# GATE START

def test_cycle_mean_of_offset_sine():
    t = np.linspace(0, 10 * NS, 4001)
    v = 1.6 + 0.2 * np.sin(2 * np.pi * t / (1.25 * NS))
    edges = np.arange(1, 7) * 1.25 * NS
    assert buffer.cycle_mean(t, v, edges) == pytest.approx(1.6, abs=1e-4)
    with pytest.raises(MeasureError):
        buffer.cycle_mean(t, v, edges[:1])


@pytest.mark.parametrize("shift, offset", [(-0.04, -0.06), (0.03, 0.05)])
def test_gate_start_lands_on_the_settled_bias(shift, offset):
    # First stage with a gain of 8 about 0.893 V and a large-signal offset
    t = np.linspace(0, 20 * NS, 8001)
    on = t > 0.2 * NS
    wave = np.sin(2 * np.pi * t / (1.25 * NS)) * on
    settled = 0.893 + offset / 9
    mean = settled + 0.012 * np.exp(-t / (25 * NS))
    gate = mean + 0.15 * wave
    first = 0.893 - 8 * (mean - 0.893) + offset - 0.6 * wave
    gate[0] = first[0] = 0.893
    ring = 1.64 + shift * on + 0.2 * wave
    edges = np.arange(2, 15) * 1.25 * NS
    assert buffer.gate_start(t, ring, gate, first, edges) == pytest.approx(settled - shift, abs=3e-4)
    with pytest.raises(MeasureError):
        buffer.gate_start(t, ring, gate, first, edges[:3])


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 2, 0), (2, 0, 1)])
def test_gate_for_interpolates_in_frequency_whatever_the_order(order):
    starts = [(500e6, [0.80, 0.90]), (700e6, [0.84, 0.86]), (1100e6, [0.92, 0.78])]
    starts = [starts[number] for number in order]
    assert buffer.gate_for(starts, 600e6) == pytest.approx([0.82, 0.88])
    assert buffer.gate_for(starts, 900e6) == pytest.approx([0.88, 0.82])
    assert buffer.gate_for(starts, 400e6) == pytest.approx([0.80, 0.90])


def test_gate_for_rejects_missing_or_garbled_starts():
    with pytest.raises(MeasureError):
        buffer.gate_for([], 400e6)
    with pytest.raises(MeasureError):
        buffer.gate_for([(500e6, [0.8, float("nan")]), (700e6, [0.84, 0.86])], 600e6)
    with pytest.raises(MeasureError):
        buffer.gate_for([(500e6, [0.8]), (700e6, [0.84, 0.86])], 600e6)
    with pytest.raises(MeasureError):
        buffer.gate_for([(500e6, [0.8, 0.9]), (500e6, [0.84, 0.86])], 600e6)


# CODE SEARCH

def line_dco(band, fine):
    return 280e6 + 0.3e6 * (band * buffer.FINE_PER_BAND + fine)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("target", [400e6, 800e6])
def test_pick_codes_lands_on_target(order, target):
    points = [(2, 128, line_dco(2, 128)), (12, 128, line_dco(12, 128))]
    if order:
        points.reverse()
    band, fine = buffer.pick_codes(points, target)
    assert abs(line_dco(band, fine) - target) <= 0.3e6
    assert 32 <= fine <= 32 + buffer.FINE_PER_BAND + 1


def test_pick_codes_rejects_falling_frequency():
    with pytest.raises(MeasureError):
        buffer.pick_codes([(2, 128, 900e6), (12, 128, 500e6)], 600e6)
    with pytest.raises(MeasureError):
        buffer.pick_codes([(2, 128, 900e6)], 600e6)


def test_pick_codes_gives_end_codes_when_out_of_reach():
    points = [(2, 128, line_dco(2, 128)), (12, 128, line_dco(12, 128))]
    assert buffer.pick_codes(points, 5e9) == (15, 255)
    assert buffer.pick_codes(points, 1e6) == (0, 0)


def curved_dco(band, fine):
    code = band * buffer.FINE_PER_BAND + fine
    return 430e6 + 0.35e6 * code - 35.0 * code ** 2


def test_pick_codes_follows_a_curved_plan_between_points():
    points = [(b, f, curved_dco(b, f)) for b, f in buffer.SEARCH_CODES]
    band, fine = buffer.pick_codes(points, 800e6)
    assert abs(curved_dco(band, fine) / 800e6 - 1) < 0.02
    # One straight line through the end points would miss by more
    ends = [points[0], points[-1]]
    band, fine = buffer.pick_codes(ends, 800e6)
    assert abs(curved_dco(band, fine) / 800e6 - 1) > 0.02


# INPUT FILES

def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "hop.txt"
    path.write_text("1e-9 0.0 1e-9 0.1\n2e-9 0.5 garbage 0.2\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["tile_clk", "ck_tile"])
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "missing.txt", ["tile_clk"])


# DECKS

@pytest.fixture
def env(tmp_path):
    """A corner's paths, with a netlist that holds the extracted ring core."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_core outp outn ntail vref nbias vdd vss\n.ends\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": "/pdk"}


def test_code_points_follow_the_code_steps():
    points = buffer.code_points([(0, 5, 0xA3), (96.0, 10, 0x0F)], VDD)
    assert points["b3"] == ["0", "0.0", "96.0n", "0.0", "96.1n", "1.8"]
    assert points["b2"] == ["0", "1.8", "96.0n", "1.8", "96.1n", "0.0"]
    assert points["f7"] == ["0", "1.8", "96.0n", "1.8", "96.1n", "0.0"]
    assert points["f0"] == ["0", "1.8", "96.0n", "1.8", "96.1n", "1.8"]
    assert points["f4"] == ["0", "0.0", "96.0n", "0.0", "96.1n", "0.0"]


def test_reference_points_stop_high_after_the_last_rise():
    points = buffer.reference_points(VDD, 50.0)
    times = [float(text.rstrip("n")) for text in points[0::2]]
    levels = [float(text) for text in points[1::2]]
    assert times == sorted(times)
    rises = [times[k] for k in range(1, len(levels)) if levels[k] > levels[k - 1]]
    assert rises == pytest.approx([5.1, 25.1, 45.1, 65.1])
    assert levels[-1] == VDD


def test_step_points_hold_each_level_until_its_change():
    assert buffer.step_points([(0, 1), (70.5, 0), (133.0, 1)], VDD) == [
        "0", "1.8", "70.5n", "1.8", "70.6n", "0.0", "133.0n", "0.0", "133.1n", "1.8"]


def test_start_pulse_clears_the_reference_side_before_the_reference_moves():
    sources = buffer.tile_inputs(VDD, [(0, 1, 192)], [(0, 1)], buffer.STARTUP, 62.0)
    assert sources["vlost"][:2] == ["0", "1.8"]
    assert sources["vlost"][-1] == "0.0"
    released = float(sources["vlost"][-2].rstrip("n"))
    first_move = float(sources["vref"][2].rstrip("n"))
    assert released < first_move


def falls_after(time, ref_stop):
    points = buffer.reference_points(VDD, ref_stop)
    times = [float(text.rstrip("n")) for text in points[0::2]]
    levels = [float(text) for text in points[1::2]]
    return [times[k] for k in range(1, len(levels)) if levels[k] < levels[k - 1] and times[k] > time]


def test_hop_events_follow_the_handovers():
    # A handover completes on the second falling reference edge after the select change
    to_ref = falls_after(buffer.TO_REF, buffer.REF_STOP)[1]
    assert buffer.TO_REF < to_ref < buffer.BAND_CHANGE < buffer.TO_DCO
    assert falls_after(buffer.TO_DCO, buffer.REF_STOP)[1] < buffer.TO_REF_AGAIN
    assert falls_after(buffer.TO_REF_AGAIN, buffer.REF_STOP)[1] < buffer.REF_STOP < buffer.REF_LOST < buffer.STOP


def test_duty_windows_hold_their_cycles():
    low, high = (1e3 / target for target in reversed(buffer.TARGETS_MHZ))
    slow = 1 + buffer.FREQUENCY_TOLERANCE
    assert (buffer.DUTY_STOP - buffer.SETTLE) / (low * slow) >= buffer.CYCLES_LOW + 1
    assert (buffer.HIGH_STOP - buffer.HIGH_START) / (high * slow) >= buffer.CYCLES_HIGH + 1
    assert buffer.SETTLE > buffer.LOST_RELEASE
    assert buffer.HIGH_START > buffer.LOST_RELEASE
    assert buffer.HIGH_STOP < buffer.TO_REF


def tile_runs():
    duty = buffer.tile_inputs(VDD, [(0, 1, 192)], [(0, 1)], [(0, 0)], 102.0)
    hop = buffer.tile_inputs(VDD, [(0, 7, 186), (96.0, 1, 192)], [(0, 1), (70.5, 0)], [(0, 0), (220.0, 1)], 205.0)
    return [buffer.Run("duty.txt", 82.5, [0.91138, 0.91115], duty),
            buffer.Run("hop.txt", 250.0, [0.89777, 0.89785], hop)]


def test_tile_deck_runs_every_run_on_one_netlist(env):
    runs = tile_runs()
    lines = buffer.tile_deck(env, VDD, runs).splitlines()
    assert "vb2 b2_s 0 pwl(0 0.0)" in lines
    assert ".param gate_start_p=0.91138 gate_start_n=0.91115" in lines
    assert ".ic v(xbufp.gate)={gate_start_p} v(xbufn.gate)={gate_start_n}" in lines
    assert ".save v(tile_clk) i(vbuffer) i(vswitch)" in lines

    control = lines[lines.index(".control"):]
    assert [line for line in control if line.startswith("tran")] == ["tran 25p 82.5n", "tran 25p 250.0n"]
    assert [line for line in control if line.startswith("wrdata")] == [
        "wrdata duty.txt v(tile_clk) i(vbuffer) i(vswitch)", "wrdata hop.txt v(tile_clk) i(vbuffer) i(vswitch)"]
    first, reset, second = (control.index(line) for line in ("tran 25p 82.5n", "reset", "tran 25p 250.0n"))
    assert first < reset < second
    assert control[reset - 2:reset] == ["alterparam gate_start_p=0.89777", "alterparam gate_start_n=0.89785"]
    alters = control[reset + 1:second]
    assert len(alters) == len(runs[1].sources)
    assert "alter @vb3[pwl] = [ 0 0.0 96.0n 0.0 96.1n 0.0 ]" in alters
    assert "alter @vsel[pwl] = [ 0 1.8 70.5n 1.8 70.6n 0.0 ]" in alters


def test_tile_deck_rejects_an_incomplete_run(env):
    runs = tile_runs()
    with pytest.raises(MeasureError):
        buffer.tile_deck(env, VDD, [])
    sources = dict(runs[1].sources)
    del sources["vlost"]
    with pytest.raises(MeasureError):
        buffer.tile_deck(env, VDD, [runs[0], runs[1]._replace(sources=sources)])
    with pytest.raises(MeasureError):
        buffer.tile_deck(env, VDD, [runs[0], runs[1]._replace(gates=[0.9, float("nan")])])
    with pytest.raises(MeasureError):
        buffer.tile_deck(env, VDD, [runs[0]._replace(stop=0)])


def test_search_deck_starts_on_its_code_and_saves_what_the_search_reads(env):
    lines = buffer.search_deck(env, VDD, (2, 128)).splitlines()
    assert ".save v(ck_main) v(outp) v(outn) v(xbufp.gate) v(xbufn.gate) v(xbufp.first) v(xbufn.first)" in lines
    assert "vb1 b1_s 0 dc 1.8" in lines and "vb2 b2_s 0 dc 0.0" in lines
    assert "vf7 f7_s 0 dc 1.8" in lines and "vf6 f6_s 0 dc 0.0" in lines
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control == ["set num_threads=1"]


def test_search_steps_alter_every_code_bit_after_the_first():
    first = buffer.search_step("search", 0, (2, 128), VDD)
    assert first[0] == "tran 25p 18.5n"
    assert first[1] == "wrdata search_0.txt " + " ".join(buffer.SEARCH_VECTORS)
    assert first[-1] == "echo " + buffer.STEP_DONE
    later = buffer.search_step("search", 2, (12, 128), VDD)
    alters = [line for line in later if line.startswith("alter")]
    assert len(alters) == 12
    assert "alter vb3 dc = 1.8" in alters and "alter vb0 dc = 0.0" in alters
    assert "alter vf7 dc = 1.8" in alters and "alter vf6 dc = 0.0" in alters
    assert later[len(alters):] == ["tran 25p 18.5n", "wrdata search_2.txt " + " ".join(buffer.SEARCH_VECTORS),
                                   "echo " + buffer.STEP_DONE]


class PipedSpice:
    """Stands in for ngspice in pipe mode, answering each step with the given output."""

    def __init__(self, output):
        self.stdin = io.StringIO()
        self.stdout = io.StringIO(output)


def test_step_waits_for_the_bare_marker(tmp_path):
    output = ("ngspice 3 -> echo search step done\nNo. of Data Rows : 771\nsearch step done\n"
              "later step\n")
    process = PipedSpice(output)
    log = io.StringIO()
    buffer.step(process, log, ["tran 25p 18.5n", "echo search step done"])
    assert process.stdin.getvalue() == "tran 25p 18.5n\necho search step done\n"
    assert log.getvalue().endswith("search step done\n") and "later step" not in log.getvalue()


@pytest.mark.parametrize("output", ["Error: timestep too small\nsearch step done\n",
                                    "simulation interrupted\nsearch step done\n",
                                    "ngspice 3 -> echo search step done\n"])
def test_step_fails_on_an_error_or_an_early_end(output):
    with pytest.raises(MeasureError):
        buffer.step(PipedSpice(output), io.StringIO(), ["echo search step done"])


# SEARCH PLAN

def geometric_dco(scale):
    """Frequency that rises by 1.6 over every four bands, scaled for a corner."""
    def dco(band, fine):
        return scale * 300e6 * np.exp(buffer.code_position(band, fine) / 1610)
    return dco


def searched(dco, slowest=0.0):
    points, tried = [], []
    code = buffer.next_search_code(points, tried)
    while code is not None:
        tried.append(code)
        if dco(*code) > slowest:
            points.append((*code, dco(*code)))
        code = buffer.next_search_code(points, tried)
        assert len(tried) <= 6
    return tried, points


def table(frequencies):
    return lambda band, fine: frequencies[(band, fine)]


@pytest.mark.parametrize("frequencies, codes", [
    ({(0, 32): 281e6, (2, 128): 528e6, (6, 128): 845e6, (12, 128): 1300e6}, [(2, 128), (6, 128), (0, 32)]),
    ({(0, 32): 215e6, (2, 128): 398e6, (6, 128): 647e6, (12, 128): 939e6}, [(2, 128), (6, 128), (12, 128)]),
    ({(0, 32): 382e6, (2, 128): 698e6, (6, 128): 1106e6, (12, 128): 1600e6}, [(2, 128), (6, 128), (0, 32)]),
    ({(0, 32): 215e6, (2, 128): 409e6, (6, 128): 657e6, (12, 128): 948e6},
     [(2, 128), (6, 128), (0, 32), (12, 128)]),
])
def test_search_takes_the_plan_codes_that_bracket_both_targets(frequencies, codes):
    tried, points = searched(table(frequencies))
    assert tried == codes
    hertz = [point[2] for point in points]
    assert min(hertz) * (1 - buffer.SEARCH_REACH) <= 400e6 and max(hertz) * (1 + buffer.SEARCH_REACH) >= 800e6


@pytest.mark.parametrize("lowest, highest, codes", [
    (406e6, 790e6, 2),
    (409e6, 790e6, 3),
    (406e6, 780e6, 3),
])
def test_search_stops_within_the_reach(lowest, highest, codes):
    frequencies = {(0, 32): 200e6, (2, 128): lowest, (6, 128): highest, (12, 128): 1200e6}
    tried, _ = searched(table(frequencies))
    assert len(tried) == codes


def test_search_goes_no_lower_than_a_code_too_slow_to_measure():
    frequencies = {(0, 32): 150e6, (2, 128): 420e6, (6, 128): 900e6, (12, 128): 1300e6}
    tried, points = searched(table(frequencies), slowest=200e6)
    assert tried == [(2, 128), (6, 128), (0, 32)]
    assert buffer.next_search_code(points, tried) is None


def test_search_places_one_code_past_a_slow_plan():
    dco = geometric_dco(0.55)
    tried, points = searched(dco)
    assert tried[:3] == [(2, 128), (6, 128), (12, 128)]
    assert len(tried) == 4
    assert dco(*tried[3]) > 800e6 * (1 + buffer.PLACED_MARGIN / 2)
    assert buffer.code_position(*tried[3]) > buffer.code_position(12, 128)


def test_search_places_one_code_below_a_fast_plan():
    tried, _ = searched(geometric_dco(1.4))
    assert tried == [(2, 128), (6, 128), (0, 32), (0, 0)]


def test_search_places_no_second_code_past_the_plan():
    dco = geometric_dco(0.2)
    tried, points = searched(dco)
    assert tried == [(2, 128), (6, 128), (12, 128), (15, 255)]
    assert max(point[2] for point in points) < 800e6
    assert buffer.next_search_code(points, tried) is None


@pytest.mark.parametrize("target", [400e6, 800e6, 1.1e9])
def test_placed_code_lands_on_a_geometric_dco(target):
    dco = geometric_dco(1.0)
    pair = [(6, 128, dco(6, 128)), (12, 128, dco(12, 128))]
    band, fine = buffer.placed_code(pair, target)
    assert abs(dco(band, fine) / target - 1) < 1e-3
    assert buffer.placed_code(pair[::-1], target) == (band, fine)


def test_placed_code_rejects_unusable_points():
    with pytest.raises(MeasureError):
        buffer.placed_code([(2, 128, 600e6), (6, 128, 500e6)], 800e6)
    with pytest.raises(MeasureError):
        buffer.placed_code([(2, 128, 600e6), (2, 128, 600e6)], 800e6)
    with pytest.raises(MeasureError):
        buffer.placed_code([(2, 128, float("nan")), (6, 128, 700e6)], 800e6)
    with pytest.raises(MeasureError):
        buffer.placed_code([(2, 128, 600e6), (6, 128, 700e6)], -1.0)
    with pytest.raises(ValueError):
        buffer.placed_code([(2, 128, 600e6)], 800e6)


def test_search_rejects_garbled_points():
    tried = [(2, 128), (6, 128)]
    with pytest.raises(MeasureError):
        buffer.next_search_code([(2, 128, float("nan")), (6, 128, 700e6)], tried)
    with pytest.raises(MeasureError):
        buffer.next_search_code([(2, 128, 500e6), (6, 128, -1.0)], tried)
    with pytest.raises(MeasureError):
        buffer.next_search_code([(2, 128, 700e6), (6, 128, 500e6)], tried)
    with pytest.raises(MeasureError):
        buffer.next_search_code([(2, 128, 500e6), (12, 128, 900e6)], tried)
    with pytest.raises(MeasureError):
        buffer.next_search_code([(2, 128, 500e6), (2, 128, 500e6)], tried)
    with pytest.raises(MeasureError):
        buffer.next_search_code([(2, 128, 500e6)], tried + [(2, 128)])
    with pytest.raises(MeasureError):
        buffer.next_search_code([(2, 128), (6, 128, 700e6)], tried)
