#!/usr/bin/env python3
"""Loop bench: lock voltage open-loop, then the settling run and the whole-transistor run at 4.0 GHz."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "behav"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import event_blocks  # noqa: E402
import measure  # noqa: E402
import loopcalc  # noqa: E402
from fit import FILTER_C1, FILTER_C2, FILTER_R  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
N_DIV = 16
# pump code of the held open-loop runs; the closed runs take the calibration rule's
ICP_NOMINAL = 37
CYCLES = 60
JUDGED = 20
CORRECTED = 10
START_ERROR_PS = 10.0
# The settling run ends JUDGED cycles after the model, from the deck's own start, comes this close to
# its settled error for good.
SETTLED_WITHIN_PS = 0.5
# The whole-transistor run: locked cycles, then a reference phase step and a frequency step, each
# followed by the cycles that judge it.
LOCKED = 10
PHASE_STEP_PS = 10.0
PHASE_CYCLES = 10
FREQ_STEP = 1e-2
FREQ_CYCLES = 10
# The model from the intended start must settle within this over the judged cycles.
MODEL_START_PP_PS = 2.0
T_DIVRST = 4e-9
# The compared feedback edge is the first after this, so the ring and replica have settled.
T_FIRST = 7e-9
OPEN_STOP = 11.5e-9
# The supply ramp's kicks are read here, just after the ramp, and taken back to its end with the
# filter's own time constant.
T_RAMP = 0.2e-9
T_KICK = 0.3e-9
KICK_PROBES = ["v(xpll.vctrl)", "v(xpll.xlpf.mid)", "v(xpll.nband)", "v(xpll.pband)"]
KICK_NAMES = ["vctrl", "mid", "nband", "pband"]
# The ring's start frequency is timed from here to the release.
T_RING = 3e-9
# Largest time step, fixed by corner. 5 ps is 50 steps a 4 GHz cycle, but at tt the whole deck stopped
# with "Timestep too small" after 47 ns at 5 ps, at ss the event-driven deck wrote a repeated time point
# that the waveform reader refuses, and at ff 4 ps and 5 ps stop just after the PFD is released. A run
# that stops is repeated once at the second step. At ff the whole deck runs at 2 ps: with Kvco at about
# 4.6 GHz/V its ring scattered enough at 3 ps that run whole's ten cycles after the phase step strayed
# 20.7 % from the model (doc/failures/loop-ff-step-noise.md). With the fan-out-4 spine the event-driven
# deck at ff stopped at 3 ps as well, so it also runs at 2 ps there.
MAX_STEP = {"tt": ("4p", "3p"), "ss": ("4p", "3p"), "ff": ("2p", "1.5p")}
EVENT_STEP = {"tt": ("4p", "3p"), "ss": ("4p", "3p"), "ff": ("2p", "1.5p")}
WINDOW = (0.20, 0.50)
RING_EDGE = 15e-12
DIVIDER_DELAY = 30e-12

# The band that the calibration rule with its drift margin picks at N = 16 on the model bench's fits, and
# a guess of the lock voltage in it from the same fits (separate fit runs outside CI, `make logic-loops`).
BAND = {"tt": 4, "ss": 5, "ff": 3}
V_GUESS = {"tt": 0.310, "ss": 0.327, "ff": 0.326}

PROBES = ["v(ref)", "v(xpll.ref_r)", "v(xpll.fb_r)", "v(t4_p0)", "i(vdd)", "v(xpll.vctrl)", "v(xpll.p5)",
          "v(t1_p5)", "v(xpll.xlpf.mid)"]
NAMES = ["ref", "ref_r", "fb_r", "t4_p0", "i_vdd", "vctrl", "p5", "t1_p5", "mid"]

# Static levels of the top level's control pins; band and pump code bits are added per run.
LEVELS = {"en": 1, "fast": 0, "nsel": 1, "pre": 0, "sel1": 0, "sel0": 0}
OUTPUT_LOADS = {"presc_q": "1f", "bbs_q": "1f", "ref_logic": "2f"}

DECK = """\
* Scilane loop at {corner}: {title}
.include {header}
.include {netlist}
.include {top}
{extra}
* Supply ramp from 0 V, because the whole deck has no DC operating point that ngspice finds. The
* ramp kicks every capacitor that hangs from a rail, so the filter nodes and the band-leg filter caps
* start at their operating point less the kick that a short deck measured. The pband cap hangs from
* vdd, so its start value is taken below 0 V by the supply it will ride up on. The flat reference's
* amplifier slews its gate vgp for about 100 ns from a cold start (bias_settle covers that start), so
* vgp, whose capacitance also hangs from vdd, starts at its operating point in the same way.
vdd vdd 0 pwl(0 0 200p {{vdd}})
vss vss 0 0

* reference pin: 20 ps edges through 100 ohm
vrefsrc refsrc 0 {reference}
rref refsrc ref 100
cwref ref 0 0.5f

* control pins through 1 kohm
{controls}

xpll {ports} sl_pll
{loads}

.ic v(xpll.vctrl)={vctrl} v(xpll.xlpf.mid)={mid} v(xpll.nband)={nband} v(xpll.pband)={pband}
.ic v(xpll.xbias.vgp)={vgp}
.save {probes}
.option klu rshunt=1e9
.tran 1p {tstop} 0 {maxstep}
.control
run
wrdata {wave} {probes}
.endc
.end
"""

BIAS_DECK = """\
* sl_bias operating point at {corner}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
xbias {ports} sl_bias
* the same shunt as the loop decks; without it the operating point at ff does not converge
.option rshunt=1e9
.control
op
echo "nband_v = $&v(nband)"
echo "pband_v = $&v(pband)"
echo "vgp_v = $&v(xbias.vgp)"
.endc
.end
"""


def subckt_ports(path, name):
    """Port list of subcircuit name in a netlist file."""
    text = open(path).read().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)", text)
    if not found:
        raise RuntimeError(f"{name} not found in {path}")
    return found.group(1).split()


def probes(whole):
    """Probes in NAMES order; the pruned event-driven top has no spine tap on phase 5, so p5 stands in."""
    return PROBES if whole else [("v(xpll.p5)" if probe == "v(t1_p5)" else probe) for probe in PROBES]


PRUNED_NODE = re.compile(r"^(p[1-7]|t[1-4]_p[1-7]|[a-z]+[0-9]*_p[1-7]|d[dpf][1-7])$")


def prune_phases(text, name):
    """Subcircuit text without the device lines that touch phases 1 to 7 (instances other than
    N, C and R lines are kept)."""
    kept, skipping = [], False
    for line in text.splitlines():
        if skipping and line.startswith("+"):
            continue
        skipping = False
        words = line.split("$")[0].split()
        if words and words[0][0] in "NnCcRr" and any(PRUNED_NODE.match(w.lower()) for w in words[1:]):
            skipping = True
            continue
        kept.append(line)
    text = "\n".join(kept) + "\n"
    return re.sub(r"(?im)^(\.subckt\s+)\S+", rf"\g<1>{name}", text, count=1).replace(
        ".ends sl_spine", f".ends {name}") if name != "sl_pll" else text


# The sampler's pins as gates only: its clock inverter (four fins a side) and the kit flop's D pin
# (three fins a side and about 0.13 fF of its own wiring).
SAMPLER_LOAD = """\
* sampler as its input load, because nothing of the loop listens to its bit
Nbbs_ckp vdd refb vdd vdd pmos_rvt l=20n nfin=4
Nbbs_ckn vss refb vss vss nmos_rvt l=20n nfin=4
Nbbs_dp vdd fbb vdd vdd pmos_rvt l=20n nfin=3
Nbbs_dn vss fbb vss vss nmos_rvt l=20n nfin=3
Cbbs_d fbb vss 0.13f
"""


def listeners_as_loads(top):
    """The top level with the sampler replaced by its input load and the prescaler left out, for a
    deck whose ring is an ideal source, so that the prescaler's load on its phase changes nothing."""
    top, sampler = re.subn(r"(?m)^xbbs\s+vdd\s+vss\s+refb\s+fbb\s+\S+\s+sl_bbs\s*\n", SAMPLER_LOAD, top)
    top, prescaler = re.subn(r"(?m)^xpresc\s[^\n]*\bsl_presc\s*\n", "", top)
    if sampler != 1 or prescaler != 1:
        raise RuntimeError("sl_pll's sampler or prescaler instance has an unexpected form")
    return top


