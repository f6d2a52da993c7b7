#!/usr/bin/env python3
"""Noise bench: the oscillator's impulse sensitivity and device noise, and the jitter through the loop."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import edge_noise
import frozen
import spicerun
import waves
from frozen import INNER, PAIRS, shares, weighted_lines

# kicks
# A charge kick's phase move is read from the zero crossings once the swing and the pair's gate bias have
# recovered. The gates gp and qp are AC coupled through about 1 ns, so a kick's phase keeps moving for
# 2 ns after it.
KICKS = 30
# Steps a cycle of the kick runs, at the frequency asked for. Against 375 a cycle (0.833 ps at 3.2 GHz),
# with each run then taken less a run without charge, 200 read the rms of the moves within 0.1% at outp
# and gp, 1.1% low at qp and 2.9% low at xp, their means within 1.4% of the rms, and the oscillator's
# share of the jitter at 12.8 1.7% low (3.686 against 3.751 ps, 8.953 against 8.980 ps in all), for 35%
# less CPU time in the kick runs (tt, band 6, vctl 0.393 V, doc/runs/noise_kick_step_check.txt). The two
# kick sizes agreed within 0.03% and no move reached 0.41% of a period. The moves that read up to 20% high
# at 1.25 ps (doc/failures/noise-kick-step.md) came from an earlier form of these runs.
STEPS_PER_CYCLE = 200
# The period still drifts by 0.02% between 4 and 6 ns, which the fit through the crossings would take
# for kick moves, so the kicks start at 12 ns.
SETTLE = 12e-9
SPACING = 3e-9
RECOVERY = 2.25e-9
KICK_WIDTH = 2e-12
# Each node's charge moves the phase by under 0.5% of a period at tt, 3.2 GHz. The AC-coupled gates take
# the least, because their 1 ns recovery turns a small charge into a large move.
KICK_CHARGE = {"outp": 0.4e-15, "xp": 0.3e-15, "gp": 0.1e-15, "qp": 0.25e-15}
CHECK_NODE = "gp"
# The half charge runs at every third kick phase, ten kicks in a run 40% as long, and its moves are held
# against the full charge's at the phases where it lands.
CHECK_STRIDE = 3
MOVE_LIMIT = 0.01
AGREE_LIMIT = 0.05

# device noise
# Flicker is read between the two low frequencies, and white at the oscillation frequency, where the
# noise that the harmonics of the sensitivity bring down to the carrier is seen through the bias chain.
FLICKER_HZ = (1e4, 1e6)
INSTANTS = 30
NEEDED = ("vco", "cml2cmos", "bias", "lpf", "div23", "BUFx2_ASAP7_75t_L")


class BenchError(RuntimeError):
    pass


def net(node):
    return node if node in ("outp", "outn") else f"xvco.{node}"


def netlist_text():
    return spicerun.netlist_holding(NEEDED)


def band_lines(band, vdd):
    return [f"Vb{bit} b{bit} 0 {vdd * (band >> bit & 1):g}" for bit in range(5)]


def oscillator_lines(band, vdd):
    """The oscillator fed from bias as pll_core feeds it, with its output buffer."""
    return [
        "Vvco vdd_vco 0 {vdd}", "Vbuf vdd_buf 0 {vdd}", "Vbias vdd_bias 0 {vdd}", "Iref vdd_bias iref 10u",
        *band_lines(band, vdd),
        "Xbias iref ivco icp ivset vdd_bias 0 bias",
        "Npump icp icp spump 0 nmos_lvt l=20n nfin=512", "Rpump spump 0 {10k*rfac}",
        "Nvset ivset ivset svset 0 nmos_lvt l=20n nfin=8", "Rvset svset 0 {5k*rfac}",
        "Xvco vctl b0 b1 b2 b3 b4 outp outn ivco vdd_vco 0 vco",
        "Xbuf outp outn clk vdd_buf 0 cml2cmos",
        *[f"Cw_{name} {name} 0 {{cwire}}" for name in ("iref", "ivco", "icp", "ivset", "vctl", "outp", "outn", "clk")],
    ]


# kick runs

def kick_times(frequency, stride=1):
    """Kick k lands k * stride / KICKS of a period later in the cycle than kick 0, over one cycle."""
    period = 1 / frequency
    spacing = round(SPACING / period) * period + stride * period / KICKS
    return SETTLE + np.arange(KICKS // stride) * spacing


def kick_signs(count):
    """Kicks alternate in sign. At gp each kick of one sign moves the phase by nearly 1% of a period the
    same way, so thirty of them drifted 9% of a period against the schedule and left the last tenth of
    the cycle unsampled."""
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def kick_source(node, charge, times):
    points = ["0 0"]
    for time, sign in zip(times, kick_signs(len(times))):
        peak = 2 * charge * sign / KICK_WIDTH
        points.append(f"{time:.7e} 0 {time + KICK_WIDTH / 2:.7e} {peak:.6g} {time + KICK_WIDTH:.7e} 0")
    return f"Ikick_{node} 0 {net(node)} PWL({' '.join(points)})"


def kick_deck(band, vctl, node, charge, times, output, step):
    vdd = spicerun.corner_param("vdd")
    stop = times[-1] + SPACING
    probes = ["v(outp)", "v(outn)", "i(Vvco)"] + [f"v({net(name)})" for name in INNER]
    return "\n".join([
        f"* noise bench, kicks at {node}, band {band}, vctl {vctl:.4f} V",
        spicerun.header_lines().rstrip(),
        spicerun.option_line("kicks"),
        *oscillator_lines(band, vdd),
        f"Vctl vctl 0 {vctl:.6g}",
        # The divider's supply ramps up, as in the vco bench, because its keepers give it no single state at DC.
        "Vload vdd_load 0 PWL(0 0 100p {vdd})",
        "Xdiv clk div1 0 mod0 0 vdd_load 0 div23",
        "Xclkload 0 vdd_load clk clkbuf BUFx2_ASAP7_75t_L",
        "Istart 0 outp PULSE(0 200u 20p 5p 5p 20p 1)",
        kick_source(node, charge, times),
        f".save {' '.join(probes)}",
        ".control",
        f"tran {step:g} {stop:.6e} 0 {step:g}",
        f"wrdata {output} {' '.join(probes)}",
        ".endc",
        ".end",
    ]) + "\n"


@dataclass
class Kicks:
    node: str
    charge: float
    period: float
    phases: np.ndarray
    shifts: np.ndarray
    residual: float

    @property
    def sensitivity(self):
        """Phase change per injected charge (rad/C) at each kick's phase."""
        return -2 * math.pi * self.shifts / (self.period * self.charge * kick_signs(self.shifts.size))

    def on_grid(self, count=KICKS):
        return self.at(np.arange(count) / count)

    def at(self, phases):
        """Sensitivity at phases of the cycle, interpolated between the kicks around the cycle."""
        order = np.argsort(self.phases)
        return np.interp(phases, self.phases[order], self.sensitivity[order], period=1.0)


