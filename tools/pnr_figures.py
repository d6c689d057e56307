#!/usr/bin/env python3
import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_FACTS = ("drc_markers", "unrouted_nets", "antenna_nets")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

SLACK = re.compile(r"^\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^Path Group: (\S.*?)\s*$")
TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CHECK = re.compile(r"\((recovery|removal) check against ")
FACT = re.compile(r"^(\w+): (\d+)\s*$")
UNMATCHED = re.compile(r"^Warning.*(not found|no valid objects)", re.I)
AREA = re.compile(r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization\.\s*$")


class ReportError(Exception):
    pass


# Setup is the worst max path of both corners (setup, recovery and the bounded crossings), hold
# the worst min path (hold and removal).
def read_report(text, source="report"):
    """{'corner', 'paths', 'facts'} of one report; a path is (group, type, check, slack)."""
    lines = text.splitlines()
    corners = [line.split(":", 1)[1].strip() for line in lines if line.startswith("corner:")]
    if len(corners) != 1 or corners[0] not in CORNERS:
        raise ReportError(f"{source}: not one corner line naming {' or '.join(CORNERS)}")
    if not any(line.strip() == "end of report" for line in lines):
        raise ReportError(f"{source}: the report does not end")

    # An SDC name that matches nothing leaves its crossing timed as a plain path.
    for line in lines:
        if UNMATCHED.match(line):
            raise ReportError(f"{source}: {line.strip()}")

    facts = {}
    for line in lines:
        if m := FACT.match(line):
            if m.group(1) in facts:
                raise ReportError(f"{source}: {m.group(1)} given twice")
            facts[m.group(1)] = int(m.group(2))
        elif m := AREA.match(line):
            facts["cell_area_um2"] = float(m.group(1))
    for name in ROUTE_FACTS:
        if name not in facts:
            raise ReportError(f"{source}: no {name}")

    paths, block = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            if block is not None:
                paths.append(close_path(block, source))
            block = {"group": None, "type": None, "check": "data", "slack": None}
        elif block is None:
            continue
        elif m := GROUP.match(line):
            block["group"] = m.group(1)
        elif m := TYPE.match(line):
            block["type"] = m.group(1)
        elif m := CHECK.search(line):
            block["check"] = m.group(1)
        elif "slack (" in line:
            m = SLACK.match(line)
            if not m:
                raise ReportError(f"{source}: unread slack line '{line.strip()}'")
            value, verdict = float(m.group(1)), m.group(2)
            if not math.isfinite(value) or (verdict == "MET") != (value >= 0):
                raise ReportError(f"{source}: slack {m.group(1)} marked {verdict}")
            block["slack"] = value
    if block is not None:
        paths.append(close_path(block, source))

    kinds = {(path[1], path[2]) for path in paths}
    for kind, name in ((("max", "data"), "setup"), (("min", "data"), "hold"),
                       (("max", "recovery"), "recovery"), (("min", "removal"), "removal")):
        if kind not in kinds:
            raise ReportError(f"{source}: no {name} path")
    return {"corner": corners[0], "paths": paths, "facts": facts}


def close_path(block, source):
    for key in ("group", "type", "slack"):
        if block[key] is None:
            raise ReportError(f"{source}: a path without its {key}")
    expected = {"recovery": "max", "removal": "min"}.get(block["check"], block["type"])
    if block["type"] != expected:
        raise ReportError(f"{source}: a {block['check']} check on a {block['type']} path")
    return block["group"], block["type"], block["check"], block["slack"]


def figures(reports):
    """Route violations and the worst setup and hold, each with where it was found."""
    by_corner = {}
    for report in reports:
        if report["corner"] in by_corner:
            raise ReportError(f"two reports of corner {report['corner']}")
        by_corner[report["corner"]] = report
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ReportError(f"no report of corner {', '.join(missing)}")

    worst = {}
    for corner in CORNERS:
        for group, kind, check, slack in by_corner[corner]["paths"]:
            name = "setup" if kind == "max" else "hold"
            if name not in worst or slack < worst[name][0]:
                worst[name] = (slack, corner, group, check)
    violations = max(sum(by_corner[corner]["facts"][name] for name in ROUTE_FACTS)
                     for corner in CORNERS)
    return violations, worst["setup"], worst["hold"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="route_violations, setup_slack_ns and hold_slack_ns of the routed logic")
    parser.add_argument("reports", nargs="+", help="pnr_sta.tcl's report at each corner")
    args = parser.parse_args(argv)

    try:
        reports = []
        for path in args.reports:
            try:
                with open(path, errors="replace") as f:
                    text = f.read()
            except OSError as error:
                raise ReportError(f"cannot read {path}: {error.strerror}")
            reports.append(read_report(text, path))
        violations, setup, hold = figures(reports)
    except ReportError as error:
        print(f"pnr_figures: {error}", file=sys.stderr)
        return 1

    for report in reports:
        for group, kind, check, slack in report["paths"]:
            print(f"{report['corner']:5} {kind} {group:13} {check:9} {slack:8.3f} ns",
                  file=sys.stderr)
        print(f"{report['corner']:5} " + ", ".join(f"{key} {value}" for key, value
                                                  in report["facts"].items()), file=sys.stderr)
    for name, (slack, corner, group, check) in (("setup", setup), ("hold", hold)):
        print(f"worst {name}: {slack:.3f} ns at {corner}, group {group}, {check}", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup[0]:.3f}")
    print(f"hold_slack_ns = {hold[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
