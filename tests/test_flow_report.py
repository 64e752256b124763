import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import report as flow_report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def run_report(folder):
    return subprocess.run(
        [sys.executable, "flow/report.py", str(folder)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_clean_run_prints_every_figure():
    done = run_report(CASES / "clean")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 9.2854",
        "hold_slack_ns = 0.1312",
        "power_uw = 9.3271",
        "power_test_uw = 9.3271",
        "power_detector_uw = 9.1617",
        "power_default_activity_uw = 8.945",
        "die_area_um2 = 3731.38",
        "cells = 126",
        "cell_area_um2 = 1597.78",
    ]


def test_worst_slack_is_taken_from_the_slow_corner():
    assert flow_report.worst_slacks(case("timing_slow_worst.rpt")) == (2.5, 0.04)


def test_worst_slack_is_taken_from_the_fast_corner_with_its_sign():
    assert flow_report.worst_slacks(case("timing_fast_worst.rpt")) == (-0.62, -0.015)


@pytest.mark.parametrize("name", ["timing_no_fast.rpt", "timing_no_hold.rpt", "timing_garbled.rpt"])
def test_incomplete_timing_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(case(name))


def test_violations_are_counted():
    assert flow_report.route_violations(case("drc_three.rpt")) == 3


def test_cut_violation_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(case("drc_cut.rpt"))


def test_power_total_is_read_in_uw():
    assert flow_report.total_power_uw(case("clean/sta/power_detector.rpt")) == pytest.approx(9.1617)


@pytest.mark.parametrize("name", ["power_no_total.rpt", "power_garbled.rpt"])
def test_power_without_readable_total_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.total_power_uw(case(name))


def printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_detector_mode_is_taken_when_it_draws_more(tmp_path):
    shutil.copytree(CASES / "clean", tmp_path, dirs_exist_ok=True)
    reports = tmp_path / "sta"
    test, detector = (reports / "power_test.rpt").read_text(), (reports / "power_detector.rpt").read_text()
    (reports / "power_test.rpt").write_text(detector)
    (reports / "power_detector.rpt").write_text(test)
    done = run_report(tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["power_uw"] == "9.3271"
    assert values["power_test_uw"] == "9.1617"
    assert values["power_detector_uw"] == "9.3271"


def test_test_mode_is_taken_when_it_draws_more():
    values = printed(run_report(CASES / "clean").stdout)
    assert values["power_uw"] == values["power_test_uw"] == "9.3271"


@pytest.mark.parametrize("name", ["activity_partial.rpt", "activity_no_detector.rpt", "activity_garbled.rpt"])
def test_incomplete_activity_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.check_activity(case(name))


def test_garbled_mode_report_fails(tmp_path):
    shutil.copytree(CASES / "clean", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "power_garbled.rpt", tmp_path / "sta" / "power_detector.rpt")
    done = run_report(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "detector power report" in done.stderr


@pytest.mark.parametrize("name", ["timing.rpt", "power_test.rpt", "power_detector.rpt", "power_default.rpt",
                                  "activity.rpt", "drc.rpt", "area.rpt"])
def test_missing_report_fails(tmp_path, name):
    shutil.copytree(CASES / "clean", tmp_path, dirs_exist_ok=True)
    (tmp_path / "sta" / name).unlink()
    done = run_report(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert name in done.stderr
