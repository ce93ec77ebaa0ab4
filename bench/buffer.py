#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buffer.py  cml_buf duty trim search on the duty_det decision
# ----------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azote import clock, rawfile, spice  # noqa: E402

PERIOD = 156.25e-12
DUTY_IN = 0.47

# div2_iq output: 0.26 V peak about vcc - 0.41 V behind its 550 ohm loads
SOURCE_OHM = 550
SOURCE_HIGH = 0.15
SOURCE_LOW = 0.67
EDGE = 25e-12
LANE_LOAD = 150e-15

# One trial starts from the operating point, where the averager sits at full
# scale, so it takes the worst settling step of the detector. dout is read
# after the clk edge at 19.95 ns.
TRIAL = 21e-9
READ = 20.5e-9
STEPS = 6

# Short runs for the output duty: the buffer settles within 1 ns of a code.
FINAL = 4e-9
SHORT = 3e-9
WINDOW_START = 1e-9


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

CIRCUIT = """
* ============================================================================
* Supplies
* ============================================================================
VCCB   vccb   0  {vcc}
VCCD   vccd   0  {vcc}
VCCA   vcca   0  {vcc}
VDD    vdd    0  {vdd}
VCHOP  chopsrc 0 dc 0
RCHOP  chopsrc chop 1k
VCLK   clksrc 0  pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
RCLK   clksrc clk 200

* ============================================================================
* Bias
* ============================================================================
* iptat7 feeds the buffer, the other outputs sink into a 1 V rail.
RBEN   vdd    en  1k
XBIAS  en spare spare spare spare spare spare ibias spare spare spare vcca vdd 0 bias
VSPARE spare  0  1.0

* ============================================================================
* Input from the I/Q divider
* ============================================================================
* Levels, edges and source impedance of div2_iq, with the set duty error.
VINP   sinp   0  pulse(%(low)g %(high)g 0 %(edge)g %(edge)g %(width)g %(period)g)
VINN   sinn   0  pulse(%(high)g %(low)g 0 %(edge)g %(edge)g %(width)g %(period)g)
RINP   sinp   inp  %(source)g
RINN   sinn   inn  %(source)g

* ============================================================================
* Trim bits
* ============================================================================
VT0    st0    0  dc 0
VT1    st1    0  dc 0
VT2    st2    0  dc 0
VT3    st3    0  dc 0
VT4    st4    0  dc 0
VT5    st5    0  dc 0
RT0    st0    trim0  1k
RT1    st1    trim1  1k
RT2    st2    trim2  1k
RT3    st3    trim3  1k
RT4    st4    trim4  1k
RT5    st5    trim5  1k

* ============================================================================
* Buffer, lane loads and detector
* ============================================================================
XBUF   inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vccb vdd 0 cml_buf
CLP    outp   0  %(load)g
CLN    outn   0  %(load)g
XDET   outp outn chop clk dout vccd vdd 0 duty_det

.save v(dout) v(outp) v(outn) i(vccb) i(vccd)
"""


def set_code(name, vdd):
    """Control lines that drive the trim sources from an offset-binary vector (0 to 63)."""
    lines = ["let rest = %s" % name,
             "let bit5 = 1 - floor(rest/32)",
             "let rest = rest - 32*floor(rest/32)"]
    for bit in (4, 3, 2, 1, 0):
        lines += ["let bit%d = floor(rest/%d)" % (bit, 2 ** bit),
                  "let rest = rest - %d*bit%d" % (2 ** bit, bit)]
    for bit in range(6):
        lines += ["let level = %g*bit%d" % (vdd, bit),
                  "alter vt%d dc = $&level" % bit]
    return lines


def search(chop, vdd):
    lines = ["", "* search with chop %s" % ("high" if chop else "low"),
             "alter vchop dc = %g" % (vdd * chop),
             "let found = 0",
             "let weight = 32",
             "repeat %d" % STEPS,
             "let trial = found + weight"]
    lines += set_code("trial", vdd)
    lines += ["tran 1p %g 0 3p" % TRIAL,
              "meas tran decision find v(dout) at=%g" % READ,
              "if decision lt %g" % (vdd / 2),
              "let found = trial",
              "end",
              "let weight = weight/2",
              "end",
              "let code_chop%d = found - 32" % chop,
              "print code_chop%d" % chop]
    return lines


def short_run(name, offset_code, vdd, length):
    lines = ["", "* output at %s" % name, "let trial = %s" % offset_code]
    lines += set_code("trial", vdd)
    lines += ["tran 1p %g 0 2p" % length,
              "write %s.raw v(outp) v(outn) i(vccb) i(vccd)" % name]
    return lines


