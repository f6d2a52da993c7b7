from fractions import Fraction

import numpy as np
import pytest

import bands
import drift
from drift import DriftError

TAPS = [0.30, 0.36, 0.44, 0.50]
GHZ = 1e9


def band(low, high):
    return [low + (high - low) * (volt - TAPS[0]) / (TAPS[-1] - TAPS[0]) for volt in TAPS]


def table(*limits, scale=1.0):
    return np.array([band(low, high) for low, high in limits]) * GHZ * scale


def write(path, freq):
    bands.write_table(path, list(range(len(freq))), TAPS, freq)
    return path


def three_tables(tmp_path, room, cold, hot):
    return {25.0: write(tmp_path / "room.csv", room), -40.0: write(tmp_path / "cold.csv", cold),
            125.0: write(tmp_path / "hot.csv", hot)}


# known answer

def test_code_drift_at_the_middle_tap():
    room = table((4.0, 4.4), (4.2, 4.6))
    cold = room * np.array([[1.10], [1.05]])
    assert drift.code_drift_pct(room, cold) == pytest.approx([10.0, 5.0])
    assert drift.code_drift_pct(room, room * 0.92) == pytest.approx([-8.0, -8.0])


def test_held_step_known_answer():
    # One band, 4.0 to 4.4 GHz at 25 C, locked at mid-window on 4.2 GHz. Cold, the low end rises 10% by
    # -40 C and reaches 4.2 GHz halfway there; hot, the high end falls 8% by 125 C and reaches 4.2 GHz at
    # (0.2 / 4.4) / 0.08 of the way.
    room = table((4.0, 4.4))
    tables = {25.0: (np.array(TAPS), room), -40.0: (np.array(TAPS), room * 1.10),
              125.0: (np.array(TAPS), room * 0.92)}
    [(ratio, target, code, vctl, cold, hot)] = drift.channel_holds(25.0, tables, [Fraction(84, 5)])
    assert target == pytest.approx(4.2 * GHZ)
    assert (code, vctl) == (0, pytest.approx(0.40))
    assert cold == pytest.approx(32.5)
    assert hot == pytest.approx(100 * (0.2 / 4.4) / 0.08)


def test_held_step_beyond_the_measured_range():
    temps = [25.0, -40.0]
    assert drift.held_step(temps, [(4.0e9, 4.4e9), (4.1e9, 4.5e9)], 4.2e9) is None
    assert drift.held_step(temps, [(4.0e9, 4.4e9), (3.8e9, 4.0e9)], 4.2e9) == pytest.approx(32.5)


def test_held_step_through_two_segments():
    temps = [25.0, 75.0, 125.0]
    ends = [(4.0e9, 4.4e9), (3.9e9, 4.3e9), (3.7e9, 4.1e9)]
    assert drift.held_step(temps, ends, 4.2e9) == pytest.approx(75.0)


# worst and nearest picks, in both orders

@pytest.mark.parametrize("changes, index, value", [
    ([3.0, -9.0, 5.0], 1, -9.0),
    ([5.0, -9.0, 3.0], 1, -9.0),
    ([-2.0, 9.0, 1.0], 1, 9.0),
    ([9.5, 2.0, -9.0], 0, 9.5),
    ([-9.0, 2.0, 9.5], 2, 9.5),
])
def test_largest_change_keeps_its_sign(changes, index, value):
    assert drift.largest(changes) == (index, value)


@pytest.mark.parametrize("limits, code", [
    (((3.9, 4.25), (4.1, 4.5)), 1),
    (((4.1, 4.5), (4.15, 4.55)), 0),
])
def test_calibration_takes_the_lock_point_nearest_the_middle(limits, code):
    freq = table(*limits)
    chosen, vctl = drift.calibrated_band(np.array(TAPS), freq, 4.2 * GHZ)
    assert chosen == code
    low, high = limits[code]
    assert vctl == pytest.approx(0.30 + 0.20 * (4.2 - low) / (high - low))


def test_report_prints_the_worst_codes(tmp_path, capsys):
    room = table((3.1, 3.5), (3.3, 3.7), (3.9, 4.3), (4.1, 4.5), (4.3, 4.9))
    cold = room * np.array([[1.04], [1.09], [1.03], [1.02], [1.01]])
    hot = room * np.array([[0.99], [0.98], [0.97], [0.93], [0.96]])
    arguments = [argument for temp, path in three_tables(tmp_path, room, cold, hot).items()
                 for argument in ("--table", str(temp), str(path))]
    assert drift.main(arguments) == 0
    out = capsys.readouterr().out
    assert "drift_to_-40C_max_pct = 9\n" in out
    assert "drift_to_-40C_max_code = 1\n" in out
    assert "drift_to_125C_max_pct = -7\n" in out
    assert "drift_to_125C_max_code = 3\n" in out
    assert out.count("\n16+1/3  4.08333  ") == 1


# tables that must fail

def test_missing_table_fails(tmp_path, capsys):
    room = table((3.1, 3.5), (4.1, 4.9))
    paths = three_tables(tmp_path, room, room, room)
    paths[125.0].unlink()
    arguments = [argument for temp, path in paths.items() for argument in ("--table", str(temp), str(path))]
    assert drift.main(arguments) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "cold.csv", table((3.1, 3.5), (4.1, 4.9)))
    path.write_text(path.read_text().replace("e+09", "e+0x", 1))
    with pytest.raises(DriftError, match="line 2"):
        drift.load(path)
    path.write_text("code,tap,f_hz\n0,0,3.1e9\n")
    with pytest.raises(DriftError, match="header"):
        drift.load(path)


def test_tables_of_different_codes_fail(tmp_path):
    paths = three_tables(tmp_path, table((3.1, 3.5), (4.1, 4.9)), table((3.1, 3.5), (4.1, 4.9)),
                         table((3.1, 3.5), (4.1, 4.9), (4.5, 5.0)))
    with pytest.raises(DriftError, match="125 C"):
        drift.report(paths, 25.0)


def test_channel_outside_every_band_fails():
    freq = table((3.5, 3.9), (4.3, 4.7))
    with pytest.raises(DriftError, match="no band holds 4.2 GHz"):
        drift.calibrated_band(np.array(TAPS), freq, 4.2 * GHZ)


def test_one_side_missing_fails(tmp_path):
    room = table((3.1, 3.5), (4.1, 4.9))
    tables = {25.0: (np.array(TAPS), room), -40.0: (np.array(TAPS), room)}
    with pytest.raises(DriftError, match="below and a table above"):
        drift.channel_holds(25.0, tables)
