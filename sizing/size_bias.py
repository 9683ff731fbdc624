"""Sizes of the bias chain: dac_opamp, dac_ref, dac_casbias (and the passives of dac_bias).

Every size comes from the gm/ID tables (build/tables) and the unit's own sizes (sizing/size_array.py):
  - dac_ref: N_REF replicas of the unit (XM1 + cascode XM2, the very W, L and ng of dac_unit) into
    the rppd Rset = Vref / (N_REF x 23.53 uA); Rset's length from the kit's rppd formula (sheet
    resistance over width + 12 nm, plus a head of 35 ohm um / w at each end: resistors_mod.lib;
    sizing/design/bias_rppd.sp checks it against ngspice).
  - the loop (op-amp gain x gm_ref x Rset, gm_ref x Rset = (gm/ID of M1) x Vref): crossover
    UGF_TT at typical; the output pole gm6 / C_vbp at P2_RATIO x crossover, C_vbp = 256 unit
    gates (Cgg per um from the tables x W x 256) + 4 replica gates + the casbias mirror gate +
    the vbp decoupling + wire; the Miller zero resistor puts the zero at ZERO_RATIO x p2.
  - dac_casbias: the diode XMD gives vbc = avdd - Vsg(XMD) so that M1's Vsd = Vsg(XMD) - Vsg(M2)
    = Vdsat1 + 50 mV at ss_1p08V_0C (headroom corner); cascode_margins() gives the figure at every
    corner from the tables. The branch carries N_CAS unit currents (XMP = N_CAS unit M1s of the
    unit's own fingers) so that XMD and the NMOS mirror have the area for matching: vbc_sigma()
    gives sigma(vbc) from the kit's mismatch coefficients.
  - mirrors: every mirror of the op-amp's bias diode XMB is built of XMB's own finger (width W_FB,
    L_NB), so the narrow-width effect is the same in each and the ratios are finger counts.

size() returns sizing.size.Device rows; passives() the rppd and cap_cmim sizes that the netlists use;
report() prints the figures the design note quotes:  python3 sizing/size_bias.py
check_passives() compares passives() with the rppd and cap_cmim lines of spice/dac_*.sp (size.py
checks the transistors):  python3 sizing/size_bias.py --check
Each of them takes the converter (EIGHT here; the 10-bit's is in sizing/size_bias10.py): its unit,
current, replica count, array size, casbias branch and measured SIM_GAP. The op-amp's first stage
is always the 8-bit's (gm1 for UGF_TT with the 8-bit's loop factor); a converter's second stage and
Miller zero are sized on its own C_vbp at its own crossover.
"""
import importlib
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing.gmid import Table
from sizing.size import Device, rounded

I_UNIT = 23.53e-6          # one LSB, A
N_REF = 8                  # unit replicas in dac_ref: their mismatch against the array's mean, 0.6% / sqrt(8)
N_UNITS = 256              # gates on vbp in the array (255 + spare)
VREF = 0.5                 # V, from the bench
TYPICAL = "tt_1p20V_27C"
HEADROOM = "ss_1p08V_0C"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_100C", "ss_1p08V_0C", "ff_1p32V_0C"]
AVDD = {"tt_1p20V_27C": 1.2, "ss_1p08V_100C": 1.08, "ss_1p08V_0C": 1.08, "ff_1p32V_0C": 1.32}

# kit constants (resistors_mod.lib, capacitors_mod.lib, cornerRES.lib, cornerCAP.lib at typical)
RSH_RPPD = 260.0           # ohm/sq
RPPD_DW = 0.012            # um: weff = w + 6 nm (subckt) + xw 6 nm (model)
RPPD_HEAD = 35.0           # ohm um per end (rzspec 35e-6 ohm m / w)
CMIM_AREA = 1.5e-15        # F/um2
CMIM_PERIM = 40e-18        # F/um

