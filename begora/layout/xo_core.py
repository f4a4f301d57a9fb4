import math
from dataclasses import dataclass

import klayout.db as db

from begora.layout import (LAYERS, RING_METAL_INSET, STRIP, VIA_SIZE, Canvas, KitError, bus, gate_bar, mos, strips,
                           um, xo_amp)
from begora.sizes import RHIGH_LENGTH_MIN_UM, load_core, mim_units

RING = 0.78
RING_GAP = 1.0
STAGE_GAP = 1.5
BRIDGE = 2.0
RAIL = 2.0
RAIL_ZONE = 4.0
PIN_LENGTH = 1.0

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
VIA_END = 0.05
# An array of more than three rows and three columns needs 0.29 um in one direction (Vn.b1), so all take it.
VIA_ARRAY_SPACE = 0.29
TOP_VIA = 0.42

# signal bands below the stage's IN and OUT boxes
BAND = 2.8
GATE_DROP = 0.9
DRAIN_DROP = 11.6
CONTACT_LENGTH = 10.0

SEGMENT_EDGE = 0.2
SEGMENT_SPACE = 1.5
PAD_ROW = (0.15, 0.41)
WELL_CLEAR = 8.0
WELL_RISE = 1.0
WIRE = 0.5
TRUNK = 0.8
TRUNK_GAP = 0.5
SLICE_MARGIN = 0.8

PLATE_MARGIN = 0.6
PLATE_SPACE = 0.6
UNIT_GAP = 1.2
ISLAND = 1.0
ISLAND_LENGTH = 1.6
STRAP = 2.0
STRAP_DEPTH = 3.0
STRAP_END = 0.4
LANDING = PLATE_MARGIN + PLATE_SPACE + ISLAND_LENGTH + STRAP_END
CORNER = 1.0
JOIN = 10.0
TIE_INSET = 2.0

# Metal5 outside a MIM may be 30 um wide at most without slits (Slt.c.M5). A link of the VSS sheet wider than
# SHEET_FREE both ways is drawn as strips of SHEET with SHEET_SPACE between them.
SHEET_FREE = 20.0
SHEET = 10.0
SHEET_SPACE = 1.0

# OUT's capacitors sit above DRIVE's, with this much between their bottom plates
SEPARATION = 5.0
CRYSTAL_GAP = 1.0
FILTER_RISE = 3.0

TAP = 1.0
TAP_GAP = 1.0
OXIDE_MARGIN = 1.0
WELL_EDGE = 0.5
BUS_MARGIN = 0.3
BUS_HEIGHT = 1.2
SIDE_STRIP = 0.5
SOURCE_LEFT = LANDING - PLATE_MARGIN - UNIT_GAP + 2.0
GATE_LANE = (1.5, 2.5)
GRID = 0.005


@dataclass
class Unit:
    name: str
    top: str
    bottom: str
    side: float
    x: float = 0.0
    y: float = 0.0

    @property
    def mim(self):
        return db.DBox(self.x, self.y, self.x + self.side, self.y + self.side)

    @property
    def plate(self):
        return self.mim.enlarged(PLATE_MARGIN, PLATE_MARGIN)


