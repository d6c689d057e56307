#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.edges import MeasError, crossings, read_wrdata  # noqa: E402

DECKS = ROOT / "benches" / "fit"
CONFIG = ROOT / "signoff" / "urbel.toml"
LIMITS = ROOT / "signoff" / "urbel.limits.toml"
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
JOBS = 2                    # ngspice runs at a time, one thread each

# vctrl grid of the tuning curves (V), closed by the corner's vdd
RING_GRID = [0.0, 0.3, 0.45, 0.625, 0.8, 0.975, 1.15, 1.4]
RING_BANDS = 8
RING_EDGES = 4              # rising ck edges a window holds at its lowest expected frequency
RING_LEAST = 3              # fewer edges than this in a swinging window is an error
RING_SETTLE = 20e-9         # from each step (and from the start) to its window
RING_SETTLE_LOW = 26e-9     # the same below RING_LOW_V, where a step moves f the most
RING_LOW_V = 0.5
RING_F_LOW = 110e6          # below band 0 at 0 V at the slow corner (137 MHz measured)
RING_F_HIGH = 1.8e9         # above band 7 at vdd at the fast corner
RING_OP_VCTRL = 0.8         # every run starts here (operating point), then steps to vdd
RING_OP_HOLD = 2e-9
RING_PILOT_VCTRL = 0.3      # band 0 pilot point; band 7's is vdd
RING_PILOT_LOW = 0.85       # margins on the pilots' frequencies
RING_PILOT_HIGH = 1.1
RING_BAND_RATIO = 1.16      # frequency step from one band to the next
RING_STEPS = 50             # time steps a period at the band's highest frequency
RING_DFDIB_BAND = 4         # df/dib and ring.tc: band 4 at 0.8 V
RING_DFDIB_VCTRL = 0.8
RING_DFDIB_IADD = 1e-6      # test current added to ib (about 10 %)
RING_TC_TEMPS = (-40, 125)  # ring.tc at both ends of the range
RING_POLE_DV = 0.01         # vctrl step of the control-path pole, band 4 from 0.8 V
RING_POLE_AT = 40e-9        # after the tc window, which the reference run shares
RING_POLE_EDGE = 50e-12
RING_POLE_WINDOW = 60e-9    # about ten time constants of a 30 MHz pole
RING_POLE_TAU = (1e-12, 1e-7)
RING_POLE_MISFIT = 0.03     # largest rms misfit of the excess cycles, over their final value
RING_POLE_LEAST = 10        # edges after the step

CP_TRIM = 5
CP_VCTRL = 0.8
CP_VSTEP = 0.05

LF_FSTART = 1e3
LF_FSTOP = 1e8
LF_FIT_FMAX = 30e6          # above it the resistor's own distributed capacitance shows
LF_MISFIT = 0.05            # largest relative admittance error the fit may leave

PFD_PERIOD = 20e-9
PFD_SKIP = 1                # cycles left out at the start

MMD_FCK = 600e6
MMD_OLD = 12
MMD_NEW = 11                # 01100 -> 01011: three bits change, both directions
MMD_TRIG = 120e-9           # the word changes after the first fb edge past this
MMD_TSTOP = 205e-9          # one cycle of the new length after p = 2 old ones, at every corner

OUT_FCK = 600e6
OUT_TSTOP = 40e-9
OUT_EDGES = 8               # last OUT edges averaged

FREF = 50e6


class FitError(RuntimeError):
    """A run that failed or a value that could not be measured."""


# CORNER, HEADER, NETLIST

def read_corner(name, limits=LIMITS):
    with open(limits, "rb") as f:
        spec = tomllib.load(f)
    for corner in spec.get("corner", []):
        if corner["name"] == name:
            return corner
    names = " ".join(c["name"] for c in spec.get("corner", []))
    raise FitError(f"no corner {name!r} in {limits} (corners: {names})")


