#!/usr/bin/env python3
"""Delay table: kit inverters and buffers, and the unit drive stage, against load capacitance.

For each locked corner, builds sizing/design/delay_cells.sp into one deck (every cell at every
load side by side, each driven by a kit sg13g2_inv_4), runs it through sizing/sim.py and writes
build/tables/<corner>/delay.csv:

    cell, load_ff, tpd_rise_ps, tpd_fall_ps, slew_rise_ps, slew_fall_ps

tpd_rise is input 50% -> output 50% for a rising output (tpd_fall likewise), slews are 20-80%.
"unit_stage" is a 1 um NMOS / 1 um PMOS stage at L = 0.13 um: a stage of N um pull-down and
P um pull-up loaded by C has about its fall delay at C/N and its rise delay at C/P
(sizing/size_latch.py sizes the latch's drivers from it). A measurement missing from the run,
a failed run or an unparsed line fails the script (exit 1); nothing is written then.

    python3 sizing/delay.py [--corner NAME ...]
"""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from sizing.ngmeas import measured  # noqa: E402
TEMPLATE = ROOT / "sizing" / "design" / "delay_cells.sp"
CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16",
         "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16", "unit_stage"]
LOADS_FF = [2, 5, 10, 20, 50, 100, 200, 500]
STRONG = 4  # cells of drive 4 and up also get the 500 fF load; weaker ones stop at 200 fF


def loads(cell):
    drive = 1 if cell == "unit_stage" else int(cell.rsplit("_", 1)[1])
    return LOADS_FF if drive >= STRONG else [c for c in LOADS_FF if c <= 200]
INVERTING = {c: c.startswith("sg13g2_inv") or c == "unit_stage" for c in CELLS}
FIELDS = ["cell", "load_ff", "tpd_rise_ps", "tpd_fall_ps", "slew_rise_ps", "slew_fall_ps"]
MEAS = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)  # the value's whole token: a garbled number fails in parse


def corners():
    with open(ROOT / "signoff" / "dac.limits.toml", "rb") as handle:
        return [c["name"] for c in tomllib.load(handle)["corner"]]


def tag(cell, load):
    return f"{cell.replace('sg13g2_', '')}_{load}"


def plan():
    """Every (cell, load) pair of the table, in table order."""
    return [(cell, load) for cell in CELLS for load in loads(cell)]


def deck(pairs=None, template=TEMPLATE, inverting=INVERTING):
    """The deck of the (cell, load) pairs (default: the whole table), filled into the template's markers."""
    duts, meas = [], []
    for cell, load in plan() if pairs is None else pairs:
        t = tag(cell, load)
        duts += [f"Xd_{t} a_{t} in vdd vss sg13g2_inv_4",
                 f"Xu_{t} y_{t} a_{t} vdd vss {cell}",
                 f"XC_{t} y_{t} vss cparasitic c={load}f"]
        # the driver inverts: a falls at 0.2 ns and rises at 4.2 ns
        out_rises_first = inverting[cell]  # a falls first (0.2 ns): an inverting cell's output rises
        first, second = ("rise", "fall") if out_rises_first else ("fall", "rise")
        edge_a = {"rise": "fall", "fall": "rise"} if inverting[cell] else {"rise": "rise", "fall": "fall"}
        for direction in (first, second):
            meas.append(f".meas tran tpd{direction[0]}_{t} trig v(a_{t}) val='sup/2' {edge_a[direction]}=1 "
                        f"targ v(y_{t}) val='sup/2' {direction}=1")
            lo, hi = ("0.2", "0.8") if direction == "rise" else ("0.8", "0.2")
            meas.append(f".meas tran sl{direction[0]}_{t} trig v(y_{t}) val='{lo}*sup' {direction}=1 "
                        f"targ v(y_{t}) val='{hi}*sup' {direction}=1")
    text = template.read_text()
    if "@DUTS@" not in text or "@MEAS@" not in text:
        raise SystemExit(f"delay: {template} lacks the @DUTS@/@MEAS@ markers")
    return text.replace("@DUTS@", "\n".join(duts)).replace("@MEAS@", "\n".join(meas))


def measurements(output):
    """{name: [value text, ...]} of every 'name = value' line of the ngspice output (names in lower case)."""
    found = {}
    for name, value in MEAS.findall(output):
        found.setdefault(name.lower(), []).append(value)
    return found


def parse(output, pairs=None):
    """The table rows of the (cell, load) pairs (default: the whole table) from the ngspice output.

    Raises on a missing, unparsed, twice-reported or out-of-range measurement."""
    found = measurements(output)
    rows = []
    for cell, load in plan() if pairs is None else pairs:
        t = tag(cell, load).lower()
        row = {"cell": cell, "load_ff": load}
        for key, name in (("tpdr", "tpd_rise_ps"), ("tpdf", "tpd_fall_ps"), ("slr", "slew_rise_ps"),
                          ("slf", "slew_fall_ps")):
            value = measured(found, f"{key}_{t}")
            if not 0 < value < 3.5e-9:
                raise ValueError(f"measurement {key}_{t} = {value} is outside 0..3.5 ns (the half period)")
            row[name] = round(value * 1e12, 2)
        rows.append(row)
    return rows


def simulate(path, corner):
    """The ngspice output of the deck at path, run through sizing/sim.py; raises when the run fails."""
    done = subprocess.run([sys.executable, str(ROOT / "sizing" / "sim.py"), str(path), "--corner", corner],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def run(corner):
    folder = ROOT / "build" / "delay"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "delay_cells.sp"
    path.write_text(deck())
    return parse(simulate(path, corner))


def write(corner, rows):
    out = ROOT / "build" / "tables" / corner / "delay.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    status = 0
    for corner in args.corner or corners():
        try:
            print(f"delay: wrote {write(corner, run(corner))}")
        except (ValueError, RuntimeError) as error:
            print(f"delay: {corner}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
