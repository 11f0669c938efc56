#!/usr/bin/env python3
"""Random jitter of the locked loop from the ring's impulse sensitivity and .noise of the blocks."""

import argparse
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import loopcalc  # noqa: E402

BOLTZMANN = 1.380649e-23
F_REF = loopcalc.F_REF
BAND = (1e5, 1e8)
DIVIDERS = loopcalc.DIVIDERS

# ISF runs, kicks into one output of the ring and into both tails of its stage
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
OUTPUT_KICKS = 24
TAIL_KICKS = 12
# A kick into a tail still moves the edges two and three cycles later, so the kicks are three cycles
# apart and the first two cycles after each are left out. With a cycle of edges between kicks a fitted
# period trades against the shifts, so the period comes from a stretch without kicks after the last one.
KICK_SPACING = 3
KICK_SETTLE = 2.0
FREE_CYCLES = 8
# The ring settles from its initial condition within about 2 ns, so kicks start at 2.5 ns and the
# edges before 2 ns are left out.
ISF_START = 2.5e-9
SETTLED = 2.0e-9
ISF_STEP = "2p"
START_CYCLES = 4
# vctrl then steps up by 10 mV, and the converter has settled six cycles later
GAIN_STEP = 0.010
GAIN_SETTLE = 6

# ring noise points over one cycle
BIAS_POINTS = 32
NOISE_SWEEP = "dec 5 1e4 1e10"
# .noise needs an input source with an AC value. This one drives nothing, so every figure is output noise.
NOISE_INPUT = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
PHASES = [f"p{k}" for k in range(8)]
STAGES = len(PHASES) // 2

# edge paths, one transient with the phases at 4.0 GHz
EDGE_RATE = 4e9
EDGE_STEP = "1p"
EDGE_STOP = 1.3e-9
EDGE_SWEEP = "dec 4 1e4 1e13"
RELEASE = 0.3e-9
PIN_EDGE = 0.5e-9
DATA_EDGE = 0.74e-9
SAMPLED_EDGE = 0.85e-9
# input, output and the time after which the input's timed edge comes, for each stretch of a path
EDGE_PATHS = {
    "reference": (("ref", "ref_r", PIN_EDGE),),
    "pfd_retimer": (("t4_p0", "fb_r", SAMPLED_EDGE), ("ref_r", "up", PIN_EDGE), ("fb_r", "dn", SAMPLED_EDGE)),
    "spine": (("p0", "t4_p0", SAMPLED_EDGE),)}
# an output's window opens when it has left its rail by this share of the supply
EDGE_OPEN = 0.1
RAILS = ("0", "vdd")

SOURCES = ("ring", "band_bias", "converter", "pump", "resistor", "reference", "pfd_retimer", "spine")
LABELS = {"ring": "ring devices", "band_bias": "band-leg bias", "converter": "vctrl converter",
          "pump": "pump and its bias", "resistor": "filter resistor", "reference": "reference path",
          "pfd_retimer": "PFD and retimer", "spine": "spine"}


class NoiseError(RuntimeError):
    pass


# spectra

def integrate(f, s, low=BAND[0], high=BAND[1]):
    """Integral of a positive spectrum from low to high, each interval taken as a power law."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise NoiseError("a spectrum needs two or more points on one frequency axis")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("the frequencies of a spectrum must rise from above zero")
    if np.any(s <= 0):
        raise NoiseError("a spectrum must be positive")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or high <= low:
        raise NoiseError(f"the spectrum spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.unique(np.concatenate([[low, high], f[(f > low) & (f < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(f, phase_noise, carrier, low=BAND[0], high=BAND[1]):
    """rms jitter in seconds from single-sideband L(f) (1/Hz, linear) around a carrier."""
    if carrier <= 0:
        raise NoiseError("the carrier must be positive")
    return math.sqrt(2 * integrate(f, phase_noise, low, high)) / (2 * math.pi * carrier)


def on_axis(f_from, values, f_to):
    """A positive spectrum moved onto another frequency axis inside its own, log against log."""
    f_from, values, f_to = (np.asarray(x, dtype=float) for x in (f_from, values, f_to))
    if f_to[0] < f_from[0] * (1 - 1e-9) or f_to[-1] > f_from[-1] * (1 + 1e-9):
        raise NoiseError("a spectrum does not cover the budget's frequencies")
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(values)))


# loop

class Loop:
    """The calibrated loop for one divider, at the corner's own R and C or at a pairing (R and C as
    shares of nominal) with that pairing's ring tables, as loopcalc.evaluate takes them. gain scales the
    ring's gain from its curve."""

    def __init__(self, params, n, pairing=None, gain=1.0):
        window = loopcalc.series(params, "window", 2)
        vlo = loopcalc.number(params, "bias.vlo")
        vhi = loopcalc.number(params, "bias.vhi")
        vtop = loopcalc.number(params, "bias.vtop")
        rscale = loopcalc.number(params, "rscale")
        cscale = loopcalc.number(params, "cscale")
        if pairing is None:
            ring = loopcalc.Ring(params)
            r_move = c_move = 1.0
        else:
            r_share, c_share = pairing
            ring = loopcalc.spread_rings(params)[r_share]
            r_move, c_move = r_share / rscale, c_share / cscale
        self.n = n
        self.pairing = (round(rscale * r_move, 6), round(cscale * c_move, 6))
        self.own = pairing is None
        self.r_move = r_move
        self.carrier = n * F_REF
        self.band = loopcalc.choose_band_with_margin(ring, n, vlo, vtop)
        self.vlock = ring.lock_voltage(self.band, self.carrier, window)
        self.kvco = ring.gain(self.band, self.vlock) * gain
        self.kvco_share = gain
        span = loopcalc.count(ring.frequency(self.band, vhi)) - loopcalc.count(ring.frequency(self.band, vlo))
        self.icp = loopcalc.icp_code(n, span)
        # the pump's unit current goes as 1/R
        self.current = loopcalc.pump_current(params, self.icp, self.vlock) / r_move
        self.r = loopcalc.number(params, "filter.r_ohm") * r_move
        self.c1 = loopcalc.number(params, "filter.c1_f") * c_move
        self.c2 = loopcalc.number(params, "filter.c2_f") * c_move
        if min(self.kvco, self.current, self.r, self.c1) <= 0:
            raise NoiseError(f"N = {n}: the loop quantities must be positive")

    def gain(self, f):
        return loopcalc.open_loop(f, self.current, self.kvco, self.r, self.c1, self.c2, self.n, loopcalc.T_REF / 2)

    def transfers(self, f):
        """Squared magnitudes from each kind of source to the output's excess time (s)."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        g = self.gain(f)
        error = 1 / (1 + g)
        ring = 2 * np.pi * self.kvco / s / (2 * np.pi * self.carrier)
        impedance = loopcalc.filter_impedance(s, self.r, self.c1, self.c2)
        divider = self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)
        return {"free": np.abs(error) ** 2,
                "tracked": np.abs(g * error) ** 2,
                "pump": np.abs(impedance * ring * error) ** 2,
                "resistor": np.abs(divider * ring * error) ** 2}


def pairings(params):
    """The corner's own R and C (None), then each pairing of 0.8 and 1.2 that is not the same."""
    own = (round(loopcalc.number(params, "rscale"), 6), round(loopcalc.number(params, "cscale"), 6))
    return [None] + [(r, c) for r in loopcalc.SPREAD for c in loopcalc.SPREAD if (r, c) != own]


# netlist structure

