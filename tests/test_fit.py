"""Short tests of the fit's readers, port mapping and window on inputs with known answers."""

import os
import pathlib
import re
import stat
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases"

BIAS_OLD = """* bias
.subckt sl_bias vdd vss en fast nbias pbias nband pband vlo vhi
R1 vlo vss 1k
.ends
"""
BIAS_NEW = """.SUBCKT sl_bias vdd vss en fast nbias pbias
+ nband pband vlo vhi vtop
.ends
"""


# ports

def test_ports_with_continuation_lines():
    assert fit.subckt_ports(BIAS_NEW)["sl_bias"][-3:] == ["vlo", "vhi", "vtop"]
    assert fit.subckt_ports(BIAS_OLD)["sl_bias"][-1] == "vhi"


@pytest.mark.parametrize("text", [BIAS_OLD, BIAS_NEW])
def test_bias_instance_follows_the_port_list(tmp_path, text):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(text)
    line = fit.bias_instance(fit.Cells(str(netlist)))
    nets = line.replace("\n+", " ").split()
    want = ["vdd", "0", "en", "fast", "nbias", "pbias", "nband", "pband", "vlo", "vhi"]
    assert nets == ["xbias"] + want + (["vtop"] if "vtop" in text else []) + ["sl_bias"]


def test_unmapped_port_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt sl_lpf vdd vss vctrl pre mode vlo vhi\n.ends\n")
    with pytest.raises(fit.FitError, match="mode"):
        fit.lpf_instance(fit.Cells(str(netlist)), "xlpf", "vc")


