import concurrent.futures
import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from begora import bias, buffer, gmid, predict, spice, stack
from begora.bias import NOMINAL_CORNER
from begora.case import load_case
from begora.limits import load_corners, load_specs, spec
from begora.predict import Design
from begora.sizes import RHIGH_WIDTH_MIN_UM, SizerError, rhigh_ohm, sizes_text
from begora.source import size_source
from begora.stack import (CURRENT_FLOOR_A, DIVIDER_SEGMENTS, SOURCE_FLOOR_V, STAGE_COUNTS, WELL_BIAS_CORNER,
                          _round_up)

# candidates of the search
LENGTHS_UM = (0.45, 0.5)
NMOS_WIDTHS_UM = (100.0, 150.0, 200.0, 250.0, 300.0, 400.0)
WIDTH_RATIOS = (1.0, 1.5, 2.0, 2.5)
SEARCH_FRACTION = 0.8

# choices of this sizer for the sizes that it builds from a candidate
DIVIDER_TARGET = 0.009
WELL_SWING_TARGET = 0.15
CAPACITOR_STEP_F = 0.5e-12
FILTER_STEP_F = 0.1e-12
ROW_GAP_UM = 4.0
RHIGH_REFERENCE_UM = 100.0
CURRENT_STEP_A = 0.01e-6
SETTLE_STEPS = 6
CANDIDATES_TRIED = 5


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

    # search

    def search(self, count):
        grid = np.array([(length, width, ratio) for length in LENGTHS_UM for width in NMOS_WIDTHS_UM
                         for ratio in WIDTH_RATIOS])
        stage = stack.Stage(grid[:, 0], grid[:, 1], grid[:, 1] * grid[:, 2])
        feedback = stack.feedback_ohm(self, count)
        current, worst = stack.least_current(self, stage, count, stack.WellBias(fraction=SEARCH_FRACTION), feedback)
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

    def settle(self, count, stage, current):
        # the candidate again with its own divider tap, then raised until the delivered current holds the margin
        well = stack.WellBias(fraction=stack.well_tap(self.tables, stage, current) / DIVIDER_SEGMENTS)
        current, _ = stack.least_current_of(self, stage, count, well)
        for _ in range(SETTLE_STEPS):
            design = build(self, count, stage, _round_up(current, CURRENT_STEP_A))
            figures = predict.predict(self, design)
            worst = min(corner["margin"] for corner in figures.values())
            if worst >= self.margin_min:
                return design, figures
            current = design.current * (self.margin_min / worst) * 1.002
        return design, figures

    def design_for(self, count, candidates):
        misses = []
        for current, stage in least_first(candidates)[:CANDIDATES_TRIED]:
            design, figures = self.settle(count, stage, current)
            found = predict.misses(self, design, figures)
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


def build(sizer, count, stage, current):
    # the sizes of a design from a candidate stage and current
    tap = stack.well_tap(sizer.tables, stage, current)
    well = stack.WellBias(fraction=tap / DIVIDER_SEGMENTS)
    feedback = stack.feedback_ohm(sizer, count)

    # fingers from the transconductance, then the widths on the finger grid, twice since the finger
    # width moves the operating point
    widths = stage.nmos_width_um, stage.pmos_width_um
    for _ in range(2):
        points = stack.corner_points(sizer, stage, count, np.array([current]), well)
        nmos_fingers, nmos_finger = stack.fingers(widths[0], stage.length_um,
                                                  float(np.max(stack.most_gm(points, "nmos"))))
        pmos_fingers, pmos_finger = stack.fingers(widths[1], stage.length_um,
                                                  float(np.max(stack.most_gm(points, "pmos"))))
        stage = stack.Stage(stage.length_um, round(nmos_fingers * nmos_finger, 6),
                            round(pmos_fingers * pmos_finger, 6), nmos_finger, pmos_finger)

    # feedback segments no longer than the two rows and the channel between them
    rows = nmos_finger + ROW_GAP_UM + pmos_finger
    segments = 2
    while stack.rhigh_length(feedback, segments) > rows:
        segments += 2
    feedback_length = stack.rhigh_length(feedback, segments)
    feedback = segments * rhigh_ohm(RHIGH_WIDTH_MIN_UM, feedback_length)

    source = size_source(sizer, current)
    generator = bias.size_bias(sizer, current, source)
    points = stack.corner_points(sizer, stage, count, np.array([current]), well)

    # the divider draws at most its share at the lowest rhigh, the filter holds the well's swing
    divider = max(float(point.stages[0].pmos.vgs[0]) / (DIVIDER_TARGET * current) / sizer.scales[name]
                  for name, point in zip(sizer.names, points))
    divider_length = stack.rhigh_length(divider, DIVIDER_SEGMENTS)
    divider = DIVIDER_SEGMENTS * rhigh_ohm(RHIGH_WIDTH_MIN_UM, divider_length)
    junction = max(predict.well_junction_f(point) for point in points)
    filter_f = _round_up(junction / WELL_SWING_TARGET - 2 * junction, FILTER_STEP_F)

    rule = stack.rule_couplings(sizer, points, feedback, divider)
    couplings = stack.Couplings(
        gate_f=_round_up(float(rule.gate_f[0]), CAPACITOR_STEP_F) if count > 1 else 0.0,
        drain_f=_round_up(float(rule.drain_f[0]), CAPACITOR_STEP_F) if count > 1 else 0.0,
        decoupling_f=_round_up(float(rule.decoupling_f[0]), CAPACITOR_STEP_F),
        feedback_ohm=feedback, divider_ohm=divider)
    return Design(count=count, stage=stage, nmos_fingers=nmos_fingers, pmos_fingers=pmos_fingers,
                  current=current, well=well, couplings=couplings, source=source,
                  feedback_segments=segments, feedback_length_um=feedback_length, divider_tap=tap,
                  divider_length_um=divider_length, filter_f=filter_f, bias=generator)


def least_first(candidates):
    # The least current wins. Equal currents go to the smaller devices, then the shorter channel. A candidate
    # is (current, stage, ...) or (current, design, ...).
    def key(item):
        stage = getattr(item[1], "stage", item[1])
        return item[0], stage.nmos_width_um + stage.pmos_width_um, stage.length_um

    return sorted(candidates, key=key)


def write(case_path, limits_path, out_path, tables_folder="build/tables", runs_folder="build/sizer"):
    sizer = Sizer(case_path, limits_path, tables_folder, runs_folder)
    design, figures, outcomes = sizer.size()
    derived = [("feedback_loss_ohm", predict.feedback_loss(sizer, design))]

    # a single stage has no coupling capacitors, so it has no high-pass corner either
    if design.count > 1:
        derived.append(("gate_high_pass_ratio", predict.high_pass_ratio(sizer, design)))
    derived += [
        ("nmos_gate_ohm", predict.gate_resistance(design, "nmos")),
        ("pmos_gate_ohm", predict.gate_resistance(design, "pmos")),
    ]
    halved = predict.halved(sizer, design)
    text = sizes_text(sizer, design, derived, DIVIDER_SEGMENTS, figures, outcomes, stack.power(sizer, design), halved,
                      predict.costliest(halved))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    part = out_path.with_suffix(".part")
    part.write_text(text)
    part.replace(out_path)
    return out_path, design
