import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

MERGED = """* The cells of bench mismatch
* dac_array, extracted by the project
.subckt dac_array VDDA GREF DREF G0 D0
X0 s0 G0 VDDA VDDA sg13_lv_pmos w=0.15u l=11u m=1
X3 DREF GREF sb VDDA sg13_lv_pmos w=0.15u l=11u m=512
Cw0 D0 G0 1e-15
.ends dac_array

* ptat
.subckt ptat VDDA VSS PD IFS IN IB
XM1 IN IN VSS VSS sg13_lv_nmos w=1u l=1u
.ends ptat
"""

SCHEMATIC = """* unit array
.subckt dac_unit D G S VDDA
XMA D G S VDDA sg13_lv_pmos w=0.15u l=11u ng=1
XMB S G VDDA VDDA sg13_lv_pmos w=0.15u l=11u ng=1
.ends dac_unit

.subckt dac_array VDDA GREF DREF G0 D0
Xbank DREF GREF SB VDDA dac_unit
Xbit0 D0 G0 S0 VDDA dac_unit
.ends dac_array
"""

INVENTORY = """
Note: No compatibility mode selected!

Circuit: * phorvo mismatch array inventory

Circuit Inventory

PSP103VA: 2048

ngspice-45 done
"""


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "dac_array.sp"
    path.write_text(SCHEMATIC)
    return path


# array swap

def test_swap_takes_out_the_merged_array_and_keeps_the_rest(schematic):
    text = mismatch.swap_array(MERGED, schematic)
    lines = text.splitlines()
    assert f".include {schematic}" in lines
    assert "m=512" not in text and "Cw0" not in text
    assert not [line for line in lines if line.lower().startswith((".subckt dac_array", ".ends dac_array"))]
    assert ".subckt ptat VDDA VSS PD IFS IN IB" in lines and "XM1 IN IN VSS VSS sg13_lv_nmos w=1u l=1u" in lines
    assert lines.index(f".include {schematic}") < lines.index("* ptat")


def test_swap_reads_any_case_and_a_bare_ends(schematic):
    text = MERGED.replace(".subckt dac_array", ".SUBCKT DAC_ARRAY").replace(".ends dac_array", ".ENDS")
    assert "m=512" not in mismatch.swap_array(text, schematic)


def test_swap_takes_a_nested_definition_with_the_array(schematic):
    text = MERGED.replace("Cw0 D0 G0 1e-15\n", ".subckt inner A B\nR1 A B 1k\n.ends inner\nCw0 D0 G0 1e-15\n")
    swapped = mismatch.swap_array(text, schematic)
    assert "inner" not in swapped and "Cw0" not in swapped


@pytest.mark.parametrize("text", [
    MERGED.replace("dac_array", "dac_ref"),
    MERGED + MERGED.split("* ptat")[0],
    "",
], ids=["none", "two", "empty"])
def test_swap_refuses_other_than_one_array(schematic, text):
    with pytest.raises(ValueError, match="dac_array"):
        mismatch.swap_array(text, schematic)


@pytest.mark.parametrize("text", [
    MERGED.replace(".ends dac_array\n", ""),
    MERGED.replace(".ends dac_array", ".ends ptat"),
    ".ends\n" + MERGED,
], ids=["unterminated", "wrong name", "stray ends"])
def test_swap_refuses_a_garbled_netlist(schematic, text):
    with pytest.raises(ValueError):
        mismatch.swap_array(text, schematic)


def test_swap_refuses_a_schematic_name_that_the_netlist_defines(schematic):
    text = MERGED + ".subckt dac_unit D G S VDDA\n.ends dac_unit\n"
    with pytest.raises(ValueError, match="dac_unit"):
        mismatch.swap_array(text, schematic)


def test_swap_refuses_a_schematic_without_the_array(schematic):
    schematic.write_text(SCHEMATIC.split(".subckt dac_array")[0])
    with pytest.raises(ValueError, match="defines no dac_array"):
        mismatch.swap_array(MERGED, schematic)


def test_swap_refuses_a_missing_schematic(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.swap_array(MERGED, tmp_path / "none.sp")


def test_unmerged_netlist_written_beside_the_run(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MERGED)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    path = mismatch.unmerged_netlist(run)
    assert path == run / "cells_unmerged.spice"
    assert f".include {mismatch.ARRAY_SCHEMATIC}" in path.read_text()

    netlist.write_text(MERGED.split("* ptat")[1])
    with pytest.raises(ValueError, match="0 dac_array"):
        mismatch.unmerged_netlist(run)
    netlist.unlink()
    with pytest.raises(FileNotFoundError):
        mismatch.unmerged_netlist(run)


def test_project_schematic_fits_the_project_netlist():
    cells = Path(__file__).resolve().parents[1] / "cells"
    text = "\n".join((cells / f"{name}.sp").read_text() for name in ("ptat", "ctat", "dac_switch", "dac_ref", "comparator"))
    swapped = mismatch.swap_array(MERGED + text, mismatch.ARRAY_SCHEMATIC)
    assert swapped.count(f".include {mismatch.ARRAY_SCHEMATIC}") == 1


# array device count

def test_inventory_read():
    assert mismatch.read_inventory(INVENTORY) == {"PSP103VA": 2048}
    assert mismatch.transistors(mismatch.read_inventory(INVENTORY)) == 2048


def test_inventory_of_the_merged_array_counts_its_devices_not_their_copies():
    log = INVENTORY.replace("PSP103VA: 2048", "Capacitor: 498\nResistor: 2\nPSP103VA: 22")
    assert mismatch.transistors(mismatch.read_inventory(log)) == 22


def test_inventory_adds_every_transistor_kind():
    log = INVENTORY.replace("PSP103VA: 2048", "PSP103VA: 1024\nPSPNQS103VA: 1024")
    assert mismatch.transistors(mismatch.read_inventory(log)) == 2048


@pytest.mark.parametrize("log", [
    "",
    INVENTORY.replace("Circuit Inventory", "Circuit inventory follows"),
    INVENTORY.replace("PSP103VA: 2048", "PSP103VA 2048"),
    INVENTORY.replace("PSP103VA: 2048", "PSP103VA: 2048\nPSP103VA: 2048"),
    INVENTORY.replace("PSP103VA: 2048\n", ""),
    INVENTORY + INVENTORY,
], ids=["empty", "no section", "garbled", "repeated kind", "no devices", "two inventories"])
def test_inventory_refuses_a_missing_or_garbled_log(log):
    with pytest.raises(ValueError):
        mismatch.read_inventory(log)


@pytest.mark.parametrize("counts", [{"Capacitor": 498}, {"PSP103VA": 2048, "Mos1": 4}, {"PSP103VA": 0}])
def test_transistors_refuse_an_unknown_kind_or_none(counts):
    with pytest.raises(ValueError):
        mismatch.transistors(counts)


def test_array_instance_found_in_the_dac_deck():
    circuit = (mismatch.ROOT / "benches" / "mismatch_dac.cir").read_text()
    line = mismatch.array_instance(circuit)
    assert line.startswith("Xarray ") and line.split()[-1] == "dac_array"
    with pytest.raises(ValueError):
        mismatch.array_instance(circuit.replace(line, ""))
    with pytest.raises(ValueError):
        mismatch.array_instance(circuit + line + "\n")