@dataclass
class Slice:
    index: int
    x: float = 0.0
    y: float = 0.0

    @property
    def top(self):
        return f"top{self.index}"

    @property
    def well(self):
        return f"well{self.index}"


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def divider_pieces(length_um, room_um):
    # A segment longer than the room beside the stage is drawn as the fewest rhigh pieces in series that fit,
    # their lengths on the grid and at most one step apart. Netgen adds up the lengths of resistors in series, so
    # the pieces match the schematic's one resistor of the segment's length.
    if length_um <= room_um:
        return [length_um]
    steps = round(length_um / GRID)
    count = -(-steps // math.floor(room_um / GRID + 1e-6))
    base, extra = divmod(steps, count)
    if base * GRID < RHIGH_LENGTH_MIN_UM:
        raise KitError(f"the room of {room_um:.3f} um beside the stage is too short for a divider piece")
    return [_snap((base + 1) * GRID)] * extra + [_snap(base * GRID)] * (count - extra)


def _units(name, capacitance_pf, top, bottom):
    count, side = mim_units(capacitance_pf * 1e-12)
    return [Unit(name if count == 1 else f"{name}_{index + 1}", top, bottom, side) for index in range(count)]


def _box(canvas, layer, box):
    canvas.rect(layer, box.left, box.bottom, box.right, box.top)


def _cuts(canvas, layer, box):
    canvas.cuts(layer, box.left + VIA_END, box.bottom + VIA_END, box.right - VIA_END, box.top - VIA_END, VIA_SIZE,
                VIA_ARRAY_SPACE)


def _stack(canvas, box, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        _box(canvas, METALS[level], box)
    for level in range(first, last):
        _cuts(canvas, VIAS[level], box)


def _sheet(canvas, box, vertical):
    # strips along the link, the first and last flush with its edges
    across = box.width() if vertical else box.height()
    if min(box.width(), box.height()) <= SHEET_FREE:
        _box(canvas, "Metal5", box)
        return
    count = math.ceil((across + SHEET_SPACE) / (SHEET + SHEET_SPACE))
    width = math.floor((across - (count - 1) * SHEET_SPACE) / count / GRID) * GRID
    start, end = (box.left, box.right) if vertical else (box.bottom, box.top)
    for index in range(count):
        low = _snap(start + index * (across - width) / (count - 1))
        high = end if index == count - 1 else _snap(low + width)
        if vertical:
            _box(canvas, "Metal5", db.DBox(low, box.bottom, high, box.top))
        else:
            _box(canvas, "Metal5", db.DBox(box.left, low, box.right, high))


def _mim(canvas, unit):
    canvas.pcell("cmim", unit.x, unit.y, w=f"{unit.side:.4f}u", l=f"{unit.side:.4f}u")


def _landing(canvas, unit, side, at):
    # The top plate reaches out across one side of its MIM to a Metal5 island beyond the bottom plate, with
    # TopVia1 at the island's far end and Via4 at its near one. Returns the island, which has Metal4 under it.
    mim = unit.mim
    edge = {"left": mim.left, "right": mim.right, "bottom": mim.bottom, "top": mim.top}[side]
    outward = -1 if side in ("left", "bottom") else 1

    def span(near, far, width):
        low, high = sorted((edge + outward * near, edge + outward * far))
        if side in ("left", "right"):
            return db.DBox(low, at - width / 2, high, at + width / 2)
        return db.DBox(at - width / 2, low, at + width / 2, high)

    start = PLATE_MARGIN + PLATE_SPACE
    island = span(start, start + ISLAND_LENGTH, ISLAND)
    _box(canvas, "TopMetal1", span(-STRAP_DEPTH, LANDING, STRAP))
    _box(canvas, "Metal5", island)
    _box(canvas, "Metal4", island)
    _box(canvas, "TopVia1", span(start + ISLAND_LENGTH - 0.1 - TOP_VIA, start + ISLAND_LENGTH - 0.1, TOP_VIA))
    _box(canvas, "Via4", span(start + 0.1, start + 0.1 + VIA_SIZE, VIA_SIZE))
    return island


def _join(canvas, one, other):
    # neighbours of the same nets
    if math.isclose(one.y, other.y):
        left, right = sorted((one, other), key=lambda unit: unit.x)
        y0, y1 = max(left.y, right.y), min(left.mim.top, right.mim.top)
        _box(canvas, "Metal5", db.DBox(left.plate.right, max(left.plate.bottom, right.plate.bottom),
                                       right.plate.left, min(left.plate.top, right.plate.top)))
        middle = _snap((y0 + y1) / 2)
        _box(canvas, "TopMetal1", db.DBox(left.mim.right - STRAP_DEPTH, middle - JOIN / 2,
                                           right.mim.left + STRAP_DEPTH, middle + JOIN / 2))
    else:
        lower, upper = sorted((one, other), key=lambda unit: unit.y)
        x0, x1 = max(lower.x, upper.x), min(lower.mim.right, upper.mim.right)
        _sheet(canvas, db.DBox(max(lower.plate.left, upper.plate.left), lower.plate.top,
                               min(lower.plate.right, upper.plate.right), upper.plate.bottom), True)
        middle = _snap((x0 + x1) / 2)
        _box(canvas, "TopMetal1", db.DBox(middle - JOIN / 2, lower.mim.top - STRAP_DEPTH, middle + JOIN / 2,
                                           upper.mim.bottom + STRAP_DEPTH))


class Plan:
    def __init__(self, core):
        if core.stages > 2:
            raise KitError(f"the core's layout draws one or two stages, not {core.stages}")
        self.core = core
        self.canvas = Canvas("xo_core")

        # the stage, copied first to keep its cells' names
        stage = xo_amp.build(core.stage)
        self.reach = stage.reach
        self.stage = self.canvas.layout.create_cell("xo_amp")
        self.stage.copy_tree(stage.top)
        boundary = stage.layout.find_layer(*LAYERS["prBoundary"])
        frame = db.Region(stage.top.begin_shapes_rec(boundary)).bbox().to_dtype(stage.layout.dbu)
        self.width, self.height = frame.width(), frame.height()

        self.slices = [Slice(index) for index in range(1, core.stages + 1)]
        self.gates, self.drains = [], []
        if core.stages == 2:
            self.gates = _units("CCG2", core.gate_coupling_pf, "gate2", "OUT")
            self.drains = _units("CCD2", core.drain_coupling_pf, "drain2", "DRIVE")
        self.filters = []
        for piece in self.slices:
            units = _units(f"CFBB{piece.index}", core.filter_pf, piece.well, piece.top)
            if len(units) > 1:
                raise KitError(f"CFBB{piece.index} takes {len(units)} MIM units, and the layout has room for one")
            self.filters.append(units[0])
        self.decoupling = [_units(f"CD{piece.index}", core.decoupling_pf, piece.top, "VSS") for piece in self.slices]

        # each segment of the divider in as many pieces as its length needs beside the stage
        self.pieces = divider_pieces(core.segment_length_um, self.divider_room())
        pitch = core.segment_width_um + SEGMENT_SPACE
        self.divider_count = core.divider_segments * len(self.pieces)
        self.divider_width = (self.divider_count - 1) * pitch + core.segment_width_um + 2 * SEGMENT_EDGE
        self.slice_width = self.width + STAGE_GAP + self.divider_width + TRUNK_GAP + TRUNK + SLICE_MARGIN
        self.source_width = SOURCE_LEFT + OXIDE_MARGIN + WELL_EDGE + self.source_active() + GATE_LANE[1] + RING_GAP

        self.place_slices()
        self.place_decoupling()

    def box(self, piece, net):
        _, x0, y0, x1, y1 = self.reach[net]
        return db.DBox(piece.x + x0, piece.y + y0, piece.x + x1, piece.y + y1)

    def bands(self, piece):
        gate, drain = self.box(piece, "IN"), self.box(piece, "OUT")
        return (gate.bottom - GATE_DROP, gate.bottom - GATE_DROP + BAND), \
            (drain.top - DRAIN_DROP, drain.top - DRAIN_DROP + BAND)

    def source_active(self):
        core = self.core
        return core.source_fingers * (core.source_length_um + 0.38) + 0.38

    def place_slices(self):
        self.bottom = RING + RING_GAP
        first = self.slices[0]
        first.x = self.bottom
        first.y = self.bottom + (RAIL_ZONE if self.gates else 0.0)
        if self.gates:
            # stages raised clear of CCD
            gate, _ = self.bands(first)
            plate = (gate[0] + gate[1]) / 2 - STRAP / 2 - CORNER - PLATE_MARGIN
            below = SEPARATION + sum(unit.side + 2 * PLATE_MARGIN + UNIT_GAP for unit in self.drains) - UNIT_GAP
            first.y = _snap(first.y + max(0.0, self.bottom + below - plate))
        x = first.x + self.slice_width

        if self.gates:
            # crystal pins' column
            gate, drain = self.bands(first)
            widest = max(unit.side for unit in self.gates + self.drains)
            self.crystal_right = _snap(x + CRYSTAL_GAP + PLATE_MARGIN + widest)
            y = _snap((gate[0] + gate[1]) / 2 - STRAP / 2 - CORNER)
            for unit in self.gates:
                unit.x, unit.y = self.crystal_right - unit.side, y
                y += unit.side + 2 * PLATE_MARGIN + UNIT_GAP
            y = self.gates[0].plate.bottom - SEPARATION - PLATE_MARGIN
            for unit in self.drains:
                unit.x, unit.y = self.crystal_right - unit.side, y - unit.side
                y -= unit.side + 2 * PLATE_MARGIN + UNIT_GAP
            top = self.drains[0].mim.top - CORNER - STRAP / 2
            if drain[1] > top or drain[0] < self.drains[0].plate.bottom:
                raise KitError(f"the CCD unit of {self.drains[0].side} um does not reach DRIVE's band")
            second = self.slices[1]
            second.x = _snap(self.crystal_right + LANDING + CRYSTAL_GAP)
            second.y = first.y
            x = second.x + self.slice_width

        for piece, unit in zip(self.slices, self.filters):
            well = self.box(piece, "NWELL")
            unit.x = _snap(well.right - ISLAND_LENGTH + LANDING - STRAP_END)
            unit.y = _snap(piece.y + self.height + FILTER_RISE)
        self.slices_right = x
        self.top = max([unit.plate.top for unit in self.filters + self.gates] + [first.y + self.height]) + RING_GAP

        for piece in self.slices:
            _, top = self.divider_rows(piece)
            if top > self.box(piece, "TOP").bottom - WIRE + 1e-6:
                raise KitError(f"the divider's pieces of {max(self.pieces)} um run past the stage's TOP")

    def divider_rows(self, piece):
        gate, _ = self.bands(piece)
        y = gate[1] + WELL_CLEAR - WELL_RISE
        return y, y + max(self.pieces) + PAD_ROW[1] + 0.2

    def divider_room(self):
        # the longest piece whose top row stays clear of the stage's TOP, the same for every slice
        piece = Slice(0)
        gate, _ = self.bands(piece)
        y = gate[1] + WELL_CLEAR - WELL_RISE
        return self.box(piece, "TOP").bottom - WIRE - (y + PAD_ROW[1] + 0.2)

    def place_decoupling(self):
        # The units fill a grid beside the slices, the upper stage's from the top left and the lower one's from the
        # bottom left, with the source's slot at the top right. The row count is the one of least area.
        side = max(unit.side for units in self.decoupling for unit in units)
        plate = side + 2 * PLATE_MARGIN
        total = sum(len(units) for units in self.decoupling)
        self.left = _snap(self.slices_right + LANDING - PLATE_MARGIN + 0.3)

        def size(rows):
            columns = math.ceil((total + 1) / rows)
            top = _snap(max(self.top, self.bottom + rows * plate + (rows - 1) * UNIT_GAP + RING_GAP))
            right = _snap(self.left + (columns - 1) * (plate + UNIT_GAP) + max(plate, self.source_width))
            return (right + RING) * (top + RING), rows, columns, top, right

        _, rows, columns, self.top, self.right = min(size(rows) for rows in range(1, total + 1))
        gap = (self.top - RING_GAP - self.bottom - rows * plate) / (rows - 1) if rows > 1 else 0.0
        gap = math.floor(gap / GRID + 1e-6) * GRID

        slots = [(row, column) for row in reversed(range(rows)) for column in range(columns)]
        self.source_slot = (rows - 1, columns - 1)
        slots.remove(self.source_slot)
        grid = {}
        for unit in self.decoupling[-1]:
            grid[slots.pop(0)] = unit
        slots.sort()
        for units in self.decoupling[:-1]:
            for unit in units:
                grid[slots.pop(0)] = unit
        for (row, column), unit in grid.items():
            unit.x = _snap(self.left + PLATE_MARGIN + column * (plate + UNIT_GAP))
            unit.y = _snap(self.bottom + PLATE_MARGIN + row * (plate + gap))
        self.grid, self.rows, self.columns = grid, rows, columns
        self.source_x = _snap(self.left + (columns - 1) * (plate + UNIT_GAP))

        # each net's units joined and reached
        for units in self.decoupling:
            slots = {slot for slot, unit in grid.items() if unit.top == units[0].top}
            seen, todo = set(), [next(iter(slots))]
            while todo:
                row, column = todo.pop()
                if (row, column) in seen:
                    continue
                seen.add((row, column))
                todo += [slot for slot in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1))
                         if slot in slots]
            if seen != slots:
                raise KitError(f"the units of {units[0].name.split('_')[0]} do not hang together in the grid")
        ends = [((rows - 1, 0), self.slices[-1].top), ((rows - 1, columns - 2), self.slices[-1].top)]
        if len(self.slices) > 1:
            ends.append(((0, 0), self.slices[0].top))
        for slot, net in ends:
            if slot not in grid or grid[slot].top != net:
                raise KitError(f"the decoupling grid of {rows} rows has no unit on {net} where its wire meets it")


