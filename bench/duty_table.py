#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty_table.py  duty and detector tables for the logic's model
# ----------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import buffer  # noqa: E402
from azote import rawfile, spice  # noqa: E402
from tables import digest, write_json  # noqa: E402

BENCH = "dutytable"
COMMAND = ("signoff sim signoff/azote.toml dutytable --corner typ,slow,fast -j 1 "
           "--out build/duty-tables")
TABLES = ROOT / "bench" / "tables"
CELLS = ("cml_buf", "duty_det", "bias")
CODES = [-32, -24, -16, -8, 0, 8, 16, 24, 31]
INPUT = {"i": 0.5, "q": 0.5}

# The two codes either side of each flip, held after the fixed codes
FLIPS = ["flip0_i", "flip0_i + 1", "flip1_i", "flip1_i + 1"]

# taken at import, since the run can outlast an edit of the search
SCRIPTS = {"bench/%s" % name: digest(ROOT / "bench" / name)
           for name in ("buffer.py", "duty_table.py")}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The table keeps a deck of its own rather than the buffer bench's trim search,
# whose trial timing is tuned for CPU time over mismatch samples. Each code is
# held 10 ns and dout is read 0.05 ns before the end, 0.25 ns after the clock
# edge that sampled it.
START = 20e-9           # first code after the operating point
STEP = 10e-9            # every later code
CLOCK_PERIOD = 5e-9
CLOCK_LEAD = 0.3e-9
READ = 0.05e-9
TRIALS = 12             # walk limit for each chopper state
FIGURES = ["flip0_i", "found0_i", "flip1_i", "found1_i"]


def walk(chop, vdd):
    """Walk the I code one step a trial to the detector's flip, the highest code
    at which dout reads low. The Q buffer follows, so that both detectors load alike."""
    lines = ["", "* walk with chop %s" % ("high" if chop else "low"),
             "alter vchop dc = %g" % (vdd * chop),
             "let low = -33", "let high = 32", "let done = 0", "let trial = 0",
             "let length = %g" % (START if chop == 0 else STEP),
             "while trial lt %d" % TRIALS,
             "let code_q = code_i"]
    lines += buffer.set_code("I", "code_i", vdd) + buffer.set_code("Q", "code_q", vdd)
    lines += ["let now = now + length", "stop when time = $&now", "resume",
              "let read = now - %g" % READ,
              "meas tran decision find v(douti) at=$&read",
              "if decision lt %g" % (vdd / 2),
              "let low = code_i", "let code_i = code_i + 1",
              "else",
              "let high = code_i", "let code_i = code_i - 1",
              "end",
              "let length = %g" % STEP, "let trial = trial + 1",
              "if (high - low) eq 1", "let done = 1", "end",
              "if low ge 31", "let done = 1", "end",
              "if high le -32", "let done = 1", "end",
              "if done eq 1", "break", "end",
              "end"]
    lines += buffer.clamp("code_i")
    lines += ["let flip%d_i = low" % chop,
              "if flip%d_i lt -32" % chop, "let flip%d_i = -32" % chop, "end",
              "let found%d_i = done" % chop]
    return lines


def hold(codes, vdd):
    """Hold both buffers at each code for one step. A code may be a control
    expression such as 'flip0_i + 1'."""
    lines = ["", "* code sweep"]
    for index, code in enumerate(codes):
        lines += ["let code_i = %s" % code] + buffer.clamp("code_i")
        lines += ["let code_q = code_i"]
        lines += buffer.set_code("I", "code_i", vdd) + buffer.set_code("Q", "code_q", vdd)
        lines += ["let sweep_code_%d = code_i" % index, "let sweep_start_%d = now" % index]
        lines += ["let now = now + %g" % STEP, "stop when time = $&now", "resume"]
        lines += ['echo "sweep_code_%d = $&sweep_code_%d"' % (index, index),
                  'echo "sweep_start_%d = $&sweep_start_%d"' % (index, index)]
    return lines


