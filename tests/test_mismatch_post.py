import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_post  # noqa: E402

TEMPS = mismatch_post.TEMPS_C
SWEEP = np.arange(-200e-9, 200.5e-9, 1e-9)


def comparator_levels(trips, supply=1.2, width=2e-9):
    rows = [supply / (1 + np.exp(-(SWEEP - trip) / width)) for trip in trips]
    return np.concatenate(rows)


def test_trip_found_on_both_sides():
    trips = np.linspace(-30e-9, 40e-9, len(TEMPS))
    found = mismatch_post.trip_currents(SWEEP, comparator_levels(trips), 1.2)
    assert np.allclose(found, trips, atol=0.2e-9)


def test_trip_refuses_output_that_never_rises():
    levels = np.zeros(len(TEMPS) * len(SWEEP))
    with pytest.raises(ValueError):
        mismatch_post.trip_currents(SWEEP, levels, 1.2)


def test_trip_refuses_falling_output():
    levels = 1.2 - comparator_levels(np.zeros(len(TEMPS)))
    with pytest.raises(ValueError):
        mismatch_post.trip_currents(SWEEP, levels, 1.2)


def test_codes_follow_numerator_over_leakage():
    unit = 28e-9
    leak = 1e-9
    base = np.full(len(TEMPS), leak)
    bits = [np.full(len(TEMPS), unit * 2**k + leak) for k in range(9)]
    numerator = unit * (300.5 + TEMPS) + leak
    codes = mismatch_post.codes_from_currents(base, bits, numerator, np.zeros(len(TEMPS)))
    assert np.array_equal(codes, 300 + TEMPS)


def test_read_columns_refuses_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\n1 2 nan\n")
    with pytest.raises(ValueError):
        mismatch_post.read_columns(path, 1)
    with pytest.raises(OSError):
        mismatch_post.read_columns(tmp_path / "missing.txt", 1)
