#!/usr/bin/env python3
"""The decoder (rtl/dac_decoder.sv) through the kit's stock OpenROAD flow, as a command bench.

Copies flow/orfs/config.mk, flow/orfs/constraint.sdc and the RTL into a run folder
($SIGNOFF_DIR/orfs under signoff, else build/flow), runs `make finish` of the stock flow at
$FLOW_HOME (platform ihp-sg13g2: synthesis, floorplan, placement, clock tree, routing, final
report with OpenRCX) in that folder, then times the final ODB in OpenSTA with its SPEF and the
same SDC (200 MHz, 5% derate), once with the slow Liberty (1.08 V, 125 C) alone and once with the
fast one (1.32 V, -40 C) alone. `make lvs` is left out: it fails with the flow as installed.

Prints, as figures:
  setup_slack_ns    worst setup slack over the slow and fast corners, derated
  hold_slack_ns     worst hold slack over the slow and fast corners, derated
  route_violations  the detailed router's last violation count (logs/.../5_2_route.log)
and beside them each input group's worst setup and hold slack and what they give at the
decoder's ports against clk rising (the system changes the inputs at clk falling, so that
setup = T/2 - in_delay_max - setup slack and hold = T/2 + in_delay_min - hold slack), and the
outputs' worst slacks against the latches' clk falling.
Exits 1, with a message, when the flow fails or a report or a figure is missing or unparsed,
or when the constraints do not time the inputs and outputs from clk falling.

    python3 flow/orfs_decoder.py [--out DIR] [--report-only]

NUM_CORES comes from the environment, else nproc up to 4 (a block this small gains nothing past
that). TMPDIR is set to /tmp, as ABC hangs on a long one.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "dac_decoder"
PLATFORM = "ihp-sg13g2"
SOURCES = {"config.mk": ROOT / "flow/orfs/config.mk", "constraint.sdc": ROOT / "flow/orfs/constraint.sdc",
           "dac_decoder.sv": ROOT / "rtl/dac_decoder.sv"}
# the platform's SLOW_LIB_FILES and FAST_LIB_FILES (CORNERS = slow fast in config.mk)
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
VIOLATION_LINE = re.compile(r"Number of violations = (\d+)\.?$")
# the inputs that the datasheet times, each a group of ports, and the outputs to the latches
GROUPS = {"d": "d*", "test_en": "test_en", "test_idx": "test_idx*"}
GROUP_LINE = re.compile(rf"^pyrite-sta (from|to) (\w+) (setup|hold) (?:({NUMBER})|(none))$")
# the constraints' Tcl variables that the pin timing needs (flow/orfs/constraint.sdc)
SDC_VARIABLES = ("clk_period", "in_delay_max", "in_delay_min", "latch_setup", "latch_hold")

STA_TCL = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "pyrite-sta setup"
report_worst_slack -max -digits 4
puts "pyrite-sta hold"
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
proc pyrite_worst {{way name pins}} {{
    foreach {{check min_max}} {{setup max hold min}} {{
        set ends [find_timing_paths -$way $pins -path_delay $min_max -group_path_count 1000 -sort_by_slack]
        if {{[llength $ends] == 0}} {{
            puts "pyrite-sta $way $name $check none"
        }} else {{
            puts "pyrite-sta $way $name $check [format %.4f [get_property [lindex $ends 0] slack]]"
        }}
    }}
}}
{groups}
pyrite_worst to outputs [all_outputs]
report_checks -from [all_inputs -no_clocks] -path_delay max -format full_clock_expanded -digits 3
report_checks -from [all_inputs -no_clocks] -path_delay min -format full_clock_expanded -digits 3
"""


class FlowError(Exception):
    pass


def parse_sta(text, where="STA report"):
    """Worst setup and hold slack (ns) from one corner's OpenSTA log: the line after each marker
    that report_worst_slack prints, as 'worst slack max NUMBER' (setup) or 'worst slack min NUMBER'
    (hold)."""
    lines = [line.strip() for line in text.splitlines()]
    slack = {}
    for check, min_max in (("setup", "max"), ("hold", "min")):
        marker = f"pyrite-sta {check}"
        if lines.count(marker) != 1:
            raise FlowError(f"{where}: '{marker}' appears {lines.count(marker)} times, not once")
        after = [line for line in lines[lines.index(marker) + 1:] if line]
        if not after or not after[0].startswith("worst slack"):
            raise FlowError(f"{where}: no 'worst slack' line after '{marker}'")
        match = SLACK_LINE.match(after[0])
        if not match or match.group(1) != min_max:
            raise FlowError(f"{where}: unparsed {check} slack: '{after[0]}'")
        slack[check] = float(match.group(2))
    return slack["setup"], slack["hold"]


