#!/usr/bin/env python3
"""Merge a flat extracted netlist's parallel transistor fingers into one instance with m=.

Magic extracts each finger of a multi-finger device as its own transistor, so the drawn ring
comes out with about four times the schematic's transistor count, and each costs a full device
evaluation at every time step. Fingers with the same model, gate, bulk, width and length across
the same pair of diffusion nets are one device. Their drain and source areas and perimeters are
summed per net (fingers alternate their orientation) and shared equally among the m copies, so
the merged instance carries exactly the junctions of the fingers. Capacitors and resistors pass
through unchanged.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def parse_params(tokens, line):
    params = {}
    for token in tokens:
        key, sep, value = token.partition("=")
        if not sep:
            raise MergeError(f"not a parameter: {token!r} in {line!r}")
        params[key.lower()] = value
    return params


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def number(params, key, line):
    match = SPICE_NUMBER.match(params.get(key, ""))
    if not match:
        raise MergeError(f"no number for {key} in {line!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def merge(text):
    """The netlist with parallel fingers merged, and (fingers before, instances after)."""
    lines = text.replace("\n+", " ").splitlines()
    groups, order, out = {}, [], []
    inside = False
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = True
        elif tokens and tokens[0].lower() == ".ends":
            inside = False
        if not (inside and tokens and tokens[0][0] in "Xx" and len(tokens) > 5
                and MOS.match(tokens[5])):
            out.append(("line", line))
            continue
        d, g, s, b, model = tokens[1:6]
        params = parse_params(tokens[6:], line)
        if "m" in params or "nf" in params or "mult" in params:
            raise MergeError(f"instance already multiplied: {line!r}")
        w, l = number(params, "w", line), number(params, "l", line)
        key = (model, g, b, tuple(sorted((d, s))), w, l)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(("group", key))
        groups[key].append((tokens[0], d, s, params, line))
    fingers = sum(len(v) for v in groups.values())

    merged = []
    for kind, item in out:
        if kind == "line":
            merged.append(item)
            continue
        model, g, b, _, w, l = item
        members = groups[item]
        name, d, s, params, line = members[0]
        count = len(members)
        totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for _, fd, fs, fp, fline in members:
            for area, perim, node in (("ad", "pd", fd), ("as", "ps", fs)):
                a = number(fp, area, fline) if area in fp else 0.0
                p = number(fp, perim, fline) if perim in fp else 0.0
                side = ("ad", "pd") if node == d else ("as", "ps")
                totals[side[0]] += a
                totals[side[1]] += p
        geometry = " ".join(f"{k}={totals[k] / count:.6g}" for k in GEOMETRY)
        tail = f" m={count}" if count > 1 else ""
        merged.append(f"{name} {d} {g} {s} {b} {model} {geometry} w={w:g} l={l:g}{tail}")
    return "\n".join(merged) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="flat extracted netlist")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        sys.exit(f"merge_fingers: no netlist {args.netlist}")
    try:
        text, fingers, devices = merge(args.netlist.read_text())
    except MergeError as err:
        sys.exit(f"merge_fingers: {err}")
    if fingers == 0:
        sys.exit(f"merge_fingers: {args.netlist} holds no transistor")
    args.out.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors -> {args.out}")


if __name__ == "__main__":
    main()
