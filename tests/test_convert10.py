"""The 10-bit convert bench's figures (measure/post.py convert10, measure/static.py at full = 1023):
known answers on synthetic waveforms, the worst picked whichever code or sign holds it, missing
and garbled readings fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import stimulus as stim  # noqa: E402
from measure import MeasureError, post, static  # noqa: E402
import synth  # noqa: E402

CODES = stim.sequences()["convert10"]
UNIT10 = 6e-3 / 1023
LSB = 2 * UNIT10                 # differential: one code moves outp up and outn down by a unit each
TOTAL = 1023 * UNIT10


def record(level):
    wave, _ = synth.record(CODES, level, total=TOTAL)
    return wave


# ---- THE SEQUENCE
def test_sequence_reads_the_codes_with_both_ends_twice():
    body = CODES[stim.LEAD_IN:]
    assert set(body) == {0, 1, 31, 32, 511, 512, 1022, 1023}
    assert body[:2] == [0, 1023] and body[-2:] == [0, 1023]
    assert CODES[:stim.LEAD_IN] == [0] * stim.LEAD_IN
    assert stim.pins("convert10") == (10, 6) and stim.pins("convert") == (8, 5)


def test_include_plays_ten_data_pins_and_six_index_pins():
    text = stim.include("convert10", CODES, stim.test_modes()["convert10"])
    assert "Vd9 d9_src" in text and "Vd10 " not in text
    assert "Vti5 ti5_src" in text and "Vti6 " not in text
    eight = stim.include("convert", stim.sequences()["convert"], stim.test_modes()["convert"])
    assert "Vd8 " not in eight and "Vti5 " not in eight


def test_include_refuses_a_code_outside_the_converter():
    with pytest.raises(ValueError):
        stim.include("convert", [0, 256], [(0, 0), (0, 0)])
    with pytest.raises(ValueError):
        stim.include("convert10", [0, 1024], [(0, 0), (0, 0)])


# ---- STATIC FIGURES AT FULL = 1023
def test_levels_and_steps_known_answer():
    codes = [0, 1023, 1, 31, 32, 511, 512, 1022]
    values = np.array(codes, float) * 2.0 + 7.0
    values[codes.index(32)] += 2.0 * 0.25          # code 32 a quarter LSB high
    error, lsb = static.endpoint_error(codes, values, full=1023)
    assert lsb == pytest.approx(2.0) and error == pytest.approx(0.25)
    inl = static.levels(codes, values, 2.0, full=1023)
    assert inl[32] == pytest.approx(0.25) and inl[31] == pytest.approx(0.0) and inl[1023] == pytest.approx(0.0)
    steps = static.step_dnl(codes, values, 2.0, full=1023)
    assert sorted(steps) == [0, 31, 511, 1022]
    assert steps[31] == pytest.approx(0.25) and steps[0] == pytest.approx(0.0)
    # the ideal LSB half the endpoint one: every level doubles its code
    assert static.levels(codes, values, 1.0, full=1023)[512] == pytest.approx(512.0)


def test_full_defaults_to_the_8bit():
    codes = [0, 255, 128]
    values = np.array([0.0, 255.0, 128.5])
    assert static.endpoint_error(codes, values) == (pytest.approx(0.5), pytest.approx(1.0))
    with pytest.raises(MeasureError, match="1023"):
        static.endpoint_error(codes, values, full=1023)          # no 1023 read


@pytest.mark.parametrize("codes, values, match", [
    ([0, 1, 31], [0.0, 1.0, 31.0], "1023"),                      # no top endpoint
    ([0, 1023, 1024], [0.0, 1023.0, 1024.0], "outside"),         # a code beyond the converter
    ([0, 1023, 31], [0.0, 1023.0, float("nan")], "finite"),      # a garbled reading
    ([0, 1023, 31], [0.0, -1023.0, 31.0], "rise"),               # outputs swapped
    ([0, 1023], [0.0, 1023.0, 5.0], "differ"),                    # readings and codes out of step
])
def test_bad_readings_fail(codes, values, match):
    with pytest.raises(MeasureError, match=match):
        static.endpoint_error(codes, np.array(values), full=1023)


def test_step_dnl_needs_adjacent_codes():
    with pytest.raises(MeasureError, match="adjacent"):
        static.step_dnl([0, 31, 1023], np.array([0.0, 31.0, 1023.0]), 1.0, full=1023)
    with pytest.raises(MeasureError, match="positive"):
        static.levels([0, 1023], np.array([0.0, 1023.0]), 0.0, full=1023)


# ---- THE BENCH'S FIGURES
def test_convert10_known_answer():
    wave = record(lambda c: (c + (0.3 if c == 512 else 0.0)) * LSB)
    got = post.convert10(wave, CODES)
    assert got["error_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert got["dnl_lsb"] == pytest.approx(0.3, abs=1e-6)            # 511 -> 512
    assert got["dnl_511_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert got["dnl_0_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert got["inl_512_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert got["drift_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert got["lsb_ua"] == pytest.approx(UNIT10 * 1e6, rel=1e-6)
    assert got["fullscale_ma"] == pytest.approx((TOTAL + 1023 * LSB) / 2 * 1e3, rel=1e-6)
    # ideal and endpoint LSB agree here: the full scale is the ideal 6 mA a side
    assert got["ideal_512_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_convert10_against_the_ideal_sees_a_gain_error():
    # 1% more current a code: the endpoint line absorbs it, the ideal line shows 1% of each code
    wave = record(lambda c: 1.01 * c * LSB)
    got = post.convert10(wave, CODES)
    assert got["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert got["ideal_1023_lsb"] == pytest.approx(10.23, rel=1e-6)
    assert got["inl_ideal_lsb"] == pytest.approx(10.23, rel=1e-6)
    assert got["dnl_ideal_511_lsb"] == pytest.approx(0.01, abs=1e-6)
    assert got["lsb_ua"] == pytest.approx(1.01 * UNIT10 * 1e6, rel=1e-6)


@pytest.mark.parametrize("code, size", [(31, 0.4), (31, -0.4), (1022, 0.4), (1, -0.4)])
def test_convert10_picks_the_worst_whichever_code_or_sign(code, size):
    other = 32 if code != 32 else 511
    wave = record(lambda c: (c + (size if c == code else 0.0) + (0.1 if c == other else 0.0)) * LSB)
    got = post.convert10(wave, CODES)
    assert got["error_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert got[f"inl_{code}_lsb"] == pytest.approx(size, abs=1e-6)


def test_convert10_drift_between_the_start_and_end_reads():
    first_zero = stim.LEAD_IN
    wave, _ = synth.record(CODES, lambda c: c * LSB, total=TOTAL,
                           by_position=lambda j: 0.2 * LSB if j == first_zero else None)
    got = post.convert10(wave, CODES)
    # the endpoint line runs through the mean of the two zeros: 1023 codes span 1022.9 code steps
    assert got["drift_lsb"] == pytest.approx(0.2 * 1023 / 1022.9, rel=1e-9)


def test_convert10_with_a_lost_clock_edge_fails():
    wave = record(lambda c: c * LSB)
    t = wave["time"]
    cut = t > t[-1] - 12e-9
    wave["clkpin"] = np.where(cut, 1.2, wave["clkpin"])           # the clock stops high near the end
    with pytest.raises(MeasureError):
        post.convert10(wave, CODES)


def test_post_reads_the_convert10_file(tmp_path, capsys):
    wave = record(lambda c: c * LSB)
    with open(tmp_path / "convert10.dat", "w") as handle:
        handle.write("time clkpin ip in\n")
        for row in zip(wave["time"], wave["clkpin"], wave["ip"], wave["in"]):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    assert post.main(["convert10", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "error_lsb = " in out and "dnl_511_lsb = " in out
    (tmp_path / "convert10.dat").write_text("time clkpin ip in\n0 1 2\n")
    assert post.main(["convert10", "--dir", str(tmp_path)]) == 1
