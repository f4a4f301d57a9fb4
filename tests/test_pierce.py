import math

import pytest

from begora import pierce
from begora.case import load_case
from conftest import CASES

CASE = load_case(CASES / "xtal_39m25.toml")
OMEGA = 2 * math.pi * CASE.crystal.frequency_hz
BOARD = dict(omega=OMEGA, c1=CASE.c1_f, c2=CASE.c2_f, c0=CASE.crystal.c0_f)


def critical():
    return pierce.critical_gm(OMEGA, CASE.crystal.rm_ohm, CASE.c1_f, CASE.c2_f, CASE.crystal.c0_f)


def test_critical_gm_by_hand():
    # (2 pi 39.25 MHz)^2 x 40 ohm x (180 + 1.5 x 27)^2 pF^4 / 180 pF^2
    assert critical() == pytest.approx(0.6571e-3, rel=1e-3)


def test_critical_gm_without_shunt_capacitance():
    # with C0 = 0 the equation falls to omega^2 Rm C1 C2
    small = pierce.critical_gm(OMEGA, 40.0, 2e-12, 3e-12, 0.0)
    assert small == pytest.approx(OMEGA ** 2 * 40.0 * 6e-24, rel=1e-12)


def test_series_capacitance_by_hand():
    # with gm = 0 the motional arm sees C0 beside C1 in series with C2: 1.5 + 12 x 15 / 27 pF
    assert pierce.series_capacitance(0.0, **BOARD) == pytest.approx(8.167e-12, rel=1e-3)
    assert pierce.series_capacitance(3 * critical(), **BOARD) == pytest.approx(8.061e-12, rel=1e-3)


def test_real_part_of_the_pin_impedance_is_eq_2():
    for margin in (0.5, 1.0, 3.0, 10.0):
        gm = margin * critical()
        assert pierce.pin_impedance(gm, **BOARD).real == pytest.approx(
            pierce.negative_resistance(gm, **BOARD), rel=1e-9)


def test_negative_resistance_at_the_critical_gm_is_rm():
    # eq. 2 holds gm^2 C0^2 in its denominator, which the critical-gm equation leaves out
    assert pierce.negative_resistance(critical(), **BOARD) == pytest.approx(-CASE.crystal.rm_ohm, rel=1e-3)
    assert pierce.negative_resistance(3 * critical(), **BOARD) < -2.9 * CASE.crystal.rm_ohm


def test_frequency_at_no_gm_by_hand():
    series = CASE.crystal.series_frequency_hz
    frequency = pierce.oscillation_frequency(series, CASE.crystal.cm_f, pierce.series_capacitance(0.0, **BOARD))
    assert frequency == pytest.approx(series * math.sqrt(1 + 4e-15 / 8.1667e-12), rel=1e-9)


def spread(frequency_of):
    gm = 3 * critical()
    return pierce.spread_ppm(frequency_of(gm * scale) for scale in (0.97, 1.0, 1.03))


def test_core_admittance_reads_pushing_several_times_too_large():
    series, cm, c0 = CASE.crystal.series_frequency_hz, CASE.crystal.cm_f, CASE.crystal.c0_f

    def right(gm):
        return pierce.oscillation_frequency(series, cm, pierce.series_capacitance(gm, **BOARD))

    def load_from_core_admittance(gm):
        core = pierce.pin_impedance(gm, OMEGA, CASE.c1_f, CASE.c2_f, 0.0)
        load = (1 / core).imag / OMEGA
        return series * (1 + cm / (2 * (c0 + load)))

    # the design review's figures, 0.38 ppm against 2.04 ppm at a margin of 3 and 3 % of gm
    assert spread(right) == pytest.approx(0.384, abs=0.005)
    assert spread(load_from_core_admittance) == pytest.approx(2.04, abs=0.01)
    assert spread(load_from_core_admittance) > 4 * spread(right)


def test_series_capacitance_of_the_core_alone_hides_pushing():
    series, cm, c0 = CASE.crystal.series_frequency_hz, CASE.crystal.cm_f, CASE.crystal.c0_f

    def core_alone(gm):
        core = pierce.pin_impedance(gm, OMEGA, CASE.c1_f, CASE.c2_f, 0.0)
        return pierce.oscillation_frequency(series, cm, c0 - 1 / (OMEGA * core.imag))

    assert spread(core_alone) < 1e-6


@pytest.mark.parametrize("frequencies", [[], [39.25e6]])
def test_spread_needs_two_frequencies(frequencies):
    with pytest.raises(ValueError, match="at least two"):
        pierce.spread_ppm(frequencies)


def test_spread_takes_the_extremes_in_any_order():
    assert pierce.spread_ppm([1e6 + 2, 1e6, 1e6 + 1]) == pytest.approx(2.0)
    assert pierce.spread_ppm([1e6, 1e6 + 1, 1e6 + 2]) == pytest.approx(2.0)
