import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_post  # noqa: E402

TEMPS = mismatch_post.DECK_TEMPS_C
X, CURRENT = mismatch_post.trip_sweep()
UNIT = 28e-9
SUPPLY = 1.2


def comparator_levels(trip, width=0.3e-9):
    return SUPPLY / (1 + np.exp(np.clip(-(CURRENT - trip) / width, -50, 50)))


def ideal_bits(scale=1.0):
    return np.array([np.full(len(TEMPS), UNIT * 2**k * scale) for k in range(9)])


def zeros():
    return np.zeros(len(TEMPS))


# codes in deck order (110 C first) for a straight line of one code a degree, plus a bump
def numerator_for(codes):
    return UNIT * (np.asarray(codes, dtype=float) + 0.5)


LINE = 320 + TEMPS


# trip sweep

def test_trip_sweep_runs_up_and_back():
    assert CURRENT[0] == CURRENT[-1] == pytest.approx(-96e-9)
    assert CURRENT[len(CURRENT) // 2] == pytest.approx(96e-9)
    assert CURRENT[1] - CURRENT[0] == pytest.approx(2e-9)


@pytest.mark.parametrize("trip", [-71e-9, -15.3e-9, 0.0, 42.6e-9, 89e-9])
def test_trip_found_on_both_sides(trip):
    assert mismatch_post.trip_current(comparator_levels(trip), SUPPLY) == pytest.approx(trip, abs=0.3e-9)


@pytest.mark.parametrize("trip", [-120e-9, 97e-9, 150e-9])
def test_trip_outside_the_sweep_is_an_error(trip):
    with pytest.raises(ValueError, match="outside"):
        mismatch_post.trip_current(comparator_levels(trip), SUPPLY)


def test_trip_refuses_output_that_never_rises():
    with pytest.raises(ValueError):
        mismatch_post.trip_current(np.zeros(len(CURRENT)), SUPPLY)


def test_trip_refuses_falling_output():
    with pytest.raises(ValueError):
        mismatch_post.trip_current(SUPPLY - comparator_levels(0.0), SUPPLY)


def test_trip_refuses_halves_that_disagree():
    middle = len(CURRENT) // 2
    for first, second in ((-30e-9, 10e-9), (10e-9, -30e-9)):
        levels = np.concatenate([comparator_levels(first)[:middle], comparator_levels(second)[middle:]])
        with pytest.raises(ValueError, match="rising"):
            mismatch_post.trip_current(levels, SUPPLY)


def test_trip_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        mismatch_post.trip_current(comparator_levels(0.0)[:-1], SUPPLY)


# operating point

LEAKAGE = np.full(len(TEMPS), 1e-9)


def running(gain=1.0, bits_scale=1.0):
    """Currents of a running solution: bank = gain x sinks, bits 511/512 of bits_scale x the bank."""
    sinks = np.full(len(TEMPS), 512 * UNIT)
    bank = gain * sinks
    bits = ideal_bits(gain * bits_scale)
    return bits, bank, numerator_for(LINE), 0.6 * sinks, 0.4 * sinks, LEAKAGE


@pytest.mark.parametrize("gain", [0.96, 1.0, 1.045])
def test_mismatch_gain_passes_and_is_reported(gain):
    assert mismatch_post.check_operating_point(*running(gain)) == pytest.approx(gain - 1)


@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_bits_moved_together_pass(scale):
    bits, bank, *rest = running(1.01, scale)
    mismatch_post.check_operating_point(bits, bank, *rest)
    assert mismatch_post.bits_error(bits, bank) == pytest.approx(scale - 1)


@pytest.mark.parametrize("bit", [0, 4, 8])
def test_a_bit_left_off_fails(bit):
    bits, *rest = running(1.02)
    bits[bit, 5] = 0.02e-9
    with pytest.raises(ValueError, match="binary order|leakage"):
        mismatch_post.check_operating_point(bits, *rest)


def test_bits_out_of_order_fail():
    bits, *rest = running()
    bits[[5, 6]] = bits[[6, 5]]
    with pytest.raises(ValueError, match="binary order"):
        mismatch_post.check_operating_point(bits, *rest)


@pytest.mark.parametrize("core", ["ptat", "ctat"])
def test_a_core_in_its_zero_current_state_fails(core):
    bits, bank, numerator, ptat, ctat, leakage = running()
    if core == "ptat":
        numerator, ptat = np.full(len(TEMPS), 0.5e-9), np.full(len(TEMPS), 0.4e-9)
    else:
        ctat = np.full(len(TEMPS), 0.3e-9)
    with pytest.raises(ValueError):
        mismatch_post.check_operating_point(bits, bank, numerator, ptat, ctat, leakage)


@pytest.mark.parametrize("gain", [0.9, 1.07, 0.3])
def test_bank_off_the_sinks_fails(gain):
    with pytest.raises(ValueError, match="bank against the sinks"):
        mismatch_post.check_operating_point(*running(gain))


@pytest.mark.parametrize("which", [0, 1, 2, 3, 4])
def test_a_current_the_wrong_way_fails(which):
    bits, bank, numerator, ptat, ctat, leakage = running()
    if which == 0:
        bits[3, 2] = -bits[3, 2]
    elif which == 1:
        numerator = -numerator
    else:
        (bank, ptat, ctat)[which - 2][7] *= -1
    with pytest.raises(ValueError, match="own direction"):
        mismatch_post.check_operating_point(bits, bank, numerator, ptat, ctat, leakage)


# codes and the fit

def test_codes_follow_numerator_less_leakage():
    leakage = np.full(len(TEMPS), 1e-9)
    codes = mismatch_post.codes_from_currents(ideal_bits(), numerator_for(LINE) + 1e-9, leakage, zeros())
    assert np.array_equal(codes, LINE)


def test_leakage_and_trip_move_the_code_their_own_ways():
    numerator = np.full(len(TEMPS), UNIT * 300.5)
    low = mismatch_post.codes_from_currents(ideal_bits(), numerator, np.full(len(TEMPS), UNIT * 2), zeros())
    high = mismatch_post.codes_from_currents(ideal_bits(), numerator, zeros(), np.full(len(TEMPS), UNIT * 2))
    assert np.all(low == 298) and np.all(high == 302)


def test_known_error_after_the_fit():
    # one code a degree, with the code at -20 C three codes high: +3 C there, 0 elsewhere
    codes = LINE.copy()
    codes[-1] += 3
    err_c, span = mismatch_post.sample_error(ideal_bits(), numerator_for(codes), zeros(), zeros())
    assert err_c == pytest.approx(3.0)
    assert span == 127


def test_known_error_on_a_steeper_line():
    # two codes a degree: a bump of three codes at 50 C is 1.5 C
    codes = 200 + 2 * TEMPS
    codes[TEMPS == 50] -= 3
    err_c, span = mismatch_post.sample_error(ideal_bits(), numerator_for(codes), zeros(), zeros())
    assert err_c == pytest.approx(-1.5)
    assert span == 260


@pytest.mark.parametrize("cold, hot, worst", [(3, -2, 3.0), (-3, 2, -3.0), (2, -3, -3.0), (-2, 3, 3.0)])
def test_worst_error_keeps_its_sign_in_either_order(cold, hot, worst):
    codes = LINE.copy()
    codes[-1] += cold
    codes[0] += hot
    err_c, _ = mismatch_post.sample_error(ideal_bits(), numerator_for(codes), zeros(), zeros())
    assert err_c == pytest.approx(worst)


# files

def write_sweep(path, scale, columns):
    rows = [" ".join(f"{s:.10e} {value:.10e}" for value in row) for s, row in zip(scale, columns)]
    path.write_text("\n".join(rows) + "\n")


def write_sample(folder, trip=-5e-9):
    # the DAC deck's rows run on its finer sweep
    sweep = mismatch_post.DAC_SWEEP_C
    flat = np.ones(sweep.size)
    bits = [UNIT * 2**k * flat for k in range(9)]
    on = np.column_stack(bits + [-numerator_for(320 + sweep), -0.6 * 512 * UNIT * flat,
                                 -0.4 * 512 * UNIT * flat, 1.01 * 512 * UNIT * flat])
    write_sweep(folder / "dac_on.txt", sweep[::-1], on[::-1])
    write_sweep(folder / "dac_off.txt", sweep, np.full((sweep.size, 1), 1e-11))
    for temp in TEMPS:
        write_sweep(folder / mismatch_post.trip_file(temp), X, comparator_levels(trip)[:, None])


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    mismatch_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_main_on_a_whole_sample(tmp_path, monkeypatch, capsys):
    write_sample(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert float(figures["err_c"]) == pytest.approx(0.0, abs=1e-9)
    assert int(figures["code_span"]) == 130
    assert float(figures["bank_gain_pct"]) == pytest.approx(1.0, abs=1e-6)
    assert float(figures["bits_gain_pct"]) == pytest.approx(100 / 1.01 - 100, abs=1e-3)
    assert float(figures["trip_worst_na"]) == pytest.approx(-5.0, abs=0.3)


@pytest.mark.parametrize("name", ["dac_on.txt", "dac_off.txt", mismatch_post.trip_file(-20)])
def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys, name):
    write_sample(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(OSError):
        run_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("garble", ["nan", "short", "columns", "scale", "text"])
def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys, garble):
    write_sample(tmp_path)
    path = tmp_path / "dac_on.txt"
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[4] = lines[4].replace(lines[4].split()[3], "nan", 1)
    elif garble == "short":
        lines = lines[:-1]
    elif garble == "columns":
        lines = [" ".join(line.split()[:-2]) for line in lines]
    elif garble == "scale":
        lines = lines[::-1]
    else:
        lines[2] = "Error: no such vector i(VM0)"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, capsys)


