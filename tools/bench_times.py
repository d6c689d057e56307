#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time
import tomllib

# BUDGETS, in r (with the ring's layout, the flow, the spur and the power benches)
TOTAL_CPU_BUDGET = 370
CI_WALL_BUDGET = 65
BENCH_WALL_BUDGET = 40
TIMEOUT_MINUTES_PER_R = 2

NUMBER = r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
COMMAND = re.compile(r"^bench times: wall (\d+(?:\.\d+)?) s, cpu (\d+(?:\.\d+)?) s$", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +" + NUMBER + r" *$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = +" + NUMBER + r" *$", re.M)
TIMEPOINTS = re.compile(r"^Transient timepoints = +(\d+) *$", re.M)


class TimesError(Exception):
    pass


def read(path):
    with open(path, errors="replace") as f:
        return f.read()


# SPEED DECK
def read_r(log):
    """(r in seconds, time points) from the speed deck's log."""
    if not os.path.isfile(log):
        raise TimesError(f"no speed deck log {log} (make speed)")
    text = read(log)
    analysis, points = ANALYSIS.findall(text), TIMEPOINTS.findall(text)
    if len(analysis) != 1 or len(points) != 1:
        raise TimesError(f"{log}: not one analysis time and one time point count")
    r = float(analysis[0])
    if not r > 0:
        raise TimesError(f"{log}: analysis time {analysis[0]} s")
    return r, int(points[0])


# BENCH RUNS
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
        # A run that printed no times gets its wall from its files, a wait for a free slot included.
        if os.path.isfile(deck):
            return os.path.getmtime(log) - os.path.getmtime(deck), None, "file times"
        return None, None, "no deck"
    return None, None, "no log"


def runs(out):
    """(fault, bench, run, folder) of every bench run under out, faults' reruns last."""
    tops = [("", os.path.join(out, "spec"))]
    faults = os.path.join(out, "faults")
    if os.path.isdir(faults):
        tops += [(name, os.path.join(faults, name, "run", "spec")) for name in sorted(os.listdir(faults))]
    found = []
    for fault, spec in tops:
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            bench_folder = os.path.join(spec, bench)
            if not os.path.isdir(bench_folder):
                continue
            for run in sorted(os.listdir(bench_folder)):
                if os.path.isdir(os.path.join(bench_folder, run)):
                    found.append((fault, bench, run, os.path.join(bench_folder, run)))
    return found


def label(fault, bench, run):
    return f"{fault}: {bench} {run}" if fault else f"{bench} {run}"


# TIME-OUTS
def timeouts(configs):
    """{bench: minutes} from the configurations' [[bench]] tables."""
    minutes = {}
    for config in [configs] if isinstance(configs, (str, os.PathLike)) else configs:
        try:
            with open(config, "rb") as f:
                benches = tomllib.load(f).get("bench", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TimesError(f"{config}: {error}")
        for bench in benches:
            if "minutes" not in bench:
                raise TimesError(f"{config}: bench {bench.get('name', '?')} has no minutes")
            if bench["name"] in minutes:
                raise TimesError(f"{config}: bench {bench['name']} is named twice")
            minutes[bench["name"]] = float(bench["minutes"])
    return minutes


def short_timeouts(rows, r, minutes):
    """(bench, minutes, minutes needed, longest run's label, its wall) of every bench whose
    time-out is below TIMEOUT_MINUTES_PER_R for each r of its longest wall."""
    longest = {}
    for fault, bench, run, wall, _, _ in rows:
        if wall is not None and (bench not in longest or wall > longest[bench][1]):
            longest[bench] = (label(fault, bench, run), wall)
    short = []
    for bench, (where, wall) in sorted(longest.items()):
        if bench not in minutes:
            raise TimesError(f"bench {bench} ran, but the configuration gives it no minutes")
        needed = TIMEOUT_MINUTES_PER_R * wall / r
        if minutes[bench] < needed:
            short.append((bench, minutes[bench], needed, where, wall))
    return short


# BUDGETS
def verdict(value, budget):
    return "within" if value <= budget else "OVER"


def budget_lines(rows, r, ci_wall, since):
    cpu = sum(row[4] for row in rows)
    worst = max(rows, key=lambda row: row[3])
    bench_wall = worst[3]
    return [
        f"CI's total CPU: {cpu:.0f} s = {cpu / r:.1f} r over {len(rows)} bench runs, "
        f"{verdict(cpu / r, TOTAL_CPU_BUDGET)} {TOTAL_CPU_BUDGET} r",
        f"CI's wall: {ci_wall:.0f} s = {ci_wall / r:.1f} r from {since}, "
        f"{verdict(ci_wall / r, CI_WALL_BUDGET)} {CI_WALL_BUDGET} r",
        f"longest bench run: {label(*worst[:3])}, wall {bench_wall:.0f} s = {bench_wall / r:.1f} r, "
        f"{verdict(bench_wall / r, BENCH_WALL_BUDGET)} {BENCH_WALL_BUDGET} r",
    ]


def main(argv):
    parser = argparse.ArgumentParser(prog="bench_times.py")
    parser.add_argument("out", nargs="+", help="sign-off output folders, e.g. build/signoff/urbel")
    parser.add_argument("--speed-log", required=True, help="the speed deck's ngspice log")
    parser.add_argument("--config", required=True, action="append",
                        help="a configuration that sets minutes (once for each folder)")
    parser.add_argument("--start", required=True, type=float, help="epoch that CI's wall counts from")
    parser.add_argument("--since", required=True, help="what the start epoch is, for the printed line")
    args = parser.parse_args(argv[1:])
    now = time.time()

    try:
        r, points = read_r(args.speed_log)
        print(f"r = {r:.2f} s (speed deck, {points} time points)")
        rows = []
        for out in args.out:
            if not os.path.isdir(os.path.join(out, "spec")):
                raise TimesError(f"no run folder {os.path.join(out, 'spec')}")
            found = [(fault, bench, run, *run_times(folder)) for fault, bench, run, folder in runs(out)]
            if not found:
                raise TimesError(f"no bench runs under {out}")
            rows += found
    except TimesError as error:
        print(f"bench times: {error}")
        return 1

    width = max(len(label(*row[:3])) for row in rows)
    for fault, bench, run, wall, cpu, how in rows:
        wall_text = f"{wall:7.0f} s {wall / r:5.1f} r" if wall is not None else "  not read      "
        cpu_text = f"{cpu:7.0f} s {cpu / r:5.1f} r" if cpu is not None else "  not printed"
        print(f"bench time {label(fault, bench, run):<{width}}  wall {wall_text}  cpu {cpu_text}  ({how})")

    unread = [label(*row[:3]) for row in rows if row[3] is None or row[4] is None]
    if unread:
        print("bench times: no wall or CPU time read for " + ", ".join(unread))
        return 1
    for line in budget_lines(rows, r, now - args.start, args.since):
        print(line)

    try:
        short = short_timeouts(rows, r, timeouts(args.config))
    except TimesError as error:
        print(f"bench times: {error}")
        return 1
    for bench, given, needed, where, wall in short:
        print(f"time-out short: {bench} has {given:g} min, below {needed:.1f} min "
              f"({TIMEOUT_MINUTES_PER_R} min for each r of {where}'s {wall / r:.1f} r)")
    if not short:
        print(f"time-outs: every bench has {TIMEOUT_MINUTES_PER_R} min or more for each r of its longest wall")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
