"""Phase noise of bedframe-pll by source, taken through the closed loop and integrated into rms jitter."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import csd

import mash
from loop_response import LoopError, bent_charge, impedance, open_loop

LOW_HZ = 10e3
HIGH_HZ = 125e6
BOLTZMANN = 1.380649e-23
SOURCES = ("oscillator", "reference", "modulator", "pump", "filter")
INPUTS = ("oscillator", "reference", "pump", "filter")
EDGES = ("divider", "buffer")
SEGMENT = 1 << 12
SETTLE = 1024


class BudgetError(ValueError):
    pass


# input checks

def _frequencies(hz):
    hz = np.asarray(hz, float)
    if hz.ndim != 1 or hz.size == 0:
        raise BudgetError("the frequencies must be a non-empty 1-D array")
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise BudgetError("every frequency must be a positive finite number")
    if np.any(np.diff(hz) <= 0):
        raise BudgetError("the frequency grid must rise")
    return hz


def _density(name, value, size):
    value = np.asarray(value, float)
    if value.ndim == 0:
        value = np.full(size, float(value))
    if value.shape != (size,):
        raise BudgetError(f"{name}: {value.size} values for {size} frequencies")
    if not np.all(np.isfinite(value)):
        raise BudgetError(f"{name}: density holds NaN or infinity")
    if np.any(value < 0):
        raise BudgetError(f"{name}: negative density")
    return value


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value > 0):
        raise BudgetError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def offsets(points_per_decade=50):
    """Log grid of offsets from 1 kHz to 1 GHz (Hz)."""
    if int(points_per_decade) != points_per_decade or points_per_decade < 1:
        raise BudgetError(f"points_per_decade must be a positive whole number, not {points_per_decade!r}")
    return np.logspace(3, 9, 6 * int(points_per_decade) + 1)


# loop transfers

def transfers(loop, hz):
    """|H(j 2 pi f)|^2 from each source's input to the output phase in rad, by source name.

    Inputs are the oscillator's and the reference's phase (rad), the divider's quantization phase (oscillator
    cycles), a current at the pump output (A) and a voltage in series with R1 (V).
    """
    hz = _frequencies(hz)
    s = 2j * math.pi * hz
    gain = np.asarray(open_loop(loop)(s), complex)
    z = np.asarray(impedance(loop)(s), complex)
    error = 1 / (1 + gain)
    vco = 2 * math.pi * loop.kvco_hz_per_v / s
    divider = loop.c1_f / (loop.c1_f + loop.c2_f + s * loop.r1_ohm * loop.c1_f * loop.c2_f)
    return {
        "oscillator": np.abs(error) ** 2,
        "reference": np.abs(loop.ratio * gain * error) ** 2,
        "modulator": np.abs(2 * math.pi * gain * error) ** 2,
        "pump": np.abs(z * vco * error) ** 2,
        "filter": np.abs(divider * vco * error) ** 2,
    }


# oscillator

def _isf(isf):
    isf = np.asarray(isf, float)
    if isf.ndim != 1 or isf.size == 0:
        raise BudgetError("the impulse sensitivity must be a 1-D array of samples over one period")
    if not np.all(np.isfinite(isf)):
        raise BudgetError("the impulse sensitivity holds NaN or infinity")
    return isf


def device_isf(drain_isf, source_isf):
    """Sensitivity of a device's channel noise, which enters the drain node and leaves the source node."""
    drain_isf, source_isf = _isf(drain_isf), _isf(source_isf)
    if drain_isf.shape != source_isf.shape:
        raise BudgetError("drain and source sensitivities need the same samples")
    return drain_isf - source_isf


def oscillator_phase_noise(hz, isf, white_a2_per_hz, flicker_corner_hz=0.0):
    """Single-sided S_phi(f) (rad^2/Hz) of the free-running oscillator from one noise current.

    isf is G(x), the phase change per injected charge times the noise's modulation (rad/C), at equally spaced
    instants of one period. The current's single-sided density is S_w (1 + f_c / f).
    """
    hz = _frequencies(hz)
    isf = _isf(isf)
    white = float(white_a2_per_hz)
    corner = float(flicker_corner_hz)
    if not (math.isfinite(white) and white >= 0):
        raise BudgetError(f"white density must be zero or more, not {white_a2_per_hz!r}")
    if not (math.isfinite(corner) and corner >= 0):
        raise BudgetError(f"flicker corner must be zero or more, not {flicker_corner_hz!r}")

    # Flicker reaches the phase only through the mean of G; every harmonic of G folds white noise down alike.
    return white * (np.mean(isf ** 2) + np.mean(isf) ** 2 * corner / hz) / (2 * math.pi * hz) ** 2


