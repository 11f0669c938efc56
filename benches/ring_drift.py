#!/usr/bin/env python3
"""Ring drift bench: the ring at a fixed band and vctrl over temperature and supply at each process."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402
from loop import subckt_ports  # noqa: E402

# Each process keeps its corner's R and C spread, so the lock voltage belongs to the same deck.
PROCESSES = {
    "tt": {"models": "7nm_TT.pm", "rscale": 1.0, "cscale": 1.0},
    "ss": {"models": "7nm_SS.pm", "rscale": 1.2, "cscale": 1.2},
    "ff": {"models": "7nm_FF.pm", "rscale": 0.8, "cscale": 0.8},
}
TEMPERATURES = (-40, 25, 85)
SUPPLIES = (0.665, 0.700, 0.735)
NOMINAL = (25, 0.700)

# Band and lock voltage that the calibration rule gives at N = 16 and N = 12 on the model bench's fits at
# each corner (fit runs outside CI, `make logic-loops`).
CASES = [("tt", 4, 0.310), ("tt", 1, 0.395), ("ss", 5, 0.327), ("ss", 2, 0.348), ("ff", 3, 0.326), ("ff", 1, 0.348)]

F_REF = 250e6
# One count of the 64-cycle count of the ring divided by 8 (31.25 MHz of ring frequency)
COUNT_HZ = F_REF / 64 * 8

T_STOP = 3.5e-9
T_MEASURE = 1.5e-9
MAX_STEP = "2p"

# nband offset and reference current step of the sensitivity runs
NBAND_STEP = 5e-3
LEG_STEP_PCT = 2.0
# replica gate offset for the leg current's slope
PROBE_STEP = 1e-3

WIRE = "{0.15f*wscale}"

# Ring starts by .ic, tried in turn. At ff and -40 C the operating point fails from one start or the
# other, depending on the supply. The ring has settled long before it is timed, so the start does not
# show in the frequency.
STARTS = [{"p0": 1, "p4": 0}, {f"p{k}": int(k < 4) for k in range(8)}, {"p2": 1, "p6": 0}]

DECK = """\
* Ring drift, {process} models, {temp} C, {vdd:.3f} V, band {band}, vctrl {vctrl:.3f} V
.include {models}
.option seed=1
.temp {temp}
.param vdd={vdd:.4f}
.param rscale={rscale}
.param cscale={cscale}
.param wscale=1
{cells}

* The supply is steady, so the transient's operating point starts the 30 pF band-leg filters where
* they sit. The ring is kicked out of its balanced point by .ic.
vdd vdd 0 {{vdd}}

* control pins through 1 kohm
{pins}

* vctrl from the filter's R-C1 node, which holds still over a few ns
vmid mid 0 {vctrl:.5f}
rlpf mid vctrl {{4k*rscale}}
c2 vctrl 0 {{1p*cscale}}

{bias_instance}
xvco vdd 0 vctrl band2 band1 band0 nband pband p0 p1 p2 p3 p4 p5 p6 p7 sl_vco

* Each phase drives the first spine segment, its 32-fin driver on the segment's 4 fF wire, and a
* prescaler input stage, as in the top level.
.subckt drift_load vdd vss p
Nsp s p vdd vdd pmos_rvt l=20n nfin=8
Nsn s p vss vss nmos_rvt l=20n nfin=8
Ntp t s vdd vdd pmos_rvt l=20n nfin=32
Ntn t s vss vss nmos_rvt l=20n nfin=32
Ndp d p vdd vdd pmos_lvt l=20n nfin=2
Ndn d p vss vss nmos_lvt l=20n nfin=2
Cwp p vss {wire}
Cws s vss {wire}
Cwt t vss {{4f*wscale}}
Cwd d vss {wire}
.ends drift_load
{loads}

* leg replicas with the drain at half supply, the second of each with its gate moved toward more current
vrn0 rn0 0 {{vdd/2}}
vrn1 rn1 0 {{vdd/2}}
vrp0 rp0 0 {{vdd/2}}
vrp1 rp1 0 {{vdd/2}}
vgn gn nband {probe:.4f}
vgp gp pband {probe_p:.4f}
Nrn0 rn0 nband 0 0 nmos_rvt l=40n nfin=4
Nrn1 rn1 gn 0 0 nmos_rvt l=40n nfin=4
Nrp0 rp0 pband vdd vdd pmos_rvt l=40n nfin=4
Nrp1 rp1 gp vdd vdd pmos_rvt l=40n nfin=4
Cw_gn gn 0 {wire}
Cw_gp gp 0 {wire}

