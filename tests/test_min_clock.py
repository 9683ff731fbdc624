"""Tests of the minimum-clock measurement (measure/min_clock.py) and its clock plans
(benches/min_clock.py): known drifts, both signs and orders, missing and garbled inputs."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import min_clock as plan
from measure import MeasureError
from measure import min_clock as mc

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
UNIT = 23.53e-6
DT = 50e-12
SKEW = 20e-12              # pin edges lag the middle of the source's edge by this much
VDD = 1.32


def pin_times(case):
    return np.array([t + plan.RAMP / 2 + SKEW for t, _ in plan.edges(case)])


def time_grid(case):
    """DT steps from 5 ns before to 10 ns after each source edge and through the first 1.5 us after
    the 200 MHz part, 1 ns steps elsewhere (the rest of a long stop)."""
    end = plan.stop_time(case)
    fine = [np.arange(max(0.0, t - 5e-9), min(end, t + 10e-9), DT) for t, _ in plan.edges(case)]
    fine.append(np.arange(0.0, min(end, plan.FAST_END + 1.5e-6), DT))
    return np.unique(np.round(np.concatenate([np.arange(0.0, end, 1e-9), *fine]) / 1e-13) * 1e-13)


def record(case, drift=None, units=16):
    """Waveform dict of a run of `case`: the plan's clock at the pin, ip at `units` units plus
    drift(t, pins) LSB, the total array current 256 units."""
    t = time_grid(case)
    points = plan.clock_points(case)
    clk = np.interp(t - SKEW, [p for p, _ in points], [0.0 if v == "0" else VDD for _, v in points])
    ip = np.full(t.shape, units * UNIT)
    ip[0] = 0.0                               # the operating point: rst_n low, every unit to outn
    if drift is not None:
        ip = ip + drift(t, pin_times(case)) * UNIT
    total = 256 * UNIT
    return {"time": t, "clkpin": clk, "ip": ip, "in": total - ip}


def since_last_edge(t, pins, start):
    """Time since the latest pin edge at or after `start`, 0 before it."""
    after = pins[pins >= start]
    k = np.searchsorted(after, t, side="right") - 1
    return np.where(k >= 0, t - after[np.maximum(k, 0)], 0.0)


# ---- slowed clock: a droop that grows through each phase

def phase_droop(rate_lsb_per_ns):
    def drift(t, pins):
        return rate_lsb_per_ns * since_last_edge(t, pins, plan.FAST_END) * 1e9
    return drift


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_known_answer_both_signs(sign):
    # 0.1 LSB after 60 ns: the 100 ns period's 50 ns phases hold (0.083), the 200 ns period's fail
    out = mc.slow(record("slow", phase_droop(sign * 0.1 / 60)))
    assert out["longest_period_ns"] == pytest.approx(100)
    assert out["first_failing_period_ns"] == pytest.approx(200)
    assert out["min_clock_mhz"] == pytest.approx(10)
    assert out["drift_100ns_lsb"] == pytest.approx(sign * 0.1 * 50 / 60, rel=0.01)
    assert out["drift_200ns_lsb"] == pytest.approx(sign * 0.1 * 100 / 60, rel=0.01)
    assert out["lsb_ua"] == pytest.approx(UNIT * 1e6, rel=1e-9)
    assert out["ref_ua"] == pytest.approx(16 * UNIT * 1e6, rel=1e-9)


def test_slow_twice_the_droop_halves_the_period():
    out = mc.slow(record("slow", phase_droop(0.1 / 30)))
    assert out["longest_period_ns"] == pytest.approx(50)
    assert out["first_failing_period_ns"] == pytest.approx(100)


def test_slow_droop_in_one_phase_only_counts():
    # droop only while the clock is high (after rising edges): the high phase alone decides
    def drift(t, pins):
        rising = np.array([p for p, (_, r) in zip(pins, plan.edges("slow")) if r])
        falling = np.array([p for p, (_, r) in zip(pins, plan.edges("slow")) if not r])
        last_rise = since_last_edge(t, rising, plan.FAST_END)
        last_fall = since_last_edge(t, falling, plan.FAST_END)
        high = (last_rise < last_fall) & (t > plan.FAST_END + 1e-9)
        return np.where(high, 0.1 / 60 * last_rise * 1e9, 0.0)
    out = mc.slow(record("slow", drift))
    assert out["longest_period_ns"] == pytest.approx(100)


def test_slow_without_droop_holds_every_period():
    out = mc.slow(record("slow"))
    assert out["longest_period_ns"] == pytest.approx(plan.PERIODS[-1] * 1e9)
    assert "first_failing_period_ns" not in out
    assert all(abs(v) < 1e-9 for k, v in out.items() if k.startswith("drift_"))


@pytest.mark.parametrize("periods,drifts,answer", [([10e-9, 20e-9, 50e-9], [0.0, 0.2, 0.0], (10e-9, 20e-9)),
                                                   ([10e-9, 20e-9, 50e-9], [0.0, 0.0, -0.2], (20e-9, 50e-9)),
                                                   ([10e-9, 20e-9], [-0.11, 0.0], (5e-9, 10e-9))])
def test_longest_period_stops_at_the_first_failure(periods, drifts, answer):
    assert mc.longest_period(periods, drifts) == pytest.approx(answer)


@pytest.mark.parametrize("periods", [[20e-9, 10e-9], [10e-9, 10e-9], [5e-9, 10e-9]])
def test_longest_period_needs_rising_periods(periods):
    with pytest.raises(MeasureError):
        mc.longest_period(periods, [0.0] * len(periods))


# ---- stopped clock: a droop from the edge that stops it

def stop_droop(case, rate_lsb_per_ns):
    _, first, last = plan.segments(case)[1]

    def drift(t, pins):
        inside = (t >= pins[first]) & (t < pins[last])
        return np.where(inside, rate_lsb_per_ns * (t - pins[first]) * 1e9, 0.0)
    return drift


@pytest.mark.parametrize("case", ["high", "low"])
@pytest.mark.parametrize("sign", [1, -1])
def test_stop_known_answer_both_signs(case, sign):
    out = mc.stop(record(case, stop_droop(case, sign * 0.1 / 700)), case)
    assert out["stop_ns"] == pytest.approx(700, abs=0.1)
    assert out["stop_bounded"] == 1
    assert np.sign(out["stop_worst_lsb"]) == sign
    assert out["restart_drift_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case", ["high", "low"])
def test_stop_without_failure_is_a_lower_bound(case):
    out = mc.stop(record(case, stop_droop(case, 0.05 / (plan.STOP * 1e9))), case)
    assert out["stop_bounded"] == 0
    assert out["stop_ns"] == pytest.approx((plan.STOP - mc.GUARD) * 1e9, abs=0.01)
    assert out["stop_worst_lsb"] == pytest.approx(0.05, rel=0.01)
    assert out["restart_recovered"] == 1
    assert out["restart_recovered_ns"] == pytest.approx(plan.READ_AFTER * 1e9 + (2.5 if case == "low" else 0), abs=0.1)


def test_stop_that_fails_at_once_holds_nothing():
    since = np.array([4.9e-9, 10e-9, 20e-9])
    assert mc.longest_stop(since, np.array([0.3, 0.4, 0.5])) == (0.0, True)


def test_longest_stop_interpolates_the_crossing():
    since = np.array([10e-9, 20e-9, 30e-9])
    held, bounded = mc.longest_stop(since, np.array([0.0, -0.05, -0.15]))
    assert bounded and held == pytest.approx(25e-9)


def test_stop_reading_that_stays_off_after_the_restart_shows():
    case = "low"
    _, first, _ = plan.segments(case)[1]

    def drift(t, pins):
        return np.where(t >= pins[first] + 100e-9, 0.5, 0.0)   # a latch flipped and never recovered
    out = mc.stop(record(case, drift), case)
    assert out["stop_ns"] == pytest.approx(100, abs=0.1)
    assert out["restart_drift_lsb"] == pytest.approx(0.5)
    assert out["restart_recovered"] == 0 and "restart_recovered_ns" not in out


@pytest.mark.parametrize("case", ["high", "low"])
def test_restart_recovery_known_answer(case):
    _, first, last = plan.segments(case)[1]

    def drift(t, pins):
        # 2 LSB off from 100 ns into the stop, back to 0 exactly 60 ns after the restart
        return np.where((t >= pins[first] + 100e-9) & (t < pins[last] + 60e-9), 2.0, 0.0)
    out = mc.stop(record(case, drift), case)
    assert out["restart_recovered"] == 1
    # the first launching edge's reading after 60 ns: launches every 5 ns, read 4.9 ns after
    edges = plan.edges(case)
    pins = pin_times(case)
    reads = [pins[k] + plan.READ_AFTER - pins[last] for k in range(last, len(edges)) if not edges[k][1]]
    expected = min(r for r in reads if r >= 60e-9)
    assert out["restart_recovered_ns"] == pytest.approx(expected * 1e9, abs=0.01)


@pytest.mark.parametrize("values,answer", [([0.5, 0.3, 0.05, 0.0], 3.0), ([0.0, 0.3, 0.0, 0.05], 3.0),
                                           ([0.0, 0.0, 0.0], 1.0), ([-0.2, 0.0, -0.2], None)])
def test_recovery_takes_the_last_failure(values, answer):
    since = np.arange(1.0, len(values) + 1)
    assert mc.recovery(since, np.array(values)) == answer


def test_edge_feedthrough_is_no_reading():
    # 0.6 LSB from the start of each edge's ramp for 1 ns, at every edge: inside the guard and the
    # 4.9 ns after the edge, so no reading sees it
    def drift(t, pins):
        out = np.zeros(t.shape)
        for p in pins:
            out = np.where((t >= p - plan.RAMP / 2 - SKEW + 1e-12) & (t < p + 1e-9), 0.6, out)
        return out
    slow_out = mc.slow(record("slow", drift))
    assert slow_out["longest_period_ns"] == pytest.approx(plan.PERIODS[-1] * 1e9)
    high = mc.stop(record("high", drift), "high")
    assert high["stop_bounded"] == 0 and abs(high["stop_worst_lsb"]) < 1e-9


# ---- the restart: its first readings and its peak against the 200 MHz part's

@pytest.mark.parametrize("case", ["high", "low"])
@pytest.mark.parametrize("sign", [1, -1])
def test_restart_first_readings_known_answer(case, sign):
    # after the restart the k-th launching edge's reading is off by sign x 0.25 / k LSB
    edges = plan.edges(case)
    _, _, last = plan.segments(case)[1]

    def drift(t, pins):
        out = np.zeros(t.shape)
        launches = [pins[k] for k in range(last, len(edges)) if not edges[k][1]]
        for n, at in enumerate(launches):
            out = np.where((t >= at) & (t < at + plan.PERIOD), sign * 0.25 / (n + 1), out)
        return out
    out = mc.stop(record(case, drift), case)
    assert out["restart_first_lsb"] == pytest.approx(sign * 0.25, rel=1e-6)
    assert out["restart_worst_lsb"] == pytest.approx(sign * 0.25, rel=1e-6)
    assert out["restart_drift_lsb"] == pytest.approx(sign * 0.25 / out["restart_readings"], rel=1e-6)
    # the third reading (0.083 LSB) is the first within 0.1 LSB: two periods after the first launch
    first_launch = 0.0 if case == "high" else plan.PERIOD / 2
    assert out["restart_recovered_ns"] == pytest.approx((first_launch + 2 * plan.PERIOD + plan.READ_AFTER) * 1e9, abs=0.01)


@pytest.mark.parametrize("case", ["high", "low"])
def test_restart_peak_against_the_200_mhz_peak(case):
    # a 1 LSB pulse at every edge (feedthrough) and a 3 LSB one at the restarting edge alone
    _, _, last = plan.segments(case)[1]

    def drift(t, pins):
        out = np.zeros(t.shape)
        for k, p in enumerate(pins):
            out = np.where((t >= p) & (t < p + 0.5e-9), 3.0 if k == last else 1.0, out)
        return out
    out = mc.stop(record(case, drift), case)
    assert out["restart_peak_lsb"] == pytest.approx(3.0)
    assert out["ref_peak_lsb"] == pytest.approx(1.0)
    assert out["stop_bounded"] == 0 and out["restart_first_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_restart_peak_keeps_its_sign():
    case = "high"
    _, _, last = plan.segments(case)[1]

    def drift(t, pins):
        p = pins[last]
        return np.where((t >= p) & (t < p + 0.5e-9), -2.0, 0.0) + np.where((t >= p + 1e-9) & (t < p + 1.5e-9), 1.5, 0.0)
    assert mc.stop(record(case, drift), case)["restart_peak_lsb"] == pytest.approx(-2.0)


# ---- the doc's figures: the shortest stop over levels and corners, in both orders

STOPS = [key for key in plan.RUNS if key[0] != "slow"]


def fake_results(stop_ns):
    """stop_ns: {(case, corner): ns} for every stop of the plan."""
    slow = {"lsb_ua": 23.5, "ref_ua": 376.0, "ref_spread_lsb": 0.001, "drift_10ns_lsb": 0.01,
            "drift_20ns_lsb": 0.3, "longest_period_ns": 10.0, "min_clock_mhz": 100.0, "first_failing_period_ns": 20.0}
    stop = {"lsb_ua": 23.5, "ref_ua": 376.0, "ref_spread_lsb": 0.001, "stop_bounded": 1, "stop_worst_lsb": 5.0,
            "stop_end_lsb": 5.0, "restart_first_lsb": 0.02, "restart_worst_lsb": -0.04, "restart_drift_lsb": 0.0,
            "restart_readings": 40, "restart_recovered": 1, "restart_recovered_ns": 255.0,
            "restart_peak_lsb": 0.5, "ref_peak_lsb": 0.4}
    logs = {key: ("2026-12-23T23:30:00Z", "2026-12-23T23:40:00Z", 0) for key in plan.RUNS}
    results = {key: dict(slow) if key[0] == "slow" else dict(stop, stop_ns=stop_ns[key]) for key in plan.RUNS}
    return results, logs


def test_plan_runs_both_levels_at_both_corners():
    assert set(STOPS) == {(c, k) for c in ("high", "low") for k in ("ff_1p32V_100C", "ss_1p08V_0C")}
    assert [key for key in plan.RUNS if key[0] == "slow"] == [("slow", "ff_1p32V_100C")]


@pytest.mark.parametrize("shortest", STOPS)
@pytest.mark.parametrize("order", [1, -1])
def test_doc_takes_the_shortest_stop_in_both_orders(shortest, order):
    # unequal stops, in rising and in falling order over the plan, the shortest one anywhere
    ranked = STOPS[::order]
    stop_ns = {key: 400.0 + 100.0 * ranked.index(key) for key in STOPS}
    stop_ns[shortest] = 300.0
    lines = mc.block(*fake_results(stop_ns))
    either = [line for line in lines if line.startswith("| longest stop, either level")]
    case, corner = shortest
    assert either == [f"| longest stop, either level, every corner run | {corner} | 300 ns (held {case}) | "
                      f"{', '.join(mc.run_name(*key) for key in STOPS)} |"]
    assert any(f"| longest stop, clock held {case}, every reading within 0.1 LSB | {corner} | 300 ns |" in line
               for line in lines)
    assert any("| 10 ns (100 MHz), the next period of the plan (20 ns) fails |" in line for line in lines)
    assert any("600 s (2026-12-23T23:30:00Z to 2026-12-23T23:40:00Z)" in line for line in lines)
    assert any("| +0.0200 LSB | -0.0400 LSB | +0.5 LSB (+0.4 LSB) |" in line for line in lines)


def write_runs(folder, waves, codes=None):
    """waves and codes keyed by (case, corner), written as the Makefile's runs are."""
    codes = codes or {}
    for (case, corner), wave in waves.items():
        name = mc.run_name(case, corner)
        run = folder / name / "spec" / f"min_clock_{case}" / corner
        run.mkdir(parents=True)
        names = ["time", *mc.COLUMNS]
        data = np.column_stack([wave[n] for n in names])
        np.savetxt(run / f"min_clock_{case}.dat", data, header=" ".join(names), comments="")
        (folder / f"{name}.log").write_text(
            f"start: 2026-12-23T23:30:00Z\nend: 2026-12-23T23:31:40Z exit {codes.get((case, corner), 0)}\n")


