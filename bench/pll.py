#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll.py  model and loop command benches
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from azote import clock, model, rawfile, spice  # noqa: E402
import logic  # noqa: E402

TABLES = spice.ROOT / "bench" / "tables"

# ----------------------------------------------------------------------------
# Operating ranges
# ----------------------------------------------------------------------------
REFERENCE     = (390.6e6, 409.4e6)
NOMINAL_REF   = 400e6
LEVELS        = (0.3, 0.45, 0.6, 0.75, 0.9)
GAIN_LEVELS   = (0.45, 0.75)
WINDOW        = (LEVELS[0], LEVELS[-1])
BANDS         = 32
STEP_GUESS    = 0.005
LOCK_POINTS   = 9

# ----------------------------------------------------------------------------
# Tank runs
# ----------------------------------------------------------------------------
TANK_STEP     = 1.5e-12
TANK_SETTLE   = 1.4e-9
COUNT         = 0.5e-9
MIN_SWING     = 0.3

# ----------------------------------------------------------------------------
# ISF run
# ----------------------------------------------------------------------------
KICKS         = 24
KICK_CHARGE   = 2e-15
KICK_WIDTH    = 4e-12
KICK_SPACING  = 4
ISF_SETTLE    = 1.6e-9
ISF_STEP      = 1e-12
BIAS_POINTS   = 12

# ----------------------------------------------------------------------------
# Node, pump and noise runs
# ----------------------------------------------------------------------------
NODE_HZ       = np.logspace(5, 7.3, 24)
NODE_FIT      = 0.08
NOISE_HZ      = np.logspace(3, 9, 61)
JITTER_BAND   = (1e4, 1e8)
PUMP_NOISE_OFFSET = 1e6
PUMP_SEEDS    = (1, 2, 3)
PUMP_LEVELS   = (0.3, 0.6, 0.9)
SEED_LEVELS   = (0.6,)
EDGE          = 40e-12
PFD_CYCLES    = 4
PFD_STEP      = 2e-12
SETTLE_STEP   = 2e-9
SETTLE_STOP   = 1e-6
SETTLE_RAMP   = 200e-9
NODE_LINE     = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


# ============================================================================
# Netlist helpers
# ============================================================================
def subckt_ports(text, cell):
    """Port names of a subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), joined, re.I | re.M)
    if not match:
        raise spice.SimulationError("no subcircuit %s in the netlist" % cell)
    return [word.lower() for word in match.group(1).split() if "=" not in word]


ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
                 "e": 4, "g": 4, "q": 3, "j": 3, "m": 4}


def subckt_body(text, cell):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+%s\s.*?$(.*?)^\.ends" % re.escape(cell), joined,
                      re.I | re.M | re.S)
    if not match:
        raise spice.SimulationError("no subcircuit %s in the netlist" % cell)
    return match.group(1)


def internal_nets(text, cell):
    """Nets inside one instance of a cell, those of the project's own nested cells included.

    Names are relative to the instance (xd, xa1b.1). The kit's device
    subcircuits are not entered.
    """
    ports = set(subckt_ports(text, cell))
    nets = set()
    for line in subckt_body(text, cell).splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.":
            continue
        words = [word.lower() for word in line.split() if "=" not in word]
        kind = words[0][0]
        if kind == "x":
            nodes, child = words[1:-1], words[-1]
            if re.search(r"^\.subckt\s+%s\s" % re.escape(child), text, re.I | re.M):
                nets |= {"%s.%s" % (words[0], net) for net in internal_nets(text, child)}
        elif kind in ELEMENT_NODES:
            nodes = words[1:1 + ELEMENT_NODES[kind]]
        else:
            raise spice.SimulationError("%s: element %s not understood" % (cell, words[0]))
        nets |= {net for net in nodes if net not in ports and net not in ("0", "gnd")}
    return sorted(nets)


def place(name, cell, nets, ports):
    """An instance line with its nets in the subcircuit's own port order."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SimulationError("%s: no net for port %s of %s"
                                    % (name, ", ".join(missing), cell))
    return "%-7s %s  %s" % (name, " ".join(nets[port] for port in ports), cell)


class Cells:
    """The corner's netlist, and instance lines built from its port lists."""

    def __init__(self, corner):
        self.corner = corner
        self.text = corner.netlist.read_text()

    def sources(self, *names):
        """The named cells sorted into schematic and extracted, for the run log."""
        extracted = [name for name in names if "* %s, extracted by" % name in self.text]
        schematic = [name for name in names if name not in extracted]
        text = "schematic: " + ", ".join(schematic)
        return text + ("; extracted: " + ", ".join(extracted) if extracted else "")

    def kind(self):
        """schematic, or with the cells that signoff gave as extracted netlists named."""
        extracted = re.findall(r"^\* (\S+), extracted by", self.text, re.M)
        return "schematic" + "".join(", %s extracted" % cell for cell in extracted)

    def place(self, name, cell, **nets):
        return place(name, cell, {k.lower(): v for k, v in nets.items()},
                     subckt_ports(self.text, cell))

    def bias(self, name="XBIAS", **used):
        nets = dict(en="bias_en", ivco="0", iiq="0", idiv4="0", idiv8="0", idummy="0",
                    icmos="0", ibufi="0", ibufq="0", icp="0", ivtune="0", vcc="vcc",
                    vdd="vdd", vss="0")
        nets.update(used)
        return self.place(name, "bias", **nets)


def band_bits(band, vdd):
    return ["VB%d    band%d  0  %g" % (bit, bit, vdd * ((band >> bit) & 1)) for bit in range(5)]


def code_bits(code, vdd):
    return ["VI%d    icp%d   0  %g" % (bit, bit, vdd * ((code >> bit) & 1)) for bit in range(4)]


def oscillator(cells, vctrl):
    """Oscillator, bank and coil on tankp and tankn, biased from ibvco."""
    return [
        cells.place("XVCO", "vco", tankp="tankp", tankn="tankn", vctrl=vctrl, en="vco_en",
                    ibias="ibvco", vcc="vcc", vdd="vdd", vss="0"),
        cells.place("XBANK", "bank", tankp="tankp", tankn="tankn", band0="band0", band1="band1",
                    band2="band2", band3="band3", band4="band4", vdd="vdd", vss="0"),
        "XCOIL  tankp tankn vcc  coil",
    ]


def supplies(corner):
    return ["VCC    vcc    0  %g" % corner.vcc,
            "VDD    vdd    0  %g" % corner.vdd,
            "VEN    bias_en 0  %g" % corner.vdd]


def deck(title, corner, lines, control):
    # No gminsteps option: any count switches ngspice to spice3 gmin stepping,
    # which puts a NaN in the self-heating node of the bias block's xq1a.
    return "* %s\n%s%s\n.control\n%s\n.endc\n.end\n" % (
        title, corner.preamble(), "\n".join(lines), "\n".join(control))


def divider_routes(tag, node=lambda name: name):
    """Route loads on the four outputs of the drawn div2_iq, as in circuit/pll.spice."""
    return ["XWR%s%s  %s  0  cparasitic c=3f" % (net, tag, node(net))
            for net in ("ip", "in", "qp", "qn")]


def tank(cells, copy="", en="vco_en", vctrl="vctrl", kick=None):
    """Oscillator, bank, coil and the I/Q divider with its next stages' load."""
    suffix = copy
    node = lambda name: name + suffix  # noqa: E731
    lines = [
        cells.bias("XBIAS" + suffix, ivco=node("ibvco"), iiq=node("ibiq")),
        cells.place("XVCO" + suffix, "vco", tankp=node("tankp"), tankn=node("tankn"), vctrl=vctrl,
                    en=en, ibias=node("ibvco"), vcc="vcc", vdd="vdd", vss="0"),
        cells.place("XBANK" + suffix, "bank", tankp=node("tankp"), tankn=node("tankn"),
                    band0="band0", band1="band1", band2="band2", band3="band3", band4="band4",
                    vdd="vdd", vss="0"),
        "XCOIL%s  %s %s vcc  coil" % (suffix, node("tankp"), node("tankn")),
        cells.place("XIQ" + suffix, "div2_iq", clkp=node("tankp"), clkn=node("tankn"),
                    ip=node("ip"), **{"in": node("in")}, qp=node("qp"), qn=node("qn"),
                    ibias=node("ibiq"), vcc="vcc", vss="0"),
    ] + divider_routes(suffix, node)
    # The vco and bank already carry the tank's wire load, and the loop's top
    # level adds none, so neither does this deck. The next stages of div2_iq
    # are the 20 fF estimate of the range bench.
    for net in ("ip", "in", "qp", "qn"):
        lines.append("CL%s%s  %s  0  20f" % (net, suffix, node(net)))
    if kick:
        lines.append(kick % {"p": node("tankp"), "n": node("tankn")})
    return lines


# ============================================================================
# Oscillator tuning curves
# ============================================================================
def tank_deck(cells, band):
    """One transient a control level, each from its own operating point.

    Stepping vctrl inside one run read up to 35 MHz away from a run held at
    the level (band 18, typ), so every level starts afresh.
    """
    corner = cells.corner
    lines = supplies(corner) + band_bits(band, corner.vdd) + [
        "VENO   vco_en 0  %g" % corner.vdd,
        "VCTRL  vctrl  0  %g" % LEVELS[0],
        ".option klu",
        "* 0.1 pC kick, so the tank starts near its final swing",
    ] + tank(cells, kick="IKICK  %(p)s %(n)s pulse(0 2m 10p 10p 10p 50p 1)")
    control = []
    for level in LEVELS:
        control += ["alter VCTRL dc = %g" % level,
                    "tran %g %g" % (TANK_STEP, TANK_SETTLE + COUNT),
                    "write %s v(tankp) v(tankn)" % tank_file(band, level),
                    "destroy all"]
    return deck("pll model tank band %d" % band, corner, lines, control)


def tank_file(band, level):
    return "tank_%02d_%03d.raw" % (band, round(level * 1000))


def tank_frequency(time, diff):
    """Tank frequency and differential swing over the count window of one run."""
    begin, end = TANK_SETTLE, TANK_SETTLE + COUNT
    edges = clock.crossings(time, diff, 0.0)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < 3:
        raise spice.SimulationError("tank gave %d edges in %.2f to %.2f ns"
                                    % (edges.size, begin * 1e9, end * 1e9))
    inside = (time >= begin) & (time <= end)
    swing = np.ptp(diff[inside])
    if swing < MIN_SWING:
        raise spice.SimulationError("tank swing %.3f V, so it did not oscillate" % swing)
    return (edges.size - 1) / (edges[-1] - edges[0]), swing


