import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

TEMPS = np.arange(-20, 111, 10, dtype=float)


def test_fit_known_line_gives_zero():
    codes = 300 + 1.2 * (TEMPS + 20)
    assert np.allclose(measure.two_point_errors(TEMPS, codes), 0)


def test_fit_reads_quantised_codes():
    # codes 313.94, 337.01 and 451.83 read as 313, 337 and 451
    temps = [-20, 0, 100]
    errors = measure.two_point_errors(temps, [313, 337, 451])
    assert errors[0] == pytest.approx(-1.0526, abs=1e-3)
    assert errors[1] == pytest.approx(0) and errors[2] == pytest.approx(0)


def test_fit_error_sign_and_scale():
    codes = 300 + 1.0 * TEMPS
    codes[TEMPS == 50] += 2.0
    errors = measure.two_point_errors(TEMPS, codes)
    assert errors[TEMPS == 50][0] == pytest.approx(2.0)
    codes[TEMPS == 50] -= 4.0
    assert measure.two_point_errors(TEMPS, codes)[TEMPS == 50][0] == pytest.approx(-2.0)


def test_fit_falling_codes_still_read_temperature():
    codes = 500 - 1.5 * TEMPS
    assert np.allclose(measure.two_point_errors(TEMPS, codes), 0)


@pytest.mark.parametrize("temps, codes", [
    ([0, 50], [300, 350]),            # no 100 C point
    ([0, 100], [300, 300]),           # flat codes
    ([0, 100, 50], [1, 2, 3]),        # unordered
    ([0, 100], [1.0, float("nan")]),  # garbled
    ([0, 100], [1.0]),                # length
])
def test_fit_refuses_bad_input(temps, codes):
    with pytest.raises(ValueError):
        measure.two_point_errors(temps, codes)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.5, -2.0, 1.5]) == -2.0
    assert measure.worst([-0.5, 2.0, -1.5]) == 2.0
    assert measure.worst([1.5, -2.0]) == measure.worst([-2.0, 1.5])


def test_worst_refuses_empty_or_nan():
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            measure.worst(bad)


def test_code_falls_counts_each_fall():
    assert measure.code_falls([0, 10, 20, 30], [300, 310, 320, 330]) == 0
    assert measure.code_falls([0, 10, 20, 30], [300, 299, 320, 319]) == 2
    assert measure.code_falls([0, 10, 20, 30], [300, 300, 300, 300]) == 0


def test_worst_fit_error_takes_each_set_with_its_own_fit():
    # a straight set, and one whose 110 C code is 3 LSB high: at 1.2 LSB/C after its own fit, +2.5 C
    straight = 300 + 1.2 * (TEMPS + 20)
    high_end = straight.copy()
    high_end[TEMPS == 110] += 3
    assert measure.worst_fit_error(TEMPS, [straight, high_end]) == pytest.approx(2.5)
    assert measure.worst_fit_error(TEMPS, [high_end, straight]) == pytest.approx(2.5)
    low_end = straight.copy()
    low_end[TEMPS == 110] -= 6
    assert measure.worst_fit_error(TEMPS, [high_end, low_end]) == pytest.approx(-5.0)
    assert measure.worst_fit_error(TEMPS, [low_end, high_end]) == pytest.approx(-5.0)


def test_worst_fit_error_refuses_bad_sets():
    straight = 300 + 1.2 * (TEMPS + 20)
    with pytest.raises(ValueError):
        measure.worst_fit_error(TEMPS, [])
    with pytest.raises(ValueError):
        measure.worst_fit_error(TEMPS, [straight, straight[:-1]])
    garbled = straight.copy()
    garbled[3] = float("nan")
    with pytest.raises(ValueError):
        measure.worst_fit_error(TEMPS, [straight, garbled])


def test_code_changes_counts_each_repeated_code_off_the_first():
    first = [321, 344, 450]
    assert measure.code_changes(first, [[321, 344, 450], [321, 344, 450]]) == 0
    assert measure.code_changes(first, [[323, 344, 450], [321, 345, 448]]) == 3
    assert measure.code_changes([323, 344], [[321, 344]]) == 1
    assert measure.code_changes([321, 344], [[323, 344]]) == 1


@pytest.mark.parametrize("first, repeated", [
    ([321, 344], [[321]]),                 # a temperature short
    ([321, 344], [321, 344]),              # not a list of sets
    ([], [[]]),                            # nothing
    ([321, float("nan")], [[321, 344]]),   # garbled
])
def test_code_changes_refuses_bad_input(first, repeated):
    with pytest.raises(ValueError):
        measure.code_changes(first, repeated)


def test_sar_code_ideal_dac():
    unit = 28e-9
    bits = [unit * 2**k for k in range(9)]
    assert measure.sar_code(bits, 300.5 * unit) == 300
    assert measure.sar_code(bits, 0.5 * unit) == 0
    assert measure.sar_code(bits, 600 * unit) == 511


def test_sar_code_trip_shifts_both_ways():
    unit = 28e-9
    bits = [unit * 2**k for k in range(9)]
    assert measure.sar_code(bits, 300.5 * unit, trip=2 * unit) == 302
    assert measure.sar_code(bits, 300.5 * unit, trip=-2 * unit) == 298


def test_sar_code_heavy_msb_drops_it():
    unit = 28e-9
    bits = [unit * 2**k for k in range(9)]
    bits[8] *= 1.02
    assert measure.sar_code(bits, 256.5 * unit) == 255


def test_sar_code_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.sar_code([1.0] * 8, 1.0)
    with pytest.raises(ValueError):
        measure.sar_code([1.0] * 9, float("nan"))


def test_read_figures():
    text = "noise\ncode = 312\n  t_us = 1.5e+00 \nother = 3"
    assert measure.read_figures(text, ["code", "t_us"]) == {"code": 312.0, "t_us": 1.5}


@pytest.mark.parametrize("text", ["code = 1\n", "code = 1\nt_us = x\n", "code = 1\ncode = 2\nt_us = 1\n",
                                  "code = nan\nt_us = 1\n"])
def test_read_figures_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        measure.read_figures(text, ["code", "t_us"])
