import concurrent.futures
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from begora import bias, buffer, gmid, pierce, spice, stack
from begora.case import load_case
from begora.limits import load_corners, load_specs, spec
from begora.sizes import GRID_UM, RHIGH_WIDTH_MIN_UM, SizesError, rhigh_ohm

GENERATOR = "begora size"
PMOS = stack.PMOS

# candidates of the search
STAGE_COUNTS = (1, 2, 3, 4)
LENGTHS_UM = (0.45, 0.5)
NMOS_WIDTHS_UM = (100.0, 150.0, 200.0, 250.0, 300.0, 400.0)
WIDTH_RATIOS = (1.0, 1.5, 2.0, 2.5)
CURRENT_FLOOR_A = 1e-6
TYPICAL_GM_ID = 25.0
SEARCH_STEPS = 13
SEARCH_FRACTION = 0.8

# rules of the plan (architecture, Headroom sets N, Sizing method and Benches)
SOURCE_FLOOR_V = 0.25
LOW_SOURCE_FLOOR_V = 0.15
SOURCE_LOSS = 0.01
SLOW_LOOP_CYCLES = 100.0
FEEDBACK_LOSS_SHARE = 0.02
HIGH_PASS_RATIO = 50.0
DIVIDER_SHARE = 0.01
WELL_SWING_SHARE = 0.2
GATE_RESISTANCE_GM = 0.1
JUNCTION_MAX_V = 0.45
WELL_BIAS_COLD_V = 0.4
WELL_BIAS_CORNER = "ss_cold"

# choices of this sizer within those rules
FEEDBACK_LOSS_TARGET = 0.018
DIVIDER_TARGET = 0.009
COUPLING_RATIO = 19.0
DECOUPLING_RATIO = 5.0
WELL_SWING_TARGET = 0.15
DIVIDER_SEGMENTS = 10
SOURCE_LENGTH_UM = 4.0
SOURCE_KNEE_V = 0.2
SOURCE_FINGER_MAX_UM = 20.0
CAPACITOR_STEP_F = 0.5e-12
FILTER_STEP_F = 0.1e-12
RESISTOR_STEP_UM = 0.1
ROW_GAP_UM = 4.0
RHIGH_REFERENCE_UM = 100.0
CURRENT_STEP_A = 0.01e-6
SETTLE_STEPS = 6
CANDIDATES_TRIED = 5
POWER_CORNERS = ("tt", "ss_hot")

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


class SizerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Source:
    length_um: float
    width_um: float
    fingers: int


@dataclass(frozen=True)
class Design:
    count: int
    stage: stack.Stage
    nmos_fingers: int
    pmos_fingers: int
    current: float
    well: stack.WellBias
    couplings: stack.Couplings
    source: Source
    feedback_segments: int
    feedback_length_um: float
    divider_tap: int
    divider_length_um: float
    filter_f: float
    bias: bias.BiasSizes


def _round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def _on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def resistor_scales(corners, folder):
    # rhigh at each corner's resistor corner and temperature, against the kit's formula at typical
    def measure(corner):
        deck = "\n".join([
            f"* rhigh at {corner.name}", ".lib cornerRES.lib res_" + corner.res, f".temp {corner.temp:g}",
            "va a 0 1",
            f"xr a 0 0 rhigh w={RHIGH_WIDTH_MIN_UM:g}u l={RHIGH_REFERENCE_UM:g}u",
            ".control", "op", "let r = 1 / abs(i(va))", "print r", ".endc", ".end"]) + "\n"
        where = Path(folder) / corner.name
        found = spice.figures(spice.run(deck, where, "rhigh"), ("r",), where / "rhigh.log")
        return found["r"] / rhigh_ohm(RHIGH_WIDTH_MIN_UM, RHIGH_REFERENCE_UM)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return dict(zip((corner.name for corner in corners), pool.map(measure, corners)))


