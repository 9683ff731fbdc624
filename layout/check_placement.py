#!/usr/bin/env python3
"""Placement check of the drawn dac_array against the slot map of sizing/array_map.py.

    $PYTHON_EXE layout/check_placement.py build/layout/dac_array.gds     # exit 1 on any fault

It reads the GDS back with KLayout's own connectivity (active split by poly, contacts, vias,
metals, labels), finds every transistor and its nets, pairs each source device (gate vbp, source
avdd) with the cascode on its drain, and takes a unit's place from its source device's gates. It
fails unless (a) the 256 units sit on one grid, 16 x 16, each on the cs port that port_of(r, c)
gives it, (b) every unit has all eight neighbours on that grid (dummies count; a dummy has every
terminal at avdd), (c) each slot's worst error under a 1% linear gradient (across the 16 pitches
of a side, at any angle) plus a 0.5% quadratic one (centre to corner unit), taken at the drawn
places, is no worse than what the slot map gives at its ideal places (both by
sizing/array_map.slot_errors, the function the map's own checks use).
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing.array_map import N, expected_units, map_errors, port_of, slot_errors  # noqa: E402

UNIT_SP = ROOT / "spice" / "dac_unit.sp"
SLACK = 1e-9          # LSB, arithmetic only
OFF_GRID = 0.002      # um

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}


class Fault(Exception):
    pass


def unit_sizes(path=UNIT_SP):
    """{'XM1': (w, l), 'XM2': (w, l)} in um from the unit's schematic."""
    text = path.read_text()
    out = {}
    for name in ("XM1", "XM2"):
        line = re.search(rf"^{name}\s[^;\n]*", text, re.M | re.I)
        w = line and re.search(r"\bw\s*=\s*([0-9.]+)u", line[0], re.I)
        l = line and re.search(r"\bl\s*=\s*([0-9.]+)u", line[0], re.I)
        if not (w and l):
            raise Fault(f"{path.name}: can't read w and l of {name}")
        out[name] = (float(w[1]), float(l[1]))
    return out


