# ----------------------------------------------------------------------------
# test_rawfile.py  ngspice raw reader on real and damaged files
# ----------------------------------------------------------------------------
import re
import struct

import numpy as np
import pytest

from azote.rawfile import RawFileError, read

FORMATS = ["binary", "ascii"]


def data_start(blob):
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in blob:
            return blob.index(marker) + len(marker)
    raise AssertionError("no data marker")


def damaged(tmp_path, source, blob):
    path = tmp_path / ("damaged_" + source.name)
    path.write_bytes(blob)
    return path


# ----------------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["skew", "duty", "spur", "plots"])
@pytest.mark.parametrize("filetype, marker", [("binary", b"\nBinary:\n"), ("ascii", b"\nValues:\n")])
def test_cases_run_in_both_forms(simulate, case, filetype, marker):
    assert marker in simulate(case, filetype).read_bytes()


def test_binary_and_ascii_agree(simulate):
    binary = read(simulate("skew", "binary"))
    ascii = read(simulate("skew", "ascii"))

    assert binary.plot == ascii.plot == "Transient Analysis"
    assert binary.names == ascii.names
    assert binary.names[:3] == ["time", "v(sref)", "v(slag)"]
    assert "i(vref)" in binary.names
    assert len(binary) == len(ascii) > 1000
    for name in binary.names:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-24)
    assert binary.time[0] == 0.0
    assert binary.time[-1] == pytest.approx(12e-9)


@pytest.mark.parametrize("filetype", FORMATS)
def test_operating_point_values(simulate, filetype):
    raw = read(simulate("plots", filetype), plot="operating point")

    assert raw.plot == "Operating Point"
    assert len(raw) == 1
    assert raw["v(vdd)"][0] == pytest.approx(1.2)
    assert raw["v(xdut.n1)"][0] == pytest.approx(0.9)
    assert raw["v(out)"][0] == pytest.approx(0.6)
    assert raw["I(VDD)"][0] == pytest.approx(-0.3e-3)
    with pytest.raises(KeyError):
        raw.time


@pytest.mark.parametrize("filetype", FORMATS)
def test_plot_chosen_by_name(simulate, filetype):
    path = simulate("plots", filetype)

    raw = read(path, plot="transient")
    assert raw.plot == "Transient Analysis"
    assert raw.time[-1] == pytest.approx(5e-9)

    # ngspice writes the AC plot first in this file, and it is complex
    with pytest.raises(RawFileError, match="complex"):
        read(path)
    with pytest.raises(RawFileError, match="complex"):
        read(path, plot="ac")
    with pytest.raises(RawFileError, match="Transient Analysis"):
        read(path, plot="noise")


def test_missing_vector_is_named(simulate):
    raw = read(simulate("skew"))
    with pytest.raises(KeyError) as error:
        raw["v(nothere)"]
    assert "v(nothere)" in str(error.value)
    assert "v(ref)" in str(error.value)
    assert "v(ref)" in raw
    assert "v(nothere)" not in raw


# ----------------------------------------------------------------------------
# Truncated files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("filetype", FORMATS)
@pytest.mark.parametrize("where", ["middle", "one value short", "last byte"])
def test_truncated_file_is_refused(simulate, tmp_path, filetype, where):
    source = simulate("skew", filetype)
    blob = source.read_bytes()
    start = data_start(blob)
    cut = {"middle": start + (len(blob) - start) // 2 + 3,
           "one value short": len(blob) - 8,
           "last byte": len(blob) - 1}[where]

    with pytest.raises(RawFileError):
        read(damaged(tmp_path, source, blob[:cut]))


@pytest.mark.parametrize("filetype", FORMATS)
def test_truncated_later_plot_is_refused(simulate, tmp_path, filetype):
    source = simulate("plots", filetype)
    blob = source.read_bytes()

    with pytest.raises(RawFileError):
        read(damaged(tmp_path, source, blob[:len(blob) - 40]), plot="operating point")


@pytest.mark.parametrize("filetype", FORMATS)
def test_interrupted_run_is_refused(simulate, tmp_path, filetype):
    """A killed ngspice run leaves 'No. Points: 0' above whatever data it had written."""
    source = simulate("skew", filetype)
    blob = re.sub(rb"No\. Points: *\d+", b"No. Points: 0", source.read_bytes(), count=1)

    with pytest.raises(RawFileError, match="points 0"):
        read(damaged(tmp_path, source, blob))


