#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buffer.py  trim searches and trimmed duty of both output buffers
# ----------------------------------------------------------------------------
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azote import clock, rawfile, spice  # noqa: E402

PERIOD = 156.25e-12
DUTY_IN = {"i": 0.47, "q": 0.53}

# div2_iq drives both buffers, at the typical corner, from vcc + 25 mV down to
# vcc - 284 mV with a 48 ps differential 20-80% rise, behind its 172 ohm loads.
# These source levels and edges give the same at the buffer's input. The
# divider's swing is a reference over rppd into rppd, so the levels stay fixed
# to vcc at every corner.
SOURCE_OHM = 172
SOURCE_HIGH = 0.045
SOURCE_LOW = -0.305
EDGE = 95e-12
LANE_LOAD = 150e-15

# ----------------------------------------------------------------------------
# Search timing
# ----------------------------------------------------------------------------
# One continuous transient holds the sample's mismatch and the detectors'
# state from trial to trial, as the chip does. clk runs at 200 MHz, exactly 32
# output cycles, because a clock that beats with 6.4 GHz leaves a 400 MHz
# ripple of about 3 codes on the detector's limiter. dout is read 0.05 ns
# before the end of a trial, 0.25 ns after the clock edge that sampled it.
#
# A trial holds its code for whole clock periods. The detector's second gain
# stage (g2) still moves by about 8 mV 5 ns after a one-code change, and the
# output duty creeps on with the npn13G2 self-heating, so a trial ends early
# only where g2 stands well clear of that, and otherwise runs to its limit.
PROBE = 2e-9            # code 0, then the predicted code
START = 20e-9           # longest first trial after the operating point
STEP = 10e-9            # later trial, unless dout still disagrees with g2
LONGEST = 20e-9         # later trial at most
CLOCK_PERIOD = 5e-9     # shortest trial
CLOCK_LEAD = 0.3e-9     # clock edge before the end of a trial
CLOCK_DELAY = 2 * PROBE + CLOCK_PERIOD - CLOCK_LEAD
READ = 0.05e-9          # before the end of a trial
LEVEL = 3 * PERIOD      # g1 and g2 averaged up to the clock edge
FINAL = 3e-9            # trimmed codes, duty read over the last 2 ns
WINDOW = 6 * PERIOD     # averaging window of a probe, whole cycles
STEP_MV = 0.9           # averaged output per code, for the predicted code
TRIALS = 12             # search limit for each chopper state

# Early ends of a trial, as |g2| against a threshold that grows with the size
# of the code change. dout must also agree with the sign of g2, which it does
# within about 1.5 ns of g2 crossing zero. After 10 ns a trial ends as soon as
# dout agrees, or when |g2| is a tie within TIE_MV, and after 20 ns in any
# case. From the operating point the averager and the device temperatures
# still move g2 by 10 to 30 mV between 10 ns and 20 ns, so the first trial has
# a threshold of its own. The first trial after the chopper turns runs at
# least 10 ns.
#
# g2 settles without overshoot after a code change, so once it has moved away
# from zero since the last clock edge it only moves further away, and a later
# trial may end when |g2| also exceeds AWAY_MV. In past runs g2 moved back by
# 0.8 mV at most after such a reading. The chopper's turn kicks g2 the wrong
# way first, so that trial keeps its 10 ns. The first trial keeps its own
# thresholds too, although g2 behaves the same there, because the cell's
# temperatures are still creeping and a shorter first trial moved a flip that
# sat within a few millivolts of zero by one code.
CLEAR_MV = 25
JUMP_MV = 10
TIE_MV = 5
AWAY_MV = 10
FIRST_CLEAR_MV = 80
FIRST_SHORTEST = 10e-9

# Each trial also reads g1, linear over the whole trim range, and the last
# two readings of a search give the code at which it crosses zero. The next
# trial goes there, inside the codes still open; the flip is still set only
# by dout. A slope outside these bounds falls back to one code a trial.
SLOPE_MV = (3, 80)

