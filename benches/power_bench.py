#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fit_blocks import FitError, write_header_netlist  # noqa: E402
from jitter_bench import JITTER_CODES  # noqa: E402
from meas.edges import MeasError, crossings, read_wrdata  # noqa: E402
from meas.power import (  # noqa: E402
    fm_amplitude, lock_figures, mean_power, mean_value, spur_dbc, tone_amplitude,
)
from model_bench import (  # noqa: E402
    DIVIDERS, BenchError, early_edges, regular_start, run_ngspice, say, set_param, times_line,
    write_start,
)

POWER_DECK = ROOT / "benches" / "power.sp"
PUSH_DECK = ROOT / "benches" / "push.sp"
CORE = ROOT / "spice" / "urbel_core.sp"

CARRIER = 700e6
TREF = 20e-9

# PRESET
# vctrl of the 700 MHz lock on the jitter bench's band and trim, the mean over the last 100 ns
# of a 300 ns run of this bench at tt. The filter's C1 node starts at the same voltage, since
# the pump's mean current is zero in lock.
LOCK_VCTRL = {"tt": 0.582}

# RUN
# The window opens on the first REF edge after SETTLE and holds WINDOW_CYCLES reference cycles.
# Lock there means ck within LOCK_PPM of 700 MHz, which moves the power by less than 0.1 %,
# and every fb edge within LOCK_NS of its REF edge (the agree bench's lock window).
FIRST_EDGES_STOP = 60e-9
SETTLE = 80e-9
WINDOW_CYCLES = 5
LOCK_PPM = 1000
LOCK_NS = 1.0

# SUPPLY BRANCHES
# Each block's instance, its sense source (names as in the deck, lowercased) and the voltage
# across its load. The filter's source sits in its ground return, so its power is taken from
# vctrl.
BLOCKS = (("bias", "xbias", "vbias", "v(vdd)"), ("pfd", "xpfd", "vpfd", "v(vdd)"),
          ("cp", "xcp", "vcp", "v(vdd)"), ("lf", "xlf", "vlf", "v(vctrl)"),
          ("ring", "xring", "vring", "v(vdd)"), ("mmd", "xmmd", "vmmd", "v(vdd)"),
          ("div2", "xdiv2", "vdiv2", "v(vdd)"), ("sel", "xsel", "vsel", "v(vdd)"),
          ("spine", "xspn", "vspine", "v(vdd)"))
SUPPLY_NETS = re.compile(r"^(0|vdd_\w+|vss_\w+)$")

# PUSH
PUSH_START = 20e-9
PUSH_CYCLES = 2


# WIRING CHECK

def elements(text, source):
    """Instance and capacitor lines of a netlist: name -> (nodes, cell or value).

    Continuation lines are joined and comments dropped; a name given twice fails.
    """
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "xXcC":
            continue
        name = fields[0].lower()
        if len(fields) < 3:
            raise BenchError(f"{source}: short line {line.strip()!r}")
        if name in found:
            raise BenchError(f"{source}: {name} given twice")
        found[name] = ([n.lower() for n in fields[1:-1]], fields[-1].lower())
    return found


def core_elements(text):
    """The elements between .subckt urbel_core and .ends, with the subcircuit's port list."""
    m = re.search(r"^\.subckt urbel_core(.*?)$(.*?)^\.ends", re.sub(r"\n\+", " ", text),
                  flags=re.M | re.S | re.I)
    if not m:
        raise BenchError("spice/urbel_core.sp: no .subckt urbel_core ... .ends")
    return m.group(1).split(), elements(m.group(2), "spice/urbel_core.sp")


def check_wiring(deck, core):
    """The deck's core instances and wire loads against urbel_core's, apart from supply nets.

    Every element of the core must appear in the deck under its own name with the same cell
    or value and the same nets, where a core net vdd or vss may be any supply net of the deck
    (0, vdd_NAME or vss_NAME). Every vdd pin of a block has a net of its own, so that no two
    blocks share a sense source.
    """
    _, want = core_elements(core)
    have = elements(deck, "benches/power.sp")
    supplies = {}
    for name, (nets, cell) in want.items():
        if name not in have:
            raise BenchError(f"benches/power.sp: no {name} of urbel_core")
        got_nets, got_cell = have[name]
        if got_cell != cell or len(got_nets) != len(nets):
            raise BenchError(f"benches/power.sp: {name} is {got_cell} on {len(got_nets)} nets, "
                             f"urbel_core has {cell} on {len(nets)}")
        for k, (a, b) in enumerate(zip(nets, got_nets)):
            if a in ("vdd", "vss"):
                if not SUPPLY_NETS.match(b) or (a == "vdd") != b.startswith("vdd_"):
                    raise BenchError(f"benches/power.sp: {name} pin {k + 1} on {b}, not a "
                                     f"{a} supply net")
                if a == "vdd":
                    if b in supplies:
                        raise BenchError(f"benches/power.sp: {name} and {supplies[b]} share {b}")
                    supplies[b] = name
            elif a != b:
                raise BenchError(f"benches/power.sp: {name} pin {k + 1} on {b}, urbel_core on {a}")
    return supplies


