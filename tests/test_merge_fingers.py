"""layout/merge_fingers.py: parallel fingers become one device, junctions stay on their nets, dummies go."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.split("\n"):
        if line.startswith("X"):
            name, nets, model, params = merge_fingers.parse_device(line)
            found[nets[1]] = (nets, {k: merge_fingers.number(v) for k, v in params.items() if k != "pre_layout"})
    return found


def test_fingers_merged_and_dummy_dropped():
    text, fingers, written, dummies = merge_fingers.merge(CASE)
    assert (fingers, written, dummies) == (5, 2, 1)
    found = devices(text)
    nets, p = found["g1"]
    assert p["w"] == pytest.approx(8e-6) and p["ng"] == 2 and p["l"] == pytest.approx(0.5e-6)
    area = {nets[0]: (p["ad"], p["pd"]), nets[2]: (p["as"], p["ps"])}
    assert area["out"] == pytest.approx((2e-12, 4e-6))      # 1p + 1p, whichever side
    assert area["mid"] == pytest.approx((6e-12, 12e-6))     # 3p + 3p
    nets, p = found["g2"]
    area = {nets[0]: (p["ad"], p["pd"]), nets[2]: (p["as"], p["ps"])}
    assert area["avdd"] == pytest.approx((10e-12, 20e-6)) and area["mid"] == pytest.approx((4e-12, 8e-6))


def test_capacitors_kept():
    text, *_ = merge_fingers.merge(CASE)
    assert "C0 out avdd 1e-15" in text


def test_different_gates_stay_apart():
    text, *_ = merge_fingers.merge(CASE)
    assert set(devices(text)) == {"g1", "g2"}


@pytest.mark.parametrize("bad", ["X0 out g1 mid sg13_lv_pmos w=4u l=0.5u", "X0 out g1 mid avdd sg13_lv_pmos w=4q l=0.5u"])
def test_garbled_device_fails(bad):
    with pytest.raises(ValueError):
        merge_fingers.merge(f".subckt cell out g1 mid avdd\n{bad}\n.ends\n")


def test_no_devices_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt cell a b\nC0 a b 1f\n.ends\n")
