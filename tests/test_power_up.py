"""The logic around the loop model from power-up, on a made-up loop with known answers."""

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loopcalc  # noqa: E402
import power_up  # noqa: E402

CASES = ROOT / "tests" / "cases"
LINEAR = CASES / "logic_loop_linear.json"
COUNT_HZ = 250e6 / 8  # one count of the 64-cycle gate of the ring divided by 8


# The drift table that the known answers below are worked on, held apart from the product's table so
# that a new drift run does not move them
WORKED_DRIFT_GHZ = {
    ("tt", 16): ((4.0636, 4.0746, 4.0573), (4.0166, 4.0373, 4.0319), (4.0126, 4.0386, 4.0428)),
    ("tt", 12): ((3.0650, 3.0293, 2.9705), (3.0612, 3.0347, 2.9882), (3.0799, 3.0603, 3.0253)),
    ("ss", 16): ((4.1416, 4.1992, 4.2255), (4.0609, 4.1279, 4.1657), (4.0343, 4.1041, 4.1487)),
    ("ss", 12): ((3.0358, 3.0510, 3.0434), (3.0285, 3.0497, 3.0500), (3.0455, 3.0693, 3.0758)),
    ("ff", 16): ((4.1319, 4.0949, 4.0301), (4.1033, 4.0781, 4.0279), (4.1112, 4.0952, 4.0590)),
    ("ff", 12): ((3.2142, 3.1283, 3.0174), (3.2084, 3.1354, 3.0416), (3.2250, 3.1638, 3.0877)),
}


@pytest.fixture(autouse=True)
def worked_drift(monkeypatch):
    monkeypatch.setattr(power_up, "RING_DRIFT_GHZ", WORKED_DRIFT_GHZ)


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
    lambda p: p["ring"]["bands"].pop("5"),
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


# Listed miss (signoff/pending, power_up_lock_vctrl): since the gain span is counted over 128 cycles, the
# N = 16 case declares lock with the feedback 474 ps early, so the first watched vctrl lies 18 mV under
# the lock point while a DN pulse is on.
@pytest.mark.xfail(strict=True, reason="vctrl 18 mV from the lock point at the lock flag, N = 16")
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


# drift ramps

def banded_loop():
    """The linear loop with its bands also as tables, as the fits write them."""
    params = loop()
    v = np.linspace(0.1, 0.6, 11)
    params["ring"]["bands"] = {str(band): {"v": list(v), "f": list(2.55e9 + 0.4e9 * band + 2e9 * v)}
                               for band in range(8)}
    return params


def test_ring_factor_from_the_drift_table():
    params = loop()
    # tt, N = 16: -40 C at 0.70 V runs at 4.0746 GHz, 0.665 V at 85 C at 4.0126 GHz, against 4.0373 GHz
    assert power_up.ring_factor(params, 16, 0.70, -40.0) == pytest.approx(4.0746 / 4.0373, rel=1e-9)
    assert power_up.ring_factor(params, 16, 0.665, 85.0) == pytest.approx(4.0126 / 4.0373, rel=1e-9)
    assert power_up.ring_factor(params, 16, 0.70, 55.0) == pytest.approx(0.5 * (4.0373 + 4.0386) / 4.0373, rel=1e-9)
    # N = 12 takes its own lock point's table: 3.0293 against 3.0347 GHz
    assert power_up.ring_factor(params, 12, 0.70, -40.0) == pytest.approx(3.0293 / 3.0347, rel=1e-9)
    # ss fits sit at 0.665 V and 85 C, which is then the factor's one
    params.update(corner="ss", vdd=0.665, temp=85)
    assert power_up.ring_factor(params, 16, 0.665, -40.0) == pytest.approx(4.1416 / 4.0343, rel=1e-9)
    assert power_up.ring_factor(params, 16, 0.665, 85.0) == pytest.approx(1.0, rel=1e-12)


def test_ring_factor_needs_a_table_for_n():
    with pytest.raises(ValueError, match="N = 14"):
        power_up.ring_factor(loop(), 14, 0.70, 25.0)


def test_reference_current_falls_with_temperature_and_rises_with_supply():
    params = loop()
    # linear from -40 C: 1 - 0.049 x 65 / 125 at 25 C and 0.951 at 85 C; 1.041 at 0.70 V and 1.082 at 0.735 V
    assert power_up.reference_factor(params, 0.70, 85.0) == pytest.approx(0.951 / 0.97452, rel=1e-9)
    assert power_up.reference_factor(params, 0.70, -40.0) == pytest.approx(1 / 0.97452, rel=1e-9)
    assert power_up.reference_factor(params, 0.735, 25.0) == pytest.approx(1.082 / 1.041, rel=1e-9)
    assert power_up.reference_factor(params, 0.665, 25.0) == pytest.approx(1 / 1.041, rel=1e-9)


@pytest.mark.parametrize("change, point", [
    (lambda p: p.update(corner="nokit"), (0.70, 25.0)),
    (lambda p: p.pop("temp"), (0.70, 25.0)),
    (lambda p: None, (0.80, 25.0)),
    (lambda p: None, (0.70, 125.0)),
])
def test_drift_outside_its_figures_fails(change, point):
    params = loop()
    change(params)
    with pytest.raises(ValueError):
        power_up.ring_factor(params, 16, *point)
    with pytest.raises(ValueError):
        power_up.reference_factor(params, *point)


