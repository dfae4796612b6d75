"""Whole converter across temperature: one deck a temperature, four at a time, each converting twice
after its release, then the two-point fit on the first codes and on the repeated ones."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPS_C = list(range(-20, 111, 10))
WORKERS = 4
REPEATS = 1
REPEATS_LINE = "let repeats = 0"
GEAR_LINE = ".option method=gear"


# The CTAT's VBIC bipolar stalls ngspice at some starts ("timestep too small"), and which start
# stalls changes with temperature and corner. A deck that stalls is run again from another start;
# the circuit is the same in each.
RAMPED_SUPPLY = "VDDA vdda_source 0 pwl(0 0 0.5u {vdd})"
RAMPED_RELEASE = "VPD pd_source 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)"
STARTS = [
    ("ramped supply", lambda text: text),
    ("supply step", lambda text: text.replace(RAMPED_SUPPLY, "VDDA vdda_source 0 {vdd}")
                                      .replace(RAMPED_RELEASE, "VPD pd_source 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0)")),
    ("trapezoidal", lambda text: text.replace(".option method=gear", ".option method=trap")),
]


def convert_all(body_file, names, run_dir, workers=WORKERS, temps=TEMPS_C, repeats=0, options=""):
    """Figures of one deck a temperature; repeats conversions follow the first, each printed as
    code_repeatN, and options are added to the deck's own .option line."""
    library = ROOT / "build" / "seq" / "seq_cosim.so"
    if not library.exists():
        raise FileNotFoundError(f"{library} is missing: run make seq")
    header, netlist = decks.signoff_inputs()
    harness = (ROOT / "benches" / "converter.inc").read_text()
    body = (ROOT / "benches" / body_file).read_text()

    if RAMPED_SUPPLY not in body or RAMPED_RELEASE not in body:
        raise ValueError(f"{body_file} no longer has the ramped start that the retries rewrite")
    if body.count(REPEATS_LINE) != 1:
        raise ValueError(f"{body_file} must set its repeats once, as '{REPEATS_LINE}'")
    body = body.replace(REPEATS_LINE, f"let repeats = {repeats}")
    if options:
        if body.count(GEAR_LINE) != 1:
            raise ValueError(f"{body_file} must hold '{GEAR_LINE}' once for the options")
        body = body.replace(GEAR_LINE, f"{GEAR_LINE} {options}")
    names = list(names) + [f"code_repeat{n}" for n in range(1, repeats + 1)]

    def one(temp_c):
        text = decks.compose(f"phorvo conversion at {temp_c} C", header, netlist, harness + "\n" + body, temp_c,
                             includes=[ROOT / "cells" / "phorvo.sp"])
        failures = []
        for attempt, (start, rewrite) in enumerate(STARTS):
            try:
                figures = measure.read_figures(decks.run(run_dir / f"t{temp_c}_{attempt}", rewrite(text)), names)
            except (RuntimeError, ValueError) as error:
                failures.append(f"{start}: {error}")
                continue
            if figures["t_done_us"] > 0:
                figures["retries"] = attempt
                return figures
            failures.append(f"{start}: no conversion finished")
        raise RuntimeError(f"every start failed at {temp_c} C: " + "; ".join(failures))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, temps))


def chosen_temps(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--temps", help="temperatures in C within the specified range, with commas between "
                                        "them, for their codes alone (no fit)")
    args = parser.parse_args(argv)
    if args.temps is None:
        return TEMPS_C
    try:
        temps = [int(text) for text in args.temps.split(",")]
    except ValueError:
        parser.error(f"--temps {args.temps}: not whole degrees")
    stray = [temp_c for temp_c in temps if not TEMPS_C[0] <= temp_c <= TEMPS_C[-1]]
    if stray or len(set(temps)) != len(temps):
        parser.error(f"--temps {args.temps}: each must lie in {TEMPS_C[0]} to {TEMPS_C[-1]} C, once")
    return sorted(temps)


def main(argv=None):
    temps = chosen_temps(argv)
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    results = convert_all("conversion.cir", ["code", "t_done_us"], run_dir, temps=temps, repeats=REPEATS)
    first = [figures["code"] for figures in results]
    repeated = [[figures[f"code_repeat{n}"] for figures in results] for n in range(1, REPEATS + 1)]
    for index, temp_c in enumerate(temps):
        label = f"m{-temp_c}" if temp_c < 0 else str(temp_c)
        print(f"code_{label} = {int(first[index])}")
        for n, codes in enumerate(repeated, start=1):
            print(f"code_{label}_repeat{n} = {int(codes[index])}")
    print(f"repeat_changes = {measure.code_changes(first, repeated)}")
    if temps == TEMPS_C:
        first_error = measure.worst(measure.two_point_errors(TEMPS_C, first))
        repeat_error = measure.worst_fit_error(TEMPS_C, repeated)
        print(f"err_first_c = {first_error:.4f}")
        print(f"err_repeat_c = {repeat_error:.4f}")
        print(f"err_c = {measure.worst([first_error, repeat_error]):.4f}")
        print(f"code_falls = {max(measure.code_falls(TEMPS_C, codes) for codes in [first] + repeated)}")
    print(f"restarted_decks = {sum(1 for figures in results if figures['retries'] > 0)}")
    decks.print_cpu_time()


if __name__ == "__main__":
    main()
