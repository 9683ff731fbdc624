"""Tests of the converter's model (model/converter.py) and its bench's readings (model/bench.py)."""
import math

import numpy as np
import pytest

from measure import MeasureError
from measure import array as measured
from measure.static import dnl_inl
from model import ModelError
from model import bench
from model.converter import (ARRAYS, CYCLES, LINEAR, RECORD, Blocks, Converter, endpoint_inl_dnl,
                             sfdr_dbc, sine_codes)
from netlist import slots
from sizing.array_map import slot_map

TYPICAL = dict(sigma_pct=0.6, rout_mohm=400.0, drop_pct_per_mv=0.9, glitch_on_lsb_ns=0.01, glitch_off_lsb_ns=0.03)


@pytest.fixture(scope="module")
def conv():
    return Converter.from_files()


def worst_inl(outputs):
    inl, _ = endpoint_inl_dnl(outputs)
    return float(np.abs(inl).max())


# ---- STATIC TRANSFER: known answers

def test_equal_units_give_no_inl_or_dnl(conv):
    inl, dnl = endpoint_inl_dnl(conv.outputs(np.ones(256), math.inf))
    assert np.abs(inl).max() < 1e-12 and np.abs(dnl).max() < 1e-12


def test_no_mismatch_no_gradient_gives_zero_yield_inl(conv):
    blocks = Blocks(**{**TYPICAL, "sigma_pct": 0.0, "drop_pct_per_mv": 0.0})
    found = conv.yield_figures(blocks, arrays=10, patterns=np.zeros((1, 256)))
    assert found["inl_lsb"] < 1e-4 and found["dnl_lsb"] < 1e-4    # 400 Mohm: differential bow only


def test_endpoint_inl_dnl_equals_measure_static():
    rng = np.random.default_rng(3)
    out = np.arange(256) + 0.3 * rng.standard_normal(256)
    inl, dnl = endpoint_inl_dnl(out)
    want_dnl, want_inl = dnl_inl(np.arange(256), out)
    assert np.allclose(inl, want_inl, atol=1e-12) and np.allclose(dnl, want_dnl, atol=1e-12)


@pytest.mark.parametrize("degrees", [0, 30, 90, 135, 200])
def test_linear_gradient_gives_what_the_slot_map_gives(conv, degrees):
    angle = math.radians(degrees)
    errors = {}
    for (r, c), port in slot_map().items():
        errors[port] = errors.get(port, 0.0) + LINEAR / 16 * ((c - 7.5) * math.cos(angle) + (7.5 - r) * math.sin(angle))
    for port in range(1, 16):
        assert abs(errors[port]) < 1e-12            # every thermometer slot cancels it
    top, arr = measured.TOP.read_text(), measured.ARRAY.read_text()
    weights = slots.slot_weights(arr)
    currents = {f"cs{p}": weights[f"cs{p}"] + e for p, e in errors.items()}
    want = measured.figures(currents, top, arr)["inl_lsb"]
    got = worst_inl(conv.outputs(1 + conv.gradient(angle, quadratic=0.0), math.inf))
    assert got == pytest.approx(want, rel=1e-9, abs=1e-12)
    # bit 0 at (7, 7), the spare at (8, 8): their error is +-(0.5 cos - 0.5 sin) x 1%/16, at most ~0.0004 LSB
    assert got < 0.005


def test_output_resistance_gives_the_closed_form_bow(conv):
    rout_mohm = 0.1
    eps = 25 / (rout_mohm * 1e6)
    k = np.arange(256)
    outp = conv.outputs(np.ones(256), rout_mohm, side="outp")
    inl, _ = endpoint_inl_dnl(outp)
    assert np.allclose(inl, k * eps * (255 - k) / (1 + k * eps), rtol=1e-9, atol=1e-12)
    assert inl[128] == pytest.approx(3.9, abs=0.05)           # positive: the line sags as outp rises
    diff = k / (1 + k * eps) - (256 - k) / (1 + (256 - k) * eps)
    want, _ = endpoint_inl_dnl(diff)
    got, _ = endpoint_inl_dnl(conv.outputs(np.ones(256), rout_mohm))
    assert np.allclose(got, want, atol=1e-12)
    assert np.abs(got).max() < 0.1 * np.abs(inl).max()          # the differential output cancels most of it


def test_yield_takes_the_worst_case_in_either_order(conv):
    blocks = Blocks(**{**TYPICAL, "sigma_pct": 0.0})
    small, large = np.zeros(256), np.zeros(256)
    large[:16] = 0.02                                           # row 0 2% heavy
    for pats in (np.array([small, large]), np.array([large, small])):
        found = conv.yield_figures(blocks, arrays=4, patterns=pats)
        assert found["inl_lsb"] == pytest.approx(worst_inl(conv.outputs(1 + large, blocks.rout_mohm)), rel=1e-9)


