#!/usr/bin/env python3
"""Slot maps of the current-source arrays and the generator of their netlists."""
import argparse
import functools
import itertools
import math
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
N = 16                       # the 8-bit's side: the default of every function here


class Array(NamedTuple):
    subckt: str
    unit: str
    netlist: Path
    command: str             # the line that writes the netlist, quoted in its header


# ---- THE TWO ARRAYS
# the ring of dummies (one cell all round, every terminal at avdd) is drawn in the layout and left
# out of the netlists: it carries no current; the netlists carry no wire loads either (the wiring
# comes from the extracted layout)
ARRAYS = {
    16: Array("dac_array", "dac_unit", ROOT / "spice" / "dac_array.sp", "python3 sizing/array_map.py"),
    32: Array("dac10_array", "dac10_unit", ROOT / "spice" / "dac10_array.sp", "python3 sizing/array_map.py --side 32"),
}
NETLIST = ARRAYS[N].netlist

# ---- GRADIENTS (the specification's; the model takes the same)
LINEAR = 0.01                # across the side's pitches, at any angle
QUADRATIC = 0.005            # centre to the corner unit's centre, either sign


def _side(side):
    if side not in ARRAYS:
        raise ValueError(f"side {side!r}: the arrays are {sorted(ARRAYS)} units a side")
    return side


def bits(side=N):
    """Binary bits: a segment holds one slot, `side` units, 2^bits."""
    return int(math.log2(_side(side)))


def bit_slot(side=N):
    """The slot nearest the centre, which holds the binary bits and the spare."""
    return _side(side) // 2 - 1


def spare_port(side=N):
    return _side(side) + bits(side)


def ports(side=N):
    """cs port numbers: the thermometer slots, the bits, the spare."""
    return range(1, spare_port(side) + 1)


def thermometer_ports(side=N):
    return range(1, _side(side))


def slot_of_port(port, side=N):
    """The thermometer slot of port csN: cs1.. are the slots in order, the bits' slot left out."""
    if port not in thermometer_ports(side):
        raise ValueError(f"cs{port} is no thermometer port of the {side} x {side} array")
    return port - 1 if port <= bit_slot(side) else port


# ---- THE BITS' SLOT
# Slot N/2-1, the left half of row N/2-1 (columns 0..N/2-1) and its point mirror on row N/2. Bit 0
# sits next to the centre column: its centroid 0.5 pitch off the centre in x and y, the least one
# unit can have; the spare is its mirror. Bits 1 upwards, the smallest first, each take the
# columns left whose mean squared distance from the centre column lies nearest the thermometer
# slots' (every column once: (N^2 - 1) / 12 pitch^2), the first such set in column order on a tie;
# the largest bit takes the rest.
#   16 (target 21.25): bit 1 {3} 20.25, bit 2 {2, 4} 21.25, bit 3 {0, 1, 5, 6} 26.75
#   32 (target 85.25): bit 1 {6} 90.25, bit 2 {3, 12} 84.25, bit 3 {0, 8, 9, 14} 85.25,
#                      bit 4 {1, 2, 4, 5, 7, 10, 11, 13} 95.5
@functools.lru_cache(maxsize=None)
def bit_columns(side=N):
    """The bit (0..bits-1) of each column of the bits' slot's left half, column 0 first."""
    half = _side(side) // 2
    spread = lambda c: (2 * c - (side - 1)) ** 2          # 4 x squared distance from the centre column
    target, rest = divmod(side * side - 1, 3)             # 4 x the thermometer slots' mean
    assert rest == 0
    out = {half - 1: 0}
    left = [c for c in range(half - 1)]
    for bit in range(1, bits(side) - 1):
        size = 2 ** (bit - 1)
        best = min(itertools.combinations(left, size), key=lambda cols: abs(sum(map(spread, cols)) - size * target))
        out.update({c: bit for c in best})
        left = [c for c in left if c not in best]
    out.update({c: bits(side) - 1 for c in left})
    return tuple(out[c] for c in range(half))


# ---- THE RULE
def port_of(r, c, side=N):
    """cs port number of unit (r, c), row r from the top, column c from the left. Slot k is the
    left half of row k plus the right half of row side-1-k, point-symmetric about the centre."""
    if not (0 <= r < _side(side) and 0 <= c < side):
        raise ValueError(f"unit ({r}, {c}) is outside the {side} x {side} array")
    half = side // 2
    slot = r if c < half else side - 1 - r
    if slot != bit_slot(side):
        return slot + 1 if slot < bit_slot(side) else slot
    bit = bit_columns(side)[c if c < half else side - 1 - c]
    if c >= half and bit == 0:
        return spare_port(side)
    return side + bit


def slot_map(side=N):
    """{(r, c): port} for every unit."""
    return {(r, c): port_of(r, c, side) for r in range(_side(side)) for c in range(side)}


def expected_units(port, side=N):
    """How many units port csN must hold."""
    if port in thermometer_ports(side):
        return side
    if port == spare_port(side):
        return 1
    if port in ports(side):
        return 2 ** (port - side)
    raise ValueError(f"cs{port} is no port of {ARRAYS[side].subckt}")


