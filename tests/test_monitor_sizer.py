import math
import os
from dataclasses import replace

import pytest

from begora import brownout, matching, monitor_benches, spice
from begora.brownout import MonitorSizer, Prediction
from begora.files import read_toml
from begora.limits import LimitsError
from begora.sizes import SizerError, rhigh_ohm
from conftest import ROOT

LIMITS = ROOT / "signoff" / "bor.limits.toml"
MONITOR_SIZES = ROOT / "designs" / "bor" / "sizes.toml"

# the kit's pnpMPA emission coefficient, which sets the PNP's slope per decade
PNP_EMISSION = 1.015
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# the kit's typical rhigh
RHIGH_SHEET_OHM = 1360.0
RHIGH_NARROWING_UM = 0.04
RHIGH_HEAD_OHM_UM = 80.0


@pytest.fixture(scope="module")
def coefficients():
    table = read_toml(MONITOR_SIZES, ValueError, "sizes file")["matching"]
    return matching.Coefficients(table["nmos_avt_mv_um"], table["pmos_avt_mv_um"], table["rhigh_percent_um"],
                                 brownout.MATCHING_SAMPLES)


@pytest.fixture(scope="module")
def sizer(tmp_path_factory, coefficients):
    return MonitorSizer(LIMITS, tmp_path_factory.mktemp("devices"), coefficients)


