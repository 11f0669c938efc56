#!/usr/bin/env python3
"""Random jitter of the locked loop from the ring's impulse sensitivity and .noise of the blocks."""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import loopcalc  # noqa: E402

BOLTZMANN = 1.380649e-23
F_REF = loopcalc.F_REF
BAND = (1e5, 1e8)
DIVIDERS = loopcalc.DIVIDERS

# ISF run, kicks into p0
KICKS = 32
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
KICK_SPACING = 4
KICK_SETTLE = 1.5
ISF_START = 1.0e-9
ISF_STEP = "2p"

# ring noise points over one cycle
BIAS_POINTS = 12
CYCLE_POINTS = 96
NOISE_SWEEP = "dec 5 1e4 1e10"
# .noise needs an input source with an AC value. This one drives nothing, so every figure is output noise.
NOISE_INPUT = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
PHASES = [f"p{k}" for k in range(8)]

# The edge paths were not run. Each switching stage is bound by four times the kT/C noise of its node
# over the slowest slope allowed at a spine tap (25 ps). The reference path has REFBUF (2), the replica
# flop (5) and its inverter (1). FBBUF (2), the retimer (5 and 1) and both PFD flops (5 each) follow,
# and the spine has four buffers of two inverters.
EDGE_STAGES = {"reference": 8, "pfd_retimer": 18, "spine": 8}
EDGE_NODE_F = 0.5e-15
EDGE_SLEW_S = 25e-12
EDGE_SHARE = 0.6
EDGE_MARGIN = 4.0

SOURCES = ("ring", "band_bias", "pump", "resistor", "reference", "pfd_retimer", "spine")
LABELS = {"ring": "ring devices", "band_bias": "band-leg bias", "pump": "pump and its bias",
          "resistor": "filter resistor", "reference": "reference path (bound)",
          "pfd_retimer": "PFD and retimer (bound)", "spine": "spine (bound)"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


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


# loop

class Loop:
    """The calibrated loop at the corner's own R and C for one divider."""

    def __init__(self, params, n):
        window = loopcalc.series(params, "window", 2)
        vlo = loopcalc.number(params, "bias.vlo")
        vhi = loopcalc.number(params, "bias.vhi")
        ring = loopcalc.Ring(params)
        self.n = n
        self.carrier = n * F_REF
        self.band = loopcalc.choose_band_with_margin(ring, n, vlo, loopcalc.number(params, "bias.vtop"))
        self.vlock = ring.lock_voltage(self.band, self.carrier, window)
        self.kvco = ring.gain(self.band, self.vlock)
        span = loopcalc.count(ring.frequency(self.band, vhi)) - loopcalc.count(ring.frequency(self.band, vlo))
        self.icp = loopcalc.icp_code(n, span)
        self.current = loopcalc.pump_current(params, self.icp, self.vlock)
        self.r = loopcalc.number(params, "filter.r_ohm")
        self.c1 = loopcalc.number(params, "filter.c1_f")
        self.c2 = loopcalc.number(params, "filter.c2_f")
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


# ring impulse sensitivity

def kick_times(period, kicks=KICKS):
    """Kick starts: each KICK_SPACING cycles after the last and 1/kicks of a cycle later in it."""
    return [ISF_START + (KICK_SPACING * k + k / kicks) * period for k in range(kicks)]


def kick_source(times):
    amplitude = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {amplitude:.6e} "
                      f"{start + KICK_WIDTH - KICK_EDGE:.6e} {amplitude:.6e} {start + KICK_WIDTH:.6e} 0")
    return "ikick 0 p0 pwl(" + " ".join(points) + ")"


def edge_streams(t, waves, level):
    streams = []
    for wave in waves:
        for kind in ("rise", "fall"):
            streams.append(fit.crossings(t, wave, level, kind))
    return streams


