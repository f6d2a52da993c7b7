import math
import threading

import numpy as np
import pytest

import noise

PERIOD = 250e-12


def kicked_crossings(shifts, times, period=PERIOD, start=0.0, stop=None, drift=0.0):
    """Rising crossings of a clock whose phase steps by shifts[k] (s) right after times[k]."""
    stop = stop or times[-1] + 3e-9
    crossings = start + np.arange(int((stop - start) / period)) * period
    crossings = crossings + drift * (crossings / stop) ** 2
    for shift, time in zip(shifts, times):
        crossings[crossings > time] += shift
    return crossings


def test_known_shifts_and_phases_are_recovered():
    times = 10e-9 + np.arange(noise.KICKS) * (12 * PERIOD + PERIOD / noise.KICKS) + 0.3 * PERIOD
    shifts = 0.4e-12 * np.sin(2 * math.pi * np.arange(noise.KICKS) / noise.KICKS) + 0.1e-12
    period, phases, found, residual = noise.kick_shifts(kicked_crossings(shifts, times, drift=2e-12), times)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert np.allclose(found, shifts, rtol=0, atol=2e-15)
    # each kick lands against the clock that the earlier kicks have already moved
    expected = []
    for kick, time in enumerate(times):
        before = kicked_crossings(shifts[:kick], times[:kick], stop=times[-1] + 3e-9, drift=2e-12)
        middle = time + noise.KICK_WIDTH / 2
        expected.append((middle - before[before <= middle][-1]) / PERIOD)
    assert np.allclose(phases, expected, atol=1e-3)
    assert residual < 1e-15


def test_a_kick_that_retards_gives_a_negative_sensitivity():
    # the second kick takes the opposite charge, so the same delay means the opposite sensitivity
    kicks = noise.Kicks("gp", 1e-16, PERIOD, np.array([0.0, 0.5, 0.7]), np.array([+0.5e-12, +0.5e-12, -0.5e-12]), 0.0)
    sensitivity = kicks.sensitivity
    assert sensitivity[0] == pytest.approx(-2 * math.pi * 0.5e-12 / (PERIOD * 1e-16))
    assert sensitivity[1] == pytest.approx(-sensitivity[0])
    assert sensitivity[2] == pytest.approx(-sensitivity[0])
    twice = noise.Kicks("gp", 2e-16, PERIOD, kicks.phases, kicks.shifts, 0.0)
    assert twice.sensitivity[0] == pytest.approx(sensitivity[0] / 2)


def test_kicks_alternate_in_sign():
    source = noise.kick_source("gp", 1e-16, np.array([1e-9, 2e-9, 3e-9]))
    peaks = [float(word) for word in source.split("PWL(")[1].rstrip(")").split()[5::6]]
    assert peaks == pytest.approx([1e-4, -1e-4, 1e-4])


def test_the_grid_takes_the_kicks_in_phase_order():
    phases = np.array([0.75, 0.25, 0.5, 0.0])
    kicks = noise.Kicks("xp", 1e-15, PERIOD, phases, -phases * 1e-12 * noise.kick_signs(4), 0.0)
    grid = kicks.on_grid(4)
    assert np.all(np.diff(grid) > 0)


def test_a_missing_crossing_fails():
    times = 10e-9 + np.arange(noise.KICKS) * (12 * PERIOD + PERIOD / noise.KICKS)
    crossings = kicked_crossings(np.zeros(noise.KICKS), times)
    with pytest.raises(noise.BenchError):
        noise.kick_shifts(np.delete(crossings, 200), times)


def test_too_few_crossings_fail():
    times = np.array([1e-9, 2e-9])
    with pytest.raises(noise.BenchError):
        noise.kick_shifts(np.array([0.9e-9, 1.15e-9, 1.4e-9]), times)


