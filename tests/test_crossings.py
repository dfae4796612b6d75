import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CODES = {
    1.08: {20: 363, 27: 370, 30: 373},
    1.2: {20: 366, 27: 373, 30: 376},
    1.32: {20: 368, 27: 374, 30: 377},
}
MODEL = {1.08: 371, 1.2: 373, 1.32: 376}


def test_supply_figures_known_answer():
    figures = crossings.supply_figures(CODES, MODEL)
    assert figures["lsb_per_volt"] == pytest.approx(4 / 0.24)
    assert figures["slope_lsb_per_c"] == pytest.approx(1.0)
    assert figures["shift_lsb"] == -3
    assert figures["shift_c"] == pytest.approx(-3.0)
    assert figures["model_errors"] == {1.08: 1, 1.2: 0, 1.32: 2}
    assert figures["model_worst_lsb"] == 2


def test_supply_shift_takes_the_further_end_in_either_order():
    high = {supply: dict(row) for supply, row in CODES.items()}
    high[1.08][27], high[1.32][27] = 372, 378
    figures = crossings.supply_figures(high, MODEL)
    assert figures["shift_lsb"] == 5
    assert figures["lsb_per_volt"] == pytest.approx(6 / 0.24)
    assert crossings.supply_figures(CODES, {1.08: 376, 1.2: 373, 1.32: 374})["model_worst_lsb"] == 6
    assert crossings.supply_figures(CODES, {1.08: 366, 1.2: 373, 1.32: 374})["model_worst_lsb"] == -4


def test_supply_shift_in_degrees_follows_the_slope():
    steep = {supply: dict(row) for supply, row in CODES.items()}
    steep[1.2][30] = 386
    assert crossings.supply_figures(steep, MODEL)["shift_c"] == pytest.approx(-1.5)


@pytest.mark.parametrize("drop", [(1.08, None), (1.2, 20), (1.32, 27)])
def test_supply_figures_refuse_a_missing_code(drop):
    codes = {supply: dict(row) for supply, row in CODES.items()}
    supply, temp_c = drop
    if temp_c is None:
        del codes[supply]
    else:
        del codes[supply][temp_c]
    with pytest.raises(ValueError):
        crossings.supply_figures(codes, MODEL)


def test_supply_figures_refuse_a_missing_model_code_or_a_falling_code():
    with pytest.raises(ValueError):
        crossings.supply_figures(CODES, {1.08: 371, 1.2: 373})
    falling = {supply: dict(row) for supply, row in CODES.items()}
    falling[1.2][30] = 360
    with pytest.raises(ValueError):
        crossings.supply_figures(falling, MODEL)


def test_model_codes_read_in_supply_order():
    text = "VCD info\nmodel_supply_code 1.08 371\nmodel_supply_code 1.20 373\nmodel_supply_code 1.32 376\n"
    assert crossings.model_supply_codes(text) == MODEL


@pytest.mark.parametrize("text", [
    "model_supply_code 1.08 371\nmodel_supply_code 1.20 373\n",
    "model_supply_code 1.20 373\nmodel_supply_code 1.08 371\nmodel_supply_code 1.32 376\n",
    "model_supply_code 1.08 371\nmodel_supply_code 1.20 x\nmodel_supply_code 1.32 376\n",
    "",
])
def test_model_codes_refuse_a_short_or_garbled_log(text):
    with pytest.raises(ValueError):
        crossings.model_supply_codes(text)


def test_figures_read_from_a_summary_line():
    found = crossings.figures_of("code_20=366, code_27=373, code_30=376, restarted_decks=0, cpu_s=101.5")
    assert found == {"code_20": 366, "code_27": 373, "code_30": 376, "restarted_decks": 0, "cpu_s": 101.5}
    with pytest.raises(ValueError):
        crossings.figures_of("code_20=366, code_27=n/a")
