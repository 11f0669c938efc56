#!/usr/bin/env python3
"""Spacing bench: phase spacing error of the ring and spine at the last tap over fixed mismatch seeds."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
import time
import zlib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from loop import BAND, BIAS_DECK, StepStall, subckt_ports  # noqa: E402

F_TARGET = 4.0e9
PHASES = 8
SEEDS = [f"seed{k:02d}" for k in range(1, 17)]
JUDGED_ELSEWHERE = ("tt", "ff")
# systematic spacing error allowed with no mismatch, from unequal loads on the phases
# The fan-out-4 driver behind each tap hides a missing tap dummy better than the equal inverters did
# (0.41 against 0.20 ps at ss, where it was 0.99 against 0.25 ps), so the budget is 0.3 ps, not 0.5.
NOMINAL_BUDGET_PS = 0.3
NOMINAL = "nominal"

# Threshold offset sigma of one fin; a device of n fins gets SIGMA_FIN / sqrt(n)
SIGMA_FIN = 10e-3

# The ring starts on the supply ramp, and its spacing has settled within 0.05 ps by 0.7 ns. The judged
# window is the last CYCLES ring cycles before T_STOP.
T_STOP = 2.4e-9
CYCLES = 5
# Short runs of the search and of each seed's first look are timed from T_FREQ on.
T_SEARCH = 1.3e-9
T_FREQ = 0.5e-9
# A judged run that misses the target frequency by more than FREQ_TOL is run once more with vctrl
# moved, and fails the bench if it misses again. A 4 % miss moves a seed's worst spacing by under
# 0.07 ps.
FREQ_TOL = 0.02
T_DIVRST = 0.4e-9
# The worst spacing of a seed moves by under 0.01 ps from a 1 ps to a 3 ps step. A run that stops with
# "Timestep too small" is repeated once at the second step.
MAX_STEP = ("3p", "2p")

# Search points as shares of the supply, the same in every band searched. The ring's curve is flat
# below about 0.2 V and steepest near 0.35 V, so a quadratic through 0.20, 0.40 and 0.60 of the supply
# put the nominal run at ss 3.5 % above the target; 0.30 to 0.60 keeps the fit on the part of the curve
# where the bands lock.
SEARCH_SHARES = (0.30, 0.45, 0.60)
# Frequency ratio of one band step near the middle of the band range
BAND_STEP = 1.09

# Blocks kept from the top level: they set the loads on the ring phases and the spine taps.
KEPT_BLOCKS = ("xbias", "xvco", "xspine", "xdiv2", "xdiv68", "xpresc", "xfbbuf")
LEVELS = {"en": 1, "fast": 0, "nsel": 1}
OUTPUT_LOADS = {"presc_q": "1f"}
TOP = "sl_pll_spacing"

DECK = """\
* Scilane phase spacing at {corner}: {title}
.include {header}
.include {cells}
.include {top}

* Supply ramp from 0 V. The band-leg filter caps start at the operating point of this seed's sl_bias
* alone, because they take far longer than one run to charge. The pband cap hangs from vdd, so its
* start value is taken below 0 V by the supply it will ride up on.
vdd vdd 0 pwl(0 0 200p {{vdd}})
vss vss 0 0

* control pins through 1 kohm
{controls}

* vctrl through the loop filter's resistor, with its C2 on the node
vvctrl vctrl_s 0 {vctrl}
rvctrl vctrl_s vctrl {{4k*rscale}}
cvctrl vctrl 0 {{1p*cscale}}

xtop {ports} {top_name}
{loads}

