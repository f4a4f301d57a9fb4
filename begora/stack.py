import math
from dataclasses import dataclass, replace

import numpy as np

from begora import pierce
from begora.gmid import VSB_V, WIDTH_UM, RangeError
from begora.sizes import GRID_UM, RHIGH_WIDTH_MIN_UM, SizerError

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# silicided gate poly of the kit
GATE_SHEET_OHM = 7.0

# the gate is contacted at one end, so the distributed resistance is a third of the finger's
GATE_SHARE_ONE_END = 1.0 / 3.0

VDS_MIN_V = 0.05
VGS_MAX_V = 3.3
FORWARD_MAX_V = -VSB_V[0]
SOLVE_STEPS = 100

# The diode solve runs until its step is below a picovolt, so that the path it took, which a last-place
# change in exp or log can switch, moves no written figure.
VOLTAGE_TOLERANCE_V = 1e-12


@dataclass(frozen=True)
class Stage:
    length_um: float
    nmos_width_um: float
    pmos_width_um: float
    # the tables' own finger width gives no shift
    nmos_finger_um: float = WIDTH_UM
    pmos_finger_um: float = WIDTH_UM


@dataclass(frozen=True)
class WellBias:
    # either a fixed forward bias, as the stack bench applies, or the divider's fraction of VSG,p
    below_top_v: float = 0.0
    fraction: float = 0.0

    def vsb(self, vsg):
        return -(self.below_top_v + self.fraction * vsg)

    def highest_vsg(self):
        # the tables hold FORWARD_MAX_V of forward bias at most
        if self.fraction > 0:
            return min(VGS_MAX_V, (FORWARD_MAX_V - self.below_top_v) / self.fraction)
        return VGS_MAX_V


@dataclass(frozen=True)
class Couplings:
    gate_f: float
    drain_f: float
    decoupling_f: float
    feedback_ohm: float
    divider_ohm: float = math.inf


@dataclass
class Device:
    vgs: np.ndarray
    vsb: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    cgg: np.ndarray
    cgd: np.ndarray
    cdd: np.ndarray


@dataclass
class StagePoint:
    bottom_v: np.ndarray
    nmos: Device
    pmos: Device

    @property
    def voltage(self):
        return self.nmos.vgs + self.pmos.vgs

    @property
    def gm(self):
        return self.nmos.gm + self.pmos.gm

    @property
    def gate_f(self):
        return self.nmos.cgg + self.pmos.cgg

    @property
    def drain_f(self):
        return self.nmos.cdd + self.pmos.cdd

    @property
    def well_bias_v(self):
        return -self.pmos.vsb


@dataclass
class StackPoint:
    current: np.ndarray
    stages: list

    @property
    def voltage(self):
        return sum(stage.voltage for stage in self.stages)

    @property
    def gm(self):
        return sum(stage.gm for stage in self.stages)


