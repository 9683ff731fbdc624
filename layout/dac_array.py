#!/usr/bin/env python3
"""Draws dac_array in gdstk: 16 x 16 dac_unit cells in a ring of dummies, wired to the slot map.

    python3 layout/dac_array.py [--png docs/dac_array.png]    # writes build/layout/dac_array.gds
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing.array_map import N, port_of  # noqa: E402

BUILD = ROOT / "build" / "layout"
GDS = BUILD / "dac_array.gds"
UNIT_SP = ROOT / "spice" / "dac_unit.sp"
GRID = 0.005

# LAYERS (GDS layer, datatype); text on datatype 25 of each metal
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
                                             (66, 0), (67, 0), (125, 0), (126, 0))
TEXT = {M2: (10, 25), M3: (30, 25), TM1: (126, 25)}

# RULES USED (um, kit values with margin where noted)
VIA = 0.19            # Via1..Via4 size
VIA_SPACE = 0.26      # Via1..Via4 space (rule 0.22)
TVIA, TVIA_SPACE = 0.42, 0.5
WIDE_SPACE = 0.24     # metal space next to a wide line
ROW_GAP = 0.6         # Metal4 straps over 10 um wide (Mn.f)
TRACK = 0.3           # cs, vbp, vbc line width
BUS_PER_CELL = 3      # central bus lines between two avdd pads

# FLOOR PLAN (um)
X_IN = 0.45           # cell edge to the cascode's active
DEV_GAP = 0.7         # cascode active to source active (pSD space 0.31)
Y_IN = 0.9            # cell bottom to both actives
SLOT7_TRACKS = 5      # rows 7 and 8: four binary lines in one half, the other half's slot
STUB = 3.0            # bus past the bottom dummy row to the port labels


def snap(v):
    return round(round(v / GRID) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=VIA):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(cell, layer, x0, y0, x1, y1, size=VIA, space=VIA_SPACE, margin=0.06):
    """As many vias as fit in the box less margin, centred."""
    nx = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
    ny = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
    wx, wy = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
    for i in range(nx):
        for j in range(ny):
            cx = (x0 + x1 - wx) / 2 + size / 2 + i * (size + space)
            cy = (y0 + y1 - wy) / 2 + size / 2 + j * (size + space)
            via(cell, layer, cx, cy, size)


# ---- UNIT SIZES FROM THE SCHEMATIC
def unit_sizes(path=UNIT_SP):
    """{'XM1': (w, l, ng), 'XM2': (...)} in um from spice/dac_unit.sp."""
    text = path.read_text()
    out = {}
    for name in ("XM1", "XM2"):
        line = re.search(rf"^{name}\s.*$", text, re.M | re.I)
        if not line:
            raise ValueError(f"{path.name}: no {name} line")
        vals = {}
        for key in ("w", "l", "ng"):
            m = re.search(rf"\b{key}\s*=\s*([0-9.]+)(u?)", line[0].split(";")[0], re.I)
            if not m:
                raise ValueError(f"{path.name}: {name} has no {key}")
            vals[key] = float(m[1])
        out[name] = (vals["w"], vals["l"], int(vals["ng"]))
        finger = vals["w"] / vals["ng"]
        # the kit's PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"{name} finger {finger:g} um: under 0.3 um it must be a multiple of 10 nm")
    return out


# ---- KIT PCELLS (KLayout, one at a time)
def pcell(name, kind, params):
    """Draw one SG13_dev PCell with KLayout into build/layout/NAME.gds and return it as a gdstk cell."""
    BUILD.mkdir(parents=True, exist_ok=True)
    out = BUILD / f"{name}.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    args = ",".join(f"{k}={v}" for k, v in params.items())
    if out.exists():
        out.unlink()
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", f"pcell={kind}",
                          "-rd", f"params={args}", "-rd", f"out={out}", "-rd", f"name={name}"],
                         env=env, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not out.exists():
        raise RuntimeError(f"KLayout PCell {kind} {args} failed:\n{run.stdout}\n{run.stderr}")
    cell = next(c for c in gdstk.read_gds(str(out)).cells if c.name == name)
    for label in list(cell.labels):
        cell.remove(label)
    return cell


def boxes(cell, layer):
    return sorted((tuple(map(tuple, p.bounding_box())) for p in cell.polygons
                   if (p.layer, p.datatype) == layer), key=lambda b: (b[0][0], b[0][1]))


def device(cell):
    """Geometry of a two-finger PCell: active box, Metal1 strips left to right, poly fingers."""
    act = max(boxes(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    strips = sorted({(b[0][0], b[1][0]) for b in boxes(cell, M1)})
    fingers = sorted({(b[0][0], b[1][0], b[0][1], b[1][1]) for b in boxes(cell, POLY)})
    return {"act": act, "strips": strips, "fingers": fingers,
            "w": act[1][0] - act[0][0], "h": act[1][1] - act[0][1]}


# ---- UNIT CELL
class Unit:
    """dac_unit drawn once: XM2 (cascode) left, XM1 (source) right, tap above XM1, avdd via stack."""

    def __init__(self, sizes):
        (w1, l1, ng1), (w2, l2, ng2) = sizes["XM1"], sizes["XM2"]
        if ng1 != 2 or ng2 != 2:
            raise ValueError("the unit cell is drawn for two-finger devices (ng=2)")
        self.m1 = pcell("dac_unit_m1", "pmos", {"w": f"{w1:g}u", "l": f"{l1:g}u", "ng": "2"})
        self.m2 = pcell("dac_unit_m2", "pmos", {"w": f"{w2:g}u", "l": f"{l2:g}u", "ng": "2"})
        self.tap = pcell("dac_unit_tap", "ntap1", {"w": "1u", "l": "1u"})   # 1 um wide (NBL.a)
        d1, d2 = device(self.m1), device(self.m2)
        self.d1, self.d2 = d1, d2
        self.x2, self.yb = X_IN, Y_IN
        self.x1 = snap(X_IN + d2["w"] + DEV_GAP)
        self.h1, self.h2 = d1["h"], d2["h"]
        if self.h1 + 2.4 > self.h2:
            raise ValueError("the source must be at least 2.4 um shorter than the cascode (tap and avdd bar above it)")
        self.px = snap(self.x1 + d1["w"] + X_IN)
        self.py = snap(math.ceil((Y_IN + self.h2 + 0.95) / 0.01) * 0.01)
        yb, h1, h2 = self.yb, self.h1, self.h2
        # Metal2 lines of a row (centres): cs tracks under the source's top, vbp, avdd, vbc
        self.tracks = [snap(yb + 0.6 + 1.2 * i) for i in range(SLOT7_TRACKS)]
        if self.tracks[-1] + TRACK / 2 > yb + h1 - 0.3:
            raise ValueError("the cs tracks do not fit beside the source")
        self.y_vbp = snap(yb + h1 + 0.37)
        self.y_vbc = snap(yb + h2 + 0.37)
        self.avdd_bar = (snap(yb + h1 + 0.83), snap(yb + h1 + 1.77))
        # drain strip of the cascode (middle strip) and its x
        s = d2["strips"]
        self.x_d = snap(self.x2 + (s[1][0] + s[1][1]) / 2)
        # source's avdd via stack pad on Metal3 (bus lines keep out of it)
        self.pad3 = (snap(self.x1 + d1["w"] / 2 - 0.43), snap(self.x1 + d1["w"] / 2 + 0.43))
        self.cell = self._draw()
        self.tie = self._tie()

    def _gate(self, c, d, x0, y_top, y_line):
        """Poly bar over both fingers' top ends, contact, Metal1 pad, Via1 (to the Metal2 line at y_line)."""
        f = d["fingers"]
        xa, xb = x0 + f[0][0], x0 + f[-1][1]
        xc = (xa + xb) / 2
        rect(c, POLY, xa, y_top + 0.18, xb, y_top + 0.55)
        rect(c, CONT, xc - 0.08, y_line - 0.08, xc + 0.08, y_line + 0.08)
        rect(c, M1, xc - 0.15, y_line - 0.16, xc + 0.15, y_line + 0.16)    # 0.096 um2 (M1.d 0.09)
        return xc

    def _draw(self):
        c = gdstk.Cell("dac_unit")
        x1, x2, yb, h1, h2, px, py = self.x1, self.x2, self.yb, self.h1, self.h2, self.px, self.py
        c.add(gdstk.Reference(self.m2, (x2, yb)))
        c.add(gdstk.Reference(self.m1, (x1, yb)))
        rect(c, NWELL, 0, 0, px, py)                       # one nwell over the whole array
        s1 = [(x1 + a, x1 + b) for a, b in self.d1["strips"]]
        s2 = [(x2 + a, x2 + b) for a, b in self.d2["strips"]]
        # s2: source's drain (middle) to both cascode sources (outer), bar under the devices
        rect(c, M1, s2[0][0], yb - 0.66, s1[1][1], yb - 0.36)
        for a, b in (s2[0], s2[2], s1[1]):
            rect(c, M1, a, yb - 0.66, b, yb)
        # gates: source to vbp, cascode to vbc
        self.x_vbp = self._gate(c, self.d1, x1, yb + h1, self.y_vbp)
        self.x_vbc = self._gate(c, self.d2, x2, yb + h2, self.y_vbc)
        # tap and avdd bar above the source, joined to its outer strips
        lo, hi = self.avdd_bar
        c.add(gdstk.Reference(self.tap, (snap(x1 + self.d1["w"] / 2 - 0.5), snap(lo - 0.03))))
        for a, b in (s1[0], s1[2]):
            rect(c, M1, a, yb + h1, b, hi)
        rect(c, M1, s1[0][0], lo, s1[2][1], hi)
        # avdd stack: Via1 to the Metal2 avdd line, Via2 to a Metal3 pad, Via3 to the Metal4 strap
        via_array(c, V1, s1[0][0], lo, s1[0][0] + 0.9, hi)
        via_array(c, V1, s1[2][1] - 0.9, lo, s1[2][1], hi)
        rect(c, M2, 0, lo, px, hi)
        p0, p1 = self.pad3
        rect(c, M3, p0, lo, p1, hi)
        via_array(c, V2, p0, lo, p1, hi)
        via_array(c, V3, p0, lo, p1, hi)
        # Metal4 row strap, Metal5 column strap, Via4 between them
        rect(c, M4, 0, ROW_GAP / 2, px, py - ROW_GAP / 2)
        rect(c, M5, ROW_GAP / 2, 0, px - ROW_GAP / 2, py)
        via_array(c, V4, p0, lo, p1, hi)
        return c

    def _tie(self):
        """Metal1 that puts every terminal of a dummy at avdd: s2 to the source strip, gates and drain to avdd."""
        t = gdstk.Cell("dac_dummy_tie")
        x1, x2, yb, h1, h2 = self.x1, self.x2, self.yb, self.h1, self.h2
        s1 = [(x1 + a, x1 + b) for a, b in self.d1["strips"]]
        s2 = [(x2 + a, x2 + b) for a, b in self.d2["strips"]]
        rect(t, M1, s1[0][0], yb - 0.66, s1[0][1], yb)                         # s2 to avdd
        rect(t, M1, self.x_vbp - 0.08, self.y_vbp, self.x_vbp + 0.08, self.avdd_bar[0] + 0.1)  # vbp pad to avdd
        rect(t, M1, s2[1][0], yb - 0.66, s2[1][1], yb)                         # drain to s2
        rect(t, M1, s2[1][0], yb + h2 - 0.1, s2[1][1], self.y_vbc)             # vbc pad to drain
        return t

    def drain_via(self, cell, x0, y0, track):
        """Via1 from the cascode drain strip to cs track `track` of the unit at (x0, y0)."""
        y = y0 + self.tracks[track]
        rect(cell, M1, x0 + self.x_d - 0.145, y - 0.145, x0 + self.x_d + 0.145, y + 0.145)
        via(cell, V1, x0 + self.x_d, y)

    def gate_vias(self, cell, x0, y0):
        via(cell, V1, x0 + self.x_vbp, y0 + self.y_vbp)
        via(cell, V1, x0 + self.x_vbc, y0 + self.y_vbc)


