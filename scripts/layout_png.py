#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py    Renders a GDS cell to a small PNG
# ----------------------------------------------------------------------------
# Usage: layout_png.py GDS PNG [--cell NAME] [--width PIXELS]
# The kit's KLayout layer properties give the colours and stipples.

import argparse
import os
import subprocess
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

MARGIN = 2.0


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{len(tops)} top cells, name one with --cell")
    return tops[0]


def render(gds, png, cell_name, width, lyp):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise SystemExit(f"{gds}: no such layout")
    if not os.path.isfile(lyp):
        raise SystemExit(f"{lyp}: no layer properties")

    layout = db.Layout()
    layout.read(gds)
    cell = top_cell(layout, cell_name)
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"cell {cell.name} is empty")
    box = box.enlarged(MARGIN, MARGIN)
    height = int(round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.active_cellview().cell = cell
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)

    # The view draws full colour; 64 colours keep the committed PNG small.
    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, "raw.png")
        view.save_image(raw, width, height)
        subprocess.run(["convert", raw, "-colors", "64", "-depth", "8", "PNG8:" + png], check=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    args = parser.parse_args()
    render(args.gds, args.png, args.cell, args.width, args.layers)


if __name__ == "__main__":
    sys.exit(main())
