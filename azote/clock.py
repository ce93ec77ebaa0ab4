# ----------------------------------------------------------------------------
# clock.py  edge, skew, duty, power and spur measurements
# ----------------------------------------------------------------------------
import numpy as np

# Flat-top window HFT144D (Heinzel, Ruediger and Schilling, 2002), as cosine weights. A line
# up to half a bin off its nominal frequency reads its level to 0.003 dB, and sidelobes beyond
# 7 bins are below -144 dB, so a sideband 10 bins out is clear of the carrier.
WINDOW    = (1.0, -1.96760033, 1.57983607, -0.81123644, 0.22583558, -0.02773848, 0.00090360)
SPUR_BINS = 10


def _arrays(time, *waves):
    time = np.asarray(time, dtype=float)
    waves = [np.broadcast_to(np.asarray(wave, dtype=float), time.shape) for wave in waves]
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a vector of at least two points")
    return (time, *waves)


def _window(times, start, stop):
    low = -np.inf if start is None else start
    high = np.inf if stop is None else stop
    return times[(times >= low) & (times <= high)]


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, wave, level, edge="rise"):
    """Times at which wave crosses level, linearly interpolated between samples.

    A sample exactly at level counts as low, so a wave resting on the level gives one crossing
    when it leaves upward and none while it rests."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError("edge must be 'rise', 'fall' or 'both', not %r" % (edge,))
    time, wave = _arrays(time, wave)
    offset = wave - level
    high = offset > 0

    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    index = {"rise": rising, "fall": falling, "both": np.union1d(rising, falling)}[edge]

    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, wave, level, start=None, stop=None):
    """Mean period between the first and last rising crossings in the window."""
    edges = _window(crossings(time, wave, level), start, stop)
    if edges.size < 2:
        raise ValueError("need two rising edges for a period, found %d" % edges.size)
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(time, wave, level, start=None, stop=None):
    return 1.0 / period(time, wave, level, start, stop)


# ----------------------------------------------------------------------------
# Skew and duty
# ----------------------------------------------------------------------------

def skew(time, ref, fb, level, start=None, stop=None):
    """Rising edges of ref in the window and, for each, t_fb - t_ref to the nearest fb edge.

    Positive skew means fb lags ref."""
    ref_all = crossings(time, ref, level)
    fb_all = crossings(time, fb, level)
    ref_times = _window(ref_all, start, stop)
    if ref_times.size == 0:
        raise ValueError("ref has no rising edge in the window")
    if fb_all.size == 0:
        raise ValueError("fb has no rising edge")

    index = np.searchsorted(fb_all, ref_times)
    before = np.clip(index - 1, 0, fb_all.size - 1)
    after = np.clip(index, 0, fb_all.size - 1)
    closer = np.abs(fb_all[after] - ref_times) < np.abs(fb_all[before] - ref_times)
    nearest = np.where(closer, after, before)
    skews = fb_all[nearest] - ref_times

    # Each ref edge must take the next fb edge: a skipped fb edge means fb runs fast (at twice
    # the frequency it still finds a near edge every cycle), a repeated one means it runs slow.
    if np.any(np.diff(nearest) != 1):
        raise ValueError("fb edges do not pair one to one with the %d ref edges" % ref_times.size)
    if ref_all.size > 1 and np.any(np.abs(skews) > 0.5 * np.median(np.diff(ref_all))):
        raise ValueError("nearest fb edge lies more than half a ref period away")
    return ref_times, skews


def duty(time, plus, minus=None, level=0.0, start=None, stop=None):
    """Duty cycle in % of every full period, rising edge to rising edge, in the window."""
    time, plus, minus = _arrays(time, plus, 0.0 if minus is None else minus)
    wave = plus - minus
    rises = _window(crossings(time, wave, level, "rise"), start, stop)
    falls = crossings(time, wave, level, "fall")
    if rises.size < 3:
        raise ValueError("need 2 full cycles for a duty cycle, found %d" % max(rises.size - 1, 0))

    # Crossings of one level alternate, so the first fall after each rise lies in its cycle.
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return 100.0 * high / np.diff(rises)


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def mean_power(time, current, voltage, start, stop):
    """Mean power delivered by a source over [start, stop], in W.

    ngspice gives a source's current into its positive node, negative while it delivers, so the
    sign is turned to make delivered power positive. voltage can be a number or a vector."""
    time, current, voltage = _arrays(time, current, voltage)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window %g..%g s lies outside the data %g..%g s"
                         % (start, stop, time[0], time[-1]))
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -current * voltage
    values = np.concatenate(([np.interp(start, time, power)], power[inside],
                             [np.interp(stop, time, power)]))
    return np.trapezoid(values, grid) / (stop - start)


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------

def _fourier(time, wave, frequency_hz):
    """Fourier integral, at one frequency, of the straight lines joining the samples."""
    omega = 2 * np.pi * frequency_hz
    turn = np.exp(-1j * omega * time)
    z = -1j * omega * np.diff(time)
    small = np.abs(z) < 1e-2
    safe = np.where(small, 1.0, z)

    # Per segment, the integrals of e^(zu) and u e^(zu) over 0..1, times the phase at its start.
    # Short segments take the series, because the closed forms divide by z (zero where ngspice
    # repeats a time point).
    whole = np.where(small, turn[:-1] * (1 + z / 2 + z**2 / 6 + z**3 / 24),
                     (turn[1:] - turn[:-1]) / safe)
    ramp = np.where(small, turn[:-1] * (0.5 + z / 3 + z**2 / 8 + z**3 / 30),
                    (turn[1:] * (safe - 1) + turn[:-1]) / safe**2)
    return np.sum(np.diff(time) * (wave[:-1] * (whole - ramp) + wave[1:] * ramp))


def spur_dbc(time, wave, carrier_hz, offset_hz, start=None, stop=None):
    """Larger of the two sidebands at carrier +- offset, relative to the carrier, in dBc."""
    time, wave = _arrays(time, wave)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window %g..%g s lies outside the data" % (start, stop))
    span = stop - start
    if offset_hz * span < SPUR_BINS:
        raise ValueError("a %.3g s window resolves offsets from %.3g Hz, not %.3g Hz"
                         % (span, SPUR_BINS / span, offset_hz))
    if offset_hz >= carrier_hz:
        raise ValueError("offset must be below the carrier")

    # Cut and window
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]))
    angle = 2 * np.pi * (grid - start) / span
    weighted = values * sum(weight * np.cos(order * angle) for order, weight in enumerate(WINDOW))

    # A clock resampled onto a uniform grid aliases its harmonics, whose sidebands are as large
    # as the fundamental's, onto the lines read here. The transform is taken of the sampled
    # wave itself instead.
    carrier = abs(_fourier(grid, weighted, carrier_hz))
    sideband = max(abs(_fourier(grid, weighted, carrier_hz - offset_hz)),
                   abs(_fourier(grid, weighted, carrier_hz + offset_hz)))

    # Carrier check
    amplitude = 2 * carrier / (span * WINDOW[0])
    mean = np.trapezoid(values, grid) / span
    rms = np.sqrt(np.trapezoid((values - mean) ** 2, grid) / span)
    if amplitude < 0.5 * np.sqrt(2) * rms:
        raise ValueError("no carrier at %.6g Hz (line %.3g against %.3g rms)"
                         % (carrier_hz, amplitude, rms))
    return 20.0 * np.log10(sideband / carrier)
