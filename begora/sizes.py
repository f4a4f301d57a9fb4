import math
from dataclasses import dataclass, fields
from pathlib import Path

from begora.files import read_toml

GRID_UM = 0.005
FINGER_MIN_UM = 0.3
LENGTH_MIN_UM = 0.45
RHIGH_WIDTH_MIN_UM = 0.5
RHIGH_LENGTH_MIN_UM = 0.96


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class StageSizes:
    length_um: float
    nmos_width_um: float
    nmos_fingers: int
    pmos_width_um: float
    pmos_fingers: int
    feedback_width_um: float
    feedback_length_um: float
    feedback_segments: int

    @property
    def nmos_finger_um(self):
        return self.nmos_width_um / self.nmos_fingers

    @property
    def pmos_finger_um(self):
        return self.pmos_width_um / self.pmos_fingers

    @property
    def feedback_ohm(self):
        return self.feedback_segments * rhigh_ohm(self.feedback_width_um, self.feedback_length_um)


def rhigh_ohm(width_um, length_um):
    # the kit's xschem symbol value for an unbent rhigh
    w = width_um * 1e-6
    return 1.6e-4 / w + 1360.0 * length_um * 1e-6 / (w - 0.04e-6)


def _on_grid(value):
    return math.isclose(value / GRID_UM, round(value / GRID_UM), abs_tol=1e-6)


def _number(table, key, path, section, kind, zero=False):
    where = f"{path}: [{section}] {key}"
    if key not in table:
        raise SizesError(f"{where} is missing")
    value = table[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizesError(f"{where} must be a whole number, not {value!r}")
        if value < 1:
            raise SizesError(f"{where} must be at least 1, not {value}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where} must be a number in um, not {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise SizesError(f"{where} must be positive, not {value}")
    return float(value)


def load_stage(path, section="xo_amp"):
    path = Path(path)
    data = read_toml(path, SizesError, "sizes file")
    if section not in data or not isinstance(data[section], dict):
        raise SizesError(f"{path}: [{section}] is missing")
    table = data[section]
    known = {field.name: field.type for field in fields(StageSizes)}
    for key in table:
        if key not in known:
            raise SizesError(f"{path}: [{section}] {key} is not a size of the stage")
    values = {name: _number(table, name, path, section, int if kind in (int, "int") else float)
              for name, kind in known.items()}
    sizes = StageSizes(**values)

    def fail(key, text):
        raise SizesError(f"{path}: [{section}] {key} {text}")

    if sizes.length_um < LENGTH_MIN_UM:
        fail("length_um", f"is below the HV minimum of {LENGTH_MIN_UM} um")
    for device in ("nmos", "pmos"):
        finger = getattr(sizes, f"{device}_finger_um")
        if finger < FINGER_MIN_UM:
            fail(f"{device}_fingers", f"gives fingers of {finger:.4g} um, below {FINGER_MIN_UM} um")
        if not _on_grid(finger):
            fail(f"{device}_fingers", f"gives fingers of {finger:.6g} um, off the {GRID_UM} um grid")
    for key in ("length_um", "feedback_width_um", "feedback_length_um"):
        if not _on_grid(getattr(sizes, key)):
            fail(key, f"is off the {GRID_UM} um grid")
    if sizes.feedback_width_um < RHIGH_WIDTH_MIN_UM:
        fail("feedback_width_um", f"is below the rhigh minimum of {RHIGH_WIDTH_MIN_UM} um")
    if sizes.feedback_length_um < RHIGH_LENGTH_MIN_UM:
        fail("feedback_length_um", f"is below the rhigh minimum of {RHIGH_LENGTH_MIN_UM} um")
    if sizes.feedback_segments % 2:
        fail("feedback_segments", "must be even, so that both ends of the chain lie at the bottom")
    return sizes


# the kit's cap_cmim: area and perimeter capacitance, and the largest device (MIM.g)
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
MIM_AREA_MAX_UM2 = 5625.0


def mim_f(side_um):
    return MIM_AREA_F_PER_UM2 * side_um ** 2 + MIM_PERIMETER_F_PER_UM * 4 * side_um


def mim_units(capacitance_f):
    # the fewest equal square units within MIM.g, each side on the grid
    largest = mim_f(math.sqrt(MIM_AREA_MAX_UM2))
    count = math.ceil(capacitance_f / largest - 1e-9)
    unit = capacitance_f / count
    a, b = MIM_AREA_F_PER_UM2, 4 * MIM_PERIMETER_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * unit)) / (2 * a)
    side = math.floor(side / GRID_UM + 0.5) * GRID_UM
    return count, round(min(side, math.floor(math.sqrt(MIM_AREA_MAX_UM2) / GRID_UM) * GRID_UM), 6)


@dataclass(frozen=True)
class CoreSizes:
    stage: StageSizes
    stages: int
    stack_current_ua: float
    gate_coupling_pf: float
    drain_coupling_pf: float
    decoupling_pf: float
    divider_segments: int
    divider_tap: int
    segment_width_um: float
    segment_length_um: float
    filter_pf: float
    source_length_um: float
    source_width_um: float
    source_fingers: int


CORE_KEYS = {
    "core": (("stages", int), ("stack_current_ua", float), ("gate_coupling_pf", "coupling"),
             ("drain_coupling_pf", "coupling"), ("decoupling_pf", float)),
    "well": (("divider_segments", int), ("divider_tap", int), ("segment_width_um", float),
             ("segment_length_um", float), ("filter_pf", float)),
    "source": (("length_um", float), ("width_um", float), ("fingers", int)),
}


def load_core(path):
    path = Path(path)
    data = read_toml(path, SizesError, "sizes file")
    values = {}
    for section, keys in CORE_KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: [{section}] is missing")
        for key, kind in keys:
            name = f"source_{key}" if section == "source" else key
            # a single stage has no coupling capacitors, and its sizes give them as zero
            values[name] = _number(table, key, path, section, int if kind is int else float, kind == "coupling")
    core = CoreSizes(stage=load_stage(path), **values)

    def fail(section, key, text):
        raise SizesError(f"{path}: [{section}] {key} {text}")

    if core.divider_tap >= core.divider_segments:
        fail("well", "divider_tap", f"must lie inside the {core.divider_segments} segments")
    if core.segment_width_um < RHIGH_WIDTH_MIN_UM:
        fail("well", "segment_width_um", f"is below the rhigh minimum of {RHIGH_WIDTH_MIN_UM} um")
    if core.segment_length_um < RHIGH_LENGTH_MIN_UM:
        fail("well", "segment_length_um", f"is below the rhigh minimum of {RHIGH_LENGTH_MIN_UM} um")
    for section, key in (("well", "segment_width_um"), ("well", "segment_length_um"), ("source", "length_um")):
        name = f"source_{key}" if section == "source" else key
        if not _on_grid(getattr(core, name)):
            fail(section, key, f"is off the {GRID_UM} um grid")
    finger = core.source_width_um / core.source_fingers
    if finger < FINGER_MIN_UM or not _on_grid(finger):
        fail("source", "fingers", f"gives fingers of {finger:.6g} um, below {FINGER_MIN_UM} um or off the grid")
    if core.stages > 1 and (core.gate_coupling_pf <= 0 or core.drain_coupling_pf <= 0):
        fail("core", "gate_coupling_pf", "and drain_coupling_pf must be given for a stack")
    return core
