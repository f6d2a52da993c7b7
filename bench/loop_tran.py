#!/usr/bin/env python3
"""Closed loop of bedframe-pll on the channel 16 + 1/3."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import bands
import charge
import cosim
import lock
import loop_model
import pump
import spicerun
import waves

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import mash  # noqa: E402

# channel 16 + 1/3 at 250 MHz, 4.0833 GHz
REF_PERIOD = 4e-9
N_INT, N_FRAC = 16, 5592405
MEAN_RATIO = N_INT + N_FRAC / mash.MODULUS
TARGET = MEAN_RATIO / REF_PERIOD

# loop targets
STEP = 200e-12
CROSSOVER = 8e6
PUMP_LSB = 2.5e-6
TRIM_CODES = range(8, 32)
# Frequency ratio of neighbouring codes that the band search assumes until two codes are measured. The
# vco bench's band ends give about 1.036 at tt, 1.026 at ss and 1.041 at ff.
CODE_STEP = 1.035
# knots of the stand-in oscillator's f(vctl) (bench/behav/vco_behav.sp)
STAND_IN_POINTS = 5
PHASE_LIMIT = 5e-12
# The specification's integrated jitter limit. The modulator's phase alone leaves about 8 ps rms in a
# locked loop, which the rms must allow.
RMS_LIMIT = 20e-12
JUDGED_CYCLES = 32

# runs
# At a 1 ps maximum step every whole transistor run stopped with a timestep too small just past 238 ns
# (2^-22 s), so the whole loop on transistors runs at 2 ps.
MAX_STEP = 2e-12
# The transistor pair runs at 3 ps, 82 steps a cycle at the channel, and the oscillator table that fits
# the stand-in and the model is read at the same step. 3 ps is the coarsest step at which the vco
# bench's ff decks run (at 4 ps they stop with a timestep too small). With the solver options of
# "transistor loop" (with ngspice's default truncation tolerance) and a 7 ns lead-in, against a run at
# 2 ps, the closed-loop options at a truncation tolerance of 1 and a 10 ns lead-in at tt, the pair's answer
# scaled to a 30 ps start moved by at most 0.21 ps and its frequency by 0.21 MHz, for 62% fewer solver
# iterations (doc/runs/loop_tran_pair_step_check.txt).
PAIR_STEP = 3e-12
# The stand-in oscillator integrates its phase, so its frequency does not depend on the step, and the
# settling run takes 4 ps to keep within the bench's CPU budget. Its loop error was checked once
# against 2 ps and 1 ps runs.
SETTLING_STEP = 4e-12
CHECK_STEP = 1e-12
# The settling run's judged window opens at SETTLE. In CI the run settled at 184, 220 and 164 ns at tt, ss
# and ff, so a run that has not settled by its window is run once more with the window at SETTLE_LONG.
SETTLE = 320e-9
SETTLE_LONG = 640e-9
SETTLING_STAND_INS = ("vco", "cml2cmos", "mmd")
LOCKED_CYCLES = 10
OFFSET = 30e-12
# The half-difference of the pair's own phase error must follow the model's within this share of OFFSET.
PAIR_SHARE = 0.2
# The model runs the pair again with its oscillator's slope scaled by each of these factors, and the
# transistor loop's gain is the factor whose answer fits the pair's best. A fit must land strictly
# inside them.
GAIN_FACTORS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)
# A model whose half-difference moves by less than this share of the start over the factors can't fit one.
GAIN_SPREAD = 0.05
# The transistor run starts in lock only if its oscillator runs at the channel. The stand-in's table came
# within 0.3% of the transistor oscillator, but 0.25% fast at ss is 10 ps a reference cycle, which
# outruns the 30 ps offset within ten cycles, so a start that misses by more than this is retuned once.
TUNE_TOLERANCE = 2e-4
# A divider edge that the PFD takes with the reference held back turns the pump down until the reference
# comes: 20 uA, the least trim, pulls the 1.3 pF of C2 at ss down by 3 mV in 200 ps.
TAKEN_DROP = 1e-3
TAKEN_WINDOW = 200e-12

BLOCKS = ("bias", "pfd", "cp", "lpf", "vset", "vco", "cml2cmos", "mmd")
MIDDLE_TAPS = (1, 2)
# columns of a run's record: refclk, fdiv, clkout, vctl, refcopy, the filter's inner node, fdivclk
COLUMNS = 7
REFERENCE_EDGE = 20e-12
EARLY_WIDTH = REF_PERIOD / 4
MASH_RESET = 0.2e-9
POWER_RAMP = 100e-12
# The oscillator runs alone until DIVIDER_ON, and its frequency is read from FREQUENCY_FROM on, where it
# has settled: at tt it read 4.08419 GHz from 5 to 7.5 ns and 4.08414 GHz from 7.5 to 10 ns, but 0.046%
# slow from 2.5 to 5 ns, over the retune's tolerance.
DIVIDER_ON = 7e-9
FREQUENCY_FROM = 5e-9
# vctl may move this much before the divider powers up. An idle pump moved it by 0.11 to 0.22 mV at ss with
# 0.30 fF a net, and a pump left on by the PFD's start by 183 mV.
IDLE_DRIFT = 2e-3
COPY_EDGE = 1e-9


class LoopError(RuntimeError):
    pass


# ngspice runs and their cost

class Runs:
    """Runs decks one after another and keeps the CPU seconds and transistor count of each."""

    def __init__(self, folder):
        self.folder = folder
        self.cost = {}

    def run(self, deck, name, minutes=600):
        before = spicerun.cpu_seconds()
        text = cosim.check_log(spicerun.run_deck(deck, name, self.folder, minutes=minutes))
        self.cost[name] = (spicerun.cpu_seconds() - before, transistors(text))
        return text

    def print(self):
        for name, (seconds, devices) in self.cost.items():
            print(f"cpu_s_{name} = {seconds:.1f}")
            print(f"devices_{name} = {devices}")


def transistors(log):
    """Transistors in the expanded listing that a deck prints with 'listing expand'."""
    listing = [word.lower() for word in re.findall(r"(?m)^\s*\d+\s*:\s*(\S+)", log)]
    if not listing:
        raise LoopError("the log holds no expanded listing to count devices in")
    return sum(1 for word in listing if word[0] in "mn")


# oscillator characterization

def bracketing_codes(mid_frequency, target=TARGET, codes=32):
    """The two neighbouring codes whose mid-window frequencies bracket the target, by a search that calls
    mid_frequency(code) once a step. The frequency rises with the code.

    The search keeps a bisection's bracket, so it ends on the same pair, but it measures the code where the
    target is expected on a log scale from the codes measured so far. That takes three or four steps
    where bisection takes five.
    """
    low, high = 0, codes - 1
    measured = {}
    while high - low > 1:
        code = expected_code(measured, target, low, high)
        frequency = mid_frequency(code)
        if not math.isfinite(frequency) or frequency <= 0:
            raise LoopError(f"band {code} gave no frequency at the mid tap")
        measured[code] = frequency
        low, high = (code, high) if frequency < target else (low, code)
    return low, high


def expected_code(measured, target, low, high):
    """The code strictly inside (low, high) nearest where the target falls: the bracket's middle at first,
    then on the line through the two measured codes nearest the target, in log frequency over code."""
    if not measured:
        return (low + high) // 2
    nearest = sorted(measured, key=lambda code: abs(math.log(measured[code] / target)))[:2]
    slope = math.log(CODE_STEP)
    if len(nearest) == 2:
        fitted = math.log(measured[nearest[1]] / measured[nearest[0]]) / (nearest[1] - nearest[0])
        if fitted > 0:
            slope = fitted
    where = nearest[0] + math.log(target / measured[nearest[0]]) / slope
    return min(max(round(where), low + 1), high - 1)


def oscillator_table(folder, window, step=PAIR_STEP):
    """f(code, vctl) of the bands that band choice needs inside the control window `window` (V), fed from
    bias, loaded as in pll_core and read at the transistor runs' own step: {code: (vctl array, frequency
    array)}, and the codes measured beyond the two that bracket the channel at the mid tap."""
    import vco

    def measure(codes, taps):
        return vco.measure_codes(codes, taps, folder, step)

    def whole_bands(codes):
        runs = measure(codes, vco.TAPS)
        return {code: (np.array([runs[(code, tap)].vctl for tap in vco.TAPS]),
                       np.array([runs[(code, tap)].freq for tap in vco.TAPS])) for code in codes}

    # Bracketed on the mean of the two middle taps, as band search counts, so that the window's centre
    # lies between the two codes. On the lower middle tap alone the ss run took band 23 with the channel
    # at 0.349 V, where band 22 holds it at 0.384 V.
    def mid_window(code):
        runs = measure([code], MIDDLE_TAPS)
        return float(np.mean([runs[(code, tap)].freq for tap in MIDDLE_TAPS]))

    low, high = bracketing_codes(mid_window)
    table = whole_bands([low, high])
    try:
        bands.choose_band(table, TARGET, window)
        return table, []
    except bands.NoBandError:
        pass

    # Neither band holds the channel inside the control window, so the next code out on each side is
    # measured as well, and the bench says so.
    further = [code for code in (low - 1, high + 1) if 0 <= code < len(vco.CODES)]
    print(f"# oscillator table: neither band {low} nor band {high} holds {TARGET / 1e9:.4f} GHz inside the "
          f"control window, so band{'s' if len(further) > 1 else ''} {' and '.join(map(str, further))} "
          f"{'are' if len(further) > 1 else 'is'} measured too")
    table.update(whole_bands(further))
    return table, further


def stand_in_table(volts, freqs, points=STAND_IN_POINTS):
    """The measured table as the stand-in oscillator's `points` knots: every measured point is kept, and
    where there are fewer, the widest segments are split at their middles, so the stand-in's f(vctl) is
    the model's piecewise-linear table itself."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.shape != freqs.shape or volts.ndim != 1 or len(volts) < 2 or not np.all(np.isfinite(volts)) \
            or not np.all(np.isfinite(freqs)):
        raise LoopError("the oscillator table is not two equal columns of numbers")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise LoopError("the oscillator table repeats a control voltage")
    if len(volts) > points:
        raise LoopError(f"the oscillator table has {len(volts)} points, the stand-in takes {points}")
    while len(volts) < points:
        widest = int(np.argmax(np.diff(volts)))
        volts = np.insert(volts, widest + 1, (volts[widest] + volts[widest + 1]) / 2)
        freqs = np.insert(freqs, widest + 1, (freqs[widest] + freqs[widest + 1]) / 2)
    return volts, freqs


