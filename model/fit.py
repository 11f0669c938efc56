#!/usr/bin/env python3
"""Fits of the loop model's parameters from short ngspice runs of the blocks at one corner."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
# R and C shares of nominal at which the passive spread takes the ring's tables, both together
from loopcalc import SPREAD, share_tag  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
BANDS = range(8)
PARTS = ("ring", "pump", "pfd", "delays", "bias", "spread")
# the charge run through the PFD needs the loop's lock voltage, so only the loop bench asks for it
LOOP_PARTS = ("charge",)

CORNERS = {
    "tt": {"vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"vdd": 0.665, "temp": 85, "rscale": 1.2, "cscale": 1.2},
    "ff": {"vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
}

# pump code of the loop at 4.0 GHz, from the gain rule of the first loop
LOOP_CODE = {"tt": 24, "ss": 37, "ff": 16}

FILTER_R = 4e3
FILTER_C1 = 40e-12
FILTER_C2 = 1e-12
MATCH = 0.10
PAIR_WIDTH = 60e-12
PAIR_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
# Input offsets of the charge run through sl_pfd and sl_cp, fb later than ref when positive: the
# outer two give the short pulses' charge, the inner three the offset of no net charge. The run takes
# the loop decks' own step, because the charge at no offset moves with it (+0.35, +0.46 and +0.88 ps
# of offset at 2, 4 and 5 ps at tt), and a run that stops is run again at the decks' second step.
CHARGE_OFFSETS = (-15e-12, -3e-12, 0.0, 3e-12, 15e-12)
CHARGE_STEPS = {"tt": ("4p", "3p"), "ss": ("4p", "3p"), "ff": ("3p", "2p")}
CHARGE_EDGE = 10e-12
# The filter's leakage changes by decades over the window, so the tables take a finer grid.
TABLE_POINTS = tuple(round(0.10 + 0.02 * k, 3) for k in range(26))
WIRE = "{0.15f*wscale}"

# Ring points: the first, at the window's lower edge, waits for the ring to start from its
# kick and counts longer, because band 0 runs near 1 GHz at the low end at ff.
RING_PERIODS = 2
RING_POINTS = 6
RING_FIRST_SETTLE = 0.5e-9
RING_FIRST_MEASURE = 1.6e-9
RING_SETTLE = 0.3e-9
RING_MEASURE = 0.8e-9
# A ring deck that stops with "Timestep too small" (band 5 at ff with the eight-fin spine inputs) is
# run once more at the second step.
RING_STEPS = ("4p", "3p")


# A cold run of the TSPC dividers needs a finer step than the other corners.
DIV_STEP = {"tt": "2p", "ss": "2p", "ff": "1p"}

FAILURE = re.compile(r"(?i)(timestep too small|\berror\b|aborted)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(RuntimeError):
    pass


# netlist ports

def subckt_ports(text):
    """Port lists of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)$", joined):
        ports.setdefault(match.group(1).lower(), match.group(2).split())
    return ports


class Cells:
    def __init__(self, netlist):
        self.path = netlist
        with open(netlist) as handle:
            self.ports = subckt_ports(handle.read())

    def has_port(self, cell, port):
        return port in self.ports.get(cell, [])

    def instance(self, name, cell, nets, open_ok=()):
        """Instance line with nets by port name; outputs in open_ok may stay unconnected."""
        if cell not in self.ports:
            raise FitError(f"{cell} is not in {self.path}")
        order, spare = [], []
        for port in self.ports[cell]:
            if port in nets:
                order.append(nets[port])
            elif port in open_ok:
                net = f"{name}_{port}"
                order.append(net)
                spare.append(f"Cw_{net} {net} 0 {WIRE}")
            else:
                raise FitError(f"no net for port {port} of {cell} in {name}")
        line = wrap(f"{name} " + " ".join(order) + f" {cell}")
        return "\n".join([line] + spare)


def wrap(line, width=100):
    words, lines, current = line.split(), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


# output readers

def read_figures(text, names, source):
    """Values printed as 'name = number'; each name once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FitError(f"{source}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{source}: {match.group(1)} is not a number ({match.group(2)!r})")
            if not math.isfinite(value):
                raise FitError(f"{source}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{source}: no value printed for {', '.join(missing)}")
    return found


def read_wave(path, count):
    """wrdata file of count (x, y) column pairs on one x: returns x and a list of y columns."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            cells = line.split()
            if len(cells) != 2 * count:
                raise FitError(f"{path}: row {number} has {len(cells)} columns, expected {2 * count}")
            try:
                rows.append([float(cell) for cell in cells])
            except ValueError:
                raise FitError(f"{path}: row {number} holds a bad number")
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{path}: the sweep does not increase")
    return x, [data[:, 2 * k + 1] for k in range(count)]


def crossings(t, v, level, edge="rise"):
    before, after = v[:-1], v[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before >= level) & (after < level))
    share = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + share * (t[hits + 1] - t[hits])


