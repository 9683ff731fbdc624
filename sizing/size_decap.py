"""dac_decap's MOS capacitors: the bulk that the step bench's trials chose (docs/design/supplies.md),
in tiles of one sg13_lv_pmos of 10 fingers of 10 x 1 um in inversion."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing.size import Device  # noqa: E402

C_DRV = 1.5e-9       # F on drvdd: the least of the trials that left the step's tail within 0.25 LSB with no package resistance
C_A = 375e-12        # F on avdd: an ideal avdd did not move the step (trials); kept from the first cut
W_TILE = 100.0       # um: 10 fingers of 10 um
L_TILE = 1.0         # um: the channel's series resistance goes with L squared (sizing/design/decap_nqs.sp)
NG_TILE = 10
C_TILE = 1.231e-12   # F, one tile at tt, drain and source at 1.2 V and gate at 0 (sizing/design/decap_cap.sp)


def size():
    m_a = round(C_A / C_TILE / 100) * 100     # whole rows of 100 tiles
    m_d = round(C_DRV / C_TILE / 100) * 100
    return [Device("dac_decap", "XMda", W_TILE, L_TILE, NG_TILE, m_a,
                   f"avdd bulk {m_a * C_TILE * 1e12:.0f} pF through the damping resistor"),
            Device("dac_decap", "XMdr", W_TILE, L_TILE, NG_TILE, m_d,
                   f"drvdd bulk {m_d * C_TILE * 1e12:.0f} pF through the damping resistor")]
