from pathlib import Path

import numpy as np
import pytest

import bands
import search
from search import SearchError

CASES = Path(__file__).resolve().parent / "cases"
TARGET = 19.2 * 250e6
GRID = [12.8, 13.5, 16 + 1 / 3, 17.75, 19.2]


def known():
    return bands.read_table(CASES / "search_table_known.csv")[2]


def test_known_table_goes_down_from_code_16():
    path = search.follow_table(known(), TARGET)
    assert path.codes == [16, 8, 12, 14, 13]
    assert path.kept == 13
    assert path.checked == [13, 14]
    assert path.top == 5.199e9
    assert (path.top_code, path.top_tap) == (16, 2)


def test_slow_table_goes_up_from_code_16():
    path = search.follow_table(known() * 2.5 / 3.0, TARGET)
    assert path.codes == [16, 24, 20, 22, 21]
    assert path.kept == 20
    assert path.checked == [20, 21]
    assert path.top == pytest.approx(5.48833e9, rel=1e-5)
    assert (path.top_code, path.top_tap) == (24, 2)


def test_only_the_codes_on_the_path_are_asked_for():
    freq = known()
    asked = []

    def frequencies(codes, taps):
        asked.append((codes, taps))
        return {(code, tap): freq[code, tap] for code in codes for tap in taps}

    search.follow(frequencies, TARGET)
    assert asked == [([16], (1, 2)), ([8], (1, 2)), ([12], (1, 2)), ([14], (1, 2)), ([13], (1, 2)),
                     ([13, 14], (0, 3))]


def test_window_end_of_the_next_code_can_be_the_top():
    freq = known()
    freq[14, 3] = 5.3e9
    path = search.follow_table(freq, TARGET)
    assert (path.top, path.top_code, path.top_tap) == (5.3e9, 14, 3)

    freq[14, 3] = 5.1e9
    path = search.follow_table(freq, TARGET)
    assert (path.top, path.top_code, path.top_tap) == (5.199e9, 16, 2)


def test_equal_tops_give_the_first_reached():
    freq = known()
    freq[14, 3] = freq[16, 2]
    path = search.follow_table(freq, TARGET)
    assert (path.top_code, path.top_tap) == (16, 2)


def test_top_found_whichever_mid_tap_is_faster():
    freq = known()
    freq[16, [1, 2]] = freq[16, [2, 1]]
    path = search.follow_table(freq, TARGET)
    assert path.codes == [16, 8, 12, 14, 13]
    assert (path.top, path.top_code, path.top_tap) == (5.199e9, 16, 1)


def test_mean_at_the_target_is_kept_and_just_above_is_not():
    freq = known()
    freq[14, 1:3] = [4.7e9, 4.9e9]
    assert search.follow_table(freq, TARGET).codes == [16, 8, 12, 14, 15]
    freq[14, 1:3] = [4.9e9, 4.7e9]
    assert search.follow_table(freq, TARGET).codes == [16, 8, 12, 14, 15]
    freq[14, 1:3] = [4.7e9, 4.9e9 + 2]
    assert search.follow_table(freq, TARGET).codes == [16, 8, 12, 14, 13]
    freq[14, 1:3] = [4.9e9 + 2, 4.7e9]
    assert search.follow_table(freq, TARGET).codes == [16, 8, 12, 14, 13]


def test_ends_of_the_code_range():
    fast = search.follow_table(known() * 2, TARGET)
    assert fast.codes == [16, 8, 4, 2, 1]
    assert fast.kept == 0
    assert fast.checked == [0, 1]
    slow = search.follow_table(known() / 2, TARGET)
    assert slow.codes == [16, 24, 28, 30, 31]
    assert slow.checked == [31]
    assert (slow.top_code, slow.top_tap) == (31, 3)


def test_no_lower_channel_visits_a_faster_code():
    for scale in (2.5 / 3.0, 1.0, 1.2):
        freq = known() * scale
        highest = search.follow_table(freq, TARGET)
        for ratio in GRID:
            path = search.follow_table(freq, ratio * 250e6)
            assert all(np.array(path.codes) <= np.array(highest.codes))
            assert path.kept <= highest.kept
            assert path.top <= highest.top


def test_short_table_fails():
    _, _, freq = bands.read_table(CASES / "search_table_short.csv")
    with pytest.raises(SearchError, match="16 codes"):
        search.follow_table(freq, TARGET)
    with pytest.raises(SearchError, match="3 taps"):
        search.follow_table(known()[:, :3], TARGET)


def test_garbled_table_fails():
    freq = known()
    freq[8, 2] = np.nan
    with pytest.raises(SearchError, match="code 8 tap 2"):
        search.follow_table(freq, TARGET)
    freq = known().tolist()
    freq[12][1] = "fast"
    with pytest.raises(SearchError):
        search.follow_table(freq, TARGET)
    with pytest.raises(SearchError):
        search.follow_table(known()[:, 0], TARGET)


