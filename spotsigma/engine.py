"""Counts of the characterization engine (rtl/spot_sigma_char.sv), computed from a bitstream.

This is the reference that the engine's cocotb test holds the RTL to. It is written from
the counts' definitions with numpy, not from the RTL's registers.
"""

from dataclasses import dataclass, fields

import numpy as np

ARM_COUNT = 64
HALF_WINDOW = 64
END_LEVEL = 53
DEEP_COUNT = ARM_COUNT + END_LEVEL
WINDOW_BITS = 6
LIMIT_CYCLE_SUM = 2
PASSES = ("rising", "falling")


@dataclass(frozen=True)
class PassCounts:
    v1: int
    v2: int
    extreme: int
    first: int
    last: int
    extreme_first: int
    extreme_last: int
    start_low: int
    start_high: int
    end_open: int
    end_low: int
    end_high: int
    returned: bool
    closed: bool


# the results that the RTL reports for each pass, in this order
RESULTS = tuple(field.name for field in fields(PassCounts) if field.name not in ("returned", "closed"))


def longest_run(bits, offset):
    """First and last cycle of the longest run at the 011 sum, its window included."""
    signs = 2 * np.asarray(bits, dtype=int) - 1
    if len(signs) < WINDOW_BITS:
        return 0, 0
    sums = np.convolve(signs, np.ones(WINDOW_BITS, dtype=int), mode="valid")
    inside = np.concatenate(([0], (sums == LIMIT_CYCLE_SUM).astype(int), [0]))
    edges = np.diff(inside)
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    if len(starts) == 0:
        return 0, 0

    # the first of equal runs wins
    longest = int(np.argmax(stops - starts))
    first_window, last_window = int(starts[longest]), int(stops[longest]) - 1
    return offset + first_window, offset + last_window + WINDOW_BITS - 1


def extreme_cycles(counted, extreme):
    """First and last cycle of the tracked count at its extreme."""
    if extreme == 0:
        # an extreme that never left zero has no first cycle, only returns to it
        zeros = np.nonzero(counted == 0)[0]
        return 0, int(zeros[-1]) if len(zeros) else None
    at = np.nonzero(counted == extreme)[0]
    return int(at[0]), int(at[-1])


def count_pass(bits, first_cycle, start_offset, direction, arm=ARM_COUNT):
    """Counts of one ramp, whose first bit is at first_cycle."""
    bits = np.asarray(bits, dtype=int)
    v1 = first_cycle + start_offset
    count = np.cumsum(2 * bits[start_offset:] - 1)
    toward = -direction * count

    # trend windows: two halves from v1, and two from where the returning count is back at
    # END_LEVEL, once it has been DEEP_COUNT deep and the start windows are full
    half = HALF_WINDOW
    start_low = int(count[:half].sum()) if len(count) >= half else 0
    start_high = int(count[half:2 * half].sum()) if len(count) >= 2 * half else 0
    deep = np.nonzero(toward >= DEEP_COUNT)[0]
    end_open, end_low, end_high, closed = 0, 0, 0, False
    last_counted = len(count) - 1
    if len(deep):
        after = max(int(deep[0]) + 1, 2 * half)
        back = np.nonzero(toward[after:] <= END_LEVEL)[0]
        if len(back):
            opened = after + int(back[0])
            end_open = v1 + opened
            if len(count) >= opened + half:
                end_low = int(count[opened:opened + half].sum())
            if len(count) >= opened + 2 * half:
                end_high = int(count[opened + half:opened + 2 * half].sum())
                closed = True

                # the count stops where the end window closes
                last_counted = opened + 2 * half - 1

    # a return counts only once the count has reached arm in the ramp's direction
    reached = np.nonzero(toward[:last_counted + 1] == arm)[0]
    returns = np.nonzero(count[:last_counted + 1] == 0)[0]
    if len(reached):
        returns = returns[returns > reached[0]]
    returned = len(reached) > 0 and len(returns) > 0
    end = int(returns[0]) if returned else last_counted
    counted = count[:end + 1]
    extreme = int(counted.min() if direction > 0 else counted.max())
    if -direction * extreme < 0:
        extreme = 0
    extreme_first, extreme_last = extreme_cycles(counted, extreme)

    first, last = longest_run(bits, first_cycle)
    return PassCounts(v1=v1, v2=v1 + end if returned else 0, extreme=extreme,
                      first=first, last=last,
                      extreme_first=v1 + extreme_first if extreme else 0,
                      extreme_last=v1 + extreme_last if extreme_last is not None else 0,
                      start_low=start_low, start_high=start_high, end_open=end_open,
                      end_low=end_low, end_high=end_high, returned=returned, closed=closed)


def characterize(bits, ramp_length, start_offset, arm=ARM_COUNT):
    """Counts of the rising and then the falling ramp, indexed by cycle from the start."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) != 2 * ramp_length:
        raise ValueError(f"{len(bits)} bits for two ramps of {ramp_length} cycles")
    if not 0 <= start_offset < ramp_length:
        raise ValueError(f"start offset {start_offset} outside a ramp of {ramp_length} cycles")
    rising = count_pass(bits[:ramp_length], 0, start_offset, 1, arm)
    falling = count_pass(bits[ramp_length:], ramp_length, start_offset, -1, arm)
    return {"rising": rising, "falling": falling}
