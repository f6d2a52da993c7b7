"""Edge jitter of the output buffer and the divider, from charge kicks and .noise at frozen instants."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import frozen
import spicerun
import waves

# oscillator drive
# The buffer is driven by the oscillator's own waveform, one period of the noise bench's free run replayed
# without end. A replay costs a small share of the oscillator's CPU time, and its ideal sources hold outp
# and outn, as the frozen instants hold them. The period is the mean of the last few, each resampled from
# its rising zero crossing of outp - outn.
DRIVE_POINTS = 96
DRIVE_PERIODS = 6

# The divider runs at 8, its shortest cycle, to keep the runs short. The output edge is retimed by the first
# cell's end-of-cycle flip-flop from the input clock, and at 8 as at 12 (n0 low) that cell swallows nothing.
RATIO_BITS = (0, 0, 0, 0, 0)
POWER_RAMP = 100e-12

# kicks
# One kick a judged edge, at instants stepped across the edge's transition window, which runs from where
# the first node of the block starts to take noise to just past the judged crossing, where nothing moves
# the edge any more. The divider's runs take 200 steps an oscillator period, where its sigma reads 178.7 fs
# against 183.3 fs at 400, and the buffer's 800. At 200 the buffer's delay per charge at xbuf.zp jumped
# from point to point, up to 1.4e4 s/C where the run at 800 reads 9.4e3, and the half-charge check failed
# at 6.5% on the noise bench's drive (tt, band 6, design trim). At 400 and 800 that check passes at 4.2%
# and 0.14%, and the edge's sigma reads 108.3, 103.3 and 107.5 fs at 200, 400 and 800, for 407, 495 and
# 626 CPU s. At 1600 it reads 106.8 fs, 0.6% from 800 (doc/runs/edge_noise_step_check.txt).
STEPS_PER_PERIOD = 200
KICK_WIDTH = 1e-12
INSTANTS = 12
SETTLE = 3e-9
MOVE_LIMIT = 0.01
AGREE_LIMIT = 0.05
HALF_STRIDE = 2

# device noise at the frozen instants
WHITE_HZ = 1e9
FLICKER_HZ = (1e4, 1e6)


class EdgeError(RuntimeError):
    pass


@dataclass
class Block:
    """One judged rising edge and the nodes whose noise moves it. The edge is timed from the rising edge of
    `origin` before it (None: from time zero), and `charges` gives each kicked node its charge (C)."""
    name: str
    edge: str
    origin: str
    charges: dict
    check: str
    window: tuple
    periods: int
    prefix: str
    held: tuple
    steps: int = STEPS_PER_PERIOD


# The buffer's clk edge follows the falling zero crossing of outp - outn by 18 ps. yp starts to rise 20 ps
# before the clk crossing and zp is low 6 ps after it, at tt. The AC-coupled inputs ap and an are held and
# not kicked: charge on them decays over about 1.5 ns and moves many edges alike, which the per-edge kicks
# can't separate (doc/failures/edge-noise-kick-window.md).
BUFFER = Block("buffer", "clk", None,
               {"xbuf.yp": 2.5e-18, "xbuf.yn": 2.5e-18, "xbuf.zp": 2.5e-18, "clk": 5e-18},
               "xbuf.zp", (-24e-12, 4e-12), 1, "xbuf.",
               ("outp", "outn", "clk", "xbuf.ap", "xbuf.an", "xbuf.yp", "xbuf.yn", "xbuf.zp", "xbuf.zn"), 800)
# The divider's fdiv crossing follows clk's by 25 ps, and mod_b in the first cell takes noise from 40 ps
# before it, at tt. Each charge keeps its node's largest move under 1% of the 7.9 ps rise of fdiv.
DIVIDER = Block("divider", "fdiv", "clk",
                {"xdiv.xcell1.mod_b": 1.5e-18, "xdiv.mod0": 2e-18, "xdiv.fout_b": 2e-18, "fdiv": 3e-18},
                "xdiv.mod0", (-44e-12, 4e-12), 8, "xdiv.", ())


# drive

@dataclass
class Drive:
    period: float
    positive: np.ndarray
    negative: np.ndarray

    def source_lines(self):
        times = np.arange(DRIVE_POINTS + 1) * self.period / DRIVE_POINTS
        lines = []
        for name, values in (("outp", self.positive), ("outn", self.negative)):
            points = " ".join(f"{time:.9e} {value:.6f}" for time, value in zip(times, np.append(values, values[0])))
            lines.append(f"Vosc_{name} {name} 0 PWL({points}) r=0")
        return lines


def drive_from_record(time, positive, negative, points=DRIVE_POINTS, periods=DRIVE_PERIODS):
    """The oscillator's settled waveform over its last whole periods, as one period from a rising zero
    crossing of outp - outn, so that the coupling capacitors start near their mean charge."""
    time, positive, negative = (np.asarray(values, float) for values in (time, positive, negative))
    if time.ndim != 1 or time.shape != positive.shape or time.shape != negative.shape:
        raise EdgeError("the oscillator record needs equal one-dimensional arrays")
    crossings = waves.crossings(time, positive - negative, 0.0)
    if crossings.size < periods + 2:
        raise EdgeError(f"the oscillator record holds {crossings.size} rising crossings, under {periods + 2}")
    starts = crossings[-periods - 1:]
    lengths = np.diff(starts)
    if np.ptp(lengths) > 0.01 * np.mean(lengths):
        raise EdgeError("the oscillator's last periods spread by over 1%; it has not settled")
    share = np.arange(points) / points
    waveforms = []
    for values in (positive, negative):
        waveforms.append(np.mean([np.interp(begin + share * length, time, values)
                                  for begin, length in zip(starts[:-1], lengths)], axis=0))
    return Drive(float(np.mean(lengths)), *waveforms)


# decks

def circuit_lines(drive, vdd):
    """The buffer on the replayed oscillator, loaded by the divider, the output load, the PFD and the
    modulator's clock buffer, as the loop and the mmd bench load them."""
    ties = {1: "TIEHIx1_ASAP7_75t_L", 0: "TIELOx1_ASAP7_75t_L"}
    return [
        f'.include "{ROOT / "spice" / "mmd.sp"}"',
        f"Vbuf vdd_buf 0 {vdd:g}",
        # The divider's supply ramps up, because its keepers give it no single state at DC.
        f"Vmmd vdd_mmd 0 PWL(0 0 {POWER_RAMP:.3e} {vdd:g})",
        *drive.source_lines(),
        "Xbuf outp outn clk vdd_buf 0 cml2cmos",
        *[f"Xbit{bit} 0 vdd_mmd n{bit} {ties[level]}" for bit, level in enumerate(RATIO_BITS)],
        "Xdiv clk fdiv n0 n1 n2 n3 n4 vdd_mmd 0 mmd",
        "Xclkload 0 vdd_mmd clk clkout_tree BUFx2_ASAP7_75t_L",
        "Xtieref 0 vdd_mmd ref TIELOx1_ASAP7_75t_L",
        "Xtiehold 0 vdd_mmd hold TIEHIx1_ASAP7_75t_L",
        "Xpfd ref fdiv hold up upb dn dnb vdd_mmd 0 pfd",
        "Xmashclock 0 vdd_mmd fdiv mash_clock BUFx2_ASAP7_75t_L",
        *[f"Cw_{name} {name} 0 {{cwire}}" for name in ("outp", "outn", "clk", "fdiv")],
    ]


