import numpy as np
import pytest

import tdc
from measure import MeasureError

TAPS = tdc.TAPS


def word(count):
    return (np.arange(TAPS) < count).astype(int)


def synthetic_sweep(tap_ps, first_ps, offsets, widths=None):
    # q[k] is 1 once the offset passes the k-th edge
    if widths is None:
        widths = np.full(TAPS - 1, tap_ps)
    edges = first_ps + np.concatenate([[0.0], np.cumsum(widths)])
    words = np.array([(edges <= x).astype(int) for x in offsets])
    return edges, words


# LEVELS AND WORDS

def test_levels_to_bits():
    levels = np.where(word(9) == 1, 1.75, 0.02)
    assert list(tdc.bits_from_levels(levels, 1.8)) == list(word(9))


def test_level_between_thresholds_fails():
    levels = np.where(word(9) == 1, 1.75, 0.02)
    levels[4] = 0.9
    with pytest.raises(MeasureError):
        tdc.bits_from_levels(levels, 1.8)
    assert tdc.bits_from_levels(levels, 1.8, strict=False)[4] == 1


def test_short_or_nan_levels_fail():
    with pytest.raises(MeasureError):
        tdc.bits_from_levels(np.zeros(31), 1.8)
    levels = np.zeros(TAPS)
    levels[3] = np.nan
    with pytest.raises(MeasureError):
        tdc.bits_from_levels(levels, 1.8)


def test_decode_counts_ones_from_q0():
    assert tdc.decode(word(16)) == (16, 0)
    assert tdc.decode(word(17)) == (17, 0)
    assert tdc.decode(word(3)) == (3, 0)


def test_decode_saturated_words():
    assert tdc.decode(np.zeros(TAPS, dtype=int)) == (0, 0)
    assert tdc.decode(np.ones(TAPS, dtype=int)) == (TAPS, 0)


def test_decode_bubble():
    bits = word(20)
    bits[18], bits[21] = 0, 1
    assert tdc.decode(bits) == (20, 2)


def test_decode_reversed_word_is_all_bubbles():
    # a word read q31 first looks like ones at the top
    count, bubbles = tdc.decode(word(10)[::-1])
    assert count == 10
    assert bubbles == 20


def test_decode_garbled_fails():
    with pytest.raises(MeasureError):
        tdc.decode(np.full(TAPS, 2))
    with pytest.raises(MeasureError):
        tdc.decode(word(5)[:30])


# SWEEP ARITHMETIC

def test_tap_delay_and_zero_code():
    offsets = np.arange(-700.0, 700.5, 2.5)
    edges, words = synthetic_sweep(34.0, -16 * 34.0 + 17.0, offsets)
    brackets = tdc.tap_transitions(offsets, words)
    middles = brackets.mean(axis=1)
    assert tdc.tap_delay(middles) == pytest.approx(34.0, abs=0.1)
    assert tdc.code_at(0.0, middles) == 16
    assert tdc.zero_position(middles) == pytest.approx(0.5, abs=0.05)


def test_slow_tap_gives_lower_code_at_zero():
    offsets = np.arange(-1200.0, 1200.5, 2.5)
    edges, words = synthetic_sweep(50.0, -16 * 34.0 + 17.0, offsets)
    middles = tdc.tap_transitions(offsets, words).mean(axis=1)
    assert tdc.tap_delay(middles) == pytest.approx(50.0, abs=0.1)
    assert tdc.code_at(0.0, middles) == 11


def test_sign_of_offset():
    # divider late (positive offset) must raise the code
    offsets = np.arange(-700.0, 700.5, 5.0)
    edges, words = synthetic_sweep(34.0, -16 * 34.0 + 17.0, offsets)
    middles = tdc.tap_transitions(offsets, words).mean(axis=1)
    assert tdc.code_at(100.0, middles) > tdc.code_at(0.0, middles) > tdc.code_at(-100.0, middles)


def test_dnl_finds_wide_and_narrow_bins_in_either_order():
    widths = np.full(TAPS - 1, 34.0)
    widths[5], widths[20] = 51.0, 17.0
    offsets = np.arange(-800.0, 800.5, 0.5)
    for first, second in ((5, 20), (20, 5)):
        w = widths.copy()
        w[first], w[second] = widths[5], widths[20]
        edges, words = synthetic_sweep(34.0, -600.0, offsets, w)
        middles = tdc.tap_transitions(offsets, words).mean(axis=1)
        bins = tdc.dnl(middles, 34.0)
        assert bins[first] == pytest.approx(0.5, abs=0.03)
        assert bins[second] == pytest.approx(-0.5, abs=0.03)
        assert np.argmax(bins) == first and np.argmin(bins) == second


def test_sweep_must_saturate_at_both_ends():
    offsets = np.arange(-300.0, 300.5, 5.0)
    edges, words = synthetic_sweep(34.0, -16 * 34.0, offsets)
    with pytest.raises(MeasureError):
        tdc.tap_transitions(offsets, words)


def test_non_monotonic_bit_fails():
    offsets = np.arange(-700.0, 700.5, 10.0)
    edges, words = synthetic_sweep(34.0, -16 * 34.0, offsets)
    words[40, :] = 0
    with pytest.raises(MeasureError):
        tdc.tap_transitions(offsets, words)


