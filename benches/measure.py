"""Figures from deck output: two-point fit, monotonicity and the SAR conversion equation."""

import re

import numpy as np

FIT_LOW_C = 0.0
FIT_HIGH_C = 100.0
CODE_BITS = 9

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Pick "name = number" lines out of an ngspice log; every name must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    for name, value in found.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return found


def _checked(temps, codes):
    temps = np.asarray(temps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if temps.ndim != 1 or temps.shape != codes.shape or temps.size < 2:
        raise ValueError("temperatures and codes must be equal-length lists")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(codes))):
        raise ValueError("temperatures and codes must be finite")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures must rise")
    return temps, codes


def two_point_errors(temps, codes, low=FIT_LOW_C, high=FIT_HIGH_C):
    """Temperature read from each code through the line set by the codes at low and high, minus the true one."""
    temps, codes = _checked(temps, codes)
    try:
        code_low = codes[np.flatnonzero(np.isclose(temps, low))[0]]
        code_high = codes[np.flatnonzero(np.isclose(temps, high))[0]]
    except IndexError:
        raise ValueError(f"the fit needs codes at {low} and {high} C") from None
    if code_high == code_low:
        raise ValueError("equal codes at the fit points")
    slope = (high - low) / (code_high - code_low)
    return low + (codes - code_low) * slope - temps


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors")
    return float(errors[np.argmax(np.abs(errors))])


def worst_fit_error(temps, code_sets):
    """The worst error of largest magnitude over several sets of codes, each with its own two-point fit."""
    if len(code_sets) == 0:
        raise ValueError("no sets of codes")
    return worst([worst(two_point_errors(temps, codes)) for codes in code_sets])


def code_changes(first, repeated):
    """How many repeated codes differ from the first code at their temperature."""
    first = np.asarray(first, dtype=float)
    repeated = np.asarray(repeated, dtype=float)
    if first.ndim != 1 or first.size == 0 or repeated.ndim != 2 or repeated.shape[1] != first.size:
        raise ValueError("each set of repeated codes must have one code a temperature")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(repeated))):
        raise ValueError("codes must be finite")
    return int(np.sum(repeated != first))


def code_falls(temps, codes):
    """Steps of rising temperature at which the code falls."""
    temps, codes = _checked(temps, codes)
    return int(np.sum(np.diff(codes) < 0))


def sar_code(bit_currents, numerator, trip=0.0):
    """The code a SAR search settles on, given each bit's current into the sum node (LSB first).

    A trial is dropped when the DAC current exceeds the numerator plus the comparator's trip current.
    """
    bit_currents = np.asarray(bit_currents, dtype=float)
    if bit_currents.shape != (CODE_BITS,) or not np.all(np.isfinite(bit_currents)):
        raise ValueError(f"need {CODE_BITS} finite bit currents")
    if not (np.isfinite(numerator) and np.isfinite(trip)):
        raise ValueError("numerator and trip must be finite")
    code = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        current = sum(bit_currents[k] for k in range(CODE_BITS) if trial >> k & 1)
        if not current > numerator + trip:
            code = trial
    return code
