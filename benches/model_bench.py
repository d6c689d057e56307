#!/usr/bin/env python3
"""Model and agree benches: fit the blocks at the corner, run the loop model, and for agree the
corner's whole transistor loop on the same stimulus.

In signoff it runs as a command bench with every block in its cell list, so $SIGNOFF_HEADER and
$SIGNOFF_NETLIST hold the corner's models and the cells; outside signoff, --corner builds both.
Figures go to stdout as name = number; everything else goes to stderr.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.edges import MeasError, crossings, read_wrdata  # noqa: E402
from meas.step import Stimulus, agree_figures  # noqa: E402
from loop_post import deck_arguments  # noqa: E402

MODEL = ROOT / "build" / "model" / "urbel_model"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SPREAD_ARGS = ["--carrier", "600e6", "--spread", "7", "--fmod", "50e3", "--dssc", "on"]

# Runs at a time inside one bench. signoff runs eight benches at a time, so a bench's own
# pool is small; two keep a bench's wall time near half its CPU time once the short vco
# benches are done, and let the three corners of a fault's rerun fill the machine.
JOBS = 2

# What each bench fits. The model bench needs every band's table, the temperature coefficient
# for the drift run, the ring's control-path pole and the other blocks; df/dib is measured by
# the vco bench and not used by the model. The agree bench runs on preset codes, so it needs
# only their band's table.
MODEL_PARTS = "tables,tc,pole,cp,lf,pfd,mmd,out"
AGREE_PARTS = "tables,pole,cp,lf,pfd,mmd,out"

# Band and trim of the agree run at each corner: the codes that the logic's own calibration
# chose for the 600 MHz integer lock in the model with every band's table fitted (the model
# bench's fits at that corner). Where the band no longer reaches 600 MHz between the hold
# taps, the bench fits every band and lets the logic calibrate, and says so.
AGREE_CODES = {"tt": (4, 5), "slow": (6, 6), "fast": (2, 3)}


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def run(cmd, log, cwd=ROOT):
    start = time.time()
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT).returncode
    say(f"model bench: {Path(cmd[1] if cmd[0] == 'python3' else cmd[0]).name} "
        f"took {time.time() - start:.0f} s (exit {rc})")
    return rc


def figures_of(text):
    values = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            values[m.group(1)] = m.group(2)
    return values


def fit(out, corner_args, noise=True, parts=MODEL_PARTS, bands=None):
    scripts = ("fit_blocks.py", "fit_noise.py") if noise else ("fit_blocks.py",)
    for script in scripts:
        log = out / f"{Path(script).stem}.log"
        extra = ["--jobs", str(JOBS)]
        if script == "fit_blocks.py":
            extra += ["--only", parts] + (["--bands", str(bands)] if bands is not None else [])
        if run(["python3", str(ROOT / "benches" / script), "--out", str(out)] + corner_args + extra,
               log):
            say(log.read_text()[-3000:])
            raise BenchError(f"{script} failed, see {log}")
    params = []
    for name in ("params_blocks.txt", "params_noise.txt")[:len(scripts)]:
        path = out / name
        if not path.is_file():
            raise BenchError(f"the fits wrote no {path}")
        params += ["--params", str(path)]
    return params


def model(params, args, log):
    rc = run([str(MODEL)] + params + args, log)
    text = log.read_text()
    return rc, text


def model_figures(out, params):
    rc, text = model(params, SPREAD_ARGS, out / "model.log")
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if FIGURE.match(line.strip())))
    if rc:
        say(text[-3000:])
        raise BenchError(f"the model's figures run failed (exit {rc}), see {out / 'model.log'}")

    # R4: the divider's latency one cycle off either way
    for offset, name in ((-1, "p_minus"), (1, "p_plus")):
        rc, text = model(params, SPREAD_ARGS + ["--scenario", "mtie", "--p-offset", str(offset)],
                         out / f"model_{name}.log")
        mtie = figures_of(text).get("mtie_ns")
        if rc or mtie is None:
            raise BenchError(f"the model's MTIE run at p{offset:+d} failed, see model_{name}.log")
        print(f"mtie_{name}_ns = {mtie}")


def read_preset(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, _, value = line.partition("=")
        values[key.strip()] = float(value)
    for key in ("band", "trim", "vpre", "vc1"):
        if key not in values:
            raise BenchError(f"{path}: no {key}")
    return values


def edges_file(wave, column, threshold, path):
    edges = crossings(wave.time, wave[column], threshold, "rise", column)
    path.write_text("".join(f"{t:.15e}\n" for t in edges))


LOCK_WINDOW = 1e-6          # the lock figures are read over the run's last microsecond
AGREE_DECK = ROOT / "benches" / "agree.sp"
STIMULUS_PARAMS = ("tref", "tphase", "dphase", "tfreq", "fstep")


def deck_stimulus(path=AGREE_DECK):
    """The agree stimulus the deck runs: REF period, step times and sizes, and its tstop."""
    found = deck_arguments(path, STIMULUS_PARAMS)
    missing = [name for name in STIMULUS_PARAMS + ("tstop",) if name not in found]
    if missing:
        raise BenchError(f"{path}: no {' '.join(missing)}")
    return {"phase_at": found["tphase"], "phase_step": found["dphase"],
            "freq_at": found["tfreq"], "freq_step": found["fstep"] - 1.0,
            "end": found["tstop"]}, found["tref"]


def regular_start(fb, period):
    """Index of the first fb edge from which every cycle is within 20 % of the REF period.

    At least two full cycles must follow it.
    """
    cycles = np.diff(fb)
    for k in range(len(fb) - 2):
        if np.all(np.abs(cycles[k:] - period) < 0.2 * period):
            return k
    raise BenchError("no two full fb cycles in the first run: fb edges at " +
                     " ".join(f"{t * 1e9:.3f}" for t in fb) + " ns")


def early_edges(deck, fb, vdd, lag=1e-9, source="benches/agree.sp"):
    """Vref0 as one lone REF pulse after each of fb's partial cycles (all edges but the last).

    Each pulse crosses half supply `lag` after its fb edge.
    """
    points = ["0 0"]
    for start, end in zip(fb[:-1], fb[1:]):
        edge = start + lag - 0.05e-9
        width = min(4e-9, (end - start) / 2)
        for t, v in ((edge, 0), (edge + 0.1e-9, vdd), (edge + width, vdd), (edge + width + 0.1e-9, 0)):
            points.append(f"{t * 1e9:.4f}n {v:g}")
    deck, count = re.subn(r"^Vref0 refz 0 +pwl\(.*\)$", "Vref0 refz 0    pwl(" + " ".join(points) + ")",
                          deck, flags=re.M)
    if count != 1:
        raise BenchError(f"{source}: no single 'Vref0 refz 0 pwl(...)' line")
    return deck


def set_param(deck, name, value, source="benches/agree.sp"):
    deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", deck, flags=re.M)
    if count != 1:
        raise BenchError(f"{source}: no single .param {name} line")
    return deck


DIVIDERS = re.compile(r"^x(mmd|div2|sel|spn)\s", re.I | re.M)


def read_first_point(path):
    """Node voltages at the first point of an ngspice ASCII raw file."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        first = lines.index("Values:") + 1
        values = [float(lines[first].split()[1])]
        values += [float(lines[first + k].strip()) for k in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable raw file ({error})")
    nodes = {}
    for name, value in zip(names, values):
        m = re.fullmatch(r"v\(([^#()]+)\)", name)
        if m:
            if not np.isfinite(value):
                raise BenchError(f"{path}: {name} is {value}")
            nodes[m.group(1)] = value
    if not nodes:
        raise BenchError(f"{path}: no node voltages")
    return nodes


def start_state(folder, deck):
    """start.ic: the analog blocks' operating point under the deck's own .ic lines.

    The deck runs without the dividers, output stage and spine, whose dynamic nodes leave the
    whole loop with no operating point at the fast corner. Nodes that only voltage sources
    and inductors touch are left out, since KLU cannot set them, as are those of the deck's
    own .ic lines.
    """
    core = (ROOT / "spice" / "urbel_core.sp").read_text()
    analog, count = DIVIDERS.subn("* ", core)
    if count != 4:
        raise BenchError(f"spice/urbel_core.sp: {count} divider, selector and spine lines, 4 expected")
    (folder / "core_analog.sp").write_text(analog)
    core_line = f".include {ROOT}/spice/urbel_core.sp"
    if core_line not in deck:
        raise BenchError("benches/agree.sp: no core include")
    write_start(folder, deck, deck.replace(core_line, ".include core_analog.sp"))


def write_start(folder, deck, op_deck, source="benches/agree.sp"):
    """start.ic from the operating point of op_deck, a copy of deck without the dividers."""
    control = re.search(r"^\.control\n.*?^\.endc$", deck, flags=re.M | re.S)
    option = re.search(r"^\.option .*$", deck, flags=re.M)
    if not control or not option:
        raise BenchError(f"{source}: no .control block or .option line")
    op_deck = re.sub(r"^\.save .*$", "", op_deck, flags=re.M)
    op_deck = op_deck.replace(option.group(0), option.group(0) + " rshunt=1e12")
    op_deck = op_deck.replace(control.group(0), ".control\nset num_threads=1\ntran 1p 1p\n"
                              "set filetype=ascii\nwrite start_op.raw all\nquit\n.endc")
    (folder / "start.ic").write_text("")
    run_ngspice(folder, op_deck, "start_op")
    nodes = read_first_point(folder / "start_op.raw")

    source_only, others, held = set(), set(), set()
    for line in deck.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            if line.startswith(".ic"):
                held.update(re.findall(r"v\(([^)]+)\)", line.lower()))
            continue
        nets = fields[1:3] if fields[0][0] in "VvRrCcLl" else fields[1:]
        (source_only if fields[0][0] in "VvLl" else others).update(n.lower() for n in nets)
    skip = (source_only - others) | held | {"0"}
    lines = [f".ic v({name})={value:.6g}" for name, value in nodes.items() if name not in skip]
    (folder / "start.ic").write_text("\n".join(lines) + "\n")
    say(f"model bench: start.ic holds {len(lines)} nodes")


def run_ngspice(folder, deck, name):
    # An operating point that needs ngspice's transient fallback is taken as a failure: that
    # fallback integrates the running ring for most of an hour before the run starts.
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    start = time.time()
    with open(log, "w") as f:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=f,
                                stderr=subprocess.STDOUT)
        while proc.poll() is None:
            time.sleep(2)
            if "Transient op started" in log.read_text(errors="replace"):
                proc.kill()
                proc.wait()
                raise BenchError(f"{name}: the operating point failed gmin and source stepping "
                                 f"at this corner, see {log}")
    say(f"model bench: ngspice {name} took {time.time() - start:.0f} s (exit {proc.returncode})")
    if proc.returncode:
        say(log.read_text()[-3000:])
        raise BenchError(f"the transistor run {name} failed, see {log}")


