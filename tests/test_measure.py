"""Tests of the measurement code (measure/): known answers, both orders, garbled inputs."""
import math
from pathlib import Path

import numpy as np
import pytest

import synth
from benches import stimulus as stim
from measure import MeasureError, post
from measure.dynamic import glitch_area, output_delay, settle_time
from measure.edges import launching_edges
from measure.static import dnl_inl, drift, endpoint_error
from measure.wave import read

CASES = Path(__file__).resolve().parent / "cases"
LSB = 2 * synth.UNIT          # differential LSB


# ---- static: endpoint error, DNL, INL, drift

def line(codes, errors=None):
    errors = errors or {}
    return np.array([c * LSB + errors.get(c, 0.0) * LSB for c in codes])


def test_endpoint_error_known_answer():
    codes = [0, 1, 128, 200, 255]
    error, lsb = endpoint_error(codes, line(codes, {128: 0.3}))
    assert error == pytest.approx(0.3, abs=1e-9)
    assert lsb == pytest.approx(LSB, rel=1e-9)


@pytest.mark.parametrize("first,second", [(-0.4, 0.2), (0.2, -0.4)])
def test_endpoint_error_takes_worst_magnitude_in_both_orders(first, second):
    codes = [0, 64, 192, 255]
    error, _ = endpoint_error(codes, line(codes, {64: first, 192: second}))
    assert error == pytest.approx(0.4, abs=1e-9)


def test_endpoint_line_uses_mean_of_repeated_endpoints_and_drift():
    codes = [0, 255, 100, 0, 255]
    values = line(codes)
    values[3] += 0.2 * LSB                  # code 0 read 0.2 LSB higher at the end
    error, lsb = endpoint_error(codes, values)
    assert drift(codes, values, lsb) == pytest.approx(0.2, rel=1e-3)
    assert error == pytest.approx(0.1, rel=1e-2)   # the line sits midway between the two 0 reads


@pytest.mark.parametrize("codes,values", [([0, 128], [0.0, 1.0]),            # no 255
                                          ([0, 255], [0.0, float("nan")]),    # not finite
                                          ([0, 255, 3], [0.0, 1.0]),          # lengths differ
                                          ([0, 255], [1.0, 0.0])])            # falling line
def test_endpoint_error_fails_on_bad_input(codes, values):
    with pytest.raises(MeasureError):
        endpoint_error(codes, values)


