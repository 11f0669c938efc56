"""The loop bench's start: the supply ramp's kicks and the model's start state at the release."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

R, C1, C2 = 4e3, 40e-12, 1e-12
TAU = R * C1 * C2 / (C1 + C2)
BIAS = {"nband": 0.45, "pband": 0.20}


def read_at_kick(volts, kick_vctrl, kick_mid):
    """Nodes at T_KICK after kicks at the ramp's end, relaxing through R with their charge kept."""
    shared = (C2 * (volts + kick_vctrl) + C1 * (volts + kick_mid)) / (C1 + C2)
    apart = (kick_vctrl - kick_mid) * math.exp(-(loop.T_KICK - loop.T_RAMP) / TAU)
    return {"vctrl": shared + C1 / (C1 + C2) * apart, "mid": shared - C2 / (C1 + C2) * apart,
            "nband": BIAS["nband"] - 0.5e-3, "pband": BIAS["pband"] + 0.9e-3}


@pytest.mark.parametrize("kick_vctrl, kick_mid", [(-12e-3, -0.05e-3), (+3e-3, +0.2e-3), (-0.05e-3, -12e-3)])
def test_kicks_are_taken_back_to_the_ramp_end(kick_vctrl, kick_mid):
    kicks = loop.ramp_kicks(read_at_kick(0.38, kick_vctrl, kick_mid), 0.38, BIAS, R, C1, C2)
    assert kicks["vctrl"] == pytest.approx(kick_vctrl, abs=1e-7)
    assert kicks["mid"] == pytest.approx(kick_mid, abs=1e-7)
    assert kicks["nband"] == pytest.approx(-0.5e-3)
    assert kicks["pband"] == pytest.approx(+0.9e-3)


def test_kick_read_late_is_larger_than_read():
    # a -12 mV kick has relaxed by T_KICK, and the reading alone would take out too little
    at = read_at_kick(0.38, -12e-3, 0.0)
    assert at["vctrl"] - 0.38 > -12e-3
    assert loop.ramp_kicks(at, 0.38, BIAS, R, C1, C2)["vctrl"] < at["vctrl"] - 0.38


def ring_wave(freq, release=7.2e-9, stop=8e-9):
    t = np.arange(0, stop, 0.5e-12)
    return t, np.sin(2 * np.pi * freq * t - np.pi / 2)


def rising_edges(t, wave):
    k = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    return t[k] + (0 - wave[k]) / (wave[k + 1] - wave[k]) * (t[k + 1] - t[k])


@pytest.mark.parametrize("offset_hz", [+2e6, -2e6])
def test_start_state_times_the_ring_and_reads_the_curve(offset_hz):
    curve = np.array([0.0, 2e9, 4e9 - 2e9 * 0.38])   # 2 GHz/V through 4 GHz at 0.38 V
    t, wave = ring_wave(4e9 + offset_hz)
    vctrl = np.where(t < 7.3e-9, 0.381, 0.39)        # 1 mV high at the release, moving after it
    mid = np.full_like(t, 0.3801)
    start = loop.ring_start(t, rising_edges(t, wave), vctrl, mid, 7.2e-9, curve)
    assert start["timed"] == pytest.approx(4e9 + offset_hz, abs=2e4)
    assert start["on_curve"] == pytest.approx(4.002e9, abs=1e3)
    assert start["vctrl"] == pytest.approx(0.381)
    assert start["vc1"] == pytest.approx(0.3801)


def test_edges_after_the_release_are_not_timed():
    curve = np.array([0.0, 2e9, 4e9 - 2e9 * 0.38])
    t, slow = ring_wave(3.9e9)
    _, fast = ring_wave(4.1e9)
    wave = np.where(t < 7.2e-9, slow, fast)
    # the switch itself makes one false edge, just before 7.2 ns
    start = loop.ring_start(t, rising_edges(t, wave), np.full_like(t, 0.38), np.full_like(t, 0.38), 7.1e-9,
                            curve)
    assert start["timed"] == pytest.approx(3.9e9, abs=2e6)


def test_too_few_ring_edges_fail():
    curve = np.array([0.0, 2e9, 4e9 - 2e9 * 0.38])
    t, wave = ring_wave(4e9)
    edges = rising_edges(t, wave)
    with pytest.raises(RuntimeError):
        loop.ring_start(t, edges[edges < 4.5e-9], np.full_like(t, 0.38), np.full_like(t, 0.38), 7.2e-9, curve)


def test_closed_ring_against_its_curve():
    curve = np.array([0.0, 2e9, 4e9 - 2e9 * 0.38])      # 4.0 GHz at 0.38 V, 2 GHz/V
    t, wave = ring_wave(4e9)
    ripple = 0.3801 + 0.5e-3 * np.sin(2 * np.pi * 2e9 * t)      # the pump's ripple averages out
    on = loop.closed_curve(t, ripple, rising_edges(t, wave), 2e-9, 8e-9, curve)
    assert on["timed"] == pytest.approx(4e9, abs=2e4)
    assert on["vctrl"] == pytest.approx(0.3801, abs=3e-5)
    assert on["offset_mhz"] == pytest.approx(-0.2, abs=0.05)


@pytest.mark.parametrize("frequency, volts, offset", [(3.997e9, 0.38, -3.0), (4.0e9, 0.3785, +3.0)])
def test_closed_offset_sign(frequency, volts, offset):
    curve = np.array([0.0, 2e9, 4e9 - 2e9 * 0.38])
    t, wave = ring_wave(frequency)
    on = loop.closed_curve(t, np.full_like(t, volts), rising_edges(t, wave), 2e-9, 8e-9, curve)
    assert on["offset_mhz"] == pytest.approx(offset, abs=0.05)


def test_closed_curve_needs_edges():
    curve = np.array([0.0, 2e9, 4e9 - 2e9 * 0.38])
    t, wave = ring_wave(4e9)
    edges = rising_edges(t, wave)
    with pytest.raises(RuntimeError):
        loop.closed_curve(t, np.full_like(t, 0.38), edges, 2e-9, 2.5e-9, curve)
