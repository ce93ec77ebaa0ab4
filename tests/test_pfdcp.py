# ----------------------------------------------------------------------------
# test_pfdcp.py  detector and pump measurements
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from azote.pump import (balance, charges, currents_deck, cycle_steps, least_step, pin_skews,
                        read_currents, read_load, reset_nodeset, slew_error, slope_ratio,
                        static_error, worst)
from azote.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SKEWS = [-200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200]


def line(skews, gain, offset):
    return [gain * (s - offset) for s in skews]


def load_bench():
    spec = importlib.util.spec_from_file_location("pfdcp", ROOT / "bench" / "pfdcp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeCorner:
    vdd = 1.2
    vcc = 2.5

    def preamble(self):
        return ".include header.spice\n.include cells.spice\n"


# ---- balance ---------------------------------------------------------------
def test_balance_finds_the_crossing():
    assert balance(SKEWS, line(SKEWS, 0.15, 3.7)) == pytest.approx(3.7, abs=1e-9)
    assert balance(SKEWS, line(SKEWS, 0.15, -2.2)) == pytest.approx(-2.2, abs=1e-9)


def test_balance_extrapolates_from_two_points():
    assert balance([-10, 10], [0.15 * -22, 0.15 * -2]) == pytest.approx(12.0)


def test_balance_refuses_a_falling_charge():
    with pytest.raises(SimulationError):
        balance(SKEWS, line(SKEWS, -0.15, 0))


def test_balance_refuses_nan():
    charge = line(SKEWS, 0.15, 1)
    charge[6] = math.nan
    with pytest.raises(SimulationError):
        balance(SKEWS, charge)


def test_static_error_from_the_zero_skew_charge():
    # 1.375 fC at 137.5 uA is 10 ps of extra up charge, balanced with ref 10 ps late.
    assert static_error([1.3, 1.45], 137.5) == pytest.approx(-10.0)
    assert static_error([-0.5], 100.0) == pytest.approx(5.0)


def test_static_error_refuses_nan_nothing_and_no_current():
    with pytest.raises(SimulationError):
        static_error([math.nan], 100.0)
    with pytest.raises(SimulationError):
        static_error([], 100.0)
    with pytest.raises(SimulationError):
        static_error([1.0], 0.0)


# ---- dead zone -------------------------------------------------------------
def sides(negative, positive, near):
    """Charge with slope near within 20 ps of zero and the given slopes outside."""
    charge = []
    for s in SKEWS:
        if s < -20:
            charge.append(-20 * near + negative * (s + 20))
        elif s > 20:
            charge.append(20 * near + positive * (s - 20))
        else:
            charge.append(near * s)
    return charge


def test_slope_ratio_keeps_the_steeper_side_in_both_orders():
    # The mean of the two far slopes would give 71.9%.
    assert slope_ratio(SKEWS, sides(0.18, 0.14, 0.115), 0) == pytest.approx(63.89, abs=0.01)
    assert slope_ratio(SKEWS, sides(0.14, 0.18, 0.115), 0) == pytest.approx(63.89, abs=0.01)


def test_slope_ratio_of_a_straight_line_is_whole():
    assert slope_ratio(SKEWS, line(SKEWS, 0.15, 0), 0) == pytest.approx(100)


def test_slope_ratio_finds_points_near_a_distant_balance():
    # Slow sample 8 balanced near +30 ps, where the first sweep had only the 20 ps point
    # within 10 ps.
    bench = load_bench()
    skews = bench.SWEEP_PS
    for offset in (-45, -30, -12, 0, 12, 30, 45):
        charge = line(skews, 0.12, offset)
        zero = balance(skews, charge)
        assert zero == pytest.approx(offset, abs=1e-9)
        assert slope_ratio(skews, charge, zero) == pytest.approx(100)
    with pytest.raises(SimulationError):
        slope_ratio(SKEWS, line(SKEWS, 0.12, 30), 30)


def test_least_step_in_both_orders():
    assert least_step([1.0, 3.0, 2.5, 4.0, 7.0]) == pytest.approx(-0.5)
    assert least_step([1.0, 1.2, 4.0, 5.5, 7.0]) == pytest.approx(0.2)
    assert least_step([1.0, 2.5, 4.0, 4.2, 7.0]) == pytest.approx(0.2)


def test_least_step_refuses_nan():
    with pytest.raises(SimulationError):
        least_step([1.0, math.nan, 3.0])


# ---- worst and slew --------------------------------------------------------
def test_worst_keeps_the_largest_magnitude_in_both_orders():
    assert worst([1.0, -2.0]) == -2.0
    assert worst([-2.0, 1.0]) == -2.0
    assert worst([2.0, -1.0]) == 2.0
    assert worst([-1.0, 2.0]) == 2.0


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(SimulationError):
        worst([1.0, math.nan])
    with pytest.raises(SimulationError):
        worst([])


def test_slew_error_removes_the_load_and_the_still_charge():
    assert slew_error([-1.2, -1.4], -1.9, 0.5) == pytest.approx(0.1)
    assert slew_error([2.4, 2.2], 1.9, 0.5) == pytest.approx(-0.1)


def test_slew_error_sign_follows_the_running_pump():
    assert slew_error([0.0, 0.0], -2.0, 0.5) == pytest.approx(1.5)
    assert slew_error([-3.0, -3.0], -2.0, 0.5) == pytest.approx(-1.5)


def test_slew_error_refuses_no_cycles_and_nan():
    with pytest.raises(SimulationError):
        slew_error([], 1.0, 0.0)
    with pytest.raises(SimulationError):
        slew_error([1.0], math.nan, 0.0)


# ---- logs ------------------------------------------------------------------
def test_charges_read_in_fc():
    assert charges("q0 = 1.5e-15\nq1 = -2.25e-15\n", ["q0", "q1"]) == pytest.approx([1.5, -2.25])


def test_charges_refuse_a_missing_figure():
    with pytest.raises(SimulationError):
        charges("q0 = 1.5e-15\n", ["q0", "q1"])


def test_charges_refuse_a_garbled_line():
    with pytest.raises(SimulationError):
        charges("q0 = 1.5e-15\nq1 = 2.5e-1 5\n", ["q0", "q1"])


def test_charges_refuse_nan():
    with pytest.raises(SimulationError):
        charges("q0 = 1.5e-15\nq1 = nan\n", ["q0", "q1"])


def test_charges_refuse_an_ngspice_error():
    with pytest.raises(SimulationError):
        charges("q0 = 1.5e-15\nlet: no such command\nq1 = 1e-15\n", ["q0", "q1"])


def test_cycle_steps_in_both_directions():
    text = "ru00_start = 0.5\nru00_end = 0.52\nrd00_start = 0.7\nrd00_end = 0.68\n"
    assert cycle_steps(text, ["ru00"]) == pytest.approx([0.02])
    assert cycle_steps(text, ["rd00"]) == pytest.approx([-0.02])


def test_cycle_steps_refuse_a_missing_end_and_nan():
    with pytest.raises(SimulationError):
        cycle_steps("ru00_start = 0.5\n", ["ru00"])
    with pytest.raises(SimulationError):
        cycle_steps("ru00_start = 0.5\nru00_end = nan\n", ["ru00"])


def currents_log(skip=None, down_sign=1):
    lines = []
    for code in range(16):
        if code != skip:
            lines.append("up%02d = %g" % (code, 6.25e-6 * (16 + code)))
        lines.append("dn%02d = %g" % (code, down_sign * 6.2e-6 * (16 + code)))
    return "\n".join(lines) + "\n"


def test_currents_read_every_code():
    found = read_currents(currents_log())
    assert found[0] == pytest.approx((100.0, 99.2))
    assert found[15] == pytest.approx((193.75, 192.2))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("up06 = ", "up06 = 1.3e-4 ", 1),
    lambda text: text + "let: no such command\n",
    lambda text: "\n".join("dn15 = nan" if row.startswith("dn15") else row
                            for row in text.splitlines()),
    lambda text: text.replace("up03 = ", "up3 = ", 1),
])
def test_currents_refuse_a_damaged_log(damage):
    with pytest.raises(SimulationError):
        read_currents(damage(currents_log()))