.ic v(vctrl)={vctrl} v(xtop.nband)={nband} v(xtop.pband)={pband}
.save {probes}
.option klu rshunt=1e9
.tran 1p {tstop} 0 {maxstep}
.control
run
wrdata {wave} {probes}
.endc
.end
"""


# measurement

def spacing_errors(edges, t_start, cycles=CYCLES):
    """Spacing of the phases from their rising edges.

    edges maps each phase to its rising-edge times. From the first edge of each phase at or after
    t_start, `cycles` edges are taken, and each phase is placed by its mean edge time within one
    period. The phases are ordered by that time, and each spacing is the difference of consecutive
    phases, wrapping once around the period. Returns the period, the spacings in order from the
    earliest phase, the phase names in that order and the errors |spacing - T/8|, in seconds."""
    if len(edges) != PHASES:
        raise ValueError(f"{len(edges)} phases where {PHASES} are needed")
    if cycles < 4:
        raise ValueError("at least 4 cycles are needed")
    taken = {}
    for name, times in edges.items():
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise ValueError(f"phase {name}: edge times must be finite numbers")
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"phase {name}: edge times do not increase")
        times = times[times >= t_start]
        if len(times) < cycles:
            raise ValueError(f"phase {name}: {len(times)} edges after the start where {cycles} are needed")
        taken[name] = times[:cycles]

    index = np.arange(cycles)
    periods = {name: float(np.polyfit(index, times, 1)[0]) for name, times in taken.items()}
    period = float(np.median(list(periods.values())))
    if not period > 0:
        raise ValueError("no positive period")
    for name, value in periods.items():
        if abs(value - period) > 0.01 * period:
            raise ValueError(f"phase {name} runs at a period of {value:.4e} s against {period:.4e} s")
        if np.any(np.abs(np.diff(taken[name]) - period) > 0.25 * period):
            raise ValueError(f"phase {name} misses or doubles an edge")

    place = {name: float(np.mean(times - index * period) - t_start) % period for name, times in taken.items()}
    order = sorted(place, key=place.get)
    times = np.array([place[name] for name in order])
    spacings = np.diff(np.append(times, times[0] + period))
    return period, spacings, order, np.abs(spacings - period / PHASES)


def tap_edges(path, vdd):
    """Rising edges at vdd/2 of the last taps t4_p0 to t4_p7 in a wrdata file of those eight probes."""
    names = [f"t4_p{k}" for k in range(PHASES)]
    t, signals = measure.load_wrdata(path, names)
    return t, {name: measure.crossings(t, signals[name], vdd / 2, "rise") for name in names}


def worst_error(errors_by_seed):
    """Largest spacing error over every seed's spacing errors, and the seed that holds it."""
    if not errors_by_seed:
        raise ValueError("no seeds")
    worst, where = -1.0, None
    for seed, errors in errors_by_seed.items():
        errors = np.asarray(errors, dtype=float)
        if errors.shape != (PHASES,) or not np.all(np.isfinite(errors)) or np.any(errors < 0):
            raise ValueError(f"seed {seed}: {PHASES} finite, non-negative spacing errors are needed")
        if errors.max() > worst:
            worst, where = float(errors.max()), seed
    return worst, where


# netlist

def subckt_block(text, name):
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text)
    if len(found) != 1:
        raise RuntimeError(f"subcircuit {name} found {len(found)} times where once is needed")
    return found[0]


def joined_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def nodes_of(line):
    """Element name and nodes of an N, C, R or X line ('$' comments and parameters left off)."""
    words = line.split("$")[0].split()
    if not words:
        return None, []
    kind = words[0][0].lower()
    if kind == "n":
        return words[0], words[1:5]
    if kind in "cr":
        return words[0], words[1:3]
    if kind == "x":
        return words[0], [w for w in words[1:-1] if "=" not in w]
    return words[0], []


