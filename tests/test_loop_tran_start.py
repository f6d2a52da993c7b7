import numpy as np
import pytest

import loop_tran

TIME = np.arange(0.0, 15e-9, 3e-12)


def test_a_flat_start_reads_no_drift_whatever_follows():
    vctl = np.where(TIME < loop_tran.DIVIDER_ON, 0.40, 0.40 + 1e8 * (TIME - loop_tran.DIVIDER_ON))
    assert loop_tran.idle_drift(TIME, vctl, loop_tran.DIVIDER_ON) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_pump_left_on_reads_its_drift_either_way(sign):
    vctl = 0.40 + sign * 20e-3 * TIME / loop_tran.DIVIDER_ON
    drift = loop_tran.idle_drift(TIME, vctl, loop_tran.DIVIDER_ON)
    assert drift == pytest.approx(20e-3, rel=0.01)
    assert drift > loop_tran.IDLE_DRIFT


def test_the_idle_pump_of_the_slow_corner_passes():
    vctl = 0.3905 + 0.2e-3 * np.sin(TIME / 1e-9)
    assert loop_tran.idle_drift(TIME, vctl, loop_tran.DIVIDER_ON) < loop_tran.IDLE_DRIFT


@pytest.mark.parametrize("damage", ["nan", "short", "late", "one"])
def test_a_missing_or_garbled_probe_fails(damage):
    time, vctl = TIME.copy(), np.full(TIME.shape, 0.40)
    until = loop_tran.DIVIDER_ON
    if damage == "nan":
        vctl[10] = np.nan
    elif damage == "short":
        vctl = vctl[:-1]
    elif damage == "late":
        until = -1.0
    else:
        time, vctl = time[:1], vctl[:1]
    with pytest.raises(loop_tran.LoopError):
        loop_tran.idle_drift(time, vctl, until)


def initial_text(stand_ins):
    return " ".join(loop_tran.initial_lines(0.40, 0.40, stand_ins, {"xcore.outp": 0.3}, 12, 20))


def test_the_pfd_starts_idle_with_its_outputs_held():
    text = initial_text(())
    for node in ("refstore", "fbstore", "refout", "fbout"):
        assert f"v(xcore.xpfd.{node})={{vdd}}" in text
    assert "v(xcore.outp)=0.31" in text


def test_a_stand_in_pfd_gets_no_transistor_state():
    assert "xcore.xpfd" not in initial_text(("pfd",))
