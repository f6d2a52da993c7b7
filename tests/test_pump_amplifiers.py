import numpy as np
import pytest

import pump_amplifiers as amplifiers
from conftest import ROOT
from pump_amplifiers import AmplifierError

CASES = ROOT / "tests" / "cases" / "pump_amplifiers"
WINDOW = (0.3, 0.5)


# tails over the window

def test_known_sweep():
    volts, tails = amplifiers.read_tails(CASES / "tails_known.txt", WINDOW, 9)
    assert volts == pytest.approx(np.linspace(0.3, 0.5, 9))
    figures = amplifiers.tail_figures(tails)
    assert figures["buffer_tail_min_ua"] == pytest.approx(30.0)
    assert figures["buffer_tail_max_ua"] == pytest.approx(46.0)
    assert figures["buffer_tail_margin_mv"] == pytest.approx(-5.0)
    assert figures["replica_tail_min_ua"] == pytest.approx(5.0)
    assert figures["replica_tail_margin_mv"] == pytest.approx(20.0)
    assert figures["buffer_offset_max_mv"] == pytest.approx(3.0)
    assert figures["buffer_offset_min_mv"] == pytest.approx(-5.0)
    assert figures["replica_offset_mv"] == pytest.approx(-2.0)


def test_table_rows_follow_the_sweep():
    volts, tails = amplifiers.read_tails(CASES / "tails_known.txt", WINDOW, 9)
    rows = amplifiers.tail_table(volts, tails).splitlines()
    assert len(rows) == 10
    assert rows[1].split() == ["0.3000", "30.00", "-5.0", "5.000", "120.0", "+3.00"]


@pytest.mark.parametrize("case", ["tails_short.txt", "tails_garbled.txt", "tails_dead_tail.txt", "absent.txt"])
def test_bad_sweep_fails(case):
    with pytest.raises(amplifiers.spicerun.SimulationError):
        amplifiers.read_tails(CASES / case, WINDOW, 9)


def test_sweep_of_another_window_fails():
    with pytest.raises(AmplifierError):
        amplifiers.read_tails(CASES / "tails_known.txt", (0.285, 0.475), 9)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert amplifiers.worst(values) == -3.0


def test_deck_sweeps_the_window_once():
    deck = amplifiers.tail_deck("* header", ".option x", 0.7, WINDOW, 9, "lo lo lo lo hi")
    assert deck.count("\ndc Vout 0.300000 0.512500 0.025000\n") == 1
    assert "Xcpidle lo hi lo hi vout icpidle lo lo lo lo hi vdd 0 cp" in deck
    assert "@n.xcpidle.nbuftail[vdssat]" in deck.split("save all")[1].splitlines()[0]


# settled start of a static run

TIME = np.linspace(0.0, 8e-9, 801)
VOLTS = np.array([0.3, 0.4, 0.5])


def settled(replica_error=(0.002, -0.004, 0.001), slope=0.0):
    replica = np.tile(VOLTS + np.array(replica_error), (TIME.size, 1))
    vbp = 0.52 + slope * TIME[:, None] + np.zeros((1, 3))
    return replica, vbp


def test_settled_run_passes_with_its_worst():
    replica, vbp = settled()
    error, drift = amplifiers.check_settled(TIME, replica, vbp, VOLTS, 4e-9, 8e-9)
    assert error == pytest.approx(-0.004)
    assert drift == pytest.approx(0.0, abs=1e-12)


def test_slewing_replica_fails():
    # the transient fallback's state: replica node at 0 V, vbp falling 0.6 mV/ns
    replica = np.zeros((TIME.size, 3))
    vbp = 0.6 - 0.6e6 * TIME[:, None] + np.zeros((1, 3))
    with pytest.raises(AmplifierError, match="not settled"):
        amplifiers.check_settled(TIME, replica, vbp, VOLTS, 4e-9, 8e-9)


