#!/usr/bin/env python3
"""Static DNL, INL and full scale of the array bench (benches/array.sp) from its slot currents.

    python3 -m measure.array [--dir FOLDER]

Reads FOLDER/array.dat (ngspice wrdata of one operating point: a column i(vm_<port>) for each
switch's ammeter; FOLDER defaults to $SIGNOFF_DIR), the switching order from the wiring of
spice/dac_top.sp (which cs port each segment and each binary bit switches) and the slot weights
from spice/dac_array.sp (units on each cs port), both read by netlist/slots.py. Each code's
output is the sum of the slot currents that the code steers to outp; DNL and INL are taken
against the endpoint line (measure.static). Prints figures as `name = number`; exits non-zero,
printing why, when a figure can't be measured.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.static import FULL, dnl_inl  # noqa: E402
from netlist import NetlistError, slots  # noqa: E402

TOP = slots.TOPS[16]
ARRAY = slots.ARRAYS[16].netlist
COLUMN = re.compile(r"^i\(vm_(cs\d+)\)$", re.I)


def read_currents(path):
    """{cs port: current in A} from the bench's wrdata file (one row, columns i(vm_<port>))."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if len(rows) != 2:
        raise MeasureError(f"{path}: {len(rows)} lines, not a header and one operating point")
    header, values = rows
    if len(values) != len(header):
        raise MeasureError(f"{path}: {len(values)} values, header has {len(header)}")
    currents = {}
    for name, text in zip(header, values):
        match = COLUMN.match(name)
        if not match:
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path}: {name}: {error}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        if match[1].lower() in currents:
            raise MeasureError(f"{path}: {name} appears twice")
        currents[match[1].lower()] = value
    if not currents:
        raise MeasureError(f"{path}: no ammeter column i(vm_csN)")
    return currents


def outputs(currents, segments, bits, weights):
    """Codes 0..255 and each code's output current: the first n segments in the switching order
    plus the binary bits of the remainder. The weights must make the code split exact: every
    segment the same weight W, bit j 2^j units, W = 2^bits, and the last code 255."""
    for port in segments + bits:
        if port not in weights:
            raise MeasureError(f"{port} is switched in dac_top but carries no unit in dac_array")
        if port not in currents:
            raise MeasureError(f"no current read for {port}")
        if not currents[port] > 0:
            raise MeasureError(f"{port} carries {currents[port]:.4g} A, not a current into outp")
    seg_w = {weights[p] for p in segments}
    if len(seg_w) != 1:
        raise MeasureError(f"segments of unequal weight {sorted(seg_w)}")
    seg_w = seg_w.pop()
    for j, port in enumerate(bits):
        if weights[port] != 2 ** j:
            raise MeasureError(f"bit {j} ({port}) has {weights[port]} units, not {2 ** j}")
    if seg_w != 2 ** len(bits) or len(segments) * seg_w + seg_w - 1 != FULL:
        raise MeasureError(f"{len(segments)} segments of {seg_w} units and {len(bits)} bits do not make codes 0..{FULL}")
    seg_i = np.array([currents[p] for p in segments])
    bit_i = np.array([currents[p] for p in bits])
    codes = np.arange(FULL + 1)
    out = np.array([seg_i[:c // seg_w].sum() + sum(bit_i[j] for j in range(len(bits)) if (c % seg_w) >> j & 1)
                    for c in codes])
    return codes, out


def figures(currents, top_text, array_text):
    try:
        segments, bits, _ = slots.switching_order(top_text)
        weights = slots.slot_weights(array_text)
    except NetlistError as error:
        raise MeasureError(f"netlists: {error}") from None
    codes, out = outputs(currents, segments, bits, weights)
    dnl, inl = dnl_inl(codes, out)
    lsb = (out[-1] - out[0]) / FULL
    return {"dnl_lsb": float(np.abs(dnl).max()), "dnl_worst_code": int(np.abs(dnl).argmax()),
            "inl_lsb": float(np.abs(inl).max()), "inl_worst_code": int(np.abs(inl).argmax()),
            "fullscale_ma": float(out[-1]) * 1e3, "lsb_ua": lsb * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("array: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        found = figures(read_currents(Path(args.dir) / "array.dat"), TOP.read_text(), ARRAY.read_text())
    except (MeasureError, OSError) as error:
        print(f"array: can't measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
