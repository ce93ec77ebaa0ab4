#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfdcp.py  PFD and pump testbench: skew sweep and static error
# ----------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from azote.spice import Corner, SimulationError, figures, run  # noqa: E402

PERIOD = 2.5e-9
EDGE = 40e-12
CODE = 8
# The replica node needs about 20 ns to settle after rst is released.
SETTLE = 8
SETTLE_BALANCE = 5
REPEAT = 2

SWEEP_PS = [-200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200]
BALANCE_PS = [-10, 10]
WINDOW_V = [0.3, 0.45, 0.6, 0.75, 0.9]
SWEEP_V = 0.6

# ---- deck ------------------------------------------------------------------
BODY = """\
VDD    vdd    0      {vdd}
VCC    vcc    0      {vcc}
IB     vcc    ibias  100u
VRST   rst    0      pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
VF     force  0      0
VS0    sel0   0      0
VS1    sel1   0      0
VS2    sel2   0      0
{code}
VREF   refs   0      pulse(0 {vdd} {start} {edge} {edge} {width} {period})
RREF   refs   ref    50
VFB    fbs    0      pwl({fb})
RFB    fbs    fb     50
VHOLD  hold   0      {vctrl}
VM     hold   vctrl  0
XPFD   ref fb rst up upb dn dnb vdd 0 pfd
XCP    up upb dn dnb vctrl icp0 icp1 icp2 icp3 ibias vcc vdd 0 cp
XLPF   vctrl 0 lpf
XVT    vctrl force sel0 sel1 sel2 high low vdd 0 vtune
.tran 1p {stop} 0 4p
.control
run
{measures}
.endc
.end
"""


def schedule(skews_ps, settle):
    """Reference edge times and fb skews, settle cycles at the first skew and
    REPEAT at each one after it. The last cycle of each skew is measured."""
    cycles = []
    for index, skew in enumerate(skews_ps):
        count = settle if index == 0 else REPEAT
        cycles += [(skew, n == count - 1) for n in range(count)]
    return cycles


def deck(corner, title, vctrl, skews_ps, settle):
    start = 1e-9
    cycles = schedule(skews_ps, settle)
    points = ["0 0"]
    measures = []
    count = 0
    for n, (skew, measured) in enumerate(cycles):
        rise = start + n * PERIOD + skew * 1e-12
        fall = rise + PERIOD / 2
        points += ["%.4fn 0" % (rise * 1e9), "%.4fn %g" % ((rise + EDGE) * 1e9, corner.vdd),
                   "%.4fn %g" % (fall * 1e9, corner.vdd), "%.4fn 0" % ((fall + EDGE) * 1e9)]
        if measured:
            begin = start + n * PERIOD - 0.6e-9
            name = "q%d" % count
            count += 1
            measures.append("meas tran %s integ i(VM) from=%.4fn to=%.4fn"
                            % (name, begin * 1e9, (begin + PERIOD) * 1e9))
            measures.append("print %s" % name)
            if skew == 0:
                measures.append("meas tran reset_width trig v(dn) val=%g rise=%d targ v(dn) val=%g fall=%d"
                                % (corner.vdd / 2, n + 1, corner.vdd / 2, n + 1))
                measures.append("print reset_width")
    code = "\n".join("VI%d    icp%d   0      %s" % (bit, bit, "{vdd}" if CODE >> bit & 1 else "0")
                     for bit in range(4))
    text = BODY.format(vdd="{vdd}", vcc="{vcc}", code=code, start=start, edge=EDGE,
                       width=PERIOD / 2 - EDGE, period=PERIOD, fb=" ".join(points),
                       vctrl=vctrl, stop=start + len(cycles) * PERIOD, measures="\n".join(measures))
    return "* %s\n%s%s" % (title, corner.preamble(), text)


def charges(text, count):
    """Net charge into vctrl per cycle in fC, from the hold source current."""
    found = figures(text)
    return [-found["q%d" % n] * 1e15 for n in range(count)], found.get("reset_width")


