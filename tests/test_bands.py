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


def oscillator_record(path, codes, freqs, vdd=0.7, chirp=0.0):
    """A wrdata file as the vco bench writes it, each code's segment running at its own frequency."""
    import vco

    starts = vco.segment_starts(codes)
    time = np.arange(0.0, starts[-1], 1e-12)
    phase = np.zeros_like(time)
    for index, freq in enumerate(freqs):
        inside = (time >= starts[index]) & (time < starts[index + 1])
        local = time[inside] - starts[index]
        phase[inside] = freq * local + 0.5 * chirp * local ** 2
    wave = np.sin(2 * np.pi * phase)
    columns = [0.3 + 0.1 * wave, 0.3 - 0.1 * wave, np.where(wave > 0, vdd, 0.0), np.full_like(time, 0.4),
               np.full_like(time, -5e-3), np.full_like(time, -2e-5)]
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))


def test_oscillator_segments_read_each_code(tmp_path):
    import vco

    oscillator_record(tmp_path / "run.dat", [11, 12], [3.9e9, 4.1e9])
    runs = vco.read_segments(tmp_path / "run.dat", 1, [11, 12], 1, 0.7)
    assert runs[11].freq == pytest.approx(3.9e9, rel=2e-4)
    assert runs[12].freq == pytest.approx(4.1e9, rel=2e-4)
    assert abs(runs[12].drift) < 1e-3
    assert runs[12].vco_power == pytest.approx(3.5e-3)
    assert runs[12].duty == pytest.approx(0.5, abs=0.01)
    assert runs[12].vctl == pytest.approx(0.4)


def test_oscillator_drift_keeps_its_sign(tmp_path):
    import vco

    oscillator_record(tmp_path / "run.dat", [11, 12], [3.9e9, 4.1e9], chirp=-4e9 / 10e-9)
    runs = vco.read_segments(tmp_path / "run.dat", 1, [11, 12], 1, 0.7)
    assert runs[12].drift < -vco.AGREE


def test_oscillator_record_garbled_fails(tmp_path):
    import spicerun
    import vco

    np.savetxt(tmp_path / "run.dat", np.ones((10, 6)))
    with pytest.raises(spicerun.SimulationError):
        vco.read_segments(tmp_path / "run.dat", 1, [11, 12], 1, 0.7)
    with pytest.raises(spicerun.SimulationError):
        vco.read_segments(tmp_path / "absent.dat", 1, [11, 12], 1, 0.7)


# band choice inside the control window

WINDOW = (0.30, 0.50)
BAND_VOLTS = np.array([0.28, 0.35, 0.45, 0.52])


def rising(centre, gain=1.0e9):
    """A band through `centre` at 0.40 V with `gain` Hz/V."""
    return BAND_VOLTS, centre + gain * (BAND_VOLTS - 0.40)


def test_the_band_nearest_its_window_centre_is_chosen():
    # 4.08 GHz sits at 0.38 V on band 5 and at 0.44 V on band 6
    table = {5: rising(4.10e9), 6: rising(4.04e9, 1.0e9)}
    code, preset, gain = bands.choose_band(table, 4.08e9, WINDOW)
    assert code == 5
    assert preset == pytest.approx(0.38)
    assert gain == pytest.approx(1.0e9)
    reversed_table = {5: rising(4.12e9), 6: rising(4.07e9)}
    assert bands.choose_band(reversed_table, 4.08e9, WINDOW)[0] == 6


def test_the_gain_is_the_slope_where_the_preset_lies():
    volts = BAND_VOLTS
    freqs = np.array([3.90e9, 3.97e9, 4.17e9, 4.24e9])
    code, preset, gain = bands.choose_band({3: (volts, freqs)}, 4.07e9, WINDOW)
    assert preset == pytest.approx(0.40)
    assert gain == pytest.approx(2.0e9)
    assert bands.choose_band({3: (volts[::-1], freqs[::-1])}, 4.07e9, WINDOW)[1] == pytest.approx(0.40)


def test_the_slow_corner_s_window_leaves_out_a_band_that_holds_the_channel_only_above_it():
    # band 7 holds 4.09 GHz at 0.49 V, inside 0.30 to 0.50 V but above the ss window's 0.475 V
    table = {7: rising(4.0e9), 8: rising(4.22e9)}
    assert bands.choose_band(table, 4.09e9, WINDOW)[:2] == (7, pytest.approx(0.49))
    with pytest.raises(bands.NoBandError):
        bands.choose_band(table, 4.09e9, bands.control_window(0.665))


def test_the_preset_is_centred_on_the_corner_s_window():
    # two bands hold the channel 20 mV either side of 0.39 V; the ss window's centre is 0.38 V
    table = {1: rising(4.0e9 - 0.01e9), 2: rising(4.0e9 + 0.03e9)}
    assert bands.choose_band(table, 4.0e9, WINDOW)[0] == 1
    assert bands.choose_band(table, 4.0e9, bands.control_window(0.665))[0] == 2


@pytest.mark.parametrize("broken", ["falling", "nan", "unequal", "empty window"])
def test_a_broken_band_or_window_fails(broken):
    volts, freqs = rising(4.0e9)
    window = WINDOW
    if broken == "falling":
        freqs = freqs[::-1]
    elif broken == "nan":
        freqs = freqs.copy()
        freqs[2] = np.nan
    elif broken == "unequal":
        freqs = freqs[:3]
    else:
        window = (0.50, 0.30)
    with pytest.raises(BandError):
        bands.choose_band({4: (volts, freqs)}, 4.0e9, window)


@pytest.mark.parametrize("vdd", [0.0, -0.7, float("nan")])
def test_no_supply_gives_no_window(vdd):
    with pytest.raises(BandError):
        bands.control_window(vdd)
