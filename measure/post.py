#!/usr/bin/env python3
"""Figures of the converter's transient benches, from the waveforms their decks write.

    python3 -m measure.post convert|convert10|ramp|step|alternating|glitch [--dir FOLDER]

Reads FOLDER/<bench>.dat (ngspice wrdata, one time column, named vectors; FOLDER defaults to
$SIGNOFF_DIR, the run's folder), the bench's code sequence from benches/stimulus.py, and prints
figures as `name = number`. Output currents are the bench's ammeters in series with the 25 ohm
loads (ip, in: into the load, amperes); the launching edges are the falling 50% crossings of
the clk macro pin (clkpin). The ramp also runs the model's sigma and Rout decks at the run's
corner and seed (the model lines of FOLDER/run.sp, its netlist; measure/agreement.py). It exits non-zero,
printing why, when a figure can't be measured.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import stimulus as stim  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.dynamic import glitch_area, output_delay, settle_time  # noqa: E402
from measure.edges import launching_edges  # noqa: E402
from measure.static import dnl_inl, drift, endpoint_error, levels, step_dnl  # noqa: E402
from measure.wave import mean_over, read, sample, window  # noqa: E402
from measure import agreement  # noqa: E402
from model import bench  # noqa: E402
from model.converter import Converter  # noqa: E402
from prodtest import procedure  # noqa: E402

UNITS = 256             # array units, the spare included
LEVEL_WINDOW = 1e-9     # a held code's level: mean over the last ns before the next launching edge
DROOP_WINDOW = 10e-9    # supply droop: lowest pin voltage within this time after a launching edge
HELD_AFTER = 4          # held-code feedthrough: cycles from this many launching edges after a change
PAIRS = (("dvddpin", "droop_mv"), ("avddpin", "avdd_droop_mv"), ("drvpin", "drv_droop_mv"))
GROUNDS = ("avssg", "dvssg", "drvssg")   # ground pins against the board ground
SETTLE_AT = 3e-9        # the settling limit: each alternating code is read this long after its launch


def launches(t, clkpin, codes):
    """Launching edge of each code of the sequence (code j launches at pin falling edge j + 1)."""
    edges = launching_edges(t, clkpin, stim.PERIOD)
    if edges.size < len(codes) + 1:
        raise MeasureError(f"{edges.size} launching edges for {len(codes)} codes")
    launch = edges[1:len(codes) + 1]
    first = launch[stim.LEAD_IN]
    if first < stim.RELEASE + stim.UNMEASURED:
        raise MeasureError(f"the first measured code launches {first * 1e9:.2f} ns after t = 0, within "
                           f"{stim.UNMEASURED * 1e9:.0f} ns of the release of rst_n")
    return launch


def readings(wave, codes):
    """Differential output current (ip - in) read 4.9 ns after each measured code's launch."""
    t = wave["time"]
    launch = launches(t, wave["clkpin"], codes)
    at = launch[stim.LEAD_IN:] + stim.READ_AFTER
    diff = wave["ip"] - wave["in"]
    return np.array(codes[stim.LEAD_IN:]), sample(t, diff, at), sample(t, wave["ip"], at), launch


def convert(wave, codes):
    code, diff, ip, launch = readings(wave, codes)
    error, lsb = endpoint_error(code, diff)
    full = ip[code == 255].mean()
    return {"error_lsb": error, "fullscale_ma": full * 1e3, "drift_lsb": drift(code, diff, lsb),
            "lsb_ua": lsb / 2 * 1e6, "launch_edge_ns": launch[stim.LEAD_IN] * 1e9}


FULL10 = 1023
LSB10 = 6e-3 / FULL10    # A per side: the 10-bit's ideal LSB, 6 mA full scale over 1023 codes


