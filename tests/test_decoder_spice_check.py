"""flow/decoder_spice_check.py: the decoder's kit-cell netlist check in ngspice.

The comparison is tested on ngspice-like text: outputs that match the decoder's definition pass,
one output wrong in either direction (or at mid-rail, or high under reset) is one failure, and a
missing or garbled measurement fails. One short ngspice run at tt_1p20V_27C checks a copy of
build/decoder/dac_decoder.sp (from 'make decoder') whose bin0 and bin1 ports are swapped, made in
a temporary folder: the one vector (d = 0x35: bin0 = 1, bin1 = 0) must read those two outputs
exchanged, every other output right, and count as one failure. A missing netlist fails.
"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import decoder_spice_check as check  # noqa: E402

CORNER = "tt_1p20V_27C"
VDD = 1.2


def bits(d, test_en, idx):
    return "".join(map(str, check.expected(d, test_en, idx)))


def test_expected_follows_the_definition():
    """seg[i] = (d[7:4] > i) is a thermometer of d[7:4] ones; bin = d[3:0], bin0 first; test mode one-hot."""
    assert bits(0x35, 0, 7) == "111" + "0" * 12 + "1010"
    assert bits(0xFF, 0, 31) == "1" * 19
    assert bits(0x0F, 0, 0) == "0" * 15 + "1111"
    assert bits(0xF0, 0, 0) == "1" * 15 + "0000"
    assert bits(0xA6, 1, 3) == "0001" + "0" * 15
    assert bits(0xFF, 1, 14) == "0" * 14 + "1" + "0000"
    assert bits(0x00, 1, 15) == "0" * 15 + "1000"
    assert bits(0x00, 1, 18) == "0" * 15 + "0001"
    assert bits(0xFF, 1, 19) == bits(0xFF, 1, 31) == "0" * 19


def ngspice_text(vectors, read=None, reset=None):
    """ngspice-like output of the check's measurements: each output at its expected level, unless
    read[(k, name)] or reset[name] gives another level (in units of the supply)."""
    read, reset = read or {}, reset or {}
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "  Measurements for Transient Analysis", ""]
    for out in check.OUTPUTS:
        lines.append(f"rst_{out:<16}=  {reset.get(out, 5e-8) * VDD:.6e}")
    for k, vector in enumerate(vectors):
        for out, want in zip(check.OUTPUTS, check.expected(*vector)):
            level = read.get((k, out), want * (1 - 1e-6) + (1 - want) * 5e-8)
            lines.append(f"v{k}_{out:<16}=  {level * VDD:.6e}")
    return "\n".join(lines + ["", "Total analysis time (seconds) = 170.1"]) + "\n"


def test_matching_outputs_pass():
    assert check.compare(ngspice_text(check.VECTORS), VDD) == (len(check.VECTORS) + 19, 0)


@pytest.mark.parametrize("k, out, level", [(5, "bin0", 0.0), (5, "bin1", 1.0), (12, "seg0", 0.0), (12, "seg1", 1.0),
                                           (6, "seg3", 0.5), (0, "bin3", 0.85), (1, "seg14", 0.15)])
def test_one_wrong_output_is_one_failure(capsys, k, out, level):
    """A 1 read as 0, a 0 read as 1, or a level between the rails (0.1..0.9 of the supply)."""
    checked, failed = check.compare(ngspice_text(check.VECTORS, read={(k, out): level}), VDD)
    assert (checked, failed) == (len(check.VECTORS) + 19, 1)
    bad = [l for l in capsys.readouterr().out.splitlines() if "WANT" in l]
    assert len(bad) == 1 and bad[0].startswith(f"vector {k}:")


def test_wrong_expectation_is_a_failure(monkeypatch):
    """The same good outputs against a deliberately wrong definition (bin0 and bin1 exchanged)."""
    right = check.expected

    def wrong(d, test_en, idx):
        want = right(d, test_en, idx)
        want[15], want[16] = want[16], want[15]
        return want
    text = ngspice_text(check.VECTORS)
    monkeypatch.setattr(check, "expected", wrong)
    unequal = sum(right(*v)[15] != right(*v)[16] for v in check.VECTORS)
    assert unequal >= 2
    assert check.compare(text, VDD) == (len(check.VECTORS) + 19, unequal)


def test_output_high_under_reset_is_a_failure(capsys):
    checked, failed = check.compare(ngspice_text(check.VECTORS, reset={"seg7": 0.2}), VDD)
    assert failed == 1
    assert "reset: seg7 not low" in capsys.readouterr().out


def test_missing_measurement_fails():
    text = ngspice_text(check.VECTORS).replace("v12_bin3", "v12_bin9")
    with pytest.raises(ValueError, match="v12_bin3 is missing"):
        check.compare(text, VDD)
    text = ngspice_text(check.VECTORS).replace("rst_seg0 ", "rst_segx ")
    with pytest.raises(ValueError, match="rst_seg0 is missing"):
        check.compare(text, VDD)


@pytest.mark.parametrize("name", ["v3_seg8", "rst_bin2"])
@pytest.mark.parametrize("garbled", ["1.2.0", "1.2e+00V", "failed", "nan", "inf", "-inf"])
def test_garbled_measurement_fails(name, garbled):
    lines = ngspice_text(check.VECTORS).splitlines()
    at = next(i for i, l in enumerate(lines) if l.startswith(name + " "))
    lines[at] = f"{name:<20}=  {garbled}"
    with pytest.raises(ValueError, match=name):
        check.compare("\n".join(lines), VDD)


def test_measurement_reported_twice_fails():
    text = ngspice_text(check.VECTORS) + "v0_seg0             =  0.000000e+00\n"
    with pytest.raises(ValueError, match="v0_seg0 is reported 2 times"):
        check.compare(text, VDD)


def test_missing_netlist_fails(tmp_path, capsys):
    absent = tmp_path / "dac_decoder.sp"
    assert check.main(["--netlist", str(absent)]) == 1
    assert "is missing" in capsys.readouterr().err
    with pytest.raises(FileNotFoundError):
        check.check(CORNER, absent, tmp_path / "decoder_check.sp")
    assert not (tmp_path / "decoder_check.sp").exists()


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "dac_decoder.sp"
    netlist.write_text(".subckt dac_decoder\n.ends\n")
    monkeypatch.setattr(check.subprocess, "run",
                        lambda *a, **k: subprocess.CompletedProcess(a, 1, "Error: no such subcircuit\n", ""))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        check.check(CORNER, netlist, tmp_path / "decoder_check.sp")
    monkeypatch.setattr(check, "check", lambda *a, **k: check.compare("", VDD))
    assert check.main(["--netlist", str(netlist)]) == 1
    assert "v0_seg0 is missing" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    netlist = tmp_path / "dac_decoder.sp"
    netlist.write_text(".subckt dac_decoder\n.ends\n")
    assert check.main(["--netlist", str(netlist), "--corner", "tt_9p99V_99C"]) == 1
    assert "no corner named tt_9p99V_99C" in capsys.readouterr().err


def swap_ports(text, a, b):
    """The netlist text with ports a and b of its .subckt line (and continuation lines) exchanged."""
    lines = text.split("\n")
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header = " ".join([lines[start]] + [l[1:] for l in lines[start + 1:end]]).split()
    i, j = header.index(a), header.index(b)
    header[i], header[j] = header[j], header[i]
    return "\n".join(lines[:start] + [" ".join(header)] + lines[end:])


def test_swapped_output_ports_are_caught(tmp_path, capsys):
    """The one ngspice run of this file: the real netlist with bin0 and bin1 swapped."""
    assert check.NETLIST.exists(), f"{check.NETLIST} is missing: run 'make decoder'"
    text = check.NETLIST.read_text()
    swapped = swap_ports(text, "bin0", "bin1")
    assert swapped != text and swapped.count("bin0") == text.count("bin0")
    netlist = tmp_path / "dac_decoder.sp"
    netlist.write_text(swapped)
    vector = (0x35, 0, 7)
    want = bits(*vector)
    assert want[15:17] == "10"
    # a coarser time step than the full check's 5 ps keeps this run short; levels are read 2.4 ns after each edge
    checked, failed = check.check(CORNER, netlist, tmp_path / "decoder_check_swapped.sp", [vector], step="100p")
    out = capsys.readouterr().out
    assert (checked, failed) == (20, 1), out
    assert f"-> {want[:15]}01{want[17:]} WANT {want}" in out, out
    assert "reset:" not in out, out