# ngspice reports every pause of a stopped transient with these lines.
PAUSE = ("doanalyses: pause requested", "simulation interrupted")
STALE = "doanalyses: too many iterations without convergence"
ERRORS = spice.ERRORS + ("no such command", "no such variable", "can't evaluate",
                         "failed!")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SOURCES = """
* ============================================================================
* Supplies
* ============================================================================
VCCBI  vccbi  0  {vcc}
VCCBQ  vccbq  0  {vcc}
VCCDI  vccdi  0  {vcc}
VCCDQ  vccdq  0  {vcc}
VDD    vdd    0  {vdd}

* ============================================================================
* Inputs from the I/Q divider
* ============================================================================
VIP    sip    0  pwl(%(rise_i)s) r=0
VIN    sin    0  pwl(%(fall_i)s) r=0
VQP    sqp    0  pwl(%(rise_q)s) r=0
VQN    sqn    0  pwl(%(fall_q)s) r=0
RIP    sip    ip  %(source)g
RIN    sin    in  %(source)g
RQP    sqp    qp  %(source)g
RQN    sqn    qn  %(source)g
"""

BUFFERS = """
* ============================================================================
* Buffers and lane loads
* ============================================================================
XBUFI  ip in oip oin ti0 ti1 ti2 ti3 ti4 ti5 ibi vccbi vdd 0 cml_buf
XBUFQ  qp qn oqp oqn tq0 tq1 tq2 tq3 tq4 tq5 ibq vccbq vdd 0 cml_buf
CLIP   oip    0  %(load)g
CLIN   oin    0  %(load)g
CLQP   oqp    0  %(load)g
CLQN   oqn    0  %(load)g
"""

PROBE_DECK = """
* ============================================================================
* Bias
* ============================================================================
RBEN   vdd    en  1k
XBIAS  en spare spare spare spare spare spare pbi pbq spare spare vccbi vdd 0 bias
VSPARE spare  0  1.0
VPBI   pbi    ibi  0
VPBQ   pbq    ibq  0
VTRIM  tlow   0  0
"""

SEARCH_DECK = """
* ============================================================================
* Bias
* ============================================================================
* The bias block costs the transient as much as a buffer, so its two outputs
* are sources set to what the block gave in its own operating-point run.
VCCS   vccs   0  {vcc}
IBI    vccs   ibi  %(current_i)g
IBQ    vccs   ibq  %(current_q)g

* ============================================================================
* Chopper and clock at logic levels
* ============================================================================
VCHOP  chopsrc 0  dc 0
RCHOP  chopsrc chop 1k
VCLK   clksrc 0  pulse(0 {vdd} %(delay)g 100p 100p %(high)g %(period)g)
RCLK   clksrc clk 200

* ============================================================================
* Trim bits
* ============================================================================
%(trims)s

* ============================================================================
* Detectors
* ============================================================================
XDETI  oip oin chop clk douti vccdi vdd 0 duty_det
XDETQ  oqp oqn chop clk doutq vccdq vdd 0 duty_det
"""


def cycle(first, second, middle, duty):
    """One period that starts and ends half-way up its first edge, as pwl points."""
    points = [(0, middle), (EDGE / 2, first), (duty * PERIOD - EDGE / 2, first),
              (duty * PERIOD + EDGE / 2, second), (PERIOD - EDGE / 2, second), (PERIOD, middle)]
    return " ".join("%.6g %.6g" % point for point in points)


def source_values(corner, duty=None):
    """Input levels and edges. Every cycle starts at the crossing, so the operating point
    has each pair balanced and the devices start near the temperatures of a running clock."""
    duty = duty or DUTY_IN
    high, low = corner.vcc + SOURCE_HIGH, corner.vcc + SOURCE_LOW
    middle = (high + low) / 2
    values = {"source": SOURCE_OHM, "load": LANE_LOAD}
    for side in "iq":
        values["rise_" + side] = cycle(high, low, middle, duty[side])
        values["fall_" + side] = cycle(low, high, middle, duty[side])
    return values


def trim_sources():
    lines = []
    for side in "iq":
        for bit in range(6):
            lines.append("VT%s%d   st%s%d   0  dc 0" % (side.upper(), bit, side, bit))
            lines.append("RT%s%d   st%s%d   t%s%d  1k" % (side.upper(), bit, side, bit, side, bit))
    return "\n".join(lines)


