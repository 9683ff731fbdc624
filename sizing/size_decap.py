"""dac_decap's MOS capacitors: the bulk that the step bench's trials chose (docs/design/supplies.md),
in units of one 10 x 10 um sg13_lv_pmos in inversion."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing.size import Device  # noqa: E402

C_DRV = 750e-12      # F on drvdd: trial G, the least bulk whose full-scale step left no tail at 3 ns
C_A = C_DRV / 2      # F on avdd: half of drvdd's, as in every trial
W_UNIT = L_UNIT = 10.0   # um: a square unit of 100 um2 that tiles under the MIM
C_UNIT = 1.222e-12   # F, one unit at tt, drain and source at 1.2 V and gate at 0 (sizing/design/decap_cap.sp)


def size():
    m_a = round(C_A / C_UNIT)
    return [Device("dac_decap", "XMda", W_UNIT, L_UNIT, 1, m_a,
                   f"avdd bulk {m_a * C_UNIT * 1e12:.0f} pF through the damping resistor"),
            Device("dac_decap", "XMdr", W_UNIT, L_UNIT, 1, 2 * m_a,
                   f"drvdd bulk {2 * m_a * C_UNIT * 1e12:.0f} pF through the damping resistor")]
