import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fit_blocks as fb  # noqa: E402
import pump_bench  # noqa: E402
from meas.edges import MeasError, read_wrdata  # noqa: E402
from meas.ripple import (  # noqa: E402
    cycle_means, fundamental, lock_chord, pair_delay, spur_dbc, steady_frequency, worst_spur, zero_drift,
)
from model_bench import BenchError  # noqa: E402

FREF = 50e6
PERIOD = 1 / FREF


def pulse_wave(a1=100e-6, phase=0.7, drift=3e-6, cycles=6, pulse=5e-3, seed=1):
    """vctrl at 0.8 V with a 50 MHz line, its third harmonic, a ramp of `drift` volts a cycle
    and a triangular pulse (`pulse` high, 300 ps wide) 2 ns into each cycle, on an uneven time
    grid that holds the pulses' corners. Returns the times, the values and the 50 MHz
    component that the line and the pulses make together."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(5e-12, 150e-12, 4000))
    t = t[t < cycles * PERIOD + 1e-9]
    half = 150e-12
    centres = 2e-9 + np.arange(cycles + 1) * PERIOD
    t = np.unique(np.concatenate([t, centres - half, centres, centres + half]))
    t = t[t < cycles * PERIOD + 1e-9]
    w = 2 * math.pi * FREF
    v = 0.8 + a1 * np.cos(w * t + phase) + 0.5 * a1 * np.cos(3 * w * t) + drift * t / PERIOD
    for c in centres:
        v += pulse * np.clip(1 - np.abs(t - c) / half, 0, None)
    x = w * half / 2
    line = a1 * np.exp(1j * phase)
    line += 2 / PERIOD * pulse * half * (math.sin(x) / x) ** 2 * np.exp(-1j * w * 2e-9)
    return t, v, line


# 50 MHZ COMPONENT

def test_fundamental_known_answer():
    t, v, line = pulse_wave()
    amplitude, drift = fundamental(t, v, 1e-9, PERIOD, 4)
    assert abs(line - 100e-6 * np.exp(0.7j)) > 50e-6
    assert amplitude == pytest.approx(line, rel=0.01)
    assert drift == pytest.approx(3e-6, rel=0.01)


def test_fundamental_without_drift_removal_would_read_wrong():
    # over whole cycles the ramp alone puts about d / pi on the line, here 10 uV
    t, v, line = pulse_wave(a1=20e-6, drift=30e-6, pulse=0.0)
    amplitude, drift = fundamental(t, v, 1e-9, PERIOD, 4)
    assert abs(amplitude) == pytest.approx(20e-6, rel=0.02)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=0.02)
    assert drift == pytest.approx(30e-6, rel=0.01)


def test_fundamental_scales_and_changes_sign():
    t, v, _ = pulse_wave(a1=50e-6, phase=0.0, drift=0.0, pulse=0.0)
    small, _ = fundamental(t, v, 1e-9, PERIOD, 4)
    t, v, _ = pulse_wave(a1=100e-6, phase=math.pi, drift=0.0, pulse=0.0)
    large, _ = fundamental(t, v, 1e-9, PERIOD, 4)
    assert abs(large) / abs(small) == pytest.approx(2.0, rel=0.01)
    assert large.real < 0 < small.real


def test_cycle_means_of_a_ramp():
    t = np.linspace(0, 4 * PERIOD, 801)
    v = 0.5 + 1e-3 * t / PERIOD
    means = cycle_means(t, v, 0.0, PERIOD, 4)
    assert means == pytest.approx(0.5 + 1e-3 * (np.arange(4) + 0.5), rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "one cycle", "shape"])
def test_fundamental_rejects_bad_waves(change):
    t, v, _ = pulse_wave()
    start, cycles = 1e-9, 4
    if change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "short":
        cycles = 7
    elif change == "backwards":
        t = t.copy()
        t[50], t[51] = t[51], t[50]
    elif change == "one cycle":
        cycles = 1
    elif change == "shape":
        v = v[:-1]
    with pytest.raises(MeasError):
        fundamental(t, v, start, PERIOD, cycles)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text("time v(vctrl) i(vout)\n0 0.8 0\n1e-9 0.8 x\n")
    with pytest.raises(MeasError):
        read_wrdata(path)
    with pytest.raises(MeasError):
        read_wrdata(tmp_path / "missing.txt")


# SPUR AND WORST CARRIER

def test_spur_known_answer():
    # 500 MHz/V and 100 uV give 50 kHz of deviation, an index of 1e-3 and sidebands of 5e-4
    assert spur_dbc(500e6, 100e-6, 50e6) == pytest.approx(20 * math.log10(5e-4), abs=1e-9)
    assert spur_dbc(1000e6, 100e-6, 50e6) == pytest.approx(spur_dbc(500e6, 100e-6, 50e6) + 6.0206,
                                                            abs=1e-3)


@pytest.mark.parametrize("kvco, a1, fref", [(0, 1e-4, 5e7), (5e8, -1e-4, 5e7), (5e8, 1e-4, 0),
                                            (math.nan, 1e-4, 5e7), ("x", 1e-4, 5e7)])
def test_spur_rejects_bad_input(kvco, a1, fref):
    with pytest.raises(MeasError):
        spur_dbc(kvco, a1, fref)


def test_worst_spur_in_both_orders():
    spurs = {400e6: -74.8, 600e6: -77.7, 700e6: -66.4}
    assert worst_spur(spurs) == (700e6, -66.4)
    assert worst_spur(dict(reversed(list(spurs.items())))) == (700e6, -66.4)
    assert worst_spur({400e6: -60.0, 700e6: -66.4}) == (400e6, -60.0)
    assert worst_spur({700e6: -66.4, 400e6: -60.0}) == (400e6, -60.0)


def test_worst_spur_rejects_bad_input():
    with pytest.raises(MeasError):
        worst_spur({})
    with pytest.raises(MeasError):
        worst_spur({400e6: -70.0, 600e6: math.nan})


# ZERO-DRIFT SEARCH

def line_runs(offsets, root=4.5e-12, slope=1.2e6, noise=()):
    """Runs whose drift and phasor move as straight lines in the offset."""
    runs = []
    for k, x in enumerate(offsets):
        drift = slope * (x - root) + (noise[k] if k < len(noise) else 0.0)
        phasor = complex(40e-6 + 2e6 * (x - root), 3e6 * (x - root))
        runs.append((x, drift, (phasor, 2 * phasor)))
    return runs


def test_zero_drift_known_answer_in_both_orders():
    runs = line_runs([0.0, 10e-12, 5e-12])
    for order in (runs, runs[::-1]):
        root, slope, (phasor, twice) = zero_drift(order)
        assert root == pytest.approx(4.5e-12, rel=1e-6)
        assert slope == pytest.approx(1.2e6, rel=1e-6)
        assert phasor == pytest.approx(complex(40e-6, 0), abs=1e-12)
        assert twice == pytest.approx(2 * phasor)


def test_zero_drift_with_a_falling_drift():
    root, slope, _ = zero_drift(line_runs([0.0, 10e-12], root=-3e-12, slope=-0.8e6))
    assert root == pytest.approx(-3e-12, rel=1e-6)
    assert slope < 0


@pytest.mark.parametrize("runs", [
    [(0.0, 1e-6, (1j,))],                                   # one run
    [(0.0, 1e-6, (1j,)), (0.0, 2e-6, (1j,))],               # one offset twice
    [(0.0, 1e-6, (1j,)), (1e-11, 1e-6, (1j,))],             # the drift does not move
    [(0.0, 1e-6, (1j,)), (1e-11, math.nan, (1j,))],         # garbled drift
    [(0.0, 1e-6, (1j,)), (1e-11, 2e-6, (1j, 2j))],          # unequal values
])
def test_zero_drift_rejects_bad_runs(runs):
    with pytest.raises(MeasError):
        zero_drift(runs)


class FakeLockRunner:
    """lock_runs in place of ngspice: straight-line runs, or a drift that jumps across zero."""

    def __init__(self, settles=True):
        self.settles = settles
        self.calls = []

    def __call__(self, runner, name, vlock, trim, cring, offsets):
        self.calls.append(tuple(offsets))
        runs = []
        for x in offsets:
            # fb reaches the pfd 1 ps after its source
            if self.settles:
                runs += [(x, d, p, i, x + 1e-12) for x, d, (p, i) in line_runs([x])]
            else:
                # never nearer zero than 3 ps of offset
                drift = 1.2e6 * (x - 4.5e-12) + math.copysign(3.6e-6, x - 4.5e-12)
                runs.append((x, drift, 40e-6 + 0j, 1e-8 + 0j, x + 1e-12))
        return runs


def test_lock_search_stops_within_the_tolerance(monkeypatch):
    fake = FakeLockRunner()
    monkeypatch.setattr(pump_bench, "lock_runs", fake)
    (phasor, current, delay), runs = pump_bench.lock_search(None, "600", 0.8, 5, 1e-14)
    assert fake.calls[0] == pump_bench.LOCK_FIRST
    assert len(runs) == 3
    assert delay == pytest.approx(5.5e-12, abs=1e-15)
    assert abs(phasor) == pytest.approx(40e-6, rel=1e-6)
    assert current == pytest.approx(2 * phasor)


def test_lock_search_is_bounded(monkeypatch):
    fake = FakeLockRunner(settles=False)
    monkeypatch.setattr(pump_bench, "lock_runs", fake)
    with pytest.raises(BenchError):
        pump_bench.lock_search(None, "600", 0.8, 5, 1e-14)
    assert sum(len(call) for call in fake.calls) == pump_bench.LOCK_RUNS


def test_pair_delay_known_answer_either_side():
    ref = 2e-9 + np.arange(8) * PERIOD
    assert pair_delay(ref, ref + 4.5e-12, 1e-9, 9 * PERIOD, PERIOD) == pytest.approx(4.5e-12)
    assert pair_delay(ref, ref - 4.5e-12, 1e-9, 9 * PERIOD, PERIOD) == pytest.approx(-4.5e-12)
    # only REF edges inside the window count
    fb = ref + np.where(np.arange(8) < 5, 1e-12, 3e-12)
    assert pair_delay(ref, fb, ref[5] - 1e-12, ref[7] + 1e-12, PERIOD) == pytest.approx(3e-12)


def test_pair_delay_rejects_missing_edges():
    ref = 2e-9 + np.arange(8) * PERIOD
    with pytest.raises(MeasError):
        pair_delay(ref, ref + 0.3 * PERIOD, 0.0, 9 * PERIOD, PERIOD)     # fb too far
    with pytest.raises(MeasError):
        pair_delay(ref, [], 0.0, 9 * PERIOD, PERIOD)                     # no fb at all
    with pytest.raises(MeasError):
        pair_delay(ref, ref, 10 * PERIOD, 11 * PERIOD, PERIOD)           # no REF in the window


# KVCO

def test_steady_frequency_known_answer():
    # six start-up periods 5 % long, then 600 MHz
    periods = [1.05 / 600e6] * 6 + [1 / 600e6] * 8
    edges = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    assert steady_frequency(edges, 6, 5) == pytest.approx(600e6, rel=1e-12)
    assert steady_frequency(edges, 0, 5) < 590e6


def test_steady_frequency_rejects_bad_edges():
    edges = 1e-9 + np.arange(10) / 600e6
    with pytest.raises(MeasError):
        steady_frequency(edges, 6, 5)                       # three periods left
    with pytest.raises(MeasError):
        steady_frequency(edges[::-1], 0, 5)                 # backwards
    with pytest.raises(MeasError):
        steady_frequency(np.append(edges, np.nan), 0, 5)    # garbled


def parabola(v):
    return 600e6 + 350e6 * (v - 0.79) - 200e6 * (v - 0.79) ** 2


def test_lock_chord_known_answer_in_either_order():
    # the chord of a parabola has the slope of its midpoint, and lies 80 kHz off it there
    levels = [(0.77, parabola(0.77)), (0.81, parabola(0.81))]
    for order in (levels, levels[::-1]):
        vlock, kvco = lock_chord(order, 600e6, 0.02)
        assert vlock == pytest.approx(0.79 + 80e3 / 350e6, abs=1e-6)
        assert kvco == pytest.approx(350e6, rel=1e-9)
    # a crossing up to `reach` outside the levels is taken on the line
    vlock, _ = lock_chord(levels, parabola(0.82), 0.02)
    assert vlock == pytest.approx(0.82, abs=1e-3)


@pytest.mark.parametrize("levels, carrier", [
    ([(0.77, 590e6), (0.81, 610e6)], 625e6),                # beyond the reach above
    ([(0.77, 590e6), (0.81, 610e6)], 575e6),                # and below
    ([(0.77, 610e6), (0.81, 590e6)], 600e6),                # falling
    ([(0.77, 590e6), (0.77, 610e6)], 600e6),                # one vctrl twice
    ([(0.77, 590e6)], 600e6),                               # one level
    ([(0.77, 590e6), (0.81, math.nan)], 600e6),             # garbled
])
def test_lock_chord_rejects_bad_levels(levels, carrier):
    with pytest.raises(MeasError):
        lock_chord(levels, carrier, 0.02)


# PUMP MISMATCH

def test_cp_mismatch_known_answer():
    grid = [0.3, 0.35, 0.8, 1.2, 1.25]
    up = [30e-6, 20.6e-6, 20e-6, 20.2e-6, 10e-6]
    down = [10e-6, 19.4e-6, 20e-6, 20.2e-6, 30e-6]
    # 0.3 and 1.25 V lie outside 0.35-1.2 V; 1.2 uA over a mean of 20 uA is 6 %
    assert fb.cp_mismatch(grid, up, down, 0.35, 1.2) == pytest.approx(0.06, rel=1e-9)
    assert fb.cp_mismatch(grid, down, up, 0.35, 1.2) == pytest.approx(0.06, rel=1e-9)


@pytest.mark.parametrize("grid, up, down", [
    ([0.4, 0.8], [20e-6, 20e-6], [20e-6, 20e-6]),                       # two points
    ([0.4, 0.8, 1.2], [20e-6, 0.0, 20e-6], [20e-6, 20e-6, 20e-6]),      # a dead source
    ([0.4, 0.8, 1.2], [20e-6, math.nan, 20e-6], [20e-6, 20e-6, 20e-6]),
])
def test_cp_mismatch_rejects_bad_sweeps(grid, up, down):
    with pytest.raises(MeasError):
        fb.cp_mismatch(grid, up, down, 0.35, 1.2)


class FakeCpRunner:
    """Runner.run in place of ngspice: writes the cp deck's value lines."""

    def __init__(self, folder, lines):
        self.ctx = {"vdd": 1.8}
        self.folder = folder
        self.lines = lines

    def run(self, template, values, name):
        assert template == "cp.sp" and "@" not in values["TRIMS"]
        (self.folder / "cp.log").write_text("\n".join(self.lines) + "\n")
        return self.folder


