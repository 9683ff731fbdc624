"""Placement check of the drawn array (layout/check_placement.py): the good layout passes; a
swapped pair of half-rows, a missing dummy, a moved unit, a missing or unreadable GDS fail. The
faulty layouts come from the generator with its slot map replaced in the test, or from copies of
the GDS edited here."""
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import dac_array  # noqa: E402
from layout import check_placement as cp  # noqa: E402
from sizing import array_map  # noqa: E402

KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


def run_check(gds):
    """Exit code and output of the check under the Python that has KLayout's module."""
    assert KLAYOUT_PYTHON, "PYTHON_EXE (the image's Python with the klayout module) is not set"
    run = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "check_placement.py"), str(gds)],
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def write(lib, path):
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    lib, unit = dac_array.build()
    return write(lib, tmp_path_factory.mktemp("good") / "dac_array.gds"), unit


def test_good_layout_passes(good):
    code, out = run_check(good[0])
    assert code == 0, out
    assert "placement PASS" in out
    assert "256 units, 68 dummies" in out


def test_swapped_half_rows_fail(tmp_path, monkeypatch):
    # the left halves of rows 2 and 3 trade slots: cs3 and cs4 each lose their centred pair
    def swapped(r, c):
        if c < 8 and r in (2, 3):
            return array_map.port_of(5 - r, c)
        return array_map.port_of(r, c)
    monkeypatch.setattr(dac_array, "port_of", swapped)
    lib, _ = dac_array.build()
    code, out = run_check(write(lib, tmp_path / "swapped.gds"))
    assert code == 1, out
    assert "unit (row 2, column 0) is on cs4, the slot map puts cs3 there" in out
    assert "cs3: gradient error" in out and "cs4: gradient error" in out


def edited(good_gds, tmp_path, name, change):
    lib = gdstk.read_gds(str(good_gds))
    top = next(c for c in lib.cells if c.name == "dac_array")
    change(top)
    return write(lib, tmp_path / name)


def test_missing_dummy_fails(good, tmp_path):
    gds, unit = good
    where = (6 * unit.px, 0.0)              # bottom dummy row, under column 5

    def drop(top):
        refs = [r for r in top.references if tuple(round(v, 4) for v in r.origin) == where]
        assert len(refs) == 2, "the unit and its dummy tie"
        for r in refs:
            top.remove(r)
    code, out = run_check(edited(gds, tmp_path, "no_dummy.gds", drop))
    assert code == 1, out
    assert "unit (row 15, column 5) lacks 1 of its eight neighbours" in out


def test_moved_unit_fails(good, tmp_path):
    gds, unit = good
    where = (4 * unit.px, (16 - 7) * unit.py)     # row 7, column 3 (bit 1)

    def move(top):
        ref = next(r for r in top.references
                   if r.cell.name == "dac_unit" and tuple(round(v, 4) for v in r.origin) == where)
        ref.origin = (where[0] + 0.5, where[1])
    code, out = run_check(edited(gds, tmp_path, "moved.gds", move))
    assert code == 1, out
    assert "placement FAIL" in out


def test_missing_or_unreadable_gds_fails(tmp_path):
    code, out = run_check(tmp_path / "nothing.gds")
    assert code == 1 and "no such GDS" in out
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file")
    code, out = run_check(garbled)
    assert code == 1 and "placement FAIL" in out
    other = gdstk.Library()
    other.add(gdstk.Cell("something_else"))
    code, out = run_check(write(other, tmp_path / "other.gds"))
    assert code == 1 and "no single top cell dac_array" in out


# ---- the gradient figure, known answers
def test_linear_gradient_known_answer():
    # one pitch left and right of the centre: 1% over 16 pitches, 1/16 % each way, no quadratic part
    err = cp.slot_errors({(-1.0, 0.0): 1, (1.0, 0.0): 2})
    assert err[1] == pytest.approx(0.01 / 16, rel=1e-12)
    assert err[2] == pytest.approx(0.01 / 16, rel=1e-12)


def test_quadratic_gradient_known_answer():
    # centre unit against a point-symmetric pair at 5 pitches: rho^2 0, 25, 25, mean 50/3
    err = cp.slot_errors({(0.0, 0.0): 1, (3.0, 4.0): 2, (-3.0, -4.0): 2})
    q = 0.005 / (2 * 7.5 ** 2) * 50 / 3
    assert err[1] == pytest.approx(q, rel=1e-12)
    assert err[2] == pytest.approx(q, rel=1e-12)


def test_worst_angle_is_the_worst_of_all_angles():
    # unequal linear parts in x and y, both signs, and a quadratic part: the closed form must equal
    # the largest |error| over a fine sweep of angles
    places = {(2.0, -1.0): 1, (-5.0, 0.0): 1, (4.0, 3.0): 2, (-1.0, -2.0): 2}
    err = cp.slot_errors(places)
    n = len(places)
    mx = sum(u for u, _ in places) / n
    my = sum(v for _, v in places) / n
    rho = {k: (k[0] - mx) ** 2 + (k[1] - my) ** 2 for k in places}
    mean = sum(rho.values()) / n
    for port in (1, 2):
        mine = [k for k, p in places.items() if p == port]
        worst = 0.0
        for step in range(3600):
            t = 2 * math.pi * step / 3600
            e = sum(0.01 / 16 * ((u - mx) * math.cos(t) + (v - my) * math.sin(t)) +
                    0.005 / 112.5 * (rho[(u, v)] - mean) for u, v in mine)
            worst = max(worst, abs(e))
        assert err[port] == pytest.approx(worst, rel=1e-5)


def test_map_figure_has_no_linear_part_in_thermometer_slots():
    err = cp.map_errors()
    ideal = {(c - 7.5, 7.5 - r): array_map.port_of(r, c) for r in range(16) for c in range(16)}
    rho = {k: k[0] ** 2 + k[1] ** 2 for k in ideal}
    mean = sum(rho.values()) / 256
    for port in range(1, 16):
        q = 0.005 / 112.5 * sum(rho[k] - mean for k, p in ideal.items() if p == port)
        assert err[port] == pytest.approx(abs(q), rel=1e-9)
