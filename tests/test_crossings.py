"""sizing/crossings.py: copies each run's values and signoff's status, and fails on a missing or garbled run."""
import pytest

from sizing import crossings

CONFIG = {
    "corner": [{"name": "ss_1p08V_0C"}, {"name": "tt_1p08V_drv1p32V_27C"}],
    "bench": [{"name": "loop"}, {"name": "array"}],
    "spec": [
        {"name": "phase_margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg"},
        {"name": "array_dnl", "figure": "array.dnl_lsb", "max": 0.5, "unit": "LSB"},
        {"name": "array_dnl_mismatch", "figure": "array.dnl_lsb", "max": 0.5, "unit": "LSB", "samples": 2},
    ],
}
TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
DOC = f"# Crossings\n\nprose above\n\n{crossings.BEGIN}\nold tables\n{crossings.END}\n\nprose below\n"


def make_run(root, case, bench, values, table, logs=None, exit_code=0):
    out = root / case / bench
    (out / "spec").mkdir(parents=True)
    (root / case / f"{bench}.log").write_text(
        f"start: 2026-12-23T10:00:00Z\nsignoff's lines\nend: 2026-12-23T10:01:00Z exit {exit_code}\n")
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (out / "spec" / "table.md").write_text(TABLE + table)
    for name, text in (logs or {case: "pm_deg = 61.5\n"}).items():
        (out / "spec" / bench / name).mkdir(parents=True)
        (out / "spec" / bench / name / "run.log").write_text(text)
    return out


def good(root):
    make_run(root, "ss_1p08V_0C", "loop", "phase_margin,ss_1p08V_0C,61.5,deg,schematic\n",
             "| phase_margin | at least 55 | 61.5 | deg | ss_1p08V_0C | 61.5 | 61.5 | met on the schematic |\n")
    make_run(root, "ss_1p08V_0C", "array",
             "array_dnl,ss_1p08V_0C,0.01,LSB,layout\n"
             "array_dnl_mismatch,ss_1p08V_0C sample 1,0.75,LSB,layout\n"
             "array_dnl_mismatch,ss_1p08V_0C sample 2,0.25,LSB,layout\n",
             "| array_dnl | at most 0.5 | 0.01 | LSB | ss_1p08V_0C | 0.01 | 0.01 | met |\n"
             "| array_dnl_mismatch | at most 0.5 | 0.75 | LSB | ss_1p08V_0C sample 1 | 0.25 | 0.75 | not met |\n",
             logs={"ss_1p08V_0C": "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\nvbp_v = 4.9e-01\n",
                   "ss_1p08V_0C_sample_1": "vbp_v = 4.8e-01\n", "ss_1p08V_0C_sample_2": "vbp_v = 5.0e-01\n"})
    make_run(root, "tt_1p08V_drv1p32V_27C", "loop", "",
             "| phase_margin | at least 55 |  | deg |  |  |  | not measured |\n", logs={"tt_1p08V_drv1p32V_27C": "nothing\n"})
    return ["ss_1p08V_0C/loop", "ss_1p08V_0C/array", "tt_1p08V_drv1p32V_27C/loop"]


def run(tmp_path, plan, config=CONFIG):
    doc = tmp_path / "doc.md"
    if not doc.exists():
        doc.write_text(DOC)
    cfg = tmp_path / "c.toml"
    cfg.write_text(toml(config))
    return crossings.main([str(cfg), str(tmp_path / "runs"), str(doc), *plan]), doc


def toml(config):
    out = []
    for table, items in config.items():
        for item in items:
            out.append(f"[[{table}]]")
            out += [f"{k} = {v!r}".replace("'", '"') for k, v in item.items()]
    return "\n".join(out) + "\n"


def test_copies_values_status_and_netlist(tmp_path):
    plan = good(tmp_path / "runs")
    code, doc = run(tmp_path, plan)
    assert code == 0
    text = doc.read_text()
    assert text.startswith("# Crossings\n\nprose above\n\n") and text.endswith("\n\nprose below\n")
    assert "old tables" not in text
    line = next(s for s in text.splitlines() if "| ss_1p08V_0C | loop | phase_margin |" in s)
    assert "| 61.5 | >= 55 deg | met on the schematic | schematic |" in line
    line = next(s for s in text.splitlines() if "| array_dnl_mismatch |" in s)
    assert "| 0.75 (sample 1), 0.25 (sample 2) | <= 0.5 LSB | not met | extracted |" in line
    line = next(s for s in text.splitlines() if "| tt_1p08V_drv1p32V_27C | loop | phase_margin |" in s)
    assert "| no value |" in line and "| not measured |" in line
    assert "| ss_1p08V_0C | array | ss_1p08V_0C_sample_2 | vbp_v = 5.0e-01 |" in text
    assert "TEMP" not in text
    assert text.count("2026-12-23T10:00:00Z to 2026-12-23T10:01:00Z") == 4


def test_plan_order_is_kept(tmp_path):
    plan = good(tmp_path / "runs")
    code, doc = run(tmp_path, list(reversed(plan)))
    assert code == 0
    text = doc.read_text()
    assert text.index("| tt_1p08V_drv1p32V_27C | loop | phase_margin |") < text.index("| ss_1p08V_0C | loop |")


