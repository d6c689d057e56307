#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fit_blocks as fb  # noqa: E402
from jitter_bench import JITTER_CODES  # noqa: E402
from meas.edges import MeasError, crossings, read_wrdata  # noqa: E402
from meas.ripple import (  # noqa: E402
    fundamental, lock_chord, pair_delay, spur_dbc, steady_frequency, worst_spur, zero_drift,
)
from model_bench import BenchError, say, times_line  # noqa: E402

DECKS = ROOT / "benches" / "pump"
FREF = 50e6
CARRIERS = (400e6, 600e6, 700e6)
JOBS = 2                    # ngspice runs at a time, one thread each
MARKER = "pump_done"

# KVCO LEVELS
# Two levels of vctrl, each from the ring's operating point, KVCO_SPAN apart about the guess.
# The guesses are the lock voltages that this bench measured at each corner on the drawn ring
# with the preset codes. A carrier that falls outside the levels by more than half their span
# takes a second run about the first run's estimate.
LOCK_GUESS = {
    "tt": {400e6: 0.706, 600e6: 0.793, 700e6: 0.589},
    "slow": {400e6: 0.788, 600e6: 0.673, 700e6: 0.613},
    "fast": {400e6: 0.804, 600e6: 0.680, 700e6: 0.683},
}
KVCO_SPAN = 0.04
KVCO_WINDOW = (0.4, 1.2)    # the levels' centre is held inside
KVCO_SKIP = 5               # rising ck edges left out of each level's frequency, since the
                            # control path settles from the operating point's currents
KVCO_PERIODS = 5            # least periods counted after them
KVCO_STEPS = 50             # time steps a period
KVCO_RUNS = 2

# LOCK RUNS
LOCK_TREF = 2e-9            # first REF edge
LOCK_CYCLES = 8
LOCK_READ = 3               # last cycles read
LOCK_FIRST = (0.0, 10e-12)  # fb's source delay on REF's in the first two runs
LOCK_TOLERANCE = 1e-12      # the last run's drift, as an offset on the runs' line
LOCK_RUNS = 4
LOCK_GRID = 10e-12          # time step from before each REF edge to the end of the pulses
LOCK_GRID_SPAN = (-50e-12, 850e-12)
LOCK_TMAX = 200e-12

CP_RANGE = (0.35, 1.2)      # the mismatch's range, from below the hold tap VLO
CP_POINTS = 11              # each point of a sweep takes a gmin stepping under signoff


class Runner:
    """The bench's ngspice runs, JOBS at a time at most, each in its own folder."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.gate = threading.Semaphore(JOBS)

    def run(self, template, values, name):
        values = dict(values, HEADER=self.ctx["header"], NETLIST=self.ctx["netlist"])
        text = fb.fill(template, values, DECKS)
        folder = self.ctx["out"] / name
        with self.gate:
            seconds = fb.run_deck(folder, text, name, MARKER)
        say(f"pump bench: {name} done in {seconds:.0f} s")
        return folder


# KVCO

def kvco_levels(runner, name, carrier, band, centre):
    """(vctrl, frequency, admittance at 50 MHz) of the two levels of one kvco run."""
    vdd = runner.ctx["vdd"]
    b = fb.bits_volts(band, vdd, 3)
    periods = KVCO_SKIP + KVCO_PERIODS + 1.5
    low, high = centre - KVCO_SPAN / 2, centre + KVCO_SPAN / 2
    values = {"BAND": band, "B0": b[0], "B1": b[1], "B2": b[2],
              "V1": f"{low:.4f}", "V2": f"{high:.4f}", "TSTEP": "5p",
              "TSTOP": f"{periods / (0.95 * carrier):.4e}",
              "TMAX": f"{1 / (KVCO_STEPS * 1.05 * carrier):.3e}"}
    folder = runner.run("kvco.sp", values, name)
    log = folder / f"{name}.log"
    found = fb.read_fitvals(log)
    for key in ("level.v", "level.yr", "level.yi"):
        fb.need(found, key, 2, log)
    levels = []
    for k in (1, 2):
        v, yr, yi = (dict(found[key])[k] for key in ("level.v", "level.yr", "level.yi"))
        wave = read_wrdata(folder / f"level{k}.txt")
        edges = crossings(wave.time, wave["v(ck)"], vdd / 2, "rise", f"{wave.path}: ck")
        levels.append((v, steady_frequency(edges, KVCO_SKIP, KVCO_PERIODS), complex(yr, yi)))
    return levels


def ring_point(runner, tag, carrier, band, guess):
    """Lock vctrl, Kvco there and the ring's input admittance at 50 MHz there."""
    centre = guess
    for attempt in range(1, KVCO_RUNS + 1):
        levels = kvco_levels(runner, f"kvco_{tag}_{attempt}", carrier, band, centre)
        try:
            vlock, kvco = lock_chord([(v, f) for v, f, _ in levels], carrier, KVCO_SPAN / 2)
            break
        except MeasError as error:
            if attempt == KVCO_RUNS:
                raise
            say(f"pump bench: {tag} MHz: {error}; another run about its estimate")
            (v0, f0, _), (v1, f1, _) = levels
            if not (f1 > f0):
                raise
            centre = min(max(v0 + (carrier - f0) * (v1 - v0) / (f1 - f0), KVCO_WINDOW[0]),
                         KVCO_WINDOW[1])
    (v0, _, y0), (v1, _, y1) = levels
    admittance = y0 + (y1 - y0) * (vlock - v0) / (v1 - v0)
    return vlock, kvco, admittance


