"""Reading figures from ngspice logs."""

from pathlib import Path

import pytest

from kunpipe import spice

CASES = Path(__file__).parent / "cases"


def test_reads_a_step_log():
    print("reading a trim step's measures")
    values = spice.figures((CASES / "trim_step.log").read_text(), ["code9", "code8", "iref_p", "q1"])
    assert values["code9"] == pytest.approx(1.8)
    assert values["code8"] == pytest.approx(6.134576e-09)
    assert values["iref_p"] == pytest.approx(-6.250624e-05)


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures((CASES / "trim_step.log").read_text(), ["code9", "code0"])


def test_figure_printed_twice_fails():
    text = (CASES / "trim_step.log").read_text()
    with pytest.raises(spice.SimulationError):
        spice.figures(text + text, ["code9"])


def test_failed_measure_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("code9               =  failed\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: no such vector v(code9)\n")
    spice.check_log((CASES / "trim_step.log").read_text())
