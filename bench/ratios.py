"""Division ratio of each output period of a divider, counted in input periods."""

import numpy as np

from waves import WaveError, crossings


class RatioError(ValueError):
    pass


def _edge_array(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size == 0:
        raise RatioError(f"{name} edges must be a non-empty list of times")
    if not np.all(np.isfinite(edges)):
        raise RatioError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise RatioError(f"{name} edges are not in increasing order")
    return edges


def counted_ratios(input_edges, output_edges, spread=0.2):
    """Input rising edges between consecutive output rising edges.

    Each output edge is placed after the last input edge that precedes it, and the ratio of a period is
    the difference of those places. The input clock must be regular within `spread` of its median
    period, so that a lost or doubled input edge fails here instead of shifting a count.
    """
    inputs = _edge_array(input_edges, "input")
    outputs = _edge_array(output_edges, "output")
    if inputs.size < 3 or outputs.size < 2:
        raise RatioError(f"{inputs.size} input and {outputs.size} output edges are too few to count")
    periods = np.diff(inputs)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > spread * median):
        worst = periods[np.argmax(np.abs(periods - median))]
        raise RatioError(f"input period {worst:.4g} s is off the median {median:.4g} s by more than {spread:.0%}")
    if outputs[0] <= inputs[0] or outputs[-1] > inputs[-1] + median:
        raise RatioError("the output edges are not inside the input edge train")

    # the delay from the input edge to the output edge must not wander by half a period
    places = np.searchsorted(inputs, outputs, side="left")
    delays = outputs - inputs[places - 1]
    if np.ptp(delays) > 0.5 * median:
        raise RatioError(f"output delay wanders by {np.ptp(delays):.4g} s, over half an input period")
    return np.diff(places)


def ratio_errors(counted, asked):
    """Periods whose count differs from the ratio asked; fewer periods than asked fails."""
    counted = np.asarray(counted, int)
    asked = np.asarray(asked, int)
    if asked.ndim != 1 or asked.size == 0:
        raise RatioError("no ratios asked")
    if counted.size < asked.size:
        raise RatioError(f"{counted.size} output periods seen where {asked.size} were asked")
    wrong = np.flatnonzero(counted[:asked.size] != asked)
    return wrong.size, wrong


def edges_from_wrdata(path, level, columns=2):
    """Rising edges of each vector of an ngspice wrdata file (time and value pairs)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise RatioError(f"{path}: {failure}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise RatioError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    try:
        return [crossings(data[:, 0], data[:, 2 * k + 1], level) for k in range(columns)]
    except WaveError as failure:
        raise RatioError(f"{path}: {failure}") from None


def capture_instants(time, clock, output, modulus, level):
    """Rising clock edges at which a 2/3 cell's swallow flip-flop takes in its ratio bit.

    The flip-flop loads output and bit and modulus on every rising clock edge, so the bit counts only at
    the edges where the cell's output and its modulus input are both high.
    """
    try:
        edges = crossings(time, clock, level)
    except WaveError as failure:
        raise RatioError(f"clock: {failure}") from None
    enabled = (np.interp(edges, time, output) > level) & (np.interp(edges, time, modulus) > level)
    return edges[enabled]


def path_delay(time, source, pin, level):
    """Longest delay from a crossing of source to the next crossing of pin in the same direction."""
    delays = []
    for rising in (True, False):
        try:
            starts, ends = crossings(time, source, level, rising), crossings(time, pin, level, rising)
        except WaveError as failure:
            raise RatioError(f"bit path: {failure}") from None
        for start in starts:
            later = ends[ends > start]
            if later.size == 0:
                raise RatioError(f"no change at the pin after the source changed at {start:.4e} s")
            delays.append(later[0] - start)
    if not delays:
        raise RatioError("the bit never changes, so its path delay is unknown")
    return max(delays)


def sampling_lead(output_edges, captures):
    """Longest time from a sampling instant to the next output edge, and that instant.

    Instants after the last output edge are left out, because the edge that ends their cycle is not seen.
    """
    outputs = _edge_array(output_edges, "output")
    captures = np.asarray(captures, float)
    captures = captures[captures < outputs[-1]]
    if captures.size == 0:
        raise RatioError("no sampling instant before the last output edge")
    leads = outputs[np.searchsorted(outputs, captures, side="right")] - captures
    worst = int(np.argmax(leads))
    return float(leads[worst]), float(captures[worst])
