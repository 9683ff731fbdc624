#!/usr/bin/env python3
"""The datasheet's curves, from a recorded sign-off run's waveforms.

    python3 docs/datasheet.py --run build/signoff/dac [--model FOLDER] [--out docs/datasheet]
                              [--label "the run"]

Reads the waveforms that `signoff run` (or `signoff sim`) left in the run folder: the ramp at
typical (sample 1) for DNL and INL against code, the step at each corner, the glitch at each
corner; with --model, the model bench's spectrum (spectrum.csv of its typical run). Writes small
PNGs beside docs/datasheet.md, and with --label the electrical characteristics table between
its CHARACTERISTICS markers: each locked row's limit and its worst figure at each corner
(spec/values.csv of the run). A missing waveform or an unreadable one stops it.
"""
import csv
import re
import tomllib
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import stimulus as stim  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.post import launches, readings  # noqa: E402
from measure.static import dnl_inl  # noqa: E402
from measure.wave import read  # noqa: E402

import results  # noqa: E402  (docs/results.py, beside this file)

TT = "tt_1p20V_27C"
CORNERS = ("tt_1p20V_27C", "ss_1p08V_100C", "ss_1p08V_0C", "ff_1p32V_0C")
SIZE = (6.4, 3.2)
DPI = 90


def folder(run, bench, corner):
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise MeasureError(f"{path} is missing: no {bench} run at {corner} in {run}")
    return path


def dnl_inl_plot(run, out):
    wave = read(folder(run, "ramp", f"{TT}_sample_1") / "ramp.dat", ["clkpin", "ip", "in"])
    code, diff, _, _ = readings(wave, stim.sequences()["ramp"])
    n = stim.RAMP_CODES_AT                  # the test-mode readings before the ramp
    dnl, inl = dnl_inl(code[n:], diff[n:])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(np.arange(1, 256), dnl[1:], lw=0.8, label="DNL")
    ax.plot(np.arange(256), inl, lw=0.8, label="INL")
    ax.axhline(0.5, color="grey", lw=0.5, ls="--")
    ax.axhline(-0.5, color="grey", lw=0.5, ls="--")
    ax.set(xlabel="code", ylabel="LSB", xlim=(0, 255), title=f"ramp, {TT}, sample 1")
    ax.legend(loc="upper right")
    return save(fig, out / "dnl_inl_tt.png")


def step_plot(run, out):
    codes = stim.sequences()["step"]
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = read(folder(run, "step", corner) / "step.dat", ["clkpin", "ip", "in"])
        t, diff = wave["time"], wave["ip"] - wave["in"]
        launch = launches(t, wave["clkpin"], codes)
        up = launch[stim.LEAD_IN]
        total = wave["ip"][0] + wave["in"][0]
        lsb = (total * (1 - 2 / 256) - diff[0]) / 255
        inside = (t >= up - 0.5e-9) & (t <= up + 5e-9)
        ax.plot((t[inside] - up) * 1e9, (diff[inside] - diff[0]) / lsb, lw=0.8, label=corner)
    ax.axhline(255.5, color="grey", lw=0.5, ls="--")
    ax.axhline(254.5, color="grey", lw=0.5, ls="--")
    ax.axvline(3.0, color="grey", lw=0.5, ls=":")
    ax.set(xlabel="ns after the launching edge", ylabel="output, LSB", ylim=(240, 262),
           title="full-scale step 0 -> 255, 25 ohm + 2 pF per side")
    ax.legend(loc="lower right", fontsize=7)
    return save(fig, out / "step_corners.png")


def glitch_plot(run, out):
    codes = stim.sequences()["glitch"]
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = read(folder(run, "glitch", corner) / "glitch.dat", ["clkpin", "ip", "in"])
        t, diff = wave["time"], wave["ip"] - wave["in"]
        launch = launches(t, wave["clkpin"], codes)
        j = codes.index(128)
        edge = launch[j]
        before = diff[(t > edge - 1e-9) & (t < edge)].mean()
        after = diff[(t > launch[j + 1] - 1e-9) & (t < launch[j + 1])].mean()
        lsb = after - before
        inside = (t >= edge - 0.5e-9) & (t <= edge + 4e-9)
        ax.plot((t[inside] - edge) * 1e9, (diff[inside] - before) / lsb, lw=0.8, label=corner)
    ax.set(xlabel="ns after the launching edge", ylabel="output - code 127, LSB",
           title="127 -> 128")
    ax.legend(loc="lower right", fontsize=7)
    return save(fig, out / "glitch_127_128.png")