def plan_waves():
    """slow: 0.1 LSB after 60 ns; the ff stops fail after 700 and 400 ns, the ss stops after 900 and 500 ns."""
    rates = {("high", "ff_1p32V_100C"): 0.1 / 700, ("low", "ff_1p32V_100C"): -0.1 / 400,
             ("high", "ss_1p08V_0C"): 0.1 / 900, ("low", "ss_1p08V_0C"): -0.1 / 500}
    return {key: record("slow", phase_droop(0.1 / 60)) if key[0] == "slow" else
            record(key[0], stop_droop(key[0], rates[key])) for key in plan.RUNS}


def test_doc_writes_its_block_only(tmp_path):
    write_runs(tmp_path, plan_waves())
    doc = tmp_path / "min_clock.md"
    doc.write_text(f"# head\n\n{mc.BEGIN}\nold\n{mc.END}\n\ntail\n")
    results = mc.write_doc(tmp_path, doc)
    text = doc.read_text()
    assert text.startswith("# head\n\n") and text.endswith("\n\ntail\n") and "old" not in text
    assert "| longest stop, either level, every corner run | ff_1p32V_100C | 400 ns (held low) |" in text
    assert "| longest stop, clock held high, every reading within 0.1 LSB | ss_1p08V_0C | 900 ns |" in text
    assert "| 100 ns (10 MHz), the next period of the plan (200 ns) fails |" in text
    assert "100 s (2026-12-23T23:30:00Z to 2026-12-23T23:31:40Z)" in text
    assert results[("low", "ss_1p08V_0C")]["stop_ns"] == pytest.approx(500, abs=0.1)


