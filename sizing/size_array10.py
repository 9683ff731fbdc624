"""Sizes of the 10-bit's array cells: dac10_unit (XM1 source, XM2 cascode) and dac10_switch (XMP, XMN).

From the gm/ID tables (build/tables), with the 8-bit's rules and coefficients (sizing/size_array.py):
  - headroom, rule R1, at the R1 corner: ss transistors, bcs rppd, 1.08 V, 100 C
    (ss_bcs_1p08V_100C, sizing/crossings.toml), where the loop sets the most unit current, read
    at that current (LOOP_RATIO_R1 x I_UNIT); the transistors there are those of the
    ss_1p08V_100C tables. M1's gm/ID at ss_1p08V_0C is raised over the 8-bit's in steps of
    M1_GMID_STEP until the margin is at least 60 mV + R1_ROOM; every locked corner at I_UNIT must
    hold 60 mV too.
  - matching: sigma(I)/I from the kit's per-device mismatch (size_array.unit_sigma) at or below
    SIGMA_TARGET at ss_1p08V_0C and tt_1p20V_27C; M1 takes the shortest length that meets it.
  - the cascode: the 8-bit's gm/ID and length at a quarter of its current.
  - the switch: a quarter of dac_switch's width per unit at its length and finger count (equal
    current density), its Vsg from the table swept at its own finger width (sweep.py FINGERS).

size() returns sizing.size.Device rows and prints nothing; headroom() and unit_sigma() give the
figures the design note quotes:  python3 sizing/size_array10.py
"""
import functools
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import size_array as eight
from sizing.gmid import Table
from sizing.size import Device, rounded

I_UNIT = 6e-3 / 1023       # one LSB10, A
BIND = eight.BIND          # gm/ID targets read at ss_1p08V_0C, as the 8-bit's
TYPICAL = eight.TYPICAL
AVDD_MIN = eight.AVDD_MIN
CORNERS = eight.CORNERS
R1_CORNER = "ss_bcs_1p08V_100C"
R1_TABLES = "ss_1p08V_100C"  # the R1 corner's transistors and temperature (the tables hold no rppd)
R1_AVDD = 1.08
# The loop's unit current at the R1 corner over I_UNIT: bcs rppd lowers Rset, so the 32 replicas and every
# unit carry more. sizing/design/unit10_headroom.sp at ss_bcs_1p08V_100C, these sizes: 6.423 uA.
LOOP_RATIO_R1 = 1.0952
DROP = eight.DROP
VSD_MARGIN = eight.VSD_MARGIN
HEADROOM_MARGIN = eight.HEADROOM_MARGIN
R1_ROOM = 0.005            # table against simulation: 51.7 mV against 52.7 mV for the 8-bit's unit at its loop current

SIGMA_LIMIT = 0.010        # the 10-bit's unit budget: 99.7% INL of the 5 + 5 array about 58 sigma_u LSB10
SIGMA_TARGET = 0.0095      # less 5%: about twice the scatter (2.2%) of a 1024-sample estimate
M1_GMID_FROM = eight.M1_GMID
M1_GMID_STEP = 0.5
M1_L_GRID = eight.M1_L_GRID
M2_GMID, M2_L = eight.M2_GMID, eight.M2_L
NG_M1, NG_M2 = eight.NG_M1, eight.NG_M2
SW_SHARE = 4               # the 8-bit's unit switch over the 10-bit's: 23.53 uA over 5.865 uA
N_UNITS = 1024             # switches' worth of drain on each output: 1023 units and the spare
SW_CDRAIN_PER_UM = eight.SW_CDRAIN_PER_UM
SW_CDRAIN_BUDGET = eight.SW_CDRAIN_BUDGET


