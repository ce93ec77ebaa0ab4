# ----------------------------------------------------------------------------
# test_clock.py  clock measurements on signals of known timing
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.special import jv

import waves
from azote import clock
from azote.rawfile import read

PS = 1e-12
FORMATS = ["binary", "ascii"]


# ----------------------------------------------------------------------------
# Skew on ngspice clocks
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=FORMATS)
def skew_raw(simulate, request):
    return read(simulate("skew", request.param))


@pytest.mark.parametrize("fb, expected", [("lag", 150 * PS), ("lead", -150 * PS)])
def test_skew_of_simulated_clocks(skew_raw, fb, expected):
    raw = skew_raw
    ref_times, skews = clock.skew(raw.time, raw["v(ref)"], raw["v(%s)" % fb], 0.6, 2e-9, 10e-9)

    assert ref_times.size == 8
    assert np.all(np.diff(ref_times) == pytest.approx(1e-9, abs=0.1 * PS))
    assert np.all(np.abs(skews - expected) < 2 * PS)


def test_skew_sign_follows_the_order(skew_raw):
    raw = skew_raw
    _, forward = clock.skew(raw.time, raw["v(ref)"], raw["v(lag)"], 0.6, 2e-9, 10e-9)
    _, backward = clock.skew(raw.time, raw["v(lag)"], raw["v(ref)"], 0.6, 2e-9, 10e-9)
    _, across = clock.skew(raw.time, raw["v(lead)"], raw["v(lag)"], 0.6, 2e-9, 10e-9)

    assert np.all(np.abs(forward - 150 * PS) < 2 * PS)
    assert np.all(np.abs(backward + 150 * PS) < 2 * PS)
    assert np.all(np.abs(across - 300 * PS) < 2 * PS)


@pytest.mark.parametrize("fb", ["fast", "slow"])
def test_skew_refuses_other_frequency(skew_raw, fb):
    raw = skew_raw
    with pytest.raises(ValueError, match="one to one"):
        clock.skew(raw.time, raw["v(ref)"], raw["v(%s)" % fb], 0.6, 2e-9, 10e-9)


def test_period_of_simulated_clocks(skew_raw):
    raw = skew_raw
    assert clock.period(raw.time, raw["v(ref)"], 0.6) == pytest.approx(1e-9, abs=0.01 * PS)
    assert clock.period(raw.time, raw["v(fast)"], 0.6) == pytest.approx(0.5e-9, abs=0.01 * PS)
    assert clock.frequency(raw.time, raw["v(slow)"], 0.6) == pytest.approx(0.5e9, rel=1e-5)


def test_falling_edges_are_not_rising_ones(skew_raw):
    raw = skew_raw
    rises = clock.crossings(raw.time, raw["v(lag)"], 0.6, "rise")
    falls = clock.crossings(raw.time, raw["v(lag)"], 0.6, "fall")
    both = clock.crossings(raw.time, raw["v(lag)"], 0.6, "both")

    # 30 ps edges and a 270 ps top put each fall 300 ps after its rise
    assert rises.size == falls.size == 11
    assert np.all(np.abs(falls - rises - 300 * PS) < 2 * PS)
    assert np.array_equal(both, np.sort(np.concatenate((rises, falls))))


# ----------------------------------------------------------------------------
# Duty, spur and power on ngspice signals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("filetype", FORMATS)
def test_duty_of_simulated_clock(simulate, filetype):
    raw = read(simulate("duty", filetype))
    plus, minus = raw["v(outp)"], raw["v(outn)"]
    middle = 0.5 * (plus.max() + plus.min())

    differential = clock.duty(raw.time, plus, minus, start=1.5e-9)
    inverted = clock.duty(raw.time, minus, plus, start=1.5e-9)
    single = clock.duty(raw.time, plus, level=middle, start=1.5e-9)

    assert differential.size == 7
    assert np.all(np.abs(differential - 33.0) < 0.1)
    assert np.all(np.abs(inverted - 67.0) < 0.1)
    assert np.all(np.abs(single - 33.0) < 0.1)


@pytest.mark.parametrize("vector, expected", [
    ("v(fm)", 20 * np.log10(jv(1, 0.02) / jv(0, 0.02))),
    ("v(am)", 20 * np.log10(0.05)),
])
def test_spur_of_simulated_clock(simulate, vector, expected):
    raw = read(simulate("spur"))
    level = clock.spur_dbc(raw.time, raw[vector], 1e9, 50e6, 40e-9, 440e-9)
    assert level == pytest.approx(expected, abs=0.1)


def test_spur_refuses_short_record(simulate):
    raw = read(simulate("spur"))
    with pytest.raises(ValueError, match="resolves"):
        clock.spur_dbc(raw.time, raw["v(fm)"], 1e9, 50e6, 40e-9, 140e-9)


