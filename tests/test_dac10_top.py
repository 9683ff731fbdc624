"""spice/dac10_top.sp and spice/dac10_slice.sp: the switching order read back by the netlist reader
equals sizing/order.py's, the pins, the decoder's ports, the bits and the spare, and the latch drive
of each load equals sizing/size_latch.py's; a garbled top fails."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from netlist import NetlistError, slots  # noqa: E402
from sizing import order, size_latch  # noqa: E402
from sizing.array_map import ARRAYS  # noqa: E402

TOP = ROOT / "spice" / "dac10_top.sp"
SLICE = ROOT / "spice" / "dac10_slice.sp"
COSIM = ROOT / "benches" / "dac10_decoder_cosim.inc"
PINS8 = ("avdd avss dvdd dvss drvdd drvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1 "
         "test_idx2 test_idx3 test_idx4 outp outn").split()


def joined(text):
    return [code for _, code in slots.code_lines(text)]


def subckt_ports(text, name):
    for code in joined(text):
        words = code.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise AssertionError(f"no subcircuit {name}")


def instances(text):
    return {code.split()[0]: code.split()[1:] for code in joined(text) if code[0] in "xX"}


@pytest.fixture(scope="module")
def best():
    slots_, _ = order.best_order(32)
    return tuple(order.cs_port(k, 32) for k in slots_)


# ---- THE SWITCHING ORDER, READ BACK
def test_reader_reads_the_order_of_sizing_order(best):
    split = slots.read(32)
    assert split.segments == best
    assert len(split.segments) == 31 and split.full == 1023
    assert split.bits == ("cs32", "cs33", "cs34", "cs35", "cs36") and split.spare == "cs37"
    assert split.group_units == (32,) * 31 + (1, 2, 4, 8, 16)


def test_reader_sees_two_segments_swapped(best):
    lines = TOP.read_text().split("\n")
    a = next(k for k, line in enumerate(lines) if line.startswith("Xsl_seg0 "))
    b = next(k for k, line in enumerate(lines) if line.startswith("Xsl_seg1 "))
    port_a, port_b = lines[a].split()[4], lines[b].split()[4]
    lines[a] = lines[a].replace(f" {port_a} ", f" {port_b} ")
    lines[b] = lines[b].replace(f" {port_b} ", f" {port_a} ")
    split = slots.split("\n".join(lines), ARRAYS[32].netlist.read_text(), 32)
    assert split.segments != best and split.segments[:2] == (best[1], best[0])


@pytest.mark.parametrize("old, new", [
    ("Xsl_seg7 seg7", "Xsl_seg31 seg7"),                  # a segment index past 30, seg7 gone
    ("Xs_spare cs37", "Xs_spare cs36"),                   # the spare on bit 4's port
])
def test_garbled_top_fails(old, new):
    text = TOP.read_text()
    assert text.count(old) == 1
    with pytest.raises(NetlistError):
        slots.split(text.replace(old, new), ARRAYS[32].netlist.read_text(), 32)


def test_missing_top_fails(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        slots.read(32, top=tmp_path / "dac10_top.sp")


# ---- PINS, DECODER, BITS, SPARE
def test_pins_are_the_8bit_s_plus_d8_d9_test_idx5():
    ports = subckt_ports(TOP.read_text(), "dac10_top")
    assert sorted(ports) == sorted(PINS8 + ["d8", "d9", "test_idx5"])
    assert ports[ports.index("d7") + 1:ports.index("d7") + 3] == ["d8", "d9"]
    assert ports[ports.index("test_idx4") + 1] == "test_idx5"


def test_decoder_instance_follows_the_decoder_s_port_order():
    ports = subckt_ports(COSIM.read_text(), "dac10_decoder")
    nodes = instances(TOP.read_text())["Xdec"]
    assert nodes[-1] == "dac10_decoder" and len(nodes) - 1 == len(ports)
    inside = {"clk": "clkb", "rst_n": "rstb", **{f"d{k}": f"d{k}i" for k in range(10)}}
    assert nodes[:-1] == [inside.get(p, p) for p in ports]


def test_bits_and_spare():
    inst = instances(TOP.read_text())
    for j in range(5):
        words = inst[f"Xsl_bin{j}"]
        assert words[0] == f"bin{j}" and words[3] == f"cs{32 + j}" and words[-2] == "dac10_slice"
        assert words[-1] == f"wt={2 ** j}"
    assert inst["Xs_spare"] == ["cs37", "dvdd", "dvss", "outp", "outn", "dac10_switch", "wt=1"]
    segments = [w for name, w in inst.items() if name.startswith("Xsl_seg")]
    assert len(segments) == 31 and all(w[-1] == "wt=32" and w[-2] == "dac10_slice" for w in segments)


def test_every_data_pin_has_its_receiver():
    inst = instances(TOP.read_text())
    for k in range(10):
        assert inst[f"Xbd{k}"] == [f"d{k}i", f"d{k}", "dvdd", "dvss", "dac_din"]


# ---- THE LATCH DRIVE OF EACH LOAD
def slice_table():
    """{wt: {param: value}} from dac10_slice's ternary parameters."""
    table = {}
    for code in joined(SLICE.read_text()):
        match = re.fullmatch(r"\.param (\w+)=\{(.*)\}", code)
        if not match:
            continue
        for wt, value in re.findall(r"wt==(\d+) \? ([0-9.]+u?)", match[2]):
            number = float(value.rstrip("u"))
            table.setdefault(int(wt), {})[match[1]] = number
        assert match[2].endswith(": 1/0"), f"{match[1]}: a weight with no entry must fail"
    return table