# --- loop plan
UGF_TT = 0.5e6             # Hz, loop crossover at typical (the resistor-set bias moves it ~2x: <= 1 MHz at ff)
P2_RATIO = 3.2             # output pole gm6 / C_vbp over the crossover (>= 2.5 at every corner)
ZERO_RATIO = 2.0           # Miller zero (Cc, Rz) at this multiple of the output pole
CC = 15e-12                # Miller capacitor, F (sets the input current: gm1 = crossover x Cc / gm_ref Rset)
C_DEC_VBP = 20e-12         # vbp decoupling to avdd (kit MIM): kicks from the array's Cgd
C_DEC_VBC = 20e-12         # vbc decoupling to avdd (kit MIM): cascode-gate kicks (R3)
C_WIRE = 50e-15            # bias-to-array route estimate, per net (vbp, vbc): ~200 um of Metal at ~0.25 fF/um

# --- op-amp devices
I_BIAS = 10e-6             # A, rppd into the NMOS diode XMB at typical
L_NB, GMID_NB = 2.0, 12.0  # NMOS bias family (XMB, tail XM5, second-stage sink XM7), long L for matching
I_FINGER = 1.0e-6          # A, one finger of the NMOS bias family at tt: XMB is I_BIAS / I_FINGER fingers
L_IN, GMID_IN = 4.0, 22.0  # NMOS input pair: long L (Vth ~0.2 V) at vcm 0.5 V, weak inversion: most gate area (offset)
L_P, GMID_P = 0.5, 12.0    # PMOS second stage XM6
L_LOAD = 4.0               # PMOS mirror load XM3/XM4: long L (offset: 4x the area of L 2 um); its gm/ID gives Vsg(XM3) = Vsg(XM6) at tt (no systematic offset)
NG_BIG = 2                 # fingers for the wide devices
P_FINGER_MAX = 13.5        # um: an sg13_lv_pmos finger wider than this carries less per um than the tables' 10 um
                           # fingers, and past 15 um far less (docs/notes/opamp10-wide-finger.md)

# --- casbias
VSD1_MARGIN = 0.05         # M1 at Vdsat + 50 mV
VBC_SIGMA = 0.00153        # sigma(vbc) from vbc_sigma() (mismatch): M1 is set 3 sigma above its 50 mV, so that a
                           # 3-sigma vbc keeps it there; vbc_sigma() must stay at or below this figure
I_CAS_RATIO = 2            # casbias branch current in units (XMP is two unit M1s): area for matching
L_XMD = 1.0                # vbc diode: 4x M2's length, 25x the area of a 0.25 um diode at the same current
                           # (sigma(Vt) 0.8 mV, not 4 mV); its threshold no longer tracks M2's by length, so the
                           # per-corner check below (tables + SIM_GAP) carries the difference
L_XMN = 4.0                # NMOS mirror of the casbias branch: long L for matching (sigma(I)/I 0.3% a device)
# M1's Vsd - Vdsat in simulation (sizing/design/bias_op.sp, array at mid code) minus the table
# figure of _margins(), per corner, for XMD at 7.36 / 1.0 um (N_CAS 2): the tables hold XMD at
# Vsd 0.6 V (it sits at ~0.8 V) and M2 at 0.3 V (it sits at 0.14 to 0.45 V), XMP's current grows
# with its larger Vsd, and XMD (L 1 um) and M2 (L 0.25 um) differ in threshold by a corner-dependent
# amount. XMD is sized so that table + gap >= 50 mV + 3 sigma(vbc) at every corner.
SIM_GAP = {"tt_1p20V_27C": 0.0058, "ss_1p08V_100C": -0.0220, "ss_1p08V_0C": -0.0082, "ff_1p32V_0C": 0.0267}
# kit mismatch (sg13g2_moslv_mismatch.lib): sigma(Vt) per sqrt(WL um2)
NMOS_AVT, PMOS_AVT = 3.9e-3, 2.2e-3


