#!/usr/bin/env python3
"""Copy the figures of a set of corner cases (make crossings, make supply-sweep) into a design note.

    python3 sizing/crossings.py CONFIG RUNS DOC CASE/BENCH ...
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- CROSSINGS: written by sizing/crossings.py -->"
END = "<!-- /CROSSINGS -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = {"schematic": "schematic", "layout": "extracted"}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")
STAMP = re.compile(r"^(start|end): (\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ)(?: exit (\d+))?$")


class CrossingsError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CrossingsError(f"{where}: '{text}' is not a number") from None
    if math.isnan(value):
        raise CrossingsError(f"{where}: value is nan")
    return value


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    if not parts:
        raise CrossingsError(f"row {spec['name']} has no limit")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def read_log(path):
    """(start, end, exit code) from the Makefile's lines in RUNS/CASE/BENCH.log."""
    if not path.is_file():
        raise CrossingsError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        m = STAMP.match(line)
        if m:
            found[m.group(1)] = (m.group(2), m.group(3))
    if "start" not in found or "end" not in found or found["end"][1] is None:
        raise CrossingsError(f"{path}: no start or end line")
    return found["start"][0], found["end"][0], int(found["end"][1])


def read_values(path, rows):
    """values.csv as {row: [(where, value, unit, from)]}; every row one of `rows`."""
    if not path.is_file():
        raise CrossingsError(f"{path}: missing")
    with path.open(newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != HEADER:
        raise CrossingsError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for n, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise CrossingsError(f"{path}:{n}: {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = line
        if row not in rows:
            raise CrossingsError(f"{path}:{n}: row '{row}' is not a row of this bench")
        if netlist not in NETLIST:
            raise CrossingsError(f"{path}:{n}: netlist '{netlist}' is neither schematic nor layout")
        values.setdefault(row, []).append((where, number(value, f"{path}:{n}"), unit, NETLIST[netlist]))
    return values


def read_status(path, rows, labels=None):
    """signoff's status of each row from table.md; every row of `rows` must be there, named by its
    name or, where the row has one, by its `about` text (labels: {row: about}), which signoff's table
    shows in the Row column in place of the name."""
    if not path.is_file():
        raise CrossingsError(f"{path}: missing")
    status = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [c.strip() for c in lines[0].strip("|").split("|")][0] != "Row" \
            or [c.strip() for c in lines[0].strip("|").split("|")][-1] != "Status":
        raise CrossingsError(f"{path}: no table with Row and Status columns")
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 2 or not cells[-1]:
            raise CrossingsError(f"{path}: unreadable line '{line}'")
        status[cells[0]] = cells[-1]
    found = {}
    for row in rows:
        for key in (row, (labels or {}).get(row)):
            if key is not None and key in status:
                found[row] = status[key]
                break
    missing = [row for row in rows if row not in found]
    if missing:
        raise CrossingsError(f"{path}: no line for {', '.join(missing)}")
    return found


def printed(folder):
    """Every `name = number` line of each simulation's run.log and post.log, by run folder."""
    runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not runs:
        raise CrossingsError(f"{folder}: no simulation folder")
    out = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise CrossingsError(f"{log}: missing")
        figures = []
        for name in ("run.log", "post.log"):
            path = run / name
            if path.is_file():
                lines = path.read_text().splitlines()
                figures += [f"{m.group(1)} = {m.group(2)}" for m in map(FIGURE.match, lines) if m]
                if name == "post.log":
                    figures += [f"post.log: {line.strip()}" for line in lines if line.strip() and not FIGURE.match(line)]
        out.append((run.name, figures))
    return out


def collect(config, runs_dir, plan):
    """Lines of the rows' table and of the printed figures' table, in the plan's order."""
    benches = {b["name"] for b in config.get("bench", [])}
    corners = {c["name"] for c in config.get("corner", [])}
    rows_table, figures_table = [], []
    for item in plan:
        case, _, bench = item.partition("/")
        if case not in corners or bench not in benches:
            raise CrossingsError(f"{item}: no corner '{case}' or bench '{bench}' in the configuration")
        specs = [s for s in config.get("spec", []) if s["figure"].split(".")[0] == bench]
        if not specs:
            raise CrossingsError(f"{item}: no row judges bench {bench}")
        rows = [s["name"] for s in specs]
        start, end, code = read_log(runs_dir / case / f"{bench}.log")
        out = runs_dir / case / bench
        spec_dir = out / "spec"
        values = read_values(spec_dir / "values.csv", rows)
        status = read_status(spec_dir / "table.md", rows, {x["name"]: x["about"] for x in specs if "about" in x})
        run = f"{out}, {start} to {end}" + (f", exit {code}" if code else "")
        for spec in specs:
            got = values.get(spec["name"], [])
            figure = ", ".join(f"{v:.4g}" + (f" ({w.split(case, 1)[-1].strip()})" if w != case else "")
                               for w, v, _, _ in got) or "no value"
            froms = sorted({f for _, _, _, f in got}) or ["-"]
            rows_table.append(f"| {case} | {bench} | {spec['name']} | {spec['figure']} | {figure} | "
                              f"{limit_text(spec)} | {status[spec['name']]} | {'/'.join(froms)} | {run} |")
        for name, figures in printed(spec_dir / bench):
            figures_table.append(f"| {case} | {bench} | {name} | {'; '.join(figures) or 'none'} |")
    return rows_table, figures_table


def render(rows_table, figures_table):
    return "\n".join([
        BEGIN,
        "| case | bench | row | figure | value | limit | signoff's status | from | run |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows_table,
        "",
        "Every `name = number` line that each simulation printed (run.log, post.log):",
        "",
        "| case | bench | simulation | printed |",
        "|---|---|---|---|",
        *figures_table,
        END,
    ])


def write(doc, block):
    text = doc.read_text() if doc.is_file() else None
    if text is None or text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CrossingsError(f"{doc}: missing, or not one pair of CROSSINGS markers")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    doc.write_text(head + block + tail)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    config_path, runs_dir, doc, plan = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3:]
    try:
        config = tomllib.loads(config_path.read_text())
        rows_table, figures_table = collect(config, runs_dir, plan)
        write(doc, render(rows_table, figures_table))
    except (CrossingsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: {len(rows_table)} rows from {len(plan)} runs into {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