def test_doc_fails_on_a_failed_run_or_a_missing_wave(tmp_path):
    waves = {key: record(key[0]) for key in plan.RUNS}
    write_runs(tmp_path, waves, codes={("high", "ss_1p08V_0C"): 1})
    doc = tmp_path / "min_clock.md"
    doc.write_text(f"{mc.BEGIN}\n{mc.END}\n")
    with pytest.raises(MeasureError, match="min_clock_high_ss_1p08V_0C exited 1"):
        mc.write_doc(tmp_path, doc)
    (tmp_path / "min_clock_high_ss_1p08V_0C.log").write_text("start: 2026-12-23T23:30:00Z\nend: 2026-12-23T23:31:40Z exit 0\n")
    shutil.rmtree(tmp_path / "min_clock_low_ss_1p08V_0C")
    with pytest.raises(MeasureError, match="0 files"):
        mc.write_doc(tmp_path, doc)


def test_doc_fails_on_a_missing_log(tmp_path):
    write_runs(tmp_path, {key: record(key[0]) for key in plan.RUNS})
    (tmp_path / "min_clock_low_ff_1p32V_100C.log").unlink()
    doc = tmp_path / "min_clock.md"
    doc.write_text(f"{mc.BEGIN}\n{mc.END}\n")
    with pytest.raises(MeasureError, match="missing"):
        mc.write_doc(tmp_path, doc)