@dataclass(frozen=True)
class Converter:
    prefix: str                # block names: <prefix>opamp, <prefix>ref, <prefix>casbias, <prefix>bias
    unit_group: str            # the sizing group of its unit (sizing.<group>.size() holds XM1, XM2)
    unit_block: str
    i_unit: float
    n_ref: int
    n_units: int
    i_cas_ratio: int
    ng_branch: int             # fingers of the casbias mirror and diode
    sim_gap: dict = field(hash=False)
    replicas: tuple = ()       # instance suffixes of the replicas: XM1<s>, XM2<s>


EIGHT = Converter("dac_", "size_array", "dac_unit", I_UNIT, N_REF, N_UNITS, I_CAS_RATIO,
                  NG_BIG * I_CAS_RATIO, SIM_GAP, tuple("ABCDEFGH"[:N_REF]))


def _rows_unit(conv=EIGHT):
    group = importlib.import_module(f"sizing.{conv.unit_group}")
    rows = {r.name: r for r in group.size() if r.block == conv.unit_block}
    return rows["XM1"], rows["XM2"]


def _top(table, l_um, hi=26.0):
    """The highest gm/ID (<= hi) in the table at this length (weak-inversion peak is lower when hot)."""
    while hi > 4.0:
        try:
            table.at(l_um, hi)
            return hi
        except ValueError:
            hi -= 0.25
    raise ValueError(f"no gm/ID range at L={l_um} ({table.corner})")


def gmid_for_density(table, l_um, id_per_um, lo=2.0, hi=26.0):
    """The gm/ID at which a device of length l_um carries id_per_um (bisection on the table)."""
    return table.gm_id_for(l_um, "id_per_um", id_per_um, lo, _top(table, l_um, hi))


def gmid_for_vgs(table, l_um, vgs, lo=2.0, hi=26.0):
    """The gm/ID at which a device of length l_um has this Vgs (bisection on the table)."""
    return table.gm_id_for(l_um, "vgs", vgs, lo, _top(table, l_um, hi))


def rppd_length(r_ohm, w_um, rsh=RSH_RPPD):
    """Drawn length (um, b=0) of an rppd of width w_um for r_ohm, heads counted."""
    return (r_ohm - 2 * RPPD_HEAD / w_um) * (w_um + RPPD_DW) / rsh


def rppd_ohm(l_um, w_um, rsh=RSH_RPPD):
    return rsh * l_um / (w_um + RPPD_DW) + 2 * RPPD_HEAD / w_um


def cmim_side(c_f):
    """Side (um) of a square cap_cmim of capacitance c_f: area and perimeter terms."""
    a, b = CMIM_AREA, 4 * CMIM_PERIM
    return (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)


def unit_figures(corner, conv=EIGHT):
    """M1 of the unit at this corner: gm/ID, Vsg, Vdsat, gate capacitance per device."""
    m1, _ = _rows_unit(conv)
    t = Table("pmos", corner, vds=0.3, vsb=0.0)
    g = gmid_for_density(t, m1.l_um, conv.i_unit / m1.w_um)
    p = t.at(m1.l_um, g)
    return {"gmid": g, "vsg": p["vgs"], "vdsat": p["vdsat"], "cgg": p["cgg_per_um"] * m1.w_um}


def c_vbp(corner=TYPICAL, conv=EIGHT):
    """Capacitance on vbp: the array's unit gates, the replica gates, the casbias mirror gate, decoupling, wire."""
    u = unit_figures(corner, conv)
    return (conv.n_units + conv.n_ref + conv.i_cas_ratio) * u["cgg"] + C_DEC_VBP + C_WIRE