def reference_source(edges, vdd):
    """PWL of a 50 % reference with 20 ps edges, rising at each time in edges (and falling between)."""
    points = [(0.0, 0.0)]
    for k, rise in enumerate(edges):
        period = (edges[k + 1] - rise) if k + 1 < len(edges) else (rise - edges[k - 1])
        fall = rise + period / 2
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def reference_edges(first, count, phase_at=None, phase_lead=0.0, freq_at=None, freq_step=0.0):
    """Rising-edge times of the pin source at period T_REF. From edge phase_at on every edge comes
    phase_lead earlier, and after edge freq_at the period is T_REF / (1 + freq_step)."""
    edges = [first]
    for k in range(1, count):
        period = T_REF if freq_at is None or k <= freq_at else T_REF / (1.0 + freq_step)
        edges.append(edges[-1] + period)
    edges = np.array(edges)
    if phase_at is not None:
        if freq_at is not None and freq_at < phase_at:
            raise ValueError("the phase step must come before the frequency step")
        edges[phase_at:] -= phase_lead
    return edges


def settle_cycles(model_errors, within, judged, cycles):
    """Cycles the settling run needs: judged cycles after the first from which every error of the
    model lies within `within` of its settled error (the mean of its last `judged`), at most
    `cycles`. Also returns that first cycle."""
    errors = np.asarray(model_errors, dtype=float)
    if errors.ndim != 1 or len(errors) != cycles or not np.all(np.isfinite(errors)):
        raise ValueError(f"the model's errors must be {cycles} finite values")
    if not 0 < judged <= cycles or not within > 0:
        raise ValueError("judged must lie in 1 to cycles and within must be positive")
    settled = float(np.mean(errors[cycles - judged:]))
    outside = np.flatnonzero(np.abs(errors - settled) > within)
    first = int(outside[-1]) + 1 if len(outside) else 0
    return min(cycles, first + judged), first


def state_before(t, vctrl, mid, fb_edges, at):
    """vctrl and the R-C1 node 0.4 of a reference period before the first feedback edge after `at`,
    where the pump is idle: the model's start for the cycles from that edge on."""
    fb = np.asarray(fb_edges, dtype=float)
    later = fb[fb > at]
    if not len(later):
        raise ValueError(f"no feedback edge after {at * 1e9:.3f} ns")
    when = float(later[0] - 0.4 * T_REF)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when * 1e9:.3f} ns lies outside the waveform")
    return {"vctrl": float(np.interp(when, t, vctrl)), "vc1": float(np.interp(when, t, mid)), "at": when}


def ramp_kicks(at, volts, bias, r, c1, c2):
    """Kicks at the supply ramp's end from the nodes read at T_KICK: vctrl and the R-C1 node taken
    back along their relaxation through R with the charge they share kept, nband and pband as read."""
    tau = r * c1 * c2 / (c1 + c2)
    apart = (at["vctrl"] - at["mid"]) * np.exp((T_KICK - T_RAMP) / tau)
    shared = (c2 * at["vctrl"] + c1 * at["mid"]) / (c1 + c2)
    return {"vctrl": shared + c1 / (c1 + c2) * apart - volts, "mid": shared - c2 / (c1 + c2) * apart - volts,
            "nband": at["nband"] - bias["nband"], "pband": at["pband"] - bias["pband"]}


def ring_start(t, ring_edges, vctrl, mid, release, curve):
    """Both filter nodes at a closed deck's release, the ring's frequency timed over its rising edges
    from T_RING to the release, and the open-loop curve's frequency at the deck's vctrl."""
    edges = np.asarray(ring_edges, dtype=float)
    edges = edges[(edges >= T_RING) & (edges < release)]
    if len(edges) < 8:
        raise RuntimeError(f"{len(edges)} ring edges between {T_RING * 1e9:.1f} ns and the release, 8 needed")
    v = float(np.interp(release, t, vctrl))
    return {"vctrl": v, "vc1": float(np.interp(release, t, mid)),
            "timed": (len(edges) - 1) / (edges[-1] - edges[0]), "on_curve": float(np.polyval(curve, v))}


def closed_curve(t, vctrl, ring_edges, t0, t1, curve):
    """The closed ring against its open-loop curve over t0 to t1: the frequency timed on its rising
    edges, the time-mean vctrl, and the curve's frequency there."""
    edges = np.asarray(ring_edges, dtype=float)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 16:
        raise RuntimeError(f"{len(edges)} ring edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns, 16 needed")
    inside = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(inside) < 2:
        raise RuntimeError("no vctrl samples inside the timed edges")
    times = np.concatenate(([edges[0]], t[inside], [edges[-1]]))
    volts = np.interp(times, t, vctrl)
    mean = float(np.sum(np.diff(times) * (volts[1:] + volts[:-1]) / 2) / (edges[-1] - edges[0]))
    timed = (len(edges) - 1) / (edges[-1] - edges[0])
    on_curve = float(np.polyval(curve, mean))
    return {"vctrl": mean, "timed": timed, "on_curve": on_curve, "offset_mhz": (timed - on_curve) / 1e6}


