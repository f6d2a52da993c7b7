#!/usr/bin/env python3
"""Closed loop of bedframe-pll on a fractional channel: preset, phase step and lock judgement."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

import cosim
import lock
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
CONTROL_WINDOW = (0.30, 0.50)
PHASE_LIMIT = 5e-12
JUDGED_CYCLES = 32

BLOCKS = ("bias", "pfd", "cp", "lpf", "vset", "vco", "cml2cmos", "mmd")
REFERENCE_EDGE = 20e-12
MASH_RESET = 0.2e-9
POWER_RAMP = 100e-12
DIVIDER_ON = 10e-9
COPY_EDGE = 1e-9


class LoopError(RuntimeError):
    pass


# ngspice runs and their cost

class Runs:
    """Runs decks one after another and keeps the CPU seconds and transistor count of each."""

    def __init__(self, folder):
        self.folder = folder
        self.cost = {}

    def run(self, deck, name, minutes=100, listed=False):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = cosim.check_log(spicerun.run_deck(deck, name, self.folder, minutes=minutes))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cost[name] = (seconds, transistors(text) if listed else None)
        return text


def transistors(log):
    """Transistors in the expanded listing that a deck prints with 'listing expand': all of them, and
    those inside the loop core."""
    listing = [word.lower() for word in re.findall(r"(?m)^\s*\d+\s*:\s*(\S+)", log)]
    if not listing:
        raise LoopError("the log holds no expanded listing to count devices in")
    devices = [word for word in listing if word[0] in "mn"]
    return len(devices), sum(1 for word in devices if word.startswith(("n.xcore.", "m.xcore.")))


# oscillator characterization

def oscillator_table(folder):
    """f(code, vctl) of the bands near the channel: {code: (vctl array, frequency array)}."""
    import vco
    return vco.bands_near(TARGET, folder=folder)


def choose_band(table):
    """The band whose control window holds the channel nearest its centre, the preset vctl in it, and the
    oscillator gain there (Hz/V)."""
    best = None
    for code, (volts, freqs) in sorted(table.items()):
        volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
        order = np.argsort(volts)
        volts, freqs = volts[order], freqs[order]
        if np.any(np.diff(freqs) <= 0):
            raise LoopError(f"band {code}: frequency does not rise with vctl")
        low, high = np.interp(CONTROL_WINDOW, volts, freqs)
        if not low <= TARGET <= high:
            continue
        preset = float(np.interp(TARGET, freqs, volts))
        offset = abs(preset - sum(CONTROL_WINDOW) / 2)
        if best is None or offset < best[0]:
            slopes = np.diff(freqs) / np.diff(volts)
            middles = (volts[:-1] + volts[1:]) / 2
            gain = float(np.interp(preset, middles, slopes))
            best = (offset, code, preset, gain)
    if best is None:
        raise LoopError(f"no band holds {TARGET / 1e9:.4f} GHz inside the control window")
    return best[1:]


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


def operating_point(runs, group, stand_ins, band, trim, preset):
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
            text = runs.run(operating_deck(group, core, ports, wiring, options, band, trim, preset), f"op_{group}{attempt}")
            break
        except spicerun.SimulationError as failure:
            failures.append(str(failure))
    else:
        raise LoopError(f"no operating point for the {group} blocks: {'; '.join(failures)}")
    found = dict(re.findall(r"(?m)^((?:xcore\.[\w.#]+)|iref)\s+=\s+(\S+)$", text))
    if len(found) < 2:
        raise LoopError(f"the {group} operating point printed no core node")
    return {node: float(value) for node, value in found.items() if "#" not in node}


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
    high pulse of REF_PERIOD / 4 starts at that time. The waveform is smooth everywhere so that it sets no
    breakpoint."""
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi / REF_PERIOD * REFERENCE_EDGE)
    start = rising - REF_PERIOD / 4
    train = f"(1 + tanh({sharpness:.4g}*cos({2 * math.pi / REF_PERIOD:.8g}*max(time - {start:.9g}, 0))))/2"
    if early is None:
        return f"{name} {node} 0 V = {{vdd}}*(1 - {train})"
    edge = 2 * math.atanh(0.8) / REFERENCE_EDGE
    pulse = (f"(1 + tanh({edge:.4g}*(time - {early:.9g})))*(1 - tanh({edge:.4g}*(time - {early + REF_PERIOD / 4:.9g})))/4")
    return f"{name} {node} 0 V = {{vdd}}*(1 - {train}*(1 - {pulse}))"


