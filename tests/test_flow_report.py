from pathlib import Path

import pytest

from labhar.flow_report import (antenna_violations, drc_markers, lvs_errors, read_slacks,
                                route_violations, worst_slack)

CASES = Path(__file__).parent / "cases" / "flow"


def slack_lines(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join([
        f"worst_slack corner=slow check=setup ns={slow_setup}",
        f"worst_slack corner=slow check=hold ns={slow_hold}",
        f"worst_slack corner=fast check=setup ns={fast_setup}",
        f"worst_slack corner=fast check=hold ns={fast_hold}",
    ])


def test_routed_slacks_known_answer():
    slacks = read_slacks((CASES / "sta_routed.log").read_text())
    assert slacks["slow", "setup"] == pytest.approx(6.3234)
    assert worst_slack(slacks, "slow") == pytest.approx(0.4607)
    assert worst_slack(slacks, "fast") == pytest.approx(0.1926)


def test_worst_of_setup_and_hold_in_both_orders():
    hold_worse = read_slacks(slack_lines(2.0, 0.3, 5.0, -0.1))
    setup_worse = read_slacks(slack_lines(-0.4, 1.5, 0.2, 0.9))
    assert worst_slack(hold_worse, "slow") == pytest.approx(0.3)
    assert worst_slack(hold_worse, "fast") == pytest.approx(-0.1)
    assert worst_slack(setup_worse, "slow") == pytest.approx(-0.4)
    assert worst_slack(setup_worse, "fast") == pytest.approx(0.2)


def test_missing_slack_fails():
    text = "\n".join(slack_lines(1, 1, 1, 1).splitlines()[:3])
    with pytest.raises(ValueError):
        read_slacks(text)
    with pytest.raises(ValueError):
        read_slacks("")


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        read_slacks(slack_lines(1, "nan?", 1, 1))
    with pytest.raises(ValueError):
        read_slacks(slack_lines(1, 1, 1, 1).replace("corner=fast check=hold", "corner=nokit check=hold"))
    with pytest.raises(ValueError):
        read_slacks(slack_lines(1, 1, 1, 1) + "\nworst_slack corner=slow")


def test_untimed_corner_fails():
    with pytest.raises(ValueError):
        read_slacks(slack_lines(1, 1, 1e30, 1))
    with pytest.raises(ValueError):
        read_slacks(slack_lines(1, "nan", 1, 1))


def test_router_counts_take_the_last_report():
    clean = (CASES / "route_clean.log").read_text()
    dirty = (CASES / "route_dirty.log").read_text()
    assert route_violations(clean) == 0
    assert antenna_violations(clean) == 0
    assert route_violations(dirty) == 3
    assert antenna_violations(dirty) == 1


def test_router_log_without_counts_fails():
    with pytest.raises(ValueError):
        route_violations("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(ValueError):
        antenna_violations("")
    with pytest.raises(ValueError):
        route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_drc_markers_known_answer():
    assert drc_markers((CASES / "drc_three_markers.lyrdb").read_text()) == 3
    assert drc_markers((CASES / "drc_clean.lyrdb").read_text()) == 0


def test_garbled_drc_report_fails():
    text = (CASES / "drc_three_markers.lyrdb").read_text()
    with pytest.raises(ValueError):
        drc_markers(text[: len(text) // 2])
    with pytest.raises(ValueError):
        drc_markers("<report-database><categories/></report-database>")
    with pytest.raises(ValueError):
        drc_markers("")


def test_lvs_known_answer():
    assert lvs_errors((CASES / "lvs_match.log").read_text()) == 0
    assert lvs_errors((CASES / "lvs_mismatch.log").read_text()) == 1


def test_lvs_without_summary_or_inconsistent_fails():
    text = (CASES / "lvs_match.log").read_text()
    with pytest.raises(ValueError):
        lvs_errors("")
    with pytest.raises(ValueError):
        lvs_errors("\n".join(line for line in text.splitlines() if "Errors" not in line))
    with pytest.raises(ValueError):
        lvs_errors(text.replace("| PASS ", "| DONE "))
    with pytest.raises(ValueError):
        lvs_errors(text.replace("| 0  ", "| x  "))
