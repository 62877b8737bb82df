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
    assert cells["idle_power"]["Source"] == "schematic with the extracted rectifier"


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
    assert cells["model_agree"]["Source"] == ""
    assert stretch["Source"] == ""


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


# sources

def sources(config):
    path = config if isinstance(config, Path) else CASES / config
    return characteristics.bench_sources(characteristics.read_config(path, ROOT), ROOT)


def write_config(tmp_path, text, library=None):
    library = library or ('[library]\n'
                          'cells = ["labhar_rect", "labhar_osc", "labhar_pump", "labhar_bias", "labhar_ldo", "labhar_por"]\n'
                          'schematic = "ip/{cell}.spice"\n'
                          '[[cell]]\nname = "labhar_rect"\nlayout = "build/gds/labhar_rect.gds"\n')
    path = tmp_path / "case.toml"
    path.write_text('name = "case"\n' + library + text)
    return path


def test_each_source_label():
    assert sources("labels.toml") == {
        "chain": "schematic with the extracted rectifier",
        "loop": "schematic",
        "charge": "schematic fed from a fit of the extracted rectifier",
        "trim": "schematic",
        "frontend": "schematic with the extracted rectifier",
        "model": "model against schematic with the extracted rectifier",
        "model_charge": "model",
        "logic": "logic",
        "flow": "logic",
    }


def test_library_layout_draws_every_cell():
    assert sources("rect.toml") == {"rect": "extracted", "rect_sweep": "extracted"}


def test_cell_layout_drawn_or_taken_away(tmp_path):
    bench = '[[bench]]\nname = "rect"\ndeck = "tests/cases/characteristics/decks/rect.sp"\n'
    drawn = '[library]\ncells = ["labhar_rect", "labhar_ldo"]\n[[cell]]\nname = "labhar_rect"\nlayout = "rect.gds"\n'
    assert sources(write_config(tmp_path, bench, drawn)) == {"rect": "extracted"}
    removed = ('[library]\ncells = ["labhar_rect"]\nlayout = "build/gds/{cell}.gds"\n'
               '[[cell]]\nname = "labhar_rect"\nlayout = ""\n')
    assert sources(write_config(tmp_path, bench, removed)) == {"rect": "schematic"}


def test_schematic_cell_beside_the_drawn_one(tmp_path):
    bench = '[[bench]]\nname = "rect"\ncommand = "python3 sweep.py"\ncell = ["labhar_ldo", "labhar_rect"]\n'
    assert sources(write_config(tmp_path, bench)) == {"rect": "schematic with the extracted rectifier"}


@pytest.mark.parametrize("bench", [
    '[[bench]]\nname = "chain"\ndeck = "tests/cases/characteristics/decks/absent.sp"\n',
    '[[bench]]\nname = "lost"\ndeck = "tests/cases/characteristics/decks/lost.sp"\n',
    '[[bench]]\nname = "match"\ndeck = "tests/cases/characteristics/decks/match.sp"\n',
    '[[bench]]\nname = "own"\ndeck = "tests/cases/characteristics/decks/own.sp"\n',
    '[[bench]]\nname = "sweep"\ncommand = "python3 sweep.py"\n',
    '[[bench]]\nname = "sweep"\ncommand = "python3 sweep.py"\ncell = ["labhar_mixer"]\n',
    '[[bench]]\nname = "model"\ncommand = "python3 benches/model.py agree"\n',
    '[[bench]]\nname = "idle"\n',
    '[[bench]]\ndeck = "tests/cases/characteristics/decks/rect.sp"\n',
])
def test_bench_that_cannot_be_labelled_fails(tmp_path, bench):
    with pytest.raises(RunError):
        sources(write_config(tmp_path, bench))


def test_failure_names_the_bench_and_deck(tmp_path):
    bench = '[[bench]]\nname = "chain"\ndeck = "tests/cases/characteristics/decks/absent.sp"\n'
    with pytest.raises(RunError, match="chain.*absent.sp"):
        sources(write_config(tmp_path, bench))


def test_drawn_cell_without_a_name_fails(tmp_path):
    drawn = '[library]\ncells = ["labhar_bias", "labhar_ldo"]\n[[cell]]\nname = "labhar_ldo"\nlayout = "ldo.gds"\n'
    bench = '[[bench]]\nname = "loop"\ndeck = "tests/cases/characteristics/decks/loop.sp"\n'
    with pytest.raises(RunError, match="labhar_ldo"):
        sources(write_config(tmp_path, bench, drawn))


def test_fit_of_an_undrawn_cell_fails(tmp_path):
    library = '[library]\ncells = ["labhar_rect", "labhar_osc", "labhar_pump"]\n'
    bench = '[[bench]]\nname = "charge"\ndeck = "tests/cases/characteristics/decks/charge.sp"\n'
    with pytest.raises(RunError):
        sources(write_config(tmp_path, bench, library))


def test_measured_row_without_its_bench_fails(runs):
    write_values(runs, "droop,tt,67.085,mV,schematic\nmodel_agree,tt,11.3,%,schematic\n")
    with pytest.raises(RunError, match="model_agree"):
        build(runs)