def read_cells(text):
    """Ports and element lines of every .subckt, continuations joined and comments dropped. The first
    definition of a name wins, as in ngspice."""
    joined = text.replace("\r", "").replace("\n+", " ")
    cells, current = {}, None
    for raw in joined.splitlines():
        line = raw.split(" $")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            ports = [word for word in words[2:] if "=" not in word]
            current = None if words[1] in cells else (words[1], ports, [])
        elif words[0] == ".ends":
            if current:
                cells[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
    return cells


class Joins:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        root = item
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[item] != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def join(self, items):
        roots = [self.find(item) for item in items]
        for root in roots[1:]:
            if root != roots[0]:
                self.parent[root] = roots[0]


class Circuit:
    """Transistors of some instances under ngspice's node names. Every net of a kit cell's extraction
    (one PM_ subcircuit) is one net here, named by one of its nodes."""

    def __init__(self, cells):
        self.cells = cells
        self.nets = Joins()
        self.devices = []
        self.found = None

    def add(self, name, cell, nets, prefix=None):
        self.found = None
        if cell not in self.cells:
            raise NoiseError(f"{cell} is not in the netlist")
        ports, lines = self.cells[cell]
        if len(ports) != len(nets):
            raise NoiseError(f"{name}: {cell} has {len(ports)} ports, not {len(nets)}")
        scope = dict(zip(ports, nets))
        prefix = prefix or name

        def node(local):
            if local in scope:
                return scope[local]
            if local in ("0", "gnd"):
                return "0"
            return f"{prefix}.{local}"

        for words in lines:
            kind = words[0][0]
            if kind in "mn" and len(words) >= 6:
                drain, gate, source, bulk = (node(word) for word in words[1:5])
                self.devices.append({"name": f"{prefix}.{words[0]}", "model": words[5], "drain": drain,
                                     "gate": gate, "source": source, "bulk": bulk, "rest": words[6:]})
                for terminal in (drain, gate, source):
                    self.nets.join([terminal])
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                inner = [node(word) for word in nodes[:-1]]
                if nodes[-1].startswith("pm_"):
                    # the first port is the cell's ground; the others are the nodes of one net
                    self.nets.join(inner[1:])
                else:
                    self.add(words[0], nodes[-1], inner, f"{prefix}.{words[0]}")

    def net(self, node):
        return self.nets.find(node)

    def graph(self):
        """Gate nets, the channel group of each net (drain and source joined, rails apart) and the gates
        that reach each group."""
        if self.found:
            return self.found
        devices = [(device["model"], self.net(device["drain"]), self.net(device["gate"]), self.net(device["source"]))
                   for device in self.devices]
        groups = Joins()
        for _, drain, _, source in devices:
            groups.join([net for net in (drain, source) if net not in RAILS])
        gates, members = {}, {}
        for _, drain, gate, source in devices:
            for net in (drain, source):
                if net not in RAILS:
                    gates.setdefault(groups.find(net), set()).add(gate)
        logic = {gate for _, _, gate, _ in devices if gate not in RAILS}
        for net in list(groups.parent):
            members.setdefault(groups.find(net), set()).add(net)
        self.found = logic, groups, gates, members
        return self.found

    def reach(self, source, outputs=()):
        """Gate nets, and any of outputs, that source moves through gates, one group after another."""
        logic, groups, gates, members = self.graph()
        driven = {}
        for root, drivers in gates.items():
            for gate in drivers:
                driven.setdefault(gate, set()).add(root)
        found, frontier = set(), [self.net(source)]
        while frontier:
            net = frontier.pop()
            for root in driven.get(net, ()):
                for out in (members[root] & (logic | set(outputs))) - found:
                    found.add(out)
                    frontier.append(out)
        return found

    def stages(self, source, sink):
        """Gate nets on a way from source to sink, and sink: each is reached from source through the
        gates of its group and reaches sink the same way."""
        source, sink = self.net(source), self.net(sink)
        logic, groups, gates, members = self.graph()
        forward = self.reach(source, {sink})
        backward, frontier = {sink}, [sink]
        while frontier:
            net = frontier.pop()
            if net not in groups.parent:
                continue
            for gate in gates.get(groups.find(net), ()):
                if gate not in backward and gate not in RAILS:
                    backward.add(gate)
                    frontier.append(gate)
        if sink not in forward:
            raise NoiseError(f"no way through gates from {source} to {sink}")
        return sorted((forward & backward) - {source})

    def held(self, net):
        """Nets to hold so that only the stage that drives net adds noise there: net, the other gate
        nets of its group and the gates that reach the group."""
        net = self.net(net)
        logic, groups, gates, members = self.graph()
        if net not in groups.parent:
            return {net}
        root = groups.find(net)
        return ({net} | (members[root] & logic) | gates.get(root, set())) - set(RAILS)

    def drivers(self, net):
        """Gates that reach the group of net."""
        net = self.net(net)
        _, groups, gates, _ = self.graph()
        return gates.get(groups.find(net), set()) if net in groups.parent else set()

    def stage_lines(self, net, prefix, levels):
        """The transistors of net's group on their own, every net that held() names held at its level
        and the rest left free: a deck's lines, and the source that holds net."""
        net = self.net(net)
        _, groups, _, _ = self.graph()
        held = self.held(net)
        root = groups.find(net)
        chosen = [device for device in self.devices
                  if any(self.net(device[key]) not in RAILS and groups.find(self.net(device[key])) == root
                         for key in ("drain", "source"))]
        names = {}

        def node(terminal):
            terminal = self.net(terminal)
            if terminal in RAILS:
                return terminal
            return names.setdefault(terminal, f"{prefix}n{len(names)}")

        lines = []
        for index, device in enumerate(chosen):
            terminals = " ".join(node(device[key]) for key in ("drain", "gate", "source", "bulk"))
            lines.append(f"N{prefix}{index} {terminals} {device['model']} " + " ".join(device["rest"]))
        for terminal, name in list(names.items()):
            if terminal in held:
                lines.append(f"v{name} {name} 0 dc {levels[terminal]:.6f}")
        return lines, f"v{names[net]}"


def ring_stage(cells, output=PHASES[0]):
    """The ring's stage that drives output: its other output and its n and p tails, every tail of the ring,
    the nets inside sl_vco that bias the tails' legs (the vctrl converter's outputs and the band switches'
    gates) and those of them that vctrl moves, from sl_vco's transistors."""
    circuit = Circuit(cells)
    ports = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "nband": "nband", "pband": "pband",
             **{net: net for net in PHASES}, **{f"band{bit}": f"band{bit}" for bit in range(3)}}
    if "sl_vco" not in cells:
        raise NoiseError("sl_vco is not in the netlist")
    circuit.add("xvco", "sl_vco", [ports.get(port, f"xvco_{port}") for port in cells["sl_vco"][0]])

    def tails(phase):
        found = {}
        for device in circuit.devices:
            drain, source = device["drain"], device["source"]
            if phase in (drain, source):
                other = source if drain == phase else drain
                if other not in RAILS and other not in PHASES:
                    found.setdefault(device["model"][0], set()).add(other)
        if sorted(found) != ["n", "p"] or any(len(nets) != 1 for nets in found.values()):
            raise NoiseError(f"sl_vco: {phase} does not have one n and one p tail")
        return found["n"].pop(), found["p"].pop()

    tail_n, tail_p = tails(output)
    others = {net for device in circuit.devices for net in (device["drain"], device["source"])
              if tail_n in (device["drain"], device["source"])} & set(PHASES)
    if len(others - {output}) != 1:
        raise NoiseError(f"sl_vco: the stage of {output} does not drive exactly one other phase")
    every = sorted({tail for phase in PHASES for tail in tails(phase)})
    legs = sorted({gate for tail in every for gate in circuit.drivers(tail)
                   if gate.startswith("xvco.") and gate not in every})
    control = sorted(set(legs) & circuit.reach("vctrl"))
    if not control:
        raise NoiseError("sl_vco: vctrl reaches none of the legs' gates")
    return {"output": output, "complement": (others - {output}).pop(), "tail_n": tail_n, "tail_p": tail_p,
            "tails": every, "legs": legs, "control": control}


def held_nets(stage):
    return PHASES + stage["tails"] + stage["legs"]


# ring impulse sensitivity

