"""Sizes of dac_latch: TSPC flip-flops with reset and the crossing-point driver (spice/dac_latch.sp).

Every width comes from the project's tables: drive per um from the unit drive stage of the delay
table (build/tables/<corner>/delay.csv, sizing/delay.py), gate capacitance per um and the switch
load from the gm/ID tables (build/tables/<corner>/{nmos,pmos}.csv). The sizing corner is
ss_1p08V_0C, the slow cold corner where the crossing point and the delay budget are tightest.
All devices are at the kit's minimum length, 0.13 um (digital stages: speed, not matching).

Structure (names as in spice/dac_latch.sp):
  clock gate   XMC1..5  ck = NAND(clk, rst_n): ck follows NOT clk, held high in reset
  reset inv.   XMR1, 2  rst = NOT rst_n
  data inv.    XMI1, 2  db = NOT d (the second flip-flop samples db)
  flip-flops   XMP1..14 (samples d, q_p = NOT d) and XMN1..14 (samples db, q_n = d): the same
               conditional-precharge TSPC but for the reset devices, stage 1 (ck low transparent), stage 2 (precharged
               only when stage 1 holds 0, so it moves only on changed data), stage 3 (output)
  drivers      XMA1..8 (q_p -> gp) and XMB1..8 (q_n -> gn): a fixed inverter, then two
               pre-drivers and the output stage, all three m={wt}: the fixed inverter sees a small
               load at every weight, so the delay hardly moves with the weight. A flip-flop
               output falls one stage after the clock edge and rises two stages after it, and
               the output stage rises 1.5x slower than it falls: the gate that turns its switch
               on falls before the other one rises, so gp and gn cross low (both switches on,
               never both off).
  keepers      XMP15..17 and XMN15..17: a weak inverter from the fixed inverter's output back onto
               the flip-flop output (q_p, q_n), and a weak pull-up on stage 2's node from the
               flip-flop output (p_y, n_y), so that the latch holds with the clock stopped at
               either level; each is at most KEEP_SHARE of the stage it fights, and both sit
               before the stages that scale with the weight.

The 10-bit's loads (ten_bit()): the same latch, its three driver stages scaled per instance by the
parameters wt (copies), sp1, sp2 and sout (width scales of pre-driver 1, pre-driver 2 and the
output stage) and lp1 (pre-driver 1's length); their defaults (1, 1, 1, 1, 0.13 um) are the
8-bit's devices. A 10-bit latch drives n dac10_switch units (a quarter of dac_switch's gate each)
and its wire. Its drive is the 8-bit's weight-1 drive times C(n) / C(4), C(n) = C10_FIXED_FF +
n x C10_UNIT_FF the load that sizing/design/latch10_tran.sp's edges give (4 units are one
dac_switch: the 8-bit's weight 1 exactly), in whole copies from 1.5 up: the same edges at every
load. The fixed inverter, which all loads share, is slower into a larger first pre-driver, so a
lighter latch would cross earlier: pre-driver 1 of each lighter latch is lengthened (LP1_UM, from
the same deck's crossing against that length) until it crosses with a segment.
"""
import csv
import functools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing.gmid import Table  # noqa: E402
from sizing import size_array  # noqa: E402
from sizing.size import Device, rounded  # noqa: E402