def _opamp(conv=EIGHT):
    tt = TYPICAL
    k_eight = unit_figures(tt)["gmid"] * VREF       # gm_ref x Rset of the 8-bit: sets the first stage
    gm1 = 2 * math.pi * UGF_TT * CC / k_eight       # crossover = k_loop x gm1 / Cc
    i_side = gm1 / GMID_IN
    i_tail = 2 * i_side
    k_loop = unit_figures(tt, conv)["gmid"] * VREF  # this converter's gm_ref x Rset
    ugf = k_loop * gm1 / (2 * math.pi * CC)
    cv = c_vbp(tt, conv)
    gm6 = 2 * math.pi * P2_RATIO * ugf * cv
    i6 = gm6 / GMID_P
    rz = (1 + cv / (ZERO_RATIO * CC)) / gm6          # zero at 1/(Cc (Rz - 1/gm6)) = ZERO_RATIO x gm6 / C_vbp
    nin = Table("nmos", tt, vds=0.6, vsb=0.3)
    nb = Table("nmos", tt, vds=0.3, vsb=0.0)
    pp = Table("pmos", tt, vds=0.6, vsb=0.0)
    w_in = nin.width_um(i_side, L_IN, GMID_IN)
    p_nb = nb.at(L_NB, GMID_NB)
    w_b = I_BIAS / p_nb["id_per_um"]
    w6 = pp.width_um(i6, L_P, GMID_P)
    g_load = gmid_for_vgs(pp, L_LOAD, pp.at(L_P, GMID_P)["vgs"])
    w_p = pp.width_um(i_side, L_LOAD, g_load)
    r_bias = (AVDD[tt] - p_nb["vgs"]) / I_BIAS
    return {"k_loop": k_loop, "k_eight": k_eight, "ugf": ugf, "c_vbp": cv, "gm1": gm1, "i_side": i_side,
            "i_tail": i_tail, "gm6": gm6, "i6": i6, "rz": rz,
            "w_in": w_in, "w_b": w_b, "w5": w_b * i_tail / I_BIAS, "w7": w_b * i6 / I_BIAS,
            "w_p": w_p, "g_load": g_load, "w6": w6, "r_bias": r_bias, "vgs_b": p_nb["vgs"]}


def nmos_fingers(op):
    """Finger width of the NMOS bias family and the finger counts of XMB, XM5 and XM7."""
    nb = round(I_BIAS / I_FINGER)
    wf = rounded(op["w_b"] / nb)
    return wf, nb, max(1, round(op["i_tail"] / I_FINGER)), max(1, round(op["i6"] / I_FINGER))


def _diode(extra=0.0, conv=EIGHT):
    """XMD (diode at vbc) with Vsg(XMD) = Vsg(M2) + Vdsat1 + 50 mV + extra at the headroom corner."""
    m1, m2 = _rows_unit(conv)
    u = unit_figures(HEADROOM, conv)
    t2 = Table("pmos", HEADROOM, vds=0.3, vsb=0.3)   # M2: source one Vsd1 below its body (avdd)
    vsg2 = t2.at(m2.l_um, gmid_for_density(t2, m2.l_um, conv.i_unit / m2.w_um))["vgs"]
    target = vsg2 + u["vdsat"] + VSD1_MARGIN + extra
    td = Table("pmos", HEADROOM, vds=0.6, vsb=0.0)   # diode: Vsd = Vsg ~ 0.8 V
    l_d = L_XMD
    g_d = gmid_for_vgs(td, l_d, target)
    w_d = rounded(conv.i_cas_ratio * conv.i_unit / td.at(l_d, g_d)["id_per_um"], 0.01 * conv.ng_branch)
    return {"l_d": l_d, "w_d": w_d, "gmid_d": g_d, "vsg_d": target, "vsg2": vsg2, "extra": extra}