def probe_deck(corner, duty=None):
    """Operating point of the bias block with both buffers as its consumers."""
    body = (SOURCES + BUFFERS).replace("ti0 ti1 ti2 ti3 ti4 ti5", "tlow tlow tlow tlow tlow tlow")
    body = body.replace("tq0 tq1 tq2 tq3 tq4 tq5", "tlow tlow tlow tlow tlow tlow")
    control = [".control", "op", "let current_i = i(vpbi)", "let current_q = i(vpbq)",
               "print current_i current_q", ".endc", ".end"]
    return ("* buffer bias probe\n" + corner.preamble() + body % source_values(corner, duty)
            + PROBE_DECK + "\n".join(control) + "\n")


# ----------------------------------------------------------------------------
# Search control
# ----------------------------------------------------------------------------

def set_code(side, name, vdd):
    """Drive one buffer's trim bits from a signed code held in a control vector."""
    lines = ["let rest = %s + 32" % name,
             "let bit5 = 1 - floor(rest/32)",
             "let rest = rest - 32*floor(rest/32)"]
    for bit in (4, 3, 2, 1, 0):
        lines += ["let bit%d = floor(rest/%d)" % (bit, 2 ** bit),
                  "let rest = rest - %d*bit%d" % (2 ** bit, bit)]
    for bit in range(6):
        lines += ["let level = %g*bit%d" % (vdd, bit),
                  "alter vt%s%d dc = $&level" % (side, bit)]
    return lines


def advance(length):
    """Run the paused transient on by length seconds."""
    return ["let now = now + %g" % length, "stop when time = $&now", "resume"]


def clamp(name):
    return ["if %s gt 31" % name, "let %s = 31" % name, "end",
            "if %s lt -32" % name, "let %s = -32" % name, "end"]


def averaged(side, start, name):
    return ["let diff_%s = v(o%sp) - v(o%sn)" % (side, side, side),
            "let from = %s" % start, "let to = from + %g" % WINDOW,
            "meas tran %s_%s avg diff_%s from=$&from to=$&to" % (name, side, side)]


def levels(side):
    """g1 and g2 of one detector, averaged up to the clock edge of a trial's end."""
    detector = "xdet" + side
    return ["let to = now - %g" % CLOCK_LEAD,
            "let from = to - %g" % LEVEL,
            "let g1_%s = v(%s.g1p) - v(%s.g1n)" % (side, detector, detector),
            "let g2_%s = v(%s.g2p) - v(%s.g2n)" % (side, detector, detector),
            "meas tran y_%s avg g1_%s from=$&from to=$&to" % (side, side),
            "meas tran gate_%s avg g2_%s from=$&from to=$&to" % (side, side)]


def hold(chop, vdd):
    """Run one trial: whole clock periods until every open search reads clear of its flip."""
    periods = [round(length / CLOCK_PERIOD) for length in (FIRST_SHORTEST, START, STEP, LONGEST)]
    lines = ["let held = 0",
             "if trial eq 0",
             "let shortest = %d" % (periods[0] if chop == 0 else periods[2]),
             "let longest = %d" % (periods[1] if chop == 0 else periods[3]),
             "else",
             "let shortest = 1",
             "let longest = %d" % periods[3],
             "end",
             "while held lt longest"]
    lines += advance(CLOCK_PERIOD)
    lines += ["let held = held + 1", "let clear = 1"]
    sign = 1 if chop == 0 else -1
    for side in "iq":
        lines += ["if done_%s eq 0" % side]
        lines += levels(side)
        lines += ["if trial eq 0",
                  "let limit_%s = %g" % (side, FIRST_CLEAR_MV * 1e-3),
                  "else",
                  "let limit_%s = %g + %g*(jump_%s - 1)" % (side, CLEAR_MV * 1e-3,
                                                             JUMP_MV * 1e-3, side),
                  "end",
                  "if (held ge %d) and (trial gt %d)" % (periods[2], -1 if chop else 0),
                  "let limit_%s = 0" % side,
                  "end",
                  "let moved_%s = gate_%s - before_%s" % (side, side, side),
                  "if (trial gt 0) and (gate_%s*moved_%s gt 0) and (abs(gate_%s) ge %g)"
                  % (side, side, side, AWAY_MV * 1e-3),
                  "let limit_%s = 0" % side,
                  "end",
                  "let before_%s = gate_%s" % (side, side),
                  "if abs(gate_%s) lt limit_%s" % (side, side), "let clear = 0", "end",
                  "if abs(gate_%s) ge %g" % (side, TIE_MV * 1e-3),
                  "let read = now - %g" % READ,
                  "meas tran early_%s find v(dout%s) at=$&read" % (side, side),
                  "if early_%s gt %g" % (side, vdd / 2),
                  "if %d*gate_%s lt 0" % (sign, side), "let clear = 0", "end",
                  "else",
                  "if %d*gate_%s gt 0" % (sign, side), "let clear = 0", "end",
                  "end",
                  "end",
                  "end"]
    lines += ["if held lt shortest", "let clear = 0", "end",
              "if clear eq 1", "break", "end", "end"]
    return lines


