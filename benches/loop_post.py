#!/usr/bin/env python3
"""Post script of the loop bench: the lock figures from the run's waveform.

Reads loop_wave.txt, written by the deck with `set wr_singlescale`, `set wr_vecnames`
and `wrdata loop_wave.txt v(ref) v(fb) v(ck) v(out) v(req) [v(vctrl) or vctrl]`. The file is
taken from $SIGNOFF_DIR when that is set (signoff starts post scripts in the project's
root), else from the current folder (the run folder), unless --wave names it.
Edges are crossings of vdd/2, vdd from $SIGNOFF_VDD (required).

The run's own deck states the bench's arguments: tstop is the second field of its `tran`
line, and fref, ratio and carrier come from its `.param` lines. The deck is run.sp beside the
waveform (signoff's copy of the deck in the run folder), or the file --deck names. The
options of the same names serve decks that do not state a value; one given for a value the
deck states must equal it. A value found nowhere is an error.

Nets: ring v(ck), reference v(ref), feedback v(fb), output v(out), swallow request
v(req) (a toggle: both of its edges are requests). Definitions in meas/loop.py.

Printed figures (name = number):
  freq_error_ppm          |least-squares ring frequency error| against ratio * fref,
                          ring rising edges over the last 2 us
  phase_window_ns         largest |t_fb - t_ref| over reference rising edges in the last
                          1 us (reference edges closer than half a reference period to
                          the end are left out, so each has its nearest fb edge in the data)
  tie_pp_ns               peak-to-peak TIE of OUT rising edges against the carrier, last 2 us
  swallows                edges swallowed at OUT, last 2 us (ring period from the same
                          least-squares fit)
  swallow_miscount        |swallows - requests| over the last 2 us moved to request boundaries
informational:
  freq_error_signed_ppm   the signed frequency error
  requests                request toggles counted by swallow_miscount
  initial_phase_error_ns  t_fb - t_ref at the first reference rising edge (positive: fb lags)

--plot FILE writes a PNG of the lock transient: v(vctrl) (or vctrl) when the file has it, the
per-cycle phase error t_fb - t_ref, and the TIE at OUT (from the first OUT edge),
against time, with the figures' windows shaded.
Exits non-zero with a message on any error.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import (  # noqa: E402
    MeasError, freq_error_ppm, ls_period, phase_errors, phase_window_ns, read_wrdata,
    swallow_count, swallows, tie, tie_pp_ns, wave_edges,
)

WAVE = "loop_wave.txt"
DECK = "run.sp"
WIN_LONG = 2e-6    # frequency error, TIE, swallows
WIN_PHASE = 1e-6   # phase window


def positive(text):
    x = float(text)
    if not x > 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text}")
    return x


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def spice_number(text, where):
    """A SPICE number with an optional scale suffix (2.6u, 50e6, 600meg)."""
    m = NUMBER.match(text.strip().lower())
    if not m:
        raise MeasError(f"{where}: not a number: {text!r}")
    value = float(m.group(1)) * SCALE.get(m.group(2), 1.0)
    if not math.isfinite(value):
        raise MeasError(f"{where}: not finite: {text!r}")
    return value


def deck_arguments(path, names=("fref", "ratio", "carrier")):
    """tstop from the deck's one `tran` line and the named values from its `.param` lines."""
    with open(path, "r", encoding="ascii", errors="replace") as f:
        lines = f.read().splitlines()
    # continuation lines joined to the card they continue
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    found = {}
    trans = [c for c in cards if re.match(r"^\s*\.?tran\s", c, re.IGNORECASE)]
    if len(trans) > 1:
        raise MeasError(f"{path}: {len(trans)} tran lines, expected one")
    if trans:
        fields = trans[0].split()
        if len(fields) < 3:
            raise MeasError(f"{path}: tran line without tstop: {trans[0].strip()!r}")
        found["tstop"] = spice_number(fields[2], f"{path}: tran tstop")
    for card in cards:
        if not re.match(r"^\s*\.param\s", card, re.IGNORECASE):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", card):
            name = name.lower()
            if name not in names:
                continue
            x = spice_number(value, f"{path}: .param {name}")
            if name in found and found[name] != x:
                raise MeasError(f"{path}: .param {name} set twice ({found[name]:g}, {x:g})")
            found[name] = x
    return found


def bench_arguments(deck_path, given):
    """The deck's values where it states them, checked against the options; else the options."""
    found = deck_arguments(deck_path) if deck_path and os.path.isfile(deck_path) else {}
    out = {}
    for name in ("fref", "ratio", "carrier", "tstop"):
        deck_value, option = found.get(name), given.get(name)
        if deck_value is not None and option is not None and \
                abs(deck_value - option) > 1e-9 * abs(deck_value):
            raise MeasError(f"--{name} {option:g} differs from the deck's {deck_value:g} "
                            f"({deck_path})")
        value = deck_value if deck_value is not None else option
        if value is None:
            raise MeasError(f"no {name}: neither the deck ({deck_path}) nor --{name} gives it")
        if not value > 0:
            raise MeasError(f"{name} must be positive: {value:g}")
        out[name] = value
    return out


