import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "vco.sp").read_text()
CREEP = BENCH[BENCH.index("* CREEP AFTER A BAND CHANGE"):BENCH.index("rusage all")]

# ck steps from f1 to f2 at tx, after the band change at 20 ns
DECK = """creep measure
Vctl vc 0 0.8
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Rc vc 0 1k
R0 b0 0 1k
R1 b1 0 1k
R2 b2 0 1k
.param f1=935e6 f2={f2} tx={tx}
Bck ck 0 v = {ck}
Rck ck 0 1k
.control
set num_threads=1
set vddv = 1.8
let vddv = 1.8
let fr = vector(40)*0
let fr[37] = 935
{creep}
.endc
.end
"""
SINE = "0.9 + 0.9*sin(2*pi*(f1*time + (f2 - f1)*max(time - tx, 0)))"


def run(tmp_path, f2, tx, ck=SINE):
    deck = tmp_path / "creep.sp"
    deck.write_text(DECK.format(f2=f2, tx=tx, ck=ck, creep=CREEP))
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    found = re.findall(r"^creep_ppm = (\S+)\s*$", p.stdout, re.M)
    return p, found


@pytest.mark.parametrize("ppm", [500, -500, 1000])
def test_step_between_the_windows(tmp_path, ppm):
    p, found = run(tmp_path, 935e6*(1 + ppm*1e-6), "470n")
    assert p.returncode == 0, p.stderr
    assert len(found) == 1
    assert float(found[0]) == pytest.approx(ppm, abs=5)


@pytest.mark.parametrize("tx", ["100n", "900n"])
def test_step_outside_the_windows_reads_nothing(tmp_path, tx):
    p, found = run(tmp_path, 935e6*1.001, tx)
    assert p.returncode == 0, p.stderr
    assert float(found[0]) == pytest.approx(0, abs=5)


def test_windows_printed(tmp_path):
    p, _ = run(tmp_path, 935e6, "470n")
    assert re.search(r"^creep_early_us = 0\.2\s*$", p.stdout, re.M)
    assert re.search(r"^creep_late_us = 0\.7\s*$", p.stdout, re.M)


def test_stopped_clock_prints_no_figure(tmp_path):
    p, found = run(tmp_path, 935e6, "470n", ck="0*time")
    assert "failed" in p.stdout
    assert not any(re.fullmatch(r"[-+0-9.eE]+", value) for value in found)


def test_clock_stopping_in_the_late_window_is_reported(tmp_path):
    p, _ = run(tmp_path, 935e6, "470n", ck=f"({SINE})*(time < 750n)")
    assert "failed" in p.stdout
