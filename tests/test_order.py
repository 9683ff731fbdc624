"""The switching order's search (sizing/order.py): the 8-bit's order pinned, the search against a
search over subsets of slots on small sides, the 10-bit's order against the plain slot order."""
import functools

import pytest

from sizing import array_map, order

EIGHT_BIT = [2, 3, 4, 1, 5, 12, 13, 6, 0, 8, 11, 14, 9, 15, 10]     # spice/dac_top.sp's wiring


def subsets_search(side):
    """Least worst residue over every order of the thermometer slots, by the set of slots switched
    (2^(N-1) states), the first slot in number order among equal worst residues at every step."""
    slots = order.slots(side)
    n = len(slots)
    total = sum(order.q(s, side) for s in slots)

    @functools.lru_cache(maxsize=None)
    def rest(used):
        count = bin(used).count("1")
        if count == n:
            return 0.0, ()
        best = None
        for i, slot in enumerate(slots):
            if used & (1 << i):
                continue
            nxt = used | (1 << i)
            running = sum(order.q(slots[b], side) for b in range(n) if nxt & (1 << b))
            residue = abs(running - (count + 1) * total / n)
            worst, tail = rest(nxt)
            candidate = (max(residue, worst), (slot,) + tail)
            if best is None or candidate[0] < best[0] - 1e-9:
                best = candidate
        return best

    worst, found = rest(0)
    return list(found), worst


@pytest.fixture(scope="module")
def ten_bit():
    return order.best_order(32)


# ---- THE 8-BIT
def test_8bit_order_is_the_wired_one():
    found, worst = order.best_order(16)
    assert found == EIGHT_BIT
    assert worst == pytest.approx(17.2, abs=1e-9)
    assert order.worst_residue(order.slots(16), 16) == pytest.approx(60.8, abs=1e-9)


@pytest.mark.parametrize("side", [6, 8, 10, 12, 16])
def test_search_equals_the_search_over_subsets(side):
    found, worst = order.best_order(side)
    want, want_worst = subsets_search(side)
    assert found == want
    assert worst == pytest.approx(want_worst, abs=1e-9)


def test_search_is_repeatable():
    assert order._search.__wrapped__(16) == order._search.__wrapped__(16)


# ---- THE 10-BIT
def test_10bit_order_switches_every_slot_once(ten_bit):
    found, _ = ten_bit
    assert sorted(found) == order.slots(32) == [k for k in range(32) if k != 15]


def test_10bit_worst_residue_is_the_order_s_own_and_below_the_plain_order(ten_bit):
    found, worst = ten_bit
    plain = order.worst_residue(order.slots(32), 32)
    assert worst == pytest.approx(order.worst_residue(found, 32), abs=1e-9)
    assert worst < plain
    assert worst < 0.5 * plain


def test_10bit_order_no_worse_than_simple_alternations(ten_bit):
    # centre and edge slots in turn: any valid order bounds the optimum from above
    _, worst = ten_bit
    inner = [15 - j for j in range(1, 16)] + [16 + j for j in range(16)]
    inner.sort(key=lambda k: abs(k - 15.5))
    alternating = [x for pair in zip(inner[:16], reversed(inner[15:])) for x in pair][:31]
    assert sorted(alternating) == order.slots(32)
    assert worst <= order.worst_residue(alternating, 32) + 1e-9


def test_main_prints_both_orders_and_residues(ten_bit, capsys):
    assert order.main([]) == 0
    out = capsys.readouterr().out
    assert "side 16: 15 thermometer slots" in out and "side 32: 31 thermometer slots" in out
    assert out.count("worst residue") == 2
    table = out.strip().split("\n")[-2:]
    assert table[0].split()[:2] == ["16", "15"] and float(table[0].split()[2]) == pytest.approx(17.2, abs=0.005)
    assert table[1].split()[:2] == ["32", "31"]
    assert float(table[1].split()[2]) == pytest.approx(ten_bit[1], abs=0.005)


# ---- PORTS AND RESIDUES, KNOWN ANSWERS
def test_cs_ports_skip_the_bits_slot():
    assert [order.cs_port(k, 16) for k in (0, 6, 8, 15)] == ["cs1", "cs7", "cs8", "cs15"]
    assert [order.cs_port(k, 32) for k in (0, 14, 16, 31)] == ["cs1", "cs15", "cs16", "cs31"]
    with pytest.raises(ValueError):
        order.cs_port(15, 32)


@pytest.mark.parametrize("sequence, step", [([4, 0, 1, 2, 5, 6, 7], 5), ([7, 6, 5, 2, 1, 0, 4], 2)])
def test_worst_residue_known_answer_in_both_orders(sequence, step):
    # side 8, bits in slot 3: q = d^2 - 5.25 = 7, 1, -3, (bits), -5, -3, 1, 7 for slots 0..7, total 5.
    # [4, 0, 1, 2, 5, 6, 7]: running -5, 2, 3, 0, -3, -2, 5 against i x 5/7: worst 3 + 25/7 = 46/7
    # at step 5; reversed, the same figure at step 2 (8 - 10/7)
    assert order.worst_residue(sequence, 8) == pytest.approx(46 / 7, abs=1e-12)
    running = 0.0
    for i, slot in enumerate(sequence[:step], start=1):
        running += order.q(slot, 8)
    assert abs(running - step * 5 / 7) == pytest.approx(46 / 7, abs=1e-12)
    assert order.worst_residue(sequence[:-1] + sequence[-1:], 8) > order.worst_residue(order.best_order(8)[0], 8)


def test_order_s_errors_are_the_slot_map_s():
    # what the order cancels is what sizing/array_map.py's gradient check holds each slot to
    for side in (16, 32):
        for slot in order.slots(side):
            assert order.lsb_per_q(side) * order.q(slot, side) == pytest.approx(array_map.row_error(slot, side),
                                                                                 rel=1e-12, abs=1e-15)
            assert array_map.map_errors(side)[int(order.cs_port(slot, side)[2:])] == pytest.approx(
                abs(array_map.row_error(slot, side)), rel=1e-9)


def test_lsb_per_rows2():
    # 0.005 x N / (2 ((N-1)/2)^2): 16 -> 7.11e-4, 32 -> 3.33e-4 unit currents
    assert order.lsb_per_q(16) == pytest.approx(0.005 * 16 / 112.5, rel=1e-12)
    assert order.lsb_per_q(32) == pytest.approx(0.005 * 32 / 480.5, rel=1e-12)


def test_odd_or_small_side_fails():
    for side in (7, 2):
        with pytest.raises(ValueError):
            order.best_order(side)
