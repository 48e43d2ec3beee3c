# =============================================================================
# test_logic_flow.py  --  tests of the logic flow's report reading
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------
def test_corner_known():
    figures = run_flow.read_corner(case("flow_sta_known.log"))
    assert figures == {"setup": 10.6575, "hold": -0.042}


def test_corner_unconstrained_output_fails():
    with pytest.raises(ValueError, match=r"dac_p\[0\]"):
        run_flow.read_corner(case("flow_sta_unconstrained.log"))


def test_corner_missing_hold_fails():
    with pytest.raises(ValueError, match="hold"):
        run_flow.read_corner(case("flow_sta_no_hold.log"))


def test_corner_garbled_setup_fails():
    with pytest.raises(ValueError, match="setup"):
        run_flow.read_corner(case("flow_sta_garbled.log"))


def test_corner_two_readings_fail():
    with pytest.raises(ValueError, match="2 readings of setup"):
        run_flow.read_corner(case("flow_sta_twice.log"))


def test_corner_empty_fails():
    with pytest.raises(ValueError):
        run_flow.read_corner("")


# -----------------------------------------------------------------------------
# Worst over corners
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_either_order(order):
    values = {"slow": {"setup": 9.5, "hold": 0.8}, "fast": {"setup": 10.5, "hold": -0.3}}
    corners = {corner: values[corner] for corner in order}
    assert run_flow.worst_slack(corners, "setup") == 9.5
    assert run_flow.worst_slack(corners, "hold") == -0.3


def test_worst_missing_corner_gives_none():
    corners = {"slow": {"setup": 9.5, "hold": 0.8}, "fast": {}}
    assert run_flow.worst_slack(corners, "setup") is None
    assert run_flow.worst_slack({}, "hold") is None


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------
def test_route_known():
    counts = run_flow.read_route_violations(case("flow_route_known.json"),
                                            case("flow_drc_count_known.rpt"))
    assert counts == (3, 2, 4)


def test_route_missing_antenna_fails():
    with pytest.raises(KeyError):
        run_flow.read_route_violations(case("flow_route_no_antenna.json"),
                                       case("flow_drc_count_known.rpt"))


def test_route_conflicting_copies_fail():
    with pytest.raises(ValueError, match="antenna"):
        run_flow.read_route_violations(case("flow_route_conflict.json"),
                                       case("flow_drc_count_known.rpt"))


def test_route_garbled_drc_count_fails():
    with pytest.raises(ValueError):
        run_flow.read_route_violations(case("flow_route_known.json"),
                                       case("flow_drc_count_garbled.rpt"))


def test_route_empty_drc_count_fails():
    with pytest.raises(ValueError):
        run_flow.read_route_violations(case("flow_route_known.json"), "")
