import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import fit_blocks as fb  # noqa: E402
from meas.edges import MeasError  # noqa: E402

# fit_cp.log is hand-written in the cp deck's layout: trim k gives up 10 + 2k uA and down
# 11 + 2k uA, leakage 1 nA, hold taps out of order; waveforms are made in code
CASES = ROOT / "tests" / "cases"
NS = 1e-9


def square(t, freq, vdd=1.8, phase=0.0, edge=20e-12):
    """Trapezoid clock sampled at t: rising ramps centred at (k + phase)/freq."""
    period = 1.0 / freq
    x = ((t / period - phase) % 1.0) * period
    rise = np.clip((x + edge / 2) / edge, 0, 1)
    fall = np.clip((x - period / 2 + edge / 2) / edge, 0, 1)
    up = np.where(x < period / 2 - edge / 2, rise, 1 - fall)
    up = np.where(x > period - edge / 2, (x - period + edge / 2) / edge, up)
    return vdd * np.clip(up, 0, 1)


# VALUE LINES, TABLES

def test_fitvals_read_in_order_of_lines():
    values = fb.read_fitvals(CASES / "fit_cp.log")
    assert len(values["cp.iup"]) == 16
    assert values["cp.hold_v"] == [(0, 0.45), (2, 1.15), (1, 0.80)]


@pytest.mark.parametrize("line", ["fitval cp.leak 0 nan", "fitval cp.leak 0 1e-9 x",
                                  "fitval cp.leak 0 1.2.3", "fitval cp.leak 0 inf"])
def test_fitvals_garbled_or_nonfinite_fail(tmp_path, line):
    log = tmp_path / "cp.log"
    log.write_text(f"fitval cp.iup 0 1e-5\n{line}\n")
    with pytest.raises(MeasError):
        fb.read_fitvals(log)


