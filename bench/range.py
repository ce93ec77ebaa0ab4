#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# range.py  oscillator tuning range over every band
# ----------------------------------------------------------------------------
import csv
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from azote import spice  # noqa: E402

# ----------------------------------------------------------------------------
# Sweep and counting
# ----------------------------------------------------------------------------
BANDS = 32
WINDOW = (0.3, 0.9)
MIDDLE_BAND = 16
KVCO_POINTS = (0.55, 0.65)
TARGETS_GHZ = (12.4992, 13.1008)
CMIM_STEP = 0.1

STEP = 1.5e-12
STOP = 2.2e-9
FIRST_CROSS = 16
LAST_CROSS = 48
SWING_FROM = 1.8e-9

DIVIDE = 32
DIVIDED_STOP = 13e-9
FIRST_EDGE = 2
LAST_EDGE = 4
AGREEMENT = 0.002
SWING_FLOOR = 0.3

DIVIDER_CELLS = ("div2_iq", "div2", "cml2cmos", "tspc_div4")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
TANK = """
.option klu
VCC    vcc    0  {vcc}
VCT    vct    0  {vcc}
VDD    vdd    0  {vdd}
VEN    ensrc  0  {vdd}
REN    ensrc  en 1k
VCTRL  vctrl  0  0.6
VB0    band0  0  0
VB1    band1  0  0
VB2    band2  0  0
VB3    band3  0  0
VB4    band4  0  0

%(bias)s
XVCO   tankp tankn vctrl en ibvco vcc vdd 0 vco
XBANK  tankp tankn band0 band1 band2 band3 band4 vdd 0 bank
XCOIL  tankp tankn vct coil
XIQ    tankp tankn ip in qp qn ibiq vcc 0 div2_iq

* top-level tank wiring, as placed in the loop
XWTP   tankp  0  cparasitic c=10f
XWTN   tankn  0  cparasitic c=10f

* 0.1 pC kick, so the tank starts near its final swing
IKICK  tankp tankn pulse(0 2m 10p 10p 10p 50p 1)
"""

# The bias block costs the sweep as much CPU time as the oscillator, so the
# sweep takes its two currents from sources set to what the block gave in a
# first operating-point run.
REAL_BIAS = "XBIAS  en ibvco ibiq ibdiv4 ibdiv8 ibdummy ibcmos 0 0 0 0 vcc vdd 0 bias"
PROBED_BIAS = """XBIAS  en biasvco biasiq ibdiv4 ibdiv8 ibdummy ibcmos 0 0 0 0 vcc vdd 0 bias
VPVCO  biasvco ibvco 0
VPIQ   biasiq  ibiq  0"""
SOURCED_BIAS = """IBVCO  vcc ibvco %g
IBIQ   vcc ibiq  %g"""

# Estimated I/Q load for the sweep
ESTIMATED_LOAD = """
* next-stage inputs on the I/Q outputs, estimated at 20 fF each
CIP    ip  0  20f
CIN    in  0  20f
CQP    qp  0  20f
CQN    qn  0  20f
"""

# Divider chain as in the loop, I and Q equally loaded
DIVIDER_CHAIN = """
XDIV4  ip in d4p d4n ibdiv4 vcc 0 div2
XDIV8  d4p d4n d8p d8n ibdiv8 vcc 0 div2
XDUMMY qp qn dummyp dummyn ibdummy vcc 0 div2
XCMOS  d8p d8n div8 ibcmos vcc vdd 0 cml2cmos
XFB    div8 fb vdd 0 tspc_div4

* top-level wiring of the chain, and the output buffers' inputs at 20 fF
XWIP   ip     0  cparasitic c=10f
XWIN   in     0  cparasitic c=10f
XWQP   qp     0  cparasitic c=10f
XWQN   qn     0  cparasitic c=10f
XWD4P  d4p    0  cparasitic c=10f
XWD4N  d4n    0  cparasitic c=10f
XWD8P  d8p    0  cparasitic c=10f
XWD8N  d8n    0  cparasitic c=10f
XWDIV8 div8   0  cparasitic c=5f
XWFB   fb     0  cparasitic c=10f
CBIP   ip  0  20f
CBIN   in  0  20f
CBQP   qp  0  20f
CBQN   qn  0  20f
"""


def bits(band):
    return [(band >> bit) & 1 for bit in range(5)]


def settings(band, vctrl, vdd):
    lines = ["alter vb%d dc = %g" % (bit, vdd * level) for bit, level in enumerate(bits(band))]
    lines.append("alter vctrl dc = %g" % vctrl)
    return lines


def tank_count(name):
    """Tank frequency from its zero crossings, and the differential swing."""
    cycles = (LAST_CROSS - FIRST_CROSS) / 2
    return [
        "tran %g %g" % (STEP, STOP),
        "meas tran ta when v(tankp)=v(tankn) cross=%d" % FIRST_CROSS,
        "meas tran tb when v(tankp)=v(tankn) cross=%d" % LAST_CROSS,
        "let vd = v(tankp)-v(tankn)",
        "meas tran vpp pp vd from=%g to=%g" % (SWING_FROM, STOP),
        "let f_%s = %g/(tb-ta)" % (name, cycles),
        "let s_%s = vpp" % name,
        "print f_%s s_%s" % (name, name),
    ]


