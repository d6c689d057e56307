"""Waveforms and threshold crossings.

read_wrdata reads a file written by ngspice's `wrdata` with `set wr_singlescale` and
`set wr_vecnames`: a first line of column names (`time v(ref) v(fb) ...`), then one
line of whitespace-separated numbers per time point, time in the first column.

crossings finds the times at which a signal crosses a threshold, by linear
interpolation between the two samples either side.

Every failure raises MeasError with a message that names the file, column or line:
a missing file, a missing column, a line that is not numbers, a NaN or infinite value,
time that steps backwards, or a signal that never crosses. Nothing returns zero or an
empty result in place of a measurement.
"""

import math
import os

import numpy as np


class MeasError(ValueError):
    """A measurement that cannot be made from its input."""


def finite_array(values, what):
    """values as a 1-D float array, or MeasError if any is not a finite number."""
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasError(f"{what}: not numbers") from None
    if a.ndim != 1:
        raise MeasError(f"{what}: a list of numbers is needed, not shape {a.shape}")
    bad = ~np.isfinite(a)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasError(f"{what}: value {k} is {a[k]!r}, not finite")
    return a


def finite_value(value, what):
    """value as a float, or MeasError if it is not a finite number."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise MeasError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(x):
        raise MeasError(f"{what}: {x!r} is not finite")
    return x


class Wave:
    """Columns of one wrdata file: wave.time, wave["v(ref)"], "v(ref)" in wave."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = list(names)
        self._data = data
        self.time = data[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasError(
                f"{self.path}: no column {name!r}; columns are {' '.join(self.names)}")
        return self._data[:, self.names.index(key)]


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a Wave.

    The first line names the columns, the first of them time. Each further line holds
    exactly one number per column. Time may repeat (ngspice may write a point twice at
    a breakpoint) but never step backwards. At least two time points are needed.
    """
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as f:
        lines = f.read().splitlines()
    if not lines or not lines[0].split():
        raise MeasError(f"{path}: empty file, no column names")
    names = [n.lower() for n in lines[0].split()]
    if names[0] != "time":
        raise MeasError(
            f"{path}: first column is {names[0]!r}, not 'time' "
            "(write it with set wr_singlescale and set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column names: {' '.join(names)}")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasError(
                f"{path}:{lineno}: {len(fields)} fields, expected {len(names)}: {line.strip()!r}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise MeasError(f"{path}:{lineno}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasError(f"{path}:{lineno}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} data lines, need at least 2")
    data = np.array(rows, dtype=float)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        k = int(np.argmax(steps < 0))
        raise MeasError(
            f"{path}: time steps backwards after data line {k + 1} "
            f"({data[k, 0]:.6e} -> {data[k + 1, 0]:.6e})")
    return Wave(path, names, data)


def crossings(t, v, threshold, edge="rise", name="signal"):
    """Times at which v crosses threshold, linearly interpolated.

    A sample is 'high' when v >= threshold. A rising crossing is a low sample
    followed by a high one, a falling crossing the reverse; the crossing time is
    where the straight line between the two samples meets the threshold. edge is
    "rise", "fall" or "both". Returns a sorted numpy array. Raises MeasError when the
    signal has no crossing of the kind asked for, or holds a value that is not finite.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    t = finite_array(t, f"{name}: time")
    v = finite_array(v, f"{name}: value")
    threshold = finite_value(threshold, f"{name}: threshold")
    if t.shape != v.shape or t.size < 2:
        raise MeasError(f"{name}: time and value must be equal 1-D arrays of 2 or more points")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{name}: time steps backwards")
    high = v >= threshold
    change = high[1:] != high[:-1]
    if edge == "rise":
        change &= high[1:]
    elif edge == "fall":
        change &= ~high[1:]
    i = np.nonzero(change)[0]
    if i.size == 0:
        kind = {"rise": "rising", "fall": "falling", "both": ""}[edge]
        raise MeasError(
            f"{name} never crosses {threshold:g} {kind}".rstrip()
            + f" (min {v.min():g}, max {v.max():g})")
    t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def wave_edges(wave, column, threshold, edge="rise"):
    """crossings of one column of a Wave, named after the file and column in errors."""
    return crossings(wave.time, wave[column], threshold, edge, name=f"{wave.path}: {column}")
