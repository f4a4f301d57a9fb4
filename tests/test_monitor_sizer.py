import math
import os
import re
from dataclasses import replace

import pytest

from begora import brownout, matching, monitor_benches, spice
from begora.brownout import MonitorSizer, Prediction
from begora.files import read_toml
from begora.limits import LimitsError, load_corners
from begora.sizes import SizerError, rhigh_ohm
from conftest import ROOT

LIMITS = ROOT / "signoff" / "bor.limits.toml"
MONITOR_SIZES = ROOT / "designs" / "bor" / "sizes.toml"
CORNER_NAMES = tuple(corner.name for corner in load_corners(LIMITS))

# the kit's pnpMPA emission coefficient, which sets the PNP's slope per decade
PNP_EMISSION = 1.015
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# the kit's typical rhigh
RHIGH_SHEET_OHM = 1360.0
RHIGH_NARROWING_UM = 0.04
RHIGH_HEAD_OHM_UM = 80.0

# the delay at tt, from the last time the timer leaves its reset to HOLD's fall, on a ramp of the whole cell
DELAY_RAMP_S = 10e-6
DELAY_STEP_S = 10e-9
DELAY_WINDOW = 1.5
TIMER_LEFT_V = 0.01
DELAY_TOLERANCE = 0.2


@pytest.fixture(scope="module")
def coefficients():
    table = read_toml(MONITOR_SIZES, ValueError, "sizes file")["matching"]
    return matching.Coefficients(table["nmos_avt_mv_um"], table["pmos_avt_mv_um"], table["rhigh_percent_um"],
                                 brownout.MATCHING_SAMPLES)


@pytest.fixture(scope="module")
def sizer(tmp_path_factory, coefficients):
    return MonitorSizer(LIMITS, tmp_path_factory.mktemp("devices"), coefficients)


@pytest.fixture(scope="module")
def sized(sizer):
    # the sizer's choice, with the settling from its one run of the whole cell
    settlings = []
    run = brownout.settling_time

    def kept(*arguments):
        settlings.append(run(*arguments))
        return settlings[-1]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(brownout, "settling_time", kept)
        sizes, budget = sizer.size()
    assert len(settlings) == 1
    return sizes, budget, settlings[0]


def stub_settling(monkeypatch, seconds):
    monkeypatch.setattr(brownout, "settling_time", lambda sizes, corner, folder: seconds)


@pytest.fixture
def settled(monkeypatch, sized):
    # Sizers on edited limits take the settling of the sizer's own run, each of which would otherwise run the
    # whole cell for about 30 s. The limits edited here change no corner.
    stub_settling(monkeypatch, sized[2])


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


def test_committed_sizes_are_the_sizers(sizer, sized):
    sizes, budget, _ = sized
    assert sizes == brownout.load_monitor(MONITOR_SIZES)
    assert budget.total_mv <= 1000 * (sizer.trip_high - sizer.trip_low) / 2


def test_unit_is_the_shortest_within_the_current_share(sizer, sized):
    sizes, _, _ = sized
    allowed = brownout.CURRENT_SHARE * sizer.current_high - brownout.DELAY_RESERVE_UA * 1e-6
    shorter = sizer.candidate(sizes.unit_length_um - 1.0)
    assert sizer.most_current(sizer.candidate(sizes.unit_length_um)) <= allowed < sizer.most_current(shorter)


def test_current_limit_past_every_unit_fails(tmp_path, coefficients):
    # 0.3 uA, less than the reserve of the delay beside the reference at the longest unit
    path = edited_limits(tmp_path, "max = 2.0\n", "max = 0.3\n")
    with pytest.raises(SizerError, match="no unit up to"):
        MonitorSizer(path, tmp_path / "runs", coefficients).size()


def test_hysteresis_tap_is_the_least_that_holds(sizer, sized):
    sizes, _, _ = sized
    least = min(item.hysteresis_v for item in sizer.predictions(sizes).values())
    assert least >= brownout.HYSTERESIS_FACTOR * sizer.hysteresis_low
    if sizes.hysteresis_units > 1:
        fewer = replace(sizes, hysteresis_units=sizes.hysteresis_units - 1)
        assert min(item.hysteresis_v for item in sizer.predictions(fewer).values()) < \
            brownout.HYSTERESIS_FACTOR * sizer.hysteresis_low


def test_larger_hysteresis_takes_more_units(tmp_path, coefficients, sized, settled):
    # 40 mV asks for 60 mV of predicted hysteresis, more than one unit of the tap gives
    sizes, _, _ = sized
    path = edited_limits(tmp_path, "min = 30.0\n", "min = 40.0\n")
    wider, _ = MonitorSizer(path, tmp_path / "runs", coefficients).size()
    assert wider.hysteresis_units > sizes.hysteresis_units


def test_window_narrower_than_the_budget_fails(tmp_path, coefficients):
    # a window of 2.93 to 3.01 V leaves 40 mV either side, less than the corner spread and mismatch
    path = edited_limits(tmp_path, "min = 2.82\nmax = 3.12\n", "min = 2.93\nmax = 3.01\n")
    with pytest.raises(SizerError, match="exceeds the half window of 40 mV"):
        MonitorSizer(path, tmp_path / "runs", coefficients).size()


