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
