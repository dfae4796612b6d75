"""Each block's shortest benches at the corner crossings, recorded in doc/crossings.md."""

import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"
WORKERS = 2
BENCHES = ["ptat_check", "ctat_check", "comparator_check", "stab", "cmp_loop", "sleep", "leak"]
EVERYTHING = BENCHES + ["sweep", "supply"]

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

# sweep sets its own temperatures, so only process, supply and passives cross there
SWEEP_CROSSINGS = [
    ("fast, 1.08 V", "ff_hot", ["--at", "vdd=1.08", "--at", "vddd=1.08"]),
    ("slow, 1.32 V", "ss_cold", ["--at", "vdd=1.32", "--at", "vddd=1.32"]),
    ("slow, best-case passives, 1.08 V", "ss_bcs", []),
    ("fast, worst-case passives, 1.32 V", "ff_wcs", []),
]

# the code's supply sensitivity at typical, 27 C, with 20 and 30 C for the code's slope
SUPPLIES = [1.08, 1.2, 1.32]
SUPPLY_TEMPS_C = [20, 27, 30]
SUPPLY_BENCH = """
[[bench]]
name = "conversion_27"
command = "python3 benches/sweep.py --temps=20,27,30"
cell = ["ptat", "ctat", "dac_array", "dac_switch", "dac_ref", "comparator"]
minutes = 15
"""
_MODEL_CODE = re.compile(r"^model_supply_code (\d+\.\d+) (\d+)$")
SUPPLY_HEADING = "## Supply"

ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.*)$")


def scratch_config():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff" / "phorvo.limits.toml").read_text() + EXTRA_CORNERS
    (SCRATCH / "phorvo.limits.toml").write_text(limits)
    config = (ROOT / "signoff" / "phorvo.toml").read_text()
    config = config.replace('include = "signoff/phorvo.limits.toml"', 'include = "build/crossings/phorvo.limits.toml"')
    path = SCRATCH / "phorvo.toml"
    path.write_text(config + SUPPLY_BENCH)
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


def earlier_record():
    """The table rows and the supply section of the last record, if there is one."""
    if not RECORD.exists():
        return [], []
    lines = RECORD.read_text().splitlines()
    cut = lines.index(SUPPLY_HEADING) if SUPPLY_HEADING in lines else len(lines)
    rows = [line for line in lines[:cut] if line.startswith("| ") and not line.startswith("| crossing")]
    return rows, lines[cut:]


def figures_of(text):
    """name=value pairs of a signoff sim summary line as numbers."""
    found = {}
    for pair in text.split(", "):
        name, _, value = pair.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"garbled figure {pair!r}") from None
    return found


def model_supply_codes(text):
    """Codes at 27 C printed by benches/model_codes.sv, one at each supply in order."""
    found = [match.groups() for match in map(_MODEL_CODE.match, (line.strip() for line in text.splitlines())) if match]
    if [float(vdd) for vdd, _ in found] != SUPPLIES:
        raise ValueError(f"model codes at {[vdd for vdd, _ in found]}, expected {SUPPLIES}")
    return {supply: int(code) for supply, (_, code) in zip(SUPPLIES, found)}


def supply_figures(codes, model_codes):
    """Supply sensitivity from transistor codes[supply][temp_c], and the model's codes at 27 C
    against them. The shift is the end of the supply that moves the 27 C code furthest from
    1.2 V, signed, in LSB and in C through the code's slope at 1.2 V."""
    for supply in SUPPLIES:
        if supply not in codes or any(temp_c not in codes[supply] for temp_c in SUPPLY_TEMPS_C):
            raise ValueError(f"no codes at {SUPPLY_TEMPS_C} C for {supply} V")
        if supply not in model_codes:
            raise ValueError(f"no model code for {supply} V")
    at_27 = {supply: codes[supply][27] for supply in SUPPLIES}
    slope = (codes[1.2][30] - codes[1.2][20]) / 10
    if slope <= 0:
        raise ValueError(f"code slope {slope} LSB/C at 1.2 V: not a rising code")
    shifts = [at_27[supply] - at_27[1.2] for supply in (1.08, 1.32)]
    shift = max(shifts, key=abs)
    model_errors = {supply: model_codes[supply] - at_27[supply] for supply in SUPPLIES}
    return {
        "lsb_per_volt": (at_27[1.32] - at_27[1.08]) / (1.32 - 1.08),
        "slope_lsb_per_c": slope,
        "shift_lsb": shift,
        "shift_c": shift / slope,
        "model_errors": model_errors,
        "model_worst_lsb": max(model_errors.values(), key=abs),
    }