* reference diode replicas, drain held at the gate voltage by a follower so no current is drawn from the
* band-leg filters
ern rnd 0 nband 0 1
erp rpd 0 pband 0 1
Nrnd rnd nband 0 0 nmos_rvt l=40n nfin=4
Nrpd rpd pband vdd vdd pmos_rvt l=40n nfin=4

.ic {ic}
* The operating point fails at ff and -40 C without a shunt on every node. Keep it at 1 Tohm, because
* 1 Gohm pulls the band-leg gates down through the 1 Mohm filters and slows the ring by 0.6 % at tt.
.option klu rshunt=1e12
.tran 1p {tstop:.4e} 0 {step}
.control
run
wrdata {wave} {probes}
.endc
.end
"""

PROBES = [f"v(p{k})" for k in range(8)] + ["v(nband)", "v(pband)", "i(vrn0)", "i(vrn1)", "i(vrp0)", "i(vrp1)",
                                            "ern#branch", "erp#branch"]
NAMES = [f"p{k}" for k in range(8)] + ["nband", "pband", "in0", "in1", "ip0", "ip1", "iref_n", "iref_p"]

FLAT = """\
* Stand-in of a flat band-leg reference: the reference diodes of sl_bias fed with the currents read at
* 25 C and 0.70 V. The diodes drive the filter capacitors directly, so the nominal point lands on the
* same gate voltages as with sl_bias.
iflatn vdd nband {i_n:.6e}
Nfn nband nband 0 0 nmos_rvt l=40n nfin=4
cfn nband 0 {{30p*cscale}}
iflatp pband 0 {i_p:.6e}
Nfp pband pband vdd vdd pmos_rvt l=40n nfin=4
cfp pband vdd {{30p*cscale}}
Cw_nband nband 0 {wire}
Cw_pband pband 0 {wire}"""


class BenchError(RuntimeError):
    pass


def kit_root():
    """$PDK_ROOT, which must hold the ASAP7 kit."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError("PDK_ROOT is not set; point it at the folder that holds asap7")
    if not os.path.isdir(os.path.join(root, "asap7")):
        raise BenchError(f"PDK_ROOT ({root}) holds no asap7 folder")
    return root


def run_name(process, band, temp, vdd, tag=""):
    temp_name = f"m{-temp}c" if temp < 0 else f"{temp}c"
    return f"{process}_b{band}_{temp_name}_{round(vdd * 1000)}mv{tag}"


