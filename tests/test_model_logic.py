import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402

LOOP_RTL = [ROOT / "rtl" / name for name in
            ("tdc_decode.sv", "loop_filter.sv", "sigma_delta.sv", "lock_detect.sv", "pll_logic.sv")]
OUTPUTS = ("band", "fine", "n", "align", "lock", "tdc_count", "phase_error")


def thermometer(count):
    return (1 << count) - 1


# ARITHMETIC
def test_gain_words_at_the_defaults():
    kp, ki = logic.gain_words(176, 12, 22, 15, 16, 128, 128)
    assert kp / 4096 == pytest.approx(176 * 16 / 4096, abs=1 / 4096)
    assert ki / 4096 == pytest.approx(22 * 16 / 32768, abs=1 / 4096)


def test_gain_words_follow_n_and_both_norms():
    base, _ = logic.gain_words(176, 12, 22, 15, 8, 128, 128)
    assert logic.gain_words(176, 12, 22, 15, 16, 128, 128)[0] == 2 * base
    assert logic.gain_words(176, 12, 22, 15, 8, 64, 128)[0] == base // 2
    assert logic.gain_words(176, 12, 22, 15, 8, 128, 255)[0] > base


def test_gain_word_saturates():
    assert logic.gain_word(255, 0, 31 * 255 * 255) == 0xFFFF


def test_error_sign_and_range():
    assert logic.tdc_count_to_error(20) == 4
    assert logic.tdc_count_to_error(12) == -4
    assert logic.tdc_count_to_error(0) == -16
    assert logic.tdc_count_to_error(32) == 16


def test_late_divider_raises_the_code():
    loop = logic.LoopLogic()
    codes = [loop.step(1, thermometer(24))["fine"] for _ in range(6)]
    assert codes[-1] > 128
    loop = logic.LoopLogic()
    codes = [loop.step(1, thermometer(8))["fine"] for _ in range(6)]
    assert codes[-1] < 128


def test_lock_needs_32_cycles_and_drops_after_4():
    loop = logic.LoopLogic()
    locks = [loop.step(1, thermometer(16))["lock"] for _ in range(40)]
    assert locks.index(1) == 32
    locks = [loop.step(1, thermometer(28))["lock"] for _ in range(6)]
    assert locks == [1, 1, 1, 1, 0, 0]


# AGAINST THE RTL
def random_stimulus(cycles, seed):
    rng = random.Random(seed)
    rows = []
    registers = None
    enable = 1
    count = 16
    for cycle in range(cycles):
        if registers is None or rng.random() < 0.01:
            registers = [rng.randrange(16), rng.randrange(256), rng.randrange(8, 17),
                         rng.randrange(256), rng.randrange(16), rng.randrange(256),
                         rng.randrange(16), rng.randrange(64, 256), rng.randrange(64, 256)]
            if rng.random() < 0.5:
                registers[3:7] = [176, 12, 22, 15]
        if rng.random() < 0.01:
            enable ^= 1
        count = min(32, max(0, count + rng.choice((-3, -1, 0, 0, 1, 3))))
        if rng.random() < 0.05:
            count = rng.randrange(33)
        word = thermometer(count)
        if rng.random() < 0.2:
            word = rng.getrandbits(32)
        rows.append([enable, word] + registers)
    return rows


def model_response(rows):
    loop = logic.LoopLogic()
    names = ("band_set", "fine_preset", "n_set", "kp_mant", "kp_shift", "ki_mant", "ki_shift",
             "tdc_norm", "dco_norm")
    result = []
    for row in rows:
        out = loop.step(row[0], row[1], **dict(zip(names, row[2:])))
        result.append([out[name] for name in OUTPUTS])
    return result


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_matches_rtl_every_cycle(tmp_path):
    rows = random_stimulus(3000, seed=7)
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(" ".join(f"{value:x}" for value in row) + "\n" for row in rows))
    binary = tmp_path / "loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, LOOP_RTL),
                    str(ROOT / "tests" / "rtl" / "loop_vectors_tb.sv")], check=True)
    response = tmp_path / "response.txt"
    subprocess.run(["vvp", "-N", str(binary), f"+stimulus={stimulus}", f"+response={response}"],
                   check=True, stdout=subprocess.DEVNULL)
    rtl = [[int(value) for value in line.split()] for line in response.read_text().splitlines()]
    expected = model_response(rows)
    assert len(rtl) == len(expected)
    for cycle, (got, want) in enumerate(zip(rtl, expected)):
        assert got == want, f"cycle {cycle}: rtl {dict(zip(OUTPUTS, got))} model {dict(zip(OUTPUTS, want))}"


