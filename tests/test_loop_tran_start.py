import math
from pathlib import Path

import numpy as np
import pytest

import loop_tran as lt

VDD = 0.7
START_VCTL = 0.40
GAIN = 3.2e9


def bisection(frequencies, target):
    low, high = 0, len(frequencies) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if frequencies[middle] < target else (low, middle)
    return low, high


# band search

@pytest.mark.parametrize("seed", range(5))
def test_the_search_ends_on_the_pair_that_bisection_finds(seed):
    rng = np.random.default_rng(seed)
    for _ in range(400):
        steps = rng.uniform(1.015, 1.06, 31)
        frequencies = rng.uniform(1.8e9, 3.2e9) * np.concatenate([[1.0], np.cumprod(steps)])
        target = rng.uniform(0.9 * frequencies[0], 1.1 * frequencies[-1])
        asked = []
        found = lt.bracketing_codes(lambda code: asked.append(code) or frequencies[code], target)
        assert found == bisection(frequencies, target)
        assert len(asked) == len(set(asked))


@pytest.mark.parametrize("step", (1.026, 1.036, 1.041))
@pytest.mark.parametrize("offset", (0.2, 0.5, 0.8))
def test_a_smooth_table_takes_fewer_steps_than_bisection(step, offset):
    frequencies = 2.4e9 * step ** np.arange(32)
    for low in range(2, 29):
        target = frequencies[low] * step ** offset
        asked = []
        assert lt.bracketing_codes(lambda code: asked.append(code) or frequencies[code], target) == (low, low + 1)
        assert len(asked) <= 4, (low, asked)


def test_codes_that_fall_still_end_on_a_bracketing_pair():
    frequencies = 3.0e9 * 1.035 ** np.arange(32)
    frequencies[14:17] = frequencies[13]
    low, high = lt.bracketing_codes(lambda code: frequencies[code], frequencies[13] * 1.01)
    assert high == low + 1
    assert frequencies[low] < frequencies[13] * 1.01 <= frequencies[high]


@pytest.mark.parametrize("bad", (float("nan"), 0.0, -1e9))
def test_a_code_without_a_frequency_fails(bad):
    frequencies = 3.0e9 * 1.035 ** np.arange(32)
    with pytest.raises(lt.LoopError, match="no frequency"):
        lt.bracketing_codes(lambda code: bad if code == 12 else frequencies[code], frequencies[12] * 1.01)


# the start of the transistor runs

class FakeRuns:
    """Runs whose decks are held by name, and whose records come from `record` below."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.decks = {}

    def run(self, deck, name, minutes=600):
        self.decks[name] = deck
        return ""


def record(deck, frequency_at):
    """Columns as loop_deck writes them, for a deck that fake_deck described: the oscillator at
    frequency_at(vctl), the divider from DIVIDER_ON with rising edges at 9 and 13 ns, vctl pulled down 5 mV
    by the first of them, and the copy of the reference rising at 1.02 ns."""
    stop = deck["stop"]
    time = np.arange(0.0, stop, 1e-12)
    frequency = frequency_at(deck["vctl"])
    divider = np.where(time > lt.DIVIDER_ON, VDD / 2 * (1 - np.cos(2 * math.pi * (time - 8e-9) / 4e-9)), 0.0)
    columns = [
        np.zeros_like(time),
        divider,
        VDD / 2 * (1 + np.sin(2 * math.pi * frequency * time)),
        deck["vctl"] - 5e-3 * (time > 9.05e-9),
        VDD * (time > 1.02e-9),
        np.full_like(time, deck["vctl"]),
        divider,
    ]
    return time, np.column_stack(columns)


@pytest.fixture
def fake_probes(monkeypatch, tmp_path):
    """prepare() on FakeRuns; returns a function that runs it with the oscillator at frequency_at(vctl)."""
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(lt, "operating_point", lambda runs, name, group, *rest: runs.run("op", f"{name}_op_{group}")
                        or {})
    monkeypatch.setattr(lt, "initial_lines", lambda vctl, zero, *rest: [("vctl", vctl), ("zero", zero)])

    def fake_deck(title, data, stand_ins, band, trim, first_edge, stop, max_step, window, initial, vco_table=None,
                  early=None, copy=True, options="loop"):
        return {"stop": stop, "early": early, "vctl": dict(initial)["vctl"], "window": window}

    monkeypatch.setattr(lt, "loop_deck", fake_deck)

    def start(frequency_at, tune_gain=GAIN):
        runs = FakeRuns(tmp_path)
        monkeypatch.setattr(lt.spicerun, "read_wrdata", lambda path, columns: record(
            runs.decks[Path(path).stem], frequency_at))
        begun = lt.prepare(runs, "transistor", (), 12, 19, START_VCTL, START_VCTL, None, 3e-12, tune_gain=tune_gain)
        return begun, runs.decks

    return start


def test_a_start_off_the_channel_is_retuned_from_the_short_probe(fake_probes):
    miss = 2e-3

    def frequency_at(vctl):
        return lt.TARGET * (1 + miss) + GAIN * (vctl - START_VCTL)

    begun, decks = fake_probes(frequency_at)
    assert list(decks) == ["transistor_op_pump", "transistor_op_oscillator", "transistor_frequency",
                           "transistor_tuned_op_pump", "transistor_tuned_op_oscillator",
                           "transistor_first_edge_tuned", "transistor_first_pair"]
    assert decks["transistor_frequency"]["stop"] == pytest.approx(lt.FREQUENCY_STOP)
    assert lt.DIVIDER_ON < lt.FREQUENCY_STOP < lt.DIVIDER_ON + 0.5e-9
    assert decks["transistor_first_edge_tuned"]["stop"] > 15e-9
    assert begun.first_frequency == pytest.approx(lt.TARGET * (1 + miss), rel=1e-5)
    assert begun.vctl_shift == pytest.approx(-miss * lt.TARGET / GAIN, rel=1e-3)
    assert decks["transistor_first_edge_tuned"]["vctl"] == pytest.approx(START_VCTL + begun.vctl_shift)
    assert begun.frequency == pytest.approx(lt.TARGET, rel=1e-5)
    assert begun.power_up_edge == pytest.approx(9e-9, abs=2e-12)
    assert begun.path_delay == pytest.approx(0.02e-9, abs=2e-12)


@pytest.mark.parametrize("sign", (1, -1))
def test_a_start_on_the_channel_runs_the_full_probe_untuned(fake_probes, sign):
    begun, decks = fake_probes(lambda vctl: lt.TARGET * (1 + sign * 5e-5))
    assert list(decks) == ["transistor_op_pump", "transistor_op_oscillator", "transistor_frequency",
                           "transistor_first_edge", "transistor_first_pair"]
    assert begun.vctl_shift == 0.0
    assert decks["transistor_first_edge"]["vctl"] == START_VCTL
    assert begun.first_frequency == pytest.approx(begun.frequency)


def test_a_start_without_a_retune_has_no_short_probe(fake_probes):
    begun, decks = fake_probes(lambda vctl: lt.TARGET * 1.01, tune_gain=None)
    assert list(decks) == ["transistor_op_pump", "transistor_op_oscillator", "transistor_first_edge",
                           "transistor_first_pair"]
    assert begun.vctl_shift == 0.0
    assert begun.frequency == pytest.approx(lt.TARGET * 1.01, rel=1e-5)


def test_an_oscillator_that_does_not_start_fails(fake_probes):
    with pytest.raises(lt.LoopError, match="fewer than 8 cycles"):
        fake_probes(lambda vctl: 1e8)
