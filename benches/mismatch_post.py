"""Conversion equation on the DC currents of one mismatch sample: codes, then the two-point fit."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# the decks sweep temperature from 110 C down to -20 C
DECK_TEMPS_C = np.arange(110, -21, -10, dtype=float)
TEMPS_C = DECK_TEMPS_C[::-1]

# The DAC deck settles at -20 C, sweeps up in 5 C steps with every bit off and back down with
# every bit on. Swept down from a state settled at 110 C, Newton lost one sample's bits-off
# solution below 0 C, in 10 C and in 5 C steps; and two samples found no bits-on point at
# -20 C straight after the bits-off sweep had ended at 110 C.
DAC_SWEEP_C = np.arange(-20, 111, 5, dtype=float)
DAC_ON_SWEEP_C = DAC_SWEEP_C[::-1]

# trip deck: v(x) from 0 to 4 span takes the input current from -span to +span and back
TRIP_SPAN_NA = 96
TRIP_STEP_NA = 2

# dac_ref's follower and supply device on DREF each carry 32 of the bank's 512 units
REF_SHARE = 32 / 512

DAC_ON_COLUMNS = ["i(VM0)", "i(VM1)", "i(VM2)", "i(VM3)", "i(VM4)", "i(VM5)", "i(VM6)", "i(VM7)", "i(VM8)",
                  "i(VNUM)", "i(VPFS)", "i(VCFS)", "i(VBANK)"]


def read_sweep(path, columns, scale):
    """wrdata output, pairs of (scale, value) columns, with its scale checked against the one expected."""
    data = np.loadtxt(path, ndmin=2)
    scale = np.asarray(scale, dtype=float)
    if data.shape != (scale.size, 2 * columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {scale.size} rows of {2 * columns} finite columns")
    if not np.allclose(data[:, 0::2], scale[:, None], rtol=0, atol=1e-6):
        raise ValueError(f"{path}: the sweep is not the one expected")
    return data[:, 1::2]


def at_deck_temps(rows, sweep):
    """The rows of a finer temperature sweep that fall on the deck temperatures, in deck order."""
    rows = np.asarray(rows, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    if rows.shape[0] != sweep.size:
        raise ValueError(f"expected {sweep.size} rows, one for each point of the sweep")
    picks = [np.flatnonzero(np.isclose(sweep, t, rtol=0, atol=1e-6)) for t in DECK_TEMPS_C]
    if any(pick.size != 1 for pick in picks):
        raise ValueError("the sweep does not hold each deck temperature exactly once")
    return rows[[pick[0] for pick in picks]]


def trip_sweep():
    """v(x) of the trip deck's points and the input current at each."""
    x = np.arange(0, 4 * TRIP_SPAN_NA + 1, TRIP_STEP_NA, dtype=float)
    return x, 1e-9 * (TRIP_SPAN_NA - np.abs(x - 2 * TRIP_SPAN_NA))


def crossing(current, level, supply):
    """Current at which an output that starts low and ends high crosses half the supply, once."""
    above = level > supply / 2
    flips = np.flatnonzero(above[1:] != above[:-1])
    if above[0] or not above[-1]:
        raise ValueError("the comparator trips outside the sweep")
    if flips.size != 1:
        raise ValueError("the comparator output crosses more than once")
    i = flips[0]
    fraction = (supply / 2 - level[i]) / (level[i + 1] - level[i])
    return current[i] + fraction * (current[i + 1] - current[i])


def trip_current(level, supply):
    """Trip of one temperature's triangle sweep; the rising and falling halves must agree within a step,
    since the comparator holds no state with PRE low and a jump between solutions shows as a gap."""
    _, current = trip_sweep()
    level = np.asarray(level, dtype=float)
    if level.shape != current.shape:
        raise ValueError(f"expected {current.size} points of the trip sweep")
    middle = current.size // 2
    rising = crossing(current[: middle + 1], level[: middle + 1], supply)
    falling = crossing(current[middle:][::-1], level[middle:][::-1], supply)
    step = current[1] - current[0]
    if abs(rising - falling) > step * (1 + 1e-6):
        raise ValueError(f"trip {rising:.3g} A rising against {falling:.3g} A falling")
    return (rising + falling) / 2