# NORMALISATIONS
def test_tdc_norm_from_the_typical_codes():
    norm = logic.TdcNorm()
    assert norm.step([4] * 16, [21] * 16) == (75294 + 272) // 544 == 138
    assert norm.half_taps == 272


def test_tdc_norm_halves_with_twice_the_taps():
    short = logic.TdcNorm().step([3] * 16, [13] * 16)
    long = logic.TdcNorm().step([3] * 16, [23] * 16)
    assert abs(short - 2 * long) <= 1


def test_tdc_norm_swapped_codes_fail():
    norm = logic.TdcNorm()
    norm.step([21] * 16, [4] * 16)
    assert norm.fail and norm.norm == 128


def test_dco_norm_known_spans():
    assert logic.DcoNorm().step(1000, 1049) == 128
    assert logic.DcoNorm().step(1000, 1098) == 64
    norm = logic.DcoNorm()
    norm.step(1049, 1000)
    assert norm.fail


# WATCHDOG
def run_watchdog(pattern, edges=40, armed=1):
    dog = logic.Watchdog()
    lost = []
    for edge in range(edges):
        lost.append(dog.step(pattern[edge % len(pattern)], armed))
    return lost


def test_watchdog_quiet_in_lock_and_at_twice_the_rate():
    assert not any(run_watchdog([1]))
    assert not any(run_watchdog([1, 0]))
    assert not any(run_watchdog([2]))


def test_watchdog_fires_on_two_misses():
    assert any(run_watchdog([1, 0, 0]))
    lost = run_watchdog([1] * 10 + [0] * 10, edges=20)
    assert lost.index(1) == 12


def test_watchdog_disarmed_stays_quiet():
    assert not any(run_watchdog([0], armed=0))


# VECTOR FILES
def test_vectors_round_trip(tmp_path):
    rows = [([1, 0xFFFF, 7, 142, 16, 176, 12, 22, 15, 133, 119], [7, 142, 16, 0, 0, 16, 0])]
    path = tmp_path / "vectors.txt"
    logic.write_vectors(path, rows)
    assert logic.read_vectors(path) == rows


