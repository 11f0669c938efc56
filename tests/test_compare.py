"""The agreement figures of model/compare.py on series with known answers."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import compare  # noqa: E402

PS = 1e-12


def step_response(cycles=60, start=5 * PS):
    """Damped phase step response, in seconds, with an undershoot."""
    k = np.arange(cycles)
    return start * np.exp(-k / 8) * np.cos(k / 6)


def test_scaled_response_agrees_to_its_scale():
    transistor = step_response()
    assert compare.agree_pct(1.2 * transistor, transistor) == pytest.approx(20.0)
    assert compare.agree_pct(0.8 * transistor, transistor) == pytest.approx(20.0)


def test_static_offset_counts_against_the_peak():
    transistor = step_response()
    offset = 0.5 * PS
    assert compare.agree_pct(transistor + offset, transistor) == pytest.approx(100 * offset / (5 * PS))


def settling_loop(settled, cycles=60, start=10 * PS):
    """A loop started 10 ps off that settles at `settled` with an undershoot, as the decks do."""
    k = np.arange(cycles)
    return settled + (start - settled) * np.exp(-k / 6) * np.cos(k / 5)


@pytest.mark.parametrize("model_settled, transistor_settled", [(-2.5 * PS, -4.0 * PS), (-4.0 * PS, -2.5 * PS)])
def test_settled_values_apart_by_one_and_a_half_ps_are_reported(model_settled, transistor_settled):
    model = settling_loop(model_settled)
    transistor = settling_loop(transistor_settled)
    agree = compare.agree_pct(model, transistor)
    # the tails alone are 1.5 ps apart against a 10 ps peak, and the undershoots add a tenth of that
    assert 15.0 <= agree <= 17.0


def test_swapped_sign_is_twice_the_peak():
    transistor = step_response()
    assert compare.agree_pct(-transistor, transistor) == pytest.approx(200.0)


def test_frequency_step_compares_change_from_step_cycle():
    cycles, step_cycle = 40, 5
    rise = np.where(np.arange(cycles) >= step_cycle, 1 - np.exp(-(np.arange(cycles) - step_cycle) / 6), 0.0)
    transistor = 0.350 + 1.6e-3 * rise
    model = 0.347 + 1.2 * 1.6e-3 * rise
    assert compare.vctrl_change(transistor, step_cycle)[0] == 0.0
    assert compare.frequency_step_pct(model, transistor, step_cycle) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor, message", [
    (step_response(59), step_response(60), "59 cycles, transistor 60"),
    (np.append(step_response(59), math.nan), step_response(60), "NaN"),
    (step_response(), np.append(step_response(59), math.inf), "NaN or infinity at cycle 59"),
    ([], [], "non-empty"),
    (np.zeros(60), np.zeros(60), "zero throughout"),
    (["5e-12", "x"], [1.0, 2.0], "not a series of numbers"),
    (None, step_response(), "non-empty"),
    (step_response().reshape(6, 10), step_response().reshape(6, 10), "shape"),
])
def test_bad_series_are_refused(model, transistor, message):
    with pytest.raises(ValueError, match=message):
        compare.agree_pct(model, transistor)


def test_step_cycle_outside_series_is_refused():
    with pytest.raises(ValueError, match="step cycle 40"):
        compare.frequency_step_pct(np.ones(40), np.ones(40), 40)