@functools.lru_cache(maxsize=None)
def _m1_at(gm_id):
    """M1 at this gm/ID (ss_1p08V_0C): the shortest L in steps of M1_L_GRID with sigma(I)/I at or below
    SIGMA_TARGET at ss_1p08V_0C and tt (gm/ID there from the tt table at the same width)."""
    ss = Table("pmos", BIND, vds=0.3, vsb=0.0)
    tt = Table("pmos", TYPICAL, vds=0.3, vsb=0.0)
    l_um = 0.5
    while l_um <= ss.lengths[-1]:
        w_um = rounded(ss.width_um(I_UNIT, l_um, gm_id), 0.01 * NG_M1)
        gm_tt = eight.gmid_for_density(tt, l_um, I_UNIT / w_um)
        s_ss, s_tt = eight.unit_sigma(w_um, l_um, gm_id), eight.unit_sigma(w_um, l_um, gm_tt)
        if max(s_ss, s_tt) <= SIGMA_TARGET:
            return w_um, rounded(l_um), {"gmid": gm_id, "gmid_tt": gm_tt, "sigma_ss": s_ss, "sigma_tt": s_tt,
                                         "vdsat": ss.at(l_um, gm_id)["vdsat"]}
        l_um = rounded(l_um + M1_L_GRID)
    raise ValueError(f"no M1 length in the tables meets sigma {SIGMA_TARGET*100:.2f}% at gm/ID {gm_id}")


@functools.lru_cache(maxsize=None)
def _m2():
    t = Table("pmos", BIND, vds=0.3, vsb=0.3)
    w_um = rounded(t.width_um(I_UNIT, M2_L, M2_GMID), 0.01 * NG_M2)
    return w_um, M2_L, t.at(M2_L, M2_GMID)


@functools.lru_cache(maxsize=None)
def _switch():
    w8, l8, _ = eight._switch()
    w_um = rounded(w8 / SW_SHARE, 0.01 * eight.NG_SW)
    return w_um, l8, eight.NG_SW


def switch_table(corner, vds=0.3, vsb=0.0):
    w_um, _, ng = _switch()
    return Table("pmos", corner, vds=vds, vsb=vsb, finger_um=rounded(w_um / ng))


@functools.lru_cache(maxsize=None)
def _stack(m1, m2, corner, avdd, current):
    """R1 from the tables at one corner and unit current: each term and the margin."""
    (w1, l1), (w2, l2) = m1, m2
    ws, ls, _ = _switch()
    t1 = Table("pmos", corner, vds=0.3, vsb=0.0)
    t2 = Table("pmos", corner, vds=0.3, vsb=0.3)
    ts = switch_table(corner)
    g1 = eight.gmid_for_density(t1, l1, current / w1)
    d1 = t1.at(l1, g1)
    d2 = t2.at(l2, eight.gmid_for_density(t2, l2, current / w2))
    sw = ts.at(ls, eight.gmid_for_density(ts, ls, current / ws))
    vsd1, vsd2 = d1["vdsat"] + VSD_MARGIN, d2["vdsat"] + VSD_MARGIN
    return {"current": current, "gmid1": g1, "vdsat1": d1["vdsat"], "vsd1": vsd1, "vdsat2": d2["vdsat"],
            "vsd2": vsd2, "vsg_sw": sw["vgs"], "vdsat_sw": sw["vdsat"],
            "sat_sw_at_150mV": sw["vgs"] - 0.15 - sw["vdsat"], "margin": avdd - DROP - (vsd1 + vsd2 + sw["vgs"])}


@functools.lru_cache(maxsize=None)
def _m1():
    """The lowest M1 gm/ID from the 8-bit's up, in M1_GMID_STEP, whose R1 margin at the R1 corner with
    the loop's current is at least 60 mV + R1_ROOM."""
    w2, l2, _ = _m2()
    gm_id = M1_GMID_FROM
    while gm_id <= 16.0:
        w1, l1, fig = _m1_at(gm_id)
        if _stack((w1, l1), (w2, l2), R1_TABLES, R1_AVDD, LOOP_RATIO_R1 * I_UNIT)["margin"] \
                >= HEADROOM_MARGIN + R1_ROOM:
            return w1, l1, fig
        gm_id += M1_GMID_STEP
    raise ValueError("no M1 gm/ID up to 16 meets R1 at the R1 corner")


