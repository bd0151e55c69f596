"""Solver shifts in the convergence run."""

import pytest

from kunpipe import convergence, trim

BASE = [288.0, 256.5, 384.25, 512.0, 640.75, 768.0, 896.0]


def readings(bench, reference):
    cases = [case for case, _, _ in convergence.CASES]
    assert len(bench) == len(reference) == len(cases)
    values = {(case, "reference"): value for case, value in zip(cases, reference)}
    values.update({(case, trim.SOLVER): value for case, value in zip(cases, bench)})
    return values


def shifted(changes):
    return [value + changes.get(index, 0.0) for index, value in enumerate(BASE)]


def test_cases_cover_every_flash_segment():
    print("one case in each of the seven flash segments")
    thresholds = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]
    flash_inputs = {"mid": 0.0, "gain": 0.6}
    segments = set()
    for case, volts, select in convergence.CASES:
        seen = flash_inputs.get(case, volts) if select else volts
        segments.add(sum(seen + trim.INJECTED_OFFSET > threshold for threshold in thresholds))
    assert segments == set(range(7))


def test_known_shift():
    print("one case 0.25 LSB off the reference")
    assert convergence.shifts(readings(shifted({6: 0.25}), BASE), trim.SOLVER) == pytest.approx(0.25)


@pytest.mark.parametrize("first, last", [(2.0, -0.5), (-0.5, 2.0)])
def test_largest_shift_in_either_order(first, last):
    values = readings(shifted({0: first, 5: last}), BASE)
    assert convergence.shifts(values, trim.SOLVER) == pytest.approx(2.0)


def test_missing_reading_fails():
    values = readings(BASE, BASE)
    del values[("gain", trim.SOLVER)]
    with pytest.raises(ValueError):
        convergence.shifts(values, trim.SOLVER)


def test_unknown_setting_fails_before_running():
    assert convergence.main(["nosetting"]) == 2