def test_currents_refuse_a_missing_code_or_a_wrong_sign():
    with pytest.raises(SimulationError):
        read_currents(currents_log(skip=7))
    with pytest.raises(SimulationError):
        read_currents(currents_log(down_sign=-1))


def test_load_read_in_ff_and_refused_when_missing():
    assert read_load("load_ff = 76.4\n") == pytest.approx(76.4)
    with pytest.raises(SimulationError):
        read_load("up00 = 1e-4\n")
    with pytest.raises(SimulationError):
        read_load("load_ff = -3\n")


@pytest.mark.parametrize("text", ["load_ff = 76.4 fF\n", "load_ff = 76.4\nac: no such command\n",
                                  "load_ff = nan\n", "load_ff = inf\n"])
def test_load_refuses_a_damaged_log(text):
    with pytest.raises(SimulationError):
        read_load(text)


# ---- decks -----------------------------------------------------------------
def instances(text):
    return [row.split()[0] for row in text.splitlines() if row.startswith("X")]


def test_every_deck_keeps_the_sweep_instance_order():
    bench = load_bench()
    sweep = bench.deck(FakeCorner(), bench.schedule(), bench.LOOP_CODE)
    assert instances(sweep) == ["XBIAS", "XPFD", "XCP", "XLPF", "XVT", "XOSC", "XLD", "XFBDIV",
                                "XREFDIV", "XWREF", "XREFDRV"]
    assert instances(bench.deck(FakeCorner(), bench.point(0.3), 15)) == instances(sweep)
    assert instances(currents_deck(FakeCorner(), 0.6)) == instances(sweep)


