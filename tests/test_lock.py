import numpy as np
import pytest

import bands
import lock
import mash

REF_PERIOD = 4e-9
N_INT, N_FRAC = 16, 5592405
MEAN_RATIO = N_INT + N_FRAC / mash.MODULUS
PERIOD = REF_PERIOD / MEAN_RATIO
MEAN_PHASE = mash.mean_quantization_phase(N_INT, N_FRAC)


def fractional_loop(own_error, cycles=120, delay=35e-12, start=1.3e-9):
    """Edges of an ideal fractional-N loop whose own phase error is `own_error` (s, scalar or per cycle)."""
    ratios = mash.ratios(N_INT, N_FRAC, cycles)
    fin = start + PERIOD * np.arange(int(ratios.sum()) + 40)
    feedback = fin[np.concatenate(([0], np.cumsum(ratios)))[:cycles + 1] + 20] + delay
    accumulated = np.concatenate(([0.0], np.cumsum(ratios - MEAN_RATIO)))[:cycles + 1]
    reference = feedback - np.broadcast_to(own_error, feedback.shape) - PERIOD * (accumulated - MEAN_PHASE)
    return reference, feedback, fin, ratios


def judge(reference, feedback, fin, cycles=400):
    return lock.judge(reference, feedback, fin, mash.ratios(N_INT, N_FRAC, cycles), MEAN_RATIO, MEAN_PHASE,
                      REF_PERIOD)


# the loop's own error

@pytest.mark.parametrize("own", [3e-12, -7e-12])
def test_known_offset_is_recovered_with_its_sign(own):
    verdict = judge(*fractional_loop(own)[:3])
    assert verdict.phase_error == pytest.approx(own, abs=0.05e-12)
    assert verdict.slips == 0
    assert verdict.ratio_errors == 0


def test_modulator_swing_is_taken_off():
    reference, feedback, fin, _ = fractional_loop(0.0)
    verdict = judge(reference, feedback, fin)
    assert np.ptp(verdict.raw_error) > 1.5 * PERIOD
    assert np.nanmax(np.abs(verdict.loop_error)) < 0.05e-12


def test_ratios_are_counted_between_feedback_edges():
    reference, feedback, fin, ratios = fractional_loop(0.0, cycles=60)
    assert list(lock.count_ratios(fin, feedback)) == list(ratios)


def test_only_the_judged_window_counts():
    own = np.zeros(121)
    own[:-32] = 40e-12
    verdict = judge(*fractional_loop(own)[:3])
    assert verdict.phase_error == pytest.approx(0.0, abs=0.05e-12)
    assert verdict.window_start == pytest.approx(verdict.times[-32])


def test_settle_time_of_a_decaying_error():
    own = 200e-12 * np.exp(-np.arange(121) / 10.0)
    verdict = judge(*fractional_loop(own)[:3])
    # 200 ps e^(-k/10) over an 8-cycle mean first stays within 5 ps near k = 41
    settle = lock.settle_time(verdict, 5e-12)
    assert 38 * REF_PERIOD < settle < 46 * REF_PERIOD


# pairing and its sign

@pytest.mark.parametrize("lag", [30e-12, -30e-12])
def test_feedback_lag_is_positive(lag):
    reference = 1e-9 + REF_PERIOD * np.arange(10)
    times, error, _ = lock.pair_edges(reference, reference + lag)
    assert np.allclose(error, lag)
    assert times[0] == reference[0]


def test_swapped_inputs_flip_the_sign():
    reference = 1e-9 + REF_PERIOD * np.arange(10)
    _, error, _ = lock.pair_edges(reference + 30e-12, reference)
    assert np.allclose(error, -30e-12)


def test_early_feedback_edges_are_skipped():
    reference = 9e-9 + REF_PERIOD * np.arange(10)
    feedback = np.concatenate(([1.1e-9, 5.2e-9], reference + 50e-12))
    _, error, paired = lock.pair_edges(reference, feedback)
    assert paired[0] == pytest.approx(reference[0] + 50e-12)
    assert np.allclose(error, 50e-12)


# slips

def test_no_slip_for_the_modulator_swing():
    error = 0.3 * REF_PERIOD * np.sin(np.arange(200))
    assert lock.count_slips(error, REF_PERIOD) == 0


