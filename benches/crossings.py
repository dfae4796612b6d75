"""Each block's shortest benches at the corner crossings, recorded in doc/crossings.md."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"
WORKERS = 2
BENCHES = ["ptat_check", "ctat_check", "comparator_check", "stab", "cmp_loop", "sleep", "leak"]

# corners the lock does not name, added to a scratch copy of the limits that is never
# committed under signoff/, because CI runs every configuration there
EXTRA_CORNERS = """
[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 110
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32}
"""

# vddd always follows vdd: the switch and power-down inputs drive VDDA gates
CROSSINGS = [
    ("slow, 1.08 V, -20 C", "ss_cold", []),
    ("fast, 1.08 V, 110 C", "ff_hot", ["--at", "vdd=1.08", "--at", "vddd=1.08"]),
    ("slow, 1.32 V, -20 C", "ss_cold", ["--at", "vdd=1.32", "--at", "vddd=1.32"]),
    ("slow, best-case passives, 1.08 V, -20 C", "ss_bcs", []),
    ("fast, worst-case passives, 1.32 V, 110 C", "ff_wcs", []),
]

ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.*)$")


def scratch_config():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff" / "phorvo.limits.toml").read_text() + EXTRA_CORNERS
    (SCRATCH / "phorvo.limits.toml").write_text(limits)
    config = (ROOT / "signoff" / "phorvo.toml").read_text()
    config = config.replace('include = "signoff/phorvo.limits.toml"', 'include = "build/crossings/phorvo.limits.toml"')
    path = SCRATCH / "phorvo.toml"
    path.write_text(config)
    return path


def run_one(config, number, bench, label, corner, extra):
    out = SCRATCH / f"{bench}.{number}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
               "--out", str(out.relative_to(ROOT))] + extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    rows = [match.groups() for match in map(ROW.match, lines) if match]
    # signoff names the run "BENCH CORNER:" or, with --at, "BENCH CORNER vdd=...:"
    figures = next((line.split(":", 1)[1].strip() for line in lines
                    if line.startswith(f"{bench} {corner}") and ":" in line and not line.startswith("row ")), "")
    # a missed row still ran; a run that gave no value, or printed no figures, did not
    voided = any("gave no value" in line for line in lines)
    state = "ran" if figures and not voided else "failed"
    if state == "failed":
        figures = " ".join(line for line in lines[-3:] if line.strip())
    return label, bench, state, rows, figures


def earlier_rows(benches):
    """Rows of the record kept from earlier runs of benches not run now."""
    if not RECORD.exists():
        return []
    rows = [line for line in RECORD.read_text().splitlines() if line.startswith("| ") and not line.startswith("| crossing")]
    return [row for row in rows if row.split("|")[2].strip() not in benches]


def record(results, kept):
    lines = ["# Corner crossings", "",
             "Written by `make crossings` (benches/crossings.py), from `signoff sim` runs of each block's own",
             "benches at the crossings of the specification's ranges, with vddd equal to vdd. The blocks are",
             "schematic and the DAC array is extracted from its layout.",
             "Rows are judged as at the corners; a missed row or a failed run is listed in signoff/pending", "or mended.", ""]
    lines += ["| crossing | bench | run | rows | figures |", "|---|---|---|---|---|"]
    for label, bench, state, rows, figures in results:
        verdicts = "; ".join(f"{name} {verdict} ({value})" for name, verdict, value in rows) or "none"
        lines.append(f"| {label} | {bench} | {state} | {verdicts} | {figures.replace('|', '/')} |")
    RECORD.write_text("\n".join(lines + kept) + "\n")


def main(benches):
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        raise SystemExit(f"not a crossing bench: {', '.join(unknown)}")
    benches = benches or BENCHES
    config = scratch_config()
    jobs = [(config, number, bench, label, corner, extra)
            for number, (label, corner, extra) in enumerate(CROSSINGS) for bench in benches]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))
    record(results, earlier_rows(benches))
    failed = [f"{bench} at {label}" for label, bench, state, _, _ in results if state == "failed"]
    print(f"crossings: {len(results)} runs, {len(failed)} failed" + (": " + ", ".join(failed) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
