import math

from begora.bias import NMOS_UNIT_LENGTH_UM, PORTS, capacitors, devices, load_bias, resistors
from begora.layout import Canvas
from begora.layout.rows import Mos, PolyResistor, draw, smallest

SUPPLY = "VDD"


def build(sizes):
    canvas = Canvas("xo_bias")

    # NMOS and resistors in rows below, PMOS in rows above in one well, each mirror's devices side by side
    mos = [Mos(canvas, device, SUPPLY) for device in devices(sizes)]
    parts = mos + [PolyResistor(canvas, resistor, "rppd") for resistor in resistors(sizes)]
    caps = capacitors(sizes)
    nmos_unit = [part for part in mos if not part.well and math.isclose(part.length, NMOS_UNIT_LENGTH_UM)]
    pmos_unit = [part for part in mos if part.well and math.isclose(part.length, sizes.unit_length_um)]
    substrate = ([part for part in parts if not part.well], nmos_unit)
    well = ([part for part in parts if part.well], pmos_unit)

    draw(canvas, smallest(substrate, well, caps, PORTS, SUPPLY), caps, PORTS)
    return canvas


def write(sizes_path, gds_path):
    return build(load_bias(sizes_path)).write(gds_path)
