from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
FS = 1e-15


# SYNTHETIC WAVEFORMS

def time_grid(t_end, seed=1, corners=()):
    # Non-uniform steps as ngspice takes them, with the ramp corners added as breakpoints
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2 * PS, 40 * PS, size=int(t_end / (2 * PS)) + 2)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < t_end]
    return np.unique(np.concatenate([t, [t_end], corners]))


def clock(toggles, t_end, start_high=False, low=0.0, high=1.8, slew=50 * PS, seed=1):
    """Trapezoid crossing the mid level exactly at each toggle time."""
    times, values = [0.0], [high if start_high else low]
    state = start_high
    for toggle in toggles:
        times += [toggle - slew / 2, toggle + slew / 2]
        values += [values[-1], low if state else high]
        state = not state
    times.append(t_end)
    values.append(values[-1])
    t = time_grid(t_end, seed, times)
    return t, np.interp(t, times, values)


def regular_toggles(period, duty, cycles, first_rise):
    toggles = []
    for k in range(cycles):
        rise = first_rise + k * period
        toggles += [rise, rise + duty * period]
    return toggles


MID = 0.9


# CROSSINGS

def test_crossings_rise_and_fall_times():
    toggles = regular_toggles(2.5 * NS, 0.4, 4, 0.3 * NS)
    t, v = clock(toggles, 11 * NS)
    rises = measure.crossings(t, v, MID, "rise")
    falls = measure.crossings(t, v, MID, "fall")
    np.testing.assert_allclose(rises, toggles[0::2], rtol=0, atol=FS)
    np.testing.assert_allclose(falls, toggles[1::2], rtol=0, atol=FS)


def test_crossings_default_edge_is_rise():
    t, v = clock([1 * NS, 2 * NS], 3 * NS)
    np.testing.assert_allclose(measure.crossings(t, v, MID), [1 * NS], rtol=0, atol=FS)


def test_crossings_interpolate_between_coarse_samples():
    # One sample either side of the level, so the answer comes from interpolation alone
    t = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 0.0, 1.0, 1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "rise"), [1.5 * NS], rtol=0, atol=FS)
    np.testing.assert_allclose(measure.crossings(t, 1 - v, 0.25, "fall"), [2.5 * NS], rtol=0, atol=FS)


def test_crossings_of_a_sine_on_uneven_steps():
    frequency = 700e6
    t = time_grid(10.3 * NS, seed=3)
    v = np.sin(2 * np.pi * frequency * t)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    np.testing.assert_allclose(rises, np.arange(1, 8) / frequency, rtol=0, atol=0.05 * PS)
    np.testing.assert_allclose(falls, (np.arange(7) + 0.5) / frequency, rtol=0, atol=0.05 * PS)


def test_crossings_touching_the_level_is_not_an_edge():
    t = np.arange(9) * NS
    v = np.array([0.0, 0.5, 1.0, 0.5, 1.0, 1.5, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0, "rise"), [4 * NS], rtol=0, atol=FS)
    np.testing.assert_allclose(measure.crossings(t, v, 1.0, "fall"), [7 * NS], rtol=0, atol=FS)
    high, low = measure.pulse_widths(t, v, 1.0)
    np.testing.assert_allclose(high, [3 * NS], rtol=0, atol=FS)
    assert low.size == 0
    assert measure.crossings(t, np.minimum(v, 1.0), 1.0, "rise").size == 0


def test_crossings_reject_bad_input():
    t, v = clock([1 * NS, 2 * NS], 3 * NS)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, MID, "up")
    with pytest.raises(MeasureError):
        measure.crossings(t, v[:-1], MID)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, bad, MID)
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], v, MID)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, float("nan"))


# PERIOD AND FREQUENCY

def test_periods_of_400_mhz_clock():
    t, v = clock(regular_toggles(2.5 * NS, 0.5, 5, 0.2 * NS), 13 * NS)
    np.testing.assert_allclose(measure.periods(t, v, MID), [2.5 * NS] * 4, rtol=0, atol=FS)


def test_periods_follow_a_period_change():
    rises = np.array([0.5, 1.75, 3.0, 4.0, 5.0]) * NS
    toggles = np.ravel(np.column_stack([rises, rises + 0.5 * NS]))
    t, v = clock(toggles, 6 * NS)
    np.testing.assert_allclose(measure.periods(t, v, MID), [1.25 * NS, 1.25 * NS, 1 * NS, 1 * NS],
                               rtol=0, atol=FS)