def _stages(canvas, plan):
    # stages, their ring ties and BOT of stage 1
    inset = RING_METAL_INSET
    for piece in plan.slices:
        canvas.top.insert(db.CellInstArray(plan.stage.cell_index(), db.Trans(0, False, um(piece.x), um(piece.y))))
        for x in (piece.x + 1.0, piece.x + plan.width - 1.0 - BRIDGE):
            canvas.rect("Metal1", x, inset, x + BRIDGE, piece.y + RING - inset)
    first = plan.slices[0]
    for y in (first.y + 10.0, first.y + plan.height - 10.0 - BRIDGE):
        canvas.rect("Metal1", inset, y, first.x + RING - inset, y + BRIDGE)
    bottom = plan.box(first, "BOT")
    _cuts(canvas, "Via2", bottom)
    ring = db.DBox(bottom.left, first.y + inset, bottom.right, first.y + RING - inset)
    _stack(canvas, ring, "Metal1", "Metal3")
    canvas.rect("Metal3", bottom.left, ring.bottom, bottom.right, bottom.top)


def _divider(canvas, plan, piece):
    # The pieces stand side by side with the drain's nearest the stage, each segment's next to each other, linked
    # alternately along the top and the bottom rows. Returns the drain's pad, the tap's link and the pad at TOP's
    # end.
    core = plan.core
    width = core.segment_width_um
    lengths = plan.pieces * core.divider_segments
    count = len(lengths)
    pitch = width + SEGMENT_SPACE
    x0 = piece.x + plan.width + STAGE_GAP + SEGMENT_EDGE
    y, _ = plan.divider_rows(piece)
    low = (y - PAD_ROW[1], y - PAD_ROW[0])
    pads = []
    for position, length in enumerate(lengths):
        x = x0 + position * pitch
        canvas.pcell("rhigh", x, y, w=f"{width:.4f}u", l=f"{length:.4f}u", b=0)
        pads.append((x + 0.02, x + width - 0.02, y + length))

    def row(position, high):
        # the pad row at the piece's top or bottom end
        return (pads[position][2] + PAD_ROW[0], pads[position][2] + PAD_ROW[1]) if high else low

    # the link after each piece, counted in pieces from TOP's end
    links = {}
    for position in range(count - 1):
        high = position % 2 == 0
        near, far = row(position, high), row(position + 1, high)
        link = db.DBox(pads[position][0], min(near[0], far[0]), pads[position + 1][1], max(near[1], far[1]))
        links[count - 1 - position] = link
        # pieces one grid step apart in length meet on a link that spans both pads
        _box(canvas, "Metal1", link)
    drain = db.DBox(pads[0][0], low[0], pads[0][1], low[1])
    end = row(count - 1, count % 2 == 1)
    top = db.DBox(pads[-1][0], end[0], pads[-1][1], end[1])
    return drain, links[core.divider_tap * len(plan.pieces)], top


