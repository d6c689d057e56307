#!/usr/bin/env python3
"""Agree figures of a transistor run and a model run of the agree stimulus."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.edges import MeasError  # noqa: E402
from meas.step import Stimulus, agree_figures  # noqa: E402


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--spice", required=True,
                   help="folder of the transistor run (ref_edges.txt, fb_edges.txt); "
                        "the lock figures are its own")
    p.add_argument("--model", required=True, help="folder of the model run")
    p.add_argument("--phase-step", type=float, required=True, help="s")
    p.add_argument("--freq-step", type=float, required=True, help="s")
    p.add_argument("--end", type=float, required=True, help="s")
    p.add_argument("--lock-start", type=float, required=True, help="s")
    p.add_argument("--steps-only", action="store_true",
                   help="print the two comparison figures only, for a bench that prints its "
                        "own lock figures")
    args = p.parse_args(argv)
    stimulus = Stimulus(args.phase_step, args.freq_step, args.end, args.lock_start)
    try:
        figures, metrics = agree_figures(args.spice, args.model, stimulus)
    except MeasError as e:
        print(f"step_cli: {e}", file=sys.stderr)
        return 1
    print("run    step   peak_ps  time_to_peak_ns  settling_ns", file=sys.stderr)
    for run, steps in metrics.items():
        for step, m in zip(("phase", "freq"), steps):
            print(f"{run:6} {step:5} {m.peak * 1e12:9.2f} {m.time_to_peak * 1e9:16.2f} "
                  f"{m.settling * 1e9:12.2f}", file=sys.stderr)
    for name, value in figures.items():
        if args.steps_only and not name.endswith("_step_err_pct"):
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
