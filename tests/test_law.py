import math

import pytest

from spotsigma import law


def test_design_equation_at_27c_by_hand():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    bracket = 1 + 7 * 0.0040 - 0.0545 + 7 * 28.5 / 54.6e3 + 1.018 * thermal / 5.095
    assert law.shape(27.0) == pytest.approx(1.018 * thermal * math.log(8) * bracket, rel=1e-9)
    assert law.shape(27.0) == pytest.approx(0.05378, abs=0.00002)


def test_nearly_ptat_over_the_range():
    for temp_c in (-40.0, 125.0):
        ptat = law.shape(27.0) * (temp_c + 273.15) / 300.15
        assert law.shape(temp_c) == pytest.approx(ptat, rel=0.002)


@pytest.mark.parametrize("temp_c", [-40.0, 0.0, 27.0, 85.0, 125.0])
def test_round_trip(temp_c):
    alpha = 1.7
    assert law.temperature(alpha * law.shape(temp_c), alpha) == pytest.approx(temp_c, abs=1e-6)


def test_scale_from_the_27c_reading():
    reading = 0.9 * law.shape(27.0)
    alpha = law.scale(reading)
    assert alpha == pytest.approx(0.9)
    assert law.temperature(0.9 * law.shape(125.0), alpha) == pytest.approx(125.0, abs=1e-6)


def test_reading_a_fifth_larger_is_60_kelvin_hotter():
    alpha = law.scale(law.shape(27.0))
    assert law.temperature(1.2 * law.shape(27.0), alpha) == pytest.approx(87.2, abs=1.0)


@pytest.mark.parametrize("reading", [0.0, -0.05, float("nan")])
def test_bad_nominal_reading_fails(reading):
    with pytest.raises(ValueError):
        law.scale(reading)


def test_reading_out_of_range_fails():
    with pytest.raises(ValueError):
        law.temperature(10 * law.shape(27.0), 1.0)
    with pytest.raises(ValueError):
        law.temperature(-law.shape(27.0), 1.0)