def _margins(cb, conv=EIGHT):
    """Per corner from the tables: Vsd1 = Vsg(XMD) - Vsg(M2) against Vdsat1."""
    m1, m2 = _rows_unit(conv)
    out = {}
    for c in CORNERS:
        u = unit_figures(c, conv)
        t2 = Table("pmos", c, vds=0.3, vsb=0.3)
        vsg2 = t2.at(m2.l_um, gmid_for_density(t2, m2.l_um, conv.i_unit / m2.w_um))["vgs"]
        td = Table("pmos", c, vds=0.6, vsb=0.0)
        vsgd = td.at(cb["l_d"], gmid_for_density(td, cb["l_d"], conv.i_cas_ratio * conv.i_unit / cb["w_d"]))["vgs"]
        out[c] = {"vsd1": vsgd - vsg2, "vdsat1": u["vdsat"], "margin": vsgd - vsg2 - u["vdsat"]}
    return out


def _casbias(conv=EIGHT):
    """XMD sized at the headroom corner, then moved until the worst corner keeps M1 50 mV + 3 sigma(vbc) above Vdsat."""
    extra = 0.0
    for _ in range(20):
        cb = _diode(extra, conv)
        worst = min(m["margin"] + conv.sim_gap[c] for c, m in _margins(cb, conv).items())
        need = VSD1_MARGIN + 3 * VBC_SIGMA
        if abs(worst - need) <= 0.001:
            return cb
        extra += need - worst
    raise ValueError("no XMD size keeps M1 50 mV + 3 sigma(vbc) above Vdsat at every corner")


def cascode_margins(conv=EIGHT):
    return _margins(_casbias(conv), conv)


def _xmn_width(conv=EIGHT):
    return Table("nmos", TYPICAL, vds=0.3, vsb=0.0).width_um(conv.i_cas_ratio * conv.i_unit, L_XMN, GMID_NB)


def vbc_sigma(corner=HEADROOM, conv=EIGHT):
    """sigma(vbc) from mismatch (V): XMD's threshold, and the branch current's error (XMP against
    the units, XMN1 against XMN2) over XMD's gm/ID. Each term and the total."""
    from sizing import size_array
    m1, _ = _rows_unit(conv)
    cb = _casbias(conv)
    td = Table("pmos", corner, vds=0.6, vsb=0.0)
    g_d = gmid_for_density(td, cb["l_d"], conv.i_cas_ratio * conv.i_unit / cb["w_d"])
    g_p = unit_figures(corner, conv)["gmid"]
    xmd = PMOS_AVT / math.sqrt(cb["w_d"] * cb["l_d"])
    xmp = size_array.unit_sigma(m1.w_um * conv.i_cas_ratio, m1.l_um, g_p) / g_d
    xmn = math.sqrt(2) * GMID_NB * NMOS_AVT / math.sqrt(_xmn_width(conv) * L_XMN) / g_d
    return {"xmd": xmd, "xmp": xmp, "xmn": xmn, "total": math.sqrt(xmd ** 2 + xmp ** 2 + xmn ** 2)}


def passives(conv=EIGHT):
    """rppd and cap_cmim sizes (um) of the bias chain, as the netlists carry them."""
    op = _opamp(conv)
    rset = VREF / (conv.n_ref * conv.i_unit)
    w_set, w_b, w_z = 4.0, 0.5, 1.0   # Rset 4 um wide: ~80 um2 of rppd, as with 4 replicas at 2 um
    ref, amp, bias = conv.prefix + "ref", conv.prefix + "opamp", conv.prefix + "bias"
    return {
        f"{ref} XRSET": {"w": w_set, "l": rounded(rppd_length(rset, w_set)), "ohm": rset},
        f"{amp} XRB": {"w": w_b, "l": rounded(rppd_length(op["r_bias"], w_b)), "ohm": op["r_bias"]},
        f"{amp} XRZ": {"w": w_z, "l": rounded(rppd_length(op["rz"], w_z)), "ohm": op["rz"]},
        f"{amp} XCC": {"side": rounded(cmim_side(CC)), "farad": CC},
        f"{bias} XCVBP": {"side": rounded(cmim_side(C_DEC_VBP)), "farad": C_DEC_VBP},
        f"{bias} XCVBC": {"side": rounded(cmim_side(C_DEC_VBC)), "farad": C_DEC_VBC},
    }


