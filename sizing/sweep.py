#!/usr/bin/env python3
"""Sweep sg13_lv nmos and pmos in ngspice at the process and temperature of every locked corner.

Writes build/tables/<corner>/<nmos|pmos>.csv, one row per (L, Vds, Vsb, Vgs) point, with
magnitudes per um of width:
    l_um vds vsb vgs id_per_um gm_id gds_per_um cgg_per_um vth vdsat ft_ghz
and, for each device swept at its own narrow finger width (FINGERS), <dev>_f<finger um>.csv with
the same columns per um of its total width. These tables are the only source of device figures
for sizing/size.py.

Usage: python3 sizing/sweep.py [--jobs N] [--fingers-only]
"""
import argparse
import concurrent.futures
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dac.limits.toml"
OUT = ROOT / "build" / "tables"

W_UM = 10.0  # sweep width; figures are reported per um, ng=1
L_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]
VDS = [0.15, 0.3, 0.6]
VSB = [0.0, 0.3]
VGS_STEP = 0.005
VGS_MAX = 1.3
PARAMS = ["ids", "gm", "gds", "cgg", "vth", "vdss"]
# Narrow fingers, swept at their own width (a narrow-width shift is in no 10 um table):
# (device, finger width um, fingers). dac10_switch: a quarter of dac_switch's 11.6 um in its two fingers.
FINGERS = [("pmos", 1.45, 2)]


def finger_name(dev, finger_um):
    """Table name of a device swept at this finger width: pmos_f1.45."""
    return f"{dev}_f{finger_um:g}"


def corners():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def deck(corner, dev, vds, vsb, data, width_um=W_UM, ng=1):
    """One ngspice deck: a device per L, a common gate sweep. PMOS is swept with negative voltages."""
    sign = 1 if dev == "nmos" else -1
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    lines = [f"* gm/ID sweep {dev} {corner['name']} vds={vds} vsb={vsb}",
             f".lib {models} mos_{corner['process']}",
             f".temp {corner['temp']}",
             "vg g 0 0",
             f"vd d 0 {sign * vds}",
             f"vb b 0 {-sign * vsb}"]
    saves = []
    for i, l_um in enumerate(L_UM):
        lines.append(f"xm{i} d g 0 b sg13_lv_{dev} w={width_um:g}u l={l_um}u ng={ng}")
        saves += [f"@n.xm{i}.nsg13_lv_{dev}[{p}]" for p in PARAMS]
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
              f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_one(job):
    corner, dev, vds, vsb, folder, finger = job
    width_um, ng, name = W_UM, 1, dev
    if finger:
        width_um, ng, name = finger[0] * finger[1], finger[1], finger_name(dev, finger[0])
    tag = f"{name}_vds{vds}_vsb{vsb}"
    data = folder / f"{tag}.txt"
    path = folder / f"{tag}.sp"
    path.write_text(deck(corner, dev, vds, vsb, data.name, width_um, ng))
    env = dict(os.environ)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    if done.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {path}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = []
    for line in data.read_text().split("\n"):
        cols = line.split()
        if not cols:
            continue
        vals = [float(c) for c in cols]
        # wrdata writes (sweep, value) pairs for each vector
        vgs = abs(vals[0])
        values = vals[1::2]
        for i, l_um in enumerate(L_UM):
            ids, gm, gds, cgg, vth, vdss = (abs(v) for v in values[i * 6:(i + 1) * 6])
            if ids <= 0:
                continue
            ft = gm / (2 * 3.141592653589793 * cgg) / 1e9 if cgg > 0 else 0.0
            rows.append((l_um, vds, vsb, vgs, ids / width_um, gm / ids, gds / width_um, cgg / width_um, vth, vdss, ft))
    return corner["name"], name, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--fingers-only", action="store_true", help="only the narrow-finger tables (FINGERS)")
    args = parser.parse_args()
    jobs = []
    for corner in corners():
        folder = OUT / corner["name"] / "runs"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        kinds = [] if args.fingers_only else [(dev, None) for dev in ("nmos", "pmos")]
        kinds += [(dev, (finger, ng)) for dev, finger, ng in FINGERS]
        for dev, finger in kinds:
            for vds in VDS:
                for vsb in VSB:
                    jobs.append((corner, dev, vds, vsb, folder, finger))
    tables = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name, dev, rows in pool.map(run_one, jobs):
            tables.setdefault((name, dev), []).extend(rows)
    for (name, dev), rows in sorted(tables.items()):
        path = OUT / name / f"{dev}.csv"
        with open(path, "w") as handle:
            handle.write("l_um,vds,vsb,vgs,id_per_um,gm_id,gds_per_um,cgg_per_um,vth,vdsat,ft_ghz\n")
            for row in sorted(rows):
                handle.write(",".join(f"{v:.6g}" for v in row) + "\n")
        print(f"wrote {path.relative_to(ROOT)} ({len(rows)} points)")


def spiceinit():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck",
                      f"osdi {osdi}/psp103.osdi", f"osdi {osdi}/r3_cmc.osdi"]) + "\n"


if __name__ == "__main__":
    sys.exit(main())
