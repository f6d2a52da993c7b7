"""Edges, periods and frequency of simulated clocks."""

import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, interpolated linearly between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal one-dimensional arrays of two or more samples")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise WaveError("the waveform holds a non-finite value or time runs backwards")
    above = value > level
    step = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - value[step]) / (value[step + 1] - value[step])
    return time[step] + share * (time[step + 1] - time[step])


def full_edges(time, value, supply, reach=0.9):
    """Rising crossings of half the supply after which the signal reaches `reach` of the supply before it
    falls back through half. A runt pulse, which a logic gate need not take as an edge, is left out."""
    rising = crossings(time, value, supply / 2)
    falling = crossings(time, value, supply / 2, rising=False)
    high = crossings(time, value, reach * supply)
    ends = np.append(falling, np.inf)[np.searchsorted(falling, rising)]
    return rising[np.searchsorted(high, ends) > np.searchsorted(high, rising, side="right")]


def frequency(time, value, level, settle=0.0, least_cycles=4):
    """Mean frequency from the rising edges after `settle`, as cycles over the span of whole periods."""
    edges = crossings(time, value, level)
    edges = edges[edges >= settle]
    if edges.size < least_cycles + 1:
        raise WaveError(f"only {edges.size} rising edges after {settle:g} s; the oscillator may not run")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, positive, negative, settle=0.0, least_swing=0.05, least_cycles=4):
    """Frequency of a differential pair from zero crossings of their difference; a swing under least_swing fails."""
    difference = np.asarray(positive, float) - np.asarray(negative, float)
    late = difference[np.asarray(time) >= settle]
    if late.size < 2 or np.ptp(late) < least_swing:
        raise WaveError(f"differential swing {np.ptp(late) if late.size else 0:.3g} V is under {least_swing} V")
    return frequency(time, difference, 0.0, settle, least_cycles)


def duty_cycle(time, value, level, settle=0.0):
    """Share of each period spent above level, averaged over whole periods after settle."""
    rise = crossings(time, value, level, True)
    fall = crossings(time, value, level, False)
    rise = rise[rise >= settle]
    if rise.size < 3:
        raise WaveError("fewer than three rising edges")
    highs = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise WaveError("a period without exactly one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def last_windows(time, value, level, start, stop, cycles):
    """Frequencies of the last two windows of `cycles` periods each between start and stop, and the start
    of the last window. Comparing the two tells whether the frequency has settled."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if cycles < 1 or edges.size < 2 * cycles + 1:
        raise WaveError(f"only {edges.size} rising edges from {start:g} to {stop:g} s, not {2 * cycles + 1}")
    last = edges[-cycles - 1:]
    before = edges[-2 * cycles - 1:-cycles]
    return cycles / (before[-1] - before[0]), cycles / (last[-1] - last[0]), float(last[0])
