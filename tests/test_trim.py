import math
from pathlib import Path

import pytest

from spotsigma import trim

CASES = Path(__file__).parent / "cases"
LENGTH = 2 ** 17
STEP = 1.8 / LENGTH


def read_case(name):
    return (CASES / f"ramp_{name}.txt").read_text()


def synthetic_pass(name, v0, m, p, shift, start_level):
    """Lines of one pass of a modulator of known v0, m and p, its count's trend a straight line at each end."""
    half = 1 / m
    below = half * (p * p - p + 1) / (p * p + p + 1)
    above = half * (-p * p + p + 1) / (p * p + p + 1)
    direction = 1 if name == "rising" else -1
    base = 0 if name == "rising" else LENGTH
    step = direction * STEP
    start = -direction * (0.9 - shift * STEP)

    def index(volts):
        return base + round((volts - start) / step)

    def volts(cycle):
        return start + step * (cycle - base)

    v1 = index(-direction * start_level)
    crossing = 2 * (v0 - volts(v1)) / step
    v2 = v1 + 2 * round((crossing - 1) / 2) + 1
    span = abs(volts(v2) - v0)
    extreme = -direction * round(m * span ** 2 / (2 * STEP))
    first, last = sorted([index(v0 + below), index(v0 + above)])
    middle = (v1 + v2) // 2

    # the count is -direction (n + 1) after v1 and direction (n - crossing) at the end
    opened = round(crossing) - 66
    end_low = round(direction * (64 * (opened - crossing) + 2016))
    end_high = round(direction * (64 * (opened + 64 - crossing) + 2016))
    return [f"ramp pass={name} first_index={base} length={LENGTH} start_v={start:.12e} step_v={step:.12e}",
            f"result pass={name} v1={v1} v2={v2} extreme={extreme} first={first} last={last}",
            f"trend pass={name} extreme_first={middle - 20} extreme_last={middle + 20} "
            f"start_low={-direction * 2080} start_high={-direction * 6176} end_open={v1 + opened} "
            f"end_low={end_low} end_high={end_high}"]


def synthetic_capture(v0, m, p, apart_steps=0, start_level=0.8, pair_steps=0.0):
    """Both ramp pairs of a modulator of known v0, m and p, with the passes apart by a lag."""
    lines = []
    for shift, moved in ((0.0, 0.0), (0.5, pair_steps * STEP)):
        lines += synthetic_pass("rising", v0 + moved + apart_steps / 2 * STEP, m, p, shift, start_level)
        lines += synthetic_pass("falling", v0 + moved - apart_steps / 2 * STEP, m, p, shift, start_level)
        lines.append("engine done=1 failed=0 width=20")
    return "\n".join(lines) + "\n"


def test_trend_gives_v0_between_steps():
    # a v0 a third of a step off the grid comes back within 1 % of a step
    v0 = 0.004 + STEP / 3
    result = trim.trim(synthetic_capture(v0, 1.0, 0.9))
    assert result.v0 == pytest.approx(v0, abs=0.01 * STEP)
    assert result.rising.v0_first_return != pytest.approx(v0, abs=0.1 * STEP)


def test_trend_crossing():
    # start level 0 and an end line through zero at 120000.25 cycles after v1
    result = trim.PassResult(v1=1000, v2=121001, extreme=-20000, first=0, last=0, extreme_first=0,
                             extreme_last=0, start_low=-2080, start_high=-6176, end_open=1000 + 119934,
                             end_low=64 * (119934 - 120000.25) + 2016, end_high=64 * (119998 - 120000.25) + 2016)
    assert trim.trend_crossing("rising", result) == pytest.approx(120000.25)
    with pytest.raises(trim.CaptureError, match="wrong sign"):
        trim.trend_crossing("falling", result)


def test_pairs_that_disagree_are_refused():
    trim.trim(synthetic_capture(0.0, 1.0, 0.9, pair_steps=1.5))
    with pytest.raises(trim.CaptureError, match="steps apart"):
        trim.trim(synthetic_capture(0.0, 1.0, 0.9, pair_steps=3))


@pytest.mark.parametrize("v0", [0.012, -0.012])
def test_known_answer_with_offset_of_each_sign(v0):
    result = trim.trim(synthetic_capture(v0, 0.95, 0.9))
    assert result.v0 == pytest.approx(v0, abs=STEP)
    assert result.m == pytest.approx(0.95, rel=2e-3)
    assert result.p == pytest.approx(0.9, abs=1e-3)
    assert result.p_flagged


