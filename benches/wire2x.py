#!/usr/bin/env python3
"""How one bench's figures move from wscale = 1 to wscale = 2, from the two command logs."""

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


def read_rows(path, bench, corner):
    """Rows of the limits file with a figure of this bench at this corner: name, figure, unit."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)

    rows = []
    for spec in config.get("spec", []):
        owner, _, figure = spec["figure"].partition(".")
        if owner != bench:
            continue
        if corner not in spec.get("corners", [corner]):
            continue
        rows.append((spec["name"], figure, spec.get("unit", "")))
    return rows


def compare(base, wide, rows):
    """How each row's figure moved from wscale = 1 to 2, and what either log lacks."""
    table, missing = [], []
    for name, figure, unit in rows:
        lacking = [label for label, figures in (("wscale = 1", base), ("wscale = 2", wide)) if figure not in figures]
        if lacking:
            missing.append(f"{figure} (row {name}) is missing from the {' and '.join(lacking)} log")
            continue
        move = wide[figure] - base[figure]
        table.append({
            "row": name, "figure": figure, "unit": unit, "base": base[figure], "wide": wide[figure], "move": move,
            "move_pct": 100 * move / abs(base[figure]) if base[figure] else None,
        })
    return table, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="command log at wscale = 1")
    parser.add_argument("wide", help="command log at wscale = 2")
    parser.add_argument("--corner", required=True, help="corner of the limits file (tt, ss or ff)")
    parser.add_argument("--bench", default="model")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)

    try:
        rows = read_rows(args.limits, args.bench, args.corner)
        if not rows:
            raise InputError(f"no row of {args.limits} takes a figure of bench {args.bench} at {args.corner}")
        table, missing = compare(read_figures(args.base), read_figures(args.wide), rows)
    except (InputError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"wire2x: {error}", file=sys.stderr)
        return 1

    print(f"{args.bench} at {args.corner}: each figure at wscale = 1 and 2, and its move")
    print(f"{'figure':<14} {'unit':>6} {'at 1':>9} {'at 2':>9} {'move':>9} {'move %':>8}")
    for entry in table:
        percent = f"{entry['move_pct']:>+8.2f}" if entry["move_pct"] is not None else f"{'':>8}"
        print(f"{entry['figure']:<14} {entry['unit']:>6} {entry['base']:>9.4g} {entry['wide']:>9.4g} "
              f"{entry['move']:>+9.3g} {percent}")

    # The moves that both logs give are printed first, then every missing figure fails the command.
    for text in missing:
        print(f"wire2x: {text}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
