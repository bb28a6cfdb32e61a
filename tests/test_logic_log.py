from pathlib import Path

import numpy as np
import pytest

from spotsigma import decimate, logic_log

CASES = Path(__file__).parent / "cases"


def log_text(mode, first_bits, second_bits, first_sum=None, second_sum=None, start_ps=1_500_000,
             gap_cycles=0):
    lines = ["Circuit: * run at tt"]
    time_ps = start_ps
    for state, bits in ((logic_log.FIRST, first_bits), (logic_log.SECOND, second_bits)):
        for bit in bits:
            lines.append(f"logic_bit t={time_ps} state={state} bit={bit}")
            time_ps += 1_000_000
        time_ps += gap_cycles * 1_000_000
    if first_sum is None:
        first_sum = decimate.triangular_sum(first_bits)
    if second_sum is None:
        second_sum = decimate.triangular_sum(second_bits)
    first_count = int(decimate.signed_bits(first_bits).sum())
    second_count = int(decimate.signed_bits(second_bits).sum())
    lines.append(f"logic_result mode={mode} half={len(first_bits)} first_sum={first_sum} "
                 f"second_sum={second_sum} first_count={first_count} second_count={second_count}")
    return "\n".join(lines) + "\n"


def test_chopped_conversion_case():
    conversion = logic_log.parse((CASES / "chopped_conversion.log").read_text())
    assert conversion.mode == 1 and conversion.half == 8
    assert conversion.first_sum == 6 and conversion.second_sum == -8
    assert conversion.chopped == pytest.approx((6 + 8) / (2 * 20))
    assert conversion.first_times_ns[0] == pytest.approx(1500.0)


def test_sign_follows_the_halves():
    high = [1, 1, 0, 1, 1, 0, 1, 1]
    low = [0, 0, 1, 0, 0, 1, 0, 0]
    assert logic_log.parse(log_text(1, high, low)).chopped > 0
    assert logic_log.parse(log_text(1, low, high)).chopped < 0


def test_plain_mean_of_192_bits():
    first = [1, 0] * 48
    second = [1, 1, 1, 0] * 24
    conversion = logic_log.parse(log_text(0, first, second))
    assert conversion.plain_mean == pytest.approx((0 + 48) / 192)


def test_sum_that_disagrees_with_the_bits_fails():
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    with pytest.raises(logic_log.LogError):
        logic_log.parse(log_text(1, bits, bits, first_sum=decimate.triangular_sum(bits) * 2))


def test_truncated_log_fails():
    text = log_text(1, [1, 0] * 4, [0, 1] * 4)
    with pytest.raises(logic_log.LogError):
        logic_log.parse(text[: text.index("logic_result")])
    lines = text.splitlines()
    del lines[3]
    with pytest.raises(logic_log.LogError):
        logic_log.parse("\n".join(lines))


def test_garbled_line_fails():
    text = log_text(1, [1, 0] * 4, [0, 1] * 4).replace("bit=1", "bit=x", 1)
    with pytest.raises(logic_log.LogError):
        logic_log.parse(text)
