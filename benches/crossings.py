#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fit_blocks as fb  # noqa: E402
from meas.edges import MeasError  # noqa: E402

VCO_DECK = ROOT / "benches" / "vco.sp"
OUT = ROOT / "build" / "crossings"
JOBS = 2

# CORNERS
# slow_cold and fast_hot keep the resistors and capacitors of the sign-off corner with the
# same transistors. The other two set them against the transistors, each at the supply end
# that goes with its transistors.
CORNERS = {
    "slow_cold": {"process": "ss", "res": "high", "cap": "high", "temp": -40, "vdd": 1.71},
    "fast_hot": {"process": "ff", "res": "low", "cap": "low", "temp": 125, "vdd": 1.71},
    "ss_rc_low": {"process": "ss", "res": "low", "cap": "low", "temp": 27, "vdd": 1.71},
    "ff_rc_high": {"process": "ff", "res": "high", "cap": "high", "temp": 27, "vdd": 1.89},
}

# LIMITS
# The ring's rows come from the limits file, and the others are our own bounds for these
# corners. They are the pulse range over which the pump's charge was measured as 0.9 Icp dt,
# the plan's current range and mismatch budget, the filter within 20 % of its plan values,
# and delays below 0.8 of a 749 MHz period, beyond which the previous ck edge is no longer
# surely the one that caused the edge.
RING_WINDOW = (0.45, 1.15)
PFD_RESET = (200e-12, 1e-9)
CP_CURRENT = (10e-6, 40e-6)
CP_MISMATCH = 0.05
CP_MISMATCH_RANGE = (0.35, 1.2)     # from below the hold tap VLO, which sits at 0.43 V at 1.71 V
CP_COMPLIANCE = (0.4, 1.2)
CP_DROOP = 0.9              # least current over the compliance range, over its 0.8 V value
LF_PLAN = {"lf.r1": 23e3, "lf.c1": 16e-12, "lf.c2": 0.8e-12}
LF_SPREAD = 0.2
MMD_P = 2
DELAY_MAX = 0.8 / 749e6
VCO_FIGURES = ("fmin_mhz", "fmax_mhz", "overlap_min_pct", "gain_ratio_max", "duty_err_pct",
               "ib_ring_ua", "dfdib_pct_per_pct", "kvco_b0_mhz_v", "kvco_b4_mhz_v",
               "kvco_b7_mhz_v")


class CrossingError(RuntimeError):
    """A run that failed or a figure that could not be read."""


def ring_limits(limits=fb.LIMITS):
    """fmin max, fmax min and overlap min (MHz, MHz, %) from the limits file's rows."""
    with open(limits, "rb") as f:
        rows = {row["figure"]: row for row in tomllib.load(f).get("spec", [])}
    try:
        return (float(rows["vco.fmin_mhz"]["max"]), float(rows["vco.fmax_mhz"]["min"]),
                float(rows["vco.overlap_min_pct"]["min"]))
    except KeyError as error:
        raise CrossingError(f"{limits}: no ring row or bound {error}") from None


# FIGURES

def check(value, low=None, high=None):
    if not math.isfinite(value):
        raise CrossingError(f"non-finite figure {value}")
    ok = (low is None or value >= low) and (high is None or value <= high)
    return "met" if ok else "MISS"


def band_figures(curves, grid):
    """fmin, fmax (MHz) and least overlap (%) inside the control window, from {band: [f]}.

    The overlap of bands k and k+1 is (f_k at the window's top - f_k+1 at its bottom) over
    the latter, as the vco bench takes it.
    """
    low, high = RING_WINDOW
    index = {}
    for v in (low, high):
        near = [k for k, g in enumerate(grid) if abs(g - v) < 1e-6]
        if not near:
            raise CrossingError(f"ring grid {grid} lacks {v} V")
        index[v] = near[0]
    bands = sorted(curves)
    if bands != list(range(fb.RING_BANDS)):
        raise CrossingError(f"ring curves for bands {bands}")
    f_low = [curves[b][index[low]] for b in bands]
    f_high = [curves[b][index[high]] for b in bands]
    if not all(math.isfinite(f) and f >= 0 for f in f_low + f_high):
        raise CrossingError(f"ring: bad frequencies {f_low} {f_high}")
    overlaps = [(f_high[k] - f_low[k + 1]) / f_low[k + 1] * 100 if f_low[k + 1] > 0
                else -100.0 for k in range(len(bands) - 1)]
    return f_low[0] / 1e6, f_high[-1] / 1e6, min(overlaps)


