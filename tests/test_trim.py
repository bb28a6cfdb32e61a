import math
from pathlib import Path

import pytest

from spotsigma import trim

CASES = Path(__file__).parent / "cases"
LENGTH = 2 ** 17
STEP = 1.8 / LENGTH


def read_case(name):
    return (CASES / f"ramp_{name}.txt").read_text()


def synthetic_capture(v0, m, p, apart_steps=0, start_level=0.8):
    """Indices that a modulator of known v0, m and p gives, with the passes apart by a lag."""
    half = 1 / m
    below = half * (p * p - p + 1) / (p * p + p + 1)
    above = half * (-p * p + p + 1) / (p * p + p + 1)
    lines = []
    for name, start, step, base, shift in (("rising", -0.9, STEP, 0, apart_steps / 2 * STEP),
                                           ("falling", 0.9, -STEP, LENGTH, -apart_steps / 2 * STEP)):
        def index(volts):
            return base + round((volts - start) / step)

        v1 = index(-start_level if step > 0 else start_level)
        v2 = 2 * index(v0 + shift) - v1 + 1
        span = (v2 - v1) / 2 * STEP
        extreme = round(m * span ** 2 / (2 * STEP))
        first, last = sorted([index(v0 + shift + below), index(v0 + shift + above)])
        lines.append(f"ramp pass={name} first_index={base} length={LENGTH} start_v={start:.12e} step_v={step:.12e}")
        lines.append(f"result pass={name} v1={v1} v2={v2} extreme={-extreme if step > 0 else extreme} "
                     f"first={first} last={last}")
    lines.append("engine done=1 failed=0 width=20")
    return "\n".join(lines) + "\n"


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


@pytest.mark.parametrize("v0", [0.015, -0.015])
def test_correction_is_x_over_m_plus_v0(v0):
    result = trim.trim(synthetic_capture(v0, 0.9, 0.9))
    reading = result.m * (0.5 - v0)
    assert result.correct(reading) == pytest.approx(0.5, abs=2e-4)
    assert result.correct(0.0) == pytest.approx(v0, abs=STEP)
    assert abs((reading - result.v0) / result.m - 0.5) > 0.01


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
    assert result.p_floor == pytest.approx(0.985, abs=0.001)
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


def test_ramp_floor():
    assert trim.ramp_floor(STEP) == pytest.approx(1 - 4 * math.sqrt(STEP))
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
    assert len(BAD) >= 20
    assert trim.count_accepted(BAD) == []
    assert trim.count_accepted([("good", read_case("reference"))]) == ["good"]


def test_refused_capture_writes_no_trim(tmp_path):
    target = tmp_path / "trim.txt"
    with pytest.raises(trim.CaptureError):
        trim.write_trim(read_case("reference").replace("failed=0", "failed=1"), target)
    assert not target.exists()
    result = trim.write_trim(read_case("reference"), target)
    assert f"m = {result.m:.7f}" in target.read_text()


def test_run_ramps(tmp_path):
    capture = trim.run_ramps(trim.REFERENCE, tmp_path, length=2 ** 14)
    assert (tmp_path / "capture.txt").read_text() == capture.text
    assert capture.ramps["falling"].first_index == 2 ** 14
    result = trim.trim(capture)
    assert result.v0 == pytest.approx(trim.model_offset(trim.REFERENCE), abs=1.8 / 2 ** 14)
    assert result.p == pytest.approx(0.9, abs=0.01)


def test_run_ramps_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.shutil, "which", lambda tool: None)
    with pytest.raises(RuntimeError, match="iverilog"):
        trim.run_ramps(trim.REFERENCE, tmp_path)
