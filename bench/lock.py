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


def align(counted, expected, tail=64, least=16):
    """Offset s such that counted[i] == expected[i + s] over the last `tail` counts, and the number of
    counts that differ from the expected sequence or fall outside it. No match raises."""
    counted, expected = np.asarray(counted, int), np.asarray(expected, int)
    tail = min(tail, counted.size)
    if tail < least:
        raise LockError(f"only {counted.size} divider periods to align; at least {least} are needed")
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


def running_mean(loop_error, span=8):
    """Mean of the loop error over each run of `span` consecutive cycles; NaN where a cycle is unaligned."""
    loop_error = np.asarray(loop_error, float)
    if loop_error.size < span:
        return np.full(0, np.nan)
    return np.convolve(loop_error, np.ones(span) / span, mode="valid")


def settle_time(judgement, limit, span=8):
    """Time from the first reference edge until the loop error, averaged over `span` cycles, stays within
    limit; NaN if it never does."""
    index = settle_index(judgement.loop_error, limit, span)
    if index is None:
        return float("nan")
    return float(judgement.times[index] - judgement.times[0])


def settle_index(loop_error, limit, span=8):
    """Index of the last cycle of the first `span`-cycle mean from which every mean stays within limit, or
    None if the record ends outside it or too short to tell."""
    running = running_mean(loop_error, span)
    if running.size == 0:
        return None
    outside = np.flatnonzero(~(np.abs(running) <= limit))
    if outside.size == 0:
        return span - 1
    last = outside[-1] + 1
    if last >= running.size:
        return None
    return int(last + span - 1)


@dataclass
class Lock:
    locked: bool
    settle: float              # settling time from the first reference edge (s), NaN if never settled
    window_start: float        # first reference edge of the judged window (s), from the first reference edge
    worst_mean: float          # largest span-cycle mean of the loop error inside the judged window (s), signed
    rms: float                 # rms of the loop error over the judged window (s)
    reasons: list
    offset: float              # steady offset, the loop error's mean over the judged window (s)
    wander: float              # worst_mean less the offset (s), signed
    wander_rms: float          # rms of the loop error about the offset over that window (s)
    drift: float               # offset less the mean of the window's length of cycles before it (s), NaN if unknown
    steady: bool               # the wander settled about the offset before the window and the offset holds


def steady_offset(loop_error, limit, span=8, window=32):
    """Whether the loop error has settled about the judged window's mean: every `span`-cycle mean from
    before the window on stays within limit of that mean, and the `window` cycles before the window
    average within half the limit of it. Returns that and the drift between the two means (s)."""
    loop = np.asarray(loop_error, float)
    first = loop.size - window
    offset = float(np.mean(loop[first:]))
    index = settle_index(loop - offset, limit, span)
    before = loop[max(0, first - window):first]
    before = before[np.isfinite(before)]
    if before.size < span:
        return False, float("nan")
    drift = offset - float(np.mean(before))

    # A loop still moving by half the limit a window may pass in a later one, so it is not yet steady.
    return index is not None and index <= first and abs(drift) <= limit / 2, drift


def verdict(judgement, vctl, control_window, limit=5e-12, rms_limit=20e-12, span=8, window=32):
    """Lock needs no slip, the divider counting every ratio asked, a finite settling time that ends
    before the judged window, every `span`-cycle mean inside that window within limit, its rms within
    rms_limit, and vctl inside the control window. The window's error is also split into its steady
    offset and the wander about it. A record that can't be judged raises."""
    loop = np.asarray(judgement.loop_error, float)
    if loop.size < window + span:
        raise LockError(f"{loop.size} reference cycles are too few to settle and judge {window}")
    judged = loop[-window:]
    if not np.all(np.isfinite(judged)):
        raise LockError("the judged window holds cycles whose count is not aligned")
    if not np.isfinite(vctl):
        raise LockError("vctl is not finite")
    first = loop.size - window
    means = running_mean(judged, span)
    worst = float(means[np.argmax(np.abs(means))])
    rms = float(np.sqrt(np.mean(judged ** 2)))
    index = settle_index(loop, limit, span)
    settle = float("nan") if index is None else float(judgement.times[index] - judgement.times[0])

    # offset and wander
    offset = float(np.mean(judged))
    wander = worst - offset
    wander_rms = float(np.sqrt(np.mean((judged - offset) ** 2)))
    steady, drift = steady_offset(loop, limit, span, window)

    reasons = []
    if judgement.slips:
        reasons.append(f"{judgement.slips} cycle slips")
    if judgement.ratio_errors:
        reasons.append(f"{judgement.ratio_errors} divider periods off the ratio asked")

    # A loop settled about an offset near the limit crosses it on its wander, so its settling time about
    # zero comes late or never and the offset is given as the reason instead.
    late = index is None or index > first
    if steady and abs(worst) > limit:
        reasons.append(f"a steady offset of {offset * 1e12:.2f} ps, with a wander of {wander * 1e12:+.2f} ps "
                       f"that takes its {span}-cycle means to {worst * 1e12:.2f} ps in the judged window")
    elif steady and late:
        reasons.append(f"a steady offset of {offset * 1e12:.2f} ps, whose {span}-cycle means come within "
                       f"{limit * 1e12:g} ps only inside the judged window")
    elif not steady:
        if index is None:
            reasons.append("the loop error never settles")
        elif late:
            reasons.append("the loop settles inside the judged window")
        if abs(worst) > limit:
            reasons.append(f"an {span}-cycle mean of {worst * 1e12:.2f} ps in the judged window")
    if rms > rms_limit:
        reasons.append(f"rms {rms * 1e12:.2f} ps over the judged window")
    if not control_window[0] <= vctl <= control_window[1]:
        reasons.append(f"vctl {vctl:.4f} V outside the control window")
    return Lock(not reasons, settle, float(judgement.times[first] - judgement.times[0]), worst, rms, reasons,
                offset, wander, wander_rms, drift, steady)


def step_error_pct(first, second, step, period):
    """Largest difference between two loop-error trajectories from the same start, as a percentage of
    the step. Each record is (reference edge times from the step, loop error), both in seconds and with
    the modulator's own phase already taken off. The records must cover the same cycles: equal length,
    and each pair of edges within a quarter of the reference period."""
    if not step:
        raise LockError("the step is zero")
    records = []
    for name, record in (("first", first), ("second", second)):
        try:
            times, error = (np.asarray(column, float) for column in record)
        except (TypeError, ValueError):
            raise LockError(f"the {name} record is not a pair of times and errors") from None
        if times.ndim != 1 or times.shape != error.shape or times.size < 2:
            raise LockError(f"the {name} record needs equal columns of two or more cycles")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))):
            raise LockError(f"the {name} record holds a value that is not finite")
        records.append((times, error))
    (times_a, error_a), (times_b, error_b) = records
    if times_a.size != times_b.size:
        raise LockError(f"the records cover {times_a.size} and {times_b.size} cycles")
    if np.max(np.abs(times_a - times_b)) > period / 4:
        raise LockError("the records' reference edges are not aligned")
    return float(100 * np.max(np.abs(error_a - error_b)) / abs(step))
