import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.edges import MeasError  # noqa: E402
from meas.step import (  # noqa: E402
    Stimulus, StepMetrics, compare, lock_freq_error_ppm, lock_phase_window_ns, phase_trace,
    read_edges, run_metrics, static_offset, step_metrics,
)

CLI = ROOT / "meas" / "step_cli.py"
NS = 1e-9
T_REF = 20 * NS
AGREE = Stimulus(phase_step=0.8e-6, freq_step=1.6e-6, end=2.8e-6, lock_start=1.8e-6)


# ---------------------------------------------------------------- stimulus and responses

# Second-order type-II loop: natural frequency wn, damping zeta, wd = wn sqrt(1 - zeta^2).
# The known answers are read off these curves on a 10 ps grid, apart from the REF-edge
# sampling the measure works on.

def phase_response(t, theta, wn, zeta):
    wd = wn * np.sqrt(1 - zeta ** 2)
    return theta * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))


def freq_response(t, d, wn, zeta):
    wd = wn * np.sqrt(1 - zeta ** 2)
    return d / wd * np.exp(-zeta * wn * t) * np.sin(wd * t)


def reference(t_first=3 * NS, s=AGREE, phase=1 * NS, ratio=1.001):
    """REF edges of the agree stimulus: 50 MHz, +1 ns at the phase step, +0.1 % at the
    frequency step. The first fb edge falls 1 ns before the first REF edge."""
    edges, t = [], t_first
    while t <= s.end + T_REF:
        late = phase if t >= s.phase_step else 0.0
        edges.append(t + late)
        t += T_REF if t + late < s.freq_step else T_REF / ratio
    return np.array(edges)


def agree_run(wn=2 * np.pi * 2e6, zeta=0.7, offset=30e-12, sign=1.0, s=AGREE):
    """(ref, fb): fb = ref + offset + the loop's responses to both steps."""
    ref = reference(s=s)
    e = np.full(ref.size, offset)
    e += -1 * NS * np.exp(-(ref - ref[0]) / 100e-9)          # the start's 1 ns, long gone
    a = (ref >= s.phase_step) & (ref < s.freq_step)
    e[a] += sign * phase_response(ref[a] - s.phase_step, -1 * NS, wn, zeta)
    b = ref >= s.freq_step
    e[b] += sign * freq_response(ref[b] - s.freq_step, 1e-3, wn, zeta)
    return ref, ref + e


def exact(response, duration, *args):
    """StepMetrics of a continuous response on a 10 ps grid."""
    t = np.arange(0, duration, 10e-12)
    r = response(t, *args)
    i = int(np.argmax(np.abs(r)))
    out = np.nonzero(np.abs(r) > 0.1 * abs(r[i]))[0]
    return StepMetrics(r[i], t[i], t[out[-1]])


def metrics(ref, fb, step, offset=30e-12):
    if step == "phase":
        return step_metrics(ref, fb, AGREE.phase_step, AGREE.freq_step, offset)
    return step_metrics(ref, fb, AGREE.freq_step, AGREE.end, offset)


# ---------------------------------------------------------------- known answers

def test_phase_trace_sign():
    ref = reference()
    t, err = phase_trace(ref, ref + 0.3 * NS, 0, 1e-6)
    assert t.size == 50 and np.allclose(err, 0.3 * NS)


def test_freq_step_known_answer():
    wn, zeta = 2 * np.pi * 2e6, 0.7
    ref, fb = agree_run(wn, zeta)
    m = metrics(ref, fb, "freq")
    want = exact(freq_response, AGREE.end - AGREE.freq_step, 1e-3, wn, zeta)
    assert m.peak == pytest.approx(want.peak, rel=0.005)
    assert m.time_to_peak == pytest.approx(want.time_to_peak, rel=0.02)
    assert m.settling == pytest.approx(want.settling, rel=0.005)
    assert m.peak > 0                       # REF early after its frequency rises: fb lags