def headroom(corner=R1_CORNER):
    """R1 from the tables: at the R1 corner with the loop's current, at a locked corner with I_UNIT."""
    w1, l1, _ = _m1()
    w2, l2, _ = _m2()
    if corner == R1_CORNER:
        return dict(_stack((w1, l1), (w2, l2), R1_TABLES, R1_AVDD, LOOP_RATIO_R1 * I_UNIT))
    return dict(_stack((w1, l1), (w2, l2), corner, AVDD_MIN[corner], I_UNIT))


def unit_sigma():
    _, _, fig = _m1()
    return {"ss": fig["sigma_ss"], "tt": fig["sigma_tt"]}


def size():
    w1, l1, m1 = _m1()
    w2, l2, m2 = _m2()
    ws, ls, ng_sw = _switch()
    rooms = {c: headroom(c) for c in [R1_CORNER] + CORNERS}
    for c, r in rooms.items():
        if r["margin"] < HEADROOM_MARGIN:
            raise ValueError(f"R1 margin {r['margin']*1e3:.0f} mV at {c} is below {HEADROOM_MARGIN*1e3:.0f} mV")
    if max(m1["sigma_ss"], m1["sigma_tt"]) > SIGMA_LIMIT:
        raise ValueError("unit sigma over its limit")
    if N_UNITS * ws * SW_CDRAIN_PER_UM > SW_CDRAIN_BUDGET:
        raise ValueError(f"switch drains {N_UNITS * ws * SW_CDRAIN_PER_UM * 1e12:.2f} pF per side exceed the budget")
    r1 = rooms[R1_CORNER]
    vsg_ss = switch_table(BIND).at(ls, eight.gmid_for_density(switch_table(BIND), ls, I_UNIT / ws))["vgs"]
    rm1 = (f"gm/ID {m1['gmid']:g} at {BIND} (Vdsat {m1['vdsat']*1e3:.0f} mV): R1 margin {r1['margin']*1e3:.0f} mV "
           f"at {R1_CORNER} at the loop's {r1['current']*1e6:.2f} uA; shortest L with sigma(I)/I "
           f"{m1['sigma_ss']*100:.2f}% ss, {m1['sigma_tt']*100:.2f}% tt <= {SIGMA_TARGET*100:.2f}%")
    rm2 = f"cascode gm/ID {M2_GMID:g} at {BIND}, vsb 0.3 (Vdsat {m2['vdsat']*1e3:.0f} mV), the 8-bit's at a quarter of its current"
    rs = (f"a quarter of dac_switch per unit (equal current density); Vsg {vsg_ss*1e3:.0f} mV at {BIND}, "
          f"{r1['vsg_sw']*1e3:.0f} mV at {R1_CORNER} (table at its {ws / ng_sw:g} um fingers); drains "
          f"{N_UNITS * ws * SW_CDRAIN_PER_UM * 1e12:.2f} pF/side; m = weight")
    return [
        Device("dac10_unit", "XM1", w1, l1, NG_M1, 1, rm1),
        Device("dac10_unit", "XM2", w2, l2, NG_M2, 1, rm2),
        Device("dac10_switch", "XMP", ws, ls, ng_sw, "{wt}", rs),
        Device("dac10_switch", "XMN", ws, ls, ng_sw, "{wt}", rs),
    ]


if __name__ == "__main__":
    for row in size():
        print(row)
    print("sigma(I)/I", {k: round(v * 100, 3) for k, v in unit_sigma().items()})
    for c in [R1_CORNER] + CORNERS:
        r = headroom(c)
        print(c, f"at {r.pop('current')*1e6:.3f} uA:", {k: round(v, 4) for k, v in r.items()})
