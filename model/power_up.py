#!/usr/bin/env python3
"""Lock from power-up: the real logic (rtl/) around the loop model, in Icarus."""

import argparse
import concurrent.futures
import contextlib
import json
import math
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loopcalc  # noqa: E402
import numpy as np  # noqa: E402
import run_model  # noqa: E402
from loopcalc import need, number  # noqa: E402

SOURCES = ([ROOT / "model" / "scilane_model.sv", ROOT / "tb" / "scilane_top.sv", ROOT / "tb" / "logic_tb.sv"]
           + sorted((ROOT / "rtl").glob("*.sv")))
COMPILED = "logic_tb.vvp"
DIVIDES = (12, 16)
F_REF = 250e6
LOCK_LIMIT_US = 20.0

# Stated until a bench measures them. The preset buffer's drive is the plan's floor (its tail runs
# near 200 uA at tt), and its gm is that of the 64-fin input pair at half the tail.
PRESET_DRIVE_A = 150e-6
PRESET_GM_S = 3e-3
# The band-leg low-pass (1 Mohm, 30 pF) sets the time constant. The ring's error when fast falls is
# taken as 0.5 %, until bias_settle's residue on the band-leg gates is carried through the ring.
LEG_TAU_S = 30e-6
LEG_ERROR = 0.005


class BenchError(RuntimeError):
    """The bench itself did not run: compile error, crash or time-out."""


class NoLock(RuntimeError):
    """The model ran, and the logic declared no lock within LOCK_LIMIT_US."""


def levels(params):
    """vlo, vhi and vtop (V), as the bias fit reports them."""
    vlo = number(params, "bias.vlo")
    vhi = number(params, "bias.vhi")
    vtop = number(params, "bias.vtop")
    if not (0.0 < vlo < min(vhi, vtop) and max(vhi, vtop) < 1.0):
        raise ValueError(f"vhi and vtop must lie above vlo inside the supply: vlo {vlo}, vhi {vhi}, vtop {vtop}")
    return vlo, vhi, vtop


def window(params):
    edges = need(params, "window")
    if (not isinstance(edges, list) or len(edges) != 2
            or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in edges) or edges[0] >= edges[1]):
        raise ValueError("window must hold two rising voltages")
    return float(edges[0]), float(edges[1])


def include_text(params):
    """The model's include from run_model, then the levels and stated values the bench's top reads."""
    text, fitted = run_model.include_text(params)
    if not all(fitted):
        raise ValueError("the logic needs a fitted tuning curve in every band")
    vlo, vhi, vtop = levels(params)
    low, high = window(params)
    preset = params.get("preset", {})
    macros = [
        ("SL_BIAS_VLO", vlo), ("SL_BIAS_VHI", vhi), ("SL_BIAS_VTOP", vtop),
        ("SL_WINDOW_LO", low), ("SL_WINDOW_HI", high),
        ("SL_PRESET_DRIVE_A", preset.get("drive_a", PRESET_DRIVE_A)),
        ("SL_PRESET_GM_S", preset.get("gm_s", PRESET_GM_S)),
        ("SL_LEG_TAU_S", LEG_TAU_S),
    ]
    for name, value in macros:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{name} must be a positive number")
    lines = ["`ifndef SL_BENCH_PARAMS", "`define SL_BENCH_PARAMS"]
    lines += [f"`define {name} {run_model.sv_real(value)}" for name, value in macros]
    lines += ["`endif"]
    return text + "\n".join(lines) + "\n"


@contextlib.contextmanager
def work_folder(run_dir, name):
    """run_dir if given, else $SIGNOFF_DIR/name, else a temporary folder removed afterwards."""
    if run_dir:
        yield pathlib.Path(run_dir).resolve()
    elif "SIGNOFF_DIR" in os.environ:
        yield pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        with tempfile.TemporaryDirectory(prefix=f"{name}_bench.") as scratch:
            yield pathlib.Path(scratch)


def load(params_path):
    try:
        params = json.loads(pathlib.Path(params_path).read_text())
    except (OSError, json.JSONDecodeError) as failure:
        raise ValueError(f"cannot read the model parameters {params_path}: {failure}") from None
    if not isinstance(params, dict):
        raise ValueError(f"{params_path} does not hold a parameter object")
    return params


