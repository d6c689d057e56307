#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fit_blocks  # noqa: E402
from fit_blocks import read_header, write_header_netlist  # noqa: E402
from meas import MeasError, crossings, read_wrdata  # noqa: E402

DECKS = ROOT / "benches" / "noise"
BOLTZMANN = 1.380649e-23

FREF = 50e6
CARRIER = 600e6
OFFSETS = np.logspace(3, 8, 51)          # noise.f, 10 a decade
BIAS_PHASES = 16                         # bias points over the cycle for .noise
STEPS_PER_PERIOD = 400                   # fixed step of the kick transients
SETTLE_CYCLES = 25
CLEAN_CYCLES = 10
CHECK_CYCLES = (20, 40)                  # window of the DC checks of the sensitivity
CHECK_CURRENT = {"tn": 0.5e-6, "gn": 0.2e-6}
CHECK_LIMIT = 0.25                       # largest relative miss of a DC check
KICK_AFTER = 4                           # cycles from a kick to the edge read after it
GATE_AFTER = 16                          # the same for the slow starving gates
KICK_STEPS = 5                           # width of a kick's triangle, in time steps
TUNE_BANDS = range(1, 8)
TUNE_VCTRL = (0.45, 0.625, 0.8, 0.975, 1.15)
TUNE_STEP_NS = 15.0


class FitError(RuntimeError):
    pass


# HEADER AND NETLIST

def corner_conditions(header):
    """vdd and temperature of the run: signoff's environment, else the header's lines."""
    if os.environ.get("SIGNOFF_VDD") and os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    return read_header(header)


# RUNS

def spice(run, name, template, values):
    """Fill a noise deck into the run folder and run it: the log's text and the seconds."""
    seconds = fit_blocks.run_deck(run, fit_blocks.fill(template, values, DECKS), name)
    return (run / f"{name}.log").read_text(errors="replace"), seconds


def fit_values(log, names):
    values = {}
    for match in re.finditer(r"^NOISEFIT (\S+) (\S+)\s*$", log, re.M):
        values[match.group(1)] = float(match.group(2))
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise FitError(f"ngspice log has no finite NOISEFIT {name}")
    return values


