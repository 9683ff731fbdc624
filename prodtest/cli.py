#!/usr/bin/env python3
"""Production test figures of one part: python3 -m prodtest READINGS [--closure-lsb X] [--repeat-lsb X]

Prints `name = number` (inl_lsb, dnl_lsb, their worst codes and signed values, closure_lsb,
lsb_ua); exits 1 with the reason on stderr when the readings are missing, garbled or drifted,
2 when the file can't be read."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from prodtest.procedure import (CLOSURE_LSB, REPEAT_LSB, UNITS, GarbledReading, Readings,  # noqa: E402
                                evaluate, figures)

NAMES = ("zero", "full", "rload", "rout", "zero_end", "full_end", "units")


def read_readings(path):
    """Readings from a text file, one item a line; '#' starts a comment, blank lines are skipped.

        zero = 2e-9            outp current at code 0, A
        full = 6.0005e-3       outp current at code 255, A
        rload = 25             outp load, ohm
        rout = 2e6             unit output resistance, ohm (inf: none)
        zero_end = 2e-9        optional: code 0 read again at the end
        full_end = 6.0005e-3   optional: code 255 read again at the end
        units = 16 ... 1 2 4 8 optional: 19 unit counts by test index (default: the decoder's)
        7 3.7648e-4            test index (0..18) and the outp current with that group on outp

    Values are checked by evaluate(); here a line that is neither form, an unknown or repeated
    name, or an index that is not an integer raises GarbledReading."""
    named, groups = {}, []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"line {number} ({raw.strip()!r})"
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            if name not in NAMES:
                raise GarbledReading(f"{where}: unknown name {name!r}")
            if name in named:
                raise GarbledReading(f"{where}: {name} given twice")
            named[name] = value
            continue
        tokens = line.split()
        if len(tokens) != 2:
            raise GarbledReading(f"{where}: neither 'name = value' nor 'index value'")
        try:
            index = int(tokens[0])
        except ValueError:
            raise GarbledReading(f"{where}: test index {tokens[0]!r} is not an integer") from None
        groups.append((index, tokens[1]))
    units = UNITS
    if "units" in named:
        try:
            units = tuple(int(w) for w in named.pop("units").replace(",", " ").split())
        except ValueError:
            raise GarbledReading("units: not a list of integers") from None
    return Readings(groups=groups, units=units, **{k: named.get(k) for k in NAMES if k != "units"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("readings", type=Path)
    parser.add_argument("--closure-lsb", type=float, default=CLOSURE_LSB,
                        help=f"largest |I(255) - full| of the corrected groups, LSB (default {CLOSURE_LSB})")
    parser.add_argument("--repeat-lsb", type=float, default=REPEAT_LSB,
                        help=f"largest end-versus-start move of zero or full, LSB (default {REPEAT_LSB})")
    args = parser.parse_args(argv)
    try:
        result = evaluate(read_readings(args.readings), args.closure_lsb, args.repeat_lsb)
    except (OSError, UnicodeDecodeError) as error:
        print(f"prodtest: can't read {args.readings}: {error}", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"prodtest: {args.readings}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
