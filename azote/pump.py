# ----------------------------------------------------------------------------
# pump.py  detector and pump decks, charge measurements
# ----------------------------------------------------------------------------
import math

from azote.spice import SimulationError, check_log, figures, require, run

PERIOD = 2.5e-9
EDGE = 40e-12
CODES = range(16)
UNIT_UA = 6.25

# Every deck of a sample places these instances in this order, because the
# kit draws each instance's mismatch in the order of the netlist. The PTAT
# outputs of the bias block return to vdd, near the level of a CML tail.
# XOSC stands for the oscillator's varactors on vctrl (0.14 to 0.26 pF over
# the window in an .ac run of the oscillator), because the oscillator itself
# does not reach an operating point beside the bias block with its tail off.
# fast is the net of the pump's and filter's fast setting, 0 where it is low.
# XLD, the two dividers and the reference's driver are placed last, so the
# other instances keep their mismatch draws. fb comes from the feedback
# tspc_div4 clocked at div8, and ref carries the reference divider and its
# route and reaches the detector through its driver, as in the loop.
INSTANCES = """\
XBIAS  vdd vdd vdd vdd vdd vdd vdd vdd vdd ibias iref vcc vdd 0 bias
XPFD   refd fb rst {pfd_outputs} vdd 0 pfd
XCP    up upb dn dnb out icp0 icp1 icp2 icp3 {fast} ibias vcc vdd 0 cp
XLPF   vctrl {fast} vdd {lpf_return} lpf
XVT    vctrl 0 0 0 0 high low iref vdd 0 vtune
XOSC   vctrl 0 cap_cmim w=11.6e-6 l=11.6e-6 m=1
XLD    up dnb ref flag vdd 0 lock_det
XFBDIV div8 fb fbgray0 fbgray1 vdd 0 tspc_div4
XREFDIV ref clkref4 refgray0 refgray1 vdd 0 tspc_div4
XWREF  ref 0 cparasitic c=5f
XREFDRV ref refd vdd 0 tspc_div4_driver
"""


def divider_start(vdd, guess=True):
    """The dividers' state with their clocks low: the feedback divider's count
    at 10, so that the first rising edge of div8 steps it to 00 and fb rises,
    and with guess the reference divider's at 00 and the nodes that follow the
    bits. With the clock low each flop's bit floats, so the bits are set by
    .ic. The guess lets the operating point at ss and -40 C converge, and
    stops it for some draws at typ and fast."""
    ics = {"xfbdiv.x": 0, "xfbdiv.y": 1}
    lines = []
    if guess:
        ics.update({"xrefdiv.x": 0, "xrefdiv.y": 0})
        lines.append(".nodeset " + " ".join("v(%s)=%g" % (node, level * vdd)
                                            for node, level in DIVIDER_STATE.items()))
    ics = ".ic " + " ".join("v(%s)=%g" % (node, level * vdd) for node, level in ics.items())
    return "\n".join([ics] + lines)


# Divider nodes at those counts, the drivers and their outputs included
DIVIDER_STATE = {"xfbdiv.xgray0.a": 0, "xfbdiv.xgray0.b": 1, "xfbdiv.xb": 1,
                 "xfbdiv.xgray1.a": 0, "xfbdiv.xgray1.b": 1, "xfbdiv.yb": 0,
                 "xfbdiv.xdrv.outb": 1, "fb": 0, "fbgray0": 0, "fbgray1": 1,
                 "xrefdiv.xgray0.a": 1, "xrefdiv.xgray0.b": 1, "xrefdiv.xb": 1,
                 "xrefdiv.xgray1.a": 0, "xrefdiv.xgray1.b": 1, "xrefdiv.yb": 1,
                 "xrefdiv.xdrv.outb": 0, "clkref4": 1, "refgray0": 0, "refgray1": 0,
                 "xrefdrv.outb": 1, "refd": 0}


