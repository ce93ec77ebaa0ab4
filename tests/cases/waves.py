# ----------------------------------------------------------------------------
# waves.py  synthetic clocks and tones of known timing
# ----------------------------------------------------------------------------
import numpy as np


def jittered_time(stop, step, seed=1):
    """Time axis with steps spread from 0.5 to 1.5 times step, as a simulator's would be."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def pulse(time, delay, rise, width, fall, period, low=0.0, high=1.2):
    """The ngspice pulse source, evaluated at the given times."""
    phase = np.where(time < delay, -1.0, np.mod(time - delay, period))
    ramp_up = np.clip(phase / rise, 0.0, 1.0)
    ramp_down = np.clip((phase - rise - width) / fall, 0.0, 1.0)
    level = np.where(phase < 0, 0.0, ramp_up - ramp_down)
    return low + (high - low) * level


def tones(time, carrier_hz, offset_hz, upper, lower):
    """Unit carrier with sidebands of amplitude upper and lower at carrier +- offset."""
    return (np.cos(2 * np.pi * carrier_hz * time)
            + upper * np.cos(2 * np.pi * (carrier_hz + offset_hz) * time)
            + lower * np.cos(2 * np.pi * (carrier_hz - offset_hz) * time))


def train(time, rises, highs, ramp=20e-12, low=0.0, high=1.2):
    """Clock whose mid-level crossings lie exactly at rises and rises + highs."""
    rises = np.asarray(rises, dtype=float)
    falls = rises + np.asarray(highs, dtype=float)
    corners = np.column_stack((rises - ramp / 2, rises + ramp / 2, falls - ramp / 2, falls + ramp / 2))
    levels = np.tile([low, high, high, low], rises.size)
    return np.interp(time, corners.ravel(), levels, left=low, right=low)
