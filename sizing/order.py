#!/usr/bin/env python3
"""The thermometer switching order: which array slot each segment seg[i] switches.

Slot k (k = 0..15) is the left half of row k plus the right half of row 15-k (spice/dac_array.sp),
so a linear gradient in x or y cancels inside every slot, and a slot's quadratic
(centre-to-edge) error is that of its rows' distance from the centre, d = |k - 7.5| rows:
q(k) = d^2 - mean(d^2) over the 16 rows (arbitrary units). Slot 7 holds the binary bits and the
spare, so its error is a fixed offset of the binary part. The order switches the 15 other
slots so that the running sum of q, less its straight line from the first to the last segment,
stays nearest zero at every code: that residue is the gradient's INL. A search over subsets
(2^15 states) finds the order with the least worst residue; among equal ones it keeps the
lexicographically first, so the answer is reproducible. ("A Module Generator for High Speed
CMOS Current Output Digital/Analog Converters", section III, on the switching sequence that
cancels graded errors.)

    python3 sizing/order.py     # prints the order, seg[0] first, as slot numbers and cs ports
"""
import functools
import sys

SLOTS = [k for k in range(16) if k != 7]           # thermometer slots, cs1..cs15 in this order
MEAN_D2 = sum((k - 7.5) ** 2 for k in range(16)) / 16


def q(slot):
    return (slot - 7.5) ** 2 - MEAN_D2


def cs_port(slot):
    """The dac_array port of a thermometer slot: cs1..cs7 = slots 0..6, cs8..cs15 = slots 8..15."""
    return f"cs{SLOTS.index(slot) + 1}"


def best_order():
    total = sum(q(s) for s in SLOTS)
    n = len(SLOTS)

    @functools.lru_cache(maxsize=None)
    def worst_from(used):
        """(least worst residue over the rest, order of the rest) from the set `used` (bitmask)."""
        count = bin(used).count("1")
        if count == n:
            return 0.0, ()
        best = None
        for i, slot in enumerate(SLOTS):
            if used & (1 << i):
                continue
            nxt = used | (1 << i)
            running = sum(q(SLOTS[b]) for b in range(n) if nxt & (1 << b))
            residue = abs(running - (count + 1) * total / n)
            rest, order = worst_from(nxt)
            candidate = (max(residue, rest), (slot,) + order)
            if best is None or candidate[0] < best[0] - 1e-9:
                best = candidate
        return best

    worst, order = worst_from(0)
    return list(order), worst


def main():
    order, worst = best_order()
    plain = list(SLOTS)
    total = sum(q(s) for s in SLOTS)

    def residue(seq):
        run, out = 0.0, 0.0
        for i, s in enumerate(seq, start=1):
            run += q(s)
            out = max(out, abs(run - i * total / len(seq)))
        return out

    print("seg  slot  port  q")
    for i, slot in enumerate(order):
        print(f"{i:>3}  {slot:>4}  {cs_port(slot):>4}  {q(slot):+.2f}")
    print(f"worst residue {worst:.2f} (rows^2 units); in slot order 0..15 it would be {residue(plain):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
