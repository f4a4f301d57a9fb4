from collections import Counter

import pytest

from begora.buffer import NMOS, PORTS, capacitors, devices, resistors
from begora.layout import xo_buf
from conftest import SIZES, top_labels

DRAWN = {"nmosHV", "pmosHV", "rhigh", "cmim"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_buf")
    first = xo_buf.write(SIZES, folder / "first.gds")
    second = xo_buf.write(SIZES, folder / "second.gds")
    return first, second


def test_rerun_gives_same_bytes(drawn):
    first, second = drawn
    assert first.read_bytes() == second.read_bytes()


def test_ports_labelled_on_metal_in_top_cell(drawn):
    name, labels = top_labels(drawn[0])
    assert name == "xo_buf"
    assert set(labels) == set(PORTS)


def test_devices_follow_the_buffer_lists():
    canvas = xo_buf.build()
    found = Counter()
    for instance in canvas.top.each_inst():
        cell = instance.cell
        if cell.pcell_declaration() and cell.pcell_declaration().name() in DRAWN:
            parameters = cell.pcell_parameters_by_name()
            found[(cell.pcell_declaration().name(), parameters["w"], parameters["l"])] += 1

    wanted = Counter()
    for device in devices():
        kind = "nmosHV" if device.model == NMOS else "pmosHV"
        wanted[(kind, f"{device.width_um:.4f}u", f"{device.length_um:.4f}u")] += 1
    for resistor in resistors():
        wanted[("rhigh", f"{resistor.width_um:.4f}u", f"{resistor.length_um:.4f}u")] += 1
    for cap in capacitors():
        wanted[("cmim", f"{cap.side_um:.4f}u", f"{cap.side_um:.4f}u")] += 1
    assert found == wanted
