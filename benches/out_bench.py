#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fit_blocks as fb  # noqa: E402
from meas.edges import MeasError, crossings, read_wrdata  # noqa: E402
from meas.loop import swallows  # noqa: E402
from meas.pulses import count_in, enable_delays, high_share, least_pulse, worst  # noqa: E402
from model_bench import BenchError, say, times_line  # noqa: E402

DECKS = ROOT / "benches" / "out"
MARKER = "out_done"
JOBS = 1                    # ngspice runs at a time: signoff runs the samples side by side
FREQUENCIES = (749e6, 405e6)
F_ROW = 749e6               # the row's pulse is a share of this period

# DUTY EXTREMES
# ck's high share is 50 % less and plus the wider of the plan's 4 % and the drawn ring's duty
# error at the corner. The ring's errors are the vco bench's on the drawn ring without
# mismatch (CI run of commit 4d04a53); the vco bench does not measure duty with mismatch yet.
PLAN_DUTY_ERROR = 4.0
RING_DUTY_ERROR = {"tt": 5.3, "slow": 3.5, "fast": 6.5}
DUTY_TOLERANCE = 0.3        # ck's measured duty against the case's, in points

# STIMULUS
# Times in ck periods from the start. oen rises first, and the judged window opens before it
# has passed the selector, so the first pulses are judged. oen then falls and rises
# OEN_CYCLES times, its falls two thirds of a ck period later each cycle and its rises a third
# of a period off the falls, so the six edges cover a ck2 period in steps of a third, with one
# toggle near each fall or rise. Each low lasts more than a slot, so o1 takes it at one slot or
# two. Once OUT runs again the request sweep follows. Its toggles are
# SWEEP_STEP apart, so each lands a third of a ck period later against ck2 than the one before
# and six cover a whole ck2 period. They are closer than REF can issue them (5.8 ns at
# 749 MHz, 10.7 ns at 405 MHz), two or three slots apart, so each swallow still has a slot of
# its own. At 405 MHz the sweep ends with two toggles one REF period apart, the closest that
# the logic issues.
TEDGE = 60e-12
OEN_ON = 3
JUDGE_FROM = 5
OEN_FIRST = 9
OEN_PERIOD = 8 + 2 / 3
OEN_LOW = 2 + 1 / 3
OEN_CYCLES = 3
OEN_TOGGLE = (-0.5, 0.3, 1.1)           # from the cycle's fall (even) or rise (odd)
OEN_RESTART = 6                         # from the last rise to the sweep, OUT running again
SWEEP_TOGGLES = 6
SWEEP_STEP = 4 + 2 / SWEEP_TOGGLES
CLOSE_PAIR = 20e-9
CLOSE_PAIR_AT = (405e6,)
SWALLOW_SETTLE = 7
ENABLE_GAP = 1.8            # OUT low for longer than this has stopped on oen; a swallow's
                            # low time is about one period

# RUN
# The step ceiling holds about STEPS points a ck period, a few on each edge. One short run
# calibrates the source's pulse width for the first case's ck duty, and the other case takes
# it shifted by the duties' difference.
STEPS = 40
CAL_FROM = 2                # ck rises whose high times the calibration averages
CAL_TO = 4


def duty_extremes(corner):
    if corner not in RING_DUTY_ERROR:
        raise BenchError(f"no ring duty error for corner {corner!r}")
    spread = max(PLAN_DUTY_ERROR, RING_DUTY_ERROR[corner])
    return {"lo": 50.0 - spread, "hi": 50.0 + spread}


def stimulus(fck):
    """Source corners of req and oen, the windows and the events, all in seconds."""
    tck = 1 / fck
    oen, toggles, events = [(0.0, 0), (OEN_ON * tck, 1)], [], []
    for k in range(OEN_CYCLES):
        fall = (OEN_FIRST + k * OEN_PERIOD) * tck
        rise = fall + OEN_LOW * tck
        oen += [(fall, 0), (rise, 1)]
        events += [(fall, f"oen fall {k + 1}"), (rise, f"oen rise {k + 1}")]
        edge = "fall" if k % 2 == 0 else "rise"
        toggles.append((fall if edge == "fall" else rise) + OEN_TOGGLE[k] * tck)
        events.append((toggles[-1], f"request near oen {edge} {k + 1}"))
    start = oen[-1][0] + OEN_RESTART * tck
    sweep = [start + k * SWEEP_STEP * tck for k in range(SWEEP_TOGGLES)]
    if fck in CLOSE_PAIR_AT:
        sweep.append(sweep[-1] + CLOSE_PAIR)
    events += [(t, f"request {k + 1}") for k, t in enumerate(sweep)]
    stop = sweep[-1] + SWALLOW_SETTLE * tck
    req = [(0.0, 0)] + [(t, (k + 1) % 2) for k, t in enumerate(toggles + sweep)]
    return {"req": req, "oen": oen, "sweep": (start - tck / 2, stop), "stop": stop,
            "judge": (JUDGE_FROM * tck, stop), "events": sorted(events),
            "sweep_toggles": len(sweep)}