class Sizer:
    def __init__(self, case_path, limits_path, tables_folder, runs_folder):
        self.case_path = Path(case_path)
        self.limits_path = Path(limits_path)
        # the output buffer loads OUT beside the board's C1, so the sizer counts it there
        case = load_case(case_path)
        self.case = replace(case, c1_f=case.c1_f + buffer.input_capacitance_f())
        self.corners = load_corners(limits_path)
        self.names = [corner.name for corner in self.corners]
        self.by_name = {corner.name: corner for corner in self.corners}
        specs = load_specs(limits_path)
        self.margin_min = spec(specs, "gm_margin", limits_path, "low").low
        self.current_max = spec(specs, "core_current", limits_path, "high").high * 1e-6
        low = spec(specs, "gm_margin_low", limits_path, "low")
        if low.vdd is None:
            raise SizerError(f"{limits_path}: [[spec]] gm_margin_low names no supply in at.vdd")
        self.low_margin_min, self.low_vdd, self.low_corners = low.low, low.vdd, low.corners
        pushing = spec(specs, "pushing", limits_path, "high")
        self.pushing_max = pushing.high
        self.pushing_vdd = pushing.vdd if pushing.vdd is not None else self.case.vdd_v
        if WELL_BIAS_CORNER not in self.by_name:
            raise SizerError(f"{limits_path}: the well bias is set at corner {WELL_BIAS_CORNER}, which is missing")
        self.tables = gmid.Tables(tables_folder, self.corners)
        self.omega = 2 * math.pi * self.case.crystal.frequency_hz
        self.cycle_s = 1.0 / self.case.crystal.frequency_hz
        self.scales = resistor_scales(self.corners, Path(runs_folder) / "rhigh")
        if NOMINAL_CORNER not in self.by_name:
            raise SizerError(f"{limits_path}: the bias current is set at corner {NOMINAL_CORNER}, which is missing")
        self.runs_folder = Path(runs_folder)
        self.bias_points = {}

    # stack and pins

    def points(self, stage, count, current, well, strict=True, names=None):
        return [stack.solve(self.tables, name, stage, count, current, well, strict) for name in names or self.names]

    def rule_couplings(self, points, feedback_ohm, divider_ohm=math.inf):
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
        gate = np.maximum(COUPLING_RATIO * gate, self.high_pass_capacitance(points, feedback_ohm))
        return stack.Couplings(gate_f=gate, drain_f=COUPLING_RATIO * drain,
                               decoupling_f=DECOUPLING_RATIO * rail / self.omega, feedback_ohm=feedback_ohm,
                               divider_ohm=divider_ohm)

    def pin_capacitances(self, y):
        pin = stack.pins(y, self.omega)
        return self.case.c1_f + pin.c1_f, self.case.c2_f + pin.c2_f

    def high_pass_capacitance(self, points, feedback_ohm):
        # the upper gate sees its feedback resistor, Miller-reduced by the swing ratio of the pins
        c1, c2 = self.case.c1_f, self.case.c2_f
        resistance = feedback_ohm * min(self.scales.values()) / (1 + c1 / c2)
        return HIGH_PASS_RATIO / (2 * math.pi * self.case.crystal.frequency_hz * resistance)

    def margins(self, points, couplings, source_gds=0.0):
        return np.array([stack.margin(self.case, stack.core_admittance(point, couplings, self.omega, source_gds),
                                      self.omega) for point in points])

    # search

    def least_current(self, stage, count, well, feedback_ohm, names=None):
        # bisection in the logarithm of the current; a point that the tables cannot hold counts as enough
        shape = np.broadcast(stage.length_um, stage.nmos_width_um, stage.pmos_width_um).shape
        low = np.full(shape, math.log(CURRENT_FLOOR_A))
        high = np.full(shape, math.log(self.current_max))
        gm = {"nmos": None, "pmos": None}
        for _ in range(SEARCH_STEPS):
            middle = 0.5 * (low + high)
            points = self.points(self.fingered(stage, gm, np.exp(middle)), count, np.exp(middle), well, False, names)
            gm = {device: self.most_gm(points, device) for device in gm}
            worst = np.min(self.margins(points, self.rule_couplings(points, feedback_ohm)), axis=0)
            enough = ~(worst < self.margin_min)
            high = np.where(enough, middle, high)
            low = np.where(enough, low, middle)
        current = np.exp(high)
        points = self.points(self.fingered(stage, gm, current), count, current, well, False, names)
        worst = np.min(self.margins(points, self.rule_couplings(points, feedback_ohm)), axis=0)
        return current, worst

    def fingered(self, stage, gm, current):
        # finger widths by the gate-resistance rule, from a transconductance found before or a typical gm/ID
        widths = {}
        for device in ("nmos", "pmos"):
            width = np.asarray(getattr(stage, f"{device}_width_um"), dtype=float)
            known = gm[device] if gm[device] is not None else TYPICAL_GM_ID * current
            known = np.where(np.isfinite(known), known, TYPICAL_GM_ID * current)
            fingers = np.ceil(np.sqrt(stack.GATE_SHEET_OHM * stack.GATE_SHARE_ONE_END * width / stage.length_um
                                      * known / GATE_RESISTANCE_GM))
            widths[device] = width / np.maximum(fingers, 1)
        return replace(stage, nmos_finger_um=widths["nmos"], pmos_finger_um=widths["pmos"])

    def feedback_ohm(self, count):
        # the resistors of all stages lie across the pins; their loss is held at its target at the lowest rhigh
        target = FEEDBACK_LOSS_TARGET * self.case.crystal.rm_ohm
        low, high = 1e-9, 1e-3
        for _ in range(80):
            middle = math.sqrt(low * high)
            if stack.feedback_loss_ohm(self.case, self.omega, middle) > target:
                high = middle
            else:
                low = middle
        return count / low / min(self.scales.values())

    def search(self, count):
        grid = np.array([(length, width, ratio) for length in LENGTHS_UM for width in NMOS_WIDTHS_UM
                         for ratio in WIDTH_RATIOS])
        stage = stack.Stage(grid[:, 0], grid[:, 1], grid[:, 1] * grid[:, 2])
        feedback = self.feedback_ohm(count)
        current, worst = self.least_current(stage, count, stack.WellBias(fraction=SEARCH_FRACTION), feedback)
        found = ~(worst < self.margin_min) & np.isfinite(worst)
        return [(float(current[index]), stack.Stage(float(grid[index, 0]), float(grid[index, 1]),
                                                    float(grid[index, 1] * grid[index, 2])))
                for index in np.nonzero(found)[0]], float(np.fmax.reduce(worst))

    def fits_at_all(self, count, well):
        # a stack whose voltage at ss_cold already leaves less than the floor at the least current cannot fit
        corner = self.by_name[WELL_BIAS_CORNER]
        stage = stack.Stage(LENGTHS_UM[0], NMOS_WIDTHS_UM[-1], NMOS_WIDTHS_UM[-1] * WIDTH_RATIOS[-1])
        point = stack.solve(self.tables, corner.name, stage, count, np.array([CURRENT_FLOOR_A]), well, strict=False)
        voltage = float(point.voltage[0])
        return np.isfinite(voltage) and voltage + SOURCE_FLOOR_V <= corner.vdd, voltage

    # current source

    def source_gate(self, corner, source, current):
        # the bias sets the gate so that the source copies the current at VSD = VSG, as its diode does
        body = stack.Body(lambda v: 0 * v, fixed=True)
        point = stack.device_point(self.tables, PMOS, corner, source.length_um, source.width_um,
                                   source.width_um / source.fingers, np.asarray(current, dtype=float), body)
        return point.vgs

    def source_current(self, corner, source, vsg, vsd, current):
        # read at the table's VSG for the same current density, like the stack's devices
        vsd = np.asarray(vsd, dtype=float)
        shift = self.tables.width_shift(PMOS, corner, source.length_um, source.width_um / source.fingers,
                                        current / source.width_um)
        table = self.tables.table(PMOS, corner)
        usable = vsd >= stack.VDS_MIN_V
        held = np.where(usable, np.minimum(vsd, stack.VGS_MAX_V), stack.VDS_MIN_V)
        flowing = table.values("id_per_w", source.length_um, 0.0, held, vsg - shift) * source.width_um
        # below the tables' least VDS the current falls linearly to zero
        return np.where(usable, flowing, flowing * np.maximum(vsd, 0) / stack.VDS_MIN_V)

    def source_knee(self, corner, source, current):
        # the VSD at which the source has lost 1 % of the current that it gives at VSD = VSG
        vsg = self.source_gate(corner, source, current)
        full = self.source_current(corner, source, vsg, vsg, current)
        low, high = np.full(np.shape(vsg), stack.VDS_MIN_V), np.array(vsg, dtype=float)
        for _ in range(24):
            middle = 0.5 * (low + high)
            lost = self.source_current(corner, source, vsg, middle, current) < (1 - SOURCE_LOSS) * full
            low = np.where(lost, middle, low)
            high = np.where(lost, high, middle)
        return high

    def size_source(self, current):
        # the narrowest long-channel source whose knee lies at SOURCE_KNEE_V or below at every corner
        def knee(width):
            source = Source(SOURCE_LENGTH_UM, width, max(1, math.ceil(width / SOURCE_FINGER_MAX_UM)))
            return max(float(self.source_knee(name, source, current)) for name in self.names)

        low, high = 1.0, 4000.0
        if knee(high) > SOURCE_KNEE_V:
            raise SizerError(f"no source of L = {SOURCE_LENGTH_UM:g} um up to {high:g} um wide keeps its knee "
                             f"at {SOURCE_KNEE_V} V for {current * 1e6:.3g} uA")
        for _ in range(16):
            middle = math.sqrt(low * high)
            if knee(middle) > SOURCE_KNEE_V:
                low = middle
            else:
                high = middle
        fingers = math.ceil(high / SOURCE_FINGER_MAX_UM)
        finger = _round_up(high / fingers, 1.0)
        return Source(SOURCE_LENGTH_UM, fingers * finger, fingers)

    # bias generator

    def pushing_supplies(self):
        return [self.pushing_vdd * factor for factor in pierce.PUSHING_SUPPLIES]

    def bias_supplies(self, name):
        supplies = {bias.supply_key(supply) for supply in self.pushing_supplies() + [self.by_name[name].vdd]}
        if name in self.low_corners:
            supplies.add(bias.supply_key(self.low_vdd))
        return sorted(supplies)

    def bias_point(self, design, name, supply):
        # the bias's operating point, simulated once for every corner and supply that the predictions read
        points = self.bias_points.get(design.bias)
        if points is None:
            supplies = {corner.name: self.bias_supplies(corner.name) for corner in self.corners}
            points = bias.simulate(design.bias, self.corners, supplies, self.runs_folder / "bias")
            self.bias_points[design.bias] = points
        found = points.get(name, {}).get(bias.supply_key(supply))
        if found is None:
            raise SizerError(f"the bias was not simulated at {name} and {supply:g} V")
        return found

    def size_bias(self, current, source):
        # the generator's resistor so that PBIAS at the nominal corner is the gate at which the source carries
        # the design current, then the smallest CLPF that keeps the low-pass at its target at every corner
        nominal = self.by_name[NOMINAL_CORNER]
        target = float(self.source_gate(NOMINAL_CORNER, source, current))
        unit = current / source.fingers
        sizes = bias.BiasSizes(source.fingers, round(source.width_um / source.fingers, 6), source.length_um,
                               bias.RPPD_WIDTH_UM, 1.0, bias.RPPD_SEGMENTS, BIAS_FILTER_TRIAL_F * 1e12)
        folder = self.runs_folder / "bias_resistor"

        def gate(length):
            trial = replace(sizes, resistor_length_um=length)
            points = bias.simulate(trial, [nominal], {nominal.name: [nominal.vdd]}, folder)
            return points[nominal.name][bias.supply_key(nominal.vdd)].gate_v

        # weak inversion gives I = n UT ln K / R for the first guess
        thermal = gmid.BOLTZMANN_OVER_Q * (nominal.temp + 273.15)
        resistance = 1.4 * thermal * math.log(bias.PAIR_RATIO) / unit
        lengths = [bias.rppd_length(resistance, bias.RPPD_WIDTH_UM, bias.RPPD_SEGMENTS, 1e-3)]
        lengths.append(lengths[0] * 1.2)
        gates = [gate(length) for length in lengths]
        for _ in range(BIAS_SOLVE_STEPS):
            if abs(gates[-1] - target) < BIAS_GATE_TOLERANCE_V:
                break
            slope = (gates[-1] - gates[-2]) / (math.log(lengths[-1]) - math.log(lengths[-2]))
            if slope >= 0:
                raise SizerError(f"PBIAS of the bias does not fall as its resistor grows near {lengths[-1]:.3g} um")
            step = max(min((target - gates[-1]) / slope, 0.7), -0.7)
            lengths.append(max(lengths[-1] * math.exp(step), bias.RPPD_LENGTH_MIN_UM))
            gates.append(gate(lengths[-1]))
        else:
            raise SizerError(f"the bias's resistor did not bring PBIAS within {BIAS_GATE_TOLERANCE_V * 1e3:g} mV of "
                             f"{target:.4f} V in {BIAS_SOLVE_STEPS} steps")

        # rounded down, so that the current is not less than the design current
        length = max(math.floor(lengths[-1] / BIAS_RESISTOR_STEP_UM + 1e-9) * BIAS_RESISTOR_STEP_UM,
                     bias.RPPD_LENGTH_MIN_UM)
        sizes = replace(sizes, resistor_length_um=round(length, 6))

        supplies = {corner.name: [corner.vdd] for corner in self.corners}
        points = bias.simulate(sizes, self.corners, supplies, self.runs_folder / "bias_filter")
        found = [(points[corner.name][bias.supply_key(corner.vdd)], corner.cap) for corner in self.corners]
        return replace(sizes, filter_pf=round(filter_capacitance(found) * 1e12, 6))

    def delivered(self, corner, design, supplies):
        # the current at which the stack and the source agree, for each supply
        supplies = np.asarray(supplies, dtype=float)
        grid = design.current * np.geomspace(0.2, 2.0, 128)
        point = stack.solve(self.tables, corner, design.stage, design.count, grid, design.well)
        found = []
        for supply in supplies:
            vsg = self.bias_point(design, corner, supply).gate_v
            excess = self.source_current(corner, design.source, vsg, supply - point.voltage, design.current) - grid
            crossing = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
            if len(crossing) != 1:
                raise SizerError(f"at {corner} and {supply:g} V the source and the stack agree on "
                                 f"{len(crossing)} currents between 0.2 and 2 times the design current")
            index = crossing[0]
            share = excess[index] / (excess[index] - excess[index + 1])
            found.append(grid[index] * (grid[index + 1] / grid[index]) ** share)
        return np.array(found)

    # sizes from a candidate

    def well_tap(self, stage, current):
        # the divider's tap, in tenths of VSG,p below TOP, that gives WELL_BIAS_COLD_V at ss_cold
        point = stack.solve(self.tables, WELL_BIAS_CORNER, stage, 1, np.array([current]),
                            stack.WellBias(below_top_v=WELL_BIAS_COLD_V))
        tap = round(DIVIDER_SEGMENTS * WELL_BIAS_COLD_V / float(point.stages[0].pmos.vgs[0]))
        return min(max(tap, 1), DIVIDER_SEGMENTS - 1)

    def fingers(self, width, length, gm):
        for count in range(1, 1000):
            finger = _on_grid(width / count)
            if stack.gate_resistance_ohm(finger, count, length) * gm <= GATE_RESISTANCE_GM:
                return count, finger
        raise SizerError(f"no finger count keeps Rg * gm at {GATE_RESISTANCE_GM} for {width:g} um")

    def most_gm(self, points, device):
        # the largest of any stage at any corner, for each candidate
        return np.fmax.reduce([np.fmax.reduce([getattr(stage, device).gm for stage in point.stages])
                               for point in points])

    def rhigh_length(self, resistance, segments):
        # the kit's formula for one segment, inverted, and rounded up so that the value is not less
        width = RHIGH_WIDTH_MIN_UM
        length = (resistance / segments - 1.6e-4 / (width * 1e-6)) * (width - 0.04) * 1e-6 / 1360.0 * 1e6
        return round(_round_up(max(length, 1.0), RESISTOR_STEP_UM), 6)

    def build(self, count, stage, current):
        tap = self.well_tap(stage, current)
        well = stack.WellBias(fraction=tap / DIVIDER_SEGMENTS)
        feedback = self.feedback_ohm(count)

        # fingers from the transconductance, then the widths on the finger grid, twice since the finger
        # width moves the operating point
        widths = stage.nmos_width_um, stage.pmos_width_um
        for _ in range(2):
            points = self.points(stage, count, np.array([current]), well)
            nmos_fingers, nmos_finger = self.fingers(widths[0], stage.length_um, float(np.max(self.most_gm(points, "nmos"))))
            pmos_fingers, pmos_finger = self.fingers(widths[1], stage.length_um, float(np.max(self.most_gm(points, "pmos"))))
            stage = stack.Stage(stage.length_um, round(nmos_fingers * nmos_finger, 6),
                                round(pmos_fingers * pmos_finger, 6), nmos_finger, pmos_finger)

        # feedback segments no longer than the two rows and the channel between them
        rows = nmos_finger + ROW_GAP_UM + pmos_finger
        segments = 2
        while self.rhigh_length(feedback, segments) > rows:
            segments += 2
        feedback_length = self.rhigh_length(feedback, segments)
        feedback = segments * rhigh_ohm(RHIGH_WIDTH_MIN_UM, feedback_length)

        source = self.size_source(current)
        generator = self.size_bias(current, source)
        points = self.points(stage, count, np.array([current]), well)

        # the divider draws at most its share at the lowest rhigh, the filter holds the well's swing
        divider = max(float(point.stages[0].pmos.vgs[0]) / (DIVIDER_TARGET * current) / self.scales[name]
                      for name, point in zip(self.names, points))
        divider_length = self.rhigh_length(divider, DIVIDER_SEGMENTS)
        divider = DIVIDER_SEGMENTS * rhigh_ohm(RHIGH_WIDTH_MIN_UM, divider_length)
        junction = max(self.well_junction_f(point) for point in points)
        filter_f = _round_up(junction / WELL_SWING_TARGET - 2 * junction, FILTER_STEP_F)

        rule = self.rule_couplings(points, feedback, divider)
        couplings = stack.Couplings(
            gate_f=_round_up(float(rule.gate_f[0]), CAPACITOR_STEP_F) if count > 1 else 0.0,
            drain_f=_round_up(float(rule.drain_f[0]), CAPACITOR_STEP_F) if count > 1 else 0.0,
            decoupling_f=_round_up(float(rule.decoupling_f[0]), CAPACITOR_STEP_F),
            feedback_ohm=feedback, divider_ohm=divider)
        return Design(count=count, stage=stage, nmos_fingers=nmos_fingers, pmos_fingers=pmos_fingers,
                      current=current, well=well, couplings=couplings, source=source,
                      feedback_segments=segments, feedback_length_um=feedback_length, divider_tap=tap,
                      divider_length_um=divider_length, filter_f=filter_f, bias=generator)

    def well_junction_f(self, point):
        # the drain-to-well junction of one stage's PMOS; the source side is taken as its equal
        pmos = point.stages[0].pmos
        return float(np.max(pmos.cdd - pmos.cgd))

    def corner_couplings(self, design, name):
        scale = self.scales[name]
        return replace(design.couplings, feedback_ohm=design.couplings.feedback_ohm * scale,
                       divider_ohm=design.couplings.divider_ohm * scale)

    # predictions at every corner

    def corner_figures(self, design, name):
        couplings = self.corner_couplings(design, name)
        current, point, vds, network = self.corner_network(design, name)
        generator = self.bias_point(design, name, self.by_name[name].vdd)
        y = network.ports()
        c1, c2 = self.pin_capacitances(y)
        figures = {
            "current_ua": current * 1e6,
            "margin": float(stack.margin(self.case, y, self.omega)[0]),
            "gm_ms": float(stack.pins(y, self.omega).gm[0]) * 1e3,
            "c1_pf": float(c1[0]) * 1e12,
            "c2_pf": float(c2[0]) * 1e12,
            "stack_v": float(point.voltage[0]),
            "stage_v": [float(stage.voltage[0]) for stage in point.stages],
            "stage_gm_ms": [float(stage.gm[0]) * 1e3 for stage in point.stages],
            "stage_gate_pf": [float(stage.gate_f[0]) * 1e12 for stage in point.stages],
            "source_vds_v": vds,
            "source_knee_v": float(self.source_knee(name, design.source, design.current)),
            "well_bias_v": max(float(stage.well_bias_v[0]) for stage in point.stages),
            "divider_share": max(float(stage.pmos.vgs[0]) for stage in point.stages) / couplings.divider_ohm / current,
            "slow_loop_cycles": float(stack.slowest_time_constant(network, self.case, self.omega)[0]) / self.cycle_s,
            "nmos_gm_ms": max(float(stage.nmos.gm[0]) for stage in point.stages) * 1e3,
            "pmos_gm_ms": max(float(stage.pmos.gm[0]) for stage in point.stages) * 1e3,
            "bias_ua": generator.bias_ua,
            "core_ua": current * 1e6 + generator.bias_ua,
            "source_gate_v": generator.gate_v,
            "lowpass_hz": generator.lowpass_hz,
        }
        junction = self.well_junction_f(point)
        fraction = design.well.fraction
        thevenin = fraction * (1 - fraction) * couplings.divider_ohm
        figures["well_swing"] = junction / (2 * junction + design.filter_f)
        figures["well_filter_cycles"] = thevenin * (design.filter_f + 2 * junction) / self.cycle_s

        # pushing by the bench's method, with the current that the source gives at each supply
        frequencies, gms = [], []
        for point, conductance in self.supply_points(design, name):
            y = stack.core_admittance(point, couplings, self.omega, conductance)
            frequencies.append(float(stack.frequency_hz(self.case, y, self.omega)[0]))
            gms.append(float(stack.pins(y, self.omega).gm[0]))
        figures["pushing_ppm"] = pierce.spread_ppm(frequencies)
        figures["gm_change_percent"] = (max(gms) - min(gms)) / gms[1] * 100

        if name in self.low_corners:
            low = float(self.delivered(name, design, [self.low_vdd])[0])
            point = stack.solve(self.tables, name, design.stage, design.count, np.array([low]), design.well)
            vds = self.low_vdd - float(point.voltage[0])
            conductance = self.source_conductance(design, name, self.low_vdd)(low, max(vds, stack.VDS_MIN_V))
            y = stack.core_admittance(point, couplings, self.omega, conductance)
            figures["low"] = {"current_ua": low * 1e6, "margin": float(stack.margin(self.case, y, self.omega)[0]),
                              "source_vds_v": vds,
                              "source_gate_v": self.bias_point(design, name, self.low_vdd).gate_v}
        return figures

    def halved(self, design):
        # the margin at every corner with one stacked device at half its width and finger width, the others
        # as sized, for each device in turn from the bottom
        found = {}
        for index in range(design.count):
            for device in ("nmos", "pmos"):
                stages = [design.stage] * design.count
                stages[index] = replace(design.stage, **{
                    f"{device}_width_um": getattr(design.stage, f"{device}_width_um") / 2,
                    f"{device}_finger_um": getattr(design.stage, f"{device}_finger_um") / 2})
                patched = replace(design, stage=tuple(stages))
                found[f"stage{index + 1}_{device}"] = {name: self.corner_margin(patched, name) for name in self.names}
        return found

    def corner_network(self, design, name):
        # the stack at the current that the source delivers at the corner's supply, and its network
        corner = self.by_name[name]
        current = float(self.delivered(name, design, [corner.vdd])[0])
        point = stack.solve(self.tables, name, design.stage, design.count, np.array([current]), design.well)
        vds = corner.vdd - float(point.voltage[0])
        conductance = self.source_conductance(design, name, corner.vdd)(current, vds)
        network = stack.core_network(point, self.corner_couplings(design, name), self.omega, conductance)
        return current, point, vds, network

    def corner_margin(self, design, name):
        y = self.corner_network(design, name)[3].ports()
        return float(stack.margin(self.case, y, self.omega)[0])

    def source_conductance(self, design, name, supply):
        # gds of the source at a current and VSD, read at the bias's gate for its finger width
        source = design.source
        vsg = self.bias_point(design, name, supply).gate_v
        shift = self.tables.width_shift(PMOS, name, source.length_um, source.width_um / source.fingers,
                                        design.current / source.width_um)

        def conductance(current, vsd):
            return float(self.tables.values(PMOS, name, "gds_id", source.length_um, 0.0, vsd, vsg - shift)) * current

        return conductance

    def supply_points(self, design, name):
        # the stack at the current that the source gives at 0.9, 1.0 and 1.1 times the supply of the pushing row
        supplies = self.pushing_supplies()
        found = []
        for supply, pushed in zip(supplies, self.delivered(name, design, supplies)):
            point = stack.solve(self.tables, name, design.stage, design.count, np.array([pushed]), design.well)
            conductance = self.source_conductance(design, name, supply)
            found.append((point, conductance(pushed, supply - float(point.voltage[0]))))
        return found

    def predict(self, design):
        return {name: self.corner_figures(design, name) for name in self.names}

    def misses(self, design, figures):
        # every rule of the plan, each as (row or rule, text); an empty list is a design that holds
        found = []
        rm = self.case.crystal.rm_ohm
        for name, corner in figures.items():
            vdd = self.by_name[name].vdd
            if corner["margin"] < self.margin_min:
                found.append(("gm_margin", f"margin {corner['margin']:.3f} at {name}"))
            if corner["core_ua"] > self.current_max * 1e6:
                found.append(("core_current", f"{corner['core_ua']:.2f} uA at {name}, of which the bias draws "
                                              f"{corner['bias_ua']:.2f} uA"))
            if corner["lowpass_hz"] > LOWPASS_MAX_HZ:
                found.append(("low-pass", f"corner of {corner['lowpass_hz']:.1f} Hz at {name}"))
            floor = max(SOURCE_FLOOR_V, corner["source_knee_v"])
            if corner["source_vds_v"] < floor:
                found.append(("headroom", f"{corner['source_vds_v']:.3f} V for the source at {name} and {vdd:g} V, "
                                          f"below {floor:.3f} V"))
            if corner["pushing_ppm"] > self.pushing_max:
                found.append(("pushing", f"{corner['pushing_ppm']:.3f} ppm at {name}"))
            if corner["slow_loop_cycles"] > SLOW_LOOP_CYCLES:
                found.append(("slow loop", f"{corner['slow_loop_cycles']:.0f} cycles at {name}"))
            if corner["well_filter_cycles"] > SLOW_LOOP_CYCLES:
                found.append(("well filter", f"{corner['well_filter_cycles']:.0f} cycles at {name}"))
            if corner["divider_share"] > DIVIDER_SHARE:
                found.append(("divider", f"{corner['divider_share']:.2%} of the stack current at {name}"))
            if corner["well_swing"] >= WELL_SWING_SHARE:
                found.append(("well swing", f"{corner['well_swing']:.1%} of the drain swing at {name}"))
            if corner["well_bias_v"] > JUNCTION_MAX_V:
                found.append(("well junction", f"{corner['well_bias_v']:.3f} V of forward bias at {name}"))
            if "low" in corner:
                low = corner["low"]
                if low["source_vds_v"] < LOW_SOURCE_FLOOR_V:
                    found.append(("headroom", f"{low['source_vds_v']:.3f} V for the source at {name} and "
                                              f"{self.low_vdd:g} V, below {LOW_SOURCE_FLOOR_V} V"))
                if low["margin"] < self.low_margin_min:
                    found.append(("gm_margin_low", f"margin {low['margin']:.3f} at {name} and {self.low_vdd:g} V"))
        loss = self.feedback_loss(design)
        if loss > FEEDBACK_LOSS_SHARE * rm:
            found.append(("feedback loss", f"{loss:.3f} ohm, {loss / rm:.2%} of Rm"))
        if design.count > 1 and self.high_pass_ratio(design) < HIGH_PASS_RATIO:
            found.append(("gate coupling", f"high-pass corner {self.high_pass_ratio(design):.1f} times below "
                                           "the oscillation frequency"))
        for device in ("nmos", "pmos"):
            product = self.gate_resistance(design, device) * max(c[f"{device}_gm_ms"] for c in figures.values()) * 1e-3
            if product > GATE_RESISTANCE_GM:
                found.append(("gate resistance", f"Rg * gm = {product:.3f} for the {device.upper()}"))
        return found

    def feedback_loss(self, design):
        lowest = design.couplings.feedback_ohm * min(self.scales.values())
        return stack.feedback_loss_ohm(self.case, self.omega, design.count / lowest)

    def high_pass_ratio(self, design):
        resistance = design.couplings.feedback_ohm * min(self.scales.values()) / (1 + self.case.c1_f / self.case.c2_f)
        corner = 1.0 / (2 * math.pi * resistance * design.couplings.gate_f)
        return self.case.crystal.frequency_hz / corner

    def gate_resistance(self, design, device):
        fingers = getattr(design, f"{device}_fingers")
        width = getattr(design.stage, f"{device}_width_um")
        return stack.gate_resistance_ohm(width / fingers, fingers, design.stage.length_um)

    # choice

    def least_current_of(self, stage, count, well, names=None):
        # one stage size, at the named corners or at all of them
        stage = stack.Stage(np.array([stage.length_um]), np.array([stage.nmos_width_um]), np.array([stage.pmos_width_um]))
        current, worst = self.least_current(stage, count, well, self.feedback_ohm(count), names)
        return float(current[0]), float(worst[0])

    def settle(self, count, stage, current):
        # the candidate again with its own divider tap, then raised until the delivered current holds the margin
        well = stack.WellBias(fraction=self.well_tap(stage, current) / DIVIDER_SEGMENTS)
        current, _ = self.least_current_of(stage, count, well)
        for _ in range(SETTLE_STEPS):
            design = self.build(count, stage, _round_up(current, CURRENT_STEP_A))
            figures = self.predict(design)
            worst = min(corner["margin"] for corner in figures.values())
            if worst >= self.margin_min:
                return design, figures
            current = design.current * (self.margin_min / worst) * 1.002
        return design, figures

    def design_for(self, count, candidates):
        misses = []
        for current, stage in least_first(candidates)[:CANDIDATES_TRIED]:
            design, figures = self.settle(count, stage, current)
            found = self.misses(design, figures)
            if not found:
                return design, figures, []
            misses.append(found)
        return None, None, misses[0] if misses else []

    def size(self):
        outcomes = {}
        designs = []
        best = None
        for count in STAGE_COUNTS:
            fits, voltage = self.fits_at_all(count, stack.WellBias(fraction=SEARCH_FRACTION))
            if not fits:
                shown = f"{voltage:.3f} V" if np.isfinite(voltage) else "beyond the tables"
                outcomes[count] = f"does not fit: the stack at {WELL_BIAS_CORNER} is {shown} at " \
                                  f"{CURRENT_FLOOR_A * 1e6:g} uA"
                continue
            candidates, margin = self.search(count)
            if not candidates:
                outcomes[count] = f"misses: a worst-corner margin of {margin:.3f} at {self.current_max * 1e6:g} uA"
                if best is None or margin > best[1]:
                    best = (count, margin)
                continue
            design, figures, misses = self.design_for(count, candidates)
            if design is None:
                outcomes[count] = "misses: " + "; ".join(f"{rule}, {text}" for rule, text in misses)
                continue
            outcomes[count] = f"holds with {design.current * 1e6:.2f} uA"
            designs.append((design, figures))
        if not designs:
            each = "; ".join(f"N = {count} {text}" for count, text in outcomes.items())
            if best is not None:
                raise SizerError(f"{self.case_path}: no N from {STAGE_COUNTS[0]} to {STAGE_COUNTS[-1]} serves within "
                                 f"core_current of {self.current_max * 1e6:g} uA; the best is N = {best[0]}, whose "
                                 f"worst-corner gm margin reaches {best[1]:.3f} there, below gm_margin's "
                                 f"{self.margin_min:g} ({each})")
            raise SizerError(f"{self.case_path}: no N from {STAGE_COUNTS[0]} to {STAGE_COUNTS[-1]} holds every rule: {each}")
        design, figures = least_first([(design.current, design, figures) for design, figures in designs])[0][1:]
        return design, figures, outcomes

    # power analysis

    def power(self, design):
        rows = []
        for count in STAGE_COUNTS:
            row = {"stages": count}
            for name in POWER_CORNERS:
                if name not in self.by_name:
                    raise SizerError(f"{self.limits_path}: the power analysis needs corner {name}")
                current, margin = self.least_current_of(design.stage, count, design.well, [name])
                row[f"{name}_ua"] = current * 1e6 if np.isfinite(margin) and margin >= self.margin_min else math.nan
            needed = max(row[f"{name}_ua"] for name in POWER_CORNERS) * 1e-6
            corner = self.by_name[WELL_BIAS_CORNER]
            if np.isfinite(needed):
                point = stack.solve(self.tables, corner.name, design.stage, count, np.array([needed]), design.well,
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


def filter_capacitance(points):
    # the typical CLPF that brings the low-pass to its target at the corner that needs most, from
    # (point, capacitor corner) pairs; the corner divides by the kit's area factor
    if not points:
        raise SizerError("no operating point of the bias to size CLPF from")
    needed = max(point.capacitance_f * point.lowpass_hz / LOWPASS_TARGET_HZ / bias.MIM_AREA_SCALE[cap]
                 for point, cap in points)
    return _round_up(needed, BIAS_FILTER_STEP_F)


def least_first(candidates):
    # The least current wins. Equal currents go to the smaller devices, then the shorter channel. A candidate
    # is (current, stage, ...) or (current, design, ...).
    def key(item):
        stage = getattr(item[1], "stage", item[1])
        return item[0], stage.nmos_width_um + stage.pmos_width_um, stage.length_um

    return sorted(candidates, key=key)


def costliest(halved):
    # the halved device whose worst corner has the least margin, as (device, corner, margin)
    worst = [(device, *min(margins.items(), key=lambda item: item[1])) for device, margins in halved.items()]
    if not worst:
        raise SizerError("no halved device was predicted")
    return min(worst, key=lambda item: item[2])


def load_design(path):
    # the design of a sizes file, for predictions and checks that start from it
    from begora.files import read_toml
    path = Path(path)
    data = read_toml(path, SizerError, "sizes file")
    try:
        amp, core, well, source = data["xo_amp"], data["core"], data["well"], data["source"]
        stage = stack.Stage(amp["length_um"], amp["nmos_width_um"], amp["pmos_width_um"],
                            amp["nmos_width_um"] / amp["nmos_fingers"], amp["pmos_width_um"] / amp["pmos_fingers"])
        feedback = amp["feedback_segments"] * rhigh_ohm(amp["feedback_width_um"], amp["feedback_length_um"])
        divider = well["divider_segments"] * rhigh_ohm(well["segment_width_um"], well["segment_length_um"])
        return Design(
            count=core["stages"], stage=stage, nmos_fingers=amp["nmos_fingers"], pmos_fingers=amp["pmos_fingers"],
            current=core["stack_current_ua"] * 1e-6,
            well=stack.WellBias(fraction=well["divider_tap"] / well["divider_segments"]),
            couplings=stack.Couplings(gate_f=core["gate_coupling_pf"] * 1e-12, drain_f=core["drain_coupling_pf"] * 1e-12,
                                      decoupling_f=core["decoupling_pf"] * 1e-12, feedback_ohm=feedback,
                                      divider_ohm=divider),
            source=Source(source["length_um"], source["width_um"], source["fingers"]),
            feedback_segments=amp["feedback_segments"], feedback_length_um=amp["feedback_length_um"],
            divider_tap=well["divider_tap"], divider_length_um=well["segment_length_um"],
            filter_f=well["filter_pf"] * 1e-12, bias=bias.load_bias(path))
    except KeyError as missing:
        raise SizerError(f"{path}: the sizes file has no {missing.args[0]}") from None
    except (TypeError, ZeroDivisionError):
        raise SizerError(f"{path}: a size of the design is not a number") from None
    except SizesError as error:
        raise SizerError(str(error)) from None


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


def _figure(value, kind):
    # a figure on its kind's step, in fixed decimals
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_figure(item, kind) for item in value) + "]"
    if kind not in STEPS:
        raise SizerError(f"no step is set for figures of kind {kind}")
    if not math.isfinite(value):
        return "nan"
    decimals = max(1, round(-math.log10(STEPS[kind])))
    text = f"{value:.{decimals}f}"
    return "0.0" if float(text) == 0 else text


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