# ---- READING THE LAYOUT
def read_devices(gds):
    """[(x0, y0, x1, y1, left net, right net, gate net)] of every gate finger, in um."""
    import klayout.db as db
    path = Path(gds)
    if not path.is_file():
        raise Fault(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as err:  # KLayout raises its own RuntimeError for a garbled file
        raise Fault(f"{gds}: can't read it ({err})")
    tops = [c for c in layout.top_cells() if c.name == "dac_array"]
    if len(tops) != 1:
        raise Fault(f"{gds}: no single top cell dac_array")
    top = tops[0]
    top.flatten(True)
    dbu = layout.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    reg = {name: l2n.make_polygon_layer(layout.layer(*ld), name) for name, ld in LAYERS.items()}
    txt = {name: l2n.make_text_layer(layout.layer(*ld), name + "_text") for name, ld in TEXTS.items()}
    gates = reg["activ"] & reg["poly"]
    sd = reg["activ"] - reg["poly"]
    l2n.register(sd, "sd")
    chain = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1"]
    for name in chain + ["poly", "cont"]:
        l2n.connect(reg[name])
    l2n.connect(sd)
    l2n.connect(reg["poly"], reg["cont"])
    l2n.connect(sd, reg["cont"])
    l2n.connect(reg["cont"], reg["m1"])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(reg[a], reg[b])
    for name, t in txt.items():
        l2n.connect(reg[name], t)
    l2n.extract_netlist()

    def net_at(region, x, y):
        net = l2n.probe_net(region, db.DPoint(x, y))
        if net is None:
            return None
        return net.expanded_name() if net.name else f"#{net.cluster_id}"

    fingers = []
    for poly in gates.merged().each():
        box = poly.bbox()
        x0, y0, x1, y1 = box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu
        if x1 - x0 > y1 - y0:
            raise Fault(f"gate at ({x0:.3f}, {y0:.3f}) runs across: only upright fingers are read")
        ym = (y0 + y1) / 2
        gnet = net_at(reg["poly"], (x0 + x1) / 2, ym)
        left, right = net_at(sd, x0 - 0.02, ym), net_at(sd, x1 + 0.02, ym)
        if gnet is None or left is None or right is None:
            raise Fault(f"gate at ({x0:.3f}, {y0:.3f}) has a terminal on no net")
        fingers.append((x0, y0, x1, y1, left, right, gnet))
    return fingers


def group(fingers):
    """Devices: fingers on one gate net, of one height, side by side across a shared diffusion."""
    rest = sorted(fingers, key=lambda f: (f[6], round(f[1], 3), f[0]))
    out = []
    while rest:
        dev = [rest.pop(0)]
        grown = True
        while grown:
            grown = False
            for f in list(rest):
                if any(f[6] == g[6] and abs(f[1] - g[1]) < 1e-3 and abs(f[3] - g[3]) < 1e-3 and
                       ((0 < f[0] - g[2] < 1.0 and f[4] == g[5]) or (0 < g[0] - f[2] < 1.0 and g[4] == f[5]))
                       for g in dev):
                    dev.append(f)
                    rest.remove(f)
                    grown = True
        out.append(dev)
    return out


def describe(dev):
    """(W, L, gate net, source net, drain net, centre) of a device of upright fingers: the drain is
    the diffusion shared by two fingers (the middle one), the source the outer ones."""
    dev = sorted(dev, key=lambda f: f[0])
    w = sum(f[3] - f[1] for f in dev)
    lengths = {round(f[2] - f[0], 4) for f in dev}
    if len(lengths) != 1:
        raise Fault(f"device at ({dev[0][0]:.3f}, {dev[0][1]:.3f}) has fingers of unequal length")
    nets = [dev[0][4]] + [f[5] for f in dev]
    inner, outer = set(nets[1:-1]), {nets[0], nets[-1]}
    drain = next(iter(inner)) if len(inner) == 1 else None
    source = next(iter(outer)) if len(outer) == 1 else None
    cx = sum((f[0] + f[2]) / 2 for f in dev) / len(dev)
    cy = sum((f[1] + f[3]) / 2 for f in dev) / len(dev)
    return {"w": w, "l": lengths.pop(), "source": source, "drain": drain, "centre": (cx, cy), "n": len(dev)}


# ---- UNITS
def units(gds, sizes=None):
    """[(x, y, port or 'dummy')]: one entry a source device, placed at its gates' centre."""
    import klayout.db  # noqa: F401  (fails here, plainly, where KLayout's module is missing)
    sizes = sizes or unit_sizes()
    (w1, l1), (w2, l2) = sizes["XM1"], sizes["XM2"]
    faults = []
    m1s, m2s = [], []
    for dev in group(read_devices(gds)):
        d = describe(dev)
        d["gate"] = dev[0][6]
        if abs(d["l"] - l1) < 0.005 and abs(d["w"] - w1) < 0.01 * w1:
            m1s.append(d)
        elif abs(d["l"] - l2) < 0.005 and abs(d["w"] - w2) < 0.01 * w2:
            m2s.append(d)
        else:
            faults.append(f"a device W {d['w']:.3f} L {d['l']:.3f} at ({d['centre'][0]:.2f}, "
                          f"{d['centre'][1]:.2f}) is neither of the unit's")
    by_source = {}
    for d in m2s:
        if d["source"] and d["source"] != "avdd":
            by_source.setdefault(d["source"], []).append(d)
    dummies_m2 = [d for d in m2s if d["gate"] == d["source"] == d["drain"] == "avdd"]
    out = []
    for d in m1s:
        x, y = d["centre"]
        if d["gate"] == d["source"] == d["drain"] == "avdd":
            out.append((x, y, "dummy"))
            continue
        if d["gate"] != "vbp" or d["source"] != "avdd" or not d["drain"]:
            faults.append(f"source device at ({x:.2f}, {y:.2f}): gate {d['gate']}, source {d['source']}, "
                          "not vbp and avdd")
            continue
        casc = by_source.get(d["drain"], [])
        if len(casc) != 1:
            faults.append(f"source device at ({x:.2f}, {y:.2f}) feeds {len(casc)} cascodes, not one")
            continue
        c = casc[0]
        port = re.fullmatch(r"cs(\d+)", c["drain"] or "")
        if c["gate"] != "vbc" or not port or not 1 <= int(port[1]) <= 20:
            faults.append(f"unit at ({x:.2f}, {y:.2f}): cascode gate {c['gate']}, drain {c['drain']}, "
                          "not vbc and a cs port")
            continue
        out.append((x, y, int(port[1])))
    if len(dummies_m2) != sum(1 for *_, p in out if p == "dummy"):
        faults.append(f"{len(dummies_m2)} dummy cascodes for {sum(1 for *_, p in out if p == 'dummy')} "
                      "dummy sources")
    return out, faults


def grid(places):
    """Pitch in x and y: the most common step between neighbouring distinct coordinates."""
    pitch = []
    for axis in (0, 1):
        values = sorted({round(p[axis], 3) for p in places})
        steps = [round(b - a, 3) for a, b in zip(values, values[1:])]
        if not steps:
            raise Fault("fewer than two places on an axis")
        pitch.append(max(set(steps), key=steps.count))
    return pitch


def place_on_grid(found):
    """{(row, column): port} of the 256 units, {(i, j)} of every occupied grid node, faults."""
    faults = []
    px, py = grid(found)
    x0 = min(x for x, _, _ in found)
    y0 = min(y for _, y, _ in found)
    nodes = {}
    for x, y, port in found:
        i, j = (x - x0) / px, (y - y0) / py
        if abs(i - round(i)) * px > OFF_GRID or abs(j - round(j)) * py > OFF_GRID:
            faults.append(f"unit ({port}) at ({x:.3f}, {y:.3f}) is off the {px:g} x {py:g} um grid")
            continue
        key = (round(i), round(j))
        if key in nodes:
            faults.append(f"two units on one grid node at ({x:.3f}, {y:.3f})")
        nodes[key] = port
    active = {k: p for k, p in nodes.items() if p != "dummy"}
    if not active:
        raise Fault("no active unit found")
    i_lo = min(i for i, _ in active)
    j_hi = max(j for _, j in active)
    placed = {}
    for (i, j), port in active.items():
        r, c = j_hi - j, i - i_lo
        if not (0 <= r < N and 0 <= c < N):
            faults.append(f"a unit of cs{port} lies outside the 16 x 16 block (row {r}, column {c})")
            continue
        placed[(r, c)] = port
    return placed, nodes, (i_lo, j_hi), (px, py), faults


def check(gds, sizes=None, out=print):
    """Faults of the drawn array ([] if it passes); prints what it found."""
    try:
        found, faults = units(gds, sizes)
        placed, nodes, (i_lo, j_hi), (px, py), more = place_on_grid(found)
    except Fault as err:
        return [str(err)]
    faults += more
    # (a) slot map
    counts = {}
    for port in placed.values():
        counts[port] = counts.get(port, 0) + 1
    for port in range(1, 21):
        if counts.get(port, 0) != expected_units(port):
            faults.append(f"cs{port} holds {counts.get(port, 0)} units, not {expected_units(port)}")
    wrong = [(rc, p) for rc, p in sorted(placed.items()) if p != port_of(*rc)]
    for (r, c), p in wrong[:6]:
        faults.append(f"unit (row {r}, column {c}) is on cs{p}, the slot map puts cs{port_of(r, c)} there")
    if len(wrong) > 6:
        faults.append(f"... {len(wrong) - 6} more units on the wrong slot")
    missing = [(r, c) for r in range(N) for c in range(N) if (r, c) not in placed]
    if missing:
        faults.append(f"{len(missing)} places of the 16 x 16 block hold no unit, e.g. {missing[:4]}")
    # (b) eight neighbours
    lonely = []
    for r, c in placed:
        i, j = i_lo + c, j_hi - r
        gone = [(di, dj) for di in (-1, 0, 1) for dj in (-1, 0, 1) if (di or dj) and (i + di, j + dj) not in nodes]
        if gone:
            lonely.append((r, c, len(gone)))
    for r, c, k in lonely[:6]:
        faults.append(f"unit (row {r}, column {c}) lacks {k} of its eight neighbours")
    if len(lonely) > 6:
        faults.append(f"... {len(lonely) - 6} more units lack neighbours")
    # (c) gradient error per slot at the drawn places, in pitches
    drawn = {}
    x_min = min(x for x, _, _ in found)
    y_min = min(y for _, y, _ in found)
    for x, y, p in found:
        if p == "dummy":
            continue
        drawn[((x - x_min) / px, (y - y_min) / py)] = p
    mine, ideal = slot_errors(drawn), map_errors()
    out(f"{len(placed)} units, {sum(1 for p in nodes.values() if p == 'dummy')} dummies, pitch {px:g} x {py:g} um")
    out("slot  map LSB  drawn LSB")
    for port in range(1, 21):
        out(f"cs{port:<3d} {ideal.get(port, float('nan')):.5f}  {mine.get(port, float('nan')):.5f}")
        if port in mine and mine[port] > ideal[port] + SLACK:
            faults.append(f"cs{port}: gradient error {mine[port]:.5f} LSB at the drawn places, the map gives "
                          f"{ideal[port]:.5f}")
    return faults


def main():
    if len(sys.argv) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    faults = check(sys.argv[1])
    for f in faults:
        print(f"FAULT {f}")
    print("placement FAIL" if faults else "placement PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
