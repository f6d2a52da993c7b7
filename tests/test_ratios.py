from pathlib import Path

import numpy as np
import pytest

from ratios import (RatioError, capture_instants, counted_ratios, edges_from_wrdata, path_delay, ratio_errors,
                    sampling_lead)

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 5.28e9


def asked_sequence():
    return np.loadtxt(CASES / "mmd_sequence.csv", dtype=int)


def edge_train(ratios, delay=0.3 * PERIOD, lead=3):
    """Input edges, and output edges that follow input edge number sum(ratios[:k]) by a fixed delay."""
    places = lead + np.concatenate([[0], np.cumsum(ratios)])
    inputs = np.arange(places[-1] + lead) * PERIOD
    return inputs, inputs[places] + delay


def test_known_sequence_is_counted():
    asked = asked_sequence()
    inputs, outputs = edge_train(asked)
    assert counted_ratios(inputs, outputs).tolist() == asked.tolist()
    assert ratio_errors(counted_ratios(inputs, outputs), asked)[0] == 0


def test_delay_near_a_whole_period_still_counts():
    asked = asked_sequence()
    inputs, outputs = edge_train(asked, delay=0.95 * PERIOD)
    assert counted_ratios(inputs, outputs).tolist() == asked.tolist()


def test_off_by_one_in_both_orders():
    asked = np.array([16, 17, 16, 15])
    inputs, outputs = edge_train([16, 16, 16, 15])
    count, where = ratio_errors(counted_ratios(inputs, outputs), asked)
    assert count == 1 and where.tolist() == [1]
    inputs, outputs = edge_train([16, 17, 16, 16])
    count, where = ratio_errors(counted_ratios(inputs, outputs), asked)
    assert count == 1 and where.tolist() == [3]


def test_factor_of_two_is_caught():
    asked = np.array([9, 9, 9])
    inputs, outputs = edge_train([18, 18, 18])
    assert ratio_errors(counted_ratios(inputs, outputs), asked)[0] == 3


def test_missing_output_edge_merges_two_periods():
    asked = np.array([12, 17, 9, 23])
    inputs, outputs = edge_train(asked)
    counted = counted_ratios(inputs, np.delete(outputs, 2))
    assert counted.tolist()[:2] == [12, 26]
    with pytest.raises(RatioError):
        ratio_errors(counted, asked)


def test_missing_input_edge_fails():
    inputs, outputs = edge_train([16, 16])
    with pytest.raises(RatioError):
        counted_ratios(np.delete(inputs, 10), outputs)


def test_swapped_inputs_fail():
    inputs, outputs = edge_train([16, 15, 17])
    with pytest.raises(RatioError):
        counted_ratios(outputs, inputs)


def test_fewer_periods_than_asked_fails():
    inputs, outputs = edge_train([16, 16])
    with pytest.raises(RatioError):
        ratio_errors(counted_ratios(inputs, outputs), [16, 16, 16])


def test_garbled_input_fails():
    inputs, outputs = edge_train([16, 16, 16])
    broken = outputs.copy()
    broken[1] = np.nan
    with pytest.raises(RatioError):
        counted_ratios(inputs, broken)
    with pytest.raises(RatioError):
        counted_ratios(inputs, outputs[::-1])
    with pytest.raises(RatioError):
        counted_ratios([], outputs)
    with pytest.raises(RatioError):
        edges_from_wrdata(CASES / "mmd_garbled_wrdata.txt", 0.35)
    with pytest.raises(RatioError):
        edges_from_wrdata(CASES / "mmd_absent_file.txt", 0.35)


def square(time, highs, edge=10e-12):
    """0 to 1 waveform that is high over each (rise, fall) pair, with linear edges of `edge`."""
    value = np.zeros_like(time)
    for rise, fall in highs:
        value = np.maximum(value, np.clip((time - rise) / edge, 0, 1) * np.clip((fall + edge - time) / edge, 0, 1))
    return value


def test_captures_need_output_and_modulus_high():
    time = np.arange(0, 2e-9, 1e-12)
    clock = square(time, [(k * 200e-12, k * 200e-12 + 100e-12) for k in range(10)])
    output = square(time, [(300e-12, 700e-12), (1300e-12, 1500e-12)])
    modulus = square(time, [(500e-12, 900e-12), (1100e-12, 1700e-12)])
    captures = capture_instants(time, clock, output, modulus, 0.5)
    assert np.allclose(captures, [605e-12, 1405e-12], atol=1e-13)
    assert capture_instants(time, clock, modulus, output, 0.5).tolist() == pytest.approx(captures.tolist())
    assert capture_instants(time, clock, output, 0 * modulus, 0.5).size == 0


def test_path_delay_takes_the_slower_direction_in_both_orders():
    time = np.arange(0, 1e-9, 1e-12)
    source = square(time, [(200e-12, 600e-12)])
    pin = square(time, [(212e-12, 620e-12)])
    assert path_delay(time, source, pin, 0.5) == pytest.approx(20e-12, abs=1e-13)
    pin = square(time, [(230e-12, 606e-12)])
    assert path_delay(time, source, pin, 0.5) == pytest.approx(30e-12, abs=1e-13)


def test_path_delay_without_a_change_fails():
    time = np.arange(0, 1e-9, 1e-12)
    source = square(time, [(200e-12, 600e-12)])
    with pytest.raises(RatioError):
        path_delay(time, source, 0 * source, 0.5)
    with pytest.raises(RatioError):
        path_delay(time, 0 * source, 0 * source, 0.5)


def test_sampling_lead_is_the_longest_in_both_orders():
    outputs = np.array([1e-9, 4e-9, 7e-9])
    lead, instant = sampling_lead(outputs, [3.45e-9, 6.4e-9])
    assert lead == pytest.approx(0.6e-9) and instant == pytest.approx(6.4e-9)
    lead, instant = sampling_lead(outputs, [3.35e-9, 6.5e-9])
    assert lead == pytest.approx(0.65e-9) and instant == pytest.approx(3.35e-9)


def test_sampling_lead_leaves_out_instants_after_the_last_edge():
    lead, _ = sampling_lead([1e-9, 4e-9], [3.9e-9, 4.5e-9])
    assert lead == pytest.approx(0.1e-9)


def test_sampling_lead_without_instants_or_with_garbled_edges_fails():
    with pytest.raises(RatioError):
        sampling_lead([1e-9, 4e-9], [5e-9])
    with pytest.raises(RatioError):
        sampling_lead([4e-9, 1e-9], [0.5e-9])
    with pytest.raises(RatioError):
        sampling_lead([1e-9, np.nan], [0.5e-9])
