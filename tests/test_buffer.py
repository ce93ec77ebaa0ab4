# ----------------------------------------------------------------------------
# test_buffer.py  buffer bench measurements and log checks
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import waves

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("buffer", ROOT / "bench" / "buffer.py")
buffer = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(buffer)

PERIOD = 156.25e-12
EDGE = 25e-12


def clock(duty, stop=3e-9):
    """Differential clock of the given duty, mid-level crossings exact."""
    time = waves.jittered_time(stop, 1e-12)
    plus = waves.pulse(time, 0, EDGE, duty * PERIOD - EDGE, EDGE, PERIOD, 2.26, 2.5)
    minus = 4.76 - plus
    return time, plus, minus


# ----------------------------------------------------------------------------
# Duty of the trimmed outputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.47, 0.5, 0.508])
def test_duty_error_of_known_clock(duty):
    time, plus, minus = clock(duty)
    mean, error = buffer.duty_error(time, plus, minus, 0.5e-9)

    assert mean == pytest.approx(100 * duty, abs=0.01)
    assert error == pytest.approx(abs(100 * duty - 50), abs=0.01)


def test_duty_error_follows_the_output_order():
    time, plus, minus = clock(0.47)
    assert buffer.duty_error(time, plus, minus, 0.5e-9)[0] == pytest.approx(47, abs=0.01)
    assert buffer.duty_error(time, minus, plus, 0.5e-9)[0] == pytest.approx(53, abs=0.01)


def test_duty_error_keeps_the_worst_cycle():
    time, plus, minus = clock(0.5)
    _, wide, _ = clock(0.52)
    plus = np.where((time > 1.0e-9) & (time < 1.0e-9 + PERIOD), wide, plus)
    minus = 4.76 - plus
    mean, error = buffer.duty_error(time, plus, minus, 0.5e-9)

    assert error == pytest.approx(2, abs=0.05)
    assert mean < 50.5


def test_duty_error_refuses_a_flat_output():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        buffer.duty_error(time, np.full_like(time, 2.4), np.full_like(time, 2.3), 0.5e-9)


# ----------------------------------------------------------------------------
# Worse of the two buffers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.47, 0.506), (0.506, 0.47)])
def test_worse_buffer_is_kept_in_either_order(first, second):
    outputs, time = {}, None
    for side, duty in zip("iq", (first, second)):
        time, plus, minus = clock(duty)
        outputs[side] = (plus, minus)
    errors = buffer.trimmed_errors(time, outputs, 0.5e-9)
    side, value = buffer.worst({key: error for key, (_, error) in errors.items()})

    assert value == pytest.approx(3, abs=0.01)
    assert side == ("i" if first == 0.47 else "q")


@pytest.mark.parametrize("values, expected", [
    ({"i": 0.4, "q": 0.9}, ("q", 0.9)),
    ({"i": 0.9, "q": 0.4}, ("i", 0.9)),
    ({"i": -1.3, "q": 0.9}, ("i", 1.3)),
    ({"i": 0.9, "q": -1.3}, ("q", 1.3)),
])
def test_worst_takes_the_magnitude(values, expected):
    side, value = buffer.worst(values)
    assert (side, value) == (expected[0], pytest.approx(expected[1]))


@pytest.mark.parametrize("values", [{}, {"i": 0.4, "q": math.nan}, {"i": math.inf, "q": 0.1}])
def test_worst_refuses_missing_or_nan(values):
    with pytest.raises(buffer.BenchError):
        buffer.worst(values)


# ----------------------------------------------------------------------------
# Logs and figures
# ----------------------------------------------------------------------------

LOG = """Circuit: * buffer trim search
1 : condition met: stop  when time = 2e-09
doAnalyses: Too many iterations without convergence
tran simulation interrupted
2 : condition met: stop  when time = 4e-09
doAnalyses: pause requested
simulation interrupted
code_i = 22
code_q = -16
"""


def test_figures_of_a_clean_log():
    buffer.check_log(LOG, "search")
    found = buffer.read_figures(LOG, ["code_i", "code_q"])
    assert found == {"code_i": 22.0, "code_q": -16.0}


def test_trial_lines_are_not_figures():
    log = LOG.replace("code_i = 22\n", "chop 1 trial 2 held 2 codes 16 -15\ncode_i = 22\n")
    buffer.check_log(log, "search")
    assert buffer.read_figures(log, ["code_i"]) == {"code_i": 22.0}
    with pytest.raises(buffer.BenchError):
        buffer.read_figures(log, ["chop"])


