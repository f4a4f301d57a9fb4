import json
import shutil
import subprocess
import sys

import pytest

from begora.checks import prediction
from conftest import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "prediction"
LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"]


def measured():
    found = {}
    for line in (FIXTURE / "values.csv").read_text().splitlines()[1:]:
        row, where, value, _, _ = line.split(",")
        if row == "core_margin":
            found[where] = float(value)
    return found


@pytest.fixture
def project(tmp_path):
    # a signoff configuration, a sizes file and a report folder, each editable by the test
    config = tmp_path / "signoff" / "xo.toml"
    config.parent.mkdir()
    config.write_text(f'include = "{LIMITS.as_posix()}"\n')
    build = tmp_path / "build"
    (build / "xo" / "spec").mkdir(parents=True)
    shutil.copy(FIXTURE / "report.json", build / "xo" / "report.json")
    shutil.copy(FIXTURE / "values.csv", build / "xo" / "spec" / "values.csv")

    def write_sizes(margins):
        path = tmp_path / "sizes.toml"
        path.write_text("".join(f"[corner.{corner}]\nmargin = {value!r}\n\n" for corner, value in margins.items()))
        return path

    def run(margins):
        return prediction.check(config, "core_margin", sizes_path=write_sizes(margins), build=build)

    run.build = build / "xo"
    run.config = config
    run.write_sizes = write_sizes
    return run


def scaled(factor, corner="ss_hot"):
    margins = {name: value for name, value in measured().items()}
    margins[corner] *= factor
    return margins


@pytest.mark.parametrize("factor, holds", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_limit_above_and_below(project, factor, holds):
    passed, lines = project(scaled(factor))
    assert passed is holds
    assert ("prediction holds" in lines[-1]) is holds
    assert "at ss_hot" in lines[-1]


def test_each_corner_named_with_both_figures_and_ratio(project):
    passed, lines = project(scaled(1.1, "ff_cold"))
    assert passed
    for corner in CORNERS:
        line = next(line for line in lines if line.startswith(corner + " "))
        assert "predicted" in line and "ngspice" in line and "ratio" in line
    line = next(line for line in lines if line.startswith("ff_cold "))
    assert "ratio 1.100" in line


@pytest.mark.parametrize("first, last", [("tt", "fs_hot"), ("fs_hot", "tt")])
def test_worst_corner_first_or_last(project, first, last):
    margins = measured()
    margins[first] *= 1.3
    margins[last] *= 1.1
    passed, lines = project(margins)
    assert not passed
    assert f"30.0% at {first}" in lines[-1]
    assert next(line for line in lines if line.startswith(first + " ")).endswith(", outside")
    assert not next(line for line in lines if line.startswith(last + " ")).endswith(", outside")


def test_worst_picks_largest_in_either_order():
    small = prediction.Comparison("tt", "schematic", 3.1, 3.0)
    large = prediction.Comparison("ss_hot", "schematic", 2.0, 3.0)
    assert prediction.worst([small, large]) is large
    assert prediction.worst([large, small]) is large


def test_truncated_report_fails(project):
    report = project.build / "report.json"
    report.write_text(report.read_text()[:200])
    with pytest.raises(prediction.PredictionError, match="not readable as JSON"):
        project(measured())


def test_report_without_row_fails(project):
    report = project.build / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"]
                                       if not item["name"].startswith("core_margin")]
    report.write_text(json.dumps(data))
    with pytest.raises(prediction.PredictionError, match="no row core_margin"):
        project(measured())


def test_report_without_spec_check_fails(project):
    (project.build / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(prediction.PredictionError, match="no spec check"):
        project(measured())


def test_missing_report_fails(project):
    (project.build / "report.json").unlink()
    with pytest.raises(prediction.PredictionError, match="no such report"):
        project(measured())


def test_missing_values_fail(project):
    (project.build / "spec" / "values.csv").unlink()
    with pytest.raises(prediction.PredictionError, match="no such table"):
        project(measured())


def test_missing_corner_in_values_fails(project):
    values = project.build / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("core_margin,ff_hot,")))
    with pytest.raises(prediction.PredictionError, match="no figure at corner ff_hot"):
        project(measured())


def test_garbled_value_fails(project):
    values = project.build / "spec" / "values.csv"
    values.write_text(values.read_text().replace("core_margin,tt,3.72064", "core_margin,tt,3.72x"))
    with pytest.raises(prediction.PredictionError, match="not a number"):
        project(measured())


def test_short_line_fails(project):
    values = project.build / "spec" / "values.csv"
    values.write_text(values.read_text() + "core_margin,tt\n")
    with pytest.raises(prediction.PredictionError, match="cannot parse"):
        project(measured())


def test_missing_prediction_fails(project):
    margins = measured()
    del margins["sf_cold"]
    with pytest.raises(prediction.PredictionError, match="no predicted margin at corner sf_cold"):
        project(margins)


def test_command_exits_nonzero_on_a_miss(project):
    sizes = project.write_sizes(scaled(1.3))
    done = subprocess.run([sys.executable, "-m", "begora", "check", "prediction", str(project.config),
                           "--row", "core_margin", "--sizes", str(sizes), "--build", str(project.build.parent)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "prediction fails" in done.stdout
