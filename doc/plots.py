#!/usr/bin/env python3
"""Draws the datasheet plots from the runs left in build/ by `make blocks` and `make loop`."""

import argparse
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

FOOTER = "made by doc/plots.py from {run}"


def tuning(log, out, corner):
    text = open(log).read()
    points = re.findall(r"^f_b(\d)_v(\d+) = ([-+0-9.eE]+)\s*$", text, re.M)
    if not points:
        raise ValueError(f"no tuning points in {log}")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(8):
        rows = sorted((int(v) / 100, float(f)) for b, v, f in points if int(b) == band)
        axes.plot([r[0] for r in rows], [r[1] for r in rows], marker=".", label=f"band {band}")
    axes.axvspan(0.20, 0.50, color="0.92", zorder=0)
    axes.axhline(4.0, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"sl_vco tuning, {corner}, schematic")
    axes.legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.01, FOOTER.format(run=f"vco_tune at {corner}"), fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out, corner):
    t, signals = measure.load_wrdata(os.path.join(folder, "closed.txt"),
                                     ["ref", "ref_r", "fb_r", "t4_p0", "i_vdd", "vctrl"])
    ref_r = measure.crossings(t, signals["ref_r"], signals["ref"].max() / 2, "rise")
    fb_r = measure.crossings(t, signals["fb_r"], signals["ref"].max() / 2, "rise")
    hold = [float(x) for x in re.findall(r"hold released at ([0-9.]+) ns",
                                         open(os.path.join(folder, "loop_runs.log")).read())]
    if not hold:
        raise ValueError("no hold release in loop_runs.log")
    ref_r = ref_r[ref_r > hold[-1] * 1e-9]
    errors = measure.pair_errors(ref_r[:60], fb_r) * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=110, sharex=True)
    cycles = np.arange(len(errors))
    top.plot(cycles, errors, marker=".")
    top.axvspan(40, 59, color="0.92", zorder=0)
    top.set_ylabel("fb_r - ref_r (ps)")
    top.set_title(f"Loop settling at {corner}, 4.0 GHz, schematic")
    window = t >= hold[-1] * 1e-9
    bottom.plot((t[window] - hold[-1] * 1e-9) / 4e-9, signals["vctrl"][window] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("reference cycle after hold release")
    figure.text(0.01, 0.01, FOOTER.format(run=f"loop bench, run 'closed' at {corner}"), fontsize=6,
                color="0.4")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", help="build folder of the runs (default: this clone's build/signoff)")
    parser.add_argument("--loop", default="scilane.sim.loop",
                        help="folder of the loop run under the build folder (scilane for signoff run)")
    args = parser.parse_args()
    here = os.path.dirname(os.path.abspath(__file__))
    build = args.build or os.path.join(here, "..", "build", "signoff")
    tuning(os.path.join(build, "scilane-blocks.sim.vco_tune", "spec", "vco_tune", args.corner, "run.log"),
           os.path.join(here, f"tuning_{args.corner}.png"), args.corner)
    lock(os.path.join(build, args.loop, "spec", "loop", args.corner),
         os.path.join(here, f"lock_{args.corner}.png"), args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
