"""Trim bench figures and netlist copy."""

import pytest

from kunpipe import correction, spice, trim


def final_results(codes, low, high, mid):
    results = {f"input{index}": {"code": code} for index, code in enumerate(codes)}
    results.update({"fine_low": {"x": low}, "fine_high": {"x": high}, "fine_mid": {"x": mid}})
    return results


def ideal_codes():
    return [correction.ideal_code(volts) for volts in trim.INPUTS]


def test_ideal_converter_has_no_error():
    print("summarizing an ideal converter")
    figures = trim.summarize(final_results(ideal_codes(), 32.5, 992.5, 512.0))
    assert figures == {"offset_lsb": 0.0, "gain_error_lsb": 0.0, "code_error_lsb": 0}


def test_known_errors():
    # A span 2% short is 20.48 LSB of gain error; x at mid 1.25 above is 1.25 LSB of offset
    figures = trim.summarize(final_results(ideal_codes(), 32.5 + 9.6, 992.5 - 9.6, 510.75))
    assert figures["gain_error_lsb"] == pytest.approx(20.48)
    assert figures["offset_lsb"] == pytest.approx(1.25)


@pytest.mark.parametrize("first, last", [(3, -2), (-2, 3)])
def test_worst_code_error_in_either_order(first, last):
    codes = ideal_codes()
    codes[0] += first
    codes[-1] += last
    assert trim.summarize(final_results(codes, 32.5, 992.5, 512.0))["code_error_lsb"] == 3


def test_missing_conversion_fails():
    results = final_results(ideal_codes(), 32.5, 992.5, 512.0)
    del results["fine_high"]
    with pytest.raises(spice.SimulationError):
        trim.summarize(results)


def test_netlist_copy_carries_the_injected_errors():
    text = trim.trim_netlist()
    assert "XMUX VINP VINN T8 T14 T2 SELIN SELMID SELGAIN AINP_MUX AINN_MUX" in text
    assert "VINJP AINP AINP_MUX 0.01" in text
    assert "VINJN AINN AINN_MUX -0.01" in text
    assert "VINJR VR2 VR2_REF2 {0.03*(vrefp-vrefn)}" in text
    assert 'sim_args=["./controller.vvp"]' in text


def test_deck_runs_once_and_reads_the_published_code():
    deck = trim.conversion_deck("header.spice", "cells.spice", "top.spice", 0.23, 12, 40, True, 2)
    assert ".tran" not in deck
    assert "quit" in deck
    assert ".options klu method=gear reltol=1e-3" in deck
    assert "set xtrtol=5" in deck
    assert "tran 10n 9.01e-06" in deck
    assert "chgtol" not in deck
    assert ".meas tran code9 find v(code9) at=9.008e-06" in deck
    assert "Vcal_sel1 cal_sel1 0 pwl(0 0 2e-09 0 3e-09 {vdd})" in deck
    assert "Vcal_sel0 cal_sel0 0 0" not in deck


def test_reference_solver_is_tighter_and_plain():
    deck = trim.conversion_deck("header.spice", "cells.spice", "top.spice", 0.0, 32, 32, True, 1, "reference")
    assert ".options klu method=gear reltol=1e-4" in deck
    assert "xtrtol" not in deck


def strobe_at(ain, taps_low=(0.65, 0.75, 0.85, 0.95, 1.05, 1.15), vcm=0.9):
    """Node voltages at the strobe for a differential input ain and the main ladder taps T3 to T13."""
    strobe = {"ainp": vcm + ain / 2, "ainn": vcm - ain / 2}
    strobe.update(dict(zip(["t3", "t5", "t7", "t9", "t11", "t13"], taps_low)))
    return strobe


def decisions_for(ain):
    return {node: int(ain > threshold) for node, threshold in zip(trim.FLASH, [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5])}


def test_right_decisions_pass():
    print("checking the flash decisions of -0.62 V and +0.45 V")
    for ain in (-0.62, 0.45, 0.0):
        assert trim.flash_contradictions(strobe_at(ain), decisions_for(ain)) == []


