import math
import re

import numpy as np
import pytest

import edge_noise
import noise_budget as nb
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
PERIOD = 312.5e-12


def near(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0)


# kicks

def pulses(source):
    """(times, currents) of a kick source's PWL, and its two nodes."""
    words = re.match(r"Ikick (\S+) (\S+) PWL\((.*)\)$", source)
    values = np.array(words[3].split(), float)
    return words[1], words[2], values[0::2], values[1::2]


def test_each_kick_injects_its_charge_into_the_node():
    charges = np.array([3e-18, 0.0, -1.5e-18])
    plus, minus, times, currents = pulses(edge_noise.kick_source("xdiv.mod0", charges, np.array([1e-9, 2e-9, 3e-9])))
    # current flows from the first node through the source into the second
    assert (plus, minus) == ("0", "xdiv.mod0")
    for charge, centre in zip(charges, (1e-9, 2e-9, 3e-9)):
        inside = np.abs(times - centre) <= edge_noise.KICK_WIDTH
        assert np.trapezoid(currents[inside], times[inside]) == near(charge, rel=1e-6) if charge else \
            np.all(currents[inside] == 0)


def test_a_later_edge_gives_a_positive_delay_per_charge():
    free = 1e-9 + PERIOD * np.arange(6)
    kicked = free + np.array([0, 20e-15, 0, -10e-15, 0, 0])
    moves = edge_noise.shifts(free, free, kicked, kicked, free[[1, 3]], PERIOD)
    assert moves == pytest.approx([20e-15, -10e-15], abs=1e-18)
    sensitivity = edge_noise.Sensitivity("fdiv", 2e-18, np.array([-2e-12, 0.0]), moves)
    assert sensitivity.values == pytest.approx([1e4, -5e3])
    # twice the charge for the same moves is half the sensitivity
    assert edge_noise.Sensitivity("fdiv", 4e-18, sensitivity.taus, moves).values == pytest.approx([5e3, -2.5e3])


def test_edges_are_timed_from_their_origin():
    time = np.linspace(0, 1e-9, 10001)
    clock = (np.sin(2 * math.pi * time / 250e-12) > 0) * 0.7
    late = np.roll(clock, 250)
    edges, timed = edge_noise.edge_times(time, {"clk": clock, "fdiv": late}, edge_noise.DIVIDER, 0.7)
    assert timed == pytest.approx(np.full(edges.size, 25e-12), abs=1e-13)


def test_a_missing_edge_raises():
    free = 1e-9 + PERIOD * np.arange(6)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.shifts(free, free, free[:2], free[:2], free[[4]], PERIOD)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.shifts(free, free, np.array([]), np.array([]), free[[1]], PERIOD)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.Sensitivity("fdiv", 0.0, np.zeros(1), np.zeros(1)).values


def test_the_half_charge_agrees_only_when_it_moves_half_as_far():
    taus = np.linspace(-20e-12, 0, 6)
    full = edge_noise.Sensitivity("zp", 2e-18, taus, 1e-14 * np.sin(np.linspace(0, 3, 6)))
    half = edge_noise.Sensitivity("zp", 1e-18, taus[::2], full.moves[::2] / 2)
    assert edge_noise.agreement(full, half) == pytest.approx(0, abs=1e-12)
    twice = edge_noise.Sensitivity("zp", 1e-18, taus[::2], full.moves[::2])
    assert edge_noise.agreement(full, twice) > 0.5


# noise at the instants

def test_a_triangle_of_white_density_gives_its_area_over_two():
    taus = np.linspace(-20e-12, 0, 21)
    density = 4e-15 * (1 - np.abs(taus + 10e-12) / 10e-12)
    assert edge_noise.edge_variance(taus, density) == near(4e-15 * 20e-12 / 2 / 2)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.edge_variance(taus[::-1], density)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.edge_variance(taus, -density)


def test_sources_add_in_variance_and_flicker_in_amplitude():
    taus = np.array([0.0, 10e-12])
    hz = np.array(edge_noise.FLICKER_HZ[:1] + (1e5,) + edge_noise.FLICKER_HZ[1:])
    flicker = lambda coefficient: coefficient / hz + 1e-20
    runs = [({"n.xbuf.a": np.array([2e-15]), "n.xbuf.b": np.array([1e-15])},
             {"n.xbuf.a": flicker(4e-12), "n.xbuf.b": flicker(1e-12)})] * 2
    result = edge_noise.combine("buffer", taus, runs)
    assert result.variance == near(3e-15 / 2 * 10e-12)
    assert result.sources["n.xbuf.a"] == near(2e-15 / 2 * 10e-12)
    assert result.flicker == near((2e-6 * 10e-12) ** 2 + (1e-6 * 10e-12) ** 2, rel=1e-6)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.combine("buffer", taus, [runs[0], (runs[0][0], {"n.xbuf.a": flicker(4e-12)})])


def test_a_garbled_or_missing_noise_record_raises(tmp_path):
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.read_raw(CASES / "edge_noise_garbled_raw.txt")
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.read_raw(tmp_path / "absent.raw")
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.block_densities({"onoise_spectrum": [1.0], "onoise_n.xvco.n1": [1.0]}, "xbuf.")


