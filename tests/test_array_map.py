"""dac_array slot map: the generated netlist, its unit counts, centroids and symmetry."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import array_map  # noqa: E402


@pytest.fixture(scope="module")
def text():
    return array_map.netlist()


@pytest.fixture(scope="module")
def mapping(text):
    return array_map.read_map(text)


def test_committed_netlist_is_what_the_generator_writes(text):
    assert array_map.NETLIST.exists(), "spice/dac_array.sp is missing"
    assert array_map.NETLIST.read_text() == text


def test_256_distinct_unit_instances(text):
    names = re.findall(r"^(Xu_\S+)\s", text, re.M)
    assert len(names) == 256
    assert len(set(names)) == 256
    assert not re.search(r"dac_unit.*\bm\s*=", text, re.I), "a unit instance with m would share one mismatch draw"


def test_subckt_ports_in_order(text):
    line = next(l for l in text.split("\n") if l.lower().startswith(".subckt"))
    assert line.split() == [".subckt", "dac_array", "avdd", "vbp", "vbc"] + [f"cs{i}" for i in range(1, 21)]


def test_unit_count_per_port(mapping):
    counts = {}
    for port in mapping.values():
        counts[port] = counts.get(port, 0) + 1
    assert {p: counts.get(p, 0) for p in range(1, 16)} == {p: 16 for p in range(1, 16)}
    assert [counts.get(p, 0) for p in (16, 17, 18, 19, 20)] == [1, 2, 4, 8, 1]
    assert set(counts) == set(range(1, 21))


def test_port_order_of_the_thermometer_slots(mapping):
    # cs1..cs7 = slots 0..6, cs8..cs15 = slots 8..15: slot k is the left half of row k
    for port, slot in list(zip(range(1, 8), range(0, 7))) + list(zip(range(8, 16), range(8, 16))):
        assert {mapping[(slot, c)] for c in range(8)} == {port}
        assert {mapping[(15 - slot, c)] for c in range(8, 16)} == {port}


def test_thermometer_centroids_at_the_centre(mapping):
    for port in range(1, 16):
        units = [cell for cell, p in mapping.items() if p == port]
        assert sum(r for r, _ in units) / len(units) == pytest.approx(7.5, abs=1e-12)
        assert sum(c for _, c in units) / len(units) == pytest.approx(7.5, abs=1e-12)


def test_binary_bits_point_symmetric_and_in_rows_7_and_8(mapping):
    mirror = lambda cell: (15 - cell[0], 15 - cell[1])
    for port in (17, 18, 19):
        units = {cell for cell, p in mapping.items() if p == port}
        assert {mirror(u) for u in units} == units
        assert {r for r, _ in units} == {7, 8}
    bit0 = [cell for cell, p in mapping.items() if p == 16]
    spare = [cell for cell, p in mapping.items() if p == 20]
    assert len(bit0) == 1 and bit0[0][0] == 7 and bit0[0][1] < 8
    assert spare == [mirror(bit0[0])]


def test_sound_map_has_no_faults(mapping):
    assert array_map.check_map(mapping) == []


def _moved(text, cell, port):
    r, c = cell
    pattern = re.compile(rf"^(Xu_r{r:02d}_c{c:02d} avdd vbp vbc )cs\d+( dac_unit)$", re.M)
    damaged, count = pattern.subn(rf"\g<1>cs{port}\g<2>", text)
    assert count == 1
    return damaged


@pytest.mark.parametrize("cell,port", [((0, 0), 2), ((3, 12), 5), ((7, 7), 17), ((8, 8), 16), ((7, 0), 1)])
def test_a_unit_moved_to_another_slot_is_caught(text, cell, port):
    damaged = array_map.read_map(_moved(text, cell, port))
    assert array_map.check_map(damaged) != []


def test_two_units_swapped_between_slots_is_caught(text):
    # counts stay right; the centroid of both thermometer slots moves
    damaged = _moved(_moved(text, (0, 0), 2), (1, 3), 1)
    faults = array_map.check_map(array_map.read_map(damaged))
    assert any("centroid" in f for f in faults)


def test_binary_swap_breaking_symmetry_is_caught(text):
    # bit 2 and bit 3 trade one left-half unit each: counts stay, symmetry breaks
    left = {c: p for (r, c), p in array_map.read_map(text).items() if r == 7 and c < 8}
    b2 = next(c for c, p in left.items() if p == 18)
    b3 = next(c for c, p in left.items() if p == 19)
    damaged = _moved(_moved(text, (7, b2), 19), (7, b3), 18)
    faults = array_map.check_map(array_map.read_map(damaged))
    assert any("point-symmetric" in f for f in faults)


def test_garbled_or_missing_unit_lines_fail(text):
    with pytest.raises(ValueError):
        array_map.read_map(text.replace("Xu_r05_c05 avdd vbp vbc", "Xu_r05_c05 avdd vbp", 1))
    with pytest.raises(ValueError):
        array_map.read_map(text.replace("Xu_r05_c05 avdd vbp vbc cs6", "Xu_r05_c05 avdd vbp vbc out6", 1))
    with pytest.raises(ValueError):
        array_map.read_map("* nothing here\n")
    dropped = re.sub(r"^Xu_r09_c09 .*\n", "", text, flags=re.M)
    assert array_map.check_map(array_map.read_map(dropped)) != []


def test_no_estimated_wire_loads(text):
    # the array is drawn: its wiring comes from the extracted layout, not from estimates here
    assert "cparasitic" not in text
    assert not re.search(r"^XC", text, re.M)


def test_header_is_a_title_and_the_generated_by_line(text):
    head = text.split(".subckt")[0].strip().split("\n")
    assert len(head) == 2
    assert head[0].startswith("* dac_array:")
    assert "Generated by sizing/array_map.py" in head[1]