def test_schedule_tags_are_unique_and_the_sweep_sits_at_its_level():
    bench = load_bench()
    cycles = bench.schedule()
    tags = [cycle.tag for cycle in cycles if cycle.tag]
    assert len(tags) == len(set(tags))
    assert {c.level for c in cycles if c.tag and c.tag.startswith("s")} == {bench.START_V}
    assert [c.tag for c in bench.point(0.9)][-bench.MEASURE:] == ["z0", "z1"]
    assert {code for code, _ in bench.POINTS} == {0, bench.LOOP_CODE, 15}


def test_ramps_move_at_the_slew_rate_both_ways():
    bench = load_bench()
    for tag, sign in (("ru", 1), ("rd", -1)):
        ramp = [c for c in bench.schedule() if c.tag and c.tag.startswith(tag)]
        for cycle in ramp:
            assert (cycle.end - cycle.level) / bench.PERIOD == pytest.approx(sign * bench.SLEW)


def test_schedule_ends_on_a_measured_cycle():
    bench = load_bench()
    cycles = bench.schedule()
    assert cycles[-1].tag and cycles[-1].tag.startswith("rd")
    assert len(bench.tags(cycles, "ru")) == len(bench.tags(cycles, "rd"))


def test_sweep_is_ascending_and_dense_around_zero():
    bench = load_bench()
    skews = bench.SWEEP_PS
    assert skews == sorted(skews) and len(set(skews)) == len(skews)
    assert skews[0] == -200 and skews[-1] == 200
    for zero in range(-45, 46):
        assert len([s for s in skews if abs(s - zero) <= 10]) >= 2


def test_transient_decks_tighten_the_charge_tolerance_and_the_step():
    bench = load_bench()
    for text in (bench.deck(FakeCorner(), bench.schedule(), bench.LOOP_CODE),
                 bench.deck(FakeCorner(), bench.point(0.3), 0)):
        assert ".option chgtol=1e-16" in text
        assert ".tran 1p" in text and text.split(".tran")[1].split()[3] == "10p"


def test_currents_deck_holds_each_side_at_each_code():
    text = currents_deck(FakeCorner(), 0.6, [0, 6, 15])
    for name in ("up00", "up06", "up15", "dn00", "dn06", "dn15"):
        assert "print %s" % name in text
    assert "print up01" not in text


def test_nodeset_holds_the_bias_block_only_when_asked():
    outputs = ["up", "upb", "dn", "dnb"]
    assert "xbias" not in reset_nodeset(1.2, outputs)
    line = reset_nodeset(1.2, outputs, 2.5)
    assert "v(xbias.base)=0.73" in line
    assert "v(xbias.pgate)=1.44" in line
    assert "v(xbias.onh)=2.5" in line
    assert "v(xbias.pgate)=1.31" in reset_nodeset(1.2, outputs, 2.37)


