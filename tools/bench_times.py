#!/usr/bin/env python3
"""Print the wall and CPU time of each bench run under a sign-off output folder, and their sums.

Runs are the folders spec/BENCH/RUN, and faults/FAULT/run/spec/BENCH/RUN for a fault's rerun.
A command bench's times come from its own line `bench times: wall W s, cpu C s` in
command.log, whose CPU time counts the bench and every process it waited for. A deck's come
from ngspice's `rusage all` in run.log: `Total elapsed time` for the wall and `Total analysis
time` for the CPU (netlist loading left out). Where a run prints no times, its wall time is
read from its files (from the deck or command that signoff wrote to the log's last write, a
wait for a free slot included), and its CPU time is reported as not printed. It reports
times only; it judges nothing.
"""
import os
import re
import sys

COMMAND = re.compile(r"^bench times: wall (\d+(?:\.\d+)?) s, cpu (\d+(?:\.\d+)?) s$", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = +(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", re.M)


def read(path):
    with open(path, errors="replace") as f:
        return f.read()


def run_times(folder):
    """(wall, cpu, how) of one run folder; wall or cpu is None where it can't be read."""
    for start, end in (("command.log.cmd", "command.log"), ("run.sp", "run.log")):
        deck, log = os.path.join(folder, start), os.path.join(folder, end)
        if not os.path.isfile(log):
            continue
        text = read(log)
        found = COMMAND.findall(text)
        if found:
            wall, cpu = found[-1]
            return float(wall), float(cpu), "own count"
        elapsed, analysis = ELAPSED.findall(text), ANALYSIS.findall(text)
        if elapsed and analysis:
            return float(elapsed[-1]), float(analysis[-1]), "ngspice"
        if os.path.isfile(deck):
            return os.path.getmtime(log) - os.path.getmtime(deck), None, "file times"
        return None, None, "no deck"
    return None, None, "no log"


def runs(out):
    """(label, folder) of every bench run under out, faults' reruns after the benches."""
    tops = [("", os.path.join(out, "spec"))]
    faults = os.path.join(out, "faults")
    if os.path.isdir(faults):
        tops += [(f"{name}: ", os.path.join(faults, name, "run", "spec"))
                 for name in sorted(os.listdir(faults))]
    found = []
    for prefix, spec in tops:
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            bdir = os.path.join(spec, bench)
            if os.path.isdir(bdir):
                found += [(f"{prefix}{bench} {run}", os.path.join(bdir, run))
                          for run in sorted(os.listdir(bdir)) if os.path.isdir(os.path.join(bdir, run))]
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: bench_times.py OUT_FOLDER (e.g. build/signoff/urbel)")
    if not os.path.isdir(os.path.join(argv[1], "spec")):
        sys.exit(f"bench_times: no run folder {os.path.join(argv[1], 'spec')}")
    rows = [(label, *run_times(folder)) for label, folder in runs(argv[1])]
    if not rows:
        sys.exit(f"bench_times: no bench runs under {argv[1]}")
    width = max(len(label) for label, *_ in rows)
    for label, wall, cpu, how in rows:
        wall_text = f"{wall:7.0f} s" if wall is not None else "  not read"
        cpu_text = f"{cpu:7.0f} s" if cpu is not None else "  not printed"
        print(f"bench time {label:<{width}}  wall {wall_text}  cpu {cpu_text}  ({how})")
    walls = [wall for _, wall, _, _ in rows if wall is not None]
    cpus = [cpu for _, _, cpu, _ in rows if cpu is not None]
    print(f"bench times summed: wall {sum(walls):.0f} s over {len(walls)} of {len(rows)} runs, "
          f"cpu {sum(cpus):.0f} s over {len(cpus)} of {len(rows)} runs "
          f"({sum(cpus) / 60 / os.cpu_count():.1f} min on {os.cpu_count()} cores)")
    missing = [label for label, _, cpu, _ in rows if cpu is None]
    if missing:
        print("bench times: no CPU time printed by " + ", ".join(missing))


if __name__ == "__main__":
    main(sys.argv)
