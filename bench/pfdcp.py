#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfdcp.py  PFD and pump testbench: skew sweep, static error, slew
# ----------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from azote.pump import (EDGE, INSTANCES, PERIOD, balance, charges, code_bits, cycle_steps,  # noqa: E402
                        divider_start, least_step, pin_skews, pump_run, reset_nodeset,
                        slew_error, slope, slope_ratio, worst)
from azote.spice import (Corner, SimulationError, bench_main, figures,  # noqa: E402
                         print_times, require, run)

LOOP_CODE = 6
START_V = 0.6

# 10 ps apart out to 50 ps, so that a sample balanced up to 45 ps from zero
# still has two skews within 10 ps of its balance
SWEEP_PS = [-200, -100, -50, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 50, 100, 200]
RAMP_V = (0.45, 0.75)
SLEW = 10e6

# A cycle's skew at the detector must lie this close to the one it was given,
# and the far slopes take the skews held at 50 and 100 ps either side
SKEW_TOLERANCE = 3
FAR = (50 - SKEW_TOLERANCE, 100 + SKEW_TOLERANCE)

# The ramp moves the filter's return, and vctrl follows it only in the ratio of
# the filter's capacitance to all of vctrl's (0.44 to 0.51 at slow), so the
# return is driven this many times harder to slew vctrl at SLEW or more.
RETURN_GAIN = 2.5

# Every static error point is a deck of its own, started from an operating
# point at its level, because the replica loop takes more than 20 ns to settle
# after a step of vctrl or of the code. From the operating point the mean of
# the second and third cycles is within 0.02 fC of the charge after 24 cycles.
SETTLE = 1
MEASURE = 2
REPEAT = 2

# A static error point holds the skew at each of these for REPEAT cycles and
# measures the last: the error is the skew at which the line through them
# crosses zero charge. The slope is the pump's charge a ps at that point, which
# at the bottom of the window is 20 to 30% below the current measured at
# START_V, so the current can't stand in for it.
BRACKET_PS = (-20, 20)
POINTS = [(LOOP_CODE, 0.3), (LOOP_CODE, 0.45), (LOOP_CODE, 0.75), (LOOP_CODE, 0.9),
          (0, 0.3), (0, 0.9), (15, 0.3), (15, 0.9)]


# ============================================================================
# Schedule
# ============================================================================
class Cycle:
    def __init__(self, level, skew=0, tag=None, end=None):
        self.level = level
        self.end = level if end is None else end
        self.skew = skew
        self.tag = tag


def point(level):
    """Cycles at zero skew, the last MEASURE of them tagged."""
    return ([Cycle(level) for _ in range(SETTLE)]
            + [Cycle(level, tag="z%d" % n) for n in range(MEASURE)])


def bracket(level):
    """Cycles that hold each skew of BRACKET_PS for REPEAT cycles, the last
    of them tagged."""
    cycles = []
    for index, skew in enumerate(BRACKET_PS):
        cycles += [Cycle(level, skew) for _ in range(REPEAT - 1)]
        cycles.append(Cycle(level, skew, tag="b%d" % index))
    return cycles


def ramp(start, stop, tag=None):
    """Cycles that move vctrl from start to stop at SLEW. Only the middle half
    is tagged, away from the ends where the replica loop is still catching up."""
    count = max(1, round(abs(stop - start) / (SLEW * PERIOD)))
    cycles = []
    for n in range(count):
        middle = count // 4 <= n < count - count // 4
        cycles.append(Cycle(start + (stop - start) * n / count,
                            end=start + (stop - start) * (n + 1) / count,
                            tag="%s%02d" % (tag, n) if tag and middle else None))
    return cycles


def schedule():
    """The loop's code at 0.6 V: a static error point, the skew sweep, and
    the ramps through the filter."""
    cycles = point(START_V)
    for index, skew in enumerate(SWEEP_PS):
        cycles += [Cycle(START_V, skew) for _ in range(REPEAT - 1)]
        cycles.append(Cycle(START_V, skew, tag="s%d" % index))
    cycles += ramp(START_V, RAMP_V[0])
    cycles += ramp(RAMP_V[0], RAMP_V[1], "ru")
    cycles += ramp(RAMP_V[1], RAMP_V[0], "rd")

    # nothing after the last measured cycle
    while not cycles[-1].tag:
        cycles.pop()
    return cycles


