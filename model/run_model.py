"""Run the real-number model (model/scilane_model.sv) in Icarus from a start state.

The PFD error is t_fb - t_ref at the PFD's inputs, positive when the reference edge comes first,
the same sign as the loop bench's measurement.
"""

import argparse
import json
import math
import pathlib
import subprocess
import sys
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import loopcalc  # noqa: E402
from loopcalc import need as field, number  # noqa: E402

SOURCES = [ROOT / "model" / "scilane_model.sv", ROOT / "model" / "model_run.sv"]
INCLUDE = "scilane_params.svh"
COMPILED = "scilane_model.vvp"
PAIR_S = 60e-12
DIVIDES = (12, 16)


class ModelRun(NamedTuple):
    t_ref: np.ndarray
    error: np.ndarray
    vctrl: np.ndarray
    vctrl_mid: np.ndarray


def numbers(params, path, count=None):
    values = field(params, path)
    if not isinstance(values, list) or not values:
        raise ValueError(f"{path} is not a list of numbers")
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{path} is not a list of numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{path} is not a list of finite numbers")
    if count is not None and len(array) != count:
        raise ValueError(f"{path} has {len(array)} values, expected {count}")
    return array


def whole(name, value, allowed):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in allowed:
        raise ValueError(f"{name} {value!r} is not a whole number in {allowed}")


def sv_list(values):
    return "'{" + ", ".join(sv_real(v) for v in values) + "}"


def sv_real(value):
    return f"{float(value):.17e}"


def ring_pieces(params):
    """Each band's table points and its pieces (c2, c1, c0) as loopcalc.Ring reads the tables, as arrays
    of 8 bands; a band without a table holds zeros and is marked unfitted. Every table must have the same
    number of points, so the model's arrays are rectangular."""
    bands = field(params, "ring.bands")
    if not isinstance(bands, dict) or not bands:
        raise ValueError("ring.bands has no band")
    unknown = set(bands) - {str(band) for band in range(8)}
    if unknown:
        raise ValueError(f"ring.bands has bands outside 0..7: {sorted(unknown)}")
    fitted = [str(band) in bands for band in range(8)]
    ring = loopcalc.Ring(params, bands=[band for band in range(8) if fitted[band]])
    sizes = {len(ring.tables[band][0]) for band in ring.tables}
    if len(sizes) != 1:
        raise ValueError(f"ring.bands tables differ in length: {sorted(sizes)}")
    points = sizes.pop()
    knots = np.zeros((8, points))
    curves = np.zeros((8, points - 2, 3))
    for band in ring.tables:
        knots[band] = ring.tables[band][0]
        curves[band] = ring.pieces(band)
    return knots, curves, fitted


