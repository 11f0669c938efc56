"""The wscale comparison of benches/wire2x.py on logs with known answers."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wire2x  # noqa: E402

CASES = ROOT / "tests" / "cases"
BASE = CASES / "wire2x_base.log"
WIDE = CASES / "wire2x_wide.log"


def table_at(corner, wide=WIDE):
    rows = wire2x.read_limits(wire2x.LIMITS, "model", corner)
    table, absent = wire2x.compare(wire2x.read_figures(BASE), wire2x.read_figures(wide), rows)
    return {entry["figure"]: entry for entry in table}, absent


def test_margins_and_moves():
    table, absent = table_at("tt")
    assert absent == []
    assert sorted(table) == ["bw12_mhz", "bw16_mhz", "fmax_ghz", "fmin_ghz", "lock_us", "overlap_pct",
                             "pm12_deg", "pm16_deg"]

    # a two-sided row takes the nearer limit
    assert table["bw12_mhz"]["base_margin"] == pytest.approx(4.0)
    assert table["bw12_mhz"]["wide_margin"] == pytest.approx(1.0)
    assert table["bw12_mhz"]["move"] == pytest.approx(-3.0)

    assert table["pm16_deg"]["move"] == pytest.approx(-4.0)
    assert table["lock_us"]["wide_margin"] == pytest.approx(1.5)
    assert table["fmax_ghz"]["move"] == 0.0

    # past a maximum is a negative margin
    assert table["fmin_ghz"]["wide_margin"] == pytest.approx(-0.1)


def test_row_limited_to_another_corner_is_left_out():
    table, absent = table_at("ss")
    assert "rj_ps" not in table
    assert absent == ["rj_ps"]


def test_report_flags_the_failing_row(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(WIDE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    failing = [line for line in lines if line.endswith("fails")]
    assert len(failing) == 1 and failing[0].startswith("fmin_ghz")


def test_missing_figure_is_an_error(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(CASES / "wire2x_missing.log")]) == 1
    assert "bw16_mhz" in capsys.readouterr().err


def test_garbled_line_is_an_error(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(CASES / "wire2x_garbled.log")]) == 1
    assert "overlap_pct is not a number" in capsys.readouterr().err


def test_absent_log_is_an_error(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(CASES / "no_such.log")]) == 1
    assert "cannot read" in capsys.readouterr().err
