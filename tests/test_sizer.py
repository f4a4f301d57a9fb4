import copy
import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from begora import bias, pierce, predict, spice, stack
from begora.__main__ import main
from begora.limits import LimitsError, load_specs
from begora.predict import costliest, load_design
from begora.sizer import Sizer, least_first, write
from begora.sizes import SizerError, _figure
from begora.source import Source, source_gate, source_knee
from conftest import CASES, DECOUPLING_STEP_F, ROOT, SIZES, most_decoupling_f

LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"
CASE = CASES / "xtal_39m25.toml"


@pytest.fixture(scope="module")
def sizer(tmp_path_factory):
    return Sizer(CASE, LIMITS, ROOT / "build" / "tables", tmp_path_factory.mktemp("sizer"))


@pytest.fixture(scope="module")
def design():
    return load_design(SIZES)


@pytest.fixture(scope="module")
def figures(sizer, design):
    return predict.predict(sizer, design)


def rules(found):
    return sorted({rule for rule, _ in found})


def test_least_current_wins_in_either_order():
    small = stack.Stage(0.45, 200.0, 300.0)
    large = stack.Stage(0.45, 400.0, 600.0)
    for candidates in ([(31e-6, large), (30e-6, small)], [(30e-6, small), (31e-6, large)]):
        assert least_first(candidates)[0] == (30e-6, small)
    for candidates in ([(30e-6, small), (30.5e-6, large)], [(30.5e-6, large), (30e-6, small)]):
        assert least_first(candidates)[0][1] is small
    # equal currents go to the smaller devices
    for candidates in ([(30e-6, large), (30e-6, small)], [(30e-6, small), (30e-6, large)]):
        assert least_first(candidates)[0][1] is small


def test_committed_design_holds_every_rule(sizer, design, figures):
    assert predict.misses(sizer, design, figures) == []
    assert min(corner["margin"] for corner in figures.values()) >= 3.0


@pytest.mark.parametrize("corner, key, floor, vdd", [
    ("ss_cold", "source_vds_v", 0.25, 2.97),
    ("ss_cold", "low", 0.15, 2.82),
])
def test_headroom_just_past_each_floor(sizer, design, figures, corner, key, floor, vdd):
    for vds, missed in ((floor - 1e-4, True), (floor + 1e-4, False)):
        edited = copy.deepcopy(figures)
        if key == "low":
            edited[corner]["low"]["source_vds_v"] = vds
        else:
            edited[corner]["source_vds_v"] = vds
        found = [text for rule, text in predict.misses(sizer, design, edited) if rule == "headroom"]
        assert bool(found) == missed, (vds, found)
        if missed:
            assert f"{vdd:g} V" in found[0] and corner in found[0]


def test_knee_above_the_floor_sets_the_headroom(sizer, design, figures):
    edited = copy.deepcopy(figures)
    edited["ss_cold"]["source_knee_v"] = 0.33
    assert "headroom" in rules(predict.misses(sizer, design, edited))


@pytest.mark.parametrize("current, above", [(30.4e-6, False), (30.6e-6, True)])
def test_pushing_just_below_and_above_the_limit(sizer, design, current, above):
    # A source of L = 0.6 um, with a bias sized for it, gives the stack a gm change of about 3 % over the
    # supply. Its knee also misses the headroom at ss_cold, which this test leaves aside.
    source = Source(0.6, 320.0, 16)
    pushed = replace(design, current=current, source=source, bias=bias.size_bias(sizer, current, source))
    figures = predict.predict(sizer, pushed)
    worst = max(corner["pushing_ppm"] for corner in figures.values())
    assert worst == pytest.approx(1.0, abs=0.01)
    assert (worst > 1.0) == above
    assert ("pushing" in rules(predict.misses(sizer, pushed, figures))) == above


