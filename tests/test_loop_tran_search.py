import numpy as np
import pytest

import loop_tran as lt


def bisection(frequencies, target):
    low, high = 0, len(frequencies) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if frequencies[middle] < target else (low, middle)
    return low, high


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


def test_codes_that_do_not_rise_still_end_on_a_bracketing_pair():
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

