"""tb/run_logic.py: the logic bench's runner reads its figures, and gives none when a bench breaks."""
import re
import shutil
from pathlib import Path

import pytest

from tb import run_logic
from tb.run_logic import LogicError, figure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dac_decoder.sv"

KNOWN = """logic bench: 1421 checks of 19 output bits, 256 codes and 32 test indices loaded
MISMATCH at 20000 ps (after the edge): d 0 test_en 0 test_idx 0: bin,seg 0000000000000000001, model 0000000000000000000 (1 bits)
failures = 17
tb/dac_decoder_tb.sv:158: $finish called at 3550000 (1ps)
"""


def test_known_output():
    assert figure(KNOWN, "failures") == 17
    assert figure("reset_unknowns = 0\n", "reset_unknowns") == 0
    assert figure("  reset_unknowns=19  \n", "reset_unknowns") == 19


def test_missing_line_fails():
    with pytest.raises(LogicError, match="no line"):
        figure(KNOWN.replace("failures = 17\n", ""), "failures")
    with pytest.raises(LogicError, match="no line"):
        figure(KNOWN, "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = x", "failures = ", "failures = 1.5", "failures = -3",
                                  "failures = 12 bits", "failures = 1e3"])
def test_garbled_line_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        figure(KNOWN.replace("failures = 17", line), "failures")


def test_repeated_line_fails():
    with pytest.raises(LogicError, match="2 times"):
        figure(KNOWN + "failures = 0\n", "failures")


def _tools():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog or vvp is missing")


def _figures(text):
    return {m[1]: int(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\d+)$", text)}


def test_decoder_passes(tmp_path, capsys):
    _tools()
    assert run_logic.main(["--dir", str(tmp_path)]) == 0
    assert _figures(capsys.readouterr().out) == {"failures": 0, "reset_unknowns": 0}


def test_compile_error_gives_no_figure(tmp_path, capsys):
    _tools()
    broken = tmp_path / "broken.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    assert run_logic.main(["--rtl", str(broken), "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "iverilog failed" in captured.err
    assert _figures(captured.out) == {}


def test_reset_without_edge_counts_unknowns(tmp_path, capsys):
    """A decoder whose reset waits for the clock leaves all 19 outputs unknown with the clock stopped."""
    _tools()
    variant = tmp_path / "sync_reset.sv"
    text = RTL.read_text().replace("always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)")
    assert text != RTL.read_text()
    variant.write_text(text)
    assert run_logic.main(["--rtl", str(variant), "--dir", str(tmp_path)]) == 0
    found = _figures(capsys.readouterr().out)
    assert found["reset_unknowns"] == 19
    assert found["failures"] > 0
