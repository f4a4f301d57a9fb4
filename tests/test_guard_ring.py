import subprocess
import sys

import klayout.db as db
import pytest

from begora.checks import guard_ring
from begora.checks.guard_ring import GuardRingError
from begora.layout import xo_amp
from conftest import ROOT, SIZES

GRID = 0.005
WIDTH = 1.0
CONTACT = 0.16


class Drawing:
    def __init__(self, name="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, spec, x0, y0, x1, y1):
        box = db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu)
        self.cell.shapes(self.layout.layer(*spec)).insert(box)

    def tie(self, x0, y0, x1, y1):
        for spec in ((1, 0), (14, 0), (8, 0)):
            self.rect(spec, x0, y0, x1, y1)
        x, y = (x0 + x1 - CONTACT) / 2, (y0 + y1 - CONTACT) / 2
        self.rect((6, 0), x, y, x + CONTACT, y + CONTACT)

    def ring(self, x0, y0, x1, y1, gap=0.0):
        # the top side ends short of the right side by the gap
        self.tie(x0, y0, x1, y0 + WIDTH)
        self.tie(x0, y1 - WIDTH, x1 - WIDTH - gap, y1)
        self.tie(x0, y0 + WIDTH, x0 + WIDTH, y1 - WIDTH)
        self.tie(x1 - WIDTH, y0, x1, y1)

    def device(self, x0, y0, x1, y1):
        self.rect((1, 0), x0, y0, x1, y1)
        self.rect((7, 0), x0, y0, x1, y1)

    def label(self, net, x, y, spec=(8, 2)):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DText(net, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def closed(name="cell"):
    drawing = Drawing(name)
    drawing.ring(0, 0, 20, 20)
    drawing.device(5, 5, 8, 8)
    drawing.label("VSS", 0.5, 0.5)
    return drawing


def test_closed_ring_passes(tmp_path):
    ring = guard_ring.check(closed().write(tmp_path / "cell.gds"), "cell")
    assert (ring.width_um, ring.height_um, ring.devices) == (20.0, 20.0, 1)


def test_gap_of_one_grid_step_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 20, 20, gap=GRID)
    drawing.device(5, 5, 8, 8)
    drawing.label("VSS", 0.5, 0.5)
    with pytest.raises(GuardRingError, match="no contacted substrate tie closes"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_device_outside_ring_fails(tmp_path):
    drawing = closed()
    drawing.device(25, 5, 28, 8)
    message = "outside the largest closed ring \\(20.00 x 20.00 um\\), 1 shapes"
    with pytest.raises(GuardRingError, match=message):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_first_of_several_outside_devices_is_named(tmp_path):
    drawing = closed()
    drawing.device(40, 5, 43, 8)
    drawing.device(25, 5, 28, 8)
    with pytest.raises(GuardRingError, match="2 shapes, the first with its lower left corner at \\(25.000, 5.000\\)"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_device_across_ring_fails(tmp_path):
    drawing = closed()
    drawing.device(18, 5, 23, 8)
    with pytest.raises(GuardRingError, match="outside the largest closed ring"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_device_in_well_inside_ring_passes(tmp_path):
    drawing = closed()
    drawing.rect((31, 0), 9, 9, 16, 16)
    drawing.rect((1, 0), 10, 10, 15, 15)
    drawing.rect((14, 0), 10, 10, 15, 15)
    assert guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell").devices == 2


@pytest.mark.parametrize("outer_first", [True, False])
def test_outermost_ring_is_judged_in_either_order(tmp_path, outer_first):
    drawing = Drawing()
    rings = [(0, 0, 40, 30), (4, 4, 16, 16)]
    for ring in rings if outer_first else rings[::-1]:
        drawing.ring(*ring)
    drawing.device(7, 7, 10, 10)
    drawing.device(25, 10, 30, 15)
    drawing.label("VSS", 0.5, 0.5)
    ring = guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")
    assert (ring.width_um, ring.height_um) == (40.0, 30.0)


@pytest.mark.parametrize("outer_first", [True, False])
def test_inner_ring_does_not_stand_for_a_broken_outer_one(tmp_path, outer_first):
    drawing = Drawing()
    rings = [((0, 0, 40, 30), GRID), ((4, 4, 16, 16), 0.0)]
    for ring, gap in rings if outer_first else rings[::-1]:
        drawing.ring(*ring, gap=gap)
    drawing.device(7, 7, 10, 10)
    drawing.device(25, 10, 30, 15)
    drawing.label("VSS", 0.5, 0.5)
    with pytest.raises(GuardRingError, match="outside the largest closed ring \\(12.00 x 12.00 um\\)"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_ring_on_another_net_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 20, 20)
    drawing.device(5, 5, 8, 8)
    drawing.label("VDD", 0.5, 0.5)
    with pytest.raises(GuardRingError, match="the ring is on VDD, not VSS"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_ring_shorted_to_another_net_fails(tmp_path):
    drawing = closed()
    drawing.label("VDD", 19.5, 19.5)
    with pytest.raises(GuardRingError, match="the ring is on VDD, VSS, not VSS"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_label_reached_through_a_via_names_the_ring(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 20, 20)
    drawing.device(5, 5, 8, 8)
    drawing.rect((19, 0), 0.3, 0.3, 0.49, 0.49)
    drawing.rect((10, 0), 0, 0, 1, 3)
    drawing.label("VSS", 0.5, 2.5, (10, 2))
    assert guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell").devices == 1


def test_unlabelled_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 20, 20)
    drawing.device(5, 5, 8, 8)
    with pytest.raises(GuardRingError, match="carries no label"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_ring_without_contacts_fails(tmp_path):
    drawing = Drawing()
    for box in ((0, 0, 20, 1), (0, 19, 20, 20), (0, 1, 1, 19), (19, 1, 20, 19)):
        drawing.rect((1, 0), *box)
        drawing.rect((14, 0), *box)
    drawing.device(5, 5, 8, 8)
    with pytest.raises(GuardRingError, match="no contacted substrate tie"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_ring_round_nothing_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 20, 20)
    drawing.label("VSS", 0.5, 0.5)
    with pytest.raises(GuardRingError, match="surrounds no device"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no such GDS"):
        guard_ring.check(tmp_path / "absent.gds", "cell")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(GuardRingError, match="not readable as GDS"):
        guard_ring.check(path, "cell")


def test_truncated_gds_fails(tmp_path):
    path = closed().write(tmp_path / "cell.gds")
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(GuardRingError, match="not readable as GDS"):
        guard_ring.check(path, "cell")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(GuardRingError, match="has no cell xo_core"):
        guard_ring.check(closed().write(tmp_path / "cell.gds"), "xo_core")


def test_drawn_stage_passes(tmp_path):
    path = xo_amp.write(SIZES, tmp_path / "xo_amp.gds")
    ring = guard_ring.check(path, "xo_amp")
    assert ring.devices >= 2


def test_command_fails_on_any_failing_cell(tmp_path):
    good = closed("good").write(tmp_path / "good.gds")
    bad = Drawing("bad")
    bad.ring(0, 0, 20, 20, gap=GRID)
    bad.device(5, 5, 8, 8)
    bad = bad.write(tmp_path / "bad.gds")
    command = [sys.executable, "-m", "begora", "check", "guard_ring"]
    done = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith("pass good:")
    done = subprocess.run(command + [str(bad), str(good)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.splitlines()[0].startswith("FAIL bad: no contacted substrate tie")
    assert done.stdout.splitlines()[1].startswith("pass good:")


def test_labels_of_placed_cells_do_not_name_the_ring(tmp_path):
    drawing = closed()
    child = drawing.layout.create_cell("child")
    child.shapes(drawing.layout.layer(8, 2)).insert(db.DText("BOT", 0.5, 0.5))
    drawing.cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    assert guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell").devices == 1


def test_ring_named_only_inside_a_placed_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 20, 20)
    drawing.device(5, 5, 8, 8)
    child = drawing.layout.create_cell("child")
    child.shapes(drawing.layout.layer(8, 2)).insert(db.DText("VSS", 0.5, 0.5))
    drawing.cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    with pytest.raises(GuardRingError, match="carries no label"):
        guard_ring.check(drawing.write(tmp_path / "cell.gds"), "cell")
