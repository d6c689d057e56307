import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas.edges import MeasError  # noqa: E402
from loop_post import deck_arguments  # noqa: E402
from model_bench import (  # noqa: E402
    AGREE_CODES, AGREE_DECK, BenchError, check_codes, deck_stimulus, model_stimulus_args, run_deck,
)

DECK = AGREE_DECK.read_text()


def variant(tmp_path, old, new, extra=""):
    path = tmp_path / "agree.sp"
    assert old in DECK
    path.write_text(DECK.replace(old, new) + extra)
    return path


def test_stimulus_of_the_agree_deck():
    runs, period = deck_stimulus()
    assert runs["phase"]["at"] == pytest.approx(0.6e-6)
    assert runs["phase"]["step"] == pytest.approx(1e-9)
    assert runs["phase"]["end"] == pytest.approx(1.2e-6)
    assert runs["freq"]["at"] == pytest.approx(0.8e-6)
    assert runs["freq"]["step"] == pytest.approx(1e-3)
    assert runs["freq"]["end"] == pytest.approx(2.0e-6)
    assert period == pytest.approx(20e-9)
    # the lock window, the frequency run's last 1 us, opens 0.2 us or more after its step
    assert runs["freq"]["end"] - 1e-6 >= runs["freq"]["at"] + 0.2e-6 - 1e-15


def test_suffixes_and_names(tmp_path):
    path = variant(tmp_path, "tphase=0.6u dphase=1n phase_stop=1.2u",
                   "tphase=600n dphase=1000p phase_stop=1200n")
    runs, period = deck_stimulus(path)
    assert runs["phase"]["at"] == pytest.approx(0.6e-6)
    assert runs["phase"]["step"] == pytest.approx(1e-9)
    assert runs["phase"]["end"] == pytest.approx(1.2e-6)
    # tref0 and tref1 are other names, not tref
    assert period == pytest.approx(20e-9)


def test_missing_doubled_or_garbled_value_fails(tmp_path):
    with pytest.raises(BenchError, match="tfreq"):
        deck_stimulus(variant(tmp_path, "tfreq=0.8u ", ""))
    with pytest.raises(BenchError, match="phase_stop"):
        deck_stimulus(variant(tmp_path, " phase_stop=1.2u", ""))
    with pytest.raises(MeasError, match="fstep set twice"):
        deck_stimulus(variant(tmp_path, "", "", "\n.param fstep=1.002\n"))
    with pytest.raises(MeasError, match="tran lines"):
        deck_stimulus(variant(tmp_path, "", "", "\n.control\ntran 20p 3u\n.endc\n"))
    with pytest.raises(MeasError, match="not a number"):
        deck_stimulus(variant(tmp_path, "tphase=0.6u", "tphase=abc"))
    with pytest.raises(BenchError, match="phase run"):
        deck_stimulus(variant(tmp_path, "phase_stop=1.2u", "phase_stop=0.5u"))
    with pytest.raises(BenchError, match="freq run"):
        deck_stimulus(variant(tmp_path, "fstep=1.001", "fstep=1"))


# RUN DECKS

def test_run_decks(tmp_path):
    runs, _ = deck_stimulus()
    assert run_deck(DECK, "freq", runs["freq"]) == DECK
    phase = tmp_path / "phase.sp"
    phase.write_text(run_deck(DECK, "phase", runs["phase"]))
    text = phase.read_text()
    assert ".param tstep={tphase} dstep={dphase} rstep=1\n" in text
    assert deck_arguments(phase, ())["tstop"] == pytest.approx(1.2e-6)
    # nothing else moves
    changed = [(a, b) for a, b in zip(DECK.splitlines(), text.splitlines()) if a != b]
    assert len(changed) == 2 and len(DECK.splitlines()) == len(text.splitlines())


def test_run_deck_needs_its_step_line():
    runs, _ = deck_stimulus()
    with pytest.raises(BenchError, match="tstep"):
        run_deck(DECK.replace("dstep=0", "dstep=0n"), "phase", runs["phase"])
    with pytest.raises(BenchError, match="tstep"):
        run_deck(DECK + "\n.param tstep={tfreq} dstep=0 rstep={fstep}\n", "freq", runs["freq"])
    with pytest.raises(BenchError, match="tran"):
        run_deck(DECK.replace("30p uic", "30p"), "phase", runs["phase"])


def test_model_arguments_name_one_step():
    runs, _ = deck_stimulus()
    assert model_stimulus_args("phase", runs["phase"]) == [
        "--phase-at", "6e-07", "--phase-step", "1e-09", "--end", "1.2e-06"]
    args = model_stimulus_args("freq", runs["freq"])
    assert args[:2] == ["--freq-at", "8e-07"] and args[4:] == ["--end", "2e-06"]
    assert float(args[3]) == pytest.approx(1e-3, rel=1e-9)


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


# RUNS SIDE BY SIDE

RC_DECK = "rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p {stop}\nrusage all\nquit\n.endc\n.end\n"


def test_runs_side_by_side(tmp_path):
    from model_bench import run_side_by_side
    runs = []
    for name, stop in (("phase", "2n"), ("freq", "4n")):
        (tmp_path / name).mkdir()
        runs.append((tmp_path / name, RC_DECK.format(stop=stop), "agree"))
    run_side_by_side(runs)
    for name in ("phase", "freq"):
        assert "Transient timepoints" in (tmp_path / name / "agree.log").read_text()


def test_a_failed_or_doubled_run_fails(tmp_path):
    from model_bench import run_side_by_side
    for name in ("phase", "freq"):
        (tmp_path / name).mkdir()
    broken = RC_DECK.format(stop="2n").replace("r1 a b 1k", "r1 a b q 1k")
    with pytest.raises(BenchError, match="phase/agree failed"):
        run_side_by_side([(tmp_path / "phase", broken, "agree"),
                          (tmp_path / "freq", RC_DECK.format(stop="4n"), "agree")])
    with pytest.raises(BenchError, match="share a log"):
        run_side_by_side([(tmp_path / "phase", RC_DECK.format(stop="2n"), "agree")] * 2)
