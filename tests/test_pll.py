# ----------------------------------------------------------------------------
# test_pll.py  model bench measurements on known signals
# ----------------------------------------------------------------------------
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import lock_record  # noqa: E402
import pll  # noqa: E402
from azote import model, spice  # noqa: E402

NETLIST = """\
.subckt vtune vctrl force sel0 sel1 sel2 high low
+ iref vdd vss
R1 vctrl vss 1k
.ends vtune
"""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_ports_follow_the_subcircuit():
    ports = pll.subckt_ports(NETLIST, "vtune")
    assert ports == ["vctrl", "force", "sel0", "sel1", "sel2", "high", "low", "iref", "vdd", "vss"]
    nets = {port: port.upper() for port in ports}
    assert pll.place("XVT", "vtune", nets, ports).split()[1:3] == ["VCTRL", "FORCE"]
    del nets["iref"]
    with pytest.raises(spice.SimulationError):
        pll.place("XVT", "vtune", nets, ports)
    with pytest.raises(spice.SimulationError):
        pll.subckt_ports(NETLIST, "vco")


# ----------------------------------------------------------------------------
# Tank counts and curves
# ----------------------------------------------------------------------------
def tank_wave(frequency, amplitude=0.45, step=1e-12, stop=None):
    stop = pll.TANK_SETTLE + pll.COUNT if stop is None else stop
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time)


def test_tank_frequency_known_tone():
    for tone in (12.5e9, 12.7e9):
        frequency, swing = pll.tank_frequency(*tank_wave(tone))
        assert frequency == pytest.approx(tone, rel=2e-4)
        assert swing == pytest.approx(0.9, rel=0.01)


def test_tank_frequency_rejects_dead_tank():
    with pytest.raises(spice.SimulationError):
        pll.tank_frequency(*tank_wave(12.5e9, amplitude=0.1))
    with pytest.raises(spice.SimulationError):
        pll.tank_frequency(*tank_wave(12.5e9, stop=1e-9))


def test_tank_carries_the_loop_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "circuit" / (cell + ".spice")).read_text()
                               for cell in ("bias", "vco", "bank", "div2_iq")))
    corner = types.SimpleNamespace(netlist=netlist, vdd=1.2, vcc=2.5)
    lines = pll.tank(pll.Cells(corner))
    loads = [line.split() for line in lines if "cparasitic" in line]
    assert sorted(load[1] for load in loads) == ["in", "ip", "qn", "qp"]
    assert {load[4] for load in loads} == {"c=3f"}
    bias = next(line for line in lines if line.startswith("XBIAS")).split()
    assert bias[1:4] == ["bias_en", "ibvco", "ibiq"]
    assert bias[4:12] == ["0"] * 8
    assert bias[12:16] == ["vcc", "vdd", "0", "bias"]


def test_sources_name_the_extracted_divider(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* div2_iq, extracted by the project\n* div2_iq\n"
                       ".subckt div2_iq clkp clkn ip in qp qn ibias vcc vss\n.ends div2_iq\n")
    cells = pll.Cells(types.SimpleNamespace(netlist=netlist))
    assert cells.sources("vco", "div2_iq") == "schematic: vco; extracted: div2_iq"
    assert cells.kind() == "schematic, div2_iq extracted"


def test_curve_gain_and_control():
    levels = pll.LEVELS
    frequencies = [12.6e9 + 350e6 * (v - 0.6) + 100e6 * (v - 0.6) ** 2 for v in levels]
    curve = pll.Curve(7, levels, frequencies)
    assert curve.kvco(0.6) == pytest.approx(350e6, rel=1e-6)
    assert curve.kvco(0.9) == pytest.approx(410e6, rel=1e-6)
    assert curve.control_for(12.6e9) == pytest.approx(0.6, abs=1e-6)
    assert curve.control_for(11e9) is None
    with pytest.raises(spice.SimulationError):
        pll.Curve(7, levels, frequencies[::-1])


def test_lock_points_cover_the_overlap():
    curve = pll.Curve(3, pll.LEVELS, [12.45e9, 12.5e9, 12.55e9, 12.6e9, 12.65e9])
    points = pll.lock_points(curve)
    assert points[0][0] == pytest.approx(390.6e6)
    assert points[-1][0] == pytest.approx(12.65e9 / 32)
    assert points[-1][1] == pytest.approx(0.9, abs=1e-6)
    assert pll.usable(curve)
    high = pll.Curve(4, pll.LEVELS, [13.2e9, 13.25e9, 13.3e9, 13.35e9, 13.4e9])
    assert not pll.usable(high)
    assert pll.lock_points(high) == []