def header_text(corner, pdk_root):
    """Models, temperature and vdd for a corner, as signoff's header gives them."""
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}
    lib = f"{pdk_root}/sky130A/libs.tech/combined"
    lines = [f"* {corner['name']}"]
    for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
              "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {p}")
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    r, c = rescap.get(res, res), rescap.get(cap, cap)
    files += [f"rescap/res_{r}__cap_{c}.spice", f"rescap/res_{r}__cap_{c}__lin.spice"]
    for name in files:
        path = f"{lib}/{name}"
        if not os.path.isfile(path):
            raise FitError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def netlist_text(config=CONFIG):
    """Every leaf cell of the sign-off configuration's library: a cell with an extracted
    netlist in its own [[cell]] entry as drawn (make ring-netlist), the others as schematics."""
    with open(config, "rb") as f:
        settings = tomllib.load(f)
    library = settings.get("library", {})
    extracted = {c["name"]: c["extracted"] for c in settings.get("cell", []) if "extracted" in c}
    cells, pattern = library.get("cells"), library.get("schematic")
    if not cells or not pattern:
        raise FitError(f"{config}: no [library] cells and schematic")
    parts = []
    for cell in cells:
        path = ROOT / (extracted[cell] if cell in extracted else pattern.replace("{cell}", cell))
        if not path.is_file():
            raise FitError(f"cell missing: {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def write_header_netlist(corner_name, out, corner=None):
    """Header and cell netlist for a corner, for runs outside signoff (make model).

    The corner comes from the limits file by its name unless given as a dict.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FitError("PDK_ROOT is not set")
    if corner is None:
        corner = read_corner(corner_name)
    out.mkdir(parents=True, exist_ok=True)
    header, netlist = out / "header.spice", out / "cells.spice"
    header.write_text(header_text(corner, pdk_root))
    netlist.write_text(netlist_text())
    return header, netlist, corner


def read_header(path):
    """vdd and temperature from a header's .param vdd and .temp lines."""
    text = Path(path).read_text()
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    temp = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if not vdd or not temp:
        raise FitError(f"{path}: no .param vdd or .temp line")
    return float(vdd.group(1)), float(temp.group(1))


# DECKS AND RUNS

def fill(template, values, folder=DECKS):
    text = (folder / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise FitError(f"{template}: unfilled {' '.join(sorted(set(left)))}")
    return text


def run_failure(text, rc, marker="fit_done"):
    """Why an ngspice run failed, from its log and exit code, or None."""
    # the kit's ss models trip BSIM4's parameter check on long pfets ("Fatal: Pclm ... is
    # not positive"); ngspice carries on, as it does in the sign-off benches
    bad = [line for line in text.splitlines()
           if (re.match(r"\s*(error|fatal)", line, re.I)
               and not re.match(r"\s*fatal( error)?: (\w+ = \S+ is not positive|detected "
                                r"during BSIM4\S* parameter checking)", line, re.I))
           or "simulation(s) aborted" in line or "Timestep too small" in line]
    if bad:
        return bad[0].strip()
    if rc != 0:
        return f"exit {rc}"
    if marker not in text:
        return "no end marker"
    return None


def run_deck(folder, deck_text, name, marker="fit_done"):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    start = time.time()
    # ngspice's notes go to stderr and would split the echoed value lines if merged
    err = folder / f"{name}.err"
    with open(log, "w") as f, open(err, "w") as e:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=f,
                            stderr=e).returncode
    why = run_failure(log.read_text(errors="replace") + err.read_text(errors="replace"), rc,
                      marker)
    if why:
        raise FitError(f"{log}: ngspice run failed ({why})")
    return time.time() - start


def bits_volts(code, vdd, width=4):
    return [f"{vdd * (code >> i & 1):g}" for i in range(width)]


def read_table(path, names):
    """Columns of a wrdata file whose header must be exactly `names`; every value finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or [n.lower() for n in lines[0].split()] != names:
        got = lines[0].split() if lines else []
        raise MeasError(f"{path}: columns {' '.join(got)}, expected {' '.join(names)}")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise MeasError(f"{path}:{lineno}: not a number in {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise MeasError(f"{path}:{lineno}: bad row {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} rows, need at least 2")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}


def read_fitvals(log):
    """`fitval KEY INDEX VALUE` lines of a log, as {key: [(index, value), ...]}."""
    values = {}
    for lineno, line in enumerate(Path(log).read_text(errors="replace").splitlines(), 1):
        if not line.startswith("fitval"):
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            index, value = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasError(f"{log}:{lineno}: garbled value line {line.strip()!r}") from None
        if not (math.isfinite(index) and math.isfinite(value)):
            raise MeasError(f"{log}:{lineno}: non-finite value {line.strip()!r}")
        values.setdefault(fields[1], []).append((index, value))
    return values


def need(values, key, count, log):
    got = values.get(key, [])
    if len(got) != count:
        raise MeasError(f"{log}: {len(got)} values of {key}, expected {count}")
    return got


# RING

def ring_grid(vdd):
    return [v for v in RING_GRID if v < vdd - 0.05] + [vdd]


def ring_band_span(band, span=(RING_F_LOW, RING_F_HIGH)):
    """Frequencies that bound a band over vctrl, for its windows and its step ceiling.

    span holds band 0's lowest (at 0 V) and band 7's highest (at vdd) frequency: by
    default over all corners, or from the corner's pilot runs.
    """
    f_low = span[0] * RING_BAND_RATIO ** band
    f_high = span[1] / RING_BAND_RATIO ** (RING_BANDS - 1 - band)
    return f_low, f_high


def ring_span(f_low_pilot, f_high_pilot):
    """span from the pilots: band 0 at RING_PILOT_VCTRL and band 7 at vdd."""
    if not f_high_pilot > 0:
        raise MeasError("pilot: band 7 does not run at vdd")
    f_low = RING_F_LOW
    if f_low_pilot > 0:
        f_low = RING_PILOT_LOW * f_low_pilot / (1.0 + 0.8 * RING_PILOT_VCTRL)
    return f_low, RING_PILOT_HIGH * f_high_pilot


def ring_staircase(grid, band, span=(RING_F_LOW, RING_F_HIGH)):
    """PWL points of a staircase down the grid, and each step's counting window.

    The run starts at RING_OP_VCTRL, because the ring's operating point does not converge
    at 0.3 V nor, in bands 4 to 6, at vdd at the fast corner. The lowest frequency a step
    can have grows with vctrl about as (1 + 0.8 vctrl) up to 1.5 V, and its window holds
    RING_EDGES periods of it. The window opens RING_SETTLE after the step, RING_SETTLE_LOW at
    low vctrl, where a step of the grid moves the frequency by up to 17 %. The ring's
    frequency follows a step with a time constant of up to about 4.5 ns (slow corner), so
    a window must open more than four of them after its step.
    """
    f_low, _ = ring_band_span(band, span)
    points, windows = [(0.0, RING_OP_VCTRL), (RING_OP_HOLD, RING_OP_VCTRL)], []
    t = RING_OP_HOLD + 0.2e-9
    for v in sorted(grid, reverse=True):
        f_min = f_low * (1.0 + 0.8 * min(v, 1.5))
        t_start = t + (RING_SETTLE_LOW if v < RING_LOW_V else RING_SETTLE)
        t_end = t_start + RING_EDGES / f_min
        points += [(t, v), (t_end, v)]
        windows.append((v, t_start, t_end))
        t = t_end + 0.2e-9
    pwl = " ".join(f"{tp:.9e} {vp:.4f}" for tp, vp in points)
    return pwl, windows, t


def window_frequency(t, v, threshold, t0, t1, least=RING_LEAST):
    """Frequency from the rising crossings inside [t0, t1]; 0 where v does not cross.

    Some crossings, but fewer than `least`, mean the window was too short: an error.
    """
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasError(f"window {t0:.4e}..{t1:.4e} s holds fewer than 2 samples")
    tw, vw = t[inside], v[inside]
    if vw.max() < threshold or vw.min() >= threshold:
        return 0.0
    try:
        edges = crossings(tw, vw, threshold, "rise")
    except MeasError:
        edges = np.array([])
    if edges.size < least:
        raise MeasError(f"window {t0:.4e}..{t1:.4e} s: {edges.size} rising edges, "
                        f"need {least}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_curve(wave, windows, vdd):
    """{vctrl: f} over the windows, and the mean ib of the last window."""
    t, ck = wave.time, wave["v(ck)"]
    curve = {v: window_frequency(t, ck, vdd / 2, t0, t1) for v, t0, t1 in windows}
    _, t0, t1 = windows[-1]
    inside = (t >= t0) & (t <= t1)
    ib = float(np.mean(wave["i(vsib)"][inside]))
    return curve, ib


def ring_job(ctx, band, grid, iadd, name, span=(RING_F_LOW, RING_F_HIGH), temp=None):
    pwl, windows, tstop = ring_staircase(grid, band, span)
    _, f_high = ring_band_span(band, span)
    b = bits_volts(band, ctx["vdd"], 3)
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "BAND": band,
              "IADD": f"{iadd:.6e}", "STAIRS": pwl, "B0": b[0], "B1": b[1], "B2": b[2],
              "TEMP": "" if temp is None else f".temp {temp:g}",
              "TSTEP": "5p", "TSTOP": f"{tstop:.4e}",
              "TMAX": f"{1.0 / (RING_STEPS * f_high):.3e}", "WAVE": f"{name}.txt"}
    folder = ctx["out"] / name
    seconds = run_deck(folder, fill("ring.sp", values), name)
    curve, ib = ring_curve(read_wrdata(folder / f"{name}.txt"), windows, ctx["vdd"])
    return {"curve": curve, "ib": ib}, seconds


def ring_tc(f_nominal, f_cold, f_hot, t_cold, t_hot):
    """Relative frequency change per kelvin, over the nominal frequency."""
    if min(f_nominal, f_cold, f_hot) <= 0 or t_hot <= t_cold:
        raise MeasError(f"ring.tc: bad runs (f {f_cold:g} Hz at {t_cold:g} C, {f_hot:g} Hz "
                        f"at {t_hot:g} C)")
    return (f_hot - f_cold) / (f_nominal * (t_hot - t_cold))


def ring_dfdib(f0, ib0, f1, ib1):
    """Relative frequency change over relative ib change."""
    if min(f0, f1, ib0) <= 0 or ib1 == ib0:
        raise MeasError(f"dfdib: bad runs (f {f0:g} -> {f1:g} Hz, ib {ib0:g} -> {ib1:g} A)")
    return (f1 / f0 - 1.0) / (ib1 / ib0 - 1.0)


def excess_cycles(ref_edges, step_edges, t_step):
    """Cycles that the stepped run has gained on the reference, at each of its edges after t_step.

    Both runs are the same deck up to the step, so their edges before it must coincide.
    """
    ref, step = np.asarray(ref_edges, dtype=float), np.asarray(step_edges, dtype=float)
    early_ref, early_step = ref[ref < t_step], step[step < t_step]
    if early_ref.size < 4 or early_ref.size != early_step.size:
        raise MeasError(f"ring pole: {early_ref.size} reference and {early_step.size} stepped "
                        "edges before the step, need the same number and at least 4")
    if np.max(np.abs(early_ref - early_step)) > 1e-12:
        raise MeasError("ring pole: the two runs differ before the step")
    later = np.nonzero((step > t_step) & (step <= ref[-1]))[0]
    if later.size < RING_POLE_LEAST:
        raise MeasError(f"ring pole: {later.size} edges after the step, need {RING_POLE_LEAST}")
    t = step[later]
    return t, later - np.interp(t, ref, np.arange(ref.size))


def lag_integral(time, dv, tau):
    """Running integral of dv through a first-order lag of time constant tau (V s).

    dv is taken as linear between samples, for which the lag's update y = a y + u is exact.
    The recursion is summed in closed form over stretches of at most 500 tau, so that the
    weights exp(t / tau) stay finite.
    """
    h = np.diff(time)
    slope = np.diff(dv) / h
    decay = np.exp(-h / tau)
    kick = dv[1:] - slope * tau - decay * (dv[:-1] - slope * tau)
    lagged = np.zeros_like(dv)
    first = 1
    while first < len(time):
        last = max(int(np.searchsorted(time, time[first - 1] + 500 * tau, "right")), first + 1)
        last = min(last, len(time))
        weight = np.exp((time[first:last] - time[first - 1]) / tau)
        lagged[first:last] = (lagged[first - 1] + np.cumsum(kick[first - 1:last - 1] * weight)) / weight
        first = last
    return np.concatenate([[0.0], np.cumsum(0.5 * (lagged[1:] + lagged[:-1]) * h)])


def ring_pole(time, dv, ref_edges, step_edges, t_step, taus=RING_POLE_TAU):
    """First-order fit of the ring's frequency after a vctrl step, against a reference run.

    time and dv: the step in vctrl (stepped run less reference); the edges: rising ck
    crossings of both runs. The excess cycles are fitted as K times the integral of dv through
    a lag of time constant tau; tau by a search on its logarithm, K (Hz/V) by least squares.
    Returns the pole 1/(2 pi tau), K and the misfit (rms over the final excess).
    """
    time, dv = np.asarray(time, dtype=float), np.asarray(dv, dtype=float)
    if time.size < 3 or time.size != dv.size or np.any(np.diff(time) <= 0):
        raise MeasError("ring pole: the vctrl step is missing or its time axis is not ascending")
    t, excess = excess_cycles(ref_edges, step_edges, t_step)
    first = max(int(np.searchsorted(time, t_step)) - 1, 0)
    if np.any(np.abs(dv[:first + 1]) > 1e-6):
        raise MeasError("ring pole: vctrl moved before the step")
    time, dv = time[first:], dv[first:]
    if not abs(excess[-1]) > 1e-3:
        raise MeasError(f"ring pole: the step moved the ring by {excess[-1]:.2g} cycles")

    def misfit(log_tau):
        area = np.interp(t, time, lag_integral(time, dv, math.exp(log_tau)))
        gain = float(area @ excess / (area @ area))
        return float(np.sqrt(np.mean((excess - gain * area) ** 2))), gain

    logs = np.linspace(math.log(taus[0]), math.log(taus[1]), 61)
    errors = [misfit(x)[0] for x in logs]
    best = int(np.argmin(errors))
    if best == len(logs) - 1:
        raise MeasError(f"ring pole: slower than {1 / (2 * math.pi * taus[1]):.3g} Hz")
    low, high = logs[max(best - 1, 0)], logs[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    for _ in range(40):
        if misfit(a)[0] < misfit(b)[0]:
            high, b = b, a
            a = high - golden * (high - low)
        else:
            low, a = a, b
            b = low + golden * (high - low)
    log_tau = 0.5 * (low + high)
    error, gain = misfit(log_tau)
    relative = error / abs(excess[-1])
    if not gain > 0 or not relative < RING_POLE_MISFIT:
        raise MeasError(f"ring pole: gain {gain:.3g} Hz/V and misfit {relative:.3g}; the settling "
                        "is not a first-order lag")
    return {"pole_hz": 1 / (2 * math.pi * math.exp(log_tau)), "kvco": gain, "misfit": relative}


def pole_job(ctx, name, dv):
    """One run of the step deck: band 4 at 0.8 V from the operating point, dv at RING_POLE_AT.

    Its window before the step is the tc runs' window, which gives the nominal frequency.
    """
    band, v0 = RING_DFDIB_BAND, RING_DFDIB_VCTRL
    _, windows, _ = ring_staircase([v0], band)
    _, f_high = ring_band_span(band)
    if windows[0][2] >= RING_POLE_AT:
        raise FitError("ring pole: the step comes before the nominal window closes")
    b = bits_volts(band, ctx["vdd"], 3)
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "BAND": band, "DV": dv,
              "V0": f"{v0:.4f}", "V1": f"{v0 + dv:.4f}", "TSTEP": f"{RING_POLE_AT:.4e}",
              "TEDGE": f"{RING_POLE_AT + RING_POLE_EDGE:.4e}", "B0": b[0], "B1": b[1], "B2": b[2],
              "TSTOP": f"{RING_POLE_AT + RING_POLE_WINDOW:.4e}",
              "TMAX": f"{1.0 / (RING_STEPS * f_high):.3e}", "WAVE": f"{name}.txt"}
    folder = ctx["out"] / name
    seconds = run_deck(folder, fill("ring_step.sp", values), name)
    wave = read_wrdata(folder / f"{name}.txt")
    edges = crossings(wave.time, wave["v(ck)"], ctx["vdd"] / 2, "rise", f"{wave.path}: ck")
    _, t0, t1 = windows[0]
    return {"time": wave.time, "vctrl": wave["v(vctrl)"], "edges": edges,
            "f": window_frequency(wave.time, wave["v(ck)"], ctx["vdd"] / 2, t0, t1)}, seconds


def pole_params(ref, step):
    dv = step["vctrl"] - np.interp(step["time"], ref["time"], ref["vctrl"])
    return ring_pole(step["time"], dv, ref["edges"], step["edges"], RING_POLE_AT)


# CP

def cp_params(values, log, vdd):
    """Pump parameters from the cp deck's value lines.

    The compliance curves have the idle sweep (leakage and the clamp's shunt) taken off,
    so they hold the sources alone; the trim currents have the leakage taken off.
    """
    leak = need(values, "cp.leak", 1, log)[0][1]
    iup = sorted(need(values, "cp.iup", 16, log))
    idn = sorted(need(values, "cp.idn", 16, log))
    if [k for k, _ in iup] != list(range(16)) or [k for k, _ in idn] != list(range(16)):
        raise MeasError(f"{log}: trim indices are not 0..15")
    sweeps = {}
    for key in ("cp.i0_v", "cp.iup_v", "cp.idn_v"):
        pairs = values.get(key, [])
        if len(pairs) < 3:
            raise MeasError(f"{log}: {len(pairs)} points of {key}")
        sweeps[key] = np.array(pairs)
    grid = sweeps["cp.i0_v"][:, 0]
    for key, arr in sweeps.items():
        if arr.shape != sweeps["cp.i0_v"].shape or np.any(np.abs(arr[:, 0] - grid) > 1e-6):
            raise MeasError(f"{log}: {key} is not on the idle sweep's grid")
    if abs(grid[0]) > 1e-6 or abs(grid[-1] - vdd) >= CP_VSTEP or np.any(np.diff(grid) <= 0):
        raise MeasError(f"{log}: sweep grid {grid[0]:g}..{grid[-1]:g} V does not span 0..vdd")
    i0 = sweeps["cp.i0_v"][:, 1]
    taps = sorted(need(values, "cp.hold_v", 3, log))
    return {
        "cp.iup": [v - leak for _, v in iup],
        "cp.idn": [v + leak for _, v in idn],
        "cp.vgrid": list(grid),
        "cp.iup_v": list(sweeps["cp.iup_v"][:, 1] - i0),
        "cp.idn_v": list(sweeps["cp.idn_v"][:, 1] + i0),
        "cp.leak": [leak],
        "cp.hold_v": [v for _, v in taps],
        "cp.clamp_v": [need(values, "cp.clamp_v", 1, log)[0][1]],
    }


def cp_mismatch(grid, up, down, low, high):
    """Worst |up - down| over their mean at the grid's points within [low, high] (V).

    Three points at least must lie in the range, and every current there must be positive.
    """
    inside = [k for k, v in enumerate(grid) if low - 1e-6 <= v <= high + 1e-6]
    if len(inside) < 3:
        raise MeasError(f"cp: {len(inside)} sweep points in {low:g}..{high:g} V, need 3")
    worst = 0.0
    for k in inside:
        u, d = up[k], down[k]
        if not (math.isfinite(u) and math.isfinite(d) and u > 0 and d > 0):
            raise MeasError(f"cp: currents {u:g} and {d:g} A at {grid[k]:g} V")
        worst = max(worst, abs(u - d) / ((u + d) / 2))
    return worst


def cp_job(ctx):
    t = bits_volts(CP_TRIM, ctx["vdd"])
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "VCTRL": CP_VCTRL,
              "VSTEP": CP_VSTEP, "T0": t[0], "T1": t[1], "T2": t[2], "T3": t[3]}
    folder = ctx["out"] / "cp"
    seconds = run_deck(folder, fill("cp.sp", values), "cp")
    log = folder / "cp.log"
    return cp_params(read_fitvals(log), log, ctx["vdd"]), seconds


# LF

def lf_admittance(f, g, r1, c1, c2):
    s = 2j * np.pi * np.asarray(f)
    return g + s * c2 + s * c1 / (1 + s * r1 * c1)


def lf_fit(f, z, fmax=LF_FIT_FMAX):
    """R1, C1, C2 (and a shunt conductance) of C2 || (R1 + C1) from the impedance z(f).

    Gauss-Newton with a Levenberg damping on the logarithms of the four values, on the
    relative error of the admittance; started from the asymptotes (C1 + C2 at the lowest
    frequency, C2 and 1/R1 at the highest).
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    keep = f <= fmax
    if np.count_nonzero(keep) < 8:
        raise MeasError(f"lf: {np.count_nonzero(keep)} points below {fmax:g} Hz, need 8")
    f, y = f[keep], 1.0 / z[keep]
    w = 2 * np.pi * f
    c_total = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    r1 = 1.0 / max(y[-1].real, 1e-12)
    g = max(y[0].real, 1e-15)
    if not (c_total > c2 > 0 and r1 > 0):
        raise MeasError(f"lf: impedance does not look like C2 || (R1 + C1) "
                        f"(C at {f[0]:g} Hz {c_total:g} F, at {f[-1]:g} Hz {c2:g} F)")
    x = np.log([g, r1, c_total - c2, c2])

    def residual(x):
        e = lf_admittance(f, *np.exp(x)) / y - 1.0
        return np.concatenate([e.real, e.imag])

    damping = 1e-3
    r = residual(x)
    for _ in range(200):
        jac = np.empty((r.size, 4))
        for k in range(4):
            dx = np.zeros(4)
            dx[k] = 1e-6
            jac[:, k] = (residual(x + dx) - r) / 1e-6
        a = jac.T @ jac
        step = np.linalg.solve(a + damping * np.diag(np.diag(a) + 1e-12), -jac.T @ r)
        r_new = residual(x + step)
        if r_new @ r_new < r @ r:
            x, r, damping = x + step, r_new, damping / 3
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    g, r1, c1, c2 = np.exp(x)
    misfit = float(np.max(np.abs(lf_admittance(f, g, r1, c1, c2) / y - 1.0)))
    if not misfit < LF_MISFIT:
        raise MeasError(f"lf: fit leaves {misfit:.3g} relative error (limit {LF_MISFIT})")
    return {"lf.r1": r1, "lf.c1": c1, "lf.c2": c2, "g": g, "misfit": misfit}


def lf_job(ctx):
    t = bits_volts(CP_TRIM, ctx["vdd"])
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "FSTART": LF_FSTART,
              "FSTOP": LF_FSTOP, "WAVE": "lf.txt", "T0": t[0], "T1": t[1], "T2": t[2],
              "T3": t[3]}
    folder = ctx["out"] / "lf"
    seconds = run_deck(folder, fill("lf.sp", values), "lf")
    table = read_table(folder / "lf.txt", ["frequency", "zr", "zi"])
    return lf_fit(table["frequency"], table["zr"] + 1j * table["zi"]), seconds


# PFD

def next_after(edges, t, within):
    later = edges[(edges > t) & (edges <= t + within)]
    if later.size == 0:
        raise MeasError(f"no edge within {within:.3g} s after {t:.6e} s")
    return later[0]


def pfd_params(ref, up_rise, up_fall, dn_rise, dn_fall, skip=PFD_SKIP):
    """Ref-to-up delay and up/dn overlap, averaged over the ref edges after `skip`.

    Every counted ref edge must have an up and a dn pulse within half a period.
    """
    ref = np.asarray(ref)[skip:]
    if ref.size < 2:
        raise MeasError(f"pfd: {ref.size} ref edges after the first {skip}, need 2")
    half = PFD_PERIOD / 2
    delays, overlaps = [], []
    for t in ref:
        ur = next_after(up_rise, t - 0.2 * half, half)
        dr = next_after(dn_rise, t - 0.2 * half, half)
        uf = next_after(up_fall, ur, half)
        df = next_after(dn_fall, dr, half)
        delays.append(ur - t)
        overlaps.append(min(uf, df) - max(ur, dr))
    if min(delays) <= 0 or min(overlaps) <= 0:
        raise MeasError(f"pfd: delay {min(delays):.3g} s or overlap {min(overlaps):.3g} s "
                        "not positive")
    return {"pfd.delay_s": float(np.mean(delays)), "pfd.reset_s": float(np.mean(overlaps))}


def pfd_job(ctx):
    t = bits_volts(CP_TRIM, ctx["vdd"])
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "WAVE": "pfd.txt",
              "T0": t[0], "T1": t[1], "T2": t[2], "T3": t[3]}
    folder = ctx["out"] / "pfd"
    seconds = run_deck(folder, fill("pfd.sp", values), "pfd")
    wave = read_wrdata(folder / "pfd.txt")

    def edges(node, kind):
        return crossings(wave.time, wave[f"v({node})"], ctx["vdd"] / 2, kind,
                         name=f"{wave.path}: {node}")

    return pfd_params(edges("ref", "rise"), edges("up", "rise"), edges("up", "fall"),
                      edges("dn", "rise"), edges("dn", "fall")), seconds


