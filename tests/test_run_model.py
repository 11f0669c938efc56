"""Short runs of the real-number model on made-up parameters with known answers."""

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from run_model import run_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
LINEAR = CASES / "model_linear.json"
T_REF = 4e-9
PS = 1e-12

# the made-up loop
R, C1, C2 = 4e3, 40e-12, 1e-12
CT = C1 + C2
TAU = R * C1 * C2 / CT
KVCO = 2.45e9
I_CODE_24 = 60e-6
FEEDBACK_PATH = 95e-12 + 25e-12 + 55e-12
V_LOCK = 0.35


def run(tmp_path, params=LINEAR, **start):
    settings = dict(band=3, icp=24, n=16, vctrl=V_LOCK, vc1=V_LOCK, start_error=5 * PS, cycles=60)
    settings.update(start)
    return run_model(params, run_dir=tmp_path / pathlib.Path(params).stem, **settings)


def phase_of_charge(t):
    """Ring phase (cycles per Hz/V per coulomb) t after a charge impulse into the filter."""
    return t / CT + C1 * TAU / (C2 * CT) * (1 - np.exp(-t / TAU))


def linear_response(start_error, cycles, gain):
    """Discrete-time phase step response of the linear loop.

    Each cycle's pump charge Icp e[j] is taken as an impulse at its reference edge, and the ring edge
    behind feedback edge k comes a feedback path's delay before it, so e[k] = e[0] - gain *
    sum over j < k of e[j] h((k - j) Tref - delay), with gain = Kvco Icp / f_ring.
    """
    error = np.zeros(cycles)
    error[0] = start_error
    for k in range(1, cycles):
        j = np.arange(k)
        error[k] = start_error - gain * np.sum(error[j] * phase_of_charge((k - j) * T_REF - FEEDBACK_PATH))
    return error


# phase step

@pytest.mark.parametrize("band, n, icp, start_error", [
    (3, 16, 24, 5 * PS),
    (3, 16, 24, -5 * PS),
    (3, 16, 48, 5 * PS),
    (1, 12, 24, 5 * PS),
])
def test_phase_step_follows_linear_loop(tmp_path, band, n, icp, start_error):
    result = run(tmp_path, band=band, n=n, icp=icp, start_error=start_error)
    gain = KVCO * I_CODE_24 * icp / 24 / (n / T_REF)
    expected = linear_response(start_error, 60, gain)
    peak = np.max(np.abs(expected))
    assert np.max(np.abs(result.error - expected)) < 1e-3 * peak
    assert result.t_ref == pytest.approx(result.t_ref[0] + T_REF * np.arange(60), abs=1e-18)

    # a doubled or halved pump, or a swapped error sign, would sit far outside that
    for wrong in (linear_response(start_error, 60, 2 * gain), linear_response(start_error, 60, gain / 2),
                  -expected):
        assert np.max(np.abs(wrong - expected)) > 0.1 * peak


def test_runs_repeat_exactly(tmp_path):
    first = run(tmp_path)
    second = run(tmp_path)
    for a, b in zip(first, second):
        assert np.array_equal(a, b)


def relaxed_error(params, coefficients, result, v_start, vc1_start):
    """The second cycle's error for a ring on one quadratic piece, with the filter relaxing from
    v_start and vc1_start across R and the pump idle, integrated on a fine grid."""
    fitted = json.loads(pathlib.Path(params).read_text())
    c2, c1, c0 = coefficients
    feedback_path = sum(fitted["delays"][name] for name in ("spine_s", "fbbuf_s", "retime_s"))
    release = result.t_ref[0] - 0.4 * T_REF
    first_ring_edge = result.t_ref[0] - feedback_path
    t = np.linspace(first_ring_edge, first_ring_edge + 1.2 * T_REF, 400001)
    settled = (C1 * vc1_start + C2 * v_start) / CT
    v = settled + (v_start - settled) * np.exp(-(t - release) / TAU)
    f = (c2 * v + c1) * v + c0
    cycles = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    next_ring_edge = np.interp(16.0, cycles, t)
    return next_ring_edge + feedback_path - result.t_ref[1], settled, release


def test_ring_follows_relaxing_filter(tmp_path):
    """A quadratic tuning curve on a filter that starts with 40 mV across R, pump idle in the first cycle,
    and an FBBUF slower than REFBUF."""
    params = CASES / "model_curved.json"
    table = json.loads(params.read_text())["ring"]["bands"]["3"]
    v_start, vc1_start = 0.37, 0.33
    result = run(tmp_path, params, vctrl=v_start, vc1=vc1_start, start_error=0.0, cycles=2)
    expected, settled, release = relaxed_error(params, np.polyfit(table["v"], table["f"], 2), result,
                                               v_start, vc1_start)

    assert abs(expected) > 2 * PS
    assert result.error[1] == pytest.approx(expected, abs=0.01 * PS)
    assert result.vctrl[1] == pytest.approx(settled + (v_start - settled) * np.exp(-(result.t_ref[1] - release) / TAU),
                                            abs=1e-9)


