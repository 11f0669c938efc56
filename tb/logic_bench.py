#!/usr/bin/env python3
"""Self-checking logic bench: sl_logic around the loop model at the tt, ss and ff loops from the fits."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loopcalc  # noqa: E402
import power_up  # noqa: E402

LOOPS = {corner: ROOT / "tests" / "cases" / f"logic_loop_{corner}.json" for corner in ("tt", "ss", "ff")}
F_REF = 250e6
DIVIDES = (12, 16)
PLACES = (0.05, 0.45, 0.55, 0.7, 0.95)
LOCK_US = 4.0
SETTLE_US = 20.0
WATCH = 128
QUIET_CYCLES = 10000
OFFSET_PS = 10.0
ERROR_SIGNS = {"ref_up_1pc": 1, "ref_down_1pc": -1}
FIGURES = ("failures", "cases", "detect_cycles", "false_flags", "locked_cycles", "x_outputs")


def curve(loop, band, v):
    """The band's tuning curve as the model reads it (loopcalc.Ring's pieces)."""
    return loopcalc.Ring(loop, bands=[band]).frequency(band, v)


def home_band(loop, target, vlo):
    """The band whose bottom at vlo lies below the target, with a band above it to measure the step."""
    bands = [b for b in range(7) if curve(loop, b, vlo) < target]
    return bands[-1] if bands else 0


def accumulator_values(n):
    """acc in half counts that the lock rule allows (|acc| <= 1 count); at N = 16 acc stays even."""
    return (-2, 0, 2) if n == 16 else (-2, -1, 0, 1, 2)


def cases_for(corner, loop):
    vlo, _, vtop = power_up.levels(loop)
    cases = []
    for n in DIVIDES:
        cases.append(dict(name=f"{corner}_n{n}_lock", kind="lock", n=n, f_ref=F_REF, lock_us=LOCK_US,
                          leg_error=power_up.LEG_ERROR, watch=WATCH))

        # references across a band step above the band that holds the nominal target, and on its edge
        band = home_band(loop, n * F_REF, vlo)
        bottom = curve(loop, band, vlo)
        step = curve(loop, band + 1, vlo) - bottom
        for place in (0.0,) + PLACES:
            label = "edge" if place == 0.0 else f"step{place:.2f}"
            cases.append(dict(name=f"{corner}_n{n}_band{band}_{label}", kind="lock", n=n,
                              f_ref=(bottom + place * step) / n, lock_us=SETTLE_US, max_us=SETTLE_US,
                              watch=WATCH))

    # beyond the top band's reach at vtop
    top = curve(loop, 7, vtop)
    cases.append(dict(name=f"{corner}_n16_above_band7", kind="fail", n=16, f_ref=1.03 * top / 16,
                      max_us=SETTLE_US, watch=0))

    if corner != "tt":
        return cases

    for n in DIVIDES:
        # sampler offsets hold the bit at one value in lock
        for sign, bit in ((1, 1), (-1, 0)):
            cases.append(dict(name=f"tt_n{n}_sampler_{'plus' if sign > 0 else 'minus'}10ps", kind="lock", n=n,
                              f_ref=F_REF, lock_us=LOCK_US, offset_ps=sign * OFFSET_PS, bit=bit, watch=2 * WATCH,
                              leg_error=power_up.LEG_ERROR))

        # inside band 0, so no bit is kept, and below it, where calibration must fail
        bottom = curve(loop, 0, vlo)
        step = curve(loop, 1, vlo) - bottom
        cases.append(dict(name=f"tt_n{n}_band0_inside", kind="lock", n=n, f_ref=(bottom + 0.5 * step) / n,
                          lock_us=SETTLE_US, max_us=SETTLE_US, watch=WATCH))
        cases.append(dict(name=f"tt_n{n}_band0_below", kind="fail", n=n, f_ref=(bottom - 0.5 * step) / n,
                          max_us=SETTLE_US, watch=0))

        # 1 % frequency error from every accumulator value that lock allows, and from every prescaler
        # phase where acc starts a count on the far side of the flag
        for acc in accumulator_values(n):
            for label, sign in ERROR_SIGNS.items():
                far = acc * sign > 0 and abs(acc) == 2
                for presc in range(8) if far else (0,):
                    suffix = f"_presc{presc}" if far else ""
                    cases.append(dict(name=f"tt_n{n}_detect_acc{acc:+d}_{label}{suffix}", kind="detect", n=n,
                                      f_ref=F_REF, max_us=SETTLE_US, acc=acc, sign=sign, presc_start=presc,
                                      watch=0))

    cases.append(dict(name="tt_n16_quiet", kind="lock", n=16, f_ref=F_REF, lock_us=LOCK_US,
                      leg_error=power_up.LEG_ERROR, watch=QUIET_CYCLES))
    return cases


def summary(results):
    parts = []
    for key, label, form in (("lock_us", "lock", "{:.2f} us"), ("fail_us", "cal_fail", "{:.2f} us"),
                             ("band", "band", "{:.0f}"), ("icp", "icp", "{:.0f}"),
                             ("detect_cycles", "flag after", "{:.0f} cycles")):
        if key in results:
            parts.append(f"{label} {form.format(results[key])}")
    if "vctrl_min" in results:
        parts.append(f"vctrl {results['vctrl_min']:.3f} to {results['vctrl_max']:.3f} V")
    return ", ".join(parts)


def reset_test():
    # The script exits 1 when an output is unknown, and still prints the count, so only a missing
    # count or an exit that disagrees with it means the test did not run.
    result = subprocess.run(["bash", str(ROOT / "tb" / "reset_test.sh")], capture_output=True, text=True)
    found = re.search(r"^logic\.x_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if not found or result.returncode != (0 if int(found.group(1)) == 0 else 1):
        raise power_up.BenchError(f"the reset test did not run:\n{result.stdout}{result.stderr}")
    return int(found.group(1))


def case_misses(case, checks, results):
    misses = [f"{name} ({detail})" for name, ok, detail in checks if not ok]
    if not checks:
        misses.append("no checks ran")
    if case["kind"] == "detect" and "detect_cycles" not in results:
        misses.append("no detect figure")
    return misses


def totals(outcomes, x_outputs):
    """Failed case names and the bench figures from (case, checks, results) of every case run.

    A detect case without a detect figure never locked, so the error was never applied. It counts
    as a failure with an infinite detect time, and detect_cycles then has no finite value."""
    failed, detect, flags, locked = [], [], 0, 0
    for case, checks, results in outcomes:
        if case_misses(case, checks, results):
            failed.append(case["name"])
        if case["kind"] == "detect":
            detect.append(results.get("detect_cycles", math.inf))
        flags += int(results.get("false_flags", 0))
        locked += int(results.get("locked_cycles", 0))
    figures = {"failures": len(failed), "cases": len(outcomes),
               "detect_cycles": max(detect) if detect else None, "false_flags": flags,
               "locked_cycles": locked, "x_outputs": x_outputs}
    return failed, figures


def figure_lines(figures):
    """The "name = value" lines of the finite figures, and the names of those with none."""
    lines, unmeasured = [], []
    for name in FIGURES:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            unmeasured.append(name)
        else:
            lines.append(f"{name} = {int(value)}")
    return lines, unmeasured


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", help="where to compile and run (default: $SIGNOFF_DIR/logic or a temporary folder)")
    parser.add_argument("--jobs", type=int, default=2, help="cases run side by side")
    parser.add_argument("--only", help="run only the cases whose name contains this")
    options = parser.parse_args()

    with power_up.work_folder(options.run_dir, "logic") as work:
        try:
            jobs = []
            for corner, path in LOOPS.items():
                loop = power_up.load(path)
                if loop.get("corner") != corner or not str(loop.get("about", "")).startswith("Generated by"):
                    raise ValueError(f"{path.name} is not a loop generated at {corner} (make logic-loops)")
                cases = [case for case in cases_for(corner, loop) if not options.only or options.only in case["name"]]
                if not cases:
                    continue
                compiled = power_up.compile_bench(loop, work / corner)
                jobs += [(compiled, work / corner, case) for case in cases]

            def run(job):
                compiled, folder, case = job
                return case, power_up.run_case(compiled, folder, **case)

            outcomes = []
            with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
                for case, (checks, results, _) in pool.map(run, jobs):
                    outcomes.append((case, checks, results))
                    misses = case_misses(case, checks, results)
                    if misses:
                        print(f"case {case['name']}: FAIL {'; '.join(misses)} [{summary(results)}]")
                    else:
                        print(f"case {case['name']}: pass [{summary(results)}]")
            x_outputs = reset_test()
        except (ValueError, power_up.BenchError) as failure:
            sys.exit(f"logic_bench: {failure}")

    failed, figures = totals(outcomes, x_outputs)
    for name in failed:
        print(f"failed case: {name}")
    lines, unmeasured = figure_lines(figures)
    for line in lines:
        print(line)

    # A detect case that never locked leaves detect_cycles out, so the sign-off finds its row
    # unmeasured and fails it, and still judges the other figures.
    if figures["detect_cycles"] == math.inf:
        print("logic_bench: detect_cycles not printed, a detect case never locked", file=sys.stderr)
    missing = [name for name in unmeasured if figures[name] is None]
    if missing:
        sys.exit(f"logic_bench: no figure for {', '.join(missing)}")


if __name__ == "__main__":
    main()
