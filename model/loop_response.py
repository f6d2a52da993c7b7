"""Small-signal loop of bedframe-pll: crossover, margin, closed-loop bandwidth, step response and the
fractional spur that the pump's nonlinearity leaves through the loop."""

import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

import mash


class LoopError(ValueError):
    pass


@dataclass
class Loop:
    icp_a: float
    kvco_hz_per_v: float
    ratio: float
    r1_ohm: float
    c1_f: float
    c2_f: float

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "ratio", "r1_ohm", "c1_f", "c2_f"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, not {value!r}")


def impedance(loop):
    """Z(s) of R1 in series with C1, C2 in shunt (V/A)."""
    total = loop.c1_f + loop.c2_f
    series = loop.r1_ohm * loop.c1_f * loop.c2_f / total
    return control.tf([loop.r1_ohm * loop.c1_f, 1], [series * total, total, 0])


def open_loop(loop):
    """L(s) = Icp Kvco Z(s) / (N s), phase in and phase out, Kvco in Hz/V so the two 2 pi cancel."""
    return loop.icp_a * loop.kvco_hz_per_v / loop.ratio * impedance(loop) * control.tf([1], [1, 0])


def _magnitude(system, hz):
    return abs(complex(system(2j * math.pi * hz)))


def crossover(loop, low=1e3, high=1e10):
    """Unity-gain frequency of the open loop (Hz) and the phase margin there (degrees)."""
    system = open_loop(loop)
    if not _magnitude(system, low) > 1 > _magnitude(system, high):
        raise LoopError("the open loop does not cross unit gain between 1 kHz and 10 GHz")
    hz = brentq(lambda f: math.log(_magnitude(system, f)), low, high, xtol=1e-6, rtol=1e-12)
    phase = math.degrees(np.angle(complex(system(2j * math.pi * hz))))
    return hz, 180.0 + phase


def closed_loop_3db(loop, low=1e3, high=1e10):
    """Frequency where |L / (1 + L)| first falls 3 dB below its low-frequency value of one (Hz)."""
    system = open_loop(loop)

    def excess(hz):
        value = complex(system(2j * math.pi * hz))
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    grid = np.logspace(math.log10(low), math.log10(high), 400)
    signs = np.sign([excess(hz) for hz in grid])
    below = np.flatnonzero(signs < 0)
    if below.size == 0 or below[0] == 0:
        raise LoopError("the closed loop has no -3 dB point between 1 kHz and 10 GHz")
    return brentq(excess, grid[below[0] - 1], grid[below[0]], xtol=1e-6, rtol=1e-12)


def error_step(loop, times):
    """Loop phase error after a unit phase step at the reference, 1 / (1 + L), at the given times (s)."""
    system = open_loop(loop)
    error = control.feedback(control.tf([1], [1]), system)
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
        raise LoopError("step response times must be rising")
    response = control.step_response(error, T=times)
    return np.asarray(response.outputs, float).ravel()


