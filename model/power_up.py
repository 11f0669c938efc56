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


# Ring drift at a fixed band, vctrl and leg current, stated until the drift runs measure it: +1 % for
# +1 % of supply (about 5 % for 5 %), and 2 % over -40 to 85 C, faster when cold.
SUPPLY_DRIFT = 1.0
TEMPERATURE_DRIFT = -0.02 / 125.0


def drift_factor(supply, temperature):
    """The ring's frequency factor at a relative supply change and a temperature (C), 1 at 0.70 V, 25 C."""
    return (1.0 + SUPPLY_DRIFT * supply) * (1.0 + TEMPERATURE_DRIFT * (temperature - 25.0))


def held_lock(params_path, n, leg_error, until_us=100.0, run_dir=None):
    """Power-up, then lock watched until until_us with the band legs settling from leg_error."""
    params_path = pathlib.Path(params_path)
    run_dir = pathlib.Path(run_dir) if run_dir is not None else params_path.parent / "power_up"
    compiled = compile_bench(load(params_path), run_dir)
    watch = round(until_us * 1e-6 * F_REF)
    checks, results, _ = run_case(compiled, run_dir, name=f"held_n{n}", kind="lock", n=n, f_ref=F_REF,
                                  lock_us=LOCK_LIMIT_US, leg_error=leg_error, watch=watch)
    return checks, results


def drift_ramp(params_path, n, start, middle, end, ramp_cycles=2500, run_dir=None):
    """Lock at the (supply, temperature) start, ramp to middle and on to end, ramp_cycles each."""
    params_path = pathlib.Path(params_path)
    run_dir = pathlib.Path(run_dir) if run_dir is not None else params_path.parent / "power_up"
    compiled = compile_bench(load(params_path), run_dir)
    factors = [drift_factor(*point) for point in (start, middle, end)]
    checks, results, _ = run_case(compiled, run_dir, name=f"ramp_n{n}", kind="ramp", n=n, f_ref=F_REF,
                                  max_us=LOCK_LIMIT_US, drift0=f"{factors[0]:.9f}", drift1=f"{factors[1]:.9f}",
                                  drift2=f"{factors[2]:.9f}", ramp_cycles=ramp_cycles, watch=0)
    return checks, results, factors


# supply change and temperature (C) at the ends of the ramps
NOMINAL = (0.0, 25.0)
SLOW = (-0.05, 85.0)
FAST = (0.05, -40.0)
RAMPS = {"from nominal": (NOMINAL, SLOW, FAST), "from the slow end": (SLOW, FAST, SLOW)}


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
        for n in DIVIDES:
            for label, points in RAMPS.items():
                checks, results, factors = drift_ramp(params_path, n, *points, run_dir=run_dir)
                print(f"drift ramp {label}, N = {n}, ring factor {factors[0]:.4f} to {factors[1]:.4f} to "
                      f"{factors[2]:.4f}: band {results.get('band', float('nan')):.0f}, "
                      f"vctrl {results.get('vctrl_min', float('nan')):.4f} to {results.get('vctrl_max', float('nan')):.4f} V, "
                      f"{results.get('outside_cycles', float('nan')):.0f} cycles outside the window, "
                      f"{results.get('lost', float('nan')):.0f} losses of lock, {describe(checks, results)}")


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
