import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.edges import MeasError  # noqa: E402
from meas.step import (  # noqa: E402
    Stimulus, StepMetrics, agree_figures, compare, lock_freq_error_ppm, lock_phase_window_ns,
    phase_trace, pre_step_ppm, read_edges, run_metrics, static_offset, step_metrics,
)

CLI = ROOT / "meas" / "step_cli.py"
NS = 1e-9
T_REF = 20 * NS
AGREE = Stimulus(phase_step=0.8e-6, phase_end=1.6e-6, freq_step=0.8e-6, freq_end=2.0e-6,
                 lock_start=1.0e-6)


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


def reference(run, t_first=3 * NS, s=AGREE, phase=1 * NS, ratio=1.001):
    """REF edges of one agree run: 50 MHz, then +1 ns (phase run) or +0.1 % (frequency run)
    from its step. The first fb edge falls 1 ns before the first REF edge."""
    step = s.phase_step if run == "phase" else s.freq_step
    end = s.phase_end if run == "phase" else s.freq_end
    edges, t = [], t_first
    while t <= end + T_REF:
        late = phase if run == "phase" and t >= step else 0.0
        edges.append(t + late)
        t += T_REF if run == "phase" or t < step else T_REF / ratio
    return np.array(edges)


def agree_run(run="freq", wn=2 * np.pi * 2e6, zeta=0.7, offset=30e-12, sign=1.0, s=AGREE):
    """(ref, fb) of one run: fb = ref + offset + the start's 1 ns + the loop's step response."""
    ref = reference(run, s=s)
    e = np.full(ref.size, offset)
    e += -1 * NS * np.exp(-(ref - ref[0]) / 100e-9)          # the start's 1 ns, long gone
    if run == "phase":
        a = ref >= s.phase_step
        e[a] += sign * phase_response(ref[a] - s.phase_step, -1 * NS, wn, zeta)
    else:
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
        return step_metrics(ref, fb, AGREE.phase_step, AGREE.phase_end, offset)
    return step_metrics(ref, fb, AGREE.freq_step, AGREE.freq_end, offset)


# ---------------------------------------------------------------- known answers

def test_phase_trace_sign():
    ref = reference("phase")
    t, err = phase_trace(ref, ref + 0.3 * NS, 0, 0.6e-6)
    assert t.size == 30 and np.allclose(err, 0.3 * NS)


def test_freq_step_known_answer():
    wn, zeta = 2 * np.pi * 2e6, 0.7
    ref, fb = agree_run("freq", wn, zeta)
    m = metrics(ref, fb, "freq")
    want = exact(freq_response, AGREE.freq_end - AGREE.freq_step, 1e-3, wn, zeta)
    assert m.peak == pytest.approx(want.peak, rel=0.005)
    assert m.time_to_peak == pytest.approx(want.time_to_peak, rel=0.02)
    assert m.settling == pytest.approx(want.settling, rel=0.005)
    assert m.peak > 0                       # REF early after its frequency rises: fb lags


def test_phase_step_known_answer():
    wn, zeta = 2 * np.pi * 2e6, 0.7
    ref, fb = agree_run("phase", wn, zeta)
    m = metrics(ref, fb, "phase")
    first = ref[np.searchsorted(ref, AGREE.phase_step)]
    # responses are laid on REF edges from the step time on, so the first sample is
    # phase_response at first - ts
    peak = phase_response(first - AGREE.phase_step, -1 * NS, wn, zeta)
    t = np.arange(0, AGREE.phase_end - AGREE.phase_step, 10e-12)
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
    assert static_offset(*agree_run(offset=80e-12), 1.8e-6, 2.0e-6) == pytest.approx(80e-12,
                                                                                      abs=1e-13)


def test_both_steps_take_the_frequency_run_offset():
    # the phase run's own end is not read: it carries 50 ps more, which its own offset would
    # take out
    phase_run, freq_run = agree_run("phase", offset=-45e-12), agree_run("freq", offset=-45e-12)
    phase, freq = run_metrics(phase_run, freq_run, AGREE)
    assert compare(phase, metrics(*phase_run, "phase", -45e-12)) < 0.01
    assert compare(freq, metrics(*freq_run, "freq", -45e-12)) < 0.01
    lifted = (phase_run[0], phase_run[1] + 50e-12)
    phase, _ = run_metrics(lifted, freq_run, AGREE)
    assert compare(phase, metrics(*lifted, "phase", -45e-12)) < 0.01
    assert compare(phase, metrics(*lifted, "phase", 5e-12)) > 4