def test_rising_trip_just_past_its_limit_fails(tmp_path, coefficients, sizer, sized, settled):
    sizes, budget, _ = sized
    highest = max(item.rise_v + (budget.mismatch_mv + budget.sizer_mv) / 1000 * item.rise_v / item.fall_v
                  for item in sizer.predictions(sizes).values())
    past = edited_limits(tmp_path, "max = 3.25\n", f"max = {math.floor(highest * 1000 - 1) / 1000:.3f}\n")
    with pytest.raises(SizerError, match="the rising trip reaches"):
        MonitorSizer(past, tmp_path / "past", coefficients).size()
    inside = edited_limits(tmp_path, "max = 3.25\n", f"max = {math.ceil(highest * 1000 + 1) / 1000:.3f}\n")
    assert MonitorSizer(inside, tmp_path / "inside", coefficients).size()[0] == sizes


@pytest.mark.parametrize("order, most", [((0.8e-6, 1.3e-6), 1.2e-6), ((1.3e-6, 0.8e-6), 1.25e-6)])
def test_most_current_is_picked_in_either_order(sizer, order, most):
    # each current less the delay's in that state, 0.05 uA with GOOD high and 0.1 uA with GOOD low
    first, second = order
    found = {"tt": Prediction(1e-7, 1.17, 2.97, 3.02, first, 0.5e-6, 0.05e-6, 0.1e-6, 3e-4),
             "ss_hot": Prediction(1e-7, 1.17, 2.97, 3.02, 0.4e-6, second, 0.05e-6, 0.1e-6, 2e-4)}
    stub = replace_predictions(sizer, found)
    assert stub.most_current(None) == pytest.approx(most, rel=1e-12)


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
              ".lib cornerHBT.lib hbt_typ", ".lib cornerCAP.lib cap_typ", ".param vdd=3.3", cell]
    source = "designs/bor/sizes.toml"
    trip = spice.run("\n".join(header) + monitor_benches.trip_deck(source).split("\n", 1)[1], tmp_path / "trip")
    fall = spice.figures(trip, ("fall_v",), tmp_path / "trip")["fall_v"]
    assert abs(fall - predicted["trip_fall_v"]) <= brownout.SIZER_SHARE_MV / 1000, (
        f"the bench's {fall:.4f} V against the sizer's {predicted['trip_fall_v']:.4f} V")
    reading = brownout.load_monitor(MONITOR_SIZES).reading_us * 1e-6
    monitor = spice.run("\n".join(header) + monitor_benches.monitor_deck(source, reading).split("\n", 1)[1],
                        tmp_path / "monitor")

    # the first reading is from above the supply, with GOOD high
    readings, goods = printed(monitor, "monitor_ua"), printed(monitor, "good_v")
    assert readings and goods, f"{tmp_path / 'monitor'} printed no reading from above the supply"
    assert goods[0] > 0.9 * 3.3
    assert readings[0] == pytest.approx(predicted["current_high_ua"], rel=0.05)


def printed(log, name):
    # every value that a log prints under a name, in order
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", log, re.M)]


@pytest.mark.parametrize("value, expected", [(1.0499, 0.0), (1.0501, 1.0), (0.9501, 0.0), (0.9499, 1.0)])
def test_settling_just_inside_and_just_outside_the_tolerance(value, expected):
    assert brownout.settled_after([0.0, 1.0, 2.0, 3.0], [0.0, value, 1.0, 1.0], 1.0) == expected


@pytest.mark.parametrize("values", [[0.0, 2.0, 1.0, 1.06, 1.0, 1.0], [0.0, 1.06, 1.0, 2.0, 1.0, 1.0],
                                    [0.0, 0.5, 1.0, 1.06, 1.0, 1.0], [0.0, 1.06, 1.0, 0.5, 1.0, 1.0]])
def test_settling_is_the_last_excursion(values):
    assert brownout.settled_after([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], values, 1.0) == 3.0


@pytest.mark.parametrize("times, values, final, message", [
    ([], [], 1.0, "gave no waveform"),
    ([0.0, 1.0], [1.0], 1.0, "gave no waveform"),
    ([0.0, 1.0], [0.0, 1.0], 0.0, "is not positive"),
    ([0.0, 1.0], [0.0, -1.0], -1.0, "is not positive"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.06], 1.0, "had not settled within 5%"),
])
def test_garbled_or_unsettled_waveform_fails(times, values, final, message):
    with pytest.raises(SizerError, match=message):
        brownout.settled_after(times, values, final)


def limits_with_corners(tmp_path, names):
    # the committed limits with their corners in the given order
    text = LIMITS.read_text()
    first, specs = text.index("[[corner]]"), text.index("[[spec]]")
    blocks = {re.search(r'^name = "(\w+)"$', block, re.M)[1]: block
              for block in text[first:specs].split("\n\n") if block.strip()}
    assert set(blocks) == set(names)
    path = tmp_path / "bor.limits.toml"
    path.write_text(text[:first] + "\n\n".join(blocks[name] for name in names) + "\n\n" + text[specs:])
    return path


