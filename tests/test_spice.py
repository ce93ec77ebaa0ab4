# ----------------------------------------------------------------------------
# test_spice.py  ngspice log checks and figure reading
# ----------------------------------------------------------------------------
import shutil

import pytest

from azote import spice

CLEAN = """
Circuit: probe
No. of Data Rows : 1
span = 2.500000e+00
gain = -1.25e-3
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_read_names_and_values():
    found = spice.figures(CLEAN)
    assert found == {"span": 2.5, "gain": -1.25e-3}


def test_figures_keep_the_last_value_of_a_name():
    assert spice.figures("x = 1\nx = 3\n")["x"] == 3


@pytest.mark.parametrize("value", ["nan", "NaN", "-nan", "inf", "-inf"])
def test_figure_that_is_not_finite_raises(value):
    with pytest.raises(spice.SimulationError):
        spice.figures("span = 1\nskew = %s\n" % value)


def test_missing_figure_raises():
    found = spice.figures(CLEAN)
    assert spice.require(found, ["gain", "span"]) == [-1.25e-3, 2.5]
    with pytest.raises(spice.SimulationError, match="missing figures: offset"):
        spice.require(found, ["span", "offset"])


def test_garbled_figure_line_is_not_read():
    found = spice.figures("span = 2.5 volts\nspan2 == 3\n")
    assert found == {}
    with pytest.raises(spice.SimulationError):
        spice.require(found, ["span"])


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "frobnicate: no such command available in ngspice",
    "Error: &x: no such variable.",
    "Error: Can't evaluate \"1/0\"",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    " meas tran ta when v(fb)=0.6 rise=40 failed!",
    "simulation interrupted",
])
def test_log_with_an_error_raises(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(CLEAN + line + "\n")


def test_clean_log_and_warnings_pass():
    spice.check_log(CLEAN + "Warning: vcc: no DC path to ground\n")


def test_run_fails_on_an_unknown_command(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nfrobnicate 3\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="no such command"):
        spice.run(deck, "probe", tmp_path, timeout=60)


def test_run_returns_figures_of_a_clean_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "probe\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho \"tap = $&v(b)\"\n.endc\n.end\n"
    found = spice.figures(spice.run(deck, "probe", tmp_path, timeout=60))
    assert found["tap"] == pytest.approx(0.75, rel=1e-6)