def _slice(canvas, plan, piece, trunk_low, trunk_high):
    # divider and filter capacitor
    drain_pad, tap, top_pad = _divider(canvas, plan, piece)
    _, drain = plan.bands(piece)

    # drain to the divider
    out = plan.box(piece, "OUT")
    feed = db.DBox(drain_pad.left, drain[0], drain_pad.right, drain_pad.top)
    _box(canvas, "Metal2", feed)
    _cuts(canvas, "Via1", drain_pad)
    _cuts(canvas, "Via2", db.DBox(feed.left, drain[0], feed.right, drain[1]))
    _cuts(canvas, "Via2", db.DBox(out.left, drain[0], out.right, drain[1]))
    canvas.rect("Metal3", out.left, drain[0], feed.right, drain[1])

    # well to the tap
    side = plan.box(piece, "NWELL_SIDE")
    low = tap.bottom < drain_pad.top + 1.0
    rise = tap.top + WELL_RISE if low else tap.bottom - WELL_RISE
    centre = (tap.left + tap.right) / 2
    _cuts(canvas, "Via1", db.DBox(centre - WIRE / 2, tap.bottom, centre + WIRE / 2, tap.top))
    canvas.rect("Metal2", centre - WIRE / 2, min(tap.bottom, rise - WIRE / 2), centre + WIRE / 2,
                max(tap.top, rise + WIRE / 2))
    canvas.rect("Metal2", side.left + 0.17, rise - WIRE / 2, centre + WIRE / 2, rise + WIRE / 2)
    _cuts(canvas, "Via1", db.DBox(side.left + 0.17, rise - WIRE / 2, side.right - 0.17, rise + WIRE / 2))

    # TOP along the trunk
    trunk_x = piece.x + plan.width + STAGE_GAP + plan.divider_width + TRUNK_GAP
    stage_top = plan.box(piece, "TOP")
    trunk = db.DBox(trunk_x, min(trunk_low, top_pad.bottom), trunk_x + TRUNK, max(trunk_high, stage_top.top))
    _box(canvas, "Metal2", trunk)
    _cuts(canvas, "Via1", top_pad)
    canvas.rect("Metal2", top_pad.left, top_pad.bottom - 0.12, trunk.right, top_pad.top + 0.12)
    _cuts(canvas, "Via2", stage_top)
    canvas.rect("Metal3", stage_top.left, stage_top.bottom, trunk.right, stage_top.top)
    _cuts(canvas, "Via2", db.DBox(trunk.left, stage_top.bottom, trunk.right, stage_top.top))

    # filter capacitor above the stage
    unit = plan.filters[piece.index - 1]
    _mim(canvas, unit)
    mim = unit.mim
    margin = db.DBox(mim.right - 3 * STRAP, mim.bottom - PLATE_MARGIN, mim.right, mim.bottom)
    _box(canvas, "Metal4", margin)
    _cuts(canvas, "Via4", margin)
    drop = db.DBox(mim.right - STRAP, stage_top.bottom, mim.right, mim.bottom)
    _box(canvas, "Metal4", drop)
    _cuts(canvas, "Via3", db.DBox(drop.left, stage_top.bottom, drop.right, stage_top.top))
    well = plan.box(piece, "NWELL")
    strip = db.DBox(well.right - ISLAND_LENGTH + 0.1, well.bottom, well.right, well.top)
    _stack(canvas, strip, "Metal1", "Metal4")
    island = _landing(canvas, unit, "left", mim.bottom + CORNER + STRAP / 2)
    canvas.rect("Metal4", strip.left, strip.bottom, strip.right, island.top)
    return trunk


