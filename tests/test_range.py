# ----------------------------------------------------------------------------
# test_range.py  tuning-range measurements on known tables
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import range as sweep  # noqa: E402
from azote import spice  # noqa: E402

BASE_GHZ = 11.5
STEP_GHZ = 0.08
SLOPE    = 0.4


def curve(band, volts=sweep.WINDOW, base=BASE_GHZ, step=STEP_GHZ, slope=SLOPE):
    return [base + band * step + slope * (vctrl - sweep.WINDOW[0]) for vctrl in volts]


def table(volts=sweep.WINDOW, **kwargs):
    """32 parallel bands: 80 MHz apart, 0.4 GHz/V, 3 band steps across the window."""
    return [{"band": band, "vctrl": list(volts), "ghz": curve(band, volts, **kwargs),
             "swing": [0.9] * len(volts)} for band in range(sweep.BANDS)]


def log_of(table_rows):
    lines = ["Circuit: range sweep", "No. of Data Rows : 1468"]
    for row in table_rows:
        for vctrl, ghz, swing in zip(row["vctrl"], row["ghz"], row["swing"]):
            name = sweep.point_name(row["band"], vctrl)
            lines.append("f_%s = %.10e" % (name, ghz * 1e9))
            lines.append("s_%s = %.10e" % (name, swing))
    return "\n".join(lines) + "\n"


def names_of(table_rows):
    return sweep.count_names([sweep.point_name(row["band"], vctrl)
                              for row in table_rows for vctrl in row["vctrl"]])


# ----------------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------------

def test_log_gives_the_table_back():
    rows = table()
    found = sweep.read_figures(log_of(rows), names_of(rows))
    back = sweep.tuning(found)

    assert back[0]["ghz"] == pytest.approx([11.5, 11.74])
    assert back[31]["ghz"] == pytest.approx([11.5 + 31 * 0.08, 11.74 + 31 * 0.08])
    assert back[7]["swing"] == [0.9, 0.9]


@pytest.mark.parametrize("line", [
    "alterparm: no such command available in ngspice",
    "Error: no such vector ta",
    " meas tran tb when v(tankp)=v(tankn) cross=48 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-9",
])
def test_log_with_an_ngspice_error_fails(line):
    rows = table()
    with pytest.raises(spice.SimulationError):
        sweep.read_figures(log_of(rows) + line + "\n", names_of(rows))


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_figure_that_is_not_a_number_fails(value):
    rows = table()
    text = log_of(rows).replace("f_b05v900 = ", "f_b05v900 = %s\nold = " % value)
    with pytest.raises(spice.SimulationError):
        sweep.read_figures(text, names_of(rows))


def test_missing_figure_fails():
    rows = table()
    text = "\n".join(line for line in log_of(rows).splitlines()
                     if not line.startswith("f_b17v300"))
    with pytest.raises(spice.SimulationError, match="f_b17v300"):
        sweep.read_figures(text, names_of(rows))


@pytest.mark.parametrize("garbled", ["f_b09v300 = 1.21.5e10", "f_b09v300 = 12.2 GHz",
                                     "f_b09v300 =", "f_b09v3"])
def test_garbled_figure_fails(garbled):
    rows = table()
    lines = [garbled if line.startswith("f_b09v300 ") else line
             for line in log_of(rows).splitlines()]
    with pytest.raises(spice.SimulationError):
        sweep.read_figures("\n".join(lines) + "\n", names_of(rows))