# The detector's state with rst high and both clocks low. A few of its nodes
# have no dc path in reset, and without this guess the operating point fails
# beside the bias block (a NaN in a bipolar's self-heating node).
RESET_STATE = {"refb": 1, "clkr": 0, "fbb": 1, "clkf": 0, "xu": 0, "ua": 0, "yu": 1, "ub": 0,
               "ui": 0, "xd": 0, "da": 0, "yd": 1, "db": 0, "di": 0, "u1": 1, "u2": 0, "un": 1,
               "um": 0, "d1": 1, "dm": 0, "both": 1, "na": 0, "rstb": 0,
               "reset": 1, "nr": 0.6}
OUTPUT_STATE = (0, 1, 0, 1)

# The bias block enabled, as its operating point reads at typ (27 C, vcc 2.5 V):
# nodes near ground in volts, nodes hung from vcc as volts below it. It is one
# of pfdcp's starts, never the only one, because it moves which decks converge.
BIAS_FROM_GROUND = {"base": 0.73, "emit": 0.054, "vbe": 0.71, "fold2": 1.3, "kick": 0.0,
                    "offh": 0.0}
BIAS_BELOW_VCC = {"pgate": 1.06, "cgate": 1.13, "fold": 0.6, "sense": 0.07, "onh": 0.0}


def reset_nodeset(vdd, outputs, vcc=None):
    """A .nodeset line for the detector in reset, and the bias block enabled
    when vcc is given; outputs are the nets of the detector's up, upb, dn and
    dnb ports."""
    pairs = ["v(xpfd.%s)=%g" % (node, level * vdd) for node, level in RESET_STATE.items()]
    pairs += ["v(%s)=%g" % (net, level * vdd) for net, level in zip(outputs, OUTPUT_STATE)]
    if vcc is not None:
        pairs += ["v(xbias.%s)=%g" % (node, volts) for node, volts in BIAS_FROM_GROUND.items()]
        pairs += ["v(xbias.%s)=%g" % (node, vcc - volts)
                  for node, volts in BIAS_BELOW_VCC.items()]
    return ".nodeset " + " ".join(pairs)


def pump_current_ua(code):
    return UNIT_UA * (16 + code)


def code_bits(code):
    return [code >> bit & 1 for bit in range(4)]


# ============================================================================
# Measurements
# ============================================================================
def slope(skews, charges, low, high):
    """Least-squares slope of charge against skew over the points in [low, high]."""
    points = [(s, q) for s, q in zip(skews, charges) if low <= s <= high]
    if len(points) < 2:
        raise SimulationError("fewer than two points between %g and %g ps" % (low, high))
    mean_s = sum(s for s, _ in points) / len(points)
    mean_q = sum(q for _, q in points) / len(points)
    spread = sum((s - mean_s) ** 2 for s, _ in points)
    if spread == 0:
        raise SimulationError("no skew spread between %g and %g ps" % (low, high))
    return sum((s - mean_s) * (q - mean_q) for s, q in points) / spread


def balance(skews, charges, span=30):
    """Skew in ps where a line fitted to the charge within span of zero skew
    crosses zero. A crossing a little outside the points is extrapolated."""
    check_finite(charges)
    gain = slope(skews, charges, -span, span)
    if gain <= 0:
        raise SimulationError("net charge does not rise with skew near balance")
    points = [(s, q) for s, q in zip(skews, charges) if abs(s) <= span]
    mean_s = sum(s for s, _ in points) / len(points)
    mean_q = sum(q for _, q in points) / len(points)
    return mean_s - mean_q / gain


