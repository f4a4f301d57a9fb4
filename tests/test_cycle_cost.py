import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("cycle_cost", ROOT / "studies" / "cycle_cost" / "run.py")
cycle_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cycle_cost)


def mark(user, system):
    # a /proc/PID/stat line whose 14th and 15th fields are the user and system ticks
    return f"4242 (ngspice) R 1 2 3 0 -1 4194304 10 0 0 0 {user} {system} 0 0 20 0 1 0 5"


def test_cost_from_four_marks(monkeypatch):
    monkeypatch.setattr(cycle_cost.os, "sysconf", lambda name: 100)
    log = "\n".join([mark(10, 0), mark(200, 10), mark(210, 10), mark(1390, 30)]) + "\n"
    marks = cycle_cost.cpu_seconds(log, "run.log")
    # 2.0 s for the short record and 12.0 s for the long one leave 10 s over 1,000 cycles
    assert cycle_cost.cost_ms(*marks, 1000, "run.log") == pytest.approx(10.0)


def test_records_in_the_wrong_order_fail():
    with pytest.raises(SystemExit, match="no positive cost"):
        cycle_cost.cost_ms(0.0, 12.0, 12.0, 14.0, 1000, "run.log")


def test_no_cycles_fail():
    with pytest.raises(SystemExit, match="measures 0 cycles"):
        cycle_cost.cost_ms(0.0, 2.0, 2.0, 14.0, 0, "run.log")


def test_three_marks_fail():
    log = "\n".join([mark(10, 0), mark(200, 10), mark(210, 10)]) + "\n"
    with pytest.raises(SystemExit, match="3 CPU marks"):
        cycle_cost.cpu_seconds(log, "run.log")


def test_missing_and_garbled_figures_fail():
    with pytest.raises(SystemExit, match="out_pp_end is not in"):
        cycle_cost.figure("cycles = 1000\n", "out_pp_end", "run.log")
    with pytest.raises(SystemExit, match="not a number"):
        cycle_cost.figure("out_pp_end = 0.5V\n", "out_pp_end", "run.log")
    assert cycle_cost.figure("out_pp_end = 5.43e-01\n", "out_pp_end", "run.log") == pytest.approx(0.543)
