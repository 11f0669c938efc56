import copy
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
ANALOG = os.path.join(os.path.dirname(__file__), "..", "analog")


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


def spread_params():
    """The case's tables standing in for both pairings of R and C."""
    params = loop_params()
    params["spread"] = {noise.loopcalc.share_tag(share): {"rscale": share, "cscale": share, "runs": "case",
                                                          "bands": copy.deepcopy(params["ring"]["bands"])}
                        for share in noise.loopcalc.SPREAD}
    return params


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


def test_pairings_leave_out_the_corners_own():
    # ss runs at R and C x1.2, so that pairing is the corner's own
    assert noise.pairings(loop_params()) == [None, (0.8, 0.8), (0.8, 1.2), (1.2, 0.8)]
    params = loop_params()
    params["rscale"] = params["cscale"] = 1.0
    assert len(noise.pairings(params)) == 5


def test_pairing_moves_r_c_and_the_pump_current():
    params = spread_params()
    own = noise.Loop(params, 16)
    low = noise.Loop(params, 16, (0.8, 1.2))
    assert low.r == pytest.approx(own.r * 0.8 / 1.2)
    assert low.c1 == pytest.approx(own.c1)
    assert low.pairing == (0.8, 1.2)
    # same tables here, so the same band and code; the unit current goes as 1/R
    assert low.icp == own.icp
    assert low.current == pytest.approx(own.current * 1.2 / 0.8)


def test_gain_scales_the_rings_curve():
    own = noise.Loop(loop_params(), 16)
    slow = noise.Loop(loop_params(), 16, gain=0.8)
    assert slow.kvco == pytest.approx(0.8 * own.kvco)
    assert slow.icp == own.icp
    # a slower ring narrows the loop, so more of its own noise is left
    f = np.array([5e6])
    assert slow.transfers(f)["free"][0] > own.transfers(f)["free"][0]


def test_pairing_without_spread_tables_fails():
    with pytest.raises(noise.loopcalc.ParamsError):
        noise.Loop(loop_params(), 16, (0.8, 0.8))


# ISF

def test_cyclic_rate_mean_and_folding():
    densities = np.array([[4.0, 4.0], [16.0, 16.0]])
    # mean amplitude (2 + 4) / 2 = 3, squared 9; the spread mean(4, 16) - 9 = 1
    assert noise.cyclic_rate(densities, np.array([4.0, 16.0])) == pytest.approx([10.0, 10.0])
    # a flat stage folds nothing
    assert noise.cyclic_rate(np.full((3, 2), 4.0), np.full(3, 4.0)) == pytest.approx([4.0, 4.0])


def test_cyclic_rate_mismatch_fails():
    with pytest.raises(noise.NoiseError):
        noise.cyclic_rate(np.ones((4, 2)), np.ones(3))
    with pytest.raises(noise.NoiseError):
        noise.cyclic_rate(-np.ones((2, 2)), np.ones(2))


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
    kicks = [1e-9 + (3 * k + k / 6) * period for k in range(6)]
    shifts = [0.5e-12, -1.0e-12, 0.2e-12, -0.3e-12, 1.5e-12, 0.0]
    stop = kicks[-1] + 4 * period
    streams = shifted_streams(period, kicks, shifts, stop)
    steps, points, residual = noise.phase_shifts(streams, kicks, period)
    assert steps == pytest.approx(shifts, abs=1e-15)
    assert residual < 1e-15
    before = np.cumsum([0] + shifts[:-1])
    expected = np.mod((np.array(kicks) + noise.KICK_WIDTH / 2 - 0.2 * period - before) / period, 1)
    assert points == pytest.approx(expected, abs=1e-6)