def test_periods_need_two_rising_edges():
    t, v = clock([1 * NS, 2 * NS], 3 * NS)
    with pytest.raises(MeasureError):
        measure.periods(t, v, MID)


@pytest.mark.parametrize("hz", [400e6, 800e6])
def test_frequency_of_tile_clock(hz):
    t, v = clock(regular_toggles(1 / hz, 0.5, 8, 0.3 * NS), 8.5 / hz + 0.3 * NS)
    assert measure.frequency(t, v, MID) == pytest.approx(hz, rel=1e-9)


def test_frequency_skip_drops_the_start():
    # Three fast cycles at 1 GHz, then 800 MHz
    rises = [0.2 * NS + k * NS for k in range(4)]
    rises += [rises[-1] + k * 1.25 * NS for k in range(1, 7)]
    toggles = np.ravel(np.column_stack([rises, np.array(rises) + 0.4 * NS]))
    t, v = clock(toggles, rises[-1] + 1 * NS)
    assert measure.frequency(t, v, MID, skip=3) == pytest.approx(800e6, rel=1e-9)
    assert measure.frequency(t, v, MID) == pytest.approx(9 / (rises[-1] - rises[0]), rel=1e-9)
    assert measure.frequency(t, v, MID) > 800e6 * 1.01


def test_frequency_fails_with_too_few_edges():
    t, v = clock(regular_toggles(2 * NS, 0.5, 3, 0.5 * NS), 7 * NS)
    assert measure.frequency(t, v, MID, skip=1) == pytest.approx(500e6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, MID, skip=2)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, MID, skip=-1)
    flat_t = np.linspace(0, 1 * NS, 50)
    with pytest.raises(MeasureError):
        measure.frequency(flat_t, np.zeros(50), MID)


# DUTY CYCLE AND PULSES

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_cycle_is_high_time_over_period(duty):
    t, v = clock(regular_toggles(1.25 * NS, duty, 6, 0.2 * NS), 8 * NS)
    np.testing.assert_allclose(measure.duty_cycles(t, v, MID), [duty] * 5, rtol=0, atol=1e-9)


def test_duty_cycle_skips_a_partial_first_cycle():
    # Starts high, so the first edge is a fall and the first cycle is incomplete
    toggles = [0.1 * NS] + regular_toggles(2 * NS, 0.3, 3, 1 * NS)
    t, v = clock(toggles, 8 * NS, start_high=True)
    np.testing.assert_allclose(measure.duty_cycles(t, v, MID), [0.3, 0.3], rtol=0, atol=1e-9)


@pytest.mark.parametrize("order", [[0.45, 0.5, 0.55], [0.55, 0.5, 0.45]])
def test_duty_cycle_extremes_in_either_order(order):
    period = 2 * NS
    toggles = []
    for k, duty in enumerate(order + [0.5]):
        rise = 0.2 * NS + k * period
        toggles += [rise, rise + duty * period]
    t, v = clock(toggles, 0.2 * NS + 4 * period)
    duties = measure.duty_cycles(t, v, MID)
    np.testing.assert_allclose(duties, order, rtol=0, atol=1e-9)
    assert duties.min() == pytest.approx(0.45, abs=1e-9)
    assert duties.max() == pytest.approx(0.55, abs=1e-9)


def test_duty_cycle_needs_a_complete_cycle():
    t, v = clock([1 * NS, 2 * NS], 3 * NS)
    with pytest.raises(MeasureError):
        measure.duty_cycles(t, v, MID)


def test_pulse_widths_high_and_low():
    t, v = clock(regular_toggles(2 * NS, 0.4, 3, 0.5 * NS), 6.8 * NS)
    high, low = measure.pulse_widths(t, v, MID)
    np.testing.assert_allclose(high, [0.8 * NS] * 3, rtol=0, atol=FS)
    np.testing.assert_allclose(low, [1.2 * NS] * 2, rtol=0, atol=FS)


def test_pulse_widths_ignore_partial_pulses():
    # High at the start and at the end, both cut off by the record
    t, v = clock([0.3 * NS, 1.0 * NS, 1.5 * NS], 2.6 * NS, start_high=True)
    high, low = measure.pulse_widths(t, v, MID)
    np.testing.assert_allclose(high, [0.5 * NS], rtol=0, atol=FS)
    np.testing.assert_allclose(low, [0.7 * NS], rtol=0, atol=FS)


