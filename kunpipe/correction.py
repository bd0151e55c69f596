"""Digital correction of the cyclic converter."""

import math

VR2 = 0.8
NORMAL_DIGITS = 7
TEST_DIGITS = 10


def _weighted(flash_digit, digits):
    if not -3 <= flash_digit <= 3:
        raise ValueError(f"flash digit {flash_digit} is outside -3..3")
    for digit in digits:
        if digit not in (-1, 0, 1):
            raise ValueError(f"RSD digit {digit} is not -1, 0 or 1")
    return 128 * flash_digit + sum(digit * 2.0 ** (7 - k) for k, digit in enumerate(digits, start=1))


def code(flash_digit, digits, final_bit):
    """Corrected code, in steps of 2^(7-n) LSB for n RSD digits, clipped to the converter's range."""
    if final_bit not in (0, 1):
        raise ValueError(f"final bit {final_bit} is not 0 or 1")
    scale = 2 ** (len(digits) - NORMAL_DIGITS)
    if scale < 1:
        raise ValueError("at least 7 RSD digits are needed")
    fine = scale * (512 + _weighted(flash_digit, digits)) - 1 + final_bit
    return min(max(int(round(fine)), 0), 1024 * scale - 1)


def x(flash_digit, digits, residue, vr2=VR2):
    """Continuous code from the digits and the last residue in volts."""
    weight = 2.0 ** (7 - len(digits))
    return 512 + _weighted(flash_digit, digits) + weight * residue / vr2


def x_from_pins(code10, fine3=None):
    """Centre of the 1/8 LSB bin that CODE and FINE give, or of the LSB bin without FINE."""
    if not 0 <= code10 <= 1023:
        raise ValueError(f"code {code10} is outside 0..1023")
    if fine3 is None:
        return code10 + 0.5
    if not 0 <= fine3 <= 7:
        raise ValueError(f"fine bits {fine3} are outside 0..7")
    return code10 + (fine3 + 0.5) / 8


def ideal_code(volts, lsb=1.6 / 1024):
    """The code of an ideal converter for a differential input."""
    return min(max(math.floor(volts / lsb + 512), 0), 1023)
