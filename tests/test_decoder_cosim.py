"""benches/decoder_cosim.inc: the ramp's d_cosim decoder gives the RTL's outputs, bit for bit."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "decoder" / "dac_decoder.vvp"
PORTS = ["clk", "rst_n"] + [f"d{i}" for i in range(8)] + ["test_en"] + [f"test_idx{i}" for i in range(5)]
OUTS = [f"seg{i}" for i in range(15)] + [f"bin{i}" for i in range(4)]


def expected(code, test_en=0, test_idx=0):
    if test_en:
        return {f"seg{i}": int(test_idx == i) for i in range(15)} | {f"bin{j}": int(test_idx == j + 15) for j in range(4)}
    return {f"seg{i}": int((code >> 4) > i) for i in range(15)} | {f"bin{j}": (code >> j) & 1 for j in range(4)}


def run(tmp_path, code, test_en=0, test_idx=0):
    """Reset, then two clock edges with the inputs held; the outputs read at 11 ns."""
    if shutil.which("ngspice") is None or not VVP.exists():
        pytest.fail("ngspice or build/decoder/dac_decoder.vvp (make decoder) is missing")
    levels = {f"d{i}": (code >> i) & 1 for i in range(8)} | {"test_en": test_en}
    levels |= {f"test_idx{i}": (test_idx >> i) & 1 for i in range(5)}
    lines = ["decoder cosim check", ".param dvdd=1.2", "Vdd dvdd 0 1.2",
             "Vclk clk 0 PULSE(0 1.2 0 50p 50p 2.45n 5n)", "Vrst rst_n 0 PWL(0 0 1.25n 0 1.3n 1.2)"]
    lines += [f"V{name} {name} 0 {1.2 * level}" for name, level in levels.items()]
    inc = (ROOT / "benches" / "decoder_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    lines += [inc, "X1 " + " ".join(PORTS + OUTS) + " dvdd 0 dac_decoder", ".control", "tran 10p 12n"]
    lines += [f"meas tran {name} find v({name}) at=11n" for name in OUTS]
    lines += [".endc", ".end"]
    deck = tmp_path / "cosim.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120).stdout
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(seg\d+|bin\d)\s*=\s*(\S+)", out, re.M)}
    assert set(found) == set(OUTS), f"not every output was measured: {sorted(found)}"
    return {name: int(value > 0.6) for name, value in found.items()}


@pytest.mark.parametrize("code", [0x11, 0x5A, 0xA5, 0xFF, 0x00])
def test_normal_mode_codes(tmp_path, code):
    assert run(tmp_path, code) == expected(code)


@pytest.mark.parametrize("test_idx", [3, 17, 25])
def test_test_mode_index(tmp_path, test_idx):
    assert run(tmp_path, 0x7C, test_en=1, test_idx=test_idx) == expected(0x7C, 1, test_idx)