def instant(low, high, sign):
    return noise.Instant({"onoise_n.x.n1": np.array(low), "onoise_n.x.n1_id": np.array(low),
                          "onoise_r.x.r1": np.array([4.0, 4.0, 4.0])},
                         {"onoise_n.x.n1": np.array([high, high]), "onoise_r.x.r1": np.array([4.0, 4.0])},
                         {"n.x.n1": sign})


def flicker_low(slope, white):
    return [white + slope / hz for hz in (1e4, 1e5, 1e6)]


def test_white_averages_over_the_cycle_and_flicker_keeps_its_sign():
    devices = [noise.Device("n.x.n1", "a", "b")]
    same = [instant(flicker_low(1e6, 1.0), 1.0, +1.0), instant(flicker_low(4e6, 3.0), 3.0, +1.0)]
    white, flicker = noise.contributions(same, devices)
    assert white["n.x.n1"] == pytest.approx(2.0)
    assert flicker["n.x.n1"] == pytest.approx(((1e3 + 2e3) / 2) ** 2, rel=1e-6)
    assert white["r.x.r1"] == pytest.approx(4.0) and flicker["r.x.r1"] == pytest.approx(0.0)

    # opposite signs over the cycle cancel in the flicker that reaches the carrier, in either order
    for order in ((+1.0, -1.0), (-1.0, +1.0)):
        mixed = [instant(flicker_low(1e6, 1.0), 1.0, order[0]), instant(flicker_low(4e6, 3.0), 3.0, order[1])]
        assert noise.contributions(mixed, devices)[1]["n.x.n1"] == pytest.approx(((2e3 - 1e3) / 2) ** 2, rel=1e-6)


def test_an_instant_without_a_source_fails():
    devices = [noise.Device("n.x.n1", "a", "b")]
    broken = instant(flicker_low(1e6, 1.0), 1.0, 1.0)
    del broken.high["onoise_n.x.n1"]
    with pytest.raises(noise.BenchError):
        noise.contributions([broken], devices)


def test_phase_noise_of_known_densities():
    result = noise.OscillatorNoise(0, 0.4, 4e9, 5e-3, {}, {"a": 4e6}, {"a": 4e12})
    hz = 1e6
    assert float(result.phase_noise(hz)) == pytest.approx((4e6 + 4e6) / (2 * math.pi * 1e6) ** 2)
    assert result.dbc(1e7) < result.dbc(1e6) - 20


def test_pump_density_scales_white_by_the_share_and_flicker_by_its_square():
    hz = np.array([1e3, 1e6, 1e9])
    on = 1e-24 + 1e-18 / hz
    density = noise.pump_density(hz, hz, on, 0.1)
    assert density[-1] == pytest.approx(0.1 * (1e-24 + 1e-27), rel=1e-3)
    assert density[0] == pytest.approx(0.1 * 1e-24 + 0.01 * 1e-21, rel=1e-2)
    for share in (0.0, 1.0, -0.1):
        with pytest.raises(noise.BenchError):
            noise.pump_density(hz, hz, on, share)


def test_an_integer_channel_drives_the_pump_only_for_the_reset():
    assert noise.on_share(100e-12, 16) == pytest.approx(100e-12 / 4e-9, rel=0.01)
    assert noise.on_share(100e-12, 12.8) > noise.on_share(100e-12, 16)


def test_a_rawfile_is_read_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text("Title: t\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tonoise_n.x.n1\tvoltage^2-density\nValues:\n"
                    " 0\t1.0e4\n\t2.0e-20\n 1\t1.0e6\n\t3.0e-21\n")
    vectors = noise.read_raw(path)
    assert np.allclose(vectors["frequency"], [1e4, 1e6])
    assert np.allclose(vectors["onoise_n.x.n1"], [2e-20, 3e-21])
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(noise.BenchError):
        noise.read_raw(path)