def prune_top(text):
    """sl_pll pruned to the blocks and devices that load the ring and the spine, with vctrl as a port.

    Every X instance other than KEPT_BLOCKS is dropped. A device stays when its gate is on a net of a
    kept block or on the drain of a kept device, and a capacitor or resistor stays when all its nets
    are kept, so the phase-equal dummies, the prescaler dummies and the wire loads come as sl_pll
    places them."""
    lines = joined_lines(subckt_block(text, "sl_pll"))
    ports = lines[0].split()[2:]
    live = set()
    instances = {}
    for line in lines[1:]:
        name, nodes = nodes_of(line)
        if name and name[0].lower() == "x":
            instances[name.lower()] = line
            if name.lower() in KEPT_BLOCKS:
                live.update(nodes)
    missing = [block for block in KEPT_BLOCKS if block not in instances]
    if missing:
        raise RuntimeError(f"sl_pll has no instance {', '.join(missing)}")
    if "vctrl" not in live:
        raise RuntimeError("the ring's control net in sl_pll is not named vctrl")

    kept = []
    for _ in range(3):
        kept = []
        for line in lines[1:]:
            name, nodes = nodes_of(line)
            if not name or name.startswith("*") or name.startswith("."):
                continue
            kind = name[0].lower()
            if kind == "x":
                if name.lower() in KEPT_BLOCKS:
                    kept.append(line)
            elif kind == "n":
                if nodes[1] in live:
                    kept.append(line)
                    live.add(nodes[0])
            elif kind in "cr":
                if all(node in live or node in ("vss", "vdd") for node in nodes):
                    kept.append(line)
            else:
                raise RuntimeError(f"sl_pll line of an unexpected kind: {line}")
    used = set()
    for line in kept:
        used.update(nodes_of(line)[1])
    top_ports = [port for port in ports if port in used] + ["vctrl"]
    return top_ports, kept


def used_cells(text, kept_lines):
    """Subcircuits under the kept instances, each checked to be placed once, so that a device line
    stands for exactly one device."""
    count = {}

    def visit(name):
        count[name] = count.get(name, 0) + 1
        for line in joined_lines(subckt_block(text, name))[1:]:
            words = line.split("$")[0].split()
            if words and words[0][0].lower() == "x":
                visit([w for w in words if "=" not in w][-1])

    for line in kept_lines:
        words = line.split("$")[0].split()
        if words[0][0].lower() == "x":
            visit([w for w in words if "=" not in w][-1])
    twice = [name for name, number in count.items() if number > 1]
    if twice:
        raise RuntimeError(f"subcircuits placed more than once, so mismatch cannot go on their device lines: "
                           f"{', '.join(twice)}")
    return list(count)


def offset(seed, path, nfin):
    """Threshold offset of one device, drawn from the seed's name and the device's path."""
    rng = np.random.default_rng([zlib.crc32(seed.encode()), zlib.crc32(path.encode())])
    return float(rng.standard_normal()) * SIGMA_FIN / math.sqrt(nfin)