def _crystal(canvas, plan):
    # crystal pins' capacitors
    for unit in plan.gates + plan.drains:
        _mim(canvas, unit)
    for units in (plan.gates, plan.drains):
        for lower, upper in zip(units, units[1:]):
            _join(canvas, lower, upper)

    first, second = plan.slices
    gate, drain = plan.bands(first)
    out = plan.gates[0].mim
    contact = db.DBox(out.left - PLATE_MARGIN, gate[0], out.left, gate[0] + CONTACT_LENGTH)
    _box(canvas, "Metal4", contact)
    _cuts(canvas, "Via4", contact)
    drive = plan.drains[0]
    contact = db.DBox(drive.mim.left - PLATE_MARGIN, max(drain[1] - CONTACT_LENGTH, drive.plate.bottom + 0.1),
                      drive.mim.left, drain[1])
    _box(canvas, "Metal4", contact)
    _cuts(canvas, "Via4", contact)
    _cuts(canvas, "Via3", db.DBox(contact.left, drain[0], contact.right, drain[1]))

    gate_island = _landing(canvas, plan.gates[0], "right", (gate[0] + gate[1]) / 2)
    gate_stack = plan.box(second, "IN")
    gate_stack = db.DBox(gate_stack.left, gate_stack.bottom, gate_stack.right, gate[1])
    _stack(canvas, gate_stack, "Metal1", "Metal4")

    # upper stage gate to its coupling capacitors
    canvas.rect("Metal4", gate_island.left, gate[0], gate_stack.right, gate[1])

    drain_island = _landing(canvas, plan.drains[0], "right", (drain[0] + drain[1]) / 2)
    _box(canvas, "Metal3", drain_island)
    _cuts(canvas, "Via3", drain_island)
    out = plan.box(second, "OUT")
    canvas.rect("Metal3", drain_island.left, drain[0], out.right, drain[1])


