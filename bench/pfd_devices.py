#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfd_devices.py  static phase error of each detector and pump device
# ----------------------------------------------------------------------------
import argparse
import copy
import fnmatch
import math
import os
import queue
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path[:0] = [str(BENCH.parent), str(BENCH)]
from azote.pump import charges, pump_run, static_error  # noqa: E402
from azote.spice import Corner, SimulationError, run  # noqa: E402
from pfdcp import (LOOP_CODE, MEASURE, START_V, deck, held_skews, point,  # noqa: E402
                   timing_delay)

CELLS = ("pfd", "cp")
WORKERS = 2
SUFFIX = "_offset"
PARAMETERS = ("delvto", "factuo", "l", "w")

# Each offset enters the copied subcircuit through one of these parameters
OFFSET_NAMES = {"delvto": "offset_vt", "factuo": "offset_uo", "l": "offset_l", "w": "offset_w"}

# The switched copy of the first device of each kit model, with every offset
# at zero, must give the nominal error to within this, or the copy is not the
# kit's subcircuit.
COPY_TOLERANCE_PS = 0.01

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)


# ============================================================================
# Netlist
# ============================================================================
class Device:
    def __init__(self, path, model, width, length, multiplier):
        self.path = path
        self.model = model
        self.width = width
        self.length = length
        self.multiplier = multiplier

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def family(self):
        """The kit's model family (lv or hv) and polarity (nmos or pmos)."""
        _, family, polarity = self.model.split("_")
        return family, polarity


def kit_model(name):
    match = re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", name, re.I)
    return match.group(0).lower() if match else None


def number(text):
    """A SPICE number with its scale suffix; anything else raises."""
    match = NUMBER.match(text.strip().strip("'{}"))
    if not match:
        raise SimulationError("not a number: %s" % text)
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1)