# MMD AND OUT

def edge_delay(ck, late, period, count=None):
    """Mean time from each `late` edge's preceding ck edge to it (the last `count`).

    A delay must stay below 0.8 of the ck period, or the preceding edge may not be the one
    that caused it.
    """
    late = np.asarray(late)
    if count is not None:
        if late.size < count:
            raise MeasError(f"{late.size} edges, need {count}")
        late = late[-count:]
    delays = []
    for t in late:
        before = ck[ck < t]
        if before.size == 0:
            raise MeasError(f"no ck edge before {t:.6e} s")
        delays.append(t - before[-1])
    delays = np.array(delays)
    if delays.max() >= 0.8 * period:
        raise MeasError(f"delay {delays.max():.3g} s is not below 0.8 ck periods: "
                        "the causing edge is ambiguous")
    return float(delays.mean())


def mmd_latency(fb, change, tck, old, new):
    """Word-to-count latency p: the word that changes after fb edge k first sets the
    cycle from edge k+p to k+p+1. Cycles before it must have the old length, and the
    cycles from it on the new one (at least one of them)."""
    fb = np.asarray(fb)
    before = np.nonzero(fb < change)[0]
    if before.size < 2:
        raise MeasError("mmd: fewer than two fb edges before the word changed")
    k = before[-1]
    lengths = np.diff(fb[k - 1:]) / tck
    counts = np.rint(lengths).astype(int)
    if np.any(np.abs(lengths - counts) > 0.1):
        raise MeasError(f"mmd: fb cycles are not whole ck periods: {np.round(lengths, 3)}")
    if counts[0] != old:
        raise MeasError(f"mmd: cycle before the change has {counts[0]} periods, not {old}")
    after = counts[1:]
    hits = np.nonzero(after == new)[0]
    if hits.size == 0:
        raise MeasError(f"mmd: no cycle of {new} periods after the change: {after}")
    p = int(hits[0])
    if np.any(after[:p] != old) or np.any(after[p:] != new):
        raise MeasError(f"mmd: cycles after the change are not old then new: {after}")
    return p


