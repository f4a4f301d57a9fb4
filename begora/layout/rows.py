import math
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from begora.bias import NMOS, PMOS
from begora.layout import CONT_SIZE, RING_METAL_INSET, VIA_SIZE, KitError, um

RING = 0.78
RING_GAP = 1.5
EDGE = 2.0
OXIDE_INSET = 0.3
TIE_INSET = 0.6

# No finger is taller than this, so that the one tap strip above each row lies within LU.a and LU.b of all the
# diffusion in the row.
FINGER_MAX = 10.0
GAP = 1.0
LIMIT_STEP = 5.0
LIMIT_STEPS = 12

STRIP = 0.3
STRIP_MIN = 0.5
BAR_GAP = 0.45
BAR = 0.5
BUS = 0.5
BUS_MARGIN = 0.3
BUS_SPACE = 0.3
PAD = 0.3
PAD_LENGTH = 0.52
PAD_RISE = 0.35
STUB = 0.2
VIA_END = 0.05

TRACK = 0.24
TRACK_PITCH = 0.5
TRACK_CLEAR = 1.0
TRACK_MIN = 1.0
CHANNEL_GAP = 0.4
TRUNK = 0.3
TRUNK_PITCH = 0.8
BAND_GAP = 1.0
BAND_MARGIN = 3.0

TAP_GAP = 1.0
TAP_CLEAR = 0.6
PTAP = 0.78
NTAP = 1.0
NTAP_REACH = 0.5
WELL = 0.62

PLATE_MARGIN = 0.6
PLATE_SPACE = 0.6
ISLAND = 1.0
ISLAND_LENGTH = 1.6
TOP_VIA = 0.42
STRAP = 2.0
STRAP_DEPTH = 3.0
CAP_MARGIN = 1.2
ISLAND_ZONE = 3.4
PIN_LENGTH = 1.0


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    y: float
    bus: bool = False


def _variant(canvas, name, **parameters):
    text = {key: str(value) for key, value in parameters.items()}
    cell = canvas.layout.create_cell(name, "SG13_dev", text)
    if cell is None:
        raise KitError(f"SG13_dev has no PCell {name}")
    return cell


def _boxes(cell, layer, trans=None):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    boxes = []
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_box() or shape.shape().is_polygon():
            box = shape.shape().bbox().transformed(shape.trans())
            if trans is not None:
                box = box.transformed(trans)
            boxes.append(box.to_dtype(cell.layout().dbu))
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def _square(canvas, layer, x, y, size=VIA_SIZE):
    canvas.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _pad(canvas, layer, x, y):
    canvas.rect(layer, x - PAD / 2, y - PAD_LENGTH / 2, x + PAD / 2, y + PAD_LENGTH / 2)


def _fingers(device):
    least = max(device.fingers, math.ceil(device.width_um / FINGER_MAX - 1e-9))
    for count in range(least, 4 * least + 1):
        finger = device.width_um / count
        grid = 0.01 if finger < 0.3 else 0.005
        if math.isclose(finger / grid, round(finger / grid), abs_tol=1e-6):
            return count, round(finger, 6)
    raise KitError(f"{device.name}: no finger count gives fingers of {device.width_um} um on the kit's grid")


