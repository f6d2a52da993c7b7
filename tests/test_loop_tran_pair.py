import subprocess
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import bands
import lock
import loop_model as lm
import loop_params
import loop_tran as lt
import mash

CASES = Path(__file__).resolve().parent / "cases"
PARTIAL = CASES / "params_partial.txt"
CHANNEL = 16 + Fraction(1, 3)

REF_PERIOD = 4e-9
MEAN_RATIO = lt.MEAN_RATIO
CENTRE = MEAN_RATIO / REF_PERIOD
PERIOD = REF_PERIOD / MEAN_RATIO
MEAN_PHASE = mash.mean_quantization_phase(lt.N_INT, lt.N_FRAC)
OFFSET = lt.OFFSET
CYCLES = lt.LOCKED_CYCLES

# a discrete loop at the bench's trim and filter
PUMP = 47.5e-6
R1, CAPACITANCE = 5.8e3, 12.76e-12
GAIN = 3.3e9


def discrete_run(start, gain=GAIN, common=0.0, modulator=0.0, cycles=CYCLES):
    """One run of a discrete loop from its own phase error `start` (s): the pump puts PUMP times the own
    error plus the modulator's charge into the filter at each pair, the oscillator runs `common` (a
    share) off its table, and the proportional path adds R1 times the pump's mean current over the cycle.
    `modulator` is the modulator's charge over the run, spread over the cycles with the sequence's own
    swing (none without it). Returns (times from the first pair, own error, frequency over each cycle) and the correction
    and modulator charges (C)."""
    phase = lock.modulator_phase(mash.ratios(lt.N_INT, lt.N_FRAC, cycles), MEAN_RATIO, MEAN_PHASE, PERIOD)[:cycles]
    drawn = PUMP * (phase - phase.mean()) + modulator / cycles if modulator else np.zeros(cycles)
    own, frequency, times = np.zeros(cycles), np.zeros(cycles), np.zeros(cycles)
    integral, error, correction = 0.0, start, 0.0
    for k in range(cycles):
        own[k] = error
        times[k] = k * REF_PERIOD - (error - start)
        charge = PUMP * error + drawn[k]
        correction += PUMP * error
        integral += charge / CAPACITANCE
        frequency[k] = CENTRE * (1 + common) + gain * (integral + R1 * charge / REF_PERIOD)
        error += MEAN_RATIO / frequency[k] - REF_PERIOD
    return (times, own, frequency), correction, float(drawn.sum())


def model_run(start):
    (times, own, _), _, _ = discrete_run(start)
    return REF_PERIOD * np.arange(times.size), own


def pair(gain=GAIN, common=0.0, modulator=0.0):
    ahead, _, _ = discrete_run(OFFSET, gain, common, modulator)
    behind, _, _ = discrete_run(-OFFSET, gain, common, modulator)
    return ahead, behind


def judge(records, models=None):
    models = models or (model_run(OFFSET), model_run(-OFFSET))
    return lt.pair_verdict(*records, *models)


# the pair's verdict

def test_a_correct_pair_passes_despite_the_modulator_and_a_common_offset():
    # the modulator draws 2.5 times the charge with which the loop alone corrects its offset
    _, correction, _ = discrete_run(OFFSET)
    ahead_alone, net, drawn = discrete_run(OFFSET, common=0.0025, modulator=-2.5 * correction)
    assert drawn == pytest.approx(-2.5 * correction)

    # alone, the run ahead ends behind and takes net charge of the wrong sign
    assert ahead_alone[1][-1] < -OFFSET
    assert net + drawn < 0

    result = judge(pair(common=0.0025, modulator=-2.5 * correction))
    assert result.right, result.reasons
    assert result.start == pytest.approx(OFFSET)
    assert result.model_start == pytest.approx(OFFSET)
    assert result.frequency_move > 0
    assert abs(result.end) < 0.5 * OFFSET
    assert result.model_difference < 0.05 * OFFSET


def test_a_reference_ahead_speeds_the_oscillator_up():
    (_, own, frequency), _, _ = discrete_run(OFFSET)
    assert np.mean(frequency) > CENTRE
    assert own[-1] < own[0]
    (_, own, frequency), _, _ = discrete_run(-OFFSET)
    assert np.mean(frequency) < CENTRE
    assert own[-1] > own[0]


