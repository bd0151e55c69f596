"""Model of errors and noise."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from kunpipe import correction, model

CASES = Path(__file__).resolve().parent / "cases"
BUDGET = CASES / "model_parameters.json"


def ideal(**changes):
    return model.nominal_instance(model.Parameters(**changes), injected=False)


def static_linearity(instance):
    return model.linearity(model.transitions(instance, 32, 32))


def test_ideal_converter_gives_ideal_codes():
    print("ideal converter against floor(Vin / LSB + 512)")
    volts = np.linspace(-0.799, 0.799, 4001)
    codes = model.convert(ideal(), volts[None, :]).code[0]
    assert list(codes) == [correction.ideal_code(value) for value in volts]

    # Test mode: the 1/8 LSB bin of Vin / LSB + 512
    x = model.convert(ideal(), volts[None, :], test=True).x[0]
    assert np.array_equal(x, (np.floor(8 * (volts / model.LSB + 512)) + 0.5) / 8)

    dnl, inl = static_linearity(ideal())
    print(f"largest |DNL| {np.abs(dnl).max():.5f}, |INL| {np.abs(inl).max():.5f}")
    assert np.abs(dnl).max() < 1e-3
    assert np.abs(inl).max() < 1e-3


def test_injected_errors_cancel_at_their_codes():
    print("codes_at with the injected errors")
    # 20 mV in and 20 steps of 1 mV out, 3% on VR2 and 20 steps of 0.15% back. The bench's inputs
    # are moved 0.3 LSB, because 0.05 V and 0.75 V fall exactly on transitions.
    inputs = [volts + 0.3 * model.LSB for volts in (-0.75, -0.42, -0.21, -0.04, 0.05, 0.23, 0.44, 0.75)]
    codes = model.codes_at(model.Parameters(), inputs, 12, 12)
    assert list(codes) == [correction.ideal_code(volts) for volts in inputs]

    # At codes 32 and 32: x = 512 + 512 x 0.0705 / 0.824 = 555.81
    assert list(model.codes_at(model.Parameters(), [0.0505], 32, 32)) == [555]


@pytest.mark.parametrize("test", [False, True])
def test_correction_matches_the_reference(test):
    print(f"vectorised correction against kunpipe.correction, test mode {test}")
    generator = np.random.default_rng(5)
    count = correction.TEST_DIGITS if test else correction.NORMAL_DIGITS
    flash = generator.integers(-3, 4, 500)
    digits = generator.integers(-1, 2, (count, 500))
    final = generator.integers(0, 2, 500)
    fine = model.corrected(flash, list(digits), final)
    expected = [correction.code(int(f), [int(d) for d in column], int(b))
                for f, column, b in zip(flash, digits.T, final)]
    assert list(fine) == expected


def expected_linearity(widths):
    """DNL and INL against the endpoint line from the code widths of codes 1 to 1022."""
    widths = np.asarray(widths, dtype=float)
    dnl = widths * len(widths) / widths.sum() - 1
    return dnl, np.concatenate([[0.0], np.cumsum(dnl)])


# Halves 1pa and 1pb at -p and +p percent, unit 1 unchanged. While Df = 0 one half sits on VR2 and
# the other on VSSA, so the residue between -0.1 and +0.1 V moves by -(e_pa - e_pb) VR2 / 4, which
# is 128 x 2p / 400 = 0.064 LSB for p = 0.1, up for positive p. Both thresholds fall on whole codes
# (448 and 576), so a move up narrows code 448 and widens code 576, and a move down widens code 447
# and narrows code 575.
@pytest.mark.parametrize("percent, changed", [(0.1, {448: 0.936, 576: 1.064}), (-0.1, {447: 1.064, 575: 0.936})])
def test_front_half_split_gives_its_dnl(percent, changed):
    print(f"front halves 1pa and 1pb at {-percent:+}% and {percent:+}%")
    parameters = model.Parameters()
    parameters.ratio_mean_pct["front_half1pa_ratio_pct"] = -percent
    parameters.ratio_mean_pct["front_half1pb_ratio_pct"] = percent
    dnl, inl = static_linearity(model.nominal_instance(parameters, injected=False))
    widths = np.ones(1022)
    for code, width in changed.items():
        widths[code - 1] = width
    expected_dnl, expected_inl = expected_linearity(widths)
    print(", ".join(f"DNL of {code} {dnl[0, code - 1]:+.4f}" for code in changed))
    assert dnl[0] == pytest.approx(expected_dnl, abs=1e-3)
    assert inl[0] == pytest.approx(expected_inl, abs=1e-3)


def test_front_unit_ratio_gives_its_dnl():
    print("front unit 1p at -0.1%")
    # Both halves of unit 1p 0.1% small: each step at +-0.1 V is VR2 (1 - 0.0005), and the
    # positive side samples with gain 3.999, so the input reaches x through 3.9995 / 4. The
    # threshold at +0.1 V lands at x = 512 + 64 x 0.999875 = 575.992, and x jumps 0.064 from there
    # to 576.056: code 575 loses 0.008 and code 576 loses 0.056. At -0.1 V code 448 loses 0.008
    # and code 447 0.056. The gain itself drops out of the endpoint line.
    parameters = model.Parameters()
    parameters.ratio_mean_pct["front_unit1p_ratio_pct"] = -0.1
    dnl, inl = static_linearity(model.nominal_instance(parameters, injected=False))
    widths = np.ones(1022)
    widths[[575 - 1, 448 - 1]] = 1 - 0.008
    widths[[576 - 1, 447 - 1]] = 1 - 0.056
    expected_dnl, expected_inl = expected_linearity(widths)
    print(f"DNL of 575 {dnl[0, 574]:+.4f} and 576 {dnl[0, 575]:+.4f}")
    assert dnl[0] == pytest.approx(expected_dnl, abs=1e-3)
    assert inl[0] == pytest.approx(expected_inl, abs=1e-3)


def test_front_gain_narrows_the_codes_at_each_front_transition():
    print("front A beta of 800")
    # The residue shrinks by g = 1/(1 + 1/800), so x jumps by 128 (1 - g) at each of the six flash
    # thresholds, half of it taken from the code on each side
    gain_db = 20 * math.log10(800 / 0.156)
    jump = 128 * (1 - 1 / (1 + 1 / 800))
    dnl, inl = static_linearity(ideal(front_gain_db=gain_db, front_beta=0.156))
    scale = 1022 / (1022 - 6 * jump)
    expected = np.full(1022, scale - 1)
    beside = [191, 192, 319, 320, 447, 448, 575, 576, 703, 704, 831, 832]
    expected[np.array(beside) - 1] = (1 - jump / 2) * scale - 1
    print(f"DNL beside the +0.1 V threshold: {dnl[0, 574]:.4f}, {dnl[0, 575]:.4f}, expected {expected[574]:.4f}")
    assert dnl[0] == pytest.approx(expected, abs=1e-3)
    assert inl[0] == pytest.approx(np.concatenate([[0.0], np.cumsum(expected)]), abs=1e-3)


def test_draws_keep_each_ratio_spread():
    print("ratio spreads of 4000 drawn instances")
    parameters = model.Parameters()
    parameters.ratio_mean_pct["front_unit2n_ratio_pct"] = 0.03
    parameters.ratio_sigma_pct["front_unit2n_ratio_pct"] = 0.057
    parameters.ratio_sigma_pct["front_half2na_ratio_pct"] = 0.068
    parameters.ratio_sigma_pct["front_half2nb_ratio_pct"] = 0.068
    parameters.ratio_sigma_pct["front_offset4p_ratio_pct"] = 1.0
    population = model.draw_instances(parameters, 4000, seed=7)
    percent = {name: 100 * population.ratio[name][:, 0] for name in
               ("front_unit2n_ratio_pct", "front_half2na_ratio_pct", "front_half2nb_ratio_pct",
                "front_offset4p_ratio_pct", "front_unit1p_ratio_pct")}
    for name, values in percent.items():
        print(f"{name}: mean {values.mean():+.4f}, sigma {values.std():.4f}")
    assert percent["front_unit2n_ratio_pct"].std() == pytest.approx(0.057, rel=0.05)
    assert percent["front_half2na_ratio_pct"].std() == pytest.approx(0.068, rel=0.05)
    assert percent["front_half2nb_ratio_pct"].std() == pytest.approx(0.068, rel=0.05)
    assert percent["front_offset4p_ratio_pct"].std() == pytest.approx(1.0, rel=0.05)
    assert percent["front_unit2n_ratio_pct"].mean() == pytest.approx(0.03, abs=0.004)
    assert percent["front_half2na_ratio_pct"].mean() == pytest.approx(0.03, abs=0.004)
    assert percent["front_unit1p_ratio_pct"].std() == 0

    # The unit is the mean of its halves
    halves = (percent["front_half2na_ratio_pct"] + percent["front_half2nb_ratio_pct"]) / 2
    assert np.allclose(halves, percent["front_unit2n_ratio_pct"])

    # Each instance keeps its own draw whatever the count
    few = model.draw_instances(parameters, 5, seed=7)
    assert few.ratio["front_half2na_ratio_pct"][3, 0] == population.ratio["front_half2na_ratio_pct"][3, 0]


def test_linearity_picks_the_larger_error_in_both_orders():
    print("linearity of planted transitions")
    base = np.arange(1, 1024) * model.LSB
    for first, second in ((0.25, -0.5), (-0.5, 0.25)):
        found = base.copy()
        found[299] += first * model.LSB
        found[699] += second * model.LSB
        dnl, inl = model.linearity(found[None, :])
        worst = max(abs(first), abs(second))
        assert np.abs(dnl).max() == pytest.approx(worst)
        assert np.abs(inl).max() == pytest.approx(worst)
        assert dnl[0, 298] == pytest.approx(first)
        assert dnl[0, 299] == pytest.approx(-first)


@pytest.mark.parametrize("offset_mv, error_pct, codes", [(2.3, 0.9, (10, 6)), (-3.1, -0.7, (15, 17))])
def test_trim_finds_the_codes_by_hand(offset_mv, error_pct, codes):
    print(f"trim from {offset_mv} mV and {error_pct}% on top of the injected errors")
    # (2.3, 0.9): 22.3 mV in all, VR2 0.8 x 1.039 at code 32. x(T8) reads 511.5625 at code 9 and
    # 512.1875 at 10, so 10. With x_mid 512.1875 the span reads 384.625 at Ref2 code 5, 384.0 at 6
    # and 383.375 at 7, so 6.
    # (-3.1, -0.7): 16.9 mV, VR2 0.8 x 1.023. x(T8) reads 511.9375 at 15 and 512.5625 at 16, so 15.
    # The span reads 384.375 at 16 and 383.75 at 17, so 17.
    parameters = model.Parameters(front_offset_mv_mean=offset_mv, vr2_error_pct_mean=error_pct)
    offset_codes, ref_codes = model.trim(model.nominal_instance(parameters), seed=1, noisy=False)
    assert (int(offset_codes[0, 0]), int(ref_codes[0, 0])) == codes


def test_noise_spreads_the_gain_error_after_trim():
    print("gain error after trim, 300 like instances, with and without noise")
    # 234 uV at the input is 0.15 LSB in each reading, so the span reads 0.21 LSB rms, which is
    # 0.56 LSB rms of gain error (1024 / 384 times as much), and more where the noise moves the
    # code kept. Half and twice the noise gave 0.30 to 0.35 and 1.07 to 1.13 LSB.
    parameters = model.Parameters.from_json(BUDGET)
    quiet = dataclass_without_spread(parameters)
    population = model.draw_instances(quiet, 300, seed=3)
    spreads = {}
    for noisy in (False, True):
        offset_codes, ref_codes = model.trim(population, seed=3, noisy=noisy)
        spreads[noisy] = float(np.std(model.gain_error_lsb(population, offset_codes, ref_codes)))
    print(f"gain error sigma: {spreads[False]:.3f} LSB without noise, {spreads[True]:.3f} LSB with")
    assert spreads[False] == 0
    assert 0.45 < spreads[True] < 0.9


def dataclass_without_spread(parameters):
    """The same noise with every mismatch at its mean."""
    copy = model.Parameters.from_dict(json.loads(json.dumps(parameters.to_dict())))
    copy.ratio_sigma_pct = dict.fromkeys(model.RATIO_NAMES, 0.0)
    for name in ("vr2_error_pct_sigma", "front_offset_mv_sigma", "comparator_offset_mv_sigma",
                 "ladder_segment_sigma_pct"):
        setattr(copy, name, 0.0)
    return copy


@pytest.mark.parametrize("noise_v, expected", [(0.0, 60.96), (model.LSB / math.sqrt(12), 57.95)])
def test_sndr_of_a_quantizer(noise_v, expected):
    print(f"SNDR at -1 dBFS with {noise_v * 1e6:.0f} uV of noise")
    # Quantization alone: 6.02 x 10 + 1.76 - 1 dB. Noise equal to it takes 3 dB more.
    instance = ideal(kt_c_noise_v=noise_v)
    codes, cycles = model.sine_codes(instance, 32, 32, seed=2, noisy=noise_v > 0)
    sndr = model.sndr_db(codes, cycles)
    print(f"{cycles} cycles: {sndr:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.3)
    frequencies, power = model.spectrum(codes)
    assert frequencies[np.argmax(power)] == pytest.approx(cycles / model.SAMPLES * model.SAMPLE_RATE)
    assert power.max() == pytest.approx(-1.0, abs=0.05)


def test_parameter_file_round_trip(tmp_path):
    parameters = model.Parameters.from_json(BUDGET)
    parameters.to_json(tmp_path / "copy.json")
    assert model.Parameters.from_json(tmp_path / "copy.json") == parameters


def broken_files(tmp_path):
    data = json.loads(BUDGET.read_text())
    cases = {"garbled.json": BUDGET.read_text()[:-40]}
    without = dict(data)
    del without["front_gain_db"]
    cases["missing.json"] = json.dumps(without)
    cases["text.json"] = json.dumps(dict(data, front_beta="0.156"))
    cases["nan.json"] = json.dumps(dict(data, vr2_residual_mv=float("nan")))
    cases["label.json"] = json.dumps(dict(data, kt_c_noise_source=""))
    ratios = dict(data["ratio_sigma_pct"])
    del ratios["rsd_b_halfnb_ratio_pct"]
    cases["ratio.json"] = json.dumps(dict(data, ratio_sigma_pct=ratios))
    cases["negative.json"] = json.dumps(dict(data, comparator_offset_mv_sigma=-1.0))
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
    return [tmp_path / name for name in cases] + [tmp_path / "absent.json"]


def test_missing_or_garbled_parameters_fail(tmp_path, capsys):
    print("missing and garbled parameter files")
    for path in broken_files(tmp_path):
        with pytest.raises(model.ParameterError):
            model.Parameters.from_json(path)
        assert model.main([str(path), "--instances", "2"]) == 2
    assert "error:" in capsys.readouterr().err


def test_command_prints_every_figure(capsys):
    print("the command on the budget file, 6 instances")
    assert model.main([str(BUDGET), "--instances", "6", "--seed", "4"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    for name in ("dnl_yield_pct", "inl_yield_pct", "gain_error_yield_pct", "sndr_db", "dnl_worst_lsb", "dnl_p99_lsb",
                 "inl_worst_lsb", "inl_p99_lsb", "gain_error_worst_lsb", "gain_error_p99_lsb"):
        assert math.isfinite(float(figures[name]))
    assert 0 <= float(figures["dnl_yield_pct"]) <= 100
    assert "kT/C estimate" in printed and ".noise estimate" in printed
    assert "largest |DNL|" in printed and "largest |INL|" in printed