def test_pulse_widths_need_two_crossings():
    t, v = clock([1 * NS], 2 * NS)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, v, MID)
    with pytest.raises(MeasureError):
        measure.min_pulse(t, v, MID)


@pytest.mark.parametrize("place", ["first", "last"])
@pytest.mark.parametrize("polarity", ["high", "low"])
def test_min_pulse_finds_the_glitch(place, polarity):
    # 1.25 ns clock with one 0.3 ns pulse, as a switch glitch would leave
    widths = [0.625 * NS] * 8
    index = 1 if place == "first" else 6
    if (index % 2 == 0) != (polarity == "high"):
        index += 1
    widths[index] = 0.3 * NS
    toggles = 0.2 * NS + np.concatenate([[0.0], np.cumsum(widths)])
    t, v = clock(toggles, toggles[-1] + 0.5 * NS)
    assert measure.min_pulse(t, v, MID) == pytest.approx(0.3 * NS, abs=FS)
    high, low = measure.pulse_widths(t, v, MID)
    assert (high.min() < low.min()) == (polarity == "high")


def test_min_pulse_ignores_a_short_partial_pulse():
    t, v = clock([0.1 * NS, 1.0 * NS, 1.7 * NS, 2.5 * NS], 3.0 * NS, start_high=True)
    assert measure.min_pulse(t, v, MID) == pytest.approx(0.7 * NS, abs=FS)


# DIFFERENTIAL SWING

def differential_pair(t, amplitude, offset=0.0, common=1.4):
    difference = amplitude * np.sin(2 * np.pi * 800e6 * t) + offset
    return common + difference / 2, common - difference / 2


def test_differential_peak_of_ring_outputs():
    t = time_grid(6 * NS, seed=5)
    vp, vn = differential_pair(t, 0.4)
    assert measure.differential_peak(t, vp, vn) == pytest.approx(0.4, rel=2e-3)


def test_differential_peak_sign_is_vp_minus_vn():
    t = time_grid(6 * NS, seed=6)
    vp, vn = differential_pair(t, 0.3, offset=0.1)
    assert measure.differential_peak(t, vp, vn) == pytest.approx(0.4, rel=2e-3)
    assert measure.differential_peak(t, vn, vp) == pytest.approx(0.2, rel=3e-3)


@pytest.mark.parametrize("growing", [True, False])
def test_differential_peaks_per_cycle_in_either_order(growing):
    t = time_grid(6 * NS, seed=7)
    envelope = 0.3 + 0.1 * t / t[-1] if growing else 0.4 - 0.1 * t / t[-1]
    vp, vn = differential_pair(t, 1.0)
    vp, vn = 1.4 + (vp - 1.4) * envelope, 1.4 + (vn - 1.4) * envelope
    peaks = measure.differential_peaks(t, vp, vn)
    assert len(peaks) == 3
    assert np.all(np.diff(peaks) > 0) == growing
    assert np.all(np.diff(peaks) < 0) == (not growing)
    assert measure.differential_peak(t, vp, vn) == pytest.approx(peaks.max())


def test_differential_peak_uses_complete_cycles_only():
    t = time_grid(4 * NS, seed=8)
    vp, vn = differential_pair(t, 0.4)
    vp = np.where(t < 0.2 * NS, vp + 1.0, vp)  # start-up overshoot before the first cycle
    assert measure.differential_peak(t, vp, vn) == pytest.approx(0.4, rel=2e-3)


def test_differential_peak_needs_a_cycle():
    t = time_grid(1 * NS, seed=9)
    with pytest.raises(MeasureError):
        measure.differential_peak(t, np.full_like(t, 1.8), np.full_like(t, 1.4))
    vp, vn = differential_pair(t, 0.4)
    vn[3] = np.nan
    with pytest.raises(MeasureError):
        measure.differential_peak(t, vp, vn)


# PHASE

REF_PERIOD = 20 * NS
REF = 1 * NS + REF_PERIOD * np.arange(6)


def test_phase_error_positive_when_divider_is_late():
    errors = measure.phase_errors(REF, REF + 50 * PS)
    np.testing.assert_allclose(errors, [50 * PS] * 6, rtol=0, atol=FS)


def test_phase_error_negative_when_divider_is_early():
    offsets = np.array([-120, -60, 0, 30, 90, 150]) * PS
    np.testing.assert_allclose(measure.phase_errors(REF, REF + offsets), offsets, rtol=0, atol=FS)


