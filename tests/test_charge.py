from pathlib import Path
import re

import numpy as np
import pytest

import charge
from charge import (ChargeError, charges_per_cycle, mismatch_pct, net_charge, sigma_vt, slope, static_phase,
                    with_mismatch, worst)

CASES = Path(__file__).parent / "cases"
STEP = 1e-13


def pulses(up_width, down_width, icp=40e-6, start=1e-9, stop=5e-9):
    """Up current out of the pump and down current into it, both starting at 2 ns."""
    time = np.arange(start, stop, STEP)
    up = np.where((time >= 2e-9) & (time < 2e-9 + up_width), icp, 0.0)
    down = np.where((time >= 2e-9) & (time < 2e-9 + down_width), icp, 0.0)
    return time, up - down


def test_known_pulse_charge():
    time, current = pulses(100e-12, 0.0)
    assert net_charge(time, current, 1.5e-9, 4.5e-9) == pytest.approx(4e-15, abs=1e-18)


def test_up_against_down_sign():
    time, current = pulses(100e-12, 60e-12)
    charge = net_charge(time, current, 1.5e-9, 4.5e-9)
    assert static_phase(charge, 40e-6) == pytest.approx(40e-12, abs=0.1e-12)
    time, current = pulses(60e-12, 100e-12)
    charge = net_charge(time, current, 1.5e-9, 4.5e-9)
    assert static_phase(charge, 40e-6) == pytest.approx(-40e-12, abs=0.1e-12)


def test_charge_per_cycle_keeps_each_cycle_apart():
    time = np.arange(120000) * STEP
    slot = np.arange(120000) % 40000
    current = np.where(slot < 500, 40e-6, 0.0)
    current[(slot < 500) & (time > 3e-9) & (time < 5e-9)] = -20e-6
    cycles = charges_per_cycle(time, current, 2e-9, 4e-9, 2)
    assert cycles == pytest.approx([-1e-15, 2e-15], rel=1e-3)


def test_static_phase_needs_a_running_pump():
    with pytest.raises(ChargeError):
        static_phase(1e-15, 0.0)
    with pytest.raises(ChargeError):
        static_phase(float("nan"), 40e-6)


def test_mismatch_in_percent_with_either_current_sign():
    assert mismatch_pct([41e-6], [39e-6]) == pytest.approx([5.0])
    assert mismatch_pct([39e-6], [-41e-6]) == pytest.approx([-5.0])


def test_worst_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, 1.0, -3.0]) == -3.0
    assert worst([3.0, -2.0]) == 3.0
    assert worst([-2.0, 3.0]) == 3.0


def test_worst_key_in_both_orders():
    assert charge.worst_key({1: 2.0, 2: -3.0}) == 2
    assert charge.worst_key({2: -3.0, 1: 2.0}) == 2
    assert charge.worst_key({3: [0.5, 4.0], 7: [-1.0, 2.0]}) == 3
    assert charge.worst_key({7: [-1.0, 2.0], 3: [0.5, -4.0]}) == 3
    with pytest.raises(ChargeError):
        charge.worst_key({})
    with pytest.raises(ChargeError):
        charge.worst_key({1: 1.0, 2: np.nan})


def test_slope_near_zero_and_far_out():
    offsets = np.arange(-500e-12, 501e-12, 50e-12)
    inner, outer = 40e-6, 30e-6
    charges = np.where(np.abs(offsets) <= 100e-12, inner * offsets,
                       np.sign(offsets) * (inner * 100e-12 + outer * (np.abs(offsets) - 100e-12)))
    assert slope(offsets, charges, 0.0, 50e-12) == pytest.approx(inner, rel=1e-6)
    assert slope(offsets, charges, 200e-12, 50e-12) == pytest.approx(outer, rel=1e-6)
    assert slope(offsets, charges, -200e-12, 50e-12) == pytest.approx(outer, rel=1e-6)
    with pytest.raises(ChargeError):
        slope(offsets, charges, 0.0, 10e-12)


def test_garbled_waveforms_fail():
    time, current = pulses(100e-12, 0.0)
    bad = current.copy()
    bad[10] = np.nan
    with pytest.raises(ChargeError):
        net_charge(time, bad, 1.5e-9, 4.5e-9)
    with pytest.raises(ChargeError):
        net_charge(time[::-1], current, 1.5e-9, 4.5e-9)
    with pytest.raises(ChargeError):
        net_charge(time, current, 0.5e-9, 4.5e-9)
    with pytest.raises(ChargeError):
        net_charge(time, current[:-1], 1.5e-9, 4.5e-9)
    with pytest.raises(ChargeError):
        mismatch_pct([40e-6, 0.0], [40e-6, 40e-6])
    with pytest.raises(ChargeError):
        mismatch_pct([40e-6], [40e-6, 40e-6])
    with pytest.raises(ChargeError):
        worst([])
    with pytest.raises(ChargeError):
        worst([1.0, np.nan])


def test_threshold_spread_scales_with_fins():
    assert sigma_vt(1) == pytest.approx(0.015)
    assert sigma_vt(4) == pytest.approx(0.0075)
    with pytest.raises(ChargeError):
        sigma_vt(0)