# ============================================================================
# Deck
# ============================================================================
# chgtol is cut from 10 fC to 0.1 fC, because the default lets the step control
# cross the pump edges with errors of up to 0.3 fC a cycle (2 ps of static
# error). The largest step is 10 ps, because lock_det's ramp node let a 50 ps
# step err by up to 0.47 fC a cycle; at 10 ps every figure is within 0.03 fC
# of a 5 ps step. rshunt (10 pA a volt on every node) lets the first time step
# after the operating point converge at fast with some mismatch draws, where
# the bias block's bipolar otherwise stops it.
BODY = """\
VDD    vdd    0      {{vdd}}
VCC    vcc    0      {{vcc}}
VRST   rst    0      pwl({rst})
{bits}
VREF   refs   0      pulse(0 {{vdd}} {start} {edge} {edge} {width} {period})
RREF   refs   ref    50
VFB    fbs    0      pwl({fb})
RFB    fbs    div8   50
VRET   ret    0      pwl({ret})
VM     out    vctrl  0
{instances}
.ic v(vctrl)={v0} v(xlpf.nz)={v0}
{divider}
{nodeset}
.option chgtol=1e-16 {options}
.tran 1p {stop} 0 10p
.control
run
{measures}
.endc
.end
"""

# The detector's own input nets, where the skew is timed
REF_PIN = "refd"
FB_PIN = "fb"


# Starts of the operating point, tried in this order: the options, then
# whether the bias block's and the dividers' states are guessed. Which one
# converges is a matter of the draw: a typ sample's deck at 0.75 V ends in a
# NaN in the bias block's bipolar under the first and runs under the second,
# with the bias block's guess some fast decks fall through gmin and source
# stepping to a transient operating point that leaves vctrl far from its .ic,
# and the dividers' guess is needed at ss and -40 C but stops a deck of a typ
# and of a fast sample. So a deck whose run fails, or whose vctrl does not
# start at its level, runs again from the next start, and every failed log is
# kept.
STARTS = [("rshunt=1e11", False, False), ("rshunt=1e10", True, False),
          ("rshunt=1e11 noopiter", True, False), ("rshunt=1e11 noopiter", False, False),
          ("rshunt=1e11", False, True), ("rshunt=1e10", True, True),
          ("rshunt=1e11 noopiter", True, True), ("rshunt=1e11 noopiter", False, True)]
START_TOLERANCE = 1e-3


def ns(seconds):
    return "%.4fn" % (seconds * 1e9)


def divider_clock(cycles, start, delay, vdd):
    """PWL points of div8, four cycles of it a reference cycle. The rising edge
    that steps the feedback divider to fb's rising edge leads the reference
    edge by delay less the cycle's skew; the edges between are evenly spaced."""
    triggers = [start + n * PERIOD + c.skew * 1e-12 - delay for n, c in enumerate(cycles)]
    triggers.append(triggers[-1] + PERIOD)
    points = ["0 0"]
    for first, last in zip(triggers, triggers[1:]):
        step = (last - first) / 4
        for quarter in range(4):
            rise = first + quarter * step
            fall = rise + step / 2
            points += ["%s 0" % ns(rise), "%s %g" % (ns(rise + EDGE), vdd),
                       "%s %g" % (ns(fall), vdd), "%s 0" % ns(fall + EDGE)]
    return points


