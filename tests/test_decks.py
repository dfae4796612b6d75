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


RAW = """Title: * settle
Date: Wed Dec 23 03:40:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	xtop.sum	voltage
	2	v(gref)	voltage
	3	vdda#branch	current
Values:
 0	1e-06
	0.50
	0.62
	-1e-05
 1	2e-06
	0.55
	0.60
	-2e-05
"""


def test_nodesets_take_the_last_point_before_the_time(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    names, data = decks.read_ascii_raw(path)
    assert names == ["time", "xtop.sum", "v(gref)", "vdda#branch"]
    early = decks.nodesets_at(names, data, 1.5e-6)
    late = decks.nodesets_at(names, data, 2e-6)
    assert ".nodeset v(xtop.sum)=0.5\n" in early and ".nodeset v(gref)=0.62" in early
    assert ".nodeset v(xtop.sum)=0.55\n" in late and ".nodeset v(gref)=0.6" in late
    assert "branch" not in late
    assert late.startswith(decks.SPARSE)


def test_nodesets_refuse_a_time_before_the_first_point(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    names, data = decks.read_ascii_raw(path)
    with pytest.raises(ValueError):
        decks.nodesets_at(names, data, 0.5e-6)


SWEEP = """Title: * trip
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(xcmp.sum)\tvoltage
\t2\tvx#branch\tcurrent
Values:
 0\t0
\t0.41
\t-2e-12
 1\t2
\t0.52
\t-3e-12
 2\t4
\t1.19
\t-4e-12
"""


def test_sweep_nodesets_take_the_first_point(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(SWEEP)
    nodesets = decks.sweep_nodesets(path, [0, 2, 4])
    assert nodesets == decks.SPARSE + ".nodeset v(xcmp.sum)=0.41\n"


@pytest.mark.parametrize("sweep", [[0, 2], [0, 2, 4, 6], [0, 2, 5]], ids=["longer", "cut short", "other steps"])
def test_sweep_nodesets_refuse_another_sweep(tmp_path, sweep):
    path = tmp_path / "sweep.raw"
    path.write_text(SWEEP)
    with pytest.raises(ValueError, match="not the sweep"):
        decks.sweep_nodesets(path, sweep)


def test_sweep_nodesets_refuse_a_transient(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    with pytest.raises(ValueError, match="not the sweep"):
        decks.sweep_nodesets(path, [1e-6, 2e-6])


def test_raw_reader_refuses_a_short_file(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\t0.55", 1)[0])
    with pytest.raises(ValueError):
        decks.read_ascii_raw(path)
    path.write_text("not a raw file\n")
    with pytest.raises(ValueError):
        decks.read_ascii_raw(path)


def test_tian_names_its_figures_and_handles_a_loop_below_unity():
    text = decks.tian("xref.vprobe", "gref", "iginj", "gref", start="10k")
    assert "alter @v.xref.vprobe[acmag] = 1" in text and "alter @iginj[acmag] = 1" in text
    assert "ac dec 40 10k 1g" in text
    for name in ("gref_margin_deg", "gref_gain_db", "gref_unity_mhz"):
        assert f'echo "{name} = ' in text
    assert text.index("if peak < 1") < text.index("meas ac f_unity")
    assert 'echo "ctat_phase_margin_deg = ' in decks.tian("p", "n", "i", "ctat", margin="ctat_phase_margin_deg")


CELL = """* two cells
.subckt ctat VDDA VSS PD IFS
XMP0a pgate pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMP1 coll pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMP2a base pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
.ends ctat
.subckt other A B
XMP1 A B A A sg13_lv_pmos w=1u l=4u ng=1
.ends other
"""
CTAT_PROBE = ("ctat", "Vprobe_loop pgate pmir 0", [("XMP1", 1, "pgate", "pmir"), ("XMP2a", 1, "pgate", "pmir")])


def test_probe_goes_into_its_own_cell_and_carries_the_moved_gates():
    text = decks.with_probe(CELL, *CTAT_PROBE)
    ctat = text[:text.index(".ends ctat")]
    assert "XMP1 coll pmir VDDA VDDA" in ctat and "XMP2a base pmir VDDA VDDA" in ctat
    assert "XMP0a pgate pgate VDDA VDDA" in ctat
    assert ctat.rstrip().endswith("Vprobe_loop pgate pmir 0")
    assert "XMP1 A B A A" in text[text.index(".subckt other"):]
    assert "pmir" not in CELL


@pytest.mark.parametrize("cell, probe, moves", [
    ("nokit", "Vprobe_loop pgate pmir 0", [("XMP1", 1, "pgate", "pmir")]),
    ("ctat", "Vprobe_loop pgate pmir 0", [("XMP9", 1, "pgate", "pmir")]),
    ("ctat", "Vprobe_loop pgate pmir 0", [("XMP1", 0, "pgate", "pmir")]),
    ("ctat", "Vprobe_loop pgate base 0", [("XMP1", 1, "pgate", "base")]),
    ("ctat", "Rprobe pgate pmir 0", [("XMP1", 1, "pgate", "pmir")]),
    ("ctat", "Vprobe_loop pgate pmir", [("XMP1", 1, "pgate", "pmir")]),
])
def test_probe_refuses_a_cell_device_pin_or_source_it_cannot_place(cell, probe, moves):
    with pytest.raises(ValueError):
        decks.with_probe(CELL, cell, probe, moves)


def test_probe_refuses_a_netlist_with_the_cell_twice():
    with pytest.raises(ValueError):
        decks.with_probe(CELL + CELL.split("\n", 1)[1], *CTAT_PROBE)
