import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cpu_table  # noqa: E402
import cpu_time  # noqa: E402


def run_folder(base, log, text):
    base.mkdir(parents=True, exist_ok=True)
    (base / log).write_text(text)


def signoff_out(tmp_path):
    out = tmp_path / "phorvo"
    out.mkdir()
    (out / "report.json").write_text("{}")
    run_folder(out / "spec" / "sweep" / "tt", "command.log", "code_0 = 349\ncpu_s = 12.5\n")
    run_folder(out / "spec" / "sweep" / "ff_hot", "command.log", "cpu_s = 1.0\ncpu_s = 30\n")
    run_folder(out / "spec" / "wake" / "tt", "run.log", "t_code_us = 13.8\n")
    run_folder(out / "faults" / "seq_done_early" / "run" / "spec" / "seq" / "tt", "command.log", "cpu_s = 0.5\n")
    return out


def test_sums_by_bench_and_stage(tmp_path):
    rows = {(stage, bench): (count, seconds, missing)
            for _, stage, bench, count, seconds, missing in cpu_table.table([signoff_out(tmp_path)])}
    # the last figure of each run counts: 12.5 + 30
    assert rows[("spec", "sweep")] == (2, pytest.approx(42.5), 0)
    assert rows[("spec", "wake")] == (1, 0.0, 1)
    assert rows[("fault seq_done_early", "seq")] == (1, pytest.approx(0.5), 0)


def test_total_printed(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cpu_table.py"), str(signoff_out(tmp_path))],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "benches: 43 CPU-s" in result.stdout and "in 4 runs; 1 runs printed no CPU time" in result.stdout


def test_garbled_figure_refused(tmp_path):
    out = signoff_out(tmp_path)
    (out / "spec" / "sweep" / "tt" / "command.log").write_text("cpu_s = many\n")
    with pytest.raises(ValueError, match="no number"):
        cpu_table.table([out])


def test_missing_report_or_log_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no signoff report"):
        cpu_table.runs(tmp_path)
    out = signoff_out(tmp_path)
    (out / "spec" / "leak" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="has no command.log or run.log"):
        cpu_table.table([out])


def stat_line(pid, name, parent, user, system):
    fields = ["S", parent] + [0] * 9 + [user, system] + [0] * 20
    return f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n"


def fake_proc(tmp_path, entries):
    for pid, line in entries.items():
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(line)
    return tmp_path


def test_simulator_seconds_from_its_ancestor(tmp_path):
    proc = fake_proc(tmp_path, {
        300: stat_line(300, "sh", 200, 1, 1),
        200: stat_line(200, "ngspice", 100, 3000, 250),
        100: stat_line(100, "python3", 1, 90, 10),
    })
    # user 3000 and system 250 ticks at 100 a second
    assert cpu_time.simulator_seconds(300, proc, ticks=100) == pytest.approx(32.5)


def test_command_name_with_spaces_and_parentheses():
    assert cpu_time.parse_stat(stat_line(7, "a (b) c", 3, 5, 6)) == ("a (b) c", 3, 11)


def test_no_simulator_or_garbled_stat_refused(tmp_path):
    proc = fake_proc(tmp_path, {300: stat_line(300, "sh", 1, 1, 1)})
    with pytest.raises(LookupError):
        cpu_time.simulator_seconds(300, proc, ticks=100)
    with pytest.raises(ValueError):
        cpu_time.parse_stat("300 sh S 1")
