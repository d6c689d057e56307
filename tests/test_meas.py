"""Tests of the measurement code (meas/) and the loop bench's post script.

Inputs are made here, in code, except tests/cases/meas_wrdata_pair.txt: ngspice-45's own
wrdata output (set wr_singlescale, set wr_vecnames) of two pulse sources into 1 kohm,
  V1 ref 0 pulse(0 1.8 1n 0.2n 0.2n 3n 10n)
  V2 fb  0 pulse(0 1.8 3n 0.2n 0.2n 3n 10n)
  tran 1n 12n
so ref crosses 0.9 V rising at 1.1 ns and 11.1 ns and falling at 4.3 ns, fb rising at 3.1 ns.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import (  # noqa: E402
    MeasError, crossings, first_last_freq_error_ppm, freq_error_ppm, ls_period, phase_errors,
    phase_window_ns, read_wrdata, swallow_count, swallow_events, swallow_miscount, swallows,
    tie, tie_pp_ns, wave_edges,
)

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "loop_post.py"
NS = 1e-9


# ---------------------------------------------------------------- helpers

def write_wrdata(path, names, columns):
    """A file in ngspice's wrdata layout: header of names, then rows of %.10e."""
    data = np.column_stack(columns)
    with open(path, "w") as f:
        f.write(" " + "  ".join(f"{n:<15}" for n in names) + "\n")
        for row in data:
            f.write(" " + "  ".join(f"{x:.10e}" for x in row) + " \n")


def pwl_square(rises, falls, vdd, edge=50e-12):
    """Breakpoints of a 0..vdd square wave: linear ramps of `edge` centred on each time."""
    pts = [(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, vdd) for t in rises]
    pts += [(t - edge / 2, vdd) for t in falls] + [(t + edge / 2, 0.0) for t in falls]
    pts.sort()
    return np.array(pts)


def sample(pwl, t, v_start):
    """Value of a piecewise-linear wave at times t (v_start before its first point)."""
    tp = np.concatenate([[t[0] - 1.0], pwl[:, 0]])
    vp = np.concatenate([[v_start], pwl[:, 1]])
    return np.interp(t, tp, vp)


# ---------------------------------------------------------------- reading and edges

def test_reads_ngspice_file_and_edges():
    w = read_wrdata(str(CASES / "meas_wrdata_pair.txt"))
    assert w.names == ["time", "v(ref)", "v(fb)"]
    rise = wave_edges(w, "v(ref)", 0.9, "rise")
    fall = wave_edges(w, "v(ref)", 0.9, "fall")
    both = wave_edges(w, "v(ref)", 0.9, "both")
    np.testing.assert_allclose(rise, [1.1 * NS, 11.1 * NS], atol=1e-13)
    np.testing.assert_allclose(fall, [4.3 * NS], atol=1e-13)
    np.testing.assert_allclose(both, [1.1 * NS, 4.3 * NS, 11.1 * NS], atol=1e-13)
    fb = wave_edges(w, "v(fb)", 0.9, "rise")
    assert phase_window_ns(rise, fb, 0, 2 * NS) == pytest.approx(2.0, abs=1e-3)


def test_crossing_interpolates_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.4, 1.6, 0.0])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.0 + 0.5 / 1.2])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([2.0 + 0.7 / 1.6])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(str(tmp_path / "nothing.txt"))


def test_missing_column_fails():
    w = read_wrdata(str(CASES / "meas_wrdata_pair.txt"))
    with pytest.raises(MeasError, match=r"no column 'v\(req\)'"):
        w["v(req)"]


@pytest.mark.parametrize("bad, match", [
    (" 2.0e-09  1.8e+00  garbage\n", "not a number"),
    (" 2.0e-09  1.8e+00\n", "2 fields, expected 3"),
    (" 2.0e-09  nan  0.0\n", "non-finite"),
    (" 0.5e-09  1.8e+00  0.0\n", "steps backwards"),
])
def test_garbled_line_fails(tmp_path, bad, match):
    text = (CASES / "meas_wrdata_pair.txt").read_text().splitlines(keepends=True)
    text.insert(20, bad)
    p = tmp_path / "w.txt"
    p.write_text("".join(text))
    with pytest.raises(MeasError, match=match):
        read_wrdata(str(p))