def static_error(charges, current, skews=None):
    """Static phase error in ps from the mean net charge per cycle in fC near
    zero skew, the mean skew of those cycles in ps (fb less ref, zero when not
    given) and the pump current in uA. A positive charge means that ref must
    trail fb to balance, so the error is negative."""
    charges = list(charges)
    skews = [0.0] * len(charges) if skews is None else list(skews)
    check_finite(charges + skews + [current])
    if not charges:
        raise SimulationError("no zero-skew cycles")
    if len(skews) != len(charges):
        raise SimulationError("%d skews for %d cycles" % (len(skews), len(charges)))
    if current <= 0:
        raise SimulationError("pump current %g uA" % current)
    return (sum(skews) - 1000 * sum(charges) / current) / len(charges)


def slope_ratio(skews, charges, zero, near=10, far=(50, 100)):
    """Slope within near ps of balance over the slope of each far side, in
    percent. The smaller side is kept."""
    check_finite(charges)
    inner = slope(skews, charges, zero - near, zero + near)
    ratios = []
    for low, high in ((-far[1], -far[0]), (far[0], far[1])):
        outer = slope(skews, charges, low, high)
        if outer <= 0:
            raise SimulationError("charge falls with skew between %g and %g ps" % (low, high))
        ratios.append(100 * inner / outer)
    return min(ratios)


def least_step(charges):
    """Smallest rise of charge between neighbouring skews of an ascending sweep."""
    check_finite(charges)
    if len(charges) < 2:
        raise SimulationError("a sweep needs two skews")
    return min(b - a for a, b in zip(charges, charges[1:]))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    check_finite(values)
    if not values:
        raise SimulationError("nothing to pick a worst from")
    return max(values, key=abs)


def slew_error(running, load, still):
    """Charge error per cycle while vctrl slews: the mean charge of the running
    pump less the charge of its own capacitance over one cycle of the ramp
    (load, which C2 already counts) and less its charge with vctrl still."""
    running = list(running)
    check_finite(running + [load, still])
    if not running:
        raise SimulationError("no ramp cycles")
    return sum(running) / len(running) - load - still


def cycle_steps(text, names):
    """vctrl's change in V over each named cycle, from its _start and _end figures."""
    check_log(text)
    found = figures(text)
    starts = require(found, ["%s_start" % name for name in names])
    ends = require(found, ["%s_end" % name for name in names])
    steps = [end - start for start, end in zip(starts, ends)]
    check_finite(steps)
    return steps


def check_finite(values):
    for value in values:
        if not math.isfinite(value):
            raise SimulationError("charge is %s" % value)


def pin_skews(text, names):
    """Skew in ps (fb less ref at the detector's pins) of each named cycle,
    from its _skew figure in seconds."""
    check_log(text)
    skews = [value * 1e12 for value in require(figures(text), ["%s_skew" % n for n in names])]
    check_finite(skews)
    return skews


def charges(text, names):
    """Net charge into vctrl in fC of each named cycle, from a run's log."""
    check_log(text)
    return [value * 1e15 for value in require(figures(text), names)]


# ============================================================================
# Pump currents at every code
# ============================================================================
CURRENTS = """\
VDD    vdd    0      {{vdd}}
VCC    vcc    0      {{vcc}}
VRST   rst    0      {{vdd}}
VREF   ref    0      0
VFB    div8   0      0
VHOLD  vctrl  0      {vctrl} ac 1
VM     out    vctrl  0
{sources}
{instances}
{nodeset}
{divider}
.tran 0.1n {stop}n 0 0.5n
.control
run
{measures}
ac lin 1 10meg 10meg
let load_ff = -1e15 * imag(i(VM)) / (2 * pi * 10e6)
print load_ff
.endc
.end
"""

# The replica loop settles within 40 ns of a code step. The first code of each
# half follows a step across the whole range and gets two dwells.
DWELL_NS = 60
AVERAGE_NS = 5
FIRST_NS = 5


def held_states(codes, dwell=DWELL_NS):
    """(side, code, end of dwell in ns) for every held state, in time order."""
    states = []
    time = FIRST_NS
    for side in ("up", "dn"):
        for code in codes:
            time += dwell * (2 if code == codes[0] else 1)
            states.append((side, code, time))
    return states