def ring_rows(params, limits):
    fmin_max, fmax_min, overlap_min = limits
    grid = list(params["ring.vctrl"])
    curves = {b: list(params[f"ring.f.b{b}"]) for b in range(fb.RING_BANDS)}
    fmin, fmax, overlap = band_figures(curves, grid)
    stopped = params.get("ring.stopped", "")
    return [
        ("ring", "fmin (band 0, 0.45 V)", f"{fmin:.1f} MHz", f"<= {fmin_max:g}",
         check(fmin, high=fmin_max)),
        ("ring", "fmax (band 7, 1.15 V)", f"{fmax:.1f} MHz", f">= {fmax_min:g}",
         check(fmax, low=fmax_min)),
        ("ring", "least band overlap", f"{overlap:.1f} %", f">= {overlap_min:g}",
         check(overlap, low=overlap_min)),
        ("ring", "bands stopped on the grid 0 V..vdd", stopped or "none", "none",
         "MISS" if stopped else "met"),
        ("ring", "df/dib (band 4, 0.8 V)", f"{params['ring.dfdib']:.3f}", "", "info"),
    ]


def cp_rows(params):
    up, down = params["cp.iup"][fb.CP_TRIM], params["cp.idn"][fb.CP_TRIM]
    if not (math.isfinite(up) and math.isfinite(down)):
        raise CrossingError(f"cp: non-finite current {up} {down}")
    mean = (up + down) / 2
    mismatch = abs(up - down) / mean if mean > 0 else math.inf
    grid = params["cp.vgrid"]

    def points(low, high):
        inside = [k for k, v in enumerate(grid) if low - 1e-6 <= v <= high + 1e-6]
        if len(inside) < 3:
            raise CrossingError(f"cp: {len(inside)} sweep points in {low}..{high} V")
        return inside

    mid = min(range(len(grid)), key=lambda k: abs(grid[k] - fb.CP_VCTRL))
    try:
        worst = fb.cp_mismatch(grid, params["cp.iup_v"], params["cp.idn_v"], *CP_MISMATCH_RANGE)
    except MeasError as error:
        raise CrossingError(str(error)) from None
    low, high = CP_COMPLIANCE
    inside = points(low, high)
    sweep_up = [params["cp.iup_v"][k] for k in inside]
    sweep_down = [params["cp.idn_v"][k] for k in inside]
    droop = min(min(sweep_up) / params["cp.iup_v"][mid],
                min(sweep_down) / params["cp.idn_v"][mid])
    lo_i, hi_i = CP_CURRENT
    return [
        ("cp", f"up current, trim {fb.CP_TRIM}, {fb.CP_VCTRL:g} V", f"{up * 1e6:.2f} uA",
         f"{lo_i * 1e6:g}..{hi_i * 1e6:g}", check(up, lo_i, hi_i)),
        ("cp", f"down current, trim {fb.CP_TRIM}, {fb.CP_VCTRL:g} V", f"{down * 1e6:.2f} uA",
         f"{lo_i * 1e6:g}..{hi_i * 1e6:g}", check(down, lo_i, hi_i)),
        ("cp", "up/down mismatch over {:g}..{:g} V".format(*CP_MISMATCH_RANGE),
         f"{worst * 100:.2f} %",
         f"<= {CP_MISMATCH * 100:g}", check(worst, high=CP_MISMATCH)),
        ("cp", f"least current over {low:g}..{high:g} V / at {fb.CP_VCTRL:g} V",
         f"{droop * 100:.1f} %", f">= {CP_DROOP * 100:g}", check(droop, low=CP_DROOP)),
        ("cp", "clamp level", f"{params['cp.clamp_v'][0]:.3f} V", "", "info"),
    ]


def lf_rows(params):
    rows = []
    for key, unit, scale in (("lf.r1", "kOhm", 1e3), ("lf.c1", "pF", 1e-12),
                             ("lf.c2", "pF", 1e-12)):
        value, plan = params[key], LF_PLAN[key]
        low, high = plan * (1 - LF_SPREAD), plan * (1 + LF_SPREAD)
        rows.append(("lf", key[3:].upper(), f"{value / scale:.3g} {unit}",
                     f"{low / scale:.3g}..{high / scale:.3g}", check(value, low, high)))
    return rows


def pfd_rows(params):
    reset, delay = params["pfd.reset_s"], params["pfd.delay_s"]
    low, high = PFD_RESET
    return [
        ("pfd", "reset pulse (up and dn both high)", f"{reset * 1e12:.0f} ps",
         f"{low * 1e12:g}..{high * 1e12:g}", check(reset, low, high)),
        ("pfd", "ref to up delay", f"{delay * 1e12:.0f} ps", "", "info"),
    ]