# ---- GRADIENT ERRORS
def gradient_parts(places, side=N):
    """{port: (a, b, q)} for units at {(u, v) in pitches: port}: the linear gradient's error
    a cos(t) + b sin(t) at angle t, the quadratic one's q, in units of one unit's current, both
    about the places' own centre."""
    n = len(places)
    mean_x = sum(u for u, _ in places) / n
    mean_y = sum(v for _, v in places) / n
    rho_c2 = 2 * ((_side(side) - 1) / 2) ** 2
    rho2 = {k: ((k[0] - mean_x) ** 2 + (k[1] - mean_y) ** 2) for k in places}
    mean_rho2 = sum(rho2.values()) / n
    out = {}
    for port in sorted(set(places.values())):
        mine = [k for k, p in places.items() if p == port]
        a = LINEAR / side * sum(u - mean_x for u, _ in mine)
        b = LINEAR / side * sum(v - mean_y for _, v in mine)
        q = QUADRATIC / rho_c2 * sum(rho2[k] - mean_rho2 for k in mine)
        out[port] = (a, b, q)
    return out


def slot_errors(places, side=N):
    """{port: worst |error| in LSB} over the linear gradient's angle and the quadratic's sign."""
    return {port: abs(q) + math.hypot(a, b) for port, (a, b, q) in gradient_parts(places, side).items()}


def ideal_places(mapping, side=N):
    """{(u, v): port}: the map's units in pitches from the centre, x right and y up."""
    centre = (_side(side) - 1) / 2
    return {(c - centre, centre - r): port for (r, c), port in mapping.items()}


def map_errors(side=N):
    return slot_errors(ideal_places(slot_map(side), side), side)


def row_error(slot, side=N):
    """A thermometer slot's quadratic error from its rows' distance d from the centre alone: its
    units cover every column once, so it is QUADRATIC / rho_c^2 x side x (d^2 - mean d^2)."""
    centre = (_side(side) - 1) / 2
    mean_d2 = (side * side - 1) / 12
    return QUADRATIC / (2 * centre ** 2) * side * ((slot - centre) ** 2 - mean_d2)


# ---- CHECKS
def check_map(mapping, side=N):
    """Faults of a {(r, c): port} map: unit counts, thermometer centroids, binary symmetry, gradient
    errors. [] if sound."""
    faults = []
    name = ARRAYS[_side(side)].subckt
    centre = (side - 1) / 2
    cells = set(mapping)
    want = {(r, c) for r in range(side) for c in range(side)}
    if cells != want:
        faults.append(f"units missing {sorted(want - cells)[:4]} or extra {sorted(cells - want)[:4]}")
    by_port = {}
    for cell, port in mapping.items():
        by_port.setdefault(port, []).append(cell)
    for port in ports(side):
        units = by_port.get(port, [])
        if len(units) != expected_units(port, side):
            faults.append(f"cs{port} holds {len(units)} units, not {expected_units(port, side)}")
    for port in set(by_port) - set(ports(side)):
        faults.append(f"cs{port} is no port of {name}")
    for port in thermometer_ports(side):
        units = by_port.get(port, [])
        if units:
            rc = sum(r for r, _ in units) / len(units)
            cc = sum(c for _, c in units) / len(units)
            if abs(rc - centre) > 1e-9 or abs(cc - centre) > 1e-9:
                faults.append(f"cs{port} centroid ({rc:.3f}, {cc:.3f}) is off the centre")
    mirror = lambda cell: (side - 1 - cell[0], side - 1 - cell[1])
    bit0, spare = side, spare_port(side)
    for port in range(bit0 + 1, spare):
        units = set(by_port.get(port, []))
        if {mirror(u) for u in units} != units:
            faults.append(f"cs{port} is not point-symmetric about the centre")
    if {mirror(u) for u in by_port.get(bit0, [])} != set(by_port.get(spare, [])):
        faults.append(f"the spare (cs{spare}) is not the mirror of bit 0 (cs{bit0})")
    # gradient errors: no linear part but that of bit 0 and the spare (one unit half a pitch off the
    # centre in x and y), and each thermometer slot's quadratic part that of its rows alone, the
    # figure that sizing/order.py cancels
    if cells == want:
        one_unit = LINEAR / side * math.hypot(0.5, 0.5)
        for port, (a, b, q) in gradient_parts(ideal_places(mapping, side), side).items():
            allowed = one_unit if port in (bit0, spare) else 0.0
            if math.hypot(a, b) > allowed + 1e-12:
                faults.append(f"cs{port}: linear gradient error {math.hypot(a, b):.3g} LSB, not {allowed:.3g}")
            if port in thermometer_ports(side) and abs(q - row_error(slot_of_port(port, side), side)) > 1e-12:
                faults.append(f"cs{port}: quadratic gradient error {q:.5f} LSB, its rows give "
                              f"{row_error(slot_of_port(port, side), side):.5f}")
    return faults


# ---- NETLIST
def netlist(side=N):
    mapping = slot_map(side)
    faults = check_map(mapping, side)
    if faults:
        raise ValueError("; ".join(faults))
    array = ARRAYS[side]
    lines = [
        f"* {array.subckt}: the {side} x {side} current-source array (slot map and dummy ring: sizing/array_map.py)",
        f"* Generated by sizing/array_map.py ({array.command}); edit the generator, not this file.",
        f".subckt {array.subckt} avdd vbp vbc " + " ".join(f"cs{p}" for p in ports(side)),
    ]
    for r in range(side):
        lines.append(f"* row {r:02d}")
        for c in range(side):
            lines.append(f"Xu_r{r:02d}_c{c:02d} avdd vbp vbc cs{mapping[(r, c)]} {array.unit}")
    lines.append(f".ends {array.subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--side", type=int, choices=sorted(ARRAYS), default=N,
                        help="16: spice/dac_array.sp (default), 32: spice/dac10_array.sp")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 if the netlist differs from what would be written")
    args = parser.parse_args(argv)
    path = ARRAYS[args.side].netlist
    text = netlist(args.side)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if args.check:
        if not path.exists() or path.read_text() != text:
            print(f"{shown} differs from what sizing/array_map.py writes", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    print(f"wrote {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
