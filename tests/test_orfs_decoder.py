"""flow/orfs_decoder.py: reading the stock flow's figures.

On sample logs written for these tests (tests/cases/flow_*.txt): known slacks and violation
counts, the worst over the corners whichever corner holds it, and a missing report, a missing
line or a garbled line, each of which must fail. The flow itself is not run here.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import orfs_decoder as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def test_sta_known_slacks():
    assert flow.parse_sta(text("flow_sta_slow.txt")) == (2.3417, 0.1862)


def test_sta_negative_and_exponent():
    sample = text("flow_sta_slow.txt").replace("worst slack max 2.3417", "worst slack max -0.0412")
    sample = sample.replace("worst slack min 0.1862", "worst slack min 1.5e-02")
    assert flow.parse_sta(sample) == (-0.0412, 0.015)


def test_sta_setup_and_hold_not_swapped():
    """The hold marker's number is the hold slack, whichever marker comes first."""
    lines = text("flow_sta_slow.txt").splitlines()
    setup, hold = lines.index("pyrite-sta setup"), lines.index("pyrite-sta hold")
    swapped = lines[:setup] + lines[hold:hold + 3] + lines[setup:hold] + lines[hold + 3:]
    assert flow.parse_sta("\n".join(swapped)) == (2.3417, 0.1862)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 2.3417", "worst slack max INF"),    # unconstrained: no path timed
    ("worst slack max 2.3417", "worst slack max 2.3417 ns"),
    ("worst slack max 2.3417", "worst slack max"),
    ("worst slack max 2.3417", "worst slack min 2.3417"),  # a hold figure where setup belongs
    ("worst slack max 2.3417", "worst slack 2.3417"),
    ("worst slack max 2.3417", ""),                       # no slack line after the marker
    ("pyrite-sta hold", "pyrite-sta hld"),             # a marker missing
    ("pyrite-sta setup", "pyrite-sta setup\npyrite-sta setup"),
])
def test_sta_missing_or_garbled_fails(old, new):
    sample = text("flow_sta_slow.txt").replace(old, new, 1)
    with pytest.raises(flow.FlowError):
        flow.parse_sta(sample)


def test_sta_garbled_file_fails():
    with pytest.raises(flow.FlowError, match="unparsed hold slack"):
        flow.parse_sta(text("flow_sta_garbled.txt"))


def test_route_last_count():
    assert flow.parse_route(text("flow_route.txt")) == 0
    later = text("flow_route.txt").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.parse_route(later) == 3
    # the last count, not the least or the greatest
    order = text("flow_route.txt").replace("= 14.", "= 1.").replace("= 0.", "= 27.")
    assert flow.parse_route(order) == 27


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.", "[ERROR DRT-0073] No access point."),
    ("Number of violations = 0.", "Number of violations = -1."),
])
def test_route_incomplete_or_garbled_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.parse_route(text("flow_route.txt").replace(old, new))


def test_route_garbled_file_fails():
    with pytest.raises(flow.FlowError, match="unparsed violation count"):
        flow.parse_route(text("flow_route_garbled.txt"))


