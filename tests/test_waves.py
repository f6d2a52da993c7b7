import numpy as np
import pytest

from waves import WaveError, crossings, differential_frequency, duty_cycle, frequency


def sine(freq, stop=10e-9, step=1e-12, phase=0.0, amplitude=0.3, offset=0.35):
    time = np.arange(0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time + phase)


def test_known_frequency():
    time, value = sine(4.1e9)
    assert frequency(time, value, 0.35) == pytest.approx(4.1e9, rel=1e-4)


def test_rising_and_falling_edges_differ_by_half_a_period():
    time, value = sine(1e9)
    rise = crossings(time, value, 0.35, True)
    fall = crossings(time, value, 0.35, False)
    assert rise[1] == pytest.approx(1e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_differential_catches_a_swapped_pair_only_in_phase():
    time, positive = sine(3.2e9)
    _, negative = sine(3.2e9, phase=np.pi)
    assert differential_frequency(time, positive, negative) == pytest.approx(3.2e9, rel=1e-4)
    with pytest.raises(WaveError):
        differential_frequency(time, positive, positive)


def test_duty_cycle_of_a_known_pulse():
    time = np.arange(0, 10e-9, 1e-12)
    value = ((time % 1e-9) < 0.3e-9).astype(float)
    assert duty_cycle(time, value, 0.5) == pytest.approx(0.3, abs=0.005)


def test_dead_oscillator_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(WaveError):
        frequency(time, np.full(time.size, 0.35), 0.35)


def test_garbled_input_fails():
    time, value = sine(1e9)
    value[100] = np.nan
    with pytest.raises(WaveError):
        frequency(time, value, 0.35)
    with pytest.raises(WaveError):
        crossings(time[:10], value[:5], 0.35)