def test_header_must_start_with_time(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" v(ref) v(fb)\n 0 0\n 1 1\n")
    with pytest.raises(MeasError, match="not 'time'"):
        read_wrdata(str(p))


def test_never_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasError, match="never crosses"):
        crossings(t, np.full(11, 0.3), 0.9, "both")
    with pytest.raises(MeasError, match="never crosses 0.9 falling"):
        crossings(t, t * 1.8, 0.9, "fall")


# ---------------------------------------------------------------- frequency error

F_RING = 621e6


def train(f, t_end, t_start=0.0):
    return t_start + np.arange(int((t_end - t_start) * f) + 1) / f


@pytest.mark.parametrize("ppm", [120.0, -120.0])
def test_freq_error_sign_and_size(ppm):
    e = train(F_RING * (1 + ppm * 1e-6), 3e-6)
    assert freq_error_ppm(e, 1e-6, 3e-6, F_RING) == pytest.approx(ppm, abs=1.0)
    assert first_last_freq_error_ppm(e, 1e-6, 3e-6, F_RING) == pytest.approx(ppm, abs=1.0)


def test_freq_error_needs_edges():
    e = train(F_RING, 1e-6)
    with pytest.raises(MeasError, match="need at least 3"):
        freq_error_ppm(e, 2e-6, 3e-6, F_RING)


# Finding R11's case. The dither is built as follows.
# 1. MASH 1-1-1 as the logic builds it (urbel_mash: three pipelined 24-bit accumulators,
#    y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2]), every state 0 at the
#    start as after reset, no seed. Fraction word round(0.42 * 2^24) = 7046431 (odd).
# 2. Divider phase error at reference edge k, in ring periods:
#    e[k] = sum over j < k of (y[j] - 7046431 / 2^24).
# 3. The loop carries e to the ring through its closed-loop transfer
#    H(s) = G / (1 + G), G(s) = K (1 + s/wz) / (s^2 (1 + s/wp)), unity gain at 2 MHz,
#    zero 0.44 MHz, pole 9 MHz (the plan's loop design; 65 deg margin without the sampling
#    delay). e is held over each reference period and H is stepped by RK4, 32 steps a
#    period; theta(t) is the ring's phase error in ring periods.
# 4. Ring edge n sits at n * T / (1 + 50e-6) - theta * T, T = 1 / 621 MHz (theta linearly
#    interpolated; the sign is the loop's, fb late -> ring sped up). The timing error
#    comes out at 67.5 ps rms with no scaling (the review's linear model: 68 ps).

def mash111(frac, n, width=24):
    m = 1 << width
    s1 = s2 = s3 = c1 = c2 = c3 = 0
    c1d1 = c1d2 = c2d1 = c2d2 = c3d1 = c3d2 = 0
    y = np.empty(n, dtype=int)
    for i in range(n):
        y[i] = c1d2 + c2d1 - c2d2 + c3 - 2 * c3d1 + c3d2
        n1, n2, n3 = s1 + frac, s2 + s1, s3 + s2
        c1d2, c1d1, c2d2, c2d1, c3d2, c3d1 = c1d1, c1, c2d1, c2, c3d1, c3
        c1, s1 = n1 >> width, n1 & (m - 1)
        c2, s2 = n2 >> width, n2 & (m - 1)
        c3, s3 = n3 >> width, n3 & (m - 1)
    return y


def mash_ring_edges(t_end, ppm, fref=50e6, n_ratio=12.42, sub=32):
    frac = round((n_ratio % 1) * (1 << 24))
    ncyc = int(round(t_end * fref)) + 1
    y = mash111(frac, ncyc)
    assert y.min() >= -3 and y.max() <= 4
    e = np.concatenate([[0.0], np.cumsum(y - frac / (1 << 24))])[:ncyc]
    wc, wz, wp = 2 * np.pi * 2e6, 2 * np.pi * 0.44e6, 2 * np.pi * 9e6
    s = 1j * wc
    k = 1 / abs((1 + s / wz) / (s * s * (1 + s / wp)))
    a = np.array([[0, 1, 0], [0, 0, 1], [-k * wp, -k * wp / wz, -wp]])
    b = np.array([0.0, 0.0, 1.0])
    c = np.array([k * wp, k * wp / wz, 0.0])
    dt = 1 / fref / sub
    ad = a * dt
    eye = np.eye(3)
    step_x = eye + ad + ad @ ad / 2 + ad @ ad @ ad / 6 + ad @ ad @ ad @ ad / 24
    step_u = (eye + ad / 2 + ad @ ad / 6 + ad @ ad @ ad / 24) @ b * dt
    x = np.zeros(3)
    theta = np.empty(ncyc * sub)
    for i, u in enumerate(e):
        for j in range(sub):
            theta[i * sub + j] = c @ x
            x = step_x @ x + step_u * u
    tt = np.arange(theta.size) * dt
    period = 1 / (n_ratio * fref)
    tn = train(n_ratio * fref * (1 + ppm * 1e-6), t_end)
    return tn - np.interp(tn, tt, theta) * period, tn


