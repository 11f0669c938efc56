#!/usr/bin/env python3
"""Random part of the static phase error at ss, from the spacing bench's fixed mismatch seeds."""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402
from loop import subckt_ports  # noqa: E402
from spacing import NOMINAL, SEEDS, SIGMA_FIN, joined_lines, subckt_block, with_mismatch  # noqa: E402

CORNER = "ss"
JOBS = 2
LIMITS = os.path.join(ROOT, "signoff", "scilane.limits.toml")
KIT_NETLIST = os.path.join("asap7", "netlist", "asap7sc7p5t_28_R.sp")
FLOP = "DFFASRHQNx1_ASAP7_75t_R"

LIMIT_PS = 20.0
# Loop bench at ss, static phase error from the pin to the last tap (clean-clone sign-off of 81c211a)
SYSTEMATIC_PS = 2.10

# Code of the calibration rule at ss for N = 16, and the lock voltage of band 5 there
PUMP_CODE = 19
CODE_STEP = 2.5e-6
LOCK_VCTRL = 0.33
# Net charge over the pairs at 17, 21 and 25 ns, the window of cp_charge
Q_START = 16.9e-9
Q_STOP = 28.9e-9
PAIRS = 3

TERMS = {
    "pump": "pump net charge of an equal 60 ps pair",
    "replica": "replica against retimer",
    "refbuf": "REFBUF against FBBUF",
}
# instances of benches/retime_match.sp that carry the mismatch, and the figure that it prints
RETIME_PARTS = {
    "replica": (("xreplica", "xretimer"), "sl_retime", "flop_diff_ps"),
    "refbuf": (("xrefbuf", "xfbbuf"), "sl_refbuf", "refbuf_diff_ps"),
}

# lines of an ngspice log that make its results worthless
ERRORS = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*)$|error:.*|timestep too small|aborted|interrupted due to error|"
                    r"^\s*\.?meas\w*\s.*failed.*$|no such vector|^undefined parameter.*|unable to open.*|"
                    r"^too (few|many) parameters.*")

PUMP_DECK = """\
* Scilane pump net charge at {corner}, {name}
{header}
{cells}

* supply and bias
vsup vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en 1k
vfast fast 0 0
xbias vdd 0 en fast nbias pbias nband pband vlo vhi vtop sl_bias

* band-leg loads, the ring's 85 reference devices on each side
Nlb1 0 nband 0 0 nmos_rvt l=40n nfin=340
Nlb2 vdd pband vdd vdd pmos_rvt l=40n nfin=340

* pump code
{code}

* eight equal pairs of 60 ps, 20 ps edges, through 1 kohm
vup upsrc 0 pulse(0 {{vdd}} 1n 20p 20p 60p 4n 8)
vupb upbsrc 0 pulse({{vdd}} 0 1n 20p 20p 60p 4n 8)
rup upsrc up 1k
rupb upbsrc upb 1k
rdn upsrc dn 1k
rdnb upbsrc dnb 1k
Cup up 0 {{0.15f*wscale}}
Cupb upb 0 {{0.15f*wscale}}
Cdn dn 0 {{0.15f*wscale}}
Cdnb dnb 0 {{0.15f*wscale}}

* pump into the loop filter through a current probe
xcp {ports} sl_cp
vs out v 0
Rz v m {{4k*rscale}}
C1 m 0 {{40p*cscale}}
C2 v 0 {{1p*cscale}}
.ic v(v)={vctrl} v(m)={vctrl}

* The net charge is a small difference of two 2.9 fC pulses. Between steps of 20 ps and 1 ps the
* nominal moved by up to 0.02 fC, so the step is held at 2 ps.
.options klu rshunt=1e9
.tran 1p {tstop} 0 2p
.control
run
wrdata {wave} i(vs) v(v)
.endc
.end
"""


# measurement

def net_charge(t, current, t0, t1):
    """Charge of current over [t0, t1], trapezoidal, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise ValueError("time and current must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4e} to {t1:.4e} s lies outside the run ({t[0]:.4e} to {t[-1]:.4e} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(times, t, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def pump_ps(charge, pairs, code):
    """Net charge a pair as time at the PFD, Q / (code x 2.5 uA), in ps; positive for net UP."""
    if pairs < 1 or code < 1:
        raise ValueError("pairs and code must be at least 1")
    if not math.isfinite(charge):
        raise ValueError("charge must be finite")
    return charge / pairs / (code * CODE_STEP) * 1e12


def printed_value(text, name):
    """The value of one 'name = number' line that the deck's control block echoed."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times where once is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]} is not finite")
    return value


