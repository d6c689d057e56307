#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from fit_noise import FitError, read_params  # noqa: E402

# operating point the pump trim holds (Icp Kvco/N); the filter and fref come from the fits
RATIO = 12
CARRIER = 600e6
ICP = 20e-6
KVCO = 28e6 * RATIO          # Hz/V
BAND = (10e3, 25e6)          # integration band of jitter_int


class Loop:
    """The loop model's gain, Icp Kvco Z(s) / (N s) exp(-s / (2 fref)), with the sampling delay."""

    def __init__(self, params):
        for key in ("lf.r1", "lf.c1", "lf.c2", "fref"):
            if key not in params:
                raise FitError(f"no {key}: give the parameter file with the block fits as well")
        self.r1 = float(params["lf.r1"][0])
        self.c1 = float(params["lf.c1"][0])
        self.c2 = float(params["lf.c2"][0])
        self.fref = float(params["fref"][0])

    def z(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        ct = self.c1 + self.c2
        return (1 + s * self.r1 * self.c1) / (s * ct * (1 + s * self.r1 * self.c1 * self.c2 / ct))

    def __call__(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return ICP * KVCO * self.z(f) / (RATIO * s) * np.exp(-s / (2 * self.fref))

    def crossover(self):
        """Unity-gain frequency and phase margin in degrees."""
        grid = np.logspace(4, 9, 20001)
        gain = np.abs(self(grid))
        k = int(np.argmax(gain < 1))
        if k == 0:
            raise FitError("the loop gain never falls below 1")
        f = np.exp(np.interp(0.0, [np.log(gain[k]), np.log(gain[k - 1])],
                             [np.log(grid[k]), np.log(grid[k - 1])]))
        return f, 180 + math.degrees(np.angle(self(f)))


def output_noise(params, loop):
    """Single-sideband phase noise at the output by source, power ratio per Hz."""
    f = np.asarray(params["noise.f"], dtype=float)
    g = loop(f)
    high_pass = np.abs(1 / (1 + g)) ** 2
    low_pass = np.abs(g / (1 + g)) ** 2
    out = {}
    for key, value in params.items():
        if key.startswith("noise.ring."):
            if len(value) != len(f):
                raise FitError(f"{key}: {len(value)} values for {len(f)} offsets")
            out[key[len("noise.ring."):]] = 10 ** (np.asarray(value) / 10) * high_pass
    if not out:
        raise FitError("no noise.ring keys")
    for key in ("noise.cp", "noise.r1"):
        if key not in params:
            raise FitError(f"no {key}")
    cp = np.asarray(params["noise.cp"], dtype=float)
    if len(cp) != len(f):
        raise FitError(f"noise.cp: {len(cp)} values for {len(f)} offsets")
    out["pump"] = 0.5 * cp * (RATIO * 2 * np.pi / ICP) ** 2 * low_pass
    s = 2j * np.pi * f
    divider = (1 / (s * loop.c2)) / (loop.r1 + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    vctrl = float(params["noise.r1"][0]) * np.abs(divider) ** 2
    out["r1"] = 0.5 * vctrl * (KVCO / f) ** 2 * high_pass
    return f, out


def jitter_s(f, ssb, band=BAND, carrier=CARRIER):
    """rms jitter from single-sideband phase noise, trapezoids in log-log over the band."""
    f = np.asarray(f, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if np.any(ssb <= 0) or not np.all(np.isfinite(ssb)):
        raise FitError("phase noise not positive and finite")
    if band[0] < f[0] or band[1] > f[-1]:
        raise FitError("integration band outside the offsets")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    level = np.exp(np.interp(np.log(grid), np.log(f), np.log(ssb)))
    variance = 2 * np.trapezoid(level, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source and jitter estimate")
    parser.add_argument("--params", required=True, action="append",
                        help="parameter file with the noise and block fits (may be given twice)")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--label", default="", help="run named on the plot")
    args = parser.parse_args(argv)
    params = {}
    for path in args.params:
        params.update(read_params(path))
    loop = Loop(params)
    bandwidth, margin = loop.crossover()
    f, out = output_noise(params, loop)

    total = sum(out.values())
    print(f"jitter estimate ({params.get('corner', '?')}, the model's loop with its sampling delay: "
          f"{bandwidth / 1e6:.2f} MHz, {margin:.1f} deg, N {RATIO}, 10 kHz-25 MHz):")
    for name, ssb in out.items():
        print(f"  {name:<12} {jitter_s(f, ssb) * 1e12:7.2f} ps")
    print(f"  {'total':<12} {jitter_s(f, total) * 1e12:7.2f} ps")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(9, 4.5), dpi=90)
        ring = [k for k in out if k not in ("pump", "r1")]
        for name in ring:
            free = 10 ** (np.asarray(params[f"noise.ring.{name}"]) / 10)
            line, = ax.semilogx(f, 10 * np.log10(free), lw=1, label=f"ring {name}, free running")
            ax.semilogx(f, 10 * np.log10(out[name]), lw=1, ls=":", color=line.get_color())
        ax.semilogx(f, 10 * np.log10(out["pump"]), "c--", lw=1, label="pump, in the loop")
        ax.semilogx(f, 10 * np.log10(out["r1"]), "m--", lw=1, label="R1, in the loop")
        ax.semilogx(f, 10 * np.log10(total), "k", lw=2, label="output, every source\n(dotted: each ring source in the loop)")
        ax.set_xlabel("offset (Hz)")
        ax.set_ylabel("L(f) (dBc/Hz)")
        ax.set_ylim(-160, -30)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
        ax.set_title(f"Phase noise by source, an estimate from the schematic {args.label}\n"
                     f"the model's loop with the T_ref/2 sampling delay, {bandwidth / 1e6:.2f} MHz, "
                     f"{margin:.1f} deg, N = {RATIO}; reference noiseless", fontsize=9)
        fig.tight_layout()
        fig.savefig(args.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as err:
        print(f"plot_phase_noise: {err}", file=sys.stderr)
        sys.exit(1)
