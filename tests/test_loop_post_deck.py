import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_meas import figures, loop_wave  # noqa: E402

POST = ROOT / "benches" / "loop_post.py"

DECK = """urbel loop
.param fref=50e6 ratio=12.42 carrier=600e6
.param band=4 trim=5 vpre=0.79
.control
tran 20p 4u 0 30p
.endc
.end
"""


def run(folder, *extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_VDD"] = "1.8"
    return subprocess.run([sys.executable, str(POST), *extra], cwd=folder, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    d = tmp_path_factory.mktemp("deck")
    expect = loop_wave(d / "loop_wave.txt")
    return d, expect


def test_arguments_from_deck(folder):
    d, expect = folder
    (d / "run.sp").write_text(DECK)
    p = run(d)
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert f["phase_window_ns"] == pytest.approx(expect["phase_window_ns"], abs=1e-3)
    assert f["freq_error_ppm"] == pytest.approx(expect["freq_error_ppm"], abs=0.5)


def test_option_equal_to_deck_passes(folder):
    d, _ = folder
    (d / "run.sp").write_text(DECK)
    p = run(d, "--tstop", "4e-6", "--ratio", "12.42")
    assert p.returncode == 0, p.stderr


def test_option_against_deck_fails(folder):
    d, _ = folder
    (d / "run.sp").write_text(DECK.replace("tran 20p 4u", "tran 20p 2.6u"))
    p = run(d, "--tstop", "4e-6")
    assert p.returncode != 0 and "differs" in p.stderr and p.stdout == ""


def test_ratio_factor_two_changes_answer(folder):
    d, _ = folder
    (d / "run.sp").write_text(DECK.replace("ratio=12.42", "ratio=24.84"))
    p = run(d)
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["freq_error_ppm"] > 4e5


def test_nothing_given_fails(tmp_path):
    loop_wave(tmp_path / "loop_wave.txt")
    p = run(tmp_path)
    assert p.returncode != 0 and "no fref" in p.stderr and p.stdout == ""


def test_two_tran_lines_fail(folder):
    d, _ = folder
    (d / "run.sp").write_text(DECK.replace(".endc", "tran 20p 2u\n.endc"))
    p = run(d)
    assert p.returncode != 0 and "tran lines" in p.stderr


def test_garbled_number_fails(folder):
    d, _ = folder
    (d / "run.sp").write_text(DECK.replace("carrier=600e6", "carrier=6x0"))
    p = run(d)
    assert p.returncode != 0 and "not a number" in p.stderr


def test_missing_named_deck_fails(folder):
    d, _ = folder
    p = run(d, "--deck", str(d / "none.sp"))
    assert p.returncode != 0 and "no such file" in p.stderr