def cp_log(trim=5, up=20.6e-6, down=19.4e-6, idle=0.1e-6, grid=(0.3, 0.35, 0.8, 1.2, 1.25)):
    lines = []
    for v in grid:
        lines += [f"fitval cp.idle.t{trim} {v} {idle}", f"fitval cp.up.t{trim} {v} {up + idle}",
                  f"fitval cp.dn.t{trim} {v} {down - idle}"]
    return lines


def test_cp_mismatches_takes_the_idle_current_off(tmp_path):
    # the pump's own output at idle adds to up and takes from dn: 1.2 uA over 20 uA
    runner = FakeCpRunner(tmp_path, cp_log())
    assert pump_bench.cp_mismatches(runner, [5]) == {5: pytest.approx(0.06, rel=1e-6)}


@pytest.mark.parametrize("lines", [
    cp_log(grid=(0.35, 0.8)),                                          # too few points
    cp_log()[:-1],                                                      # dn short of a point
    cp_log()[:2] + ["fitval cp.dn.t5 0.3 x"] + cp_log()[3:],           # garbled value
    [line.replace("t5", "t6") for line in cp_log()],                   # another trim's sweeps
])
def test_cp_mismatches_rejects_bad_logs(tmp_path, lines):
    with pytest.raises(MeasError):
        pump_bench.cp_mismatches(FakeCpRunner(tmp_path, lines), [5])


def test_cp_lines_cover_each_trim():
    text = pump_bench.cp_lines([3, 5], 1.8)
    for trim in (3, 5):
        for kind in ("idle", "up", "dn"):
            assert f"cp.{kind}.t{trim}" in text
    assert text.count("dc vvc") == 6
