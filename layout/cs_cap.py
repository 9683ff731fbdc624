#!/usr/bin/env python3
"""Wire capacitance of each cs line per unit of slot current, from the extracted dac_array netlist.

    python3 layout/cs_cap.py build/extracted/dac_array.spice    # exit 1 if max/min per unit > 1.2

Every capacitor on a cs net counts for it, whatever the other end (one between two cs lines
counts for both); device junctions are not capacitors in the netlist and are left out: they are
the same for every unit. Design review R3 asks for equal capacitance per unit within 20%.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing.array_map import expected_units  # noqa: E402

LIMIT = 1.2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([afpnum]?)f?$", re.I)


def cs_caps(text):
    """{port: F} summed over the capacitors touching csN; raises on a garbled capacitor line or a
    cs port with no capacitance."""
    total = {p: 0.0 for p in range(1, 21)}
    joined = re.sub(r"\n\+", " ", text)
    for number, line in enumerate(joined.split("\n"), 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: can't read the capacitor {line!r}")
        value = words[3].split("=")[-1]
        m = VALUE.match(value)
        if not m:
            raise ValueError(f"line {number}: can't read the value {value!r}")
        farad = float(m[1]) * SCALE[m[2].lower()]
        for net in {words[1].lower(), words[2].lower()}:
            port = re.fullmatch(r"cs(\d+)", net)
            if port and 1 <= int(port[1]) <= 20:
                total[int(port[1])] += farad
    empty = [p for p, c in total.items() if c <= 0.0]
    if empty:
        raise ValueError(f"no capacitance on cs{empty[0]} (and {len(empty) - 1} more): not an extracted dac_array")
    return total


def per_unit(total):
    return {p: c / expected_units(p) for p, c in total.items()}


def main():
    if len(sys.argv) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    path = Path(sys.argv[1])
    try:
        each = per_unit(cs_caps(path.read_text()))
    except (OSError, ValueError) as err:
        print(f"cs capacitance FAIL: {err}")
        return 1
    for p, c in each.items():
        print(f"cs{p:<3d} {expected_units(p):2d} units  {c * 1e15:7.2f} fF per unit")
    hi, lo = max(each, key=each.get), min(each, key=each.get)
    ratio = each[hi] / each[lo]
    print(f"max/min = {ratio:.3f} (cs{hi} / cs{lo}), limit {LIMIT}")
    print(f"cs wiring in all: {sum(c * expected_units(p) for p, c in each.items()) * 1e12:.3f} pF")
    ok = ratio <= LIMIT
    print("cs capacitance PASS" if ok else "cs capacitance FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