class Bench:
    def __init__(self, args):
        folder = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "drift")
        self.out = os.path.abspath(folder)
        os.makedirs(self.out, exist_ok=True)
        self.step = args.step
        self.log = open(os.path.join(self.out, "drift_runs.log"), "a")
        self.cpu = 0.0
        self.runs = 0

        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            found = re.search(r"(?im)^\.include\s+(\S+)7nm_\w+\.pm", open(header).read())
            if not found:
                raise BenchError(f"no ASAP7 model card named in {header}")
            self.models = found.group(1)
        else:
            self.models = os.path.join(kit_root(), "asap7", "models", "ngspice") + "/"

        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            self.cells = f".include {netlist}"
            bias_file = netlist
        else:
            bias_file = os.path.join(ROOT, "analog", "sl_bias.sp")
            self.cells = "\n".join(f".include {os.path.join(ROOT, 'analog', cell)}.sp"
                                   for cell in ("sl_bias", "sl_vco"))
        self.bias_ports = subckt_ports(bias_file, "sl_bias")

        # OSDI start-up file for BSIM-CMG, one thread a run
        self.env = dict(os.environ)
        if not self.env.get("SPICE_USERINIT_DIR"):
            pdk = kit_root()
            with open(os.path.join(self.out, ".spiceinit"), "w") as handle:
                handle.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
            self.env["SPICE_USERINIT_DIR"] = self.out

    def note(self, text):
        print(text, flush=True)
        self.log.write(text + "\n")
        self.log.flush()

    # deck

    def bias_instance(self):
        nets = {"vdd": "vdd", "vss": "0", "en": "en", "fast": "fast", "nband": "nband", "pband": "pband"}
        order, wires = [], []
        for port in self.bias_ports:
            net = nets.get(port, port)
            order.append(net)
            if port not in ("vdd", "vss", "en", "fast"):
                wires.append(f"Cw_{net} {net} 0 {WIRE}")
        return "xbias " + " ".join(order) + " sl_bias\n" + "\n".join(wires)

    def deck(self, name, process, band, vctrl, temp, vdd, ic=None, flat=None, start=0):
        levels = {"en": 1, "fast": 0, "band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1}
        pins = []
        for pin, level in levels.items():
            pins += [f"v{pin} {pin}_s 0 {'{vdd}' if level else 0}", f"r{pin} {pin}_s {pin} 1k",
                     f"Cw_{pin} {pin} 0 {WIRE}"]
        loads = "\n".join(f"xload{k} vdd 0 p{k} drift_load" for k in range(8))
        initial = {net: (f"{vdd:.4f}" if level else "0") for net, level in STARTS[start].items()}
        initial.update(ic or {})
        corner = PROCESSES[process]
        bias = FLAT.format(i_n=flat[0], i_p=flat[1], wire=WIRE) if flat else self.bias_instance()
        text = DECK.format(
            process=process, temp=temp, vdd=vdd, band=band, vctrl=vctrl, models=self.models + corner["models"],
            rscale=corner["rscale"], cscale=corner["cscale"], cells=self.cells, pins="\n".join(pins),
            bias_instance=bias, wire=WIRE, loads=loads, probe=PROBE_STEP, probe_p=-PROBE_STEP,
            ic=" ".join(f"v({net})={value}" for net, value in initial.items()), tstop=T_STOP, step=self.step,
            wave=f"{name}.txt", probes=" ".join(PROBES))
        path = os.path.join(self.out, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    # run

    def simulate(self, name, *args, **kwargs):
        started = time.time()
        for start in range(len(STARTS)):
            path = self.deck(name, *args, start=start, **kwargs)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            with open(os.path.join(self.out, f"{name}.log"), "w") as log:
                done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.out, env=self.env,
                                      stdout=log, stderr=subprocess.STDOUT)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.cpu += cpu
            self.runs += 1
            text = open(os.path.join(self.out, f"{name}.log")).read()
            # an aborted ASAP7 run can still exit with 0
            if not done.returncode and not re.search(r"(?i)timestep too small|simulation\(s\) aborted", text):
                break
            if "initial timepoint" not in text:
                raise BenchError(f"run {name} failed, see {name}.log")
            self.note(f"run {name}: no operating point from start {start}, cpu {cpu:.1f} s")
        else:
            raise BenchError(f"run {name}: no operating point from any start, see {name}.log")
        t, waves = measure.load_wrdata(os.path.join(self.out, f"{name}.txt"), NAMES)
        result = self.frequency(name, t, waves, args[4])
        result.update({"nband": waves["nband"][0], "pband": waves["pband"][0], "cpu": cpu,
                       "nband_moved": waves["nband"][-1] - waves["nband"][0],
                       "wall": time.time() - started, "start": start,
                       "leg_n": -waves["in0"][0], "leg_n1": -waves["in1"][0],
                       "leg_p": waves["ip0"][0], "leg_p1": waves["ip1"][0],
                       "iref_n": -waves["iref_n"][0], "iref_p": waves["iref_p"][0]})
        self.note(f"run {name}: {result['f'] / 1e9:.5f} GHz, halves differ {result['settle'] / 1e6:+.2f} MHz, "
                  f"nband {result['nband']:.5f} V (moved {result['nband_moved'] * 1e3:+.3f} mV), "
                  f"pband {result['pband']:.5f} V, start {start}, cpu {cpu:.1f} s")
        return result

    @staticmethod
    def frequency(name, t, waves, vdd):
        """Mean frequency over every phase's whole periods after T_MEASURE, and over each half."""
        middle = 0.5 * (T_MEASURE + T_STOP)
        totals = {"all": [0, 0.0], "first": [0, 0.0], "second": [0, 0.0]}
        for k in range(8):
            edges = measure.crossings(t, waves[f"p{k}"], vdd / 2, "rise")
            for part, (low, high) in {"all": (T_MEASURE, T_STOP), "first": (T_MEASURE, middle),
                                      "second": (middle, T_STOP)}.items():
                inside = edges[(edges >= low) & (edges <= high)]
                if len(inside) >= 2:
                    totals[part][0] += len(inside) - 1
                    totals[part][1] += inside[-1] - inside[0]
        if min(totals[part][0] for part in totals) < 8:
            raise BenchError(f"run {name}: the ring gave too few periods after {T_MEASURE * 1e9:.1f} ns")
        f = {part: count / span for part, (count, span) in totals.items()}
        return {"f": f["all"], "settle": f["second"] - f["first"]}


def plane(grid):
    """Least-squares plane through f over temperature and supply (in % of 0.70 V): slopes and residuals."""
    points = [(temp - NOMINAL[0], 100 * (vdd - NOMINAL[1]) / NOMINAL[1], f) for (temp, vdd), f in grid.items()]
    x = np.array([[1.0, dt, dv] for dt, dv, _ in points])
    y = np.array([f for _, _, f in points])
    coef, *_ = np.linalg.lstsq(x, y, rcond=None)
    return coef[1], coef[2], y - x @ coef


def drift(grid):
    """Temperature drift at 0.70 V, supply drift at 25 C and the whole spread, in Hz."""
    missing = [point for point in ((temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES) if point not in grid]
    if missing:
        raise BenchError(f"the table lacks {', '.join(f'{temp} C, {vdd:.3f} V' for temp, vdd in missing)}")
    if not all(np.isfinite(value) and value > 0 for value in grid.values()):
        raise BenchError("the table holds a frequency that is not a positive number")
    return {"temp": grid[(TEMPERATURES[-1], NOMINAL[1])] - grid[(TEMPERATURES[0], NOMINAL[1])],
            "supply": grid[(NOMINAL[0], SUPPLIES[-1])] - grid[(NOMINAL[0], SUPPLIES[0])],
            "worst": max(grid.values()) - min(grid.values())}


def table(bench, title, grid):
    bench.note(f"\n{title}")
    bench.note("temperature  " + "  ".join(f"{vdd:.3f} V" for vdd in SUPPLIES))
    for temp in TEMPERATURES:
        bench.note(f"{temp:>6d} C    " + "  ".join(f"{grid[(temp, vdd)] / 1e9:.4f} " for vdd in SUPPLIES))


def summary(bench, case, grids, refs, nudged):
    process, band, vctrl = case
    tag = f"{process}_b{band}"
    f0 = grids["bias"][NOMINAL]
    table(bench, f"{process} models, band {band}, vctrl {vctrl:.3f} V, sl_bias: ring frequency (GHz)",
          grids["bias"])
    table(bench, f"{process} models, band {band}, vctrl {vctrl:.3f} V, flat reference: ring frequency (GHz)",
          grids["flat"])

    figures = {f"f_{tag}_nominal_ghz": f0 / 1e9}
    for kind, grid in grids.items():
        spread = drift(grid)
        for part in ("temp", "supply", "worst"):
            figures[f"drift_{tag}_{kind}_{part}_mhz"] = spread[part] / 1e6
            figures[f"drift_{tag}_{kind}_{part}_pct"] = 100 * spread[part] / f0
        figures[f"drift_{tag}_{kind}_worst_counts"] = spread["worst"] / COUNT_HZ

    # reference current of sl_bias over temperature and supply
    spread = drift(refs)
    figures[f"iref_{tag}_ua"] = refs[NOMINAL] * 1e6
    figures[f"iref_{tag}_temp_pct"] = 100 * spread["temp"] / refs[NOMINAL]
    figures[f"iref_{tag}_supply_pct"] = 100 * spread["supply"] / refs[NOMINAL]

    # sensitivity to the band legs
    figures[f"sens_{tag}_nband_mhz_per_mv"] = (nudged["nband"] - f0) / 1e6 / (NBAND_STEP * 1e3)
    sensitivity = 100 * (nudged["current"] - grids["flat"][NOMINAL]) / grids["flat"][NOMINAL] / LEG_STEP_PCT
    figures[f"sens_{tag}_pct_per_current_pct"] = sensitivity

    # on top of the flat reference, a current that follows temperature and supply linearly
    slope_t, slope_v, residual = plane(grids["flat"])
    left = residual.max() - residual.min()
    figures[f"track_{tag}_pct_per_10c"] = -1000 * slope_t / f0 / sensitivity
    figures[f"track_{tag}_pct_per_supply_pct"] = -100 * slope_v / f0 / sensitivity
    figures[f"track_{tag}_left_mhz"] = left / 1e6
    figures[f"track_{tag}_left_counts"] = left / COUNT_HZ

    worst = {"bias": drift(grids["bias"])["worst"], "flat": drift(grids["flat"])["worst"], "tracked": left}
    for kind, value in worst.items():
        figures[f"removed_{tag}_{kind}_pct"] = 100 * (1 - value / worst["bias"])
        figures[f"overlap_{tag}_needed_{kind}_mhz"] = (2 * value + COUNT_HZ) / 1e6
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/drift)")
    parser.add_argument("--step", default=MAX_STEP, help="largest time step")
    parser.add_argument("--case", action="append",
                        help="only these cases, as process_bband (tt_b4, ss_b5, ff_b1, ...)")
    args = parser.parse_args()
    bench = Bench(args)
    cases = [case for case in CASES if not args.case or f"{case[0]}_b{case[1]}" in args.case]
    if not cases:
        raise BenchError(f"no case matches {args.case}")
    bench.note(f"ring drift: runs of {T_STOP * 1e9:.1f} ns at a {args.step} step, frequency from "
               f"{T_MEASURE * 1e9:.1f} ns, one count = {COUNT_HZ / 1e6:.2f} MHz; folder {bench.out}")

    figures, settle = {}, 0.0
    for case in cases:
        process, band, vctrl = case
        grids, refs = {"bias": {}, "flat": {}}, {}

        # sl_bias
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                name = run_name(process, band, temp, vdd)
                result = bench.simulate(name, process, band, vctrl, temp, vdd)
                grids["bias"][(temp, vdd)] = result["f"]
                refs[(temp, vdd)] = result["iref_n"]
                settle = max(settle, abs(result["settle"]))
                figures[f"f_{name}_ghz"] = result["f"] / 1e9
                if (temp, vdd) == NOMINAL:
                    base = result

        # nband a few mV up at the nominal point
        temp, vdd = NOMINAL
        nudged = {"nband": bench.simulate(run_name(process, band, temp, vdd, "_nband"), process, band, vctrl,
                                          temp, vdd, ic={"nband": f"{base['nband'] + NBAND_STEP:.6f}"})["f"]}
        gain_n = 100 * (base["leg_n1"] - base["leg_n"]) / base["leg_n"] / (PROBE_STEP * 1e3)
        gain_p = 100 * (base["leg_p1"] - base["leg_p"]) / base["leg_p"] / (PROBE_STEP * 1e3)
        figures[f"leg_{process}_b{band}_n_pct_per_mv"] = gain_n
        figures[f"leg_{process}_b{band}_p_pct_per_mv"] = gain_p
        figures[f"leg_{process}_b{band}_nband_pct"] = NBAND_STEP * 1e3 * gain_n

        # flat reference at the nominal point's currents, then both references 2 % up
        flat = (base["iref_n"], base["iref_p"])
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                name = run_name(process, band, temp, vdd, "_flat")
                result = bench.simulate(name, process, band, vctrl, temp, vdd, flat=flat)
                grids["flat"][(temp, vdd)] = result["f"]
                settle = max(settle, abs(result["settle"]))
                figures[f"f_{name}_ghz"] = result["f"] / 1e9
        temp, vdd = NOMINAL
        raised = tuple(current * (1 + LEG_STEP_PCT / 100) for current in flat)
        nudged["current"] = bench.simulate(run_name(process, band, temp, vdd, "_flat_up"), process, band, vctrl,
                                           temp, vdd, flat=raised)["f"]
        figures.update(summary(bench, case, grids, refs, nudged))

    bench.note("")
    figures["settle_worst_mhz"] = settle / 1e6
    figures["runs"] = bench.runs
    figures["cpu_s"] = bench.cpu
    for name, value in figures.items():
        bench.note(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"ring_drift: {error}", file=sys.stderr)
        sys.exit(1)