def logical_lines(text):
    """Lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError("continuation with no line before it: %s" % raw)
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(lines):
    """(first, last) line index of every subcircuit, by lower-case name."""
    found = {}
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None or len(words) < 2:
                raise SimulationError("unbalanced .subckt at: %s" % line)
            start = index
        elif keyword == ".ends":
            if start is None:
                raise SimulationError("unbalanced .ends at: %s" % line)
            found[lines[start].split()[1].lower()] = (start, index)
            start = None
    if start is not None:
        raise SimulationError("no .ends after: %s" % lines[start])
    return found


def split_instance(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    positional = [w for w in words if "=" not in w]
    named = [w for w in words if "=" in w]
    if len(positional) < 2 or words[:len(positional)] != positional:
        raise SimulationError("can't read instance: %s" % line)
    parameters = {}
    for word in named:
        key, _, value = word.partition("=")
        if not key or not value:
            raise SimulationError("can't read parameter %s in: %s" % (word, line))
        parameters[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], parameters


def mos_devices(lines, cells=CELLS):
    """Every kit MOS instance below the named cells, hierarchy followed."""
    table = subcircuits(lines)
    devices = []

    def walk(cell, path, depth):
        if depth > 20:
            raise SimulationError("subcircuit nesting too deep at %s" % ".".join(path))
        first, last = table[cell]
        for line in lines[first + 1:last]:
            if line[0].lower() != "x":
                continue
            name, _, model, parameters = split_instance(line)
            if kit_model(model):
                if "w" not in parameters or "l" not in parameters:
                    raise SimulationError("no w or l on %s" % line)
                devices.append(Device(path + [name], kit_model(model),
                                      number(parameters["w"]), number(parameters["l"]),
                                      number(parameters.get("m", "1"))))
            elif model.lower() in table:
                if number(parameters.get("m", "1")) != 1:
                    raise SimulationError("m on a subcircuit of the project: %s" % line)
                walk(model.lower(), path + [name], depth + 1)

    for cell in cells:
        if cell.lower() not in table:
            raise SimulationError("no subcircuit %s in the netlist" % cell)
        before = len(devices)
        walk(cell.lower(), [cell], 0)
        if len(devices) == before:
            raise SimulationError("no kit MOS instance in %s" % cell)
    return devices


def switched(lines, path, model, offsets):
    """The netlist with the device at path on the offset copy of model.
    Each subcircuit on the way down gets a copy of its own, so no other
    instance of it moves."""
    lines = list(lines)
    table = subcircuits(lines)
    cell = path[0].lower()
    for depth, name in enumerate(path[1:], 1):
        first, last = table[cell]
        for index in range(first + 1, last):
            if lines[index].split()[0].lower() == name.lower():
                break
        else:
            raise SimulationError("no instance %s in %s" % (name, cell))
        words = lines[index].split()
        _, nets, target, _ = split_instance(lines[index])
        position = 1 + len(nets)
        if depth == len(path) - 1:
            if kit_model(target) != model:
                raise SimulationError("%s is %s, not %s" % (".".join(path), target, model))
            words[position] = model + SUFFIX
            words += ["%s=%.6g" % (OFFSET_NAMES[key], offsets.get(key, 0)) for key in PARAMETERS]
            lines[index] = " ".join(words)
            return lines
        copied = "%s%s%d" % (target.lower(), SUFFIX, depth)
        source_first, source_last = table[target.lower()]
        header = lines[source_first].split()
        header[1] = copied
        block = [" ".join(header)] + lines[source_first + 1:source_last] + [".ends " + copied]
        words[position] = copied
        lines[index] = " ".join(words)
        table[copied] = (len(lines), len(lines) + len(block) - 1)
        lines += block
        cell = copied
    raise SimulationError("path %s names no device" % ".".join(path))


# ============================================================================
# Kit models
# ============================================================================
def model_sections(header):
    """Folder and section of each kit MOS corner library that a header calls."""
    found = {}
    for line in header.splitlines():
        match = re.match(r"^\s*\.lib\s+\"?(\S+?cornerMOS(lv|hv)\.lib)\"?\s+(\S+)", line, re.I)
        if match:
            found[match.group(2).lower()] = (Path(match.group(1)).parent, match.group(3).lower())
    for family in ("lv", "hv"):
        if family not in found:
            raise SimulationError("the header calls no cornerMOS%s.lib" % family)
        section = found[family][1]
        if not re.fullmatch(r"mos_(tt|ss|ff|sf|fs)", section):
            raise SimulationError("section %s of cornerMOS%s.lib is not a plain corner; the "
                                  "offsets must go on the models without mismatch"
                                  % (section, family))
    return {family: folder for family, (folder, _) in found.items()}


def kit_sigmas(text, family):
    """One-sigma mismatch constants of a kit family: delvto and factuo per um
    of the square root of the gate area, w and l absolute in m."""
    found = {}
    for match in re.finditer(r"^\s*\.param\s+sg13g2_%s_(nmos|pmos)_(delvto|factuo|dw|dl)_mm"
                             r"\s*=\s*(\S+)" % family, text, re.I | re.M):
        found.setdefault(match.group(1).lower(), {})[match.group(2).lower()] = \
            number(match.group(3))
    for polarity in ("nmos", "pmos"):
        missing = {"delvto", "factuo", "dw", "dl"} - set(found.get(polarity, {}))
        if missing:
            raise SimulationError("no %s mismatch of sg13g2_%s_%s in the kit"
                                  % (", ".join(sorted(missing)), family, polarity))
    return found


def offsets(device, sigmas):
    """One sigma of each parameter, alone, for one device."""
    family, polarity = device.family
    sigma = sigmas[family][polarity]
    area = device.multiplier * device.width * device.length * 1e12
    if area <= 0:
        raise SimulationError("%s has no gate area" % device.name)
    return {"delvto": sigma["delvto"] / math.sqrt(area),
            "factuo": sigma["factuo"] / math.sqrt(area),
            "l": sigma["dl"],
            "w": sigma["dw"]}


def offset_subcircuit(text, name, folder):
    """The kit's subcircuit name from a model file, renamed, with the offsets
    as parameters and its includes made absolute."""
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*" % re.escape(name), text,
                      re.I | re.M | re.S)
    if not match:
        raise SimulationError("no subcircuit %s in the kit's model file" % name)
    block = match.group(0)
    devices = len(re.findall(r"^\s*N\S+\s", block, re.M))
    if devices == 0:
        raise SimulationError("no device in the kit's %s" % name)

    rules = [(r"^(\s*\+\s*)w\s*=\s*w\s*$", r"\1w='w+offset_w'"),
             (r"^(\s*\+\s*)l\s*=\s*l\s*$", r"\1l='l+offset_l'"),
             (r"^(\s*\+\s*)delvto\s*=\s*0\s*$", r"\1delvto=offset_vt"),
             (r"^(\s*\+\s*)factuo\s*=\s*1\s*$", r"\1factuo='1+offset_uo'")]
    for pattern, replacement in rules:
        block, count = re.subn(pattern, replacement, block, flags=re.M)
        if count != devices:
            raise SimulationError("%s: %d of %d devices match %s" % (name, count, devices, pattern))

    def absolute(found):
        path = Path(found.group(2).strip("\"'"))
        return "%s%s" % (found.group(1), path if path.is_absolute() else folder / path)

    block, count = re.subn(r"^(\s*\.include\s+)(\S+)", absolute, block, flags=re.M | re.I)
    if count == 0:
        raise SimulationError("%s includes no parameter file" % name)

    head, _, rest = block.partition("\n")
    words = head.split()
    words[1] = name + SUFFIX
    parameters = " ".join("%s=0" % OFFSET_NAMES[key] for key in PARAMETERS)
    return "%s\n+ %s\n%s\n" % (" ".join(words), parameters, rest)


# ============================================================================
# Figures
# ============================================================================
def root_sum_square(values):
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise SimulationError("can't sum %s" % values)
    return math.sqrt(sum(v * v for v in values))


def device_table(nominal, errors):
    """(name, model, errors less the nominal by parameter, total), largest
    total first."""
    rows = []
    for (name, model), by_parameter in errors.items():
        shifts = {key: by_parameter[key] - nominal for key in PARAMETERS}
        rows.append((name, model, shifts, root_sum_square(shifts.values())))
    return sorted(rows, key=lambda row: (-row[3], row[0]))


def table_text(rows):
    lines = ["%-22s %-13s %10s %10s %10s %10s %10s"
             % (("device", "model") + tuple(p + "_ps" for p in PARAMETERS) + ("sigma_ps",))]
    for name, model, shifts, total in rows:
        lines.append("%-22s %-13s %s %10.3f"
                     % (name, model, " ".join("%10.3f" % shifts[p] for p in PARAMETERS), total))
    return "\n".join(lines)


# ============================================================================
# Runs
# ============================================================================
def point_error(corner, netlist, name, folder, current, delay, code=LOOP_CODE, level=START_V):
    """Static error in ps of the point deck at a code and level, by default the loop's.
    delay places fb, as pfdcp's timing deck gives it."""
    variant = copy.copy(corner)
    variant.netlist = netlist
    cycles = point(level)
    measured = ["z%d" % n for n in range(MEASURE)]
    text = run(deck(variant, cycles, code, delay=delay), name, folder)
    return static_error(charges(text, measured), current, held_skews(text, cycles, measured))


