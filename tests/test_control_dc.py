import numpy as np
import pytest

import control_dc


# SYNTHETIC SWEEPS

def sweep_rows(base=82e-6, step=27e-6, lsb=0.14e-6, gain=0.96, offset=5e-6, band_steps=None):
    """Rows as the DC deck prints them, from a straight-line DAC and V-to-I."""
    steps = band_steps if band_steps is not None else [step] * 15
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    rows = []
    for band, fine in control_dc.sweep_codes():
        idac = base + levels[band] + fine * lsb
        itail = gain * idac + offset
        rows.append([band, fine, itail, 1e-3, 1e-4, 1.4, 0.87, 1.8, idac])
    return np.array(rows)


def test_straight_line_gives_its_own_figures():
    result = control_dc.analyse_sweep(sweep_rows())[0]
    assert result["band_step_ua"] == pytest.approx(0.96 * 27, rel=1e-6)
    assert result["fine_lsb_ua"] == pytest.approx(0.96 * 0.14, rel=1e-6)
    assert result["vtoi_gain"] == pytest.approx(0.96, rel=1e-6)
    full_scale = 0.96 * (82 + 15 * 27 + 255 * 0.14) + 5
    assert result["itail_max_ua"] == pytest.approx(full_scale, rel=1e-6)
    assert result["intercept_pct"] == pytest.approx(5 / full_scale * 100, rel=1e-4)
    assert result["intercept_full_range_pct"] == pytest.approx(5 / full_scale * 100, rel=1e-4)
    assert result["band_monotonic"] == 1.0
    assert result["fine_monotonic"] == 1.0


def test_intercept_ignores_a_bend_at_the_top():
    rows = sweep_rows()
    top = rows[:, 0] >= 12
    rows[top, 2] -= 0.2 * (rows[top, 8] - 300e-6).clip(0)
    result = control_dc.analyse_sweep(rows)[0]
    assert result["intercept_pct"] == pytest.approx(5 / result["itail_max_ua"] * 100, rel=1e-4)
    assert result["intercept_full_range_pct"] > result["intercept_pct"] + 0.5


def test_intercept_keeps_its_sign():
    low = control_dc.analyse_sweep(sweep_rows(offset=-8e-6))[0]
    high = control_dc.analyse_sweep(sweep_rows(offset=8e-6))[0]
    assert low["intercept_pct"] < 0 < high["intercept_pct"]


def test_fine_span_counts_in_band_steps():
    result = control_dc.analyse_sweep(sweep_rows(step=20e-6, lsb=0.1e-6))[0]
    assert result["fine_span_band_steps"] == pytest.approx(25.5 / 20, rel=1e-6)
    # fine 255 of one band against fine 0 of the next
    assert result["overlap_min_pct"] == pytest.approx((25.5 - 20) / 25.5 * 100, rel=1e-6)


@pytest.mark.parametrize("narrow", [1, 13])
def test_worst_overlap_is_found_wherever_it_sits(narrow):
    steps = [27e-6] * 15
    steps[narrow] = 33e-6
    result = control_dc.analyse_sweep(sweep_rows(band_steps=steps))[0]
    span = 255 * 0.14
    assert result["overlap_min_pct"] == pytest.approx((span - 33) / span * 100, rel=1e-6)
    assert result["band_step_max_ua"] == pytest.approx(0.96 * 33, rel=1e-6)
    assert result["band_step_min_ua"] == pytest.approx(0.96 * 27, rel=1e-6)


def test_a_falling_band_step_is_not_monotonic():
    steps = [27e-6] * 15
    steps[6] = -1e-6
    result = control_dc.analyse_sweep(sweep_rows(band_steps=steps))[0]
    assert result["band_monotonic"] == 0.0


@pytest.mark.parametrize("code", [40, 200])
def test_a_fine_dip_is_found_in_either_half(code):
    rows = sweep_rows()
    index = next(i for i, r in enumerate(rows) if r[0] == control_dc.FINE_BAND and r[1] == code)
    rows[index, 2] -= 0.3e-6
    result = control_dc.analyse_sweep(rows)[0]
    assert result["fine_monotonic"] == 0.0
    assert result["fine_step_min_ua"] < 0


# PARSING

def test_rows_are_read_from_the_log():
    text = "noise\nrow 1 2 3e-4 1e-3 1e-4 1.4 0.87 1.8 3e-4\nrow 2 0 4e-4 1e-3 1e-4 1.4 0.87 1.8 4e-4\n"
    rows = control_dc.parse_rows(text, "row", 9)
    assert rows.shape == (2, 9)
    assert rows[1, 2] == pytest.approx(4e-4)


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        control_dc.parse_rows("row 1 2 3e-4\n", "row", 9)
    with pytest.raises(ValueError):
        control_dc.parse_rows("row 1 2 x 1 1 1 1 1 1\n", "row", 9)


