"""Lock judgement of the closed loop: edge pairing, divider counts and the loop's own phase error."""

from dataclasses import dataclass

import numpy as np


class LockError(ValueError):
    pass


@dataclass
class Judgement:
    times: np.ndarray          # reference edge of each pair (s)
    raw_error: np.ndarray      # feedback minus reference edge (s), as the PFD sees it
    loop_error: np.ndarray     # raw error less the modulator's own phase (s); NaN before the count is aligned
    ratios: np.ndarray         # oscillator cycles counted in each feedback period
    ratio_errors: int
    slips: int
    phase_error: float         # mean loop error over the judged window (s)
    window_start: float        # first reference edge of that window (s)


def _edge_train(name, edges, least=2):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < least:
        raise LockError(f"{name}: need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise LockError(f"{name}: edge times must be finite and rising")
    return edges


def pair_edges(reference, feedback):
    """Pair each reference edge with a feedback edge in order, starting from the feedback edge nearest the
    first reference edge. Returns the paired reference times and the error feedback minus reference."""
    reference = _edge_train("reference", reference)
    feedback = _edge_train("feedback", feedback)
    first = int(np.argmin(np.abs(feedback - reference[0])))
    count = min(reference.size, feedback.size - first)
    if count < 2:
        raise LockError("fewer than two feedback edges after the first reference edge")
    return reference[:count], feedback[first:first + count] - reference[:count], feedback[first:first + count]


def count_ratios(fin, feedback):
    """Oscillator edges counted between consecutive feedback edges. The divider's delay is constant,
    so each feedback period holds exactly its ratio of input edges whatever that delay is."""
    fin = _edge_train("divider input", fin)
    feedback = _edge_train("feedback", feedback)
    if fin[0] > feedback[0] or fin[-1] < feedback[-1]:
        raise LockError("the divider input edges do not cover the feedback edges")
    index = np.searchsorted(fin, feedback)
    return np.diff(index)


def align(counted, expected, tail=64):
    """Offset s such that counted[i] == expected[i + s] over the last `tail` counts, and the number of
    counts that differ from the expected sequence or fall outside it. No match raises."""
    counted, expected = np.asarray(counted, int), np.asarray(expected, int)
    tail = min(tail, counted.size)
    if tail < 16:
        raise LockError(f"only {counted.size} divider periods to align; at least 16 are needed")
    start = counted.size - tail
    pattern = counted[start:]
    hits = [offset - start for offset in range(expected.size - tail + 1)
            if np.array_equal(expected[offset:offset + tail], pattern)]
    if not hits:
        raise LockError("the counted ratios match no stretch of the modulator's sequence")

    # A stretch of the sequence can repeat, so the whole count decides between matching offsets.
    def mismatches(shift):
        reach = np.arange(counted.size) + shift
        inside = (reach >= 0) & (reach < expected.size)
        return int(np.count_nonzero(counted[inside] != expected[reach[inside]])) + int(np.count_nonzero(~inside))

    shift = min(hits, key=lambda hit: (mismatches(hit), abs(hit)))
    return shift, mismatches(shift)


def modulator_phase(expected, mean_ratio, mean_phase, period):
    """Quantization phase accumulated before each divider period of the expected sequence (s), less its
    long-run mean `mean_phase` (in oscillator periods), so that a loop with no error of its own averages
    to zero over a long run."""
    expected = np.asarray(expected, float)
    accumulated = np.concatenate(([0.0], np.cumsum(expected - mean_ratio)))
    return period * (accumulated - mean_phase)


def count_slips(raw_error, ref_period):
    """Times the paired error crosses onto a neighbouring reference cycle (by more than half a period),
    which means a lost or extra cycle. The modulator's swing of about two oscillator periods stays far
    inside that."""
    raw_error = np.asarray(raw_error, float)
    if raw_error.size < 2 or not np.all(np.isfinite(raw_error)):
        raise LockError("the phase error train is too short or not finite")
    cycle = np.round(raw_error / ref_period)
    return int(np.sum(np.abs(np.diff(cycle))) + abs(cycle[0]))


def judge(reference, feedback, fin, expected, mean_ratio, mean_phase, ref_period, window=32):
    """Pair the edges, count and align the ratios, take off the modulator's phase, and average the loop's
    own error over the last `window` reference cycles."""
    times, raw, paired = pair_edges(reference, feedback)

    # The divider's delay can put the last feedback edge after the last input edge that was written.
    fin = _edge_train("divider input", fin)
    whole = paired <= fin[-1]
    times, raw, paired = times[whole], raw[whole], paired[whole]
    ratios = count_ratios(fin, paired)
    shift, mismatches = align(ratios, expected)
    phase = modulator_phase(expected, mean_ratio, mean_phase, ref_period / mean_ratio)
    reach = np.arange(raw.size) + shift
    known = (reach >= 0) & (reach < phase.size)
    loop = np.full(raw.size, np.nan)
    loop[known] = raw[known] - phase[reach[known]]
    if raw.size < window or not np.all(known[-window:]):
        raise LockError(f"fewer than {window} aligned reference cycles to judge")
    return Judgement(times, raw, loop, ratios, mismatches, count_slips(raw, ref_period),
                     float(np.mean(loop[-window:])), float(times[-window]))


def settle_time(judgement, limit, span=8):
    """Time from the first reference edge until the loop error, averaged over `span` cycles, stays within
    limit; NaN if it never does."""
    loop = judgement.loop_error
    if loop.size < span:
        return float("nan")
    running = np.convolve(loop, np.ones(span) / span, mode="valid")
    outside = np.flatnonzero(~(np.abs(running) <= limit))
    if outside.size == 0:
        return 0.0
    last = outside[-1] + 1
    if last >= running.size:
        return float("nan")
    return float(judgement.times[last + span - 1] - judgement.times[0])
