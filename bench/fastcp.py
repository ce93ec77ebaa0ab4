#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fastcp.py  pump and filter in the fast acquisition setting
# ----------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from azote.pump import INSTANCES, code_bits, divider_start, pump_run, reset_nodeset  # noqa: E402
from azote.spice import Corner, SimulationError, check_log, figures, require, run  # noqa: E402

LEVELS = (0.3, 0.6, 0.9)
CODES = (0, 6, 15)
RATIO = 4.0
LOOP_CODE = 6

# With fast high the fast source's gate loads vbp, and after a code step the
# replica loop at slow had not settled in pfdcp's 60 ns (up at code 15 read
# 3.81 times, where the operating point gives 4.00). Both states dwell 150 ns.
DWELL_NS = 150

# The zero node is held 50 mV below vctrl, so the resistor carries a few uA
# and the switch sits at the level it would see in lock.
R1_DROP = 0.05

# Idle pump, up and dn low, held at each level in turn. The replica loop
# settles within 40 ns, so the last 20 ns of each 150 ns dwell are averaged.
IDLE_DWELL_NS = 150
IDLE_AVERAGE_NS = 20

# Step of the setting with one side held on, at the loop's code and 0.6 V.
# The same steps at code 15 and 0.9 V put the most current through the fast
# pairs as fast falls, so they give the pairs' highest inner levels.
STEP_LEVEL = 0.6
PEAK_CODE = 15
PEAK_LEVEL = 0.9
STEP_ON_NS = 100
STEP_OFF_NS = 300
STEP_STOP_NS = 500
STEP_LOOKS_NS = (20, 50)


# ============================================================================
# Decks
# ============================================================================
FILTER = """\
VDD    vdd    0      {{vdd}}
VFAST  fast   0      0
VL     vctrl  0      0.6
XLPF   vctrl fast vdd 0 lpf
VZ     xlpf.nz 0     0.6
.control
{steps}
.endc
.end
"""


def filter_deck(corner):
    """The filter alone with its zero node held by a source, so R1 and the
    leakage into the zero node come from operating points."""
    steps = []
    for fast in (0, 1):
        steps.append("alter VFAST dc = %g" % (fast * corner.vdd))
        for level in LEVELS:
            label = "%s_%03d" % ("fast" if fast else "normal", round(level * 1000))
            steps += ["alter VL dc = %g" % level,
                      "alter VZ dc = %g" % (level - R1_DROP),
                      "op",
                      "let r1_%s = %g / i(VZ)" % (label, R1_DROP),
                      "print r1_%s" % label]
            if not fast:
                steps += ["alter VZ dc = %g" % level,
                          "op",
                          "let leak_%s = i(VZ)" % label,
                          "print leak_%s" % label]
    body = FILTER.format(steps="\n".join(steps))
    return "* fastcp filter\n%s%s" % (corner.preamble(), body)


HELD = """\
VDD    vdd    0      {{vdd}}
VCC    vcc    0      {{vcc}}
VRST   rst    0      {{vdd}}
VREF   ref    0      0
VFB    div8   0      0
VHOLD  vctrl  0      {hold}
VM     out    vctrl  0
{sources}
{instances}
{nodeset}
{divider}
.tran 0.1n {stop}n 0 0.5n
.control
run
{measures}
.endc
.end
"""


def held_deck(corner, title, pump, fast, hold, stop, measures, code=LOOP_CODE):
    """Bias, detector in reset, pump, filter and vtune as pfdcp places them,
    with the pump's switches driven by sources (up, upb, dn, dnb levels)."""
    vdd = corner.vdd
    outputs = ["pfd_up", "pfd_upb", "pfd_dn", "pfd_dnb"]
    sources = ["%-6s %-6s 0      %g" % ("V" + node.upper(), node, level * vdd)
               for node, level in zip(("up", "upb", "dn", "dnb"), pump)]
    sources += ["VI%d    icp%d   0      %g" % (bit, bit, level * vdd)
                for bit, level in enumerate(code_bits(code))]
    sources.append("VFAST  fast   0      %s" % fast)
    instances = INSTANCES.format(pfd_outputs=" ".join(outputs), lpf_return="0", fast="fast")
    body = HELD.format(hold=hold, sources="\n".join(sources), instances=instances,
                       nodeset=reset_nodeset(vdd, outputs), divider=divider_start(vdd),
                       stop=stop,
                       measures="\n".join(measures))
    return "* fastcp %s\n%s%s" % (title, corner.preamble(), body)


