# ----------------------------------------------------------------------------
# lock_record.py  synthetic lock run from a time-step loop
# ----------------------------------------------------------------------------
import math

import numpy as np


def time_step_lock(vctrl, vc1, skew, cycles, icp_up, icp_down, kvco, period, lock_v, r1, c1, c2,
                   n=32, step=1e-12, first_edge=3e-9, t_reset=0.0):
    """A lock run of a charge-pump loop, integrated in small fixed steps.

    It shares no code with the cycle model, so a comparison against it tests
    the model's start state, edge alignment and filter together. The record
    has the keys of the loop bench's lock result that the comparison reads.
    """
    f_lock = n / period
    start = (vctrl, vc1)
    stop = first_edge + cycles * period
    fb_first = first_edge + skew

    # The detector is held in reset until 1 ns before the first edge of the pair, as in
    # the lock bench, and the divided phase starts near an fb edge at fb_first.
    release = min(first_edge, fb_first) - 1e-9
    phase = (-f_lock * fb_first) % n

    references = first_edge + period * np.arange(cycles)
    up = down = False
    up_off = down_off = None
    fb_edges = []
    time = 0.0
    next_reference = 0
    while time < stop:
        # detector events inside this step
        end = time + step
        events = []
        if next_reference < cycles and references[next_reference] < end:
            events.append((references[next_reference], "ref"))
        rate = f_lock + kvco * (vctrl - lock_v)
        crossing = math.floor(phase / n + 1) * n
        if phase + rate * step >= crossing:
            events.append((time + (crossing - phase) / rate, "fb"))
        for off, side in ((up_off, "up_off"), (down_off, "down_off")):
            if off is not None and off < end:
                events.append((off, side))
        events.sort()

        # integrate piecewise between events
        for at, kind in events + [(end, None)]:
            span = at - time
            if span > 0:
                current = (icp_up if up else 0.0) - (icp_down if down else 0.0)
                vctrl, vc1, phase = _advance(vctrl, vc1, phase, current, span, r1, c1, c2,
                                             f_lock, kvco, lock_v)
                time = at
            if kind == "ref":
                up = True
                next_reference += 1
            elif kind == "fb":
                fb_edges.append(at)
                phase = crossing
                down = at >= release
            elif kind == "up_off":
                up, up_off = False, None
            elif kind == "down_off":
                down, down_off = False, None
            if kind in ("ref", "fb") and up and down and up_off is None:
                up_off = down_off = at + t_reset
                if t_reset == 0:
                    up = down = False
                    up_off = down_off = None
        time = end

    fb_edges = np.array(fb_edges)
    skews = [float(fb_edges[np.argmin(np.abs(fb_edges - t))] - t) for t in references]
    return dict(ref_period_s=period, ref_times_s=list(references), skew_s=skews,
                vctrl_start_v=start[0], c1_start_v=start[1], lock_point_v=lock_v,
                kvco_hz_per_v=kvco)


def _advance(vctrl, vc1, phase, current, span, r1, c1, c2, f_lock, kvco, lock_v, parts=2):
    """Heun steps of the filter and the oscillator phase."""
    h = span / parts
    for _ in range(parts):
        def slope(v, w):
            through = (v - w) / r1
            return (current - through) / c2, through / c1, f_lock + kvco * (v - lock_v)
        a = slope(vctrl, vc1)
        b = slope(vctrl + h * a[0], vc1 + h * a[1])
        vctrl += h * (a[0] + b[0]) / 2
        vc1 += h * (a[1] + b[1]) / 2
        phase += h * (a[2] + b[2]) / 2
    return vctrl, vc1, phase