class Mos:
    def __init__(self, canvas, device, supply):
        if device.model not in (NMOS, PMOS):
            raise KitError(f"{device.name}: no layout for the model {device.model}")
        self.well = device.model == PMOS
        if device.body != (supply if self.well else "VSS"):
            raise KitError(f"{device.name}: the layout ties every PMOS body to {supply} and every NMOS body to VSS, "
                           f"not to {device.body}")
        self.name = device.name
        self.length = device.length_um
        fingers, finger = _fingers(device)
        if fingers > 1 and finger < 2 * BUS_MARGIN + 2 * BUS + BUS_SPACE:
            raise KitError(f"{self.name}: fingers of {finger} um leave no room for the source and drain buses")
        self.cell = _variant(canvas, "pmosHV" if self.well else "nmosHV", w=f"{finger * fingers:.4f}u",
                             ng=fingers, l=f"{device.length_um:.4f}u")

        # diffusion strips from the contact columns, whose left edges sit 0.07 um in from the strips'
        active = _boxes(self.cell, (1, 0))
        gates = [box for box in _boxes(self.cell, (5, 0)) if box.height() > finger]
        contacts = [box for box in _boxes(self.cell, (6, 0)) if box.bottom >= 0 and box.top <= finger]
        if len(gates) != fingers:
            raise KitError(f"{self.name}: expected {fingers} gate fingers in the PCell, found {len(gates)}")
        lefts = []
        for left in sorted({round(box.left, 3) for box in contacts}):
            if not lefts or left - lefts[-1] > 0.3:
                lefts.append(left)
        if len(lefts) != fingers + 1:
            raise KitError(f"{self.name}: expected {fingers + 1} diffusion strips, found {len(lefts)}")
        self.strips = [left - 0.07 for left in lefts]
        self.gates = [(box.left, box.right) for box in gates]
        self.width = max(box.right for box in active)
        self.height = max(finger, STRIP_MIN)

        # pins: source and drain on the first two strips, the gate on the last finger's bar
        centres = [left + STRIP / 2 for left in self.strips]
        if fingers == 1:
            rise = min(finger / 2, PAD_RISE)
            self.pins = [Pin(device.source, centres[0], rise), Pin(device.drain, centres[1], rise)]
        else:
            self.pins = [Pin(device.source, centres[0], self._bus(0) + BUS / 2, True),
                         Pin(device.drain, centres[1], self._bus(1) + BUS / 2, True)]
        self.pins.append(Pin(device.gate, sum(self.gates[-1]) / 2, -BAR_GAP - BAR / 2))

    @staticmethod
    def _bus(side):
        return BUS_MARGIN + side * (BUS + BUS_SPACE)

    def draw(self, canvas, x, y):
        canvas.top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(0, False, um(x), um(y))))
        for left in self.strips:
            canvas.rect("Metal1", x + left, y, x + left + STRIP, y + self.height)

        # gates joined in a bar below the row
        near = y - BAR_GAP
        far = near - BAR
        for left, right in self.gates:
            canvas.rect("GatPoly", x + left, y, x + right, far)
            centre = x + (left + right) / 2
            _square(canvas, "Cont", centre, far + BAR / 2, CONT_SIZE)
        canvas.rect("GatPoly", x + self.gates[0][0], far, x + self.gates[-1][1], near)
        canvas.rect("Metal1", x + sum(self.gates[0]) / 2 - STRIP / 2, far, x + sum(self.gates[-1]) / 2 + STRIP / 2,
                    near)

        # sources on the lower bus, drains on the upper one
        if len(self.gates) > 1:
            for side in (0, 1):
                bottom = y + self._bus(side)
                canvas.rect("Metal2", x + self.strips[0], bottom, x + self.strips[-1] + STRIP, bottom + BUS)
                for left in self.strips[side::2]:
                    _square(canvas, "Via1", x + left + STRIP / 2, bottom + BUS / 2)


