import math
import os
from collections import namedtuple

import numpy as np

from .edges import MeasError, finite_array, finite_value
from .loop import ls_period, phase_errors, phase_window_ns

StepMetrics = namedtuple("StepMetrics", "peak time_to_peak settling")

OFFSET_WINDOW = 0.2e-6
SETTLE_FRACTION = 0.1


def read_edges(path):
    """Edge times (s) from a file of one number a line, rising strictly."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    values = []
    with open(path, "r", encoding="ascii", errors="replace") as f:
        for lineno, line in enumerate(f, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                x = float(text)
            except ValueError:
                raise MeasError(f"{path}:{lineno}: not a number: {text!r}") from None
            if not math.isfinite(x):
                raise MeasError(f"{path}:{lineno}: {x!r} is not finite")
            values.append(x)
    if len(values) < 2:
        raise MeasError(f"{path}: {len(values)} edges, need at least 2")
    e = np.array(values)
    back = np.nonzero(np.diff(e) <= 0)[0]
    if back.size:
        k = int(back[0])
        raise MeasError(f"{path}: edge {k + 2} ({e[k + 1]:.6e}) does not follow {e[k]:.6e}")
    return e


def phase_trace(ref_edges, fb_edges, t0, t1):
    """(t_ref, t_fb - t_ref) for each REF edge in [t0, t1], paired with the nearest fb edge.

    Positive means fb lags. Any non-finite edge raises MeasError.
    """
    return phase_errors(ref_edges, fb_edges, t0, t1)


def static_offset(ref_edges, fb_edges, t0, t1):
    """Mean t_fb - t_ref (s) over REF edges in [t0, t1]: the loop's static phase offset."""
    return float(phase_trace(ref_edges, fb_edges, t0, t1)[1].mean())


def step_metrics(ref_edges, fb_edges, ts, t_end, offset=0.0):
    """StepMetrics (s) of the step at ts, read on REF edges in [ts, t_end).

    The error is read against `offset`, the loop's static phase offset (static_offset,
    taken where the run is most settled). The peak is the error of largest magnitude,
    signed, refined by a parabola through it and its two neighbours when it has both; the
    time to peak runs from ts to it. The settling time runs from ts to the moment |error|
    falls for the last time to 10 % of |peak|, linearly interpolated between the two REF
    edges around it. Raises MeasError when the error is still outside at the end of the
    segment.
    """
    ts = finite_value(ts, "step time")
    t_end = finite_value(t_end, "segment end")
    offset = finite_value(offset, "static offset")
    if not t_end > ts:
        raise MeasError(f"step at {ts:.6e} s: segment end {t_end:.6e} s is not after it")
    t, err = phase_trace(ref_edges, fb_edges, ts, np.nextafter(t_end, -np.inf))
    if t.size < 4:
        raise MeasError(f"step at {ts:.6e} s: {t.size} REF edges in its segment, need 4")
    r = err - offset

    # peak
    i = int(np.argmax(np.abs(r)))
    peak, t_peak = r[i], t[i]
    if 0 < i < r.size - 1:
        a, b, c = r[i - 1], r[i], r[i + 1]
        curve = a - 2 * b + c
        if curve != 0:
            shift = 0.5 * (a - c) / curve
            if abs(shift) <= 1:
                peak = b - 0.25 * (a - c) * shift
                t_peak = t[i] + shift * 0.5 * (t[i + 1] - t[i - 1])
    if peak == 0:
        raise MeasError(f"step at {ts:.6e} s: no response")

    # settling
    level = SETTLE_FRACTION * abs(peak)
    out = np.nonzero(np.abs(r) > level)[0]
    last = int(out[-1])
    if last == r.size - 1:
        raise MeasError(
            f"step at {ts:.6e} s: error {r[-1] * 1e12:.1f} ps still outside "
            f"{level * 1e12:.1f} ps at {t[-1]:.6e} s")
    x0, x1 = abs(r[last]), abs(r[last + 1])
    t_settle = t[last] + (x0 - level) / (x0 - x1) * (t[last + 1] - t[last])
    return StepMetrics(float(peak), float(t_peak - ts), float(t_settle - ts))


