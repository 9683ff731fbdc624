#!/usr/bin/env python3
"""Each figure of a deck's runs against its reference deck's, run by run, into a design note.

    python3 sizing/reference.py DECK_RUNS REFERENCE_RUNS DOC TOLERANCE FIGURE ...

DECK_RUNS and REFERENCE_RUNS hold one folder a corner and sample (signoff's spec/BENCH/); each
folder's post.log prints `name = value` lines. Both need the same folders and every FIGURE in each.
"""
import math
import re
import sys
from pathlib import Path

BEGIN = "<!-- REFERENCE: written by sizing/reference.py -->"
END = "<!-- /REFERENCE -->"
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class ReferenceError(Exception):
    pass


def read_figures(log):
    """{name: value} of every `name = value` line of a post.log."""
    if not log.is_file():
        raise ReferenceError(f"{log}: missing")
    figures = {}
    for n, line in enumerate(log.read_text().splitlines(), start=1):
        m = LINE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise ReferenceError(f"{log}:{n}: '{m.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise ReferenceError(f"{log}:{n}: {m.group(1)} is {m.group(2)}")
        figures[m.group(1)] = value
    return figures


def runs(folder):
    found = sorted(p.name for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not found:
        raise ReferenceError(f"{folder}: no run folder")
    return found


def compare(deck, reference, figures):
    """[(figure, run, deck's value, reference's value, |difference|)] for every run and figure."""
    names, ref_names = runs(deck), runs(reference)
    if names != ref_names:
        only = sorted(set(names) ^ set(ref_names))
        raise ReferenceError(f"the runs differ: {', '.join(only)} in one folder only")
    lines = []
    for figure in figures:
        for name in names:
            got, want = read_figures(deck / name / "post.log"), read_figures(reference / name / "post.log")
            for where, table in ((deck, got), (reference, want)):
                if figure not in table:
                    raise ReferenceError(f"{where / name / 'post.log'}: no {figure}")
            lines.append((figure, name, got[figure], want[figure], abs(got[figure] - want[figure])))
    return lines


def render(lines, tolerance):
    worst = {}
    for figure, run, _, _, diff in lines:
        if figure not in worst or diff > worst[figure][1]:
            worst[figure] = (run, diff)
    table = [BEGIN, "| figure | run | deck | reference | difference |", "|---|---|---|---|---|"]
    table += [f"| {f} | {r} | {a:.5f} | {b:.5f} | {d:.5f} |" for f, r, a, b, d in lines]
    table += ["", f"Largest difference of each figure (tolerance {tolerance:g}):", "",
              "| figure | largest difference | run | within |", "|---|---|---|---|"]
    table += [f"| {f} | {d:.5f} | {r} | {'yes' if d <= tolerance else 'no'} |" for f, (r, d) in worst.items()]
    table.append(END)
    return "\n".join(table), all(d <= tolerance for _, d in worst.values())


def write(doc, block):
    text = doc.read_text() if doc.is_file() else None
    if text is None or text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ReferenceError(f"{doc}: missing, or not one pair of REFERENCE markers")
    head, rest = text.split(BEGIN)
    doc.write_text(head + block + rest.split(END)[1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 5:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    deck, reference, doc, tolerance, figures = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3], argv[4:]
    try:
        lines = compare(deck, reference, figures)
        block, within = render(lines, float(tolerance))
        write(doc, block)
    except (ReferenceError, OSError, ValueError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    print(f"reference: {len(lines)} figures into {doc}; " + ("every one within" if within else "NOT every one within")
          + f" {float(tolerance):g} of the reference")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