def test_missing_or_invalid_measurement_fails():
    freq = known()

    def without(missing):
        return lambda codes, taps: {(code, tap): freq[code, tap] for code in codes for tap in taps
                                    if (code, tap) != missing}

    with pytest.raises(SearchError, match="code 12 tap 2"):
        search.follow(without((12, 2)), TARGET)
    with pytest.raises(SearchError, match="code 14 tap 3"):
        search.follow(without((14, 3)), TARGET)
    for bad in (np.nan, -4.8e9, 0.0, "4.8 GHz"):
        with pytest.raises(SearchError, match="code 16 tap 1"):
            search.follow(lambda codes, taps: {(code, tap): bad for code in codes for tap in taps}, TARGET)


def test_invalid_target_fails():
    for target in (0.0, -TARGET, np.nan):
        with pytest.raises(SearchError, match="target"):
            search.follow_table(known(), target)



def grid_targets():
    return [ratio * 250e6 * scale for ratio in GRID for scale in (0.99, 1.0, 1.01)]


def recording(freq, asked, leave_out=()):
    def measure(codes, taps):
        asked.append((list(codes), tuple(taps)))
        return {(code, tap): freq[code, tap] for code in codes for tap in taps if (code, tap) not in leave_out}
    return measure


def test_searches_together_take_a_round_a_step_and_each_pair_once():
    asked = []
    paths = search.follow_together(recording(known(), asked), grid_targets())
    assert asked == [([16], (1, 2)), ([8], (1, 2)), ([4, 12], (1, 2)), ([2, 10, 14], (1, 2)),
                     ([1, 3, 9, 11, 13, 15], (1, 2)), ([0, 1, 2, 3, 8, 9, 10, 11, 12, 13, 14, 15], (0, 3))]
    for path, target in zip(paths, grid_targets()):
        alone = search.follow_table(known(), target)
        assert (path.codes, path.kept, path.checked, path.top) == (alone.codes, alone.kept, alone.checked, alone.top)
        assert (path.top_code, path.top_tap) == (alone.top_code, alone.top_tap)


def test_pairs_measured_beyond_those_asked_are_not_asked_again():
    asked = []
    freq = known()

    def everything(codes, taps):
        asked.append((list(codes), tuple(taps)))
        return {(code, tap): freq[code, tap] for code in range(32) for tap in range(4)}

    paths = search.follow_together(everything, grid_targets())
    assert asked == [([16], (1, 2))]
    assert [path.kept for path in paths[1::3]] == [0, 2, 8, 11, 13]


def test_searches_together_fail_on_a_missing_or_invalid_frequency():
    for missing in ((16, 1), (8, 2), (0, 0), (15, 3)):
        with pytest.raises(SearchError, match=f"code {missing[0]} tap {missing[1]}"):
            search.follow_together(recording(known(), [], leave_out=[missing]), grid_targets())
    freq = known()
    freq[12, 1] = np.nan
    with pytest.raises(SearchError, match="code 12 tap 1"):
        search.follow_together(recording(freq, []), grid_targets())
    freq = known().tolist()
    freq[13][0] = "fast"
    with pytest.raises(SearchError, match="code 13 tap 0"):
        search.follow_together(lambda codes, taps: {(code, tap): freq[code][tap] for code in codes for tap in taps},
                               grid_targets())
    freq = known()
    freq[4, 2] = -3.647e9
    with pytest.raises(SearchError, match="code 4 tap 2"):
        search.follow_together(recording(freq, []), grid_targets())
    with pytest.raises(SearchError, match="codes \\[16\\]"):
        search.follow_together(lambda codes, taps: None, grid_targets())
    with pytest.raises(SearchError, match="no target"):
        search.follow_together(recording(known(), []), [])
    with pytest.raises(SearchError, match="target"):
        search.follow_together(recording(known(), []), [TARGET, np.nan])


def test_the_sequences_run_at_the_faster_clock_in_either_order():
    import mmd
    assert mmd.bench_clock(6.12e9, 5.28e9) == 6.12e9
    assert mmd.bench_clock(5.106e9, 5.28e9) == 5.28e9
    assert mmd.bench_clock(5.28e9, 6.12e9) == 6.12e9
    assert mmd.bench_clock(6.12e9) == 6.12e9


@pytest.mark.parametrize("top", [float("nan"), 0.0, -6e9, float("inf")])
def test_a_garbled_search_clock_fails(top):
    import mmd
    with pytest.raises(mmd.BenchError):
        mmd.bench_clock(top)
