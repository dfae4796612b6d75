import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TYP = (CASES / "flow_report_typ.log").read_text()
FAST = (CASES / "flow_report_fast.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


# slack

def test_slack_read_for_setup_and_hold():
    assert flow.worst_slack(TYP, "max") == pytest.approx(249.0928)
    assert flow.worst_slack(TYP, "min") == pytest.approx(0.1684)
    assert flow.worst_slack(FAST, "min") == pytest.approx(-0.0215)


def test_worst_corner_picked_in_either_order():
    slow, fast = flow.worst_slack(TYP, "min"), flow.worst_slack(FAST, "min")
    assert flow.worst([slow, fast]) == pytest.approx(-0.0215)
    assert flow.worst([fast, slow]) == pytest.approx(-0.0215)
    assert flow.worst([249.0928, 249.6113]) == flow.worst([249.6113, 249.0928]) == pytest.approx(249.0928)


def test_slack_refused_when_missing_or_garbled():
    with pytest.raises(ValueError):
        flow.worst_slack(TYP.replace("worst slack min 0.1684\n", ""), "min")
    with pytest.raises(ValueError):
        flow.worst_slack(TYP.replace("worst slack max 249.0928", "worst slack max INF"), "max")
    with pytest.raises(ValueError):
        flow.worst_slack(TYP + "worst slack max 12.5\n", "max")
    with pytest.raises(ValueError):
        flow.worst([])


# area and power

def test_areas_read():
    assert flow.design_area(TYP) == pytest.approx(3055)
    assert flow.block_area(TYP, "core") == pytest.approx(7264.86)
    assert flow.block_area(TYP, "die") == pytest.approx(15087.21)


def test_area_refused_when_garbled():
    with pytest.raises(ValueError):
        flow.design_area(TYP.replace("3055 um^2", "3055 mm^2"))
    with pytest.raises(ValueError):
        flow.block_area(TYP.replace("core area 7264.86 um^2\n", ""), "core")


def test_total_power_read():
    assert flow.total_power(TYP) == pytest.approx(2.3634e-6)


def test_power_refused_when_missing_or_inconsistent():
    with pytest.raises(ValueError):
        flow.total_power(FAST)
    with pytest.raises(ValueError):
        flow.total_power(TYP.replace("3.6477e-08 2.3634e-06", "3.6477e-08 4.7268e-06"))
    with pytest.raises(ValueError):
        flow.total_power(TYP.replace("2.3634e-06 100.0%", "nan 100.0%"))


# routing

def test_route_violations_from_the_last_iteration():
    assert flow.route_violations(ROUTE, DRC) == 2
    clean = ROUTE.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(clean, "") == 0


def test_route_violations_refused_when_missing_or_disagreeing():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ValueError):
        flow.route_violations(ROUTE, "")
