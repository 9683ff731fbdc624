"""docs/results.py: the README's table picks each row's worst figure and fails without a run."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import results  # noqa: E402


def rows(*numbers):
    return [{"value": str(n), "where": f"c{i}", "netlist": "schematic"} for i, n in enumerate(numbers)]


@pytest.mark.parametrize("numbers", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_of_a_max_row_in_both_orders(numbers):
    value, row = results.worst({"max": 0.5}, rows(*numbers))
    assert value == 0.7


@pytest.mark.parametrize("numbers", [(40.0, 60.0), (60.0, 40.0)])
def test_worst_of_a_min_row_in_both_orders(numbers):
    value, row = results.worst({"min": 55}, rows(*numbers))
    assert value == 40.0


def test_met_reads_both_bounds():
    assert results.met({"min": 5.88, "max": 6.12}, 6.0)
    assert not results.met({"min": 5.88, "max": 6.12}, 6.2)
    assert not results.met({"min": 5.88, "max": 6.12}, 5.8)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.values(tmp_path)


def test_core_minutes_sums_every_run():
    times = {"dac: ramp": [("tt s1", 600.0), ("tt s2", 1200.0)], "dac_array: array": [("tt s1", 60.0)]}
    assert results.core_minutes(times) == pytest.approx(31.0)


def test_rows_of_each_configuration_read_their_own_limits(tmp_path):
    found = {"array_dnl": [{"value": "0.3", "where": "tt", "netlist": "extracted"}]}
    lines = results.config_rows("dac_array", found, {})
    assert len(lines) == 1 and "array_dnl" in lines[0] and "met" in lines[0] and "extracted" in lines[0]
    lines = results.config_rows("dac_array", {"array_dnl": [{"value": "0.7", "where": "tt", "netlist": "extracted"}]}, {})
    assert "not met" in lines[0]


def test_wall_time_runs_from_first_file_to_last_and_leaves_links_out(tmp_path):
    import os
    folder = tmp_path / "spec" / "ramp" / "tt_1p20V_27C_sample_1"
    folder.mkdir(parents=True)
    target = tmp_path / "dac_decoder.vvp"
    target.write_text("")
    os.utime(target, (1000.0, 1000.0))
    for name, stamp in (("run.sp", 5000.0), ("run.log", 5600.0)):
        (folder / name).write_text("")
        os.utime(folder / name, (stamp, stamp))
    (folder / "cosim1").symlink_to(target)
    assert results.wall_times(tmp_path) == {"ramp": [("tt_1p20V_27C_sample_1", 600.0)]}


def test_no_run_folders_give_no_wall_times(tmp_path):
    assert results.wall_times(tmp_path) == {}


def test_model_figures_are_labelled_model_and_others_keep_their_netlist():
    found = {"inl_model": [{"value": "0.2", "where": "tt", "netlist": "schematic"}],
             "dnl": [{"value": "0.1", "where": "tt", "netlist": "schematic"}]}
    lines = results.config_rows("dac", found, {})
    inl = next(line for line in lines if line.startswith("| inl_model "))
    dnl = next(line for line in lines if line.startswith("| dnl "))
    assert "| model |" in inl and "schematic" not in inl
    assert "| schematic |" in dnl
