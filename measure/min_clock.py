#!/usr/bin/env python3
"""Minimum clock of the test-mode readings, from the minimum-clock benches' waveforms.

    python3 -m measure.min_clock slow|high|low [--dir FOLDER]     figures of one run
    python3 -m measure.min_clock doc RUNS DOC [--png PNG]         the plan's runs into DOC's figures

A reading is outp's current (ip) at any time at least 4.9 ns after a clock edge at the pin and at
least 0.1 ns before the next one (the edge's own feedthrough lies inside its 50 ps ramp). Each
is taken against the 200 MHz reading (the mean of the readings 4.9 ns after the launching edges of
the 200 MHz part, from 20 ns after the release of rst_n), in LSB of the run's own unit current (the
total array current at the operating point, rst_n low, over 256 units). The clock plans are
benches/min_clock.py's; each pin edge must lie just after its planned source edge. After a stop, the
restart's readings (4.9 ns after each launching edge) and its peak: the largest drift at any point
from the restarting edge to the first reading, edges included, against the same peak over the
200 MHz part. Exits non-zero, printing why, when a figure can't be measured.
"""
import argparse
import os
import re
import sys
from datetime import datetime
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import min_clock as plan  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.edges import crossings, midlevel  # noqa: E402
from measure.wave import read, sample  # noqa: E402
from sizing import crossings as crossing_runs  # noqa: E402

LIMIT_LSB = 0.1
UNITS = 256                 # array units, the spare included
LAG = (-0.1e-9, 0.5e-9)     # pin 50% crossing against the middle of the source's edge
GUARD = 0.1e-9              # a reading lies this long before the next edge's 50% crossing at the pin
COLUMNS = ["clkpin", "ip", "in"]


def pin_edges(t, clk, edges):
    """The 50% crossing at the pin of each planned edge, in the plan's order."""
    level = midlevel(clk)
    out = np.empty(len(edges))
    for rising in (True, False):
        found = crossings(t, clk, level, falling=not rising)
        index = [k for k, (_, r) in enumerate(edges) if r == rising]
        kind = "rising" if rising else "falling"
        if found.size != len(index):
            raise MeasureError(f"{found.size} {kind} clock edges at the pin, the plan has {len(index)}")
        for k, at in zip(index, found):
            lag = at - (edges[k][0] + plan.RAMP / 2)
            if not LAG[0] <= lag <= LAG[1]:
                raise MeasureError(f"{kind} clock edge {k} crosses at {at * 1e9:.3f} ns, "
                                   f"{lag * 1e9:.3f} ns from its source")
            out[k] = at
    return out


def unit_current(wave):
    """One LSB: the total array current at the operating point over UNITS."""
    lsb = (wave["ip"][0] + wave["in"][0]) / UNITS
    if not lsb > 0:
        raise MeasureError("no array current at the operating point")
    return float(lsb)


def reference(wave, pins, edges, segments, lsb):
    """(200 MHz reading, spread of its readings in LSB)."""
    _, first, last = segments[0]
    launch = [pins[k] for k in range(first, last) if not edges[k][1]
              and pins[k] >= plan.RELEASE + plan.UNMEASURED and pins[k] + plan.READ_AFTER <= pins[last]]
    if len(launch) < 3:
        raise MeasureError(f"{len(launch)} launching edges for the 200 MHz reading, not 3 or more")
    values = sample(wave["time"], wave["ip"], np.array(launch) + plan.READ_AFTER)
    spread = float(values.max() - values.min()) / lsb
    if spread > LIMIT_LSB:
        raise MeasureError(f"the 200 MHz readings spread over {spread:.3f} LSB, more than {LIMIT_LSB} LSB")
    return float(values.mean()), spread


def readings(t, ip, start, stop, ref, lsb):
    """(times, drift in LSB) of every reading from READ_AFTER after the edge at `start` to GUARD before
    the edge at `stop`; empty when none fits."""
    first, stop = start + plan.READ_AFTER, stop - GUARD
    if stop < first:
        return np.empty(0), np.empty(0)
    inside = (t > first) & (t < stop)
    times = np.concatenate(([first], t[inside], [stop]))
    return times, (sample(t, ip, times) - ref) / lsb


def worst(drift):
    """The drift of largest magnitude, signed."""
    return float(drift[np.abs(drift).argmax()])


