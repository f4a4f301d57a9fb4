import math
from dataclasses import dataclass

import numpy as np

from begora import pierce
from begora.gmid import VSB_V, WIDTH_UM, RangeError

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