def test_common_period_is_the_free_runners():
    period = 247e-12
    streams = [np.arange(offset, 5e-9, period) for offset in (10e-12, 40e-12, 90e-12)]
    assert noise.common_period(streams, 1e-9, 4e-9) == pytest.approx(period, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.common_period(streams, 1e-9, 1.3e-9)


def test_phase_shifts_without_settled_edges_fails():
    period = 250e-12
    kicks = [1e-9, 1e-9 + 0.5 * period]
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(shifted_streams(period, kicks, [0, 0], 3e-9), kicks, period)


def edge_cycle(centre, width=0.05, points=400):
    """A node over one cycle that rises at centre and falls half a cycle later."""
    x = np.arange(points) / points
    return 0.7 / (1 + np.exp(-np.sin(2 * np.pi * (x - centre)) / width))


def test_places_crowd_where_the_stage_switches():
    spots = noise.places(edge_cycle(0.3), 24)
    assert len(spots) == 24 and np.all(np.diff(spots) > 0)
    near = np.sum(np.abs(spots - 0.3) < 0.1) + np.sum(np.abs(spots - 0.8) < 0.1)
    # half evenly would put 10 of 24 within a tenth of a cycle of the edges; the other half goes there too
    assert near >= 16
    # a tail's half cycle folds both edges onto one
    half = noise.places(edge_cycle(0.3), 12, 0.5)
    assert np.all((half >= 0) & (half <= 0.5))
    assert np.sum(np.abs(half - 0.3) < 0.1) >= 8
    # an output that does not move is placed evenly
    assert noise.places(np.full(400, 0.3), 4) == pytest.approx([0.125, 0.375, 0.625, 0.875])


def test_places_of_a_garbled_cycle_fail():
    with pytest.raises(noise.NoiseError):
        noise.places([0.1, float("nan")] * 10, 4)


def test_kick_plan_spacing_and_places():
    period, rise = 250e-12, 0.9e-9
    output = edge_cycle(0.0)
    times, nodes, signs = noise.kick_plan(rise, period, output)
    assert len(times) == noise.OUTPUT_KICKS + 2 * noise.TAIL_KICKS
    assert nodes.count("output") == noise.OUTPUT_KICKS
    assert nodes.count("tail_n") == nodes.count("tail_p") == noise.TAIL_KICKS
    gaps = np.diff(times) / period
    assert np.all(gaps > noise.KICK_SPACING - 1) and np.all(gaps < noise.KICK_SPACING + 1)
    # each kick's middle lands on its place in the cycle after the rise
    landed = np.mod((np.array(times) + noise.KICK_WIDTH / 2 - rise) / period, 1)
    assert [x for x, node in zip(landed, nodes) if node == "output"] == pytest.approx(
        noise.places(output, noise.OUTPUT_KICKS), abs=1e-9)
    assert max(x for x, node in zip(landed, nodes) if node != "output") < 0.5
    # each node's kicks take turns in sign
    for node in ("output", "tail_n", "tail_p"):
        own = [sign for sign, kind in zip(signs, nodes) if kind == node]
        assert own[:4] == [1, -1, 1, -1]
        assert abs(sum(own)) <= 1


def test_stage_weights_shift_the_complement_and_repeat_the_tails():
    isf = {"output": {"points": [0.1, 0.4, 0.7], "sensitivity": [1.0, 3.0, -2.0]},
           "tail_n": {"points": [0.1, 0.3], "sensitivity": [5.0, 7.0]},
           "tail_p": {"points": [0.05, 0.25], "sensitivity": [-1.0, -3.0]}}
    weights = noise.stage_weights(isf, np.array([0.1, 0.6, 0.9, 1.2 % 1]))
    assert weights["output"][0] == pytest.approx(1.0)
    # the other output at 0.6 is the first at 0.1, at 0.9 the first at 0.4
    assert weights["complement"][1] == pytest.approx(1.0)
    assert weights["complement"][2] == pytest.approx(3.0)
    # a tail at 0.6 is the same tail at 0.1
    assert weights["tail_n"][1] == pytest.approx(5.0)
    assert weights["tail_p"][0] == pytest.approx(-1.5)


def test_ring_stage_of_the_project_ring():
    with open(os.path.join(ANALOG, "sl_vco.sp")) as handle:
        stage = noise.ring_stage(noise.read_cells(handle.read()))
    assert stage["complement"] == "p4"
    assert stage["tail_n"] != stage["tail_p"]
    assert len(stage["tails"]) == 8
    assert set(stage["control"]) <= set(stage["legs"])
    assert stage["control"]


# netlist structure

CHAIN = """
.subckt pm_buf%n vss a b
r1 a b 10
.ends pm_buf%n
.subckt kit_buf vss vdd i o
Nm1 n_m1_d i vss vss nmos_rvt l=20n nfin=2
Nm2 n_m2_d i vdd vdd pmos_rvt l=20n nfin=2
x_pm_buf%n vss n_m1_d n_m2_d pm_buf%n
Nm3 o n_m2_d vss vss nmos_rvt l=20n nfin=2 $ second inverter on the extracted net
Nm4 o n_m1_d vdd vdd pmos_rvt l=20n nfin=2
.ends kit_buf
.subckt chain vdd vss a y
+ z
Na1 m a vdd vdd pmos_rvt l=20n nfin=4
Na2 m a vss vss nmos_rvt l=20n nfin=4
xk vss vdd m y kit_buf
Ns1 y z st vss nmos_rvt l=20n nfin=1
Ns2 st m vss vss nmos_rvt l=20n nfin=1
.ends chain
"""


def chain():
    circuit = noise.Circuit(noise.read_cells(CHAIN))
    circuit.add("xc", "chain", ["vdd", "0", "a", "y", "z"])
    return circuit


def test_extracted_net_is_one_net():
    circuit = chain()
    assert circuit.net("xc.xk.n_m1_d") == circuit.net("xc.xk.n_m2_d")


def test_stages_follow_the_gates_in_order():
    circuit = chain()
    inner = circuit.net("xc.xk.n_m1_d")
    assert set(circuit.stages("a", "y")) == {"xc.m", inner, "y"}
    with pytest.raises(noise.NoiseError):
        circuit.stages("y", "a")


def test_held_nets_and_the_stages_own_deck():
    circuit = chain()
    # y's group holds its own drivers and the stack through st, whose gates are z and m
    assert circuit.held("y") == {"y", circuit.net("xc.xk.n_m1_d"), "z", "xc.m"}
    levels = {net: 0.1 * k for k, net in enumerate(sorted(circuit.held("y")))}
    lines, holder = circuit.stage_lines("y", "k0_", levels)
    devices = [line for line in lines if line.startswith("N")]
    sources = [line for line in lines if line.startswith("v")]
    assert len(devices) == 4
    assert len(sources) == 4
    assert holder in [line.split()[0] for line in sources]
    # the stack's middle is the one node left free
    nodes = {node for line in devices for node in line.split()[1:5]} - {"0", "vdd"}
    assert len(nodes) == 5


def test_unknown_cell_fails():
    with pytest.raises(noise.NoiseError):
        noise.Circuit(noise.read_cells(CHAIN)).add("xq", "none", ["a"])


# switching edges

def ramp(rising=True):
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 20e-12) / 40e-12, 0, 1) * 0.7
    return t, (v if rising else 0.7 - v)


