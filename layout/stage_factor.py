#!/usr/bin/env python3
"""Node loads of the drawn ring stage and its frequency factor against the bare schematic.

The extracted stage (capacitance only) is first matched by netgen against the schematic stage
and its bank share. Its wiring capacitance between nets then goes on four schematic stages,
whose ring runs beside a bare one in one ngspice transient at tt, each with its own bias block,
in band 4 at 0.8 V and band 7 at 1.15 V.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

STAGE_NETS = {"vdd", "vss", "gp", "gn", "xa", "xb", "oa", "ob", "tp", "tn"}
QUIET = {"on1": "vss", "on2": "vss"}       # decoder outputs hold still while the ring runs
UNIT = re.compile(r"^u([12])([ab])$")
POINTS = [(4, 0.8), (7, 1.15)]
MIM_CA, MIM_DW = 2.0, 0.15                 # fF/um^2 and um, cap_mim_m3_1 at tt


class FactorError(RuntimeError):
    pass


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise FactorError(f"not a number: {text}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


# EXTRACTION

def read_extracted(path):
    """Pair capacitances (fF) and MIM sizes from Magic's flat netlist."""
    if not path.is_file():
        raise FactorError(f"{path}: no extracted netlist (run make layout)")
    pairs = defaultdict(float)
    mims = []
    for line in path.read_text().splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].startswith("C"):
            if len(f) < 4:
                raise FactorError(f"{path}: cannot read {line!r}")
            a, b = sorted((f[1], f[2]))
            pairs[(a, b)] += number(f[3]) * 1e15
        elif f[0].startswith("X") and "sky130_fd_pr__cap_mim_m3_1" in f:
            size = dict(x.split("=") for x in f if "=" in x)
            mims.append((f[1], f[2], float(size["w"]), float(size["l"])))
    known = STAGE_NETS | set(QUIET) | {"u1a", "u1b", "u2a", "u2b"}
    for a, b in pairs:
        for net in (a, b):
            if net not in known:
                raise FactorError(f"{path}: unnamed net {net} carries capacitance")
    if not pairs or len(mims) != 4:
        raise FactorError(f"{path}: {len(pairs)} capacitances and {len(mims)} MIM units")
    return pairs, mims


def node_total(pairs, net):
    return sum(c for (a, b), c in pairs.items() if net in (a, b) and a != b)


def split_loads(pairs):
    """Stage-internal capacitors, and each drawn unit's load to ground and to its output."""
    stage = defaultdict(float)
    unit = {k: {"gnd": 0.0, "out": 0.0} for k in ("1a", "1b", "2a", "2b")}
    for (a, b), c in pairs.items():
        a, b = QUIET.get(a, a), QUIET.get(b, b)
        ua, ub = UNIT.match(a), UNIT.match(b)
        if ua or ub:
            for m, other in ((ua, b), (ub, a)):
                if not m:
                    continue
                key = m.group(1) + m.group(2)
                own = "oa" if m.group(2) == "a" else "ob"
                share = c / 2 if (ua and ub) else c
                unit[key]["out" if other == own else "gnd"] += share
            continue
        if a != b:
            stage[tuple(sorted((a, b)))] += c
    return stage, unit


# MATCH
# The drawn cell holds the stage and its two bank units: the share's first unit is u1/on1, its
# second u2/on2, and its ra/rb are the stage's oa/ob.

PORTS = "vdd vss gp gn xa xb oa ob on1 on2"


def schematic_cell(stage_text):
    stage = subckt(stage_text, "ring_stage")
    share = subckt(stage_text, "bank_share")
    devices = [l for l in stage.splitlines()[1:-1] if l.startswith("X")]
    units = share_units(stage_text)
    names = {"ra": "oa", "rb": "ob"}
    for i, k in enumerate(units, 1):
        names[f"on{k}"] = f"on{i}"
        names[f"u{k}a"], names[f"u{k}b"] = f"u{i}a", f"u{i}b"
    for line in share.splitlines()[1:-1]:
        if line.startswith("X"):
            devices.append(" ".join(names.get(f, f) for f in line.split()))
    return f".subckt ring_stage {PORTS}\n" + "\n".join(devices) + "\n.ends\n"