def test_mismatch_reaches_only_the_listed_cells():
    text = (CASES / "pump_netlist.sp").read_text()
    changed, count = with_mismatch(text, ["pfd", "cp"], seed=3)
    assert count == 5
    lines = changed.splitlines()
    assert not any("delvtrand" in line for line in lines if line.startswith("NM0"))
    assert not any("$ clears" in line for line in lines)
    again, _ = with_mismatch(text, ["pfd", "cp"], seed=3)
    other, _ = with_mismatch(text, ["pfd", "cp"], seed=4)
    assert again == changed and other != changed
    only_cp, count = with_mismatch(text, ["cp"], seed=3)
    assert count == 3 and "delvtrand" not in only_cp.split(".ends pfd")[0]


def test_mismatch_fails_on_a_missing_cell_or_a_device_without_fins():
    text = (CASES / "pump_netlist.sp").read_text()
    with pytest.raises(ChargeError):
        with_mismatch(text, ["pfd", "nokit_cell"], seed=1)
    with pytest.raises(ChargeError):
        with_mismatch(text.replace("nfin=64", "w=1u"), ["cp"], seed=1)


def test_fundamental_of_a_lone_up_pulse_after_lock():
    period, width, icp = 4e-9, 100e-12, 40e-6
    time = np.arange(0.0, 8e-9, STEP)
    current = np.where((time >= 2e-9) & (time < 2e-9 + width), icp, 0.0)
    x = np.pi * width / period
    expected = 2 * icp * width / period * abs(np.sinc(width / period) * np.exp(-1j * x) - 1)
    assert charge.locked_fundamental(time, current, 1e-9, period, 2e-9) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(2 * icp * width / period * x, rel=0.01)


def test_matched_pulses_leave_no_ripple_and_a_lag_does():
    period, width, icp = 4e-9, 70e-12, 40e-6
    time = np.arange(0.0, 8e-9, STEP)
    up = np.where((time >= 2e-9) & (time < 2e-9 + width), icp, 0.0)
    assert charge.locked_fundamental(time, up - up, 1e-9, period, 2e-9) == pytest.approx(0.0, abs=1e-12)
    late = np.where((time >= 2.01e-9) & (time < 2.01e-9 + width), icp, 0.0)
    lagged = charge.locked_fundamental(time, up - late, 1e-9, period, 2e-9)
    assert lagged == pytest.approx(2 * icp * width / period * 2 * np.pi * 10e-12 / period, rel=0.02)


def test_filter_and_spur_arithmetic():
    assert charge.filter_impedance(250e6, 14e3, 4.8e-12, 0.48e-12) == pytest.approx(1319.0, rel=0.002)
    assert charge.filter_impedance(100e9, 14e3, 4.8e-12, 0.48e-12) == pytest.approx(3.3157, rel=1e-3)
    assert charge.filter_impedance(1e3, 14e3, 4.8e-12, 0.48e-12) == pytest.approx(1 / (2 * np.pi * 1e3 * 5.28e-12),
                                                                                    rel=1e-3)
    assert charge.spur_dbc(1e-6, 1e3, 1.6e9, 250e6) == pytest.approx(-49.9, abs=0.05)
    assert charge.spur_dbc(2e-6, 1e3, 1.6e9, 250e6) == pytest.approx(-43.9, abs=0.05)
    with pytest.raises(ChargeError):
        charge.spur_dbc(0.0, 1e3, 1.6e9, 250e6)


def test_filter_values_from_the_netlist():
    text = ".subckt lpf vctl vss\n.param r1=14k c1=4.8p c2=0.48p\nR1 vctl zero {r1*rfac}\n.ends lpf\n"
    assert charge.subckt_params(text, "lpf") == pytest.approx({"r1": 14e3, "c1": 4.8e-12, "c2": 0.48e-12})
    assert charge.spice_number("1meg") == 1e6 and charge.spice_number("2.5u") == pytest.approx(2.5e-6)
    with pytest.raises(ChargeError):
        charge.spice_number("14 k")
    with pytest.raises(ChargeError):
        charge.subckt_params(text, "nokit_filter")


