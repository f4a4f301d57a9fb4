import importlib.util
import math

import numpy as np
import pytest

from begora import gmid
from conftest import ROOT

spec = importlib.util.spec_from_file_location("resolution", ROOT / "studies" / "resolution" / "run.py")
resolution = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resolution)

TABLES = ROOT / "build" / "tables"


def result(figures, sizes=None):
    return {"figures": figures, "sizes": sizes or {"stages": 2}}


def test_signs_repeat_for_a_seed_and_unknown_draws_fail():
    assert np.all(resolution.signs("up", (5,)) == 1) and np.all(resolution.signs("down", (5,)) == -1)
    first = resolution.signs("seed3", (200,))
    assert np.array_equal(first, resolution.signs("seed3", (200,)))
    assert not np.array_equal(first, resolution.signs("seed4", (200,)))
    assert set(first) == {-1.0, 1.0}
    for draw in ("sideways", "seed", "seedx"):
        with pytest.raises(resolution.ResolutionError, match="unknown draw"):
            resolution.signs(draw, (1,))


@pytest.mark.parametrize("draw, sense", [("up", 1), ("down", -1)])
def test_perturbed_table_moves_every_value_one_unit(tmp_path, draw, sense):
    source = TABLES / "sg13_hv_nmos_tt_27C.tbl"
    resolution.perturb_table(source, tmp_path / source.name, draw)
    before, after = gmid.Table(source), gmid.Table(tmp_path / source.name)
    for name in gmid.QUANTITIES:
        old, new = before.arrays[name].astype("<f4"), after.arrays[name].astype("<f4")
        moving = np.isfinite(old) & (old != 0)
        assert np.all(new[~moving & np.isfinite(old)] == 0)
        assert np.array_equal(new[moving], np.nextafter(old[moving], np.float32(sense * np.inf)))


def test_perturbed_width_table_moves_by_its_rounding_unit(tmp_path):
    source = TABLES / "sg13_hv_pmos_ss_80C.wid"
    resolution.perturb_width(source, tmp_path / source.name, "down")
    before, after = gmid.WidthTable(source), gmid.WidthTable(tmp_path / source.name)
    old = np.array(before.header["vgs_v"], dtype=float)
    new = np.array(after.header["vgs_v"], dtype=float)
    assert np.allclose((new - old)[np.isfinite(old)], -1e-7, atol=1e-12)
    assert np.array_equal(np.isnan(old), np.isnan(new))


def test_missing_tables_fail(tmp_path):
    with pytest.raises(resolution.ResolutionError, match="no gm/ID tables"):
        resolution.perturbed_tables(tmp_path / "none", tmp_path / "out", "up")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_movement_is_found_in_either_order(order):
    reference = result({"corner.tt.margin": 3.0, "corner.ss_hot.margin": 3.5, "halved.stage1_nmos.tt": 3.2})
    draws = {"a": result({"corner.tt.margin": 3.0 + 1e-6, "corner.ss_hot.margin": 3.5,
                          "halved.stage1_nmos.tt": 3.2 - 4e-6}),
             "b": result({"corner.tt.margin": 3.0 - 2e-6, "corner.ss_hot.margin": 3.5 + 3e-6,
                          "halved.stage1_nmos.tt": 3.2})}
    largest = resolution.movements(reference, {name: draws[name] for name in order})
    distance, key, draw = largest["margin"]
    assert distance == pytest.approx(4e-6) and key == "halved.stage1_nmos.tt" and draw == "a"


def test_kinds_of_summaries_and_power_rows():
    assert resolution.kind("pushing.largest_ppm") == "pushing_ppm"
    assert resolution.kind("pushing.largest_margin") == "margin"
    assert resolution.kind("halved.stage2_pmos.ff_cold") == "margin"
    assert resolution.kind("power.3.tt_square_law_ua") == "power_ua"
    assert resolution.kind("corner.ss_cold.low.current_ua") == "current_ua"
    assert resolution.kind("corner.tt.stage_v[1]") == "stage_v"


@pytest.mark.parametrize("changed, message", [
    ({"corner.tt.margin": 3.0}, "other figures"),
    ({"corner.tt.margin": 3.0, "power.1.fits": False, "extra": 1.0}, "other figures"),
    ({"corner.tt.margin": math.nan, "power.1.fits": True}, "gives corner.tt.margin = nan"),
    ({"corner.tt.margin": 3.0, "power.1.fits": False}, "changes power.1.fits"),
])
def test_garbled_or_changed_draws_fail(changed, message):
    reference = result({"corner.tt.margin": 3.0, "power.1.fits": True})
    with pytest.raises(resolution.ResolutionError, match=message):
        resolution.movements(reference, {"up": result(changed)})


def test_no_draw_fails():
    with pytest.raises(resolution.ResolutionError, match="no perturbed draw"):
        resolution.movements(result({"corner.tt.margin": 3.0}), {})


def test_a_changed_size_is_a_flip():
    reference = result({}, {"stages": 2, "decoupling_pf": 37.0})
    found = resolution.flips(reference, {"up": result({}, {"stages": 2, "decoupling_pf": 37.5})})
    assert found == [("up", "decoupling_pf", 37.0, 37.5)]


def test_a_kind_without_a_written_step_fails():
    with pytest.raises(resolution.ResolutionError, match="no step for figures of kind nokit_ohm"):
        resolution.table_text({"xo39m25": ({"nokit_ohm": (1e-6, "corner.tt.nokit_ohm", "up")}, [])})


def test_table_gives_the_step_over_the_movement():
    text = resolution.table_text({"xo39m25": ({"margin": (1e-6, "corner.tt.margin", "up")}, []),
                                  "xo24m": ({"margin": (2e-6, "corner.ss_hot.margin", "seed1")}, [])})
    assert text.startswith(".. Generated by studies/resolution/run.py")
    row = [line for line in text.splitlines() if line.startswith("margin")][0]
    assert "2e-06" in row and "corner.ss_hot.margin of xo24m, draw seed1" in row and " 500" in row