class Curve:
    """Tuning curve of one band, f(vctrl), through the measured levels."""

    def __init__(self, band, levels, frequencies):
        levels = np.asarray(levels, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
            raise spice.SimulationError("band %d: frequency does not rise with vctrl: %s"
                                        % (band, ", ".join("%.4f" % (f / 1e9) for f in frequencies)))
        self.band = band
        self.levels = levels
        self.frequencies = frequencies
        self.spline = CubicSpline(levels, frequencies)

    def __call__(self, vctrl):
        return self.spline(vctrl)

    def kvco(self, vctrl):
        return self.spline(vctrl, 1)

    def control_for(self, frequency):
        """vctrl that gives frequency, or None outside the window."""
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            return None
        low, high = self.levels[0], self.levels[-1]
        for _ in range(60):
            middle = (low + high) / 2
            if self(middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def lock_points(curve, reference=REFERENCE, count=LOCK_POINTS):
    """(f_ref, vctrl) over the part of the reference range that the band reaches."""
    low = max(reference[0], curve.frequencies[0] / model.N)
    high = min(reference[1], curve.frequencies[-1] / model.N)
    if low > high:
        return []
    return [(f_ref, curve.control_for(model.N * f_ref)) for f_ref in np.linspace(low, high, count)]


def usable(curve, reference=REFERENCE):
    low, high = model.N * reference[0], model.N * reference[1]
    return curve.frequencies[0] <= high and curve.frequencies[-1] >= low


def read_columns(path, count):
    """Rows of a wrdata file with count numbers each; a short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError("%s: no such file" % path)
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise spice.SimulationError("%s: unreadable line %r" % (path.name, line)) from None
        if len(values) != count or not all(math.isfinite(v) for v in values):
            raise spice.SimulationError("%s: line %r is not %d finite numbers"
                                        % (path.name, line, count))
        rows.append(values)
    if len(rows) < 2:
        raise spice.SimulationError("%s: %d rows" % (path.name, len(rows)))
    return np.array(rows)


# ============================================================================
# vctrl node
# ============================================================================
def node_lines(cells, up, down, vctrl_source="VNODE", node="vctrl"):
    """Pump, filter, released vtune and the oscillator's varactors on one node."""
    corner = cells.corner
    vtune_ports = subckt_ports(cells.text, "vtune")
    lines = supplies(corner) + code_bits(0, corner.vdd) + band_bits(0, corner.vdd) + [
        "VUP    up     0  %g" % (corner.vdd * up),
        "VUPB   upb    0  %g" % (corner.vdd * (1 - up)),
        "VDN    dn     0  %g" % (corner.vdd * down),
        "VDNB   dnb    0  %g" % (corner.vdd * (1 - down)),
        "VENO   vco_en 0  %g" % corner.vdd,
        "VFORCE force  0  0",
        "VSEL0  sel0   0  0",
        "VSEL1  sel1   0  %g" % corner.vdd,
        "VSEL2  sel2   0  0",
        "%s  %s  0  dc 0.6 ac 1" % (vctrl_source, node),
        cells.bias(ivco="ibvco", icp="ibcp", ivtune="ibvt" if "iref" in vtune_ports else "vdd"),
        cells.place("XCP", "cp", up="up", upb="upb", dn="dn", dnb="dnb", vctrl=node,
                    icp0="icp0", icp1="icp1", icp2="icp2", icp3="icp3", fast="0", ibias="ibcp",
                    vcc="vcc", vdd="vdd", vss="0"),
        cells.place("XLPF", "lpf", vctrl=node, fast="0", vdd="vdd", vss="0"),
        cells.place("XVT", "vtune", vctrl=node, force="force", sel0="sel0", sel1="sel1",
                    sel2="sel2", high="high", low="low", iref="ibvt", vdd="vdd", vss="0"),
        *oscillator(cells, node),
    ]
    return lines


def node_deck(cells, code):
    corner = cells.corner
    lines = node_lines(cells, 0, 0)
    lines = [line for line in lines if not line.startswith("VI")] + code_bits(code, corner.vdd)
    control = []
    for level in WINDOW:
        name = "%03d" % round(level * 1000)
        control += ["alter VNODE dc = %g" % level,
                    "op",
                    "let leak_%s = i(VNODE)" % name,
                    "print leak_%s" % name,
                    "ac dec 10 %g %g" % (NODE_HZ[0], NODE_HZ[-1]),
                    "wrdata node_%s.txt -i(VNODE)" % name]
    return deck("pll model vctrl node", corner, lines, control)


def fit_node(f, admittance):
    """R1, C1, C2 and a shunt conductance that give the node's admittance."""
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(f) < 8 or not np.all(np.isfinite(admittance)):
        raise spice.SimulationError("node admittance has too few or non-finite points")
    w = 2 * math.pi * f
    scale = np.abs(admittance)

    def residual(x):
        r1, c1, c2, g = x[0] * 1e3, x[1] * 1e-12, x[2] * 1e-12, x[3] * 1e-9
        y = g + 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
        error = (y - admittance) / scale
        return np.concatenate([error.real, error.imag])

    start = [model.FILTER["r1"] / 1e3, model.FILTER["c1"] / 1e-12, model.FILTER["c2"] / 1e-12, 1]
    result = least_squares(residual, start, bounds=([1, 1, 0.01, -1e3], [1e3, 1e3, 100, 1e3]),
                           x_scale=[10, 10, 1, 1], xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(result.x)))
    if worst > NODE_FIT:
        raise spice.SimulationError("node admittance departs %.1f%% from R1, C1, C2" % (100 * worst))
    r1, c1, c2, g = result.x
    return dict(r1=r1 * 1e3, c1=c1 * 1e-12, c2=c2 * 1e-12), g * 1e-9


def filter_at(fits, vctrl):
    """Filter values at vctrl, linear between the window ends."""
    (low, high) = WINDOW
    share = (vctrl - low) / (high - low)
    return {key: fits[low][key] + share * (fits[high][key] - fits[low][key]) for key in fits[low]}


# ============================================================================
# Pump currents
# ============================================================================
def mismatch_header(corner, seed, folder):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    text = corner.header.read_text()
    text = re.sub(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$",
                  lambda m: "%s%s_mismatch" % (m.group(1), m.group(2)), text, flags=re.I | re.M)
    if "_mismatch" not in text:
        raise spice.SimulationError("no kit section to turn into mismatch in %s" % corner.header)
    text = re.sub(r"^\.option\s+seed=\S+.*$", "", text, flags=re.I | re.M)
    text += "\n.option seed=%d\n" % seed
    path = Path(folder) / ("header_seed%d.spice" % seed)
    path.write_text(text)
    return path


def pump_deck(cells, header=None, title="nominal", nodeset=None, levels=PUMP_LEVELS):
    """Up and down currents at every code and pump level, in the sweep's instance order.

    The code and the up state are swept in one dc analysis a level, so each
    point starts from its neighbour's solution.
    """
    corner = cells.corner
    vdd = corner.vdd
    vtune_ports = subckt_ports(cells.text, "vtune")
    bits = ["BI%d    icp%d   0  v = %g * (floor((v(code) + 0.5) / %d) - 2 * floor((v(code) + 0.5) / %d))"
            % (bit, bit, vdd, 2 ** bit, 2 ** (bit + 1)) for bit in range(4)]
    lines = supplies(corner) + bits + [
        "VCODE  code   0  0",
        "VSTATE state  0  0",
        "BUP    up     0  v = %g * v(state)" % vdd,
        "BUPB   upb    0  v = %g * (1 - v(state))" % vdd,
        "VDN    dn     0  %g" % vdd,
        "VDNB   dnb    0  0",
        "VREF   ref    0  0",
        "VFB    fb     0  0",
        "VRST   rst    0  %g" % vdd,
        "VFORCE force  0  0",
        "VSEL0  sel0   0  0",
        "VSEL1  sel1   0  %g" % vdd,
        "VSEL2  sel2   0  0",
        "VHOLD  hold   0  0.6",
        "VM     hold   vctrl  0",
        cells.bias(icp="ibcp", ivtune="ibvt" if "iref" in vtune_ports else "vdd"),
        cells.place("XPFD", "pfd", ref="ref", fb="fb", rst="rst", up="pfd_up", upb="pfd_upb",
                    dn="pfd_dn", dnb="pfd_dnb", vdd="vdd", vss="0"),
        cells.place("XCP", "cp", up="up", upb="upb", dn="dn", dnb="dnb", vctrl="vctrl",
                    icp0="icp0", icp1="icp1", icp2="icp2", icp3="icp3", fast="0", ibias="ibcp",
                    vcc="vcc", vdd="vdd", vss="0"),
        cells.place("XLPF", "lpf", vctrl="vctrl", fast="0", vdd="vdd", vss="0"),
        cells.place("XVT", "vtune", vctrl="vctrl", force="force", sel0="sel0", sel1="sel1",
                    sel2="sel2", high="high", low="low", iref="ibvt", vdd="vdd", vss="0"),
    ]
    if nodeset:
        lines += [".nodeset v(%s)=%.9g" % item for item in sorted(nodeset.items())]

    # Up can't be held on alone, since the idle sink would drain the replica
    # node, so the up current is taken from the net with both sides on.
    control = ["op", "print all > pump_nodes.txt"]
    for level in levels:
        control += ["alter VHOLD dc = %g" % level,
                    "dc VCODE 0 %d 1 VSTATE 0 1 1" % (model.CODES - 1),
                    "wrdata %s i(VM)" % pump_file(level)]
    text = deck("pll model pump currents, %s" % title, corner, lines, control)
    if header is not None:
        text = text.replace(".include %s\n" % corner.header, ".include %s\n" % header, 1)
    return text


def pump_file(level):
    return "pump_%03d.txt" % round(level * 1000)


def node_voltages(path):
    """Node voltages of an operating point from 'print all', for .nodeset lines.

    The PFD's dynamic nodes leave many operating points without a solution, so
    the pump decks start from one found with every input at rest.
    """
    found = {}
    for line in Path(path).read_text().splitlines():
        match = NODE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise spice.SimulationError("%s: no node voltages" % path)
    return found


def pump_table(sweeps):
    """{(level, code): (up, down)} in A from each level's dc sweep of i(VM).

    A sweep holds every code with down alone, then every code with both on.
    """
    table = {}
    for level, current in sweeps.items():
        current = np.asarray(current, dtype=float)
        if current.shape != (2 * model.CODES,) or not np.all(np.isfinite(current)):
            raise spice.SimulationError("pump sweep at %g V holds %d points, not %d"
                                        % (level, current.size, 2 * model.CODES))
        for code in range(model.CODES):
            down, both = current[code], current[model.CODES + code]
            up = down - both
            if up <= 0 or down <= 0:
                raise spice.SimulationError("pump code %d at %g V gave up %.3g A, down %.3g A"
                                            % (code, level, up, down))
            table[(level, code)] = (up, down)
    return table


def read_pump(folder, levels):
    return {level: read_columns(Path(folder) / pump_file(level), 2)[:, 1] for level in levels}


def pump_at(table, code, vctrl):
    """Up and down current of a code at vctrl, linear between the measured levels."""
    levels = sorted({level for level, _ in table})
    ups = [table[(level, code)][0] for level in levels]
    downs = [table[(level, code)][1] for level in levels]
    return float(np.interp(vctrl, levels, ups)), float(np.interp(vctrl, levels, downs))


# ============================================================================
# Detector pulses
# ============================================================================
def pfd_deck(cells, code, nodeset=None):
    corner = cells.corner
    period = 1 / NOMINAL_REF
    start = 1e-9
    stop = start + PFD_CYCLES * period
    vtune_ports = subckt_ports(cells.text, "vtune")
    pulse = "pulse(0 %g %g %g %g %g %g)" % (corner.vdd, start, EDGE, EDGE, period / 2 - EDGE,
                                           period)
    lines = supplies(corner) + code_bits(code, corner.vdd) + [
        "VREF   refs   0  %s" % pulse,
        "RREF   refs   ref  50",
        "VFB    fbs    0  %s" % pulse,
        "RFB    fbs    fbin 50",
        "VRST   rst    0  pwl(0 %g 0.5n %g 0.55n 0)" % (corner.vdd, corner.vdd),
        # both inputs through the divider's output driver, as in the loop, so
        # that they reach the detector together
        cells.place("XREFDRV", "tspc_div4_driver", **{"in": "ref"}, out="refd", vdd="vdd",
                    vss="0"),
        cells.place("XFBDRV", "tspc_div4_driver", **{"in": "fbin"}, out="fb", vdd="vdd",
                    vss="0"),
        "VFORCE force  0  0",
        "VSEL0  sel0   0  0",
        "VSEL1  sel1   0  %g" % corner.vdd,
        "VSEL2  sel2   0  0",
        "VHOLD  hold   0  0.6",
        "VM     hold   vctrl  0",
        cells.bias(icp="ibcp", ivtune="ibvt" if "iref" in vtune_ports else "vdd"),
        cells.place("XPFD", "pfd", ref="refd", fb="fb", rst="rst", up="up", upb="upb",
                    dn="dn", dnb="dnb", vdd="vdd", vss="0"),
        cells.place("XCP", "cp", up="up", upb="upb", dn="dn", dnb="dnb", vctrl="vctrl",
                    icp0="icp0", icp1="icp1", icp2="icp2", icp3="icp3", fast="0", ibias="ibcp",
                    vcc="vcc", vdd="vdd", vss="0"),
        cells.place("XLPF", "lpf", vctrl="vctrl", fast="0", vdd="vdd", vss="0"),
        cells.place("XVT", "vtune", vctrl="vctrl", force="force", sel0="sel0", sel1="sel1",
                    sel2="sel2", high="high", low="low", iref="ibvt", vdd="vdd", vss="0"),
    ]
    if nodeset:
        lines += [".nodeset v(%s)=%.9g" % item for item in sorted(nodeset.items())
                  if item[0] not in ("up", "upb", "dn", "dnb", "fb")]
    control = ["tran %g %g" % (PFD_STEP, stop),
               "meas tran charge integ i(VM) from=%g to=%g" % (stop - period, stop),
               "print charge",
               "write pfd.raw v(up) v(dn) v(ref) v(fb)"]
    return deck("pll model detector pulses", corner, lines, control)


def pulse_widths(time, wave, level, start):
    """High times of a wave after start, rise to fall."""
    rises = clock.crossings(time, wave, level, "rise")
    falls = clock.crossings(time, wave, level, "fall")
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise spice.SimulationError("no complete pulse after %.2f ns" % (start * 1e9))
    return np.array(widths)


def lock_fundamental(up, down, overlap, charge, leak, period):
    """Reference-rate current at vctrl in lock, peak amplitude.

    charge is the net charge of a cycle with the edges aligned. In lock the
    loop moves the edges apart until one side, running alone ahead of the
    overlap, returns that charge and the leakage of the cycle.
    """
    values = (up, down, overlap, charge, leak, period)
    if not all(math.isfinite(v) for v in values) or min(up, down, period) <= 0 or overlap < 0:
        raise ValueError("lock_fundamental given %r" % (values,))
    excess = charge + leak * period
    alone, width = (-down, excess / down) if excess > 0 else (up, -excess / up)
    if width + overlap >= period:
        raise ValueError("pump pulses fill the reference period")
    w = 2 * math.pi / period

    def segment(current, begin, end):
        return current * (np.exp(-1j * w * begin) - np.exp(-1j * w * end)) / (1j * w)

    total = segment(alone, 0, width) + segment(up - down, width, width + overlap)
    return 2 * abs(total) / period


# ============================================================================
# Oscillator noise
# ============================================================================
def kick_times(period):
    """Kick instants, each a little further round the cycle than the last."""
    step = (KICK_SPACING + 1.0 / KICKS) * period
    return [ISF_SETTLE + k * step for k in range(KICKS)]


def isf_deck(cells, band, vctrl, period):
    """Two equal tanks, one kicked, so that their edge times differ by the kicks alone."""
    corner = cells.corner
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in kick_times(period):
        points += ["%.6gn 0" % (t * 1e9), "%.6gn %g" % ((t + KICK_WIDTH / 2) * 1e9, peak),
                   "%.6gn 0" % ((t + KICK_WIDTH) * 1e9)]
    stop = kick_times(period)[-1] + KICK_SPACING * period
    lines = supplies(corner) + band_bits(band, corner.vdd) + [
        "VENO   vco_en 0  %g" % corner.vdd,
        "VCTRL  vctrl  0  %g" % vctrl,
        ".option klu",
    ]
    start = "IKICK%(n)s  %(n)s %(p)s pulse(0 2m 10p 10p 10p 50p 1)"
    lines += tank(cells, "a", kick=start)
    lines += tank(cells, "b", kick=start)
    lines.append("IISF   tanknb tankpb pwl(%s)" % " ".join(points))
    control = ["tran %g %g" % (ISF_STEP, stop),
               "write isf.raw v(tankpa) v(tankna) v(tankpb) v(tanknb)"]
    return deck("pll model impulse sensitivity, band %d at %.3f V" % (band, vctrl), corner,
                lines, control)


def sensitivity(time, clean, kicked, period, charge=KICK_CHARGE):
    """Kick phases (rad) and phase steps per charge (rad/C) from the two tanks.

    Each kick's step is the change of the edge offset between the tanks over
    the last two cycles before it and before the next kick.
    """
    clean_edges = clock.crossings(time, clean, 0.0)
    kicked_edges = clock.crossings(time, kicked, 0.0)
    times = kick_times(period) + [kick_times(period)[-1] + KICK_SPACING * period]

    def offset(before):
        chosen = clean_edges[(clean_edges < before) & (clean_edges > before - 2.2 * period)]
        if chosen.size < 2:
            raise spice.SimulationError("too few tank edges before %.3f ns" % (before * 1e9))
        pairs = [kicked_edges[np.argmin(np.abs(kicked_edges - edge))] - edge for edge in chosen]
        return float(np.mean(pairs))

    phases, steps = [], []
    f0 = 1 / period
    for k, t in enumerate(times[:-1]):
        previous = clean_edges[clean_edges <= t + KICK_WIDTH / 2]
        if previous.size == 0:
            raise spice.SimulationError("no tank edge before kick %d" % k)
        phases.append(2 * math.pi * (((t + KICK_WIDTH / 2 - previous[-1]) * f0) % 1.0))
        shift = offset(times[k + 1]) - offset(t)
        steps.append(-2 * math.pi * f0 * shift / charge)
    return np.array(phases), np.array(steps)


def bias_points(time, diff, period, count=BIAS_POINTS):
    """Differential tank voltage at equally spaced phases of the last whole cycle."""
    edges = clock.crossings(time, diff, 0.0)
    if edges.size < 2:
        raise spice.SimulationError("no whole tank cycle for the bias points")
    start = edges[-2]
    phases = 2 * math.pi * np.arange(count) / count
    return phases, np.interp(start + phases / (2 * math.pi) * (edges[-1] - edges[-2]), time, diff)


def noise_run(analysis, path, index):
    """A noise analysis and its spectrum written out; the index-th of its deck.

    Each analysis leaves two plots, the spectrum first, so the spectrum of the
    index-th is plot noise(2 index + 1).
    """
    return ["noise " + analysis, "setplot noise%d" % (2 * index + 1),
            "wrdata %s onoise_spectrum" % path]


def tank_noise_deck(cells, band, vctrl, differential, f0):
    """Short-circuit noise current of the tank at each bias point of the cycle."""
    corner = cells.corner
    lines = supplies(corner) + band_bits(band, corner.vdd) + [
        "VENO   vco_en 0  %g" % corner.vdd,
        "VCTRL  vctrl  0  %g" % vctrl,
        cells.bias(ivco="ibvco"),
        *oscillator(cells, "vctrl"),
        "VTANK  tankp tankn dc 0 ac 0",
        "HSENSE sense 0 VTANK 1",
    ]
    control = []
    for index, value in enumerate(differential):
        control += ["alter VTANK dc = %g" % value]
        control += noise_run("v(sense) VTANK dec 10 %g %g" % (NOISE_HZ[0], NOISE_HZ[-1]),
                             "tank_low_%02d.txt" % index, 2 * index)
        control += noise_run("v(sense) VTANK lin 2 %g %g" % (f0, f0 * 1.001),
                             "tank_white_%02d.txt" % index, 2 * index + 1)
    return deck("pll model tank noise at %d bias points" % len(differential), corner, lines,
                control)


def node_noise_deck(cells, code, vctrl):
    """Short-circuit noise current into vctrl with the pump idle and with both sides on."""
    corner = cells.corner
    base = [line for line in node_lines(cells, 0, 0) if not line.startswith("VI")]
    base += code_bits(code, corner.vdd)
    base = [line.replace("dc 0.6 ac 1", "dc %g ac 0" % vctrl) for line in base]
    lines = base + [
        "HSENSE sense 0 VNODE 1",
        "VRONLY rnode 0 dc %g ac 0" % vctrl,
        cells.place("XLPFR", "lpf", vctrl="rnode", fast="0", vdd="vdd", vss="0"),
        "HRONLY rsense 0 VRONLY 1",
    ]
    sweep = "dec 10 %g %g" % (NOISE_HZ[0], NOISE_HZ[-1])
    control = noise_run("v(rsense) VRONLY " + sweep, "node_filter.txt", 0)
    control += noise_run("v(sense) VNODE " + sweep, "node_idle.txt", 1)
    control += ["alter VUP dc = %g" % corner.vdd, "alter VUPB dc = 0",
                "alter VDN dc = %g" % corner.vdd, "alter VDNB dc = 0"]
    control += noise_run("v(sense) VNODE " + sweep, "node_on.txt", 2)
    return deck("pll model vctrl noise", corner, lines, control)


# ============================================================================
# Divider and detector noise
# ============================================================================
# edges on the path to the detector: block, output nets, input nets
EDGE_STAGES = (
    ("div2_iq",       ("ip", "in"),   ("tankp", "tankn")),
    ("div2 to 1/4",   ("d4p", "d4n"), ("ip", "in")),
    ("div2 to 1/8",   ("d8p", "d8n"), ("d4p", "d4n")),
    ("cml2cmos",      ("div8",),      ("d8p", "d8n")),
    ("tspc_div4",     ("fb",),        ("div8",)),
    ("ref driver",    ("refd",),      ("ref",)),
    ("pfd up",        ("up",),        ("refd", "fb", "rst")),
    ("pfd down",      ("dn",),        ("refd", "fb", "rst")),
)
DIVIDER_STAGES = EDGE_STAGES[:5]
DETECTOR_STAGES = EDGE_STAGES[5:]
# edges seen by the lanes alone, each the first after the edge named last
LANE_STAGES   = (
    ("div2_iq Q",     ("qp", "qn"),       ("tankp", "tankn"), "div2_iq"),
    ("cml_buf I",     ("outip", "outin"), ("ip", "in"),       "div2_iq"),
    ("cml_buf Q",     ("outqp", "outqn"), ("qp", "qn"),       "div2_iq Q"),
)
# held edges of each lane clock: div2_iq, then cml_buf
LANES         = {"I": ("div2_iq", "cml_buf I"), "Q": ("div2_iq Q", "cml_buf Q")}
LANE_LOAD     = 150e-15
CHAIN_STOP    = 7e-9
CHAIN_START   = 1e-9
CHAIN_NETS    = ("tankp", "tankn", "ip", "in", "qp", "qn", "d4p", "d4n", "d8p", "d8n", "div8",
                 "fb", "gray0", "gray1", "ref", "refd", "rst", "up", "upb", "dn", "dnb", "outip",
                 "outin",
                 "outqp", "outqn", "ibiq", "ibdiv4", "ibdiv8", "ibcmos", "ibdummy", "ibbufi",
                 "ibbufq", "ibcp")
# chain instance and cell of each held block
HELD_CELLS    = {"div2_iq":     ("xiq", "div2_iq"),
                 "div2_iq Q":   ("xiq", "div2_iq"),
                 "div2 to 1/4": ("xdiv4", "div2"),
                 "div2 to 1/8": ("xdiv8", "div2"),
                 "cml2cmos":    ("xcmos", "cml2cmos"),
                 "tspc_div4":   ("xfbdiv", "tspc_div4"),
                 "ref driver":  ("xrefdrv", "tspc_div4_driver"),
                 "pfd up":      ("xpfd", "pfd"),
                 "pfd down":    ("xpfd", "pfd"),
                 "cml_buf I":   ("xbufi", "cml_buf"),
                 "cml_buf Q":   ("xbufq", "cml_buf")}
CHAIN_CELLS   = (("xbias", "bias"), ("xiq", "div2_iq"), ("xdiv4", "div2"), ("xdiv8", "div2"),
                 ("xcmos", "cml2cmos"), ("xfbdiv", "tspc_div4"), ("xrefdrv", "tspc_div4_driver"),
                 ("xpfd", "pfd"), ("xcp", "cp"), ("xbufi", "cml_buf"), ("xbufq", "cml_buf"))
# With both clocks high the detector's reset path is an odd ring of seven
# inverting stages and the precharged node of each sampler has no DC path, so
# a held detector has no settled operating point. Its nets off the edge's own
# path are held at their chain values.
DETECTOR_PATHS = {"pfd up":   ("refb", "clkr", "yu", "ub", "ui", "u1", "u2", "un", "um"),
                  "pfd down": ("fbb", "clkf", "yd", "db", "di", "d1")}
# Flicker noise falls as 1/f. A node held only by leakage integrates its noise
# and falls as 1/f^2, so a steeper decade than this rejects the deck. Decades
# above 100 MHz are not judged, since a block's own poles roll its noise off there.
STEEPEST_DECADE = -1.2
SLOPE_TOP       = 1e8


def edge_noise_voltage(current_density, capacitance, window):
    """Noise voltage of one edge from the held node's noise current (A^2/Hz on NOISE_HZ).

    The node integrates the current over the window. The white part (the
    density at the top of the grid) gives a variance in V^2 that is new at every
    edge. The excess below it changes little within a window, so it is carried
    as a density in V^2/Hz, scaled by the window squared.
    """
    if not capacitance > 0 or not window > 0:
        raise ValueError("edge capacitance %r F or window %r s is not positive"
                         % (capacitance, window))
    current = np.asarray(current_density, dtype=float)
    if not np.all(np.isfinite(current)) or np.any(current < 0):
        raise ValueError("edge noise current is negative or not finite")
    white = current[-1]
    variance = white * window / (2 * capacitance ** 2)
    low = np.maximum(current - white, 0) * (window / capacitance) ** 2
    return variance, low


def edge_jitter_density(variance, low, slew, rate):
    """Single-sided time-jitter density (s^2/Hz) of an edge that is used rate times a second.

    The edge moves by the noise voltage over the slew at the crossing. The
    white variance is new at every edge, so it is spread over zero to half the
    rate: the reference for an edge that the detector samples, the lane clock
    for an edge that the receiver uses. The slow part is a density already and
    does not depend on the rate.
    """
    if not slew > 0 or not rate > 0:
        raise ValueError("slew %r V/s or edge rate %r Hz is not positive" % (slew, rate))
    low = np.asarray(low, dtype=float)
    if not variance >= 0 or not np.all(np.isfinite(low)) or np.any(low < 0):
        raise ValueError("edge noise voltage is negative or not finite")
    return (2 * variance / rate + low) / slew ** 2


def chain_deck(cells, band, vctrl, code):
    """Oscillator, the whole feedback chain and the detector with its pump, free running."""
    corner = cells.corner
    period = 1 / NOMINAL_REF
    pulse = "pulse(0 %g %g %g %g %g %g)" % (corner.vdd, CHAIN_START, EDGE, EDGE,
                                           period / 2 - EDGE, period)
    zero = {"trim%d" % bit: "0" for bit in range(6)}
    lines = supplies(corner) + band_bits(band, corner.vdd) + code_bits(code, corner.vdd) + [
        "VENO   vco_en 0  %g" % corner.vdd,
        "VCTRL  vctrl  0  %g" % vctrl,
        "VREF   refs   0  %s" % pulse,
        "RREF   refs   ref  50",
        "VRST   rst    0  pwl(0 %g 0.5n %g 0.55n 0)" % (corner.vdd, corner.vdd),
        ".option klu",
        cells.bias(ivco="ibvco", iiq="ibiq", idiv4="ibdiv4", idiv8="ibdiv8", idummy="ibdummy",
                   icmos="ibcmos", ibufi="ibbufi", ibufq="ibbufq", icp="ibcp"),
        *oscillator(cells, "vctrl"),
        "IKICK  tankp tankn pulse(0 2m 10p 10p 10p 50p 1)",
        cells.place("XIQ", "div2_iq", clkp="tankp", clkn="tankn", ip="ip", **{"in": "in"},
                    qp="qp", qn="qn", ibias="ibiq", vcc="vcc", vss="0"),
        cells.place("XDIV4", "div2", clkp="ip", clkn="in", outp="d4p", outn="d4n",
                    ibias="ibdiv4", vcc="vcc", vss="0"),
        cells.place("XDIV8", "div2", clkp="d4p", clkn="d4n", outp="d8p", outn="d8n",
                    ibias="ibdiv8", vcc="vcc", vss="0"),
        cells.place("XCMOS", "cml2cmos", inp="d8p", inn="d8n", out="div8", ibias="ibcmos",
                    vcc="vcc", vdd="vdd", vss="0"),
        cells.place("XFBDIV", "tspc_div4", **{"in": "div8"}, out="fb", gray0="gray0",
                    gray1="gray1", vdd="vdd", vss="0"),
        # div8 rests near mid-rail, where the divider's twisted ring has no operating point
        # that ngspice finds, so its bits start at count 0
        ".ic v(xfbdiv.x)=0 v(xfbdiv.y)=0",
        cells.place("XDUMMY", "div2", clkp="qp", clkn="qn", outp="dummyp", outn="dummyn",
                    ibias="ibdummy", vcc="vcc", vss="0"),
        cells.place("XBUFI", "cml_buf", inp="ip", inn="in", outp="outip", outn="outin",
                    ibias="ibbufi", vcc="vcc", vdd="vdd", vss="0", **zero),
        cells.place("XBUFQ", "cml_buf", inp="qp", inn="qn", outp="outqp", outn="outqn",
                    ibias="ibbufq", vcc="vcc", vdd="vdd", vss="0", **zero),
        cells.place("XREFDRV", "tspc_div4_driver", **{"in": "ref"}, out="refd", vdd="vdd",
                    vss="0"),
        cells.place("XPFD", "pfd", ref="refd", fb="fb", rst="rst", up="up", upb="upb",
                    dn="dn", dnb="dnb", vdd="vdd", vss="0"),
        cells.place("XCP", "cp", up="up", upb="upb", dn="dn", dnb="dnb", vctrl="vctrl",
                    icp0="icp0", icp1="icp1", icp2="icp2", icp3="icp3", fast="0", ibias="ibcp",
                    vcc="vcc", vdd="vdd", vss="0"),
    ]
    lines += ["CLANE%s  %s  0  %g" % (net, net, LANE_LOAD)
              for net in ("outip", "outin", "outqp", "outqn")]
    lines += divider_routes("")
    control = ["tran %g %g" % (TANK_STEP, CHAIN_STOP),
               "write chain.raw %s" % " ".join("v(%s)" % net for net in chain_nets(cells))]
    return deck("pll model divider chain and detector, band %d at %.3f V" % (band, vctrl),
                corner, lines, control)


def chain_nets(cells):
    """Top-level nets of the chain run and the inner nets of its held blocks and their bias."""
    nets = list(CHAIN_NETS)
    for instance, cell in CHAIN_CELLS:
        nets += ["%s.%s" % (instance, net) for net in internal_nets(cells.text, cell)]
    return nets


def chain_state(raw, at):
    """Every written node voltage of the chain run at one instant, and its rate of change."""
    state, rates = {}, {}
    for name in raw.names:
        match = re.match(r"^v\((.+)\)$", name)
        if match:
            state[match.group(1)] = float(np.interp(at, raw.time, raw[name]))
            rates[match.group(1)] = float(np.interp(at, raw.time, np.gradient(raw[name], raw.time)))
    return state, rates


def edge_lead(time, wave, at, level, swing):
    """Time from 10% of the swing to the crossing at the given level."""
    slope = float(np.interp(at, time, np.gradient(wave, time)))
    direction = 1.0 if slope > 0 else -1.0
    start = level - direction * 0.4 * swing
    before = np.nonzero((time < at) & (direction * (wave - start) <= 0))[0]
    if before.size == 0 or before[-1] + 1 >= len(time):
        raise spice.SimulationError("edge at %.3f ns has no start inside the run" % (at * 1e9))
    i = before[-1]
    begin = time[i] + (start - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
    return at - float(begin)


def stage_wave(raw, outputs):
    if len(outputs) == 2:
        return raw["v(%s)" % outputs[0]] - raw["v(%s)" % outputs[1]]
    return raw["v(%s)" % outputs[0]]


def edge_points(raw, vdd):
    """Crossing instant, level, slew and swing of every edge on the path to the detector.

    The divider edges are those that make the last rising edge of fb, found by
    walking back from it, each the latest crossing of its node before the
    edge it drives.
    """
    time = raw.time
    late = time >= time[-1] - 3e-9
    points = {}

    def point(name, outputs, inputs, at):
        wave = stage_wave(raw, outputs)
        level = 0.0 if len(outputs) == 2 else vdd / 2
        slew = abs(float(np.interp(at, time, np.gradient(wave, time))))
        swing = float(np.ptp(wave[late]))
        held = {net: float(np.interp(at, time, raw["v(%s)" % net])) for net in inputs}
        state, rates = chain_state(raw, at)
        points[name] = dict(outputs=outputs, inputs=held, time=at, level=level, slew=slew,
                            swing=swing, lead=edge_lead(time, wave, at, level, swing),
                            state=state, rates=rates)

    # Edges from the second reference edge on. At slow the last fb edge comes
    # too late for its dn edge to fall inside the run.
    after = CHAIN_START + 1 / NOMINAL_REF
    rising = clock.crossings(time, raw["v(fb)"], vdd / 2)
    rising = rising[rising > after]
    if rising.size == 0:
        raise spice.SimulationError("no rising fb edge after %.2f ns" % (after * 1e9))
    at = float(rising[-1])
    for name, outputs, inputs in reversed(DIVIDER_STAGES):
        if name != "tspc_div4":
            wave = stage_wave(raw, outputs)
            level = 0.0 if len(outputs) == 2 else vdd / 2
            edge = "rise" if name == "cml2cmos" else "both"
            before = clock.crossings(time, wave, level, edge)
            before = before[before < at]
            if before.size == 0:
                raise spice.SimulationError("no %s edge before %.3f ns" % (name, at * 1e9))
            at = float(before[-1])
        point(name, outputs, inputs, at)
    for name, outputs, inputs in DETECTOR_STAGES:
        rising = clock.crossings(time, raw["v(%s)" % outputs[0]], vdd / 2)
        rising = rising[rising > after]
        if rising.size == 0:
            raise spice.SimulationError("no rising %s edge after %.2f ns" % (name, after * 1e9))
        point(name, outputs, inputs, float(rising[-1]))

    # lane edges, each the first crossing after its driving edge
    for name, outputs, inputs, driver in LANE_STAGES:
        start = points[driver]["time"]
        later = clock.crossings(time, stage_wave(raw, outputs), 0.0, "both")
        later = later[later > start]
        if later.size == 0:
            raise spice.SimulationError("no %s edge after %.3f ns" % (name, start * 1e9))
        point(name, outputs, inputs, float(later[0]))
    for name, found in points.items():
        if not (found["slew"] > 0 and found["swing"] > 0):
            raise spice.SimulationError("%s edge has no slew or swing" % name)
    return points


def hold_lines(cells, index, name, found, vctrl):
    """One edge's block held at its crossing, driven at its inputs' values, with its load."""
    corner = cells.corner
    k = "_%d" % index
    net = lambda base: base + k  # noqa: E731
    lines = ["VIN%d%s  %s  0  %.9g" % (index, base, net(base), value)
             for base, value in sorted(found["inputs"].items())]
    outputs = found["outputs"]
    if len(outputs) == 2:
        lines.append("VHOLD%d  %s %s  dc 0 ac 1" % (index, net(outputs[0]), net(outputs[1])))
    else:
        lines.append("VHOLD%d  %s 0  dc %g ac 1" % (index, net(outputs[0]), found["level"]))
    lines.append("HSENSE%d  sense%d 0 VHOLD%d 1" % (index, index, index))
    zero = {"trim%d" % bit: "0" for bit in range(6)}
    div2 = lambda tag, clock_p, clock_n: cells.place(  # noqa: E731
        "X%s%s" % (tag, k), "div2", clkp=net(clock_p), clkn=net(clock_n), outp=net(tag + "p"),
        outn=net(tag + "n"), ibias=net("ib" + tag), vcc="vcc", vss="0")
    cell = HELD_CELLS[name][1]
    if cell == "div2_iq":
        lines += [
            cells.bias("XBIAS" + k, iiq=net("ibiq"), idiv4=net("ibl"), idummy=net("ibdm"),
                       ibufi=net("ibbi"), ibufq=net("ibbq")),
            cells.place("XS" + k, "div2_iq", clkp=net("tankp"), clkn=net("tankn"), ip=net("ip"),
                        **{"in": net("in")}, qp=net("qp"), qn=net("qn"), ibias=net("ibiq"),
                        vcc="vcc", vss="0"),
            div2("l", "ip", "in"), div2("dm", "qp", "qn"),
            cells.place("XBI" + k, "cml_buf", inp=net("ip"), inn=net("in"), outp=net("oip"),
                        outn=net("oin"), ibias=net("ibbi"), vcc="vcc", vdd="vdd", vss="0",
                        **zero),
            cells.place("XBQ" + k, "cml_buf", inp=net("qp"), inn=net("qn"), outp=net("oqp"),
                        outn=net("oqn"), ibias=net("ibbq"), vcc="vcc", vdd="vdd", vss="0",
                        **zero),
        ]
        lines += ["CL%s%s  %s  0  %g" % (o, k, net(o), LANE_LOAD)
                  for o in ("oip", "oin", "oqp", "oqn")]
        lines += divider_routes(k, net)
    elif cell == "cml_buf":
        inp, inn = found["inputs"]
        side = "ibufi" if name.endswith("I") else "ibufq"
        lines += [
            cells.bias("XBIAS" + k, **{side: net("ibs")}),
            cells.place("XS" + k, "cml_buf", inp=net(inp), inn=net(inn), outp=net(outputs[0]),
                        outn=net(outputs[1]), ibias=net("ibs"), vcc="vcc", vdd="vdd", vss="0",
                        **zero),
        ]
        lines += ["CL%s%s  %s  0  %g" % (o, k, net(o), LANE_LOAD) for o in outputs]
    elif name == "div2 to 1/4":
        lines += [
            cells.bias("XBIAS" + k, idiv4=net("ibs"), idiv8=net("ibl")),
            cells.place("XS" + k, "div2", clkp=net("ip"), clkn=net("in"), outp=net("d4p"),
                        outn=net("d4n"), ibias=net("ibs"), vcc="vcc", vss="0"),
            div2("l", "d4p", "d4n"),
        ]
    elif name == "div2 to 1/8":
        lines += [
            cells.bias("XBIAS" + k, idiv8=net("ibs"), icmos=net("ibl")),
            cells.place("XS" + k, "div2", clkp=net("d4p"), clkn=net("d4n"), outp=net("d8p"),
                        outn=net("d8n"), ibias=net("ibs"), vcc="vcc", vss="0"),
            cells.place("XL" + k, "cml2cmos", inp=net("d8p"), inn=net("d8n"), out=net("div8l"),
                        ibias=net("ibl"), vcc="vcc", vdd="vdd", vss="0"),
        ]
    elif name == "cml2cmos":
        lines += [
            cells.bias("XBIAS" + k, icmos=net("ibs")),
            cells.place("XS" + k, "cml2cmos", inp=net("d8p"), inn=net("d8n"), out=net("div8"),
                        ibias=net("ibs"), vcc="vcc", vdd="vdd", vss="0"),
            cells.place("XL" + k, "tspc_div4", **{"in": net("div8")}, out=net("fbl"),
                        gray0=net("gray0l"), gray1=net("gray1l"), vdd="vdd", vss="0"),
        ]
    elif name == "tspc_div4":
        lines += [
            cells.place("XS" + k, "tspc_div4", **{"in": net("div8")}, out=net("fb"),
                        gray0=net("gray0"), gray1=net("gray1"), vdd="vdd", vss="0"),
            "VLR%d  %s 0  0" % (index, net("lref")),
            cells.place("XL" + k, "pfd", ref=net("lref"), fb=net("fb"), rst=net("lrst"),
                        up=net("lup"), upb=net("lupb"), dn=net("ldn"), dnb=net("ldnb"),
                        vdd="vdd", vss="0"),
            "VLS%d  %s 0  0" % (index, net("lrst")),
        ]
    elif name == "ref driver":
        lines += [
            cells.place("XS" + k, "tspc_div4_driver", **{"in": net("ref")}, out=net("refd"),
                        vdd="vdd", vss="0"),
            "VLF%d  %s 0  0" % (index, net("lfb")),
            cells.place("XL" + k, "pfd", ref=net("refd"), fb=net("lfb"), rst=net("lrst"),
                        up=net("lup"), upb=net("lupb"), dn=net("ldn"), dnb=net("ldnb"),
                        vdd="vdd", vss="0"),
            "VLS%d  %s 0  0" % (index, net("lrst")),
        ]
    else:
        lines += [
            cells.bias("XBIAS" + k, icp=net("ibcp")),
            cells.place("XS" + k, "pfd", ref=net("refd"), fb=net("fb"), rst=net("rst"),
                        up=net("up"), upb=net("upb"), dn=net("dn"), dnb=net("dnb"),
                        vdd="vdd", vss="0"),
            "VCT%d  %s 0  %g" % (index, net("vctrl"), vctrl),
            cells.place("XL" + k, "cp", up=net("up"), upb=net("upb"), dn=net("dn"),
                        dnb=net("dnb"), vctrl=net("vctrl"), icp0="icp0", icp1="icp1",
                        icp2="icp2", icp3="icp3", fast="0", ibias=net("ibcp"), vcc="vcc",
                        vdd="vdd", vss="0"),
        ]
    return lines


HOLD_LOADS = {"div2_iq": ("xl", "xdiv4", "div2"), "div2_iq Q": ("xl", "xdiv4", "div2"),
              "div2 to 1/4": ("xl", "xdiv8", "div2"),
              "div2 to 1/8": ("xl", "xcmos", "cml2cmos"), "cml2cmos": ("xl", "xfbdiv", "tspc_div4"),
              "pfd up": ("xl", "xcp", "cp"), "pfd down": ("xl", "xcp", "cp")}


def hold_start(cells, index, name, found, lines):
    """Nodesets from the chain run at the crossing, and the detector's off-path nets held there.

    The nodesets cover the held block, its bias copy, the load that repeats
    a chain block, and the top-level nets that keep their chain names.
    """
    state = found["state"]
    k = "_%d" % index
    nodes = {}
    instance, cell = HELD_CELLS[name]
    copies = [("xs" + k, instance, cell), ("xbias" + k, "xbias", "bias")]
    if name in HOLD_LOADS:
        held, chain, load = HOLD_LOADS[name]
        copies.append((held + k, chain, load))
    for held, chain, copy_cell in copies:
        for inner in internal_nets(cells.text, copy_cell):
            nodes["%s.%s" % (held, inner)] = state["%s.%s" % (chain, inner)]
    fixed = set(found["inputs"]) | set(found["outputs"])
    words = {word.lower() for line in lines for word in line.split()}
    for base in CHAIN_NETS:
        if base not in fixed and (base + k) in words:
            nodes[base + k] = state[base]
    pins = {}
    if name in DETECTOR_PATHS:
        for inner in internal_nets(cells.text, cell):
            if inner not in DETECTOR_PATHS[name]:
                pins["xs%s.%s" % (k, inner)] = nodes.pop("xs%s.%s" % (k, inner))
    start = ["VPIN%d_%d  %s 0  %.9g" % (index, number, node, value)
             for number, (node, value) in enumerate(sorted(pins.items()))]
    start += [".nodeset v(%s)=%.9g" % item for item in sorted(nodes.items())]
    return start, pins


def steepest_decade(density):
    """Steepest fall of a density over any decade of NOISE_HZ below SLOPE_TOP, as a power of f."""
    density = np.asarray(density, dtype=float)
    if density.shape != NOISE_HZ.shape or not np.all(np.isfinite(density)) or \
            np.any(density <= 0):
        raise ValueError("held noise density is not positive and finite on the noise grid")
    per_decade = int(round((len(NOISE_HZ) - 1) / math.log10(NOISE_HZ[-1] / NOISE_HZ[0])))
    judged = NOISE_HZ[per_decade:] <= SLOPE_TOP * (1 + 1e-9)
    slopes = np.log10(density[per_decade:] / density[:-per_decade])
    return float(np.min(slopes[judged]))


def check_held_density(density, name):
    slope = steepest_decade(density)
    if slope < STEEPEST_DECADE:
        raise spice.SimulationError(
            "%s held deck: noise current falls as f^%.2f over a decade, steeper than f^%.1f, so "
            "a node of its operating point is held only by leakage" % (name, slope,
                                                                       STEEPEST_DECADE))
    return slope


def check_held_state(found, name, values, vdd):
    """The detector's path nets at the held operating point against the chain run.

    A net still moving at the crossing may also be off by what it moves in
    the edge's lead time. Returns the largest gap as a share of its allowance.
    """
    if name not in DETECTOR_PATHS:
        return 0.0
    worst_share = 0.0
    for inner in DETECTOR_PATHS[name]:
        chain = "%s.%s" % (HELD_CELLS[name][0], inner)
        gap = abs(values[inner] - found["state"][chain])
        allowed = 0.1 * vdd + abs(found["rates"][chain]) * found["lead"]
        if gap > allowed:
            raise spice.SimulationError("%s held deck: path net %s sits %.3f V from the chain "
                                        "run, %.3f V allowed" % (name, inner, gap, allowed))
        worst_share = max(worst_share, gap / allowed)
    return worst_share


def edge_frequency(found):
    """Frequency of the capacitance reading, that of an edge as fast as the held one."""
    return found["slew"] / (math.pi * found["swing"])


def hold_deck(cells, index, name, found, code, vctrl):
    """One edge's block held at its crossing: noise current through the hold, then its capacitance.

    Every edge has a deck of its own, because the seven held blocks in one deck
    found no operating point at typ.
    """
    corner = cells.corner
    lines = supplies(corner) + code_bits(code, corner.vdd)
    lines += ["* %s at %.4f ns" % (name, found["time"] * 1e9)]
    lines += hold_lines(cells, index, name, found, vctrl)
    start, pins = hold_start(cells, index, name, found, lines)
    lines += start
    sweep = "dec 10 %g %g" % (NOISE_HZ[0], NOISE_HZ[-1])
    f = edge_frequency(found)
    control = ["op", "let held%d = vhold%d#branch" % (index, index), "print held%d" % index]
    for inner in DETECTOR_PATHS.get(name, ()):
        control += ["let path_%s = v(xs_%d.%s)" % (inner, index, inner), "print path_%s" % inner]
    control += noise_run("v(sense%d) VHOLD%d %s" % (index, index, sweep), "edge_%d.txt" % index, 0)
    control += ["ac lin 1 %g %g" % (f, f),
                "let cap%d = abs(imag(vhold%d#branch)) / (2 * pi * real(frequency))"
                % (index, index),
                "print cap%d" % index]
    return deck("pll model %s edge held at its crossing" % name, corner, lines, control)


def spectrum(path):
    """Noise density in units^2/Hz on NOISE_HZ from a wrdata file of onoise_spectrum."""
    rows = read_columns(path, 2)
    if len(rows) != len(NOISE_HZ) or not np.allclose(rows[:, 0], NOISE_HZ, rtol=1e-4):
        raise spice.SimulationError("%s: frequencies are not the noise grid" % Path(path).name)
    if np.any(rows[:, 1] < 0):
        raise spice.SimulationError("%s: negative noise density" % Path(path).name)
    return rows[:, 1] ** 2


# ============================================================================
# Oscillator table check
# ============================================================================
def table_gap(table, curves):
    """Largest distance of a committed table from the measured curves, in band steps."""
    levels = np.asarray(table["vctrl_v"], dtype=float)
    rows = table["freq_hz"]
    steps = table["band_step_hz"]
    if len(rows) != BANDS or any(len(row) != len(levels) for row in rows):
        raise spice.SimulationError("oscillator table is not %d bands on its vctrl points" % BANDS)
    worst = None
    for band, curve in curves.items():
        step = steps[band] if isinstance(steps, list) else steps
        if not step > 0:
            raise spice.SimulationError("oscillator table band step %r" % step)
        table_f = np.interp(curve.levels, levels, np.asarray(rows[band], dtype=float))
        gap = float(np.max(np.abs(table_f - curve.frequencies)) / step)
        if not math.isfinite(gap):
            raise spice.SimulationError("oscillator table gap of band %d is not finite" % band)
        if worst is None or gap > worst[0]:
            worst = (gap, band)
    if worst is None:
        raise spice.SimulationError("no measured band to compare with the table")
    return worst


# ============================================================================
# Start from rest
# ============================================================================
def settle_deck(text):
    """The deck's circuit run from 0 V with a damped integration, its end state written.

    The oscillator is held off and its kicks are left out, because a tank
    running for the whole settling time would cost minutes.
    """
    head = text[:text.index(".control")]
    kept = []
    for line in head.splitlines():
        words = line.split()
        if words and words[0].upper() == "VENO":
            line = "VENO   vco_en 0  0"
        elif words and (words[0].upper().startswith("IKICK") or words[0].upper() == "IISF"):
            continue
        elif words and words[0].upper() in ("VCC", "VDD", "VEN") and len(words) == 4:
            line = "%-6s %s 0  pwl(0 0 %g %s)" % (words[0], words[1], SETTLE_RAMP, words[3])
        elif words and words[0].lower() == ".option" and "klu" in line.lower():
            continue
        kept.append(line)
    return ("\n".join(kept) + "\n.option method=gear\n.control\ntran %g %g uic\n"
            "write settle.raw\n.endc\n.end\n" % (SETTLE_STEP, SETTLE_STOP))


def raw_nodes(raw):
    """Node voltages at the last point of a transient."""
    nodes = {}
    for name in raw.names:
        match = re.match(r"^v\((.+)\)$", name)
        if match:
            nodes[match.group(1)] = float(raw[name][-1])
    if not nodes:
        raise spice.SimulationError("%s holds no node voltage" % raw.path.name)
    return nodes


TANK_NETS = ("tankp", "tankn", "ibvco", "ibiq", "ip", "in", "qp", "qn")


def copy_nodes(nodes, suffix):
    """A tank run's node voltages renamed for a copy made by tank(cells, suffix)."""
    renamed = {}
    for name, value in nodes.items():
        head, dot, rest = name.partition(".")
        if dot:
            renamed[head + suffix + dot + rest] = value
        elif name in TANK_NETS:
            renamed[name + suffix] = value
        else:
            renamed[name] = value
    return renamed


def with_nodeset(text, nodes):
    at = text.index(".control")
    lines = "".join(".nodeset v(%s)=%.9g\n" % item for item in sorted(nodes.items()))
    return text[:at] + lines + text[at:]


# ============================================================================
# Worst cases
# ============================================================================
def worst(records, key, pick=max):
    """The record whose key is worst by pick (max or min)."""
    if not records:
        raise spice.SimulationError("no lock point to judge")
    values = [record[key] for record in records]
    if not all(math.isfinite(v) for v in values):
        raise spice.SimulationError("%s is not finite at every lock point" % key)
    return records[values.index(pick(values))]


def search_band(curves, f_ref):
    """Band whose lock point lies nearest the middle of the window, as the search picks."""
    middle = LEVELS[len(LEVELS) // 2]
    best = None
    for band, curve in curves.items():
        vctrl = curve.control_for(model.N * f_ref)
        if vctrl is not None and (best is None or abs(vctrl - middle) < abs(best[1] - middle)):
            best = (band, vctrl)
    if best is None:
        raise spice.SimulationError("no band reaches %.4f GHz within the window"
                                    % (model.N * f_ref / 1e9))
    return best


# ============================================================================
# Model bench
# ============================================================================
class Bench:
    """One corner's block runs, kept in order, with the CPU time of each."""

    def __init__(self, corner, log=print):
        self.corner = corner
        self.cells = Cells(corner)
        self.log = log
        self.cpu = {}
        self.start = {}

    def run(self, text, name, folder):
        """One deck; if it fails, once more from the state that a start from rest reaches.

        The bias block finds no operating point at some corners, so a failed
        deck gets a damped transient from 0 V and starts again from its end.
        """
        if folder in self.start:
            return self.simulate(with_nodeset(text, self.start[folder]), name, folder)
        try:
            return self.simulate(text, name, folder)
        except spice.SimulationError as error:
            self.log("%s failed (%s), so it and the later decks of %s start from a %.0f ns "
                     "run from rest" % (name, error, folder, SETTLE_STOP * 1e9))
            self.simulate(settle_deck(text), name + "_settle", folder)
            self.start[folder] = raw_nodes(rawfile.read(self.corner.dir / folder / "settle.raw"))
            return self.simulate(with_nodeset(text, self.start[folder]), name, folder)

    def simulate(self, text, name, folder):
        before = os.times()
        try:
            return spice.run(text, name, self.corner.dir / folder)
        finally:
            after = os.times()
            spent = (after.children_user + after.children_system
                     - before.children_user - before.children_system)
            self.cpu[folder] = self.cpu.get(folder, 0.0) + spent

    # ---- oscillator --------------------------------------------------------
    def curve(self, band):
        self.run(tank_deck(self.cells, band), "tank_%02d" % band, "tank")
        measured = []
        for level in LEVELS:
            raw = rawfile.read(self.corner.dir / "tank" / tank_file(band, level))
            measured.append(tank_frequency(raw.time, raw["v(tankp)"] - raw["v(tankn)"]))
        return Curve(band, LEVELS, [f for f, _ in measured]), min(s for _, s in measured)

    def curves(self, start):
        """Every band whose window meets the reference range, and one beyond each side."""
        found, swings = {}, []

        def measure(band):
            if band not in found:
                found[band], swing = self.curve(band)
                swings.append(swing)
            return found[band]

        band = start
        low, high = model.N * REFERENCE[0], model.N * REFERENCE[1]
        for attempt in range(BANDS):
            curve = measure(band)
            if usable(curve):
                break
            if attempt == 0:
                # first miss: jump by the plan's band step toward mid range
                middle = float(curve(LEVELS[len(LEVELS) // 2]))
                jump = round((model.N * NOMINAL_REF - middle) / (STEP_GUESS * middle))
                band = min(max(band + jump, 0), BANDS - 1)
                if band != curve.band:
                    continue
            band += 1 if curve.frequencies[-1] < low else -1
            if not 0 <= band < BANDS:
                raise spice.SimulationError("no band reaches the reference range")
        for direction in (-1, 1):
            step = band
            while 0 <= step + direction < BANDS and usable(measure(step)):
                step += direction
                measure(step)
        chosen = {b: c for b, c in found.items() if usable(c)}
        if min(found) > 0 and usable(found[min(found)]) or \
                max(found) < BANDS - 1 and usable(found[max(found)]):
            raise spice.SimulationError("band walk stopped inside the reference range")
        return chosen, found, min(swings)

    # ---- pump --------------------------------------------------------------
    def pumps(self):
        """Nominal currents, then those of each seeded mismatch draw."""
        folder = self.corner.dir / "pump"
        self.run(pump_deck(self.cells, levels=()), "pump_start", "pump")
        nodes = node_voltages(folder / "pump_nodes.txt")
        self.run(pump_deck(self.cells, nodeset=nodes), "pump_nominal", "pump")
        tables = {"nominal": pump_table(read_pump(folder, PUMP_LEVELS))}
        # A draw is measured at mid window and carried to the other levels as
        # a ratio to the nominal currents.
        nominal = tables["nominal"]
        middle = SEED_LEVELS[0]
        for seed in PUMP_SEEDS:
            header = mismatch_header(self.corner, seed, folder)
            self.run(pump_deck(self.cells, header, "seed %d" % seed, nodes, SEED_LEVELS),
                     "pump_seed%d" % seed, "pump")
            drawn = pump_table(read_pump(folder, SEED_LEVELS))
            tables["seed %d" % seed] = {
                (level, code): tuple(nominal[(level, code)][side] * drawn[(middle, code)][side]
                                     / nominal[(middle, code)][side] for side in (0, 1))
                for level in PUMP_LEVELS for code in range(model.CODES)}
        return tables

    # ---- node --------------------------------------------------------------
    def node(self, code):
        text = self.run(node_deck(self.cells, code), "node", "node")
        found = spice.figures(text)
        fits, leaks = {}, {}
        for level in WINDOW:
            name = "%03d" % round(level * 1000)
            rows = read_columns(self.corner.dir / "node" / ("node_%s.txt" % name), 3)
            fits[level], conductance = fit_node(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
            fits[level]["g"] = conductance
            leaks[level] = spice.require(found, ["leak_" + name])[0]
        return fits, leaks

    def pulses(self, code):
        """Up and down widths and the net charge into vctrl of a cycle, edges aligned.

        The run starts from the pump decks' operating point, since its own
        transient operating point finds none at slow.
        """
        nodes = node_voltages(self.corner.dir / "pump" / "pump_nodes.txt")
        text = self.run(pfd_deck(self.cells, code, nodes), "pfd", "pfd")
        raw = rawfile.read(self.corner.dir / "pfd" / "pfd.raw")
        start = 1e-9 + 1 / NOMINAL_REF
        up = pulse_widths(raw.time, raw["v(up)"], self.corner.vdd / 2, start)
        down = pulse_widths(raw.time, raw["v(dn)"], self.corner.vdd / 2, start)
        charge = -spice.require(spice.figures(text), ["charge"])[0]
        return float(np.mean(up)), float(np.mean(down)), charge

    # ---- noise -------------------------------------------------------------
    def oscillator_noise(self, band, vctrl, f0):
        if "tank" in self.start:
            self.start["isf"] = {}
            for copy in ("a", "b"):
                self.start["isf"].update(copy_nodes(self.start["tank"], copy))
            self.start["tank_noise"] = self.start["tank"]
        self.run(isf_deck(self.cells, band, vctrl, 1 / f0), "isf", "isf")
        raw = rawfile.read(self.corner.dir / "isf" / "isf.raw")
        clean = raw["v(tankpa)"] - raw["v(tankna)"]
        kicked = raw["v(tankpb)"] - raw["v(tanknb)"]
        phases, steps = sensitivity(raw.time, clean, kicked, 1 / f0)
        points, differential = bias_points(raw.time, clean, 1 / f0)

        self.run(tank_noise_deck(self.cells, band, vctrl, differential, f0), "tank_noise",
                 "tank_noise")
        folder = self.corner.dir / "tank_noise"
        white = np.array([spectrum_point(folder / ("tank_white_%02d.txt" % k))
                          for k in range(len(points))])
        low = np.array([spectrum(folder / ("tank_low_%02d.txt" % k)) for k in range(len(points))])
        wrap = np.append(points, 2 * math.pi)
        at = lambda values: np.interp(phases, wrap, np.append(values, values[0]))  # noqa: E731
        white_k = at(white)
        low_k = np.array([at(low[:, j]) for j in range(len(NOISE_HZ))])
        density = model.oscillator_phase_noise(NOISE_HZ, steps, white_k, low_k)
        return density, dict(phases=phases, steps=steps, points=points, differential=differential,
                             white=white)

    def node_noise(self, code, vctrl):
        self.run(node_noise_deck(self.cells, code, vctrl), "node_noise", "node_noise")
        folder = self.corner.dir / "node_noise"
        return {name: spectrum(folder / ("node_%s.txt" % name)) for name in ("filter", "idle", "on")}

    def edge_noise(self, band, vctrl, code):
        """Short-circuit noise current, capacitance, slew and swing of every held edge."""
        self.run(chain_deck(self.cells, band, vctrl, code), "chain", "chain")
        raw = rawfile.read(self.corner.dir / "chain" / "chain.raw")
        points = edge_points(raw, self.corner.vdd)
        for index, (name, point) in enumerate(points.items()):
            folder = "edge_%d" % index
            text = self.run(hold_deck(self.cells, index, name, point, code, vctrl), "edge",
                            folder)
            found = spice.figures(text)
            point["run"] = folder
            point["current"] = spectrum(self.corner.dir / folder / ("edge_%d.txt" % index))
            point["capacitance"], point["held"] = spice.require(
                found, ["cap%d" % index, "held%d" % index])
            path = DETECTOR_PATHS.get(name, ())
            values = dict(zip(path, spice.require(found, ["path_" + net for net in path])))
            point["state_gap"] = check_held_state(point, name, values, self.corner.vdd)
            point["slope"] = check_held_density(point["current"], name)
            point["pins"] = len(hold_start(self.cells, index, name, point, [])[1])
            point["window"] = point["swing"] / point["slew"]
        return points


def spectrum_point(path):
    """Noise density in A^2/Hz at the first point of a short noise run."""
    rows = read_columns(path, 2)
    if rows[0, 1] < 0:
        raise spice.SimulationError("%s: negative noise density" % Path(path).name)
    return rows[0, 1] ** 2


# ============================================================================
# Figures
# ============================================================================
TARGET_GAIN = 150e-6 * 310e6


def read_table(corner_name):
    path = TABLES / ("osc_%s.json" % corner_name)
    if not path.is_file():
        return None, path
    return json.loads(path.read_text()), path


MIDDLE_BAND = 16


def write_logic_table(corner_name, measured, committed, folder):
    """The tank runs as an oscillator table for the logic bench, in folder.

    Bands without a tank run take the committed table of the corner, scaled by
    the ratio of run to table at the nearest measured bands."""
    if committed is None:
        raise spice.SimulationError("no committed oscillator table of corner %s to fill the "
                                    "bands without a tank run" % corner_name)
    committed_levels = np.asarray(committed["vctrl_v"], dtype=float)
    rows = []
    ratios = {}
    for band, curve in measured.items():
        table_f = np.interp(curve.levels, committed_levels, committed["freq_hz"][band])
        ratios[band] = float(np.mean(np.asarray(curve.frequencies) / table_f))
    known = sorted(ratios)
    for band in range(BANDS):
        if band in measured:
            rows.append([float(f) for f in measured[band].frequencies])
            continue
        ratio = float(np.interp(band, known, [ratios[b] for b in known]))
        rows.append([float(f) * ratio for f in np.interp(LEVELS, committed_levels,
                                                         committed["freq_hz"][band])])
    middle = [row[len(LEVELS) // 2] for row in rows]
    data = dict(
        generated="Written by the model bench (bench/pll.py) from its tank runs; not committed.",
        corner=corner_name,
        measured_bands=sorted(measured),
        vctrl_v=list(LEVELS),
        freq_hz=rows,
        band_step_hz=float(np.mean(np.diff(middle))))
    path = folder / ("osc_%s.json" % corner_name)
    path.write_text(json.dumps(data, indent=1))
    return path


def start_band(table):
    """Band of the committed table nearest 12.8 GHz at mid window, else the middle band."""
    if table is None:
        return BANDS // 2
    levels = np.asarray(table["vctrl_v"], dtype=float)
    middle = [float(np.interp(LEVELS[len(LEVELS) // 2], levels, row)) for row in table["freq_hz"]]
    return int(np.argmin(np.abs(np.array(middle) - model.N * NOMINAL_REF)))


def lock_records(curves, tables, fits, constants):
    """Loop at every lock point of every usable band, for every pump draw."""
    records = []
    for band, curve in sorted(curves.items()):
        for f_ref, vctrl in lock_points(curve):
            code = model.calibrated_code(float(curve(GAIN_LEVELS[0])),
                                         float(curve(GAIN_LEVELS[1])), f_ref, constants)
            kvco = float(curve.kvco(vctrl))
            loop_filter = filter_at(fits, vctrl)
            for draw, table in tables.items():
                up, down = pump_at(table, code, vctrl)
                icp = (up + down) / 2
                filter_rc = {key: loop_filter[key] for key in ("r1", "c1", "c2")}
                bandwidth, peaking = model.loop_figures(icp, kvco, filter_rc)
                records.append(dict(band=band, f_ref=f_ref, vctrl=vctrl, code=code, draw=draw,
                                    up=up, down=down, icp=icp, kvco=kvco, filter=loop_filter,
                                    bandwidth=bandwidth, peaking=peaking,
                                    gain=icp * kvco / TARGET_GAIN))
    return records


def node_impedance(loop_filter, f):
    w = 2 * math.pi * f
    r1, c1, c2, g = (loop_filter[key] for key in ("r1", "c1", "c2", "g"))
    return 1 / (g + 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1))


def spur_figure(record, overlap, charge, leaks):
    """Worst spur of a lock point over the leakage at both window ends."""
    worst_dbc = None
    for leak in leaks.values():
        current = lock_fundamental(record["up"], record["down"], overlap, charge, leak,
                                   1 / record["f_ref"])
        ripple = current * abs(node_impedance(record["filter"], record["f_ref"]))
        dbc = model.spur_dbc(ripple, record["kvco"], record["f_ref"])
        worst_dbc = dbc if worst_dbc is None else max(worst_dbc, dbc)
    return worst_dbc


def edge_phase_noise(points, names, rate):
    """Summed time-jitter density (s^2/Hz) of the named edges, each used rate times a second."""
    total = np.zeros(len(NOISE_HZ))
    for name in names:
        point = points[name]
        variance, low = edge_noise_voltage(point["current"], point["capacitance"],
                                           point["window"])
        total += edge_jitter_density(variance, low, point["slew"], rate)
    return total


def lane_frequency(f_ref):
    return model.N * f_ref / 2


def loop_gains(record):
    loop_filter = {key: record["filter"][key] for key in ("r1", "c1", "c2")}
    return model.noise_gains(NOISE_HZ, record["icp"], record["kvco"], loop_filter)


def output_noise(record, oscillator, node, duty, edges):
    """Phase noise of each lane clock by source, rad^2/Hz at the lane frequency.

    The loop's sources reach both lanes alike, the oscillator's phase halved
    by div2_iq. Each lane then adds its own div2_iq and cml_buf edges.
    """
    gains = loop_gains(record)
    pump = duty * np.maximum(node["on"] - node["idle"], 0)
    # oscillator phase through div2_iq
    halved = 1 / 4
    f_lane = lane_frequency(record["f_ref"])
    to_lane = (2 * math.pi * f_lane) ** 2

    # detector-referred edges, sampled once a reference cycle
    to_phase = gains["reference"] * to_lane
    dividers = edge_phase_noise(edges, [stage[0] for stage in DIVIDER_STAGES], record["f_ref"])
    detector = edge_phase_noise(edges, [stage[0] for stage in DETECTOR_STAGES], record["f_ref"])
    shared = {
        "oscillator": halved * gains["oscillator"] * oscillator,
        "pump": halved * gains["pump"] * pump,
        "filter resistor": halved * gains["pump"] * node["filter"],
        "vtune, varactors, idle pump": halved * gains["pump"] *
                                       np.maximum(node["idle"] - node["filter"], 0),
        "feedback dividers": to_phase * dividers,
        "detector": to_phase * detector,
    }

    # The receiver uses every rising edge of a lane clock, so a lane edge's
    # white variance is spread over zero to half of 6.4 GHz, 16 times thinner
    # than that of an edge the detector samples at the reference. No loop
    # filters it. The I edge of div2_iq stays in the feedback path as well and
    # the two are summed in power, which counts in full the slow part that the
    # loop partly cancels at the I lane.
    lanes = {}
    for lane, (divider, buffer) in LANES.items():
        parts = dict(shared)
        parts["div2_iq at the lane"] = to_lane * edge_phase_noise(edges, [divider], f_lane)
        parts["cml_buf at the lane"] = to_lane * edge_phase_noise(edges, [buffer], f_lane)
        lanes[lane] = parts
    return lanes


def pump_noise_dbc(record, offset=None):
    """Pump and filter resistor phase noise at the oscillator, dBc/Hz at the offset.

    The lane parts carry the oscillator's phase halved by div2_iq, so the
    oscillator's own is four times their power.
    """
    offset = PUMP_NOISE_OFFSET if offset is None else offset
    parts = record["parts"]
    lane = parts["pump"] + parts["filter resistor"]
    at_oscillator = lane * (model.N * record["f_ref"] / lane_frequency(record["f_ref"])) ** 2
    density = float(np.interp(math.log(offset), np.log(NOISE_HZ), at_oscillator))
    if not math.isfinite(density) or density <= 0:
        raise spice.SimulationError("pump phase noise %r at %g Hz" % (density, offset))
    return 10 * math.log10(density / 2)


def worse_lane(lanes, f_lane):
    """Name and jitter (s) of the lane clock with the larger jitter, and every lane's jitter."""
    if not lanes:
        raise spice.SimulationError("no lane clock to judge")
    jitter = {lane: model.jitter_s(NOISE_HZ, sum(parts.values()), f_lane, JITTER_BAND)
              for lane, parts in lanes.items()}
    lane = max(jitter, key=jitter.get)
    return lane, jitter[lane], jitter


def unfiltered_ratio(record):
    """White jitter power over the band, unfiltered against through the loop's low-pass."""
    flat = np.ones(len(NOISE_HZ))
    return (model.jitter_s(NOISE_HZ, flat, 1.0, JITTER_BAND)
            / model.jitter_s(NOISE_HZ, loop_gains(record)["reference"], 1.0, JITTER_BAND)) ** 2


def run_model(corner, log=print):
    """Every model figure of one corner, with the runs that made them named in the log."""
    constants = model.read_constants()
    bench = Bench(corner, log)
    table, table_path = read_table(corner.name)
    log("model: corner %s, divide by %d, windows from %s: %s"
        % (corner.name, model.N, model.PACKAGE.relative_to(spice.ROOT),
           ", ".join("%s %d" % item for item in sorted(constants.items()))))

    # tuning curves
    curves, measured, swing = bench.curves(start_band(table))
    log("tank runs (%s) at %s V, bands %s"
        % (bench.cells.sources("bias", "vco", "bank", "coil", "div2_iq"),
           ", ".join("%g" % v for v in LEVELS), ", ".join(str(b) for b in sorted(measured))))
    for band, curve in sorted(measured.items()):
        log("  band %2d: %s GHz%s" % (band, " ".join("%.4f" % (f / 1e9) for f in curve.frequencies),
                                      "" if band in curves else "  (outside the reference range)"))
    log("  smallest differential swing %.3f Vpp" % swing)

    # node, pump and detector
    middle_band, middle_vctrl = search_band(curves, NOMINAL_REF)
    middle_curve = curves[middle_band]
    middle_code = model.calibrated_code(float(middle_curve(GAIN_LEVELS[0])),
                                        float(middle_curve(GAIN_LEVELS[1])), NOMINAL_REF, constants)
    fits, leaks = bench.node(middle_code)
    for level in WINDOW:
        fit = fits[level]
        log("vctrl node .ac (schematic: cp, lpf, vtune released, vco varactors) at %g V: "
            "R1 %.2f kOhm, C1 %.2f pF, C2 %.3f pF, leakage %.3g A"
            % (level, fit["r1"] / 1e3, fit["c1"] * 1e12, fit["c2"] * 1e12, leaks[level]))
    tables = bench.pumps()
    for draw, currents in tables.items():
        up, down = pump_at(currents, middle_code, middle_vctrl)
        source = ("pump dc run (schematic: bias, pfd, cp, lpf, vtune) at %s V"
                  % ", ".join("%g" % v for v in PUMP_LEVELS) if draw == "nominal" else
                  "pump dc run (schematic, kit mismatch) at %g V, scaled by the nominal run"
                  % SEED_LEVELS[0])
        log("%s, %s, code %d at %.3f V: up %.2f uA, down %.2f uA"
            % (source, draw, middle_code, middle_vctrl, up * 1e6, down * 1e6))
    *widths, charge = bench.pulses(middle_code)
    overlap = min(widths)
    log("detector run (schematic: bias, pfd, cp, lpf, vtune), edges aligned at %.0f MHz: "
        "up %.1f ps, down %.1f ps, net charge %.2f fC a cycle"
        % (NOMINAL_REF / 1e6, widths[0] * 1e12, widths[1] * 1e12, charge * 1e15))

    # loop over every lock point
    records = lock_records(curves, tables, fits, constants)
    low = worst(records, "bandwidth", min)
    high = worst(records, "bandwidth", max)
    peak = worst(records, "peaking", max)
    gains = [record["gain"] for record in records]
    log("model loop over %d lock points of bands %s, pump draws %s: loop gain %.2f to %.2f "
        "of 150 uA x 310 MHz/V" % (len(records), ", ".join(str(b) for b in sorted(curves)),
                                   ", ".join(tables), min(gains), max(gains)))
    for name, record in (("lowest bandwidth", low), ("highest bandwidth", high),
                         ("highest peaking", peak)):
        log("  %s: band %d, ref %.2f MHz, vctrl %.3f V, code %d, %s, Icp %.1f uA, "
            "Kvco %.0f MHz/V, C2 %.3f pF: %.2f MHz, %.2f dB"
            % (name, record["band"], record["f_ref"] / 1e6, record["vctrl"], record["code"],
               record["draw"], record["icp"] * 1e6, record["kvco"] / 1e6,
               record["filter"]["c2"] * 1e12, record["bandwidth"] / 1e6, record["peaking"]))

    # noise
    f0 = float(middle_curve(middle_vctrl))
    oscillator, isf = bench.oscillator_noise(middle_band, middle_vctrl, f0)
    node = bench.node_noise(middle_code, middle_vctrl)
    duty = overlap * NOMINAL_REF
    log("ISF run (schematic: two equal tanks, %d kicks of %.1f fC) and tank .noise at %d bias "
        "points, band %d at %.3f V, %.4f GHz: peak sensitivity %.3g rad/pC, white noise "
        "%.3g A^2/Hz" % (KICKS, KICK_CHARGE * 1e15, BIAS_POINTS, middle_band, middle_vctrl,
                         f0 / 1e9, np.max(np.abs(isf["steps"])) * 1e-12, np.mean(isf["white"])))
    log("vctrl .noise (schematic: cp idle and on, lpf, vtune, vco varactors), pump on for %.1f%% "
        "of the cycle" % (100 * duty))
    edges = bench.edge_noise(middle_band, middle_vctrl, middle_code)
    log("divider, detector and lane edges: chain transient (%s; ref %.0f MHz, %.0f ps "
        "edges, 50 Ohm, lanes loaded with %.0f fF a phase, run chain) gives the edges that make "
        "the last rising fb edge, the last up and dn rising edges, the first Q edge of div2_iq "
        "after its I edge, and the first edge of each cml_buf after its input's. Each block is "
        "held at its crossing, inputs at their values there and its next block as load (runs "
        "edge_0 to edge_%d), with nodesets from the chain run and the detector's nets off the "
        "edge's path held at their chain values: .noise gives the noise current Si through the "
        "hold, .ac at slew / (pi swing) its capacitance C. A held deck fails if Si falls faster "
        "than f^%.1f over a decade or the detector's path nets sit further from the chain run "
        "than 10%% of vdd plus what they move in the edge's lead. Window = swing / slew. Jitter "
        "density = (2 Si(1 GHz) window / (2 C^2) / rate + (Si - Si(1 GHz)) (window / C)^2) / "
        "slew^2, with rate the reference for the feedback and detector edges, referred to the "
        "loop input like reference noise, and the lane clock for the lane edges (div2_iq I and "
        "Q, cml_buf I and Q), unfiltered at the lane. Lead is the chain run's time from 10%% of "
        "the swing to the crossing, for comparison with half the window."
        % (bench.cells.sources("bias", "vco", "bank", "coil", "div2_iq", "div2", "cml2cmos",
                               "tspc_div4", "cml_buf", "pfd", "cp"),
           NOMINAL_REF / 1e6, EDGE * 1e12, LANE_LOAD * 1e15, len(edges) - 1, STEEPEST_DECADE))
    log("    %-12s %-11s %-7s %8s %9s %7s %8s %8s %7s %10s %10s %6s %5s %9s"
        % ("block", "node", "run", "at ns", "slew V/ns", "swing V", "window", "lead", "C fF",
           "Si 1G", "Si 1M", "slope", "pins", "edge rms"))
    for name, point in edges.items():
        variance, _ = edge_noise_voltage(point["current"], point["capacitance"], point["window"])
        log("    %-12s %-11s %-7s %8.4f %9.2f %7.3f %6.1fps %6.1fps %7.2f %10.3g %10.3g %6.2f %5d "
            "%6.0f fs"
            % (name, "-".join(point["outputs"]), point["run"], point["time"] * 1e9,
               point["slew"] * 1e-9, point["swing"], point["window"] * 1e12,
               point["lead"] * 1e12, point["capacitance"] * 1e15, point["current"][-1],
               float(np.interp(1e6, NOISE_HZ, point["current"])), point["slope"],
               point["pins"], math.sqrt(variance) / point["slew"] * 1e15))
    for record in records:
        record["lanes"] = output_noise(record, oscillator, node, duty, edges)
        record["lane"], record["jitter"], record["lane_jitter"] = worse_lane(
            record["lanes"], lane_frequency(record["f_ref"]))
        record["parts"] = record["lanes"][record["lane"]]
    noisy = worst(records, "jitter", max)
    f_lane = lane_frequency(noisy["f_ref"])
    log("  jitter %.3f ps at lane clock %s (%s), band %d, ref %.2f MHz, vctrl %.3f V, every "
        "source from the runs"
        % (noisy["jitter"] * 1e12, noisy["lane"],
           ", ".join("%s %.3f ps" % (lane, value * 1e12)
                     for lane, value in noisy["lane_jitter"].items()),
           noisy["band"], noisy["f_ref"] / 1e6, noisy["vctrl"]))
    for name, part in noisy["parts"].items():
        log("    %-28s %.3f ps" % (name, model.jitter_s(NOISE_HZ, part + 1e-300, f_lane,
                                                         JITTER_BAND) * 1e12))

    # pump and filter resistor at the oscillator, 1 MHz from the carrier
    for record in records:
        record["pump_noise"] = pump_noise_dbc(record)
    quiet = worst(records, "pump_noise", max)
    log("  pump and filter resistor %.1f dBc/Hz at %.0f MHz from %.2f GHz, band %d, ref %.2f MHz, "
        "vctrl %.3f V, code %d, %s, pump on for %.1f%% of the cycle"
        % (quiet["pump_noise"], PUMP_NOISE_OFFSET / 1e6, model.N * quiet["f_ref"] / 1e9,
           quiet["band"], quiet["f_ref"] / 1e6, quiet["vctrl"], quiet["code"], quiet["draw"],
           100 * duty))

    # div2_iq's I edge through the loop and at the lane, against the filtering alone
    ratio = unfiltered_ratio(noisy)
    to_lane = (2 * math.pi * f_lane) ** 2
    through, direct = (
        model.jitter_s(NOISE_HZ, to_lane * part + 1e-300, f_lane, JITTER_BAND)
        for part in (loop_gains(noisy)["reference"] *
                     edge_phase_noise(edges, ["div2_iq"], noisy["f_ref"]),
                     edge_phase_noise(edges, ["div2_iq"], f_lane)))
    log("  div2_iq I edge: %.3f ps through the loop, %.3f ps at the lane (power ratio %.2f); "
        "white power unfiltered over loop-filtered at %.2f MHz bandwidth: %.1f, and %.2f with the "
        "lane's %.0f times faster sampling"
        % (through * 1e12, direct * 1e12, (direct / through) ** 2, noisy["bandwidth"] / 1e6,
           ratio, ratio * noisy["f_ref"] / f_lane, f_lane / noisy["f_ref"]))

    # spur
    for record in records:
        record["spur"] = spur_figure(record, overlap, charge, leaks)
    spur = worst(records, "spur", max)
    log("  spur %.1f dBc at band %d, ref %.2f MHz: %s, overlap %.1f ps, net charge %.2f fC, "
        "leakage up to %.3g A" % (spur["spur"], spur["band"], spur["f_ref"] / 1e6, spur["draw"],
                                  overlap * 1e12, charge * 1e15,
                                  max(abs(v) for v in leaks.values())))

    # lock time: the RTL's start cases under the plant, on this corner's tank runs
    if MIDDLE_BAND not in measured:
        measured[MIDDLE_BAND], _ = bench.curve(MIDDLE_BAND)
        log("tank run of band %d for the search's first count: %s GHz"
            % (MIDDLE_BAND, " ".join("%.4f" % (f / 1e9) for f in measured[MIDDLE_BAND].frequencies)))
    tables_dir = corner.dir / "logic" / "tables"
    tables_dir.mkdir(parents=True, exist_ok=True)
    written = write_logic_table(corner.name, measured, table, tables_dir)
    duty = TABLES / ("duty_%s.json" % corner.name)
    (tables_dir / duty.name).write_text(duty.read_text())
    log("oscillator table for the logic (%s): tank runs of bands %s, the other bands from %s "
        "scaled to the nearest tank runs" % (written.relative_to(corner.dir),
                                             ", ".join(str(b) for b in sorted(measured)),
                                             table_path.relative_to(spice.ROOT)))
    before = os.times()
    lock_times = logic.lock_times(corner.dir / "logic", tables_dir, corner.name)
    after = os.times()
    for f_ref, (lock_us, failures) in sorted(lock_times.items()):
        log("  lock from reset at %.2f MHz: %.3f us (RTL start case under the plant, %d failed "
            "checks%s)" % (f_ref / 1e6, lock_us, len(failures),
                           "".join("; " + failure for failure in failures)))
    log("  logic bench cpu %.0f s, simulator output in %s"
        % (after.children_user + after.children_system - before.children_user
           - before.children_system, (corner.dir / "logic" / "sim.log").relative_to(corner.dir)))

    # committed table
    gap = None
    if table is None:
        log("no oscillator table %s, so table_gap_steps is not printed"
            % table_path.relative_to(spice.ROOT))
    else:
        gap = table_gap(table, curves)
        log("table %s against the tank runs: %.3f band steps at band %d"
            % (table_path.relative_to(spice.ROOT), gap[0], gap[1]))

    log("ngspice cpu time: %s" % ", ".join("%s %.0f s" % item for item in bench.cpu.items()))
    figures = dict(bw_min_mhz=low["bandwidth"] / 1e6, bw_max_mhz=high["bandwidth"] / 1e6,
                   peaking_db=peak["peaking"], jitter_ps=noisy["jitter"] * 1e12,
                   spur_dbc=spur["spur"],
                   lock_time_us=max(lock_us for lock_us, _ in lock_times.values()),
                   pump_noise_dbc=quiet["pump_noise"])
    if gap is not None:
        figures["table_gap_steps"] = gap[0]
    loop = ("phase-domain model over %d lock points, from the tank runs, vctrl node .ac and pump "
            "dc runs (nominal and seeds %s) of corner %s, %s"
            % (len(records), ", ".join(str(seed) for seed in PUMP_SEEDS), corner.name,
               bench.cells.kind()))
    sources = dict(
        bw_min_mhz=loop, bw_max_mhz=loop, peaking_db=loop,
        jitter_ps="%s, at the worse lane clock (cml_buf output with %.0f fF a phase), with the "
                  "ISF run, tank .noise, vctrl .noise and the divider, detector, div2_iq and "
                  "cml_buf edges held for .noise, an estimate" % (loop, LANE_LOAD * 1e15),
        spur_dbc="%s, with the detector run's overlap and net charge" % loop,
        pump_noise_dbc="%s, the pump and filter resistor parts of the vctrl .noise at the "
                       "oscillator, %.0f MHz offset, worst lock point, an estimate"
                       % (loop, PUMP_NOISE_OFFSET / 1e6),
        lock_time_us="RTL start cases (logic bench) under the plant at 390.6, 400 and 409.4 MHz, "
                     "on an oscillator table from the tank runs of corner %s, %s, worst kept"
                     % (corner.name, bench.cells.kind()),
        table_gap_steps="tank runs of corner %s, %s, against %s"
                        % (corner.name, bench.cells.kind(), table_path.relative_to(spice.ROOT)))
    return dict(figures=figures, sources=sources, records=records, curves=curves,
                oscillator=oscillator, node=node, noisy=noisy, bench=bench)


# ============================================================================
# Command
# ============================================================================
def write_phase_noise(corner, result):
    """Lane-clock phase noise by source at the loop's own operating point, for the plot."""
    band, vctrl = search_band(result["curves"], NOMINAL_REF)
    record = next(r for r in result["records"] if r["band"] == band and r["draw"] == "nominal"
                  and abs(r["f_ref"] - NOMINAL_REF) == min(abs(q["f_ref"] - NOMINAL_REF)
                                                          for q in result["records"]
                                                          if q["band"] == band))
    data = dict(
        run="model bench, corner %s, band %d at %.3f V, reference %.2f MHz, code %d"
            % (corner.name, band, record["vctrl"], record["f_ref"] / 1e6, record["code"]),
        source="phase-domain model from .noise, ISF and held-edge runs, %s"
               % result["bench"].cells.kind(),
        lane=record["lane"],
        lane_hz=lane_frequency(record["f_ref"]),
        frequency_hz=list(NOISE_HZ),
        free_running_oscillator=list(result["oscillator"] / 4),
        parts={name: list(values) for name, values in record["parts"].items()},
        lanes={lane: {name: list(values) for name, values in parts.items()}
               for lane, parts in record["lanes"].items()},
        lane_jitter_ps={lane: value * 1e12 for lane, value in record["lane_jitter"].items()},
        jitter_ps=record["jitter"] * 1e12)
    (corner.dir / "phase_noise.json").write_text(json.dumps(data, indent=1))


def model_main():
    corner = spice.Corner()
    result = run_model(corner)
    write_phase_noise(corner, result)
    spent = os.times()
    print("bench cpu time %.0f s, ngspice %.0f s of it"
          % (spent.user + spent.system + spent.children_user + spent.children_system,
             spent.children_user + spent.children_system))
    for name, value in result["figures"].items():
        print("%s from the %s" % (name, result["sources"][name]))
        print("%s = %.4g" % (name, value))


def start_state(vctrl, vc1, first_edge, skew, icp, loop_filter):
    """Filter state at the first reference edge after release.

    The detector is in reset from the start of the run, so the filter only
    shares charge until then, except that a leading fb edge has already
    turned down on.
    """
    network = model.LoopFilter(loop_filter["r1"], loop_filter["c1"], loop_filter["c2"])
    mean, diff = network.split(vctrl, vc1)
    quiet = first_edge + min(skew, 0.0)
    if quiet < 0:
        raise ValueError("first reference edge at %.3g s comes before the run starts" % first_edge)
    mean, diff = network.advance(mean, diff, 0.0, quiet)
    if skew < 0:
        mean, diff = network.advance(mean, diff, -icp, -skew)
    return network.join(mean, diff)


def model_skews(vctrl, vc1, skew, cycles, icp, kvco, period, lock_v, loop_filter,
                icp_down=None):
    """Skew at each reference edge of the cycle model, the start included."""
    skews = [skew]
    for _ in range(cycles - 1):
        cycle = model.pump_cycle(vctrl, vc1, skew, icp, kvco, period, lock_v,
                                 icp_down=icp_down, filter=loop_filter)
        if cycle.periods != 1:
            raise ValueError("the model slipped a reference edge")
        vctrl, vc1, skew = cycle.vctrl, cycle.vc1, cycle.skew
        skews.append(skew)
    return np.array(skews)


def step_error(model_skew, transistor_skew):
    """Largest gap between the two skew records, in % of the start skew."""
    model_skew = np.asarray(model_skew, dtype=float)
    transistor_skew = np.asarray(transistor_skew, dtype=float)
    if model_skew.shape != transistor_skew.shape or model_skew.size < 2:
        raise ValueError("skew records of %d and %d edges" % (model_skew.size, transistor_skew.size))
    if not (np.all(np.isfinite(model_skew)) and np.all(np.isfinite(transistor_skew))):
        raise ValueError("a skew record holds a NaN")
    if transistor_skew[0] == 0:
        raise ValueError("the run starts with no skew")
    return 100 * float(np.max(np.abs(model_skew - transistor_skew)) / abs(transistor_skew[0]))


def reference_edges(ref_times, skews, period):
    """The run's reference edges and skews, refused unless one a period in order."""
    ref_times = np.asarray(ref_times, dtype=float)
    skews = np.asarray(skews, dtype=float)
    if ref_times.shape != skews.shape or ref_times.size < 2:
        raise ValueError("%d reference edges against %d skews" % (ref_times.size, skews.size))
    if not (np.all(np.isfinite(ref_times)) and np.all(np.isfinite(skews)) and period > 0):
        raise ValueError("the lock record holds a NaN")
    spacing = np.diff(ref_times) / period
    if np.max(np.abs(spacing - 1)) > 0.01:
        raise ValueError("reference edges are not one period apart (%.3f to %.3f periods)"
                         % (np.min(spacing), np.max(spacing)))
    if np.max(np.abs(skews)) >= period / 2:
        raise ValueError("a skew of %.1f ps pairs fb with the wrong reference edge"
                         % (np.max(np.abs(skews)) * 1e12))
    return ref_times, skews


def compare_lock(result, loop_filter, up, down):
    """Cycle model over the run's own reference edges, from the run's start state.

    Returns the model's skew at each edge and the step error against the run.
    """
    ref_times, skews = reference_edges(result["ref_times_s"], result["skew_s"],
                                       result["ref_period_s"])
    vctrl, vc1 = start_state(result["vctrl_start_v"], result["c1_start_v"], ref_times[0],
                             skews[0], down, loop_filter)
    predicted = model_skews(vctrl, vc1, skews[0], len(skews), up, result["kvco_hz_per_v"],
                            result["ref_period_s"], result["lock_point_v"], loop_filter,
                            icp_down=down)
    return predicted, step_error(predicted, skews)


def loop_main():
    import loop

    corner = spice.Corner()
    result = loop.lock(corner, log=print)
    runs = result.get("figure_runs", {})
    for name, value in result["figures"].items():
        print("%s (transistor loop): %s" % (name, runs.get(name, result["run"])))
        print("%s = %.6g" % (name, value))

    # filter and pump at the lock point
    bench = Bench(corner)
    lock_v = result["lock_point_v"]
    code = result["pump_code"]
    fits, _ = bench.node(code)
    loop_filter = {key: filter_at(fits, lock_v)[key] for key in ("r1", "c1", "c2")}
    if result.get("vctrl_cap_f"):
        loop_filter["c2"] = result["vctrl_cap_f"]
    bench.run(pump_deck(bench.cells, levels=()), "pump_start", "pump")
    nodes = node_voltages(corner.dir / "pump" / "pump_nodes.txt")
    bench.run(pump_deck(bench.cells, nodeset=nodes), "pump_nominal", "pump")
    up, down = pump_at(pump_table(read_pump(corner.dir / "pump", PUMP_LEVELS)), code, lock_v)

    # cycle model over the same reference edges
    predicted, error = compare_lock(result, loop_filter, up, down)
    skews = np.asarray(result["skew_s"], dtype=float)
    print("model comparison: cycle model from the run's start state (vctrl %.4f V, C1 %.4f V, "
          "skew %.1f ps) over its %d reference edges, band %d, code %d, up %.2f uA and down "
          "%.2f uA (pump dc run at %s V), Kvco %.1f MHz/V (loop oscillator runs), R1 %.2f kOhm, "
          "C1 %.2f pF, C2 %.3f pF (vctrl node .ac run)"
          % (result["vctrl_start_v"], result["c1_start_v"], skews[0] * 1e12, len(skews),
             result["band"], code, up * 1e6, down * 1e6,
             ", ".join("%g" % v for v in PUMP_LEVELS), result["kvco_hz_per_v"] / 1e6,
             loop_filter["r1"] / 1e3, loop_filter["c1"] * 1e12, loop_filter["c2"] * 1e12))
    worst_edge = int(np.argmax(np.abs(predicted - skews)))
    print("  largest gap at edge %d: model %.2f ps, transistors %.2f ps; ngspice cpu time %s"
          % (worst_edge, predicted[worst_edge] * 1e12, skews[worst_edge] * 1e12,
             ", ".join("%s %.0f s" % item for item in list(result["cpu_s"].items())
                       + list(bench.cpu.items()))))
    print("step error below: cycle model against %s" % result["run"])
    print("step_error_pct = %.4g" % error)


def main():
    parser = argparse.ArgumentParser(description="model and loop benches")
    parser.add_argument("mode", choices=("model", "loop"))
    arguments = parser.parse_args()
    try:
        if arguments.mode == "model":
            model_main()
        else:
            loop_main()
    except (spice.SimulationError, rawfile.RawFileError, ValueError, KeyError) as error:
        print("pll %s failed: %s" % (arguments.mode, error), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