def bias_deck(corner):
    control = ["op", "let ivco = i(vpvco)", "let iiq = i(vpiq)", "print ivco iiq"]
    return "* range bias\n%s%s%s\n.control\n%s\n.endc\n.end\n" % (
        corner.preamble(), TANK % {"bias": PROBED_BIAS}, ESTIMATED_LOAD, "\n".join(control))


def sweep_deck(corner, cmim_area, currents):
    control = []
    for band in range(BANDS):
        for end, vctrl in zip(("lo", "hi"), WINDOW):
            control += settings(band, vctrl, corner.vdd)
            control += tank_count("b%02d%s" % (band, end))

    # Kvco at the middle band
    for index, vctrl in enumerate(KVCO_POINTS):
        control += settings(MIDDLE_BAND, vctrl, corner.vdd)
        control += tank_count("k%d" % index)

    # cap_cmim share of the tank
    control += settings(MIDDLE_BAND, sum(WINDOW) / 2, corner.vdd)
    control += tank_count("c0")
    control += ["alterparam cap_carea = %g" % (cmim_area * (1 + CMIM_STEP)), "reset"]
    control += settings(MIDDLE_BAND, sum(WINDOW) / 2, corner.vdd)
    control += tank_count("c1")

    tank = TANK % {"bias": SOURCED_BIAS % currents}
    return "* range sweep\n%s%s%s\n.control\n%s\n.endc\n.end\n" % (
        corner.preamble(), tank, ESTIMATED_LOAD, "\n".join(control))


def divided_deck(corner):
    cycles = LAST_EDGE - FIRST_EDGE
    control = []
    for name, band, vctrl in (("lo", 0, WINDOW[0]), ("hi", BANDS - 1, WINDOW[1])):
        control += settings(band, vctrl, corner.vdd)
        control += [
            "tran %g %g" % (STEP, DIVIDED_STOP),
            "meas tran ta when v(fb)=%g rise=%d" % (corner.vdd / 2, FIRST_EDGE),
            "meas tran tb when v(fb)=%g rise=%d" % (corner.vdd / 2, LAST_EDGE),
            "let d_%s = %d*%d/(tb-ta)" % (name, DIVIDE, cycles),
            "print d_%s" % name,
        ]
    return "* range at the divided output\n%s%s%s\n.control\n%s\n.endc\n.end\n" % (
        corner.preamble(), TANK % {"bias": REAL_BIAS}, DIVIDER_CHAIN, "\n".join(control))


# ----------------------------------------------------------------------------
# Corner data
# ----------------------------------------------------------------------------

def cmim_area(header):
    """cap_carea of the corner's capacitor section, read from the kit library."""
    text = header.read_text()
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", text, re.I | re.M)
    if not match:
        raise spice.SimulationError("no capacitor library in %s" % header)
    library, section = Path(match.group(1).strip('"')), match.group(2)
    body = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl" % re.escape(section), library.read_text(),
                     re.I | re.M | re.S)
    value = body and re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", body.group(1))
    if not value:
        raise spice.SimulationError("no cap_carea in section %s of %s" % (section, library))
    area = 1.0
    for factor in value.group(1).split("*"):
        area *= float(factor)
    return area


def dividers_present():
    return all((spice.ROOT / "circuit" / (cell + ".spice")).is_file() for cell in DIVIDER_CELLS)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tuning(found):
    table = []
    for band in range(BANDS):
        row = {"band": band}
        for end in ("lo", "hi"):
            key = "b%02d%s" % (band, end)
            row["f_" + end] = found["f_" + key] / 1e9
            row["swing_" + end] = found["s_" + key]
        table.append(row)
    return table


def overlaps(table):
    """Overlap of each adjacent pair within the window, as % of their band step."""
    result = []
    for lower, upper in zip(table, table[1:]):
        step = (upper["f_lo"] + upper["f_hi"] - lower["f_lo"] - lower["f_hi"]) / 2
        if step <= 0:
            raise spice.SimulationError("band %d does not rise above band %d"
                                        % (upper["band"], lower["band"]))
        result.append(100 * (lower["f_hi"] - upper["f_lo"]) / step)
    return result


def spans(table):
    """Tuning span of each band in band steps, against the larger of its two steps."""
    steps = [(upper["f_lo"] + upper["f_hi"] - lower["f_lo"] - lower["f_hi"]) / 2
             for lower, upper in zip(table, table[1:])]
    result = []
    for band, row in enumerate(table):
        near = steps[max(band - 1, 0):band + 1]
        result.append((row["f_hi"] - row["f_lo"]) / max(near))
    return result


