"""Real-number model against the transistors: block DC runs, the fit, the model's codes in Icarus
and the codes of the whole converter at the same 14 temperatures."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import mismatch_post  # noqa: E402
import model_fit  # noqa: E402
import sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPS_C = mismatch_post.TEMPS_C
# 14 decks in two waves: the bench runs near the end of CI, when most cores are free, and
# three at a time made it the longest part of the run
WORKERS = 7
SUPPLY_SPREAD = 0.1
MODEL_SOURCES = ["rtl/seq.sv", "rtl/phorvo_analog.sv", "rtl/phorvo_model.sv", "benches/model_codes.sv"]
_MODEL_CODE = re.compile(r"^model_code (-?\d+) (\d+)$")


# block DC runs

def hold_sources(circuit, level):
    """The DAC deck with its output and numerator held at the comparator's level, a polynomial
    in temperature (ref, slope, curve about T_REF_C), in place of 0.5 V."""
    ref, slope, curve = level
    dt = f"(temper - {model_fit.T_REF_C:g})"
    hold = f"VOUT out hold 0\nVNUM numerator hold 0\nBHOLD hold 0 V = {ref:.6g} + {slope:.6g} * {dt} + {curve:.6g} * {dt} * {dt}"
    for line in ("VOUT out 0 0.5\n", "VNUM numerator 0 0.5\n"):
        if line not in circuit:
            raise ValueError(f"the DAC deck no longer has '{line.strip()}'")
    return circuit.replace("VOUT out 0 0.5\n", hold + "\n").replace("VNUM numerator 0 0.5\n", "")


def dac_at(folder, vdd, level):
    """The mismatch bench's DAC deck at one supply, its output and numerator held at the
    comparator's level: bits, numerator, sinks and bank with every bit on, and the off array's
    leakage, in rising temperature."""
    folder = Path(folder)
    value = f"{vdd:.6g}"
    header, netlist = decks.signoff_inputs()
    circuit = hold_sources((ROOT / "benches" / "mismatch_dac.cir").read_text().replace("{vdd}", value), level)
    sources = {old.replace("{vdd}", value): new.replace("{vdd}", value) for old, new in mismatch.SOURCES.items()}

    nodesets, _ = mismatch.settled(folder, "dac_settle", circuit, mismatch.TEMPS[0], mismatch.DAC_SETTLE_US,
                                   mismatch.DAC_STARTS, sources)

    columns = " ".join(mismatch_post.DAC_ON_COLUMNS)
    # both sweeps run down from the state settled at 110 C in the deck's 10 C steps
    temps = mismatch.sweep_temps(mismatch_post.DECK_TEMPS_C)
    control = f"""
.control
{temps}
wrdata dac_off.txt i(VOUT)
alter VB dc = {value}
{temps}
wrdata dac_on.txt {columns}
.endc
"""
    text = decks.compose(f"phorvo model dac at {value} V", header, netlist, circuit + nodesets + mismatch.NEWTON + control)
    decks.refuse_fallback(decks.run(folder, text, "model_dac"), f"DAC at {value} V")

    on = mismatch_post.read_sweep(folder / "dac_on.txt", len(mismatch_post.DAC_ON_COLUMNS), mismatch_post.DECK_TEMPS_C)
    off = mismatch_post.read_sweep(folder / "dac_off.txt", 1, mismatch_post.DECK_TEMPS_C)[:, 0]
    on, off = on[::-1], off[::-1]
    # the sinks draw current out of their ammeters and the numerator's holding source
    currents = {
        "bits": on[:, : measure.CODE_BITS].T,
        "numerator": -on[:, 9],
        "ptat": -on[:, 10],
        "ctat": -on[:, 11],
        "bank": on[:, 12],
        "leakage": off,
    }
    mismatch_post.check_operating_point(currents["bits"], currents["bank"], currents["numerator"],
                                        currents["ptat"], currents["ctat"], currents["leakage"])
    return currents


def trip_at(folder, temp_c, supply):
    """The mismatch bench's comparator trip deck at one temperature, with the sum node's level
    written too; returns the trip current and the sum node's level at it."""
    folder = Path(folder)
    header, netlist = decks.signoff_inputs()
    span = mismatch_post.TRIP_SPAN_NA
    circuit = f".param trip_span_na={span}\n"
    circuit += (ROOT / "benches" / "mismatch_trip.cir").read_text()
    nodesets, _ = mismatch.settled(folder, "trip_settle", circuit, temp_c, mismatch.TRIP_SETTLE_US,
                                   mismatch.TRIP_STARTS)
    control = f"""
.control
dc VX 0 {4 * span} {mismatch_post.TRIP_STEP_NA}
wrdata trip.txt v(cmp) v(sum)
.endc
"""
    text = decks.compose(f"phorvo model trip at {temp_c:g} C", header, netlist,
                         circuit + nodesets + mismatch.TRIP_NEWTON + control, temp_c=temp_c)
    decks.refuse_fallback(decks.run(folder, text, "model_trip"), f"trip at {temp_c:g} C")
    x, current = mismatch_post.trip_sweep()
    data = mismatch_post.read_sweep(folder / "trip.txt", 2, x)
    trip = mismatch_post.trip_current(data[:, 0], supply)
    return trip, model_fit.level_at(current, data[:, 1], trip)


