"""Parser of the logic's OpenROAD reports, on excerpts of known answer."""

import pathlib
import shutil
import subprocess
import sys
import tomllib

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

def test_slack_of_each_corner():
    timed, scale = report.corner_slacks(text("flow_corners_good.rpt"))
    assert sorted(timed) == ["fast", "slow"]
    assert timed["slow"] == pytest.approx((0.8124410, 0.0312250))
    assert timed["fast"] == pytest.approx((2.1059, 0.0240175))
    assert scale == pytest.approx(1e-3)


def test_corner_order_does_not_matter():
    lines = text("flow_corners_good.rpt").splitlines()
    swapped = "\n".join(lines[:1] + lines[3:] + lines[1:3]) + "\n"
    assert report.corner_slacks(swapped) == report.corner_slacks(text("flow_corners_good.rpt"))


def test_negative_slack_keeps_its_sign():
    timed, _ = report.corner_slacks(text("flow_corners_negative.rpt"))
    assert timed["slow"][0] == pytest.approx(-0.0375)
    assert timed["fast"][1] == pytest.approx(-0.0025)


def test_one_corner_is_read():
    timed, _ = report.corner_slacks(text("flow_corners_one_corner.rpt"))
    assert list(timed) == ["fast"]


def test_half_a_corner_fails():
    with pytest.raises(report.ReportError, match="no slack for slow min"):
        report.corner_slacks(text("flow_corners_half_corner.rpt"))


def test_no_corner_fails():
    with pytest.raises(report.ReportError, match="no corner"):
        report.corner_slacks("time unit ps\n")


def test_repeated_corner_fails():
    with pytest.raises(report.ReportError, match="second max slack for fast"):
        report.corner_slacks(text("flow_corners_good.rpt") + "corner fast max 12.0\n")


def test_unknown_corner_fails():
    with pytest.raises(report.ReportError, match="unexpected corner typical"):
        report.corner_slacks(text("flow_corners_one_corner.rpt") + "corner typical max 12.0\ncorner typical min 1.0\n")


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


def test_command_takes_the_worse_corner(tmp_path):
    result = run(work_folder(tmp_path, corners="flow_corners_negative.rpt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["setup_slack_ns = -0.0375", "hold_slack_ns = -0.0025"]


def test_command_takes_the_worse_corner_either_way(tmp_path):
    work = work_folder(tmp_path, corners=None)
    corners = work / "reports" / "asap7" / "sl_logic" / "base" / "6_corners.rpt"
    corners.write_text("time unit ps\ncorner slow max 900.0\ncorner slow min 10.0\n"
                       "corner fast max 800.0\ncorner fast min 30.0\n")
    result = run(work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["setup_slack_ns = 0.8000", "hold_slack_ns = 0.0100"]


def test_command_on_one_corner_prints_no_slack(tmp_path):
    result = run(work_folder(tmp_path, corners="flow_corners_one_corner.rpt"))
    # the sign-off fails setup_slack and hold_slack when their lines are missing
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "derate_pct = 5.00",
        "route_violations = 0",
        "ring_period_ns = 1.0000",
        "ref_period_ns = 4.0000",
    ]
    assert "did not time corner slow" in result.stderr


def test_one_corner_gives_no_slack_figure(tmp_path):
    result = report.figures(work_folder(tmp_path, corners="flow_corners_one_corner.rpt"))
    assert result["untimed"] == ["slow"]
    assert "setup_slack_ns" not in result and "hold_slack_ns" not in result
    assert result["derate_pct"] == pytest.approx(5.0)


def test_command_on_one_corner_still_fails_on_a_garbled_constraint(tmp_path):
    result = run(work_folder(tmp_path, corners="flow_corners_one_corner.rpt", constraint="flow_final_no_late.sdc"))
    assert result.returncode != 0
    assert "no early and late derate" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_half_a_corner(tmp_path):
    result = run(work_folder(tmp_path, corners="flow_corners_half_corner.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_a_garbled_corner_report(tmp_path):
    result = run(work_folder(tmp_path, corners="flow_corners_garbled.rpt"))
    assert result.returncode != 0
    assert "line 3" in result.stderr
    assert result.stdout == ""


def test_command_fails_without_a_corner_report(tmp_path):
    result = run(work_folder(tmp_path, corners=None))
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert result.stdout == ""


# planted fault

def fault_row():
    config = tomllib.loads((ROOT / "signoff" / "scilane.toml").read_text())
    fault = next(entry for entry in config["fault"] if entry["name"] == "flow_one_corner")
    check, _, row = fault["fails"].partition(":")
    limits = tomllib.loads((ROOT / "signoff" / "scilane.limits.toml").read_text())
    spec = next(entry for entry in limits["spec"] if entry["name"] == row)
    return check, fault["patch"], spec["figure"]


def test_fault_patch_leaves_only_the_fast_corner(tmp_path):
    _, patch, _ = fault_row()
    text = (ROOT / patch).read_text()
    assert "deliberate test bug" in text.split("\n")[0].lower()
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    corners = [line.split("=", 1)[1].split() for line in (tmp_path / "flow" / "config.mk").read_text().splitlines()
               if line.startswith("export CORNERS ")]
    assert corners == [["fast"]]


def test_fault_row_is_printed_only_with_both_corners(tmp_path):
    check, _, figure = fault_row()
    bench, _, name = figure.partition(".")
    assert (check, bench) == ("spec", "flow")
    names = [line.split(" = ")[0] for line in run(work_folder(tmp_path / "good")).stdout.splitlines()]
    assert name in names
    one = run(work_folder(tmp_path / "one", corners="flow_corners_one_corner.rpt"))
    assert one.returncode == 0 and name not in [line.split(" = ")[0] for line in one.stdout.splitlines()]
