#!/usr/bin/env python3
"""Loop bench: finds the lock voltage open-loop, then runs the whole loop closed at 4.0 GHz."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
N_DIV = 16
ICP_NOMINAL = 37
KVCO_NOMINAL = 1.7e9
CYCLES = 60
JUDGED = 20
START_ERROR_PS = 5.0
T_DIVRST = 6e-9
T_FIRST = 12e-9
OPEN_REF_DELAY = 1e-9
# Largest time step: the dynamic dividers at the cold fast corner stall trap integration at 3 ps.
MAX_STEP = {"tt": "4p", "ss": "4p", "ff": "2p"}
WINDOW = (0.20, 0.50)

# preset band per corner, from the oscillator bench
BAND = {"tt": 3, "ss": 3, "ff": 4}
V_GUESS = {"tt": 0.36, "ss": 0.26, "ff": 0.38}

PROBES = ["v(ref)", "v(xpll.ref_r)", "v(xpll.fb_r)", "v(t4_p0)", "i(vdd)", "v(xpll.vctrl)"]
NAMES = ["ref", "ref_r", "fb_r", "t4_p0", "i_vdd", "vctrl"]

DECK = """\
* Scilane loop at {corner}: {title}
.include {header}
.include {netlist}
.include {root}/analog/sl_pll.sp
{extra}
* Supply ramp from 0 V. The band-leg filter caps start at their operating point, found first on sl_bias
* alone, because they take far longer than one run to charge. The pband cap hangs from vdd, so its start
* value is taken below 0 V by the supply it will ride up on.
vdd vdd 0 pwl(0 0 200p {{vdd}})
vss vss 0 0

* reference pin: 20 ps edges through 100 ohm
vrefsrc refsrc 0 pulse(0 {{vdd}} {td} 20p 20p {thigh} {tref})
rref refsrc ref 100

* sequencer levels through 1 kohm
ven en_s 0 pwl(0 0 200p {{vdd}})
vfast fast_s 0 0
vdivrst divrst_s 0 pwl(0 0 200p {{vdd}} {tdivrst} {{vdd}} {tdivrst_end} 0)
vhold hold_s 0 {hold}
vpre pre_s 0 0
vhi hi_s 0 0
vnsel nsel_s 0 pwl(0 0 200p {{vdd}})
{codes}
ren en_s en 1k
rfast fast_s fast 1k
rdivrst divrst_s divrst 1k
rhold hold_s hold 1k
rpre pre_s pre 1k
rhi hi_s hi 1k
rnsel nsel_s nsel 1k

xpll vdd vss ref en fast band2 band1 band0 nsel icp5 icp4 icp3 icp2 icp1 icp0 pre hi hold divrst
+ presc_q bbs_q ref_logic
+ t1_p0 t1_p1 t1_p2 t1_p3 t1_p4 t1_p5 t1_p6 t1_p7 t2_p0 t2_p1 t2_p2 t2_p3 t2_p4 t2_p5 t2_p6 t2_p7
+ t3_p0 t3_p1 t3_p2 t3_p3 t3_p4 t3_p5 t3_p6 t3_p7 t4_p0 t4_p1 t4_p2 t4_p3 t4_p4 t4_p5 t4_p6 t4_p7 sl_pll
cpresc presc_q 0 1f
cbbs bbs_q 0 1f
creflogic ref_logic 0 2f
cwref ref 0 0.5f
cwen en 0 0.5f
cwfast fast 0 0.5f
cwdivrst divrst 0 0.5f
cwhold hold 0 0.5f
cwpre pre 0 0.5f
cwhi hi 0 0.5f
cwnsel nsel 0 0.5f
{code_wires}

