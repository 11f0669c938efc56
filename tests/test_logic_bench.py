"""Case lists of the logic bench, on the hand-built loop."""

import json
import pathlib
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
    params["ring"]["coef"] = {}
    with pytest.raises(KeyError):
        logic_bench.cases_for("tt", params)