def match(extracted, stage_text, out):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FactorError("PDK_ROOT is not set")
    devices = [l for l in extracted.read_text().splitlines() if l.startswith("X")]
    (out / "lvs_layout.spice").write_text(f".subckt ring_stage {PORTS}\n" + "\n".join(devices)
                                          + "\n.ends\n")
    (out / "lvs_schematic.spice").write_text(schematic_cell(stage_text))
    setup = f"{pdk}/sky130A/libs.tech/netgen/sky130A_setup.tcl"
    run = subprocess.run(["netgen", "-batch", "lvs", "lvs_layout.spice ring_stage",
                          "lvs_schematic.spice ring_stage", setup, "lvs.out"],
                         cwd=out, capture_output=True, text=True, timeout=600)
    (out / "lvs.log").write_text(run.stdout + run.stderr)
    report = (out / "lvs.out").read_text() if (out / "lvs.out").is_file() else ""
    if ("Circuits match uniquely." not in report or "property error" in report.lower()
            or "mismatch" in report.lower()):
        raise FactorError(f"layout and schematic differ, see {out / 'lvs.out'}")


# DECK

def subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise FactorError(f"no subcircuit {name}")
    return m.group(0)


def share_units(stage_text):
    """Unit numbers of the bank share, smaller first."""
    units = sorted({int(k) for k in re.findall(r"^XU(\d+)A\b", subckt(stage_text, "bank_share"),
                                                re.M)})
    if len(units) != 2:
        raise FactorError(f"bank share with {len(units)} units, the drawn stage holds 2")
    return units


def bank_sizes(stage_text):
    """The ring's seven units (MIM side, switch width), geometric between the share's two."""
    share = subckt(stage_text, "bank_share")
    lo, hi = share_units(stage_text)
    size = {}
    for k in (lo, hi):
        mim = re.search(rf"^XU{k}A\s.*\bw=([0-9.]+)", share, re.M)
        sw = re.search(rf"^XS{k}A\s.*\bw=([0-9.]+)", share, re.M)
        if not (mim and sw):
            raise FactorError(f"bank share without the MIM or switch of unit {k}")
        size[k] = (float(mim.group(1)), float(sw.group(1)))
    return {k: tuple(size[lo][i] * (size[hi][i] / size[lo][i]) ** ((k - lo) / (hi - lo))
                     for i in (0, 1)) for k in range(1, 8)}


def ring_text(ring_sp, stage_text):
    """The ring without its estimated wire loads. Its bank stays when its units match the
    share's; otherwise the share's two units and the geometric ones between replace it."""
    ring = subckt(ring_sp, "ring")
    ring = "\n".join(line for line in ring.splitlines() if not re.match(r"^\s*C", line))
    bank = bank_sizes(stage_text)
    lo, hi = share_units(stage_text)
    own = {int(k): float(w) for k, w in
           re.findall(r"^XU(\d)A \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=([0-9.]+)", ring, re.M)}
    if all(k in own and abs(own[k] - bank[k][0]) < 0.01 * bank[k][0] for k in (lo, hi)):
        return ring

    def mim(m):
        w = bank[int(m.group(1))][0]
        return f"{m.group(0).split(' w=')[0]} w={w:.2f} l={w:.2f}"

    def switch(m):
        w = bank[int(m.group(1))][1]
        head = m.group(0).split(" w=")[0]
        return (f"{head} w={w:.2f} l=0.15 ad={0.29 * w:.3f} as={0.29 * w:.3f} "
                f"pd={2 * w + 0.58:.2f} ps={2 * w + 0.58:.2f}")

    ring = re.sub(r"^XU(\d)[AB] .*cap_mim_m3_1.*$", mim, ring, flags=re.M)
    ring = re.sub(r"^XS(\d)[AB] .*nfet_01v8.*$", switch, ring, flags=re.M)
    return ring


