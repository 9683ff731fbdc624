#!/usr/bin/env python3
"""Size every sg13_lv device of the analog blocks from the project's gm/ID tables.

Each sizing/size_<group>.py has size() -> list of Device rows; this script gathers them, prints
one table, and with --check compares each row with the device line of the same instance in
spice/<block>.sp (w, l, ng and m). A netlist device that no row sizes is a difference too.

    python3 sizing/size.py            # the table
    python3 sizing/size.py --check    # exit 1 on any difference
"""
import argparse
import importlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GROUPS = ["size_bias", "size_array", "size_latch", "size_rx", "size_decap", "size_array10", "size_bias10"]
DEVICE = re.compile(r"^\s*(x\S+)\s+(?:\S+\s+){4}(sg13_lv_(?:nmos|pmos))\b(.*)$", re.I)


@dataclass
class Device:
    block: str        # subcircuit name, also its file spice/<block>.sp
    name: str         # instance name in that subcircuit, as written (XM1 ...)
    w_um: object      # um, or a brace expression of the instance's parameters ("{3.55u*sout}")
    l_um: object      # um, or a brace expression as w_um ("{lp1}")
    ng: int = 1
    m: object = 1     # a count, or a parameter expression such as "{wt}" for a cell scaled per instance
    reason: str = ""


def rounded(value, grid=0.01):
    """Snap a size in um to the layout grid used by the kit's PCells (10 nm)."""
    return round(round(value / grid) * grid, 3)


def gather():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    rows = []
    for group in GROUPS:
        try:
            module = importlib.import_module(f"sizing.{group}")
        except ModuleNotFoundError as error:
            if error.name == f"sizing.{group}":
                continue  # that group's blocks are not built yet: --check then finds their devices unsized
            raise
        rows += module.size()
    return rows


def _number(text):
    """A size in um, or a brace expression kept as written ({3.55u*sout}: a width scaled per instance)."""
    if text.startswith("{") and text.endswith("}"):
        return text
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text.strip("'\""))
    if not match:
        raise ValueError(f"can't read the size {text!r}")
    return float(match[1]) * scale.get(match[2], 1e6 if not match[2] else 1.0)


def _count(text):
    """A multiplier: an integer, or a brace expression kept as written ({wt})."""
    text = text.strip("'\"")
    if text.startswith("{") and text.endswith("}"):
        return text
    return int(float(text))


def netlist_devices():
    """{(block, instance): {'w':um, 'l':um, 'ng':n, 'm':n}} of every sg13_lv device in spice/*.sp."""
    found = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        block = None
        lines = path.read_text().split("\n")
        joined = []
        for line in lines:  # join '+' continuation lines, drop comments
            code = line.split(";")[0].rstrip()
            if code.startswith("+") and joined:
                joined[-1] += " " + code[1:]
            else:
                joined.append(code)
        for line in joined:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                block = words[1]
            elif words and words[0].lower() == ".ends":
                block = None
            match = DEVICE.match(line)
            if match and block:
                params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match[3]))
                params = {k.lower(): v for k, v in params.items()}
                found[(block, match[1])] = {"w": _number(params.get("w", "0")), "l": _number(params.get("l", "0")),
                                            "ng": int(float(params.get("ng", 1))), "m": _count(params.get("m", "1"))}
    return found


def differences(rows, devices):
    out = []
    sized = {}
    for row in rows:
        sized[(row.block, row.name)] = row
    for key, dev in sorted(devices.items()):
        row = sized.get(key)
        if row is None:
            out.append(f"{key[0]} {key[1]}: in the netlist, but size.py sizes no such device")
            continue
        want = {"w": row.w_um, "l": row.l_um, "ng": row.ng, "m": row.m}
        for field in ("w", "l", "ng", "m"):
            if isinstance(dev[field], str) or isinstance(want[field], str):
                if str(dev[field]) != str(want[field]):
                    out.append(f"{key[0]} {key[1]}: {field} is {dev[field]} in the netlist, size.py says {want[field]}")
            elif abs(dev[field] - want[field]) > 1e-6 * max(1.0, abs(want[field])):
                out.append(f"{key[0]} {key[1]}: {field} is {dev[field]:g} in the netlist, size.py says {want[field]:g}")
    for key in sorted(set(sized) - set(devices)):
        out.append(f"{key[0]} {key[1]}: sized by size.py, but not in spice/{key[0]}.sp")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    rows = gather()
    print(f"{'block':<14}{'device':<10}{'W um':>9}{'L um':>8}{'ng':>4}{'m':>5}  reason")
    for r in rows:
        w = f"{r.w_um:>9.2f}" if not isinstance(r.w_um, str) else f"{r.w_um:>9}"
        l = f"{r.l_um:>8.2f}" if not isinstance(r.l_um, str) else f"{r.l_um:>8}"
        print(f"{r.block:<14}{r.name:<10}{w}{l}{r.ng:>4}{str(r.m):>5}  {r.reason}")
    if args.check:
        diff = differences(rows, netlist_devices())
        for line in diff:
            print("DIFFERS:", line)
        return 1 if diff else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