@pytest.fixture(scope="module")
def mash_train():
    edges, ideal = mash_ring_edges(12e-6, 50.0)
    return edges, edges - ideal


def test_r11_mash_dither_size(mash_train):
    edges, err = mash_train
    rms = np.std(err[edges > 3e-6])
    assert 60e-12 < rms < 75e-12


def r11_windows(edges, fn, width):
    # every window of this width from 3 us on, a quarter window apart: no window is chosen
    starts = np.arange(3e-6, 12e-6 - width - 0.05e-6, width / 4)
    return np.array([fn(edges, a, a + width, F_RING) for a in starts])


@pytest.mark.xfail(strict=True, reason="listed miss r11-case-1us: least squares over 1 us "
                   "is within 5 ppm in 17 of 32 windows (worst 18.5 ppm) on this dither")
def test_r11_case_least_squares_1us(mash_train):
    # Finding R11's case as the design review words it: the +50 ppm train reads 50 +- 5 ppm
    # over 1 us with the least-squares estimator, taken in every 1 us window.
    edges, _ = mash_train
    ls = r11_windows(edges, freq_error_ppm, 1e-6)
    assert np.all(np.abs(ls - 50.0) <= 5.0)


def test_r11_case_first_last_fails_every_1us_window(mash_train):
    # The first-to-last-edge estimator misses 50 +- 5 ppm in every 1 us window of that train.
    edges, _ = mash_train
    fl = r11_windows(edges, first_last_freq_error_ppm, 1e-6)
    assert np.all(np.abs(fl - 50.0) > 5.0)


def test_r11_spread_over_windows(mash_train):
    # The same train over sliding windows from 3 us on, a quarter window apart.
    # Measured here: least squares over 2 us 2.5 ppm rms, worst 6.7 (14 windows); over
    # 1 us 8.9 ppm rms, worst 18.5, within 5 ppm in 17 of 32 windows; first to last
    # over 1 us 92 ppm rms, within 5 ppm in none. So least squares holds 5 ppm rms
    # over 2 us (the loop bench's window), not in every 1 us window.
    edges, _ = mash_train

    def spread(fn, width):
        starts = np.arange(3e-6, 12e-6 - width - 0.05e-6, width / 4)
        return np.array([fn(edges, a, a + width, F_RING) - 50.0 for a in starts])

    ls2 = spread(freq_error_ppm, 2e-6)
    ls1 = spread(freq_error_ppm, 1e-6)
    fl1 = spread(first_last_freq_error_ppm, 1e-6)
    assert np.sqrt(np.mean(ls2 ** 2)) < 5.0
    assert np.max(np.abs(ls2)) < 10.0
    assert np.sqrt(np.mean(ls1 ** 2)) < 20.0
    assert np.sqrt(np.mean(fl1 ** 2)) > 50.0


# ---------------------------------------------------------------- phase window

REF = np.arange(10) * 20 * NS


@pytest.mark.parametrize("errs", [(2.0, -3.0), (-3.0, 2.0), (3.0, -2.0), (-2.0, 3.0)])
def test_phase_window_picks_largest_either_order(errs):
    fb = REF.copy()
    fb[4] += errs[0] * NS
    fb[6] += errs[1] * NS
    assert phase_window_ns(REF, fb, 50 * NS, 190 * NS) == pytest.approx(3.0, abs=1e-9)


