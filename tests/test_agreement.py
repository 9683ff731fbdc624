"""measure/agreement.py and the ramp bench's figures: the model from the run's own test-mode
readings against the ramp's INL."""
import numpy as np
import pytest

import synth
from benches import stimulus as stim
from measure import MeasureError, agreement
from measure import post
from model.converter import Converter

U = synth.UNIT
TOTAL = 256 * U
HUGE = 1e9          # Mohm: no output-resistance term


@pytest.fixture(scope="module")
def conv():
    return Converter.from_files()


def readings_of(conv, ports):
    """ip and in of code 0, the 19 test indices and code 255 for ports (amperes), no Rout."""
    total = ports.sum()
    ip = np.concatenate(([0.0], ports[:19], [ports[:19].sum()]))
    return ip, total - ip


def ramp_of(conv, ports):
    return conv.transfer(ports, HUGE)          # ip - in of codes 0..255


def test_ideal_readings_give_the_ideal_inl(conv):
    ports = conv.weights * U
    ip, i_n = readings_of(conv, ports)
    assert np.abs(agreement.model_inl(conv, ip, i_n, HUGE)).max() < 1e-9


def test_a_segment_error_in_both_readings_and_ramp_agrees(conv):
    ports = conv.weights * U
    ports[0] *= 1.02                          # seg0: on from code 16
    ports[16] *= 0.97                         # bin1
    ip, i_n = readings_of(conv, ports)
    model = agreement.model_inl(conv, ip, i_n, HUGE)
    ramp = ramp_of(conv, ports)
    inl = (ramp - ramp[0]) / ((ramp[-1] - ramp[0]) / 255) - np.arange(256)
    assert np.abs(model).max() > 0.2
    assert agreement.inl_difference(model, inl) < 1e-9


def test_a_swapped_port_order_is_seen(conv):
    ports = conv.weights * U
    ports[0] *= 1.05
    ip, i_n = readings_of(conv, ports)
    swapped = ip.copy()
    swapped[1], swapped[2] = ip[2], ip[1]     # seg0's and seg1's readings exchanged
    ramp = ramp_of(conv, ports)
    inl = (ramp - ramp[0]) / ((ramp[-1] - ramp[0]) / 255) - np.arange(256)
    assert agreement.inl_difference(agreement.model_inl(conv, swapped, i_n, HUGE), inl) > 0.3


def test_rout_term_is_the_port_correction(conv):
    # readings at their own output voltages with Rout 2 Mohm: each port reads P / (1 + w eps)
    eps = 25.0 / 2e6
    ports = conv.weights * U
    ip, i_n = readings_of(conv, ports)
    ip[1:20] = ports[:19] / (1 + conv.weights[:19] * eps)
    ip[20] = ports[:19].sum() / (1 + 255 * eps)
    i_n[20] = ports[19] / (1 + eps)
    got = agreement.port_currents(conv, ip, i_n, 2.0)
    assert got == pytest.approx(ports, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_inl_difference_is_the_largest_either_way(order):
    a, b = np.zeros(256), np.zeros(256)
    a[10], b[200] = 0.3, -0.4
    first, second = (a, b) if order == (0, 1) else (b, a)
    assert agreement.inl_difference(first, second) == pytest.approx(0.4)


def test_segment_spread(conv):
    ports = conv.weights * U
    ports[:15] *= 1 + 0.01 * np.array([1, -1] * 7 + [0])
    ip, _ = readings_of(conv, ports)
    assert agreement.segment_spread_pct(conv, ip) == pytest.approx(100 * np.std(ports[:15], ddof=1) / ports[:15].mean())


def test_missing_and_garbled_readings_fail(conv):
    ip, i_n = readings_of(conv, conv.weights * U)
    with pytest.raises(MeasureError):
        agreement.model_inl(conv, ip[:-1], i_n[:-1], HUGE)
    bad = ip.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        agreement.model_inl(conv, bad, i_n, HUGE)
    bad = ip.copy()
    bad[5] = -1e-6                            # below code 0's reading
    with pytest.raises(MeasureError):
        agreement.model_inl(conv, bad, i_n, HUGE)


def ramp_record(conv, errors):
    codes = stim.sequences()["ramp"]
    ports = conv.weights * U
    ip, _ = readings_of(conv, ports)
    first = stim.LEAD_IN
    groups = {first + stim.RAMP_GROUPS_AT + g: ip[1 + g] for g in range(19)}

    def by_position(j):
        if j in groups:
            return 2 * groups[j] - TOTAL
        return None

    wave, _ = synth.record(codes, lambda c: (2 * (c + errors.get(c, 0.0)) - 256) * U, total=TOTAL,
                           by_position=by_position)
    return wave, codes


def test_ramp_bench_known_answer(conv):
    wave, codes = ramp_record(conv, {c: 0.2 for c in range(64, 192)})
    got = post.ramp(wave, codes, {"rout_mohm": HUGE, "sigma_pct": 0.6})
    assert got["dnl_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert got["inl_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert got["inl_diff_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert got["prodtest_inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert got["inl_outp_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert got["segment_sigma_pct"] == pytest.approx(0.15)


def test_ramp_bench_without_its_readings_fails(conv):
    codes = stim.sequences()["ramp"]
    wave, _ = synth.record(codes, lambda c: (2 * c - 256) * U, total=TOTAL)   # test readings all at code 0
    with pytest.raises(MeasureError):
        post.ramp(wave, codes, {"rout_mohm": HUGE, "sigma_pct": 0.6})
