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
