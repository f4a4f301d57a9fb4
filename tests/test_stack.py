import math
import tomllib

import numpy as np
import pytest

from begora import gmid, pierce, stack
from begora.case import load_case
from begora.limits import load_corners
from begora.sizes import load_stage
from conftest import CASES, ROOT, SIZES

LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"
CORNERS = load_corners(LIMITS)
BENCH = CASES / "stack" / "xo39m25_stack_bench.toml"
CASE = load_case(CASES / "xtal_39m25.toml")
OMEGA = 2 * math.pi * CASE.crystal.frequency_hz


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(ROOT / "build" / "tables", CORNERS)


def device(gm, cgg, cgd, cdd, gds=0.0):
    values = {"gm": gm, "gds": gds, "cgg": cgg, "cgd": cgd, "cdd": cdd}
    return stack.Device(vgs=np.array([1.0]), vsb=np.array([0.0]),
                        **{name: np.array([value]) for name, value in values.items()})


def ideal_stack(count, gm=1e-3, cgg=1e-12, cgd=0.1e-12, cdd=0.3e-12):
    stages = [stack.StagePoint(bottom_v=np.array([0.0]), nmos=device(gm, cgg, cgd, cdd),
                               pmos=device(gm, cgg, cgd, cdd)) for _ in range(count)]
    return stack.StackPoint(current=np.array([30e-6]), stages=stages)