def test_table_reads_columns_and_rejects_bad_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency zr zi\n 1e3 1 -2\n 1e4 3 -4\n")
    table = fb.read_table(good, ["frequency", "zr", "zi"])
    assert list(table["zi"]) == [-2.0, -4.0]
    for name, text in (("nan.txt", " frequency zr zi\n 1e3 1 nan\n 1e4 3 -4\n"),
                       ("short.txt", " frequency zr zi\n 1e3 1\n 1e4 3 -4\n"),
                       ("names.txt", " frequency zi zr\n 1e3 1 2\n 1e4 3 -4\n"),
                       ("one.txt", " frequency zr zi\n 1e3 1 2\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasError):
            fb.read_table(tmp_path / name, ["frequency", "zr", "zi"])
    with pytest.raises(MeasError):
        fb.read_table(tmp_path / "missing.txt", ["frequency", "zr", "zi"])


# RING

def test_window_frequency_known_answer():
    t = np.arange(0, 40 * NS, 5e-12)
    v = square(t, 623e6, phase=0.3)
    f = fb.window_frequency(t, v, 0.9, 5 * NS, 35 * NS)
    assert f == pytest.approx(623e6, rel=1e-5)


def test_window_frequency_zero_only_without_swing():
    t = np.arange(0, 40 * NS, 5e-12)
    assert fb.window_frequency(t, np.full_like(t, 1.8), 0.9, 5 * NS, 35 * NS) == 0.0
    assert fb.window_frequency(t, np.full_like(t, 0.1), 0.9, 5 * NS, 35 * NS) == 0.0


def test_window_frequency_too_few_edges_fails():
    t = np.arange(0, 40 * NS, 5e-12)
    v = square(t, 60e6, phase=0.5)
    with pytest.raises(MeasError):
        fb.window_frequency(t, v, 0.9, 5 * NS, 35 * NS)
    with pytest.raises(MeasError):
        fb.window_frequency(t, v, 0.9, 50 * NS, 60 * NS)


def test_ring_curve_reads_each_window(tmp_path):
    t = np.arange(0, 60 * NS, 5e-12)
    f = np.where(t < 30 * NS, 700e6, 450e6)
    phase = np.cumsum(f) * 5e-12
    ck = 1.8 * (np.sin(2 * np.pi * phase) > 0)
    path = tmp_path / "ring.txt"
    with open(path, "w") as out:
        out.write(" time v(ck) v(vctrl) i(vsib)\n")
        for row in zip(t, ck, np.where(t < 30 * NS, 1.2, 0.6), np.full_like(t, 9.9e-6)):
            out.write(" ".join(f"{x:.10e}" for x in row) + "\n")
    windows = [(1.2, 5 * NS, 29 * NS), (0.6, 35 * NS, 59 * NS)]
    curve, ib = fb.ring_curve(fb.read_wrdata(path), windows, 1.8)
    assert curve[1.2] == pytest.approx(700e6, rel=1e-3)
    assert curve[0.6] == pytest.approx(450e6, rel=1e-3)
    assert ib == pytest.approx(9.9e-6)


def test_staircase_descends_and_windows_follow_the_steps():
    grid = fb.ring_grid(1.71)
    assert grid[0] == 0.0 and grid[-1] == 1.71 and grid == sorted(grid)
    pwl, windows, tstop = fb.ring_staircase(grid, 0)
    values = [float(x) for x in pwl.split()]
    times, volts = values[0::2], values[1::2]
    assert volts[:2] == [fb.RING_OP_VCTRL] * 2
    times, volts = times[2:], volts[2:]
    assert times == sorted(times) and volts[0] == 1.71 and volts[-1] == 0.0
    for k, (v, t0, t1) in enumerate(windows):
        settle = fb.RING_SETTLE_LOW if v < fb.RING_LOW_V else fb.RING_SETTLE
        step = times[2 * k]
        assert t0 - step == pytest.approx(settle) and volts[2 * k] == v
        assert t1 > t0 and np.interp(t0, times, volts) == pytest.approx(v)
        assert np.interp(t1, times, volts) == pytest.approx(v)
        assert (t1 - t0) * fb.ring_band_span(0)[0] * (1 + 0.8 * min(v, 1.5)) == \
            pytest.approx(fb.RING_EDGES)
    assert tstop > windows[-1][2]


def test_dfdib_known_answer_and_sign():
    assert fb.ring_dfdib(600e6, 10e-6, 603e6, 11e-6) == pytest.approx(0.05)
    assert fb.ring_dfdib(600e6, 10e-6, 597e6, 11e-6) == pytest.approx(-0.05)
    with pytest.raises(MeasError):
        fb.ring_dfdib(0.0, 10e-6, 603e6, 11e-6)
    with pytest.raises(MeasError):
        fb.ring_dfdib(600e6, 10e-6, 603e6, 10e-6)


# RING POLE

def lagged_step(t, t_step, rise, height, tau):
    """A ramp of `rise` seconds to `height` from t_step, through a first-order lag (closed form)."""
    x = t - t_step
    ramp = height / rise * (x - tau * (1 - np.exp(-x / tau)))
    after = height - height * tau / rise * (np.exp(-(x - rise) / tau) - np.exp(-x / tau))
    return np.where(x <= 0, 0.0, np.where(x <= rise, ramp, after))


def pole_case(pole_hz, gain=342e6, f0=600e6, t_step=40 * NS, stop=100 * NS):
    """Edges of a reference run and of a run whose vctrl steps by 10 mV at t_step, and the step.

    Both runs share a slow drift of the frequency; the stepped one gains gain * lag(step).
    """
    tau = 1 / (2 * np.pi * pole_hz)
    fine = np.arange(0, stop, 0.05e-12)
    drift = f0 * (1 + 1e-3 * fine / stop)
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (drift[1:] + drift[:-1]) * np.diff(fine))])
    lagged = lagged_step(fine, t_step, 50e-12, 0.01, tau)
    extra = np.concatenate([[0.0], np.cumsum(0.5 * (lagged[1:] + lagged[:-1]) * np.diff(fine))])
    levels = np.arange(1, int(cycles[-1])) + 0.3
    ref = np.interp(levels, cycles, fine)
    step = np.interp(levels, cycles + gain * extra, fine)
    ref, step = ref[ref < stop - 1 * NS], step[step < stop - 1 * NS]
    time = np.arange(0, stop, 5e-12)
    dv = np.interp(time, [0, t_step, t_step + 50e-12, stop], [0, 0, 0.01, 0.01])
    return time, dv, ref, step, t_step


@pytest.mark.parametrize("pole_hz", [30e6, 60e6, 200e6])
def test_ring_pole_recovers_a_first_order_lag(pole_hz):
    got = fb.ring_pole(*pole_case(pole_hz))
    assert got["pole_hz"] == pytest.approx(pole_hz, rel=0.02)
    assert got["kvco"] == pytest.approx(342e6, rel=0.005)
    assert got["misfit"] < 0.005


def test_ring_pole_tells_a_factor_of_two():
    slow, fast = fb.ring_pole(*pole_case(30e6)), fb.ring_pole(*pole_case(60e6))
    assert fast["pole_hz"] / slow["pole_hz"] == pytest.approx(2.0, rel=0.03)