def mmd_word_lines(old, new):
    lines = []
    for i in range(5):
        o, n = old >> i & 1, new >> i & 1
        source = "vdd" if o and n else "0" if not (o or n) else "qa" if n else "qba"
        lines.append(f"xb{i} {source} 0 0 vdd vdd p{i} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def mmd_job(ctx):
    stdcells = os.path.expandvars(STDCELLS)
    if not os.path.isfile(stdcells):
        raise FitError(f"standard cells missing: {stdcells}")
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "STDCELLS": stdcells,
              "FCK": f"{MMD_FCK:g}", "OLD": MMD_OLD, "NEW": MMD_NEW, "TTRIG": f"{MMD_TRIG:g}",
              "WORD": mmd_word_lines(MMD_OLD, MMD_NEW), "TSTOP": f"{MMD_TSTOP:g}",
              "WAVE": "mmd.txt"}
    folder = ctx["out"] / "mmd"
    seconds = run_deck(folder, fill("mmd.sp", values), "mmd")
    wave = read_wrdata(folder / "mmd.txt")
    th = ctx["vdd"] / 2
    ck = crossings(wave.time, wave["v(ck)"], th, "rise", name=f"{wave.path}: ck")
    fb = crossings(wave.time, wave["v(fb)"], th, "rise", name=f"{wave.path}: fb")
    change = min(crossings(wave.time, wave[f"v(p{i})"], th, "both", name=f"{wave.path}: p{i}")
                 [-1] for i in range(5) if (MMD_OLD ^ MMD_NEW) >> i & 1)
    tck = 1.0 / MMD_FCK
    p = mmd_latency(fb, change, tck, MMD_OLD, MMD_NEW)
    settled = fb[fb > change - 1.5 * MMD_OLD * tck]
    return {"mmd.delay_s": edge_delay(ck, settled, tck), "mmd.p": p}, seconds