def kick_source(node, charges, times):
    """Triangular current pulses into `node`, charges[k] centred on times[k]. A charge of zero keeps its
    breakpoints, so the run without charge steps as the kicked runs do."""
    points = ["0 0"]
    for charge, time in zip(charges, times):
        peak = 2 * charge / KICK_WIDTH
        points.append(f"{time - KICK_WIDTH / 2:.9e} 0 {time:.9e} {peak:.6g} {time + KICK_WIDTH / 2:.9e} 0")
    return f"Ikick 0 {node} PWL({' '.join(points)})"


def kick_deck(drive, title, node, charges, times, stop, step, output, probes, start=0.0):
    vdd = spicerun.corner_param("vdd")
    return "\n".join([
        f"* edge noise, {title}",
        spicerun.header_lines().rstrip(),
        spicerun.option_line("kicks"),
        *circuit_lines(drive, vdd),
        kick_source(node, charges, times) if len(times) else "",
        f".save {' '.join(f'v({name})' for name in probes)}",
        ".control",
        f"tran {step:g} {stop:.6e} {start:.6e} {step:g}",
        f"wrdata {output} {' '.join(f'v({name})' for name in probes)}",
        ".endc",
        ".end",
    ]) + "\n"


def run_record(drive, title, node, charges, times, stop, step, folder, name, probes, start=0.0):
    spicerun.run_deck(kick_deck(drive, title, node, charges, times, stop, step, f"{name}.dat", probes, start),
                      name, folder, minutes=60)
    time, values = spicerun.read_wrdata(Path(folder) / f"{name}.dat", len(probes))
    return time, dict(zip(probes, values.T))