def test_start_moves_the_levels_and_the_pump_but_not_vtop():
    moved = power_up.at_start(loop(), 1.05)
    assert (moved["bias"]["vlo"], moved["bias"]["vhi"], moved["bias"]["vtop"]) == (
        pytest.approx(0.21), pytest.approx(0.462), 0.55)
    assert moved["pump"]["i_up"] == [pytest.approx(63e-6)] * 2
    assert loop()["bias"]["vlo"] == 0.20


def test_ramp_rates():
    temperature, supply = power_up.rates([(0.70, -40.0), (0.70, 22.5), (0.70, 85.0)])
    assert temperature == [pytest.approx(6.25), pytest.approx(6.25)] and supply == [0.0, 0.0]
    temperature, supply = power_up.rates([power_up.NOMINAL, power_up.SLOW, power_up.FAST])
    assert temperature == [pytest.approx(6.0), pytest.approx(12.5)]
    assert supply == [pytest.approx(3.5), pytest.approx(7.0)]


def test_bandwidth_at_the_hot_end():
    # band 2 at 85 C runs 1.000322 times as fast, so it locks at (4.0 GHz / 1.000322 - 3.35 GHz) / 2 GHz/V,
    # where the pump's 60 uA at code 24 has fallen to 0.97584 of itself
    params = banded_loop()
    ring, pump = 4.0386 / 4.0373, 0.951 / 0.97452
    want, _, _ = loopcalc.loop_figures(60e-6 * pump, 2e9 * ring, 4e3, 40e-12, 1e-12, 16)
    assert power_up.end_bandwidth(params, 16, 2, 24, 0.70, 85.0) == pytest.approx(want, rel=1e-6)
    assert want == pytest.approx(6.60e6, rel=2e-3)
    assert power_up.end_bandwidth(params, 16, 2, 48, 0.70, 85.0) > 1.5 * want


def test_calibration_on_the_tables_at_the_start(monkeypatch):
    # The known answers are worked at k = 22.2, so they hold when the calibrated k moves.
    monkeypatch.setattr(loopcalc, "K_GAIN", 22.2)
    # At 85 C vlo and vhi fall to 0.1952 and 0.4294 V and the ring runs 1.00032 times as fast, so band 2
    # counts 239 and 269 over 128 cycles and 2 x 16 x 22.2 / 30 gives 24. At -40 C they rise to 0.2052
    # and 0.4515 V and the ring runs 1.00924 times as fast: 242 and 274 counts, and 2 x 16 x 22.2 / 32
    # gives 22.
    params = banded_loop()
    assert power_up.table_calibration(params, 16, 0.70, 85.0) == (2, 24)
    assert power_up.table_calibration(params, 16, 0.70, -40.0) == (2, 22)
    for band in params["ring"]["bands"].values():
        band["f"] = [f + 2e9 for f in band["f"]]
    with pytest.raises(loopcalc.CalibrationError):
        power_up.table_calibration(params, 12, 0.70, 25.0)


def ramp_results(**changes):
    results = {"band": 2.0, "icp": 24.0, "searches": 0.0, "lost": 0.0, "outside_cycles": 0.0,
               "vctrl_min": 0.31, "vctrl_max": 0.32}
    results.update(changes)
    return results


def test_ramp_summary_lists_every_miss():
    params = banded_loop()
    points = [(0.70, -40.0), (0.70, 22.5), (0.70, 85.0)]
    bandwidths, misses = power_up.ramp_summary(params, 16, points, [("ramp_lock", True, "")], ramp_results())
    assert misses == [] and bandwidths[0] > bandwidths[1]
    _, misses = power_up.ramp_summary(params, 16, points, [("ramp_window", False, "9 cycles")],
                                      ramp_results(searches=1.0, icp=2.0))
    assert misses[0] == "ramp_window (9 cycles)" and misses[1] == "band searches started: 1"
    assert [miss.startswith("bandwidth") for miss in misses[2:]] == [True, True]
    # band 0 cannot reach 4.0 GHz inside the window
    _, misses = power_up.ramp_summary(params, 16, points, [], ramp_results(band=0.0))
    assert len(misses) == 2 and "does not reach" in misses[0]
    with pytest.raises(power_up.BenchError):
        power_up.ramp_summary(params, 16, points, [], {"band": 2.0})


def test_cold_to_hot_ramp_holds_lock(tmp_path):
    # band 2 locks at 0.3067 V at -40 C (ring 1.00924 times faster) and moves up to 0.3243 V at 22.5 C
    # and 0.3244 V at 85 C
    params_path = tmp_path / "loop.json"
    params_path.write_text(json.dumps(banded_loop()))
    points = power_up.resolve(banded_loop(), power_up.RAMPS["cold to hot"])
    checks, results, factors = power_up.drift_ramp(params_path, 16, points, ramp_cycles=500, run_dir=tmp_path / "run")
    assert all(ok for _, ok, _ in checks), checks
    assert factors[0] == pytest.approx(4.0746 / 4.0373, rel=1e-9)
    assert (results["band"], results["searches"], results["lost"]) == (2, 0, 0)
    assert results["vctrl_min"] == pytest.approx(0.3067, abs=0.002)
    assert results["vctrl_max"] == pytest.approx(0.3244, abs=0.002)
