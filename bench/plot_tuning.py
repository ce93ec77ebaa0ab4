#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py  tuning curves of the 32 bands from range.csv
# ----------------------------------------------------------------------------
import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/azote.sim.range/spec/range/typ"
TARGETS_GHZ = (12.4992, 13.1008)


def read(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if len(curves) != 32 or any(len(points) < 2 for points in curves.values()):
        raise ValueError("%s does not hold two points for each of 32 bands" % path)
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--csv", type=Path, default=RUN / "range.csv")
    parser.add_argument("--run", default="signoff sim signoff/azote.toml range --corner typ")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/tuning_curves.png")
    args = parser.parse_args()

    try:
        curves = read(args.csv)
    except (OSError, ValueError, KeyError) as error:
        print("plot_tuning: %s" % error, file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    colours = plt.get_cmap("viridis")
    for band, points in curves.items():
        volts, ghz = zip(*points)
        axes.plot(volts, ghz, color=colours(band / 31), linewidth=1)
        axes.annotate(str(band), (volts[-1], ghz[-1]), fontsize=5, xytext=(2, -2),
                      textcoords="offset points")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="black", linewidth=0.6, linestyle="--")

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_xlim(0.28, 0.95)
    axes.grid(linewidth=0.3)
    axes.set_title("Tuning curves, bands 0 to 31, schematic, typical corner", fontsize=9)
    figure.text(0.01, 0.01, "run: %s (straight lines between the window ends; dashed: "
                "12.4992 and 13.1008 GHz)" % args.run, fontsize=5.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print("wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
