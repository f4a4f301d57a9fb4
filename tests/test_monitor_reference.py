import concurrent.futures

import pytest

from begora import brownout, spice
from begora.files import read_toml
from begora.limits import load_corners
from conftest import ROOT

LIMITS = ROOT / "signoff" / "bor.limits.toml"
MONITOR_SIZES = ROOT / "designs" / "bor" / "sizes.toml"
CORNERS = load_corners(LIMITS)

# the trip window's supplies, swept down from the highest supply of the monitor's corners
SWEEP_TOP_V = 3.63
SWEEP_BOTTOM_V = 2.5
SWEEP_STEP_V = 0.005
START_TOLERANCE = 0.05
HOLD_TOLERANCE = 0.01

# A ramp with every node at 0 V is the test that the start-up serves. The .op alone reaches the reference
# from all nodes at 0 V without the start-up too, since ngspice's Newton iteration leaves the zero-current state.
RAMP_S = 10e-6
RAMP_READ_S = 100e-6
RAMP_STEP_S = 10e-9

# A ramp of 10 ms at tt, read where VDD passes 2.85 V as on the ramp bench. MS2 with its source on VSS released
# the start-up at a few pA, and the reference then rested below 0.5 V there.
SLOW_RAMP_S = 10e-3
SLOW_STEP_S = 1e-6
SLOW_STOP_V = 2.85


def reference_run(corner, folder):
    # an .op from every node at 0 V at the corner's supply, then the reference over a falling supply
    cell = brownout.spice_subcircuit(brownout.load_monitor(MONITOR_SIZES))
    deck = "\n".join([
        f"* the monitor's reference at {corner.name}", *brownout.corner_header(corner),
        cell, f"vdd vdd 0 {corner.vdd:g}", "xdut vdd 0 good bor",
        ".control", *brownout.OPTIONS, "op", 'echo "started = $&v(xdut.reference)"',
        f"dc vdd {SWEEP_TOP_V:g} {SWEEP_BOTTOM_V:g} -{SWEEP_STEP_V:g}",
        "let highest = maximum(v(xdut.reference))", "let lowest = minimum(v(xdut.reference))",
        'echo "highest = $&highest"', 'echo "lowest = $&lowest"',
        f"meas dc nominal find v(xdut.reference) at={corner.vdd:g}", 'echo "nominal = $&nominal"',
        f"alter vdd pwl = [ 0 0 {RAMP_S:g} {corner.vdd:g} ]",
        f"tran {RAMP_STEP_S * 10:g} {RAMP_READ_S:g} 0 {RAMP_STEP_S:g} uic",
        f"meas tran ramped find v(xdut.reference) at={RAMP_READ_S:g}", 'echo "ramped = $&ramped"',
        ".endc", ".end"])
    where = folder / corner.name
    return corner, spice.figures(spice.run(deck + "\n", where), ("started", "highest", "lowest", "nominal", "ramped"),
                                 where / "deck.log")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        return dict(pool.map(lambda corner: reference_run(corner, folder), CORNERS))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_reference_starts_from_every_node_at_zero(runs, corner):
    predicted = read_toml(MONITOR_SIZES, ValueError, "sizes file")["corner"][corner.name]["reference_v"]
    started = runs[corner]["started"]
    assert abs(started - predicted) <= START_TOLERANCE * predicted, (
        f"{corner.name}: {started:.4f} V from all nodes at 0 V against the sizer's {predicted:.4f} V")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_reference_holds_across_the_trip_window(runs, corner):
    found = runs[corner]
    nominal = found["nominal"]
    drift = max(found["highest"] - nominal, nominal - found["lowest"]) / nominal
    assert drift <= HOLD_TOLERANCE, (
        f"{corner.name}: the reference moves by {100 * drift:.3f} % from {SWEEP_TOP_V} V to {SWEEP_BOTTOM_V} V")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_reference_starts_on_a_ramp_from_every_node_at_zero(runs, corner):
    found = runs[corner]
    assert abs(found["ramped"] - found["nominal"]) <= START_TOLERANCE * found["nominal"], (
        f"{corner.name}: {found['ramped']:.4f} V {RAMP_READ_S * 1e6:g} us into a {RAMP_S * 1e6:g} us ramp, against "
        f"{found['nominal']:.4f} V in DC")


def test_reference_starts_on_a_slow_ramp(tmp_path):
    # the operating point at the supply where the ramp stops, then the ramp from every node at 0 V
    corner = next(corner for corner in CORNERS if corner.name == "tt")
    cell = brownout.spice_subcircuit(brownout.load_monitor(MONITOR_SIZES))
    stop = SLOW_RAMP_S * SLOW_STOP_V / corner.vdd
    deck = "\n".join([
        "* the monitor's reference on a slow ramp at tt", *brownout.corner_header(corner),
        cell, f"vdd vdd 0 {SLOW_STOP_V:g}", "xdut vdd 0 good bor",
        ".control", *brownout.OPTIONS, "op", 'echo "operating = $&v(xdut.reference)"',
        f"alter vdd pwl = [ 0 0 {SLOW_RAMP_S:g} {corner.vdd:g} ]",

        # trtol=1 as on the ramp bench, where a 10 ms ramp stopped with a time step too small at four corners
        "option trtol=1",
        f"tran {SLOW_STEP_S:g} {stop:g} 0 {SLOW_STEP_S:g} uic",
        f"meas tran ramped find v(xdut.reference) at={stop:g}", 'echo "ramped = $&ramped"',
        ".endc", ".end"])
    found = spice.figures(spice.run(deck + "\n", tmp_path), ("operating", "ramped"), tmp_path / "deck.log")
    assert abs(found["ramped"] - found["operating"]) <= START_TOLERANCE * found["operating"], (
        f"{found['ramped']:.4f} V at {SLOW_STOP_V:g} V on a {SLOW_RAMP_S * 1e3:g} ms ramp, against "
        f"{found['operating']:.4f} V in DC")