def agreement(full, check):
    """How far the rms of the check run's sensitivity lies from the full run's at the same phases."""
    reference = np.sqrt(np.mean(full.at(check.phases) ** 2))
    if not reference > 0:
        raise BenchError(f"the full charge at {full.node} moved nothing")
    return abs(float(np.sqrt(np.mean(check.sensitivity ** 2)) / reference) - 1)


def kick_shifts(crossings, times, recovery=RECOVERY):
    """Phase period, the phase of each kick in the cycle and the time shift it leaves on the zero crossings.

    One least-squares line with a slow quadratic drift runs through every crossing that is not inside a
    kick's recovery, and each kick adds a step to all the crossings after its recovery.
    """
    crossings, times = np.asarray(crossings, float), np.asarray(times, float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise BenchError("kick times must rise")
    start = times[0] - (times[1] - times[0])
    crossings = crossings[crossings > start]
    if crossings.size < 8:
        raise BenchError("too few zero crossings around the kicks; the oscillator may not run")
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.2 * np.median(periods):
        raise BenchError("a crossing is missing or doubled: the periods spread by over 20%")
    index = np.arange(crossings.size, dtype=float)
    recovering = np.zeros(crossings.size, bool)
    for time in times:
        recovering |= (crossings > time) & (crossings < time + recovery)
    steps = (crossings[:, None] > times[None, :] + recovery).astype(float)
    counts = steps[~recovering].sum(axis=0)
    if np.any(counts == 0) or np.any(counts == (~recovering).sum()):
        raise BenchError("a kick has no settled crossing on one side")
    scale = index[-1]
    design = np.column_stack([np.ones_like(index), index / scale, (index / scale) ** 2, steps])
    solution, *_ = np.linalg.lstsq(design[~recovering], crossings[~recovering], rcond=None)
    residual = crossings[~recovering] - design[~recovering] @ solution
    period = solution[1] / scale
    shifts = solution[3:]

    # phase of each kick against the crossings it would have had
    phases = np.empty(times.size)
    for kick, time in enumerate(times):
        before = design[:, :3] @ solution[:3] + steps[:, :kick] @ shifts[:kick]
        last = np.flatnonzero(before <= time + KICK_WIDTH / 2)
        if last.size == 0:
            raise BenchError("a kick comes before the first crossing")
        phases[kick] = ((time + KICK_WIDTH / 2 - before[last[-1]]) / period) % 1.0
    return period, phases, shifts, float(np.sqrt(np.mean(residual ** 2)))


def free_frequency(band, vctl, guess, folder, label, step):
    """The oscillator's frequency just before the kicks would start, from a run without kicks at the kick
    runs' step. Spread over ten periods, the 0.25% that a table read at 2 ps differs by would move each
    kick by about a thirtieth of a period and undo the schedule."""
    name = f"{label}free"
    time, values = kick_record(band, vctl, "gp", 0.0, np.array([SETTLE - SPACING]), folder, name, step)
    frequency = waves.differential_frequency(time, values[:, 0], values[:, 1], settle=SETTLE - 2e-9)
    if abs(frequency / guess - 1) > 0.05:
        raise BenchError(f"the oscillator runs at {frequency / 1e9:.4f} GHz, over 5% off {guess / 1e9:.4f} GHz")
    return frequency


def kick_record(band, vctl, node, charge, times, folder, name, step):
    """Time and the kick run's probes, in kick_deck's order."""
    spicerun.run_deck(kick_deck(band, vctl, node, charge, times, f"{name}.dat", step), name, folder, minutes=30)
    return spicerun.read_wrdata(Path(folder) / f"{name}.dat", 3 + len(INNER))


def run_kicks(band, vctl, frequency, node, charge, folder, label, step, stride=1):
    times = kick_times(frequency, stride)
    name = f"{label}kicks_{node}_{charge * 1e18:.0f}e-18"
    time, values = kick_record(band, vctl, node, charge, times, folder, name, step)
    crossings = waves.crossings(time, values[:, 0] - values[:, 1], 0.0)
    period, phases, shifts, residual = kick_shifts(crossings, times)
    return Kicks(node, charge, period, phases, shifts, residual), (time, values, crossings, times)


# device noise at instants of the cycle

def held_voltages(record, period, count=KICKS):
    """Each held node's voltage at `count` instants of the last whole period before the first kick,
    the first instant at a rising zero crossing of outp - outn."""
    time, values, crossings, times = record
    before = crossings[crossings < times[0] - period]
    if before.size == 0:
        raise BenchError("no settled period before the first kick")
    instants = before[-1] + np.arange(count) / count * period
    columns = {"outp": 0, "outn": 1, **{name: 3 + index for index, name in enumerate(INNER)}}
    return {name: np.interp(instants, time, values[:, column]) for name, column in columns.items()}


@dataclass
class Device:
    name: str
    drain: str
    source: str


def subckt_devices(text, cell, instance, ports):
    """Transistors of a subcircuit with their drain and source as top-level nets."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    pins = dict(zip(body[1].split(), ports))

    def top(node):
        return pins.get(node, f"{instance}.{node}")

    devices = []
    for line in body[2].splitlines():
        words = line.split()
        if words and words[0][0].lower() == "n" and len(words) >= 5:
            devices.append(Device(f"n.{instance}.{words[0]}".lower(), top(words[1]), top(words[3])))
    return devices


def signed_devices(text):
    devices = subckt_devices(text, "vco", "xvco", "vctl b0 b1 b2 b3 b4 outp outn ivco vdd_vco 0".split())
    devices += subckt_devices(text, "bias", "xbias", "iref ivco icp ivset vdd_bias 0".split())
    devices += subckt_devices(text, "cml2cmos", "xbuf", "outp outn clk vdd_buf 0".split())
    return devices


def noise_deck(band, vctl, frequency, held, weights, devices, raw_low, raw_high):
    """The oscillator frozen at one instant: the held nodes sit at their voltages and their noise currents
    go to ground through a 1 F capacitor and a 0 V source, weighted by the sensitivity into the phase
    rate v(rate)."""
    vdd = spicerun.corner_param("vdd")
    lines = [f"* noise bench, band {band}, vctl {vctl:.4f} V, one instant of the cycle",
             spicerun.header_lines().rstrip(), spicerun.option_line("frozen"), *oscillator_lines(band, vdd),
             f"Vctl vctl 0 dc {vctl:.6g} ac 1",
             "Xclkload 0 vdd_buf clk clkbuf BUFx2_ASAP7_75t_L"]
    lines += weighted_lines({net(node): volts for node, volts in held.items()},
                            {net(node): weights[node] for node in held})
    # Each AC run solves the operating point again, so the gains come from a unit current into each node
    # that a device's drain or source touches, not from one run a device (device_gains).
    nodes = gain_nodes(devices)
    for index, node in enumerate(nodes):
        lines.append(f"Iac{index} 0 {node} dc 0 ac 0")
    control = [".control", "set sqrnoise", "set filetype=ascii", "op",
               f"noise v(rate) Vctl dec 1 {FLICKER_HZ[0]:g} {FLICKER_HZ[1]:g} 1", "setplot noise1", f"write {raw_low}",
               f"noise v(rate) Vctl lin 2 {frequency:.6e} {frequency * 1.001:.6e} 1", "setplot noise3",
               f"write {raw_high}",
               "alter Vctl acmag=0"]
    for index in range(len(nodes)):
        control += [f"alter Iac{index} acmag=1", f"ac lin 1 {FLICKER_HZ[0]:g} {FLICKER_HZ[0]:g}",
                    f"print real(v(rate))", f"alter Iac{index} acmag=0", "destroy"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def gain_nodes(devices):
    """Every node other than ground that a device's drain or source touches, in the order first met."""
    nodes = []
    for device in devices:
        for node in (device.drain, device.source):
            if node != "0" and node not in nodes:
                nodes.append(node)
    return nodes


def device_gains(devices, values):
    """Each device's signed gain into the phase rate, for a current from its drain to its source, from
    `values`, the answers to a unit current into each of gain_nodes(devices) in turn. By superposition
    that current's answer is its source node's less its drain node's, and ground answers nothing."""
    nodes = gain_nodes(devices)
    if len(values) != len(nodes):
        raise BenchError(f"{len(values)} node gains for {len(nodes)} nodes")
    answer = dict(zip(nodes, map(float, values)), **{"0": 0.0})
    return {device.name: answer[device.source] - answer[device.drain] for device in devices}


def read_raw(path):
    try:
        return frozen.read_raw(path)
    except frozen.RawError as failure:
        raise BenchError(str(failure)) from None


@dataclass
class Instant:
    low: dict
    high: dict
    signs: dict


def run_instant(band, vctl, frequency, held, weights, devices, folder, name):
    deck = noise_deck(band, vctl, frequency, held, weights, devices, f"{name}_low.raw", f"{name}_high.raw")
    log = spicerun.run_deck(deck, name, folder, minutes=10)
    values = [float(value) for value in re.findall(r"^real\(v\(rate\)\)\s*=\s*(\S+)", log, re.M)]
    try:
        gains = device_gains(devices, values)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    low, high = read_raw(Path(folder) / f"{name}_low.raw"), read_raw(Path(folder) / f"{name}_high.raw")
    return Instant(low, high, gains)


@dataclass
class OscillatorNoise:
    band: int
    vctl: float
    frequency: float
    power: float
    sensitivity: dict
    white: dict = field(default_factory=dict)
    flicker: dict = field(default_factory=dict)
    agreement: float = float("nan")
    largest_move: float = float("nan")
    residual: float = float("nan")

    def phase_noise(self, hz):
        """Free-running single-sided phase noise S_phi (rad^2/Hz)."""
        import noise_budget
        return noise_budget.oscillator_psd(hz, sum(self.white.values()), sum(self.flicker.values()))

    def dbc(self, hz):
        return 10 * math.log10(float(self.phase_noise(hz)) / 2)

    def figure_of_merit(self, hz=1e6):
        return self.dbc(hz) - 20 * math.log10(self.frequency / hz) + 10 * math.log10(self.power / 1e-3)


def contributions(instants, devices):
    """White and flicker density of the phase rate, (rad/s)^2/Hz and (rad/s)^2, for each noise source,
    averaged over the cycle. Flicker keeps the sign of each device's gain into the phase, because only its
    mean over the cycle reaches the carrier; a source without a signed gain takes the bound with its
    magnitude."""
    vectors = {name[len("onoise_"):] for instant in instants for name in instant.low
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    # a source's parts (thermal, flicker, gate) are listed after its total as NAME_part
    names = sorted(name for name in vectors if not any(name.startswith(other + "_") for other in vectors))
    if not names:
        raise BenchError("the noise runs name no noise source")
    signed = {device.name for device in devices}
    white, flicker = {}, {}
    for name in names:
        highs, amplitudes = [], []
        for instant in instants:
            key = f"onoise_{name}"
            if key not in instant.low or key not in instant.high:
                raise BenchError(f"an instant's noise run lacks {key}")
            low = instant.low[key]
            highs.append(float(np.mean(instant.high[key])))
            slope = (low[0] - low[-1]) / (1 / FLICKER_HZ[0] - 1 / FLICKER_HZ[1])
            size = math.sqrt(max(slope, 0.0))
            if name in signed:
                size *= math.copysign(1.0, instant.signs[name]) if instant.signs[name] != 0 else 0.0
            amplitudes.append(size)
        white[name] = float(np.mean(highs))
        flicker[name] = float(np.mean(amplitudes)) ** 2
    return white, flicker


def measure_oscillator(band, vctl, frequency, folder, label="", steps=STEPS_PER_CYCLE):
    """The oscillator's phase noise at one band and control voltage, from kicks and frozen-instant noise.
    The kick runs take `steps` time steps a cycle at `frequency`."""
    folder = Path(folder)
    text = netlist_text()
    # No run without charge is taken off the kicked runs' moves. At 200 steps a cycle its moves, what a
    # slow drift and the time grid leave on the fit, were 31 fs rms against 260 to 800 fs for the kicks,
    # and taking them off moved the rms of each node's sensitivity by at most 0.8% and its mean by at most
    # 0.4% of the rms (tt, band 6, doc/runs/noise_kick_step_check.txt).
    jobs = [(node, KICK_CHARGE[node], 1) for node in PAIRS] + [(CHECK_NODE, KICK_CHARGE[CHECK_NODE] / 2, CHECK_STRIDE)]
    workers = int(os.environ.get("BENCH_JOBS", 2))
    step = 1 / (steps * frequency)
    frequency = free_frequency(band, vctl, frequency, folder, label, step)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda job: run_kicks(band, vctl, frequency, job[0], job[1], folder, label, step,
                                                          stride=job[2]), jobs))
    kicks = {node: run for (run, _), (node, _, _) in zip(runs[:len(PAIRS)], jobs)}
    check = runs[-1][0]
    first, record = runs[0]
    period = first.period
    vdd = spicerun.corner_param("vdd")
    time, values = record[0], record[1]
    settled = (time > SETTLE - 2e-9) & (time < SETTLE)
    power = -vdd * float(np.mean(values[settled, 2]))

    full = {node: run.on_grid() for node, run in kicks.items()}
    half = np.roll(np.arange(KICKS), -KICKS // 2)
    weights_by_instant = []
    for instant in range(KICKS):
        weights = {}
        for node, partner in PAIRS.items():
            weights[node] = full[node][instant]
            weights[partner] = full[node][half[instant]]
        weights_by_instant.append(weights)
    agreed = agreement(kicks[CHECK_NODE], check)
    largest = max(float(np.max(np.abs(run.shifts))) / run.period for run in [*kicks.values(), check])

    held = held_voltages(record, period)
    devices = signed_devices(text)

    def instant_run(index):
        volts = {node: float(held[node][index]) for node in held}
        return run_instant(band, vctl, 1 / period, volts, weights_by_instant[index], devices, folder,
                           f"{label}instant{index:02d}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        instants = list(pool.map(instant_run, range(0, KICKS, KICKS // INSTANTS)))
    white, flicker = contributions(instants, devices)
    result = OscillatorNoise(band, vctl, 1 / period, power, full, white, flicker, agreed, largest,
                             max(run.residual for run in [*kicks.values(), check]))
    return result, kicks, check


# pump

PUMP_HZ = (1e3, 1e9)


def pump_noise_deck(trim, vctl, raw):
    """The pump with both switches on, its output held at vctl through a sense path."""
    import pump
    vdd = spicerun.corner_param("vdd")
    return "\n".join([
        f"* noise bench, pump at trim {trim} with up and down on, output at {vctl:.4f} V",
        spicerun.header_lines().rstrip(),
        "Vdd vdd 0 {vdd}", "Vbias vbias 0 {vdd}", "Iref vbias iref 10u",
        "Xbias iref ivco icp ivset vbias 0 bias",
        "Nvco ivco ivco 0 0 nmos_lvt l=20n nfin=40", "Nvset ivset ivset svset 0 nmos_lvt l=20n nfin=8",
        "Rvset svset 0 {5k*rfac}",
        f"Vup up 0 {vdd:g}", "Vupb upb 0 0", f"Vdn dn 0 {vdd:g}", "Vdnb dnb 0 0",
        f"Vhi hi 0 {vdd:g}", "Vlo lo 0 0",
        f"Xcp up upb dn dnb out icp {pump.trim_pins(trim)} vdd 0 cp",
        f"Vh h 0 dc {vctl:.6g} ac 1", "Lh out h 1", "Cs out s 1", "Vs s 0 0", "Hs rate 0 Vs 1",
        ".control", "set sqrnoise", "set filetype=ascii", "op",
        f"noise v(rate) Vh dec 5 {PUMP_HZ[0]:g} {PUMP_HZ[1]:g}", "setplot noise1", f"write {raw}",
        ".endc", ".end"]) + "\n"


def pump_on_noise(trim, vctl, folder, label=""):
    """Single-sided density (A^2/Hz) of the pump's output current while both switches are on."""
    name = f"{label}pump_trim{trim}"
    spicerun.run_deck(pump_noise_deck(trim, vctl, f"{name}.raw"), name, folder, minutes=10)
    vectors = read_raw(Path(folder) / f"{name}.raw")
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise BenchError(f"{name}: the noise run wrote no spectrum")
    return vectors["frequency"], vectors["onoise_spectrum"]


def pump_on_time(folder, label=""):
    """Time both switches stay on at zero phase offset: the PFD's reset pulse (s)."""
    import pump
    vdd = spicerun.corner_param("vdd")
    name = f"{label}pump_reset"
    probes = ["v(x0.up)", "v(x0.dn)"]
    deck = pump.static_deck(f"* noise bench, reset pulse at zero offset", None, vdd, f"{name}.dat", extra=probes,
                             settled=False)
    spicerun.run_deck(deck, name, folder, minutes=10)
    time, data = pump.read_run(Path(folder) / f"{name}.dat", len(pump.WINDOW) + 2 + len(probes))
    start = pump.STATIC_START
    widths = []
    for column in (-2, -1):
        rise = waves.crossings(time, data[:, column], vdd / 2)
        fall = waves.crossings(time, data[:, column], vdd / 2, rising=False)
        rise = rise[rise > start]
        if rise.size != 1:
            raise BenchError(f"{name}: {rise.size} pulses on {probes[column]} in the judged cycle, not one")
        after = fall[fall > rise[0]]
        if after.size == 0:
            raise BenchError(f"{name}: the pulse on {probes[column]} does not end")
        widths.append(after[0] - rise[0])
    return float(np.mean(widths))


def pump_density(hz, on_hz, on_density, share):
    """The pump's output noise a reference cycle: on for `share` of it. White noise scales with the share,
    flicker, which is slow against the cycle, with its square."""
    on_hz, on_density = np.asarray(on_hz, float), np.asarray(on_density, float)
    if not 0 < share < 1:
        raise BenchError(f"the pump's on-time share {share:g} is outside 0 to 1")
    white = float(on_density[-1])
    flicker = np.maximum(on_density - white, 0.0) * on_hz
    flicker_at = np.interp(np.log(hz), np.log(on_hz), flicker)
    return share * white + share ** 2 * flicker_at / np.asarray(hz, float)


# budget

REF_PERIOD = 4e-9
RATIO = 12.8
PUMP_LSB = 2.5e-6
TRIM_CODES = range(8, 32)
CROSSOVER = 8e6
# The reference's phase noise is not the IP's: a crystal reference with a -150 dBc/Hz floor is assumed.
REFERENCE_DBC = -150.0


def scaled(measured, frequency):
    """The oscillator's noise at another carrier, estimated from one measured point. With the same
    sensitivity and device noise the phase rate's density goes as the carrier squared, and so does the
    phase noise at a given offset."""
    try:
        white, flicker = float(sum(measured.white.values())), float(sum(measured.flicker.values()))
        carrier, base = float(frequency), float(measured.frequency)
    except (TypeError, ValueError, AttributeError) as failure:
        raise BenchError(f"the oscillator's noise cannot be scaled: {failure}") from None
    if not (all(math.isfinite(value) and value > 0 for value in (carrier, base, white))
            and math.isfinite(flicker) and flicker >= 0):
        raise BenchError(f"the oscillator's noise cannot be scaled from {base:g} Hz to {carrier:g} Hz "
                         f"(white {white:g}, flicker {flicker:g})")
    ratio = carrier / base
    return OscillatorNoise(measured.band, float("nan"), float(frequency), float("nan"), {},
                           {"scaled": white * ratio ** 2}, {"scaled": flicker * ratio ** 2})


def on_share(on_time, ratio, ref_period=REF_PERIOD):
    """Share of a reference cycle in which the pump drives the filter: the reset pulse, and half the
    modulator's mean phase swing, which one of the two switches adds."""
    import mash
    n_int, n_frac = mash.channel(ratio)
    phase = mash.quantization_phase(n_int, n_frac, 1 << 14)[1024:]
    swing = float(np.mean(np.abs(phase - phase.mean()))) * ref_period / float(ratio)
    return (on_time + swing / 2) / ref_period


def sources(hz, oscillator, pump, share, r1, temp):
    """Each source's density at its own input, as noise_budget.budget takes them."""
    import noise_budget
    return {"oscillator": oscillator.phase_noise(hz), "reference": noise_budget.reference_floor(REFERENCE_DBC),
            "pump": pump_density(hz, *pump, share), "filter": noise_budget.resistor_noise(r1, temp)}


def trimmed_loop(gain, ratio, r1, c1, c2):
    """The loop at the pump code whose crossover lies nearest CROSSOVER, with the design's code step."""
    import loop_response
    loops = {code: loop_response.Loop(code * PUMP_LSB, gain, float(ratio), r1, c1, c2) for code in TRIM_CODES}
    code = min(loops, key=lambda code: abs(math.log(loop_response.crossover(loops[code])[0] / CROSSOVER)))
    return code, loops[code]


def print_oscillator(prefix, result, kicks):
    figures = {f"{prefix}freq_ghz": result.frequency / 1e9, f"{prefix}power_mw": result.power * 1e3,
               f"{prefix}l1mhz_dbc": result.dbc(1e6), f"{prefix}l10mhz_dbc": result.dbc(1e7),
               f"{prefix}fom_db": result.figure_of_merit(),
               f"{prefix}kick_agreement_pct": 100 * result.agreement,
               f"{prefix}kick_move_max_pct": 100 * result.largest_move,
               f"{prefix}kick_residual_ps": result.residual * 1e12}
    for node, run in kicks.items():
        figures[f"{prefix}isf_rms_{node}"] = float(np.sqrt(np.mean(run.on_grid() ** 2)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# {prefix}white: " + shares(result.white, sum(result.white.values())), file=sys.stderr)
    print(f"# {prefix}flicker: " + shares(result.flicker, sum(result.flicker.values())), file=sys.stderr)


def check_kicks(result):
    if not result.largest_move < MOVE_LIMIT:
        raise BenchError(f"a kick moved the phase by {100 * result.largest_move:.2f}% of a period, "
                         f"over the {100 * MOVE_LIMIT:g}% that keeps it small")
    if not result.agreement < AGREE_LIMIT:
        raise BenchError(f"the two kick sizes at {CHECK_NODE} differ by {100 * result.agreement:.1f}%, "
                         f"over {100 * AGREE_LIMIT:g}%")


def main():
    import bands
    import charge
    import noise_budget
    import vco
    folder = spicerun.run_dir()
    started = spicerun.cpu_seconds()

    # the oscillator where the lowest grid channel locks
    target = RATIO / REF_PERIOD
    table = vco.bands_near(target, folder, spread=1, step=vco.TABLE_STEP)
    band, vctl, gain = bands.choose_band(table, target, bands.control_window(spicerun.corner_param("vdd")))
    result, kicks, _ = measure_oscillator(band, vctl, target, folder)
    print(f"# oscillator at band {band}, vctl {vctl:.4f} V, {result.frequency / 1e9:.4f} GHz", file=sys.stderr)
    print_oscillator("osc_", result, kicks)
    check_kicks(result)

    # the buffer and the divider on the oscillator's own waveform
    edges = {}
    drive = edge_noise.drive_from_record(*edge_noise.free_record(folder))
    for block in (edge_noise.BUFFER, edge_noise.DIVIDER):
        measured = edge_noise.measure(block, drive, folder, "edge_")
        edge_noise.print_edge(measured)
        edge_noise.check(measured)
        edges[block.name] = (measured.noise.variance, measured.noise.flicker)

    # pump, filter and the loop at the design's trim
    lpf = charge.subckt_params(netlist_text(), "lpf")
    r1 = lpf["r1"] * spicerun.corner_param("rfac")
    c1, c2 = (lpf[name] * spicerun.corner_param("cfac") for name in ("c1", "c2"))
    trim, loop = trimmed_loop(gain, RATIO, r1, c1, c2)
    on_time = pump_on_time(folder)
    pump = pump_on_noise(trim, vctl, folder)
    share = on_share(on_time, RATIO)
    hz = noise_budget.offsets()
    densities = sources(hz, result, pump, share, r1, spicerun.corner_param("temp"))
    budget = noise_budget.budget(loop, REF_PERIOD, RATIO, densities, hz, edges=edges)
    np.savetxt(folder / "phase_noise.txt", np.column_stack([hz, *budget.output.values(), budget.total_psd]),
               header="offset_hz " + " ".join(budget.output) + " total (single-sided S_phi, rad^2/Hz)")

    figures = {"trim": trim, "pump_on_time_ps": on_time * 1e12, "pump_share_pct": 100 * share,
               "pump_on_density_a2hz": float(np.interp(1e6, *pump)),
               **{f"jitter_{name}_ps": value * 1e12 for name, value in budget.jitter_s.items()},
               "jitter_ps": budget.total_jitter_s * 1e12}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spicerun.cpu_seconds() - started:.1f}")


def step_check(band, vctl, fine):
    """The oscillator's kicks and noise at `fine` steps a cycle and at the bench's count, at one lock point
    of 12.8, and the jitter there through the loop of the typical parameter file (model/params_tt.txt)."""
    import loop_params
    import loop_response
    import noise_budget
    folder = spicerun.run_dir()
    values = loop_params.read_params(ROOT / "model" / "params_tt.txt", codes=(band,))
    crossovers = {trim: loop_response.crossover(loop_params.small_signal(values, trim, band, vctl, RATIO))[0]
                  for trim in TRIM_CODES}
    trim = min(crossovers, key=lambda code: abs(math.log(crossovers[code] / CROSSOVER)))
    loop = loop_params.small_signal(values, trim, band, vctl, RATIO)
    pump = pump_on_noise(trim, vctl, folder)
    share = on_share(pump_on_time(folder), RATIO)
    hz = noise_budget.offsets()
    print(f"band {band}, vctl {vctl:.4f} V, trim {trim}, crossover {crossovers[trim] / 1e6:.2f} MHz")

    results = {}
    for steps in (fine, STEPS_PER_CYCLE):
        started = spicerun.cpu_seconds()
        result, kicks, check = measure_oscillator(band, vctl, RATIO / REF_PERIOD, Path(folder), f"s{steps}_", steps)
        cpu = spicerun.cpu_seconds() - started
        densities = sources(hz, result, pump, share, values["r1_ohm"], spicerun.corner_param("temp"))
        budget = noise_budget.budget(loop, REF_PERIOD, RATIO, densities, hz, pump_curve=values["pump"])
        results[steps] = (result, {**kicks, "half": check}, budget, cpu)

    def moves(run):
        sensitivity = run.sensitivity
        return float(np.sqrt(np.mean(sensitivity ** 2))), float(np.mean(sensitivity))

    (fine_result, fine_kicks, fine_budget, _), (result, kicks, budget, _) = results.values()
    print(f"kick moves (rad/C), {fine} steps a cycle against {STEPS_PER_CYCLE}: rms, mean (mean as a share of rms)")
    for node in kicks:
        (fine_rms, fine_mean), (rms, mean) = moves(fine_kicks[node]), moves(kicks[node])
        print(f"  {node:5s} rms {fine_rms:.5g} {rms:.5g} ({100 * (rms / fine_rms - 1):+.2f}%), "
              f"mean {fine_mean:+.4g} {mean:+.4g} ({100 * (mean - fine_mean) / fine_rms:+.2f}% of rms)")
    for steps, (result, _, budget, cpu) in results.items():
        print(f"{steps} steps a cycle ({1e12 / (steps * RATIO / REF_PERIOD):.4f} ps): {result.frequency / 1e9:.5f} GHz, "
              f"L(1 MHz) {result.dbc(1e6):.2f} dBc/Hz, L(10 MHz) {result.dbc(1e7):.2f} dBc/Hz, "
              f"kick sizes within {100 * result.agreement:.2f}%, largest move {100 * result.largest_move:.3f}% of a period, "
              f"fit residual {result.residual * 1e15:.2f} fs, jitter {budget.total_jitter_s * 1e12:.3f} ps "
              f"(oscillator {budget.jitter_s['oscillator'] * 1e12:.3f} ps), cpu {cpu:.0f} s")
        check_kicks(result)
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--step-check"]:
            step_check(int(sys.argv[2]), float(sys.argv[3]), int(sys.argv[4]))
            sys.exit(0)
        main()
    except (BenchError, spicerun.SimulationError, waves.WaveError, ValueError, OSError, edge_noise.EdgeError) as failure:
        print(f"noise failed: {failure}", file=sys.stderr)
        sys.exit(1)