def next_code(side, chop, vdd):
    """Walk one code from the last decision, or go to the predicted flip if the slope
    of g1 is known, and keep the code inside the open bracket."""
    sign = 1 if chop == 0 else -1
    low, high = "low_" + side, "high_" + side
    code, gain = "code_" + side, "gain_" + side
    lines = ["if (%s*%s ge %g) and (%s*%s le %g)" % (sign, gain, SLOPE_MV[0] * 1e-3,
                                                     sign, gain, SLOPE_MV[1] * 1e-3),
             "let zero_%s = %s - y_%s/%s" % (side, code, side, gain),
             "let target_%s = floor(zero_%s)" % (side, side),
             "if target_%s eq %s" % (side, code),
             "let target_%s = target_%s + 1" % (side, side),
             "end",
             "else",
             "let target_%s = %s - 1" % (side, code),
             "if decision_%s lt %g" % (side, vdd / 2),
             "let target_%s = %s + 1" % (side, code),
             "end",
             "end",
             "if target_%s le %s" % (side, low), "let target_%s = %s + 1" % (side, low), "end",
             "if target_%s ge %s" % (side, high), "let target_%s = %s - 1" % (side, high), "end",
             "let jump_%s = abs(target_%s - %s)" % (side, side, code),
             "if jump_%s lt 1" % side, "let jump_%s = 1" % side, "end",
             "let %s = target_%s" % (code, side)]
    return lines


def search(chop, vdd):
    """Find each buffer's flip, the highest code at which its dout reads low.

    Both buffers search in the same trials. A trial's code comes from the slope
    of g1 over the search's last two codes where that is known, and otherwise
    one code on from the last decision, so the search ends where a binary
    search on dout would."""
    lines = ["", "* search with chop %s" % ("high" if chop else "low"),
             "alter vchop dc = %g" % (vdd * chop),
             "let trial = 0"]
    for side in "iq":
        lines += ["let low_%s = -33" % side, "let high_%s = 32" % side,
                  "let done_%s = 0" % side, "let last_%s = 99" % side,
                  "let jump_%s = 1" % side, "let before_%s = 0" % side]
        if chop == 0:
            lines += ["let gain_%s = 0" % side]
        else:
            # the slope found with chop low, turned over by the chopper
            lines += ["let gain_%s = -gain_%s" % (side, side)]
    lines += ["while trial lt %d" % TRIALS]
    for side in "iq":
        lines += set_code(side.upper(), "code_" + side, vdd)
    lines += hold(chop, vdd)
    lines += ["let read = now - %g" % READ, "let trials = trials + 1",
              'echo "chop %d trial $&trial held $&held codes $&code_i $&code_q"' % chop]
    for side in "iq":
        lines += ["meas tran decision_%s find v(dout%s) at=$&read" % (side, side),
                  "if done_%s eq 0" % side]
        lines += levels(side)
        lines += ["if last_%s ne 99" % side,
                  "if code_%s ne last_%s" % (side, side),
                  "let gain_%s = (y_%s - ylast_%s)/(code_%s - last_%s)"
                  % (side, side, side, side, side),
                  "end",
                  "end",
                  "let last_%s = code_%s" % (side, side),
                  "let ylast_%s = y_%s" % (side, side),
                  "if decision_%s lt %g" % (side, vdd / 2),
                  "let low_%s = code_%s" % (side, side),
                  "else",
                  "let high_%s = code_%s" % (side, side),
                  "end",
                  "if (high_%s - low_%s) eq 1" % (side, side), "let done_%s = 1" % side, "end",
                  "if low_%s ge 31" % side, "let done_%s = 1" % side, "end",
                  "if high_%s le -32" % side, "let done_%s = 1" % side, "end",
                  "if done_%s eq 0" % side]
        lines += next_code(side, chop, vdd)
        lines += ["end", "end"]
    lines += ["let trial = trial + 1",
              "if (done_i eq 1) and (done_q eq 1)", "break", "end",
              "end"]
    for side in "iq":
        lines += ["let flip%d_%s = low_%s" % (chop, side, side),
                  "if flip%d_%s lt -32" % (chop, side), "let flip%d_%s = -32" % (chop, side), "end",
                  "let found%d_%s = done_%s" % (chop, side, side)]
    return lines