def test_missing_rows_fail():
    with pytest.raises(ValueError):
        control_dc.parse_rows("nothing printed\n", "row", 9)
    rows = sweep_rows()
    with pytest.raises(ValueError):
        control_dc.analyse_sweep(rows[:-3])


def test_noise_summary_is_split_by_device(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(
        "frequency = 1.000000e+06\n"
        "onoise_spectrum = 5.0e-11\n"
        "onoise.m.xvtoi.xmt0.msky130_fd_pr__nfet_01v8 = 3.0e-11\n"
        "onoise.m.xvtoi.xmt0.msky130_fd_pr__nfet_01v8.1overf = 2.9e-11\n"
        "onoise_r.xvtoi.xrdeg.rbody = 1.0e-12\n"
        "onoise_r.xvtoi.xrdeg.rbody_thermal = 1.0e-12\n"
    )
    total, devices = control_dc.noise_contributions(path)
    assert total == pytest.approx(5e-11)
    assert devices == {"m.xvtoi.xmt0.msky130_fd_pr__nfet_01v8": 3e-11, "r.xvtoi.xrdeg.rbody": 1e-12}


def test_empty_noise_summary_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        control_dc.noise_contributions(path)
    with pytest.raises(OSError):
        control_dc.noise_contributions(tmp_path / "absent.txt")


# DECK

def test_code_bits_put_the_msb_on_b3_and_f7():
    assert [control_dc.code_bit(f"b{k}", 8, 0) for k in (3, 2, 1, 0)] == [1, 0, 0, 0]
    assert [control_dc.code_bit(f"b{k}", 6, 0) for k in (3, 2, 1, 0)] == [0, 1, 1, 0]
    assert [control_dc.code_bit(f"f{k}", 0, 128) for k in range(7, -1, -1)] == [1, 0, 0, 0, 0, 0, 0, 0]
    assert [control_dc.code_bit(f"f{k}", 0, 5) for k in range(7, -1, -1)] == [0, 0, 0, 0, 0, 1, 0, 1]


def test_every_code_input_passes_a_logic_buffer():
    lines = control_dc.deck_circuit(5, 77)
    buffers = [line for line in lines if line.startswith("xbuf")]
    assert len(buffers) == 12
    assert all(line.endswith("sky130_fd_sc_hd__buf_2") for line in buffers)


# BAND AND CODE STEPS

def band_trace(start=680e-6, end=616e-6, pulse=0.0, width=0.5e-9):
    t = np.linspace(0, control_dc.STEP_TIME, 3001)
    current = np.where(t < control_dc.STEP_EDGE, start, end)
    inside = (t >= control_dc.STEP_EDGE) & (t < control_dc.STEP_EDGE + width)
    return t, np.where(inside, max(start, end) + pulse, current)


def test_clean_band_step_stays_within_its_levels():
    assert control_dc.band_step_excess(*band_trace()) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_hazard_is_counted_in_band_steps():
    above, below = control_dc.band_step_excess(*band_trace(pulse=45e-6))
    assert above == pytest.approx(45 / 64, rel=1e-6)
    assert below == pytest.approx(0.0, abs=1e-9)


def test_undershoot_of_a_rising_step_is_counted_below():
    t, current = band_trace(start=616e-6, end=680e-6)
    current = np.where((t > 21e-9) & (t < 22e-9), 600e-6, current)
    assert control_dc.band_step_excess(t, current)[1] == pytest.approx(16 / 64, rel=1e-6)


def test_band_step_that_moves_nothing_fails():
    with pytest.raises(ValueError):
        control_dc.band_step_excess(*band_trace(end=680e-6))


def test_unsettled_band_step_fails():
    t, current = band_trace()
    with pytest.raises(ValueError):
        control_dc.band_step_excess(t, current + 300.0 * t)


def test_garbled_band_step_fails():
    t, current = band_trace()
    current[5] = np.nan
    with pytest.raises(ValueError):
        control_dc.band_step_excess(t, current)
    with pytest.raises(ValueError):
        control_dc.band_step_excess(t[:10], current[:10])


def test_band_step_deck_drives_only_the_changing_bits():
    deck = control_dc.band_step_deck("header.spice", "cells.spice", 8, 7, 1.8)
    lines = deck.splitlines()
    for k in range(4):
        source = [line for line in lines if line.startswith(f"vb{k} pb{k} 0 ")]
        assert len(source) == 1 and "pwl(" in source[0]
    assert "pwl(0 1.8" in [line for line in lines if line.startswith("vb3 ")][0]
    assert "wrdata band_8_7.txt itail" in deck


def test_code_steps_are_read_as_band_and_fine():
    assert control_dc.parse_code_steps("11:166,7:175") == [(11, 166), (7, 175)]
    for text in ("11-166", "16:3", "3:255", "a:b", ""):
        with pytest.raises(ValueError):
            control_dc.parse_code_steps(text)
