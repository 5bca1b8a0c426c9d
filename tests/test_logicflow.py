# ---------------------------------------------------------------------------
# test_logicflow.py    Report readers of the logic flow bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winlux import logicflow                               # noqa: E402
from winlux.measure import MeasureError                     # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------
def test_clean_route_counts_zero():
    assert logicflow.routing_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


# Three DRC markers after the last iteration and one antenna net in the last check
def test_violations_add_drc_and_antennas():
    assert logicflow.routing_violations(case("route_drc_three.rpt"), case("route_three.log")) == 4


def test_report_and_log_must_agree():
    with pytest.raises(MeasureError, match="holds 0 violations"):
        logicflow.routing_violations(case("route_drc_clean.rpt"), case("route_three.log"))


def test_cut_route_log_fails():
    with pytest.raises(MeasureError, match="finishing"):
        logicflow.routing_violations(case("route_drc_three.rpt"), case("route_cut.log"))


def test_missing_counts_fail():
    finished = "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(MeasureError, match="violation count"):
        logicflow.routing_violations("", finished)
    with pytest.raises(MeasureError, match="antenna"):
        logicflow.routing_violations("", finished + "[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        logicflow.read_text(tmp_path / "5_route_drc.rpt")


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def test_corner_slack_reads_setup_and_hold():
    assert logicflow.corner_slack(case("slack_slow.log")) == (-2.564, 0.2861)
    assert logicflow.corner_slack(case("slack_fast.log")) == (0.7801, 0.1031)


# Setup is worst at the slow corner and hold at the fast one, so each figure
# must come from its own corner whichever is listed first.
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners(order):
    read = {"slow": logicflow.corner_slack(case("slack_slow.log")),
            "fast": logicflow.corner_slack(case("slack_fast.log"))}
    assert logicflow.worst_slack({name: read[name] for name in order}) == (-2.564, 0.1031)


@pytest.mark.parametrize("order", [((0.3, 0.2), (-0.1, 0.05)), ((-0.1, 0.05), (0.3, 0.2))])
def test_worst_slack_takes_the_lower(order):
    assert logicflow.worst_slack(dict(zip(("a", "b"), order))) == (-0.1, 0.05)


@pytest.mark.parametrize("name, message", [("slack_garbled.log", "not a number"),
                                           ("slack_no_hold.log", "worst slack min"),
                                           ("slack_unconstrained.log", "unchecked"),
                                           ("slack_untimed.log", "no path was timed")])
def test_bad_slack_report_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        logicflow.corner_slack(case(name))


def test_no_corner_fails():
    with pytest.raises(MeasureError):
        logicflow.worst_slack({})


# ---------------------------------------------------------------------------
# Flow variables
# ---------------------------------------------------------------------------
def test_flow_variables():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /pdk/ss.lib\nmake: Leaving directory\n"
    assert logicflow.flow_variables(text, ["CORNERS", "SLOW_LIB_FILES"]) == {
        "CORNERS": "slow fast", "SLOW_LIB_FILES": "/pdk/ss.lib"}


def test_empty_flow_variable_fails():
    with pytest.raises(MeasureError, match="FAST_LIB_FILES"):
        logicflow.flow_variables("CORNERS: slow fast\nFAST_LIB_FILES:\n", ["CORNERS", "FAST_LIB_FILES"])
