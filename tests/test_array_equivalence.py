import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import array_equivalence as equivalence  # noqa: E402
import sweep  # noqa: E402

# excerpts of signoff sim runs on the merged array
DAC_STEP_LOG = """Circuit: * run at ss, 1.08 v, -20 c, res wcs, cap wcs, hbt wcs
err_384_lsb = 0.294058
settle_500_lsb = 0.366022
settle_lsb = 0.294058
dref_min_384            =  8.252000e-01
"""
STAB_LOG = """ctat_phase_margin_deg = 70.09
gref_bank_margin_deg = 54.01
gref_full_margin_deg = 69.62
gref_phase_margin_deg = 54.01
"""
SWEEP_LOG = "code_m20 = 329\ncode_50 = 399\ncode_110 = 463\nrestarted_decks = 0\n"
VALUES = """row,where,value,unit,netlist
dac_settling,ss_cold,0.294058,LSB,schematic
gref_stability,tt,54.01,deg,schematic
"""
ARRAY = """* dac_array
.subckt dac_array VDDA GREF DREF
X0 s8 G8 VDDA VDDA sg13_lv_pmos w=0.15u l=11u m=256
X1 D8 G8 s8 VDDA sg13_lv_pmos w=0.15u l=11u m=256
C0 GREF VDDA 1.2p
.ends
"""
CELLS = ".subckt ptat VDDA VSS\nXM1 a b c d sg13_lv_nmos\n.ends\n" + ARRAY


def run_folder(tmp_path, bench, corner, log_name, log, values=VALUES, cells=CELLS):
    run = tmp_path / "spec" / bench / corner
    run.mkdir(parents=True)
    if log is not None:
        (run / log_name).write_text(log)
    if cells is not None:
        (run / "cells.spice").write_text(cells)
    if values is not None:
        (tmp_path / "spec" / "values.csv").write_text(values)
    return tmp_path


# reading a run

def test_dac_step_run(tmp_path):
    folder = run_folder(tmp_path, "dac_step", "ss_cold", "run.log", DAC_STEP_LOG)
    figures, devices = equivalence.read_run(folder, "dac_step", "ss_cold", "run.log", ["settle_lsb"], "dac_settling")
    assert figures == {"settle_lsb": 0.294058}
    assert devices == 2


def test_sweep_and_stab_runs(tmp_path):
    folder = run_folder(tmp_path / "sweep", "sweep", "tt", "command.log", SWEEP_LOG)
    figures, _ = equivalence.read_run(folder, "sweep", "tt", "command.log", ["code_m20", "code_50", "code_110"], None)
    assert figures == {"code_m20": 329, "code_50": 399, "code_110": 463}
    folder = run_folder(tmp_path / "stab", "stab", "tt", "command.log", STAB_LOG)
    figures, _ = equivalence.read_run(folder, "stab", "tt", "command.log", ["gref_phase_margin_deg"], "gref_stability")
    assert figures == {"gref_phase_margin_deg": 54.01}


@pytest.mark.parametrize("log", [
    None,
    "",
    DAC_STEP_LOG.replace("settle_lsb = 0.294058", ""),
    DAC_STEP_LOG.replace("settle_lsb = 0.294058", "settle_lsb = 0.29x"),
    DAC_STEP_LOG.replace("settle_lsb = 0.294058", "settle_lsb = nan"),
    DAC_STEP_LOG.replace("settle_lsb = 0.294058", "settle_lsb = $&settle_lsb"),
    DAC_STEP_LOG + "settle_lsb = 0.3\n",
])
def test_missing_or_garbled_figure_fails(tmp_path, log):
    folder = run_folder(tmp_path, "dac_step", "ss_cold", "run.log", log)
    with pytest.raises((OSError, ValueError)):
        equivalence.read_run(folder, "dac_step", "ss_cold", "run.log", ["settle_lsb"], "dac_settling")


@pytest.mark.parametrize("values", [
    None,
    "",
    "row,where,value,unit,netlist\n",
    VALUES.replace("dac_settling,ss_cold,0.294058", "dac_settling,tt,0.294058"),
    VALUES.replace("0.294058", ""),
    VALUES.replace("0.294058", "void"),
    VALUES + "dac_settling,ss_cold,0.3,LSB,schematic\n",
    "row;where;value\ndac_settling;ss_cold;0.294058\n",
])
def test_run_that_signoff_did_not_keep_fails(tmp_path, values):
    folder = run_folder(tmp_path, "dac_step", "ss_cold", "run.log", DAC_STEP_LOG, values=values)
    with pytest.raises((OSError, ValueError)):
        equivalence.read_run(folder, "dac_step", "ss_cold", "run.log", ["settle_lsb"], "dac_settling")


@pytest.mark.parametrize("cells", [None, "", CELLS.replace("dac_array", "dac_other"),
                                   CELLS.replace("X0 ", "* X0 ").replace("X1 ", "* X1 ")])