# edges and kicks

def edge_times(time, values, block, supply):
    """Judged edges, each timed from its origin's rising edge before it when the block has an origin."""
    edges = waves.crossings(time, values[block.edge], supply / 2)
    if block.origin is None:
        return edges, edges
    origins = waves.crossings(time, values[block.origin], supply / 2)
    keep = edges > origins[0] if origins.size else np.zeros(edges.size, bool)
    edges = edges[keep]
    before = origins[np.searchsorted(origins, edges) - 1]
    return edges, edges - before


def instants(window, count=INSTANTS):
    start, stop = window
    if not stop > start:
        raise EdgeError(f"the window {window!r} is empty")
    return start + (stop - start) * np.arange(count) / (count - 1)


def shifts(free_edges, free_timed, kicked_edges, kicked_timed, targets, period):
    """Each kick's move of its target edge (s, later positive), as the kicked run's timed edge less the run
    without charge's. A target edge missing from either run raises."""
    free_edges, kicked_edges = np.asarray(free_edges, float), np.asarray(kicked_edges, float)
    if free_edges.size == 0 or kicked_edges.size == 0:
        raise EdgeError("a run holds no judged edge")
    moves = []
    for target in np.asarray(targets, float):
        free = int(np.argmin(np.abs(free_edges - target)))
        kicked = int(np.argmin(np.abs(kicked_edges - target)))
        if abs(free_edges[free] - target) > period / 4 or abs(kicked_edges[kicked] - target) > period / 4:
            raise EdgeError(f"no judged edge near {target:.6e} s in both runs")
        moves.append(kicked_timed[kicked] - free_timed[free])
    return np.array(moves)


@dataclass
class Sensitivity:
    node: str
    charge: float
    taus: np.ndarray
    moves: np.ndarray

    @property
    def values(self):
        """Edge delay per injected charge (s/C) at each tau."""
        if not (math.isfinite(self.charge) and self.charge != 0):
            raise EdgeError(f"the kick charge at {self.node} is {self.charge!r}")
        return self.moves / self.charge


def agreement(full, half):
    """How far the half charge's sensitivity lies from the full charge's at the taus they share, as a share
    of the full charge's largest."""
    common = np.isin(full.taus, half.taus)
    reference = np.max(np.abs(full.values))
    if not reference > 0:
        raise EdgeError(f"the full charge at {full.node} moved nothing")
    return float(np.max(np.abs(full.values[common] - np.interp(full.taus[common], half.taus, half.values)))
                 / reference)


# device noise at frozen instants

def read_raw(path):
    try:
        return frozen.read_raw(path)
    except frozen.RawError as failure:
        raise EdgeError(str(failure)) from None


def noise_lines(held, weights):
    """The block frozen at one instant. Every node of the block is held at its voltage; a kicked node
    through 1 H, with its noise current weighted by its sensitivity into v(rate) (frozen.weighted_lines),
    and every other node directly."""
    weighted = {node: volts for node, volts in held.items() if node in weights}
    return frozen.weighted_lines(weighted, weights) + [
        f"Vq{index} {node} 0 {volts:.6g}" for index, (node, volts) in enumerate(held.items()) if node not in weights]


def noise_deck(block, held, weights, raw_white, raw_flicker):
    vdd = spicerun.corner_param("vdd")
    body = {"buffer": ["Xbuf outp outn clk vdd_buf 0 cml2cmos"],
            "divider": [f'.include "{ROOT / "spice" / "mmd.sp"}"', "Xdiv clk fdiv n0 n1 n2 n3 n4 vdd_mmd 0 mmd"]}
    return "\n".join([
        f"* edge noise, {block.name} frozen at one instant",
        spicerun.header_lines().rstrip(),
        spicerun.option_line("frozen"),
        f"Vbuf vdd_buf 0 {vdd:g}", f"Vmmd vdd_mmd 0 {vdd:g}", "Vin in 0 dc 0 ac 1", "Rin in 0 1k",
        *body[block.name],
        *noise_lines(held, weights),
        ".control", "set sqrnoise", "set filetype=ascii", "op",
        f"noise v(rate) Vin lin 2 {WHITE_HZ:.6e} {WHITE_HZ * 1.001:.6e} 1", "setplot noise1", f"write {raw_white}",
        f"noise v(rate) Vin dec 1 {FLICKER_HZ[0]:g} {FLICKER_HZ[1]:g} 1", "setplot noise3", f"write {raw_flicker}",
        ".endc", ".end"]) + "\n"


