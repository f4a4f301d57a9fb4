from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

NET = "VSS"
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


class GuardRingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ring:
    cell: str
    width_um: float
    height_um: float
    devices: int


def _load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise GuardRingError(f"{path}: not readable as GDS ({str(problem).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingError(f"{path}: has no cell {cell_name}")

    # The cell's own labels move to layers of their own before the flattening, which would bring in
    # the port names of placed cells, such as a stage's BOT on the core's VSS.
    labels = {}
    for spec in METALS:
        for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
            index = layout.find_layer(spec[0], datatype)
            own = layout.layer()
            labels[(spec, datatype)] = own
            if index is not None:
                for shape in cell.shapes(index).each():
                    if shape.is_text():
                        cell.shapes(own).insert(shape.text)

    # every shape in the cell's own coordinates, so that a tie in a PCell and the metal over it meet
    cell.flatten(-1, True)
    return layout, cell, labels


def _region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _ring_net(layout, cell, labels, contact):
    # the net of the ties at the ring's contact, named by the texts on each metal's pin and text layers
    network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    polygons = {}
    for name, spec in (("active", ACTIV), ("psd", PSD), ("nwell", NWELL), ("cont", CONT)):
        polygons[name] = network.make_polygon_layer(layout.layer(*spec), name)
    tie = (polygons["active"] & polygons["psd"]) - polygons["nwell"]
    network.register(tie, "tie")
    conductors = [tie, polygons["cont"]]
    for number, spec in enumerate(METALS):
        metal = network.make_polygon_layer(layout.layer(*spec), f"metal{number}")
        conductors.append(metal)
        if number < len(VIAS):
            conductors.append(network.make_polygon_layer(layout.layer(*VIAS[number]), f"via{number}"))
        for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
            label = network.make_text_layer(labels[(spec, datatype)], f"label{number}_{datatype}")
            network.connect(metal, label)
    for layer in conductors:
        network.connect(layer)
    for lower, upper in zip(conductors, conductors[1:]):
        network.connect(lower, upper)
    network.extract_netlist()

    net = network.probe_net(tie, contact.to_dtype(layout.dbu))
    if net is None:
        raise GuardRingError(f"{cell.name}: the ring's contact at {_where(layout, contact)} joins no net")
    return {name for name in net.name.split(",") if name}


def _where(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


def check(gds_path, cell_name):
    layout, cell, labels = _load(gds_path, cell_name)
    active = _region(layout, cell, ACTIV)
    contacts = _region(layout, cell, CONT)
    metal = _region(layout, cell, METALS[0])
    ties = (active & _region(layout, cell, PSD)) - _region(layout, cell, NWELL)
    contacted = contacts & metal

    # the closed tie whose outline holds the most area is the cell's ring; a tie with no hole is open
    closed = [polygon for polygon in ties.merged().each() if polygon.holes() > 0]
    closed = [polygon for polygon in closed if not (db.Region(polygon) & contacted).is_empty()]
    if not closed:
        raise GuardRingError(f"{cell_name}: no contacted substrate tie closes round any area")
    outlines = [db.Polygon(list(polygon.each_point_hull())) for polygon in closed]
    ring, outline = max(zip(closed, outlines), key=lambda pair: (pair[1].area(), pair[0].area()))
    outline = db.Region(outline)
    inside = outline - db.Region(ring)

    devices = active - db.Region(ring)
    if devices.is_empty():
        raise GuardRingError(f"{cell_name}: the ring surrounds no device")
    outside = devices - inside
    if not outside.is_empty():
        shapes = sorted((polygon.bbox() for polygon in outside.merged().each()), key=lambda box: (box.left, box.bottom))
        size = ring.bbox()
        raise GuardRingError(f"{cell_name}: active area outside the largest closed ring "
                             f"({size.width() * layout.dbu:.2f} x {size.height() * layout.dbu:.2f} um), "
                             f"{len(shapes)} shapes, the first with its lower left corner at "
                             f"{_where(layout, shapes[0].p1)}")

    contact = next((db.Region(ring) & contacted).each()).bbox().center()
    names = _ring_net(layout, cell, labels, contact)
    if not names:
        raise GuardRingError(f"{cell_name}: the ring carries no label, so its net is unknown")
    if names != {NET}:
        raise GuardRingError(f"{cell_name}: the ring is on {', '.join(sorted(names))}, not {NET}")

    box = ring.bbox()
    return Ring(cell_name, box.width() * layout.dbu, box.height() * layout.dbu, devices.merged().count())