# LOCK

def grid_points(cycles=LOCK_CYCLES):
    """Vgrid's corners, half a grid step off the sources' corners.

    A breakpoint that falls on a source's corner leaves ngspice a vanishing step there, and the
    charge of that cycle's pulses then scatters by several microvolts of drift.
    """
    count = int(round((LOCK_GRID_SPAN[1] - LOCK_GRID_SPAN[0]) / LOCK_GRID))
    times = [LOCK_TREF + k / FREF + LOCK_GRID_SPAN[0] + (j + 0.5) * LOCK_GRID
             for k in range(cycles) for j in range(count)]
    return "0 0 " + " ".join(f"{t:.6e} 0" for t in times)


def lock_runs(runner, name, vlock, trim, cring, offsets):
    """(offset, drift, vctrl phasor, pump current phasor, fb's delay at the pfd) of each
    source offset, one ngspice run."""
    vdd = runner.ctx["vdd"]
    t = fb.bits_volts(trim, vdd)
    stop = LOCK_TREF + LOCK_CYCLES / FREF
    lines = []
    for k, offset in enumerate(offsets):
        lines += [f"alter @vfb[pulse] = [ 0 {vdd:g} {LOCK_TREF + offset:.6e} 100p 100p 9.9n 20n ]",
                  f"tran 1p {stop:.4e} 0 {LOCK_TMAX:.3e}",
                  f"wrdata run{k}.txt v(vctrl) i(vout) v(ref) v(fb)"]
    values = {"VLOCK": f"{vlock:.5f}", "TRIM": trim, "T0": t[0], "T1": t[1], "T2": t[2],
              "T3": t[3], "TREF": f"{LOCK_TREF:.4e}", "TFB": f"{LOCK_TREF + offsets[0]:.6e}",
              "CRING": f"{cring:.4e}", "GRID": grid_points(), "RUNS": "\n".join(lines)}
    folder = runner.run("lock.sp", values, name)
    start = LOCK_TREF + (LOCK_CYCLES - LOCK_READ) / FREF
    runs = []
    for k, offset in enumerate(offsets):
        wave = read_wrdata(folder / f"run{k}.txt")
        ripple, drift = fundamental(wave.time, wave["v(vctrl)"], start, 1 / FREF, LOCK_READ,
                                    f"{wave.path}: vctrl")
        current, _ = fundamental(wave.time, wave["i(vout)"], start, 1 / FREF, LOCK_READ,
                                 f"{wave.path}: i(vout)")
        edges = [crossings(wave.time, wave[f"v({node})"], vdd / 2, "rise", f"{wave.path}: {node}")
                 for node in ("ref", "fb")]
        delay = pair_delay(*edges, start, start + LOCK_READ / FREF, 1 / FREF)
        runs.append((offset, drift, ripple, current, delay))
        say(f"pump bench: {name}: fb {delay * 1e12:.2f} ps late, drift {drift * 1e6:.3f} uV a "
            f"cycle, ripple {abs(ripple) * 1e6:.2f} uV")
    return runs