def block_densities(vectors, prefix):
    """Each of the block's own noise sources' density of v(rate), by name, from one noise run. The
    oscillator's and the loads' devices are counted elsewhere or not at all."""
    found = {}
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    for name in names:
        owner = name.split(".", 1)[-1]
        if owner.startswith(prefix) and not any(name.startswith(other + "_") for other in names):
            found[name] = np.asarray(vectors[f"onoise_{name}"], float)
    if not found:
        raise EdgeError(f"the noise run names no source of {prefix.rstrip('.')}")
    return found


@dataclass
class EdgeNoise:
    """Timing noise of one edge: the white variance a judged edge (s^2) and the flicker coefficient F of
    the edge times' single-sided density F / f (s^2), with the white variance by tau and by source."""
    name: str
    taus: np.ndarray
    white_by_tau: np.ndarray
    variance: float
    flicker: float
    sources: dict


def edge_variance(taus, white_by_tau):
    """sigma^2 = integral over tau of S(tau) / 2, S the single-sided white density of v(rate)."""
    taus, white_by_tau = np.asarray(taus, float), np.asarray(white_by_tau, float)
    if taus.ndim != 1 or taus.shape != white_by_tau.shape or taus.size < 2 or np.any(np.diff(taus) <= 0):
        raise EdgeError("the instants must rise, one density each")
    if not np.all(np.isfinite(white_by_tau)) or np.any(white_by_tau < 0):
        raise EdgeError("a white density is negative or not finite")
    return float(np.trapezoid(white_by_tau / 2, taus))


def combine(name, taus, runs):
    """EdgeNoise from the (white, flicker) vectors of each instant's run. Flicker takes the bound that
    adds each source's amplitude over the instants without its sign."""
    sources = sorted(set().union(*(white for white, _ in runs)))
    white_by_tau = np.array([sum(float(np.mean(white[source])) for source in white) for white, _ in runs])
    by_source = {source: edge_variance(taus, [float(np.mean(white.get(source, [0.0]))) for white, _ in runs])
                 for source in sources}
    amplitudes = {}
    for source in sources:
        values = []
        for _, low in runs:
            density = low.get(source)
            if density is None:
                raise EdgeError(f"an instant's flicker run lacks {source}")
            slope = (density[0] - density[-1]) / (1 / FLICKER_HZ[0] - 1 / FLICKER_HZ[1])
            values.append(math.sqrt(max(slope, 0.0)))
        amplitudes[source] = float(np.trapezoid(values, taus)) ** 2
    return EdgeNoise(name, np.asarray(taus), white_by_tau, edge_variance(taus, white_by_tau),
                     float(sum(amplitudes.values())), by_source)


def run_instant(block, held, weights, folder, name):
    spicerun.run_deck(noise_deck(block, held, weights, f"{name}_white.raw", f"{name}_flicker.raw"), name, folder,
                      minutes=10)
    white = block_densities(read_raw(Path(folder) / f"{name}_white.raw"), block.prefix)
    flicker = block_densities(read_raw(Path(folder) / f"{name}_flicker.raw"), block.prefix)
    return white, flicker


# nets of the divider

