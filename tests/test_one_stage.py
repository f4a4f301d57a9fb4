import os
import re

import pytest

from begora import benches, xschem
from begora.__main__ import _rcfile, main
from begora.case import load_case
from begora.files import read_toml
from begora.sizer import write
from begora.sizes import SizerError, load_core
from conftest import CASES, ROOT

LIMITS = "signoff/xo39m25.limits.toml"
ONE_STAGE = "tests/cases/sizer/xtal_39m25_rm50.toml"
THIRTY_OHMS = "tests/cases/sizer/xtal_39m25_rm30.toml"
PAST = CASES / "sizer" / "xtal_39m25_rm60.toml"


# With the bias generator's current counted, the Rm = 50 ohm case has no design: one stage draws 117 uA at
# ff_hot, and two leave 0.131 V for the source at ss_cold and 2.82 V. The two tests of a one-stage design
# stay in as expected failures, and the manual's page on the stack model names the miss.
MISS = "one stage at Rm = 50 ohm draws more than core_current at ff_hot once the bias is counted"


@pytest.fixture(scope="module")
def one_stage(tmp_path_factory):
    # the sizes file names its inputs as given, so the run is made from the project's root
    folder = tmp_path_factory.mktemp("one_stage")
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        path, _ = write(ONE_STAGE, LIMITS, folder / "sizes.toml", runs_folder=folder / "runs")
        return folder, path, None
    except SizerError as error:
        return folder, None, error
    finally:
        os.chdir(here)


@pytest.fixture(scope="module")
def thirty_ohms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thirty_ohms")
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        return folder, write(THIRTY_OHMS, LIMITS, folder / "sizes.toml", runs_folder=folder / "runs")[0]
    finally:
        os.chdir(here)


@pytest.fixture(scope="module")
def thirty_ohms_netlists(thirty_ohms):
    folder, sizes = thirty_ohms
    status = main(["views", str(sizes), "--views", str(folder / "views"), "--netlist", str(folder / "netlist"),
                   "--top", "xo39m25_rm30"])
    return status, folder / "netlist"


def sized(one_stage):
    folder, path, error = one_stage
    if error is not None:
        raise error
    return folder, path


def test_fifty_ohms_stops_and_names_both_misses(one_stage):
    error = one_stage[2]
    assert error is not None
    assert re.search(r"N = 1 misses: core_current, \d+\.\d+ uA at ff_hot, of which the bias draws", str(error))
    assert re.search(r"N = 2 misses: headroom, 0\.\d+ V for the source at ss_cold and 2\.82 V", str(error))


@pytest.mark.xfail(raises=SizerError, strict=True, reason=MISS)
def test_sizer_picks_one_stage_and_says_why_two_miss(one_stage):
    data = read_toml(sized(one_stage)[1], SizerError, "sizes file")
    assert data["core"]["stages"] == 1
    assert data["choice"]["n1"]["outcome"].startswith("holds with")
    assert re.match(r"misses: headroom, 0\.\d+ V for the source at ss_cold and 2\.82 V", data["choice"]["n2"]["outcome"])
    assert data["core"]["gate_coupling_pf"] == 0 and data["core"]["drain_coupling_pf"] == 0
    assert "gate_high_pass_ratio" not in data["core"]
    assert sorted(data["halved"]) == ["costliest", "least_corner", "least_margin", "stage1_nmos", "stage1_pmos"]
    for corner in data["corner"].values():
        assert len(corner["stage_v"]) == 1 and corner["margin"] >= 3.0


@pytest.mark.xfail(raises=SizerError, strict=True, reason=MISS)
def test_one_stage_core_and_its_margin_at_tt(one_stage):
    folder, sizes = sized(one_stage)
    xschem.write_stage(sizes, folder / "xo_amp.sch")
    core_sch = xschem.write_core(sizes, folder)
    netlists = [xschem.netlist(folder / "xo_amp.sch", folder / "xo_amp.spice", _rcfile()),
                xschem.netlist(core_sch, folder / "xo_core.spice", _rcfile())]
    lines = netlists[1].read_text().splitlines()
    assert "x1 OUT DRIVE top1 VSS well1 VSS xo_amp" in lines
    assert not any(line.startswith(("XCCG", "XCCD", "x2 ")) for line in lines)
    assert any(line.startswith("XMS top1 PBIAS VDD VDD sg13_hv_pmos") for line in lines)

    bench = benches.write(sizes, ROOT / ONE_STAGE, folder / "benches", "xo39m25")[0]
    assert "drain2" not in bench.read_text()
    found = benches.run_typical(load_case(ROOT / ONE_STAGE), load_core(sizes), netlists, folder / "tt",
                                ("gm_margin", "source_vds_v"))
    predicted = read_toml(sizes, SizerError, "sizes file")["corner"]["tt"]["margin"]
    assert found["gm_margin"] == pytest.approx(predicted, rel=0.25)


def test_one_stage_just_past_the_core_current_stops(tmp_path, capsys):
    out = tmp_path / "sizes.toml"
    status = main(["size", str(PAST), str(ROOT / LIMITS), "--out", str(out), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    assert status == 1
    assert "core_current of 100 uA" in message and "the best is N = 1" in message
    assert 2.9 < float(re.search(r"margin reaches (\d+\.\d+)", message).group(1)) < 3.0
    assert not out.exists()


def test_thirty_ohms_picks_one_stage_as_two_miss_the_slow_loop(thirty_ohms):
    data = read_toml(thirty_ohms[1], SizerError, "sizes file")
    assert data["core"]["stages"] == 1
    assert data["choice"]["n1"]["outcome"].startswith("holds with")
    missed = re.fullmatch(r"misses: slow loop, (\d+) cycles at sf_cold", data["choice"]["n2"]["outcome"])
    assert missed and int(missed.group(1)) > 100
    assert data["core"]["gate_coupling_pf"] == 0 and data["core"]["drain_coupling_pf"] == 0
    for corner in data["corner"].values():
        assert len(corner["stage_v"]) == 1 and corner["margin"] >= 3.0


def test_thirty_ohms_views(thirty_ohms_netlists):
    status, netlist = thirty_ohms_netlists
    assert status == 0
    assert sorted(path.name for path in netlist.iterdir()) == \
        ["xo39m25_rm30.spice", "xo_amp.spice", "xo_bias.spice", "xo_buf.spice", "xo_core.spice"]
    lines = (netlist / "xo_core.spice").read_text().splitlines()
    assert "x1 OUT DRIVE top1 VSS well1 VSS xo_amp" in lines
    assert not any(line.startswith(("XCCG", "XCCD", "x2 ")) for line in lines)


def test_thirty_ohms_margin_at_tt(thirty_ohms, thirty_ohms_netlists):
    folder, sizes = thirty_ohms
    netlist = thirty_ohms_netlists[1]
    found = benches.run_typical(load_case(ROOT / THIRTY_OHMS), load_core(sizes),
                                [netlist / "xo_amp.spice", netlist / "xo_core.spice"], folder / "tt",
                                ("gm_margin", "source_vds_v"))
    predicted = read_toml(sizes, SizerError, "sizes file")["corner"]["tt"]["margin"]
    assert found["gm_margin"] == pytest.approx(predicted, rel=0.25)