@pytest.mark.parametrize("direction", [1, -1])
def test_a_drifting_loop_slips(direction):
    error = direction * np.linspace(0, 1.2 * REF_PERIOD, 100)
    assert lock.count_slips(error, REF_PERIOD) == 1
    error = direction * np.linspace(0, 2.2 * REF_PERIOD, 100)
    assert lock.count_slips(error, REF_PERIOD) == 2


def test_a_lost_feedback_edge_shows_as_a_slip():
    reference, feedback, fin, _ = fractional_loop(0.0)
    verdict = judge(reference, np.delete(feedback, 30), fin)
    assert verdict.slips == 1
    assert verdict.ratio_errors > 0


# garbled input

def test_wrong_ratio_is_counted():
    reference, feedback, fin, _ = fractional_loop(0.0)
    # one oscillator cycle swallowed early in the run, with every later edge one period early
    fin = np.concatenate((fin[:200], fin[201:] - PERIOD))
    feedback = np.where(feedback > fin[200], feedback - PERIOD, feedback)
    verdict = judge(reference, feedback, fin)
    assert verdict.ratio_errors == 1


def test_garbled_edges_fail():
    reference, feedback, fin, _ = fractional_loop(0.0)
    broken = reference.copy()
    broken[5] = np.nan
    with pytest.raises(lock.LockError):
        judge(broken, feedback, fin)
    with pytest.raises(lock.LockError):
        judge(reference, feedback[::-1], fin)
    with pytest.raises(lock.LockError):
        judge(reference[:1], feedback, fin)
    with pytest.raises(lock.LockError):
        judge(reference, feedback, fin[100:])


def test_a_sequence_the_modulator_never_makes_fails():
    reference, feedback, fin, _ = fractional_loop(0.0)
    with pytest.raises(lock.LockError):
        lock.judge(reference, feedback, fin, np.full(400, 16), MEAN_RATIO, MEAN_PHASE, REF_PERIOD)


def test_too_few_cycles_fail():
    reference, feedback, fin, _ = fractional_loop(0.0, cycles=24)
    with pytest.raises(lock.LockError):
        judge(reference, feedback, fin)


# open loop of the bench's preset

def filter_impedance(frequency, r1=14e3, c1=4.8e-12, c2=0.48e-12):
    s = 2j * np.pi * frequency
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def test_first_cut_loop_crosses_at_8_mhz():
    import loop_tran
    frequency = np.logspace(6, 8, 401)
    where, margin = loop_tran.crossover(frequency, filter_impedance(frequency), 40e-6, 1.6e9)
    assert where == pytest.approx(7.93e6, rel=0.01)
    assert margin == pytest.approx(56.4, abs=0.3)
    # twice the gain moves the crossover up by less than twice, past the filter zero
    higher, _ = loop_tran.crossover(frequency, filter_impedance(frequency), 40e-6, 3.2e9)
    assert 1.6 * where < higher < 2.0 * where


def test_trim_picks_the_code_nearest_8_mhz():
    import loop_tran
    frequency = np.logspace(6, 8, 401)
    impedance = filter_impedance(frequency)
    assert loop_tran.trim_for_crossover(frequency, impedance, 1.6e9)[0] == 16
    code, where, _ = loop_tran.trim_for_crossover(frequency, impedance, 3.83e9)
    assert code == 8
    assert where == pytest.approx(9.24e6, rel=0.01)


def test_a_loop_that_never_crosses_fails():
    import loop_tran
    frequency = np.logspace(6, 8, 401)
    with pytest.raises(loop_tran.LoopError):
        loop_tran.crossover(frequency, filter_impedance(frequency), 40e-9, 1.6e9)


# the stand-in oscillator's table

TABLE = (np.array([0.262, 0.331, 0.384, 0.468]), np.array([3.95e9, 4.15e9, 4.32e9, 4.56e9]))