CORNER = "ss_1p08V_0C"
L_DIG = 0.13          # um, kit minimum: every latch device
W_MIN = 0.15          # um, kit minimum width
MILLER = 1.5          # switch gate charge over Cgg x swing: the drain (cs) moves while it switches
C_WIRE_FF = 10.0      # fF per output, estimated latch-to-switch wire (also in the netlist)
T_OUT_FALL_PS = 30.0  # output stage fall: load-dependent part of its delay at ss 0 C
RISE_OVER_FALL = 1.5  # output stage: rise this many times slower than its fall (crossing low)
MILLER_OUT = 1.5      # output stage input: gate capacitance x this (its drain swings against it)
FANOUT = 4.0          # each pre-driver: the next stage's input capacitance over its own
SKEW_FIXED_PS = 8.0   # fixed inverter: its delay may move this much from weight 1 to weight 16
T_FF_PS = 20.0        # flip-flop stages 1 and 3, load-dependent part of the delay
T_EVAL_PS = 10.0      # flip-flop stage 2 (evaluate): fast, so that a rising output lags little
DIFFUSION = 1.5       # a flip-flop node's capacitance over the gate capacitance it drives
N_STACK = 2           # devices in series in the clocked stacks of the flip-flop
KEEP_SHARE = 0.1      # a keeper's on-current over that of the stage it fights (ss 0 C, |Vds| 0.6 V)
VDS_ON = 0.6          # V, the tables' largest swept |Vds|: a node halfway through its swing
SCALES = ("sp1", "sp2", "sout")  # dac_latch's width scales of pre-driver 1, pre-driver 2 and the output stage

# ---- THE 10-BIT'S LOADS (spice/dac10_slice.sp)
TEN_UNITS = (1, 2, 4, 8, 16, 32)   # units on a 10-bit latch: bits 0..4, a segment
TEN_REF_UNITS = 4                  # one dac_switch of gate: the 8-bit's weight-1 drive (scale 1)
# Load per output of a 10-bit latch. sizing/design/latch10_tran.sp at tt with every stage scaled by
# (n x 7.35 fF + 10 fF) / 39.4 fF (the switch gate at the 8-bit's MILLER, and the wire) gave edges that fell
# from 32 to 26 ps (fall) and 45 to 35 ps (rise) from 1 to 32 units; with the edges' change per drive
# (a copy of the deck at 1.2 x, not kept) they meet the 4-unit latch's at C10_FIXED_FF + n x C10_UNIT_FF. The unit term is 1.12 x
# the table's Cgg of one unit's switch (the output holds its drain), the fixed term the wire, the stage's
# own drains and the narrow devices' loss of drive per um in the light latches.
C10_FIXED_FF = 17.2
C10_UNIT_FF = 5.37
COPY_FROM = 1.5                    # drive scales from here are whole copies (m) of a scale near 1
# pre-driver 1's length by load, on the 10 nm grid: the length at which each lighter latch crosses with the
# 32-unit one in sizing/design/latch10_tran.sp's six loads at tt (about 0.5 ps per nm of length there;
# 17.8 ps between 1 and 32 units at 0.13 um)
LP1_UM = {1: 0.16, 2: 0.16, 4: 0.15, 8: 0.15, 16: 0.14, 32: 0.13}


@functools.lru_cache(maxsize=None)
def delay_rows(corner=CORNER):
    path = ROOT / "build" / "tables" / corner / "delay.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'python3 sizing/delay.py' first")
    with open(path) as handle:
        rows = [r for r in csv.DictReader(handle) if r["cell"] == "unit_stage"]
    if len(rows) < 3:
        raise ValueError(f"{path} holds no unit_stage rows")
    return sorted(((float(r["load_ff"]), float(r["tpd_fall_ps"]), float(r["tpd_rise_ps"])) for r in rows))


def ps_per_ff_um(edge, corner=CORNER):
    """Delay per fF of load for 1 um of pull-down (edge 'fall') or pull-up ('rise') width: the
    slope of the unit stage's delay against load in the delay table, fitted from 10 to 100 fF
    (the stage's own delay at no load, with its input slope, is the intercept and not counted)."""
    col = 1 if edge == "fall" else 2
    pts = [(row[0], row[col]) for row in delay_rows(corner) if 10 <= row[0] <= 100]
    if len(pts) < 2:
        raise ValueError(f"the unit stage has fewer than 2 loads between 10 and 100 fF at {corner}")
    n = len(pts)
    mx, my = sum(p[0] for p in pts) / n, sum(p[1] for p in pts) / n
    slope = sum((x - mx) * (y - my) for x, y in pts) / sum((x - mx) ** 2 for x, _ in pts)
    if slope <= 0:
        raise ValueError(f"the unit stage's {edge} delay does not grow with load at {corner}")
    return slope


