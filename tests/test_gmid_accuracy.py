import importlib.util

import pytest

from begora import gmid
from conftest import ROOT
from test_gmid import CORNERS, EDGES

spec = importlib.util.spec_from_file_location("gmid_accuracy", ROOT / "studies" / "gmid_accuracy" / "run.py")
gmid_accuracy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid_accuracy)


def test_draw_repeats_and_stays_in_the_tables():
    points = gmid_accuracy.draw(40, 1, CORNERS)
    assert points == gmid_accuracy.draw(40, 1, CORNERS)
    assert points != gmid_accuracy.draw(40, 2, CORNERS)
    for device, corner, *values in points:
        assert device in gmid.DEVICES and corner in CORNERS
        for axis, value in zip(gmid.AXES, values):
            assert EDGES[axis][0] <= value <= EDGES[axis][1]


@pytest.mark.parametrize("errors", [[(0.01, "a"), (0.05, "b"), (0.02, "c")], [(0.05, "b"), (0.02, "c"), (0.01, "a")]])
def test_summary_finds_the_worst_point_in_any_order(errors):
    largest, _, median, worst = gmid_accuracy.summary(errors, "gm_id")
    assert (largest, median, worst) == (0.05, 0.02, "b")


def test_summary_of_no_lookups_fails():
    with pytest.raises(SystemExit, match="every lookup of gds_id fell in the off state"):
        gmid_accuracy.summary([], "gds_id")