class PolyResistor:
    well = False

    def __init__(self, canvas, resistor, kind):
        self.name = resistor.name
        self.cell = _variant(canvas, kind, w=f"{resistor.width_um:.4f}u", l=f"{resistor.length_um:.4f}u", b=0)

        # The body lies along the row, turned a quarter, so that both heads' pins drop straight to the channel.
        turn = db.Trans(1, False, 0, 0)
        box = self.cell.bbox().transformed(turn).to_dtype(canvas.layout.dbu)
        body = _boxes(self.cell, (128, 0), turn)
        if len(body) != 1:
            raise KitError(f"{self.name}: expected one resistor body in the {kind} PCell, found {len(body)}")
        self.origin = (-box.left, -body[0].bottom)
        self.width = box.width()
        self.height = box.top - body[0].bottom
        heads = sorted({(round(pad.center().x, 3), round(pad.center().y, 3))
                        for pad in _boxes(self.cell, (8, 0), turn) if pad.width() < 1.0})
        if len(heads) != 2:
            raise KitError(f"{self.name}: expected two contact heads in the {kind} PCell, found {len(heads)}")
        self.pins = [Pin(net, x + self.origin[0], y + self.origin[1])
                     for net, (x, y) in zip((resistor.plus, resistor.minus), heads)]

    def draw(self, canvas, x, y):
        trans = db.Trans(1, False, um(x + self.origin[0]), um(y + self.origin[1]))
        canvas.top.insert(db.CellInstArray(self.cell.cell_index(), trans))


@dataclass
class Row:
    parts: list
    well: bool
    width: float = 0.0

    def add(self, part):
        self.width += (GAP if self.parts else 0.0) + part.width
        self.parts.append(part)


@dataclass
class Plan:
    rows: list
    spots: list
    tracks: list
    trunks: dict
    row_y: list
    taps: list
    inner_right: float
    inner_top: float
    supply: str

    @property
    def area(self):
        return (self.inner_right + RING) * (self.inner_top + RING)


def _pack(parts, group, limit, well):
    # the group first and side by side, then the rest tallest and longest first into the first row with room
    rows = []
    rest = sorted((part for part in parts if part not in group), key=lambda part: (-part.height, -part.width))
    for part in group + rest:
        for row in rows:
            if row.width + GAP + part.width <= limit + 1e-9:
                row.add(part)
                break
        else:
            rows.append(Row([], well))
            rows[-1].add(part)
    return rows


def _plan(substrate, well, caps, limit, ports, supply, flush):
    rows = _pack(*substrate, limit, False) + _pack(*well, limit, True)
    left = RING + EDGE
    widest = max(row.width for row in rows)
    spots = []
    for row in rows:
        x, places = (left + widest - row.width if flush else left), []
        for part in row.parts:
            places.append(x)
            x += part.width + GAP
        spots.append(places)

    # trunks for the nets of more than one channel, the ports but VSS, the supply and the capacitor
    spans = []
    for row, places in zip(rows, spots):
        span = {}
        for part, spot in zip(row.parts, places):
            for pin in part.pins:
                low, high = span.get(pin.net, (math.inf, -math.inf))
                span[pin.net] = (min(low, spot + pin.x), max(high, spot + pin.x))
        spans.append(span)
    first = {}
    for index, span in enumerate(spans):
        for net in span:
            first.setdefault(net, index)
    count = Counter(net for span in spans for net in span)
    wanted = {net for net in count if count[net] > 1} | set(ports)
    wanted |= {net for cap in caps for net in (cap.plus, cap.minus)}
    wanted.discard("VSS")
    order = sorted(wanted, key=lambda net: (net != supply, first.get(net, len(rows)), net))
    band = max(left + row.width for row in rows) + BAND_GAP + TRUNK / 2
    trunks = {net: band + index * TRUNK_PITCH for index, net in enumerate(order)}
    inner_right = band + (len(order) - 1) * TRUNK_PITCH + TRUNK / 2 + BAND_MARGIN

    # tracks, shared by nets whose spans leave room between them
    y = RING + RING_GAP
    row_y, tracks, taps = [], [], []
    for row, span in zip(rows, spans):
        ends = []
        for net, (low, high) in span.items():
            low = RING / 2 if net == "VSS" else low
            ends.append((low, max(trunks.get(net, high), low + TRACK_MIN), net))
        lanes, lane = [], {}
        for low, high, net in sorted(ends):
            free = [index for index, last in enumerate(lanes) if low - last >= TRACK_CLEAR]
            if not free:
                free = [len(lanes)]
                lanes.append(0.0)
            lanes[free[0]] = high
            lane[net] = free[0]
        top = y + len(lanes) * TRACK_PITCH
        tracks.append({net: top - (index + 0.5) * TRACK_PITCH for net, index in lane.items()})
        row_y.append(top + CHANNEL_GAP + BAR_GAP + BAR / 2 + PAD_LENGTH / 2)
        taps.append(row_y[-1] + max(part.height for part in row.parts) + TAP_GAP)
        y = taps[-1] + (NTAP if row.well else PTAP) + TAP_CLEAR
    inner_top = y - TAP_CLEAR + RING_GAP

    # room for the capacitor over the rows, with the landing of its top plate above it
    for cap in caps:
        inner_top = max(inner_top, RING + CAP_MARGIN + PLATE_MARGIN + cap.side_um + ISLAND_ZONE)
        inner_right = max(inner_right, RING + CAP_MARGIN + cap.side_um + CAP_MARGIN)
    return Plan(rows, spots, tracks, trunks, row_y, taps, inner_right, inner_top, supply)


