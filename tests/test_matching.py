import math

import pytest

from begora import matching, spice


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return matching.measure(tmp_path_factory.mktemp("matching"))


def test_spread_is_about_the_sample_mean():
    assert matching.spread([1.01, 1.02, 1.03]) == pytest.approx(0.01, rel=1e-9)
    assert matching.spread([-4.0, -5.0, -6.0]) == pytest.approx(1.0, rel=1e-12)


def test_spread_of_unequal_values_in_both_orders():
    values = [0.2, 3.5, 1.1, 7.0]
    assert matching.spread(values) == pytest.approx(matching.spread(values[::-1]), rel=1e-12)
    assert matching.spread(values) == pytest.approx(math.sqrt(27.69 / 3), rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [math.inf, 1.0]])
def test_spread_of_too_few_or_broken_values_fails(values):
    with pytest.raises(matching.MatchingError):
        matching.spread(values)


def test_sigma_and_area_are_inverse():
    assert matching.sigma_for_area(5.0, 25.0) == pytest.approx(1.0, rel=1e-12)
    assert matching.area_for_sigma(5.0, 1.0) == pytest.approx(25.0, rel=1e-12)
    for coefficient, area in ((7.0, 100.0), (4.5, 4.0), (5.2, 0.5 * 20)):
        sigma = matching.sigma_for_area(coefficient, area)
        assert matching.area_for_sigma(coefficient, sigma) == pytest.approx(area, rel=1e-12)


def test_sigma_and_area_refuse_zero():
    with pytest.raises(matching.MatchingError):
        matching.sigma_for_area(5.0, 0.0)
    with pytest.raises(matching.MatchingError):
        matching.area_for_sigma(5.0, 0.0)


def test_pelgrom_fit_of_exact_points():
    points = [(100.0, 7.0 / 10), (4.0, 7.0 / 2)]
    assert matching.pelgrom(points) == pytest.approx(7.0, rel=1e-12)
    assert matching.pelgrom(points[::-1]) == pytest.approx(7.0, rel=1e-12)


def _log(seeds, skip=None, value="7.0e-01"):
    lines = []
    for seed in seeds:
        for name in matching.figure_names():
            if (seed, name) != skip:
                lines.append(f"sample {seed} {name} = {value if (seed, name) == (2, 'tap1') else '7.0e-01'}")
    return "\n".join(lines) + "\n"


def test_parse_reads_each_sample():
    found = matching.parse(_log([1, 2]), [1, 2], "samples.log")
    assert sorted(found) == [1, 2]
    assert found[2]["n0a"] == 0.7


def test_missing_figure_names_the_sample():
    with pytest.raises(spice.SpiceError, match="sample 2 has no p1b in samples.log"):
        matching.parse(_log([1, 2, 3], skip=(2, "p1b")), [1, 2, 3], "samples.log")


def test_garbled_figure_names_the_sample():
    with pytest.raises(spice.SpiceError, match="sample 2 has tap1 = 0.7V in samples.log, not a number"):
        matching.parse(_log([1, 2], value="0.7V"), [1, 2], "samples.log")


def test_coefficients_of_the_kit(measured, tmp_path):
    found = matching.coefficients(tmp_path / "again")
    message = "; ".join(found.lines())
    assert found == matching.fit(measured), message
    assert found.samples == 30, message
    assert 2 < found.nmos_avt_mv_um < 20, message
    assert 2 < found.pmos_avt_mv_um < 20, message
    assert 0.1 < found.rhigh_percent_um < 10, message

    # a sample is set by its seed alone, whichever process runs it
    assert matching.measure(tmp_path / "part", samples=3, first_seed=2) == measured[1:4], message


def test_one_device_against_the_pair(measured):
    # the larger NMOS: one device's spread about its own mean, against the pair's difference
    single = [sample["n0a"] * 1e3 for sample in measured]
    pair = [(sample["n0a"] - sample["n0b"]) * 1e3 for sample in measured]
    alone = matching.spread(single) * math.sqrt(2)
    together = matching.spread(pair)
    assert alone == pytest.approx(together, rel=0.3), f"one device {alone:.3f} mV, pair {together:.3f} mV"