def spice_run(folder, deck, name):
    run_ngspice(folder, deck, name)
    return read_wrdata(folder / "agree_wave.txt")


def read_params(path):
    """key: list of numbers from a parameter file (comments and words left out)."""
    values = {}
    for line in Path(path).read_text().splitlines():
        key, _, rest = line.split("#")[0].partition("=")
        try:
            values[key.strip()] = [float(x) for x in rest.split()]
        except ValueError:
            continue
    return values


def check_codes(path, band, carrier=600e6):
    """vctrl at which the band's table gives the carrier, which must lie between the hold taps."""
    params = read_params(path)
    grid, table, taps = (params.get(k) for k in ("ring.vctrl", f"ring.f.b{band}", "cp.hold_v"))
    if not grid or not table or not taps or len(grid) != len(table) or len(taps) != 3:
        raise BenchError(f"{path}: no ring.vctrl, ring.f.b{band} or cp.hold_v")
    if not all(b > a for a, b in zip(table, table[1:])) or not table[0] < carrier < table[-1]:
        raise BenchError(f"band {band} does not tune monotonically through {carrier / 1e6:g} MHz")
    vctrl = float(np.interp(carrier, table, grid))
    if not taps[0] <= vctrl <= taps[2]:
        raise BenchError(f"band {band} reaches {carrier / 1e6:g} MHz at {vctrl:.3f} V, outside the "
                         f"hold taps {taps[0]:.3f}-{taps[2]:.3f} V: update AGREE_CODES")
    return vctrl


