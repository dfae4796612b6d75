import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = model.TEMPS_C
DT = TEMPS - model_fit.T_REF_C


# block currents of a design that follows the model's own equations
def block_currents(trip_ref=30e-9, leak_ref=2e-12, bit_gains=None):
    i_p = 2.9e-9 * (TEMPS + 273.15) * (1 - 6e-4 * DT + 3e-6 * DT**2)
    ctat = 6.0e-6 * (1 - 3.4e-3 * DT + 2e-6 * DT**2)
    ptat = 8 * i_p
    bank = 1.004 * (ptat + ctat)
    gains = bit_gains if bit_gains is not None else [1.0 + 0.002 * k for k in range(9)]
    bits = np.array([gains[k] * 2**k * bank / 512 * (1 - 1e-5 * DT) for k in range(9)])
    return {
        "ptat": ptat,
        "ctat": ctat,
        "numerator": 11.02 * i_p,
        "bits": bits,
        "bank": bank,
        "leakage": leak_ref * np.exp(DT / 12),
        "trip": trip_ref + 0.1e-9 * DT - 1e-12 * DT**2,
    }


def fitted(currents, supply=None):
    return model_fit.parameters(TEMPS, currents["ptat"], currents["ctat"], currents["numerator"], currents["bits"],
                                currents["bank"], currents["leakage"], currents["trip"], supply=supply)


# fits

def test_ptat_fit_known_answer():
    per_kelvin, slope, curve = model_fit.fit_ptat(TEMPS, 2.9e-9 * (TEMPS + 273.15) * (1 - 6e-4 * DT + 3e-6 * DT**2))
    assert per_kelvin == pytest.approx(2.9e-9, rel=1e-9)
    assert slope == pytest.approx(-6e-4, rel=1e-6)
    assert curve == pytest.approx(3e-6, rel=1e-6)


def test_ctat_fit_known_answer():
    ref, slope, curve = model_fit.fit_ctat(TEMPS, 6e-6 * (1 - 3.4e-3 * DT + 2e-6 * DT**2))
    assert ref == pytest.approx(6e-6, rel=1e-9)
    assert slope == pytest.approx(-3.4e-3, rel=1e-6)
    assert curve == pytest.approx(2e-6, rel=1e-6)


def test_supply_fit_sign_and_scale():
    nominal = np.full(len(TEMPS), 1e-6)
    low, high = nominal * (1 - 0.05 * 0.12), nominal * (1 + 0.05 * 0.12)
    assert model_fit.fit_supply(low, nominal, high, 1.08, 1.32) == pytest.approx(0.05)
    assert model_fit.fit_supply(high, nominal, low, 1.08, 1.32) == pytest.approx(-0.05)


def test_bit_fit_known_answer():
    currents = block_currents()
    gains, slope = model_fit.fit_bits(TEMPS, currents["bits"], currents["bank"])
    assert gains == pytest.approx([1.0 + 0.002 * k for k in range(9)], rel=1e-4)
    assert slope == pytest.approx(-1e-5, rel=1e-3)


def test_leak_fit_keeps_sign_and_scale():
    leak = 2e-12 * np.exp(DT / 12)
    assert model_fit.fit_leak(TEMPS, leak) == pytest.approx((2e-12, 12.0), rel=1e-6)
    assert model_fit.fit_leak(TEMPS, -leak) == pytest.approx((-2e-12, 12.0), rel=1e-6)


def test_leak_of_both_signs_is_a_constant():
    leak = np.where(TEMPS < 40, -1e-13, 3e-13)
    ref, scale = model_fit.fit_leak(TEMPS, leak)
    assert ref == pytest.approx(np.mean(leak))
    assert scale == model_fit.LEAK_SCALE_C


def test_trip_fit_keeps_sign():
    trip = -30e-9 + 0.1e-9 * DT
    ref, slope, curve = model_fit.fit_trip(TEMPS, trip)
    assert ref == pytest.approx(-30e-9, rel=1e-9)
    assert slope == pytest.approx(0.1e-9, rel=1e-6)
    assert curve == pytest.approx(0, abs=1e-20)


def test_parameters_known_answer():
    params = fitted(block_currents())
    assert params["IP_PER_KELVIN"] == pytest.approx(2.9e-9, rel=1e-9)
    assert params["NUMERATOR_RATIO"] == pytest.approx(11.02, rel=1e-9)
    assert params["BANK_GAIN"] == pytest.approx(1.004, rel=1e-9)
    assert params["TRIP_REF"] == pytest.approx(30e-9, rel=1e-6)


@pytest.mark.parametrize("bad", [np.nan, -1e-6])
def test_fits_refuse_bad_currents(bad):
    current = 2.9e-9 * (TEMPS + 273.15)
    current[3] = bad
    with pytest.raises(ValueError):
        model_fit.fit_ptat(TEMPS, current)
    with pytest.raises(ValueError):
        model_fit.fit_ctat(TEMPS, current)


