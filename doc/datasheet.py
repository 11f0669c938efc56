#!/usr/bin/env python3
"""Writes doc/datasheet.md from one sign-off run, signoff/pending and the run records in doc/."""

import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_SPEC = ROOT / "build" / "signoff" / "scilane" / "spec"
DEFAULT_OUT = ROOT / "doc" / "datasheet.md"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER_ORDER = ["tt", "ss", "ff"]

LABELS = {
    "range_low": "Lowest frequency, lowest band at the control window's lower edge",
    "range_high": "Highest frequency, highest band at the control window's upper edge",
    "band_overlap": "Least overlap of adjacent bands, share of the narrower band's span",
    "lock_tt": "Lock at tt, peak-to-peak time error at the PFD, last 20 cycles of the settling run, 4.0 GHz",
    "lock": "Lock at every corner, peak-to-peak time error at the PFD, last 20 cycles",
    "count": "Oscillator cycles in one reference cycle, difference from N",
    "correction": "Time error removed within ten reference cycles",
    "spe": "Static phase error, reference pin to the last tap of phase 0, no trim",
    "agree_phase": "Model against transistors after a phase step, largest difference",
    "agree_freq": "Model against transistors after a frequency step, largest difference",
    "power": "Loop and spine power at 4.0 GHz",
    "power_stretch": "Loop and spine power at 4.0 GHz",
    "spur": "Reference spur at the last lane tap",
    "spacing": "Phase spacing error, worst of eight at the last tap over every seed, 4.0 GHz",
    "spacing_seeds": "Mismatch seeds in the spacing run",
    "bw_n12": "Closed-loop −3 dB bandwidth, N = 12",
    "bw_n16": "Closed-loop −3 dB bandwidth, N = 16",
    "pm_n12": "Phase margin, N = 12",
    "pm_n16": "Phase margin, N = 16",
    "rj": "Integrated random jitter, 100 kHz to 100 MHz, worse of N = 12 and 16",
    "lock_time": "Lock from power-up, band search included, worse of N = 12 and 16",
    "logic_failures": "Failed checks of the logic bench, failing calibration included",
    "logic_cases": "Cases run by the logic bench",
    "reset_x": "Outputs still unknown after reset",
    "monitor_detect": "Reference cycles from a 1 % frequency error to the flag",
    "monitor_quiet": "Flags raised while locked",
    "monitor_span": "Locked reference cycles watched for false flags",
    "setup_slack": "Worst setup slack, slow and fast corners, 5 % derate",
    "hold_slack": "Worst hold slack, slow and fast corners, 5 % derate",
    "flow_derate": "On-chip variation derate, early and late",
    "route_violations": "Violations left by the detailed router",
    "ring_clock": "Period constrained on the ring clock divided by 8",
    "ref_clock": "Period constrained on the reference clock",
}

UNITS = {"us": "µs", "deg": "°"}

RUNS = {
    "settle_event": "the settling run at 4.0 GHz from a 10 ps phase error, for up to 60 reference cycles, "
                    "with the ring and both dividers as event-driven stand-ins fitted at the corner, the "
                    "prescaler left out and the sampler as its input load, every other block on transistors. "
                    "It ends 20 judged cycles after the model, run from the deck's own start, comes within "
                    "0.5 ps of its settled error, and it gives the lock rows",
    "whole": "the whole loop on transistors at 4.0 GHz, started at the lock point. Its 10 locked cycles give "
             "the static phase error, power and spur, the 10 cycles after a 10 ps reference phase step give "
             "the count, the correction and the phase-step agreement, and the 10 cycles after a 1 % reference "
             "frequency step give the frequency-step agreement. The model is started from the deck's state "
             "at each step",
    "settle": "the settling run with the whole loop on transistors for all 60 reference cycles from a 10 ps "
              "phase error, the last 20 judged. Only make loop runs it, in place of settle_event",
}
RUN_ORDER = ["settle_event", "whole", "settle"]

# what the lock paragraph calls each settling run
SETTLING = {"settle_event": "the settling run with the ring and both dividers event-driven (run settle_event)",
            "settle": "the whole loop on transistors (run settle)"}

FLOW_CONSTRAINTS = {"derate_pct", "ring_period_ns", "ref_period_ns"}

PLOTS = {
    "tuning": ("tuning.png", "Tuning curves of every band at tt, ss and ff "
                             "(vco_tune outside CI, schematic netlists of commit 99267c4, a stopped run "
                             "repeated at 2 ps)"),
    "lock": ("lock_tt.png", "Loop settling at tt (loop bench, run settle_event, ring and dividers event-driven, "
                            "clean-clone sign-off of commit 99267c4, schematic)"),
    "routed": ("logic_routed.png", "Routed calibration and monitor logic "
                                   "(bash flow/run.sh on the RTL of commit 3e7121f, routed layout)"),
    "noise": ("phase_noise.png", "Phase noise by source at ss, N = 12, the case that sets the estimate "
                                 "(bench model at ss in a separate run outside CI on the netlists of commit "
                                 "c8d0b62 with the pump's wide-swing mirrors that were then taken out, "
                                 "5.31 ps in all, doc/noise.md; model estimate from the schematic blocks)"),
}


