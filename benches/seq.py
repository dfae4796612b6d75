"""The sequencer's self-checking bench in Icarus, around the real-number model of the analog side."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/seq.sv", "rtl/phorvo_analog.sv", "tb/seq_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
FINISHED = "seq_tb finished"

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


def read_figures(log):
    """Both counts from the bench's log; a missing, repeated or garbled count raises."""
    figures = {}
    finished = False
    for line in log.splitlines():
        line = line.strip()
        if line == FINISHED:
            finished = True
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise ValueError(f"{name} is not a count: {value!r}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the bench's log")
    if not finished:
        raise ValueError("the bench did not reach its end")
    return figures


def failed_checks(log):
    return [line for line in log.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RuntimeError(f"{command[0]} is not installed") from error
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}:\n{log[-2000:]}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    sources = [ROOT / source for source in SOURCES]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise RuntimeError(f"missing sources: {', '.join(missing)}")

    # compile and run
    run(["iverilog", "-g2012", "-o", "seq_tb.vvp", *map(str, sources)], folder, "iverilog.log")
    log = run(["vvp", "-n", "seq_tb.vvp"], folder, "seq_tb.log")

    figures = read_figures(log)
    for line in failed_checks(log):
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    decks.print_cpu_time()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"seq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
