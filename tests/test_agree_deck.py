import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas.edges import MeasError  # noqa: E402
from model_bench import AGREE_DECK, BenchError, deck_stimulus  # noqa: E402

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
