#!/usr/bin/env python3
"""Merges the parallel devices of Magic's dac_array netlist into one device with m = count."""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
TOLERANCE = 1e-9


class Refused(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise Refused(f"'{text}' is no number")
    number = float(match.group(1))
    return number * SCALE[match.group(2).lower()] if match.group(2) else number


def parse(text):
    """Header, devices as (name, nets, model, parameters), other element lines and the closing line."""
    lines = text.splitlines()
    header, devices, others, closing = [], [], [], None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if closing is not None:
            if stripped:
                raise Refused(f"line {number} follows .ends: '{stripped}'")
            continue
        if not stripped or stripped.startswith("*"):
            (header if not devices and not others else others).append(line)
            continue
        if stripped.startswith("+"):
            raise Refused(f"line {number} continues a line, which Magic's netlist never does: '{stripped}'")
        first = stripped.split()[0].lower()
        if first == ".subckt":
            if devices or others or any(entry.lower().startswith(".subckt") for entry in header):
                raise Refused(f"line {number}: a second .subckt")
            header.append(line)
        elif first == ".ends":
            closing = line
        elif first[0] == "x":
            fields = stripped.split()
            named = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
            nets, model = fields[1:named - 1], fields[named - 1]
            if len(nets) != 4:
                raise Refused(f"line {number} is no four-terminal device: '{stripped}'")
            parameters = OrderedDict()
            for field in fields[named:]:
                if "=" not in field:
                    raise Refused(f"line {number} has a parameter with no value: '{field}'")
                key, text_value = field.split("=", 1)
                parameters[key.lower()] = text_value
            if "m" in parameters:
                raise Refused(f"line {number} is merged already (m={parameters['m']})")
            for key in AREAS + ("w", "l"):
                if key not in parameters:
                    raise Refused(f"line {number} has no {key}: '{stripped}'")
                value(parameters[key])
            devices.append((fields[0], tuple(nets), model, parameters))
        elif first[0] in "cr":
            fields = stripped.split()
            if len(fields) != 4:
                raise Refused(f"line {number} is no two-terminal element: '{stripped}'")
            value(fields[3])
            others.append(line)
        else:
            raise Refused(f"line {number} is not read: '{stripped}'")
    if not any(entry.lower().startswith(".subckt") for entry in header):
        raise Refused("no .subckt line")
    if closing is None:
        raise Refused("no .ends line")
    if not devices:
        raise Refused("no device")
    return header, devices, others, closing


def merge(devices):
    """Groups of devices with the same four nets, model, W and L; a group whose four terminals
    are one net (a dummy) is dropped and counted apart."""
    groups, dummies = OrderedDict(), 0
    for name, nets, model, parameters in devices:
        if len(set(nets)) == 1:
            dummies += 1
            continue
        key = (nets, model.lower(), value(parameters["w"]), value(parameters["l"]),
               tuple((k, v) for k, v in parameters.items() if k not in AREAS + ("w", "l")))
        groups.setdefault(key, []).append((name, parameters))
    return groups, dummies


def net_sums(entries):
    """Sum of drain and source areas and perimeters on each net, from (nets, m, parameters)."""
    sums = {}
    for nets, count, parameters in entries:
        drain, source = nets[0], nets[2]
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = sums.setdefault(net, [0.0, 0.0])
            total[0] += count * value(parameters[area])
            total[1] += count * value(parameters[perimeter])
    return sums


def capacitance(others):
    return sum(value(line.split()[3]) for line in others if line.strip()[0] in "cC")


def write(header, groups, others, closing):
    lines = list(header)
    merged = []
    for index, ((nets, model, *_), members) in enumerate(groups.items()):
        count = len(members)
        parameters = OrderedDict(members[0][1])
        for key in AREAS:
            parameters[key] = f"{sum(value(p[key]) for _, p in members) / count:.6g}"
        parameters["m"] = str(count)
        merged.append((nets, count, parameters))
        fields = " ".join(f"{key}={text}" for key, text in parameters.items())
        lines.append(f"X{index} {' '.join(nets)} {model} {fields}")
    lines += others
    lines.append(closing)
    return "\n".join(lines) + "\n", merged


def compare(original, merged):
    """Per-net sums of the kept devices against the merged ones; a difference refuses."""
    report, worst = [], 0.0
    for net in sorted(set(original) | set(merged)):
        before, after = original.get(net, [0.0, 0.0]), merged.get(net, [0.0, 0.0])
        for which in (0, 1):
            scale = max(abs(before[which]), abs(after[which]), 1e-30)
            worst = max(worst, abs(before[which] - after[which]) / scale)
        report.append(f"{net:>10}  area {before[0] * 1e12:12.4f} {after[0] * 1e12:12.4f} um2"
                      f"  perimeter {before[1] * 1e6:12.3f} {after[1] * 1e6:12.3f} um")
    if worst > TOLERANCE:
        raise Refused(f"merged sums differ from Magic's by {worst:.3g} of a net's total")
    return report


def run(source, target):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise Refused(f"can't read {source}: {error.strerror}")
    header, devices, others, closing = parse(text)
    groups, dummies = merge(devices)
    kept = [(nets, 1, parameters) for _, nets, _, parameters in devices if len(set(nets)) > 1]
    out, merged = write(header, groups, others, closing)
    report = compare(net_sums(kept), net_sums(merged))
    written = [line for line in out.splitlines() if line.strip()[:1] in ("C", "c", "R", "r")]
    if written != [line for line in others if line.strip()[:1] in ("C", "c", "R", "r")]:
        raise Refused("the merged netlist lost or changed a capacitor or resistor")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged from {Path(source).name} by layout/merge.py: parallel devices as one "
                      f"with m, junction areas per device, {dummies} dummy segments dropped\n" + out)
    print(f"merge.py: {len(devices)} devices in, {dummies} dummies dropped, {len(groups)} devices out, "
          f"{len(others)} other elements kept, {capacitance(others) * 1e15:.1f} fF of capacitance in both")
    print(f"{'net':>10}  sums of the kept devices in Magic's netlist, then in the merged one")
    print("\n".join(report))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default=str(ROOT / "build" / "extracted" / "dac_array.spice"))
    parser.add_argument("target", nargs="?", default=str(ROOT / "build" / "layout" / "dac_array.merged.spice"))
    args = parser.parse_args()
    try:
        run(args.source, args.target)
    except Refused as problem:
        sys.exit(f"merge.py: refused {args.source}: {problem}; nothing written")


if __name__ == "__main__":
    main()