def diode(tables, device, corner, length_um, current_per_um, body, strict=True):
    # VGS = VDS of a diode-connected device, where body(v) gives its VSB at that voltage. Secant steps in
    # the logarithm of the current, the first from the tables' gm/ID, with a bisection wherever a step leaves
    # the bracket or shrinks too slowly. A point that the tables cannot hold is NaN, or fails when strict.
    target = np.log(np.asarray(current_per_um, dtype=float))
    low = np.full(target.shape, VDS_MIN_V)
    high = np.minimum(np.broadcast_to(body.highest, target.shape), VGS_MAX_V)
    table = tables.table(device, corner)
    usable = np.broadcast_to(body.usable, target.shape) & np.isfinite(target)
    if strict and not np.all(usable):
        raise RangeError(f"{device} at {corner}: {body.problem}")
    target = np.where(usable, target, np.log(1e-9))

    def read(v):
        found = table.sample(("id_per_w", "gm_id", "gds_id"), length_um, body(v), v, v)
        return np.log(found["id_per_w"]) - target, found["gm_id"] + found["gds_id"]

    error, _ = read(high)
    short = error < 0
    if strict and np.any(short):
        worst = float(np.exp(np.max(-error)))
        raise RangeError(f"{device} at {corner}: a diode-connected device of L = {length_um:g} um cannot carry "
                         f"{worst:.3g} times what the tables give at {float(np.min(high)):.3g} V")
    usable = usable & ~short
    target = np.where(usable, target, error + target - 1.0)
    v = 0.5 * (low + high)
    step = older = high - low
    before = None
    for _ in range(SOLVE_STEPS):
        error, slope = read(v)
        if before is not None:
            # the secant through the last two points also holds the slope of a body that follows VGS, which
            # the tables' gm/ID leaves out
            with np.errstate(divide="ignore", invalid="ignore"):
                secant = (error - before[1]) / (v - before[0])
            slope = np.where(np.isfinite(secant) & (secant > 0), secant, slope)
        before = v, error
        low = np.where(error < 0, v, low)
        high = np.where(error < 0, high, v)
        proposed = error / slope
        # a step that leaves the bracket, or that is not half the one before last, bisects instead
        taken = (v - proposed > low) & (v - proposed < high) & (np.abs(proposed) < 0.5 * np.abs(older))
        older = step
        step = np.where(taken, proposed, v - 0.5 * (low + high))
        v = v - step
        if np.all(np.abs(step) < VOLTAGE_TOLERANCE_V):
            return v, usable
    raise RangeError(f"{device} at {corner}: the diode voltage did not settle in {SOLVE_STEPS} steps")


class Body:
    def __init__(self, function, highest=VGS_MAX_V, usable=True, problem="", fixed=False):
        self.function = function
        self.highest = highest
        self.usable = usable
        self.problem = problem
        self.fixed = fixed

    def __call__(self, v):
        return self.function(v)


def device_point(tables, device, corner, length_um, width_um, finger_um, current, body, strict=True):
    # A finger wider or narrower than the tables' moves VGS at a given current density and changes gm/ID. The
    # device is read from the tables at the VGS that carries its current there, its terminals sit the shift
    # higher, and its gm takes the ratio. A body that follows VGS is first found without the shift.
    density = current / width_um
    density = np.where(np.isfinite(density), density, 1e-7)
    guess = 0.0 if body.fixed else diode(tables, device, corner, length_um, density, body, False)[0]
    shift, ratio = tables.width_effect(device, corner, length_um, finger_um, density, body(guess + 0 * density))
    table_body = Body(lambda v: body(v + shift), body.highest - shift, body.usable, body.problem)
    vgs, usable = diode(tables, device, corner, length_um, density, table_body, strict)
    vsb = np.broadcast_to(table_body(vgs), vgs.shape)
    table = tables.table(device, corner)
    found = table.sample(("gm_id", "gds_id", "cgg_per_w", "cgd_per_w", "cdd_per_w"), length_um, vsb, vgs, vgs)
    missing = np.where(usable, 1.0, np.nan)
    return Device(vgs=(vgs + shift) * missing, vsb=vsb * missing, gm=found["gm_id"] * ratio * current * missing,
                  gds=found["gds_id"] * current * missing, cgg=found["cgg_per_w"] * width_um * missing,
                  cgd=found["cgd_per_w"] * width_um * missing, cdd=found["cdd_per_w"] * width_um * missing)


def solve(tables, corner, stage, count, current, well, strict=True):
    # stage 1 has its NMOS body on its source; each upper NMOS body is the substrate. A tuple of stages
    # sizes each position of the stack on its own, from the bottom.
    current = np.asarray(current, dtype=float)
    below = np.zeros(current.shape)
    edge = tables.table(NMOS, corner).axes["vsb_v"][-1]
    sized = stage if isinstance(stage, tuple) else (stage,) * count
    if len(sized) != count:
        raise ValueError(f"{len(sized)} stage sizes for a stack of {count}")
    stages = []
    for stage in sized:
        lower = below
        usable = np.isfinite(lower) & (lower <= edge)
        held = np.where(usable, lower, 0.0)
        body = Body(lambda v, held=held: held + 0 * v, usable=usable,
                    problem=f"an upper NMOS body lies {np.nanmax(lower):.3g} V below its source, beyond the "
                            f"tables' {edge:g} V", fixed=True)
        nmos = device_point(tables, NMOS, corner, stage.length_um, stage.nmos_width_um, stage.nmos_finger_um,
                            current, body, strict)
        pmos = device_point(tables, PMOS, corner, stage.length_um, stage.pmos_width_um, stage.pmos_finger_um,
                            current, Body(well.vsb, well.highest_vsg(), fixed=well.fraction == 0), strict)
        stages.append(StagePoint(bottom_v=lower, nmos=nmos, pmos=pmos))
        below = lower + nmos.vgs + pmos.vgs
    return StackPoint(current=current, stages=stages)


