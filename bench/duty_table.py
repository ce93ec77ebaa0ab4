#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty_table.py  duty and detector tables for the logic's model
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import buffer  # noqa: E402
from azote import rawfile, spice  # noqa: E402

COMMAND = "make duty-tables"
TABLES = ROOT / "bench" / "tables"
CODES = [-32, -24, -16, -8, 0, 8, 16, 24, 31]
INPUT = {"i": 0.5, "q": 0.5}

# The two codes either side of each flip, read after the fixed codes
FLIPS = ["flip0_i", "flip0_i + 1", "flip1_i", "flip1_i + 1"]


def settled_duty(raw, start):
    """Mean duty of the I buffer over the last 2 ns of a step that began at start."""
    stop = start + buffer.STEP
    return buffer.duty_error(raw.time, raw["v(oip)"], raw["v(oin)"], stop - 2e-9, stop)[0]


def main():
    corner = spice.Corner()
    folder = corner.dir
    if not corner.name:
        raise buffer.BenchError("SIGNOFF_CORNER is unset")

    currents = buffer.bias_currents(corner, folder, INPUT)
    steps = [str(code) for code in CODES] + FLIPS
    text = buffer.run(buffer.search_deck(corner, currents, INPUT, steps), "table", folder)
    names = buffer.SEARCH_FIGURES + ["sweep_code_%d" % index for index in range(len(steps))]
    names += ["sweep_start_%d" % index for index in range(len(steps))]
    found = buffer.read_figures(text, names)
    raw = rawfile.read(folder / "search.raw")

    duties = {}
    for index in range(len(steps)):
        code = int(found["sweep_code_%d" % index])
        duties[code] = settled_duty(raw, found["sweep_start_%d" % index])

    thresholds = {}
    for chop in (0, 1):
        flip = int(found["flip%d_i" % chop])
        if found["found%d_i" % chop] != 1 or flip + 1 not in duties:
            raise buffer.BenchError("no flip with chop %d" % chop)
        thresholds["chop%d" % chop] = round((duties[flip] + duties[flip + 1]) / 2, 3)

    codes = sorted(duties)
    table = {
        "generated": "by bench/duty_table.py through '%s'; do not edit" % COMMAND,
        "corner": corner.name,
        "run": "transistor run of one nominal cml_buf and duty_det from the bias block, "
               "50% input at the levels of div2_iq, each code held %g ns" % (1e9 * buffer.STEP),
        "source": "schematic",
        "trim_code": codes,
        "duty_pct": [round(duties[code], 3) for code in codes],
        "detector_threshold_pct": thresholds,
    }
    TABLES.mkdir(exist_ok=True)
    path = TABLES / ("duty_%s.json" % corner.name)
    path.write_text(json.dumps(table, indent=1) + "\n")
    print("table_codes = %d" % len(codes))
    print("threshold_chop0_pct = %g" % thresholds["chop0"])
    print("threshold_chop1_pct = %g" % thresholds["chop1"])


if __name__ == "__main__":
    try:
        main()
    except (buffer.BenchError, spice.SimulationError, rawfile.RawFileError, KeyError,
            ValueError) as exc:
        print("duty_table: %s" % exc, file=sys.stderr)
        sys.exit(1)
