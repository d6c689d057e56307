import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_bench import BenchError, deck_period, deck_stimulus  # noqa: E402

DECK = (ROOT / "benches" / "agree.sp").read_text()


def test_stimulus_of_the_agree_deck():
    s = deck_stimulus(DECK)
    assert s["phase_at"] == pytest.approx(0.6e-6)
    assert s["phase_step"] == pytest.approx(1e-9)
    assert s["freq_at"] == pytest.approx(1.2e-6)
    assert s["freq_step"] == pytest.approx(1e-3)
    assert s["end"] == pytest.approx(2.4e-6)
    assert deck_period(DECK) == pytest.approx(20e-9)


def test_suffixes_and_names():
    deck = DECK.replace("tphase=0.6u", "tphase=600n").replace("dphase=1n", "dphase=1000p")
    s = deck_stimulus(deck)
    assert s["phase_at"] == pytest.approx(0.6e-6)
    assert s["phase_step"] == pytest.approx(1e-9)
    # tref0 and tref1 are other names, not tref
    assert deck_period(deck) == pytest.approx(20e-9)


def test_missing_or_doubled_value_fails():
    with pytest.raises(BenchError, match="tfreq"):
        deck_stimulus(DECK.replace("tfreq=1.2u ", ""))
    with pytest.raises(BenchError, match="fstep"):
        deck_stimulus(DECK + "\n.param fstep=1.002\n")
    with pytest.raises(BenchError, match="tran"):
        deck_stimulus(DECK.replace("tran 20p 2.4u 0 30p uic", "tran 20p 2.4 0 30p uic"))
    with pytest.raises(BenchError, match="tphase"):
        deck_stimulus(DECK.replace("tphase=0.6u", "tphase=0.6x"))
