import numpy as np
import pytest

from spotsigma import post
from tests.test_logic_log import log_text

HIGH = [1, 1, 0, 1, 1, 0, 1, 0]
LOW = [0, 0, 1, 0, 0, 1, 0, 0]


# counted from 2.5 us on, so the first half samples at 0.97 to 7.97 us and the second from 8.97 us
START_PS = 2_500_000
STEP_S = 8.5e-6


def write_run(folder, first, second, dvbe_first, dvbe_second, mode=1):
    (folder / "run.log").write_text(log_text(mode, first, second, start_ps=START_PS))
    time_s = np.arange(0, 20e-6, 10e-9)
    value = np.where(time_s < STEP_S, dvbe_first, dvbe_second)
    np.savetxt(folder / "dvbe.txt", np.column_stack([time_s, value]))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_function_reading_against_core(tmp_path, capsys):
    write_run(tmp_path, HIGH, LOW, 0.054, -0.050)
    post.function(tmp_path)
    result = figures(capsys)
    assert result["reading_fs"] == pytest.approx(0.35)
    assert result["core_dvbe_fs"] == pytest.approx(0.052, abs=1e-6)
    assert result["reading_error_fs"] == pytest.approx(0.298, abs=1e-6)


def test_function_fails_without_swap(tmp_path):
    write_run(tmp_path, HIGH, LOW, 0.054, 0.054)
    with pytest.raises(SystemExit):
        post.function(tmp_path)


def test_function_fails_on_missing_trace(tmp_path):
    write_run(tmp_path, HIGH, LOW, 0.054, -0.050)
    (tmp_path / "dvbe.txt").unlink()
    with pytest.raises(SystemExit):
        post.function(tmp_path)


def test_function_fails_on_garbled_trace(tmp_path):
    write_run(tmp_path, HIGH, LOW, 0.054, -0.050)
    (tmp_path / "dvbe.txt").write_text("0 0.05\nnan 0.05\n")
    with pytest.raises(SystemExit):
        post.function(tmp_path)


def test_sampled_mean_takes_the_instant_two_cycles_before_the_count():
    # a step at 9.7 us: the right instants 8.47, 9.47, 10.47, 11.47 us give 0.5,
    # half a cycle late gives 0.75 and a cycle early 0.25
    time_ns = np.arange(0.0, 20000.0, 5.0)
    value = np.where(time_ns < 9700.0, 0.0, 1.0)
    bit_times_ns = [10000.0, 11000.0, 12000.0, 13000.0]
    assert post.sampled_mean(time_ns, value, bit_times_ns) == pytest.approx(0.5)


def test_sampled_mean_refuses_a_trace_that_ends_early():
    time_ns = np.arange(0.0, 10000.0, 5.0)
    with pytest.raises(SystemExit):
        post.sampled_mean(time_ns, np.zeros_like(time_ns), [10000.0, 11000.0, 12000.0])


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.function(tmp_path)


def test_function_reads_the_settled_sample_not_the_kick(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(1, HIGH, LOW, start_ps=START_PS))
    time_s = np.arange(0, 20e-6, 5e-9)
    value = np.where(time_s < STEP_S, 0.054, -0.050)
    kicked = (time_s * 1e6) % 1.0 < 0.1
    value = np.where(kicked, value - 0.3, value)
    np.savetxt(tmp_path / "dvbe.txt", np.column_stack([time_s, value]))
    post.function(tmp_path)
    assert figures(capsys)["core_dvbe_fs"] == pytest.approx(0.052, abs=1e-6)