def test_a_deck_runs_again_from_the_next_start(monkeypatch, capsys):
    bench = load_bench()
    corner = FakeCorner()
    corner.dir = "unused"
    tried = []

    def fake_run(text, name, folder):
        tried.append(name)
        if len(tried) == 1:
            raise SimulationError("%s: ngspice exit 1" % name)
        if len(tried) == 2:
            return "start_level = 3.1e-01\n"
        return "start_level = 6.0002e-01\n"

    monkeypatch.setattr(bench, "run", fake_run)
    log = bench.run_started(corner, bench.point(0.6), 6, "point")
    assert log == "start_level = 6.0002e-01\n"
    assert tried == ["point", "point_start1", "point_start2"]
    assert "start_point = 2" in capsys.readouterr().out


def test_a_deck_that_never_starts_fails(monkeypatch):
    bench = load_bench()
    corner = FakeCorner()
    corner.dir = "unused"
    monkeypatch.setattr(bench, "run", lambda text, name, folder: "no level here\n")
    with pytest.raises(SimulationError, match="no start reached"):
        bench.run_started(corner, bench.point(0.6), 6, "point")


def test_every_start_keeps_the_deck_but_its_options():
    bench = load_bench()
    decks = [bench.deck(FakeCorner(), bench.point(0.75), 6, begin) for begin in bench.STARTS]
    assert all("print start_level" in text for text in decks)
    assert ".option chgtol=1e-16 rshunt=1e10\n" in decks[1]
    assert "xbias" not in decks[0] and "xbias" in decks[1]


# ---- skews at the detector's pins -------------------------------------------
def test_static_error_takes_the_held_skew():
    # 1.375 fC at 137.5 uA held at +4 ps balances with ref 6 ps late
    assert static_error([1.375, 1.375], 137.5, [4.0, 4.0]) == pytest.approx(-6.0)
    assert static_error([-1.375], 137.5, [-4.0]) == pytest.approx(6.0)
    assert static_error([0.0, 0.0], 100.0, [3.0, -1.0]) == pytest.approx(1.0)


def test_static_error_refuses_skews_that_do_not_pair():
    with pytest.raises(SimulationError):
        static_error([1.0, 1.0], 100.0, [2.0])
    with pytest.raises(SimulationError):
        static_error([1.0], 100.0, [math.nan])


def test_pin_skews_read_in_ps():
    assert pin_skews("z0_skew = -2.5e-12\nz1_skew = 3e-13\n", ["z0", "z1"]) == \
        pytest.approx([-2.5, 0.3])


@pytest.mark.parametrize("text", ["z0_skew = -2.5e-12\n", "z0_skew = 1e-12\nz1_skew = nan\n",
                                  "z0_skew = 1e-12\nz1_skew = 2e-1 2\n",
                                  "z0_skew = 1e-12\nz1_skew = 2e-12\nmeas: no such command\n"])
def test_pin_skews_refuse_a_damaged_log(text):
    with pytest.raises(SimulationError):
        pin_skews(text, ["z0", "z1"])


def test_held_skews_refuse_fb_from_the_wrong_edge():
    bench = load_bench()
    cycles = bench.point(0.6)
    good = "z0_skew = 0.4e-12\nz1_skew = -0.6e-12\n"
    assert bench.held_skews(good, cycles, ["z0", "z1"]) == pytest.approx([0.4, -0.6])
    # one div8 period early or a sign swapped far from zero
    for text in ("z0_skew = 0.4e-12\nz1_skew = -625e-12\n", "z0_skew = 8e-12\nz1_skew = 0\n"):
        with pytest.raises(SimulationError):
            bench.held_skews(text, cycles, ["z0", "z1"])


def edges(points, vdd):
    """Times of the rising edges of a div8 PWL, in ns."""
    values = [(float(t.rstrip("n")), float(v)) for t, v in (p.split() for p in points[1:])]
    return [t for (t, v), (_, w) in zip(values, values[1:]) if v == 0 and w == vdd]


