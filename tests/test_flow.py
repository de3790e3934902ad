import json
import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["flow_slack.rpt", "flow_slack_reordered.rpt"])
def test_worst_of_both_corners(name):
    # setup is worse at slow, hold at fast, in either order of the lines
    slack = flow.corner_slack(CASES / name)
    assert flow.worst(slack, "setup") == pytest.approx(975.6525)
    assert flow.worst(slack, "hold") == pytest.approx(0.0687)


def test_worst_follows_the_corner():
    slack = flow.corner_slack(CASES / "flow_slack_other_corners.rpt")
    assert flow.worst(slack, "setup") == pytest.approx(974.2210)
    assert flow.worst(slack, "hold") == pytest.approx(0.0415)


@pytest.mark.parametrize("name", ["flow_slack_missing_corner.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_untimed.rpt", "no_such_report.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(FlowError):
        flow.corner_slack(CASES / name)


@pytest.mark.parametrize("text", [
    "slow setup 975.6525\nslow hold 0.1711\nfast setup 976.1940\nfast hold nan\n",
    "slow setup 975.6525\nslow hold 0.1711\nslow hold 0.2\nfast setup 976.1940\nfast hold 0.0687\n",
    "slow setup 975.6525\nslow hold 0.1711\ntypical setup 976.1940\nfast setup 976.1940\nfast hold 0.0687\n",
    "slow setup 975.6525 ns\nslow hold 0.1711\nfast setup 976.1940\nfast hold 0.0687\n",
    "",
])
def test_odd_slack_lines_fail(tmp_path, text):
    report = tmp_path / "slack.rpt"
    report.write_text(text)
    with pytest.raises(FlowError):
        flow.corner_slack(report)


def test_metrics_agree_with_the_corners():
    slack = flow.corner_slack(CASES / "flow_slack.rpt")
    metrics = json.loads((CASES / "flow_metrics.json").read_text())
    flow.check_agreement(slack, metrics, "flow_metrics.json")


def test_metrics_from_another_run_fail():
    slack = flow.corner_slack(CASES / "flow_slack_other_corners.rpt")
    metrics = json.loads((CASES / "flow_metrics.json").read_text())
    with pytest.raises(FlowError):
        flow.check_agreement(slack, metrics, "flow_metrics.json")


def test_metrics_without_hold_fail():
    slack = flow.corner_slack(CASES / "flow_slack.rpt")
    metrics = json.loads((CASES / "flow_metrics.json").read_text())
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(FlowError):
        flow.check_agreement(slack, metrics, "flow_metrics.json")


def test_route_violations_counted():
    assert flow.route_violations(CASES / "flow_route.json", CASES / "flow_route_drc.rpt") == 2


def test_clean_route(tmp_path):
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    (tmp_path / "drc.rpt").write_text("")
    assert flow.route_violations(tmp_path / "route.json", tmp_path / "drc.rpt") == 0


def test_route_count_against_an_empty_report_fails(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "flow_route.json", tmp_path / "drc.rpt")


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_garbled.json", "flow_route_drc.rpt"),
    ("flow_metrics.json", "flow_route_drc.rpt"),
    ("no_such_metrics.json", "flow_route_drc.rpt"),
    ("flow_route.json", "no_such_report.rpt"),
    ("flow_slack.rpt", "flow_route_drc.rpt"),
])
def test_bad_route_files_fail(metrics, report):
    with pytest.raises(FlowError):
        flow.route_violations(CASES / metrics, CASES / report)


def test_derates_found():
    flow.check_derates(CASES / "flow_final.sdc")


@pytest.mark.parametrize("name", ["flow_final_late_only.sdc", "no_such_constraints.sdc"])
def test_missing_derate_fails(name):
    with pytest.raises(FlowError):
        flow.check_derates(CASES / name)


def test_whole_run_read(tmp_path):
    base = ("ihp-sg13g2", "sequencer", "base")
    logs = tmp_path.joinpath("logs", *base)
    reports = tmp_path.joinpath("reports", *base)
    results = tmp_path.joinpath("results", *base)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack_reordered.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    assert flow.figures(tmp_path) == (pytest.approx(975.6525), pytest.approx(0.0687), 2)

    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_failed_flow_is_reported(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo 'make: *** [do-5_2_route] Error 1'\nexit 2\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(FlowError, match="exit 2"):
        flow.run_flow(tmp_path / "work")
