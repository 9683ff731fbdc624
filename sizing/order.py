#!/usr/bin/env python3
"""The thermometer switching order: which array slot each segment seg[i] switches.

Slot k is the left half of row k plus the right half of row N-1-k (sizing/array_map.py), so a
linear gradient in x or y cancels inside every slot, and a slot's quadratic (centre-to-edge) error
is that of its rows' distance from the centre, d = |k - (N-1)/2| rows:
q(k) = d^2 - mean(d^2) over the N rows (rows^2 units). Slot N/2-1 holds the binary bits and the
spare, so its error is a fixed offset of the binary part. The order switches the N-1 other slots
so that the running sum of q, less its straight line from the first to the last segment, stays
nearest zero at every code: that residue is the gradient's INL. ("A Module Generator for High
Speed CMOS Current Output Digital/Analog Converters", section III, DAC Architecture: rows
selected in an order that minimises gradient effects.)

The search is exact. Slots k and N-1-k have equal q, so a set of switched slots is known, for
the residues that follow, by how many of each distance it holds (0 or 1 at d = 0.5, where the
bits take one slot; 0, 1 or 2 at every other d): 2 x 3^7 states for 16, 2 x 3^15 for 32. Working
back from the full set, each state keeps the least worst residue over the rest,
    V(s) = min over a distance class j not yet full of max(|R(s + j)|, V(s + j)),
with every state visited, so V(empty) is the optimum, not a bound. The order takes, at each
step, the smallest slot number among the choices that reach V: the same order as a search over
subsets of slots (2^15 for 16), which keeps the first of equal worst residues at every step.
Residues are held as integers, R = (N-1) x sum (2k - N + 1)^2 over the switched slots
- i x the same sum over all, 4 (N-1) times the residue in rows^2, so ties are exact.
"""
import argparse
import functools
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from sizing import array_map  # noqa: E402

SIDES = tuple(sorted(array_map.ARRAYS))


