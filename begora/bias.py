import concurrent.futures
import math
from dataclasses import dataclass, replace
from pathlib import Path

from begora import gmid, spice
from begora.pierce import PUSHING_SUPPLIES
from begora.files import read_toml
from begora.sizes import (GRID_UM, MIM_AREA_F_PER_UM2, MIM_PERIMETER_F_PER_UM, SizerError, SizesError, _number,
                          _on_grid, mim_units)
from begora.source import source_gate
from begora.stack import _round_up

PORTS = ("VDD", "VSS", "EN", "FAST", "PBIAS")
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# rppd of the generator, by the kit's model: sheet, head and contact resistance
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_GROWTH_UM = 0.006
RPPD_CONTACT_OHM_UM = 35.0
RPPD_WIDTH_UM = 1.0
RPPD_SEGMENTS = 4
RPPD_LENGTH_MIN_UM = 0.5

# the generator's NMOS pair: the right device is K = 4 units wide, in four fingers
NMOS_UNIT_WIDTH_UM = 10.0
NMOS_UNIT_LENGTH_UM = 2.0
PAIR_RATIO = 4
CASCODE_LENGTH_UM = 1.0

# the triode resistor and its gate reference, whose ratio sets RON3 (paper, eq. 11)
TRIODE_WIDTH_UM = 0.5
TRIODE_LENGTH_UM = 100.0
REFERENCE_WIDTH_UM = 40.0
REFERENCE_LENGTH_UM = 2.0
REFERENCE_FINGERS = 2

# the Miller amplifier's diode load, long so that its gm is small against the amplifier's
LOAD_WIDTH_UM = 0.5
LOAD_LENGTH_UM = 40.0

SWITCH_WIDTH_UM = 1.0
SWITCH_LENGTH_UM = 0.45
INVERTER_NMOS_WIDTH_UM = 0.5

# the start-up pull-up, long so that it gives tens of nA against the loop's mirror
START_WIDTH_UM = 0.3
START_LENGTH_UM = 60.0
START_PULL_WIDTH_UM = 2.0
START_PULL_LENGTH_UM = 1.0


class BiasError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width_um: float
    length_um: float
    fingers: int = 1


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    side_um: float


@dataclass(frozen=True)
class BiasSizes:
    mirror_ratio: int
    unit_width_um: float
    unit_length_um: float
    resistor_width_um: float
    resistor_length_um: float
    resistor_segments: int
    filter_pf: float

    @property
    def resistor_ohm(self):
        return self.resistor_segments * rppd_ohm(self.resistor_width_um, self.resistor_length_um)


BIAS_KEYS = (("mirror_ratio", int), ("unit_width_um", float), ("unit_length_um", float),
             ("resistor_width_um", float), ("resistor_length_um", float), ("resistor_segments", int),
             ("filter_pf", float))


def rppd_ohm(width_um, length_um):
    # the kit's model for an unbent rppd at the typical sheet resistance
    return RPPD_SHEET_OHM * length_um / (width_um + RPPD_WIDTH_GROWTH_UM) + 2 * RPPD_CONTACT_OHM_UM / width_um


def rppd_length(resistance, width_um, segments, step_um):
    # the length of each segment that gives at least the resistance, on the step
    length = (resistance / segments - 2 * RPPD_CONTACT_OHM_UM / width_um) * (width_um + RPPD_WIDTH_GROWTH_UM) \
        / RPPD_SHEET_OHM
    return round(math.ceil(max(length, RPPD_LENGTH_MIN_UM) / step_um - 1e-9) * step_um, 6)


def load_bias(path):
    path = Path(path)
    data = read_toml(path, SizesError, "sizes file")
    table = data.get("bias")
    if not isinstance(table, dict):
        raise SizesError(f"{path}: [bias] is missing")
    known = dict(BIAS_KEYS)
    for key in table:
        if key not in known:
            raise SizesError(f"{path}: [bias] {key} is not a size of the bias")
    sizes = BiasSizes(**{key: _number(table, key, path, "bias", kind) for key, kind in BIAS_KEYS})
    for key in ("unit_width_um", "unit_length_um", "resistor_width_um", "resistor_length_um"):
        if not _on_grid(getattr(sizes, key)):
            raise SizesError(f"{path}: [bias] {key} is off the {GRID_UM} um grid")
    if sizes.resistor_length_um < RPPD_LENGTH_MIN_UM:
        raise SizesError(f"{path}: [bias] resistor_length_um is below the rppd minimum of {RPPD_LENGTH_MIN_UM} um")
    return sizes


