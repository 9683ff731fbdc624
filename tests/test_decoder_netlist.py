"""The decoders' kit-cell SPICE netlists: the 8-bit's build/decoder/dac_decoder.sp ('make
decoder', the 4 + 4 split) and the 10-bit's build/decoder/dac10_decoder.sp ('make decoder10',
5 + 5).

Checks the port order, that every instance is a kit standard cell with its pins in the kit's
order and its supplies on dvdd/dvss, and that every output is driven by a cell output. A
missing netlist fails: it is built by 'make decoder' and 'make decoder10'.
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

BUILD = ROOT / "build" / "decoder"
NETLIST = BUILD / "dac_decoder.sp"
MAPPED = BUILD / "dac_decoder.json"
PORTS = ("clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4 "
         + " ".join(f"seg{i}" for i in range(15)) + " bin0 bin1 bin2 bin3 dvdd dvss").split()
PORTS10 = ("clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4 "
           "test_idx5 " + " ".join(f"seg{i}" for i in range(31)) + " bin0 bin1 bin2 bin3 bin4 dvdd dvss").split()
# each decoder: its ports and its output registers (one a segment or binary bit)
DECODERS = {"dac_decoder": (PORTS, 19), "dac10_decoder": (PORTS10, 36)}
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# output pins of the kit's cells (Liberty names): the cells the mapping may use drive these
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK"}


def kit_cells():
    assert KIT.exists(), f"the kit's standard-cell SPICE library {KIT} is missing"
    return decoder_spice.cell_ports(KIT)


def netlist_lines(top="dac_decoder"):
    netlist = BUILD / f"{top}.sp"
    assert netlist.exists(), f"{netlist} is missing: run 'make decoder' and 'make decoder10'"
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def parse(top="dac_decoder"):
    lines = netlist_lines(top)
    subckt = [l.split() for l in lines if l.lower().startswith(".subckt")]
    assert len(subckt) == 1, "the netlist must hold exactly one .subckt"
    instances = [l.split() for l in lines if l[0] in "xX"]
    return subckt[0], instances


@pytest.mark.parametrize("top", DECODERS)
def test_header_says_generated(top):
    netlist = BUILD / f"{top}.sp"
    head = netlist.read_text().split("\n", 3) if netlist.exists() else []
    assert head, f"{netlist} is missing: run 'make decoder' and 'make decoder10'"
    assert head[0].startswith(f"* {top}: ")
    assert "GENERATED" in head[1] and "flow/decoder_spice.py" in head[1]


@pytest.mark.parametrize("top", DECODERS)
def test_port_order(top):
    subckt, _ = parse(top)
    assert subckt[1] == top
    assert subckt[2:] == DECODERS[top][0]


@pytest.mark.parametrize("top", DECODERS)
def test_only_kit_cells_with_supplies_on_dvdd_dvss(top):
    cells = kit_cells()
    _, instances = parse(top)
    registers = DECODERS[top][1]
    assert len(instances) > registers, f"fewer cells than the {registers} output registers"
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


@pytest.mark.parametrize("top", DECODERS)
def test_every_output_and_internal_net_driven(top):
    cells = kit_cells()
    subckt, instances = parse(top)
    ports = DECODERS[top][0]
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
    outputs = [p for p in ports if p.startswith(("seg", "bin"))]
    inputs = set(ports) - set(outputs) - {"dvdd", "dvss"}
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


@pytest.mark.parametrize("top", DECODERS)
def test_mapped_netlist_is_there(top):
    mapped = BUILD / f"{top}.json"
    assert mapped.exists(), f"{mapped} is missing: run 'make decoder' and 'make decoder10'"
    module = json.loads(mapped.read_text())["modules"][top]
    assert sum(c["type"].startswith("sg13g2_dfrbp") for c in module["cells"].values()) == DECODERS[top][1]


def test_ports_of_each_split():
    """Written out above from the splits: 15 segments, 4 bits and a 5-bit index; 31, 5 and 6."""
    assert decoder_spice.ports(4, 4) == PORTS
    assert decoder_spice.ports(5, 5) == PORTS10


def design10():
    """A mapped 10-bit decoder with one register a segment or bit, each on an input bit."""
    ports = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
             "d": {"direction": "input", "bits": list(range(4, 14))},
             "test_en": {"direction": "input", "bits": [14]},
             "test_idx": {"direction": "input", "bits": list(range(15, 21))},
             "seg": {"direction": "output", "bits": list(range(30, 61))},
             "bin": {"direction": "output", "bits": list(range(61, 66))}}
    cells = {}
    for k, bit in enumerate(range(30, 66)):
        cells[f"ff{k:02d}"] = {"type": "sg13g2_dfrbpq_1", "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
                               "connections": {"Q": [bit], "CLK": [2], "D": [4 + k % 10], "RESET_B": [3]}}
    return {"modules": {"dac10_decoder": {"ports": ports, "cells": cells}}}


def test_converter_ten_bit_known_answer():
    text = decoder_spice.convert(design10(), kit_cells(), top="dac10_decoder")
    lines = text.splitlines()
    assert lines[0].startswith("* dac10_decoder: ") and "5 + 5" in lines[0]
    assert "'make decoder10'" in lines[2]
    subckt = [l for l in lines if l.startswith((".subckt", "+"))]
    assert " ".join(subckt).replace(" + ", " ").split()[1:] == ["dac10_decoder"] + PORTS10
    instances = [l for l in lines if l.startswith("X")]
    assert len(instances) == 36
    assert instances[0] == "X0 seg0 clk d0 rst_n dvdd dvss sg13g2_dfrbpq_1"
    assert instances[35] == "X35 bin4 clk d5 rst_n dvdd dvss sg13g2_dfrbpq_1"
    assert lines[-1] == ".ends dac10_decoder"


@pytest.mark.parametrize("garble", ["eight_bit_ports", "other_top", "unknown_top"])
def test_converter_ten_bit_rejects(garble):
    design = copy.deepcopy(design10())
    top = "dac10_decoder"
    if garble == "eight_bit_ports":      # the 8-bit's mapped netlist read as the 10-bit's
        design = {"modules": {"dac10_decoder": small_design()["modules"]["dac_decoder"]}}
    elif garble == "other_top":         # the 10-bit's mapped netlist read as the 8-bit's
        top = "dac_decoder"
    elif garble == "unknown_top":
        top = "dac12_decoder"
    with pytest.raises(ValueError):
        decoder_spice.convert(design, kit_cells(), top=top)
