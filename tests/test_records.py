import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def parsed():
    return records.parse((CASES / "records.log").read_text())


def test_records_read():
    found, supply = parsed()
    ramp = found["ramp_up_10C_per_ms"]
    assert ramp["loads"] == 1446
    assert ramp["worst_error"] == -1
    assert ramp["errors"] == [0, 11, 1435, 0, 0]
    assert ramp["first_code"] == (14, 14)
    assert found["ramp_down_10C_per_ms"]["worst_error"] == 1
    assert supply[110] == (460, 462, 464)
    steps = found["supply_steps_1V08_to_1V32"]
    assert (steps["worst_error"], steps["wild"], steps["outside"]) == (-4, 2, 0)


def test_clean_runs_pass():
    found, _ = parsed()
    assert all(records.failures(found[name]) == [] for name in records.RUNS)


@pytest.mark.parametrize("change, words", [
    ({"outside": 1}, "1 codes outside"),
    ({"outside": 7}, "7 codes outside"),
    ({"missed": 3}, "3 missed"),
    ({"stale": 1}, "1 stale"),
    ({"done_faults": 2}, "2 DONE"),
    ({"first_code": (14, 15)}, "15 cycles"),
    ({"loads": 0}, "no code"),
])
def test_each_failure_is_named(change, words):
    record = dict(parsed()[0]["duty_cycled_10C_per_ms"], **change)
    assert any(words in found for found in records.failures(record))


@pytest.mark.parametrize("case", ["records_short.log", "records_garbled.log"])
def test_missing_or_garbled_log_is_refused(case):
    with pytest.raises(ValueError):
        records.parse((CASES / case).read_text())


def test_empty_log_is_refused():
    with pytest.raises(ValueError):
        records.parse("")