def four_point_band(tmp_path, name, table):
    params = json.loads((CASES / "model_curved.json").read_text())
    params["ring"]["bands"]["3"] = table
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(params))
    return path


def test_ring_takes_the_piece_that_holds_vctrl(tmp_path):
    """On a four-point table vctrl relaxes from 0.37 toward 0.331 V, inside 0.30 to 0.40 V, so the ring
    runs on the quadratic through 0.30, 0.40 and 0.50 V, as loopcalc.Ring reads it, and not on the one
    through 0.20, 0.30 and 0.40 V."""
    v = [0.20, 0.30, 0.40, 0.50]
    table = {"v": v, "f": [3.50e9, 3.80e9, 4.00e9, 4.40e9]}
    params = four_point_band(tmp_path, "four_points", table)
    v_start, vc1_start = 0.37, 0.33
    result = run(tmp_path, params, vctrl=v_start, vc1=vc1_start, start_error=0.0, cycles=2)
    serving, _, _ = relaxed_error(params, np.polyfit(v[1:], table["f"][1:], 2), result, v_start, vc1_start)
    lower, _, _ = relaxed_error(params, np.polyfit(v[:3], table["f"][:3], 2), result, v_start, vc1_start)

    assert abs(serving - lower) > 10 * PS
    assert result.error[1] == pytest.approx(serving, abs=0.01 * PS)


def test_tables_of_unequal_length_fail(tmp_path):
    params = json.loads((CASES / "model_linear.json").read_text())
    params["ring"]["bands"]["3"] = {"v": [0.20, 0.30, 0.40, 0.50], "f": [3.5e9, 3.8e9, 4.0e9, 4.4e9]}
    path = tmp_path / "unequal.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError, match="differ in length"):
        run(tmp_path, path)


# offsets and frequency step

@pytest.mark.parametrize("case, static_error", [
    ("model_offset.json", -1 * PS - 0.12e-15 / I_CODE_24),
    ("model_mismatch.json", -45 * PS * 3e-6 / 60e-6),
])
def test_static_error_from_pump_and_pfd_offsets(tmp_path, case, static_error):
    """Skew plus the pair's charge over Icp, or the DC mismatch over the overlap against DN alone."""
    result = run(tmp_path, CASES / case, start_error=0.0, cycles=300)
    assert np.mean(result.error[-20:]) == pytest.approx(static_error, abs=0.01 * PS)
    assert np.ptp(result.error[-20:]) < 0.01 * PS


@pytest.mark.parametrize("leak", [60e-9, -60e-9])
def test_static_error_from_filter_leakage(tmp_path, leak):
    """A leakage into the filter is paid back by a DN pulse that much longer: leak x Tref / Icp."""
    params = json.loads(LINEAR.read_text())
    params["pump"]["i_leak"] = [leak, leak]
    path = tmp_path / "leak.json"
    path.write_text(json.dumps(params))
    result = run(tmp_path, path, start_error=0.0, cycles=300)
    icp = 60e-6
    assert np.mean(result.error[-20:]) == pytest.approx(-leak * T_REF / icp, abs=0.01 * PS)


def test_frequency_step_moves_vctrl_by_step_over_kvco(tmp_path):
    step = 1e-3
    result = run(tmp_path, start_error=0.0, cycles=300, freq_step=step, step_cycle=5)
    assert result.t_ref[6] - result.t_ref[5] == pytest.approx(T_REF / (1 + step), abs=1e-15)
    assert result.error[6] == pytest.approx(T_REF - T_REF / (1 + step), abs=0.01 * PS)
    change = result.vctrl[-1] - result.vctrl[5]
    assert change == pytest.approx(16 / T_REF * step / KVCO, rel=2e-3)
    assert abs(result.error[-1]) < 0.02 * PS


# inputs it must refuse

def test_absent_field_is_named(tmp_path):
    params = json.loads(LINEAR.read_text())
    del params["pump"]["q_pair"]
    path = tmp_path / "no_pair.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ValueError, match="pump.q_pair"):
        run(tmp_path, path)


@pytest.mark.parametrize("start, message", [
    ({"band": 5}, "band 5 has no fitted tuning curve"),
    ({"band": 3.0}, "band 3.0 is not a whole number"),
    ({"n": 8}, "N 8"),
    ({"icp": 0}, "icp 0"),
    ({"start_error": 1.5e-9}, "quarter of the reference period"),
    ({"step_cycle": 60}, "step cycle 60"),
])
def test_bad_start_is_refused(tmp_path, start, message):
    with pytest.raises(ValueError, match=message):
        run(tmp_path, **start)
