"""tests/cases/noise_two_resistors.txt is ngspice-45's own ASCII raw output of
tests/cases/noise_two_resistors.sp: 1 kOhm and 4 kOhm at 27 C into a held node, read as
current noise, so 4kT/R = 1.6576e-23 and 4.144e-24 A^2/Hz at every frequency.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fit_noise as fn  # noqa: E402
import plot_phase_noise as pn  # noqa: E402

CASES = ROOT / "tests" / "cases"
KT4 = 4 * 1.380649e-23 * 300.15


# ---------------------------------------------------------------- kick response

def edges(period, count, start=0.0, shift_at=None, shift=0.0, drift=0.0):
    """Rising edge times of a clock; edges after shift_at come `shift` late."""
    t, out = start, []
    for k in range(count):
        out.append(t + (shift if shift_at is not None and t > shift_at else 0.0))
        t += period * (1 + drift * k)
    return np.array(out)


def test_kick_response_delay_is_negative_phase():
    period = 1.6e-9
    ck = edges(period, 40, shift_at=10.3 * period, shift=2e-12)
    ref = edges(period, 40, start=-0.2 * period)
    dphi, phase, measured = fn.kick_response(ck, ref, 10.3 * period, 1e-15)
    assert dphi == pytest.approx(-2 * math.pi * 2e-12 / period, rel=1e-6)
    assert phase == pytest.approx(0.5, abs=1e-9)
    assert measured == pytest.approx(period, rel=1e-9)


def test_kick_response_advance_is_positive_phase():
    period = 1.6e-9
    ck = edges(period, 40, shift_at=10.3 * period, shift=-3e-12)
    ref = edges(period, 40)
    dphi, _, _ = fn.kick_response(ck, ref, 10.3 * period, 1e-15)
    assert dphi == pytest.approx(2 * math.pi * 3e-12 / period, rel=1e-6)


def test_kick_response_ignores_linear_period_drift():
    period = 1.6e-9
    ck = edges(period, 40, drift=2e-5)
    ref = edges(period, 40, drift=2e-5)
    dphi, _, _ = fn.kick_response(ck, ref, 10.3 * period, 1e-15)
    assert abs(dphi) < 1e-9


def test_kick_response_needs_edges_around_the_kick():
    period = 1.6e-9
    ck = edges(period, 8)
    with pytest.raises(fn.FitError):
        fn.kick_response(ck, ck, 5.5 * period, 1e-15)
    with pytest.raises(fn.FitError):
        fn.kick_response(ck, ck, 0.5 * period, 1e-15)


def test_isf_table_divides_by_charge_and_skips_zero_kicks():
    rows = [("oa", 0.25, 1e-15, 0.02), ("oa", 0.75, -2e-15, 0.02), ("oa", 0.5, 0.0, 1e-5)]
    table = fn.isf_table(rows)
    phases, values = table["oa"]
    assert list(phases) == [0.25, 0.75]
    assert values == pytest.approx([2e13, -1e13])


def test_periodic_interp_wraps():
    grid = np.array([0.0, 0.95])
    y = fn.periodic_interp([0.1, 0.9], [1.0, 3.0], grid)
    assert y == pytest.approx([2.0, 2.5])


# ---------------------------------------------------------------- phase noise sums

def test_stationary_white_source_known_answer():
    isf = np.full(64, 1e13)
    density = np.full(5, 1e-22)
    rate = fn.phase_noise_stationary(isf, density, np.array([2]), 4)
    assert rate == pytest.approx([1e4])
    # 1e4 / (2 (2 pi 1 MHz)^2) = 1.2665e-10, -98.97 dBc/Hz
    assert fn.to_dbc(rate, np.array([1e6]))[0] == pytest.approx(-98.974, abs=1e-3)


def test_stationary_flicker_needs_the_dc_part():
    isf = np.where(np.arange(64) < 32, 1e13, -1e13)
    density = np.array([1e-20, 0.0])
    rate = fn.phase_noise_stationary(isf, density, np.array([0]), 1)
    assert rate == pytest.approx([0.0], abs=1e-12)
    with pytest.raises(fn.FitError):
        fn.to_dbc(rate, np.array([1e3]))


def test_cyclostationary_matches_stationary_for_a_steady_source():
    grid = (np.arange(64) + 0.5) / 64
    isf = 1e13 * np.sin(2 * np.pi * grid) + 3e12
    density = np.tile(np.array([1e-20, 1e-21, 1e-22]), (64, 1))
    cyclo = fn.phase_noise_cyclo(isf, density, np.array([0, 1]), 2)
    steady = fn.phase_noise_stationary(isf, density[0], np.array([0, 1]), 2)
    assert cyclo == pytest.approx(steady, rel=1e-12)


def test_cyclostationary_gated_source_known_answer():
    # noise on for half the cycle: mean(g) = G sqrt(S)/2, mean(g^2) = G^2 S/2
    grid = (np.arange(64) + 0.5) / 64
    isf = np.full(64, 2e13)
    on = np.where(grid < 0.5, 1.0, 0.0)
    density = np.column_stack([4e-20 * on, 1e-22 * on])
    rate = fn.phase_noise_cyclo(isf, density, np.array([0]), 1)
    flicker = (2e13 * math.sqrt(4e-20) / 2) ** 2
    white = (2e13) ** 2 * 1e-22 / 2 - (2e13 * math.sqrt(1e-22) / 2) ** 2
    assert rate == pytest.approx([flicker + white], rel=1e-12)


def test_to_dbc_rejects_non_finite():
    with pytest.raises(fn.FitError):
        fn.to_dbc(np.array([np.nan]), np.array([1e6]))


# ---------------------------------------------------------------- ngspice output

def test_read_raw_and_device_noise_known_answer():
    freqs, parts = fn.device_noise(fn.read_raw(CASES / "noise_two_resistors.txt"))
    assert list(freqs) == [1e3, 1e4, 1e5]
    assert set(parts) == {"r1", "r2"}
    assert parts["r1"] == pytest.approx(np.full(3, KT4 / 1e3), rel=1e-4)
    assert parts["r2"] == pytest.approx(np.full(3, KT4 / 4e3), rel=1e-4)


def test_device_noise_sums_parts_under_the_instance():
    raw = {"frequency": np.array([1.0]),
           "onoise_spectrum": np.array([5.0]),
           "onoise.m.xring.xmnd.msky130_fd_pr__nfet_01v8": np.array([3.0]),
           "onoise.m.xring.xmnd.msky130_fd_pr__nfet_01v8.id": np.array([2.0]),
           "onoise_r.xring.xrv.rbody": np.array([1.0]),
           "onoise_r.xring.xrv.rbody_thermal": np.array([1.0]),
           "onoise_r.xring.xrv.rhead": np.array([2.0])}
    _, parts = fn.device_noise(raw)
    assert parts == {"xring.xmnd": pytest.approx([9.0]), "xring.xrv": pytest.approx([5.0])}


def test_read_raw_fails_on_bad_input(tmp_path):
    with pytest.raises(fn.FitError):
        fn.read_raw(tmp_path / "missing.raw")
    text = (CASES / "noise_two_resistors.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.rindex("\t")])
    with pytest.raises(fn.FitError):
        fn.read_raw(cut)
    nan = tmp_path / "nan.raw"
    nan.write_text(text.replace("4.071371529487330e-12", "nan", 1))
    with pytest.raises(fn.FitError):
        fn.read_raw(nan)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("No. Points: 3", "No. Points: x"))
    with pytest.raises(fn.FitError):
        fn.read_raw(garbled)
    with pytest.raises(fn.FitError):
        fn.device_noise({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


def test_fit_values_need_every_name():
    log = "x\nNOISEFIT r1 2.3e4\nNOISEFIT ib nan\n"
    assert fn.fit_values(log, ["r1"]) == {"r1": 2.3e4, "ib": pytest.approx(float("nan"), nan_ok=True)}
    with pytest.raises(fn.FitError):
        fn.fit_values(log, ["ib"])
    with pytest.raises(fn.FitError):
        fn.fit_values(log, ["icp_on"])


# ---------------------------------------------------------------- operating point and params

def test_choose_band_nearest_mid_window_either_order():
    vgrid = np.array([0.45, 0.8, 1.15])
    tables = {3: [520e6, 610e6, 700e6], 4: [450e6, 530e6, 605e6], 5: [380e6, 450e6, 520e6]}
    band, v = fn.choose_band(vgrid, tables, 600e6)
    assert band == 3
    assert v == pytest.approx(0.45 + 80 / 90 * 0.35)
    swapped = {4: tables[4], 3: tables[3], 5: tables[5]}
    assert fn.choose_band(vgrid, swapped, 600e6) == (band, v)
    with pytest.raises(fn.FitError):
        fn.choose_band(vgrid, tables, 900e6)


def test_noise_decks_fail_unfilled_and_end_with_the_marker():
    for deck in ("ring_tran.sp", "ring_tune.sp", "stage_noise.sp", "bias_noise.sp",
                 "pump_noise.sp"):
        with pytest.raises(fn.fit_blocks.FitError):
            fn.fit_blocks.fill(deck, {"HEADER": "h", "NETLIST": "n"}, fn.DECKS)
        assert "echo fit_done\n.endc" in (fn.DECKS / deck).read_text()


def test_read_params_strict(tmp_path):
    good = tmp_path / "p.txt"
    good.write_text("# c\ncorner = tt\nring.dfdib = 0.08\nnoise.f = 1e3 1e4\n")
    p = fn.read_params(good)
    assert p["corner"] == "tt" and list(p["noise.f"]) == [1e3, 1e4]
    for bad in ("ring.dfdib = x\n", "ring.dfdib = inf\n", "ring.dfdib =\n", "ring.dfdib 0.1\n"):
        path = tmp_path / "bad.txt"
        path.write_text(bad)
        with pytest.raises(fn.FitError):
            fn.read_params(path)


def test_pump_gating_known_answer():
    on = np.array([4e-22, 2e-22, 1e-22])
    off = np.array([1e-26, 1e-26, 1e-26])
    cp = fn.gated_pump_noise(0.01, on, off, np.array([0, 1]), 2)
    assert cp == pytest.approx([1e-4 * 4e-22 + 0.0099 * 1e-22 + 1e-26,
                                1e-4 * 2e-22 + 0.0099 * 1e-22 + 1e-26])
    assert fn.gated_pump_noise(0.0, on, off, np.array([0]), 2) == pytest.approx([1e-26])


def test_wrong_kit_fails_before_any_run(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "fit_noise.py"),
                             "--out", str(tmp_path / "out"), "--corner", "tt"],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out" / "params_noise.txt").exists()


# ---------------------------------------------------------------- jitter estimate

PLAN_FILTER = {"lf.r1": np.array([23.2e3]), "lf.c1": np.array([16e-12]),
               "lf.c2": np.array([0.8e-12]), "fref": np.array([50e6])}


def test_loop_is_the_models_with_its_sampling_delay():
    loop = pn.Loop(PLAN_FILTER)
    f = 2e6
    s = 2j * math.pi * f
    ct = 16.8e-12
    z = (1 + s * 23.2e3 * 16e-12) / (s * ct * (1 + s * 23.2e3 * 16e-12 * 0.8e-12 / ct))
    plain = pn.ICP * pn.KVCO * z / (pn.RATIO * s)
    g = loop(np.array([f]))[0]
    assert abs(g) == pytest.approx(abs(plain), rel=1e-12)
    # T_ref/2 at 50 MHz costs 7.2 degrees at 2 MHz
    assert math.degrees(np.angle(plain / g)) == pytest.approx(7.2, abs=1e-9)
    bandwidth, margin = loop.crossover()
    assert abs(loop(np.array([bandwidth]))[0]) == pytest.approx(1.0, rel=1e-3)
    assert 1e6 < bandwidth < 4e6 and 30 < margin < 70
    with pytest.raises(fn.FitError):
        pn.Loop({k: v for k, v in PLAN_FILTER.items() if k != "lf.c2"})


def test_jitter_of_flat_noise_known_answer():
    f = np.logspace(3, 8, 51)
    ssb = np.full(51, 1e-12)
    # 2 * 1e-12 * (25 MHz - 10 kHz) rad^2, over 2 pi 600 MHz
    expected = math.sqrt(2e-12 * (25e6 - 10e3)) / (2 * math.pi * 600e6)
    assert pn.jitter_s(f, ssb) == pytest.approx(expected, rel=1e-4)
    assert pn.jitter_s(f, 4 * ssb) == pytest.approx(2 * expected, rel=1e-4)
    with pytest.raises(fn.FitError):
        pn.jitter_s(f, np.where(f > 1e6, np.nan, ssb))
    with pytest.raises(fn.FitError):
        pn.jitter_s(f[11:], ssb[11:])


def test_output_noise_needs_every_key():
    f = np.logspace(3, 8, 51)
    params = {"noise.f": f, "noise.ring.stages": np.full(51, -100.0),
              "noise.cp": np.full(51, 1e-24), "noise.r1": np.array([3.8e-16])}
    loop = pn.Loop(PLAN_FILTER)
    _, out = pn.output_noise(params, loop)
    assert set(out) == {"stages", "pump", "r1"}
    # far above the loop the ring passes unchanged
    assert 10 * math.log10(out["stages"][-1]) == pytest.approx(-100.0, abs=0.1)
    for key in ("noise.cp", "noise.r1"):
        with pytest.raises(fn.FitError):
            pn.output_noise({k: v for k, v in params.items() if k != key}, loop)
    with pytest.raises(fn.FitError):
        pn.output_noise(dict(params, **{"noise.ring.stages": np.full(50, -100.0)}), loop)


def test_kick_response_refuses_an_overlapping_next_kick():
    period = 1.6e-9
    ck = edges(period, 40)
    with pytest.raises(fn.FitError):
        fn.kick_response(ck, ck, 10.3 * period, 1e-15, after=4, t_next=15.5 * period)
    fn.kick_response(ck, ck, 10.3 * period, 1e-15, after=4, t_next=16.5 * period)


# EXTRACTED RING

FLAT = """.subckt bias vdd vss en ibcp ib
M1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt ring vdd vss vctrl b0 b1 b2 ib ck
X0 x1_tn gn vss vss sky130_fd_pr__nfet_01v8 w=119 l=1.5
C1 x1_tn vss 3.1f
.ends
.subckt mmd vdd vss ck p0 p1 p2 p3 p4 fb
.ends mmd
"""


def test_without_subcircuit_takes_out_only_the_ring():
    text = fn.without_subcircuit(FLAT, "ring")
    assert "x1_tn" not in text
    assert ".subckt bias" in text and ".subckt mmd" in text
    assert text.count(".ends") == 2


def test_without_subcircuit_fails_where_the_ring_is_missing_or_twice():
    with pytest.raises(fn.FitError):
        fn.without_subcircuit(FLAT.replace(".subckt ring", ".subckt rung"), "ring")
    with pytest.raises(fn.FitError):
        fn.without_subcircuit(FLAT + FLAT, "ring")


def test_schematic_ring_holds_the_stage():
    ports, elements = fn.subcircuit(fn.schematic_ring(), "ring_stage")
    assert ports[:2] == ["vdd", "vss"]
    assert any(e[0].lower() == "xsn" for e in elements)
