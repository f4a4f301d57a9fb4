import klayout.db as db

from begora.bias import load_bias
from begora.layout import LAYERS, RING_METAL_INSET, Canvas, KitError, um, xo_bias, xo_buf, xo_core
from begora.layout.xo_core import _box, _cuts
from begora.sizes import load_core

NAME = "xo39m25"
RING = 0.78
GAP = 1.0
PIN_LENGTH = 1.0
GRID = 0.005

# OUT climbs the left margin from its band to the channel above the core
RISER = 1.0
JOG = (2.5, 3.5)

# channel rows above the core, each as its centre over the core's top edge
CHANNEL = 6.0
ROW_EN = 1.25
ROW_SIGNAL = 2.75
ROW_SUPPLY = 4.5
SIGNAL = 0.5
SUPPLY = 1.0
SUPPLY_WIRE = 2.0
OVERRUN = 0.1
STUB = 0.5

# risers to the top edge, in the room between the buffer and the bias
RISER_PITCH = 4.0

# VSS beside PBIAS and under it
SHIELD = 0.6
SHIELD_SPACE = 0.5
SHIELD_CLEAR = 0.3

# the buffer's VSS return, and where it leaves the buffer's ring, clear of VDDB
RETURN = 2.0
RETURN_START = 11.0

PIN_LAYERS = ("Metal1.pin", "Metal2.pin", "Metal3.pin", "Metal4.pin")


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def _size(canvas):
    boundary = canvas.layout.find_layer(*LAYERS["prBoundary"])
    frame = db.Region(canvas.top.begin_shapes_rec(boundary)).bbox().to_dtype(canvas.layout.dbu)
    return frame.width(), frame.height()


def _pins(canvas, trans):
    # each port's pin box, where the placed cell puts it
    pins = {}
    for name in PIN_LAYERS:
        shapes = canvas.top.shapes(canvas.index[name])
        boxes = [shape.box for shape in shapes.each() if shape.is_box()]
        for shape in shapes.each():
            if shape.is_text():
                point = db.Point(shape.text.trans.disp)
                box = next(box for box in boxes if box.contains(point))
                pins[shape.text.string] = box.transformed(trans).to_dtype(canvas.layout.dbu)
    return pins


def _place(canvas, source, trans):
    cell = canvas.layout.create_cell(source.top.name)
    cell.copy_tree(source.top)
    canvas.top.insert(db.CellInstArray(cell.cell_index(), trans))
    return _pins(source, trans)


def _column(x, width, y0, y1):
    return db.DBox(x - width / 2, y0, x + width / 2, y1)


class Plan:
    def __init__(self, core, bias, buffer):
        self.canvas = Canvas(NAME)
        self.core_size, self.bias_size, self.buffer_size = _size(core), _size(bias), _size(buffer)

        # The core sits at the bottom left. The bias lies over its right end turned upside down, so that its PBIAS
        # trunk drops straight onto the core's PBIAS pin, and the buffer over its left end turned half round, so
        # that its OUT trunk is the nearest to the left margin.
        self.core_x = _snap(RING + GAP + RISER + GAP)
        self.core_y = _snap(RING + GAP)
        self.channel = _snap(self.core_y + self.core_size[1])
        self.row = _snap(self.channel + CHANNEL)
        core_pbias = _pins(core, db.Trans(0, False, um(self.core_x), um(self.core_y)))["PBIAS"].center().x
        bias_pbias = _pins(bias, db.Trans(0, False, 0, 0))["PBIAS"].center().x
        self.bias_x = _snap(core_pbias - bias_pbias)
        self.buffer_x = self.core_x

        self.inner_right = _snap(max(self.core_x + self.core_size[0], self.bias_x + self.bias_size[0]) + GAP)
        self.inner_top = _snap(self.row + max(self.bias_size[1], self.buffer_size[1]) + GAP)
        self.right = self.inner_right + RING
        self.top = self.inner_top + RING
        if self.bias_x < self.buffer_x + self.buffer_size[0] + 6 * RISER_PITCH:
            raise KitError(f"the bias at {self.bias_x:.2f} um leaves no room for the risers beside the buffer")

        self.core = _place(self.canvas, core, db.Trans(0, False, um(self.core_x), um(self.core_y)))
        self.bias = _place(self.canvas, bias, db.Trans(0, True, um(self.bias_x), um(self.row + self.bias_size[1])))
        self.buffer = _place(self.canvas, buffer, db.Trans(2, False, um(self.buffer_x + self.buffer_size[0]),
                                                           um(self.row + self.buffer_size[1])))

        # risers from the left: the buffer's VDDB, the VSS strap and CLK, then EN, FAST and the bias's VDD
        first = _snap(self.buffer_x + self.buffer_size[0] + RISER_PITCH)
        last = _snap(self.bias_x - RISER_PITCH)
        self.risers = {"VDDB": first, "VSS": first + RISER_PITCH, "CLK": first + 2 * RISER_PITCH,
                       "EN": last - 2 * RISER_PITCH, "FAST": last - RISER_PITCH, "VDD": last}

    def level(self, row):
        return self.channel + row


