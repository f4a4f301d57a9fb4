import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

VIA_SIZE = 0.19
VIA_SPACE = 0.22
CONT_SIZE = 0.16
CONT_SPACE = 0.18
RING_METAL_INSET = 0.14
STRIP = 0.3
BAR_GAP = 0.3
BAR = 0.4


class KitError(RuntimeError):
    pass


def load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; the SG13_dev PCells live under $PDK_ROOT/ihp-sg13g2")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise KitError(f"no IHP SG13G2 KLayout library under {python}")
    for entry in (str(python / "pycell4klayout-api" / "source" / "python"), str(python)):
        if entry not in sys.path:
            sys.path.insert(0, entry)

    # The kit's library writes each preprocessed PCell module under one fixed name in the temporary folder and
    # removes it again, so generators that start at once race on that file, as two of signoff's fault builds
    # did. Each import gets a temporary folder of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the SG13_dev PCell library did not register")
    return library


def um(value):
    return int(round(value * 1000))


def shapes(cell, layout, layer):
    index = layout.find_layer(*layer)
    boxes = []
    if index is None:
        return boxes
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_box() or shape.shape().is_polygon():
            boxes.append(shape.shape().bbox().transformed(shape.trans()))
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def mos(canvas, name, x, y, finger, fingers, length):
    cell = canvas.pcell(name, x, y, w=f"{finger * fingers:.4f}u", ng=fingers, l=f"{length:.4f}u")
    dbu = canvas.layout.dbu
    contacts = shapes(cell, canvas.layout, (6, 0))
    gates = [box for box in shapes(cell, canvas.layout, (5, 0)) if box.height() * dbu > finger]
    if len(gates) != fingers:
        raise KitError(f"{name}: expected {fingers} gate fingers in the PCell, found {len(gates)}")

    # diffusion strips from the contact columns, which the PCell sets 0.07 um inside each strip
    columns = sorted({box.left for box in contacts})
    lefts = []
    for left in columns:
        if not lefts or left - lefts[-1] > um(0.3):
            lefts.append(left)
    if len(lefts) != fingers + 1:
        raise KitError(f"{name}: expected {fingers + 1} diffusion strips, found {len(lefts)}")
    diffusion = [left * dbu - 0.07 + x for left in lefts]
    gate_x = [(box.left * dbu + x, box.right * dbu + x) for box in gates]
    return diffusion, gate_x


def strips(canvas, lefts, y0, height):
    for left in lefts:
        canvas.rect("Metal1", left, y0, left + STRIP, y0 + height)


def bus(canvas, lefts, y0, y1, x0, x1):
    canvas.rect("Metal2", x0, y0, x1, y1)
    for left in lefts:
        canvas.cuts("Via1", left + (STRIP - VIA_SIZE) / 2, y0 + 0.05, left + (STRIP + VIA_SIZE) / 2, y1 - 0.05,
                    VIA_SIZE, VIA_SPACE)


def gate_bar(canvas, gates, edge, direction):
    near = edge + direction * BAR_GAP
    far = near + direction * BAR
    for left, right in gates:
        canvas.rect("GatPoly", left, edge, right, far)
        centre = (left + right) / 2
        canvas.cuts("Cont", centre - CONT_SIZE / 2, min(near, far), centre + CONT_SIZE / 2, max(near, far),
                    CONT_SIZE, CONT_SPACE)
    canvas.rect("GatPoly", gates[0][0], near, gates[-1][1], far)
    return min(near, far), max(near, far)


class Canvas:
    def __init__(self, name):
        load_kit()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        # the boxes, by net, where a cell that places this one may drop vias on it: (layer, x0, y0, x1, y1)
        self.reach = {}

    def pcell(self, name, x, y, rotation=0, **parameters):
        text = {key: str(value) for key, value in parameters.items()}
        cell = self.layout.create_cell(name, "SG13_dev", text)
        if cell is None:
            raise KitError(f"SG13_dev has no PCell {name}")
        trans = db.Trans(rotation, False, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # an array of cuts centred in the box, as many as fit
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                cx = round((left + column * pitch) / 0.005) * 0.005
                cy = round((bottom + row * pitch) / 0.005) * 0.005
                self.rect(layer, cx, cy, cx + size, cy + size)

    def pin(self, layer, net, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer + ".pin", x0, y0, x1, y1)
        text = db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
        self.top.shapes(self.index[layer + ".pin"]).insert(text)

    def ring(self, inner_x, inner_y, width):
        # a closed ptap1 ring on VSS with Metal1 over it and the cell's boundary round it, from the origin
        outer_x, outer_y = inner_x + width, inner_y + width
        self.pcell("ptap1", 0, 0, w=f"{outer_x:.4f}u", l=f"{width:.4f}u")
        self.pcell("ptap1", 0, inner_y, w=f"{outer_x:.4f}u", l=f"{width:.4f}u")
        self.pcell("ptap1", 0, width, w=f"{width:.4f}u", l=f"{inner_y - width:.4f}u")
        self.pcell("ptap1", inner_x, width, w=f"{width:.4f}u", l=f"{inner_y - width:.4f}u")
        inset = RING_METAL_INSET
        self.rect("Metal1", inset, inset, outer_x - inset, width - inset)
        self.rect("Metal1", inset, inner_y + inset, outer_x - inset, outer_y - inset)
        self.rect("Metal1", inset, inset, width - inset, outer_y - inset)
        self.rect("Metal1", inner_x + inset, inset, outer_x - inset, outer_y - inset)
        self.rect("prBoundary", 0, 0, outer_x, outer_y)
        return outer_x, outer_y

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return path