def test_search_band_picks_nearest_middle_either_order():
    low = pll.Curve(1, pll.LEVELS, [12.70e9, 12.75e9, 12.80e9, 12.85e9, 12.90e9])
    high = pll.Curve(2, pll.LEVELS, [12.62e9, 12.67e9, 12.72e9, 12.77e9, 12.82e9])
    assert pll.search_band({1: low, 2: high}, 400e6)[0] == 1
    assert pll.search_band({2: high, 1: low}, 400e6)[0] == 1
    with pytest.raises(spice.SimulationError):
        pll.search_band({1: low}, 420e6)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1e5 2e-6 3e-6\n 2e5 4e-6 5e-6\n")
    assert pll.read_columns(good, 3).shape == (2, 3)
    for name, text in (("nan", " 1e5 nan 3e-6\n 2e5 4e-6 5e-6\n"),
                       ("garbled", " 1e5 2e-6 x\n 2e5 4e-6 5e-6\n"),
                       ("short", " 1e5 2e-6\n 2e5 4e-6 5e-6\n"),
                       ("one", " 1e5 2e-6 3e-6\n")):
        path = tmp_path / (name + ".txt")
        path.write_text(text)
        with pytest.raises(spice.SimulationError):
            pll.read_columns(path, 3)
    with pytest.raises(spice.SimulationError):
        pll.read_columns(tmp_path / "missing.txt", 3)


def test_spectrum_grid(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(" %g %g\n" % (f, 2e-11) for f in pll.NOISE_HZ))
    assert pll.spectrum(path) == pytest.approx(np.full(len(pll.NOISE_HZ), 4e-22))
    path.write_text("".join(" %g %g\n" % (2 * f, 2e-11) for f in pll.NOISE_HZ))
    with pytest.raises(spice.SimulationError):
        pll.spectrum(path)