def convert10(wave, codes):
    """The 10-bit's convert bench: error from the endpoint line through the readings of 0 and 1023 (in
    that line's LSB) as convert's; each code's level against that line and against the ideal (code x
    6 mA / 1023 per side from code 0's level, in that LSB10), and the DNL of every step between two
    adjacent codes read, in both LSBs."""
    code, diff, ip, launch = readings(wave, codes)
    error, lsb = endpoint_error(code, diff, FULL10)
    ideal = 2 * LSB10                       # the differential output moves two LSB10 a code
    figures = {"error_lsb": error, "fullscale_ma": ip[code == FULL10].mean() * 1e3,
               "drift_lsb": drift(code, diff, lsb), "lsb_ua": lsb / 2 * 1e6,
               "launch_edge_ns": launch[stim.LEAD_IN] * 1e9}
    inl, off = levels(code, diff, lsb, FULL10), levels(code, diff, ideal, FULL10)
    dnl, dnl_ideal = step_dnl(code, diff, lsb, FULL10), step_dnl(code, diff, ideal, FULL10)
    figures["dnl_lsb"] = max(abs(v) for v in dnl.values())
    figures["inl_ideal_lsb"] = max(abs(v) for v in off.values())
    figures["dnl_ideal_lsb"] = max(abs(v) for v in dnl_ideal.values())
    for c in sorted(inl):
        figures[f"inl_{c}_lsb"] = inl[c]
        figures[f"ideal_{c}_lsb"] = off[c]
    for k in sorted(dnl):
        figures[f"dnl_{k}_lsb"] = dnl[k]
        figures[f"dnl_ideal_{k}_lsb"] = dnl_ideal[k]
    return figures


def ramp(wave, codes, blocks):
    """The ramp's DNL and INL; from the test-mode readings before it, the model's INL against the
    ramp's (inl_diff_lsb), the production test's INL and DNL of outp beside the ramp's own, and
    the spread of the segments against the unit sigma of the block deck. blocks: rout_mohm and
    sigma_pct of this run's corner and seed (ramp_blocks)."""
    code, diff, ip, launch = readings(wave, codes)
    i_n = ip - diff
    n = stim.RAMP_CODES_AT
    if code.size != n + 256:
        raise MeasureError(f"{code.size} readings, not {n} before the ramp and 256 ramp codes")
    ramp_code, ramp_diff, ramp_ip = code[n:], diff[n:], ip[n:]
    dnl, inl = dnl_inl(ramp_code, ramp_diff)
    dnl_p, inl_p = dnl_inl(ramp_code, ramp_ip)
    # the test-mode block in agreement's order: code 0, indices 0..18, code 255
    at = [stim.RAMP_ZERO_AT] + [stim.RAMP_GROUPS_AT + g for g in range(agreement.GROUPS)] + [stim.RAMP_FULL_AT]
    block_p, block_n = ip[at], i_n[at]
    conv = Converter.from_files()
    model = agreement.model_inl(conv, block_p, block_n, blocks["rout_mohm"])
    try:
        test = procedure.evaluate(procedure.Readings(
            groups={g: block_p[1 + g] for g in range(agreement.GROUPS)}, zero=block_p[0], full=block_p[-1],
            rload=agreement.R_LOAD, rout=blocks["rout_mohm"] * 1e6))
    except procedure.ProdTestError as error:
        raise MeasureError(f"production test on the run's readings: {error}") from None
    return {"dnl_lsb": float(np.abs(dnl).max()), "inl_lsb": float(np.abs(inl).max()),
            "dnl_worst_code": int(np.abs(dnl).argmax()), "fullscale_ma": ramp_ip[ramp_code == 255].mean() * 1e3,
            "launch_edge_ns": launch[stim.LEAD_IN] * 1e9,
            "inl_diff_lsb": agreement.inl_difference(model, inl[np.argsort(ramp_code)]),
            "inl_model_lsb": float(np.abs(model).max()),
            "prodtest_inl_lsb": float(np.abs(test.inl).max()), "prodtest_dnl_lsb": float(np.abs(test.dnl).max()),
            "inl_outp_lsb": float(np.abs(inl_p).max()), "dnl_outp_lsb": float(np.abs(dnl_p).max()),
            "segment_spread_pct": agreement.segment_spread_pct(conv, block_p),
            "segment_sigma_pct": blocks["sigma_pct"] / math.sqrt(16),
            "rout_mohm": blocks["rout_mohm"], "sigma_pct": blocks["sigma_pct"]}


