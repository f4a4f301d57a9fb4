import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from begora import bias, buffer, pierce, stack
from begora.bias import LOWPASS_MAX_HZ, bias_point, pushing_supplies
from begora.sizes import MIM_AREA_CHIP_MAX_UM2, SizerError, SizesError, mim_units, rhigh_ohm
from begora.source import Source, source_current, source_knee
from begora.stack import GATE_RESISTANCE_GM, HIGH_PASS_RATIO, SOURCE_FLOOR_V, pin_capacitances

# rules of the plan (architecture, Headroom sets N, Sizing method and Benches) that the predictions are held to
LOW_SOURCE_FLOOR_V = 0.15
SLOW_LOOP_CYCLES = 100.0
FEEDBACK_LOSS_SHARE = 0.02
DIVIDER_SHARE = 0.01
WELL_SWING_SHARE = 0.2
JUNCTION_MAX_V = 0.45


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


def delivered(sizer, corner, design, supplies):
    # the current at which the stack and the source agree, for each supply
    supplies = np.asarray(supplies, dtype=float)
    grid = design.current * np.geomspace(0.2, 2.0, 128)
    point = stack.solve(sizer.tables, corner, design.stage, design.count, grid, design.well)
    found = []
    for supply in supplies:
        vsg = bias_point(sizer, design, corner, supply).gate_v
        excess = source_current(sizer.tables, corner, design.source, vsg, supply - point.voltage, design.current) - grid
        crossing = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
        if len(crossing) != 1:
            raise SizerError(f"at {corner} and {supply:g} V the source and the stack agree on "
                             f"{len(crossing)} currents between 0.2 and 2 times the design current")
        index = crossing[0]
        share = excess[index] / (excess[index] - excess[index + 1])
        found.append(grid[index] * (grid[index + 1] / grid[index]) ** share)
    return np.array(found)


def well_junction_f(point):
    # the drain-to-well junction of one stage's PMOS; the source side is taken as its equal
    pmos = point.stages[0].pmos
    return float(np.max(pmos.cdd - pmos.cgd))


def corner_couplings(sizer, design, name):
    scale = sizer.scales[name]
    return replace(design.couplings, feedback_ohm=design.couplings.feedback_ohm * scale,
                   divider_ohm=design.couplings.divider_ohm * scale)