def write_wrdata(path, time, columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


def test_repeated_time_points_keep_the_last(tmp_path):
    import pump
    write_wrdata(tmp_path / "run.txt", np.array([0.0, 1.0, 1.0, 1.0, 2.0]), [np.array([0.0, 0.0, 3.0, 5.0, 0.0])])
    time, data = pump.read_run(tmp_path / "run.txt", 1)
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(data[:, 0]) == [0.0, 5.0, 0.0]


def test_static_charge_of_each_window_point(tmp_path):
    import pump
    time = np.arange(0.0, pump.FIRST_EDGE + 2 * pump.PERIOD + 100e-12, STEP)

    def pulse(edge):
        return (time >= edge) & (time < edge + 50e-12)

    # the second edge is judged, the first and the third are not
    first, judged, late = (pulse(pump.FIRST_EDGE + index * pump.PERIOD) for index in range(3))
    points = [np.where(first, 100e-6, 0.0) + np.where(judged, 40e-6, 0.0),
              np.where(judged, -20e-6, 0.0) + np.where(late, 40e-6, 0.0),
              np.where(first, 40e-6, 0.0)]
    supplies = [np.full_like(time, -30e-6), np.full_like(time, -2e-6)]
    replicas = [np.full_like(time, volts + 2e-3) for volts in pump.window(0.7)]
    gates = [np.full_like(time, 0.52) for _ in pump.WINDOW]
    write_wrdata(tmp_path / "static.txt", time, points + supplies + replicas + gates)
    charges, supply, settling = pump.static_charges(tmp_path / "static.txt", 0.7)
    assert charges == pytest.approx([2e-15, -1e-15, 0.0], abs=5e-18)
    assert supply == pytest.approx([30e-6, 2e-6], rel=1e-6)
    assert settling == pytest.approx((2e-3, 0.0), abs=1e-9)


def test_static_charge_of_an_unsettled_start_fails(tmp_path):
    import pump
    import pump_amplifiers
    time = np.arange(0.0, pump.FIRST_EDGE + 2 * pump.PERIOD + 100e-12, STEP)
    currents = [np.zeros_like(time) for _ in pump.WINDOW] + [np.full_like(time, -30e-6), np.full_like(time, -2e-6)]
    replicas = [np.zeros_like(time) for _ in pump.WINDOW]
    gates = [0.6 - 0.6e6 * time for _ in pump.WINDOW]
    write_wrdata(tmp_path / "static.txt", time, currents + replicas + gates)
    with pytest.raises(pump_amplifiers.AmplifierError):
        pump.static_charges(tmp_path / "static.txt", 0.7)


def test_curve_charges_in_offset_order(tmp_path):
    import pump
    count = len(pump.CURVE_OFFSETS)
    time = np.arange(0.0, pump.FIRST_EDGE + (count + 1) * pump.PERIOD, STEP)
    current = np.zeros_like(time)
    for index in range(count):
        edge = pump.FIRST_EDGE + (index + 1) * pump.PERIOD
        width = 10e-12 * (index + 1)
        current[(time >= edge - 0.5e-9) & (time < edge - 0.5e-9 + width)] = 40e-6
    write_wrdata(tmp_path / "curve.txt", time, [current, np.zeros_like(time), np.zeros_like(time)])
    charges = pump.curve_charges(tmp_path / "curve.txt")
    assert charges == pytest.approx(40e-6 * 10e-12 * np.arange(1, count + 1), rel=0.02)


def test_current_sweep_must_span_the_window(tmp_path):
    import pump
    low, high = pump.window(0.7)[0], pump.window(0.7)[-1]
    volts = np.linspace(low, high, pump.SWEEP_POINTS)
    write_wrdata(tmp_path / "good.txt", volts, [np.full_like(volts, 40e-6), np.full_like(volts, -39e-6), np.full_like(volts, -1e-4), np.full_like(volts, -2e-4)])
    _, column = pump.read_currents(tmp_path / "good.txt", ["i(Vup16)", "i(Vdn16)"], 0.7)
    assert column["i(Vdn16)"][0] == pytest.approx(-39e-6)
    assert column["i(Vbias)"][4] == pytest.approx(-1e-4)
    write_wrdata(tmp_path / "short.txt", volts[:-1], [np.full(8, 40e-6), np.full(8, -39e-6), np.full(8, -1e-4), np.full(8, -2e-4)])
    with pytest.raises(pump.spicerun.SimulationError):
        pump.read_currents(tmp_path / "short.txt", ["i(Vup16)", "i(Vdn16)"], 0.7)
    with pytest.raises(pump.spicerun.SimulationError):
        pump.read_currents(tmp_path / "good.txt", ["i(Vup16)", "i(Vdn16)"], 0.735)


def offsets(text):
    return dict(re.findall(r"^(N\S+) .* delvtrand=(\S+)$", text, re.M))


def test_a_device_keeps_its_draw_when_others_are_added():
    text = (CASES / "pump_netlist.sp").read_text()
    before = offsets(with_mismatch(text, ["pfd", "cp"], seed=3)[0])
    grown = text.replace("Nrefclear refstore", "Nrefextra refstore rst vss vss nmos_lvt l=20n nfin=2\nNrefclear refstore")
    after = offsets(with_mismatch(grown, ["pfd", "cp"], seed=3)[0])
    assert set(after) == set(before) | {"Nrefextra"}
    assert all(after[name] == before[name] for name in before)
    assert len(set(before.values())) == len(before)


def test_draws_spread_as_the_fins_give():
    lines = "\n".join(f"Nd{index} a b vss vss nmos_lvt l=20n nfin=4" for index in range(2000))
    text = f".subckt cp a b vss\n{lines}\n.ends cp\n"
    values = np.array([float(value) for value in offsets(with_mismatch(text, ["cp"], seed=1)[0]).values()])
    assert np.std(values) == pytest.approx(0.0075, rel=0.08)
    assert abs(np.mean(values)) < 0.0075 * 4 / np.sqrt(len(values))
