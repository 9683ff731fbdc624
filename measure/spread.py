#!/usr/bin/env python3
"""Mean and 3 sigma of the array bench's figures over its mismatch samples (make mismatch).

    python3 -m measure.spread FOLDER --samples N

FOLDER is a `signoff sim` bench folder (build/mismatch/<corner>/spec/array) holding one
<corner>_sample_<k>/post.log per sample, written by measure.array. Every sample 1..N must be
there with every figure; prints a Markdown table of count, mean, sigma (n - 1), mean - 3 sigma,
mean + 3 sigma, least and greatest for each figure.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402

FIGURES = ("dnl_lsb", "inl_lsb", "fullscale_ma")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_post(path):
    """{figure: value} of the FIGURES in one post.log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    found = {}
    for line in text.split("\n"):
        match = LINE.match(line)
        if match and match[1] in FIGURES:
            try:
                value = float(match[2])
            except ValueError as error:
                raise MeasureError(f"{path}: {match[1]}: {error}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match[1]} is not finite")
            found[match[1]] = value
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def collect(folder, samples):
    """{figure: [value of sample 1, ..., sample N]}; fails on a missing or extra sample."""
    runs = {}
    for run in Path(folder).glob("*_sample_*"):
        match = SAMPLE.search(run.name)
        if match:
            runs[int(match[1])] = run
    if sorted(runs) != list(range(1, samples + 1)):
        raise MeasureError(f"{folder}: samples {sorted(runs)[:5]}... ({len(runs)}), not 1..{samples}")
    values = {f: [] for f in FIGURES}
    for k in range(1, samples + 1):
        for name, value in read_post(runs[k] / "post.log").items():
            values[name].append(value)
    return values


def stats(values):
    n = len(values)
    if n < 2:
        raise MeasureError(f"{n} values: no sigma")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return {"n": n, "mean": mean, "sigma": sigma, "low3": mean - 3 * sigma, "high3": mean + 3 * sigma,
            "least": min(values), "greatest": max(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        table = {name: stats(v) for name, v in collect(args.folder, args.samples).items()}
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"{args.folder}")
    print("| figure | n | mean | sigma | mean - 3 sigma | mean + 3 sigma | least | greatest |")
    print("|---|---|---|---|---|---|---|---|")
    for name, s in table.items():
        print(f"| {name} | {s['n']} | {s['mean']:.5g} | {s['sigma']:.4g} | {s['low3']:.5g} | {s['high3']:.5g} "
              f"| {s['least']:.5g} | {s['greatest']:.5g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
