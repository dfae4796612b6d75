"""Conversion equation on the DC currents of one mismatch sample: codes, then the two-point fit."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TEMPS_C = np.arange(-20, 111, 10, dtype=float)


def read_columns(path, columns):
    """wrdata output: pairs of (scale, value) columns, one row a point."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {2 * columns} finite columns")
    return data[:, 1::2]


def trip_currents(sweep, levels, supply):
    """Input current at which the comparator output first crosses half the supply, per temperature."""
    sweep = np.asarray(sweep, dtype=float)
    rows = np.asarray(levels, dtype=float).reshape(len(TEMPS_C), len(sweep))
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


def codes_from_currents(base, bits, numerator, trips):
    """SAR codes: each bit's current is its on current less the all-off leakage already in base."""
    codes = []
    for index in range(len(TEMPS_C)):
        bit_currents = [bits[k][index] - base[index] for k in range(measure.CODE_BITS)]
        codes.append(measure.sar_code(bit_currents, numerator[index] - base[index], trips[index]))
    return np.array(codes, dtype=float)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    base_columns = read_columns(folder / "dac_base.txt", 2)
    # the numerator sink draws current out of its holding source
    base, numerator = base_columns[:, 0], -base_columns[:, 1]
    bits = [read_columns(folder / f"dac_bit{k}.txt", 1)[:, 0] for k in range(measure.CODE_BITS)]
    sweep = np.arange(-200e-9, 200.5e-9, 1e-9)
    levels = read_columns(folder / "comparator_trip.txt", 1)[:, 0]
    supply = float(os.environ["SIGNOFF_VDD"])
    trips = trip_currents(sweep, levels, supply)
    codes = codes_from_currents(base, bits, numerator, trips)
    errors = measure.two_point_errors(TEMPS_C, codes)
    print(f"err_c = {measure.worst(errors):.4f}")
    print(f"code_27_span = {int(codes[-1] - codes[0])}")


if __name__ == "__main__":
    main()