def deck(corner, cycles, code, begin=STARTS[0], delay=0.0, edges=False, extra=()):
    """A deck of the detector, pump and filter over the given cycles. delay is
    the time by which fb's rising edge at the detector trails the div8 edge
    that makes it, less the time by which ref at the detector trails its
    source's edge, from timing_delay. Each of extra makes more measure lines
    from the first reference edge's time and vdd."""
    options, bias, guess = begin
    start = 1e-9
    lead = 0.6e-9
    vdd = corner.vdd
    ret = ["0 0"]
    rst = ["0 %g" % vdd, "%s %g" % (ns(0.6e-9), vdd), "%s 0" % ns(0.6e-9 + EDGE)]
    measures = []
    for n, cycle in enumerate(cycles):
        edge = start + n * PERIOD
        ret.append("%s %.6f" % (ns(edge - lead + PERIOD),
                                RETURN_GAIN * (cycle.end - cycles[0].level)))
        if cycle.tag:
            measures += ["meas tran %s integ i(VM) from=%s to=%s"
                         % (cycle.tag, ns(edge - lead), ns(edge - lead + PERIOD)),
                         "print %s" % cycle.tag]
            window = "from=%s to=%s" % (ns(edge - 0.4 * PERIOD), ns(edge + 0.4 * PERIOD))
            for name, net in (("ref", REF_PIN), ("fb", FB_PIN)):
                measures.append("meas tran %s_%s when v(%s)=%g rise=1 %s"
                                % (cycle.tag, name, net, vdd / 2, window))
            measures += ["let %s_skew = %s_fb - %s_ref" % ((cycle.tag,) * 3),
                         "print %s_skew" % cycle.tag]
            if edges:
                for name, net in (("ref_pin", "ref"), ("ref", REF_PIN), ("fb", FB_PIN)):
                    label = "%s_%s_rise" % (cycle.tag, name)
                    measures += ["meas tran %s trig v(%s) val=%g rise=1 targ v(%s) val=%g "
                                 "rise=1 %s" % (label, net, 0.2 * vdd, net, 0.8 * vdd, window),
                                 "print %s" % label]
        if cycle.tag and cycle.tag.startswith("r"):
            for name, at in (("start", edge - lead), ("end", edge - lead + PERIOD)):
                measures += ["meas tran %s_%s find v(vctrl) at=%s" % (cycle.tag, name, ns(at)),
                             "print %s_%s" % (cycle.tag, name)]
    measures += ["let start_level = v(vctrl)[0]", "print start_level"]
    measures += [line for make in extra for line in make(start, vdd)]
    bits = "\n".join("VI%d    icp%d   0      %g" % (bit, bit, level * vdd)
                      for bit, level in enumerate(code_bits(code)))
    instances = INSTANCES.format(pfd_outputs="up upb dn dnb", lpf_return="ret", fast="0")
    outputs = ["up", "upb", "dn", "dnb"]
    text = BODY.format(nodeset=reset_nodeset(vdd, outputs, corner.vcc if bias else None),
                       divider=divider_start(vdd, guess), options=options,
                       rst=" ".join(rst), bits=bits, start=ns(start), edge=ns(EDGE),
                       width=ns(PERIOD / 2 - EDGE), period=ns(PERIOD),
                       fb=" ".join(divider_clock(cycles, start, delay, vdd)),
                       ret=" ".join(ret), instances=instances, v0=cycles[0].level,
                       stop=ns(start + len(cycles) * PERIOD), measures="\n".join(measures))
    return "* pfdcp code %d\n%s%s" % (code, corner.preamble(), text)


def run_started(corner, cycles, code, name, delay=0.0, edges=False, extra=()):
    """The deck's log from the first start whose run ends and whose vctrl
    starts at the deck's level."""
    failures = []
    for index, begin in enumerate(STARTS):
        tag = name if index == 0 else "%s_start%d" % (name, index)
        try:
            log = run(deck(corner, cycles, code, begin, delay, edges, extra), tag, corner.dir)
        except SimulationError as exc:
            failures.append(str(exc))
            continue
        level = figures(log).get("start_level")
        if level is None or abs(level - cycles[0].level) > START_TOLERANCE:
            failures.append("%s: vctrl starts at %s V, not %g V" % (tag, level, cycles[0].level))
            continue
        print("start_%s = %d" % (name, index))
        return log
    raise SimulationError("%s: no start reached its operating point: %s"
                          % (name, "; ".join(failures)))


# ============================================================================
# Figures
# ============================================================================
def tags(cycles, prefix):
    return [c.tag for c in cycles if c.tag and c.tag.startswith(prefix)]


def held_skews(text, cycles, names):
    """Skew in ps at the detector's pins of each named cycle, refused when it
    lies further than SKEW_TOLERANCE from the cycle's own, which would mean
    that fb came from the wrong div8 edge."""
    measured = pin_skews(text, names)
    wanted = {c.tag: c.skew for c in cycles if c.tag}
    for name, skew in zip(names, measured):
        if abs(skew - wanted[name]) > SKEW_TOLERANCE:
            raise SimulationError("cycle %s: skew %.2f ps at the detector, %g ps held"
                                  % (name, skew, wanted[name]))
    return measured


def timing_delay(corner):
    """The delay that deck takes, from a point deck at the loop's code and
    level run with none: the skew that it reads at the detector's pins."""
    cycles = point(START_V)
    log = run_started(corner, cycles, LOOP_CODE, "timing", edges=True)
    skews = pin_skews(log, tags(cycles, "z"))
    print("fb_delay_ps = %.3f" % (sum(skews) / len(skews)))

    # 20 to 80% rise times at the ref pin and at the detector's pins
    found = figures(log)
    for name in ("ref_pin", "ref", "fb"):
        rises = require(found, ["%s_%s_rise" % (tag, name) for tag in tags(cycles, "z")])
        print("rise_%s_ps = %.2f" % (name, 1e12 * sum(rises) / len(rises)))
    return 1e-12 * sum(skews) / len(skews)


