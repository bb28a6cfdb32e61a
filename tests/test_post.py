import numpy as np
import pytest

from spotsigma import post
from tests.test_logic_log import log_text

HIGH = [1, 1, 0, 1, 1, 0, 1, 0]
LOW = [0, 0, 1, 0, 0, 1, 0, 0]


def write_run(folder, first, second, dvbe_first, dvbe_second, mode=1):
    (folder / "run.log").write_text(log_text(mode, first, second))
    time_s = np.arange(0, 20e-6, 10e-9)
    value = np.where(time_s < 7.5e-6, dvbe_first, dvbe_second)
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


def test_mean192_error_both_signs(tmp_path, capsys):
    first = [1, 0] * 48
    second = [1, 1, 1, 0] * 24
    (tmp_path / "run.log").write_text(log_text(0, first, second))
    post.mean192(tmp_path, 0.5)
    assert figures(capsys)["raw_error_fs"] == pytest.approx(0.25)
    post.mean192(tmp_path, -0.5)
    assert figures(capsys)["raw_error_fs"] == pytest.approx(0.75)


def test_mean192_refuses_other_mode_or_length(tmp_path):
    (tmp_path / "run.log").write_text(log_text(1, [1, 0] * 48, [1, 0] * 48))
    with pytest.raises(SystemExit):
        post.mean192(tmp_path, 0.0)
    (tmp_path / "run.log").write_text(log_text(0, [1, 0] * 4, [1, 0] * 4))
    with pytest.raises(SystemExit):
        post.mean192(tmp_path, 0.0)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.monitor(tmp_path)


def test_function_reads_the_settled_sample_not_the_kick(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(1, HIGH, LOW))
    time_s = np.arange(0, 20e-6, 5e-9)
    value = np.where(time_s < 7.5e-6, 0.054, -0.050)
    kicked = (time_s * 1e6) % 1.0 < 0.1
    value = np.where(kicked, value - 0.3, value)
    np.savetxt(tmp_path / "dvbe.txt", np.column_stack([time_s, value]))
    post.function(tmp_path)
    assert figures(capsys)["core_dvbe_fs"] == pytest.approx(0.052, abs=1e-6)
