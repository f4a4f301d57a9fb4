from dataclasses import replace

from begora.buffer import PORTS, capacitors, devices, resistors
from begora.layout import Canvas
from begora.layout.rows import Mos, PolyResistor, draw, smallest

SUPPLY = "VDDB"


def build():
    canvas = Canvas("xo_buf")

    # RF1 is drawn end for end, so that both segments meet at the left and the input and the first inverter's
    # output leave them at the right, beside their devices.
    first, *rest = resistors()
    feedback = [replace(first, plus=first.minus, minus=first.plus), *rest]

    # NMOS and the feedback pair below, PMOS above in one well
    mos = [Mos(canvas, device, SUPPLY) for device in devices()]
    segments = [PolyResistor(canvas, resistor, "rhigh") for resistor in feedback]
    parts = mos + segments
    caps = capacitors()
    substrate = ([part for part in parts if not part.well], segments)
    well = ([part for part in parts if part.well], [])

    # Every row ends at the trunks rather than starts at the ring, so that the devices' tracks stay short beside
    # the 100 um segments.
    draw(canvas, smallest(substrate, well, caps, PORTS, SUPPLY, flush=True), caps, PORTS)
    return canvas


def write(sizes_path, gds_path):
    # The buffer's sizes are fixed in begora/buffer.py, so the design's sizes file is not read.
    return build().write(gds_path)
