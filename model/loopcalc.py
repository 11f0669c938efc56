#!/usr/bin/env python3
"""Calibration, bandwidth, phase margin and tuning range from a fitted parameters file."""

import argparse
import json
import math
import sys

import numpy as np

F_REF = 250e6
T_REF = 1.0 / F_REF
COUNT_GATE = 32e-9
SPAN_GATE = 64e-9
ICP_RANGE = (1, 63)
DIVIDERS = (12, 16)
SPREAD = (0.8, 1.2)
BW_LIMITS = (6e6, 14e6)

# icp x span / N, with the span in counts of 32 ns, so a span counted over 64 ns takes 2 x N x k. With
# the fine legs at 62 and 124 fins and the band choice's margin below, 22.0 gives 6.75 to 12.27 MHz at
# N = 12 and 6.99 to 12.01 MHz at N = 16 over the corners, R and C and the quanta on fits of the
# schematic blocks (doc/model.md); 27.0 on the same ring left ff at 5.70 to 15.92 MHz. The logic's
# K_RESET holds the same k.
K_GAIN = 22.0

# Drift margin of the band choice in counts of the 64-cycle search count (31.25 MHz of ring each). Nine
# counts cover the ring's worst drift at a fixed band and vctrl over temperature and supply (264 MHz at
# ff in band 1, doc/drift.md). The logic's MARGIN_RESET holds the same margin.
MARGIN_COUNTS = 9


class ParamsError(ValueError):
    pass


class CalibrationError(RuntimeError):
    pass


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as failure:
        raise ParamsError(f"{path}: {failure}")


def need(params, dotted):
    """The field at a dotted path, or a clear failure naming it."""
    value = params
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParamsError(f"the parameters lack {dotted}")
        value = value[key]
    return value