class Network:
    def __init__(self, shape, nodes):
        self.matrix = np.zeros(tuple(shape) + (nodes, nodes), dtype=complex)

    def admittance(self, a, b, value):
        # node None is AC ground
        value = np.asarray(value)
        for node in (a, b):
            if node is not None:
                self.matrix[..., node, node] += value
        if a is not None and b is not None:
            self.matrix[..., a, b] -= value
            self.matrix[..., b, a] -= value

    def transconductance(self, into, out_of, plus, minus, value):
        # value * (v(plus) - v(minus)) flows from node into to node out_of through the device
        for row, sign in ((into, 1), (out_of, -1)):
            if row is None:
                continue
            for column, factor in ((plus, 1), (minus, -1)):
                if column is not None:
                    self.matrix[..., row, column] += sign * factor * value

    def ports(self, count=2):
        # admittance seen at the first count nodes with every other node left free
        y = self.matrix
        outer, inner = slice(0, count), slice(count, None)
        if y.shape[-1] == count:
            return y
        # points that the tables could not hold are solved on a stand-in and come out as NaN
        broken = ~np.all(np.isfinite(y), axis=(-2, -1))
        y = np.where(broken[..., None, None], np.eye(y.shape[-1]), y)
        ports = y[..., outer, outer] - y[..., outer, inner] @ np.linalg.solve(y[..., inner, inner], y[..., inner, outer])
        return np.where(broken[..., None, None], np.nan, ports)


def core_network(point, couplings, omega, source_gds=0.0):
    # nodes: OUT, DRIVE, then the gate and drain of every upper stage, then each stage's TOP
    count = len(point.stages)
    shape = np.shape(point.current)
    gates = [0] + [2 + 2 * index for index in range(count - 1)]
    drains = [1] + [3 + 2 * index for index in range(count - 1)]
    tops = [2 * count + index for index in range(count)]
    bottoms = [None] + tops[:-1]
    network = Network(shape, 3 * count)
    jw = 1j * omega

    for index, stage in enumerate(point.stages):
        gate, drain, top, bottom = gates[index], drains[index], tops[index], bottoms[index]
        for device, source in ((stage.nmos, bottom), (stage.pmos, top)):
            network.transconductance(drain, source, gate, source, device.gm)
            network.admittance(drain, source, device.gds)
            network.admittance(gate, drain, jw * device.cgd)
            network.admittance(gate, source, jw * (device.cgg - device.cgd))
            network.admittance(drain, source, jw * (device.cdd - device.cgd))
        network.admittance(gate, drain, 1.0 / couplings.feedback_ohm)
        network.admittance(top, drain, 1.0 / couplings.divider_ohm)
        network.admittance(top, None, jw * couplings.decoupling_f)
        if index > 0:
            network.admittance(0, gate, jw * couplings.gate_f)
            network.admittance(drain, 1, jw * couplings.drain_f)
    network.admittance(tops[-1], None, source_gds)
    return network


def core_admittance(point, couplings, omega, source_gds=0.0):
    return core_network(point, couplings, omega, source_gds).ports()


@dataclass
class Pins:
    gm: np.ndarray
    c1_f: np.ndarray
    c2_f: np.ndarray
    c3_f: np.ndarray


