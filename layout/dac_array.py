#!/usr/bin/env python3
"""Draws the DAC unit array (cells/dac_array.sp) as common-centroid PMOS units in a dummy ring."""
import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

BITS = 9
UNITS = 2 ** (BITS + 1)
GATES = ["GREF"] + [f"G{bit}" for bit in reversed(range(BITS))]
DRAINS = ["DREF"] + [f"D{bit}" for bit in reversed(range(BITS))]
INNERS = ["SB"] + [f"S{bit}" for bit in reversed(range(BITS))]

# kit rules used below (um), by rule name
ENDCAP = 0.18            # Gat.c
POLY_SPACE = 0.18        # Gat.b
POLY_TO_ACTIVE = 0.07    # Gat.d
CONT = 0.16              # Cnt.a
CONT_IN_ACTIVE = 0.07    # Cnt.c
CONT_IN_POLY = 0.07      # Cnt.d
POLY_CONT_TO_ACTIVE = 0.14   # Cnt.e
PSD_ENCLOSURE = 0.18     # pSD.c
PSD_GATE = 0.30          # pSD.i
NWELL_ENCLOSURE = 0.31   # NW.c
VIA = 0.19               # V1.a, V2.a
TIE_TO_PAD = 0.30        # Act.b 0.21, with room for pSD.c between P+ and N+

PAD = CONT + 2 * CONT_IN_ACTIVE
GAP = 2 * POLY_TO_ACTIVE + PAD     # between two segments: room for a dummy's inner contact
JUMPER = 0.21                      # Metal1 under Via1 (V1.c)
RAIL = 0.24                        # Metal2
RAIL_PITCH = 0.80                  # gate and drain rails
INNER_PITCH = 0.50                 # inner rails, which sit still while their bit settles
STRAP = 0.30                       # Metal3
TIE_METAL = 0.28


class Refused(Exception):
    pass


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def kit_layers():
    path = KIT / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise Refused(f"the kit's layer table {path} is missing (is PDK_ROOT set?)")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source):
            table[name] = tuple(int(number) for number in source.split("/"))
    wanted = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
              "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing",
              "Via2.drawing", "Metal3.drawing", "Metal3.pin", "Metal3.text"]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise Refused(f"{path} has no layer {', '.join(missing)}")
    return {name: table[name] for name in wanted}


def kit_minimum(key):
    path = KIT / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise Refused(f"the kit's device table {path} is missing (is PDK_ROOT set?)")
    value = json.loads(path.read_text())["techParams"][key]
    return float(value.rstrip("u"))


