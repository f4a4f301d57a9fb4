import math
import tomllib
from collections import Counter

import pytest

from begora.pierce import PUSHING_SUPPLIES
from begora.layout import KitError, xo_core
from begora.predict import load_design
from begora.sizer import DIVIDER_TARGET, RHIGH_REFERENCE_UM
from begora.sizes import RHIGH_WIDTH_MIN_UM, load_core, mim_units, rhigh_ohm
from begora.stack import CURRENT_FLOOR_A, DIVIDER_SEGMENTS
from begora.xschem import CORE_PORTS
from conftest import ROOT, SIZES, edited_sizes, most_decoupling_f, top_labels

LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_core")
    first = xo_core.write(SIZES, folder / "first.gds")
    second = xo_core.write(SIZES, folder / "second.gds")
    return first, second


def _devices(canvas):
    stages, parameters = 0, {}
    for instance in canvas.top.each_inst():
        cell = instance.cell
        if cell.name == "xo_amp":
            stages += 1
        elif cell.pcell_declaration():
            values = cell.pcell_parameters_by_name()
            parameters.setdefault(cell.pcell_declaration().name(), []).append((values["w"], values["l"]))
    return stages, parameters


def _mims(core):
    sides = Counter()
    pieces = [core.decoupling_pf, core.filter_pf] * core.stages
    if core.stages > 1:
        pieces += [core.gate_coupling_pf, core.drain_coupling_pf]
    for capacitance_pf in pieces:
        count, side = mim_units(capacitance_pf * 1e-12)
        sides[(f"{side:.4f}u",) * 2] += count
    return sides


def test_rerun_gives_same_bytes(drawn):
    first, second = drawn
    assert first.read_bytes() == second.read_bytes()


def test_ports_labelled_on_metal_in_top_cell(drawn):
    name, labels = top_labels(drawn[0])
    assert name == "xo_core"
    assert set(labels) == set(CORE_PORTS)


@pytest.mark.parametrize("section, key, value", [("core", "decoupling_pf", 20.0), ("well", "segment_length_um", 50.0)])
def test_capacitors_and_dividers_follow_the_sizes(tmp_path, section, key, value):
    core = load_core(edited_sizes(tmp_path, section, key, value))
    stages, parameters = _devices(xo_core.build(core))
    assert stages == core.stages == 2
    assert Counter(parameters["cmim"]) == _mims(core)
    width, length = f"{core.segment_width_um:.4f}u", f"{core.segment_length_um:.4f}u"
    assert parameters["rhigh"] == [(width, length)] * (core.divider_segments * core.stages)


def _pieces(parameters, core):
    # the divider's pieces, each drawn length in um
    lengths = [float(length[:-1]) for width, length in parameters["rhigh"] if width == f"{core.segment_width_um:.4f}u"]
    return lengths


def test_a_segment_longer_than_the_stage_is_drawn_in_pieces(tmp_path):
    core = load_core(edited_sizes(tmp_path, "well", "segment_length_um", 250.0))
    plan = xo_core.Plan(core)
    _, parameters = _devices(xo_core.build(core))
    assert len(plan.pieces) == 3 and max(plan.pieces) <= plan.divider_room()
    assert math.isclose(sum(plan.pieces), 250.0)
    assert sorted(_pieces(parameters, core)) == sorted(plan.pieces * core.divider_segments * core.stages)


def test_pieces_differ_by_one_grid_step_at_most():
    pieces = xo_core.divider_pieces(100.01, 40.0)
    assert pieces == [33.34, 33.335, 33.335]
    assert xo_core.divider_pieces(40.0, 40.0) == [40.0]


def test_a_room_shorter_than_a_piece_stops_the_generator():
    with pytest.raises(KitError, match="too short for a divider piece"):
        xo_core.divider_pieces(100.0, 0.5)


def _longest_segment_um(limits):
    # The divider at the search's least current, with a stage voltage of the whole highest supply and rhigh at
    # half its nominal value, which lies below every corner of the kit.
    supply = max(corner["vdd"] for corner in limits["corner"]) * max(PUSHING_SUPPLIES)
    segment = supply / (DIVIDER_TARGET * CURRENT_FLOOR_A) / 0.5 / DIVIDER_SEGMENTS
    end = rhigh_ohm(RHIGH_WIDTH_MIN_UM, 0.0)
    return round(RHIGH_REFERENCE_UM * (segment - end) / (rhigh_ohm(RHIGH_WIDTH_MIN_UM, RHIGH_REFERENCE_UM) - end), 1)


def test_the_longest_divider_and_most_decoupling_that_the_search_can_ask_for(tmp_path):
    # The sizer names a design past MIM.gR as a miss, so the most decoupling that it writes is what the rest of the
    # committed design leaves of that area.
    limits = tomllib.loads(LIMITS.read_text())
    length = _longest_segment_um(limits)
    decoupling = round(most_decoupling_f(load_design(SIZES)) * 1e12, 1)
    assert length > 20000.0 and decoupling > 50.0
    sizes = edited_sizes(tmp_path, "well", "segment_length_um", length)
    text = sizes.read_text()
    sizes.write_text(text.replace(f"decoupling_pf = {load_core(SIZES).decoupling_pf}",
                                  f"decoupling_pf = {decoupling}", 1))
    core = load_core(sizes)
    assert core.segment_length_um == length and core.decoupling_pf == decoupling
    plan = xo_core.Plan(core)
    stages, parameters = _devices(xo_core.build(core))
    assert stages == core.stages == 2
    assert Counter(parameters["cmim"]) == _mims(core)
    assert max(plan.pieces) <= plan.divider_room()
    assert math.isclose(sum(plan.pieces), length)
    assert len(_pieces(parameters, core)) == len(plan.pieces) * core.divider_segments * core.stages


def test_one_stage_has_no_coupling_capacitors(tmp_path):
    core = load_core(edited_sizes(tmp_path, "core", "stages", 1))
    stages, parameters = _devices(xo_core.build(core))
    assert stages == 1
    assert Counter(parameters["cmim"]) == _mims(core)
    assert len(parameters["cmim"]) == mim_units(core.decoupling_pf * 1e-12)[0] + 1


def test_three_stages_stop_the_generator(tmp_path):
    with pytest.raises(KitError, match="one or two stages, not 3"):
        xo_core.build(load_core(edited_sizes(tmp_path, "core", "stages", 3)))
