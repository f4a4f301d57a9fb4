from collections import Counter

import klayout.db as db
import pytest

from begora.layout import xo39m25
from begora.xschem import TOP_PORTS
from conftest import METAL_NUMBERS, PIN_DATATYPE, SIZES, top_labels


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_top")
    first = xo39m25.write(SIZES, folder / "first.gds")
    second = xo39m25.write(SIZES, folder / "second.gds")
    return first, second


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_rerun_gives_same_bytes(drawn):
    first, second = drawn
    assert first.read_bytes() == second.read_bytes()


def test_ports_labelled_on_metal_in_top_cell(drawn):
    name, labels = top_labels(drawn[0])
    assert name == "xo39m25"
    assert set(labels) == set(TOP_PORTS)


def test_ports_lie_at_the_edge(drawn):
    layout, top = _read(drawn[0])
    frame = top.dbbox()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_NUMBERS or info.datatype != PIN_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.dtext.trans.disp
                edge = min(point.x - frame.left, frame.right - point.x, point.y - frame.bottom, frame.top - point.y)
                assert edge < 1.0, f"{shape.text_string} lies {edge:.2f} um inside the edge"


def test_places_each_cell_once(drawn):
    _, top = _read(drawn[0])
    placed = Counter(instance.cell.name for instance in top.each_inst() if not instance.cell.is_proxy())
    assert placed == {"xo_core": 1, "xo_bias": 1, "xo_buf": 1}
