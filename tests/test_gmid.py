import json
import shutil

import numpy as np
import pytest

from begora import gmid
from begora.limits import load_corners
from conftest import ROOT

LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"
BUILT = ROOT / "build" / "tables"
CORNERS = {corner.name: corner for corner in load_corners(LIMITS)}
INSIDE = {"l_um": 1.0, "vsb_v": 0.0, "vds_v": 1.0, "vgs_v": 1.0}
EDGES = {"l_um": (0.45, 4.0), "vsb_v": (-0.5, 3.5), "vds_v": (0.05, 3.3), "vgs_v": (0.0, 3.3)}


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(BUILT, CORNERS.values())


def small_table(path):
    axes = {"l_um": [0.5, 1.0, 2.0, 3.0, 4.0], "vsb_v": [0.0, 0.5, 1.0, 1.5], "vds_v": [0.1, 0.5, 1.0, 2.0],
            "vgs_v": [0.0, 0.25, 0.5, 0.75, 1.0, 1.5]}
    grid = np.meshgrid(*(np.array(axes[name]) for name in gmid.AXES), indexing="ij")
    length, vsb, vds, vgs = grid
    arrays = {
        "id_per_w": np.exp(-20 + 8 * vgs - vgs ** 2 - 0.5 * length - 0.3 * vsb + 0.1 * vds),
        "gm_id": 30 - 10 * vgs + vgs ** 3 + 0.2 * length * vds,
        "gds_id": np.exp(-2 - length + 0.1 * vds ** 2),
        "cgg_per_w": 1e-15 * (1 + length + 0.1 * vgs ** 2 - 0.01 * vsb),
        "cgd_per_w": 1e-16 * (2 + vgs - 0.1 * vds),
        "cdd_per_w": 1e-16 * (5 - 0.5 * vds + 0.1 * vsb),
    }
    header = dict(gmid.table_header("sg13_hv_nmos", "tt", 27.0, "test"), axes=axes)
    return gmid.write_table(path, header, arrays)


def test_cubic_polynomials_interpolate_exactly(tmp_path):
    table = gmid.Table(small_table(tmp_path / "small.tbl"), "tt")
    l, vsb, vds, vgs = 1.7, 0.3, 0.77, 0.61
    assert table.value("id_per_w", l, vsb, vds, vgs) == pytest.approx(
        np.exp(-20 + 8 * vgs - vgs ** 2 - 0.5 * l - 0.3 * vsb + 0.1 * vds), rel=1e-5)
    assert table.value("gm_id", l, vsb, vds, vgs) == pytest.approx(30 - 10 * vgs + vgs ** 3 + 0.2 * l * vds, rel=1e-6)
    assert table.value("cgg_per_w", l, vsb, vds, vgs) == pytest.approx(
        1e-15 * (1 + l + 0.1 * vgs ** 2 - 0.01 * vsb), rel=1e-6)


def test_many_points_at_once_match_one_at_a_time(tmp_path):
    table = gmid.Table(small_table(tmp_path / "small.tbl"), "tt")
    l = np.array([0.6, 1.7, 3.9])
    vgs = np.array([[0.2], [0.61], [1.4]])
    many = table.values("gds_id", l, 0.3, 0.77, vgs)
    assert many.shape == (3, 3)
    for row in range(3):
        for column in range(3):
            assert many[row, column] == table.value("gds_id", l[column], 0.3, 0.77, vgs[row, 0])
    with pytest.raises(gmid.RangeError, match="vgs_v = 1.6"):
        table.values("gm_id", l, 0.3, 0.77, np.array([0.5, 1.6, 0.7]))


def test_vgs_at_inverts_the_current(tmp_path):
    table = gmid.Table(small_table(tmp_path / "small.tbl"), "tt")
    current = table.value("id_per_w", 1.7, 0.3, 0.77, 0.61)
    assert table.vgs_at(current, 1.7, 0.3, 0.77) == pytest.approx(0.61, abs=1e-9)


@pytest.mark.parametrize("axis", gmid.AXES)
@pytest.mark.parametrize("side", [0, 1])
def test_lookup_just_past_each_edge_fails(tables, axis, side):
    edge = EDGES[axis][side]
    past = edge - 1e-4 if side == 0 else edge + 1e-4
    point = dict(INSIDE, **{axis: edge})
    tables.lookup("sg13_hv_pmos", "ss_cold", "gm_id", **point)
    with pytest.raises(gmid.RangeError) as error:
        tables.lookup("sg13_hv_pmos", "ss_cold", "gm_id", **dict(point, **{axis: past}))
    for word in ("sg13_hv_pmos", "ss_cold", axis, f"{past:g}"):
        assert word in str(error.value)


