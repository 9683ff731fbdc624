#!/usr/bin/env python3
"""Code sequences of the converter's benches, and the PWL sources that play them.

One place defines what each bench plays, so the decks (through the files this script writes,
benches/stim/<bench>.inc) and the measurements (measure/post.py) read the same sequence.

Timing (the macro's signal flow, README.md): clk period 5 ns from t = 0 (rising at 0, falling at
2.5 ns + k x 5 ns at the source). Code j of a sequence is put on d at source falling edge j
(50 ps ramps; code 0 of the list from t = 0), sampled by the decoder at the clk rising edge
that follows, and launched by the next clk falling edge at the macro pin: launching edge j + 1,
counting the pin's falling edges from 0. Each code is read 4.9 ns after its launching edge.
rst_n is low from t = 0 (through the operating point) and released at 1.25 ns, between edges;
LEAD_IN codes of 0 come first, so no measured code launches within 20 ns of the release.

    python3 benches/stimulus.py          # rewrites benches/stim/*.inc
"""
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 5e-9
FIRST_FALL = 2.5e-9        # source falling edge 0
RAMP = 50e-12              # edge time of clk, data and rst_n at their sources
RELEASE = 1.25e-9          # rst_n rises here
READ_AFTER = 4.9e-9        # read each code this long after its launching edge
LEAD_IN = 3                   # codes of 0 played before a bench's own sequence
UNMEASURED = 20e-9         # after the release of rst_n

# convert: 0 and 255 at the start and at the end; the carries and the binary codes between
CONVERT = [0, 255, 1, 2, 15, 16, 17, 31, 32, 48, 64, 96, 112, 127, 128, 129, 143, 160, 192, 239, 240, 254,
           0, 255]
# convert10: the 10-bit converter (spice/dac10_top.sp); 0 and 1023 at the start and at the end, between
# them bit 0 alone, the first segment carry (31 -> 32), the middle carry (511 -> 512) and 1022
CONVERT10 = [0, 1023, 1, 31, 32, 511, 512, 1022, 0, 1023]
# data and test-index pins of each bench's converter: the 8-bit's unless named here
PINS = {"convert10": (10, 6)}
PINS_8BIT = (8, 5)
# step: 0 -> 255, held STEP_HOLD cycles, then 255 -> 0, held STEP_TAIL cycles. Both final levels
# are DC levels from the operating point (rst_n low: every unit steers to outn, so code 0 is the
# operating point itself and code 255, all units but the spare on outp, is the operating point's
# total array current x (1 - 2/256)); a slow bias tail after either step is then judged in full,
# however slow the current loop (measure/post.py step).
STEP_HOLD = 20
STEP_TAIL = 20
# alternating: codes 255 and 0 in turn every clock, ALTERNATE pairs (outside CI: make step-alternating),
# so that each code launches onto the supplies' response to the last: the pattern an integrator's
# test screen plays, and the one that once stopped the simulator at the avdd package node
ALTERNATE = 30
# glitch: each code held two cycles; 127 -> 128 and 128 -> 127 carry through every bit, and
# 128 -> 129 (bit 0 alone, no carry) times the converter's output delay
GLITCH = [127] * 6 + [128] * 2 + [127] * 2 + [128] * 2 + [129] * 3
GLITCH_HOLD = 2
POWER_SEED = 1
POWER_CODES = 42           # 200 ns of pseudo-random codes after the first two
# ramp: before its codes 0..255, the production test's readings in the same run, as a tester
# takes them (static): code 255 and code 0, each held READ_HOLD cycles and read in the last (a
# full-scale step leaves a tail of 0.3 LSB 4.9 ns after it), then the 19 test indices a cycle
# each (test_en high, d at 0; index g steers segment g or, from 15, binary bit g - 15 to outp:
# steps of at most 16 units), then two cycles of code 0 before the ramp
TEST_INDICES = 19
READ_HOLD = 4
RAMP_FULL_AT = READ_HOLD - 1                       # positions after LEAD_IN
RAMP_ZERO_AT = 2 * READ_HOLD - 1
RAMP_GROUPS_AT = 2 * READ_HOLD
RAMP_CODES_AT = RAMP_GROUPS_AT + TEST_INDICES + 2


