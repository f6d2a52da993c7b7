import numpy as np
import pytest

import waves
from waves import WaveError


def sine(freq, stop, step=1e-12, chirp=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * (freq * time + 0.5 * chirp * time ** 2))


def test_last_windows_known_frequency():
    time, value = sine(4e9, 5e-9)
    first, second, start = waves.last_windows(time, value, 0.0, 0.0, 5e-9, 6)
    assert first == pytest.approx(4e9, rel=1e-4)
    assert second == pytest.approx(4e9, rel=1e-4)
    assert start == pytest.approx(4.75e-9 - 6 / 4e9, abs=1e-13)


def test_last_windows_see_a_drift_and_its_sign():
    chirp = -4e9 / 20e-9
    time, value = sine(4e9, 5e-9, chirp=chirp)
    first, second, _ = waves.last_windows(time, value, 0.0, 0.0, 5e-9, 6)
    cycles = np.floor(4e9 * 5e-9 + 0.5 * chirp * 25e-18)
    edges = [(-4e9 + np.sqrt(16e18 + 2 * chirp * k)) / chirp for k in (cycles - 12, cycles - 6, cycles)]
    assert first == pytest.approx(6 / (edges[1] - edges[0]), rel=1e-4)
    assert second == pytest.approx(6 / (edges[2] - edges[1]), rel=1e-4)
    assert second < first


def test_last_windows_stay_inside_the_span():
    time, value = sine(4e9, 10e-9)
    slow = np.where(time < 5e-9, value, np.sin(2 * np.pi * 2e9 * time))
    first, second, _ = waves.last_windows(time, slow, 0.0, 0.0, 4.9e-9, 4)
    assert second == pytest.approx(4e9, rel=1e-3)
    first, second, _ = waves.last_windows(time, slow, 0.0, 5.1e-9, 10e-9, 4)
    assert first == pytest.approx(2e9, rel=1e-3)


def test_last_windows_too_few_edges_fail():
    time, value = sine(4e9, 2e-9)
    with pytest.raises(WaveError):
        waves.last_windows(time, value, 0.0, 0.0, 2e-9, 6)
    with pytest.raises(WaveError):
        waves.last_windows(time, np.zeros_like(time), 0.0, 0.0, 2e-9, 1)
    with pytest.raises(WaveError):
        waves.last_windows(time, value, 0.0, 0.0, 2e-9, 0)


# full edges

def pulses(peaks, grid):
    """Pulses 200 ps wide every nanosecond from 1 ns, each rising with 10 ps ramps to its peak."""
    level = np.zeros_like(grid)
    for index, peak in enumerate(peaks):
        start = 1e-9 * (index + 1)
        level += peak * (np.clip((grid - start) / 10e-12, 0, 1) - np.clip((grid - start - 200e-12) / 10e-12, 0, 1))
    return level


def test_a_runt_pulse_is_not_an_edge():
    grid = np.arange(0, 5e-9, 1e-12)
    edges = waves.full_edges(grid, pulses([0.46, 0.7, 0.6, 0.7], grid), 0.7)
    assert edges == pytest.approx([2e-9 + 5e-12, 4e-9 + 5e-12], abs=0.5e-12)


def test_full_edges_in_either_order():
    grid = np.arange(0, 5e-9, 1e-12)
    assert waves.full_edges(grid, pulses([0.7, 0.46], grid), 0.7) == pytest.approx([1e-9 + 5e-12], abs=0.5e-12)
    assert waves.full_edges(grid, pulses([0.46, 0.7], grid), 0.7) == pytest.approx([2e-9 + 5e-12], abs=0.5e-12)


def test_a_pulse_still_high_at_the_end_counts_once_it_is_full():
    grid = np.arange(0, 1.1e-9, 1e-12)
    level = 0.7 * np.clip((grid - 1e-9) / 10e-12, 0, 1)
    assert waves.full_edges(grid, level, 0.7) == pytest.approx([1e-9 + 5e-12], abs=0.5e-12)


def test_full_edges_of_a_garbled_wave_fail():
    with pytest.raises(waves.WaveError):
        waves.full_edges(np.arange(4.0), np.array([0.0, np.nan, 0.7, 0.0]), 0.7)