def run_header(folder):
    """The run's own models, corner, temperature, seed and parameters for the block decks: the
    lines of its deck (run.sp) between the title and the netlist's include, written to
    blocks_header.spice. A deck in another form fails."""
    try:
        lines = (Path(folder) / "run.sp").read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read the run's deck: {error}") from None
    ends = [k for k, line in enumerate(lines) if re.match(r"^\.include\s+\S*cells\.spice\s*$", line, re.I)]
    head = lines[1:ends[0]] if ends else []
    if not ends or not any(line.lower().startswith(".lib") for line in head) \
            or not any(line.lower().startswith(".temp") for line in head):
        raise MeasureError("run.sp has no model lines and .temp before its netlist's include")
    path = Path(folder) / "blocks_header.spice"
    path.write_text("\n".join(head) + "\n")
    return path


def ramp_blocks(folder, header, netlist):
    """rout_mohm and sigma_pct of the model's block decks (model/bench.py) at this run's corner and
    seed: its header and netlist, with the unit's schematic where the netlist has no dac_unit."""
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+dac_unit\b", text, re.M | re.I):
        text += "\n" + (ROOT / "spice" / "dac_unit.sp").read_text()
    cells = Path(folder) / "blocks.spice"
    cells.write_text(text)
    try:
        bench.units_include(folder)
        bench.run_ngspice(bench.write_deck("sigma", folder, Path(header).resolve(), cells.resolve()))
        sigma, _ = bench.unit_sigma(bench.read_raw(Path(folder) / "sigma.raw"))
        log = bench.run_ngspice(bench.write_deck("rout", folder, Path(header).resolve(), cells.resolve()))
        gout_ns = bench.figure(log, "gout_ns")
    except bench.BenchError as error:
        raise MeasureError(f"block decks: {error}") from None
    if not gout_ns > 0:
        raise MeasureError(f"block decks: output conductance {gout_ns} nS is not positive")
    return {"rout_mohm": 1e3 / gout_ns, "sigma_pct": sigma}


def held_runs(codes):
    """(index of the first code of a run, run length) for every run of equal codes after LEAD_IN."""
    runs, j = [], stim.LEAD_IN
    while j < len(codes):
        k = j
        while k < len(codes) and codes[k] == codes[j]:
            k += 1
        runs.append((j, k - j))
        j = k
    return runs


def cycle_excursion(t, diff, launch, j, lsb):
    """Largest distance of diff from its mean over the cycle [launch j, launch j + 1], in LSB."""
    start, stop = launch[j], launch[j + 1]
    level = mean_over(t, diff, start, stop)
    _, values = window(t, diff, start, stop)
    return float(np.abs(values - level).max()) / lsb


def feedthrough(t, diff, launch, codes, lsb):
    """Held-code feedthrough: {code: largest excursion of diff from its own cycle's mean, in LSB},
    over every clock cycle [launch j, launch j + 1] whose code equals the HELD_AFTER codes before
    it and the code after it: the data unchanged at the pins through the cycle (the next code's
    data arrive at launch j), the last change long past."""
    worst = {}
    for j in range(max(HELD_AFTER, stim.LEAD_IN), min(len(codes) - 1, launch.size - 1)):
        if any(codes[k] != codes[j] for k in range(j - HELD_AFTER, j + 2)):
            continue
        worst[codes[j]] = max(worst.get(codes[j], 0.0), cycle_excursion(t, diff, launch, j, lsb))
    if not worst:
        raise MeasureError(f"no cycle holds its code for {HELD_AFTER} launching edges before it and one after")
    return worst


def data_kick(t, diff, launch, codes, lsb):
    """Largest excursion (LSB) of a held output in the cycle in which the next, different code's
    data arrive at the pins (the last cycle of a hold of at least HELD_AFTER + 1 cycles)."""
    worst = None
    for j in range(max(HELD_AFTER, stim.LEAD_IN), min(len(codes) - 1, launch.size - 1)):
        if codes[j + 1] != codes[j] and all(codes[k] == codes[j] for k in range(j - HELD_AFTER, j)):
            size = cycle_excursion(t, diff, launch, j, lsb)
            worst = size if worst is None else max(worst, size)
    if worst is None:
        raise MeasureError("no held code is followed by a change")
    return worst


