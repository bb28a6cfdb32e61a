import numpy as np
import pytest

from spotsigma import decimate


def first_order_bits(x, count, state=0.0, gain=0.25):
    """Ideal first-order modulator, full scale 1."""
    bits = []
    for _ in range(count):
        bit = 1 if state > 0 else 0
        state += gain * (x - (2 * bit - 1))
        bits.append(bit)
    return np.array(bits)


def test_weights_rise_and_fall():
    assert list(decimate.triangular_weights(8)) == [1, 2, 3, 4, 4, 3, 2, 1]
    assert decimate.triangular_weights(128).sum() == 64 * 65


@pytest.mark.parametrize("length", [0, 1, 7])
def test_odd_or_empty_window_fails(length):
    with pytest.raises(ValueError):
        decimate.triangular_weights(length)


@pytest.mark.parametrize("x", [-0.5, -0.054, 0.0, 0.054, 0.5])
def test_triangular_mean_of_known_input(x):
    bits = first_order_bits(x, 128, state=0.1)
    assert decimate.triangular_mean(bits) == pytest.approx(x, abs=2e-3)


def test_triangular_beats_plain_count():
    x = 0.0537
    errors = [(abs(decimate.triangular_mean(bits) - x), abs(decimate.plain_mean(bits) - x))
              for bits in (first_order_bits(x, 128, state=s) for s in np.linspace(-0.2, 0.2, 9))]
    assert max(e[0] for e in errors) < max(e[1] for e in errors) / 4


def test_chopped_reading_removes_offset_and_keeps_sign():
    dvbe, offset = 0.054, 0.012
    first = first_order_bits(offset + dvbe, 128, state=0.05)
    second = first_order_bits(offset - dvbe, 128, state=-0.07)
    reading = decimate.chopped_reading(first, second)
    assert reading == pytest.approx(dvbe, abs=2e-3)
    assert decimate.chopped_reading(second, first) == pytest.approx(-dvbe, abs=2e-3)


def test_plain_mean_counts_ones_against_zeros():
    assert decimate.plain_mean([1, 1, 1, 0]) == pytest.approx(0.5)
    assert decimate.plain_mean([0, 0, 0, 1]) == pytest.approx(-0.5)


@pytest.mark.parametrize("bits", [[], [0, 2, 1, 0], [[0, 1], [1, 0]]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        decimate.plain_mean(bits)


def test_halves_of_unequal_length_fail():
    with pytest.raises(ValueError):
        decimate.chopped_reading([0, 1, 0, 1], [0, 1])
