"""Tests of the production test procedure (prodtest/): known segment errors, the output-resistance
correction against its closed form, worst codes in both orders, and missing, garbled and drifted
readings, which must fail. Inputs are the readings files in tests/cases/prodtest_*.txt (each
says in its comment lines what part it describes); variants are edited copies of them."""
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from prodtest.cli import main, read_readings
from prodtest.procedure import (UNITS, DriftedReading, GarbledReading, MissingReading, Readings,
                                evaluate, groups_on)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
IU = 23.53e-6                       # the cases' unit current


def case(name):
    return read_readings(CASES / f"prodtest_{name}.txt")


def edited(tmp_path, name, old, new):
    """A copy of a case with the line matching regular expression `old` replaced by `new`
    (None: deleted)."""
    lines = (CASES / f"prodtest_{name}.txt").read_text().splitlines()
    hits = [k for k, line in enumerate(lines) if re.fullmatch(old, line)]
    assert len(hits) == 1, f"{old!r} matches {len(hits)} lines of {name}"
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = new
    path = tmp_path / f"{name}_edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- the procedure's inputs against the design

def test_units_per_group_are_dac_top_weights():
    text = (ROOT / "spice" / "dac_top.sp").read_text()
    weight = {name: int(w) for name, w in re.findall(r"^X(sl_\w+)\s.*\bwt=(\d+)", text, re.M)}
    from_top = tuple(weight[f"sl_seg{i}"] for i in range(15)) + tuple(weight[f"sl_bin{j}"] for j in range(4))
    assert from_top == UNITS


@pytest.mark.parametrize("code,groups", [(0, ()), (1, (15,)), (15, (15, 16, 17, 18)), (16, (0,)),
                                         (0x5A, (0, 1, 2, 3, 4, 16, 18)), (255, tuple(range(19)))])
def test_groups_on_follow_the_decoder(code, groups):
    # rtl/dac_decoder.sv: seg[i] = d[7:4] > i (test index i), bin[j] = d[j] (test index 15 + j)
    assert groups_on(code) == groups


# ---- known answers

def test_ideal_part_with_infinite_rout_has_no_error():
    result = evaluate(case("ideal"))
    assert np.abs(result.inl).max() < 1e-9 and np.abs(result.dnl).max() < 1e-9
    assert result.lsb == pytest.approx(IU, rel=1e-9)
    assert result.currents[0] == pytest.approx(1e-9, rel=1e-6)      # the zero reading is the offset


def test_segment_and_bit_errors_known_answer():
    # segment 5 +1% = +0.16 LSB from code 96 on; bit 3 -2% = -0.16 LSB wherever bit 3 is set;
    # they cancel at full scale, so the endpoint line is the units' own line
    result = evaluate(case("segment_errors"))
    inl, dnl = result.inl, result.dnl
    assert inl[96] == pytest.approx(0.16, abs=1e-6)      # segment 5 on, bit 3 clear
    assert inl[100] == pytest.approx(0.16, abs=1e-6)
    assert inl[95] == pytest.approx(-0.16, abs=1e-6)     # 0x5f: segment 5 off, bit 3 set
    assert inl[8] == pytest.approx(-0.16, abs=1e-6)
    assert inl[104] == pytest.approx(0.0, abs=1e-6)      # both
    assert np.abs(inl).max() == pytest.approx(0.16, abs=1e-6)
    assert dnl[96] == pytest.approx(0.32, abs=1e-6)      # 95 -> 96: +0.16 on, -0.16 off
    assert dnl[8] == pytest.approx(-0.16, abs=1e-6) and dnl[200] == pytest.approx(-0.16, abs=1e-6)
    assert dnl[16] == pytest.approx(0.16, abs=1e-6) and dnl[112] == pytest.approx(0.16, abs=1e-6)
    assert dnl[97] == pytest.approx(0.0, abs=1e-6)
    assert result.dnl_worst == (96, pytest.approx(0.32, abs=1e-6))
    assert result.repeat_lsb == pytest.approx(0.0, abs=1e-6)


def test_rout_correction_matches_closed_form():
    # ideal units of I_u (1 - V / (I_u R_out)) into 25 ohm: I(c) = c I_u / (1 + a c), a = 25 / 2e6,
    # whose INL from the endpoint line is a c (255 - c) / (1 + a c)
    result = evaluate(case("rout_2meg"))
    a = 25 / 2e6
    c = np.arange(256)
    want = a * c * (255 - c) / (1 + a * c)
    assert result.inl == pytest.approx(want, abs=1e-6)
    assert result.dnl[1:] == pytest.approx(np.diff(want), abs=1e-6)
    assert result.inl_worst == (127, pytest.approx(0.2029, abs=1e-4))   # a 127 128 / 1.0016: outp bows up
    assert result.closure_lsb == pytest.approx(0.0, abs=1e-6)


