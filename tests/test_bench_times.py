import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bench_times as bt  # noqa: E402

SPEED_LOG = """Circuit: urbel speed deck: ring of 101 sky130_fd_sc_hd__inv_2 with 5 ff loads at tt
Total elapsed time (seconds) = 30.694 
Total iterations = 35317
Transient timepoints = 10016
Total analysis time (seconds) = 25
Transient analysis time = 24.98
"""

CONFIG = """include = "signoff/urbel.limits.toml"
[[bench]]
name = "loop"
deck = "benches/loop.sp"
minutes = 100
[[bench]]
name = "model"
command = "python3 benches/model_bench.py"
minutes = 65
[[bench]]
name = "agree"
command = "python3 benches/model_bench.py --agree"
minutes = 135
[[bench]]
name = "vco"
deck = "benches/vco.sp"
minutes = 60
"""


def make_run(folder, deck, log, text, age=100):
    folder.mkdir(parents=True)
    (folder / deck).write_text("deck\n")
    (folder / log).write_text(text)
    now = os.path.getmtime(folder / log)
    os.utime(folder / deck, (now - age, now - age))


def command_run(folder, wall, cpu):
    make_run(folder, "command.log.cmd", "command.log", f"fit: done\nbench times: wall {wall} s, cpu {cpu} s\n")


def deck_run(folder, wall, cpu):
    make_run(folder, "run.sp", "run.log",
             f"freq_error_ppm = 11.7\nTotal elapsed time (seconds) = {wall} \nTotal analysis time (seconds) = {cpu}\n")


@pytest.fixture
def out(tmp_path):
    spec = tmp_path / "urbel" / "spec"
    command_run(spec / "model" / "tt", 800, 1650)
    deck_run(spec / "loop" / "tt", 1300.5, 1225)
    deck_run(spec / "vco" / "slow", 500, 450)
    command_run(spec / "agree" / "fast", 1000, 1100)
    command_run(tmp_path / "urbel" / "faults" / "fault-circuit-model" / "run" / "spec" / "model" / "slow", 700, 1500)
    (tmp_path / "speed.log").write_text(SPEED_LOG)
    (tmp_path / "urbel.toml").write_text(CONFIG)
    return tmp_path


def main(out, start=None):
    start = time.time() - 1500 if start is None else start
    return bt.main(["bench_times.py", str(out / "urbel"), "--speed-log", str(out / "speed.log"),
                    "--config", str(out / "urbel.toml"), "--start", str(start), "--since", "the test's start"])


def rows_of(tmp):
    return [(fault, bench, run, *bt.run_times(folder)) for fault, bench, run, folder in bt.runs(tmp / "urbel")]


# SPEED DECK
def test_r_from_speed_log(out):
    assert bt.read_r(out / "speed.log") == (25.0, 10016)


@pytest.mark.parametrize("text", [
    "",
    SPEED_LOG.replace("Total analysis time (seconds) = 25", "Total analysis time (seconds) = 2x5"),
    SPEED_LOG.replace("Total analysis time (seconds) = 25", "Total analysis time (seconds) = 0"),
    SPEED_LOG.replace("Transient timepoints = 10016\n", ""),
    SPEED_LOG + "Total analysis time (seconds) = 26\n",
])
def test_garbled_speed_log_fails(out, text, capsys):
    (out / "speed.log").write_text(text)
    with pytest.raises(bt.TimesError):
        bt.read_r(out / "speed.log")
    assert main(out) == 1
    assert "bench times: " in capsys.readouterr().out


def test_missing_speed_log_fails(out, capsys):
    (out / "speed.log").unlink()
    assert main(out) == 1
    assert "no speed deck log" in capsys.readouterr().out


# BENCH RUNS
def test_times_from_own_lines_ngspice_and_files(out):
    spec = out / "urbel" / "spec"
    assert bt.run_times(spec / "model" / "tt") == (800.0, 1650.0, "own count")
    assert bt.run_times(spec / "loop" / "tt") == (1300.5, 1225.0, "ngspice")
    (spec / "vco" / "slow" / "run.log").write_text("fmax_mhz = 956\n")
    os.utime(spec / "vco" / "slow" / "run.sp", (time.time() - 295, time.time() - 295))
    wall, cpu, how = bt.run_times(spec / "vco" / "slow")
    assert wall == pytest.approx(295, abs=2) and cpu is None and how == "file times"


def test_garbled_line_is_not_a_time(tmp_path):
    make_run(tmp_path / "run", "command.log.cmd", "command.log", "bench times: wall 12x s, cpu 1 s\n", age=40)
    wall, cpu, how = bt.run_times(tmp_path / "run")
    assert cpu is None and how == "file times" and wall == pytest.approx(40, abs=1)


def test_missing_log_is_not_a_time(tmp_path):
    (tmp_path / "run").mkdir()
    assert bt.run_times(tmp_path / "run") == (None, None, "no log")


def test_run_without_cpu_fails(out, capsys):
    (out / "urbel" / "spec" / "vco" / "slow" / "run.log").write_text("fmax_mhz = 956\n")
    assert main(out) == 1
    text = capsys.readouterr().out
    assert "vco slow" in text and "not printed" in text
    assert "no wall or CPU time read for vco slow" in text
    assert "CI's total CPU" not in text


def test_no_runs_fails(tmp_path, capsys):
    (tmp_path / "speed.log").write_text(SPEED_LOG)
    (tmp_path / "urbel.toml").write_text(CONFIG)
    assert main(tmp_path) == 1
    (tmp_path / "urbel" / "spec").mkdir(parents=True)
    assert main(tmp_path) == 1
    assert "no bench runs" in capsys.readouterr().out