def lock_freq_error_ppm(ref_edges, fb_edges, t0, t1):
    """(f_fb / f_ref - 1) * 1e6, each frequency the least-squares slope over [t0, t1].

    The reference is measured over the same window, so the figure holds across the
    reference's own frequency step.
    """
    return (ls_period(ref_edges, t0, t1) / ls_period(fb_edges, t0, t1) - 1.0) * 1e6


def lock_phase_window_ns(ref_edges, fb_edges, t0, t1):
    """Largest |t_fb - t_ref| in ns over REF edges in [t0, t1]."""
    return phase_window_ns(ref_edges, fb_edges, t0, t1)


def compare(a, b):
    """Worst of |a - b| / |b| over peak, time to peak and settling time, in %.

    b is the reference (the transistor run). A field that is zero in both counts 0 %;
    zero in b alone cannot be compared and raises MeasError.
    """
    worst = 0.0
    for name, x, y in zip(StepMetrics._fields, a, b):
        x = finite_value(x, f"compare: {name}")
        y = finite_value(y, f"compare: reference {name}")
        if y == 0:
            if x != 0:
                raise MeasError(f"compare: reference {name} is 0")
            continue
        worst = max(worst, abs(x - y) / abs(y) * 100)
    return worst


Stimulus = namedtuple("Stimulus", "phase_step freq_step end lock_start")


def read_run(folder):
    """REF and fb edges of one agree run: ref_edges.txt and fb_edges.txt in folder."""
    return (read_edges(os.path.join(folder, "ref_edges.txt")),
            read_edges(os.path.join(folder, "fb_edges.txt")))


def run_metrics(ref, fb, stimulus):
    """Phase-step and frequency-step StepMetrics of one run.

    Both are read against the static offset over the last 0.2 us of the run.
    """
    s = stimulus
    stop = read_stop(ref, fb, s.end)
    offset = static_offset(ref, fb, stop - OFFSET_WINDOW, stop)
    return (step_metrics(ref, fb, s.phase_step, s.freq_step, offset),
            step_metrics(ref, fb, s.freq_step, stop, offset))


def read_stop(ref, fb, end):
    """The end of reading: half a REF period before the stimulus end, or after the last fb
    edge if that comes first.

    A REF edge near the end may have its fb edge after the run, and would pair with the
    fb edge before. Both edge lists must reach the end less two REF periods.
    """
    end = finite_value(end, "stimulus end")
    ref = finite_array(ref, "REF edges")
    fb = finite_array(fb, "fb edges")
    if ref.size < 2 or fb.size < 2:
        raise MeasError(f"{ref.size} REF and {fb.size} fb edges, need at least 2 of each")
    period = float(np.median(np.diff(ref)))
    for name, edges in (("REF", ref), ("fb", fb)):
        if edges[-1] < end - 2 * period:
            raise MeasError(f"{name} edges end at {edges[-1]:.6e} s, before the stimulus end "
                            f"{end:.6e} s")
    return min(end, fb[-1] + period) - 0.5 * period


def agree_figures(spice_folder, model_folder, stimulus):
    """The agree figures, in print order: the transistor run's lock, then the comparison."""
    s = stimulus
    ref, fb = read_run(spice_folder)
    model_ref, model_fb = read_run(model_folder)
    spice_phase, spice_freq = run_metrics(ref, fb, s)
    model_phase, model_freq = run_metrics(model_ref, model_fb, s)
    stop = read_stop(ref, fb, s.end)
    ppm = lock_freq_error_ppm(ref, fb, s.lock_start, stop)
    return {
        "lock_freq_error_ppm": abs(ppm),
        "lock_freq_error_signed_ppm": ppm,
        "lock_phase_window_ns": lock_phase_window_ns(ref, fb, s.lock_start, stop),
        "phase_step_err_pct": compare(model_phase, spice_phase),
        "freq_step_err_pct": compare(model_freq, spice_freq),
    }, {"spice": (spice_phase, spice_freq), "model": (model_phase, model_freq)}