def test_phase_errors_pair_only_within_half_a_period():
    div = np.array([REF[0] + 2 * NS, REF[2] - 3 * NS, REF[5] + 9 * NS])
    ref_times, errors = measure.phase_pairs(REF, div)
    np.testing.assert_allclose(ref_times, REF[[0, 2, 5]], rtol=0, atol=FS)
    np.testing.assert_allclose(errors, [2 * NS, -3 * NS, 9 * NS], rtol=0, atol=FS)


@pytest.mark.parametrize("offset,paired,error", [(9.6, 0, 9.6), (10.4, 1, -9.6)])
def test_phase_errors_window_edge(offset, paired, error):
    ref = REF[:2]
    ref_times, errors = measure.phase_pairs(ref, [ref[0] + offset * NS])
    np.testing.assert_allclose(ref_times, [ref[paired]], rtol=0, atol=FS)
    np.testing.assert_allclose(errors, [error * NS], rtol=0, atol=FS)


def test_phase_errors_take_the_nearest_divider_edge():
    div = np.array([REF[1] - 4 * NS, REF[1] + 1 * NS, REF[1] + 6 * NS])
    np.testing.assert_allclose(measure.phase_errors(REF, div), [1 * NS], rtol=0, atol=FS)


def test_phase_errors_with_a_given_period():
    np.testing.assert_allclose(measure.phase_errors([REF[0]], [REF[0] - 7 * NS], period=REF_PERIOD),
                               [-7 * NS], rtol=0, atol=FS)
    with pytest.raises(MeasureError):
        measure.phase_errors([REF[0]], [REF[0] - 7 * NS])


def test_phase_errors_fail_without_pairs_or_on_bad_edges():
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, [REF[-1] + 3 * REF_PERIOD])
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, [])
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, [REF[0], np.nan])
    with pytest.raises(MeasureError):
        measure.phase_errors(REF[::-1], REF)


# POWER

def test_average_power_constant_current():
    t = time_grid(10 * NS, seed=11)
    current = np.full_like(t, 5e-3)
    assert measure.average_power(t, current, 1.8, 2 * NS, 9 * NS) == pytest.approx(9e-3, rel=1e-12)


def test_average_power_ngspice_sign():
    # ngspice reports supply current flowing into the source's positive node, negative here
    t = time_grid(10 * NS, seed=12)
    current = np.full_like(t, -5e-3)
    assert measure.average_power(t, current, 1.8, 2 * NS, 9 * NS, sign=-1) == pytest.approx(9e-3, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 1.8, 2 * NS, 9 * NS)
    assert measure.average_power(t, current, 1.8, 2 * NS, 9 * NS, allow_negative=True) == pytest.approx(-9e-3)


def test_average_power_weights_by_time_on_uneven_steps():
    # Ramp current, so the trapezoid is exact and the window ends fall between samples
    t = time_grid(10 * NS, seed=13)
    current = 1e-3 + 1e6 * t
    start, stop = 2.0005 * NS, 7.0003 * NS
    expected = 1.71 * (1e-3 + 1e6 * (start + stop) / 2)
    assert measure.average_power(t, current, 1.71, start, stop) == pytest.approx(expected, rel=1e-12)


def test_average_power_is_not_a_sample_mean():
    # Dense samples on a 1 mA stretch must not outweigh a long 3 mA stretch
    t = np.concatenate([np.linspace(0, 1 * NS, 1001), [1.001 * NS, 4 * NS]])
    current = np.where(t <= 1 * NS, 1e-3, 3e-3)
    expected = 1.8 * (1e-3 * 1.0 + 2e-3 * 0.001 + 3e-3 * 2.999) / 4
    assert measure.average_power(t, current, 1.8, 0, 4 * NS) == pytest.approx(expected, rel=1e-9)


def test_average_power_with_a_supply_waveform():
    t = time_grid(4 * NS, seed=14)
    vdd = 1.8 + 0.1 * np.sin(2 * np.pi * 1e9 * t)
    current = np.full_like(t, 2e-3)
    assert measure.average_power(t, current, vdd, 0, 4 * NS) == pytest.approx(3.6e-3, rel=1e-4)