@pytest.mark.parametrize("slope", [0.5e6, -0.5e6])
def test_drifting_gate_fails_either_way(slope):
    replica, vbp = settled(slope=slope)
    with pytest.raises(AmplifierError):
        amplifiers.check_settled(TIME, replica, vbp, VOLTS, 4e-9, 8e-9)


def test_drift_below_the_limit_passes_with_its_sign():
    replica, vbp = settled(slope=-0.1e6)
    assert amplifiers.check_settled(TIME, replica, vbp, VOLTS, 4e-9, 8e-9)[1] == pytest.approx(-0.4e-3, rel=1e-6)


def test_replica_error_beyond_the_limit_fails():
    replica, vbp = settled(replica_error=(0.002, 0.025, 0.0))
    with pytest.raises(AmplifierError):
        amplifiers.check_settled(TIME, replica, vbp, VOLTS, 4e-9, 8e-9)


def test_mismatched_or_short_records_fail():
    replica, vbp = settled()
    with pytest.raises(AmplifierError):
        amplifiers.check_settled(TIME, replica[:, :2], vbp, VOLTS, 4e-9, 8e-9)
    with pytest.raises(AmplifierError):
        amplifiers.check_settled(TIME, replica, vbp, VOLTS, 4e-9, 9e-9)
    replica[500, 1] = np.nan
    with pytest.raises(AmplifierError):
        amplifiers.check_settled(TIME, replica, vbp, VOLTS, 4e-9, 8e-9)


def test_nodeset_starts_each_pump_at_its_point():
    line = amplifiers.settled_nodes(["x0.xcp", "x1.xcp"], [0.3, 0.4])
    assert line == (".nodeset v(x0.xcp.replica)=0.30000 v(x0.xcp.dump)=0.30000 "
                    "v(x1.xcp.replica)=0.40000 v(x1.xcp.dump)=0.40000")


# settling time

STEP_TIME = np.linspace(0.0, 200e-9, 20001)


def step(start, final, tau=10e-9, event=20e-9):
    return np.where(STEP_TIME < event, start, final + (start - final) * np.exp(-(STEP_TIME - event) / tau))


@pytest.mark.parametrize("start", [0.5, 1.5])
def test_settle_time_of_a_step_either_way(start):
    # within 1% of 1.0 once 0.5 exp(-t/tau) < 0.01, t = tau ln 50
    time, final = amplifiers.settle_time(STEP_TIME, step(start, 1.0), 20e-9, 150e-9)
    assert time == pytest.approx(10e-9 * np.log(50), rel=2e-3)
    assert final == pytest.approx(1.0, rel=1e-6)


def test_settle_time_scales_with_the_time_constant():
    fast = amplifiers.settle_time(STEP_TIME, step(0.5, 1.0, 5e-9), 20e-9, 150e-9)[0]
    slow = amplifiers.settle_time(STEP_TIME, step(0.5, 1.0, 20e-9), 20e-9, 150e-9)[0]
    assert slow / fast == pytest.approx(4.0, rel=1e-2)


def test_quiet_record_settles_at_once():
    assert amplifiers.settle_time(STEP_TIME, np.full_like(STEP_TIME, 2.0), 20e-9, 150e-9)[0] == 0.0


def test_unsettled_or_garbled_record_fails():
    with pytest.raises(AmplifierError):
        amplifiers.settle_time(STEP_TIME, step(0.5, 1.0, 100e-9), 20e-9, 150e-9)
    with pytest.raises(AmplifierError):
        amplifiers.settle_time(STEP_TIME, step(0.5, 1.0), 160e-9, 150e-9)
    values = step(0.5, 1.0)
    values[100] = np.nan
    with pytest.raises(AmplifierError):
        amplifiers.settle_time(STEP_TIME, values, 20e-9, 150e-9)
    with pytest.raises(AmplifierError):
        amplifiers.settle_time(STEP_TIME[:10], step(0.5, 1.0), 20e-9, 150e-9)
