#!/usr/bin/env python3
"""CPU time of every bench run in signoff's output folders, from the cpu_s figure each run prints."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = (\S+)\s*$", re.M)
LOGS = ("command.log", "run.log")


def run_seconds(folder):
    """The last cpu_s of a run folder's log, or None when the run printed none."""
    for name in LOGS:
        log = folder / name
        if log.is_file():
            found = FIGURE.findall(log.read_text(errors="replace"))
            if not found:
                return None
            try:
                return float(found[-1])
            except ValueError as error:
                raise ValueError(f"{log}: cpu_s is no number: {found[-1]}") from error
    raise FileNotFoundError(f"{folder} has no {' or '.join(LOGS)}")


def runs(out):
    """(stage, bench, folder) of every bench run below one signoff output folder."""
    out = Path(out)
    if not (out / "report.json").is_file():
        raise FileNotFoundError(f"{out} holds no signoff report")
    stages = [("spec", out / "spec")]
    stages += [(f"fault {fault.name}", fault / "run" / "spec") for fault in sorted((out / "faults").glob("*"))]
    found = []
    for stage, spec in stages:
        for bench in sorted(path for path in spec.glob("*") if path.is_dir()):
            for where in sorted(path for path in bench.glob("*") if path.is_dir()):
                found.append((stage, bench.name, where))
    return found


def table(outs):
    """Rows of (configuration, stage, bench, runs, CPU seconds, runs without a figure)."""
    rows = {}
    for out in outs:
        for stage, bench, folder in runs(out):
            key = (Path(out).name, stage, bench)
            count, seconds, missing = rows.get(key, (0, 0.0, 0))
            value = run_seconds(folder)
            rows[key] = (count + 1, seconds + (value or 0.0), missing + (value is None))
    return [(*key, *value) for key, value in rows.items()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outs", nargs="+", help="signoff output folders, such as build/signoff/phorvo")
    args = parser.parse_args()
    try:
        rows = table(args.outs)
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_table.py: {error}")
    print("| configuration | stage | bench | runs | CPU-s | runs without a figure |")
    print("|---|---|---|---|---|---|")
    for configuration, stage, bench, count, seconds, missing in rows:
        print(f"| {configuration} | {stage} | {bench} | {count} | {seconds:.0f} | {missing} |")
    total = sum(row[4] for row in rows)
    missing = sum(row[5] for row in rows)
    print(f"benches: {total:.0f} CPU-s ({total / 60:.1f} CPU-min) in {sum(row[3] for row in rows)} runs; "
          f"{missing} runs printed no CPU time")


if __name__ == "__main__":
    main()
