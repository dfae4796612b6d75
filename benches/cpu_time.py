"""Prints the CPU time of the ngspice run that calls it (through its shell command) as cpu_s."""

import os
import sys
from pathlib import Path

SIMULATOR = "ngspice"


def parse_stat(text):
    """Command name, parent pid and user plus system clock ticks of one /proc/PID/stat line."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        return name, int(fields[1]), int(fields[11]) + int(fields[12])
    except (ValueError, IndexError) as error:
        raise ValueError(f"not a process status line: {text[:60]!r}") from error


def simulator_seconds(start, proc=Path("/proc"), ticks=None):
    """CPU seconds of the nearest ancestor of process start that is the simulator."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    pid = start
    while pid > 1:
        name, parent, used = parse_stat((proc / str(pid) / "stat").read_text())
        if name == SIMULATOR:
            return used / ticks
        pid = parent
    raise LookupError(f"no {SIMULATOR} above process {start}")


def main():
    try:
        seconds = simulator_seconds(os.getppid())
    except (OSError, ValueError, LookupError) as error:
        sys.exit(f"cpu_time.py: {error}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