def corner_figures(sizer, design, name):
    couplings = corner_couplings(sizer, design, name)
    current, point, vds, network = corner_network(sizer, design, name)
    generator = bias_point(sizer, design, name, sizer.by_name[name].vdd)
    y = network.ports()
    c1, c2 = pin_capacitances(sizer, y)
    figures = {
        "current_ua": current * 1e6,
        "margin": float(stack.margin(sizer.case, y, sizer.omega)[0]),
        "gm_ms": float(stack.pins(y, sizer.omega).gm[0]) * 1e3,
        "c1_pf": float(c1[0]) * 1e12,
        "c2_pf": float(c2[0]) * 1e12,
        "stack_v": float(point.voltage[0]),
        "stage_v": [float(stage.voltage[0]) for stage in point.stages],
        "stage_gm_ms": [float(stage.gm[0]) * 1e3 for stage in point.stages],
        "stage_gate_pf": [float(stage.gate_f[0]) * 1e12 for stage in point.stages],
        "source_vds_v": vds,
        "source_knee_v": float(source_knee(sizer.tables, name, design.source, design.current)),
        "well_bias_v": max(float(stage.well_bias_v[0]) for stage in point.stages),
        "divider_share": max(float(stage.pmos.vgs[0]) for stage in point.stages) / couplings.divider_ohm / current,
        "slow_loop_cycles": float(stack.slowest_time_constant(network, sizer.case, sizer.omega)[0]) / sizer.cycle_s,
        "nmos_gm_ms": max(float(stage.nmos.gm[0]) for stage in point.stages) * 1e3,
        "pmos_gm_ms": max(float(stage.pmos.gm[0]) for stage in point.stages) * 1e3,
        "bias_ua": generator.bias_ua,
        "core_ua": current * 1e6 + generator.bias_ua,
        "source_gate_v": generator.gate_v,
        "lowpass_hz": generator.lowpass_hz,
    }
    junction = well_junction_f(point)
    fraction = design.well.fraction
    thevenin = fraction * (1 - fraction) * couplings.divider_ohm
    figures["well_swing"] = junction / (2 * junction + design.filter_f)
    figures["well_filter_cycles"] = thevenin * (design.filter_f + 2 * junction) / sizer.cycle_s

    # pushing by the bench's method, with the current that the source gives at each supply
    frequencies, gms = [], []
    for point, conductance in supply_points(sizer, design, name):
        y = stack.core_admittance(point, couplings, sizer.omega, conductance)
        frequencies.append(float(stack.frequency_hz(sizer.case, y, sizer.omega)[0]))
        gms.append(float(stack.pins(y, sizer.omega).gm[0]))
    figures["pushing_ppm"] = pierce.spread_ppm(frequencies)
    figures["gm_change_percent"] = (max(gms) - min(gms)) / gms[1] * 100

    if name in sizer.low_corners:
        low = float(delivered(sizer, name, design, [sizer.low_vdd])[0])
        point = stack.solve(sizer.tables, name, design.stage, design.count, np.array([low]), design.well)
        vds = sizer.low_vdd - float(point.voltage[0])
        conductance = source_conductance(sizer, design, name, sizer.low_vdd)(low, max(vds, stack.VDS_MIN_V))
        y = stack.core_admittance(point, couplings, sizer.omega, conductance)
        figures["low"] = {"current_ua": low * 1e6, "margin": float(stack.margin(sizer.case, y, sizer.omega)[0]),
                          "source_vds_v": vds,
                          "source_gate_v": bias_point(sizer, design, name, sizer.low_vdd).gate_v}
    return figures


def halved(sizer, design):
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
            found[f"stage{index + 1}_{device}"] = {name: corner_margin(sizer, patched, name) for name in sizer.names}
    return found


def corner_network(sizer, design, name):
    # the stack at the current that the source delivers at the corner's supply, and its network
    corner = sizer.by_name[name]
    current = float(delivered(sizer, name, design, [corner.vdd])[0])
    point = stack.solve(sizer.tables, name, design.stage, design.count, np.array([current]), design.well)
    vds = corner.vdd - float(point.voltage[0])
    conductance = source_conductance(sizer, design, name, corner.vdd)(current, vds)
    network = stack.core_network(point, corner_couplings(sizer, design, name), sizer.omega, conductance)
    return current, point, vds, network


def corner_margin(sizer, design, name):
    y = corner_network(sizer, design, name)[3].ports()
    return float(stack.margin(sizer.case, y, sizer.omega)[0])


def source_conductance(sizer, design, name, supply):
    # gds of the source at a current and VSD, read at the bias's gate for its finger width
    source = design.source
    vsg = bias_point(sizer, design, name, supply).gate_v
    shift = sizer.tables.width_shift(stack.PMOS, name, source.length_um, source.width_um / source.fingers,
                                     design.current / source.width_um)

    def conductance(current, vsd):
        return float(sizer.tables.values(stack.PMOS, name, "gds_id", source.length_um, 0.0, vsd, vsg - shift)) * current

    return conductance


def supply_points(sizer, design, name):
    # the stack at the current that the source gives at 0.9, 1.0 and 1.1 times the supply of the pushing row
    supplies = pushing_supplies(sizer)
    found = []
    for supply, pushed in zip(supplies, delivered(sizer, name, design, supplies)):
        point = stack.solve(sizer.tables, name, design.stage, design.count, np.array([pushed]), design.well)
        conductance = source_conductance(sizer, design, name, supply)
        found.append((point, conductance(pushed, supply - float(point.voltage[0]))))
    return found


def predict(sizer, design):
    return {name: corner_figures(sizer, design, name) for name in sizer.names}


