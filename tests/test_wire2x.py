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


def table_at(corner, base=BASE, wide=WIDE):
    rows = wire2x.read_rows(wire2x.LIMITS, "model", corner)
    table, missing = wire2x.compare(wire2x.read_figures(base), wire2x.read_figures(wide), rows)
    return {entry["figure"]: entry for entry in table}, missing


def test_moves_against_wscale_1():
    table, missing = table_at("tt")
    assert missing == []
    assert sorted(table) == ["bw12_mhz", "bw16_mhz", "fmax_ghz", "fmin_ghz", "lock_us", "overlap_pct",
                             "pm12_deg", "pm16_deg"]
    assert table["bw12_mhz"]["move"] == pytest.approx(3.0)
    assert table["bw12_mhz"]["move_pct"] == pytest.approx(30.0)
    assert table["pm16_deg"]["move"] == pytest.approx(-4.0)
    assert table["pm16_deg"]["move_pct"] == pytest.approx(-6.25)
    assert table["fmin_ghz"]["move"] == pytest.approx(0.5)
    assert table["lock_us"]["move_pct"] == pytest.approx(25.0)
    assert table["fmax_ghz"]["move"] == 0.0


def test_swapped_logs_move_the_other_way():
    table, _ = table_at("tt", base=WIDE, wide=BASE)
    assert table["bw12_mhz"]["move"] == pytest.approx(-3.0)
    assert table["bw12_mhz"]["move_pct"] == pytest.approx(-100 * 3 / 13)
    assert table["pm16_deg"]["move"] == pytest.approx(4.0)


def test_zero_at_wscale_1_has_no_percentage():
    table, missing = wire2x.compare({"lock_us": 0.0}, {"lock_us": 0.5}, [("lock_time", "lock_us", "us")])
    assert missing == []
    assert table[0]["move"] == pytest.approx(0.5) and table[0]["move_pct"] is None


def test_report_prints_moves_and_no_verdict(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(WIDE)]) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert len(lines) == 2 + 8
    assert "fails" not in out and "limit" not in out and "margin" not in out
    fmin = next(line for line in lines if line.startswith("fmin_ghz")).split()
    assert fmin == ["fmin_ghz", "GHz", "2.5", "3", "+0.5", "+20.00"]


def test_row_of_another_corner_is_left_out():
    table, missing = table_at("tt", base=CASES / "wire2x_base_ss.log", wide=CASES / "wire2x_wide_ss.log")
    assert "rj_ps" not in table and missing == []
    table, missing = table_at("ss", base=CASES / "wire2x_base_ss.log", wide=CASES / "wire2x_wide_ss.log")
    assert table["rj_ps"]["move"] == pytest.approx(0.14)


def test_row_printed_by_neither_log_fails(capsys):
    assert wire2x.main(["--corner", "ss", str(BASE), str(WIDE)]) == 1
    captured = capsys.readouterr()
    assert "rj_ps (row rj) is missing from the wscale = 1 and wscale = 2 log" in captured.err
    assert any(line.startswith("bw12_mhz") for line in captured.out.splitlines())


def test_missing_figure_fails(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(CASES / "wire2x_missing.log")]) == 1
    captured = capsys.readouterr()
    assert "bw16_mhz (row bw_n16) is missing from the wscale = 2 log" in captured.err
    assert not any(line.startswith("bw16_mhz") for line in captured.out.splitlines())


def test_garbled_line_fails(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(CASES / "wire2x_garbled.log")]) == 1
    captured = capsys.readouterr()
    assert "overlap_pct is not a number" in captured.err
    assert captured.out == ""


def test_absent_log_fails(capsys):
    assert wire2x.main(["--corner", "tt", str(BASE), str(CASES / "no_such.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert wire2x.main(["--corner", "tt", "--bench", "nobench", str(BASE), str(WIDE)]) == 1
    assert "no row" in capsys.readouterr().err