def devices(sizes):
    unit_w, unit_l = sizes.unit_width_um, sizes.unit_length_um
    half = round(unit_w / 2, 6)
    nmos_w, nmos_l = NMOS_UNIT_WIDTH_UM, NMOS_UNIT_LENGTH_UM
    return [
        # EN and FAST inverted
        Device("MIE1", PMOS, "disable", "EN", "VDD", "VDD", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),
        Device("MIE2", NMOS, "disable", "EN", "VSS", "VSS", INVERTER_NMOS_WIDTH_UM, SWITCH_LENGTH_UM),
        Device("MIF1", PMOS, "bypass", "FAST", "VDD", "VDD", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),
        Device("MIF2", NMOS, "bypass", "FAST", "VSS", "VSS", INVERTER_NMOS_WIDTH_UM, SWITCH_LENGTH_UM),

        # constant-gm generator; the left NMOS and the right PMOS are the diodes
        Device("MN1", NMOS, "left_foot", "nmos_gate", "VSS", "VSS", nmos_w, nmos_l),
        Device("MN1C", NMOS, "nmos_gate", "nmos_cascode", "left_foot", "VSS", nmos_w, CASCODE_LENGTH_UM),
        Device("MP1C", PMOS, "nmos_gate", "pmos_cascode", "left_head", "VDD", unit_w, CASCODE_LENGTH_UM),
        Device("MP1", PMOS, "left_head", "pmos_gate", "VDD", "VDD", unit_w, unit_l),
        Device("MN2", NMOS, "right_foot", "nmos_gate", "resistor", "VSS", PAIR_RATIO * nmos_w, nmos_l, PAIR_RATIO),
        Device("MN2C", NMOS, "pmos_gate", "nmos_cascode", "right_foot", "VSS", nmos_w, CASCODE_LENGTH_UM),
        Device("MP2C", PMOS, "pmos_gate", "pmos_cascode", "right_head", "VDD", unit_w, CASCODE_LENGTH_UM),
        Device("MP2", PMOS, "right_head", "pmos_gate", "VDD", "VDD", unit_w, unit_l),

        # cascode gates from weak diodes
        Device("MP3", PMOS, "nmos_cascode", "pmos_gate", "VDD", "VDD", half, unit_l),
        Device("MN3", NMOS, "nmos_cascode", "nmos_cascode", "VSS", "VSS", 0.5, 4.0),
        Device("MN4", NMOS, "pmos_cascode", "nmos_gate", "VSS", "VSS", nmos_w / 2, nmos_l),
        Device("MP4", PMOS, "pmos_cascode", "pmos_cascode", "VDD", "VDD", 1.0, 3.0),

        # gate of the triode resistor, one VSG of the reference below a replica of the PMOS diode
        Device("MN5", NMOS, "triode_gate", "nmos_gate", "VSS", "VSS", nmos_w / 2, nmos_l),
        Device("MPA", PMOS, "replica", "replica", "VDD", "VDD", half, unit_l),
        Device("MPB", PMOS, "triode_gate", "triode_gate", "replica", "VDD", REFERENCE_WIDTH_UM, REFERENCE_LENGTH_UM,
               REFERENCE_FINGERS),

        # low-pass: triode resistor, its FAST bypass, and the Miller amplifier of CLPF
        Device("M3", PMOS, "PBIAS", "triode_gate", "pmos_gate", "VDD", TRIODE_WIDTH_UM, TRIODE_LENGTH_UM),
        Device("MF", PMOS, "PBIAS", "bypass", "pmos_gate", "VDD", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),
        Device("MA", PMOS, "miller", "PBIAS", "VDD", "VDD", half, unit_l),
        Device("ML", NMOS, "miller", "miller", "VSS", "VSS", LOAD_WIDTH_UM, LOAD_LENGTH_UM),

        # EN low: both mirrors off and PBIAS at VDD
        Device("ME1", PMOS, "pmos_gate", "EN", "VDD", "VDD", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),
        Device("ME2", PMOS, "PBIAS", "EN", "VDD", "VDD", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),
        Device("ME3", NMOS, "nmos_gate", "disable", "VSS", "VSS", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),

        # Start-up: a weak pull-up holds START high until the loop's mirror pulls it down. START pulls the
        # PMOS cascodes' gate down too, since with only the mirror's gate pulled the cascode bias can rest high
        # and starve both branches (a held state found at ss_cold).
        Device("MS1", PMOS, "start", "disable", "VDD", "VDD", START_WIDTH_UM, START_LENGTH_UM),
        Device("MS2", NMOS, "start", "nmos_gate", "VSS", "VSS", nmos_w, nmos_l),
        Device("MS3", NMOS, "pmos_gate", "start", "VSS", "VSS", START_PULL_WIDTH_UM, START_PULL_LENGTH_UM),
        Device("MS5", NMOS, "pmos_cascode", "start", "VSS", "VSS", START_PULL_WIDTH_UM, START_PULL_LENGTH_UM),
        Device("MS4", NMOS, "start", "disable", "VSS", "VSS", SWITCH_WIDTH_UM, SWITCH_LENGTH_UM),
    ]


