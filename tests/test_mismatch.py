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

LISTING = """
Circuit: * phorvo mismatch dac

device listing start
c.xctat.xcm.c1:
    model              = cmim_core
          w                    18
vnum:
    model              = V
          w             ?????????
n.xarray.xbit0.xmb.nsg13_lv_pmos:
    model              = xarray.xbit0.xmb:sg13g2_lv_pmos_psp
          w           1.47084e-07
n.xarray.xbit0.xma.nsg13_lv_pmos:
    model              = xarray.xbit0.xma:sg13g2_lv_pmos_psp
          w            1.4449e-07
n.xarray.xbank0.x1.xma.nsg13_lv_pmos:
    model              = xarray.xbank0.x1.xma:sg13g2_lv_pmos_psp
          w           1.52311e-07
n.xptat.xrp1.nr1:
    model              = xptat.xrp1:res_rppd
          w              5.06e-07
n.xref.xm1.nsg13_lv_nmos:
    model              = xref.xm1:sg13g2_lv_nmos_psp
          w                 1e-06
device listing end
 Reference value : -2.00000e+01
"""

MERGED_ARRAY = """device listing start
n.xarray.x0.nsg13_lv_pmos:
    model              = xarray.x0:sg13g2_lv_pmos_psp
          w              1.5e-07
c.xarray.cw0:
    model              = C
          w                     0
device listing end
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


def test_unmerged_netlist_written_beside_the_run(tmp_path, signoff_inputs):
    run = tmp_path / "run"
    run.mkdir()

    path = mismatch.unmerged_netlist(run)
    assert path == run / "cells_unmerged.spice"
    assert f".include {mismatch.ARRAY_SCHEMATIC}" in path.read_text()

    netlist = tmp_path / "cells.spice"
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

def test_listing_read_with_each_model():
    devices = mismatch.read_devices(LISTING)
    assert len(devices) == 7
    assert devices["vnum"] == "V"
    assert devices["n.xarray.xbit0.xma.nsg13_lv_pmos"] == "xarray.xbit0.xma:sg13g2_lv_pmos_psp"


def test_array_transistors_counted_inside_the_array_alone():
    assert mismatch.array_transistors(mismatch.read_devices(LISTING)) == 3
    assert mismatch.array_transistors(mismatch.read_devices(MERGED_ARRAY)) == 1


@pytest.mark.parametrize("log", [
    "",
    LISTING.replace("device listing end", ""),
    LISTING + LISTING,
    LISTING.replace("vnum:", "vnum"),
    LISTING.replace("    model              = V\n", ""),
    LISTING.replace("c.xctat.xcm.c1:", "c.xctat.xcm.c1:\nn.xarray.xbit0.xma.nsg13_lv_pmos:"),
    "device listing start\ndevice listing end\n",
], ids=["empty", "unterminated", "two listings", "garbled name", "no model", "repeated device", "no devices"])
def test_listing_refuses_a_missing_or_garbled_log(log):
    with pytest.raises(ValueError):
        mismatch.read_devices(log)


@pytest.mark.parametrize("listing", [
    LISTING.replace("n.xarray.xbit0.xmb.nsg13_lv_pmos:\n    model              = xarray.xbit0.xmb:sg13g2_lv_pmos_psp",
                    "d.xarray.xbit0.d1:\n    model              = xarray:dantenna"),
    LISTING.replace("xarray", "xother"),
], ids=["unknown kind", "no array"])
def test_array_transistors_refuse_an_unknown_device_or_none(listing):
    with pytest.raises(ValueError):
        mismatch.array_transistors(mismatch.read_devices(listing))


def test_dac_deck_names_the_array_instance_once():
    circuit = (mismatch.ROOT / "benches" / "mismatch_dac.cir").read_text()
    lines = [line.split() for line in circuit.splitlines() if line.split() and line.split()[-1] == mismatch.ARRAY]
    assert len(lines) == 1 and lines[0][0].lower() == mismatch.ARRAY_INSTANCE


def test_listing_comes_before_the_sweeps():
    lines = mismatch.LISTING.splitlines()
    assert lines[0] == f"echo {mismatch.LISTING_START}" and lines[-1] == f"echo {mismatch.LISTING_END}"
    assert "show all : w" in lines and not any(line.startswith("dc ") for line in lines)


# trip decks

def sweep_raw(points, first=0.45, gate=None):
    gate = gate or [0.68] * len(points)
    lines = ["Title: * trip", "Plotname: DC transfer characteristic", "Flags: real", "No. Variables: 5",
             f"No. Points: {len(points)}", "Variables:", "\t0\tv(v-sweep)\tvoltage", "\t1\tv(xcmp.sum)\tvoltage",
             "\t2\tv(xptat.vgp)\tvoltage", "\t3\tv(vdda)\tvoltage", "\t4\tvx#branch\tcurrent", "Values:"]
    for index, x in enumerate(points):
        lines += [f" {index}\t{x:g}", f"\t{first + 0.01 * index}", f"\t{gate[index]}", "\t1.2", "\t-1e-12"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def signoff_inputs(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MERGED)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_trip_decks_start_from_the_first_point_of_the_deck_before(tmp_path, monkeypatch, signoff_inputs):
    x, _ = mismatch.mismatch_post.trip_sweep()
    decks_run = []

    def settled(folder, name, circuit, temp_c, stop_us, starts, netlist=None):
        assert temp_c == mismatch.TEMPS[0] and starts == mismatch.TRIP_STARTS
        return "* settled\n", 1

    def run(folder, text, name):
        decks_run.append((name, text))
        (folder / mismatch.TRIP_RAW).write_text(sweep_raw(x, first=0.4 + 0.01 * len(decks_run)))
        if name.endswith("_-20"):
            return "Note: Starting source stepping\n"
        return GMIN_RECOVERED if name.endswith("_-10") else ""

    monkeypatch.setattr(mismatch, "settled", settled)
    monkeypatch.setattr(mismatch.decks, "run", run)
    assert mismatch.trips(tmp_path, "cells.spice") == (1, 1, 0, 1)
    assert [name for name, _ in decks_run] == [f"mismatch_trip_{t:g}" for t in mismatch.TEMPS]
    assert "* settled" in decks_run[0][1] and ".nodeset" not in decks_run[0][1]
    assert ".nodeset v(xcmp.sum)=0.41\n" in decks_run[1][1] and ".temp 100" in decks_run[1][1]
    assert ".nodeset v(xcmp.sum)=0.42\n" in decks_run[2][1]
    assert "branch" not in decks_run[2][1]


@pytest.mark.parametrize("raw", [None, "cut short", "garbled"])
def test_trip_decks_refuse_a_missing_or_short_sweep(tmp_path, monkeypatch, signoff_inputs, raw):
    x, _ = mismatch.mismatch_post.trip_sweep()
    texts = {None: None, "cut short": sweep_raw(x[:50]), "garbled": sweep_raw(x).replace("No. Points: 193", "")}

    def run(folder, text, name):
        if texts[raw] is not None:
            (folder / mismatch.TRIP_RAW).write_text(texts[raw])
        return ""

    monkeypatch.setattr(mismatch, "settled", lambda *args, **kwargs: ("* settled\n", 0))
    monkeypatch.setattr(mismatch.decks, "run", run)
    (tmp_path / mismatch.TRIP_RAW).write_text(sweep_raw(x))
    with pytest.raises((OSError, ValueError)):
        mismatch.trips(tmp_path, "cells.spice")


# ngspice's notes for one point that dynamic gmin stepping could not solve and true gmin stepping did
GMIN_RECOVERED = """ Reference value :  2.54000e+02Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
 Reference value :  2.78000e+02