def test_vgs_beyond_the_largest_current_fails(tables):
    most = tables.lookup("sg13_hv_nmos", "tt", "id_per_w", 1.0, 0.0, 1.0, 3.3)
    assert tables.vgs_at("sg13_hv_nmos", "tt", 0.999 * most, 1.0, 0.0, 1.0) == pytest.approx(3.3, abs=0.01)
    with pytest.raises(gmid.RangeError, match="id_per_w"):
        tables.vgs_at("sg13_hv_nmos", "tt", 1.001 * most, 1.0, 0.0, 1.0)
    with pytest.raises(gmid.RangeError, match="not positive"):
        tables.vgs_at("sg13_hv_nmos", "tt", 0.0, 1.0, 0.0, 1.0)


def test_off_state_holds_no_ratio(tables):
    # with the body forward-biased by 0.5 V at 80 C PSP reports no channel current for a gate at 0 V
    with pytest.raises(gmid.RangeError, match="off state"):
        tables.lookup("sg13_hv_nmos", "ff_hot", "gm_id", 0.45, -0.5, 0.05, 0.0)


def test_unknown_corner_and_device_fail(tables):
    with pytest.raises(gmid.GmidError, match="no corner 'nokit_cold'"):
        tables.lookup("sg13_hv_nmos", "nokit_cold", "gm_id", **INSIDE)
    with pytest.raises(gmid.GmidError, match="no tables for device 'sg13_lv_nmos'"):
        tables.lookup("sg13_lv_nmos", "tt", "gm_id", **INSIDE)


# Points off the grid on every axis, with the capacitances read from an .ac of the gate and of the drain. The
# third is the stage's PMOS with 0.4 V on its well at ss_cold, where a VSB grid of 0.25 V steps read gm/ID 8.5 % high.
@pytest.mark.parametrize("device, corner, point", [
    ("sg13_hv_nmos", "tt", (0.52, 0.3, 1.13, 0.8125)),
    ("sg13_hv_pmos", "ss_cold", (0.62, -0.35, 0.45, 1.0125)),
    ("sg13_hv_pmos", "ss_cold", (0.45, -0.4, 0.5355, 0.5355)),
])
def test_lookup_against_a_direct_op(tables, tmp_path, device, corner, point):
    direct = gmid.operating_point(device, CORNERS[corner].process, CORNERS[corner].temp, *point, tmp_path)
    for quantity in gmid.QUANTITIES:
        assert tables.lookup(device, corner, quantity, *point) == pytest.approx(direct[quantity], rel=0.02), quantity


def test_rebuild_gives_the_same_bytes(tmp_path):
    built = sorted(BUILT.glob("*.tbl")) + sorted(BUILT.glob("*.wid"))
    assert len(built) == 28, "make tables builds the 14 tables and 14 finger-width tables of the seven corners"
    gmid.build([LIMITS], tmp_path)
    for path in built:
        assert (tmp_path / path.name).read_bytes() == path.read_bytes(), path.name


def test_second_build_sweeps_nothing(tmp_path):
    copy = tmp_path / "tables"
    shutil.copytree(BUILT, copy, ignore=shutil.ignore_patterns("runs"))
    assert not any(swept for _, swept in gmid.build([LIMITS], copy))


def test_stale_table_fails(tmp_path):
    name = gmid.table_name("sg13_hv_nmos", "tt", 27.0)
    head, _, body = (BUILT / name).read_bytes().partition(b"\n")
    header = dict(json.loads(head), key="0" * 64)
    (tmp_path / name).write_bytes(json.dumps(header).encode() + b"\n" + body)
    with pytest.raises(gmid.GmidError, match="other models or another sweep"):
        gmid.Tables(tmp_path, CORNERS.values()).lookup("sg13_hv_nmos", "tt", "gm_id", **INSIDE)