def test_average_power_rejects_bad_windows():
    t = time_grid(10 * NS, seed=15)
    current = np.full_like(t, 1e-3)
    for start, stop in [(5 * NS, 5 * NS), (6 * NS, 5 * NS), (-1 * NS, 5 * NS), (5 * NS, 11 * NS),
                        (12 * NS, 13 * NS)]:
        with pytest.raises(MeasureError):
            measure.average_power(t, current, 1.8, start, stop)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 1.8, 1 * NS, 2 * NS, sign=2)


# WRDATA FILES

def write_wrdata(path, t, columns, single_scale, names=None):
    lines = []
    if names is not None:
        header = ["time"] + names if single_scale else [x for name in names for x in ("time", name)]
        lines.append(" " + " ".join(f"{name:<15}" for name in header))
    for k in range(len(t)):
        values = [t[k]] + [c[k] for c in columns] if single_scale else \
            [x for c in columns for x in (t[k], c[k])]
        lines.append(" " + " ".join(f"{x: .8e}" for x in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def two_vectors():
    t = np.array([0.0, 1e-12, 3e-12, 7.5e-12, 2e-11, 5e-11])
    return t, np.array([0.0, 0.2, 0.9, 1.7, 1.8, 1.8]), np.array([1.8, 1.8, 1.5, 0.4, 0.0, 0.0])


@pytest.mark.parametrize("single_scale", [False, True])
@pytest.mark.parametrize("header", [False, True])
def test_load_wrdata_reads_every_form(tmp_path, two_vectors, single_scale, header):
    t, a, b = two_vectors
    path = write_wrdata(tmp_path / "w.txt", t, [a, b], single_scale, ["v(a)", "v(b)"] if header else None)
    data = measure.load_wrdata(path, ["a", "b"])
    assert list(data) == ["a", "b"]
    for name, expected in (("a", a), ("b", b)):
        np.testing.assert_allclose(data[name][0], t, rtol=1e-8, atol=0)
        np.testing.assert_allclose(data[name][1], expected, rtol=1e-8, atol=0)


def test_load_wrdata_one_vector(tmp_path, two_vectors):
    t, a, _ = two_vectors
    data = measure.load_wrdata(write_wrdata(tmp_path / "w.txt", t, [a], True), ["a"])
    np.testing.assert_allclose(data["a"][1], a, rtol=1e-8, atol=0)


def test_load_wrdata_accepts_repeated_printed_times(tmp_path):
    # Two time points closer than the printed digits read back equal
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    data = measure.load_wrdata(write_wrdata(tmp_path / "w.txt", t, [np.array([0, 1, 1.1, 2.0])], True), ["a"])
    assert len(data["a"][0]) == 4


def test_load_wrdata_missing_and_empty_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "absent.txt", ["a"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "empty.txt", ["a"])
    (tmp_path / "blank.txt").write_text("\n  \n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "blank.txt", ["a"])
    (tmp_path / "header.txt").write_text(" time v(a)\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "header.txt", ["a"])


@pytest.mark.parametrize("single_scale", [False, True])
def test_load_wrdata_wrong_names_count(tmp_path, two_vectors, single_scale):
    t, a, b = two_vectors
    path = write_wrdata(tmp_path / "w.txt", t, [a, b, a + b], single_scale)
    for names in (["a"], ["a", "b"], ["a", "b", "c", "d"], ["a", "b", "c", "d", "e"]):
        with pytest.raises(MeasureError):
            measure.load_wrdata(path, names)
    assert len(measure.load_wrdata(path, ["a", "b", "c"])) == 3


def test_load_wrdata_rejects_bad_names(tmp_path, two_vectors):
    t, a, b = two_vectors
    path = write_wrdata(tmp_path / "w.txt", t, [a, b], True)
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, [])
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a", "a"])


def garble(path, line, old, new):
    lines = path.read_text().splitlines()
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("old,new", [
    ("1.50000000e+00", "1.5000x000e+00"),   # text in a number column
    ("1.50000000e+00", "nan"),
    ("1.50000000e+00", "inf"),
    ("1.50000000e+00", ""),                 # short row
    ("1.50000000e+00", "1.5 2.5"),          # long row
    ("3.00000000e-12", "3.00000000e-13"),   # time going back
])
def test_load_wrdata_rejects_garbled_rows(tmp_path, two_vectors, old, new):
    t, a, b = two_vectors
    path = write_wrdata(tmp_path / "w.txt", t, [a, b], True, ["v(a)", "v(b)"])
    garble(path, 3, old, new)
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a", "b"])


def test_load_wrdata_rejects_a_text_first_row_mixed_with_numbers(tmp_path, two_vectors):
    t, a, b = two_vectors
    path = write_wrdata(tmp_path / "w.txt", t, [a, b], True)
    garble(path, 0, "0.00000000e+00", "zero")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a", "b"])


def test_load_wrdata_rejects_a_stuck_time_column(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", np.zeros(4), [np.arange(4.0)], True)
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a"])


def test_load_wrdata_rejects_header_column_mismatch(tmp_path, two_vectors):
    t, a, b = two_vectors
    path = write_wrdata(tmp_path / "w.txt", t, [a, b], True, ["v(a)", "v(b)"])
    garble(path, 0, "v(b)", "")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["a", "b"])


# NGSPICE OUTPUT

def test_ngspice_single_scale_file():
    # Written by ngspice's wrdata (wr_singlescale and wr_vecnames set) after a 12 ns
    # transient of pulse(0 1.8 0.5n 0.2n 0.2n 1.8n 5n) driving 1 kOhm into 1 pF
    data = measure.load_wrdata(CASES / "wrdata_pulse_singlescale.txt", ["clk", "out"])
    t, clk = data["clk"]
    assert np.any(np.diff(t) != np.diff(t)[0])
    assert measure.frequency(t, clk, MID) == pytest.approx(200e6, rel=1e-6)
    np.testing.assert_allclose(measure.duty_cycles(t, clk, MID), [0.4, 0.4], rtol=0, atol=1e-6)
    delays = measure.phase_errors(measure.crossings(t, clk, MID), measure.crossings(*data["out"], MID))
    assert len(delays) == 3
    assert np.all((delays > 0.6 * NS) & (delays < 0.75 * NS))


def test_ngspice_paired_file():
    # Written by ngspice's wrdata (default paired form, no header) after a 5 ns transient
    # of sin(0.9 0.9 500meg 0 0 90) driving 1 kOhm into 0.2 pF, so out lags by
    # atan(2 pi f R C) / (2 pi f) = 178.6 ps with amplitude 0.762 V
    data = measure.load_wrdata(CASES / "wrdata_sine_pairs.txt", ["clk", "out"])
    t, clk = data["clk"]
    t_out, out = data["out"]
    np.testing.assert_array_equal(t, t_out)
    assert measure.frequency(t, clk, MID) == pytest.approx(500e6, rel=1e-4)
    np.testing.assert_allclose(measure.duty_cycles(t, clk, MID), [0.5], rtol=0, atol=1e-3)
    delays = measure.phase_errors(measure.crossings(t, clk, MID), measure.crossings(t, out, MID))
    np.testing.assert_allclose(delays, [178.6 * PS] * 2, rtol=0, atol=3 * PS)
    assert measure.differential_peak(t, out, np.full_like(t, MID)) == pytest.approx(0.762, rel=0.02)


# RAW SNAPSHOTS

def write_raw(path, names, rows, points=None):
    header = ["Title: * snapshot", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").ravel().tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_last_point_keeps_node_voltages_of_the_last_row(tmp_path):
    names = ["time", "v(xdco.s1p)", "v(m.x1.msky130_fd_pr__nfet_01v8#body)", "v(outp)"]
    write_raw(tmp_path / "s.raw", names, [[0.0, 0.1, 0.2, 0.3], [1e-9, 1.4, 0.5, 1.7]])
    assert measure.last_point(tmp_path / "s.raw") == {"xdco.s1p": 1.4, "outp": 1.7}


def test_last_point_is_not_the_first(tmp_path):
    names = ["time", "v(a)"]
    write_raw(tmp_path / "s.raw", names, [[0.0, 1.8], [1e-9, 0.0]])
    assert measure.last_point(tmp_path / "s.raw") == {"a": 0.0}


def test_last_point_fails_on_a_cut_file(tmp_path):
    names = ["time", "v(a)", "v(b)"]
    write_raw(tmp_path / "s.raw", names, [0.0, 1.0, 2.0, 1e-9, 1.0], points=2)
    with pytest.raises(measure.MeasureError):
        measure.last_point(tmp_path / "s.raw")


def test_last_point_fails_on_text_and_missing_files(tmp_path):
    (tmp_path / "t.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.last_point(tmp_path / "t.raw")
    with pytest.raises(measure.MeasureError):
        measure.last_point(tmp_path / "none.raw")