def idle_deck(corner):
    """The idle pump at each level with the setting low: its own current into vctrl."""
    points = ["0 %g" % LEVELS[0]]
    measures = []
    for index, level in enumerate(LEVELS):
        begin = index * IDLE_DWELL_NS
        end = begin + IDLE_DWELL_NS
        if index:
            points += ["%gn %g" % (begin, LEVELS[index - 1]), "%gn %g" % (begin + 1, level)]
        label = "idle_%03d" % round(level * 1000)
        measures += ["meas tran %s avg i(VM) from=%gn to=%gn" % (label, end - IDLE_AVERAGE_NS, end),
                     "print %s" % label]
    return held_deck(corner, "idle pump", (0, 1, 0, 1), "0", "pwl(%s)" % " ".join(points),
                     len(LEVELS) * IDLE_DWELL_NS, measures)


def step_deck(corner, side, code=LOOP_CODE, level=STEP_LEVEL):
    """One side held on while the setting rises and falls again."""
    vdd = corner.vdd
    pump = (1, 0, 0, 1) if side == "up" else (0, 1, 1, 0)
    fast = "pwl(0 0 %gn 0 %gn %g %gn %g %gn 0)" % (STEP_ON_NS, STEP_ON_NS + 0.1, vdd,
                                                   STEP_OFF_NS, vdd, STEP_OFF_NS + 0.1)
    sign = "-" if side == "dn" else ""
    measures = []
    spans = [("before", STEP_ON_NS - 20, STEP_ON_NS), ("during", STEP_OFF_NS - 20, STEP_OFF_NS),
             ("after", STEP_STOP_NS - 20, STEP_STOP_NS)]
    for name, begin, end in spans:
        measures += ["meas tran %s_%s avg i(VM) from=%gn to=%gn" % (side, name, begin, end)]
    for edge, name in ((STEP_ON_NS, "on"), (STEP_OFF_NS, "off")):
        for look in STEP_LOOKS_NS:
            measures += ["meas tran %s_%s%d find i(VM) at=%gn" % (side, name, look, edge + look)]
    measures += ["meas tran %s_spf_max max v(xcp.spf)" % side,
                 "meas tran %s_snf_max max v(xcp.snf)" % side]
    labels = ["%s_%s" % (side, name) for name, _, _ in spans]
    labels += ["%s_%s%d" % (side, name, look) for name in ("on", "off") for look in STEP_LOOKS_NS]
    for label in labels:
        measures += ["let %s_ua = %s1e6 * %s" % (label, sign, label), "print %s_ua" % label]
    measures += ["print %s_spf_max" % side, "print %s_snf_max" % side]
    return held_deck(corner, "%s step" % side, pump, fast, level, STEP_STOP_NS, measures, code)


# ============================================================================
# Figures
# ============================================================================
def read(text, names):
    check_log(text)
    return dict(zip(names, require(figures(text), names)))


def level_tag(level):
    return "%03dmv" % round(level * 1000)