def check_operating_point(bits, bank, numerator, ptat_sink, ctat_sink, leakage):
    """Refuse a solution that is not the running state; return the bank against the sinks.

    A core in its zero-current state or a bit left off passes no more than the off array
    leaks, and a bit left off also breaks the binary order of the bits. Mismatch moves the
    bank off the sinks' current through dac_ref's follower and supply device on DREF, but
    only by less than one of them carries while both conduct their own way.
    """
    bits = np.asarray(bits, dtype=float)
    floor = np.abs(np.asarray(leakage, dtype=float))
    named = {"bank": bank, "numerator": numerator, "PTAT sink": ptat_sink, "CTAT sink": ctat_sink}
    for k, current in enumerate(bits):
        named[f"bit {k}"] = current
    for name, current in named.items():
        if not np.all(np.asarray(current, dtype=float) > floor):
            raise ValueError(f"{name} current is not above the off array's leakage in its own direction")
    if not np.all(np.diff(bits, axis=0) > 0):
        raise ValueError("the bits are out of binary order")
    bank = np.asarray(bank, dtype=float)
    sinks = np.asarray(ptat_sink, dtype=float) + np.asarray(ctat_sink, dtype=float)
    bank_error = bank / sinks - 1
    if np.any(np.abs(bank_error) > REF_SHARE):
        raise ValueError(f"bank against the sinks off by up to {np.max(np.abs(bank_error)):.3f}")
    return measure.worst(bank_error)


def bits_error(bits, bank):
    """The bits against 511/512 of the bank, worst over temperature. It is no check, because the bits'
    drains sit at the cascode bias and the bank's at DREF, and mismatch in either moves every bit
    together, by up to 2.5% at -20 C in the first 30 samples."""
    return measure.worst(np.sum(bits, axis=0) / (np.asarray(bank, dtype=float) * 511 / 512) - 1)


def codes_from_currents(bits, numerator, leakage, trips):
    """SAR codes per temperature; off-unit leakage adds to the DAC side of every trial."""
    codes = []
    for index in range(len(numerator)):
        bit_currents = [bits[k][index] for k in range(measure.CODE_BITS)]
        codes.append(measure.sar_code(bit_currents, numerator[index] - leakage[index], trips[index]))
    return np.array(codes, dtype=float)


def sample_error(bits, numerator, leakage, trips):
    """Worst error after the two-point fit and the code span, from currents in deck order."""
    codes = codes_from_currents(bits, numerator, leakage, trips)[::-1]
    errors = measure.two_point_errors(TEMPS_C, codes)
    return measure.worst(errors), int(codes[-1] - codes[0])


def trip_file(temp_c):
    return f"comparator_trip_{temp_c:g}.txt"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    on = at_deck_temps(read_sweep(folder / "dac_on.txt", len(DAC_ON_COLUMNS), DAC_ON_SWEEP_C), DAC_ON_SWEEP_C)
    bits = on[:, : measure.CODE_BITS].T
    # the sinks draw current out of their ammeters and holding source
    numerator = -on[:, 9]
    ptat_sink, ctat_sink = -on[:, 10], -on[:, 11]
    bank = on[:, 12]
    leakage = at_deck_temps(read_sweep(folder / "dac_off.txt", 1, DAC_SWEEP_C), DAC_SWEEP_C)[:, 0]
    x, _ = trip_sweep()
    trips = np.array([trip_current(read_sweep(folder / trip_file(t), 1, x)[:, 0], supply) for t in DECK_TEMPS_C])
    bank_error = check_operating_point(bits, bank, numerator, ptat_sink, ctat_sink, leakage)
    err_c, span = sample_error(bits, numerator, leakage, trips)
    print(f"err_c = {err_c:.4f}")
    print(f"code_span = {span}")
    print(f"bank_gain_pct = {100 * bank_error:.3f}")
    print(f"bits_gain_pct = {100 * bits_error(bits, bank):.3f}")
    print(f"trip_worst_na = {1e9 * measure.worst(trips):.2f}")


if __name__ == "__main__":
    main()