def _drop(canvas, plan, pin, row, height, width=None):
    # a pin on the cells' lower edge down to its row, with the cuts where they cross
    x = pin.center().x
    width = width or pin.width()
    y = plan.level(row)
    _box(canvas, "Metal4", _column(x, pin.width(), pin.bottom - STUB, pin.bottom + STUB))
    wire = _column(x, width, y - height / 2, pin.bottom)
    _box(canvas, "Metal4", wire)
    _cuts(canvas, "Via3", db.DBox(wire.left, y - height / 2, wire.right, y + height / 2))
    return wire


def _riser(canvas, plan, net, row, height, width):
    x = plan.risers[net]
    y = plan.level(row)
    wire = _column(x, width, y - height / 2, plan.top)
    _box(canvas, "Metal4", wire)
    _cuts(canvas, "Via3", db.DBox(wire.left, y - height / 2, wire.right, y + height / 2))
    canvas.pin("Metal4", net, wire.left, plan.top - PIN_LENGTH, wire.right, plan.top)
    return wire


def _run(canvas, plan, row, height, one, other):
    # a Metal3 row between two wires that reach it
    y = plan.level(row)
    left, right = sorted((one, other), key=lambda wire: wire.left)
    canvas.rect("Metal3", left.left - OVERRUN, y - height / 2, right.right + OVERRUN, y + height / 2)


def _crystal(canvas, plan):
    # OUT and DRIVE bands out to the left edge, and OUT up the margin and across to the buffer
    out, drive = plan.core["OUT"], plan.core["DRIVE"]
    canvas.rect("Metal3", 0.0, drive.bottom, drive.left + STUB, drive.top)
    canvas.rect("Metal4", 0.0, out.bottom, out.left + STUB, out.top)
    canvas.pin("Metal3", "DRIVE", 0.0, drive.bottom, PIN_LENGTH, drive.top)
    canvas.pin("Metal4", "OUT", 0.0, out.bottom, PIN_LENGTH, out.top)

    margin = RING + GAP
    jog = (plan.level(JOG[0]), plan.level(JOG[1]))
    canvas.rect("Metal4", margin, out.bottom, margin + RISER, jog[1])
    buffer_out = plan.buffer["OUT"]
    x = buffer_out.center().x
    canvas.rect("Metal4", margin, jog[0], x + RISER / 2, jog[1])
    canvas.rect("Metal4", x - RISER / 2, jog[0], x + RISER / 2, buffer_out.bottom)
    _box(canvas, "Metal4", _column(x, buffer_out.width(), buffer_out.bottom, buffer_out.bottom + STUB))


def _buffer(canvas, plan):
    # VDDB and CLK to their risers, and the buffer's own VSS return under VDDB to the strap
    pins = plan.buffer
    vddb = _drop(canvas, plan, pins["VDDB"], ROW_SUPPLY, SUPPLY)
    clock = _drop(canvas, plan, pins["CLK"], ROW_SIGNAL, SIGNAL)
    _run(canvas, plan, ROW_SUPPLY, SUPPLY, vddb, _riser(canvas, plan, "VDDB", ROW_SUPPLY, SUPPLY, SUPPLY_WIRE))
    _run(canvas, plan, ROW_SIGNAL, SIGNAL, clock, _riser(canvas, plan, "CLK", ROW_SIGNAL, SIGNAL, SIGNAL))

    inset = RING_METAL_INSET
    strap = _column(plan.risers["VSS"], RETURN, plan.channel - RING + inset, plan.top - inset)
    _box(canvas, "Metal1", strap)
    canvas.pin("Metal1", "VSS", strap.left, plan.top - inset - PIN_LENGTH, strap.right, plan.top - inset)
    y = plan.level(ROW_SUPPLY)
    start = plan.buffer_x + RETURN_START
    canvas.rect("Metal1", start, y - RETURN / 2, strap.right, y + RETURN / 2)
    canvas.rect("Metal1", start, y, start + RETURN, plan.row + RING - inset)


