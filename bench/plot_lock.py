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
DEFAULT = ROOT / "build/signoff/azote.sim.loop/spec/loop/typ"
LOCK_LIMIT_PS = 25


def trace(path):
    with open(path) as handle:
        description = handle.readline().lstrip("# ").strip()
    data = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    if data.shape[0] < 2:
        raise ValueError("%s holds fewer than two points" % path)
    return description, data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=str(DEFAULT),
                        help="run folder holding lock_vctrl.csv and lock_skew.csv")
    parser.add_argument("--out", default=str(ROOT / "doc/lock_transient.png"))
    args = parser.parse_args()

    folder = Path(args.folder)
    description, vctrl = trace(folder / "lock_vctrl.csv")
    _, skew = trace(folder / "lock_skew.csv")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.0), dpi=110)
    upper.plot(vctrl[:, 0], vctrl[:, 1], color="tab:blue", linewidth=0.8)
    upper.set_ylabel("vctrl, cycle mean (V)")
    upper.grid(True, linewidth=0.3)

    lower.plot(skew[:, 0], skew[:, 1], ".-", color="tab:red", markersize=2, linewidth=0.6)
    for level in (-LOCK_LIMIT_PS, LOCK_LIMIT_PS):
        lower.axhline(level, color="grey", linestyle="--", linewidth=0.6)
    lower.set_ylabel("skew fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)

    figure.suptitle("Lock run: %s" % description.split(";")[0], fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print("wrote %s" % args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print("plot_lock: %s" % exc, file=sys.stderr)
        sys.exit(1)
