"""sizing/design/latch_setup.sp: the bisection of the latch's setup and hold time, on stand-ins.

The deck runs as it is but for its includes, which tests/cases/latch_setup_standin.sp replaces,
and its maximum step: an ideal flip-flop on clk falling whose data path delays d by trise
(rising) and tfall (falling) and whose clock path delays clk by tclk, so that setup = trise -
tclk or tfall - tclk and hold = tclk - trise or tclk - tfall, with no push-out. The stand-in's
bridges see the pins only at the analog time points, so its copy runs at a 1 ps maximum step,
not 20 ps. The deck reports one bisection step (3.5 ps) past its passing end: a figure lies
within 8 ps over the known answer and 1 ps under it.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizing.sim import ERRORS

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "design" / "latch_setup.sp"
STANDIN = ROOT / "tests" / "cases" / "latch_setup_standin.sp"
INCLUDES = ".include spice/dac_latch.sp\n.include spice/dac_switch.sp\n.include sg13g2_stdcell.spice\n"
TRAN = "tran 1p 11.2n 0 20p"


def run(tmp_path, trise, tfall, tclk):
    """The deck's output with the stand-ins (times in ps)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    title, _, body = DECK.read_text().partition("\n")
    assert INCLUDES in body and body.count(TRAN) == 1, "the deck's includes or its run changed: update the test"
    body = body.replace(INCLUDES, f".include {STANDIN}\n").replace(TRAN, "tran 1p 11.2n 0 1p")
    deck = tmp_path / "latch_setup.sp"
    deck.write_text(f"{title}\n.param dvdd=1.2\n.param trise={trise}p tfall={tfall}p tclk={tclk}p\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def figures(out):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", out, re.M):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def near(value, known):
    return known - 1 <= value <= known + 8


@pytest.mark.parametrize("trise, tfall", [(200, 320), (320, 200)])
def test_known_setup_and_hold_in_both_orders(tmp_path, trise, tfall):
    out = run(tmp_path, trise, tfall, 80)
    assert not ERRORS.search(out), out[-2000:]
    got = figures(out)
    assert got["final_wrong"] == 0 and got["unbracketed"] == 0
    known = {"setup_rise": trise - 80, "setup_fall": tfall - 80, "hold_rise": 80 - trise, "hold_fall": 80 - tfall}
    for name, value in known.items():
        assert near(got[f"{name}_ps"], value), (name, got[f"{name}_ps"], value)
        assert near(got[f"{name}_capture_ps"], value), (name, got[f"{name}_capture_ps"], value)
    # the worst of the two directions, whichever it is
    assert near(got["setup_ps"], max(trise, tfall) - 80)
    assert near(got["hold_ps"], 80 - min(trise, tfall))


def test_boundary_outside_the_bracket_is_flagged(tmp_path):
    """d falling may change 400 ps before the edge and still hold: the hold bisection never
    fails inside its bracket (down to -300 ps), and says so."""
    got = figures(run(tmp_path, 200, 500, 100))
    assert got["unbracketed"] == 2          # hf and phf


def test_latch_that_never_switches_fails(tmp_path):
    """Its clock path longer than the run: no crossing after the edge, so ngspice reports
    errors and sizing/sim.py would fail the run."""
    out = run(tmp_path, 200, 320, 20000)
    assert ERRORS.search(out)
