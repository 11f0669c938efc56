"""The loop bench's run plan: reference steps, the settling run's length and the model's mid-run start."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

T = loop.T_REF


def test_phase_step_brings_the_reference_earlier_from_its_edge_on():
    edges = loop.reference_edges(1e-9, 6, phase_at=3, phase_lead=10e-12)
    periods = np.diff(edges)
    assert periods[:2] == pytest.approx([T, T], abs=1e-18)
    # the stepped edge arrives early, so t_fb - t_ref grows by the same 10 ps
    assert periods[2] == pytest.approx(T - 10e-12, abs=1e-18)
    assert periods[3:] == pytest.approx([T, T], abs=1e-18)
    assert edges[3] == pytest.approx(1e-9 + 3 * T - 10e-12, abs=1e-18)


def test_frequency_step_shortens_the_period_after_its_edge():
    edges = loop.reference_edges(0.0, 6, phase_at=1, phase_lead=10e-12, freq_at=3, freq_step=0.01)
    periods = np.diff(edges)
    assert periods[1:3] == pytest.approx([T, T], abs=1e-18)
    assert periods[3:] == pytest.approx([T / 1.01] * 2, abs=1e-18)
    # a slower reference would lengthen it
    slow = np.diff(loop.reference_edges(0.0, 6, freq_at=3, freq_step=-0.01))
    assert slow[4] > T > periods[4]


def test_frequency_step_before_the_phase_step_fails():
    with pytest.raises(ValueError):
        loop.reference_edges(0.0, 8, phase_at=5, phase_lead=10e-12, freq_at=2, freq_step=0.01)


def decay(cycles, start_ps, settled_ps, ratio):
    return (settled_ps + (start_ps - settled_ps) * ratio ** np.arange(cycles)) * 1e-12


def test_settling_run_ends_judged_cycles_after_the_model_settles():
    # 10 ps falling by half a cycle toward -1 ps: 11 x 0.5^k is under 0.5 ps from k = 5 on
    cycles, first = loop.settle_cycles(decay(60, 10.0, -1.0, 0.5), 0.5e-12, 20, 60)
    assert (first, cycles) == (5, 25)


def test_a_slow_model_keeps_every_cycle():
    cycles, first = loop.settle_cycles(decay(60, 10.0, 0.0, 0.95), 0.5e-12, 20, 60)
    assert (cycles, first) == (60, 40)


def test_a_late_excursion_counts_whichever_sign():
    for sign in (+1, -1):
        errors = np.zeros(60)
        errors[30] = sign * 0.8e-12
        assert loop.settle_cycles(errors, 0.5e-12, 20, 60) == (51, 31)


@pytest.mark.parametrize("errors", [np.zeros(59), np.r_[np.zeros(59), np.nan], np.zeros((60, 1))])
def test_settling_run_length_refuses_a_garbled_model(errors):
    with pytest.raises(ValueError):
        loop.settle_cycles(errors, 0.5e-12, 20, 60)


def test_mid_run_start_is_read_before_the_next_feedback_edge():
    t = np.linspace(0, 20e-9, 20001)
    vctrl = 0.30 + 1e6 * t           # 1 mV a ns
    mid = 0.31 - 1e6 * t
    fb = np.array([2e-9, 6e-9, 10e-9])
    state = loop.state_before(t, vctrl, mid, fb, 3e-9)
    assert state["at"] == pytest.approx(6e-9 - 0.4 * T)
    assert state["vctrl"] == pytest.approx(0.30 + 1e-3 * (6 - 1.6), abs=1e-6)
    assert state["vc1"] == pytest.approx(0.31 - 1e-3 * (6 - 1.6), abs=1e-6)


def test_mid_run_start_without_a_later_edge_fails():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        loop.state_before(t, np.zeros_like(t), np.zeros_like(t), np.array([2e-9]), 5e-9)


def test_sampler_becomes_its_load_and_the_prescaler_goes():
    top = ("xbbs vdd vss refb fbb bbs_q sl_bbs\nCx fbb vss 1f\n"
           "xpresc vdd vss p2 presc_q sl_presc\nxcp a b sl_cp\n")
    pruned = loop.listeners_as_loads(top)
    assert "sl_bbs" not in pruned and "sl_presc" not in pruned
    assert "Nbbs_dn vss fbb vss vss nmos_rvt l=20n nfin=3" in pruned
    assert "xcp a b sl_cp" in pruned and "Cx fbb vss 1f" in pruned


def test_unexpected_sampler_instance_fails():
    with pytest.raises(RuntimeError):
        loop.listeners_as_loads("xbbs vdd vss fbb refb bbs_q sl_bbs\nxpresc vdd vss p2 presc_q sl_presc\n")


def test_a_refused_waveform_is_a_stop(tmp_path, monkeypatch):
    # a run that ends well but writes a repeated time point is repeated at the finer step
    bench = loop.Bench.__new__(loop.Bench)
    bench.dir, bench.cpu_total, bench.log = str(tmp_path), 0.0, open(tmp_path / "log", "w")
    (tmp_path / "run.txt").write_text("1e-12 0.1 2e-12 0.2\n1e-12 0.1 2e-12 0.2\n")
    monkeypatch.setattr(loop.Bench, "write_deck", lambda self, name, *args, **kwargs: str(tmp_path / "run.sp"))

    class Done:
        returncode = 0

    def ngspice(command, cwd, stdout, stderr, check):
        stdout.write("cpu_seconds 1.0 0.1\n")
        return Done()

    monkeypatch.setattr(loop.subprocess, "run", ngspice)
    with pytest.raises(loop.StepStall):
        bench.simulate_once("run", 0.3, [], 1e-9, maxstep="5p", names=["a", "b"])
    # a garbled waveform is no stop: it fails
    (tmp_path / "run.txt").write_text("1e-12 x 2e-12 0.2\n")
    with pytest.raises(ValueError):
        bench.simulate_once("run", 0.3, [], 1e-9, maxstep="5p", names=["a", "b"])