def places(values, count, span=1.0):
    """count points over span of a cycle, half of them evenly and half where the stage switches, which
    is where the output moves fastest, widened by a tenth of a cycle each way. values: the output over
    one cycle on an even grid. A tail is placed over half a cycle, the output's two edges folded together."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 20 or not np.all(np.isfinite(values)):
        raise NoiseError("a node's cycle has too few points to place kicks")
    slew = np.abs(np.diff(np.concatenate([values, values[:1]])))
    reach = len(slew) // 10
    slew = sum(np.roll(slew, shift) for shift in range(-reach, reach + 1))
    if span < 1.0:
        cut = int(round(len(slew) * span))
        slew = sum(slew[k * cut:(k + 1) * cut] for k in range(int(round(1 / span))))
    density = 1 + slew / max(slew.mean(), 1e-30)
    cumulative = np.concatenate([[0.0], np.cumsum(density)]) / density.sum()
    return np.interp((np.arange(count) + 0.5) / count, cumulative, np.linspace(0, span, len(density) + 1))


def kick_plan(rise, period, output):
    """Kick starts, nodes and signs, KICK_SPACING cycles apart from the cycle after rise (a rise of the
    output). The output takes OUTPUT_KICKS places over its cycle and each tail TAIL_KICKS over half a
    cycle, because a differential stage's tail sees the same every half cycle. output is the output over
    that cycle. Each node's kicks take turns in sign, so the shifts of neighbouring places cancel and the
    later kicks still land on theirs."""
    spots = {"output": places(output, OUTPUT_KICKS), "tail_n": places(output, TAIL_KICKS, 0.5),
             "tail_p": places(output, TAIL_KICKS, 0.5)}
    plan = []
    for m in range(OUTPUT_KICKS):
        sign = 1 if m % 2 == 0 else -1
        plan.append(("output", spots["output"][m], sign))
        if m < TAIL_KICKS:
            plan += [("tail_n", spots["tail_n"][m], sign), ("tail_p", spots["tail_p"][m], sign)]
    times = [rise + (1 + KICK_SPACING * k + share) * period - KICK_WIDTH / 2 for k, (_, share, _) in enumerate(plan)]
    return times, [node for node, _, _ in plan], [sign for _, _, sign in plan]


def kick_source(name, node, kicks):
    """Current source of charge kicks into node, each (start, sign)."""
    amplitude = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start, sign in kicks:
        points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {sign * amplitude:.6e} "
                      f"{start + KICK_WIDTH - KICK_EDGE:.6e} {sign * amplitude:.6e} {start + KICK_WIDTH:.6e} 0")
    return fit.wrap(f"{name} 0 {node} pwl(" + " ".join(points) + ")")


def edge_streams(t, waves, level):
    streams = []
    for wave in waves:
        for kind in ("rise", "fall"):
            streams.append(fit.crossings(t, wave, level, kind))
    return streams


def common_period(streams, start, stop):
    """One period for every edge stream between start and stop, each stream with its own offset."""
    rows, times = [], []
    guess = None
    for edges in streams:
        inside = np.asarray(edges, dtype=float)
        inside = inside[(inside > start) & (inside < stop)]
        if len(inside) < 3:
            raise NoiseError(f"an edge stream has {len(inside)} edges between {start * 1e9:.3f} and "
                             f"{stop * 1e9:.3f} ns")
        guess = guess or float(np.median(np.diff(inside)))
    for index, edges in enumerate(streams):
        inside = np.asarray(edges, dtype=float)
        inside = inside[(inside > start) & (inside < stop)]
        for edge in inside:
            row = np.zeros(1 + len(streams))
            row[0] = round((edge - inside[0]) / guess)
            row[1 + index] = 1
            rows.append(row)
            times.append(edge)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)
    return float(solution[0])


def phase_shifts(streams, kicks, period, settle=KICK_SETTLE):
    """Shift each kick leaves on every edge (s, positive late), the kick's point in the cycle (0 to 1
    after the rise of the first stream) and the residual of the fit.

    Every edge is c[stream] + n period + shift[segment], with the segments between kicks and the edges
    within settle cycles after a kick left out."""
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or len(streams) == 0 or not period > 0:
        raise NoiseError("the ISF needs two or more kicks, one edge stream and a period")
    rows, times = [], []
    for index, edges in enumerate(streams):
        edges = np.asarray(edges, dtype=float)
        if len(edges) < 4:
            raise NoiseError(f"edge stream {index} has {len(edges)} edges")
        for edge in edges:
            after = edge - kicks
            if np.any((after >= 0) & (after < settle * period)):
                continue
            rows.append((index, int(np.sum(kicks <= edge))))
            times.append(edge - round((edge - edges[0]) / period) * period)
    count = len(streams)
    matrix = np.zeros((len(rows), count + len(kicks)))
    for row, (index, segment) in enumerate(rows):
        matrix[row, index] = 1
        if segment:
            matrix[row, count + segment - 1] = 1
    if len(rows) <= matrix.shape[1] or not np.all(matrix.any(axis=0)):
        raise NoiseError("a segment between kicks holds no settled edge")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - np.array(times)) ** 2)))
    shift = np.concatenate([[0.0], solution[count:]])
    points = np.mod((kicks + KICK_WIDTH / 2 - solution[0] - shift[:-1]) / period, 1.0)
    return np.diff(shift), points, residual


def periodic_resample(points, values, grid):
    order = np.argsort(points)
    x, y = np.asarray(points)[order], np.asarray(values)[order]
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


def stage_weights(isf, grid):
    """ISF (s/C) of the stage's four nodes at the grid's points of the cycle. The other output is the
    first moved by half a cycle, and each tail's half-cycle samples serve both halves."""
    out = isf["output"]
    weights = {"output": periodic_resample(out["points"], out["sensitivity"], grid),
               "complement": periodic_resample(np.mod(np.asarray(out["points"]) + 0.5, 1), out["sensitivity"], grid)}
    for node in ("tail_n", "tail_p"):
        half = np.mod(np.asarray(isf[node]["points"], dtype=float), 0.5)
        values = np.asarray(isf[node]["sensitivity"], dtype=float)
        weights[node] = periodic_resample(np.concatenate([half, half + 0.5]), np.concatenate([values, values]), grid)
    return weights


def cyclic_rate(densities, white):
    """One-sided spectrum of the rate of excess time (1/Hz) from one stage.

    densities: the ISF-weighted noise of the stage's nodes (1/Hz) at each sampled point of the cycle, one
    row a point, one column a frequency; white: the same near the carrier. The mean amplitude carries the
    low-frequency noise, its spread over the cycle the noise folded from the harmonics. .noise gives no
    sign, so the low-frequency part is an upper bound."""
    densities = np.asarray(densities, dtype=float)
    white = np.asarray(white, dtype=float)
    if densities.ndim != 2 or white.shape != (densities.shape[0],) or np.any(densities < 0) or np.any(white < 0):
        raise NoiseError("the ring's noise points do not match")
    mean = np.sqrt(densities).mean(axis=0)
    folded = np.mean(white) - np.mean(np.sqrt(white)) ** 2
    return mean ** 2 + folded


# switching edges