# ---- ARRAY
def half_lines(r):
    """[(port, columns, track)] of row r: one line per port in each half (rows 7 and 8: one per bit)."""
    out = []
    for half in (range(0, N // 2), range(N // 2, N)):
        ports = {}
        for c in half:
            ports.setdefault(port_of(r, c), []).append(c)
        out.append(ports)
    lines = []
    left, right = out
    if len(left) == 1 and len(right) == 1:
        (pl, cl), = left.items()
        (pr, cr), = right.items()
        return [(pl, cl, 1), (pr, cr, 3)]
    track = 0
    for ports in (left, right):
        for port, cols in sorted(ports.items(), key=lambda kv: -len(kv[1])):
            lines.append((port, cols, track))
            track += 1
    if track > SLOT7_TRACKS:
        raise ValueError(f"row {r} needs {track} cs tracks, {SLOT7_TRACKS} are drawn")
    return lines


def bus_positions(u):
    """x of the 22 vertical Metal3 lines (20 cs, vbp, vbc) nearest the centre: BUS_PER_CELL a cell,
    spread across the room between the cells' avdd pads (wide spacing keeps the lines apart)."""
    xc = (N // 2 + 1) * u.px
    lo, hi = u.pad3[1] + WIDE_SPACE + TRACK / 2, u.px + u.pad3[0] - WIDE_SPACE - TRACK / 2
    step = (hi - lo) / (BUS_PER_CELL - 1)
    spots = [snap(j * u.px + lo + i * step) for j in range(N + 1) for i in range(BUS_PER_CELL)]
    spots.sort(key=lambda x: (abs(x - xc), x))
    chosen = spots[:22]
    bias = sorted(chosen[:2])
    cs = sorted(chosen[2:])
    return {"vbp": bias[0], "vbc": bias[1], **{p: x for p, x in zip(range(1, 21), cs)}}


# ---- DUMMY WIRE (design review R3): cs capacitance per unit of slot current equal across slots
# Capacitance of the drawn cs wiring, F per um of line and per unit, fitted to the kit's Magic
# extraction of this layout without dummy wire (signoff extract; docs/design/layout.md). The
# comb's figure per um of cs finger is an estimate from the kit's Magic rules (sidewall to an
# avdd finger 0.23 um away on each side, overlap to avdd above and below); make cs-cap measures
# the result.
C_BUS = 0.173e-15     # Metal3 bus line, 0.3 um, lines ~2 um apart
C_ROW = 0.149e-15     # Metal2 row line, 0.3 um
C_UNIT = 2.46e-15     # each unit's drain strip, pad and via
C_FINGER = 0.45e-15   # comb finger, cs between avdd fingers and under/over avdd (Metal2..Metal4)
FINGER, FINGER_SPACE = 0.2, 0.23
SPINE = 0.4
JOG_PITCH = 0.8


def natural(wire, port):
    units = sum(1 for r in range(N) for c in range(N) if port_of(r, c) == port)
    return C_BUS * wire[port]["m3"] + C_ROW * wire[port]["m2"] + C_UNIT * units, units


def comb(cell, x0, y0, x1, y1):
    """Horizontal fingers between a cs spine (left) and an avdd spine (right) on Metal2..Metal4;
    on Metal3 the cs fingers sit where Metal2 and Metal4 have avdd fingers. Returns cs finger um."""
    pitch = FINGER + FINGER_SPACE
    n = int((y1 - y0 - FINGER_SPACE) // pitch)
    length = 0.0
    for layer in (M2, M3, M4):
        rect(cell, layer, x0, y0, x0 + SPINE, y1)
        rect(cell, layer, x1 - SPINE, y0, x1, y1)
        for k in range(n):
            y = y0 + FINGER_SPACE + k * pitch
            cs = (k % 2 == 0) == (layer == M3)
            if cs:
                rect(cell, layer, x0, y, x1 - SPINE - 0.3, y + FINGER)
                length += x1 - SPINE - 0.3 - x0 - SPINE
            else:
                rect(cell, layer, x0 + SPINE + 0.3, y, x1, y + FINGER)
    for v in (V2, V3):
        via_array(cell, v, x0, y0, x0 + SPINE, y1, margin=0.105)
        via_array(cell, v, x1 - SPINE, y0, x1, y1, margin=0.105)
    return length


def dummy_wire(top, u, bus, bus_top, wire):
    """Bring every cs line up to the largest capacitance per unit of slot current. A line that is
    short by less than its climb to the top of the array gets its bus extended up by what it lacks;
    the others climb past the top, jog on Metal2 and end in a comb block above the array."""
    est = {p: natural(wire, p) for p in range(1, 21)}
    target = max(c / n for c, n in est.values())
    base = {p: target * n - c for p, (c, n) in est.items()}
    y_arr = (N + 2) * u.py
    width = (N + 2) * u.px
    gap = 1.0
    short = [p for p in range(1, 21) if base[p] > 0.03 * target * est[p][1]]
    n_guess = len(short)
    y_blk = y_arr + 0.8 + (n_guess // 2 + 1) * JOG_PITCH + 0.6
    risers = [p for p in short if base[p] <= C_BUS * (y_blk - 0.6 - bus_top[p])]
    riser_top = {}
    for p in risers:
        length = base[p] / C_BUS
        rect(top, M3, bus[p] - TRACK / 2, bus_top[p] - 0.2, bus[p] + TRACK / 2, bus_top[p] + length)
        wire[p]["m3"] += length
        riser_top[p] = bus_top[p] + length
    blocks = sorted((p for p in short if p not in risers), key=lambda p: bus[p])
    n_blk = len(blocks)
    # jog levels: outermost blocks lowest, so that no riser meets another line's bus
    levels = {p: (i if i < n_blk / 2 else n_blk - 1 - i) for i, p in enumerate(blocks)}
    need = {}
    for i, p in enumerate(blocks):
        guess_x = (i + 0.5) * width / n_blk
        need[p] = base[p] - C_BUS * (y_blk - bus_top[p]) - C_ROW * abs(guess_x - bus[p])
    overhead = 2 * SPINE + 0.3 + gap
    room = width - 1.0 - n_blk * overhead
    pitch = FINGER + FINGER_SPACE
    per_um_height = 3 * C_FINGER / (2 * pitch)       # F per um of finger length per um of block height
    height = sum(need.values()) / (per_um_height * room)
    n_pairs = math.ceil(height / (2 * pitch))
    height = snap(n_pairs * 2 * pitch + FINGER_SPACE)
    x = 0.5
    for p in blocks:
        w = snap(max(need[p], 0.0) / (3 * C_FINGER * n_pairs) + overhead - gap)
        lvl_y = y_arr + 0.8 + levels[p] * JOG_PITCH
        # the riser lands on the block's first Metal3 cs finger, clear of every bus still climbing
        climbing = [bus[q] for q in blocks if y_arr + 0.8 + levels[q] * JOG_PITCH > lvl_y - 1.0]
        climbing += [bus[q] for q in risers if riser_top[q] > lvl_y - 1.0]
        spine_x = x + SPINE / 2
        while any(abs(spine_x - b) < 0.8 for b in climbing):
            spine_x = max(spine_x + 0.1, x + SPINE + 0.4)     # on the spine, or clear of it
        if spine_x > x + w - SPINE - 0.6:
            raise ValueError(f"no room for the riser of cs{p} in its block")
        rect(top, M3, bus[p] - TRACK / 2, bus_top[p] - 0.2, bus[p] + TRACK / 2, lvl_y + TRACK / 2)
        rect(top, M2, min(bus[p], spine_x) - 0.2, lvl_y - TRACK / 2, max(bus[p], spine_x) + 0.2, lvl_y + TRACK / 2)
        via(top, V2, bus[p], lvl_y)
        via(top, V2, spine_x, lvl_y)
        rect(top, M3, spine_x - TRACK / 2, lvl_y - TRACK / 2, spine_x + TRACK / 2, y_blk + FINGER_SPACE + FINGER)
        wire[p]["m3"] += (lvl_y - bus_top[p]) + (y_blk - lvl_y)
        wire[p]["m2"] += abs(bus[p] - spine_x)
        wire[p]["comb"] = comb(top, x, y_blk, x + w, y_blk + height)
        rect(top, M4, x + w - SPINE, y_arr - 0.5, x + w, y_blk + 0.1)   # avdd spine down to the top strap
        x += w + gap
    if x > width + 1e-6:
        raise ValueError("the dummy wire blocks do not fit across the array")
    u.target = target


def build():
    sizes = unit_sizes()
    u = Unit(sizes)
    px, py = u.px, u.py
    top = gdstk.Cell("dac_array")
    origin = lambda r, c: (snap((c + 1) * px), snap((N - r) * py))   # row 0 at the top, dummy row 16 at y = 0
    cells = [(r, c) for r in range(-1, N + 1) for c in range(-1, N + 1)]
    for r, c in cells:
        top.add(gdstk.Reference(u.cell, origin(r, c)))
        if not (0 <= r < N and 0 <= c < N):
            top.add(gdstk.Reference(u.tie, origin(r, c)))       # dummy ring: every terminal at avdd
    bus = bus_positions(u)
    wire = {p: {"m2": 0.0, "m3": 0.0} for p in range(1, 21)}
    # ROW LINES: drains on Metal2 to the bus; vbp and vbc lines along each row
    x_lo, x_hi = origin(0, 0)[0], origin(0, N - 1)[0] + px
    for r in range(N):
        x0, y0 = origin(r, 0)
        for port, cols, track in half_lines(r):
            xs = [origin(r, c)[0] + u.x_d for c in cols] + [bus[port]]
            y = y0 + u.tracks[track]
            rect(top, M2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
            wire[port]["m2"] += max(xs) - min(xs) + 0.4
            for c in cols:
                u.drain_via(top, origin(r, c)[0], y0, track)
            via(top, V2, bus[port], y)
        for c in range(N):
            u.gate_vias(top, *origin(r, c))
        for name, yl in (("vbp", u.y_vbp), ("vbc", u.y_vbc)):
            rect(top, M2, x_lo, y0 + yl - TRACK / 2, x_hi, y0 + yl + TRACK / 2)
            via(top, V2, bus[name], y0 + yl)
    # CENTRAL BUS on Metal3: from each line's highest row down past the bottom dummy row
    top_row = {}
    for (r, c), p in ((cell, port_of(*cell)) for cell in [(r, c) for r in range(N) for c in range(N)]):
        top_row[p] = min(top_row.get(p, N), r)
    y_port = -STUB
    bus_top = {}
    for name, x in bus.items():
        if name in ("vbp", "vbc"):
            y_top = origin(0, 0)[1] + (u.y_vbp if name == "vbp" else u.y_vbc) + 0.2
        else:
            r = top_row[name]
            y_top = origin(r, 0)[1] + max(u.tracks) + 0.2
        rect(top, M3, x - TRACK / 2, y_port, x + TRACK / 2, y_top)
        if name not in ("vbp", "vbc"):
            wire[name]["m3"] += y_top - y_port
            bus_top[name] = y_top
        label = name if isinstance(name, str) else f"cs{name}"
        top.add(gdstk.Label(label, (x, y_port + 0.5), layer=TEXT[M3][0], texttype=TEXT[M3][1]))
    dummy_wire(top, u, bus, bus_top, wire)
    # AVDD: TopMetal1 trunk over the centre columns, TopVia1 on each cell's Metal5 strap there
    t0, t1 = (N // 2 - 2 + 1) * px, (N // 2 + 2 + 1) * px
    rect(top, TM1, t0 + ROW_GAP / 2, 0, t1 - ROW_GAP / 2, (N + 2) * py)
    for r in range(-1, N + 1):
        for c in range(N // 2 - 2, N // 2 + 2):
            x0, y0 = origin(r, c)
            via_array(top, TV1, x0 + ROW_GAP / 2, y0 + 1.0, x0 + px - ROW_GAP / 2, y0 + py - 1.0,
                      size=TVIA, space=TVIA_SPACE, margin=0.5)
    top.add(gdstk.Label("avdd", ((t0 + t1) / 2, 1.0), layer=TEXT[TM1][0], texttype=TEXT[TM1][1]))
    lib = gdstk.Library("dac_array", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    u.wire = wire
    return lib, u


# ---- PICTURE (docs/dac_array.png)
SHOWN = [(ACTIV, "#2e8b57", 1.0), (POLY, "#c0392b", 1.0), (M2, "#2c6fbb", 0.45), (M3, "#8e44ad", 0.7)]


def plot(lib, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    top = next(c for c in lib.top_level() if c.name == "dac_array")
    fig, ax = plt.subplots(figsize=(3.3, 6.6), dpi=110)
    for layer, colour, alpha in SHOWN:
        polys = [p.points for p in top.get_polygons(layer=layer[0], datatype=layer[1])]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = top.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("dac_array: active, poly, Metal2 rows,\nMetal3 bus; dummy wire above", fontsize=7)
    ax.tick_params(labelsize=6)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--png", type=Path, help="also draw the layout into this PNG")
    args = parser.parse_args()
    lib, u = build()
    BUILD.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}: cell pitch {u.px:g} x {u.py:g} um, 18 x 18 cells")
    if args.png:
        plot(lib, args.png)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