def test_scaling_takes_the_density_with_the_carrier_squared():
    measured = noise.OscillatorNoise(6, 0.35, 3.2e9, 4e-3, {}, {"a": 1e6, "b": 3e6}, {"a": 2e12})
    up = noise.scaled(measured, 4.8e9)
    assert sum(up.white.values()) == pytest.approx(4e6 * 2.25, rel=1e-12)
    assert sum(up.flicker.values()) == pytest.approx(2e12 * 2.25, rel=1e-12)
    assert up.frequency == 4.8e9
    assert up.dbc(1e6) - measured.dbc(1e6) == pytest.approx(20 * math.log10(1.5), abs=1e-9)

    down = noise.scaled(measured, 1.6e9)
    assert sum(down.white.values()) == pytest.approx(1e6, rel=1e-12)
    assert sum(down.flicker.values()) == pytest.approx(0.5e12, rel=1e-12)


def test_scaling_a_garbled_oscillator_fails():
    good = noise.OscillatorNoise(6, 0.35, 3.2e9, 4e-3, {}, {"a": 1e6}, {"a": 2e12})
    broken = [noise.OscillatorNoise(6, 0.35, 3.2e9, 4e-3, {}, {}, {"a": 2e12}),
              noise.OscillatorNoise(6, 0.35, 3.2e9, 4e-3, {}, {"a": float("nan")}, {"a": 2e12}),
              noise.OscillatorNoise(6, 0.35, 3.2e9, 4e-3, {}, {"a": 1e6}, {"a": -2e12}),
              noise.OscillatorNoise(6, 0.35, 0.0, 4e-3, {}, {"a": 1e6}, {"a": 2e12}),
              noise.OscillatorNoise(6, 0.35, float("nan"), 4e-3, {}, {"a": 1e6}, {"a": 2e12}),
              noise.OscillatorNoise(6, 0.35, -3.2e9, 4e-3, {}, {"a": 1e6}, {"a": 2e12}),
              noise.OscillatorNoise(6, 0.35, 3.2e9, 4e-3, {}, {"a": 1e6}, {"a": -0.5}),
              noise.OscillatorNoise(6, 0.35, 3.2e9, 4e-3, {}, {"a": "1e6"}, {"a": 2e12}),
              None]
    for measured in broken:
        with pytest.raises(noise.BenchError):
            noise.scaled(measured, 4.8e9)
    for frequency in (0.0, -4.8e9, float("inf"), None, "carrier"):
        with pytest.raises(noise.BenchError):
            noise.scaled(good, frequency)


# signed gains from one unit current a node

CHAIN = [noise.Device("n.a", "n1", "0"), noise.Device("n.b", "n2", "n1"), noise.Device("n.c", "vdd", "n2")]


def test_each_node_a_device_touches_is_driven_once_in_the_order_met():
    assert noise.gain_nodes(CHAIN) == ["n1", "n2", "vdd"]


def test_a_device_gain_is_its_source_node_less_its_drain_node():
    # answers to 1 A into n1, n2 and vdd
    gains = noise.device_gains(CHAIN, [3.0, -5.0, 0.5])
    assert gains == {"n.a": -3.0, "n.b": 8.0, "n.c": -5.5}


def test_a_device_drawn_the_other_way_round_has_the_opposite_gain():
    swapped = [noise.Device("n.b", "n1", "n2"), noise.Device("n.a", "0", "n1")]
    gains = noise.device_gains(swapped, [3.0, -5.0])
    assert gains == {"n.b": -8.0, "n.a": 3.0}


@pytest.mark.parametrize("values", [[3.0, -5.0], [3.0, -5.0, 0.5, 1.0], []])
def test_a_missing_or_extra_node_answer_fails(values):
    with pytest.raises(noise.BenchError, match="node gains"):
        noise.device_gains(CHAIN, values)


# the half-charge check at every third phase