def check_branches(deck, core):
    """Each block's sense source runs from the cell's vdd to the block's own vdd pin (the
    filter's from its vss pin to ground), so each figure is the block it is printed as."""
    _, want = core_elements(core)
    have = elements(deck, "benches/power.sp")
    sources = {}
    for line in re.sub(r"\n\+", " ", deck).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 4 and fields[0][0] in "vV":
            sources[fields[0].lower()] = (fields[1].lower(), fields[2].lower(), fields[3])
    for block, instance, source, _ in BLOCKS:
        if instance not in want or instance not in have:
            raise BenchError(f"no {instance} for block {block}")
        nets = want[instance][0]
        pin = "vdd" if "vdd" in nets else "vss"
        net = have[instance][0][nets.index(pin)]
        expected = ("vdd", net, "0") if pin == "vdd" else (net, "0", "0")
        if sources.get(source) != expected:
            raise BenchError(f"benches/power.sp: {source} is {sources.get(source)}, not "
                             f"{' '.join(expected)} for {instance}'s {pin}")


# DECKS

def fill(deck, header, netlist, source):
    cells = re.search(r"^\* MODELS AND CELLS\n(.*?)\n\n", deck, flags=re.M | re.S)
    if not cells:
        raise BenchError(f"{source}: no MODELS AND CELLS block")
    return deck.replace(cells.group(1), f".include {header}\n.include {netlist}", 1) \
        .replace("$ROOT", str(ROOT))


def set_stop(deck, stop, source):
    deck, count = re.subn(r"^tran (\S+) \S+ 0 (\S+)( uic)?$",
                          lambda m: f"tran {m.group(1)} {stop * 1e9:.3f}n 0 {m.group(2)}"
                                    f"{m.group(3) or ''}", deck, flags=re.M)
    if count != 1:
        raise BenchError(f"{source}: no single 'tran STEP STOP 0 MAX' line")
    return deck


def power_start(folder, deck):
    """start.ic from the deck without its dividers, output stage and spine."""
    op_deck, count = DIVIDERS.subn("* ", deck)
    if count != 4:
        raise BenchError(f"benches/power.sp: {count} divider, selector and spine lines, 4 expected")
    write_start(folder, deck, op_deck, source="benches/power.sp")


def wave_of(folder, deck, name, wave):
    run_ngspice(folder, deck, name)
    return read_wrdata(folder / wave)


# FIGURES

def window_of(ref_edges, settle, cycles, period):
    """[t0, t0 + cycles periods], t0 the first REF edge at or after settle."""
    after = [t for t in ref_edges if t >= settle]
    if not after:
        raise BenchError(f"no REF edge after {settle * 1e9:.1f} ns")
    return after[0], after[0] + cycles * period


def loop_figures(wave, vdd):
    """Lock, power by branch and the 50 MHz ripple of the locked run, as name -> value."""
    half = vdd / 2
    ref = crossings(wave.time, wave["v(ref)"], half, "rise", "ref")
    fb = crossings(wave.time, wave["v(fb)"], half, "rise", "fb")
    ck = crossings(wave.time, wave["v(ck)"], half, "rise", "ck")
    out = crossings(wave.time, wave["v(out)"], half, "rise", "out")
    t0, t1 = window_of(ref, SETTLE, WINDOW_CYCLES, TREF)
    ppm, phase = lock_figures(ck, ref, fb, t0, t1, CARRIER, LOCK_PPM, LOCK_NS)
    ck_count = int(((ck >= t0) & (ck < t1)).sum())
    out_count = int(((out >= t0) & (out < t1)).sum())
    # OUT lags ck through the selector and spine, so one edge may fall on either side of an end
    if abs(out_count - ck_count) > 1:
        raise BenchError(f"OUT has {out_count} rising edges in the window against ck's {ck_count}")

    t = wave.time
    figures = {"window_start_ns": t0 * 1e9, "window_ns": (t1 - t0) * 1e9,
               "ck_freq_error_ppm": ppm, "phase_window_ns": phase,
               "vctrl_v": mean_value(t, wave["v(vctrl)"], t0, t1)}
    total = mean_power(t, wave["v(vdd)"], wave["i(lpackage)"], t0, t1)
    shares = 0.0
    for block, _, source, across in BLOCKS:
        p = mean_power(t, wave[across], wave[f"i({source})"], t0, t1)
        figures[f"{block}_mw"] = p * 1e3
        if block != "lf":
            shares += p
    if abs(shares - total) > 0.01 * total:
        raise BenchError(f"the blocks' branches take {shares * 1e3:.3f} mW of the pins' "
                         f"{total * 1e3:.3f} mW: a load without its sense source")
    figures["total_mw"] = total * 1e3
    figures["buffers_mw"] = mean_power(t, wave["v(vlogic)"], wave["i(vbuffers)"], t0, t1) * 1e3
    figures["vdd_mean_v"] = mean_value(t, wave["v(vdd)"], t0, t1)
    figures["vdd_ripple_mv"] = tone_amplitude(t, wave["v(vdd)"], t0, t1, 1 / TREF) * 1e3
    return figures


