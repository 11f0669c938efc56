import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def grid():
    return np.logspace(4, 10, 31)


# integration

def test_flat_phase_noise_gives_known_jitter():
    f = grid()
    level = 1e-12
    carrier = 4e9
    expected = math.sqrt(2 * level * (1e8 - 1e5)) / (2 * math.pi * carrier)
    assert noise.rms_jitter(f, np.full(len(f), level), carrier) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_slope_is_exact():
    f = grid()
    a = 1e-3
    assert noise.integrate(f, a / f ** 2) == pytest.approx(a * (1 / 1e5 - 1 / 1e8), rel=1e-9)


def test_inverse_slope_is_exact():
    f = grid()
    assert noise.integrate(f, 2.0 / f) == pytest.approx(2.0 * math.log(1e3), rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    f = np.logspace(6, 10, 21)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.ones(len(f)))


def test_negative_or_garbled_spectrum_fails():
    f = grid()
    values = np.ones(len(f))
    values[5] = -1
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, values)
    values[5] = float("nan")
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, values)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f[::-1], np.ones(len(f)))


# loop shaping

def loop_params():
    with open(os.path.join(CASES, "noise_params.json")) as handle:
        return json.load(handle)


def test_loop_tracks_in_band_and_lets_go_far_out():
    loop = noise.Loop(loop_params(), 16)
    shape = loop.transfers(np.array([1e3, 1e10]))
    assert shape["tracked"][0] == pytest.approx(1, rel=1e-3)
    assert shape["free"][0] < 1e-4
    assert shape["tracked"][1] < 1e-4
    assert shape["free"][1] == pytest.approx(1, rel=1e-2)


def test_resistor_vanishes_at_both_ends_and_pump_far_out():
    loop = noise.Loop(loop_params(), 16)
    shape = loop.transfers(np.array([1e2, 1e6, 1e11]))
    assert shape["resistor"][1] > 100 * shape["resistor"][0]
    assert shape["resistor"][1] > 100 * shape["resistor"][2]
    assert shape["pump"][1] > 100 * shape["pump"][2]


def test_pump_transfer_in_band_is_the_detector_gain():
    # in band the loop returns the pump's current as phase at the PFD: 2 pi / Icp rad per A,
    # which is 1 / (Icp f_ref) seconds per A at the output
    loop = noise.Loop(loop_params(), 16)
    shape = loop.transfers(np.array([1e4]))
    assert math.sqrt(shape["pump"][0]) == pytest.approx(1 / (loop.current * noise.F_REF), rel=0.02)


def test_missing_loop_field_fails():
    params = loop_params()
    del params["filter"]["r_ohm"]
    with pytest.raises(noise.loopcalc.ParamsError):
        noise.Loop(params, 12)


# ISF

def test_ring_rate_noise_mean_and_folding():
    h = np.array([1.0, -1.0, 1.0, -1.0])
    white = np.full(4, 4.0)
    densities = np.full((4, 2), 4.0)
    # the mean of h is zero, so only the folded white noise remains: mean(h^2) 4
    assert noise.ring_rate_noise(h, densities, white) == pytest.approx([4.0, 4.0])
    h = np.array([2.0, 0.0, 2.0, 0.0])
    # mean of h times 2 is 2, squared 4; the varying part mean(16 h^2 / 4) - 4 = 4
    assert noise.ring_rate_noise(h, densities, white) == pytest.approx([8.0, 8.0])


def test_ring_rate_noise_shape_mismatch_fails():
    with pytest.raises(noise.NoiseError):
        noise.ring_rate_noise(np.ones(3), np.ones((4, 2)), np.ones(3))


def shifted_streams(period, kicks, shifts, stop):
    streams = []
    for offset in (0.0, 0.3 * period):
        edges = np.arange(offset + 0.2 * period, stop, period)
        for kick, shift in zip(kicks, shifts):
            # the settled shift after the kick, edges during the settling left as they fall
            edges = np.where(edges > kick, edges + shift, edges)
        streams.append(edges)
    return streams


def test_phase_shifts_recovers_each_kick_in_either_sign():
    period = 250e-12
    kicks = [1e-9 + (4 * k + k / 6) * period for k in range(6)]
    shifts = [0.5e-12, -1.0e-12, 0.2e-12, -0.3e-12, 1.5e-12, 0.0]
    steps, points, measured, residual = noise.phase_shifts(
        shifted_streams(period, kicks, shifts, kicks[-1] + 4 * period), kicks)
    assert steps == pytest.approx(shifts, abs=1e-15)
    assert measured == pytest.approx(period, rel=1e-9)
    expected = np.mod((np.array(kicks) + noise.KICK_WIDTH / 2 - 0.2 * period) / period, 1)
    assert points == pytest.approx(expected, abs=0.02)


def test_phase_shifts_without_settled_edges_fails():
    period = 250e-12
    kicks = [1e-9, 1e-9 + 0.5 * period]
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(shifted_streams(period, kicks, [0, 0], 3e-9), kicks)


def test_edge_bound_grows_with_stages():
    one = noise.edge_bound(1, 300, 0.7)
    assert noise.edge_bound(4, 300, 0.7) == pytest.approx(2 * one)
    assert 0 < one < 1e-12


# files

def test_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(open(os.path.join(CASES, "noise_garbled.txt")).read())
    with pytest.raises(fit.FitError):
        noise.read_spectrum(str(path))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        noise.read_spectrum(str(tmp_path / "none.txt"))


def test_spectrum_file_reads_power(tmp_path):
    f, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum.txt"))
    assert f[0] == pytest.approx(1e4)
    assert density[0] == pytest.approx(4e-24)


def test_missing_measurement_fails():
    with pytest.raises(noise.NoiseError):
        noise.as_arrays({"f": [1, 2]})