def test_inl_grows_with_sigma(conv):
    low = conv.yield_figures(Blocks(**TYPICAL), arrays=2000)["inl_lsb"]
    high = conv.yield_figures(Blocks(**{**TYPICAL, "sigma_pct": 1.2}), arrays=2000)["inl_lsb"]
    assert 1.6 < high / low < 2.1          # mismatch dominates: about proportional


def test_yield_figure_moves_less_than_0p02_lsb_between_model_seeds(conv):
    found = [conv.yield_figures(Blocks(**TYPICAL), arrays=ARRAYS, seed=s)["inl_lsb"] for s in (1, 2)]
    assert abs(found[0] - found[1]) < 0.02


# ---- GLITCH AND SPECTRUM

@pytest.mark.parametrize("frm, to, on, off", [(127, 128, 16, 15), (128, 127, 15, 16), (0, 255, 255, 0), (255, 0, 0, 255)])
def test_glitch_counts_units_switched_each_way(conv, frm, to, on, off):
    got = conv.glitch(np.array([frm, to]), 0.1, -0.03)[1]
    assert got == pytest.approx(on * 0.1 - off * 0.03, rel=1e-12)


def tone(cycles, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(RECORD) / RECORD)


@pytest.mark.parametrize("second, third", [(0.01, 0.003), (0.003, 0.01)])
def test_sfdr_of_a_known_harmonic_in_either_order(second, third):
    samples = tone(CYCLES, 100) + tone(2 * CYCLES, 100 * second) + tone(3 * CYCLES, 100 * third)
    worst_k, worst = max(((2, second), (3, third)), key=lambda x: x[1] * np.sinc(x[0] * CYCLES / RECORD))
    want = -20 * math.log10(worst) + 20 * math.log10(np.sinc(CYCLES / RECORD) / np.sinc(worst_k * CYCLES / RECORD))
    assert sfdr_dbc(samples, np.zeros(RECORD)) == pytest.approx(want, abs=1e-6)


def test_sfdr_of_a_glitch_harmonic_against_the_held_samples():
    # glitch areas g sin(2 w n) (LSB ns) against held samples A sin(w n) (LSB, 5 ns each): A 5 sinc / g
    samples, glitch = tone(CYCLES, 100), tone(2 * CYCLES, 0.5)
    want = 20 * math.log10(100 * 5 * np.sinc(CYCLES / RECORD) / 0.5)
    assert sfdr_dbc(samples, glitch) == pytest.approx(want, abs=1e-6)


def test_sine_codes_cover_the_full_scale():
    codes = sine_codes()
    assert codes.min() == 0 and codes.max() == 255 and codes.size == RECORD


def test_ideal_converter_sfdr_is_its_quantisation(conv):
    blocks = Blocks(**{**TYPICAL, "glitch_on_lsb_ns": 0.0, "glitch_off_lsb_ns": 0.0})
    codes = sine_codes()
    levels = conv.outputs(np.ones(256), math.inf)
    got = sfdr_dbc((levels[codes] - levels[0]) / ((levels[-1] - levels[0]) / 255), np.zeros(RECORD))
    assert 60 < got < 80 and blocks.sigma_pct > 0


def test_spectrum_fails_on_garbled_input():
    with pytest.raises(ModelError):
        sfdr_dbc(np.full(RECORD, np.nan), np.zeros(RECORD))
    with pytest.raises(ModelError):
        sfdr_dbc(tone(CYCLES), np.zeros(RECORD - 1))


# ---- BLOCK FIGURES: missing or garbled

@pytest.mark.parametrize("name", sorted(TYPICAL))
def test_missing_block_figure_fails(name):
    with pytest.raises(ModelError):
        Blocks.from_figures({k: v for k, v in TYPICAL.items() if k != name})


@pytest.mark.parametrize("name, value", [("sigma_pct", float("nan")), ("sigma_pct", -0.1), ("sigma_pct", "0.6"),
                                         ("rout_mohm", 0.0), ("rout_mohm", float("inf")), ("drop_pct_per_mv", -1.0),
                                         ("glitch_on_lsb_ns", 50.0), ("glitch_off_lsb_ns", None)])
def test_garbled_block_figure_fails(name, value):
    with pytest.raises(ModelError):
        Blocks.from_figures({**TYPICAL, name: value})


def test_netlists_without_a_spare_fail():
    top = measured.TOP.read_text().replace("Xs_spare", "Xs_other")
    with pytest.raises(ModelError):
        Converter(top, measured.ARRAY.read_text())