def test_phase_error_sign_and_window():
    fb = REF + 1.5 * NS
    fb[1] = REF[1] - 4 * NS                  # outside the window: not seen
    r, err = phase_errors(REF, fb, 30 * NS, 190 * NS)
    assert r[0] == pytest.approx(40 * NS)
    np.testing.assert_allclose(err, 1.5 * NS, atol=1e-15)
    assert phase_window_ns(REF, fb, 0, 190 * NS) == pytest.approx(4.0)


def test_phase_window_pairs_nearest_fb():
    fb = np.sort(np.concatenate([REF + 2 * NS, REF + 12 * NS]))
    assert phase_window_ns(REF, fb, 0, 190 * NS) == pytest.approx(2.0)


def test_phase_window_needs_reference_edges():
    with pytest.raises(MeasError, match="0 edges"):
        phase_window_ns(REF, REF, 300 * NS, 400 * NS)


# ---------------------------------------------------------------- TIE

F_C = 600e6


@pytest.mark.parametrize("rising", [True, False])
def test_tie_of_sawtooth(rising):
    # sawtooth of 0.9 ns over 10 edges, ramp up then jump down (or the reverse):
    # offsets 0.4, 0.5, ..., 0.9, 0, 0.1, ... ns, peak-to-peak 0.9 ns, the first edge
    # at neither extreme; a period error would add a ramp
    k = np.arange(200)
    saw = ((k + 4) % 10) * 0.1 * NS
    e = k / F_C + (saw if rising else -saw) + 7 * NS
    assert tie_pp_ns(e, 0, 1, F_C) == pytest.approx(0.9, abs=1e-6)
    assert tie_pp_ns(e, 0, 1, F_C * 2) > 100       # wrong carrier: large ramp


def test_tie_index_counts_from_window_start():
    # a single late edge before the window must not shift the index
    e = np.arange(100) / F_C
    e[3] += 0.5 * NS
    assert tie_pp_ns(e, 10 / F_C - 1e-12, 1, F_C) == pytest.approx(0.0, abs=1e-9)
    assert tie_pp_ns(e, 0, 1, F_C) == pytest.approx(0.5, abs=1e-6)


# ---------------------------------------------------------------- swallows

T_RING = 1 / F_RING


def dssc_train(t_end, drop=(), extra=(), latency=3 * NS, fref=50e6):
    """Ring edges at 621 MHz and an OUT train for a 600 MHz carrier.

    Each reference cycle the accumulator adds 12.42 - 12 = 0.42; on reaching 1 it
    toggles the request 6 ns after the reference edge and subtracts 1. The first
    ring edge more than `latency` after a toggle is swallowed at OUT. Request numbers
    in `drop` lose their swallow; ring edge indices in `extra` are swallowed too.
    Returns ring edges, OUT edges, toggles and the number of swallowed edges.
    """
    ring = train(F_RING, t_end)
    acc, toggles = 0.0, []
    for k in range(int(t_end * fref)):
        acc += 0.42
        if acc >= 1:
            acc -= 1
            toggles.append(k / fref + 6 * NS)
    toggles = np.array(toggles)
    gone = set(extra)
    for i, r in enumerate(toggles):
        if i not in drop:
            gone.add(int(np.searchsorted(ring, r + latency)))
    keep = np.ones(ring.size, bool)
    keep[sorted(g for g in gone if g < ring.size)] = False
    return ring, ring[keep], toggles, len(gone)


def test_swallow_counts_single_and_double():
    ring = train(F_RING, 200 * NS)
    keep = np.ones(ring.size, bool)
    keep[[20, 50, 51, 90]] = False            # 20: one, 50-51: two in a row, 90: one
    out = ring[keep]
    assert swallows(out, 0, 1, T_RING) == 4
    # a period counts where it ends, in [t0, t1): the double ends at ring edge 52
    assert swallows(out, 0, ring[52] + 1e-12, T_RING) == 3
    assert swallows(out, 0, ring[52], T_RING) == 1
    assert swallows(out, ring[52], 1, T_RING) == 3