def term_summary(values, nominal):
    """Mean, sample sigma and shift from the nominal over the seeds, and the seed farthest from the
    nominal, for one term's values in ps."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} seeds where at least 2 are needed")
    numbers = np.array(list(values.values()), dtype=float)
    if not (np.all(np.isfinite(numbers)) and math.isfinite(nominal)):
        raise ValueError("every value and the nominal must be finite")
    worst = max(values, key=lambda seed: abs(values[seed] - nominal))
    mean = float(np.mean(numbers))
    return {"nominal": nominal, "mean": mean, "shift": mean - nominal, "sigma": float(np.std(numbers, ddof=1)),
            "worst_seed": worst, "worst": values[worst], "seeds": len(values)}


def budget(systematic, sigmas):
    """Root-sum-square sigma of independent terms, and systematic + 3 sigma, in ps."""
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.ndim != 1 or not len(sigmas) or not np.all(np.isfinite(sigmas)) or np.any(sigmas < 0):
        raise ValueError("sigmas must be finite and non-negative")
    if not (math.isfinite(systematic) and systematic >= 0):
        raise ValueError("the systematic part is a finite magnitude")
    rss = float(np.sqrt(np.sum(sigmas ** 2)))
    return rss, systematic + 3 * rss


# netlists

def renamed(lines, name, children=None):
    """A subcircuit's lines under a new name, with its X lines moved to other cells by children."""
    children = children or {}
    words = lines[0].split()
    out = [" ".join(words[:1] + [name] + words[2:])]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0][0].lower() == "x" and words[-1] in children:
            line = " ".join(words[:-1] + [children[words[-1]]])
        out.append(line)
    return out


def kit_cells(text, names):
    """The kit cells named and every subcircuit that they place, as lines for ngspice: the BSIM-CMG
    devices need N names, and take nfin without W."""
    blocks, todo = {}, list(names)
    while todo:
        name = todo.pop()
        if name in blocks:
            continue
        lines = []
        for line in joined_lines(subckt_block(text, name)):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Mm":
                words = ["N" + words[0]] + [w for w in words[1:] if not w.lower().startswith("w=")]
            elif words[0][0] in "Xx":
                todo.append([w for w in words if "=" not in w][-1])
            lines.append(" ".join(words))
        blocks[name] = lines
    return blocks