def test_rout_correction_is_needed_and_uncorrected_readings_count_as_drift():
    readings = dataclasses.replace(case("rout_2meg"), rout=math.inf)
    with pytest.raises(DriftedReading):
        evaluate(readings)
    # the groups, read near 9 mV, sum past full scale read at 150 mV by
    # (1 + 255 a) sum_g w_g / (1 + a w_g) - 255 ~ a (255^2 - sum_g w_g^2) = 0.76 LSB at 2 Mohm
    a = 25 / 2e6
    excess = (1 + 255 * a) * sum(w / (1 + a * w) for w in UNITS) - 255
    assert excess == pytest.approx(0.7637, abs=2e-3)
    result = evaluate(readings, closure_lsb=math.inf)
    assert result.closure_lsb == pytest.approx(excess, abs=1e-6)
    # read without the correction the curve is flat but for the bits, read nearer 0 V than the
    # segments: their units look 0.010% to 0.019% larger, far below the 0.76 LSB excess
    assert np.abs(result.inl).max() < 0.01


@pytest.mark.parametrize("name,dnl_code,dnl_other,inl_code,inl_value", [
    ("worst_a", 176, 64, 175, 0.26997),    # segment 3 +0.16 LSB at code 64, segment 10 -0.32 at 176
    ("worst_b", 64, 176, 64, -0.28002)])   # segment 3 -0.32 LSB at code 64, segment 10 +0.16 at 176
def test_worst_codes_in_both_orders(name, dnl_code, dnl_other, inl_code, inl_value):
    # both cases: segments sum 0.16 LSB low, so LSB = 254.84 / 255 units;
    # DNL = 0.68 x 255 / 254.84 - 1 = -0.3196 at the 2% segment, 1.16 x 255 / 254.84 - 1 = +0.1607
    # at the 1% one; INL(c) = (255 e(c) + 0.16 c) / 254.84, e(c) the segments' error on at c
    result = evaluate(case(name))
    assert result.dnl_worst == (dnl_code, pytest.approx(-0.31957, abs=1e-4))
    assert result.dnl[dnl_other] == pytest.approx(0.16073, abs=1e-4)
    assert result.inl_worst == (inl_code, pytest.approx(inl_value, abs=1e-4))


# ---- missing, garbled and drifted readings fail

def test_missing_group_reading_fails():
    with pytest.raises(MissingReading, match="test index 11"):
        evaluate(case("missing"))


@pytest.mark.parametrize("line", ["zero = .*", "full = .*", "rload = .*", "rout = .*"])
def test_missing_named_reading_fails(tmp_path, line):
    with pytest.raises(MissingReading, match=line.split()[0]):
        evaluate(read_readings(edited(tmp_path, "ideal", line, None)))


def test_garbled_group_reading_fails():
    with pytest.raises(GarbledReading, match="test index 4"):
        evaluate(case("garbled"))


@pytest.mark.parametrize("old,new", [
    ("3 .*", "3 nan"),                       # NaN
    ("3 .*", "3 inf"),                       # not finite
    ("3 .*", "3 -0.00037648"),               # negative: a group only adds current
    ("15 .*", "15 1e-9"),                    # not above the zero reading
    ("3 .*", "4 0.000376481"),               # index 4 twice (and 3 missing: twice is seen first)
    ("18 .*", "19 0.000188241"),             # no such test index
    ("18 .*", "x18 0.000188241"),            # index not an integer
    ("18 .*", "18 0.000188241 A"),           # neither form
    ("zero = .*", "zero = -1e-6"),           # zero reading negative (-0.04 LSB)
    ("zero = .*", "zero = abc"),
    ("full = .*", "full = 1e-9"),            # full scale not above zero
    ("rout = .*", "rout = 0"),
    ("rout = .*", "rout = -inf"),
    ("rload = .*", "rload = -25"),
    ("rload = .*", "rload = 25\nrload = 25"),   # a name twice
    ("rload = .*", "rload = 25\nrl = 25"),      # an unknown name
    ("rload = .*", "rload = 25\nunits = 16 16 1 2 4 8"),   # unit counts: not 19
    ("rload = .*", "rload = 25\nunits = " + " ".join(["16"] * 15 + ["1", "2", "4", "x"])),
])
def test_garbled_reading_fails(tmp_path, old, new):
    with pytest.raises(GarbledReading):
        evaluate(read_readings(edited(tmp_path, "ideal", old, new)))