def integral(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def last_before(edges, when, what):
    earlier = edges[edges < when]
    if len(earlier) == 0:
        raise FitError(f"no {what} edge before {when * 1e9:.3f} ns")
    return earlier[-1]


def first_after(edges, when, what):
    later = edges[edges > when]
    if len(later) == 0:
        raise FitError(f"no {what} edge after {when * 1e9:.3f} ns")
    return later[0]


# decks

def sources(vdd, levels):
    """Static logic levels through 1 kohm, each net with its wire."""
    lines = []
    for net, high in levels.items():
        lines.append(f"v{net} {net}_s 0 {vdd if high else 0}")
        lines.append(f"r{net} {net}_s {net} 1k")
        lines.append(f"Cw_{net} {net} 0 {WIRE}")
    return "\n".join(lines)


def code_bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def bias_instance(cells, name="xbias", nets=None):
    ports = {"vdd": "vdd", "vss": "0", "en": "en", "fast": "fast", "nbias": "nbias", "pbias": "pbias",
             "nband": "nband", "pband": "pband", "vlo": "vlo", "vhi": "vhi", "vtop": "vtop"}
    ports.update(nets or {})
    return cells.instance(name, "sl_bias", ports)


def lpf_instance(cells, name, vctrl, levels=("vlo", "vhi", "vtop")):
    ports = {"vdd": "vdd", "vss": "0", "vctrl": vctrl, "pre": "off", "sel1": "off",
             "sel0": "off", "vlo": levels[0], "vhi": levels[1], "vtop": levels[2]}
    return cells.instance(name, "sl_lpf", ports)


def pump_instance(cells, name, switches, code, out, bias=("nbias", "pbias")):
    up, upb, dn, dnb = switches
    ports = {"vdd": "vdd", "vss": "0", "up": up, "upb": upb, "dn": dn, "dnb": dnb, "nbias": bias[0],
             "pbias": bias[1], "out": out}
    ports.update({f"icp{bit}": ("on" if (code >> bit) & 1 else "off") for bit in range(6)})
    return cells.instance(name, "sl_cp", ports)


class Fit:
    def __init__(self, corner, out, header, netlist, jobs=2, code=None, log=None, volts=None, ref_width=None):
        if corner not in CORNERS:
            raise FitError(f"unknown corner {corner}")
        self.corner = corner
        self.conditions = dict(CORNERS[corner])
        self.out = os.path.abspath(out)
        self.header = header
        self.netlist = netlist
        self.cells = Cells(netlist)
        self.jobs = max(1, jobs)
        self.code = code if code is not None else LOOP_CODE[corner]
        # operating point of the charge run, the loop's lock voltage, and the width of ref_r's pulse
        self.volts = volts
        self.ref_width = ref_width
        self.vdd = self.conditions["vdd"]
        self.log = log
        self.runs = {}
        os.makedirs(self.out, exist_ok=True)

    def note(self, text):
        print(text, flush=True)
        if self.log:
            self.log.write(text + "\n")
            self.log.flush()

    def deck(self, title, body, control, share=None):
        # The pairing's scales follow the header's and are echoed back, because which of two .param lines of a
        # name wins depends on the deck around them.
        passives, readback = [], []
        if share is not None:
            passives = [f".param rscale={share} cscale={share}"]
            body += "\n.csparam run_rscale = {rscale}\n.csparam run_cscale = {cscale}"
            readback = ['echo "run_rscale = $&run_rscale"', 'echo "run_cscale = $&run_cscale"']
        return "\n".join([
            f"* {title} at {self.corner}" + (f", R and C x{share}" if share is not None else ""),
            f".include {self.header}",
            *passives,
            f".include {self.netlist}",
            "", body, "",
            ".option klu rshunt=1e9",
            ".control", control, *readback, ".endc", ".end", ""])

    def simulate(self, name, text):
        """Run one deck in its own folder; fails on a bad exit or a failure in the log."""
        folder = os.path.join(self.out, name)
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        logpath = os.path.join(folder, f"{name}.log")
        with open(logpath, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with open(logpath, errors="replace") as handle:
            text = handle.read()
        bad = FAILURE.search(text)
        if process.returncode != 0 or bad:
            why = bad.group(0) if bad else f"exit {process.returncode}"
            raise FitError(f"ngspice run {name} failed ({why}); see {logpath}")
        self.runs[name] = usage.ru_utime + usage.ru_stime
        return folder, text

    def in_parallel(self, tasks):
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            futures = {name: pool.submit(task) for name, task in tasks.items()}
            return {name: future.result() for name, future in futures.items()}

    # bias

    def bias(self):
        outputs = ["vlo", "vhi", "vtop"]
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            sources(self.vdd, {"en": 1, "fast": 0}),
            bias_instance(self.cells),
            *[f"Cw_{net} {net} 0 {WIRE}" for net in ["nbias", "pbias", "nband", "pband"] + outputs]])
        control = "op\n" + "\n".join(f'echo "{net} = $&v({net})"' for net in outputs)
        _, text = self.simulate("bias", self.deck("sl_bias operating point", body, control))
        found = read_figures(text, outputs, "bias")
        self.note("bias: " + ", ".join(f"{net} {found[net]:.4f} V" for net in outputs) + " (op of sl_bias)")
        return found

    # pump

    def pump_dc(self):
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            "von on 0 {vdd}",
            "voff off 0 0",
            sources(self.vdd, {"en": 1, "fast": 0}),
            bias_instance(self.cells),
            pump_instance(self.cells, "xup", ("on", "off", "off", "on"), self.code, "oup"),
            pump_instance(self.cells, "xdn", ("off", "on", "on", "off"), self.code, "odn"),
            "vmup oup vout 0",
            "vmdn vout odn 0",
            "* the filter's own leakage with the preset off, which the loop's pump must supply",
            "vmleak vout lout 0",
            lpf_instance(self.cells, "xlpf", "lout"),
            "vout vout 0 0.35"])
        control = "\n".join([
            f"dc vout 0.05 {self.vdd - 0.05:.3f} 0.005",
            "wrdata pump_dc.txt i(vmup) i(vmdn) i(vmleak)"])
        folder, _ = self.simulate("pump_dc", self.deck(f"Pump currents at code {self.code}", body, control))
        v, (i_up, i_dn, into_filter) = read_wave(os.path.join(folder, "pump_dc.txt"), 3)
        self.leak = (v, -into_filter)
        window = matched_window(v, i_up, i_dn, MATCH)
        self.note(f"pump: code {self.code}, UP and DN within {100 * MATCH:.0f} % from {window[0]:.4f} to "
                  f"{window[1]:.4f} V (dc sweep, run pump_dc)")
        return v, i_up, i_dn, window

    def pump_pair(self):
        lines = [
            "vdd vdd 0 {vdd}",
            "von on 0 {vdd}",
            "voff off 0 0",
            sources(self.vdd, {"en": 1, "fast": 0}),
            bias_instance(self.cells),
            "* equal UP and DN pulses every reference cycle, 20 ps edges",
            f"vup ups 0 pulse(0 {{vdd}} 1n 20p 20p {PAIR_WIDTH - 20e-12:.4e} {T_REF:.4e})",
            f"vupb upbs 0 pulse({{vdd}} 0 1n 20p 20p {PAIR_WIDTH - 20e-12:.4e} {T_REF:.4e})",
            f"vdn dns 0 pulse(0 {{vdd}} 1n 20p 20p {PAIR_WIDTH - 20e-12:.4e} {T_REF:.4e})",
            f"vdnb dnbs 0 pulse({{vdd}} 0 1n 20p 20p {PAIR_WIDTH - 20e-12:.4e} {T_REF:.4e})"]
        names = []
        for k, volts in enumerate(PAIR_POINTS):
            nets = [f"{switch}{k}" for switch in ("up", "upb", "dn", "dnb")]
            for switch, net in zip(("up", "upb", "dn", "dnb"), nets):
                lines.append(f"r{net} {switch}s {net} 1k")
                lines.append(f"Cw_{net} {net} 0 {WIRE}")
            lines.append(pump_instance(self.cells, f"xcp{k}", nets, self.code, f"o{k}"))
            lines.append(f"vm{k} o{k} vc{k} 0")
            lines.append(lpf_instance(self.cells, f"xlpf{k}", f"vc{k}"))
            lines.append(f"vhold{k} hold{k} 0 {volts}")
            lines.append(f"rhold{k} hold{k} vc{k} 100k")
            names.append(f"i(vm{k})")
        body = "\n".join(lines + [f"Cw_{net} {net} 0 {WIRE}" for net in ("nbias", "pbias", "nband", "pband")])
        stop = 1e-9 + 2.9 * T_REF
        control = "\n".join([
            f"tran 1p {stop:.4e} 0 10p",
            "wrdata pump_pair.txt " + " ".join(names)])
        folder, _ = self.simulate("pump_pair", self.deck("Pump charge of an equal pulse pair", body, control))
        t, currents = read_wave(os.path.join(folder, "pump_pair.txt"), len(PAIR_POINTS))
        # third pair, one whole cycle from just before it
        start = 1e-9 + 2 * T_REF - 0.1e-9
        span = (t >= start) & (t <= start + T_REF)
        if span.sum() < 10:
            raise FitError("pump_pair: too few points over the third cycle")
        charge = [integral(t[span], current[span]) for current in currents]
        self.note("pump: net charge of an equal 60 ps pair, third cycle, leakage included (run pump_pair): "
                  + ", ".join(f"{q * 1e15:+.3f} fC at {v:.2f} V" for v, q in zip(PAIR_POINTS, charge)))
        return charge

    def charge(self):
        """Net charge into the filter per reference cycle through sl_pfd and sl_cp at the loop's code
        and lock voltage, against the offset of the PFD's inputs. The outer slopes are the charge that
        a short UP or DN pulse carries, which is not the DC current, and the offset of no net charge
        holds the pair's mismatch and the PFD's skew together.

        Each pump has a bias of its own, because pumps sharing one bias pulse into each other's
        nbias and pbias a few ps apart (0.16 fC at no offset at tt). The reference input is a pulse as
        short as ref_r's in the loop, since its falling edge at the PFD moves the charge by 0.04 to
        0.09 fC at tt."""
        if self.volts is None or self.ref_width is None:
            raise FitError("charge: the run needs the loop's lock voltage and the width of ref_r's pulse")
        if not CHARGE_EDGE < self.ref_width < T_REF / 2:
            raise FitError(f"charge: a ref_r pulse of {self.ref_width * 1e12:.1f} ps is not a pulse of the replica")
        lines = [
            "vdd vdd 0 {vdd}",
            "von on 0 {vdd}",
            "voff off 0 0",
            sources(self.vdd, {"en": 1, "fast": 0})]
        names = []
        high = self.ref_width - CHARGE_EDGE
        for k, offset in enumerate(CHARGE_OFFSETS):
            own = {net: f"{net}{k}" for net in ("nbias", "pbias", "nband", "pband", "vlo", "vhi", "vtop")}
            lines += [
                f"vref{k} refs{k} 0 pulse(0 {{vdd}} 1n {CHARGE_EDGE:.3e} {CHARGE_EDGE:.3e} {high:.4e} {T_REF:.4e})",
                f"rref{k} refs{k} ref{k} 1k",
                f"vfb{k} fbs{k} 0 pulse(0 {{vdd}} {1e-9 + offset:.5e} {CHARGE_EDGE:.3e} {CHARGE_EDGE:.3e} "
                f"{T_REF / 2 - CHARGE_EDGE:.4e} {T_REF:.4e})",
                f"rfb{k} fbs{k} fb{k} 1k",
                bias_instance(self.cells, f"xbias{k}", own),
                self.cells.instance(f"xpfd{k}", "sl_pfd", {
                    "vdd": "vdd", "vss": "0", "ref": f"ref{k}", "fb": f"fb{k}", "hold": "off", "up": f"up{k}",
                    "upb": f"upb{k}", "dn": f"dn{k}", "dnb": f"dnb{k}"}),
                pump_instance(self.cells, f"xcp{k}", (f"up{k}", f"upb{k}", f"dn{k}", f"dnb{k}"), self.code, f"o{k}",
                              bias=(own["nbias"], own["pbias"])),
                f"vm{k} o{k} vc{k} 0",
                lpf_instance(self.cells, f"xlpf{k}", f"vc{k}", levels=(own["vlo"], own["vhi"], own["vtop"])),
                f"vhold{k} hold{k} 0 {self.volts:.6f}",
                f"rhold{k} hold{k} vc{k} 100k"]
            lines += [f"Cw_{net}{k} {net}{k} 0 {WIRE}" for net in ("ref", "fb", "up", "upb", "dn", "dnb", "nbias",
                                                                    "pbias", "nband", "pband")]
            names.append(f"i(vm{k})")
        body = "\n".join(lines)
        stop = 1e-9 + 1.9 * T_REF
        steps = CHARGE_STEPS[self.corner]
        for attempt, step in enumerate(steps):
            control = "\n".join([f"tran 1p {stop:.4e} 0 {step}", "wrdata charge.txt " + " ".join(names)])
            try:
                folder, _ = self.simulate("charge", self.deck(f"Pump charge through the PFD at code {self.code}",
                                                              body, control))
                break
            except FitError as stopped:
                if "timestep too small" not in str(stopped).lower() or attempt + 1 == len(steps):
                    raise
                self.note(f"charge stopped at a {step} step; run again at {steps[attempt + 1]}")
        t, currents = read_wave(os.path.join(folder, "charge.txt"), len(CHARGE_OFFSETS))
        # second cycle, one whole period from just before it
        start = 1e-9 + T_REF - 0.1e-9
        span = (t >= start) & (t <= start + T_REF)
        if span.sum() < 10:
            raise FitError("charge: too few points over the second cycle")
        charge = [integral(t[span], current[span]) for current in currents]
        fitted = charge_figures(CHARGE_OFFSETS, charge)
        self.note(f"pump through the PFD at code {self.code}, {self.volts:.4f} V, ref_r pulse "
                  f"{self.ref_width * 1e12:.1f} ps (run charge): "
                  + ", ".join(f"{q * 1e15:+.4f} fC at {o * 1e12:+.0f} ps" for o, q in zip(CHARGE_OFFSETS, charge))
                  + f"; a short UP pulse carries {fitted['g_up_a'] * 1e6:.2f} uA, a short DN pulse "
                  f"{fitted['g_dn_a'] * 1e6:.2f} uA, and no net charge flows at {fitted['zero_s'] * 1e12:+.3f} ps")
        return fitted

    # phase detector

    def pfd(self):
        lines = [
            "vdd vdd 0 {vdd}",
            "von on 0 {vdd}",
            "voff off 0 0",
            sources(self.vdd, {"en": 1, "fast": 0, "hold": 0}),
            bias_instance(self.cells),
            "* both inputs from one edge shape, 20 ps through 1 kohm, every nanosecond",
            "vref refs 0 pulse(0 {vdd} 0.5n 20p 20p 460p 1n)",
            "rref refs ref 1k",
            "vfb fbs 0 pulse(0 {vdd} 0.5n 20p 20p 460p 1n)",
            "rfb fbs fb 1k",
            f"Cw_ref ref 0 {WIRE}",
            f"Cw_fb fb 0 {WIRE}",
            self.cells.instance("xpfd", "sl_pfd", {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb",
                                                     "hold": "hold", "up": "up", "upb": "upb", "dn": "dn",
                                                     "dnb": "dnb"}),
            *[f"Cw_{net} {net} 0 {WIRE}" for net in ("up", "upb", "dn", "dnb", "nbias", "pbias", "nband", "pband")],
            pump_instance(self.cells, "xcp", ("up", "upb", "dn", "dnb"), self.code, "out"),
            "vout out 0 0.35"]
        control = "\n".join(["tran 1p 3.4n 0 2p", "wrdata pfd.txt v(ref) v(fb) v(up) v(dn)"])
        folder, _ = self.simulate("pfd", self.deck("PFD at zero input offset", "\n".join(lines), control))
        t, (ref, fb, up, dn) = read_wave(os.path.join(folder, "pfd.txt"), 4)
        half = self.vdd / 2
        widths, resets, offsets = [], [], []
        for cycle in (1, 2):
            start, stop = 0.4e-9 + cycle * 1e-9, 0.4e-9 + (cycle + 1) * 1e-9
            edge = {}
            for name, wave in (("ref", ref), ("fb", fb), ("up", up), ("dn", dn)):
                for kind in ("rise", "fall"):
                    found = crossings(t, wave, half, kind)
                    edge[name, kind] = first_after(found[found < stop], start, f"{name} {kind}")
            up_width = edge["up", "fall"] - edge["up", "rise"]
            dn_width = edge["dn", "fall"] - edge["dn", "rise"]
            widths.append(up_width - dn_width)
            resets.append(min(edge["up", "fall"], edge["dn", "fall"])
                          - max(edge["up", "rise"], edge["dn", "rise"]))
            offsets.append(edge["fb", "rise"] - edge["ref", "rise"])
        reset, skew = float(np.mean(resets)), float(np.mean(widths) - np.mean(offsets))
        if not 0 < reset < 0.5e-9:
            raise FitError(f"pfd: reset pulse of {reset * 1e12:.1f} ps is not a PFD reset")
        self.note(f"pfd: reset pulse {reset * 1e12:.2f} ps, UP less DN width {skew * 1e12:+.3f} ps at zero "
                  f"offset (run pfd, loaded by sl_cp)")
        return {"reset_s": reset, "skew_s": skew}

    # delays

    def path(self):
        phases = [f"p{k}" for k in range(8)]
        taps = [f"t{tap}_p{k}" for tap in range(1, 5) for k in range(8)]
        lines = [
            "vdd vdd 0 {vdd}",
            "von on 0 {vdd}",
            "voff off 0 0",
            "* eight phases at 4 GHz, 31.25 ps apart, 30 ps edges through 1 kohm"]
        for k, net in enumerate(phases):
            lines.append(f"vp{k} ps{k} 0 pulse(0 {{vdd}} {100e-12 + 31.25e-12 * k:.5e} 30p 30p 95p 250p)")
            lines.append(f"rp{k} ps{k} {net} 1k")
            lines.append(f"Cw_{net} {net} 0 {WIRE}")
        spine = {"vdd": "vdd", "vss": "0"}
        spine.update({net: net for net in phases + taps})
        lines += [
            self.cells.instance("xspine", "sl_spine", spine),
            "* divider clock input on the first tap",
            "Nddp dd t1_p0 vdd vdd pmos_lvt l=20n nfin=4",
            "Nddn dd t1_p0 0 0 nmos_lvt l=20n nfin=4",
            f"Cw_dd dd 0 {WIRE}",
            "* reference pin, 20 ps edges through 100 ohm",
            "vpin pins 0 pulse(0 {vdd} 1.1n 20p 20p 1.98n 4n)",
            "rpin pins ref 100",
            f"Cw_ref ref 0 {WIRE}",
            "* replica reset released, retimer data rising before the sampled edge",
            "vrn rns 0 pwl(0 0 0.5n 0 0.52n {vdd})",
            "rrn rns rn 1k",
            f"Cw_rn rn 0 {WIRE}",
            "vdiv divs 0 pwl(0 0 0.95n 0 0.97n {vdd})",
            "rdiv divs div 1k",
            f"Cw_div div 0 {WIRE}",
            self.cells.instance("xrefbuf", "sl_refbuf", {"vdd": "vdd", "vss": "0", "a": "ref", "y": "refb"}),
            self.cells.instance("xreplica", "sl_retime",
                                {"vdd": "vdd", "vss": "0", "ck": "refb", "d": "vdd", "rn": "rn", "q": "ref_r"}),
            self.cells.instance("xfbbuf", "sl_refbuf", {"vdd": "vdd", "vss": "0", "a": "t4_p0", "y": "fbb"}),
            self.cells.instance("xretimer", "sl_retime",
                                {"vdd": "vdd", "vss": "0", "ck": "fbb", "d": "div", "rn": "vdd", "q": "fb_r"}),
            self.cells.instance("xbbs", "sl_bbs", {"vdd": "vdd", "vss": "0", "ck": "refb", "d": "fbb", "q": "bbs_q"}),
            self.cells.instance("xpfd", "sl_pfd", {"vdd": "vdd", "vss": "0", "ref": "ref_r", "fb": "fb_r",
                                                     "hold": "vdd", "up": "up", "upb": "upb", "dn": "dn",
                                                     "dnb": "dnb"}),
            "* logic clock buffer inputs on both sides",
            "Nrlp rl refb vdd vdd pmos_rvt l=20n nfin=2",
            "Nrln rl refb 0 0 nmos_rvt l=20n nfin=2",
            "Nflp fl fbb vdd vdd pmos_rvt l=20n nfin=2",
            "Nfln fl fbb 0 0 nmos_rvt l=20n nfin=2",
            *[f"Cw_{net} {net} 0 {WIRE}" for net in
              ("rl", "fl", "refb", "fbb", "ref_r", "fb_r", "bbs_q", "up", "upb", "dn", "dnb")]]
        control = "\n".join([
            "tran 1p 1.6n 0 2p",
            "wrdata path.txt v(p0) v(t4_p0) v(ref) v(refb) v(ref_r) v(fbb) v(fb_r)"])
        folder, _ = self.simulate("path", self.deck("Reference and feedback paths", "\n".join(lines), control))
        t, waves = read_wave(os.path.join(folder, "path.txt"), 7)
        p0, tap, pin, refb, ref_r, fbb, fb_r = waves
        half = self.vdd / 2
        rises = {name: crossings(t, wave, half) for name, wave in
                 zip(("p0", "tap", "pin", "refb", "ref_r", "fbb", "fb_r"), waves)}
        spine = [first_after(rises["tap"], edge, "t4_p0") - edge for edge in rises["p0"] if 0.5e-9 < edge < 1.3e-9]
        if not spine:
            raise FitError("path: no spine edges to time")
        pin_edge = first_after(rises["pin"], 1.0e-9, "pin")
        refb_edge = first_after(rises["refb"], pin_edge, "refb")
        replica_edge = first_after(rises["ref_r"], refb_edge, "ref_r")
        retimed = first_after(rises["fb_r"], 0.97e-9, "fb_r")
        sampled = last_before(rises["fbb"], retimed, "fbb")
        tap_edge = last_before(rises["tap"], sampled, "t4_p0")
        found = {
            "spine_s": float(np.mean(spine)),
            "refbuf_s": refb_edge - pin_edge,
            "replica_s": replica_edge - refb_edge,
            "retime_s": retimed - sampled,
            "fbbuf_s": sampled - tap_edge}
        self.note("delays (run path): " + ", ".join(f"{key[:-2]} {value * 1e12:.2f} ps"
                                                   for key, value in found.items()))
        return found

    def divider(self):
        div2 = {"vdd": "vdd", "vss": "0", "ck": "ck", "rst": "rst", "q": "d2q", "qb": "d2qb"}
        div68 = {"vdd": "vdd", "vss": "0", "ck": "d2q", "nsel": "nsel", "rst": "rst", "q": "divq"}
        lines = [
            "vdd vdd 0 {vdd}",
            "* spine tap clock at 4 GHz, 20 ps edges through 1 kohm",
            "vck cks 0 pulse(0 {vdd} 0.1n 20p 20p 105p 250p)",
            "rck cks ck 1k",
            f"Cw_ck ck 0 {WIRE}",
            "vrst rsts 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)",
            "rrst rsts rst 1k",
            f"Cw_rst rst 0 {WIRE}",
            sources(self.vdd, {"nsel": 1}),
            self.cells.instance("xdiv2", "sl_div2", div2),
            self.cells.instance("xdiv68", "sl_div68", div68),
            "* retimer data pin as the load",
            "vfbb fbb 0 0",
            self.cells.instance("xretimer", "sl_retime",
                                {"vdd": "vdd", "vss": "0", "ck": "fbb", "d": "divq", "rn": "vdd", "q": "fb_r"}),
            *[f"Cw_{net} {net} 0 {WIRE}" for net in ("d2q", "d2qb", "divq", "fb_r")]]
        control = "\n".join([f"tran 1p 5.5n 0 {DIV_STEP[self.corner]}", "wrdata div.txt v(ck) v(d2q) v(divq)"])
        folder, _ = self.simulate("div", self.deck("Feedback divider at N = 16", "\n".join(lines), control))
        t, (ck, d2q, divq) = read_wave(os.path.join(folder, "div.txt"), 3)
        half = self.vdd / 2
        out = crossings(t, divq, half)
        out = out[out > 0.4e-9]
        if len(out) == 0:
            raise FitError("div: the divider output never rose")
        d2q_edge = last_before(crossings(t, d2q, half), out[0], "d2q")
        ck_edge = last_before(crossings(t, ck, half), d2q_edge, "ck")
        delay = out[0] - ck_edge
        self.note(f"delays (run div): clock tap to divider output {delay * 1e12:.2f} ps "
                  f"(div2 {(d2q_edge - ck_edge) * 1e12:.2f} ps, div68 {(out[0] - d2q_edge) * 1e12:.2f} ps)")
        return delay

    # ring

    def ring_points(self, window):
        return list(np.linspace(window[0], window[1], RING_POINTS))

    def ring_band(self, band, points, share=None):
        """Ring frequency at each point. At a pairing of R and C (share) a point that gives too few
        periods is returned as None, because a band may stop or crawl there; at the corner's own R and C
        it fails."""
        times, starts, pwl = [], [], []
        now = 0.0
        for k, volts in enumerate(points):
            settle = RING_FIRST_SETTLE if k == 0 else RING_SETTLE
            measure = RING_FIRST_MEASURE if k == 0 else RING_MEASURE
            if k:
                pwl.append(f"{now - 20e-12:.5e} {points[k - 1]:.5f} {now:.5e} {volts:.5f}")
            else:
                pwl.append(f"0 {volts:.5f}")
            starts.append((now + settle, now + settle + measure))
            now += settle + measure
        phases = [f"p{k}" for k in range(8)]
        ring = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "nband": "nband", "pband": "pband"}
        ring.update({net: net for net in phases})
        ring.update({f"band{bit}": f"band{bit}" for bit in range(3)})
        lines = [
            "vdd vdd 0 {vdd}",
            sources(self.vdd, {"en": 1, "fast": 0, **code_bits("band", band, 3)}),
            bias_instance(self.cells),
            "* control voltage, steps settle through the filter's C2",
            "vvc vcs 0 pwl(" + " ".join(pwl) + ")",
            "rvc vcs vctrl 50",
            "cvc vctrl 0 {1p*cscale}",
            self.cells.instance("xvco", "sl_vco", ring),
            "* each phase drives a spine input with its 32-fin driver and a prescaler input stage, as in the top level",
            ".subckt fit_ring_load vdd vss a",
            "Nsp ys a vdd vdd pmos_rvt l=20n nfin=8",
            "Nsn ys a vss vss nmos_rvt l=20n nfin=8",
            "Ntp yt ys vdd vdd pmos_rvt l=20n nfin=32",
            "Ntn yt ys vss vss nmos_rvt l=20n nfin=32",
            "Npp yp a vdd vdd pmos_lvt l=20n nfin=2",
            "Npn yp a vss vss nmos_lvt l=20n nfin=2",
            f"Cwa a vss {WIRE}",
            f"Cws ys vss {WIRE}",
            "Cwt yt vss {4f*wscale}",
            f"Cwp yp vss {WIRE}",
            ".ends fit_ring_load",
            *[f"xload{k} vdd 0 {net} fit_ring_load" for k, net in enumerate(phases)],
            *[f"Cw_{net} {net} 0 {WIRE}" for net in ("nbias", "pbias", "vlo", "vhi")],
            "* kick the ring out of its balanced operating point",
            f".ic v(p0)={self.vdd} v(p4)=0"]
        name = f"ring_{share_tag(share)}_b{band}" if share is not None else f"ring_b{band}"
        for attempt, step in enumerate(RING_STEPS):
            control = "\n".join([f"tran 1p {now:.5e} 0 {step}",
                                 f"wrdata {name}.txt " + " ".join(f"v({net})" for net in phases)])
            try:
                folder, text = self.simulate(name, self.deck(f"Ring band {band} over the control window",
                                                             "\n".join(lines), control, share))
                break
            except FitError as stopped:
                if "timestep too small" not in str(stopped).lower() or attempt + 1 == len(RING_STEPS):
                    raise
                self.note(f"{name} stopped at a {step} step; run again at {RING_STEPS[attempt + 1]}")
        if share is not None:
            found = read_figures(text, ["run_rscale", "run_cscale"], name)
            if any(abs(value - share) > 1e-9 for value in found.values()):
                raise FitError(f"{name}: the run took rscale {found['run_rscale']} and cscale "
                               f"{found['run_cscale']}, not {share}")
        t, waves = read_wave(os.path.join(folder, f"{name}.txt"), len(phases))
        edges = [crossings(t, wave, self.vdd / 2) for wave in waves]
        freqs = []
        for volts, (start, stop) in zip(points, starts):
            # whole periods of every phase inside the window, so a slow band still gives several
            periods, spans = 0, 0.0
            for phase in edges:
                inside = phase[(phase >= start) & (phase <= stop)]
                if len(inside) >= 2:
                    periods += len(inside) - 1
                    spans += inside[-1] - inside[0]
            if periods < RING_PERIODS:
                if share is None:
                    raise FitError(f"{name}: the ring gave {periods} whole periods at {volts:.3f} V")
                freqs.append(None)
            else:
                freqs.append(periods / spans)
        return freqs

    # whole fit

    def run(self, parts, bands):
        unknown = set(parts) - set(PARTS) - set(LOOP_PARTS)
        if unknown:
            raise FitError(f"unknown parts: {', '.join(sorted(unknown))}")
        params = {"corner": self.corner, "vdd": self.vdd, "temp": self.conditions["temp"],
                  "rscale": self.conditions["rscale"], "cscale": self.conditions["cscale"],
                  "n": 16, "f_ref": F_REF,
                  "filter": {"r_ohm": FILTER_R * self.conditions["rscale"],
                             "c1_f": FILTER_C1 * self.conditions["cscale"],
                             "c2_f": FILTER_C2 * self.conditions["cscale"]}}
        self.note(f"fit at {self.corner}: schematic blocks, netlist {self.netlist}")

        first = {}
        if "pump" in parts:
            first["pump_dc"] = self.pump_dc
        if "bias" in parts:
            first["bias"] = self.bias
        done = self.in_parallel(first)
        if "bias" in done:
            params["bias"] = done["bias"]
        if "pump_dc" in done:
            v, i_up, i_dn, window = done["pump_dc"]
            params["window"] = [window[0], window[1]]
            points = np.array(TABLE_POINTS)
            leak_v, leak = self.leak
            params["pump"] = {"code": self.code,
                              "v": list(TABLE_POINTS),
                              "i_up": list(np.interp(points, v, i_up)),
                              "i_dn": list(np.interp(points, v, i_dn)),
                              "i_leak": list(np.interp(points, leak_v, leak))}
            self.note("filter: leakage into vctrl with the preset off (run pump_dc): " + ", ".join(
                f"{1e9 * float(np.interp(volts, leak_v, leak)):+.1f} nA at {volts:.2f} V" for volts in PAIR_POINTS))
            middle = (v >= window[0]) & (v <= window[1])
            params["pump"]["unit_a"] = float(np.mean((i_up[middle] + i_dn[middle]) / 2)) / self.code

        tasks = {}
        if "ring" in parts:
            if "window" in params:
                points = self.ring_points(params["window"])
            else:
                points = self.ring_points((0.20, 0.50))
                self.note("ring: no pump run, so the points span 0.20 to 0.50 V")
            for band in bands:
                tasks[f"ring_b{band}"] = (lambda band=band: self.ring_band(band, points))
        pairings = []
        if "spread" in parts:
            if "ring" not in parts:
                raise FitError("spread: the ring fit must run with it")
            own = (self.conditions["rscale"], self.conditions["cscale"])
            for share in SPREAD:
                if own == (share, share):
                    continue
                pairings.append(share)
                for band in bands:
                    tasks[f"ring_{share_tag(share)}_b{band}"] = (
                        lambda band=band, share=share: self.ring_band(band, points, share))
        if "pump" in parts:
            tasks["pump_pair"] = self.pump_pair
        if "pfd" in parts:
            tasks["pfd"] = self.pfd
        if "delays" in parts:
            tasks["path"] = self.path
            tasks["div"] = self.divider
        if "charge" in parts:
            tasks["charge"] = self.charge
        done = self.in_parallel(tasks)

        if "ring" in parts:
            params["ring"] = {"bands": {}}
            for band in bands:
                freqs = done[f"ring_b{band}"]
                params["ring"]["bands"][str(band)] = {"v": [float(p) for p in points],
                                                      "f": [float(f) for f in freqs]}
                self.note(f"ring band {band} (run ring_b{band}): "
                          + " ".join(f"{f / 1e9:.4f}" for f in freqs)
                          + f" GHz at {' '.join(f'{p:.3f}' for p in points)} V")
        if "spread" in parts:
            params["spread"] = {}
            for share in SPREAD:
                tag = share_tag(share)
                if share in pairings:
                    table = {str(band): spread_table(points, done[f"ring_{tag}_b{band}"]) for band in bands}
                    runs = f"ring_{tag}_b{min(bands)} to ring_{tag}_b{max(bands)}"
                else:
                    table = json.loads(json.dumps(params["ring"]["bands"]))
                    runs = f"ring_b{min(bands)} to ring_b{max(bands)}, the corner's own"
                params["spread"][tag] = {"rscale": share, "cscale": share, "runs": runs, "bands": table}
                if share not in pairings:
                    self.note(f"ring at R and C x{share}: {runs}")
                    continue
                for band in bands:
                    entry = table[str(band)]
                    if "stopped" in entry:
                        where = " ".join(f"{volts:.3f}" for volts in entry["stopped"])
                        self.note(f"ring band {band} at R and C x{share} (run ring_{tag}_b{band}): marked stopped, "
                                  f"too few periods to time at {where} V (stopped, or too slow for the point's "
                                  f"window), so no calibration may end in it")
                    else:
                        self.note(f"ring band {band} at R and C x{share} (run ring_{tag}_b{band}): "
                                  + " ".join(f"{f / 1e9:.4f}" for f in entry["f"]) + " GHz")
        if "pump" in parts:
            params["pump"]["q_pair"] = list(np.interp(TABLE_POINTS, PAIR_POINTS, done["pump_pair"]))
        if "pfd" in parts:
            params["pfd"] = done["pfd"]
        if "charge" in parts:
            if "pump" not in parts or "pfd" not in parts:
                raise FitError("charge: the pump and PFD fits must run with it")
            params["pump"].update(short_pulse(params, done["charge"], self.volts))
            params["pfd"]["skew_s"] = params["pump"]["skew_s"]
            self.note(f"pump: short pulses at {params['pump']['k_up']:.3f} (UP) and {params['pump']['k_dn']:.3f} "
                      f"(DN) of the DC current at {self.volts:.4f} V; the PFD's skew taken as "
                      f"{params['pfd']['skew_s'] * 1e12:+.3f} ps so that the model's net charge is zero at "
                      f"{done['charge']['zero_s'] * 1e12:+.3f} ps as in run charge")
        if "delays" in parts:
            path = done["path"]
            params["delays"] = {"div_s": done["div"], "retime_s": path["retime_s"],
                                "replica_s": path["replica_s"], "refbuf_s": path["refbuf_s"],
                                "spine_s": path["spine_s"], "fbbuf_s": path["fbbuf_s"]}
        path = os.path.join(self.out, "params.json")
        with open(path, "w") as handle:
            json.dump(params, handle, indent=1)
        self.note("cpu of the runs: " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu in self.runs.items()))
        self.note(f"parameters written to {path}")
        return params


