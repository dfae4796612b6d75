import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402

HEADER = ".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_compose_moves_the_temperature():
    text = decks.compose("t", HEADER, "cells.spice", "V1 a 0 1", temp_c=-20)
    assert ".temp 27" not in text
    assert text.count(".temp") == 1 and ".temp -20" in text
    assert text.index(".include cells.spice") > text.index(".param vdd=1.2")
    assert text.rstrip().endswith(".end")


def test_compose_keeps_the_corner_temperature():
    text = decks.compose("t", HEADER, "cells.spice", "V1 a 0 1")
    assert ".temp 27" in text


def test_fallback_found_in_an_ngspice_log():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert decks.FALLBACK_OP.search(log)
    assert not decks.FALLBACK_OP.search("Doing analysis at TEMP = 27\nNo. of Data Rows : 14\n")


def test_run_refuses_a_failed_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError):
        decks.run(tmp_path / "run", "* broken\nR1 a\n.end\n")