@pytest.mark.parametrize("a, b", [("cs18", "cs19"), ("cs16", "cs17")])
def test_swapped_bit_ports_give_their_known_inl(a, b):
    # bits j and j + 1 on each other's port: code 2^j steers 2^(j+1) units, code 2^(j+1) steers 2^j
    text = measured.TOP.read_text()
    j = int(a[2:]) - 16
    text = text.replace(f"bin{j} clkb rstb {a} ", "@").replace(f"bin{j + 1} clkb rstb {b} ", f"bin{j + 1} clkb rstb {a} ")
    text = text.replace("@", f"bin{j} clkb rstb {b} ")
    swapped = Converter(text, measured.ARRAY.read_text())
    inl, _ = endpoint_inl_dnl(swapped.outputs(np.ones(256), math.inf))
    assert inl[2 ** j] == pytest.approx(2 ** j, abs=1e-12) and inl[2 ** (j + 1)] == pytest.approx(-2 ** j, abs=1e-12)
    assert np.abs(inl).max() == pytest.approx(2 ** j, abs=1e-12)


def test_bench_figure_reads_one_line_only():
    assert bench.figure("a = 1\ngout_ns = 2.5e+00\n", "gout_ns") == 2.5
    for text in ("", "gout_ns = 1\ngout_ns = 2\n", "gout_ns = nan\n", "gout_ns = 2.5x\n"):
        with pytest.raises(bench.BenchError):
            bench.figure(text, "gout_ns")


def raw(names, values):
    head = ["Title: t", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1",
            "Variables:"] + [f"\t{k}\t{n}\tcurrent" for k, n in enumerate(names)]
    return "\n".join(head + ["Values:", " 0\t" + "\n\t".join(f"{v:.9e}" for v in values), ""])


def test_unit_sigma_known_answer(tmp_path):
    i = 23.5e-6 * (1 + 0.01 * np.where(np.arange(256) % 2, 1.0, -1.0))      # +-1%: sigma 1% (n - 1: x 1.00196)
    path = tmp_path / "sigma.raw"
    path.write_text(raw([f"i(vm{k})" for k in range(1, 257)] + ["v(cs)"], list(i) + [0.55]))
    sigma, mean = bench.unit_sigma(bench.read_raw(path))
    assert sigma == pytest.approx(1.0 * math.sqrt(256 / 255), rel=1e-6) and mean == pytest.approx(23.5, rel=1e-9)


@pytest.mark.parametrize("fault", ["missing", "negative", "garbled", "two_points"])
def test_unit_sigma_fails_on_bad_readings(tmp_path, fault):
    names, values = [f"vm{k}#branch" for k in range(1, 257)], [23.5e-6] * 256
    if fault == "missing":
        names, values = names[:-1], values[:-1]
    if fault == "negative":
        values[7] = -23.5e-6
    text = raw(names, values)
    if fault == "garbled":
        text = text.replace("2.350000000e-05", "2.35e-0x", 1)
    if fault == "two_points":
        text = text.replace("No. Points: 1", "No. Points: 2")
    path = tmp_path / "sigma.raw"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.unit_sigma(bench.read_raw(path))


def slice_wave(on_area, off_area, delay=0.3e-9, step=2 * 16 * 23.5e-6):
    """Clock, and ip - in with rectangles of known area after each launching edge (from 2.525 ns, 5 ns apart)."""
    t = np.arange(0, 63e-9, 4e-12)            # no edge falls on a sample
    clk = np.where((t % 5e-9) < 2.525e-9, 1.2, 0.0)
    on, off = 22.525e-9 + 5e-9 * 0, 42.525e-9
    diff = -step / 2 + step * ((t >= on + delay) & (t < off + delay))
    width = 0.1e-9
    diff = diff + on_area / width * ((t >= on + delay + 0.2e-9) & (t < on + delay + 0.3e-9))
    diff = diff + off_area / width * ((t >= off + delay + 0.2e-9) & (t < off + delay + 0.3e-9))
    return {"time": t, "clkpin": clk, "ip": diff / 2, "in": -diff / 2}, step


@pytest.mark.parametrize("a_on, a_off", [(0.2, -0.05), (-0.05, 0.2)])
def test_slice_glitch_known_areas_per_unit(a_on, a_off):
    lsb = 2 * 23.5e-6
    wave, step = slice_wave(a_on * 16 * lsb * 1e-9, a_off * 16 * lsb * 1e-9)
    on, off, delay, unit = bench.slice_glitch(wave)
    assert on == pytest.approx(a_on, abs=0.002) and off == pytest.approx(a_off, abs=0.002)
    assert delay == pytest.approx(0.3, abs=0.01) and unit == pytest.approx(23.5, rel=1e-6)


def test_slice_glitch_fails_when_the_output_does_not_return():
    wave, step = slice_wave(0.0, 0.0)
    t = wave["time"]
    wave["ip"] = np.where(t > 43e-9, wave["ip"] + step / 4, wave["ip"])
    with pytest.raises(MeasureError):
        bench.slice_glitch(wave)


def test_median_spectrum_puts_the_carrier_at_10_mhz_and_0_dbc():
    conv = Converter.from_files()
    freq, dbc = conv.median_spectrum(Blocks(**TYPICAL), arrays=21)
    k = int(np.argmax(dbc))
    assert abs(freq[k] - 10.01e6) < 0.01e6 and abs(dbc[k]) < 1e-9
    assert np.sort(dbc)[-2] < -40
