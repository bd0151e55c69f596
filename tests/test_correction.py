"""Correction against known codes."""

import math

import pytest

from kunpipe import correction


def ideal_digits(volts, digits=7, vr2=0.8):
    """Digits of an ideal converter, with the flash and RSD thresholds of the design."""
    flash = sum(volts > threshold for threshold in (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)) - 3
    residue = 4 * volts - flash * vr2
    found = []
    for _ in range(digits):
        digit = (residue > 0.2) - (residue < -0.2)
        found.append(digit)
        residue = 2 * residue - digit * vr2
    return flash, found, residue


def test_mid_scale_codes():
    print("checking mid-scale codes")
    assert correction.code(0, [0] * 7, 1) == 512
    assert correction.code(0, [0] * 7, 0) == 511
    assert correction.code(0, [0] * 10, 1) == 4096


def test_weights_and_signs():
    assert correction.code(3, [0] * 7, 1) == 896
    assert correction.code(-3, [0] * 7, 0) == 127
    assert correction.code(0, [1, 0, 0, 0, 0, 0, 0], 0) == 575
    assert correction.code(0, [-1, 0, 0, 0, 0, 0, 0], 0) == 447
    assert correction.code(0, [0, 0, 0, 0, 0, 0, 1], 0) == 512
    assert correction.code(0, [0] * 7 + [1, 0, 0], 0) == 4095 + 4


def test_clipping():
    assert correction.code(3, [1] * 7, 1) == 1023
    assert correction.code(-3, [-1] * 7, 0) == 0


def test_continuous_code():
    assert correction.x(0, [0] * 7, 0.4) == pytest.approx(512.5)
    assert correction.x(1, [0] * 7, -0.4) == pytest.approx(639.5)
    assert correction.x(0, [0] * 10, 0.4) == pytest.approx(512 + 0.0625)


# Keep clear of exact code edges (0.05 and 0.75 V are edges), where rounding decides
@pytest.mark.parametrize("volts", [-0.7499, -0.42, -0.21, -0.04, 0.0501, 0.23, 0.44, 0.7501, 0.0001, -0.0001, 0.6001])
def test_ideal_converter_matches_floor(volts):
    flash, digits, residue = ideal_digits(volts)
    bit = int(residue > 0)
    assert correction.code(flash, digits, bit) == correction.ideal_code(volts)
    assert correction.x(flash, digits, residue) == pytest.approx(512 + volts / (1.6 / 1024))


def test_fine_code_matches_eighths():
    volts = 0.23
    flash, digits, residue = ideal_digits(volts, digits=10)
    fine = correction.code(flash, digits, int(residue > 0))
    assert fine == math.floor(8 * (512 + volts / (1.6 / 1024)))


def test_pins_to_x():
    assert correction.x_from_pins(512, 0) == pytest.approx(512.0625)
    assert correction.x_from_pins(511, 7) == pytest.approx(511.9375)
    assert correction.x_from_pins(300) == pytest.approx(300.5)


@pytest.mark.parametrize("call", [
    lambda: correction.code(4, [0] * 7, 0),
    lambda: correction.code(0, [2] + [0] * 6, 0),
    lambda: correction.code(0, [0] * 7, 2),
    lambda: correction.code(0, [0] * 6, 0),
    lambda: correction.x_from_pins(1024, 0),
    lambda: correction.x_from_pins(10, 8),
])
def test_garbled_digits_fail(call):
    with pytest.raises(ValueError):
        call()
