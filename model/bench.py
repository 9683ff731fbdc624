#!/usr/bin/env python3
"""The model bench: block simulations at the run's corner and seed, then the converter's model."""
import os

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"      # one core a run

import argparse  # noqa: E402
import math  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.dynamic import glitch_area, output_delay  # noqa: E402
from measure.edges import launching_edges  # noqa: E402
from measure.wave import mean_over, read  # noqa: E402
from model import ModelError  # noqa: E402
from model.converter import Blocks, Converter  # noqa: E402

DECKS = ROOT / "benches" / "model"
UNITS = 256
NGSPICE_TIMEOUT_S = 600
NO_MISMATCH_PCT = 0.05       # sigma below this: the kit's mismatch was off in the run
SPECTRUM_ARRAYS_SHOWN = 201  # the datasheet's spectrum: the median-SFDR array of these draws

# ---- GLITCH DECK'S TIMING (benches/model/glitch.sp)
PERIOD = 5e-9
DATA_UP, DATA_DOWN = 21.3e-9, 41.3e-9   # data edges; each is launched at the next falling clk edge
HOLD = 4                                # cycles each state is held
LEVEL_WINDOW = 1e-9                     # a level: mean over the last ns before the next launch
WEIGHT = 16                             # units the slice switches

ERROR_LINE = re.compile(r"^\s*(error\b|.*\bno convergence\b|.*timestep too small|.*singular matrix"
                        r"|.*simulation\(s\) aborted|.*\bfatal\b)", re.I | re.M)


class BenchError(Exception):
    """A block simulation failed or gave no figure."""


# ---- DECKS
def write_deck(name, folder, header, netlist):
    """benches/model/NAME.sp with the run's header and netlist after its title line, $ROOT filled."""
    source = (DECKS / f"{name}.sp").read_text().split("\n")
    lines = [source[0], f".include {header}", f".include {netlist}"]
    lines += [line.replace("$ROOT", str(ROOT)) for line in source[1:]]
    path = Path(folder) / f"model_{name}.sp"
    path.write_text("\n".join(lines))
    return path


def units_include(folder, count=UNITS):
    """The sigma deck's units: xuK on its own drain dK, ammeter vmK from dK to cs."""
    lines = []
    for k in range(1, count + 1):
        lines += [f"xu{k} avdd vbp vbc d{k} dac_unit", f"vm{k} d{k} cs 0"]
    (Path(folder) / "units.inc").write_text("\n".join(lines) + "\n")


def run_ngspice(deck):
    """Run a deck in its folder; its log beside it. Fails on an exit code or an error in the log."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice could not run {deck.name}: {error}") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode:
        raise BenchError(f"ngspice exited {done.returncode} on {deck.name}; see {log}: {done.stderr.strip()[-400:]}")
    bad = ERROR_LINE.search(text)
    if bad:
        raise BenchError(f"{deck.name}: {bad.group(0).strip()} (see {log})")
    return text


# ---- READINGS
def figure(text, name):
    """The number of the one line `name = number` in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"'{name} = number' printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"'{name}' is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"'{name}' is not finite")
    return value


