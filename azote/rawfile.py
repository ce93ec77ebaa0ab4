# ----------------------------------------------------------------------------
# rawfile.py  ngspice raw file reader, binary and ASCII
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

REQUIRED = ("plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    pass


class Raw:
    """One real-valued plot of an ngspice raw file."""

    def __init__(self, path, plot, names, data):
        self.path = Path(path)
        self.plot = plot
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise KeyError("%s: no vector %r in plot %r (has %s)"
                           % (self.path.name, name, self.plot, ", ".join(self.names)))
        return self.data[:, self.names.index(key)]

    def __contains__(self, name):
        return name.lower() in self.names

    def __len__(self):
        return self.data.shape[0]

    @property
    def time(self):
        return self["time"]


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _line(blob, offset):
    end = blob.find(b"\n", offset)
    if end < 0:
        raise RawFileError("header ends before its data")
    return blob[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _count(header, key):
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError("header line %r is not a count" % header[key]) from None
    if value < 1:
        raise RawFileError("header gives %s %d (an interrupted run leaves 0)" % (key, value))
    return value


def _header(blob, offset):
    header = {}
    while True:
        text, offset = _line(blob, offset)
        key, colon, value = text.partition(":")
        if not colon:
            raise RawFileError("garbled header line %r" % text[:60])
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()

    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawFileError("header lacks %s" % ", ".join(missing))
    count = _count(header, "no. variables")
    points = _count(header, "no. points")

    names = []
    for index in range(count):
        text, offset = _line(blob, offset)
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError("garbled variable line %r" % text[:60])
        names.append(fields[1].lower())

    text, offset = _line(blob, offset)
    form = text.strip().lower()
    if form not in ("binary:", "values:"):
        raise RawFileError("expected Binary: or Values: after the variables, found %r" % text[:60])
    header["complex"] = "complex" in header["flags"].lower()
    return header, names, points, form == "binary:", offset


# ----------------------------------------------------------------------------
# Data blocks
# ----------------------------------------------------------------------------

def _binary(blob, offset, points, count, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(blob) - offset < size:
        raise RawFileError("data block holds %d of %d bytes (truncated)" % (len(blob) - offset, size))
    values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=offset)
    values = values.reshape(points, count, width)
    data = values[:, :, 0] + 1j * values[:, :, 1] if is_complex else values[:, :, 0].copy()
    return data, offset + size


def _ascii(blob, offset, points, count, is_complex):
    end = blob.find(b"\nTitle:", offset)
    end = len(blob) if end < 0 else end + 1
    block = blob[offset:end]

    # A cut inside the last number still leaves the right token count, so the block must end
    # with the newline that ngspice writes after every value.
    if not block.endswith(b"\n"):
        raise RawFileError("data block does not end with a newline (truncated)")
    tokens = block.split()
    if len(tokens) != points * (count + 1):
        raise RawFileError("data block holds %d of %d values (truncated or garbled)"
                           % (len(tokens), points * (count + 1)))

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index).encode() for index in range(points)]:
        raise RawFileError("point numbers in the data block are out of sequence")
    try:
        if is_complex:
            pairs = [[float(part) for part in cell.split(b",")] for cell in table[:, 1:].ravel()]
            pairs = np.array(pairs).reshape(points, count, 2)
            data = pairs[:, :, 0] + 1j * pairs[:, :, 1]
        else:
            data = np.array([float(cell) for cell in table[:, 1:].ravel()]).reshape(points, count)
    except ValueError as exc:
        raise RawFileError("garbled value in the data block: %s" % exc) from None
    return data, end


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _plots(blob):
    offset = 0
    while offset < len(blob):
        header, names, points, is_binary, offset = _header(blob, offset)
        read = _binary if is_binary else _ascii
        data, offset = read(blob, offset, points, len(names), header["complex"])
        yield header, names, data

        rest = blob[offset:].lstrip()
        if rest and not rest.startswith(b"Title:"):
            raise RawFileError("%d bytes follow the data block that the header does not count"
                               % len(rest))
        offset = len(blob) - len(rest)


def read(path, plot=None):
    """Read the first plot of an ngspice raw file, or the plot whose name starts with plot.

    Every plot of the file is checked, so that a file cut short in a later plot is refused too."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError("%s: no such file" % path)
    blob = path.read_bytes()
    if not blob.strip():
        raise RawFileError("%s: empty file" % path)

    try:
        plots = list(_plots(blob))
        found = [item for item in plots
                 if plot is None or item[0]["plotname"].lower().startswith(plot.lower())]
        if not found:
            raise RawFileError("no plot %r (has %s)"
                               % (plot, ", ".join(item[0]["plotname"] for item in plots)))
        header, names, data = found[0]

        if header["complex"]:
            raise RawFileError("plot %r is complex, a real plot is expected" % header["plotname"])
        if not np.all(np.isfinite(data)):
            raise RawFileError("plot %r holds NaN or infinite values" % header["plotname"])
        if "time" in names and np.any(np.diff(data[:, names.index("time")]) < 0):
            raise RawFileError("time axis of plot %r runs backwards" % header["plotname"])
    except RawFileError as exc:
        raise RawFileError("%s: %s" % (path, exc)) from None

    return Raw(path, header["plotname"], names, data)