def parse_groups(text, where="STA report"):
    """{(way, name, check): slack (ns)} from one corner's OpenSTA log: the lines 'pyrite-sta from
    GROUP setup|hold NUMBER' of each input group and 'pyrite-sta to outputs setup|hold NUMBER'.
    Each must appear once, with a number: 'none' (no timed path), a missing, repeated or
    garbled line raises FlowError."""
    wanted = [("from", group, check) for group in GROUPS for check in ("setup", "hold")]
    wanted += [("to", "outputs", check) for check in ("setup", "hold")]
    found = {}
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith(("pyrite-sta from", "pyrite-sta to")):
            continue
        match = GROUP_LINE.match(line)
        if not match:
            raise FlowError(f"{where}: unparsed group slack: '{line}'")
        way, name, check, number, none = match.groups()
        key = (way, name, check)
        if key not in wanted:
            raise FlowError(f"{where}: unknown group in '{line}'")
        if key in found:
            raise FlowError(f"{where}: '{way} {name} {check}' appears more than once")
        if none:
            raise FlowError(f"{where}: no timed path {way} {name} ({check})")
        found[key] = float(number)
    missing = [" ".join(key) for key in wanted if key not in found]
    if missing:
        raise FlowError(f"{where}: no slack line for {', '.join(missing)}")
    return found


def read_constraints(text, where="constraint.sdc"):
    """The variables of SDC_VARIABLES (ns) from the constraints' 'set NAME NUMBER' lines, each
    once. The formulas of pin_timing hold only for inputs timed from clk falling: every
    set_input_delay and set_output_delay must carry -clock clk -clock_fall, the input delays'
    -max and -min must be $in_delay_max and $in_delay_min; otherwise FlowError."""
    values, delays = {}, []
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "set" and len(words) > 1 and words[1] in SDC_VARIABLES:
            if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
                raise FlowError(f"{where}: unparsed '{line.strip()}'")
            if words[1] in values:
                raise FlowError(f"{where}: {words[1]} is set more than once")
            values[words[1]] = float(words[2])
        elif words[0] in ("set_input_delay", "set_output_delay"):
            delays.append(words)
    missing = [name for name in SDC_VARIABLES if name not in values]
    if missing:
        raise FlowError(f"{where}: no 'set NAME NUMBER' for {', '.join(missing)}")
    for kind in ("set_input_delay", "set_output_delay"):
        lines = [words for words in delays if words[0] == kind]
        for words in lines:
            clock = words[words.index("-clock") + 1:][:1] if "-clock" in words else []
            if "-clock_fall" not in words or clock != ["clk"]:
                raise FlowError(f"{where}: '{' '.join(words)}' is not timed from clk falling")
        for side in ("-max", "-min"):
            if not any(side in words for words in lines):
                raise FlowError(f"{where}: no {kind} {side}")
    for words in (words for words in delays if words[0] == "set_input_delay"):
        sides = [side for side in ("max", "min") if f"-{side}" in words]
        if len(sides) != 1:
            raise FlowError(f"{where}: '{' '.join(words)}' needs one of -max and -min")
        value = words[words.index(f"-{sides[0]}") + 1:][:1]
        if value != [f"$in_delay_{sides[0]}"]:
            raise FlowError(f"{where}: '{' '.join(words)}' is not $in_delay_{sides[0]}")
    return values


def pin_timing(constraints, slacks):
    """{group: (setup, hold)} (ns) of each input group at the decoder's ports against clk rising,
    from the constraints (read_constraints) and the group's worst slacks (parse_groups): the
    inputs leave at in_delay_max (at the latest) and in_delay_min (at the earliest) after clk
    falling, half a period before the capturing clk rising, so that
        setup = T/2 - in_delay_max - setup slack
        hold  = T/2 + in_delay_min - hold slack
    (the time d must be stable before clk rising, and after it; either may be negative)."""
    half = constraints["clk_period"] / 2
    return {group: (half - constraints["in_delay_max"] - slacks[("from", group, "setup")],
                    half + constraints["in_delay_min"] - slacks[("from", group, "hold")])
            for group in GROUPS}


def worst_groups(per_corner):
    """The least slack of each (way, name, check) over the corners, each from any corner."""
    if set(per_corner) != set(LIBS):
        raise FlowError(f"corners timed: {sorted(per_corner)}, not {sorted(LIBS)}")
    keys = set.union(*(set(found) for found in per_corner.values()))
    for corner, found in per_corner.items():
        if set(found) != keys:
            raise FlowError(f"the {corner} corner lacks {sorted(keys - set(found))}")
    return {key: min(found[key] for found in per_corner.values()) for key in keys}


