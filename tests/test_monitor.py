import pytest

from spotsigma import logic_log, monitor, spice
from tests import spice_fakes
from tests.test_logic_log import log_text

ONES = [1] * 8
ZEROS = [0] * 8


@pytest.mark.parametrize("first, second, expected", [(ONES, ONES, 1.0), (ZEROS, ZEROS, -1.0),
                                                     (ONES, ZEROS, 0.0), (ZEROS, ONES, 0.0)])
def test_code_known_answers(first, second, expected):
    assert monitor.code(log_text(monitor.MODE, first, second)) == pytest.approx(expected)


def test_code_of_another_mode_is_refused():
    with pytest.raises(monitor.MonitorError, match="mode 1"):
        monitor.code(log_text(1, ONES, ONES))


def test_code_of_a_garbled_log_fails():
    with pytest.raises(logic_log.LogError):
        monitor.code("logic_result mode=2 half=eight\n")


def signoff_environment(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def fake_runs(monkeypatch, outcomes):
    """A run that ends writes the log of the bits that its outcome names."""
    def answer(folder, name, bits):
        (folder / f"{name}.log").write_text(log_text(monitor.MODE, *bits))
        return {"mon_n_v": 0.52}
    return spice_fakes.fake_runs(monkeypatch, outcomes, answer)


def test_a_stopped_run_is_repeated_on_the_next_time_grid(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    calls = fake_runs(monkeypatch, ["monitor: timestep too small", (ONES, ZEROS)])
    monitor.main()
    printed = capsys.readouterr().out
    assert "code = 0.000000" in printed and "monitor_retries = 1" in printed
    assert [name for name, _ in calls] == ["monitor", "monitor_retry1"]
    assert "tran 5n 109u 0 20n" in calls[0][1] and "tran 5n 109u 0 19n" in calls[1][1]


def test_the_retry_reads_its_own_log(monkeypatch, tmp_path, capsys):
    # a first run that wrote a log before it stopped must not give the code
    signoff_environment(monkeypatch, tmp_path)
    (tmp_path / "monitor.log").write_text(log_text(monitor.MODE, ZEROS, ZEROS))
    fake_runs(monkeypatch, ["monitor: timestep too small", (ONES, ONES)])
    monitor.main()
    assert "code = 1.000000" in capsys.readouterr().out


def test_every_time_grid_stopping_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    fake_runs(monkeypatch, ["stop one", "stop two", "stop three"])
    with pytest.raises(spice.SpiceError, match="stop one; stop two; stop three"):
        monitor.main()
