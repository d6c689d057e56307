#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fit_noise import FitError, choose_band, read_params  # noqa: E402
from meas.edges import MeasError  # noqa: E402
from model_bench import FIGURE, MODEL, BenchError, bench_setup, fit, model, say, times_line  # noqa: E402

# The closed loop at the jitter carriers needs the tables of their bands, the ring's
# control-path pole, the pump, the filter, the pfd and the divider.
JITTER_PARTS = "tables,pole,cp,lf,pfd,mmd"

# PRESET CODES
# Band and trim at each carrier of the jitter figures: the codes that the logic's own
# calibration chose in the model bench's hop run with every band's table fitted, at that
# corner. 621 MHz is the fractional carrier, 3.5 % above 600 MHz. "noise" is the band that
# fit_noise.py takes at 600 MHz with every band fitted (nearest 0.8 V), and its neighbour on
# the other side of 0.8 V. At fast the drawn ring's codes are the ones that the calibration
# chose in this bench's own run with every band fitted (the fresh-clone CI run of commit
# 4d04a53), where band 3 reached 600 MHz nearer 0.8 V than band 2.
JITTER_CODES = {
    "tt": {"codes": {400e6: (2, 3), 600e6: (4, 5), 700e6: (6, 4), 621e6: (5, 4)}, "noise": (4, 3)},
    "slow": {"codes": {400e6: (3, 6), 600e6: (6, 6), 700e6: (7, 8), 621e6: (6, 6)}, "noise": (6, 5)},
    "fast": {"codes": {400e6: (0, 3), 600e6: (3, 3), 700e6: (4, 3), 621e6: (3, 3)}, "noise": (3, 2)},
}
NOISE_CARRIER = 600e6
NOISE_CENTRE = 0.8


def band_voltage(vgrid, table, carrier):
    """vctrl at which a band's table rises through the carrier (linear between points).

    The table must rise at every point after those where the ring stops (0 Hz).
    """
    running = [f for f in table if f > 0]
    if len(running) < 2 or any(f <= 0 for f in table[len(table) - len(running):]) or \
            not all(b > a for a, b in zip(running, running[1:])):
        raise BenchError("does not rise monotonically")
    for k in range(len(vgrid) - 1):
        lo, hi = table[k], table[k + 1]
        if 0 < lo <= carrier <= hi:
            return vgrid[k] + (carrier - lo) / (hi - lo) * (vgrid[k + 1] - vgrid[k])
    raise BenchError(f"does not tune through {carrier / 1e6:g} MHz")


def noise_voltage(vgrid, table, carrier):
    """The same, within the window that fit_noise.py searches."""
    try:
        return choose_band(vgrid, {0: table}, carrier)[1]
    except FitError:
        raise BenchError(f"does not tune through {carrier / 1e6:g} MHz within 0.45-1.15 V") from None


def table_of(params, band):
    grid, table = params.get("ring.vctrl"), params.get(f"ring.f.b{band}")
    if grid is None or table is None or len(grid) != len(table):
        raise BenchError(f"no ring.vctrl or ring.f.b{band} of its length")
    return grid, table


def check_codes(params, codes):
    """vctrl of each carrier on its preset band, which must lie between the hold taps."""
    taps = params.get("cp.hold_v")
    if taps is None or len(taps) != 3:
        raise BenchError("no cp.hold_v of three taps")
    found = {}
    for carrier, (band, _) in sorted(codes.items()):
        try:
            vctrl = band_voltage(*table_of(params, band), carrier)
        except BenchError as error:
            raise BenchError(f"band {band} {error}") from None
        if not taps[0] <= vctrl <= taps[2]:
            raise BenchError(f"band {band} reaches {carrier / 1e6:g} MHz at {vctrl:.3f} V, outside "
                             f"the hold taps {taps[0]:.3f}-{taps[2]:.3f} V")
        found[carrier] = vctrl
    return found


