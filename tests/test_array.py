"""Tests of the array bench's measurement (measure/array.py): known answers, both orders, bad inputs."""
from pathlib import Path

import pytest

from measure import MeasureError
from measure import array
from netlist import slots

ROOT = Path(__file__).resolve().parent.parent
UNIT = 23.5e-6
TOP = """* a cut-down dac_top: four segments of four units, two bits, the spare
.subckt top outp outn
Xs_seg0 cs3 g0 h0 outp outn dac_switch wt=4 ; slot 2
Xs_seg1 cs1 g1 h1 outp outn dac_switch wt=4
Xs_seg2 cs4 g2 h2 outp outn dac_switch wt=4
Xs_bin0 cs5 g4 h4 outp outn dac_switch wt=1
Xs_bin1 cs6 g5 h5 outp outn dac_switch wt=2
Xs_spare cs7 hi lo outp outn dac_switch wt=1
.ends top
"""
WEIGHTS = {"cs1": 4, "cs2": 4, "cs3": 4, "cs4": 4, "cs5": 1, "cs6": 2, "cs7": 1}


def array_text(weights):
    lines = [".subckt dac_array avdd vbp vbc " + " ".join(sorted(weights))]
    units = [port for port, count in weights.items() for _ in range(count)]
    lines += [f"Xu_r{k // 16:02d}_c{k % 16:02d} avdd vbp vbc {port} dac_unit" for k, port in enumerate(units)]
    return "\n".join(lines + [".ends dac_array"])


@pytest.fixture
def small(monkeypatch):
    """Codes 0..15 from 3 segments of 4 and bits of 1 and 2: FULL set to 15 for the cut-down wiring."""
    monkeypatch.setattr(array, "FULL", 15)
    monkeypatch.setattr("measure.static.FULL", 15)


def currents(errors=None):
    """Every slot at its weight in units, plus errors {port: units}."""
    errors = errors or {}
    return {p: (w + errors.get(p, 0.0)) * UNIT for p, w in WEIGHTS.items()}


# ---- known answers