def test_node_voltages(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vctrl = 6.0e-01\nxcp.sp = 1.1e+00\nvm#branch = 1e-4\n")
    assert pll.node_voltages(path) == {"vctrl": 0.6, "xcp.sp": 1.1}
    path.write_text("no operating point\n")
    with pytest.raises(spice.SimulationError):
        pll.node_voltages(path)


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 \n.temp 27\n")

    class Corner:
        pass

    corner = Corner()
    corner.header = header
    text = pll.mismatch_header(corner, 3, tmp_path).read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=3" in text and "seed=1" not in text
    header.write_text("* typ\n.temp 27\n")
    with pytest.raises(spice.SimulationError):
        pll.mismatch_header(corner, 3, tmp_path)


def test_pump_table_from_sweeps():
    sweep = np.concatenate([np.full(16, 1e-4), np.full(16, -2e-6)])
    sweep[5], sweep[21] = 1.1e-4, 1e-6
    table = pll.pump_table({0.6: sweep, 0.3: sweep * 0.9})
    assert table[(0.6, 5)] == pytest.approx((109e-6, 110e-6))
    assert table[(0.6, 4)] == pytest.approx((102e-6, 100e-6))
    assert pll.pump_at(table, 4, 0.45) == pytest.approx((0.95 * 102e-6, 0.95 * 100e-6))
    assert pll.pump_at({(0.6, 4): (1e-4, 2e-4)}, 4, 0.3) == pytest.approx((1e-4, 2e-4))
    broken = sweep.copy()
    broken[20] = 2e-4
    with pytest.raises(spice.SimulationError):
        pll.pump_table({0.6: broken})
    with pytest.raises(spice.SimulationError):
        pll.pump_table({0.6: sweep[:31]})
    broken = sweep.copy()
    broken[3] = np.nan
    with pytest.raises(spice.SimulationError):
        pll.pump_table({0.6: broken})


# ----------------------------------------------------------------------------
# Node, pulses and spur
# ----------------------------------------------------------------------------
def test_fit_node_known_filter():
    f = pll.NODE_HZ
    w = 2 * math.pi * f
    y = 3e-7 + 1j * w * 0.9e-12 + 1j * w * 25e-12 / (1 + 1j * w * 20e3 * 25e-12)
    fit, conductance = pll.fit_node(f, y)
    assert fit["r1"] == pytest.approx(20e3, rel=1e-3)
    assert fit["c1"] == pytest.approx(25e-12, rel=1e-3)
    assert fit["c2"] == pytest.approx(0.9e-12, rel=1e-3)
    assert conductance == pytest.approx(3e-7, rel=0.05)
    with pytest.raises(spice.SimulationError):
        pll.fit_node(f, y + 1j * w * 5e-12 * (f > 3e6))
    with pytest.raises(spice.SimulationError):
        pll.fit_node(f, np.where(f > 1e6, np.nan, y))


def test_filter_at_interpolates():
    fits = {0.3: dict(r1=22e3, c1=24e-12, c2=0.9e-12), 0.9: dict(r1=22e3, c1=24e-12, c2=0.7e-12)}
    assert pll.filter_at(fits, 0.6)["c2"] == pytest.approx(0.8e-12)
    assert pll.filter_at(fits, 0.3)["c2"] == pytest.approx(0.9e-12)


def test_pulse_widths():
    time = np.linspace(0, 10e-9, 100001)
    wave = np.where((time % 2.5e-9) < 180e-12, 1.2, 0.0)
    assert pll.pulse_widths(time, wave, 0.6, 1e-9) == pytest.approx(180e-12, abs=0.2e-12)
    with pytest.raises(spice.SimulationError):
        pll.pulse_widths(time, np.zeros_like(time), 0.6, 1e-9)


def test_lock_fundamental():
    period = 2.5e-9
    assert pll.lock_fundamental(150e-6, 150e-6, 150e-12, 0.0, 0.0, period) == pytest.approx(0)

    # leakage alone is returned by a short up pulse: twice the leakage at the reference
    current = pll.lock_fundamental(150e-6, 150e-6, 150e-12, 0.0, -1e-9, period)
    assert current == pytest.approx(2e-9, rel=0.01)
    assert pll.lock_fundamental(150e-6, 150e-6, 150e-12, 0.0, 2e-9, period) == \
        pytest.approx(4e-9, rel=0.01)

    # a mismatch with no net charge still leaves its overlap pulse
    current = pll.lock_fundamental(151e-6, 149e-6, 100e-12, 0.0, 0.0, period)
    assert current == pytest.approx(2 * 2e-6 * 100e-12 / period, rel=0.05)
    with pytest.raises(ValueError):
        pll.lock_fundamental(150e-6, 150e-6, 150e-12, float("nan"), 0.0, period)


def test_worst_picks_in_either_order():
    records = [dict(bandwidth=5.2e6), dict(bandwidth=9.1e6), dict(bandwidth=7.0e6)]
    assert pll.worst(records, "bandwidth", min)["bandwidth"] == 5.2e6
    assert pll.worst(records[::-1], "bandwidth", min)["bandwidth"] == 5.2e6
    assert pll.worst(records, "bandwidth", max)["bandwidth"] == 9.1e6
    assert pll.worst(records[::-1], "bandwidth", max)["bandwidth"] == 9.1e6
    with pytest.raises(spice.SimulationError):
        pll.worst(records + [dict(bandwidth=float("nan"))], "bandwidth")
    with pytest.raises(spice.SimulationError):
        pll.worst([], "bandwidth")


# ----------------------------------------------------------------------------
# Oscillator noise
# ----------------------------------------------------------------------------
def test_sensitivity_recovers_known_isf():
    f0 = 12.8e9
    period = 1 / f0
    step = 0.2e-12
    time = np.arange(0, pll.kick_times(period)[-1] + pll.KICK_SPACING * period + step, step)
    clean = np.sin(2 * math.pi * f0 * time)
    kicks = pll.kick_times(period)
    isf = lambda theta: 3e12 * np.cos(theta) + 0.5e12  # noqa: E731
    shift = np.zeros_like(time)
    for t in kicks:
        theta = 2 * math.pi * ((t + pll.KICK_WIDTH / 2) * f0 % 1.0)
        shift[time >= t + pll.KICK_WIDTH / 2] += isf(theta) * pll.KICK_CHARGE
    kicked = np.sin(2 * math.pi * f0 * time + shift)
    phases, steps = pll.sensitivity(time, clean, kicked, period)
    assert steps == pytest.approx(isf(phases), rel=0.02, abs=0.02e12)
    assert len(phases) == pll.KICKS


def test_bias_points_follow_the_wave():
    f0 = 12.8e9
    time = np.linspace(0, 5 / f0, 5001)
    phases, values = pll.bias_points(time, 0.45 * np.sin(2 * math.pi * f0 * time), 1 / f0)
    assert values == pytest.approx(0.45 * np.sin(phases), abs=1e-3)


# ----------------------------------------------------------------------------
# Divider and detector edges
# ----------------------------------------------------------------------------
def test_edge_jitter_from_noise_voltage_and_slew():
    f_ref = 400e6
    slew = 10e9
    density = pll.edge_jitter_density(1e-6, np.zeros(3), slew, f_ref)
    # 1 mV rms at 10 V/ns is 0.1 ps, spread over zero to half the reference
    assert density * f_ref / 2 == pytest.approx(np.full(3, 0.1e-12 ** 2))
    low = pll.edge_jitter_density(0.0, np.array([1e-12, 0.0]), slew, f_ref)
    assert low == pytest.approx([1e-32, 0.0])
    for variance, slope in ((1e-6, 0.0), (-1e-6, slew)):
        with pytest.raises(ValueError):
            pll.edge_jitter_density(variance, np.zeros(3), slope, f_ref)


def test_edge_noise_voltage_integrates_the_window():
    current = np.full(len(pll.NOISE_HZ), 1e-22)
    current[0] = 2e-22
    variance, low = pll.edge_noise_voltage(current, 10e-15, 20e-12)
    assert variance == pytest.approx(1e-22 * 20e-12 / (2 * 1e-28))
    assert low[0] == pytest.approx(1e-22 * (20e-12 / 10e-15) ** 2)
    assert np.all(low[1:] == 0)
    with pytest.raises(ValueError):
        pll.edge_noise_voltage(current, 0.0, 20e-12)
    with pytest.raises(ValueError):
        pll.edge_noise_voltage(-current, 10e-15, 20e-12)


def test_edge_jitter_from_current_noise_and_slew():
    f_ref = 400e6
    current = np.full(len(pll.NOISE_HZ), 1e-22)
    variance, low = pll.edge_noise_voltage(current, 10e-15, 20e-12)
    density = pll.edge_jitter_density(variance, low, 10e9, f_ref)
    # 1e-22 A^2/Hz on 10 fF for 20 ps is 3.16 mV rms, 0.316 ps at 10 V/ns
    assert math.sqrt(density[0] * f_ref / 2) == pytest.approx(math.sqrt(1e-5) / 10e9)


def white_edge(rms, slew=10e9, capacitance=10e-15, window=20e-12):
    """A held edge whose white noise moves it by rms seconds at every edge."""
    current = 2 * capacitance ** 2 * (rms * slew) ** 2 / window
    return dict(current=np.full(len(pll.NOISE_HZ), current), capacitance=capacitance,
                window=window, slew=slew)


def band_jitter(density):
    """rms of a time-jitter density (s^2/Hz) over the jitter band."""
    f_clock = 1e9
    return model.jitter_s(pll.NOISE_HZ, density * (2 * math.pi * f_clock) ** 2, f_clock,
                          pll.JITTER_BAND)


def test_white_edge_jitter_in_the_band_at_both_rates():
    edges = {"edge": white_edge(1e-12)}
    assert pll.lane_frequency(400e6) == pytest.approx(6.4e9)
    width = pll.JITTER_BAND[1] - pll.JITTER_BAND[0]
    # 1 ps an edge: 0.707 ps in the band at the reference, 0.177 ps at the lane clock
    for rate in (400e6, pll.lane_frequency(400e6)):
        density = pll.edge_phase_noise(edges, ["edge"], rate)
        assert band_jitter(density) == pytest.approx(1e-12 * math.sqrt(2 * width / rate),
                                                     rel=1e-6)


def loop_record(icp=150e-6, kvco=310e6):
    bandwidth, _ = model.loop_figures(icp, kvco)
    return dict(filter=dict(model.FILTER, g=0.0), icp=icp, kvco=kvco, f_ref=400e6,
                bandwidth=bandwidth)


def quiet_edges():
    names = [stage[0] for stage in pll.EDGE_STAGES + pll.LANE_STAGES]
    return {name: white_edge(0.0) for name in names}


def test_lane_edges_reach_their_own_lane_unfiltered():
    record = loop_record()
    silent = np.zeros(len(pll.NOISE_HZ))
    node = dict(on=silent, idle=silent, filter=silent)
    edges = quiet_edges()
    edges["cml_buf Q"] = white_edge(1e-12)
    edges["div2_iq"] = white_edge(0.5e-12)
    lanes = pll.output_noise(record, silent, node, 0.1, edges)
    assert set(lanes) == {"I", "Q"}
    f_lane = pll.lane_frequency(record["f_ref"])
    width = pll.JITTER_BAND[1] - pll.JITTER_BAND[0]
    to_time = lambda part: model.jitter_s(pll.NOISE_HZ, part + 1e-300, f_lane,  # noqa: E731
                                          pll.JITTER_BAND)
    assert to_time(lanes["Q"]["cml_buf at the lane"]) == pytest.approx(
        1e-12 * math.sqrt(2 * width / f_lane), rel=1e-6)
    assert to_time(lanes["I"]["cml_buf at the lane"]) < 1e-18
    assert to_time(lanes["Q"]["div2_iq at the lane"]) < 1e-18
    # div2_iq's I edge: through the loop at the reference, and unfiltered at the I lane
    through = to_time(lanes["I"]["feedback dividers"])
    direct = to_time(lanes["I"]["div2_iq at the lane"])
    assert through == pytest.approx(to_time(lanes["Q"]["feedback dividers"]))
    ratio = pll.unfiltered_ratio(record)
    assert (direct / through) ** 2 == pytest.approx(ratio * record["f_ref"] / f_lane, rel=1e-6)


def test_unfiltered_ratio_for_five_to_ten_megahertz():
    ratios = []
    for icp in (110e-6, 150e-6, 200e-6):
        record = loop_record(icp)
        assert 5e6 < record["bandwidth"] < 10e6
        ratios.append(pll.unfiltered_ratio(record))
    assert all(9 < ratio < 17 for ratio in ratios)
    assert ratios == sorted(ratios, reverse=True)


def test_worse_lane_either_order():
    flat = np.full(len(pll.NOISE_HZ), 1e-16)
    small = {"shared": flat, "own": flat}
    large = {"shared": flat, "own": 3 * flat}
    f_lane = 6.4e9
    for lanes, expected in (({"I": small, "Q": large}, "Q"), ({"I": large, "Q": small}, "I")):
        lane, jitter, every = pll.worse_lane(lanes, f_lane)
        assert lane == expected
        assert jitter == max(every.values())
        assert jitter == pytest.approx(model.jitter_s(pll.NOISE_HZ, 4 * flat, f_lane,
                                                      pll.JITTER_BAND))
        assert min(every.values()) == pytest.approx(jitter / math.sqrt(2))
    with pytest.raises(spice.SimulationError):
        pll.worse_lane({}, f_lane)


def test_held_buffer_carries_the_lane_load(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "circuit" / (cell + ".spice")).read_text()
                               for cell in ("bias", "cml_buf")))
    cells = pll.Cells(types.SimpleNamespace(netlist=netlist, vdd=1.2, vcc=2.5))
    found = dict(inputs={"qp": 2.41, "qn": 2.18}, outputs=("outqp", "outqn"), level=0.0)
    lines = pll.hold_lines(cells, 9, "cml_buf Q", found, 0.6)
    assert "VIN9qp  qp_9  0  2.41" in lines and "VIN9qn  qn_9  0  2.18" in lines
    assert "VHOLD9  outqp_9 outqn_9  dc 0 ac 1" in lines
    loads = sorted(line.split()[1:4] for line in lines if line.startswith("CL"))
    assert loads == [["outqn_9", "0", "1.5e-13"], ["outqp_9", "0", "1.5e-13"]]
    bias = next(line for line in lines if line.startswith("XBIAS")).split()
    ports = pll.subckt_ports(cells.text, "bias")
    assert [port for port, net in zip(ports, bias[1:]) if net == "ibs_9"] == ["ibufq"]
    held = next(line for line in lines if line.startswith("XS")).split()
    assert held[1:5] == ["qp_9", "qn_9", "outqp_9", "outqn_9"] and held[-1] == "cml_buf"


