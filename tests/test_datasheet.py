import json
import shutil
from pathlib import Path

import matplotlib.image
import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_ldo.toml"

datasheet = load_script("datasheet")


def row(low=None, high=None):
    return {"name": "row", "min": low, "max": high}


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "ldo"
    shutil.copytree(CASES / "datasheet_run", copy)
    return copy


def make(run, tmp_path, *extra):
    return datasheet.main([str(run), "--config", str(CONFIG), "--out", str(tmp_path / "doc"),
                           "--run", "CI run of commit 1234abc", *extra])


def table(tmp_path):
    """Rows of the generated rst table as {row: [cells]}."""
    lines = (tmp_path / "doc" / "datasheet_rows.rst").read_text().splitlines()
    rows, current = {}, None
    for line in lines:
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0].split()[0]] = current
        elif line.startswith("     - "):
            current.append(line[7:])
    return rows


def one_line_failure(capsys, words):
    error = capsys.readouterr().err.strip()
    assert error.startswith("datasheet: ") and "\n" not in error
    assert words in error


# WORST FIGURE

@pytest.mark.parametrize("values", [[(385.0, "ss_hot"), (300.0, "tt")], [(300.0, "tt"), (385.0, "ss_hot")]])
def test_worst_of_a_max_row_is_the_largest(values):
    assert datasheet.worst(row(high=300), values) == (385.0, "ss_hot")


@pytest.mark.parametrize("values", [[(72.0, "ff_hot"), (16.3, "tt")], [(16.3, "tt"), (72.0, "ff_hot")]])
def test_worst_of_a_min_row_is_the_smallest(values):
    assert datasheet.worst(row(low=45), values) == (16.3, "tt")


@pytest.mark.parametrize("values", [[(0.93, "ff_cold"), (0.86, "ss_hot")], [(0.86, "ss_hot"), (0.93, "ff_cold")]])
def test_worst_of_a_band_row_is_farthest_from_the_middle(values):
    assert datasheet.worst(row(0.882, 0.918), values) == (0.86, "ss_hot")


@pytest.mark.parametrize("values", [[(44.0, "ss_cold"), (16.0, "ff_hot")], [(16.0, "ff_hot"), (44.0, "ss_cold")]])
def test_worst_of_a_band_row_inside_the_band(values):
    assert datasheet.worst(row(1, 62), values) == (16.0, "ff_hot")


# TABLE

def test_table_rows(run, tmp_path):
    assert make(run, tmp_path) == 0
    text = (tmp_path / "doc" / "datasheet_rows.rst").read_text()
    assert text.splitlines()[0].startswith(".. Written by scripts/datasheet.py from CI run of commit 1234abc")
    rows = table(tmp_path)
    assert rows["function"][1:] == ["0.882 to 0.918 V", "0.8962 V (tt, 100 uA)", "0.8895 V", "ss_hot, 100 uA",
                                    "met", "extracted core"]
    assert rows["undershoot"][1:] == ["at most 300 mV", "250.2 mV", "385.1 mV", "ss_hot", "missed", "extracted core"]
    assert rows["vout_1ma_mismatch"][4] == "tt, sample 2 of 2"
    assert rows["calibrated_code"][0] == "calibrated_code (own)"
    assert rows["calibrated_code"][3:5] == ["16", "ff_cold"]
    assert rows["logic_bench"][4:] == ["no corner", "met", "RTL"]
    assert rows["model_undershoot"][3:] == ["no figure", "there is no [[bench]] model", "missed",
                                           "model against extracted core"]


def test_min_row_with_a_corner_that_gave_no_figure(run, tmp_path):
    assert make(run, tmp_path) == 0
    assert table(tmp_path)["phase_margin"][1:] == ["at least 45 deg", "16.3 deg", "no figure",
                                                   "no figure at ff_cold, iload 100 uA", "missed", "extracted core"]


def test_stretch_row(run, tmp_path):
    assert make(run, tmp_path) == 0
    assert table(tmp_path)["ground_current_stretch"][1:] == ["at most 12 uA", "14.6 uA", "14.6 uA",
                                                             "tt, iload 100 uA", "stretch, missed", "extracted core"]