def phase_shifts(streams, kicks, settle=KICK_SETTLE):
    """Shift each kick leaves on every edge (s, positive late), the kick's point in the cycle (0 to 1
    after the rise of the first stream) and the residual of the fit.

    Every edge is c[stream] + n T + shift[segment], with the segments between kicks and the edges
    within settle cycles after a kick left out."""
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or len(streams) == 0:
        raise NoiseError("the ISF needs two or more kicks and one edge stream")
    first = np.asarray(streams[0], dtype=float)
    if len(first) < 4:
        raise NoiseError(f"edge stream 0 has {len(first)} edges")
    period_guess = float(np.median(np.diff(first)))
    rows, times = [], []
    for index, edges in enumerate(streams):
        edges = np.asarray(edges, dtype=float)
        if len(edges) < 4:
            raise NoiseError(f"edge stream {index} has {len(edges)} edges")
        for edge in edges:
            after = edge - kicks
            if np.any((after >= 0) & (after < settle * period_guess)):
                continue
            segment = int(np.sum(kicks <= edge))
            rows.append((index, round((edge - edges[0]) / period_guess), segment))
            times.append(edge)
    streams_count, segments = len(streams), len(kicks) + 1
    if len(rows) == 0:
        raise NoiseError("no settled edge between the kicks")
    matrix = np.zeros((len(rows), 1 + streams_count + segments - 1))
    for row, (index, cycle, segment) in enumerate(rows):
        matrix[row, 0] = cycle
        matrix[row, 1 + index] = 1
        if segment:
            matrix[row, streams_count + segment] = 1
    used = np.flatnonzero(matrix.any(axis=0))
    if len(used) < matrix.shape[1] or len(rows) <= matrix.shape[1]:
        raise NoiseError("a segment between kicks holds no settled edge")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - np.array(times)) ** 2)))
    period = float(solution[0])
    shift = np.concatenate([[0.0], solution[1 + streams_count:]])
    steps = np.diff(shift)
    start = solution[1]
    points = np.mod((kicks + KICK_WIDTH / 2 - start - shift[:-1]) / period, 1.0)
    return steps, points, period, residual


def periodic_resample(points, values, grid):
    order = np.argsort(points)
    x, y = np.asarray(points)[order], np.asarray(values)[order]
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


def ring_rate_noise(sensitivity, densities, white):
    """One-sided spectrum of the rate of excess time (1/Hz) from one node.

    sensitivity: shift per charge (s/C) at each sampled point of the cycle; densities: noise current
    (A^2/Hz) at those points, one row a point, one column a frequency; white: the same near the
    carrier. The mean of the effective ISF carries the low-frequency noise, its varying part the
    noise folded from the harmonics."""
    h = np.asarray(sensitivity, dtype=float)
    amplitude = np.sqrt(np.asarray(densities, dtype=float))
    white_amplitude = np.sqrt(np.asarray(white, dtype=float))
    if amplitude.ndim != 2 or amplitude.shape[0] != len(h) or white_amplitude.shape != h.shape:
        raise NoiseError("the ISF and the noise points do not match")
    mean = (h[:, None] * amplitude).mean(axis=0)
    folded = np.mean((h * white_amplitude) ** 2) - np.mean(h * white_amplitude) ** 2
    return mean ** 2 + folded


def edge_bound(stages, temperature, vdd):
    """Bound of the rms edge jitter (s) of a chain of switching stages."""
    slope = EDGE_SHARE * vdd / EDGE_SLEW_S
    variance = EDGE_MARGIN * BOLTZMANN * temperature / EDGE_NODE_F / slope ** 2
    return math.sqrt(stages * variance)


# benches

