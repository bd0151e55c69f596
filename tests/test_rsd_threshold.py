"""Combining the two RSD threshold decks."""

import math

import pytest

from kunpipe import rsd_threshold, spice

GOOD = {"read_margin_ns": 2.5, "unresolved_decisions": 0, "unbracketed_searches": 0}


def runs(front_errors, standin_errors, front_guards=GOOD, standin_guards=GOOD):
    front = dict(zip(["d1_high_error_mv", "d1_low_error_mv"], front_errors), **front_guards)
    names = ["set_a_high_error_mv", "set_a_low_error_mv", "set_b_high_error_mv", "set_b_low_error_mv", "final_error_mv"]
    standin = dict(zip(names, standin_errors), **standin_guards)
    return {"front": front, "standin": standin}


def test_worst_comes_from_d1():
    print("worst RSD error in the front deck")
    figures = rsd_threshold.combine(runs([12.5, -87.5], [6.25, -31.25, 13.75, -3.75, 1.25]))
    assert figures["threshold_error_mv"] == pytest.approx(87.5)
    assert figures["d1_low_error_mv"] == pytest.approx(-87.5)


def test_worst_comes_from_the_later_decisions():
    print("worst RSD error in the stand-in deck")
    figures = rsd_threshold.combine(runs([12.5, -6.25], [6.25, -31.25, 13.75, -3.75, 1.25]))
    assert figures["threshold_error_mv"] == pytest.approx(31.25)


def test_final_comparator_is_not_an_rsd_threshold():
    print("final comparator left out of the worst")
    figures = rsd_threshold.combine(runs([2.5, -2.5], [2.5, -2.5, 2.5, -2.5, -45.0]))
    assert figures["threshold_error_mv"] == pytest.approx(2.5)
    assert figures["final_error_mv"] == pytest.approx(-45.0)


def test_guards_of_either_deck_void_the_figure():
    print("guards from each deck")
    errors = ([1.25, -1.25], [1.25, -1.25, 1.25, -1.25, 1.25])
    unbracketed = dict(GOOD, unbracketed_searches=1)
    for front, standin in ((unbracketed, GOOD), (GOOD, unbracketed)):
        figures = rsd_threshold.combine(runs(*errors, front, standin))
        assert "threshold_error_mv" not in figures
        assert figures["unbracketed_searches"] == 1
    figures = rsd_threshold.combine(runs(*errors, GOOD, dict(GOOD, read_margin_ns=0.6)))
    assert "threshold_error_mv" not in figures
    assert figures["read_margin_ns"] == pytest.approx(0.6)
    figures = rsd_threshold.combine(runs(*errors, dict(GOOD, unresolved_decisions=2), GOOD))
    assert "threshold_error_mv" not in figures


def test_missing_or_garbled_figures_fail():
    print("missing and garbled figures")
    broken = runs([12.5, -6.25], [6.25, -31.25, 13.75, -3.75, 1.25])
    del broken["front"]["d1_low_error_mv"]
    with pytest.raises(spice.SimulationError):
        rsd_threshold.combine(broken)
    with pytest.raises(spice.SimulationError):
        rsd_threshold.combine(runs([12.5, math.nan], [6.25, -31.25, 13.75, -3.75, 1.25]))


def test_compose_puts_the_header_after_the_title():
    print("composing a deck")
    deck = rsd_threshold.compose("* title\n.include $ROOT/netlist/a.spice\n.end\n", "/h/header.spice", "/h/cells.spice",
                                 root="/project")
    lines = deck.split("\n")
    assert lines[:4] == ["* title", '.include "/h/header.spice"', '.include "/h/cells.spice"',
                         ".include /project/netlist/a.spice"]
    with pytest.raises(spice.SimulationError):
        rsd_threshold.compose("VDD vdd 0 1.8\n", "/h/header.spice", "/h/cells.spice")