def filter_impedance(runs, stand_ins):
    """The loop filter's impedance from 1 to 100 MHz, from a small-signal run of the filter cell."""
    cell = "lpf_behav" if "lpf" in stand_ins else "lpf"
    deck = "\n".join([
        "* loop filter impedance",
        spicerun.header_lines(),
        *([f'.include "{ROOT}/bench/behav/lpf_behav.sp"'] if "lpf" in stand_ins else []),
        f"Xlpf vctl 0 {cell}",
        "Iin 0 vctl dc 0 ac 1",
        "Rdc vctl 0 1t",
        ".control",
        "ac dec 100 1meg 100meg",
        "wrdata filter.dat real(v(vctl)) imag(v(vctl))",
        "listing expand",
        ".endc",
        ".end",
    ])
    runs.run(deck, "filter")
    frequency, values = spicerun.read_wrdata(runs.folder / "filter.dat", 2)
    return frequency, values[:, 0] + 1j * values[:, 1]


def open_loop(frequency, impedance, current, gain):
    """Icp Kvco Z(jw) / (N s), with Kvco in Hz/V."""
    return current * gain * impedance / (MEAN_RATIO * 2j * math.pi * frequency)


def crossover(frequency, impedance, current, gain):
    """Unit-gain frequency of the open loop and the phase margin there."""
    loop = open_loop(frequency, impedance, current, gain)
    below = np.flatnonzero(np.abs(loop) < 1)
    if below.size == 0 or below[0] == 0:
        raise LoopError("the open loop does not cross unit gain between 1 and 100 MHz")
    index = below[0]
    share = (0 - np.log(abs(loop[index - 1]))) / (np.log(abs(loop[index])) - np.log(abs(loop[index - 1])))
    where = float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))
    phase = np.interp(np.log(where), np.log(frequency), np.unwrap(np.angle(loop)))
    return where, 180 + math.degrees(phase)


def trim_for_crossover(frequency, impedance, gain):
    """The pump code whose crossover lies nearest CROSSOVER, with that crossover and its margin."""
    results = {code: crossover(frequency, impedance, code * PUMP_LSB, gain) for code in TRIM_CODES}
    code = min(results, key=lambda code: abs(math.log(results[code][0] / CROSSOVER)))
    return (code, *results[code])


# the model's parameters

def model_parameters(folder, table, title):
    """The model's parameter file at the corner with the measured bands alone, the nominal pump, the vset
    taps and time constant, and the loop filter. The transistor loop has no mismatch draw, so the model
    that it is held against takes the nominal pump, not the worst seed that the model's own rows take."""
    vdd = spicerun.corner_param("vdd")
    curve = pump.nominal_curve(folder)
    print(f"pump_curve_retried = {curve['retried']}")
    taps, tau = loop_model.vset_measurements(folder, vdd)
    lpf = charge.subckt_params(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "lpf")
    low, high = bands.control_window(vdd)
    values = {"ref_period_s": REF_PERIOD, "vdd": vdd, "r1_ohm": lpf["r1"] * spicerun.corner_param("rfac"),
              "c1_f": lpf["c1"] * spicerun.corner_param("cfac"), "c2_f": lpf["c2"] * spicerun.corner_param("cfac"),
              "window_low_v": low, "window_high_v": high, "vset_tau_s": tau,
              "icp_lsb_a": float(curve["icp_lsb_a"]), "pump_code": int(curve["code"]), "taps": taps,
              "pump": (np.asarray(curve["offsets_s"], float), np.asarray(curve["charge_c"], float)),
              "vco": dict(table)}
    path = Path(folder) / "params_nominal.txt"
    loop_model.write_params(path, values, title)
    loop_model.read_params(path, codes=sorted(table))
    return path


# decks

def core_netlist(stand_ins, vco_table=None, only=BLOCKS, name="pll_core_probed", exposed=()):
    """pll_core as written, with the chosen blocks swapped for their stand-ins. Each block's supply pin
    is brought out on its own port, so that the bench can feed every block from a source of its own.
    With `only`, the other blocks are left out and the `exposed` inner nets are brought out as ports too
    (operating-point decks)."""
    text = (ROOT / "spice" / "pll_core.sp").read_text()
    body = re.search(r"(?ims)^\.subckt\s+pll_core\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise LoopError("spice/pll_core.sp holds no pll_core subcircuit")
    ports, lines = body[1].split(), []
    for line in body[2].splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            lines.append(line)
            continue
        cell = words[-1]
        if cell not in BLOCKS:
            raise LoopError(f"pll_core instantiates an unknown block {cell}")
        if cell not in only:
            continue
        nodes = [f"vdd_{cell}" if node == "vdd" else node for node in words[1:-1]]
        extra = ""
        if cell in stand_ins:
            if cell == "vco":
                extra = " " + " ".join(f"v{index + 1}={volts:.6g} f{index + 1}={freq:.6g}"
                                       for index, (volts, freq) in enumerate(zip(*vco_table)))
            cell += "_behav"
        lines.append(f"{words[0]} {' '.join(nodes)} {cell}{extra}")
    supplies = [f"vdd_{cell}" for cell in BLOCKS]
    ports = [port for port in ports if port != "vdd"] + supplies + list(exposed)
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]), ports


# Groups of blocks whose operating points converge on their own. The whole loop has none, so the run
# starts from these. The PFD is left out, because its latches have no single operating point, and it
# starts from its precharged store nodes. A group's operating point fails under one set of options for
# about one preset in fourteen, and we have not seen it fail under all of them, so they are tried in turn.
BIAS_GROUPS = {
    "pump": (("bias", "cp", "lpf", "vset"), ("itl1=5000 itl6=5000 rshunt=1e12", "klu abstol=1e-11 rshunt=1e12",
                                              "klu abstol=1e-11 itl1=5000 itl6=5000 rshunt=1e8")),
    "oscillator": (("bias", "vco", "cml2cmos"), ("klu abstol=1e-11 rshunt=1e8", "rshunt=1e8",
                                                 "itl1=5000 itl6=5000 rshunt=1e8")),
}


def operating_point(runs, run_name, group, stand_ins, band, trim, preset):
    """Node voltages inside the core at the DC operating point of one group of blocks, with vctl held at
    the preset and the pump switched off: {'xcore.node': volts}."""
    blocks, choices = BIAS_GROUPS[group]
    blocks = tuple(block for block in blocks if block not in stand_ins)
    if not blocks:
        return {}
    core, ports = core_netlist(stand_ins, only=blocks, name=f"pll_core_{group}",
                               exposed=("vctl", "up", "upb", "dn", "dnb"))
    wiring = {"refclk": "0", "fdiv": "0", "vss": "0", "up": "0", "dn": "0", "upb": "pump_off", "dnb": "pump_off"}
    failures = []
    for attempt, options in enumerate(choices):
        try:
            text = runs.run(operating_deck(group, core, ports, wiring, options, band, trim, preset),
                            f"{run_name}_op_{group}{attempt}")
            break
        except spicerun.SimulationError as failure:
            failures.append(str(failure))
    else:
        raise LoopError(f"no operating point for the {group} blocks: {'; '.join(failures)}")
    found = dict(re.findall(r"(?m)^((?:xcore\.[\w.#]+)|iref)\s+=\s+(\S+)$", text))
    if len(found) < 2:
        raise LoopError(f"the {group} operating point printed no core node")
    nets = net_blocks()
    return {node: float(value) for node, value in found.items()
            if "#" not in node and determined(node, blocks, stand_ins, nets)}


def net_blocks():
    """The blocks on each net of pll_core: {net: {block}}."""
    text = (ROOT / "spice" / "pll_core.sp").read_text()
    nets = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            for net in words[1:-1]:
                nets.setdefault(net, set()).add(words[-1])
    return nets