def small_signal_deck(sizer, point, couplings, source_gds):
    # the core's small-signal network written out element by element, with the board, C0 and a test current
    case = sizer.case
    count = len(point.stages)
    gates = ["out"] + [f"g{index}" for index in range(2, count + 1)]
    drains = ["drive"] + [f"d{index}" for index in range(2, count + 1)]
    tops = [f"r{index}" for index in range(1, count + 1)]
    bottoms = ["0"] + tops[:-1]
    lines = ["* small-signal core"]
    for index, stage in enumerate(point.stages):
        gate, drain, top, bottom = gates[index], drains[index], tops[index], bottoms[index]
        for name, device, source in (("n", stage.nmos, bottom), ("p", stage.pmos, top)):
            tag = f"{name}{index}"
            lines += [f"g{tag} {drain} {source} {gate} {source} {float(device.gm[0]):.9e}",
                      f"rds{tag} {drain} {source} {1 / float(device.gds[0]):.9e}",
                      f"cgd{tag} {gate} {drain} {float(device.cgd[0]):.9e}",
                      f"cgs{tag} {gate} {source} {float(device.cgg[0] - device.cgd[0]):.9e}",
                      f"cds{tag} {drain} {source} {float(device.cdd[0] - device.cgd[0]):.9e}"]
        lines += [f"rf{index} {gate} {drain} {couplings.feedback_ohm:.9e}",
                  f"rdiv{index} {top} {drain} {couplings.divider_ohm:.9e}",
                  f"cd{index} {top} 0 {couplings.decoupling_f:.9e}"]
        if index > 0:
            lines += [f"ccg{index} out {gate} {couplings.gate_f:.9e}", f"ccd{index} {drain} drive {couplings.drain_f:.9e}"]
    lines += [f"rsource {tops[-1]} 0 {1 / source_gds:.9e}",
              f"c1 out 0 {case.c1_f:.9e}", f"c2 drive 0 {case.c2_f:.9e}", f"c0 out drive {case.crystal.c0_f:.9e}",
              "itest drive out dc 0 ac 1",
              ".control", f"ac lin 1 {case.crystal.frequency_hz:.9e} {case.crystal.frequency_hz:.9e}",
              "let z = v(out) - v(drive)", f"let ceff = -1 / ({sizer.omega:.12e} * imag(z))", "print ceff",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_pushing_against_an_ngspice_ac(sizer, design, tmp_path):
    # the same small-signal network solved by ngspice, at each of the three supplies
    name = "ss_cold"
    couplings = predict.corner_couplings(sizer, design, name)
    crystal = sizer.case.crystal
    frequencies = []
    for index, (point, conductance) in enumerate(predict.supply_points(sizer, design, name)):
        folder = tmp_path / f"supply{index}"
        log = spice.run(small_signal_deck(sizer, point, couplings, conductance), folder, "core")
        ceff = spice.figures(log, ("ceff",), folder / "core.log")["ceff"]
        frequencies.append(pierce.oscillation_frequency(crystal.series_frequency_hz, crystal.cm_f, ceff))
    predicted = predict.corner_figures(sizer, design, name)["pushing_ppm"]
    assert pierce.spread_ppm(frequencies) == pytest.approx(predicted, rel=0.02)


def test_source_knee_against_ngspice(sizer, design, tmp_path):
    # the source at the gate that the model sets, swept in VSD by ngspice
    name = "ss_cold"
    corner = sizer.by_name[name]
    source = design.source
    vsg = float(source_gate(sizer.tables, name, source, design.current))
    knee = float(source_knee(sizer.tables, name, source, design.current))
    deck = "\n".join([
        "* source knee", *spice.mos_header(corner.process, corner.temp),
        f"vg 0 g dc {vsg:.6f}", "vd 0 d dc 0.1", f"xs d g 0 0 sg13_hv_pmos w={source.width_um:g}u "
        f"l={source.length_um:g}u ng={source.fingers}",
        ".control", "dc vd 0.05 2.0 0.001", f"meas dc full find i(vd) at = {vsg:.6f}",
        "let loss = i(vd) / full", "meas dc knee when loss = 0.99 cross = 1", ".endc", ".end"]) + "\n"
    found = spice.figures(spice.run(deck, tmp_path, "knee"), ("knee",), tmp_path / "knee.log")
    assert knee == pytest.approx(found["knee"], abs=0.01)


def test_impossible_case_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "sizes.toml"
    status = main(["size", str(CASES / "sizer" / "xtal_39m25_rm400.toml"), str(LIMITS), "--out", str(out),
                   "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    assert status == 1
    assert "core_current" in message and "100 uA" in message
    assert re_number(message) < 3.0
    assert not out.exists()


def re_number(message):
    # the best worst-corner margin that the message gives
    import re
    return float(re.search(r"margin reaches (\d+\.\d+)", message).group(1))


@pytest.mark.parametrize("name, case", [("xo39m25", "xtal_39m25.toml"), ("xo24m", "xtal_24m.toml")])
def test_rerun_gives_the_committed_bytes(tmp_path, name, case):
    # the sizes file names its inputs as given, so the run is made from the project's root
    import os
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        out, _ = write(f"tests/cases/{case}", f"signoff/{name}.limits.toml", tmp_path / "sizes.toml",
                       runs_folder=tmp_path / "runs")
    finally:
        os.chdir(here)
    assert out.read_bytes() == (ROOT / "designs" / name / "sizes.toml").read_bytes()


# numpy's dispatch and OpenBLAS's kernels at their baseline, as the Makefile holds them for the generators
HELD = {"NPY_DISABLE_CPU_FEATURES": "X86_V3 X86_V4 AVX512_ICL AVX512_SPR", "OPENBLAS_CORETYPE": "Nehalem",
        "OPENBLAS_NUM_THREADS": "1"}


def held_environment():
    return {key: value for key, value in os.environ.items() if key not in HELD} | HELD


def test_held_environment_is_the_makefiles_and_holds_the_baseline():
    line = [line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("HELD :=")][0]
    assert line == "HELD := " + " ".join(f'{key}="{value}"' if " " in value else f"{key}={value}"
                                         for key, value in HELD.items())
    probe = ("import numpy._core._multiarray_umath as umath; "
             "print(sorted(name for name in umath.__cpu_dispatch__ if umath.__cpu_features__.get(name)))")
    done = subprocess.run([sys.executable, "-c", probe], env=held_environment(), capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "[]", done.stderr


def test_rerun_at_baseline_dispatch_gives_the_committed_bytes(tmp_path):
    # stands in for a machine of another kind: the same sizer with numpy's SIMD paths held to the baseline
    out = tmp_path / "sizes.toml"
    command = [sys.executable, "-m", "begora", "size", "tests/cases/xtal_39m25.toml", "signoff/xo39m25.limits.toml",
               "--out", str(out), "--runs", str(tmp_path / "runs")]
    done = subprocess.run(command, cwd=ROOT, env=held_environment(), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == SIZES.read_bytes()


def test_missing_or_garbled_spec_fails(tmp_path):
    text = LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('name = "gm_margin_low"', 'name = "gm_margin_lowest"'))
    with pytest.raises(LimitsError, match="needs the min of \\[\\[spec\\]\\] gm_margin_low"):
        Sizer(CASE, path, ROOT / "build" / "tables", tmp_path / "runs")
    path.write_text(text.replace("max = 100.0", 'max = "100"'))
    with pytest.raises(LimitsError, match="core_current: max must be a number"):
        load_specs(path)
    path.write_text(text.replace('corners = ["ss_cold", "ss_hot", "sf_cold"]', 'corners = ["ss_cold", "nokit_hot"]'))
    with pytest.raises(LimitsError, match="nokit_hot"):
        load_specs(path)


def test_sizes_file_names_its_generator():
    assert SIZES.read_text().splitlines()[0].startswith("# Generated by begora size from tests/cases/xtal_39m25.toml")


def test_garbled_sizes_file_fails(tmp_path):
    from begora.sizes import SizerError
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("stack_current_ua", "stack_current"))
    with pytest.raises(SizerError, match="no stack_current_ua"):
        load_design(path)


# each corner rule just inside and just past its limit, on the committed design's own predictions
@pytest.mark.parametrize("key, inside, past, rule", [
    ("margin", 3.0001, 2.9999, "gm_margin"),
    ("core_ua", 99.99, 100.01, "core_current"),
    ("lowpass_hz", 99.9, 100.1, "low-pass"),
    ("pushing_ppm", 0.9999, 1.0001, "pushing"),
    ("slow_loop_cycles", 99.9, 100.1, "slow loop"),
    ("well_filter_cycles", 99.9, 100.1, "well filter"),
    ("divider_share", 0.00999, 0.01001, "divider"),
    ("well_swing", 0.1999, 0.2, "well swing"),
    ("well_bias_v", 0.4499, 0.4501, "well junction"),
])
def test_corner_rules_just_past_their_limits(sizer, design, figures, key, inside, past, rule):
    for value, missed in ((inside, False), (past, True)):
        edited = copy.deepcopy(figures)
        edited["ff_hot"][key] = value
        assert (rule in rules(predict.misses(sizer, design, edited))) == missed, (key, value)


def test_low_supply_margin_just_past_its_limit(sizer, design, figures):
    for value, missed in ((1.5001, False), (1.4999, True)):
        edited = copy.deepcopy(figures)
        edited["sf_cold"]["low"]["margin"] = value
        assert ("gm_margin_low" in rules(predict.misses(sizer, design, edited))) == missed


def test_design_rules_just_past_their_limits(sizer, design, figures):
    # the feedback loss at 2 % of Rm, the high-pass corner at 50 times below, and Rg * gm at 0.1
    lowest = min(sizer.scales.values())
    conductance = {}
    for target in (0.0199, 0.0201):
        low, high = 1e-9, 1e-3
        for _ in range(80):
            middle = math.sqrt(low * high)
            loss = stack.feedback_loss_ohm(sizer.case, sizer.omega, middle)
            low, high = (middle, high) if loss < target * 40.0 else (low, middle)
        conductance[target] = low
    for target, missed in ((0.0199, False), (0.0201, True)):
        resistor = design.count / conductance[target] / lowest
        edited = replace(design, couplings=replace(design.couplings, feedback_ohm=resistor))
        assert ("feedback loss" in rules(predict.misses(sizer, edited, figures))) == missed

    ratio = predict.high_pass_ratio(sizer, design)
    for factor, missed in ((50.01 / ratio, False), (49.99 / ratio, True)):
        edited = replace(design, couplings=replace(design.couplings, gate_f=design.couplings.gate_f * factor))
        assert ("gate coupling" in rules(predict.misses(sizer, edited, figures))) == missed

    # three NMOS fingers of 83.3 um give Rg * gm = 0.150, four of 62.5 um give 0.084
    for fingers, missed in ((4, False), (3, True)):
        edited = replace(design, nmos_fingers=fingers)
        assert ("gate resistance" in rules(predict.misses(sizer, edited, figures))) == missed


def test_mim_area_past_the_kit_is_a_miss(sizer, design, figures):
    # decoupling that fills the block's MIM area to just below and just past MIM.gR
    capacitance = most_decoupling_f(design)
    for missed, decoupling in ((False, capacitance), (True, capacitance + DECOUPLING_STEP_F)):
        edited = replace(design, couplings=replace(design.couplings, decoupling_f=decoupling))
        assert ("MIM area" in rules(predict.misses(sizer, edited, figures))) == missed


def test_largest_gm_is_picked_in_either_order():
    def point(values):
        stages = [stack.StagePoint(bottom_v=np.array([0.0]), nmos=device(value), pmos=device(0.0)) for value in values]
        return stack.StackPoint(current=np.array([1e-5]), stages=stages)

    def device(gm):
        zero = np.array([0.0])
        return stack.Device(vgs=zero, vsb=zero, gm=np.array([gm]), gds=zero, cgg=zero, cgd=zero, cdd=zero)

    assert float(stack.most_gm([point([1e-3, 2e-3]), point([1.5e-3, 0.5e-3])], "nmos")[0]) == 2e-3
    assert float(stack.most_gm([point([1.5e-3, 0.5e-3]), point([2e-3, 1e-3])], "nmos")[0]) == 2e-3


def test_missing_tables_fail(tmp_path):
    from begora.gmid import GmidError
    with pytest.raises(GmidError, match="no such table"):
        Sizer(CASE, LIMITS, tmp_path / "tables", tmp_path / "runs").search(2)


def stack_deck(sizer, design, name, vdd):
    # the two stages, the source and the well dividers as kit devices, with the source's gate at the bias's PBIAS
    corner = sizer.by_name[name]
    stage, source = design.stage, design.source
    vsg = bias.bias_point(sizer, design, name, vdd).gate_v
    divider = design.couplings.divider_ohm * sizer.scales[name]
    tap = design.divider_tap / 10
    lines = ["* the stack at one supply", *spice.mos_header(corner.process, corner.temp),
             f"vdd vdd 0 {vdd:g}", f"vg vdd g {vsg:.6f}",
             f"xs top g vdd vdd sg13_hv_pmos w={source.width_um:g}u l={source.length_um:g}u ng={source.fingers}"]
    rails = ["0", "mid", "top"]
    for index in range(design.count):
        bottom, top = rails[index], rails[index + 1]
        lines += [f"xn{index} d{index} g{index} {bottom} 0 sg13_hv_nmos w={stage.nmos_width_um:g}u "
                  f"l={stage.length_um:g}u ng={design.nmos_fingers}",
                  f"xp{index} d{index} g{index} {top} w{index} sg13_hv_pmos w={stage.pmos_width_um:g}u "
                  f"l={stage.length_um:g}u ng={design.pmos_fingers}",
                  f"rf{index} g{index} d{index} {design.couplings.feedback_ohm:.6g}",
                  f"ru{index} {top} w{index} {tap * divider:.6g}",
                  f"rl{index} w{index} d{index} {(1 - tap) * divider:.6g}"]
    lines += [".control", "op", "let current = -i(vdd)", "let vds = v(vdd) - v(top)", "print current vds",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_low_supply_headroom_against_ngspice(sizer, design, figures, tmp_path):
    # the binding corner: ss_cold at 2.82 V, where the model leaves the source 0.170 V
    log = spice.run(stack_deck(sizer, design, "ss_cold", 2.82), tmp_path, "stack")
    found = spice.figures(log, ("current", "vds"), tmp_path / "stack.log")
    low = figures["ss_cold"]["low"]
    assert found["vds"] == pytest.approx(low["source_vds_v"], abs=0.02)
    assert found["current"] * 1e6 == pytest.approx(low["current_ua"], rel=0.02)


def test_well_swing_against_ngspice(sizer, design, figures, tmp_path):
    # One stage's PMOS at its operating point at ss_cold, its drain driven and its gate and source held, with
    # CFBB from the well to the source and the divider's Thevenin resistance to the tap. As one finger the
    # device has the tables' junctions per um, and the model reads 31 % high, since it leaves out the gate-to-body
    # capacitance that also holds the well. Folded into its drawn fingers the drain shares diffusion, and the
    # swing is smaller still.
    name = "ss_cold"
    corner = sizer.by_name[name]
    point = stack.solve(sizer.tables, name, design.stage, design.count, np.array([design.current]), design.well)
    pmos = point.stages[0].pmos
    vsg, well = float(pmos.vgs[0]), float(-pmos.vsb[0])
    tap = design.divider_tap / 10
    thevenin = tap * (1 - tap) * design.couplings.divider_ohm * sizer.scales[name]
    swings = {}
    for fingers in (1, design.pmos_fingers):
        deck = "\n".join([
            "* well swing", *spice.mos_header(corner.process, corner.temp),
            f"vd d 0 dc {-vsg:.6f} ac 1", f"vg g 0 {-vsg:.6f}", f"vt t 0 {-well:.6f}",
            f"xp d g 0 w sg13_hv_pmos w={design.stage.pmos_width_um:g}u l={design.stage.length_um:g}u ng={fingers}",
            f"cf w 0 {design.filter_f:.6g}", f"rt w t {thevenin:.6g}",
            ".control", f"ac lin 1 {sizer.case.crystal.frequency_hz:g} {sizer.case.crystal.frequency_hz:g}",
            "let swing = mag(v(w))", "print swing", ".endc", ".end"]) + "\n"
        folder = tmp_path / f"fingers{fingers}"
        swings[fingers] = spice.figures(spice.run(deck, folder, "well"), ("swing",), folder / "well.log")["swing"]
    assert swings[1] <= figures[name]["well_swing"] <= 1.5 * swings[1]
    assert swings[design.pmos_fingers] < swings[1]


def test_costliest_halved_device_in_either_order():
    cheap = {"tt": 3.5, "ss_hot": 3.1}
    dear = {"tt": 3.6, "ss_hot": 2.9}
    for halved in ({"stage1_nmos": cheap, "stage2_pmos": dear}, {"stage2_pmos": dear, "stage1_nmos": cheap}):
        assert costliest(halved) == ("stage2_pmos", "ss_hot", 2.9)
    for margins in ({"tt": 2.8, "ss_hot": 3.0}, {"ss_hot": 3.0, "tt": 2.8}):
        assert costliest({"stage1_nmos": margins}) == ("stage1_nmos", "tt", 2.8)
    with pytest.raises(SizerError):
        costliest({})


def test_halved_device_against_ngspice(sizer, design, tmp_path):
    # the stage alone at its design current and a fixed well bias, by .op, with its NMOS at full and at
    # half width: the model's loss of gm must follow ngspice's within a fifth
    halved = replace(design.stage, nmos_width_um=design.stage.nmos_width_um / 2,
                     nmos_finger_um=design.stage.nmos_finger_um / 2)
    well = stack.WellBias(below_top_v=0.3)
    model = [float(stack.solve(sizer.tables, "ss_hot", stage, 1, np.array([design.current]), well).stages[0].nmos.gm[0])
             for stage in (design.stage, halved)]
    measured = []
    for width, folder in ((design.stage.nmos_width_um, "full"), (halved.nmos_width_um, "half")):
        deck = "\n".join([
            "* one NMOS diode at the design current", *spice.mos_header("ss", 80),
            f"i1 0 d dc {design.current:g}",
            f"xm d d 0 0 sg13_hv_nmos w={width:g}u l={design.stage.length_um:g}u ng={design.nmos_fingers}",
            ".control", "op", "let gm = @n.xm.nsg13_hv_nmos[gm]", "print gm", ".endc", ".end"]) + "\n"
        measured.append(spice.figures(spice.run(deck, tmp_path / folder), ("gm",), folder)["gm"])
    model_loss = 1 - model[1] / model[0]
    measured_loss = 1 - measured[1] / measured[0]
    assert model_loss == pytest.approx(measured_loss, rel=0.2)


@pytest.mark.parametrize("value, kind, text", [
    (0.035049, "pushing_ppm", "0.0350"),
    (0.035051, "pushing_ppm", "0.0351"),
    (3.0004999, "margin", "3.000"),
    (-0.00004, "margin", "0.0"),
    (55.149, "power_ua", "55.1"),
    (float("nan"), "stack_v", "nan"),
    ([1.2344, 1.2346], "stage_v", "[1.234, 1.235]"),
])
def test_figures_are_written_on_their_steps(value, kind, text):
    assert _figure(value, kind) == text


def test_a_figure_of_a_kind_without_a_step_fails():
    with pytest.raises(SizerError, match="no step is set for figures of kind nokit_ohm"):
        _figure(1.0, "nokit_ohm")


class LastPlaceDown:
    # numpy with every float64 exp and log one unit lower, as another machine's SIMD code may round them
    def __getattr__(self, name):
        return getattr(np, name)

    @staticmethod
    def exp(value):
        return np.nextafter(np.exp(value), -np.inf)

    @staticmethod
    def log(value):
        return np.nextafter(np.log(value), -np.inf)


def test_last_place_of_exp_and_log_moves_no_pushing_figure(sizer, design, figures, monkeypatch):
    # with the solve that stopped at 1 uV these moved by up to 0.4 %, which changed written digits
    from begora import gmid
    monkeypatch.setattr(stack, "np", LastPlaceDown())
    monkeypatch.setattr(gmid, "np", LastPlaceDown())
    for name in ("ss_hot", "ff_hot"):
        moved = predict.corner_figures(sizer, design, name)
        assert moved["pushing_ppm"] == pytest.approx(figures[name]["pushing_ppm"], rel=1e-8)
        assert moved["margin"] == pytest.approx(figures[name]["margin"], rel=1e-10)


def test_diode_solve_that_does_not_settle_fails(sizer, monkeypatch):
    from begora.gmid import RangeError
    monkeypatch.setattr(stack, "SOLVE_STEPS", 4)
    body = stack.Body(lambda v: 0 * v, fixed=True)
    with pytest.raises(RangeError, match="did not settle in 4 steps"):
        stack.diode(sizer.tables, stack.NMOS, "tt", 0.45, np.array([0.1e-6]), body)