class DatasheetError(Exception):
    pass


# Markdown tables

def split_row(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def tables_in(text):
    """Every Markdown table of a text as (header, rows, heading above it)."""
    found = []
    heading = ""
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        if line.startswith("|") and index + 1 < len(lines) and re.match(r"^\|[-| :]+\|\s*$", lines[index + 1]):
            header = split_row(line)
            rows = []
            index += 2
            while index < len(lines) and lines[index].startswith("|"):
                rows.append(split_row(lines[index]))
                index += 1
            found.append((header, rows, heading))
            continue
        index += 1
    return found


def find_table(path, first_cells, heading=None):
    """The first table of a file whose header begins with first_cells (and lies under heading)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    for header, rows, under in tables_in(text):
        if header and header[:len(first_cells)] == first_cells and (heading is None or under == heading):
            if any(row is None or len(row) != len(header) for row in rows):
                raise DatasheetError(f"{path}: the table headed {' | '.join(first_cells)} has a broken row")
            return header, rows
    raise DatasheetError(f"{path}: no table headed {' | '.join(first_cells)}")


def table_preamble(path, first_cells):
    """Heading and the paragraph just above the first table of a file whose header begins with
    first_cells: they say what run the table comes from."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    heading, paragraph = "", ""
    for block in re.split(r"\n\s*\n", text):
        block = block.strip()
        if block.startswith("#"):
            heading, paragraph = block.splitlines()[0].lstrip("#").strip(), ""
        elif block.startswith("|"):
            header = split_row(block.splitlines()[0])
            if header and header[:len(first_cells)] == first_cells:
                if not heading or not paragraph:
                    raise DatasheetError(f"{path}: the table headed {' | '.join(first_cells)} has no "
                                         "heading and paragraph above it")
                return heading, paragraph
            paragraph = ""
        else:
            paragraph = " ".join(block.split())
    raise DatasheetError(f"{path}: no table headed {' | '.join(first_cells)}")


def render_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


# Sign-off run

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not limits.get("spec") or not limits.get("corner"):
        raise DatasheetError(f"{path}: no [[spec]] or [[corner]] entries")
    return limits


def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    return {bench["name"]: bench for bench in config.get("bench", [])}


def read_table(path, rows):
    """table.md of a sign-off run, one entry per [[spec]] row, matched by its about text."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    tables = tables_in(text)
    if len(tables) != 1 or tables[0][0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: expected one table headed {' | '.join(TABLE_HEADER)}")
    by_about = {row["about"]: row for row in rows}
    entries = {}
    for cells in tables[0][1]:
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a row does not have {len(TABLE_HEADER)} cells")
        entry = dict(zip(TABLE_HEADER, cells))
        spec = by_about.get(entry["Row"])
        if spec is None:
            raise DatasheetError(f"{path}: row {entry['Row'][:60]!r} is not in the limits file")
        status = entry["Status"]
        if status.startswith("met"):
            entry["verdict"] = "met"
        elif status.startswith("missed"):
            entry["verdict"] = "missed"
        elif status == "not measured":
            entry["verdict"] = "not measured"
        else:
            raise DatasheetError(f"{path}: row {spec['name']} has the status {status!r}")
        if entry["Limit"] != limit_words(spec):
            raise DatasheetError(f"{path}: row {spec['name']} has the limit {entry['Limit']!r}, "
                                 f"the limits file says {limit_words(spec)!r}")
        entries[spec["name"]] = entry
    missing = [row["name"] for row in rows if row["name"] not in entries]
    if missing:
        raise DatasheetError(f"{path}: no row for {', '.join(missing)}")
    return entries


def read_values(path, rows):
    """values.csv of a sign-off run: {row: {corner: (value, netlist)}}."""
    names = {row["name"]: row for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: expected {len(VALUES_HEADER)} fields")
        name, corner, text, unit, netlist = line
        if name not in names:
            raise DatasheetError(f"{where}: {name!r} is not a row of the limits file")
        if unit != names[name]["unit"]:
            raise DatasheetError(f"{where}: {name} in {unit!r}, the limits file says {names[name]['unit']!r}")
        if corner in values.setdefault(name, {}):
            raise DatasheetError(f"{where}: {name} at {corner} given twice")
        values[name][corner] = (number(text, where), netlist)
    return values


def check_agreement(table, values, path):
    """table.md's least and greatest against values.csv, to catch files of two different runs."""
    for name, entry in table.items():
        measured = [value for value, _ in values.get(name, {}).values()]
        if entry["verdict"] == "not measured":
            if measured:
                raise DatasheetError(f"{path}: {name} is not measured in table.md but has values")
            continue
        if not measured:
            raise DatasheetError(f"{path}: {name} is {entry['verdict']} in table.md but has no values")
        for column, expected in (("Least", min(measured)), ("Greatest", max(measured))):
            shown = number(entry[column], f"{path}: {name} {column}")
            if not math.isclose(shown, expected, rel_tol=1e-3, abs_tol=1e-3):
                raise DatasheetError(f"{path}: {name} {column} is {shown} in table.md, {expected} in values.csv")


def read_pending(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    pending = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: {line.strip()!r} has no reason")
        pending.append((parts[0], parts[1].strip()))
    return pending


def shorten(reason, limit=220):
    """The reason cut at its last clause boundary before limit, outside parentheses."""
    if len(reason) <= limit:
        return reason
    depth = 0
    boundaries = []
    for index, char in enumerate(reason[:limit]):
        if char == "(":
            depth += 1
        elif char == ")":
            depth = max(depth - 1, 0)
        elif char in ",:;" and depth == 0:
            boundaries.append(index)
    late = [index for index in boundaries if index >= limit // 2]
    if late or boundaries:
        cut = reason[:(late or boundaries)[-1]]
    else:
        cut = reason[:limit].rsplit(" ", 1)[0]
    return cut.rstrip(" ,:;") + " …"


def work_tree(folder):
    """Top of the git work tree that holds the folder, or None."""
    try:
        return subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def project_path(folder, root):
    """The run folder relative to this project, or to the clone that made it, or None outside both."""
    folder = pathlib.Path(folder).resolve()
    tops = [pathlib.Path(root).resolve()]
    if top := work_tree(folder):
        tops.append(pathlib.Path(top).resolve())
    for top in tops:
        if folder.is_relative_to(top):
            return folder.relative_to(top).as_posix()
    return None


def run_commit(folder):
    """Short commit of the git tree that holds the run folder, and whether that tree has local changes."""
    top = work_tree(folder)
    if top is None:
        return None, False
    try:
        commit = subprocess.run(["git", "-C", top, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None, False
    # --no-optional-locks keeps git from rewriting the index of a tree that is not ours
    changed = subprocess.run(["git", "--no-optional-locks", "-C", top, "diff", "--quiet", "HEAD", "--"],
                             capture_output=True).returncode != 0
    return commit, changed


def log_runs(spec_folder, bench, figure):
    """Run names that the bench's logs give for a figure, by corner."""
    runs = {}
    for corner in CORNER_ORDER:
        log = spec_folder / bench / corner / "command.log"
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if not line.startswith("figures:"):
                continue
            named = re.search(rf"\b{re.escape(figure)}\b", line)
            if not named:
                continue
            match = re.search(r"run (\w+)", line[named.start():])
            if not match:
                raise DatasheetError(f"{log}: the figures line of {figure} names no run")
            after = line[named.start() + match.end():]
            compared = "model against" in line[named.start():named.start() + match.end()] or (
                figure.startswith("agree_") and "against the model" in after)
            runs[corner] = ("model against " if compared else "") + match.group(1)
            break
    return runs


def log_figure(spec_folder, bench, figure):
    """A figure that a bench printed in its log, with or without the bench's prefix, by corner."""
    found = {}
    key = figure.split(".", 1)[1]
    pattern = re.compile(rf"^(?:{re.escape(bench)}\.)?{re.escape(key)}\s*=\s*(\S+)\s*$", re.M)
    for corner in CORNER_ORDER:
        log = spec_folder / bench / corner / "command.log"
        if log.is_file():
            match = pattern.search(log.read_text(errors="replace"))
            if match:
                found[corner] = number(match.group(1), f"{log}: {key}")
    return found


def lock_by_n(spec_folder):
    """Lock from power-up at N = 12 and N = 16 by corner, from the model bench's logs."""
    found = {}
    pattern = re.compile(r"^lock from power-up.*?([0-9.]+) us at N = 12, ([0-9.]+) us at N = 16", re.M)
    for corner in CORNER_ORDER:
        log = spec_folder / "model" / corner / "command.log"
        if log.is_file():
            match = pattern.search(log.read_text(errors="replace"))
            if match:
                found[corner] = (float(match.group(1)), float(match.group(2)))
    return found


# Formatting

def figure_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000 and value == int(value):
        text = f"{int(abs(value)):,}"
    else:
        text = f"{abs(value):.4g}"
    return ("−" if value < 0 else "") + text


def volts(value):
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def unit_text(unit):
    return UNITS.get(unit, unit)


def limit_words(spec):
    words = []
    if "min" in spec:
        words.append(f"at least {spec['min']:g}")
    if "max" in spec:
        words.append(f"at most {spec['max']:g}")
    return ", ".join(words)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{figure_text(low)} to {figure_text(high)}"
    if low is not None:
        return f"≥ {figure_text(low)}"
    return f"≤ {figure_text(high)}"


def origin(spec, netlists):
    """Whether a row's figure comes from the model, the schematic or the routed logic."""
    bench, figure = spec["figure"].split(".", 1)
    about = spec["about"]
    if bench == "flow":
        return "constraint of the routed logic" if figure in FLOW_CONSTRAINTS else "routed logic"
    if bench == "logic":
        return "RTL in Icarus" if figure == "x_outputs" else "model around the RTL"
    if figure.startswith("agree_"):
        return "model against schematic"
    if bench == "model" and "around the logic" in about:
        return "model around the RTL, fitted on the schematic blocks"
    if bench == "model" and "oscillator bench" not in about:
        return "model fitted on the schematic blocks"
    kinds = sorted(set(netlists))
    return ", ".join(kinds) if kinds else "schematic"


def run_text(spec, spec_folder, corners):
    bench, figure = spec["figure"].split(".", 1)
    if bench == "loop":
        runs = {corner: run for corner, run in log_runs(spec_folder, bench, figure).items() if corner in corners}
        if runs:
            grouped = {}
            for corner, run in runs.items():
                grouped.setdefault(run, []).append(corner)
            return "loop: " + ", ".join(f"{run} ({', '.join(where)})" for run, where in grouped.items())
    if bench == "model" and "oscillator bench" in spec["about"]:
        return "model: ring_b0 to ring_b7"
    return bench


def placed(spec, corner_values, no_corners):
    """Min, typ and max cells of one row."""
    cells = {"min": "", "typ": "", "max": ""}
    if not corner_values:
        return cells
    corners = [corner for corner in CORNER_ORDER if corner in corner_values] + \
              sorted(corner for corner in corner_values if corner not in CORNER_ORDER)
    side = "max" if "max" in spec and "min" not in spec else "min" if "min" in spec and "max" not in spec else "typ"
    if no_corners:
        cells[side] = figure_text(corner_values[corners[0]])
        return cells
    if corners == ["tt"]:
        cells["typ"] = figure_text(corner_values["tt"])
        return cells
    if len(corners) == 1:
        cells[side if side != "typ" else "max"] = f"{figure_text(corner_values[corners[0]])} ({corners[0]})"
        return cells
    least = min(corners, key=lambda corner: corner_values[corner])
    greatest = max(corners, key=lambda corner: corner_values[corner])
    if corner_values[least] == corner_values[greatest]:
        cells["min"] = cells["max"] = figure_text(corner_values[least])
        if "tt" in corner_values:
            cells["typ"] = figure_text(corner_values["tt"])
        return cells
    cells["min"] = f"{figure_text(corner_values[least])} ({least})"
    cells["max"] = f"{figure_text(corner_values[greatest])} ({greatest})"
    if "tt" in corner_values:
        cells["typ"] = figure_text(corner_values["tt"])
    return cells


# Sections

def pin_tables(root):
    """Top-level ports of sl_pll, described by the README's port table."""
    netlist = root / "analog" / "sl_pll.sp"
    try:
        text = netlist.read_text()
    except OSError as error:
        raise DatasheetError(f"{netlist}: cannot read ({error.strerror})") from None
    match = re.search(r"^\.subckt\s+sl_pll\s+(.*?)(?=^(?!\+))", text, re.M | re.S | re.I)
    if not match:
        raise DatasheetError(f"{netlist}: no .subckt sl_pll line")
    ports = match.group(1).replace("\n+", " ").split()

    header, rows = find_table(root / "README.md", ["Port", "Direction", "Function"], "Ports of sl_pll")
    def shape(name):
        return re.sub(r"\d+", "#", name)

    counts = {}
    for port in ports:
        counts[shape(port)] = counts.get(shape(port), 0) + 1
    described = set()
    table = []
    for port, direction, function in rows:
        shapes = {shape(name.strip()) for name in re.split(r",|\.\.", port) if name.strip()}
        absent = shapes - set(counts)
        if absent:
            raise DatasheetError(f"README.md names port {port!r}, which sl_pll does not have")
        described |= shapes
        table.append([port, direction, str(sum(counts[item] for item in shapes)), function])
    undescribed = [port for port in ports if shape(port) not in described]
    if undescribed:
        raise DatasheetError(f"README.md does not describe the sl_pll ports {', '.join(undescribed)}")
    return render_table(["Pin", "Direction", "Count", "Function"], table), len(ports)


def logic_tables(root):
    readme = root / "README.md"
    ports = find_table(readme, ["Port", "Direction", "Width", "Function"])
    registers = find_table(readme, ["Address", "Register", "Access", "Fields", "Reset"])
    return render_table(*ports), render_table(*registers)


def item_name(key, by_name):
    if key.startswith("scilane:spec:"):
        name = key.rsplit(":", 1)[1]
        if name in by_name:
            return LABELS.get(name, by_name[name]["about"]) + " (row " + name + ")"
        return "row " + name
    return key


def plot_lines(out_folder, key):
    name, caption = PLOTS[key]
    if (out_folder / name).is_file():
        return [f"![{caption}]({name})"]
    return [f"The plot of {caption[0].lower() + caption[1:]} ({name}) is not made yet."]


def column(header, rows, name, source):
    if name not in header:
        raise DatasheetError(f"{source}: no column {name!r}")
    return [row[header.index(name)] for row in rows]


def build(spec_folder, out, label=None, root=ROOT, records=None, limits_path=None, pending_path=None,
          config_path=None):
    spec_folder = pathlib.Path(spec_folder)
    out = pathlib.Path(out)
    records = pathlib.Path(records) if records else root / "doc"
    limits = read_limits(limits_path or root / "signoff" / "scilane.limits.toml")
    benches = read_config(config_path or root / "signoff" / "scilane.toml")
    rows = limits["spec"]
    table = read_table(spec_folder / "table.md", rows)
    values = read_values(spec_folder / "values.csv", rows)
    check_agreement(table, values, spec_folder)
    pending = read_pending(pending_path or root / "signoff" / "pending")
    open_rows = {key.rsplit(":", 1)[1]: reason for key, reason in pending if key.startswith("scilane:spec:")}
    by_name = {row["name"]: row for row in rows}

    def value_at(name, corner):
        entry = values.get(name, {}).get(corner)
        return None if entry is None else entry[0]

    # provenance, with no machine path: a run outside any clone of the project goes by its label
    shown = project_path(spec_folder, root)
    commit, changed = run_commit(spec_folder)
    run_name = label or "sign-off"
    if commit:
        run_name += f" of commit {commit}" + (" with local changes" if changed else "")
    source = f"{shown} ({run_name})" if shown else f"the tables of the {run_name}"

    lines = [f"<!-- Generated by doc/datasheet.py from {source}, signoff/pending and the run "
             f"records in doc/. Edit the generator or its inputs, not this file. -->", "",
             "# Scilane datasheet", ""]

    # design
    lines += [
        "Scilane is an eight-phase receive-clock PLL for a four-lane 8 Gb/s serial receiver on the ASAP7 "
        "predictive 7 nm FinFET kit. It multiplies a 250 MHz reference by 12 or 16 to 3.0 or 4.0 GHz and "
        "drives eight phases, 45° apart, to four lane taps. Feedback is taken at the far end of the clock "
        "spine through a retiming flop whose copy sits in the reference path, so the last lane tap lines up "
        "with the reference pin whatever the spine, divider and corner delays.",
        "",
        "The loop is a charge-pump PLL with a four-stage current-starved ring of eight bands, a series RC "
        "filter with a preset buffer, a divide-by-2 and divide-by-6/8 feedback divider and a bias block whose "
        "flat reference of about vdd/R feeds the band legs and the pump. A divide-by-8 prescaler and a bang-bang sampler feed the calibration and monitor logic, "
        "which chooses the band and pump current, presets the filter and watches lock.",
        "",
        "There is no layout of the analog blocks. Every analog figure here comes from the schematic "
        "netlists with estimated wire loads (0.15 fF a local net, 4 fF a spine segment), or from the loop "
        "model fitted to them, and each row says which. The logic is synthesised, placed and routed. "
        f"The figures are those of the {run_name} unless a row or paragraph names another run.",
        "",
    ]

    # pins
    pins, count = pin_tables(root)
    lines += ["## Pins", "", f"The analog top level (sl_pll) has {count} pins.", ""] + pins + [""]
    logic_ports, registers = logic_tables(root)
    lines += [
        "The logic (sl_logic) drives the control pins of sl_pll and is clocked by ref_logic and presc_q. "
        "From reset it holds the filter preset and the divider in reset while the bias settles, searches "
        "the band by counting the prescaled ring against the reference, sets the pump current from the "
        "measured gain, and releases the loop from the preset nearest the lock point. Lock is declared "
        "after 64 reference cycles inside one count, and a loss of lock returns the sequence to the search.",
        "",
    ] + logic_ports + ["", "Registers are 16 bits wide and written on ref_logic.", ""] + registers + [""]

    # operating conditions
    corners = limits["corner"]
    supplies = sorted(corner["vdd"] for corner in corners)
    temperatures = sorted(corner["temp"] for corner in corners)
    scales = sorted(corner["params"]["rscale"] for corner in corners)
    lines += ["## Operating conditions", ""]
    lines += render_table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply", volts(supplies[0]), "0.70", volts(supplies[-1]), "V"],
        ["Temperature", figure_text(temperatures[0]), "25", figure_text(temperatures[-1]), "°C"],
        ["Reference frequency", "", "250", "", "MHz"],
        ["Feedback division N (nsel 0, 1)", "12", "", "16", ""],
        ["Output frequency (N = 12, 16)", "3.0", "", "4.0", "GHz"],
        ["Output phases, 45° apart", "", "8", "", ""],
        ["Lane taps on each phase (t1 to t4, t4 aligned with the reference)", "", "4", "", ""],
        ["Filter R and C spread", f"{scales[0]:g}", "1", f"{scales[-1]:g}", "× nominal"],
        ["Logic clock from the ring (presc_q)", "", "", "1.0", "GHz"],
    ])
    lines += ["", "The sign-off runs every corner-dependent row at these corners:", ""]
    lines += render_table(["Corner", "Models", "Supply (V)", "Temperature (°C)", "R and C scale"], [
        [corner["name"], corner["process"].upper(), volts(corner["vdd"]), figure_text(corner["temp"]),
         f"{corner['params']['rscale']:g}"] for corner in corners])
    lines += [""]

    # characteristics
    lines += ["## Electrical characteristics", "",
              "Typ is the tt figure. Min and Max are the least and greatest over the corners run, with the "
              "corner in parentheses. A row that runs once outside the corners gives its figure on the side "
              "of its limit. Every limit is the specification's.", ""]
    body = []
    run_names = set()
    unread = []
    for spec in rows:
        name = spec["name"]
        bench = spec["figure"].split(".", 1)[0]
        entry = table[name]
        measured = {corner: value for corner, (value, _) in values.get(name, {}).items()}
        netlists = [netlist for _, netlist in values.get(name, {}).values() if netlist != "configured"]
        cells = placed(spec, measured, "no_corners" in benches.get(bench, {}))
        notes = (["stretch"] if spec.get("stretch") else []) + \
            (["listed in signoff/pending"] if name in open_rows else [])
        status = entry["verdict"] + (f" ({', '.join(notes)})" if notes else "")
        run = run_text(spec, spec_folder, measured) if measured else ""
        for part in re.findall(r"(?:model against )?(\w+) \(", run):
            run_names.add(part)
        source = origin(spec, netlists) if measured else ""
        if not measured:
            printed = log_figure(spec_folder, bench, spec["figure"])
            if printed and "no_corners" in benches.get(bench, {}):
                printed = {"": value for value in printed.values()}
            if printed:
                unread.append((name, printed))
        label = LABELS.get(name, spec["about"])
        if spec.get("stretch"):
            label += " (stretch)"
        body.append([label, limit_text(spec), cells["min"], cells["typ"], cells["max"], unit_text(spec["unit"]),
                     run, source, status])
    lines += render_table(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Run", "From", "Status"], body)
    lines += [""]
    described = [run for run in RUN_ORDER if run in run_names]
    if described:
        lines += ["The loop bench's runs are these:", ""]
        lines += [f"- {run}: {RUNS[run]}." for run in described]
        lines += ["", "Note that the transistor runs are noiseless. Their peak-to-peak time error is the "
                  "settling residue of the loop, not jitter.", ""]
    if unread:
        lines += ["These rows have no figure in the sign-off, but their bench printed one in its log under a "
                  "name that the sign-off did not read. They are given for information and are not judged:", ""]
        lines += render_table(["Parameter", "Printed", "Limit"], [
            [LABELS.get(name, by_name[name]["about"]), ", ".join(figure_text(value) + (f" ({corner})" if corner else "")
                             for corner, value in printed.items()),
             limit_text(by_name[name])] for name, printed in unread])
        lines += [""]

    # power
    lines += ["## Power", ""]
    power = value_at("power", "tt")
    if power is not None:
        lines += [f"The loop and spine draw {figure_text(power)} mW at 4.0 GHz at tt over the 10 locked cycles "
                  "of run whole, the whole loop on transistors started at the lock point (schematic). The "
                  "specification holds power at typical only."]
    else:
        lines += ["Power is not measured in this run."]
    loop_header, loop_rows = find_table(records / "loop_runs.md", ["Figure", "Limit"])
    for row in loop_rows:
        if row[0].lower().startswith("loop and spine power") and {"ss", "ff"} <= set(loop_header):
            cells = dict(zip(loop_header, row))
            lines[-1] += (f" The whole 60-cycle transistor loop (make loop, schematic, doc/loop_runs.md) drew "
                          f"{cells['ss']} mW at ss and {cells['ff']} mW at ff.")
    spur = value_at("spur", "tt")
    if spur is not None:
        lines[-1] += (f" The reference spur at the last lane tap is {figure_text(spur)} dBc at tt over the same "
                      "cycles (schematic).")
    lines += [""]

    # jitter
    lines += ["## Jitter and phase noise", ""]
    jitter = values.get("rj", {})
    if jitter:
        lines += ["Integrated random jitter from 100 kHz to 100 MHz is an estimate from .noise and the ring's "
                  "impulse sensitivity function (model): " +
                  ", ".join(f"{figure_text(value)} ps rms at {corner}" for corner, (value, _) in jitter.items()) +
                  f" (bench model in the {run_name}, model estimate)."]
        if table["rj"]["verdict"] == "missed":
            lines[-1] += (f" This misses the specification's {figure_text(by_name['rj']['max'])} ps" +
                          (", and the row is listed in signoff/pending." if "rj" in open_rows else "."))
        lines[-1] += (" ngspice has no periodic noise analysis and its devices are silent in transient, so no "
                      "transient run gives random jitter.")
    else:
        reason = open_rows.get("rj")
        lines += ["Random jitter is not measured yet. The sign-off printed no rj_ps" +
                  (f", because {shorten(reason)}." if reason else ".") +
                  " The transient runs are noiseless, so none of their figures is random jitter."]
    lines += [""] + plot_lines(out.parent, "noise") + [""]

    # lock
    lines += ["## Lock", ""]
    lock_values = values.get("lock_time", {})
    if lock_values:
        worst = max(lock_values.items(), key=lambda item: item[1][0])
        lines += [f"Lock from power-up, band search included, takes at most {figure_text(worst[1][0])} µs "
                  f"({worst[0]}, worse of N = 12 and 16), from the model around the RTL with C1 at 0 V."]
    else:
        lines += ["Lock from power-up is not measured in this run."]
    by_n = lock_by_n(spec_folder)
    if by_n:
        lines[-1] += " The model bench's log gives each N:"
        lines += [""] + render_table(["Corner", "N = 12 (µs)", "N = 16 (µs)"], [
            [corner, figure_text(n12), figure_text(n16)] for corner, (n12, n16) in by_n.items()])
    lines += [""]
    ramp_header, ramp_rows = find_table(records / "model_runs.md", ["Run", "Band, code"])
    outside = column(ramp_header, ramp_rows, "Cycles outside the window", "doc/model_runs.md")
    losses = column(ramp_header, ramp_rows, "Losses of lock", "doc/model_runs.md")
    searches = column(ramp_header, ramp_rows, "Searches", "doc/model_runs.md")
    ends = (column(ramp_header, ramp_rows, "Bandwidth at the start (MHz)", "doc/model_runs.md")
            + column(ramp_header, ramp_rows, "Bandwidth at the end (MHz)", "doc/model_runs.md"))
    try:
        widths = [float(cell) for cell in ends]
    except ValueError:
        raise DatasheetError("doc/model_runs.md: a ramp bandwidth is not a number") from None
    left = sum(1 for cell in outside if cell.replace(",", "") != "0")
    lost = sum(1 for cell in losses if cell.replace(",", "") != "0")
    searched = sum(1 for cell in searches if cell.replace(",", "") != "0")
    lines += [f"In the model's temperature ramps in lock (doc/model_runs.md), lock was lost in {lost} of "
              f"{len(ramp_rows)} runs, a new search started in {searched} and vctrl left the window in {left}. "
              f"The bandwidth at the ramps' ends lies between {min(widths):.2f} and {max(widths):.2f} MHz. The "
              "ramps apply the ring drift and reference slopes measured on the flat reference (doc/drift.md)."]
    lock_tt = value_at("lock_tt", "tt")
    if lock_tt is not None:
        settling = SETTLING.get(log_runs(spec_folder, "loop", "lock_pp_ps").get("tt"), "the settling run")
        cycles = log_figure(spec_folder, "loop", "loop.settle_cycles").get("tt")
        span = f"its last 20 of {figure_text(cycles)}" if cycles is not None else "its last 20"
        lines += ["", f"At tt {settling} settles to {figure_text(lock_tt)} ps peak-to-peak at the PFD over {span} "
                  "reference cycles (schematic)."]
        locked = log_figure(spec_folder, "loop", "loop.locked_pp_ps").get("tt")
        if locked is not None:
            lines[-1] += (f" Started at the lock point, the whole loop on transistors stays within "
                          f"{figure_text(locked)} ps peak-to-peak over its 10 locked cycles (run whole, printed as "
                          "locked_pp_ps and not judged).")
    lines += [""] + plot_lines(out.parent, "lock") + [""]
    if "settle_event" in run_names:
        lines += ["At every corner the sign-off's settling run has the ring and both dividers as fitted "
                  "event-driven stand-ins, and the whole loop on transistors runs from the lock point only (run "
                  "whole). The plan is fixed by corner and does not depend on what a deck costs on the "
                  "machine. The whole 60-cycle settling run on transistors is made by make loop and is recorded "
                  "in doc/loop_runs.md (schematic):", ""]
    else:
        lines += ["The whole loop on transistors was also run by make loop and is recorded in doc/loop_runs.md "
                  "(schematic):", ""]
    lines += render_table(loop_header, loop_rows) + [""]
    heading, provenance = table_preamble(records / "loop_runs.md", ["Figure", "Limit"])
    lines += [f"doc/loop_runs.md gives this table under the heading \"{heading}\": {provenance}", ""]

    # spacing
    lines += ["## Phase spacing", ""]
    spacing = values.get("spacing", {})
    if spacing:
        lines += [f"The worst of the eight spacings at the last tap over every seed is "
                  f"{figure_text(max(value for value, _ in spacing.values()))} ps (schematic, mismatch run)."]
    else:
        reason = open_rows.get("spacing")
        lines += ["Phase spacing under mismatch is not measured yet" +
                  (f", because {shorten(reason)}." if reason else ".") +
                  " No spacing figure is given until the mismatch run exists."]
    lines += [""]

    # tuning
    lines += ["## Tuning range and drift", ""]
    low, high = values.get("range_low", {}), values.get("range_high", {})
    if low and high:
        lines += ["At every sign-off corner the bands reach from " +
                  ", ".join(f"{figure_text(low[corner][0])} to {figure_text(high[corner][0])} GHz ({corner})"
                            for corner in CORNER_ORDER if corner in low and corner in high) +
                  " inside the pump's control window (oscillator bench, schematic)."]
    lines += [""] + plot_lines(out.parent, "tuning") + [""]
    drift_header, drift_rows = find_table(records / "drift.md", ["Case", "vctrl (V)", "Temperature (MHz)"])
    lines += ["At a fixed band and vctrl the ring moves with temperature and supply as recorded in doc/drift.md "
              "(make drift, schematic), at the lock point that the calibration rule gives at each corner and N. "
              "The band choice keeps a margin of 9 counts (281 MHz) between the lock point and either end "
              "where the band overlap allows it. Where twice the worst drift and a count exceeds the "
              "corner's least band overlap, a part calibrated at one end of the supply and temperature "
              "range may find its lock point near an edge of the window at the other.",
              ""] + render_table(drift_header, drift_rows) + [""]
    crossing_header, crossing_rows = find_table(records / "crossings.md", ["Block", "Result at the crossings"])
    misses = [row for row in crossing_rows if row[1].startswith("Miss")]
    if misses:
        lines += ["At the crossings of the specification's ranges outside the sign-off corners (make crossings, "
                  "schematic, doc/crossings.md) these blocks miss:", ""]
        lines += render_table(crossing_header, misses) + [""]
    wide_header, wide_rows = find_table(records / "wire2x.md", ["Corner", "Figure", "Limit"])
    moves = column(wide_header, wide_rows, "Move", "doc/wire2x.md")
    failing = [f"{row[1].split(' (')[0]} at {row[0]}" for row, move in zip(wide_rows, moves) if move == "fails"]
    numeric = []
    for move in moves:
        try:
            numeric.append(abs(float(move.replace("−", "-").replace("+", ""))))
        except ValueError:
            pass
    sentence = ("With every wire load doubled (make wire2x, model fitted on the schematic, doc/wire2x.md) the "
                f"model's figures move by at most {max(numeric):g} of their units" if numeric else
                "With every wire load doubled (make wire2x, doc/wire2x.md) no figure moved")
    sentence += (f", and {', '.join(failing)} fails." if failing else ".")
    lines += [sentence + " The loop bench and the block benches have not been run at doubled loads.", ""]

    # logic closure
    lines += ["## Logic timing closure", ""]
    setup, hold = value_at("setup_slack", "tt"), value_at("hold_slack", "tt")
    violations = value_at("route_violations", "tt")
    if setup is not None and hold is not None:
        lines += [f"The routed logic closes with {figure_text(setup)} ns of setup slack and {figure_text(hold)} ns "
                  "of hold slack, worst over the kit's slow and fast corners with a 5 % derate, and "
                  f"{figure_text(violations) if violations is not None else 'an unmeasured number of'} "
                  "violations left by the detailed router (OpenROAD, stock flow). Its constraints and "
                  "area are recorded in doc/flow.md:"]
    else:
        lines += ["The routed logic's slack is not measured in this run. Its constraints and area are "
                  "recorded in doc/flow.md:"]
    lines += [""] + render_table(*find_table(records / "flow.md", ["Item", "Value"])) + [""]
    lines += render_table(*find_table(records / "flow.md", ["Layout", "Value"])) + [""]
    lines += plot_lines(out.parent, "routed") + [""]

    # open items
    lines += ["## Open items", "",
              "Every row below stands in signoff/pending, and no release is cut while one does.", ""]
    lines += render_table(["Item", "Reason"], [
        [item_name(key, by_name), shorten(reason)] for key, reason in pending])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC),
                        help="the run's spec folder, holding table.md and values.csv")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    parser.add_argument("--label", help="what the run was, for example 'clean-clone sign-off'")
    parser.add_argument("--pending", help="pending list (signoff/pending)")
    parser.add_argument("--records", help="folder of the run records (doc/)")
    args = parser.parse_args(argv)

    try:
        text = build(args.spec, args.out, label=args.label, records=args.records, pending_path=args.pending)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # write whole or not at all
    out = pathlib.Path(args.out)
    scratch = out.with_name(out.name + ".part")
    scratch.write_text(text)
    os.replace(scratch, out)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