def mmd_rows(params):
    p, delay = params["mmd.p"], params["mmd.delay_s"]
    return [
        ("mmd", f"counts {fb.MMD_OLD} then {fb.MMD_NEW} at {fb.MMD_FCK / 1e6:g} MHz", "right",
         "right", "met"),
        ("mmd", "word-to-count latency p", f"{p}", f"= {MMD_P}", "met" if p == MMD_P else "MISS"),
        ("mmd", "ck to fb delay", f"{delay * 1e12:.0f} ps", f"<= {DELAY_MAX * 1e12:.0f}",
         check(delay, high=DELAY_MAX)),
    ]


def out_rows(params):
    delay = params["out.delay_s"]
    return [
        ("out", f"OUT follows ck at {fb.OUT_FCK / 1e6:g} MHz", "yes", "yes", "met"),
        ("out", "ck to OUT delay", f"{delay * 1e12:.0f} ps", f"<= {DELAY_MAX * 1e12:.0f}",
         check(delay, high=DELAY_MAX)),
    ]


def read_figures(log, names):
    """`name = number` lines of a log; every name present once and finite."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CrossingError(f"{log}: garbled figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{log}: non-finite figure {line.strip()!r}")
        if match.group(1) in found:
            raise CrossingError(f"{log}: {match.group(1)} printed twice")
        found[match.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise CrossingError(f"{log}: no {' '.join(missing)}")
    return found


def vco_rows(figures, limits):
    fmin_max, fmax_min, overlap_min = limits
    return [
        ("vco", "fmin (band 0, 0.45 V)", f"{figures['fmin_mhz']:.1f} MHz", f"<= {fmin_max:g}",
         check(figures["fmin_mhz"], high=fmin_max)),
        ("vco", "fmax (band 7, 1.15 V)", f"{figures['fmax_mhz']:.1f} MHz", f">= {fmax_min:g}",
         check(figures["fmax_mhz"], low=fmax_min)),
        ("vco", "least band overlap", f"{figures['overlap_min_pct']:.1f} %",
         f">= {overlap_min:g}", check(figures["overlap_min_pct"], low=overlap_min)),
        ("vco", "Kvco, bands 0 / 4 / 7", f"{figures['kvco_b0_mhz_v']:.0f} / "
         f"{figures['kvco_b4_mhz_v']:.0f} / {figures['kvco_b7_mhz_v']:.0f} MHz/V", "", "info"),
        ("vco", "gain ratio, worst band", f"{figures['gain_ratio_max']:.2f}", "", "info"),
        ("vco", "duty error", f"{figures['duty_err_pct']:.2f} %", "", "info"),
        ("vco", "ib_ring from the bias block", f"{figures['ib_ring_ua']:.2f} uA", "", "info"),
        ("vco", "df/dib (band 4, 0.8 V)", f"{figures['dfdib_pct_per_pct']:.3f}", "", "info"),
    ]


# RUNS

def where(path):
    return os.path.relpath(path, ROOT)


def vco_deck(header, netlist):
    """The vco bench with the corner's header and cells after its title line."""
    lines = VCO_DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    if body.count(".endc") != 1:
        raise CrossingError(f"{VCO_DECK}: expected one .endc")
    body = body.replace(".endc", "echo fit_done\n.endc")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_vco(name, folder, header, netlist, limits):
    run = folder / "vco"
    seconds = fb.run_deck(run, vco_deck(header, netlist), "vco")
    figures = read_figures(run / "vco.log", VCO_FIGURES)
    return [row + (where(run),) for row in vco_rows(figures, limits)], seconds


