"""rtl/dac_decoder.sv at both splits, in Icarus: port widths, a few codes and test indices
against the decoder's definition, and the 10-bit's mapped netlist (build/decoder/dac10_decoder.v,
'make decoder10') with the kit's cell models on the same vectors.

A smoke test of the 5 + 5 split, not its logic bench: the 8-bit's logic bench (tb/) covers every
code and index of 4 + 4.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dac_decoder.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
# split: (segment bits, binary bits, index bits, codes, test indices)
SPLITS = {
    (4, 4): (5, [0x00, 0x01, 0x0F, 0x10, 0x7F, 0x80, 0xA5, 0xFE, 0xFF], [0, 14, 15, 18, 19, 31]),
    (5, 5): (6, [0x000, 0x001, 0x01F, 0x020, 0x1FF, 0x200, 0x2B6, 0x3FE, 0x3FF], [0, 17, 30, 31, 35, 36, 63]),
}


def expected(seg_bits, bin_bits, code, test_en, idx):
    """(seg, bin) as bit strings, most significant first: segment i on while the upper bits of
    the code exceed i, bits the lower bits; in test mode the index's one group, none past them."""
    segs = 2 ** seg_bits - 1
    if test_en:
        seg = [int(idx == i) for i in range(segs)]
        binv = [int(idx == segs + j) for j in range(bin_bits)]
    else:
        seg = [int((code >> bin_bits) > i) for i in range(segs)]
        binv = [(code >> j) & 1 for j in range(bin_bits)]
    return "".join(map(str, reversed(seg))), "".join(map(str, reversed(binv)))


def vectors(split):
    _, codes, indices = SPLITS[split]
    return [(code, 0, 0) for code in codes] + [(0x2A5 % 2 ** sum(split), 1, idx) for idx in indices]


def bench(split, dut):
    """A bench that resets the decoder, loads each vector on clk rising and prints its outputs."""
    seg_bits, bin_bits = split
    idx_bits = SPLITS[split][0]
    segs, bits = 2 ** seg_bits - 1, seg_bits + bin_bits
    lines = ["`timescale 1ns/1ps", "module split_tb;",
             "  logic clk = 0, rst_n = 0, test_en = 0;",
             f"  logic [{bits - 1}:0] d = 0;", f"  logic [{idx_bits - 1}:0] test_idx = 0;",
             f"  logic [{segs - 1}:0] seg;", f"  logic [{bin_bits - 1}:0] bin;",
             f"  {dut} u (.clk(clk), .rst_n(rst_n), .d(d), .test_en(test_en), .test_idx(test_idx), .seg(seg), .bin(bin));",
             "  initial begin",
             "    d = '1; #2.5 clk = 1; #2.5 clk = 0;",
             '    $display("reset %b %b", seg, bin);',
             "    rst_n = 1;"]
    for code, test_en, idx in vectors(split):
        lines.append(f"    d = {bits}'d{code}; test_en = {test_en}; test_idx = {idx_bits}'d{idx};"
                     f' #2.5 clk = 1; #2.5 clk = 0; $display("out %b %b", seg, bin);')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(tmp_path, split, dut, sources, defines=()):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog or vvp is missing")
    tb = tmp_path / "split_tb.sv"
    tb.write_text(bench(split, dut))
    vvp = tmp_path / "split_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(vvp), str(tb), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr[-2000:]
    ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout[-2000:] + ran.stderr[-2000:]
    return re.findall(r"^(reset|out) ([01xz]+) ([01xz]+)$", ran.stdout, re.M)


def check(found, split):
    seg_bits, bin_bits = split
    segs = 2 ** seg_bits - 1
    assert found[0] == ("reset", "0" * segs, "0" * bin_bits)
    got = [(seg, binv) for kind, seg, binv in found[1:]]
    want = [expected(seg_bits, bin_bits, *vector) for vector in vectors(split)]
    assert len(got) == len(want), "the bench printed fewer outputs than it loaded vectors"
    wrong = [(vector, g, w) for vector, g, w in zip(vectors(split), got, want) if g != w]
    assert not wrong, f"{len(wrong)} vectors wrong, first: {wrong[0]}"


@pytest.mark.parametrize("split", SPLITS)
def test_rtl_at_split(tmp_path, split):
    dut = f"dac_decoder #(.SEG_BITS({split[0]}), .BIN_BITS({split[1]}))"
    check(simulate(tmp_path, split, dut, [RTL]), split)


def test_ten_bit_mapped_netlist(tmp_path):
    netlist = ROOT / "build" / "decoder" / "dac10_decoder.v"
    assert netlist.exists(), f"{netlist} is missing: run 'make decoder10'"
    assert KIT_VERILOG.is_dir(), f"the kit's cell models {KIT_VERILOG} are missing"
    found = simulate(tmp_path, (5, 5), "dac10_decoder",
                     [netlist, KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"],
                     ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"])
    check(found, (5, 5))


def test_expected_by_hand():
    """The reference above on cases worked by hand, so that a wrong reference cannot pass both."""
    assert expected(4, 4, 0x35, 0, 0) == ("000000000000111", "0101")
    assert expected(5, 5, 0x2B6, 0, 0) == ("0" * 10 + "1" * 21, "10110")
    assert expected(5, 5, 0, 1, 30) == ("1" + "0" * 30, "00000")
    assert expected(5, 5, 0, 1, 31) == ("0" * 31, "00001")
    assert expected(5, 5, 0, 1, 35) == ("0" * 31, "10000")
    assert expected(5, 5, 0x3FF, 1, 36) == ("0" * 31, "00000")


def test_a_wrong_split_is_caught(tmp_path):
    """The RTL left at its default 4 + 4 under the 5 + 5 bench: its outputs differ from the reference."""
    found = simulate(tmp_path, (5, 5), "dac_decoder", [RTL])
    with pytest.raises(AssertionError, match="vectors wrong"):
        check(found, (5, 5))