def number(params, dotted):
    value = need(params, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{dotted} is not a finite number")
    return float(value)


def series(params, dotted, length=None):
    value = np.asarray(need(params, dotted), dtype=float)
    if value.ndim != 1 or len(value) < 2 or not np.all(np.isfinite(value)):
        raise ParamsError(f"{dotted} is not a list of finite numbers")
    if length is not None and len(value) != length:
        raise ParamsError(f"{dotted} has {len(value)} entries, expected {length}")
    return value


# ring

class Ring:
    """Per-band tuning curves. Between measured points a local quadratic through the three
    nearest points is used, because one quadratic over the whole window misses the flat foot
    of the curve at its low end.

    A pairing's tables (root spread.rc08 or spread.rc12) may mark a band stopped, with the points
    where it gave too few periods in place of its frequencies; the corner's own tables may not."""

    def __init__(self, params, bands=range(8), root="ring", stopped_ok=False):
        self.tables = {}
        self.stopped = {}
        for band in bands:
            entry = f"{root}.bands.{band}"
            v = series(params, f"{entry}.v")
            if len(v) < 3 or np.any(np.diff(v) <= 0):
                raise ParamsError(f"{entry}.v needs three or more rising points")
            if isinstance(need(params, entry), dict) and "stopped" in need(params, entry):
                if not stopped_ok:
                    raise ParamsError(f"{entry} is marked stopped, and these tables must run at every point")
                if "f" in need(params, entry):
                    raise ParamsError(f"{entry} holds both frequencies and stopped points")
                where = np.asarray(need(params, f"{entry}.stopped"), dtype=float)
                if where.ndim != 1 or len(where) == 0 or not np.all(np.isin(where, v)):
                    raise ParamsError(f"{entry}.stopped is not a list of the table's points")
                self.stopped[band] = [float(volts) for volts in where]
                continue
            f = series(params, f"{entry}.f", len(v))
            self.tables[band] = (v, f)

    def piece(self, band, volts):
        """Index of the piece that serves volts: the number of points below it less one, within
        0 to len(v) - 3, so piece k runs through points k, k + 1 and k + 2."""
        v, _ = self.tables[band]
        return int(np.clip(np.searchsorted(v, volts) - 1, 0, len(v) - 3))

    def pieces(self, band):
        """Each piece's quadratic (c2, c1, c0), in order. Neighbouring pieces share two points, so the
        curve is continuous where the piece changes."""
        v, f = self.tables[band]
        return [np.polyfit(v[k:k + 3], f[k:k + 3], 2) for k in range(len(v) - 2)]

    def _local(self, band, volts):
        if band in self.stopped:
            raise CalibrationError(f"band {band} stops at {' '.join(f'{x:.3f}' for x in self.stopped[band])} V")
        v, f = self.tables[band]
        k = self.piece(band, volts)
        return np.polyfit(v[k:k + 3], f[k:k + 3], 2)

    def frequency(self, band, volts):
        return float(np.polyval(self._local(band, volts), volts))

    def gain(self, band, volts):
        return float(np.polyval(np.polyder(self._local(band, volts)), volts))

    def lock_voltage(self, band, target, window):
        low, high = window
        f_low, f_high = self.frequency(band, low) - target, self.frequency(band, high) - target
        if f_low > 0 or f_high < 0:
            raise CalibrationError(f"band {band} does not reach {target / 1e9:.3f} GHz inside the window")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def tuning_range(ring, window):
    """Lowest and highest reach inside the window, and the least overlap of adjacent bands (%)."""
    low, high = window
    fmin = ring.frequency(0, low)
    fmax = ring.frequency(7, high)
    shares = []
    for band in range(7):
        span_lower = ring.frequency(band, high) - ring.frequency(band, low)
        span_upper = ring.frequency(band + 1, high) - ring.frequency(band + 1, low)
        narrow = min(span_lower, span_upper)
        if narrow <= 0:
            raise CalibrationError(f"band {band} or {band + 1} does not rise over the window")
        overlap = ring.frequency(band, high) - ring.frequency(band + 1, low)
        shares.append(100 * overlap / narrow)
    return fmin, fmax, min(shares)


# calibration

def count(frequency):
    """Prescaled ring edges in the 128 reference cycles that count each end of the gain span."""
    return math.floor(frequency * SPAN_GATE)


def choose_band(ring, n, vlo, scale=1.0):
    """The band search: one bit a trial from the top, each kept when the band's frequency at vlo, times
    scale, lies at least one count below the target. On rising bands that is the highest such band.

    A stopped ring counts nothing, so the search keeps a stopped band's bit as it would in the logic;
    a search that ends in a stopped band cannot lock there and fails."""
    limit = n * F_REF - 1 / COUNT_GATE

    def below(band):
        return band in ring.stopped or scale * ring.frequency(band, vlo) <= limit

    kept = 0
    for bit in (4, 2, 1):
        if below(kept | bit):
            kept |= bit
    if not below(kept):
        raise CalibrationError(f"no band lies a count below {n * F_REF / 1e9:.2f} GHz at vlo")
    if kept in ring.stopped:
        raise CalibrationError(f"the band search at N = {n} ends in band {kept}, which stops")
    return kept


def search_count(frequency):
    """Prescaled ring edges in the 64 reference cycles of a band search or reach count."""
    return math.floor(frequency * COUNT_GATE)


def choose_band_with_margin(ring, n, vlo, vtop, scale=1.0, margin=None):
    """The search's band, traded for the band below when the lock point lies within the margin of vlo
    and the band below reaches the target at vtop with the same margin, as the logic's band choice does.
    A stopped band below counts nothing at vtop, so it is never taken."""
    margin = MARGIN_COUNTS if margin is None else margin
    band = choose_band(ring, n, vlo, scale)
    target = search_count(n * F_REF)
    if band == 0 or margin == 0 or target - search_count(scale * ring.frequency(band, vlo)) > margin:
        return band
    if band - 1 in ring.stopped:
        return band
    if search_count(scale * ring.frequency(band - 1, vtop)) >= target + margin:
        return band - 1
    return band


def icp_code(n, span):
    """Pump code from a span counted over 128 cycles. k belongs to a 64-cycle span, which is half as long."""
    if span <= 0:
        raise CalibrationError(f"gain span of {span} counts")
    return int(np.clip(round(2 * n * K_GAIN / span), *ICP_RANGE))


def quantum_codes(n, span):
    """The calibrated code, the codes of the span counted one either way, and the code one step either way.

    A 128-cycle count can land one either side of its mean, depending on the gate's phase against the
    ring, so the part may calibrate with any of these codes."""
    code = icp_code(n, span)
    low, high = ICP_RANGE
    return {"span": code, "span-1": icp_code(n, span - 1), "span+1": icp_code(n, span + 1),
            "icp-1": max(code - 1, low), "icp+1": min(code + 1, high)}


# loop

def filter_impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def open_loop(f, icp, kvco, r, c1, c2, n, delay):
    """Pump Icp/(2 pi) A/rad, filter Z, ring 2 pi Kvco rad/s/V, divider 1/N, PFD sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    detector = icp / (2 * np.pi)
    ring = 2 * np.pi * kvco / s
    return detector * filter_impedance(s, r, c1, c2) * ring / n * np.exp(-s * delay)


def open_loop_phase(f, r, c1, c2, delay):
    """Unwrapped phase of the open loop in degrees."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    pole = r * c1 * c2 / (c1 + c2)
    return np.degrees(-np.pi + np.arctan(w * r * c1) - np.arctan(w * pole) - w * delay)


def _bisect(function, low, high):
    """Root of function between low and high on a log scale; the signs must differ."""
    f_low = function(low)
    for _ in range(80):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(icp, kvco, r, c1, c2, n, delay=T_REF / 2):
    """Closed-loop -3 dB bandwidth, phase margin and crossover (Hz, degrees, Hz)."""
    if min(icp, kvco, r, c1, n) <= 0 or c2 < 0:
        raise ParamsError("loop quantities must be positive")
    grid = np.logspace(3, 10, 7001)
    gain = np.abs(open_loop(grid, icp, kvco, r, c1, c2, n, delay))
    below = np.flatnonzero(gain < 1)
    if len(below) == 0 or below[0] == 0:
        raise CalibrationError("no gain crossover between 1 kHz and 10 GHz")
    crossover = _bisect(lambda f: abs(open_loop(f, icp, kvco, r, c1, c2, n, delay)) - 1,
                        grid[below[0] - 1], grid[below[0]])
    margin = 180 + float(open_loop_phase(crossover, r, c1, c2, delay))

    def closed(f):
        g = open_loop(f, icp, kvco, r, c1, c2, n, delay)
        return np.abs(g / (1 + g))

    response = closed(grid)
    peak = int(np.argmax(response))
    falling = np.flatnonzero(response[peak:] < 1 / math.sqrt(2))
    if len(falling) == 0:
        raise CalibrationError("the closed loop does not fall 3 dB below 10 GHz")
    edge = peak + falling[0]
    bandwidth = _bisect(lambda f: closed(f) - 1 / math.sqrt(2), grid[edge - 1], grid[edge])
    return bandwidth, margin, crossover


def pump_current(params, icp, volts):
    """Mean of UP and DN at vctrl, scaled from the measured code to icp."""
    v = series(params, "pump.v")
    up = series(params, "pump.i_up", len(v))
    down = series(params, "pump.i_dn", len(v))
    code = number(params, "pump.code")
    if code <= 0:
        raise ParamsError("pump.code must be positive")
    return icp / code * float(np.interp(volts, v, 0.5 * (up + down)))


def worst_bandwidth(values, limits=BW_LIMITS):
    """The bandwidth farthest outside the limits, or nearest an edge when all are inside."""
    low, high = limits
    return min(values, key=lambda bw: min(bw - low, high - bw))


def worst_margin(values):
    return min(values)


def rows(cases, n):
    """Bandwidth and margin rows at one N, worst over every case of that N."""
    chosen = [case for case in cases if case["n"] == n]
    if not chosen:
        raise CalibrationError(f"no loop case at N = {n}")
    bandwidths = [case["bw"] for case in chosen]
    return {f"bw{n}_mhz": worst_bandwidth(bandwidths) / 1e6,
            f"bw{n}_min_mhz": min(bandwidths) / 1e6,
            f"bw{n}_max_mhz": max(bandwidths) / 1e6,
            f"pm{n}_deg": worst_margin([case["pm"] for case in chosen])}


def share_tag(share):
    """Name of a pairing of R and C in run names and in the parameters, rc08 for 0.8."""
    return f"rc{round(10 * share):02d}"


def spread_rings(params):
    """The ring's tables at R and C of 0.8 and 1.2 of nominal, by share. The ring's frequency follows
    R through the reference; its capacitors only set how fast the bias settles, so a table at R and C
    together serves either C."""
    rings = {}
    for share in SPREAD:
        tag = share_tag(share)
        for scale in ("rscale", "cscale"):
            if abs(number(params, f"spread.{tag}.{scale}") - share) > 1e-9:
                raise ParamsError(f"spread.{tag}.{scale} is not {share}")
        rings[share] = Ring(params, root=f"spread.{tag}", stopped_ok=True)
    return rings


def evaluate(params):
    """Every figure of the model bench, with the calibration behind each case."""
    window = series(params, "window", 2)
    if window[1] <= window[0]:
        raise ParamsError("window must rise")
    vlo = number(params, "bias.vlo")
    vhi = number(params, "bias.vhi")
    vtop = number(params, "bias.vtop")
    r = number(params, "filter.r_ohm")
    c1 = number(params, "filter.c1_f")
    c2 = number(params, "filter.c2_f")
    rscale = number(params, "rscale")
    cscale = number(params, "cscale")
    f_ref = number(params, "f_ref")
    if abs(f_ref - F_REF) > 1:
        raise ParamsError(f"f_ref of {f_ref} Hz; the calibration counts assume 250 MHz")
    fmin, fmax, overlap = tuning_range(Ring(params), window)
    figures = {"fmin_ghz": fmin / 1e9, "fmax_ghz": fmax / 1e9, "overlap_pct": overlap}
    rings = spread_rings(params)
    cases = []
    for n in DIVIDERS:
        for r_share in SPREAD:
            # R and C spread over 0.8 to 1.2 of nominal whatever the corner's own scale. The flat
            # reference's current goes as 1/R, so vlo and vhi hold while the pump's unit current moves.
            ring = rings[r_share]
            r_move = r_share / rscale
            band = choose_band_with_margin(ring, n, vlo, vtop)
            vlock = ring.lock_voltage(band, n * F_REF, window)
            kvco = ring.gain(band, vlock)
            span = count(ring.frequency(band, vhi)) - count(ring.frequency(band, vlo))
            for quantum, icp in quantum_codes(n, span).items():
                current = pump_current(params, icp, vlock) / r_move
                for c_share in SPREAD:
                    c_move = c_share / cscale
                    bw, pm, fc = loop_figures(current, kvco, r * r_move, c1 * c_move, c2 * c_move, n)
                    cases.append({"n": n, "band": band, "vlock": vlock, "kvco": kvco, "r_share": r_share,
                                  "c_share": c_share, "span": span, "quantum": quantum, "icp": icp,
                                  "icp_a": current, "bw": bw, "pm": pm, "fc": fc})
        figures.update(rows(cases, n))
    return figures, cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json written by model/fit.py")
    args = parser.parse_args()
    try:
        figures, cases = evaluate(load(args.params))
    except (ParamsError, CalibrationError) as failure:
        print(f"loopcalc failed: {failure}", file=sys.stderr)
        return 1
    for case in cases:
        print(f"N {case['n']}: band {case['band']}, lock {case['vlock']:.4f} V, Kvco {case['kvco'] / 1e9:.3f} "
              f"GHz/V, R x{case['r_share']}, C x{case['c_share']}, span {case['span']}, {case['quantum']} "
              f"icp {case['icp']}, bw {case['bw'] / 1e6:.2f} MHz, pm {case['pm']:.1f} deg")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