@pytest.mark.parametrize("groups,error", [
    ({g: (w * IU) for g, w in enumerate(UNITS) if g != 7}, MissingReading),
    ([(g, w * IU) for g, w in enumerate(UNITS)] + [(7, 16 * IU)], GarbledReading),     # duplicated index
    ({**{g: w * IU for g, w in enumerate(UNITS)}, 3: None}, MissingReading),
    ({**{g: w * IU for g, w in enumerate(UNITS)}, 3: "fast"}, GarbledReading),
    ({**{g: w * IU for g, w in enumerate(UNITS)}, 3: float("nan")}, GarbledReading),
    ([(3.0 if g == 3 else g, w * IU) for g, w in enumerate(UNITS)], GarbledReading),   # float index
])
def test_python_inputs_missing_or_garbled_fail(groups, error):
    with pytest.raises(error):
        evaluate(Readings(groups=groups, zero=0.0, full=255 * IU, rload=25, rout=math.inf))


def test_drifted_group_reading_fails():
    with pytest.raises(DriftedReading, match=r"\+0\.3 LSB"):
        evaluate(case("drifted"))
    # the same reading 0.05 LSB high stays within the 0.1 LSB closure and moves INL by that much
    readings = case("drifted")
    groups = dict(readings.groups)
    groups[9] = 1e-9 + 16 * IU + 0.05 * IU
    result = evaluate(dataclasses.replace(readings, groups=groups))
    assert result.closure_lsb == pytest.approx(0.05, abs=1e-6)
    # segment 9 is on from code 160: INL(c) = (255 x 0.05 [c >= 160] - 0.05 c) / 255.05
    assert result.inl_worst == (159, pytest.approx(-0.05 * 159 / 255.05, abs=1e-6))


def test_drifted_low_group_reading_fails(tmp_path):
    path = edited(tmp_path, "drifted", "9 .*", f"9 {1e-9 + 16 * IU - 0.3 * IU!r}")
    with pytest.raises(DriftedReading, match=r"-0\.3 LSB"):
        evaluate(read_readings(path))


def test_full_scale_read_again_drifted_fails():
    with pytest.raises(DriftedReading, match="full read again"):
        evaluate(case("drifted_end"))


@pytest.mark.parametrize("moved,fails", [(0.05, False), (-0.15, True)])
def test_zero_read_again_drift_tolerance(tmp_path, moved, fails):
    path = edited(tmp_path, "ideal", "zero = .*", f"zero = 1e-9\nzero_end = {1e-9 + moved * IU!r}")
    if fails:
        with pytest.raises(DriftedReading, match="zero read again"):
            evaluate(read_readings(path))
    else:
        assert evaluate(read_readings(path)).repeat_lsb == pytest.approx(abs(moved), abs=1e-6)


def test_failures_are_measure_errors():
    assert issubclass(MissingReading, MeasureError) and issubclass(DriftedReading, MeasureError)


# ---- command line

def test_command_prints_figures(capsys):
    assert main([str(CASES / "prodtest_segment_errors.txt")]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["dnl_lsb"]) == pytest.approx(0.32, abs=1e-5)
    assert int(out["dnl_worst_code"]) == 96
    assert float(out["inl_lsb"]) == pytest.approx(0.16, abs=1e-5)
    assert {"inl_worst_code", "inl_at_worst_lsb", "dnl_at_worst_lsb", "closure_lsb"} <= set(out)


@pytest.mark.parametrize("name,reason", [("missing", "MissingReading"), ("garbled", "GarbledReading"),
                                         ("drifted", "DriftedReading"), ("drifted_end", "DriftedReading")])
def test_command_exits_nonzero_with_the_reason(capsys, name, reason):
    assert main([str(CASES / f"prodtest_{name}.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and reason in captured.err


def test_command_fails_on_an_unreadable_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.txt")]) == 2
    assert "can't read" in capsys.readouterr().err


def test_command_runs_as_a_module():
    run = subprocess.run([sys.executable, "-m", "prodtest", str(CASES / "prodtest_missing.txt")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "test index 11" in run.stderr
