"""Plain ngspice decks around signoff's header and netlist, each run in a folder of its own."""

import os
import re
import resource
import subprocess
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice's last resort when gmin and source stepping fail: the solution it finds is a
# transient's end point, which can leave the self-biased cores or a latch unsettled
FALLBACK_OP = re.compile(r"transient op", re.IGNORECASE)


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def compose(title, header, netlist, body, temp_c=None, includes=()):
    """A deck: title, the corner's header (its .temp replaced when temp_c is given), the cells, the body."""
    lines = [f"* {title}"]
    if temp_c is not None:
        header = re.sub(r"(?im)^\s*\.temp\b.*$", "", header)
    lines.append(header)
    if temp_c is not None:
        lines.append(f".temp {temp_c}")
    lines.append(f".include {netlist}")
    lines += [f".include {path}" for path in includes]
    lines += [body.replace("$ROOT", str(ROOT)), ".end", ""]
    return "\n".join(lines)


def run(folder, text, name="run"):
    """Run one deck in folder; its log is returned, and a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = log_path.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder / name}.sp")
    return output


def refuse_fallback(log, label):
    """A log whose operating point came from ngspice's transient fallback is refused."""
    if FALLBACK_OP.search(log):
        raise RuntimeError(f"{label}: operating point only by ngspice's transient fallback")
    return log


def checked_figures(log, label, names):
    """Figures of one deck's log, refused when its operating point came from ngspice's fallback."""
    return measure.read_figures(refuse_fallback(log, label), names)


def signoff_inputs():
    """The corner's header text and the netlist path that signoff gives a command bench."""
    return Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"]


def read_ascii_raw(path):
    """Vector names and a points-by-vectors array from an ngspice raw file written with filetype=ascii."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: not an ascii raw file") from error
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values for {count} vectors at {points} points")
    data = [[float(numbers[p * count + k]) for k in range(count)] for p in range(points)]
    return names, data


# KLU can't add the matrix entries that some .nodeset lines need, and the deck then stops
# with "out of memory", so a deck that starts from nodesets takes the Sparse solver
SPARSE = ".option sparse\n"


def nodesets_at(names, data, time):
    """.nodeset lines holding every circuit node at its value at the last point not after time."""
    if names[0] != "time":
        raise ValueError("the first vector must be time")
    rows = [row for row in data if row[0] <= time * (1 + 1e-9)]
    if not rows:
        raise ValueError(f"no point at or before {time}")
    return nodesets_of(names, rows[-1])


def sweep_nodesets(path, sweep):
    """.nodeset lines from the first point of a DC sweep's ascii raw file, whose scale must be
    sweep exactly; a sweep cut short is refused."""
    names, data = read_ascii_raw(path)
    scale = [row[0] for row in data]
    if not names[0].endswith(("-sweep", "-sweep)")) or len(scale) != len(sweep) or \
            any(abs(a - b) > 1e-9 * max(1.0, abs(b)) for a, b in zip(scale, sweep)):
        raise ValueError(f"{path}: not the sweep expected")
    return nodesets_of(names, data[0])


def nodesets_of(names, row):
    lines = []
    for name, value in zip(names[1:], row[1:]):
        if "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise ValueError("no node voltages in the raw file")
    return SPARSE + "\n".join(lines) + "\n"


def settle_text(circuit, sources, stop_us, start_us, step="20n", largest="20n"):
    """A transient from a cold supply: each DC source of the circuit swapped for its waveform,
    steps of at most largest, resampled every step from start_us to stop_us into settle.raw
    for the nodesets."""
    for old, new in sources.items():
        if old not in circuit:
            raise ValueError(f"the circuit no longer has '{old}'")
        circuit = circuit.replace(old, new)
    return circuit + f""".control
