import re

import numpy as np
import pytest

import noise
import pump
import spicerun

VDD = 0.7


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CWIRE", "0.15f")


def fake_run(widths, decks):
    """A run_deck that writes the reset pulses on the deck's own wrdata vectors, up and down with the given
    widths (s) from 10 ps after the judged cycle starts."""
    def run(deck, name, folder, minutes=30):
        decks.append(deck)
        line = re.search(r"(?m)^wrdata (\S+) (.+)$", deck)
        output, vectors = line.group(1), line.group(2).split()
        time = np.arange(0.0, pump.STATIC_START + pump.PERIOD, 1e-12)
        columns = [np.zeros_like(time) for _ in vectors]
        for column, width in zip((vectors.index("v(x0.up)"), vectors.index("v(x0.dn)")), widths):
            start = pump.STATIC_START + 10e-12
            columns[column] = np.where((time >= start) & (time < start + width), VDD, 0.0)
        np.savetxt(folder / output, np.column_stack([value for column in columns for value in (time, column)]))
        return ""
    return run


def test_the_reset_pulse_is_the_mean_of_up_and_down(signoff_files, monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(spicerun, "run_deck", fake_run((60e-12, 80e-12), decks))
    assert noise.pump_on_time(tmp_path) == pytest.approx(70e-12, abs=2e-12)
    assert "v(x0.up) v(x0.dn)" in decks[0]


def test_the_pulses_are_read_from_their_own_columns(signoff_files, monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "run_deck", fake_run((40e-12, 120e-12), []))
    assert noise.pump_on_time(tmp_path) == pytest.approx(80e-12, abs=2e-12)


def test_a_missing_pulse_fails(signoff_files, monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "run_deck", fake_run((60e-12, 0.0), []))
    with pytest.raises(noise.BenchError):
        noise.pump_on_time(tmp_path)


def test_a_run_that_wrote_nothing_fails(signoff_files, monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "run_deck", lambda deck, name, folder, minutes=30: "")
    with pytest.raises(spicerun.SimulationError):
        noise.pump_on_time(tmp_path)