def sweep(codes, vdd):
    """Hold both buffers at each code for one step after the search.

    A code may be a number or a control expression such as 'flip0_i + 1'."""
    lines = ["", "* code sweep"]
    for index, code in enumerate(codes):
        for side in "iq":
            lines += ["let code_%s = %s" % (side, code)]
            lines += clamp("code_" + side)
            lines += set_code(side.upper(), "code_" + side, vdd)
        lines += ["let sweep_code_%d = code_i" % index, "let sweep_start_%d = now" % index]
        lines += advance(STEP)
        lines += ['echo "sweep_code_%d = $&sweep_code_%d"' % (index, index),
                  'echo "sweep_start_%d = $&sweep_start_%d"' % (index, index)]
    return lines


def search_deck(corner, currents, duty=None, codes=()):
    vdd = corner.vdd
    names = ["now", "rest", "level", "from", "to", "trial", "trials", "read"]
    names += ["bit%d" % bit for bit in range(6)]
    control = [".control", "save v(douti) v(doutq) v(oip) v(oin) v(oqp) v(oqn) "
               "i(vccbi) i(vccbq) i(vccdi) i(vccdq) " + " ".join(stress_vectors())]
    control += ["let %s = 0" % name for name in names]
    for side in "iq":
        control += ["let %s_%s = 0" % (name, side) for name in
                    ("code", "slope_code", "centre", "low", "high", "done", "decision")]

    # code 0, from the operating point
    control += set_code("I", "code_i", vdd) + set_code("Q", "code_q", vdd)
    control += ["let now = %g" % PROBE, "stop when time = $&now",
                "tran 1p %g 0 3p" % (2 * PROBE + START + (2 * TRIALS - 1) * STEP + FINAL
                                     + len(codes) * STEP)]
    for side in "iq":
        control += averaged(side, PROBE - WINDOW - 0.05e-9, "zero")

    # predicted code from the average at code 0; a second average there gives
    # the slope for the centre, where the searches start
    for side in "iq":
        control += ["let slope_code_%s = floor(-1e3*zero_%s/%g + 0.5)" % (side, side, STEP_MV)]
        control += clamp("slope_code_" + side)
        control += ["if slope_code_%s eq 0" % side, "let slope_code_%s = 1" % side, "end",
                    "let code_%s = slope_code_%s" % (side, side)]
        control += set_code(side.upper(), "code_" + side, vdd)
    control += advance(PROBE)
    for side in "iq":
        control += averaged(side, "now - %g" % (WINDOW + 0.05e-9), "slope")
        control += ["let centre_%s = slope_code_%s*zero_%s/(zero_%s - slope_%s)"
                    % (side, side, side, side, side),
                    "let code_%s = floor(centre_%s + 0.5)" % (side, side)]
        control += clamp("code_" + side)

    # The detector's offset moves the two flips apart about the centre, so the
    # second search starts as far on the other side of it.
    control += search(0, vdd)
    for side in "iq":
        control += ["let code_%s = floor(2*centre_%s - flip0_%s + 0.5)" % (side, side, side)]
        control += clamp("code_" + side)
    control += search(1, vdd)

    # mean of the two flips, rounded up at a half
    control += ["", "* trimmed codes"]
    for side in "iq":
        control += ["let code_%s = floor((flip0_%s + flip1_%s + 1)/2)" % (side, side, side)]
        control += set_code(side.upper(), "code_" + side, vdd)
    control += ["let final_start = now"] + advance(FINAL)
    control += ['echo "%s = $&%s"' % (name, name) for name in SEARCH_FIGURES]
    control += sweep(codes, vdd)
    control += ["write search.raw", ".endc", ".end"]

    values = source_values(corner, duty)
    values.update(current_i=currents[0], current_q=currents[1], trims=trim_sources())
    clock_values = {"delay": CLOCK_DELAY, "high": CLOCK_PERIOD / 2 - 100e-12,
                    "period": CLOCK_PERIOD}
    body = (SOURCES + BUFFERS) % values + SEARCH_DECK % dict(values, **clock_values)
    return "* buffer trim search\n" + corner.preamble() + body + "\n".join(control) + "\n"


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
# Every npn13G2 of cml_buf and duty_det, named by its collector, base and
# emitter, read from the cell files so that a resized cell needs no edit here.

