import math
import tomllib
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import charge
import loop_model as lm
import loop_response as lr
import noise
import noise_budget as nb

ROOT = Path(__file__).resolve().parent.parent
PARAMS = lm.read_params(ROOT / "model" / "params_tt.txt")
REF_PERIOD = PARAMS["ref_period_s"]
LOWEST = Fraction(64, 5)

# The logic's band, trim and lock vctl (the filter's settled voltage) on this parameter file at tt
# (doc/runs/logic_tt.txt). The trim is counted from the oscillator's gain alone, so a slip in C2 leaves it
# where it is.
LOCKED = {
    Fraction(64, 5): (8, 20, 0.4128),
    Fraction(27, 2): (10, 20, 0.3837),
    16 + Fraction(1, 3): (15, 22, 0.4068),
    Fraction(71, 4): (18, 23, 0.3892),
    Fraction(96, 5): (20, 23, 0.4186),
}

# noise at the lock point of 12.8 at tt
# The oscillator is fitted to the two offsets that loop_model prints for it (3.1926 GHz, -81.0 and
# -101.6 dBc/Hz at 1 and 10 MHz, doc/runs/loop_model_tt.txt), and the pump's on-state density and reset
# pulse come from the noise bench on the long-gate pump (doc/runs/noise_tt.txt).
OSCILLATOR_HZ = 3.1926e9
OSCILLATOR_DBC = {1e6: -81.0, 1e7: -101.6}
PUMP_ON_DENSITY = 2.95e-23
PUMP_ON_TIME = 61.8e-12
LIMITS = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
TT = next(corner for corner in LIMITS["corner"] if corner["name"] == "tt")
TEMP = TT["temp"]


def limit(row, bound):
    return next(entry[bound] for entry in LIMITS["spec"] if entry["name"] == row)


def with_c2(c2_f):
    return dict(PARAMS, c2_f=c2_f)


def loop_at(values, ratio):
    band, trim, vctl = LOCKED[ratio]
    return lm.small_signal(values, trim, band, vctl, ratio)


def oscillator():
    low, high = sorted(OSCILLATOR_DBC)
    rates = {hz: 2 * 10 ** (dbc / 10) * (2 * math.pi * hz) ** 2 for hz, dbc in OSCILLATOR_DBC.items()}
    flicker = (rates[low] - rates[high]) / (1 / low - 1 / high)
    white = rates[high] - flicker / high
    assert white > 0 and flicker > 0
    return noise.OscillatorNoise(8, 0.412, OSCILLATOR_HZ, float("nan"), {}, {"fit": white}, {"fit": flicker})


def jitter(values, ratio):
    """The budget at one channel as loop_model builds it, with the worst seed's pump curve."""
    hz = nb.offsets()
    measured = oscillator()
    source = measured if ratio == LOWEST else noise.scaled(measured, float(ratio) / REF_PERIOD)
    pump = (np.array([hz[0], hz[-1]]), np.full(2, PUMP_ON_DENSITY))
    densities = noise.sources(hz, source, pump, noise.on_share(PUMP_ON_TIME, ratio), values["r1_ohm"], TEMP)
    return nb.budget(loop_at(values, ratio), REF_PERIOD, ratio, densities, hz, pump_curve=values["pump"])


def schematic_filter():
    """The parameter file with R1, C1 and C2 as loop_model reads them from the schematic at tt."""
    lpf = charge.subckt_params((ROOT / "spice" / "lpf.sp").read_text(), "lpf")
    spread = TT["params"]
    return dict(PARAMS, r1_ohm=lpf["r1"] * spread["rfac"], c1_f=lpf["c1"] * spread["cfac"],
                c2_f=lpf["c2"] * spread["cfac"])


def test_the_parameter_file_holds_the_schematic_filter():
    values = schematic_filter()
    assert [PARAMS[name] for name in ("r1_ohm", "c1_f", "c2_f")] == pytest.approx(
        [values[name] for name in ("r1_ohm", "c1_f", "c2_f")])


