"""Figures of the controller's OpenROAD flow."""

from pathlib import Path

import pytest

from kunpipe import flow

CASES = Path(__file__).parent / "cases"


def corner(**counts):
    figures = {"setup_slack": 1.0, "hold_slack": 0.2, "max_slew_violations": 0, "max_capacitance_violations": 0,
               "max_fanout_violations": 0, "antenna_violations": 0}
    figures.update(counts)
    return figures


def test_known_figures():
    print("reading the slow corner's timing log")
    figures = flow.read_figures((CASES / "flow_timing_slow.log").read_text(), flow.TIMING_FIGURES)
    assert figures["setup_slack"] == pytest.approx(-1.421)
    assert figures["hold_slack"] == pytest.approx(0.2735)
    assert figures["max_capacitance_violations"] == 2
    assert figures["antenna_violations"] == 1


def test_garbled_figure_fails():
    with pytest.raises(flow.FlowError, match="hold_slack"):
        flow.read_figures((CASES / "flow_timing_garbled.log").read_text(), flow.TIMING_FIGURES)


def test_missing_figure_fails():
    with pytest.raises(flow.FlowError, match="max_fanout_violations, antenna_violations"):
        flow.read_figures((CASES / "flow_timing_short.log").read_text(), flow.TIMING_FIGURES)


def test_figure_printed_twice_fails():
    text = (CASES / "flow_timing_slow.log").read_text() + "setup_slack = 2.0\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_figures(text, flow.TIMING_FIGURES)


def test_untimed_slack_fails():
    assert flow.check_slack("setup_slack_slow", -1.42) == -1.42
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.check_slack("hold_slack_fast", 1e30)


def test_route_drc_count():
    assert flow.route_drc_errors((CASES / "flow_route.json").read_text()) == 3
    with pytest.raises(flow.FlowError):
        flow.route_drc_errors((CASES / "flow_route_garbled.json").read_text())
    with pytest.raises(flow.FlowError):
        flow.route_drc_errors("{}")
    with pytest.raises(flow.FlowError):
        flow.route_drc_errors("{\"detailedroute__route__drc_errors\": 0")


@pytest.mark.parametrize("slow, fast", [(corner(max_capacitance_violations=2), corner(antenna_violations=1)),
                                        (corner(antenna_violations=1), corner(max_capacitance_violations=2))])
def test_violations_add_over_corners(slow, fast):
    assert flow.total_violations(3, {"slow": slow, "fast": fast}) == 6
    assert flow.total_violations(0, {"slow": corner(), "fast": corner()}) == 0


def test_fractional_count_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.total_violations(0, {"slow": corner(max_slew_violations=0.5), "fast": corner()})


def test_variables():
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR"]
    values = flow.read_variables((CASES / "flow_variables.txt").read_text(), names)
    assert values["FAST_LIB_FILES"] == "/pdk/lib/ff.lib"
    with pytest.raises(flow.FlowError, match="LOG_DIR"):
        flow.read_variables((CASES / "flow_variables.txt").read_text(), names + ["LOG_DIR"])