class Bench:
    def __init__(self, out):
        self.out = os.path.abspath(out)
        self.log = open(os.path.join(self.out, "spe_random.log"), "w")
        corners = {entry["name"]: entry for entry in tomllib.load(open(LIMITS, "rb"))["corner"]}
        corner = corners[CORNER]
        self.vdd = float(corner["vdd"])
        pdk = os.environ.get("PDK_ROOT", "")
        if not os.path.isfile(os.path.join(pdk, KIT_NETLIST)):
            raise RuntimeError(f"PDK_ROOT ({pdk or 'unset'}) holds no {KIT_NETLIST}")
        params = " ".join(f"{name}={value}" for name, value in corner["params"].items())
        self.header = (f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm\n"
                       f".temp {corner['temp']}\n.param vdd={self.vdd} {params}")

        # start-up file of its own, one thread a run
        init = os.path.join(self.out, "spice")
        os.makedirs(init)
        with open(os.path.join(init, ".spiceinit"), "w") as handle:
            handle.write(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                         f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        self.env = dict(os.environ, SPICE_USERINIT_DIR=init)

        self.kit = kit_cells(open(os.path.join(pdk, KIT_NETLIST)).read(), [FLOP, "BUFx2_ASAP7_75t_R"])
        with open(os.path.join(self.out, "kit_cells.sp"), "w") as handle:
            handle.write("\n\n".join("\n".join(lines) for lines in self.kit.values()) + "\n")

    def note(self, text):
        print(text, flush=True)
        self.log.write(text + "\n")
        self.log.flush()

    def cell(self, name):
        return joined_lines(subckt_block(open(os.path.join(ROOT, "analog", f"{name}.sp")).read(), name))

    def simulate(self, name, deck):
        path = os.path.join(self.out, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        logpath = os.path.join(self.out, f"{name}.log")
        with open(logpath, "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.out, env=self.env, stdout=log,
                                    stderr=subprocess.STDOUT, check=False)
        text = open(logpath, errors="replace").read()
        bad = ERRORS.search(text)
        if result.returncode != 0 or bad:
            why = bad.group(0).strip() if bad else f"exit {result.returncode}"
            raise RuntimeError(f"ngspice run {name} failed ({why}); see {logpath}")
        return text

    def pool(self, run):
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            found = dict(zip([NOMINAL] + SEEDS, pool.map(run, [NOMINAL] + SEEDS)))
        return found.pop(NOMINAL), found

    # replica, retimer and buffers

    def retime_part(self, part):
        instances, cell, figure = RETIME_PARTS[part]
        source = open(os.path.join(HERE, "retime_match.sp")).read().splitlines()
        body, placed = [], []
        for line in source[1:]:
            words = line.split()
            if words and words[0].lower().startswith(".include"):
                continue
            if words and words[0].lower() in instances and words[-1] == cell:
                line = " ".join(words[:-1] + [f"{cell}_{words[0].lower()}"])
                placed.append(words[0].lower())
            body.append(line)
        if sorted(placed) != sorted(instances):
            raise RuntimeError(f"benches/retime_match.sp places {', '.join(placed) or 'none'} of "
                               f"{', '.join(instances)} as {cell}")
        plain = [self.cell(name) for name in ("sl_refbuf", "sl_retime", "sl_bbs", "sl_pfd")]
        template, flop = self.cell(cell), self.kit[FLOP]

        def run(seed):
            offsets, copies = {}, []
            for instance in instances:
                path = f"sl_pll/{instance}"
                if cell == "sl_retime":
                    inner = f"{FLOP}_{instance}"
                    copies.append(renamed(with_mismatch(flop, path + "/xff", seed, offsets), inner))
                    lines = renamed(template, f"{cell}_{instance}", {FLOP: inner})
                else:
                    lines = renamed(template, f"{cell}_{instance}")
                copies.append(with_mismatch(lines, path, seed, offsets))
            cells = "\n\n".join("\n".join(lines) for lines in plain + copies)
            deck = (f"* Scilane {part} mismatch at {CORNER}, {seed}\n{self.header}\n.include kit_cells.sp\n"
                    f"{cells}\n\n" + "\n".join(body) + "\n")
            text = self.simulate(f"{part}_{seed}", deck)
            value = printed_value(text, figure)
            self.note(f"{part} {seed}: {figure} {value:+.3f} ps, {len(offsets)} devices")
            return value

        return self.pool(run)

    # pump

    def pump_part(self):
        path = os.path.join(ROOT, "analog", "sl_cp.sp")
        text = open(path).read()
        self.note(f"sl_cp: {self.git_state('analog/sl_cp.sp')}")
        lines = joined_lines(subckt_block(text, "sl_cp"))
        placed = [line.split()[0] for line in lines[1:] if line.split() and line.split()[0][0].lower() == "x"]
        if placed:
            raise RuntimeError(f"sl_cp places {', '.join(placed)}, which the mismatch does not reach")
        nets = {"vss": "0", "out": "out"}
        ports = []
        for port in subckt_ports(path, "sl_cp"):
            if port not in ("vdd", "vss", "up", "upb", "dn", "dnb", "nbias", "pbias", "out") and \
                    not re.fullmatch(r"icp[0-5]", port):
                raise RuntimeError(f"sl_cp has a port {port} that the pump deck does not drive")
            ports.append(nets.get(port, port))
        code = "\n".join(f"vc{bit} icp{bit} 0 {'{vdd}' if PUMP_CODE >> bit & 1 else 0}" for bit in range(6))
        bias = "\n".join(self.cell("sl_bias"))

        def run(seed):
            offsets = {}
            pump = "\n".join(with_mismatch(lines, "sl_pll/xcp", seed, offsets))
            name = f"pump_{seed}"
            deck = PUMP_DECK.format(corner=CORNER, name=seed, header=self.header, cells=bias + "\n\n" + pump,
                                    code=code, ports=" ".join(ports), vctrl=f"{LOCK_VCTRL:.4f}",
                                    tstop=f"{Q_STOP + 0.1e-9:.4e}", wave=f"{name}.txt")
            self.simulate(name, deck)
            t, waves = measure.load_wrdata(os.path.join(self.out, f"{name}.txt"), ["i", "v"])
            charge = net_charge(t, waves["i"], Q_START, Q_STOP)
            value = pump_ps(charge, PAIRS, PUMP_CODE)
            vctrl = float(np.interp(Q_STOP, t, waves["v"]))
            self.note(f"pump {seed}: {charge / PAIRS * 1e15:+.4f} fC a pair, {value:+.3f} ps, vctrl {vctrl:.4f} V, "
                      f"{len(offsets)} devices")
            return value

        return self.pool(run)

    def git_state(self, path):
        def git(*words):
            done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=False)
            return done.stdout.strip() if done.returncode == 0 else None
        head, now = git("rev-parse", "--short", "HEAD"), git("hash-object", path)
        committed = git("rev-parse", f"HEAD:{path}")
        if not (head and now and committed):
            return "git state unknown"
        same = "the same as" if now == committed else "differs from"
        return f"blob {now[:10]}, {same} HEAD {head} (blob {committed[:10]})"

    def run(self):
        self.note(f"random static phase error at {CORNER}: schematic, {len(SEEDS)} seeds and the nominal, "
                  f"sigma {SIGMA_FIN * 1e3:.0f} mV/sqrt(nfin), {JOBS} runs at a time, folder {self.out}")
        results = {}
        for part in ("replica", "refbuf"):
            results[part] = self.retime_part(part)
        results["pump"] = self.pump_part()

        summaries = {part: term_summary(seeds, nominal) for part, (nominal, seeds) in results.items()}
        rss, total = budget(SYSTEMATIC_PS, [summary["sigma"] for summary in summaries.values()])
        rows = ["| Term at ss | Nominal (ps) | Mean (ps) | Shift (ps) | Sigma (ps) | Farthest seed (ps) |",
                "|---|---|---|---|---|---|"]
        for part in TERMS:
            summary = summaries[part]
            rows.append(f"| {TERMS[part]} | {summary['nominal']:+.3f} | {summary['mean']:+.3f} | "
                        f"{summary['shift']:+.3f} | {summary['sigma']:.3f} | {summary['worst']:+.3f} "
                        f"({summary['worst_seed']}) |")
        rows += ["", f"sigma, root-sum-square: {rss:.3f} ps",
                 f"systematic (loop bench) + 3 sigma: {SYSTEMATIC_PS:.2f} + {3 * rss:.3f} = {total:.3f} ps "
                 f"against {LIMIT_PS:.0f} ps"]
        with open(os.path.join(self.out, "spe_random.txt"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
        for row in rows:
            self.note(row)
        for part in TERMS:
            print(f"{part}_sigma_ps = {summaries[part]['sigma']:.3f}")
            print(f"{part}_shift_ps = {summaries[part]['shift']:.3f}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.note(f"cpu: {used.ru_utime + used.ru_stime:.0f} s of ngspice")
        print(f"sigma_ps = {rss:.3f}")
        print(f"total_ps = {total:.3f}")
        if not total <= LIMIT_PS:
            print(f"systematic + 3 sigma is {total:.3f} ps, over the {LIMIT_PS:.0f} ps limit")
            return False
        return True


def new_folder(root):
    """The next numbered run folder under root, made here so that no earlier run is written over."""
    os.makedirs(root, exist_ok=True)
    taken = [int(name[3:]) for name in os.listdir(root) if re.fullmatch(r"run\d+", name)]
    number = max(taken, default=0) + 1
    while True:
        path = os.path.join(root, f"run{number:02d}")
        try:
            os.makedirs(path)
            return path
        except FileExistsError:
            number += 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.path.join(ROOT, "build", "spe_random"),
                        help="a new numbered run folder is made under this one")
    args = parser.parse_args()
    try:
        out = new_folder(os.path.abspath(args.root))
        return 0 if Bench(out).run() else 1
    except (RuntimeError, ValueError, KeyError, OSError) as failure:
        print(f"random phase error bench failed: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
