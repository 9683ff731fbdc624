"""Sizes of the receivers on their own pair (spice/dac_rx.sp, spice/dac_rxclk.sp).

The pin's gate is the kit's minimum, as dac_din's: its charge is what the pair returns. The
crossing to dvdd is two equal minimum inverters switched on opposite edges. The pass gates that
give the complement are set by sizing/design/rx_align.sp (the two halves' edges at the crossing),
not by the tables: the clock's at 0.4 x sg13g2_inv_1's widths, its edges within 3 ps of the
inverter's at ff 1.32 V 0 C and 5 ps at tt; the data's at the minimum, 7 to 11 ps ahead at ff and
9 to 15 ps at tt (0.3 um channels align them within 3 ps, but gave a larger data kick:
docs/notes/held-code-receivers-pair.md).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing.size import Device, rounded  # noqa: E402

L_DIG = 0.13          # um, kit minimum
W_MIN = 0.15          # um, kit minimum width
INV1_N, INV1_P = 0.74, 1.12   # um, sg13g2_inv_1's devices
CLK_PASS = 0.4        # the clock's pass gate over inv_1's widths (sizing/design/rx_align.sp)


def size():
    rows = []
    b = "dac_rx"
    rows += [Device(b, "XMN1", W_MIN, L_DIG, 1, 1, "minimum gate on the pin, as dac_din"),
             Device(b, "XMP1", 2 * W_MIN, L_DIG, 1, 1, "twice the nmos, trip point near half the pair"),
             Device(b, "XMN2", W_MIN, L_DIG, 1, 1, "the pin's level again"),
             Device(b, "XMP2", 2 * W_MIN, L_DIG, 1, 1, "as XMP1"),
             Device(b, "XMN5", W_MIN, L_DIG, 1, 1, "pass gate for the complement"),
             Device(b, "XMP5", 2 * W_MIN, L_DIG, 1, 1, "pass gate, pmos half"),
             Device(b, "XMN3", W_MIN, L_DIG, 1, 1, "crossing, signal: minimum gate"),
             Device(b, "XMP3", 2 * W_MIN, L_DIG, 1, 1, "crossing, signal"),
             Device(b, "XMN4", W_MIN, L_DIG, 1, 1, "crossing, balance: XMN3's twin"),
             Device(b, "XMP4", 2 * W_MIN, L_DIG, 1, 1, "crossing, balance: XMP3's twin")]
    b = "dac_rxclk"
    rows += [Device(b, "XMN1", rounded(CLK_PASS * INV1_N), L_DIG, 1, 1, "pass gate for the true clock"),
             Device(b, "XMP1", rounded(CLK_PASS * INV1_P), L_DIG, 1, 1, "pass gate, pmos half")]
    return rows
