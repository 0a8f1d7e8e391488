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