.ic v(xpll.vctrl)={vctrl} v(xpll.xlpf.mid)={vctrl} v(xpll.nband)={nband} v(xpll.pband)={pband}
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
xbias vdd 0 en fast nbias pbias nband pband vlo vhi sl_bias
.control
op
echo "nband_v = $&v(nband)"
echo "pband_v = $&v(pband)"
.endc
.end
"""


def code_sources(band, icp):
    lines = []
    for bit in range(3):
        level = "pwl(0 0 200p {vdd})" if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band{bit}_s 0 {level}")
        lines.append(f"rband{bit} band{bit}_s band{bit} 1k")
    for bit in range(6):
        level = "pwl(0 0 200p {vdd})" if (icp >> bit) & 1 else "0"
        lines.append(f"vicp{bit} icp{bit}_s 0 {level}")
        lines.append(f"ricp{bit} icp{bit}_s icp{bit} 1k")
    return "\n".join(lines)


def code_wires():
    names = [f"band{bit}" for bit in range(3)] + [f"icp{bit}" for bit in range(6)]
    return "\n".join(f"cw{name} {name} 0 0.5f" for name in names)


class Bench:
    def __init__(self, args):
        self.root = os.getcwd()
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.dir = os.environ["SIGNOFF_DIR"]
        self.band = args.band if args.band is not None else BAND[self.corner]
        self.icp = ICP_NOMINAL
        self.extra = ""
        self.behavioural = args.behavioural
        self.log = open(os.path.join(self.dir, "loop_runs.log"), "a")

    def without_ring(self, netlist):
        text = open(netlist).read()
        text, count = re.subn(r"(?ims)^\.subckt\s+sl_vco\b.*?^\.ends\b[^\n]*\n", "", text)
        if count != 1:
            raise RuntimeError("sl_vco not found once in the netlist")
        path = os.path.join(self.dir, "cells_fitted_ring.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def max_step(self):
        # The closed run with the fitted ring stopped with "Timestep too small" at 4 ps at tt.
        return "2p" if self.extra else MAX_STEP[self.corner]

    def use_fitted_ring(self):
        f0, kv, k2, v0 = self.fit
        self.netlist = self.without_ring(self.netlist)
        self.extra = "\n".join([
            f".include {self.root}/benches/behav/osc_fit.sp",
            f".param fit_f0={f0:.6e} fit_kv={kv:.6e} fit_k2={k2:.6e} fit_v0={v0:.6f}"])
        self.note(f"fitted ring from the open-loop runs: {f0 / 1e9:.5f} GHz at {v0:.4f} V, "
                  f"{kv / 1e9:.4f} GHz/V, {k2 / 1e9:.3f} GHz/V^2; the runs below use it in place of sl_vco")

    def note(self, text):
        print(text, flush=True)
        self.log.write(text + "\n")
        self.log.flush()

    def deck(self, name, vctrl, td, tstop, hold_release=None):
        hold = "pwl(0 0 200p {vdd}"
        if hold_release is not None:
            hold += f" {hold_release:.6e} {{vdd}} {hold_release + 20e-12:.6e} 0"
        hold += ")"
        text = DECK.format(
            corner=self.corner, title=name, header=self.header, netlist=self.netlist,
            root=self.root, extra=self.extra, td=f"{td:.6e}", thigh=f"{T_REF / 2 - 20e-12:.6e}",
            tref=f"{T_REF:.6e}",
            tdivrst=f"{T_DIVRST:.6e}", tdivrst_end=f"{T_DIVRST + 20e-12:.6e}", hold=hold,
            codes=code_sources(self.band, self.icp), code_wires=code_wires(), vctrl=f"{vctrl:.6f}",
            nband=f"{self.nband:.6f}", pband=f"{self.pband - self.vdd:.6f}", tstop=f"{tstop:.6e}",
            maxstep=self.max_step(), wave=f"{name}.txt", probes=" ".join(PROBES))
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def simulate(self, name, vctrl, td, tstop, hold_release=None):
        deck = self.deck(name, vctrl, td, tstop, hold_release)
        logpath = os.path.join(self.dir, f"{name}.log")
        before = os.times().children_user
        wall = time.time()
        with open(logpath, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, stdout=log,
                                    stderr=subprocess.STDOUT, check=False)
        cpu = os.times().children_user - before
        text = open(logpath, errors="replace").read()
        bad = re.search(r"(?i)(timestep too small|aborted|error:|doAnalyses)", text)
        if result.returncode != 0 or bad:
            why = bad.group(0) if bad else f"exit {result.returncode}"
            raise RuntimeError(f"ngspice run {name} failed ({why}); see {logpath}")
        wave = measure.load_wrdata(os.path.join(self.dir, f"{name}.txt"), NAMES)
        return wave, time.time() - wall, cpu

    def edges(self, wave, name, after=0.0):
        t, signals = wave
        found = measure.crossings(t, signals[name], self.vdd / 2, "rise")
        return found[found > after]

    def frequency(self, wave):
        taps = self.edges(wave, "t4_p0", after=T_DIVRST)
        if len(taps) < 10:
            raise RuntimeError("the ring did not run in the open-loop run")
        return (len(taps) - 1) / (taps[-1] - taps[0])

    def held_vctrl(self, wave):
        t, signals = wave
        window = t > T_DIVRST
        return float(np.mean(signals["vctrl"][window]))

    def lock_voltage(self):
        target = N_DIV * F_REF
        guess = V_GUESS[self.corner]
        for attempt in range(4):
            points = [guess - 0.02, guess, guess + 0.02]
            tstop = T_DIVRST + 10e-9
            with concurrent.futures.ThreadPoolExecutor(3) as pool:
                runs = list(pool.map(
                    lambda item: self.simulate(f"open{attempt}_{item[0]}", item[1], OPEN_REF_DELAY, tstop),
                    enumerate(points)))
            freqs = [self.frequency(run[0]) for run in runs]
            held = [self.held_vctrl(run[0]) for run in runs]
            for volts, freq, kept in zip(points, freqs, held):
                self.note(f"open loop: band {self.band}, vctrl {volts:.4f} V at the start, {kept:.4f} V "
                          f"held, {freq / 1e9:.4f} GHz")
            slope = (freqs[2] - freqs[0]) / (points[2] - points[0])
            if slope <= 0:
                raise RuntimeError("the ring's frequency does not rise with vctrl")
            fit = np.polyfit(points, freqs, 2)
            roots = np.roots(fit - np.array([0, 0, target]))
            real = [r.real for r in roots if abs(r.imag) < 1e-12]
            volts = min(real, key=lambda r: abs(r - guess)) if real else guess + (target - freqs[1]) / slope
            if abs(volts - guess) <= 0.025:
                kvco = float(np.polyval(np.polyder(fit), volts))
                # The fitted ring sees vctrl as held, which sits about a millivolt under its start value.
                ring = np.polyfit(held, freqs, 2)
                shift = float(np.mean(np.subtract(points, held)))
                at = volts - shift
                self.fit = (float(np.polyval(ring, at)), float(np.polyval(np.polyder(ring), at)),
                            float(ring[0]), at)
                return volts, kvco
            if volts < WINDOW[0] - 0.05 and self.band > 0:
                self.band -= 1
                self.note(f"lock voltage {volts:.3f} V lies below the window: band {self.band}")
            elif volts > WINDOW[1] + 0.05 and self.band < 7:
                self.band += 1
                self.note(f"lock voltage {volts:.3f} V lies above the window: band {self.band}")
            else:
                guess = float(np.clip(volts, 0.1, self.vdd - 0.1))
        raise RuntimeError(f"lock voltage did not converge (last estimate {guess:.3f} V)")

    def bias_point(self):
        deck = os.path.join(self.dir, "bias_op.sp")
        with open(deck, "w") as handle:
            handle.write(BIAS_DECK.format(corner=self.corner, header=self.header, netlist=self.netlist))
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, capture_output=True, text=True,
                                check=False)
        found = dict(re.findall(r"^(nband|pband)_v = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
        if result.returncode != 0 or set(found) != {"nband", "pband"}:
            raise RuntimeError("the operating point of sl_bias alone failed; see bias_op.sp")
        self.nband, self.pband = float(found["nband"]), float(found["pband"])
        self.note(f"sl_bias operating point: nband {self.nband:.4f} V, pband {self.pband:.4f} V")

    def run(self):
        kind = "fitted ring in the closed run" if self.behavioural else "whole loop on transistors"
        self.note(f"loop bench at {self.corner}: schematic, {kind}, N {N_DIV}")
        self.bias_point()
        vlock, kvco = self.lock_voltage()
        self.icp = int(np.clip(round(ICP_NOMINAL * KVCO_NOMINAL / kvco), 1, 63))
        self.note(f"lock voltage {vlock:.4f} V in band {self.band} (open-loop interpolation), "
                  f"Kvco {kvco / 1e9:.3f} GHz/V, so icp {self.icp} keeps the nominal loop gain")
        if not WINDOW[0] <= vlock <= WINDOW[1]:
            self.note(f"lock voltage lies outside the control window {WINDOW}")
        if self.behavioural:
            self.use_fitted_ring()

        probe, _, _ = self.simulate("open_lock", vlock, OPEN_REF_DELAY, T_FIRST + 2 * T_REF)
        freq = self.frequency(probe)
        self.note(f"open loop at the lock voltage: {freq / 1e9:.5f} GHz")
        fb_edges = self.edges(probe, "fb_r", after=T_FIRST)
        ref_pin = self.edges(probe, "ref", after=0.5e-9)
        ref_out = self.edges(probe, "ref_r", after=0.5e-9)
        ref_delay = float(np.median(measure.pair_errors(ref_pin[:4], ref_out)[:4]))
        pin_delay = ref_pin[0] - OPEN_REF_DELAY
        target = fb_edges[0]
        td = (target - START_ERROR_PS * 1e-12 - ref_delay - pin_delay) % T_REF
        hold_release = target - 0.4 * T_REF
        self.note(f"pin edge {pin_delay * 1e12:.2f} ps after the source's delay; reference path delay "
                  f"{ref_delay * 1e12:.2f} ps; first compared feedback edge at "
                  f"{target * 1e9:.4f} ns; reference delay {td * 1e9:.4f} ns; hold released at "
                  f"{hold_release * 1e9:.4f} ns")

        tstop = hold_release + (CYCLES + 0.5) * T_REF
        wave, wall, cpu = self.simulate("closed", vlock, td, tstop, hold_release)
        self.report(wave, hold_release, tstop, wall, cpu)

    def report(self, wave, hold_release, tstop, wall, cpu):
        t, signals = wave
        ref_r = self.edges(wave, "ref_r", after=hold_release)
        fb_r = self.edges(wave, "fb_r", after=hold_release - 0.1 * T_REF)
        errors = measure.pair_errors(ref_r[:CYCLES], fb_r)
        if len(errors) < CYCLES:
            raise RuntimeError(f"only {len(errors)} compared edges in the closed-loop run")
        pin = self.edges(wave, "ref", after=hold_release)
        tap = self.edges(wave, "t4_p0", after=hold_release - T_REF)
        first = CYCLES - JUDGED
        t1 = pin[CYCLES - 1]
        t0 = t1 - JUDGED * T_REF
        lock_pp = measure.lock_pp_ps(errors[:CYCLES], JUDGED)
        count, fraction = measure.count_err(tap, pin, N_DIV, first - 1, CYCLES - 1)
        settled = float(np.mean(errors[first:CYCLES]))
        correction = measure.correction_pct(errors, 0, 10, settled)
        spe = measure.spe_ps(pin[:CYCLES], tap, JUDGED)
        power = measure.power_mw(t, signals["i_vdd"], self.vdd, t0, t1)
        spur = measure.spur_dbc(t, signals["t4_p0"], F_REF, N_DIV * F_REF, t0, t1)
        vctrl = signals["vctrl"]
        window = (t >= t0) & (t <= t1)
        ripple = 1e3 * (vctrl[window].max() - vctrl[window].min())
        steps = len(t)
        self.note(f"closed loop: start error {errors[0] * 1e12:.2f} ps at the PFD, "
                  f"{(errors[0] - settled) * 1e12:.2f} ps from the settled {settled * 1e12:.2f} ps; error at cycle 10 "
                  f"{errors[10] * 1e12:.2f} ps, last errors "
                  + " ".join(f"{e * 1e12:.2f}" for e in errors[first:CYCLES]))
        self.note(f"closed loop: vctrl ripple {ripple:.2f} mV over the judged cycles, worst cycle "
                  f"count off N by {fraction:.4f}")
        self.note(f"cpu: {cpu:.0f} s for {tstop * 1e9:.1f} ns ({cpu / (tstop / T_REF):.1f} s a reference "
                  f"cycle), {steps} time points, max step {self.max_step()}, wall {wall:.0f} s")
        if self.behavioural:
            self.note("figures below: schematic with the fitted behavioural ring, run 'closed' of this corner")
        else:
            self.note("figures below: schematic, run 'closed' of this corner (whole loop on transistors)")
        print(f"lock_pp_ps = {lock_pp:.3f}")
        print(f"count_err = {count}")
        print(f"correction_pct = {correction:.1f}")
        print(f"spe_ps = {spe:.3f}")
        print(f"power_mw = {power:.3f}")
        print(f"spur_dbc = {spur:.2f}")
        print(f"start_err_ps = {(errors[0] - settled) * 1e12:.2f}")
        print(f"settled_err_ps = {settled * 1e12:.2f}")
        print(f"vlock_mv = {1e3 * float(signals['vctrl'][0]):.2f}")
        print(f"cpu_s_per_cycle = {cpu / (tstop / T_REF):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code (default: the corner's preset)")
    parser.add_argument("--behavioural", action="store_true",
                        help="fitted behavioural oscillator in place of sl_vco (bench only)")
    args = parser.parse_args()
    try:
        Bench(args).run()
    except (RuntimeError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