set filetype=ascii
tran {step} {stop_us}u {start_us}u {largest} uic
linearize
write settle.raw
.endc
"""


def tian(probe, node, injector, prefix, start="1k", stop="1g", points=40, margin=None):
    """Control lines for a return ratio by Tian's method: voltage injection in the zero-volt
    probe, then current injection at node, its far side; prints the phase margin (as margin,
    or PREFIX_margin_deg), PREFIX_gain_db and PREFIX_unity_mhz. A loop whose gain stays below
    0 dB at every frequency can't ring, and is printed with 180 deg and a unity frequency of 0."""
    margin = margin or f"{prefix}_margin_deg"
    return f"""
op
alter @v.{probe}[acmag] = 1
ac dec {points} {start} {stop}
set vplot = $curplot
alter @v.{probe}[acmag] = 0
alter @{injector}[acmag] = 1
ac dec {points} {start} {stop}
let a = {{$vplot}}.i(v.{probe})
let b = {{$vplot}}.v({node})
let c = i(v.{probe})
let d = v({node})
let t = -1 / (1 - 1 / (2 * (a * d - b * c) - b - c))
let mag = abs(t)
let ph = cph(t) * 180 / pi
let gain_db = db(mag[0])
let peak = vecmax(mag)
if peak < 1
  let margin = 180
  let unity_mhz = 0
else
  meas ac f_unity when mag=1 fall=1
  meas ac ph_unity find ph when mag=1 fall=1
  let margin = 180 + ph_unity
  let unity_mhz = f_unity / 1e6
end
echo "{margin} = $&margin"
echo "{prefix}_gain_db = $&gain_db"
echo "{prefix}_unity_mhz = $&unity_mhz"
"""


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b\s*([^\s;$]*)", re.IGNORECASE)


def subcircuits(lines):
    """Top-level subcircuit definitions of a netlist as (lowercase name, first line, .ends line)."""
    found, open_blocks = [], []
    for index, line in enumerate(lines):
        if match := SUBCKT.match(line):
            open_blocks.append((match[1].lower(), index))
        elif match := ENDS.match(line):
            if not open_blocks:
                raise ValueError(f"line {index + 1}: .ends outside any subcircuit")
            name, first = open_blocks.pop()
            if match[1] and match[1].lower() != name:
                raise ValueError(f"line {index + 1}: .ends {match[1]} closes subcircuit {name}")
            if not open_blocks:
                found.append((name, first, index))
    if open_blocks:
        raise ValueError(f"subcircuit {open_blocks[-1][0]} has no .ends")
    return found


def with_probe(text, cell, probe, moves):
    """The netlist text with a zero-volt probe put into its copy of cell.

    probe is the source's line (name, new node, old node, 0) and moves lists (device, pin,
    old node, new node): each device's pin (0 for its first node) goes from the old node to
    the new one, so that the probe carries that branch alone."""
    lines = text.splitlines()
    blocks = [block for block in subcircuits(lines) if block[0] == cell.lower()]
    if len(blocks) != 1:
        raise ValueError(f"the netlist holds {len(blocks)} {cell} subcircuits, not one")
    _, first, last = blocks[0]

    fields = probe.split()
    if len(fields) != 4 or not fields[0].lower().startswith("v") or fields[3] != "0":
        raise ValueError(f"not a zero-volt probe: {probe!r}")
    ends = {fields[1].lower(), fields[2].lower()}
    pairs = {(old.lower(), new.lower()) for _, _, old, new in moves}
    if len(pairs) != 1 or set(*pairs) != ends:
        raise ValueError(f"the moves {moves} do not join the probe's two nodes")
    fresh = next(iter(pairs))[1]
    body = [line.split() for line in lines[first + 1:last]]
    if any(fresh in (word.lower() for word in words[1:]) for words in body if words and words[0][0] not in "*.+"):
        raise ValueError(f"{cell} already has a node {fresh}")

    for device, pin, old, new in moves:
        found = [index for index in range(first + 1, last) if lines[index].split()[:1] == [device]]
        if len(found) != 1:
            raise ValueError(f"{cell} holds {len(found)} devices named {device}, not one")
        words = lines[found[0]].split()
        if words[pin + 1].lower() != old.lower():
            raise ValueError(f"{device} pin {pin} is on {words[pin + 1]}, not {old}")
        words[pin + 1] = new
        lines[found[0]] = " ".join(words)
    return "\n".join(lines[:last] + [probe] + lines[last:]) + "\n"


def probed_netlist(folder, probes):
    """signoff's netlist with each (cell, probe, moves) put in, written into folder."""
    _, netlist = signoff_inputs()
    text = Path(netlist).read_text()
    for cell, probe, moves in probes:
        text = with_probe(text, cell, probe, moves)
    path = Path(folder) / "cells_probed.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def print_cpu_time():
    """The CPU time of this bench and every simulation it ran, as the figure cpu_s."""
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {used:.1f}", flush=True)
