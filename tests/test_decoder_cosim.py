"""The decoders as d_cosim: benches/decoder_cosim.inc (the 8-bit's ramp) and
benches/dac10_decoder_cosim.inc (the 10-bit's benches) give the RTL's outputs, bit for bit."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# each decoder: its d_cosim subcircuit, compiled model, segment bits, binary bits, index bits
SPLITS = {"dac_decoder": ("benches/decoder_cosim.inc", "build/decoder/dac_decoder.vvp", 4, 4, 5),
          "dac10_decoder": ("benches/dac10_decoder_cosim.inc", "build/decoder/dac10_decoder.vvp", 5, 5, 6)}


def names(top):
    _, _, seg_bits, bin_bits, idx_bits = SPLITS[top]
    segs = 2 ** seg_bits - 1
    ports = (["clk", "rst_n"] + [f"d{i}" for i in range(seg_bits + bin_bits)] + ["test_en"]
             + [f"test_idx{i}" for i in range(idx_bits)])
    outs = [f"seg{i}" for i in range(segs)] + [f"bin{i}" for i in range(bin_bits)]
    return ports, outs


def expected(top, code, test_en=0, test_idx=0):
    """Segments on: the code's upper bits as a count; bits: its lower bits; test mode: the index's
    one group (segments first, then bits 0 up), none past the last."""
    _, _, seg_bits, bin_bits, _ = SPLITS[top]
    segs = 2 ** seg_bits - 1
    if test_en:
        return ({f"seg{i}": int(test_idx == i) for i in range(segs)}
                | {f"bin{j}": int(test_idx == segs + j) for j in range(bin_bits)})
    return ({f"seg{i}": int((code >> bin_bits) > i) for i in range(segs)}
            | {f"bin{j}": (code >> j) & 1 for j in range(bin_bits)})


def run(tmp_path, top, code, test_en=0, test_idx=0):
    """Reset, then two clock edges with the inputs held; the outputs read at 11 ns."""
    inc, vvp, seg_bits, bin_bits, idx_bits = SPLITS[top]
    if shutil.which("ngspice") is None or not (ROOT / vvp).exists():
        pytest.fail(f"ngspice or {vvp} (make decoder, make decoder10) is missing")
    ports, outs = names(top)
    levels = {f"d{i}": (code >> i) & 1 for i in range(seg_bits + bin_bits)} | {"test_en": test_en}
    levels |= {f"test_idx{i}": (test_idx >> i) & 1 for i in range(idx_bits)}
    lines = ["decoder cosim check", ".param dvdd=1.2", "Vdd dvdd 0 1.2",
             "Vclk clk 0 PULSE(0 1.2 0 50p 50p 2.45n 5n)", "Vrst rst_n 0 PWL(0 0 1.25n 0 1.3n 1.2)"]
    lines += [f"V{name} {name} 0 {1.2 * level}" for name, level in levels.items()]
    lines += [(ROOT / inc).read_text().replace("$ROOT", str(ROOT)),
              "X1 " + " ".join(ports + outs) + f" dvdd 0 {top}", ".control", "tran 10p 12n"]
    lines += [f"meas tran {name} find v({name}) at=11n" for name in outs]
    lines += [".endc", ".end"]
    deck = tmp_path / "cosim.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120).stdout
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(seg\d+|bin\d)\s*=\s*(\S+)", out, re.M)}
    assert set(found) == set(outs), f"not every output was measured: {sorted(found)}"
    return {name: int(value > 0.6) for name, value in found.items()}


@pytest.mark.parametrize("code", [0x11, 0x5A, 0xA5, 0xFF, 0x00])
def test_normal_mode_codes(tmp_path, code):
    assert run(tmp_path, "dac_decoder", code) == expected("dac_decoder", code)


@pytest.mark.parametrize("test_idx", [3, 17, 25])
def test_test_mode_index(tmp_path, test_idx):
    assert run(tmp_path, "dac_decoder", 0x7C, test_en=1, test_idx=test_idx) == expected("dac_decoder", 0x7C, 1, test_idx)


# the 10-bit's: carries of the segments and the bits, both ends; each index range's ends
@pytest.mark.parametrize("code", [0x000, 0x01F, 0x020, 0x1FF, 0x200, 0x2B6, 0x3FE, 0x3FF])
def test_ten_bit_normal_mode_codes(tmp_path, code):
    assert run(tmp_path, "dac10_decoder", code) == expected("dac10_decoder", code)


@pytest.mark.parametrize("test_idx", [0, 30, 31, 35, 36, 63])
def test_ten_bit_test_mode_index(tmp_path, test_idx):
    assert (run(tmp_path, "dac10_decoder", 0x2B6, test_en=1, test_idx=test_idx)
            == expected("dac10_decoder", 0x2B6, 1, test_idx))


def test_expected_ten_bit_by_hand():
    """The reference above, written out for two cases: code 0x2B6 = segments 21 on, bits 10110."""
    out = expected("dac10_decoder", 0x2B6)
    assert [out[f"seg{i}"] for i in range(31)] == [1] * 21 + [0] * 10
    assert [out[f"bin{j}"] for j in range(5)] == [0, 1, 1, 0, 1]
    test = expected("dac10_decoder", 0x3FF, 1, 33)
    assert [name for name, value in test.items() if value] == ["bin2"]
