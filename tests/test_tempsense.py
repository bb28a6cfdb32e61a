from pathlib import Path

import pytest

from spotsigma import law, spice, tempsense
from tests.spice_fakes import fake_runs

CASE = Path(__file__).parent / "cases" / "sampled_dvbe_typical_27.log"
# dvbe bench of the same run
DC_LOW, DC_HIGH = 0.05378439, -0.05378402


def readings_for(gain, temperatures, offset_c=0.0):
    return {temp_c: gain * law.shape(temp_c + (offset_c if temp_c == 125.0 else 0.0))
            for temp_c in temperatures}


def test_exact_readings_give_no_error():
    errors = tempsense.temperature_errors(readings_for(0.97, (-40.0, 27.0, 125.0)), 0.97)
    assert all(abs(error) < 1e-6 for error in errors.values())


def test_gain_error_cancels_in_alpha():
    errors = tempsense.temperature_errors(readings_for(0.97, (-40.0, 27.0, 125.0)), 2 * 0.97)
    assert all(abs(error) < 1e-6 for error in errors.values())


def test_known_error_at_125c_with_its_sign():
    for offset_c in (1.5, -1.5):
        errors = tempsense.temperature_errors(
            readings_for(1.0, (-40.0, 27.0, 125.0), offset_c=offset_c), 1.0)
        assert errors[125.0] == pytest.approx(offset_c, abs=1e-6)
        assert errors[-40.0] == pytest.approx(0.0, abs=1e-6)


def test_missing_nominal_reading_fails():
    with pytest.raises(tempsense.TempsenseError):
        tempsense.temperature_errors({-40.0: 0.04, 125.0: 0.07}, 1.0)


@pytest.mark.parametrize("errors,expected", [
    ({-40.0: 0.4, 27.0: 0.0, 125.0: -1.2}, -1.2),
    ({-40.0: -1.2, 27.0: 0.0, 125.0: 0.4}, -1.2),
    ({-40.0: 1.3, 27.0: 0.0, 125.0: -0.2}, 1.3),
    ({-40.0: -0.2, 27.0: 0.0, 125.0: 1.3}, 1.3),
])
def test_worst_keeps_sign_in_both_orders(errors, expected):
    assert tempsense.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(tempsense.TempsenseError):
        tempsense.worst({})


def test_labels():
    assert tempsense.label(-40.0) == "m40"
    assert tempsense.label(125.0) == "125"


def test_residual_is_a_magnitude_in_millivolts():
    from spotsigma import residual

    assert residual.residual_mv(0.0123, 0.0120) == pytest.approx(0.3)
    assert residual.residual_mv(0.0120, 0.0123) == pytest.approx(0.3)
    assert residual.residual_mv(-0.0020, 0.0010) == pytest.approx(3.0)


def residue_samples(dvbe, residue):
    """Samples after a vrefp and a vrefn phase 2 when the right plates keep residue of the step."""
    return dvbe + residue * (dvbe - 1.0), dvbe + residue * (dvbe + 1.0)


@pytest.mark.parametrize("dvbe", [0.0418, -0.0418, 0.0714])
def test_weighting_cancels_the_linear_residue(dvbe):
    after_refp, after_refn = residue_samples(dvbe, 4e-4)
    assert tempsense.reference_weighted(after_refp, after_refn) == pytest.approx(dvbe, abs=5e-8)
    assert (after_refp + after_refn) / 2 == pytest.approx(dvbe * (1 + 4e-4), abs=1e-9)


def test_weighting_keeps_a_common_error_and_its_sign():
    assert tempsense.reference_weighted(0.0421, 0.0421) == pytest.approx(0.0421)
    assert tempsense.reference_weighted(-0.0421, -0.0421) == pytest.approx(-0.0421)


def test_swapped_references_move_the_result():
    after_refp, after_refn = residue_samples(0.0418, 4e-4)
    swapped = tempsense.reference_weighted(after_refn, after_refp)
    assert swapped - 0.0418 == pytest.approx(2 * 4e-4 * 0.0418, rel=0.05)