# ---- static currents -------------------------------------------------------
# Up alone can't be held on: the idle sink would then drain the replica node
# and the replica loop would raise the source current. The sink is measured
# alone, and the up current from the net current with both sides on.
STATIC = """\
VDD    vdd    0      {vdd}
VCC    vcc    0      {vcc}
IB     vcc    ibias  100u
{code}
VUP    up     0      0
VUPB   upb    0      {vdd}
VDN    dn     0      {vdd}
VDNB   dnb    0      0
VHOLD  hold   0      {vctrl}
VM     hold   vctrl  0
XCP    up upb dn dnb vctrl icp0 icp1 icp2 icp3 ibias vcc vdd 0 cp
.control
op
let downonly = i(VM)
print downonly
alter VUP dc={v}
alter VUPB dc=0
op
let difference = -i(VM)
print difference
.endc
.end
"""


def static_currents(corner, vctrl):
    code = "\n".join("VI%d    icp%d   0      %s" % (bit, bit, "{vdd}" if CODE >> bit & 1 else "0")
                     for bit in range(4))
    text = STATIC.format(vdd="{vdd}", vcc="{vcc}", code=code, vctrl=vctrl, v=corner.vdd)
    found = figures(run("* pfdcp static currents\n" + corner.preamble() + text, "static", corner.dir))
    down = found["downonly"] * 1e6
    return down + found["difference"] * 1e6, down


# ---- figures ---------------------------------------------------------------
def balance(skews, charge, span=30):
    """Skew in ps where a straight line fitted to the net charge within span
    of zero skew crosses zero. The charge is linear there, so a crossing a
    little outside the points is extrapolated rather than missed."""
    points = [(s, q) for s, q in zip(skews, charge) if abs(s) <= span]
    gain = slope([s for s, _ in points], [q for _, q in points], -span, span)
    if gain <= 0:
        raise SimulationError("net charge does not rise with skew near balance")
    mean_s = sum(s for s, _ in points) / len(points)
    mean_q = sum(q for _, q in points) / len(points)
    return mean_s - mean_q / gain


def slope(skews, charge, low, high):
    points = [(s, q) for s, q in zip(skews, charge) if low <= s <= high]
    count = len(points)
    mean_s = sum(s for s, _ in points) / count
    mean_q = sum(q for _, q in points) / count
    return (sum((s - mean_s) * (q - mean_q) for s, q in points)
            / sum((s - mean_s) ** 2 for s, _ in points))


def main():
    corner = Corner()
    begin = os.times()
    wall = time.time()

    text = run(deck(corner, "pfdcp skew sweep", SWEEP_V, SWEEP_PS, SETTLE), "sweep", corner.dir)
    sweep, reset_width = charges(text, len(SWEEP_PS))
    for skew, charge in zip(SWEEP_PS, sweep):
        print("charge_%s%03dps_fc = %.4f" % ("m" if skew < 0 else "p", abs(skew), charge))
    steps = [b - a for a, b in zip(sweep, sweep[1:])]
    zero = balance(SWEEP_PS, sweep)
    near = slope(SWEEP_PS, sweep, zero - 10, zero + 10)
    far = (slope(SWEEP_PS, sweep, -100, -50) + slope(SWEEP_PS, sweep, 50, 100)) / 2
    errors = {SWEEP_V: zero}

    for vctrl in WINDOW_V:
        if vctrl == SWEEP_V:
            continue
        text = run(deck(corner, "pfdcp balance at %g V" % vctrl, vctrl, BALANCE_PS, SETTLE_BALANCE),
                   "balance_%03d" % round(vctrl * 100), corner.dir)
        errors[vctrl] = balance(BALANCE_PS, charges(text, len(BALANCE_PS))[0])
    for vctrl in WINDOW_V:
        print("spe_%03dmv_ps = %.3f" % (round(vctrl * 1000), errors[vctrl]))

    up, down = static_currents(corner, SWEEP_V)
    print("icp_up_ua = %.3f" % up)
    print("icp_dn_ua = %.3f" % down)
    print("icp_mismatch_pct = %.3f" % (100 * (up - down) / ((up + down) / 2)))
    if reset_width is not None:
        print("reset_width_ps = %.2f" % (reset_width * 1e12))
    print("gain_fc_per_ps = %.4f" % far)
    print("charge_step_min_fc = %.4f" % min(steps))
    print("slope_ratio_pct = %.2f" % (100 * near / far))
    print("spe_ps = %.3f" % max(abs(e) for e in errors.values()))
    end = os.times()
    print("cpu_s = %.1f" % (end.children_user + end.children_system
                            - begin.children_user - begin.children_system))
    print("wall_s = %.1f" % (time.time() - wall))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError) as exc:
        print("pfdcp: %s" % exc, file=sys.stderr)
        sys.exit(1)
