import shutil
from pathlib import Path

import pytest

from measure import flowbench

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_slow_corner_worse_in_setup():
    slacks = flowbench.corner_slacks(text("corners_slow_worse_setup.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(-0.1234)
    assert slacks[("fast", "setup")] == pytest.approx(0.3265)
    assert slacks[("slow", "hold")] == pytest.approx(0.2611)
    assert slacks[("fast", "hold")] == pytest.approx(0.0498)


def test_fast_corner_worse_in_setup():
    slacks = flowbench.corner_slacks(text("corners_fast_worse_setup.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(0.0795)
    assert slacks[("fast", "setup")] == pytest.approx(0.0412)
    assert slacks[("slow", "hold")] == pytest.approx(-0.0311)
    assert slacks[("fast", "hold")] == pytest.approx(0.0498)


def test_violation_that_rounds_to_zero_stays_negative():
    report = text("corners_fast_worse_setup.rpt").replace("-0.0311   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    assert flowbench.corner_slacks(report)[("slow", "hold")] < 0


@pytest.mark.parametrize("name", ["corners_no_path.rpt", "corners_cut.rpt", "corners_garbled.rpt",
                                  "corners_verdict.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(flowbench.FlowError):
        flowbench.corner_slacks(text(name))


def test_router_count():
    assert flowbench.router_violations(text("route_drc_two.rpt"), text("route_two.log")) == 2


def test_clean_router_report_is_empty():
    assert flowbench.router_violations("", text("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("route_drc_two.rpt", "route_clean.log"),
    ("route_drc_garbled.rpt", "route_clean.log"),
    ("route_drc_two.rpt", "route_no_count.log"),
])
def test_bad_router_reports_fail(report, log):
    with pytest.raises(flowbench.FlowError):
        flowbench.router_violations(text(report), text(log))


def test_check_counts():
    assert flowbench.check_counts(text("checks_good.rpt")) == {"placement": 3, "antenna": 1}


@pytest.mark.parametrize("name", ["checks_no_antenna.rpt", "checks_garbled.rpt"])
def test_bad_check_report_fails(name):
    with pytest.raises(flowbench.FlowError):
        flowbench.check_counts(text(name))


def test_antenna_report():
    assert flowbench.antenna_violations(text("antennas_one.rpt"), 1) == 1
    assert flowbench.antenna_violations("", 0) == 0
    with pytest.raises(flowbench.FlowError):
        flowbench.antenna_violations("", 1)


def test_metrics():
    assert flowbench.metrics(text("metrics.json")) == (129, pytest.approx(9434.88))
    for bad in (text("metrics_no_core.json"), "{\"finish__design__instance__count__stdcell\": "):
        with pytest.raises(flowbench.FlowError):
            flowbench.metrics(bad)


def make_run(folder, corners="corners_slow_worse_setup.rpt", drop=None):
    reports = folder / "reports" / "ihp-sg13g2" / "threshold_search" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "threshold_search" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        reports / "5_route_drc.rpt": "route_drc_two.rpt",
        logs / "5_2_route.log": "route_two.log",
        reports / "6_checks.rpt": "checks_good.rpt",
        reports / "6_antennas.rpt": "antennas_one.rpt",
        reports / "6_corners.rpt": corners,
        logs / "6_report.json": "metrics.json",
    }
    for target, source in files.items():
        if target.name != drop:
            shutil.copy(CASES / source, target)


def test_figures_of_a_run(tmp_path):
    make_run(tmp_path)
    values = flowbench.figures(tmp_path)
    assert values["route_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["placement_violations"] == 3
    assert values["violations"] == 6
    assert values["setup_slack_ns"] == pytest.approx(-0.1234)
    assert values["hold_slack_ns"] == pytest.approx(0.0498)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.3265)
    assert values["cells"] == 129


def test_worst_corner_in_both_orders(tmp_path):
    make_run(tmp_path, corners="corners_fast_worse_setup.rpt")
    values = flowbench.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(0.0412)
    assert values["hold_slack_ns"] == pytest.approx(-0.0311)


@pytest.mark.parametrize("drop", ["5_route_drc.rpt", "5_2_route.log", "6_checks.rpt", "6_antennas.rpt",
                                  "6_corners.rpt", "6_report.json"])
def test_missing_report_fails(tmp_path, drop):
    make_run(tmp_path, drop=drop)
    with pytest.raises(flowbench.FlowError):
        flowbench.figures(tmp_path)


def test_printed_names(tmp_path, capsys):
    make_run(tmp_path)
    flowbench.show(flowbench.figures(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "violations = 6"
    assert "setup_slack_ns = -0.1234" in lines
    assert "hold_slack_slow_ns = 0.2611" in lines