def setup(wave, case):
    edges, segments = plan.edges(case), plan.segments(case)
    pins = pin_edges(wave["time"], wave["clkpin"], edges)
    lsb = unit_current(wave)
    ref, spread = reference(wave, pins, edges, segments, lsb)
    return edges, segments, pins, lsb, ref, spread


def slow(wave):
    """Worst drift at each period and the longest period through which every reading holds."""
    _, segments, pins, lsb, ref, spread = setup(wave, "slow")
    t, ip = wave["time"], wave["ip"]
    periods, drifts = [], []
    for name, first, last in segments[1:]:
        phase = [readings(t, ip, pins[k], pins[k + 1], ref, lsb)[1] for k in range(first, last)]
        drift = np.concatenate(phase)
        if drift.size == 0:
            raise MeasureError(f"no reading at the {name} ns period")
        periods.append(float(name) * 1e-9)
        drifts.append(worst(drift))
    longest, first_fail = longest_period(periods, drifts)
    out = {"lsb_ua": lsb * 1e6, "ref_ua": ref * 1e6, "ref_spread_lsb": spread}
    for period, drift in zip(periods, drifts):
        out[f"drift_{period * 1e9:g}ns_lsb"] = drift
    out["longest_period_ns"] = longest * 1e9
    out["min_clock_mhz"] = 1e-6 / longest
    if first_fail is not None:
        out["first_failing_period_ns"] = first_fail * 1e9
    return out


def longest_period(periods, drifts):
    """(longest period up to which every period's readings hold, the first that fails or None);
    the periods in the plan's order, each longer than the one before; 200 MHz is the reference."""
    if list(periods) != sorted(periods) or len(set(periods)) != len(periods) or periods[0] <= plan.PERIOD:
        raise MeasureError("the periods do not rise from above 5 ns")
    longest = plan.PERIOD
    for period, drift in zip(periods, drifts):
        if abs(drift) > LIMIT_LSB:
            return longest, period
        longest = period
    return longest, None


def peak(t, ip, start, stop, ref, lsb):
    """The drift of largest magnitude (LSB, signed) at any simulator point from `start` to `stop`."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return worst((sample(t, ip, times) - ref) / lsb)


def stop(wave, case):
    """The longest stop through which every reading holds, and the readings after the restart."""
    edges, segments, pins, lsb, ref, spread = setup(wave, case)
    t, ip = wave["time"], wave["ip"]
    (_, first, last), (_, restart_first, restart_last) = segments[1], segments[2]
    times, drift = readings(t, ip, pins[first], pins[last], ref, lsb)
    if times.size < 2:
        raise MeasureError(f"no reading in the stop of {(pins[last] - pins[first]) * 1e9:.2f} ns")
    held, bounded = longest_stop(times - pins[first], drift)
    launch = [pins[k] for k in range(restart_first, restart_last + 1) if not edges[k][1]]
    if not launch:
        raise MeasureError("no launching edge after the restart")
    at = np.array(launch) + plan.READ_AFTER
    after = (sample(t, ip, at) - ref) / lsb
    ref_peak = peak(t, ip, plan.RELEASE + plan.UNMEASURED, pins[segments[0][2]], ref, lsb)
    out = {"lsb_ua": lsb * 1e6, "ref_ua": ref * 1e6, "ref_spread_lsb": spread,
           "stop_ns": held * 1e9, "stop_bounded": int(bounded), "stop_worst_lsb": worst(drift),
           "stop_end_lsb": float(drift[-1]), "restart_first_lsb": float(after[0]),
           "restart_worst_lsb": worst(after), "restart_drift_lsb": float(after[-1]),
           "restart_readings": len(after), "restart_peak_lsb": peak(t, ip, pins[restart_first], at[0], ref, lsb),
           "ref_peak_lsb": ref_peak}
    recovered = recovery(at - pins[restart_first], after)
    out["restart_recovered"] = int(recovered is not None)
    if recovered is not None:
        out["restart_recovered_ns"] = recovered * 1e9
    return out


def recovery(since, drift):
    """Time since the restart of the first reading from which every later one holds; None when
    the last one fails."""
    bad = np.nonzero(np.abs(drift) > LIMIT_LSB)[0]
    if bad.size == 0:
        return float(since[0])
    if bad[-1] == drift.size - 1:
        return None
    return float(since[bad[-1] + 1])


def longest_stop(since, drift):
    """(time since the stop's edge up to which every reading holds, True when a reading fails).

    The first reading beyond LIMIT_LSB ends it, at the crossing interpolated from the reading before;
    when none fails, the record's stop is a lower bound (False). A first reading that fails gives 0."""
    bad = np.nonzero(np.abs(drift) > LIMIT_LSB)[0]
    if bad.size == 0:
        return float(since[-1]), False
    k = int(bad[0])
    if k == 0:
        return 0.0, True
    target = np.copysign(LIMIT_LSB, drift[k])
    share = (target - drift[k - 1]) / (drift[k] - drift[k - 1])
    return float(since[k - 1] + share * (since[k] - since[k - 1])), True


def figures(case, folder):
    wave = read(Path(folder) / f"min_clock_{case}.dat", COLUMNS)
    return slow(wave) if case == "slow" else stop(wave, case)


# ---- THE DOC'S FIGURES (make min-clock)

BEGIN = "<!-- MIN_CLOCK: written by measure/min_clock.py (make min-clock) -->"
END = "<!-- /MIN_CLOCK -->"


def run_name(case, corner):
    """The run folder and log name of one run of the plan: RUNS/<name>/ and RUNS/<name>.log."""
    return f"min_clock_{case}_{corner}"


def read_log(path):
    """(start, end, exit code) from the Makefile's lines in RUNS/<run>.log (the crossings' format)."""
    try:
        return crossing_runs.read_log(path)
    except crossing_runs.CrossingsError as error:
        raise MeasureError(str(error)) from None


def find_wave(runs, case, corner):
    """The one min_clock_<case>.dat under RUNS/<run>/."""
    folder = runs / run_name(case, corner)
    found = sorted(folder.rglob(f"min_clock_{case}.dat"))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} files min_clock_{case}.dat under {folder}, not one")
    return found[0]