def _signals(canvas, plan):
    # OUT and DRIVE bands
    first = plan.slices[0]
    gate, drain = plan.bands(first)
    stack = plan.box(first, "IN")
    stack = db.DBox(stack.left, stack.bottom, stack.right, gate[1])
    _stack(canvas, stack, "Metal1", "Metal4")
    end = plan.gates[0].mim.left if plan.gates else stack.right
    canvas.rect("Metal4", 0.0, gate[0], end, gate[1])
    out = plan.box(first, "OUT")
    end = plan.drains[0].mim.left if plan.drains else out.right
    canvas.rect("Metal3", 0.0, drain[0], end, drain[1])
    canvas.pin("Metal4", "OUT", 0.0, gate[0], PIN_LENGTH, gate[1])
    canvas.pin("Metal3", "DRIVE", 0.0, drain[0], PIN_LENGTH, drain[1])


def _rail(canvas, trunk, island, y0, y1):
    # Metal3 rail to a landing
    canvas.rect("Metal3", trunk.left, y0, island.right, y1)
    _cuts(canvas, "Via2", db.DBox(trunk.left, y0, trunk.right, y1))
    _box(canvas, "Metal3", island)
    _cuts(canvas, "Via3", island)


def _decoupling(canvas, plan):
    # decoupling on one VSS sheet
    grid = plan.grid
    inset = RING_METAL_INSET
    for unit in grid.values():
        _mim(canvas, unit)
    for (row, column), unit in sorted(grid.items()):
        right, above, corner = (row, column + 1), (row + 1, column), (row + 1, column + 1)
        for slot in (right, above):
            if slot not in grid:
                continue
            other = grid[slot]
            if other.top == unit.top:
                _join(canvas, unit, other)
            elif slot == right:
                _box(canvas, "Metal5", db.DBox(unit.plate.right, unit.plate.bottom, other.plate.left, unit.plate.top))
            else:
                _sheet(canvas, db.DBox(unit.plate.left, unit.plate.top, unit.plate.right, other.plate.bottom), True)
        if right in grid and above in grid and corner in grid:
            _box(canvas, "Metal5", db.DBox(unit.plate.right, unit.plate.top, grid[corner].plate.left,
                                           grid[corner].plate.bottom))

        # ties to the ring, with the link to the plate in strips where it is long
        ties = []
        if row == 0:
            tie = db.DBox(unit.mim.left + TIE_INSET, inset, unit.mim.right - TIE_INSET, RING - inset)
            ties.append((tie, db.DBox(tie.left, tie.top, tie.right, unit.plate.bottom), True))
        if row == plan.rows - 1:
            y = plan.top + inset
            tie = db.DBox(unit.mim.left + TIE_INSET, y, unit.mim.right - TIE_INSET, y + RING - 2 * inset)
            ties.append((tie, db.DBox(tie.left, unit.plate.top, tie.right, tie.bottom), True))
        if column == plan.columns - 1:
            x = plan.right + inset
            tie = db.DBox(x, unit.mim.bottom + TIE_INSET, x + RING - 2 * inset, unit.mim.top - TIE_INSET)
            ties.append((tie, db.DBox(unit.plate.right, tie.bottom, tie.left, tie.top), False))
        for tie, link, vertical in ties:
            if min(link.width(), link.height()) <= SHEET_FREE:
                _box(canvas, "Metal5", tie + unit.plate)
            else:
                _box(canvas, "Metal5", tie)
                _sheet(canvas, link, vertical)
            _stack(canvas, tie, "Metal1", "Metal5")


