#!/usr/bin/env python3
"""Bench model: block fits at the corner, then range, bandwidth and margin from the fitted loop."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import loopcalc  # noqa: E402
import noise  # noqa: E402
import power_up  # noqa: E402

JOBS = 2
# random jitter is a row at ss only, and its runs cost about 200 CPU s
NOISE_CORNERS = ("ss",)
FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_pct", "bw12_mhz", "bw16_mhz", "pm12_deg", "pm16_deg",
           "bw12_min_mhz", "bw12_max_mhz", "bw16_min_mhz", "bw16_max_mhz")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "model_runs.log"), "w") as log:
        try:
            bench = fit.Fit(corner, folder, header, netlist, JOBS, log=log)
            params = bench.run(fit.PARTS, list(fit.BANDS))
            figures, cases = loopcalc.evaluate(params)
            jitter = None
            if corner in NOISE_CORNERS:
                try:
                    jitter = noise.estimate(bench, params, folder)
                except (noise.NoiseError, fit.FitError) as missed:
                    # the other figures stand; rj then has no value and fails
                    bench.note(f"random jitter: {str(missed).splitlines()[0]}, so rj_ps is not printed")
            try:
                lock = power_up.lock_times(os.path.join(folder, "params.json"), os.path.join(folder, "power_up"))
            except power_up.NoLock as missed:
                # the other figures stand; lock_time then has no value and fails
                lock = None
                bench.note(f"lock from power-up: {str(missed).splitlines()[0]}, so lock_us is not printed")
        except (fit.FitError, loopcalc.ParamsError, loopcalc.CalibrationError, power_up.BenchError,
                ValueError) as failure:
            print(f"model bench failed: {failure}", file=sys.stderr)
            log.write(f"failed: {failure}\n")
            return 1

        for case in cases:
            if case["quantum"] != "span":
                continue
            quanta = [other for other in cases if (other["n"], other["r_share"], other["c_share"])
                      == (case["n"], case["r_share"], case["c_share"]) and other["quantum"] != "span"]
            steps = ", ".join(f"{other['quantum']} icp {other['icp']} {other['bw'] / 1e6:.2f} MHz "
                              f"{other['pm']:.1f} deg" for other in quanta)
            bench.note(f"N {case['n']}, R x{case['r_share']}, C x{case['c_share']}: band {case['band']}, "
                       f"lock {case['vlock']:.4f} V, Kvco {case['kvco'] / 1e9:.3f} GHz/V, span {case['span']} "
                       f"counts, icp {case['icp']} ({case['icp_a'] * 1e6:.1f} uA), crossover "
                       f"{case['fc'] / 1e6:.2f} MHz, bandwidth {case['bw'] / 1e6:.2f} MHz, margin "
                       f"{case['pm']:.1f} deg; {steps}")
        runs = "; ".join(f"R and C x{params['spread'][tag]['rscale']} from {params['spread'][tag]['runs']}"
                         for tag in sorted(params["spread"]))
        bench.note(f"figures below: model, fitted at {corner} on the schematic blocks; fmin, fmax and "
                   f"overlap from runs ring_b0 to ring_b7 inside the window of run pump_dc; bandwidth and "
                   f"margin worst over R and C at 0.8 and 1.2 with the ring's tables at each ({runs}), "
                   f"pump_dc's current scaled as 1/R, vlo and vhi of run bias held, the span counted one "
                   f"either way and the pump code one step either way")
        if lock:
            bench.note(f"lock from power-up (model around rtl/, C1 at 0 V): {lock[12]:.3f} us at N = 12, "
                       f"{lock[16]:.3f} us at N = 16")
        cpu = cpu_seconds()
        bench.note(f"cpu: {cpu:.0f} s for the whole bench")
        for name in FIGURES:
            print(f"{name} = {figures[name]:.4f}")
        if lock:
            print(f"lock_us = {max(lock.values()):.4f}")
        if jitter:
            for name in ("rj_ps", "rj12_ps", "rj16_ps"):
                print(f"{name} = {jitter[name]:.4f}")
        print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
