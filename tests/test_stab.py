import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stab  # noqa: E402

CIRCUIT = (Path(__file__).resolve().parents[1] / "benches" / "stab.cir").read_text()


def test_settle_ramps_the_supply_and_releases_power_down():
    text = stab.settle_text(CIRCUIT)
    assert "VDDA vdda 0 pwl(0 0 0.5u {vdd})" in text
    assert "VPD pd 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)" in text
    assert "VB b 0 pwl(0 0 8u 0 8.002u {vddd})" in text
    assert "{supply}" not in text and "{release}" not in text and "{bits}" not in text
    assert "write settle.raw" in text and text.index("tran") < text.index("write settle.raw")


def test_settle_refuses_a_circuit_without_its_sources():
    with pytest.raises(ValueError):
        stab.settle_text(CIRCUIT.replace("VPD pd 0 {release}", "VPD pd 0 0"))


def test_loop_deck_holds_the_settled_nodes_before_its_analysis():
    nodesets = ".nodeset v(xptat.gn)=0.284\n"
    text = stab.loop_text(CIRCUIT, nodesets, "op\n", False)
    assert text.startswith(".param supply={vdd} release=0 bits={0*vddd}")
    assert stab.loop_text(CIRCUIT, nodesets, "op\n", True).startswith(".param supply={vdd} release=0 bits={1*vddd}")
    assert text.index(".nodeset v(xptat.gn)=0.284") < text.index(".control\nop\n")


def test_every_loop_prints_its_row_figure():
    printed = {name for _, _, _, names in stab.LOOPS for name in names}
    assert {"ptat_gain_margin_db", "ctat_phase_margin_deg", "gref_margin_deg"} <= printed
    assert {state for _, state, _, _ in stab.LOOPS} == set(stab.STATES)
    for label, _, analysis, names in stab.LOOPS:
        for name in names:
            assert f'echo "{name} = ' in analysis, (label, name)


def test_figures_read_from_a_newton_operating_point():
    log = "Doing analysis at TEMP = 27\nctat_phase_margin_deg = 70.07\nctat_gain_db = 33.1\n"
    figures = stab.checked_figures(log, "ctat", ["ctat_phase_margin_deg", "ctat_gain_db"])
    assert figures["ctat_phase_margin_deg"] == pytest.approx(70.07)
    assert figures["ctat_gain_db"] == pytest.approx(33.1)


def test_figures_refused_after_the_transient_fallback():
    log = "Warning: source stepping failed\nNote: Transient op started\nctat_phase_margin_deg = 86.5\n"
    with pytest.raises(RuntimeError):
        stab.checked_figures(log, "ctat", ["ctat_phase_margin_deg"])


def test_figures_refused_when_one_is_missing():
    with pytest.raises(ValueError):
        stab.checked_figures("ptat_ip_ua = 0.87\n", "ptat", ["ptat_gain_margin_db", "ptat_ip_ua"])