def block_runs(folder, supply):
    """Every DC run of the model's figures, WORKERS at a time; any failure stops the bench. The
    trip decks come first, because the DAC decks hold the sum node at the comparator's level."""
    supplies = {"nominal": supply, "low": supply * (1 - SUPPLY_SPREAD), "high": supply * (1 + SUPPLY_SPREAD)}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        trip_jobs = [pool.submit(trip_at, folder / f"trip_{t:g}", t, supply) for t in TEMPS_C]
        trips, levels = np.array([job.result() for job in trip_jobs]).T
        level = model_fit.fit_level(TEMPS_C, levels)
        dac_jobs = {name: pool.submit(dac_at, folder / f"dac_{name}", vdd, level) for name, vdd in supplies.items()}
        dac = {name: job.result() for name, job in dac_jobs.items()}
    return supplies, dac, trips, levels


def model_parameters(supplies, dac, trips):
    nominal = dac["nominal"]
    supply = (supplies["low"], supplies["high"], dac["low"]["ptat"], dac["high"]["ptat"],
              dac["low"]["ctat"], dac["high"]["ctat"])
    return model_fit.parameters(TEMPS_C, nominal["ptat"], nominal["ctat"], nominal["numerator"], nominal["bits"],
                                nominal["bank"], nominal["leakage"], trips, supply=supply)


# model in Icarus

def read_model_codes(text):
    """Codes printed by benches/model_codes.sv, one at each of TEMPS_C in order."""
    found = []
    for line in text.splitlines():
        match = _MODEL_CODE.match(line.strip())
        if match:
            found.append((float(match.group(1)), int(match.group(2))))
    temps = [t for t, _ in found]
    if temps != list(TEMPS_C):
        raise ValueError(f"model codes at {temps}, expected {list(TEMPS_C)}")
    return np.array([code for _, code in found], dtype=float)


def run_icarus(folder, params, testbench_sources, instances=("dut.analog",)):
    """Compile the testbench with a parameter file for each model instance in folder, and run it;
    returns the log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text("".join(model_fit.defparams(params, name) for name in instances))
    sources = [str(ROOT / path) for path in testbench_sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed in {folder}: {(ran.stdout + ran.stderr).strip()[-500:]}")
    return ran.stdout


def code_errors(model_codes, transistor_codes):
    """Model minus transistor code at each temperature, and the worst of them with its sign."""
    model_codes = np.asarray(model_codes, dtype=float)
    transistor_codes = np.asarray(transistor_codes, dtype=float)
    if model_codes.shape != transistor_codes.shape or model_codes.size != len(TEMPS_C):
        raise ValueError(f"need {len(TEMPS_C)} codes of each")
    errors = model_codes - transistor_codes
    return errors, measure.worst(errors)


def label(temp_c):
    return f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    blocks_only = sys.argv[1:] == ["--blocks"]
    if sys.argv[1:] and not blocks_only:
        raise SystemExit(f"unknown arguments {sys.argv[1:]}")

    supplies, dac, trips, levels = block_runs(folder, supply)
    params = model_parameters(supplies, dac, trips)
    for temp_c, level in zip(TEMPS_C, levels):
        print(f"sum_level_{label(temp_c)} = {level:.4f}")
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in params.items():
        print(f"fit_{name.lower()} = {value:.6g}")

    model_codes = read_model_codes(run_icarus(folder / "model", params, MODEL_SOURCES))
    nominal = dac["nominal"]
    equation_codes = mismatch_post.codes_from_currents(nominal["bits"], nominal["numerator"], nominal["leakage"], trips)
    print(f"equation_err_lsb = {measure.worst(model_codes - equation_codes):g}")
    if blocks_only:
        for temp_c, model_code in zip(TEMPS_C, model_codes):
            print(f"model_code_{label(temp_c)} = {int(model_code)}")
        decks.print_cpu_time()
        return

    # chgtol at ten times its default gave every first code of the sweeps at the three corners
    # unchanged (design notes), and takes about a third off these decks' CPU time
    results = sweep.convert_all("conversion.cir", ["code", "t_done_us"], folder, workers=WORKERS,
                                options="chgtol=1e-13")
    transistor_codes = np.array([figures["code"] for figures in results])

    _, worst = code_errors(model_codes, transistor_codes)
    for temp_c, model_code, equation_code, transistor_code in zip(TEMPS_C, model_codes, equation_codes,
                                                                  transistor_codes):
        print(f"model_code_{label(temp_c)} = {int(model_code)}")
        print(f"equation_code_{label(temp_c)} = {int(equation_code)}")
        print(f"code_{label(temp_c)} = {int(transistor_code)}")
    print(f"restarted_decks = {sum(1 for figures in results if figures['retries'] > 0)}")
    print(f"code_err_lsb = {worst:g}")
    decks.print_cpu_time()


if __name__ == "__main__":
    main()