def static_errors(corner, delay):
    """Static error in ps at each point of the window, each from a deck of its
    own: the skew at which the net charge of the skews held either side of
    zero crosses zero."""
    errors = {}
    for code, level in [(LOOP_CODE, START_V)] + POINTS:
        held = bracket(level)
        measured = tags(held, "b")
        log = run_started(corner, held, code, "point_c%02d_%03d" % (code, level * 1000), delay)
        skews = held_skews(log, held, measured)
        charge = charges(log, measured)
        errors[code, level] = balance(skews, charge, max(abs(s) for s in BRACKET_PS)
                                      + SKEW_TOLERANCE)
        print("gain_c%02d_%03dmv_fc_per_ps = %.5f"
              % (code, round(level * 1000), (charge[-1] - charge[0]) / (skews[-1] - skews[0])))
    for code, level in sorted(errors):
        print("spe_c%02d_%03dmv_ps = %.3f" % (code, round(level * 1000), errors[code, level]))
    return errors


def sweep_and_slew(corner, delay, load):
    """Dead-zone figures from the skew sweep and the slew error from the ramps."""
    cycles = schedule()
    text = run_started(corner, cycles, LOOP_CODE, "sweep", delay)

    # dead zone, over the skews held at the detector's pins
    names = ["s%d" % n for n in range(len(SWEEP_PS))]
    sweep = charges(text, names)
    skews = held_skews(text, cycles, names)
    for wanted, skew, charge in zip(SWEEP_PS, skews, sweep):
        label = "%s%03dps" % ("m" if wanted < 0 else "p", abs(wanted))
        print("skew_%s_ps = %.3f" % (label, skew))
        print("charge_%s_fc = %.4f" % (label, charge))
    zero = balance(skews, sweep)
    print("gain_fc_per_ps = %.4f" % slope(skews, sweep, *FAR))
    print("charge_step_min_fc = %.4f" % least_step(sweep))
    print("slope_ratio_pct = %.2f" % slope_ratio(skews, sweep, zero, far=FAR))

    # slew
    # The pump's own capacitance takes its load times vctrl's measured change
    # over each ramp cycle, never the nominal step, which vctrl does not follow
    # exactly and which would count part of that capacitance as pump charge.
    still = sum(charges(text, tags(cycles, "z"))) / MEASURE
    moved = {}
    for prefix in ("ru", "rd"):
        steps = cycle_steps(text, tags(cycles, prefix))
        moved[prefix] = sum(steps) / len(steps)
    rising = slew_error(charges(text, tags(cycles, "ru")), -load * moved["ru"], still)
    falling = slew_error(charges(text, tags(cycles, "rd")), -load * moved["rd"], still)
    print("pump_load_ff = %.2f" % load)
    print("ramp_slew_rise_mv_ns = %.3f" % (1e-6 * moved["ru"] / PERIOD))
    print("ramp_slew_fall_mv_ns = %.3f" % (1e-6 * moved["rd"] / PERIOD))
    print("slew_rise_error_fc = %.4f" % rising)
    print("slew_fall_error_fc = %.4f" % falling)
    print("slew_error_fc = %.4f" % abs(worst([rising, falling])))


def main():
    corner = Corner()
    begin = os.times()
    wall = time.time()

    delay = timing_delay(corner)
    currents, load = pump_run(corner, START_V, sorted({LOOP_CODE} | {c for c, _ in POINTS}))
    errors = static_errors(corner, delay)

    # A mismatch sample is judged on the static error alone, since the dead-zone
    # and slew rows read the nominal run, so only that run sweeps and ramps.
    if not corner.seed:
        sweep_and_slew(corner, delay, load)

    # currents
    up, down = currents[LOOP_CODE]
    print("icp_up_ua = %.3f" % up)
    print("icp_dn_ua = %.3f" % down)
    print("icp_mismatch_pct = %.3f" % (100 * (up - down) / ((up + down) / 2)))

    print("spe_ps = %.3f" % abs(worst(errors.values())))
    print_times(begin, wall)


if __name__ == "__main__":
    bench_main("pfdcp", main)