def test_oscillator_fit_gives_back_its_two_offsets():
    measured = oscillator()
    for hz, dbc in OSCILLATOR_DBC.items():
        assert measured.dbc(hz) == pytest.approx(dbc, abs=1e-6)


def test_the_schematic_filter_meets_the_margin_and_the_jitter():
    values = schematic_filter()
    margin = min(lr.crossover(loop_at(values, ratio))[1] for ratio in LOCKED)
    assert margin >= limit("phase_margin", "min"), f"phase margin {margin:.1f} deg with the schematic's filter"
    budgets = {ratio: jitter(values, ratio) for ratio in LOCKED}
    worst = max(budgets, key=lambda ratio: budgets[ratio].total_jitter_s)
    total = budgets[worst].total_jitter_s * 1e12
    assert total <= limit("integrated_jitter", "max"), (
        f"integrated jitter at {lm.label(worst)} is {total:.2f} ps with the schematic's filter, over "
        f"{limit('integrated_jitter', 'max'):g} ps")


def test_nominal_c2_figures():
    assert PARAMS["c2_f"] == pytest.approx(1.16e-12)
    margins = [lr.crossover(loop_at(PARAMS, ratio))[1] for ratio in LOCKED]
    assert min(margins) == pytest.approx(56.4, abs=0.5)
    budgets = {ratio: jitter(PARAMS, ratio) for ratio in LOCKED}
    worst = max(budgets, key=lambda ratio: budgets[ratio].total_jitter_s)
    assert worst == LOWEST
    assert budgets[worst].total_jitter_s == pytest.approx(9.14e-12, rel=0.05, abs=0)
    assert budgets[worst].jitter_s["modulator"] == pytest.approx(8.55e-12, rel=0.05, abs=0)


def test_c2_in_femtofarads_passes_the_margin_and_fails_the_jitter():
    slipped = with_c2(PARAMS["c2_f"] / 1000)
    margins = [lr.crossover(loop_at(slipped, ratio))[1] for ratio in LOCKED]
    assert min(margins) > 70
    assert min(margins) >= limit("phase_margin", "min")

    # The modulator's share alone is over the limit, so no oscillator estimate can bring the total under it.
    budget = jitter(slipped, LOWEST)
    assert budget.jitter_s["modulator"] * 1e12 > limit("integrated_jitter", "max")
    assert budget.total_jitter_s * 1e12 > limit("integrated_jitter", "max")
    assert budget.jitter_s["modulator"] == pytest.approx(24.2e-12, rel=0.05, abs=0)


def pole_over_zero(values):
    impedance = lr.impedance(loop_at(values, LOWEST))
    zero = -float(np.real(impedance.zeros()[0]))
    pole = max(-float(np.real(root)) for root in impedance.poles())
    return pole / zero


def test_c2_in_nanofarads_puts_the_pole_on_the_zero():
    # The pole lies 1 + C1 / C2 times above the zero: 11 as drawn, 1.01 with the slip.
    assert pole_over_zero(PARAMS) == pytest.approx(11.0, rel=1e-6)
    slipped = with_c2(PARAMS["c2_f"] * 1000)
    assert 1 < pole_over_zero(slipped) < 1.011

    # With no phase lead left between them, the loop crosses over with under a degree of margin.
    hz, margin = lr.crossover(loop_at(slipped, LOWEST))
    assert margin < 1
    assert hz < 1e6


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_c2_moves_the_margin(factor):
    nominal = lr.crossover(loop_at(PARAMS, LOWEST))[1]
    moved = lr.crossover(loop_at(with_c2(PARAMS["c2_f"] * factor), LOWEST))[1]
    assert abs(moved - nominal) > 3
    assert (moved > nominal) == (factor < 1)


def test_the_slips_reach_the_loop_through_c2_alone():
    loop = loop_at(with_c2(PARAMS["c2_f"] / 1000), LOWEST)
    assert loop == replace(loop_at(PARAMS, LOWEST), c2_f=PARAMS["c2_f"] / 1000)