def include_text(params):
    """The generated include: every fitted value the model reads, as macros."""
    pump_v = numbers(params, "pump.v")
    if len(pump_v) < 2 or np.any(np.diff(pump_v) <= 0):
        raise ValueError("pump.v must hold at least two increasing voltages")
    tables = {name: numbers(params, f"pump.{name}", len(pump_v)) for name in ("i_up", "i_dn", "q_pair")}
    # a fit without the filter's leakage gives none
    tables["i_leak"] = (numbers(params, "pump.i_leak", len(pump_v)) if "i_leak" in field(params, "pump")
                        else np.zeros(len(pump_v)))

    knots, curves, fitted = ring_pieces(params)

    reset = number(params, "pfd.reset_s")
    if reset <= 0:
        raise ValueError("pfd.reset_s must be positive")
    code = number(params, "pump.code")
    if code <= 0:
        raise ValueError("pump.code must be positive")
    for name in ("filter.r_ohm", "filter.c1_f", "filter.c2_f", "f_ref"):
        if number(params, name) <= 0:
            raise ValueError(f"{name} must be positive")

    # A short pulse carries the DC current where no charge run through the PFD was fitted (bench model).
    pump = field(params, "pump")
    short = {name: number(params, f"pump.{name}") if name in pump else 1.0 for name in ("k_up", "k_dn")}
    if min(short.values()) <= 0:
        raise ValueError("pump.k_up and pump.k_dn must be positive")

    # FBBUF is the REFBUF cell with the same load, so its delay stands in where FBBUF was not timed
    fbbuf = number(params, "delays.fbbuf_s" if "fbbuf_s" in field(params, "delays") else "delays.refbuf_s")

    macros = [
        ("SL_F_REF", sv_real(number(params, "f_ref"))),
        ("SL_FILTER_R", sv_real(number(params, "filter.r_ohm"))),
        ("SL_FILTER_C1", sv_real(number(params, "filter.c1_f"))),
        ("SL_FILTER_C2", sv_real(number(params, "filter.c2_f"))),
        ("SL_PFD_RESET_S", sv_real(reset)),
        ("SL_PFD_SKEW_S", sv_real(number(params, "pfd.skew_s"))),
        ("SL_DELAY_REFBUF_S", sv_real(number(params, "delays.refbuf_s"))),
        ("SL_DELAY_REPLICA_S", sv_real(number(params, "delays.replica_s"))),
        ("SL_DELAY_RETIME_S", sv_real(number(params, "delays.retime_s"))),
        ("SL_DELAY_SPINE_S", sv_real(number(params, "delays.spine_s"))),
        ("SL_DELAY_FBBUF_S", sv_real(fbbuf)),
        ("SL_PUMP_CODE", sv_real(code)),
        ("SL_PUMP_PAIR_S", sv_real(PAIR_S)),
        ("SL_PUMP_POINTS", str(len(pump_v))),
        ("SL_PUMP_V", sv_list(pump_v)),
        ("SL_PUMP_I_UP", sv_list(tables["i_up"])),
        ("SL_PUMP_I_DN", sv_list(tables["i_dn"])),
        ("SL_PUMP_SHORT_UP", sv_real(short["k_up"])),
        ("SL_PUMP_SHORT_DN", sv_real(short["k_dn"])),
        ("SL_PUMP_Q_PAIR", sv_list(tables["q_pair"])),
        ("SL_PUMP_I_LEAK", sv_list(tables["i_leak"])),
        ("SL_RING_FITTED", "'{" + ", ".join("1'b1" if f else "1'b0" for f in fitted) + "}"),
        ("SL_RING_POINTS", str(knots.shape[1])),
        ("SL_RING_V", sv_list(knots.ravel())),
        ("SL_RING_C2", sv_list(curves[:, :, 0].ravel())),
        ("SL_RING_C1", sv_list(curves[:, :, 1].ravel())),
        ("SL_RING_C0", sv_list(curves[:, :, 2].ravel())),
    ]
    corner = params.get("corner", "unnamed")
    lines = [f"// Fitted parameters at corner {corner}, written by model/run_model.py", "",
             "`ifndef SL_PARAMS", "`define SL_PARAMS"]
    lines += [f"`define {name} {value}" for name, value in macros]
    lines += ["`endif"]
    return "\n".join(lines) + "\n", fitted


def compile_model(params, run_dir):
    """Write the include and compile, unless the run folder already holds this exact build."""
    text, fitted = include_text(params)
    run_dir.mkdir(parents=True, exist_ok=True)
    include = run_dir / INCLUDE
    compiled = run_dir / COMPILED
    fresh = (compiled.exists() and include.exists() and include.read_text() == text
             and all(compiled.stat().st_mtime >= source.stat().st_mtime for source in SOURCES))
    if not fresh:
        include.write_text(text)
        command = ["iverilog", "-g2012", "-I", str(run_dir), "-s", "model_run", "-o", str(compiled)]
        result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return compiled, fitted