def test_ring_pole_missing_or_broken_input_fails():
    time, dv, ref, step, t_step = pole_case(30e6)
    with pytest.raises(MeasError):
        fb.ring_pole(time, dv, ref, step[step < t_step + 3 * NS], t_step)
    with pytest.raises(MeasError):
        fb.ring_pole(time, dv, ref, np.array([]), t_step)
    with pytest.raises(MeasError):
        fb.ring_pole(time, dv, ref, step[1:], t_step)
    with pytest.raises(MeasError):
        fb.ring_pole(time, dv, ref, ref, t_step)
    with pytest.raises(MeasError):
        fb.ring_pole(time[:1], dv[:1], ref, step, t_step)
    with pytest.raises(MeasError):
        fb.ring_pole(time, -dv, ref, step, t_step)


def test_ring_tc_known_answer_and_sign():
    assert fb.ring_tc(600e6, 594e6, 603.9e6, -40, 125) == pytest.approx(1e-4)
    assert fb.ring_tc(600e6, 603.9e6, 594e6, -40, 125) == pytest.approx(-1e-4)
    with pytest.raises(MeasError):
        fb.ring_tc(600e6, 0.0, 610e6, -40, 125)
    with pytest.raises(MeasError):
        fb.ring_tc(600e6, 594e6, 610e6, 125, -40)


def test_ring_span_from_pilots():
    f_low, f_high = fb.ring_span(223e6, 1289e6)
    assert f_low == pytest.approx(0.85 * 223e6 / 1.24)
    assert f_high == pytest.approx(1.1 * 1289e6)
    assert fb.ring_span(0.0, 1289e6)[0] == fb.RING_F_LOW
    with pytest.raises(MeasError):
        fb.ring_span(223e6, 0.0)


# CP

def test_cp_params_from_log():
    log = CASES / "fit_cp.log"
    p = fb.cp_params(fb.read_fitvals(log), log, 1.8)
    assert p["cp.iup"][5] == pytest.approx(20e-6 - 1e-9)
    assert p["cp.idn"][5] == pytest.approx(21e-6 + 1e-9)
    assert p["cp.iup"][15] == pytest.approx(40e-6 - 1e-9)
    assert p["cp.vgrid"] == [0.0, 0.9, 1.8]
    # the idle sweep (leakage, clamp shunt) comes off both sources
    assert p["cp.iup_v"] == pytest.approx([1.5e-5 - 2e-9, 2.0e-5 - 1e-9, 1.0e-5])
    assert p["cp.idn_v"] == pytest.approx([0.0, 1.9e-5 + 1e-9, 2.0e-5])
    assert p["cp.hold_v"] == [0.45, 0.80, 1.15]
    assert p["cp.leak"] == [1e-9] and p["cp.clamp_v"] == [1.27]


@pytest.mark.parametrize("drop", ["fitval cp.iup 7 ", "fitval cp.clamp_v", "fitval cp.hold_v 2",
                                  "fitval cp.idn_v 0.9"])
def test_cp_params_missing_value_fails(tmp_path, drop):
    text = (CASES / "fit_cp.log").read_text()
    log = tmp_path / "cp.log"
    log.write_text("\n".join(l for l in text.splitlines() if not l.startswith(drop)) + "\n")
    with pytest.raises(MeasError):
        fb.cp_params(fb.read_fitvals(log), log, 1.8)


def test_cp_params_grid_must_span_vdd():
    log = CASES / "fit_cp.log"
    with pytest.raises(MeasError):
        fb.cp_params(fb.read_fitvals(log), log, 1.71 - 0.1)


# LF

def test_lf_fit_known_answer():
    f = np.logspace(3, 8, 51)
    y = fb.lf_admittance(f, 1e-9, 23.2e3, 16e-12, 0.8e-12)
    p = fb.lf_fit(f, 1 / y)
    assert p["lf.r1"] == pytest.approx(23.2e3, rel=1e-4)
    assert p["lf.c1"] == pytest.approx(16e-12, rel=1e-4)
    assert p["lf.c2"] == pytest.approx(0.8e-12, rel=1e-4)


def test_lf_fit_tells_c1_from_c2():
    f = np.logspace(3, 8, 51)
    p = fb.lf_fit(f, 1 / fb.lf_admittance(f, 1e-9, 11.6e3, 8e-12, 1.6e-12))
    assert (p["lf.r1"], p["lf.c1"], p["lf.c2"]) == pytest.approx((11.6e3, 8e-12, 1.6e-12),
                                                                  rel=1e-4)


