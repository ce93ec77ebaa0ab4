# ----------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ERRORS = ("error", "simulation interrupted", "timestep too small", "doanalyses", "aborted")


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
    for line in text.lower().splitlines():
        if any(word in line for word in ERRORS) and "warning" not in line:
            raise SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
    return text


def figures(text):
    """Every 'name = number' line that a run printed, the last value of a name kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