def gate_cap_per_um(dev, corner=CORNER):
    """Gate capacitance per um of a digital device, on (|Vgs| = dvdd) at L = 0.13 um, from the table."""
    vdd = {"ss_1p08V_0C": 1.08, "ss_1p08V_100C": 1.08, "tt_1p20V_27C": 1.2, "ff_1p32V_0C": 1.32}[corner]
    path = ROOT / "build" / "tables" / corner / f"{dev}.csv"
    with open(path) as handle:
        rows = [r for r in csv.DictReader(handle) if float(r["l_um"]) == L_DIG and float(r["vds"]) == 0.6
                and float(r["vsb"]) == 0.0]
    best = min(rows, key=lambda r: abs(float(r["vgs"]) - vdd))
    return float(best["cgg_per_um"]) * 1e15


def switch_load_ff(corner=CORNER):
    """Gate load per unit of weight: one dac_switch device as sizing/size_array.py sizes it (width,
    length and gm/ID at its own sizing corner), its Cgg per um from the pmos table at that bias;
    MILLER covers the moving drain. The design decks simulate dac_switch itself."""
    w, l_sw, p = size_array._switch()
    return w * p["cgg_per_um"] * 1e15 * MILLER, w, l_sw


def on_current(dev, w_um, l_um, corner=CORNER):
    """Drain current (A) of a device fully on (|Vgs| = the corner's supply) at |Vds| = VDS_ON, from
    the gm/ID table's sweep at that length."""
    vdd = {"ss_1p08V_0C": 1.08, "ss_1p08V_100C": 1.08, "tt_1p20V_27C": 1.2, "ff_1p32V_0C": 1.32}[corner]
    path = ROOT / "build" / "tables" / corner / f"{dev}.csv"
    with open(path) as handle:
        rows = [r for r in csv.DictReader(handle) if float(r["l_um"]) == l_um and float(r["vds"]) == VDS_ON
                and float(r["vsb"]) == 0.0]
    if not rows:
        raise ValueError(f"no {dev} sweep at L={l_um} um, |Vds| {VDS_ON} V in {path}")
    best = min(rows, key=lambda r: abs(float(r["vgs"]) - vdd))
    return w_um * float(best["id_per_um"])


def keeper_length(dev, fought_a, corner=CORNER):
    """Shortest swept length at which a keeper of minimum width carries at most KEEP_SHARE of the
    current `fought_a` of the stage that overrides it."""
    for l_um in Table(dev, corner, vds=VDS_ON, vsb=0.0).lengths:
        if on_current(dev, W_MIN, l_um, corner) <= KEEP_SHARE * fought_a:
            return l_um
    raise ValueError(f"no {dev} keeper of {W_MIN} um is within {KEEP_SHARE:g} of {fought_a * 1e6:.1f} uA at {corner}")


def width(c_ff, t_ps, edge, stack=1):
    """Width (um) whose load-dependent delay into c_ff is t_ps; a stack of n in series needs n x."""
    return max(W_MIN, rounded(stack * c_ff * ps_per_ff_um(edge) / t_ps))


def inv(block, name_n, name_p, wn, wp, m, why):
    return [Device(block, name_n, wn, L_DIG, 1, m, f"{why}: pull-down"),
            Device(block, name_p, wp, L_DIG, 1, m, f"{why}: pull-up")]


def scaled(w_um, scale):
    """The netlist's width of a driver device: the 8-bit's per-weight width times the instance's scale
    parameter (1 by default: the 8-bit's device)."""
    return f"{{{w_um:g}u*{scale}}}"


