#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import fit_blocks as fb  # noqa: E402
from meas.edges import MeasError, crossings, read_wrdata  # noqa: E402

POWER_AT = 700e6            # the power figure is read at the point nearest this
POLE_BAND = 4               # the pole figure is this band's lag
PUSH_BAND = 4               # supply push: band 4 at 0.8 V, 10 mV of 50 MHz on vdd
PUSH_VCTRL = 0.8
PUSH_AMPLITUDE = 0.01
PUSH_FREQUENCY = 50e6
PUSH_SETTLE = 20e-9
PUSH_TSTOP = 106e-9
PUSH_STEPS = 200            # time steps a period at the band's highest frequency


# BANDS

def ramp_bands(ctx, workers):
    """The two pilots, then each band's ramped run over the window, `workers` at a time."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        pilots = {
            "pilot_b7": pool.submit(fb.ring_job, ctx, fb.RING_BANDS - 1, [ctx["vdd"]], 0.0,
                                    "pilot_b7"),
            "pilot_b0": pool.submit(fb.ring_job, ctx, 0, [fb.RING_PILOT_VCTRL], 0.0, "pilot_b0"),
        }
        try:
            low = pilots["pilot_b0"].result()[0]["curve"][fb.RING_PILOT_VCTRL]
            high = pilots["pilot_b7"].result()[0]["curve"][ctx["vdd"]]
            span = fb.ring_span(low, high)
        except (fb.FitError, MeasError, OSError) as error:
            raise fb.FitError(f"pilots: {error}") from None
        futures = {pool.submit(fb.ramp_job, ctx, band, False, f"ramp_b{band}", span): band
                   for band in reversed(range(fb.RING_BANDS))}
        for future in concurrent.futures.as_completed(futures):
            band = futures[future]
            try:
                results[band], seconds = future.result()
                print(f"vco: band {band} done in {seconds:.0f} s", flush=True)
            except (fb.FitError, MeasError, OSError) as error:
                failures.append(f"band {band}: {error}")
                for other in futures:
                    other.cancel()
    if failures:
        raise fb.FitError("; ".join(failures))
    return [results[band] for band in range(fb.RING_BANDS)]


def band_figures(bands, vdd):
    """The bench's figures from each band's values at the window's five points."""
    grid = fb.VCO_GRID
    figures = []
    overlap, ratio, duty = math.inf, 0.0, 0.0
    nearest = None
    for band, result in enumerate(bands):
        f = np.array([result["f"][v] for v in grid]) / 1e6
        if not np.all(f > 0):
            raise MeasError(f"band {band}: ck does not swing at every point of the window")
        slopes = np.diff(f) / np.diff(grid)
        if not np.all(slopes > 0):
            raise MeasError(f"band {band}: frequency does not rise with vctrl ({f})")
        ratio = max(ratio, slopes.max() / slopes.min())
        figures += [(f"f_b{band}_lo_mhz", f[0]), (f"f_b{band}_mid_mhz", f[2]),
                    (f"f_b{band}_hi_mhz", f[-1]),
                    (f"kvco_b{band}_mhz_v", (f[3] - f[1]) / (grid[3] - grid[1]))]
        if band + 1 < len(bands):
            upper = bands[band + 1]["f"][grid[0]] / 1e6
            overlap = min(overlap, (f[-1] - upper) / upper * 100)
        for v, fv in zip(grid, f):
            duty = max(duty, abs(result["duty"][v] * 100 - 50))
            if nearest is None or abs(fv - POWER_AT / 1e6) < abs(nearest[0] - POWER_AT / 1e6):
                nearest = (fv, result["current"][v] * vdd * 1e3)
    taus = [result["tau"] for result in bands]
    figures += [("fmin_mhz", bands[0]["f"][grid[0]] / 1e6),
                ("fmax_mhz", bands[-1]["f"][grid[-1]] / 1e6),
                ("overlap_min_pct", overlap), ("gain_ratio_max", ratio),
                ("duty_err_pct", duty), ("ib_ring_ua", bands[0]["ib"] * 1e6),
                ("p_700_mw", nearest[1]), ("f_700_mhz", nearest[0]),
                ("pole_mhz", 1 / (2 * math.pi * bands[POLE_BAND]["tau"]) / 1e6),
                ("pole_min_mhz", 1 / (2 * math.pi * max(taus)) / 1e6),
                ("lag_misfit_max_pct", max(result["misfit"] for result in bands) * 100)]
    return figures