def edited_limits(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "bor.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_rerun_gives_the_committed_bytes(tmp_path):
    # the sizes file names its limits as given, so the run is made from the project's root
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        out, _, _ = brownout.write("signoff/bor.limits.toml", tmp_path / "sizes.toml", tmp_path / "runs")
    finally:
        os.chdir(here)
    assert out.read_bytes() == MONITOR_SIZES.read_bytes()


def test_committed_sizes_are_the_sizers(sizer):
    sizes, budget = sizer.size()
    assert sizes == brownout.load_monitor(MONITOR_SIZES)
    assert budget.total_mv <= 1000 * (sizer.trip_high - sizer.trip_low) / 2


def test_unit_is_the_shortest_within_the_current_share(sizer):
    sizes, _ = sizer.size()
    allowed = brownout.CURRENT_SHARE * sizer.current_high - brownout.DELAY_RESERVE_UA * 1e-6
    shorter = sizer.candidate(sizes.unit_length_um - 1.0)
    assert sizer.most_current(sizer.candidate(sizes.unit_length_um)) <= allowed < sizer.most_current(shorter)


def test_current_limit_past_every_unit_fails(tmp_path, coefficients):
    # 0.3 uA, less than the reserve of the delay beside the reference at the longest unit
    path = edited_limits(tmp_path, "max = 2.0\n", "max = 0.3\n")
    with pytest.raises(SizerError, match="no unit up to"):
        MonitorSizer(path, tmp_path / "runs", coefficients).size()


def test_hysteresis_tap_is_the_least_that_holds(sizer):
    sizes, _ = sizer.size()
    least = min(item.hysteresis_v for item in sizer.predictions(sizes).values())
    assert least >= brownout.HYSTERESIS_FACTOR * sizer.hysteresis_low
    if sizes.hysteresis_units > 1:
        fewer = replace(sizes, hysteresis_units=sizes.hysteresis_units - 1)
        assert min(item.hysteresis_v for item in sizer.predictions(fewer).values()) < \
            brownout.HYSTERESIS_FACTOR * sizer.hysteresis_low


def test_larger_hysteresis_takes_more_units(tmp_path, coefficients, sizer):
    # 40 mV asks for 60 mV of predicted hysteresis, more than one unit of the tap gives
    sizes, _ = sizer.size()
    path = edited_limits(tmp_path, "min = 30.0\n", "min = 40.0\n")
    wider, _ = MonitorSizer(path, tmp_path / "runs", coefficients).size()
    assert wider.hysteresis_units > sizes.hysteresis_units


def test_window_narrower_than_the_budget_fails(tmp_path, coefficients):
    # a window of 2.93 to 3.01 V leaves 40 mV either side, less than the corner spread and mismatch
    path = edited_limits(tmp_path, "min = 2.82\nmax = 3.12\n", "min = 2.93\nmax = 3.01\n")
    with pytest.raises(SizerError, match="exceeds the half window of 40 mV"):
        MonitorSizer(path, tmp_path / "runs", coefficients).size()


def test_rising_trip_just_past_its_limit_fails(tmp_path, coefficients, sizer):
    sizes, budget = sizer.size()
    highest = max(item.rise_v + (budget.mismatch_mv + budget.sizer_mv) / 1000 * item.rise_v / item.fall_v
                  for item in sizer.predictions(sizes).values())
    past = edited_limits(tmp_path, "max = 3.25\n", f"max = {math.floor(highest * 1000 - 1) / 1000:.3f}\n")
    with pytest.raises(SizerError, match="the rising trip reaches"):
        MonitorSizer(past, tmp_path / "past", coefficients).size()
    inside = edited_limits(tmp_path, "max = 3.25\n", f"max = {math.ceil(highest * 1000 + 1) / 1000:.3f}\n")
    assert MonitorSizer(inside, tmp_path / "inside", coefficients).size()[0] == sizes


@pytest.mark.parametrize("order", [(0.8e-6, 1.3e-6), (1.3e-6, 0.8e-6)])
def test_most_current_is_picked_in_either_order(sizer, order):
    first, second = order
    found = {"tt": Prediction(1e-7, 1.17, 2.97, 3.02, first, 0.5e-6),
             "ss_hot": Prediction(1e-7, 1.17, 2.97, 3.02, 0.4e-6, second)}
    stub = replace_predictions(sizer, found)
    assert stub.most_current(None) == max(order)


def replace_predictions(sizer, found):
    stub = MonitorSizer.__new__(MonitorSizer)
    stub.__dict__.update(sizer.__dict__)
    stub.predictions = lambda sizes: found
    return stub


def test_missing_or_garbled_spec_fails(tmp_path, coefficients):
    path = edited_limits(tmp_path, 'name = "trip_fall"\n', 'name = "trip_falling"\n')
    with pytest.raises(LimitsError, match="needs the min of \\[\\[spec\\]\\] trip_fall"):
        MonitorSizer(path, tmp_path / "runs", coefficients)
    path = edited_limits(tmp_path, "min = 30.0\n", 'min = "30"\n')
    with pytest.raises(LimitsError, match="hysteresis"):
        MonitorSizer(path, tmp_path / "runs", coefficients)


def test_pnp_slope_against_the_models_emission(sizer):
    # the characterised slope per e-fold of current is n k T / q of the kit's pnpMPA at 27 C
    slope = sizer.character["tt"].pnp_slope_v
    assert slope == pytest.approx(PNP_EMISSION * BOLTZMANN_OVER_CHARGE * 300.15, rel=0.01)


def unit_by_hand(length_um):
    # The kit's rhigh model narrows the drawn width twice by 0.04 um, once in its subcircuit and once by the
    # model's xw, and adds 80 ohm um of head resistance at each end. Its xschem formula narrows it once and
    # reads about 9 % low at 0.5 um.
    return RHIGH_SHEET_OHM * length_um / (brownout.UNIT_WIDTH_UM - 2 * RHIGH_NARROWING_UM) \
        + 2 * RHIGH_HEAD_OHM_UM / brownout.UNIT_WIDTH_UM


def test_unit_against_the_kits_model_by_hand(sizer):
    sizes = brownout.load_monitor(MONITOR_SIZES)
    found = sizer.character["tt"].unit_ohm(sizes.unit_length_um)
    assert found == pytest.approx(unit_by_hand(sizes.unit_length_um), rel=0.01)
    assert found > 1.05 * rhigh_ohm(brownout.UNIT_WIDTH_UM, sizes.unit_length_um)


def test_reference_current_by_hand(sizer):
    # delta-VBE of a unit against eight units, over R1, at tt
    sizes = brownout.load_monitor(MONITOR_SIZES)
    hand = PNP_EMISSION * BOLTZMANN_OVER_CHARGE * 300.15 * math.log(8) / (sizes.r1_units
                                                                          * unit_by_hand(sizes.unit_length_um))
    assert sizer.predictions(sizes)["tt"].reference_current_a == pytest.approx(hand, rel=0.03)


def test_sizes_file_names_its_generator():
    assert MONITOR_SIZES.read_text().splitlines()[0].startswith(
        "# Generated by begora size-monitor from signoff/bor.limits.toml")


def test_prediction_at_tt_against_the_benches(tmp_path):
    # the sizer's falling trip within its share of the budget, and its GOOD-high current within 5 %
    predicted = read_toml(MONITOR_SIZES, ValueError, "sizes file")["corner"]["tt"]
    cell = brownout.spice_subcircuit(brownout.load_monitor(MONITOR_SIZES))
    header = ["* the monitor at tt", *spice.mos_header("tt", 27), ".lib cornerRES.lib res_typ",
              ".lib cornerHBT.lib hbt_typ", ".param vdd=3.3", cell]
    source = "designs/bor/sizes.toml"
    trip = spice.run("\n".join(header) + monitor_benches.trip_deck(source).split("\n", 1)[1], tmp_path / "trip")
    fall = spice.figures(trip, ("fall_v",), tmp_path / "trip")["fall_v"]
    assert abs(fall - predicted["trip_fall_v"]) <= brownout.SIZER_SHARE_MV / 1000, (
        f"the bench's {fall:.4f} V against the sizer's {predicted['trip_fall_v']:.4f} V")
    monitor = spice.run("\n".join(header) + monitor_benches.monitor_deck(source).split("\n", 1)[1],
                        tmp_path / "monitor")
    high = spice.figures(monitor, ("monitor_ua",), tmp_path / "monitor")["monitor_ua"]
    assert high == pytest.approx(predicted["current_high_ua"], rel=0.05)