def seconds(start, end):
    fmt = "%Y-%m-%dT%H:%M:%SZ"
    return (datetime.strptime(end, fmt) - datetime.strptime(start, fmt)).total_seconds()


def held_text(fig):
    return f"{fig['stop_ns']:.0f} ns" if fig["stop_bounded"] else f"at least {fig['stop_ns']:.0f} ns (no reading failed)"


def block(results, logs):
    """The DOC's figures as markdown lines; results and logs keyed by (case, corner) as in plan.RUNS."""
    stops = [key for key in plan.RUNS if key[0] != "slow"]
    slows = [key for key in plan.RUNS if key[0] == "slow"]
    shortest = min(stops, key=lambda key: results[key]["stop_ns"])
    lines = [BEGIN, "", "| figure | corner | value | from |", "|---|---|---|---|"]
    for key in slows:
        fig = results[key]
        longest = fig["longest_period_ns"]
        fail = fig.get("first_failing_period_ns")
        bracket = f", the next period of the plan ({fail:g} ns) fails" if fail else ", the longest period of the plan"
        lines.append(f"| longest clock period, every reading within {LIMIT_LSB} LSB | {key[1]} | {longest:g} ns "
                     f"({1e3 / longest:.3g} MHz){bracket} | {run_name(*key)} |")
    for key in stops:
        lines.append(f"| longest stop, clock held {key[0]}, every reading within {LIMIT_LSB} LSB | {key[1]} | "
                     f"{held_text(results[key])} | {run_name(*key)} |")
    fig = results[shortest]
    lines.append(f"| longest stop, either level, every corner run | {shortest[1]} | {fig['stop_ns']:.0f} ns "
                 f"(held {shortest[0]}{'' if fig['stop_bounded'] else ', a lower bound'}) | "
                 f"{', '.join(run_name(*key) for key in stops)} |")
    lines += ["", "| run | 200 MHz reading | spread | LSB (unit) | worst drift | first reading after the restart | "
              "worst restart reading | restart peak (200 MHz peak) | after the restart | wall time | exit |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for key in plan.RUNS:
        fig = results[key]
        start, end, code = logs[key]
        if key[0] == "slow":
            worst_drift = max((v for k, v in fig.items() if k.startswith("drift_")), key=abs)
            first = worst_restart = restart_peak = restart = "-"
        else:
            worst_drift = fig["stop_worst_lsb"]
            first = f"{fig['restart_first_lsb']:+.4f} LSB"
            worst_restart = f"{fig['restart_worst_lsb']:+.4f} LSB"
            restart_peak = f"{fig['restart_peak_lsb']:+.3g} LSB ({fig['ref_peak_lsb']:+.3g} LSB)"
            restart = f"{fig['restart_drift_lsb']:+.4f} LSB at the last of {fig['restart_readings']} readings; "
            restart += (f"within {LIMIT_LSB} LSB from {fig['restart_recovered_ns']:.4g} ns after the restart"
                        if fig["restart_recovered"] else f"not within {LIMIT_LSB} LSB by then")
        lines.append(f"| {run_name(*key)} | {fig['ref_ua']:.2f} uA | {fig['ref_spread_lsb']:.4f} LSB | "
                     f"{fig['lsb_ua']:.3f} uA | {worst_drift:+.3g} LSB | {first} | {worst_restart} | {restart_peak} | "
                     f"{restart} | {seconds(start, end):.0f} s ({start} to {end}) | {code} |")
    for key in slows:
        lines += ["", f"| period | worst drift ({run_name(*key)}) |", "|---|---|"]
        for name, value in results[key].items():
            if name.startswith("drift_"):
                lines.append(f"| {name[6:-6]} ns | {value:+.2g} LSB |")
    lines += ["", END]
    return lines


def plot(waves, results, png):
    """Left: |drift| through each stop; right: the worst |drift| at each period of the slow clock."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    floor = 1e-6
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    for key in plan.RUNS:
        case, corner = key
        if case == "slow":
            periods = [float(k[6:-6]) for k in results[key] if k.startswith("drift_")]
            drifts = [abs(v) for k, v in results[key].items() if k.startswith("drift_")]
            right.plot(periods, np.maximum(drifts, floor), "o-", label=f"slowed clock, 50% high, {corner}")
            continue
        wave = waves[key]
        _, segments, pins, lsb, ref, _ = setup(wave, case)
        _, first, last = segments[1]
        times, drift = readings(wave["time"], wave["ip"], pins[first], pins[last], ref, lsb)
        left.plot((times - pins[first]) * 1e9, np.maximum(np.abs(drift), floor), label=f"stopped {case}, {corner}")
    left.set_xlabel("time since the clock stopped (ns)")
    left.set_ylabel("|reading - 200 MHz reading| (LSB)")
    right.set_xlabel("clock period (ns)")
    right.set_ylabel("worst |reading - 200 MHz reading| (LSB)")
    for ax in (left, right):
        ax.axhline(LIMIT_LSB, color="k", linestyle="--", linewidth=0.8, label=f"{LIMIT_LSB} LSB")
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.legend(fontsize=6)
        ax.grid(True, which="major", linewidth=0.3)
    fig.suptitle("test index 0, schematic latches, extracted array", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def write_doc(runs, doc, png=None):
    runs, doc = Path(runs), Path(doc)
    text = doc.read_text() if doc.is_file() else ""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasureError(f"{doc}: no single block between '{BEGIN}' and '{END}'")
    results, logs, waves = {}, {}, {}
    for key in plan.RUNS:
        case, corner = key
        log = runs / f"{run_name(case, corner)}.log"
        logs[key] = read_log(log)
        if logs[key][2] != 0:
            raise MeasureError(f"{run_name(case, corner)} exited {logs[key][2]} (its log: {log})")
        waves[key] = read(find_wave(runs, case, corner), COLUMNS)
        results[key] = slow(waves[key]) if case == "slow" else stop(waves[key], case)
    head, tail = text.split(BEGIN)[0], text.split(END)[1]
    doc.write_text(head + "\n".join(block(results, logs)) + tail)
    if png:
        plot(waves, results, png)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("case", choices=[*plan.CASES, "doc"])
    parser.add_argument("paths", nargs="*", help="doc: RUNS DOC")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    try:
        if args.case == "doc":
            if len(args.paths) != 2:
                print("min_clock doc: needs RUNS and DOC", file=sys.stderr)
                return 2
            write_doc(*args.paths, png=args.png)
            print(f"wrote {args.paths[1]}" + (f" and {args.png}" if args.png else ""))
            return 0
        if not args.dir:
            print("min_clock: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
            return 2
        result = figures(args.case, args.dir)
    except MeasureError as error:
        print(f"min_clock {args.case}: can't measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
