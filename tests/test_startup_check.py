"""benches/startup.sp's settling, worse-order pick and vref-absent reading, run as copies on waveforms of
known answer (sizing/design/bias_startup_check.sp; the answers are in its header)."""

import pytest

from test_bench_arithmetic import ROOT, copies, simulate as run


@pytest.fixture(scope="module")
def cases():
    done, found = run(ROOT / "sizing/design/bias_startup_check.sp")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return found


def test_copies_cover_the_settling_the_pick_and_the_late_reading():
    blocks = [block for bench, block in copies("sizing/design/bias_startup_check.sp")]
    assert any("let err = abs(itot / iref - 1) - 0.01" in block for block in blocks)
    assert any('echo "settle_us = $&sw"' in block for block in blocks)
    assert any('echo "vref_absent_ma = $&iabs"' in block for block in blocks)


def test_worse_order_first(cases):
    assert cases[1]["settle_us"] == pytest.approx(3.9091, rel=1e-3)
    assert cases[1]["settle_drvdd_last_us"] == pytest.approx(3.6913, rel=1e-3)
    assert cases[1]["final_op_ratio"] == pytest.approx(1.0, abs=2e-4)
    assert cases[1]["worse"] == 1


def test_worse_order_second(cases):
    assert cases[4]["settle_us"] == pytest.approx(3.9091, rel=1e-3)
    assert cases[4]["settle_drvdd_first_us"] == pytest.approx(3.6913, rel=1e-3)
    assert cases[4]["final_op_ratio"] == pytest.approx(1.0, abs=2e-4)
    assert cases[4]["worse"] == 2


def test_late_reference_counted_from_its_start(cases):
    assert cases[2]["late_settle_us"] == pytest.approx(3.9076, rel=1e-3)
    assert cases[2]["vref_absent_ma"] == pytest.approx(0.001, rel=1e-3)


def test_two_percent_off_the_operating_point_gives_no_figure(cases):
    assert set(cases[3]) == {"worse"}, "ending 2% high or 2% low must print no figure"


def test_inside_one_percent_passes_with_its_time(cases):
    assert cases[5]["settle_us"] == pytest.approx(4.5910, rel=1e-3)
    assert cases[5]["final_op_ratio"] == pytest.approx(0.995, abs=2e-4)
    assert cases[5]["worse"] == 1


def test_one_order_off_leaves_settle_us_missing(cases):
    assert "settle_us" not in cases[6] and "final_op_ratio" not in cases[6]
    assert cases[6]["settle_drvdd_first_us"] == pytest.approx(3.9091, rel=1e-3)


def test_missing_output_current_fails(tmp_path):
    text = (ROOT / "sizing/design/bias_startup_check.sp").read_text()
    deck = tmp_path / "startup_check_no_vmn.sp"
    deck.write_text(text.replace("vmn 0 w 0\n", "rmn 0 w 0.001\n"))
    done, _ = run(deck)
    assert done.returncode != 0, "a deck without the outn ammeter must fail"