def read_raw(path):
    """An ngspice ASCII raw file: {vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        points = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        start = lines.index("Values:") + 1
        values = np.array(" ".join(lines[start:]).split(), dtype=float)
    except (StopIteration, ValueError, IndexError) as err:
        raise FitError(f"{path}: not an ngspice ASCII raw file ({err})") from None
    if values.size != points * (count + 1):
        raise FitError(f"{path}: {values.size} values for {points} points of {count}")
    values = values.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise FitError(f"{path}: non-finite values")
    return dict(zip(names, values.T))


def device_noise(raw):
    """Each device's contribution to a noise output, A^2/Hz (the outputs are 1 V/A).

    ngspice names a contribution onoise_<element> or onoise.<element>, and its parts by a
    further suffix (.id, .1overf, _thermal ...); an element inside subcircuits is named
    <letter>.<instances>.<name>, and the parts of one kit device are summed under its
    instance path.
    """
    names = [n[len("onoise") + 1:] for n in raw
             if n.startswith(("onoise.", "onoise_")) and n not in ("onoise_spectrum",)]
    known = set(names)
    totals = [n for n in names
              if not any(c in "._" and n[:i] in known for i, c in enumerate(n))]
    parts = {}
    for name in totals:
        density = raw["onoise" + ("." if "onoise." + name in raw else "_") + name]
        tokens = name.split(".")
        device = ".".join(tokens[1:-1]) if len(tokens) > 2 and len(tokens[0]) == 1 else name
        parts[device] = parts.get(device, 0.0) + density ** 2
    if not parts:
        raise FitError("noise output holds no device contributions")
    if "frequency" not in raw:
        raise FitError("noise output has no frequency axis")
    return raw["frequency"], parts


# NETLIST PARSING

def subcircuit(netlist_text, name):
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise FitError(f"netlist has no subcircuit {name}")
    ports = match.group(1).split()
    elements = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        elements.append(line.split())
    return ports, elements


def schematic_ring(config=fit_blocks.CONFIG):
    """The ring's schematic (ring and ring_stage), from the sign-off configuration's pattern."""
    import tomllib
    with open(config, "rb") as f:
        pattern = tomllib.load(f).get("library", {}).get("schematic")
    if not pattern:
        raise FitError(f"{config}: no [library] schematic")
    path = fit_blocks.ROOT / pattern.replace("{cell}", "ring")
    if not path.is_file():
        raise FitError(f"no ring schematic {path}")
    return path.read_text()


def without_subcircuit(netlist_text, name):
    """The netlist with subcircuit `name` taken out; an error where it has none."""
    text, count = re.subn(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n?", "", netlist_text,
                          flags=re.M | re.S | re.I)
    if count != 1:
        raise FitError(f"netlist holds {count} subcircuits {name}, not one")
    return text


def mosfets(elements):
    found = {}
    for e in elements:
        if e[0][0].lower() == "x" and len(e) > 5 and re.match(r"sky130_fd_pr__[np]fet", e[5]):
            found[e[0].lower()] = dict(d=e[1], g=e[2], s=e[3], b=e[4], model=e[5],
                                      params=" ".join(e[6:]))
    return found


# OPERATING POINT

def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise FitError(f"{path}:{number}: not a key = value line")
        key, _, rest = line.partition("=")
        key = key.strip()
        if key == "corner":
            values[key] = rest.strip()
            continue
        try:
            numbers = np.array(rest.split(), dtype=float)
        except ValueError:
            raise FitError(f"{path}:{number}: not numbers") from None
        if numbers.size == 0 or not np.all(np.isfinite(numbers)):
            raise FitError(f"{path}:{number}: empty or non-finite")
        values[key] = numbers
    return values


def choose_band(vgrid, tables, carrier):
    """Band whose tuning curve crosses the carrier nearest 0.8 V, and vctrl there."""
    best = None
    for band, freqs in sorted(tables.items()):
        freqs = np.asarray(freqs, dtype=float)
        for k in range(len(vgrid) - 1):
            lo, hi = freqs[k], freqs[k + 1]
            if lo > 0 and hi > lo and lo <= carrier <= hi:
                v = vgrid[k] + (carrier - lo) / (hi - lo) * (vgrid[k + 1] - vgrid[k])
                if 0.45 <= v <= 1.15 and (best is None or abs(v - 0.8) < abs(best[1] - 0.8)):
                    best = (band, v)
    if best is None:
        raise FitError(f"no band reaches {carrier / 1e6:g} MHz within 0.45-1.15 V")
    return best


def tune(run, header, netlist, vdd):
    """Tuning of TUNE_BANDS at TUNE_VCTRL, for a run without block fits."""
    steps = []
    for k, v in enumerate(TUNE_VCTRL):
        steps += [f"{k * TUNE_STEP_NS + 0.1:g}n {v}", f"{(k + 1) * TUNE_STEP_NS:g}n {v}"]
    steps[0] = f"0 {TUNE_VCTRL[0]}"
    stop = len(TUNE_VCTRL) * TUNE_STEP_NS
    spice(run, "tune", "ring_tune.sp", dict(
        HEADER=header, NETLIST=netlist, VDD=vdd, BANDS=" ".join(str(b) for b in TUNE_BANDS),
        VSTAIRS=" ".join(steps), TSTEP="10p", TSTOP=f"{stop:g}n"))
    return read_tune(run)


def read_tune(run):
    tables = {}
    for band in TUNE_BANDS:
        wave = read_wrdata(run / f"tune_b{band}")
        edges = crossings(wave.time, wave["v(ck)"], 0.5 * np.max(wave["v(ck)"]), "rise", "ck")
        freqs = []
        for k in range(len(TUNE_VCTRL)):
            window = edges[(edges > (k + 0.45) * TUNE_STEP_NS * 1e-9)
                           & (edges < (k + 1) * TUNE_STEP_NS * 1e-9)]
            freqs.append((len(window) - 1) / (window[-1] - window[0]) if len(window) >= 3 else 0.0)
        tables[band] = freqs
    return tables


# RING TRANSIENTS AND IMPULSE SENSITIVITY

def ring_values(header, netlist, vdd, op, kicks, wave, save, step, stop, extra=()):
    band, vctrl = op
    lines, count = list(extra), 0
    for node, pulses in kicks.items():
        points = ["0 0"]
        for t, q in pulses:
            width = KICK_STEPS * step
            peak = 2 * q / width
            points += [f"{t - width / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + width / 2:.6e} 0"]
            count += 1
        name = "ik_" + re.sub(r"\W", "_", node)
        body = " ".join(points)
        lines.append(f"{name} 0 {node} pwl({body})")
    return dict(HEADER=header, NETLIST=netlist, BAND=band, VCTRL=f"{vctrl:.5f}",
                VB0=vdd * (band & 1), VB1=vdd * ((band >> 1) & 1), VB2=vdd * ((band >> 2) & 1),
                KICKS="\n".join(wrap(lines)) or "* none", KICKCOUNT=count, WAVE=wave,
                SAVE=" ".join(f"v({n})" for n in save), TSTEP=f"{step:.6e}", TSTOP=f"{stop:.6e}")


def wrap(lines, width=100):
    out = []
    for line in lines:
        words, current = line.split(" "), ""
        for w in words:
            if current and len(current) + len(w) + 1 > width:
                out.append(current)
                current = "+ " + w
            else:
                current = f"{current} {w}" if current else w
        out.append(current)
    return out


def periodic_interp(phases, values, grid):
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(grid, x, y)


def kick_response(ck, ref, t_kick, q, after=KICK_AFTER, t_next=math.inf):
    """Phase step (rad) of one kick and its phase in the cycle (0..1, from ref's rising edge).

    ck and ref are rising crossing times. The step is the shift of ck's edge `after` cycles
    on, against the local period: the mean of two periods before the kick and two after
    the read edge, which removes a slow linear drift of the period.
    """
    before = np.searchsorted(ck, t_kick) - 1
    if before < 2 or before + after + 2 >= len(ck):
        raise FitError(f"kick at {t_kick:.4e} s: too few ck edges around it")
    read = before + after
    if ck[read + 2] >= t_next:
        raise FitError(f"kick at {t_kick:.4e} s: the next kick comes before its edges are read")
    period = 0.25 * ((ck[before] - ck[before - 2]) + (ck[read + 2] - ck[read]))
    shift = ck[read] - ck[before] - after * period
    r = np.searchsorted(ref, t_kick) - 1
    if r < 0:
        raise FitError(f"kick at {t_kick:.4e} s: no reference edge before it")
    phase = ((t_kick - ref[r]) / period) % 1.0
    return -2 * math.pi * shift / period, phase, period


def isf_table(responses):
    """Impulse sensitivity per node, rad/C, from (node, phase, q, dphi) rows."""
    table = {}
    for node, phase, q, dphi in responses:
        if q == 0:
            continue
        table.setdefault(node, []).append((phase, dphi / q))
    return {n: (np.array([p for p, _ in v]), np.array([g for _, g in v])) for n, v in table.items()}


# PHASE NOISE, HAJIMIRI AND LEE

def phase_noise_cyclo(isf, density, offsets, white):
    """Density of the excess phase rate, (rad/s)^2/Hz, from one cyclostationary source.

    A designer's estimate in the form of "A general theory of phase noise in electrical
    oscillators" (Hajimiri and Lee): the noise current at phase x of the cycle has the
    density S(x, f); with g(x) = isf(x) sqrt(S(x, f)), the excess phase rate has density
    mean(g)^2 at baseband (flicker and white alike) plus mean(g^2) - mean(g)^2 from the
    white noise near the harmonics (S at `white`, an index into the frequency axis).
    isf is in rad/C on a grid of phases, density[phase, frequency] in A^2/Hz on the same
    grid; to_dbc turns the result into L(f).
    """
    amplitude = np.sqrt(density)
    dc = np.mean(isf[:, None] * amplitude, axis=0)
    g_white = isf * amplitude[:, white]
    harmonics = np.mean(g_white ** 2) - np.mean(g_white) ** 2
    rate = dc[offsets] ** 2 + harmonics
    return rate


def phase_noise_stationary(isf, density, offsets, white):
    """As phase_noise_cyclo for a source whose density does not move over the cycle."""
    dc = np.mean(isf)
    rms2 = np.mean(isf ** 2)
    return dc ** 2 * density[offsets] + (rms2 - dc ** 2) * density[white]


def gated_pump_noise(duty, s_on, s_off, offsets, white):
    """Pump output noise when both sources conduct for `duty` of every reference cycle.

    Gating by a pulse train of mean duty moves noise slower than the reference by duty^2,
    and folds the white noise down with duty - duty^2; the off state adds its own.
    """
    return duty ** 2 * s_on[offsets] + (duty - duty ** 2) * s_on[white] + s_off[offsets]


def to_dbc(rate, freqs):
    """Single-sideband phase noise in dBc/Hz from the excess phase rate's density."""
    ssb = rate / (2 * (2 * np.pi * freqs) ** 2)
    if np.any(ssb <= 0) or not np.all(np.isfinite(ssb)):
        raise FitError("phase noise not positive and finite")
    return 10 * np.log10(ssb)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="ring, pump and R1 noise for the loop model")
    parser.add_argument("--out", required=True, help="folder for decks and params_noise.txt")
    parser.add_argument("--header", help="models, temperature and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell subcircuits (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="corner to build a header for when none is given")
    parser.add_argument("--blocks", help="params_blocks.txt of the fits (default OUT's own)")
    parser.add_argument("--carrier", type=float, default=CARRIER)
    parser.add_argument("--trim", type=int, default=5, help="pump trim code in lock")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 9),
                        help="ngspice runs at a time (default 2)")
    args = parser.parse_args(argv)
    start = time.time()

    out = Path(args.out).resolve()
    run = out / "noise"
    run.mkdir(parents=True, exist_ok=True)
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        built_header, built_netlist, _ = write_header_netlist(args.corner, run)
        header, netlist = header or built_header, netlist or built_netlist
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd, temp = corner_conditions(header)
    netlist_text = netlist.read_text()

    blocks_path = Path(args.blocks) if args.blocks else out / "params_blocks.txt"
    blocks = read_params(blocks_path) if blocks_path.is_file() else {}

    # operating point: band and vctrl of the carrier, and the pump there
    pump_values = dict(HEADER=header, NETLIST=netlist, TRIM=args.trim,
                       RAW_ON="pump_on.raw", RAW_OFF="pump_off.raw",
                       **{f"VT{k}": vdd * ((args.trim >> k) & 1) for k in range(4)})
    if "ring.vctrl" in blocks:
        tables = {int(k[len("ring.f.b"):]): v for k, v in blocks.items() if k.startswith("ring.f.b")}
        vgrid = blocks["ring.vctrl"]
        op_source = f"tuning tables of {blocks_path.name}"
        band, vctrl = choose_band(vgrid, tables, args.carrier)
        pump_vctrl = f"{vctrl:.5f}"
    else:
        op_source = "own tuning transient"
        tables = tune(run, header, netlist, vdd)
        vgrid = np.array(TUNE_VCTRL)
        band, vctrl = choose_band(vgrid, tables, args.carrier)
        pump_vctrl = "0.8"

    # The devices and their nets come from the ring's schematic. An extracted ring is flat, with
    # a stage's inner net x1/tn named x1_tn, so the transients probe and kick those names. The
    # bias chain's .noise runs on the schematic ring: it holds gp and gn, so the wiring
    # capacitance that extraction adds does not reach its Norton currents.
    flat = not re.search(r"^\.subckt\s+ring_stage\s", netlist_text, re.M | re.I)
    schematic = schematic_ring()
    bias_netlist = netlist
    if flat:
        bias_netlist = run / "cells_schematic_ring.spice"
        bias_netlist.write_text(without_subcircuit(netlist_text, "ring") + "\n" + schematic)

    # ring without kicks: period, bias points over a clean cycle, mean starving gates
    stage_ports, stage_elements = subcircuit(schematic, "ring_stage")
    _, ring_elements = subcircuit(schematic, "ring")
    stage_devices = mosfets(stage_elements)
    stage_instances = [e for e in ring_elements if e[-1].lower() == "ring_stage"]
    if not stage_instances:
        raise FitError("ring has no ring_stage instance")
    first = dict(zip(stage_ports, stage_instances[0][1:-1]))
    first_name = stage_instances[0][0].lower()

    def ring_node(port):
        """Transient node of a port or inner node of the first stage."""
        if port in ("vdd",):
            return "vdd"
        if port in ("vss",):
            return "0"
        if port in first:
            return f"xring.{first[port]}"
        return f"xring.{first_name}{'_' if flat else '.'}{port}"

    nodes_used = sorted({p for d in stage_devices.values() for p in (d["d"], d["g"], d["s"], d["b"])})
    save = ["ck"] + sorted({ring_node(p) for p in nodes_used if ring_node(p) not in ("0",)})
    ref_node = ring_node("oa")
    step = 1 / args.carrier / STEPS_PER_PERIOD
    pre_stop = CHECK_CYCLES[1] / args.carrier
    first_runs = [(run, "pump", "pump_noise.sp", dict(pump_values, VCTRL=pump_vctrl)),
                  (run, "pre", "ring_tran.sp", ring_values(
                      header, netlist, vdd, (band, vctrl), {}, "pre.txt", save, step, pre_stop))]
    for port, current in CHECK_CURRENT.items():
        first_runs.append((run, f"check_{port}", "ring_tran.sp", ring_values(
            header, netlist, vdd, (band, vctrl), {}, f"check_{port}.txt", ["ck"], step, pre_stop,
            [f"idc_{port} 0 {ring_node(port)} dc {current:.4e}"])))
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pump_log, _ = list(pool.map(lambda a: spice(*a), first_runs))[0]
    wave = read_wrdata(run / "pre.txt")
    half = vdd / 2
    free_ck = crossings(wave.time, wave["v(ck)"], half, "rise", "ck")
    ref = crossings(wave.time, wave[f"v({ref_node})"], half, "rise", ref_node)
    clean = ref[(ref > SETTLE_CYCLES / args.carrier)
                & (ref < (SETTLE_CYCLES + CLEAN_CYCLES) / args.carrier)]
    if len(clean) < 4:
        raise FitError("pre-run: too few clean cycles")
    period = float(np.mean(np.diff(clean[-4:])))
    fring = 1 / period
    t0 = clean[-3]
    sample_times = t0 + np.arange(BIAS_PHASES) / BIAS_PHASES * period
    samples = {p: np.interp(sample_times, wave.time, wave[f"v({ring_node(p)})"])
               if ring_node(p) not in ("0",) else np.zeros(BIAS_PHASES) for p in nodes_used}
    cycle = (wave.time >= clean[-3]) & (wave.time < clean[-2])
    mean_gate = {p: float(np.mean(wave[f"v(xring.{first[p]})"][cycle])) for p in ("gp", "gn")}

    # kick plan: stage output, stage tails and starving gates, two sizes and both signs at
    # a few phases, and zero kicks for the floor. The starving gates settle through their
    # diodes and the starvers' gate area in about 3 cycles (gp), so they are read 16 cycles on.
    # The charges scale with the stages' width (4x the first ring's): at the first ring's sizes a
    # kick on tn moved the phase by no more than the run's floor at fast (3e-4 rad).
    kick_nodes = {"oa": (ring_node("oa"), 4e-15, KICK_AFTER), "tn": (ring_node("tn"), 0.8e-15, KICK_AFTER),
                  "tp": (ring_node("tp"), 0.8e-15, KICK_AFTER), "gn": (ring_node("gn"), 2e-15, GATE_AFTER),
                  "gp": (ring_node("gp"), 2e-15, GATE_AFTER)}

    def sweep(name, count):
        return [(name, (k + 0.5) / count, (-1) ** k) for k in range(count)]

    def repeat(name, phase):
        return [(name, phase, s) for s in (1, -1, 2, -2)]

    plans = [sweep("oa", 32) + repeat("oa", 0.15) + repeat("oa", 0.45)
             + [("oa", 0.3, 0), ("oa", 0.8, 0)] + sweep("gp", 4) + repeat("gp", 0.5)[2:],
             sweep("tn", 20) + sweep("tp", 12) + repeat("tn", 0.5) + [("tn", 0.25, 0)]
             + sweep("gn", 4) + repeat("gn", 0.5)[2:] + [("gn", 0.05, 0)]]
    schedules, kick_runs = [], []
    for index, plan in enumerate(plans):
        kicks, schedule, cycles = {}, [], 3
        for name, phase, size in plan:
            t = t0 + (cycles + phase) * period
            q = size * kick_nodes[name][1]
            after = kick_nodes[name][2]
            kicks.setdefault(kick_nodes[name][0], []).append((t, q))
            schedule.append((name, phase, t, q, after))
            cycles += after + 3
        stop = t0 + (cycles + 3) * period
        kick_runs.append((run, f"kick{index + 1}", "ring_tran.sp", ring_values(
            header, netlist, vdd, (band, vctrl), kicks, f"kick{index + 1}.txt", ["ck", ref_node],
            step, stop)))
        schedules.append(schedule)

    # the two kick runs side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, len(kick_runs))) as pool:
        kick_time = max(seconds for _, seconds in pool.map(lambda a: spice(*a), kick_runs))

    # device copies at the bias points, and the bias chain with the gates held
    device_lines, meters = [], []
    for k in range(BIAS_PHASES):
        for port in nodes_used:
            if port in ("vss",):
                continue
            device_lines.append(f"V{port}_{k} n_{port}_{k} 0 {samples[port][k]:.6f}")
        for name, dev in sorted(stage_devices.items()):
            def node(p):
                return "0" if p == "vss" else f"n_{p}_{k}"
            device_lines.append(f"{name}_{k} m_{name}_{k} {node(dev['g'])} {node(dev['s'])} "
                                f"{node(dev['b'])} {dev['model']} {dev['params']}")
            device_lines.append(f"Vm{name}_{k} m_{name}_{k} {node(dev['d'])} 0")
            meters.append(f"Vm{name}_{k}")
    for i, meter in enumerate(meters):
        device_lines.append(f"H{i} o{i + 1} {f'o{i}' if i else '0'} {meter} 1")
    spice(run, "stage", "stage_noise.sp", dict(
        HEADER=header, NETLIST=netlist, PHASES=BIAS_PHASES, DEVICES="\n".join(device_lines),
        OUT=f"o{len(meters)}", RAW="stage.raw"))
    bias_log, _ = spice(run, "bias", "bias_noise.sp", dict(
        HEADER=header, NETLIST=bias_netlist, BAND=band, VCTRL=f"{vctrl:.5f}",
        VB0=vdd * (band & 1), VB1=vdd * ((band >> 1) & 1), VB2=vdd * ((band >> 2) & 1),
        VGP=f"{mean_gate['gp']:.6f}", VGN=f"{mean_gate['gn']:.6f}",
        RAW_GP="bias_gp.raw", RAW_GN="bias_gn.raw", RAW_IB="bias_ib.raw"))

    # impulse sensitivity from the kicks
    responses, floor, linearity, repeats = [], [], {}, {}
    for index, schedule in enumerate(schedules):
        wave = read_wrdata(run / f"kick{index + 1}.txt")
        ck = crossings(wave.time, wave["v(ck)"], half, "rise", "ck")
        ref = crossings(wave.time, wave[f"v({ref_node})"], half, "rise", ref_node)
        starts = [t - KICK_STEPS * step / 2 for _, _, t, _, _ in schedule] + [math.inf]
        for k, (name, target, t, q, after) in enumerate(schedule):
            dphi, phase, _ = kick_response(ck, ref, starts[k], q, after, starts[k + 1])
            if q == 0:
                floor.append(abs(dphi))
            responses.append((name, phase, q, dphi))
            repeats.setdefault((name, target), []).append((q, dphi))
    repeats = {k: v for k, v in repeats.items() if sum(1 for q, _ in v if q != 0) > 1}
    isf_points = isf_table(responses)
    for (name, target), rows in repeats.items():
        values = [dphi / q for q, dphi in rows if q != 0]
        scale = np.max(np.abs(isf_points[name][1]))
        linearity[(name, target)] = (max(values) - min(values)) / scale
    grid = (np.arange(256) + 0.5) / 256
    isf = {n: periodic_interp(p, g, grid) for n, (p, g) in isf_points.items()}
    isf["ob"] = periodic_interp((isf_points["oa"][0] + 0.5) % 1, isf_points["oa"][1], grid)
    isf["vdd"] = isf["vss"] = np.zeros_like(grid)

    # DC checks: a steady current I into a node moves the frequency by mean(isf) I / 2 pi
    def window_frequency(edges):
        inside = edges[(edges > CHECK_CYCLES[0] / args.carrier)
                       & (edges < CHECK_CYCLES[1] / args.carrier)]
        if len(inside) < 10:
            raise FitError("DC check: too few ck edges in its window")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    base = window_frequency(free_ck)
    check_lines = []
    for port, current in CHECK_CURRENT.items():
        wave = read_wrdata(run / f"check_{port}.txt")
        shift = window_frequency(crossings(wave.time, wave["v(ck)"], half, "rise", "ck")) - base
        expected = np.mean(isf[port]) * current / (2 * np.pi)
        miss = shift / expected - 1
        check_lines.append(f"check {port} {current:.3e} A: {shift:.5e} Hz, isf {expected:.5e} Hz")
        if not abs(miss) <= CHECK_LIMIT:
            raise FitError(f"DC check on {port}: {current:g} A moved f by {shift:.4g} Hz, "
                           f"the kicks' sensitivity gives {expected:.4g} Hz")

    # stage devices: cyclostationary, four stages alike
    freqs, parts = device_noise(read_raw(run / "stage.raw"))
    offsets = np.array([int(np.argmin(np.abs(freqs - f))) for f in OFFSETS])
    if np.max(np.abs(freqs[offsets] / OFFSETS - 1)) > 1e-3:
        raise FitError("noise frequencies do not hold noise.f")
    white = int(np.argmin(np.abs(freqs - fring)))
    at_1m = int(np.argmin(np.abs(OFFSETS - 1e6)))
    bias_grid = np.arange(BIAS_PHASES) / BIAS_PHASES
    stage_rate = np.zeros(len(OFFSETS))
    device_rates = {}
    for name, dev in stage_devices.items():
        density = np.maximum(np.array([parts[f"{name}_{k}"] for k in range(BIAS_PHASES)]), 1e-40)
        on_grid = np.array([np.exp(periodic_interp(bias_grid, np.log(density[:, f]), grid))
                            for f in range(density.shape[1])]).T
        g = isf[dev["s"]] - isf[dev["d"]]
        rate = len(stage_instances) * phase_noise_cyclo(g, on_grid, offsets, white)
        device_rates[f"stage.{name}"] = rate
        stage_rate += rate

    # Bias-chain groups: the diode on gn is the starving reference. The mirrors are the devices
    # gated by gp or gn, the devices on the copy's path (its cascode), and the chain that biases
    # a cascode gate, followed through drains, sources and resistors. The rest is the V-to-I.
    ring_devices = mosfets(ring_elements)
    resistors = {e[0].lower(): (e[1], e[2]) for e in ring_elements
                 if e[0][0].lower() == "x" and len(e) > 4 and e[4].startswith("sky130_fd_pr__res")}
    gates = {first["gp"], first["gn"]}
    stops = gates | {"vdd", "vss"}
    reference = {n for n, d in ring_devices.items() if d["d"] == d["g"] == first["gn"]}
    mirrors = {n for n, d in ring_devices.items() if d["g"] in gates} - reference
    path_nets = {ring_devices[n][t] for n in mirrors for t in ("d", "s")} - stops
    frontier = set()
    for name, dev in ring_devices.items():
        if name not in mirrors | reference and {dev["d"], dev["s"]} & path_nets:
            mirrors.add(name)
            frontier.add(dev["g"])
    frontier -= stops
    seen = set()
    while frontier:
        net = frontier.pop()
        seen.add(net)
        ends = [(n, (d["d"], d["s"])) for n, d in ring_devices.items()] + list(resistors.items())
        for name, terminals in ends:
            if name in mirrors | reference or net not in terminals:
                continue
            mirrors.add(name)
            frontier |= set(terminals) - stops - seen
    groups = {"starve_ref": np.zeros(len(OFFSETS)), "mirrors": np.zeros(len(OFFSETS)),
              "vtoi": np.zeros(len(OFFSETS)), "bias_block_isf": np.zeros(len(OFFSETS))}
    for gate, raw in (("gp", "bias_gp.raw"), ("gn", "bias_gn.raw")):
        bfreqs, bparts = device_noise(read_raw(run / raw))
        if not np.array_equal(bfreqs, freqs):
            raise FitError(f"{raw}: frequencies differ from the stage noise run")
        for device, density in bparts.items():
            path = device.split(".")
            if path[0] == "xbias":
                group = "bias_block_isf"
            elif path[0] == "xring" and len(path) == 2:
                group = ("starve_ref" if path[1] in reference
                         else "mirrors" if path[1] in mirrors else "vtoi")
            else:
                continue
            rate = phase_noise_stationary(isf[gate], density, offsets, white)
            device_rates[f"{gate}.{device}"] = rate
            groups[group] += rate
    # The bias block's share is taken through the gates, not through a flat df/dib: the fixed
    # share's gate filter (about 64 kHz) takes most of it out above the filter's corner.
    _, ibparts = device_noise(read_raw(run / "bias_ib.raw"))
    ib = abs(fit_values(bias_log, ["ib"])["ib"])
    s_ib = sum(v for k, v in ibparts.items() if k.startswith("xbias."))[offsets]
    bias_block = groups["bias_block_isf"]
    dfdib = np.sqrt(bias_block / s_ib) / (2 * np.pi) * ib / fring
    bias_check = f"df/dib {dfdib[0]:.3f} at {OFFSETS[0]:g} Hz, {dfdib[at_1m]:.3f} at 1 MHz"

    # pump and R1
    pump = fit_values(pump_log, ["r1", "icp_on", "icp_off"])
    on = read_raw(run / "pump_on.raw")
    pfreqs = on["frequency"]
    off = read_raw(run / "pump_off.raw")
    s_on = on["onoise_spectrum"] ** 2
    s_off = off["onoise_spectrum"] ** 2
    reset_s = float(blocks["pfd.reset_s"][0]) if "pfd.reset_s" in blocks else 282e-12
    duty = reset_s * FREF
    pump_white = int(np.argmin(np.abs(pfreqs - 100e6)))
    cp = gated_pump_noise(duty, s_on, s_off, offsets, pump_white)
    kelvin = temp + 273.15
    r1_noise = 4 * BOLTZMANN * kelvin * pump["r1"]

    # output
    ring = {"stages": stage_rate, "starve_ref": groups["starve_ref"],
            "mirrors": groups["mirrors"], "vtoi": groups["vtoi"], "bias_block": bias_block}
    lines = [
        "# generated by benches/fit_noise.py: free-running ring, pump and R1 noise at one corner,",
        f"# {'extracted ring' if flat else 'schematic'}, a designer's estimate (impulse sensitivity from charge kicks times .noise",
        "# at the cycle's bias points); the model applies the loop. noise.ring is S_phi/2 in dB,",
        "# so it passes 0 dB at the lowest offsets where the loop holds the phase",
        f"# operating point from {op_source}; bias block through the gates, {bias_check};",
        f"# pump on-time {reset_s:.4g} s a reference cycle"
        + ("" if "pfd.reset_s" in blocks else " (pfd's least pulse at tt, no fit file)"),
        "noise.f = " + " ".join(f"{f:.6g}" for f in OFFSETS),
        f"noise.op = {band} {vctrl:.5f} {fring:.6g}",
    ]
    for name, rate in ring.items():
        lines.append(f"noise.ring.{name} = " + " ".join(f"{x:.3f}" for x in to_dbc(rate, OFFSETS)))
    lines.append("noise.cp = " + " ".join(f"{x:.4e}" for x in cp))
    lines.append(f"noise.r1 = {r1_noise:.4e}")
    (out / "params_noise.txt").write_text("\n".join(lines) + "\n")

    detail = [f"# corner {args.corner}, vdd {vdd}, temp {temp}, band {band}, vctrl {vctrl:.4f} V, "
              f"ring {fring / 1e6:.2f} MHz",
              f"# kick floor {max(floor) if floor else float('nan'):.3e} rad",
              "# isf rad/C: node rms dc max|.|"]
    for n in ("oa", "tn", "tp", "gn", "gp"):
        detail.append(f"isf {n} {np.sqrt(np.mean(isf[n] ** 2)):.4e} {np.mean(isf[n]):.4e} "
                      f"{np.max(np.abs(isf[n])):.4e}")
    detail += check_lines
    for (node, target), spread in sorted(linearity.items()):
        detail.append(f"linearity {node} {target:.2f} {spread:.4f}")
    for node, phase, q, dphi in responses:
        detail.append(f"kick {node} {phase:.4f} {q:.3e} {dphi:.5e}")
    for name, rate in sorted(device_rates.items()):
        ssb = rate[at_1m] / (2 * (2 * np.pi * OFFSETS[at_1m]) ** 2)
        detail.append(f"l1m {name} {10 * np.log10(ssb) if ssb > 0 else -999:.2f}")
    detail.append(f"ib {ib:.4e}")
    detail.append(f"pump r1 {pump['r1']:.4e} icp_on {pump['icp_on']:.4e} icp_off {pump['icp_off']:.4e}")
    (out / "noise_detail.txt").write_text("\n".join(detail) + "\n")

    print(f"fit_noise: corner {args.corner}: band {band}, vctrl {vctrl:.4f} V, "
          f"ring {fring / 1e6:.2f} MHz")
    for name, rate in ring.items():
        print(f"fit_noise: L(1 MHz) {name}: {to_dbc(rate, OFFSETS)[at_1m]:.1f} dBc/Hz")
    for line in check_lines:
        print(f"fit_noise: DC {line}")
    print(f"fit_noise: wall time {time.time() - start:.0f} s (kick runs {kick_time:.0f} s side by side)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, fit_blocks.FitError, MeasError, OSError) as err:
        print(f"fit_noise: {err}", file=sys.stderr)
        sys.exit(1)
