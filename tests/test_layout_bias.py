import re

import pytest

from begora.bias import PORTS, capacitors, load_bias
from begora.layout import xo_bias
from begora.sizes import SizesError
from conftest import SIZES, edited_sizes, top_labels



@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_bias")
    first = xo_bias.write(SIZES, folder / "first.gds")
    second = xo_bias.write(SIZES, folder / "second.gds")
    return first, second


def test_rerun_gives_same_bytes(drawn):
    first, second = drawn
    assert first.read_bytes() == second.read_bytes()


def test_ports_labelled_on_metal_in_top_cell(drawn):
    name, labels = top_labels(drawn[0])
    assert name == "xo_bias"
    assert set(labels) == set(PORTS)


def test_resistors_and_capacitor_follow_the_sizes(tmp_path):
    sizes = load_bias(edited_sizes(tmp_path, "bias", "resistor_length_um", 31.5))
    canvas = xo_bias.build(sizes)
    drawn = {}
    for instance in canvas.top.each_inst():
        cell = instance.cell
        if cell.pcell_declaration():
            parameters = cell.pcell_parameters_by_name()
            drawn.setdefault(cell.pcell_declaration().name(), []).append((parameters["w"], parameters["l"]))
    assert drawn["rppd"] == [(f"{sizes.resistor_width_um:.4f}u", "31.5000u")] * sizes.resistor_segments
    assert drawn["cmim"] == [(f"{capacitors(sizes)[0].side_um:.4f}u",) * 2]


@pytest.mark.parametrize("key, value, message", [
    ("filter_pf", '"large"', r"\[bias\] filter_pf must be a number"),
    ("resistor_length_um", "0.2", "below the rppd minimum"),
    ("unit_width_um", "20.0\nunit_depth_um = 3.0", r"\[bias\] unit_depth_um is not a size of the bias"),
    ("mirror_ratio", "= 16", "not readable as TOML"),
])
def test_garbled_bias_stops_the_generator(tmp_path, key, value, message):
    path = edited_sizes(tmp_path, "bias", key, value)
    with pytest.raises(SizesError, match=message):
        xo_bias.write(path, tmp_path / "xo_bias.gds")
    assert not (tmp_path / "xo_bias.gds").exists()


def test_missing_bias_stops_the_generator(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"^\[bias\]\n(?:[^\[\n].*\n)*", "", SIZES.read_text(), flags=re.M))
    with pytest.raises(SizesError, match=r"\[bias\] is missing"):
        xo_bias.write(path, tmp_path / "xo_bias.gds")
    assert not (tmp_path / "xo_bias.gds").exists()