def test_runs_in_the_wrong_places_fail_or_differ():
    phase_run, freq_run = agree_run("phase"), agree_run("freq")
    with pytest.raises(MeasError, match="edges end at"):
        run_metrics(freq_run, phase_run, AGREE)      # the phase run is too short to be read to 2 us
    s = AGREE._replace(phase_end=AGREE.phase_step)
    with pytest.raises(MeasError, match="not after its step"):
        run_metrics(phase_run, freq_run, s)


def test_run_end_edge_without_fb_is_left_out():
    # the run stops 10 ps after a REF edge whose fb edge comes 30 ps late: that REF edge
    # would pair with the previous fb edge, 20 ns off
    ref, fb = agree_run("freq")
    cut = ref[ref < AGREE.freq_end][-1] + 10e-12
    s = AGREE._replace(freq_end=cut)
    _, freq = run_metrics(agree_run("phase"), (ref[ref <= cut], fb[fb <= cut]), s)
    assert abs(freq.settling - metrics(ref, fb, "freq").settling) < 1e-9


def test_run_stopped_before_the_last_fb_edge():
    # the run stops after a REF edge, before its fb edge: that REF edge is left out
    ref, fb = agree_run("phase")
    last = ref[ref < AGREE.phase_end][-1]
    phase, _ = run_metrics((ref[ref <= last], fb[fb < last]), agree_run("freq"), AGREE)
    assert compare(phase, metrics(ref, fb, "phase")) < 0.5


def test_short_run_fails():
    phase_run = agree_run("phase")
    ref, fb = agree_run("freq")
    with pytest.raises(MeasError, match="fb edges end at"):
        run_metrics(phase_run, (ref, fb[fb < 1.9e-6]), AGREE)
    with pytest.raises(MeasError, match="REF edges end at"):
        run_metrics(phase_run, (ref[ref < 1.9e-6], fb), AGREE)
    ref, fb = phase_run
    with pytest.raises(MeasError, match="fb edges end at"):
        run_metrics((ref, fb[fb < 1.5e-6]), agree_run("freq"), AGREE)


def test_factor_of_two_and_sign_are_seen():
    base = metrics(*agree_run(), "freq")
    slow = metrics(*agree_run(wn=np.pi * 2e6), "freq")
    flip = metrics(*agree_run(offset=-30e-12, sign=-1.0), "freq", offset=-30e-12)
    assert slow.settling == pytest.approx(2 * base.settling, rel=0.05)
    assert slow.time_to_peak == pytest.approx(2 * base.time_to_peak, rel=0.05)
    assert compare(slow, base) > 80
    assert flip.peak == pytest.approx(-base.peak, rel=1e-6)
    assert compare(flip, base) == pytest.approx(200, rel=1e-2)  # the start's tail is not flipped


def test_lock_figures():
    # the frequency step's tail still moves the error over the window: the fb period is
    # the REF period times 1 + s, s the least-squares slope of the error against time
    ref, fb = agree_run()
    w = (ref >= AGREE.lock_start) & (ref <= AGREE.freq_end)
    slope = np.polyfit(ref[w], (fb - ref)[w], 1)[0]
    want = (1 / (1 + slope) - 1) * 1e6
    got = lock_freq_error_ppm(ref, fb, AGREE.lock_start, AGREE.freq_end)
    assert got == pytest.approx(want, abs=0.05)
    assert abs(got) > 1                     # the tail is there, and seen

    # fb 50 ppm fast from the frequency step on
    fast = fb - np.where(fb > AGREE.freq_step, (fb - AGREE.freq_step) * 50e-6, 0)
    assert lock_freq_error_ppm(ref, fast, AGREE.lock_start, AGREE.freq_end) == pytest.approx(
        got + 50, abs=0.1)
    assert lock_freq_error_ppm(fast, ref, AGREE.lock_start, AGREE.freq_end) == pytest.approx(
        -got - 50, abs=0.1)

    # the phase window takes the worst edge, late or early
    for sign in (1, -1):
        late = fb.copy()
        k = int(np.searchsorted(ref, 1.5e-6))
        late[k] += sign * 0.4 * NS
        err = (late - ref)[w]
        assert lock_phase_window_ns(ref, late, AGREE.lock_start, AGREE.freq_end) == pytest.approx(
            np.max(np.abs(err)) * 1e9, abs=1e-9)
        assert lock_phase_window_ns(ref, late, AGREE.lock_start, AGREE.freq_end) > 0.36


