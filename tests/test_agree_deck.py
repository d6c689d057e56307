import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas.edges import MeasError  # noqa: E402
from model_bench import (  # noqa: E402
    AGREE_CODES, AGREE_DECK, BenchError, check_codes, deck_stimulus,
)

DECK = AGREE_DECK.read_text()


def variant(tmp_path, old, new, extra=""):
    path = tmp_path / "agree.sp"
    assert old in DECK
    path.write_text(DECK.replace(old, new) + extra)
    return path


def test_stimulus_of_the_agree_deck():
    s, period = deck_stimulus()
    assert s["phase_at"] == pytest.approx(0.6e-6)
    assert s["phase_step"] == pytest.approx(1e-9)
    assert s["freq_at"] == pytest.approx(1.2e-6)
    assert s["freq_step"] == pytest.approx(1e-3)
    assert s["end"] == pytest.approx(2.4e-6)
    assert period == pytest.approx(20e-9)


def test_suffixes_and_names(tmp_path):
    path = variant(tmp_path, "tphase=0.6u tfreq=1.2u dphase=1n", "tphase=600n tfreq=1.2u dphase=1000p")
    s, period = deck_stimulus(path)
    assert s["phase_at"] == pytest.approx(0.6e-6)
    assert s["phase_step"] == pytest.approx(1e-9)
    # tref0, tref1 and tref2 are other names, not tref
    assert period == pytest.approx(20e-9)


def test_missing_doubled_or_garbled_value_fails(tmp_path):
    with pytest.raises(BenchError, match="tfreq"):
        deck_stimulus(variant(tmp_path, "tfreq=1.2u ", ""))
    with pytest.raises(MeasError, match="fstep set twice"):
        deck_stimulus(variant(tmp_path, "", "", "\n.param fstep=1.002\n"))
    with pytest.raises(MeasError, match="tran lines"):
        deck_stimulus(variant(tmp_path, "", "", "\n.control\ntran 20p 3u\n.endc\n"))
    with pytest.raises(MeasError, match="not a number"):
        deck_stimulus(variant(tmp_path, "tphase=0.6u", "tphase=abc"))


# PRESET CODES

def params_file(tmp_path, table, taps="0.45 0.8 1.15", band=4):
    path = tmp_path / "params_blocks.txt"
    path.write_text("# fits\ncorner = tt\nring.vctrl = 0 0.4 0.8 1.2 1.8\n"
                    f"ring.f.b{band} = {table}\ncp.hold_v = {taps}\n")
    return path


def test_preset_band_reaches_the_carrier_between_the_taps(tmp_path):
    path = params_file(tmp_path, "400e6 500e6 580e6 660e6 800e6")
    assert check_codes(path, 4) == pytest.approx(0.8 + 0.4 * 20 / 80)


@pytest.mark.parametrize("table, taps, band", [
    ("400e6 500e6 590e6 599e6 800e6", "0.45 0.8 1.15", 4),   # 600 MHz above the upper tap
    ("610e6 620e6 630e6 640e6 800e6", "0.45 0.8 1.15", 4),   # never as low as 600 MHz
    ("400e6 500e6 580e6 560e6 800e6", "0.45 0.8 1.15", 4),   # not monotonic
    ("400e6 500e6 580e6 660e6 800e6", "0.45 0.8", 4),        # taps missing
    ("400e6 500e6 580e6 660e6 800e6", "0.45 0.8 1.15", 3),   # another band's table
])
def test_preset_band_that_misses_fails(tmp_path, table, taps, band):
    path = params_file(tmp_path, table, taps, band)
    with pytest.raises(BenchError):
        check_codes(path, 4)


def test_every_corner_has_preset_codes():
    import tomllib
    with open(ROOT / "signoff" / "urbel.limits.toml", "rb") as f:
        corners = [c["name"] for c in tomllib.load(f)["corner"]]
    assert sorted(AGREE_CODES) == sorted(corners)
    assert all(0 <= band < 8 and 0 <= trim < 16 for band, trim in AGREE_CODES.values())
