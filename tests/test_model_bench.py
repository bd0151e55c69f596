"""Model bench parameters."""

import math

import pytest

from kunpipe import model_bench, spice

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def nominal_runs():
    ratios = {name: 0.01 * index for index, name in enumerate(model_bench.RATIOS)}
    return {
        "cap_ratio": {**ratios, "front_unit_ff": 250.0, "rsd_unit_ff": 260.0},
        "front_offset": {"offset_mv": 0.6},
        "comparator_offset": {"offset_mv": -0.8, "undecided_steps": 0},
        "ref2_error": {"error_pct": 0.09},
        "ladder_taps": {name: 0.0 for name in model_bench.SEGMENTS},
        "front_ota_ac": {"dc_gain_db": 75.0, "front_beta": 0.2},
        "rsd_ota_ac": {"dc_gain_db": 74.0, "swing_gain_db": 72.0},
        "ref2_settle": {"residual_mv": 0.06},
        "ref2_step": {"vr2_error_pct": 0.1, "step_pct": 0.152},
        "front_ota_noise": {"output_noise_uv": 400.0},
        "ref2_noise": {"output_noise_uv": 400.0},
    }


def test_mismatch_header_turns_mismatch_on_with_the_seed():
    text = model_bench.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text


def test_mismatch_header_without_switch_fails():
    with pytest.raises(spice.SimulationError):
        model_bench.mismatch_header("* tt\n.option seed=1\n", 3)
    with pytest.raises(spice.SimulationError):
        model_bench.mismatch_header("* tt\n.param MC_MM_SWITCH=0\n", 3)


def test_spread_is_mean_and_sample_sigma():
    mean, sigma = model_bench.spread([1, 2, 3, 4])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.290994, rel=1e-6)
    assert model_bench.spread([4, 3, 2, 1]) == model_bench.spread([1, 2, 3, 4])


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_of_too_few_or_garbled_samples_fails(values):
    with pytest.raises(ValueError):
        model_bench.spread(values)


def test_kt_c_noise_of_one_picofarad_pair_at_300_kelvin():
    assert model_bench.kt_c_noise(26.85, 1e-12) == pytest.approx(91.016e-6, rel=1e-4)
    assert model_bench.kt_c_noise(26.85, 4e-12) == pytest.approx(45.508e-6, rel=1e-4)
    with pytest.raises(ValueError):
        model_bench.kt_c_noise(27, 0)


def test_rsd_referral_sums_seven_halving_weights_behind_the_front():
    assert model_bench.rsd_referral() == pytest.approx(0.25 * math.sqrt((1 - 4.0 ** -7) / 0.75))


def test_step_is_the_mean_of_both_printed_steps():
    assert model_bench.step_pct("step_pct = 0.150\nstep_pct = 0.154\n") == pytest.approx(0.152)
    with pytest.raises(spice.SimulationError):
        model_bench.step_pct("step_pct = 0.150\n")


def test_parameters_from_known_runs():
    values = model_bench.parameters(nominal_runs(), 26.85)
    assert values["rsd_beta"] == pytest.approx(0.5)
    assert values["front_ota_noise_v"] == pytest.approx(100e-6)
    assert values["vr2_noise_v"] == pytest.approx(300e-6)
    assert values["rsd_gain_db"] == 72.0
    assert values["ratio_mean_pct"]["front_unit1n_ratio_pct"] == pytest.approx(0.01)
    assert values["ratio_sigma_pct"]["rsd_b_halfnb_ratio_pct"] == 0.0
    front = model_bench.kt_c_noise(26.85, 1e-12)
    rsd = model_bench.kt_c_noise(26.85, 520e-15) * model_bench.rsd_referral()
    assert values["kt_c_noise_v"] == pytest.approx(math.hypot(front, rsd))


def test_parameters_are_what_the_model_reads():
    from kunpipe import model

    parameters = model.Parameters.from_dict(model_bench.parameters(nominal_runs(), 85, corner="slow"))
    assert parameters.corner == "slow at 85 C"
    assert parameters.injected_offset_v == pytest.approx(0.020)
    assert parameters.injected_ref_pct == pytest.approx(3.0)


def test_parameters_with_a_missing_run_fail():
    runs = nominal_runs()
    del runs["ref2_noise"]
    with pytest.raises(KeyError):
        model_bench.parameters(runs, 27)


def test_sigmas_of_unequal_samples():
    samples = {
        "cap_ratio": [{name: 0.0 for name in model_bench.RATIOS} for _ in range(2)],
        "ladder_taps": [{name: value for name in model_bench.SEGMENTS} for value in (0.1, -0.1)],
        "front_offset": [{"offset_mv": value} for value in (1.0, 3.0)],
        "comparator_offset": [{"offset_mv": value} for value in (-2.0, 2.0, 0.0)],
        "ref2_error": [{"error_pct": value} for value in (0.3, 0.1)],
    }
    samples["cap_ratio"][1]["front_unit2p_ratio_pct"] = 0.2
    spreads = model_bench.sigmas(samples)
    assert spreads["ratio_sigma_pct"]["front_unit2p_ratio_pct"] == pytest.approx(0.2 / math.sqrt(2))
    assert spreads["ratio_sigma_pct"]["front_unit1p_ratio_pct"] == 0.0
    assert spreads["ladder_segment_sigma_pct"] == pytest.approx(0.2 / math.sqrt(2))
    assert spreads["front_offset_mv_sigma"] == pytest.approx(math.sqrt(2))
    assert spreads["comparator_offset_mv_sigma"] == pytest.approx(2.0)


def test_model_figures_must_all_be_there_and_numbers():
    text = "dnl_yield_pct = 100\ninl_yield_pct = 99.5\ngain_error_yield_pct = 100\nsndr_db = 58.2\n"
    assert model_bench.model_figures(text)["sndr_db"] == pytest.approx(58.2)
    with pytest.raises(spice.SimulationError):
        model_bench.model_figures(text.replace("sndr_db = 58.2\n", ""))
    with pytest.raises(spice.SimulationError):
        model_bench.model_figures(text.replace("58.2", "nan"))
