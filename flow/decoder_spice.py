#!/usr/bin/env python3
"""Write the decoder's kit-cell SPICE netlist from the yosys-mapped netlist.

Reads build/decoder/NAME.json (flow/synth_decoder.ys) and the port order of every kit cell
from the kit's sg13g2_stdcell.spice, and writes build/decoder/NAME.sp. NAME is dac_decoder (the
8-bit's, 4 + 4) or dac10_decoder (the 10-bit's, 5 + 5):

    .subckt dac_decoder clk rst_n d0 .. d7 test_en test_idx0 .. test_idx4 seg0 .. seg14
    + bin0 .. bin3 dvdd dvss
    .subckt dac10_decoder clk rst_n d0 .. d9 test_en test_idx0 .. test_idx5 seg0 .. seg30
    + bin0 .. bin4 dvdd dvss

one X instance per mapped cell, its VDD/VSS pins on dvdd/dvss, constants from the kit's tie
cells. It fails (exit 1) on a cell the kit's SPICE library does not define, a cell pin it does
not know, an output bit that no cell drives, or a port list that differs from the one above.

    python3 flow/decoder_spice.py [--top dac_decoder] [--json build/decoder/TOP.json] [--out build/decoder/TOP.sp]
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# segment bits and binary bits of each converter's decoder (flow/synth_decoder.ys)
SPLITS = {"dac_decoder": (4, 4), "dac10_decoder": (5, 5)}


def ports(seg_bits, bin_bits):
    """The subcircuit's port list for a split: 2^seg_bits - 1 segments, the test index wide
    enough for every group."""
    segs = (1 << seg_bits) - 1
    idx_bits = (segs + bin_bits - 1).bit_length()
    return (["clk", "rst_n"] + [f"d{i}" for i in range(seg_bits + bin_bits)] + ["test_en"]
            + [f"test_idx{i}" for i in range(idx_bits)] + [f"seg{i}" for i in range(segs)]
            + [f"bin{i}" for i in range(bin_bits)] + ["dvdd", "dvss"])


PORTS = ports(*SPLITS["dac_decoder"])
SUPPLY = {"VDD": "dvdd", "VSS": "dvss"}
TIE = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}


def kit_spice():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def cell_ports(path):
    """{cell: [pin, ...]} in the order of each .subckt line of the kit's SPICE library."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise SystemExit(f"decoder_spice: no .subckt in {path}")
    return ports


def port_nets(module):
    """{bit: net name} for the module ports (d[3] -> d3) and the list of (name, direction, bits)."""
    names, listed = {}, []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            net = name if len(bits) == 1 else f"{name}{i}"
            listed.append((net, port["direction"], bit))
    return listed


def convert(data, kit_ports, source="build/decoder/dac_decoder.json", top="dac_decoder"):
    if top not in SPLITS:
        raise ValueError(f"no split for {top} (known: {', '.join(SPLITS)})")
    if top not in data["modules"]:
        raise ValueError(f"the mapped netlist holds no module {top}")
    module = data["modules"][top]
    required = ports(*SPLITS[top])
    listed = port_nets(module)
    order = [net for net, _, _ in listed] + ["dvdd", "dvss"]
    if order != required:
        raise ValueError(f"port order {order} differs from the required {required}")
    net_of = {}
    lines, driven = [], {}
    for net, direction, bit in listed:
        if isinstance(bit, str):
            raise ValueError(f"port {net} is tied to a constant in the mapped netlist")
        if direction == "input":
            net_of.setdefault(bit, net)
    outputs = [(net, bit) for net, d, bit in listed if d == "output"]
    for net, bit in outputs:
        if bit not in net_of:
            net_of[bit] = net
    ties = {}

    def name(bit):
        if isinstance(bit, str):
            if bit not in TIE:
                raise ValueError(f"undefined constant {bit!r} in the mapped netlist")
            ties.setdefault(bit, f"tie_{'hi' if bit == '1' else 'lo'}")
            return ties[bit]
        return net_of.get(bit, f"n{bit}")

    for index, (cname, cell) in enumerate(sorted(module["cells"].items(), key=lambda c: c[0])):
        kind = cell["type"]
        if kind not in kit_ports:
            raise ValueError(f"cell {cname} is {kind}, which the kit's SPICE library does not define")
        pins = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
                continue
            if pin not in cell["connections"]:
                raise ValueError(f"cell {cname} ({kind}) leaves pin {pin} unconnected")
            bits = cell["connections"][pin]
            if len(bits) != 1:
                raise ValueError(f"cell {cname} pin {pin} has {len(bits)} bits")
            pins.append(name(bits[0]))
            if cell["port_directions"].get(pin) == "output":
                driven[bits[0]] = f"X{index}"
        extra = set(cell["connections"]) - set(kit_ports[kind])
        if extra:
            raise ValueError(f"cell {cname} ({kind}) has pins {sorted(extra)} the kit's SPICE subckt lacks")
        lines.append(f"X{index} {' '.join(pins)} {kind}")
    # an output port that is also an input port, another output, or no cell's output gets a buffer
    taken = {}
    for net, bit in outputs:
        if isinstance(bit, str) or net_of.get(bit) != net:
            src = name(bit)
            lines.append(f"Xob_{net} {net} {src} dvdd dvss sg13g2_buf_1")
            continue
        if bit not in driven:
            raise ValueError(f"output {net} is driven by no cell")
    for bit, net in sorted(ties.items()):
        cell, pin = TIE[bit]
        pins = [net if p == pin else SUPPLY[p] for p in kit_ports[cell]]
        lines.append(f"Xtie_{net} {' '.join(pins)} {cell}")
    split = "" if top == "dac_decoder" else " with the %d + %d split" % SPLITS[top]
    target = "decoder" if top == "dac_decoder" else "decoder10"
    head = [f"* {top}: kit-cell netlist of rtl/dac_decoder.sv{split} (sg13g2 standard cells).",
            f"* GENERATED by flow/decoder_spice.py from {source} (yosys, flow/synth_decoder.ys,",
            f"* typical Liberty sg13g2_stdcell_typ_1p20V_25C). Do not edit: rerun 'make {target}'.",
            f"* Cells' VDD/VSS on dvdd/dvss; the cells come from the kit's sg13g2_stdcell.spice.",
            f"* {len(module['cells'])} cells."]
    body = [f".subckt {top} " + " ".join(required[:20])]
    body += ["+ " + " ".join(required[k:k + 20]) for k in range(20, len(required), 20)]
    return "\n".join(head + body + lines + [f".ends {top}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--top", default="dac_decoder", choices=sorted(SPLITS))
    parser.add_argument("--json")
    parser.add_argument("--out")
    args = parser.parse_args()
    args.json = args.json or str(ROOT / f"build/decoder/{args.top}.json")
    args.out = args.out or str(ROOT / f"build/decoder/{args.top}.sp")
    if not Path(args.json).exists():
        print(f"decoder_spice: {args.json} is missing: run yosys -c flow/synth_decoder.ys first", file=sys.stderr)
        return 1
    try:
        text = convert(json.loads(Path(args.json).read_text()), cell_ports(kit_spice()),
                       os.path.relpath(args.json, ROOT), args.top)
    except ValueError as error:
        print(f"decoder_spice: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"decoder_spice: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