@pytest.mark.parametrize("pair", [(1.2, 1.1), (float("nan"), 0.04)])
def test_weighting_refuses_what_is_not_a_dvbe(pair):
    with pytest.raises(tempsense.TempsenseError):
        tempsense.reference_weighted(*pair)


def good_run():
    return {"low_refp": 0.0422354, "low_refn": 0.0415935, "high_refp": -0.041584,
            "high_refn": -0.0422296, "dc_low": 0.04174947, "dc_high": -0.04174936,
            "summing_drift_mv": 0.64, "supply": 3.0, "p1_start": 3.0, "p2_start": 5e-12,
            "temp_k": 233.15}


def changed(values, change):
    """values with each named figure set, or taken out where the change gives None."""
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    return values


def test_a_good_run_passes():
    tempsense.check_sampled(good_run(), 0.04174566, -0.04174563, -40.0)


@pytest.mark.parametrize("change", [
    {"low_refn": None},
    {"temp_k": None},
    {"temp_k": 300.15},
    {"p1_start": 0.1},
    {"p2_start": 2.9},
    {"summing_drift_mv": 4.0},
    {"summing_drift_mv": -4.0},
    {"dc_low": 0.0445},
    {"dc_high": -0.0390},
    {"high_refn": 0.0422},
    {"low_refp": -0.0422},
])
def test_a_bad_run_fails(change):
    values = changed(good_run(), change)
    with pytest.raises(tempsense.TempsenseError):
        tempsense.check_sampled(values, 0.04174566, -0.04174563, -40.0)


def test_a_sampling_log_gives_its_dvbe():
    values = spice.figures(CASE.read_text())
    tempsense.check_sampled(values, DC_LOW, DC_HIGH, 27.0)
    low = tempsense.reference_weighted(values["low_refp"], values["low_refn"])
    high = tempsense.reference_weighted(values["high_refp"], values["high_refn"])
    assert (low, high) == (pytest.approx(0.0537675, abs=2e-7), pytest.approx(-0.0537583, abs=2e-7))
    assert (low - high) / 2 == pytest.approx(0.0537629, abs=1e-7)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("low_refn            =  5.373010e-02\n", ""),
    lambda text: text.replace("5.373010e-02", "5.37x"),
    lambda text: text.replace("temp_k = 300.15", "temp_k = 233.15"),
    lambda text: text[:len(text) // 2],
])
def test_a_cut_or_garbled_sampling_log_fails(edit):
    values = spice.figures(edit(CASE.read_text()))
    with pytest.raises(tempsense.TempsenseError):
        tempsense.check_sampled(values, DC_LOW, DC_HIGH, 27.0)


def test_the_sampling_deck_holds_its_option_line_once():
    body = spice.bench_body(tempsense.SAMPLED_DECK)
    variants = tempsense.option_variants(body)
    assert len(variants) == 1 + len(tempsense.FALLBACK_OPTIONS)
    assert variants[0] == body
    for line, variant in zip(tempsense.FALLBACK_OPTIONS, variants[1:]):
        assert line in variant and tempsense.SAMPLED_OPTIONS not in variant


def test_a_deck_without_its_option_line_fails():
    with pytest.raises(tempsense.TempsenseError, match="option line"):
        tempsense.option_variants("* no options\n.end\n")


def test_a_stopped_run_is_repeated_with_the_next_option_set(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["sampled_125: timestep too small", {"low_refp": 0.07}])
    values, retries = tempsense.run_sampled(lambda body: body, tmp_path, 125.0)
    assert values == {"low_refp": 0.07} and retries == 1
    assert [name for name, _ in calls] == ["sampled_125", "sampled_125_retry1"]
    assert tempsense.FALLBACK_OPTIONS[0] in calls[1][1]


def test_a_first_run_that_ends_is_not_repeated(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [{"low_refp": 0.04}, "never reached"])
    values, retries = tempsense.run_sampled(lambda body: body, tmp_path, -40.0)
    assert retries == 0 and len(calls) == 1 and calls[0][0] == "sampled_m40"


def test_every_option_set_stopping_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["stop one", "stop two", "stop three", "stop four", "stop five"])
    with pytest.raises(tempsense.TempsenseError, match="stop one; stop two; stop three; stop four; stop five"):
        tempsense.run_sampled(lambda body: body, tmp_path, 27.0)