def test_phase_step_known_answer():
    wn, zeta = 2 * np.pi * 2e6, 0.7
    ref, fb = agree_run(wn, zeta)
    m = metrics(ref, fb, "phase")
    first = ref[np.searchsorted(ref, AGREE.phase_step)]
    # responses are laid on REF edges from the step time on, so the first sample is
    # phase_response at first - ts
    peak = phase_response(first - AGREE.phase_step, -1 * NS, wn, zeta)
    t = np.arange(0, AGREE.freq_step - AGREE.phase_step, 10e-12)
    r = phase_response(t, -1 * NS, wn, zeta)
    out = np.nonzero(np.abs(r) > 0.1 * abs(peak))[0]
    assert m.peak == pytest.approx(peak, rel=1e-6)
    assert m.peak < 0                       # REF late: fb leads
    assert m.time_to_peak == pytest.approx(first - AGREE.phase_step, abs=1e-15)
    assert m.settling == pytest.approx(t[out[-1]], rel=0.005)


def test_static_offset_removed():
    a = metrics(*agree_run(offset=0.0), "freq", offset=0.0)
    b = metrics(*agree_run(offset=80e-12), "freq", offset=80e-12)
    assert compare(b, a) < 1e-6
    assert static_offset(*agree_run(offset=80e-12), 2.6e-6, 2.8e-6) == pytest.approx(80e-12,
                                                                                      abs=1e-13)


def test_run_metrics_take_the_offset_at_the_end():
    ref, fb = agree_run(offset=-45e-12)
    phase, freq = run_metrics(ref, fb, AGREE)
    assert compare(phase, metrics(ref, fb, "phase", -45e-12)) < 0.01
    assert compare(freq, metrics(ref, fb, "freq", -45e-12)) < 0.01


def test_run_end_edge_without_fb_is_left_out():
    # the run stops 10 ps after a REF edge whose fb edge comes 30 ps late: that REF edge
    # would pair with the previous fb edge, 20 ns off
    ref, fb = agree_run()
    cut = ref[ref < AGREE.end][-1] + 10e-12
    s = AGREE._replace(end=cut)
    phase, freq = run_metrics(ref[ref <= cut], fb[fb <= cut], s)
    assert abs(freq.settling - metrics(ref, fb, "freq").settling) < 1e-9
    assert abs(phase.peak - metrics(ref, fb, "phase").peak) < 1e-13


def test_run_stopped_before_the_last_fb_edge():
    # the run stops after a REF edge, before its fb edge: that REF edge is left out
    ref, fb = agree_run()
    last = ref[ref < AGREE.end][-1]
    keep_fb = fb[fb < last]
    phase, freq = run_metrics(ref[ref <= last], keep_fb, AGREE)
    assert compare(freq, metrics(ref, fb, "freq")) < 0.5
    assert compare(phase, metrics(ref, fb, "phase")) < 0.5


def test_short_run_fails():
    ref, fb = agree_run()
    with pytest.raises(MeasError, match="fb edges end at"):
        run_metrics(ref, fb[fb < 2.5e-6], AGREE)
    with pytest.raises(MeasError, match="REF edges end at"):
        run_metrics(ref[ref < 2.5e-6], fb, AGREE)


def test_factor_of_two_and_sign_are_seen():
    base = metrics(*agree_run(), "freq")
    slow = metrics(*agree_run(wn=np.pi * 2e6), "freq")
    flip = metrics(*agree_run(offset=-30e-12, sign=-1.0), "freq", offset=-30e-12)
    assert slow.settling == pytest.approx(2 * base.settling, rel=0.05)
    assert slow.time_to_peak == pytest.approx(2 * base.time_to_peak, rel=0.05)
    assert compare(slow, base) > 80
    assert flip.peak == pytest.approx(-base.peak, rel=1e-6)
    assert compare(flip, base) == pytest.approx(200, rel=1e-4)


