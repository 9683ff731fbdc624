"""Sizes of the current-source array cells: dac_unit (XM1 source, XM2 cascode) and dac_switch (XMP, XMN).

Every size comes from the gm/ID tables (build/tables) at the corner that binds:
  - headroom, rule R1: avdd - 30 mV >= Vsd1 + Vsd2 + Vsg_sw with Vsd1 = Vdsat1 + 50 mV,
    Vsd2 = Vdsat2 + 50 mV, margin >= 60 mV at every corner; the gm/ID targets are read at
    ss_1p08V_0C, and ss_1p08V_100C (Vdsat highest) sets how high they must be.
  - matching: sigma(I)/I of one unit, with the kit's per-device mismatch (Vt, current factor, W, L),
    at or below SIGMA_TARGET at both ss_1p08V_0C and tt_1p20V_27C (M1's gm/ID at tt is found from
    the tt table for the width sized at ss 0 C). M1 takes the shortest length that meets it, which
    keeps the gate area (and the vbp capacitance of 256 gates) as low as the matching allows.

size() returns sizing.size.Device rows and prints nothing; headroom() and unit_sigma() give the
figures the design note quotes. The bias blocks' replicas read the XM1/XM2 rows from here.
"""
import math
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing.gmid import Table
from sizing.size import Device, rounded

I_UNIT = 23.53e-6          # one LSB, A
BIND = "ss_1p08V_0C"       # headroom corner
TYPICAL = "tt_1p20V_27C"
AVDD_MIN = {"tt_1p20V_27C": 1.2, "ss_1p08V_100C": 1.08, "ss_1p08V_0C": 1.08, "ff_1p32V_0C": 1.32}
CORNERS = list(AVDD_MIN)
DROP = 0.03                # avdd mesh and cs-line IR drops
VSD_MARGIN = 0.05          # Vsd = Vdsat + 50 mV on M1 and M2
HEADROOM_MARGIN = 0.060    # R1: required margin

# Kit mismatch, sg13g2_moslv_mismatch.lib (per device, sigma(Vt) and factuo scale with 1/sqrt(WL))
PMOS_AVT = 2.2e-3          # V um
PMOS_ABETA = 0.33e-2       # um
PMOS_SW = 4e-3             # um, sigma of W
PMOS_SL = 2e-3             # um, sigma of L
SIGMA_TARGET = 0.0065      # design target: 0.7% budget, less ~7% for the scatter of a 256-sample estimate

# Targets
M1_GMID = 10.0
M2_GMID = 19.0            # plan ~15; 19 at L 0.25 takes 12 mV off Vdsat2 at ss 100 C for the R1 margin (design note)
SW_GMID = 13.5             # plan ~12: the highest gm/ID (lowest Vsg, R1) whose width keeps the drains in budget
M2_L = 0.25                # cascode: short (small vbc and cs capacitance, 26.5 um for gm/ID 19); gm/gds ~30 still lifts Rout far above 5 Mohm
SW_L = 0.3                 # switch: at the width the drain budget allows, Vsg at ss 0 C is lowest for L 0.18..0.3 um
                           # (0.546, 0.546, 0.550 V at 0.18, 0.25, 0.3; 0.555 at 0.35, 0.572 at 0.5); 0.3 um keeps clear
                           # of the steep |Vth| roll-off (0.505 V at 0.13, 0.465 at 0.18, 0.444 at 0.25, 0.438 at 0.3,
                           # 0.403 at 4 um) and is the longest of the three
# Switch drain capacitance per um of width on one output (junction and overlap, switch on or off,
# whichever is larger), read by sizing/design/switch_cap.sp: 0.585 fF/um at tt_1p20V_27C, 0.64 at
# ff_1p32V_0C (the largest). The whole converter hangs 256 units' worth of switches on each output,
# budget 2 pF per side.
SW_CDRAIN_PER_UM = 0.64e-15
SW_CDRAIN_BUDGET = 2.0e-12
M1_L_GRID = 0.05           # search step for M1's length
NG_M1, NG_M2, NG_SW = 2, 2, 2   # two fingers: shared drain, half the drain junction


def unit_sigma(w_um, l_um, gm_id):
    """sigma(I)/I of one unit from the kit's per-device mismatch: Vt, current factor, W and L."""
    area = w_um * l_um
    return math.sqrt((gm_id * PMOS_AVT) ** 2 / area + PMOS_ABETA ** 2 / area
                     + (PMOS_SW / w_um) ** 2 + (PMOS_SL / l_um) ** 2)


def gmid_for_density(table, l_um, id_per_um):
    """Invert the table: the gm/ID (3..24) at which a device of this length carries id_per_um."""
    return table.gm_id_for(l_um, "id_per_um", id_per_um, 3.0, 24.0)