def test_rising_and_falling_stay_on_their_own_pass():
    result = trim.trim(synthetic_capture(0.004, 1.0, 0.9, apart_steps=16))
    assert result.rising.v0 == pytest.approx(0.004 + 8 * STEP, abs=STEP)
    assert result.falling.v0 == pytest.approx(0.004 - 8 * STEP, abs=STEP)
    assert result.v0 == pytest.approx(0.004, abs=STEP)
    assert result.apart_steps == pytest.approx(16, abs=2)


def test_lag_allowance_follows_the_leak():
    # p = 0.9 allows 2 * 9 + 8 = 26 steps
    trim.trim(synthetic_capture(0.0, 1.0, 0.9, apart_steps=20))
    with pytest.raises(trim.CaptureError, match="apart"):
        trim.trim(synthetic_capture(0.0, 1.0, 0.9, apart_steps=34))
    trim.trim(synthetic_capture(0.0, 1.0, 0.97, apart_steps=60))


def test_lag_allowance_stops_at_the_floor():
    # p = 0.995 would allow 2 * 199 + 8 steps, and its floor of 0.98703 allows 160
    floor = trim.ramp_floor(STEP)
    assert 2 * floor / (1 - floor) + 8 == pytest.approx(160.2, abs=0.1)
    trim.trim(synthetic_capture(0.0, 1.0, 0.995, apart_steps=150))
    with pytest.raises(trim.CaptureError, match="apart"):
        trim.trim(synthetic_capture(0.0, 1.0, 0.995, apart_steps=200))


@pytest.mark.parametrize("v0", [0.015, -0.015])
def test_correction_is_x_over_m_plus_v0(v0):
    result = trim.trim(synthetic_capture(v0, 0.9, 0.9))
    reading = result.m * (0.5 - v0)
    assert result.correct(reading) == pytest.approx(0.5, abs=2e-4)
    assert result.correct(0.0) == pytest.approx(v0, abs=STEP)
    assert abs((reading - result.v0) / result.m - 0.5) > 0.01


def test_leak_flag_at_p_099():
    result = trim.trim(read_case("p99"))
    assert result.p < result.p_floor
    assert result.p_flagged


def test_reference_capture():
    params = trim.model_params(trim.REFERENCE)
    result = trim.trim(read_case("reference"))
    assert abs(result.v0 - trim.model_offset(params)) <= STEP / 2
    assert result.rising.v0 < result.falling.v0
    gain = (trim.model_gain(params, result.rising.span) + trim.model_gain(params, result.falling.span)) / 2
    assert result.m == pytest.approx(gain, rel=2e-3)
    assert result.p == pytest.approx(0.9, abs=0.005)
    assert result.p_flagged


@pytest.mark.parametrize("name, p", [("p99994", 0.99994), ("p9999", 0.9999), ("p999", 0.999)])
def test_leak_near_one_reads_at_the_floor(name, p):
    params = trim.ModelParams(p, 0.98, 0.004, 1.005, -0.995)
    result = trim.trim(read_case(name))
    assert result.p_floor == pytest.approx(0.987, abs=0.001)
    assert result.p_floor <= result.p < 1
    assert not result.p_flagged
    assert result.v0 == pytest.approx(trim.model_offset(params), abs=STEP)
    assert result.m == pytest.approx(2 / (1.005 + 0.995), abs=0.002)


@pytest.mark.parametrize("name, params", [
    ("offset_positive", (0.95, 1.0, 0.02, 1.02, -0.98)),
    ("offset_negative", (0.95, 1.0, 0.02, 0.98, -1.02)),
])
def test_model_captures_with_offset_of_each_sign(name, params):
    result = trim.trim(read_case(name))
    offset = trim.model_offset(params)
    assert abs(offset) > 0.015
    assert result.v0 == pytest.approx(offset, abs=STEP)
    assert result.m == pytest.approx(trim.model_gain(params, result.rising.span), rel=2e-3)
    assert result.p == pytest.approx(0.95, abs=0.003)


def test_model_offset():
    assert trim.model_offset(trim.REFERENCE) == pytest.approx(0.1 * 0.01 / 0.99 + 0.02)
    assert trim.model_offset((0.9, 1.0, 0.0, 0.98, -1.02)) == pytest.approx(-0.02)
    assert trim.model_offset((1.0, 1.0, 0.5, 1.0, -1.0)) == 0


def test_model_gain():
    assert trim.model_gain((0.999, 1.0, 0.0, 1.0, -1.0), 0.5) == pytest.approx(1.0, abs=0.01)
    assert trim.model_gain((0.999, 1.0, 0.0, 2.0, -2.0), 0.5) == pytest.approx(0.5, abs=0.005)
    with pytest.raises(ValueError):
        trim.model_gain((0.99994, 1.0, 0.0, 1.0, -1.0), 0.5)


