import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import out_bench as ob  # noqa: E402
from meas.edges import MeasError, Wave  # noqa: E402
from meas.pulses import (  # noqa: E402
    Pulse, count_in, enable_delays, high_share, least_pulse, pulses, worst,
)  # noqa: E402

T = 1 / 749e6
PS = 1e-12


def square(period, duty, count, start=0.0):
    rises = start + period * np.arange(count)
    return rises, rises + duty * period


# PULSES

def test_least_pulse_is_the_high_time_of_a_low_duty_clock():
    rises, falls = square(T, 0.45, 20)
    p = least_pulse(rises, falls, 0, 20 * T)
    assert p.level == 1
    assert p.width == pytest.approx(0.45 * T, abs=0.1 * PS)


def test_least_pulse_is_the_low_time_of_a_high_duty_clock():
    rises, falls = square(T, 0.565, 20)
    p = least_pulse(rises, falls, 0, 20 * T)
    assert p.level == 0
    assert p.width == pytest.approx(0.435 * T, abs=0.1 * PS)


def test_pulses_alternate_and_sum_to_the_span():
    rises, falls = square(T, 0.4, 5)
    found = pulses(rises, falls, 0, 5 * T)
    assert [p.level for p in found] == [1, 0] * 4 + [1]
    assert sum(p.width for p in found) == pytest.approx(falls[-1] - rises[0])


@pytest.mark.parametrize("at", [2, 12])
def test_a_short_pulse_is_found_wherever_it_lies(at):
    rises, falls = square(T, 0.5, 16)
    falls[at] = rises[at] + 0.2 * T
    other = 14 - at
    falls[other] = rises[other] + 0.3 * T
    p = least_pulse(rises, falls, 0, 16 * T)
    assert (p.level, p.start) == (1, pytest.approx(rises[at]))
    assert p.width == pytest.approx(0.2 * T)


def test_only_whole_pulses_in_the_window_count():
    rises, falls = square(T, 0.5, 10)
    falls[0] = rises[0] + 0.1 * T
    p = least_pulse(rises, falls, rises[1] - 0.01 * T, 10 * T)
    assert p.width == pytest.approx(0.5 * T)


def test_high_share_of_a_clock():
    rises, falls = square(T, 0.447, 30)
    assert high_share(rises, falls, 0, 30 * T) == pytest.approx(0.447)


def test_count_in_is_half_open():
    assert count_in([1.0, 2.0, 3.0], 1.0, 3.0) == 2


@pytest.mark.parametrize("rises, falls", [
    ([], []),
    ([1e-9], []),
    ([1e-9, 2e-9], [3e-9]),
    ([1e-9, float("nan")], [1.5e-9]),
])
def test_missing_or_garbled_edges_fail(rises, falls):
    with pytest.raises(MeasError):
        least_pulse(rises, falls, 0, 4e-9)


def test_an_empty_window_fails():
    rises, falls = square(T, 0.5, 4)
    with pytest.raises(MeasError):
        least_pulse(rises, falls, 2 * T, T)


def test_high_share_needs_a_whole_period():
    with pytest.raises(MeasError):
        high_share([0.0], [0.5 * T], 0, T)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_in_both_orders(order):
    cases = [("a", 43.1), ("b", 42.2), ("c", 45.0)][::order]
    assert worst(cases) == ("b", 42.2)


def test_worst_of_nothing_or_a_garbled_value_fails():
    with pytest.raises(MeasError):
        worst([])
    with pytest.raises(MeasError):
        worst([("a", float("nan"))])


def test_enable_delays_of_a_known_case():
    rises, falls = square(T, 0.5, 30)
    keep = (rises < 10.2 * T) | (rises > 16.7 * T)
    rises, falls = rises[keep], falls[keep]
    on, off = enable_delays(rises, falls, [13.3 * T], [6.4 * T], 2.5 * T)
    assert on == [pytest.approx(3.7 * T)]
    assert off == [pytest.approx(4.1 * T)]