def sensitivity_run(charge, phases, scale=1.0):
    """Kicks whose sensitivity is scale * (1 + sin) of the phase, in rad/C, with alternating charges."""
    wanted = scale * (1 + np.sin(2 * math.pi * phases)) * 1e9
    shifts = -wanted * PERIOD * charge * noise.kick_signs(phases.size) / (2 * math.pi)
    return noise.Kicks("gp", charge, PERIOD, phases, shifts, 0.0)


def test_check_kicks_cover_the_cycle_at_a_third_of_the_count():
    times = noise.kick_times(1 / PERIOD, noise.CHECK_STRIDE)
    assert times.size == noise.KICKS // noise.CHECK_STRIDE
    steps = np.diff(times) % PERIOD / PERIOD
    assert np.allclose(steps, noise.CHECK_STRIDE / noise.KICKS)
    assert noise.kick_times(1 / PERIOD).size == noise.KICKS


def test_a_linear_oscillator_agrees_at_half_the_charge():
    full = sensitivity_run(1e-16, np.arange(noise.KICKS) / noise.KICKS)
    check = sensitivity_run(0.5e-16, (np.arange(10) * 3 + 0.4) / noise.KICKS)
    assert noise.agreement(full, check) < 0.01


def test_a_factor_of_two_fails_in_both_directions():
    full = sensitivity_run(1e-16, np.arange(noise.KICKS) / noise.KICKS)
    phases = np.arange(10) * 3 / noise.KICKS
    assert noise.agreement(full, sensitivity_run(0.5e-16, phases, 2.0)) == pytest.approx(1.0, rel=0.02)
    assert noise.agreement(full, sensitivity_run(0.5e-16, phases, 0.5)) == pytest.approx(0.5, rel=0.02)
    assert noise.agreement(full, sensitivity_run(0.5e-16, phases, 2.0)) > noise.AGREE_LIMIT


def test_the_check_is_held_at_its_own_phases():
    # a check that lands only where the sensitivity is largest must not be read against the whole cycle
    full = sensitivity_run(1e-16, np.arange(noise.KICKS) / noise.KICKS)
    peaks = np.full(10, 0.25) + np.arange(10) * 1e-3
    assert noise.agreement(full, sensitivity_run(0.5e-16, peaks)) < 0.01


def test_a_full_run_that_moved_nothing_fails():
    full = noise.Kicks("gp", 1e-16, PERIOD, np.arange(4) / 4, np.zeros(4), 0.0)
    with pytest.raises(noise.BenchError):
        noise.agreement(full, sensitivity_run(0.5e-16, np.arange(4) / 4))


def test_each_kick_run_gets_its_node_charge_and_stride(monkeypatch, tmp_path):
    calls = []

    class Stop(Exception):
        pass

    jobs = len(noise.PAIRS) + 1
    together = threading.Barrier(jobs, timeout=10)

    def run_kicks(band, vctl, frequency, node, charge, folder, label, step, stride=1):
        calls.append((node, charge, folder, label, step, stride))
        together.wait()
        raise Stop()

    monkeypatch.setenv("BENCH_JOBS", str(jobs))
    monkeypatch.setattr(noise, "free_frequency", lambda band, vctl, guess, folder, label, step: guess)
    monkeypatch.setattr(noise, "run_kicks", run_kicks)
    monkeypatch.setattr(noise, "netlist_text", lambda: "")
    with pytest.raises(Stop):
        noise.measure_oscillator(6, 0.4, 3.2e9, tmp_path, "x_")
    found = {(node, charge, stride) for node, charge, _, _, _, stride in calls}
    assert found == {*((node, noise.KICK_CHARGE[node], 1) for node in noise.PAIRS),
                     (noise.CHECK_NODE, noise.KICK_CHARGE[noise.CHECK_NODE] / 2, noise.CHECK_STRIDE)}
    assert all(folder == tmp_path and label == "x_" and step == pytest.approx(1 / (200 * 3.2e9))
               for _, _, folder, label, step, _ in calls)
