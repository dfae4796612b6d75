import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_post  # noqa: E402

TEMPS = mismatch_post.DECK_TEMPS_C
SWEEP = mismatch_post.TRIP_SWEEP
UNIT = 28e-9


def comparator_levels(trips, supply=1.2, width=1e-9):
    rows = [supply / (1 + np.exp(-(SWEEP - trip) / width)) for trip in trips]
    return np.concatenate(rows)


def ideal_bits(scale=1.0):
    return [np.full(len(TEMPS), UNIT * 2**k * scale) for k in range(9)]


def test_trip_found_on_both_sides():
    trips = np.linspace(-20e-9, 15e-9, len(TEMPS))
    found = mismatch_post.trip_currents(SWEEP, comparator_levels(trips), 1.2)
    assert np.allclose(found, trips, atol=0.2e-9)


def test_trip_outside_the_sweep_is_refused():
    trips = np.full(len(TEMPS), 40e-9)
    with pytest.raises(ValueError):
        mismatch_post.trip_currents(SWEEP, comparator_levels(trips), 1.2)


def test_trip_refuses_output_that_never_rises():
    with pytest.raises(ValueError):
        mismatch_post.trip_currents(SWEEP, np.zeros(len(TEMPS) * len(SWEEP)), 1.2)


def test_trip_refuses_falling_output():
    with pytest.raises(ValueError):
        mismatch_post.trip_currents(SWEEP, 1.2 - comparator_levels(np.zeros(len(TEMPS))), 1.2)


def test_codes_follow_numerator_less_leakage():
    numerator = UNIT * (300.5 + TEMPS) + 1e-9
    leakage = np.full(len(TEMPS), 1e-9)
    codes = mismatch_post.codes_from_currents(ideal_bits(), numerator, leakage, np.zeros(len(TEMPS)))
    assert np.array_equal(codes, 300 + TEMPS)


def test_leakage_lowers_the_code():
    numerator = np.full(len(TEMPS), UNIT * 300.5)
    leakage = np.full(len(TEMPS), UNIT * 2)
    codes = mismatch_post.codes_from_currents(ideal_bits(), numerator, leakage, np.zeros(len(TEMPS)))
    assert np.all(codes == 298)


def test_full_scale_check():
    full_scale = np.full(len(TEMPS), UNIT * 512)
    mismatch_post.check_full_scale(ideal_bits(), full_scale)
    with pytest.raises(ValueError):
        mismatch_post.check_full_scale(ideal_bits(0.95), full_scale)
    with pytest.raises(ValueError):
        mismatch_post.check_full_scale(ideal_bits(1.05), full_scale)


def test_read_columns_refuses_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\n1 2 nan\n")
    with pytest.raises(ValueError):
        mismatch_post.read_columns(path, 1)
    with pytest.raises(OSError):
        mismatch_post.read_columns(tmp_path / "missing.txt", 1)