def loaded_ring(ring, unit_loads, units):
    """The ring with the stage's wiring: stage capacitors inside each stage, each bank unit's
    wiring interpolated between the drawn small and large unit's."""
    lo, hi = units
    ring = re.sub(r"^\.subckt ring\b", ".subckt ring_loaded", ring, flags=re.M)
    ring = re.sub(r"\bring_stage$", "ring_stage_loaded", ring, flags=re.M)
    small = {s: unit_loads["1" + s] for s in "ab"}
    large = {s: unit_loads["2" + s] for s in "ab"}
    extra = ["* wiring of the drawn bank units"]
    for m in re.finditer(r"^XU(\d)([AB]) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1", ring, re.M):
        k, side, out, node = int(m.group(1)), m.group(2).lower(), m.group(3), m.group(4)
        t = (k - lo) / (hi - lo)
        for what in ("gnd", "out"):
            c = small[side][what] + t * (large[side][what] - small[side][what])
            far = "vss" if what == "gnd" else out
            extra.append(f"Cw{what}{k}{side} {node} {far} {c:.4f}f")
    return re.sub(r"^\.ends\b.*$", "\n".join(extra) + "\n.ends ring_loaded", ring, flags=re.M)


def loaded_stage(stage, stage_loads):
    body = [line for line in stage.splitlines() if not re.match(r"^\s*C", line)]
    body[0] = re.sub(r"\bring_stage\b", "ring_stage_loaded", body[0])
    caps = [f"Cw{i} {a} {b} {c:.4f}f" for i, ((a, b), c) in enumerate(sorted(stage_loads.items()))]
    return "\n".join(body[:-1] + ["* wiring from the drawn stage's extraction"] + caps
                     + [".ends ring_stage_loaded"])


def bare_stage(stage):
    return "\n".join(line for line in stage.splitlines() if not re.match(r"^\s*C", line))


