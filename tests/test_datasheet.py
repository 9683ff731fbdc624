"""docs/datasheet.py: the characteristics table picks each row's worst figure at each corner."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import datasheet  # noqa: E402
from measure import MeasureError  # noqa: E402


def run_with(tmp_path, rows):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"] + [",".join(r) for r in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def line_of(table, row):
    return next(line for line in table.split("\n") if line.startswith(f"| {row} |"))


@pytest.mark.parametrize("order", [(0.09, 0.21), (0.21, 0.09)])
def test_worst_of_a_max_row_at_a_corner_in_both_orders(tmp_path, order):
    run = run_with(tmp_path, [("dnl", f"tt_1p20V_27C sample {i + 1}", str(v), "LSB", "schematic")
                              for i, v in enumerate(order)])
    cells = line_of(datasheet.characteristics(run, "x"), "dnl").split("|")
    assert cells[3].strip() == "0.21" and cells[4].strip() == "-"


@pytest.mark.parametrize("order", [(60.0, 78.0), (78.0, 60.0)])
def test_worst_of_a_min_row_in_both_orders(tmp_path, order):
    run = run_with(tmp_path, [("phase_margin", "ss_1p08V_0C", str(v), "deg", "schematic") for v in order])
    cells = line_of(datasheet.characteristics(run, "x"), "phase_margin").split("|")
    assert cells[5].strip() == "60"


def test_a_row_without_figures_says_so(tmp_path):
    run = run_with(tmp_path, [("dnl", "tt_1p20V_27C sample 1", "0.1", "LSB", "schematic")])
    assert "not measured in this run" in line_of(datasheet.characteristics(run, "x"), "inl_model")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.characteristics(tmp_path, "x")
