import concurrent.futures

import pytest

from begora import brownout, spice
from begora.files import read_toml
from begora.limits import load_corners
from begora.monitor_benches import DIP_FALL_S, DIP_HOLD_S, DIP_START_S, DIP_STEP_S
from conftest import ROOT

LIMITS = ROOT / "signoff" / "bor.limits.toml"
MONITOR_SIZES = ROOT / "designs" / "bor" / "sizes.toml"
CORNERS = load_corners(LIMITS)

# The second review's case 1: VDD falls from GOOD high to 1 V, stays there for 20 us, collapsing the reference,
# and comes back to 2.6 V within 1 us, below every oscillator corner. It starts, falls, holds and steps like the
# dip bench.
# The return of 1.6 V in 1 us stopped with a time step too small at ff_cold with the trapezoidal method, and at
# fs_cold with the gear method alone, so these runs take the gear method with a relative tolerance of 1e-4.
TOP_V = 3.3
LEVEL_V = 1.0
RETURN_V = 2.6
RETURN_S = 1e-6
AFTER_S = 300e-6
GOOD_MAX_V = 0.3
RECOVERED_TOLERANCE = 0.05


def case_run(corner, folder):
    cell = brownout.spice_subcircuit(brownout.load_monitor(MONITOR_SIZES))
    low = DIP_START_S + DIP_FALL_S
    back = low + DIP_HOLD_S
    deck = "\n".join([
        f"* a dip to {LEVEL_V:g} V that returns to {RETURN_V:g} V at {corner.name}", *brownout.corner_header(corner),
        cell,
        f"vdd vdd 0 pwl 0 {TOP_V:g} {DIP_START_S:g} {TOP_V:g} {low:g} {LEVEL_V:g} {back:g} {LEVEL_V:g} "
        f"{back + RETURN_S:g} {RETURN_V:g}",
        "xdut vdd 0 good bor",
        ".control", *brownout.OPTIONS, "option method=gear reltol=1e-4",
        f"tran {DIP_STEP_S:g} {back + RETURN_S + AFTER_S:g} 0 {DIP_STEP_S:g}",
        f"meas tran before find v(good) at={DIP_START_S:g}",
        f"let after = time ge {back:g}",
        "let highest = vecmax(v(good) * after - 10 * (1 - after))",
        'echo "highest = $&highest"',
        f"meas tran settled find v(xdut.reference) at={back + RETURN_S + AFTER_S:g}",
        ".endc", ".end"])
    where = folder / corner.name
    return corner, spice.figures(spice.run(deck + "\n", where), ("before", "highest", "settled"), where / "deck.log")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dips")
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        return dict(pool.map(lambda corner: case_run(corner, folder), CORNERS))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_good_stays_low_after_a_dip_that_returns_below_the_trip(runs, corner):
    found = runs[corner]
    assert found["before"] > 0.9 * TOP_V
    assert found["highest"] <= GOOD_MAX_V, f"GOOD reached {found['highest']:.3f} V after the dip at {corner.name}"


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_reference_recovers_at_the_lower_supply(runs, corner):
    predicted = read_toml(MONITOR_SIZES, ValueError, "sizes file")["corner"][corner.name]["reference_v"]
    assert abs(runs[corner]["settled"] - predicted) <= RECOVERED_TOLERANCE * predicted
