"""Band-table arithmetic for the oscillator: coverage, overlap, steps and fine-tuning gain."""

import csv
from pathlib import Path

import numpy as np

SERVED = (3.2e9, 4.8e9)

# The control window's ends as shares of the corner's supply, 0.30 to 0.50 V at 0.7 V. Every bench takes
# its window from here.
WINDOW_SHARES = (3 / 7, 5 / 7)


class BandError(ValueError):
    pass


class NoBandError(BandError):
    pass


def control_window(vdd):
    """The control window's ends (V) at the supply vdd."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise BandError(f"a supply of {vdd!r} V gives no control window")
    return tuple(share * vdd for share in WINDOW_SHARES)


def checked(freq, volts=None):
    """freq[code, tap] in Hz with taps in rising vctl order; a missing, non-finite or non-positive entry fails."""
    try:
        freq = np.array(freq, dtype=float)
    except (TypeError, ValueError):
        raise BandError("the band table is ragged or holds a value that is not a number") from None
    if freq.ndim != 2 or freq.shape[0] < 2 or freq.shape[1] < 2:
        raise BandError(f"the band table must be codes by taps, at least 2 by 2, not {freq.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        bad = np.argwhere(~np.isfinite(freq) | (freq <= 0))[0]
        raise BandError(f"code {bad[0]} tap {bad[1]} has no valid frequency")
    if volts is None:
        return freq
    volts = np.array(volts, dtype=float)
    if volts.shape != (freq.shape[1],) or not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise BandError("the tap voltages must be finite, one per tap, and rising")
    return freq, volts


def band_limits(freq):
    """Lowest and highest frequency of each band over the control window."""
    freq = checked(freq)
    return freq.min(axis=1), freq.max(axis=1)


def serving_pairs(freq, served=SERVED):
    """Lower codes of adjacent pairs whose joint span reaches into the served range."""
    low, high = band_limits(freq)
    pairs = [code for code in range(len(low) - 1) if high[code + 1] >= served[0] and low[code] <= served[1]]
    if not pairs:
        raise BandError("no pair of adjacent bands reaches the served range")
    return pairs


def overlaps(freq):
    """Overlap of each adjacent pair as a share of the narrower band.

    A gap gives a negative share. A pair whose centre does not rise with the code gives -1 minus the fall
    over the narrower width, so a non-monotonic pair can never pass for an overlap.
    """
    low, high = band_limits(freq)
    centre = (low + high) / 2
    width = high - low
    shares = []
    for code in range(len(low) - 1):
        narrower = min(width[code], width[code + 1])
        if narrower <= 0:
            raise BandError(f"band {code if width[code] <= 0 else code + 1} has no fine range")
        if centre[code + 1] <= centre[code]:
            shares.append(-1 - (centre[code] - centre[code + 1]) / narrower)
        else:
            shared = min(high[code], high[code + 1]) - max(low[code], low[code + 1])
            shares.append(shared / narrower)
    return np.array(shares)


def least_overlap(freq, served=SERVED):
    """(share, lower code) of the worst adjacent pair among those that serve the range."""
    shares = overlaps(freq)
    pairs = serving_pairs(freq, served)
    worst = min(pairs, key=lambda code: shares[code])
    return float(shares[worst]), worst


def largest_step_pct(freq, served=SERVED):
    """Largest rise of centre frequency from one code to the next, in percent, over the serving pairs."""
    low, high = band_limits(freq)
    centre = (low + high) / 2
    return max(100 * (centre[code + 1] - centre[code]) / centre[code] for code in serving_pairs(freq, served))


def fine_ranges_pct(freq):
    """Width of each band over its centre, in percent."""
    low, high = band_limits(freq)
    return 100 * (high - low) / ((high + low) / 2)


def least_fine_range_pct(freq, served=SERVED):
    """Narrowest fine range among the codes of the serving pairs."""
    codes = sorted({code + offset for code in serving_pairs(freq, served) for offset in (0, 1)})
    return float(fine_ranges_pct(freq)[codes].min())


def gain_ratios(freq, volts):
    """Local gain between adjacent taps over the gain across the whole window, for every band."""
    freq, volts = checked(freq, volts)
    local = np.diff(freq, axis=1) / np.diff(volts)
    average = (freq[:, -1] - freq[:, 0]) / (volts[-1] - volts[0])
    if np.any(average <= 0):
        raise BandError(f"band {int(np.argmax(average <= 0))} does not rise across the window")
    return local / average[:, None]


def nearest_code(freq, target, tap=None):
    """Code whose centre (or whose frequency at `tap`) is nearest the target."""
    freq = checked(freq)
    low, high = band_limits(freq)
    reference = (low + high) / 2 if tap is None else freq[:, tap]
    return int(np.argmin(np.abs(reference - target)))


def average_gain(freq, volts, code):
    """Gain across the whole window of one band, Hz per volt."""
    freq, volts = checked(freq, volts)
    return float((freq[code, -1] - freq[code, 0]) / (volts[-1] - volts[0]))


def write_table(path, codes, volts, freq, taps=None):
    """One row per code and tap: code, tap, vctl in volts, frequency in Hz. The taps are numbered from 0
    unless `taps` names the vset tap of each column."""
    freq, volts = checked(freq, volts)
    taps = list(range(len(volts)) if taps is None else taps)
    if len(taps) != len(volts) or len(set(taps)) != len(taps):
        raise BandError(f"tap numbers {taps} do not name each of the {len(volts)} columns once")
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "tap", "vctl_v", "f_hz"])
        for row, code in enumerate(codes):
            for column, (tap, volt) in enumerate(zip(taps, volts)):
                out.writerow([code, tap, f"{volt:.5f}", f"{freq[row, column]:.6e}"])


def read_table(path):
    """(codes, volts, freq) from a table written by write_table; every code needs every tap exactly once."""
    path = Path(path)
    if not path.exists():
        raise BandError(f"{path} does not exist")
    entries = {}
    volts = {}
    with open(path, newline="") as handle:
        rows = csv.reader(handle)
        if next(rows, None) != ["code", "tap", "vctl_v", "f_hz"]:
            raise BandError(f"{path} does not start with the header code,tap,vctl_v,f_hz")
        for number, row in enumerate(rows, start=2):
            try:
                code, tap, volt, value = int(row[0]), int(row[1]), float(row[2]), float(row[3])
            except (IndexError, ValueError):
                raise BandError(f"{path} line {number} is not code,tap,vctl_v,f_hz") from None
            if (code, tap) in entries:
                raise BandError(f"{path} repeats code {code} tap {tap}")
            entries[(code, tap)] = value
            volts.setdefault(tap, []).append(volt)
    if not entries:
        raise BandError(f"{path} holds no rows")
    codes = sorted({code for code, _ in entries})
    taps = sorted(volts)
    missing = [(code, tap) for code in codes for tap in taps if (code, tap) not in entries]
    if missing:
        raise BandError(f"{path} has no entry for code {missing[0][0]} tap {missing[0][1]}")
    freq = np.array([[entries[(code, tap)] for tap in taps] for code in codes])
    freq, mean_volts = checked(freq, [np.mean(volts[tap]) for tap in taps])
    return codes, mean_volts, freq


def choose_band(table, target, window):
    """The band whose control window holds the target nearest its centre, the preset vctl in it, and the
    oscillator gain there (Hz/V). table is {code: (vctl array, frequency array)}, window the window's
    ends (V)."""
    low_end, high_end = window
    if not low_end < high_end:
        raise BandError(f"the control window {low_end:.4g} to {high_end:.4g} V is empty")
    best = None
    for code, (volts, freqs) in sorted(table.items()):
        volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
        if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2 \
                or not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
            raise BandError(f"band {code}: the table is not two equal columns of numbers")
        order = np.argsort(volts)
        volts, freqs = volts[order], freqs[order]
        if np.any(np.diff(freqs) <= 0):
            raise BandError(f"band {code}: frequency does not rise with vctl")
        low, high = np.interp(window, volts, freqs)
        if not low <= target <= high:
            continue
        preset = float(np.interp(target, freqs, volts))
        offset = abs(preset - (low_end + high_end) / 2)
        if best is None or offset < best[0]:
            slopes = np.diff(freqs) / np.diff(volts)
            middles = (volts[:-1] + volts[1:]) / 2
            gain = float(np.interp(preset, middles, slopes))
            best = (offset, code, preset, gain)
    if best is None:
        raise NoBandError(f"no band holds {target / 1e9:.4f} GHz inside the control window "
                          f"{low_end:.3f} to {high_end:.3f} V")
    return best[1:]