def _route(canvas, plan, reach):
    # Each pin drops on Metal3 to its net's Metal2 track in the channel below its row. VSS tracks run left onto
    # the ring, and the nets that leave the channel climb Metal4 trunks at the right.
    for row, spots, base, tracks in zip(plan.rows, plan.spots, plan.row_y, plan.tracks):
        ends = {}
        for part, spot in zip(row.parts, spots):
            part.draw(canvas, spot, base)
            for pin in part.pins:
                x, y = spot + pin.x, base + pin.y
                if not pin.bus:
                    _square(canvas, "Via1", x, y)
                    _pad(canvas, "Metal2", x, y)
                _square(canvas, "Via2", x, y)
                track = tracks[pin.net]
                canvas.rect("Metal3", x - STUB / 2, track - VIA_SIZE / 2 - VIA_END, x + STUB / 2,
                            y + VIA_SIZE / 2 + VIA_END)
                _square(canvas, "Via2", x, track)
                low, high = ends.get(pin.net, (x, x))
                ends[pin.net] = (min(low, x), max(high, x))

        for net, track in tracks.items():
            low, high = ends[net]
            if net == "VSS":
                low = RING / 2
                _square(canvas, "Via1", low, track)
            if net in plan.trunks:
                high = plan.trunks[net]
                _square(canvas, "Via2", high, track)
                _pad(canvas, "Metal3", high, track)
                _square(canvas, "Via3", high, track)
                reach[net].append(track)
            high = max(high, low + TRACK_MIN)
            canvas.rect("Metal2", low - VIA_SIZE / 2 - VIA_END, track - TRACK / 2, high + VIA_SIZE / 2 + VIA_END,
                        track + TRACK / 2)


def _taps(canvas, plan, reach):
    # a substrate strip joined to the ring above each substrate row, a well strip to the supply above each well row
    wells = [index for index, row in enumerate(plan.rows) if row.well]
    left = min(plan.spots[index][0] for index in wells) if wells else RING + EDGE
    for row, tap in zip(plan.rows, plan.taps):
        if row.well:
            supply = plan.trunks[plan.supply]
            centre = tap + NTAP / 2
            canvas.pcell("ntap1", left, tap, w=f"{supply + NTAP_REACH - left:.4f}u", l=f"{NTAP:.4f}u")
            for layer in ("Via1", "Via2", "Via3"):
                _square(canvas, layer, supply, centre)
            for layer in ("Metal2", "Metal3"):
                _pad(canvas, layer, supply, centre)
            reach[plan.supply].append(centre)
        else:
            start = RING + TIE_INSET
            canvas.pcell("ptap1", start, tap, w=f"{plan.inner_right - TIE_INSET - start:.4f}u", l=f"{PTAP:.4f}u")
            canvas.rect("Metal1", RING - 0.14, tap + 0.14, plan.inner_right + 0.14, tap + PTAP - 0.14)

    if wells:
        canvas.rect("NWell", left - WELL, plan.row_y[wells[0]] - WELL, plan.trunks[plan.supply] + NTAP_REACH + WELL,
                    plan.taps[wells[-1]] + NTAP + WELL)