def misses(sizer, design, figures):
    # every rule of the plan, each as (row or rule, text); an empty list is a design that holds
    found = []
    rm = sizer.case.crystal.rm_ohm
    for name, corner in figures.items():
        vdd = sizer.by_name[name].vdd
        if corner["margin"] < sizer.margin_min:
            found.append(("gm_margin", f"margin {corner['margin']:.3f} at {name}"))
        if corner["core_ua"] > sizer.current_max * 1e6:
            found.append(("core_current", f"{corner['core_ua']:.2f} uA at {name}, of which the bias draws "
                                          f"{corner['bias_ua']:.2f} uA"))
        if corner["lowpass_hz"] > LOWPASS_MAX_HZ:
            found.append(("low-pass", f"corner of {corner['lowpass_hz']:.1f} Hz at {name}"))
        floor = max(SOURCE_FLOOR_V, corner["source_knee_v"])
        if corner["source_vds_v"] < floor:
            found.append(("headroom", f"{corner['source_vds_v']:.3f} V for the source at {name} and {vdd:g} V, "
                                      f"below {floor:.3f} V"))
        if corner["pushing_ppm"] > sizer.pushing_max:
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
                                          f"{sizer.low_vdd:g} V, below {LOW_SOURCE_FLOOR_V} V"))
            if low["margin"] < sizer.low_margin_min:
                found.append(("gm_margin_low", f"margin {low['margin']:.3f} at {name} and {sizer.low_vdd:g} V"))
    loss = feedback_loss(sizer, design)
    if loss > FEEDBACK_LOSS_SHARE * rm:
        found.append(("feedback loss", f"{loss:.3f} ohm, {loss / rm:.2%} of Rm"))
    if design.count > 1 and high_pass_ratio(sizer, design) < HIGH_PASS_RATIO:
        found.append(("gate coupling", f"high-pass corner {high_pass_ratio(sizer, design):.1f} times below "
                                       "the oscillation frequency"))
    for device in ("nmos", "pmos"):
        product = gate_resistance(design, device) * max(c[f"{device}_gm_ms"] for c in figures.values()) * 1e-3
        if product > GATE_RESISTANCE_GM:
            found.append(("gate resistance", f"Rg * gm = {product:.3f} for the {device.upper()}"))
    area = mim_area_um2(design)
    if area > MIM_AREA_CHIP_MAX_UM2:
        found.append(("MIM area", f"{area:.0f} um2 in the block, above the kit's {MIM_AREA_CHIP_MAX_UM2:.0f} um2 "
                                  "on a chip (MIM.gR)"))
    return found


def mim_area_um2(design):
    # every MIM unit of the block: the core's, CLPF of the bias generator and CIN of the buffer
    core = [design.couplings.decoupling_f, design.filter_f] * design.count
    core += [design.couplings.gate_f, design.couplings.drain_f] * (design.count - 1)
    area = sum(cap.side_um ** 2 for cap in buffer.capacitors())
    for capacitance in core + [design.bias.filter_pf * 1e-12]:
        if capacitance > 0:
            count, side = mim_units(capacitance)
            area += count * side ** 2
    return area


def feedback_loss(sizer, design):
    lowest = design.couplings.feedback_ohm * min(sizer.scales.values())
    return stack.feedback_loss_ohm(sizer.case, sizer.omega, design.count / lowest)


def high_pass_ratio(sizer, design):
    resistance = design.couplings.feedback_ohm * min(sizer.scales.values()) / (1 + sizer.case.c1_f / sizer.case.c2_f)
    corner = 1.0 / (2 * math.pi * resistance * design.couplings.gate_f)
    return sizer.case.crystal.frequency_hz / corner


def gate_resistance(design, device):
    fingers = getattr(design, f"{device}_fingers")
    width = getattr(design.stage, f"{device}_width_um")
    return stack.gate_resistance_ohm(width / fingers, fingers, design.stage.length_um)


def costliest(halved):
    # the halved device whose worst corner has the least margin, as (device, corner, margin)
    worst = [(device, *min(margins.items(), key=lambda item: item[1])) for device, margins in halved.items()]
    if not worst:
        raise SizerError("no halved device was predicted")
    return min(worst, key=lambda item: item[2])
