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
            registers = [rng.randrange(16), rng.randrange(4096), rng.randrange(8, 17),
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


def test_dco_norm_scales_the_span_by_n():
    # A 0.3 MHz step gives a span of 1024 * 128 * 0.3 MHz / (N * 50 MHz): 49.2 at 16, 98.3 at 8.
    assert logic.DcoNorm().step(1000, 1098, n=8) == 128
    assert logic.DcoNorm().step(1000, 1049, n=8) == 255      # half the step, clamped
    assert logic.DcoNorm().step(1000, 1131, n=8) == 96       # a 0.4 MHz step
    assert logic.DcoNorm().step(1000, 1098, n=16) == 64
    norm = logic.DcoNorm()
    norm.step(0, 2048, n=8)
    assert norm.fail and norm.norm == 128


def test_counted_dco_norm_follows_each_n_band():
    step8, step16 = 0.4e6, 0.3e6

    class Flat:
        def frequency(self, band, fine):
            return (380e6 + step8 * fine) if band == 1 else (760e6 + step16 * fine)

    original = logic.nearest_code
    try:
        logic.nearest_code = lambda plant, n: (1 if n == 8 else 7, 100)
        assert logic.dco_norm_counted(Flat(), 8) == pytest.approx(96, abs=1)
        assert logic.dco_norm_counted(Flat(), 16) == pytest.approx(128, abs=1)
    finally:
        logic.nearest_code = original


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
def test_acquisition_gain_moves_the_code_by_the_counted_error():
    # One div edge missing from the hop window is N * 50 MHz / HOP_WINDOW of DCO frequency.
    for n in (8, 16):
        for dco_norm, step in ((128, 0.3e6), (96, 0.4e6)):
            _, ki_word = logic.gain_words(0, 12, logic.ACQUIRE_GAINS["ki_mant"], logic.ACQUIRE_GAINS["ki_shift"],
                                          n, 128, dco_norm)
            lsb_per_edge = n * 50e6 / logic.HOP_WINDOW / step
            total = logic.ACQUIRE_CYCLES * ki_word / 4096
            assert total / lsb_per_edge == pytest.approx(1.0, abs=0.01)
    _, widest = logic.gain_words(0, 12, logic.ACQUIRE_GAINS["ki_mant"], logic.ACQUIRE_GAINS["ki_shift"],
                                 16, 128, 255)
    assert widest < 0xFFFF


def test_count_error_sign_and_limit():
    assert logic.HopSequencer.count_error(logic.HOP_WINDOW - 5) == 20
    assert logic.HopSequencer.count_error(logic.HOP_WINDOW + 3) == -12
    assert logic.HopSequencer.count_error(0) == 4 * logic.ACQUIRE_LIMIT
    assert logic.HopSequencer.count_error(logic.HOP_WINDOW + 40) == -4 * logic.ACQUIRE_LIMIT


def test_edge_quarters_from_the_tdc_code():
    quarters = logic.HopSequencer.edge_quarters
    assert [quarters(code) for code in (-16, -15, -1, 0, 1, 15, 16)] == [1, 0, 0, 2, 4, 4, 3]


def test_window_ends_refine_the_count_by_quarter_edges():
    # 64.4 edges in the window: the count reads 65 when the window opens
    # 0.9 of a div period after an edge and closes 0.3 after one
    assert logic.HopSequencer.count_error(logic.HOP_WINDOW + 1, 3, 1) == -2
    # and 64 when it opens 0.2 after an edge and closes 0.6 after one
    assert logic.HopSequencer.count_error(logic.HOP_WINDOW, 1, 3) == -2


def test_registers_refuse_n_out_of_range_and_take_a_table_write():
    registers = logic.Registers()
    registers.step(1, logic.Registers.CONTROL, 7 << 8 | 1)
    assert registers.write_error and not registers.enable and registers.target_n == 16
    registers.step(1, logic.Registers.TABLE, 9 << 8 | 100)
    assert registers.table_write and (registers.table_band, registers.table_fine) == (9, 100 << 4)
    registers.step(0, 0, 0)
    assert not registers.table_write


def test_fraction_goes_with_the_next_table_write_only():
    registers = logic.Registers()
    registers.step(1, logic.Registers.FRACTION, 0x10)
    assert registers.write_error and registers.fraction == 0
    registers.step(1, logic.Registers.FRACTION, 5)
    registers.step(1, logic.Registers.TABLE, 9 << 8 | 100)
    assert registers.table_fine == 100 << 4 | 5
    registers.step(1, logic.Registers.TABLE, 9 << 8 | 100)
    assert registers.table_fine == 100 << 4
    stored = 100 << 4 | 11
    assert registers.read(logic.Registers.TABLE, 0, 9, stored, 0, 0, 0, 0) == 9 << 8 | 100
    assert registers.read(logic.Registers.FRACTION, 0, 9, stored, 0, 0, 0, 0) == 11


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
        value = round(count(searcher.band, searcher.fine >> 4) * 1000) // 1000 if done else 0
        waited = 0 if searcher.count_start else (None if done or waited is None else waited + 1)
        searcher.step(0, 1, 0, 16, int(done), int(value), 0, 0)
        if searcher.done:
            break
    assert searcher.done and not searcher.fail
    assert searcher.read(16) == (7, 89 << 4)


def hop_states(count, lock_after=40, opening=0, closing=0):
    """Hop sequencer from a hop start, with the counter answering `count` 70 cycles after its start
    and the TDC reading `opening` and `closing` at the window's two ends."""
    hop = logic.HopSequencer()
    states = []
    start = 1
    answer = None
    relocked = 0
    window = None
    for cycle in range(600):
        done = int(answer == 0)
        answer = 70 if hop.count_start else (answer - 1 if answer else None)
        relocked = relocked + 1 if hop.state == "RELOCK" else 0
        window = 0 if hop.count_start else (None if window is None else window + 1)
        phase_error = {1: opening, logic.HOP_WINDOW + 1: closing}.get(window, 0)
        hop.step(start, 0, 0, 16, 7, 142 << 4, int(relocked > lock_after), 8, 1, 150, done, count if done else 0,
                 phase_error)
        start = 0
        hop.div_edge(8)
        states.append((hop.state, hop.acquire, hop.hold, hop.align, hop.close, hop.acquire_error))
        if hop.state == "IDLE":
            break
    return hop, states


def test_acquisition_applies_the_count_error_once_then_relocks():
    hop, states = hop_states(logic.HOP_WINDOW - 6)
    names = [state for state, *_ in states]
    assert names.index("COUNT") < names.index("CORRECT") < names.index("ALIGN") < names.index("RELOCK")
    correct = names.index("CORRECT")
    assert names.count("CORRECT") == logic.ACQUIRE_CYCLES
    assert states[correct][1:3] == (1, 0) and states[correct][5] == 6
    assert all(hold for state, acquire, hold, *_ in states[:correct] if acquire)
    assert hop.tile_sel and not hop.lock_timeout


def test_acquisition_counts_with_the_loop_closed_and_divider_running():
    _, states = hop_states(logic.HOP_WINDOW + 9)
    counting = [entry for entry in states if entry[0] == "COUNT"]
    assert len(counting) > 60
    assert all(close and acquire and hold and not align for _, acquire, hold, align, close, _ in counting)
    assert [entry[5] for entry in states if entry[0] == "CORRECT"] == [-9] * logic.ACQUIRE_CYCLES


def test_acquisition_adds_the_quarter_edges_on_its_first_cycles():
    # window opened 0.9 of a period after a div edge and closed just before one
    _, states = hop_states(logic.HOP_WINDOW - 2, opening=16, closing=-3)
    errors = [entry[5] for entry in states if entry[0] == "CORRECT"]
    assert errors == [2 + 3] * logic.ACQUIRE_REST_CYCLES + [2] * (logic.ACQUIRE_CYCLES - logic.ACQUIRE_REST_CYCLES)
    assert sum(errors) == logic.ACQUIRE_CYCLES * 11 / 4


def test_hop_error_held_while_the_divider_is_parked():
    _, states = hop_states(logic.HOP_WINDOW)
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


# FRACTIONAL PRESET
def test_nearest_fine_rounds_half_up_and_holds_at_255():
    assert logic.nearest_fine(100 << 4 | 7) == 100
    assert logic.nearest_fine(100 << 4 | 8) == 101
    assert logic.nearest_fine(0xFF7) == 255 and logic.nearest_fine(0xFFF) == 255


def test_sigma_delta_starts_on_the_open_loop_code_and_averages_the_fraction():
    preset = 100 << 4 | 11
    modulator = logic.SigmaDelta()
    modulator.step(0, preset, preset)
    assert modulator.fine(0, preset) == 101
    outputs = []
    for _ in range(32):
        modulator.step(1, preset, preset)
        outputs.append(modulator.fine(1, preset))
    assert outputs[0] == 101
    assert sum(outputs[:16]) == 16 * 100 + 11 and sum(outputs) == 32 * 100 + 22


def test_filter_integrator_takes_the_preset_fraction():
    preset = 57 << 4 | 3
    loop = logic.LoopLogic(fine_preset=preset)
    loop.step(0, thermometer(16))
    loop.step(1, thermometer(16))
    assert loop.filter.integral == preset << (logic.FRAC - 4) and loop.filter.level == preset
    assert loop.outputs()["fine"] == 57


class LinePlant:
    def __init__(self, base):
        self.base = base

    def frequency(self, band, fine):
        return self.base + 2e6 * band + 1e6 * fine


def test_tuned_code_interpolates_between_fine_codes():
    assert logic.tuned_code(LinePlant(700e6), 0, 16) == pytest.approx(100.0)
    assert logic.tuned_code(LinePlant(700.25e6), 0, 16) == pytest.approx(99.75)
    assert logic.tuned_code(LinePlant(700e6), 5, 16) == pytest.approx(90.0)
    with pytest.raises(ValueError):
        logic.tuned_code(LinePlant(900e6), 0, 16)


def verdict_rows(counts, locks):
    return [([1, 0] + [0] * len(logic.STIMULUS_NAMES), [7, 45, 16, 0, lock, count, count - 16])
            for count, lock in zip(counts, locks)]


def test_lock_verdict_known_answers():
    cycles = 60
    locks = [0] * 25 + [1] * 35
    rows = verdict_rows([16] * cycles, locks)
    locked, first, worst, error = logic.lock_verdict(rows, [800e6] * cycles)
    assert locked and first == 25 and worst == 0 and error == 0.0

    # TDC code three taps off in the judged cycles, either side
    for count in (13, 19):
        rows = verdict_rows([16] * 50 + [count] + [16] * 9, locks)
        assert logic.lock_verdict(rows, [800e6] * cycles)[:3] == (False, 25, 3)

    # mean frequency 0.2% high and 0.2% low; 0.05% passes
    for scale in (1.002, 0.998):
        locked, _, _, error = logic.lock_verdict(verdict_rows([16] * cycles, locks), [800e6 * scale] * cycles)
        assert not locked and error == pytest.approx(scale - 1.0)
    assert logic.lock_verdict(verdict_rows([16] * cycles, locks), [800.4e6] * cycles)[0]

    # lock dropped in the judged cycles, and never asserted
    assert not logic.lock_verdict(verdict_rows([16] * cycles, locks[:-1] + [0]), [800e6] * cycles)[0]
    assert logic.lock_verdict(verdict_rows([16] * cycles, [0] * cycles), [800e6] * cycles)[:2] == (False, None)


def test_lock_verdict_refuses_short_or_unequal_records():
    rows = verdict_rows([16] * 30, [1] * 30)
    with pytest.raises(ValueError):
        logic.lock_verdict(rows, [800e6] * 29)
    with pytest.raises(ValueError):
        logic.lock_verdict(rows[:10], [800e6] * 10)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("name", sorted(logic.PRESET_CASE_OFFSETS))
def test_model_locks_from_a_preset_half_an_lsb_off(corner, name):
    import json
    params = json.loads((ROOT / "tests" / "cases" / f"model_params_{corner}.json").read_text())
    offset = logic.PRESET_CASE_OFFSETS[name]
    rows, frequencies, preset, tuned = logic.preset_case(params, offset)
    assert abs(preset / 16 - tuned - offset) <= 1 / 32
    locked, first, worst, error = logic.lock_verdict(rows, frequencies)
    assert locked, f"first lock {first}, worst {worst} taps, frequency {100 * error:+.4f}%"
    assert first < logic.PRESET_CASE_CYCLES - logic.LOCK_JUDGED_CYCLES


@pytest.mark.parametrize("preset, count, end", [(0xFFF, 32, 255), (0x007, 0, 0)])
def test_fractional_preset_at_the_code_ends_saturates_without_wrap(preset, count, end):
    loop = logic.LoopLogic(fine_preset=preset)
    loop.step(0, thermometer(16))
    codes = [loop.step(1, thermometer(count))["fine"] for _ in range(100)]
    assert codes[0] == end and set(codes[3:]) == {end}
    assert 0 <= loop.filter.integral <= logic.TOP
    codes = [loop.step(1, thermometer(32 - count))["fine"] for _ in range(20)]
    assert abs(codes[-1] - end) > 5


def test_preset_word_rounds_to_sixteenths_and_refuses_the_outside():
    assert logic.preset_word(45.04) == 45 * 16 + 1
    assert logic.preset_word(223.5) == 223 * 16 + 8
    assert logic.preset_word(255.96) == 0xFFF
    for code in (-0.1, 256.0):
        with pytest.raises(ValueError):
            logic.preset_word(code)