def test_lf_fit_rejects_other_networks():
    f = np.logspace(3, 8, 51)
    s = 2j * np.pi * f
    second = s * 5e-12 / (1 + s * 1e3 * 5e-12)                 # a second R-C branch
    with pytest.raises(MeasError):
        fb.lf_fit(f, 1 / (fb.lf_admittance(f, 1e-9, 23.2e3, 16e-12, 0.8e-12) + second))
    with pytest.raises(MeasError):
        fb.lf_fit(f, np.full(f.shape, 10e3 + 0j))              # a resistor
    with pytest.raises(MeasError):
        fb.lf_fit(f[:5], 1 / fb.lf_admittance(f[:5], 1e-9, 23.2e3, 16e-12, 0.8e-12))


# PFD, MMD, OUT

def pfd_edges(lead_up, lead_dn, delay=0.19 * NS, width=0.29 * NS, cycles=4):
    ref = np.arange(cycles) * 20 * NS + 2 * NS
    return (ref, ref + delay + lead_up, ref + delay + lead_up + width,
            ref + delay + lead_dn, ref + delay + lead_dn + width)


def test_pfd_known_answer():
    p = fb.pfd_params(*pfd_edges(0.0, 0.0))
    assert p["pfd.delay_s"] == pytest.approx(0.19 * NS)
    assert p["pfd.reset_s"] == pytest.approx(0.29 * NS)


@pytest.mark.parametrize("up, dn", [(0.0, 0.02 * NS), (0.02 * NS, 0.0)])
def test_pfd_overlap_either_leads(up, dn):
    p = fb.pfd_params(*pfd_edges(up, dn))
    assert p["pfd.reset_s"] == pytest.approx(0.27 * NS)


def test_pfd_missing_pulse_fails():
    ref, ur, uf, dr, df = pfd_edges(0.0, 0.0)
    with pytest.raises(MeasError):
        fb.pfd_params(ref, ur, uf, dr[:2], df[:2])
    with pytest.raises(MeasError):
        fb.pfd_params(ref[:1], ur, uf, dr, df)


def fb_edges(p, old=12, new=11, tck=1 / 600e6, before=3, after=4):
    lengths = [old] * (before + p) + [new] * after
    edges = 10 * NS + np.concatenate([[0.0], np.cumsum(lengths) * tck]) + 0.43 * NS
    change = edges[before] + 1.2 * NS
    return edges, change


@pytest.mark.parametrize("p", [1, 2, 3])
def test_mmd_latency_sees_each_p(p):
    edges, change = fb_edges(p)
    assert fb.mmd_latency(edges, change, 1 / 600e6, 12, 11) == p


def test_mmd_latency_bad_sequences_fail():
    tck = 1 / 600e6
    edges, change = fb_edges(2)
    with pytest.raises(MeasError):
        fb.mmd_latency(edges, change, tck, 12, 13)           # never the new length
    mixed = edges.copy()
    mixed[6:] += 2 * tck                                     # a cycle of neither length
    with pytest.raises(MeasError):
        fb.mmd_latency(mixed, change, tck, 12, 11)
    with pytest.raises(MeasError):
        fb.mmd_latency(edges, edges[0] - NS, tck, 12, 11)    # change before any edge
    jitter = edges.copy()
    jitter[5] += 0.3 * tck
    with pytest.raises(MeasError):
        fb.mmd_latency(jitter, change, tck, 12, 11)


def test_mmd_word_lines_follow_the_bits():
    lines = fb.mmd_word_lines(12, 11).splitlines()
    assert [l.split()[1] for l in lines] == ["qa", "qa", "qba", "vdd", "0"]
    assert all(l.endswith("sky130_fd_sc_hd__buf_2") for l in lines)


def test_edge_delay_known_answer_and_ambiguity():
    tck = 1 / 600e6
    ck = np.arange(40) * tck + NS
    late = ck[10:30:4] + 0.43 * NS
    assert fb.edge_delay(ck, late, tck) == pytest.approx(0.43 * NS)
    assert fb.edge_delay(ck, late, tck, count=2) == pytest.approx(0.43 * NS)
    with pytest.raises(MeasError):
        fb.edge_delay(ck, ck[10:30:4] + 0.9 * tck, tck)
    with pytest.raises(MeasError):
        fb.edge_delay(ck, late, tck, count=9)
    with pytest.raises(MeasError):
        fb.edge_delay(ck, np.array([0.5 * NS]), tck)


# CORNER, DECKS, FILE