def garble(path, mode):
    data = path.read_bytes()
    head, _, body = data.partition(b"\n")
    if mode == "truncated":
        path.write_bytes(data[:-100])
    elif mode == "flipped":
        body = bytearray(body)
        body[len(body) // 2] ^= 0xFF
        path.write_bytes(head + b"\n" + bytes(body))
    elif mode == "header":
        path.write_bytes(head[:40] + b"\n" + body)
    elif mode == "format":
        path.write_bytes(head.replace(gmid.FORMAT.encode(), b"another table 2") + b"\n" + body)
    elif mode == "axis":
        header = json.loads(head)
        header["axes"]["vds_v"] = header["axes"]["vds_v"][::-1]
        path.write_bytes(json.dumps(header).encode() + b"\n" + body)


@pytest.mark.parametrize("mode, text", [
    ("truncated", "cut short or garbled"),
    ("flipped", "does not match its checksum"),
    ("header", "its header is unreadable"),
    ("format", "not a gm/ID table of format"),
    ("axis", "axis vds_v does not rise"),
])
def test_garbled_table_fails(tmp_path, mode, text):
    path = small_table(tmp_path / "small.tbl")
    garble(path, mode)
    with pytest.raises(gmid.GmidError, match=text):
        gmid.Table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such table"):
        gmid.Tables(tmp_path, CORNERS.values()).lookup("sg13_hv_nmos", "tt", "gm_id", **INSIDE)


def raw_plot(names, values):
    head = "Title: * test\nPlotname: DC transfer characteristic\nFlags: real\n"
    head += f"No. Variables: {len(names)}\nNo. Points: {len(values)}\nVariables:\n"
    head += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    return head.encode() + b"Binary:\n" + np.array(values, dtype="<f8").tobytes()


def test_raw_reader(tmp_path):
    path = tmp_path / "sweep.raw"
    plot = raw_plot(["v(v-sweep)", "x"], [[0.0, 1.0], [1.0, 2.0], [2.0, 3.0]])
    path.write_bytes(plot + plot)
    plots = gmid.read_raw(path, 2, 2, 3)
    assert plots[1][0] == ["v(v-sweep)", "x"]
    assert plots[1][1][2, 1] == 3.0
    with pytest.raises(gmid.GmidError, match="2 plots where the sweep writes 3"):
        gmid.read_raw(path, 3, 2, 3)
    path.write_bytes(plot + plot[:-8])
    with pytest.raises(gmid.GmidError, match="plot 2 is cut short"):
        gmid.read_raw(path, 2, 2, 3)
    path.write_bytes(plot)
    with pytest.raises(gmid.GmidError, match="not 3 of 4"):
        gmid.read_raw(path, 1, 3, 4)


def test_sweep_deck_names_no_machine_path():
    deck = gmid.sweep_deck("sg13_hv_pmos", "ss", -30.0)
    assert "/" not in deck.replace("* gm/ID", "")
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp -30" in deck
    assert deck.count("\ndc vg 0 -3.3 -0.025\n") == len(gmid.VDS_V) * len(gmid.VSB_V)


def test_width_table_outside_and_garbled(tmp_path):
    tables = gmid.Tables(BUILT, CORNERS.values())
    assert tables.width_shift("sg13_hv_nmos", "tt", 1.0, 10.0, 1e-7) == pytest.approx(0.0, abs=1e-9)
    tables.width_shift("sg13_hv_nmos", "tt", 1.0, 500.0, 3e-6)
    with pytest.raises(gmid.RangeError, match="finger_um = 501"):
        tables.width_shift("sg13_hv_nmos", "tt", 1.0, 501.0, 1e-7)
    with pytest.raises(gmid.RangeError, match="density = 3.01e-06"):
        tables.width_shift("sg13_hv_nmos", "tt", 1.0, 10.0, 3.01e-6)
    name = gmid.width_name("sg13_hv_nmos", "tt", 27.0)
    text = (BUILT / name).read_text()
    (tmp_path / name).write_text(text[: len(text) // 2])
    with pytest.raises(gmid.GmidError, match="not a finger-width table"):
        gmid.WidthTable(tmp_path / name)
    (tmp_path / name).write_text(text.replace('"vgs_v":[[', '"vgs_v":[[[0.0],', 1))
    with pytest.raises(gmid.GmidError):
        gmid.WidthTable(tmp_path / name)
    with pytest.raises(gmid.GmidError, match="no such finger-width table"):
        gmid.WidthTable(tmp_path / "absent.wid")