def main():
    corner = Corner()
    begin = os.times()
    wall = time.time()

    # currents at each level, setting low and high
    currents = {}
    loads = {}
    for fast in (False, True):
        for level in LEVELS:
            name = "currents_%s_%s" % ("fast" if fast else "normal", level_tag(level))
            currents[fast, level], loads[fast, level] = pump_run(corner, level, CODES, name, fast,
                                                                 DWELL_NS)
    ratios = []
    mismatches = []
    for level in LEVELS:
        for code in CODES:
            tag = "c%02d_%s" % (code, level_tag(level))
            normal = currents[False, level][code]
            fast = currents[True, level][code]
            for side, index in (("up", 0), ("dn", 1)):
                ratio = fast[index] / normal[index]
                ratios.append(ratio)
                print("icp_%s_normal_%s_ua = %.3f" % (side, tag, normal[index]))
                print("icp_%s_fast_%s_ua = %.3f" % (side, tag, fast[index]))
                print("ratio_%s_%s = %.4f" % (side, tag, ratio))
            mismatch = 100 * (fast[0] - fast[1]) / ((fast[0] + fast[1]) / 2)
            mismatches.append(mismatch)
            print("mismatch_fast_%s_pct = %.3f" % (tag, mismatch))
    for level in LEVELS:
        print("pump_load_normal_%s_ff = %.2f" % (level_tag(level), loads[False, level]))
        print("pump_load_fast_%s_ff = %.2f" % (level_tag(level), loads[True, level]))

    # R1 and the switch's leakage into the zero node
    names = ["r1_%s_%03d" % (state, round(level * 1000))
             for state in ("normal", "fast") for level in LEVELS]
    names += ["leak_normal_%03d" % round(level * 1000) for level in LEVELS]
    found = read(run(filter_deck(corner), "filter", corner.dir), names)
    r1_ratios = []
    for level in LEVELS:
        normal = found["r1_normal_%03d" % round(level * 1000)]
        fast = found["r1_fast_%03d" % round(level * 1000)]
        if normal <= 0 or fast <= 0:
            raise SimulationError("R1 %g and %g Ohm at %g V" % (normal, fast, level))
        r1_ratios.append(fast / normal)
        print("r1_normal_%s_kohm = %.4f" % (level_tag(level), normal / 1e3))
        print("r1_fast_%s_kohm = %.4f" % (level_tag(level), fast / 1e3))
        print("r1_ratio_%s = %.4f" % (level_tag(level), fast / normal))
    leaks = [found["leak_normal_%03d" % round(level * 1000)] * 1e9 for level in LEVELS]
    for level, leak in zip(LEVELS, leaks):
        print("r1_switch_leak_%s_na = %.4f" % (level_tag(level), leak))

    # the idle pump's own current into vctrl, for comparison
    names = ["idle_%03d" % round(level * 1000) for level in LEVELS]
    found = read(run(idle_deck(corner), "idle", corner.dir), names)
    idles = [found[name] * 1e9 for name in names]
    for level, idle in zip(LEVELS, idles):
        print("pump_idle_%s_na = %.4f" % (level_tag(level), idle))

    # the setting's own step, up and dn held on, and the highest level that the
    # fast pairs' inner nodes reach on their lv switches
    lv_peaks = []
    for side in ("up", "dn"):
        labels = ["%s_%s_ua" % (side, name) for name in ("before", "during", "after")]
        labels += ["%s_%s%d_ua" % (side, name, look)
                   for name in ("on", "off") for look in STEP_LOOKS_NS]
        text = run(step_deck(corner, side), "step_" + side, corner.dir)
        found = read(text, labels)
        nodes = ["%s_spf_max" % side, "%s_snf_max" % side]
        found.update(read(text, nodes))
        for label in labels:
            print("step_%s = %.3f" % (label, found[label]))
        for node in nodes:
            print("step_%s_v = %.4f" % (node, found[node]))
            lv_peaks.append(found[node])
        for name, target in (("on", "during"), ("off", "after")):
            for look in STEP_LOOKS_NS:
                settled = found["%s_%s_ua" % (side, target)]
                share = found["%s_%s%d_ua" % (side, name, look)] / settled
                print("step_%s_%s%d_share = %.4f" % (side, name, look, share))

    for side in ("up", "dn"):
        names = ["%s_spf_max" % side, "%s_snf_max" % side]
        text = run(step_deck(corner, side, PEAK_CODE, PEAK_LEVEL), "peak_" + side, corner.dir)
        found = read(text, names)
        for name in names:
            print("peak_%s_v = %.4f" % (name, found[name]))
            lv_peaks.append(found[name])

    # worst cases, for the rows
    print("ratio_min = %.4f" % min(ratios))
    print("ratio_max = %.4f" % max(ratios))
    print("ratio_error_pct = %.3f" % max(100 * abs(r / RATIO - 1) for r in ratios))
    print("fast_mismatch_pct = %.3f" % max(abs(m) for m in mismatches))
    print("r1_ratio_min = %.4f" % min(r1_ratios))
    print("r1_ratio_max = %.4f" % max(r1_ratios))
    print("r1_switch_leak_na = %.4f" % max(abs(leak) for leak in leaks))
    print("pump_idle_na = %.4f" % max(abs(idle) for idle in idles))
    print("fast_node_max_v = %.4f" % max(lv_peaks))
    end = os.times()
    print("cpu_s = %.1f" % (end.children_user + end.children_system
                            - begin.children_user - begin.children_system))
    print("wall_s = %.1f" % (time.time() - wall))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as exc:
        print("fastcp: %s" % exc, file=sys.stderr)
        sys.exit(1)
