"""Conversion equation on the DC currents of one mismatch sample: codes, then the two-point fit."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# the deck sweeps temperature from 110 C down to -20 C
DECK_TEMPS_C = np.arange(110, -21, -10, dtype=float)
TEMPS_C = DECK_TEMPS_C[::-1]
# the trip deck's sweep: dc ITRIP -24n 24n 2n
TRIP_SWEEP = np.linspace(-24e-9, 24e-9, 25)
# bits against full scale: a solution off this by more is a failed operating point
FULL_SCALE_TOLERANCE = 0.02


def read_columns(path, columns):
    """wrdata output: pairs of (scale, value) columns, one row a point."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {2 * columns} finite columns")
    return data[:, 1::2]


def trip_currents(sweep, levels, supply):
    """Input current at which the comparator output first crosses half the supply, per deck temperature."""
    sweep = np.asarray(sweep, dtype=float)
    rows = np.asarray(levels, dtype=float).reshape(len(DECK_TEMPS_C), len(sweep))
    trips = []
    for row in rows:
        above = row > supply / 2
        flips = np.flatnonzero(above[1:] != above[:-1])
        if flips.size != 1 or not above[-1]:
            raise ValueError("the comparator output does not rise exactly once across the sweep")
        i = flips[0]
        fraction = (supply / 2 - row[i]) / (row[i + 1] - row[i])
        trips.append(sweep[i] + fraction * (sweep[i + 1] - sweep[i]))
    return np.array(trips)


def check_full_scale(bits, full_scale):
    """The 511 units must carry 511/512 of the bank's current, or the solution is not the running one."""
    total = np.sum(bits, axis=0)
    ratio = total / (np.asarray(full_scale) * 511 / 512)
    if np.any(np.abs(ratio - 1) > FULL_SCALE_TOLERANCE):
        raise ValueError(f"bits against full scale off by up to {np.max(np.abs(ratio - 1)):.3f}")


def codes_from_currents(bits, numerator, leakage, trips):
    """SAR codes per temperature; off-unit leakage adds to the DAC side of every trial."""
    codes = []
    for index in range(len(numerator)):
        bit_currents = [bits[k][index] for k in range(measure.CODE_BITS)]
        codes.append(measure.sar_code(bit_currents, numerator[index] - leakage[index], trips[index]))
    return np.array(codes, dtype=float)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    on = read_columns(folder / "dac_on.txt", measure.CODE_BITS + 3)
    bits = [on[:, k] for k in range(measure.CODE_BITS)]
    # sinks draw current out of their holding sources and ammeters
    numerator = -on[:, 9]
    full_scale = -(on[:, 10] + on[:, 11])
    leakage = read_columns(folder / "dac_off.txt", 1)[:, 0]
    levels = read_columns(folder / "comparator_trip.txt", 1)[:, 0]
    trips = trip_currents(TRIP_SWEEP, levels, float(os.environ["SIGNOFF_VDD"]))
    check_full_scale(bits, full_scale)
    codes = codes_from_currents(bits, numerator, leakage, trips)[::-1]
    errors = measure.two_point_errors(TEMPS_C, codes)
    print(f"err_c = {measure.worst(errors):.4f}")
    print(f"code_span = {int(codes[-1] - codes[0])}")


if __name__ == "__main__":
    main()