def edge_shape(t, v, crossing, vdd):
    """Slope (V/s) at a mid-rail crossing and the window before it, from the time the output left its
    starting rail by EDGE_OPEN of the supply."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    step = 1e-12
    slope = (np.interp(crossing + step, t, v) - np.interp(crossing - step, t, v)) / (2 * step)
    if slope == 0:
        raise NoiseError(f"no slope at the crossing at {crossing * 1e9:.4f} ns")
    level = EDGE_OPEN * vdd if slope > 0 else (1 - EDGE_OPEN) * vdd
    kind = "rise" if slope > 0 else "fall"
    opened = fit.crossings(t, v, level, kind)
    opened = opened[opened < crossing]
    if len(opened) == 0:
        raise NoiseError(f"the edge at {crossing * 1e9:.4f} ns did not start from a rail")
    return float(slope), float(crossing - opened[-1])


def edge_jitter(f, density, window, current, rate):
    """Crossing-time noise of one switching node whose edges come at rate (Hz).

    The node gathers its stage's noise current (density, A^2/Hz on f) over the window before the
    crossing, and the charge over the edge's current is the shift. The weight of a window on a current is
    (sin(pi f w) / (pi f))^2, so white noise gathers density w / 2, a noise bandwidth of 1/(2 w).
    Returns the white level (s^2/Hz) that noise above rate/2 folds into, one edge a sample, and the
    shift's own spectrum below it (s^2/Hz on f)."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or density.shape != f.shape or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("an edge's noise is not a positive spectrum")
    if not (window > 0 and current != 0 and rate > 0 and f[-1] > rate and f[-1] * window > 5):
        raise NoiseError("an edge needs a window, a current, a rate and a spectrum well above both")
    fine = np.geomspace(rate / 2, f[-1], 20000)
    level = np.exp(np.interp(np.log(fine), np.log(f), np.log(density)))
    weight = (np.sin(np.pi * fine * window) / (np.pi * fine)) ** 2
    gathered = fit.integral(fine, level * weight) + density[-1] / (2 * np.pi ** 2 * f[-1])
    white = 2 * gathered / current ** 2 / rate
    return white, window ** 2 * density / current ** 2


def edge_current(net, current, slope):
    """The held source takes the current that charged the node, so its sign must follow the edge."""
    if not (math.isfinite(current) and current * slope > 0):
        raise NoiseError(f"edge_noise: {net} moves against its stage's current "
                         f"({current * 1e6:+.1f} uA, {slope * 1e-9:+.1f} V/ns)")
    return current


def path_spectrum(f_edge, stages, rate, f):
    """Spectrum (s^2/Hz on f) of a path's crossing times, the stages adding in power."""
    total = np.zeros(len(f))
    for stage in stages:
        white, low = edge_jitter(f_edge, stage["density"], stage["window"], stage["current"], rate)
        total += white + on_axis(f_edge, low, f)
    return total


# benches