def test_swallow_miscount_zero_when_every_request_swallowed():
    ring, out, toggles, n = dssc_train(4e-6)
    t0, t1 = 2e-6, 4e-6
    c = swallow_count(out, toggles, t0, t1, T_RING)
    assert c.t0 == toggles[toggles >= t0][0]
    assert c.t1 == toggles[-1]                # no toggle after the end: last in window
    assert c.requests == np.count_nonzero((toggles >= c.t0) & (toggles < c.t1))
    assert c.requests >= 35
    assert c.swallows == c.requests and c.miscount == 0
    assert swallows(out, t0, t1, T_RING) in (c.requests, c.requests + 1)
    # OUT is a 600 MHz carrier with bounded TIE: one ring period plus a decision step
    assert 1.5 < tie_pp_ns(out, t0, t1, F_C) < 3.0


def test_swallow_miscount_dropped_and_extra():
    _, out_ok, toggles, _ = dssc_train(4e-6)
    i = int(np.searchsorted(toggles, 3e-6))
    _, out_drop, _, _ = dssc_train(4e-6, drop={i})
    assert swallow_miscount(out_drop, toggles, 2e-6, 4e-6, T_RING) == 1
    ring = train(F_RING, 4e-6)
    j = int(np.searchsorted(ring, toggles[i] + 20 * NS))   # between two requests
    _, out_extra, _, _ = dssc_train(4e-6, extra={j})
    assert swallow_miscount(out_extra, toggles, 2e-6, 4e-6, T_RING) == 1
    assert swallow_miscount(out_ok, toggles, 2e-6, 4e-6, T_RING) == 0


def test_swallow_miscount_window_inside_run():
    # window ends mid-run: t1' is the first toggle at or after t1
    _, out, toggles, _ = dssc_train(4e-6)
    c = swallow_count(out, toggles, 1e-6, 3e-6, T_RING)
    assert c.t1 == toggles[toggles >= 3e-6][0]
    assert c.miscount == 0 and c.requests > 30


def test_swallows_without_requests_count_fully():
    ring = train(F_RING, 200 * NS)
    keep = np.ones(ring.size, bool)
    keep[[30, 60]] = False
    c = swallow_count(ring[keep], np.array([500 * NS]), 0, 200 * NS, T_RING)
    assert (c.requests, c.swallows, c.miscount) == (0, 2, 2)


# ---------------------------------------------------------------- the post script

VDD = 1.8
FREF = 50e6


def loop_wave(path, tstop=4e-6, ring_ppm=30.0, with_req=True, with_vctrl=True):
    """A waveform file like the loop bench's, with known answers.

    ref: 50 MHz, rising at 15 ns + k * 20 ns, 30 % duty. fb: rising 1 ns late at
    first, decaying; over the last microsecond the errors alternate +0.3 / -0.7 ns,
    except the last reference edge (5 ns before the end), whose fb edge would come
    6 ns late, after the end of the run, so that edge must be left out; fb falls 5 ns
    after it rises (falling edges would read 1 ns more). ck: 621 MHz * (1 + ring_ppm), 50 % duty.
    req and OUT from dssc_train (both req edges are requests).
    Returns the expected figures.
    """
    ref_r = np.arange(int(tstop * FREF)) / FREF + 15 * NS
    n = ref_r.size
    err = 1.0 * NS * np.exp(-np.arange(n) / 20.0)
    last = ref_r >= tstop - 1e-6
    err[last] = np.where(np.arange(n)[last] % 2 == 0, 0.3 * NS, -0.7 * NS)
    err[-1] = 6 * NS
    fb_r = ref_r + err
    f_ring = F_RING * (1 + ring_ppm * 1e-6)
    ck_r = np.arange(int(tstop * f_ring) + 1) / f_ring + 0.2 * NS
    ring, out_r, toggles, _ = dssc_train(tstop)
    out_r = out_r + 0.2 * NS
    sig = {
        "v(ref)": pwl_square(ref_r, ref_r + 6 * NS, VDD),
        "v(fb)": pwl_square(fb_r, fb_r + 5 * NS, VDD),
        "v(ck)": pwl_square(ck_r, ck_r + 0.5 / f_ring, VDD),
        "v(out)": pwl_square(out_r, out_r + 0.5 / f_ring, VDD),
    }
    if with_req:
        sig["v(req)"] = pwl_square(toggles[0::2], toggles[1::2], VDD)
    t = np.unique(np.concatenate([[0.0, tstop]] + [p[:, 0] for p in sig.values()]))
    t = t[(t >= 0) & (t <= tstop)]
    names = ["time"] + list(sig)
    cols = [t] + [sample(p, t, 0.0) for p in sig.values()]
    if with_vctrl:
        names.append("v(vctrl)")
        cols.append(0.8 - 0.2 * np.exp(-t / 0.5e-6))
    write_wrdata(path, names, cols)
    return {"freq_error_ppm": ring_ppm, "phase_window_ns": 0.7,
            "initial_phase_error_ns": 1.0, "freq_error_signed_ppm": ring_ppm}


