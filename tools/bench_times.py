#!/usr/bin/env python3
"""Print the wall time of each bench run under a sign-off output folder.

A run's wall time is read from its folder: from the deck that signoff wrote (run.sp, or
command.log.cmd for a command bench) to the last write of the run's log (run.log or
command.log). It reports times only; it judges nothing.
"""
import os
import sys


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: bench_times.py OUT_FOLDER (e.g. build/signoff/urbel)")
    spec = os.path.join(argv[1], "spec")
    if not os.path.isdir(spec):
        sys.exit(f"bench_times: no run folder {spec}")
    rows = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
                deck, log = os.path.join(rdir, start), os.path.join(rdir, end)
                if os.path.isfile(deck) and os.path.isfile(log):
                    rows.append((bench, run, os.path.getmtime(log) - os.path.getmtime(deck)))
                    break
    if not rows:
        sys.exit(f"bench_times: no bench runs under {spec}")
    for bench, run, secs in rows:
        print(f"wall time {bench} {run}: {secs:.0f} s")


if __name__ == "__main__":
    main(sys.argv)