def test_the_stand_in_is_the_measured_table_itself():
    import loop_tran
    volts, freqs = loop_tran.stand_in_table(*TABLE)
    assert len(volts) == loop_tran.STAND_IN_POINTS
    assert set(TABLE[0]) <= set(volts)
    probe = np.linspace(TABLE[0][0], TABLE[0][-1], 97)
    assert np.allclose(np.interp(probe, volts, freqs), np.interp(probe, *TABLE), rtol=1e-12)
    # the gain on either side of the knot at 0.384 V stays that of the table: 3.2 and 2.86 GHz/V
    above = (np.interp(0.40, volts, freqs) - np.interp(0.39, volts, freqs)) / 0.01
    below = (np.interp(0.38, volts, freqs) - np.interp(0.37, volts, freqs)) / 0.01
    assert above == pytest.approx(2.857e9, rel=1e-3)
    assert below == pytest.approx(3.208e9, rel=1e-3)


def test_the_stand_in_table_does_not_depend_on_the_order():
    import loop_tran
    order = [2, 0, 3, 1]
    shuffled = loop_tran.stand_in_table(TABLE[0][order], TABLE[1][order])
    assert np.array_equal(shuffled[0], loop_tran.stand_in_table(*TABLE)[0])
    assert np.array_equal(shuffled[1], loop_tran.stand_in_table(*TABLE)[1])


@pytest.mark.parametrize("broken", [
    (TABLE[0], TABLE[1][:3]),
    (TABLE[0], np.array([3.95e9, np.nan, 4.32e9, 4.56e9])),
    (np.array([0.262, 0.331, 0.331, 0.468]), TABLE[1]),
    (np.linspace(0.25, 0.5, 6), np.linspace(3.9e9, 4.6e9, 6)),
    (np.array([0.3]), np.array([4e9])),
])
def test_a_garbled_or_oversized_table_fails(broken):
    import loop_tran
    with pytest.raises(loop_tran.LoopError):
        loop_tran.stand_in_table(*broken)


# lock verdict

WINDOW = bands.control_window(0.7)


def verdict(own, vctl=0.40, window=WINDOW):
    return lock.verdict(judge(*fractional_loop(own)[:3]), vctl, window)


def test_a_settled_loop_locks():
    result = verdict(200e-12 * np.exp(-np.arange(121) / 10.0))
    assert result.locked, result.reasons
    assert 38 * REF_PERIOD < result.settle < 46 * REF_PERIOD
    assert result.settle < result.window_start
    assert abs(result.worst_mean) < 0.1e-12
    assert result.rms < 0.1e-12


def test_a_ring_that_averages_to_zero_fails():
    own = 30e-12 * np.sin(2 * np.pi * np.arange(121) * REF_PERIOD / 64e-9)
    verdict_ring = verdict(own)
    assert judge(*fractional_loop(own)[:3]).phase_error == pytest.approx(0.0, abs=0.05e-12)
    assert not verdict_ring.locked
    assert abs(verdict_ring.worst_mean) == pytest.approx(30e-12 / (8 * np.sin(np.pi / 16)), rel=0.02)
    assert verdict_ring.rms == pytest.approx(30e-12 / np.sqrt(2), rel=0.02)
    assert np.isnan(verdict_ring.settle)


def test_a_loop_that_settles_inside_the_window_fails():
    # 8-cycle mean beyond 5 ps until a few cycles into the judged window, window mean inside 5 ps
    own = np.zeros(121)
    own[:96] = 12e-12
    result = verdict(own)
    assert abs(judge(*fractional_loop(own)[:3]).phase_error) < 5e-12
    assert not result.locked
    assert result.settle > result.window_start
    assert any("inside the judged window" in reason for reason in result.reasons)


def test_a_loop_that_never_settles_fails():
    result = verdict(np.linspace(0, 20e-12, 121))
    assert not result.locked
    assert np.isnan(result.settle)
    assert result.worst_mean > 5e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_the_worst_mean_keeps_its_sign(sign):
    own = np.zeros(121)
    own[-12:-4] = sign * 7e-12
    result = verdict(own)
    assert result.worst_mean == pytest.approx(sign * 7e-12)
    assert not result.locked


@pytest.mark.parametrize("vctl", [0.29, 0.51])
def test_vctl_outside_the_window_fails(vctl):
    result = verdict(np.zeros(121), vctl)
    assert not result.locked
    assert verdict(np.zeros(121)).locked


def test_the_window_follows_the_supply():
    assert WINDOW == pytest.approx((0.30, 0.50))
    assert bands.control_window(0.665) == pytest.approx((0.285, 0.475))
    assert bands.control_window(0.735) == pytest.approx((0.315, 0.525))


