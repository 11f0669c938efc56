#!/usr/bin/env python3
"""Figures of the logic's OpenROAD run, read from the flow's own reports."""

import argparse
import os
import re
import sys

CORNERS = ("slow", "fast")
CLOCKS = {"ring_period_ns": "presc_q", "ref_period_ns": "ref_logic"}
TIME_UNITS = {"ps": 1e-3, "ns": 1.0}

CORNER_LINE = re.compile(r"corner (\S+) (max|min) (\S+)$")
UNIT_LINE = re.compile(r"time unit (\S+)$")
CLOCK_LINE = re.compile(r"create_clock -name (\S+) -period (\S+)(?: |$)")
DERATE_LINE = re.compile(r"set_timing_derate (.*?)(-?[0-9.]+)$")


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}") from None
    # OpenSTA prints an unconstrained corner's slack as infinity
    if value != value or abs(value) >= 1e20:
        raise ReportError(f"{where}: no finite value: {text!r}")
    return value


def corner_slacks(text):
    """Setup and hold slack in ns of every corner that the run timed, and the report's time scale."""
    scale = None
    slacks = {}
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        unit = UNIT_LINE.match(line)
        corner = CORNER_LINE.match(line)
        if unit:
            if unit.group(1) not in TIME_UNITS:
                raise ReportError(f"corner report line {count}: unknown time unit {unit.group(1)}")
            scale = TIME_UNITS[unit.group(1)]
        elif corner:
            name, side, value = corner.groups()
            if (name, side) in slacks:
                raise ReportError(f"corner report line {count}: second {side} slack for {name}")
            slacks[(name, side)] = number(value, f"corner report line {count}")
        else:
            raise ReportError(f"corner report line {count}: unparsed: {line!r}")
    if scale is None:
        raise ReportError("corner report: no time unit")
    extra = sorted({name for name, _ in slacks} - set(CORNERS))
    if extra:
        raise ReportError(f"corner report: unexpected corner {', '.join(extra)}")
    timed = {name for name, _ in slacks}
    if not timed:
        raise ReportError("corner report: no corner")
    half = [f"{name} {side}" for name in sorted(timed) for side in ("max", "min") if (name, side) not in slacks]
    if half:
        raise ReportError(f"corner report: no slack for {', '.join(half)}")
    return {name: (slacks[(name, "max")] * scale, slacks[(name, "min")] * scale) for name in timed}, scale


def constraint_figures(text, scale):
    """Clock periods in ns and the derate in percent from the SDC that the timer wrote back."""
    # write_sdc splits long commands over lines ending in a backslash
    text = re.sub(r"\\\n\s*", " ", text)
    periods = {}
    early = []
    late = []
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("create_clock"):
            clock = CLOCK_LINE.match(line)
            if not clock:
                raise ReportError(f"constraint line {count}: unparsed: {line!r}")
            periods[clock.group(1)] = number(clock.group(2), f"constraint line {count}") * scale
        elif line.startswith("set_timing_derate"):
            derate = DERATE_LINE.match(line)
            if not derate:
                raise ReportError(f"constraint line {count}: unparsed: {line!r}")
            options = derate.group(1).split()
            factor = number(derate.group(2), f"constraint line {count}")
            if "-early" in options and "-late" not in options:
                if factor >= 1:
                    raise ReportError(f"constraint line {count}: early derate {factor} is not below 1")
                early.append((1 - factor) * 100)
            elif "-late" in options and "-early" not in options:
                if factor <= 1:
                    raise ReportError(f"constraint line {count}: late derate {factor} is not above 1")
                late.append((factor - 1) * 100)
            else:
                raise ReportError(f"constraint line {count}: derate neither early nor late: {line!r}")
    for figure, clock in CLOCKS.items():
        if clock not in periods:
            raise ReportError(f"constraint: no clock {clock}")
    if not early or not late:
        raise ReportError("constraint: no early and late derate")
    figures = {figure: periods[clock] for figure, clock in CLOCKS.items()}
    figures["derate_pct"] = min(early + late)
    return figures


def route_violations(text):
    """Violations in the detailed router's final DRC report, one 'violation type' entry each."""
    count = 0
    for number_line, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"srcs: |bbox = \(.*\) on Layer \S+$", stripped):
            raise ReportError(f"route report line {number_line}: unparsed: {stripped!r}")
    return count


def route_log_violations(text):
    """Violations after the router's last iteration, from its log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise ReportError("route log: no violation count")
    return int(found[-1])


def figures(work):
    base = os.path.join("asap7", "sl_logic", "base")
    reports = os.path.join(work, "reports", base)
    logs = os.path.join(work, "logs", base)

    timed, scale = corner_slacks(read(os.path.join(reports, "6_corners.rpt")))
    result = constraint_figures(read(os.path.join(reports, "6_final.sdc")), scale)

    # The worst slack holds only over both corners, so a run that timed one of them gives none.
    untimed = [name for name in CORNERS if name not in timed]
    if not untimed:
        result["setup_slack_ns"] = min(setup for setup, _ in timed.values())
        result["hold_slack_ns"] = min(hold for _, hold in timed.values())
    result["untimed"] = untimed

    violations = route_violations(read(os.path.join(reports, "5_route_drc.rpt")))
    logged = route_log_violations(read(os.path.join(logs, "5_2_route.log")))
    if violations != logged:
        raise ReportError(f"route report lists {violations} violations and the router's log {logged}")
    result["route_violations"] = violations
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default="build/flow", help="the flow's work folder")
    args = parser.parse_args()
    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    # An untimed corner leaves both slack lines out and still exits 0. The sign-off reads a
    # non-zero exit as a bench that did not run, which a planted fault does not count as caught,
    # and it fails a row whose figure is not printed.
    if result["untimed"]:
        print(f"flow report: the run did not time corner {' or '.join(result['untimed'])}, so no slack "
              f"figure is printed and setup_slack_ns and hold_slack_ns are unmeasured", file=sys.stderr)
    else:
        print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"ring_period_ns = {result['ring_period_ns']:.4f}")
    print(f"ref_period_ns = {result['ref_period_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