def schematic_unit(path):
    """The sg13_lv_pmos segments of dac_unit as (w, l, ng) in um."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt\s+dac_unit\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise Refused(f"{path} has no subcircuit dac_unit")
    segments = []
    for line in body.group(0).splitlines():
        if re.search(r"\bsg13_lv_pmos\b", line):
            values = dict(re.findall(r"\b(w|l|ng)=([\d.]+)u?", line, re.I))
            segments.append((float(values["w"]), float(values["l"]), int(values.get("ng", 1))))
    return segments


def check(args):
    minimum_width, minimum_length = kit_minimum("pmos_minW"), kit_minimum("pmos_minL")
    if args.width < minimum_width - 1e-9:
        raise Refused(f"unit width {args.width} um is under the kit's minimum of {minimum_width} um")
    if args.length < minimum_length - 1e-9:
        raise Refused(f"segment length {args.length} um is under the kit's minimum of {minimum_length} um")
    if args.segments < 1:
        raise Refused("a unit needs at least one segment")
    segments = schematic_unit(args.schematic)
    if len(segments) != args.segments:
        raise Refused(f"{args.segments} series segments asked, but dac_unit in {args.schematic} has {len(segments)}")
    for w, l, ng in segments:
        if abs(w - args.width) > 1e-6 or abs(l - args.length) > 1e-6 or ng != 1:
            raise Refused(f"dac_unit in {args.schematic} has a {w}/{l} um segment with ng={ng}, "
                          f"but the layout asks for {args.width}/{args.length} um, ng=1")
    inner = (args.rows - 2) * (args.columns - 2)
    if args.rows < 3 or args.columns < 3 or inner < UNITS:
        raise Refused(f"a {args.rows} x {args.columns} grid leaves {max(inner, 0)} places inside its dummy ring, "
                      f"fewer than the {UNITS} units")
    if inner != UNITS:
        raise Refused(f"a {args.rows} x {args.columns} grid leaves {inner} places inside its dummy ring; "
                      f"the units fill exactly {UNITS}")
    if args.rows % 2:
        raise Refused(f"a {args.rows} x {args.columns} grid leaves {args.rows - 2} rows inside its dummy ring, "
                      "an odd number, so no checkerboard is symmetric about the centre")


class Unit:
    """Geometry of one unit in its own frame: x across the column, y along the row from the tie below."""

    def __init__(self, width, length, segments):
        self.width, self.length = width, length
        self.pad = max(width, PAD)
        self.strip = ENDCAP
        self.centre = self.strip + width / 2
        right = self.strip + width
        self.bridge = (right + POLY_TO_ACTIVE, right + POLY_TO_ACTIVE + CONT + 2 * CONT_IN_POLY)
        self.gate_contact = right + POLY_CONT_TO_ACTIVE + CONT / 2
        # The gate reaches past the bridge's inner edge by more than Gat.a, to avoid a narrow corner.
        self.gate_right = max(right + ENDCAP, self.bridge[0] + 0.15)
        self.pitch = self.bridge[1] + POLY_SPACE
        self.source_pad = 2 * PAD      # the tie is PAD tall and TIE_TO_PAD away
        self.gates = [self.source_pad + PAD + POLY_TO_ACTIVE + index * (length + GAP) for index in range(segments)]
        self.gaps = [start + length for start in self.gates[:-1]]
        self.drain_pad = self.gates[-1] + length + POLY_TO_ACTIVE
        self.height = self.drain_pad + PAD + TIE_TO_PAD
        self.contact_gap = self.gaps[(segments - 2) // 2] if self.gaps else None
        self.gate_rails, self.inner_rails, self.drain_rails = self.rails()

    def rails(self):
        if self.contact_gap is None:
            raise Refused("a single-segment unit has no gap for its gate contact")
        low = (self.source_pad + PAD + 0.5, self.contact_gap - 0.3)
        high = (self.contact_gap + GAP + 0.6, self.drain_pad - 0.4)

        # Half the inner rails go over each segment, next to the contact gap, so that the gate
        # and drain rails keep their wide pitch: at 0.5 um the drain rails' coupling doubled,
        # and the small bits' drains then settled too slowly for the comparator.
        half = len(INNERS) // 2
        pitches = [RAIL_PITCH] * (len(GATES) - 1) + [RAIL_PITCH] + [INNER_PITCH] * (len(INNERS) - half - 1)
        below = self.place(low, pitches)
        pitches = [INNER_PITCH] * (half - 1) + [RAIL_PITCH] + [RAIL_PITCH] * (len(DRAINS) - 1)
        above = self.place(high, pitches)
        gates, inner_low = below[:len(GATES)], below[len(GATES):]
        inner_high, drains = above[:half], above[half:]
        return gates, inner_high + inner_low, drains

    def place(self, span, pitches):
        """Tracks at the given steps, centred in span."""
        start, stop = span
        length = sum(pitches)
        if stop - start < length:
            raise Refused(f"{len(pitches) + 1} rails need {length:.2f} um, but a {self.length} um segment "
                          f"leaves {stop - start:.2f} um for them")
        first = (start + stop - length) / 2
        tracks = [first]
        for pitch in pitches:
            tracks.append(tracks[-1] + pitch)
        return [snap(track) for track in tracks]


class Drawing:
    def __init__(self, layers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dac_array")
        self.index = {name: self.layout.layer(*number) for name, number in layers.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, metal, name, x, y, width, height):
        self.box(f"{metal}.pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.top.shapes(self.index[f"{metal}.text"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def trailing_zeros(number):
    return (number & -number).bit_length() - 1


def placement(rows, columns):
    """Net of each inner place: 'bank', a bit number or 'spare'."""
    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    # The bank takes the checkerboard's even places. The odd places of the lower half are numbered
    # row by row, each row starting at its middle, and the n-th goes, with its mirror, to bit 8 - k
    # when n has k trailing zeros: bit 8 takes every other odd place, bit 7 every fourth, and so
    # on. The last, bit 0 with the spare as its mirror, lands next to the centre.
    nets = {(row, column): "bank" for row in range(rows) for column in range(columns) if (row + column) % 2 == 0}
    number = 0
    for row in range(rows // 2):
        odd = [column for column in range(columns) if (row + column) % 2]
        for index in range(len(odd)):
            place = (row, odd[(index + len(odd) // 2) % len(odd)])
            number += 1
            zeros = trailing_zeros(number)
            if zeros < BITS - 1:
                nets[place] = nets[mirror(place)] = BITS - 1 - zeros
            else:
                nets[place], nets[mirror(place)] = 0, "spare"
    return nets


def draw_unit(drawing, unit, x, y, net, rails):
    u = unit
    strip = (x + u.strip, x + u.strip + u.width)
    centre = x + u.centre
    pad = (centre - u.pad / 2, centre + u.pad / 2)
    inner = (strip[1] - u.pad, strip[1])

    # active: strip, end pads and inner pads
    drawing.box("Activ.drawing", strip[0], y + u.source_pad, strip[1], y + u.drain_pad + PAD)
    for bottom in (u.source_pad, u.drain_pad):
        drawing.box("Activ.drawing", pad[0], y + bottom, pad[1], y + bottom + PAD)
        drawing.square("Cont.drawing", centre, y + bottom + PAD / 2, CONT)
    for gap in u.gaps:
        drawing.box("Activ.drawing", inner[0], y + gap + POLY_TO_ACTIVE, inner[1], y + gap + GAP - POLY_TO_ACTIVE)

    # gates, joined by a poly bridge in every gap, contacted in one
    for start in u.gates:
        drawing.box("GatPoly.drawing", strip[0] - ENDCAP, y + start, x + u.gate_right, y + start + u.length)
    for gap in u.gaps:
        drawing.box("GatPoly.drawing", x + u.bridge[0], y + gap, x + u.bridge[1], y + gap + GAP)
    gate_contact = (x + u.gate_contact, y + u.contact_gap + GAP / 2)
    drawing.square("Cont.drawing", *gate_contact, CONT)

    left, right = centre - JUMPER / 2, gate_contact[0] + JUMPER / 2
    source_top = y + u.source_pad + PAD - CONT_IN_ACTIVE + 0.05
    drain_bottom = y + u.drain_pad + CONT_IN_ACTIVE - 0.05
    below, above = y + (PAD - TIE_METAL) / 2, y + u.height + (PAD + TIE_METAL) / 2
    if net in ("dummy", "spare"):
        # every terminal on VDDA; a dummy's inner nodes are tied as well, so that each of its
        # segments is a shorted device that LVS drops (the spare keeps its inner node, as drawn
        # in the schematic)
        drawing.box("Metal1.drawing", gate_contact[0] - JUMPER / 2, below, right, above)
        drawing.box("Metal1.drawing", left, below, right, source_top)
        drawing.box("Metal1.drawing", left, drain_bottom, right, above)
        if net == "dummy":
            for gap in u.gaps:
                middle = y + gap + GAP / 2
                drawing.square("Cont.drawing", (inner[0] + inner[1]) / 2, middle, CONT)
                drawing.box("Metal1.drawing", inner[0] + CONT_IN_ACTIVE - 0.05, middle - CONT / 2, right, middle + CONT / 2)
        return

    # source to the tie, drain and gate to their rails
    drawing.box("Metal1.drawing", left, below, left + JUMPER, source_top)
    gate_rail, inner_rail, drain_rail = (y + rail for rail in rails)
    drawing.box("Metal1.drawing", left, drain_rail - VIA / 2 - 0.05, left + JUMPER, y + u.drain_pad + PAD - CONT_IN_ACTIVE + 0.05)
    drawing.box("Metal1.drawing", gate_contact[0] - JUMPER / 2, gate_rail - VIA / 2 - 0.05, right, gate_contact[1] + CONT / 2 + 0.05)
    drawing.square("Via1.drawing", centre, drain_rail, VIA)
    drawing.square("Via1.drawing", gate_contact[0], gate_rail, VIA)

    # the inner node of the contact gap to its bit's rail, up or down, in a jumper of minimum
    # width; the via sits off centre to keep Metal1 space from the gate jumper beside it
    inner_x, middle = (inner[0] + inner[1]) / 2, y + u.contact_gap + GAP / 2
    via_x = inner_x - 0.03
    drawing.square("Cont.drawing", inner_x, middle, CONT)
    drawing.box("Metal1.drawing", inner_x - CONT / 2, min(middle - CONT / 2 - 0.05, inner_rail),
                inner_x + CONT / 2, max(middle + CONT / 2 + 0.05, inner_rail))
    drawing.box("Metal1.drawing", via_x - VIA / 2 - 0.01, inner_rail - VIA / 2 - 0.05, via_x + VIA / 2 + 0.01, inner_rail + VIA / 2 + 0.05)
    drawing.square("Via1.drawing", via_x, inner_rail, VIA)


def build(args):
    check(args)
    layers = kit_layers()
    unit = Unit(args.width, args.length, args.segments)
    rows, columns = args.rows - 2, args.columns - 2
    nets = placement(rows, columns)
    drawing = Drawing(layers)
    pitch, height = unit.pitch, unit.height

    # implant edges, and the tie columns just outside them
    active_left = unit.strip + unit.width - unit.pad
    last = (args.columns - 1) * pitch
    psd = (min(active_left - PSD_ENCLOSURE, unit.strip - PSD_GATE),
           last + max(unit.centre + unit.pad / 2 + PSD_ENCLOSURE, unit.strip + unit.width + PSD_GATE))
    margin = TIE_TO_PAD - PSD_ENCLOSURE
    tie = (snap(psd[0] - margin - PAD), snap(max(psd[1] + margin, last + unit.bridge[1] + POLY_SPACE)))

    # places, ring included
    counts = {}
    for row in range(args.rows):
        for column in range(args.columns):
            inside = 0 < row <= rows and 0 < column <= columns
            net = nets[(row - 1, column - 1)] if inside else "dummy"
            counts[net] = counts.get(net, 0) + 1
            rails = None
            if net not in ("dummy", "spare"):
                track = 0 if net == "bank" else BITS - net
                rails = (unit.gate_rails[track], unit.inner_rails[track], unit.drain_rails[track])
            draw_unit(drawing, unit, column * pitch, row * height, net, rails)
    expected = {"bank": 512, "spare": 1, **{bit: 2 ** bit for bit in range(BITS)}}
    for net, count in expected.items():
        if counts.get(net) != count:
            raise Refused(f"placement gave {counts.get(net, 0)} units to {net}, not {count}")

    # ties: one row between every two rows of units and a column at each side, all on VDDA
    top = args.rows * height
    for row in range(args.rows + 1):
        y = row * height
        drawing.box("Activ.drawing", tie[0], y, tie[1] + PAD, y + PAD)
        drawing.box("Metal1.drawing", tie[0], y + (PAD - TIE_METAL) / 2, tie[1] + PAD, y + (PAD + TIE_METAL) / 2)
        for column in range(args.columns):
            drawing.square("Cont.drawing", column * pitch + unit.bridge[0] + 0.05, y + PAD / 2, CONT)
    for x in tie:
        drawing.box("Activ.drawing", x, 0, x + PAD, top + PAD)
        drawing.box("Metal1.drawing", x + (PAD - TIE_METAL) / 2, 0, x + (PAD + TIE_METAL) / 2, top + PAD)
        for step in range(1, int(top)):
            drawing.square("Cont.drawing", x + PAD / 2, step + PAD / 2, CONT)

    # implant and well
    for row in range(args.rows):
        y = row * height
        drawing.box("pSD.drawing", psd[0], y + unit.source_pad - PSD_ENCLOSURE, psd[1], y + unit.drain_pad + PAD + PSD_ENCLOSURE)
    drawing.box("NWell.drawing", tie[0] - NWELL_ENCLOSURE, -NWELL_ENCLOSURE, tie[1] + PAD + NWELL_ENCLOSURE, top + PAD + NWELL_ENCLOSURE)

    # rails in every row of units, one Metal3 strap a net across the rows
    for row in range(1, rows + 1):
        y = row * height
        for track in unit.gate_rails + unit.inner_rails + unit.drain_rails:
            drawing.box("Metal2.drawing", tie[0], y + track - RAIL / 2, tie[1] + PAD, y + track + RAIL / 2)
    # the inner rails get straps but no label, since they are no ports of the array
    ports = list(zip(GATES, unit.gate_rails)) + list(zip(DRAINS, unit.drain_rails))
    straps = ports + list(zip(INNERS, unit.inner_rails))
    for index, (name, track) in enumerate(straps):
        # between one column's gate via and the next column's drain via
        column = 1 + int((index + 0.5) * columns / len(straps))
        x = (column + 1) * pitch - 0.08
        drawing.box("Metal3.drawing", x - STRAP / 2, height + track - 0.5, x + STRAP / 2, top + PAD)
        for row in range(1, rows + 1):
            drawing.square("Via2.drawing", x, row * height + track, VIA)
        if name not in INNERS:
            drawing.label("Metal3", name, x, top + PAD - 0.4, STRAP, 0.6)
    drawing.label("Metal1", "VDDA", tie[0] + PAD / 2, top / 2, TIE_METAL, 1.0)

    devices = args.rows * args.columns * args.segments
    box = drawing.top.dbbox()
    print(f"dac_array: {args.rows} x {args.columns} places, {counts['dummy']} dummies, {devices} devices, "
          f"{box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.0f} um2)")
    return drawing.layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "dac_array.gds"))
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "dac_array.sp"))
    parser.add_argument("--rows", type=int, default=10, help="rows of places, dummy ring included")
    parser.add_argument("--columns", type=int, default=130, help="columns of places, dummy ring included")
    parser.add_argument("--segments", type=int, default=2, help="series segments a unit")
    parser.add_argument("--width", type=float, default=0.15, help="unit width (um)")
    parser.add_argument("--length", type=float, default=11.0, help="length of one segment (um)")
    args = parser.parse_args()
    try:
        layout = build(args)
    except Refused as problem:
        sys.exit(f"dac_array.py: refused: {problem}; no layout written")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.stem + ".partial" + out.suffix)
    layout.write(str(partial))
    os.replace(partial, out)


if __name__ == "__main__":
    main()
