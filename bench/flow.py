#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  azote_logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = Path("ihp-sg13g2") / "azote_logic" / "base"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError("%s is not a number: %r" % (what, text)) from None
    if not math.isfinite(value):
        raise FlowError("%s is %s" % (what, text))
    return value


def corner_slack(path):
    """Worst setup and hold slack of each corner, in ns, from the final stage's report."""
    if not path.is_file():
        raise FlowError("missing report %s" % path)
    slack = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("setup_ns", "hold_ns"):
            raise FlowError("unparsed line in %s: %r" % (path.name, line))
        key = (fields[0], fields[1][:-3])
        if key in slack:
            raise FlowError("%s %s appears twice in %s" % (key + (path.name,)))
        slack[key] = number(fields[2], "%s %s slack" % key)
    missing = [" ".join(key) for key in
               ((corner, check) for corner in CORNERS for check in ("setup", "hold"))
               if key not in slack]
    if missing:
        raise FlowError("%s lacks %s" % (path.name, ", ".join(missing)))
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def metric(path, key, kind=float):
    if not path.is_file():
        raise FlowError("missing metrics %s" % path)
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise FlowError("garbled metrics %s: %s" % (path.name, exc)) from None
    if key not in metrics:
        raise FlowError("%s has no %s" % (path.name, key))
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError("%s in %s is not a number: %r" % (key, path.name, value))
    if kind is int and value != int(value):
        raise FlowError("%s in %s is not a count: %r" % (key, path.name, value))
    return kind(number(str(value), key))


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_flow(work, cores):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        missing.append("FLOW_HOME")
    if missing:
        raise FlowError("missing: %s" % ", ".join(missing))

    # Stale results from an earlier run must never be read as this run's
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               "DESIGN_CONFIG=%s" % CONFIG, "WORK_HOME=%s" % work]
    environment = dict(os.environ, NUM_CORES=str(cores), TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        raise FlowError("the flow exited %d, see %s" % (done.returncode, work / "flow.log"))


def main():
    parser = argparse.ArgumentParser(description="azote_logic through the stock OpenROAD flow")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    work = folder / "orfs"
    started = time.monotonic()
    run_flow(work, args.cores)
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors", int)
    cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell", int)
    area = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
    core = metric(logs / "6_report.json", "finish__design__core__area")
    slack = corner_slack(reports / "6_corner_slack.rpt")

    print("flow run in %s" % work)
    print("cells = %d" % cells)
    print("cell_area_um2 = %.0f" % area)
    print("core_area_um2 = %.0f" % core)
    for corner in CORNERS:
        print("setup_slack_%s_ns = %.3f" % (corner, slack[(corner, "setup")]))
        print("hold_slack_%s_ns = %.3f" % (corner, slack[(corner, "hold")]))
    print("cpu_s = %.0f" % (usage.ru_utime + usage.ru_stime))
    print("wall_s = %.0f" % wall)
    print("route_violations = %d" % violations)
    print("setup_slack_ns = %.3f" % worst(slack, "setup"))
    print("hold_slack_ns = %.3f" % worst(slack, "hold"))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as exc:
        print("flow failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
