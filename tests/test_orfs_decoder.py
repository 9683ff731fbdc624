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


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_2_route.log")