def oscillator_phase_noise_sum(hz, sources):
    """S_phi(f) of independent noise currents, each given as (isf, white_a2_per_hz, flicker_corner_hz)."""
    hz = _frequencies(hz)
    sources = list(sources)
    if not sources:
        raise BudgetError("no oscillator noise sources given")
    total = np.zeros_like(hz)
    for entry in sources:
        if len(entry) != 3:
            raise BudgetError(f"an oscillator source is (isf, white, corner), not {entry!r}")
        total += oscillator_phase_noise(hz, *entry)
    return total


def oscillator_psd(hz, white, flicker, flicker_scale=1.0):
    """Free-running single-sided S_phi(f) (rad^2/Hz) from the phase rate's white density W ((rad/s)^2/Hz)
    and flicker coefficient F ((rad/s)^2), with F taken flicker_scale times: (W + k F / f) / (2 pi f)^2."""
    single = np.ndim(hz) == 0
    hz = _frequencies(np.atleast_1d(hz))
    values = {"white density": white, "flicker coefficient": flicker, "flicker scale": flicker_scale}
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value >= 0):
            raise BudgetError(f"the oscillator's {name} must be zero or more, not {value!r}")
    psd = (white + flicker_scale * flicker / hz) / (2 * math.pi * hz) ** 2
    return psd[0] if single else psd


# other sources

def reference_floor(dbc_per_hz=-150.0):
    """S_phi (rad^2/Hz) of a reference assumed flat at the given L(f) in dBc/Hz."""
    if not math.isfinite(dbc_per_hz):
        raise BudgetError(f"reference floor must be a finite dBc/Hz, not {dbc_per_hz!r}")
    return 2 * 10 ** (dbc_per_hz / 10)