def dc_levels(wave, diff):
    """Codes 0 and 255 and the LSB from the operating point (the record's first point): rst_n low
    steers all 256 units to outn, so code 0 is that point, and code 255 (every unit but the spare
    on outp) is the total array current less twice one mean unit. The spare's own mismatch (sigma
    ~0.6% of a unit) moves it by ~0.006 LSB; the units' output resistance, by far less."""
    total = wave["ip"][0] + wave["in"][0]
    final_zero = diff[0]
    final_full = total * (1 - 2 / UNITS)
    lsb = (final_full - final_zero) / 255
    if not lsb > 0:
        raise MeasureError("code 255 does not lie above code 0")
    return final_zero, final_full, lsb


def step(wave, codes):
    t = wave["time"]
    diff = wave["ip"] - wave["in"]
    launch = launches(t, wave["clkpin"], codes)
    runs = held_runs(codes)
    if [codes[j] for j, _ in runs] != [255, 0]:
        raise MeasureError("the step sequence is not 0 -> 255 -> 0")
    (up_j, _), (down_j, _) = runs
    up, down = launch[up_j], launch[down_j]
    final_zero, final_full, lsb = dc_levels(wave, diff)
    up_ns = settle_time(t, diff, up, final_full, 0.5 * lsb, down) * 1e9
    down_ns = settle_time(t, diff, down, final_zero, 0.5 * lsb, t[-1]) * 1e9
    held = (mean_over(t, diff, down - LEVEL_WINDOW, down) - final_full) / lsb
    held_codes = feedthrough(t, diff, launch, codes, lsb)
    if set(held_codes) != {0, 255}:
        raise MeasureError(f"held-code feedthrough measured at codes {sorted(held_codes)}, not at 255 and 0")
    out = {"settle_ns": max(up_ns, down_ns), "settle_up_ns": up_ns, "settle_down_ns": down_ns,
           "hold_end_lsb": held, "up_edge_ns": up * 1e9, "down_edge_ns": down * 1e9,
           "feedthrough_lsb": max(held_codes.values()), "feedthrough_255_lsb": held_codes[255],
           "feedthrough_0_lsb": held_codes[0], "data_kick_lsb": data_kick(t, diff, launch, codes, lsb)}
    for pin, name in PAIRS:
        worst = 0.0
        for edge in (up, down):
            before = mean_over(t, wave[pin], edge - LEVEL_WINDOW, edge)
            inside = (t >= edge) & (t <= edge + DROOP_WINDOW)
            worst = max(worst, before - float(wave[pin][inside].min()))
        out[name] = worst * 1e3
    for pin in GROUNDS:
        bounce = 0.0
        for edge in (up, down):
            inside = (t >= edge) & (t <= edge + DROOP_WINDOW)
            bounce = max(bounce, float(np.abs(wave[pin][inside]).max()))
        out[f"{pin[:-1]}_mv"] = bounce * 1e3
    out["ground_mv"] = max(out[f"{pin[:-1]}_mv"] for pin in GROUNDS)
    return out


def alternating(wave, codes):
    """Codes 255 and 0 in turn every clock: each code's distance from its DC level (the step's levels,
    from the operating point) SETTLE_AT and READ_AFTER after its launching edge, the worst over the
    sequence in LSB; the pairs' droop and the grounds' bounce from the first launch to the end."""
    t = wave["time"]
    diff = wave["ip"] - wave["in"]
    launch = launches(t, wave["clkpin"], codes)
    measured = np.array(codes[stim.LEAD_IN:])
    if set(measured.tolist()) != {0, 255} or np.any(measured[1:] == measured[:-1]):
        raise MeasureError("the alternating sequence does not change between 0 and 255 every clock")
    final_zero, final_full, lsb = dc_levels(wave, diff)
    level = np.where(measured == 255, final_full, final_zero)
    start = launch[stim.LEAD_IN:]
    early = (sample(t, diff, start + SETTLE_AT) - level) / lsb
    late = (sample(t, diff, start + stim.READ_AFTER) - level) / lsb
    out = {"settle_lsb": float(np.abs(early).max()), "read_lsb": float(np.abs(late).max()),
           "settle_255_lsb": float(np.abs(early[measured == 255]).max()),
           "settle_0_lsb": float(np.abs(early[measured == 0]).max()),
           "codes": float(measured.size), "first_edge_ns": start[0] * 1e9}
    inside = t >= start[0]
    for pin, name in PAIRS:
        before = mean_over(t, wave[pin], start[0] - LEVEL_WINDOW, start[0])
        out[name] = (before - float(wave[pin][inside].min())) * 1e3
    for pin in GROUNDS:
        out[f"{pin[:-1]}_mv"] = float(np.abs(wave[pin][inside]).max()) * 1e3
    out["ground_mv"] = max(out[f"{pin[:-1]}_mv"] for pin in GROUNDS)
    return out


