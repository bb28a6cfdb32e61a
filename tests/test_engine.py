import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from spotsigma import engine, trim

ROOT = Path(__file__).resolve().parents[1]
PEAK = 0.9


def start_offset(length):
    return int((PEAK - trim.START_LEVEL_V) / (2 * PEAK / length) + 0.5)


def expected(bits, length, passes=engine.PASSES):
    counts = engine.characterize(bits, length, start_offset(length))
    results = {name: {field: getattr(counts[name], field) for field in engine.RESULTS} for name in passes}
    failed = int(not all(counts[name].returned and counts[name].closed for name in engine.PASSES))
    return {"results": results, "done": 1, "failed": failed}


def run_cocotb(cases, folder, monkeypatch):
    # the runner hands sys.path to the simulator's Python
    monkeypatch.syspath_prepend(str(ROOT / "tests"))
    monkeypatch.syspath_prepend(str(ROOT))
    try:
        from cocotb_tools import runner as runner_module
    except ImportError:
        pytest.fail("cocotb is not installed")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    listed = []
    for number, (name, bits, length, reference) in enumerate(cases):
        path = folder / f"case{number}.npy"
        np.save(path, bits)
        listed.append({"name": name, "bits": str(path), "ramp_length": length,
                       "start_offset": start_offset(length), "expected": reference})
    (folder / "cases.json").write_text(json.dumps(listed))

    runner = runner_module.get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "spot_sigma_char.sv"], hdl_toplevel="spot_sigma_char",
                 build_dir=folder / "build", build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    results = runner.test(test_module="engine_cocotb", hdl_toplevel="spot_sigma_char",
                          build_dir=folder / "build", test_dir=folder, seed=1,
                          extra_env={"ENGINE_CASES": str(folder / "cases.json")})
    total, failures = runner_module.get_results(results)
    assert total == 1, f"the cocotb run reported {total} tests"
    assert failures == 0, f"the engine differs from the reference, see {folder}"


def stream(rising, falling, length):
    bits = np.zeros(2 * length, dtype=np.int8)
    bits[:length] = rising
    bits[length:] = falling
    return bits


def test_count_returns_after_arming():
    length, offset = 1000, 100
    rising = np.ones(length, dtype=np.int8)
    rising[offset:offset + 100] = 0
    falling = np.zeros(length, dtype=np.int8)
    falling[offset:offset + 100] = 1
    counts = engine.characterize(stream(rising, falling, length), length, offset)
    rising, falling = counts["rising"], counts["falling"]
    assert (rising.v1, rising.v2, rising.extreme) == (100, 299, -100)
    assert (falling.v1, falling.v2, falling.extreme) == (1100, 1299, 100)
    assert (rising.extreme_first, rising.extreme_last) == (199, 199)
    assert (falling.extreme_first, falling.extreme_last) == (1199, 1199)

    # each edge of the block gives one window of four ones and two zeros, and the first wins
    assert (rising.first, rising.last) == (96, 101)
    assert (falling.first, falling.last) == (1098, 1103)

    # -(1 + ... + 64), then -(65 + ... + 100) - (99 + ... + 72)
    assert (rising.start_low, rising.start_high) == (-2080, -5364)
    assert (falling.start_low, falling.start_high) == (2080, 5364)

    # 100 deep never reaches the end window's 117
    assert rising.returned and not rising.closed and rising.end_open == 0


def test_trend_windows():
    length, offset = 1000, 100
    rising = np.ones(length, dtype=np.int8)
    rising[offset:offset + 200] = 0
    counts = engine.characterize(stream(rising, 1 - rising, length), length, offset)
    rising, falling = counts["rising"], counts["falling"]

    # the count is -(n + 1) to -200 at n = 199, then climbs one a cycle and is back at -53 at
    # n = 346, so the end windows hold -53 to +10 and +11 to +74
    assert (rising.v2, rising.end_open) == (499, 446)
    assert (rising.start_low, rising.start_high) == (-2080, -6176)
    assert (rising.end_low, rising.end_high) == (-1376, 2720)
    assert rising.closed
    assert (falling.end_open, falling.end_low, falling.end_high) == (1446, 1376, -2720)
    assert (rising.extreme_first, rising.extreme_last) == (299, 299)


