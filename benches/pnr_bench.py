#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?\d+(?:\.\d*)?)$")


def times_line(start):
    """Wall time, and CPU time of this process and every process it waited for (the flow's too)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return f"bench times: wall {time.time() - start:.0f} s, cpu {cpu:.0f} s"


def main():
    start = time.time()
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pnr_bench")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    result = subprocess.run(["make", "-s", "--no-print-directory", "pnr", f"PNR_DIR={out / 'flow'}"],
                            cwd=ROOT, stdout=subprocess.PIPE, text=True)
    print(times_line(start), file=sys.stderr)
    if result.returncode != 0:
        print(f"pnr bench: make pnr failed (exit {result.returncode})", file=sys.stderr)
        return 1

    values = {}
    for line in result.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m and m.group(1) in FIGURES:
            if m.group(1) in values:
                print(f"pnr bench: {m.group(1)} printed twice", file=sys.stderr)
                return 1
            values[m.group(1)] = m.group(2)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        print(f"pnr bench: make pnr printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