class Benches:
    def __init__(self, bench, params):
        self.bench = bench
        self.params = params
        self.vdd = loopcalc.number(params, "vdd")
        self.cells = bench.cells
        with open(bench.netlist) as handle:
            self.library = read_cells(handle.read())

    def deck(self, title, body, control, klu=True):
        """KLU breaks .noise, so the noise decks keep the default solver."""
        option = ".option klu rshunt=1e9" if klu else ".option rshunt=1e9"
        extra = [] if klu else NOISE_INPUT
        return "\n".join([f"* {title} at {self.bench.corner}", f".include {self.bench.header}",
                          f".include {self.bench.netlist}", "", body, *extra, "", option,
                          ".control", control, ".endc", ".end", ""])

    def run(self, name, title, body, control, klu=True):
        """One deck; figures that it echoes go to figures.txt, apart from ngspice's own messages."""
        stale = os.path.join(self.bench.out, name, "figures.txt")
        if os.path.exists(stale):
            os.remove(stale)
        folder, _ = self.bench.simulate(name, self.deck(title, body, control, klu))
        path = os.path.join(folder, "figures.txt")
        text = open(path).read() if os.path.exists(path) else ""
        return folder, text

    def ring_nets(self):
        nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "nband": "nband", "pband": "pband"}
        nets.update({net: net for net in PHASES})
        nets.update({f"band{bit}": f"band{bit}" for bit in range(3)})
        return nets

    def ring_loads(self):
        return [
            "* the loads of the ring fit, so the lock voltage of its curve holds here",
            ".subckt noise_ring_load vdd vss a",
            "Nsp ys a vdd vdd pmos_rvt l=20n nfin=8",
            "Nsn ys a vss vss nmos_rvt l=20n nfin=8",
            "Ntp yt ys vdd vdd pmos_rvt l=20n nfin=32",
            "Ntn yt ys vss vss nmos_rvt l=20n nfin=32",
            "Npp yp a vdd vdd pmos_lvt l=20n nfin=2",
            "Npn yp a vss vss nmos_lvt l=20n nfin=2",
            f"Cwa a vss {fit.WIRE}",
            f"Cws ys vss {fit.WIRE}",
            "Cwt yt vss {4f*wscale}",
            f"Cwp yp vss {fit.WIRE}",
            ".ends noise_ring_load",
            *[f"xload{k} vdd 0 {net} noise_ring_load" for k, net in enumerate(PHASES)]]

    def ring_bias(self, loop):
        """nband and pband with the ring's gates on them, for the ring decks' sources."""
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, {"en": 1, "fast": 0, **fit.code_bits("band", loop.band, 3)}),
            fit.bias_instance(self.cells),
            f"vvc vctrl 0 {loop.vlock:.5f}",
            self.cells.instance("xvco", "sl_vco", self.ring_nets()),
            *[f"Cw_{net} {net} 0 {fit.WIRE}" for net in ("nbias", "pbias", "vlo", "vhi", "vtop")]])
        control = "\n".join(["op", 'echo "nband = $&v(nband)" >> figures.txt',
                             'echo "pband = $&v(pband)" >> figures.txt'])
        _, text = self.run("ring_bias", "Band-leg levels under the ring", body, control)
        return fit.read_figures(text, ["nband", "pband"], "ring_bias")

    def ring_deck(self, loop, stage, levels, step, kicks=()):
        """The ring at the lock point with vctrl stepping up at step; kicks are (name, node, [(start, sign)])."""
        # The band legs' own filter holds nband and pband, so sources stand in for sl_bias here.
        return [
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, fit.code_bits("band", loop.band, 3)),
            f"vnb nband 0 {levels['nband']:.6f}",
            f"vpb pband 0 {levels['pband']:.6f}",
            f"vvc vctrl 0 pwl(0 {loop.vlock:.5f} {step:.5e} {loop.vlock:.5f} {step + 20e-12:.5e} "
            f"{loop.vlock + GAIN_STEP:.5f})",
            self.cells.instance("xvco", "sl_vco", self.ring_nets()),
            *self.ring_loads(),
            *(["* test charges into the stage of p0"] if kicks else []),
            *[kick_source(name, node, times) for name, node, times in kicks],
            f".ic v({stage['output']})={self.vdd} v({stage['complement']})=0"]

    def ring_start(self, loop, stage, levels):
        """The ring's own period and phase from its start, and the output over one cycle. The ISF run
        repeats this start exactly up to its first kick, so its kicks land where they are meant to."""
        guess = 1 / loop.carrier
        stop = ISF_START + START_CYCLES * guess
        control = "\n".join([f"tran 0.5p {stop:.5e} 0 {ISF_STEP}",
                             "wrdata start.txt " + " ".join(f"v({net})" for net in PHASES)])
        name = f"ring_start{loop.n}"
        folder, _ = self.run(name, f"Ring start at {loop.carrier / 1e9:.1f} GHz",
                             "\n".join(self.ring_deck(loop, stage, levels, 1.0)), control)
        t, waves = fit.read_wave(os.path.join(folder, "start.txt"), len(PHASES))
        period = common_period(edge_streams(t, waves, self.vdd / 2), SETTLED, stop)
        rise = fit.last_before(fit.crossings(t, waves[0], self.vdd / 2), ISF_START, "p0")
        return rise, period, np.interp(rise + np.linspace(0, 1, 400, endpoint=False) * period, t, waves[0])

    def isf(self, loop, stage, levels):
        rise, guess, output = self.ring_start(loop, stage, levels)
        kicks, nodes, signs = kick_plan(rise, guess, output)
        free = kicks[-1] + KICK_SPACING * guess
        step = free + FREE_CYCLES * guess
        stop = step + (GAIN_SETTLE + FREE_CYCLES + 1) * guess
        lines = self.ring_deck(loop, stage, levels, step,
                               [(f"ikick_{node}", stage[node],
                                 [(t, sign) for t, kind, sign in zip(kicks, nodes, signs) if kind == node])
                                for node in ("output", "tail_n", "tail_p")])
        control = "\n".join([f"tran 0.5p {stop:.5e} 0 {ISF_STEP}",
                             fit.wrap("wrdata isf.txt " + " ".join(f"v({net})" for net in held_nets(stage)))])
        name = f"isf{loop.n}"
        folder, _ = self.run(name, f"Ring ISF at {loop.carrier / 1e9:.1f} GHz", "\n".join(lines), control)
        t, waves = fit.read_wave(os.path.join(folder, "isf.txt"), len(held_nets(stage)))

        streams = edge_streams(t, waves[:len(PHASES)], self.vdd / 2)
        period = common_period(streams, free, step)
        kicked = [edges[(edges > SETTLED) & (edges < free)] for edges in streams]
        steps, points, residual = phase_shifts(kicked, kicks, period)
        planned = np.mod((np.array(kicks) + KICK_WIDTH / 2 - rise) / guess, 1.0)
        miss = float(np.abs((points - planned + 0.5) % 1.0 - 0.5).max())
        after = common_period(streams, step + GAIN_SETTLE * guess, stop)
        steady = (1 / after - 1 / period) / GAIN_STEP
        charges = KICK_CHARGE * np.array(signs)
        isf = {node: {"points": points[np.array(nodes) == node].tolist(),
                      "sensitivity": (steps / charges)[np.array(nodes) == node].tolist()}
               for node in ("output", "tail_n", "tail_p")}

        # bias points over a settled cycle of the free stretch
        start = fit.first_after(fit.crossings(t, waves[0], self.vdd / 2), free + guess, "p0")
        grid = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
        states = [{net: float(np.interp(start + x * period, t, wave)) for net, wave in zip(held_nets(stage), waves)}
                  for x in grid]
        self.bench.note(f"ring ISF (run {name}): {len(kicks)} kicks of ±{KICK_CHARGE * 1e15:.1f} fC into "
                        f"{stage['output']}, {stage['tail_n']} and {stage['tail_p']} at {1e-9 / period:.4f} GHz, "
                        f"band {loop.band}, vctrl {loop.vlock:.4f} V; shift per kick {steps.min() * 1e12:+.3f} to "
                        f"{steps.max() * 1e12:+.3f} ps, fit residual {residual * 1e15:.1f} fs, every kick within "
                        f"{miss:.3f} of a cycle of its place; ring's own gain "
                        f"{steady / 1e9:.3f} GHz/V over the {GAIN_STEP * 1e3:.0f} mV step")
        return {"isf": isf, "period": period, "grid": grid.tolist(), "states": states, "residual": residual,
                "kvco_steady": steady, "band": loop.band, "vctrl": loop.vlock}

    def ring_noise(self, loop, isf, stage, levels):
        """Noise of the stage's own transistors: every node of the ring and the legs' gates held at each
        bias point, the currents into the stage's nodes weighted by their ISF. AC runs give the same sum
        per volt on nband, pband and each leg gate."""
        weights = stage_weights(isf["isf"], np.asarray(isf["grid"]))
        nets = held_nets(stage)
        first = isf["states"][0]
        lines = [
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, fit.code_bits("band", loop.band, 3)),
            f"vvc vctrl 0 dc {loop.vlock:.5f}",
            f"vnb nband 0 dc {levels['nband']:.6f} ac 0",
            f"vpb pband 0 dc {levels['pband']:.6f} ac 0",
            self.cells.instance("xvco", "sl_vco", self.ring_nets()),
            *[f"vh{k} {net} 0 dc {first[net]:.5f} ac 0" for k, net in enumerate(nets)],
            "* currents into the stage's nodes, each times its ISF, summed without noise of their own",
            f"hw0 w0 0 vh{nets.index(stage['output'])} 1",
            f"hw1 w1 w0 vh{nets.index(stage['complement'])} 1",
            f"hw2 w2 w1 vh{nets.index(stage['tail_n'])} 1",
            f"hw3 sense w2 vh{nets.index(stage['tail_p'])} 1"]
        inputs = {"vnb": "vnb", "vpb": "vpb",
                  **{f"control{j}": f"vh{nets.index(net)}" for j, net in enumerate(stage["control"])}}
        control = []
        for index, state in enumerate(isf["states"]):
            control += [f"alter vh{k} dc = {state[net]:.5f}" for k, net in enumerate(nets)]
            control += [f"alter hw{k} gain = {weights[node][index]:.6e}"
                        for k, node in enumerate(("output", "complement", "tail_n", "tail_p"))]
            for name, source in inputs.items():
                control += [f"alter @{source}[acmag] = 1", "ac lin 1 1e5 1e5", "let gain = real(v(sense))",
                            f'echo "{name}_{index} = $&gain" >> figures.txt', f"alter @{source}[acmag] = 0"]
            control += [f"noise v(sense) vnin {NOISE_SWEEP}", "setplot previous",
                        f"wrdata ring_noise_{index}.txt onoise_spectrum"]
        name = f"ring_noise{loop.n}"
        folder, text = self.run(name, "Ring noise at sampled bias points", "\n".join(lines), "\n".join(control),
                                klu=False)
        count = len(isf["states"])
        gains = fit.read_figures(text, [f"{key}_{index}" for index in range(count) for key in inputs], name)
        spectra = [read_spectrum(os.path.join(folder, f"ring_noise_{index}.txt")) for index in range(count)]
        f = spectra[0][0]
        for other, _ in spectra[1:]:
            same_axis(f, other, name)
        return f, np.array([density for _, density in spectra]), \
            {key: [gains[f"{key}_{index}"] for index in range(count)] for key in inputs}

    def converter(self, loop, isf, stage, levels, gains):
        """Noise of the vctrl converter as a rate, with the ring held at a bias point. Every stage's legs
        share its outputs, so their effect adds in amplitude over the stages: each output is weighted by
        the whole ring's rate per volt on it. The band switches' gates sit at a rail and are left out."""
        nets = PHASES + stage["tails"]
        first = isf["states"][0]
        weights = {net: STAGES * float(np.mean(gains[f"control{j}"])) for j, net in enumerate(stage["control"])}
        lines = [
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, fit.code_bits("band", loop.band, 3)),
            f"vvc vctrl 0 dc {loop.vlock:.5f} ac 0",
            f"vnb nband 0 dc {levels['nband']:.6f} ac 0",
            f"vpb pband 0 dc {levels['pband']:.6f} ac 0",
            self.cells.instance("xvco", "sl_vco", self.ring_nets()),
            *[f"vh{k} {net} 0 dc {first[net]:.5f}" for k, net in enumerate(nets)],
            "* rate of excess time from the legs' gates, without noise of its own",
            fit.wrap("brate rate 0 v = " + " + ".join(f"({weight:.6e})*v({net})" for net, weight in weights.items()))]
        control = []
        for source in ("vvc", "vnb", "vpb"):
            control += [f"alter @{source}[acmag] = 1", "ac lin 1 1e5 1e5", "let gain = real(v(rate))",
                        f'echo "{source} = $&gain" >> figures.txt', f"alter @{source}[acmag] = 0"]
        control += [f"noise v(rate) vnin {NOISE_SWEEP}", "setplot previous", "wrdata converter.txt onoise_spectrum"]
        name = f"converter{loop.n}"
        folder, text = self.run(name, "Noise of the legs' bias inside the ring", "\n".join(lines),
                                "\n".join(control), klu=False)
        f, density = read_spectrum(os.path.join(folder, "converter.txt"))
        return f, density, fit.read_figures(text, ["vvc", "vnb", "vpb"], name)

    def bias_noise(self):
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, {"en": 1, "fast": 0}),
            fit.bias_instance(self.cells),
            *[f"Cw_{net} {net} 0 {fit.WIRE}" for net in ("nbias", "pbias", "nband", "pband", "vlo", "vhi", "vtop")]])
        control = "\n".join([f"noise v(nband) vnin {NOISE_SWEEP}", "setplot previous", "wrdata nband.txt onoise_spectrum",
                             f"noise v(pband) vnin {NOISE_SWEEP}", "setplot previous", "wrdata pband.txt onoise_spectrum"])
        folder, _ = self.run("bias_noise", "Band-leg bias noise", body, control, klu=False)
        f, nband = read_spectrum(os.path.join(folder, "nband.txt"))
        f_p, pband = read_spectrum(os.path.join(folder, "pband.txt"))
        same_axis(f, f_p, "bias_noise")
        return f, nband, pband

    def pump_noise(self, vlock):
        code = int(loopcalc.number(self.params, "pump.code"))
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            "von on 0 {vdd}",
            "voff off 0 0",
            fit.sources(self.vdd, {"en": 1, "fast": 0}),
            fit.bias_instance(self.cells),
            *[f"Cw_{net} {net} 0 {fit.WIRE}" for net in ("nbias", "pbias", "nband", "pband", "vlo", "vhi", "vtop")],
            "* UP and DN both on, as during the reset pulse at lock",
            fit.pump_instance(self.cells, "xcp", ("on", "off", "on", "off"), code, "out"),
            f"vout out 0 {vlock:.5f}",
            "hsense sense 0 vout 1"])
        control = "\n".join([f"noise v(sense) vnin {NOISE_SWEEP}", "setplot previous",
                             "wrdata pump.txt onoise_spectrum"])
        folder, _ = self.run("pump_noise", f"Pump noise at code {code}", body, control, klu=False)
        f, density = read_spectrum(os.path.join(folder, "pump.txt"))
        return f, density, code

    # edges

    def path_instances(self):
        spine = {"vdd": "vdd", "vss": "0", **{net: net for net in PHASES},
                 **{f"t{tap}_{net}": f"t{tap}_{net}" for tap in range(1, 5) for net in PHASES}}
        return [
            ("xspine", "sl_spine", spine),
            ("xrefbuf", "sl_refbuf", {"vdd": "vdd", "vss": "0", "a": "ref", "y": "refb"}),
            ("xreplica", "sl_retime", {"vdd": "vdd", "vss": "0", "ck": "refb", "d": "vdd", "rn": "rn", "q": "ref_r"}),
            ("xfbbuf", "sl_refbuf", {"vdd": "vdd", "vss": "0", "a": "t4_p0", "y": "fbb"}),
            ("xretimer", "sl_retime", {"vdd": "vdd", "vss": "0", "ck": "fbb", "d": "div", "rn": "vdd", "q": "fb_r"}),
            ("xpfd", "sl_pfd", {"vdd": "vdd", "vss": "0", "ref": "ref_r", "fb": "fb_r", "hold": "hold", "up": "up",
                                "upb": "upb", "dn": "dn", "dnb": "dnb"})]

    def edge_body(self, vlock):
        code = int(loopcalc.number(self.params, "pump.code"))
        period = 1 / EDGE_RATE
        lines = ["vdd vdd 0 {vdd}", "von on 0 {vdd}", "voff off 0 0",
                 f"* eight phases at {EDGE_RATE / 1e9:.1f} GHz, 30 ps edges through 1 kohm"]
        for k, net in enumerate(PHASES):
            lines += [f"vp{k} ps{k} 0 pulse(0 {{vdd}} {100e-12 + k * period / 8:.5e} 30p 30p "
                      f"{period / 2 - 30e-12:.5e} {period:.5e})",
                      f"rp{k} ps{k} {net} 1k",
                      f"Cw_{net} {net} 0 {fit.WIRE}"]
        lines += [
            "* reference pin, one 20 ps edge through 100 ohm",
            f"vpin pins 0 pwl(0 0 {PIN_EDGE:.5e} 0 {PIN_EDGE + 20e-12:.5e} {{vdd}})",
            "rpin pins ref 100",
            f"Cw_ref ref 0 {fit.WIRE}",
            "* replica and PFD let out of reset, then the retimer's data rises before the sampled edge",
            f"vrn rns 0 pwl(0 0 {RELEASE:.5e} 0 {RELEASE + 20e-12:.5e} {{vdd}})",
            "rrn rns rn 1k",
            f"vhold holds 0 pwl(0 {{vdd}} {RELEASE:.5e} {{vdd}} {RELEASE + 20e-12:.5e} 0)",
            "rhold holds hold 1k",
            f"vdiv divs 0 pwl(0 0 {DATA_EDGE:.5e} 0 {DATA_EDGE + 20e-12:.5e} {{vdd}})",
            "rdiv divs div 1k",
            *[f"Cw_{net} {net} 0 {fit.WIRE}" for net in ("rn", "hold", "div")],
            *[self.cells.instance(name, cell, nets) for name, cell, nets in self.path_instances()],
            "* loads: divider input on tap 1, sampler, logic clock buffers and the pump",
            "Nddp dd t1_p0 vdd vdd pmos_lvt l=20n nfin=4",
            "Nddn dd t1_p0 0 0 nmos_lvt l=20n nfin=4",
            self.cells.instance("xbbs", "sl_bbs", {"vdd": "vdd", "vss": "0", "ck": "refb", "d": "fbb", "q": "bbs_q"}),
            "Nrlp rl refb vdd vdd pmos_rvt l=20n nfin=2",
            "Nrln rl refb 0 0 nmos_rvt l=20n nfin=2",
            "Nflp fl fbb vdd vdd pmos_rvt l=20n nfin=2",
            "Nfln fl fbb 0 0 nmos_rvt l=20n nfin=2",
            fit.sources(self.vdd, {"en": 1, "fast": 0}),
            fit.bias_instance(self.cells),
            fit.pump_instance(self.cells, "xcp", ("up", "upb", "dn", "dnb"), code, "out"),
            f"vout out 0 {vlock:.5f}",
            *[f"Cw_{net} {net} 0 {fit.WIRE}" for net in
              ("dd", "rl", "fl", "refb", "fbb", "ref_r", "fb_r", "bbs_q", "up", "upb", "dn", "dnb",
               "nbias", "pbias", "nband", "pband", "vlo", "vhi", "vtop")]]
        return "\n".join(lines)

    def edges(self, vlock):
        """Every switching stage of the three paths at its crossing: the state of the transient held, the
        noise current into the stage's output, the edge's slope and window and the stage's current."""
        circuit = Circuit(self.library)
        for name, cell, nets in self.path_instances():
            if cell not in self.library:
                raise NoiseError(f"{cell} is not in the netlist")
            missing = [port for port in self.library[cell][0] if port not in nets]
            if missing:
                raise NoiseError(f"{name}: no net for {', '.join(missing)} of {cell}")
            circuit.add(name, cell, [nets[port] for port in self.library[cell][0]])
        candidates = {(path, source, sink): circuit.stages(source, sink)
                      for path, stretches in EDGE_PATHS.items() for source, sink, _ in stretches}
        watched = sorted({circuit.net(source) for _, source, _ in candidates} |
                         {net for nets in candidates.values() for net in nets} |
                         {held for nets in candidates.values() for net in nets for held in circuit.held(net)})
        body = self.edge_body(vlock)
        control = "\n".join([f"tran 0.5p {EDGE_STOP:.5e} 0 {EDGE_STEP}",
                             fit.wrap("wrdata edges.txt " + " ".join(f"v({net})" for net in watched))])
        folder, _ = self.run("edges", "Reference, spine, feedback and PFD edges", body, control)
        t, waves = fit.read_wave(os.path.join(folder, "edges.txt"), len(watched))
        wave = dict(zip(watched, waves))
        half = self.vdd / 2

        def first_crossing(net, after):
            both = np.concatenate([fit.crossings(t, wave[net], half, kind) for kind in ("rise", "fall")])
            later = np.sort(both[both > after])
            return float(later[0]) if len(later) else None

        stages = []
        for (path, source, sink), nets in candidates.items():
            after = dict((start, when) for start, _, when in EDGE_PATHS[path])[source]
            source = circuit.net(source)
            begin = first_crossing(source, after)
            end = first_crossing(circuit.net(sink), begin) if begin is not None else None
            if end is None:
                raise NoiseError(f"edges: no edge from {source} to {sink} after {after * 1e9:.2f} ns")
            crossed = {net: first_crossing(net, begin) for net in nets}
            crossed = {net: when for net, when in crossed.items() if when is not None and when <= end + 1e-15}
            crossed[source] = begin
            # back from the output, each stage's last input to cross is the one that moved it
            chain, net = [], circuit.net(sink)
            while net != source:
                chain.append(net)
                inputs = [gate for gate in circuit.drivers(net) if gate in crossed and crossed[gate] < crossed[net]]
                if not inputs:
                    raise NoiseError(f"edges: {net} crossed with none of its inputs before it")
                net = max(inputs, key=crossed.get)
                if net in chain:
                    raise NoiseError(f"edges: the way back from {sink} loops at {net}")
            for net in reversed(chain):
                slope, window = edge_shape(t, wave[net], crossed[net], self.vdd)
                stages.append({"path": path, "stretch": f"{source} to {sink}", "net": net, "time": crossed[net],
                               "slope": slope, "window": window})

        lines, outputs = [], []
        for k, stage in enumerate(stages):
            levels = {net: float(np.interp(stage["time"], t, wave[net])) for net in circuit.held(stage["net"])}
            own, holder = circuit.stage_lines(stage["net"], f"k{k}_", levels)
            lines += [f"* {stage['net']} at {stage['time'] * 1e12:.1f} ps", *own, f"hs{k} s{k} 0 {holder} 1"]
            outputs.append(holder)
        control = ["op"]
        for k, holder in enumerate(outputs):
            control += [f"let current = i({holder})", f'echo "current_{k} = $&current" >> figures.txt']
        for k in range(len(stages)):
            control += [f"noise v(s{k}) vnin {EDGE_SWEEP}", "setplot previous", f"wrdata edge_{k}.txt onoise_spectrum"]
        # Each stage's transistors are alone with their inputs and output held at the transient's levels
        # at the crossing, so no other stage and no load adds to the current into the output's source.
        body = "\n".join(["vdd vdd 0 {vdd}", *lines])
        folder, text = self.run("edge_noise", "Noise of the switching stages at their crossings", body,
                                "\n".join(control), klu=False)
        currents = fit.read_figures(text, [f"current_{k}" for k in range(len(stages))], "edge_noise")
        f = None
        for k, stage in enumerate(stages):
            f_stage, density = read_spectrum(os.path.join(folder, f"edge_{k}.txt"))
            if f is None:
                f = f_stage
            same_axis(f, f_stage, "edge_noise")
            current = edge_current(stage["net"], currents[f"current_{k}"], stage["slope"])
            stage.update({"current": current, "density": density.tolist(), "capacitance": current / stage["slope"]})
        for path in EDGE_PATHS:
            if not any(stage["path"] == path for stage in stages):
                raise NoiseError(f"edges: no switching stage on the {path} path")
        return f, stages