"""


def test_trip_rerun_takes_gmin_stepping_before_source_stepping():
    assert "gminsteps=0" in mismatch.TRIP_NEWTON.split()
    assert mismatch.TRIP_GMIN.split() == mismatch.TRIP_NEWTON.replace("gminsteps=0", "gminsteps=1").split()


@pytest.mark.parametrize("log, counts", [
    ("", (0, 0)),
    (GMIN_RECOVERED, (1, 0)),
    (GMIN_RECOVERED + GMIN_RECOVERED.replace("True", "Dynamic", 1), (2, 0)),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin "
     "stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\n", (0, 1)),
])
def test_homotopies_counted_point_by_point(log, counts):
    assert mismatch.homotopies(log, "trip") == counts


def test_homotopies_refuse_the_transient_fallback():
    log = GMIN_RECOVERED.replace("completed", "failed") + "Note: Starting source stepping\nWarning: source stepping " \
        "failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(RuntimeError, match="transient fallback"):
        mismatch.homotopies(log, "trip")


def test_core_running_over_the_sweep(tmp_path):
    x, _ = mismatch.mismatch_post.trip_sweep()
    path = tmp_path / "sweep.raw"
    path.write_text(sweep_raw(x, gate=[0.68 + 0.004 * (index % 2) for index in range(x.size)]))
    mismatch.core_running(path, x)


@pytest.mark.parametrize("case", ["dead point", "drifting", "no gate", "no supply", "cut short", "garbled", "missing"])
def test_core_running_refuses_a_dead_core_or_a_bad_sweep(tmp_path, case):
    x, _ = mismatch.mismatch_post.trip_sweep()
    dead = [0.68] * x.size
    dead[139] = 1.19
    drifting = list(0.66 + 0.0002 * index for index in range(x.size))
    texts = {
        "dead point": sweep_raw(x, gate=dead),
        "drifting": sweep_raw(x, gate=drifting),
        "no gate": sweep_raw(x).replace("v(xptat.vgp)", "v(xptat.gn)"),
        "no supply": sweep_raw(x).replace("v(vdda)", "v(vddd)"),
        "cut short": sweep_raw(x[:50]),
        "garbled": sweep_raw(x).replace("Values:", ""),
    }
    path = tmp_path / "sweep.raw"
    if case in texts:
        path.write_text(texts[case])
    with pytest.raises((OSError, ValueError)):
        mismatch.core_running(path, x)


def test_trip_decks_refuse_a_dead_core(tmp_path, monkeypatch, signoff_inputs):
    x, _ = mismatch.mismatch_post.trip_sweep()
    dead = [0.68] * x.size
    dead[-1] = 1.2

    def run(folder, text, name):
        (folder / mismatch.TRIP_RAW).write_text(sweep_raw(x, gate=dead))
        return GMIN_RECOVERED

    monkeypatch.setattr(mismatch, "settled", lambda *args, **kwargs: ("* settled\n", 0))
    monkeypatch.setattr(mismatch.decks, "run", run)
    with pytest.raises(ValueError, match="not running"):
        mismatch.trips(tmp_path, "cells.spice")


FALLBACK = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"


@pytest.fixture
def own_settle(monkeypatch):
    settles = []

    def settled(folder, name, circuit, temp_c, stop_us, starts, netlist=None):
        settles.append((name, temp_c))
        return "* own settle\n", 0

    monkeypatch.setattr(mismatch, "settled", settled)
    return settles


def test_trip_deck_refuses_the_transient_fallback(tmp_path, monkeypatch, signoff_inputs, own_settle):
    names = []

    def run(folder, text, name):
        names.append(name)
        return FALLBACK

    monkeypatch.setattr(mismatch.decks, "run", run)
    with pytest.raises(RuntimeError, match="transient fallback"):
        mismatch.trip(tmp_path, 20.0, "cells.spice", "* settled\n")
    assert names == ["mismatch_trip_20", "mismatch_trip_20_gmin", "mismatch_trip_20_settled"]
    assert own_settle == [("trip_settle_20", 20.0)]


def test_trip_deck_runs_again_with_gmin_stepping_after_a_fallback(tmp_path, monkeypatch, signoff_inputs, own_settle):
    texts = {}

    def run(folder, text, name):
        texts[name] = text
        return GMIN_RECOVERED if "gminsteps=1" in text else FALLBACK

    monkeypatch.setattr(mismatch.decks, "run", run)
    assert mismatch.trip(tmp_path, -20.0, "cells.spice", "* settled\n") == (1, 0, 1)
    assert list(texts) == ["mismatch_trip_-20", "mismatch_trip_-20_gmin"]
    assert mismatch.TRIP_NEWTON in texts["mismatch_trip_-20"] and mismatch.TRIP_GMIN in texts["mismatch_trip_-20_gmin"]
    assert texts["mismatch_trip_-20"].replace(mismatch.TRIP_NEWTON, mismatch.TRIP_GMIN) == texts["mismatch_trip_-20_gmin"]
    assert own_settle == []


def test_trip_deck_takes_its_own_settle_last(tmp_path, monkeypatch, signoff_inputs, own_settle):
    texts = {}

    def run(folder, text, name):
        texts[name] = text
        return GMIN_RECOVERED if "* own settle" in text else FALLBACK

    monkeypatch.setattr(mismatch.decks, "run", run)
    assert mismatch.trip(tmp_path, -20.0, "cells.spice", "* chained\n") == (1, 0, 2)
    assert list(texts) == ["mismatch_trip_-20", "mismatch_trip_-20_gmin", "mismatch_trip_-20_settled"]
    assert "* chained" in texts["mismatch_trip_-20_gmin"] and "* chained" not in texts["mismatch_trip_-20_settled"]
    assert mismatch.TRIP_GMIN in texts["mismatch_trip_-20_settled"] and ".temp -20" in texts["mismatch_trip_-20_settled"]
    assert own_settle == [("trip_settle_-20", -20.0)]


def test_trip_deck_fails_when_its_own_settle_stalls(tmp_path, monkeypatch, signoff_inputs):
    def settled(*args, **kwargs):
        raise RuntimeError("trip_settle_-20: every start stalled")

    monkeypatch.setattr(mismatch, "settled", settled)
    monkeypatch.setattr(mismatch.decks, "run", lambda folder, text, name: FALLBACK)
    with pytest.raises(RuntimeError, match="every start stalled"):
        mismatch.trip(tmp_path, -20.0, "cells.spice", "* chained\n")


@pytest.mark.parametrize("second", ["stops", "falls back"])
def test_trip_deck_that_stops_runs_again_with_gmin_stepping(tmp_path, monkeypatch, signoff_inputs, own_settle, second):
    names = []

    def run(folder, text, name):
        names.append(name)
        if "gminsteps=1" not in text:
            raise RuntimeError(f"ngspice failed in {name}.sp")
        if second == "stops":
            raise RuntimeError(f"ngspice failed in {name}.sp")
        return FALLBACK

    monkeypatch.setattr(mismatch.decks, "run", run)
    with pytest.raises(RuntimeError, match="mismatch_trip_-10_gmin"):
        mismatch.trip(tmp_path, -10.0, "cells.spice", "* settled\n")
    assert names == ["mismatch_trip_-10", "mismatch_trip_-10_gmin", "mismatch_trip_-10_settled"]


def test_trip_deck_that_stops_is_solved_by_its_gmin_rerun(tmp_path, monkeypatch, signoff_inputs):
    def run(folder, text, name):
        if "gminsteps=1" not in text:
            raise RuntimeError(f"ngspice failed in {name}.sp")
        return GMIN_RECOVERED

    monkeypatch.setattr(mismatch.decks, "run", run)
    assert mismatch.trip(tmp_path, -10.0, "cells.spice", "* settled\n") == (1, 0, 1)


def test_trip_deck_runs_once_without_a_fallback(tmp_path, monkeypatch, signoff_inputs):
    names = []

    def run(folder, text, name):
        names.append(name)
        return "Note: Starting source stepping\nNote: Source stepping completed\n"

    monkeypatch.setattr(mismatch.decks, "run", run)
    assert mismatch.trip(tmp_path, 30.0, "cells.spice", "* settled\n") == (0, 1, 0)
    assert names == ["mismatch_trip_30"]


# DAC decks

def test_first_dac_deck_prints_its_array_even_when_it_loses_newton(tmp_path, monkeypatch, capsys):
    def run(folder, text, name):
        (folder / f"{name}.log").write_text(LISTING + "doAnalyses: iteration limit reached\n")
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(mismatch.decks, "run", run)
    with pytest.raises(RuntimeError):
        mismatch.swept(tmp_path, "mismatch_dac_off", "* deck\n")
    assert capsys.readouterr().out == "array_devices = 3\n"


def test_later_dac_deck_must_list_the_same_array(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mismatch.decks, "run", lambda folder, text, name: LISTING)
    assert mismatch.swept(tmp_path, "mismatch_dac_on", "* deck\n", printed=3) == (0, 3)
    assert capsys.readouterr().out == ""
    with pytest.raises(ValueError, match="against 2048"):
        mismatch.swept(tmp_path, "mismatch_dac_on", "* deck\n", printed=2048)


def test_dac_deck_refuses_the_transient_fallback(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch.decks, "run", lambda folder, text, name: LISTING + "Note: Transient op started\n")
    with pytest.raises(RuntimeError, match="transient fallback"):
        mismatch.swept(tmp_path, "mismatch_dac_off", "* deck\n")


def test_bits_on_settle_ramps_the_bits_with_the_supply():
    circuit = (mismatch.ROOT / "benches" / "mismatch_dac.cir").read_text()
    text = mismatch.decks.settle_text(circuit, mismatch.SOURCES | mismatch.BITS_ON, 12, 11)
    assert "VB b 0 pwl(0 0 0.5u {vdd})" in text and "VDDA vdda 0 pwl(0 0 0.5u {vdd})" in text