def lock_search(runner, tag, vlock, trim, cring):
    """Runs until one lies within LOCK_TOLERANCE of zero drift; the ripple, the pump's current
    and fb's delay there."""
    runs = lock_runs(runner, f"lock_{tag}_1", vlock, trim, cring, LOCK_FIRST)
    while True:
        offset, slope, values = zero_drift([(x, d, rest) for x, d, *rest in runs])
        miss = abs(runs[-1][1] / slope)
        if len(runs) > len(LOCK_FIRST) and miss <= LOCK_TOLERANCE:
            return values, runs
        if len(runs) >= LOCK_RUNS:
            raise BenchError(f"the zero-drift search's last run drifts as {miss * 1e12:.2f} ps "
                             f"of offset after {len(runs)} runs, more than "
                             f"{LOCK_TOLERANCE * 1e12:g} ps")
        runs += lock_runs(runner, f"lock_{tag}_{len(runs)}", vlock, trim, cring, (offset,))


# CP

def cp_lines(trims, vdd):
    lines = []
    low, high = CP_RANGE
    step = (high - low) / (CP_POINTS - 1)
    for trim in trims:
        bits = fb.bits_volts(trim, vdd)
        lines += [f"alter vt{i} dc = {bits[i]}" for i in range(4)]
        for kind, on, sign in (("idle", None, ""), ("up", "up", ""), ("dn", "dn", "-")):
            if on:
                lines += [f"alter v{on} dc = $&on", f"alter v{on}b dc = 0"]
            lines += [f"dc vvc {low:g} {high + step / 2:g} {step:g}",
                      f"let ic = {sign}i(vvc)", "let vs = v(vcs)", "let k = 0",
                      "while k < length(ic)", "  let a = vs[k]", "  let b = ic[k]",
                      f"  echo \"fitval cp.{kind}.t{trim} $&a $&b\"", "  let k = k + 1", "end"]
            if on:
                lines += [f"alter v{on} dc = 0", f"alter v{on}b dc = $&on"]
    return "\n".join(lines)


def cp_mismatches(runner, trims):
    """{trim: worst up/down mismatch over CP_RANGE}, the idle sweep taken off."""
    folder = runner.run("cp.sp", {"TRIMS": cp_lines(trims, runner.ctx["vdd"])}, "cp")
    log = folder / "cp.log"
    found = fb.read_fitvals(log)
    result = {}
    for trim in trims:
        sweeps = {}
        for kind in ("idle", "up", "dn"):
            pairs = found.get(f"cp.{kind}.t{trim}", [])
            if len(pairs) < 3:
                raise MeasError(f"{log}: {len(pairs)} points of cp.{kind}.t{trim}")
            sweeps[kind] = pairs
        grid = [v for v, _ in sweeps["idle"]]
        for kind in ("up", "dn"):
            if [v for v, _ in sweeps[kind]] != grid:
                raise MeasError(f"{log}: cp.{kind}.t{trim} is not on the idle sweep's grid")
        idle = [i for _, i in sweeps["idle"]]
        up = [i - i0 for (_, i), i0 in zip(sweeps["up"], idle)]
        down = [i + i0 for (_, i), i0 in zip(sweeps["dn"], idle)]
        result[trim] = fb.cp_mismatch(grid, up, down, *CP_RANGE)
    return result


# BENCH

