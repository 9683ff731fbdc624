#!/usr/bin/env python3
"""The logic bench: the decoder's self-checking bench and its reset test, in Icarus.

    python3 tb/run_logic.py [--rtl rtl/dac_decoder.sv] [--dir FOLDER]

Compiles tb/dac_decoder_tb.sv and tb/dac_decoder_reset_tb.sv with the RTL (iverilog -g2012),
runs each with vvp in FOLDER (default $SIGNOFF_DIR, else a temporary folder), keeps their output
there (logic_tb.out, reset_tb.out) and prints the two figures as `name = number`:

    failures = N          output bits that differ from the bench's reference model
    reset_unknowns = N    output bits still x or z after reset

It exits non-zero, saying why, when iverilog or vvp fails or when a bench's figure line is
missing, repeated or not a whole number: then there is no figure, rather than a wrong one.
Unequal outputs are figures, not errors (signoff judges them against the rows).
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {  # figure: (bench source, its output file)
    "failures": ("tb/dac_decoder_tb.sv", "logic_tb"),
    "reset_unknowns": ("tb/dac_decoder_reset_tb.sv", "reset_tb"),
}
TIMEOUT_S = 120


class LogicError(Exception):
    """The bench gave no figure."""


def figure(text, name):
    """The whole number on the one line `name = N` of a bench's output.

    A missing line, a second one, or a value that is not a whole number (x, a float, trailing
    text) raises LogicError."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise LogicError(f"no line '{name} = N' was printed")
    if len(lines) > 1:
        raise LogicError(f"'{name}' was printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled figure line: {lines[0]!r}")
    return int(match[1])


def run_bench(source, stem, rtl, folder):
    """Compile and run one bench; its whole output is kept in FOLDER/STEM.out and returned."""
    vvp = folder / f"{stem}.vvp"
    out = folder / f"{stem}.out"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(ROOT / source), str(rtl)],
                               capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"iverilog could not compile {source}: {error}") from None
    if built.returncode:
        raise LogicError(f"iverilog failed on {source} (exit {built.returncode}): {built.stderr.strip()[:800]}")
    try:
        ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"vvp could not run {stem}: {error}") from None
    out.write_text(built.stderr + ran.stdout + ran.stderr)
    if ran.returncode:
        raise LogicError(f"vvp failed on {stem} (exit {ran.returncode}); see {out}: {(ran.stdout + ran.stderr).strip()[-800:]}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "dac_decoder.sv"), help="the decoder's RTL")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="where the benches are built and run")
    args = parser.parse_args(argv)
    rtl = Path(args.rtl).resolve()
    with tempfile.TemporaryDirectory(prefix="logic-") as spare:
        folder = Path(args.dir or spare).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        found = {}
        try:
            for name, (source, stem) in BENCHES.items():
                text = run_bench(source, stem, rtl, folder)
                found[name] = figure(text, name)
                # the bench's own lines (mismatches, what it covered), none of them `name = number`
                for line in text.splitlines():
                    if line.strip() and not re.match(rf"\s*{name}\s*=", line):
                        print(f"  {stem}: {line.strip()}")
        except LogicError as error:
            print(f"logic bench: no figure: {error}", file=sys.stderr)
            return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
