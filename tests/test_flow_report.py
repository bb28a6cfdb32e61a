import shutil
from pathlib import Path

import pytest

from spotsigma import flow_report
from spotsigma.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"

# reports folder name, case file
REPORTS = {
    "6_corners.rpt": "corners.rpt",
    "6_finish.rpt": "finish.rpt",
    "6_drc_count.rpt": "drc_count.rpt",
}


def make_work(root, corners="corners.rpt", design="spot_sigma_seq"):
    reports = root / "reports" / "ihp-sg13g2" / design / "base"
    logs = root / "logs" / "ihp-sg13g2" / design / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, case in REPORTS.items():
        shutil.copy(CASES / case, reports / name)
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    return reports, logs


def test_known_answer(tmp_path):
    make_work(tmp_path)
    result = flow_report.figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(12.3456)
    assert result["hold_slack_ns"] == pytest.approx(0.0832)
    assert result["route_drc_errors"] == 32
    assert result["klayout_drc_errors"] == 256
    # every source counts once, so a dropped or doubled one changes the sum
    assert result["violations"] == 511


def test_corners_in_either_order(tmp_path):
    make_work(tmp_path, corners="corners_fast_first.rpt")
    result = flow_report.figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(12.3456)
    assert result["hold_slack_ns"] == pytest.approx(0.0832)


def test_negative_slack_kept(tmp_path):
    reports, _ = make_work(tmp_path)
    path = reports / "6_corners.rpt"
    path.write_text(path.read_text().replace("\n0.0832\n", "\n-0.0210\n"))
    assert flow_report.figures(tmp_path)["hold_slack_ns"] == pytest.approx(-0.021)


def test_main_prints_figures(tmp_path, capsys):
    make_work(tmp_path)
    assert flow_report.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 12.3456" in lines
    assert "hold_slack_ns = 0.0832" in lines
    assert "violations = 511" in lines


@pytest.mark.parametrize("name", ["6_corners.rpt", "6_finish.rpt", "6_drc_count.rpt"])
def test_missing_report(tmp_path, name):
    reports, _ = make_work(tmp_path)
    (reports / name).unlink()
    with pytest.raises(FlowReportError, match="missing report"):
        flow_report.figures(tmp_path)


def test_missing_route_metrics(tmp_path):
    _, logs = make_work(tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(FlowReportError):
        flow_report.figures(tmp_path)


def test_main_fails_with_message(tmp_path, capsys):
    reports, _ = make_work(tmp_path)
    (reports / "6_corners.rpt").unlink()
    assert flow_report.main([str(tmp_path)]) == 1
    assert "6_corners.rpt" in capsys.readouterr().err


@pytest.mark.parametrize("title", [
    "finish worst setup slack slow",
    "finish worst hold slack fast",
])
def test_missing_corner_section(tmp_path, title):
    reports, _ = make_work(tmp_path)
    path = reports / "6_corners.rpt"
    path.write_text(path.read_text().replace(title, "finish worst slack"))
    with pytest.raises(FlowReportError, match="no section"):
        flow_report.figures(tmp_path)


@pytest.mark.parametrize("value", ["nan", "INF", "--", "", "1000000000000000019884624838656.0000"])
def test_garbled_or_untimed_slack(tmp_path, value):
    reports, _ = make_work(tmp_path)
    path = reports / "6_corners.rpt"
    path.write_text(path.read_text().replace("\n12.3456\n", f"\n{value}\n"))
    with pytest.raises(FlowReportError):
        flow_report.figures(tmp_path)


def test_conflicting_sections(tmp_path):
    reports, _ = make_work(tmp_path)
    path = reports / "6_corners.rpt"
    path.write_text(path.read_text() + (
        "\n==========\nfinish worst hold slack fast\n----------\n0.5000\n"))
    with pytest.raises(FlowReportError, match="twice"):
        flow_report.figures(tmp_path)


def test_missing_count_section(tmp_path):
    reports, _ = make_work(tmp_path)
    path = reports / "6_finish.rpt"
    path.write_text(path.read_text().replace("finish max_cap_violation_count", "finish max_cap"))
    with pytest.raises(FlowReportError, match="no section"):
        flow_report.figures(tmp_path)


def test_garbled_count(tmp_path):
    reports, _ = make_work(tmp_path)
    path = reports / "6_finish.rpt"
    path.write_text(path.read_text().replace("hold violation count 16", "hold violation count x"))
    with pytest.raises(FlowReportError, match="no count"):
        flow_report.figures(tmp_path)


@pytest.mark.parametrize("text", ["{\"detailedroute__route__drc_errors\": 0", "[]",
                                  "{\"detailedroute__route__drc_errors\": \"0\"}"])
def test_garbled_route_metrics(tmp_path, text):
    _, logs = make_work(tmp_path)
    (logs / "5_2_route.json").write_text(text)
    with pytest.raises(FlowReportError):
        flow_report.figures(tmp_path)


def test_route_metric_missing_key(tmp_path):
    _, logs = make_work(tmp_path)
    path = logs / "5_2_route.json"
    path.write_text(path.read_text().replace("__antenna__violating__pins", "__antenna__pins"))
    with pytest.raises(FlowReportError, match="violating__pins"):
        flow_report.figures(tmp_path)


@pytest.mark.parametrize("text", ["", "12 errors", "-1"])
def test_garbled_drc_count(tmp_path, text):
    reports, _ = make_work(tmp_path)
    (reports / "6_drc_count.rpt").write_text(text)
    with pytest.raises(FlowReportError, match="DRC count"):
        flow_report.figures(tmp_path)


def test_two_designs(tmp_path):
    make_work(tmp_path)
    make_work(tmp_path, design="spot_sigma_ctrl")
    with pytest.raises(FlowReportError, match="one design"):
        flow_report.figures(tmp_path)


def test_no_flow_run(tmp_path):
    with pytest.raises(FlowReportError, match="one design"):
        flow_report.figures(tmp_path)