SWEPT_SETS = {
    "reference": trim.REFERENCE,
    "offset 41 mV": (0.9, 0.99, 0.01, 1.03, -0.95),
    "gain 1.2 and offset 31 mV": (0.9, 1.2, 0.01, 1.03, -0.97),
    "leak 0.99": (0.99, 0.99, 0.01, 1.01, -0.97),
}


@pytest.mark.parametrize("name", SWEPT_SETS)
def test_v0_at_every_phase_and_state(name):
    params = trim.model_params(SWEPT_SETS[name])
    worst = 0.0
    for phase in trim.PHASES:
        for state in trim.STATES_V:
            result = trim.trim(trim.model_pair(params, phase, state))
            worst = max(worst, abs(result.v0 - trim.model_offset(params)) / (STEP / 2))
            assert result.p == pytest.approx(params.p, abs=0.02)
            assert result.p_flagged
    assert worst <= 1.0


@pytest.mark.parametrize("name", trim.GARBLED_SETS)
def test_garbled_streams_are_refused(name):
    variants = list(trim.bad_streams(trim.GARBLED_SETS[name]))
    assert len(variants) == 5
    assert trim.count_accepted(variants) == []


def test_worst_case_in_both_orders():
    values = [(0.4, "phase 0.1"), (0.9, "phase 0.7"), (0.2, "phase 0.3")]
    assert trim.worst_case(values) == (0.9, "phase 0.7")
    assert trim.worst_case(values[::-1]) == (0.9, "phase 0.7")
    with pytest.raises(ValueError):
        trim.worst_case([])


def test_ramp_floor():
    assert trim.ramp_floor(STEP) == pytest.approx(1 - 3.5 * math.sqrt(STEP))
    assert 1 - trim.ramp_floor(4 * STEP) == pytest.approx(2 * (1 - trim.ramp_floor(STEP)))


def test_leak_root_above_half():
    p = 0.97
    below = (p * p - p + 1) / (p * p + p + 1)
    above = (-p * p + p + 1) / (p * p + p + 1)
    assert trim.leak_from_range(0.1, 0.1 + below, 0.1 + above) == pytest.approx(p)
    with pytest.raises(trim.CaptureError):
        trim.leak_from_range(0.1, 0.1 + above, 0.1 + below)


BAD = list(trim.bad_captures(read_case("reference")))


@pytest.mark.parametrize("name, text", BAD, ids=[name for name, _ in BAD])
def test_bad_capture_is_refused(name, text):
    assert text != read_case("reference")
    with pytest.raises(trim.CaptureError):
        trim.trim(text)


def test_no_bad_capture_accepted():
    assert len(BAD) >= 25
    assert trim.count_accepted(BAD) == []
    assert trim.count_accepted([("good", read_case("reference"))]) == ["good"]


def test_refused_capture_writes_no_trim(tmp_path):
    target = tmp_path / "trim.txt"
    with pytest.raises(trim.CaptureError):
        trim.write_trim(read_case("reference").replace("failed=0", "failed=1"), target)
    assert not target.exists()
    result = trim.write_trim(read_case("reference"), target)
    assert f"m = {result.m:.7f}" in target.read_text()


def test_run_pair(tmp_path):
    captures = trim.run_pair(trim.REFERENCE, tmp_path, length=2 ** 14)
    assert (tmp_path / "capture.txt").read_text() == captures[0].text + captures[1].text
    assert captures[0].ramps["falling"].first_index == 2 ** 14
    step = 1.8 / 2 ** 14
    assert captures[1].ramps["rising"].start_v - captures[0].ramps["rising"].start_v == pytest.approx(step / 2)
    result = trim.trim(captures)
    assert result.v0 == pytest.approx(trim.model_offset(trim.REFERENCE), abs=step)
    assert result.p == pytest.approx(0.9, abs=0.01)


def test_engine_reference_gives_the_testbench_capture():
    # the numpy model's bit is one cycle ahead of the testbench's, so indices move by one
    text = trim.model_pair(trim.REFERENCE)
    tb = trim.parse_pair(read_case("reference"))
    for model, bench in zip(trim.parse_pair(text), tb):
        for name in trim.PASSES:
            assert abs(model.results[name].v2 - bench.results[name].v2) <= 4
            assert model.results[name].extreme == pytest.approx(bench.results[name].extreme, abs=3)


def test_run_ramps_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.shutil, "which", lambda tool: None)
    with pytest.raises(RuntimeError, match="iverilog"):
        trim.run_ramps(trim.REFERENCE, tmp_path)