def parse_route(text, where="route log"):
    """The detailed router's last violation count from its log; the log must say that detailed
    routing completed, and every count line must parse."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATION_LINE.search(line.strip())
            if not match:
                raise FlowError(f"{where}: unparsed violation count: '{line.strip()}'")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"{where}: no violation count")
    if "Complete detail routing" not in text:
        raise FlowError(f"{where}: detailed routing did not complete")
    return counts[-1]


def read(path):
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path.read_text(errors="replace")


def figures(out):
    """Reads the run's constraints, runs OpenSTA on the flow's final ODB at each corner and reads
    the router's log: (setup, hold, violations, {corner: (setup, hold)}, {corner: group slacks},
    constraints)."""
    work = out / "work"
    results = work / "results" / PLATFORM / DESIGN / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"missing: {path}")
    sdc = out / "design" / "constraint.sdc"
    constraints = read_constraints(read(sdc), str(sdc))
    libdir = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    groups = "\n".join(f"pyrite_worst from {name} [get_ports {{{ports}}}]" for name, ports in GROUPS.items())
    per_corner, per_group = {}, {}
    for corner, lib in LIBS.items():
        tcl = out / f"sta_{corner}.tcl"
        log = out / f"sta_{corner}.log"
        tcl.write_text(STA_TCL.format(lib=libdir / lib, odb=odb, sdc=sdc, spef=spef, groups=groups))
        with open(log, "w") as handle:
            code = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=out,
                                  stdout=handle, stderr=subprocess.STDOUT).returncode
        if code:
            raise FlowError(f"OpenSTA at the {corner} corner exited {code}: {log}")
        text = read(log)
        per_corner[corner] = parse_sta(text, str(log))
        per_group[corner] = parse_groups(text, str(log))
    violations = parse_route(read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"))
    setup, hold = worst(per_corner)
    return setup, hold, violations, per_corner, per_group, constraints


def worst(per_corner):
    """The least setup and the least hold slack over the corners, each from any corner."""
    if set(per_corner) != set(LIBS):
        raise FlowError(f"corners timed: {sorted(per_corner)}, not {sorted(LIBS)}")
    return min(s for s, _ in per_corner.values()), min(h for _, h in per_corner.values())


def run_flow(out, cores):
    """The stock flow from a fresh copy of the sources; its output goes to out/flow.log."""
    design = out / "design"
    shutil.rmtree(out / "work", ignore_errors=True)
    shutil.rmtree(design, ignore_errors=True)
    design.mkdir(parents=True)
    for name, source in SOURCES.items():
        shutil.copy(source, design / name)
    flow_home = os.environ["FLOW_HOME"]
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    # from the run folder, so that what the tools write beside them stays out of $FLOW_HOME;
    # no `make lvs`: it fails with the flow as installed
    cmd = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={design}/config.mk",
           f"WORK_HOME={out}/work", f"NUM_CORES={cores}", "finish"]
    with open(out / "flow.log", "w") as handle:
        code = subprocess.run(cmd, cwd=out, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if code:
        tail = (out / "flow.log").read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"the flow exited {code} ({out / 'flow.log'}):\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    parser.add_argument("--out", type=Path, default=default, help="run folder (default: %(default)s)")
    parser.add_argument("--report-only", action="store_true", help="read an earlier run in --out; run no flow")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set: the stock OpenROAD flow is needed")
        cores = int(os.environ.get("NUM_CORES") or min(os.cpu_count() or 1, 4))
        if not args.report_only:
            out.mkdir(parents=True, exist_ok=True)
            start = time.monotonic()
            run_flow(out, cores)
            print(f"flow: stock OpenROAD flow ran in {time.monotonic() - start:.0f} s with NUM_CORES {cores}")
        setup, hold, violations, per_corner, per_group, constraints = figures(out)
        pins = pin_timing(constraints, worst_groups(per_group))
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        return 1
    for corner, (s, h) in per_corner.items():
        print(f"flow: {corner} corner ({LIBS[corner]}), 5% derate: setup slack {s:.4f} ns, hold slack {h:.4f} ns")
    for corner, found in per_group.items():
        slacks = "; ".join(f"{way} {name} {found[(way, name, 'setup')]:.4f} / {found[(way, name, 'hold')]:.4f}"
                           for way, name in [("from", group) for group in GROUPS] + [("to", "outputs")])
        print(f"flow: {corner} corner, setup / hold slack (ns): {slacks}")
    print(f"flow: constraints: inputs {constraints['in_delay_min']:g} to {constraints['in_delay_max']:g} ns after clk"
          f" falling, outputs against clk falling with the latch's setup {constraints['latch_setup']:g} ns and hold"
          f" {constraints['latch_hold']:g} ns, period {constraints['clk_period']:g} ns")
    print("flow: at the decoder's ports against clk rising, worst of both corners: "
          + "; ".join(f"{group} setup {su:.3f} ns, hold {ho:.3f} ns" for group, (su, ho) in pins.items()))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