GOOD_BIAS = {"bias_vbp_v": 2.13377, "bias_vbc_v": 1.8813, "bias_ota_ua": 1.59172, "bias_int_ua": 1.60001}


def test_the_dvbe_run_sets_the_bias_in_volts_and_amperes():
    params = tempsense.bias_params(GOOD_BIAS, -40.0)
    assert params == pytest.approx({"vbp_bias": 2.13377, "vbc_bias": 1.8813,
                                    "ib_ota_bias": 1.59172e-6, "ib_int_bias": 1.60001e-6})


@pytest.mark.parametrize("change", [{"bias_ota_ua": 0.0}, {"bias_int_ua": 0.05}, {"bias_ota_ua": 40.0},
                                    {"bias_vbp_v": 1.8, "bias_vbc_v": 2.1}, {"bias_vbc_v": -0.1}])
def test_a_generator_that_was_not_running_fails(change):
    with pytest.raises(tempsense.TempsenseError):
        tempsense.bias_params(dict(GOOD_BIAS, **change), 27.0)


def test_the_sampling_deck_takes_every_bias_parameter():
    body = spice.bench_body(tempsense.SAMPLED_DECK)
    for param, _ in tempsense.BIAS.values():
        assert "{" + param + "}" in body
    assert "\n.param vbp_bias" not in body


def test_a_longer_settle_moves_the_samples_and_the_swap_by_its_cycles():
    body = spice.bench_body(tempsense.SAMPLED_DECK)
    longer = tempsense.longer_settle(body, cycles=20)
    assert "tran 2n 24.51u 0 20n" in longer and "tran 2n 4.51u 0 20n" not in longer
    assert [f"rise={k}\n" in longer for k in (22, 23, 24, 25)] == [True] * 4
    assert "rise=2\n" not in longer and longer.count("22.52u") == 2 and longer.count("22.525u") == 2


def test_a_deck_that_a_longer_settle_cannot_shift_fails():
    body = spice.bench_body(tempsense.SAMPLED_DECK).replace("rise=5\n", "rise=6\n")
    with pytest.raises(tempsense.TempsenseError, match="rise=5"):
        tempsense.longer_settle(body)


# summing levels of a start that drifts and does not settle geometrically: the steps grow
UNSETTLING = {"summing_first": 1.70, "summing_second": 1.69, "summing_third": 1.67, "summing_last": 1.62}


@pytest.mark.parametrize("drift,expected", [(-76.2, ["sampled_27", "sampled_long_27"]), (1.2, ["sampled_27"]),
                                            (3.5, ["sampled_27", "sampled_long_27"])])
def test_a_drifting_start_that_does_not_settle_is_run_again_with_more_cycles(monkeypatch, tmp_path, drift,
                                                                                   expected):
    figures = {"low_refp": 0.0538, "low_refn": 0.0537, "high_refp": -0.0537, "high_refn": -0.0538}
    calls = fake_runs(monkeypatch, [dict(figures, summing_drift_mv=drift, **UNSETTLING),
                                    dict(figures, summing_drift_mv=0.4)])
    monkeypatch.setattr(tempsense, "check_sampled", lambda values, *rest: None)
    bias = tempsense.bias_params(GOOD_BIAS, 27.0)
    low, high, retries = tempsense.sampled_dvbe("header.spice", "cells.spice", tmp_path, 27.0, 0.0538, -0.0538, bias)
    assert [name for name, _ in calls] == expected
    assert retries == len(expected) - 1
    if len(expected) == 2:
        assert "rise=22\n" in calls[1][1]


def geometric(settled, gap, ratio):
    """Summing levels one cycle apart, gap * ratio**k from the settled level, k = 1 to 4."""
    return dict(zip(tempsense.LEVELS, (settled + gap * ratio ** k for k in (1, 2, 3, 4))))


@pytest.mark.parametrize("gap", [0.2, -0.15])
def test_a_geometric_settling_gives_its_start_shift_with_its_sign(gap):
    # the start sits gap above the settled level, so it moves by -gap
    assert tempsense.settled_shift(geometric(1.4, gap, 0.8), 27.0) == pytest.approx(-gap, abs=1e-9)
    assert tempsense.settled_shift(geometric(1.4, gap, 0.5), 27.0) == pytest.approx(-gap, abs=1e-9)