class Benches:
    def __init__(self, bench, params):
        self.bench = bench
        self.params = params
        self.vdd = loopcalc.number(params, "vdd")
        self.cells = bench.cells

    def deck(self, title, body, control, klu=True):
        """KLU breaks .noise, so the noise decks keep the default solver."""
        option = ".option klu rshunt=1e9" if klu else ".option rshunt=1e9"
        extra = [] if klu else NOISE_INPUT
        return "\n".join([f"* {title} at {self.bench.corner}", f".include {self.bench.header}",
                          f".include {self.bench.netlist}", "", body, *extra, "", option,
                          ".control", control, ".endc", ".end", ""])

    def ring_nets(self):
        nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "nband": "nband", "pband": "pband"}
        nets.update({net: net for net in PHASES})
        nets.update({f"band{bit}": f"band{bit}" for bit in range(3)})
        return nets

    def isf(self, loop):
        period = 1 / loop.carrier
        kicks = kick_times(period)
        stop = kicks[-1] + KICK_SPACING * period
        lines = [
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, {"en": 1, "fast": 0, **fit.code_bits("band", loop.band, 3)}),
            fit.bias_instance(self.cells),
            f"vvc vctrl 0 {loop.vlock:.5f}",
            self.cells.instance("xvco", "sl_vco", self.ring_nets()),
            "* the loads of the ring fit, so the lock voltage of its curve holds here",
            ".subckt noise_ring_load vdd vss a",
            "Nsp ys a vdd vdd pmos_rvt l=20n nfin=8",
            "Nsn ys a vss vss nmos_rvt l=20n nfin=8",
            "Npp yp a vdd vdd pmos_lvt l=20n nfin=2",
            "Npn yp a vss vss nmos_lvt l=20n nfin=2",
            f"Cwa a vss {fit.WIRE}",
            f"Cws ys vss {fit.WIRE}",
            f"Cwp yp vss {fit.WIRE}",
            ".ends noise_ring_load",
            *[f"xload{k} vdd 0 {net} noise_ring_load" for k, net in enumerate(PHASES)],
            *[f"Cw_{net} {net} 0 {fit.WIRE}" for net in ("nbias", "pbias", "vlo", "vhi", "vtop")],
            "* test charge into p0",
            fit.wrap(kick_source(kicks)),
            f".ic v(p0)={self.vdd} v(p4)=0"]
        control = "\n".join([f"tran 0.5p {stop:.5e} 0 {ISF_STEP}",
                             "wrdata isf.txt " + " ".join(f"v({net})" for net in PHASES + ["nband", "pband"])])
        folder, _ = self.bench.simulate("isf", self.deck(f"Ring ISF at {loop.carrier / 1e9:.1f} GHz",
                                                         "\n".join(lines), control))
        t, waves = fit.read_wave(os.path.join(folder, "isf.txt"), len(PHASES) + 2)
        # edges of the start-up from the initial condition are left out
        streams = [edges[edges > ISF_START / 2] for edges in edge_streams(t, waves[:8], self.vdd / 2)]
        steps, points, measured, residual = phase_shifts(streams, kicks)
        sensitivity = steps / KICK_CHARGE

        # bias points over the last cycle, whose kick has settled
        rises = fit.crossings(t, waves[0], self.vdd / 2)
        start = rises[rises < t[-1] - 1.2 * measured][-1]
        grid = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
        states = [[float(np.interp(start + x * measured, t, wave)) for wave in waves[:8]] for x in grid]
        bias = {"nband": float(waves[8][-1]), "pband": float(waves[9][-1])}
        self.bench.note(f"ring ISF (run isf): {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC into p0 at "
                        f"{1e-9 / measured:.4f} GHz, band {loop.band}, vctrl {loop.vlock:.4f} V; shift per kick "
                        f"{steps.min() * 1e12:+.3f} to {steps.max() * 1e12:+.3f} ps, fit residual "
                        f"{residual * 1e15:.1f} fs")
        return {"points": points.tolist(), "sensitivity": sensitivity.tolist(), "period": measured,
                "grid": grid.tolist(), "states": states, "bias": bias, "residual": residual}

    def ring_noise(self, loop, isf):
        lines = [
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, {"en": 1, "fast": 0, **fit.code_bits("band", loop.band, 3)}),
            f"vvc vctrl 0 dc {loop.vlock:.5f} ac 0",
            f"vnb nband 0 dc {isf['bias']['nband']:.5f} ac 0",
            f"vpb pband 0 dc {isf['bias']['pband']:.5f} ac 0",
            self.cells.instance("xvco", "sl_vco", self.ring_nets()),
            *[f"vh{k} {net} 0 dc {isf['states'][0][k]:.5f}" for k, net in enumerate(PHASES)],
            "* current into p0 as a voltage, without noise of its own",
            "hsense sense 0 vh0 1"]
        control = []
        for index, state in enumerate(isf["states"]):
            control += [f"alter vh{k} dc = {volts:.5f}" for k, volts in enumerate(state)]
            for source in ("vvc", "vnb", "vpb"):
                control += [f"alter @{source}[acmag] = 1", "ac lin 1 1e5 1e5", "let gain = real(i(vh0))",
                            f'echo "{source}_{index} = $&gain"', f"alter @{source}[acmag] = 0"]
            control += [f"noise v(sense) vnin {NOISE_SWEEP}", "setplot previous",
                        f"wrdata ring_noise_{index}.txt onoise_spectrum"]
        folder, text = self.bench.simulate("ring_noise", self.deck("Ring noise at sampled bias points",
                                                                   "\n".join(lines), "\n".join(control), klu=False))
        names = [f"{source}_{index}" for index in range(len(isf["states"])) for source in ("vvc", "vnb", "vpb")]
        gains = fit.read_figures(text, names, "ring_noise")
        spectra = [read_spectrum(os.path.join(folder, f"ring_noise_{index}.txt"))
                   for index in range(len(isf["states"]))]
        f = spectra[0][0]
        for other, _ in spectra[1:]:
            if len(other) != len(f) or np.any(np.abs(other / f - 1) > 1e-6):
                raise NoiseError("ring_noise: the spectra are on different frequencies")
        densities = np.array([density for _, density in spectra])
        return f, densities, {source: np.array([gains[f"{source}_{index}"] for index in range(len(isf["states"]))])
                              for source in ("vvc", "vnb", "vpb")}

    def bias_noise(self):
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            fit.sources(self.vdd, {"en": 1, "fast": 0}),
            fit.bias_instance(self.cells),
            *[f"Cw_{net} {net} 0 {fit.WIRE}" for net in ("nbias", "pbias", "nband", "pband", "vlo", "vhi", "vtop")]])
        control = "\n".join([f"noise v(nband) vnin {NOISE_SWEEP}", "setplot previous", "wrdata nband.txt onoise_spectrum",
                             f"noise v(pband) vnin {NOISE_SWEEP}", "setplot previous", "wrdata pband.txt onoise_spectrum"])
        folder, _ = self.bench.simulate("bias_noise", self.deck("Band-leg bias noise", body, control, klu=False))
        f, nband = read_spectrum(os.path.join(folder, "nband.txt"))
        f_p, pband = read_spectrum(os.path.join(folder, "pband.txt"))
        if len(f_p) != len(f):
            raise NoiseError("bias_noise: nband and pband spectra differ in length")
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
        folder, _ = self.bench.simulate("pump_noise", self.deck(f"Pump noise at code {code}", body, control,
                                                                klu=False))
        f, density = read_spectrum(os.path.join(folder, "pump.txt"))
        return f, density, code


