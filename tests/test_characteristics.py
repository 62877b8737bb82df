import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import characteristics  # noqa: E402
from characteristics import RunError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "characteristics"
CONFIG = "tests/cases/characteristics/small.toml"
HEADER = "row,where,value,unit,netlist\n"


def build(runs, label="signoff run of the small case"):
    tables, _ = characteristics.characteristics([CONFIG], runs, label, ROOT)
    cells = {}
    for _, header, rows in tables:
        for row in rows:
            cells[row[0]] = dict(zip(header, row))
    return cells


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def write_values(runs, text):
    (runs / "small" / "spec" / "values.csv").write_text(HEADER + text)


def test_figure_lands_in_its_row_and_corner(runs):
    cells = build(runs)
    droop = cells["droop"]
    assert droop["tt"] == "67.085 mV"
    assert droop["ss_cold"] == "65.663 mV"
    assert droop["ff_hot"] == "66.508 mV"
    assert droop["Max"] == "150 mV"
    assert droop["Min"] == ""
    assert droop["Source"] == "schematic"
    assert droop["Run"] == "signoff run of the small case"
    assert cells["idle_power"]["tt"] == "7.43 uW"
    assert cells["idle_power"]["Source"] == "extracted"


def test_row_at_points_keeps_each_point(runs):
    cells = build(runs)
    assert cells["reset_rise_late_vref"]["ss_cold"] == "2.017 V (vref_at=1.2), 2.015 V (vref_at=1.8)"


def test_sample_range_in_both_orders(runs):
    rising = "".join(f"reset_rise_mc,tt sample {n},{v},V,schematic\n" for n, v in [(1, 1.99), (2, 2.0), (3, 2.05)])
    falling = "".join(f"reset_rise_mc,tt sample {n},{v},V,schematic\n" for n, v in [(1, 2.05), (2, 2.0), (3, 1.99)])
    for text in (rising, falling):
        write_values(runs, text + "droop,tt,67.085,mV,schematic\n")
        cells = build(runs)
        assert cells["reset_rise_mc"]["tt"] == "1.99 V to 2.05 V (3 samples)"
        assert cells["reset_rise_mc"]["ss_cold"] == "n/a"


def test_corners_the_row_does_not_name(runs):
    cells = build(runs)
    assert cells["idle_power"]["ss_cold"] == "n/a"
    assert cells["idle_power"]["ff_hot"] == "n/a"


def test_unmeasured_rows_carry_the_message(runs):
    cells = build(runs)
    assert cells["model_agree"]["tt"] == "not measured: there is no [[bench]] named model yet"
    assert cells["model_agree"]["ff_hot"] == "not measured: there is no [[bench]] named model yet"
    stretch = cells["regulate_m6dbm (stretch)"]
    assert stretch["ss_cold"] == "not measured: there is no [[bench]] named chain_m6 yet"


def test_no_verdict_column(runs):
    tables, _ = characteristics.characteristics([CONFIG], runs, "label", ROOT)
    for _, header, _ in tables:
        assert header == ["Row", "Description", "Min", "Max", "tt", "ss_cold", "ff_hot", "Source", "Run"]


def test_first_line_names_generator_and_run(runs):
    tables, folders = characteristics.characteristics([CONFIG], runs, "signoff run of revision abc1234", ROOT)
    text = characteristics.render(tables, "signoff run of revision abc1234", folders)
    first = text.splitlines()[0]
    assert "scripts/characteristics.py" in first
    assert "signoff run of revision abc1234" in first


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(RunError):
        build(tmp_path / "runs")


def test_missing_report_fails(runs):
    (runs / "small" / "report.json").unlink()
    with pytest.raises(RunError):
        build(runs)


def test_garbled_report_fails(runs):
    path = runs / "small" / "report.json"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(RunError):
        build(runs)
    report = json.loads(text)
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    with pytest.raises(RunError):
        build(runs)


def test_missing_values_fails(runs):
    (runs / "small" / "spec" / "values.csv").unlink()
    with pytest.raises(RunError):
        build(runs)


@pytest.mark.parametrize("text", [
    "droop,tt,sixty,mV,schematic\n",
    "droop,tt,nan,mV,schematic\n",
    "droop,tt,67.085,mV\n",
    "droop,ss_hot,67.085,mV,schematic\n",
    "droop,tt,67.085,mV,\n",
    "droop_typ,tt,67.085,mV,schematic\n",
])
def test_garbled_values_fail(runs, text):
    write_values(runs, text)
    with pytest.raises(RunError):
        build(runs)


def test_values_without_header_fail(runs):
    (runs / "small" / "spec" / "values.csv").write_text("droop,tt,67.085,mV,schematic\n")
    with pytest.raises(RunError):
        build(runs)


def test_row_with_neither_figure_nor_message_fails(runs):
    path = runs / "small" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "model_agree"]
    path.write_text(json.dumps(report))
    with pytest.raises(RunError):
        build(runs)


def test_command_exits_non_zero_without_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["characteristics.py", "--label", "x", "--config", CONFIG,
                                      "--runs", str(tmp_path), "--out", str(tmp_path / "out.rst")])
    assert characteristics.main() == 1
    assert not (tmp_path / "out.rst").exists()


def test_repeated_figure_keeps_its_longest_copy():
    points = [("", "2.0111", "V", "schematic"), ("", "2.011095", "V", "schematic")]
    assert characteristics.figure_cell(points) == "2.011095 V"
    assert characteristics.figure_cell(points[::-1]) == "2.011095 V"


def test_repeated_samples_count_once():
    points = [("sample 1", "2.019", "V", "schematic"), ("sample 1", "2.0190", "V", "schematic"),
              ("sample 2", "1.98", "V", "schematic")]
    assert characteristics.figure_cell(points) == "1.98 V to 2.0190 V (2 samples)"


def test_different_figures_at_one_point_fail():
    points = [("", "2.011", "V", "schematic"), ("", "4.022", "V", "schematic")]
    with pytest.raises(RunError):
        characteristics.figure_cell(points)
