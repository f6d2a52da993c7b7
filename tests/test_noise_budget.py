import math
from dataclasses import replace

import numpy as np
import pytest

import loop_response as lr
import mash
import noise_budget as nb

NOMINAL = lr.Loop(icp_a=47.5e-6, kvco_hz_per_v=3.28e9, ratio=16 + 1 / 3, r1_ohm=5800, c1_f=11.6e-12, c2_f=1.16e-12)
REF_PERIOD = 4e-9
PHASES = 2 * math.pi * np.arange(64) / 64
CHARGE = 1e13


# Jitter in seconds sits far below pytest's default absolute tolerance of 1e-12, so it is turned off.
def near(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0)


def trimmed(ratio):
    """The nominal loop at another channel, with the pump trimmed to hold Icp Kvco / N."""
    n_int, n_frac = mash.channel(ratio)
    exact = n_int + n_frac / mash.MODULUS
    return replace(NOMINAL, ratio=exact, icp_a=NOMINAL.icp_a * exact / NOMINAL.ratio)


# modulator

@pytest.mark.parametrize("ratio, expected", [(12.8, 8.1e-12), (19.2, 5.5e-12)])
def test_modulator_jitter_at_the_channel_ends(ratio, expected):
    hz = nb.offsets()
    psd = nb.modulator_psd(trimmed(ratio), *mash.channel(ratio), REF_PERIOD, hz)
    assert nb.jitter_s(hz, psd, ratio / REF_PERIOD) == near(expected, rel=0.10)


def test_untrimmed_loop_at_the_low_channel_carries_more_modulator_jitter():
    hz = nb.offsets()
    untrimmed = replace(NOMINAL, ratio=trimmed(12.8).ratio)
    assert lr.crossover(untrimmed)[0] == near(9.83e6, rel=0.01)
    psd = nb.modulator_psd(untrimmed, *mash.channel(12.8), REF_PERIOD, hz)
    assert nb.jitter_s(hz, psd, 3.2e9) == near(10.7e-12, rel=0.05)


def test_modulator_psd_is_defined_at_half_the_reference():
    loop = trimmed(12.8)
    hz = np.array([1e6, 124e6, 125e6, 126e6])
    psd = nb.modulator_psd(loop, *mash.channel(12.8), REF_PERIOD, hz)
    assert np.all(np.isfinite(psd)) and np.all(psd > 0)
    assert psd[2] == near(psd[1], rel=0.3)


def test_pump_curve_bend_adds_modulator_noise():
    loop = trimmed(12.8)
    hz = nb.offsets()
    offsets = np.linspace(-500e-12, 500e-12, 21)
    plain = nb.modulator_psd(loop, *mash.channel(12.8), REF_PERIOD, hz)
    straight = nb.modulator_psd(loop, *mash.channel(12.8), REF_PERIOD, hz, pump_curve=(offsets, loop.icp_a * offsets))
    bent = loop.icp_a * offsets * np.where(offsets > 0, 1.2, 1.0)
    mismatched = nb.modulator_psd(loop, *mash.channel(12.8), REF_PERIOD, hz, pump_curve=(offsets, bent))
    assert straight == near(plain, rel=1e-6)
    assert nb.jitter_s(hz, mismatched, 3.2e9) > 1.2 * nb.jitter_s(hz, plain, 3.2e9)


def test_modulator_psd_keeps_its_shaping_at_low_offsets():
    loop = trimmed(12.8)
    hz = np.array([2e5, 5e5, 1e6, 1e7])
    psd = nb.modulator_psd(loop, *mash.channel(12.8), REF_PERIOD, hz)
    ideal = (2 / 12 * REF_PERIOD * (2 * np.sin(math.pi * hz * REF_PERIOD)) ** 4
             * nb.transfers(loop, hz)["modulator"])
    assert np.all((psd > 0.5 * ideal) & (psd < 3 * ideal))


def white_sequence():
    return np.random.default_rng(7).standard_normal(1 << 16)


def test_white_sequence_density():
    hz = np.linspace(1e6, 124e6, 200)
    psd = nb.sequence_psd([(white_sequence(), np.ones(hz.size))], REF_PERIOD, hz)
    assert np.mean(psd) == near(2 * REF_PERIOD, rel=0.03)


