#!/usr/bin/env python3
"""Draw a GDS cell to a PNG with KLayout's own renderer and the kit's layer colours.

Run with KLayout's Python ($PYTHON_EXE), which has the klayout module.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HIDDEN = {"areaid", "pr", "boundary", "text", "label", "pin"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--layers", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                        "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        sys.exit(f"plot_layout: no layout {args.gds}")
    if not args.layers.is_file():
        sys.exit(f"plot_layout: no layer properties {args.layers}")

    view = lay.LayoutView()
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    tops = [c for c in layout.top_cells()]
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"plot_layout: {args.gds} has no cell {args.cell}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        sys.exit(f"plot_layout: {args.gds} has {len(tops)} top cells; name one with --cell")
    view.select_cell(cell.cell_index(), 0)
    view.load_layer_props(str(args.layers))

    # implants, markers and text layers hide the devices
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        name = (props.name or "").lower()
        if any(word in name for word in HIDDEN):
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"plot_layout: {cell.name} {box.width():.1f} x {box.height():.1f} um -> {args.png}")


if __name__ == "__main__":
    main()
