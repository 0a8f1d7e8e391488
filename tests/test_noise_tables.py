import math

import numpy as np
import pytest

import noise_tables
from measure import MeasureError

DIODE = "m.xvtoi.xmt0.xm.msky130_fd_pr__nfet_01v8"
CORE = "m.xbias.xm1.msky130_fd_pr__nfet_01v8"
LOAD = "r.xvtoi.xrload.rbody"
RING = "m.xtail0.xm.msky130_fd_pr__nfet_01v8"


# CONTROL PATH

def densities(diode=(4e-11, 2e-11, 1e-11), core=(8e-11, 1e-11, 3e-12), load=(3e-12, 3e-12, 3e-12)):
    return {spot: {DIODE: diode[k], CORE: core[k], LOAD: load[k], RING: 5e-11}
            for k, spot in enumerate(noise_tables.SPOTS)}


def test_rows_are_fractions_ranked_at_one_megahertz():
    spots, rows, sums = noise_tables.control_rank(densities(), 200e-6)
    assert spots == list(noise_tables.SPOTS)
    assert [row[0] for row in rows] == [DIODE, CORE, LOAD]
    assert rows[0][1] == "mirror" and rows[1][1] == "bias" and rows[2][1] == "vtoi"
    assert rows[0][2] == pytest.approx([2e-7, 1e-7, 5e-8])
    assert sums["path"][1] == pytest.approx(math.sqrt(1e-14 + 0.25e-14 + 0.0225e-14))


def test_ranking_follows_the_values_in_either_order():
    swapped = densities(diode=(4e-11, 0.5e-11, 1e-11), core=(8e-11, 2e-11, 3e-12))
    rows = noise_tables.control_rank(swapped, 200e-6)[1]
    assert [row[0] for row in rows][:2] == [CORE, DIODE]


def test_the_ring_tail_is_left_out_of_the_path():
    rows = noise_tables.control_rank(densities(), 200e-6)[1]
    assert RING not in [row[0] for row in rows]


def test_groups_add_in_power():
    doubled = densities(load=(3e-12, 3e-12, 3e-12))
    extra = "r.xvtoi.xrdeg.rbody"
    for spot in doubled:
        doubled[spot][extra] = 3e-12
    sums = noise_tables.control_rank(doubled, 100e-6)[2]
    assert sums["vtoi"][0] == pytest.approx(math.sqrt(2) * 3e-8)


@pytest.mark.parametrize("current", [0.0, -1e-4, float("nan")])
def test_a_bad_current_fails(current):
    with pytest.raises(MeasureError):
        noise_tables.control_rank(densities(), current)


def test_a_device_missing_at_one_spot_fails():
    table = densities()
    del table[1e6][CORE]
    with pytest.raises(MeasureError):
        noise_tables.control_rank(table, 200e-6)


def test_a_garbled_density_fails():
    table = densities()
    table[3e6][LOAD] = float("nan")
    with pytest.raises(MeasureError):
        noise_tables.control_rank(table, 200e-6)


def test_a_table_without_the_sorting_spot_fails():
    table = densities()
    del table[1e6]
    with pytest.raises(MeasureError):
        noise_tables.control_rank(table, 200e-6)


# RING GROUPS

@pytest.mark.parametrize("device, group", [
    ("m.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt", "pair"),
    ("m.xcell.xm2d.msky130_fd_pr__nfet_01v8_lvt", "pair"),
    ("m.xcell.xm3b.msky130_fd_pr__pfet_01v8", "loads"),
    ("m.xcell.xm4c.msky130_fd_pr__pfet_01v8", "loads"),
    ("r.xcell.xr3.rbody", "load resistors"),
    ("m.xcell.xt1.msky130_fd_pr__nfet_01v8", "tails"),
    ("m.xcell.xt4.xm.msky130_fd_pr__nfet_01v8", "tails"),
    ("r.xcell.xt4.xr.rbody", "degeneration"),
])
def test_ring_devices_fall_in_their_groups(device, group):
    assert noise_tables.ring_group(device) == group


@pytest.mark.parametrize("device", ["m.xother.xm1a.msky130_fd_pr__nfet_01v8", "m.xcell.xq9.msky130_x",
                                    "garbled"])
def test_an_unknown_ring_device_fails(device):
    with pytest.raises(MeasureError):
        noise_tables.ring_group(device)


def flat_isf(count=16, value=1e12):
    phases = np.arange(count) / count
    return {"phases": phases, "sensitivity": np.full(count, value)}, phases


def test_one_group_alone_gives_the_whole_ring():
    isf, phases = flat_isf()
    zero = (np.zeros(16), np.zeros(16))
    groups = {name: zero for name in noise_tables.RING_GROUPS}
    groups["tails"] = (np.full(16, 2e-22), np.full(16, 1e-24))
    split = noise_tables.ring_split(isf, phases, groups)
    assert split["pair"] is None
    assert split["tails"]["dbc_hz"] == pytest.approx(split["all"]["dbc_hz"], abs=1e-9)


def test_twice_the_noise_is_three_decibels_more():
    isf, phases = flat_isf()
    groups = {name: (np.full(16, 1e-24), np.full(16, 1e-24)) for name in noise_tables.RING_GROUPS}
    groups["loads"] = (np.full(16, 2e-24), np.full(16, 2e-24))
    split = noise_tables.ring_split(isf, phases, groups)
    assert split["loads"]["dbc_hz"][1] - split["pair"]["dbc_hz"][1] == pytest.approx(10 * math.log10(2))
    # five white groups, one of them doubled: six units of power in all
    assert split["all"]["dbc_hz"][1] - split["pair"]["dbc_hz"][1] == pytest.approx(10 * math.log10(6))


def test_white_level_of_a_flat_sensitivity():
    isf, phases = flat_isf(value=2e12)
    groups = {name: (np.full(16, 1e-24), np.full(16, 1e-24)) for name in noise_tables.RING_GROUPS}
    level = noise_tables.ring_split(isf, phases, groups)["pair"]
    expected = 8 * (2e12) ** 2 * 1e-24 / (2 * (2 * math.pi * 1e6) ** 2)
    assert level["white_dbc_hz_at_1mhz"] == pytest.approx(10 * math.log10(expected))
    assert level["flicker_corner_hz"] == pytest.approx(0.0, abs=1e-6)


# FIGURE OF MERIT

def test_figure_of_merit_of_known_cases():
    assert noise_tables.figure_of_merit(-100.0, 1e9, 1e-3) == pytest.approx(-160.0)
    assert noise_tables.figure_of_merit(-100.0, 1e9, 10e-3) == pytest.approx(-150.0)
    assert noise_tables.figure_of_merit(-100.0, 2e9, 1e-3) == pytest.approx(-160.0 - 20 * math.log10(2))


@pytest.mark.parametrize("frequency, power", [(0.0, 1e-3), (1e9, 0.0), (1e9, -1e-3)])
def test_figure_of_merit_without_frequency_or_power_fails(frequency, power):
    with pytest.raises(MeasureError):
        noise_tables.figure_of_merit(-100.0, frequency, power)
