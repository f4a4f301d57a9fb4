import math
from dataclasses import dataclass
from pathlib import Path

from begora.files import read_toml
from begora.spice import PROCESSES

RESISTOR_CORNERS = ("typ", "bcs", "wcs")


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def load_corners(path):
    path = Path(path)
    data = read_toml(path, LimitsError, "limits file")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise LimitsError(f"{path}: no [[corner]] is given")

    corners = []
    for index, entry in enumerate(entries, 1):
        where = f"{path}: [[corner]] {entry.get('name', index)}"
        for key in ("name", "process", "vdd", "temp", "res", "cap"):
            if key not in entry:
                raise LimitsError(f"{where} has no {key}")
        for key in ("vdd", "temp"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LimitsError(f"{where}: {key} must be a number, not {value!r}")
        if entry["process"] not in PROCESSES:
            raise LimitsError(f"{where}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if entry[key] not in RESISTOR_CORNERS:
                raise LimitsError(f"{where}: {key} {entry[key]!r} is not one of {', '.join(RESISTOR_CORNERS)}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry["res"], entry["cap"]))

    names = [corner.name for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise LimitsError(f"{path}: corner {name} is given twice")
    return corners


@dataclass(frozen=True)
class Spec:
    name: str
    low: float | None
    high: float | None
    vdd: float | None
    corners: tuple


def load_specs(path):
    path = Path(path)
    data = read_toml(path, LimitsError, "limits file")
    names = [corner.name for corner in load_corners(path)]
    specs = {}
    for entry in data.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise LimitsError(f"{path}: a [[spec]] has no name")
        bounds = []
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise LimitsError(f"{path}: [[spec]] {name}: {key} must be a number, not {value!r}")
            bounds.append(None if value is None else float(value))
        if bounds == [None, None]:
            raise LimitsError(f"{path}: [[spec]] {name} has neither min nor max")
        at = entry.get("at", {})
        vdd = at.get("vdd") if isinstance(at, dict) else None
        if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float))):
            raise LimitsError(f"{path}: [[spec]] {name}: at.vdd must be a number, not {vdd!r}")
        corners = entry.get("corners", names)
        for corner in corners:
            if corner not in names:
                raise LimitsError(f"{path}: [[spec]] {name} names corner {corner!r}, which is not a [[corner]]")
        specs[name] = Spec(name, bounds[0], bounds[1], None if vdd is None else float(vdd), tuple(corners))
    return specs


def spec(specs, name, path, bound):
    if name not in specs or getattr(specs[name], bound) is None:
        raise LimitsError(f"{path}: the sizer needs the {'min' if bound == 'low' else 'max'} of [[spec]] {name}")
    return specs[name]
