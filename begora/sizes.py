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


class SizerError(RuntimeError):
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


# the kit's cap_cmim: area and perimeter capacitance, the largest device (MIM.g) and the most MIM on a chip
# (MIM.gR)
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
MIM_AREA_MAX_UM2 = 5625.0
MIM_AREA_CHIP_MAX_UM2 = 174800.0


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


# The writer of the sizes file, which begora size runs.
GENERATOR = "begora size"

# The step to which each kind of figure is written: four significant digits of its usual value, or three
# where the sizes file has always given three, and at least ten times the most that the figure moved when
# every table value moved by one unit in its last place (reference manual, Reruns and resolution). The
# power rows' currents end a bisection of 13 steps, whose bracket is 0.06 % wide, and are written to 0.1 uA.
STEPS = {
    "current_ua": 0.01,
    "power_ua": 0.1,
    "margin": 0.001,
    "gm_ms": 0.001,
    "c1_pf": 0.01,
    "c2_pf": 0.01,
    "stack_v": 0.001,
    "stage_v": 0.001,
    "stage_gm_ms": 0.001,
    "stage_gate_pf": 0.0001,
    "source_vds_v": 0.0001,
    "source_knee_v": 0.0001,
    "well_bias_v": 0.0001,
    "well_swing": 0.001,
    "divider_share": 0.00001,
    "slow_loop_cycles": 0.1,
    "well_filter_cycles": 0.1,
    "pushing_ppm": 0.0001,
    "gm_change_percent": 0.001,
    "margin_squared_times_change": 0.01,
    "bias_ua": 0.01,
    "core_ua": 0.01,
    "source_gate_v": 0.0001,
    "lowpass_hz": 0.1,
}

# the figures of each corner that the sizes file holds
CORNER_FIGURES = ("current_ua", "margin", "gm_ms", "c1_pf", "c2_pf", "stack_v", "stage_v", "stage_gm_ms",
                  "stage_gate_pf", "source_vds_v", "source_knee_v", "well_bias_v", "well_swing", "divider_share",
                  "slow_loop_cycles", "well_filter_cycles", "pushing_ppm", "gm_change_percent", "bias_ua", "core_ua",
                  "source_gate_v", "lowpass_hz")
LOW_FIGURES = ("current_ua", "margin", "source_vds_v", "source_gate_v")


def _toml_value(value, digits=4):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item, digits) for item in value) + "]"
    if not math.isfinite(value):
        return "nan"
    if value == 0:
        return "0.0"
    shown = float(f"{value:.{digits}g}")
    text = repr(shown)
    return text if ("." in text or "e" in text or "n" in text) else text + ".0"


def fixed_text(value, step):
    # a figure on its step, in fixed decimals
    if not math.isfinite(value):
        return "nan"
    decimals = max(1, round(-math.log10(step)))
    text = f"{value:.{decimals}f}"
    return "0.0" if float(text) == 0 else text


def _figure(value, kind):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_figure(item, kind) for item in value) + "]"
    if kind not in STEPS:
        raise SizerError(f"no step is set for figures of kind {kind}")
    return fixed_text(value, STEPS[kind])


def _section(lines, title, rows):
    lines.append("")
    lines.append(f"[{title}]")
    for key, value, *rest in rows:
        lines.append(f"{key} = {_toml_value(value, *rest)}")


def _figures(lines, title, rows):
    lines.append("")
    lines.append(f"[{title}]")
    for key, value, *kind in rows:
        lines.append(f"{key} = {_figure(value, kind[0] if kind else key)}")


def pushing_summary(figures):
    highest = max(corner["margin"] for corner in figures.values())
    change = max(corner["gm_change_percent"] for corner in figures.values())
    return {"largest_ppm": max(corner["pushing_ppm"] for corner in figures.values()), "largest_margin": highest,
            "largest_gm_change_percent": change, "margin_squared_times_change": highest ** 2 * change}


