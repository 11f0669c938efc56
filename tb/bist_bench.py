#!/usr/bin/env python3
"""Self-test bench: sl_logic's self-test run around the loop model at the tt, ss and ff loops of tests/cases."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loopcalc  # noqa: E402
import power_up  # noqa: E402
import run_model  # noqa: E402

LOOPS = {corner: ROOT / "tests" / "cases" / f"logic_loop_{corner}.json" for corner in ("tt", "ss", "ff")}
SOURCES = ([ROOT / "model" / "scilane_model.sv", ROOT / "tb" / "scilane_top.sv", ROOT / "tb" / "bist_tb.sv"]
           + sorted((ROOT / "rtl").glob("*.sv")))
COMPILED = "bist_tb.vvp"
F_REF = 250e6
BANDS = 8

# A count covers 64 reference cycles of the ring divided by 8.
COUNT_SECONDS = 64 / F_REF / 8

# A window's two partial cycles leave less than a count, and half a count more covers the preset's last
# settling. The span is the difference of two counts.
COUNT_TOLERANCE = 1.5
SPAN_TOLERANCE = 2.0

# N, sampler offset (ps) and the sign the self-test must read
CASES = ((16, 10.0, 1), (12, -10.0, 0))


def curve(loop, band, v):
    """The band's tuning curve as the model reads it (loopcalc.Ring's pieces)."""
    return loopcalc.Ring(loop, bands=[band]).frequency(band, v)


def expected_count(loop, band, v):
    """Counts of the fitted curve over one 64-cycle window."""
    return curve(loop, band, v) * COUNT_SECONDS


def count_error(loop, results):
    """The largest distance of a band's count from the fitted curve, over the counts that ran."""
    vlo, _, vtop = power_up.levels(loop)
    errors = [abs(results[f"count_{level}_{band}"] - expected_count(loop, band, v))
              for band in range(BANDS) for level, v in (("vlo", vlo), ("vtop", vtop))
              if f"count_{level}_{band}" in results]
    return max(errors, default=None)


def judge(loop, sign, results):
    """Items of one self-test run as (name, ok, figures)."""
    vlo, vhi, vtop = power_up.levels(loop)
    items = []

    def result(key):
        value = results.get(key)
        if value is None:
            raise KeyError(key)
        return value

    def item(name, evaluate):
        try:
            items.append((name,) + evaluate())
        except KeyError as missing:
            items.append((name, False, f"no result {missing.args[0]}"))

    def count_item(band, level, v):
        def evaluate():
            count = result(f"count_{level}_{band}")
            expected = expected_count(loop, band, v)
            return abs(count - expected) <= COUNT_TOLERANCE, f"{count:.0f} against {expected:.1f}"
        item(f"band {band} at {level}", evaluate)

    for band in range(BANDS):
        count_item(band, "vlo", vlo)
        count_item(band, "vtop", vtop)

    def span():
        band = int(result("band"))
        if not 0 <= band < BANDS:
            raise KeyError("band")
        expected = expected_count(loop, band, vhi) - expected_count(loop, band, vlo)
        measured = result("span")
        return (abs(measured - expected) <= SPAN_TOLERANCE,
                f"{measured:.0f} against {expected:.1f} in band {band}")

    def lock():
        return result("held") == 1, "held" if result("held") == 1 else "not declared or not held"

    def sampler():
        if result("held") != 1:
            return False, "not read, no lock"
        read = result("sign")
        return read == sign, f"sign {read:.0f} against {sign}, {result('ones'):.0f} ones in 64"

    def loss():
        flagged = result("flagged") == 1
        return flagged, f"flagged after {result('detect_cycles'):.0f} cycles" if flagged else "not flagged"

    def finished():
        return result("finished") == 1, f"{result('bist_us'):.2f} us" if result("finished") == 1 else "not done"

    item("self-test done", finished)
    item("span", span)
    item("lock", lock)
    item("sampler sign", sampler)
    item("forced loss of lock", loss)
    return items


def compile_bench(loop, run_dir):
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / run_model.INCLUDE).write_text(power_up.include_text(loop))
    compiled = run_dir / COMPILED
    command = ["iverilog", "-g2012", "-I", str(run_dir), "-s", "bist_tb", "-o", str(compiled)]
    result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise power_up.BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return compiled


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", help="where to compile and run (default: $SIGNOFF_DIR/bist or a temporary folder)")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side")
    options = parser.parse_args()

    with power_up.work_folder(options.run_dir, "bist") as work:
        try:
            jobs = []
            for corner, path in LOOPS.items():
                loop = power_up.load(path)
                power_up.levels(loop)
                compiled = compile_bench(loop, work / corner)
                jobs += [(corner, loop, compiled, n, offset, sign) for n, offset, sign in CASES]

            def run(job):
                corner, loop, compiled, n, offset, sign = job
                _, results, _ = power_up.run_case(compiled, compiled.parent, name=f"{corner}_n{n}", n=n,
                                                  f_ref=F_REF, offset_ps=offset)
                return job, results

            with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
                runs = list(pool.map(run, jobs))
        except (ValueError, KeyError, power_up.BenchError) as failure:
            sys.exit(f"bist_bench: {failure}")

    items = failed = 0
    worst = None
    for (corner, loop, _, n, offset, sign), results in runs:
        print(f"{corner}, N = {n}, sampler offset {offset:+.0f} ps")
        for name, ok, figures in judge(loop, sign, results):
            items += 1
            failed += not ok
            print(f"  {name}: {'pass' if ok else 'FAIL'} ({figures})")
        error = count_error(loop, results)
        if error is not None:
            worst = error if worst is None else max(worst, error)
    print(f"items = {items}")
    if worst is not None:
        print(f"count_error = {worst:.2f}")
    print(f"failures = {failed}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
