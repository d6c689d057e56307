"""Figures of the power bench: mean power, a supply tone, the ring's push and the spur.

Times in seconds, voltages in volts, currents in amperes. Waveforms are ngspice's own time
points, which need not be evenly spaced; integrals are trapezoidal on those points, with the
window's ends interpolated. Every function raises MeasError on a window that the data do not
cover, a window that is not a whole number of cycles where one is needed, or any input that
is not finite.
"""

import math

import numpy as np

from .edges import MeasError, finite_array, finite_value
from .loop import freq_error_ppm, phase_window_ns

# A window holds a whole number of cycles when it is within this share of a cycle of one.
WHOLE_CYCLES = 1e-3


def _window(t, y, t0, t1, what):
    """Time points strictly inside [t0, t1] with both ends added by linear interpolation."""
    t = finite_array(t, f"{what}: time")
    y = finite_array(y, f"{what}: value")
    t0 = finite_value(t0, f"{what}: window start")
    t1 = finite_value(t1, f"{what}: window end")
    if t.shape != y.shape or t.size < 2:
        raise MeasError(f"{what}: time and value must be equal arrays of 2 or more points")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{what}: time steps backwards")
    if not t1 > t0:
        raise MeasError(f"{what}: empty window [{t0:.6e}, {t1:.6e}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"{what}: window [{t0:.6e}, {t1:.6e}] s outside the data "
                        f"[{t[0]:.6e}, {t[-1]:.6e}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    yw = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return tw, yw


def _trapezoid(t, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def whole_cycles(t0, t1, frequency, what):
    """The number of cycles of `frequency` in [t0, t1], which must be a whole number."""
    frequency = finite_value(frequency, f"{what}: frequency")
    if not frequency > 0:
        raise MeasError(f"{what}: frequency must be positive, not {frequency!r}")
    cycles = (t1 - t0) * frequency
    count = round(cycles)
    if count < 1 or abs(cycles - count) > WHOLE_CYCLES:
        raise MeasError(f"{what}: window of {cycles:.4f} cycles, not a whole number")
    return count


def mean_value(t, y, t0, t1):
    """Mean of y(t) over [t0, t1]."""
    tw, yw = _window(t, y, t0, t1, "mean")
    return _trapezoid(tw, yw) / (t1 - t0)


def mean_power(t, v, i, t0, t1):
    """Mean of v(t) i(t) over [t0, t1] (W): the integral of the product over the window length.

    v is the branch's supply voltage and i the current into it, so a load reads positive.
    """
    _, vw = _window(t, v, t0, t1, "mean power, voltage")
    tw, iw = _window(t, i, t0, t1, "mean power, current")
    return _trapezoid(tw, vw * iw) / (t1 - t0)


def tone_amplitude(t, y, t0, t1, frequency):
    """Peak amplitude of y's component at `frequency` over [t0, t1], a whole number of its cycles.

    y is weighted by a Hann window w over [t0, t1], and the amplitude is
    |(2 / W) integral of w(t) y(t) exp(-j 2 pi f t) dt| with W the integral of w. Over whole
    cycles the window passes no DC level and no harmonic of 1/T other than the tone and its two
    neighbours, and it tapers the window's ends, where a supply that swings by tens of mV at
    the ring's rate would otherwise leave a step in a 20 uV tone.
    """
    tw, yw = _window(t, y, t0, t1, "tone")
    whole_cycles(t0, t1, frequency, "tone")
    window = 0.5 - 0.5 * np.cos(2 * math.pi * (tw - t0) / (t1 - t0))
    w = 2 * math.pi * frequency
    re = _trapezoid(tw, window * yw * np.cos(w * tw))
    im = _trapezoid(tw, window * yw * np.sin(w * tw))
    return 2 * math.hypot(re, im) / _trapezoid(tw, window)


def fm_amplitude(edges, t0, t1, frequency):
    """Peak deviation (Hz) of an edge train's frequency at the modulating `frequency`.

    Each period between rising edges in [t0, t1] gives the frequency 1 / dt at its midpoint.
    A straight line and the tone (cosine and sine) are fitted to these by least squares, each
    period weighted by its length, and the tone's amplitude is returned. The line takes up the
    ring's own slow drift, which would otherwise leak into a projection on the tone. The edges
    must span at least one whole cycle of the tone.
    """
    frequency = finite_value(frequency, "push: modulating frequency")
    if not frequency > 0:
        raise MeasError(f"push: modulating frequency must be positive, not {frequency!r}")
    e = np.sort(finite_array(edges, "push: edges"))
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 6:
        raise MeasError(f"push: {e.size} edges in [{t0:.6e}, {t1:.6e}] s, need at least 6")
    span = e[-1] - e[0]
    if span * frequency < 1:
        raise MeasError(f"push: edges span {span * frequency:.3f} cycles of the tone, need 1")
    dt = np.diff(e)
    mid = (e[1:] + e[:-1]) / 2
    w = 2 * math.pi * frequency
    x = (mid - mid.mean()) / span
    basis = np.column_stack([np.ones_like(mid), x, np.cos(w * mid), np.sin(w * mid)])
    weight = np.sqrt(dt / dt.mean())
    fit, *_ = np.linalg.lstsq(basis * weight[:, None], weight / dt, rcond=None)
    return float(math.hypot(fit[2], fit[3]))


def spur_dbc(push, amplitude, frequency):
    """Sideband of narrow-band FM in dBc: 20 log10(push A / (2 f)).

    push in Hz/V, A the supply tone's peak amplitude in V, f its frequency in Hz.
    """
    push = finite_value(push, "spur: push")
    amplitude = finite_value(amplitude, "spur: amplitude")
    frequency = finite_value(frequency, "spur: frequency")
    if not push > 0 or not amplitude > 0 or not frequency > 0:
        raise MeasError(f"spur: push {push!r}, amplitude {amplitude!r} and frequency "
                        f"{frequency!r} must be positive")
    return 20 * math.log10(push * amplitude / (2 * frequency))


def lock_figures(ck_edges, ref_edges, fb_edges, t0, t1, f_target, limit_ppm, limit_ns):
    """(ck's frequency error in ppm, largest |REF to fb| in ns) over [t0, t1].

    The frequency error is the least-squares one of freq_error_ppm. A window in which either
    exceeds its limit is not in lock and raises MeasError.
    """
    ppm = freq_error_ppm(ck_edges, t0, t1, f_target)
    window = phase_window_ns(ref_edges, fb_edges, t0, t1)
    if abs(ppm) > limit_ppm or window > limit_ns:
        raise MeasError(f"not in lock over [{t0 * 1e9:.2f}, {t1 * 1e9:.2f}] ns: ck "
                        f"{ppm:+.1f} ppm (limit {limit_ppm:g}), REF to fb {window:.3f} ns "
                        f"(limit {limit_ns:g})")
    return ppm, window
