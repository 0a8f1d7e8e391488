import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

# The model package, not the bench script of the same name in benches/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import analysis  # noqa: E402
from model.loop import REF_HZ, noise_sequences, swing_frequency_psd  # noqa: E402
from model.plant import load_params  # noqa: E402

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
WHITE = [[1e4, 1e-14], [1e7, 1e-14]]


@pytest.fixture(scope="module")
def typical():
    return load_params(TYPICAL)


# BENCH SIDE

def test_swing_groups_by_device_name():
    assert blocks.swing_group("m.xbias.xmv.msky130_fd_pr__nfet_01v8") == "vref"
    assert blocks.swing_group("m.xamp.xm1.msky130_fd_pr__nfet_01v8") == "amplifier"
    assert blocks.swing_group("m.xrep.xt1.msky130_fd_pr__nfet_01v8") == "replica"
    assert blocks.swing_group("r.xrep.xr3.rbody") == "replica"
    assert blocks.swing_group("m.xsense.xt1.msky130_fd_pr__nfet_01v8") is None
    assert blocks.swing_group("m.xload0.xm1.msky130_fd_pr__nfet_01v8_lvt") is None


def test_loop_bandwidth_of_a_first_order_response():
    f = np.logspace(4, 9, 101)
    for corner in (2e6, 37e6):
        magnitude = 0.98 / np.sqrt(1 + (f / corner) ** 2)
        assert blocks.loop_bandwidth(f, magnitude) == pytest.approx(corner, rel=0.01)


def test_loop_bandwidth_fails_on_a_flat_or_garbled_response():
    f = np.logspace(4, 9, 101)
    with pytest.raises(MeasureError):
        blocks.loop_bandwidth(f, np.ones(101))
    with pytest.raises(MeasureError):
        blocks.loop_bandwidth(f, np.where(f > 1e6, 0.0, 1.0))
    with pytest.raises(MeasureError):
        blocks.loop_bandwidth(f[:2], [1.0, 0.1])


def test_log_slope_of_two_runs():
    # f proportional to 1/V gives -1, whichever run comes first
    assert blocks.log_slope(800e6 / 0.39, 800e6 / 0.41, 0.39, 0.41, 1.8) == pytest.approx(-1.0)
    assert blocks.log_slope(800e6 / 0.41, 800e6 / 0.39, 0.41, 0.39, 1.8) == pytest.approx(-1.0)
    assert blocks.log_slope(800e6, 810e6, 0.39, 0.41, 1.8) == pytest.approx(
        math.log(810 / 800) / math.log(0.41 / 0.39))


def test_log_slope_fails_on_an_unmoved_or_garbled_swing():
    with pytest.raises(MeasureError):
        blocks.log_slope(800e6, 810e6, 0.4, 0.4, 1.8)
    with pytest.raises(MeasureError):
        blocks.log_slope(800e6, float("nan"), 0.39, 0.41, 1.8)
    with pytest.raises(MeasureError):
        blocks.log_slope(800e6, 810e6, 0.39, 1.9, 1.8)


# MODEL SIDE

def test_swing_frequency_noise_follows_the_fractional_swing():
    noise = {"swing": {"groups": {"vref": WHITE, "replica": WHITE}, "frequency_per_swing": -1.0}}
    psd = swing_frequency_psd(noise, 800e6, np.array([1e5, 3e6]))
    assert psd == pytest.approx(2 * 1e-14 * 800e6 ** 2, rel=1e-9, abs=0)
    assert swing_frequency_psd(noise, 400e6, np.array([1e5]))[0] == pytest.approx(psd[0] / 4, rel=1e-9, abs=0)


def test_swing_sensitivity_scales_the_frequency_noise():
    groups = {"vref": WHITE}
    full = swing_frequency_psd({"swing": {"groups": groups, "frequency_per_swing": -1.0}}, 800e6, np.array([1e6]))
    half = swing_frequency_psd({"swing": {"groups": groups, "frequency_per_swing": -0.5}}, 800e6, np.array([1e6]))
    assert half[0] == pytest.approx(full[0] / 4, rel=1e-12, abs=0)
    for broken in ({"groups": groups}, {"groups": groups, "frequency_per_swing": 0.0},
                   {"groups": groups, "frequency_per_swing": float("nan")}):
        with pytest.raises((KeyError, ValueError)):
            swing_frequency_psd({"swing": broken}, 800e6, np.array([1e6]))


def test_swing_passes_the_loop_as_the_control_path_does(typical):
    params = copy.deepcopy(typical)
    params["noise"]["control"] = {"bias": WHITE}
    params["noise"]["frequency_per_current"] = 1.0
    params["noise"]["swing"] = {"groups": {"vref": WHITE}, "frequency_per_swing": 1.0}
    f, parts = analysis.linear_noise(params)
    assert np.allclose(parts["swing"], parts["control"], rtol=1e-12, atol=0)
    _, each = analysis.jitter_linear(params)
    assert each["swing"] == pytest.approx(each["control"], rel=1e-9, abs=0)


def test_swing_sequence_has_its_density_and_leaves_the_others_alone(typical):
    noise = copy.deepcopy(typical["noise"])
    noise.pop("swing", None)
    before = noise_sequences(noise, 800e6, 1 << 16, seed=4)
    noise["swing"] = {"groups": {"amplifier": WHITE}, "frequency_per_swing": -1.0}
    after = noise_sequences(noise, 800e6, 1 << 16, seed=4)
    assert np.array_equal(before[1], after[1])
    added = after[0] - before[0]
    f, density = signal.welch(added, fs=REF_HZ, nperseg=4096)
    inside = (f > 1e5) & (f < 2e7)
    assert np.mean(density[inside]) == pytest.approx(1e-14 * 800e6 ** 2, rel=0.05, abs=0)
    only = noise_sequences(noise, 800e6, 1 << 16, seed=4, sources=("ring", "control", "reference"))
    assert np.array_equal(only[0], before[0])


def test_bit_exact_loop_carries_the_swing(typical):
    params = copy.deepcopy(typical)
    params["noise"]["swing"] = {"groups": {"vref": [[1e4, 1e-12], [1e7, 1e-12]]}, "frequency_per_swing": -0.5}
    simulated, _ = analysis.jitter_time_domain(params, cycles=1 << 16, sources=("swing",))
    _, each = analysis.jitter_linear(params)
    assert simulated > 5 * analysis.jitter_time_domain(params, cycles=1 << 16, sources=())[0]
    assert simulated == pytest.approx(each["swing"], rel=0.15, abs=0)


def test_swing_table_must_be_positive(typical):
    params = copy.deepcopy(typical)
    params["noise"]["swing"] = {"groups": {"vref": [[1e4, -1e-14], [1e7, 1e-14]]}, "frequency_per_swing": -1.0}
    with pytest.raises(ValueError):
        analysis.linear_noise(params)
    assert not math.isnan(analysis.jitter_linear(typical)[0])


def test_model_bench_prints_the_split_as_text(typical, capsys):
    import model_bench
    params = copy.deepcopy(typical)
    params["noise"]["swing"] = {"groups": {"vref": WHITE}, "frequency_per_swing": -0.57}
    model_bench.noise_split(params)
    lines = capsys.readouterr().err.splitlines()
    assert not any("=" in line for line in lines)
    for name in ("ring", "control", "swing", "tdc", "sigma-delta", "reference"):
        assert any(line.startswith(f"jitter from {name}: ") and "ps rms" in line for line in lines)
    del params["noise"]["swing"]
    model_bench.noise_split(params)
    assert "jitter from swing: not in the parameters" in capsys.readouterr().err
