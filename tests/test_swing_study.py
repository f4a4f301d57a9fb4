import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("swing_study", ROOT / "studies" / "swing" / "run.py")
swing_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing_study)


@pytest.mark.parametrize("value, passed", [(0.5499, True), (0.5501, False), (0.4501, True), (0.4499, False)])
def test_closed_loop_just_either_side_of_ten_percent(value, passed):
    # above and below a closed loop of 0.5 V
    assert swing_study.compare("closed", value, 0.5, swing_study.CLOSED_TOLERANCE) == passed


@pytest.mark.parametrize("value, passed", [(0.5049, True), (0.5051, False), (0.4951, True), (0.4949, False)])
def test_step_just_either_side_of_one_percent(value, passed):
    assert swing_study.compare("step", value, 0.5, swing_study.STEP_TOLERANCE) == passed


def log(values):
    return "".join(f"pp_{cycle}              =  {value} from=  1.0e-05 to=  1.1e-05\n" for cycle, value in values)


def test_readings_in_cycle_order():
    found = swing_study.readings(log([(1000, "5.8e-01"), (500, "5.9e-01")]), "closed.log")
    assert found == [(500, 0.59), (1000, 0.58)]


def test_missing_and_garbled_readings_fail():
    with pytest.raises(SystemExit, match="no reading"):
        swing_study.readings("tran done\n", "closed.log")
    with pytest.raises(SystemExit, match="not a number"):
        swing_study.readings(log([(500, "failed")]), "closed.log")


@pytest.mark.parametrize("earlier, steady", [(0.5049, True), (0.5051, False), (0.4951, True), (0.4949, False)])
def test_steady_just_either_side_of_one_percent(earlier, steady):
    # a swing falling to 0.5 V and rising to it, 4,000 cycles before the last reading
    found = [(8000, earlier), (10000, 0.501), (12000, 0.5)]
    if steady:
        assert swing_study.steady(found) == (0.5, pytest.approx(abs(earlier - 0.5) / 0.5))
    else:
        with pytest.raises(SystemExit, match="not steady"):
            swing_study.steady(found)


def test_steady_needs_a_reading_a_span_before_the_last():
    with pytest.raises(SystemExit, match="no reading 4000 cycles before"):
        swing_study.steady([(9000, 0.5), (12000, 0.5)])


def test_missing_and_garbled_figures_fail():
    with pytest.raises(SystemExit, match="out_pp_v is not in"):
        swing_study.figure("cycles = 720\n", "out_pp_v", "bench.log")
    with pytest.raises(SystemExit, match="not a number: unsettled"):
        swing_study.figure("out_pp_v = unsettled\n", "out_pp_v", "bench.log")
    assert swing_study.figure("out_pp_v = 5.78667e-01\n", "out_pp_v", "bench.log") == pytest.approx(0.578667)


def test_closed_deck_starts_the_arm_and_reads_every_span():
    from begora.case import load_case
    deck = swing_study.closed_deck(load_case(swing_study.CASE), 1.2e-3, 1000, 40)
    lines = deck.splitlines()
    assert "rm out motion1 40" in lines
    assert "ikick motion1 motion2 pwl(0 0.0012 10p 0)" in lines
    assert ".option method=trap" in lines
    assert [line.split()[2] for line in lines if line.startswith("meas tran")] == ["pp_500", "pp_1000"]
