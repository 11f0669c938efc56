"""Parser of the logic's OpenROAD reports, on excerpts of known answer."""

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, corners="flow_corners_good.rpt", constraint="flow_final.sdc",
                route="flow_route_drc_clean.rpt", log="flow_route_clean.log"):
    reports = tmp_path / "reports" / "asap7" / "sl_logic" / "base"
    logs = tmp_path / "logs" / "asap7" / "sl_logic" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((corners, reports, "6_corners.rpt"), (constraint, reports, "6_final.sdc"),
                                 (route, reports, "5_route_drc.rpt"), (log, logs, "5_2_route.log")):
        if name:
            shutil.copy(CASES / name, folder / target)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(work)],
                          capture_output=True, text=True)


# corner slacks

def test_worst_slack_over_both_corners():
    setup, hold, scale = report.corner_slacks(text("flow_corners_good.rpt"))
    assert setup == pytest.approx(0.8124410)
    assert hold == pytest.approx(0.0240175)
    assert scale == pytest.approx(1e-3)


def test_negative_slack_keeps_its_sign():
    setup, hold, _ = report.corner_slacks(text("flow_corners_negative.rpt"))
    assert setup == pytest.approx(-0.0375)
    assert hold == pytest.approx(-0.0025)


def test_one_corner_fails():
    with pytest.raises(report.ReportError, match="slow max, slow min"):
        report.corner_slacks(text("flow_corners_one_corner.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError, match="line 3"):
        report.corner_slacks(text("flow_corners_garbled.rpt"))


def test_unconstrained_corner_fails():
    with pytest.raises(report.ReportError, match="no finite value"):
        report.corner_slacks(text("flow_corners_unconstrained.rpt"))


def test_unknown_line_fails():
    with pytest.raises(report.ReportError, match="unparsed"):
        report.corner_slacks(text("flow_corners_good.rpt") + "worst slack 12.0\n")


# constraint as written back

def test_periods_and_derate():
    figures = report.constraint_figures(text("flow_final.sdc"), 1e-3)
    assert figures["ref_period_ns"] == pytest.approx(4.0)
    assert figures["ring_period_ns"] == pytest.approx(1.0)
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_derate_is_the_smaller_side():
    figures = report.constraint_figures(text("flow_final_narrow.sdc"), 1e-3)
    assert figures["derate_pct"] == pytest.approx(2.0)


def test_swapped_derate_fails():
    with pytest.raises(report.ReportError, match="early derate 1.05"):
        report.constraint_figures(text("flow_final_swapped.sdc"), 1e-3)


def test_missing_late_derate_fails():
    with pytest.raises(report.ReportError, match="no early and late derate"):
        report.constraint_figures(text("flow_final_no_late.sdc"), 1e-3)


def test_missing_ring_clock_fails():
    with pytest.raises(report.ReportError, match="no clock presc_q"):
        report.constraint_figures(text("flow_final_no_ring.sdc"), 1e-3)


def test_garbled_clock_fails():
    garbled = text("flow_final.sdc").replace("-period 1000.0000", "-period 1O00.0000")
    with pytest.raises(report.ReportError, match="not a number"):
        report.constraint_figures(garbled, 1e-3)


# detailed router

def test_clean_route():
    assert report.route_violations(text("flow_route_drc_clean.rpt")) == 0
    assert report.route_log_violations(text("flow_route_clean.log")) == 0


def test_route_violations_counted():
    assert report.route_violations(text("flow_route_drc_two.rpt")) == 2
    assert report.route_log_violations(text("flow_route_two.log")) == 2


def test_garbled_route_report_fails():
    garbled = text("flow_route_drc_two.rpt") + "@@ truncated\n"
    with pytest.raises(report.ReportError, match="unparsed"):
        report.route_violations(garbled)


def test_route_log_without_count_fails():
    with pytest.raises(report.ReportError, match="no violation count"):
        report.route_log_violations("[INFO DRT-0194] Start detail routing.\n")


# whole command

def test_command_prints_bare_names(tmp_path):
    result = run(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 0.8124",
        "hold_slack_ns = 0.0240",
        "derate_pct = 5.00",
        "route_violations = 0",
        "ring_period_ns = 1.0000",
        "ref_period_ns = 4.0000",
    ]


def test_command_fails_on_a_missing_report(tmp_path):
    result = run(work_folder(tmp_path, route=None))
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert result.stdout == ""


def test_command_fails_when_report_and_log_disagree(tmp_path):
    result = run(work_folder(tmp_path, log="flow_route_two.log"))
    assert result.returncode != 0
    assert "lists 0 violations and the router's log 2" in result.stderr


def test_command_fails_on_one_corner(tmp_path):
    result = run(work_folder(tmp_path, corners="flow_corners_one_corner.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""
