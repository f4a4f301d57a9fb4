import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

from begora.files import read_toml
from begora.limits import LimitsError, load_corners

TOLERANCE = 0.25
ROW = "gm_margin"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class PredictionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    corner: str
    netlist: str
    predicted: float
    measured: float

    @property
    def ratio(self):
        return self.predicted / self.measured

    @property
    def error(self):
        return abs(self.ratio - 1)

    @property
    def holds(self):
        return abs(self.predicted - self.measured) <= TOLERANCE * abs(self.measured)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictionError(f"{where} is not a number: {value!r}")
    return float(value)


def configuration(path):
    # the design's name and its corners, from the signoff configuration and the limits file that it includes
    path = Path(path)
    data = read_toml(path, PredictionError, "signoff configuration")
    include = data.get("include")
    if not isinstance(include, str):
        raise PredictionError(f"{path}: names no limits file in include")
    try:
        corners = [corner.name for corner in load_corners(include)]
    except LimitsError as problem:
        raise PredictionError(str(problem)) from None
    return data.get("name", path.name.split(".")[0]), corners


def predictions(sizes_path, corners):
    path = Path(sizes_path)
    data = read_toml(path, PredictionError, "sizes file")
    table = data.get("corner")
    if not isinstance(table, dict):
        raise PredictionError(f"{path}: has no [corner.*] predictions")
    found = {}
    for corner in corners:
        if not isinstance(table.get(corner), dict) or "margin" not in table[corner]:
            raise PredictionError(f"{path}: has no predicted margin at corner {corner}")
        found[corner] = _number(table[corner]["margin"], f"{path}: [corner.{corner}] margin")
    return found


def measurements(folder, row, corners):
    # The report must hold the row, and spec/values.csv its figure at every corner. The report gives only the
    # worst corner, so the figures of each corner are read from the table that signoff writes beside it.
    folder = Path(folder)
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise PredictionError(f"{report_path}: no such report; run signoff first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise PredictionError(f"{report_path}: not readable as JSON ({problem})") from None
    try:
        items = report["checks"]["spec"]["items"]
        names = [item["name"] for item in items]
    except (KeyError, TypeError):
        raise PredictionError(f"{report_path}: has no spec check with items") from None
    if not any(name == row or name.startswith(f"{row}/") for name in names):
        raise PredictionError(f"{report_path}: the spec check has no row {row}")

    values_path = folder / "spec" / "values.csv"
    try:
        lines = values_path.read_text().splitlines()
    except FileNotFoundError:
        raise PredictionError(f"{values_path}: no such table of values") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise PredictionError(f"{values_path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise PredictionError(f"{values_path}:{number}: cannot parse {','.join(fields)!r}")
        name, where, value, _, netlist = fields
        if name != row:
            continue
        if where not in corners:
            raise PredictionError(f"{values_path}:{number}: {row} at {where!r}, which is not a corner")
        try:
            figure = float(value)
        except ValueError:
            raise PredictionError(f"{values_path}:{number}: {row} at {where} is not a number: {value!r}") from None
        if not math.isfinite(figure) or figure == 0:
            raise PredictionError(f"{values_path}:{number}: {row} at {where} is {value}")
        if (netlist, where) in found:
            raise PredictionError(f"{values_path}:{number}: {row} at {where} on the {netlist} is given twice")
        found[netlist, where] = figure
    if not found:
        raise PredictionError(f"{values_path}: holds no figure of row {row}")
    for netlist in sorted({netlist for netlist, _ in found}):
        for corner in corners:
            if (netlist, corner) not in found:
                raise PredictionError(f"{values_path}: {row} has no figure at corner {corner} on the {netlist}")
    return found


def compare(predicted, measured):
    return [Comparison(corner, netlist, predicted[corner], value) for (netlist, corner), value in measured.items()]


def worst(comparisons):
    if not comparisons:
        raise PredictionError("there is nothing to compare")
    return max(comparisons, key=lambda comparison: comparison.error)


def check(config_path, row=ROW, sizes_path=None, build="build/signoff"):
    name, corners = configuration(config_path)
    sizes_path = sizes_path or Path("designs") / name / "sizes.toml"
    comparisons = compare(predictions(sizes_path, corners), measurements(Path(build) / name, row, corners))
    lines = [f"{item.corner:<8} predicted {item.predicted:.4g}, ngspice {item.measured:.4g} on the {item.netlist}, "
             f"ratio {item.ratio:.3f}{'' if item.holds else ', outside'}" for item in comparisons]
    largest = worst(comparisons)
    passed = all(item.holds for item in comparisons)
    verdict = "holds" if passed else "fails"
    lines.append(f"prediction {verdict}: the largest error is {largest.error:.1%} at {largest.corner}, "
                 f"against {TOLERANCE:.0%}")
    return passed, lines
