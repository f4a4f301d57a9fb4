import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from begora import predict, xschem
from begora.__main__ import _rcfile
from begora.sizer import CAPACITOR_STEP_F
from begora.sizes import MIM_AREA_CHIP_MAX_UM2, mim_units

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "designs" / "xo39m25" / "sizes.toml"
CASES = ROOT / "tests" / "cases"
FIRST_STAGE = CASES / "sizes" / "first_stage.toml"
METAL_NUMBERS = {8, 10, 30, 50, 67, 126}
PIN_DATATYPE = 2
DECOUPLING_STEP_F = CAPACITOR_STEP_F


def edited_sizes(tmp_path, section, key, value):
    # the design's sizes file with one key of one section set to a new text
    head, rest = SIZES.read_text().split(f"[{section}]\n", 1)
    rest = re.sub(rf"^{key} = .*$", f"{key} = {value}", rest, count=1, flags=re.M)
    path = tmp_path / "sizes.toml"
    path.write_text(f"{head}[{section}]\n{rest}")
    return path


def most_decoupling_f(design):
    # the largest decoupling on the sizer's step that keeps the block's MIM within MIM.gR, with the rest of the
    # design as it is
    rest = predict.mim_area_um2(replace(design, couplings=replace(design.couplings, decoupling_f=0.0)))
    allowed = (MIM_AREA_CHIP_MAX_UM2 - rest) / design.count

    def area(capacitance):
        count, side = mim_units(capacitance)
        return count * side ** 2

    steps = 1
    while area((steps + 1) * DECOUPLING_STEP_F) <= allowed:
        steps += 1
    return steps * DECOUPLING_STEP_F


def top_labels(gds_path):
    # the top cell's name and the texts on its metal pin layers, with the layer number of each
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METAL_NUMBERS and info.datatype == PIN_DATATYPE:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels[shape.text_string] = info.layer
    return top.name, labels


@pytest.fixture(scope="session")
def block(tmp_path_factory):
    # every cell's schematic and netlist, as make views writes them
    folder = tmp_path_factory.mktemp("block")
    written = [xschem.write_stage(SIZES, folder / "xo_amp.sch"), xschem.write_core(SIZES, folder),
               *xschem.write_block(SIZES, folder, "xo39m25")]
    netlists = {path.stem: xschem.netlist(path, folder / f"{path.stem}.spice", _rcfile()) for path in written}
    return folder, netlists


@pytest.fixture
def sizes_text():
    return FIRST_STAGE.read_text()


@pytest.fixture
def edit_sizes(tmp_path, sizes_text):
    def edit(key, value):
        lines = []
        for line in sizes_text.splitlines():
            if line.split("=")[0].strip() == key:
                line = f"{key} = {value}"
            lines.append(line)
        path = tmp_path / f"{key}.toml"
        path.write_text("\n".join(lines) + "\n")
        return path
    return edit
