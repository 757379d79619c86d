import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import script_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

flow_figures, SCRIPT = script_module.load("flow_figures")


def slacks(name):
    return flow_figures.worst_slacks(flow_figures.corner_slacks(CASES / name))


def violations(metrics, drc):
    return flow_figures.route_violations(CASES / metrics, CASES / drc)


def work_home(tmp_path, corners="corners_known.rpt", metrics="route_clean.json", drc="route_clean.rpt"):
    reports = tmp_path / "reports" / flow_figures.STAGES
    logs = tmp_path / "logs" / flow_figures.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def test_known_run_from_command_line(tmp_path):
    result = run(work_home(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 0.1507",
        "hold_slack_ns = 0.1272",
        "route_violations = 0",
    ]


def test_each_corner_and_check_keeps_its_worst_group():
    table = flow_figures.corner_slacks(CASES / "corners_known.rpt")
    assert table == {
        ("slow", "setup"): 0.1507,
        ("slow", "hold"): 0.2257,
        ("fast", "setup"): 1.4377,
        ("fast", "hold"): 0.1272,
    }


# setup is worst at the slow corner and hold at the fast one, so each file
# has one worst in the corner read first and one in the corner read second
@pytest.mark.parametrize("name", ["corners_known.rpt", "corners_fast_first.rpt"])
def test_worst_of_two_corners_in_either_order(name):
    assert slacks(name) == {"setup": 0.1507, "hold": 0.1272}


def test_negative_slack_is_kept():
    table = flow_figures.corner_slacks(CASES / "corners_known.rpt")
    table["fast", "hold"] = -0.0312
    assert flow_figures.worst_slacks(table)["hold"] == -0.0312


def test_missing_corner_section_fails():
    with pytest.raises(flow_figures.ReportError, match="no hold slack at the fast corner"):
        slacks("corners_no_fast_hold.rpt")


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.ReportError, match="not a number"):
        slacks("corners_garbled.rpt")


def test_missing_report_fails(tmp_path):
    result = run(work_home(tmp_path, corners=None))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "6_corners.rpt" in result.stderr


def test_route_violations_counted():
    assert violations("route_clean.json", "route_clean.rpt") == 0
    assert violations("route_two.json", "route_two.rpt") == 2


@pytest.mark.parametrize(
    "metrics, drc",
    [
        ("route_no_count.json", "route_clean.rpt"),
        ("route_garbled.json", "route_clean.rpt"),
        ("route_clean.json", "route_two.rpt"),
        ("route_two.json", "route_clean.rpt"),
        ("route_clean.json", "no_such_file.rpt"),
    ],
)
def test_route_count_missing_garbled_or_disagreeing_fails(metrics, drc):
    with pytest.raises(flow_figures.ReportError):
        violations(metrics, drc)


def test_failed_route_prints_nothing(tmp_path):
    result = run(work_home(tmp_path, metrics="route_garbled.json"))
    assert result.returncode != 0
    assert result.stdout == ""
