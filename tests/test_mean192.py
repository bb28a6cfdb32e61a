import numpy as np
import pytest

from spotsigma import logic_log, mean192
from tests.test_logic_log import log_text


def conversion(first, second, gap_cycles=4, start_ps=40_000_000):
    return logic_log.parse(log_text(0, first, second, start_ps=start_ps, gap_cycles=gap_cycles))


def test_counted_cycles_skip_the_gap():
    cycles = mean192.counted_cycles(conversion([1, 0] * 4, [1, 0] * 4))
    assert list(cycles) == list(range(8)) + list(range(12, 20))


def test_counted_cycles_refuse_bits_between_edges():
    text = log_text(0, [1, 0], [1, 0]).replace("t=2500000", "t=2000000")
    with pytest.raises(mean192.Mean192Error):
        mean192.counted_cycles(logic_log.parse(text))


def test_starting_state_is_read_in_phase_1_before_the_count():
    # state ramps 1 mV/ns; the first bit counted at 40 us was decided on the state at 39.3 us
    time_ns = np.arange(0.0, 50000.0, 5.0)
    state = 1e-3 * time_ns
    assert mean192.starting_state(time_ns, state, 40000.0) == pytest.approx(39.3)


def test_starting_state_outside_the_trace_fails():
    time_ns = np.arange(0.0, 1000.0, 5.0)
    with pytest.raises(mean192.Mean192Error):
        mean192.starting_state(time_ns, np.zeros_like(time_ns), 40000.0)


def test_trim_takes_gain_then_adds_offset():
    # y = x/m + v0, not (x - v0)/m
    assert mean192.trimmed(0.4285, 0.9, 0.02) == pytest.approx(0.4285 / 0.9 + 0.02)
    assert mean192.trimmed(-0.4285, 0.9, -0.02) == pytest.approx(-0.4285 / 0.9 - 0.02)


def test_figures_of_a_known_run():
    first = [1, 0] * 48
    second = [1, 1, 1, 0] * 24
    run = conversion(first, second)
    model_bits = np.array(first + second)
    found = mean192.figures(0.5, run, model_bits, 0.5, 0.0)
    assert found["mean_fs"] == pytest.approx(0.25)
    assert found["raw_error_fs"] == pytest.approx(0.25)
    assert found["error_fs"] == pytest.approx(0.0)
    assert found["model_gap_fs"] == pytest.approx(0.0)
    assert found["count_step_fs"] == pytest.approx(2 / 192)
    found = mean192.figures(-0.5, run, np.array([0] * 192), 0.5, 0.0)
    assert found["raw_error_fs"] == pytest.approx(0.75)
    assert found["error_fs"] == pytest.approx(1.0)
    assert found["model_gap_fs"] == pytest.approx(1.25)


def test_triangular_error_beside_the_plain_one():
    # plain mean 0.5; triangular (2352 + 1152) / 4704 from the window weights 1..48, 48..1
    first = [1] * 96
    second = [0] * 24 + [1] * 48 + [0] * 24
    found = mean192.figures(0.5, conversion(first, second), np.array(first + second), 1.0, 0.0)
    assert found["raw_error_fs"] == pytest.approx(0.0)
    assert found["triangular_error_fs"] == pytest.approx(3504 / 4704 - 0.5, abs=1e-6)


def test_identical_bits_give_no_gap_and_full_agreement():
    first = [1, 0] * 48
    second = [1, 1, 1, 0] * 24
    found = mean192.figures(0.5, conversion(first, second), np.array(first + second), 1.0, 0.0)
    assert found["model_gap_fs"] == 0.0
    assert found["model_triangular_gap_fs"] == 0.0
    assert mean192.agreeing_fraction(first + second, first + second) == 1.0


def test_flipped_bits_give_the_exact_fraction():
    bits = np.array([1, 0] * 96)
    flipped = bits.copy()
    flipped[[0, 7, 95, 96, 191]] ^= 1
    assert int(np.sum(mean192.agreeing(flipped, bits))) == 187
    assert mean192.agreeing_fraction(flipped, bits) == pytest.approx(187 / 192)
    assert mean192.agreeing_fraction(bits, flipped) == pytest.approx(187 / 192)
    assert mean192.agreeing_fraction(bits, 1 - bits) == 0.0
    assert mean192.agreeing_fraction([1, 0, 1, 1], [1, 1, 1, 1]) == 0.75


def test_triangular_gap_where_the_plain_means_agree():
    # both plain means 0.5; transistor triangular (2352 + 1152) / 4704, model (2352 + 0) / 4704
    first = [1] * 96
    transistor_second = [0] * 24 + [1] * 48 + [0] * 24
    model_second = [1, 0] * 48
    transistors = conversion(first, transistor_second)
    found = mean192.figures(0.5, transistors, np.array(first + model_second), 1.0, 0.0)
    assert found["model_gap_fs"] == pytest.approx(0.0)
    assert found["model_triangular_fs"] == pytest.approx(0.5)
    assert found["model_triangular_gap_fs"] == pytest.approx(1152 / 4704)
    assert mean192.agreeing_fraction(first + model_second, first + transistor_second) == 0.75


def test_gaps_in_both_orders():
    # triangular 1 against (1 + 1152 / 2352) / 2, plain 1 against 0.5
    first = [1] * 96
    centred = [0] * 24 + [1] * 48 + [0] * 24
    ones = [1] * 96
    one = mean192.figures(0.5, conversion(first, centred), np.array(first + ones), 1.0, 0.0)
    other = mean192.figures(0.5, conversion(first, ones), np.array(first + centred), 1.0, 0.0)
    for found in (one, other):
        assert found["model_triangular_gap_fs"] == pytest.approx(1200 / 4704)
        assert found["model_gap_fs"] == pytest.approx(0.5)


def test_triangular_reading_windows_each_half():
    # a half of ones reads +1 and one of zeros -1, whatever the order
    assert mean192.triangular_reading([1] * 8 + [0] * 8, 8) == 0.0
    assert mean192.triangular_reading([1] * 16, 8) == 1.0
    # a bit at the peak of the first half weighs 4 of 20, at its edge 1 of 20
    assert mean192.triangular_reading([0, 0, 0, 1] + [0] * 12, 8) == pytest.approx((8 / 20 - 2) / 2)
    assert mean192.triangular_reading([1] + [0] * 15, 8) == pytest.approx((2 / 20 - 2) / 2)


@pytest.mark.parametrize("bits, half", [([1, 0] * 95, 96), ([1, 0] * 97, 96), ([], 96),
                                        ([1, 0] * 96, 0)])
def test_triangular_reading_refuses_other_lengths(bits, half):
    with pytest.raises((mean192.Mean192Error, ValueError)):
        mean192.triangular_reading(bits, half)


def test_model_bits_of_another_length_fail():
    first = [1, 0] * 48
    with pytest.raises(mean192.Mean192Error):
        mean192.figures(0.0, conversion(first, first), np.array(first * 2 + [1]), 1.0, 0.0)


@pytest.mark.parametrize("model, transistors", [([1, 0, 1], [1, 0]), ([1, 0], [1, 0, 1])])
def test_agreement_of_unequal_lengths_fails(model, transistors):
    with pytest.raises(mean192.Mean192Error):
        mean192.agreeing_fraction(model, transistors)


@pytest.mark.parametrize("model, transistors", [([], []), ([], [1, 0]), ([1, 0], []),
                                                ([1, 2], [1, 0]), ([[1, 0]], [[1, 0]])])
def test_agreement_of_empty_or_garbled_bits_fails(model, transistors):
    with pytest.raises(ValueError):
        mean192.agreeing_fraction(model, transistors)