def test_power_of_simulated_supply(simulate):
    raw = read(simulate("plots"), plot="transient")
    current, voltage = raw["i(vdd)"], raw["v(vdd)"]

    # 4 kohm load, 1.2 V stepping to 0.6 V for 1 ns with 100 ps ramps
    assert clock.mean_power(raw.time, current, voltage, 0.1e-9, 0.9e-9) == pytest.approx(360e-6, rel=1e-3)
    assert clock.mean_power(raw.time, current, voltage, 1.3e-9, 2.0e-9) == pytest.approx(90e-6, rel=1e-3)
    assert clock.mean_power(raw.time, current, voltage, 0.0, 5e-9) == pytest.approx(300e-6, rel=1e-3)
    assert clock.mean_power(raw.time, current, 1.2, 0.1e-9, 0.9e-9) == pytest.approx(360e-6, rel=1e-3)


# ----------------------------------------------------------------------------
# Crossings on synthetic waves
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def time():
    return waves.jittered_time(20e-9, 2 * PS)


def test_crossings_land_on_the_ramp_middle(time):
    wave = waves.pulse(time, 1e-9, 40 * PS, 260 * PS, 100 * PS, 1e-9)
    rises = clock.crossings(time, wave, 0.6, "rise")
    falls = clock.crossings(time, wave, 0.6, "fall")

    cycles = np.arange(19)
    assert np.allclose(rises, 1e-9 + cycles * 1e-9 + 20 * PS, rtol=0, atol=1e-4 * PS)
    assert np.allclose(falls, 1e-9 + cycles * 1e-9 + 350 * PS, rtol=0, atol=1e-4 * PS)


def test_crossing_of_a_sample_on_the_level():
    time = np.arange(6) * 1e-9
    assert np.array_equal(clock.crossings(time, [0, 0.6, 1.2, 1.2, 0.6, 0], 0.6), [1e-9])
    assert np.array_equal(clock.crossings(time, [0, 0.6, 0.6, 1.2, 0, 0], 0.6), [2e-9])
    assert np.array_equal(clock.crossings(time, [0, 0.6, 1.2, 1.2, 0.6, 0], 0.6, "fall"), [4e-9])


def test_crossings_refuse_unknown_edge(time):
    with pytest.raises(ValueError):
        clock.crossings(time, np.zeros_like(time), 0.6, "rising")


# ----------------------------------------------------------------------------
# Skew on synthetic clocks
# ----------------------------------------------------------------------------

REF_RISES = 1e-9 + np.arange(18) * 1e-9


@pytest.mark.parametrize("offset", [37 * PS, -37 * PS, 400 * PS, -400 * PS])
def test_skew_picks_the_nearest_edge(time, offset):
    ref = waves.train(time, REF_RISES, 500 * PS)
    fb = waves.train(time, REF_RISES + offset, 300 * PS)

    _, skews = clock.skew(time, ref, fb, 0.6, 2e-9, 17e-9)
    assert np.allclose(skews, offset, rtol=0, atol=0.01 * PS)