def resistors(sizes):
    nets = ["resistor"] + [f"resistor{index}" for index in range(1, sizes.resistor_segments)] + ["VSS"]
    return [Resistor(f"RB{index + 1}", nets[index], nets[index + 1], sizes.resistor_width_um,
                     sizes.resistor_length_um) for index in range(sizes.resistor_segments)]


def capacitors(sizes):
    count, side = mim_units(sizes.filter_pf * 1e-12)
    if count != 1:
        raise BiasError(f"CLPF of {sizes.filter_pf} pF is larger than one MIM unit")
    return [Capacitor("CLPF", "PBIAS", "miller", side)]


def _number_text(value):
    return f"{value:.6g}"


def subcircuit(sizes):
    # the cell as SPICE, for the sizer's own runs; the schematic is drawn from the same lists
    lines = [f".subckt xo_bias {' '.join(PORTS)}"]
    for device in devices(sizes):
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={_number_text(device.width_um)}u l={_number_text(device.length_um)}u "
                     f"ng={device.fingers} m=1")
    for resistor in resistors(sizes):
        lines.append(f"X{resistor.name} {resistor.plus} {resistor.minus} VSS rppd "
                     f"w={_number_text(resistor.width_um)}e-6 l={_number_text(resistor.length_um)}e-6 m=1 b=0")
    for capacitor in capacitors(sizes):
        side = _number_text(capacitor.side_um)
        lines.append(f"X{capacitor.name} {capacitor.plus} {capacitor.minus} cap_cmim w={side}e-6 l={side}e-6 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# the kit's cap_cmim area capacitance at each capacitor corner; its perimeter term does not move
MIM_AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

POINT_FIGURES = ("supply", "bias_ua", "gate_v", "reference_gm", "reference_gmb", "amplifier_gm", "amplifier_gds",
                 "load_gm", "load_gds", "triode_gds")


@dataclass(frozen=True)
class Point:
    corner: str
    supply: float
    bias_ua: float
    gate_v: float
    ron_ohm: float
    gain: float
    capacitance_f: float

    @property
    def lowpass_hz(self):
        return 1.0 / (2 * math.pi * (1 + self.gain) * self.ron_ohm * self.capacitance_f)


def header(corner):
    return [f"* xo_bias at {corner.name}", *spice.mos_header(corner.process, corner.temp),
            f".lib cornerRES.lib res_{corner.res}", f".lib cornerCAP.lib cap_{corner.cap}"]


def operating_deck(sizes, corner, supplies):
    # EN high and FAST low at each supply, PBIAS unloaded, so that the VDD current is the bias's own
    probes = {
        "bias_ua": "-1e6 * i(vdd)",
        "gate_v": "v(vdd) - v(pbias)",
        "reference_gm": "@n.xbias.xmpb.nsg13_hv_pmos[gm]",
        "reference_gmb": "@n.xbias.xmpb.nsg13_hv_pmos[gmb]",
        "amplifier_gm": "@n.xbias.xma.nsg13_hv_pmos[gm]",
        "amplifier_gds": "@n.xbias.xma.nsg13_hv_pmos[gds]",
        "load_gm": "@n.xbias.xml.nsg13_hv_nmos[gm]",
        "load_gds": "@n.xbias.xml.nsg13_hv_nmos[gds]",
        "triode_gds": "@n.xbias.xm3.nsg13_hv_pmos[gds]",
    }
    lines = [*header(corner), subcircuit(sizes).rstrip(), "vdd vdd 0 3.3", "ven en 0 3.3", "vfast fast 0 0",
             "xbias vdd 0 en fast pbias xo_bias", ".control", "set noaskquit"]
    for supply in supplies:
        lines += [f"alter vdd dc = {supply:.6g}", f"alter ven dc = {supply:.6g}", "op"]
        for name, expression in probes.items():
            lines.append(f"let {name} = {expression}")
        lines.append('echo "point ' + f"{supply:.6g} " + " ".join(f"$&{name}" for name in probes) + '"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_key(supply):
    # a supply as the runs print it, which keys their operating points
    return float(f"{supply:.6g}")


def mim_capacitance(side_um, cap_corner):
    return MIM_AREA_SCALE[cap_corner] * MIM_AREA_F_PER_UM2 * side_um ** 2 + MIM_PERIMETER_F_PER_UM * 4 * side_um


def triode_ohm(reference_gm, reference_gmb):
    # RON3 of the paper's eq. 11: the triode device at VDS = 0 conducts as the reference's source
    # transconductance n * gm, scaled by the two devices' W/L
    ratio = (REFERENCE_WIDTH_UM / REFERENCE_LENGTH_UM) / (TRIODE_WIDTH_UM / TRIODE_LENGTH_UM)
    slope = 1 + reference_gmb / reference_gm
    return ratio / (slope * reference_gm)


def parse_points(log, corner, sizes, where):
    points = []
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()[1:]
        if len(fields) != len(POINT_FIGURES):
            raise BiasError(f"{where}: a point line has {len(fields)} values, not {len(POINT_FIGURES)}: {line!r}")
        try:
            values = dict(zip(POINT_FIGURES, (float(field) for field in fields)))
        except ValueError:
            raise BiasError(f"{where}: a point line holds a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise BiasError(f"{where}: a point line holds a value that is not finite: {line!r}")
        if min(values["reference_gm"], values["amplifier_gm"], values["load_gm"], values["triode_gds"]) <= 0:
            raise BiasError(f"{where}: the bias does not conduct at {values['supply']:g} V: {line!r}")
        gain = values["amplifier_gm"] / (values["load_gm"] + values["load_gds"] + values["amplifier_gds"])
        side = capacitors(sizes)[0].side_um
        points.append(Point(corner.name, values["supply"], values["bias_ua"], values["gate_v"],
                            triode_ohm(values["reference_gm"], values["reference_gmb"]), gain,
                            mim_capacitance(side, corner.cap)))
    return points


def simulate(sizes, corners, supplies, folder):
    # one ngspice run per corner, each with one .op per supply; supplies maps a corner's name to its list
    def run(corner):
        where = Path(folder) / corner.name
        log = spice.run(operating_deck(sizes, corner, supplies[corner.name]), where, "bias")
        points = parse_points(log, corner, sizes, where / "bias.log")
        if [point.supply for point in points] != [supply_key(supply) for supply in supplies[corner.name]]:
            raise BiasError(f"{where / 'bias.log'}: the run printed {len(points)} of "
                            f"{len(supplies[corner.name])} operating points")
        return {point.supply: point for point in points}

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return dict(zip((corner.name for corner in corners), pool.map(run, corners)))


# the bias generator: its current is set at the nominal corner, and the low-pass is sized with room below
# the plan's 100 Hz for the hand estimate of eq. 11, which read 18 % high against the device's own gds
NOMINAL_CORNER = "tt"
LOWPASS_MAX_HZ = 100.0
LOWPASS_TARGET_HZ = 60.0
BIAS_RESISTOR_STEP_UM = 0.05
BIAS_FILTER_STEP_F = 0.1e-12
BIAS_FILTER_TRIAL_F = 4.0e-12
BIAS_GATE_TOLERANCE_V = 0.2e-3
BIAS_SOLVE_STEPS = 12

def pushing_supplies(sizer):
    return [sizer.pushing_vdd * factor for factor in PUSHING_SUPPLIES]


def bias_supplies(sizer, name):
    supplies = {supply_key(supply) for supply in pushing_supplies(sizer) + [sizer.by_name[name].vdd]}
    if name in sizer.low_corners:
        supplies.add(supply_key(sizer.low_vdd))
    return sorted(supplies)


def bias_point(sizer, design, name, supply):
    # the bias's operating point, simulated once for every corner and supply that the predictions read
    points = sizer.bias_points.get(design.bias)
    if points is None:
        supplies = {corner.name: bias_supplies(sizer, corner.name) for corner in sizer.corners}
        points = simulate(design.bias, sizer.corners, supplies, sizer.runs_folder / "bias")
        sizer.bias_points[design.bias] = points
    found = points.get(name, {}).get(supply_key(supply))
    if found is None:
        raise SizerError(f"the bias was not simulated at {name} and {supply:g} V")
    return found


def size_bias(sizer, current, source):
    # the generator's resistor so that PBIAS at the nominal corner is the gate at which the source carries
    # the design current, then the smallest CLPF that keeps the low-pass at its target at every corner
    nominal = sizer.by_name[NOMINAL_CORNER]
    target = float(source_gate(sizer.tables, NOMINAL_CORNER, source, current))
    unit = current / source.fingers
    sizes = BiasSizes(source.fingers, round(source.width_um / source.fingers, 6), source.length_um,
                      RPPD_WIDTH_UM, 1.0, RPPD_SEGMENTS, BIAS_FILTER_TRIAL_F * 1e12)
    folder = sizer.runs_folder / "bias_resistor"

    def gate(length):
        trial = replace(sizes, resistor_length_um=length)
        points = simulate(trial, [nominal], {nominal.name: [nominal.vdd]}, folder)
        return points[nominal.name][supply_key(nominal.vdd)].gate_v

    # weak inversion gives I = n UT ln K / R for the first guess
    thermal = gmid.BOLTZMANN_OVER_Q * (nominal.temp + 273.15)
    resistance = 1.4 * thermal * math.log(PAIR_RATIO) / unit
    lengths = [rppd_length(resistance, RPPD_WIDTH_UM, RPPD_SEGMENTS, 1e-3)]
    lengths.append(lengths[0] * 1.2)
    gates = [gate(length) for length in lengths]
    for _ in range(BIAS_SOLVE_STEPS):
        if abs(gates[-1] - target) < BIAS_GATE_TOLERANCE_V:
            break
        slope = (gates[-1] - gates[-2]) / (math.log(lengths[-1]) - math.log(lengths[-2]))
        if slope >= 0:
            raise SizerError(f"PBIAS of the bias does not fall as its resistor grows near {lengths[-1]:.3g} um")
        step = max(min((target - gates[-1]) / slope, 0.7), -0.7)
        lengths.append(max(lengths[-1] * math.exp(step), RPPD_LENGTH_MIN_UM))
        gates.append(gate(lengths[-1]))
    else:
        raise SizerError(f"the bias's resistor did not bring PBIAS within {BIAS_GATE_TOLERANCE_V * 1e3:g} mV of "
                         f"{target:.4f} V in {BIAS_SOLVE_STEPS} steps")

    # rounded down, so that the current is not less than the design current
    length = max(math.floor(lengths[-1] / BIAS_RESISTOR_STEP_UM + 1e-9) * BIAS_RESISTOR_STEP_UM,
                 RPPD_LENGTH_MIN_UM)
    sizes = replace(sizes, resistor_length_um=round(length, 6))

    supplies = {corner.name: [corner.vdd] for corner in sizer.corners}
    points = simulate(sizes, sizer.corners, supplies, sizer.runs_folder / "bias_filter")
    found = [(points[corner.name][supply_key(corner.vdd)], corner.cap) for corner in sizer.corners]
    return replace(sizes, filter_pf=round(filter_capacitance(found) * 1e12, 6))


def filter_capacitance(points):
    # the typical CLPF that brings the low-pass to its target at the corner that needs most, from
    # (point, capacitor corner) pairs; the corner divides by the kit's area factor
    if not points:
        raise SizerError("no operating point of the bias to size CLPF from")
    needed = max(point.capacitance_f * point.lowpass_hz / LOWPASS_TARGET_HZ / MIM_AREA_SCALE[cap]
                 for point, cap in points)
    return _round_up(needed, BIAS_FILTER_STEP_F)
