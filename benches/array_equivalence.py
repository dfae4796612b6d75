"""Magic's own netlist of the DAC array against the merged one that the whole IP simulates, each
through signoff sim on a scratch copy of the configuration, written to doc/array_equivalence.md."""

import argparse
import csv
import io
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/phorvo.toml")
WORK = Path("build/equivalence")
MERGED_LINE = 'extracted = "build/layout/dac_array.merged.spice"'
SWEEP_LINE = 'command = "python3 benches/sweep.py"'
SWEEP_TEMPS_C = [-20, 50, 110]

# side: name in the record, array netlist
SIDES = {
    "magic": ("Magic's netlist", Path("build/extracted/dac_array.spice")),
    "merged": ("merged netlist", Path("build/layout/dac_array.merged.spice")),
}

# bench, corner, its log, the figures read, and the row whose value shows that signoff kept the run
RUNS = [
    ("sweep", "tt", "command.log", ["code_m20", "code_50", "code_110"], None),
    ("dac_step", "ss_cold", "run.log", ["settle_lsb"], "dac_settling"),
    ("stab", "tt", "command.log", ["gref_phase_margin_deg"], "gref_stability"),
    ("stab", "ss_cold", "command.log", ["gref_phase_margin_deg"], "gref_stability"),
]

# bench, corner, figure, what it is, allowed difference (zero: equal)
CRITERIA = [
    ("sweep", "tt", "code_m20", "code at -20 C", 0),
    ("sweep", "tt", "code_50", "code at 50 C", 0),
    ("sweep", "tt", "code_110", "code at 110 C", 0),
    ("dac_step", "ss_cold", "settle_lsb", "settle_lsb (LSB)", 0.02),
    ("stab", "tt", "gref_phase_margin_deg", "gref_phase_margin_deg (deg)", 0.5),
    ("stab", "ss_cold", "gref_phase_margin_deg", "gref_phase_margin_deg (deg)", 0.5),
]

