import math
from dataclasses import dataclass
from pathlib import Path

from begora import crystal
from begora.files import read_toml

FREQUENCY_RANGE_HZ = (1.0e6, 100.0e6)

# fields of a case and their checks
FIELDS = {
    "crystal": {
        "name": "text",
        "frequency_hz": "frequency",
        "load_capacitance_f": "positive",
        "motional_resistance_ohm": "positive",
        "motional_capacitance_f": "positive",
        "motional_inductance_h": "positive",
        "shunt_capacitance_f": "positive",
    },
    "board": {
        "c1_f": "positive",
        "c2_f": "positive",
    },
    "supply": {
        "nominal_v": "positive",
        "tolerance": "fraction",
    },
    "temperature": {
        "min_c": "number",
        "max_c": "number",
    },
}


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    path: Path
    crystal: crystal.Crystal
    c1_f: float
    c2_f: float
    vdd_v: float
    vdd_tolerance: float
    temp_min_c: float
    temp_max_c: float

    @property
    def vdd_range_v(self):
        return self.vdd_v * (1 - self.vdd_tolerance), self.vdd_v * (1 + self.vdd_tolerance)


def _value(table, section, key, kind, path):
    where = f"{path}: [{section}] {key}"
    if key not in table:
        raise CaseError(f"{where} is missing")
    value = table[key]
    if kind == "text":
        if not isinstance(value, str) or not value.strip():
            raise CaseError(f"{where} must be a name, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where} must be a number, not {value!r}")
    value = float(value)
    if kind == "positive" and value <= 0:
        raise CaseError(f"{where} must be above zero, not {value:g}")
    if kind == "fraction" and not 0 < value < 1:
        raise CaseError(f"{where} must lie between 0 and 1, not {value:g}")
    if kind == "frequency":
        low, high = FREQUENCY_RANGE_HZ
        if not low <= value <= high:
            raise CaseError(f"{where} is {value:g} Hz, outside {low / 1e6:g} to {high / 1e6:g} MHz")
    return value


def load_case(path):
    path = Path(path)
    data = read_toml(path, CaseError, "case file")

    for section in data:
        if section not in FIELDS:
            raise CaseError(f"{path}: [{section}] is not a section of a case")
    values = {}
    for section, keys in FIELDS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise CaseError(f"{path}: [{section}] is missing")
        for key in table:
            if key not in keys:
                raise CaseError(f"{path}: [{section}] {key} is not a field of a case")
        for key, kind in keys.items():
            values[section, key] = _value(table, section, key, kind, path)

    if values["temperature", "min_c"] >= values["temperature", "max_c"]:
        raise CaseError(f"{path}: [temperature] min_c must lie below max_c")

    record = crystal.Crystal(
        name=values["crystal", "name"],
        frequency_hz=values["crystal", "frequency_hz"],
        load_capacitance_f=values["crystal", "load_capacitance_f"],
        rm_ohm=values["crystal", "motional_resistance_ohm"],
        cm_f=values["crystal", "motional_capacitance_f"],
        lm_h=values["crystal", "motional_inductance_h"],
        c0_f=values["crystal", "shunt_capacitance_f"],
    )
    error_ppm = record.load_error_ppm
    if abs(error_ppm) > crystal.RECORD_TOLERANCE_PPM:
        raise CaseError(
            f"{path}: [crystal] the load frequency from motional_inductance_h, motional_capacitance_f, "
            f"shunt_capacitance_f and load_capacitance_f is {record.load_frequency_hz:.1f} Hz, "
            f"{error_ppm:+.2f} ppm from frequency_hz, beyond {crystal.RECORD_TOLERANCE_PPM:g} ppm")

    return Case(
        path=path,
        crystal=record,
        c1_f=values["board", "c1_f"],
        c2_f=values["board", "c2_f"],
        vdd_v=values["supply", "nominal_v"],
        vdd_tolerance=values["supply", "tolerance"],
        temp_min_c=values["temperature", "min_c"],
        temp_max_c=values["temperature", "max_c"],
    )


def summary(case):
    record = case.crystal
    low, high = case.vdd_range_v
    rows = [
        ("crystal", record.name),
        ("series frequency", f"{record.series_frequency_hz:.1f} Hz"),
        ("load frequency", f"{record.load_frequency_hz:.1f} Hz at {record.load_capacitance_f * 1e12:g} pF, "
                           f"{record.load_error_ppm:+.3f} ppm from the record"),
        ("quality factor", f"{record.quality_factor:.0f}"),
        ("pulling", f"{record.pulling_ppm_per_pf:.2f} ppm/pF at the rated load"),
        ("board", f"C1 {case.c1_f * 1e12:g} pF on OUT, C2 {case.c2_f * 1e12:g} pF on DRIVE"),
        ("supply", f"{case.vdd_v:g} V, {low:.3g} to {high:.3g} V"),
        ("temperature", f"{case.temp_min_c:g} to {case.temp_max_c:g} C"),
    ]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {text}" for name, text in rows)
