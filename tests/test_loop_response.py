import math
from dataclasses import replace

import numpy as np
import pytest

import loop_response as lr

NOMINAL = lr.Loop(icp_a=47.5e-6, kvco_hz_per_v=3.28e9, ratio=16 + 1 / 3, r1_ohm=5800, c1_f=11.6e-12, c2_f=1.16e-12)


def test_nominal_loop_crossover_and_margin():
    hz, margin = lr.crossover(NOMINAL)
    assert hz == pytest.approx(8.0e6, rel=0.01)
    assert margin == pytest.approx(56.4, abs=0.5)


@pytest.mark.parametrize("term", ["icp_a", "kvco_hz_per_v", "ratio", "r1_ohm", "c1_f", "c2_f"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_any_term_is_seen(term, factor):
    hz, margin = lr.crossover(replace(NOMINAL, **{term: getattr(NOMINAL, term) * factor}))
    assert abs(hz / 8.0e6 - 1) > 0.05 or abs(margin - 56.4) > 3


def test_closed_loop_bandwidth_is_above_crossover():
    assert lr.closed_loop_3db(NOMINAL) == pytest.approx(12.86e6, rel=0.01)


def test_error_step_starts_at_one_and_settles():
    times = np.arange(0, 4e-6, 4e-9)
    error = lr.error_step(NOMINAL, times)
    assert error[0] == pytest.approx(1.0)
    assert abs(error[-1]) < 1e-3
    assert error.min() < -0.1


def test_bad_loop_values_fail():
    with pytest.raises(lr.LoopError):
        replace(NOMINAL, c2_f=-1e-12)
    with pytest.raises(lr.LoopError):
        replace(NOMINAL, icp_a=float("nan"))


def tone_record(lines, period=0.5e-9, samples=1 << 15, mean_hz=4e9):
    times = np.arange(samples) * period
    phase = sum(amplitude * np.sin(2 * math.pi * hz * times) for amplitude, hz in lines)
    return times, mean_hz * times + phase / (2 * math.pi) + 0.3 + 1e6 * times


@pytest.mark.parametrize("lines", [[(0.02, 31.25e6), (0.005, 62.5e6)], [(0.005, 31.25e6), (0.02, 62.5e6)]])
def test_phase_spur_takes_the_larger_line(lines):
    times, cycles = tone_record(lines)
    spur, where = lr.phase_spur(times, cycles, 4e9, 1e6, 125e6)
    amplitude, hz = max(lines)
    assert spur == pytest.approx(20 * math.log10(amplitude / 2), abs=0.2)
    assert where == pytest.approx(hz, rel=1e-3)


def test_phase_spur_needs_uniform_samples():
    times, cycles = tone_record([(0.02, 31.25e6)])
    times[100] += 1e-11
    with pytest.raises(lr.LoopError):
        lr.phase_spur(times, cycles, 4e9, 1e6, 125e6)


def test_spur_estimate_grows_with_mismatch():
    offsets = np.linspace(-500e-12, 500e-12, 21)
    results = []
    for mismatch in (0.20, 0.40):
        charges = 47.5e-6 * offsets * np.where(offsets > 0, 1 + mismatch, 1.0)
        results.append(lr.spur_estimate(NOMINAL, offsets, charges, 16, 16384, 4e-9))
    (small, _), (large, where) = results
    assert large > small + 4
    assert where == pytest.approx(250e6 / 1024, rel=0.01)


def test_spur_estimate_needs_a_curve_through_zero():
    offsets = np.linspace(-500e-12, 500e-12, 21)
    with pytest.raises(lr.LoopError):
        lr.spur_estimate(NOMINAL, offsets, 1e-15 + 0 * offsets, 16, 16384, 4e-9)
