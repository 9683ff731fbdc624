"""sizing/delay.py: the delay table's parser, a known answer and a failed run.

The parser reads ngspice's 'name = value' lines: a missing, garbled, twice-reported or
out-of-range measurement fails. One short ngspice run at tt_1p20V_27C holds two ideal-edge cells
and three kit cases. An ideal-edge cell's output current steps when its input crosses sup/2, so
each output edge is a plain RC response: tpd = ln 2 RC, 20-80 % slew = ln 4 RC, rising through
20 kohm and falling through 10 kohm; one cell inverts, one does not, so a factor of 2 or a
swapped rise/fall, in either branch of the deck, breaks the known answer. The kit cases: a kit
inverter's delay grows with its load (10 fF against 100 fF), and the unit stage (equal NMOS and
PMOS widths, so a weaker pull-up) rises slower than it falls. A failed run writes no table.
"""
import csv
import math
import re

import pytest

from sizing import delay

CORNER = "tt_1p20V_27C"
R_UP, R_DOWN = 20e3, 10e3   # ohm: the ideal-edge cells' pull-up and pull-down
IDEAL = f"""* ideal-edge cells: the output current steps when a crosses sup/2, so each output edge is a
* plain RC response (rise through {R_UP:.0f} ohm, fall through {R_DOWN:.0f} ohm) into the load
.subckt ideal_inv y a vdd vss
B1 0 y I = v(a) < sup/2 ? (sup - v(y))/{R_UP:.0f} : -v(y)/{R_DOWN:.0f}
.ends
.subckt ideal_buf y a vdd vss
B1 0 y I = v(a) > sup/2 ? (sup - v(y))/{R_UP:.0f} : -v(y)/{R_DOWN:.0f}
.ends
"""
KNOWN_FF = 10
PAIRS = [("ideal_inv", KNOWN_FF), ("ideal_buf", KNOWN_FF), ("sg13g2_inv_1", 10), ("sg13g2_inv_1", 100),
         ("unit_stage", 100)]
INVERTING = dict(delay.INVERTING, ideal_inv=True, ideal_buf=False)
KEYS = {"tpdr": "tpd_rise_ps", "tpdf": "tpd_fall_ps", "slr": "slew_rise_ps", "slf": "slew_fall_ps"}


def ngspice_text(values):
    """ngspice-like batch output holding {measurement name: value in s}, between lines it also prints."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", " Reference value :  8.20000e-09",
             "No. of Data Rows : 8270", "", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value:.6e} targ=  4.500000e-09 trig=  4.200000e-09" for name, value in values.items()]
    lines += ["", "Total analysis time (seconds) = 1.4", "Total elapsed time (seconds) = 1.5 "]
    return "\n".join(lines) + "\n"


def fake_values(pairs):
    """Distinct values per pair and per measurement (ps): 10k + 1, 2, 3, 4 for tpdr, tpdf, slr, slf."""
    return {f"{key}_{delay.tag(cell, load)}": (10 * k + 1 + i) * 1e-12
            for k, (cell, load) in enumerate(pairs, 1) for i, key in enumerate(KEYS)}


SHORT = [("sg13g2_inv_1", 10), ("sg13g2_buf_8", 500)]


def test_parse_assigns_each_measurement_to_its_column():
    rows = delay.parse(ngspice_text(fake_values(SHORT)), SHORT)
    assert rows == [
        {"cell": "sg13g2_inv_1", "load_ff": 10, "tpd_rise_ps": 11.0, "tpd_fall_ps": 12.0, "slew_rise_ps": 13.0,
         "slew_fall_ps": 14.0},
        {"cell": "sg13g2_buf_8", "load_ff": 500, "tpd_rise_ps": 21.0, "tpd_fall_ps": 22.0, "slew_rise_ps": 23.0,
         "slew_fall_ps": 24.0}]


def test_parse_expects_every_measurement_of_the_deck():
    """The whole table's deck and its parser name the same measurements, 4 for each (cell, load)."""
    names = re.findall(r"^\.meas tran (\w+) ", delay.deck(), re.M)
    assert len(names) == len(set(names)) == 4 * len(delay.plan())
    assert set(names) == set(fake_values(delay.plan()))
    rows = delay.parse(ngspice_text(fake_values(delay.plan())))
    assert [(r["cell"], r["load_ff"]) for r in rows] == delay.plan()
    assert {(r["cell"], r["load_ff"]) for r in rows if r["load_ff"] == 500} == {
        (c, 500) for c in delay.CELLS if c != "unit_stage" and int(c.rsplit("_", 1)[1]) >= delay.STRONG}


def test_parse_fails_on_a_missing_measurement():
    values = fake_values(SHORT)
    del values["slf_buf_8_500"]
    with pytest.raises(ValueError, match="slf_buf_8_500 is missing"):
        delay.parse(ngspice_text(values), SHORT)