@pytest.mark.parametrize("run", ["phase", "freq"])
def test_pre_step_error(run):
    # fb 40 ppm fast over the 0.2 us before the step, and far off after it, which the figure
    # must not see
    ref, fb = agree_run(run)
    at = AGREE.phase_step if run == "phase" else AGREE.freq_step
    base = pre_step_ppm(ref, fb, at)
    fast = fb - (fb - (at - 0.2e-6)) * 40e-6
    fast = np.where(fb >= at, fb + 5 * NS, fast)
    assert pre_step_ppm(ref, fast, at) == pytest.approx(base + 40, abs=0.2)
    assert pre_step_ppm(fast, ref, at) == pytest.approx(-base - 40, abs=0.2)
    # the start's 1 ns still decays there: fb leads less and less, so it runs slow
    w = (ref >= at - 0.2e-6) & (ref < at)
    slope = np.polyfit(ref[w], (fb - ref)[w], 1)[0]
    assert base == pytest.approx((1 / (1 + slope) - 1) * 1e6, abs=0.05)
    assert base < -5
    with pytest.raises(MeasError, match="not finite"):
        pre_step_ppm(ref, fb, np.nan)


def test_lock_window_must_open_after_the_step_tail():
    s = AGREE._replace(lock_start=AGREE.freq_step + 0.15e-6)
    with pytest.raises(MeasError, match="less than 0.2 us after the frequency step"):
        agree_figures({}, {}, s)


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
    a[60] = bad
    args = (a, fb) if which == "ref" else (ref, a)
    with pytest.raises(MeasError, match="not finite"):
        step_metrics(*args, AGREE.freq_step, AGREE.freq_end)
    with pytest.raises(MeasError, match="not finite"):
        run_metrics(agree_run("phase"), args, AGREE)
    with pytest.raises(MeasError, match="not finite"):
        lock_freq_error_ppm(*args, AGREE.lock_start, AGREE.freq_end)


def test_missing_edges_fail():
    ref, fb = agree_run()
    with pytest.raises(MeasError):
        step_metrics(ref, [], AGREE.freq_step, AGREE.freq_end)
    with pytest.raises(MeasError, match="REF edges in its segment"):
        step_metrics(ref[ref < 0.85e-6], fb, AGREE.freq_step, AGREE.freq_end)
    with pytest.raises(MeasError, match="not finite"):
        step_metrics(ref, fb, np.nan, AGREE.freq_end)
    with pytest.raises(MeasError, match="not finite"):
        step_metrics(ref, fb, AGREE.freq_step, AGREE.freq_end, offset=np.inf)


# ---------------------------------------------------------------- files and the command

def write_run(folder, ref, fb):
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "ref_edges.txt", ref, fmt="%.15e")
    np.savetxt(folder / "fb_edges.txt", fb, fmt="%.15e")


def write_runs(folder, **kwargs):
    for run in ("phase", "freq"):
        write_run(folder / run, *agree_run(run, **kwargs))


