#!/usr/bin/env python3
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from datasheet import DatasheetError, load_config, number, printed, read, run_name  # noqa: E402

BANDS = 8
WINDOW = (0.45, 1.15)        # V, the hold taps VLO and VHI
RANGE = (380, 749)           # MHz, the ring's range with a 7 % spread
POINTS = {"lo": 0.45, "mid": 0.80, "hi": 1.15}


def tuning_table(path):
    """(vctrl in V, [f in MHz for each band]) from a parameter file's ring.vctrl and ring.f.bK."""
    keys = {}
    for number_, line in enumerate(read(path, "parameter file").splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise DatasheetError(f"{path}:{number_}: not a 'key = values' line")
        key, values = (part.strip() for part in line.split("=", 1))
        keys[key] = values.split()
    if "ring.vctrl" not in keys:
        raise DatasheetError(f"{path}: no ring.vctrl")
    vctrl = [number(text, path) for text in keys["ring.vctrl"]]
    bands = []
    for band in range(BANDS):
        texts = keys.get(f"ring.f.b{band}")
        if texts is None or len(texts) != len(vctrl):
            raise DatasheetError(f"{path}: ring.f.b{band} is missing or not one value for each ring.vctrl")
        bands.append([number(text, path) / 1e6 for text in texts])
    if any(b >= a for a, b in zip(vctrl[1:], vctrl[:-1])):
        raise DatasheetError(f"{path}: ring.vctrl does not rise")
    return vctrl, bands


def bench_points(path):
    """[(vctrl, [f in MHz for each band])] of the vco bench's f_bK_lo/mid/hi_mhz lines."""
    figures = printed(path)
    out = []
    for word, vctrl in POINTS.items():
        row = []
        for band in range(BANDS):
            values = figures.get(f"f_b{band}_{word}_mhz")
            if not values:
                raise DatasheetError(f"{path}: no f_b{band}_{word}_mhz")
            row.append(values[-1])
        out.append((vctrl, row))
    return out


def plot(out, panels, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(panels), figsize=(3.4 * len(panels) + 0.6, 3.8), sharey=True,
                             squeeze=False)
    colours = plt.get_cmap("viridis")
    for ax, (label, (vctrl, bands), points) in zip(axes[0], panels):
        ax.axvspan(*WINDOW, color="0.92", zorder=0)
        for limit in RANGE:
            ax.axhline(limit, color="0.5", linestyle=":", linewidth=0.8)
        for band, f in enumerate(bands):
            ax.plot(vctrl, f, color=colours(band / (BANDS - 1)), linewidth=1.2, label=f"band {band}")
        for v, row in points or []:
            ax.plot([v] * BANDS, row, "k.", markersize=3.5)
        ax.set_title(label, fontsize=9)
        ax.set_xlabel("vctrl (V)")
        ax.set_xlim(vctrl[0], vctrl[-1])
        ax.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("ck (MHz)")
    axes[0][-1].legend(fontsize=6, loc="upper left")
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_tuning.py", description=(
        "Tuning curves of the ring's eight bands: the model bench's fitted tables of a sign-off "
        "run at each corner with the vco bench's points, or the tables of one parameter file."))
    parser.add_argument("out", help="PNG to write")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--run", help="the root of a signoff run (build/signoff/urbel/spec/ under it)")
    source.add_argument("--params", help="a parameter file, e.g. model/params_tt.txt")
    parser.add_argument("--project", default=".", help="the project's root, for the corners")
    parser.add_argument("--run-name", help="the run's name on the plot")
    args = parser.parse_args(argv[1:])

    try:
        if args.run:
            _, corners, _ = load_config(os.path.join(args.project, "signoff", "urbel.toml"))
            spec = os.path.join(args.run, "build", "signoff", "urbel", "spec")
            panels = [(corner, tuning_table(os.path.join(spec, "model", corner, "params_blocks.txt")),
                       bench_points(os.path.join(spec, "vco", corner, "run.log"))) for corner in corners]
            name = args.run_name or run_name(args.run)
            title = (f"Ring bands on the extracted ring: lines are the model bench's fitted tables, dots the "
                     f"vco bench\n{name}; control window shaded, 380 and 749 MHz dotted")
        else:
            table = tuning_table(args.params)
            corner = re.search(r"^corner = (\S+)", read(args.params, "parameter file"), re.M)
            panels = [(corner[1] if corner else "", table, None)]
            name = args.run_name or args.params
            title = f"Ring bands, fitted tables of {name}\ncontrol window shaded, 380 and 749 MHz dotted"
        plot(args.out, panels, re.sub(r"`", "", title))
    except DatasheetError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    print(f"plot_tuning: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
