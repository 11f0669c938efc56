"""Case lists and figure totals of the logic bench, on the linear test loop."""

import json
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import logic_bench  # noqa: E402

LINEAR = ROOT / "tests" / "cases" / "logic_loop_linear.json"


def loop():
    return json.loads(LINEAR.read_text())


def by_name(cases):
    return {case["name"]: case for case in cases}


def test_placements_across_a_band_step():
    # at vlo = 0.2 V band b runs at 2.95 + 0.4 b GHz, so 4.0 GHz sits in band 2 and 3.0 GHz in band 0
    cases = by_name(logic_bench.cases_for("ss", loop()))
    assert cases["ss_n16_band2_edge"]["f_ref"] == pytest.approx(3.75e9 / 16)
    assert cases["ss_n16_band2_step0.70"]["f_ref"] == pytest.approx((3.75e9 + 0.7 * 0.4e9) / 16)
    assert cases["ss_n12_band0_step0.95"]["f_ref"] == pytest.approx((2.95e9 + 0.95 * 0.4e9) / 12)
    # vtop = 0.55 V puts the top band at 6.45 GHz
    assert cases["ss_n16_above_band7"]["f_ref"] == pytest.approx(1.03 * 6.45e9 / 16)
    assert cases["ss_n16_above_band7"]["kind"] == "fail"
    assert len(cases) == 2 * 7 + 1


def test_typical_loop_adds_the_monitor_cases():
    cases = by_name(logic_bench.cases_for("tt", loop()))
    detect = [case for case in cases.values() if case["kind"] == "detect"]
    # every accumulator value of the lock rule, both signs (five at N = 12, three at N = 16), and the
    # two starts a count from the flag over all eight prescaler phases at each N
    assert len(detect) == 2 * (5 + 3) + 2 * 2 * 7
    assert {case["presc_start"] for case in detect if case["acc"] == 2 and case["sign"] == 1} == set(range(8))
    assert {case["acc"] for case in detect if case["n"] == 16} == {-2, 0, 2}
    assert cases["tt_n16_quiet"]["watch"] == 10000
    assert cases["tt_n12_band0_below"]["f_ref"] == pytest.approx((2.95e9 - 0.2e9) / 12)
    assert cases["tt_n16_sampler_plus10ps"]["bit"] == 1 and cases["tt_n16_sampler_minus10ps"]["bit"] == 0


def test_a_loop_without_bands_fails():
    params = loop()
    params["ring"]["bands"] = {}
    with pytest.raises(ValueError):
        logic_bench.cases_for("tt", params)


# figure totals

PASS = [("lock", True, "")]
MISS = [("lock", False, "no lock by 20.00 us")]


def lock_case(name, flags=0, watched=128):
    return dict(name=name, kind="lock"), PASS, {"lock_us": 1.5, "false_flags": flags, "locked_cycles": watched}


def detect_case(name, cycles=None):
    if cycles is None:
        return dict(name=name, kind="detect"), MISS, {}
    return dict(name=name, kind="detect"), PASS + [("detect", cycles <= 256, "")], {"detect_cycles": cycles}


@pytest.mark.parametrize("reverse", [False, True])
def test_totals_take_the_slowest_detect(reverse):
    outcomes = [lock_case("a", flags=1, watched=100), detect_case("b", 97), detect_case("c", 212),
                lock_case("d", watched=10000)]
    if reverse:
        outcomes.reverse()
    failed, figures = logic_bench.totals(outcomes, x_outputs=0)
    assert failed == []
    assert figures == {"failures": 0, "cases": 4, "detect_cycles": 212, "false_flags": 1,
                       "locked_cycles": 10100, "x_outputs": 0}


@pytest.mark.parametrize("reverse", [False, True])
def test_detect_case_without_a_figure_fails_the_totals(reverse):
    outcomes = [detect_case("fast", 40), detect_case("never_locked"), lock_case("quiet")]
    if reverse:
        outcomes.reverse()
    failed, figures = logic_bench.totals(outcomes, x_outputs=0)
    assert failed == ["never_locked"]
    assert figures["failures"] == 1 and figures["cases"] == 3
    assert figures["detect_cycles"] == math.inf
    lines, unmeasured = logic_bench.figure_lines(figures)
    assert unmeasured == ["detect_cycles"]
    assert not any(line.startswith("detect_cycles") for line in lines)
    assert "failures = 1" in lines and "cases = 3" in lines


def test_detect_case_without_a_figure_fails_even_with_passing_checks():
    case, _, results = detect_case("odd")
    failed, figures = logic_bench.totals([(case, PASS, results)], x_outputs=0)
    assert failed == ["odd"] and figures["detect_cycles"] == math.inf


def test_slow_detect_is_printed_as_measured():
    failed, figures = logic_bench.totals([detect_case("slow", 1024), detect_case("fast", 12)], x_outputs=2)
    assert failed == ["slow"]
    lines, unmeasured = logic_bench.figure_lines(figures)
    assert unmeasured == []
    assert lines == ["failures = 1", "cases = 2", "detect_cycles = 1024", "false_flags = 0", "locked_cycles = 0",
                     "x_outputs = 2"]


def test_case_without_checks_fails():
    failed, _ = logic_bench.totals([(dict(name="empty", kind="lock"), [], {})], x_outputs=0)
    assert failed == ["empty"]


def test_no_detect_case_leaves_the_figure_unmeasured():
    _, figures = logic_bench.totals([lock_case("only")], x_outputs=0)
    assert figures["detect_cycles"] is None
    assert logic_bench.figure_lines(figures)[1] == ["detect_cycles"]


# reset test as read by the bench

@pytest.mark.parametrize("stdout, code, count", [("logic.x_outputs = 0\n", 0, 0), ("logic.x_outputs = 3\n", 1, 3)])
def test_reset_count_is_read(monkeypatch, stdout, code, count):
    monkeypatch.setattr(logic_bench.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, code, stdout, ""))
    assert logic_bench.reset_test() == count


@pytest.mark.parametrize("stdout, code", [("logic.x_outputs = 3\n", 0), ("logic.x_outputs = 0\n", 1),
                                          ("logic.x_outputs = three\n", 1), ("", 0)])
def test_reset_test_that_did_not_run_fails(monkeypatch, stdout, code):
    monkeypatch.setattr(logic_bench.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, code, stdout, ""))
    with pytest.raises(logic_bench.power_up.BenchError, match="did not run"):
        logic_bench.reset_test()