def _source(canvas, plan):
    # The long PMOS with its gates joined below and its sources joined above into the top well tie. A tie below
    # the gates as well keeps every P+ within LU.a of one, and side strips join the two ties.
    core = plan.core
    finger = core.source_width_um / core.source_fingers
    x = plan.source_x + SOURCE_LEFT + OXIDE_MARGIN + WELL_EDGE
    top_tap = plan.top - RING_GAP - WELL_EDGE - TAP
    y = top_tap - TAP_GAP - OXIDE_MARGIN - finger
    lefts, gates = mos(canvas, "pmosHV", x, y, finger, core.source_fingers, core.source_length_um)
    right = lefts[-1] + STRIP
    strips(canvas, lefts, y, finger)
    for left in lefts[0::2]:
        canvas.rect("Metal1", left, y + finger, left + STRIP, top_tap + TAP / 2)
    bar = gate_bar(canvas, gates, y - 0.18, -1)
    canvas.rect("Metal1", lefts[0], bar[0], right, bar[1])
    canvas.rect("ThickGateOx", x - OXIDE_MARGIN, bar[0] - OXIDE_MARGIN, right + OXIDE_MARGIN, y + finger + OXIDE_MARGIN)

    tap_left, tap_right = x - OXIDE_MARGIN, right + OXIDE_MARGIN
    bottom_tap = bar[0] - OXIDE_MARGIN - TAP_GAP - TAP
    for tap_y in (bottom_tap, top_tap):
        canvas.pcell("ntap1", tap_left, tap_y, w=f"{tap_right - tap_left:.4f}u", l=f"{TAP:.4f}u")
    for strip_x in (tap_left + 0.08, tap_right - 0.08 - SIDE_STRIP):
        canvas.rect("Metal1", strip_x, bottom_tap + 0.16, strip_x + SIDE_STRIP, top_tap + TAP - 0.16)
    canvas.rect("NWell", tap_left - WELL_EDGE, bottom_tap - WELL_EDGE, tap_right + WELL_EDGE, top_tap + TAP + WELL_EDGE)

    # drains to the top decoupling
    bus(canvas, lefts[1::2], y + BUS_MARGIN, y + BUS_MARGIN + BUS_HEIGHT, lefts[0], right)
    drain = db.DBox(lefts[0], y + BUS_MARGIN, lefts[0] + 2 * BUS_HEIGHT, y + BUS_MARGIN + BUS_HEIGHT)
    _stack(canvas, drain, "Metal2", "Metal4")
    row, column = plan.source_slot
    island = _landing(canvas, plan.grid[(row, column - 1)], "right", (drain.bottom + drain.top) / 2)
    canvas.rect("Metal4", island.left, drain.bottom, drain.right, drain.top)

    # VDD and PBIAS pins
    outer = plan.top + RING
    centre = (x + right) / 2
    supply = db.DBox(centre - 1.0, top_tap + 0.2, centre + 1.0, top_tap + TAP - 0.2)
    _stack(canvas, supply, "Metal1", "Metal4")
    canvas.rect("Metal4", supply.left, supply.bottom, supply.right, outer)
    canvas.pin("Metal4", "VDD", supply.left, outer - PIN_LENGTH, supply.right, outer)
    _stack(canvas, db.DBox(right - 2 * BUS_HEIGHT, bar[0], right, bar[1]), "Metal1", "Metal3")
    lane = (right + GATE_LANE[0], right + GATE_LANE[1])
    canvas.rect("Metal3", right - 2 * BUS_HEIGHT, bar[0], lane[1], bar[1])
    canvas.rect("Metal3", lane[0], bar[0], lane[1], outer - 0.1)
    _stack(canvas, db.DBox(lane[0], outer - PIN_LENGTH, lane[1], outer), "Metal3", "Metal4")
    canvas.pin("Metal4", "PBIAS", lane[0], outer - PIN_LENGTH, lane[1], outer)