def sizer_on(path):
    # a sizer on the corners of other limits, without their characterisation, which slowest() does not read
    stub = MonitorSizer.__new__(MonitorSizer)
    stub.limits_path = path
    stub.corners = load_corners(path)
    return stub


@pytest.mark.parametrize("names", [CORNER_NAMES, CORNER_NAMES[::-1]], ids=["as_given", "reversed"])
def test_slowest_is_the_coldest_ss_corner(tmp_path, names):
    # reversed, ss_hot comes ahead of ss_cold, and ff_cold and fs_cold ahead of both at the same -30 C
    sizer = sizer_on(limits_with_corners(tmp_path, names))
    assert [corner.name for corner in sizer.corners] == list(names)
    assert sizer.slowest().name == "ss_cold"


def test_limits_without_an_ss_corner_fail(tmp_path):
    text = LIMITS.read_text()
    assert text.count('process = "ss"\n') == 2
    path = tmp_path / "bor.limits.toml"
    path.write_text(text.replace('process = "ss"\n', 'process = "sf"\n'))
    with pytest.raises(SizerError, match="needs an ss corner"):
        sizer_on(path).slowest()


def shortest_delay(sizer, sizes, side):
    return min(item.delay_s for item in sizer.predictions(replace(sizes, timer_side_um=side)).values())


def test_timer_is_the_smallest_side_past_the_settling(sizer, monkeypatch):
    committed = brownout.load_monitor(MONITOR_SIZES)
    settling = committed.settling_us * 1e-6
    stub_settling(monkeypatch, settling)
    sizes = sizer.delay(committed)
    index = brownout.TIMER_SIDES_UM.index(sizes.timer_side_um)
    assert index > 0
    smaller = brownout.TIMER_SIDES_UM[index - 1]
    assert shortest_delay(sizer, committed, sizes.timer_side_um) >= brownout.DELAY_FACTOR * settling \
        > shortest_delay(sizer, committed, smaller)
    assert sizes.timer_side_um == committed.timer_side_um
    assert sizes.settling_us == committed.settling_us
    assert sizes.reading_us == pytest.approx(brownout.READING_FACTOR * sizes.settling_us, rel=1e-12)


def test_settling_past_the_largest_timer_fails(sizer, monkeypatch):
    committed = brownout.load_monitor(MONITOR_SIZES)
    longest = shortest_delay(sizer, committed, brownout.TIMER_SIDES_UM[-1]) / brownout.DELAY_FACTOR
    stub_settling(monkeypatch, 1.001 * longest)
    with pytest.raises(SizerError, match=f"no timer up to {brownout.TIMER_SIDES_UM[-1]} um"):
        sizer.delay(committed)
    stub_settling(monkeypatch, 0.999 * longest)
    assert sizer.delay(committed).timer_side_um == brownout.TIMER_SIDES_UM[-1]


def test_delay_current_past_its_reserve_fails(sizer, monkeypatch):
    committed = brownout.load_monitor(MONITOR_SIZES)
    stub_settling(monkeypatch, committed.settling_us * 1e-6)
    most = max(max(item.delay_high_a, item.delay_low_a) for item in sizer.predictions(committed).values())
    monkeypatch.setattr(brownout, "DELAY_RESERVE_UA", 0.999 * most * 1e6)
    with pytest.raises(SizerError, match="above its reserve"):
        sizer.delay(committed)
    monkeypatch.setattr(brownout, "DELAY_RESERVE_UA", 1.001 * most * 1e6)
    assert sizer.delay(committed).timer_side_um == committed.timer_side_um


def test_delay_at_tt_against_a_ramp_of_the_cell(tmp_path):
    predicted = read_toml(MONITOR_SIZES, ValueError, "sizes file")["corner"]["tt"]["delay_us"] * 1e-6
    corner = next(corner for corner in load_corners(LIMITS) if corner.name == "tt")
    cell = brownout.spice_subcircuit(brownout.load_monitor(MONITOR_SIZES))
    deck = "\n".join([
        "* the monitor's delay at tt", *brownout.corner_header(corner),
        cell, f"vdd vdd 0 pwl(0 0 {DELAY_RAMP_S:g} {corner.vdd:g})", "xdut vdd 0 good bor",
        ".control", *brownout.OPTIONS,
        f"tran {DELAY_STEP_S:g} {DELAY_WINDOW * predicted:g} 0 {DELAY_STEP_S:g} uic",
        f"meas tran started when v(xdut.timer)={TIMER_LEFT_V:g} rise=last",
        f"meas tran held when v(xdut.hold)={corner.vdd / 2:g} fall=last",
        'echo "started = $&started"', 'echo "held = $&held"', ".endc", ".end"])
    found = spice.figures(spice.run(deck + "\n", tmp_path), ("started", "held"), tmp_path / "deck.log")
    delay = found["held"] - found["started"]
    assert delay == pytest.approx(predicted, rel=DELAY_TOLERANCE), (
        f"HOLD fell {delay * 1e6:.1f} us after the timer left its reset, against the sizer's "
        f"{predicted * 1e6:.1f} us")
