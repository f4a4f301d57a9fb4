import pytest

from begora import spice


def test_figures_are_read_from_the_log():
    log = "vgs = 1.000000e+00\ngm = 2.5e-04\ngm = 3.0e-04\n"
    assert spice.figures(log, ("vgs", "gm"), "run.log") == {"vgs": 1.0, "gm": 3.0e-04}


def test_missing_and_garbled_figures_fail():
    with pytest.raises(spice.SpiceError, match="gds is not in run.log"):
        spice.figures("gm = 1\n", ("gds",), "run.log")
    with pytest.raises(spice.SpiceError, match="not a number: 1mS"):
        spice.figures("gm = 1mS\n", ("gm",), "run.log")


def test_a_deck_that_fails_raises(tmp_path):
    deck = "* broken\n.lib cornerMOShv.lib mos_tt\nxm d g 0 0 sg13_hv_nokit w=1u l=1u\nvd d 0 1\nvg g 0 1\n" \
           ".control\nop\nprint v(d)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="see .*deck.log"):
        spice.run(deck, tmp_path / "run")


def test_a_deck_that_runs(tmp_path):
    deck = "* divider\nv1 a 0 3.3\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path / "run")
    assert spice.figures(log, ("v(b)",), "log")["v(b)"] == pytest.approx(2.2)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="'nokit' is not a MOS corner"):
        spice.mos_header("nokit", 27)