def test_only_the_blocks_own_sources_are_counted():
    vectors = {"onoise_spectrum": [3.0], "onoise_n.xbuf.nmpn": [1.0], "onoise_n.xbuf.nmpn_thermal": [1.0],
               "onoise_n.xdiv.xcell1.nmod_bc": [2.0]}
    assert list(edge_noise.block_densities(vectors, "xbuf.")) == ["n.xbuf.nmpn"]


def test_the_drive_takes_one_settled_period_from_a_rising_crossing():
    time = np.linspace(0, 3e-9, 30001)
    positive = 0.3 + 0.25 * np.sin(2 * math.pi * time / PERIOD + 0.4)
    negative = 0.3 - 0.25 * np.sin(2 * math.pi * time / PERIOD + 0.4)
    drive = edge_noise.drive_from_record(time, positive, negative)
    assert drive.period == near(PERIOD, rel=1e-5)
    assert drive.positive[0] == pytest.approx(0.3, abs=2e-3)
    assert drive.positive[edge_noise.DRIVE_POINTS // 4] == pytest.approx(0.55, abs=2e-3)
    drifting = 0.3 + 0.25 * np.sin(2 * math.pi * time / PERIOD * (1 + 3 * time / 1e-9))
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.drive_from_record(time, drifting, 0.6 - drifting)


# the edges through the loop

class FirstOrder:
    """G = 2 pi fc / s in place of the loop's own gain."""

    def __init__(self, crossover):
        self.crossover = crossover

    def __call__(self, loop):
        return lambda s: 2 * math.pi * self.crossover / s


def band_integral(crossover, low=nb.LOW_HZ, high=nb.HIGH_HZ):
    """Integral of |G / (1 + G)|^2 over the band for G = 2 pi fc / s."""
    return crossover * (math.atan(high / crossover) - math.atan(low / crossover))


@pytest.fixture
def first_order(monkeypatch):
    loop = FirstOrder(5e6)
    monkeypatch.setattr(nb, "open_loop", loop)
    return loop.crossover


RATIO = 12.8


def edge_jitter(hz, edges):
    import loop_response as lr
    loop = lr.Loop(icp_a=40e-6, kvco_hz_per_v=3e9, ratio=RATIO, r1_ohm=5800, c1_f=11.6e-12, c2_f=1.16e-12)
    psd = nb.edge_psd(loop, 4e-9, RATIO, hz, edges)
    return {name: nb.jitter_s(hz, value, RATIO / 4e-9) for name, value in psd.items()}


def test_white_edge_jitter_through_a_first_order_loop(first_order):
    hz = nb.offsets(200)
    sigma = 100e-15
    ref_hz, carrier = 250e6, RATIO * 250e6
    found = edge_jitter(hz, {"divider": (sigma ** 2, 0.0), "buffer": (sigma ** 2, 0.0)})
    band = nb.HIGH_HZ - nb.LOW_HZ
    tracked = band_integral(first_order)
    assert found["divider"] == near(math.sqrt(2 * sigma ** 2 / ref_hz * tracked), rel=2e-3)
    assert found["buffer"] == near(math.sqrt(2 * sigma ** 2 / carrier * (band + (RATIO - 2) * tracked)), rel=2e-3)


def test_slow_buffer_noise_is_taken_off_in_band(first_order):
    hz = nb.offsets(200)
    coefficient = 1e-30
    found = edge_jitter(hz, {"divider": (0.0, 0.0), "buffer": (0.0, coefficient)})
    expected = coefficient / 2 * math.log((nb.HIGH_HZ ** 2 + first_order ** 2) / (nb.LOW_HZ ** 2 + first_order ** 2))
    assert found["buffer"] == near(math.sqrt(expected), rel=2e-3)
    assert found["divider"] == 0


def test_edge_noise_missing_or_garbled_raises():
    hz = nb.offsets()
    with pytest.raises(nb.BudgetError):
        edge_jitter(hz, {"divider": (1e-26, 0.0)})
    with pytest.raises(nb.BudgetError):
        edge_jitter(hz, {"divider": (1e-26, 0.0), "buffer": (-1e-26, 0.0)})
    with pytest.raises(nb.BudgetError):
        edge_jitter(hz, {"divider": "1e-26", "buffer": (1e-26, 0.0)})
    with pytest.raises(nb.BudgetError):
        edge_jitter(hz, {"divider": (1e-26, 0.0), "buffer": (1e-26, math.nan)})


def test_the_budget_carries_the_edges_as_their_own_sources():
    import loop_response as lr
    loop = lr.Loop(icp_a=40e-6, kvco_hz_per_v=3e9, ratio=RATIO, r1_ohm=5800, c1_f=11.6e-12, c2_f=1.16e-12)
    hz = nb.offsets()
    sources = {"oscillator": 0.0, "reference": 0.0, "pump": 0.0, "filter": 0.0}
    edges = {"divider": (1e-26, 0.0), "buffer": (1e-26, 0.0)}
    result = nb.budget(loop, 4e-9, RATIO, sources, hz, edges=edges)
    alone = edge_jitter(hz, edges)
    assert result.jitter_s["divider"] == near(alone["divider"])
    assert result.jitter_s["buffer"] == near(alone["buffer"])
    assert result.total_jitter_s ** 2 == near(sum(value ** 2 for value in result.jitter_s.values()))
    assert "divider" not in nb.budget(loop, 4e-9, RATIO, sources, hz).jitter_s
