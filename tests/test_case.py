import math

import pytest

from begora.__main__ import main
from begora.case import CaseError, load_case
from conftest import CASES

LOCKED = CASES / "xtal_39m25.toml"


def write_case(tmp_path, changes):
    # replace fields of the locked 39.25 MHz record, then give Lm the value that keeps it consistent
    lines = LOCKED.read_text().splitlines()
    fields = {}
    for line in lines:
        if "=" in line and not line.startswith("#"):
            key, value = line.split("=", 1)
            fields[key.strip()] = value.split("#")[0].strip()
    fields.update({key: repr(value) if not isinstance(value, str) else value for key, value in changes.items()})
    if "motional_inductance_h" not in changes:
        frequency, cm = float(fields["frequency_hz"]), float(fields["motional_capacitance_f"])
        c0, cl = float(fields["shunt_capacitance_f"]), float(fields["load_capacitance_f"])
        if frequency > 0 and cm > 0 and c0 + cl > 0:
            series = frequency / math.sqrt(1 + cm / (c0 + cl))
            fields["motional_inductance_h"] = repr(1 / ((2 * math.pi * series) ** 2 * cm))
    out = []
    for line in lines:
        if "=" in line and not line.startswith("#"):
            key = line.split("=", 1)[0].strip()
            line = f"{key} = {fields[key]}"
        out.append(line)
    path = tmp_path / "case.toml"
    path.write_text("\n".join(out) + "\n")
    return path


@pytest.mark.parametrize("name", ["xtal_39m25.toml", "xtal_24m.toml"])
def test_locked_records_load(name):
    case = load_case(CASES / name)
    assert abs(case.crystal.load_error_ppm) < 1.0


def test_figures_of_the_39m25_record_by_hand():
    record = load_case(LOCKED).crystal
    # fs = 1 / (2 pi sqrt(4.112291 mH x 4 fF)) = 39.2417 MHz
    assert record.series_frequency_hz == pytest.approx(39.2417e6, rel=2e-6)
    # fs sqrt(1 + 4 fF / 9.5 pF) lies 210.5 ppm above fs
    assert record.load_frequency_hz / record.series_frequency_hz - 1 == pytest.approx(210.5e-6, rel=1e-3)
    # Q = 2 pi fs Lm / Rm = 2 pi x 39.2417 MHz x 4.112291 mH / 40 ohm
    assert record.quality_factor == pytest.approx(25348, rel=1e-4)
    # Cm / (2 CL'^2) with CL' = 9.5 pF is 22.2 ppm/pF, and the frequency falls as the load grows
    assert record.pulling_ppm_per_pf == pytest.approx(-22.15, abs=0.01)


def test_pulling_against_a_difference_of_frequencies():
    record = load_case(LOCKED).crystal
    step = 1e-15
    low = record.frequency_at(record.load_capacitance_f - step)
    high = record.frequency_at(record.load_capacitance_f + step)
    assert (high - low) / (2 * step * 1e12) / record.load_frequency_hz * 1e6 == pytest.approx(
        record.pulling_ppm_per_pf, rel=1e-6)


@pytest.mark.parametrize("name, text", [
    ("mistyped_inductance.toml", "+1.14 ppm from frequency_hz"),
    ("garbled_capacitor.toml", "[board] c1_f must be a number"),
    ("missing_shunt.toml", "[crystal] shunt_capacitance_f is missing"),
    ("unknown_field.toml", "[crystal] shunt_capacitance_tolerance is not a field"),
    ("truncated.toml", "not readable as TOML"),
    ("negative_shunt.toml", "[crystal] shunt_capacitance_f must be above zero"),
])
def test_bad_records_name_field_and_file(name, text):
    path = CASES / "case" / name
    with pytest.raises(CaseError) as error:
        load_case(path)
    assert text in str(error.value)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(CaseError, match="no such case file"):
        load_case(tmp_path / "absent.toml")


def test_mistyped_inductance_in_the_24m_record(tmp_path):
    # 1.466266e-2 read as 1.466256e-2 moves the load frequency by 3.4 ppm
    text = (CASES / "xtal_24m.toml").read_text().replace("1.466266e-2", "1.466256e-2")
    path = tmp_path / "xtal_24m.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match="ppm from frequency_hz"):
        load_case(path)


def test_load_frequency_just_inside_and_outside_one_ppm(tmp_path):
    record = load_case(LOCKED).crystal
    for error_ppm, passes in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        frequency = record.load_frequency_hz / (1 + error_ppm * 1e-6)
        path = write_case(tmp_path, {"frequency_hz": frequency, "motional_inductance_h": record.lm_h})
        if passes:
            load_case(path)
        else:
            with pytest.raises(CaseError, match="beyond 1 ppm"):
                load_case(path)


@pytest.mark.parametrize("key, bad, good", [
    ("frequency_hz", 0.999e6, 1.0e6),
    ("frequency_hz", 100.1e6, 100.0e6),
    ("load_capacitance_f", 0.0, 1e-15),
    ("motional_capacitance_f", -4e-15, 1e-18),
    ("shunt_capacitance_f", 0.0, 1e-15),
    ("motional_resistance_ohm", 0.0, 0.1),
    ("c1_f", 0.0, 1e-15),
    ("c2_f", -15e-12, 1e-15),
    ("nominal_v", 0.0, 0.1),
    ("tolerance", 1.0, 0.99),
    ("tolerance", 0.0, 0.01),
])
def test_limits(tmp_path, key, bad, good):
    with pytest.raises(CaseError, match=key):
        load_case(write_case(tmp_path, {key: bad}))
    load_case(write_case(tmp_path, {key: good}))


def test_temperature_range_must_rise(tmp_path):
    with pytest.raises(CaseError, match="min_c must lie below max_c"):
        load_case(write_case(tmp_path, {"min_c": 80.0}))
    load_case(write_case(tmp_path, {"min_c": 79.9}))


def test_unknown_section(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(LOCKED.read_text() + "\n[package]\nname = 'QFN'\n")
    with pytest.raises(CaseError, match=r"\[package\] is not a section"):
        load_case(path)


def test_command_prints_figures(capsys):
    assert main(["case", str(LOCKED)]) == 0
    out = capsys.readouterr().out
    assert "series frequency  39241736.4 Hz" in out
    assert "-22.15 ppm/pF" in out


def test_command_fails_on_a_bad_record(capsys):
    assert main(["case", str(CASES / "case" / "mistyped_inductance.toml")]) == 1
    assert "ppm from frequency_hz" in capsys.readouterr().err