def glitch(wave, codes, slots=20):
    t = wave["time"]
    diff = wave["ip"] - wave["in"]
    launch = launches(t, wave["clkpin"], codes)
    runs = held_runs(codes)
    events = []   # (from, to, edge, window end, level before, level after)
    for (j0, n0), (j1, n1) in zip(runs, runs[1:]):
        edge = launch[j1]
        end_index = j1 + min(n1, stim.GLITCH_HOLD)
        if end_index >= len(launch):
            raise MeasureError(f"code {codes[j1]} at position {j1} is not held for {stim.GLITCH_HOLD} cycles")
        end = launch[end_index]
        before = mean_over(t, diff, edge - LEVEL_WINDOW, edge)
        after = mean_over(t, diff, end - LEVEL_WINDOW, end)
        events.append((codes[j0], codes[j1], edge, end, before, after))
    timing = [e for e in events if (e[0], e[1]) == (128, 129)]
    carries = [e for e in events if {e[0], e[1]} == {127, 128}]
    if not timing or not carries:
        raise MeasureError("the glitch sequence needs 127 <-> 128 and 128 -> 129")
    _, _, edge, end, before, after = timing[0]
    lsb = after - before
    if not lsb > 0:
        raise MeasureError("code 129 does not lie above code 128")
    delay = output_delay(t, diff, edge, before, after, end)
    areas = []
    for frm, to, edge, end, before, after in carries:
        areas.append((frm, to, glitch_area(t, diff, edge, delay, before, after, end) / lsb * 1e9))
    up = [a for f, _, a in areas if f == 127]
    down = [a for f, _, a in areas if f == 128]
    worst = max(areas, key=lambda item: abs(item[2]))
    lift = 0.0
    for k in range(1, slots + 1):
        v = wave[f"cs{k}"]
        for _, _, edge, end, _, _ in carries:
            base = mean_over(t, v, edge - LEVEL_WINDOW, edge)
            inside = (t >= edge) & (t <= end)
            lift = max(lift, float(v[inside].max()) - base)
    return {"area_lsb_ns": abs(worst[2]), "area_up_lsb_ns": max(up, key=abs), "area_down_lsb_ns": max(down, key=abs),
            "delay_ns": delay * 1e9, "lsb_ua": lsb / 2 * 1e6, "cs_lift_mv": lift * 1e3}


BENCHES = {"convert": (convert, ["clkpin", "ip", "in"]),
           "convert10": (convert10, ["clkpin", "ip", "in"]),
           "ramp": (ramp, ["clkpin", "ip", "in"]),
           "step": (step, ["clkpin", "ip", "in"] + [pin for pin, _ in PAIRS] + list(GROUNDS)),
           "alternating": (alternating, ["clkpin", "ip", "in"] + [pin for pin, _ in PAIRS] + list(GROUNDS)),
           "glitch": (glitch, ["clkpin", "ip", "in"] + [f"cs{k}" for k in range(1, 21)])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("post: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    function, columns = BENCHES[args.bench]
    codes = stim.sequences()[args.bench]
    try:
        wave = read(Path(args.dir) / f"{args.bench}.dat", columns)
        if args.bench == "ramp":
            netlist = os.environ.get("SIGNOFF_NETLIST") or str(Path(args.dir) / "cells.spice")
            if not Path(netlist).exists():
                raise MeasureError(f"the ramp's block decks need the run's netlist ({netlist} is missing)")
            figures = function(wave, codes, ramp_blocks(args.dir, run_header(args.dir), netlist))
        else:
            figures = function(wave, codes)
    except MeasureError as error:
        print(f"post {args.bench}: can't measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
