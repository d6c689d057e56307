import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings as cx  # noqa: E402

GRID = [0.0, 0.3, 0.45, 0.625, 0.8, 0.975, 1.15, 1.4, 1.8]


def curves(step=1.2):
    # band k runs 300 step^k MHz at 0.45 V and 1.5 times that at 1.15 V
    out = {}
    for k in range(8):
        low = 300e6 * step ** k
        out[k] = [low * (1 + (v - 0.45) / 0.7 * 0.5) if v >= 0.45 else low for v in GRID]
    return out


def test_band_figures_known_answer():
    fmin, fmax, overlap = cx.band_figures(curves(), GRID)
    assert fmin == pytest.approx(300.0)
    assert fmax == pytest.approx(300.0 * 1.2 ** 7 * 1.5)
    assert overlap == pytest.approx((1.5 / 1.2 - 1) * 100)


def test_band_figures_worst_pair_in_both_orders():
    for pair in (0, 6):
        c = curves()
        c[pair + 1] = [f * 1.2 for f in c[pair + 1]]
        _, _, overlap = cx.band_figures(c, GRID)
        assert overlap == pytest.approx((1.5 / 1.44 - 1) * 100)


def test_band_figures_stopped_band_is_a_gap():
    c = curves()
    c[3] = [0.0] * len(GRID)
    assert cx.band_figures(c, GRID)[2] == -100.0


def test_band_figures_rejects_bad_input():
    with pytest.raises(cx.CrossingError):
        cx.band_figures(curves(), [v for v in GRID if v != 1.15])
    c = curves()
    c[2][2] = math.nan
    with pytest.raises(cx.CrossingError):
        cx.band_figures(c, GRID)
    c = curves()
    del c[7]
    with pytest.raises(cx.CrossingError):
        cx.band_figures(c, GRID)


def test_read_figures(tmp_path):
    log = tmp_path / "vco.log"
    log.write_text("t1 = 1e-9\nfmin_mhz = 2.577e+02\nfmax_mhz = 1164.7\n")
    assert cx.read_figures(log, ("fmin_mhz", "fmax_mhz")) == {"fmin_mhz": 257.7,
                                                               "fmax_mhz": 1164.7}
    with pytest.raises(cx.CrossingError):
        cx.read_figures(log, ("fmin_mhz", "overlap_min_pct"))
    log.write_text("fmin_mhz = nan\n")
    with pytest.raises(cx.CrossingError):
        cx.read_figures(log, ("fmin_mhz",))
    log.write_text("fmin_mhz = 1.0\nfmin_mhz = 2.0\n")
    with pytest.raises(cx.CrossingError):
        cx.read_figures(log, ("fmin_mhz",))
    log.write_text("fmin_mhz = abc\n")
    with pytest.raises(cx.CrossingError):
        cx.read_figures(log, ("fmin_mhz",))


def test_check():
    assert cx.check(5.0, 1.0, 10.0) == "met"
    assert cx.check(0.5, 1.0, 10.0) == "MISS"
    assert cx.check(11.0, high=10.0) == "MISS"
    with pytest.raises(cx.CrossingError):
        cx.check(math.inf, high=10.0)
