#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  closed-loop lock run from a preset phase error
# ----------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from azote import clock, rawfile, spice  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "vtune", "vco", "bank", "div2_iq", "div2", "cml2cmos",
         "tspc_div4", "bias", "cml_buf", "duty_det"]
BEHAVIOURAL = spice.ROOT / "circuit" / "behavioural"
TOP = spice.ROOT / "circuit" / "pll.spice"

# ----------------------------------------------------------------------------
# Preset and timing
# ----------------------------------------------------------------------------
# The run starts with fb leading ref by 120 ps. From a reference that leads, the transistor
# pump's slew-dependent charge error and its static offset add, and the undershoot reached
# -31 ps, so the last cycles of a 170 ns run still read 18 ps against 7 ps this way.
BAND = 18
PUMP_CODE = 6                  # 137.5 uA, Icp x Kvco on target at 342 MHz/V
VCTRL = 0.6
KICK = 0.05

SETTLE = 9e-9
PRE_STOP = SETTLE + 4e-9
PERIOD_FROM = SETTLE - 3e-9
RELEASE_LEAD = 1e-9
REF_LEAD_CYCLES = 2
OFFSET = -120e-12
RUN = 170e-9                   # settled by then, and it keeps the run near 25 min of CPU
STEP = 1.5e-12
EDGE = 40e-12
LANE_LOAD = 150e-15
LOCK_CYCLES = 16
REFERENCE = (390.6e6, 409.4e6)


# ----------------------------------------------------------------------------
# Netlist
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


def cell_netlist(corner, behavioural):
    """The corner's netlist with every behavioural cell's transistor definition taken out."""
    text = corner.netlist.read_text()
    kept = [block for name, block in subcircuits(text) if name not in behavioural]
    parts = ["\n".join(kept)]
    for cell in behavioural:
        parts.append((BEHAVIOURAL / (cell + ".spice")).read_text())
    return "\n".join(parts) + "\n"


def internal_nodes(text, cell, ports):
    """Nodes of a cell's own subcircuit that are not its ports."""
    for name, block in subcircuits(text):
        if name != cell:
            continue
        nodes = []
        for line in block.replace("\n+", " ").splitlines()[1:]:
            line = re.split(r"\s[$;]", line)[0]
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0][0] in "*." or words[0][0].lower() not in "rcxlm":
                continue
            for node in words[1:-1] if words[0][0].lower() in "xm" else words[1:3]:
                if node.lower() not in ports and node.lower() not in nodes:
                    nodes.append(node.lower())
        return nodes
    raise spice.SimulationError("no subcircuit %s in the netlist" % cell)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bits(prefix, value, count):
    return {"%s%d" % (prefix, index): (value >> index) & 1 for index in range(count)}


