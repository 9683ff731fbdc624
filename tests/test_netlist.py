"""The netlist reader (netlist/slots.py): both converters' split, slots, weights and switching order;
missing and garbled netlists fail; the model, the measurements and the production test take their
slot data from it. Beside spice/dac10_top.sp, tests/cases/dac10_top_slices.sp holds the 10-bit
top's segment, bit and spare lines alone, for the cases that alter them."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from netlist import NetlistError, slots  # noqa: E402
from sizing import array_map, order  # noqa: E402

TOP10 = Path(__file__).resolve().parent / "cases" / "dac10_top_slices.sp"
TOP8 = (ROOT / "spice" / "dac_top.sp").read_text()
ARRAY8 = (ROOT / "spice" / "dac_array.sp").read_text()


def top10_text():
    """The 10-bit top fixture: its segment, bit and spare lines as the 8-bit's, wt=32 a segment."""
    lines = ["* dac10_top's segment, bit and spare lines: a test input written by top10_text() in",
             "* tests/test_netlist.py (python3 tests/test_netlist.py rewrites it) for the reader's cases",
             "* beside spice/dac10_top.sp; not the 10-bit's top. Segments in the order of python3 sizing/order.py --side 32.",
             "* SEGMENTS"]
    for i, slot in enumerate(order.best_order(32)[0]):
        lines.append(f"Xsl_seg{i} seg{i} clkb rstb {order.cs_port(slot, 32)} outp outn dvdd dvss drvdd drvss "
                     f"dac_slice wt=32 ; slot {slot}")
    lines.append("* BINARY BITS (slot 15) AND THE SPARE")
    for j in range(5):
        lines.append(f"Xsl_bin{j} bin{j} clkb rstb cs{32 + j} outp outn dvdd dvss drvdd drvss dac_slice wt={2 ** j}")
    lines.append("Xs_spare cs37 dvdd dvss outp outn dac10_switch wt=1")
    return "\n".join(lines) + "\n"


# ---- BOTH CONVERTERS
def test_8bit_split():
    split = slots.read(16)
    assert split.side == 16
    assert split.segments == tuple(order.cs_port(k, 16) for k in order.best_order(16)[0])
    assert split.segments[:4] == ("cs3", "cs4", "cs5", "cs2")
    assert split.bits == ("cs16", "cs17", "cs18", "cs19") and split.spare == "cs20"
    assert split.segment_units == 16 and split.full == 255
    assert split.group_units == (16,) * 15 + (1, 2, 4, 8)
    assert split.ports == split.segments + split.bits + ("cs20",)
    assert sum(split.weights.values()) == 256
    assert split.places == array_map.slot_map(16)


def test_10bit_split_from_the_top_fixture():
    split = slots.read(32, top=TOP10)
    assert split.side == 32
    assert split.segments == tuple(order.cs_port(k, 32) for k in order.best_order(32)[0])
    assert split.bits == ("cs32", "cs33", "cs34", "cs35", "cs36") and split.spare == "cs37"
    assert split.segment_units == 32 and split.full == 1023
    assert split.group_units == (32,) * 31 + (1, 2, 4, 8, 16)
    assert sum(split.weights.values()) == 1024
    assert split.places == array_map.slot_map(32)


def test_top_fixture_is_what_the_tests_write():
    assert TOP10.read_text() == top10_text(), "run python3 tests/test_netlist.py"
    head = TOP10.read_text().split("\n")[:3]
    assert "test input" in head[0] and "tests/test_netlist.py" in head[1]


def test_10bit_top_is_read_from_spice():
    split = slots.read(32)
    assert split.full == 1023 and len(split.segments) == 31
    assert split.segments == tuple(order.cs_port(k, 32) for k in order.best_order(32)[0])


def test_8bit_top_is_not_the_10bit_s():
    with pytest.raises(NetlistError):
        slots.read(32, top=slots.TOPS[16])
    with pytest.raises(NetlistError):
        slots.read(16, top=TOP10)