def pwl(steps, vdd):
    """PWL points of a logic level that changes at each (time, level) with TEDGE edges."""
    points = [(0.0, steps[0][1] * vdd)]
    for t, level in steps[1:]:
        points += [(t, points[-1][1]), (t + TEDGE, level * vdd)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def calibration_lines(target_high, tck, vdd):
    """A short run that sets pwcal for ck's high time: the drive's own skew taken off."""
    guess = target_high - TEDGE
    count = CAL_TO - CAL_FROM + 1
    return [
        "* CALIBRATION",
        f"alterparam pw = {guess:.6e}",
        "reset",
        f"tran 5p {(CAL_TO + 2) * tck:.6e} 0 {tck / STEPS:.4e}",
        "let hsum = 0",
        f"let k = {CAL_FROM}",
        f"while k <= {CAL_TO}",
        f"  meas tran tr when v(ck)={vdd / 2:g} rise=$&k",
        f"  meas tran tf when v(ck)={vdd / 2:g} fall=1 td=$&tr",
        "  let hsum = hsum + tf - tr",
        "  let k = k + 1",
        "end",
        f"let pwcal = {guess:.6e} + {target_high:.6e} - hsum/{count}",
        "echo \"calval pw $&pwcal\"",
    ]


def case_lines(tag, tck, stop):
    return [
        f"* CASE {tag.upper()}",
        f"alterparam pw = $pw_{tag}",
        "reset",
        f"tran 5p {stop:.6e} 0 {tck / STEPS:.4e}",
        f"wrdata case_{tag}.txt v(ck) v(out) v(req) v(oen)",
    ]


def deck_text(ctx, fck, duties, plan):
    tck = 1 / fck
    vdd = ctx["vdd"]
    first = next(iter(duties.values()))
    lines = calibration_lines(first / 100 * tck, tck, vdd)
    # A vector is lost at the next reset and a variable is not, so each case's pw is kept in
    # a variable, shifted from the calibration's by the cases' difference.
    for tag, duty in duties.items():
        lines += [f"let pw_{tag} = pwcal + {(duty - first) / 100 * tck:.6e}",
                  f"set pw_{tag} = \"$&pw_{tag}\""]
    for tag in duties:
        lines += [""] + case_lines(tag, tck, plan["stop"])
    values = {"HEADER": ctx["header"], "NETLIST": ctx["netlist"], "FMHZ": f"{fck / 1e6:g}",
              "TCK": f"{tck:.6e}", "TEDGE": f"{TEDGE:g}", "PW": f"{tck / 2 - TEDGE:.6e}",
              "REQ": pwl(plan["req"], vdd), "OEN": pwl(plan["oen"], vdd),
              "CASES": "\n".join(lines)}
    return fb.fill("out.sp", values, DECKS)


def where(events, t, tck):
    before = [(time, name) for time, name in events if time <= t]
    if not before:
        return f"{t / tck:.1f} ck periods from the start"
    time, name = before[-1]
    return f"{(t - time) / tck:.1f} ck periods after {name}"


def case_figures(wave, fck, duty, plan, vdd):
    tck = 1 / fck
    edges = {}
    for node in ("ck", "out"):
        for kind in ("rise", "fall"):
            edges[node, kind] = crossings(wave.time, wave[f"v({node})"], vdd / 2, kind,
                                          f"{wave.path}: {node}")
    req = crossings(wave.time, wave["v(req)"], vdd / 2, "both", f"{wave.path}: req")
    oen = [crossings(wave.time, wave["v(oen)"], vdd / 2, kind, f"{wave.path}: oen")
           for kind in ("rise", "fall")]
    t0, t1 = plan["judge"]
    measured = 100 * high_share(edges["ck", "rise"], edges["ck", "fall"], t0, t1,
                                f"{wave.path}: ck")
    if abs(measured - duty) > DUTY_TOLERANCE:
        raise MeasError(f"{wave.path}: ck's duty is {measured:.2f} % against {duty:.2f} %")
    pulse = least_pulse(edges["out", "rise"], edges["out", "fall"], t0, t1,
                        f"{wave.path}: out")
    a, b = plan["sweep"]
    toggles = count_in(req, a, b, f"{wave.path}: req")
    if toggles != plan["sweep_toggles"]:
        raise MeasError(f"{wave.path}: {toggles} request toggles at sel's pin in the sweep, "
                        f"{plan['sweep_toggles']} sent")
    on, off = enable_delays(edges["out", "rise"], edges["out", "fall"], *oen, ENABLE_GAP * tck,
                            f"{wave.path}: out")
    return {"duty": measured, "pulse": pulse, "toggles": toggles,
            "enable_on": [d / tck for d in on], "enable_off": [d / tck for d in off],
            "swallows": swallows(edges["out", "rise"], a, b, tck),
            "where": where(plan["events"], pulse.start, tck)}


def run_frequency(ctx, gate, fck, duties):
    plan = stimulus(fck)
    name = f"out_{fck / 1e6:g}"
    text = deck_text(ctx, fck, duties, plan)
    folder = ctx["out"] / name
    with gate:
        seconds = fb.run_deck(folder, text, name, MARKER)
    say(f"out bench: {name} done in {seconds:.0f} s")
    results = {}
    for tag, duty in duties.items():
        wave = read_wrdata(folder / f"case_{tag}.txt")
        results[tag] = case_figures(wave, fck, duty, plan, ctx["vdd"])
    return results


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


def bench(ctx, corner):
    duties = duty_extremes(corner)
    gate = threading.Semaphore(JOBS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(FREQUENCIES)) as pool:
        futures = {pool.submit(run_frequency, ctx, gate, fck, duties): fck
                   for fck in FREQUENCIES}
        results, failures = {}, []
        for future in concurrent.futures.as_completed(futures):
            fck = futures[future]
            try:
                results[fck] = future.result()
            except (BenchError, fb.FitError, MeasError, OSError) as error:
                failures.append(f"{fck / 1e6:g} MHz: {error}")
                say(f"out bench: {fck / 1e6:g} MHz FAILED: {error}")
    if failures:
        raise BenchError("; ".join(failures))
    report(results, duties)


def report(results, duties):
    """Each case's figures, then the least pulse over all cases and the swallow counts."""
    cases, swallowed, toggled, error = [], 0, 0, 0
    enable = {"on": [], "off": []}
    for fck in results:
        for tag, duty in duties.items():
            r = results[fck][tag]
            name = f"{fck / 1e6:g}_{tag}"
            pct = 100 * r["pulse"].width * F_ROW
            print(f"pulse_{name}_pct = {pct:.2f}")
            print(f"duty_{name}_pct = {r['duty']:.2f}")
            print(f"swallows_{name} = {r['swallows']}")
            print(f"toggles_{name} = {r['toggles']}")
            level = "high" if r["pulse"].level else "low"
            say(f"out bench: {fck / 1e6:g} MHz, duty {r['duty']:.2f} %: least pulse "
                f"{pct:.2f} % ({level}, {r['where']}), {r['swallows']} swallows for "
                f"{r['toggles']} toggles")
            cases.append(((fck, duty, level, r["where"]), pct))
            swallowed += r["swallows"]
            toggled += r["toggles"]
            error += abs(r["swallows"] - r["toggles"])
            enable["on"] += r["enable_on"]
            enable["off"] += r["enable_off"]
    (fck, duty, level, place), least = worst(cases)
    say(f"out bench: least pulse {least:.2f} % at {fck / 1e6:g} MHz, duty {duty:g} %, "
        f"{level}, {place}")
    print(f"least_pulse_pct = {least:.2f}")
    print(f"least_pulse_fck_mhz = {fck / 1e6:g}")
    print(f"least_pulse_duty_pct = {duty:g}")
    print(f"swallows = {swallowed}")
    print(f"toggles = {toggled}")
    print(f"swallow_error = {error}")
    for kind, delays in enable.items():
        print(f"oen_{kind}_min_ck = {min(delays):.2f}")
        print(f"oen_{kind}_max_ck = {max(delays):.2f}")
    # A lost or extra swallow leaves OUT a whole ck period off its count, which no pulse
    # width shows, so the row's figure reads zero then.
    if error:
        say(f"out bench: {error} swallows wrong, min_pulse_pct reads 0")
    print(f"min_pulse_pct = {0.0 if error else least:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Output-stage bench: div2, sel and spine into 1 pF at 749 and 405 MHz with "
                    "ck at both duty extremes, a request phase sweep and an oen phase sweep.")
    parser.add_argument("--corner", help="outside signoff: build header and netlist for this corner")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    start = time.time()
    try:
        corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        ctx = setup(args.out, corner)
        bench(ctx, corner)
    except (BenchError, fb.FitError, MeasError, OSError) as error:
        say(f"out bench: {error}")
        return 1
    finally:
        say(times_line(start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
