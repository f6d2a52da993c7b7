"""Band search's path through the oscillator codes, and the fastest clock it hands the divider."""

from dataclasses import dataclass, field

import numpy as np

import bands

CODES = 32
MID_TAPS = (1, 2)
END_TAPS = (0, 3)


class SearchError(ValueError):
    pass


@dataclass
class SearchPath:
    codes: list
    kept: int
    checked: list
    top: float
    top_code: int
    top_tap: int
    frequencies: dict = field(repr=False)


def follow(frequencies, target, count=CODES):
    """Follow band search for a channel whose mid-window frequency is `target` (Hz).

    `frequencies(codes, taps)` returns {(code, tap): Hz} for every pair asked. The search sets the bits
    from the top, starting at code 16, and keeps a code when the mean of its two mid-window frequencies is
    at or below the target. The kept code and the next one are then run at the window ends. The top
    frequency is the highest of all these, and of equal ones the first that the search reaches.

    The path is monotonic in the target. A code that a lower target keeps is kept by a higher one too, so
    at every step the lower target's code is the same or lower, its kept code is no higher, and with the
    frequency rising with the code no lower channel drives the divider faster than the highest one.
    """
    if not np.isfinite(target) or target <= 0:
        raise SearchError(f"the target {target!r} is not a positive frequency")
    if count < 2 or count & (count - 1):
        raise SearchError(f"{count} codes is not a power of two")
    seen = {}

    def read(codes, taps):
        found = frequencies(list(codes), tuple(taps))
        for code in codes:
            for tap in taps:
                try:
                    value = float(found[(code, tap)])
                except (KeyError, TypeError, ValueError):
                    raise SearchError(f"no frequency for code {code} tap {tap}") from None
                if not np.isfinite(value) or value <= 0:
                    raise SearchError(f"code {code} tap {tap} has no valid frequency ({value!r})")
                seen[(code, tap)] = value

    # binary search on the mid-window mean
    kept, visited, bit = 0, [], count // 2
    while bit:
        code = kept | bit
        read([code], MID_TAPS)
        visited.append(code)
        if sum(seen[(code, tap)] for tap in MID_TAPS) <= len(MID_TAPS) * target:
            kept = code
        bit //= 2

    # window ends of the kept code and the next
    checked = [kept, kept + 1] if kept + 1 < count else [kept]
    read(checked, END_TAPS)

    # fastest clock, in the order the search reaches it
    order = [(code, tap) for code in visited for tap in MID_TAPS]
    order += [(code, tap) for code in checked for tap in END_TAPS]
    top = order[0]
    for key in order[1:]:
        if seen[key] > seen[top]:
            top = key
    return SearchPath(visited, kept, checked, seen[top], top[0], top[1], seen)


def follow_table(freq, target):
    """follow() on a whole table, freq[code, tap] in Hz, 32 codes by 4 taps."""
    try:
        freq = bands.checked(freq)
    except bands.BandError as error:
        raise SearchError(str(error)) from None
    if freq.shape != (CODES, len(MID_TAPS) + len(END_TAPS)):
        raise SearchError(f"the table holds {freq.shape[0]} codes by {freq.shape[1]} taps, not {CODES} by 4")
    return follow(lambda codes, taps: {(code, tap): freq[code, tap] for code in codes for tap in taps}, target)



class _Unmeasured(Exception):
    def __init__(self, keys):
        super().__init__(keys)
        self.keys = keys


def follow_together(measure, targets, count=CODES):
    """follow() for several targets at once, a round for each step of the searches.

    Each round follows every target as far as the frequencies measured so far allow. The (code, tap) pairs
    at which the searches stopped are then asked for together, one call of `measure(codes, taps)` for each
    set of taps, so that a round's codes share a deck at each tap. The searches take the same number of
    steps, so the window-end checks come together in the last round. `measure` returns {(code, tap): Hz}
    for at least the pairs asked, and no pair is asked twice. Returns the paths in the order of the targets.
    """
    targets = list(targets)
    if not targets:
        raise SearchError("no target to follow")
    known = {}

    def lookup(codes, taps):
        missing = {(code, tuple(taps)) for code in codes if any((code, tap) not in known for tap in taps)}
        if missing:
            raise _Unmeasured(missing)
        return {(code, tap): known[(code, tap)] for code in codes for tap in taps}

    while True:
        paths, wanted = [], {}
        for target in targets:
            try:
                paths.append(follow(lookup, target, count))
            except _Unmeasured as stop:
                for code, taps in stop.keys:
                    wanted.setdefault(taps, set()).add(code)
        if not wanted:
            return paths

        for taps, codes in sorted(wanted.items()):
            found = measure(sorted(codes), taps)
            try:
                pairs = list(found.items())
            except AttributeError:
                raise SearchError(f"no frequencies for codes {sorted(codes)} at taps {taps}") from None
            for code in sorted(codes):
                for tap in taps:
                    if (code, tap) not in found:
                        raise SearchError(f"no frequency for code {code} tap {tap}")
            for (code, tap), value in pairs:
                try:
                    value = float(value)
                except (TypeError, ValueError):
                    raise SearchError(f"code {code} tap {tap} has no valid frequency ({value!r})") from None
                if not np.isfinite(value) or value <= 0:
                    raise SearchError(f"code {code} tap {tap} has no valid frequency ({value!r})")
                known[(code, tap)] = value