def test_a_lock_above_the_slow_corner_s_window_fails():
    # 0.49 V lies inside the window at 0.7 V but above the top of the window at ss
    slow = bands.control_window(0.665)
    result = verdict(np.zeros(121), 0.49, slow)
    assert not result.locked
    assert any("outside the control window" in reason for reason in result.reasons)
    assert verdict(np.zeros(121), 0.49).locked
    assert verdict(np.zeros(121), 0.38, slow).locked


@pytest.mark.parametrize("vctl", [0.284, 0.476])
def test_either_end_of_the_slow_corner_s_window_fails(vctl):
    assert not verdict(np.zeros(121), vctl, bands.control_window(0.665)).locked


def test_a_slip_fails_the_verdict():
    reference, feedback, fin, _ = fractional_loop(0.0)
    judgement = judge(reference, np.delete(feedback, 30), fin)
    assert not lock.verdict(judgement, 0.40, WINDOW).locked


def test_too_short_a_record_cannot_be_judged():
    reference, feedback, fin, _ = fractional_loop(0.0, cycles=36)
    with pytest.raises(lock.LockError):
        lock.verdict(judge(reference, feedback, fin), 0.40, WINDOW)


# steady offset and the wander about it

CYCLES = np.arange(121)
STEP_DECAY = 200e-12 * np.exp(-CYCLES / 10.0)
# a ripple of 32 cycles takes the 8-cycle means about 1 ps either side of the window's mean
RIPPLE = 1.5e-12 * np.sin(2 * np.pi * CYCLES / 32)


def verdict_and_rerun(own, vctl=0.40):
    import loop_tran
    judgement = judge(*fractional_loop(own)[:3])
    result = lock.verdict(judgement, vctl, WINDOW)
    return result, loop_tran.settling_rerun(judgement, result, vctl, WINDOW)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_settled_offset_of_4_4_ps_fails_on_its_offset_and_is_not_run_again(sign):
    result, rerun = verdict_and_rerun(STEP_DECAY + sign * (4.4e-12 + RIPPLE))
    assert not result.locked
    assert not rerun
    assert result.steady
    assert result.offset == pytest.approx(sign * 4.4e-12, abs=0.05e-12)
    assert result.worst_mean == pytest.approx(sign * 5.75e-12, abs=0.05e-12)
    assert result.wander == pytest.approx(result.worst_mean - result.offset)
    assert np.sign(result.wander) == sign
    assert result.wander_rms == pytest.approx(1.5e-12 / np.sqrt(2), rel=0.05)
    assert abs(result.drift) < 0.5e-12
    assert len(result.reasons) == 1
    assert result.reasons[0].startswith(f"a steady offset of {result.offset * 1e12:.2f} ps")
    assert f"means to {result.worst_mean * 1e12:.2f} ps" in result.reasons[0]


def test_a_settled_offset_of_1_ps_locks():
    result, rerun = verdict_and_rerun(STEP_DECAY + 1e-12 + RIPPLE)
    assert result.locked, result.reasons
    assert not rerun
    assert result.steady
    assert result.offset == pytest.approx(1e-12, abs=0.05e-12)
    assert result.worst_mean == pytest.approx(2.35e-12, abs=0.05e-12)


def test_a_steady_offset_still_over_the_limit_before_the_window_fails():
    # the window's means sit at -4.9 ps, but those that reach back before it lie beyond -5 ps
    own = STEP_DECAY - 5.3e-12
    own[-32:] = -4.9e-12
    result, rerun = verdict_and_rerun(own)
    assert result.steady
    assert abs(result.worst_mean) < 5e-12
    assert not result.locked
    assert not rerun
    assert result.settle > result.window_start
    assert result.reasons == ["a steady offset of -4.90 ps, whose 8-cycle means come within 5 ps only inside the "
                              "judged window"]


@pytest.mark.parametrize("own", [
    30e-12 * np.sin(2 * np.pi * CYCLES * REF_PERIOD / 64e-9),
    np.where(CYCLES < 96, 12e-12, 0.0),
    np.linspace(0, 20e-12, 121),
    -4.4e-12 + 40e-12 * np.exp(-CYCLES / 60.0),
], ids=["ringing", "late", "drifting", "slow"])
def test_an_unsettled_loop_fails_and_is_run_again(own):
    result, rerun = verdict_and_rerun(own)
    assert not result.locked
    assert not result.steady
    assert rerun
    assert not any("steady offset" in reason for reason in result.reasons)