_SUBCKT = re.compile(r"^\s*\.subckt\s+dac_array\b(.*?)^\s*\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def scratch_config(text, netlist):
    """The configuration with the array's extracted netlist swapped and sweep cut to SWEEP_TEMPS_C."""
    for line in (MERGED_LINE, SWEEP_LINE):
        if text.count(line) != 1:
            raise ValueError(f"{CONFIG} must hold '{line}' exactly once")
    temps = ",".join(str(temp_c) for temp_c in SWEEP_TEMPS_C)
    header = f"# scratch copy of {CONFIG} by benches/array_equivalence.py, kept out of signoff/, which CI runs\n"
    text = header + text.replace(MERGED_LINE, f'extracted = "{netlist}"')
    # an equals sign keeps argparse from reading "-20,..." as an option
    return text.replace(SWEEP_LINE, f'command = "python3 benches/sweep.py --temps={temps}"')


def array_devices(text):
    """Devices in the dac_array subcircuit of a netlist."""
    match = _SUBCKT.search(text)
    if not match:
        raise ValueError("no dac_array subcircuit")
    count = sum(1 for line in match.group(1).splitlines() if line.strip()[:1].lower() in ("x", "m"))
    if count == 0:
        raise ValueError("dac_array holds no device")
    return count


def row_value(text, row, corner):
    """The value that signoff's values.csv gives a row at a corner."""
    table = list(csv.DictReader(io.StringIO(text)))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise ValueError("values.csv has no row, where and value columns")
    found = [entry["value"] for entry in table if entry["row"] == row and entry["where"] == corner]
    if len(found) != 1:
        raise ValueError(f"values.csv gives {row} at {corner} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"values.csv gives {row} at {corner} as '{found[0]}'") from None
    if not math.isfinite(value):
        raise ValueError(f"values.csv gives {row} at {corner} as {value}")
    return value


def read_run(folder, bench, corner, log_name, names, row):
    """Figures of one signoff sim run and the number of array devices that it simulated."""
    run = Path(folder) / "spec" / bench / corner
    for path in (run / log_name, run / "cells.spice", Path(folder) / "spec" / "values.csv"):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    figures = measure.read_figures((run / log_name).read_text(), names)
    if row:
        row_value((Path(folder) / "spec" / "values.csv").read_text(), row, corner)
    return figures, array_devices((run / "cells.spice").read_text())


def compare(magic, merged, allowed):
    """Merged minus Magic's, and whether it is within allowed."""
    # rounded so that printed figures exactly the allowed step apart count as within it
    difference = round(merged - magic, 9)
    return difference, abs(difference) <= allowed


def number(value, signed=False):
    if value == 0:
        return "0"
    return f"{value:+.6g}" if signed else f"{value:.6g}"


def commit():
    state = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if state.returncode != 0:
        raise RuntimeError("git describe failed")
    return state.stdout.strip()


def judged(results):
    """Each criterion with both figures, their difference and whether it holds."""
    rows = []
    for bench, corner, figure, about, allowed in CRITERIA:
        magic = results["magic"][(bench, corner)][0][figure]
        merged = results["merged"][(bench, corner)][0][figure]
        rows.append((bench, corner, figure, about, allowed, magic, merged, *compare(magic, merged, allowed)))
    return rows


def document(results, devices, revision):
    """results: side -> (bench, corner) -> (figures, cpu seconds, load average at start)."""
    temps = ", ".join(str(temp_c) for temp_c in SWEEP_TEMPS_C[:-1]) + f" and {SWEEP_TEMPS_C[-1]} C"
    lines = [
        "# DAC array: merged and unmerged netlists",
        "",
        f"Generated by `benches/array_equivalence.py` (`make equivalence`) from commit {revision}. Every figure "
        "here comes from `signoff sim` runs on the extracted DAC array, with the other blocks as schematics.",
        "",
        "The whole IP simulates the drawn array through `build/layout/dac_array.merged.spice`, in which "
        "`layout/merge.py` has merged each bit's parallel devices of Magic's netlist into one device with "
        "m = count. Magic's own netlist is exact but slow in whole-converter decks (see the CPU times below), "
        "so we compare the two once on the same benches. Each side runs on a scratch copy of "
        f"`{CONFIG}` that differs from it only in the array's `extracted` netlist and in `sweep`, which "
        f"converts at {temps} only (`--temps`). A run's folder is `{WORK}/SIDE/BENCH_CORNER`, and the device "
        "count is that of the array in each run's own netlist.",
        "",
        "| side | array netlist | devices | configuration | runs |",
        "|---|---|---|---|---|",
    ]
    for side, (name, netlist) in SIDES.items():
        lines.append(f"| {name} | `{netlist}` | {devices[side]} | `{WORK}/{side}.toml` | `{WORK}/{side}/` |")

    lines += [
        "",
        "## Figures",
        "",
        "The difference is the merged figure minus Magic's.",
        "",
        "| run | figure | Magic's netlist | merged netlist | difference | criterion | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for bench, corner, figure, about, allowed, magic, merged, difference, holds in judged(results):
        criterion = "equal" if allowed == 0 else f"within {number(allowed)}"
        lines.append(f"| {bench} at {corner} | {about} | {number(magic)} | {number(merged)} | "
                     f"{number(difference, signed=True)} | {criterion} | {'holds' if holds else 'missed'} |")

    lines += [
        "",
        "## CPU time",
        "",
        "CPU time is the user and system time of `signoff sim` and every process that it ran. The runs went one "
        "at a time, Magic's netlist first, and the machine's load moves these times (the last column gives the "
        "one-minute load average as each run started).",
        "",
        "| run | Magic's netlist (CPU-s) | merged netlist (CPU-s) | ratio | load average at the starts |",
        "|---|---|---|---|---|",
    ]
    totals = {side: 0.0 for side in SIDES}
    for bench, corner, *_ in RUNS:
        magic = results["magic"][(bench, corner)]
        merged = results["merged"][(bench, corner)]
        totals["magic"] += magic[1]
        totals["merged"] += merged[1]
        label = f"{bench} at {corner}" + (f" ({len(SWEEP_TEMPS_C)} decks at once)" if bench == "sweep" else "")
        lines.append(f"| {label} | {magic[1]:.0f} | {merged[1]:.0f} | {magic[1] / merged[1]:.1f} | "
                     f"{magic[2]:.1f} and {merged[2]:.1f} |")
    lines.append(f"| all | {totals['magic']:.0f} | {totals['merged']:.0f} | "
                 f"{totals['magic'] / totals['merged']:.1f} | |")
    return "\n".join(lines) + "\n"


def simulate(config, bench, corner, folder):
    """One signoff sim run; its CPU time and the load average at its start."""
    load = os.getloadavg()[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder.with_suffix(".log"), "w") as log:
        state = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1",
                                "--out", str(folder)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # signoff sim exits 1 when a row misses its limit or goes unmeasured (sweep's fit needs 0 and
    # 100 C), so a run is judged by its figures; any other status is a failed run
    if state.returncode not in (0, 1):
        raise RuntimeError(f"signoff sim {bench} at {corner} exited with {state.returncode}; see {folder}.log")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, load


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path, help="the record, doc/array_equivalence.md")
    args = parser.parse_args()

    work = ROOT / WORK
    work.mkdir(parents=True, exist_ok=True)
    text = (ROOT / CONFIG).read_text()
    results, devices = {}, {}
    try:
        for side, (name, netlist) in SIDES.items():
            if not (ROOT / netlist).is_file():
                raise FileNotFoundError(f"{netlist} is missing: run make merged")
            devices[side] = array_devices((ROOT / netlist).read_text())
            (work / f"{side}.toml").write_text(scratch_config(text, netlist))
        if devices["magic"] <= devices["merged"]:
            raise ValueError(f"Magic's netlist holds {devices['magic']} devices, the merged one {devices['merged']}")

        for bench, corner, log_name, names, row in RUNS:
            for side in SIDES:
                folder = work / side / f"{bench}_{corner}"
                folder.parent.mkdir(parents=True, exist_ok=True)
                print(f"array_equivalence: {bench} at {corner}, {side} side", flush=True)
                cpu, load = simulate(WORK / f"{side}.toml", bench, corner, folder)
                figures, simulated = read_run(folder, bench, corner, log_name, names, row)
                if simulated != devices[side]:
                    raise ValueError(f"{folder} simulated {simulated} array devices, {SIDES[side][1]} holds "
                                     f"{devices[side]}")
                results.setdefault(side, {})[(bench, corner)] = (figures, cpu, load)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"array_equivalence: {error}; nothing written")

    args.out.write_text(document(results, devices, commit()))
    found = [row for row in judged(results) if not row[-1]]
    for bench, corner, figure, _, _, magic, merged, _, _ in found:
        print(f"array_equivalence: missed: {bench} at {corner}, {figure}: {number(magic)} on Magic's netlist, "
              f"{number(merged)} merged")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