def subckt_nets(text, cell):
    """Ports and internal nets of a subcircuit, and its instances as (name, nets, cell)."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise EdgeError(f"no subcircuit {cell}")
    ports = body[1].split()
    nets, instances = [], []
    for line in body[2].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        terminals = words[1:5] if kind == "n" else words[1:3] if kind in "rcl" else words[1:-1] if kind == "x" else []
        if kind == "x":
            instances.append((words[0].lower(), terminals, words[-1]))
        nets += [net for net in terminals if net not in nets]
    return ports, [net for net in nets if net not in ports], instances


def flat_nets(text, cell, instance, ports_at, skip=("vdd", "vss")):
    """Every net of one instance, top-level names, without its supplies."""
    ports, inner, instances = subckt_nets(text, cell)
    mapping = dict(zip(ports, ports_at))
    found = [f"{instance}.{net}".lower() for net in inner]
    for name, terminals, child in instances:
        outer = [mapping.get(net, f"{instance}.{net}".lower()) for net in terminals]
        found += [net for net in flat_nets(text, child, f"{instance}.{name}", outer, skip) if net not in found]
    return [net for net in found if net.split(".")[-1] not in skip]


def held_nets(block):
    if block.held:
        return list(block.held)
    text = (ROOT / "spice" / "mmd.sp").read_text() + "\n" + spicerun.netlist_holding(["div23"])
    ports = ["clk", "fdiv", "n0", "n1", "n2", "n3", "n4", "vdd_mmd", "0"]
    return ["clk", "fdiv", "n0", "n1", "n2", "n3", "n4"] + flat_nets(text, "mmd", "xdiv", ports)


# measurement

@dataclass
class Measured:
    noise: EdgeNoise
    sensitivities: dict
    half: Sensitivity
    agreement: float
    largest_move: float
    rise_time: float
    cpu: float


def rise_time(time, value, supply, edge):
    """10 to 90% rise time of the rising edge whose half-supply crossing is `edge`."""
    near = (time > edge - 50e-12) & (time < edge + 50e-12)
    low = waves.crossings(time[near], value[near], 0.1 * supply)
    high = waves.crossings(time[near], value[near], 0.9 * supply)
    low, high = low[low < edge], high[high > edge]
    if low.size == 0 or high.size == 0:
        raise EdgeError("the judged edge has no 10 to 90% rise around its crossing")
    return float(high[0] - low[-1])


def measure(block, drive, folder, label="", steps=None, workers=None):
    """The block's edge noise: kicks at every node of block.charges and at half charge at block.check, and
    .noise at the instants of the kicks, at `steps` time steps an oscillator period (default block.steps)."""
    steps = steps or block.steps
    folder = Path(folder)
    started = spicerun.cpu_seconds()
    supply = spicerun.corner_param("vdd")
    workers = workers or int(os.environ.get("BENCH_JOBS", 2))
    step = drive.period / steps
    spacing = block.periods * drive.period
    nets = held_nets(block)
    probes = sorted({block.edge, *([block.origin] if block.origin else [])})

    # first judged edge, and the voltages at the instants across its window
    snapshot_stop = SETTLE + 2 * spacing + drive.period
    time, values = run_record(drive, f"{block.name}, snapshot", block.edge, [], [], snapshot_stop, step, folder,
                              f"{label}{block.name}_snapshot", nets + [name for name in probes if name not in nets],
                              start=SETTLE - drive.period)
    edges, _ = edge_times(time, values, block, supply)
    edges = edges[edges > SETTLE]
    if edges.size == 0:
        raise EdgeError(f"{block.name}: no judged edge after {SETTLE:g} s")
    first = float(edges[0])
    taus = instants(block.window)
    held_by_tau = [{net: float(np.interp(first + tau, time, values[net])) for net in nets} for tau in taus]
    rise = rise_time(time, values[block.edge], supply, first)

    # kicks, the run without charge at the same instants, and the half charge at every other instant
    targets = first + spacing * np.arange(taus.size)
    kick_times = targets + taus
    stop = targets[-1] + spacing / 2
    halves = np.where(np.arange(taus.size) % HALF_STRIDE == 0, 0.5, 0.0)
    jobs = [("free", next(iter(block.charges)), np.zeros(taus.size), stop)]
    jobs += [(node, node, np.full(taus.size, charge), stop) for node, charge in block.charges.items()]
    jobs += [("half", block.check, block.charges[block.check] * halves, targets[-2] + spacing / 2)]

    def run(job):
        tag, node, charges, end = job
        return run_record(drive, f"{block.name}, {np.max(charges) * 1e18:g} aC at {node}", node, charges, kick_times,
                          end, step, folder, f"{label}{block.name}_{tag.replace('.', '_')}", probes)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = list(pool.map(run, jobs))
    free_edges, free_timed = edge_times(*records[0], block, supply)
    sensitivities = {}
    for (tag, node, charges, _), record in zip(jobs[1:], records[1:]):
        kicked_edges, kicked_timed = edge_times(*record, block, supply)
        kicked = charges != 0
        moves = shifts(free_edges, free_timed, kicked_edges, kicked_timed, targets[kicked], drive.period)
        sensitivities[tag] = Sensitivity(node, float(charges[kicked][0]), taus[kicked], moves)
    half = sensitivities.pop("half")
    agreed = agreement(sensitivities[block.check], half)
    largest = max(float(np.max(np.abs(item.moves))) for item in [*sensitivities.values(), half]) / rise

    # frozen instants
    def instant(index):
        weights = {node: float(item.values[index]) for node, item in sensitivities.items()}
        return run_instant(block, held_by_tau[index], weights, folder, f"{label}{block.name}_instant{index:02d}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(instant, range(taus.size)))
    noise = combine(block.name, taus, runs)
    return Measured(noise, sensitivities, half, agreed, largest, rise, spicerun.cpu_seconds() - started)


def check(measured):
    if not measured.largest_move < MOVE_LIMIT:
        raise EdgeError(f"{measured.noise.name}: a kick moved the edge by {100 * measured.largest_move:.2f}% of its "
                        f"rise time, over {100 * MOVE_LIMIT:g}%")
    if not measured.agreement < AGREE_LIMIT:
        raise EdgeError(f"{measured.noise.name}: the two kick sizes differ by {100 * measured.agreement:.1f}% of the "
                        f"largest sensitivity, over {100 * AGREE_LIMIT:g}%")


def free_record(folder, label=""):
    """outp and outn of the noise bench's run without kicks (noise.free_frequency)."""
    time, values = spicerun.read_wrdata(Path(folder) / f"{label}free.dat", 3 + len(frozen.INNER))
    return time, values[:, 0], values[:, 1]