def test_a_drifting_offset_is_not_steady_in_either_direction():
    for sign in (1, -1):
        result, _ = verdict_and_rerun(sign * np.linspace(0, 20e-12, 121))
        assert result.drift == pytest.approx(sign * 5.33e-12, rel=0.01)
        assert not result.steady


# model agreement

STEP = 200e-12


def trajectory(cycles=100, scale=1.0, offset=0.0):
    times = REF_PERIOD * np.arange(cycles)
    return times, scale * STEP * np.exp(-times / 60e-9) * np.cos(times / 40e-9) + offset


def test_identical_records_agree_exactly():
    assert lock.step_error_pct(trajectory(), trajectory(), STEP, REF_PERIOD) == 0.0


def test_an_offset_of_a_tenth_of_the_step_gives_10_percent():
    assert lock.step_error_pct(trajectory(), trajectory(offset=0.1 * STEP), STEP, REF_PERIOD) == pytest.approx(10.0)


def test_the_largest_difference_counts_in_either_order():
    first, second = trajectory(), trajectory(scale=0.8)
    forward = lock.step_error_pct(first, second, STEP, REF_PERIOD)
    assert forward == pytest.approx(20.0)
    assert lock.step_error_pct(second, first, STEP, REF_PERIOD) == forward


@pytest.mark.parametrize("broken", [
    None,
    (np.array([]), np.array([])),
    (REF_PERIOD * np.arange(99), trajectory()[1][:99]),
    (REF_PERIOD * np.arange(100) + REF_PERIOD / 2, trajectory()[1]),
    (REF_PERIOD * np.arange(100), np.where(np.arange(100) == 7, np.nan, trajectory()[1])),
])
def test_a_missing_or_misaligned_record_fails(broken):
    with pytest.raises(lock.LockError):
        lock.step_error_pct(trajectory(), broken, STEP, REF_PERIOD)
    with pytest.raises(lock.LockError):
        lock.step_error_pct(broken, trajectory(), STEP, REF_PERIOD)


# step check of the settling run

def record(cycles=60, offset=0.0, start=1e-9):
    times = start + REF_PERIOD * np.arange(cycles)
    error = 3e-12 * np.sin(np.arange(cycles)) + offset
    return lock.Judgement(times, error, error, None, 0, 0, float("nan"), float("nan"))


def test_runs_that_match_agree():
    import loop_tran
    assert loop_tran.step_check(record(), record(start=1.2e-9)) == (0.0, 0.0)


@pytest.mark.parametrize("offset", [0.6e-12, -1.5e-12])
def test_an_offset_run_differs_by_its_offset(offset):
    import loop_tran
    means, cycles = loop_tran.step_check(record(), record(61, offset))
    assert means == pytest.approx(abs(offset))
    assert cycles == pytest.approx(abs(offset))


def test_runs_over_different_cycles_fail():
    import loop_tran
    short = lock.Judgement(record().times[::2], record().raw_error[::2], record().loop_error[::2], None, 0, 0, 0.0, 0.0)
    with pytest.raises(loop_tran.LoopError):
        loop_tran.step_check(record(), short)


# the transistor run's answer to its phase error

C1, C2 = 11.6e-12, 1.16e-12


def square(edges, width, grid):
    """0 to 0.7 V pulses of `width` from each rising edge, with 2 ps ramps, sampled on `grid`."""
    level = np.zeros_like(grid)
    for edge in edges:
        level += np.clip((grid - edge) / 2e-12 + 0.5, 0, 1) - np.clip((grid - edge - width) / 2e-12 + 0.5, 0, 1)
    return 0.7 * level


