"""Solver shifts in the convergence run."""

import pytest

from kunpipe import convergence


def readings(bench, reference):
    cases = [case for case, _, _ in convergence.CASES]
    values = {(case, "reference"): value for case, value in zip(cases, reference)}
    values.update({(case, "gear3"): value for case, value in zip(cases, bench)})
    return values


def test_known_shift():
    print("one case 0.25 LSB off the reference")
    assert convergence.shifts(readings([512.0, 896.25, 797.0], [512.0, 896.0, 797.0]), "gear3") == pytest.approx(0.25)


@pytest.mark.parametrize("first, last", [(2.0, -0.5), (-0.5, 2.0)])
def test_largest_shift_in_either_order(first, last):
    values = readings([512.0 + first, 896.0, 797.0 + last], [512.0, 896.0, 797.0])
    assert convergence.shifts(values, "gear3") == pytest.approx(2.0)


def test_missing_reading_fails():
    values = readings([512.0, 896.0, 797.0], [512.0, 896.0, 797.0])
    del values[("gain", "gear3")]
    with pytest.raises(ValueError):
        convergence.shifts(values, "gear3")