def read_spectrum(path):
    """wrdata of onoise_spectrum (amplitude per root hertz): returns f and the power density."""
    f, (amplitude,) = fit.read_wave(path, 1)
    if np.any(amplitude <= 0):
        raise NoiseError(f"{path}: a noise density is not positive")
    return f, amplitude ** 2


def same_axis(f, other, source):
    if len(other) != len(f) or np.any(np.abs(np.asarray(other) / np.asarray(f) - 1) > 1e-6):
        raise NoiseError(f"{source}: the spectra are on different frequencies")


# budget

def ring_rate(ring, f):
    """Rate noise (1/Hz on f) of the stages' own transistors and of the legs' bias, the rate per volt of
    nband and pband and the ring's gain, from the runs at one lock point."""
    densities = np.asarray(ring["density"], dtype=float)
    converter = np.asarray(ring["converter"], dtype=float)
    if densities.shape != (len(ring["grid"]), len(f)) or converter.shape != f.shape:
        raise NoiseError("the ring's noise points do not match the frequency axis")
    carrier = 1 / ring["period"]
    white = np.array([np.exp(np.interp(math.log(carrier), np.log(f), np.log(row))) for row in densities])
    # The four stages are equal and a share of the cycle apart, so their own noise adds in power.
    rate = STAGES * cyclic_rate(densities, white)
    sens = {key: STAGES * float(np.mean(ring["gain"][key])) + ring["converter_gain"][key] for key in ("vnb", "vpb")}
    return rate, converter, sens, -carrier * ring["converter_gain"]["vvc"]


