"""Short tests of the loop bench's measurements on signals with known answers."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 250e6
F_OUT = 4e9
T_REF = 1 / F_REF
T_OUT = 1 / F_OUT
PS = 1e-12


def bessel_j(order, x, terms=20):
    """Bessel function of the first kind by its power series."""
    return sum((-1) ** m * (x / 2) ** (2 * m + order) / (math.factorial(m) * math.factorial(m + order))
               for m in range(terms))


def ngspice_grid(stop, seed=7):
    """Uneven time points of 0.5 to 2 ps, as a transient run with a small max step gives."""
    steps = np.random.default_rng(seed).uniform(0.5 * PS, 2 * PS, int(stop / PS))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1 * PS], stop)


def square(phase, vdd=0.7):
    """Square wave with finite edges, rising where the phase passes a whole cycle."""
    return 0.5 * vdd * (1 + np.tanh(np.sin(2 * np.pi * phase) / 0.2))


def stream(period, count, start=0.0):
    return start + period * np.arange(count)


# wrdata reader

def test_load_reads_ngspice_pairs():
    t, waves = measure.load_wrdata(CASES / "wrdata_good.txt", ["a", "b", "i"])
    assert len(t) == 12 and t[0] == pytest.approx(250 * PS)
    assert waves["a"][5] == pytest.approx(0.35)
    assert waves["i"][5] == pytest.approx(-2.22246692e-4)
    assert measure.crossings(t, waves["a"], 0.35, "rise") == pytest.approx([260 * PS])


@pytest.mark.parametrize("name, names, message", [
    ("wrdata_missing.txt", ["a", "b", "i"], "no such file"),
    ("wrdata_empty.txt", ["a", "b", "i"], "empty"),
    ("wrdata_truncated.txt", ["a", "b", "i"], "row 8 has 4 columns"),
    ("wrdata_good.txt", ["a", "b"], "expected 4"),
    ("wrdata_text.txt", ["a", "b", "i"], "row 6"),
    ("wrdata_time_back.txt", ["a", "b", "i"], "does not increase at row 6"),
    ("wrdata_time_repeat.txt", ["a", "b", "i"], "does not increase at row 5"),
    ("wrdata_time_skew.txt", ["a", "b", "i"], "time column of b"),
])
def test_load_rejects_bad_files(name, names, message):
    with pytest.raises(ValueError, match=message):
        measure.load_wrdata(CASES / name, names)


# crossings

def test_crossings_rise_and_fall_differ_on_a_sawtooth():
    t = np.arange(13) * 1e-9
    v = np.array([0, 0.25, 0.5, 0.75, 1, 0] * 2 + [0.25])
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([2.4e-9, 8.4e-9])
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx([4.4e-9, 10.4e-9])


def test_crossings_count_a_touch_of_the_level_once():
    t = np.arange(5) * 1e-9
    v = np.array([0, 0.5, 0.5, 1, 0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1e-9])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.5e-9])
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, v, 0.5, "up")


# reference to feedback pairing

def test_pair_errors_sign_and_unpaired_edges():
    ref = stream(T_REF, 6)
    fb = np.delete(ref + 3 * PS, 2)
    fb = np.append(fb, ref[-1] + 0.6 * T_REF)
    errors = measure.pair_errors(ref, fb)
    assert errors[[0, 1, 3, 4, 5]] == pytest.approx([3 * PS] * 5)
    assert math.isnan(errors[2])
    early = measure.pair_errors(ref, ref - 4 * PS)
    assert early == pytest.approx([-4 * PS] * 6)


def test_pair_errors_needs_two_reference_edges():
    with pytest.raises(ValueError, match="at least 2"):
        measure.pair_errors([0.0], [1 * PS])


# lock

@pytest.mark.parametrize("order", [1, -1])
def test_lock_pp_reads_only_the_last_cycles(order):
    tail = np.array([1.0, -2.5, 0.5, 2.0] * 5)[::order] * PS
    errors = np.concatenate(([90 * PS, -40 * PS], tail))
    assert measure.lock_pp_ps(errors) == pytest.approx(4.5)
    assert measure.lock_pp_ps(errors, last=22) == pytest.approx(130)


def test_lock_pp_fails_on_few_or_unpaired_errors():
    with pytest.raises(ValueError, match="need 20"):
        measure.lock_pp_ps(np.zeros(19))
    with pytest.raises(ValueError, match="unpaired"):
        measure.lock_pp_ps(np.r_[np.zeros(19), math.nan])


# oscillator cycles per reference cycle

def window_counts(osc, ref):
    """Edges inside each reference window: the count that misreads at the boundary."""
    return np.diff(np.searchsorted(osc, ref))


def test_count_sweep_across_an_edge_reads_zero():
    osc = stream(T_OUT, 400, start=-2 * T_REF)
    ref = stream(T_REF, 21) + np.linspace(20 * PS, -20 * PS, 21)
    assert set(window_counts(osc, ref)) == {16, 15}
    count, fraction = measure.count_err(osc, ref, 16, 0, 20)
    assert count == 0
    assert fraction == pytest.approx(2 * PS * F_OUT)


def test_count_missing_edge_reads_one():
    middle_of_cycle_5 = round((2 + 5.5) * T_REF / T_OUT)
    osc = np.delete(stream(T_OUT, 400, start=-2 * T_REF), middle_of_cycle_5)
    ref = stream(T_REF, 21) + 10 * PS
    assert measure.count_err(osc, ref, 16, 0, 20) == (1, pytest.approx(1.0))
    assert measure.count_err(osc, ref, 16, 6, 20) == (0, pytest.approx(0.0, abs=1e-9))


@pytest.mark.parametrize("shifts, expected", [
    ((0.6, -0.3), (1, 0.6)),
    ((-0.3, 0.6), (1, 0.6)),
    ((0.2, -0.4), (0, 0.4)),
    ((-0.4, 0.2), (0, 0.4)),
])
def test_count_picks_the_worst_cycle_in_either_order(shifts, expected):
    osc = stream(T_OUT, 200, start=-T_REF)
    offsets = np.zeros(9)
    offsets[3:] += shifts[0] * T_OUT
    offsets[6:] += shifts[1] * T_OUT
    ref = stream(T_REF, 9) + offsets
    count, fraction = measure.count_err(osc, ref, 16, 0, 8)
    assert (count, fraction) == (expected[0], pytest.approx(expected[1]))


def test_count_fails_outside_the_oscillator_span():
    osc = stream(T_OUT, 100)
    with pytest.raises(ValueError, match="outside"):
        measure.count_err(osc, stream(T_REF, 8), 16, 0, 7)
    with pytest.raises(ValueError, match="reference edges"):
        measure.count_err(osc, stream(T_REF, 6), 16, 0, 6)


# correction

@pytest.mark.parametrize("begin, end, expected", [
    (20, 5, 75), (-20, -5, 75), (10, 15, -50), (-10, -15, -50), (10, -5, 150),
])
def test_correction_sign_and_size(begin, end, expected):
    errors = np.zeros(16)
    errors[3], errors[13] = begin * PS, end * PS
    assert measure.correction_pct(errors, 3) == pytest.approx(expected)


def test_correction_counts_from_the_settled_error():
    ps = 1e-12
    errors = np.array([5, 2, 0, -2, -4, -6, -7, -8, -8.5, -9, -9.5, -10]) * ps
    assert measure.correction_pct(errors, 0, 10, settled=-10 * ps) == pytest.approx(96.666667)
    assert measure.correction_pct(errors, 0, 10) == pytest.approx(290.0)
    with pytest.raises(ValueError):
        measure.correction_pct(errors, 1, 10, settled=2.5 * ps)


def test_correction_needs_a_measurable_start():
    errors = np.full(12, 0.8 * PS)
    with pytest.raises(ValueError, match="under 1 ps"):
        measure.correction_pct(errors, 0)
    with pytest.raises(ValueError, match="need errors"):
        measure.correction_pct(errors, 2)


# static phase error

@pytest.mark.parametrize("late", [3, -3])
def test_spe_magnitude_of_the_mean(late):
    pins = stream(T_REF, 30)
    taps = pins + late * PS + 0.5 * PS * np.resize([1, -1], 30)
    taps[:5] += 40 * PS
    assert measure.spe_ps(pins, taps) == pytest.approx(3)


def test_spe_fails_on_too_few_edges():
    pins = stream(T_REF, 12)
    with pytest.raises(ValueError, match="need 20"):
        measure.spe_ps(pins, pins + 3 * PS)


# supply power

def test_power_is_time_weighted():
    t = np.r_[np.linspace(0, 1e-9, 101), 1.001e-9, 2.001e-9]
    i = np.r_[np.full(101, -1e-3), -3e-3, -3e-3]
    assert np.mean(-0.7 * i) * 1e3 < 0.8
    assert measure.power_mw(t, i, 0.7, 0.0, 2.001e-9) == pytest.approx(1.4, rel=1e-3)
    assert measure.power_mw(t, i, 0.7, 1.5e-9, 2e-9) == pytest.approx(2.1)


def test_power_fails_on_a_reversed_probe():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="negative"):
        measure.power_mw(t, np.full(11, 1e-3), 0.7, 0.0, 1e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.power_mw(t, np.full(11, -1e-3), 0.7, 0.0, 2e-9)


# reference spur

def modulated_square(dt_peak, stop=100e-9):
    """4 GHz square wave whose edges move by dt_peak * sin(2 pi f_ref t)."""
    t = ngspice_grid(stop)
    return t, square(F_OUT * (t - dt_peak * np.sin(2 * np.pi * F_REF * t)))


@pytest.mark.parametrize("dt_peak", [5 * PS, 2.5 * PS])
def test_spur_of_periodic_edge_modulation(dt_peak):
    # The fundamental is phase modulated with beta = 2 pi f_out dt_peak, so each sideband
    # stands J1(beta) / J0(beta) below the carrier, about pi f_out dt_peak (-24.0 dBc at 5 ps).
    beta = 2 * np.pi * F_OUT * dt_peak
    expected = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
    t, v = modulated_square(dt_peak)
    spur = measure.spur_dbc(t, v, F_REF, F_OUT, 16e-9, 96e-9)
    assert spur == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.002), (0.002, 0.01)])
def test_spur_takes_the_larger_sideband(lower, upper):
    t = ngspice_grid(40e-9)
    v = (np.sin(2 * np.pi * F_OUT * t) + lower * np.sin(2 * np.pi * (F_OUT - F_REF) * t)
         + upper * np.sin(2 * np.pi * (F_OUT + F_REF) * t))
    assert measure.spur_dbc(t, v, F_REF, F_OUT, 0.0, 40e-9) == pytest.approx(-40, abs=0.1)


def test_spur_fails_off_whole_periods_or_off_carrier():
    t, v = modulated_square(5 * PS, stop=40e-9)
    with pytest.raises(ValueError, match="whole number"):
        measure.spur_dbc(t, v, F_REF, F_OUT, 0.0, 38e-9)
    with pytest.raises(ValueError, match="not the carrier"):
        measure.spur_dbc(t, square(3.9e9 * t), F_REF, F_OUT, 0.0, 40e-9)


def test_drift_is_the_slope_of_the_judged_cycles():
    # a recovering tail at +0.1 ps a cycle after 40 cycles of something else
    errors = np.r_[np.full(40, -9e-12), -3e-12 + 0.1e-12 * np.arange(20)]
    assert measure.drift_ps_per_cycle(errors) == pytest.approx(0.1)
    assert measure.drift_ps_per_cycle(errors[-20:][::-1]) == pytest.approx(-0.1)
    assert measure.drift_ps_per_cycle(-errors) == pytest.approx(-0.1)
    assert measure.drift_ps_per_cycle(np.full(20, 4e-12)) == pytest.approx(0.0, abs=1e-9)


def test_drift_fails_on_few_or_unpaired_errors():
    with pytest.raises(ValueError):
        measure.drift_ps_per_cycle(np.zeros(19))
    with pytest.raises(ValueError):
        measure.drift_ps_per_cycle(np.r_[np.zeros(19), math.nan])