def test_parse_fails_on_a_failed_measurement():
    """ngspice's own report of a measurement that found no crossing."""
    values = fake_values(SHORT)
    del values["tpdr_inv_1_10"]
    text = ngspice_text(values) + (
        "Error: measure  tpdr_inv_1_10  trig(TARG) : out of interval\n"
        " .meas tran tpdr_inv_1_10 trig v(a_inv_1_10) val=    6.000000000000000e-01     fall=1 targ v(y_inv_1_10)"
        " val=    6.000000000000000e-01     rise=1 failed!\n")
    with pytest.raises(ValueError, match="tpdr_inv_1_10 is missing"):
        delay.parse(text, SHORT)


@pytest.mark.parametrize("garbled", ["1.2.3e-11", "2.2e-11ps", "2,2e-11", "failed", "nan", "inf", "-2.2e-11", "0",
                                     "2.2e-8"])
def test_parse_fails_on_a_garbled_or_impossible_number(garbled):
    text = ngspice_text(fake_values(SHORT)).replace("=  2.200000e-11", f"=  {garbled}")
    assert f"=  {garbled} targ" in text
    with pytest.raises(ValueError, match="tpdf_buf_8_500"):
        delay.parse(text, SHORT)


def test_parse_fails_on_a_measurement_reported_twice():
    text = ngspice_text(fake_values(SHORT)) + "tpdf_buf_8_500      =  3.300000e-11\n"
    with pytest.raises(ValueError, match="tpdf_buf_8_500 is reported 2 times"):
        delay.parse(text, SHORT)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    """The one ngspice run of this file: ideal-edge cells and kit cells at tt_1p20V_27C."""
    folder = tmp_path_factory.mktemp("delay")
    template = folder / "delay_template.sp"
    text = delay.TEMPLATE.read_text()
    assert text.count("@DUTS@") == 1
    template.write_text(text.replace("@DUTS@", IDEAL + "@DUTS@"))
    deck = folder / "delay_known_answer.sp"
    deck.write_text(delay.deck(PAIRS, template, INVERTING))
    rows = delay.parse(delay.simulate(deck, CORNER), PAIRS)
    return {(r["cell"], r["load_ff"]): r for r in rows}


@pytest.mark.parametrize("cell", ["ideal_inv", "ideal_buf"])
def test_ideal_edge_cell_gives_the_rc_answer(known, cell):
    row = known[(cell, KNOWN_FF)]
    c = KNOWN_FF * 1e-15  # the kit's cparasitic scales c by cap_cpara = 1.0 at the typical corner
    want = {"tpd_rise_ps": math.log(2) * R_UP * c, "tpd_fall_ps": math.log(2) * R_DOWN * c,
            "slew_rise_ps": math.log(4) * R_UP * c, "slew_fall_ps": math.log(4) * R_DOWN * c}
    for name, seconds in want.items():
        assert row[name] == pytest.approx(seconds * 1e12, rel=0.02), (cell, name, row)


def test_kit_inverter_delay_grows_with_its_load(known):
    light, heavy = known[("sg13g2_inv_1", 10)], known[("sg13g2_inv_1", 100)]
    for name in KEYS.values():
        assert heavy[name] > 3 * light[name], (name, light, heavy)


def test_unit_stage_rises_slower_than_it_falls(known):
    """Equal NMOS and PMOS widths: the PMOS pull-up is the weaker, so the rising output edge is the slow one."""
    row = known[("unit_stage", 100)]
    assert row["tpd_rise_ps"] > 1.5 * row["tpd_fall_ps"], row
    assert row["slew_rise_ps"] > 1.5 * row["slew_fall_ps"], row


def test_failed_simulation_raises(tmp_path):
    """sizing/sim.py failing (here: a deck that is not there) is a failed run, not an empty one."""
    with pytest.raises(RuntimeError, match="ngspice failed"):
        delay.simulate(tmp_path / "delay_absent.sp", CORNER)


@pytest.mark.parametrize("failure", ["simulation", "measurement"])
def test_failed_run_writes_nothing(tmp_path, monkeypatch, capsys, failure):
    values = fake_values(delay.plan())
    del values["slr_unit_stage_200"]

    def simulate(path, corner):
        assert path.read_text() == delay.deck()
        if failure == "simulation":
            raise RuntimeError(f"ngspice failed at {corner}")
        return ngspice_text(values)
    monkeypatch.setattr(delay, "ROOT", tmp_path)
    monkeypatch.setattr(delay, "simulate", simulate)
    assert delay.main(["--corner", CORNER]) == 1
    assert not (tmp_path / "build" / "tables").exists()
    assert CORNER in capsys.readouterr().err


def test_good_run_writes_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(delay, "ROOT", tmp_path)
    monkeypatch.setattr(delay, "simulate", lambda path, corner: ngspice_text(fake_values(delay.plan())))
    assert delay.main(["--corner", CORNER]) == 0
    with open(tmp_path / "build" / "tables" / CORNER / "delay.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == delay.FIELDS
    assert len(rows) == len(delay.plan())
    assert rows[0] == {"cell": "sg13g2_inv_1", "load_ff": "2", "tpd_rise_ps": "11.0", "tpd_fall_ps": "12.0",
                       "slew_rise_ps": "13.0", "slew_fall_ps": "14.0"}