def test_the_pair_passes_in_either_order():
    ahead, behind = pair()
    result = judge((behind, ahead), (model_run(-OFFSET), model_run(OFFSET)))
    assert result.right, result.reasons
    assert result.start == pytest.approx(-OFFSET)
    assert result.frequency_move < 0


def test_an_inverted_gain_fails_both_checks():
    result = judge(pair(gain=-GAIN, common=0.0025))
    assert not result.right
    assert result.frequency_move < 0
    assert any("frequency moves" in reason for reason in result.reasons)
    assert result.model_difference > 0.2 * OFFSET


def test_a_zero_gain_fails_on_the_model_whatever_its_frequency():
    ahead, behind = pair(gain=0.0, common=0.0025)
    assert not judge((ahead, behind)).right

    # a frequency nudged the right way leaves the model check to fail it
    nudged = (ahead[0], ahead[1], ahead[2] + 50e3)
    result = judge((nudged, behind))
    assert not result.right
    assert not any("frequency moves" in reason for reason in result.reasons)
    assert any("leaves the model" in reason for reason in result.reasons)
    assert result.model_difference == pytest.approx(OFFSET - result.model_end, rel=1e-6)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_gain_off_by_two_fails_the_model_check(scale):
    result = judge(pair(gain=scale * GAIN))
    assert not result.right
    assert result.frequency_move > 0
    assert result.model_difference > 0.2 * OFFSET


@pytest.mark.parametrize("sign", [1, -1])
def test_the_largest_difference_counts_with_either_sign(sign):
    ahead, behind = pair()
    for shift, passes in ((5e-12, True), (7e-12, False)):
        moved = ahead[1].copy()
        moved[6] += sign * 2 * shift
        result = judge(((ahead[0], moved, ahead[2]), behind))
        assert result.model_difference == pytest.approx(shift, rel=1e-6)
        assert result.right == passes


def test_a_model_that_hardly_moves_cannot_judge():
    ahead, behind = pair()
    still = (REF_PERIOD * np.arange(CYCLES), np.full(CYCLES, OFFSET))
    result = judge((ahead, behind), (still, (still[0], -still[1])))
    assert not result.right
    assert any("too little" in reason for reason in result.reasons)


def test_runs_that_start_together_fail():
    ahead, _ = pair()
    assert not judge((ahead, ahead)).right


def broken_records():
    ahead, behind = pair()
    models = (model_run(OFFSET), model_run(-OFFSET))
    nan = ahead[1].copy()
    nan[3] = np.nan
    shifted = (models[0][0] + REF_PERIOD / 2, models[0][1])
    return {
        "missing": ((None, behind), models),
        "two columns": (((ahead[0], ahead[1]), behind), models),
        "not finite": (((ahead[0], nan, ahead[2]), behind), models),
        "text": (((ahead[0], ["a"] * CYCLES, ahead[2]), behind), models),
        "short model": ((ahead, behind), ((models[0][0][:-1], models[0][1][:-1]), models[1])),
        "misaligned": ((ahead, behind), (shifted, models[1])),
        "falling edges": (((ahead[0][::-1], ahead[1], ahead[2]), behind), models),
        "unequal columns": (((ahead[0], ahead[1], ahead[2][:-1]), behind), models),
    }


@pytest.mark.parametrize("name", sorted(broken_records()))
def test_a_missing_garbled_or_misaligned_record_fails(name):
    records, models = broken_records()[name]
    with pytest.raises(lt.LoopError):
        lt.pair_verdict(*records, *models)


# the pair at two steps

def save_pair(folder, gain=GAIN, start=OFFSET, swap=False):
    """The cycle records that the bench leaves for a pair of the discrete loop started +-start apart."""
    folder.mkdir(parents=True, exist_ok=True)
    ahead, _, _ = discrete_run(start, gain)
    behind, _, _ = discrete_run(-start, gain)
    if swap:
        ahead, behind = behind, ahead
    for side, record in (("ahead", ahead), ("behind", behind)):
        np.savetxt(lt.cycles_path(folder, side), np.column_stack(record),
                   header="reference_edge_from_first_pair_s own_phase_error_s oscillator_hz")
    return folder


