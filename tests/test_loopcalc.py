"""Short tests of the loop calculation on loops and tuning curves with known answers."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loopcalc  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def worked_k(monkeypatch):
    # The known answers are worked at k = 22.2 and with the band choice's margin off, so they hold when
    # the calibrated k or margin moves. The margin's own tests set it.
    monkeypatch.setattr(loopcalc, "K_GAIN", 22.2)
    monkeypatch.setattr(loopcalc, "MARGIN_COUNTS", 0)


def linear_params():
    return loopcalc.load(CASES / "fit_params_linear.json")


def spread_params():
    """The linear loop with its ring's tables at R and C of 0.8 (0.3 GHz up) and 1.2 (0.3 GHz down,
    band 0 stopped)."""
    return loopcalc.load(CASES / "fit_params_spread.json")


def table_params(frequencies_at_vlo, frequencies_at_vhi, vlo=0.2, vhi=0.5):
    """Straight bands through two points, three table points each."""
    bands = {}
    for band, (low, high) in enumerate(zip(frequencies_at_vlo, frequencies_at_vhi)):
        v = np.linspace(vlo, vhi, 3)
        bands[str(band)] = {"v": list(v), "f": list(np.linspace(low, high, 3))}
    return {"ring": {"bands": bands}}


# tuning range

def test_range_of_a_known_set_of_bands():
    params = linear_params()
    fmin, fmax, overlap = loopcalc.tuning_range(loopcalc.Ring(params), params["window"])
    assert fmin == pytest.approx(2.4e9, rel=1e-9)
    assert fmax == pytest.approx(5.85e9, rel=1e-9)
    # 0.6 GHz spans, 0.45 GHz step from band 5 to 6
    assert overlap == pytest.approx(100 * 0.15 / 0.6, rel=1e-9)


def test_curved_band_is_followed_between_points():
    v = np.linspace(0.12, 0.58, 7)
    curve = lambda x: 3.2e9 + 1.1e9 * x + 2.5e9 * x ** 2  # noqa: E731
    params = {"ring": {"bands": {str(b): {"v": list(v), "f": list(curve(v) + 0.3e9 * b)} for b in range(8)}}}
    ring = loopcalc.Ring(params)
    assert ring.frequency(2, 0.33) == pytest.approx(curve(0.33) + 0.6e9, rel=1e-9)
    assert ring.gain(2, 0.33) == pytest.approx(1.1e9 + 5e9 * 0.33, rel=1e-9)


# loop

def second_order(icp, kvco, r, c1, n):
    """Bandwidth and margin of the loop without C2 and without the sampling delay."""
    k = icp * kvco / (n * c1)
    wz = 1 / (r * c1)
    wn = math.sqrt(k)
    zeta = 0.5 * r * math.sqrt(icp * kvco * c1 / n)
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    x = (k ** 2 / wz ** 2 + math.sqrt(k ** 4 / wz ** 4 + 4 * k ** 2)) / 2
    wc = math.sqrt(x)
    return w3 / (2 * math.pi), math.degrees(math.atan(wc / wz)), wc / (2 * math.pi)


@pytest.mark.parametrize("icp, kvco, r, n", [(93e-6, 1.7e9, 4e3, 16), (40e-6, 3.8e9, 2e3, 12)])
def test_second_order_loop(icp, kvco, r, n):
    bw, pm, fc = loopcalc.loop_figures(icp, kvco, r, 40e-12, 0.0, n, delay=0.0)
    want_bw, want_pm, want_fc = second_order(icp, kvco, r, 40e-12, n)
    assert bw == pytest.approx(want_bw, rel=1e-4)
    assert pm == pytest.approx(want_pm, abs=0.01)
    assert fc == pytest.approx(want_fc, rel=1e-4)


def test_nominal_loop_of_the_plan():
    # Icp/N 5.8 uA, Kvco 1.7 GHz/V, 4 kohm, 40 pF and 1 pF, delay Tref/2: 6.1 MHz, 68 deg, 9.1 MHz
    bw, pm, fc = loopcalc.loop_figures(16 * 5.8e-6, 1.7e9, 4e3, 40e-12, 1e-12, 16)
    assert fc == pytest.approx(6.1e6, rel=0.01)
    assert pm == pytest.approx(68, abs=0.5)
    assert bw == pytest.approx(9.1e6, rel=0.01)


def third_order(icp, kvco, r, c1, c2, n, delay):
    """Bandwidth, margin and crossover of the loop with C2 and the sampling delay, worked apart from
    loopcalc: G(jw) = icp Kvco (1 + jw tz) / (N Ct (jw)^2 (1 + jw tp)) e^(-jw delay)."""
    k = icp * kvco / n
    ct = c1 + c2
    tz = r * c1
    tp = r * c1 * c2 / ct

    # |G| = 1 is a cubic in w^2, which the delay does not change
    roots = np.roots([ct ** 2 * tp ** 2, ct ** 2, -k ** 2 * tz ** 2, -k ** 2])
    wc = math.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0))
    pm = math.degrees(math.atan(wc * tz) - math.atan(wc * tp) - wc * delay)

    # |G / (1 + G)|^2 = 1/2 means M^2 - 2 M cos(phase) - 1 = 0, with a single crossing above wc
    def excess(w):
        m = k * math.hypot(1, w * tz) / (w ** 2 * ct * math.hypot(1, w * tp))
        phase = -math.pi + math.atan(w * tz) - math.atan(w * tp) - w * delay
        return m * m - 2 * m * math.cos(phase) - 1

    low, high = wc, 20 * wc
    assert excess(low) > 0 > excess(high)
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return low / (2 * math.pi), pm, wc / (2 * math.pi)


@pytest.mark.parametrize("icp, kvco, r, c1, c2, n", [
    (90e-6, 2e9, 3.2e3, 48e-12, 1.2e-12, 16), (90e-6, 2e9, 3.2e3, 32e-12, 0.8e-12, 16),
    (45e-6, 2e9, 4.8e3, 48e-12, 1.2e-12, 12)])
def test_third_order_loop_with_delay(icp, kvco, r, c1, c2, n):
    bw, pm, fc = loopcalc.loop_figures(icp, kvco, r, c1, c2, n)
    want_bw, want_pm, want_fc = third_order(icp, kvco, r, c1, c2, n, loopcalc.T_REF / 2)
    assert bw == pytest.approx(want_bw, rel=1e-3)
    assert pm == pytest.approx(want_pm, abs=0.05)
    assert fc == pytest.approx(want_fc, rel=1e-3)


def test_delay_costs_margin():
    _, with_delay, fc = loopcalc.loop_figures(93e-6, 1.7e9, 4e3, 40e-12, 1e-12, 16)
    _, without, _ = loopcalc.loop_figures(93e-6, 1.7e9, 4e3, 40e-12, 1e-12, 16, delay=0.0)
    assert without - with_delay == pytest.approx(360 * fc * loopcalc.T_REF / 2, rel=1e-3)


# calibration

def test_band_choice_worked_answer():
    # target 4.0 GHz; a band is kept at 3.96875 GHz or below (one count of 31.25 MHz)
    low = [2.4e9, 2.9e9, 3.4e9, 3.96875e9, 3.98e9, 4.4e9, 4.8e9, 5.2e9]
    ring = loopcalc.Ring(table_params(low, [f + 0.6e9 for f in low]))
    assert loopcalc.choose_band(ring, 16, 0.2) == 3
    assert loopcalc.choose_band(ring, 12, 0.2) == 1


def test_band_choice_fails_when_no_band_lies_below():
    low = [3.99e9 + 0.1e9 * b for b in range(8)]
    ring = loopcalc.Ring(table_params(low, [f + 0.6e9 for f in low]))
    with pytest.raises(loopcalc.CalibrationError):
        loopcalc.choose_band(ring, 16, 0.2)


def test_margin_trades_for_the_band_below():
    # target 4.0 GHz, 128 counts over 32 ns. The search keeps band 3 (3.9 GHz at vlo, 124 counts), 4 counts
    # under the target. Band 2 at vtop runs 3.4 + 0.9 = 4.3 GHz, 137 counts, 9 over the target.
    low = [2.4e9, 2.9e9, 3.4e9, 3.9e9, 4.4e9, 4.9e9, 5.4e9, 5.9e9]
    ring = loopcalc.Ring(table_params(low, [f + 0.9e9 for f in low]))
    assert loopcalc.choose_band(ring, 16, 0.2) == 3
    assert loopcalc.choose_band_with_margin(ring, 16, 0.2, 0.5, margin=9) == 2
    # 10 counts asks more than band 2 reaches, and 3 counts less than band 3 already has
    assert loopcalc.choose_band_with_margin(ring, 16, 0.2, 0.5, margin=10) == 3
    assert loopcalc.choose_band_with_margin(ring, 16, 0.2, 0.5, margin=3) == 3
    assert loopcalc.choose_band_with_margin(ring, 16, 0.2, 0.5, margin=0) == 3


def test_margin_follows_the_module_setting(monkeypatch):
    low = [2.4e9, 2.9e9, 3.4e9, 3.9e9, 4.4e9, 4.9e9, 5.4e9, 5.9e9]
    ring = loopcalc.Ring(table_params(low, [f + 0.9e9 for f in low]))
    monkeypatch.setattr(loopcalc, "MARGIN_COUNTS", 9)
    assert loopcalc.choose_band_with_margin(ring, 16, 0.2, 0.5) == 2


def test_margin_trades_into_band_0_but_never_into_a_stopped_band():
    # N = 12, target 96 counts. The search keeps band 1 (2.9 GHz at vlo, 92 counts) and band 0 at vtop
    # (3.3 GHz, 105 counts) reaches 96 + 9, so band 0 is taken, unless it stops.
    low = [2.4e9, 2.9e9, 3.4e9, 3.9e9, 4.4e9, 4.9e9, 5.4e9, 5.9e9]
    ring = loopcalc.Ring(table_params(low, [f + 0.9e9 for f in low]))
    assert loopcalc.choose_band_with_margin(ring, 12, 0.2, 0.5, margin=9) == 0
    ring.stopped = {0: [0.2]}
    assert loopcalc.choose_band_with_margin(ring, 12, 0.2, 0.5, margin=9) == 1


def test_margin_has_no_band_below_band_0():
    # N = 12 with band 0 at 2.95 GHz at vlo (94 counts, 2 under the target): the search ends in band 0
    low = [2.95e9 + 0.5e9 * band for band in range(8)]
    ring = loopcalc.Ring(table_params(low, [f + 0.9e9 for f in low]))
    assert loopcalc.choose_band_with_margin(ring, 12, 0.2, 0.5, margin=9) == 0


def test_icp_worked_answer():
    # Over 64 ns 3.96 GHz at vlo counts 253 and 4.60 GHz at vhi 294: span 41, and icp = 2 x 16 x 22.2 / 41
    # = 17.3. The 32 ns gate of the band search would count 126 and 147.
    assert loopcalc.count(3.96e9) == 253
    assert loopcalc.count(4.60e9) == 294
    assert loopcalc.icp_code(16, 41) == 17
    assert loopcalc.icp_code(12, 41) == 13
    assert loopcalc.icp_code(16, 11) == 63
    assert loopcalc.icp_code(12, 1000) == 1
    with pytest.raises(loopcalc.CalibrationError):
        loopcalc.icp_code(16, 0)


def test_codes_one_count_and_one_step_either_way():
    # span 20 at N = 16: 710.4 / 19 = 37.4, 710.4 / 20 = 35.5, 710.4 / 21 = 33.8
    assert loopcalc.quantum_codes(16, 20) == {"span": 36, "span-1": 37, "span+1": 34, "icp-1": 35, "icp+1": 37}
    # the code's range still holds: 532.8 / 8 = 66.6 and 532.8 / 600 = 0.9
    assert loopcalc.quantum_codes(12, 8)["icp+1"] == 63
    assert loopcalc.quantum_codes(12, 8)["span-1"] == 63
    assert loopcalc.quantum_codes(12, 600)["icp-1"] == 1
    with pytest.raises(loopcalc.CalibrationError):
        loopcalc.quantum_codes(16, 1)


def test_calibrated_loop_of_a_linear_ring():
    figures, cases = loopcalc.evaluate(spread_params())
    nominal = {(case["n"], case["r_share"], case["c_share"]): case for case in cases if case["quantum"] == "span"}

    # R x 0.8 takes the ring 0.3 GHz above the corner's. At N = 16 band 3 runs at 3.9 GHz at vlo and 4.3 GHz
    # at vhi, 249 and 275 counts over 64 ns, so the span is 26 and icp = round(2 x 16 x 22.2 / 26) = 27.
    # Locked at 0.25 V. The unit current goes as 1/R: 27 x 2.5 uA / 0.8 = 84.375 uA.
    n16 = nominal[16, 0.8, 0.8]
    assert (n16["band"], n16["vlock"], n16["kvco"]) == (3, pytest.approx(0.25, abs=1e-9), pytest.approx(2e9))
    assert (n16["span"], n16["icp"], n16["icp_a"]) == (26, 27, pytest.approx(84.375e-6))
    # R x 1.2, 0.3 GHz below: the search keeps band 4 (3.7 GHz at vlo), 4.0 GHz at 0.35 V. vhi - vlo holds, so
    # the span is 236 to 262, again 26, and 27 x 2.5 uA / 1.2 = 56.25 uA.
    n16 = nominal[16, 1.2, 1.2]
    assert (n16["band"], n16["vlock"]) == (4, pytest.approx(0.35, abs=1e-9))
    assert (n16["span"], n16["icp"], n16["icp_a"]) == (26, 27, pytest.approx(56.25e-6))
    # N = 12: band 0 (2.7 GHz) at R x 0.8 and band 2 (2.9 GHz) at R x 1.2, where band 0 stops and is skipped
    assert (nominal[12, 0.8, 0.8]["band"], nominal[12, 1.2, 1.2]["band"]) == (0, 2)
    assert (nominal[12, 0.8, 0.8]["icp"], nominal[12, 1.2, 1.2]["icp_a"]) == (20, pytest.approx(20 * 2.5e-6 / 1.2))

    # Worked apart at Kvco 2 GHz/V and a 2 ns delay: 84.375 uA, 3.2 kohm, 48 pF and 1.2 pF give 7.672 MHz at
    # N = 16, the same as 56.25 uA, 4.8 kohm, 32 pF and 0.8 pF, because icp x R and R x C are equal.
    bw, _, _ = third_order(84.375e-6, 2e9, 3.2e3, 48e-12, 1.2e-12, 16, 2e-9)
    assert bw == pytest.approx(7.672e6, rel=1e-3)
    assert nominal[16, 0.8, 1.2]["bw"] == pytest.approx(bw, rel=1e-3)
    assert nominal[16, 1.2, 0.8]["bw"] == pytest.approx(bw, rel=1e-3)
    _, margin, _ = third_order(84.375e-6, 2e9, 3.2e3, 32e-12, 0.8e-12, 16, 2e-9)
    assert nominal[16, 0.8, 0.8]["pm"] == pytest.approx(margin, abs=0.05)

    # The lowest bandwidth at N = 16 is the span one count long (27, code 26) at R x 0.8 and C x 1.2:
    # 26 x 2.5 uA / 0.8 = 81.25 uA. One count short (25, code 28) with R and C x 0.8 is the highest.
    low, _, _ = third_order(81.25e-6, 2e9, 3.2e3, 48e-12, 1.2e-12, 16, 2e-9)
    high, _, _ = third_order(87.5e-6, 2e9, 3.2e3, 32e-12, 0.8e-12, 16, 2e-9)
    assert figures["bw16_min_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert figures["bw16_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert figures["bw16_max_mhz"] == pytest.approx(high / 1e6, rel=1e-3)


def test_unit_current_goes_as_one_over_r_from_the_corner():
    # At a corner with R and C at 1.2 the fitted pump already carries 1/1.2, so R x 1.2 takes it as
    # it is and R x 0.8 takes 1.5 times it
    params = spread_params()
    params["rscale"], params["cscale"] = 1.2, 1.2
    params["filter"] = {"r_ohm": 4.8e3, "c1_f": 48e-12, "c2_f": 1.2e-12}
    _, cases = loopcalc.evaluate(params)
    nominal = {(case["n"], case["r_share"]): case for case in cases if case["quantum"] == "span"}
    assert nominal[16, 1.2]["icp_a"] == pytest.approx(27 * 2.5e-6)
    assert nominal[16, 0.8]["icp_a"] == pytest.approx(1.5 * 27 * 2.5e-6)


# stopped bands at a pairing

def test_stopped_band_below_the_search_is_skipped():
    ring = loopcalc.Ring(spread_params(), root="spread.rc12", stopped_ok=True)
    assert ring.stopped == {0: [0.2, 0.25]}
    assert loopcalc.choose_band(ring, 12, 0.2) == 2
    with pytest.raises(loopcalc.CalibrationError, match="band 0 stops"):
        ring.frequency(0, 0.3)


def test_search_ending_in_a_stopped_band_fails():
    params = spread_params()
    params["spread"]["rc12"]["bands"]["2"] = {"v": [0.2, 0.25, 0.3], "stopped": [0.2]}
    ring = loopcalc.Ring(params, root="spread.rc12", stopped_ok=True)
    with pytest.raises(loopcalc.CalibrationError, match="ends in band 2"):
        loopcalc.choose_band(ring, 12, 0.2)
    with pytest.raises(loopcalc.CalibrationError, match="ends in band 2"):
        loopcalc.evaluate(params)


def test_stopped_band_above_is_kept_by_the_search():
    # a stopped ring counts nothing, so at N = 16 the trial of band 6 keeps its bit and the search ends there
    params = spread_params()
    params["spread"]["rc12"]["bands"]["6"] = {"v": [0.2, 0.25, 0.3], "stopped": [0.2, 0.25, 0.3]}
    ring = loopcalc.Ring(params, root="spread.rc12", stopped_ok=True)
    with pytest.raises(loopcalc.CalibrationError, match="ends in band 6"):
        loopcalc.choose_band(ring, 16, 0.2)
    # N = 12 never tries band 6
    assert loopcalc.choose_band(ring, 12, 0.2) == 2


def test_corner_tables_may_not_stop():
    params = spread_params()
    params["ring"]["bands"]["0"] = {"v": [0.2, 0.25, 0.3], "stopped": [0.2]}
    with pytest.raises(loopcalc.ParamsError, match="ring.bands.0 is marked stopped"):
        loopcalc.evaluate(params)


@pytest.mark.parametrize("entry, why", [
    ({"v": [0.2, 0.25, 0.3], "stopped": [0.22]}, "stopped is not"),
    ({"v": [0.2, 0.25, 0.3], "stopped": []}, "stopped is not"),
    ({"v": [0.2, 0.25, 0.3], "stopped": [0.2], "f": [1e9, 2e9, 3e9]}, "both"),
    ({"v": [0.2, 0.25, 0.3], "f": [1e9, 2e9]}, "spread.rc08.bands.3.f has 2 entries"),
    ({"v": [0.2, 0.25, 0.3]}, "spread.rc08.bands.3.f"),
])
def test_garbled_pairing_table_fails(entry, why):
    params = spread_params()
    params["spread"]["rc08"]["bands"]["3"] = entry
    with pytest.raises(loopcalc.ParamsError, match=why):
        loopcalc.evaluate(params)


def test_missing_pairing_fails():
    params = spread_params()
    del params["spread"]["rc12"]
    with pytest.raises(loopcalc.ParamsError, match="spread.rc12"):
        loopcalc.evaluate(params)
    with pytest.raises(loopcalc.ParamsError, match="spread"):
        loopcalc.evaluate(linear_params())


def test_pairing_at_the_wrong_share_fails():
    params = spread_params()
    params["spread"]["rc08"]["cscale"] = 1.0
    with pytest.raises(loopcalc.ParamsError, match="spread.rc08.cscale"):
        loopcalc.evaluate(params)


# worst of

@pytest.mark.parametrize("values, worst", [
    ([5e6, 10e6], 5e6), ([13.5e6, 7e6], 13.5e6), ([15e6, 5.5e6], 15e6), ([6.5e6, 13.8e6], 13.8e6)])
def test_worst_bandwidth_in_both_orders(values, worst):
    assert loopcalc.worst_bandwidth(values) == worst
    assert loopcalc.worst_bandwidth(values[::-1]) == worst


def test_rows_pick_the_same_worst_in_both_orders():
    cases = [{"n": 16, "bw": 13.2e6, "pm": 58.0}, {"n": 16, "bw": 7.5e6, "pm": 61.0},
             {"n": 12, "bw": 5.0e6, "pm": 40.0}]
    for order in (cases, cases[::-1]):
        figures = loopcalc.rows(order, 16)
        assert figures == {"bw16_mhz": pytest.approx(13.2), "bw16_min_mhz": pytest.approx(7.5),
                           "bw16_max_mhz": pytest.approx(13.2), "pm16_deg": pytest.approx(58.0)}


def test_rows_without_a_case_fail():
    with pytest.raises(loopcalc.CalibrationError):
        loopcalc.rows([{"n": 12, "bw": 9e6, "pm": 60.0}], 16)


def test_worst_margin_in_both_orders():
    assert loopcalc.worst_margin([61.0, 57.5]) == 57.5
    assert loopcalc.worst_margin([57.5, 61.0]) == 57.5


# bad inputs

def test_missing_field_fails():
    params = loopcalc.load(CASES / "fit_params_no_window.json")
    with pytest.raises(loopcalc.ParamsError, match="window"):
        loopcalc.evaluate(params)


def test_missing_band_fails():
    params = spread_params()
    del params["ring"]["bands"]["5"]
    with pytest.raises(loopcalc.ParamsError, match="ring.bands.5"):
        loopcalc.evaluate(params)


def test_bad_number_fails():
    params = spread_params()
    params["bias"]["vlo"] = "0.2"
    with pytest.raises(loopcalc.ParamsError, match="bias.vlo"):
        loopcalc.evaluate(params)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(linear_params())[:-40])
    with pytest.raises(loopcalc.ParamsError):
        loopcalc.load(path)