def test_sequences_add_with_their_cross_spectrum():
    hz = np.linspace(1e6, 124e6, 200)
    noise = white_sequence()
    leading, lagging = noise[2:], noise[:-2]
    advance = np.exp(2j * math.pi * hz * 2 * REF_PERIOD)
    cancelled = nb.sequence_psd([(leading, np.ones(hz.size)), (lagging, -advance)], REF_PERIOD, hz)
    assert np.max(cancelled) < 1e-3 * 2 * REF_PERIOD
    difference = nb.sequence_psd([(leading, np.ones(hz.size)), (lagging, -np.ones(hz.size))], REF_PERIOD, hz)
    expected = 2 * REF_PERIOD * 4 * np.sin(2 * math.pi * hz * REF_PERIOD) ** 2
    assert np.mean(difference / expected) == near(1, rel=0.03)


def test_sequence_spectrum_folds_about_the_reference():
    hz = np.array([30e6, 220e6, 280e6])
    shaped = np.diff(white_sequence(), 2)
    psd = nb.sequence_psd([(shaped, np.ones(hz.size))], REF_PERIOD, hz)
    assert psd[1] == near(psd[0], rel=1e-9)
    assert psd[2] == near(psd[0], rel=1e-9)


def test_too_short_a_sequence_fails():
    with pytest.raises(nb.BudgetError):
        nb.modulator_psd(trimmed(12.8), *mash.channel(12.8), REF_PERIOD, nb.offsets(), cycles=1 << 12)


# oscillator

def test_sinusoidal_sensitivity_white_noise():
    hz = np.array([1e5, 1e6, 1e7])
    white, amplitude = 1e-22, 3 * CHARGE
    expected = white * amplitude ** 2 / 2 / (2 * math.pi * hz) ** 2
    result = nb.oscillator_phase_noise(hz, amplitude * np.sin(PHASES), white)
    assert result == near(expected, rel=1e-9)
    doubled = nb.oscillator_phase_noise(hz, 2 * amplitude * np.sin(PHASES), white)
    assert doubled == near(4 * expected, rel=1e-9)
    flicker = nb.oscillator_phase_noise(hz, amplitude * np.sin(PHASES), white, 1e6)
    assert flicker == near(expected, rel=1e-9)
    inverted = nb.oscillator_phase_noise(hz, -amplitude * np.sin(PHASES), white)
    assert inverted == near(expected, rel=1e-9)


def test_offset_sensitivity_upconverts_flicker():
    hz = np.array([1e4, 1e6, 1e8])
    white, amplitude, corner = 1e-22, CHARGE, 1e6
    expected = white * (0.75 * amplitude ** 2 + amplitude ** 2 / 4 * corner / hz) / (2 * math.pi * hz) ** 2
    result = nb.oscillator_phase_noise(hz, amplitude * (0.5 + np.sin(PHASES)), white, corner)
    assert result == near(expected, rel=1e-9)


def test_device_noise_takes_drain_less_source():
    hz = np.array([1e4, 1e7])
    white, amplitude, corner = 1e-22, CHARGE, 1e6
    drain = amplitude * (0.5 + np.sin(PHASES))
    source = amplitude * (0.5 - np.sin(PHASES))
    result = nb.oscillator_phase_noise_sum(hz, [(nb.device_isf(drain, source), white, corner)])
    assert result == near(white * 2 * amplitude ** 2 / (2 * math.pi * hz) ** 2, rel=1e-9)
    summed = nb.oscillator_phase_noise(hz, drain + source, white, corner)
    assert np.all(np.abs(summed / result - 1) > 0.4)


def test_independent_currents_add_in_power():
    hz = np.array([1e6])
    first = (CHARGE * np.sin(PHASES), 1e-22, 0.0)
    second = (CHARGE * np.cos(PHASES), 3e-22, 1e5)
    total = nb.oscillator_phase_noise_sum(hz, [first, second])
    assert total == near(nb.oscillator_phase_noise(hz, *first) + nb.oscillator_phase_noise(hz, *second))


