#!/usr/bin/env python3
"""The dac_array slot map and its netlist generator (writes spice/dac_array.sp).

16 rows x 16 columns of dac_unit, row r = 0..15 from the top, column c = 0..15 from the left; the
array centre is (7.5, 7.5) and unit (r, c) mirrors to (15 - r, 15 - c). Slot k (k = 0..15) is the
left half of row k (columns 0..7) plus the right half of row 15 - k (columns 8..15): every slot
is point-symmetric about the centre. Slot 7 (row 7 left, row 8 right) holds the binary bits and
the spare, point-symmetric too:
    bit 3 = 4 + 4 units, bit 2 = 2 + 2, bit 1 = 1 + 1, bit 0 = 1 unit on the left, spare = its mirror.
cs ports: cs1..cs15 = thermometer slots 0..6, 8..15 in that order; cs16 = bit 0, cs17 = bit 1,
cs18 = bit 2, cs19 = bit 3, cs20 = spare.

The 68 dummy cells of the ring (rows -1 and 16, columns -1 and 16), every terminal at avdd, are
drawn in the layout (layout/dac_array.py) and left out of the netlist: they carry no current. The
netlist carries no wire loads: the wiring comes from the extracted layout.

    python3 sizing/array_map.py           # write spice/dac_array.sp
    python3 sizing/array_map.py --check   # exit 1 if spice/dac_array.sp differs from what it would write
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "dac_array.sp"
N = 16
CENTRE = (N - 1) / 2.0

# Slot 7's left half (row 7, columns 0..7): which port each column belongs to. The right half of
# row 8 is its point mirror, column c -> 15 - c, with bit 0's mirror the spare.
# bit 0 next to the centre column (centroid 0.5 pitch off the centre in x and y, the least a single
# unit can have); bit 1, 2 and 3 take the remaining columns so that each bit's mean squared
# distance from the centre column is near the thermometer slots' 21.25 pitch^2:
# bit 1 {3}: 20.25, bit 2 {2, 4}: 21.25, bit 3 {0, 1, 5, 6}: 26.75.
SLOT7_LEFT = {0: "bit3", 1: "bit3", 2: "bit2", 3: "bit1", 4: "bit2", 5: "bit3", 6: "bit3", 7: "bit0"}
BITS = {"bit0": 16, "bit1": 17, "bit2": 18, "bit3": 19, "spare": 20}
WEIGHT = {"bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "spare": 1}


def port_of(r, c):
    """cs port number (1..20) of unit (r, c)."""
    if not (0 <= r < N and 0 <= c < N):
        raise ValueError(f"unit ({r}, {c}) is outside the 16 x 16 array")
    slot = r if c < N // 2 else N - 1 - r
    if slot != 7:
        return slot + 1 if slot < 7 else slot
    if c < N // 2:
        return BITS[SLOT7_LEFT[c]]
    name = SLOT7_LEFT[N - 1 - c]
    return BITS["spare" if name == "bit0" else name]


def slot_map():
    """{(r, c): port} for all 256 units."""
    return {(r, c): port_of(r, c) for r in range(N) for c in range(N)}


def expected_units(port):
    """How many units port csN must hold."""
    if 1 <= port <= 15:
        return 16
    return {16: 1, 17: 2, 18: 4, 19: 8, 20: 1}[port]


def check_map(mapping):
    """Faults of a {(r, c): port} map: unit counts, thermometer centroids, binary symmetry. [] if sound."""
    faults = []
    cells = set(mapping)
    want = {(r, c) for r in range(N) for c in range(N)}
    if cells != want:
        faults.append(f"units missing {sorted(want - cells)[:4]} or extra {sorted(cells - want)[:4]}")
    by_port = {}
    for cell, port in mapping.items():
        by_port.setdefault(port, []).append(cell)
    for port in range(1, 21):
        units = by_port.get(port, [])
        if len(units) != expected_units(port):
            faults.append(f"cs{port} holds {len(units)} units, not {expected_units(port)}")
    for port in set(by_port) - set(range(1, 21)):
        faults.append(f"cs{port} is no port of dac_array")
    for port in range(1, 16):
        units = by_port.get(port, [])
        if units:
            rc = sum(r for r, _ in units) / len(units)
            cc = sum(c for _, c in units) / len(units)
            if abs(rc - CENTRE) > 1e-9 or abs(cc - CENTRE) > 1e-9:
                faults.append(f"cs{port} centroid ({rc:.3f}, {cc:.3f}) is off the centre")
    mirror = lambda cell: (N - 1 - cell[0], N - 1 - cell[1])
    for port in (17, 18, 19):
        units = set(by_port.get(port, []))
        if {mirror(u) for u in units} != units:
            faults.append(f"cs{port} is not point-symmetric about the centre")
    b0, sp = set(by_port.get(16, [])), set(by_port.get(20, []))
    if {mirror(u) for u in b0} != sp:
        faults.append("the spare (cs20) is not the mirror of bit 0 (cs16)")
    return faults


UNIT_LINE = re.compile(r"^\s*Xu_r(\d\d)_c(\d\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+dac_unit\s*$", re.I)


def read_map(text):
    """{(r, c): port} from a dac_array netlist; raises on a garbled or repeated unit line."""
    mapping = {}
    inside = False
    for number, line in enumerate(text.split("\n"), 1):
        code = line.split(";")[0].strip()
        words = code.split()
        if not words or code.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "dac_array"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("xu"):
            continue
        match = UNIT_LINE.match(code)
        if not match:
            raise ValueError(f"line {number}: can't read the unit line {line!r}")
        r, c = int(match[1]), int(match[2])
        avdd, vbp, vbc, drain = match[3], match[4], match[5], match[6]
        if (avdd.lower(), vbp.lower(), vbc.lower()) != ("avdd", "vbp", "vbc"):
            raise ValueError(f"line {number}: unit ({r}, {c}) is not on avdd, vbp, vbc")
        port = re.fullmatch(r"cs(\d+)", drain, re.I)
        if not port:
            raise ValueError(f"line {number}: unit ({r}, {c}) drains into {drain}, no cs port")
        if (r, c) in mapping:
            raise ValueError(f"line {number}: unit ({r}, {c}) appears twice")
        mapping[(r, c)] = int(port[1])
    if not mapping:
        raise ValueError("no dac_array unit lines found")
    return mapping


def netlist():
    mapping = slot_map()
    faults = check_map(mapping)
    if faults:
        raise ValueError("; ".join(faults))
    ports = " ".join(f"cs{p}" for p in range(1, 21))
    lines = [
        "* dac_array: the 16 x 16 current-source array (slot map and dummy ring: sizing/array_map.py)",
        "* Generated by sizing/array_map.py (python3 sizing/array_map.py); edit the generator, not this file.",
        f".subckt dac_array avdd vbp vbc {ports}",
    ]
    for r in range(N):
        lines.append(f"* row {r:02d}")
        for c in range(N):
            lines.append(f"Xu_r{r:02d}_c{c:02d} avdd vbp vbc cs{mapping[(r, c)]} dac_unit")
    lines.append(".ends dac_array")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    text = netlist()
    if args.check:
        if not NETLIST.exists() or NETLIST.read_text() != text:
            print(f"{NETLIST.relative_to(ROOT)} differs from what sizing/array_map.py writes", file=sys.stderr)
            return 1
        return 0
    NETLIST.write_text(text)
    print(f"wrote {NETLIST.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
