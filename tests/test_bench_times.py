import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bench_times as bt  # noqa: E402


def make_run(folder, deck, log, text, age=100):
    folder.mkdir(parents=True)
    (folder / deck).write_text("deck\n")
    (folder / log).write_text(text)
    now = os.path.getmtime(folder / log)
    os.utime(folder / deck, (now - age, now - age))


@pytest.fixture
def out(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "model" / "tt", "command.log.cmd", "command.log",
             "fit: done\nbench times: wall 812 s, cpu 1650 s\n")
    make_run(spec / "loop" / "tt", "run.sp", "run.log",
             "freq_error_ppm = 11.7\nTotal elapsed time (seconds) = 1290.5 \n"
             "Total analysis time (seconds) = 1251.25\n")
    make_run(spec / "vco" / "slow", "run.sp", "run.log", "fmax_mhz = 956\n", age=295)
    make_run(spec / "agree" / "fast", "command.log.cmd", "command.log",
             "bench times: wall 12x s, cpu 1 s\n", age=40)
    make_run(tmp_path / "faults" / "fault-circuit-model" / "run" / "spec" / "model" / "slow",
             "command.log.cmd", "command.log", "bench times: wall 700 s, cpu 1500 s\n")
    return tmp_path


def test_times_from_own_lines_ngspice_and_files(out):
    assert bt.run_times(out / "spec" / "model" / "tt") == (812.0, 1650.0, "own count")
    assert bt.run_times(out / "spec" / "loop" / "tt") == (1290.5, 1251.25, "ngspice")
    wall, cpu, how = bt.run_times(out / "spec" / "vco" / "slow")
    assert wall == pytest.approx(295, abs=1) and cpu is None and how == "file times"


def test_garbled_line_is_not_a_time(out):
    wall, cpu, how = bt.run_times(out / "spec" / "agree" / "fast")
    assert cpu is None and how == "file times" and wall == pytest.approx(40, abs=1)


def test_missing_log_is_not_a_time(tmp_path):
    (tmp_path / "run").mkdir()
    assert bt.run_times(tmp_path / "run") == (None, None, "no log")


def test_report_lists_faults_and_unprinted_cpu(out, capsys):
    bt.main(["bench_times.py", str(out)])
    text = capsys.readouterr().out
    assert "fault-circuit-model: model slow" in text
    assert "cpu 4401 s over 3 of 5 runs" in text
    assert "no CPU time printed by agree fast, vco slow" in text


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        bt.main(["bench_times.py", str(tmp_path)])
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        bt.main(["bench_times.py", str(tmp_path)])