# ----------------------------------------------------------------------------
# Trial timing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("periods", [1, 2, 3, 4])
def test_every_trial_ends_just_after_a_clock_edge(periods):
    end = 2 * buffer.PROBE + buffer.START + periods * buffer.CLOCK_PERIOD
    edges = (end - buffer.CLOCK_LEAD - buffer.CLOCK_DELAY) / buffer.CLOCK_PERIOD
    assert edges == pytest.approx(round(edges), abs=1e-6)
    assert 0 < buffer.READ < buffer.CLOCK_LEAD
    assert buffer.LEVEL < buffer.CLOCK_PERIOD - buffer.CLOCK_LEAD


def test_trial_lengths_are_whole_clock_periods():
    for length in (buffer.FIRST_SHORTEST, buffer.START, buffer.STEP, buffer.LONGEST):
        ratio = length / buffer.CLOCK_PERIOD
        assert ratio == pytest.approx(round(ratio)) and ratio >= 1
    assert buffer.FIRST_SHORTEST <= buffer.START
    assert buffer.CLOCK_PERIOD < buffer.STEP < buffer.LONGEST


@pytest.mark.parametrize("line", [
    "bogus: no such command available in ngspice",
    "Error: measure  decision_i  find(AT) : out of interval",
    " meas tran decision_i find v(douti) at=9.95e-09 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "doAnalyses: Too many iterations without convergence",
])
def test_log_errors_raise(line):
    with pytest.raises(buffer.BenchError):
        buffer.check_log(LOG.replace("code_i = 22\n", line + "\ncode_i = 22\n"), "search")


@pytest.mark.parametrize("text, names", [
    (LOG, ["code_i", "trials"]),
    (LOG.replace("code_q = -16", "code_q = nan"), ["code_q"]),
    (LOG.replace("code_q = -16", "code_q = inf"), ["code_q"]),
    (LOG.replace("code_q = -16", "code_q = -1.6.0"), ["code_q"]),
    (LOG.replace("code_q = -16", "code_q = $&code_q"), ["code_q"]),
    ("", ["code_i"]),
])
def test_missing_or_garbled_figures_raise(text, names):
    with pytest.raises(buffer.BenchError):
        buffer.read_figures(text, names)


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

CELL = """.subckt pair inp inn outp outn tail vss
XQ1  outn  inp  tail vss  npn13G2 Nx=1   $ left
XQ2  outp  inn  tail vss  npn13G2 Nx=1
+ le=1e-6
XR1  vcc   outp vss  rppd w=1e-6 l=1e-6
.ends pair
"""


def test_npn_terminals_of_a_cell():
    ports, devices = buffer.npn_terminals(CELL, "pair")
    assert ports == ["inp", "inn", "outp", "outn", "tail", "vss"]
    assert devices == [("XQ1", "outn", "inp", "tail"), ("XQ2", "outp", "inn", "tail")]
    nets = buffer.instance_nets(ports, devices, "xdut", ("a", "b", "c", "d", "e", "0"))
    assert nets[0] == ("xdut.XQ1", "d", "a", "e")


def test_npn_terminals_refuse_a_missing_cell():
    with pytest.raises(buffer.BenchError):
        buffer.npn_terminals(CELL, "other")


def test_input_pairs_are_split_four_ways():
    ports, devices = buffer.npn_terminals((ROOT / "circuit" / "cml_buf.spice").read_text(),
                                          "cml_buf")
    bases = [base for _, _, base, _ in devices]
    assert bases.count("inp") >= 4 and bases.count("inn") >= 4


class Raw(SimpleNamespace):
    def __getitem__(self, name):
        return self.vectors[name]


def stress_raw(base, collector):
    time = np.linspace(0, 2e-9, 201)
    wave = np.sin(2 * np.pi * 1e9 * time)
    vectors = {"v(b)": base + 0.1 * wave, "v(c)": collector - 0.1 * wave, "v(e)": 0.0 * time + 1.0}
    return Raw(time=time, vectors=vectors)


@pytest.mark.parametrize("order", [1, -1])
def test_npn_stress_takes_the_worst_device(order):
    raw = stress_raw(2.3, 2.2)
    raw.vectors["v(c2)"] = raw.vectors["v(c)"] + 0.3
    devices = [("XQ1", "c", "b", "e"), ("XQ2", "c2", "b", "0")][::order]
    vbc, vce_min, vce_max = buffer.npn_stress(raw, devices, 0.0)

    assert vbc == pytest.approx(0.3, abs=1e-3)
    assert vce_min == pytest.approx(1.1, abs=1e-3)
    assert vce_max == pytest.approx(2.6, abs=1e-3)


def test_npn_stress_refuses_nan():
    raw = stress_raw(2.3, 2.2)
    raw.vectors["v(c)"][50] = math.nan
    with pytest.raises(buffer.BenchError):
        buffer.npn_stress(raw, [("XQ1", "c", "b", "e")], 0.0)
