"""Committed generated sources equal what their generators write now, and the netlists agree with
the project's sizing and switching order."""
import re
from pathlib import Path

import pytest

from benches import stimulus as stim
from sizing import order, size

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("bench", sorted(stim.sequences()))
def test_stimulus_files_are_current(bench):
    committed = (ROOT / "benches" / "stim" / f"{bench}.inc").read_text()
    assert committed == stim.include(bench, stim.sequences()[bench], stim.test_modes()[bench]), "run `make stimulus`"


def test_ramp_reads_the_19_test_indices_before_its_codes():
    codes, modes = stim.sequences()["ramp"], stim.test_modes()["ramp"]
    first = stim.LEAD_IN
    assert codes[first + stim.RAMP_FULL_AT] == 255 and codes[first + stim.RAMP_FULL_AT - stim.READ_HOLD + 1] == 255
    assert codes[first + stim.RAMP_ZERO_AT] == 0 and codes[first + stim.RAMP_ZERO_AT - stim.READ_HOLD + 1] == 0
    assert [modes[first + stim.RAMP_GROUPS_AT + g] for g in range(19)] == [(1, g) for g in range(19)]
    assert codes[first + stim.RAMP_CODES_AT:] == list(range(256))
    assert sum(en for en, _ in modes) == 19
    assert all(m == (0, 0) for bench, ms in stim.test_modes().items() if bench != "ramp" for m in ms)


def test_test_pins_change_at_clk_falling_only():
    for bench, modes in stim.test_modes().items():
        for values in ([en for en, _ in modes], *[[(i >> b) & 1 for _, i in modes] for b in range(5)]):
            for t, _ in stim.pin_points(values)[1:]:
                phase = ((t - stim.FIRST_FALL) / stim.PERIOD) % 1.0
                assert min(phase, 1 - phase) < 0.011 + stim.RAMP / stim.PERIOD, (bench, t)


def test_stimulus_changes_data_at_clk_falling_only():
    for bench, codes in stim.sequences().items():
        for bit in range(8):
            for t, _ in stim.bit_points(codes, bit)[1:]:
                phase = ((t - stim.FIRST_FALL) / stim.PERIOD) % 1.0
                assert min(phase, 1 - phase) < 0.011 + stim.RAMP / stim.PERIOD, (bench, bit, t)


def test_no_measured_code_within_20_ns_of_reset_release():
    first_launch = stim.FIRST_FALL + (stim.LEAD_IN + 1) * stim.PERIOD
    assert first_launch >= stim.RELEASE + stim.UNMEASURED


def top_instances():
    text = (ROOT / "spice" / "dac_top.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    out = {}
    for line in joined.split("\n"):
        code = line.split(";")[0].split()
        if code and code[0].lower().startswith("x"):
            out[code[0]] = code[1:]
    return out


def test_top_wires_segments_in_the_switching_order():
    inst = top_instances()
    best, _ = order.best_order()
    for i, slot in enumerate(best):
        words = inst[f"Xsl_seg{i}"]
        assert words[3] == order.cs_port(slot), f"seg{i} drives {words[3]}, the order says {order.cs_port(slot)}"
        assert "wt=16" in words and words[-2] == "dac_slice"
        assert words[0] == f"seg{i}"


def test_top_wires_binary_bits_and_spare():
    inst = top_instances()
    for b in range(4):
        words = inst[f"Xsl_bin{b}"]
        assert words[0] == f"bin{b}" and words[3] == f"cs{16 + b}" and f"wt={2 ** b}" in words
    assert inst["Xs_spare"][:3] == ["cs20", "dvdd", "dvss"]   # gate to outp off, to outn on


def test_order_beats_plain_order():
    best, worst = order.best_order()
    assert sorted(best) == order.SLOTS
    assert worst < 20


def test_netlist_sizes_equal_size_py():
    rows = size.gather()
    devices = size.netlist_devices()
    assert devices, "no sg13_lv device found in spice/"
    assert size.differences(rows, devices) == []


def test_size_check_catches_a_changed_width(tmp_path):
    rows = size.gather()
    devices = size.netlist_devices()
    key = sorted(devices)[0]
    devices[key] = dict(devices[key], w=devices[key]["w"] * 2)
    assert any("w is" in line for line in size.differences(rows, devices))
