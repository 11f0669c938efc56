"""Short tests of the ring drift bench's timing and drift figures on made-up rings and tables."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ring_drift  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7


def ring(frequency, stop=ring_drift.T_STOP, step=1e-12):
    """Eight phases of a ring with finite edges, phase k an eighth of a period behind phase k - 1."""
    t = np.arange(0.0, stop + step / 2, step)
    waves = {f"p{k}": 0.5 * VDD * (1 + np.tanh(np.sin(2 * np.pi * (frequency * t - k / 8)) / 0.2))
             for k in range(8)}
    return t, waves


def table(base=4.0e9, per_degree=0.0, per_volt=0.0):
    """Frequency over the bench's grid, linear in temperature (Hz/C) and supply (Hz/V)."""
    return {(temp, vdd): base + per_degree * (temp - 25) + per_volt * (vdd - 0.700)
            for temp in ring_drift.TEMPERATURES for vdd in ring_drift.SUPPLIES}


# timing

def test_ring_frequency_known_answer():
    result = ring_drift.Bench.frequency("known", *ring(4.0e9), VDD)
    assert result["f"] == pytest.approx(4.0e9, rel=1e-4)
    assert abs(result["settle"]) < 1e6


def test_half_frequency_ring():
    result = ring_drift.Bench.frequency("half", *ring(2.0e9), VDD)
    assert result["f"] == pytest.approx(2.0e9, rel=1e-4)


def test_stopped_ring_fails():
    t, waves = ring(4.0e9)
    for name in waves:
        waves[name] = np.full_like(t, 0.5 * VDD + 0.1)
    with pytest.raises(ring_drift.BenchError, match="too few periods"):
        ring_drift.Bench.frequency("stopped", t, waves, VDD)


# drift figures

def test_drift_known_answer():
    # 0.4 MHz per C and -1 GHz per V: +50 MHz over -40 to 85 C, -70 MHz over 0.665 to 0.735 V
    spread = ring_drift.drift(table(per_degree=0.4e6, per_volt=-1.0e9))
    assert spread["temp"] == pytest.approx(50e6, rel=1e-9)
    assert spread["supply"] == pytest.approx(-70e6, rel=1e-9)
    assert spread["worst"] == pytest.approx(120e6, rel=1e-9)


def test_drift_swapped_sign():
    spread = ring_drift.drift(table(per_degree=-0.4e6, per_volt=1.0e9))
    assert spread["temp"] == pytest.approx(-50e6, rel=1e-9)
    assert spread["supply"] == pytest.approx(70e6, rel=1e-9)
    assert spread["worst"] == pytest.approx(120e6, rel=1e-9)


def test_worst_spread_in_either_corner():
    # a single outlier, once at the cold low-supply corner and once at the hot high-supply one
    cold = table()
    cold[(-40, 0.665)] += 90e6
    cold[(85, 0.735)] -= 30e6
    hot = table()
    hot[(-40, 0.665)] -= 30e6
    hot[(85, 0.735)] += 90e6
    assert ring_drift.drift(cold)["worst"] == pytest.approx(120e6, rel=1e-9)
    assert ring_drift.drift(hot)["worst"] == pytest.approx(120e6, rel=1e-9)


def test_plane_slopes_known_answer():
    slope_t, slope_v, residual = ring_drift.plane(table(per_degree=0.4e6, per_volt=-1.0e9))
    assert slope_t == pytest.approx(0.4e6, rel=1e-9)
    # per % of 0.70 V
    assert slope_v == pytest.approx(-7.0e6, rel=1e-9)
    assert np.abs(residual).max() < 1.0


def test_table_missing_a_point_fails():
    grid = table()
    del grid[(85, 0.665)]
    with pytest.raises(ring_drift.BenchError, match="85 C, 0.665 V"):
        ring_drift.drift(grid)


def test_table_with_a_failed_point_fails():
    grid = table()
    grid[(25, 0.735)] = float("nan")
    with pytest.raises(ring_drift.BenchError, match="not a positive number"):
        ring_drift.drift(grid)


# waveform files

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.load_wrdata(str(tmp_path / "absent.txt"), ring_drift.NAMES)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        measure.load_wrdata(str(CASES / "wrdata_garbled_drift.txt"), ring_drift.NAMES)