# BUDGETS
def test_walls_cpus_and_totals_in_r(out, capsys):
    assert main(out, start=time.time() - 1700) == 0
    text = capsys.readouterr().out
    assert text.splitlines()[0] == "r = 25.00 s (speed deck, 10016 time points)"
    assert "fault-circuit-model: model slow" in text
    loop = next(line for line in text.splitlines() if line.startswith("bench time loop tt"))
    assert "wall    1300 s  52.0 r  cpu    1225 s  49.0 r  (ngspice)" in loop
    assert "CI's total CPU: 5925 s = 237.0 r over 5 bench runs, within 370 r" in text
    assert "CI's wall: 1700 s = 68.0 r from the test's start, OVER 65 r" in text
    assert "longest bench run: loop tt, wall 1300 s = 52.0 r, OVER 40 r" in text


def test_budget_edges(out):
    rows = rows_of(out)
    within = bt.budget_lines(rows, 5925 / 369.9, 64.9 * 5925 / 369.9, "x")
    assert within[0].endswith("within 370 r") and within[1].endswith("within 65 r")
    over = bt.budget_lines(rows, 5925 / 370 / 1.01, 65 * 5925 / 370, "x")
    assert over[0].endswith("OVER 370 r") and over[1].endswith("OVER 65 r")


@pytest.mark.parametrize("first, second", [(("agree", 1100), ("loop", 1000)), (("loop", 1100), ("agree", 1000))])
def test_longest_bench_in_both_orders(tmp_path, first, second):
    spec = tmp_path / "urbel" / "spec"
    command_run(spec / first[0] / "fast", first[1], 10)
    command_run(spec / second[0] / "tt", second[1], 10)
    lines = bt.budget_lines(rows_of(tmp_path), 25.0, 100, "x")
    assert lines[2] == f"longest bench run: {first[0]} fast, wall {first[1]} s = {first[1] / 25:.1f} r, OVER 40 r"


# TIME-OUTS
def test_timeouts_read(out):
    assert bt.timeouts(out / "urbel.toml") == {"loop": 100, "model": 65, "agree": 135, "vco": 60}


def test_second_folder_and_config_counted(out, capsys):
    command_run(out / "ring" / "spec" / "ring_osc" / "slow", 40, 30)
    (out / "ring.toml").write_text('[[bench]]\nname = "ring_osc"\nminutes = 10\n')
    args = ["bench_times.py", str(out / "urbel"), str(out / "ring"), "--speed-log", str(out / "speed.log"),
            "--config", str(out / "urbel.toml"), "--config", str(out / "ring.toml"),
            "--start", str(time.time()), "--since", "x"]
    assert bt.main(args) == 0
    text = capsys.readouterr().out
    assert "bench time ring_osc slow" in text
    assert "CI's total CPU: 5955 s = 238.2 r over 6 bench runs" in text
    assert bt.timeouts([out / "urbel.toml", out / "ring.toml"])["ring_osc"] == 10


def test_bench_named_in_two_configs_fails(out):
    with pytest.raises(bt.TimesError, match="named twice"):
        bt.timeouts([out / "urbel.toml", out / "urbel.toml"])


def test_second_folder_without_runs_fails(out, capsys):
    (out / "ring" / "spec").mkdir(parents=True)
    args = ["bench_times.py", str(out / "urbel"), str(out / "ring"), "--speed-log", str(out / "speed.log"),
            "--config", str(out / "urbel.toml"), "--start", str(time.time()), "--since", "x"]
    assert bt.main(args) == 1
    assert "no bench runs under" in capsys.readouterr().out


def test_timeout_missing_fails(out, capsys):
    (out / "urbel.toml").write_text(CONFIG.replace("minutes = 65\n", ""))
    with pytest.raises(bt.TimesError):
        bt.timeouts(out / "urbel.toml")
    assert main(out) == 1
    assert "model has no minutes" in capsys.readouterr().out


def test_bench_not_in_config_fails(out, capsys):
    command_run(out / "urbel" / "spec" / "jitter" / "tt", 10, 20)
    assert main(out) == 1
    assert "bench jitter ran, but the configuration gives it no minutes" in capsys.readouterr().out


def test_timeout_one_under_one_over(out, capsys):
    # loop: 1300.5 s = 52.02 r needs 104.04 min against 100; model: 800 s = 32 r needs 64 against 65
    short = bt.short_timeouts(rows_of(out), 25.0, bt.timeouts(out / "urbel.toml"))
    assert [(bench, given) for bench, given, *_ in short] == [("loop", 100)]
    assert short[0][2] == pytest.approx(2 * 1300.5 / 25)
    assert main(out) == 0
    text = capsys.readouterr().out
    assert "time-out short: loop has 100 min, below 104.0 min (2 min for each r of loop tt's 52.0 r)" in text
    assert "model" not in "".join(line for line in text.splitlines() if line.startswith("time-out"))


def test_timeout_takes_the_longest_run_of_a_bench(out):
    # the fault's rerun of model (700 s) and model tt (800 s) in both orders
    for walls in ((800, 1700), (1700, 800)):
        tmp = out / f"order{walls[0]}"
        command_run(tmp / "urbel" / "spec" / "model" / "tt", walls[0], 1)
        command_run(tmp / "urbel" / "faults" / "fault-circuit-model" / "run" / "spec" / "model" / "slow", walls[1], 1)
        short = bt.short_timeouts(rows_of(tmp), 25.0, {"model": 65})
        assert [(bench, needed) for bench, _, needed, *_ in short] == [("model", pytest.approx(2 * 1700 / 25))]
