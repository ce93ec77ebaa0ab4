# ----------------------------------------------------------------------------
# test_loop.py  lock bench measurements on known answers
# ----------------------------------------------------------------------------
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import waves
from azote import spice
from azote.rawfile import Raw

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402

PS = 1e-12
PERIOD = 2.5e-9
LEVEL = 0.6


# ----------------------------------------------------------------------------
# Lock run on synthetic clocks
# ----------------------------------------------------------------------------

def lock_raw(start_skew, tail_skew, c1_slope, cycles=40):
    """ref and fb trains whose skew decays from start_skew to tail_skew, and a C1 ramp."""
    time = waves.jittered_time((cycles + 2) * PERIOD, 2 * PS)
    rises = PERIOD * np.arange(1, cycles + 1)
    decay = tail_skew + (start_skew - tail_skew) * np.exp(-np.arange(cycles) / 4.0)
    ref = waves.train(time, rises, np.full(cycles, PERIOD / 2))
    fb = waves.train(time, rises + decay, np.full(cycles, PERIOD / 2))
    c1 = 0.6 + c1_slope * time
    names = ["time", "v(xpll.refd)", "v(fb)", "v(xpll.xlpf.nz)"]
    return Raw("synthetic.raw", "transient", names, np.column_stack([time, ref, fb, c1])), decay


class Corner:
    vdd = 2 * LEVEL
    vcc = 2.5


SETUP = {"corner": Corner(), "period": PERIOD, "c1_probe": "v(xpll.xlpf.nz)", "ref_delay": 60 * PS}


@pytest.mark.parametrize("start, tail", [(130 * PS, 6 * PS), (-130 * PS, -6 * PS)])
def test_settling_figures_both_signs(start, tail):
    raw, decay = lock_raw(start, tail, 0.0)
    figures, ref_times, skews, _ = loop.settling_figures(SETUP, raw, 0.5 * PERIOD, "synthetic")

    assert np.sign(skews[0]) == np.sign(start)
    assert figures["start_skew_ps"] == pytest.approx(130, abs=0.5)
    expected = np.max(np.abs(decay[:ref_times.size][-loop.LOCK_CYCLES:])) / PS
    assert figures["lock_skew_ps"] == pytest.approx(expected, abs=0.5)
    assert figures["c1_change_mv"] == pytest.approx(0, abs=1e-6)


def test_c1_change_spans_sixteen_cycles():
    slope = 2e-3 / (100 * PERIOD)
    raw, _ = lock_raw(130 * PS, 5 * PS, slope)
    figures, _, _, _ = loop.settling_figures(SETUP, raw, 0.5 * PERIOD, "synthetic")
    assert figures["c1_change_mv"] == pytest.approx(1e3 * slope * 16 * PERIOD, rel=1e-3)

    raw, _ = lock_raw(130 * PS, 5 * PS, -slope)
    figures, _, _, _ = loop.settling_figures(SETUP, raw, 0.5 * PERIOD, "synthetic")
    assert figures["c1_change_mv"] == pytest.approx(1e3 * slope * 16 * PERIOD, rel=1e-3)


def test_settling_figures_refuse_a_short_run():
    raw, _ = lock_raw(130 * PS, 5 * PS, 0.0, cycles=12)
    with pytest.raises(spice.SimulationError, match="reference edges"):
        loop.settling_figures(SETUP, raw, 0.5 * PERIOD, "synthetic")


def held_raw(offset, c1_error, lock_v=0.6):
    """A run held in reset: vctrl 2 x offset from lock_v at t = 0, decaying over 20 ns."""
    time = np.linspace(0, 12e-9, 1201)
    vctrl = lock_v + 2 * offset * np.exp(-time / 20e-9)
    c1 = np.full(time.size, lock_v + c1_error)
    names = ["time", "v(xpll.vctrl)", "v(xpll.xlpf.nz)"]
    return Raw("held.raw", "transient", names, np.column_stack([time, vctrl, c1]))


FB_EDGES = np.array([2.6, 5.1, 7.6, 10.1]) * 1e-9


@pytest.mark.parametrize("skew", [-130 * PS, 130 * PS])
@pytest.mark.parametrize("sign", [1, -1])
def test_release_state_reads_the_release_time(skew, sign):
    setup = dict(SETUP, log=lambda text: None)
    raw = held_raw(sign * 0.06, 0.002)
    _, _, release = loop.reference_timing(setup, FB_EDGES, skew)
    vctrl, c1 = loop.release_state(setup, raw, FB_EDGES, skew, 0.6)

    assert release == pytest.approx(9.1e-9 if skew < 0 else 9.1e-9 - 130 * PS)
    assert vctrl == pytest.approx(0.6 + sign * 0.12 * math.exp(-release / 20e-9), abs=1e-5)
    assert c1 == pytest.approx(0.602)