def test_fits_refuse_short_or_mismatched_input():
    with pytest.raises(ValueError):
        model_fit.fit_trip(TEMPS[:2], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        model_fit.fit_ptat(TEMPS, np.ones(len(TEMPS) - 1))
    currents = block_currents()
    with pytest.raises(ValueError):
        model_fit.fit_bits(TEMPS, currents["bits"][:8], currents["bank"])
    with pytest.raises(ValueError):
        model_fit.fit_supply(np.ones(3), np.ones(3), np.ones(3), 1.32, 1.08)


def test_defparams_refuse_bad_values():
    assert model_fit.defparams({"BANK_GAIN": 1.5}, "dut.analog") == "defparam dut.analog.BANK_GAIN = 1.5000000000e+00;\n"
    with pytest.raises(ValueError):
        model_fit.defparams({"BANK_GAIN": np.nan}, "dut.analog")
    with pytest.raises(ValueError):
        model_fit.defparams({"bank gain": 1.0}, "dut.analog")


# the model's output

def test_model_codes_read():
    codes = model.read_model_codes((CASES / "model_codes.log").read_text())
    assert codes[0] == 317 and codes[-1] == 471 and codes.size == 14


def test_model_codes_refuse_missing_temperature():
    with pytest.raises(ValueError):
        model.read_model_codes((CASES / "model_codes_short.log").read_text())
    with pytest.raises(ValueError):
        model.read_model_codes("")


def test_code_error_worst_in_both_orders():
    transistor = np.full(14, 400.0)
    up = transistor.copy()
    up[2], up[9] = 402, 397
    assert model.code_errors(up, transistor)[1] == -3
    down = transistor.copy()
    down[2], down[9] = 397, 402
    assert model.code_errors(down, transistor)[1] == -3
    assert model.code_errors(transistor, up)[1] == 3


def test_code_error_refuses_wrong_count():
    with pytest.raises(ValueError):
        model.code_errors(np.ones(13), np.ones(13))


# the model in Icarus against the conversion equation on the same currents

def equation_codes(currents):
    return np.array([measure.sar_code(currents["bits"][:, k], currents["numerator"][k] - currents["leakage"][k],
                                      currents["trip"][k]) for k in range(len(TEMPS))])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
@pytest.mark.parametrize("trip_ref", [40e-9, -40e-9])
def test_model_matches_conversion_equation(tmp_path, trip_ref):
    currents = block_currents(trip_ref=trip_ref)
    codes = model.read_model_codes(model.run_icarus(tmp_path, fitted(currents), model.MODEL_SOURCES))
    expected = equation_codes(currents)
    assert np.abs(codes - expected).max() <= 0
    # a 40 nA trip is more than one LSB (about 27 nA), so its sign must show in the codes
    assert not np.array_equal(expected, equation_codes(block_currents(trip_ref=-trip_ref)))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_model_heavy_msb_lowers_codes(tmp_path):
    light = model.read_model_codes(model.run_icarus(tmp_path / "a", fitted(block_currents()), model.MODEL_SOURCES))
    gains = [1.0 + 0.002 * k for k in range(8)] + [1.016 * 1.02]
    heavy = model.read_model_codes(model.run_icarus(tmp_path / "b", fitted(block_currents(bit_gains=gains)),
                                                    model.MODEL_SOURCES))
    assert np.all(heavy <= light) and np.any(heavy < light)


# the comparator's level at its trip, and the DAC deck held there

SWEEP_CURRENT = 1e-9 * (96 - np.abs(np.arange(0, 385, 2.0) - 192))


def test_level_at_trip_known_answer():
    # the input rises 1 mV a nA, 10 mV higher on the way down
    level = 0.6 + 1e6 * SWEEP_CURRENT
    level[SWEEP_CURRENT.size // 2 + 1:] += 0.01
    assert model_fit.level_at(SWEEP_CURRENT, level, 13e-9) == pytest.approx(0.6 + 0.013 + 0.005, abs=1e-9)
    assert model_fit.level_at(SWEEP_CURRENT, level, -13e-9) == pytest.approx(0.6 - 0.013 + 0.005, abs=1e-9)


def test_level_at_refuses_bad_sweep():
    level = np.full(SWEEP_CURRENT.size, 0.6)
    with pytest.raises(ValueError):
        model_fit.level_at(SWEEP_CURRENT, level, 120e-9)
    with pytest.raises(ValueError):
        model_fit.level_at(SWEEP_CURRENT, level[:-1], 0.0)
    level[5] = np.nan
    with pytest.raises(ValueError):
        model_fit.level_at(SWEEP_CURRENT, level, 0.0)


def test_level_fit_known_answer():
    ref, slope, curve = model_fit.fit_level(TEMPS, 0.587 + 1e-3 * DT + 2e-6 * DT**2)
    assert (ref, slope, curve) == pytest.approx((0.587, 1e-3, 2e-6), rel=1e-6)
    with pytest.raises(ValueError):
        model_fit.fit_level(TEMPS, -0.5 + 0 * DT)


def test_hold_sources_replace_both_holds():
    circuit = "VOUT out 0 0.5\nVNUM numerator 0 0.5\nXIBL ib ib vdda vdda sg13_lv_pmos w=2u l=2u\n"
    held = model.hold_sources(circuit, (0.587, 1e-3, 2e-6))
    assert "VOUT out hold 0" in held and "VNUM numerator hold 0" in held
    assert "0.5\n" not in held
    assert "BHOLD hold 0 V = 0.587 + 0.001 * (temper - 27)" in held
    with pytest.raises(ValueError):
        model.hold_sources(circuit.replace("VNUM numerator 0 0.5\n", ""), (0.587, 1e-3, 2e-6))