def _bias(canvas, plan):
    # VDD to the core and its riser, EN across to the buffer, FAST to its riser
    pins = plan.bias
    supply = _drop(canvas, plan, pins["VDD"], ROW_SUPPLY, SUPPLY, SUPPLY)
    core = plan.core["VDD"]
    drop = db.DBox(core.left, core.top - STUB, core.right, plan.level(ROW_SUPPLY) + SUPPLY / 2)
    _box(canvas, "Metal4", drop)
    _cuts(canvas, "Via3", db.DBox(drop.left, drop.top - SUPPLY, drop.right, drop.top))
    _run(canvas, plan, ROW_SUPPLY, SUPPLY, supply, _riser(canvas, plan, "VDD", ROW_SUPPLY, SUPPLY, SUPPLY_WIRE))

    fast = _drop(canvas, plan, pins["FAST"], ROW_SIGNAL, SIGNAL)
    _run(canvas, plan, ROW_SIGNAL, SIGNAL, fast, _riser(canvas, plan, "FAST", ROW_SIGNAL, SIGNAL, SIGNAL))

    enable = _drop(canvas, plan, pins["EN"], ROW_EN, SIGNAL)
    buffer_enable = _drop(canvas, plan, plan.buffer["EN"], ROW_EN, SIGNAL)
    _riser(canvas, plan, "EN", ROW_EN, SIGNAL, SIGNAL)
    _run(canvas, plan, ROW_EN, SIGNAL, buffer_enable, enable)


def _pbias(canvas, plan):
    # The bias's PBIAS trunk drops straight onto the core's pin. VSS strips flank it and a Metal3 plate lies under
    # it, joined to the right side of the block's ring, so that nothing but VSS faces PBIAS in the channel.
    bias, core = plan.bias["PBIAS"], plan.core["PBIAS"]
    if abs(bias.center().x - core.center().x) > GRID / 2:
        raise KitError("the bias's PBIAS trunk does not line up with the core's PBIAS pin")
    x = core.center().x
    _box(canvas, "Metal4", _column(x, bias.width(), bias.bottom - STUB, bias.bottom + STUB))
    _box(canvas, "Metal4", _column(x, core.width(), core.top - STUB, bias.bottom))

    low, high = plan.channel + SHIELD_CLEAR, plan.row - SHIELD_CLEAR
    near = core.width() / 2 + SHIELD_SPACE
    for left in (x - near - SHIELD, x + near):
        strip = db.DBox(left, low, left + SHIELD, high)
        _box(canvas, "Metal4", strip)
        _cuts(canvas, "Via3", strip)
    inset = RING_METAL_INSET
    plate = db.DBox(x - near - SHIELD, low, plan.right - inset, high)
    _box(canvas, "Metal3", plate)
    tie = db.DBox(plan.core_x + plan.core_size[0] + SHIELD_CLEAR, low, plan.right - inset, high)
    _box(canvas, "Metal2", tie)
    _cuts(canvas, "Via2", tie)
    _cuts(canvas, "Via1", tie)


def _ring_ties(canvas, plan):
    # Metal1 across the gaps between the block's ring and the rings of the core and the bias
    inset = RING_METAL_INSET
    core_right = plan.core_x + plan.core_size[0]
    canvas.rect("Metal1", plan.core_x + inset, inset, core_right - inset, plan.core_y + RING - inset)
    canvas.rect("Metal1", inset, plan.core_y + inset, plan.core_x + RING - inset,
                plan.core["DRIVE"].bottom - GAP)
    canvas.rect("Metal1", core_right - RING + inset, inset, plan.right - inset, plan.channel - inset)
    canvas.rect("Metal1", core_right - RING + inset, plan.channel - RING + inset, plan.right - inset,
                plan.row + RING - inset)
    bias_right = plan.bias_x + plan.bias_size[0]
    canvas.rect("Metal1", bias_right - RING + inset, plan.row + inset, plan.right - inset, plan.top - inset)
    canvas.rect("Metal1", plan.bias_x + inset, plan.row + plan.bias_size[1] - RING + inset, bias_right - inset,
                plan.top - inset)


def build(core, bias):
    plan = Plan(xo_core.build(core), xo_bias.build(bias), xo_buf.build())
    canvas = plan.canvas
    _crystal(canvas, plan)
    _pbias(canvas, plan)
    _bias(canvas, plan)
    _buffer(canvas, plan)
    canvas.ring(plan.inner_right, plan.inner_top, RING)
    _ring_ties(canvas, plan)
    return canvas


def write(sizes_path, gds_path):
    return build(load_core(sizes_path), load_bias(sizes_path)).write(gds_path)