@pytest.mark.parametrize("offset, c1_error", [(0.03, 0.0), (-0.03, 0.0), (0.06, 0.008),
                                              (0.06, -0.008)])
def test_release_state_refuses_a_start_out_of_bounds(offset, c1_error):
    setup = dict(SETUP, log=lambda text: None)
    raw = held_raw(offset, c1_error)
    with pytest.raises(loop.LockError):
        loop.release_state(setup, raw, FB_EDGES, -130 * PS, 0.6)


def test_release_state_refuses_a_short_run():
    setup = dict(SETUP, log=lambda text: None)
    raw = held_raw(0.06, 0.0)
    with pytest.raises(spice.SimulationError, match="before release"):
        loop.release_state(setup, raw, np.array([2.6, 5.1, 7.6, 13.6]) * 1e-9, -130 * PS, 0.6)


# ----------------------------------------------------------------------------
# Worst skew
# ----------------------------------------------------------------------------

def test_worst_skew_picks_the_largest_magnitude_in_both_orders():
    head = [200 * PS] * 4
    body = [3 * PS] * 14
    assert loop.worst_skew(head + body + [12 * PS, -17 * PS]) == pytest.approx(17 * PS)
    assert loop.worst_skew(head + body + [-17 * PS, 12 * PS]) == pytest.approx(17 * PS)
    assert loop.worst_skew(head + body + [17 * PS, -12 * PS]) == pytest.approx(17 * PS)


def test_worst_skew_reads_only_the_last_cycles():
    skews = [90 * PS] + [4 * PS] * 16
    assert loop.worst_skew(skews) == pytest.approx(4 * PS)
    assert loop.worst_skew(skews, cycles=17) == pytest.approx(90 * PS)


@pytest.mark.parametrize("skews", [[1 * PS] * 15, [1 * PS] * 15 + [math.nan]])
def test_worst_skew_refuses_short_or_nan(skews):
    with pytest.raises(ValueError):
        loop.worst_skew(skews)


# ----------------------------------------------------------------------------
# Lock point and pump code
# ----------------------------------------------------------------------------

def curve(vctrl, f0=12.8e9, kvco=340e6, bend=-150e6, v0=0.62):
    return f0 + kvco * (vctrl - v0) + bend * (vctrl - v0) ** 2


def test_lock_point_of_a_known_curve():
    points = [(v, curve(v)) for v in (0.45, 0.75, 0.64)]
    vctrl, kvco = loop.lock_point(points, 12.8e9)
    assert vctrl == pytest.approx(0.62, abs=1e-6)
    assert kvco == pytest.approx(340e6, rel=1e-6)

    vctrl, _ = loop.lock_point(points[::-1], 12.8e9)
    assert vctrl == pytest.approx(0.62, abs=1e-6)


def test_lock_point_from_two_points_is_a_line():
    vctrl, kvco = loop.lock_point([(0.45, 12.7e9), (0.75, 12.82e9)], 12.8e9)
    assert vctrl == pytest.approx(0.70)
    assert kvco == pytest.approx(400e6)


@pytest.mark.parametrize("target", [12.70e9, 12.90e9])
def test_lock_point_outside_the_window_fails(target):
    points = [(v, 12.8e9 + 300e6 * (v - 0.6)) for v in (0.45, 0.75, 0.6)]
    with pytest.raises(loop.LockError, match="outside"):
        loop.lock_point(points, target)


def test_lock_point_refuses_nan():
    with pytest.raises(ValueError):
        loop.lock_point([(0.45, 12.7e9), (0.75, math.nan)], 12.8e9)


def test_pump_code_follows_the_gain_count():
    # 340 MHz/V over 0.3 V at 400 MHz, 16 counts a clk_ref4 cycle: 32.64 counts over 256
    # cycles, 714 / 33 = 21.6, code 6
    delta, code = loop.pump_code(12.7e9, 12.7e9 + 102e6, 400e6, 714, 256)
    assert (delta, code) == (33, 6)

    # half the gain doubles the loop current, up to the top code
    assert loop.pump_code(12.7e9, 12.7e9 + 51e6, 400e6, 714, 256) == (16, 15)
    assert loop.pump_code(12.7e9, 12.7e9 + 204e6, 400e6, 714, 256) == (65, 0)