def sizes_text(sizer, design, derived, divider_segments, figures, outcomes, power, halved, costliest):
    stage = design.stage
    couplings = design.couplings
    case = sizer.case_path.as_posix()
    limits = sizer.limits_path.as_posix()
    lines = [
        f"# Generated by {GENERATOR} from {case} and {limits}; edit the sizer, not this file.",
        "# The stack current at each corner is the current source's at the bias generator's PBIAS, from an",
        "# operating point of xo_bias at that corner and supply, and the stack at its own voltage.",
    ]
    _section(lines, "xo_amp", [
        ("length_um", stage.length_um, 6),
        ("nmos_width_um", stage.nmos_width_um, 9),
        ("nmos_fingers", design.nmos_fingers),
        ("pmos_width_um", stage.pmos_width_um, 9),
        ("pmos_fingers", design.pmos_fingers),
        ("feedback_width_um", RHIGH_WIDTH_MIN_UM, 6),
        ("feedback_length_um", design.feedback_length_um, 9),
        ("feedback_segments", design.feedback_segments),
    ])
    core = [
        ("stages", design.count),
        ("stack_current_ua", design.current * 1e6, 6),
        ("gate_coupling_pf", couplings.gate_f * 1e12),
        ("drain_coupling_pf", couplings.drain_f * 1e12),
        ("decoupling_pf", couplings.decoupling_f * 1e12),
        ("feedback_kohm", couplings.feedback_ohm / 1e3),
    ]
    _section(lines, "core", core + derived)
    _section(lines, "well", [
        ("divider_segments", divider_segments),
        ("divider_tap", design.divider_tap),
        ("divider_fraction", design.well.fraction),
        ("segment_width_um", RHIGH_WIDTH_MIN_UM, 6),
        ("segment_length_um", design.divider_length_um, 9),
        ("divider_mohm", couplings.divider_ohm / 1e6),
        ("filter_pf", design.filter_f * 1e12),
    ])
    _section(lines, "source", [
        ("length_um", design.source.length_um, 6),
        ("width_um", design.source.width_um, 9),
        ("fingers", design.source.fingers),
    ])
    generator = design.bias
    _section(lines, "bias", [
        ("mirror_ratio", generator.mirror_ratio),
        ("unit_width_um", generator.unit_width_um, 9),
        ("unit_length_um", generator.unit_length_um, 6),
        ("resistor_width_um", generator.resistor_width_um, 6),
        ("resistor_length_um", generator.resistor_length_um, 9),
        ("resistor_segments", generator.resistor_segments),
        ("filter_pf", generator.filter_pf, 6),
    ])
    for name, corner in figures.items():
        _figures(lines, f"corner.{name}", [(key, corner[key]) for key in CORNER_FIGURES])
        if "low" in corner:
            lines += ["", f"[corner.{name}.low]", f"vdd = {_toml_value(sizer.low_vdd)}"]
            lines += [f"{key} = {_figure(corner['low'][key], key)}" for key in LOW_FIGURES]
    summary = pushing_summary(figures)
    _figures(lines, "pushing", [
        ("largest_ppm", summary["largest_ppm"], "pushing_ppm"),
        ("largest_margin", summary["largest_margin"], "margin"),
        ("largest_gm_change_percent", summary["largest_gm_change_percent"], "gm_change_percent"),
        ("margin_squared_times_change", summary["margin_squared_times_change"]),
    ])
    device, corner, margin = costliest
    lines += ["", "[halved]", f"costliest = {_toml_value(device)}", f"least_margin = {_figure(margin, 'margin')}",
              f"least_corner = {_toml_value(corner)}"]
    for device, margins in halved.items():
        _figures(lines, f"halved.{device}", [(name, value, "margin") for name, value in margins.items()])
    for count, text in outcomes.items():
        _section(lines, f"choice.n{count}", [("stages", count), ("outcome", text)])
    for row in power:
        lines.append("")
        lines.append("[[power]]")
        for key, value in row.items():
            if isinstance(value, (bool, int)):
                lines.append(f"{key} = {_toml_value(value)}")
            else:
                lines.append(f"{key} = {_figure(value, 'power_ua' if key.endswith('_ua') else key)}")
    return "\n".join(lines) + "\n"
