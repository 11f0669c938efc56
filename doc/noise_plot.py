#!/usr/bin/env python3
"""Phase noise by source from the noise.json of a bench model run."""

import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BAND = (1e5, 1e8)


def load(path, n, own):
    """The case at N that sets rj (the worst pairing of R and C and ring gain), or the corner's own R and C
    with the curve's gain."""
    try:
        with open(path) as handle:
            data = json.load(handle)
        f = np.asarray(data["results"]["f"], dtype=float)
        cases = data["results"]["cases"][str(n)]
        case = cases[0] if own else max(cases, key=lambda case: case["rj_s"])
        spectra = {name: np.asarray(values, dtype=float) for name, values in case["phase_noise"].items()}
    except (OSError, ValueError, KeyError, TypeError, IndexError) as failure:
        raise SystemExit(f"noise_plot: {path}: {failure}")
    for name, values in spectra.items():
        if values.shape != f.shape or np.any(values <= 0) or not np.all(np.isfinite(values)):
            raise SystemExit(f"noise_plot: {path}: the {name} spectrum is not positive on the frequency axis")
    return f, spectra, case, data.get("corner", "?")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("noise_json", help="noise.json in the bench model's run folder")
    parser.add_argument("--n", type=int, default=12, choices=(12, 16))
    parser.add_argument("--own", action="store_true",
                        help="the corner's own R and C with the curve's gain, not the case that sets rj")
    parser.add_argument("--out", default="doc/phase_noise.png")
    parser.add_argument("--label", required=True,
                        help="the run's name for the title, e.g. 'sign-off run of commit 359f8cf, schematic blocks'")
    args = parser.parse_args()
    f, spectra, case, corner = load(args.noise_json, args.n, args.own)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    total = sum(spectra.values())
    for name, values in spectra.items():
        axes.semilogx(f, 10 * np.log10(values), linewidth=1.2, label=name.replace("_", " "))
    axes.semilogx(f, 10 * np.log10(total), "k", linewidth=2, label="total")
    axes.axvspan(*BAND, color="0.92", zorder=0)
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(-160, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    r_share, c_share = case["pairing"]
    gain = "curve's gain" if case.get("gain", 1.0) == 1.0 else "ring's own gain"
    axes.set_title(f"{case['carrier'] / 1e9:.1f} GHz, N = {args.n}, {corner}, R x{r_share:g} C x{c_share:g}, {gain}: "
                   f"{case['rj_s'] * 1e12:.2f} ps rms\n{args.label}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
