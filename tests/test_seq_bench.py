import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import seq  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_counts_of_a_clean_run():
    assert seq.read_figures(log("seq_tb_met.log")) == {"failures": 0, "unknown_outputs": 0}


def test_counts_of_a_run_with_misses_are_not_swapped():
    assert seq.read_figures(log("seq_tb_missed.log")) == {"failures": 3, "unknown_outputs": 7}


def test_failed_checks_are_kept_for_the_log():
    lines = seq.failed_checks(log("seq_tb_missed.log"))
    assert len(lines) == 3
    assert lines[0].startswith("FAIL conversions at -20.0 C")
    assert lines[2].startswith("UNKNOWN reset in phase 4")


@pytest.mark.parametrize("name", [
    "seq_tb_cut_short.log",
    "seq_tb_garbled.log",
    "seq_tb_negative.log",
    "seq_tb_twice.log",
    "seq_tb_no_unknowns.log",
    "seq_tb_unfinished.log",
])
def test_incomplete_or_garbled_logs_are_refused(name):
    with pytest.raises(ValueError):
        seq.read_figures(log(name))


def test_empty_log_is_refused():
    with pytest.raises(ValueError):
        seq.read_figures("")


def test_failing_tool_raises(tmp_path):
    with pytest.raises(RuntimeError):
        seq.run([sys.executable, "-c", "import sys; sys.exit(2)"], tmp_path, "tool.log")
    with pytest.raises(RuntimeError):
        seq.run(["no-such-simulator-here"], tmp_path, "tool.log")


def test_missing_source_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq, "SOURCES", ["rtl/seq.sv", "rtl/no_such_model.sv"])
    with pytest.raises(RuntimeError):
        seq.main()
