#!/usr/bin/env python3
"""Draws doc/bitcell.png and doc/array_corner.png from the GDS that layout/draw_array.py writes."""

import argparse
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def picture(gds, cell, target, box, width, pdk_root):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk_root / LAYER_PROPERTIES))
    layout = view.active_cellview().layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    view.save_image(str(target), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--pdk-root", type=pathlib.Path, required=True)
    args = parser.parse_args()

    # one cell with its shared edges, and the lower left corner of the array with its dummy poly
    picture(args.gds / "bitcell.gds", "bitcell", args.out / "bitcell.png",
            db.DBox(-0.4, -0.4, 5.93, 2.08), 900, args.pdk_root)
    picture(args.gds / "array.gds", "array", args.out / "array_corner.png",
            db.DBox(-6.0, -1.0, 17.0, 6.0), 900, args.pdk_root)


if __name__ == "__main__":
    main()
