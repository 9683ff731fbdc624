"""The bias-chain benches compute their figures in ngspice's control language (benches/loop.sp:
Tian probe, ugf, phase and gain margin; benches/startup.sp: settling into a 1% band). The
decks sizing/design/bias_tian_check.sp and tests/cases/startup_check.sp run a copy of that
arithmetic on circuits of known answer. These tests check that each copy equals the bench's code, then run the check decks."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COPY = re.compile(r"\* ---- copy of (benches/\S+) from here\n(.*?)\* ---- to here", re.S)


def copies(deck):
    return COPY.findall((ROOT / deck).read_text())


@pytest.mark.parametrize("deck,swap", [("tests/cases/startup_check.sp", {}),
                                       ("sizing/design/bias_tian_check.sp", {"v(c)": "v(vdrv)"})])
def test_check_deck_copies_equal_the_bench(deck, swap):
    found = copies(deck)
    assert len(found) == 3, f"{deck}: expected three marked copies"
    for bench, block in found:
        for here, there in swap.items():
            block = block.replace(here, there)
        text = (ROOT / bench).read_text()
        assert block in text, f"{deck}: a marked block differs from {bench}"


def measurement(bench):
    """The control block of a loop bench, from its MEASUREMENT comment to the end."""
    text = (ROOT / bench).read_text()
    assert "* MEASUREMENT" in text, f"{bench} has no MEASUREMENT section"
    return text[text.index("* MEASUREMENT"):]


def test_loop10_measures_as_the_loop_bench():
    """benches/loop10.sp (the 10-bit's loop) runs the arithmetic of benches/loop.sp, which the check deck covers."""
    assert measurement("benches/loop10.sp") == measurement("benches/loop.sp")


def simulate(deck):
    """Run a check deck at typical; its figures by case (a case's lines follow its "case N:" line)."""
    done = subprocess.run([sys.executable, "sizing/sim.py", str(deck), "--corner", "tt_1p20V_27C"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    cases, current = {}, None
    for line in done.stdout.split("\n"):
        match = re.match(r"case (\d+):", line)
        if match:
            current = int(match[1])
            cases[current] = {}
        match = re.match(r"(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if match and current is not None:
            cases[current][match[1]] = float(match[2])
        match = re.match(r"startup: the worst order is (\d)", line)
        if match and current is not None:
            cases[current]["worst"] = int(match[1])
    return done, cases


def run(deck):
    done, cases = simulate(deck)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return cases


def test_tian_loop_arithmetic_known_answers():
    cases = run("sizing/design/bias_tian_check.sp")
    assert cases[1]["ugf_mhz"] == pytest.approx(0.090934, rel=2e-3)
    assert cases[1]["pm_deg"] == pytest.approx(63.58, abs=0.1)
    assert cases[1]["gm_db"] == pytest.approx(26.90, abs=0.1)
    assert "ugf_mhz" not in cases[2] and "pm_deg" not in cases[2], "a loop without a crossing has no margin"
    assert cases[3] == {}, "positive feedback must print no figure"


def test_rout_arithmetic_known_answer():
    done = subprocess.run([sys.executable, "sizing/sim.py", "sizing/design/bias_rout_check.sp", "--corner",
                           "ss_1p08V_100C"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.M))
    assert float(figures["rout_known"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["rac_mohm"]) == pytest.approx(float(figures["rdc_mohm"]), rel=0.02)
