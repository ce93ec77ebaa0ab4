#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_histograms.py  untrimmed quadrature and duty over mismatch samples
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
DUTY = re.compile(r"^duty_untrimmed_([iq])_pct\s*=\s*(\S+)\s*$", re.M)


def quadrature(spec):
    """Quadrature error of every sample, by corner, from the run's values.csv."""
    found = {corner: [] for corner in CORNERS}
    with open(spec / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] != "quadrature":
                continue
            corner, _, sample = row["where"].partition(" sample ")
            if corner not in found or not sample:
                raise ValueError("quadrature row at %r is not a sample of a corner" % row["where"])
            found[corner].append(float(row["value"]))
    return found


def duty(spec):
    """Untrimmed duty cycle of both buffers in every sample, by corner."""
    found = {corner: [] for corner in CORNERS}
    for corner in CORNERS:
        runs = sorted((spec / "buffer").glob("%s_sample_*" % corner))
        for run in runs:
            values = DUTY.findall((run / "command.log").read_text())
            if sorted(side for side, _ in values) != ["i", "q"]:
                raise ValueError("%s does not give both untrimmed duty cycles" % run)
            found[corner] += [float(value) for _, value in values]
    return found


def check(found, name):
    for corner, values in found.items():
        if not values:
            raise ValueError("no %s sample at %s" % (name, corner))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run of azote.toml")
    parser.add_argument("--run", required=True, help="name of the run, printed under the plot")
    parser.add_argument("--out", type=Path, default=Path("doc/histograms.png"))
    args = parser.parse_args()

    angles = quadrature(args.spec)
    cycles = duty(args.spec)
    check(angles, "quadrature")
    check(cycles, "duty")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 4.0))
    for corner in CORNERS:
        left.hist(angles[corner], bins=10, range=(0, 2), alpha=0.55, color=COLOURS[corner],
                  label="%s, %d samples" % (corner, len(angles[corner])))
        right.hist(cycles[corner], bins=16, range=(42, 58), alpha=0.55, color=COLOURS[corner],
                   label="%s, %d buffers" % (corner, len(cycles[corner])))
    left.set_xlabel("quadrature error, worse of both tank swings (deg)")
    left.set_title("I/Q divider, untrimmed, limit 2 deg", fontsize=10)
    right.set_xlabel("duty cycle before trim (%)")
    right.set_title("Output buffers, before trim", fontsize=10)
    for axes in (left, right):
        axes.set_ylabel("samples")
        axes.legend(fontsize=8)
        axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "run %s" % args.run, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.out, dpi=90)
    print("wrote %s" % args.out)


if __name__ == "__main__":
    sys.exit(main())
