"""Split, slots, weights and switching order of a converter, from its array and top netlists."""
import re
from dataclasses import dataclass
from pathlib import Path

from netlist import NetlistError
from sizing.array_map import ARRAYS, ROOT

# ---- THE TWO CONVERTERS, BY THE ARRAY'S SIDE
TOPS = {16: ROOT / "spice" / "dac_top.sp", 32: ROOT / "spice" / "dac10_top.sp"}
# cells that carry a segment's, a bit's or the spare's switch: a slice (latch and switch) has its cs
# port 4th, a bare switch 1st
SLICES = {16: ("dac_slice",), 32: ("dac_slice", "dac10_slice")}
SWITCHES = {16: ("dac_switch",), 32: ("dac_switch", "dac10_switch")}
ROLE = re.compile(r"^x\S*_(seg|bin|spare)(\d*)$", re.I)
PORT = re.compile(r"cs(\d+)", re.I)


def _side(side):
    if side not in ARRAYS:
        raise NetlistError(f"side {side!r}: the converters' arrays are {sorted(ARRAYS)} units a side")
    return side


def code_lines(text):
    """[(line number, code)]: comments ('*' lines, '; ...', '$ ...') dropped, '+' continuations joined."""
    out = []
    for number, line in enumerate(text.split("\n"), 1):
        code = line.split(";")[0].split("$ ")[0].strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+"):
            if not out:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + code[1:].strip())
        else:
            out.append((number, code))
    return out


# ---- ARRAY
def read_map(text, side=16):
    """{(r, c): port number} of the array's units; raises NetlistError on a garbled, repeated or
    foreign line inside the array's subcircuit, or on no unit at all."""
    array = ARRAYS[_side(side)]
    unit_line = re.compile(rf"^Xu_r(\d\d)_c(\d\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{array.unit}$", re.I)
    mapping, declared, seen, inside = {}, None, 0, False
    for number, code in code_lines(text):
        words = code.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == array.subckt
            if inside:
                seen += 1
                declared = {w.lower() for w in words[2:]}
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = unit_line.match(code)
        if not match:
            raise NetlistError(f"line {number}: can't read {code!r} as a unit of {array.subckt}")
        r, c = int(match[1]), int(match[2])
        if (match[3].lower(), match[4].lower(), match[5].lower()) != ("avdd", "vbp", "vbc"):
            raise NetlistError(f"line {number}: unit ({r}, {c}) is not on avdd, vbp, vbc")
        port = PORT.fullmatch(match[6])
        if not port:
            raise NetlistError(f"line {number}: unit ({r}, {c}) drains into {match[6]}, no cs port")
        if match[6].lower() not in declared:
            raise NetlistError(f"line {number}: unit ({r}, {c}) drains into {match[6]}, not a port of {array.subckt}")
        if (r, c) in mapping:
            raise NetlistError(f"line {number}: unit ({r}, {c}) appears twice")
        mapping[(r, c)] = int(port[1])
    if seen > 1:
        raise NetlistError(f"{array.subckt} is defined {seen} times")
    if not mapping:
        raise NetlistError(f"no {array.subckt} unit lines found")
    return mapping


def slot_weights(text, side=16):
    """{cs port: number of units on it}."""
    weights = {}
    for port in read_map(text, side).values():
        weights[f"cs{port}"] = weights.get(f"cs{port}", 0) + 1
    return weights