def determined(node, blocks, stand_ins, nets):
    """Whether a group's operating point sets a node as the whole loop would. A node inside a block, or
    the bench's own iref, is set by any group that holds the block. A net of the core between blocks is
    set only by a group that holds every transistor block on it: a bias output whose load is left out
    of the group rises to the supply (the pump's bias input reads 0.70 V in the oscillator group against
    0.31 V in the pump group at tt)."""
    parts = node.split(".")
    if parts[0] != "xcore" or len(parts) > 2:
        return True
    return nets.get(parts[1], set()) - set(stand_ins) <= set(blocks)


def ports_blocks(core):
    return {line.split()[-1] for line in core.splitlines() if line.lower().startswith("x")}


def operating_deck(group, core, ports, wiring, options, band, trim, preset):
    return "\n".join([
        f"* operating point of the {group} blocks",
        spicerun.header_lines(),
        core,
        f".option {options}",
        *(f"V{port} {port} 0 {{vdd}}" for port in ports if port.startswith("vdd_")),
        "Vsoc vsoc 0 {vdd}",
        "Iref vsoc iref 10u",
        f"Vpreset vctl 0 {preset:.6g}",
        "Vpumpoff pump_off 0 {vdd}",
        *(f"Vtie_{name}{bit} {name}{bit} 0 {'{vdd}' if value >> bit & 1 else 0}"
          for name, value in (("b", band), ("t", trim)) for bit in range(5)),
        "Vhold hold 0 0",
        "Vs0 s0 0 0",
        "Vs1 s1 0 0",
        *(f"Vn{bit} n{bit} 0 {'{vdd}' if N_INT >> bit & 1 else 0}" for bit in range(5)),
        *([] if "cml2cmos" in ports_blocks(core) else ["Vclkout clkout 0 0"]),
        f"Xcore {' '.join(wiring.get(port, port) for port in ports)} pll_core_{group}",
        ".control",
        "op",
        "print all",
        "listing expand",
        ".endc",
        ".end",
    ])


def tie_lines(name, value, bits, supply):
    cells = []
    for index in range(bits):
        kind = "TIEHIx1_ASAP7_75t_L" if value >> index & 1 else "TIELOx1_ASAP7_75t_L"
        cells.append(f"Xtie_{name}{index} 0 {supply} {name}{index} {kind}")
    return cells


def divider_states(folder):
    """State table of the divider stand-in: count c, output high for four counts, next count from the ratio."""
    lines = ["* count output ratio[4:0] -> next count"]
    for count in range(31):
        for ratio in range(32):
            bits = " ".join(str(ratio >> bit & 1) for bit in range(4, -1, -1))
            following = 0 if count + 1 >= max(ratio, 2) else count + 1
            head = f"{count} {'1s' if count < 4 else '0s'}" if ratio == 0 else "     "
            lines.append(f"{head} {bits} -> {following}")
    (folder / "mmd_behav.states").write_text("\n".join(lines) + "\n")


def reference_source(name, node, rising, early=None):
    """Reference source for the kit buffer that follows it. It stays low until its first rising edge at
    `rising`, then runs at 250 MHz with edges of about REFERENCE_EDGE (10 to 90%). With `early`, one more
    high pulse of EARLY_WIDTH starts at that time. The waveform is smooth everywhere so that it sets no
    breakpoint."""
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi / REF_PERIOD * REFERENCE_EDGE)
    start = rising - REF_PERIOD / 4
    train = f"(1 + tanh({sharpness:.4g}*cos({2 * math.pi / REF_PERIOD:.8g}*max(time - {start:.9g}, 0))))/2"
    if early is None:
        return f"{name} {node} 0 V = {{vdd}}*(1 - {train})"
    edge = 2 * math.atanh(0.8) / REFERENCE_EDGE
    pulse = (f"(1 + tanh({edge:.4g}*(time - {early:.9g})))*(1 - tanh({edge:.4g}*(time - {early + EARLY_WIDTH:.9g})))/4")
    return f"{name} {node} 0 V = {{vdd}}*(1 - {train}*(1 - {pulse}))"