def initial_lines(preset, stand_ins, operating, band, trim):
    """.ic lines: the filter at the preset, the bias blocks at their operating points, the PFD idle with
    its store nodes precharged, and a 10 mV imbalance that starts the oscillator. Under uic a capacitor
    starts with the difference of the .ic values at its ends, and 0 V stands for every node without one,
    so the supplies and the static inputs are listed too. Without them a capacitor from a gate to a
    supply would lift that gate by vdd at the first step."""
    state = {f"vdd_{block}": "{vdd}" for block in BLOCKS if block != "mmd"}
    state.update({node: "{vdd}" for node in ("vlogic", "vsoc")})
    state.update(refdrive=0, refcopydrive=0)
    state.update({f"{name}{bit}": "{vdd}" if value >> bit & 1 else 0
                  for name, value in (("b", band), ("t", trim), ("n", mash.RESET_RATIO)) for bit in range(5)})
    state.update(hold=0, s0=0, s1=0)
    state.update(operating)
    state["xcore.vctl"] = preset
    state[f"xcore.xlpf.{'mid' if 'lpf' in stand_ins else 'zero'}"] = preset
    if "pfd" not in stand_ins:
        state.update({"xcore.xpfd.refstore": "{vdd}", "xcore.xpfd.fbstore": "{vdd}"})
    if "vco" not in stand_ins and "xcore.outp" in state:
        state["xcore.outp"] += 0.01
    items = [f"v({node})={value if isinstance(value, str) else format(value, '.6g')}" for node, value in state.items()]
    return [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def loop_deck(title, data, stand_ins, band, trim, first_edge, stop, max_step, window, initial, vco_table=None,
              early=None):
    core, ports = core_netlist(stand_ins, vco_table)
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
        "* KLU, and a current tolerance of 10 pA, because Newton crawls through the kit cells' extracted",
        "* networks under the sparse solver and the default 1 pA.",
        ".option method=trap klu abstol=1e-11",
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
        "* copy of the reference path with an early edge, for its delay (the capacitor stands for the PFD)",
        reference_source("Brefcopy", "refcopysrc", COPY_EDGE),
        "Rrefcopy refcopysrc refcopydrive 100",
        "Xrefcopy 0 vlogic refcopydrive refcopy BUFx2_ASAP7_75t_L",
        "Crefcopy refcopy 0 0.5f",
        "",
        "* static codes",
        *tie_lines("b", band, 5, "vlogic"),
        *tie_lines("t", trim, 5, "vlogic"),
        "Xtie_hold 0 vlogic hold TIELOx1_ASAP7_75t_L",
        "Xtie_s0 0 vlogic s0 TIELOx1_ASAP7_75t_L",
        "Xtie_s1 0 vlogic s1 TIELOx1_ASAP7_75t_L",
        "",
        "* modulator on the logic clock",
        "Xfdivbuf 0 vlogic fdiv fdivclk BUFx2_ASAP7_75t_L",
        cosim.mash_lines("fdivclk", ["n4", "n3", "n2", "n1", "n0"], reset=MASH_RESET, n_int=N_INT, n_frac=N_FRAC,
                         vdd="vlogic", vss="0").rstrip(),
        "",
        "* clock output into a clock-tree buffer",
        "Xclkload 0 vlogic clkout clkbuf BUFx2_ASAP7_75t_L",
        "",
        f"Xcore {' '.join('0' if port == 'vss' else port for port in ports)} pll_core_probed",
        "",
        "* The whole loop has no operating point (latches, keepers, the oscillator), so the run starts with",
        "* uic from the operating points of its bias blocks, found one group at a time.",
        *initial,
        "",
        *(f".meas tran i_{supply} avg i(V{supply}) from={start:.6g} to={end:.6g}" for supply in supplies),
        f".meas tran vctl_avg avg v(xcore.vctl) from={start:.6g} to={end:.6g}",
        "* Only what the bench reads is kept. With every node kept, the run fills the memory after about",
        "* 240,000 time points and ends with a timestep too small.",
        ".save v(refclk) v(fdiv) v(clkout) v(xcore.vctl) v(refcopy) " + " ".join(f"i(V{supply})" for supply in supplies),
        "* The analysis is started here and not by a .tran line, which batch mode would run a second time.",
        ".control",
        f"tran 1p {stop:.6g} 0 {max_step:.6g} uic",
        f"wrdata {data} v(refclk) v(fdiv) v(clkout) v(xcore.vctl) v(refcopy)",
        "listing expand",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(rows) + "\n"


# main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="blocks run as behavioural stand-ins, comma separated")
    # At a 1 ps maximum step every transistor run stopped with a timestep too small just past 238 ns
    # (2^-22 s), so the loop runs at 2 ps. Its phase error settles within 7 ps of the 1 ps run's.
    parser.add_argument("--max-step", type=float, default=2e-12)
    parser.add_argument("--settle", type=float, default=450e-9, help="time allowed to settle before the judged cycles")
    args = parser.parse_args()
    stand_ins = {name for name in args.stand_in.split(",") if name}
    if stand_ins - set(BLOCKS):
        raise LoopError(f"no stand-in for {sorted(stand_ins - set(BLOCKS))}")

    folder = spicerun.run_dir()
    runs = Runs(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = spicerun.corner_param("vdd")
    if "mmd" in stand_ins:
        divider_states(folder)

    # preset and trim
    table = oscillator_table(folder)
    band, preset, gain = choose_band(table)
    frequency, impedance = filter_impedance(runs, stand_ins)
    trim, bandwidth, margin = trim_for_crossover(frequency, impedance, gain)
    volts, freqs = (np.asarray(column, float) for column in table[band])
    points = np.linspace(volts.min(), volts.max(), 5)
    vco_table = (points, np.interp(points, np.sort(volts), freqs[np.argsort(volts)]))

    # bias blocks at their operating points
    operating = {}
    for group in BIAS_GROUPS:
        operating.update(operating_point(runs, group, stand_ins, band, trim, preset))
    initial = initial_lines(preset, stand_ins, operating, band, trim)

    # First feedback edge, with the reference held back. The deck is the closed loop's own up to its
    # first reference edge, so the divider's power-up resolves the same way in both runs.
    # The stop time is kept off the grid of the other breakpoints: a run that ends on one can stop with a
    # timestep too small at its very last point.
    probe_stop = DIVIDER_ON + 8.0037e-9

    def probe(name, title, early=None):
        deck = loop_deck(title, f"{name}.dat", stand_ins, band, trim, 1e-6, probe_stop, args.max_step,
                         (DIVIDER_ON, probe_stop), initial, vco_table, early)
        runs.run(deck, name, listed=True)
        time, values = spicerun.read_wrdata(folder / f"{name}.dat", 5)
        found = waves.crossings(time, values[:, 1], vdd / 2)
        found = found[found > DIVIDER_ON]
        if found.size < 2:
            raise LoopError(f"{name}: the divider gave fewer than two output edges in the 8 ns after it powered up")
        return time, values, found

    time, values, edges = probe("first_edge", "bedframe-pll loop, first feedback edge")
    copies = waves.crossings(time, values[:, 4], vdd / 2)
    copies = copies[copies > COPY_EDGE]
    if copies.size == 0:
        raise LoopError("the copy of the reference path gave no rising edge")
    path_delay = copies[0] - COPY_EDGE

    # The divider's power-up edge reaches the PFD, and alone it would hold the pump down until the first
    # reference edge, so the reference gives one edge against it. The steady train follows, 200 ps
    # early against the next feedback edge plus the modulator's mean quantization phase, which a locked
    # loop leaves between the edges. The PFD's answer to the first pair moves that next edge, so a second
    # short run with the early edge finds it, and the step that the loop saw is printed (step_ps).
    period = REF_PERIOD / MEAN_RATIO
    mean_phase = mash.mean_quantization_phase(N_INT, N_FRAC)
    early = edges[0] - path_delay

    # The same start with the early edge shows where the PFD's answer puts the next feedback edge.
    _, _, answered = probe("first_pair", "bedframe-pll loop, feedback edge after the early pair", early)
    first_edge = answered[1] + period * mean_phase - STEP - path_delay
    if first_edge - early < REF_PERIOD / 4 + 4 * REFERENCE_EDGE:
        raise LoopError(f"the divider's first cycle after power-up ({(edges[1] - edges[0]) * 1e9:.3g} ns) is too "
                        f"short for the reference's first edge against its end")

    # closed loop
    stop = first_edge + args.settle + JUDGED_CYCLES * REF_PERIOD
    window = (stop - JUDGED_CYCLES * REF_PERIOD, stop)
    deck = loop_deck("bedframe-pll closed loop, 16 + 1/3 with a 200 ps phase step", "loop.dat", stand_ins, band,
                     trim, first_edge, stop, args.max_step, window, initial, vco_table, early)
    text = runs.run(deck, "loop", listed=True)
    time, values = spicerun.read_wrdata(folder / "loop.dat", 5)

    # The power-up and the divider's power-up edge are left out.
    reference, feedback, fin = (waves.crossings(time, values[:, column], vdd / 2) for column in range(3))
    reference = reference[reference > first_edge - REF_PERIOD / 8]
    feedback, fin = feedback[feedback > edges[0] + REF_PERIOD / 8], fin[fin > DIVIDER_ON]
    cycles = int((stop - first_edge) / REF_PERIOD) + 8
    expected = mash.ratios(N_INT, N_FRAC, cycles)
    verdict = lock.judge(reference, feedback, fin, expected, MEAN_RATIO, mean_phase, REF_PERIOD, JUDGED_CYCLES)

    vctl = spicerun.measured(text, "vctl_avg")
    powers = {cell: -spicerun.measured(text, f"i_vdd_{cell}") * vdd for cell in BLOCKS}
    locked = (verdict.slips == 0 and abs(verdict.phase_error) <= PHASE_LIMIT
              and CONTROL_WINDOW[0] <= vctl <= CONTROL_WINDOW[1])

    print(f"locked = {int(locked)}")
    print(f"phase_error_ps = {verdict.phase_error * 1e12:.3f}")
    print(f"slips = {verdict.slips}")
    print(f"ratio_errors = {verdict.ratio_errors}")
    print(f"vctl_v = {vctl:.4f}")
    print(f"power_mw = {sum(powers.values()) * 1e3:.4f}")
    for cell, power in powers.items():
        print(f"power_{cell}_mw = {power * 1e3:.4f}")
    print(f"step_ps = {verdict.loop_error[0] * 1e12:.2f}")
    print(f"reference_delay_ps = {path_delay * 1e12:.2f}")
    settle = lock.settle_time(verdict, PHASE_LIMIT)
    if math.isfinite(settle):
        print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"band_code = {band}")
    print(f"trim_code = {trim}")
    print(f"preset_vctl_v = {preset:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"pump_ua = {trim * PUMP_LSB * 1e6:.1f}")
    print(f"crossover_mhz = {bandwidth / 1e6:.2f}")
    print(f"margin_deg = {margin:.1f}")
    seconds, (devices, core) = runs.cost["loop"]
    print(f"cpu_s_loop = {seconds:.1f}")
    print(f"devices_loop = {devices}")
    print(f"devices_core = {core}")
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime)
    print(f"cpu_s = {total:.1f}")
    print(f"devices = {devices}")
    np.savetxt(folder / "phase_error.txt", np.column_stack([verdict.times, verdict.raw_error, verdict.loop_error]),
               header="reference_edge_s raw_error_s loop_error_s")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, lock.LockError, spicerun.SimulationError, cosim.CosimError, waves.WaveError) as failure:
        print(f"loop_tran failed: {failure}", file=sys.stderr)
        sys.exit(1)