def test_an_enable_rise_before_out_stops_counts_to_the_restart():
    rises, falls = square(T, 0.5, 30)
    keep = (rises < 10.2 * T) | (rises > 16.7 * T)
    on, off = enable_delays(rises[keep], falls[keep], [9.5 * T], [8.0 * T], 2.5 * T)
    assert (on, off) == ([pytest.approx(7.5 * T)], [pytest.approx(2.5 * T)])


def test_enable_delays_fail_without_an_answer():
    rises, falls = square(T, 0.5, 10)
    with pytest.raises(MeasError):
        enable_delays(rises, falls, [], [2.2 * T], 2.5 * T)
    with pytest.raises(MeasError):
        enable_delays(rises, falls, [20 * T], [], 2.5 * T)
    with pytest.raises(MeasError):
        enable_delays([], [], [1e-9], [], 2.5 * T)


# BENCH

def test_duty_extremes_take_the_wider_error():
    assert ob.duty_extremes("slow") == {"lo": 46.0, "hi": 54.0}
    assert ob.duty_extremes("fast") == {"lo": pytest.approx(43.5), "hi": pytest.approx(56.5)}
    with pytest.raises(ob.BenchError):
        ob.duty_extremes("nokit")


@pytest.mark.parametrize("fck", ob.FREQUENCIES)
def test_sweeps_cover_a_ck2_period(fck):
    tck = 1 / fck
    plan = ob.stimulus(fck)
    times = [t / tck for t, name in plan["events"] if name.startswith("request ")
             and "oen" not in name]
    phases = sorted(round(t % 2, 6) for t in times[:ob.SWEEP_TOGGLES])
    assert np.diff(phases) == pytest.approx([2 / ob.SWEEP_TOGGLES] * (ob.SWEEP_TOGGLES - 1),
                                           abs=1e-5)
    oen = sorted(round((t / tck) % 2, 6) for t, name in plan["events"]
                 if name.startswith("oen "))
    assert np.diff(oen) == pytest.approx([1 / 3] * 5, abs=1e-5)
    if fck in ob.CLOSE_PAIR_AT:
        assert (times[-1] - times[-2]) * tck == pytest.approx(20e-9)
    assert plan["sweep_toggles"] == len(times)


def levels(steps, t, tck=None, lag=0.0):
    """A logic level with its steps; with tck, each step moves lag periods later and then on
    to the end of a ck period's low time, as a gate that acts only while ck is low."""
    wave = np.zeros_like(t)
    for time, level in steps[1:]:
        if tck:
            time = (np.floor(time / tck + lag) + 0.99) * tck
        wave[t >= time] = level
    return wave


def fake_wave(fck, duty, plan, vdd, drop=None, lag=3.5):
    """ck at the case's duty, and OUT following it while oen, about lag ck periods late, is
    high, with one rising edge swallowed three periods after each sweep toggle (but `drop`),
    sampled finely enough for exact crossings."""
    tck = 1 / fck
    t = np.arange(0, plan["stop"] + tck, tck / 400)
    ck = ((t / tck + 1e-4) % 1 < duty) & (t > 2 * tck)
    toggles = [time for time, name in plan["events"]
               if name.startswith("request ") and "oen" not in name]
    out = ck.copy()
    for k, time in enumerate(toggles):
        if k == drop:
            continue
        cycle = np.ceil(time / tck) + 3
        out &= ~((t >= (cycle - 0.2) * tck) & (t < (cycle + 0.8) * tck))
    out &= levels(plan["oen"], t, tck, lag) > 0.5
    req, oen = levels(plan["req"], t), levels(plan["oen"], t)
    data = np.column_stack([t, ck * vdd, out * vdd, req * vdd, oen * vdd])
    return Wave("fake", ["time", "v(ck)", "v(out)", "v(req)", "v(oen)"], data)