def spread_table(points, freqs):
    """A band's table at a pairing: its frequencies, or the points where it gave too few periods."""
    if len(points) != len(freqs):
        raise FitError(f"spread: {len(freqs)} frequencies for {len(points)} points")
    stopped = [float(volts) for volts, f in zip(points, freqs) if f is None]
    if stopped:
        return {"v": [float(p) for p in points], "stopped": stopped}
    return {"v": [float(p) for p in points], "f": [float(f) for f in freqs]}


def charge_figures(offsets, charge):
    """The short pulses' charge per second of offset from the outer points, and the offset of no
    net charge, interpolated between the points that bracket it."""
    offsets, charge = np.asarray(offsets, dtype=float), np.asarray(charge, dtype=float)
    if not np.all(np.isfinite(charge)) or len(charge) != len(offsets):
        raise FitError(f"charge: not one finite charge for each offset ({list(charge)})")
    if len(offsets) < 3 or np.any(np.diff(offsets) <= 0) or not np.any(offsets == 0):
        raise FitError("charge: the offsets must rise through zero")
    middle = int(np.flatnonzero(offsets == 0)[0])
    g_up = (charge[-1] - charge[middle]) / offsets[-1]
    g_dn = (charge[middle] - charge[0]) / -offsets[0]
    if g_up <= 0 or g_dn <= 0 or np.any(np.diff(charge) <= 0):
        raise FitError(f"charge: the pump's charge does not rise with the input offset ({list(charge)})")
    if not charge[0] < 0 < charge[-1]:
        raise FitError(f"charge: no net charge of each sign over the offsets ({list(charge)})")
    return {"q0_c": float(charge[middle]), "g_up_a": float(g_up), "g_dn_a": float(g_dn),
            "zero_s": float(np.interp(0.0, charge, offsets))}


