from collections import namedtuple

import numpy as np

from meas.edges import MeasError, finite_array, finite_value

Pulse = namedtuple("Pulse", "start width level")


def _edges(rises, falls, t0, t1, what):
    """Edges in [t0, t1] in time order with their kind (True for rising).

    Rising and falling edges must alternate, since a clock that crosses twice the same way has
    been read wrong. Fewer than two edges, or a value that is not a finite number, fail too.
    """
    t0 = finite_value(t0, f"{what}: window start")
    t1 = finite_value(t1, f"{what}: window end")
    if not t1 > t0:
        raise MeasError(f"{what}: window [{t0:g}, {t1:g}] is empty")
    r = finite_array(rises, f"{what}: rising edges")
    f = finite_array(falls, f"{what}: falling edges")
    r = r[(r >= t0) & (r <= t1)]
    f = f[(f >= t0) & (f <= t1)]
    times = np.concatenate([r, f])
    kinds = np.concatenate([np.ones(r.size, bool), np.zeros(f.size, bool)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if times.size < 2:
        raise MeasError(f"{what}: {times.size} edges in [{t0:g}, {t1:g}], no whole pulse")
    same = np.nonzero(kinds[1:] == kinds[:-1])[0]
    if same.size:
        k = int(same[0])
        kind = "rising" if kinds[k] else "falling"
        raise MeasError(f"{what}: two {kind} edges in a row at {times[k]:.6e} and "
                        f"{times[k + 1]:.6e}")
    return times, kinds


def pulses(rises, falls, t0, t1, what="pulses"):
    """Every whole pulse in [t0, t1] (both its edges inside) as Pulse(start, width, level),
    level 1 for a high time."""
    times, kinds = _edges(rises, falls, t0, t1, what)
    return [Pulse(float(a), float(b - a), int(k)) for a, b, k in zip(times[:-1], times[1:],
                                                                       kinds[:-1])]


def least_pulse(rises, falls, t0, t1, what="pulses"):
    """The shortest whole high or low time in [t0, t1]; the earliest of equal ones."""
    found = pulses(rises, falls, t0, t1, what)
    return min(found, key=lambda p: (p.width, p.start))


def high_share(rises, falls, t0, t1, what="duty"):
    """High time over whole periods from the first rising edge in [t0, t1] to the last."""
    times, kinds = _edges(rises, falls, t0, t1, what)
    first = int(np.argmax(kinds))
    last = len(kinds) - 1 - int(np.argmax(kinds[::-1]))
    if not kinds[first] or last - first < 2:
        raise MeasError(f"{what}: no whole period in [{t0:g}, {t1:g}]")
    times, kinds = times[first:last + 1], kinds[first:last + 1]
    high = float(np.sum(times[1::2] - times[0:-1:2]))
    return high / float(times[-1] - times[0])


def count_in(edges, t0, t1, what="edges"):
    """Edges in [t0, t1)."""
    t0 = finite_value(t0, f"{what}: window start")
    t1 = finite_value(t1, f"{what}: window end")
    e = finite_array(edges, what)
    return int(np.count_nonzero((e >= t0) & (e < t1)))


def worst(cases):
    """(name, value) of the least value among (name, value) pairs; the first of equal ones."""
    cases = list(cases)
    if not cases:
        raise MeasError("worst: no cases")
    best = None
    for name, value in cases:
        value = finite_value(value, f"worst: case {name}")
        if best is None or value < best[1]:
            best = (name, value)
    return best



def enable_delays(rises, falls, on_edges, off_edges, gap, what="enable"):
    """Delays from each enable edge to OUT acting on it: from an enable's fall to the start of
    OUT's next low time longer than gap, and from its rise to the end of the first such low
    time that ends after it. A low time before OUT's first rising edge counts as long."""
    gap = finite_value(gap, f"{what}: gap")
    r = finite_array(rises, f"{what}: rising edges")
    f = finite_array(falls, f"{what}: falling edges")
    if not (r.size and f.size):
        raise MeasError(f"{what}: OUT has {r.size} rising and {f.size} falling edges")
    span = (min(r.min(), f.min()), max(r.max(), f.max()))
    times, kinds = _edges(r, f, *span, what)
    lows = [(a, b) for a, b, k in zip(times[:-1], times[1:], kinds[:-1]) if not k and b - a > gap]
    if kinds[0]:
        lows.insert(0, (-np.inf, times[0]))
    starts = np.array([a for a, _ in lows])
    ends = np.array([b for _, b in lows])
    on, off = [], []
    for t in finite_array(on_edges, f"{what}: rising enable edges"):
        later = ends[ends > t]
        if not later.size:
            raise MeasError(f"{what}: OUT never starts again after the enable's rise at {t:.6e}")
        on.append(float(later[0] - t))
    for t in finite_array(off_edges, f"{what}: falling enable edges"):
        later = starts[starts > t]
        if not later.size:
            raise MeasError(f"{what}: OUT never stops after the enable's fall at {t:.6e}")
        off.append(float(later[0] - t))
    return on, off