def test_divider_clock_leads_each_reference_edge_by_the_delay_less_the_skew():
    bench = load_bench()
    cycles = [bench.Cycle(0.6, skew) for skew in (0, 0, -40, 30)]
    rises = edges(bench.divider_clock(cycles, 1e-9, 0.2e-9, 1.2), 1.2)
    period = bench.PERIOD * 1e9
    triggers = [1 + n * period + skew / 1000 - 0.2 for n, skew in enumerate((0, 0, -40, 30))]
    assert len(rises) == 4 * len(cycles)
    assert rises[::4] == pytest.approx(triggers, abs=1e-4)
    # four div8 cycles a reference cycle, evenly spaced between the triggers
    for first, last, inner in zip(triggers, triggers[1:], range(0, 12, 4)):
        assert rises[inner:inner + 4] == pytest.approx(
            [first + k * (last - first) / 4 for k in range(4)], abs=1e-4)


def test_decks_time_the_skew_at_the_detector_pins():
    bench = load_bench()
    text = bench.deck(FakeCorner(), bench.point(0.6), 6, delay=0.2e-9)
    assert "XPFD   refd fb" in text
    assert "when v(refd)=0.6 rise=1" in text and "when v(fb)=0.6 rise=1" in text
    assert "RFB    fbs    div8   50" in text
    assert ".ic v(xfbdiv.x)=0 v(xfbdiv.y)=1.2\n" in text
    assert "xrefdrv" not in text


def test_later_starts_guess_the_dividers_state():
    bench = load_bench()
    guessed = [begin for begin in bench.STARTS if begin[2]]
    assert guessed and bench.STARTS.index(guessed[0]) == len(bench.STARTS) - len(guessed)
    text = bench.deck(FakeCorner(), bench.point(0.6), 6, guessed[0], delay=0.2e-9)
    assert ".ic v(xfbdiv.x)=0 v(xfbdiv.y)=1.2 v(xrefdiv.x)=0 v(xrefdiv.y)=0" in text
    assert "v(xrefdrv.outb)=1.2 v(refd)=0" in text


def test_the_timing_deck_alone_reads_rise_times():
    bench = load_bench()
    timed = bench.deck(FakeCorner(), bench.point(0.6), 6, edges=True)
    assert "meas tran z0_fb_rise trig v(fb) val=0.24 rise=1 targ v(fb) val=0.96" in timed
    assert "meas tran z1_ref_pin_rise trig v(ref) val=0.24" in timed
    assert "_rise trig" not in bench.deck(FakeCorner(), bench.point(0.6), 6)


# ---- static error points ---------------------------------------------------
def test_a_static_error_point_holds_each_bracket_skew_and_measures_the_last_cycle():
    bench = load_bench()
    cycles = bench.bracket(0.3)
    assert [c.skew for c in cycles] == [s for s in bench.BRACKET_PS for _ in range(bench.REPEAT)]
    assert [c.tag for c in cycles if c.tag] == ["b0", "b1"]
    assert all(c.tag for c in cycles[bench.REPEAT - 1::bench.REPEAT])
    assert {c.level for c in cycles} == {0.3}
    assert min(bench.BRACKET_PS) < 0 < max(bench.BRACKET_PS)


def test_a_static_error_point_is_the_crossing_of_its_own_slope():
    # a pump whose charge a ps at this point is 0.064 fC, well below the
    # current measured elsewhere in the window, still balances where it does
    skews = [-19.7, 20.2]
    charge = [0.064 * (s - 6.0) for s in skews]
    assert balance(skews, charge, 23) == pytest.approx(6.0)


def test_the_draws_bench_reads_the_bracket_and_the_idle_offset():
    spec = importlib.util.spec_from_file_location("pfddraws", ROOT / "bench" / "pfddraws.py")
    draws = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(draws)
    bench = load_bench()
    cycles = bench.bracket(draws.LEVEL)
    text = bench.deck(FakeCorner(), cycles, draws.CODE, extra=[draws.idle_offset(len(cycles) - 1)])
    assert "meas tran b1 integ i(VM)" in text and "print idle_offset" in text
    assert (draws.CODE, draws.LEVEL) in bench.POINTS
