"""The logic around the loop model from power-up, on a hand-built loop with known answers."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import power_up  # noqa: E402

CASES = ROOT / "tests" / "cases"
LINEAR = CASES / "logic_loop_linear.json"
COUNT_HZ = 250e6 / 8  # one count of the 64-cycle gate of the ring divided by 8


def loop():
    return json.loads(LINEAR.read_text())


def test_levels_are_the_bias_fit_and_need_vtop():
    params = loop()
    assert power_up.levels(params) == (0.20, 0.44, 0.55)
    del params["bias"]["vtop"]
    with pytest.raises(ValueError):
        power_up.levels(params)


@pytest.mark.parametrize("change", [
    lambda p: p["bias"].pop("vlo"),
    lambda p: p["bias"].update(vhi=0.1),
    lambda p: p["bias"].update(vtop="high"),
    lambda p: p.update(window=[0.5, 0.2]),
    lambda p: p["ring"]["coef"].pop("5"),
])
def test_garbled_loops_fail(change):
    params = loop()
    change(params)
    with pytest.raises(ValueError):
        power_up.include_text(params)


def test_include_carries_the_levels():
    text = power_up.include_text(loop())
    assert "`define SL_BIAS_VTOP 5.50000000000000044e-01" in text
    assert "`define SL_PRESET_DRIVE_A 1.49999999999999987e-04" in text


def test_log_reading():
    checks, results, done, timeout = power_up.parse(
        "case x\nresult band = 2\ncheck lock ok\ncheck window FAIL vctrl 0.6 V\ndone\n")
    assert checks == [("lock", True, ""), ("window", False, "vctrl 0.6 V")]
    assert results == {"band": 2.0} and done and not timeout
    with pytest.raises(power_up.BenchError):
        power_up.parse("result band = x\n")
    assert power_up.parse("timeout after 9 reference cycles\n")[3]


def test_missing_parameters_fail(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", "bias": ')
    with pytest.raises(ValueError):
        power_up.lock_times(broken, tmp_path / "run")


def test_power_up_locks_in_the_expected_band(tmp_path):
    # Band b runs at 2.55 GHz + b x 0.4 GHz + 2 GHz/V x vctrl, so at vlo = 0.2 V the search keeps band 0
    # for 3.0 GHz (2.95 GHz, 1.6 counts below) and band 2 for 4.0 GHz (3.75 GHz, 8 counts below).
    params = loop()
    compiled = power_up.compile_bench(params, tmp_path)
    for n, band, v_lock in ((12, 0, 0.225), (16, 2, 0.325)):
        checks, results, _ = power_up.run_case(compiled, tmp_path, name="known", kind="lock", n=n, f_ref=250e6,
                                               lock_us=4.0, watch=256)
        assert all(ok for _, ok, _ in checks), checks
        assert results["band"] == band
        # span from vlo to vhi is 0.24 V x 2 GHz/V, 15.4 counts, so icp = 16 x 22.19 / span at N = 16
        span = 0.24 * 2e9 / COUNT_HZ
        assert abs(results["icp"] - n * 355 / 16 / span) <= 2
        assert results["lock_us"] < 4.0
        assert abs(results["vctrl_max"] - v_lock) < 0.01 and abs(results["vctrl_min"] - v_lock) < 0.01