def with_mismatch(lines, cell, seed, offsets):
    """Device lines with delvtrand set from the seed (zero for the nominal run)."""
    out = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0][0].lower() == "n":
            if any(w.lower().startswith("delvtrand=") for w in words):
                raise RuntimeError(f"{cell} {words[0]} already sets delvtrand")
            fins = [w for w in words if w.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise RuntimeError(f"{cell} {words[0]} has no single nfin")
            nfin = float(fins[0].split("=", 1)[1])
            path = f"{cell}/{words[0].lower()}"
            value = 0.0 if seed == NOMINAL else offset(seed, path, nfin)
            offsets[path] = (value, nfin)
            line = " ".join(words) + f" delvtrand={value:.6e}"
        out.append(line)
    return out


class Bench:
    def __init__(self, args):
        self.root = os.getcwd()
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.dir = os.environ["SIGNOFF_DIR"]
        self.jobs = args.jobs
        self.band = BAND[self.corner]
        self.log = open(os.path.join(self.dir, "spacing_runs.log"), "w")
        self.cpu_total = 0.0
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(self.jobs)
        self.searches = {}
        self.text = open(self.netlist).read()
        self.top_ports, self.top_lines = prune_top(open(os.path.join(self.root, "analog", "sl_pll.sp")).read())
        self.cells = used_cells(self.text, self.top_lines)

    def note(self, text):
        print(text, flush=True)
        self.log.write(text + "\n")
        self.log.flush()

    # decks

    def write_netlists(self, name, seed):
        """Cells and top level of one run with its seed's offsets; returns their paths and the offsets."""
        offsets = {}
        cells = []
        for cell in self.cells:
            lines = joined_lines(subckt_block(self.text, cell))
            cells += with_mismatch(lines, cell, seed, offsets) + [""]
        top = [f".subckt {TOP} " + " ".join(self.top_ports)]
        top += with_mismatch(self.top_lines, "sl_pll", seed, offsets) + [f".ends {TOP}", ""]
        paths = (os.path.join(self.dir, f"{name}_cells.sp"), os.path.join(self.dir, f"{name}_top.sp"))
        for path, lines in zip(paths, (cells, top)):
            with open(path, "w") as handle:
                handle.write("\n".join(lines))
        return paths, offsets

    def controls(self, band):
        lines, loads, ports = [], [], []
        ramp = "pwl(0 0 200p {vdd})"
        for port in self.top_ports:
            ports.append("0" if port == "vss" else port)
            if port in ("vdd", "vss", "vctrl") or re.fullmatch(r"t\d_p\d", port):
                continue
            if port in OUTPUT_LOADS:
                loads.append(f"c{port} {port} 0 {OUTPUT_LOADS[port]}")
                continue
            match = re.fullmatch(r"band(\d)", port)
            if match:
                level = ramp if (band >> int(match.group(1))) & 1 else "0"
            elif port == "divrst":
                level = f"pwl(0 0 200p {{vdd}} {T_DIVRST:.6e} {{vdd}} {T_DIVRST + 20e-12:.6e} 0)"
            elif port in LEVELS:
                level = ramp if LEVELS[port] else "0"
            else:
                raise RuntimeError(f"port {port} of the pruned top level has no level in the spacing bench")
            lines += [f"v{port} {port}_s 0 {level}", f"r{port} {port}_s {port} 1k", f"cw{port} {port} 0 0.5f"]
        for port in OUTPUT_LOADS:
            if port not in self.top_ports:
                raise RuntimeError(f"the pruned top level has no port {port}")
        return "\n".join(lines), "\n".join(loads), " ".join(ports)

    def bias_point(self, name, seed, cells):
        deck = os.path.join(self.dir, f"{name}_bias.sp")
        nodes = ["0" if port == "vss" else port for port in subckt_ports(self.netlist, "sl_bias")]
        with open(deck, "w") as handle:
            handle.write(BIAS_DECK.format(corner=f"{self.corner}, {seed}", header=self.header, netlist=cells,
                                          ports=" ".join(nodes)))
        with self.slots:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, capture_output=True, text=True,
                                    check=False)
        found = dict(re.findall(r"^(nband|pband)_v = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
        if result.returncode != 0 or set(found) != {"nband", "pband"}:
            raise RuntimeError(f"the operating point of sl_bias alone failed for {seed}; see {deck}")
        return float(found["nband"]), float(found["pband"])

    def simulate(self, name, seed, vctrl, tstop, band=None):
        (cells, top), offsets = self.write_netlists(name, seed)
        nband, pband = self.bias_point(name, seed, cells)
        for attempt, maxstep in enumerate(MAX_STEP):
            try:
                return self.simulate_once(name, cells, top, vctrl, tstop, maxstep, nband, pband,
                                          self.band if band is None else band), offsets
            except StepStall as stall:
                if attempt + 1 == len(MAX_STEP):
                    raise RuntimeError(str(stall)) from None
                self.note(f"{stall}; run {name} again with the step capped at {MAX_STEP[attempt + 1]}")

    def simulate_once(self, name, cells, top, vctrl, tstop, maxstep, nband, pband, band):
        controls, loads, ports = self.controls(band)
        probes = " ".join(f"v(t4_p{k})" for k in range(PHASES))
        deck = os.path.join(self.dir, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(corner=self.corner, title=name, header=self.header, cells=cells, top=top,
                                     controls=controls, vctrl=f"{vctrl:.6f}", ports=ports, top_name=TOP,
                                     loads=loads, nband=f"{nband:.6f}", pband=f"{pband - self.vdd:.6f}",
                                     probes=probes, tstop=f"{tstop:.6e}", maxstep=maxstep,
                                     wave=f"{name}.txt"))
        logpath = os.path.join(self.dir, f"{name}.log")
        wall = time.time()
        with self.slots, open(logpath, "w") as log:
            result = subprocess.run(["/usr/bin/time", "-f", "cpu_seconds %U %S", "ngspice", "-b", deck],
                                    cwd=self.dir, stdout=log, stderr=subprocess.STDOUT, check=False)
        text = open(logpath, errors="replace").read()
        used = re.findall(r"^cpu_seconds ([0-9.]+) ([0-9.]+)$", text, re.M)
        cpu = float(used[-1][0]) + float(used[-1][1]) if used else 0.0
        self.cpu_total += cpu
        if re.search(r"(?i)timestep too small", text):
            raise StepStall(f"ngspice run {name} stopped with 'Timestep too small' at a {maxstep} cap")
        bad = re.search(r"(?i)(aborted|error:|doAnalyses)", text)
        if result.returncode != 0 or bad or not used:
            why = bad.group(0) if bad else f"exit {result.returncode}"
            raise RuntimeError(f"ngspice run {name} failed ({why}); see {logpath}")
        t, edges = tap_edges(os.path.join(self.dir, f"{name}.txt"), self.vdd)
        if t[-1] < tstop * (1 - 1e-6):
            raise RuntimeError(f"ngspice run {name} ended at {t[-1]:.4e} s before {tstop:.4e} s")
        self.note(f"cpu: run {name}, {cpu:.0f} s for {tstop * 1e9:.2f} ns at a {maxstep} cap, "
                  f"{len(t)} time points, wall {time.time() - wall:.0f} s")
        return edges, cpu

    # runs

    def frequency(self, edges):
        """Mean frequency of the eight phases over their edges after T_FREQ."""
        freqs = []
        for times in edges.values():
            times = times[times > T_FREQ]
            if len(times) < 2:
                raise RuntimeError(f"the ring made {len(times)} rising edges after {T_FREQ * 1e9:.1f} ns")
            freqs.append((len(times) - 1) / (times[-1] - times[0]))
        return float(np.mean(freqs))

    def search(self, band):
        """Frequency against vctrl in one band with no mismatch, from three short runs, searched once
        for each band that a seed needs."""
        with self.lock:
            if band not in self.searches:
                self.searches[band] = concurrent.futures.Future()
                owner = True
            else:
                owner = False
        if not owner:
            return self.searches[band].result()
        try:
            points = [share * self.vdd for share in SEARCH_SHARES]
            with concurrent.futures.ThreadPoolExecutor(len(points)) as pool:
                runs = list(pool.map(lambda item: self.simulate(f"search_b{band}_{item[0]}", NOMINAL, item[1],
                                                               T_SEARCH, band=band), enumerate(points)))
            freqs = [self.frequency(run[0][0]) for run in runs]
            for volts, freq in zip(points, freqs):
                self.note(f"search: band {band}, vctrl {volts:.4f} V, {freq / 1e9:.5f} GHz")
            if not freqs[0] < freqs[1] < freqs[2]:
                raise RuntimeError(f"the ring's frequency does not rise with vctrl in band {band}")
            curve = (np.polyfit(points, freqs, 2), points[0], points[-1])
        except BaseException as failure:
            self.searches[band].set_exception(failure)
            raise
        self.searches[band].set_result(curve)
        return curve

    def nominal_point(self):
        """vctrl for the target with no mismatch, starting in the corner's band and moving a band at a
        time (three moves at most) while the target lies outside the searched span."""
        for _ in range(4):
            vctrl = self.solve(self.band, F_TARGET)
            if vctrl is not None:
                return vctrl
            curve, low, _ = self.search(self.band)
            step = -1 if F_TARGET < np.polyval(curve, low) else 1
            if not 0 <= self.band + step <= 7:
                break
            self.note(f"band {self.band} does not reach {F_TARGET / 1e9:.1f} GHz in the searched span: "
                      f"band {self.band + step}")
            self.band += step
        raise RuntimeError(f"no band reaches {F_TARGET / 1e9:.1f} GHz in the searched span")

    def solve(self, band, target):
        """vctrl for target in a band's search fit, or None outside the searched span."""
        curve, low, high = self.search(band)
        roots = np.roots(curve - np.array([0, 0, target]))
        real = [r.real for r in roots if abs(r.imag) < 1e-12 and low <= r.real <= high]
        return float(real[0]) if len(real) == 1 else None

    def seed_run(self, seed, vctrl):
        """Judged run of one seed at the target frequency.

        The offsets in sl_bias and in the vctrl converter move every stage's current alike, and so the
        frequency by up to about 13 %, which the band calibration and the loop take out. A short run at
        the nominal band and vctrl gives the seed's frequency ratio to the nominal, and the judged run is
        at the band and vctrl where the nominal fit gives the target over that ratio. The band nearest
        by the ratio is tried first, then the next one up or down where the target lies outside its
        searched span."""
        band, first, ratio = self.band, None, 1.0
        if seed != NOMINAL:
            (edges, _), _ = self.simulate(f"trim_{seed}", seed, vctrl, T_SEARCH)
            first = self.frequency(edges)
            ratio = first / float(np.polyval(self.search(self.band)[0], vctrl))
            band = self.band + int(np.clip(round(np.log(F_TARGET / first) / np.log(BAND_STEP)), -2, 2))
            vctrl = None
            for _ in range(3):
                if not 0 <= band <= 7:
                    break
                vctrl = self.solve(band, F_TARGET / ratio)
                if vctrl is not None:
                    break
                curve, low, _ = self.search(band)
                band += -1 if F_TARGET / ratio < np.polyval(curve, low) else 1
            if vctrl is None:
                raise RuntimeError(f"seed {seed} runs at {first / 1e9:.4f} GHz at the nominal vctrl, and no band "
                                   f"reaches the target in the searched span")
        name = f"spacing_{seed}"
        (edges, _), offsets = self.simulate(name, seed, vctrl, T_STOP, band=band)
        period, spacings, order, errors = spacing_errors(edges, self.window_start(edges))
        if abs(1 / period / F_TARGET - 1) > FREQ_TOL:
            # one more judged run, with vctrl moved along the band's fit by the frequency missed
            slope = ratio * float(np.polyval(np.polyder(self.search(band)[0]), vctrl))
            vctrl += (F_TARGET - 1 / period) / slope
            name = f"spacing_{seed}_again"
            (edges, _), offsets = self.simulate(name, seed, vctrl, T_STOP, band=band)
            period, spacings, order, errors = spacing_errors(edges, self.window_start(edges))
        if abs(1 / period / F_TARGET - 1) > FREQ_TOL:
            raise RuntimeError(f"seed {seed} runs at {1 / period / 1e9:.4f} GHz in band {band} at {vctrl:.4f} V, "
                               f"more than {FREQ_TOL * 100:.0f} % from the target")
        values = np.array([value for value, _ in offsets.values()])
        fins = np.array([nfin for _, nfin in offsets.values()])
        return {"seed": seed, "run": name, "period": period, "spacings": spacings, "order": order,
                "errors": errors, "band": band, "vctrl": vctrl, "first": first, "devices": len(values),
                "spread": float(np.std(values * np.sqrt(fins) / SIGMA_FIN))}

    def window_start(self, edges):
        """Start of the judged window, half a period after the edge of phase 0 that leaves every phase
        CYCLES edges before T_STOP."""
        times = edges["t4_p0"]
        if len(times) < CYCLES + 3:
            raise RuntimeError(f"only {len(times)} rising edges at the last tap of phase 0")
        return float(times[-CYCLES - 2] + 0.5 * np.median(np.diff(times[-CYCLES - 2:])))

    def run_nominal(self):
        """The deck with no mismatch alone: its worst spacing error is the systematic part, which the
        phase-equal loads must hold within NOMINAL_BUDGET_PS."""
        self.vctrl = self.nominal_point()
        nominal = self.seed_run(NOMINAL, self.vctrl)
        error = nominal["errors"].max()
        self.note(f"nominal (no mismatch): run {nominal['run']}, {1 / nominal['period'] / 1e9:.4f} GHz in band "
                  f"{nominal['band']} at {nominal['vctrl']:.4f} V, worst {error * 1e12:.3f} ps, spacings (ps, from "
                  f"{nominal['order'][0]}) " + " ".join(f"{s * 1e12:.3f}" for s in nominal["spacings"]))
        print(f"nominal_ps = {error * 1e12:.3f}")
        if not error <= NOMINAL_BUDGET_PS * 1e-12:
            print(f"systematic spacing error {error * 1e12:.3f} ps, over the {NOMINAL_BUDGET_PS} ps budget for "
                  f"unequal phase loads")
            return False
        return True

    def run(self):
        self.note(f"spacing bench at {self.corner}: schematic, band {self.band}, {len(SEEDS)} seeds, "
                  f"sigma {SIGMA_FIN * 1e3:.0f} mV/sqrt(nfin), max step {MAX_STEP[0]}, {self.jobs} runs at a time")
        self.note(f"top level kept from sl_pll: {len(self.top_lines)} lines, blocks "
                  f"{', '.join(KEPT_BLOCKS)}; cells {', '.join(self.cells)}")
        self.vctrl = self.nominal_point()
        self.note(f"vctrl {self.vctrl:.4f} V for {F_TARGET / 1e9:.1f} GHz with no mismatch")
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            results = list(pool.map(lambda seed: self.seed_run(seed, self.vctrl), [NOMINAL] + SEEDS))
        nominal, seeds = results[0], results[1:]
        for result in results:
            first = "" if result["first"] is None else f"{result['first'] / 1e9:.4f} GHz at the nominal vctrl, "
            self.note(f"{result['seed']}: {first}run {result['run']}, {1 / result['period'] / 1e9:.4f} GHz in band {result['band']} at "
                      f"{result['vctrl']:.4f} V, "
                      f"worst {result['errors'].max() * 1e12:.3f} ps, spacings (ps, from {result['order'][0]}) "
                      + " ".join(f"{s * 1e12:.3f}" for s in result["spacings"])
                      + f", {result['devices']} devices, offsets {result['spread']:.3f} sigma rms")
        worst, where = worst_error({result["seed"]: result["errors"] for result in seeds})
        self.note(f"nominal (no mismatch): worst {nominal['errors'].max() * 1e12:.3f} ps")
        self.note(f"worst over {len(seeds)} seeds: {worst * 1e12:.3f} ps ({where})")
        self.note(f"cpu: bench total {self.cpu_total:.0f} s of ngspice")
        print(f"worst_ps = {worst * 1e12:.3f}")
        print(f"seeds = {len(seeds)}")
        print(f"nominal_ps = {nominal['errors'].max() * 1e12:.3f}")
        print(f"vctrl_mv = {self.vctrl * 1e3:.2f}")
        print(f"ngspice_cpu_s = {self.cpu_total:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side")
    parser.add_argument("--nominal", action="store_true",
                        help=f"the deck with no mismatch alone, failing above {NOMINAL_BUDGET_PS} ps")
    args = parser.parse_args()
    # The specification places the spacing rows at ss alone, so the other corners run nothing and
    # print no figure.
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner in JUDGED_ELSEWHERE:
        print(f"spacing bench: the spacing rows are judged at ss, so nothing is run at {corner}")
        return 0
    try:
        if args.nominal:
            return 0 if Bench(args).run_nominal() else 1
        Bench(args).run()
    except (RuntimeError, ValueError, KeyError, OSError) as failure:
        print(f"spacing bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