def _m1():
    ss = Table("pmos", BIND, vds=0.3, vsb=0.0)
    tt = Table("pmos", TYPICAL, vds=0.3, vsb=0.0)
    l_um = 0.5
    while l_um <= ss.lengths[-1]:
        w_um = rounded(ss.width_um(I_UNIT, l_um, M1_GMID), 0.01 * NG_M1)
        gm_tt = gmid_for_density(tt, l_um, I_UNIT / w_um)
        s_ss, s_tt = unit_sigma(w_um, l_um, M1_GMID), unit_sigma(w_um, l_um, gm_tt)
        if max(s_ss, s_tt) <= SIGMA_TARGET:
            return w_um, rounded(l_um), {"gmid_tt": gm_tt, "sigma_ss": s_ss, "sigma_tt": s_tt,
                                         "vdsat": ss.at(l_um, M1_GMID)["vdsat"]}
        l_um = rounded(l_um + M1_L_GRID)
    raise ValueError("no M1 length in the tables meets the sigma target")


def _m2():
    # M2's body is at avdd, its source one Vsd1 (~0.25 V) below: the vsb = 0.3 V table.
    t = Table("pmos", BIND, vds=0.3, vsb=0.3)
    w_um = rounded(t.width_um(I_UNIT, M2_L, M2_GMID), 0.01 * NG_M2)
    return w_um, M2_L, t.at(M2_L, M2_GMID)


def _switch():
    # nwell at cs: vsb = 0. One unit's current; m={wt} scales it per instance.
    t = Table("pmos", BIND, vds=0.3, vsb=0.0)
    w_um = rounded(t.width_um(I_UNIT, SW_L, SW_GMID), 0.01 * NG_SW)
    return w_um, SW_L, t.at(SW_L, SW_GMID)


def headroom(corner=BIND):
    """R1 at one corner from the tables, at the sized devices' current densities: each term in volts
    and the margin. Vdsat grows with temperature faster than the switch's Vsg falls, so
    ss_1p08V_100C is as tight as the headroom corner and both are checked."""
    w1, l1, _ = _m1()
    w2, l2, _ = _m2()
    ws, ls, _ = _switch()
    t1 = Table("pmos", corner, vds=0.3, vsb=0.0)
    t2 = Table("pmos", corner, vds=0.3, vsb=0.3)
    m1 = t1.at(l1, gmid_for_density(t1, l1, I_UNIT / w1))
    m2 = t2.at(l2, gmid_for_density(t2, l2, I_UNIT / w2))
    sw = t1.at(ls, gmid_for_density(t1, ls, I_UNIT / ws))
    vsd1 = m1["vdsat"] + VSD_MARGIN
    vsd2 = m2["vdsat"] + VSD_MARGIN
    vsg = sw["vgs"]
    margin = AVDD_MIN[corner] - DROP - (vsd1 + vsd2 + vsg)
    return {"vdsat1": m1["vdsat"], "vsd1": vsd1, "vdsat2": m2["vdsat"], "vsd2": vsd2, "vsg_sw": vsg,
            "vdsat_sw": sw["vdsat"], "sat_sw_at_150mV": vsg - 0.15 - sw["vdsat"], "margin": margin}


def size():
    w1, l1, m1 = _m1()
    w2, l2, m2 = _m2()
    ws, ls, sw = _switch()
    rooms = {c: headroom(c) for c in CORNERS}
    for c, r in rooms.items():
        if r["margin"] < HEADROOM_MARGIN:
            raise ValueError(f"R1 margin {r['margin']*1e3:.0f} mV at {c} is below {HEADROOM_MARGIN*1e3:.0f} mV")
    room = min(rooms.values(), key=lambda r: r["margin"])
    if 256 * ws * SW_CDRAIN_PER_UM > SW_CDRAIN_BUDGET:
        raise ValueError(f"switch drains {256 * ws * SW_CDRAIN_PER_UM * 1e12:.2f} pF per side exceed the budget")
    r1 = (f"gm/ID {M1_GMID:g} at {BIND} (Vdsat {m1['vdsat']*1e3:.0f} mV); shortest L with sigma(I)/I "
          f"{m1['sigma_ss']*100:.2f}% ss, {m1['sigma_tt']*100:.2f}% tt (gm/ID {m1['gmid_tt']:.1f}) <= {SIGMA_TARGET*100:.2f}%")
    r2 = (f"cascode gm/ID {M2_GMID:g} at {BIND}, vsb 0.3 (Vdsat {m2['vdsat']*1e3:.0f} mV); "
          f"short L for low vbc/cs capacitance")
    rs = (f"switch, one unit at gm/ID {SW_GMID:g} at {BIND} (Vsg {sw['vgs']*1e3:.0f} mV; R1 margin "
          f"{room['margin']*1e3:.0f} mV at the tightest corner); L past the steep |Vth| roll-off; drains {256 * ws * SW_CDRAIN_PER_UM * 1e12:.2f} pF/side; m = weight")
    return [
        Device("dac_unit", "XM1", w1, l1, NG_M1, 1, r1),
        Device("dac_unit", "XM2", w2, l2, NG_M2, 1, r2),
        Device("dac_switch", "XMP", ws, ls, NG_SW, "{wt}", rs),
        Device("dac_switch", "XMN", ws, ls, NG_SW, "{wt}", rs),
    ]


if __name__ == "__main__":
    for row in size():
        print(row)
    for c in CORNERS:
        print(c, {k: round(v, 4) for k, v in headroom(c).items()})
