import sys
from pathlib import Path

import pytest

import logic


def test_summary_reads_counts():
    text = "PASS lock\nFAIL loss\n19 passed, 2 failed\n"
    assert logic.summary(text) == (19, 2)


def test_summary_keeps_passed_and_failed_apart():
    assert logic.summary("2 passed, 19 failed") == (2, 19)


def test_summary_needs_one_closing_line():
    with pytest.raises(logic.LogicBenchError):
        logic.summary("PASS lock\n")
    with pytest.raises(logic.LogicBenchError):
        logic.summary("3 passed, 0 failed\n4 passed, 0 failed\n")


def test_summary_rejects_garbled_line():
    with pytest.raises(logic.LogicBenchError):
        logic.summary("3 passed, x failed\n")


def test_summary_rejects_empty_suite():
    with pytest.raises(logic.LogicBenchError):
        logic.summary("0 passed, 0 failed\n")


RESULTS = """<testsuites><testsuite name="all">
<testcase name="calibration_tt" classname="logic_cocotb"/>
<testcase name="hops_and_reference_loss" classname="logic_cocotb"><failure message="boom"/></testcase>
</testsuite></testsuites>
"""


def test_crashed_cocotb_tests_are_found(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))
    import run_logic_cocotb

    results = tmp_path / "results.xml"
    results.write_text(RESULTS)
    assert run_logic_cocotb.crashed_tests(results) == ["hops_and_reference_loss"]
    results.write_text("<testsuites")
    with pytest.raises(Exception):
        run_logic_cocotb.crashed_tests(results)


def test_suite_list_covers_every_runner():
    assert logic.SUITES == ("bench", "reset", "cocotb", "replay")


def test_fault_patch_is_marked_and_applies(tmp_path):
    import shutil
    import subprocess

    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "logic_watchdog_armed_in_search.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    (tmp_path / "rtl").mkdir()
    shutil.copy(root / "rtl" / "skytileclock_logic.sv", tmp_path / "rtl")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# LISTED MISSES

def test_listed_miss_is_not_a_failure():
    outputs = [(5, 2, "PASS a\nFAIL known reason\nFAIL fresh\n5 passed, 2 failed\n"), (3, 0, "")]
    failures, missed, cases = logic.judge(outputs, {"known": "a reason"})
    assert (failures, missed, cases) == (1, ["known"], 10)


def test_listed_miss_that_passes_is_a_failure():
    outputs = [(4, 1, "FAIL fresh: 3 against 2\n")]
    failures, missed, cases = logic.judge(outputs, {"known": "a reason", "fresh": "another"})
    assert (failures, missed, cases) == (1, ["fresh"], 5)


def test_listed_misses_need_a_reason(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\ncase_one  its reason\n")
    assert logic.listed_misses(path) == {"case_one": "its reason"}
    path.write_text("case_without_reason\n")
    with pytest.raises(logic.LogicBenchError):
        logic.listed_misses(path)
    with pytest.raises(OSError):
        logic.listed_misses(tmp_path / "missing.txt")


def test_project_misses_file_reads():
    # Both cases pass today, so neither may stand on the list.
    misses = logic.listed_misses()
    assert "n8_fine_plus20" not in misses and "ff_tdc_norm_within_1_tap" not in misses
