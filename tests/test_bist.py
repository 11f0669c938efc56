"""Judgement of the self-test bench, on the made-up loop."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import bist_bench  # noqa: E402
import power_up  # noqa: E402

CASES = ROOT / "tests" / "cases"


def loop():
    return json.loads((CASES / "logic_loop_linear.json").read_text())


def results():
    _, values, done, _ = power_up.parse((CASES / "bist_linear.log").read_text())
    assert done
    return values


def items(values, sign=1):
    return {name: (ok, figures) for name, ok, figures in bist_bench.judge(loop(), sign, values)}


def test_expected_counts():
    # band b runs at 2.55 + 0.4 b + 2 v GHz, over 32 ns a count
    assert bist_bench.expected_count(loop(), 0, 0.2) == pytest.approx(94.4)
    assert bist_bench.expected_count(loop(), 3, 0.55) == pytest.approx(155.2)


def test_a_clean_run_passes():
    judged = items(results())
    assert len(judged) == 2 * 8 + 5
    assert all(ok for ok, _ in judged.values())
    assert judged["span"][1] == "15 against 15.4 in band 2"


def test_counts_a_band_off_or_doubled_fail():
    values = results()
    values["count_vlo_3"] = values["count_vlo_2"]
    values["count_vtop_5"] *= 2
    judged = items(values)
    assert not judged["band 3 at vlo"][0] and not judged["band 5 at vtop"][0]
    assert sum(not ok for ok, _ in judged.values()) == 2


def test_tolerance_is_one_and_a_half_counts():
    values = results()
    values["count_vlo_4"] = 145.6 + 1.4
    values["count_vtop_4"] = 168.0 - 1.6
    judged = items(values)
    assert judged["band 4 at vlo"][0]
    assert not judged["band 4 at vtop"][0]


def test_levels_swapped_fail():
    values = results()
    values["count_vlo_1"], values["count_vtop_1"] = values["count_vtop_1"], values["count_vlo_1"]
    judged = items(values)
    assert not judged["band 1 at vlo"][0] and not judged["band 1 at vtop"][0]


def test_span_in_half_counts():
    # BIST_SPAN is counted over 128 cycles and the bench prints half of it, so a half count passes
    values = results()
    values["span"] = 16.5
    assert items(values)["span"][0]


def test_span_doubled_or_wrapped_fails():
    # 128-cycle spans left undivided, or wrapped in the 10-bit field
    for span in (30, 31, (1024 - 31) / 2):
        values = results()
        values["span"] = span
        assert not items(values)["span"][0]


def test_sampler_sign_in_both_directions():
    values = results()
    assert items(values, sign=1)["sampler sign"][0]
    assert not items(values, sign=0)["sampler sign"][0]
    values["sign"] = 0
    assert items(values, sign=0)["sampler sign"][0]
    assert not items(values, sign=1)["sampler sign"][0]


def test_lock_and_forced_loss():
    values = results()
    values["held"] = 0
    values["flagged"] = 0
    judged = items(values)
    assert not judged["lock"][0]
    assert judged["forced loss of lock"] == (False, "not flagged")
    # without lock the sampler's sign is not read, even where it matches
    values["sign"] = 0
    assert items(values, sign=0)["sampler sign"] == (False, "not read, no lock")


def test_worst_count_error_in_both_orders():
    values = results()
    values["count_vlo_0"] = 94.4 + 1.2
    values["count_vtop_7"] = 206.4 - 0.9
    assert bist_bench.count_error(loop(), values) == pytest.approx(1.2)
    values["count_vlo_0"] = 94.4 + 0.9
    values["count_vtop_7"] = 206.4 - 1.2
    assert bist_bench.count_error(loop(), values) == pytest.approx(1.2)


def test_missing_results_fail():
    values = results()
    del values["count_vtop_5"]
    del values["flagged"]
    judged = items(values)
    assert judged["band 5 at vtop"] == (False, "no result count_vtop_5")
    assert not judged["forced loss of lock"][0]
    assert sum(not ok for ok, _ in judged.values()) == 2


def test_unfinished_self_test_fails():
    values = results()
    values["finished"] = 0
    assert not items(values)["self-test done"][0]


def test_garbled_log_fails():
    with pytest.raises(power_up.BenchError):
        power_up.parse((CASES / "bist_garbled.log").read_text())


def test_a_loop_without_levels_fails():
    params = loop()
    del params["bias"]["vtop"]
    with pytest.raises(ValueError):
        bist_bench.judge(params, 1, results())
