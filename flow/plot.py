#!/usr/bin/env python3
"""Renders the routed sequencer's final GDS from the flow as a PNG for the documents."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import plot as layout_plot  # noqa: E402

FINAL = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "phorvo_seq" / "base" / "6_final.gds"
SHOWN = {"Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
         "Metal4.drawing", "Metal5.drawing", "TopMetal1.drawing", "TopMetal2.drawing"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(FINAL))
    parser.add_argument("--out", default=str(ROOT / "doc" / "seq_layout.png"))
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()
    layout_plot.render(args.gds, args.out, args.width, SHOWN)

if __name__ == "__main__":
    main()
