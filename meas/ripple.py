import math

import numpy as np

from .edges import MeasError, finite_array, finite_value


def _window(t, v, start, stop, name):
    """Samples inside [start, stop] with both ends interpolated onto the straight lines."""
    t = finite_array(t, f"{name}: time")
    v = finite_array(v, f"{name}: value")
    if t.shape != v.shape or t.size < 2:
        raise MeasError(f"{name}: time and value must be equal 1-D arrays of 2 or more points")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{name}: time steps backwards")
    if start < t[0] or stop > t[-1]:
        raise MeasError(f"{name}: window {start:.6e}..{stop:.6e} s is not inside the wave "
                        f"({t[0]:.6e}..{t[-1]:.6e} s)")
    inside = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[inside], [stop]])
    vw = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    keep = np.concatenate([[True], np.diff(tw) > 0])
    return tw[keep], vw[keep]


def _integral(t, v, omega):
    """Integral of v(t) exp(-j omega t) over the samples, v straight between them."""
    dt = np.diff(t)
    if omega == 0:
        return complex(np.sum(0.5 * (v[1:] + v[:-1]) * dt))
    slope = np.diff(v) / dt
    phase = np.exp(-1j * omega * t)
    upper = phase[1:] * (1j * v[1:] / omega + slope / omega ** 2)
    lower = phase[:-1] * (1j * v[:-1] / omega + slope / omega ** 2)
    return complex(np.sum(upper - lower))


def cycle_means(t, v, start, period, cycles, name="wave"):
    """Mean of v over each of `cycles` whole periods from start."""
    start = finite_value(start, f"{name}: start")
    period = finite_value(period, f"{name}: period")
    if not period > 0 or int(cycles) != cycles or cycles < 1:
        raise MeasError(f"{name}: period {period:g} s and {cycles} cycles")
    means = []
    for k in range(int(cycles)):
        a = start + k * period
        tw, vw = _window(t, v, a, a + period, name)
        means.append(_integral(tw, vw, 0).real / period)
    return np.array(means)


def fundamental(t, v, start, period, cycles, name="wave"):
    """Component of v at 1/period over whole cycles, with its straight-line drift removed.

    The drift is the least-squares slope of the cycle means, which a periodic wave plus a
    ramp gives exactly. Returns the complex amplitude (peak, so a cos(w t + p) gives
    a e^(jp)) and the drift in volts per cycle. Two cycles at least.
    """
    if int(cycles) != cycles or cycles < 2:
        raise MeasError(f"{name}: {cycles} cycles, need at least 2 to remove the drift")
    means = cycle_means(t, v, start, period, cycles, name)
    index = np.arange(means.size)
    drift = float(np.polyfit(index, means, 1)[0])
    stop = start + cycles * period
    tw, vw = _window(t, v, start, stop, name)
    level = vw - drift * (tw - 0.5 * (start + stop)) / period
    omega = 2 * math.pi / period
    amplitude = 2 * _integral(tw, level - level.mean(), omega) / (cycles * period)
    return amplitude, drift


def spur_dbc(kvco, a1, fref):
    """Sideband of narrow-band FM by a1 (V, peak) on vctrl through kvco (Hz/V), at fref."""
    kvco = finite_value(kvco, "kvco")
    a1 = finite_value(a1, "a1")
    fref = finite_value(fref, "fref")
    if not (kvco > 0 and a1 > 0 and fref > 0):
        raise MeasError(f"spur: kvco {kvco:g} Hz/V, a1 {a1:g} V and fref {fref:g} Hz must be "
                        "positive")
    return 20 * math.log10(kvco * a1 / (2 * fref))


def worst_spur(spurs):
    """(carrier, dBc) of the highest spur of {carrier: dBc}."""
    if not spurs:
        raise MeasError("no carrier's spur")
    for carrier, value in spurs.items():
        finite_value(value, f"spur at {carrier:g} Hz")
    carrier = max(spurs, key=lambda c: spurs[c])
    return carrier, spurs[carrier]