def table_deck(corner, currents, codes):
    vdd = corner.vdd
    names = ["now", "rest", "level", "trial", "read", "length", "low", "high", "done",
             "decision", "code_i", "code_q"]
    names += ["bit%d" % bit for bit in range(6)]
    longest = START + (2 * TRIALS - 1) * STEP + len(codes) * STEP
    control = [".control", "save v(douti) v(oip) v(oin)"]
    control += ["let %s = 0" % name for name in names]
    control += buffer.set_code("I", "code_i", vdd) + buffer.set_code("Q", "code_q", vdd)
    control += ["let now = %g" % (STEP / 2), "stop when time = $&now",
                "tran 1p %g 0 3p" % (longest + STEP)]
    control += walk(0, vdd)
    control += ["let code_i = flip0_i"]
    control += walk(1, vdd)
    control += ['echo "%s = $&%s"' % (name, name) for name in FIGURES]
    control += hold(codes, vdd)
    control += ["write table.raw", ".endc", ".end"]

    values = buffer.source_values(corner, INPUT)
    values.update(current_i=currents[0], current_q=currents[1], trims=buffer.trim_sources())
    clock = {"delay": STEP / 2 + CLOCK_PERIOD - CLOCK_LEAD, "high": CLOCK_PERIOD / 2 - 100e-12,
             "period": CLOCK_PERIOD}
    body = (buffer.SOURCES + buffer.BUFFERS) % values + buffer.SEARCH_DECK % dict(values, **clock)
    return "* duty table\n" + corner.preamble() + body + "\n".join(control) + "\n"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def settled_duty(raw, start):
    """Mean duty of the I buffer over the last 2 ns of a step that began at start."""
    stop = start + STEP
    return buffer.duty_error(raw.time, raw["v(oip)"], raw["v(oin)"], stop - 2e-9, stop)[0]


def thresholds(found, duties):
    """Each chopper state's threshold, midway between the duties either side of its flip."""
    result = {}
    for chop in (0, 1):
        if found.get("found%d_i" % chop) != 1:
            raise buffer.BenchError("the search with chop %d found no flip" % chop)
        flip = int(found["flip%d_i" % chop])
        if flip not in duties or flip + 1 not in duties:
            raise buffer.BenchError("codes %d and %d were not both held" % (flip, flip + 1))
        result["chop%d" % chop] = round((duties[flip] + duties[flip + 1]) / 2, 3)
    return result


def corner_table(corner, duties, found, netlist):
    codes = sorted(duties)
    values = [duties[code] for code in codes]
    if any(b < a for a, b in zip(values, values[1:])) or values[-1] <= values[0]:
        raise buffer.BenchError("duty does not rise with the trim code: %s" % values)
    schematic = {"circuit/%s.spice" % cell: digest(ROOT / "circuit" / ("%s.spice" % cell))
                 for cell in CELLS}
    return {
        "generated": "Generated by make duty-tables (bench/duty_table.py) from a transistor run "
                     "of cml_buf and duty_det at the %s corner; do not edit by hand." % corner,
        "run": {
            "bench":     BENCH,
            "command":   COMMAND,
            "corner":    corner,
            "netlist":   "schematic netlist of %s from signoff, sha256 %s"
                         % (", ".join(CELLS), digest(netlist)),
            "schematic": schematic,
            "scripts":   SCRIPTS,
            "stimulus":  "50 %% duty at the levels of div2_iq, each code held %g ns, "
                         "bias currents from the bias block's operating point"
                         % (1e9 * STEP),
        },
        "source": "schematic",
        "corner": corner,
        "trim_code": codes,
        "duty_pct": [round(value, 3) for value in values],
        "detector_threshold_pct": thresholds(found, duties),
    }


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    corner = spice.Corner()
    folder = corner.dir
    if not corner.name:
        raise buffer.BenchError("SIGNOFF_CORNER is unset")

    currents = buffer.bias_currents(corner, folder, INPUT)
    steps = [str(code) for code in CODES] + FLIPS
    text = buffer.run(table_deck(corner, currents, steps), "table", folder)
    names = FIGURES + ["sweep_code_%d" % index for index in range(len(steps))]
    names += ["sweep_start_%d" % index for index in range(len(steps))]
    found = buffer.read_figures(text, names)
    raw = rawfile.read(folder / "table.raw")

    # a code held twice keeps its later duty
    duties = {}
    for index in range(len(steps)):
        code = int(found["sweep_code_%d" % index])
        duties[code] = settled_duty(raw, found["sweep_start_%d" % index])

    table = corner_table(corner.name, duties, found, corner.netlist)
    name = "duty_%s.json" % corner.name
    write_json(folder / name, table)
    write_json(TABLES / name, table)

    print("table_codes = %d" % len(table["trim_code"]))
    print("duty_low_pct = %g" % table["duty_pct"][0])
    print("duty_high_pct = %g" % table["duty_pct"][-1])
    print("threshold_chop0_pct = %g" % table["detector_threshold_pct"]["chop0"])
    print("threshold_chop1_pct = %g" % table["detector_threshold_pct"]["chop1"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.0f" % (usage.ru_utime + usage.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (buffer.BenchError, spice.SimulationError, rawfile.RawFileError, KeyError,
            ValueError) as exc:
        print("duty_table: %s" % exc, file=sys.stderr)
        sys.exit(1)