def test_sweep_shape_and_repeats_fail():
    offsets = np.arange(-700.0, 700.5, 10.0)
    edges, words = synthetic_sweep(34.0, -16 * 34.0, offsets)
    with pytest.raises(MeasureError):
        tdc.tap_transitions(offsets[:-1], words)
    offsets[3] = offsets[2]
    with pytest.raises(MeasureError):
        tdc.tap_transitions(offsets, words)


def test_tap_delay_rejects_missing_edges():
    with pytest.raises(MeasureError):
        tdc.tap_delay(np.arange(31) * 34.0)
    edges = np.arange(TAPS) * 34.0
    edges[7] = np.nan
    with pytest.raises(MeasureError):
        tdc.tap_delay(edges)


# CALIBRATION

def test_half_period_taps():
    assert tdc.half_period_taps(3, 21) == 18
    assert tdc.half_period_taps(2, 29) == 27


def test_half_period_swapped_or_saturated_fails():
    with pytest.raises(MeasureError):
        tdc.half_period_taps(21, 3)
    with pytest.raises(MeasureError):
        tdc.half_period_taps(3, 32)
    with pytest.raises(MeasureError):
        tdc.half_period_taps(0, 18)


# DECK

def test_deck_port_order_and_loads(tmp_path):
    setup = dict(header=tmp_path / "h.spice", cells=tmp_path / "c.spice",
                 leaves=[tmp_path / "tdc_tap.sp", tmp_path / "tdc_sampler.sp"], level=tmp_path / "tdc.sp")
    text = tdc.deck(setup, [0.0, 100e-12], [0, 0], [0, 0], False, False, "x.dat", 100e-12)
    ports = " ".join(f"q{k}" for k in range(31, -1, -1))
    assert f"xdut start stop cal1 cal0 ckp ckn {ports} vddtdc 0 tdc" in text
    loads = [line for line in text.splitlines() if line.startswith("xload")]
    assert len(loads) == TAPS and all("sky130_fd_sc_hd__buf_2" in line for line in loads)


def test_deck_includes_the_level_after_its_leaves(tmp_path):
    leaves = [tmp_path / "tdc_tap.sp", tmp_path / "tdc_sampler.sp"]
    setup = dict(header=tmp_path / "h.spice", cells=tmp_path / "c.spice", leaves=leaves, level=tmp_path / "tdc.sp")
    text = tdc.deck(setup, [0.0], [0], [0], False, False, "x.dat", 100e-12)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[-3:] == [str(leaves[0]), str(leaves[1]), str(tmp_path / "tdc.sp")]


def test_deck_stops_early_without_moving_its_sources(tmp_path):
    setup = dict(header=tmp_path / "h.spice", cells=tmp_path / "c.spice", leaves=[], level=tmp_path / "tdc.sp")
    whole = tdc.deck(setup, [0.0] * 4, [1] * 4, [0, 0, 1, 1], True, False, "x.dat", 50e-12)
    early = tdc.deck(setup, [0.0] * 4, [1] * 4, [0, 0, 1, 1], True, False, "x.dat", 50e-12, stop=73e-9)
    assert "tran 5.0000e-11 8.200000e-08 0 5.0000e-11" in whole
    assert "tran 5.0000e-11 7.300000e-08 0 5.0000e-11" in early
    assert [line for line in whole.splitlines() if not line.startswith("tran")] == \
        [line for line in early.splitlines() if not line.startswith("tran")]


# NETLIST

def subcircuits(path):
    """Ports and instantiated models of each subcircuit in a file."""
    found, name = {}, None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0][0] == "x":
            found[name][1].append([w for w in words if "=" not in w][-1])
    return found


def test_level_instantiates_only_the_bench_leaves():
    level = subcircuits(tdc.LEVEL)["tdc"]
    leaves = {}
    for name in tdc.LEAVES:
        leaves.update(subcircuits(tdc.ROOT / f"analog/{name}.sp"))
    assert sorted(leaves) == sorted(tdc.LEAVES)
    own = {model for model in level[1] if not model.startswith("sky130_")}
    assert own == set(tdc.LEAVES)
    for ports, models in leaves.values():
        assert ports[-2:] == ["vdd", "vss"]
        assert all(model.startswith("sky130_fd_pr__") for model in models)


def test_divider_edges_carry_the_offset():
    ref = tdc.clock_points([2e-9, 22e-9], 10e-9, 40e-9)
    div = tdc.clock_points([2e-9 + 150e-12, 22e-9 - 80e-12], 10e-9, 40e-9)
    assert div[1][0] - ref[1][0] == pytest.approx(150e-12)
    assert div[5][0] - ref[5][0] == pytest.approx(-80e-12)


def test_mode_changes_on_the_reference_falling_edge():
    points = tdc.level_points([0, 0, 1, 1], 100e-9)
    changes = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    assert len(changes) == 1
    assert changes[0] == pytest.approx(tdc.FIRST_EDGE + tdc.PERIOD + tdc.PERIOD / 2)
