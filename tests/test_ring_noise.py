import math
import sys
from pathlib import Path

import numpy as np
import pytest

# The model package, not the bench script of the same name in benches/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ring_noise  # noqa: E402

PHASES = np.arange(16) / 16


def test_split_density_recovers_white_and_flicker():
    white, flicker = 2e-23, 3e-19
    low = white + flicker / 1e4
    high = white + flicker / 1e8
    w, k = ring_noise.split_density([low], [high], 1e4, 1e8)
    assert w[0] == pytest.approx(white, rel=1e-6)
    assert k[0] == pytest.approx(flicker, rel=1e-6)


def test_split_density_rejects_bad_input():
    with pytest.raises(ValueError):
        ring_noise.split_density([1e-20], [1e-22], 1e8, 1e4)
    with pytest.raises(ValueError):
        ring_noise.split_density([1e-20], [-1e-22], 1e4, 1e8)
    with pytest.raises(ValueError):
        ring_noise.split_density([1e-20, 1e-20], [1e-22], 1e4, 1e8)


def test_constant_sensitivity_gives_the_textbook_level_and_corner():
    h, white, flicker = 1e13, 1e-22, 1e-17
    result = ring_noise.ring_phase_noise(PHASES, np.full(16, h), PHASES, np.full(16, white),
                                         np.full(16, flicker), nodes=8)
    level = 8 * h ** 2 * white / (2 * (2 * math.pi * 1e6) ** 2)
    assert result["white_dbc_hz_at_1mhz"] == pytest.approx(10 * math.log10(level), abs=1e-9)
    assert result["flicker_corner_hz"] == pytest.approx(flicker / white, rel=1e-9)


def test_node_count_scales_the_level():
    args = (PHASES, np.full(16, 1e13), PHASES, np.full(16, 1e-22), np.zeros(16))
    one = ring_noise.ring_phase_noise(*args, nodes=1)["white_dbc_hz_at_1mhz"]
    eight = ring_noise.ring_phase_noise(*args, nodes=8)["white_dbc_hz_at_1mhz"]
    assert eight - one == pytest.approx(10 * math.log10(8), abs=1e-9)


def test_odd_sensitivity_upconverts_no_flicker():
    h = 1e13 * np.sin(2 * math.pi * PHASES)
    result = ring_noise.ring_phase_noise(PHASES, h, PHASES, np.full(16, 1e-22),
                                         np.full(16, 1e-17))
    assert result["flicker_corner_hz"] < 1e-6 * 1e5


def test_noise_where_the_sensitivity_is_high_counts_more():
    h = 1e13 * (PHASES < 0.5)
    noisy_early = np.where(PHASES < 0.5, 1e-22, 1e-24)
    noisy_late = np.where(PHASES < 0.5, 1e-24, 1e-22)
    early = ring_noise.ring_phase_noise(PHASES, h, PHASES, noisy_early, np.zeros(16))
    late = ring_noise.ring_phase_noise(PHASES, h, PHASES, noisy_late, np.zeros(16))
    assert early["white_dbc_hz_at_1mhz"] > late["white_dbc_hz_at_1mhz"] + 15


def test_phase_noise_shape():
    level = ring_noise.phase_noise([1e6, 2e6, 1e3], -90.0, 1e5)
    assert 10 * math.log10(level[0]) == pytest.approx(-90 + 10 * math.log10(1.1))
    assert level[0] / level[1] == pytest.approx(4 * 1.1 / 1.05)
    assert level[2] / level[0] == pytest.approx(1e6 * 101 / 1.1)


def test_isf_summary_of_a_known_function():
    h = 1.0 + 2.0 * np.cos(2 * math.pi * PHASES)
    summary = ring_noise.isf_summary(PHASES, h)
    assert summary["dc"] == pytest.approx(1.0, abs=0.02)
    assert summary["rms"] == pytest.approx(math.sqrt(1 + 2), rel=0.02)


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        ring_noise.ring_phase_noise(PHASES[:3], np.ones(3), PHASES, np.ones(16), np.ones(16))
    with pytest.raises(ValueError):
        ring_noise.ring_phase_noise(PHASES, np.full(16, np.nan), PHASES, np.ones(16), np.ones(16))
    with pytest.raises(ValueError):
        ring_noise.ring_phase_noise(PHASES, np.ones(16), PHASES, np.zeros(16), np.ones(16))
    with pytest.raises(ValueError):
        ring_noise.phase_noise([0.0], -90, 1e5)