def measure(wave, fref, ratio, carrier, tstop, vth):
    t_end = wave.time[-1]
    if t_end < tstop - 1e-12:
        raise MeasError(f"{wave.path}: ends at {t_end:.6e} s, before tstop {tstop:.6e} s")
    if wave.time[0] > tstop - WIN_LONG:
        raise MeasError(f"{wave.path}: starts at {wave.time[0]:.6e} s, after the 2 us window")
    ref = wave_edges(wave, "v(ref)", vth, "rise")
    fb = wave_edges(wave, "v(fb)", vth, "rise")
    ck = wave_edges(wave, "v(ck)", vth, "rise")
    out = wave_edges(wave, "v(out)", vth, "rise")
    req = wave_edges(wave, "v(req)", vth, "both")

    t0 = tstop - WIN_LONG
    f_err = freq_error_ppm(ck, t0, tstop, ratio * fref)
    t_ring = ls_period(ck, t0, tstop)
    count = swallow_count(out, req, t0, tstop, t_ring)
    figures = {
        "freq_error_ppm": abs(f_err),
        "phase_window_ns": phase_window_ns(ref, fb, tstop - WIN_PHASE,
                                           min(tstop, t_end) - 0.5 / fref),
        "tie_pp_ns": tie_pp_ns(out, t0, tstop, carrier),
        "swallows": swallows(out, t0, tstop, t_ring),
        "swallow_miscount": count.miscount,
        "freq_error_signed_ppm": f_err,
        "requests": count.requests,
        "initial_phase_error_ns": phase_errors(ref, fb, ref[0], ref[0] + 0.5 / fref)[1][0] * 1e9,
    }
    return figures, (ref, fb, out)


def plot(path, wave, edges, fref, carrier, tstop):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref, fb, out = edges
    # the filter voltage, as v(vctrl) or as a vector named vctrl (the loop deck's `let`)
    vname = next((c for c in ("v(vctrl)", "vctrl") if c in wave), None)
    has_vctrl = vname is not None
    n = 3 if has_vctrl else 2
    fig, axes = plt.subplots(n, 1, sharex=True, figsize=(8, 5), dpi=100)
    ax = list(axes)
    if has_vctrl:
        a = ax.pop(0)
        a.plot(wave.time * 1e6, wave[vname], lw=0.8)
        a.set_ylabel("vctrl (V)")
        a.set_title("lock transient")
    else:
        ax[0].set_title("lock transient (no v(vctrl) in the waveform)")
    t_ref, err = phase_errors(ref, fb, ref[0], wave.time[-1] - 0.5 / fref)
    ax[0].plot(t_ref * 1e6, err * 1e9, ".-", ms=2, lw=0.6)
    ax[0].set_ylabel("fb - ref (ns)")
    t_out, e = tie(out, out[0], out[-1], carrier)
    ax[1].plot(t_out * 1e6, e * 1e9, lw=0.6)
    ax[1].set_ylabel("TIE at OUT (ns)")
    ax[1].set_xlabel("time (us)")
    # the windows of the figures
    ax[0].axvspan((tstop - WIN_PHASE) * 1e6, tstop * 1e6, color="0.9", zorder=0)
    ax[1].axvspan((tstop - WIN_LONG) * 1e6, tstop * 1e6, color="0.9", zorder=0)
    for a in axes:
        a.grid(True, lw=0.3)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--fref", type=positive, help="reference frequency, Hz")
    ap.add_argument("--ratio", type=positive, help="ring frequency / fref")
    ap.add_argument("--carrier", type=positive, help="carrier frequency, Hz")
    ap.add_argument("--tstop", type=positive, help="end of the transient, s")
    ap.add_argument("--wave", help="waveform file (default: loop_wave.txt, see above)")
    ap.add_argument("--deck", help="the run's deck (default: run.sp beside the waveform)")
    ap.add_argument("--plot", metavar="FILE", help="write a PNG of the lock transient")
    args = ap.parse_args(argv)
    try:
        vdd_text = os.environ.get("SIGNOFF_VDD")
        if not vdd_text:
            raise MeasError("SIGNOFF_VDD is not set: the threshold vdd/2 needs it")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise MeasError(f"SIGNOFF_VDD is not a number: {vdd_text!r}") from None
        if not vdd > 0:
            raise MeasError(f"SIGNOFF_VDD must be positive: {vdd_text!r}")
        if args.wave:
            wave_path = args.wave
        elif os.environ.get("SIGNOFF_DIR"):
            wave_path = os.path.join(os.environ["SIGNOFF_DIR"], WAVE)
        else:
            wave_path = WAVE
        deck_path = args.deck or os.path.join(os.path.dirname(wave_path), DECK)
        if args.deck and not os.path.isfile(args.deck):
            raise MeasError(f"{args.deck}: no such file")
        given = {"fref": args.fref, "ratio": args.ratio, "carrier": args.carrier,
                 "tstop": args.tstop}
        bench = bench_arguments(deck_path, given)
        if bench["tstop"] <= WIN_LONG:
            raise MeasError(f"tstop {bench['tstop']:g} s leaves no 2 us window")
        wave = read_wrdata(wave_path)
        figures, edges = measure(wave, bench["fref"], bench["ratio"], bench["carrier"],
                                 bench["tstop"], vdd / 2)
        if args.plot:
            plot(args.plot, wave, edges, bench["fref"], bench["carrier"], bench["tstop"])
    except (MeasError, OSError) as exc:
        print(f"loop_post: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
