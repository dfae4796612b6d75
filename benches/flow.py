"""The sequencer through the stock ORFS flow on ihp-sg13g2, then its timing, area and current."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
PLATFORM = "ihp-sg13g2"
NICKNAME = "phorvo_seq"
CORES = 2

# The slow and fast corners judge timing. Power is read at typical, 1.2 V and 25 C.
TIMING_CORNERS = ["slow", "fast"]
POWER_CORNER = "typ"
POWER_SUPPLY_V = 1.2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# report parsing

def single_line(text, prefix, pattern, what):
    """The one line that starts with prefix, matched whole against pattern; anything else raises."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise ValueError(f"{what}: expected one line starting '{prefix}', found {len(lines)}")
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise ValueError(f"{what}: unparsed line '{lines[0]}'")
    return match


def worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack -max (setup) or -min (hold)."""
    if kind not in ("max", "min"):
        raise ValueError(f"unknown slack kind {kind}")
    match = single_line(text, f"worst slack {kind}", rf"worst slack {kind} ({NUMBER})", f"{kind} slack")
    return float(match.group(1))


def design_area(text):
    """Standard-cell area in um2 from report_design_area."""
    match = single_line(text, "Design area", rf"Design area ({NUMBER}) u(?:m)?\^2 ({NUMBER})% utilization\.",
                        "design area")
    return float(match.group(1))


def block_area(text, name):
    """Core or die area in um2, as report.tcl prints it."""
    match = single_line(text, f"{name} area", rf"{name} area ({NUMBER}) um\^2", f"{name} area")
    return float(match.group(1))


def total_power(text):
    """Total power in W from the Total row of report_power."""
    if "Power (Watts)" not in text:
        raise ValueError("power: no report_power table")
    pattern = rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})%"
    match = single_line(text, "Total ", pattern, "power")
    internal, switching, leakage, total = (float(match.group(index)) for index in range(1, 5))
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ValueError(f"power: total {total} W is not the sum of its parts")
    return total


def route_violations(route_log, drc_report):
    """The detailed router's final violation count, checked against its last DRC report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.MULTILINE)
    if not counts:
        raise ValueError("route: no violation count in the detailed router's log")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ValueError(f"route: the log counts {count} violations and the DRC report lists {listed}")
    return count


def worst(values):
    """The least of the corners' slacks."""
    values = list(values)
    if not values:
        raise ValueError("no corners to judge")
    return min(values)


# flow runs

def make_command(work, *targets):
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set; it must name ORFS's flow folder")
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", *targets]


def flow_variables(work, names):
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)),
                            capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(": ")
        if key in names:
            values[key] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise RuntimeError(f"the flow did not name {', '.join(missing)}")
    return values


def run_flow(work):
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / NICKNAME, ignore_errors=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run(make_command(work, "finish"), stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        raise RuntimeError(f"the flow stopped with status {status}, see {log}")


def report_corner(work, corner, libraries, results, power):
    environment = dict(os.environ, REPORT_CORNER=corner, REPORT_LIBS=" ".join(libraries),
                       RESULTS_DIR=str(results), REPORT_POWER="1" if power else "0")
    log = work / f"report_{corner}.log"
    with log.open("w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(REPORT)],
                                env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        print(text[-3000:], file=sys.stderr)
        raise RuntimeError(f"the {corner} report stopped with status {status}, see {log}")
    return text


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    run_flow(work)
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES"]
    variables = flow_variables(work, names)
    results = Path(variables["RESULTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])

    setup, hold = {}, {}
    for corner in TIMING_CORNERS:
        text = report_corner(work, corner, variables[f"{corner.upper()}_LIB_FILES"], results, power=False)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        print(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns (5% derate)")

    text = report_corner(work, POWER_CORNER, variables["TYP_LIB_FILES"], results, power=True)
    cell_area = design_area(text)
    core_area = block_area(text, "core")
    die_area = block_area(text, "die")
    power = total_power(text)

    violations = route_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime
    print(f"flow and reports: {cpu_s:.0f} CPU-s, {time.monotonic() - start_wall:.0f} s wall, in {work}")
    print(f"cell area {cell_area:.0f} um2, core {core_area:.0f} um2, die {die_area:.0f} um2")
    print(f"VDDD current from the {POWER_CORNER} Liberty at {POWER_SUPPLY_V} V, CMP activity 0.5, 1 MHz clock")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup.values()):.4f}")
    print(f"hold_slack_ns = {worst(hold.values()):.4f}")
    print(f"area_um2 = {core_area:.1f}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"idd_ua = {power / POWER_SUPPLY_V * 1e6:.3f}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