def test_case_figures_of_a_known_case():
    plan = ob.stimulus(749e6)
    wave = fake_wave(749e6, 0.565, plan, 1.8)
    r = ob.case_figures(wave, 749e6, 56.5, plan, 1.8)
    assert r["duty"] == pytest.approx(56.5, abs=0.05)
    assert r["swallows"] == r["toggles"] == ob.SWEEP_TOGGLES
    assert (r["pulse"].level, r["pulse"].width / T) == (0, pytest.approx(0.435, abs=0.002))
    assert (len(r["enable_on"]), len(r["enable_off"])) == (ob.OEN_CYCLES + 1, ob.OEN_CYCLES)
    assert 3.5 <= min(r["enable_on"]) and max(r["enable_on"]) <= 4.5 + 1e-9
    assert 2.4 <= min(r["enable_off"]) and max(r["enable_off"]) <= 4.5


def test_an_earlier_enable_is_read():
    plan = ob.stimulus(749e6)
    wave = fake_wave(749e6, 0.5, plan, 1.8, lag=1.2)
    r = ob.case_figures(wave, 749e6, 50, plan, 1.8)
    assert 1.2 <= min(r["enable_on"]) and max(r["enable_on"]) <= 2.2 + 1e-9


def test_a_lost_swallow_is_counted():
    plan = ob.stimulus(405e6)
    wave = fake_wave(405e6, 0.447, plan, 1.8, drop=2)
    r = ob.case_figures(wave, 405e6, 44.7, plan, 1.8)
    assert (r["swallows"], r["toggles"]) == (ob.SWEEP_TOGGLES, ob.SWEEP_TOGGLES + 1)


def test_ck_off_its_duty_fails():
    plan = ob.stimulus(749e6)
    wave = fake_wave(749e6, 0.52, plan, 1.8)
    with pytest.raises(MeasError):
        ob.case_figures(wave, 749e6, 56.5, plan, 1.8)


def test_a_missing_column_fails():
    plan = ob.stimulus(749e6)
    wave = fake_wave(749e6, 0.565, plan, 1.8)
    bare = Wave("bare", ["time", "v(ck)"], wave._data[:, :2])
    with pytest.raises(MeasError):
        ob.case_figures(bare, 749e6, 56.5, plan, 1.8)


def result(width_pct, swallows=6, toggles=6, level=0, on=(3.0, 4.0), off=(2.5, 3.5)):
    return {"duty": 50.0, "pulse": Pulse(0.0, width_pct / 100 / ob.F_ROW, level),
            "swallows": swallows, "toggles": toggles, "where": "somewhere",
            "enable_on": list(on), "enable_off": list(off)}


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


@pytest.mark.parametrize("order", [1, -1])
def test_report_keeps_the_least_pulse_in_both_orders(order, capsys):
    results = dict(list({749e6: {"lo": result(45.0), "hi": result(42.5)},
                         405e6: {"lo": result(81.0), "hi": result(80.0)}}.items())[::order])
    ob.report(results, {"lo": 44.7, "hi": 55.3})
    found = figures(capsys.readouterr().out)
    assert found["min_pulse_pct"] == found["least_pulse_pct"] == "42.50"
    assert found["least_pulse_fck_mhz"] == "749"
    assert found["least_pulse_duty_pct"] == "55.3"
    assert found["swallow_error"] == "0"
    assert (found["oen_on_min_ck"], found["oen_on_max_ck"]) == ("3.00", "4.00")
    assert (found["oen_off_min_ck"], found["oen_off_max_ck"]) == ("2.50", "3.50")


@pytest.mark.parametrize("swallows", [5, 7])
def test_a_swallow_miscount_reads_as_a_failed_pulse(swallows, capsys):
    results = {749e6: {"lo": result(45.0), "hi": result(44.0, swallows=swallows)}}
    ob.report(results, {"lo": 44.7, "hi": 55.3})
    found = figures(capsys.readouterr().out)
    assert found["least_pulse_pct"] == "44.00"
    assert found["min_pulse_pct"] == "0.00"
    assert found["swallow_error"] == "1"
    assert int(found["swallows"]) - int(found["toggles"]) == swallows - 6
