"""Trim searches on a behavioural converter."""

import math

import pytest

from kunpipe import search

LSB = 1.6 / 1024


class Converter:
    """x to 1/8 LSB for an input, offset DAC code and Ref2 code, with injected and step errors."""

    def __init__(self, offset_volts=0.020, vr2_error=0.03, offset_step=1e-3, ref_step=0.0015):
        self.offset_volts = offset_volts
        self.vr2_error = vr2_error
        self.offset_step = offset_step
        self.ref_step = ref_step
        self.conversions = 0

    def x(self, volts, offset_code, ref_code):
        self.conversions += 1
        vr2 = 0.8 * (1 + self.vr2_error) * (1 + (ref_code - 32) * self.ref_step)
        signal = volts + self.offset_volts + (offset_code - 31.5) * self.offset_step
        return (math.floor(8 * (512 + 512 * signal / vr2)) + 0.5) / 8

    def trim(self):
        offset_code, readings = search.offset_search(lambda codes: [self.x(0.0, code, 32) for code in codes])
        ref_code, _ = search.gain_search(lambda codes: [self.x(0.6, offset_code, code) for code in codes],
                                         readings[offset_code])
        return offset_code, ref_code

    def errors(self, offset_code, ref_code):
        offset = abs(self.x(0.0, offset_code, ref_code) - 512)
        span = self.x(0.75, offset_code, ref_code) - self.x(-0.75, offset_code, ref_code)
        return offset, abs(span / 960 - 1) * 1024


def test_known_codes():
    print("searching an ideal converter with 20.3 mV and 3% injected")
    converter = Converter(offset_volts=0.0203)
    offset_code, ref_code = converter.trim()
    # 12 and not 13: at 1/8 LSB the span reads 384.25 at 12 and 383.625 at 13
    assert offset_code == 11
    assert ref_code == 12


def test_opposite_errors_move_the_other_way():
    converter = Converter(offset_volts=-0.0203, vr2_error=-0.03)
    offset_code, ref_code = converter.trim()
    assert offset_code == 52
    assert ref_code == 52


@pytest.mark.parametrize("ref_step", [0.0015 * 0.98, 0.0015 * 1.05])
@pytest.mark.parametrize("offset_step", [1e-3 * 0.97, 1e-3 * 1.03])
def test_trim_within_limits_for_step_errors(ref_step, offset_step):
    converter = Converter(offset_step=offset_step, ref_step=ref_step)
    offset_code, ref_code = converter.trim()
    offset_lsb, gain_lsb = converter.errors(offset_code, ref_code)
    print(f"steps {offset_step:.5f} V, {ref_step:.5f}: offset {offset_lsb:.2f} LSB, gain {gain_lsb:.2f} LSB")
    assert offset_lsb <= 1
    assert gain_lsb <= 2


def test_conversion_count_fits_the_bench():
    converter = Converter()
    converter.trim()
    assert converter.conversions <= 14


def test_missing_reading_fails():
    with pytest.raises(ValueError):
        search.Search(lambda codes: [None for code in codes], 512, rising=True).run()
    with pytest.raises(ValueError):
        search.Search(lambda codes: [float("nan") for code in codes], 512, rising=True).run()


@pytest.mark.parametrize("lookahead, most", [(1, 3), (2, 5), (3, 9)])
@pytest.mark.parametrize("offset_volts, vr2_error", [(0.0203, 0.03), (-0.0203, -0.03), (0.004, -0.012), (-0.031, 0.041)])
def test_lookahead_finds_the_same_codes(offset_volts, vr2_error, lookahead, most):
    plain = Converter(offset_volts=offset_volts, vr2_error=vr2_error)
    expected = plain.trim()
    rounds = []

    def many(codes, converter, volts, fixed):
        rounds.append(len(codes))
        if volts == 0.0:
            return [converter.x(0.0, code, 32) for code in codes]
        return [converter.x(volts, fixed, code) for code in codes]

    ahead = Converter(offset_volts=offset_volts, vr2_error=vr2_error)
    offset_code, readings = search.offset_search(lambda codes: many(codes, ahead, 0.0, None), lookahead=lookahead)
    ref_code, _ = search.gain_search(lambda codes: many(codes, ahead, 0.6, offset_code), readings[offset_code],
                                     lookahead=lookahead)
    print(f"codes {expected}, rounds {rounds}")
    assert (offset_code, ref_code) == expected
    assert len(rounds) == 2 * math.ceil(6 / lookahead)
    assert max(rounds) <= most


def test_short_batch_fails():
    with pytest.raises(ValueError):
        search.Search(lambda codes: [600.0], 512, rising=True, lookahead=2).run()