def run_cli(spice, model, *extra, s=AGREE):
    times = ["--phase-step", str(s.phase_step), "--phase-end", str(s.phase_end),
             "--freq-step", str(s.freq_step), "--freq-end", str(s.freq_end),
             "--lock-start", str(s.lock_start)]
    return subprocess.run([sys.executable, str(CLI), "--spice", str(spice), "--model", str(model),
                           *times, *extra], capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_cli_figures(tmp_path):
    write_runs(tmp_path / "spice")
    write_runs(tmp_path / "model", wn=2 * np.pi * 2.2e6)
    p = run_cli(tmp_path / "spice", tmp_path / "model")
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert list(f) == ["lock_freq_error_ppm", "lock_freq_error_signed_ppm",
                       "lock_phase_window_ns", "phase_run_pre_step_ppm", "freq_run_pre_step_ppm",
                       "phase_step_err_pct", "freq_step_err_pct"]
    ref, fb = agree_run()
    stop = min(AGREE.freq_end, fb[-1] + T_REF / 1.001) - T_REF / 1.001 / 2
    ppm = lock_freq_error_ppm(ref, fb, AGREE.lock_start, stop)
    assert f["lock_freq_error_signed_ppm"] == pytest.approx(ppm, rel=1e-5)
    assert f["lock_freq_error_ppm"] == pytest.approx(abs(ppm), rel=1e-5)
    w = (ref >= AGREE.lock_start) & (ref <= stop)
    assert f["lock_phase_window_ns"] == pytest.approx(np.max(np.abs(fb - ref)[w]) * 1e9, rel=1e-5)
    assert f["freq_run_pre_step_ppm"] == pytest.approx(pre_step_ppm(ref, fb, AGREE.freq_step),
                                                       rel=1e-5)
    assert f["phase_run_pre_step_ppm"] == pytest.approx(
        pre_step_ppm(*agree_run("phase"), AGREE.phase_step), rel=1e-5)
    # wn 10 % high: times about 9 % short, the frequency step's peak 9 % low
    assert 6 < f["phase_step_err_pct"] < 12
    assert 6 < f["freq_step_err_pct"] < 12
    q = run_cli(tmp_path / "spice", tmp_path / "spice")
    assert figures(q.stdout)["freq_step_err_pct"] == 0
    r = run_cli(tmp_path / "spice", tmp_path / "model", "--steps-only")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == {k: f[k] for k in ("phase_step_err_pct", "freq_step_err_pct")}


def test_cli_each_step_read_in_its_own_run(tmp_path):
    # a model whose phase run alone is slow moves the phase figure alone
    write_runs(tmp_path / "spice")
    write_runs(tmp_path / "model")
    write_run(tmp_path / "model" / "phase", *agree_run("phase", wn=np.pi * 2e6))
    f = figures(run_cli(tmp_path / "spice", tmp_path / "model").stdout)
    assert f["phase_step_err_pct"] > 40 and f["freq_step_err_pct"] < 1e-6


def test_cli_fails_on_missing_file(tmp_path):
    write_runs(tmp_path / "spice")
    write_runs(tmp_path / "model")
    (tmp_path / "model" / "phase" / "fb_edges.txt").unlink()
    p = run_cli(tmp_path / "spice", tmp_path / "model")
    assert p.returncode != 0 and "no such file" in p.stderr and p.stdout == ""


@pytest.mark.parametrize("line, match", [
    ("garbage\n", "not a number"),
    ("nan\n", "not finite"),
    ("1e-9\n", "does not follow"),
])
@pytest.mark.parametrize("run", ["phase", "freq"])
def test_cli_fails_on_garbled_file(tmp_path, line, match, run):
    write_runs(tmp_path / "spice")
    write_runs(tmp_path / "model")
    lines = (tmp_path / "model" / run / "fb_edges.txt").read_text().splitlines(keepends=True)
    lines.insert(50, line)
    (tmp_path / "model" / run / "fb_edges.txt").write_text("".join(lines))
    p = run_cli(tmp_path / "spice", tmp_path / "model")
    assert p.returncode != 0 and match in p.stderr and p.stdout == ""


def test_cli_fails_on_an_early_lock_window(tmp_path):
    write_runs(tmp_path / "spice")
    write_runs(tmp_path / "model")
    p = run_cli(tmp_path / "spice", tmp_path / "model", s=AGREE._replace(lock_start=0.9e-6))
    assert p.returncode != 0 and "after the frequency step" in p.stderr and p.stdout == ""


def test_read_edges_needs_two(tmp_path):
    p = tmp_path / "e.txt"
    p.write_text("1e-9\n")
    with pytest.raises(MeasError, match="need at least 2"):
        read_edges(str(p))