def test_pump_code_refuses_a_falling_band():
    with pytest.raises(loop.LockError):
        loop.pump_code(12.8e9, 12.7e9, 400e6, 714, 256)


# ----------------------------------------------------------------------------
# Division ratio
# ----------------------------------------------------------------------------
TANK_PERIOD = 78.125 * PS


@pytest.mark.parametrize("ratio", [32, 31, 16, 64])
def test_cycles_per_period_reads_the_ratio(ratio):
    tank = TANK_PERIOD * np.arange(300) + 3 * PS
    fb = tank[5::ratio][:4] + 20 * PS
    cycles = loop.cycles_per_period(tank, fb)

    assert cycles == pytest.approx(np.full(cycles.size, ratio), abs=1e-9)


def test_cycles_per_period_shows_a_late_first_edge():
    tank = TANK_PERIOD * np.arange(200)
    fb = tank[[10, 42, 74]] + np.array([10, 0, 0]) * PS
    cycles = loop.cycles_per_period(tank, fb)

    assert cycles[0] == pytest.approx(32 - 10 / 78.125, abs=1e-9)
    assert cycles[1] == pytest.approx(32, abs=1e-9)


@pytest.mark.parametrize("tank, fb", [
    (TANK_PERIOD * np.arange(100), [1e-9]),
    (TANK_PERIOD * np.arange(100), [1e-9, 20e-9]),
    (TANK_PERIOD * np.arange(100), [3e-9, 1e-9]),
    (TANK_PERIOD * np.arange(100), [1e-9, float("nan")]),
    ([], [1e-9, 2e-9]),
])
def test_cycles_per_period_refuses_bad_edges(tank, fb):
    with pytest.raises(ValueError):
        loop.cycles_per_period(tank, fb)


# ----------------------------------------------------------------------------
# Start state
# ----------------------------------------------------------------------------

def test_start_skew_alternates_between_corners_and_starts_out_of_lock():
    order = ["typ", "slow", "fast"]
    skews = [loop.START_SKEW[name] for name in order]
    assert all(abs(skew) >= 105 * PS for skew in skews)
    assert all(a * b < 0 for a, b in zip(skews, skews[1:]))


def test_start_offsets_meet_the_plan():
    assert loop.VCTRL_OFFSET - 0.035 >= loop.OFFSET_FLOOR
    assert loop.C1_REFIT < loop.C1_TOLERANCE


# ----------------------------------------------------------------------------
# Logs and figures
# ----------------------------------------------------------------------------
GOOD_LOG = "Circuit: loop\n\nWarning: singular matrix: check node x\npoints = 8.708000e+03\nstop = 1.300000e-08\n"


def test_run_figures_read_a_good_log():
    found = loop.run_figures(GOOD_LOG, ("points", "stop"))
    assert found == {"points": 8708.0, "stop": 1.3e-8}


@pytest.mark.parametrize("text, match", [
    (GOOD_LOG + "wrtie: no such command available in ngspice\n", "no such command"),
    (GOOD_LOG.replace("stop = 1.300000e-08", "stop = 1.3e-0.8x"), "garbled"),
    (GOOD_LOG.replace("stop = 1.300000e-08", "stop = nan"), "stop"),
    (GOOD_LOG.replace("stop = 1.300000e-08\n", ""), "lacks stop"),
    (GOOD_LOG + "Error: no such vector v(fb)\n", "ngspice reported"),
])
def test_run_figures_refuse_a_bad_log(text, match):
    with pytest.raises(spice.SimulationError, match=match):
        loop.run_figures(text, ("points", "stop"))


def test_figure_lines_refuse_nan_and_missing():
    figures = {"lock_skew_ps": 6.5, "power_mw": math.nan}
    assert loop.figure_lines(figures, ["lock_skew_ps"]) == ["lock_skew_ps = 6.5"]
    with pytest.raises(ValueError, match="power_mw"):
        loop.figure_lines(figures, ["lock_skew_ps", "power_mw"])
    with pytest.raises(ValueError, match="no figure"):
        loop.figure_lines(figures, ["start_skew_ps"])


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_presets_are_checked(tmp_path):
    path = tmp_path / "presets.json"
    path.write_text('{"corners": {"typ": {"band": 18, "reference_hz": 400e6}, '
                    '"slow": {"band": 40}, "fast": {"vctrl_v": 0.6}}}')
    assert loop.read_presets(path, "typ")["band"] == 18
    for corner in ("slow", "fast", "nokit"):
        with pytest.raises(loop.LockError):
            loop.read_presets(path, corner)
    path.write_text('{"corners": {"typ": {"band": 18, "reference_hz": 409.4e6}}}')
    with pytest.raises(loop.LockError, match="reference"):
        loop.read_presets(path, "typ")
    path.write_text('{"corners": {"typ": {"band": 18')
    with pytest.raises(loop.LockError, match="not JSON"):
        loop.read_presets(path, "typ")
    with pytest.raises(loop.LockError, match="no presets"):
        loop.read_presets(tmp_path / "none.json", "typ")