def sizes_text(sizer, design, figures, outcomes, power, halved):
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
    # a single stage has no coupling capacitors, so it has no high-pass corner either
    core = [
        ("stages", design.count),
        ("stack_current_ua", design.current * 1e6, 6),
        ("gate_coupling_pf", couplings.gate_f * 1e12),
        ("drain_coupling_pf", couplings.drain_f * 1e12),
        ("decoupling_pf", couplings.decoupling_f * 1e12),
        ("feedback_kohm", couplings.feedback_ohm / 1e3),
        ("feedback_loss_ohm", sizer.feedback_loss(design)),
    ]
    if design.count > 1:
        core.append(("gate_high_pass_ratio", sizer.high_pass_ratio(design)))
    core += [
        ("nmos_gate_ohm", sizer.gate_resistance(design, "nmos")),
        ("pmos_gate_ohm", sizer.gate_resistance(design, "pmos")),
    ]
    _section(lines, "core", core)
    _section(lines, "well", [
        ("divider_segments", DIVIDER_SEGMENTS),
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
    device, corner, margin = costliest(halved)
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


def write(case_path, limits_path, out_path, tables_folder="build/tables", runs_folder="build/sizer"):
    sizer = Sizer(case_path, limits_path, tables_folder, runs_folder)
    design, figures, outcomes = sizer.size()
    text = sizes_text(sizer, design, figures, outcomes, sizer.power(design), sizer.halved(design))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    part = out_path.with_suffix(".part")
    part.write_text(text)
    part.replace(out_path)
    return out_path, design
