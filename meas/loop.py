"""Figures of the whole-loop bench, from edge times (seconds).

Each function states its definition. Windows are in seconds; an edge belongs to
[t0, t1] when t0 <= t <= t1. Every function raises MeasError when its window holds
too few edges to measure, rather than returning zero, and when any input, inside the
window or not, is NaN or infinite (design review, finding V11).
"""

from collections import namedtuple

import numpy as np

from .edges import MeasError, finite_array, finite_value


def _window(edges, t0, t1, what, least=1):
    """Sorted edges with t0 <= t <= t1; at least `least` of them, or MeasError."""
    t0 = finite_value(t0, f"{what}: window start")
    t1 = finite_value(t1, f"{what}: window end")
    if not t1 > t0:
        raise MeasError(f"{what}: empty window [{t0:.6e}, {t1:.6e}]")
    e = np.sort(finite_array(edges, what))
    w = e[(e >= t0) & (e <= t1)]
    if w.size < least:
        raise MeasError(
            f"{what}: {w.size} edges in [{t0:.6e}, {t1:.6e}] s, need at least {least}")
    return w


def ls_period(edges, t0, t1):
    """Least-squares slope of edge time t_k against edge index k over [t0, t1] (s).

    k counts the edges in the window from 0. The fit t_k = a + T k minimises the sum
    of squared time residuals; T is the mean period. At least 3 edges are needed.
    """
    t = _window(edges, t0, t1, "least-squares period", least=3)
    k = np.arange(t.size, dtype=float)
    kc = k - k.mean()
    tc = t - t.mean()
    return float(np.dot(kc, tc) / np.dot(kc, kc))


def freq_error_ppm(ring_edges, t0, t1, f_target):
    """Signed frequency error in ppm, (f_meas / f_target - 1) * 1e6.

    f_meas = 1 / T, T the least-squares slope of rising-edge time against edge index
    over [t0, t1] (ls_period). Over a window of n edges the slope weighs every edge,
    so timing noise with little power at low frequency (MASH quantisation noise
    through the loop) averages out, where the first-to-last estimate takes the full
    noise of two edges (design review, finding R11).
    """
    f_target = finite_value(f_target, "target frequency")
    if not f_target > 0:
        raise MeasError(f"target frequency must be positive, not {f_target!r}")
    return (1.0 / (ls_period(ring_edges, t0, t1) * f_target) - 1.0) * 1e6


def first_last_freq_error_ppm(ring_edges, t0, t1, f_target):
    """Signed frequency error in ppm from the first and last edges in [t0, t1] alone.

    f_meas = (n - 1) / (t_last - t_first) over the n edges in the window. Kept for
    comparison only: with MASH noise on the edges it reads tens of ppm on a perfect
    lock (design review, finding R11).
    """
    f_target = finite_value(f_target, "target frequency")
    if not f_target > 0:
        raise MeasError(f"target frequency must be positive, not {f_target!r}")
    t = _window(ring_edges, t0, t1, "first-to-last period", least=2)
    period = (t[-1] - t[0]) / (t.size - 1)
    return (1.0 / (period * f_target) - 1.0) * 1e6


def phase_errors(ref_edges, fb_edges, t0, t1):
    """Signed phase errors t_fb - t_ref (s) for each reference rising edge in [t0, t1].

    Each reference edge is paired with the nearest fb rising edge, wherever it lies
    (inside the window or not); positive means fb lags the reference. Returns
    (t_ref, t_fb - t_ref) as two arrays.
    """
    r = _window(ref_edges, t0, t1, "phase error, reference edges")
    fb = np.sort(finite_array(fb_edges, "phase error, fb edges"))
    if fb.size == 0:
        raise MeasError("phase error: no fb edges")
    j = np.clip(np.searchsorted(fb, r), 1, max(fb.size - 1, 1))
    if fb.size == 1:
        nearest = np.full_like(r, fb[0])
    else:
        before, after = fb[j - 1], fb[j]
        nearest = np.where(np.abs(after - r) < np.abs(r - before), after, before)
    return r, nearest - r


def phase_window_ns(ref_edges, fb_edges, t0, t1):
    """Largest |t_fb - t_ref| in ns over reference rising edges in [t0, t1].

    Each reference rising edge is paired with the nearest fb rising edge (phase_errors).
    """
    _, err = phase_errors(ref_edges, fb_edges, t0, t1)
    return float(np.max(np.abs(err))) * 1e9


