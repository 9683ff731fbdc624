#!/usr/bin/env python3
"""Write the README's results table from a sign-off run.

Reads build/signoff/<config>/spec/values.csv of each configuration's run (row, where, value,
unit, netlist: written by `signoff run`), the limits of signoff/<config>.limits.toml and
signoff/pending, and replaces the block between the RESULTS markers in README.md with one line
per locked row: its limit, the worst figure over its corners and samples, where it comes from
(schematic, extracted layout or model), whether it is met. A row the run gave no value for is
printed so, with its pending reason. Wall times per bench come from the run folders (first file
written to last file written of each corner's run), and their sum in core-minutes.

    python3 docs/results.py --run build/signoff/dac --run build/signoff/dac_array --label "..."
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- RESULTS: written by docs/results.py -->", "<!-- /RESULTS -->"


def limits(config):
    with open(ROOT / "signoff" / f"{config}.limits.toml", "rb") as handle:
        return tomllib.load(handle)["spec"]


def pending():
    rows = {}
    path = ROOT / "signoff" / "pending"
    for line in path.read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run signoff first")
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            found.setdefault(row["row"], []).append(row)
    return found


def worst(spec, rows):
    """The row's figure furthest on the wrong side of its bound (max: largest; min: smallest)."""
    numbers = [(float(r["value"]), r) for r in rows]
    if "max" in spec:
        return max(numbers, key=lambda item: item[0])
    return min(numbers, key=lambda item: item[0])


def source(spec, row):
    """Where a row's figure comes from: the model for the model bench's figures (its block decks are
    schematic, the figure is the model's), else the netlist that signoff names."""
    return "model" if spec["figure"].startswith("model.") else row["netlist"]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def met(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def wall_times(run):
    """{bench: [(corner, seconds of its run)]} from the files of build/signoff/<config>/spec/<bench>/<corner>/:
    first file written to last. Links are left out: a link's target (the decoder's compiled bench)
    was written before the run."""
    times = {}
    for folder in sorted((Path(run) / "spec").glob("*/*")):
        files = [p for p in folder.iterdir() if p.is_file() and not p.is_symlink()]
        if not files:
            continue
        stamps = [p.stat().st_mtime for p in files]
        times.setdefault(folder.parent.name, []).append((folder.name, max(stamps) - min(stamps)))
    return times


def core_minutes(times):
    """Sum of every run's wall time, in minutes: each run holds one core."""
    return sum(secs for runs in times.values() for _, secs in runs) / 60.0


def table(runs, label):
    open_rows = pending()
    lines = ["| row | limit | figure | from | where | status |", "|---|---|---|---|---|---|"]
    for run in runs:
        config = Path(run).name
        lines += config_rows(config, values(run), open_rows)
    lines.append("")
    lines.append(f"Run: {label}. Every figure is the worst over the row's corners and mismatch samples; "
                 "'from' says whether it comes from the schematic, an extracted layout or the model.")
    return "\n".join(lines)


def config_rows(config, found, open_rows):
    lines = []
    for spec in limits(config):
        name = spec["name"]
        rows = found.get(name)
        if not rows:
            reason = open_rows.get(f"{config}:spec:{name}", "")
            if spec.get("stretch") and not reason:
                reason = "a stretch row (printed, gating nothing) of the model bench, which is not built yet (signoff/pending: model)"
            lines.append(f"| {name} | {limit_text(spec)} | no value in the run | - | - | open: {reason} |")
            continue
        value, row = worst(spec, rows)
        status = "met" if met(spec, value) else "not met (pending)"
        if spec.get("stretch"):
            status += ", stretch"
        lines.append(f"| {name} | {limit_text(spec)} | {value:.4g} {spec.get('unit', '')} | {source(spec, row)} | "
                     f"{row['where']} | {status} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", action="append", required=True, help="build/signoff/<config>, once each")
    parser.add_argument("--label", required=True)
    args = parser.parse_args()
    text = table(args.run, args.label)
    times = {}
    for run in args.run:
        for bench, runs in wall_times(run).items():
            times[f"{Path(run).name}: {bench}"] = runs
    if not times:
        raise SystemExit("no run folders with files: no wall times to report")
    text += "\n\nWall time of each bench's runs (seconds, one per corner and sample, side by side):\n\n"
    text += "| bench | runs | longest s | each run, s |\n|---|---|---|---|\n"
    for bench, runs in sorted(times.items()):
        each = ", ".join(f"{corner.replace('_sample_', ' s')} {secs:.0f}" for corner, secs in runs)
        text += f"| {bench} | {len(runs)} | {max(secs for _, secs in runs):.0f} | {each} |\n"
    text += f"\nSum of the runs: {core_minutes(times):.0f} core-minutes.\n"
    readme = (ROOT / "README.md").read_text()
    block = f"{BEGIN}\n{text}\n{END}"
    if BEGIN in readme:
        readme = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, readme, flags=re.S)
    elif "RESULTS_TABLE" in readme:
        readme = readme.replace("RESULTS_TABLE", block)
    else:
        raise SystemExit("README.md has no results block")
    (ROOT / "README.md").write_text(readme)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