def test_the_same_loop_at_another_start_compares_equal(tmp_path):
    # the runs start 26 and 34 ps apart, which the scaling to 30 ps takes out
    coarse = lt.load_pair(save_pair(tmp_path / "coarse", start=26e-12))
    fine = lt.load_pair(save_pair(tmp_path / "fine", start=34e-12))
    phase, frequency = lt.pair_step_check(coarse, fine)
    assert phase < 0.05e-12
    assert frequency < 0.01e6


def test_the_half_difference_is_ahead_less_behind(tmp_path):
    times, half, move = lt.load_pair(save_pair(tmp_path / "pair"))
    assert half[0] == pytest.approx(OFFSET)
    assert np.mean(move) > 0


@pytest.mark.parametrize("order", ["coarse off", "fine off"])
def test_a_gain_off_by_two_shows_in_either_order(tmp_path, order):
    right = lt.load_pair(save_pair(tmp_path / "right"))
    wrong = lt.load_pair(save_pair(tmp_path / "wrong", gain=2 * GAIN))
    pairs = (wrong, right) if order == "coarse off" else (right, wrong)
    phase, frequency = lt.pair_step_check(*pairs)
    # the loop corrects about 20 ps of the 30 ps in ten cycles at the right gain
    assert phase > 3e-12
    assert frequency > 1e6


def test_swapped_sides_scale_back_to_the_same_answer(tmp_path):
    # swapping the runs turns the start's sign and the answer's sign together, so the scaled answers agree;
    # a swap that turned only one of them would be a sign fault
    right = lt.load_pair(save_pair(tmp_path / "right"))
    swapped = lt.load_pair(save_pair(tmp_path / "swapped", swap=True))
    assert swapped[1][0] == pytest.approx(-OFFSET)
    assert lt.pair_step_check(right, swapped)[0] < 0.05e-12
    inverted = (swapped[0], swapped[1], -swapped[2])
    assert lt.pair_step_check(right, inverted)[1] > 1e6


@pytest.mark.parametrize("damage", ["missing", "text", "two columns", "short", "not finite", "misaligned"])
def test_a_missing_or_garbled_pair_record_fails(tmp_path, damage):
    folder = save_pair(tmp_path / "pair")
    path = lt.cycles_path(folder, "behind")
    data = np.loadtxt(path)
    if damage == "missing":
        path.unlink()
    elif damage == "text":
        path.write_text(path.read_text() + "0 a 1\n")
    elif damage == "two columns":
        np.savetxt(path, data[:, :2])
    elif damage == "short":
        np.savetxt(path, data[:2])
    elif damage == "not finite":
        data[4, 1] = np.nan
        np.savetxt(path, data)
    else:
        data[:, 0] += REF_PERIOD / 2
        np.savetxt(path, data)
    with pytest.raises(lt.LoopError):
        lt.load_pair(folder)


def test_pairs_over_different_cycles_fail(tmp_path):
    coarse = lt.load_pair(save_pair(tmp_path / "coarse"))
    short = tuple(column[:-1] for column in coarse)
    with pytest.raises(lt.LoopError):
        lt.pair_step_check(coarse, short)
    flat = (coarse[0], np.zeros_like(coarse[1]), coarse[2])
    with pytest.raises(lt.LoopError):
        lt.pair_step_check(coarse, flat)


# the first pair's place in the modulator's sequence

@pytest.mark.parametrize("clocks, stand_in, index", [(2, True, 1), (2, False, 0), (3, False, 1), (3, True, 2)])
def test_the_first_pair_follows_the_clocks_the_modulator_took(clocks, stand_in, index):
    assert lt.sequence_index(clocks, stand_in) == index


@pytest.mark.parametrize("clocks, stand_in", [(0, True), (1, False), (4, True), (5, False)])
def test_too_few_or_too_many_clocks_fail(clocks, stand_in):
    with pytest.raises(lt.LoopError):
        lt.sequence_index(clocks, stand_in)


# a second settling run only where the first settled too late

WINDOW = bands.control_window(0.7)


def settling_record(own, slips=0, ratio_errors=0):
    own = np.asarray(own, float)
    times = 1e-9 + REF_PERIOD * np.arange(own.size)
    return lock.Judgement(times, own, own, None, ratio_errors, slips, float(np.mean(own[-32:])), float(times[-32]))