def pins(y, omega):
    # the core as a pi network: OUT to ground, DRIVE to ground, OUT to DRIVE, and its transconductance
    return Pins(gm=y[..., 1, 0].real, c1_f=(y[..., 0, 0] + y[..., 0, 1]).imag / omega,
                c2_f=(y[..., 1, 1] + y[..., 0, 1]).imag / omega, c3_f=-y[..., 0, 1].imag / omega)


def margin(case, y, omega):
    pin = pins(y, omega)
    crystal = case.crystal
    critical = pierce.critical_gm(omega, crystal.rm_ohm, case.c1_f + pin.c1_f,
                                  case.c2_f + pin.c2_f, crystal.c0_f + pin.c3_f)
    return pin.gm / critical


def board_admittance(case, omega, y):
    total = np.array(y, dtype=complex, copy=True)
    c0 = case.crystal.c0_f
    total[..., 0, 0] += 1j * omega * (case.c1_f + c0)
    total[..., 1, 1] += 1j * omega * (case.c2_f + c0)
    total[..., 0, 1] -= 1j * omega * c0
    total[..., 1, 0] -= 1j * omega * c0
    return total


def frequency_hz(case, y, omega):
    # Ceff that the motional arm sees across the pins with C0, the board and the core
    z = pierce.impedance(board_admittance(case, omega, y))
    ceff = -1.0 / (omega * z.imag)
    return pierce.oscillation_frequency(case.crystal.series_frequency_hz, case.crystal.cm_f, ceff)


def negative_resistance(case, y, omega):
    return pierce.impedance(board_admittance(case, omega, y)).real


def feedback_loss_ohm(case, omega, conductance):
    # the resistors alone across the pins, with no transconductance
    y = np.zeros((2, 2), dtype=complex)
    y[0, 0] = y[1, 1] = conductance
    y[0, 1] = y[1, 0] = -conductance
    return float(negative_resistance(case, y, omega))


def slowest_time_constant(network, case, omega):
    # natural modes of the core with the board and C0 at DC bias: G + sC with C read at omega
    matrix = network.matrix.copy()
    c0 = case.crystal.c0_f
    matrix[..., 0, 0] += 1j * omega * (case.c1_f + c0)
    matrix[..., 1, 1] += 1j * omega * (case.c2_f + c0)
    matrix[..., 0, 1] -= 1j * omega * c0
    matrix[..., 1, 0] -= 1j * omega * c0
    conductance = matrix.real
    capacitance = matrix.imag / omega
    rates = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    return 1.0 / np.min(-rates.real, axis=-1)


def gate_resistance_ohm(finger_um, fingers, length_um):
    return GATE_SHEET_OHM * GATE_SHARE_ONE_END * finger_um / length_um / fingers


def stage_from_sizes(sizes):
    return Stage(sizes.length_um, sizes.nmos_width_um, sizes.pmos_width_um, sizes.nmos_finger_um, sizes.pmos_finger_um)


def stack_bench(tables, corner, stage, currents=(30e-6, 40e-6), below_top_v=0.4):
    # the stack bench of the stage: two stages on an ideal source, each well a fixed voltage below its TOP
    point = solve(tables, corner, stage, 2, np.array(currents), WellBias(below_top_v=below_top_v))
    return {"stack_v": [float(value) for value in point.voltage],
            "gm_bottom_ms": float(point.stages[0].gm[-1]) * 1e3,
            "gm_upper_ms": float(point.stages[1].gm[-1]) * 1e3}


# The choice of N and the stage sizes. The rules of the plan (architecture, Headroom sets N, Sizing method and
# Benches) come first, then the choices of the sizer within them.
STAGE_COUNTS = (1, 2, 3, 4)
CURRENT_FLOOR_A = 1e-6
TYPICAL_GM_ID = 25.0
SEARCH_STEPS = 13
SOURCE_FLOOR_V = 0.25
HIGH_PASS_RATIO = 50.0
GATE_RESISTANCE_GM = 0.1
WELL_BIAS_COLD_V = 0.4
WELL_BIAS_CORNER = "ss_cold"
FEEDBACK_LOSS_TARGET = 0.018
COUPLING_RATIO = 19.0
DECOUPLING_RATIO = 5.0
DIVIDER_SEGMENTS = 10
RESISTOR_STEP_UM = 0.1
POWER_CORNERS = ("tt", "ss_hot")