def size(conv=EIGHT):
    m1, m2 = _rows_unit(conv)
    op = _opamp(conv)
    cb = _casbias(conv)
    ref, amp, cas = conv.prefix + "ref", conv.prefix + "opamp", conv.prefix + "casbias"
    src = f"{conv.unit_group}.py"
    r = []
    # dac_ref: N_REF separate replicas (their mismatch draws average), the unit's own sizes
    for k in conv.replicas:
        r.append(Device(ref, f"XM1{k}", m1.w_um, m1.l_um, m1.ng, 1, f"replica of {conv.unit_block} XM1 ({src})"))
        r.append(Device(ref, f"XM2{k}", m2.w_um, m2.l_um, m2.ng, 1, f"replica of {conv.unit_block} XM2 ({src})"))
    # dac_opamp
    wf, nb, n5, n7 = nmos_fingers(op)
    ng6 = NG_BIG
    while op["w6"] / ng6 > P_FINGER_MAX:
        ng6 += 2
    r += [
        Device(amp, "XMB", rounded(wf * nb), L_NB, nb, 1,
               f"bias diode, {I_BIAS*1e6:g} uA from rppd at gm/ID {GMID_NB:g} (tt), long L; {nb} fingers of {wf:g} um"),
        Device(amp, "XM5", rounded(wf * n5), L_NB, n5, 1,
               f"tail {n5 * I_FINGER * 1e6:.2f} uA ({op['i_tail']*1e6:.2f} for the crossover): {n5} XMB finger"),
        Device(amp, "XM1", rounded(op["w_in"]), L_IN, 1, 1,
               f"input (inn), gm/ID {GMID_IN:g} at {op['i_side']*1e6:.2f} uA: gm1 {op['gm1']*1e6:.2f} uS for "
               f"{UGF_TT/1e6:g} MHz crossover with Cc {CC*1e12:g} pF, gm_ref Rset {op['k_eight']:.2f}"),
        Device(amp, "XM2", rounded(op["w_in"]), L_IN, 1, 1, "input (inp), matches XM1"),
        Device(amp, "XM3", rounded(op["w_p"]), L_LOAD, 1, 1,
               f"mirror diode, gm/ID {op['g_load']:.1f}: Vsg equal to XM6's at tt (no systematic offset), long L"),
        Device(amp, "XM4", rounded(op["w_p"]), L_LOAD, 1, 1, "mirror, matches XM3"),
        Device(amp, "XM6", rounded(op["w6"], 0.01 * ng6), L_P, ng6, 1,
               f"second stage, gm {op['gm6']*1e3:.2f} mS at gm/ID {GMID_P:g} ({op['i6']*1e6:.0f} uA): "
               f"output pole {P2_RATIO:g} x crossover ({op['ugf']/1e6:.2f} MHz) on C_vbp {op['c_vbp']*1e12:.1f} pF"),
        Device(amp, "XM7", rounded(wf * n7), L_NB, n7, 1,
               f"second-stage sink {n7 * I_FINGER * 1e6:.0f} uA: {n7} XMB fingers"),
    ]
    # dac_casbias
    xn = _xmn_width(conv)
    ng_n = conv.ng_branch
    s = vbc_sigma(conv=conv)
    if s["total"] > VBC_SIGMA + 1e-5:
        raise ValueError(f"sigma(vbc) {s['total']*1e3:.2f} mV is above the {VBC_SIGMA*1e3:.2f} mV that XMD is set for")
    r += [
        Device(cas, "XMP", rounded(m1.w_um * conv.i_cas_ratio), m1.l_um, m1.ng * conv.i_cas_ratio, 1,
               f"{conv.i_cas_ratio} unit XM1s (the unit's fingers) at vbp: the branch current tracks the unit current"),
        Device(cas, "XMN1", rounded(xn, 0.01 * ng_n), L_XMN, ng_n, 1,
               f"NMOS mirror diode, gm/ID {GMID_NB:g} (tt), long L: {s['xmn']*1e3:.2f} mV of sigma(vbc) with XMN2"),
        Device(cas, "XMN2", rounded(xn, 0.01 * ng_n), L_XMN, ng_n, 1, "mirror, matches XMN1"),
        Device(cas, "XMD", rounded(cb["w_d"], 0.01 * ng_n), cb["l_d"], ng_n, 1,
               f"vbc diode: Vsg {cb['vsg_d']*1e3:.0f} mV = Vsg(M2) {cb['vsg2']*1e3:.0f} + Vdsat1 + 50 mV at "
               f"{HEADROOM} + {cb['extra']*1e3:.0f} mV so every corner keeps 50 mV + 3 sigma (gm/ID {cb['gmid_d']:.1f}); "
               f"sigma(Vt) {s['xmd']*1e3:.2f} mV, sigma(vbc) {s['total']*1e3:.2f} mV in all"),
    ]
    return r


