import pytest

from begora.limits import LimitsError, load_corners
from conftest import ROOT

LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"


def test_locked_corners():
    corners = load_corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert (corners[1].process, corners[1].vdd, corners[1].temp, corners[1].res) == ("ss", 2.97, -30.0, "bcs")


@pytest.mark.parametrize("edit, text", [
    (('process = "ss"', 'process = "nokit"'), "process 'nokit' is not one of"),
    (("vdd = 2.97", 'vdd = "2.97"'), "vdd must be a number"),
    (('name = "ss_hot"', 'name = "ss_cold"'), "corner ss_cold is given twice"),
    (('res = "wcs"', 'res = "high"'), "res 'high' is not one of"),
    (("temp = 80\n", ""), "has no temp"),
])
def test_bad_corners(tmp_path, edit, text):
    path = tmp_path / "bad.limits.toml"
    path.write_text(LIMITS.read_text().replace(*edit, 1))
    with pytest.raises(LimitsError, match=text):
        load_corners(path)


def test_no_corner_and_no_file(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(LimitsError, match="no \\[\\[corner\\]\\]"):
        load_corners(path)
    with pytest.raises(LimitsError, match="no such limits file"):
        load_corners(tmp_path / "absent.toml")
    path.write_text("[[corner]\n")
    with pytest.raises(LimitsError, match="not readable as TOML"):
        load_corners(path)
