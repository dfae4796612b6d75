#!/usr/bin/env python3
"""Renders the built dac_array GDS as a PNG for the documents."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
SHOWN = {"Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing"}


def render(gds, out, width, shown, detail=0.0):
    """Draw the top cell of gds with the kit's colours, only the shown layers, into a PNG of
    the given width; detail > 0 draws a square of that side (um) at the centre instead."""
    gds, colours = Path(gds), KIT / "tech" / "sg13g2.lyp"
    for path in (gds, colours):
        if not path.is_file():
            sys.exit(f"plot.py: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(colours))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.name in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().layout().top_cell().dbbox()
    if detail:
        box = db.DBox(box.center(), box.center()).enlarged(detail / 2, detail / 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(out), width, height, 0, 1, 0, box, False)
    print(f"wrote {out} ({width} x {height} px)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "dac_array.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "dac_array_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--detail", type=float, default=0.0,
                        help="side (um) of a square at the centre to show instead of the whole array")
    args = parser.parse_args()
    render(args.gds, args.out, args.width, SHOWN, args.detail)


if __name__ == "__main__":
    main()