# ---- TOP
def switching_order(text, side=16):
    """(segment ports in seg order, bit ports by bit index, spare port) from the top's slices and
    switches, named X..._seg<i>, X..._bin<j> and X..._spare."""
    slices, switches = SLICES[_side(side)], SWITCHES[side]
    seg, bit, spare = {}, {}, []
    for number, code in code_lines(text):
        words = [w for w in code.split() if "=" not in w]
        role = ROLE.match(words[0])
        cell = words[-1].lower() if len(words) > 1 and words[0][0] in "xX" else ""
        if not role:
            if cell in slices + switches:
                raise NetlistError(f"line {number}: {cell} {words[0]} is neither a segment, a bit nor the spare")
            continue
        if cell in slices:
            nodes = words[4:-1]
        elif cell in switches:
            nodes = words[1:-1]
        else:
            raise NetlistError(f"line {number}: {words[0]} is a {cell or 'line with no cell'}, "
                               f"neither a slice ({', '.join(slices)}) nor a switch ({', '.join(switches)})")
        if not nodes or not PORT.fullmatch(nodes[0]):
            raise NetlistError(f"line {number}: {words[0]} has no cs port where its {cell} has it ({nodes[:1]})")
        kind, index, port = role[1].lower(), role[2], nodes[0].lower()
        if kind == "spare":
            if index:
                raise NetlistError(f"line {number}: {words[0]}: the spare takes no index")
            spare.append(port)
            continue
        table = seg if kind == "seg" else bit
        if not index or int(index) in table:
            raise NetlistError(f"line {number}: {words[0]} has no index or repeats one")
        table[int(index)] = port
    for label, table in (("segment", seg), ("bit", bit)):
        if not table or sorted(table) != list(range(len(table))):
            raise NetlistError(f"the {label} switches are not numbered 0..n-1 ({sorted(table)})")
    if len(spare) != 1:
        raise NetlistError(f"{len(spare)} spare switches, not one")
    segments, bits = [seg[i] for i in range(len(seg))], [bit[j] for j in range(len(bit))]
    if len(set(segments + bits + spare)) != len(segments) + len(bits) + 1:
        raise NetlistError("two switches share a cs port")
    return segments, bits, spare[0]


# ---- BOTH
@dataclass(frozen=True)
class Split:
    side: int
    segments: tuple          # cs port of seg[i]: the switching order
    bits: tuple              # cs port of bit j
    spare: str
    weights: dict            # {cs port: units}
    places: dict             # {(row, column): cs port number}

    @property
    def ports(self):
        """Segments in the switching order, then the bits, then the spare."""
        return self.segments + self.bits + (self.spare,)

    @property
    def segment_units(self):
        """Units a segment must hold for codes to split into segments and bits: 2^bits."""
        return 2 ** len(self.bits)

    @property
    def full(self):
        """The last code."""
        return len(self.segments) * self.segment_units + self.segment_units - 1

    @property
    def group_units(self):
        """Units of each test-mode group: segments 0.., then bits 0.. (the test index's order)."""
        return tuple(self.weights[p] for p in self.segments + self.bits)


def split(top_text, array_text, side=16):
    """The Split of a converter from its top and array netlists' text; NetlistError if either can't
    be read, the top switches a port the array lacks or the other way round, or the units do not
    fill the side x side grid."""
    segments, bits, spare = switching_order(top_text, side)
    places = read_map(array_text, side)
    weights = slot_weights(array_text, side)
    switched = set(segments + bits + [spare])
    if switched != set(weights):
        raise NetlistError(f"{ARRAYS[side].subckt}'s ports {sorted(weights)} are not those the top switches "
                           f"{sorted(switched)}")
    grid = {(r, c) for r in range(side) for c in range(side)}
    if set(places) != grid:
        raise NetlistError(f"{ARRAYS[side].subckt}: {len(places)} units, not the {side} x {side} grid "
                           f"(missing {sorted(grid - set(places))[:4]}, outside {sorted(set(places) - grid)[:4]})")
    return Split(side, tuple(segments), tuple(bits), spare, weights, places)


def read(side=16, top=None, array=None):
    """The Split from the netlist files: the side's own unless paths are given."""
    paths = [Path(top) if top else TOPS[_side(side)], Path(array) if array else ARRAYS[side].netlist]
    texts = []
    for path in paths:
        try:
            texts.append(path.read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"can't read {path}: {error}") from None
    try:
        return split(*texts, side)
    except NetlistError as error:
        raise NetlistError(f"{paths[0].name}, {paths[1].name}: {error}") from None
