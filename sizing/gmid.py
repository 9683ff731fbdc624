"""gm/ID look-up on the project's own ngspice sweeps (build/tables, made by sizing/sweep.py).

    t = Table("pmos", "ss_1p08V_0C", vds=0.3, vsb=0.0)
    p = t.at(l_um=2.0, gm_id=9.0)    # {'vgs', 'id_per_um', 'gds_per_um', 'cgg_per_um', 'vth', 'vdsat', 'ft_ghz'}
    w_um = 23.53e-6 / p["id_per_um"]

All voltages and currents are magnitudes; per-um figures are per um of gate width. L between
swept lengths is interpolated linearly; vds and vsb must be swept values. A target outside the
table raises ValueError: no figure is extrapolated. Table("pmos", corner, finger_um=1.45) reads
the device swept at that finger width (sizing/sweep.py FINGERS), per um of its total width.
"""
import csv
import functools
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
COLUMNS = ("vgs", "id_per_um", "gds_per_um", "cgg_per_um", "vth", "vdsat", "ft_ghz")


@functools.lru_cache(maxsize=None)
def _load(dev, corner, finger_um=None):
    name = dev if finger_um is None else f"{dev}_f{finger_um:g}"
    path = TABLES / corner / f"{name}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make tables' first")
    curves = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (float(row["l_um"]), float(row["vds"]), float(row["vsb"]))
            curves.setdefault(key, []).append({k: float(v) for k, v in row.items()})
    if not curves:
        raise ValueError(f"{path} holds no points")
    for points in curves.values():
        points.sort(key=lambda p: p["vgs"])
    return curves


class Table:
    def __init__(self, dev, corner, vds=0.3, vsb=0.0, finger_um=None):
        if dev not in ("nmos", "pmos"):
            raise ValueError(f"device {dev!r} is not nmos or pmos")
        self.dev, self.corner, self.vds, self.vsb, self.finger_um = dev, corner, vds, vsb, finger_um
        curves = _load(dev, corner, finger_um)
        self.lengths = sorted({l for (l, d, s) in curves if d == vds and s == vsb})
        if not self.lengths:
            raise ValueError(f"no sweep at vds={vds} vsb={vsb} in {dev} {corner}")
        self._curves = {l: curves[(l, vds, vsb)] for l in self.lengths}

    def _at_length(self, l_um, gm_id):
        """Interpolate along Vgs where gm/ID falls through the target, above the weak-inversion peak."""
        points = self._curves[l_um]
        peak = max(range(len(points)), key=lambda i: points[i]["gm_id"])
        for a, b in zip(points[peak:], points[peak + 1:]):
            if a["gm_id"] >= gm_id >= b["gm_id"]:
                f = 0.0 if a["gm_id"] == b["gm_id"] else (a["gm_id"] - gm_id) / (a["gm_id"] - b["gm_id"])
                return {k: a[k] + f * (b[k] - a[k]) for k in COLUMNS}
        raise ValueError(f"gm/ID {gm_id} is outside the {self.dev} table at L={l_um} um, {self.corner}")

    def at(self, l_um, gm_id):
        if not self.lengths[0] <= l_um <= self.lengths[-1]:
            raise ValueError(f"L={l_um} um is outside the swept {self.lengths[0]}..{self.lengths[-1]} um")
        if l_um in self._curves:
            return self._at_length(l_um, gm_id)
        hi = next(l for l in self.lengths if l > l_um)
        lo = max(l for l in self.lengths if l < l_um)
        a, b = self._at_length(lo, gm_id), self._at_length(hi, gm_id)
        f = (l_um - lo) / (hi - lo)
        return {k: a[k] + f * (b[k] - a[k]) for k in COLUMNS}

    def vth(self, l_um):
        """The model's threshold at this length (read at the weak-inversion edge, gm/ID 20)."""
        return self.at(l_um, 20.0)["vth"]

    def gm_id_for(self, l_um, column, target, lo, hi):
        """The gm/ID in lo..hi at which `column` (id_per_um or vgs, both falling as gm/ID rises)
        reaches `target` at this length: bisection on the table, 60 halvings."""
        if not self.at(l_um, hi)[column] < target < self.at(l_um, lo)[column]:
            raise ValueError(f"{column} {target:g} is outside gm/ID {lo}..{hi} at L={l_um} ({self.dev}, {self.corner})")
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if self.at(l_um, mid)[column] > target:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def width_um(self, current_a, l_um, gm_id):
        return current_a / self.at(l_um, gm_id)["id_per_um"]