def test_route_no_count_fails():
    sample = "\n".join(line for line in text("flow_route.txt").splitlines() if "Number of violations" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route(sample)


def test_worst_over_corners_in_both_orders():
    assert flow.worst({"slow": (0.8, 0.30), "fast": (2.1, 0.05)}) == (0.8, 0.05)
    assert flow.worst({"slow": (2.1, 0.05), "fast": (0.8, 0.30)}) == (0.8, 0.05)
    assert flow.worst({"fast": (-0.2, 0.4), "slow": (0.1, -0.01)}) == (-0.2, -0.01)


def test_worst_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": (0.8, 0.3)})


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    """--report-only on a run folder with no flow results: exit 1 and say what is missing."""
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    assert flow.main(["--out", str(tmp_path), "--report-only"]) == 1
    err = capsys.readouterr()
    assert "missing" in err.err and "6_final.odb" in err.err
    assert "setup_slack_ns" not in err.out


def test_missing_or_wrong_constraints_fail(tmp_path, monkeypatch, capsys):
    """--report-only on a run folder with the final ODB and SPEF but no copy of the constraints,
    then with a copy that times the inputs from clk rising: exit 1 before any timing."""
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    results = tmp_path / "work" / "results" / flow.PLATFORM / flow.DESIGN / "base"
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef"):
        (results / name).write_text("sample\n")
    assert flow.main(["--out", str(tmp_path), "--report-only"]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "constraint.sdc").write_text(SDC.read_text().replace(" -clock_fall $non_clock_inputs", " $non_clock_inputs"))
    assert flow.main(["--out", str(tmp_path), "--report-only"]) == 1
    assert "not timed from clk falling" in capsys.readouterr().err


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_2_route.log")


# ---- the input groups, the pin timing and the constraints (G4: inputs and outputs on clk falling)

GROUP_SLACKS = {("from", "d", "setup"): 0.8731, ("from", "d", "hold"): 2.6840,
                ("from", "test_en", "setup"): 1.0425, ("from", "test_en", "hold"): 2.5510,
                ("from", "test_idx", "setup"): 0.9166, ("from", "test_idx", "hold"): 2.7302,
                ("to", "outputs", "setup"): 1.4418, ("to", "outputs", "hold"): 1.7012}
SDC = ROOT / "flow" / "orfs" / "constraint.sdc"


def test_groups_known_slacks():
    assert flow.parse_groups(text("flow_sta_groups.txt")) == GROUP_SLACKS


def test_groups_setup_and_hold_not_swapped():
    """Each line's check names its figure, in whatever order the lines come."""
    lines = text("flow_sta_groups.txt").splitlines()
    lines.reverse()
    assert flow.parse_groups("\n".join(lines)) == GROUP_SLACKS


@pytest.mark.parametrize("old, new", [
    ("pyrite-sta from d hold 2.6840", "pyrite-sta from d hold none"),         # no timed path
    ("pyrite-sta from d hold 2.6840", "pyrite-sta from d hold 2.6840 ns"),
    ("pyrite-sta from d hold 2.6840", "pyrite-sta from d hold INF"),
    ("pyrite-sta from d hold 2.6840", ""),                                    # a line missing
    ("pyrite-sta to outputs setup 1.4418", "pyrite-sta to outputs setup 1.4418\npyrite-sta to outputs setup 1.5"),
    ("pyrite-sta from test_en setup 1.0425", "pyrite-sta from rst_n setup 1.0425"),
    ("pyrite-sta from test_idx setup 0.9166", "pyrite-sta from test_idx 0.9166"),
])
def test_groups_missing_or_garbled_fails(old, new):
    sample = text("flow_sta_groups.txt").replace(old, new, 1)
    with pytest.raises(flow.FlowError):
        flow.parse_groups(sample)


def test_pin_timing_known_answer():
    """Inputs 1.0 ns at the latest, 0.3 ns at the earliest after clk falling, 5 ns period:
    d must arrive 2.5 - 1.0 - 0.8731 ns before clk rising and stay 2.5 + 0.3 - 2.6840 ns after it."""
    constraints = {"clk_period": 5.0, "in_delay_max": 1.0, "in_delay_min": 0.3, "latch_setup": 0.1, "latch_hold": 0.05}
    pins = flow.pin_timing(constraints, GROUP_SLACKS)
    assert pins["d"] == pytest.approx((0.6269, 0.1160), abs=1e-9)
    assert pins["test_en"] == pytest.approx((0.4575, 0.2490), abs=1e-9)
    assert pins["test_idx"] == pytest.approx((0.5834, 0.0698), abs=1e-9)
    # a longer period moves both by half its change, not the whole
    slower = flow.pin_timing(dict(constraints, clk_period=6.0), GROUP_SLACKS)
    assert slower["d"] == pytest.approx((1.1269, 0.6160), abs=1e-9)


def test_worst_groups_in_both_orders():
    low = GROUP_SLACKS | {("from", "d", "setup"): 0.2}
    high = GROUP_SLACKS | {("from", "d", "hold"): 0.1}
    for per_corner in ({"slow": low, "fast": high}, {"slow": high, "fast": low}):
        worst = flow.worst_groups(per_corner)
        assert worst[("from", "d", "setup")] == 0.2 and worst[("from", "d", "hold")] == 0.1
        assert worst[("to", "outputs", "setup")] == 1.4418


def test_worst_groups_needs_every_group_at_both_corners():
    with pytest.raises(flow.FlowError):
        flow.worst_groups({"slow": GROUP_SLACKS})
    short = {key: value for key, value in GROUP_SLACKS.items() if key[1] != "test_en"}
    with pytest.raises(flow.FlowError):
        flow.worst_groups({"slow": GROUP_SLACKS, "fast": short})


def test_constraints_of_the_flow():
    """The project's constraints: 200 MHz, the inputs and outputs timed from clk falling."""
    values = flow.read_constraints(SDC.read_text())
    assert values["clk_period"] == 5.0
    assert set(values) == set(flow.SDC_VARIABLES)
    assert values["in_delay_max"] >= values["in_delay_min"] >= 0


@pytest.mark.parametrize("old, new", [
    (" -clock_fall $non_clock_inputs", " $non_clock_inputs"),               # inputs from clk rising
    (" -clock_fall [all_outputs]", " [all_outputs]"),                       # outputs against clk rising
    ("set_input_delay -max $in_delay_max", "set_input_delay -max 1.0"),     # a figure beside the variable
    ("set in_delay_min 0.0", "set in_delay_min zero"),
    ("set in_delay_max 1.0", "# in_delay_max removed"),
    ("set clk_period 5.0", "set clk_period 5.0\nset clk_period 4.0"),
    ("set_input_delay -min $in_delay_min -clock clk -clock_fall $non_clock_inputs\n", ""),
    ("-clock clk -clock_fall [all_outputs]", "-clock other -clock_fall [all_outputs]"),
    ("set_input_delay -min $in_delay_min", "set_input_delay $in_delay_min"),  # both sides at the minimum
])
def test_constraints_on_the_wrong_edge_or_garbled_fail(old, new):
    sample = SDC.read_text()
    assert old in sample
    with pytest.raises(flow.FlowError):
        flow.read_constraints(sample.replace(old, new, 1))