@pytest.mark.parametrize("filetype", FORMATS)
def test_data_longer_than_header_is_refused(simulate, tmp_path, filetype):
    source = simulate("skew", filetype)
    blob = source.read_bytes()
    points = int(re.search(rb"No\. Points: *(\d+)", blob).group(1))
    blob = re.sub(rb"No\. Points: *\d+", b"No. Points: %d" % (points // 2), blob, count=1)

    with pytest.raises(RawFileError, match="does not count" if filetype == "binary" else "values"):
        read(damaged(tmp_path, source, blob))


# ----------------------------------------------------------------------------
# Garbled, empty and missing files
# ----------------------------------------------------------------------------

GARBLES = {
    "no variable count": (rb"No\. Variables: *\d+\n", b""),
    "no point count":    (rb"No\. Points: *\d+ *\n", b""),
    "count not a number": (rb"No\. Points: *\d+", b"No. Points: many"),
    "no variables line": (rb"Variables:\n\t0", b"\t0"),
    "line without colon": (rb"Flags: real", b"Flags real"),
    "variable misnumbered": (rb"\t1\tv\(sref\)", b"\t7\tv(sref)"),
    "fewer variables":   (rb"\t1\tv\(sref\)\tvoltage\n", b""),
    "unknown data form": (rb"(Binary|Values):\n", b"Data:\n"),
}


@pytest.mark.parametrize("filetype", FORMATS)
@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_header_is_refused(simulate, tmp_path, filetype, garble):
    source = simulate("skew", filetype)
    pattern, replacement = GARBLES[garble]
    blob, count = re.subn(pattern, replacement, source.read_bytes(), count=1)
    assert count == 1

    with pytest.raises(RawFileError):
        read(damaged(tmp_path, source, blob))


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"])
def test_empty_file_is_refused(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        read(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read(tmp_path / "absent.raw")


def test_text_that_is_not_a_raw_file_is_refused(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("Clock pairs of known skew\nvref sref 0 1.2\n.end\n")
    with pytest.raises(RawFileError):
        read(path)


# ----------------------------------------------------------------------------
# Bad values
# ----------------------------------------------------------------------------

def edit_value(blob, filetype, point, variable, value):
    """Put value in place of one sample of a real plot with the given number of variables."""
    count = int(re.search(rb"No\. Variables: *(\d+)", blob).group(1))
    start = data_start(blob)
    if filetype == "binary":
        at = start + 8 * (point * count + variable)
        return blob[:at] + struct.pack("<d", value) + blob[at + 8:]

    lines = blob[start:].split(b"\n")
    row = point * count + variable
    head, _, _ = lines[row].rpartition(b"\t")
    lines[row] = head + b"\t" + repr(value).encode()
    return blob[:start] + b"\n".join(lines)


@pytest.mark.parametrize("filetype", FORMATS)
def test_nan_is_refused(simulate, tmp_path, filetype):
    source = simulate("skew", filetype)
    blob = edit_value(source.read_bytes(), filetype, point=100, variable=2, value=float("nan"))

    with pytest.raises(RawFileError, match="NaN"):
        read(damaged(tmp_path, source, blob))


@pytest.mark.parametrize("filetype", FORMATS)
def test_time_running_backwards_is_refused(simulate, tmp_path, filetype):
    source = simulate("skew", filetype)
    raw = read(source)
    blob = edit_value(source.read_bytes(), filetype, point=100, variable=0,
                      value=float(raw.time[98]))

    with pytest.raises(RawFileError, match="backwards"):
        read(damaged(tmp_path, source, blob))


@pytest.mark.parametrize("filetype", FORMATS)
def test_value_edit_alone_reads_back(simulate, tmp_path, filetype):
    """The editing helper itself must leave a readable file when the value is sound."""
    source = simulate("skew", filetype)
    blob = edit_value(source.read_bytes(), filetype, point=100, variable=2, value=0.123)

    raw = read(damaged(tmp_path, source, blob))
    assert raw["v(slag)"][100] == 0.123