# SUPPLY PUSH

def push_figure(time_axis, ck, vdd):
    """Frequency swing per volt of supply ripple, each period projected on the ripple."""
    edges = crossings(time_axis, ck, vdd / 2, "rise", "ck")
    edges = edges[edges >= PUSH_SETTLE]
    if edges.size < 20:
        raise MeasError(f"push: {edges.size} rising ck edges after the settling, need 20")
    period = np.diff(edges)
    middle = 0.5 * (edges[1:] + edges[:-1])
    mean = period.size / period.sum()
    w = 2 * math.pi * PUSH_FREQUENCY
    sine = np.sum((1 / period - mean) * np.sin(w * middle) * period)
    cosine = np.sum((1 / period - mean) * np.cos(w * middle) * period)
    return 2 * math.hypot(sine, cosine) / period.sum() / PUSH_AMPLITUDE


def push_job(ctx):
    _, f_high = fb.ring_band_span(PUSH_BAND)
    b = fb.bits_volts(PUSH_BAND, ctx["vdd"], 3)
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "BAND": PUSH_BAND, "VCTRL": PUSH_VCTRL,
              "AMPLITUDE": PUSH_AMPLITUDE, "FREQUENCY": f"{PUSH_FREQUENCY:g}",
              "B0": b[0], "B1": b[1], "B2": b[2], "TSTOP": f"{PUSH_TSTOP:g}",
              "TMAX": f"{1.0 / (PUSH_STEPS * f_high):.3e}", "WAVE": "push.txt"}
    folder = ctx["out"] / "push"
    seconds = fb.run_deck(folder, fb.fill("push.sp", values), "push")
    wave = read_wrdata(folder / "push.txt")
    return push_figure(wave.time, wave["v(ck)"], ctx["vdd"]), seconds


# MAIN

def times_line(start):
    """Wall time, and CPU time of this process and every process it waited for (ngspice too)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return f"bench times: wall {time.time() - start:.0f} s, cpu {cpu:.0f} s"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tuning curves of the ring's eight bands from one ramped run a band, "
                    "with the bias block and the ring's real loads.")
    parser.add_argument("--corner", help="build header and netlist for this corner of "
                        "signoff/urbel.limits.toml (outside signoff)")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=fb.JOBS, choices=range(1, 9),
                        help=f"ngspice runs at a time (default {fb.JOBS})")
    parser.add_argument("--push", action="store_true",
                        help="supply push and df/dib of band 4 at 0.8 V instead of the tuning curves")
    args = parser.parse_args(argv)

    start = time.time()
    out = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if out is None:
            raise fb.FitError("give --out outside signoff")
        out = out.resolve()
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist):
            if not args.corner:
                raise fb.FitError("give --corner outside signoff")
            header, netlist, _ = fb.write_header_netlist(args.corner, out)
        header, netlist = Path(header).resolve(), Path(netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise fb.FitError(f"{path}: no such file")
        vdd, _ = fb.read_header(header)
        ctx = {"header": header, "netlist": netlist, "vdd": vdd, "out": out}
        if args.push:
            push, _ = push_job(ctx)
            dfdib = fb.fit(ctx, {"dfdib"}, 1)["ring.dfdib"]
            figures = [("push_mhz_per_v", push / 1e6), ("dfdib_pct_per_pct", dfdib)]
        else:
            figures = band_figures(ramp_bands(ctx, args.jobs), vdd)
    except (fb.FitError, MeasError) as error:
        print(f"vco: {error}", file=sys.stderr)
        print(times_line(start))
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(times_line(start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