# ---- MISSING OR GARBLED
def test_missing_files_fail(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        slots.read(16, top=tmp_path / "dac_top.sp")
    with pytest.raises(NetlistError, match="can't read"):
        slots.read(16, array=tmp_path / "dac_array.sp")
    with pytest.raises(NetlistError):
        slots.read(24)


SEG3 = "Xsl_seg3 seg3 clkb rstb cs2 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 1"


@pytest.mark.parametrize("old, new", [
    (SEG3, "Xsl_seg3 seg3 clkb rstb outp outn dvdd dvss drvdd drvss dac_slice wt=16"),      # no cs port
    (SEG3, SEG3.replace("dac_slice", "dac_slise")),                                      # unknown cell
    (SEG3, SEG3.replace("Xsl_seg3", "Xsl_seg2")),                                        # index twice
    (SEG3, SEG3.replace("Xsl_seg3", "Xsl_seg15")),                                       # 0..14 broken
    (SEG3, SEG3.replace("Xsl_seg3", "Xsl_foo3")),                                        # a slice of no role
    (SEG3, SEG3.replace("Xsl_seg3", "Xsl_seg")),                                         # no index
    (SEG3, SEG3.replace(" cs2 ", " cs3 ")),                                              # a port twice
    (SEG3, SEG3 + "\nXs_spare cs2 dvdd dvss outp outn dac_switch wt=1"),                 # two spares
    ("Xsl_bin2 bin2", "Xsl_bin2"),                                                       # a slice cut short
])
def test_garbled_top_fails(old, new):
    assert TOP8.count(old) == 1
    with pytest.raises(NetlistError):
        slots.split(TOP8.replace(old, new), ARRAY8)


def test_continuation_with_nothing_before_fails():
    with pytest.raises(NetlistError, match="continuation"):
        slots.split("+ cs3 outp\n" + TOP8, ARRAY8)


def test_continued_lines_are_joined():
    text = TOP8.replace(SEG3, "Xsl_seg3 seg3 clkb rstb cs2\n+ outp outn dvdd dvss drvdd drvss dac_slice wt=16")
    assert slots.split(text, ARRAY8) == slots.split(TOP8, ARRAY8)


@pytest.mark.parametrize("old, new", [
    ("Xu_r05_c05 avdd vbp vbc cs6 dac_unit", "Xu_r05_c05 avdd vbp cs6 dac_unit"),        # a node short
    ("Xu_r05_c05 avdd vbp vbc cs6 dac_unit", "Xu_r05_c05 avdd vbp vbc cs21 dac_unit"),   # no such port
    ("Xu_r05_c05 avdd vbp vbc cs6 dac_unit", "Xu_r05_c05 avdd vbp vbc cs6 dac_unit\nXu_r05_c05 avdd vbp vbc cs6 dac_unit"),
    ("Xu_r05_c05 avdd vbp vbc cs6 dac_unit", "Xu_r05_c05 avdd vbp vbc cs6 dac10_unit"),  # the other side's cell
    ("Xu_r05_c05 avdd vbp vbc cs6 dac_unit", "XM5 avdd vbp avdd avdd sg13_lv_pmos w=1u l=1u"),
    ("Xu_r05_c05 avdd vbp vbc cs6 dac_unit\n", ""),                                     # a unit missing
    (".ends dac_array", ".ends dac_array\n.subckt dac_array avdd vbp vbc cs1\n.ends dac_array"),
])
def test_garbled_array_fails(old, new):
    assert ARRAY8.count(old) == 1
    with pytest.raises(NetlistError):
        slots.split(TOP8, ARRAY8.replace(old, new))


def test_top_and_array_ports_must_agree():
    with pytest.raises(NetlistError, match="ports"):
        slots.split(TOP8.replace("Xs_spare cs20", "Xs_spare cs21"), ARRAY8)


# ---- ONE READER
def test_model_measure_and_prodtest_read_through_it():
    from measure import array
    from model import converter
    from prodtest import procedure
    assert converter.slots is slots and array.slots is slots and procedure.slots is slots
    assert procedure.UNITS == slots.read(16).group_units
    assert procedure.GROUPS == 19 and procedure.SEGMENTS == 15 and procedure.BITS == 4


def test_model_imports_nothing_of_measure():
    # the model's slot data came from measure.array while measure imports the model: no more
    code = "import sys, model.converter; print(sorted(m for m in sys.modules if m.split('.')[0] == 'measure'))"
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "[]"


if __name__ == "__main__":
    TOP10.write_text(top10_text())
    print(f"wrote {TOP10.relative_to(ROOT)}")
