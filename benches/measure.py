"""Measurements of the loop bench on ngspice wrdata waveforms."""

import math
import os

import numpy as np

# Time columns of one wrdata file come from one vector and print identically.
TIME_MATCH_REL = 1e-12

# A span counts as whole periods, or a frequency as on a bin, within this fraction of a cycle.
WHOLE_CYCLE_TOL = 1e-6

MIN_START_ERROR = 1e-12
RESAMPLE_STEP = 1e-12


def load_wrdata(path, names):
    """Read a wrdata file of (time, value) column pairs into t and {name: values}."""
    if not names or len(set(names)) != len(names):
        raise ValueError(f"{path}: names must be a non-empty list without repeats")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")

    width = 2 * len(names)
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise ValueError(f"{path}: row {number} has {len(row)} columns, expected {width}")
    data = _to_floats(path, rows)

    t = data[:, 0]
    if len(t) > 1 and np.any(np.diff(t) <= 0):
        row = int(np.argmax(np.diff(t) <= 0)) + 2
        raise ValueError(f"{path}: time does not increase at row {row}")
    for k, name in enumerate(names):
        other = data[:, 2 * k]
        if np.any(np.abs(other - t) > TIME_MATCH_REL * np.abs(t).max()):
            raise ValueError(f"{path}: time column of {name} disagrees with the first")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _to_floats(path, rows):
    """Convert rows of text to a float array, naming the first bad row."""
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {_first_bad_number(rows)}")
    return data


def _first_bad_number(rows):
    """Describe the first entry that is not a finite number."""
    for number, row in enumerate(rows, 1):
        for text in row:
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                return f"row {number} holds a bad number {text!r}"
    return "a bad number"


def crossings(t, v, level, edge):
    """Linearly interpolated times where v crosses level on a 'rise' or 'fall' edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be one-dimensional and of equal length")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        hits = np.flatnonzero((before >= level) & (after < level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    share = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + share * (t[hits + 1] - t[hits])


def pair_errors(ref_edges, fb_edges):
    """t_fb - t_ref for each reference edge and its nearest feedback edge, in seconds.

    NaN marks a reference edge with no feedback edge within half a reference period.
    """
    ref = _edges(ref_edges, "reference", 2)
    fb = _edges(fb_edges, "feedback", 0)
    errors = np.full(len(ref), math.nan)
    if len(fb) == 0:
        return errors

    half = 0.5 * np.median(np.diff(ref))
    right = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    left = np.clip(right - 1, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    near = np.abs(nearest - ref) <= half
    errors[near] = nearest[near] - ref[near]
    return errors


def _edges(edges, what, least):
    """Edge times as an increasing float array of at least `least` entries."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise ValueError(f"{what}: need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what}: edge times must be finite and increasing")
    return edges


def _last(errors, last, what):
    """The last `last` values of errors, all of them finite."""
    errors = np.asarray(errors, dtype=float)
    if last < 1 or len(errors) < last:
        raise ValueError(f"{what}: need {last} errors, got {len(errors)}")
    tail = errors[len(errors) - last:]
    if not np.all(np.isfinite(tail)):
        raise ValueError(f"{what}: an unpaired edge among the last {last}")
    return tail


def lock_pp_ps(errors, last=20):
    """Peak-to-peak of the last `last` errors, in ps."""
    return float(np.ptp(_last(errors, last, "lock_pp_ps"))) * 1e12


def drift_ps_per_cycle(errors, last=20):
    """Slope of a straight line through the last `last` errors, in ps a cycle."""
    judged = _last(errors, last, "drift_ps_per_cycle")
    return float(np.polyfit(np.arange(len(judged)), judged, 1)[0]) * 1e12


