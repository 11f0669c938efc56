"""The power_down deck's own figures, its control block run on first-order stand-ins for the bias."""

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "power_down.sp"
STANDIN = ROOT / "tests" / "cases" / "power_down_standin.sp"
DEVICE_LINES = (".include", "xbias", "nln", "nlp", "xcp")
WAIT_NS = 256.0


def standin_deck(nband_tau, pband_tau, cold_ramp=0):
    """The bench deck with its devices replaced by the stand-in, at 0.7 V."""
    lines = [DECK.read_text().splitlines()[0], ".param vdd=0.7"]
    for line in DECK.read_text().splitlines()[1:]:
        if line.split() and line.split()[0].lower() in DEVICE_LINES:
            continue
        if line.strip().lower() == ".control":
            lines += STANDIN.read_text().splitlines()
            lines.append(f".param nband_tau = {nband_tau} pband_tau = {pband_tau} cold_ramp = {cold_ramp}")
            lines += [line, "set num_threads=1"]
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(tmp_path, nband_tau, pband_tau, cold_ramp=0):
    deck = tmp_path / "power_down_standin.sp"
    deck.write_text(standin_deck(nband_tau, pband_tau, cold_ramp))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    assert "band_margin_ns" in found, text
    return {name: value if value == "failed" else float(value) for name, value in found.items()}


def within_ns(tau_s, swing):
    """Time for a first-order leg to come within 0.5 mV of its end after a step of swing (V)."""
    return tau_s * 1e9 * math.log(swing / 0.5e-3)


def test_figures_of_first_order_legs(tmp_path):
    values = figures(tmp_path, "30n", "20n")
    assert values["bias_wait_start_ns"] == pytest.approx(WAIT_NS, abs=0.01)
    assert values["bias_wait_wake_ns"] == pytest.approx(WAIT_NS, abs=0.01)
    nband, pband = within_ns(30e-9, 0.44), within_ns(20e-9, 0.48)
    for prefix in ("nband_start", "nband"):
        assert values[f"{prefix}_within_0p5mv_ns"] == pytest.approx(nband, abs=1.0)
    for prefix in ("pband_start", "pband"):
        assert values[f"{prefix}_within_0p5mv_ns"] == pytest.approx(pband, abs=1.0)
    assert values["nband_margin_ns"] == pytest.approx(WAIT_NS - nband, abs=1.0)
    assert values["band_within_0p5mv_ns"] == pytest.approx(nband, abs=1.0)
    assert values["band_margin_ns"] == pytest.approx(WAIT_NS - nband, abs=1.0)
    assert "trap_step_ns" not in values


def test_slower_leg_sets_the_margin_in_either_order(tmp_path):
    values = figures(tmp_path, "20n", "30n")
    pband = within_ns(30e-9, 0.48)
    assert values["nband_within_0p5mv_ns"] == pytest.approx(within_ns(20e-9, 0.44), abs=1.0)
    assert values["band_within_0p5mv_ns"] == pytest.approx(pband, abs=1.0)
    assert values["band_margin_ns"] == pytest.approx(WAIT_NS - pband, abs=1.0)


def test_leg_still_moving_at_the_end_voids_the_figures(tmp_path):
    # With 2 us, nband is still rising at 4.9 us and lies far below that value 1 us after the wake.
    values = figures(tmp_path, "2u", "20n")
    assert values["nband_start_margin_ns"] < -4000
    assert values["nband_within_0p5mv_ns"] == "failed"
    assert values["band_within_0p5mv_ns"] == "failed"
    assert values["band_margin_ns"] == "failed"
    assert values["pband_within_0p5mv_ns"] == pytest.approx(within_ns(20e-9, 0.48), abs=1.0)


def test_ramped_start_keeps_the_first_start_only(tmp_path):
    values = figures(tmp_path, "20n", "30n", cold_ramp="1u")
    pband = within_ns(30e-9, 0.48)
    assert values["bias_wait_start_ns"] == pytest.approx(WAIT_NS, abs=0.01)
    assert values["pband_start_within_0p5mv_ns"] == pytest.approx(pband, abs=1.0)
    assert values["band_margin_ns"] == pytest.approx(WAIT_NS - pband, abs=1.0)
    assert not {"op_converged", "bias_wait_wake_ns", "band_within_0p5mv_ns", "power_on_uw"} & set(values)