def report(conv=EIGHT):
    op = _opamp(conv)
    print(f"C_vbp at {TYPICAL}: {c_vbp(conv=conv)*1e12:.2f} pF ({conv.n_units} gates "
          f"{conv.n_units*unit_figures(TYPICAL, conv)['cgg']*1e12:.2f} pF)")
    for k, v in op.items():
        print(f"  {k}: {v:.4g}")
    for c in CORNERS:
        u = unit_figures(c, conv)
        print(f"{c}: M1 gm/ID {u['gmid']:.2f}, gm_ref x Rset {u['gmid']*VREF:.2f}, Vsg1 {u['vsg']:.3f}, "
              f"Vdsat1 {u['vdsat']:.3f}, C_vbp {c_vbp(c, conv)*1e12:.1f} pF")
    for k, v in vbc_sigma(conv=conv).items():
        print(f"sigma(vbc) {k}: {v*1e3:.2f} mV")
    for c, m in cascode_margins(conv).items():
        print(f"{c}: Vsd1 {m['vsd1']*1e3:.0f} mV, Vdsat1 {m['vdsat1']*1e3:.0f} mV, margin {m['margin']*1e3:.0f} mV")
    for k, v in passives(conv).items():
        print(k, {a: (round(b, 3) if isinstance(b, float) and b > 1e-6 else b) for a, b in v.items()})


def check_passives(conv=EIGHT):
    """Differences between passives() and the netlists' rppd / cap_cmim lines (w, l in um)."""
    root = Path(__file__).resolve().parent.parent
    out = []
    for key, want in passives(conv).items():
        block, name = key.split()
        path = root / "spice" / f"{block}.sp"
        line = next((l for l in path.read_text().split("\n") if l.split() and l.split()[0] == name), None) \
            if path.exists() else None
        if line is None:
            out.append(f"{key}: no such line in spice/{block}.sp")
            continue
        got = {k.lower(): float(v) for k, v in re.findall(r"\b(w|l)=([0-9.]+)u", line.split(";")[0])}
        exp = {"w": want["side"], "l": want["side"]} if "side" in want else {"w": want["w"], "l": want["l"]}
        for f in ("w", "l"):
            if f not in got or abs(got[f] - exp[f]) > 1e-6:
                out.append(f"{key}: {f} is {got.get(f)} in the netlist, size_bias.py says {exp[f]}")
    return out


if __name__ == "__main__":
    if "--check" in sys.argv[1:]:
        diff = check_passives()
        for line in diff:
            print("DIFFERS:", line)
        print(f"passives: {len(passives())} checked, {len(diff)} differ")
        sys.exit(1 if diff else 0)
    for row in size():
        print(row.block, row.name, row.w_um, row.l_um, row.ng, row.m, "|", row.reason)
    report()