def print_edge(measured):
    name = measured.noise.name
    figures = {f"{name}_sigma_fs": math.sqrt(measured.noise.variance) * 1e15,
               f"{name}_flicker_s2": measured.noise.flicker,
               f"{name}_kick_agreement_pct": 100 * measured.agreement,
               f"{name}_kick_move_max_pct": 100 * measured.largest_move,
               f"{name}_rise_ps": measured.rise_time * 1e12,
               f"{name}_cpu_s": measured.cpu}
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    print(f"# {name} white by source: " + frozen.shares(measured.noise.sources, measured.noise.variance), file=sys.stderr)
    for node, sensitivity in measured.sensitivities.items():
        print(f"# {name} kicks at {node} ({sensitivity.charge * 1e18:g} aC), delay per charge (s/C) from "
              f"{sensitivity.taus[0] * 1e12:.1f} to {sensitivity.taus[-1] * 1e12:.1f} ps: "
              + " ".join(f"{value:.3g}" for value in sensitivity.values), file=sys.stderr)


def main():
    """One block's edge noise from a noise bench's run without kicks (its free.dat), for checks by hand."""
    import argparse
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("record", help="the oscillator's free.dat from a noise or loop_model run")
    parser.add_argument("--block", choices=("buffer", "divider"), default="buffer")
    parser.add_argument("--steps", type=int, help="time steps an oscillator period (default: the block's)")
    args = parser.parse_args()
    time, values = spicerun.read_wrdata(args.record, 3 + len(frozen.INNER))
    drive = drive_from_record(time, values[:, 0], values[:, 1])
    block = {"buffer": BUFFER, "divider": DIVIDER}[args.block]
    steps = args.steps or block.steps
    measured = measure(block, drive, spicerun.run_dir(), f"s{steps}_", steps)
    print(f"drive period {drive.period * 1e12:.3f} ps, {steps} steps a period ({drive.period / steps * 1e12:.4f} ps)")
    print_edge(measured)
    print(f"{block.name}: half charge at {block.check} at taus (ps) "
          + " ".join(f"{tau * 1e12:.1f}" for tau in measured.half.taus) + ", delay per charge (s/C) "
          + " ".join(f"{value:.3g}" for value in measured.half.values))
    print("white density of v(rate) by tau: " + " ".join(f"{value:.3g}" for value in measured.noise.white_by_tau))
    check(measured)
    print(f"cpu_s = {measured.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (EdgeError, spicerun.SimulationError, waves.WaveError, ValueError, OSError) as failure:
        print(f"edge noise failed: {failure}", file=sys.stderr)
        sys.exit(1)