def resistor_noise(r_ohm, temp_c):
    """Thermal noise of a resistor, 4kTR (V^2/Hz)."""
    r_ohm = _positive("resistance", r_ohm)
    kelvin = float(temp_c) + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise BudgetError(f"temperature {temp_c!r} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin * r_ohm


# modulator

def _bent_charge(offsets_s, charges_c, edges_s, ref_period_s):
    try:
        return bent_charge(offsets_s, charges_c, edges_s, ref_period_s)
    except LoopError as error:
        raise BudgetError(str(error)) from None


def _straight_off(sequence):
    index = np.arange(sequence.size)
    return sequence - np.polyval(np.polyfit(index, sequence, 1), index)


def sequence_psd(parts, ref_period_s, hz):
    """Single-sided PSD on hz of a sum of sequences at the reference rate, each through its own gain.

    parts holds (sequence, gain), the gain a complex array on hz. Cross terms are kept, so parts drawn from
    one sequence add coherently.
    """
    hz = _frequencies(hz)
    ref_hz = 1 / _positive("reference period", ref_period_s)
    parts = [(np.asarray(sequence, float), np.asarray(gain, complex)) for sequence, gain in parts]
    if not parts:
        raise BudgetError("no sequences given")
    for sequence, gain in parts:
        if sequence.ndim != 1 or sequence.size < 8 * SEGMENT or sequence.size != parts[0][0].size:
            raise BudgetError(f"sequences of one length and at least {8 * SEGMENT} cycles are needed")
        if not np.all(np.isfinite(sequence)):
            raise BudgetError("a sequence holds NaN or infinity")
        if gain.shape != hz.shape or not np.all(np.isfinite(gain)):
            raise BudgetError("each gain needs one finite value a frequency")

    # The line comes off the whole record, not each segment. A segment of a noise-shaped sequence has a
    # mean and slope of order 1/SEGMENT, and taking them off leaks through the window: a linear detrend
    # a segment raised the bins near 120 kHz by four decades.
    records = [_straight_off(sequence) for sequence, _ in parts]
    options = dict(fs=ref_hz, window="hann", nperseg=SEGMENT, detrend=False, scaling="density",
                   return_onesided=True)

    # The pump's narrow pulses sample the phase, so above fref / 2 the sequence's spectrum repeats mirrored.
    # The DC bin is left out. The first bin holds the power below it, smeared by the window, and is held
    # flat down to zero, which overstates the shaped noise there but keeps its share of the integral.
    folded = np.abs(hz - ref_hz * np.round(hz / ref_hz))

    # |sum g_i X_i|^2 = sum over i, j of g_i conj(g_j) conj(X_j) X_i, and csd(x_j, x_i) is conj(X_j) X_i
    total = np.zeros(hz.size)
    for i, (_, first_gain) in enumerate(parts):
        for j, (_, second_gain) in enumerate(parts):
            frequency, spectrum = csd(records[j], records[i], **options)

            # scipy leaves the Nyquist bin single, which would halve the density right at fref / 2
            spectrum[-1] *= 2
            spectrum = (np.interp(folded, frequency[1:], spectrum[1:].real)
                        + 1j * np.interp(folded, frequency[1:], spectrum[1:].imag))
            total += np.real(first_gain * np.conj(second_gain) * spectrum)
    return np.maximum(total, 0.0)


def modulator_psd(loop, n_int, n_frac, ref_period_s, hz, pump_curve=None, cycles=1 << 16):
    """Single-sided output S_phi(f) (rad^2/Hz) of the modulator's quantization phase.

    The phase is the sequence of mash.quantization_phase, taken through 2 pi L / (1 + L). With a pump curve
    (offsets_s, charges_c) the curve's bent part at the locked edges is charge into the filter once a
    reference cycle and adds coherently. L takes the pump's gain from loop.icp_a, not from the curve.
    """
    hz = _frequencies(hz)
    ref_period_s = _positive("reference period", ref_period_s)
    if int(cycles) != cycles or cycles < 8 * SEGMENT:
        raise BudgetError(f"at least {8 * SEGMENT} cycles are needed for the Welch average, not {cycles!r}")
    n_int, n_frac = mash.check_channel(n_int, n_frac)
    phase = mash.quantization_phase(n_int, n_frac, int(cycles) + SETTLE)[SETTLE:]

    # through the loop
    s = 2j * math.pi * hz
    gain = np.asarray(open_loop(loop)(s), complex)
    parts = [(phase, 2 * math.pi * gain / (1 + gain))]
    if pump_curve is not None:
        if len(pump_curve) != 2:
            raise BudgetError("the pump curve is (offsets_s, charges_c)")
        vco_period = ref_period_s / (n_int + n_frac / mash.MODULUS)
        bent = _bent_charge(*pump_curve, (phase - phase.mean()) * vco_period, ref_period_s)
        charge_path = (np.asarray(impedance(loop)(s), complex) / ref_period_s * 2 * math.pi * loop.kvco_hz_per_v
                       / s / (1 + gain))
        parts.append((bent, charge_path))
    return sequence_psd(parts, ref_period_s, hz)


# divider and buffer edges

def _edge(name, value):
    try:
        variance, flicker = (float(part) for part in value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name}: an edge's noise is (white variance s^2, flicker coefficient s^2), "
                          f"not {value!r}") from None
    if not (math.isfinite(variance) and variance >= 0 and math.isfinite(flicker) and flicker >= 0):
        raise BudgetError(f"{name}: the edge's variance {variance!r} and flicker {flicker!r} must be zero or more")
    return variance, flicker


def edge_psd(loop, ref_period_s, ratio, hz, edges):
    """Output S_phi(f) (rad^2/Hz) of the divider's and the buffer's edge noise, by name.

    Each edge is (sigma^2, F): white timing jitter of variance sigma^2 an edge and a slow part whose
    single-sided density is F / f (s^2/Hz). The divider's output edge enters where the reference does, once
    a reference cycle. The buffer's clock is the IP's output and the divider's input. Its white jitter
    reaches the output directly at every carrier edge, while the loop sees only the one edge in N that ends
    a divider cycle and takes it off that edge alone, so the output sees |1 - T|^2 + (N - 1) |T|^2 of it,
    T = G / (1 + G). Its slow part moves every edge alike, so the loop takes it off as it does the
    oscillator's phase.
    """
    hz = _frequencies(hz)
    ref_period_s = _positive("reference period", ref_period_s)
    ratio = _positive("ratio", float(ratio))
    unknown = sorted(set(edges) - set(EDGES))
    missing = [name for name in EDGES if name not in edges]
    if unknown or missing:
        raise BudgetError(f"edges unknown: {unknown}, missing: {missing}")
    divider, buffer = _edge("divider", edges["divider"]), _edge("buffer", edges["buffer"])
    ref_hz, carrier = 1 / ref_period_s, ratio / ref_period_s
    gain = np.asarray(open_loop(loop)(2j * math.pi * hz), complex)
    tracked = np.abs(gain / (1 + gain)) ** 2
    error = np.abs(1 / (1 + gain)) ** 2
    return {
        "divider": (2 * math.pi * ref_hz) ** 2 * (2 * divider[0] / ref_hz + divider[1] / hz) * ratio ** 2 * tracked,
        "buffer": (2 * math.pi * carrier) ** 2 * (2 * buffer[0] / carrier * (error + (ratio - 1) * tracked)
                                                  + buffer[1] / hz * error),
    }