def test_ideal_slots_give_no_error(small):
    got = array.figures(currents(), TOP, array_text(WEIGHTS))
    assert got["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert got["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert got["fullscale_ma"] == pytest.approx(15 * UNIT * 1e3, rel=1e-12)
    assert got["lsb_ua"] == pytest.approx(UNIT * 1e6, rel=1e-12)


def test_one_heavy_segment_known_answer(small):
    # seg1 (cs1) is 4.5 units: its step at code 8 (7 -> 8) is 4.5 - 3 = 1.5 units of 15.5 / 15
    got = array.figures(currents({"cs1": 0.5}), TOP, array_text(WEIGHTS))
    lsb = 15.5 / 15
    assert got["dnl_lsb"] == pytest.approx(1.5 / lsb - 1, rel=1e-9)
    assert got["dnl_worst_code"] == 8
    # INL peaks after the heavy segment is on: code 8 is 8.5 units, the line 8 x lsb
    assert got["inl_lsb"] == pytest.approx(abs(8.5 / lsb - 8), rel=1e-9)
    assert got["fullscale_ma"] == pytest.approx(15.5 * UNIT * 1e3, rel=1e-12)


def test_factor_of_two_in_a_slot_is_seen(small):
    # cs3 (seg0) carries twice its weight: the first segment step (3 -> 4) is 8 - 3 units
    got = array.figures(currents({"cs3": 4.0}), TOP, array_text(WEIGHTS))
    lsb = 19.0 / 15
    assert got["dnl_lsb"] == pytest.approx(5.0 / lsb - 1, rel=1e-9)
    assert got["dnl_worst_code"] == 4


def test_switching_order_follows_the_wiring(small):
    # the same error moves to code 4 when seg0 and seg1 swap ports in dac_top
    swapped = TOP.replace("Xs_seg0 cs3", "Xs_seg0 cs9").replace("Xs_seg1 cs1", "Xs_seg1 cs3") \
                 .replace("Xs_seg0 cs9", "Xs_seg0 cs1")
    plain = array.figures(currents({"cs1": 0.5}), TOP, array_text(WEIGHTS))
    moved = array.figures(currents({"cs1": 0.5}), swapped, array_text(WEIGHTS))
    assert plain["dnl_worst_code"] == 8
    assert moved["dnl_worst_code"] == 4
    assert moved["dnl_lsb"] == pytest.approx(plain["dnl_lsb"], rel=1e-9)


def test_slices_read_as_their_switches(small):
    # dac_top wires each segment and bit as a dac_slice (d clk rst_n cs ...): the cs port is 4th
    sliced = TOP
    for name, port, wt in (("seg0", "cs3", 4), ("seg1", "cs1", 4), ("seg2", "cs4", 4), ("bin0", "cs5", 1),
                           ("bin1", "cs6", 2)):
        old = next(line for line in TOP.split("\n") if line.startswith(f"Xs_{name} "))
        sliced = sliced.replace(old, f"Xsl_{name} {name} clk rst_n {port} outp outn dvdd dvss drvdd drvss "
                                     f"dac_slice wt={wt}")
    assert "dac_switch wt=4" not in sliced
    plain = array.figures(currents({"cs1": 0.5}), TOP, array_text(WEIGHTS))
    got = array.figures(currents({"cs1": 0.5}), sliced, array_text(WEIGHTS))
    assert got == plain


@pytest.mark.parametrize("first,second", [(0.3, -0.45), (-0.45, 0.3)])
def test_worst_picked_in_both_orders(small, first, second):
    got = array.figures(currents({"cs3": first, "cs4": second}), TOP, array_text(WEIGHTS))
    lsb = (15 + first + second) / 15
    steps = {4: (4 + first - 3) / lsb - 1, 12: (4 + second - 3) / lsb - 1}
    worst = max(steps, key=lambda c: abs(steps[c]))
    assert got["dnl_worst_code"] == worst
    assert got["dnl_lsb"] == pytest.approx(abs(steps[worst]), rel=1e-9)


def test_binary_bit_error_known_answer(small):
    # bit1 (cs6) 0.2 units low: step 1 -> 2 is 1.8 - 1 units, step 3 -> 4 is 4 - 2.8
    got = array.figures(currents({"cs6": -0.2}), TOP, array_text(WEIGHTS))
    lsb = 14.8 / 15
    candidates = [abs(0.8 / lsb - 1), abs(1.2 / lsb - 1)]
    assert got["dnl_lsb"] == pytest.approx(max(candidates), rel=1e-9)


# ---- the project's own netlists

def test_project_wiring_and_weights():
    segments, bits, spare = slots.switching_order((ROOT / "spice" / "dac_top.sp").read_text())
    weights = slots.slot_weights((ROOT / "spice" / "dac_array.sp").read_text())
    assert len(segments) == 15 and len(set(segments)) == 15
    assert [weights[p] for p in bits] == [1, 2, 4, 8]
    assert {weights[p] for p in segments} == {16}
    assert weights[spare] == 1
    assert sum(weights.values()) == 256


def test_project_ideal_currents_give_255_units():
    top = (ROOT / "spice" / "dac_top.sp").read_text()
    text = (ROOT / "spice" / "dac_array.sp").read_text()
    weights = slots.slot_weights(text)
    got = array.figures({p: w * UNIT for p, w in weights.items()}, top, text)
    assert got["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert got["fullscale_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-12)


# ---- missing or garbled inputs fail

def write(tmp_path, text):
    path = tmp_path / "array.dat"
    path.write_text(text)
    return path


def test_reads_a_wrdata_file(tmp_path):
    path = write(tmp_path, " sa i(vm_cs1) i(vm_cs2)\n 1.2 3.0e-04 2.5e-05\n")
    assert array.read_currents(path) == {"cs1": 3.0e-4, "cs2": 2.5e-5}


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    " sa i(vm_cs1)\n",                                    # header only
    " sa i(vm_cs1)\n 1.2 3e-4\n 1.2 3e-4\n",              # two operating points
    " sa i(vm_cs1) i(vm_cs2)\n 1.2 3e-4\n",               # a value missing
    " sa i(vm_cs1)\n 1.2 3e-4x\n",                        # garbled number
    " sa i(vm_cs1)\n 1.2 nan\n",                          # not finite
    " sa v(outp)\n 1.2 0.15\n",                           # no ammeter column
    " sa i(vm_cs1) i(vm_cs1)\n 1.2 3e-4 3e-4\n",          # a column twice
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        array.read_currents(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        array.read_currents(tmp_path / "array.dat")


def test_missing_slot_current_fails(small):
    partial = currents()
    del partial["cs4"]
    with pytest.raises(MeasureError, match="cs4"):
        array.figures(partial, TOP, array_text(WEIGHTS))


def test_reversed_current_fails(small):
    with pytest.raises(MeasureError):
        array.figures(currents({"cs1": -8.0}), TOP, array_text(WEIGHTS))


@pytest.mark.parametrize("weights", [
    dict(WEIGHTS, cs6=4),        # bit 1 of 4 units
    dict(WEIGHTS, cs1=5),        # unequal segments
    {k: v for k, v in WEIGHTS.items() if k != "cs4"},   # a switched port with no units
])
def test_wrong_weights_fail(small, weights):
    with pytest.raises(MeasureError):
        array.figures(currents(), TOP, array_text(weights))


@pytest.mark.parametrize("top", [
    TOP.replace("Xs_seg2", "Xs_seg3"),                  # segments 0, 1, 3
    TOP.replace("Xs_spare cs7", "Xs_spare cs3"),        # a port used twice
    TOP.replace("Xs_spare", "Xs_bin1"),                 # bit index repeated
    TOP.replace("Xs_spare cs7 hi lo outp outn dac_switch wt=1\n", ""),   # no spare
    TOP.replace("Xs_bin1 cs6", "Xs_foo cs6"),           # a switch of no known role
    "",                                                 # nothing at all
])
def test_garbled_wiring_fails(small, top):
    with pytest.raises(MeasureError):
        array.figures(currents(), top, array_text(WEIGHTS))


def test_main_fails_without_the_file(tmp_path, capsys):
    assert array.main(["--dir", str(tmp_path)]) == 1
    assert "can't measure" in capsys.readouterr().err


# ---- spread over mismatch samples (measure/spread.py)

from measure import spread  # noqa: E402


def samples_folder(tmp_path, values, corner="tt_1p20V_27C"):
    for k, (dnl, inl, full) in enumerate(values, start=1):
        run = tmp_path / f"{corner}_sample_{k}"
        run.mkdir()
        (run / "post.log").write_text(f"dnl_lsb = {dnl}\ndnl_worst_code = 16\ninl_lsb = {inl}\nfullscale_ma = {full}\n")
    return tmp_path


def test_spread_known_answer(tmp_path):
    folder = samples_folder(tmp_path, [(0.1, 0.2, 5.9), (0.2, 0.2, 6.0), (0.3, 0.2, 6.1)])
    got = {k: spread.stats(v) for k, v in spread.collect(folder, 3).items()}
    assert got["fullscale_ma"]["mean"] == pytest.approx(6.0, rel=1e-12)
    assert got["fullscale_ma"]["sigma"] == pytest.approx(0.1, rel=1e-9)      # n - 1
    assert got["fullscale_ma"]["high3"] == pytest.approx(6.3, rel=1e-9)
    assert got["dnl_lsb"]["low3"] == pytest.approx(0.2 - 0.3, rel=1e-9)
    assert got["inl_lsb"]["sigma"] == pytest.approx(0.0, abs=1e-12)


def test_spread_missing_sample_fails(tmp_path):
    folder = samples_folder(tmp_path, [(0.1, 0.2, 5.9), (0.2, 0.2, 6.0)])
    with pytest.raises(MeasureError):
        spread.collect(folder, 3)


@pytest.mark.parametrize("text", ["dnl_lsb = 0.1\ninl_lsb = 0.2\n", "dnl_lsb = 0.1\ninl_lsb = x\nfullscale_ma = 6\n",
                                  "dnl_lsb = nan\ninl_lsb = 0.2\nfullscale_ma = 6\n", ""])
def test_spread_garbled_post_fails(tmp_path, text):
    folder = samples_folder(tmp_path, [(0.1, 0.2, 5.9), (0.2, 0.2, 6.0)])
    (folder / "tt_1p20V_27C_sample_2" / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        spread.collect(folder, 2)