def test_bench_figures_belong_to_the_committed_stage():
    # the extracted figures below were measured on this stage; a new stage needs the stack bench again
    assert tomllib.loads(BENCH.read_text())["stage"] == tomllib.loads(SIZES.read_text())["xo_amp"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_model_against_the_drawn_stage(tables, corner):
    measured = tomllib.loads(BENCH.read_text())[corner]
    model = stack.stack_bench(tables, corner, stack.stage_from_sizes(load_stage(SIZES)))
    assert model["stack_v"][0] == pytest.approx(measured["stack_30u_fb400_v"], abs=0.06)
    assert model["stack_v"][1] == pytest.approx(measured["stack_40u_fb400_v"], abs=0.06)
    assert model["gm_bottom_ms"] == pytest.approx(measured["gm_bottom_40u_fb400_ms"], rel=0.1)
    assert model["gm_upper_ms"] == pytest.approx(measured["gm_upper_40u_fb400_ms"], rel=0.1)


def test_one_stage_as_a_pi_network():
    # gate-to-source caps on OUT, drain caps on DRIVE, the overlaps and the resistor across
    couplings = stack.Couplings(gate_f=0.0, drain_f=0.0, decoupling_f=1e-6, feedback_ohm=1e6)
    pin = stack.pins(stack.core_admittance(ideal_stack(1), couplings, OMEGA), OMEGA)
    assert float(pin.gm[0]) == pytest.approx(2e-3 - 1e-6, rel=1e-5)
    assert float(pin.c1_f[0]) == pytest.approx(2 * 0.9e-12, rel=1e-5)
    assert float(pin.c2_f[0]) == pytest.approx(2 * 0.2e-12, rel=1e-5)
    assert float(pin.c3_f[0]) == pytest.approx(2 * 0.1e-12, rel=1e-5)


def test_stacked_stages_add_their_transconductance():
    # paper, eq. 3, once the coupling and decoupling capacitors are large
    couplings = stack.Couplings(gate_f=1.0, drain_f=1.0, decoupling_f=1.0, feedback_ohm=1e12)
    for count in (1, 2, 3):
        pin = stack.pins(stack.core_admittance(ideal_stack(count), couplings, OMEGA), OMEGA)
        assert float(pin.gm[0]) == pytest.approx(count * 2e-3, rel=1e-6)


def test_gate_coupling_divides_the_upper_gate():
    # CCG in series with the upper stage's 2 pF of gate: gm of that stage falls to CCG / (CCG + 1.8 pF)
    couplings = stack.Couplings(gate_f=18e-12, drain_f=1.0, decoupling_f=1.0, feedback_ohm=1e12)
    pin = stack.pins(stack.core_admittance(ideal_stack(2), couplings, OMEGA), OMEGA)
    upper = (float(pin.gm[0]) - 2e-3) / 2e-3
    assert upper == pytest.approx(18 / (18 + 1.8 + 0.2), rel=0.01)


def test_margin_by_hand():
    couplings = stack.Couplings(gate_f=0.0, drain_f=0.0, decoupling_f=1e-6, feedback_ohm=1e15)
    y = stack.core_admittance(ideal_stack(1), couplings, OMEGA)
    c1, c2, c0 = 12e-12 + 1.8e-12, 15e-12 + 0.4e-12, 1.5e-12 + 0.2e-12
    critical = OMEGA ** 2 * 40.0 * (c1 * c2 + c0 * (c1 + c2)) ** 2 / (c1 * c2)
    assert float(stack.margin(CASE, y, OMEGA)[0]) == pytest.approx(2e-3 / critical, rel=1e-6)


def test_frequency_matches_the_ideal_transconductor():
    # the nodal path through the pin impedance against pierce.py's Ceff for a pure gm
    gm = 2e-3
    y = np.array([[[0, 0], [gm, 0]]], dtype=complex)
    ceff = pierce.series_capacitance(gm, OMEGA, CASE.c1_f, CASE.c2_f, CASE.crystal.c0_f)
    expected = pierce.oscillation_frequency(CASE.crystal.series_frequency_hz, CASE.crystal.cm_f, ceff)
    assert float(stack.frequency_hz(CASE, y, OMEGA)[0]) == pytest.approx(expected, rel=1e-12)


def test_feedback_loss_by_hand():
    # a conductance G across the pins adds G / (omega Cs)^2 in series, Cs = C0 + C1 C2 / (C1 + C2)
    conductance = 2e-6
    series = CASE.crystal.c0_f + CASE.c1_f * CASE.c2_f / (CASE.c1_f + CASE.c2_f)
    hand = conductance / (OMEGA * series) ** 2
    assert stack.feedback_loss_ohm(CASE, OMEGA, conductance) == pytest.approx(hand, rel=0.01)


def test_slowest_time_constant_by_hand():
    # OUT and DRIVE with the resistor between them and gm, gds from DRIVE: a quadratic in s
    gm, gds, resistor = 1e-3, 2e-5, 1e6
    point = stack.StackPoint(current=np.array([1e-5]), stages=[stack.StagePoint(
        bottom_v=np.array([0.0]), nmos=device(gm, 0.0, 0.0, 0.0, gds), pmos=device(0.0, 0.0, 0.0, 0.0))])
    # the PMOS is absent, so its TOP settles through the source alone, far faster than the loop
    couplings = stack.Couplings(gate_f=0.0, drain_f=0.0, decoupling_f=1e-15, feedback_ohm=resistor)
    network = stack.core_network(point, couplings, OMEGA, source_gds=1e-3)
    c0 = CASE.crystal.c0_f
    c11, c22, c12 = CASE.c1_f + c0, CASE.c2_f + c0, -c0
    g = 1 / resistor
    g11, g12, g21, g22 = g, -g, gm - g, gds + g
    a = c11 * c22 - c12 * c12
    b = g11 * c22 + g22 * c11 - g12 * c12 - g21 * c12
    c = g11 * g22 - g12 * g21
    roots = np.roots([a, b, c])
    hand = 1 / np.min(-roots.real)
    assert float(stack.slowest_time_constant(network, CASE, OMEGA)[0]) == pytest.approx(hand, rel=1e-6)


def test_gate_resistance_by_hand():
    # 7 ohm/sq x 62.5 um / 0.45 um / 3 for one end, over 4 fingers
    assert stack.gate_resistance_ohm(62.5, 4, 0.45) == pytest.approx(7 * 62.5 / 0.45 / 3 / 4)


def test_width_shift_against_ngspice(tables, tmp_path):
    # two diode-connected NMOS at the same density, 10 um and 62.5 um fingers, at ss_cold
    corner = next(corner for corner in CORNERS if corner.name == "ss_cold")
    density = 0.13e-6
    deck = "\n".join([
        "* finger-width check", ".lib cornerMOShv.lib mos_ss", f".temp {corner.temp:g}",
        f"ia 0 a dc {density * 10:g}", "xa a a 0 0 sg13_hv_nmos w=10u l=0.45u ng=1",
        f"ib 0 b dc {density * 62.5:g}", "xb b b 0 0 sg13_hv_nmos w=62.5u l=0.45u ng=1",
        ".control", "op", "let shift = v(b) - v(a)", "print shift", ".endc", ".end"]) + "\n"
    from begora import spice
    found = spice.figures(spice.run(deck, tmp_path, "width"), ("shift",), tmp_path / "width.log")
    model = float(tables.width_shift(stack.NMOS, "ss_cold", 0.45, 62.5, density))
    assert model == pytest.approx(found["shift"], abs=0.002)


def test_upper_body_beyond_the_tables_fails(tables):
    stage = stack.Stage(0.45, 250.0, 375.0)
    with pytest.raises(gmid.RangeError, match="upper NMOS body lies"):
        stack.solve(tables, "ss_cold", stage, 4, np.array([30e-6]), stack.WellBias(fraction=0.8))
    loose = stack.solve(tables, "ss_cold", stage, 4, np.array([30e-6]), stack.WellBias(fraction=0.8), strict=False)
    assert not np.isfinite(loose.voltage[0])


def test_current_beyond_the_forward_bias_fails(tables):
    # with 0.8 of VSG on the well the tables end at 0.625 V of VSG, which 30 uA through 10 um cannot stay under
    stage = stack.Stage(0.45, 250.0, 10.0)
    stack.solve(tables, "tt", stage, 1, np.array([20e-6]), stack.WellBias(fraction=0.8))
    with pytest.raises(gmid.RangeError, match="cannot carry"):
        stack.solve(tables, "tt", stage, 1, np.array([30e-6]), stack.WellBias(fraction=0.8))


def test_committed_comparison_is_current(tmp_path):
    import subprocess
    import sys
    out = tmp_path / "model.rst"
    subprocess.run([sys.executable, str(ROOT / "studies" / "stack_model" / "compare.py"), "--out", str(out)],
                   check=True, capture_output=True, cwd=ROOT)
    assert out.read_text() == (ROOT / "doc" / "generated" / "xo39m25_stack_model.rst").read_text()
