import pytest

from begora import power
from begora.sizes import SizerError
from conftest import ROOT, SIZES

# the generated files name the sizes file as the make target gives it, from the project's root
NAMED = "designs/xo39m25/sizes.toml"


def test_committed_tables_are_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert power.table(NAMED, 100.0) == (ROOT / "doc" / "generated" / "xo39m25_power.rst").read_text()
    assert power.corners(NAMED) == (ROOT / "doc" / "generated" / "xo39m25_corners.rst").read_text()


def test_plot_reruns_to_the_same_bytes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    first = power.plot(NAMED, tmp_path / "first.png").read_bytes()
    assert first == power.plot(NAMED, tmp_path / "second.png").read_bytes()
    assert first == (ROOT / "doc" / "generated" / "xo39m25_power.png").read_bytes()


def test_limit_decides_the_core_current_column():
    # N = 1 needs 66.0 uA at ss_hot in the committed rows
    rows = [line for line in power.table(SIZES, 66.05).splitlines() if line.startswith("1 ")]
    assert rows[0].endswith("meets")
    rows = [line for line in power.table(SIZES, 65.95).splitlines() if line.startswith("1 ")]
    assert rows[0].endswith("misses")


def test_sizes_without_power_rows_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().split("[[power]]")[0])
    with pytest.raises(SizerError, match="no \\[\\[power\\]\\] rows"):
        power.table(path, 100.0)
    path.write_text(SIZES.read_text().replace("ss_hot_ua = ", "ss_hot_ua = \"x\" # ", 1))
    with pytest.raises(SizerError, match="no number ss_hot_ua"):
        power.table(path, 100.0)
    path.write_text(SIZES.read_text().replace("margin = ", "margin = \"x\" # ", 1))
    with pytest.raises(SizerError, match="corner.tt\\] lacks a prediction"):
        power.corners(path)


def test_needed_current_is_the_larger_corner_in_either_order(tmp_path):
    # a limit between the two corners' figures decides by the larger, whichever corner holds it
    text = SIZES.read_text()
    first = text.split("[[power]]")[1]
    for tt, hot in ((70.0, 50.0), (50.0, 70.0)):
        edited = first.replace(first.split("tt_ua = ")[1].split("\n")[0], repr(tt), 1)
        edited = edited.replace(edited.split("ss_hot_ua = ")[1].split("\n")[0], repr(hot), 1)
        path = tmp_path / "sizes.toml"
        path.write_text(text.replace(first, edited, 1))
        row = [line for line in power.table(path, 60.0).splitlines() if line.startswith("1 ")][0]
        assert row.endswith("misses"), (tt, hot)