def test_curves_are_drawn(run, tmp_path):
    assert make(run, tmp_path) == 0
    for name in ("load_step", "startup", "line", "loop_gain"):
        assert matplotlib.image.imread(tmp_path / "doc" / f"datasheet_{name}.png").shape[:2] == (400, 640)
    captions = (tmp_path / "doc" / "datasheet_curves.rst").read_text()
    assert "at tt and ss_hot" in captions and captions.count("From CI run of commit 1234abc") == 4


# README

def test_readme_table_goes_between_the_markers(run, tmp_path):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "datasheet_readme.md", readme)
    assert make(run, tmp_path, "--readme", str(readme)) == 0
    text = readme.read_text()
    head, rest = text.split(datasheet.README_START + "\n")
    inside, tail = rest.split(datasheet.README_END + "\n")
    assert head == "# Regulator\n\nText above the table.\n\n"
    assert tail == "\nText below the table.\n"
    assert "| old | old |" not in inside
    assert "| undershoot | at most 300 mV | 250.2 mV | 385.1 mV | ss_hot | missed | extracted core |" in inside
    assert "from CI run of commit 1234abc" in inside

    assert make(run, tmp_path, "--readme", str(readme)) == 0
    assert readme.read_text() == text


@pytest.mark.parametrize("marker", [datasheet.README_START, datasheet.README_END])
def test_readme_without_a_marker_fails(run, tmp_path, capsys, marker):
    readme = tmp_path / "README.md"
    original = (CASES / "datasheet_readme.md").read_text().replace(marker + "\n", "")
    readme.write_text(original)
    assert make(run, tmp_path, "--readme", str(readme)) == 1
    one_line_failure(capsys, "the README needs")
    assert readme.read_text() == original


def test_without_readme_option_no_readme_is_written(run, tmp_path):
    assert make(run, tmp_path) == 0
    assert not (tmp_path / "README.md").exists()


# BROKEN INPUTS

def test_missing_folder_fails(tmp_path, capsys):
    assert make(tmp_path / "nothing", tmp_path) == 1
    one_line_failure(capsys, "does not exist")


def test_missing_values_fails(run, tmp_path, capsys):
    (run / "spec" / "values.csv").unlink()
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "values.csv")


def test_garbled_values_fail(run, tmp_path, capsys):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("undershoot,ss_hot,385.1,", "undershoot,ss_hot,,"))
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "undershoot has no number")


def test_garbled_report_fails(run, tmp_path, capsys):
    path = run / "report.json"
    path.write_text(path.read_text()[:200])
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "is not JSON")


def test_missing_report_fails(run, tmp_path, capsys):
    (run / "report.json").unlink()
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "report.json")


def test_row_with_no_figure_and_no_reason_fails(run, tmp_path, capsys):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("undershoot,")))
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "row undershoot has no figure")


def test_row_that_the_report_does_not_judge_fails(run, tmp_path, capsys):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "calibrated_code"]
    path.write_text(json.dumps(report))
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "does not judge row calibrated_code")


def test_data_file_with_a_missing_column_fails(run, tmp_path, capsys):
    path = run / "spec" / "startup" / "tt" / "startup.txt"
    path.write_text(path.read_text().replace("ibias", "iother"))
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "no column 'ibias'")


def test_missing_data_file_fails(run, tmp_path, capsys):
    (run / "spec" / "load_step" / "ss_hot" / "load_step.txt").unlink()
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "load_step.txt")


def test_row_whose_runs_gave_no_value_reads_as_missed(run, tmp_path):
    """signoff gives a row the status error when some of its runs printed no figure."""
    path = run / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "phase_margin":
            item["status"] = "error"
    path.write_text(json.dumps(report))
    assert make(run, tmp_path) == 0
    assert table(tmp_path)["phase_margin"][5] == "missed"


def test_row_with_an_unknown_status_fails(run, tmp_path, capsys):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][0]["status"] = "skipped"
    path.write_text(json.dumps(report))
    assert make(run, tmp_path) == 1
    one_line_failure(capsys, "the status 'skipped'")