def deck(corner, cells_file, ics, ref, release, stop, title):
    controls = {"bias_en": 1, "vco_en": 1, "force": 0, "chop": 0, "duty_clk": 0}
    controls.update(bits("band", BAND, 5))
    controls.update(bits("icp", PUMP_CODE, 4))
    controls.update(bits("sel", 2, 3))
    controls.update(bits("trimi", 0, 6))
    controls.update(bits("trimq", 0, 6))

    period, delay = ref
    ports = ("ref rst bias_en vco_en band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 "
             "force sel0 sel1 sel2 high low "
             "trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 "
             "chop duty_clk duty_i duty_q outip outin outqp outqn fb clk_ref4 vdd vcc 0")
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
        "Vref    refsrc 0  PULSE(0 %g %.6g %g %g %.6g %.9g)"
        % (corner.vdd, delay, EDGE, EDGE, period / 2 - EDGE, period),
        "Rref    refsrc ref 50",
        "",
        "* detector reset",
        "Vrst    rst    0  PWL(0 %g %.6g %g %.6g 0)" % (corner.vdd, release, corner.vdd,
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
        ".ic %s" % " ".join("v(%s)=%.4g" % item for item in ics.items()),
        ".save v(ref) v(fb) v(xpll.vctrl) i(vdd) i(vcc)",
        ".options method=trap klu",
        ".tran %g %.6g 0 %g" % (STEP, stop, STEP),
        ".control",
        "run",
        "write loop.raw v(ref) v(fb) v(xpll.vctrl) i(vdd) i(vcc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(text, name, folder, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, name, folder, timeout=7200)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.append((name, seconds))
    print("run %s: ngspice CPU time %.1f s" % (name, seconds), flush=True)
    raw = folder / "loop.raw"
    target = folder / (name + ".raw")
    raw.replace(target)
    return rawfile.read(target)


def reference_timing(raw, level, offset):
    """Period, delay, first edge and release of a reference that leads fb by offset.

    The release falls before both edges of the first pair, so that a negative offset (fb
    leading) is seen as such and not as a reference nearly a whole period ahead."""
    edges = clock.crossings(raw.time, raw["v(fb)"], level)
    edges = edges[edges > PERIOD_FROM]
    if edges.size < 2:
        raise spice.SimulationError("fb shows %d rising edges in the pre-run" % edges.size)
    period = float(np.mean(np.diff(edges)))
    target = edges[edges > SETTLE + RELEASE_LEAD + max(offset, 0)][0]
    first = target - offset
    release = min(first, target) - RELEASE_LEAD
    return period, first - EDGE / 2 - REF_LEAD_CYCLES * period, first, release


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells to run behavioural, or 'all'")
    parser.add_argument("--stop", type=float, default=RUN, help="main run length after release, s")
    parser.add_argument("--offset", type=float, default=OFFSET * 1e12,
                        help="lead of the first reference edge over fb, ps")
    args = parser.parse_args()

    corner = spice.Corner()
    behavioural = CELLS if args.behavioural == "all" else [
        cell for cell in args.behavioural.split(",") if cell]
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        raise SystemExit("unknown cells: %s" % ", ".join(sorted(unknown)))
    if not behavioural:
        kind, source = "transistor loop", "schematic"
    elif len(behavioural) == len(CELLS):
        kind, source = "behavioural loop", "model"
    else:
        kind, source = "loop with behavioural %s" % " ".join(behavioural), "schematic and model"
    description = "%s, %s corner, %s" % (kind, corner.name or "unnamed", source)
    print("loop: %s" % description)

    folder = corner.dir
    cells_text = cell_netlist(corner, behavioural)
    cells_file = folder / "loop_cells.spice"
    cells_file.write_text(cells_text)

    # initial state
    level = corner.vdd / 2
    ics = {"xpll.vctrl": VCTRL}
    for node in internal_nodes(cells_text, "lpf", ("vctrl", "vss")):
        ics["xpll.xlpf.%s" % node] = VCTRL
    if "vco" not in behavioural:
        ics["xpll.tankp"] = corner.vcc + KICK
        ics["xpll.tankn"] = corner.vcc - KICK

    # The reference stays low until shortly before release in both runs, so that the two
    # decks are identical while the dividers start. Their start phase is set by the first
    # time steps, and any change there can move fb by whole oscillator cycles.

    # pre-run with the detector held in reset
    runs = []
    nominal = 1 / 400e6
    pre = simulate(deck(corner, cells_file, ics, (nominal, PRE_STOP * 2), PRE_STOP * 2, PRE_STOP,
                        "loop pre-run, detector in reset"), "loop_pre", folder, runs)
    period, delay, first, release = reference_timing(pre, level, args.offset * 1e-12)
    print("fb period %.4f ns (oscillator %.4f GHz), release at %.4f ns"
          % (period * 1e9, 32e-9 / period, release * 1e9))
    # A preset that puts fb outside the reference range would lock to a reference that the
    # loop never sees, so such a corner gets no lock figure.
    if not REFERENCE[0] <= 1 / period <= REFERENCE[1]:
        raise spice.SimulationError(
            "band %d at %.2f V gives fb at %.2f MHz, outside the %.1f to %.1f MHz reference range"
            % (BAND, VCTRL, 1e-6 / period, REFERENCE[0] * 1e-6, REFERENCE[1] * 1e-6))

    # main run
    stop = release + args.stop
    main_raw = simulate(deck(corner, cells_file, ics, (period, delay), release, stop,
                             "loop lock run"), "loop_main", folder, runs)

    # skew
    time = main_raw.time
    ref_times, skews = clock.skew(time, main_raw["v(ref)"], main_raw["v(fb)"], level,
                                  start=release, stop=time[-1] - period / 2)
    if ref_times.size < LOCK_CYCLES + 2:
        raise spice.SimulationError("only %d reference edges after release" % ref_times.size)
    start_skew = abs(skews[0])
    lock_skew = np.max(np.abs(skews[-LOCK_CYCLES:]))

    # power over the locked part
    window = (ref_times[-LOCK_CYCLES], ref_times[-1])
    power = (clock.mean_power(time, main_raw["i(vdd)"], corner.vdd, *window)
             + clock.mean_power(time, main_raw["i(vcc)"], corner.vcc, *window))

    # traces for the plot, vctrl averaged over each reference period
    wave = main_raw["v(xpll.vctrl)"]
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)))
    bounds = np.arange(time[0], time[-1], period)
    vctrl = np.diff(np.interp(bounds, time, area)) / period
    middle = bounds[:-1] + period / 2
    header = "%s; release at %.4f ns" % (description, release * 1e9)
    np.savetxt(folder / "lock_vctrl.csv", np.column_stack([middle * 1e9, vctrl]),
               delimiter=",", fmt="%.6g", header=header + "\ntime_ns,vctrl_v")
    np.savetxt(folder / "lock_skew.csv", np.column_stack([ref_times * 1e9, skews * 1e12]),
               delimiter=",", fmt="%.6g", header=header + "\ntime_ns,skew_ps")

    for name, seconds in runs:
        print("cpu %s %.1f s" % (name, seconds))
    print("figures from the %s" % description)
    print("start_skew_ps = %.3f" % (start_skew * 1e12))
    print("lock_skew_ps = %.3f" % (lock_skew * 1e12))
    print("power_mw = %.3f" % (power * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, rawfile.RawFileError, ValueError) as exc:
        print("loop: failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
