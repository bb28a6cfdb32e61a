"""Reads what the sequencer reports into the simulator log."""

import re
from dataclasses import dataclass, field

import numpy as np

from spotsigma import decimate

FIRST, SECOND = 2, 4
RESULT = re.compile(
    r"^logic_result mode=(\d+) half=(\d+) first_sum=(-?\d+) second_sum=(-?\d+)"
    r" first_count=(-?\d+) second_count=(-?\d+)\s*$")
BIT = re.compile(r"^logic_bit t=(\d+) state=(\d+) bit=([01])\s*$")


class LogError(ValueError):
    pass


@dataclass
class Conversion:
    mode: int
    half: int
    first_sum: int
    second_sum: int
    first_count: int
    second_count: int
    first_bits: np.ndarray = field(repr=False)
    second_bits: np.ndarray = field(repr=False)
    first_times_ns: np.ndarray = field(repr=False)
    second_times_ns: np.ndarray = field(repr=False)

    @property
    def window_sum(self):
        return int(decimate.triangular_weights(self.half).sum())

    @property
    def chopped(self):
        return (self.first_sum - self.second_sum) / (2 * self.window_sum)

    @property
    def triangular(self):
        return (self.first_sum + self.second_sum) / (2 * self.window_sum)

    @property
    def plain_mean(self):
        return (self.first_count + self.second_count) / (2 * self.half)


def parse(text):
    results = []
    bits = {FIRST: [], SECOND: []}
    times = {FIRST: [], SECOND: []}
    for line in text.splitlines():
        if line.startswith("logic_result"):
            match = RESULT.match(line)
            if not match:
                raise LogError(f"garbled result line: {line!r}")
            results.append([int(value) for value in match.groups()])
        elif line.startswith("logic_bit"):
            match = BIT.match(line)
            if not match:
                raise LogError(f"garbled bit line: {line!r}")
            time_ps, state, value = (int(value) for value in match.groups())
            if state in bits:
                bits[state].append(value)
                times[state].append(time_ps / 1000)
    if len(results) != 1:
        raise LogError(f"expected one logic_result line, found {len(results)}")
    mode, half, first_sum, second_sum, first_count, second_count = results[0]
    conversion = Conversion(mode, half, first_sum, second_sum, first_count, second_count,
                            np.array(bits[FIRST]), np.array(bits[SECOND]),
                            np.array(times[FIRST]), np.array(times[SECOND]))
    check(conversion)
    return conversion


def check(conversion):
    """The logged bits must give the sums that the logic reported."""
    for name, bits in (("first", conversion.first_bits), ("second", conversion.second_bits)):
        if len(bits) != conversion.half:
            raise LogError(f"{name} half holds {len(bits)} bits, expected {conversion.half}")
    expected = (decimate.triangular_sum(conversion.first_bits),
                decimate.triangular_sum(conversion.second_bits),
                int(decimate.signed_bits(conversion.first_bits).sum()),
                int(decimate.signed_bits(conversion.second_bits).sum()))
    reported = (conversion.first_sum, conversion.second_sum,
                conversion.first_count, conversion.second_count)
    if expected != reported:
        raise LogError(f"logic reported {reported}, the logged bits give {expected}")