def late(size=121):
    own = np.zeros(size)
    own[:96] = 12e-12
    return own


def rerun(judgement, vctl=0.40):
    return lt.settling_rerun(judgement, lock.verdict(judgement, vctl, WINDOW), vctl, WINDOW)


def test_a_settled_run_is_not_run_again():
    assert not rerun(settling_record(200e-12 * np.exp(-np.arange(121) / 10.0)))


def test_a_run_that_settles_inside_or_after_its_window_is_run_again():
    assert rerun(settling_record(late()))
    assert rerun(settling_record(np.linspace(20e-12, 10e-12, 121)))


@pytest.mark.parametrize("other", [dict(slips=1), dict(ratio_errors=2), dict(vctl=0.29), dict(vctl=0.51)])
def test_a_run_that_also_fails_otherwise_is_not_run_again(other):
    vctl = other.pop("vctl", 0.40)
    assert not rerun(settling_record(late(), **other), vctl)


def test_the_slow_corner_reruns_only_inside_its_own_window():
    # at ss the window is 0.285 to 0.475 V, so 0.49 V, inside the window at 0.7 V, is no late settling
    window = bands.control_window(0.665)
    judgement = settling_record(late())
    for vctl, again in ((0.40, True), (0.49, False), (0.28, False)):
        assert lt.settling_rerun(judgement, lock.verdict(judgement, vctl, window), vctl, window) == again


def test_a_settled_run_with_too_large_an_rms_is_not_run_again():
    own = np.zeros(121)
    own[-32:] = 25e-12 * (-1) ** np.arange(32)
    judgement = settling_record(own)
    result = lock.verdict(judgement, 0.40, WINDOW)
    assert not result.locked and result.settle < result.window_start
    assert not lt.settling_rerun(judgement, result, 0.40, WINDOW)


# the bands that the bench measures

TAP_VOLTS = (0.28, 0.35, 0.45, 0.52)


def fake_bands(monkeypatch, gains=None, target=None):
    """vco.measure_codes over bands 60 MHz apart at the window's centre, 0.40 V, with a gain of 1 GHz/V
    unless `gains` says otherwise; returns the list of (codes, taps) asked for."""
    import vco
    gains = gains or {}
    asked = []

    def measure_codes(codes, taps, folder=None, step=None, **_):
        assert step == lt.PAIR_STEP
        asked.append((sorted(codes), list(taps)))
        return {(code, tap): SimpleNamespace(vctl=TAP_VOLTS[tap], freq=3.2e9 + 60e6 * code
                                             + gains.get(code, 1e9) * (TAP_VOLTS[tap] - 0.40))
                for code in codes for tap in taps}

    monkeypatch.setattr(vco, "measure_codes", measure_codes)
    return asked


def test_the_search_brackets_the_target_in_either_direction():
    frequencies = 3.2e9 + 60e6 * np.arange(32)
    assert lt.bracketing_codes(lambda code: frequencies[code], frequencies[17] + 30e6) == (17, 18)
    assert lt.bracketing_codes(lambda code: frequencies[code], frequencies[17] - 30e6) == (16, 17)
    assert lt.bracketing_codes(lambda code: frequencies[code], 1e9) == (0, 1)
    assert lt.bracketing_codes(lambda code: frequencies[code], 9e9) == (30, 31)
    with pytest.raises(lt.LoopError):
        lt.bracketing_codes(lambda code: float("nan"), 4e9)