def push_figure(wave, vdd):
    """The ring's push (Hz/V): ck's frequency deviation at 50 MHz over vdd's tone."""
    t0, t1 = PUSH_START, PUSH_START + PUSH_CYCLES * TREF
    ck = crossings(wave.time, wave["v(ck)"], vdd / 2, "rise", "ck")
    ripple = tone_amplitude(wave.time, wave["v(vdd)"], t0, t1, 1 / TREF)
    return fm_amplitude(ck, t0, t1, 1 / TREF) / ripple


# BENCH

def power(out, header, netlist, corner, vdd):
    if corner not in LOCK_VCTRL or corner not in JITTER_CODES:
        raise BenchError(f"no lock preset for corner {corner!r}")
    band, trim = JITTER_CODES[corner]["codes"][CARRIER]
    vctrl = LOCK_VCTRL[corner]
    say(f"power bench: band {band}, trim {trim}, vctrl and C1 preset at {vctrl:.4f} V")

    check_wiring(POWER_DECK.read_text(), CORE.read_text())
    check_branches(POWER_DECK.read_text(), CORE.read_text())
    deck = fill(POWER_DECK.read_text(), header, netlist, "benches/power.sp")
    for name, value in (("band", band), ("trim", trim), ("vpre", f"{vctrl:.5f}"),
                        ("vc1", f"{vctrl:.5f}")):
        deck = set_param(deck, name, value, source="benches/power.sp")
    push = fill(PUSH_DECK.read_text(), header, netlist, "benches/push.sp")
    for name, value in (("band", band), ("vlock", f"{vctrl:.5f}")):
        push = set_param(push, name, value, source="benches/push.sp")
    loop_dir, push_dir = out / "loop", out / "push"
    loop_dir.mkdir(exist_ok=True)
    push_dir.mkdir(exist_ok=True)

    # The dividers start from zero, so fb's first cycles are partial. A short run finds fb's
    # edges; each partial cycle's end gets a lone REF edge and the first full cycle the regular
    # train, each crossing half supply with its fb edge.
    power_start(loop_dir, deck)
    wave = wave_of(loop_dir, set_stop(deck, FIRST_EDGES_STOP, "benches/power.sp"), "first_edges",
                   "power_wave.txt")
    fb = crossings(wave.time, wave["v(fb)"], vdd / 2, "rise", "fb")
    first = regular_start(fb, TREF)
    deck = early_edges(deck, fb[:first + 1], vdd, lag=0.0, source="benches/power.sp")
    deck = set_param(deck, "tref0", f"{(fb[first] - 0.05e-9) * 1e9:.3f}n",
                     source="benches/power.sp")
    say("power bench: fb's first edges " + " ".join(f"{t * 1e9:.3f}" for t in fb) +
        f" ns; the regular train starts at edge {first + 1}")

    stop = SETTLE + (WINDOW_CYCLES + 1) * TREF
    with ThreadPoolExecutor(max_workers=2) as pool:
        loop_run = pool.submit(wave_of, loop_dir, set_stop(deck, stop, "benches/power.sp"),
                               "power", "power_wave.txt")
        push_run = pool.submit(wave_of, push_dir, push, "push", "push_wave.txt")
        loop_wave, push_wave = loop_run.result(), push_run.result()

    figures = loop_figures(loop_wave, vdd)
    figures["push_mhz_per_v"] = push_figure(push_wave, vdd) / 1e6
    figures["supply_spur_dbc"] = spur_dbc(figures["push_mhz_per_v"] * 1e6,
                                          figures["vdd_ripple_mv"] / 1e3, 1 / TREF)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Power bench: the whole transistor loop locked at 700 MHz, its power by "
                    "block, the 50 MHz ripple on vdd through the package and the spur it makes.")
    parser.add_argument("--corner", help="outside signoff: build header and netlist for this corner")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    start = time.time()
    try:
        folder = os.environ.get("SIGNOFF_DIR") or args.out
        if not folder:
            raise BenchError("give --out outside signoff")
        out = Path(folder).resolve()
        out.mkdir(parents=True, exist_ok=True)
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        if not (header and netlist):
            if not args.corner:
                raise BenchError("no $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and no --corner")
            header, netlist, _ = write_header_netlist(args.corner, out)
        vdd = float(os.environ.get("SIGNOFF_VDD") or
                    re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.M).group(1))
        power(out, header, netlist, corner, vdd)
    except (BenchError, FitError, MeasError, OSError) as error:
        say(f"power bench: {error}")
        return 1
    finally:
        say(times_line(start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