def build(core):
    plan = Plan(core)
    canvas = plan.canvas
    slices = plan.slices
    _stages(canvas, plan)

    # The last stage's TOP runs to its decoupling along the top of the cell. With two stages, the first one's runs
    # along the bottom, under the crystal pins' column, to the upper stage's BOT and its own decoupling.
    rails = {}
    last = slices[-1]
    corner = plan.grid[(plan.rows - 1, 0)]
    island = _landing(canvas, corner, "left", corner.mim.bottom + CORNER + STRAP / 2)
    rails[last.index] = (island.bottom, island.top, island)
    if len(slices) > 1:
        corner = plan.grid[(0, 0)]
        island = _landing(canvas, corner, "left", corner.mim.bottom + CORNER + STRAP / 2)
        y0 = plan.bottom + 0.5
        rails[slices[0].index] = (y0, y0 + RAIL, island)

    for piece in slices:
        y0, y1, island = rails[piece.index]
        trunk = _slice(canvas, plan, piece, y0, y1)
        if piece is last:
            _rail(canvas, trunk, island, island.bottom, island.top)
        else:
            _rail(canvas, trunk, island, y0, y1)
            canvas.rect("Metal3", island.left, y0, island.right, island.top)
            stage_bottom = plan.box(slices[1], "BOT")
            _cuts(canvas, "Via2", stage_bottom)
            canvas.rect("Metal3", stage_bottom.left, y0, stage_bottom.right, stage_bottom.top)

    if plan.gates:
        _crystal(canvas, plan)
    _signals(canvas, plan)
    _decoupling(canvas, plan)
    _source(canvas, plan)

    canvas.ring(plan.right, plan.top, RING)
    inset = RING_METAL_INSET
    canvas.pin("Metal1", "VSS", inset, inset, RING - inset, RING - inset + 2.0)
    return canvas


def write(sizes_path, gds_path):
    return build(load_core(sizes_path)).write(gds_path)