def out_job(ctx):
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "FCK": f"{OUT_FCK:g}",
              "TSTOP": f"{OUT_TSTOP:g}", "WAVE": "out.txt"}
    folder = ctx["out"] / "out"
    seconds = run_deck(folder, fill("out.sp", values), "out")
    wave = read_wrdata(folder / "out.txt")
    th = ctx["vdd"] / 2
    ck = crossings(wave.time, wave["v(ck)"], th, "rise", name=f"{wave.path}: ck")
    out = crossings(wave.time, wave["v(out)"], th, "rise", name=f"{wave.path}: out")
    tck = 1.0 / OUT_FCK
    last = out[-OUT_EDGES:]
    if out.size < OUT_EDGES or np.any(np.abs(np.diff(last) / tck - 1.0) > 0.05):
        raise MeasError(f"out: the last {OUT_EDGES} OUT edges do not follow ck")
    return {"out.delay_s": edge_delay(ck, last, tck)}, seconds


# PARAMETER FILE

def format_values(values):
    return " ".join(f"{v:.6g}" for v in values)


def params_text(corner, vdd, temp, params, sources=()):
    lines = ["# generated by benches/fit_blocks.py from transistor runs of the cells, each drawn "
             "cell as extracted and the others as schematics; do not edit"]
    lines += [f"# {source}" for source in sources]
    lines += [f"corner = {corner}", f"vdd = {vdd:g}", f"temp = {temp:g}", f"fref = {FREF:g}"]
    for key, values in params.items():
        if isinstance(values, str):
            lines.append(f"# {key}: {values}")
            continue
        values = list(values) if np.ndim(values) else [values]
        if not values or not all(math.isfinite(v) for v in values):
            raise FitError(f"{key}: missing or non-finite value {values}")
        lines.append(f"{key} = {format_values(values)}")
    return "\n".join(lines) + "\n"


