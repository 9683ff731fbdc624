"""The decoder's kit-cell SPICE netlist (build/decoder/dac_decoder.sp, from 'make decoder').

Checks the port order, that every instance is a kit standard cell with its pins in the kit's
order and its supplies on dvdd/dvss, and that every output is driven by a cell output. A
missing netlist fails: it is built by 'make decoder'.
"""
import copy
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import decoder_spice  # noqa: E402

NETLIST = ROOT / "build" / "decoder" / "dac_decoder.sp"
MAPPED = ROOT / "build" / "decoder" / "dac_decoder.json"
PORTS = ("clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4 "
         + " ".join(f"seg{i}" for i in range(15)) + " bin0 bin1 bin2 bin3 dvdd dvss").split()
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# output pins of the kit's cells (Liberty names): the cells the mapping may use drive these
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK"}


def kit_cells():
    assert KIT.exists(), f"the kit's standard-cell SPICE library {KIT} is missing"
    return decoder_spice.cell_ports(KIT)


def netlist_lines():
    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make decoder'"
    lines = []
    for line in NETLIST.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def parse():
    lines = netlist_lines()
    subckt = [l.split() for l in lines if l.lower().startswith(".subckt")]
    assert len(subckt) == 1, "the netlist must hold exactly one .subckt"
    instances = [l.split() for l in lines if l[0] in "xX"]
    return subckt[0], instances


def test_header_says_generated():
    head = NETLIST.read_text().split("\n", 3) if NETLIST.exists() else []
    assert head, f"{NETLIST} is missing: run 'make decoder'"
    assert "GENERATED" in head[1] and "flow/decoder_spice.py" in head[1]


def test_port_order():
    subckt, _ = parse()
    assert subckt[1] == "dac_decoder"
    assert subckt[2:] == PORTS


def test_only_kit_cells_with_supplies_on_dvdd_dvss():
    cells = kit_cells()
    _, instances = parse()
    assert len(instances) > 19, "fewer cells than the 19 output registers"
    for words in instances:
        cell, pins = words[-1], words[1:-1]
        assert cell in cells, f"{words[0]} is {cell}, not a kit standard cell"
        order = cells[cell]
        assert len(pins) == len(order), f"{words[0]} ({cell}) has {len(pins)} pins, the kit cell {len(order)}"
        for pin, net in zip(order, pins):
            if pin == "VDD":
                assert net == "dvdd", f"{words[0]} VDD on {net}"
            elif pin == "VSS":
                assert net == "dvss", f"{words[0]} VSS on {net}"
            else:
                assert net not in ("dvdd", "dvss"), f"{words[0]} pin {pin} tied to a supply, not a tie cell"


def test_every_output_and_internal_net_driven():
    cells = kit_cells()
    subckt, instances = parse()
    drivers, loads = {}, set()
    for words in instances:
        for pin, net in zip(cells[words[-1]], words[1:-1]):
            if pin in ("VDD", "VSS"):
                continue
            if pin in OUTPUT_PINS:
                assert net not in drivers, f"{net} driven by {drivers.get(net)} and {words[0]}"
                drivers[net] = words[0]
            else:
                loads.add(net)
    outputs = [p for p in PORTS if p.startswith(("seg", "bin"))]
    inputs = set(PORTS) - set(outputs) - {"dvdd", "dvss"}
    for net in outputs:
        assert net in drivers, f"output {net} is driven by no cell"
    for net in loads - inputs:
        assert net in drivers, f"net {net} is read by a cell but driven by none"
    for net in inputs:
        assert net not in drivers, f"input {net} is driven by a cell"
    for net in inputs:
        assert net in loads, f"input {net} reaches no cell"


# the converter itself, on a small mapped netlist with a known answer

def small_design():
    ports = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
             "d": {"direction": "input", "bits": list(range(4, 12))},
             "test_en": {"direction": "input", "bits": [12]},
             "test_idx": {"direction": "input", "bits": list(range(13, 18))},
             "seg": {"direction": "output", "bits": list(range(20, 35))},
             "bin": {"direction": "output", "bits": list(range(35, 39))}}
    cells = {}
    for k, bit in enumerate(range(20, 39)):
        cells[f"ff{k}"] = {"type": "sg13g2_dfrbpq_1", "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
                           "connections": {"Q": [bit], "CLK": [2], "D": [4 + k % 8], "RESET_B": [3]}}
    return {"modules": {"dac_decoder": {"ports": ports, "cells": cells}}}


def test_converter_known_answer():
    text = decoder_spice.convert(small_design(), kit_cells())
    first = [l for l in text.splitlines() if l.startswith("X")][0]
    assert first == "X0 seg0 clk d0 rst_n dvdd dvss sg13g2_dfrbpq_1"


def test_converter_constant_gets_a_tie_cell():
    design = small_design()
    design["modules"]["dac_decoder"]["cells"]["ff0"]["connections"]["D"] = ["0"]
    text = decoder_spice.convert(design, kit_cells())
    assert "Xtie_tie_lo tie_lo dvdd dvss sg13g2_tielo" in text
    assert "X0 seg0 clk tie_lo rst_n dvdd dvss sg13g2_dfrbpq_1" in text


@pytest.mark.parametrize("garble", ["unknown_cell", "undriven_output", "swapped_ports", "missing_pin"])
def test_converter_rejects_garbled_input(garble):
    design = copy.deepcopy(small_design())
    module = design["modules"]["dac_decoder"]
    if garble == "unknown_cell":
        module["cells"]["ff3"]["type"] = "sg13g2_dff_magic"
    elif garble == "undriven_output":
        del module["cells"]["ff18"]
    elif garble == "swapped_ports":
        module["ports"] = dict(reversed(list(module["ports"].items())))
    elif garble == "missing_pin":
        del module["cells"]["ff2"]["connections"]["RESET_B"]
    with pytest.raises(ValueError):
        decoder_spice.convert(design, kit_cells())


def test_mapped_netlist_is_there():
    assert MAPPED.exists(), f"{MAPPED} is missing: run 'make decoder'"
    module = json.loads(MAPPED.read_text())["modules"]["dac_decoder"]
    assert sum(c["type"].startswith("sg13g2_dfrbp") for c in module["cells"].values()) == 19