# integration

def jitter_s(hz, psd_rad2_per_hz, f_out_hz, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter (s) of a single-sided phase PSD integrated from low to high."""
    hz = _frequencies(hz)
    psd = _density("phase noise", psd_rad2_per_hz, hz.size)
    f_out_hz = _positive("output frequency", f_out_hz)
    if not (0 < low < high):
        raise BudgetError(f"integration limits {low!r} to {high!r} do not make a band")
    if hz[0] > low or hz[-1] < high:
        raise BudgetError(f"the grid {hz[0]:.4g} to {hz[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")

    inside = (hz > low) & (hz < high)
    edges = np.interp(np.log([low, high]), np.log(hz), psd)
    grid = np.concatenate(([low], hz[inside], [high]))
    values = np.concatenate(([edges[0]], psd[inside], [edges[1]]))
    return math.sqrt(np.trapezoid(values, grid)) / (2 * math.pi * f_out_hz)


# budget

@dataclass
class Budget:
    hz: np.ndarray
    output: dict
    jitter_s: dict
    total_psd: np.ndarray
    total_jitter_s: float
    f_out_hz: float


def budget(loop, ref_period_s, ratio, sources, hz=None, pump_curve=None, cycles=1 << 16, edges=None):
    """Output phase noise and jitter by source and in total at one channel.

    sources holds the single-sided density of each source at its own input on hz: "oscillator" and
    "reference" in rad^2/Hz, "pump" in A^2/Hz, "filter" in V^2/Hz. The modulator's share comes from the
    channel's sequence. edges, when given, holds the divider's and the buffer's edge noise as edge_psd
    takes it. The loop must be the one trimmed at this channel's ratio.
    """
    hz = offsets() if hz is None else _frequencies(hz)
    ref_period_s = _positive("reference period", ref_period_s)
    unknown = sorted(set(sources) - set(INPUTS))
    missing = [name for name in INPUTS if name not in sources]
    if unknown or missing:
        raise BudgetError(f"sources unknown: {unknown}, missing: {missing}")

    # The trim holds Icp Kvco / N, so a loop built at another ratio would carry the wrong crossover.
    n_int, n_frac = mash.channel(ratio)
    exact = n_int + n_frac / mash.MODULUS
    if abs(loop.ratio / exact - 1) > 1e-6:
        raise BudgetError(f"the loop is at N = {loop.ratio:.6g}, the channel at {exact:.6g}")
    f_out_hz = exact / ref_period_s
    gains = transfers(loop, hz)
    output = {name: _density(name, sources[name], hz.size) * gains[name] for name in INPUTS}
    output["modulator"] = modulator_psd(loop, n_int, n_frac, ref_period_s, hz, pump_curve, cycles)
    output = {name: output[name] for name in SOURCES}
    if edges is not None:
        output.update(edge_psd(loop, ref_period_s, exact, hz, edges))

    jitter = {name: jitter_s(hz, output[name], f_out_hz) for name in output}
    total_psd = sum(output.values())
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return Budget(hz, output, jitter, total_psd, total, f_out_hz)


def flicker_sensitivity(loop, ref_period_s, ratio, sources, white, flicker, scale, hz=None, pump_curve=None,
                        cycles=1 << 16, edges=None):
    """budget() with the oscillator's density rebuilt from its white density and its flicker coefficient
    taken `scale` times (oscillator_psd). The other sources are as given."""
    hz = offsets() if hz is None else _frequencies(hz)
    scaled = dict(sources, oscillator=oscillator_psd(hz, white, flicker, scale))
    return budget(loop, ref_period_s, ratio, scaled, hz, pump_curve, cycles, edges)