def started_run(own, gain=40e-6, reset_period=True, cycles=10, slip=None, fast=0.0):
    """A LoopRun whose divider powers up at a partial period, runs one period at the reset ratio when
    `reset_period` (as the transistor divider does) and then the modulator's sequence, with the loop's
    own error `own` (s, per pair), an oscillator `fast` (a share) above the channel, and a pump that puts
    `gain` times the raw error into the filter."""
    import loop_tran
    ratios = mash.ratios(N_INT, N_FRAC, cycles + 2)
    periods = ([mash.RESET_RATIO] if reset_period else []) + list(ratios if reset_period else ratios[1:])
    if slip is not None:
        periods[slip] += 1
    fin = 10.05e-9 + PERIOD / (1 + fast) * np.arange(8 + sum(periods[:cycles + 2]) + 8)
    index = np.concatenate(([0], 8 + np.concatenate(([0], np.cumsum(periods[:cycles])))))
    feedback = fin[index] + 30e-12
    accumulated = np.concatenate(([0.0], np.cumsum(ratios - MEAN_RATIO)))
    phase = PERIOD * (accumulated - MEAN_PHASE)
    if reset_period:
        phase = np.concatenate(([phase[0] - PERIOD * (mash.RESET_RATIO - MEAN_RATIO)], phase))
    else:
        phase = phase[1:]
    raw = phase[:cycles + 1] + own[:cycles + 1]
    reference = feedback[1:] - raw
    grid = np.arange(9e-9, feedback[-1] + 2.5e-9, 0.5e-12)
    charge = 0.4 * (C1 + C2) + sum(gain * error * np.clip((grid - edge) / 100e-12 + 0.5, 0, 1)
                                   for edge, error in zip(reference, raw))
    values = np.column_stack([square(reference, 2e-9, grid), square(feedback, 1e-9, grid),
                              square(fin, PERIOD / 2, grid), charge / (C1 + C2), grid * 0,
                              charge / (C1 + C2)])
    return loop_tran.LoopRun("synthetic", grid, values, "", reference[0], feedback[0], 15e-12,
                             feedback[-1] + 2e-9, 4e9, 4e9, 0.0)


@pytest.mark.parametrize("reset_period", [True, False])
@pytest.mark.parametrize("start", [25e-12, -40e-12])
def test_the_response_finds_the_own_error_of_each_cycle(start, reset_period):
    import loop_tran
    own = start * 0.7 ** np.arange(12)
    answer = loop_tran.locked_response(started_run(own, reset_period=reset_period), 0.7, MEAN_PHASE)
    assert answer.count_errors == 0
    assert answer.offset == pytest.approx(start, abs=0.5e-12)
    assert answer.offset_end == pytest.approx(own[9], abs=0.05e-12)
    assert answer.own.size == answer.times.size == answer.frequency.size == 10
    assert np.allclose(answer.own, own[:10], rtol=0, atol=0.05e-12)
    assert answer.times[0] == 0
    assert np.allclose(np.diff(answer.times), REF_PERIOD - np.diff(own[:10]), rtol=0, atol=0.05e-12)


@pytest.mark.parametrize("fast", [0.0, 0.01, -0.0025])
def test_the_response_reads_the_oscillator_frequency(fast):
    import loop_tran
    answer = loop_tran.locked_response(started_run(np.full(12, 20e-12), fast=fast), 0.7, MEAN_PHASE)
    assert np.allclose(answer.frequency, MEAN_RATIO / REF_PERIOD * (1 + fast), rtol=1e-6, atol=0)


def test_a_run_shorter_than_its_cycles_fails():
    import loop_tran
    with pytest.raises(loop_tran.LoopError):
        loop_tran.locked_response(started_run(np.full(12, 20e-12)), 0.7, MEAN_PHASE, cycles=11)


def test_counts_outside_the_sequence_fail():
    import loop_tran
    # one oscillator cycle more in the fifth divider period
    with pytest.raises(lock.LockError):
        loop_tran.locked_response(started_run(np.zeros(12), slip=4), 0.7, MEAN_PHASE)


PUMP_GROUP = ("bias", "cp", "lpf", "vset")
OSCILLATOR_GROUP = ("bias", "vco", "cml2cmos")


def test_a_bias_net_is_taken_only_from_the_group_that_loads_it():
    import loop_tran
    nets = loop_tran.net_blocks()
    assert nets["icp"] == {"bias", "cp"}
    assert nets["ivco"] == {"bias", "vco"}
    for group, kept in ((PUMP_GROUP, "xcore.icp"), (OSCILLATOR_GROUP, "xcore.ivco")):
        assert loop_tran.determined(kept, group, (), nets)
    for group, dropped in ((OSCILLATOR_GROUP, "xcore.icp"), (PUMP_GROUP, "xcore.ivco"), (PUMP_GROUP, "xcore.outp")):
        assert not loop_tran.determined(dropped, group, (), nets)
    # vctl joins both groups' blocks, so neither sets it
    assert not any(loop_tran.determined("xcore.vctl", group, (), nets) for group in (PUMP_GROUP, OSCILLATOR_GROUP))