def search_deck(corner):
    values = {"high": corner.vcc - SOURCE_HIGH, "low": corner.vcc - SOURCE_LOW, "edge": EDGE,
              "width": DUTY_IN * PERIOD - EDGE, "period": PERIOD, "source": SOURCE_OHM,
              "load": LANE_LOAD}
    control = [".control", "let code_chop0 = 0", "let code_chop1 = 0", "let found = 0",
               "let weight = 0", "let trial = 0", "let rest = 0", "let level = 0",
               "let code = 0", "let centre = 0", "let upper = 0", "let lower = 0"]
    control += ["let bit%d = 0" % bit for bit in range(6)]
    control += search(0, corner.vdd) + search(1, corner.vdd)

    # mean of the two searches, rounded up at a half
    control += ["", "let code = floor((code_chop0 + code_chop1 + 1)/2)", "print code",
                "let centre = code + 32"]
    control += short_run("trimmed", "centre", corner.vdd, FINAL)
    control += short_run("untrimmed", "32", corner.vdd, SHORT)

    # four codes either side of the result, kept inside the range
    control += ["let upper = centre + 4", "if upper gt 63", "let upper = 63", "end",
                "let lower = centre - 4", "if lower lt 0", "let lower = 0", "end",
                "print upper lower"]
    control += short_run("above", "upper", corner.vdd, SHORT)
    control += short_run("below", "lower", corner.vdd, SHORT)
    control += short_run("lowest", "0", corner.vdd, SHORT)
    control += short_run("highest", "63", corner.vdd, SHORT)
    control += [".endc", ".end"]
    return ("* buffer trim search\n" + corner.preamble() + CIRCUIT % values
            + "\n".join(control) + "\n")


def detector_deck(corner):
    body = (ROOT / "bench" / "dutydet_tb.spice").read_text().split("\n", 1)[1]
    return "* buffer detector check\n" + corner.preamble() + body


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def output_duty(folder, name):
    raw = rawfile.read(folder / (name + ".raw"))
    duties = clock.duty(raw.time, raw["v(outp)"], raw["v(outn)"], start=WINDOW_START)
    return float(np.mean(duties)), duties, raw


def edge_ps(time, wave, start):
    """Mean 20-80% rise time of a differential clock, from its own high and low levels."""
    keep = time >= start
    time, wave = time[keep], wave[keep]
    high, low = np.percentile(wave, 98), np.percentile(wave, 2)
    lower = clock.crossings(time, wave, low + 0.2 * (high - low))
    upper = clock.crossings(time, wave, low + 0.8 * (high - low))
    index = np.searchsorted(upper, lower)
    valid = index < upper.size
    return 1e12 * float(np.mean(upper[index[valid]] - lower[valid]))


def main():
    corner = spice.Corner()
    folder = corner.dir

    text = spice.run(search_deck(corner), "search", folder)
    found = spice.figures(text)
    duty, duties, raw = output_duty(folder, "trimmed")
    untrimmed = output_duty(folder, "untrimmed")[0]
    above = output_duty(folder, "above")[0]
    below = output_duty(folder, "below")[0]
    lowest = output_duty(folder, "lowest")[0]
    highest = output_duty(folder, "highest")[0]

    time = raw.time
    plus, minus = raw["v(outp)"], raw["v(outn)"]
    keep = time >= WINDOW_START
    difference = (plus - minus)[keep]
    buffer_power = clock.mean_power(time, raw["i(vccb)"], corner.vcc, WINDOW_START, time[-1])
    detector_power = clock.mean_power(time, raw["i(vccd)"], corner.vcc, WINDOW_START, time[-1])

    check = spice.figures(spice.run(detector_deck(corner), "detector", folder))

    figures = {
        "duty_error_pct": float(np.max(np.abs(duties - 50.0))),
        "duty_pct": duty,
        "duty_untrimmed_pct": untrimmed,
        "code_chop0": found["code_chop0"],
        "code_chop1": found["code_chop1"],
        "code": found["code"],
        "trim_lsb_pct": (above - below) / (found["upper"] - found["lower"]),
        "trim_lowest_pct": lowest,
        "trim_highest_pct": highest,
        "swing_mvpp": 1e3 * float(np.max(difference) - np.min(difference)),
        "common_mode_v": float(np.mean((plus + minus)[keep]) / 2),
        "edge_ps": edge_ps(time, plus - minus, WINDOW_START),
        "buffer_power_mw": 1e3 * buffer_power,
        "detector_power_mw": 1e3 * detector_power,
    }
    for name in ("dec49_chop0", "dec50_chop0", "dec51_chop0", "dec49_chop1", "dec50_chop1",
                 "dec51_chop1", "gain_mv_per_pct", "point_chop0_pct", "point_chop1_pct",
                 "point_pct", "settle_ns"):
        figures["detector_" + name] = check[name]
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, rawfile.RawFileError, KeyError, ValueError) as exc:
        print("buffer: %s" % exc, file=sys.stderr)
        sys.exit(1)
