import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.agreement import model_error_pct, phase_step_response  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_handtyped_tt.json"


def step_response(gain, cycles=10, start=12.0, ratio=1 / 64):
    """Error in TDC steps of a linear PI loop after a phase step, one period of latency."""
    errors = [start]
    integral = 0.0
    for k in range(cycles - 1):
        previous = errors[k - 1] if k else 0.0
        code = previous + integral
        if k:
            integral += ratio * previous
        errors.append(errors[k] - gain * code)
    return np.array(errors)


# The loop gain 0.25 puts the synthetic loop near the architecture's
# figures of 23% and 37% for transistor loops of 0.8 and 1.5 times the
# model's gain (22.2% and 38.2% here).
def test_gain_errors_read_their_size():
    model = step_response(0.25)
    assert model_error_pct(step_response(0.8 * 0.25), model) == pytest.approx(23, abs=2)
    assert model_error_pct(step_response(1.5 * 0.25), model) == pytest.approx(37, abs=3)


def test_equal_responses_read_zero():
    response = step_response(0.25)
    assert model_error_pct(response, response.copy()) == 0.0


def test_offset_of_the_errors_is_not_a_correction():
    response = step_response(0.25)
    assert model_error_pct(response, response + 3.0) == pytest.approx(0.0, abs=1e-9)


def test_swapped_sign_reads_two_hundred():
    response = step_response(0.25)
    assert model_error_pct(response, -response) == pytest.approx(200.0)


def test_garbled_inputs_raise():
    response = step_response(0.25)
    with pytest.raises(ValueError):
        model_error_pct(response[:9], response[:9])
    with pytest.raises(ValueError):
        model_error_pct(response, response[:9])
    broken = response.copy()
    broken[4] = math.nan
    with pytest.raises(ValueError):
        model_error_pct(broken, response)
    with pytest.raises(ValueError):
        model_error_pct(np.full(10, 5.0), response)


def test_model_step_response_corrects_a_late_divider():
    params = json.loads(TYPICAL.read_text())
    tap = params["tdc"]["tap_s"]
    result = phase_step_response(params, 7, 142, 5 * tap, 10)
    assert len(result["phase_s"]) == len(result["count"]) == len(result["fine"]) == 10
    assert result["count"][0] == 16 + math.floor((5 * tap - params["tdc"]["phase16_s"]) / tap)
    assert result["fine"][0] == 142 and result["fine"][1] > 142
    assert result["phase_s"][-1] < result["phase_s"][0]


def test_replayed_counts_drive_the_logic():
    params = json.loads(TYPICAL.read_text())
    tap = params["tdc"]["tap_s"]
    own = phase_step_response(params, 7, 142, 5 * tap, 10, from_reset=True)
    replayed = phase_step_response(params, 7, 142, 5 * tap, 10, from_reset=True,
                                   counts=own["count"])
    assert replayed["fine"] == own["fine"] and replayed["phase_s"] == own["phase_s"]

    # counts held at the centre leave the fine code at the preset
    centred = phase_step_response(params, 7, 142, 5 * tap, 10, from_reset=True, counts=[16] * 10)
    assert set(centred["fine"]) == {142}
    late = phase_step_response(params, 7, 142, 5 * tap, 10, from_reset=True, counts=[24] * 10)
    assert late["fine"][-1] > 142


def test_replay_needs_a_count_for_every_cycle():
    params = json.loads(TYPICAL.read_text())
    with pytest.raises(ValueError):
        phase_step_response(params, 7, 142, 0.0, 10, counts=[16] * 9)
