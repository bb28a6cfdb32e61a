"""Decimation of the spot-sigma bitstream, as the sequencer does it."""

import numpy as np


def triangular_weights(length):
    if length < 2 or length % 2:
        raise ValueError(f"a window needs an even length of at least 2, not {length}")
    index = np.arange(length)
    peak = length // 2
    return np.where(index < peak, index + 1, length - index)


def signed_bits(bits):
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no bits")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError("bits must be 0 or 1")
    return 2 * values.astype(np.int64) - 1


def triangular_sum(bits):
    return int(np.dot(triangular_weights(len(bits)), signed_bits(bits)))


def triangular_mean(bits):
    return triangular_sum(bits) / triangular_weights(len(bits)).sum()


def plain_mean(bits):
    return signed_bits(bits).mean()


def chopped_reading(first_bits, second_bits):
    """Half the difference of the two halves, in full scale."""
    if len(first_bits) != len(second_bits):
        raise ValueError("the two halves differ in length")
    return (triangular_mean(first_bits) - triangular_mean(second_bits)) / 2
