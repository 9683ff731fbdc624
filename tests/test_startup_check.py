"""benches/startup.sp's settling, worst-order pick and vref-absent reading, run as copies on waveforms of
known answer (tests/cases/startup_check.sp; the answers are in its header)."""

import re

import pytest

from test_bench_arithmetic import ROOT, copies, simulate as run

CHECK = "tests/cases/startup_check.sp"


@pytest.fixture(scope="module")
def cases():
    done, found = run(ROOT / CHECK)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert set(found) == set(range(1, 14)), f"cases read: {sorted(found)}"
    return found


def test_copies_cover_the_settling_the_pick_and_the_late_reading():
    blocks = [block for bench, block in copies(CHECK)]
    assert any("let err = abs(itot / iref - 1) - 0.01" in block for block in blocks)
    assert any("let held = out * (tt ge (tt[n-1] - 3e-6))" in block for block in blocks)
    assert any('echo "settle_us = $&sw"' in block for block in blocks)
    assert any('echo "settle_avdd_last_us = $&ts"' in block for block in blocks)
    assert any('echo "vref_absent_ma = $&iabs"' in block for block in blocks)


def test_bench_runs_three_us_past_the_limit():
    stops = re.findall(r"^\s*tran \S+ (\S+) 0 \S+ uic$", (ROOT / "benches/startup.sp").read_text(), re.M)
    assert sorted(stops) == ["13u", "18u"], "orders 13 us; the late case from 5 us, 13 us from there"


@pytest.mark.parametrize("case,worst,first,last,avdd", [
    (1, 1, 3.9091, 3.6913, 3.6913),
    (4, 2, 3.6913, 3.9091, 3.6913),
    (5, 3, 3.6913, 3.6913, 3.9091),
])
def test_worst_of_three_at_each_place(cases, case, worst, first, last, avdd):
    found = cases[case]
    assert found["settle_us"] == pytest.approx(3.9091, rel=1e-3)
    assert found["settle_drvdd_first_us"] == pytest.approx(first, rel=1e-3)
    assert found["settle_drvdd_last_us"] == pytest.approx(last, rel=1e-3)
    assert found["settle_avdd_last_us"] == pytest.approx(avdd, rel=1e-3)
    assert found["final_op_ratio"] == pytest.approx(1.0, abs=2e-4)
    assert found["worst"] == worst


@pytest.mark.parametrize("case,worst,figures", [
    (6, 1, (4.5910, 3.9091, 3.6913)),
    (7, 3, (3.6913, 3.9091, 4.5910)),
    (8, 2, (3.9091, 4.5910, 3.6913)),
])
def test_worst_of_three_unequal_both_ways(cases, case, worst, figures):
    found = cases[case]
    names = ("settle_drvdd_first_us", "settle_drvdd_last_us", "settle_avdd_last_us")
    for name, value in zip(names, figures):
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["settle_us"] == pytest.approx(4.5910, rel=1e-3)
    assert found["final_op_ratio"] == pytest.approx(0.995, abs=2e-4)
    assert found["worst"] == worst


def test_late_reference_counted_from_its_start(cases):
    assert cases[2]["late_settle_us"] == pytest.approx(3.9081, rel=1e-3)
    assert cases[2]["vref_absent_ma"] == pytest.approx(0.001, rel=1e-3)


def test_two_percent_off_the_operating_point_gives_no_figure(cases):
    assert set(cases[3]) == {"worst"}, "ending 2% high or 2% low must print no figure"


@pytest.mark.parametrize("case,worst,present", [
    (9, 2, {"settle_drvdd_first_us": 3.9091, "settle_avdd_last_us": 3.9091}),
    (10, 3, {"settle_drvdd_first_us": 3.9091, "settle_drvdd_last_us": 3.9091}),
])
def test_one_order_off_leaves_settle_us_missing(cases, case, worst, present):
    found = cases[case]
    assert set(found) == set(present) | {"worst"}
    for name, value in present.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["worst"] == worst


def test_entering_under_three_us_before_the_end_gives_no_figure(cases):
    found = cases[11]
    assert "settle_drvdd_first_us" not in found, "entering the band 2.89 us before the end must print nothing"
    assert found["settle_drvdd_last_us"] == pytest.approx(16.908, rel=1e-3), "3.09 us in the band gives its time"
    assert found["settle_avdd_last_us"] == pytest.approx(3.9091, rel=1e-3)
    assert "settle_us" not in found
    assert found["worst"] == 1


def test_run_short_of_three_us_past_the_limit_gives_no_figure(cases):
    assert set(cases[12]) == {"worst"}, "a run of 12.9 us must print no figure"


def test_late_run_stopped_before_the_reading_gives_nothing(cases):
    assert cases[13] == {}, "a late case that stops before 4.9 us must print no vref_absent_ma"


def test_missing_output_current_fails(tmp_path):
    text = (ROOT / CHECK).read_text()
    assert "vmn 0 w 0\n" in text
    deck = tmp_path / "startup_check_no_vmn.sp"
    deck.write_text(text.replace("vmn 0 w 0\n", "rmn 0 w 0.001\n"))
    done, _ = run(deck)
    assert done.returncode != 0, "a deck without the outn ammeter must fail"
