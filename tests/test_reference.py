"""sizing/reference.py: a deck's figures against its reference's, run by run; a missing or garbled run fails."""
import pytest

from sizing import reference

DOC = f"# note\n\nabove\n\n{reference.BEGIN}\nold\n{reference.END}\n\nbelow\n"


def make(root, runs):
    for name, text in runs.items():
        (root / name).mkdir(parents=True)
        (root / name / "post.log").write_text(text)
    return root


def test_differences_run_by_run(tmp_path):
    deck = make(tmp_path / "deck", {"tt s1": "dnl_lsb = 0.100\ninl_lsb = 0.200\nprinted words\n"})
    ref = make(tmp_path / "ref", {"tt s1": "dnl_lsb = 0.104\ninl_lsb = 0.190\n"})
    lines = reference.compare(deck, ref, ["dnl_lsb", "inl_lsb"])
    assert [(f, r) for f, r, *_ in lines] == [("dnl_lsb", "tt s1"), ("inl_lsb", "tt s1")]
    assert lines[0][4] == pytest.approx(0.004)
    assert lines[1][4] == pytest.approx(0.010)   # the sign of the difference does not matter
    block, within = reference.render(lines, 0.005)
    assert not within
    assert "| inl_lsb | 0.01000 | tt s1 | no |" in block
    assert "| dnl_lsb | 0.00400 | tt s1 | yes |" in block


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_run_either_order(tmp_path, order):
    values = {"a": (0.10, 0.1012), "b": (0.20, 0.2043)}
    deck = make(tmp_path / "deck", {w: f"dnl_lsb = {values[w][0]}\n" for w in order})
    ref = make(tmp_path / "ref", {w: f"dnl_lsb = {values[w][1]}\n" for w in order})
    block, within = reference.render(reference.compare(deck, ref, ["dnl_lsb"]), 0.005)
    assert "| dnl_lsb | 0.00430 | b | yes |" in block
    assert within


def test_run_missing_from_reference_fails(tmp_path):
    deck = make(tmp_path / "deck", {"tt s1": "dnl_lsb = 0.1\n", "tt s2": "dnl_lsb = 0.1\n"})
    ref = make(tmp_path / "ref", {"tt s1": "dnl_lsb = 0.1\n"})
    with pytest.raises(reference.ReferenceError, match="tt s2"):
        reference.compare(deck, ref, ["dnl_lsb"])


def test_figure_missing_fails(tmp_path):
    deck = make(tmp_path / "deck", {"tt s1": "dnl_lsb = 0.1\n"})
    ref = make(tmp_path / "ref", {"tt s1": "dnl_lsb = 0.1\n"})
    with pytest.raises(reference.ReferenceError, match="no inl_lsb"):
        reference.compare(deck, ref, ["inl_lsb"])


@pytest.mark.parametrize("text", ["dnl_lsb = abc\n", "dnl_lsb = nan\n", "dnl_lsb = inf\n"])
def test_garbled_value_fails(tmp_path, text):
    deck = make(tmp_path / "deck", {"tt s1": text})
    ref = make(tmp_path / "ref", {"tt s1": "dnl_lsb = 0.1\n"})
    with pytest.raises(reference.ReferenceError):
        reference.compare(deck, ref, ["dnl_lsb"])


def test_missing_log_or_folder_fails(tmp_path):
    (tmp_path / "deck" / "tt s1").mkdir(parents=True)
    ref = make(tmp_path / "ref", {"tt s1": "dnl_lsb = 0.1\n"})
    with pytest.raises(reference.ReferenceError, match="missing"):
        reference.compare(tmp_path / "deck", ref, ["dnl_lsb"])
    with pytest.raises(reference.ReferenceError, match="no run folder"):
        reference.compare(tmp_path / "none", ref, ["dnl_lsb"])


def test_main_writes_between_markers_and_fails_over_tolerance(tmp_path):
    make(tmp_path / "deck", {"tt s1": "dnl_lsb = 0.1\n"})
    make(tmp_path / "ref", {"tt s1": "dnl_lsb = 0.102\n"})
    (tmp_path / "doc.md").write_text(DOC)
    args = [str(tmp_path / "deck"), str(tmp_path / "ref"), str(tmp_path / "doc.md"), "0.005", "dnl_lsb"]
    assert reference.main(args) == 0
    text = (tmp_path / "doc.md").read_text()
    assert "above" in text and "below" in text and "old" not in text
    assert "| dnl_lsb | tt s1 | 0.10000 | 0.10200 | 0.00200 |" in text
    assert reference.main(args[:3] + ["0.001", "dnl_lsb"]) == 1
    (tmp_path / "doc.md").write_text("# no markers\n")
    assert reference.main(args) == 1