def budget_case(loop, f, measured, temperature, duty, scale, rate_ring, rate_bias, rate_converter, at_reference,
                spine_out):
    """Excess-time spectra by source through one loop, their rms in the band and the total."""
    shape = loop.transfers(f)
    w2 = (2 * np.pi * f) ** 2
    # pump noise scaled with its current: the calibrated code and the unit current at this R
    pump = measured["pump"] * (loop.icp / measured["pump_code"]) / loop.r_move * duty
    spectra = {
        "ring": scale * rate_ring / w2 * shape["free"],
        "band_bias": scale * rate_bias / w2 * shape["free"],
        "converter": scale * rate_converter / w2 * shape["free"],
        "pump": pump * shape["pump"],
        "resistor": 4 * BOLTZMANN * temperature * loop.r * shape["resistor"],
        "reference": at_reference["reference"] * shape["tracked"],
        "pfd_retimer": at_reference["pfd_retimer"] * shape["tracked"],
        # each lane sees its own trunk, and all of them the loop's answer to the fed-back trunk
        "spine": spine_out + at_reference["spine"] * shape["tracked"]}
    contribution = {name: math.sqrt(integrate(f, spectrum)) for name, spectrum in spectra.items()}
    # L(f) from the excess-time spectrum
    to_phase = (2 * np.pi * loop.carrier) ** 2 / 2
    return {"own": loop.own, "pairing": list(loop.pairing), "gain": loop.kvco_share, "band": loop.band,
            "vlock": loop.vlock, "kvco": loop.kvco, "icp": loop.icp, "icp_a": loop.current, "r_ohm": loop.r,
            "c1_f": loop.c1, "carrier": loop.carrier,
            "rj_s": math.sqrt(sum(value ** 2 for value in contribution.values())), "contribution_s": contribution,
            "phase_noise": {name: (spectrum * to_phase).tolist() for name, spectrum in spectra.items()}}


