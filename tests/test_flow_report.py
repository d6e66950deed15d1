"""Tests of the logic flow figures."""

import shutil
from pathlib import Path

import pytest

from funistim import flow_report
from funistim.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, timing="flow_timing.rpt"):
    reports = tmp_path / "reports" / flow_report.STAGE_FOLDER
    logs = tmp_path / "logs" / flow_report.STAGE_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if timing:
        shutil.copy(CASES / timing, tmp_path / "timing.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    return tmp_path


def test_known_timing_report():
    print("slack and power of each corner of a known report")
    corners = flow_report.read_timing(text("flow_timing.rpt"))
    assert corners["slow"]["setup_ns"] == pytest.approx(22.3601)
    assert corners["slow"]["hold_ns"] == pytest.approx(0.1635)
    assert corners["fast"]["hold_ns"] == pytest.approx(0.0957)
    assert corners["typical"]["power_uw"] == pytest.approx(142.38)
    assert flow_report.worst_slack(corners, "setup_ns") == pytest.approx(22.3601)
    assert flow_report.worst_slack(corners, "hold_ns") == pytest.approx(0.0957)


def test_worst_slack_in_both_orders():
    print("the lesser slack wins whichever corner holds it")
    first = {"slow": {"setup_ns": -0.5}, "fast": {"setup_ns": 1.5}}
    second = {"slow": {"setup_ns": 1.5}, "fast": {"setup_ns": -0.5}}
    assert flow_report.worst_slack(first, "setup_ns") == -0.5
    assert flow_report.worst_slack(second, "setup_ns") == -0.5


def test_typical_corner_is_not_timed():
    print("a slack at typical alone does not set the figure")
    corners = {"slow": {"hold_ns": 0.3}, "fast": {"hold_ns": 0.2}, "typical": {"hold_ns": -1.0}}
    assert flow_report.worst_slack(corners, "hold_ns") == 0.2


def test_garbled_or_partial_timing_fails():
    print("a garbled slack line or a missing corner fails")
    with pytest.raises(MeasureError):
        flow_report.read_timing(text("flow_timing_garbled.rpt"))
    corners = flow_report.read_timing(text("flow_timing_no_fast.rpt"))
    with pytest.raises(MeasureError):
        flow_report.worst_slack(corners, "setup_ns")
    with pytest.raises(MeasureError):
        flow_report.read_timing("corner slow\nworst slack max 1.0\n")


def test_route_violations():
    print("routing and antenna counts after the last iteration")
    assert flow_report.route_violations(text("flow_route.log"), "") == 1
    assert flow_report.route_violations(text("flow_route_two.log"), text("flow_route_drc.rpt")) == 3
    with pytest.raises(MeasureError):
        flow_report.route_violations(text("flow_route.log"), text("flow_route_drc.rpt"))
    with pytest.raises(MeasureError):
        flow_report.route_violations("", "")


def test_electrical_violations():
    print("slew, fanout and capacitance counts of the final report")
    assert flow_report.electrical_violations(text("flow_finish.rpt")) == 3
    with pytest.raises(MeasureError):
        flow_report.electrical_violations(text("flow_finish_no_fanout.rpt"))


def test_main_prints_the_figures(tmp_path, capsys):
    print("figures of a whole work folder")
    assert flow_report.main(["flow_report", str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 22.3601" in lines
    assert "hold_slack_ns = 0.0957" in lines
    assert "violations = 4" in lines
    assert "power_uw = 142.38" in lines


def test_main_fails_without_a_report(tmp_path):
    print("a missing timing report fails")
    assert flow_report.main(["flow_report", str(work_folder(tmp_path, timing=None))]) == 1
    assert flow_report.main(["flow_report"]) == 2
