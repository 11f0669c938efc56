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
    # The known answers are worked at k = 22.2, so they hold when the calibrated k moves.
    monkeypatch.setattr(loopcalc, "K_GAIN", 22.2)


def linear_params():
    return loopcalc.load(CASES / "fit_params_linear.json")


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

def test_band_choice_hand_worked():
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


def test_icp_hand_worked():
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
    figures, cases = loopcalc.evaluate(linear_params())
    nominal = {(case["n"], case["r_share"], case["c_share"]): case for case in cases if case["quantum"] == "span"}
    n16 = nominal[16, 1.2, 1.2]
    assert (n16["band"], n16["vlock"], n16["kvco"]) == (3, pytest.approx(0.4, abs=1e-9), pytest.approx(2e9))
    n12 = nominal[12, 1.2, 1.2]
    assert (n12["band"], n12["vlock"]) == (1, pytest.approx(0.3, abs=1e-9))
    # R x 0.8: vhi moves to 0.36 V, where band 3 runs at 3.92 GHz against 3.60 GHz at vlo. Over 64 ns that
    # counts 250 and 230, and icp = round(2 x 16 x 22.2 / 20) = 36. R x 1.2 puts vhi at 0.44 V (4.08 GHz,
    # 261 counts), so the span is 31 and icp 23.
    assert (nominal[16, 0.8, 0.8]["span"], nominal[16, 0.8, 0.8]["icp"]) == (20, 36)
    assert (nominal[16, 1.2, 0.8]["span"], nominal[16, 1.2, 0.8]["icp"]) == (31, 23)
    assert nominal[16, 0.8, 0.8]["icp_a"] == pytest.approx(90e-6)

    # Worked apart at N = 16, Kvco 2 GHz/V, delay 2 ns. R x 0.8 with C x 1.2 is the lowest bandwidth and so
    # the nearest the 6 MHz edge: icp 36 (90 uA), R 3.2 kohm, C1 48 pF, C2 1.2 pF give 8.23 MHz. R and C
    # x 0.8 (90 uA, 3.2 kohm, 32 pF, 0.8 pF) give the least margin, 65.6 deg.
    bw16, _, _ = third_order(90e-6, 2e9, 3.2e3, 48e-12, 1.2e-12, 16, 2e-9)
    _, pm16, _ = third_order(90e-6, 2e9, 3.2e3, 32e-12, 0.8e-12, 16, 2e-9)
    assert bw16 == pytest.approx(8.23e6, rel=2e-3)
    assert pm16 == pytest.approx(65.6, abs=0.05)
    assert nominal[16, 0.8, 1.2]["bw"] == pytest.approx(bw16, rel=1e-3)
    assert nominal[16, 0.8, 0.8]["pm"] == pytest.approx(pm16, abs=0.05)

    # The lowest bandwidth is R x 1.2 and C x 0.8 with the span one count long (32), where the code falls
    # to 22 (55 uA): 7.49 MHz. R x 0.8 with the span one count long (21) gives 34 (85 uA) and, with C x
    # 0.8, the least margin, 65.3 deg. One count short (19) gives 37 (92.5 uA) and the highest, 8.62 MHz.
    low, _, _ = third_order(55e-6, 2e9, 4.8e3, 32e-12, 0.8e-12, 16, 2e-9)
    _, margin, _ = third_order(85e-6, 2e9, 3.2e3, 32e-12, 0.8e-12, 16, 2e-9)
    high, _, _ = third_order(92.5e-6, 2e9, 3.2e3, 32e-12, 0.8e-12, 16, 2e-9)
    assert (low, margin, high) == (pytest.approx(7.49e6, rel=2e-3), pytest.approx(65.3, abs=0.05),
                                   pytest.approx(8.62e6, rel=2e-3))
    assert figures["bw16_min_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert figures["bw16_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert figures["bw16_max_mhz"] == pytest.approx(high / 1e6, rel=1e-3)
    assert figures["pm16_deg"] == pytest.approx(margin, abs=0.05)

    # N = 12 has band 1 at 0.3 V (2.8 GHz at vlo). R x 0.8 spans 179 to 199 counts, where round(2 x 12 x
    # 22.2 / 21) = 25 (62.5 uA) with the span one count long gives the lowest bandwidth, 7.57 MHz, with C
    # x 1.2, and the least margin, 65.2 deg, with C x 0.8.
    low, _, _ = third_order(62.5e-6, 2e9, 3.2e3, 48e-12, 1.2e-12, 12, 2e-9)
    _, margin, _ = third_order(62.5e-6, 2e9, 3.2e3, 32e-12, 0.8e-12, 12, 2e-9)
    assert (low, margin) == (pytest.approx(7.57e6, rel=2e-3), pytest.approx(65.2, abs=0.05))
    assert figures["bw12_min_mhz"] == pytest.approx(low / 1e6, rel=1e-3)
    assert figures["pm12_deg"] == pytest.approx(margin, abs=0.05)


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
    params = linear_params()
    del params["ring"]["bands"]["5"]
    with pytest.raises(loopcalc.ParamsError, match="ring.bands.5"):
        loopcalc.evaluate(params)


def test_bad_number_fails():
    params = linear_params()
    params["bias"]["vlo"] = "0.2"
    with pytest.raises(loopcalc.ParamsError, match="bias.vlo"):
        loopcalc.evaluate(params)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(linear_params())[:-40])
    with pytest.raises(loopcalc.ParamsError):
        loopcalc.load(path)