@pytest.mark.parametrize("isf, white, corner", [
    (np.array([]), 1e-22, 0.0),
    (np.ones((4, 4)), 1e-22, 0.0),
    (np.array([1.0, np.nan]), 1e-22, 0.0),
    (np.sin(PHASES), -1e-22, 0.0),
    (np.sin(PHASES), float("nan"), 0.0),
    (np.sin(PHASES), 1e-22, -1.0),
])
def test_bad_oscillator_input_fails(isf, white, corner):
    with pytest.raises(nb.BudgetError):
        nb.oscillator_phase_noise(np.array([1e6]), isf, white, corner)


def test_no_oscillator_sources_fails():
    with pytest.raises(nb.BudgetError):
        nb.oscillator_phase_noise_sum(np.array([1e6]), [])


# transfers

def test_transfers_reach_their_limits():
    hz = np.array([1e3, 1e9])
    gains = nb.transfers(NOMINAL, hz)
    assert gains["oscillator"][0] < 1e-9
    assert gains["oscillator"][1] == near(1, rel=0.01)
    assert gains["reference"][0] == near(NOMINAL.ratio ** 2, rel=1e-4)
    assert gains["modulator"][0] == near((2 * math.pi) ** 2, rel=1e-4)
    assert gains["reference"][1] < 1e-6 * NOMINAL.ratio ** 2
    assert gains["modulator"][1] < 1e-6 * (2 * math.pi) ** 2
    assert gains["pump"][0] == near((2 * math.pi * NOMINAL.ratio / NOMINAL.icp_a) ** 2, rel=1e-4)


@pytest.mark.parametrize("name", ["pump", "filter"])
def test_pump_and_filter_peak_near_crossover(name):
    hz = nb.offsets()
    gain = nb.transfers(NOMINAL, hz)[name]
    crossover, _ = lr.crossover(NOMINAL)
    assert crossover / 3 < hz[np.argmax(gain)] < 3 * crossover
    assert gain.max() > 1.2 * gain[0] and gain.max() > 1e3 * gain[-1]


def test_filter_source_is_the_pump_through_its_branch():
    hz = nb.offsets(10)
    gains = nb.transfers(NOMINAL, hz)
    branch = NOMINAL.r1_ohm + 1 / (2j * math.pi * hz * NOMINAL.c1_f)
    assert gains["filter"] == near(gains["pump"] / np.abs(branch) ** 2, rel=1e-9)


# jitter

def test_flat_density_integrates_exactly():
    hz, density = nb.offsets(), 1e-12
    expected = math.sqrt(density * (125e6 - 10e3)) / (2 * math.pi * 3.2e9)
    assert nb.jitter_s(hz, np.full(hz.size, density), 3.2e9) == near(expected, rel=1e-6)


def test_integral_is_in_frequency():
    hz = nb.offsets()
    exact = math.sqrt(1e-3 * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 4e9)
    assert nb.jitter_s(hz, 1e-3 / hz ** 2, 4e9) == near(exact, rel=1e-3)


@pytest.mark.parametrize("hz, psd", [
    (np.logspace(3, 8, 101), np.full(101, 1e-12)),
    (np.logspace(4.5, 9, 101), np.full(101, 1e-12)),
    (nb.offsets(), np.where(np.arange(301) == 150, np.nan, 1e-12)),
    (nb.offsets(), np.full(301, -1e-12)),
    (nb.offsets(), np.full(300, 1e-12)),
    (np.concatenate(([0.0], nb.offsets())), np.full(302, 1e-12)),
    (nb.offsets()[::-1], np.full(301, 1e-12)),
])
def test_bad_jitter_input_fails(hz, psd):
    with pytest.raises(nb.BudgetError):
        nb.jitter_s(hz, psd, 3.2e9)


# budget

def sources(hz):
    return {
        "oscillator": nb.oscillator_phase_noise(hz, 3 * CHARGE * np.sin(PHASES), 1e-22, 1e6),
        "reference": nb.reference_floor(),
        "pump": np.full(hz.size, 1e-23),
        "filter": nb.resistor_noise(NOMINAL.r1_ohm, 27),
    }


def test_budget_total_is_rss_and_ignores_order():
    loop = trimmed(12.8)
    hz = nb.offsets()
    forward = nb.budget(loop, REF_PERIOD, 12.8, sources(hz))
    backward = nb.budget(loop, REF_PERIOD, 12.8, dict(reversed(list(sources(hz).items()))))
    assert forward.total_jitter_s == backward.total_jitter_s
    assert set(forward.jitter_s) == {"oscillator", "reference", "modulator", "pump", "filter"}
    rss = math.sqrt(sum(value ** 2 for value in forward.jitter_s.values()))
    assert forward.total_jitter_s == near(rss, rel=1e-12)
    assert nb.jitter_s(hz, forward.total_psd, forward.f_out_hz) == near(rss, rel=1e-9)
    assert forward.f_out_hz == near(3.2e9, rel=1e-8)