def short_pulse(params, charge, volts):
    """The model's short-pulse factors on the DC currents and an effective PFD skew, so that its
    charge per cycle at the lock voltage follows the charge run: the slopes on each side, and the
    charge at no offset, which the pair's table and the skew give together.

    In the model a skew s > 0 holds DN back by s, so UP runs alone for s before the pair; s < 0 holds
    UP back."""
    pump = params["pump"]
    v = np.asarray(pump["v"], dtype=float)
    i_up = float(np.interp(volts, v, pump["i_up"]))
    i_dn = float(np.interp(volts, v, pump["i_dn"]))
    q_pair = float(np.interp(volts, v, pump["q_pair"]))
    if i_up <= 0 or i_dn <= 0:
        raise FitError(f"pump: no DC current at {volts:.4f} V")
    reset = params["pfd"]["reset_s"]
    k_up, k_dn = charge["g_up_a"] / i_up, charge["g_dn_a"] / i_dn
    # charge of the pair state alone, as the model computes it; the skew then puts the model's
    # offset of no net charge where the run found it
    pair = q_pair + (reset - PAIR_WIDTH) * (i_up - i_dn)
    side = charge["g_up_a"] if pair < 0 else charge["g_dn_a"]
    skew = -pair / side - charge["zero_s"]
    return {"k_up": k_up, "k_dn": k_dn, "skew_s": skew, "charge_v": volts, "q0_c": charge["q0_c"],
            "zero_s": charge["zero_s"]}


