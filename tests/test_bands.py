from pathlib import Path

import numpy as np
import pytest

import bands
from bands import BandError

CASES = Path(__file__).resolve().parent / "cases"
TAPS = [0.30, 0.36, 0.44, 0.50]
GHZ = 1e9


def band(low, high):
    """A band rising linearly across the four taps."""
    return [low + (high - low) * (volt - TAPS[0]) / (TAPS[-1] - TAPS[0]) for volt in TAPS]


def table(*limits):
    return np.array([band(low, high) for low, high in limits]) * GHZ


def test_known_table_from_file():
    codes, volts, freq = bands.read_table(CASES / "vco_table_known.csv")
    assert codes == [0, 1, 2, 3]
    assert volts == pytest.approx(TAPS)
    assert bands.overlaps(freq) == pytest.approx([0.5, 0.25, 0.75])
    assert bands.least_overlap(freq) == (pytest.approx(0.25), 1)
    assert bands.largest_step_pct(freq) == pytest.approx(100 * 0.15 / 3.2)
    assert bands.least_fine_range_pct(freq) == pytest.approx(100 * 0.2 / 3.4)
    assert bands.gain_ratios(freq, volts) == pytest.approx(np.ones((4, 3)))
    assert bands.average_gain(freq, volts, 2) == pytest.approx(1.0 * GHZ)


def test_overlap_is_a_share_of_the_narrower_band():
    assert bands.overlaps(table((1.0, 1.4), (1.3, 1.5)))[0] == pytest.approx(0.5)
    assert bands.overlaps(table((1.0, 1.2), (1.1, 1.5)))[0] == pytest.approx(0.5)


def test_gap_and_non_monotonic_pairs_are_negative():
    assert bands.overlaps(table((1.0, 1.2), (1.3, 1.5)))[0] == pytest.approx(-0.5)
    falling = bands.overlaps(table((1.3, 1.5), (1.2, 1.4)))[0]
    assert falling == pytest.approx(-1.5)


def test_worst_pair_found_in_either_order():
    first = table((3.0, 3.2), (3.15, 3.35), (3.25, 3.45))
    second = table((3.0, 3.2), (3.1, 3.3), (3.25, 3.45))
    assert bands.least_overlap(first) == (pytest.approx(0.25), 0)
    assert bands.least_overlap(second) == (pytest.approx(0.25), 1)


def test_pairs_outside_the_served_range_are_left_out():
    freq = table((2.0, 2.1), (2.5, 2.7), (3.1, 3.3), (3.2, 3.4), (5.0, 5.2), (5.1, 5.3))
    assert bands.serving_pairs(freq) == [1, 2, 3]
    assert bands.overlaps(freq)[[1, 3]] == pytest.approx([-2.0, -8.0])
    assert bands.least_overlap(freq) == (pytest.approx(-8.0), 3)
    assert bands.largest_step_pct(freq) == pytest.approx(100 * (5.1 - 3.3) / 3.3)


def test_step_catches_a_factor_of_two():
    freq = table((4.0, 4.4), (4.2, 4.6))
    assert bands.largest_step_pct(freq) == pytest.approx(100 * 0.2 / 4.2)


def test_gain_ratio_known_answer():
    freq = np.array([[1.00, 1.03, 1.11, 1.20], [2.0, 2.06, 2.14, 2.2]]) * GHZ
    ratios = bands.gain_ratios(freq, TAPS)
    assert ratios[0] == pytest.approx([0.5, 1.0, 1.5])
    assert ratios[1] == pytest.approx([1.0, 1.0, 1.0])


def test_falling_taps_or_band_fail():
    freq = table((1.0, 1.2), (1.1, 1.3))
    with pytest.raises(BandError):
        bands.gain_ratios(freq, TAPS[::-1])
    with pytest.raises(BandError):
        bands.gain_ratios(freq[:, ::-1], TAPS)


def test_nearest_code():
    freq = table((3.9, 4.3), (4.05, 4.45), (4.2, 4.6))
    assert bands.nearest_code(freq, 4.25 * GHZ) == 1
    assert bands.nearest_code(freq, 4.40 * GHZ) == 2


def test_missing_or_nan_entries_fail():
    freq = table((1.0, 1.2), (1.1, 1.3))
    freq[1, 2] = np.nan
    with pytest.raises(BandError):
        bands.overlaps(freq)
    with pytest.raises(BandError):
        bands.overlaps([[1e9, 1.1e9], [1.2e9]])
    with pytest.raises(BandError):
        bands.overlaps(np.ones((1, 4)))
    with pytest.raises(BandError):
        bands.read_table(CASES / "vco_table_missing.csv")
    with pytest.raises(BandError):
        bands.read_table(CASES / "vco_table_garbled.csv")
    with pytest.raises(BandError):
        bands.read_table(CASES / "vco_table_absent.csv")


def test_table_round_trip(tmp_path):
    freq = table((3.0, 3.2), (3.1, 3.3))
    bands.write_table(tmp_path / "table.csv", [4, 5], TAPS, freq)
    codes, volts, back = bands.read_table(tmp_path / "table.csv")
    assert codes == [4, 5]
    assert volts == pytest.approx(TAPS)
    assert back == pytest.approx(freq, rel=1e-6)
