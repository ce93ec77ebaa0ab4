# ----------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9.eE+-]+|nan|inf))\s*$",
                    re.I)
ERRORS = ("error", "simulation interrupted", "timestep too small", "doanalyses", "aborted",
          "no such command", "no such variable", "can't evaluate")
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s+\S+\s+(\S+)\b.*\bfailed!?\s*$", re.I)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.name = env.get("SIGNOFF_CORNER", "")
        self.seed = env.get("SIGNOFF_SEED", "")
        self.temp = float(env.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(env.get("SIGNOFF_VDD", "1.2"))
        self.vcc = float(env.get("SIGNOFF_VCC", "2.5"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError("missing %s" % path)

    def preamble(self):
        return ".include %s\n.include %s\n" % (self.header, self.netlist)


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += ["osdi %s" % (PDK / "libs.tech/ngspice/osdi" / name) for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, name, folder, timeout=3600):
    """Run one deck in batch mode and return its standard output.

    Any ngspice error, a non-zero exit or a time-out raises SimulationError, so that a bench
    never reads figures from a run that failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / (name + ".spice")
    path.write_text(deck)
    log = folder / (name + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError("%s: ngspice ran past %d s" % (name, timeout)) from exc
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, done.returncode, log))
    check_log(text, "%s (see %s)" % (name, log))
    return text


def check_log(text, name="ngspice"):
    """Raise on any line of an ngspice log that reports an error or a failed measure."""
    for line in text.splitlines():
        lower = line.lower()
        if any(word in lower for word in ERRORS) and "warning" not in lower:
            raise SimulationError("%s: %s" % (name, line.strip()))
        match = FAILED_MEASURE.match(line)
        if match:
            raise SimulationError("%s: measure %s failed" % (name, match.group(1)))


def figures(text):
    """Every 'name = number' line that a run printed, the last value of a name kept.

    A figure printed as nan or inf raises, because a bench must never pass one on."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SimulationError("figure %s is %s" % (match.group(1), match.group(2)))
            found[match.group(1).lower()] = value
    return found


def require(found, names):
    """The named figures, in order; a missing one raises."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing figures: %s" % ", ".join(missing))
    return [found[name] for name in names]


def print_times(begin, wall):
    """Print the CPU of the ngspice runs since os.times() gave begin, and the
    wall time since time.time() gave wall."""
    end = os.times()
    print("cpu_s = %.1f" % (end.children_user + end.children_system
                            - begin.children_user - begin.children_system))
    print("wall_s = %.1f" % (time.time() - wall))


def bench_main(name, main):
    """Run a command bench's main; a failed simulation or a missing figure
    ends it with exit 1, so that signoff reads no figure from it."""
    try:
        main()
    except (SimulationError, KeyError, ValueError) as exc:
        print("%s: %s" % (name, exc), file=sys.stderr)
        sys.exit(1)
