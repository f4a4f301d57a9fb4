import pytest

from begora import bias, benches, spice, xschem
from begora.__main__ import _rcfile
from begora.files import read_toml
from begora.limits import load_corners
from begora.bias import LOWPASS_TARGET_HZ, filter_capacitance
from begora.sizes import SizerError, SizesError
from conftest import ROOT, SIZES

LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"
SOURCES = ("designs/xo39m25/sizes.toml",)

# the hand estimate of eq. 10 and 11 against the .ac, close enough that a factor of two fails either way
LOWPASS_AGREEMENT = 0.3


def bias_text(**changes):
    # the committed sizes with keys of [bias] changed, or dropped where the value is None
    lines, section = [], ""
    for line in SIZES.read_text().splitlines():
        if line.startswith("["):
            section = line
        key = line.split("=")[0].strip()
        if section == "[bias]" and key in changes and line.startswith(key):
            value = changes.pop(key)
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def corner(name):
    return {item.name: item for item in load_corners(LIMITS)}[name]


def agrees(hand, measured):
    return abs(hand - measured) <= LOWPASS_AGREEMENT * measured


def test_sizes_give_the_generator():
    sizes = bias.load_bias(SIZES)
    assert sizes.mirror_ratio == read_toml(SIZES, SizesError, "sizes")["source"]["fingers"]
    assert sizes.resistor_ohm == pytest.approx(4 * bias.rppd_ohm(1.0, sizes.resistor_length_um))
    assert [device.name for device in bias.devices(sizes)].count("MS3") == 1


def test_missing_section_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("[bias]", "[biased]"))
    with pytest.raises(SizesError, match=r"\[bias\] is missing"):
        bias.load_bias(path)


@pytest.mark.parametrize("key, value, message", [
    ("filter_pf", '"3.6"', "must be a number"),
    ("resistor_segments", "2.5", "whole number"),
    ("resistor_length_um", "27.503", "off the 0.005 um grid"),
    ("resistor_length_um", "0.45", "below the rppd minimum"),
    ("unit_width_um", None, "unit_width_um is missing"),
])
def test_garbled_sizes_fail(tmp_path, key, value, message):
    path = tmp_path / "sizes.toml"
    path.write_text(bias_text(**{key: value}))
    with pytest.raises(SizesError, match=message):
        bias.load_bias(path)


def test_unknown_key_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("[bias]\n", "[bias]\nresistor_bends = 2\n"))
    with pytest.raises(SizesError, match="resistor_bends is not a size of the bias"):
        bias.load_bias(path)


def test_schematic_netlist_is_the_sizers_subcircuit(tmp_path):
    # the sizer simulates bias.subcircuit, and signoff the netlist of the drawn schematic
    written = xschem.write_block(SIZES, tmp_path, "xo39m25")
    spice_path = xschem.netlist(written[0], tmp_path / "xo_bias.spice", _rcfile())
    drawn = sorted(line for line in spice_path.read_text().splitlines() if line.startswith("X"))
    sized = sorted(line for line in bias.subcircuit(bias.load_bias(SIZES)).splitlines() if line.startswith("X"))
    assert drawn == sized
    assert ".subckt xo_bias VDD VSS EN FAST PBIAS" in spice_path.read_text().splitlines()


def test_rppd_value_by_hand_against_the_kit(tmp_path):
    deck = "\n".join(["* one rppd segment", ".lib cornerRES.lib res_typ", ".temp 27", "va a 0 0.1",
                      "xr a 0 0 rppd w=1u l=27.5u m=1 b=0", ".control", "op", "let r = 0.1 / abs(i(va))",
                      "print r", ".endc", ".end"]) + "\n"
    found = spice.figures(spice.run(deck, tmp_path, "rppd"), ("r",), tmp_path / "rppd.log")
    assert bias.rppd_ohm(1.0, 27.5) == pytest.approx(found["r"], rel=0.01)


def test_triode_resistance_by_hand():
    # W/L of 20 against 0.005 is a ratio of 4000; 40 uS with n = 1.25 gives 80 Mohm
    assert bias.triode_ohm(40e-6, 10e-6) == pytest.approx(80e6, rel=1e-9)


