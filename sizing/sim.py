#!/usr/bin/env python3
"""Run a design-time ngspice deck at one locked corner (sizing/design/*.sp and block test decks).

Design-time decks may probe device quantities (@n...[gm], [vdss]); signoff never runs them.
The deck gives no model lines: this script puts the corner's kit models, temperature and the
parameters vdd and dvdd in front of it, runs ngspice in build/design/<deck>/<corner>/ and
prints its output. Exit status is non-zero when ngspice fails or reports an error.

    python3 sizing/sim.py sizing/design/unit_op.sp --corner ss_1p08V_0C [--seed N]
    python3 sizing/sim.py DECK --corners sizing/crossings.toml --corner ss_bcs_1p08V_100C

--seed N loads the kit's mismatch sections and draws sample N (fixed seed). --corners names the
file whose [[corner]] entries the corner comes from (default: the locked corners).
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open input file|Too (few|many) parameters", re.M)


def corner(name, path=ROOT / "signoff" / "dac.limits.toml"):
    with open(path, "rb") as handle:
        for entry in tomllib.load(handle).get("corner", []):
            if entry["name"] == name:
                return entry
    raise SystemExit(f"no corner named {name} in {path}")


def header(entry, seed=None):
    root = os.environ["PDK_ROOT"]
    mm = "_mismatch" if seed is not None else ""
    proc = entry["process"]
    lines = [f".lib {root}/{MODELS}/cornerMOSlv.lib mos_{proc}{mm}",
             f".lib {root}/{MODELS}/cornerRES.lib res_{entry.get('res', 'typ')}{mm}",
             f".lib {root}/{MODELS}/cornerCAP.lib cap_{entry.get('cap', 'typ')}{mm}",
             f".option seed={seed or 1}",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {k}={v}" for k, v in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                      *(f"osdi {p}" for p in sorted(osdi.glob("*.osdi"))),
                      f"setcs sourcepath = ( $sourcepath {ROOT} {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_1p20V_27C")
    parser.add_argument("--corners", default=str(ROOT / "signoff" / "dac.limits.toml"),
                        help="the file whose [[corner]] entries hold --corner")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    text = deck.read_text()
    folder = ROOT / "build" / "design" / deck.stem / (args.corner + (f"_s{args.seed}" if args.seed is not None else ""))
    folder.mkdir(parents=True, exist_ok=True)
    lock = folder / ".running"
    try:
        lock.open("x").close()        # one run a folder: a second run of this deck and corner fails
    except FileExistsError:
        print(f"sim.py: {folder} is in use by another run (remove {lock} if none is running)", file=sys.stderr)
        return 1
    try:
        return run(args, folder, text)
    finally:
        lock.unlink()


def run(args, folder, text):
    deck = Path(args.deck).resolve()
    title, _, body = text.partition("\n")
    (folder / ".spiceinit").write_text(spiceinit())
    job = folder / deck.name
    job.write_text(f"{title}\n{header(corner(args.corner, Path(args.corners)), args.seed)}{body}")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", job.name], cwd=folder, capture_output=True, text=True, env=env,
                          timeout=args.minutes * 60)
    out = done.stdout + done.stderr
    (folder / "run.log").write_text(out)
    print("\n".join(l for l in out.split("\n") if not re.search(r"Model issue|Unknown model type|^\s*\.model|^\s*$", l)))
    bad = ERRORS.findall(out)
    if done.returncode != 0 or bad:
        print(f"sim.py: ngspice failed ({done.returncode}); log in {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
