import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402


def sweep_log(codes):
    return "\n".join(f"{plots.code_name(t)} = {c}" for t, c in zip(plots.TEMPS_C, codes)) + "\nerr_c = 0.1\n"


def test_sweep_codes_in_temperature_order():
    codes = [300 + 2 * k for k in range(14)]
    assert np.array_equal(plots.sweep_codes(sweep_log(codes)), codes)
    assert plots.code_name(-20) == "code_m20" and plots.code_name(110) == "code_110"


def test_sweep_codes_refuse_a_missing_temperature():
    text = sweep_log(range(14)).replace("code_m10 = 1\n", "")
    with pytest.raises(ValueError, match="code_m10"):
        plots.sweep_codes(text)


def test_mismatch_errors_keep_sign_and_refuse_a_failed_sample():
    assert list(plots.mismatch_errors(["err_c = -1.5\n", "err_c = 2.25\n"])) == [-1.5, 2.25]
    with pytest.raises(ValueError):
        plots.mismatch_errors(["err_c = 0.5\n", "RuntimeError: ngspice failed\n"])


def test_wake_columns_and_garbled_file(tmp_path):
    time = np.array([0.0, 1e-6, 2e-6])
    columns = [time, np.array([1.2, 0, 0]), time, np.array([0, 0, 1.2]),
               time, np.array([0, -1e-6, -5e-6]), time, np.array([0, -2e-6, -6e-6])]
    path = tmp_path / "wake_wave.txt"
    np.savetxt(path, np.column_stack(columns))
    read_time, vectors = plots.read_wake(path)
    assert np.array_equal(read_time, time)
    assert vectors["i_ctat"][-1] == pytest.approx(-6e-6)
    assert vectors["pd"][0] == pytest.approx(1.2)
    np.savetxt(path, np.column_stack(columns[:6]))
    with pytest.raises(ValueError):
        plots.read_wake(path)