def slots(side=16):
    """Thermometer slots in cs-port order: cs1, cs2, ... (the bits' slot N/2-1 left out)."""
    return [k for k in range(side) if k != side // 2 - 1]


SLOTS = slots(16)


def q(slot, side=16):
    centre = (side - 1) / 2
    return (slot - centre) ** 2 - (side * side - 1) / 12


def cs_port(slot, side=16):
    """The array port of a thermometer slot, as the slot map numbers it (its left half-row's)."""
    if slot not in slots(side):
        raise ValueError(f"slot {slot} is no thermometer slot of the {side} x {side} array")
    return f"cs{array_map.port_of(slot, 0, side)}"


def lsb_per_q(side=16):
    """Unit currents of error per rows^2 of q under the quadratic gradient: a slot's `side` units
    cover every column once, so its error is QUADRATIC / rho_c^2 x side x q."""
    return array_map.QUADRATIC / (2 * ((side - 1) / 2) ** 2) * side


def worst_residue(order, side=16):
    """Largest |running sum of q - its straight line| over the segments of `order` (rows^2)."""
    total = sum(q(s, side) for s in order)
    run, out = 0.0, 0.0
    for i, s in enumerate(order, start=1):
        run += q(s, side)
        out = max(out, abs(run - i * total / len(order)))
    return out


def classes(side):
    """Distance classes, nearest the centre first: [(slots, (2k - N + 1)^2)], the bits' slot out."""
    half = side // 2
    out = [([half], 1)]
    for j in range(1, half):
        out.append(([half - 1 - j, half + j], (2 * j + 1) ** 2))
    return out


def best_order(side=16):
    """(order of the thermometer slots, seg[0] first; its worst residue in rows^2)."""
    order, worst = _search(side)
    return list(order), worst


@functools.lru_cache(maxsize=None)
def _search(side):
    if side < 4 or side % 2:
        raise ValueError(f"side {side}: an even number of rows of at least 4")
    cls = classes(side)
    caps = [len(k) for k, _ in cls]
    weight = np.array([w for _, w in cls], dtype=np.int64)
    stride = np.cumprod([1] + [c + 1 for c in caps[:-1]]).astype(np.int64)
    states = int(stride[-1] * (caps[-1] + 1))
    n = sum(caps)
    total = int(sum(c * w for c, w in zip(caps, weight)))

    # count and sum of (2k - N + 1)^2 of every state, digit j the count in class j
    count = np.zeros(1, dtype=np.int8)
    wsum = np.zeros(1, dtype=np.int32)
    for cap, w in zip(caps, weight):
        digit = np.arange(cap + 1)
        count = np.add.outer(digit.astype(np.int8), count).ravel()
        wsum = np.add.outer((digit * w).astype(np.int32), wsum).ravel()
    # reach[s] = max(|R(s)|, V(s)): what a step into s costs at the most from there on
    reach = np.empty(states, dtype=np.int32)
    by_level = np.argsort(count, kind="stable")
    ends = np.cumsum(np.bincount(count, minlength=n + 1))
    del count
    reach[states - 1] = 0
    for level in range(n - 1, -1, -1):
        idx = by_level[ends[level - 1] if level else 0:ends[level]]
        best = np.full(idx.size, np.iinfo(np.int32).max, dtype=np.int32)
        for j, cap in enumerate(caps):
            free = (idx // stride[j]) % (cap + 1) < cap
            best[free] = np.minimum(best[free], reach[idx[free] + stride[j]])
        residue = np.abs(n * wsum[idx].astype(np.int64) - level * total).astype(np.int32)
        reach[idx] = np.maximum(residue, best)
    del wsum, by_level

    state, used, order = 0, [0] * len(cls), []
    for _ in range(n):
        picks = [(int(reach[state + stride[j]]), cls[j][0][used[j]], j) for j, cap in enumerate(caps) if used[j] < cap]
        value = min(v for v, _, _ in picks)
        _, slot, j = min(p for p in picks if p[0] == value)
        order.append(slot)
        used[j] += 1
        state += int(stride[j])
    worst = reach[0]
    # the order's own residues, summed again slot by slot, must reach the state's figure
    weight_of = {k: w for ks, w in cls for k in ks}
    run = [sum(weight_of[k] for k in order[:i]) for i in range(1, n + 1)]
    reached = max(abs(n * r - i * total) for i, r in enumerate(run, start=1))
    if reached != int(worst) or sorted(order) != slots(side):
        raise AssertionError(f"the order reaches {reached}, the search {int(worst)}")
    return tuple(order), int(worst) / (4 * n)


def report(side, out=print):
    start = time.process_time()
    order, worst = best_order(side)
    seconds = time.process_time() - start
    plain = worst_residue(slots(side), side)
    out(f"side {side}: {len(order)} thermometer slots")
    out("seg  slot  port  q")
    for i, slot in enumerate(order):
        out(f"{i:>3}  {slot:>4}  {cs_port(slot, side):>4}  {q(slot, side):+.2f}")
    out(f"worst residue {worst:.2f} rows^2 ({worst * lsb_per_q(side):.4f} LSB at the 0.5% quadratic gradient); "
        f"in slot order {plain:.2f} ({plain * lsb_per_q(side):.4f} LSB); search {seconds:.1f} s of processor time")
    return {"side": side, "order": order, "worst": worst, "plain": plain, "seconds": seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--side", type=int, choices=SIDES, help="one array only (default: both)")
    args = parser.parse_args(argv)
    found = [report(side) for side in ([args.side] if args.side else SIDES)]
    if len(found) > 1:
        print("side  slots  worst rows^2  worst LSB  slot order rows^2  slot order LSB")
        for f in found:
            k = lsb_per_q(f["side"])
            print(f"{f['side']:>4}  {len(f['order']):>5}  {f['worst']:>12.2f}  {f['worst'] * k:>9.4f}  "
                  f"{f['plain']:>17.2f}  {f['plain'] * k:>14.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