def run_blocks(name, folder, header, netlist, limits):
    """Every block fit at the corner, one ngspice at a time; a failed block is an error row."""
    (folder / "params_blocks.txt").unlink(missing_ok=True)
    vdd, _ = fb.read_header(header)
    ctx = {"header": header, "netlist": netlist, "vdd": vdd, "out": folder}
    rows, errors, fitted = [], [], {}
    start = time.time()
    try:
        params = fb.fit(ctx, {"ring"})
        fitted.update(params)
        rows += [row + (where(folder / "ring_b*"),)
                 for row in ring_rows(params, limits)]
    except (fb.FitError, MeasError, CrossingError, OSError, KeyError) as error:
        errors.append(f"ring: {error}")
        print(f"crossings: {name} ring FAILED: {error}", file=sys.stderr, flush=True)
    for block, job, make_rows in (("cp", fb.cp_job, cp_rows), ("lf", fb.lf_job, lf_rows),
                                  ("pfd", fb.pfd_job, pfd_rows), ("mmd", fb.mmd_job, mmd_rows),
                                  ("out", fb.out_job, out_rows)):
        try:
            params, _ = job(ctx)
            fitted.update({k: v for k, v in params.items() if k not in ("g", "misfit")})
            rows += [row + (where(folder / block),)
                     for row in make_rows(params)]
            print(f"crossings: {name} {block} done", flush=True)
        except (fb.FitError, MeasError, CrossingError, OSError, KeyError, IndexError) as error:
            errors.append(f"{block}: {error}")
            print(f"crossings: {name} {block} FAILED: {error}", file=sys.stderr, flush=True)

    # the model's parameter file, for a model run at this corner
    if not errors:
        _, temp = fb.read_header(header)
        sources = [f"benches/crossings.py, corner {corner_text(name)}"]
        try:
            text = fb.params_text(name, vdd, temp, fitted, sources)
            (folder / "params_blocks.txt").write_text(text)
        except (fb.FitError, OSError) as error:
            errors.append(f"params: {error}")
    return rows, errors, time.time() - start


# TABLE

def table_text(results, names):
    lines = ["| corner | block | figure | value | limit | verdict | run (schematic) |",
             "|---|---|---|---|---|---|---|"]
    for name in names:
        for row in results[name]["rows"]:
            block, figure, value, limit, verdict, run = row
            lines.append(f"| {name} | {block} | {figure} | {value} | {limit} | {verdict} "
                         f"| {run} |")
        for error in results[name]["errors"]:
            lines.append(f"| {name} | | run failed or unreadable | | | error | {error} |")
    return "\n".join(lines) + "\n"


def corner_text(name):
    c = CORNERS[name]
    return (f"{name}: {c['process']} transistors, res {c['res']}, cap {c['cap']}, "
            f"{c['temp']:g} C, {c['vdd']:g} V")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Each block's shortest bench once at corners beyond the sign-off ones.")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated, all by default: " + " ".join(CORNERS))
    parser.add_argument("--out", type=Path, default=OUT, help="run folder")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2),
                        help="ngspice processes at once")
    args = parser.parse_args(argv)

    names = args.corners.split(",")
    unknown = [n for n in names if n not in CORNERS]
    if unknown:
        print(f"crossings: unknown corner {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        limits = ring_limits()
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    # The fits' own pool is cut to one run, so each task below holds one ngspice.
    fb.JOBS = 1
    out = args.out.resolve()
    results = {n: {"rows": [], "errors": []} for n in names}
    lock = threading.Lock()

    # both tasks of a corner read its header and netlist, so they are written first
    files = {}
    (out / "table.md").unlink(missing_ok=True)
    try:
        for name in names:
            header, netlist, _ = fb.write_header_netlist(name, out / name, dict(CORNERS[name], name=name))
            files[name] = header, netlist
    except (fb.FitError, CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    def task(name, kind):
        folder = out / name
        try:
            if kind == "vco":
                rows, seconds = run_vco(name, folder, *files[name], limits)
                errors = []
            else:
                rows, errors, seconds = run_blocks(name, folder, *files[name], limits)
        except (fb.FitError, MeasError, CrossingError, OSError, KeyError, ValueError) as error:
            rows, errors, seconds = [], [f"{kind}: {error}"], 0.0
            print(f"crossings: {name} {kind} FAILED: {error}", file=sys.stderr, flush=True)
        with lock:
            results[name]["rows"] += rows
            results[name]["errors"] += errors
        state = "FAILED" if errors else "done"
        print(f"crossings: {name} {kind} {state} in {seconds:.0f} s", flush=True)

    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(task, n, kind) for n in names for kind in ("blocks", "vco")]
        for future in futures:
            future.result()

    order = ["ring", "vco", "cp", "lf", "pfd", "mmd", "out"]
    for name in names:
        results[name]["rows"].sort(key=lambda row: order.index(row[0]))
    table = table_text(results, names)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text("\n".join(corner_text(n) for n in names) + "\n\n" + table)
    print("\n".join(corner_text(n) for n in names))
    print(table, end="")

    errors = sum(len(results[n]["errors"]) for n in names)
    misses = sum(row[4] == "MISS" for n in names for row in results[n]["rows"])
    print(f"crossings: {misses} misses, {errors} failed runs in {time.time() - start:.0f} s; "
          f"table in {out / 'table.md'}")
    if errors:
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