def test_skew_keeps_each_edge_in_order(time):
    offsets = np.tile([10, 120, -60], 6)[:REF_RISES.size] * PS
    ref = waves.train(time, REF_RISES, 500 * PS)
    fb = waves.train(time, REF_RISES + offsets, 500 * PS)

    ref_times, skews = clock.skew(time, ref, fb, 0.6)
    assert np.allclose(ref_times, REF_RISES, rtol=0, atol=0.01 * PS)
    assert np.allclose(skews, offsets, rtol=0, atol=0.01 * PS)
    _, backward = clock.skew(time, fb, ref, 0.6)
    assert np.allclose(backward, -offsets, rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("rises", [
    1e-9 + np.arange(36) * 0.5e-9 + 150 * PS,
    1e-9 + np.arange(9) * 2e-9 + 150 * PS,
])
def test_skew_refuses_factor_of_two(time, rises):
    ref = waves.train(time, REF_RISES, 500 * PS)
    fb = waves.train(time, rises, 200 * PS)
    with pytest.raises(ValueError, match="one to one"):
        clock.skew(time, ref, fb, 0.6, 2e-9, 17e-9)


def test_skew_refuses_stopped_clocks(time):
    ref = waves.train(time, REF_RISES, 500 * PS)
    stopped = waves.train(time, REF_RISES[:4], 500 * PS)

    with pytest.raises(ValueError, match="fb has no rising edge"):
        clock.skew(time, ref, np.zeros_like(time), 0.6)
    with pytest.raises(ValueError, match="ref has no rising edge"):
        clock.skew(time, stopped, ref, 0.6, 10e-9, 17e-9)
    with pytest.raises(ValueError):
        clock.skew(time, ref, stopped, 0.6, 9.5e-9, 10.5e-9)


# ----------------------------------------------------------------------------
# Duty on synthetic clocks
# ----------------------------------------------------------------------------

def test_duty_of_each_cycle(time):
    highs = np.tile([300, 700, 500], 6)[:REF_RISES.size] * PS
    plus = waves.train(time, REF_RISES, highs)
    minus = 1.2 - plus

    duty = clock.duty(time, plus, minus)
    assert np.allclose(duty, 100 * highs[:-1] / 1e-9, rtol=0, atol=1e-3)
    assert np.allclose(clock.duty(time, plus, level=0.6), duty, rtol=0, atol=1e-6)

    # The inverse runs from fall to fall of plus, so its periods vary with the high times
    inverse = clock.duty(time, minus, plus)
    low = 1e-9 - highs[:-1]
    assert np.allclose(inverse, 100 * low / (low + highs[1:]), rtol=0, atol=1e-3)


def test_duty_uses_the_level(time):
    plus = waves.pulse(time, 1e-9, 100 * PS, 300 * PS, 100 * PS, 1e-9)
    # At 0.3 V the crossing moves 25 ps earlier on the rise and 25 ps later on the fall
    assert np.allclose(clock.duty(time, plus, level=0.3), 45.0, rtol=0, atol=1e-3)
    assert np.allclose(clock.duty(time, plus, level=0.9), 35.0, rtol=0, atol=1e-3)


def test_duty_window_and_short_records(time):
    plus = waves.train(time, REF_RISES, 300 * PS)
    assert clock.duty(time, plus, level=0.6, start=4.5e-9, stop=7.5e-9).size == 2
    with pytest.raises(ValueError, match="2 full cycles"):
        clock.duty(time, plus, level=0.6, start=4.5e-9, stop=6.5e-9)


# ----------------------------------------------------------------------------
# Power and spur on synthetic signals
# ----------------------------------------------------------------------------

def test_power_window_falls_between_samples(time):
    current = -1e-3 * (1 + time / 20e-9)
    start, stop = 3.3333e-9, 11.7777e-9
    expected = 1.2 * 1e-3 * (1 + 0.5 * (start + stop) / 20e-9)

    assert clock.mean_power(time, current, 1.2, start, stop) == pytest.approx(expected, rel=1e-9)
    assert clock.mean_power(time, -current, 1.2, start, stop) == pytest.approx(-expected, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 21e-9), (5e-9, 5e-9)])
def test_power_refuses_window_outside_data(time, start, stop):
    with pytest.raises(ValueError):
        clock.mean_power(time, np.ones_like(time), 1.2, start, stop)


@pytest.fixture(scope="module")
def tone_time():
    return waves.jittered_time(400e-9, 10 * PS, seed=2)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.001), (0.001, 0.01), (0.001, 0.0)])
def test_spur_takes_the_larger_sideband(tone_time, upper, lower):
    wave = waves.tones(tone_time, 1e9, 50e6, upper, lower)
    expected = 20 * np.log10(max(upper, lower))
    assert clock.spur_dbc(tone_time, wave, 1e9, 50e6) == pytest.approx(expected, abs=0.1)


def test_spur_between_bins(tone_time):
    wave = 0.4 + 0.3 * waves.tones(tone_time, 1.0123e9, 37.7e6, 0.002, 0.0)
    assert clock.spur_dbc(tone_time, wave, 1.0123e9, 37.7e6) == pytest.approx(-53.98, abs=0.1)


def test_spur_of_sharp_clock():
    """Phase-modulated clock with 10 ps edges: each harmonic carries sidebands as large as the
    fundamental's, which a resampled FFT folds onto the lines it reads."""
    time = np.arange(400001) * 1e-12
    cycles = np.arange(-1, 402) * 1e-9
    rises = cycles + 0.002 / (2 * np.pi) * 1e-9 * np.sin(2 * np.pi * 50e6 * cycles)
    wave = waves.train(time, rises, 0.5e-9, ramp=10 * PS)
    assert clock.spur_dbc(time, wave, 1e9, 50e6) == pytest.approx(-60.0, abs=0.1)


def test_spur_with_carrier_off_nominal(tone_time):
    """A carrier 0.8 bin (2 MHz over 400 ns) off its nominal value moves both lines alike."""
    wave = waves.tones(tone_time, 1.002e9, 50e6, 0.001, 0.003)
    assert clock.spur_dbc(tone_time, wave, 1e9, 50e6) == pytest.approx(20 * np.log10(0.003), abs=0.1)


@pytest.mark.parametrize("carrier_hz", [0.5e9, 1.02e9, 2e9])
def test_spur_refuses_wrong_carrier(tone_time, carrier_hz):
    wave = waves.tones(tone_time, 1e9, 50e6, 0.001, 0.0)
    with pytest.raises(ValueError, match="no carrier"):
        clock.spur_dbc(tone_time, wave, carrier_hz, 50e6)


def test_spur_with_repeated_time_point(tone_time):
    time = np.insert(tone_time, 1000, tone_time[1000])
    wave = waves.tones(time, 1e9, 50e6, 0.001, 0.0)
    assert clock.spur_dbc(time, wave, 1e9, 50e6) == pytest.approx(-60.0, abs=0.1)