def run_post(folder, *extra, vdd="1.8", env_dir=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run(
        [sys.executable, str(POST), "--fref", "50e6", "--ratio", "12.42",
         "--carrier", "600e6", "--tstop", "4e-6", *extra],
        cwd=folder, env=env, capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    d = tmp_path_factory.mktemp("run")
    expect = loop_wave(d / "loop_wave.txt")
    return d, expect


def test_post_figures(run_folder):
    d, expect = run_folder
    p = run_post(d)
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert list(f) == ["freq_error_ppm", "phase_window_ns", "tie_pp_ns", "swallows",
                       "swallow_miscount", "freq_error_signed_ppm", "requests",
                       "initial_phase_error_ns"]
    for name, value in expect.items():
        assert f[name] == pytest.approx(value, abs=0.5 if "ppm" in name else 1e-3), name
    assert f["swallow_miscount"] == 0
    assert f["requests"] >= 35
    assert f["swallows"] in (f["requests"], f["requests"] + 1)
    assert 1.5 < f["tie_pp_ns"] < 3.0


def test_post_reads_signoff_dir(run_folder, tmp_path):
    d, expect = run_folder
    p = run_post(tmp_path, env_dir=d)         # signoff starts post scripts in the root
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["phase_window_ns"] == pytest.approx(0.7, abs=1e-3)


def test_post_plot(run_folder, tmp_path):
    d, _ = run_folder
    png = tmp_path / "plots" / "lock.png"
    p = run_post(d, "--plot", str(png))
    assert p.returncode == 0, p.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(data[16:20], "big")
    height = int.from_bytes(data[20:24], "big")
    assert (width, height) == (800, 500)
    assert len(data) < 150_000


def test_post_negative_ppm_prints_absolute(tmp_path):
    loop_wave(tmp_path / "loop_wave.txt", ring_ppm=-40.0, with_vctrl=False)
    p = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert f["freq_error_ppm"] == pytest.approx(40.0, abs=0.5)
    assert f["freq_error_signed_ppm"] == pytest.approx(-40.0, abs=0.5)


def test_post_fails_without_vdd(run_folder):
    d, _ = run_folder
    p = run_post(d, vdd=None)
    assert p.returncode != 0 and "SIGNOFF_VDD" in p.stderr and p.stdout == ""


def test_post_fails_without_file(tmp_path):
    p = run_post(tmp_path)
    assert p.returncode != 0 and "no such file" in p.stderr and p.stdout == ""


def test_post_fails_without_req_column(tmp_path):
    loop_wave(tmp_path / "loop_wave.txt", with_req=False)
    p = run_post(tmp_path)
    assert p.returncode != 0 and "v(req)" in p.stderr and p.stdout == ""


def test_post_fails_on_short_run(run_folder, tmp_path):
    d, _ = run_folder
    lines = (d / "loop_wave.txt").read_text().splitlines(keepends=True)
    (tmp_path / "loop_wave.txt").write_text("".join(lines[: len(lines) * 3 // 4]))
    p = run_post(tmp_path)
    assert p.returncode != 0 and "before tstop" in p.stderr


# ---------------------------------------------------------------- non-finite input (V11)

def v11_inputs():
    """Clean inputs on which every measurement below succeeds: ring, fb, ref, OUT, req."""
    ring, out, toggles, _ = dssc_train(4e-6)
    ref = train(50e6, 4e-6)
    fb = ref + 0.2 * NS
    return {"ring": ring, "ref": ref, "fb": fb, "out": out, "req": toggles}


V11_CALLS = {
    "freq_error_ppm": lambda d: freq_error_ppm(d["ring"], 1e-6, 3e-6, F_RING),
    "first_last_freq_error_ppm": lambda d: first_last_freq_error_ppm(d["ring"], 1e-6, 3e-6, F_RING),
    "ls_period": lambda d: ls_period(d["ring"], 1e-6, 3e-6),
    "phase_errors": lambda d: phase_errors(d["ref"], d["fb"], 1e-6, 3e-6),
    "phase_window_ns": lambda d: phase_window_ns(d["ref"], d["fb"], 1e-6, 3e-6),
    "tie": lambda d: tie(d["out"], 1e-6, 3e-6, F_C),
    "tie_pp_ns": lambda d: tie_pp_ns(d["out"], 1e-6, 3e-6, F_C),
    "swallow_events": lambda d: swallow_events(d["out"], T_RING),
    "swallows": lambda d: swallows(d["out"], 1e-6, 3e-6, T_RING),
    "swallow_count": lambda d: swallow_count(d["out"], d["req"], 1e-6, 3e-6, T_RING),
    "swallow_miscount": lambda d: swallow_miscount(d["out"], d["req"], 1e-6, 3e-6, T_RING),
}

V11_ARRAYS = {
    "freq_error_ppm": ["ring"], "first_last_freq_error_ppm": ["ring"], "ls_period": ["ring"],
    "phase_errors": ["ref", "fb"], "phase_window_ns": ["ref", "fb"],
    "tie": ["out"], "tie_pp_ns": ["out"], "swallow_events": ["out"], "swallows": ["out"],
    "swallow_count": ["out", "req"], "swallow_miscount": ["out", "req"],
}


@pytest.mark.parametrize("name", sorted(V11_CALLS))
def test_v11_clean_input_measures(name):
    V11_CALLS[name](v11_inputs())


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
@pytest.mark.parametrize("where", ["inside", "outside"])
@pytest.mark.parametrize("name", sorted(V11_CALLS))
def test_v11_non_finite_edge_fails(name, where, bad):
    # one edge replaced, inside the [1, 3] us window or before it; the review's case read
    # -1202.84 ppm, 19.8 ns and 1 swallow from a NaN edge
    for key in V11_ARRAYS[name]:
        d = v11_inputs()
        a = d[key].copy()
        a[int(np.searchsorted(a, 2e-6 if where == "inside" else 0.5e-6))] = bad
        d[key] = a
        with pytest.raises(MeasError, match="not finite"):
            V11_CALLS[name](d)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_v11_non_finite_window_or_frequency_fails(bad):
    d = v11_inputs()
    with pytest.raises(MeasError, match="not finite"):
        freq_error_ppm(d["ring"], bad, 3e-6, F_RING)
    with pytest.raises(MeasError, match="not finite"):
        freq_error_ppm(d["ring"], 1e-6, bad, F_RING)
    with pytest.raises(MeasError, match="not finite"):
        freq_error_ppm(d["ring"], 1e-6, 3e-6, bad)
    with pytest.raises(MeasError, match="not finite"):
        first_last_freq_error_ppm(d["ring"], 1e-6, 3e-6, bad)
    with pytest.raises(MeasError, match="not finite"):
        phase_window_ns(d["ref"], d["fb"], 1e-6, bad)
    with pytest.raises(MeasError, match="not finite"):
        tie_pp_ns(d["out"], 1e-6, 3e-6, bad)
    with pytest.raises(MeasError, match="not finite"):
        swallows(d["out"], 1e-6, 3e-6, bad)
    with pytest.raises(MeasError, match="not finite"):
        swallow_miscount(d["out"], d["req"], 1e-6, 3e-6, bad)


def test_v11_garbled_edges_fail():
    with pytest.raises(MeasError, match="not numbers"):
        freq_error_ppm(["1e-9", "two", "3e-9"], 0, 1, F_RING)
    with pytest.raises(MeasError, match="list of numbers"):
        phase_window_ns(REF, np.zeros((3, 3)), 0, 1)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_v11_crossings_non_finite_fail(bad):
    t = np.linspace(0, 1, 11)
    v = t * 1.8
    with pytest.raises(MeasError, match="not finite"):
        crossings(t, np.where(t == 0.5, bad, v), 0.9, "rise")
    with pytest.raises(MeasError, match="not finite"):
        crossings(np.where(t == 0.2, bad, t), v, 0.9, "rise")
    with pytest.raises(MeasError, match="not finite"):
        crossings(t, v, bad, "rise")