def tie(out_edges, t0, t1, f_carrier):
    """Time interval error t_k - k / f_carrier (s) of OUT rising edges k in [t0, t1].

    k counts from the first edge in the window (k = 0 there); the constant offset
    t_0 is removed, so the first value is 0. Returns (t_k, tie_k).
    """
    f_carrier = finite_value(f_carrier, "carrier frequency")
    if not f_carrier > 0:
        raise MeasError(f"carrier frequency must be positive, not {f_carrier!r}")
    t = _window(out_edges, t0, t1, "TIE", least=2)
    k = np.arange(t.size, dtype=float)
    return t, (t - t[0]) - k / f_carrier


def tie_pp_ns(out_edges, t0, t1, f_carrier):
    """Peak-to-peak of t_k - k / f_carrier in ns over OUT rising edges k in [t0, t1].

    k counts from the first edge in the window. Against the ideal carrier: no
    frequency is fitted, so a frequency error shows as a ramp.
    """
    _, e = tie(out_edges, t0, t1, f_carrier)
    return float(e.max() - e.min()) * 1e9


def swallow_events(out_edges, ring_period):
    """Swallows at OUT: (t_end, count) for each OUT period longer than 1.5 ring periods.

    A period is the interval between consecutive OUT rising edges. Each such period
    counts round(period / ring_period - 1) swallowed edges (2 ring periods: one, 3: two)
    and is placed at its ending edge t_end, which lies after the swallowed edge and so
    after the request that asked for it.
    """
    ring_period = finite_value(ring_period, "ring period")
    if not ring_period > 0:
        raise MeasError(f"ring period must be positive, not {ring_period!r}")
    e = np.sort(finite_array(out_edges, "swallows, OUT edges"))
    if e.size < 2:
        raise MeasError(f"swallows: {e.size} OUT edges, need at least 2")
    p = np.diff(e)
    long_ = p > 1.5 * ring_period
    counts = np.rint(p[long_] / ring_period - 1.0).astype(int)
    return e[1:][long_], counts


def _swallows_in(out_edges, a, b, ring_period):
    """Swallows whose period ends in [a, b)."""
    t_end, counts = swallow_events(out_edges, ring_period)
    return int(counts[(t_end >= a) & (t_end < b)].sum())


def swallows(out_edges, t0, t1, ring_period):
    """Edges swallowed at OUT in the window: sum over OUT periods ending in [t0, t1).

    An OUT period (between consecutive rising edges) longer than 1.5 ring periods
    counts round(period / ring_period - 1): 2 ring periods is one swallowed edge,
    3 or more is two, and so on. The window must hold at least 2 OUT edges.
    """
    _window(out_edges, t0, t1, "swallows, OUT edges", least=2)
    return _swallows_in(out_edges, t0, t1, ring_period)


SwallowCount = namedtuple("SwallowCount", "t0 t1 requests swallows miscount")


def swallow_count(out_edges, req_toggles, t0, t1, ring_period):
    """Requests and swallows over [t0, t1] moved to request boundaries.

    t0' is the first request toggle at or after t0, t1' the first at or after t1; when
    no toggle follows t1 (the window ends with the run), t1' is the last toggle in
    [t0, t1]. R = toggles in [t0', t1'), S = swallows (swallow_events) whose OUT period
    ends in [t0', t1'); miscount = |S - R|. A swallow lands after its request and
    before the next one, since the selector's latency (a few ns) is far below the
    request spacing (about 50 ns), so every request counted has its swallow counted.
    With no toggle in [t0, t1] the window stays [t0, t1) and R = 0.
    Returns SwallowCount(t0', t1', R, S, miscount).
    """
    _window(out_edges, t0, t1, "swallow count, OUT edges", least=2)
    req = np.sort(finite_array(req_toggles, "swallow count, request toggles"))
    inside = req[(req >= t0) & (req <= t1)]
    if inside.size == 0:
        a, b, r = t0, t1, 0
    else:
        a = inside[0]
        later = req[req >= t1]
        b = later[0] if later.size else inside[-1]
        r = int(np.count_nonzero((req >= a) & (req < b)))
    s = _swallows_in(out_edges, a, b, ring_period)
    return SwallowCount(float(a), float(b), r, s, abs(s - r))


def swallow_miscount(out_edges, req_toggles, t0, t1, ring_period):
    """|S - R| over [t0, t1] moved to request boundaries (see swallow_count)."""
    return swallow_count(out_edges, req_toggles, t0, t1, ring_period).miscount