def test_lowpass_of_eq_10_and_11_against_ac_at_tt(tmp_path):
    written = xschem.write_block(SIZES, tmp_path, "xo39m25")
    netlist = xschem.netlist(written[0], tmp_path / "xo_bias.spice", _rcfile())
    tt = corner("tt")
    header = [*bias.header(tt), f".param vdd={tt.vdd:g}", f".include {netlist}"]
    deck = benches.lowpass_deck(SOURCES)
    log = spice.run("\n".join(header) + "\n" + deck.split("\n", 1)[1], tmp_path / "ac", "lowpass")
    measured = spice.figures(log, ("lowpass_hz",), tmp_path / "ac" / "lowpass.log")["lowpass_hz"]
    hand = read_toml(SIZES, SizesError, "sizes")["corner"]["tt"]["lowpass_hz"]
    assert agrees(hand, measured)
    assert measured < 100.0


@pytest.mark.parametrize("hand, measured, holds", [
    (50.0, 100.0, False), (200.0, 100.0, False), (69.9, 100.0, False), (70.1, 100.0, True),
    (129.9, 100.0, True), (130.1, 100.0, False)])
def test_lowpass_agreement_catches_a_factor_of_two(hand, measured, holds):
    assert agrees(hand, measured) == holds


def log_line(*values):
    return "point " + " ".join(str(value) for value in values)


def test_points_are_read_from_the_run():
    sizes = bias.load_bias(SIZES)
    log = log_line(3.3, 8.9, 0.81, 43e-6, 16e-6, 14e-6, 0.1e-6, 2e-6, 0.01e-6, 1e-8)
    point, = bias.parse_points(log, corner("tt"), sizes, "run")
    assert point.gain == pytest.approx(14e-6 / 2.11e-6)
    assert point.ron_ohm == pytest.approx(bias.triode_ohm(43e-6, 16e-6))
    assert point.capacitance_f == pytest.approx(bias.mim_capacitance(bias.capacitors(sizes)[0].side_um, "typ"))


@pytest.mark.parametrize("log, message", [
    (log_line(3.3, 8.9, 0.81, 43e-6, 16e-6, 14e-6, 0.1e-6, 2e-6, 0.01e-6), "9 values, not 10"),
    (log_line(3.3, 8.9, "n/a", 43e-6, 16e-6, 14e-6, 0.1e-6, 2e-6, 0.01e-6, 1e-8), "not a number"),
    (log_line(3.3, 8.9, "nan", 43e-6, 16e-6, 14e-6, 0.1e-6, 2e-6, 0.01e-6, 1e-8), "not finite"),
    (log_line(3.3, 0.0, 3.3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0), "does not conduct"),
])
def test_garbled_points_fail(log, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.parse_points(log, corner("tt"), bias.load_bias(SIZES), "run")


def test_a_run_without_points_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "no operating point here\n")
    with pytest.raises(bias.BiasError, match="printed 0 of 1 operating points"):
        bias.simulate(bias.load_bias(SIZES), [corner("tt")], {"tt": [3.3]}, tmp_path)


def point(lowpass_hz, capacitance_f=3.6e-12):
    # a point whose corner is the given one, by the gain alone
    ron = 100e6
    gain = 1 / (2 * 3.141592653589793 * lowpass_hz * ron * capacitance_f) - 1
    return bias.Point("tt", 3.3, 8.9, 0.81, ron, gain, capacitance_f)


@pytest.mark.parametrize("order", [1, -1])
def test_filter_follows_the_corner_that_needs_most(order):
    points = [(point(50.0), "typ"), (point(90.0), "typ")][::order]
    assert filter_capacitance(points) == pytest.approx(3.6e-12 * 90.0 / LOWPASS_TARGET_HZ, abs=0.1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_filter_counts_the_capacitor_corner(order):
    # the same corner frequency on a bcs capacitor needs a tenth more of typical capacitance
    points = [(point(60.0, 3.6e-12), "typ"), (point(60.0, 3.6e-12), "bcs")][::order]
    assert filter_capacitance(points) == pytest.approx(4.0e-12, abs=1e-15)


def test_filter_without_points_fails():
    with pytest.raises(SizerError, match="no operating point"):
        filter_capacitance([])