def _round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def _on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def corner_points(sizer, stage, count, current, well, strict=True, names=None):
    return [solve(sizer.tables, name, stage, count, current, well, strict) for name in names or sizer.names]


def rule_couplings(sizer, points, feedback_ohm, divider_ohm=math.inf):
    # each capacitor passes the signal with an impedance a fixed ratio below what it feeds
    upper = [point.stages[1:] for point in points]
    if upper[0]:
        gate = np.fmax.reduce([np.maximum.reduce([s.gate_f for s in stages]) for stages in upper], axis=0)
        drain = np.fmax.reduce([np.maximum.reduce([s.drain_f for s in stages]) for stages in upper], axis=0)
    else:
        gate = drain = np.zeros(np.shape(points[0].current))
    rails = []
    for point in points:
        rail = [stage.pmos.gm + stage.pmos.gds + (above.nmos.gm + above.nmos.gds)
                for stage, above in zip(point.stages, point.stages[1:])] + [point.stages[-1].pmos.gm]
        rails.append(np.maximum.reduce(rail))
    rail = np.fmax.reduce(rails, axis=0)
    gate = np.maximum(COUPLING_RATIO * gate, high_pass_capacitance(sizer, points, feedback_ohm))
    return Couplings(gate_f=gate, drain_f=COUPLING_RATIO * drain,
                     decoupling_f=DECOUPLING_RATIO * rail / sizer.omega, feedback_ohm=feedback_ohm,
                     divider_ohm=divider_ohm)


def pin_capacitances(sizer, y):
    pin = pins(y, sizer.omega)
    return sizer.case.c1_f + pin.c1_f, sizer.case.c2_f + pin.c2_f


def high_pass_capacitance(sizer, points, feedback_ohm):
    # the upper gate sees its feedback resistor, Miller-reduced by the swing ratio of the pins
    c1, c2 = sizer.case.c1_f, sizer.case.c2_f
    resistance = feedback_ohm * min(sizer.scales.values()) / (1 + c1 / c2)
    return HIGH_PASS_RATIO / (2 * math.pi * sizer.case.crystal.frequency_hz * resistance)


def margins(sizer, points, couplings, source_gds=0.0):
    return np.array([margin(sizer.case, core_admittance(point, couplings, sizer.omega, source_gds),
                            sizer.omega) for point in points])


def least_current(sizer, stage, count, well, feedback_ohm, names=None):
    # bisection in the logarithm of the current; a point that the tables cannot hold counts as enough
    shape = np.broadcast(stage.length_um, stage.nmos_width_um, stage.pmos_width_um).shape
    low = np.full(shape, math.log(CURRENT_FLOOR_A))
    high = np.full(shape, math.log(sizer.current_max))
    gm = {"nmos": None, "pmos": None}
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        points = corner_points(sizer, fingered(stage, gm, np.exp(middle)), count, np.exp(middle), well, False, names)
        gm = {device: most_gm(points, device) for device in gm}
        worst = np.min(margins(sizer, points, rule_couplings(sizer, points, feedback_ohm)), axis=0)
        enough = ~(worst < sizer.margin_min)
        high = np.where(enough, middle, high)
        low = np.where(enough, low, middle)
    current = np.exp(high)
    points = corner_points(sizer, fingered(stage, gm, current), count, current, well, False, names)
    worst = np.min(margins(sizer, points, rule_couplings(sizer, points, feedback_ohm)), axis=0)
    return current, worst


def least_current_of(sizer, stage, count, well, names=None):
    # one stage size, at the named corners or at all of them
    stage = Stage(np.array([stage.length_um]), np.array([stage.nmos_width_um]), np.array([stage.pmos_width_um]))
    current, worst = least_current(sizer, stage, count, well, feedback_ohm(sizer, count), names)
    return float(current[0]), float(worst[0])