def test_a_stand_in_on_a_net_leaves_it_to_the_transistor_blocks():
    import loop_tran
    nets = loop_tran.net_blocks()
    stand_ins = ("vco", "cml2cmos", "mmd")
    bias_only = tuple(block for block in OSCILLATOR_GROUP if block not in stand_ins)
    assert loop_tran.determined("xcore.ivco", bias_only, stand_ins, nets)
    assert not loop_tran.determined("xcore.icp", bias_only, stand_ins, nets)
    assert loop_tran.determined("xcore.icp", PUMP_GROUP, stand_ins, nets)


def test_inner_nodes_and_the_reference_current_are_kept():
    import loop_tran
    nets = loop_tran.net_blocks()
    assert loop_tran.determined("xcore.xcp.vbp", PUMP_GROUP, (), nets)
    assert loop_tran.determined("xcore.xbias.pgate", OSCILLATOR_GROUP, (), nets)
    assert loop_tran.determined("iref", OSCILLATOR_GROUP, (), nets)


def test_a_net_of_no_block_is_set_by_any_group():
    import loop_tran
    assert loop_tran.determined("xcore.unknown", PUMP_GROUP, (), {})


# the divider edge that the PFD takes, from the pump's answer in a probe with the reference held back

def probe_record(pulses, pulled):
    """fdiv pulses as (start, peak) on a 1 ps grid from 9 to 16 ns, and vctl that falls at 10 mV a
    nanosecond from the pulse whose index is `pulled` (None: it stays put; negative index: it rises)."""
    grid = np.arange(9e-9, 16e-9, 1e-12)
    fdiv = np.zeros_like(grid)
    for start, peak in pulses:
        fdiv += peak * np.clip(1 - np.abs(grid - start - 50e-12) / 50e-12, 0, 1)
    vctl = np.full_like(grid, 0.4)
    if pulled is not None:
        start = pulses[abs(pulled)][0]
        vctl -= np.sign(pulled + 0.5) * 1e7 * np.clip(grid - start - 50e-12, 0, None)
    return grid, fdiv, vctl


@pytest.mark.parametrize("pulled", [0, 1])
def test_the_taken_edge_is_the_one_the_pump_answers(pulled):
    import loop_tran

    # a runt of 0.5 V at 10.1 ns, then a full edge at 12 ns; either may be the one taken
    time, fdiv, vctl = probe_record([(10.1e-9, 0.5), (12e-9, 0.7)], pulled)
    edge = loop_tran.taken_edge(time, fdiv, vctl, 0.7, 10e-9)
    start, peak = [(10.1e-9, 0.5), (12e-9, 0.7)][pulled]
    assert edge == pytest.approx(start + 50e-12 * 0.35 / peak, abs=2e-12)


def test_edges_before_the_divider_powers_up_are_not_taken():
    import loop_tran

    time, fdiv, vctl = probe_record([(9.5e-9, 0.7)], 0)
    with pytest.raises(loop_tran.LoopError):
        loop_tran.taken_edge(time, fdiv, vctl, 0.7, 10e-9)


@pytest.mark.parametrize("pulled", [None, -1])
def test_no_edge_is_taken_when_vctl_stays_or_rises(pulled):
    import loop_tran

    time, fdiv, vctl = probe_record([(10.1e-9, 0.7), (12e-9, 0.7)], pulled)
    with pytest.raises(loop_tran.LoopError):
        loop_tran.taken_edge(time, fdiv, vctl, 0.7, 10e-9)


@pytest.mark.parametrize("broken", ["short", "nan"])
def test_a_garbled_probe_record_fails(broken):
    import loop_tran

    time, fdiv, vctl = probe_record([(10.1e-9, 0.7)], 0)
    if broken == "short":
        vctl = vctl[:-5]
    else:
        fdiv[100] = np.nan
    with pytest.raises(loop_tran.LoopError):
        loop_tran.taken_edge(time, fdiv, vctl, 0.7, 10e-9)