def file_name(*parts):
    return re.sub(r"[^A-Za-z0-9]+", "_", "_".join(parts)).strip("_").lower()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--device", default="*",
                        help="offset only the devices whose path matches this pattern")
    parser.add_argument("--code", type=int, default=LOOP_CODE, help="pump code of the point deck")
    parser.add_argument("--level", type=float, default=START_V, help="vctrl of the point deck")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes at once")
    options = parser.parse_args()
    if not 0 <= options.code <= 15 or not 0.3 <= options.level <= 0.9 or options.workers < 1:
        raise SimulationError("code %d, level %g V or workers %d out of range"
                              % (options.code, options.level, options.workers))

    corner = Corner()
    begin = os.times()
    wall = time.time()

    # kit subcircuits with offsets
    folders = model_sections(corner.header.read_text())
    lines = logical_lines(corner.netlist.read_text())
    devices = [d for d in mos_devices(lines)
               if fnmatch.fnmatch(d.name.lower(), options.device.lower())]
    if not devices:
        raise SimulationError("no device matches %s" % options.device)
    sigmas = {}
    models = []
    for family in ("lv", "hv"):
        folder = folders[family]
        sigmas[family] = kit_sigmas((folder / ("sg13g2_mos%s_mismatch.lib" % family)).read_text(),
                                    family)
        text = (folder / ("sg13g2_mos%s_mod.lib" % family)).read_text()
        for polarity in ("nmos", "pmos"):
            models.append(offset_subcircuit(text, "sg13_%s_%s" % (family, polarity), folder))
    library = corner.dir / "offset_models.spice"
    library.write_text("\n".join(models))
    lines.append(".include %s" % library)

    # nominal
    point_at = dict(code=options.code, level=options.level)
    currents, _ = pump_run(corner, options.level, [options.code])
    current = sum(currents[options.code]) / 2
    delay = timing_delay(corner)
    nominal = point_error(corner, corner.netlist, "nominal", corner.dir, current, delay, **point_at)

    # one deck a device and parameter, the first of each model also at zero
    jobs = []
    checked = set()
    for device in devices:
        if device.model not in checked:
            checked.add(device.model)
            jobs.append((device, "zero", {}))
        for key, value in offsets(device, sigmas).items():
            jobs.append((device, key, {key: value}))

    slots = queue.Queue()
    for worker in range(options.workers):
        slots.put(corner.dir / ("worker%d" % worker))

    def simulate(job):
        device, key, offset = job
        name = file_name(device.name, key)
        folder = slots.get()
        try:
            netlist = folder / (name + "_cells.spice")
            folder.mkdir(parents=True, exist_ok=True)
            netlist.write_text("\n".join(switched(lines, device.path, device.model, offset)) + "\n")
            return point_error(corner, netlist, name, folder, current, delay, **point_at)
        finally:
            slots.put(folder)

    with ThreadPoolExecutor(options.workers) as pool:
        futures = [pool.submit(simulate, job) for job in jobs]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    errors = {}
    drift = 0
    for (device, key, _), error in zip(jobs, results):
        if key == "zero":
            if abs(error - nominal) > COPY_TOLERANCE_PS:
                raise SimulationError("the offset copy of %s at zero moves the error by %.4f ps"
                                      % (device.model, error - nominal))
            drift = max(drift, abs(error - nominal))
            continue
        errors.setdefault((device.name, device.model), {})[key] = error

    rows = device_table(nominal, errors)
    table = table_text(rows)
    (corner.dir / "devices.txt").write_text(table + "\n")
    print(table)
    print("code = %d" % options.code)
    print("level_v = %.3f" % options.level)
    print("current_ua = %.3f" % current)
    print("nominal_spe_ps = %.3f" % nominal)
    print("copy_drift_ps = %.4f" % drift)
    print("devices = %d" % len(rows))
    print("power_sum_ps = %.3f" % root_sum_square(row[3] for row in rows))
    for cell in CELLS:
        totals = [row[3] for row in rows if row[0].split(".")[0] == cell]
        if totals:
            print("power_sum_%s_ps = %.3f" % (cell, root_sum_square(totals)))
    end = os.times()
    print("decks = %d" % (len(jobs) + 2))
    print("cpu_s = %.1f" % (end.children_user + end.children_system
                            - begin.children_user - begin.children_system))
    print("wall_s = %.1f" % (time.time() - wall))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError, OSError) as exc:
        print("pfd_devices: %s" % exc, file=sys.stderr)
        sys.exit(1)
