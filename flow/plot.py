#!/usr/bin/env python3
"""Renders the routed sequencer's final GDS from the flow as a PNG for the documents."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
FINAL = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "phorvo_seq" / "base" / "6_final.gds"
SHOWN = {"Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
         "Metal4.drawing", "Metal5.drawing", "TopMetal1.drawing", "TopMetal2.drawing"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(FINAL))
    parser.add_argument("--out", default=str(ROOT / "doc" / "seq_layout.png"))
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()
    gds, colours = Path(args.gds), KIT / "tech" / "sg13g2.lyp"
    for path in (gds, colours):
        if not path.is_file():
            sys.exit(f"plot.py: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(colours))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.name in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.out, args.width, height, 0, 1, 0, box, False)
    print(f"wrote {args.out} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