def test_the_drifting_run_of_the_faulty_integrator_gives_its_shift():
    # fault_circuit_model at typical, -40 C: a start moved by -0.2025 V then drifted -0.5 mV
    levels = dict(zip(tempsense.LEVELS, (1.589906, 1.559220, 1.533986, 1.513692)))
    assert tempsense.settled_shift(levels, -40.0) == pytest.approx(-0.2025, abs=2e-3)


@pytest.mark.parametrize("levels", [(1.70, 1.69, 1.67, 1.62), (1.70, 1.60, 1.65, 1.64), (1.70, 1.70, 1.70, 1.70),
                                    (1.60, 1.62, 1.61, 1.60)])
def test_levels_that_do_not_settle_give_no_shift(levels):
    assert tempsense.settled_shift(dict(zip(tempsense.LEVELS, levels)), 27.0) is None


def test_a_settling_too_slow_to_extrapolate_gives_no_shift():
    assert tempsense.settled_shift(geometric(1.4, 0.2, 0.97), 27.0) is None
    assert tempsense.settled_shift(geometric(1.4, 0.2, 0.93), 27.0) == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("change", [{"summing_second": None}, {"summing_third": float("nan")},
                                    {"summing_last": None}])
def test_missing_or_garbled_levels_fail(change):
    levels = changed(geometric(1.4, 0.2, 0.8), change)
    with pytest.raises(tempsense.TempsenseError):
        tempsense.settled_shift(levels, 27.0)


def test_the_secant_finds_where_a_linear_drift_crosses_zero_in_both_orders():
    def drift(shift):
        return 375.0 * (shift + 0.203)
    tried = [(0.0, drift(0.0)), (-0.1646, drift(-0.1646))]
    assert tempsense.secant_shift(tried) == pytest.approx(-0.203, abs=1e-9)
    assert tempsense.secant_shift(tried[::-1]) == pytest.approx(-0.203, abs=1e-9)
    assert tempsense.secant_shift([(0.0, 5.0), (-0.1, 5.0)]) is None


def test_a_shifted_start_moves_the_summing_start_alone():
    body = spice.bench_body(tempsense.SAMPLED_DECK)
    shifted = tempsense.shifted_start(body, -0.2025)
    assert "let sum_level = plates + -0.202500 + 1e-3 * (" in shifted
    assert len(shifted) - len(body) == len(" + -0.202500")
    with pytest.raises(tempsense.TempsenseError, match="summing start"):
        tempsense.shifted_start(body.replace(tempsense.SUM_START_LINE, "let sum_level = plates + ("), 0.1)


def sampled(figures, tmp_path, temp_c=27.0):
    bias = tempsense.bias_params(GOOD_BIAS, temp_c)
    return tempsense.sampled_dvbe("header.spice", "cells.spice", tmp_path, temp_c, 0.0538, -0.0538, bias)


FIGURES = {"low_refp": 0.0538, "low_refn": 0.0537, "high_refp": -0.0537, "high_refn": -0.0538}


def test_a_drifting_start_is_moved_to_its_settled_level(monkeypatch, tmp_path):
    first = dict(FIGURES, summing_drift_mv=-76.2, **geometric(1.4, 0.2, 0.8))
    calls = fake_runs(monkeypatch, [first, dict(FIGURES, summing_drift_mv=-0.5, low_refp=0.0541)])
    monkeypatch.setattr(tempsense, "check_sampled", lambda values, *rest: None)
    low, high, retries = sampled(FIGURES, tmp_path)
    assert [name for name, _ in calls] == ["sampled_27", "sampled_start1_27"]
    assert retries == 1
    assert "plates + -0.200000 + 1e-3" in calls[1][1] and "tran 2n 4.51u 0 20n" in calls[1][1]
    assert "plates + -" not in calls[0][1]
    # the figures are those of the run that held
    assert low == pytest.approx(tempsense.reference_weighted(0.0541, 0.0537))


