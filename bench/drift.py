#!/usr/bin/env python3
"""Oscillator drift at fixed band code over temperature, and the step a calibrated loop holds."""

import argparse
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands

REFERENCE_HZ = 250e6
CHANNELS = (Fraction(64, 5), Fraction(27, 2), 16 + Fraction(1, 3), Fraction(71, 4), Fraction(96, 5))
MID_TAP = 1


class DriftError(ValueError):
    pass


def load(path):
    """(codes, volts, freq) of one vco_table.csv; a missing or garbled table raises DriftError."""
    try:
        return bands.read_table(path)
    except bands.BandError as error:
        raise DriftError(str(error)) from None


def matched(tables):
    """(codes, {temp: (volts, freq)}) once every table holds the same codes and taps."""
    (codes, _, first), *_ = tables.values()
    for temp, (table_codes, _, freq) in tables.items():
        if table_codes != codes or freq.shape != first.shape:
            raise DriftError(f"the table at {temp:g} C does not hold the same codes and taps as the others")
    return codes, {temp: (volts, freq) for temp, (_, volts, freq) in tables.items()}


def code_drift_pct(room, other, tap=MID_TAP):
    """Change of each code's frequency at one tap, in percent of the room-temperature value."""
    return 100 * (np.asarray(other)[:, tap] / np.asarray(room)[:, tap] - 1)


def largest(changes):
    """(index, change) of the change of largest size, sign kept."""
    changes = np.asarray(changes, float)
    index = int(np.argmax(np.abs(changes)))
    return index, float(changes[index])


def lock_point(volts, row, target):
    """vctl where a band rising across the taps meets the target, or None outside the window."""
    if np.any(np.diff(row) <= 0):
        return None
    if not row[0] <= target <= row[-1]:
        return None
    return float(np.interp(target, row, volts))


def calibrated_band(volts, freq, target):
    """(code index, vctl) of the band whose lock point lies nearest the middle of the window."""
    middle = (volts[0] + volts[-1]) / 2
    points = [(index, lock_point(volts, row, target)) for index, row in enumerate(freq)]
    points = [(index, vctl) for index, vctl in points if vctl is not None]
    if not points:
        raise DriftError(f"no band holds {target / 1e9:.5g} GHz inside the window at calibration")
    return min(points, key=lambda point: abs(point[1] - middle))


def held_step(temps, ends, target):
    """Degrees from temps[0] along temps until the window ends no longer hold the target, or None if they
    still hold it at the last temperature.

    ends[i] is (frequency at the window's low end, at its high end) at temps[i]; between measured
    temperatures both ends move linearly.
    """
    for (t0, (low0, high0)), (t1, (low1, high1)) in zip(zip(temps, ends), zip(temps[1:], ends[1:])):
        lost = []
        for start, stop in ((target - low0, target - low1), (high0 - target, high1 - target)):
            if start < 0:
                raise DriftError(f"the band does not hold {target / 1e9:.5g} GHz at {t0:g} C")
            if stop < 0:
                lost.append(start / (start - stop))
        if lost:
            return abs(t0 + min(lost) * (t1 - t0) - temps[0])
    return None


def channel_holds(room_temp, tables, channels=CHANNELS, reference=REFERENCE_HZ):
    """One row per channel: ratio, channel in Hz, code, vctl, and the step held toward each other temperature
    (None where the band still holds at the last measured one)."""
    volts, freq = tables[room_temp]
    colder = sorted((temp for temp in tables if temp < room_temp), reverse=True)
    hotter = sorted(temp for temp in tables if temp > room_temp)
    if not colder or not hotter:
        raise DriftError("a table below and a table above the calibration temperature are needed")
    rows = []
    for ratio in channels:
        target = float(ratio) * reference
        code, vctl = calibrated_band(volts, freq, target)
        steps = []
        for side in (colder, hotter):
            temps = [room_temp] + side
            ends = [(tables[temp][1][code, 0], tables[temp][1][code, -1]) for temp in temps]
            steps.append(held_step(temps, ends, target))
        rows.append((ratio, target, code, vctl, *steps))
    return rows


def ratio_text(ratio):
    whole = ratio.numerator // ratio.denominator
    part = ratio - whole
    if part.denominator in (2, 4, 5):
        return f"{float(ratio):g}"
    return f"{whole}+{part}" if part else f"{whole}"


def step_text(step, span):
    return f"beyond {span:g}" if step is None else f"{step:.1f}"


def report(paths, room_temp):
    codes, tables = matched({temp: load(path) for temp, path in paths.items()})
    volts, freq = tables[room_temp]
    others = sorted(temp for temp in tables if temp != room_temp)
    print(f"# band table at {room_temp:g} C: taps {' '.join(f'{volt:.4f}' for volt in volts)} V")
    for temp in others:
        print(f"# band table at {temp:g} C: taps {' '.join(f'{volt:.4f}' for volt in tables[temp][0])} V")

    # fixed-code drift
    drifts = {temp: code_drift_pct(freq, tables[temp][1]) for temp in others}
    print(f"# fixed-code change at tap {MID_TAP} ({volts[MID_TAP]:.4f} V at {room_temp:g} C) against {room_temp:g} C")
    print(f"code  f_{room_temp:g}C_ghz  " + "  ".join(f"to_{temp:g}C_pct" for temp in others))
    for row, code in enumerate(codes):
        print(f"{code:4d}  {freq[row, MID_TAP] / 1e9:9.4f}  "
              + "  ".join(f"{drifts[temp][row]:+10.2f}" for temp in others))
    for temp in others:
        index, change = largest(drifts[temp])
        print(f"drift_to_{temp:g}C_max_pct = {change:.4g}")
        print(f"drift_to_{temp:g}C_max_code = {codes[index]}")

    # held temperature step
    rows = channel_holds(room_temp, tables)
    colder, hotter = min(others), max(others)
    print(f"# step held after calibration at {room_temp:g} C, {REFERENCE_HZ / 1e6:g} MHz reference, "
          f"degrees C toward {colder:g} C and toward {hotter:g} C")
    print("N  channel_ghz  code  vctl_v  held_cold_c  held_hot_c")
    for ratio, target, row, vctl, cold, hot in rows:
        print(f"{ratio_text(ratio)}  {target / 1e9:.5f}  {codes[row]}  {vctl:.4f}  "
              f"{step_text(cold, room_temp - colder)}  {step_text(hot, hotter - room_temp)}")
    for name, column, span in (("cold", 4, room_temp - colder), ("hot", 5, hotter - room_temp)):
        held = [row[column] for row in rows if row[column] is not None]
        print(f"held_{name}_min_c = {min(held):.4g}" if held else f"held_{name}_min_c = beyond {span:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", nargs=2, action="append", metavar=("TEMP", "CSV"), required=True,
                        help="a vco_table.csv and the temperature of its run; give at least three")
    parser.add_argument("--calibrated", type=float, default=25.0, help="temperature of calibration")
    args = parser.parse_args(argv)
    try:
        paths = {}
        for temp, path in args.table:
            try:
                paths[float(temp)] = Path(path)
            except ValueError:
                raise DriftError(f"{temp} is not a temperature") from None
        if args.calibrated not in paths:
            raise DriftError(f"no table at the calibration temperature {args.calibrated:g} C")
        report(paths, args.calibrated)
    except DriftError as error:
        print(f"drift failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