def supply_runs(config):
    """Transistor conversions at 20, 27 and 30 C on each supply, and the model fitted at 1.2 V."""
    jobs = [(config, number, "conversion_27", f"typical, {supply:g} V", "tt",
             ["--at", f"vdd={supply:g}", "--at", f"vddd={supply:g}"]) for number, supply in enumerate(SUPPLIES)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))
    failed = [f"{label}: {figures}" for label, _, state, _, figures in results if state == "failed"]
    if failed:
        raise RuntimeError(f"conversions failed at {'; '.join(failed)}")
    codes = {}
    for supply, (_, _, _, _, figures) in zip(SUPPLIES, results):
        found = figures_of(figures)
        codes[supply] = {temp_c: found[f"code_{temp_c}"] for temp_c in SUPPLY_TEMPS_C}

    out = SCRATCH / "model_blocks"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "model_blocks", "--corner", "tt", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    params_path = out / "spec" / "model_blocks" / "tt" / "model_params.json"
    params_path.unlink(missing_ok=True)
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not params_path.exists():
        raise RuntimeError(f"model_blocks wrote no {params_path}")
    params = json.loads(params_path.read_text())
    model_codes = model_supply_codes(model.run_icarus(SCRATCH / "model_supply", params, model.MODEL_SOURCES))
    return codes, model_codes


def supply_section(codes, model_codes):
    figures = supply_figures(codes, model_codes)
    lines = [SUPPLY_HEADING, "",
             "Conversions at typical with the supply at each end (`conversion_27`, the sweep deck at 20, 27 and",
             "30 C), and the real-number model fitted to block runs at 1.2 V (`model_blocks`) converting at",
             "27 C on the same supplies.", "",
             "| supply (V) | code at 20 C | code at 27 C | code at 30 C | model at 27 C | model - transistor |",
             "|---|---|---|---|---|---|"]
    for supply in SUPPLIES:
        row = codes[supply]
        lines.append(f"| {supply:g} | {row[20]:.0f} | {row[27]:.0f} | {row[30]:.0f} | {model_codes[supply]} | "
                     f"{figures['model_errors'][supply]:+.0f} |")
    lines += ["", f"The 27 C code moves {figures['lsb_per_volt']:+.1f} LSB/V across the supply. Its furthest end "
              f"lies {figures['shift_lsb']:+.0f} LSB from 1.2 V, which is {figures['shift_c']:+.2f} C at the code's "
              f"slope of {figures['slope_lsb_per_c']:.2f} LSB/C. The model's worst difference is "
              f"{figures['model_worst_lsb']:+.0f} LSB."]
    return lines


def record(results, kept_rows, supply_lines):
    lines = ["# Corner crossings", "",
             "Written by `make crossings` (benches/crossings.py), from `signoff sim` runs of each block's own",
             "benches at the crossings of the specification's ranges, with vddd equal to vdd. The blocks are",
             "schematic and the DAC array is extracted from its layout.",
             "Rows are judged as at the corners; a missed row or a failed run is listed in signoff/pending", "or mended.", ""]
    lines += ["| crossing | bench | run | rows | figures |", "|---|---|---|---|---|"]
    for label, bench, state, rows, figures in results:
        verdicts = "; ".join(f"{name} {verdict} ({value})" for name, verdict, value in rows) or "none"
        lines.append(f"| {label} | {bench} | {state} | {verdicts} | {figures.replace('|', '/')} |")
    lines += kept_rows
    if supply_lines:
        lines += [""] + supply_lines
    RECORD.write_text("\n".join(lines) + "\n")


def main(benches):
    unknown = [bench for bench in benches if bench not in EVERYTHING]
    if unknown:
        raise SystemExit(f"not a crossing bench: {', '.join(unknown)}")
    benches = benches or EVERYTHING
    config = scratch_config()
    jobs = [(config, number, bench, label, corner, extra)
            for number, (label, corner, extra) in enumerate(CROSSINGS) for bench in benches if bench in BENCHES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    # sweep converts four temperatures at once, so its runs go one at a time
    if "sweep" in benches:
        results += [run_one(config, f"x{number}", "sweep", label, corner, extra)
                    for number, (label, corner, extra) in enumerate(SWEEP_CROSSINGS)]

    kept_rows, supply_lines = earlier_record()
    kept_rows = [row for row in kept_rows if row.split("|")[2].strip() not in benches]
    if "supply" in benches:
        supply_lines = supply_section(*supply_runs(config))
    record(results, kept_rows, supply_lines)
    failed = [f"{bench} at {label}" for label, bench, state, _, _ in results if state == "failed"]
    print(f"crossings: {len(results)} runs, {len(failed)} failed" + (": " + ", ".join(failed) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
