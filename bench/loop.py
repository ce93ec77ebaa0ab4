#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  closed-loop lock at one corner, from its own lock point
# ----------------------------------------------------------------------------
import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from azote import clock, rawfile, spice  # noqa: E402

DRAWN        = ["vco", "bank", "div2_iq", "div2", "cml2cmos", "tspc_div4"]
TOP          = spice.ROOT / "circuit" / "pll.spice"
PRESETS      = spice.ROOT / "bench" / "tables" / "presets.json"
PACKAGE      = spice.ROOT / "rtl" / "azote_pkg.sv"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Start skew is fb minus ref at the detector's pins at the first reference
# edge, positive when fb lags. ref reaches the detector through its driver.
# The vctrl offset takes the same sign, so that the start frequency error works
# off part of the phase error instead of adding to it. Slow starts with fb
# leading, so that both signs of the step are run. 110 ps keeps C1's tail at
# fast under 1 mV over the last 16 cycles by 200 ns.
REFERENCE_HZ = {"typ": 400e6,     "slow": 390.6e6,  "fast": 409.4e6}
START_SKEW   = {"typ": 110e-12,   "slow": -110e-12, "fast": 110e-12}

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
DIVIDE           = 32
WINDOW           = (0.3, 0.9)
GAIN_POINTS      = (0.45, 0.75)
CLK_REF4         = 4
COUNT_EDGES      = 4            # the logic counts the feedback tspc_div4's input edges
PUMP_UNIT        = 6.25e-6
PUMP_BASE        = 16
PUMP_CODES       = 16
VCTRL_OFFSET     = 0.1          # about 65 mV of it is left at release, see release_state
OFFSET_FLOOR     = 0.05
C1_TOLERANCE     = 0.005
C1_REFIT         = 0.002        # a start run this far from the refined lock point is rerun
LOCK_CYCLES      = 16
CYCLE_TOLERANCE  = 0.25         # tank cycles; a miscount moves a period by a whole one

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
STEP             = 1.5e-12
EDGE             = 40e-12
GAIN_FROM        = 2.5e-9
# two fb edges can take until 6.1 ns at slow, when the divide-by-four starts late
GAIN_STOP        = 7e-9
# The oscillator runs clock ref from here with the detector in reset, so that
# they give the delay of ref's driver
FREE_REF_DELAY   = 1e-9
MEASURE_FROM     = 4e-9
SETTLE           = 7e-9
PRE_STOP         = 11e-9
RELEASE_LEAD     = 1e-9
REF_LEAD_CYCLES  = 2
WHOLE_RUN        = 200e-9
LANE_LOAD        = 150e-15
TANK_KICK        = 0.05

REF_PIN     = "v(xpll.refd)"
SAVES_LOOP  = ["v(ref)", REF_PIN, "v(fb)", "v(xpll.vctrl)", "i(vdd)", "i(vcc)"]
SAVES_CHAIN = ["v(xpll.tankp)", "v(xpll.tankn)", "v(xpll.ip)", "v(xpll.in)", "v(xpll.d4p)",
               "v(xpll.d4n)", "v(xpll.d8p)", "v(xpll.d8n)", "v(xpll.div8)"]
LOG_FAULTS  = ("no such command", "error", "unknown", "cannot", "not found", "aborted",
               "timestep too small", "singular")


class LockError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_presets(path, corner):
    """Band preset of one corner from the presets table, checked for range."""
    path = Path(path)
    if not path.is_file():
        raise LockError("no presets table at %s" % path)
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise LockError("%s is not JSON: %s" % (path, exc)) from None
    corners = table.get("corners") if isinstance(table, dict) else None
    entry = corners.get(corner) if isinstance(corners, dict) else None
    if not isinstance(entry, dict) or "band" not in entry:
        raise LockError("%s has no band for corner %r" % (path, corner))
    band = entry["band"]
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 31:
        raise LockError("%s gives band %r at %s, not 0 to 31" % (path, band, corner))
    reference = entry.get("reference_hz", REFERENCE_HZ.get(corner))
    if reference != REFERENCE_HZ.get(corner):
        raise LockError("%s presets %s for a %r Hz reference, not %r Hz"
                        % (path, corner, reference, REFERENCE_HZ.get(corner)))
    return entry