def spectrum_plot(model, out):
    path = Path(model) / "spectrum.csv"
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(data[:, 0] / 1e6, data[:, 1], lw=0.7)
    ax.set(xlabel="MHz", ylabel="dBc", title="model, 10 MHz at 200 MS/s, typical, median-SFDR array")
    return save(fig, out / "spectrum_model.png")


BEGIN = "<!-- CHARACTERISTICS: written by docs/datasheet.py -->"
END = "<!-- /CHARACTERISTICS -->"
FROM = {"schematic": "schematic", "layout": "extracted layout", "model": "model"}
BENCH_FROM = {"model": "model (schematic block decks)", "logic": "RTL in Icarus",
              "flow": "routed decoder (OpenROAD flow)"}


def origin(run, figure, row):
    """Where a figure comes from: the netlist signoff names, and whether the run simulated the
    extracted array (its cells.spice holds the extracted dac_array: nets named net_*)."""
    bench = figure.split(".")[0]
    if bench in BENCH_FROM:
        return BENCH_FROM[bench]
    source = FROM.get(row["netlist"], row["netlist"])
    cells = [p / "cells.spice" for p in (Path(run) / "spec" / bench).glob("*") if (p / "cells.spice").exists()]
    if source == "schematic" and cells and any(
            re.search(r"^\.subckt dac_array\b.*?^\.ends", c.read_text(), flags=re.S | re.M | re.I)
            and "net_" in c.read_text() for c in cells):
        return "schematic, extracted array"
    return source


def corner_of(where):
    return where.split(" sample")[0].split("_sample_")[0]


def characteristics(run, label):
    """Markdown table: each locked row, its limit, its worst figure at each corner."""
    with open(ROOT / "signoff" / "dac.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path) as handle:
            found = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    head = "| row | limit | " + " | ".join(CORNERS) + " | from |"
    lines = [head, "|" + "---|" * (len(CORNERS) + 3)]
    for spec in rows:
        limit = results.limit_text(spec)
        cells, source = [], set()
        for corner in CORNERS:
            got = [r for r in found if r["row"] == spec["name"] and corner_of(r["where"]) == corner]
            if not got:
                cells.append("-")
                continue
            values = [float(r["value"]) for r in got]
            cells.append(f"{(max(values) if 'max' in spec else min(values)):.4g}")
            source.update(origin(run, spec["figure"], r) for r in got)
        if all(c == "-" for c in cells):
            source = {"not measured in this run"}
        lines.append(f"| {spec['name']} | {limit} | " + " | ".join(cells) + f" | {', '.join(sorted(source))} |")
    lines += ["", f"Run: {label}. Each cell is the worst figure at that corner over its mismatch samples; "
              "'-' where the row is not set at that corner or has no figure yet."]
    return "\n".join(lines)


def write_characteristics(run, label):
    sheet = ROOT / "docs" / "datasheet.md"
    text = sheet.read_text()
    if BEGIN not in text or END not in text:
        raise MeasureError(f"{sheet} has no CHARACTERISTICS markers")
    block = f"{BEGIN}\n{characteristics(run, label)}\n{END}"
    sheet.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    print(f"wrote the characteristics table of {sheet.relative_to(ROOT)}")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="a signoff run folder, build/signoff/dac")
    parser.add_argument("--model", help="the model bench's typical run folder")
    parser.add_argument("--out", default=str(ROOT / "docs" / "datasheet"))
    parser.add_argument("--label", help="the run, named in the characteristics table")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        dnl_inl_plot(args.run, out)
        step_plot(args.run, out)
        glitch_plot(args.run, out)
        if args.model:
            spectrum_plot(args.model, out)
        if args.label:
            write_characteristics(args.run, args.label)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