def deck(stage_text, ring_sp, stage_loads, unit_loads):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FactorError("PDK_ROOT is not set")
    stage = subckt(stage_text, "ring_stage")
    ring = ring_text(ring_sp, stage_text)
    bias = (ROOT / "spice" / "bias.sp").read_text()
    runs = []
    for band, vc in POINTS:
        bits = [(band >> i) & 1 for i in range(3)]
        runs.append(f"alter vctl dc = {vc}")
        for i, b in enumerate(bits):
            runs.append(f"alter vb{i} dc = {1.8 * b}")
        runs.append("tran 20p 40n 0 10p")
        for tag in ("bare", "wired"):
            runs.append(f"meas tran t1{tag} when v(ck_{tag})=0.9 rise=5 td=12n")
            runs.append(f"meas tran t2{tag} when v(ck_{tag})=0.9 rise=15 td=12n")
            runs.append(f"let f{tag} = 10/(t2{tag} - t1{tag})/1e6")
            runs.append(f'echo "f_{tag}_band{band}_mhz = $&f{tag}"')
        runs.append("destroy all")
    rings = []
    for tag, sub in (("bare", "ring"), ("wired", "ring_loaded")):
        rings.append(f"""Vdd_{tag} vdd_{tag} 0 1.8
Ren_{tag} vdd_{tag} en_{tag} 1k
Xbias_{tag} vdd_{tag} 0 en_{tag} ibcp_{tag} ib_{tag} bias
XMIB_{tag} ibcp_{tag} ibcp_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cwib_{tag} ib_{tag} 0 20f
Rctl_{tag} vcs vctrl_{tag} 5k
Rb0_{tag} b0s b0_{tag} 2k
Rb1_{tag} b1s b1_{tag} 2k
Rb2_{tag} b2s b2_{tag} 2k
X{tag} vdd_{tag} 0 vctrl_{tag} b0_{tag} b1_{tag} b2_{tag} ib_{tag} ck_{tag} {sub}
Cck_{tag} ck_{tag} 0 50f
.ic v(x{tag}.ra1)=0 v(x{tag}.rb1)=1.8""")
    return f"""stage factor: a bare ring and one with the drawn stage's wiring, tt
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option method=trap klu

* CONTROLS
Vctl vcs 0 0.8
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 1.8

* RINGS
{chr(10).join(rings)}

{bias}
{ring}

{bare_stage(stage)}

{loaded_ring(ring, unit_loads, share_units(stage_text))}

{loaded_stage(stage, stage_loads)}

.save v(ck_bare) v(ck_wired)
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


# REPORT

def loads_text(pairs, mims, factors, source, stage_file, ring_file):
    lines = [f"# extracted C only (Magic, ext2spice cthresh 0, no R) from {source}",
             f"# stage sizes: {stage_file}; ring around the stages: {ring_file}",
             f"# written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}",
             "# node fF: total wiring capacitance of the node to every other net; ra/rb are",
             "# oa/ob without the next stage's input (xa/xb, given apart)"]
    for name, net in (("ra", "oa"), ("rb", "ob"), ("xa", "xa"), ("xb", "xb"), ("tp", "tp"),
                      ("tn", "tn"), ("gp", "gp"), ("gn", "gn")):
        lines.append(f"{name} {node_total(pairs, net):.2f}")
    for net in ("u1a", "u1b", "u2a", "u2b"):
        lines.append(f"{net} {node_total(pairs, net):.2f}")
    for top, bottom, w, l in sorted(mims, key=lambda m: m[1]):
        c = MIM_CA * (w + MIM_DW) * (l + MIM_DW)
        lines.append(f"mim_{bottom} {c:.2f}   # {w} x {l} um, {top} to {bottom}")
    lines.append(f"oa_ob {pairs.get(('oa', 'ob'), 0.0):.2f}   # coupling within the totals")
    for band, f in factors.items():
        lines.append(f"factor_band{band} " + ("none" if f is None else f"{f:.3f}"))
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stage", required=True,
                    help="file with the ring_stage subcircuit drawn and its bank_share")
    ap.add_argument("--ring", default=str(ROOT / "spice" / "ring.sp"),
                    help="file with the ring subcircuit around the stages (bias, V-to-I, bank)")
    ap.add_argument("--extracted", default=str(ROOT / "build" / "layout" / "ring_stage.spice"))
    ap.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = ap.parse_args()
    try:
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        pairs, mims = read_extracted(Path(args.extracted))
        stage_loads, unit_loads = split_loads(pairs)
        stage_text = Path(args.stage).read_text()
        match(Path(args.extracted), stage_text, out)
        ring_sp = Path(args.ring).read_text()
        (out / "factor.sp").write_text(deck(stage_text, ring_sp, stage_loads, unit_loads))
        start = time.time()
        run = subprocess.run(["ngspice", "-b", "factor.sp"], cwd=out, capture_output=True,
                             text=True, timeout=1800)
        (out / "factor.log").write_text(run.stdout + run.stderr)
        found = dict(re.findall(r"^(f_\w+_mhz) = ([-+0-9.eE]+)", run.stdout, re.M))
        factors, freqs, missing = {}, [], []
        for band, vc in POINTS:
            f = {}
            for tag in ("bare", "wired"):
                value = found.get(f"f_{tag}_band{band}_mhz")
                f[tag] = float(value) if value else None
                if value is None or not value:
                    missing.append(f"band {band} at {vc} V: the {tag} ring gives no frequency")
            shown = {t: "no oscillation" if v is None else f"{v:.1f} MHz" for t, v in f.items()}
            line = f"band {band} at {vc} V: bare {shown['bare']}, wired {shown['wired']}"
            if None not in f.values():
                factors[band] = f["wired"] / f["bare"]
                line += f", factor {factors[band]:.3f}"
            else:
                factors[band] = None
            freqs.append(line)
        text = loads_text(pairs, mims, factors, args.extracted, args.stage, args.ring)
        (out / "stage_loads.txt").write_text(text)
        print("netgen: layout matches the schematic stage and bank share uniquely")
        print(text + "\n".join(freqs) + f"\nngspice wall time {time.time() - start:.0f} s")
        if missing:
            raise FactorError("; ".join(missing) + f" (see {out / 'factor.log'})")
    except (FactorError, OSError, subprocess.SubprocessError) as error:
        print(f"stage_factor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