def compile_bench(params, run_dir):
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / run_model.INCLUDE).write_text(include_text(params))
    compiled = run_dir / COMPILED
    command = ["iverilog", "-g2012", "-I", str(run_dir), "-s", "logic_tb", "-o", str(compiled)]
    result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return compiled


def parse(text):
    """Checks, results and the end state from a bench log."""
    checks, results = [], {}
    done = timeout = False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "check" and words[2] in ("ok", "FAIL"):
            checks.append((words[1], words[2] == "ok", " ".join(words[3:])))
        elif len(words) == 4 and words[0] == "result" and words[2] == "=":
            try:
                results[words[1]] = float(words[3])
            except ValueError:
                raise BenchError(f"unreadable result line: {line}") from None
        elif words == ["done"]:
            done = True
        elif words and words[0] == "timeout":
            timeout = True
    return checks, results, done, timeout


def run_case(compiled, run_dir, **arguments):
    """One bench case; the plusargs are the keyword arguments."""
    command = ["vvp", "-n", str(compiled)] + [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text:
        raise BenchError(f"the bench crashed in case {arguments.get('name')}:\n{text}")
    checks, results, done, timeout = parse(text)
    if timeout:
        raise BenchError(f"case {arguments.get('name')} ran out of reference cycles:\n{text}")
    if not done:
        raise BenchError(f"case {arguments.get('name')} did not finish:\n{text}")
    return checks, results, text


def lock_times(params_path, run_dir=None, jobs=2):
    """Time to lock declared (us) from power-up at N = 12 and 16, with C1 at 0 V at time zero."""
    params_path = pathlib.Path(params_path)
    params = load(params_path)
    run_dir = pathlib.Path(run_dir) if run_dir is not None else params_path.parent / "power_up"
    compiled = compile_bench(params, run_dir)

    def one(n):
        checks, results, text = run_case(compiled, run_dir, name=f"power_up_n{n}", kind="lock", n=n,
                                         f_ref=F_REF, lock_us=LOCK_LIMIT_US, max_us=LOCK_LIMIT_US,
                                         leg_error=LEG_ERROR, watch=64)
        if "lock_us" not in results:
            raise NoLock(f"no lock within {LOCK_LIMIT_US} us at N = {n}:\n{text}")
        return results["lock_us"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        times = list(pool.map(one, DIVIDES))
    return dict(zip(DIVIDES, times))


def lock_us(params_path, run_dir=None):
    """The worse time to lock from power-up over N = 12 and 16 (us)."""
    return max(lock_times(params_path, run_dir).values())


def held_lock(params_path, n, leg_error, until_us=100.0, run_dir=None):
    """Power-up, then lock watched until until_us with the band legs settling from leg_error."""
    params_path = pathlib.Path(params_path)
    run_dir = pathlib.Path(run_dir) if run_dir is not None else params_path.parent / "power_up"
    compiled = compile_bench(load(params_path), run_dir)
    watch = round(until_us * 1e-6 * F_REF)
    checks, results, _ = run_case(compiled, run_dir, name=f"held_n{n}", kind="lock", n=n, f_ref=F_REF,
                                  lock_us=LOCK_LIMIT_US, leg_error=leg_error, watch=watch)
    return checks, results


# Ring frequency (GHz) at a fixed band and vctrl, by temperature (rows) and supply (columns), from the
# make drift run of the installed flat reference (doc/drift.md, schematic), at the band and lock voltage
# that the calibration rule with its drift margin gives at each corner and N on the model bench's fits.
# The reference's own current, and with it the pump's unit current and vlo and vhi, falls 4.9 to 5.0 %
# from -40 to 85 C and rises 8.2 % from 0.665 to 0.735 V at every process in the same run.
DRIFT_TEMPERATURES = (-40.0, 25.0, 85.0)
DRIFT_SUPPLIES = (0.665, 0.700, 0.735)
RING_DRIFT_GHZ = {
    ("tt", 16): ((4.1204, 4.1202, 4.0924), (4.0898, 4.0999, 4.0844), (4.1001, 4.1159, 4.1101)),  # band 4
    ("tt", 12): ((3.1176, 3.0490, 2.9575), (3.1051, 3.0477, 2.9701), (3.1192, 3.0705, 3.0062)),  # band 1
    ("ss", 16): ((4.1545, 4.2005, 4.2162), (4.0899, 4.1460, 4.1737), (4.0776, 4.1370, 4.1718)),  # band 5
    ("ss", 12): ((3.0789, 3.0559, 3.0107), (3.0582, 3.0446, 3.0106), (3.0672, 3.0595, 3.0343)),  # band 2
    ("ff", 16): ((4.2364, 4.1854, 4.1075), (4.2210, 4.1827, 4.1199), (4.2420, 4.2133, 4.1646)),  # band 3
    ("ff", 12): ((3.3094, 3.2078, 3.0824), (3.3165, 3.2282, 3.1201), (3.3465, 3.2702, 3.1798)),  # band 1
}
REFERENCE_TEMPERATURE_CHANGE = -0.049
REFERENCE_SUPPLY_CHANGE = 0.082


def fit_point(params):
    """Corner, supply (V) and temperature (C) of the fits."""
    corner = params.get("corner")
    if corner not in {key[0] for key in RING_DRIFT_GHZ}:
        raise ValueError(f"no ring drift figures for corner {corner!r}")
    return corner, number(params, "vdd"), number(params, "temp")


def inside(supply, temperature):
    if not (DRIFT_SUPPLIES[0] <= supply <= DRIFT_SUPPLIES[-1]
            and DRIFT_TEMPERATURES[0] <= temperature <= DRIFT_TEMPERATURES[-1]):
        raise ValueError(f"{supply} V, {temperature} C lies outside the drift figures")


def ring_frequency(corner, n, supply, temperature):
    """The drift table's frequency (GHz) at the corner's lock point for N, linear between its points."""
    inside(supply, temperature)
    if (corner, n) not in RING_DRIFT_GHZ:
        raise ValueError(f"no ring drift figures for corner {corner!r} at N = {n}")
    rows = [float(np.interp(supply, DRIFT_SUPPLIES, row)) for row in RING_DRIFT_GHZ[(corner, n)]]
    return float(np.interp(temperature, DRIFT_TEMPERATURES, rows))


def ring_factor(params, n, supply, temperature):
    """The ring's frequency at a fixed band and vctrl against the fits' own supply and temperature."""
    corner, fit_supply, fit_temperature = fit_point(params)
    return ring_frequency(corner, n, supply, temperature) / ring_frequency(corner, n, fit_supply, fit_temperature)


def reference_factor(params, supply, temperature):
    """The flat reference's current against the fits' own supply and temperature."""
    _, fit_supply, fit_temperature = fit_point(params)
    inside(supply, temperature)

    def current(v, t):
        return ((1 + REFERENCE_SUPPLY_CHANGE * (v - DRIFT_SUPPLIES[0]) / (DRIFT_SUPPLIES[-1] - DRIFT_SUPPLIES[0]))
                * (1 + REFERENCE_TEMPERATURE_CHANGE * (t - DRIFT_TEMPERATURES[0])
                   / (DRIFT_TEMPERATURES[-1] - DRIFT_TEMPERATURES[0])))

    return current(supply, temperature) / current(fit_supply, fit_temperature)


def at_start(params, factor):
    """The parameters with vlo, vhi and the pump's currents at the reference current of the ramp's start.

    vtop comes from the pump stack's saturation, not from the reference's current, so it stays."""
    moved = json.loads(json.dumps(params))
    for key in ("vlo", "vhi"):
        moved["bias"][key] = number(params, f"bias.{key}") * factor
    for key in ("i_up", "i_dn", "q_pair"):
        moved["pump"][key] = [value * factor for value in need(params, f"pump.{key}")]
    return moved


def table_calibration(params, n, supply, temperature):
    """Band and code that loopcalc's rules give on the fitted tuning tables at a supply and temperature,
    printed beside the code that the logic in the model sets, which counts whole cycles of a ring on
    the same tables."""
    ring = loopcalc.Ring(params)
    scale = ring_factor(params, n, supply, temperature)
    current = reference_factor(params, supply, temperature)
    vlo = number(params, "bias.vlo") * current
    vhi = number(params, "bias.vhi") * current
    band = loopcalc.choose_band_with_margin(ring, n, vlo, number(params, "bias.vtop"), scale)
    span = loopcalc.count(scale * ring.frequency(band, vhi)) - loopcalc.count(scale * ring.frequency(band, vlo))
    return band, loopcalc.icp_code(n, span)


def end_bandwidth(params, n, band, icp, supply, temperature):
    """Closed-loop bandwidth (Hz) with the calibrated band and code at another supply and temperature."""
    ring = loopcalc.Ring(params, bands=[band])
    scale = ring_factor(params, n, supply, temperature)
    vlock = ring.lock_voltage(band, n * F_REF / scale, window(params))
    current = reference_factor(params, supply, temperature) * loopcalc.pump_current(params, icp, vlock)
    bandwidth, _, _ = loopcalc.loop_figures(current, scale * ring.gain(band, vlock), number(params, "filter.r_ohm"),
                                            number(params, "filter.c1_f"), number(params, "filter.c2_f"), n)
    return bandwidth


# supply (V, None for the fits' own) and temperature (C) at the start, middle and end of each ramp
NOMINAL = (0.70, 25.0)
SLOW = (0.665, 85.0)
FAST = (0.735, -40.0)
RAMPS = {
    "cold to hot": ((None, -40.0), (None, 22.5), (None, 85.0)),
    "hot to cold": ((None, 85.0), (None, 22.5), (None, -40.0)),
    "from nominal": (NOMINAL, SLOW, FAST),
    "from the slow end": (SLOW, FAST, SLOW),
}
RAMP_CYCLES = 2500


def resolve(params, points):
    _, fit_supply, _ = fit_point(params)
    return [(fit_supply if supply is None else supply, temperature) for supply, temperature in points]


def rates(points, ramp_cycles=RAMP_CYCLES):
    """Temperature (C/us) and supply (mV/us) rates of the two legs."""
    leg_us = ramp_cycles / F_REF * 1e6
    legs = list(zip(points, points[1:]))
    return ([abs(end[1] - start[1]) / leg_us for start, end in legs],
            [abs(end[0] - start[0]) * 1e3 / leg_us for start, end in legs])


def drift_ramp(params_path, n, points, ramp_cycles=RAMP_CYCLES, run_dir=None):
    """Calibrate and lock at the first (supply, temperature) point, ramp to the second and on to the third,
    ramp_cycles each. The ring follows the drift table, and the logic's levels and the pump sit at the
    start's reference current throughout, because the bench's top carries no pump factor."""
    params_path = pathlib.Path(params_path)
    run_dir = pathlib.Path(run_dir) if run_dir is not None else params_path.parent / "power_up"
    params = load(params_path)
    points = resolve(params, points)
    factors = [ring_factor(params, n, *point) for point in points]
    compiled = compile_bench(at_start(params, reference_factor(params, *points[0])), run_dir)
    checks, results, _ = run_case(compiled, run_dir, name=f"ramp_n{n}", kind="ramp", n=n, f_ref=F_REF,
                                  max_us=LOCK_LIMIT_US, drift0=f"{factors[0]:.9f}", drift1=f"{factors[1]:.9f}",
                                  drift2=f"{factors[2]:.9f}", ramp_cycles=ramp_cycles, watch=0)
    return checks, results, factors


def ramp_summary(params, n, points, checks, results):
    """The ramp's figures and its misses, the bandwidth at both ends included."""
    misses = [f"{name} ({detail})" for name, ok, detail in checks if not ok]
    for key in ("band", "icp", "searches", "lost", "outside_cycles", "vctrl_min", "vctrl_max"):
        if key not in results:
            raise BenchError(f"the ramp printed no {key}")
    if results["searches"] != 0:
        misses.append(f"band searches started: {results['searches']:.0f}")
    bandwidths = []
    for supply, temperature in (points[0], points[-1]):
        try:
            bandwidth = end_bandwidth(params, n, int(results["band"]), int(results["icp"]), supply, temperature)
        except loopcalc.CalibrationError as failure:
            misses.append(f"bandwidth at {supply:.3f} V, {temperature:.0f} C: {failure}")
            bandwidth = float("nan")
        else:
            if not loopcalc.BW_LIMITS[0] <= bandwidth <= loopcalc.BW_LIMITS[1]:
                misses.append(f"bandwidth {bandwidth / 1e6:.2f} MHz at {supply:.3f} V, {temperature:.0f} C")
        bandwidths.append(bandwidth)
    return bandwidths, misses


def describe(checks, results):
    misses = [f"{name} ({detail})" for name, ok, detail in checks if not ok]
    return "; ".join(misses) if misses else "all checks pass"


def record_runs(params_path, run_dir, held, ramp):
    if held:
        for n, leg_error in ((16, LEG_ERROR), (12, -LEG_ERROR)):
            checks, results = held_lock(params_path, n, leg_error, run_dir=run_dir)
            print(f"held lock, N = {n}, band-leg error {leg_error * 100:+.1f} % settling with {LEG_TAU_S * 1e6:.0f} us: "
                  f"lock at {results.get('lock_us', float('nan')):.3f} us, {results.get('locked_cycles', 0):.0f} "
                  f"locked cycles to {results.get('sim_us', 0):.1f} us, {results.get('false_flags', 0):.0f} flags, "
                  f"vctrl {results.get('vctrl_min', float('nan')):.4f} to {results.get('vctrl_max', float('nan')):.4f} V, "
                  f"{describe(checks, results)}")
    if ramp:
        params = load(params_path)
        for n in DIVIDES:
            for label, points in RAMPS.items():
                points = resolve(params, points)
                checks, results, factors = drift_ramp(params_path, n, points, run_dir=run_dir)
                if "lock_us" not in results:
                    print(f"drift ramp {label}, N = {n}: no lock at the start, {describe(checks, results)}")
                    continue
                bandwidths, misses = ramp_summary(params, n, points, checks, results)
                try:
                    table = "band {}, code {}".format(*table_calibration(params, n, *points[0]))
                except loopcalc.CalibrationError as failure:
                    table = str(failure)
                pump = [reference_factor(params, *point) for point in (points[0], points[-1])]
                temperature_rates, supply_rates = rates(points)
                path = " to ".join(f"{supply:.3f} V {temperature:g} C" for supply, temperature in points)
                print(f"drift ramp {label}, N = {n}, {path}, legs of {RAMP_CYCLES} cycles at "
                      f"{temperature_rates[0]:.2f} and {temperature_rates[1]:.2f} C/us, {supply_rates[0]:.1f} and "
                      f"{supply_rates[1]:.1f} mV/us; ring x{factors[0]:.4f} to {factors[1]:.4f} to {factors[2]:.4f}, "
                      f"pump x{pump[0]:.4f} to {pump[1]:.4f}: band {results['band']:.0f}, code {results['icp']:.0f} "
                      f"(tuning tables: {table}), "
                      f"vctrl {results['vctrl_min']:.4f} to {results['vctrl_max']:.4f} V, "
                      f"{results['outside_cycles']:.0f} cycles outside the window, {results['lost']:.0f} losses of "
                      f"lock, {results['searches']:.0f} searches started, bandwidth {bandwidths[0] / 1e6:.2f} MHz "
                      f"at the start and {bandwidths[1] / 1e6:.2f} MHz at the end, "
                      f"{'; '.join(misses) if misses else 'all checks pass'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="fitted parameters of one corner (JSON)")
    parser.add_argument("--run-dir", help="where to compile and run (default: power_up beside the parameters)")
    parser.add_argument("--held", action="store_true", help="also hold lock to 100 us with the band legs settling")
    parser.add_argument("--ramp", action="store_true", help="also ramp supply and temperature in lock")
    options = parser.parse_args()
    try:
        times = lock_times(options.params, options.run_dir)
        for n, time_us in times.items():
            print(f"lock from power-up at N = {n}: {time_us:.3f} us")
        record_runs(options.params, options.run_dir, options.held, options.ramp)
    except (ValueError, BenchError) as failure:
        sys.exit(f"power_up: {failure}")
    print(f"model.lock_us = {max(times.values()):.3f}")


if __name__ == "__main__":
    main()