def test_truncated_log_fails():
    rows = table()
    text = log_of(rows)
    with pytest.raises(spice.SimulationError):
        sweep.read_figures(text[:len(text) // 2], names_of(rows))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_figures_of_parallel_bands():
    result = sweep.summary(table())

    assert result["fmin_ghz"] == pytest.approx(11.5)
    assert result["fmax_ghz"] == pytest.approx(11.5 + 31 * 0.08 + 0.24)
    assert result["overlap_min_pct"] == pytest.approx(200)
    assert result["span_min_steps"] == pytest.approx(3)
    assert sweep.band_steps(table()) == pytest.approx([0.08] * 31)


def test_overlap_follows_the_step():
    # the same varactor with bands twice as far apart: 0.24 GHz span, 0.16 GHz step
    result = sweep.summary(table(step=0.16))
    assert result["overlap_min_pct"] == pytest.approx(50)
    assert result["span_min_steps"] == pytest.approx(1.5)


def test_gap_between_bands_is_a_negative_overlap():
    result = sweep.summary(table(step=0.3))
    assert result["overlap_min_pct"] == pytest.approx(-20)


def test_band_below_its_neighbour_fails():
    rows = table()
    rows[12]["ghz"] = [ghz - 0.2 for ghz in rows[12]["ghz"]]
    with pytest.raises(spice.SimulationError, match="band 12"):
        sweep.band_steps(rows)


def test_swing_below_the_floor_fails():
    rows = table()
    rows[30]["swing"] = [0.9, 0.00004]
    with pytest.raises(spice.SimulationError, match="did not oscillate"):
        sweep.summary(rows)


# ----------------------------------------------------------------------------
# Worst and extreme picks, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("narrow, wide", [(3, 20), (20, 3)])
def test_least_overlap_is_kept(narrow, wide):
    rows = table()
    for band in range(narrow + 1, sweep.BANDS):
        rows[band]["ghz"] = [ghz + 0.04 for ghz in rows[band]["ghz"]]
    for band in range(wide + 1, sweep.BANDS):
        rows[band]["ghz"] = [ghz - 0.02 for ghz in rows[band]["ghz"]]
    result = sweep.summary(rows)

    # 0.12 GHz step with 0.12 GHz overlap, and 0.06 GHz step with 0.18 GHz overlap
    assert result["overlap_band"] == narrow
    assert result["overlap_min_pct"] == pytest.approx(100)


@pytest.mark.parametrize("short, long", [(4, 25), (25, 4)])
def test_least_span_is_kept(short, long):
    rows = table()
    rows[short]["ghz"][-1] -= 0.04
    rows[long]["ghz"][-1] += 0.04
    result = sweep.summary(rows)

    assert result["span_band"] == short
    assert result["span_min_steps"] < 3
    assert result["span_min_steps"] == pytest.approx(min(sweep.spans(rows)))


@pytest.mark.parametrize("left, right", [(0.06, 0.12), (0.12, 0.06)])
def test_span_counts_against_the_larger_step(left, right):
    rows = table()
    for band in range(10, sweep.BANDS):
        rows[band]["ghz"] = [ghz + left - 0.08 for ghz in rows[band]["ghz"]]
    for band in range(11, sweep.BANDS):
        rows[band]["ghz"] = [ghz + right - 0.08 for ghz in rows[band]["ghz"]]
    assert sweep.spans(rows)[10] == pytest.approx(0.24 / 0.12)


def test_range_end_inside_the_table_fails():
    rows = table()
    rows[5]["ghz"][0] = 11.2
    with pytest.raises(spice.SimulationError, match="range ends"):
        sweep.range_ends(rows)

    rows = table()
    rows[29]["ghz"][-1] = 20.0
    with pytest.raises(spice.SimulationError, match="range ends"):
        sweep.range_ends(rows)


@pytest.mark.parametrize("fmin, fmax, low, high", [
    (12.4992, 13.1008, 0.0, 0.0),
    (12.2492, 13.3628, 2.0001, 2.0),
    (12.6242, 12.9698, -1.0001, -1.0),
])
def test_margins_against_the_range_ends(fmin, fmax, low, high):
    assert sweep.margins(fmin, fmax) == pytest.approx((low, high), abs=1e-3)


def test_margins_do_not_swap_the_ends():
    # 2% below the bottom only, the top exactly met
    low, high = sweep.margins(0.98 * 12.4992, 13.1008)
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [(0.45, 0.7, 1), (0.7, 0.45, 0)])
def test_band_nearest_mid_window_is_picked(first, second, expected):
    rows = [{"band": band, "vctrl": [0.3, 0.9], "ghz": [12.0 - SLOPE * (vctrl - 0.3),
                                                        12.0 + SLOPE * (0.9 - vctrl)]}
            for band, vctrl in enumerate((first, second))]
    band, vctrl = sweep.control_for(rows, 12.0)
    assert band == expected
    assert vctrl == pytest.approx((first, second)[expected])


# ----------------------------------------------------------------------------
# Crossing of a measured curve
# ----------------------------------------------------------------------------

VOLTS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
BENT  = [12.00, 12.03, 12.07, 12.12, 12.18, 12.25, 12.33]


@pytest.mark.parametrize("target, expected", [
    (12.00, 0.3), (12.05, 0.45), (12.15, 0.65), (12.33, 0.9),
    (11.97, 0.2), (12.41, 1.0),
])
def test_crossing_between_and_beyond_points(target, expected):
    assert sweep.crossing(VOLTS, BENT, target) == pytest.approx(expected)


def test_falling_curve_fails():
    with pytest.raises(spice.SimulationError, match="falls"):
        sweep.crossing(VOLTS, BENT[:4] + [12.11] + BENT[5:], 12.2)
