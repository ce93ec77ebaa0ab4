#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py  tuning curves of the 32 bands
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "bench/tables/osc_typ.json"
TARGETS_GHZ = (12.4992, 13.1008)
BANDS = 32


def read(path):
    data = json.loads(Path(path).read_text())
    volts, curves = data["vctrl_v"], data["freq_hz"]
    if len(curves) != BANDS or any(len(curve) != len(volts) for curve in curves):
        raise ValueError("%s does not hold %d bands at every vctrl" % (path, BANDS))
    if len(volts) < 7:
        raise ValueError("%s has %d points a band, fewer than 7" % (path, len(volts)))
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/tuning_curves.png")
    args = parser.parse_args()

    try:
        data = read(args.table)
    except (OSError, ValueError, KeyError) as error:
        print("plot_tuning: %s" % error, file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    colours = plt.get_cmap("viridis")
    volts = data["vctrl_v"]
    for band, curve in enumerate(data["freq_hz"]):
        ghz = [hz / 1e9 for hz in curve]
        axes.plot(volts, ghz, color=colours(band / (BANDS - 1)), linewidth=0.9, marker="o",
                  markersize=1.6)
        axes.annotate(str(band), (volts[-1], ghz[-1]), fontsize=5, xytext=(2, -2),
                      textcoords="offset points")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="black", linewidth=0.6, linestyle="--")

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_xlim(0.28, 0.95)
    axes.grid(linewidth=0.3)
    axes.set_title("Tuning curves, bands 0 to 31, %s, %s corner"
                   % (data["source"], data["corner"]), fontsize=9)
    figure.text(0.01, 0.01, "run: %s (%d tank counts a band; dashed: 12.4992 and 13.1008 GHz)"
                % (data["run"]["command"], len(volts)), fontsize=5.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print("wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
