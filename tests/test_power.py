import pytest

from begora import power
from begora.sizer import SizerError
from conftest import ROOT, SIZES

# the generated files name the sizes file as the make target gives it, from the project's root
NAMED = "designs/xo39m25/sizes.toml"


def test_committed_table_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert power.table(NAMED, 100.0) == (ROOT / "doc" / "generated" / "xo39m25_power.rst").read_text()


def test_plot_reruns_to_the_same_bytes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    first = power.plot(NAMED, tmp_path / "first.png").read_bytes()
    assert first == power.plot(NAMED, tmp_path / "second.png").read_bytes()
    assert first == (ROOT / "doc" / "generated" / "xo39m25_power.png").read_bytes()


def test_limit_decides_the_core_current_column():
    # N = 1 needs 65.2 uA at ss_hot
    rows = [line for line in power.table(SIZES, 65.3).splitlines() if line.startswith("1 ")]
    assert rows[0].endswith("meets")
    rows = [line for line in power.table(SIZES, 65.1).splitlines() if line.startswith("1 ")]
    assert rows[0].endswith("misses")


def test_sizes_without_power_rows_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().split("[[power]]")[0])
    with pytest.raises(SizerError, match="no \\[\\[power\\]\\] rows"):
        power.table(path, 100.0)
    path.write_text(SIZES.read_text().replace("ss_hot_ua = ", "ss_hot_ua = \"x\" # ", 1))
    with pytest.raises(SizerError, match="no number ss_hot_ua"):
        power.table(path, 100.0)