def test_count_stops_where_the_end_window_closes():
    length, offset = 1000, 100
    rising = np.zeros(length, dtype=np.int8)
    rising[offset + 200:offset + 380] = 1
    counts = engine.characterize(stream(rising, 1 - rising, length), length, offset)

    # the window opens at n = 346 and closes at n = 473; the count falls below -200 only later
    assert counts["rising"].closed and counts["rising"].end_open == 446
    assert not counts["rising"].returned and counts["rising"].v2 == 0
    assert counts["rising"].extreme == -200
    assert (counts["rising"].extreme_first, counts["rising"].extreme_last) == (299, 299)


def test_return_after_the_end_window_is_not_taken():
    length, offset = 1000, 100
    rising = np.zeros(length, dtype=np.int8)
    rising[offset + 200:offset + 380] = 1
    rising[offset + 380:offset + 420] = 0
    rising[offset + 420:] = 1
    counts = engine.characterize(stream(rising, 1 - rising, length), length, offset)

    # back at -20 at n = 379, down to -60 and up again through zero at n = 479, after the close
    assert counts["rising"].closed
    assert not counts["rising"].returned and counts["rising"].v2 == 0


def test_end_window_past_the_ramp():
    length, offset = 520, 100
    rising = np.ones(length, dtype=np.int8)
    rising[offset:offset + 200] = 0
    counts = engine.characterize(stream(rising, 1 - rising, length), length, offset)
    assert counts["rising"].returned and counts["rising"].end_open == 446
    assert not counts["rising"].closed and counts["rising"].end_high == 0


def test_early_return_is_ignored():
    length, offset = 1000, 100
    rising = np.ones(length, dtype=np.int8)
    rising[offset:offset + 10] = 0
    rising[offset + 20:offset + 120] = 0
    counts = engine.characterize(stream(rising, np.ones(length), length), length, offset)
    # back to zero at n = 19 before arming, down to -100 at n = 119, back to zero at n = 219
    assert counts["rising"].v2 == 100 + 219
    assert counts["rising"].extreme == -100
    assert not counts["falling"].returned and counts["falling"].v2 == 0