BUFFER_PORTS = {"i": ("ip", "in", "oip", "oin", "ti0", "ti1", "ti2", "ti3", "ti4", "ti5", "ibi",
                      "vccbi", "vdd", "0"),
                "q": ("qp", "qn", "oqp", "oqn", "tq0", "tq1", "tq2", "tq3", "tq4", "tq5", "ibq",
                      "vccbq", "vdd", "0")}
DETECTOR_PORTS = {"i": ("oip", "oin", "chop", "clk", "douti", "vccdi", "vdd", "0"),
                  "q": ("oqp", "oqn", "chop", "clk", "doutq", "vccdq", "vdd", "0")}


def spice_lines(text):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def npn_terminals(text, cell):
    """Ports of a subcircuit and the (collector, base, emitter) nets of its npn13G2."""
    lines = spice_lines(text)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and len(words) > 5 and words[5].lower() == "npn13g2":
            devices.append((words[0], words[1], words[2], words[3]))
    if ports is None or not devices:
        raise BenchError("no npn13G2 found in subcircuit %s" % cell)
    return ports, devices


def instance_nets(ports, devices, instance, connections):
    """The bench's vector names for each device's collector, base and emitter."""
    mapping = dict(zip(ports, connections))

    def net(name):
        return mapping.get(name, "%s.%s" % (instance, name))

    return [("%s.%s" % (instance, name), net(c), net(b), net(e)) for name, c, b, e in devices]


def stress_devices(text):
    found = {}
    for cell, port_map, prefix in (("cml_buf", BUFFER_PORTS, "xbuf"),
                                   ("duty_det", DETECTOR_PORTS, "xdet")):
        ports, devices = npn_terminals(text, cell)
        found[cell] = []
        for side in "iq":
            found[cell] += instance_nets(ports, devices, prefix + side, port_map[side])
    return found


def stress_vectors():
    text = "\n".join((ROOT / "circuit" / name).read_text()
                     for name in ("cml_buf.spice", "duty_det.spice"))
    nets = set()
    for devices in stress_devices(text).values():
        for _, *terminals in devices:
            nets.update(t for t in terminals if t != "0")
    return ["v(%s)" % net for net in sorted(nets)]