def test_skipped_regeneration_is_caught():
    # The slow case: -0.622 V against the -0.5 V taps, and the first comparator resolved high
    decisions = decisions_for(-0.622)
    decisions["q1"] = 1
    wrong = trim.flash_contradictions(strobe_at(-0.622), decisions)
    assert len(wrong) == 1
    number, overdrive, decision = wrong[0]
    assert (number, decision) == (1, 1)
    assert overdrive == pytest.approx(-0.122)


def test_wrong_low_decision_is_caught_with_its_sign():
    decisions = decisions_for(0.6)
    decisions["q6"] = 0
    assert [(number, round(overdrive, 3)) for number, overdrive, _ in
            trim.flash_contradictions(strobe_at(0.6), decisions)] == [(6, 0.1)]


def test_decision_near_threshold_is_not_judged():
    # 30 mV of overdrive is inside the comparator's allowed error, either way it goes
    decisions = decisions_for(0.13)
    decisions["q4"] = 0
    assert trim.flash_contradictions(strobe_at(0.13), decisions) == []
    decisions = decisions_for(0.07)
    decisions["q4"] = 1
    assert trim.flash_contradictions(strobe_at(0.07), decisions) == []


def test_missing_strobe_value_fails():
    strobe = strobe_at(0.2)
    del strobe["t9"]
    with pytest.raises(spice.SimulationError):
        trim.flash_contradictions(strobe, decisions_for(0.2))


def test_garbled_decision_fails():
    decisions = decisions_for(0.2)
    decisions["q2"] = 0.5
    with pytest.raises(spice.SimulationError):
        trim.flash_contradictions(strobe_at(0.2), decisions)


def test_deck_measures_the_flash_at_the_strobe():
    deck = trim.conversion_deck("header.spice", "cells.spice", "top.spice", -0.6, 32, 32, False, 0, vdd=1.7)
    assert ".meas tran strobe_t3 find v(xdut.t3) when v(xdut.fclk)=0.85 rise=1" in deck
    assert ".meas tran strobe_ainn find v(xdut.ainn) when v(xdut.fclk)=0.85 rise=1" in deck
    assert "chgtol" not in deck


@pytest.mark.parametrize("model_codes, expected", [
    ([0, 1, 2, 3, 4, 5, 6, 7], 0),
    ([2, 1, 2, 3, 4, 5, 6, 6], 2),
    ([0, 1, 2, 3, 4, 5, 6, 9], 2),
    ([-3, 1, 2, 3, 4, 5, 6, 7], 3),
])
def test_model_agreement_is_the_largest_difference(model_codes, expected):
    print("comparing model and transistor codes")
    assert trim.agreement([0, 1, 2, 3, 4, 5, 6, 7], model_codes) == expected
    assert trim.agreement(model_codes, [0, 1, 2, 3, 4, 5, 6, 7]) == expected


def test_model_agreement_needs_every_input():
    with pytest.raises(spice.SimulationError):
        trim.agreement([0, 1, 2, 3, 4, 5, 6, 7], [0, 1, 2, 3, 4, 5, 6])
    with pytest.raises(spice.SimulationError):
        trim.agreement([], [])


def test_self_trim_deck_raises_cal_after_reset_with_cal_sel_0():
    print("writing the controller's own search deck")
    deck = trim.self_trim_deck("header.spice", "cells.spice", "top.spice")
    assert deck.count("\nVcal ") == 1
    assert "Vcal cal 0 pwl(0 0 4.2e-06 0 4.201e-06 {vdd})" in deck
    assert "Vcal_sel1 cal_sel1 0 pwl(0 0 2e-09 0 3e-09 0)" in deck
    assert "Vcal_sel0 cal_sel0 0 pwl(0 0 2e-09 0 3e-09 0)" in deck
    assert deck.count("\ntran ") == 1 and "tran 10n 0.00014921" in deck
    assert ".meas tran rq5 find v(rq5) at=0.000149208" in deck
    assert ".meas tran cal_done_at when v(cal_done)=0.9 rise=1" in deck
    assert ".save v(cal_done) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(rq0)" in deck
    assert deck.index(".meas tran cal_done ") < deck.index(".control")
