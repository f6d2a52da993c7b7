from pathlib import Path

import numpy as np
import pytest

from ratios import RatioError, counted_ratios, edges_from_wrdata, ratio_errors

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