def test_slice_drive_equals_size_latch():
    table = slice_table()
    want = size_latch.ten_bit()
    assert sorted(table) == sorted(want) == [1, 2, 4, 8, 16, 32]
    for n, row in want.items():
        got = table[n]
        assert got["cp"] == row["wt"], n
        assert got["ks"] == pytest.approx(row["sp1"]) and row["sp1"] == row["sp2"] == row["sout"], n
        assert got["l1"] == pytest.approx(row["lp1_um"]), n


def test_slice_passes_its_parameters_to_the_latch():
    inst = instances(SLICE.read_text())
    assert inst["Xl"][-6:] == ["dac_latch", "wt={cp}", "sp1={ks}", "lp1={l1}", "sp2={ks}", "sout={ks}"]
    assert inst["Xs"] == ["cs", "gp", "gn", "outp", "outn", "dac10_switch", "wt={wt}"]
    assert subckt_ports(SLICE.read_text(), "dac10_slice")[3] == "cs"   # the reader's cs port, 4th


def test_ten_bit_drive_rule():
    rows = size_latch.ten_bit()
    assert rows[4]["scale"] == pytest.approx(1.0) and rows[4]["wt"] == 1      # the 8-bit's weight-1 stage
    for n, row in rows.items():
        assert row["wt"] * row["sout"] == pytest.approx(row["scale"], abs=0.003), n
        assert 0.26 * row["sp1"] >= 0.15 - 1e-9, n                            # pre-driver 1 at the kit minimum or over
    loads = [rows[n]["load_ff"] for n in sorted(rows)]
    assert loads == sorted(loads) and rows[32]["load_ff"] == pytest.approx(17.2 + 32 * 5.37)
    lengths = [rows[n]["lp1_um"] for n in sorted(rows)]
    assert lengths == sorted(lengths, reverse=True) and rows[32]["lp1_um"] == 0.13


def test_8bit_latch_defaults_are_its_devices():
    text = (ROOT / "spice" / "dac_latch.sp").read_text()
    head = next(c for c in joined(text) if c.startswith(".subckt dac_latch"))
    assert head.endswith("wt=1 sp1=1 lp1=0.13u sp2=1 sout=1")


def test_size_check_reads_and_compares_the_scaled_widths():
    from sizing import size
    rows, devices = size.gather(), size.netlist_devices()
    assert devices[("dac_latch", "XMA7")]["w"] == "{3.55u*sout}"
    assert devices[("dac_latch", "XMB3")]["l"] == "{lp1}"
    assert size.differences(rows, devices) == []
    devices[("dac_latch", "XMA7")] = dict(devices[("dac_latch", "XMA7")], w="{3.55u*sp2}")
    assert any("XMA7: w is" in line for line in size.differences(rows, devices))