def spur_estimate(loop, offsets_s, charges_c, n_int, n_frac, ref_period_s, cycles=1 << 14, settle=1024):
    """Largest spur (dBc at the oscillator) and its offset (Hz), computed from the modulator's sequence
    without simulating the loop.

    Two terms add in power at each offset. The modulator's own quantization phase reaches the output
    through L / (1 + L). The pump adds the bent part of its charge curve: the divider edge leads or lags
    the reference by the quantization phase plus the constant that makes the mean charge zero, as a
    locked type-II loop must, and the curve less its straight line through those points is taken through
    the closed loop to the output phase.
    """
    vco_period = ref_period_s / (n_int + n_frac / mash.MODULUS)
    cycles_phase = mash.quantization_phase(n_int, n_frac, cycles + settle)[settle:]
    cycles_phase = cycles_phase - cycles_phase.mean()
    rest = bent_charge(offsets_s, charges_c, cycles_phase * vco_period, ref_period_s)

    window = _blackman_harris(rest.size)
    pump = np.abs(np.fft.rfft((rest - rest.mean()) * window)) * 2 / window.sum()
    modulator = np.abs(np.fft.rfft(cycles_phase * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(rest.size, ref_period_s)
    usable = np.flatnonzero(frequency > 4 / (rest.size * ref_period_s))
    hz = frequency[usable]
    s = 2j * math.pi * hz
    gain = np.asarray(open_loop(loop)(s), complex)
    through = 2 * math.pi * modulator[usable] * np.abs(gain / (1 + gain))
    charge_path = np.abs(np.asarray(impedance(loop)(s), complex) / ref_period_s * 2 * math.pi * loop.kvco_hz_per_v
                         / s / (1 + gain))
    amplitude = np.hypot(through, pump[usable] * charge_path)
    worst = int(np.argmax(amplitude))
    return 20 * math.log10(amplitude[worst] / 2), float(frequency[usable[worst]])


def bent_charge(offsets_s, charges_c, edges_s, ref_period_s):
    """Charge a reference cycle less the curve's straight line, at the locked edge offsets (C).

    The divider edge leads or lags the reference by the quantization phase plus the constant that makes
    the mean charge zero, as a locked type-II loop must. The curve is straight beyond its ends, as the
    model extrapolates it.
    """
    offsets_s, charges_c = np.asarray(offsets_s, float), np.asarray(charges_c, float)
    if (offsets_s.ndim != 1 or offsets_s.size < 2 or offsets_s.shape != charges_c.shape
            or not np.all(np.isfinite(offsets_s)) or not np.all(np.isfinite(charges_c))
            or np.any(np.diff(offsets_s) <= 0)):
        raise LoopError("the pump curve needs rising finite offsets with one charge each")

    def charge(offset):
        low = charges_c[0] + (offset - offsets_s[0]) * (charges_c[1] - charges_c[0]) / (offsets_s[1] - offsets_s[0])
        high = charges_c[-1] + (offset - offsets_s[-1]) * (charges_c[-1] - charges_c[-2]) / (offsets_s[-1] - offsets_s[-2])
        return np.where(offset < offsets_s[0], low, np.where(offset > offsets_s[-1], high,
                                                              np.interp(offset, offsets_s, charges_c)))

    def mean_charge(shift):
        return float(np.mean(charge(edges_s + shift)))

    span = (offsets_s[0] - ref_period_s / 4, offsets_s[-1] + ref_period_s / 4)
    if mean_charge(span[0]) * mean_charge(span[1]) > 0:
        raise LoopError("the pump curve reaches no zero mean charge within a quarter period of its ends")
    shift = brentq(mean_charge, span[0], span[1], xtol=1e-18)
    locked = edges_s + shift
    slope = np.polyfit(locked, charge(locked), 1)[0]
    return charge(locked) - slope * locked


def phase_spur(times_s, cycles, mean_hz, low_hz, high_hz):
    """Largest line of the oscillator's excess phase between low_hz and high_hz, as dBc, and its offset.

    cycles are the oscillator cycles counted at the uniformly spaced times; a straight line is taken off
    the phase first, which removes the frequency error and the start phase. A Blackman-Harris window
    keeps the leakage of the shaped noise under the lines.
    """
    times_s, cycles = np.asarray(times_s, float), np.asarray(cycles, float)
    if times_s.size < 64 or times_s.shape != cycles.shape:
        raise LoopError("the phase record is too short or uneven")
    steps = np.diff(times_s)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise LoopError("the phase record is not uniformly sampled")
    phase = 2 * math.pi * (cycles - mean_hz * (times_s - times_s[0]))
    line = np.polyfit(times_s - times_s[0], phase, 1)
    phase -= np.polyval(line, times_s - times_s[0])
    window = _blackman_harris(phase.size)
    spectrum = np.abs(np.fft.rfft(phase * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(phase.size, steps.mean())
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if not np.any(inside):
        raise LoopError("no frequency bin between the given limits")
    worst = int(np.argmax(np.where(inside, spectrum, 0)))
    return 20 * math.log10(spectrum[worst] / 2), float(frequency[worst])


def _blackman_harris(size):
    k = np.arange(size) * 2 * math.pi / (size - 1)
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)
