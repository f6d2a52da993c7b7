import re

import numpy as np
import pytest

import pump


def evaluate(expression, time):
    body = expression.split("=", 1)[1].replace("tanh", "np.tanh")
    return eval(body, {"np": np, "time": time})


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_a_smooth_pulse_keeps_the_ramp_midpoints_and_slope():
    time = np.arange(0.0, 6e-9, 0.1e-12)
    volts = evaluate(pump.smooth_pulses(0.7, [1e-9], 2e-9), time)
    assert volts[0] == pytest.approx(0.7, abs=1e-9)
    assert volts[-1] == pytest.approx(0.7, abs=1e-9)
    assert volts[np.searchsorted(time, 2e-9)] == pytest.approx(0.0, abs=1e-9)
    falling = time[np.argmax(volts < 0.35)]
    rising = time[np.argmax((time > 2e-9) & (volts > 0.35))]
    assert falling == pytest.approx(1e-9 + 10e-12, abs=0.2e-12)
    assert rising == pytest.approx(3e-9 + 10e-12, abs=0.2e-12)
    slope = np.max(np.abs(np.diff(volts) / np.diff(time)))
    assert slope == pytest.approx(0.7 / 20e-12, rel=0.01)


def test_smooth_pulses_follow_their_own_times():
    time = np.arange(0.0, 12e-9, 0.1e-12)
    volts = evaluate(pump.smooth_pulses(0.7, [1e-9, 5.05e-9], 2e-9), time)
    falls = time[1:][(volts[1:] < 0.35) & (volts[:-1] >= 0.35)]
    assert falls == pytest.approx([1.01e-9, 5.06e-9], abs=0.2e-12)


@pytest.mark.parametrize("falls, width", [([], 2e-9), ([1e-9], 10e-12)])
def test_a_smooth_source_without_pulses_fails(falls, width):
    with pytest.raises(ValueError):
        pump.smooth_pulses(0.7, falls, width)


def test_the_first_curve_deck_keeps_its_pulse_sources(signoff_files):
    deck = pump.curve_deck(None, 0.7, "curve.txt")
    assert re.search(r"(?m)^Vr rsrc 0 pulse\(", deck) and re.search(r"(?m)^Vf fsrc 0 pwl\(", deck)
    assert pump.CURVE_PATHS[0] == ("pulse", "pump")
    with pytest.raises(ValueError):
        pump.curve_deck(None, 0.7, "curve.txt", "sine")


def test_the_smooth_curve_deck_has_no_breakpoints_and_steps_its_divider_edges(signoff_files):
    deck = pump.curve_deck(None, 0.7, "curve.txt", "smooth")
    assert "pwl(" not in deck and "pulse(" not in deck
    assert not re.search(r"(?m)^V[rf] ", deck)
    ref = re.search(r"(?m)^Br rsrc 0 (V = .*)$", deck)[1]
    fb = re.search(r"(?m)^Bf fsrc 0 (V = .*)$", deck)[1]
    time = np.arange(0.0, 87e-9, 0.1e-12)
    edges = []
    for expression in (ref, fb):
        volts = evaluate(expression, time)
        edges.append(time[1:][(volts[1:] < 0.35) & (volts[:-1] >= 0.35)])
    # edge 0 is at zero offset, edge k + 1 at CURVE_OFFSETS[k], positive where the divider's edge comes later
    count = len(pump.CURVE_OFFSETS) + 1
    offsets = edges[1][:count] - edges[0][:count]
    assert offsets[0] == pytest.approx(0.0, abs=0.2e-12)
    assert offsets[1:] == pytest.approx(pump.CURVE_OFFSETS, abs=0.2e-12)


def test_sources_missing_from_the_pulse_deck_fail():
    with pytest.raises(ValueError):
        pump.smooth_sources("title\nVr rsrc 0 0\n.end\n", "V = 1", "V = 1")
    with pytest.raises(ValueError):
        pump.smooth_sources("title\nVr rsrc 0 0\nVf fsrc 0 0\nVf fsrc 0 0\n.end\n", "V = 1", "V = 1")
    swapped = pump.smooth_sources("title\nVr rsrc 0 0\nVf fsrc 0 0\n.end\n", "V = 1", "V = 2")
    assert "Br rsrc 0 V = 1\n" in swapped and "Bf fsrc 0 V = 2\n" in swapped


def fake_runs(monkeypatch, outcomes):
    """spicerun.run_deck replaced by one that fails with the given messages in turn and records each deck."""
    decks = []

    def run(deck, name, folder=None, minutes=30):
        decks.append((name, deck))
        message = outcomes[len(decks) - 1]
        if message:
            raise pump.spicerun.SimulationError(f"{name}: ngspice failed ({message})")
        return ""

    monkeypatch.setattr(pump.spicerun, "run_deck", run)
    return decks


TIMESTEP = "doAnalyses: TRAN:  Timestep too small; time = 3.435e-08"


def test_a_timestep_failure_moves_to_the_next_path(signoff_files, monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [TIMESTEP, TIMESTEP, None])
    assert pump.run_curve_deck(None, 0.7, "curve.txt", "curve", tmp_path) == 2
    assert [name for name, _ in decks] == ["curve", "curve_path1", "curve_path2"]
    assert pump.spicerun.option_line("pump retry") in decks[1][1]
    assert "Br rsrc" in decks[2][1] and pump.spicerun.option_line("pump") + "\n" in decks[2][1]


def test_the_first_path_that_runs_is_kept(signoff_files, monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [None])
    assert pump.run_curve_deck(None, 0.7, "curve.txt", "curve", tmp_path) == 0
    assert len(decks) == 1 and "pwl(" in decks[0][1]


def test_the_last_path_runs_gear(signoff_files, monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [TIMESTEP] * 3 + [None])
    assert pump.run_curve_deck(None, 0.7, "curve.txt", "curve", tmp_path) == 3
    assert "method=gear" in decks[3][1] and "method=trap" not in decks[3][1]


def test_every_path_stopping_fails(signoff_files, monkeypatch, tmp_path):
    fake_runs(monkeypatch, [TIMESTEP] * len(pump.CURVE_PATHS))
    with pytest.raises(pump.spicerun.SimulationError, match="every curve path"):
        pump.run_curve_deck(None, 0.7, "curve.txt", "curve", tmp_path)


def test_another_failure_is_not_run_again(signoff_files, monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["singular matrix", None])
    with pytest.raises(pump.spicerun.SimulationError, match="singular"):
        pump.run_curve_deck(None, 0.7, "curve.txt", "curve", tmp_path)
    assert len(decks) == 1