def currents_deck(corner, vctrl, codes=CODES, fast=False, dwell=DWELL_NS):
    """One transient that holds up on at every code and then down on at every
    code. It starts idle at the loop's code, where the operating point is
    found, and moves on from there. fast holds the fast setting high."""
    vdd = corner.vdd
    edge = 0.1
    codes = list(codes)
    states = held_states(codes, dwell)
    begins = [FIRST_NS] + [end for _, _, end in states[:-1]]
    switch = begins[len(codes)]
    held = [("VUP", "up", 0, vdd, 0), ("VUPB", "upb", vdd, 0, vdd),
            ("VDN", "dn", 0, 0, vdd), ("VDNB", "dnb", vdd, vdd, 0)]
    sources = []
    for name, node, idle, first, second in held:
        sources.append("%-6s %-6s 0      pwl(0 %g %gn %g %gn %g %gn %g %gn %g)"
                       % (name, node, idle, FIRST_NS, idle, FIRST_NS + edge, first,
                          switch, first, switch + edge, second))
    for bit in range(4):
        level = code_bits(6)[bit]
        points = ["0 %g" % (level * vdd)]
        for begin, (_, code, _) in zip(begins, states):
            new = code_bits(code)[bit]
            if new != level:
                points += ["%gn %g" % (begin, level * vdd), "%gn %g" % (begin + edge, new * vdd)]
                level = new
        sources.append("VI%d    icp%d   0      pwl(%s)" % (bit, bit, " ".join(points)))
    measures = []
    for side, code, end in states:
        label = "%s%02d" % (side, code)
        measures += ["meas tran %s_avg avg i(VM) from=%gn to=%gn" % (label, end - AVERAGE_NS, end),
                     "let %s = %s%s_avg" % (label, "-" if side == "dn" else "", label),
                     "print %s" % label]
    outputs = ["pfd_up", "pfd_upb", "pfd_dn", "pfd_dnb"]
    instances = INSTANCES.format(pfd_outputs=" ".join(outputs), lpf_return="0",
                                 fast="logic1" if fast else "0")
    if fast:
        sources.append("VFAST  logic1 0      %g" % vdd)
    body = CURRENTS.format(vctrl=vctrl, sources="\n".join(sources), instances=instances,
                           nodeset=reset_nodeset(vdd, outputs), divider=divider_start(vdd),
                           stop=states[-1][2], measures="\n".join(measures))
    return "* pump currents at %g V\n%s%s" % (vctrl, corner.preamble(), body)


def read_currents(text, codes=CODES):
    """Up and down currents in uA for each code, from a currents deck's log."""
    check_log(text)
    found = figures(text)
    up = require(found, ["up%02d" % code for code in codes])
    down = require(found, ["dn%02d" % code for code in codes])
    result = {}
    for code, source, sink in zip(codes, up, down):
        if source <= 0 or sink <= 0:
            raise SimulationError("code %d: up %g A, down %g A" % (code, source, sink))
        result[code] = (source * 1e6, sink * 1e6)
    return result


def read_load(text):
    """Capacitance in fF that the idle pump puts on vctrl at 10 MHz."""
    check_log(text)
    load = require(figures(text), ["load_ff"])[0]
    if load <= 0:
        raise SimulationError("pump load %g fF" % load)
    return load


def pump_run(corner, vctrl, codes=CODES, name="currents", fast=False, dwell=DWELL_NS):
    """Currents at each code and the idle pump's load on vctrl."""
    text = run(currents_deck(corner, vctrl, codes, fast, dwell), name, corner.dir)
    return read_currents(text, codes), read_load(text)


def pump_currents(corner, vctrl, name="currents"):
    """Up and down currents in uA of the pump at every code, held on one at a
    time at vctrl, in the corner's run folder. The deck places the instances
    as the skew sweep does, so a sample's mismatch is the sweep's own."""
    return pump_run(corner, vctrl, CODES, name)[0]
