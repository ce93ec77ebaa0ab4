#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfddraws.py  static error at the bottom of the window, one draw a run
# ----------------------------------------------------------------------------
# The point of the control window where the detector and pump spread most over
# mismatch: the lowest pump code at 0.3 V. Each run is one mismatch draw, so a
# row can hold many draws at little cost. Two decks of pfdcp's own make a run:
# a timing deck that reads this draw's delay from the div8 edge to fb at the
# detector's pins, then pfdcp's static error point, which holds the skew either
# side of zero and finds the skew of zero net charge.
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from azote.pump import PERIOD, balance, charges, pin_skews  # noqa: E402
from azote.spice import Corner, bench_main, figures, print_times, require  # noqa: E402
from pfdcp import (BRACKET_PS, SKEW_TOLERANCE, bracket, held_skews, point,  # noqa: E402
                   run_started, tags)

CODE = 0
LEVEL = 0.3


def idle_offset(index):
    """A maker of measures of idle less vctrl over the second half of the
    cycle before the reference edge of the cycle at index, with the pump idle."""
    def make(start, vdd):
        edge = start + index * PERIOD
        window = "from=%.4fn to=%.4fn" % (1e9 * (edge - 0.5 * PERIOD), 1e9 * (edge - 0.1 * PERIOD))
        return ["meas tran idle_avg avg v(xcp.idle) %s" % window,
                "meas tran vctrl_avg avg v(vctrl) %s" % window,
                "let idle_offset = idle_avg - vctrl_avg", "print idle_offset"]
    return make


def main():
    corner = Corner()
    begin = os.times()
    wall = time.time()

    # this draw's delay from the div8 edge to fb, at the point itself
    held = point(LEVEL)
    log = run_started(corner, held, CODE, "timing")
    skews = pin_skews(log, tags(held, "z"))
    delay = 1e-12 * sum(skews) / len(skews)
    print("fb_delay_ps = %.3f" % (1e12 * delay))

    held = bracket(LEVEL)
    names = tags(held, "b")
    log = run_started(corner, held, CODE, "point", delay, extra=[idle_offset(len(held) - 1)])
    skews = held_skews(log, held, names)
    charge = charges(log, names)
    for wanted, skew, value in zip(BRACKET_PS, skews, charge):
        label = "%s%02dps" % ("m" if wanted < 0 else "p", abs(wanted))
        print("skew_%s_ps = %.3f" % (label, skew))
        print("charge_%s_fc = %.4f" % (label, value))
    zero = balance(skews, charge, max(abs(s) for s in BRACKET_PS) + SKEW_TOLERANCE)
    print("gain_fc_per_ps = %.5f" % ((charge[-1] - charge[0]) / (skews[-1] - skews[0])))
    print("idle_offset_mv = %.3f" % (1e3 * require(figures(log), ["idle_offset"])[0]))
    print("balance_ps = %.3f" % zero)
    print("spe_ps = %.3f" % abs(zero))

    print_times(begin, wall)


if __name__ == "__main__":
    bench_main("pfddraws", main)