def sequences():
    """{bench: list of codes (the LEAD_IN zeros included)}."""
    rng = random.Random(POWER_SEED)
    lead = [0] * LEAD_IN
    return {
        "convert": lead + CONVERT,
        "convert10": lead + CONVERT10,
        "ramp": lead + [255] * READ_HOLD + [0] * READ_HOLD + [0] * (TEST_INDICES + 2) + list(range(256)),
        "step": lead + [255] * STEP_HOLD + [0] * STEP_TAIL,
        "alternating": lead + [255, 0] * ALTERNATE,
        "glitch": lead + GLITCH,
        "power": lead + [rng.randrange(256) for _ in range(POWER_CODES)],
    }


def test_modes():
    """{bench: list of (test_en, test_idx) at each position of its sequence}."""
    modes = {bench: [(0, 0)] * len(codes) for bench, codes in sequences().items()}
    ramp = modes["ramp"]
    for g in range(TEST_INDICES):
        ramp[LEAD_IN + RAMP_GROUPS_AT + g] = (1, g)
    return modes


def stop_time(codes):
    """Simulation end: the last code's read time plus 0.1 ns."""
    return FIRST_FALL + len(codes) * PERIOD + READ_AFTER + 0.1e-9


def window(codes):
    """The measured span: from the first measured code's launch (at the source) for 200 ns, or to
    the end of the run if that comes first (the power bench's averaging window)."""
    start = FIRST_FALL + (LEAD_IN + 1) * PERIOD
    return start, min(start + 200e-9, stop_time(codes))


def pwl(points):
    text = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points)
    return f"PWL({text})"


def bit_points(codes, bit):
    level = lambda code: "{dvdd}" if (code >> bit) & 1 else "0"
    points = [(0.0, level(codes[0]))]
    for j in range(1, len(codes)):
        old, new = level(codes[j - 1]), level(codes[j])
        if old != new:
            t = FIRST_FALL + j * PERIOD  # source falling edge j
            points += [(t, old), (t + RAMP, new)]
    return points


def pin_points(values):
    """PWL points of a pin taking values[j] (0 or 1) from source falling edge j."""
    level = lambda v: "{dvdd}" if v else "0"
    points = [(0.0, level(values[0]))]
    for j in range(1, len(values)):
        if values[j] != values[j - 1]:
            t = FIRST_FALL + j * PERIOD
            points += [(t, level(values[j - 1])), (t + RAMP, level(values[j]))]
    return points


def pins(bench):
    """(data bits, test-index bits) of the converter that the bench plays."""
    return PINS.get(bench, PINS_8BIT)


def include(bench, codes, modes):
    data_bits, index_bits = pins(bench)
    if any(not 0 <= code < 2 ** data_bits for code in codes):
        raise ValueError(f"{bench}: a code outside 0..{2 ** data_bits - 1}")
    lines = [f"* {bench}: code sequence of the {bench} bench, {len(codes)} codes at 200 MS/s.",
             "* Generated by benches/stimulus.py from its sequence; do not edit, run that script.",
             f"* codes: {' '.join(map(str, codes))}",
             f".csparam tstop={stop_time(codes) * 1e9:.4f}n",
             f".csparam wfrom={window(codes)[0] * 1e9:.4f}n",
             f".csparam wto={window(codes)[1] * 1e9:.4f}n"]
    for bit in range(data_bits):
        lines.append(f"Vd{bit} d{bit}_src 0 {pwl(bit_points(codes, bit))}")
    lines.append(f"Vrst rst_src 0 {pwl([(0.0, '0'), (RELEASE, '0'), (RELEASE + RAMP, '{dvdd}')])}")
    lines.append(f"Vte te_src 0 {pwl(pin_points([en for en, _ in modes]))}")
    for bit in range(index_bits):
        lines.append(f"Vti{bit} ti{bit}_src 0 {pwl(pin_points([(idx >> bit) & 1 for _, idx in modes]))}")
    return "\n".join(lines) + "\n"


def main():
    folder = ROOT / "benches" / "stim"
    folder.mkdir(exist_ok=True)
    modes = test_modes()
    for bench, codes in sequences().items():
        (folder / f"{bench}.inc").write_text(include(bench, codes, modes[bench]))
        print(f"wrote benches/stim/{bench}.inc ({len(codes)} codes, stop {stop_time(codes) * 1e9:.1f} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