def npn_stress(raw, devices, start):
    """Largest forward Vbc, smallest and largest Vce of any device from start on."""
    keep = raw.time >= start
    if np.count_nonzero(keep) < 2:
        raise BenchError("no samples after %g s for the device stress" % start)

    def wave(net):
        if net == "0":
            return np.zeros(np.count_nonzero(keep))
        return np.asarray(raw["v(%s)" % net], dtype=float)[keep]

    vbc, vce = [], []
    for _, collector, base, emitter in devices:
        c, b, e = wave(collector), wave(base), wave(emitter)
        vbc.append(np.max(b - c))
        vce += [np.min(c - e), np.max(c - e)]
    values = np.array(vbc + vce)
    if not np.all(np.isfinite(values)):
        raise BenchError("device stress is not finite")
    return float(max(vbc)), float(min(vce)), float(max(vce))


def forward_bias(raw, devices, start, count=5):
    """The devices of largest forward Vbc from start on, largest first, for the run's log."""
    keep = raw.time >= start
    found = []
    for name, collector, base, _ in devices:
        c = np.zeros(np.count_nonzero(keep)) if collector == "0" else raw["v(%s)" % collector][keep]
        found.append((float(np.max(raw["v(%s)" % base][keep] - c)), name))
    return sorted(found, reverse=True)[:count]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def duty_error(time, plus, minus, start, stop=None):
    """Mean duty in % and the largest |duty - 50%| of any whole cycle in the window."""
    duties = clock.duty(time, plus, minus, start=start, stop=stop)
    if not np.all(np.isfinite(duties)):
        raise BenchError("duty is not finite")
    return float(np.mean(duties)), float(np.max(np.abs(duties - 50.0)))


def trimmed_errors(time, outputs, start):
    """Mean duty and largest duty error of each buffer's outputs from start on."""
    return {side: duty_error(time, plus, minus, start) for side, (plus, minus) in outputs.items()}