def test_garbled_vectors_raise(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("1 ffff 7 | 7 142\n")
    with pytest.raises(ValueError):
        logic.read_vectors(path)
    path.write_text("")
    with pytest.raises(ValueError):
        logic.read_vectors(path)


# CALIBRATING TOP
def test_acquisition_gain_is_0_7_of_one_over_g():
    for n in (8, 16):
        _, ki_word = logic.gain_words(0, 12, logic.ACQUIRE_GAINS["ki_mant"], logic.ACQUIRE_GAINS["ki_shift"],
                                      n, 128, 128)
        inverse_g = n * 34e-12 * 50e6 ** 2 / 0.3e6
        assert ki_word / 4096 / inverse_g == pytest.approx(0.7, abs=0.01)


def test_registers_refuse_n_out_of_range_and_take_a_table_write():
    registers = logic.Registers()
    registers.step(1, logic.Registers.CONTROL, 7 << 8 | 1)
    assert registers.write_error and not registers.enable and registers.target_n == 16
    registers.step(1, logic.Registers.TABLE, 9 << 8 | 100)
    assert registers.table_write and (registers.table_band, registers.table_fine) == (9, 100)
    registers.step(0, 0, 0)
    assert not registers.table_write


def test_sequencer_waits_for_the_bias_then_hops_from_a_calibration():
    sequencer = logic.Sequencer()
    sequencer.cal_done = 1
    phases = []
    for _ in range(logic.BIAS_WAIT_CYCLES + 3):
        sequencer.step(1, 1, 12)
        phases.append(sequencer.phase)
    assert phases.index(logic.Sequencer.IDLE) == logic.BIAS_WAIT_CYCLES - 1
    assert sequencer.phase == logic.RUN_PHASE and sequencer.running_n == 12


def test_band_search_keeps_the_largest_codes_at_or_below_the_target():
    def count(band, fine):
        return (80 + 10 * band + fine / 8) * 128 / 160      # band 7, fine 89 is the last count under 129

    searcher = logic.BandSearch()
    searcher.step(1, 1, 0, 16, 0, 0, 0, 0)
    waited = None
    for _ in range(20000):
        done = waited == 3
        value = round(count(searcher.band, searcher.fine) * 1000) // 1000 if done else 0
        waited = 0 if searcher.count_start else (None if done or waited is None else waited + 1)
        searcher.step(0, 1, 0, 16, int(done), int(value), 0, 0)
        if searcher.done:
            break
    assert searcher.done and not searcher.fail
    assert searcher.read(16) == (7, 89)


def hop_states(pairs):
    """Hop sequencer from a hop start, given the first two codes after each restart as errors."""
    hop = logic.HopSequencer()
    pairs = list(pairs)
    states = []
    start = 1
    for cycle in range(600):
        error = 0
        if hop.state == "MEASURE" and hop.timer in (1, 2):
            error = pairs[0][hop.timer - 1]
            if hop.timer == 2 and len(pairs) > 1:
                pairs = pairs[1:]
        hop.step(start, 0, 0, 16, 7, 142, int(hop.state == "RELOCK" and hop.timer == logic.HOP_BOOST_CYCLES),
                 error, 8, 1, 150)
        start = 0
        hop.div_edge(8)
        states.append((hop.state, hop.acquire, hop.hold, hop.align, hop.steps, hop.acquire_error))
        if hop.state == "IDLE":
            break
    return hop, states


def test_slip_from_two_codes():
    assert logic.HopSequencer.slip(3, 10) == 7
    assert logic.HopSequencer.slip(10, 3) == -7
    assert logic.HopSequencer.slip(16, 16) == 16
    assert logic.HopSequencer.slip(-16, -16) == -16
    assert logic.HopSequencer.slip(-16, 16) == 31
    assert logic.HopSequencer.slip(16, -16) == -31
    assert logic.HopSequencer.slip(16, 5) == -11
    assert logic.HopSequencer.slip(-15, -16) == -15


def test_only_two_codes_in_range_settle():
    assert logic.HopSequencer.settled(12, 13)
    assert not logic.HopSequencer.settled(-15, -16)
    assert not logic.HopSequencer.settled(16, 15)


def test_acquisition_stops_at_a_small_slip_and_relocks():
    hop, states = hop_states([(12, 13)])
    assert hop.steps == 0 and hop.tile_sel and not hop.lock_timeout
    assert "RELOCK" in [state for state, *_ in states]


def test_acquisition_applies_each_slip_and_gives_up_after_eight_steps():
    hop, states = hop_states([(0, 10)])
    assert hop.steps == logic.ACQUIRE_STEPS
    assert {error for *_, error in states} >= {10}
    relock = [index for index, (state, *_) in enumerate(states) if state == "RELOCK"]
    assert not states[relock[0]][1] and states[relock[0]][2]


def test_two_late_codes_end_the_acquisition_once_the_phase_was_seen():
    hop, _ = hop_states([(16, 16), (16, 16), (16, 16)])
    assert hop.steps == logic.ACQUIRE_STEPS
    hop, _ = hop_states([(-5, 5), (16, 16)])
    assert hop.steps == 1


def test_hop_error_held_while_the_divider_is_parked():
    _, states = hop_states([(0, 10), (0, 0)])
    assert all(hold for state, acquire, hold, align, *_ in states if align)


def hop_frequencies(params, offset):
    """Per-period output frequency of the model top around the plant from the code load of a hop to 16."""
    rows, frequencies, _ = logic.top_vectors(params, offset=offset, cycles_per_hop=700)
    load = logic.BIAS_WAIT_CYCLES + 20 + 2 * 700
    loads = [cycle for cycle in range(load, len(rows)) if rows[cycle][1][0] != rows[cycle - 1][1][0]]
    return frequencies[loads[0]:]


@pytest.mark.parametrize("offset", [87, -87, -21])
def test_model_hop_settles_within_200_cycles(offset):
    import json
    params = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    frequencies = hop_frequencies(params, offset)
    outside = [k for k, value in enumerate(frequencies) if abs(value / 800e6 - 1) > 1e-3]
    assert outside and outside[-1] < 200


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_calibrating_top_matches_the_model(tmp_path):
    import json
    sys.path.insert(0, str(ROOT / "tests" / "rtl"))
    import replay
    params = json.loads((ROOT / "tests" / "cases" / "model_params_ss.json").read_text())
    rows, _, norms = logic.top_vectors(params, offset=-87, cycles_per_hop=400)
    cycles, mismatches = replay.replay_top(rows, norms, tmp_path)
    assert cycles == len(rows) and not mismatches
