from collections import Counter

import pytest

from begora.layout import KitError, xo_core
from begora.sizes import load_core, mim_units
from begora.xschem import CORE_PORTS
from conftest import SIZES, edited_sizes, top_labels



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


def test_one_stage_has_no_coupling_capacitors(tmp_path):
    core = load_core(edited_sizes(tmp_path, "core", "stages", 1))
    stages, parameters = _devices(xo_core.build(core))
    assert stages == 1
    assert Counter(parameters["cmim"]) == _mims(core)
    assert len(parameters["cmim"]) == mim_units(core.decoupling_pf * 1e-12)[0] + 1


def test_three_stages_stop_the_generator(tmp_path):
    with pytest.raises(KitError, match="one or two stages, not 3"):
        xo_core.build(load_core(edited_sizes(tmp_path, "core", "stages", 3)))