def carrier_figures(runner, carrier, band, trim, guess):
    tag = f"{carrier / 1e6:g}"
    vlock, kvco, admittance = ring_point(runner, tag, carrier, band, guess)
    cring = admittance.imag / (2 * math.pi * FREF)
    if not cring > 0:
        raise MeasError(f"{tag} MHz: the ring's input admittance {admittance} S at 50 MHz is not "
                        "capacitive")
    (ripple, current, delay), _ = lock_search(runner, tag, vlock, trim, cring)
    a1 = abs(ripple)
    node = abs(current / ripple)
    return {"spur": spur_dbc(kvco, a1, FREF), "a1": a1, "kvco": kvco, "vlock": vlock,
            "offset": delay, "band": band, "trim": trim, "cring": cring,
            "load": abs(admittance.real) / node}


def setup(folder, corner):
    folder = os.environ.get("SIGNOFF_DIR") or folder
    if not folder:
        raise BenchError("give --out outside signoff")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        if not corner:
            raise BenchError("no $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and no --corner")
        header, netlist, _ = fb.write_header_netlist(corner, out)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    vdd, _ = fb.read_header(header)
    return {"header": header, "netlist": netlist, "vdd": vdd, "out": out}


def pump(ctx, corner):
    preset, guesses = JITTER_CODES.get(corner), LOCK_GUESS.get(corner)
    if not (preset and guesses):
        raise BenchError(f"no preset codes or lock guesses for corner {corner!r}")
    codes = {carrier: preset["codes"][carrier] for carrier in CARRIERS}
    trims = sorted({trim for _, trim in codes.values()})
    runner = Runner(ctx)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CARRIERS) + 1) as pool:
        futures = {pool.submit(carrier_figures, runner, carrier, *codes[carrier],
                               guesses[carrier]): carrier for carrier in CARRIERS}
        cp_future = pool.submit(cp_mismatches, runner, trims)
        results, failures = {}, []
        for future in concurrent.futures.as_completed(list(futures) + [cp_future]):
            try:
                value = future.result()
            except (BenchError, fb.FitError, MeasError, OSError) as error:
                name = f"{futures[future] / 1e6:g} MHz" if future in futures else "cp"
                failures.append(f"{name}: {error}")
                say(f"pump bench: {name} FAILED: {error}")
                continue
            if future is cp_future:
                mismatch = value
            else:
                results[futures[future]] = value
    if failures:
        raise BenchError("; ".join(failures))

    for carrier in CARRIERS:
        r = results[carrier]
        tag = f"{carrier / 1e6:g}"
        print(f"spur_{tag}_dbc = {r['spur']:.2f}")
        print(f"a1_{tag}_uv = {r['a1'] * 1e6:.3f}")
        print(f"kvco_{tag}_mhz_v = {r['kvco'] / 1e6:.1f}")
        print(f"vlock_{tag}_v = {r['vlock']:.4f}")
        print(f"offset_{tag}_ps = {r['offset'] * 1e12:.2f}")
        print(f"band_{tag} = {r['band']}")
        print(f"trim_{tag} = {r['trim']}")
        print(f"cring_{tag}_ff = {r['cring'] * 1e15:.2f}")
        print(f"ring_load_{tag}_pct = {r['load'] * 100:.2f}")
    for trim in trims:
        print(f"cp_mismatch_t{trim}_pct = {mismatch[trim] * 100:.3f}")
    print(f"cp_mismatch_pct = {max(mismatch.values()) * 100:.3f}")
    print(f"ring_load_pct = {max(r['load'] for r in results.values()) * 100:.2f}")
    carrier, spur = worst_spur({c: r["spur"] for c, r in results.items()})
    print(f"ref_spur_carrier_mhz = {carrier / 1e6:g}")
    print(f"ref_spur_dbc = {spur:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Pump bench: the reference spur in integer lock at 400, 600 and 700 MHz "
                    "from the pump's filtered ripple and the drawn ring's measured gain.")
    parser.add_argument("--corner", help="outside signoff: build header and netlist for this corner")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    start = time.time()
    try:
        corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        ctx = setup(args.out, corner)
        pump(ctx, corner)
    except (BenchError, fb.FitError, MeasError, OSError) as error:
        say(f"pump bench: {error}")
        return 1
    finally:
        say(times_line(start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