def read_raw(path):
    """{vector name: value} of a one-point ascii raw file (ngspice write, filetype=ascii)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    head, sep, body = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    if not sep or not count or not points or "\nVariables:\n" not in head:
        raise BenchError(f"{path}: not an ascii raw file")
    if int(points[1]) != 1:
        raise BenchError(f"{path}: {points[1]} points, not one operating point")
    names = [line.split()[1] for line in head.split("\nVariables:\n")[1].split("\n") if line.strip()]
    values = body.split()
    if len(names) != int(count[1]) or len(values) != len(names) + 1 or values[0] != "0":
        raise BenchError(f"{path}: {len(values) - 1} values for {len(names)} of {count[1]} variables")
    try:
        return dict(zip(names, (float(v) for v in values[1:])))
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None


AMMETER = re.compile(r"^(?:i\(vm(\d+)\)|vm(\d+)#branch)$", re.I)


def unit_sigma(vectors, count=UNITS):
    """sigma(I)/I in % (n - 1) and the mean in uA of the currents through ammeters vm1..vmCOUNT."""
    currents = {}
    for name, value in vectors.items():
        match = AMMETER.match(name)
        if match:
            k = int(match[1] or match[2])
            if k in currents:
                raise BenchError(f"ammeter vm{k} read twice")
            currents[k] = value
    if sorted(currents) != list(range(1, count + 1)):
        raise BenchError(f"{len(currents)} unit ammeters read, not vm1..vm{count}")
    i = np.array([currents[k] for k in range(1, count + 1)])
    if not np.all(np.isfinite(i)) or not np.all(i > 0):
        raise BenchError("a unit current is not finite or does not flow out of the unit")
    return float(100 * i.std(ddof=1) / i.mean()), float(i.mean() * 1e6)


def slice_glitch(wave):
    """Net glitch area per unit switched to outp and away, in differential LSB x ns, both about
    the delay of the switching-on (as the glitch bench times its areas from the 128 -> 129 step)."""
    t, diff = wave["time"], wave["ip"] - wave["in"]
    edges = launching_edges(t, wave["clkpin"], PERIOD)
    picked = []
    for change in (DATA_UP, DATA_DOWN):
        after = np.nonzero(edges > change)[0]
        if after.size == 0 or after[0] + HOLD >= edges.size:
            raise MeasureError(f"no launching edge {HOLD} cycles long after the data edge at {change * 1e9:.2f} ns")
        picked.append((edges[after[0]], edges[after[0] + HOLD]))
    (on, on_end), (off, off_end) = picked
    low = mean_over(t, diff, on - LEVEL_WINDOW, on)
    high = mean_over(t, diff, on_end - LEVEL_WINDOW, on_end)
    low_again = mean_over(t, diff, off_end - LEVEL_WINDOW, off_end)
    step = high - low
    if not step > 0:
        raise MeasureError("the output did not rise when the slice switched to outp")
    if abs((high - low_again) / step - 1) > 0.02:
        raise MeasureError(f"the output fell by {(high - low_again) / step:.3f} of its rise when the slice switched back")
    delay = output_delay(t, diff, on, low, high, on_end)
    area_on = glitch_area(t, diff, on, delay, low, high, on_end)
    area_off = glitch_area(t, diff, off, delay, high, low_again, off_end)
    return area_on / step * 1e9, area_off / step * 1e9, delay * 1e9, step / (2 * WEIGHT) * 1e6


# ---- RUN
def block_figures(folder, header, netlist, log=print):
    """Simulate the three block decks in `folder`; {figure: value}."""
    found = {}
    start = time.monotonic()
    units_include(folder)
    run_ngspice(write_deck("sigma", folder, header, netlist))
    found["sigma_pct"], found["i_unit_ua"] = unit_sigma(read_raw(Path(folder) / "sigma.raw"))
    log(f"model: sigma deck {time.monotonic() - start:.1f} s")
    start = time.monotonic()
    text = run_ngspice(write_deck("rout", folder, header, netlist))
    gout_ns = figure(text, "gout_ns")
    if not gout_ns > 0:
        raise BenchError(f"the output conductance {gout_ns} nS is not positive")
    found["rout_mohm"] = 1e3 / gout_ns
    found["drop_pct_per_mv"] = figure(text, "drop_pct_per_mv")
    log(f"model: rout deck {time.monotonic() - start:.1f} s")
    start = time.monotonic()
    run_ngspice(write_deck("glitch", folder, header, netlist))
    try:
        wave = read(Path(folder) / "glitch.dat", ["clkpin", "ip", "in"])
        on, off, delay, lsb = slice_glitch(wave)
    except MeasureError as error:
        raise BenchError(f"glitch deck: {error}") from None
    found.update(glitch_on_lsb_ns=on, glitch_off_lsb_ns=off, glitch_delay_ns=delay, glitch_unit_ua=lsb)
    log(f"model: glitch deck {time.monotonic() - start:.1f} s")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist"):
        value = getattr(args, name)
        if not value or not Path(value).exists():
            print(f"model: no {name} ({value!r}): run it from signoff, or give --{name}", file=sys.stderr)
            return 2
    began = time.monotonic()
    try:
        blocks = block_figures(args.dir, Path(args.header).resolve(), Path(args.netlist).resolve())
        if blocks["sigma_pct"] < NO_MISMATCH_PCT:
            raise BenchError(f"sigma {blocks['sigma_pct']:.3g}%: no mismatch in this run (it needs a seed)")
        start = time.monotonic()
        converter, parameters = Converter.from_files(), Blocks.from_figures(blocks)
        model = converter.figures(parameters)
        freq, dbc = converter.median_spectrum(parameters, arrays=SPECTRUM_ARRAYS_SHOWN)
        np.savetxt(Path(args.dir) / "spectrum.csv", np.column_stack((freq, dbc)), delimiter=",",
                   header="freq_hz,dbc", comments="", fmt="%.6g")
        print(f"model: the model {time.monotonic() - start:.1f} s")
    except (BenchError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in {**model, **blocks}.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {time.monotonic() - began:.1f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