def test_run_without_the_array_fails(tmp_path, cells):
    folder = run_folder(tmp_path, "dac_step", "ss_cold", "run.log", DAC_STEP_LOG, cells=cells)
    with pytest.raises((OSError, ValueError)):
        equivalence.read_run(folder, "dac_step", "ss_cold", "run.log", ["settle_lsb"], "dac_settling")


def test_array_devices_of_the_subcircuit_only():
    assert equivalence.array_devices(CELLS) == 2
    assert equivalence.array_devices(ARRAY + "X9 a b c d sg13_lv_pmos\n") == 2


# comparison

@pytest.mark.parametrize("magic, merged, allowed, difference, holds", [
    (0.3116, 0.3129, 0.02, 0.0013, True),
    (0.3129, 0.3116, 0.02, -0.0013, True),
    (0.3116, 0.3316, 0.02, 0.02, True),
    (0.30, 0.33, 0.02, 0.03, False),
    (0.33, 0.30, 0.02, -0.03, False),
    (54.01, 54.4, 0.5, 0.39, True),
    (54.01, 54.6, 0.5, 0.59, False),
    (54.6, 54.01, 0.5, -0.59, False),
    (329, 329, 0, 0, True),
    (329, 330, 0, 1, False),
    (330, 329, 0, -1, False),
])
def test_compare_known_answers(magic, merged, allowed, difference, holds):
    found, met = equivalence.compare(magic, merged, allowed)
    assert found == pytest.approx(difference, abs=1e-9)
    assert met is holds


def results(changes=None):
    figures = {
        ("sweep", "tt"): {"code_m20": 329, "code_50": 399, "code_110": 463},
        ("dac_step", "ss_cold"): {"settle_lsb": 0.3116},
        ("stab", "tt"): {"gref_phase_margin_deg": 54.01},
        ("stab", "ss_cold"): {"gref_phase_margin_deg": 52.99},
    }
    magic = {run: (dict(found), 400.0, 3.0) for run, found in figures.items()}
    merged = {run: (dict(found), 50.0, 3.0) for run, found in figures.items()}
    for (run, name), value in (changes or {}).items():
        merged[run][0][name] = value
    return {"magic": magic, "merged": merged}


def test_record_holds_every_criterion():
    text = equivalence.document(results(), {"magic": 2600, "merged": 22}, "abc1234")
    assert "`benches/array_equivalence.py`" in text and "abc1234" in text
    assert text.count("| holds |") == len(equivalence.CRITERIA)
    assert "| all | 1600 | 200 | 8.0 |" in text


@pytest.mark.parametrize("run, name, value, row", [
    (("sweep", "tt"), "code_50", 398, "| sweep at tt | code at 50 C | 399 | 398 | -1 | equal | missed |"),
    (("dac_step", "ss_cold"), "settle_lsb", 0.3416, "| 0.3116 | 0.3416 | +0.03 | within 0.02 | missed |"),
    (("stab", "ss_cold"), "gref_phase_margin_deg", 52.0, "| 52.99 | 52 | -0.99 | within 0.5 | missed |"),
])
def test_missed_criterion_is_recorded_as_missed(run, name, value, row):
    found = results({(run, name): value})
    text = equivalence.document(found, {"magic": 2600, "merged": 22}, "abc1234")
    assert row in text
    assert text.count("| holds |") == len(equivalence.CRITERIA) - 1
    assert [entry[2] for entry in equivalence.judged(found) if not entry[-1]] == [name]


# configuration and sweep

def test_scratch_config_swaps_the_array_and_the_sweep():
    text = (ROOT / "signoff" / "phorvo.toml").read_text()
    scratch = equivalence.scratch_config(text, Path("build/extracted/dac_array.spice"))
    assert 'extracted = "build/extracted/dac_array.spice"' in scratch
    assert equivalence.MERGED_LINE not in scratch
    assert 'command = "python3 benches/sweep.py --temps=-20,50,110"' in scratch
    assert scratch.startswith("# scratch copy")
    assert len(scratch.splitlines()) == len(text.splitlines()) + 1


@pytest.mark.parametrize("line", [equivalence.MERGED_LINE, equivalence.SWEEP_LINE])
def test_scratch_config_refuses_a_changed_configuration(line):
    text = (ROOT / "signoff" / "phorvo.toml").read_text()
    with pytest.raises(ValueError):
        equivalence.scratch_config(text.replace(line, ""), Path("build/extracted/dac_array.spice"))
    with pytest.raises(ValueError):
        equivalence.scratch_config(text + line + "\n", Path("build/extracted/dac_array.spice"))


def test_sweep_runs_every_temperature_by_default():
    assert sweep.chosen_temps([]) == list(range(-20, 111, 10))
    assert sweep.chosen_temps(["--temps=110,-20,50"]) == [-20, 50, 110]
    assert sweep.chosen_temps(["--temps=30,27,20"]) == [20, 27, 30]


@pytest.mark.parametrize("temps", ["--temps=-21", "--temps=111", "--temps=50,50", "--temps=a", "--temps=", "--temps=27.5"])
def test_sweep_refuses_other_temperatures(temps):
    with pytest.raises(SystemExit):
        sweep.chosen_temps([temps])
