#!/usr/bin/env python3
"""The extracted array for the converter's transient benches: Magic's netlist with each device's
parallel fingers merged back into one device and the shorted dummies left out.

Magic extracts every finger as a device of its own (1,296 in the array, 272 of them the dummy
ring's, every terminal on avdd). Fingers of one device share gate, bulk, length and the pair of
source/drain nets; merged, they become one device of the summed width, junction areas and
perimeters with ng = the number of fingers, the schematic's own form. Every capacitor, net and
junction area is kept. A device whose four terminals are one net carries no current and is left
out, as LVS leaves out shorted dummies.

    python3 layout/merge_fingers.py build/extracted/dac_array.spice build/extracted/dac_array_sim.spice
"""
import argparse
import re
import sys
from pathlib import Path

SIDE = {"d": ("ad", "pd"), "s": ("as", "ps")}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    """(name, [d, g, s, b], model, {param: text}) of an X line of four terminals and key=value parameters."""
    words = line.split()
    params = dict(word.split("=", 1) for word in words[6:])
    if len(words) < 7 or any("=" in word for word in words[:6]):
        raise ValueError(f"not a four-terminal device line: {line!r}")
    return words[0], words[1:5], words[5], params


def merge(text):
    """Magic's subcircuit text -> (merged text, fingers read, devices written, dummies left out)."""
    out, groups, order = [], {}, []
    fingers = dummies = 0
    for line in text.split("\n"):
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, (d, g, s, b), model, params = parse_device(line)
        fingers += 1
        if d == g == s == b:
            dummies += 1
            continue
        key = (model, tuple(sorted((d, s))), g, b, params.get("l"))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((d, s, params))
    written = 0
    for index, item in enumerate(out):
        if not isinstance(item, tuple):
            continue
        parts = groups[item]
        d, s, first = parts[0]
        merged = {k: v for k, v in first.items() if k not in ("w", "ng", "ad", "as", "pd", "ps")}
        merged["w"] = f"{sum(number(p['w']) for _, _, p in parts):.6g}"
        merged["ng"] = str(sum(int(p.get("ng", "1")) for _, _, p in parts))
        # junction area and perimeter belong to a net, whichever side of a finger it is on
        for side, net in (("d", d), ("s", s)):
            for k, key in zip(SIDE[side], ("area", "perimeter")):
                total = 0.0
                for fd, fs, p in parts:
                    for fside, fnet in (("d", fd), ("s", fs)):
                        if fnet == net and SIDE[fside][key == "perimeter"] in p:
                            total += number(p[SIDE[fside][key == "perimeter"]])
                merged[k] = f"{total:.6g}"
        out[index] = f"X{written} {d} {item[2]} {s} {item[3]} {item[0]} " + " ".join(f"{k}={v}" for k, v in merged.items())
        written += 1
    if fingers == 0:
        raise ValueError("no device lines: not an extracted netlist")
    return "\n".join(out), fingers, written, dummies


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        text, fingers, written, dummies = merge(Path(args.extracted).read_text())
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* written by layout/merge_fingers.py from {args.extracted}: {fingers} fingers, "
              f"{dummies} shorted dummies left out, {written} devices\n")
    Path(args.out).write_text(header + text)
    print(header.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