def test_edge_shape_of_a_ramp():
    t, v = ramp()
    slope, window = noise.edge_shape(t, v, 40e-12, 0.7)
    assert slope == pytest.approx(0.7 / 40e-12, rel=1e-6)
    # from 10 % of the supply to the crossing: 0.4 of the ramp
    assert window == pytest.approx(16e-12, rel=1e-3)
    t, v = ramp(False)
    slope, window = noise.edge_shape(t, v, 40e-12, 0.7)
    assert slope == pytest.approx(-0.7 / 40e-12, rel=1e-6)
    assert window == pytest.approx(16e-12, rel=1e-3)


def test_edge_shape_without_a_rail_fails():
    t = np.linspace(0, 100e-12, 101)
    with pytest.raises(noise.NoiseError):
        noise.edge_shape(t, 0.3 + 0.001 * t / 1e-12, 50e-12, 0.7)


def test_edge_jitter_of_white_current_noise():
    f = np.logspace(4, 13, 37)
    density, window, current = 1e-23, 10e-12, 50e-6
    white, low = noise.edge_jitter(f, np.full(len(f), density), window, current, 250e6)
    # a window of w gathers density w / 2; the edges are samples 4 ns apart
    expected = density * window / 2 / current ** 2
    assert white * 250e6 / 2 == pytest.approx(expected, rel=0.03)
    assert low == pytest.approx(window ** 2 * density / current ** 2)
    # either sign of current, twice the current a quarter of the jitter
    assert noise.edge_jitter(f, np.full(len(f), density), window, -current, 250e6)[0] == pytest.approx(white)
    assert noise.edge_jitter(f, np.full(len(f), density), window, 2 * current, 250e6)[0] == pytest.approx(white / 4)


def test_edge_jitter_bad_inputs_fail():
    f = np.logspace(4, 13, 37)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(f, -np.ones(len(f)), 10e-12, 50e-6, 250e6)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(f, np.ones(len(f)), 10e-12, 0.0, 250e6)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(np.logspace(4, 10, 25), np.ones(25), 10e-12, 50e-6, 250e6)


