from pathlib import Path

import pytest

from labhar.logic_report import read_result

CASES = Path(__file__).parent / "cases" / "logic"


def test_counts_known_answer():
    assert read_result((CASES / "gate_clean.log").read_text()) == (53, 0)
    assert read_result((CASES / "rtl_reset_zero.log").read_text()) == (53, 21)


def test_run_cut_short_fails():
    text = (CASES / "gate_clean.log").read_text().replace("logic bench done", "")
    with pytest.raises(ValueError):
        read_result(text)


def test_missing_or_garbled_counts_fail():
    text = (CASES / "rtl_reset_zero.log").read_text()
    with pytest.raises(ValueError):
        read_result(text.replace("failures = 21", "failures = twenty"))
    with pytest.raises(ValueError):
        read_result(text.replace("failures = 21", ""))
    with pytest.raises(ValueError):
        read_result(text.replace("checks = 53", "checks = 0"))
    with pytest.raises(ValueError):
        read_result(text + "failures = 0\n")
    with pytest.raises(ValueError):
        read_result("")