def read_spectrum(path):
    """wrdata of onoise_spectrum (amplitude per root hertz): returns f and the power density."""
    f, (amplitude,) = fit.read_wave(path, 1)
    if np.any(amplitude <= 0):
        raise NoiseError(f"{path}: a noise density is not positive")
    return f, amplitude ** 2


# budget

def budget(params, measured):
    """Output excess-time spectra by source and the rms jitter in the band for each divider.

    measured holds the ISF, the ring's noise points and the bias and pump spectra."""
    temperature = loopcalc.number(params, "temp") + 273.15
    vdd = loopcalc.number(params, "vdd")
    f = np.asarray(measured["f"], dtype=float)
    h = np.asarray(measured["isf_sensitivity"], dtype=float)
    points = np.asarray(measured["isf_points"], dtype=float)
    grid = np.asarray(measured["grid"], dtype=float)
    densities = np.asarray(measured["ring_density"], dtype=float)
    if densities.shape != (len(grid), len(f)) or len(h) != len(points):
        raise NoiseError("the ring's noise points do not match the frequency axis")
    # the ISF's peaks are narrower than the spacing of the bias points, so both go on a finer grid
    cycle = (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
    h_cycle = periodic_resample(points, h, cycle)
    amplitude = np.sqrt(densities)
    densities = np.array([periodic_resample(grid, amplitude[:, k], cycle) for k in range(len(f))]).T ** 2
    white = np.array([np.interp(math.log(measured["ring_carrier"]), np.log(f), row) for row in densities])

    # Every node of the ring is p0 moved by a share of the cycle, so the eight add in power. The band-leg
    # and control voltages reach all eight at once, so there they add in amplitude.
    rate_ring = len(PHASES) * ring_rate_noise(h_cycle, densities, white)
    sens = {key: len(PHASES) * float(np.mean(h_cycle * periodic_resample(grid, measured["ring_gain"][key], cycle)))
            for key in ("vvc", "vnb", "vpb")}
    kvco_isf = -measured["ring_carrier"] * sens["vvc"]
    rate_bias = (abs(sens["vnb"]) * np.sqrt(measured["nband"]) + abs(sens["vpb"]) * np.sqrt(measured["pband"])) ** 2
    duty = loopcalc.number(params, "pfd.reset_s") / loopcalc.T_REF

    results = {"f": f.tolist(), "kvco_isf": kvco_isf, "sens_nband": sens["vnb"], "sens_pband": sens["vpb"],
               "duty": duty, "cases": {}}
    for n in DIVIDERS:
        loop = Loop(params, n)
        shape = loop.transfers(f)
        w2 = (2 * np.pi * f) ** 2
        # The ring was measured at 4.0 GHz only. Its fractional frequency noise stands for 3.0 GHz too.
        pump = measured["pump"] * (loop.icp / measured["pump_code"]) * duty
        edges = {name: edge_bound(stages, temperature, vdd) for name, stages in EDGE_STAGES.items()}
        spectra = {
            "ring": rate_ring / w2 * shape["free"],
            "band_bias": rate_bias / w2 * shape["free"],
            "pump": pump * shape["pump"],
            "resistor": 4 * BOLTZMANN * temperature * loop.r * shape["resistor"],
            "reference": 2 * edges["reference"] ** 2 / F_REF * shape["tracked"],
            "pfd_retimer": 2 * edges["pfd_retimer"] ** 2 / F_REF * shape["tracked"],
            "spine": np.full(len(f), 2 * edges["spine"] ** 2 / loop.carrier)}
        contribution = {name: math.sqrt(integrate(f, spectrum)) for name, spectrum in spectra.items()}
        total = math.sqrt(sum(value ** 2 for value in contribution.values()))
        # L(f) from the excess-time spectrum
        to_phase = (2 * np.pi * loop.carrier) ** 2 / 2
        results["cases"][str(n)] = {
            "band": loop.band, "vlock": loop.vlock, "kvco": loop.kvco, "icp": loop.icp, "icp_a": loop.current,
            "carrier": loop.carrier, "rj_s": total, "contribution_s": contribution,
            "phase_noise": {name: (spectrum * to_phase).tolist() for name, spectrum in spectra.items()}}
    results["rj12_ps"] = results["cases"]["12"]["rj_s"] * 1e12
    results["rj16_ps"] = results["cases"]["16"]["rj_s"] * 1e12
    results["rj_ps"] = max(results["rj12_ps"], results["rj16_ps"])
    return results


def measure(bench, params):
    """All noise runs at the corner: the ISF and the bias and pump noise side by side, then the ring's
    noise at the sampled bias points."""
    loop = Loop(params, 16)
    benches = Benches(bench, params)

    def side():
        return benches.bias_noise(), benches.pump_noise(loop.vlock)

    done = bench.in_parallel({"isf": lambda: benches.isf(loop), "side": side})
    isf = done["isf"]
    (f_bias, nband, pband), (f_pump, pump, code) = done["side"]
    f, densities, gains = benches.ring_noise(loop, isf)
    for other in (f_bias, f_pump):
        if len(other) != len(f) or np.any(np.abs(other / f - 1) > 1e-6):
            raise NoiseError("the noise runs are on different frequencies")
    return {"f": f.tolist(), "isf_sensitivity": isf["sensitivity"], "isf_points": isf["points"],
            "isf_residual": isf["residual"], "ring_carrier": 1 / isf["period"], "grid": isf["grid"],
            "ring_density": densities.tolist(), "ring_gain": {key: value.tolist() for key, value in gains.items()},
            "nband": nband.tolist(), "pband": pband.tolist(), "pump": pump.tolist(), "pump_code": code}


def as_arrays(measured):
    need = ("f", "isf_sensitivity", "isf_points", "ring_carrier", "grid", "ring_density", "ring_gain",
            "nband", "pband", "pump", "pump_code")
    missing = [key for key in need if key not in measured]
    if missing:
        raise NoiseError("the noise runs lack " + ", ".join(missing))
    out = dict(measured)
    for key in ("f", "nband", "pband", "pump", "isf_sensitivity", "isf_points"):
        out[key] = np.asarray(measured[key], dtype=float)
    return out


def estimate(bench, params, folder):
    """Runs, budget, and the saved spectra (noise.json in the run folder)."""
    measured = measure(bench, params)
    results = budget(params, as_arrays(measured))
    carrier = measured["ring_carrier"]
    with open(os.path.join(folder, "noise.json"), "w") as handle:
        json.dump({"corner": params.get("corner"), "measured": measured, "results": results}, handle)
    bench.note(f"ring gain from the ISF and the control transfer {results['kvco_isf'] / 1e9:.3f} GHz/V "
               f"against {results['cases']['16']['kvco'] / 1e9:.3f} GHz/V from the band's curve; "
               f"frequency per volt of nband {-results['sens_nband'] * carrier / 1e9:+.3f} GHz/V, of pband "
               f"{-results['sens_pband'] * carrier / 1e9:+.3f} GHz/V; pump duty {results['duty'] * 100:.2f} %")
    for n, case in results["cases"].items():
        bench.note(f"N {n}: band {case['band']}, icp {case['icp']}, random jitter {case['rj_s'] * 1e12:.3f} ps: "
                   + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in case["contribution_s"].items())
                   + " ps rms, 100 kHz to 100 MHz")
    bench.note("cpu of the noise runs: " + ", ".join(f"{name} {bench.runs[name]:.1f} s" for name in
                                                     ("isf", "ring_noise", "bias_noise", "pump_noise")))
    bench.note("random jitter: an estimate from the ring's ISF and .noise of the schematic blocks with "
               "BSIM-CMG's default noise parameters (the model cards carry none); the reference path, PFD, "
               "retimer and spine are bounds, not runs")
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
        bench = fit.Fit(corner, args.out, header, netlist, 2)
        results = estimate(bench, params, args.out)
    except (NoiseError, fit.FitError, loopcalc.ParamsError, loopcalc.CalibrationError) as failure:
        print(f"noise failed: {failure}", file=sys.stderr)
        return 1
    for name in ("rj_ps", "rj12_ps", "rj16_ps"):
        print(f"{name} = {results[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