def test_main_fails_on_a_trip_file_of_another_sweep(tmp_path, monkeypatch, capsys):
    write_sample(tmp_path)
    write_sweep(tmp_path / mismatch_post.trip_file(30), X / 2, comparator_levels(0.0)[:, None])
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, capsys)


# rows of the DAC deck's finer sweep

def test_deck_rows_picked_from_the_finer_sweep():
    sweep = mismatch_post.DAC_SWEEP_C
    rows = np.column_stack([sweep, 2 * sweep])
    picked = mismatch_post.at_deck_temps(rows, sweep)
    assert picked.shape == (len(TEMPS), 2)
    assert np.array_equal(picked[:, 0], TEMPS)
    assert np.array_equal(picked[:, 1], 2 * TEMPS)


def test_deck_rows_refuse_a_sweep_missing_a_deck_temperature():
    sweep = np.arange(110, -21, -4, dtype=float)
    with pytest.raises(ValueError, match="exactly once"):
        mismatch_post.at_deck_temps(np.zeros((sweep.size, 1)), sweep)


def test_deck_rows_refuse_a_short_file():
    sweep = mismatch_post.DAC_SWEEP_C
    with pytest.raises(ValueError, match="rows"):
        mismatch_post.at_deck_temps(np.zeros((sweep.size - 1, 1)), sweep)