def _capacitor(canvas, plan, cap, reach):
    # over the rows, the bottom plate down to its trunk, the top plate up to a landing on its own
    cap_x = plan.inner_right - CAP_MARGIN - cap.side_um
    cap_y = plan.inner_top - ISLAND_ZONE - cap.side_um
    canvas.pcell("cmim", cap_x, cap_y, w=f"{cap.side_um:.4f}u", l=f"{cap.side_um:.4f}u")
    for net in (cap.plus, cap.minus):
        if not cap_x + STRAP / 2 + 0.3 <= plan.trunks[net] <= cap_x + cap.side_um - STRAP / 2 - 0.3:
            raise KitError(f"{cap.name}: the trunk of {net} does not lie under the capacitor")

    below = cap_y - PLATE_MARGIN / 2
    _square(canvas, "Via4", plan.trunks[cap.minus], below)
    reach[cap.minus].append(below)

    x = plan.trunks[cap.plus]
    island = cap_y + cap.side_um + PLATE_MARGIN + PLATE_SPACE
    via_top = island + ISLAND_LENGTH - 0.1
    canvas.rect("Metal5", x - ISLAND / 2, island, x + ISLAND / 2, island + ISLAND_LENGTH)
    _square(canvas, "Via4", x, island + 0.3)
    canvas.rect("TopVia1", x - TOP_VIA / 2, via_top - TOP_VIA, x + TOP_VIA / 2, via_top)
    canvas.rect("TopMetal1", x - STRAP / 2, cap_y + cap.side_um - STRAP_DEPTH, x + STRAP / 2, via_top + 0.5)
    reach[cap.plus].append(island + 0.3)


def _ring(canvas, plan):
    canvas.ring(plan.inner_right, plan.inner_top, RING)
    inset = RING_METAL_INSET
    canvas.pin("Metal1", "VSS", inset, inset, RING - inset, RING - inset + 2.0)


def smallest(substrate, well, caps, ports, supply, flush=False):
    # Each of substrate and well is its parts with the group that lies first and side by side in its rows. The
    # rows are packed at a run of row widths from the widest part up, and the plan of least area is kept. Flush
    # rows end at the trunks rather than start at the ring.
    widest = max(part.width for part in substrate[0] + well[0])
    limits = [widest + step * LIMIT_STEP for step in range(LIMIT_STEPS)]
    return min((_plan(substrate, well, caps, limit, ports, supply, flush) for limit in limits),
               key=lambda plan: plan.area)


def draw(canvas, plan, caps, ports):
    reach = {net: [] for net in plan.trunks}
    _route(canvas, plan, reach)
    _taps(canvas, plan, reach)
    for cap in caps:
        _capacitor(canvas, plan, cap, reach)

    # trunks, and the ports' pins where they meet the top edge
    outer_y = plan.inner_top + RING
    for net, x in plan.trunks.items():
        if not reach[net]:
            raise KitError(f"the net {net} has no device in the layout")
        low = min(reach[net]) - PAD_LENGTH / 2
        high = outer_y if net in ports else max(reach[net]) + PAD_LENGTH / 2
        canvas.rect("Metal4", x - TRUNK / 2, low, x + TRUNK / 2, high)
        if net in ports:
            canvas.pin("Metal4", net, x - TRUNK / 2, outer_y - PIN_LENGTH, x + TRUNK / 2, outer_y)

    # thick oxide over everything inside the ring
    canvas.rect("ThickGateOx", RING + OXIDE_INSET, RING + OXIDE_INSET, plan.inner_right - OXIDE_INSET,
                plan.inner_top - OXIDE_INSET)
    _ring(canvas, plan)