def test_drift_needs_a_repeated_code():
    with pytest.raises(MeasureError):
        drift([0, 255], [0.0, 1.0], 1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_dnl_inl_known_answer_both_signs(sign):
    codes = list(range(256))
    errors = {c: sign * 0.3 for c in range(128, 255)}   # codes 128..254 sit 0.3 LSB off the line
    dnl, inl = dnl_inl(codes, line(codes, errors))
    assert dnl[128] == pytest.approx(sign * 0.3, abs=1e-9)
    assert dnl[255] == pytest.approx(-sign * 0.3, abs=1e-9)
    assert np.abs(inl).max() == pytest.approx(0.3, abs=1e-9)
    assert inl[200] == pytest.approx(sign * 0.3, abs=1e-9)


def test_dnl_reads_codes_in_any_order():
    codes = list(range(256))[::-1]
    dnl, inl = dnl_inl(codes, line(codes, {77: 0.25}))
    assert dnl[77] == pytest.approx(0.25, abs=1e-9) and dnl[78] == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("codes", [list(range(255)), list(range(255)) + [254]])
def test_dnl_fails_on_missing_or_repeated_code(codes):
    with pytest.raises(MeasureError):
        dnl_inl(codes, line(codes))


# ---- edges

def test_launching_edges_are_the_falling_crossings():
    t = np.arange(0, 60e-9, synth.DT)
    edges = launching_edges(t, synth.clock(t, high=0.3), stim.PERIOD)
    assert edges[:10] == pytest.approx(synth.falling_edges(10, 0.3), abs=1e-13)


def test_launching_edges_fail_on_missing_edge():
    t = np.arange(0, 60e-9, synth.DT)
    clk = synth.clock(t)
    clk[(t > 20e-9) & (t < 27e-9)] = 1.2      # one low phase lost: an edge missing
    with pytest.raises(MeasureError):
        launching_edges(t, clk, stim.PERIOD)


def test_launching_edges_fail_on_a_flat_clock():
    t = np.arange(0, 60e-9, synth.DT)
    with pytest.raises(MeasureError):
        launching_edges(t, np.zeros_like(t), stim.PERIOD)


# ---- settling, delay, glitch area

def exponential(t, edge, delay, tau, start, final):
    x = np.clip(t - edge - delay, 0, None)
    return final + (start - final) * np.exp(-x / tau)


@pytest.mark.parametrize("start,final", [(0.0, 1.0), (1.0, 0.0)])
def test_settle_time_known_answer_both_directions(start, final):
    t = np.arange(0, 40e-9, 1e-12)
    edge, delay, tau, tol = 5e-9, 0.5e-9, 0.2e-9, 0.5 / 255
    y = exponential(t, edge, delay, tau, start, final)
    want = delay + tau * math.log(1 / tol)
    assert settle_time(t, y, edge, final, tol, 39e-9) == pytest.approx(want, rel=2e-3)


def test_settle_time_sees_a_late_excursion():
    t = np.arange(0, 40e-9, 1e-12)
    y = exponential(t, 5e-9, 0.5e-9, 0.2e-9, 0.0, 1.0)
    y[(t > 20e-9) & (t < 21e-9)] += 0.01          # a kick at 15 ns after the edge
    assert settle_time(t, y, 5e-9, 1.0, 0.005, 39e-9) == pytest.approx(16e-9, abs=2e-12)


def test_settle_time_fails_when_not_settled():
    t = np.arange(0, 40e-9, 1e-12)
    y = exponential(t, 5e-9, 0.5e-9, 20e-9, 0.0, 1.0)   # far too slow for the window
    with pytest.raises(MeasureError):
        settle_time(t, y, 5e-9, 1.0, 0.002, 39e-9)


@pytest.mark.parametrize("before,after", [(0.0, 1.0), (1.0, 0.0)])
def test_output_delay_known_answer(before, after):
    t = np.arange(0, 20e-9, 1e-12)
    y = before + (after - before) / (1 + np.exp(-(t - 5.7e-9) / 30e-12))
    assert output_delay(t, y, 5e-9, before, after, 15e-9) == pytest.approx(0.7e-9, abs=2e-12)


@pytest.mark.parametrize("height", [3.0, -3.0])
def test_glitch_area_known_answer_and_sign(height):
    t = np.arange(0, 20e-9, 1e-12)
    y = np.where(t >= 5.6e-9, 1.0, 0.0) + np.where((t >= 5.6e-9) & (t < 5.8e-9), height, 0.0)
    area = glitch_area(t, y, 5e-9, 0.6e-9, 0.0, 1.0, 15e-9)
    assert area == pytest.approx(height * 0.2e-9, rel=2e-2)


def test_glitch_area_charges_a_misplaced_ideal_step():
    t = np.arange(0, 20e-9, 1e-12)
    y = np.where(t >= 5.6e-9, 1.0, 0.0)          # the real step comes 0.6 ns after the edge
    # an ideal step placed at the edge instead makes -0.6 (units x ns) of false area
    assert glitch_area(t, y, 5e-9, 0.0, 0.0, 1.0, 15e-9) == pytest.approx(-0.6e-9, rel=1e-2)
    assert glitch_area(t, y, 5e-9, 0.6e-9, 0.0, 1.0, 15e-9) == pytest.approx(0.0, abs=1e-12)   # one grid step of a sampled step


# ---- whole benches on synthetic records

def test_convert_bench_known_answer():
    codes = stim.sequences()["convert"]
    wave, _ = synth.record(codes, lambda c: (c + (0.35 if c == 127 else 0.0)) * LSB)
    got = post.convert(wave, codes)
    assert got["error_lsb"] == pytest.approx(0.35, abs=1e-6)
    assert got["drift_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert got["fullscale_ma"] == pytest.approx((255 * synth.UNIT + 255 * LSB) / 2 * 1e3, rel=1e-6)


def test_convert_reads_each_code_after_its_own_launching_edge():
    # a code that only lasts from 4.5 to 5.0 ns after its launch: a read at the wrong edge misses it
    codes = stim.sequences()["convert"]
    wave, launch = synth.record(codes, lambda c: c * LSB, delay=0.6e-9)
    t = wave["time"]
    diff = wave["ip"] - wave["in"]
    j = codes.index(127, stim.LEAD_IN)
    early = (t >= launch[j] + 0.6e-9) & (t < launch[j] + 4.5e-9)
    diff[early] += 50 * LSB             # wrong until 4.5 ns after the launch
    wave["ip"], wave["in"] = (255 * synth.UNIT + diff) / 2, (255 * synth.UNIT - diff) / 2
    assert post.convert(wave, codes)["error_lsb"] == pytest.approx(0.0, abs=1e-6)


def step_record(tail_up=0.0, tail_down=0.0, tau=2e-9, kick=None):
    """0 -> 255 -> 0 as the converter makes it: 256 units, all on outn at code 0 (the operating
    point), all but the spare on outp at code 255; an exponential tail of the given size (LSB)
    after either step. kick(code, j) = (after the falling edge, after the rising edge): pulses
    (LSB, 100 ps wide) 0.3 ns after each clock edge of the cycle of code j."""
    codes = stim.sequences()["step"]
    up_at = stim.LEAD_IN
    down_at = stim.LEAD_IN + stim.STEP_HOLD

    def tails(t, launch):
        out = np.zeros_like(t)
        for j, size in ((up_at, tail_up), (down_at, tail_down)):
            start = launch[j] + 0.6e-9
            out += np.where(t >= start, size * LSB * np.exp(-np.clip(t - start, 0, None) / tau), 0.0)
        if kick is not None:
            rise_after = (1 - 0.3) * stim.PERIOD      # synth's clock: high 30% of the period
            for j, code in enumerate(codes):
                for offset, size in zip((0.0, rise_after), kick(code, j)):
                    start = launch[j] + offset + 0.3e-9
                    out += np.where((t >= start) & (t < start + 0.1e-9), size * LSB, 0.0)
        return out

    wave, _ = synth.record(codes, lambda c: (2 * c - 256) * synth.UNIT, extra=tails, total=256 * synth.UNIT)
    for pin in ("dvddpin", "avddpin", "drvpin"):
        wave[pin] = np.full(wave["time"].shape, 1.2)
    for pin in ("avssg", "dvssg", "drvssg"):
        wave[pin] = np.zeros(wave["time"].shape)
    return wave, codes


@pytest.mark.parametrize("up,down", [(3.0, 0.0), (0.0, 3.0)])
def test_step_settling_takes_the_worse_direction_in_both_orders(up, down):
    wave, codes = step_record(up, down)
    got = post.step(wave, codes)
    slow = 0.6 + 2 * math.log(6)          # a 3 LSB tail, tau 2 ns, into a 0.5 LSB band
    assert got["settle_ns"] == pytest.approx(slow, abs=0.02)
    assert got["settle_up_ns" if up else "settle_down_ns"] == pytest.approx(slow, abs=0.02)
    assert got["settle_down_ns" if up else "settle_up_ns"] == pytest.approx(0.6, abs=0.02)
    assert got["droop_mv"] == pytest.approx(0.0, abs=1e-9)


def test_step_final_levels_are_dc_so_a_slow_tail_fails():
    # a 2 LSB tail with a 1 us time constant: the level at the end of the hold is not the DC level
    wave, codes = step_record(tail_up=2.0, tau=1e-6)
    with pytest.raises(MeasureError):
        post.step(wave, codes)


def test_step_droop():
    wave, codes = step_record()
    t = wave["time"]
    up = synth.falling_edges(len(codes) + 1)[1:][stim.LEAD_IN]
    wave["dvddpin"] = wave["dvddpin"] - np.where((t > up + 0.2e-9) & (t < up + 0.5e-9), 0.025, 0.0)
    wave["avddpin"] = wave["avddpin"] - np.where((t > up + 0.2e-9) & (t < up + 0.5e-9), 0.004, 0.0)
    wave["drvpin"] = wave["drvpin"] - np.where((t > up + 0.2e-9) & (t < up + 0.5e-9), 0.012, 0.0)
    got = post.step(wave, codes)
    assert got["droop_mv"] == pytest.approx(25.0, abs=0.1)
    assert got["avdd_droop_mv"] == pytest.approx(4.0, abs=0.1)
    assert got["drv_droop_mv"] == pytest.approx(12.0, abs=0.1)
    assert got["ground_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pin,sign", [("avssg", 1), ("drvssg", -1)])
def test_step_ground_bounce_takes_the_magnitude(pin, sign):
    wave, codes = step_record()
    t = wave["time"]
    down = synth.falling_edges(len(codes) + 1)[1:][stim.LEAD_IN + stim.STEP_HOLD]
    wave[pin] = wave[pin] + np.where((t > down + 1e-9) & (t < down + 1.3e-9), sign * 0.04, 0.0)
    wave["dvssg"] = wave["dvssg"] + np.where((t > down + 1e-9) & (t < down + 1.3e-9), 0.015, 0.0)
    got = post.step(wave, codes)
    assert got["ground_mv"] == pytest.approx(40.0, abs=0.1)
    assert got[f"{pin[:-1]}_mv"] == pytest.approx(40.0, abs=0.1)
    assert got["dvss_mv"] == pytest.approx(15.0, abs=0.1)
    other = "drvss_mv" if pin == "avssg" else "avss_mv"
    assert got[other] == pytest.approx(0.0, abs=1e-9)


def test_step_feedthrough_known_answer():
    # every cycle: +0.2 LSB after the falling edge, -0.3 LSB after the rising edge
    wave, codes = step_record(kick=lambda code, j: (0.2, -0.3))
    got = post.step(wave, codes)
    assert got["feedthrough_lsb"] == pytest.approx(0.3, abs=0.01)
    assert got["feedthrough_255_lsb"] == pytest.approx(0.3, abs=0.01)
    assert got["feedthrough_0_lsb"] == pytest.approx(0.3, abs=0.01)


def test_step_feedthrough_is_zero_on_a_clean_step():
    wave, codes = step_record(tail_up=3.0, tail_down=3.0)
    assert post.step(wave, codes)["feedthrough_lsb"] == pytest.approx(0.0, abs=1e-3)   # the tails, 20 ns on


@pytest.mark.parametrize("high,low", [(0.4, 0.1), (0.1, 0.4)])
def test_step_feedthrough_takes_the_worse_hold_in_both_orders(high, low):
    wave, codes = step_record(kick=lambda code, j: (high, 0.0) if code == 255 else (-low, 0.0))
    got = post.step(wave, codes)
    assert got["feedthrough_lsb"] == pytest.approx(max(high, low), abs=0.01)
    assert got["feedthrough_255_lsb"] == pytest.approx(high, abs=0.01)
    assert got["feedthrough_0_lsb"] == pytest.approx(low, abs=0.01)


def test_step_feedthrough_leaves_the_cycles_after_a_change_out():
    # a 5 LSB kick in the cycle after each step is settling's business, not the held code's
    after = {stim.LEAD_IN + 1, stim.LEAD_IN + stim.STEP_HOLD + 1}
    wave, codes = step_record(kick=lambda code, j: (5.0 if j in after else 0.1, 0.0))
    got = post.step(wave, codes)
    assert got["feedthrough_lsb"] == pytest.approx(0.1, abs=0.01)


def test_step_data_arrival_is_a_data_kick_not_feedthrough():
    # 0.4 LSB (inside the settling band) after the falling edge of the last cycle of the 255 hold,
    # when code 0's data arrive
    last = stim.LEAD_IN + stim.STEP_HOLD - 1
    wave, codes = step_record(kick=lambda code, j: (0.4 if j == last else 0.1, 0.0))
    got = post.step(wave, codes)
    assert got["feedthrough_lsb"] == pytest.approx(0.1, abs=0.01)
    assert got["data_kick_lsb"] == pytest.approx(0.4, abs=0.01)


def test_feedthrough_fails_without_a_held_code():
    codes = [0] * stim.LEAD_IN + [0, 255] * 10
    wave, launch = synth.record(codes, lambda c: c * LSB)
    with pytest.raises(MeasureError):
        post.feedthrough(wave["time"], wave["ip"] - wave["in"], launch, codes, LSB)


def test_step_fails_without_the_drivers_pair(tmp_path):
    wave, codes = step_record()
    names = ["time", "clkpin", "ip", "in", "dvddpin", "avddpin", "avssg", "dvssg", "drvssg"]     # drvpin missing
    with open(tmp_path / "step.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[k] for k in names)):
            handle.write(" ".join(f"{v:.8e}" for v in row) + "\n")
    assert post.main(["step", "--dir", str(tmp_path)]) == 1


def glitch_record(up_glitch, down_glitch, delay=0.6e-9, skew=0.2e-9):
    """127 <-> 128 transitions with a pulse of the given height (LSB) and width `skew` right
    after the real step; 128 -> 129 clean."""
    codes = stim.sequences()["glitch"]

    def pulses(t, launch):
        out = np.zeros_like(t)
        for j in range(stim.LEAD_IN + 1, len(codes)):
            a, b = codes[j - 1], codes[j]
            height = up_glitch if (a, b) == (127, 128) else down_glitch if (a, b) == (128, 127) else 0.0
            start = launch[j] + delay
            out += np.where((t >= start) & (t < start + skew), height * LSB, 0.0)
        return out

    wave, _ = synth.record(codes, lambda c: c * LSB, delay=delay, extra=pulses)
    for k in range(1, 21):
        wave[f"cs{k}"] = np.full(wave["time"].shape, 0.45)
    return wave, codes


def test_glitch_area_at_the_measured_delay():
    wave, codes = glitch_record(15.0, 0.0)
    got = post.glitch(wave, codes)
    assert got["delay_ns"] == pytest.approx(0.6, abs=0.01)
    assert got["area_up_lsb_ns"] == pytest.approx(3.0, rel=0.02)   # 15 LSB for 0.2 ns
    assert got["area_lsb_ns"] == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("up,down,worst", [(5.0, -10.0, 2.0), (-10.0, 5.0, 2.0)])
def test_glitch_takes_the_worse_direction_in_both_orders(up, down, worst):
    wave, codes = glitch_record(up, down)
    assert post.glitch(wave, codes)["area_lsb_ns"] == pytest.approx(worst, rel=0.02)


def test_glitch_cs_lift():
    wave, codes = glitch_record(0.0, 0.0)
    launch = synth.falling_edges(len(codes) + 1)[1:]
    t = wave["time"]
    j = codes.index(128)
    wave["cs5"] = wave["cs5"] + np.where((t > launch[j] + 0.1e-9) & (t < launch[j] + 0.3e-9), 0.08, 0.0)
    assert post.glitch(wave, codes)["cs_lift_mv"] == pytest.approx(80.0, abs=0.5)


# ---- inputs that must fail

@pytest.mark.parametrize("name", ["wave_garbled.dat", "wave_no_in.dat", "wave_time_back.dat", "absent.dat"])
def test_read_fails_on_bad_files(name):
    with pytest.raises(MeasureError):
        read(CASES / name, ["clkpin", "ip", "in"])


def test_post_fails_without_a_record(tmp_path):
    assert post.main(["convert", "--dir", str(tmp_path)]) == 1


def test_post_fails_on_a_short_record(tmp_path):
    codes = stim.sequences()["convert"]
    wave, _ = synth.record(codes, lambda c: c * LSB)
    keep = wave["time"] < 100e-9                   # the run stopped early
    with open(tmp_path / "convert.dat", "w") as handle:
        handle.write("time clkpin ip in\n")
        for row in zip(*(wave[k][keep] for k in ("time", "clkpin", "ip", "in"))):
            handle.write(" ".join(f"{v:.8e}" for v in row) + "\n")
    assert post.main(["convert", "--dir", str(tmp_path)]) == 1


def alternating_record(bumps=()):
    """255 and 0 in turn, levels as in step_record; bumps: (position j, start after the launch, LSB),
    each 0.4 ns wide."""
    codes = stim.sequences()["alternating"]

    def extra(t, launch):
        out = np.zeros_like(t)
        for j, after, size in bumps:
            start = launch[j] + after
            out += np.where((t >= start) & (t < start + 0.4e-9), size * LSB, 0.0)
        return out

    wave, launch = synth.record(codes, lambda c: (2 * c - 256) * synth.UNIT, extra=extra, total=256 * synth.UNIT)
    for pin in ("dvddpin", "avddpin", "drvpin"):
        wave[pin] = np.full(wave["time"].shape, 1.2)
    for pin in ("avssg", "dvssg", "drvssg"):
        wave[pin] = np.zeros(wave["time"].shape)
    return wave, codes, launch


def test_alternating_reads_each_code_at_3_ns_and_at_the_reading_time():
    first = stim.LEAD_IN                      # code 255
    wave, codes, _ = alternating_record([(first + 10, 2.8e-9, 0.3), (first + 21, 4.7e-9, -0.2)])
    got = post.alternating(wave, codes)
    assert got["settle_lsb"] == pytest.approx(0.3, abs=0.01)
    assert got["settle_255_lsb"] == pytest.approx(0.3, abs=0.01)
    assert got["settle_0_lsb"] == pytest.approx(0.0, abs=0.01)
    assert got["read_lsb"] == pytest.approx(0.2, abs=0.01)
    assert got["codes"] == 2 * stim.ALTERNATE


@pytest.mark.parametrize("at_255,at_0", [(0.45, 0.15), (0.15, 0.45)])
def test_alternating_takes_the_worse_code_in_both_orders(at_255, at_0):
    first = stim.LEAD_IN
    wave, codes, _ = alternating_record([(first + 4, 2.8e-9, at_255), (first + 7, 2.8e-9, -at_0)])
    got = post.alternating(wave, codes)
    assert got["settle_lsb"] == pytest.approx(max(at_255, at_0), abs=0.01)
    assert got["settle_255_lsb"] == pytest.approx(at_255, abs=0.01)
    assert got["settle_0_lsb"] == pytest.approx(at_0, abs=0.01)


def test_alternating_droop_and_bounce():
    wave, codes, launch = alternating_record()
    t = wave["time"]
    mid = launch[stim.LEAD_IN + 30]
    wave["avddpin"] = wave["avddpin"] - np.where((t > mid + 1e-9) & (t < mid + 1.3e-9), 0.007, 0.0)
    wave["drvssg"] = wave["drvssg"] - np.where((t > mid + 2e-9) & (t < mid + 2.3e-9), 0.031, 0.0)
    got = post.alternating(wave, codes)
    assert got["avdd_droop_mv"] == pytest.approx(7.0, abs=0.1)
    assert got["droop_mv"] == pytest.approx(0.0, abs=1e-9)
    assert got["ground_mv"] == pytest.approx(31.0, abs=0.1)
    assert got["drvss_mv"] == pytest.approx(31.0, abs=0.1)


def test_alternating_fails_on_a_sequence_that_holds_a_code():
    wave, codes, _ = alternating_record()
    held = codes[:stim.LEAD_IN + 5] + [codes[stim.LEAD_IN + 4]] + codes[stim.LEAD_IN + 6:]
    with pytest.raises(MeasureError):
        post.alternating(wave, held)


def test_alternating_fails_on_a_short_record():
    wave, codes, launch = alternating_record()
    keep = wave["time"] < launch[-1] + 2e-9             # the last code's readings lie past the end
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(MeasureError):
        post.alternating(short, codes)