class StepStall(Exception):
    """ngspice stopped with 'Timestep too small', or wrote a waveform whose time repeats."""


class Bench:
    def __init__(self, args):
        self.root = os.getcwd()
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.rscale = float(os.environ["SIGNOFF_RSCALE"])
        self.cscale = float(os.environ["SIGNOFF_CSCALE"])
        self.dir = os.environ["SIGNOFF_DIR"]
        self.band = args.band if args.band is not None else BAND[self.corner]
        self.kicks = {"vctrl": 0.0, "mid": 0.0, "nband": 0.0, "pband": 0.0}
        self.whole = args.whole
        self.icp = ICP_NOMINAL
        self.log = open(os.path.join(self.dir, "loop_runs.log"), "a")
        self.cpu_total = 0.0
        self.pll_ports = subckt_ports(os.path.join(self.root, "analog", "sl_pll.sp"), "sl_pll")

    def note(self, text):
        print(text, flush=True)
        self.log.write(text + "\n")
        self.log.flush()

    # decks

    def controls(self, hold_release):
        lines, loads = [], []
        for port in self.pll_ports:
            if port in ("vdd", "vss", "ref") or port in OUTPUT_LOADS or re.fullmatch(r"t\d_p\d", port):
                continue
            level = self.level(port, hold_release)
            lines.append(f"v{port} {port}_s 0 {level}")
            lines.append(f"r{port} {port}_s {port} 1k")
            lines.append(f"cw{port} {port} 0 0.5f")
        for port, cap in OUTPUT_LOADS.items():
            if port in self.pll_ports:
                loads.append(f"c{port} {port} 0 {cap}")
        return "\n".join(lines), "\n".join(loads)

    def level(self, port, hold_release):
        ramp = "pwl(0 0 200p {vdd})"
        match = re.fullmatch(r"(band|icp)(\d)", port)
        if match:
            code = self.band if match.group(1) == "band" else self.icp
            return ramp if (code >> int(match.group(2))) & 1 else "0"
        if port == "divrst":
            return f"pwl(0 0 200p {{vdd}} {T_DIVRST:.6e} {{vdd}} {T_DIVRST + 20e-12:.6e} 0)"
        if port == "hold":
            if hold_release is None:
                return ramp
            return f"pwl(0 0 200p {{vdd}} {hold_release:.6e} {{vdd}} {hold_release + 20e-12:.6e} 0)"
        if port not in LEVELS:
            raise RuntimeError(f"sl_pll port {port} has no level in the loop bench")
        return ramp if LEVELS[port] else "0"

    def write_deck(self, name, volts, ref_edges, tstop, hold_release=None, extra="", netlist=None, top=None,
                   maxstep="4p", probes_used=None, kicks=None):
        """Deck whose filter nodes reach volts once the supply ramp has kicked them, with nband and
        pband at sl_bias's operating point."""
        kicks = kicks or self.kicks
        controls, loads = self.controls(hold_release)
        text = DECK.format(
            corner=self.corner, title=name, header=self.header, netlist=netlist or self.netlist,
            top=top or os.path.join(self.root, "analog", "sl_pll.sp"),
            extra=extra, reference=reference_source(ref_edges, self.vdd),
            controls=controls, ports=" ".join(self.pll_ports), loads=loads,
            vctrl=f"{volts - kicks['vctrl']:.6f}", mid=f"{volts - kicks['mid']:.6f}",
            nband=f"{self.nband - kicks['nband']:.6f}",
            pband=f"{self.pband - kicks['pband'] - self.vdd:.6f}", vgp=f"{self.vgp - self.vdd:.6f}",
            tstop=f"{tstop:.6e}",
            maxstep=maxstep, wave=f"{name}.txt", probes=" ".join(probes_used or probes(top is None)))
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def simulate(self, name, *args, steps=None, used=None, **kwargs):
        """used, a list, is left holding the steps from the one that ran on."""
        steps = steps or MAX_STEP[self.corner]
        for attempt, maxstep in enumerate(steps):
            try:
                if used is not None:
                    used[:] = steps[attempt:]
                return self.simulate_once(name, *args, maxstep=maxstep, **kwargs)
            except StepStall as stall:
                if attempt + 1 == len(steps):
                    raise RuntimeError(str(stall)) from None
                self.note(f"{stall}; run {name} again with the step capped at {steps[attempt + 1]}")

    def simulate_once(self, name, *args, names=NAMES, **kwargs):
        deck = self.write_deck(name, *args, **kwargs)
        logpath = os.path.join(self.dir, f"{name}.log")
        wall = time.time()
        with open(logpath, "w") as log:
            result = subprocess.run(["/usr/bin/time", "-f", "cpu_seconds %U %S", "ngspice", "-b", deck],
                                    cwd=self.dir, stdout=log, stderr=subprocess.STDOUT, check=False)
        text = open(logpath, errors="replace").read()
        used = re.findall(r"^cpu_seconds ([0-9.]+) ([0-9.]+)$", text, re.M)
        cpu = float(used[-1][0]) + float(used[-1][1]) if used else float("nan")
        self.cpu_total += cpu if np.isfinite(cpu) else 0.0
        if re.search(r"(?i)timestep too small", text):
            raise StepStall(f"ngspice run {name} stopped with 'Timestep too small' at a {kwargs['maxstep']} cap")
        bad = re.search(r"(?i)(aborted|error:|doAnalyses)", text)
        if result.returncode != 0 or bad or not used:
            why = bad.group(0) if bad else f"exit {result.returncode}"
            raise RuntimeError(f"ngspice run {name} failed ({why}); see {logpath}")
        try:
            wave = measure.load_wrdata(os.path.join(self.dir, f"{name}.txt"), names)
        except ValueError as refused:
            # a repeated time point at a coarse step is a stop of the run, as a stalled step is
            if "time does not increase" not in str(refused):
                raise
            raise StepStall(f"ngspice run {name} wrote a waveform the reader refuses at a {kwargs['maxstep']} "
                            f"cap ({refused})") from None
        self.note(f"cpu: run {name}, {cpu:.0f} s for {kwargs.get('tstop', args[2]) * 1e9:.1f} ns, "
                  f"{len(wave[0])} time points at a {kwargs['maxstep']} cap, wall {time.time() - wall:.0f} s")
        return wave, cpu

    def edges(self, wave, name, after=0.0):
        t, signals = wave
        found = measure.crossings(t, signals[name], self.vdd / 2, "rise")
        return found[found > after]

    # open loop

    def bias_point(self):
        deck = os.path.join(self.dir, "bias_op.sp")
        nodes = ["0" if port == "vss" else port for port in subckt_ports(self.netlist, "sl_bias")]
        with open(deck, "w") as handle:
            handle.write(BIAS_DECK.format(corner=self.corner, header=self.header, netlist=self.netlist,
                                          ports=" ".join(nodes)))
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, capture_output=True, text=True,
                                check=False)
        found = dict(re.findall(r"^(nband|pband|vgp)_v = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
        if result.returncode != 0 or set(found) != {"nband", "pband", "vgp"}:
            raise RuntimeError("the operating point of sl_bias alone failed; see bias_op.sp")
        self.nband, self.pband, self.vgp = float(found["nband"]), float(found["pband"]), float(found["vgp"])
        self.note(f"sl_bias operating point: nband {self.nband:.4f} V, pband {self.pband:.4f} V, the flat "
                  f"reference's gate vgp {self.vgp:.4f} V")

    def open_run(self, name, vctrl):
        """Ring frequency and the first retimed feedback edge with the PFD held, with both filter
        nodes at a given voltage. The frequency is also timed over each half of the window, so that a
        creep of the ring shows."""
        kicks = self.kick_run(vctrl, label=f"kick_{name}")
        wave, cpu = self.simulate(name, vctrl, reference_edges(1e-9, 3), OPEN_STOP, kicks=kicks)
        taps = self.edges(wave, "t4_p0", after=T_DIVRST)
        if len(taps) < 10:
            raise RuntimeError(f"the ring did not run in {name}")
        fb = self.edges(wave, "fb_r", after=T_FIRST)
        if len(fb) < 1:
            raise RuntimeError(f"no retimed feedback edge in {name}")
        t, signals = wave
        held = float(np.mean(signals["vctrl"][t > T_DIVRST]))
        half = len(taps) // 2
        early = half / (taps[half] - taps[0])
        late = (len(taps) - 1 - half) / (taps[-1] - taps[half])
        return {"freq": (len(taps) - 1) / (taps[-1] - taps[0]), "fb": float(fb[0]), "held": held,
                "creep": late - early, "cpu": cpu, "span": OPEN_STOP}

    def ramp_end(self, name, volts, kicks, **deck):
        """Both filter nodes at the supply ramp's end, and nband and pband just after it, in a short deck
        started with the given compensation.

        vctrl relaxes toward the R-C1 node through R with C2 from the ramp on, so the two are taken back
        from T_KICK to the ramp's end with that time constant, keeping the charge they share."""
        wave, _ = self.simulate(name, volts, reference_edges(1e-9, 3), T_KICK + 0.1e-9, probes_used=KICK_PROBES,
                                names=KICK_NAMES, kicks=kicks, **deck)
        t, signals = wave
        at = {node: float(np.interp(T_KICK, t, signals[node])) for node in KICK_NAMES}
        return ramp_kicks(at, volts, {"nband": self.nband, "pband": self.pband}, FILTER_R * self.rscale,
                          FILTER_C1 * self.cscale, FILTER_C2 * self.cscale)

    def kick_run(self, volts, label="kick", **deck):
        """Kicks of the supply ramp on both filter nodes and the band-leg filter caps, as compensation
        for the decks' initial conditions at volts.

        The kick on vctrl depends on where vctrl starts (-12 mV at 0.36 V and -19 mV at 0.40 V at tt),
        so a second deck started with the first compensation measures what is left, and that is added. nband and pband keep their kick, because the band-leg filter relaxes over
        tens of us and the ring's frequency follows them closely."""
        first = self.ramp_end(label, volts, dict.fromkeys(KICK_NAMES, 0.0), **deck)
        left = self.ramp_end(f"{label}_check", volts, first, **deck)
        kicks = {node: first[node] + left[node] for node in KICK_NAMES}
        self.note(f"supply-ramp kicks at {volts:.4f} V (runs {label} and {label}_check, at the ramp's end): "
                  + ", ".join(f"{node} {1e3 * kicks[node]:+.3f} mV ({1e3 * left[node]:+.3f} left after the "
                              f"first)" for node in KICK_NAMES))
        return kicks

    def lock_voltage(self):
        """Lock voltage of the filter from three open-loop runs around a guess.

        Every run starts with the supply ramp's kicks, measured at its own voltage, taken out of its
        initial conditions, so both filter nodes sit at the run's voltage from the ramp's end and
        nband and pband at their operating point. The ring's curve is fitted against the mean vctrl
        while timed, and the closed runs start both filter nodes at the lock voltage."""
        target = N_DIV * F_REF
        guess = V_GUESS[self.corner]
        for attempt in range(5):
            points = [guess - 0.02, guess, guess + 0.02]
            with concurrent.futures.ThreadPoolExecutor(3) as pool:
                runs = list(pool.map(lambda item: self.open_run(f"open{attempt}_{item[0]}", item[1]),
                                     enumerate(points)))
            freqs = [run["freq"] for run in runs]
            held = [run["held"] for run in runs]
            for volts, run in zip(points, runs):
                self.note(f"open loop: band {self.band}, filter started at {volts:.4f} V, {run['held']:.5f} V "
                          f"held, {run['freq'] / 1e9:.5f} GHz, second half less first {run['creep'] / 1e6:+.3f} "
                          f"MHz, first retimed edge {run['fb'] * 1e9:.4f} ns")
            slope = (freqs[2] - freqs[0]) / (held[2] - held[0])
            if slope <= 0 or held[2] <= held[0]:
                raise RuntimeError("the ring's frequency does not rise with vctrl")
            fit = np.polyfit(held, freqs, 2)
            roots = np.roots(fit - np.array([0, 0, target]))
            real = [r.real for r in roots if abs(r.imag) < 1e-12]
            volts = min(real, key=lambda r: abs(r - guess)) if real else guess + (target - freqs[1]) / slope
            if abs(volts - guess) <= 0.025:
                self.open_middle = f"open{attempt}_1"
                self.curve = fit
                self.curve_points = (held, freqs)
                self.kvco = float(np.polyval(np.polyder(fit), volts))
                self.first_fb = float(np.polyval(np.polyfit(held, [run["fb"] for run in runs], 2), volts))
                gain, offset = np.polyfit(points, held, 1)
                self.vstart = float((volts - offset) / gain)
                return volts
            if volts < WINDOW[0] - 0.05 and self.band > 0:
                self.band -= 1
                self.note(f"lock voltage {volts:.3f} V lies below the window: band {self.band}")
            elif volts > WINDOW[1] + 0.05 and self.band < 7:
                self.band += 1
                self.note(f"lock voltage {volts:.3f} V lies above the window: band {self.band}")
            else:
                guess = float(np.clip(volts, 0.1, self.vdd - 0.1))
        raise RuntimeError(f"lock voltage did not converge (last estimate {guess:.3f} V)")

    # event-driven deck

    def event_netlist(self):
        """Cells without the ring and dividers, their event-driven stand-ins, and a top level pruned to
        what the loop can see.

        The stand-in drives every ring phase from an ideal edge, so the spine trunks and dummies of
        phases 1 to 7 no longer load or feed anything the loop measures, and they are left out of
        this run. The divider takes phase 5 straight from the stand-in, with the first spine
        segment's delay added to its own."""
        text = open(self.netlist).read()
        for name in ("sl_vco", "sl_div2", "sl_div68", "sl_presc"):
            text, count = re.subn(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", "", text)
            if count != 1:
                raise RuntimeError(f"{name} not found once in the netlist")
        spine = re.search(r"(?ims)^\.subckt\s+sl_spine\b.*?^\.ends\b[^\n]*\n", text)
        if not spine:
            raise RuntimeError("sl_spine not found in the netlist")
        text += "\n" + prune_phases(spine.group(0), "sl_spine_p0") + "\n"
        cells = os.path.join(self.dir, "cells_event_ring.spice")
        with open(cells, "w") as handle:
            handle.write(text)

        top = open(os.path.join(self.root, "analog", "sl_pll.sp")).read()
        top = re.sub(r"(?m)^(xspine\b(?:.*\n\+.*)*?\s)sl_spine\s*$", r"\1sl_spine_p0", top)
        top = re.sub(r"(?m)^(xdiv2\s+\S+\s+\S+\s+)t1_p5\b", r"\1p5", top)
        if "sl_spine_p0" not in top or not re.search(r"(?m)^xdiv2\s+\S+\s+\S+\s+p5\b", top):
            raise RuntimeError("sl_pll's spine or divider instance has an unexpected form")
        top = listeners_as_loads(prune_phases(top, "sl_pll"))
        top_path = os.path.join(self.dir, "sl_pll_event_ring.sp")
        with open(top_path, "w") as handle:
            handle.write(top)

        stand_in = os.path.join(self.dir, "event_blocks.spice")
        tap1 = self.spine_tap1_delay()
        with open(stand_in, "w") as handle:
            handle.write(event_blocks.ring_text(self.corner, self.band, self.vdd, self.curve, self.vlock,
                                                RING_EDGE, phases=(0, 5)))
            handle.write(event_blocks.divider_text(self.corner, self.vdd, N_DIV // 2, DIVIDER_DELAY + tap1,
                                                   DIVIDER_DELAY, RING_EDGE))
        self.note(f"event-driven deck: ring at {self.vlock:.4f} V +-80 mV from the open-loop fit, dividers "
                  f"with {DIVIDER_DELAY * 1e12:.0f} ps clock-to-output and {tap1 * 1e12:.1f} ps of first spine "
                  f"segment; spine trunk and dummies of phase 0 only, ring phases 0 and 5 (divider) driven; "
                  f"the sampler as its input load and no prescaler")
        return cells, f".include {stand_in}", top_path

    # runs

    def aimed_reference(self, first_fb, count, aim_ps, **steps):
        """Pin edges whose first compared edge after the release lies aim_ps before first_fb, with the
        steps of reference_edges counted from that edge."""
        first = first_fb - aim_ps * 1e-12 - self.ref_delay
        while first - T_REF > 0.6e-9:
            first -= T_REF
        plain = reference_edges(first, count)
        index = int(np.argmin(np.abs(plain + self.ref_delay - (first_fb - aim_ps * 1e-12))))
        if "phase_at" in steps:
            steps["phase_at"] += index
        if "freq_at" in steps:
            steps["freq_at"] += index
        return reference_edges(first, count, **steps), index

    def settling_deck(self, name, cycles, netlist=None, extra="", top=None, first_fb=None, steps=None,
                      kicks=None, stop=None, used=None):
        """The settling run from START_ERROR_PS, `cycles` reference cycles after the release, or up to
        `stop` after the release for the deck's start alone."""
        edges, index = self.aimed_reference(first_fb, CYCLES + 8, START_ERROR_PS)
        release = edges[index] + self.ref_delay - 0.4 * T_REF
        tstop = release + (stop if stop is not None else (cycles + 0.5) * T_REF)
        wave, cpu = self.simulate(name, self.vstart, edges, tstop, hold_release=release,
                                  netlist=netlist, extra=extra, top=top, steps=steps, kicks=kicks, used=used)
        return {"wave": wave, "cpu": cpu, "release": release, "tstop": tstop, "cycles": cycles}

    def whole_run(self, name, aim_ps):
        """The whole loop on transistors from the lock point: LOCKED cycles, a reference phase step of
        PHASE_STEP_PS, PHASE_CYCLES cycles, a FREQ_STEP frequency step and FREQ_CYCLES cycles."""
        count = LOCKED + PHASE_CYCLES + FREQ_CYCLES + 8
        edges, index = self.aimed_reference(self.first_fb, count, aim_ps, phase_at=LOCKED,
                                            phase_lead=PHASE_STEP_PS * 1e-12, freq_at=LOCKED + PHASE_CYCLES,
                                            freq_step=FREQ_STEP)
        release = edges[index] + self.ref_delay - 0.4 * T_REF
        tstop = edges[index + LOCKED + PHASE_CYCLES + FREQ_CYCLES] + self.ref_delay + 0.6 * T_REF
        wave, cpu = self.simulate(name, self.vstart, edges, tstop, hold_release=release)
        return {"wave": wave, "cpu": cpu, "release": release, "tstop": tstop}

    def reference_delay(self):
        """Pin-to-ref_r delay and the width of ref_r's pulse, which the replica ends by resetting
        itself, from the middle deck of the accepted open-loop round."""
        wave = measure.load_wrdata(os.path.join(self.dir, f"{self.open_middle}.txt"), NAMES)
        pin = self.edges(wave, "ref", after=0.5e-9)
        out = self.edges(wave, "ref_r", after=0.5e-9)
        self.ref_delay = float(np.median(measure.pair_errors(pin[:2], out)[:2]))
        t, signals = wave
        falls = measure.crossings(t, signals["ref_r"], self.vdd / 2, "fall")
        widths = [falls[falls > rise][0] - rise for rise in out if np.any(falls > rise)]
        if not widths:
            raise RuntimeError(f"ref_r has no falling edge in {self.open_middle}")
        self.ref_width = float(np.median(widths))
        self.note(f"reference path delay, pin to ref_r: {self.ref_delay * 1e12:.2f} ps; ref_r pulse "
                  f"{self.ref_width * 1e12:.1f} ps")

    def errors(self, run, count):
        ref_r = self.edges(run["wave"], "ref_r", after=run["release"])
        fb_r = self.edges(run["wave"], "fb_r", after=run["release"] - 0.1 * T_REF)
        errors = measure.pair_errors(ref_r[:count], fb_r)
        if len(errors) < count or not np.all(np.isfinite(errors[:count])):
            raise RuntimeError(f"only {np.sum(np.isfinite(errors))} compared edges where {count} are needed")
        return errors[:count], ref_r[:count]

    def vctrl_at(self, run, times):
        t, signals = run["wave"]
        return np.interp(times, t, signals["vctrl"])

    # model

    def fit(self, name, parts, *options):
        """Parameters from model/fit.py in a folder of this run."""
        folder = os.path.join(self.dir, name)
        command = [sys.executable, os.path.join(self.root, "model", "fit.py"), "--corner", self.corner,
                   "--out", folder, "--parts", parts, "--jobs", "2", *options]
        result = subprocess.run(command, cwd=self.root, capture_output=True, text=True, check=False)
        with open(os.path.join(self.dir, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        path = os.path.join(folder, "params.json")
        if result.returncode != 0 or not os.path.isfile(path):
            raise RuntimeError(f"the fits {parts} failed; see {name}.log")
        return json.load(open(path))

    def calibration_code(self, band):
        """Pump code by the calibration rule: the band counted over 128 cycles at vlo and vhi on its curve,
        icp = 2 N k / span, as the logic sets it on a part at this corner."""
        params = self.fit(f"fit_band{band}", "ring,bias,pump", "--bands", str(band))
        ring = loopcalc.Ring(params, bands=[band])
        vlo, vhi = params["bias"]["vlo"], params["bias"]["vhi"]
        low, high = ring.frequency(band, vlo), ring.frequency(band, vhi)
        span = loopcalc.count(high) - loopcalc.count(low)
        code = loopcalc.icp_code(N_DIV, span)
        self.note(f"calibration rule at band {band} (runs ring_b{band}, bias, pump_dc): {low / 1e9:.4f} GHz at vlo "
                  f"{vlo:.4f} V, {high / 1e9:.4f} GHz at vhi {vhi:.4f} V, span {span} counts of 128 cycles, icp = 2 x "
                  f"{N_DIV} x {loopcalc.K_GAIN} / {span} = {code}")
        return code

    def model_params(self):
        """Model parameters for this loop: the band curve of the open-loop runs, and the pump, the PFD,
        the charge through both at the lock voltage and the path delays at the loop's code."""
        wall = time.time()
        params = self.fit("fit", "pump,pfd,delays,charge", "--code", str(self.icp), "--volts", f"{self.vlock:.6f}",
                          "--ref-width", f"{self.ref_width:.4e}")
        params["ring"] = {"bands": {str(self.band): {"v": [float(v) for v in self.curve_points[0]],
                                                     "f": [float(f) for f in self.curve_points[1]]}}}
        params["n"] = N_DIV
        path = os.path.join(self.dir, "model_params.json")
        with open(path, "w") as handle:
            json.dump(params, handle, indent=1)
        self.note(f"fits for the model: pump, PFD, charge through both and delays at code {self.icp} in "
                  f"{time.time() - wall:.0f} s wall; the ring's band curve from the open-loop runs")
        return path

    def start_state(self, run, name):
        """The deck's state at the release, from which the model starts.

        The model starts from the deck's vctrl and R-C1 node, and so with the open-loop curve's
        frequency there. Before the release a closed deck is the open-loop deck at its start voltage,
        whose curve was timed over 30 cycles of three decks, so the curve is the better figure of the
        two. The ring's own edges over the 10 or so cycles before the release are printed against it
        as a check. At ff their interpolated times scatter by about 0.5 ps at a 3 ps step, which is
        0.3 to 0.5 MHz over that span, and the event-driven stand-in's edges fall on the simulator's
        time points."""
        t, signals = run["wave"]
        start = ring_start(t, self.edges(run["wave"], "t4_p0"), signals["vctrl"], signals["mid"], run["release"],
                           self.curve)
        target = N_DIV * F_REF
        start["deck_mhz"] = (start["timed"] - target) / 1e6
        start["model_mhz"] = (start["on_curve"] - target) / 1e6
        self.note(f"run {name}: at the release vctrl {start['vctrl']:.5f} V, R-C1 node {start['vc1']:.5f} V; start "
                  f"frequency error {start['deck_mhz']:+.3f} MHz from the ring's edges after {T_RING * 1e9:.1f} ns, "
                  f"{start['model_mhz']:+.3f} MHz on the model's curve at that vctrl, where the model starts "
                  f"({start['deck_mhz'] - start['model_mhz']:+.3f} MHz apart)")
        return start

    def model_run(self, params, start_error, cycles, step_cycle=None, start=None):
        import run_model  # noqa: E402
        vctrl, vc1 = (start["vctrl"], start["vc1"]) if start else (self.vlock, self.vlock)
        return run_model.run_model(params, band=self.band, icp=self.icp, n=N_DIV, vctrl=vctrl,
                                   vc1=vc1, start_error=float(start_error), cycles=cycles,
                                   freq_step=FREQ_STEP if step_cycle is not None else 0.0,
                                   step_cycle=step_cycle or 0, run_dir=os.path.join(self.dir, "model"))

    # whole bench

    def run(self):
        settling = "whole deck" if self.whole else "event-driven ring and dividers"
        self.note(f"loop bench at {self.corner}: schematic, N {N_DIV}, max step {MAX_STEP[self.corner][0]} "
                  f"({MAX_STEP[self.corner][1]} for a run that stops), event-driven deck "
                  f"{EVENT_STEP[self.corner][0]} ({EVENT_STEP[self.corner][1]}); runs fixed by corner: the settling run "
                  f"({settling}, up to {CYCLES} cycles from {START_ERROR_PS:.0f} ps) and the whole-transistor "
                  f"run from the lock point ({LOCKED} locked cycles, a {PHASE_STEP_PS:.0f} ps phase step, "
                  f"{PHASE_CYCLES} cycles, a {FREQ_STEP * 100:.0f} % frequency step, {FREQ_CYCLES} cycles)")
        self.bias_point()
        preset = self.band
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            searched = pool.submit(self.lock_voltage)
            calibrated = pool.submit(self.calibration_code, preset)
            self.vlock = searched.result()
            self.icp = calibrated.result()
        if self.band != preset:
            self.icp = self.calibration_code(self.band)
        # the closed runs' own kicks, at their start and with the pump's code
        self.kicks = self.kick_run(self.vstart)
        self.note(f"lock voltage {self.vlock:.4f} V in band {self.band} (open-loop interpolation against the "
                  f"mean vctrl while timed), Kvco {self.kvco / 1e9:.3f} GHz/V, icp {self.icp} by the calibration "
                  f"rule; first retimed edge at the lock voltage {self.first_fb * 1e9:.4f} ns "
                  f"(interpolated); closed runs start with both filter nodes at {self.vstart:.4f} V")
        if not WINDOW[0] <= self.vlock <= WINDOW[1]:
            self.note(f"lock voltage lies outside the control window {WINDOW}")
        self.reference_delay()

        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            fitted = pool.submit(self.model_params)
            prepared = None if self.whole else pool.submit(self.event_start)
            params = fitted.result()
            event = prepared.result() if prepared else None
        aim = self.model_first(params)
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            whole = pool.submit(self.whole_run, "whole", aim * 1e12)
            settle = pool.submit(self.settling, params, event)
            whole, settle = whole.result(), settle.result()
        self.report(settle, whole, params)

    def model_first(self, params):
        """The model from the settling run's intended start, before any closed deck: a start that
        leaves more than MODEL_START_PP_PS over the judged cycles is wrong, and the decks are not
        run. Its settled error is where the whole-transistor run starts."""
        predicted = self.model_run(params, START_ERROR_PS * 1e-12, CYCLES)
        spread = measure.lock_pp_ps(predicted.error, JUDGED)
        settled = float(np.mean(predicted.error[CYCLES - JUDGED:]))
        self.note(f"model from the intended start ({START_ERROR_PS:.1f} ps): {spread:.3f} ps peak-to-peak "
                  f"and {settled * 1e12:.3f} ps settled over the last {JUDGED} of {CYCLES} cycles; the "
                  f"whole-transistor run starts at that settled error")
        if not spread <= MODEL_START_PP_PS:
            raise RuntimeError(f"the model from the intended start leaves {spread:.3f} ps over the judged "
                               f"cycles, more than {MODEL_START_PP_PS} ps")
        return settled

    def spine_tap1_delay(self):
        """Ring phase 5 to its spine tap 1, from the middle deck of the accepted open-loop round
        (interpolated rising edges)."""
        wave = measure.load_wrdata(os.path.join(self.dir, f"{self.open_middle}.txt"), NAMES)
        ring = self.edges(wave, "p5", after=T_DIVRST)
        tap = self.edges(wave, "t1_p5", after=T_DIVRST)
        delays = [tap[tap > edge][0] - edge for edge in ring[:-2] if np.any(tap > edge)]
        if len(delays) < 4:
            raise RuntimeError(f"phase 5 and its first tap have too few edges in {self.open_middle}")
        return float(np.median(delays))

    def event_start(self):
        """The event-driven deck, its kicks and first retimed edge, and the settling run's start on it
        (run settle_event_start, up to the second compared edge, because the pairing of edges needs two)."""
        netlist, extra, top = self.event_netlist()
        steps = list(EVENT_STEP[self.corner])
        kicks = self.kick_run(self.vstart, label="kick_event", netlist=netlist, extra=extra, top=top,
                              steps=tuple(steps))
        wave, _ = self.simulate("open_event", self.vstart, reference_edges(1e-9, 3), OPEN_STOP,
                                netlist=netlist, extra=extra, top=top, steps=tuple(steps), used=steps,
                                kicks=kicks)
        fb = self.edges(wave, "fb_r", after=T_FIRST)
        if len(fb) < 1:
            raise RuntimeError("no retimed feedback edge in open_event")
        self.note(f"event-driven ring: first retimed edge {fb[0] * 1e9:.4f} ns at the lock voltage")
        # a deck that needed the second step in the open run takes it from the start
        deck = {"netlist": netlist, "extra": extra, "top": top, "first_fb": float(fb[0]), "kicks": kicks}
        start = self.settling_deck("settle_event_start", 0, stop=1.7 * T_REF, steps=tuple(steps), used=steps,
                                   **deck)
        deck["steps"] = tuple(steps)
        return deck, start

    def settling(self, params, event):
        """The settling run: the whole deck for CYCLES cycles, or the event-driven deck for as many
        cycles as the model from that deck's own start needs to settle."""
        if event is None:
            return self.settling_deck("settle", CYCLES, first_fb=self.first_fb)
        deck, start_run = event
        errors, _ = self.errors(start_run, 2)
        start = self.start_state(start_run, "settle_event_start")
        predicted = self.model_run(params, errors[0], CYCLES, start=start)
        cycles, first = settle_cycles(predicted.error, SETTLED_WITHIN_PS * 1e-12, JUDGED, CYCLES)
        self.note(f"model from the start of run settle_event_start ({errors[0] * 1e12:.2f} ps): within "
                  f"{SETTLED_WITHIN_PS} ps of its settled error from cycle {first} on, so run settle_event "
                  f"makes {cycles} cycles, the last {JUDGED} judged")
        return self.settling_deck("settle_event", cycles, **deck)

    def report(self, settle, whole, params):
        import compare  # noqa: E402

        # settling run: lock
        settle_name = "settle" if self.whole else "settle_event"
        cycles = settle["cycles"]
        errors, _ = self.errors(settle, cycles)
        first = cycles - JUDGED
        lock_pp = measure.lock_pp_ps(errors, JUDGED)
        settled = float(np.mean(errors[first:cycles]))
        drift = measure.drift_ps_per_cycle(errors, JUDGED)
        settle_start = self.start_state(settle, settle_name)
        model_settle = self.model_run(params, errors[0], cycles, start=settle_start)
        model_settled = float(np.mean(model_settle.error[first:cycles]))
        agree_settle = compare.agree_pct(model_settle.error, errors)
        self.note(f"run {settle_name}: errors " + " ".join(f"{e * 1e12:.2f}" for e in errors))
        self.note(f"model {settle_name}: errors " + " ".join(f"{e * 1e12:.2f}" for e in model_settle.error))
        self.note(f"settled error at the PFD over the last {JUDGED} of {cycles} cycles: transistors "
                  f"{settled * 1e12:.3f} ps (run {settle_name}), model {model_settled * 1e12:.3f} ps from the "
                  f"same start; drift of the run's error {drift:+.4f} ps a cycle; model against the run "
                  f"{agree_settle:.1f} % of its peak")
        whole_settle = None
        if self.whole:
            t, signals = settle["wave"]
            pin = self.edges(settle["wave"], "ref", after=settle["release"] - 0.05e-9)
            tap = self.edges(settle["wave"], "t4_p0", after=settle["release"] - T_REF)
            t0 = pin[first]
            t1 = t0 + JUDGED * T_REF
            whole_settle = {"spe": measure.spe_ps(pin[:cycles], tap, JUDGED),
                            "power": measure.power_mw(t, signals["i_vdd"], self.vdd, t0, t1),
                            "spur": measure.spur_dbc(t, signals["t4_p0"], F_REF, N_DIV * F_REF, t0, t1)}

        # whole-transistor run: locked cycles, phase step, frequency step
        total = LOCKED + PHASE_CYCLES + FREQ_CYCLES + 1
        w_errors, w_ref = self.errors(whole, total)
        wave = whole["wave"]
        t, signals = wave
        pin = self.edges(wave, "ref", after=whole["release"] - 0.05e-9)
        tap = self.edges(wave, "t4_p0", after=whole["release"] - T_REF)
        fb = self.edges(wave, "fb_r", after=whole["release"])
        whole_start = self.start_state(whole, "whole")
        locked = w_errors[:LOCKED]
        locked_mean = float(np.mean(locked))
        spe = measure.spe_ps(pin[:LOCKED], tap, LOCKED)
        t0 = pin[0]
        t1 = t0 + LOCKED * T_REF
        on_curve = closed_curve(t, signals["vctrl"], tap, t0, t1, self.curve)
        power = measure.power_mw(t, signals["i_vdd"], self.vdd, t0, t1)
        spur = measure.spur_dbc(t, signals["t4_p0"], F_REF, N_DIV * F_REF, t0, t1)
        self.note("run whole: errors " + " ".join(f"{e * 1e12:.2f}" for e in w_errors))
        model_locked = self.model_run(params, w_errors[0], LOCKED, start=whole_start)
        self.note("model whole, from the release: errors " + " ".join(f"{e * 1e12:.2f}" for e in model_locked.error))
        self.note(f"run whole: locked cycles {locked_mean * 1e12:.3f} ps mean and {np.ptp(locked) * 1e12:.3f} ps "
                  f"peak-to-peak at the PFD; closed ring {on_curve['timed'] / 1e9:.5f} GHz at the mean vctrl "
                  f"{on_curve['vctrl'] * 1e3:.2f} mV, where the open-loop curve gives "
                  f"{on_curve['on_curve'] / 1e9:.5f} GHz ({on_curve['offset_mhz']:+.3f} MHz)")

        step = LOCKED
        count, fraction = measure.count_err(tap, pin, N_DIV, step, step + CORRECTED)
        correction = measure.correction_pct(w_errors, step, CORRECTED, locked_mean)
        phase_start = state_before(t, signals["vctrl"], signals["mid"], fb, w_ref[step] - 0.25 * T_REF)
        model_phase = self.model_run(params, w_errors[step], PHASE_CYCLES + 1, start=phase_start)
        agree_phase = compare.agree_pct(model_phase.error, w_errors[step:step + PHASE_CYCLES + 1])
        self.note("model whole, from the phase step: errors " + " ".join(f"{e * 1e12:.2f}" for e in model_phase.error))

        jump = LOCKED + PHASE_CYCLES
        freq_start = state_before(t, signals["vctrl"], signals["mid"], fb, w_ref[jump] - 0.25 * T_REF)
        model_freq = self.model_run(params, w_errors[jump], FREQ_CYCLES + 1, step_cycle=0, start=freq_start)
        # vctrl half a period after each reference edge, where the pump's pulses are over
        v_step = self.vctrl_at(whole, w_ref[jump:jump + FREQ_CYCLES + 1] + T_REF / 2)
        agree_freq = compare.frequency_step_pct(model_freq.vctrl_mid, v_step, 0)
        self.note("run whole: vctrl change after the frequency step (mV) "
                  + " ".join(f"{1e3 * (v - v_step[0]):.3f}" for v in v_step))
        self.note("model whole, from the frequency step: vctrl change (mV) "
                  + " ".join(f"{1e3 * (v - model_freq.vctrl_mid[0]):.3f}" for v in model_freq.vctrl_mid))

        settle_kind = ("schematic, whole loop on transistors" if self.whole else
                       "schematic, ring, divide-by-2 and divide-by-6/8 event-driven, fitted at this corner, the "
                       "sampler as its input load and the prescaler left out; everything else on transistors")
        whole_kind = "schematic, whole loop on transistors, started at the lock point"
        self.note(f"figures: lock_pp_ps from run {settle_name} ({settle_kind}), its last {JUDGED} of {cycles} cycles")
        self.note(f"figures: spe_ps, closed_curve_mhz, power_mw and spur_dbc from run whole ({whole_kind}), its "
                  f"{LOCKED} locked cycles")
        self.note(f"figures: count_err, correction_pct and agree_phase_pct from run whole, the {PHASE_CYCLES} "
                  f"cycles after its {PHASE_STEP_PS:.0f} ps reference phase step, against the model from the "
                  f"deck's state at the step")
        self.note(f"figures: agree_freq_pct from run whole, the {FREQ_CYCLES} cycles after its "
                  f"{FREQ_STEP * 100:.0f} % reference frequency step, against the model from the deck's state "
                  f"at the step")
        if whole_settle:
            self.note(f"figures: settle_spe_ps, settle_power_mw and settle_spur_dbc from run settle, its last "
                      f"{JUDGED} of {CYCLES} cycles")
        self.note(f"cpu: bench total {self.cpu_total:.0f} s of ngspice")
        print(f"lock_pp_ps = {lock_pp:.3f}")
        print(f"count_err = {count}")
        print(f"count_frac = {fraction:.4f}")
        print(f"correction_pct = {correction:.1f}")
        print(f"spe_ps = {spe:.3f}")
        print(f"agree_phase_pct = {agree_phase:.1f}")
        print(f"agree_freq_pct = {agree_freq:.1f}")
        print(f"power_mw = {power:.3f}")
        print(f"spur_dbc = {spur:.2f}")
        print(f"closed_curve_mhz = {on_curve['offset_mhz']:.3f}")
        print(f"settle_cycles = {cycles}")
        print(f"start_err_ps = {(errors[0] - settled) * 1e12:.2f}")
        print(f"drift_ps_cycle = {drift:.4f}")
        print(f"agree_settle_pct = {agree_settle:.1f}")
        print(f"start_freq_mhz = {settle_start['deck_mhz']:.3f}")
        print(f"start_freq_model_mhz = {settle_start['model_mhz']:.3f}")
        print(f"whole_start_freq_mhz = {whole_start['deck_mhz']:.3f}")
        print(f"whole_start_freq_model_mhz = {whole_start['model_mhz']:.3f}")
        print(f"settled_err_ps = {settled * 1e12:.2f}")
        print(f"model_settled_err_ps = {model_settled * 1e12:.2f}")
        print(f"locked_err_ps = {locked_mean * 1e12:.2f}")
        print(f"locked_pp_ps = {np.ptp(locked) * 1e12:.3f}")
        if whole_settle:
            print(f"settle_spe_ps = {whole_settle['spe']:.3f}")
            print(f"settle_power_mw = {whole_settle['power']:.3f}")
            print(f"settle_spur_dbc = {whole_settle['spur']:.2f}")
        print(f"vlock_mv = {1e3 * self.vlock:.2f}")
        print(f"icp_code = {self.icp}")
        print(f"ngspice_cpu_s = {self.cpu_total:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code (default: the corner's preset)")
    parser.add_argument("--whole", action="store_true",
                        help="settling run on the whole deck for all 60 cycles (make loop)")
    args = parser.parse_args()
    try:
        Bench(args).run()
    except (RuntimeError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