def test_package_constants(tmp_path):
    path = tmp_path / "azote_pkg.sv"
    path.write_text("package azote_pkg;\n  localparam int GAIN_WINDOW = 1024;  // cycles\n"
                    "  localparam int unsigned GAIN_K = 10'd714;\nendpackage\n")
    assert loop.read_package(path) == (714, 1024)
    path.write_text("package azote_pkg;\n  localparam int GAIN_WINDOW = 1024;\nendpackage\n")
    with pytest.raises(loop.LockError, match="GAIN_K"):
        loop.read_package(path)


def test_c1_node_is_the_capacitor_node():
    text = (".subckt lpf vctrl vss\nXR1 vctrl nz vss rppd w=2e-6 l=178e-6 b=0 m=1\n"
            "XC1A nz vss cap_cmim w=63e-6 l=63e-6 m=1\nXC2 vctrl vss cap_cmim w=9e-6 l=9e-6 m=1\n"
            ".ends lpf\n")
    assert loop.c1_node(text) == ("nz", ["nz"])
    with pytest.raises(loop.LockError):
        loop.c1_node(text.replace("XC1A nz", "XC1A vctrl"))


def test_c1_node_presets_the_resistor_halves_but_not_the_switch_drive():
    text = (".subckt lpf vctrl fast vdd vss\nXR1A vctrl nm vss rppd w=2e-6 l=89e-6 b=0 m=1\n"
            "XR1B nm nz vss rppd w=2e-6 l=89e-6 b=0 m=1\n"
            "XC1A nz vss cap_cmim w=63e-6 l=63e-6 m=1\n"
            "XSI1 fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
            "XSN nz fast nm vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1\n"
            "XWM nm vss cparasitic c=5f\n.ends lpf\n")
    assert loop.c1_node(text) == ("nz", ["nm", "nz"])


def test_netlist_kind_names_the_extracted_divider(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* div2_iq, extracted by the project\n* div2_iq\n"
                       ".subckt div2_iq clkp clkn ip in qp qn ibias vcc vss\n.ends div2_iq\n")
    corner = types.SimpleNamespace(netlist=netlist)
    assert loop.netlist_kind(corner) == "schematic, div2_iq extracted"
    netlist.write_text("* vco\n.subckt vco tankp tankn\n.ends vco\n")
    assert loop.netlist_kind(corner) == "schematic"


# ----------------------------------------------------------------------------
# Reference driver
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("skew", [-110 * PS, 110 * PS])
def test_reference_source_leads_by_the_driver_delay(skew):
    early = dict(SETUP, ref_delay=40 * PS)
    late = dict(SETUP, ref_delay=70 * PS)
    source_early, first_early, release_early = loop.reference_timing(early, FB_EDGES, skew)
    source_late, first_late, release_late = loop.reference_timing(late, FB_EDGES, skew)
    assert first_early == pytest.approx(first_late)
    assert release_early == pytest.approx(release_late)
    assert source_early - source_late == pytest.approx(30 * PS)
    assert first_early - source_early == pytest.approx(
        40 * PS + loop.EDGE / 2 + loop.REF_LEAD_CYCLES * PERIOD)


def test_driver_delay_reads_pin_to_detector():
    time = waves.jittered_time(8 * PERIOD, 1 * PS)
    rises = PERIOD * np.arange(1, 7)
    pin = waves.train(time, rises, np.full(6, PERIOD / 2))
    detector = waves.train(time, rises + 55 * PS, np.full(6, PERIOD / 2))
    assert loop.driver_delay(time, pin, detector, LEVEL) == pytest.approx(55 * PS, abs=1 * PS)
    # swapped, the detector edge comes a period less 55 ps after the pin's
    with pytest.raises(spice.SimulationError):
        loop.driver_delay(time, detector, pin, LEVEL)
    with pytest.raises(spice.SimulationError):
        loop.driver_delay(time, pin, np.zeros_like(time), LEVEL)