def test_post_message_is_shown(tmp_path):
    plan = good(tmp_path / "runs")
    post = tmp_path / "runs" / "tt_1p08V_drv1p32V_27C" / "loop" / "spec" / "loop" / "tt_1p08V_drv1p32V_27C" / "post.log"
    post.write_text("post loop: can't measure: no crossing\n")
    code, doc = run(tmp_path, plan)
    assert code == 0
    assert "| tt_1p08V_drv1p32V_27C | loop | tt_1p08V_drv1p32V_27C | post.log: post loop: can't measure: no crossing |" \
        in doc.read_text()


def test_exit_code_of_the_run_is_shown(tmp_path):
    root = tmp_path / "runs"
    make_run(root, "ss_1p08V_0C", "loop", "phase_margin,ss_1p08V_0C,61.5,deg,schematic\n",
             "| phase_margin | at least 55 | 61.5 | deg | ss_1p08V_0C | 61.5 | 61.5 | met on the schematic |\n",
             exit_code=1)
    code, doc = run(tmp_path, ["ss_1p08V_0C/loop"])
    assert code == 0 and ", exit 1 |" in doc.read_text()


@pytest.mark.parametrize("damage", [
    "no values", "header", "bad number", "nan", "short line", "unknown row", "unknown netlist",
    "no table", "row missing from table", "no log", "log without end", "no run folder", "no run.log",
])
def test_missing_or_garbled_run_fails_and_writes_nothing(tmp_path, damage):
    root = tmp_path / "runs"
    plan = good(root)
    out = root / "ss_1p08V_0C" / "array" / "spec"
    values = out / "values.csv"
    edit = {
        "no values": lambda: values.unlink(),
        "header": lambda: values.write_text(values.read_text().replace("netlist", "net")),
        "bad number": lambda: values.write_text(values.read_text().replace("0.75", "0.7x")),
        "nan": lambda: values.write_text(values.read_text().replace("0.75", "nan")),
        "short line": lambda: values.write_text(values.read_text().replace(",LSB,layout\n", ",LSB\n", 1)),
        "unknown row": lambda: values.write_text(values.read_text().replace("array_dnl,", "dnl,")),
        "unknown netlist": lambda: values.write_text(values.read_text().replace("layout", "model")),
        "no table": lambda: (out / "table.md").unlink(),
        "row missing from table": lambda: (out / "table.md").write_text(TABLE),
        "no log": lambda: (root / "ss_1p08V_0C" / "array.log").unlink(),
        "log without end": lambda: (root / "ss_1p08V_0C" / "array.log").write_text("start: 2026-12-23T10:00:00Z\n"),
        "no run folder": lambda: [p.joinpath("run.log").unlink() or p.rmdir() for p in (out / "array").iterdir()],
        "no run.log": lambda: (out / "array" / "ss_1p08V_0C" / "run.log").unlink(),
    }[damage]
    edit()
    doc = tmp_path / "doc.md"
    doc.write_text(DOC)
    code, _ = run(tmp_path, plan)
    assert code == 1
    assert doc.read_text() == DOC


def test_run_not_made_fails(tmp_path):
    plan = good(tmp_path / "runs")
    code, _ = run(tmp_path, plan + ["tt_1p08V_drv1p32V_27C/array"])
    assert code == 1


def test_case_or_bench_not_configured_fails(tmp_path):
    plan = good(tmp_path / "runs")
    assert run(tmp_path, plan + ["ff_1p32V_0C/loop"])[0] == 1
    assert run(tmp_path, plan + ["ss_1p08V_0C/ramp"])[0] == 1


def test_doc_without_markers_fails(tmp_path):
    plan = good(tmp_path / "runs")
    doc = tmp_path / "doc.md"
    doc.write_text("# Crossings\n")
    assert run(tmp_path, plan)[0] == 1
    assert doc.read_text() == "# Crossings\n"


def test_limit_text_reads_both_bounds():
    assert crossings.limit_text({"name": "r", "min": 55, "unit": "deg"}) == ">= 55 deg"
    assert crossings.limit_text({"name": "r", "max": 2.5, "unit": "LSB*ns"}) == "<= 2.5 LSB*ns"
    assert crossings.limit_text({"name": "r", "min": 5.1, "max": 6.9, "unit": "mA"}) == ">= 5.1 and <= 6.9 mA"
    with pytest.raises(crossings.CrossingsError):
        crossings.limit_text({"name": "r"})


def test_status_found_by_the_rows_about_text(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| Every code within 0.5 LSB | at most 0.5 | 0.14 | LSB | tt | 0.14 | 0.14 | met on the schematic |\n")
    got = crossings.read_status(path, ["alternating_settle"], {"alternating_settle": "Every code within 0.5 LSB"})
    assert got == {"alternating_settle": "met on the schematic"}
    with pytest.raises(crossings.CrossingsError, match="alternating_settle"):
        crossings.read_status(path, ["alternating_settle"], {"alternating_settle": "another text"})