@pytest.mark.parametrize("change", [
    lambda given: given.pop("filter"),
    lambda given: given.update(spare=1e-20),
    lambda given: given.update(pump=np.full(10, 1e-23)),
    lambda given: given.update(pump=-1e-23),
    lambda given: given.update(reference=float("nan")),
])
def test_budget_needs_every_source_whole(change):
    hz = nb.offsets()
    given = sources(hz)
    change(given)
    with pytest.raises(nb.BudgetError):
        nb.budget(trimmed(12.8), REF_PERIOD, 12.8, given, hz=hz)


def test_budget_needs_the_loop_at_the_channel():
    with pytest.raises(nb.BudgetError):
        nb.budget(NOMINAL, REF_PERIOD, 12.8, sources(nb.offsets()))


def test_floor_and_resistor_noise():
    assert nb.reference_floor(-150) == near(2e-15)
    assert nb.resistor_noise(1e3, 26.85) == near(4 * 1.380649e-23 * 300 * 1e3)
    with pytest.raises(nb.BudgetError):
        nb.resistor_noise(-1e3, 27)


# flicker sensitivity

def test_oscillator_density_of_known_white_and_flicker():
    hz = np.array([1e5, 1e6])
    expected = (4e6 + np.array([4e7, 4e6])) / (2 * math.pi * hz) ** 2
    assert nb.oscillator_psd(hz, 4e6, 4e12) == near(expected, rel=1e-12)
    assert nb.oscillator_psd(hz, 4e6, 4e12, 10) == near((4e6 + np.array([4e8, 4e7])) / (2 * math.pi * hz) ** 2)
    assert nb.oscillator_psd(1e6, 4e6, 0.0, 10) == near(4e6 / (2 * math.pi * 1e6) ** 2)


def test_ten_times_the_flicker_raises_only_the_oscillator_flicker_term_tenfold():
    loop, hz = trimmed(12.8), nb.offsets()
    white, flicker = 2e6, 4e12
    runs = {scale: nb.flicker_sensitivity(loop, REF_PERIOD, 12.8, sources(hz), white, flicker, scale, hz,
                                          cycles=1 << 15)
            for scale in (0, 1, 10)}
    flicker_part = {scale: runs[scale].output["oscillator"] - runs[0].output["oscillator"] for scale in (1, 10)}
    assert np.all(flicker_part[1] > 0)
    assert flicker_part[10] == near(10 * flicker_part[1], rel=1e-9)
    squared = {scale: run.jitter_s["oscillator"] ** 2 for scale, run in runs.items()}
    assert squared[10] - squared[0] == near(10 * (squared[1] - squared[0]), rel=1e-9)
    assert runs[10].jitter_s["oscillator"] > runs[1].jitter_s["oscillator"]
    for name in ("reference", "modulator", "pump", "filter"):
        assert runs[10].jitter_s[name] == runs[1].jitter_s[name] == runs[0].jitter_s[name]

    # white alone moves nothing when the flicker is scaled
    plain = {scale: nb.flicker_sensitivity(loop, REF_PERIOD, 12.8, sources(hz), white, 0.0, scale, hz, cycles=1 << 15)
             for scale in (1, 10)}
    assert plain[10].output["oscillator"] == near(plain[1].output["oscillator"], rel=1e-12)
    assert plain[1].output["oscillator"] == near(runs[0].output["oscillator"], rel=1e-12)


@pytest.mark.parametrize("white, flicker, scale", [
    (2e6, 4e12, -10), (2e6, 4e12, float("nan")), (2e6, -4e12, 10), (float("nan"), 4e12, 10), (2e6, "4e12", 10),
])
def test_a_garbled_flicker_sensitivity_fails(white, flicker, scale):
    with pytest.raises(nb.BudgetError):
        nb.flicker_sensitivity(trimmed(12.8), REF_PERIOD, 12.8, sources(nb.offsets()), white, flicker, scale)
