import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
import mash_psd  # noqa: E402
from mash_psd import PsdError  # noqa: E402

ONE = 1 << 24
FREF = 50e6
N = 1 << 17


def mash(frac, n, seed=1, stages=3):
    """Textbook MASH 1-1-1 (or 1-1): y = x - (1 - z^-1)^stages E_last."""
    s = [seed, 0, 0]
    c_prev = [0, 0, 0]
    c_prev2 = [0, 0, 0]
    out = np.empty(n, dtype=np.int64)
    for k in range(n):
        carry = [0, 0, 0]
        feed = frac
        for i in range(stages):
            s[i] += feed
            carry[i] = s[i] >> 24
            s[i] &= ONE - 1
            feed = s[i]
        y = carry[0] + carry[1] - c_prev[1]
        if stages == 3:
            y += carry[2] - 2 * c_prev[2] + c_prev2[2]
        c_prev2 = c_prev
        c_prev = carry
        out[k] = y
    return out


def shaped_white(n, rng):
    e = rng.integers(0, ONE, n + 3)
    return -(e[3:] - 3 * e[2:-1] + 3 * e[1:-2] - e[:-3])


def bands_of(diff):
    freqs, ratio = mash_psd.psd_over_shaped(diff, FREF)
    return [b[2] for b in mash_psd.octave_deviation_db(freqs, ratio)], freqs, ratio


# KNOWN ANSWERS

def test_white_error_through_third_order_shaping_reads_zero_db():
    devs, freqs, ratio = bands_of(shaped_white(N, np.random.default_rng(7)))
    assert len(devs) == 10
    assert max(abs(d) for d in devs) < 0.7
    assert mash_psd.highest_bin_db(freqs, ratio)[1] < 6.0


def test_twice_the_error_reads_six_db():
    devs, _, _ = bands_of(2 * shaped_white(N, np.random.default_rng(7)))
    assert all(abs(d - 6.02) < 0.7 for d in devs)


def test_mash_111_matches_the_shape():
    frac = 5340353
    diff = mash(frac, N) * ONE - frac
    devs, freqs, ratio = bands_of(diff)
    assert max(abs(d) for d in devs) < 1.0
    assert mash_psd.highest_bin_db(freqs, ratio)[1] < 6.0


def test_mash_11_is_far_off_the_shape():
    frac = 5340353
    devs, _, _ = bands_of(mash(frac, N, stages=2) * ONE - frac)
    assert devs[0] > 20.0
    assert devs[0] > devs[-1] + 20.0


def test_tone_is_found_at_its_frequency():
    rng = np.random.default_rng(3)
    e = rng.integers(0, ONE, N + 3) + np.rint(0.3 * ONE * np.sin(2 * np.pi * 1.0e6 / FREF *
                                                                   np.arange(N + 3))).astype(np.int64)
    diff = -(e[3:] - 3 * e[2:-1] + 3 * e[1:-2] - e[:-3])
    freqs, ratio = mash_psd.psd_over_shaped(diff, FREF)
    f, level = mash_psd.highest_bin_db(freqs, ratio)
    assert abs(f - 1.0e6) < 2 * FREF / mash_psd.SEGMENT
    assert level > 20.0


def test_unseeded_quarter_has_lines():
    diff = mash(ONE // 4, N, seed=0) * ONE - ONE // 4
    freqs, ratio = mash_psd.psd_over_shaped(diff, FREF)
    assert mash_psd.highest_bin_db(freqs, ratio)[1] > 20.0


# WORST PICKS, BOTH ORDERS

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert mash_psd.worst([0.1, -5.0, 2.0]) == (1, -5.0)
    assert mash_psd.worst([2.0, -5.0, 0.1]) == (1, -5.0)
    assert mash_psd.worst([-1.0, 3.0]) == (1, 3.0)
    assert mash_psd.worst([3.0, -1.0]) == (0, 3.0)


def test_highest_bin_in_either_order():
    freqs = np.array([5e3, 20e3, 40e3, 80e3, 20e6])
    up = np.array([1e9, 1.0, 2.0, 4.0, 1e9])
    assert mash_psd.highest_bin_db(freqs, up) == (80e3, pytest.approx(10 * math.log10(4.0)))
    assert mash_psd.highest_bin_db(freqs, up[::-1].copy())[0] == 20e3


# BAD INPUT

def write(tmp_path, text):
    path = tmp_path / "ndiv.txt"
    path.write_text(text)
    return str(path)


def good_lines():
    return "".join(f"{v}\n" for v in mash(5340353, 4 * mash_psd.SEGMENT) + 12)


def test_good_file_passes(tmp_path):
    path = write(tmp_path, good_lines())
    assert mash_psd.main([path, "--ratio24", str(12 * ONE + 5340353), "--octave-db", "3",
                          "--bin-db", "8"]) == 0


def test_wrong_ratio_fails(tmp_path):
    path = write(tmp_path, good_lines())
    assert mash_psd.main([path, "--ratio24", str(12 * ONE + 5340353 + 1000), "--octave-db", "3"]) == 1


@pytest.mark.parametrize("text", ["", "\n", "12\nnan\n", "12\n12x\n", "12\n-5\n", "12\n3\n",
                                  "12\n40\n", "12.5\n", "12\n"])
def test_bad_files_raise(tmp_path, text):
    path = write(tmp_path, text)
    with pytest.raises(PsdError):
        mash_psd.read_ndiv(path)
    assert mash_psd.main([path, "--ratio24", str(12 * ONE), "--octave-db", "3"]) == 1


def test_garbled_line_in_a_long_file_raises(tmp_path):
    lines = good_lines().split("\n")
    lines[1000] = "1 2"
    path = write(tmp_path, "\n".join(lines))
    with pytest.raises(PsdError):
        mash_psd.read_ndiv(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(PsdError):
        mash_psd.read_ndiv(str(tmp_path / "none.txt"))
    assert mash_psd.main([str(tmp_path / "none.txt"), "--ratio24", "1", "--octave-db", "3"]) == 1


@pytest.mark.parametrize("fref", [float("nan"), float("inf"), 0.0, -50e6])
def test_bad_reference_raises(fref):
    with pytest.raises(PsdError):
        mash_psd.psd_over_shaped(shaped_white(N, np.random.default_rng(1)), fref)


def test_non_integer_and_short_input_raise():
    with pytest.raises(PsdError):
        mash_psd.psd_over_shaped(np.full(N, 0.5), FREF)
    with pytest.raises(PsdError):
        mash_psd.psd_over_shaped(np.zeros(100, dtype=np.int64), FREF)


def test_no_limit_given_fails(tmp_path):
    path = write(tmp_path, good_lines())
    assert mash_psd.main([path, "--ratio24", str(12 * ONE + 5340353)]) == 1
