"""Sizes of the 10-bit's bias chain: dac10_opamp, dac10_ref, dac10_casbias (and the passives of dac10_bias).

sizing/size_bias.py's rules with the 10-bit's converter (TEN):
  - dac10_ref: 32 replicas of dac10_unit (sizing/size_array10.py) into Rset = Vref / (32 x 5.865 uA).
  - dac10_opamp: the 8-bit's first stage and bias; the second stage XM6/XM7 and the Miller zero
    resistor sized for the 10-bit's C_vbp (1024 unit gates, 32 replicas, the casbias branch, the
    20 pF MIM, wire) at the 10-bit's crossover (its own gm_ref x Rset with the 8-bit's gm1 and Cc),
    the output pole at P2_RATIO x crossover as the 8-bit's.
  - dac10_casbias: a branch of eight unit currents (46.9 uA, the 8-bit's two of 23.53 uA), so that
    the mirror and the vbc diode keep the 8-bit's current, fingers and matching; XMD sized for the
    10-bit's M1 and M2 with this converter's SIM_GAP.

    python3 sizing/size_bias10.py            # rows and the figures the design note quotes
    python3 sizing/size_bias10.py --check    # the rppd and cap_cmim lines of spice/dac10_*.sp
"""
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import size_array10
from sizing import size_bias as bias

# M1's Vsd - Vdsat in simulation minus the table figure of size_bias._margins(), per corner, for these
# sizes, XMD 8.28 um (sizing/design/bias10_op.sp, dac10_bias with one unit and its switch on).
SIM_GAP = {"tt_1p20V_27C": 0.0147, "ss_1p08V_100C": -0.0105, "ss_1p08V_0C": 0.0010, "ff_1p32V_0C": 0.0344}

TEN = bias.Converter(prefix="dac10_", unit_group="size_array10", unit_block="dac10_unit",
                     i_unit=size_array10.I_UNIT, n_ref=32, n_units=1024, i_cas_ratio=8, ng_branch=4,
                     sim_gap=SIM_GAP, replicas=tuple(f"_{k:02d}" for k in range(1, 33)))


def size():
    return bias.size(TEN)


if __name__ == "__main__":
    if "--check" in sys.argv[1:]:
        diff = bias.check_passives(TEN)
        for line in diff:
            print("DIFFERS:", line)
        print(f"passives: {len(bias.passives(TEN))} checked, {len(diff)} differ")
        sys.exit(1 if diff else 0)
    for row in size():
        print(row.block, row.name, row.w_um, row.l_um, row.ng, row.m, "|", row.reason)
    bias.report(TEN)