def read_package(path):
    """GAIN_K and GAIN_WINDOW from the logic's SystemVerilog package."""
    path = Path(path)
    if not path.is_file():
        raise LockError("no logic package at %s" % path)
    text = re.sub(r"//[^\n]*", "", path.read_text())
    values = {}
    for name in ("GAIN_K", "GAIN_WINDOW"):
        found = re.findall(r"\b%s\s*=\s*(?:\d+\s*'[sS]?[dD])?\s*([0-9_]+)\s*[;,)]" % name, text)
        if len(found) != 1:
            raise LockError("%s defines %s %d times" % (path, name, len(found)))
        values[name] = int(found[0].replace("_", ""))
    if min(values.values()) <= 0:
        raise LockError("%s gives %s" % (path, values))
    return values["GAIN_K"], values["GAIN_WINDOW"]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def lock_point(points, target_hz, window=WINDOW):
    """vctrl where the band reaches target_hz, and the gain there.

    points holds (vctrl, frequency) pairs. Two give a line, three or more a quadratic (least
    squares beyond three). A lock point outside the control window raises LockError, so a stale
    band preset can't pass."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
        raise ValueError("need at least two (vctrl, frequency) points")
    if not np.all(np.isfinite(points)) or not math.isfinite(target_hz):
        raise ValueError("lock-point inputs hold a NaN or infinity")
    if np.unique(points[:, 0]).size != points.shape[0]:
        raise ValueError("two lock-point runs share a vctrl")

    degree = 2 if points.shape[0] >= 3 else 1
    centre = float(np.mean(points[:, 0]))
    poly = np.polynomial.Polynomial.fit(points[:, 0] - centre, points[:, 1], degree,
                                        domain=[-1, 1], window=[-1, 1])
    roots = [r.real + centre for r in (poly - target_hz).roots() if abs(r.imag) < 1e-9]
    slopes = [poly.deriv()(r - centre) for r in roots]
    rising = [(r, s) for r, s in zip(roots, slopes) if s > 0]
    if not rising:
        raise LockError("band never reaches %.4f GHz at a rising part of its curve"
                        % (target_hz * 1e-9))
    vctrl, kvco = min(rising, key=lambda item: abs(item[0] - centre))
    if not window[0] <= vctrl <= window[1]:
        raise LockError("lock point %.3f V lies outside the %g to %g V control window"
                        % (vctrl, window[0], window[1]))
    return float(vctrl), float(kvco)


def pump_code(f_low, f_high, reference_hz, gain_k, gain_window):
    """Count difference across the gain points and the code that calibration takes from it."""
    counts = (f_high - f_low) / DIVIDE * COUNT_EDGES * CLK_REF4 * gain_window / reference_hz
    if not math.isfinite(counts):
        raise ValueError("gain count from a NaN frequency")
    delta = int(round(counts))
    if delta <= 0:
        raise LockError("count difference %d between %g and %g V" % ((delta,) + GAIN_POINTS))
    code = min(max(int(round(gain_k / delta)) - PUMP_BASE, 0), PUMP_CODES - 1)
    return delta, code


def tank_frequency(time, plus, minus, start, stop):
    """Mean tank frequency from rising differential zero crossings in the window."""
    edges = clock.crossings(time, np.asarray(plus) - np.asarray(minus), 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise spice.SimulationError("tank shows %d cycles from %g to %g s"
                                    % (edges.size, start, stop))
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles_per_period(tank_edges, fb_edges):
    """Tank cycles in each fb period, from the tank edges' fractional index at each fb edge."""
    tank_edges = np.asarray(tank_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if tank_edges.size < 2 or fb_edges.size < 2:
        raise ValueError("%d tank and %d fb edges, two of each needed"
                         % (tank_edges.size, fb_edges.size))
    if not (np.all(np.isfinite(tank_edges)) and np.all(np.isfinite(fb_edges))):
        raise ValueError("an edge time is a NaN")
    if np.any(np.diff(tank_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times must rise")
    if fb_edges[0] < tank_edges[0] or fb_edges[-1] > tank_edges[-1]:
        raise ValueError("fb edges %g to %g s run outside the tank's %g to %g s"
                         % (fb_edges[0], fb_edges[-1], tank_edges[0], tank_edges[-1]))
    index = np.interp(fb_edges, tank_edges, np.arange(tank_edges.size, dtype=float))
    return np.diff(index)


def worst_skew(skews, cycles=LOCK_CYCLES):
    """Largest |skew| over the last cycles reference edges."""
    skews = np.asarray(skews, dtype=float)
    if skews.size < cycles:
        raise ValueError("%d skews, fewer than the %d cycles judged" % (skews.size, cycles))
    tail = skews[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("skew holds a NaN")
    return float(np.max(np.abs(tail)))


def cycle_mean(time, wave, start, period):
    """Mean of wave over one period from start."""
    stop = start + period
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise ValueError("cycle %g..%g s lies outside the data" % (start, stop))
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]))
    return float(np.trapezoid(values, grid) / period)


def drift(time, wave, first, last, period):
    """Change of a node's cycle mean from the cycle at first to the cycle at last."""
    return cycle_mean(time, wave, last, period) - cycle_mean(time, wave, first, period)


def run_figures(text, names):
    """The named 'name = number' figures of an ngspice log, checked.

    A fault line in the log, a garbled or non-finite value and a missing name all raise."""
    for line in text.splitlines():
        low = line.lower()
        if any(fault in low for fault in LOG_FAULTS) and "warning" not in low:
            raise spice.SimulationError("ngspice reported: %s" % line.strip())
    found = {}
    for line in text.splitlines():
        key, equal, value = line.partition("=")
        key = key.strip().lower()
        if not equal or key not in names:
            continue
        try:
            number = float(value.split()[0]) if value.split() else float("nan")
        except ValueError:
            raise spice.SimulationError("garbled figure line %r" % line.strip()) from None
        if not math.isfinite(number):
            raise spice.SimulationError("%s is %s" % (key, value.strip()))
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError("the log lacks %s" % ", ".join(missing))
    return found


def figure_lines(figures, names):
    """'name = value' lines of the named figures, refusing a missing or non-finite one."""
    lines = []
    for name in names:
        if name not in figures:
            raise ValueError("no figure %s" % name)
        value = float(figures[name])
        if not math.isfinite(value):
            raise ValueError("figure %s is %r" % (name, figures[name]))
        lines.append("%s = %.6g" % (name, value))
    return lines


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Top-level .subckt blocks of a netlist as (name, text), with the lines between them."""
    blocks, current, depth = [], [], 0
    name = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if depth == 0:
                if current:
                    blocks.append((None, "\n".join(current)))
                current, name = [], words[1].lower()
            depth += 1
        current.append(line)
        if head == ".ends":
            depth -= 1
            if depth == 0:
                blocks.append((name, "\n".join(current)))
                current, name = [], None
    if current:
        blocks.append((name, "\n".join(current)))
    return blocks


def device_nodes(block, ports):
    """Inner nodes of a subcircuit and, for each, the models of the devices on it."""
    nodes = {}
    for line in block.replace("\n+", " ").splitlines()[1:]:
        line = re.split(r"\s[$;]", line)[0]
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*." or words[0][0].lower() not in "rcxlm":
            continue
        kind = words[0][0].lower()
        model = words[-1].lower() if kind in "xm" else kind
        for node in words[1:-1] if kind in "xm" else words[1:3]:
            if node.lower() not in ports:
                nodes.setdefault(node.lower(), set()).add(model)
    return nodes


def c1_node(text):
    """The filter's series capacitor node (its one inner node that carries a capacitor),
    and the inner nodes of its resistors and capacitors, which start at C1's level."""
    for name, block in subcircuits(text):
        if name == "lpf":
            header = block.replace("\n+", " ").splitlines()[0].split()
            ports = tuple(word.lower() for word in header[2:] if "=" not in word)
            nodes = device_nodes(block, ports)
            capacitors = [node for node, models in nodes.items()
                          if models & {"cap_cmim", "c"}]
            if len(capacitors) != 1:
                raise LockError("lpf has %d inner nodes with a capacitor: %s"
                                % (len(capacitors), ", ".join(capacitors) or "none"))
            network = [node for node, models in nodes.items()
                       if models & {"cap_cmim", "c", "rppd", "r"}]
            return capacitors[0], sorted(network)
    raise LockError("no subcircuit lpf in the netlist")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bits(prefix, value, count):
    return {"%s%d" % (prefix, index): (value >> index) & 1 for index in range(count)}


def deck(setup, cells_file, ics, reference, release, stop, saves, title, step=STEP):
    """Loop deck. reference is (period, delay); the reference stays low before delay."""
    corner = setup["corner"]
    controls = {"bias_en": 1, "vco_en": 1, "fast": 0, "force": 0, "chop": 0, "duty_clk": 0}
    controls.update(bits("band", setup["band"], 5))
    controls.update(bits("icp", setup["code"], 4))
    controls.update(bits("sel", 2, 3))
    controls.update(bits("trimi", 0, 6))
    controls.update(bits("trimq", 0, 6))

    period, delay = reference
    ports = ("ref rst bias_en vco_en band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 fast "
             "force sel0 sel1 sel2 high low "
             "trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 "
             "chop duty_clk duty_i duty_q outip outin outqp outqn fb gray0 gray1 flag clk_ref4 vdd vcc 0")
    lines = [
        title,
        ".include %s" % corner.header,
        ".include %s" % cells_file,
        ".include %s" % TOP,
        "",
        "* supplies",
        "Vdd     vdd    0  %g" % corner.vdd,
        "Vcc     vcc    0  %g" % corner.vcc,
        "Vhigh   logic1 0  %g" % corner.vdd,
        "",
        "* reference, 50 ohm source",
        "Vref    refsrc 0  PULSE(0 %g %.9g %g %g %.9g %.12g)"
        % (corner.vdd, delay, EDGE, EDGE, period / 2 - EDGE, period),
        "Rref    refsrc ref 50",
        "",
        "* detector reset",
        "Vrst    rst    0  PWL(0 %g %.9g %g %.9g 0)" % (corner.vdd, release, corner.vdd,
                                                      release + EDGE),
        "",
        "* lane loads",
    ]
    for node in ("outip", "outin", "outqp", "outqn"):
        lines.append("Cload_%s %s 0 %g" % (node, node, LANE_LOAD))
    lines += ["", "* control bits"]
    for name, value in controls.items():
        lines.append("Rctl_%s %s %s 1" % (name, name, "logic1" if value else "0"))
    lines += [
        "",
        "Xpll %s pll" % ports,
        "",
        ".ic %s" % " ".join("v(%s)=%.6g" % item for item in ics.items()),
        ".save %s" % " ".join(saves),
        ".options method=trap klu",
        ".tran %g %.9g 0 %g" % (step, stop, step),
        ".control",
        "run",
        "let points = length(time)",
        "let stop = time[points - 1]",
        "print points stop",
        "write loop.raw %s" % " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, text, name):
    """Run a deck, check its log, and return its raw file."""
    folder = setup["folder"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(text, name, folder, timeout=7200)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    setup["cpu"][name] = seconds
    setup["log"]("run %s: ngspice CPU time %.1f s" % (name, seconds))

    found = run_figures(output, ("points", "stop"))
    target = folder / (name + ".raw")
    (folder / "loop.raw").replace(target)
    raw = rawfile.read(target)
    if len(raw) != int(found["points"]) or abs(raw.time[-1] - found["stop"]) > STEP:
        raise spice.SimulationError("%s: raw file holds %d points to %g s, the run %d to %g s"
                                    % (name, len(raw), raw.time[-1], found["points"],
                                       found["stop"]))
    return raw


def initial_state(setup, vctrl, c1, kick):
    # div8 rests near mid-rail, where the fb divider's twisted ring has no operating point
    # that ngspice finds, so its bits start at count 0
    ics = {"xpll.vctrl": vctrl, "xpll.xfbdiv.x": 0, "xpll.xfbdiv.y": 0}
    for node in setup["filter_nodes"]:
        ics["xpll.xlpf.%s" % node] = c1
    if kick:
        ics["xpll.tankp"] = setup["corner"].vcc + TANK_KICK
        ics["xpll.tankn"] = setup["corner"].vcc - TANK_KICK
    return ics


# ----------------------------------------------------------------------------
# Oscillator runs
# ----------------------------------------------------------------------------

def free_run(setup, vctrl, name, span=(MEASURE_FROM, PRE_STOP), c1=None):
    """Transistor loop with the detector held in reset, vctrl and C1 preset (C1 to vctrl
    unless given).

    The deck equals the lock run's up to its release, so the start run's fb edges place that
    run's reference. The tank is counted over span."""
    start, stop = span
    c1 = vctrl if c1 is None else c1
    ics = initial_state(setup, vctrl, c1, kick=True)
    clocked = (setup["period"], FREE_REF_DELAY)
    text = deck(setup, setup["transistors"], ics, clocked, 2 * PRE_STOP, stop,
                SAVES_LOOP + SAVES_CHAIN + [setup["c1_probe"]],
                "loop oscillator run, band %d, vctrl preset %.4f V, C1 preset %.4f V"
                % (setup["band"], vctrl, c1))
    raw = simulate(setup, text, name)
    time = raw.time

    frequency = tank_frequency(time, raw["v(xpll.tankp)"], raw["v(xpll.tankn)"], start, stop)
    inside = time >= start
    measured = float(np.trapezoid(raw["v(xpll.vctrl)"][inside], time[inside])
                     / (time[inside][-1] - time[inside][0]))
    level = setup["corner"].vdd / 2
    fb = clock.crossings(time, raw["v(fb)"], level)

    # Division ratio
    # Read the ratio as tank cycles between fb edges, so that both counts share one window.
    # Periods that begin before MEASURE_FROM carry the chain's start-up (0.13 tank cycle short
    # at typ, 0.47 long at slow) and are logged only. The short gain runs have none after it.
    if fb.size < 2:
        raise spice.SimulationError("%s: fb shows %d edges" % (name, fb.size))
    tank_edges = clock.crossings(time, raw["v(xpll.tankp)"] - raw["v(xpll.tankn)"], 0.0)
    # an fb edge comes a divider delay after the tank edge that made it, so the run's
    # last fb edge can fall after its last tank crossing
    counted = fb[(fb >= tank_edges[0]) & (fb <= tank_edges[-1])] if tank_edges.size else fb
    if counted.size < 2:
        raise spice.SimulationError("%s: fb shows %d edges inside the tank's"
                                    % (name, counted.size))
    cycles = cycles_per_period(tank_edges, counted)
    judged = cycles[counted[:-1] >= MEASURE_FROM]
    if judged.size == 0 and stop - MEASURE_FROM > 2 * setup["period"]:
        raise spice.SimulationError("%s: no fb period after %g s" % (name, MEASURE_FROM))
    if np.any(np.abs(judged - DIVIDE) > CYCLE_TOLERANCE):
        raise spice.SimulationError("%s: fb periods hold %s tank cycles, not %d"
                                    % (name, ", ".join("%.2f" % c for c in judged), DIVIDE))
    setup["log"]("%s: vctrl %.4f V (mean from %g ns), tank %.5f GHz, fb periods of %s tank "
                 "cycles, %d of them after %g ns and judged"
                 % (name, measured, start * 1e9, frequency * 1e-9,
                    ", ".join("%.3f" % c for c in cycles), judged.size, MEASURE_FROM * 1e9))
    return {"preset": vctrl, "c1": c1, "vctrl": measured, "frequency": frequency, "fb": fb,
            "ref_delay": driver_delay(time, raw["v(ref)"], raw[REF_PIN], level), "raw": raw}


def driver_delay(time, pin, detector, level):
    """Median delay from ref's rising crossing at its pin to the next at the detector."""
    pins = clock.crossings(time, pin, level, "rise")
    later = clock.crossings(time, detector, level, "rise")
    delays = []
    for edge in pins:
        after = later[later > edge]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise spice.SimulationError("no reference edge reaches the detector")
    delay = float(np.median(delays))
    if not 0 < delay < 0.25 * (pins[1] - pins[0] if pins.size > 1 else np.inf):
        raise spice.SimulationError("ref's driver delay reads %.1f ps" % (delay * 1e12))
    return delay


def chain_delays(setup, raw):
    """Delay of each divider stage, output crossing after the input crossing that caused it."""
    level = setup["corner"].vdd / 2
    stages = [
        ("div2_iq", raw["v(xpll.tankp)"] - raw["v(xpll.tankn)"], 0.0,
         raw["v(xpll.ip)"] - raw["v(xpll.in)"], 0.0),
        ("div2", raw["v(xpll.ip)"] - raw["v(xpll.in)"], 0.0,
         raw["v(xpll.d4p)"] - raw["v(xpll.d4n)"], 0.0),
        ("div2", raw["v(xpll.d4p)"] - raw["v(xpll.d4n)"], 0.0,
         raw["v(xpll.d8p)"] - raw["v(xpll.d8n)"], 0.0),
        ("cml2cmos", raw["v(xpll.d8p)"] - raw["v(xpll.d8n)"], 0.0, raw["v(xpll.div8)"], level),
        ("tspc_div4", raw["v(xpll.div8)"], level, raw["v(fb)"], level),
    ]
    words = []
    for cell, source, source_level, output, output_level in stages:
        inputs = clock.crossings(raw.time, source, source_level, "both")
        outputs = clock.crossings(raw.time, output, output_level, "rise")
        outputs = outputs[outputs >= MEASURE_FROM]
        index = np.searchsorted(inputs, outputs) - 1
        delays = outputs[index >= 0] - inputs[index[index >= 0]]
        words.append("%s %.1f ps" % (cell, 1e12 * np.median(delays)) if delays.size
                     else "%s none" % cell)
    return ", ".join(words)


# ----------------------------------------------------------------------------
# Closed-loop runs
# ----------------------------------------------------------------------------

def reference_timing(setup, fb_edges, skew):
    """Delay of the reference source, first edge at the detector and release for a
    start skew (fb - ref at the detector). setup["ref_delay"] is the delay of
    ref's driver, from the free run."""
    period = setup["period"]
    edges = fb_edges[fb_edges > SETTLE + RELEASE_LEAD + max(skew, 0)]
    if edges.size == 0:
        raise spice.SimulationError("the free run shows no fb edge after %g s" % SETTLE)
    target = edges[0]
    first = target - skew
    release = min(first, target) - RELEASE_LEAD
    pin = first - setup["ref_delay"]
    return pin - EDGE / 2 - REF_LEAD_CYCLES * period, first, release


def closed_run(setup, cells_file, ics, fb_edges, skew, length, name, title, step=STEP):
    """Release the detector into a reference placed at skew from the free run's fb."""
    delay, first, release = reference_timing(setup, fb_edges, skew)
    saves = SAVES_LOOP + [setup["c1_probe"]]
    text = deck(setup, cells_file, ics, (setup["period"], delay), release, first + length,
                saves, title, step)
    raw = simulate(setup, text, name)
    return raw, first, release


def skews_of(setup, raw, release):
    level = setup["corner"].vdd / 2
    time = raw.time
    return clock.skew(time, raw[REF_PIN], raw["v(fb)"], level, start=release,
                      stop=time[-1] - setup["period"] / 2)


def release_state(setup, raw, fb_edges, skew, lock_v):
    """vctrl and C1 at the detector's release, from a run held in reset past it."""
    _, _, release = reference_timing(setup, fb_edges, skew)
    if release > raw.time[-1]:
        raise spice.SimulationError("the free run ends at %g s, before release at %g s"
                                    % (raw.time[-1], release))
    vctrl = float(np.interp(release, raw.time, raw["v(xpll.vctrl)"]))
    c1 = float(np.interp(release, raw.time, raw[setup["c1_probe"]]))
    setup["log"]("at release (%.3f ns): vctrl %.4f V and C1 %.4f V, %+.1f and %+.1f mV from "
                 "the lock point" % (release * 1e9, vctrl, c1, (vctrl - lock_v) * 1e3,
                                     (c1 - lock_v) * 1e3))
    if abs(vctrl - lock_v) < OFFSET_FLOOR or abs(c1 - lock_v) > C1_TOLERANCE:
        raise LockError("at release vctrl is %.1f mV and C1 %.1f mV from the lock point"
                        % ((vctrl - lock_v) * 1e3, (c1 - lock_v) * 1e3))
    return vctrl, c1


def power(setup, raw, start, stop):
    corner = setup["corner"]
    return (clock.mean_power(raw.time, raw["i(vdd)"], corner.vdd, start, stop)
            + clock.mean_power(raw.time, raw["i(vcc)"], corner.vcc, start, stop))


def settling_figures(setup, raw, release, name):
    """Start skew, worst skew and C1 change of a lock run.

    The last LOCK_CYCLES reference cycles end at the last reference edge. C1 is read as its
    mean over one period centred on the edges at both ends of them."""
    period = setup["period"]
    ref_times, skews = skews_of(setup, raw, release)
    if ref_times.size < LOCK_CYCLES + 2:
        raise spice.SimulationError("%s: only %d reference edges after release"
                                    % (name, ref_times.size))
    first, last = ref_times[-LOCK_CYCLES - 1], ref_times[-1]
    change = drift(raw.time, raw[setup["c1_probe"]], first - period / 2, last - period / 2,
                   period)
    figures = {
        "start_skew_ps": abs(skews[0]) * 1e12,
        "lock_skew_ps": worst_skew(skews) * 1e12,
        "c1_change_mv": abs(change) * 1e3,
    }
    return figures, ref_times, skews, (first, last)


def write_traces(setup, raw, ref_times, skews, header):
    """Cycle means of vctrl and C1, and the skew, as CSV for the lock plot."""
    folder, period, time = setup["folder"], setup["period"], raw.time
    bounds = np.arange(time[0], time[-1] - period, period)
    vctrl = [cycle_mean(time, raw["v(xpll.vctrl)"], start, period) for start in bounds]
    c1 = [cycle_mean(time, raw[setup["c1_probe"]], start, period) for start in bounds]
    middle = bounds + period / 2
    np.savetxt(folder / "lock_vctrl.csv", np.column_stack([middle * 1e9, vctrl, c1]),
               delimiter=",", fmt="%.7g", header=header + "\ntime_ns,vctrl_v,c1_v")
    np.savetxt(folder / "lock_skew.csv", np.column_stack([ref_times * 1e9, skews * 1e12]),
               delimiter=",", fmt="%.6g", header=header + "\ntime_ns,skew_ps")


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

def lock(corner, log=print, presets=PRESETS, package=PACKAGE):
    """Lock the whole transistor loop at one corner from its own lock point, and measure it.

    corner is an azote.spice.Corner; its name must be typ, slow or fast, which fixes the
    reference at 400, 390.6 or 409.4 MHz. The band comes from the presets table. Two transistor
    oscillator runs with the detector held in reset give f(vctrl) of that band at 0.45 and
    0.75 V, and the pump code follows from the fb count difference across them, as the logic's
    gain calibration takes it. The start run, held in reset from the start state (C1 at the
    estimated lock point, vctrl 100 mV from it), adds a third point near the lock point and
    gives the fb edges that place the reference. A lock point outside 0.3 to 0.9 V raises
    LockError. At least 50 mV of the vctrl offset must remain at release and C1 must lie within
    5 mV of the lock point. The start skew is 110 ps, its sign set by the corner. The lock run is the corner's whole netlist, every block in
    transistors, from that start to 200 ns past the first reference edge.

    Returns a dict:
      figures         start_skew_ps, lock_skew_ps, c1_change_mv and power_mw
      figure_runs     name -> the run that made the figure
      run             a sentence naming the run
      ref_period_s    reference period
      ref_times_s     reference rising edges after release
      skew_s          fb rising edge minus reference rising edge at each, positive when fb lags
      vctrl_start_v   vctrl at the start of the run
      c1_start_v      C1 at the start of the run
      lock_point_v    vctrl at which the band reaches 32 times the reference
      band            band code
      pump_code       pump code, Icp = 6.25 uA x (16 + code)
      icp_a           nominal pump current of that code
      kvco_hz_per_v   oscillator gain at the lock point, from the transistor runs
      vctrl_cap_f     None (not measured here)
      cpu_s           run name -> ngspice CPU seconds
      oscillator_runs list of (vctrl, tank frequency) of the transistor runs

    Raises spice.SimulationError (LockError among them), rawfile.RawFileError or ValueError
    when a run fails or a figure can't be made."""
    name = corner.name
    if name not in REFERENCE_HZ:
        raise LockError("no reference frequency for corner %r" % name)
    preset = read_presets(presets, name)
    gain_k, gain_window = read_package(package)
    reference_hz = REFERENCE_HZ[name]
    skew = START_SKEW[name]

    # Setup
    netlist = corner.netlist.read_text()
    filter_node, filter_nodes = c1_node(netlist)
    setup = {
        "corner": corner, "folder": corner.dir, "log": log, "cpu": {},
        "reference_hz": reference_hz, "period": 1 / reference_hz,
        "band": preset["band"], "code": 0, "transistors": corner.netlist,
        "filter_nodes": filter_nodes, "c1_probe": "v(xpll.xlpf.%s)" % filter_node,
    }
    log("loop at %s: reference %.1f MHz, band %d from %s (lock point %s V, Kvco %s Hz/V, "
        "run: %s)" % (name, reference_hz * 1e-6, preset["band"], Path(presets).name,
                      preset.get("vctrl_v", "not given"), preset.get("kvco_hz_per_v", "not given"),
                      preset.get("run", "not named")))

    # Gain points and pump code
    target = DIVIDE * reference_hz
    runs = [free_run(setup, vctrl, "osc_%03d" % round(vctrl * 1000), (GAIN_FROM, GAIN_STOP))
            for vctrl in GAIN_POINTS]
    delta, code = pump_code(runs[0]["frequency"], runs[1]["frequency"], reference_hz,
                            gain_k, gain_window)
    setup["code"] = code
    icp = PUMP_UNIT * (PUMP_BASE + code)
    log("gain count: %d counts between %g and %g V over %d clk_ref4 cycles, "
        "GAIN_K %d, pump code %d (%.2f uA)"
        % (delta, GAIN_POINTS[0], GAIN_POINTS[1], gain_window, gain_k, code, icp * 1e6))

    # Start run
    # The start run doubles as the third oscillator point, so C1 starts at the two-point
    # estimate and the run is repeated only when the refined lock point lies further away.
    def points(found):
        return [(run["vctrl"], run["frequency"]) for run in found]

    sign = 1 if skew > 0 else -1
    estimate, _ = lock_point(points(runs), target)
    start = free_run(setup, estimate + sign * VCTRL_OFFSET, "start", c1=estimate)
    lock_v, kvco = lock_point(points(runs + [start]), target)
    if abs(start["c1"] - lock_v) > C1_REFIT:
        log("lock point %.4f V lies %.1f mV from the start run's C1, so the start run is "
            "repeated" % (lock_v, (lock_v - start["c1"]) * 1e3))
        start = free_run(setup, lock_v + sign * VCTRL_OFFSET, "start_again", c1=lock_v)
        runs.append(start)
        lock_v, kvco = lock_point(points(runs), target)
    else:
        runs.append(start)
    log("lock point %.4f V for %.5f GHz, Kvco %.1f MHz/V there (transistor oscillator runs)"
        % (lock_v, target * 1e-9, kvco * 1e-6))
    log("transistor chain delays: %s" % chain_delays(setup, start["raw"]))
    setup["ref_delay"] = start["ref_delay"]
    log("ref's driver delay %.1f ps from its pin to the detector (start run)"
        % (start["ref_delay"] * 1e12))

    result = {
        "ref_period_s": setup["period"], "vctrl_start_v": start["preset"],
        "c1_start_v": start["c1"], "lock_point_v": lock_v, "band": preset["band"],
        "pump_code": code, "icp_a": icp, "kvco_hz_per_v": kvco, "vctrl_cap_f": None,
        "cpu_s": setup["cpu"], "oscillator_runs": points(runs),
    }
    result.update(whole_run(setup, lock_v, start, skew))
    return result


def netlist_kind(corner):
    """schematic, or the cells that signoff gave as extracted netlists as well."""
    text = corner.netlist.read_text()
    extracted = [cell for cell in DRAWN if "* %s, extracted by" % cell in text]
    return "schematic" + "".join(", %s extracted" % cell for cell in extracted)


def whole_run(setup, lock_v, start, skew):
    """One transistor run from the start run's state to lock."""
    title = "whole transistor loop, %s corner, %s" % (setup["corner"].name,
                                                      netlist_kind(setup["corner"]))
    release_state(setup, start["raw"], start["fb"], skew, lock_v)
    ics = initial_state(setup, start["preset"], start["c1"], kick=True)
    raw, first, release = closed_run(setup, setup["transistors"], ics, start["fb"], skew,
                                     WHOLE_RUN, "whole", title)
    figures, ref_times, skews, window = settling_figures(setup, raw, release, "whole")
    figures["power_mw"] = power(setup, raw, *window) * 1e3
    write_traces(setup, raw, ref_times, skews, "%s; release at %.4f ns" % (title, release * 1e9))
    return {
        "figures": figures,
        "figure_runs": {key: title for key in figures},
        "run": "The %s ran %.0f ns from the first reference edge." % (title, WHOLE_RUN * 1e9),
        "ref_times_s": ref_times, "skew_s": skews,
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
FIGURES = ["start_skew_ps", "lock_skew_ps", "c1_change_mv", "power_mw"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--presets", default=str(PRESETS), help="presets table (JSON)")
    args = parser.parse_args()

    result = lock(spice.Corner(), presets=args.presets)
    for name, seconds in result["cpu_s"].items():
        print("cpu %s %.1f s" % (name, seconds))
    print("cpu in all %.1f s" % sum(result["cpu_s"].values()))
    print(result["run"])
    for name, line in zip(FIGURES, figure_lines(result["figures"], FIGURES)):
        print("from the %s" % result["figure_runs"][name])
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, rawfile.RawFileError, ValueError) as exc:
        print("loop: failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