def control_for(table, target):
    """Band and vctrl that reach a target frequency, the band nearest mid window."""
    best = None
    for row in table:
        slope = (row["f_hi"] - row["f_lo"]) / (WINDOW[1] - WINDOW[0])
        vctrl = WINDOW[0] + (target - row["f_lo"]) / slope
        if best is None or abs(vctrl - sum(WINDOW) / 2) < abs(best[1] - sum(WINDOW) / 2):
            best = (row["band"], vctrl)
    return best


def write_csv(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz", "swing_vpp"])
        for row in table:
            for end, vctrl in zip(("lo", "hi"), WINDOW):
                writer.writerow([row["band"], vctrl, "%.6f" % row["f_" + end],
                                 "%.4f" % row["swing_" + end]])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    corner = spice.Corner()
    area = cmim_area(corner.header)
    divided = dividers_present()

    probe = spice.figures(spice.run(bias_deck(corner), "range_bias", corner.dir))
    currents = (probe["ivco"], probe["iiq"])
    if min(currents) <= 0:
        raise spice.SimulationError("bias block gave %g A and %g A" % currents)
    jobs = [("range_sweep", sweep_deck(corner, area, currents))]
    if divided:
        jobs.append(("range_divided", divided_deck(corner)))
    # Each deck runs in its own folder, so that one run's .spiceinit is never
    # rewritten while the other ngspice reads it.
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = list(pool.map(lambda job: spice.run(job[1], job[0], corner.dir / job[0]), jobs))

    found = {}
    for text in texts:
        found.update(spice.figures(text))
    table = tuning(found)
    write_csv(corner.dir / "range.csv", table)

    fmin = min(min(row["f_lo"], row["f_hi"]) for row in table)
    fmax = max(max(row["f_lo"], row["f_hi"]) for row in table)
    if (fmin, fmax) != (table[0]["f_lo"], table[-1]["f_hi"]):
        raise spice.SimulationError("the range ends are not band 0 at %g V and band 31 at %g V"
                                    % WINDOW)
    overlap = overlaps(table)
    kvco = (found["f_k1"] - found["f_k0"]) / 1e6 / (KVCO_POINTS[1] - KVCO_POINTS[0])
    share = ((found["f_c0"] / found["f_c1"]) ** 2 - 1) / CMIM_STEP
    swings = [row["swing_" + end] for row in table for end in ("lo", "hi")]
    if min(swings) < SWING_FLOOR:
        raise spice.SimulationError("the tank swing fell to %.3f Vpp, so a band did not oscillate"
                                    % min(swings))

    print("bias block outputs: %.2f uA to vco, %.2f uA to div2_iq"
          % (1e6 * currents[0], 1e6 * currents[1]))
    print("corner %s: 64 tank counts over %d cycles, bands 0 to 31 at %g V and %g V"
          % (corner.name, (LAST_CROSS - FIRST_CROSS) // 2, WINDOW[0], WINDOW[1]))
    print("tank count: band 0 at %g V %.4f GHz, band 31 at %g V %.4f GHz"
          % (WINDOW[0], table[0]["f_lo"], WINDOW[1], table[-1]["f_hi"]))
    if divided:
        low, high = found["d_lo"] / 1e9, found["d_hi"] / 1e9
        print("divided count (div2_iq, div2, div2, cml2cmos, tspc_div4, /%d): %.4f GHz, %.4f GHz"
              % (DIVIDE, low, high))
        for tank, count in ((table[0]["f_lo"], low), (table[-1]["f_hi"], high)):
            if abs(count / tank - 1) > AGREEMENT:
                raise spice.SimulationError("divided count %.4f GHz against %.4f GHz at the tank"
                                            % (count, tank))
        fmin, fmax = low, high
    else:
        print("divided count not run: the divider chain's cells are missing")
    print("cap_cmim share of the tank capacitance at band %d, %g V: %.1f%%"
          % (MIDDLE_BAND, sum(WINDOW) / 2, 100 * share))
    for target in TARGETS_GHZ:
        band, vctrl = control_for(table, target)
        print("vctrl for %.4f GHz: band %d at %.3f V" % (target, band, vctrl))
    print("band step at band %d: %.1f MHz" % (MIDDLE_BAND, 1e3 * (
        table[MIDDLE_BAND + 1]["f_lo"] + table[MIDDLE_BAND + 1]["f_hi"]
        - table[MIDDLE_BAND]["f_lo"] - table[MIDDLE_BAND]["f_hi"]) / 2))
    span = spans(table)
    print("varactor span: %.2f band steps at fewest (band %d)" % (min(span), span.index(min(span))))
    print("differential swing: %.3f to %.3f Vpp" % (min(swings), max(swings)))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("ngspice cpu time: %.0f s" % (usage.ru_utime + usage.ru_stime))

    print("fmin_ghz = %.4f" % fmin)
    print("fmax_ghz = %.4f" % fmax)
    print("overlap_min_pct = %.1f" % min(overlap))
    print("kvco_mhz_per_v = %.1f" % kvco)
    print("span_min_steps = %.2f" % min(span))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError) as error:
        print("range failed: %s" % error, file=sys.stderr)
        sys.exit(1)
