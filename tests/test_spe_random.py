"""Short tests of the random static phase error bench's measurement on inputs with known answers."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spe_random  # noqa: E402

PS = 1e-12
STEP = 1e-12


def pulse_pairs(up, dn, width=60e-12, edge=20e-12, period=4e-9, first=1e-9, pairs=8):
    """Pump current of equal UP and DN pulses, UP sourcing up amperes and DN sinking dn."""
    t = np.arange(0.0, first + pairs * period + STEP / 2, STEP)
    current = np.zeros_like(t)
    for k in range(pairs):
        start = first + k * period
        shape = np.interp(t, [start, start + edge, start + edge + width, start + 2 * edge + width], [0, 1, 1, 0],
                          left=0, right=0)
        current += (up - dn) * shape
    return t, current


# pump charge

def test_pump_known_answer():
    # 2.5 uA more UP than DN over 80 ps of flat top and edges a pair, at code 19
    t, current = pulse_pairs(50e-6, 47.5e-6)
    charge = spe_random.net_charge(t, current, spe_random.Q_START, spe_random.Q_STOP)
    assert charge == pytest.approx(3 * 2.5e-6 * 80e-12, rel=1e-3)
    assert spe_random.pump_ps(charge, 3, 19) == pytest.approx(2.5e-6 * 80e-12 / (19 * 2.5e-6) / PS, rel=1e-3)


def test_pump_sign_follows_net_charge():
    t, current = pulse_pairs(47.5e-6, 50e-6)
    charge = spe_random.net_charge(t, current, spe_random.Q_START, spe_random.Q_STOP)
    assert spe_random.pump_ps(charge, 3, 19) == pytest.approx(-80e-12 / 19 / PS, rel=1e-3)


def test_charge_window_ends_are_interpolated():
    t = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 2e-6, 0.0])
    assert spe_random.net_charge(t, current, 0.5e-9, 1.5e-9) == pytest.approx(1.5e-15, rel=1e-12)


@pytest.mark.parametrize("t, current, window", [
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0], (0.0, 2e-9)),
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0], (0.0, 1e-9)),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], (0.0, 3e-9)),
    ([0.0, 1e-9], [0.0, 1.0, 0.0], (0.0, 1e-9)),
])
def test_bad_waveforms_fail(t, current, window):
    with pytest.raises(ValueError):
        spe_random.net_charge(np.array(t), np.array(current), *window)


# printed figures

def test_printed_value_known_answer():
    text = "replica_ps = 105.254\nflop_diff_ps = -0.971\nrefbuf_diff_ps = 1.375\n"
    assert spe_random.printed_value(text, "flop_diff_ps") == -0.971
    assert spe_random.printed_value(text, "refbuf_diff_ps") == 1.375


@pytest.mark.parametrize("text", ["replica_ps = 105.254\n", "flop_diff_ps = \n", "flop_diff_ps = abc\n",
                                  "flop_diff_ps = nan\n", "flop_diff_ps = 1.0\nflop_diff_ps = 2.0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        spe_random.printed_value(text, "flop_diff_ps")


def test_log_errors_are_found():
    assert spe_random.ERRORS.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert spe_random.ERRORS.search("Error: measure  tx  when(WHEN) : out of interval")
    assert spe_random.ERRORS.search(" meas tran tx when v(a)=2 rise=1 failed!")
    assert not spe_random.ERRORS.search("Warning: Dynamic gmin stepping failed\nNote: Simulation executed")


# statistics and budget

def test_summary_known_answer():
    values = {"seed01": 1.0, "seed02": 3.0, "seed03": 5.0}
    summary = spe_random.term_summary(values, 2.0)
    assert summary["mean"] == pytest.approx(3.0)
    assert summary["shift"] == pytest.approx(1.0)
    assert summary["sigma"] == pytest.approx(2.0)
    assert summary["worst_seed"] == "seed03"


def test_farthest_seed_in_either_order():
    first = spe_random.term_summary({"seed01": 3.0, "seed02": -4.0}, 0.0)
    second = spe_random.term_summary({"seed01": -4.0, "seed02": 3.0}, 0.0)
    assert (first["worst_seed"], first["worst"]) == ("seed02", -4.0)
    assert (second["worst_seed"], second["worst"]) == ("seed01", -4.0)
    # measured from the nominal, not from zero
    assert spe_random.term_summary({"seed01": 3.0, "seed02": -2.0}, 2.0)["worst_seed"] == "seed02"


@pytest.mark.parametrize("values, nominal", [({"seed01": 1.0}, 0.0), ({"seed01": 1.0, "seed02": math.nan}, 0.0),
                                             ({"seed01": 1.0, "seed02": 2.0}, math.inf)])
def test_bad_summary_fails(values, nominal):
    with pytest.raises(ValueError):
        spe_random.term_summary(values, nominal)


def test_budget_known_answer():
    rss, total = spe_random.budget(2.1, [3.0, 4.0, 0.0])
    assert rss == pytest.approx(5.0)
    assert total == pytest.approx(17.1)


@pytest.mark.parametrize("systematic, sigmas", [(2.1, []), (2.1, [1.0, -1.0]), (2.1, [math.nan]), (-2.1, [1.0])])
def test_bad_budget_fails(systematic, sigmas):
    with pytest.raises(ValueError):
        spe_random.budget(systematic, sigmas)


# netlists and folders

KIT = """\
.subckt CELL_ASAP7_75t_R VSS VDD A Y
* comment
MM0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.027
x_PM_CELL%A vss A N_1 PM_CELL%A
.ends
.subckt PM_CELL%A vss 1 2
r1 1 2 10
.ends
.subckt OTHER_ASAP7_75t_R A
.ends
"""


def test_kit_cells_for_ngspice():
    cells = spe_random.kit_cells(KIT, ["CELL_ASAP7_75t_R"])
    assert set(cells) == {"CELL_ASAP7_75t_R", "PM_CELL%A"}
    device = [line for line in cells["CELL_ASAP7_75t_R"] if line.startswith("N")]
    assert device == ["NMM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2"]


def test_renamed_copy():
    lines = spe_random.kit_cells(KIT, ["CELL_ASAP7_75t_R"])["CELL_ASAP7_75t_R"]
    copy = spe_random.renamed(lines, "CELL_x1", {"PM_CELL%A": "PM_CELL%A_x1"})
    assert copy[0] == ".subckt CELL_x1 VSS VDD A Y"
    assert copy[-1] == ".ends CELL_x1"
    assert copy[2].endswith(" PM_CELL%A_x1")


def test_new_folder_never_reuses_a_run(tmp_path):
    first = spe_random.new_folder(str(tmp_path))
    (pathlib.Path(first) / "spe_random.txt").write_text("kept")
    second = spe_random.new_folder(str(tmp_path))
    assert pathlib.Path(first).name == "run01" and pathlib.Path(second).name == "run02"
    assert (pathlib.Path(first) / "spe_random.txt").read_text() == "kept"