def worst(values):
    """The entry of largest magnitude, with its key: the worse of the two buffers."""
    if not values:
        raise BenchError("no values to pick from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise BenchError("%s is not finite" % key)
    key = max(values, key=lambda name: abs(values[name]))
    return key, abs(values[key])


def check_log(text, name):
    """Raise on any ngspice error in a log, the pauses of a stopped transient aside.

    At its first pause ngspice repeats the last message of the operating point's
    gmin stepping in place of its pause notice, so that line is passed over when
    it directly follows a met stop condition."""
    previous = ""
    for line in text.splitlines():
        lower = line.lower().strip()
        paused = "condition met: stop" in previous
        previous = lower
        if any(lower.endswith(pause) for pause in PAUSE):
            continue
        if paused and lower == STALE:
            continue
        if any(word in lower for word in ERRORS) and "warning" not in lower:
            raise BenchError("%s: %s" % (name, line.strip()))


def read_figures(text, names):
    """The named 'name = number' figures of a log, the last of each kept.

    A figure that is missing, not a number or not finite raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError("figure %s reads %r" % (match.group(1), match.group(2)))
            if not math.isfinite(value):
                raise BenchError("figure %s is %s" % (match.group(1), match.group(2)))
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: %s" % ", ".join(missing))
    return found


def run(deck, name, folder, timeout=1800):
    """One ngspice run in batch mode; its log is checked and returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    (folder / (name + ".spice")).write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", name + ".spice"], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError("%s: ngspice ran past %d s" % (name, timeout)) from exc
    text = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(text)
    if done.returncode != 0:
        raise BenchError("%s: ngspice exit %d" % (name, done.returncode))
    check_log(text, name)
    return text


SEARCH_FIGURES = ["code_i", "code_q", "flip0_i", "flip1_i", "flip0_q", "flip1_q", "centre_i",
                  "centre_q", "slope_code_i", "slope_code_q", "found0_i", "found1_i",
                  "found0_q", "found1_q", "trials", "final_start"]


def measure(raw, found, corner):
    """Figures of one sample from the search run's waveforms and printed codes, and the
    devices of largest forward Vbc."""
    for name in ("found0_i", "found1_i", "found0_q", "found1_q"):
        if found[name] != 1:
            raise BenchError("%s: no flip found in %d trials" % (name, TRIALS))
    start = found["final_start"] + 1e-9
    time = raw.time
    outputs = {side: (raw["v(o%sp)" % side], raw["v(o%sn)" % side]) for side in "iq"}
    trimmed = trimmed_errors(time, outputs, start)
    figures, errors, swings, edges, lsbs = {}, {}, [], [], []
    for side in "iq":
        plus, minus = outputs[side]
        duty, error = trimmed[side]
        untrimmed = duty_error(time, plus, minus, PROBE - WINDOW - 0.05e-9, PROBE)[0]
        sloped = duty_error(time, plus, minus, 2 * PROBE - WINDOW - 0.05e-9, 2 * PROBE)[0]
        errors[side] = error
        lsbs.append((sloped - untrimmed) / found["slope_code_" + side])
        keep = time >= start
        difference = (plus - minus)[keep]
        swings.append(1e3 * float(np.max(difference) - np.min(difference)))
        edges.append(edge_ps(time, plus - minus, start))
        figures["duty_%s_pct" % side] = duty
        figures["duty_error_%s_pct" % side] = error
        figures["duty_untrimmed_%s_pct" % side] = untrimmed
        for name in ("code", "flip0", "flip1"):
            figures["%s_%s" % (name, side)] = found["%s_%s" % (name, side)]
    figures["duty_error_pct"] = worst(errors)[1]
    figures["trim_lsb_pct"] = min(lsbs)
    figures["swing_mvpp"] = min(swings)
    figures["edge_ps"] = max(edges)
    figures["trials"] = found["trials"]
    figures["search_ns"] = 1e9 * found["final_start"]

    stop = time[-1]
    figures["buffer_power_mw"] = 1e3 * sum(
        clock.mean_power(time, raw["i(vccb%s)" % side], corner.vcc, start, stop) for side in "iq")
    figures["detector_power_mw"] = 1e3 * sum(
        clock.mean_power(time, raw["i(vccd%s)" % side], corner.vcc, start, stop) for side in "iq")

    text = "\n".join((ROOT / "circuit" / name).read_text()
                     for name in ("cml_buf.spice", "duty_det.spice"))
    devices = stress_devices(text)
    figures["vbc_max_v"], figures["vce_min_v"], figures["vce_max_v"] = npn_stress(
        raw, devices["cml_buf"], start)
    figures["detector_vbc_max_v"], _, figures["detector_vce_max_v"] = npn_stress(
        raw, devices["duty_det"], start)
    return figures, forward_bias(raw, devices["cml_buf"] + devices["duty_det"], start)


def edge_ps(time, wave, start):
    """Mean 20-80% rise time of a differential clock, from its own high and low levels."""
    keep = time >= start
    time, wave = time[keep], wave[keep]
    high, low = np.percentile(wave, 98), np.percentile(wave, 2)
    lower = clock.crossings(time, wave, low + 0.2 * (high - low))
    upper = clock.crossings(time, wave, low + 0.8 * (high - low))
    index = np.searchsorted(upper, lower)
    valid = index < upper.size
    if not np.any(valid):
        raise BenchError("no rising edge after %g s" % start)
    return 1e12 * float(np.mean(upper[index[valid]] - lower[valid]))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def bias_currents(corner, folder, duty=None):
    text = run(probe_deck(corner, duty), "bias", folder)
    found = read_figures(text, ["current_i", "current_q"])
    currents = (found["current_i"], found["current_q"])
    if not all(20e-6 < current < 500e-6 for current in currents):
        raise BenchError("bias block gave %g A and %g A" % currents)
    return currents


def main():
    corner = spice.Corner()
    folder = corner.dir

    currents = bias_currents(corner, folder)
    text = run(search_deck(corner, currents), "search", folder)
    found = read_figures(text, SEARCH_FIGURES)
    raw = rawfile.read(folder / "search.raw")
    figures, worst = measure(raw, found, corner)
    (folder / "stress.log").write_text(
        "".join("%-24s forward Vbc %.3f V\n" % (name, vbc) for vbc, name in worst))
    figures["bias_i_ua"], figures["bias_q_ua"] = 1e6 * currents[0], 1e6 * currents[1]
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, rawfile.RawFileError, KeyError,
            ValueError) as exc:
        print("buffer: %s" % exc, file=sys.stderr)
        sys.exit(1)
