#!/usr/bin/env python3
"""Draws the datasheet plots from the runs left in build/ by `make blocks` and the loop bench."""

import argparse
import glob
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

FOOTER = "made by doc/plots.py from {run}"


def tuning_points(log):
    text = open(log).read()
    points = re.findall(r"^f_b(\d)_v(\d+) = ([-+0-9.eE]+)\s*$", text, re.M)
    if not points:
        raise ValueError(f"no tuning points in {log}")
    return points


def tuning(logs, out, label):
    figure, panes = plt.subplots(1, len(logs), figsize=(8.5, 3.6), dpi=110, sharey=True)
    figure.suptitle(f"Tuning curves, {label}", fontsize=10)
    for axes, (corner, log) in zip(np.atleast_1d(panes), logs.items()):
        points = tuning_points(log)
        for band in range(8):
            rows = sorted((int(v) / 100, float(f)) for b, v, f in points if int(b) == band)
            axes.plot([r[0] for r in rows], [r[1] for r in rows], marker=".", label=f"band {band}")
        axes.axhspan(2.9, 4.1, color="0.93", zorder=0)
        axes.axhline(4.0, color="0.5", linewidth=0.8, linestyle="--")
        axes.set_xlabel("vctrl (V)")
        axes.set_title(corner, fontsize=9)
    np.atleast_1d(panes)[0].set_ylabel("frequency (GHz)")
    np.atleast_1d(panes)[-1].legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.01, FOOTER.format(run="vco_tune at " + ", ".join(logs)), fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(out)


def released(deck):
    found = re.search(r"(?m)^vhold hold_s 0 pwl\(0 0 200p \{vdd\} ([0-9.eE+-]+)", open(deck).read())
    if not found:
        raise ValueError(f"no hold release in {deck}")
    return float(found.group(1))


def logged_errors(log, label):
    found = re.findall(rf"^{label}: errors (.*)$", open(log).read(), re.M)
    if not found:
        raise ValueError(f"no '{label}: errors' line in {log}")
    return np.array([float(x) for x in found[-1].split()])


# how each settling run's deck was made, for the footer
SETTLING = {"settle_event": "ring and dividers event-driven, fitted at {corner}", "settle": "whole loop on transistors"}


def settling_run(log):
    """The run that gave lock_pp_ps, its judged cycles and all its cycles, from the bench's figures line."""
    found = re.findall(r"^figures: lock_pp_ps from run (\w+) \(.*\), its last (\d+) of (\d+) cycles\s*$",
                       open(log).read(), re.M)
    if not found:
        raise ValueError(f"no 'figures: lock_pp_ps from run' line in {log}")
    run, judged, cycles = found[-1][0], int(found[-1][1]), int(found[-1][2])
    if run not in SETTLING:
        raise ValueError(f"{log}: lock_pp_ps comes from run {run}, which is not a settling run")
    if not 0 < judged <= cycles:
        raise ValueError(f"{log}: {judged} judged of {cycles} cycles")
    return run, judged, cycles


def settling_errors(folder, run, cycles):
    """fb_r - ref_r in ps over the run's cycles, with its edges taken as the loop bench takes them."""
    t, signals = measure.load_wrdata(os.path.join(folder, f"{run}.txt"), loop.NAMES)
    release = released(os.path.join(folder, f"{run}.sp"))
    vdd = signals["ref"].max()
    ref_r = measure.crossings(t, signals["ref_r"], vdd / 2, "rise")
    fb_r = measure.crossings(t, signals["fb_r"], vdd / 2, "rise")
    ref_r = ref_r[ref_r > release]
    fb_r = fb_r[fb_r > release - 0.1 * loop.T_REF]
    errors = measure.pair_errors(ref_r[:cycles], fb_r) * 1e12
    if len(errors) < cycles or not np.all(np.isfinite(errors)):
        raise ValueError(f"{run}.txt has {np.sum(np.isfinite(errors))} compared edges after the release, "
                         f"{cycles} needed")
    return (t, signals, release), errors


def lock(folder, out, corner, label):
    log = os.path.join(folder, "loop_runs.log")
    run, judged, cycles = settling_run(log)
    (t, signals, release), errors = settling_errors(folder, run, cycles)
    # the waveform must be the run whose errors the log gives
    logged = logged_errors(log, f"run {run}")
    if len(logged) != cycles or np.max(np.abs(logged - errors)) > 0.05:
        raise ValueError(f"{run}.txt does not give the errors that {log} logs for run {run}")
    model = logged_errors(log, f"model {run}")
    if len(model) != cycles:
        raise ValueError(f"{log}: the model of run {run} has {len(model)} errors, {cycles} expected")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=110, sharex=True)
    top.plot(np.arange(cycles), errors, marker=".", label="transistors")
    top.plot(np.arange(cycles), model, linestyle="--", label="model, same start")
    top.axvspan(cycles - judged, cycles - 1, color="0.92", zorder=0)
    top.set_ylabel("fb_r - ref_r (ps)")
    top.set_title(f"Loop settling at {corner}, 4.0 GHz\n{label}", fontsize=10)
    top.legend(fontsize=7)
    window = t >= release
    bottom.plot((t[window] - release) / loop.T_REF, signals["vctrl"][window] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("reference cycle after hold release")
    kind = SETTLING[run].format(corner=corner)
    figure.text(0.01, 0.01, FOOTER.format(run=f"loop bench, run '{run}' at {corner} ({kind})"), fontsize=6,
                color="0.4")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner of the loop run")
    parser.add_argument("--build", help="build folder of the runs (default: this clone's build/signoff)")
    parser.add_argument("--loop", default="scilane",
                        help="folder of the loop run under the build folder (scilane.sim.loop for signoff sim)")
    parser.add_argument("--loop-folder",
                        help="the loop run's own folder in place of --build and --loop, for example a make loop "
                             "run under scilane-blocks.sim.loop_whole/spec/loop_whole/CORNER")
    parser.add_argument("--label", default="schematic",
                        help="the runs' name for the titles, e.g. 'sign-off run of commit 359f8cf, schematic'")
    parser.add_argument("--tuning-label", help="name of the vco_tune runs where they differ (default: --label)")
    parser.add_argument("--only", choices=("tuning", "lock"), help="draw one of the two plots")
    args = parser.parse_args()
    build = args.build or os.path.join(HERE, "..", "build", "signoff")
    if args.only != "tuning":
        folder = args.loop_folder or os.path.join(build, args.loop, "spec", "loop", args.corner)
        lock(folder, os.path.join(HERE, f"lock_{args.corner}.png"), args.corner, args.label)
    if args.only == "lock":
        return 0
    logs = {}
    for corner in ("tt", "ss", "ff"):
        found = sorted(glob.glob(os.path.join(build, "scilane-blocks.sim.vco_tune*", "spec", "vco_tune", corner,
                                              "run.log")))
        if found:
            logs[corner] = found[-1]
    if not logs:
        raise SystemExit("no vco_tune runs under " + build)
    tuning(logs, os.path.join(HERE, "tuning.png"), args.tuning_label or args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