def initial_lines(preset, zero, stand_ins, operating, band, trim):
    """.ic lines: the filter at the preset, the bias blocks at their operating points, the PFD idle with
    its store nodes precharged, and a 10 mV imbalance that starts the oscillator. The supplies and the
    static inputs are listed too, at the values their sources give them."""
    state = {f"vdd_{block}": "{vdd}" for block in BLOCKS if block != "mmd"}
    state.update({node: "{vdd}" for node in ("vlogic", "vsoc")})
    state.update(refdrive=0, refcopydrive=0)
    # The ratio bits of a stand-in divider come straight from the modulator's bridge, which takes no .ic.
    codes = (("b", band), ("t", trim)) + ((("n", mash.RESET_RATIO),) if "mmd" not in stand_ins else ())
    state.update({f"{name}{bit}": "{vdd}" if value >> bit & 1 else 0 for name, value in codes for bit in range(5)})
    state.update(hold=0, s0=0, s1=0)
    state.update(operating)
    state["xcore.vctl"] = preset
    state[f"xcore.xlpf.{filter_node(stand_ins)}"] = zero
    # The PFD starts idle with both flip-flops' outputs held high as well as their store nodes. With the
    # store nodes alone the operating point chose the latch state, and at ss with 0.30 fF a net the
    # transistor pair's first probe started with up asserted.
    if "pfd" not in stand_ins:
        state.update({f"xcore.xpfd.{node}": "{vdd}" for node in ("refstore", "fbstore", "refout", "fbout")})
    if "vco" not in stand_ins and "xcore.outp" in state:
        state["xcore.outp"] += 0.01
    items = [f"v({node})={value if isinstance(value, str) else format(value, '.6g')}" for node, value in state.items()]
    return [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def filter_node(stand_ins):
    """The node between R1 and C1 of the loop filter."""
    return "mid" if "lpf" in stand_ins else "zero"


# The whole loop has no operating point of its own (latches, keepers, the oscillator), so every run
# starts from the operating points of its bias blocks, found one group at a time. No run starts with uic,
# because uic starts the devices' inner nodes at zero, and the charge that this puts on the large gates of
# `bias` takes tens of nanoseconds to leave: the transistor oscillator runs up to 36% fast meanwhile, and
# in a run with stand-ins the pump's bias input starts 0.07 V high at tt, so the pump runs about half as
# strong again through the first pair. The .ic values hold their nodes while ngspice finds the rest.
START_NOTE = ["* The .ic values, from the operating points of the bias blocks, hold their nodes while the",
              "* operating point of the rest is found, and the run starts from there."]


def loop_deck(title, data, stand_ins, band, trim, first_edge, stop, max_step, window, initial, vco_table=None,
              early=None, copy=True, options="loop"):
    """The closed-loop deck. Kit cells that feed or load only stand-ins are left out, because the extracted
    cells cost more than the blocks around them: the band ties before a stand-in oscillator, the clock
    load after a stand-in buffer, and the ratio buffers and modulator clock buffer around a stand-in
    divider. Without `copy`, the copy of the reference path is left out too."""
    core, ports = core_netlist(stand_ins, vco_table)
    divider = "mmd" not in stand_ins
    if not copy:
        initial = [line.replace(" v(refcopydrive)=0", "") for line in initial]
    supplies = [port for port in ports if port.startswith("vdd_")]
    includes = [f'.include "{ROOT}/bench/behav/{cell}_behav.sp"' for cell in BLOCKS if cell in stand_ins]
    if "mmd" not in stand_ins:
        includes.append(f'.include "{ROOT}/spice/mmd.sp"')
    start, end = window
    rows = [
        f"* {title}",
        spicerun.header_lines(),
        *includes,
        core,
        spicerun.option_line(options),
        "",
        "* supplies: one source for each analog block, one for the logic side",
        "* The divider is powered up only once the oscillator runs. Its power-up edge reaches the PFD, so the",
        "* reference gives one edge against it before its steady train.",
        "* Each source feeds its rail through 10 mohm, so that the rail can carry an .ic, which KLU refuses on",
        "* a node tied straight to a source.",
        *(f"V{supply} {supply}_source 0 pwl(0 0 {DIVIDER_ON:.6g} 0 {DIVIDER_ON + POWER_RAMP:.6g} {{vdd}})"
          if supply == "vdd_mmd" else f"V{supply} {supply}_source 0 {{vdd}}" for supply in supplies),
        *(f"R{supply} {supply}_source {supply} 10m" for supply in supplies),
        "Vlogic vlogic_source 0 {vdd}",
        "Rlogic vlogic_source vlogic 10m",
        "Vsoc vsoc_source 0 {vdd}",
        "Rsoc vsoc_source vsoc 10m",
        "Iref vsoc iref 10u",
        "",
        "* reference through a kit buffer",
        "* The source is a clipped cosine rather than a pulse. A pulse puts a breakpoint on every edge, and",
        "* the PFD and modulator events that fall within a femtosecond of one stop the run with a timestep",
        "* too small.",
        reference_source("Brefsrc", "refsrc", first_edge, early),
        "Rrefsrc refsrc refdrive 100",
        "Xrefbuf 0 vlogic refdrive refclk BUFx2_ASAP7_75t_L",
        "",
        *([
            "* copy of the reference path with an early edge, for its delay (the capacitor stands for the PFD)",
            reference_source("Brefcopy", "refcopysrc", COPY_EDGE),
            "Rrefcopy refcopysrc refcopydrive 100",
            "Xrefcopy 0 vlogic refcopydrive refcopy BUFx2_ASAP7_75t_L",
            "Crefcopy refcopy 0 0.5f",
        ] if copy else ["Vrefcopy refcopy 0 0"]),
        "",
        "* static codes",
        *(tie_lines("b", band, 5, "vlogic") if "vco" not in stand_ins else []),
        *tie_lines("t", trim, 5, "vlogic"),
        "Xtie_hold 0 vlogic hold TIELOx1_ASAP7_75t_L",
        "Xtie_s0 0 vlogic s0 TIELOx1_ASAP7_75t_L",
        "Xtie_s1 0 vlogic s1 TIELOx1_ASAP7_75t_L",
        "",
        "* modulator on the logic clock",
        "Xfdivbuf 0 vlogic fdiv fdivclk BUFx2_ASAP7_75t_L" if divider else "Rfdivclk fdiv fdivclk 1",
        cosim.mash_lines("fdivclk", ["n4", "n3", "n2", "n1", "n0"], reset=MASH_RESET, n_int=N_INT, n_frac=N_FRAC,
                         vdd="vlogic", vss="0", buffers=divider).rstrip(),
        "",
        *(["* clock output into a clock-tree buffer", "Xclkload 0 vlogic clkout clkbuf BUFx2_ASAP7_75t_L"]
          if "cml2cmos" not in stand_ins else []),
        "",
        f"Xcore {' '.join('0' if port == 'vss' else port for port in ports)} pll_core_probed",
        "",
        *START_NOTE,
        *initial,
        "",
        *(f".meas tran i_{supply} avg i(V{supply}) from={start:.6g} to={end:.6g}" for supply in supplies),
        f".meas tran vctl_avg avg v(xcore.vctl) from={start:.6g} to={end:.6g}",
        "* Only what the bench reads is kept. With every node kept, the run fills the memory after about",
        "* 240,000 time points and ends with a timestep too small.",
        f".save v(refclk) v(fdiv) v(clkout) v(xcore.vctl) v(refcopy) v(xcore.xlpf.{filter_node(stand_ins)}) v(fdivclk) "
        + " ".join(f"i(V{supply})" for supply in supplies),
        "* The analysis is started here and not by a .tran line, which batch mode would run a second time.",
        ".control",
        f"tran 1p {stop:.6g} 0 {max_step:.6g}",
        f"wrdata {data} v(refclk) v(fdiv) v(clkout) v(xcore.vctl) v(refcopy) v(xcore.xlpf.{filter_node(stand_ins)}) "
        "v(fdivclk)",
        "listing expand",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(rows) + "\n"


# closed-loop runs

@dataclass
class LoopRun:
    name: str
    time: np.ndarray
    values: np.ndarray         # refclk, fdiv, clkout, vctl, refcopy, the filter's inner node, the modulator's clock
    log: str
    first_edge: float          # the reference train's first edge at its source (s)
    power_up_edge: float       # the divider's first full edge after it powers up (s)
    path_delay: float          # reference source to refclk (s)
    stop: float
    start_frequency: float     # oscillator before the divider powers up, with vctl at its start (Hz)
    first_frequency: float     # the same before any retune (Hz)
    vctl_shift: float          # the retune's shift of vctl and the filter's inner node (V)


@dataclass
class Start:
    """The state from which closed-loop runs start, and what its probes found."""
    name: str
    stand_ins: tuple
    band: int
    trim: int
    vco_table: object
    max_step: float
    initial: list              # .ic lines
    power_up_edge: float       # the divider's first edge that the PFD takes (s)
    first_cycle: float         # from that edge to the divider's next full edge (s)
    path_delay: float          # reference source to refclk (s)
    early: float               # the early reference edge at its source (s)
    answered: float            # the divider's first edge after the early pair (s)
    index: int                 # the entry of the modulator's sequence whose period that edge starts
    modulator: float           # the modulator's own phase at the first pair (s)
    frequency: float           # oscillator before the divider powers up, after any retune (Hz)
    first_frequency: float     # the same before any retune (Hz)
    vctl_shift: float          # the retune's shift of vctl and the filter's inner node (V)
    options: str               # the solver options of its runs (a kind of spicerun.OPTIONS)


def prepare(runs, name, stand_ins, band, trim, vctl, zero, vco_table, max_step, tune_gain=None, options="loop"):
    """The start of closed-loop runs with vctl and the filter's inner node at `zero`: the operating points
    and the two probes that place the reference train, which depend on the state alone. With `tune_gain`
    (Hz/V), a start whose oscillator misses the channel by more than TUNE_TOLERANCE is moved once along
    that gain, vctl and the inner node together, so that the runs start in lock. `options` names the
    solver options of every run from this start."""
    vdd = spicerun.corner_param("vdd")

    # First feedback edge, with the reference held back. The deck is the closed loop's own up to its
    # first reference edge, so the divider's power-up resolves the same way in both runs.
    # The stop time is kept off the grid of the other breakpoints: a run that ends on one can stop with a
    # timestep too small at its very last point.
    probe_stop = DIVIDER_ON + 8.0037e-9

    def probe(suffix, title, initial, early=None):
        deck = loop_deck(title, f"{name}_{suffix}.dat", stand_ins, band, trim, 1e-6, probe_stop, max_step,
                         (DIVIDER_ON, probe_stop), initial, vco_table, early, options=options)
        runs.run(deck, f"{name}_{suffix}")
        return spicerun.read_wrdata(runs.folder / f"{name}_{suffix}.dat", COLUMNS)

    def following(time, values, edge):
        """The divider's full edges after the one that the PFD took."""
        found = waves.full_edges(time, values[:, 1], vdd)
        found = found[found > edge + REF_PERIOD / 8]
        if found.size == 0:
            raise LoopError(f"{name}: the divider gave no full edge after its power-up edge in the probe")
        return found

    def start(vctl, zero, tag=""):
        operating = {}
        for group in BIAS_GROUPS:
            operating.update(operating_point(runs, name + tag, group, stand_ins, band, trim, vctl))
        initial = initial_lines(vctl, zero, stand_ins, operating, band, trim)
        time, values = probe("first_edge" + tag, f"bedframe-pll loop, {name} run, first feedback edge", initial)
        drift = idle_drift(time, values[:, 3], DIVIDER_ON)
        if drift > IDLE_DRIFT:
            raise LoopError(f"{name}: vctl moved by {drift * 1e3:.3g} mV before the divider powered up, so the "
                            f"PFD did not start idle")
        taken = taken_edge(time, values[:, 1], values[:, 3], vdd, DIVIDER_ON)
        edges = (taken, following(time, values, taken)[0])
        clock = waves.crossings(time, values[:, 2], vdd / 2)
        clock = clock[(clock > FREQUENCY_FROM) & (clock < DIVIDER_ON)]
        if clock.size < 8:
            raise LoopError(f"{name}: the oscillator gave fewer than 8 cycles before the divider powered up")
        return initial, time, values, edges, (clock.size - 1) / (clock[-1] - clock[0])

    initial, time, values, edges, frequency = start(vctl, zero)
    first_frequency, shift = frequency, 0.0
    if tune_gain is not None and abs(frequency / TARGET - 1) > TUNE_TOLERANCE:
        shift = (TARGET - frequency) / tune_gain
        initial, time, values, edges, frequency = start(vctl + shift, zero + shift, "_tuned")
    copies = waves.crossings(time, values[:, 4], vdd / 2)
    copies = copies[copies > COPY_EDGE]
    if copies.size == 0:
        raise LoopError(f"{name}: the copy of the reference path gave no rising edge")
    path_delay = copies[0] - COPY_EDGE

    # The divider's first edge after it powers up reaches the PFD, and alone it would hold the pump
    # down until the first reference edge, so the reference gives one edge against it. The steady train
    # follows, early against the next feedback edge by the run's phase plus the modulator's own phase
    # there, which a locked loop leaves between the edges. The PFD's answer to the first pair moves that
    # edge, so a second short run with the early edge finds it.
    early = edges[0] - path_delay
    time, values = probe("first_pair", f"bedframe-pll loop, {name} run, feedback edge after the early pair",
                         initial, early)
    answered = following(time, values, edges[0])
    clocks = waves.crossings(time, values[:, 6], vdd / 2)
    taken = int(np.count_nonzero((clocks > MASH_RESET) & (clocks < answered[0] + REF_PERIOD / 8)))
    index = sequence_index(taken, "mmd" in stand_ins)
    mean_phase = mash.mean_quantization_phase(N_INT, N_FRAC)
    sequence = lock.modulator_phase(mash.ratios(N_INT, N_FRAC, index + 1), MEAN_RATIO, mean_phase,
                                    REF_PERIOD / MEAN_RATIO)
    return Start(name, tuple(stand_ins), band, trim, vco_table, max_step, initial, float(edges[0]),
                 float(edges[1] - edges[0]), float(path_delay), float(early), float(answered[0]), index,
                 float(sequence[index]), float(frequency), float(first_frequency), float(shift), options)


def sequence_index(clocks, stand_in):
    """The entry of the modulator's sequence whose period the divider's edge after the early pair starts,
    from the modulator's clock edges up to and including that edge. The stand-in divider takes each ratio
    at once, so the period that an edge starts runs at the ratio that edge clocks out. The transistor
    divider samples its ratio before the edge that starts a period, so the period that an edge starts
    runs at the ratio of the edge before, and its first period at the reset ratio (counted at tt). A runt
    as the transistor divider powers up can clock the modulator without the PFD taking it, which puts the
    first pair one entry later (ff, a runt of 0.52 V), so the clocks are counted and not assumed."""
    index = clocks - (1 if stand_in else 2)
    if not 0 <= index <= 2:
        raise LoopError(f"the modulator took {clocks} clock edges up to the first pair, which puts it outside the "
                        f"first three entries of its sequence")
    return index


def run_from(runs, start, name, phase, length, window_cycles):
    """One closed-loop run from a prepared start, with the reference train placed so that the loop's own
    phase error at its first pair is `phase`, ending `length` after that pair. Supply currents and vctl
    are averaged over the last `window_cycles` reference cycles."""
    first_edge = start.answered - start.modulator - phase - start.path_delay
    if first_edge - start.early < EARLY_WIDTH + 4 * REFERENCE_EDGE:
        raise LoopError(f"{name}: the divider's first cycle after power-up ({start.first_cycle * 1e9:.3g} ns) "
                        f"is too short for the reference's first edge against its end")

    # A stand-in divider runs the same way without the copy of the reference path, which the run then
    # leaves out. A transistor divider keeps it, so that its power-up resolves as in the probes.
    stop = first_edge + length
    window = (stop - window_cycles * REF_PERIOD, stop)
    deck = loop_deck(f"bedframe-pll closed loop, {name} run, 16 + 1/3", f"{name}.dat", start.stand_ins, start.band,
                     start.trim, first_edge, stop, start.max_step, window, start.initial, start.vco_table, start.early,
                     copy="mmd" not in start.stand_ins, options=start.options)
    text = runs.run(deck, name)
    time, values = spicerun.read_wrdata(runs.folder / f"{name}.dat", COLUMNS)
    return LoopRun(name, time, values, text, first_edge, start.power_up_edge, start.path_delay, stop, start.frequency,
                   start.first_frequency, start.vctl_shift)


def idle_drift(time, vctl, until):
    """The span of vctl from the start of a probe up to `until`, over which the PFD sees no edge."""
    time, vctl = np.asarray(time, float), np.asarray(vctl, float)
    if time.ndim != 1 or time.size < 2 or vctl.shape != time.shape or not np.all(np.isfinite(vctl)):
        raise LoopError("the probe's record needs equal finite columns of time and vctl")
    before = vctl[time < until]
    if before.size < 2:
        raise LoopError(f"the probe holds no record before {until * 1e9:.3g} ns")
    return float(before.max() - before.min())


def taken_edge(time, fdiv, vctl, supply, after):
    """The divider's first edge that the PFD takes, in a probe whose reference is held back: the first rising
    crossing of half the supply after `after` that the pump answers by pulling vctl down, by TAKEN_DROP
    within TAKEN_WINDOW, as it holds down until the reference comes. A runt pulse as the transistor
    divider powers up may or may not be taken (one that peaked at 0.46 V was not, at tt; one that peaked
    at 0.50 V was, at ss), so the pulse's shape decides nothing."""
    time, fdiv, vctl = (np.asarray(column, float) for column in (time, fdiv, vctl))
    if time.ndim != 1 or time.size < 2 or fdiv.shape != time.shape or vctl.shape != time.shape:
        raise LoopError("the probe's record needs equal columns of time, fdiv and vctl")
    if not (np.all(np.isfinite(fdiv)) and np.all(np.isfinite(vctl))):
        raise LoopError("the probe's record holds a value that is not finite")
    rising = waves.crossings(time, fdiv, supply / 2)
    for edge in rising[rising > after]:
        if edge + TAKEN_WINDOW > time[-1]:
            break
        if np.interp(edge, time, vctl) - np.interp(edge + TAKEN_WINDOW, time, vctl) > TAKEN_DROP:
            return float(edge)
    raise LoopError(f"no divider edge after {after * 1e9:.3g} ns made the pump pull vctl down by "
                    f"{TAKEN_DROP * 1e3:g} mV within {TAKEN_WINDOW * 1e12:g} ps")


def loop_edges(run, vdd):
    """Reference edges from the train's first, feedback edges after the power-up edge, and divider input
    edges once the divider is powered."""
    reference, feedback, fin = (waves.crossings(run.time, run.values[:, column], vdd / 2) for column in range(3))
    return (reference[reference > run.first_edge - REF_PERIOD / 8],
            feedback[feedback > run.power_up_edge + REF_PERIOD / 8], fin[fin > DIVIDER_ON])


def expected_ratios(run):
    return mash.ratios(N_INT, N_FRAC, int(run.stop / REF_PERIOD) + 8)


def settling_verdict(run, vdd, mean_phase):
    """The edge judgement of a run from the phase step, and its lock verdict over the last cycles."""
    reference, feedback, fin = loop_edges(run, vdd)
    judgement = lock.judge(reference, feedback, fin, expected_ratios(run), MEAN_RATIO, mean_phase, REF_PERIOD,
                           JUDGED_CYCLES)
    vctl = spicerun.measured(run.log, "vctl_avg")
    return judgement, lock.verdict(judgement, vctl, bands.control_window(vdd), PHASE_LIMIT, RMS_LIMIT,
                                   window=JUDGED_CYCLES)


def idle_levels(run, judgement, column, cycles):
    """A node's value half a reference period after each of the last `cycles` paired reference edges,
    when the pump is idle."""
    instants = judgement.times[-cycles:] + REF_PERIOD / 2
    if instants[-1] > run.time[-1]:
        instants = instants[:-1]
    return np.interp(instants, run.time, run.values[:, column])


@dataclass
class Response:
    periods: int               # divider periods counted
    count_errors: int          # periods that differ from the ratio asked
    offset: float              # the loop's own phase error at the first pair (s)
    offset_end: float          # the same at the first pair of the last judged cycle (s)
    times: np.ndarray          # reference edge of each judged cycle, from the first pair (s)
    own: np.ndarray            # the loop's own phase error at that edge (s)
    frequency: np.ndarray      # oscillator frequency from that edge to the next (Hz)


def locked_response(run, vdd, mean_phase, cycles=LOCKED_CYCLES):
    """Divider counts, and over each of the first `cycles` reference cycles of a short run started in lock
    the loop's own phase error at its first edge and the oscillator's frequency through it."""
    reference, feedback, fin = loop_edges(run, vdd)
    feedback = feedback[feedback <= fin[-1]]
    counted = lock.count_ratios(fin, feedback)
    expected = expected_ratios(run)

    # A divider whose first counted period runs at the reset ratio, before the modulator's first ratio
    # reaches it, would match no stretch of the sequence, so the sequence is matched from the second period.
    # counted[i] is expected[i - 1 + later].
    later, errors = lock.align(counted[1:], expected, tail=counted.size - 1, least=8)

    times, raw, paired = lock.pair_edges(reference, feedback)
    first = int(np.searchsorted(feedback, paired[0]))
    phase = lock.modulator_phase(expected, MEAN_RATIO, mean_phase, REF_PERIOD / MEAN_RATIO)

    # Where the first counted period lies one period before the sequence, the edge that starts it takes
    # the sequence's first phase less what that period at the reset ratio added.
    if later == 0:
        phase = np.concatenate(([phase[0] - (counted[0] - MEAN_RATIO) * REF_PERIOD / MEAN_RATIO], phase))
    reach = first + max(later - 1, 0) + np.arange(raw.size)
    if reach[0] < 0 or reach[-1] >= phase.size:
        raise LoopError(f"{run.name}: the pairs fall outside the modulator's sequence")
    own = raw - phase[reach]

    # oscillator cycles at each reference edge, interpolated between its output edges
    if times.size < cycles + 1 or times[0] < fin[0] or times[cycles] > fin[-1]:
        raise LoopError(f"{run.name}: the output edges do not cover {cycles} reference cycles from the first pair")
    counts = np.interp(times[:cycles + 1], fin, np.arange(fin.size, dtype=float))
    frequency = np.diff(counts) / np.diff(times[:cycles + 1])
    return Response(counted.size, errors, float(own[0]), float(own[cycles - 1]), times[:cycles] - times[0],
                    own[:cycles], frequency)


@dataclass
class PairVerdict:
    right: bool
    start: float               # half-difference of the own phase error, ahead less behind, at the first pair (s)
    end: float                 # the same at the last cycle (s)
    frequency_move: float      # mean half-difference of the oscillator frequency over the cycles (Hz)
    model_start: float         # the model's half-difference at the first pair (s)
    model_end: float           # and at the last cycle (s)
    model_difference: float    # largest difference between the two half-differences (s)
    reasons: list


def half_difference(ahead, behind):
    """Half the difference, ahead less behind, of each of the pair's per-cycle columns."""
    return tuple((first - second) / 2 for first, second in zip(ahead, behind))


def cycles_path(folder, side):
    """The cycle record that the bench leaves for one run of the pair."""
    return Path(folder) / f"transistor_{side}_cycles.txt"


def pair_verdict(ahead, behind, model_ahead, model_behind, offset=OFFSET, share=PAIR_SHARE, period=REF_PERIOD):
    """The loop's answer, judged on half the difference of two runs from the same state and ratio sequence,
    one started ahead and one behind. ahead and behind are (reference edges from the first pair, own phase
    error, oscillator frequency over each cycle), and the model's runs are (reference edges from the first
    pair, loop error), in seconds and hertz, cycle by cycle.

    The half-difference cancels the modulator's charge, a common frequency offset and any common pull.
    Its frequency must move the way that reduces its phase error. The own error is the feedback edge less
    the reference edge, so a positive error (reference ahead) needs a faster oscillator. Its own phase
    error must follow the model's within share times offset at every cycle. A loop that does not answer
    at all keeps its starting difference, so the model's must move by more than twice that tolerance, or
    the two could not be told apart. A record that can't be judged raises."""
    if not offset > 0 or not 0 < share < 0.5:
        raise LoopError("the pair's offset must be positive and its share between 0 and 0.5")
    columns = checked_records((("ahead", ahead, 3), ("behind", behind, 3), ("model ahead", model_ahead, 2),
                               ("model behind", model_behind, 2)), period)

    half, frequency_half = half_difference(columns[0][1:], columns[1][1:])
    move = float(np.mean(frequency_half))
    model = (columns[2][1] - columns[3][1]) / 2
    difference = float(np.max(np.abs(half - model)))
    moved = float(np.max(np.abs(model - model[0])))

    reasons = []
    if not abs(half[0]) >= offset / 2:
        reasons.append(f"the runs start only {2 * half[0] * 1e12:.2f} ps apart")
    if not np.sign(move) == np.sign(half[0]):
        reasons.append(f"the frequency moves by {move / 1e6:+.4g} MHz against a start of {half[0] * 1e12:+.2f} ps")
    if not moved > 2 * share * offset:
        reasons.append(f"the model moves by {moved * 1e12:.2f} ps, too little to tell a loop from none")
    if not difference <= share * offset:
        reasons.append(f"the own phase error leaves the model's by {difference * 1e12:.2f} ps")
    return PairVerdict(not reasons, float(half[0]), float(half[-1]), move, float(model[0]), float(model[-1]),
                       difference, reasons)


def checked_records(records, period):
    """Each (label, record, width) as `width` float columns, cycle by cycle: equal columns of three or more
    finite values, reference edges rising, and every record over the same cycles within a quarter period
    of the first one's edges. A record that can't be judged raises."""
    columns = []
    for label, record, width in records:
        try:
            arrays = [np.asarray(column, float) for column in record]
        except (TypeError, ValueError):
            raise LoopError(f"the {label} record is not columns of numbers") from None
        if len(arrays) != width or any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
            raise LoopError(f"the {label} record needs {width} equal columns")
        if arrays[0].size < 3 or not all(np.all(np.isfinite(array)) for array in arrays):
            raise LoopError(f"the {label} record is shorter than three cycles or holds a value that is not finite")
        if np.any(np.diff(arrays[0]) <= 0):
            raise LoopError(f"the {label} record's reference edges do not rise")
        columns.append(arrays)
    sizes = {arrays[0].size for arrays in columns}
    if len(sizes) != 1:
        raise LoopError(f"the pair's records cover {sorted(sizes)} cycles")
    times = columns[0][0]
    if any(np.max(np.abs(arrays[0] - times)) > period / 4 for arrays in columns[1:]):
        raise LoopError("the pair's records are not aligned cycle by cycle")
    return columns


# the loop's gain against the model's

def scaled_band(volts, freqs, start, factor):
    """One band of the model's table with its slope scaled by `factor` about its frequency at `start` (V).
    The table is piecewise linear, so scaling its points scales the slope everywhere, and the model starts
    on the same frequency.

    The factor goes on the oscillator and not on the pump. The pump's curve also holds its charge at zero
    offset (reset overlap and mismatch), which a scaled pump would scale with it."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2 or np.any(np.diff(volts) <= 0) \
            or not np.all(np.isfinite(freqs)):
        raise LoopError("the band's table is not a rising column of vctl and one of frequencies")
    if not (math.isfinite(factor) and factor > 0):
        raise LoopError(f"a gain factor of {factor!r} is not positive")
    if not volts[0] <= start <= volts[-1]:
        raise LoopError(f"the start {start:.4f} V lies outside the band's table")
    centre = float(np.interp(start, volts, freqs))
    scaled = centre + factor * (freqs - centre)
    if np.any(scaled <= 0):
        raise LoopError(f"a gain factor of {factor:g} takes the band's table below zero hertz")
    return volts, scaled


def gain_params(params, band, start, factor, path):
    """A copy of the model's parameter file with band `band` scaled by `factor` about `start`."""
    values = loop_model.read_params(params, codes=(band,))
    values["vco"][band] = scaled_band(*values["vco"][band], start, factor)
    loop_model.write_params(path, values, f"{Path(params).name} with band {band}'s slope times {factor:g} "
                                          f"about {start:.6f} V")
    return path


@dataclass
class GainFit:
    ratio: float               # the transistor loop's gain over the model's
    residual: float            # rms difference of the half-differences at that ratio (s)
    sensitivity: float         # rms move of the model's half-difference for 0.1 of gain there (s)
    error_move: float          # largest move of the ratio that a difference of 1 s at every cycle can make


def fit_gain(ahead, behind, models, period=REF_PERIOD):
    """The ratio of the transistor loop's gain to the model's, from the pair's half-difference of own phase
    error. ahead and behind are as in pair_verdict, and models maps each gain factor to the model's
    (ahead, behind) runs from the same start at that factor, each (reference edges from the first pair,
    loop error). Between two neighbouring factors the model's half-difference is taken as linear in the
    factor, cycle by cycle, and the ratio is the factor that fits the pair's half-difference least squares
    over the cycles. An answer at or beyond the factors run, or a record that can't be judged, raises."""
    try:
        factors = sorted(float(factor) for factor in models)
    except (TypeError, ValueError):
        raise LoopError("the gain factors are not numbers") from None
    if len(factors) < 3 or len(set(factors)) != len(factors) or not all(math.isfinite(factor) and factor > 0
                                                                          for factor in factors):
        raise LoopError("the fit needs three or more distinct positive gain factors")
    records = [("ahead", ahead, 3), ("behind", behind, 3)]
    for factor in factors:
        runs = models[factor]
        if not isinstance(runs, (tuple, list)) or len(runs) != 2:
            raise LoopError(f"the model at gain {factor:g} needs an ahead and a behind run")
        records += [(f"model ahead at gain {factor:g}", runs[0], 2), (f"model behind at gain {factor:g}", runs[1], 2)]
    columns = checked_records(records, period)

    half = half_difference(columns[0][1:2], columns[1][1:2])[0]
    model = np.array([(columns[index][1] - columns[index + 1][1]) / 2 for index in range(2, len(columns), 2)])
    if not abs(half[0]) > 0:
        raise LoopError("the pair starts with no difference")
    if np.max(np.abs(model[:, 0] - half[0])) > 0.05 * abs(half[0]):
        raise LoopError("the model's runs do not start where the pair does")
    if not np.max(np.abs(model[-1] - model[0])) > GAIN_SPREAD * abs(half[0]):
        raise LoopError("the model's half-difference hardly moves with its gain, so no gain can be fitted")

    # closed form on each segment between factors, where the residual is quadratic in the share
    best = None
    for index in range(len(factors) - 1):
        slope = model[index + 1] - model[index]
        share = float(np.clip(np.dot(slope, half - model[index]) / np.dot(slope, slope), 0, 1)) \
            if np.dot(slope, slope) > 0 else 0.0
        residual = float(np.sum((half - model[index] - share * slope) ** 2))
        if best is None or residual < best[0]:
            best = (residual, index, share, slope)
    residual, index, share, slope = best
    width = factors[index + 1] - factors[index]
    ratio = factors[index] + share * width
    if not factors[0] < ratio < factors[-1]:
        raise LoopError(f"the pair fits a gain of {ratio:g}, at the end of the factors run "
                        f"({factors[0]:g} to {factors[-1]:g}), so the answer may lie beyond them")
    derivative = slope / width
    return GainFit(ratio, math.sqrt(residual / half.size), 0.1 * float(np.sqrt(np.mean(derivative ** 2))),
                   float(np.sum(np.abs(derivative)) / np.dot(derivative, derivative)))


def settling_rerun(judgement, result, vctl, window):
    """Whether a settling run's verdict failed only because its loop had not settled by its judged window,
    with vctl inside the control window `window` (V), so that the same run with a longer settling can tell.
    A loop whose wander has settled about a steady offset is not run again, because a later window cannot
    move the offset."""
    late = not math.isfinite(result.settle) or result.settle > result.window_start
    return bool(not result.locked and late and not result.steady and not judgement.slips
                and not judgement.ratio_errors and window[0] <= vctl <= window[1])


def powers(run, vdd):
    return {cell: -spicerun.measured(run.log, f"i_vdd_{cell}") * vdd for cell in BLOCKS}


def print_figures(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def verdict_figures(judgement, result):
    figures = {
        "locked": int(result.locked),
        "phase_error_ps": judgement.phase_error * 1e12,
        "offset_ps": result.offset * 1e12,
        "wander_ps": result.wander * 1e12,
        "wander_rms_ps": result.wander_rms * 1e12,
        "steady": int(result.steady),
        "worst_mean_ps": result.worst_mean * 1e12,
        "rms_ps": result.rms * 1e12,
        "window_start_ns": result.window_start * 1e9,
        "slips": judgement.slips,
        "ratio_errors": judgement.ratio_errors,
        "step_ps": judgement.loop_error[0] * 1e12,
    }
    # A run that never settles prints no settling time, which fails any row that reads it.
    if math.isfinite(result.settle):
        figures["settle_ns"] = result.settle * 1e9
    if math.isfinite(result.drift):
        figures["drift_ps"] = result.drift * 1e12
    return figures


def step_check(coarse, fine):
    """Largest difference of the 8-cycle mean loop error, and of the single cycles, between two runs over
    the first run's judged window (s). Cycles are matched by their time from each run's first pair."""
    ours = coarse.times[-JUDGED_CYCLES:] - coarse.times[0]
    theirs = fine.times - fine.times[0]
    index = np.searchsorted(theirs, ours).clip(1, theirs.size - 1)
    index -= np.abs(theirs[index - 1] - ours) < np.abs(theirs[index] - ours)
    if np.max(np.abs(theirs[index] - ours)) > REF_PERIOD / 4:
        raise LoopError("the two settling runs do not cover the same cycles")
    first, second = coarse.loop_error[-JUDGED_CYCLES:], fine.loop_error[index]
    means = lock.running_mean(first) - lock.running_mean(second)
    return float(np.max(np.abs(means))), float(np.max(np.abs(first - second)))


def load_pair(folder):
    """The pair's half-difference from the cycle records that a run of this bench leaves in `folder`:
    (reference edges from the first pair, half the difference of the own phase error, ahead less behind,
    and of the oscillator frequency), in seconds and hertz."""
    columns = []
    for side in ("ahead", "behind"):
        path = cycles_path(folder, side)
        if not path.is_file():
            raise LoopError(f"{path} is missing")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError:
            raise LoopError(f"{path} holds a line that is not three numbers") from None
        if data.shape[1] != 3 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
            raise LoopError(f"{path} is not a whole cycle record of the pair")
        columns.append(data)
    ahead, behind = columns
    if ahead.shape != behind.shape or np.max(np.abs(ahead[:, 0] - behind[:, 0])) > REF_PERIOD / 4:
        raise LoopError(f"the pair's records in {folder} are not aligned cycle by cycle")
    return (ahead[:, 0], *half_difference(ahead[:, 1:].T, behind[:, 1:].T))


def pair_step_check(coarse, fine, offset=OFFSET):
    """How far two runs of the pair at different steps answer apart: the largest difference of their own
    phase error half-differences over the cycles, each scaled to a start of `offset` (the loop is linear
    in it, and the runs start a little apart), and the same of their frequency half-differences (s, Hz).
    coarse and fine are load_pair's (edges, half own error, half frequency)."""
    (times, half, move), (fine_times, fine_half, fine_move) = coarse, fine
    if times.size != fine_times.size or np.max(np.abs(times - fine_times)) > REF_PERIOD / 4:
        raise LoopError("the two pairs do not cover the same cycles")
    if not (abs(half[0]) > 0 and abs(fine_half[0]) > 0):
        raise LoopError("a pair starts with no difference, so its answer can't be scaled")
    scale, fine_scale = offset / half[0], offset / fine_half[0]
    return (float(np.max(np.abs(half * scale - fine_half * fine_scale))),
            float(np.max(np.abs(move * scale - fine_move * fine_scale))))


def save_record(path, judgement, step):
    np.savetxt(path, np.column_stack([judgement.times, judgement.raw_error, judgement.loop_error]),
               header=f"maximum step {step:g} s\nreference_edge_s raw_error_s loop_error_s")


def load_record(path):
    """A phase error record of save_record: a Judgement with the times and errors, and its step (s)."""
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    found = re.match(r"# maximum step (\S+) s", path.read_text())
    data = np.loadtxt(path, ndmin=2)
    if not found or data.shape[1] != 3 or data.shape[0] < JUDGED_CYCLES:
        raise LoopError(f"{path} is not a whole phase error record")
    return lock.Judgement(data[:, 0], data[:, 1], data[:, 2], None, 0, 0, float("nan"), float("nan")), float(found[1])


# main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors from the phase step")
    parser.add_argument("--step-check", metavar="FOLDER", nargs="*",
                        help="the settling run alone at --check-step, compared over the judged window with the "
                             "settling runs of earlier runs of this bench in each FOLDER")
    parser.add_argument("--check-step", type=float, default=CHECK_STEP, help="maximum step of the step check")
    parser.add_argument("--settling-step", type=float, default=SETTLING_STEP, help="maximum step of the settling run")
    parser.add_argument("--settle", type=float, default=SETTLE, help="time allowed to settle before the judged cycles")
    parser.add_argument("--pair-step", type=float, default=PAIR_STEP,
                        help="maximum step of the transistor pair and of the oscillator table it is fitted to")
    parser.add_argument("--compare-pairs", nargs=2, metavar=("COARSE", "FINE"),
                        help="compare the transistor pairs that two runs of this bench left in their folders, "
                             "and stop")
    args = parser.parse_args()

    if args.compare_pairs:
        coarse, fine = (load_pair(path) for path in args.compare_pairs)
        phase, frequency = pair_step_check(coarse, fine)
        print(f"pair_step_check_ps = {phase * 1e12:.3f}")
        print(f"pair_step_check_mhz = {frequency / 1e6:.4f}")
        return

    folder = spicerun.run_dir()
    runs = Runs(folder)
    started = spicerun.cpu_seconds()
    vdd = spicerun.corner_param("vdd")
    window = bands.control_window(vdd)
    divider_states(folder)
    mean_phase = mash.mean_quantization_phase(N_INT, N_FRAC)

    # band, preset and trim
    step = MAX_STEP if args.full else args.pair_step
    table, further = oscillator_table(folder, window, step)
    table_seconds = spicerun.cpu_seconds() - started
    band, preset, gain = bands.choose_band(table, TARGET, window)
    frequency, impedance = filter_impedance(runs, ())
    trim, bandwidth, margin = trim_for_crossover(frequency, impedance, gain)
    vco_table = stand_in_table(*table[band])
    print(f"# oscillator table: bands {', '.join(map(str, sorted(table)))} at four taps")
    print(f"table_bands = {len(table)}")
    print(f"transistor_step_ps = {step * 1e12:g}")
    print(f"table_bands_added = {len(further)}")

    def table_frequency(volts):
        return float(np.interp(volts, *vco_table, left=np.nan, right=np.nan))

    def settling_run(name, stand_ins, step, again=False):
        """The run from the phase step and its verdict. With `again`, a run whose loop had not settled by
        its judged window (settling_rerun) is run once more from the same start with the window at
        SETTLE_LONG."""
        start = prepare(runs, name, stand_ins, band, trim, preset, preset, vco_table, step)
        print(f"{name}_sequence_index = {start.index}")

        def judged(label, settle):
            run = run_from(runs, start, label, STEP, settle + JUDGED_CYCLES * REF_PERIOD, JUDGED_CYCLES)
            return (run, *settling_verdict(run, vdd, mean_phase))

        run, judgement, result = judged(name, args.settle)
        rerun = again and args.settle < SETTLE_LONG and settling_rerun(
            judgement, result, spicerun.measured(run.log, "vctl_avg"), window)
        if rerun:
            print(f"# {name} run: {'; '.join(result.reasons)}, with its window at {args.settle * 1e9:.0f} ns, so it "
                  f"is run again with the window at {SETTLE_LONG * 1e9:.0f} ns")
            run, judgement, result = judged(f"{name}_long", SETTLE_LONG)
        print(f"settling_rerun = {int(rerun)}")
        return run, judgement, result

    # the settling run at another step, against earlier runs
    if args.step_check is not None:
        _, fine, fine_result = settling_run("settling", SETTLING_STAND_INS, args.check_step)
        print_figures("settling_", verdict_figures(fine, fine_result))
        save_record(folder / "settling_phase_error.txt", fine, args.check_step)
        for index, other in enumerate(args.step_check):
            coarse, step = load_record(Path(other) / "settling_phase_error.txt")
            means, cycles = step_check(coarse, fine)
            print(f"# step check {index}: {args.check_step * 1e12:g} ps against {step * 1e12:g} ps in {other}")
            print(f"step_check{index}_mean_ps = {means * 1e12:.3f}")
            print(f"step_check{index}_cycle_ps = {cycles * 1e12:.3f}")
            print(f"step_check{index}_agrees = {int(means <= 1e-12)}")
        runs.print()
        print(f"cpu_s = {spicerun.cpu_seconds() - started:.1f}")
        return

    # the whole loop on transistors
    if args.full:
        run, judgement, result = settling_run("full", (), MAX_STEP, again=True)
        print(f"locked = {int(result.locked)}")
        print_figures("full_", verdict_figures(judgement, result))
        print_figures("full_", {"vctl_v": spicerun.measured(run.log, "vctl_avg")})
        power = powers(run, vdd)

    # settling run with stand-ins
    else:
        run, judgement, result = settling_run("settling", SETTLING_STAND_INS, args.settling_step, again=True)
        print_figures("settling_", verdict_figures(judgement, result))
        print_figures("settling_", {"vctl_v": spicerun.measured(run.log, "vctl_avg")})
        for reason in result.reasons:
            print(f"# settling run: {reason}")
        save_record(folder / "settling_phase_error.txt", judgement, args.settling_step)

        # ten cycles on transistors from the settling run's state, once ahead and once behind
        vctl = float(np.mean(idle_levels(run, judgement, 3, JUDGED_CYCLES)))
        zero = float(np.mean(idle_levels(run, judgement, 5, JUDGED_CYCLES)))
        local_gain = (table_frequency(vctl + 0.01) - table_frequency(vctl - 0.01)) / 0.02
        if not local_gain > 0:
            raise LoopError(f"the oscillator table gives no gain at {vctl:.4f} V")
        start = prepare(runs, "transistor", (), band, trim, vctl, zero, None, step, tune_gain=local_gain,
                        options="transistor loop")
        pair = {}
        for side, sign in (("ahead", 1), ("behind", -1)):
            locked_run = run_from(runs, start, f"transistor_{side}", judgement.phase_error + sign * OFFSET,
                                  (LOCKED_CYCLES + 0.5) * REF_PERIOD, LOCKED_CYCLES)
            pair[side] = (locked_run, locked_response(locked_run, vdd, mean_phase),
                          spicerun.measured(locked_run.log, "vctl_avg"))
            np.savetxt(cycles_path(folder, side),
                       np.column_stack([pair[side][1].times, pair[side][1].own, pair[side][1].frequency]),
                       header="reference_edge_from_first_pair_s own_phase_error_s oscillator_hz")
        print_figures("transistor_", {
            "start_vctl_v": vctl + start.vctl_shift,
            "start_zero_v": zero + start.vctl_shift,
            "reference_delay_ps": start.path_delay * 1e12,
            "sequence_index": start.index,
            "start_frequency_ghz": start.frequency / 1e9,
            "vctl_shift_mv": start.vctl_shift * 1e3,
            "start_channel_error_pct": 100 * (start.frequency / TARGET - 1),
        })
        for side, (locked_run, answer, side_vctl) in pair.items():
            print_figures(f"{side}_", {
                "periods": answer.periods,
                "count_errors": answer.count_errors,
                "offset_ps": answer.offset * 1e12,
                "offset_end_ps": answer.offset_end * 1e12,
                "start_frequency_error_pct": 100 * (locked_run.first_frequency / table_frequency(vctl) - 1),
                "vctl_v": side_vctl,
            })
        run = pair["ahead"][0]
        power = powers(run, vdd)

        # the model's parameters at the corner: the measured bands, the nominal pump, vset and the filter
        before = spicerun.cpu_seconds()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        params = model_parameters(folder, table, f"loop_tran bench at {corner}, bands "
                                  f"{', '.join(map(str, sorted(table)))} with the nominal pump (schematic)")
        blocks_seconds = spicerun.cpu_seconds() - before
        binary = loop_model.built()

        # the model from the settling run's start, over the settling
        settled = lock.settle_index(judgement.loop_error, PHASE_LIMIT)
        cycles = (settled if settled is not None else judgement.loop_error.size - JUDGED_CYCLES) + 1
        ours = (judgement.times[:cycles] - judgement.times[0], judgement.loop_error[:cycles])
        model = loop_model.run_static(params, band, trim, preset, STEP, N_INT, N_FRAC, cycles + 2, folder, binary,
                                      name="static_nominal")
        theirs = (model["ref_s"][:cycles] - model["ref_s"][0], model["loop_error_s"][:cycles])
        step_error = lock.step_error_pct(ours, theirs, STEP, REF_PERIOD)
        np.savetxt(folder / "model_phase_error_nominal.txt", np.column_stack([model["ref_s"], model["loop_error_s"]]),
                   header="reference_edge_s loop_error_s")

        # The model from the transistor pair's start, with the same first-pair phases. The model starts both
        # filter capacitors at vctl, where the transistor start holds the inner node within about a tenth
        # of a millivolt of it.
        def model_pair(path, tag=""):
            sides = {}
            for side, (_, answer, _) in pair.items():
                model = loop_model.run_static(path, band, trim, vctl + start.vctl_shift, answer.offset, N_INT,
                                              N_FRAC, LOCKED_CYCLES + 4, folder, binary, name=f"pair_{side}{tag}")
                sides[side] = (model["ref_s"][:LOCKED_CYCLES] - model["ref_s"][0], model["loop_error_s"][:LOCKED_CYCLES])
            return sides

        modelled = model_pair(params)
        answers = {side: (answer.times, answer.own, answer.frequency) for side, (_, answer, _) in pair.items()}
        pair_result = pair_verdict(answers["ahead"], answers["behind"], modelled["ahead"], modelled["behind"])

        # the pair against the model at each gain factor
        try:
            scaled = {}
            for factor in GAIN_FACTORS:
                path = params if factor == 1 else gain_params(params, band, vctl + start.vctl_shift, factor,
                                                              folder / f"params_gain_{factor:g}.txt")
                sides = model_pair(path, f"_gain_{factor:g}")
                scaled[factor] = (sides["ahead"], sides["behind"])
            fitted = fit_gain(answers["ahead"], answers["behind"], scaled)
            np.savetxt(folder / "gain_fit.txt", np.column_stack(
                [answers["ahead"][0], (answers["ahead"][1] - answers["behind"][1]) / 2,
                 *((ahead[1] - behind[1]) / 2 for ahead, behind in scaled.values())]),
                header="reference_edge_from_first_pair_s pair_half_s "
                       + " ".join(f"model_half_at_{factor:g}_s" for factor in scaled))
        except (LoopError, loop_model.ModelError) as failure:
            # The lock rows keep their verdict, and the gain's row fails on its missing figure.
            fitted = None
            print(f"# gain fit: {failure}")
            print(f"loop_tran gain fit: {failure}", file=sys.stderr)
        for reason in pair_result.reasons:
            print(f"# transistor pair: {reason}")
        counted = all(answer.count_errors == 0 for _, answer, _ in pair.values())
        inside = all(window[0] <= side_vctl <= window[1] for _, _, side_vctl in pair.values())
        print(f"locked = {int(result.locked and counted and pair_result.right and inside)}")
        print_figures("pair_", {
            "offset_ps": pair_result.start * 1e12,
            "offset_end_ps": pair_result.end * 1e12,
            "frequency_move_mhz": pair_result.frequency_move / 1e6,
            "model_offset_end_ps": pair_result.model_end * 1e12,
            "model_difference_ps": pair_result.model_difference * 1e12,
            "right": int(pair_result.right),
        })
        if fitted is not None:
            print_figures("", {"gain_ratio": fitted.ratio, "gain_fit_residual_ps": fitted.residual * 1e12,
                               "gain_sensitivity_ps": fitted.sensitivity * 1e12,
                               "gain_ratio_per_ps": fitted.error_move * 1e-12})
        print(f"step_error_pct = {step_error:.2f}")
        print_figures("model_", {"compared_cycles": cycles, "step_ps": theirs[1][0] * 1e12,
                                 "cpu_s_blocks": blocks_seconds, "cpu_s": spicerun.cpu_seconds() - before - blocks_seconds})

    # power over the measured window of the last run, all transistors
    print(f"power_mw = {sum(power.values()) * 1e3:.4f}")
    print_figures(f"{run.name}_", {f"power_{cell}_mw": value * 1e3 for cell, value in power.items()})

    # preset, and the design estimates from the oscillator table and the nominal pump current
    print(f"band_code = {band}")
    print(f"trim_code = {trim}")
    print(f"preset_vctl_v = {preset:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"pump_estimate_ua = {trim * PUMP_LSB * 1e6:.1f}")
    print(f"crossover_estimate_mhz = {bandwidth / 1e6:.2f}")
    print(f"margin_estimate_deg = {margin:.1f}")

    # cost
    print(f"cpu_s_table = {table_seconds:.1f}")
    runs.print()
    print(f"cpu_s = {spicerun.cpu_seconds() - started:.1f}")
    if args.full:
        save_record(folder / "full_phase_error.txt", judgement, MAX_STEP)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, bands.BandError, lock.LockError, loop_model.ModelError, spicerun.SimulationError,
            cosim.CosimError, waves.WaveError, charge.ChargeError) as failure:
        print(f"loop_tran failed: {failure}", file=sys.stderr)
        sys.exit(1)