def test_edge_current_must_follow_the_edge():
    assert noise.edge_current("y", 40e-6, 3e10) == 40e-6
    assert noise.edge_current("y", -40e-6, -3e10) == -40e-6
    for current in (-40e-6, 0.0, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.edge_current("y", current, 3e10)


def test_path_adds_stages_in_power():
    f_edge = np.logspace(4, 13, 37)
    stage = {"density": np.full(len(f_edge), 1e-23).tolist(), "window": 10e-12, "current": 50e-6}
    one = noise.path_spectrum(f_edge, [stage], 250e6, grid())
    assert noise.path_spectrum(f_edge, [stage, stage], 250e6, grid()) == pytest.approx(2 * one)


# budget

def measured_case(ring_level=1e-20):
    f = grid()
    f_edge = np.logspace(4, 13, 37)
    ring = {"isf": {}, "period": 1 / 4e9, "grid": [0.25, 0.75], "states": [{}, {}],
            "density": np.full((2, len(f)), ring_level).tolist(),
            "gain": {"vnb": [-1e-3, -1e-3], "vpb": [5e-4, 5e-4]},
            "converter": np.full(len(f), ring_level).tolist(),
            "converter_gain": {"vvc": -0.7, "vnb": 0.0, "vpb": 0.0},
            "kvco_steady": 2.8e9, "band": 5, "vctrl": 0.33}
    stage = {"density": np.full(len(f_edge), 1e-23).tolist(), "window": 8e-12, "current": 40e-6}
    return {"f": f.tolist(), "nband": np.full(len(f), 1e-14).tolist(), "pband": np.full(len(f), 1e-14).tolist(),
            "pump": np.full(len(f), 1e-24).tolist(), "pump_code": 37,
            "ring": {"12": copy.deepcopy(ring), "16": copy.deepcopy(ring)},
            "edges": {"f": f_edge.tolist(),
                      "stages": [{**stage, "path": path, "net": path} for path in noise.EDGE_PATHS]}}


def test_budget_takes_the_worst_pairing_and_scales_with_the_sources():
    params = spread_params()
    results = noise.budget(params, noise.as_arrays(measured_case()))
    for n in noise.DIVIDERS:
        cases = results["cases"][str(n)]
        # four pairings, each with the curve's gain and with the ring's own
        assert len(cases) == 8 and cases[0]["own"] and cases[0]["gain"] == 1.0
        assert [case["gain"] for case in cases[4:]] == pytest.approx([2.8e9 / noise.Loop(params, n).kvco] * 4)
        assert results[f"rj{n}_ps"] == pytest.approx(max(case["rj_s"] for case in cases) * 1e12)
        assert results[f"rj{n}_ps"] >= results[f"rj{n}_own_ps"]
    assert results["rj_ps"] == max(results["rj12_ps"], results["rj16_ps"])
    # the ISF's gain here is 4e9 * 0.7 = 2.8e9, the ring's own, so nothing is scaled
    assert results["ring"]["16"]["scale"] == pytest.approx(1.0)
    louder = noise.budget(params, noise.as_arrays(measured_case(4e-20)))
    for name in ("ring", "converter"):
        assert louder["cases"]["16"][0]["contribution_s"][name] == pytest.approx(
            2 * results["cases"]["16"][0]["contribution_s"][name], rel=1e-6)


def test_budget_raises_the_ring_when_the_isf_falls_short():
    params = spread_params()
    measured = measured_case()
    measured["ring"]["16"]["kvco_steady"] = 2 * 2.8e9
    results = noise.budget(params, noise.as_arrays(measured))
    assert results["ring"]["16"]["scale"] == pytest.approx(4.0)
    measured["ring"]["16"]["kvco_steady"] = 0.5 * 2.8e9
    assert noise.budget(params, noise.as_arrays(measured))["ring"]["16"]["scale"] == pytest.approx(1.0)


def test_missing_measurement_fails():
    with pytest.raises(noise.NoiseError):
        noise.as_arrays({"f": [1, 2]})
    measured = measured_case()
    del measured["ring"]["12"]["converter"]
    with pytest.raises(noise.NoiseError):
        noise.as_arrays(measured)
    measured = measured_case()
    del measured["edges"]["stages"][0]["current"]
    with pytest.raises(noise.NoiseError):
        noise.as_arrays(measured)


def test_path_without_stages_fails():
    measured = measured_case()
    measured["edges"]["stages"] = [stage for stage in measured["edges"]["stages"] if stage["path"] != "spine"]
    with pytest.raises(noise.NoiseError):
        noise.budget(spread_params(), noise.as_arrays(measured))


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