def size():
    b = "dac_latch"
    cgn, cgp = gate_cap_per_um("nmos"), gate_cap_per_um("pmos")
    c_sw, w_sw, l_sw = switch_load_ff()
    # output stage, per unit of weight: switch gate + the wire at weight 1
    c_out = c_sw + C_WIRE_FF
    wn_out = width(c_out, T_OUT_FALL_PS, "fall")
    wp_out = max(W_MIN, rounded(wn_out * ps_per_ff_um("rise") / ps_per_ff_um("fall") / RISE_OVER_FALL))
    c_in_out = (wn_out * cgn + wp_out * cgp) * MILLER_OUT
    # two pre-drivers, per unit of weight, at FANOUT each, balanced edges
    ratio = ps_per_ff_um("rise") / ps_per_ff_um("fall")  # PMOS over NMOS width for equal edges
    pre = []
    c_next = c_in_out
    for _ in range(2):
        c_in = c_next / FANOUT
        wn = max(W_MIN, rounded(c_in / (cgn + ratio * cgp)))
        wp = max(W_MIN, rounded(wn * ratio))
        pre.append((wn, wp, c_next))
        c_next = wn * cgn + wp * cgp
    pre.reverse()  # first pre-driver first
    c_in_pre = c_next
    # fixed inverter: drives the first pre-driver of weight 1..16; its delay moves with 15 x c_in_pre
    c_fix = 15 * c_in_pre
    wn_fix = width(c_fix, SKEW_FIXED_PS, "fall")
    wp_fix = width(c_fix, SKEW_FIXED_PS, "rise")
    c_q = (wn_fix * cgn + wp_fix * cgp) * DIFFUSION  # flip-flop output load
    # flip-flop stages: stage 3 drives the fixed inverter, stages 1 and 2 the next stage's gates
    wn3 = width(c_q, T_FF_PS, "fall", N_STACK)
    wp3 = width(c_q, T_FF_PS, "rise")
    c_y = (wn3 * cgn + wp3 * cgp) * DIFFUSION
    wn2 = width(c_y, T_EVAL_PS, "fall", N_STACK)
    wp2 = width(c_y, T_FF_PS, "rise", N_STACK)
    c_x = (wn2 * cgn + wp2 * cgp) * DIFFUSION
    wn1 = width(c_x, T_FF_PS, "fall")
    wp1 = width(c_x, T_FF_PS, "rise", N_STACK)
    c_ck = 2 * (wp1 + wp2 + wn2 + wn3) * max(cgn, cgp) * DIFFUSION  # clock gate load: both flip-flops
    wp_ck = width(c_ck, T_FF_PS, "rise")
    wn_ck = width(c_ck, T_FF_PS, "fall", N_STACK)
    w_rst = W_MIN
    # keepers: each fights the stage that overrides it at the launching edge
    fought_q_fall = on_current("nmos", wn3, L_DIG) / N_STACK    # stage 3 pulls q down
    fought_q_rise = on_current("pmos", wp3, L_DIG)              # stage 3 pulls q up
    fought_y_fall = on_current("nmos", wn2, L_DIG) / N_STACK    # stage 2 evaluates y low
    l_kq_p = keeper_length("pmos", fought_q_fall)
    l_kq_n = keeper_length("nmos", fought_q_rise)
    l_ky_p = keeper_length("pmos", fought_y_fall)
    share = {name: on_current(dev, W_MIN, l) / fought for name, dev, l, fought in
             (("q_p", "pmos", l_kq_p, fought_q_fall), ("q_n", "nmos", l_kq_n, fought_q_rise),
              ("y_p", "pmos", l_ky_p, fought_y_fall))}
    rows = []
    rows += [Device(b, "XMC1", wp_ck, L_DIG, 1, 1, f"clock gate pull-up on clk: {c_ck:.1f} fF of clock load in {T_FF_PS:.0f} ps"),
             Device(b, "XMC2", w_rst, L_DIG, 1, 1, "clock gate: holds ck high in reset, static only"),
             Device(b, "XMC3", wn_ck, L_DIG, 1, 1, "clock gate pull-down stack, rst_n side: 2 in series"),
             Device(b, "XMC4", wn_ck, L_DIG, 1, 1, "clock gate pull-down stack, clk side: 2 in series"),
             Device(b, "XMC5", w_rst, L_DIG, 1, 1, "reset: clock gate stack node low, static only")]
    rows += inv(b, "XMR2", "XMR1", w_rst, w_rst, 1, "reset inverter, static only, minimum width")
    rows += inv(b, "XMI2", "XMI1", wn1, wp1, 1, "data inverter, has half a cycle: as stage 1")
    for ff in ("P", "N"):
        why = "flip-flop on d" if ff == "P" else "flip-flop on db"
        rows += [Device(b, f"XM{ff}1", wp1, L_DIG, 1, 1, f"{why} stage 1 pull-up (data), 2 in series, {c_x:.1f} fF"),
                 Device(b, f"XM{ff}2", wp1, L_DIG, 1, 1, f"{why} stage 1 pull-up (clock), 2 in series"),
                 Device(b, f"XM{ff}3", wn1, L_DIG, 1, 1, f"{why} stage 1 pull-down, {c_x:.1f} fF in {T_FF_PS:.0f} ps"),
                 Device(b, f"XM{ff}4", W_MIN, L_DIG, 1, 1, f"{why} reset: stage 1 node low, static only"),
                 Device(b, f"XM{ff}5", W_MIN, L_DIG, 1, 1, f"{why} reset: stage 1 stack node high, static only"),
                 Device(b, f"XM{ff}6", wp2, L_DIG, 1, 1, f"{why} stage 2 conditional precharge (data), 2 in series, {c_y:.1f} fF"),
                 Device(b, f"XM{ff}7", wp2, L_DIG, 1, 1, f"{why} stage 2 conditional precharge (clock)"),
                 Device(b, f"XM{ff}8", wn2, L_DIG, 1, 1, f"{why} stage 2 evaluate (clock), 2 in series, {c_y:.1f} fF in {T_EVAL_PS:.0f} ps"),
                 Device(b, f"XM{ff}9", wn2, L_DIG, 1, 1, f"{why} stage 2 evaluate (data)"),
                 Device(b, f"XM{ff}10", W_MIN, L_DIG, 1, 1,
                        f"{why} reset: stage 2 node {'low' if ff == 'P' else 'high'}, static only"),
                 Device(b, f"XM{ff}11", wp3, L_DIG, 1, 1, f"{why} stage 3 pull-up, {c_q:.1f} fF in {T_FF_PS:.0f} ps"),
                 Device(b, f"XM{ff}12", wn3, L_DIG, 1, 1, f"{why} stage 3 pull-down (clock), 2 in series"),
                 Device(b, f"XM{ff}13", wn3, L_DIG, 1, 1, f"{why} stage 3 pull-down (data)"),
                 Device(b, f"XM{ff}14", W_MIN, L_DIG, 1, 1,
                        f"{why} reset: stage {'3' if ff == 'P' else '2'} stack node high, static only")]
        q, y, fix = ("q_p", "p_y", "a_1") if ff == "P" else ("q_n", "n_y", "b_1")
        rows += [Device(b, f"XM{ff}15", W_MIN, l_kq_p, 1, 1,
                        f"{why} keeper on {q} from {fix}, pull-up: {share['q_p'] * 100:.0f}% of stage 3's pull-down"),
                 Device(b, f"XM{ff}16", W_MIN, l_kq_n, 1, 1,
                        f"{why} keeper on {q} from {fix}, pull-down: {share['q_n'] * 100:.0f}% of stage 3's pull-up"),
                 Device(b, f"XM{ff}17", W_MIN, l_ky_p, 1, 1,
                        f"{why} keeper on {y} from {q}, pull-up only: {share['y_p'] * 100:.0f}% of stage 2's evaluate")]
    for chain, out in (("A", "gp"), ("B", "gn")):
        rows += inv(b, f"XM{chain}1", f"XM{chain}2", wn_fix, wp_fix, 1,
                    f"fixed inverter to {out}: weight 1..16 moves its delay by {SKEW_FIXED_PS:.0f} ps ({c_fix:.1f} fF)")
        for k, (wn, wp, c_load) in enumerate(pre):
            why = f"pre-driver {k + 1} to {out}: fanout {FANOUT:g} into {c_load:.1f} fF per weight, equal edges"
            length = "{lp1}" if k == 0 else L_DIG
            rows += [Device(b, f"XM{chain}{3 + 2 * k}", scaled(wn, SCALES[k]), length, 1, "{wt}", f"{why}: pull-down"),
                     Device(b, f"XM{chain}{4 + 2 * k}", scaled(wp, SCALES[k]), length, 1, "{wt}", f"{why}: pull-up")]
        rows += [Device(b, f"XM{chain}7", scaled(wn_out, SCALES[2]), L_DIG, 1, "{wt}",
                        f"{out} pull-down: {c_out:.1f} fF per weight (one dac_switch gate, {w_sw:g}/{l_sw:g} um ng {size_array.NG_SW}, x{MILLER:g}, + wire) in {T_OUT_FALL_PS:.0f} ps"),
                 Device(b, f"XM{chain}8", scaled(wp_out, SCALES[2]), L_DIG, 1, "{wt}",
                        f"{out} pull-up: rise {RISE_OVER_FALL:g}x slower than the fall, crossing low")]
    # data pin receiver: the least gate on the pin, whose charge returns through the package
    rows += [Device("dac_din", "XMN", W_MIN, L_DIG, 1, 1, "minimum width: the pin's gate charge returns through the package"),
             Device("dac_din", "XMP", 2 * W_MIN, L_DIG, 1, 1, "twice the nmos, trip point near half dvdd")]
    return rows