def fingered(stage, gm, current):
    # finger widths by the gate-resistance rule, from a transconductance found before or a typical gm/ID
    widths = {}
    for device in ("nmos", "pmos"):
        width = np.asarray(getattr(stage, f"{device}_width_um"), dtype=float)
        known = gm[device] if gm[device] is not None else TYPICAL_GM_ID * current
        known = np.where(np.isfinite(known), known, TYPICAL_GM_ID * current)
        fingers = np.ceil(np.sqrt(GATE_SHEET_OHM * GATE_SHARE_ONE_END * width / stage.length_um
                                  * known / GATE_RESISTANCE_GM))
        widths[device] = width / np.maximum(fingers, 1)
    return replace(stage, nmos_finger_um=widths["nmos"], pmos_finger_um=widths["pmos"])


def feedback_ohm(sizer, count):
    # the resistors of all stages lie across the pins; their loss is held at its target at the lowest rhigh
    target = FEEDBACK_LOSS_TARGET * sizer.case.crystal.rm_ohm
    low, high = 1e-9, 1e-3
    for _ in range(80):
        middle = math.sqrt(low * high)
        if feedback_loss_ohm(sizer.case, sizer.omega, middle) > target:
            high = middle
        else:
            low = middle
    return count / low / min(sizer.scales.values())


def well_tap(tables, stage, current):
    # the divider's tap, in tenths of VSG,p below TOP, that gives WELL_BIAS_COLD_V at ss_cold
    point = solve(tables, WELL_BIAS_CORNER, stage, 1, np.array([current]),
                  WellBias(below_top_v=WELL_BIAS_COLD_V))
    tap = round(DIVIDER_SEGMENTS * WELL_BIAS_COLD_V / float(point.stages[0].pmos.vgs[0]))
    return min(max(tap, 1), DIVIDER_SEGMENTS - 1)


def fingers(width, length, gm):
    for count in range(1, 1000):
        finger = _on_grid(width / count)
        if gate_resistance_ohm(finger, count, length) * gm <= GATE_RESISTANCE_GM:
            return count, finger
    raise SizerError(f"no finger count keeps Rg * gm at {GATE_RESISTANCE_GM} for {width:g} um")


def most_gm(points, device):
    # the largest of any stage at any corner, for each candidate
    return np.fmax.reduce([np.fmax.reduce([getattr(stage, device).gm for stage in point.stages])
                           for point in points])


def rhigh_length(resistance, segments):
    # the kit's formula for one segment, inverted, and rounded up so that the value is not less
    width = RHIGH_WIDTH_MIN_UM
    length = (resistance / segments - 1.6e-4 / (width * 1e-6)) * (width - 0.04) * 1e-6 / 1360.0 * 1e6
    return round(_round_up(max(length, 1.0), RESISTOR_STEP_UM), 6)


def power(sizer, design):
    rows = []
    for count in STAGE_COUNTS:
        row = {"stages": count}
        for name in POWER_CORNERS:
            if name not in sizer.by_name:
                raise SizerError(f"{sizer.limits_path}: the power analysis needs corner {name}")
            current, margin = least_current_of(sizer, design.stage, count, design.well, [name])
            row[f"{name}_ua"] = current * 1e6 if np.isfinite(margin) and margin >= sizer.margin_min else math.nan
        needed = max(row[f"{name}_ua"] for name in POWER_CORNERS) * 1e-6
        corner = sizer.by_name[WELL_BIAS_CORNER]
        if np.isfinite(needed):
            point = solve(sizer.tables, corner.name, design.stage, count, np.array([needed]), design.well,
                          strict=False)
            row["stack_v"] = float(point.voltage[0])
        else:
            row["stack_v"] = math.nan
        row["fits"] = bool(np.isfinite(row["stack_v"]) and row["stack_v"] + SOURCE_FLOOR_V <= corner.vdd)
        rows.append(row)
    for name in POWER_CORNERS:
        first = rows[0][f"{name}_ua"]
        for row in rows:
            row[f"{name}_square_law_ua"] = first / row["stages"] ** 2
            row[f"{name}_weak_inversion_ua"] = first / row["stages"]
    return rows