def test_count_that_never_arms():
    length = 400
    alternating = np.tile([0, 1], length // 2)
    counts = engine.characterize(stream(alternating, alternating, length), length, 10)
    rising, falling = counts["rising"], counts["falling"]
    assert (rising.v1, rising.v2, rising.extreme, rising.first, rising.last) == (10, 0, -1, 0, 0)
    assert not rising.returned and not rising.closed
    assert falling.extreme == 0 and not falling.returned

    # an extreme that never leaves zero keeps only the last cycle back at zero
    assert (falling.extreme_first, falling.extreme_last) == (0, 400 + 399)


def test_longest_run_of_the_011_sum():
    length, place = 300, 40
    rising = np.zeros(length, dtype=np.int8)
    rising[place:place + 30] = np.tile([0, 1, 1], 10)
    counts = engine.characterize(stream(rising, rising, length), length, 0)

    # the last window holds the pattern's final 11011 and one zero after it
    assert (counts["rising"].first, counts["rising"].last) == (place, place + 30)
    assert (counts["falling"].first, counts["falling"].last) == (length + place, length + place + 30)


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_longest_of_two_runs(order):
    length = 400
    short, long = (40, 200) if order == "short first" else (200, 40)
    rising = np.zeros(length, dtype=np.int8)
    rising[short:short + 15] = np.tile([0, 1, 1], 5)
    rising[long:long + 45] = np.tile([0, 1, 1], 15)
    counts = engine.characterize(stream(rising, rising, length), length, 0)
    assert (counts["rising"].first, counts["rising"].last) == (long, long + 45)


def test_first_of_equal_runs():
    length = 400
    rising = np.zeros(length, dtype=np.int8)
    for place in (60, 200):
        rising[place:place + 30] = np.tile([0, 1, 1], 10)
    counts = engine.characterize(stream(rising, rising, length), length, 0)
    assert counts["rising"].first == 60


def test_garbled_stream_is_refused():
    with pytest.raises(ValueError):
        engine.characterize(np.zeros(999), 500, 10)
    with pytest.raises(ValueError):
        engine.characterize(np.zeros(1000), 500, 500)
    with pytest.raises(ValueError):
        engine.characterize([], 500, 10)


PHASES = [step / 10 for step in range(10)]
STATES = (0.0, 0.3, -0.4)


def garbled_streams(bits, length):
    """Bit-level garbles of one capture, each with the reference of what the engine must report."""
    rng = np.random.default_rng(1)
    flipped = bits.copy()
    flips = rng.choice(len(bits), size=len(bits) // 1000, replace=False)
    flipped[flips] ^= 1
    yield "0.1 % of the bits flipped", flipped, expected(flipped, length)

    # ten bits lost in the falling pass, the stream padded at its end
    slipped = np.concatenate([np.delete(bits, np.arange(length + 60000, length + 60010)), bits[-10:]])
    yield "10-bit slip", slipped, expected(slipped, length)

    swapped = np.concatenate([bits[length:], bits[:length]])
    yield "passes swapped", swapped, expected(swapped, length)

    truncated = bits[:length + length // 2]
    reference = expected(bits, length, passes=("rising",))
    reference.update(done=0, failed=0)
    yield "truncated in the falling pass", truncated, reference


def hand_streams():
    """Short streams that reach the ends of the engine's sequence."""
    length = 1000
    offset = start_offset(length)
    deep = np.ones(length, dtype=np.int8)
    deep[offset:offset + 200] = 0
    yield "return inside the end window", stream(deep, 1 - deep, length), length

    closed = np.zeros(length, dtype=np.int8)
    closed[offset + 200:offset + 380] = 1
    yield "no return before the end window closes", stream(closed, 1 - closed, length), length

    late = closed.copy()
    late[offset + 420:] = 1
    yield "return after the end window closes", stream(late, 1 - late, length), length

    short = 520
    offset = start_offset(short)
    past = np.ones(short, dtype=np.int8)
    past[offset:offset + 200] = 0
    yield "end window past the ramp", stream(past, 1 - past, short), short

    alternating = np.tile([0, 1], 200)
    yield "count that never arms", stream(alternating, alternating, 400), 400


def engine_cases(length=2 ** 17):
    """Every stream that the RTL engine must count as the reference does, in a fixed order."""
    cases = []
    for phase in PHASES:
        for state in STATES:
            bits = trim.model_ramp_bits(trim.REFERENCE, length, phase, state)
            cases.append((f"phase {phase:.1f} state {state:+.1f}", bits, length, expected(bits, length)))
    for name, bits, reference in garbled_streams(trim.model_ramp_bits(trim.REFERENCE, length), length):
        cases.append((name, bits, length, reference))
    for name, bits, short in hand_streams():
        cases.append((name, bits, short, expected(bits, short)))
    return cases


# The streams are shared among this many simulations, which the test runner's workers take
# side by side; together they hold every case.
ENGINE_SHARES = 8


@pytest.mark.parametrize("share", range(ENGINE_SHARES))
def test_engine_against_reference_in_cocotb(tmp_path, monkeypatch, share):
    cases = engine_cases()[share::ENGINE_SHARES]
    assert cases, f"share {share} holds no stream"
    run_cocotb(cases, tmp_path, monkeypatch)