def test_open_output_gets_its_wire(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt cell a y z\n.ends\n")
    text = fit.Cells(str(netlist)).instance("x1", "cell", {"a": "in", "y": "out"}, open_ok=("z",))
    assert text.splitlines() == ["x1 in out x1_z cell", "Cw_x1_z x1_z 0 {0.15f*wscale}"]


# readers

def test_figures_read():
    text = "Circuit: deck\nvlo = 1.987e-01\nvhi = 0.4932\nnoise = 3\n"
    assert fit.read_figures(text, ["vlo", "vhi"], "bias") == {"vlo": 0.1987, "vhi": 0.4932}


@pytest.mark.parametrize("text, why", [
    ("vlo = 0.2\n", "vhi"),
    ("vlo = 0.2\nvhi = 0.4x\n", "not a number"),
    ("vlo = 0.2\nvhi = nan\n", "nan"),
    ("vlo = 0.2\nvhi = 0.5\nvhi = 0.5\n", "twice"),
])
def test_garbled_figures_fail(text, why):
    with pytest.raises(fit.FitError, match=why):
        fit.read_figures(text, ["vlo", "vhi"], "bias")


def test_wave_read(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2\n 1e-12 3 1e-12 4\n")
    x, (a, b) = fit.read_wave(str(path), 2)
    assert list(x) == [0, 1e-12] and list(a) == [1, 3] and list(b) == [2, 4]


def test_garbled_wave_fails(tmp_path):
    with pytest.raises(fit.FitError, match="row 3"):
        fit.read_wave(str(CASES / "fit_wrdata_garbled.txt"), 1)
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_wave(str(CASES / "fit_wrdata_garbled.txt"), 2)
    with pytest.raises(fit.FitError, match="no such file"):
        fit.read_wave(str(tmp_path / "absent.txt"), 1)
    (tmp_path / "back.txt").write_text("0 1\n2e-12 1\n1e-12 1\n")
    with pytest.raises(fit.FitError, match="does not increase"):
        fit.read_wave(str(tmp_path / "back.txt"), 1)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints a given log and exits with a given code."""
    def install(log, code):
        tool = tmp_path / "bin" / "ngspice"
        tool.parent.mkdir(exist_ok=True)
        tool.write_text(f"#!/bin/sh\ncat '{log}'\nexit {code}\n")
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
        netlist = tmp_path / "cells.sp"
        netlist.write_text(BIAS_OLD)
        return fit.Fit("tt", tmp_path / "run", "header.sp", str(netlist))
    return install


def test_aborted_run_that_exits_zero_fails(fake_ngspice):
    bench = fake_ngspice(CASES / "fit_ngspice_aborted.log", 0)
    with pytest.raises(fit.FitError, match="ring_b3.*(?i:timestep too small)"):
        bench.simulate("ring_b3", "* deck\n.end\n")


def test_bad_exit_fails(fake_ngspice, tmp_path):
    quiet = tmp_path / "quiet.log"
    quiet.write_text("Circuit: deck\n")
    bench = fake_ngspice(quiet, 1)
    with pytest.raises(fit.FitError, match="pfd failed .exit 1"):
        bench.simulate("pfd", "* deck\n.end\n")


# measurements

def test_crossings_of_a_known_ramp():
    t = np.linspace(0, 1e-9, 101)
    v = 0.7 * np.abs(np.sin(2 * np.pi * 2e9 * t))
    rises = fit.crossings(t, v, 0.35)
    falls = fit.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(1 / 12 / 2e9, rel=1e-2)
    assert falls[0] == pytest.approx(5 / 12 / 2e9, rel=1e-2)


def test_matched_window_of_known_currents():
    v = np.linspace(0.05, 0.65, 121)
    up = 60e-6 * np.ones_like(v)
    down = 60e-6 * (1 - np.clip(0.2 - v, 0, None) * 2 - np.clip(v - 0.5, 0, None) * 4)
    low, high = fit.matched_window(v, up, down, 0.10)
    # 2 (up - dn) / (up + dn) = 0.1 where dn = 0.9048 up
    assert low == pytest.approx(0.2 - 0.0952 / 2 / 1.0, abs=2e-3)
    assert high == pytest.approx(0.5 + 0.0952 / 4, abs=2e-3)
    low_swapped, high_swapped = fit.matched_window(v, down, up, 0.10)
    assert (low_swapped, high_swapped) == pytest.approx((low, high))


def test_no_matched_window_fails():
    v = np.linspace(0.1, 0.6, 11)
    with pytest.raises(fit.FitError, match="never match"):
        fit.matched_window(v, 60e-6 * np.ones(11), 40e-6 * np.ones(11), 0.10)


# charge through the PFD

OFFSETS = (-15e-12, -3e-12, 0.0, 3e-12, 15e-12)


def test_charge_slopes_and_offset_of_no_net_charge():
    # 80 uA on the DN side, 70 uA on the UP side, no net charge 1 ps early (fb 1 ps ahead)
    charge = [80e-6 * (o + 1e-12) if o < -1e-12 else 70e-6 * (o + 1e-12) for o in OFFSETS]
    found = fit.charge_figures(OFFSETS, charge)
    assert found["g_up_a"] == pytest.approx(70e-6, rel=0.1)
    assert found["g_dn_a"] == pytest.approx(80e-6, rel=0.1)
    # interpolated across the knee between -3 and 0 ps
    assert found["zero_s"] == pytest.approx(-1e-12, abs=0.1e-12)
    assert found["q0_c"] == pytest.approx(70e-6 * 1e-12)


def test_charge_with_the_offset_of_the_other_sign():
    charge = [75e-6 * (o - 2e-12) for o in OFFSETS]
    found = fit.charge_figures(OFFSETS, charge)
    assert found["zero_s"] == pytest.approx(+2e-12, abs=0.05e-12)
    assert found["q0_c"] < 0


@pytest.mark.parametrize("charge", [
    [1e-15, 0.5e-15, 0.0, -0.5e-15, -1e-15],        # swapped sign: charge falls with the offset
    [-1e-15, -0.5e-15, -0.2e-15, -0.1e-15, -0.05e-15],  # never positive
    [-1e-15, -0.5e-15, float("nan"), 0.5e-15, 1e-15],
])
def test_charge_that_does_not_cross_fails(charge):
    with pytest.raises(fit.FitError):
        fit.charge_figures(OFFSETS, charge)


def test_model_skew_puts_its_zero_where_the_run_found_it():
    params = {"pump": {"v": [0.2, 0.4], "i_up": [70e-6, 70e-6], "i_dn": [80e-6, 80e-6],
                       "q_pair": [0.1e-15, 0.1e-15]},
              "pfd": {"reset_s": 60e-12}}
    charge = {"q0_c": 0.0, "g_up_a": 70e-6, "g_dn_a": 80e-6, "zero_s": 1.5e-12}
    found = fit.short_pulse(params, charge, 0.3)
    # the pair leaves +0.1 fC, so DN must run alone 1.25 ps at the model's zero: zero + skew = -1.25 ps
    assert found["zero_s"] + found["skew_s"] == pytest.approx(-0.1e-15 / 80e-6, rel=1e-6)
    assert found["k_up"] == pytest.approx(1.0)
    assert found["k_dn"] == pytest.approx(1.0)


@pytest.mark.parametrize("volts, width", [(None, 120e-12), (0.3, None), (0.3, 5e-12), (0.3, 3e-9)])
def test_charge_run_needs_its_operating_point(tmp_path, volts, width):
    bench = fit.Fit.__new__(fit.Fit)
    bench.volts, bench.ref_width = volts, width
    with pytest.raises(fit.FitError):
        bench.charge()


# ring tables at the pairings of R and C

def fake_ring(bench, tmp_path, frequency):
    """bench.simulate that writes eight phases at frequency (0 for a stopped ring) and keeps each deck."""
    decks = {}

    def simulate(name, text):
        decks[name] = text
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        stop = float(re.search(r"tran 1p (\S+)", text).group(1))
        t = np.arange(0, stop, 2e-12)
        half = bench.vdd / 2
        columns = []
        for k in range(8):
            wave = half + 0.9 * half * np.sin(2 * np.pi * frequency(name) * t - k * np.pi / 4)
            columns += [t, wave]
        np.savetxt(folder / f"{name}.txt", np.column_stack(columns))
        share = re.search(r"^\.param rscale=(\S+) cscale=(\S+)$", text, re.M)
        return str(folder), (f"run_rscale = {share.group(1)}\nrun_cscale = {share.group(2)}\n" if share else "")
    bench.simulate = simulate
    return decks


def ring_bench(tmp_path, corner):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(BIAS_OLD + ".subckt sl_vco vdd vss vctrl nband pband band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 "
                       "p7\n.ends\n")
    return fit.Fit(corner, tmp_path / "run", "header.sp", str(netlist))


def test_ring_band_times_a_known_ring(tmp_path):
    bench = ring_bench(tmp_path, "tt")
    fake_ring(bench, tmp_path, lambda name: 3.2e9)
    freqs = bench.ring_band(2, [0.2, 0.3, 0.4])
    assert freqs == pytest.approx([3.2e9] * 3, rel=1e-3)


def test_stopped_ring_is_marked_at_a_pairing_and_fails_at_the_corner(tmp_path):
    bench = ring_bench(tmp_path, "ff")
    decks = fake_ring(bench, tmp_path, lambda name: 0.0)
    assert bench.ring_band(0, [0.2, 0.3, 0.4], share=1.2) == [None, None, None]
    assert ".param rscale=1.2 cscale=1.2" in decks["ring_rc12_b0"]
    with pytest.raises(fit.FitError, match="ring_b0: the ring gave 0 whole periods"):
        bench.ring_band(0, [0.2, 0.3, 0.4])


def test_pairing_overrides_the_header_before_the_cells(tmp_path):
    bench = ring_bench(tmp_path, "tt")
    lines = bench.deck("Ring", "* body", "op", share=0.8).splitlines()
    assert lines[1:4] == [".include header.sp", ".param rscale=0.8 cscale=0.8", f".include {bench.netlist}"]
    assert 'echo "run_rscale = $&run_rscale"' in lines
    assert not any(line.startswith(".param") for line in bench.deck("Ring", "* body", "op").splitlines())


def test_pairing_run_that_kept_the_header_values_fails(tmp_path):
    bench = ring_bench(tmp_path, "tt")
    fake_ring(bench, tmp_path, lambda name: 3.2e9)
    simulate = bench.simulate
    bench.simulate = lambda name, text: (simulate(name, text)[0], "run_rscale = 1.0\nrun_cscale = 1.0\n")
    with pytest.raises(fit.FitError, match="took rscale 1.0 and cscale 1.0, not 0.8"):
        bench.ring_band(2, [0.2, 0.3, 0.4], share=0.8)
    bench.simulate = lambda name, text: (simulate(name, text)[0], "run_rscale = 0.8\n")
    with pytest.raises(fit.FitError, match="no value printed for run_cscale"):
        bench.ring_band(2, [0.2, 0.3, 0.4], share=0.8)


@pytest.mark.parametrize("corner, runs", [("ff", ["rc12"]), ("ss", ["rc08"]), ("tt", ["rc08", "rc12"])])
def test_spread_reuses_the_corner_own_runs(tmp_path, corner, runs):
    bench = ring_bench(tmp_path, corner)
    # band 0 stops at R and C x1.2, every other band and pairing runs
    decks = fake_ring(bench, tmp_path, lambda name: 0.0 if name == "ring_rc12_b0" else 4e9)
    params = bench.run(["ring", "spread"], [0, 1, 2])
    assert sorted(decks) == sorted([f"ring_b{band}" for band in range(3)]
                                   + [f"ring_{tag}_b{band}" for tag in runs for band in range(3)])
    for tag, share in (("rc08", 0.8), ("rc12", 1.2)):
        table = params["spread"][tag]
        assert (table["rscale"], table["cscale"]) == (share, share)
        assert ("corner's own" in table["runs"]) == (tag not in runs)
    stopped = params["spread"]["rc12"]["bands"]["0"]
    if "rc12" in runs:
        assert stopped == {"v": params["ring"]["bands"]["0"]["v"], "stopped": stopped["v"]}
    else:
        assert stopped == params["ring"]["bands"]["0"]
    assert params["spread"]["rc08"]["bands"]["1"]["f"] == pytest.approx([4e9] * 6, rel=1e-3)


def test_spread_needs_the_ring_fit(tmp_path):
    with pytest.raises(fit.FitError, match="spread: the ring fit"):
        ring_bench(tmp_path, "tt").run(["spread"], [0])


def test_spread_table_known_and_garbled():
    assert fit.share_tag(0.8) == "rc08" and fit.share_tag(1.2) == "rc12"
    assert fit.spread_table([0.1, 0.2, 0.3], [None, 2e9, 3e9]) == {"v": [0.1, 0.2, 0.3], "stopped": [0.1]}
    assert fit.spread_table([0.1, 0.2, 0.3], [1e9, 2e9, 3e9]) == {"v": [0.1, 0.2, 0.3], "f": [1e9, 2e9, 3e9]}
    with pytest.raises(fit.FitError, match="2 frequencies for 3 points"):
        fit.spread_table([0.1, 0.2, 0.3], [1e9, 2e9])