def test_lock_figures():
    # the frequency step's tail still moves the error over the window: the fb period is
    # the REF period times 1 + s, s the least-squares slope of the error against time
    ref, fb = agree_run()
    w = (ref >= AGREE.lock_start) & (ref <= AGREE.end)
    slope = np.polyfit(ref[w], (fb - ref)[w], 1)[0]
    want = (1 / (1 + slope) - 1) * 1e6
    got = lock_freq_error_ppm(ref, fb, AGREE.lock_start, AGREE.end)
    assert got == pytest.approx(want, abs=0.05)
    assert abs(got) > 1                     # the tail is there, and seen

    # fb 50 ppm fast from the frequency step on
    fast = fb - np.where(fb > AGREE.freq_step, (fb - AGREE.freq_step) * 50e-6, 0)
    assert lock_freq_error_ppm(ref, fast, AGREE.lock_start, AGREE.end) == pytest.approx(
        got + 50, abs=0.1)
    assert lock_freq_error_ppm(fast, ref, AGREE.lock_start, AGREE.end) == pytest.approx(
        -got - 50, abs=0.1)

    # the phase window takes the worst edge, late or early
    for sign in (1, -1):
        late = fb.copy()
        k = int(np.searchsorted(ref, 2.3e-6))
        late[k] += sign * 0.4 * NS
        err = (late - ref)[w]
        assert lock_phase_window_ns(ref, late, AGREE.lock_start, AGREE.end) == pytest.approx(
            np.max(np.abs(err)) * 1e9, abs=1e-9)
        assert lock_phase_window_ns(ref, late, AGREE.lock_start, AGREE.end) > 0.36


# ---------------------------------------------------------------- compare

@pytest.mark.parametrize("which", [0, 1, 2])
def test_compare_picks_worst_either_field(which):
    b = StepMetrics(100e-12, 200e-9, 600e-9)
    a = list(b)
    a[which] *= 1.15
    a[(which + 1) % 3] *= 0.95
    assert compare(StepMetrics(*a), b) == pytest.approx(15, rel=1e-9)


def test_compare_is_against_the_reference():
    a, b = StepMetrics(120e-12, 1, 1), StepMetrics(100e-12, 1, 1)
    assert compare(a, b) == pytest.approx(20)
    assert compare(b, a) == pytest.approx(100 * 20 / 120)


def test_compare_rejects_zero_and_nan():
    b = StepMetrics(100e-12, 200e-9, 600e-9)
    with pytest.raises(MeasError, match="reference peak is 0"):
        compare(b, StepMetrics(0.0, 200e-9, 600e-9))
    assert compare(StepMetrics(0.0, 1, 1), StepMetrics(0.0, 1, 1)) == 0
    with pytest.raises(MeasError, match="not finite"):
        compare(StepMetrics(np.nan, 200e-9, 600e-9), b)
    with pytest.raises(MeasError, match="not finite"):
        compare(b, StepMetrics(100e-12, np.inf, 600e-9))


# ---------------------------------------------------------------- bad input

def test_not_settled_fails():
    ref, fb = agree_run(wn=2 * np.pi * 0.2e6)
    with pytest.raises(MeasError, match="still outside"):
        metrics(ref, fb, "freq")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
@pytest.mark.parametrize("which", ["ref", "fb"])
def test_non_finite_edge_fails(which, bad):
    ref, fb = agree_run()
    a = (ref if which == "ref" else fb).copy()
    a[100] = bad
    args = (a, fb) if which == "ref" else (ref, a)
    with pytest.raises(MeasError, match="not finite"):
        step_metrics(*args, AGREE.freq_step, AGREE.end)
    with pytest.raises(MeasError, match="not finite"):
        run_metrics(*args, AGREE)
    with pytest.raises(MeasError, match="not finite"):
        lock_freq_error_ppm(*args, AGREE.lock_start, AGREE.end)


