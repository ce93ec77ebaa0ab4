#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py  lane-clock phase noise by source
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BAND_HZ = (1e4, 1e8)


def read(path):
    data = json.loads(Path(path).read_text())
    for key in ("run", "source", "lane", "lane_hz", "lane_jitter_ps", "jitter_ps"):
        if key not in data:
            raise ValueError("%s: no %s, so it is not a lane-clock run" % (path, key))
    f = np.asarray(data["frequency_hz"], dtype=float)
    for name, values in [("free_running_oscillator", data["free_running_oscillator"])] + \
            list(data["parts"].items()):
        values = np.asarray(values, dtype=float)
        if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError("%s: %s is not a finite density on the frequency grid" % (path, name))
    return data


def dbc(values):
    # single-sided phase density to SSB dBc/Hz
    return 10 * np.log10(np.maximum(np.asarray(values, dtype=float) / 2, 1e-30))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", type=Path, help="phase_noise.json of a model bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/phase_noise.png")
    args = parser.parse_args()
    try:
        data = read(args.data)
    except (OSError, ValueError, KeyError) as error:
        print("plot_phase_noise: %s" % error, file=sys.stderr)
        sys.exit(1)

    f = np.asarray(data["frequency_hz"])
    total = sum(np.asarray(values) for values in data["parts"].values())
    figure, axes = plt.subplots(figsize=(10, 5))
    axes.semilogx(f, dbc(data["free_running_oscillator"]), color="0.6", linestyle="--",
                  label="oscillator, free running, divided by two")
    for name, values in data["parts"].items():
        axes.semilogx(f, dbc(values), label=name)
    axes.semilogx(f, dbc(total), color="k", linewidth=2, label="total at the lane clock")
    axes.axvspan(*BAND_HZ, color="0.93", zorder=0)
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-180, -40)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise at %.2f GHz (dBc/Hz)" % (data["lane_hz"] / 1e9))
    others = ", ".join("%s %.3f ps" % item for item in sorted(data["lane_jitter_ps"].items()))
    axes.set_title("Lane clock %s, the worse buffer output (%s): model estimate from .noise and "
                   "ISF runs,\n%.3f ps rms over 10 kHz to 100 MHz"
                   % (data["lane"], others, data["jitter_ps"]), fontsize=10)
    folder = args.data.resolve().parent
    if folder.is_relative_to(ROOT):
        folder = folder.relative_to(ROOT)
    footer = "%s, run %s (%s)" % (data["run"], folder, data["source"])
    figure.text(0.01, 0.01, textwrap.fill(footer, 150), fontsize=7)
    axes.grid(True, which="both", color="0.85")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(args.out, dpi=120)
    print("wrote %s" % args.out)


if __name__ == "__main__":
    main()