def ten_bit():
    """{units: {"load_ff", "scale", "wt", "sp1", "lp1_um", "sp2", "sout"}}: the dac_latch parameters of
    each 10-bit load (spice/dac10_slice.sp)."""
    ref = C10_FIXED_FF + TEN_REF_UNITS * C10_UNIT_FF
    narrowest = min(_narrowest())
    out = {}
    for n in TEN_UNITS:
        load = C10_FIXED_FF + n * C10_UNIT_FF
        scale = load / ref
        copies = max(1, round(scale)) if scale >= COPY_FROM else 1
        each = round(scale / copies, 3)
        if narrowest * each < W_MIN - 1e-9:
            raise ValueError(f"the {n}-unit latch's scale {each} takes a driver device under {W_MIN} um")
        out[n] = {"load_ff": load, "scale": scale, "wt": copies, "sp1": each, "lp1_um": LP1_UM[n],
                  "sp2": each, "sout": each}
    return out


def _narrowest():
    """Widths (um) of the scaled driver devices at scale 1 (the 8-bit's XMA3..8, XMB3..8)."""
    bases = [re.fullmatch(r"\{([0-9.]+)u\*\w+\}", r.w_um) for r in size() if isinstance(r.w_um, str)]
    if not bases or not all(bases):
        raise ValueError("the latch's scaled driver widths can't be read")
    return [float(b[1]) for b in bases]


if __name__ == "__main__":
    for r in size():
        w = r.w_um if isinstance(r.w_um, str) else f"{r.w_um:.2f}"
        l = r.l_um if isinstance(r.l_um, str) else f"{r.l_um:.2f}"
        print(f"{r.name:<7}{w:>14}{l:>7} m={r.m}  {r.reason}")
    print("10-bit loads (spice/dac10_slice.sp):")
    for n, d in ten_bit().items():
        print(f"  {n:>2} units: load {d['load_ff']:.1f} fF, scale {d['scale']:.3f}: wt={d['wt']} sp1={d['sp1']:g} "
              f"lp1={d['lp1_um']:g}u sp2={d['sp2']:g} sout={d['sout']:g}")
