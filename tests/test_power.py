import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas.edges import MeasError  # noqa: E402
from meas.power import (  # noqa: E402
    fm_amplitude, lock_figures, mean_power, mean_value, spur_dbc, tone_amplitude, whole_cycles,
)
from power_bench import (  # noqa: E402
    CORE, POWER_DECK, BenchError, check_branches, check_wiring, core_elements, window_of,
)

NS = 1e-9
FREF = 50e6


def uneven_time(t_end, points, seed=1):
    """Sorted, unevenly spaced time points from 0 to t_end, as a simulator leaves them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * t_end])


# POWER

def test_mean_power_of_a_pulsed_load():
    # 1.8 V and a current of 1 mA plus 4 mA for the first quarter of every 20 ns cycle
    t = uneven_time(200 * NS, 40000)
    i = 1e-3 + 4e-3 * ((t % (20 * NS)) < 5 * NS)
    p = mean_power(t, np.full_like(t, 1.8), i, 20 * NS, 120 * NS)
    assert p == pytest.approx(1.8 * 2e-3, rel=2e-3)


def test_mean_power_takes_the_product_not_the_product_of_means():
    # v and i in phase: the mean of v i is 1.8 * 1 mA + 0.1 V * 1 mA / 2
    t = uneven_time(100 * NS, 20000)
    w = 2 * math.pi * FREF
    v = 1.8 + 0.1 * np.sin(w * t)
    i = 1e-3 + 1e-3 * np.sin(w * t)
    assert mean_power(t, v, i, 0, 100 * NS) == pytest.approx(1.8e-3 + 0.05e-3, rel=1e-3)
    # a current out of the branch reads negative
    assert mean_power(t, v, -i, 0, 100 * NS) == pytest.approx(-1.85e-3, rel=1e-3)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 10 * NS, 30 * NS])
    y = np.array([0.0, 1.0, 3.0])
    # a ramp of 0.1 a ns: its mean from 5 to 25 ns is 1.5
    assert mean_value(t, y, 5 * NS, 25 * NS) == pytest.approx(1.5)


@pytest.mark.parametrize("t0, t1", [(-1 * NS, 20 * NS), (0, 250 * NS), (30 * NS, 30 * NS)])
def test_window_outside_the_data_fails(t0, t1):
    t = uneven_time(200 * NS, 100)
    with pytest.raises(MeasError):
        mean_power(t, np.ones_like(t), np.ones_like(t), t0, t1)


def test_garbled_power_input_fails():
    t = uneven_time(200 * NS, 100)
    v = np.ones_like(t)
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(MeasError, match="not finite"):
        mean_power(t, v, bad, 0, 100 * NS)
    with pytest.raises(MeasError, match="equal"):
        mean_power(t, v[:-1], v, 0, 100 * NS)
    with pytest.raises(MeasError, match="backwards"):
        mean_power(t[::-1], v, v, 0, 100 * NS)


# TONE

def test_tone_amplitude_of_the_reference_rate():
    # 3 mV at 50 MHz beside 1.8 V, 20 mV at 700 MHz and 5 mV at 100 MHz
    t = uneven_time(200 * NS, 60000)
    w = 2 * math.pi * FREF
    v = 1.8 + 3e-3 * np.sin(w * t + 0.4) + 20e-3 * np.sin(14 * w * t) + 5e-3 * np.cos(2 * w * t)
    a = tone_amplitude(t, v, 40 * NS, 140 * NS, FREF)
    assert a == pytest.approx(3e-3, rel=5e-3)


def test_tone_beside_a_large_swing_off_the_grid():
    # 3 mV at 50 MHz beside 30 mV at 703 MHz, which is not a harmonic of the window
    t = uneven_time(200 * NS, 60000)
    w = 2 * math.pi * FREF
    v = 1.8 + 3e-3 * np.cos(w * t) + 30e-3 * np.sin(2 * math.pi * 703e6 * t)
    assert tone_amplitude(t, v, 40 * NS, 140 * NS, FREF) == pytest.approx(3e-3, rel=0.02)


def test_tone_window_of_part_cycles_fails():
    t = uneven_time(200 * NS, 1000)
    with pytest.raises(MeasError, match="whole number"):
        tone_amplitude(t, np.ones_like(t), 40 * NS, 150 * NS, FREF)
    with pytest.raises(MeasError, match="whole number"):
        whole_cycles(0, 10 * NS, FREF, "tone")
    assert whole_cycles(0, 100 * NS, FREF, "tone") == 5


# PUSH AND SPUR

def fm_edges(f0, deviation, fm, t_end, phase=0.3, drift=0.0):
    """Rising edges of a clock at f0 whose frequency swings by +-deviation at fm.

    The frequency is f0 + drift t + deviation cos(2 pi fm t + phase); each edge is where its
    integral, the phase in cycles, reaches a whole number, found by Newton steps.
    """
    beta = deviation / (2 * math.pi * fm)
    k = np.arange(1, int(f0 * t_end))
    t = k / f0
    for _ in range(20):
        cycles = (f0 * t + drift * t * t / 2
                  + beta * (np.sin(2 * math.pi * fm * t + phase) - math.sin(phase)))
        rate = f0 + drift * t + deviation * np.cos(2 * math.pi * fm * t + phase)
        t = t - (cycles - k) / rate
    return t


def test_fm_amplitude_known_answer():
    edges = fm_edges(700e6, 2.6e6, FREF, 110 * NS)
    assert fm_amplitude(edges, 20 * NS, 60 * NS, FREF) == pytest.approx(2.6e6, rel=0.02)
    assert fm_amplitude(edges, 20 * NS, 100 * NS, FREF) == pytest.approx(2.6e6, rel=0.02)


def test_fm_amplitude_leaves_out_a_drift():
    # the ring creeping up by 5 MHz over the window
    edges = fm_edges(700e6, 2.6e6, FREF, 110 * NS, drift=5e6 / (40 * NS))
    assert fm_amplitude(edges, 20 * NS, 60 * NS, FREF) == pytest.approx(2.6e6, rel=0.02)


def test_fm_amplitude_reads_no_tone_on_a_steady_clock():
    edges = np.arange(1, 80) / 700e6
    assert fm_amplitude(edges, 20 * NS, 100 * NS, FREF) < 1e3


def test_fm_amplitude_short_or_garbled_fails():
    edges = fm_edges(700e6, 2.6e6, FREF, 110 * NS)
    with pytest.raises(MeasError, match="span"):
        fm_amplitude(edges, 20 * NS, 30 * NS, FREF)
    with pytest.raises(MeasError, match="edges in"):
        fm_amplitude(edges, 200 * NS, 300 * NS, FREF)
    bad = edges.copy()
    bad[10] = np.inf
    with pytest.raises(MeasError, match="not finite"):
        fm_amplitude(bad, 20 * NS, 100 * NS, FREF)


def test_spur_known_answer():
    # 261 MHz/V and 1 mV give 261 kHz of deviation at 50 MHz: 20 log10(2.61e5 / 1e8)
    assert spur_dbc(261e6, 1e-3, FREF) == pytest.approx(-51.67, abs=0.01)
    # twice the ripple is 6 dB more, not less
    assert spur_dbc(261e6, 2e-3, FREF) - spur_dbc(261e6, 1e-3, FREF) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("push, amplitude", [(0, 1e-3), (261e6, -1e-3), (float("nan"), 1e-3),
                                             ("abc", 1e-3)])
def test_spur_of_a_garbled_input_fails(push, amplitude):
    with pytest.raises(MeasError):
        spur_dbc(push, amplitude, FREF)


# LOCK

def locked_edges(error_ppm=0.0, skew=0.0):
    ref = 10 * NS + np.arange(12) * 20 * NS
    ck = np.arange(1, 3000) / (700e6 * (1 + error_ppm * 1e-6))
    return ck, ref, ref + skew


def test_lock_figures_in_lock():
    ck, ref, fb = locked_edges(error_ppm=200, skew=0.1 * NS)
    ppm, window = lock_figures(ck, ref, fb, 50 * NS, 150 * NS, 700e6, 1000, 1.0)
    assert ppm == pytest.approx(200, abs=1)
    assert window == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("error_ppm, skew", [(1500, 0), (-1500, 0), (0, 1.5 * NS), (0, -1.5 * NS)])
def test_window_out_of_lock_fails(error_ppm, skew):
    ck, ref, fb = locked_edges(error_ppm, skew)
    with pytest.raises(MeasError, match="not in lock"):
        lock_figures(ck, ref, fb, 50 * NS, 150 * NS, 700e6, 1000, 1.0)


def test_lock_window_without_edges_fails():
    ck, ref, fb = locked_edges()
    with pytest.raises(MeasError):
        lock_figures(ck, ref, fb, 500 * NS, 600 * NS, 700e6, 1000, 1.0)


def test_window_opens_on_the_first_reference_edge_after_the_settling():
    t0, t1 = window_of([10 * NS, 30 * NS, 50 * NS, 70 * NS], 31 * NS, 2, 20 * NS)
    assert (t0, t1) == (pytest.approx(50 * NS), pytest.approx(90 * NS))
    with pytest.raises(BenchError):
        window_of([10 * NS], 31 * NS, 2, 20 * NS)


# WIRING

def test_the_bench_is_wired_as_the_core():
    supplies = check_wiring(POWER_DECK.read_text(), CORE.read_text())
    # eight blocks with a vdd pin, each on its own branch; the filter has none
    assert sorted(supplies.values()) == sorted(
        ["xbias", "xpfd", "xcp", "xring", "xmmd", "xdiv2", "xsel", "xspn"])


def test_every_block_has_its_own_sense_source():
    check_branches(DECK, CORE.read_text())


@pytest.mark.parametrize("old, new", [
    ("Vpfd    vdd vdd_pfd    0", "Vpfd    vdd vdd_cp     0"),      # senses another block
    ("Vring   vdd vdd_ring   0", "Vring   vdd_ring vdd   0"),      # reversed: power reads negative
    ("Vlf     vss_lf 0       0", "Vlf     0 vss_lf       0"),
    ("Vspine  vdd vdd_spine  0", "Vspine  vdd vdd_spine  0.1"),   # not a 0 V sense
])
def test_a_misplaced_sense_source_fails(old, new):
    assert old in DECK
    with pytest.raises(BenchError, match="not"):
        check_branches(DECK.replace(old, new), CORE.read_text())


def test_the_core_lists_every_block():
    ports, elements = core_elements(CORE.read_text())
    assert ports[:2] == ["vdd", "vss"]
    assert {name for name in elements if name.startswith("x")} == {
        "xbias", "xpfd", "xcp", "xlf", "xring", "xmmd", "xdiv2", "xsel", "xspn"}


DECK = POWER_DECK.read_text()


@pytest.mark.parametrize("old, new, match", [
    ("xdiv2 vdd_div2 0 ck ck2 div2", "xdiv2 vdd_div2 0 ck2 ck div2", "pin 3"),       # swapped nets
    ("xsel  vdd_sel 0 ck ck2 req oen sel_out sel", "xsel  vdd_mmd 0 ck ck2 req oen sel_out sel",
     "share"),                                                                    # shared branch
    ("xspn  vdd_spine 0 sel_out out spine", "xspn  vdd 0 sel_out out spine", "supply"),  # no sense
    ("xbias vdd_bias 0 en", "xbias vdd_bias vdd_bias en", "supply"),            # vss on a vdd net
    ("cw_ck     ck      0 20f", "cw_ck     ck      0 10f", "cw_ck"),            # wire load changed
    ("cw_fb     fb      0 10f\n", "", "no cw_fb"),                              # wire load dropped
    ("xring vdd_ring 0 vctrl band0 band1 band2 ib_ring ck ring",
     "xring vdd_ring 0 vctrl band0 band1 band2 ib_ring ck ring\nxring vdd 0 a b c d e f ring",
     "twice"),
])
def test_a_drifted_deck_fails(old, new, match):
    assert old in DECK
    with pytest.raises(BenchError, match=match):
        check_wiring(DECK.replace(old, new), CORE.read_text())


def test_a_drifted_core_fails():
    core = CORE.read_text()
    old = "xmmd  vdd vss ck ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 fb mmd"
    assert old in core
    with pytest.raises(BenchError, match="pin 4"):
        check_wiring(DECK, core.replace(old, "xmmd  vdd vss ck ndiv1 ndiv0 ndiv2 ndiv3 ndiv4 fb mmd"))
    with pytest.raises(BenchError, match="no .subckt"):
        check_wiring(DECK, core.replace(".ends urbel_core", ""))


# LOCKED RUN

def locked_wave(tmp_path, package=3e-3, drop=None):
    """A locked run's columns: REF and fb at 50 MHz, ck and OUT at 700 MHz, the ring drawing
    2 mA and the spine 1 mA from 1.8 V, the other branches nothing."""
    from meas.edges import Wave
    t = np.arange(0, 200 * NS, 5e-12)

    def square(f, delay=0.0):
        return 1.8 * (((t - delay) * f) % 1 < 0.5)

    columns = {"v(ref)": square(FREF, 1 * NS), "v(fb)": square(FREF, 1 * NS),
               "v(ck)": square(700e6, 0.3 * NS), "v(out)": square(700e6, 0.5 * NS),
               "v(vctrl)": np.full_like(t, 0.58), "v(vdd)": np.full_like(t, 1.8),
               "v(vlogic)": np.full_like(t, 1.8), "i(lpackage)": np.full_like(t, package)}
    for source in ("vbias", "vpfd", "vcp", "vring", "vmmd", "vdiv2", "vsel", "vspine", "vlf",
                   "vbuffers"):
        columns[f"i({source})"] = np.zeros_like(t)
    columns["i(vring)"] = np.full_like(t, 2e-3)
    columns["i(vspine)"] = np.full_like(t, 1e-3)
    if drop:
        del columns[drop]
    names = ["time"] + list(columns)
    return Wave(tmp_path / "power_wave.txt", names, np.column_stack([t] + list(columns.values())))


def test_locked_run_known_answer(tmp_path):
    from power_bench import loop_figures
    figures = loop_figures(locked_wave(tmp_path), 1.8)
    assert figures["total_mw"] == pytest.approx(5.4, rel=1e-6)
    assert figures["ring_mw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["spine_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["mmd_mw"] == 0
    assert figures["window_start_ns"] == pytest.approx(81.0, abs=0.01)
    assert abs(figures["ck_freq_error_ppm"]) < 20          # edges on a 5 ps grid
    assert figures["vdd_ripple_mv"] < 1e-6


def test_locked_run_with_a_load_outside_the_branches_fails(tmp_path):
    from power_bench import loop_figures
    with pytest.raises(BenchError, match="sense source"):
        loop_figures(locked_wave(tmp_path, package=4e-3), 1.8)


def test_locked_run_without_a_branch_fails(tmp_path):
    from power_bench import loop_figures
    with pytest.raises(MeasError, match="i\\(vcp\\)"):
        loop_figures(locked_wave(tmp_path, drop="i(vcp)"), 1.8)
