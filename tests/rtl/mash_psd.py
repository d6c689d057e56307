import argparse
import math
import sys

import numpy as np

F_LOW = 10e3
F_HIGH = 10e6
SEGMENT = 1 << 15
FRAC_ONE = 1 << 24


class PsdError(Exception):
    pass


def read_ndiv(path):
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise PsdError(f"cannot read {path}: {e.strerror}")
    if lines and lines[-1] == "":
        lines.pop()
    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text.isdigit():
            raise PsdError(f"{path}:{number}: not a divider ratio: {line!r}")
        value = int(text)
        if not 4 <= value <= 31:
            raise PsdError(f"{path}:{number}: ratio {value} outside 4..31")
        values.append(value)
    if len(values) < 4 * SEGMENT:
        raise PsdError(f"{path}: {len(values)} samples, at least {4 * SEGMENT} needed")
    return np.array(values, dtype=np.int64)


def psd_over_shaped(diff, fref, segment=SEGMENT):
    """Welch PSD of diff (ndiv - N_c in 2^-24 units) over |1 - z^-1|^6 / (12 fref), both two-sided."""
    diff = np.asarray(diff)
    if diff.ndim != 1 or len(diff) < 4 * segment:
        raise PsdError(f"{diff.size} samples, at least {4 * segment} needed")
    if not (math.isfinite(fref) and fref > 0):
        raise PsdError(f"bad reference frequency {fref}")
    if diff.dtype.kind not in "iu":
        raise PsdError("differences must be integers in 2^-24 units")

    # The sequence is summed three times before the periodogram, so the shaping divides out:
    # no window holds the 170 dB between the noise at 10 kHz and at 10 MHz. The sums are exact
    # (Python integers); what the initial state leaves is a quadratic, fitted and removed.
    summed = diff.astype(object)
    for _ in range(3):
        summed = np.cumsum(summed)
    white = np.array([float(v) for v in summed]) / FRAC_ONE
    if not np.all(np.isfinite(white)):
        raise PsdError("sums overflow")
    index = np.linspace(-1.0, 1.0, len(white))
    white -= np.polynomial.polynomial.polyval(
        index, np.polynomial.polynomial.polyfit(index, white, 2))

    window = np.hanning(segment)
    hop = segment // 2
    starts = range(0, len(white) - segment + 1, hop)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = white[start:start + segment]
        piece = piece - piece.mean()
        power += np.abs(np.fft.rfft(piece * window)) ** 2
    power /= len(starts) * fref * np.sum(window ** 2)
    freqs = np.fft.rfftfreq(segment, 1.0 / fref)
    return freqs, power * 12.0 * fref


def octave_deviation_db(freqs, ratio, f_low=F_LOW, f_high=F_HIGH):
    bands = []
    lo = f_low
    while lo < f_high * (1 - 1e-9):
        hi = min(2 * lo, f_high)
        inside = (freqs >= lo) & (freqs < hi)
        if not np.any(inside):
            raise PsdError(f"no bin between {lo:.0f} and {hi:.0f} Hz")
        mean = np.mean(ratio[inside])
        bands.append((lo, hi, 10 * math.log10(mean) if mean > 0 else -math.inf))
        lo = hi
    return bands


def worst(values):
    """Index and value of the largest magnitude."""
    if len(values) == 0:
        raise PsdError("nothing to compare")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]


def highest_bin_db(freqs, ratio, f_low=F_LOW, f_high=F_HIGH):
    inside = np.flatnonzero((freqs >= f_low) & (freqs <= f_high))
    if len(inside) == 0:
        raise PsdError("no bin in range")
    k = inside[np.argmax(ratio[inside])]
    return freqs[k], 10 * math.log10(ratio[k]) if ratio[k] > 0 else -math.inf


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="ndiv noise against the MASH 1-1-1 shape |1 - z^-1|^6 / (12 fref)")
    ap.add_argument("file", help="one ndiv a line")
    ap.add_argument("--ratio24", type=int, required=True, help="N_c in 2^-24 units")
    ap.add_argument("--fref", type=float, default=50e6)
    ap.add_argument("--octave-db", type=float,
                    help="largest octave-averaged deviation from the shape, dB")
    ap.add_argument("--bin-db", type=float,
                    help="largest single Welch bin above the shape, dB (spurs)")
    args = ap.parse_args(argv)
    if args.octave_db is None and args.bin_db is None:
        print("mash_psd: give --octave-db, --bin-db or both", file=sys.stderr)
        return 1
    try:
        ndiv = read_ndiv(args.file)
        freqs, ratio = psd_over_shaped(ndiv * FRAC_ONE - args.ratio24, args.fref)
        bands = octave_deviation_db(freqs, ratio)
        f_bin, bin_db = highest_bin_db(freqs, ratio)
    except PsdError as e:
        print(f"mash_psd: {e}", file=sys.stderr)
        return 1

    for lo, hi, dev in bands:
        print(f"  {lo / 1e3:8.0f} - {hi / 1e3:8.0f} kHz  {dev:+7.2f} dB")
    band, dev = worst([b[2] for b in bands])
    print(f"octave_dev_db = {dev:.2f}")
    print(f"highest_bin_db = {bin_db:.2f}")
    failed = False
    if args.octave_db is not None and not abs(dev) <= args.octave_db:
        print(f"mash_psd: {args.file}: octave from {bands[band][0] / 1e3:.0f} kHz is {dev:+.2f} dB "
              f"off the shape (limit {args.octave_db} dB)")
        failed = True
    if args.bin_db is not None and not bin_db <= args.bin_db:
        print(f"mash_psd: {args.file}: bin at {f_bin / 1e3:.1f} kHz is {bin_db:+.2f} dB above the "
              f"shape (limit {args.bin_db} dB)")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