def test_shots_that_keep_drifting_end_in_the_longer_settle(monkeypatch, tmp_path):
    # drift = 375 mV/V * (shift + 0.16) in the shots, so the secant lands on -0.16
    first = dict(FIGURES, summing_drift_mv=-76.2, **geometric(1.4, 0.2, 0.8))
    calls = fake_runs(monkeypatch, [first, dict(FIGURES, summing_drift_mv=375.0 * (-0.2 + 0.16)),
                                    dict(FIGURES, summing_drift_mv=4.0), dict(FIGURES, summing_drift_mv=0.3)])
    monkeypatch.setattr(tempsense, "check_sampled", lambda values, *rest: None)
    low, high, retries = sampled(FIGURES, tmp_path)
    assert [name for name, _ in calls] == ["sampled_27", "sampled_start1_27", "sampled_start2_27", "sampled_long_27"]
    assert retries == 3
    expected = -0.2 - (-15.0) * (-0.2 - 0.0) / (-15.0 - (-76.2))
    assert f"plates + {expected:.6f} + 1e-3" in calls[2][1]
    assert "rise=22\n" in calls[3][1] and "plates + -" not in calls[3][1]


def test_each_shot_starts_with_the_option_set_that_ended_the_run_before(monkeypatch, tmp_path):
    first = dict(FIGURES, summing_drift_mv=-76.2, **geometric(1.4, 0.2, 0.8))
    calls = fake_runs(monkeypatch, ["sampled_27: timestep too small", first, "sampled_start1_27: timestep too small",
                                    dict(FIGURES, summing_drift_mv=0.2)])
    monkeypatch.setattr(tempsense, "check_sampled", lambda values, *rest: None)
    low, high, retries = sampled(FIGURES, tmp_path)
    assert [name for name, _ in calls] == ["sampled_27", "sampled_27_retry1", "sampled_start1_27",
                                           "sampled_start1_27_retry1"]
    assert retries == 3
    lines = (tempsense.SAMPLED_OPTIONS,) + tempsense.FALLBACK_OPTIONS
    assert [lines.index(next(line for line in lines if line in deck)) for _, deck in calls] == [0, 1, 1, 2]


def test_option_sets_are_tried_from_the_one_named_first(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["stop", "stop", "stop", {"low_refp": 0.05}])
    values, retries = tempsense.run_sampled(lambda body: body, tmp_path, 70.0, first=2)
    assert retries == 3
    lines = (tempsense.SAMPLED_OPTIONS,) + tempsense.FALLBACK_OPTIONS
    assert [lines.index(next(line for line in lines if line in deck)) for _, deck in calls] == [2, 3, 4, 0]


@pytest.mark.parametrize("first", [-1, len(tempsense.FALLBACK_OPTIONS) + 1])
def test_an_option_set_that_does_not_exist_fails(monkeypatch, tmp_path, first):
    fake_runs(monkeypatch, [{"low_refp": 0.05}])
    with pytest.raises(tempsense.TempsenseError, match="no option set"):
        tempsense.run_sampled(lambda body: body, tmp_path, 70.0, first=first)


def test_a_longer_settle_starts_with_the_option_set_that_ended_the_short_run(monkeypatch, tmp_path):
    figures = {"low_refp": 0.0538, "low_refn": 0.0537, "high_refp": -0.0537, "high_refn": -0.0538}
    calls = fake_runs(monkeypatch, ["sampled_70: timestep too small",
                                    dict(figures, summing_drift_mv=-120.0, **UNSETTLING),
                                    dict(figures, summing_drift_mv=-1.3)])
    monkeypatch.setattr(tempsense, "check_sampled", lambda values, *rest: None)
    bias = tempsense.bias_params(GOOD_BIAS, 70.0)
    low, high, retries = tempsense.sampled_dvbe("header.spice", "cells.spice", tmp_path, 70.0, 0.0538, -0.0538, bias)
    assert [name for name, _ in calls] == ["sampled_70", "sampled_70_retry1", "sampled_long_70"]
    assert retries == 2
    assert tempsense.FALLBACK_OPTIONS[0] in calls[2][1] and tempsense.SAMPLED_OPTIONS not in calls[2][1]
    assert "rise=22\n" in calls[2][1]
