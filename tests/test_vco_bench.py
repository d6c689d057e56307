import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import fit_blocks as fb  # noqa: E402
import vco_bench as vb  # noqa: E402
from meas.edges import MeasError  # noqa: E402


def band(f_low, gain, duty=0.5, tau=4e-9, amps_per_hz=5e-12):
    """A band's values at the window's points: f = f_low (1 + gain (v - 0.45)) in Hz."""
    f = {v: f_low * (1 + gain * (v - 0.45)) for v in fb.VCO_GRID}
    return {"f": f, "duty": {v: duty for v in f}, "current": {v: amps_per_hz * x for v, x in f.items()},
            "tau": tau, "misfit": 1e-3, "ib": 9.9e-6}


def ladder():
    return [band(240e6 * 1.17 ** k, 0.9) for k in range(fb.RING_BANDS)]


# BAND FIGURES

def test_band_figures_known_answer():
    figures = dict(vb.band_figures(ladder(), 1.8))
    top = 240e6 * 1.17 ** 7 * (1 + 0.9 * 0.7)
    assert figures["fmin_mhz"] == pytest.approx(240.0)
    assert figures["fmax_mhz"] == pytest.approx(top / 1e6)
    assert figures["overlap_min_pct"] == pytest.approx((1.63 / 1.17 - 1) * 100)
    assert figures["gain_ratio_max"] == pytest.approx(1.0)
    assert figures["kvco_b0_mhz_v"] == pytest.approx(240 * 0.9)
    assert figures["f_b0_mid_mhz"] == pytest.approx(240 * (1 + 0.9 * 0.35))
    assert figures["duty_err_pct"] == pytest.approx(0.0)
    assert figures["ib_ring_ua"] == pytest.approx(9.9)
    assert figures["pole_mhz"] == pytest.approx(1 / (2 * math.pi * 4e-9) / 1e6)


@pytest.mark.parametrize("worst", [1, 6])
def test_band_figures_pick_the_worst_in_either_order(worst):
    bands = ladder()
    bands[worst] = band(240e6 * 1.17 ** worst, 0.9, duty=0.47, tau=6e-9)
    bands[worst]["f"][1.15] *= 0.97
    bands[7 - worst]["duty"][0.8] = 0.52
    figures = dict(vb.band_figures(bands, 1.8))
    upper = 240e6 * 1.17 ** (worst + 1)
    assert figures["overlap_min_pct"] == pytest.approx(
        (bands[worst]["f"][1.15] - upper) / upper * 100)
    assert figures["duty_err_pct"] == pytest.approx(3.0)
    assert figures["pole_min_mhz"] == pytest.approx(1 / (2 * math.pi * 6e-9) / 1e6)
    assert figures["gain_ratio_max"] > 1.4


def test_band_figures_power_at_the_point_nearest_700_mhz():
    figures = dict(vb.band_figures(ladder(), 1.8))
    points = [(b["f"][v], b["current"][v]) for b in ladder() for v in fb.VCO_GRID]
    f, amps = min(points, key=lambda p: abs(p[0] - 700e6))
    assert figures["f_700_mhz"] == pytest.approx(f / 1e6)
    assert figures["p_700_mw"] == pytest.approx(amps * 1.8 * 1e3)


def test_band_figures_falling_or_stopped_band_fails():
    bands = ladder()
    bands[3]["f"][0.8], bands[3]["f"][0.625] = bands[3]["f"][0.625], bands[3]["f"][0.8]
    with pytest.raises(MeasError):
        vb.band_figures(bands, 1.8)
    bands = ladder()
    bands[0]["f"][0.45] = 0.0
    with pytest.raises(MeasError):
        vb.band_figures(bands, 1.8)


# SUPPLY PUSH

@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_push_known_answer(phase):
    dt = 1e-12
    t = np.arange(0, vb.PUSH_TSTOP, dt)
    f = 600e6 + 2.8e6 * np.sin(2 * np.pi * vb.PUSH_FREQUENCY * t + phase)
    ck = 0.9 * (1 + np.sin(2 * np.pi * np.cumsum(f) * dt))
    assert vb.push_figure(t, ck, 1.8) == pytest.approx(280e6, rel=0.01)


def test_push_too_few_edges_fails():
    t = np.arange(0, vb.PUSH_TSTOP, 5e-12)
    ck = 0.9 * (1 + np.sin(2 * np.pi * 100e6 * t))
    with pytest.raises(MeasError):
        vb.push_figure(t, ck, 1.8)