def matched_window(v, i_up, i_dn, tolerance):
    """Widest interval of the sweep where UP and DN differ by at most tolerance of their mean."""
    v, i_up, i_dn = (np.asarray(x, dtype=float) for x in (v, i_up, i_dn))
    total = i_up + i_dn
    if np.any(total <= 0):
        raise FitError("pump: UP plus DN is not positive over the sweep")
    error = np.abs(2 * (i_up - i_dn) / total) - tolerance
    inside = error <= 0
    if not inside.any():
        raise FitError(f"pump: UP and DN never match within {100 * tolerance:.0f} %")
    best, run_start, best_span = None, None, -1.0
    for k, flag in enumerate(list(inside) + [False]):
        if flag and run_start is None:
            run_start = k
        elif not flag and run_start is not None:
            if v[k - 1] - v[run_start] > best_span:
                best, best_span = (run_start, k - 1), v[k - 1] - v[run_start]
            run_start = None
    low, high = best
    edges = [v[low], v[high]]
    if low > 0:
        edges[0] = v[low - 1] + (v[low] - v[low - 1]) * error[low - 1] / (error[low - 1] - error[low])
    if high < len(v) - 1:
        edges[1] = v[high] + (v[high + 1] - v[high]) * error[high] / (error[high] - error[high + 1])
    return float(edges[0]), float(edges[1])


def parse_bands(text):
    match = re.fullmatch(r"(\d)(?:-(\d))?", text)
    if not match:
        raise argparse.ArgumentTypeError("bands as K or K-L, 0 to 7")
    low = int(match.group(1))
    high = int(match.group(2)) if match.group(2) else low
    if not 0 <= low <= high <= 7:
        raise argparse.ArgumentTypeError("bands as K or K-L, 0 to 7")
    return list(range(low, high + 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--parts", default=",".join(PARTS), help="any of " + ",".join(PARTS + LOOP_PARTS))
    parser.add_argument("--bands", type=parse_bands, default=list(BANDS), help="band range, as 0-7")
    parser.add_argument("--code", type=int, help="pump code (default: the loop's code at the corner)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--volts", type=float, help="lock voltage for the charge run (V)")
    parser.add_argument("--ref-width", type=float, help="width of ref_r's pulse at the PFD for the charge run (s)")
    args = parser.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("fit: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells",
              file=sys.stderr)
        return 1
    try:
        Fit(args.corner, args.out, header, netlist, args.jobs, args.code, volts=args.volts,
            ref_width=args.ref_width).run(
            args.parts.split(","), args.bands)
    except FitError as failure:
        print(f"fit failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