def test_only_the_two_bracketing_bands_are_measured(monkeypatch, tmp_path, capsys):
    asked = fake_bands(monkeypatch)
    table, further = lt.oscillator_table(tmp_path, WINDOW)
    low = int((lt.TARGET - 3.2e9) // 60e6)
    assert sorted(table) == [low, low + 1] and further == []
    assert all(taps == [1, 2] and len(codes) == 1 for codes, taps in asked[:-1])
    assert asked[-1] == ([low, low + 1], [0, 1, 2, 3])
    assert "measured too" not in capsys.readouterr().out


def test_the_next_bands_out_are_measured_and_said_so(monkeypatch, tmp_path, capsys):
    probe = fake_bands(monkeypatch)
    table, _ = lt.oscillator_table(tmp_path, WINDOW)
    low, high = sorted(table)
    probe.clear()
    asked = fake_bands(monkeypatch, {low: 0.1e9, high: 0.1e9, high + 1: 2e9})
    table, further = lt.oscillator_table(tmp_path, WINDOW)
    assert further == [low - 1, high + 1]
    assert asked[-1] == ([low - 1, high + 1], [0, 1, 2, 3])
    assert "measured too" in capsys.readouterr().out
    assert bands.choose_band(table, lt.TARGET, WINDOW)[0] in further


def test_no_band_after_the_next_ones_out_fails(monkeypatch, tmp_path):
    fake_bands(monkeypatch, {code: 0.1e9 for code in range(32)})
    table, further = lt.oscillator_table(tmp_path, WINDOW)
    assert len(further) == 2
    with pytest.raises(bands.NoBandError):
        bands.choose_band(table, lt.TARGET, WINDOW)


# a parameter file with some bands alone

def test_a_partial_file_loads_when_its_codes_are_named():
    values = lm.read_params(PARTIAL, codes=(22, 23, 24))
    assert sorted(values["vco"]) == [22, 23, 24]
    assert loop_params.local_gain(values, 23, 0.40) == pytest.approx(3.28e9)
    assert lm.static_codes(values, CHANNEL)[0] == 23


@pytest.mark.parametrize("codes", [range(32), (23, 25)])
def test_a_partial_file_fails_when_a_named_code_is_missing(codes):
    with pytest.raises(lm.ModelError, match="vco 25"):
        lm.read_params(PARTIAL, codes=codes)


def test_a_file_with_no_code_fails(tmp_path):
    path = tmp_path / "none.txt"
    path.write_text("".join(line + "\n" for line in PARTIAL.read_text().splitlines() if not line.startswith("vco")))
    with pytest.raises(lm.ModelError):
        lm.read_params(path, codes=())


def test_a_written_partial_file_reads_back(tmp_path):
    values = lm.read_params(PARTIAL, codes=(22, 23, 24))
    lm.write_params(tmp_path / "copy.txt", values, "copy")
    again = lm.read_params(tmp_path / "copy.txt", codes=(22, 23, 24))
    for code in (22, 23, 24):
        assert np.allclose(again["vco"][code][1], values["vco"][code][1], rtol=1e-6)
        assert np.allclose(again["vco"][code][0], values["vco"][code][0])
    with pytest.raises(lm.ModelError):
        lm.read_params(tmp_path / "copy.txt")


def static_arguments(band):
    return [f"+params={PARTIAL}", f"+band={band}", "+trim=19", "+n_int=16", "+n_frac=5592405", "+first_ref_s=2e-8",
            "+ref_period_s=4e-9", "+cycles=10", "+first_divider_s=2e-8", "+vctl0=0.40"]


def test_the_model_runs_on_a_listed_band(binary, icarus, tmp_path):
    record = lm.run_static(PARTIAL, 23, 19, 0.40, 30e-12, 16, 5592405, 20, tmp_path, binary)
    assert record["loop_error_s"][0] == pytest.approx(30e-12, abs=0.1e-12)
    done = subprocess.run(["vvp", "-n", str(icarus), *static_arguments(23)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert "FATAL" not in done.stdout + done.stderr


def test_the_model_stops_on_an_unlisted_band(binary, icarus, tmp_path):
    with pytest.raises(lm.ModelError, match="band 25"):
        lm.simulate(binary, static_arguments(25), tmp_path, "verilator")
    done = subprocess.run(["vvp", "-n", str(icarus), *static_arguments(25)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert "FATAL" in done.stdout + done.stderr and "band 25" in done.stdout + done.stderr


def test_the_band_search_stops_on_an_unlisted_band(binary, tmp_path):
    with pytest.raises(lm.ModelError, match="does not list it"):
        lm.logic_run(binary, PARTIAL, CHANNEL, tmp_path, "logic")


def test_the_logic_locks_without_the_band_it_holds_in_reset(binary, tmp_path):
    # band 0 is the logic's band until its reset takes effect, and no search for 16 + 1/3 visits it
    path = tmp_path / "without_band_0.txt"
    path.write_text("".join(line + "\n" for line in (CASES / "params_nominal.txt").read_text().splitlines()
                            if not line.startswith("vco 0 ")))
    result = lm.logic_run(binary, path, CHANNEL, tmp_path, "logic")
    assert result["lock_time_s"] is not None and result["band"] == 23


# the loop's gain against the model's

def discrete_pair(gain, starts=(OFFSET, -OFFSET)):
    """The discrete loop's pair at `gain`, as the bench's model runs: (reference edges, own error) each."""
    runs = []
    for start in starts:
        (times, own, _), _, _ = discrete_run(start, gain)
        runs.append((REF_PERIOD * np.arange(times.size), own))
    return tuple(runs)


def discrete_models(factors=lt.GAIN_FACTORS):
    return {factor: discrete_pair(factor * GAIN) for factor in factors}


@pytest.mark.parametrize("factor", [0.75, 1.0, 1.15, 1.45])
def test_the_fit_finds_the_discrete_loop_s_gain(factor):
    # a common offset and the modulator's charge leave the half-difference, and so the fit, alone
    _, correction, _ = discrete_run(OFFSET)
    ahead, behind = pair(gain=factor * GAIN, common=0.0025, modulator=-2.5 * correction)
    fitted = lt.fit_gain(ahead, behind, discrete_models())
    assert fitted.ratio == pytest.approx(factor, abs=0.01)
    assert fitted.residual < 0.1e-12
    assert fitted.sensitivity > 0.3e-12


def test_the_fit_takes_the_runs_in_either_order():
    ahead, behind = pair(gain=1.15 * GAIN)
    models = {factor: (runs[1], runs[0]) for factor, runs in discrete_models().items()}
    assert lt.fit_gain(behind, ahead, models).ratio == pytest.approx(1.15, abs=0.01)


@pytest.mark.parametrize("scale", [2.0, 0.5, 0.3, -1.0, 0.0])
def test_a_gain_at_or_beyond_the_factors_run_fails(scale):
    ahead, behind = pair(gain=scale * GAIN)
    with pytest.raises(lt.LoopError, match="end of the factors|start where"):
        lt.fit_gain(ahead, behind, discrete_models())


def test_a_pair_with_its_sides_swapped_fails():
    ahead, behind = pair()
    with pytest.raises(lt.LoopError, match="start where"):
        lt.fit_gain(behind, ahead, discrete_models())


def test_the_fit_sees_a_tenth_of_gain():
    ahead, behind = pair(gain=1.1 * GAIN)
    fitted = lt.fit_gain(ahead, behind, discrete_models())
    assert fitted.ratio > 1.09
    moved = (ahead[0], ahead[1] + 0.21e-12, ahead[2])
    assert abs(lt.fit_gain(moved, behind, discrete_models()).ratio - fitted.ratio) <= 0.21 * fitted.error_move * 1e-12 + 1e-9


def broken_fits():
    ahead, behind = pair()
    models = discrete_models()
    nan = (models[1.0][0][0], models[1.0][0][1].copy())
    nan[1][4] = np.nan
    flat = {factor: discrete_pair(GAIN) for factor in lt.GAIN_FACTORS}
    shifted = (models[1.0][0][0] + REF_PERIOD / 2, models[1.0][0][1])
    return {
        "missing pair": (None, behind, models),
        "missing factor run": (ahead, behind, {**models, 1.0: (models[1.0][0],)}),
        "two factors": (ahead, behind, {factor: models[factor] for factor in (0.5, 1.6)}),
        "a factor that is no number": (ahead, behind, {**models, "x": models[1.0]}),
        "a factor of zero": (ahead, behind, {**models, 0.0: models[0.5]}),
        "not finite": (ahead, behind, {**models, 1.0: (nan, models[1.0][1])}),
        "misaligned": (ahead, behind, {**models, 1.0: (shifted, models[1.0][1])}),
        "short": (ahead, behind, {**models, 1.0: tuple((run[0][:-1], run[1][:-1]) for run in models[1.0])}),
        "a model blind to gain": (ahead, behind, flat),
        "text": ((ahead[0], ["a"] * CYCLES, ahead[2]), behind, models),
    }


@pytest.mark.parametrize("name", sorted(broken_fits()))
def test_a_missing_garbled_or_misaligned_fit_record_fails(name):
    with pytest.raises(lt.LoopError):
        lt.fit_gain(*broken_fits()[name])


def test_a_scaled_band_keeps_its_start_and_scales_its_slope():
    volts, freqs = np.array([0.30, 0.36, 0.44, 0.50]), np.array([3.9e9, 4.1e9, 4.3e9, 4.4e9])
    scaled_volts, scaled = lt.scaled_band(volts, freqs, 0.40, 1.3)
    assert np.array_equal(scaled_volts, volts)
    assert np.interp(0.40, volts, scaled) == pytest.approx(4.2e9)
    assert np.diff(scaled) / np.diff(volts) == pytest.approx(1.3 * np.diff(freqs) / np.diff(volts))
    for start, factor in ((0.25, 1.0), (0.40, 0.0), (0.40, -0.7), (0.40, float("nan")), (0.40, 40.0)):
        with pytest.raises(lt.LoopError):
            lt.scaled_band(volts, freqs, start, factor)
    with pytest.raises(lt.LoopError):
        lt.scaled_band(volts[::-1], freqs, 0.40, 1.3)


def test_a_scaled_parameter_file_moves_its_band_alone(tmp_path):
    path = lt.gain_params(PARTIAL, 23, 0.40, 0.7, tmp_path / "scaled.txt")
    before, after = lm.read_params(PARTIAL, codes=(22, 23, 24)), lm.read_params(path, codes=(22, 23, 24))
    assert loop_params.local_gain(after, 23, 0.40) == pytest.approx(0.7 * loop_params.local_gain(before, 23, 0.40), rel=1e-5)
    assert np.interp(0.40, *after["vco"][23]) == pytest.approx(np.interp(0.40, *before["vco"][23]), rel=1e-6)
    for code in (22, 24):
        assert np.allclose(after["vco"][code][1], before["vco"][code][1], rtol=1e-6)


# The model at the known-answer parameters stands for the transistor loop, at gain factors of 0.7, 1.0 and
# 1.3, with a common 0.25% offset added to both runs of the pair.

def model_pair(binary, folder, path, factor, starts=(30.7e-12, -29.3e-12)):
    band, trim, preset = lm.static_codes(lm.read_params(path), CHANNEL)
    if factor != 1:
        path = lt.gain_params(path, band, preset, factor, folder / f"params_{factor:g}.txt")
    runs = []
    for side, start in zip(("ahead", "behind"), starts):
        record = lm.run_static(path, band, trim, preset, start, lt.N_INT, lt.N_FRAC, CYCLES + 4, folder, binary,
                               name=f"{side}_{factor:g}")
        runs.append((record["ref_s"][:CYCLES] - record["ref_s"][0], record["loop_error_s"][:CYCLES]))
    return tuple(runs)


def gain_row():
    import tomllib
    text = (Path(__file__).resolve().parent.parent / "signoff" / "pll.toml").read_text()
    rows = [row for row in tomllib.loads(text).get("spec", []) if row["name"] == "loop_gain_ratio"]
    assert len(rows) == 1 and rows[0]["figure"] == "loop_tran.gain_ratio"
    return rows[0]["min"], rows[0]["max"]


@pytest.fixture(scope="module")
def model_factors(binary, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain")
    return {factor: model_pair(binary, folder, CASES / "params_nominal.txt", factor) for factor in lt.GAIN_FACTORS}


@pytest.mark.parametrize("factor, passes", [(0.7, False), (1.0, True), (1.3, False)])
def test_the_model_s_own_gain_is_found_and_judged(binary, tmp_path, model_factors, factor, passes):
    drift = 0.0025 * REF_PERIOD * np.arange(CYCLES)
    ahead, behind = (
        (times, error + drift, np.full(CYCLES, CENTRE))
        for times, error in model_pair(binary, tmp_path, CASES / "params_nominal.txt", factor))
    fitted = lt.fit_gain(ahead, behind, model_factors)
    assert fitted.ratio == pytest.approx(factor, abs=0.01)
    low, high = gain_row()
    assert (low <= fitted.ratio <= high) == passes