def test_corner_header_names_the_kit_files():
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("PDK_ROOT is not set")
    pdk = os.environ["PDK_ROOT"]
    slow = fb.header_text(fb.read_corner("slow"), pdk)
    assert "parameters_fet_ss.spice" in slow and "parameters_res_high.spice" in slow
    assert "rescap/res_high__cap_high.spice" in slow
    assert ".temp 125" in slow and ".param vdd=1.71" in slow
    tt = fb.header_text(fb.read_corner("tt"), pdk)
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical__lin" in tt
    fast = fb.header_text(fb.read_corner("fast"), pdk)
    assert "parameters_fet_ff.spice" in fast and "parameters_cap_low.spice" in fast
    with pytest.raises(fb.FitError):
        fb.header_text(fb.read_corner("fast"), "/nokit")


def test_netlist_holds_every_leaf_cell():
    text = fb.netlist_text()
    for cell in ("bias", "pfd", "cp", "lf", "ring", "mmd", "div2", "sel", "spine"):
        assert f".subckt {cell} " in text


def test_unknown_corner_fails():
    with pytest.raises(fb.FitError):
        fb.read_corner("nokit")


def test_header_values_read_back(tmp_path):
    path = tmp_path / "h.spice"
    path.write_text("* slow\n.temp 125\n.param vdd=1.71\n")
    assert fb.read_header(path) == (1.71, 125.0)
    path.write_text("* slow\n.temp 125\n")
    with pytest.raises(fb.FitError):
        fb.read_header(path)


def test_run_failure_reads_the_log():
    done = "Circuit: fit\nfit_done\n"
    assert fb.run_failure(done, 0) is None
    assert fb.run_failure("Fatal: Pclm = -0.001 is not positive.\nFatal error: detected "
                          "during BSIM4v5.5.0 parameter checking for\n" + done, 0) is None
    assert fb.run_failure("Error: no such vector v(ck)\n" + done, 0).startswith("Error")
    assert fb.run_failure("doAnalyses: TRAN:  Timestep too small\n" + done, 0)
    assert fb.run_failure(done, 1) == "exit 1"
    assert fb.run_failure("Circuit: fit\n", 0) == "no end marker"


def test_every_deck_fails_unfilled():
    for deck in ("ring.sp", "cp.sp", "lf.sp", "pfd.sp", "mmd.sp", "out.sp"):
        with pytest.raises(fb.FitError):
            fb.fill(deck, {"HEADER": "h", "NETLIST": "n"})


def test_main_fails_without_models_and_drops_a_stale_file(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    stale = tmp_path / "params_blocks.txt"
    stale.write_text("corner = tt\n")
    assert fb.main(["--out", str(tmp_path)]) == 1
    assert not stale.exists()
    assert fb.main(["--out", str(tmp_path), "--corner", "nokit"]) == 1
    header = tmp_path / "h.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    assert fb.main(["--out", str(tmp_path), "--header", str(header), "--netlist", str(header),
                    "--corner", "tt", "--only", "ring,bogus"]) == 1
    assert fb.main(["--out", str(tmp_path), "--header", str(header), "--netlist",
                    str(tmp_path / "missing.spice"), "--corner", "tt"]) == 1


def test_params_text_layout_and_nonfinite():
    text = fb.params_text("tt", 1.8, 27, {"lf.r1": 23200.0, "cp.hold_v": [0.45, 0.8, 1.15],
                                          "mmd.p": 2, "ring.stopped": "none"})
    lines = text.splitlines()
    assert lines[1:5] == ["corner = tt", "vdd = 1.8", "temp = 27", "fref = 5e+07"]
    assert "lf.r1 = 23200" in lines and "cp.hold_v = 0.45 0.8 1.15" in lines
    assert "mmd.p = 2" in lines and "# ring.stopped: none" in lines
    for bad in (math.nan, math.inf, []):
        with pytest.raises(fb.FitError):
            fb.params_text("tt", 1.8, 27, {"lf.r1": bad})


def test_netlist_takes_a_cells_extracted_netlist_and_fails_without_it(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "bias.sp").write_text(".subckt bias a b\n.ends\n")
    (spice / "ring.sp").write_text(".subckt ring a b\n* schematic\n.ends\n")
    drawn = tmp_path / "ring_drawn.spice"
    config = tmp_path / "c.toml"
    config.write_text(f'[library]\ncells = ["bias", "ring"]\nschematic = "{spice}/{{cell}}.sp"\n'
                      f'[[cell]]\nname = "ring"\nextracted = "{drawn}"\n')
    with pytest.raises(fb.FitError):
        fb.netlist_text(config)
    drawn.write_text(".subckt ring a b\n* drawn\n.ends\n")
    text = fb.netlist_text(config)
    assert "* drawn" in text and "* schematic" not in text and ".subckt bias" in text