def agree(out, params, header, netlist, vdd, codes):
    deck = AGREE_DECK.read_text()
    stimulus, period = deck_stimulus()
    agree_args = ["--scenario", "agree"]
    if codes:
        agree_args += ["--band", str(codes[0]), "--trim", str(codes[1])]
    for key, value in stimulus.items():
        agree_args += ["--" + key.replace("_", "-"), f"{value:.9g}"]
    model_dir = out / "model_agree"
    rc, text = model(params, agree_args + ["--out", str(model_dir)], out / "model_agree.log")
    if rc:
        say(text[-3000:])
        raise BenchError(f"the model's agree run failed (exit {rc})")
    preset = read_preset(model_dir / "preset.txt")

    # the corner's models and cells, and the model's settled codes and filter voltages
    spice_dir = out / "spice_agree"
    spice_dir.mkdir(exist_ok=True)
    cells = re.search(r"^\* MODELS AND CELLS\n(.*?)\n\n", deck, flags=re.M | re.S)
    if not cells:
        raise BenchError("benches/agree.sp: no MODELS AND CELLS block")
    deck = deck.replace(cells.group(1), f".include {header}\n.include {netlist}", 1)
    # ngspice lowercases the d_cosim path, so the logic is copied into the run folder
    logic = ROOT / "build" / "logic" / "loop_logic.vvp"
    if not logic.is_file():
        raise BenchError(f"{logic} is not built (make rtl)")
    shutil.copyfile(logic, spice_dir / "loop_logic.vvp")
    deck, count = re.subn(r'"\$ROOT/build/logic/loop_logic\.vvp"', '"./loop_logic.vvp"', deck)
    if count != 1:
        raise BenchError("benches/agree.sp: no single d_cosim path $ROOT/build/logic/loop_logic.vvp")
    deck = deck.replace("$ROOT", str(ROOT))
    deck = set_param(deck, "band", int(preset["band"]))
    deck = set_param(deck, "trim", int(preset["trim"]))
    deck = set_param(deck, "vpre", f"{preset['vpre']:.5f}")
    deck = set_param(deck, "vc1", f"{preset['vc1']:.5f}")

    # The dividers start from zero, and their first cycles are partial, by a number and length
    # that move with the corner. An 80 ns run finds fb's edges. Each partial cycle's end gets a
    # lone REF edge and the first full cycle's the regular train, each starting 0.95 ns after
    # the fb edge so that it crosses half supply 1 ns after it.
    start_state(spice_dir, deck)
    stop = re.search(r"^tran 20p (\S+) 0 30p uic$", deck, flags=re.M)
    if not stop:
        raise BenchError("benches/agree.sp: no 'tran 20p T 0 30p uic' line")
    wave = spice_run(spice_dir, deck.replace(stop.group(0), "tran 20p 80n 0 30p uic"), "first_edges")
    fb = crossings(wave.time, wave["v(fb)"], vdd / 2, "rise", "fb")
    first = regular_start(fb, period)
    deck = early_edges(deck, fb[:first + 1], vdd)
    deck = set_param(deck, "tref0", f"{(fb[first] + 0.95e-9) * 1e9:.3f}n")
    say("model bench: fb's first edges " + " ".join(f"{t * 1e9:.3f}" for t in fb) +
        f" ns; the regular train starts at edge {first + 1}")

    # the model again, on the transistor run's REF grid
    rc, text = model(params, agree_args + ["--out", str(model_dir),
                                           "--ref-start", f"{fb[first] + 1e-9:.6e}"],
                     out / "model_agree.log")
    if rc:
        say(text[-3000:])
        raise BenchError(f"the model's agree run on the REF grid failed (exit {rc})")

    wave = spice_run(spice_dir, deck, "agree")
    edges_file(wave, "v(ref)", vdd / 2, spice_dir / "ref_edges.txt")
    edges_file(wave, "v(fb)", vdd / 2, spice_dir / "fb_edges.txt")
    end = stimulus["end"]
    figures, metrics = agree_figures(spice_dir, model_dir, Stimulus(
        stimulus["phase_at"], stimulus["freq_at"], end, end - LOCK_WINDOW))
    for side, steps in metrics.items():
        for step, m in zip(("phase", "freq"), steps):
            say(f"agree {side} {step} step: peak {m.peak * 1e12:.2f} ps, time to peak "
                f"{m.time_to_peak * 1e9:.2f} ns, settling {m.settling * 1e9:.2f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_setup(folder, corner):
    """Run folder, header, netlist and the fits' corner arguments, in signoff or outside it."""
    folder = os.environ.get("SIGNOFF_DIR") or folder
    if not folder:
        raise BenchError("give --out outside signoff")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        corner_args = ["--header", header, "--netlist", netlist]
    elif corner:
        sys.path.insert(0, str(ROOT / "benches"))
        from fit_blocks import write_header_netlist
        header, netlist, _ = write_header_netlist(corner, out)
        corner_args = ["--header", str(header), "--netlist", str(netlist), "--corner", corner]
    else:
        raise BenchError("no $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and no --corner")
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is not built (make -C model)")
    return out, header, netlist, corner_args


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--agree", action="store_true", help="also the transistor loop and the comparison")
    parser.add_argument("--corner", help="outside signoff: build header and netlist for this corner")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        out, header, netlist, corner_args = bench_setup(args.out, args.corner)
    except BenchError as error:
        say(f"model bench: {error}")
        return 2

    start = time.time()
    try:
        if args.agree:
            corner = os.environ.get("SIGNOFF_CORNER") or args.corner
            codes = AGREE_CODES.get(corner)
            params = fit(out, corner_args, noise=False, parts=AGREE_PARTS,
                         bands=codes[0] if codes else None)
            try:
                if not codes:
                    raise BenchError(f"none for corner {corner!r}")
                vctrl = check_codes(out / "params_blocks.txt", codes[0])
                say(f"model bench: band {codes[0]}, trim {codes[1]}: 600 MHz at {vctrl:.3f} V")
            except BenchError as error:
                say(f"model bench: preset codes: {error}; every band is fitted and the logic "
                    "calibrates")
                if codes:
                    params = fit(out, corner_args, noise=False, parts=AGREE_PARTS)
                codes = None
            vdd = float(os.environ.get("SIGNOFF_VDD") or
                        re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.M).group(1))
            agree(out, params, header, netlist, vdd, codes)
        else:
            params = fit(out, corner_args, noise=False)
            model_figures(out, params)
    except (BenchError, MeasError, OSError) as error:
        say(f"model bench: {error}")
        return 1
    finally:
        say(times_line(start))
    return 0


def times_line(start):
    """Wall time, and CPU time of this process and every process it waited for (ngspice too)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return f"bench times: wall {time.time() - start:.0f} s, cpu {cpu:.0f} s"


if __name__ == "__main__":
    sys.exit(main())
