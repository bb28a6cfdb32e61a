import pytest

from spotsigma import law, tempsense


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
