import pytest

from begora.layout import KitError, xo_amp
from begora.sizes import SizesError, load_stage
from conftest import SIZES, top_labels

PORTS = {"IN", "OUT", "TOP", "BOT", "NWELL", "VSS"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    first = xo_amp.write(SIZES, folder / "first.gds")
    second = xo_amp.write(SIZES, folder / "second.gds")
    return first, second


def test_rerun_gives_same_bytes(drawn):
    first, second = drawn
    assert first.read_bytes() == second.read_bytes()


def test_ports_labelled_on_metal_in_top_cell(drawn):
    name, labels = top_labels(drawn[0])
    assert name == "xo_amp"
    assert set(labels) == PORTS
    assert set(labels.values()) <= {8, 10}


def test_finger_too_short_for_two_buses(edit_sizes):
    # 16 fingers of 3.25 um leave no room for the source and drain buses, 3.3 um do
    with pytest.raises(KitError, match="nmos fingers of 3.25 um"):
        xo_amp.build(load_stage(edit_sizes("nmos_width_um", 52.0)))
    xo_amp.build(load_stage(edit_sizes("nmos_width_um", 52.8)))


def test_missing_size_stops_the_generator(tmp_path, sizes_text):
    path = tmp_path / "sizes.toml"
    path.write_text("".join(line for line in sizes_text.splitlines(keepends=True)
                            if not line.startswith("pmos_fingers")))
    with pytest.raises(SizesError, match="pmos_fingers is missing"):
        xo_amp.write(path, tmp_path / "xo_amp.gds")
    assert not (tmp_path / "xo_amp.gds").exists()