def zero_drift(runs):
    """Offset of zero drift, and the runs' values there, from least-squares lines.

    runs: [(offset, drift, values)], values a tuple of numbers (complex too) that move with
    the offset. The drift and each value are fitted as straight lines in the offset over every
    run, and read where the drift's line crosses zero. The drift must move with the offset.
    Returns that offset, the drift's slope against it and the values there.
    """
    offsets, drifts, values = [], [], []
    for offset, drift, row in runs:
        offsets.append(finite_value(offset, "offset"))
        drifts.append(finite_value(drift, "drift"))
        values.append(tuple(row))
    if len(set(offsets)) < 2:
        raise MeasError(f"zero drift: {len(set(offsets))} distinct offsets, need 2")
    if len({len(row) for row in values}) != 1:
        raise MeasError("zero drift: runs with unequal values")
    x = np.array(offsets)
    slope, level = np.polyfit(x, np.array(drifts), 1)
    spread = np.ptp(drifts)
    if not abs(slope) * np.ptp(x) > 1e-3 * max(spread, np.max(np.abs(drifts))):
        raise MeasError(f"zero drift: drifts {drifts} at offsets {offsets}; the drift does not "
                        "move with the offset")
    root = -level / slope
    centre = x - x.mean()
    read = []
    for column in zip(*values):
        y = np.array(column)
        gain = np.sum(centre * (y - y.mean())) / np.sum(centre ** 2)
        read.append(y.mean() + gain * (root - x.mean()))
    return float(root), float(slope), tuple(read)


def pair_delay(ref_edges, fb_edges, start, stop, period):
    """Mean delay of fb's rising edges on REF's inside [start, stop], each fb edge the nearest
    to its REF edge and within a quarter period of it."""
    ref = finite_array(ref_edges, "REF edges")
    fb = finite_array(fb_edges, "fb edges")
    inside = ref[(ref >= start) & (ref <= stop)]
    if inside.size == 0 or fb.size == 0:
        raise MeasError(f"delay: no REF edge in {start:.6e}..{stop:.6e} s, or no fb edge")
    delays = []
    for t in inside:
        nearest = fb[np.argmin(np.abs(fb - t))]
        if abs(nearest - t) > period / 4:
            raise MeasError(f"delay: no fb edge within a quarter period of REF at {t:.6e} s")
        delays.append(nearest - t)
    return float(np.mean(delays))


def steady_frequency(edges, skip, least):
    """Mean frequency of the rising edges after the first `skip`, at least `least` periods."""
    edges = finite_array(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasError("edges do not rise in time")
    kept = edges[skip:]
    if kept.size - 1 < least:
        raise MeasError(f"{edges.size} edges: {max(kept.size - 1, 0)} periods after the first "
                        f"{skip}, need {least}")
    return (kept.size - 1) / (kept[-1] - kept[0])


def lock_chord(levels, carrier, reach):
    """vctrl at which the line through two (vctrl, f) levels reaches the carrier, and its slope
    (Hz/V).

    For a parabola the chord's slope is the slope at its midpoint. The frequency must rise
    with vctrl, and the crossing may lie at most `reach` (V) outside the two levels.
    """
    points = sorted((finite_value(v, "vctrl"), finite_value(f, "frequency")) for v, f in levels)
    carrier = finite_value(carrier, "carrier")
    if len(points) != 2:
        raise MeasError(f"lock chord: {len(points)} levels, need 2")
    (v0, f0), (v1, f1) = points
    if not (v1 > v0 and f1 > f0 and f0 > 0):
        raise MeasError(f"lock chord: the frequency {f0:g}, {f1:g} Hz does not rise with vctrl "
                        f"{v0:g}, {v1:g} V")
    slope = (f1 - f0) / (v1 - v0)
    vlock = v0 + (carrier - f0) / slope
    if not v0 - reach <= vlock <= v1 + reach:
        raise MeasError(f"lock chord: {carrier:g} Hz lies at {vlock:.4f} V, more than {reach:g} V "
                        f"outside the levels {v0:g}..{v1:g} V")
    return vlock, slope