def run_model(params_path, *, band, icp, n, vctrl, vc1, start_error, cycles, freq_step=0.0, step_cycle=0,
              run_dir=None):
    """Per reference cycle: the reference edge's time at the PFD (s), the PFD error t_fb - t_ref (s),
    vctrl at that edge and half a reference period later (V).

    The start state holds at 0.4 Tref before the first feedback edge at the PFD, with the pump idle
    (the loop bench's release of hold): vctrl, the voltage vc1 on C1 behind R, and start_error, the
    first cycle's PFD error. The reference period becomes Tref / (1 + freq_step) after edge step_cycle.
    A NaN error marks a reference edge with no feedback edge within half a period. The model is
    compiled once into run_dir (default: the parameter file's folder).
    """
    params_path = pathlib.Path(params_path)
    try:
        params = json.loads(params_path.read_text())
    except (OSError, json.JSONDecodeError) as failure:
        raise ValueError(f"cannot read the model parameters {params_path}: {failure}") from None
    if not isinstance(params, dict):
        raise ValueError(f"{params_path} does not hold a parameter object")
    run_dir = (pathlib.Path(run_dir) if run_dir is not None else params_path.parent).resolve()

    t_ref = 1 / number(params, "f_ref")
    whole("band", band, range(8))
    whole("icp", icp, range(1, 64))
    whole("N", n, DIVIDES)
    whole("cycles", cycles, range(2, 100001))
    whole("step cycle", step_cycle, range(cycles))
    if not (math.isfinite(vctrl) and math.isfinite(vc1)):
        raise ValueError("the start voltages must be finite")
    if not (math.isfinite(start_error) and abs(start_error) < 0.25 * t_ref):
        raise ValueError(f"start error {start_error} s is not within a quarter of the reference period")
    if not (math.isfinite(freq_step) and abs(freq_step) < 0.1):
        raise ValueError(f"frequency step {freq_step} is not within 10 %")

    compiled, fitted = compile_model(params, run_dir)
    if not fitted[band]:
        raise ValueError(f"band {band} has no fitted tuning curve in {params_path}")

    args = {"band": band, "icp": icp, "n": n, "vctrl": f"{vctrl:.17e}", "vc1": f"{vc1:.17e}",
            "error": f"{start_error:.17e}", "cycles": cycles, "step": f"{freq_step:.17e}",
            "step_cycle": step_cycle}
    command = ["vvp", "-n", str(compiled)] + [f"+{key}={value}" for key, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise RuntimeError(f"the model run failed:\n{result.stdout}{result.stderr}")

    ref_edges, vctrl_at_ref, fb_edges, vctrl_mid = [], [], [], []
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "ref":
            ref_edges.append(float(words[1]) * 1e-12)
            vctrl_at_ref.append(float(words[2]))
        elif words and words[0] == "fb":
            fb_edges.append(float(words[1]) * 1e-12)
        elif words and words[0] == "mid":
            vctrl_mid.append(float(words[2]))
    if len(ref_edges) != cycles or len(vctrl_mid) != cycles:
        raise RuntimeError(f"the model printed {len(ref_edges)} reference edges and {len(vctrl_mid)} "
                           f"mid-cycle values, expected {cycles}")
    t_ref_edges = np.array(ref_edges)
    return ModelRun(t_ref_edges, measure.pair_errors(t_ref_edges, fb_edges), np.array(vctrl_at_ref),
                    np.array(vctrl_mid))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="fitted parameters (JSON)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--icp", type=int, required=True)
    parser.add_argument("--n", type=int, required=True, choices=DIVIDES)
    parser.add_argument("--vctrl", type=float, required=True, help="vctrl at the start (V)")
    parser.add_argument("--vc1", type=float, help="voltage on C1 at the start (V), default vctrl")
    parser.add_argument("--start-error", type=float, required=True, help="first PFD error, t_fb - t_ref (s)")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--freq-step", type=float, default=0.0, help="relative reference frequency step")
    parser.add_argument("--step-cycle", type=int, default=0)
    parser.add_argument("--run-dir", help="where to compile and run (default: the parameter file's folder)")
    options = parser.parse_args()

    try:
        run = run_model(options.params, band=options.band, icp=options.icp, n=options.n, vctrl=options.vctrl,
                        vc1=options.vctrl if options.vc1 is None else options.vc1,
                        start_error=options.start_error, cycles=options.cycles, freq_step=options.freq_step,
                        step_cycle=options.step_cycle, run_dir=options.run_dir)
    except (ValueError, RuntimeError) as failure:
        sys.exit(f"run_model: {failure}")
    print("cycle t_ref_s error_s vctrl_v")
    for cycle, (t, error, v, _) in enumerate(zip(*run)):
        print(f"{cycle} {t:.6e} {error:.6e} {v:.6f}")


if __name__ == "__main__":
    main()