def test_doc_fails_without_its_markers(tmp_path):
    doc = tmp_path / "min_clock.md"
    doc.write_text("no block here\n")
    with pytest.raises(MeasureError, match="no single block"):
        mc.write_doc(tmp_path, doc)


# ---- missing and garbled inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mc.figures("high", tmp_path)
    assert mc.main(["high", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "wave_garbled.dat", tmp_path / "min_clock_low.dat")
    with pytest.raises(MeasureError):
        mc.figures("low", tmp_path)
    assert mc.main(["low", "--dir", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    shutil.copy(CASES / "wave_no_in.dat", tmp_path / "min_clock_slow.dat")
    with pytest.raises(MeasureError, match="no column"):
        mc.figures("slow", tmp_path)


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mc.main(["slow"]) == 2


def test_missing_clock_edge_fails():
    wave = record("high")
    t = wave["time"]
    # the clock never restarts: the falling edge that ends the stop and the rest are missing
    restart = pin_times("high")[plan.segments("high")[1][2]]
    wave["clkpin"] = np.where(t > restart - 1e-9, VDD, wave["clkpin"])
    with pytest.raises(MeasureError, match="clock edges at the pin"):
        mc.stop(wave, "high")


def test_late_clock_edge_fails():
    wave = record("low")
    wave["clkpin"] = np.interp(wave["time"] - 1e-9, wave["time"], wave["clkpin"])   # every edge 1 ns late
    with pytest.raises(MeasureError, match="from its source"):
        mc.stop(wave, "low")


def test_unsettled_reference_fails():
    def drift(t, pins):
        return np.where(t > 30e-9, 0.3, 0.0)    # the 200 MHz readings themselves move by 0.3 LSB
    with pytest.raises(MeasureError, match="200 MHz readings spread"):
        mc.slow(record("slow", drift))


def test_no_array_current_fails():
    wave = record("low")
    wave["in"] = -wave["ip"]
    with pytest.raises(MeasureError, match="no array current"):
        mc.stop(wave, "low")


# ---- the clock plans and their committed sources

@pytest.mark.parametrize("case", plan.CASES)
def test_stimulus_files_are_current(case):
    committed = (ROOT / "benches" / "stim" / f"min_clock_{case}.inc").read_text()
    assert committed == plan.include(case), "run `python3 benches/min_clock.py`"


def test_plans_bound_each_part_by_the_right_edges():
    edges = plan.edges("slow")
    for (name, first, last), period in zip(plan.segments("slow")[1:], plan.PERIODS):
        assert not edges[first][1] and edges[first + 1][1] and not edges[last][1]
        assert edges[last][0] - edges[first][0] == pytest.approx(period)
        assert float(name) == pytest.approx(period * 1e9)
    high, low = plan.edges("high"), plan.edges("low")
    _, first, last = plan.segments("high")[1]
    assert high[first][1] and not high[last][1] and high[last][0] - high[first][0] == pytest.approx(plan.STOP)
    _, first, last = plan.segments("low")[1]
    assert not low[first][1] and low[last][1] and low[last][0] - low[first][0] == pytest.approx(plan.STOP)
    for case in plan.CASES:
        times = [t for t, _ in plan.edges(case)]
        assert times == sorted(times) and all(b - a >= 2.5e-9 - 1e-15 for a, b in zip(times, times[1:]))
        rising = [r for _, r in plan.edges(case)]
        assert all(a != b for a, b in zip(rising, rising[1:]))   # edges alternate


def test_plan_selects_a_segment_in_test_mode():
    text = plan.include("low")
    assert "Vten ten_src 0 {dvdd}" in text
    assert all(f"Vti{b} ti{b}_src 0 0" in text for b in range(5))   # index 0: seg0
    assert all(f"Vd{b} d{b}_src 0 0" in text for b in range(8))


def test_doc_draws_its_plot(tmp_path):
    write_runs(tmp_path, plan_waves())
    doc = tmp_path / "min_clock.md"
    doc.write_text(f"{mc.BEGIN}\n{mc.END}\n")
    mc.write_doc(tmp_path, doc, png=tmp_path / "min_clock.png")
    assert (tmp_path / "min_clock.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---- the runs: the Makefile's list and the configuration's corners follow the plan

def test_makefile_runs_the_plan():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    line = next(l for l in text.splitlines() if l.startswith("MIN_CLOCK_RUNS :="))
    runs = [tuple(item.split(":")) for item in line.split(":=", 1)[1].split()]
    assert runs == [(f"min_clock_{case}", corner) for case, corner in plan.RUNS]


def test_configuration_has_each_corner_and_the_locked_one_equal():
    import tomllib
    config = tomllib.loads((ROOT / "sizing" / "min_clock.toml").read_text())
    locked = {c["name"]: c for c in tomllib.loads((ROOT / "signoff" / "dac.limits.toml").read_text())["corner"]}
    corners = {c["name"]: c for c in config["corner"]}
    assert {corner for _, corner in plan.RUNS} <= set(corners)
    assert corners[plan.SLOW_KEEP] == locked[plan.SLOW_KEEP]
    assert plan.FAST_LEAK not in locked