BLOCKS = ("tables", "tc", "pole", "dfdib", "cp", "lf", "pfd", "mmd", "out")
RING_PARTS = ("tables", "dfdib", "tc")    # what "ring" stands for


def fit(ctx, blocks, workers=None, bands=range(RING_BANDS)):
    """Run every block's deck, `workers` (default JOBS) at a time, and gather the parameters.

    The ring's parts are its tuning tables (of `bands`), its temperature coefficient (tc),
    its control-path pole and df/dib; "ring" stands for the tables, df/dib and tc. Two
    short pilot runs of the ring come first; they bound the corner's frequencies, so the
    tuning runs (queued once the pilots are in) get windows and step ceilings that fit the
    corner. The tables, the longest runs, are queued first, then the rest from the longest.
    The first failure cancels the runs not yet started.
    """
    blocks = set(blocks)
    if "ring" in blocks:
        blocks = (blocks - {"ring"}) | set(RING_PARTS)
    bands = sorted(set(bands))
    if not bands or not set(bands) <= set(range(RING_BANDS)):
        raise FitError(f"bands {bands}: not a set of 0..{RING_BANDS - 1}")
    grid = ring_grid(ctx["vdd"])
    band, vctrl = RING_DFDIB_BAND, RING_DFDIB_VCTRL
    jobs = {}
    if "tables" in blocks:
        jobs["pilot_b7"] = (ring_job, (ctx, RING_BANDS - 1, [ctx["vdd"]], 0.0, "pilot_b7"))
        jobs["pilot_b0"] = (ring_job, (ctx, 0, [RING_PILOT_VCTRL], 0.0, "pilot_b0"))
    early = list(jobs)
    if "pole" in blocks or "tc" in blocks:
        jobs["pole_ref"] = (pole_job, (ctx, "pole_ref", 0.0))
    if "pole" in blocks:
        jobs["pole_step"] = (pole_job, (ctx, "pole_step", RING_POLE_DV))
    if "mmd" in blocks:
        jobs["mmd"] = (mmd_job, (ctx,))
    if "dfdib" in blocks:
        for name, iadd in (("ring_ib0", 0.0), ("ring_ib1", RING_DFDIB_IADD)):
            jobs[name] = (ring_job, (ctx, band, [vctrl], iadd, name))
    if "tc" in blocks:
        for name, temp in zip(("ring_cold", "ring_hot"), RING_TC_TEMPS):
            jobs[name] = (ring_job, (ctx, band, [vctrl], 0.0, name, (RING_F_LOW, RING_F_HIGH),
                                     temp))
    for block, job in (("pfd", pfd_job), ("cp", cp_job), ("out", out_job), ("lf", lf_job)):
        if block in blocks:
            jobs[block] = (job, (ctx,))

    results, failures, futures, seen = {}, [], {}, set()

    def collect(future):
        name = futures[future]
        if future in seen or future.cancelled():
            return
        seen.add(future)
        try:
            results[name], seconds = future.result()
            print(f"fit: {name} done in {seconds:.0f} s", flush=True)
        except (FitError, MeasError, OSError) as error:
            failures.append(f"{name}: {error}")
            print(f"fit: {name} FAILED: {error}", file=sys.stderr, flush=True)
            for other in futures:
                other.cancel()

    def submit(names):
        for name in names:
            job, args = jobs[name]
            futures[pool.submit(job, *args)] = name

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or JOBS) as pool:
        submit(early)
        if "tables" in blocks:
            pilots = [f for f, n in futures.items() if n.startswith("pilot")]
            for future in pilots:
                collect(future)
            if not failures:
                try:
                    span = ring_span(results["pilot_b0"]["curve"][RING_PILOT_VCTRL],
                                     results["pilot_b7"]["curve"][ctx["vdd"]])
                except MeasError as error:
                    failures.append(str(error))
                    span = None
                for b in reversed(bands) if span else ():
                    name = f"ring_b{b}"
                    futures[pool.submit(ring_job, ctx, b, grid, 0.0, name, span)] = name
        if not failures:
            submit([name for name in jobs if name not in early])
        for future in concurrent.futures.as_completed(list(futures)):
            collect(future)
    if failures:
        raise FitError("; ".join(failures))

    params = {}
    if "tables" in blocks:
        params["ring.vctrl"] = grid
        stopped = []
        for b in bands:
            curve = results[f"ring_b{b}"]["curve"]
            params[f"ring.f.b{b}"] = [curve[v] for v in grid]
            stopped += [f"b{b} at {v:g} V" for v in grid if curve[v] == 0.0]
        if stopped:
            params["ring.stopped"] = ("ck does not swing (written as 0 Hz): "
                                      + ", ".join(stopped))
    if "dfdib" in blocks:
        r0, r1 = results["ring_ib0"], results["ring_ib1"]
        f0, f1 = r0["curve"][vctrl], r1["curve"][vctrl]
        params["ring.dfdib"] = ring_dfdib(f0, r0["ib"], f1, r1["ib"])
        params["ring.ib"] = (f"ib {r0['ib']:.4g} A from the bias block, "
                             f"{r1['ib']:.4g} A with the test current")
    if "tc" in blocks:
        nominal = results["pole_ref"]["f"]
        cold = results["ring_cold"]["curve"][vctrl]
        hot = results["ring_hot"]["curve"][vctrl]
        params["ring.tc"] = ring_tc(nominal, cold, hot, *RING_TC_TEMPS)
        params["ring.tc_note"] = (f"band {band} at {vctrl:g} V: {cold:.6g} Hz at "
                                  f"{RING_TC_TEMPS[0]} C, {nominal:.6g} Hz here, {hot:.6g} Hz at "
                                  f"{RING_TC_TEMPS[1]} C, bias block included")
    if "pole" in blocks:
        pole = pole_params(results["pole_ref"], results["pole_step"])
        params["ring.pole_hz"] = pole["pole_hz"]
        params["ring.pole_note"] = (f"band {band}, vctrl {vctrl:g} V stepped by "
                                    f"{RING_POLE_DV * 1e3:g} mV: gain {pole['kvco']:.4g} Hz/V, "
                                    f"misfit {pole['misfit']:.2%} of the final excess cycles")
    if "cp" in blocks:
        params.update(results["cp"])
    if "lf" in blocks:
        lf = results["lf"]
        params.update({k: lf[k] for k in ("lf.r1", "lf.c1", "lf.c2")})
        params["lf.note"] = (f"vctrl node with the idle pump, ring input and wire (shunt "
                             f"{lf['g']:.3g} S, largest admittance error {lf['misfit']:.2%} "
                             f"up to {LF_FIT_FMAX:g} Hz)")
    for block in ("pfd", "mmd", "out"):
        if block in blocks:
            params.update(results[block])
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the loop's blocks on transistors and write the model's "
                    "parameter file DIR/params_blocks.txt.")
    parser.add_argument("--out", required=True, type=Path, help="run folder DIR")
    parser.add_argument("--header", type=Path, help="models, .temp and .param vdd")
    parser.add_argument("--netlist", type=Path, help="every cell's subcircuit")
    parser.add_argument("--corner", help="build header and netlist for this corner of "
                        "signoff/urbel.limits.toml (outside signoff)")
    parser.add_argument("--only", default="tables,tc,pole,cp,lf,pfd,mmd,out",
                        help="comma-separated parts: " + ", ".join(BLOCKS) + ", or ring for "
                        + ", ".join(RING_PARTS) + " (default: what the model uses)")
    parser.add_argument("--bands", default=",".join(str(b) for b in range(RING_BANDS)),
                        help="comma-separated bands of the tuning tables (default all)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, 9),
                        help=f"ngspice runs at a time (default {JOBS})")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "params_blocks.txt").unlink(missing_ok=True)
    header = os.environ.get("SIGNOFF_HEADER") or args.header
    netlist = os.environ.get("SIGNOFF_NETLIST") or args.netlist
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    try:
        if not (header and netlist):
            if not args.corner:
                raise FitError("give --header and --netlist, or --corner, outside signoff")
            header, netlist, _ = write_header_netlist(args.corner, out)
        header, netlist = Path(header).resolve(), Path(netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise FitError(f"{path}: no such file")
        vdd, temp = read_header(header)
        if not corner:
            raise FitError("no corner name: give --corner")
        blocks = set(args.only.split(","))
        unknown = blocks - set(BLOCKS) - {"ring"}
        if unknown:
            raise FitError(f"unknown blocks {' '.join(sorted(unknown))}")
        try:
            bands = [int(b) for b in args.bands.split(",")]
        except ValueError:
            raise FitError(f"--bands {args.bands}: not a list of integers") from None
        start = time.time()
        ctx = {"header": header, "netlist": netlist, "vdd": vdd, "out": out}
        params = fit(ctx, blocks, args.jobs, bands)
        sources = [f"header {header}", f"netlist {netlist}"]
        (out / "params_blocks.txt").write_text(params_text(corner, vdd, temp, params, sources))
    except (FitError, MeasError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(f"fit: wrote {out / 'params_blocks.txt'} in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