def test_missing_edges_fail():
    ref, fb = agree_run()
    with pytest.raises(MeasError):
        step_metrics(ref, [], AGREE.freq_step, AGREE.end)
    with pytest.raises(MeasError, match="REF edges in its segment"):
        step_metrics(ref[ref < 1.65e-6], fb, AGREE.freq_step, AGREE.end)
    with pytest.raises(MeasError, match="not finite"):
        step_metrics(ref, fb, np.nan, AGREE.end)
    with pytest.raises(MeasError, match="not finite"):
        step_metrics(ref, fb, AGREE.freq_step, AGREE.end, offset=np.inf)


# ---------------------------------------------------------------- files and the command

def write_run(folder, ref, fb):
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "ref_edges.txt", ref, fmt="%.15e")
    np.savetxt(folder / "fb_edges.txt", fb, fmt="%.15e")


def run_cli(spice, model, *extra, s=AGREE):
    times = ["--phase-step", str(s.phase_step), "--freq-step", str(s.freq_step),
             "--end", str(s.end), "--lock-start", str(s.lock_start)]
    return subprocess.run([sys.executable, str(CLI), "--spice", str(spice), "--model", str(model),
                           *times, *extra], capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_cli_figures(tmp_path):
    write_run(tmp_path / "spice", *agree_run())
    write_run(tmp_path / "model", *agree_run(wn=2 * np.pi * 2.2e6))
    p = run_cli(tmp_path / "spice", tmp_path / "model")
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert list(f) == ["lock_freq_error_ppm", "lock_freq_error_signed_ppm",
                       "lock_phase_window_ns", "phase_step_err_pct", "freq_step_err_pct"]
    ref, fb = agree_run()
    stop = min(AGREE.end, fb[-1] + T_REF / 1.001) - T_REF / 1.001 / 2
    ppm = lock_freq_error_ppm(ref, fb, AGREE.lock_start, stop)
    assert f["lock_freq_error_signed_ppm"] == pytest.approx(ppm, rel=1e-5)
    assert f["lock_freq_error_ppm"] == pytest.approx(abs(ppm), rel=1e-5)
    w = (ref >= AGREE.lock_start) & (ref <= stop)
    assert f["lock_phase_window_ns"] == pytest.approx(np.max(np.abs(fb - ref)[w]) * 1e9, rel=1e-5)
    # wn 10 % high: times about 9 % short, the frequency step's peak 9 % low
    assert 6 < f["phase_step_err_pct"] < 12
    assert 6 < f["freq_step_err_pct"] < 12
    q = run_cli(tmp_path / "spice", tmp_path / "spice")
    assert figures(q.stdout)["freq_step_err_pct"] == 0
    r = run_cli(tmp_path / "spice", tmp_path / "model", "--steps-only")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == {k: f[k] for k in ("phase_step_err_pct", "freq_step_err_pct")}


def test_cli_fails_on_missing_file(tmp_path):
    write_run(tmp_path / "spice", *agree_run())
    (tmp_path / "model").mkdir()
    p = run_cli(tmp_path / "spice", tmp_path / "model")
    assert p.returncode != 0 and "no such file" in p.stderr and p.stdout == ""


@pytest.mark.parametrize("line, match", [
    ("garbage\n", "not a number"),
    ("nan\n", "not finite"),
    ("1e-9\n", "does not follow"),
])
def test_cli_fails_on_garbled_file(tmp_path, line, match):
    ref, fb = agree_run()
    write_run(tmp_path / "spice", ref, fb)
    write_run(tmp_path / "model", ref, fb)
    lines = (tmp_path / "model" / "fb_edges.txt").read_text().splitlines(keepends=True)
    lines.insert(50, line)
    (tmp_path / "model" / "fb_edges.txt").write_text("".join(lines))
    p = run_cli(tmp_path / "spice", tmp_path / "model")
    assert p.returncode != 0 and match in p.stderr and p.stdout == ""


def test_read_edges_needs_two(tmp_path):
    p = tmp_path / "e.txt"
    p.write_text("1e-9\n")
    with pytest.raises(MeasError, match="need at least 2"):
        read_edges(str(p))
