import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_frequencies_in_order():
    values = figures.read_values(CASES / "values.csv")
    assert figures.cell(values["qce"]) == "3 / 5"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_by_magnitude(order):
    values = figures.read_values(CASES / "values.csv")
    assert figures.cell(values["slave_match"][::order]) == "-9 (worst of 2, sample 1)"


def test_missing_corner_is_not_measured():
    values = figures.read_values(CASES / "values.csv")
    spec = {"name": "range_low", "about": "spare", "min": 1, "unit": "steps"}
    text = figures.table(values, {"spec": [spec]})
    assert text.splitlines()[-3:] == ["     - 4.5", "     - 1.5", "     - not measured"]


def test_garbled_place_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nqce,tt at 300 MHz,3.0\n")
    with pytest.raises(figures.FigureError):
        figures.read_values(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nqce,tt,three\n")
    with pytest.raises(figures.FigureError):
        figures.read_values(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(figures.FigureError):
        figures.read_values(path)


def test_mismatch_row_at_typical_only():
    values = figures.read_values(CASES / "values.csv")
    spec = {"name": "slave_match", "about": "match", "min": -25, "max": 25, "unit": "ps", "samples": 2}
    text = figures.table(values, {"spec": [spec]})
    assert text.splitlines()[-3:] == ["     - -9 (worst of 2, sample 1)", "     - ", "     - "]
