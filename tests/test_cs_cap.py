"""cs wire capacitance per unit (layout/cs_cap.py): sums, units, the worst ratio, bad input."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import cs_cap  # noqa: E402
from sizing.array_map import expected_units  # noqa: E402


def netlist(values, extra=""):
    """One capacitor from each cs line to avdd, with the value given per unit times its units."""
    lines = ["* extracted", ".subckt dac_array avdd vbp vbc"]
    for p in range(1, 21):
        lines.append(f"Cw{p} avdd cs{p} {values.get(p, 10e-15) * expected_units(p):.6e}")
    return "\n".join(lines) + "\n" + extra + ".ends\n"


def test_sums_every_capacitor_on_the_net():
    text = netlist({}, "Cx cs1 cs2 1.6f\nCy vbp cs1\n+ 3.2e-15\n")
    total = cs_cap.cs_caps(text)
    assert total[1] == pytest.approx(160e-15 + 1.6e-15 + 3.2e-15)
    assert total[2] == pytest.approx(160e-15 + 1.6e-15)
    assert total[16] == pytest.approx(10e-15)
    per = cs_cap.per_unit(total)
    assert per[19] == pytest.approx(10e-15)


def run(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "cs_cap.py"), str(path)], capture_output=True, text=True)
    return r.returncode, r.stdout


@pytest.mark.parametrize("hi,lo", [(16, 3), (3, 16)])
def test_worst_ratio_in_both_orders(tmp_path, hi, lo):
    # the others sit between at 10 fF per unit
    code, out = run(tmp_path, netlist({hi: 11.25e-15, lo: 9e-15}))
    assert code == 1, out
    assert f"max/min = 1.250 (cs{hi} / cs{lo})" in out
    code, out = run(tmp_path, netlist({hi: 10.71e-15, lo: 9e-15}))
    assert code == 0, out
    assert f"max/min = 1.190 (cs{hi} / cs{lo})" in out


def test_missing_or_garbled_input_fails(tmp_path):
    code, out = run(tmp_path, netlist({}).replace("Cw7 avdd cs7", "Cw7 avdd net7"))
    assert code == 1 and "no capacitance on cs7" in out
    code, out = run(tmp_path, netlist({}).replace("Cw5 avdd cs5 ", "Cw5 avdd cs5 ten"))
    assert code == 1 and "can't read the value" in out
    code, out = run(tmp_path, "")
    assert code == 1
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "cs_cap.py"), str(tmp_path / "absent.spice")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "FAIL" in r.stdout
