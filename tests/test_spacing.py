"""Short tests of the spacing bench's measurement and mismatch draw on inputs with known answers."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spacing  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = 250e-12
PS = 1e-12


def edges(shifts=None, cycles=6, start=20e-12, jitter=0.0):
    """Rising edges of eight ideal phases, phase k at k*T/8 plus its shift, and a jitter of
    +, -, -, + over each four cycles."""
    shifts = shifts or {}
    found = {}
    for k in range(8):
        times = start + np.arange(cycles) * T + k * T / 8 + shifts.get(k, 0.0)
        times = times + jitter * np.resize([1.0, -1.0, -1.0, 1.0], cycles)
        found[f"t4_p{k}"] = times
    return found


# spacing of one seed

def test_equal_phases_have_no_error():
    period, spacings, order, errors = spacing.spacing_errors(edges(), 0.0, 5)
    assert period == pytest.approx(T, rel=1e-12)
    assert np.allclose(spacings, T / 8, atol=1e-18)
    assert errors.max() < 1e-18
    assert order == [f"t4_p{k}" for k in range(8)]


def test_one_late_phase():
    period, spacings, order, errors = spacing.spacing_errors(edges({3: 2 * PS}), 0.0, 5)
    assert errors.max() == pytest.approx(2 * PS, abs=1e-16)
    # the spacing into the late phase grows and the one after it shrinks
    assert spacings[order.index("t4_p2")] == pytest.approx(T / 8 + 2 * PS, abs=1e-16)
    assert spacings[order.index("t4_p3")] == pytest.approx(T / 8 - 2 * PS, abs=1e-16)
    assert np.sum(spacings) == pytest.approx(period, rel=1e-12)


def test_edge_times_are_averaged_over_the_cycles():
    _, _, _, errors = spacing.spacing_errors(edges({3: 2 * PS}, jitter=0.7 * PS), 0.0, 4)
    assert errors.max() == pytest.approx(2 * PS, abs=1e-16)


def test_worst_spacing_in_either_order():
    first = spacing.spacing_errors(edges({2: 1 * PS, 5: -2.5 * PS}), 0.0, 5)[3]
    second = spacing.spacing_errors(edges({2: -2.5 * PS, 5: 1 * PS}), 0.0, 5)[3]
    assert first.max() == pytest.approx(2.5 * PS, abs=1e-16)
    assert second.max() == pytest.approx(2.5 * PS, abs=1e-16)


def test_phases_are_ordered_by_time_not_by_name():
    found = edges({3: 2 * PS})
    found["t4_p3"], found["t4_p4"] = found["t4_p4"], found["t4_p3"]
    _, spacings, order, errors = spacing.spacing_errors(found, 0.0, 5)
    assert order[3:5] == ["t4_p4", "t4_p3"]
    assert errors.max() == pytest.approx(2 * PS, abs=1e-16)


def test_wrap_around_the_period():
    # the window starts inside the cycle, so the latest phase wraps to the front
    _, spacings, order, errors = spacing.spacing_errors(edges({7: 1.5 * PS}), 120e-12, 5)
    assert order[0] == "t4_p4"
    assert errors.max() == pytest.approx(1.5 * PS, abs=1e-16)
    assert np.sum(spacings) == pytest.approx(T, rel=1e-12)


def test_waveform_file_uses_rising_edges():
    # phase 5 rises 1.5 ps late, and phase 2 falls 5 ps late
    t, found = spacing.tap_edges(CASES / "spacing_taps_good.txt", 0.7)
    _, _, _, errors = spacing.spacing_errors(found, 0.0, 5)
    assert errors.max() == pytest.approx(1.5 * PS, abs=1e-15)


@pytest.mark.parametrize("name", ["spacing_taps_garbled.txt", "spacing_taps_short.txt", "spacing_taps_none.txt"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(ValueError):
        t, found = spacing.tap_edges(CASES / name, 0.7)
        spacing.spacing_errors(found, 0.0, 5)


def test_missing_or_bad_edges_fail():
    found = edges()
    del found["t4_p6"]
    with pytest.raises(ValueError):
        spacing.spacing_errors(found, 0.0, 5)
    found = edges()
    found["t4_p1"] = found["t4_p1"][:3]
    with pytest.raises(ValueError):
        spacing.spacing_errors(found, 0.0, 5)
    found = edges()
    found["t4_p2"] = found["t4_p2"].copy()
    found["t4_p2"][2] = math.nan
    with pytest.raises(ValueError):
        spacing.spacing_errors(found, 0.0, 5)
    found = edges()
    found["t4_p3"] = found["t4_p3"][::-1]
    with pytest.raises(ValueError):
        spacing.spacing_errors(found, 0.0, 5)
    found = edges()
    found["t4_p4"] = np.delete(found["t4_p4"], 2)
    with pytest.raises(ValueError):
        spacing.spacing_errors(found, 0.0, 4)
    with pytest.raises(ValueError):
        spacing.spacing_errors(edges(), 0.0, 3)


# worst over seeds

def test_worst_over_seeds_in_either_order():
    low = np.full(8, 1 * PS)
    high = np.full(8, 0.5 * PS)
    high[6] = 3.2 * PS
    assert spacing.worst_error({"seed01": low, "seed02": high}) == (pytest.approx(3.2 * PS), "seed02")
    assert spacing.worst_error({"seed02": high, "seed01": low}) == (pytest.approx(3.2 * PS), "seed02")


def test_worst_over_seeds_rejects_bad_input():
    with pytest.raises(ValueError):
        spacing.worst_error({})
    with pytest.raises(ValueError):
        spacing.worst_error({"seed01": np.full(7, PS)})
    with pytest.raises(ValueError):
        spacing.worst_error({"seed01": np.array([PS] * 7 + [math.nan])})


# mismatch draw

def test_offsets_are_fixed_and_scale_with_fins():
    assert spacing.offset("seed01", "sl_vco/nni1_5", 4) == spacing.offset("seed01", "sl_vco/nni1_5", 4)
    assert spacing.offset("seed01", "sl_vco/nni1_5", 4) != spacing.offset("seed02", "sl_vco/nni1_5", 4)
    assert spacing.offset("seed01", "sl_vco/nni1_5", 16) == pytest.approx(
        spacing.offset("seed01", "sl_vco/nni1_5", 4) / 2, rel=1e-12)
    draws = np.array([spacing.offset("seed01", f"cell/n{k}", 4) for k in range(4000)])
    assert np.std(draws) == pytest.approx(5e-3, rel=0.05)
    assert abs(np.mean(draws)) < 0.5e-3


def test_mismatch_goes_on_every_device_line():
    offsets = {}
    lines = spacing.with_mismatch(["Na vdd a vss vss nmos_rvt l=20n nfin=2 $ note", "Ca a vss 1f"],
                                  "cell", "seed01", offsets)
    assert lines[0].startswith("Na vdd a vss vss nmos_rvt l=20n nfin=2 delvtrand=")
    assert lines[1] == "Ca a vss 1f"
    assert set(offsets) == {"cell/na"}
    nominal = spacing.with_mismatch(["Na vdd a vss vss nmos_rvt l=20n nfin=2"], "cell", spacing.NOMINAL, {})
    assert nominal[0].endswith("delvtrand=0.000000e+00")
    with pytest.raises(RuntimeError):
        spacing.with_mismatch(["Na vdd a vss vss nmos_rvt l=20n"], "cell", "seed01", {})


# pruned top level

def test_pruned_top_keeps_the_phase_loads():
    ports, lines = spacing.prune_top((CASES / "spacing_top.sp").read_text())
    names = [line.split()[0] for line in lines]
    assert ports == ["vdd", "vss", "en", "t1_p0", "t1_p1", "vctrl"]
    assert {"xbias", "xvco", "xspine", "xdiv2", "xdiv68", "xpresc", "xfbbuf"} <= set(names)
    assert {"Nddp0", "Nddn0", "Ndpp1", "Cdp1", "Cw_p1", "Nfl1p", "Cfbb"} <= set(names)
    assert not {"xpfd", "xcp", "xlpf", "xrefbuf", "Nrs1p", "Crs1", "Cw_up"} & set(names)
