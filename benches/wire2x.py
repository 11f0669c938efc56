#!/usr/bin/env python3
"""Margins of one bench's figures at wscale = 1 and wscale = 2, from the two command logs."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "scilane.limits.toml"

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class InputError(Exception):
    pass


def read_figures(path):
    """Every "name = number" line of a command log, as a dict."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: {name} is not a number ({value!r})") from None
        if not math.isfinite(figure):
            raise InputError(f"{path}:{number}: {name} is not finite ({value})")
        if name in figures and figures[name] != figure:
            raise InputError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = figure

    if not figures:
        raise InputError(f"{path}: no figures")
    return figures


def read_limits(path, bench, corner):
    """Rows of the limits file that judge this bench at this corner: name, figure, min, max, unit."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)

    rows = []
    for spec in config.get("spec", []):
        owner, _, figure = spec["figure"].partition(".")
        if owner != bench:
            continue
        if corner not in spec.get("corners", [corner]):
            continue
        rows.append((spec["name"], figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return rows


def margin(value, low, high):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def compare(base, wide, rows):
    """Table rows and the names of the figures that neither log prints."""
    table, absent = [], []
    for name, figure, low, high, unit in rows:
        present = (figure in base, figure in wide)
        if present == (False, False):
            absent.append(figure)
            continue
        if not all(present):
            missing = "wscale = 1" if not present[0] else "wscale = 2"
            raise InputError(f"{figure} (row {name}) is missing from the {missing} log")
        before = margin(base[figure], low, high)
        after = margin(wide[figure], low, high)
        table.append({
            "row": name, "figure": figure, "unit": unit, "limit": limit_text(low, high),
            "base": base[figure], "wide": wide[figure],
            "base_margin": before, "wide_margin": after, "move": after - before,
        })
    return table, absent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="command log at wscale = 1")
    parser.add_argument("wide", help="command log at wscale = 2")
    parser.add_argument("--corner", required=True, help="corner of the limits file (tt, ss or ff)")
    parser.add_argument("--bench", default="model")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)

    try:
        rows = read_limits(args.limits, args.bench, args.corner)
        if not rows:
            raise InputError(f"no row of {args.limits} judges bench {args.bench} at {args.corner}")
        table, absent = compare(read_figures(args.base), read_figures(args.wide), rows)
    except (InputError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"wire2x: {error}", file=sys.stderr)
        return 1

    print(f"{args.bench} at {args.corner}: margin to the limit at wscale = 1 and 2, negative outside")
    print(f"{'figure':<14} {'limit':>10} {'unit':>6} {'at 1':>9} {'at 2':>9} "
          f"{'margin 1':>9} {'margin 2':>9} {'move':>8}")
    for entry in table:
        flag = "  fails" if entry["wide_margin"] < 0 else ""
        print(f"{entry['figure']:<14} {entry['limit']:>10} {entry['unit']:>6} {entry['base']:>9.4g} "
              f"{entry['wide']:>9.4g} {entry['base_margin']:>9.4g} {entry['wide_margin']:>9.4g} "
              f"{entry['move']:>+8.3g}{flag}")
    # A row whose figure the bench does not print yet is named, not judged.
    for figure in absent:
        print(f"{figure:<14} printed by neither log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