def test_held_density_rejects_a_fall_steeper_than_flicker():
    f = pll.NOISE_HZ
    flicker = 1e-22 * (1 + 1e6 / f)
    assert pll.steepest_decade(flicker) == pytest.approx(-1.0, abs=0.01)
    assert pll.check_held_density(flicker, "flicker") >= pll.STEEPEST_DECADE
    rolled = flicker / (1 + (f / 2e8) ** 2)
    assert pll.check_held_density(rolled, "rolled off") == pytest.approx(-1.0, abs=0.05)
    floating = 1e-22 * (1 + (1e9 / f) ** 2)
    with pytest.raises(spice.SimulationError):
        pll.check_held_density(floating, "floating")
    corner = 1e-22 * (1 + (1e4 / f) ** 2)
    with pytest.raises(spice.SimulationError):
        pll.check_held_density(corner, "low corner")
    for bad in (np.zeros(len(f)), np.full(len(f), np.nan), flicker[:-1]):
        with pytest.raises(ValueError):
            pll.steepest_decade(bad)


def test_edge_lead_of_a_ramp():
    time = np.linspace(0, 200e-12, 2001)
    wave = np.clip((time - 50e-12) * 10e9, 0, 1.0)
    lead = pll.edge_lead(time, wave, 100e-12, 0.5, 1.0)
    assert lead == pytest.approx(40e-12, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        pll.edge_lead(time, wave, 100e-12, 0.5, 2.0)


CELLS = """\
.subckt inner a b vss
XR1 a mid vss rppd w=1u l=1u
XR2 mid b vss rppd w=1u l=1u
.ends inner
.subckt pfd ref fb rst up upb dn dnb vdd vss
XM1 fbb fb vss vss sg13_lv_nmos w=1u l=0.13u
XM2 d1 fbb vss vss sg13_lv_nmos w=1u l=0.13u
XM3 reset d1 vss vss sg13_lv_nmos w=1u l=0.13u $ reset ring
C1 reset vss 1f
XI reset dn vss inner
.ends pfd
"""


def test_internal_nets_enter_the_project_cells_only():
    assert pll.internal_nets(CELLS, "inner") == ["mid"]
    assert pll.internal_nets(CELLS, "pfd") == ["d1", "fbb", "reset", "xi.mid"]
    with pytest.raises(spice.SimulationError):
        pll.internal_nets(CELLS + ".subckt odd a\nK1 a\n.ends odd\n", "odd")


def test_held_detector_pins_its_nets_off_the_path():
    cells = types.SimpleNamespace(text=CELLS + ".subckt bias en vcc\nXR en b vcc rppd\n.ends\n"
                                               ".subckt cp up vss\nXC up vss cap_cmim\n.ends\n")
    state = {"xpfd.fbb": 0.0, "xpfd.d1": 0.03, "xpfd.reset": -0.003, "xpfd.xi.mid": 0.4,
             "xbias.b": 0.7, "up": 1.1, "upb": 1.1}
    found = dict(state=state, inputs={"ref": 1.1, "fb": 1.1, "rst": 0.0}, outputs=("dn",))
    lines, pins = pll.hold_start(cells, 6, "pfd down", found, ["XL_6 up_6 upb_6 dn_6 cp"])
    assert pins == {"xs_6.reset": -0.003, "xs_6.xi.mid": 0.4}
    assert "VPIN6_0  xs_6.reset 0  -0.003" in lines
    assert ".nodeset v(xs_6.d1)=0.03" in lines
    assert ".nodeset v(xbias_6.b)=0.7" in lines
    assert ".nodeset v(upb_6)=1.1" in lines
    assert not any("dn_6" in line for line in lines)
    assert not any("fbb" in line for line in lines if line.startswith("VPIN"))


def test_held_detector_state_against_the_chain():
    state = {"xpfd.%s" % net: 0.0 for net in pll.DETECTOR_PATHS["pfd down"]}
    rates = dict.fromkeys(state, 0.0)
    rates["xpfd.d1"] = -5e9
    found = dict(state=state, rates=rates, lead=20e-12)
    values = {net: 0.0 for net in pll.DETECTOR_PATHS["pfd down"]}
    values["d1"] = 0.2
    # d1 falls at 5 V/ns, so 0.1 V of motion in the 20 ps lead is allowed beyond 0.12 V
    assert pll.check_held_state(found, "pfd down", values, 1.2) == pytest.approx(0.2 / 0.22)
    assert pll.check_held_state(found, "div2_iq", {}, 1.2) == 0.0
    values["yd"] = 0.13
    with pytest.raises(spice.SimulationError):
        pll.check_held_state(found, "pfd down", values, 1.2)


# ----------------------------------------------------------------------------
# Oscillator table
# ----------------------------------------------------------------------------
def test_table_gap_in_steps_either_order():
    levels = list(pll.LEVELS)
    rows = [[12e9 + 80e6 * band + 300e6 * (v - 0.6) for v in levels] for band in range(32)]
    table = {"vctrl_v": levels, "freq_hz": rows, "band_step_hz": 80e6}
    near = pll.Curve(10, levels, np.array(rows[10]) + 8e6)
    far = pll.Curve(11, levels, np.array(rows[11]) - 24e6)
    assert pll.table_gap(table, {10: near, 11: far}) == pytest.approx((0.3, 11))
    assert pll.table_gap(table, {11: far, 10: near}) == pytest.approx((0.3, 11))
    table["freq_hz"] = rows[:31]
    with pytest.raises(spice.SimulationError):
        pll.table_gap(table, {10: near})


# ----------------------------------------------------------------------------
# Loop comparison
# ----------------------------------------------------------------------------
def test_step_error_against_start_skew():
    transistors = np.array([120e-12, 80e-12, 40e-12, 10e-12])
    assert pll.step_error(transistors + [0, 6e-12, -12e-12, 3e-12], transistors) == \
        pytest.approx(10.0)
    assert pll.step_error(transistors[::-1] * -1 + [0, 0, 0, 0], transistors[::-1] * -1) == 0
    with pytest.raises(ValueError):
        pll.step_error(transistors[:3], transistors)
    with pytest.raises(ValueError):
        pll.step_error(np.array([120e-12, np.nan, 0, 0]), transistors)
    with pytest.raises(ValueError):
        pll.step_error(transistors, np.array([0, 1e-12, 0, 0]))


def test_start_state_shares_charge_then_pulses():
    loop_filter = dict(model.FILTER)
    tau = 22e3 * 24e-12 * 0.8e-12 / 24.8e-12
    vctrl, vc1 = pll.start_state(0.65, 0.60, 50 * tau, 100e-12, 150e-6, loop_filter)
    mean = (24 * 0.60 + 0.8 * 0.65) / 24.8
    assert vctrl == pytest.approx(mean, abs=1e-9)
    assert vc1 == pytest.approx(mean, abs=1e-9)
    late, _ = pll.start_state(0.6, 0.6, 10e-9, 100e-12, 150e-6, loop_filter)
    early, _ = pll.start_state(0.6, 0.6, 10e-9, -100e-12, 150e-6, loop_filter)
    assert late == pytest.approx(0.6)
    assert early < 0.6 - 0.01
    with pytest.raises(ValueError):
        pll.start_state(0.6, 0.6, 50e-12, -100e-12, 150e-6, loop_filter)


def test_model_skews_settle():
    skews = pll.model_skews(0.6, 0.6, 120e-12, 40, 150e-6, 310e6, 2.5e-9, 0.6, model.FILTER)
    assert skews[0] == 120e-12
    assert len(skews) == 40
    assert abs(skews[-1]) < 20e-12


LOCK = dict(icp_up=152e-6, icp_down=148e-6, kvco=300e6, period=2.5e-9, lock_v=0.6,
            r1=22e3, c1=24e-12, c2=0.8e-12)


def synthetic_lock(vctrl, skew, cycles=30, **changes):
    values = dict(LOCK, **changes)
    record = lock_record.time_step_lock(vctrl, 0.6, skew, cycles, **values)
    return record, {key: values[key] for key in ("r1", "c1", "c2")}


@pytest.mark.parametrize("vctrl, skew", [(0.65, 130e-12), (0.55, -130e-12), (0.7, 60e-12)])
def test_compare_lock_against_time_steps(vctrl, skew):
    record, loop_filter = synthetic_lock(vctrl, skew)
    predicted, error = pll.compare_lock(record, loop_filter, LOCK["icp_up"], LOCK["icp_down"])
    assert predicted[0] == record["skew_s"][0]
    assert error < 1.0


def test_compare_lock_sees_a_wrong_loop():
    record, loop_filter = synthetic_lock(0.65, 130e-12)
    record["kvco_hz_per_v"] *= 1.5
    _, error = pll.compare_lock(record, loop_filter, LOCK["icp_up"], LOCK["icp_down"])
    assert error > 20
    record, loop_filter = synthetic_lock(0.65, 130e-12)
    _, error = pll.compare_lock(record, loop_filter, LOCK["icp_down"], LOCK["icp_up"])
    assert 1.0 < error < 20


def test_compare_lock_refuses_a_broken_record():
    record, loop_filter = synthetic_lock(0.65, 130e-12, cycles=8)
    currents = (LOCK["icp_up"], LOCK["icp_down"])
    missing = dict(record, ref_times_s=record["ref_times_s"][:3] + record["ref_times_s"][4:],
                   skew_s=record["skew_s"][:3] + record["skew_s"][4:])
    with pytest.raises(ValueError):
        pll.compare_lock(missing, loop_filter, *currents)
    with pytest.raises(ValueError):
        pll.compare_lock(dict(record, skew_s=record["skew_s"][:-1]), loop_filter, *currents)
    with pytest.raises(ValueError):
        pll.compare_lock(dict(record, skew_s=[float("nan")] + record["skew_s"][1:]),
                         loop_filter, *currents)
    wrapped = [record["skew_s"][0] + 2.5e-9] + record["skew_s"][1:]
    with pytest.raises(ValueError):
        pll.compare_lock(dict(record, skew_s=wrapped), loop_filter, *currents)


class FakeBench(pll.Bench):
    """Band walk on synthetic curves: 64 MHz a band, 100 MHz across the window."""

    def __init__(self, offset):
        self.offset = offset
        self.runs = []

    def curve(self, band):
        self.runs.append(band)
        base = 11.6e9 + self.offset + 64e6 * band
        levels = np.array(pll.LEVELS)
        return pll.Curve(band, levels, base + 100e6 / 0.6 * (levels - 0.3)), 0.9


@pytest.mark.parametrize("offset, start", [(0, 16), (0, 0), (0, 31), (-600e6, 16),
                                           (500e6, 16)])
def test_band_walk_finds_every_usable_band(offset, start):
    bench = FakeBench(offset)
    chosen, measured, _ = bench.curves(start)
    expected = [band for band in range(32) if pll.usable(bench.curve(band)[0])]
    assert sorted(chosen) == expected
    assert len(set(bench.runs[:len(measured)])) == len(measured)
    assert len(measured) <= len(expected) + 4


def test_start_from_rest_decks():
    text = "* t\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    settle = pll.settle_deck(text)
    assert "uic" in settle and "write settle.raw" in settle and "\nop\n" not in settle
    tank = "* t\nVENO   vco_en 0  1.2\nIKICKa tankna tankpa pulse(0 2m)\n.control\ntran 1p 1n\n.endc\n"
    settle = pll.settle_deck(tank)
    assert "VENO   vco_en 0  0" in settle and "IKICK" not in settle
    again = pll.with_nodeset(text, {"a": 0.5, "x1.b": 1.0})
    assert again.index(".nodeset v(a)=0.5") < again.index(".control")
    assert ".nodeset v(x1.b)=1" in again


def test_raw_nodes_last_point():
    class Raw:
        path = Path("settle.raw")
        names = ["time", "v(a)", "v(x1.b)", "i(v1)"]

        def __getitem__(self, name):
            return {"time": [0, 1], "v(a)": [0, 0.5], "v(x1.b)": [0, 1.1], "i(v1)": [0, 1]}[name]

    assert pll.raw_nodes(Raw()) == {"a": 0.5, "x1.b": 1.1}
    Raw.names = ["time", "i(v1)"]
    with pytest.raises(spice.SimulationError):
        pll.raw_nodes(Raw())


def test_copy_nodes_follow_the_suffix():
    nodes = {"tankp": 2.4, "vctrl": 0.6, "xvco.tail": 0.8, "xbias.base": 0.7}
    assert pll.copy_nodes(nodes, "b") == {"tankpb": 2.4, "vctrl": 0.6, "xvcob.tail": 0.8,
                                          "xbiasb.base": 0.7}


def test_pump_noise_at_the_oscillator():
    record = loop_record()
    silent = np.zeros(len(pll.NOISE_HZ))
    flat = np.full(len(pll.NOISE_HZ), 1e-11)
    record["parts"] = {"pump": flat, "filter resistor": flat, "oscillator": flat}
    # 2e-11 rad^2/Hz at the lane, four times that at the oscillator, half of it per sideband
    assert pll.pump_noise_dbc(record) == pytest.approx(10 * math.log10(4e-11))
    record["parts"]["filter resistor"] = silent
    assert pll.pump_noise_dbc(record) == pytest.approx(10 * math.log10(2e-11))
    record["parts"]["pump"] = silent
    with pytest.raises(spice.SimulationError):
        pll.pump_noise_dbc(record)


def test_pump_noise_reads_the_offset():
    record = loop_record()
    rising = 1e-12 * pll.NOISE_HZ / 1e6
    record["parts"] = {"pump": rising, "filter resistor": np.zeros(len(pll.NOISE_HZ))}
    assert pll.pump_noise_dbc(record, 1e6) == pytest.approx(10 * math.log10(2e-12), abs=1e-6)
    assert pll.pump_noise_dbc(record, 1e7) == pytest.approx(10 * math.log10(2e-11), abs=1e-6)


def test_pump_noise_refuses_a_silent_pump():
    record = loop_record()
    silent = np.zeros(len(pll.NOISE_HZ))
    for pump in (silent, silent * np.nan):
        record["parts"] = {"pump": pump, "filter resistor": silent}
        with pytest.raises(spice.SimulationError):
            pll.pump_noise_dbc(record)