def count_err(osc_edges, ref_edges, n, first, last):
    """Worst deviation from n of oscillator cycles per reference cycle j = first .. last - 1.

    Returns (largest |round(cycles) - n|, largest |cycles - n|) from the interpolated phase.
    """
    osc = _edges(osc_edges, "oscillator", 2)
    ref = _edges(ref_edges, "reference", 2)
    if not 0 <= first < last <= len(ref) - 1:
        raise ValueError(f"cycles {first} to {last - 1} need reference edges {first} to {last}")
    judged = ref[first:last + 1]
    if judged[0] < osc[0] or judged[-1] > osc[-1]:
        raise ValueError("a judged reference edge lies outside the oscillator's edges")

    k = np.clip(np.searchsorted(osc, judged, side="right") - 1, 0, len(osc) - 2)
    phase = k + (judged - osc[k]) / (osc[k + 1] - osc[k])
    cycles = np.diff(phase)
    return int(np.max(np.abs(np.round(cycles) - n))), float(np.max(np.abs(cycles - n)))


def correction_pct(errors, start, cycles=10, settled=0.0):
    """Share in % of the error at `start` removed `cycles` reference cycles later.

    Errors count from `settled`, the loop's own resting error (its static offset at the PFD)."""
    errors = np.asarray(errors, dtype=float)
    if not 0 <= start < start + cycles < len(errors):
        raise ValueError(f"need errors {start} and {start + cycles}, got {len(errors)}")
    begin, end = errors[start] - settled, errors[start + cycles] - settled
    if not (math.isfinite(begin) and math.isfinite(end)):
        raise ValueError("an unpaired edge at the start or end of the correction")
    if abs(begin) < MIN_START_ERROR:
        raise ValueError(f"starting error {begin * 1e12:.3f} ps is under 1 ps")
    return 100.0 * (1.0 - end / begin)


def spe_ps(pin_edges, tap_edges, last=20):
    """Static phase error: magnitude of the mean tap-to-pin time, last `last` cycles, in ps."""
    tail = _last(pair_errors(pin_edges, tap_edges), last, "spe_ps")
    return abs(float(np.mean(tail))) * 1e12


def power_mw(t, i_supply, vdd, t0, t1):
    """Average power from the supply over [t0, t1] in mW, with ngspice's sign of i(vdd)."""
    t = np.asarray(t, dtype=float)
    i_supply = np.asarray(i_supply, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0} to {t1} s lies outside the data")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    current = np.interp(times, t, i_supply)

    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    power = -vdd * charge / (t1 - t0)
    if power < 0:
        raise ValueError(f"power is negative ({power * 1e3:.4g} mW): wrong probe or sign")
    return power * 1e3


def _whole(value, what):
    """value rounded to an integer, failing when it is not one."""
    whole = round(value)
    if abs(value - whole) > WHOLE_CYCLE_TOL or whole < 1:
        raise ValueError(f"{what} is {value:.9g}, not a whole number")
    return int(whole)


def spur_dbc(t, v, f_ref, f_out, t0, t1, step=RESAMPLE_STEP):
    """Larger reference sideband around f_out relative to the carrier, in dBc."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0} to {t1} s lies outside the data")
    span = t1 - t0
    k_ref = _whole(span * f_ref, "the window in reference periods")
    k_out = _whole(span * f_out, "the carrier in bins")
    if k_out <= k_ref:
        raise ValueError("f_out must lie above f_ref")

    points = int(round(span / step))
    if k_out + k_ref >= points // 2:
        raise ValueError("resampling step too coarse for the carrier and its sidebands")
    grid = t0 + span * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))

    near = spectrum[k_out - k_ref:k_out + k_ref + 1]
    if np.argmax(near) != k_ref:
        peak = (k_out - k_ref + int(np.argmax(near))) / span
        raise ValueError(f"largest bin near f_out is at {peak / 1e9:.4f} GHz, not the carrier")
    spur = max(spectrum[k_out - k_ref], spectrum[k_out + k_ref])
    if spur == 0:
        return -math.inf
    return 20.0 * math.log10(spur / spectrum[k_out])
