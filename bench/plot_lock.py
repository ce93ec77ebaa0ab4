#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py  lock transient figure from the loop bench traces
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/lock-corners"
LOCK_LIMIT_PS = 25
LOCK_CYCLES = 16


def trace(path):
    with open(path) as handle:
        description = handle.readline().lstrip("# ").strip()
    data = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    if data.shape[0] < 2:
        raise ValueError("%s holds fewer than two points" % path)
    if not np.all(np.isfinite(data)):
        raise ValueError("%s holds a NaN" % path)
    return description, data


def default_out(corner):
    name = "lock_transient.png" if corner == "typ" else "lock_transient_%s.png" % corner
    return ROOT / "doc" / name


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ", choices=["typ", "slow", "fast"])
    parser.add_argument("folder", nargs="?",
                        help="run folder holding lock_vctrl.csv and lock_skew.csv "
                             "(default: the corner's make lock-corners run)")
    parser.add_argument("--out", help="figure file (default: doc/lock_transient*.png)")
    args = parser.parse_args()

    folder = Path(args.folder or RUNS / args.corner / "spec/loop" / args.corner)
    out = Path(args.out) if args.out else default_out(args.corner)
    description, levels = trace(folder / "lock_vctrl.csv")
    _, skew = trace(folder / "lock_skew.csv")
    if levels.shape[1] < 3:
        raise ValueError("%s has no C1 column" % (folder / "lock_vctrl.csv"))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)

    # Control voltage and C1
    upper.plot(levels[:, 0], levels[:, 1], color="tab:blue", linewidth=0.8, label="vctrl")
    upper.plot(levels[:, 0], levels[:, 2], color="tab:green", linewidth=0.8, label="C1")
    upper.set_ylabel("cycle mean (V)")
    upper.legend(fontsize=7, loc="best")
    upper.grid(True, linewidth=0.3)

    # Skew, with the judged cycles shaded
    lower.plot(skew[:, 0], skew[:, 1], ".-", color="tab:red", markersize=2, linewidth=0.6)
    for level in (-LOCK_LIMIT_PS, LOCK_LIMIT_PS):
        lower.axhline(level, color="grey", linestyle="--", linewidth=0.6)
    if skew.shape[0] > LOCK_CYCLES:
        lower.axvspan(skew[-LOCK_CYCLES, 0], skew[-1, 0], color="grey", alpha=0.15, linewidth=0)
    lower.set_ylabel("skew fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)

    figure.suptitle("Lock run: %s" % description.split(";")[0], fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print("plot_lock: %s" % exc, file=sys.stderr)
        sys.exit(1)