def budget(params, measured):
    """Output excess-time spectra by source and the rms jitter in the band for each divider, each pairing
    of R and C and each of the ring's gains.

    measured holds the ring's runs at both lock points, the bias and pump spectra and the edge stages."""
    temperature = loopcalc.number(params, "temp") + 273.15
    f = np.asarray(measured["f"], dtype=float)
    duty = loopcalc.number(params, "pfd.reset_s") / loopcalc.T_REF
    f_edge = np.asarray(measured["edges"]["f"], dtype=float)
    stages = measured["edges"]["stages"]
    paths = {path: [stage for stage in stages if stage["path"] == path] for path in EDGE_PATHS}
    empty = [path for path, chosen in paths.items() if not chosen]
    if empty:
        raise NoiseError("no switching stage on the " + " or ".join(empty) + " path")
    at_reference = {path: path_spectrum(f_edge, chosen, F_REF, f) for path, chosen in paths.items()}

    results = {"f": f.tolist(), "duty": duty, "ring": {}, "cases": {}}
    for n in DIVIDERS:
        ring = measured["ring"][str(n)]
        rate_ring, rate_converter, sens, kvco_isf = ring_rate(ring, f)
        rate_bias = (abs(sens["vnb"]) * np.sqrt(measured["nband"]) + abs(sens["vpb"]) * np.sqrt(measured["pband"])) ** 2
        # What the ISF still misses of the ring's own gain is put on its noise, never taken off.
        scale = max(1.0, (ring["kvco_steady"] / kvco_isf) ** 2)
        own = Loop(params, n)
        results["ring"][str(n)] = {"kvco_isf": kvco_isf, "kvco_steady": ring["kvco_steady"], "kvco_curve": own.kvco,
                                   "sens_nband": sens["vnb"], "sens_pband": sens["vpb"], "scale": scale,
                                   "carrier": 1 / ring["period"], "band": ring["band"], "vctrl": ring["vctrl"]}
        spine_out = path_spectrum(f_edge, paths["spine"], n * F_REF, f)
        # The curve's gain and the ring's own from the step in the ISF run both stand, the latter
        # carried to the other pairings as the same share of their curves.
        cases = []
        for gain in (1.0, ring["kvco_steady"] / own.kvco):
            for pairing in pairings(params):
                loop = Loop(params, n, pairing, gain)
                cases.append(budget_case(loop, f, measured, temperature, duty, scale, rate_ring, rate_bias,
                                         rate_converter, at_reference, spine_out))
        results["cases"][str(n)] = cases
        results[f"rj{n}_ps"] = max(case["rj_s"] for case in cases) * 1e12
        results[f"rj{n}_own_ps"] = cases[0]["rj_s"] * 1e12
    # each stage's rms shift of an edge from its white part, for the notes
    results["edges"] = {path: [math.sqrt(edge_jitter(f_edge, stage["density"], stage["window"], stage["current"],
                                                     F_REF)[0] * F_REF / 2) for stage in chosen]
                        for path, chosen in paths.items()}
    results["rj_ps"] = max(results[f"rj{n}_ps"] for n in DIVIDERS)
    return results


def measure(bench, params):
    """All noise runs at the corner, one after another."""
    benches = Benches(bench, params)
    loops = {n: Loop(params, n) for n in DIVIDERS}
    stage = ring_stage(benches.library)
    f, nband, pband = benches.bias_noise()
    f_pump, pump, code = benches.pump_noise(loops[16].vlock)
    same_axis(f, f_pump, "pump_noise")
    f_edge, stages = benches.edges(loops[16].vlock)
    levels = benches.ring_bias(loops[16])
    rings = {}
    for n, loop in loops.items():
        isf = benches.isf(loop, stage, levels)
        f_ring, densities, gains = benches.ring_noise(loop, isf, stage, levels)
        f_converter, converter, converter_gain = benches.converter(loop, isf, stage, levels, gains)
        same_axis(f, f_ring, f"ring_noise{n}")
        same_axis(f, f_converter, f"converter{n}")
        rings[str(n)] = {**isf, "density": densities.tolist(), "gain": gains, "converter": converter.tolist(),
                         "converter_gain": converter_gain}
    return {"f": f.tolist(), "nband": nband.tolist(), "pband": pband.tolist(), "pump": pump.tolist(),
            "pump_code": code, "stage": stage, "levels": levels, "ring": rings,
            "edges": {"f": f_edge.tolist(), "stages": stages}}


def as_arrays(measured):
    need = ("f", "nband", "pband", "pump", "pump_code", "ring", "edges")
    missing = [key for key in need if key not in measured]
    for n in DIVIDERS:
        ring = measured.get("ring", {}).get(str(n), {})
        missing += [f"ring {n} {key}" for key in ("isf", "period", "grid", "states", "density", "gain", "converter",
                                                   "converter_gain", "kvco_steady", "band", "vctrl") if key not in ring]
    edges = measured.get("edges", {})
    missing += [f"edges {key}" for key in ("f", "stages") if key not in edges]
    for stage in edges.get("stages", []):
        missing += [f"edge {stage.get('net')} {key}" for key in ("path", "density", "window", "current")
                    if key not in stage]
    if missing:
        raise NoiseError("the noise runs lack " + ", ".join(missing))
    out = dict(measured)
    for key in ("f", "nband", "pband", "pump"):
        out[key] = np.asarray(measured[key], dtype=float)
    return out


def estimate(bench, params, folder):
    """Runs, budget, and the saved spectra (noise.json in the run folder)."""
    measured = measure(bench, params)
    results = budget(params, as_arrays(measured))
    with open(os.path.join(folder, "noise.json"), "w") as handle:
        json.dump({"corner": params.get("corner"), "measured": measured, "results": results}, handle)
    for path, spreads in results["edges"].items():
        chosen = [stage for stage in measured["edges"]["stages"] if stage["path"] == path]
        bench.note(f"{LABELS[path]} edges (runs edges and edge_noise), rms shift of an edge: " + ", ".join(
            f"{stage['net']} {spread * 1e15:.0f} fs ({stage['window'] * 1e12:.1f} ps window, "
            f"{stage['slope'] * 1e-9:+.1f} V/ns, {stage['current'] * 1e6:+.1f} uA, "
            f"{stage['capacitance'] * 1e15:.2f} fF)"
            for stage, spread in zip(chosen, spreads))
            + f"; {math.sqrt(sum(spread ** 2 for spread in spreads)) * 1e15:.0f} fs in all")
    for n, ring in results["ring"].items():
        bench.note(f"ring at N = {n}: gain from the ISF and the control transfer {ring['kvco_isf'] / 1e9:.3f} GHz/V, "
                   f"the ring's own over the step {ring['kvco_steady'] / 1e9:.3f} GHz/V, the band's curve "
                   f"{ring['kvco_curve'] / 1e9:.3f} GHz/V; ring, band-leg and converter noise times "
                   f"{ring['scale']:.3f}; "
                   f"frequency per volt of nband {-ring['sens_nband'] * ring['carrier'] / 1e9:+.3f} GHz/V, of pband "
                   f"{-ring['sens_pband'] * ring['carrier'] / 1e9:+.3f} GHz/V")
    for n, cases in results["cases"].items():
        for case in cases:
            where = "own R and C" if case["own"] else "R x{:g}, C x{:g}".format(*case["pairing"])
            if case["gain"] == 1.0:
                where += ", the curve's gain"
            else:
                where += f", the ring's own gain ({case['kvco'] / 1e9:.3f} GHz/V)"
            bench.note(f"N {n}, {where}: band {case['band']}, icp {case['icp']}, random jitter "
                       f"{case['rj_s'] * 1e12:.3f} ps: " + ", ".join(
                           f"{name} {value * 1e12:.3f}" for name, value in case["contribution_s"].items())
                       + " ps rms, 100 kHz to 100 MHz")
    runs = ["bias_noise", "pump_noise", "edges", "edge_noise", "ring_bias"] + \
        [f"{kind}{n}" for n in DIVIDERS for kind in ("ring_start", "isf", "ring_noise", "converter")]
    bench.note("cpu of the noise runs: " + ", ".join(f"{name} {bench.runs[name]:.1f} s" for name in runs)
               + f", {sum(bench.runs[name] for name in runs):.1f} s in all")
    bench.note("random jitter: an estimate from the ring's ISF and .noise of the schematic blocks with "
               "BSIM-CMG's default noise parameters (the model cards carry none); rj_ps is the worst over N, "
               "R and C at the corner's own and at 0.8 and 1.2, and the ring's gain from its curve or from the "
               "step in the ISF run")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json written by model/fit.py")
    parser.add_argument("out", help="run folder for the noise decks")
    args = parser.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("noise: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells", file=sys.stderr)
        return 1
    try:
        params = loopcalc.load(args.params)
        corner = params.get("corner")
        bench = fit.Fit(corner, args.out, header, netlist, 1)
        results = estimate(bench, params, args.out)
    except (NoiseError, fit.FitError, loopcalc.ParamsError, loopcalc.CalibrationError) as failure:
        print(f"noise failed: {failure}", file=sys.stderr)
        return 1
    for name in ("rj_ps", "rj12_ps", "rj16_ps"):
        print(f"{name} = {results[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