def check_noise_band(params, band, neighbour, carrier=NOISE_CARRIER):
    """The band that fit_noise.py takes from every band's table, from two bands' tables.

    The band nearest 0.8 V at the carrier is one of the two that reach it on either side of
    0.8 V, because the band bank's frequency rises with the band code at every vctrl. So the
    noise band and its neighbour across 0.8 V decide it; a neighbour that does not reach the
    carrier at all leaves no band nearer on its side.
    """
    if abs(band - neighbour) != 1:
        raise BenchError(f"bands {band} and {neighbour} are not neighbours")
    try:
        vctrl = noise_voltage(*table_of(params, band), carrier)
    except BenchError as error:
        raise BenchError(f"noise band {band} {error}") from None
    if (vctrl <= NOISE_CENTRE) != (neighbour < band):
        raise BenchError(f"band {band} reaches {carrier / 1e6:g} MHz at {vctrl:.3f} V, so band "
                         f"{neighbour} is on the same side of {NOISE_CENTRE} V")
    grid, table = table_of(params, neighbour)
    try:
        other = noise_voltage(grid, table, carrier)
    except BenchError:
        return vctrl
    if abs(other - NOISE_CENTRE) < abs(vctrl - NOISE_CENTRE):
        raise BenchError(f"band {neighbour} reaches {carrier / 1e6:g} MHz at {other:.3f} V, "
                         f"nearer {NOISE_CENTRE} V than band {band} at {vctrl:.3f} V")
    return vctrl


def noise_band(path):
    """Band of the noise fits' operating point (noise.op = band vctrl frequency)."""
    op = read_params(path).get("noise.op")
    if op is None or len(op) != 3 or op[0] != int(op[0]):
        raise BenchError(f"{path}: no noise.op = band vctrl frequency")
    return int(op[0])


def codes_args(codes):
    return [arg for carrier, (band, trim) in sorted(codes.items())
            for arg in ("--codes", f"{carrier:.6g}:{band}:{trim}")]


def jitter(out, corner_args, corner):
    preset = JITTER_CODES.get(corner)
    codes = None
    if preset:
        bands = {band for band, _ in preset["codes"].values()} | set(preset["noise"])
        params = fit(out, corner_args, parts=JITTER_PARTS, bands=",".join(map(str, sorted(bands))))
        try:
            fitted = read_params(out / "params_blocks.txt")
            found = check_codes(fitted, preset["codes"])
            check_noise_band(fitted, *preset["noise"])
            if noise_band(out / "params_noise.txt") != preset["noise"][0]:
                raise BenchError(f"the noise fits took another band than {preset['noise'][0]}")
            codes = preset["codes"]
            say("jitter bench: preset codes, vctrl " + ", ".join(
                f"{vctrl:.3f} V at {carrier / 1e6:g} MHz" for carrier, vctrl in found.items()))
        except (BenchError, FitError) as error:
            say(f"jitter bench: preset codes: {error}; every band is fitted and the logic calibrates")
    else:
        say(f"jitter bench: no preset codes for corner {corner!r}; every band is fitted and the "
            "logic calibrates")
    if codes is None:
        # the noise fits run again, since the band they take may change with every band fitted
        params = fit(out, corner_args, parts=JITTER_PARTS)

    rc, text = model(params, ["--scenario", "jitter"] + (codes_args(codes) if codes else []),
                     out / "model_jitter.log")
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if FIGURE.match(line.strip())))
    if rc:
        say(text[-3000:])
        raise BenchError(f"the model's jitter run failed (exit {rc}), see {out / 'model_jitter.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Jitter bench: the fits of the loop at the jitter carriers, the noise fits, "
                    "and the model's integrated jitter by source.")
    parser.add_argument("--corner", help="outside signoff: build header and netlist for this corner")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    start = time.time()
    try:
        out, _, _, corner_args = bench_setup(args.out, args.corner)
        jitter(out, corner_args, os.environ.get("SIGNOFF_CORNER") or args.corner)
    except (BenchError, FitError, MeasError, OSError) as error:
        say(f"jitter bench: {error}")
        return 1
    finally:
        say(times_line(start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
