"""Bench for the PFD, charge pump, tap source and bias at one corner."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import bands
import bias_currents
import charge
import pump_amplifiers as amplifiers
import spicerun
import vco as oscillator

# Control window as shares of vdd, and its three points: the ends that every bench takes and the midpoint
WINDOW = (bands.WINDOW_SHARES[0], sum(bands.WINDOW_SHARES) / 2, bands.WINDOW_SHARES[1])
SWEEP_POINTS = 9
PERIOD = 4e-9
FIRST_EDGE = 0.5e-9
# A static run judges its second edge, over a cycle that opens this long before it. Where the operating point
# falls back to a transient (optran), the PFD's starting state from .ic is lost, and the first edges then
# read several hundred ps (ss at -40 C, mismatch seed 9); one whole cycle resets it. The step was checked
# on the first edge, where the net charge differed from a 1 ps run's by at most 0.009 fC (0.2 ps).
STATIC_LEAD = 0.4e-9
STATIC_START = FIRST_EDGE + PERIOD - STATIC_LEAD
# A curve cycle opens this long before its reference edge, so it holds both pulses at +-500 ps.
CURVE_LEAD = 1.5e-9
CODE = 16
SEEDS = list(range(1, 11))
MISMATCH_CELLS = ("pfd", "cp", "bias")
CURVE_OFFSETS = np.round(np.arange(-500e-12, 501e-12, 50e-12), 15)
F_REF = 250e6
CHANNEL = 16 * F_REF
# The specification binds the reference spur at the slow corner only, and the oscillator run that it needs is
# left out elsewhere so that an oscillator failure at another corner cannot hide the pump's own figures.
SPUR_CORNERS = ("ss",)
OPTRAN = spicerun.OPTRAN

# Time step by count. The pump's pulses are its fast events, about 50 ps wide with edges of about 15 ps, so
# a 4 ps step puts four points on an edge. Against a 1 ps run at tt the net charge of a cycle moves by at most
# 0.009 fC (0.2 ps) in the static run and 0.022 fC (0.6 ps) on the curve. At 10 ps and above the OSDI
# transistors return NaN on the first edges.
MAX_STEP = 4e-12
# vset settling run, about five filter time constants at ss, at 100 steps a time constant
SETTLE_STOP = 1.5e-6
SETTLE_STEP = 2e-9


def window(vdd):
    return tuple(share * vdd for share in WINDOW)


def trim_pins(code, high="hi", low="lo"):
    if not 8 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 8 to 31")
    return " ".join(high if code >> bit & 1 else low for bit in range(5))


def pfd_state(instances, vdd):
    """Precharge the PFD store nodes. Without it the operating point fails at ff, and setting the latch
    outputs as well makes the matrix singular at the first iteration."""
    nodes = ("refstore", "fbstore")
    return ".ic " + " ".join(f"v({instance}.{node})={vdd}" for instance in instances for node in nodes)


def header(netlist=None):
    text = spicerun.header_lines()
    if netlist is not None:
        text = text.replace(os.environ["SIGNOFF_NETLIST"], str(netlist))
    return text


# Up and down currents with static switch states
SUPPLIES = ["i(Vbias)", "i(Vdd)"]


def current_deck(codes, vdd, netlist=None, output="currents.txt"):
    low, high = window(vdd)[0], window(vdd)[-1]
    lines = ["pump currents over the control window", header(netlist), spicerun.option_line("pump"),
             "Vdd vdd 0 {vdd}", "Vbias vbias 0 {vdd}", "Vbench vbench 0 {vdd}", f"Vout vout 0 {window(vdd)[1]:.5f}",
             "Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L", "Xlo 0 vbench lo TIELOx1_ASAP7_75t_L"]
    probes = []
    for code in codes:
        for leg, switches in (("up", "hi lo lo hi"), ("dn", "lo hi hi lo")):
            name = f"{leg}{code}"
            # The bias block feeds the pump as in the core; its other outputs go into stand-ins for the
            # vco and vset input diodes.
            lines += [f"Iref{name} vbench iref{name} 10u",
                      f"Xbias{name} iref{name} vco{name} icp{name} vset{name} vbias 0 bias",
                      f"Nvco{name} vco{name} vco{name} 0 0 nmos_lvt l=20n nfin=40",
                      f"Nvset{name} vset{name} vset{name} svset{name} 0 nmos_lvt l=20n nfin=8",
                      f"Rvset{name} svset{name} 0 {{5k*rfac}}",
                      f"Xcp{name} {switches} out{name} icp{name} {trim_pins(code)} vdd 0 cp",
                      f"V{name} out{name} vout 0"]
            probes.append(f"i(V{name})")
    step = (high - low) / (SWEEP_POINTS - 1)
    lines += [".control", OPTRAN, f"dc Vout {low:.6f} {high + step / 2:.6f} {step:.6f}",
              f"wrdata {output} {' '.join(probes + SUPPLIES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def read_currents(path, probes, vdd):
    """Sweep voltages and {probe: current} with the supplies, checked to span the window in SWEEP_POINTS points."""
    probes = probes + SUPPLIES
    volts, table = spicerun.read_wrdata(path, len(probes))
    low, high = window(vdd)[0], window(vdd)[-1]
    if volts.size != SWEEP_POINTS or abs(volts[0] - low) > 1e-6 or abs(volts[-1] - high) > 1e-6:
        raise spicerun.SimulationError(f"{path} does not cover {low:.3f} to {high:.3f} V in {SWEEP_POINTS} points")
    return volts, {probe: table[:, index] for index, probe in enumerate(probes)}


def point_subckt(code):
    return f"""* one window point: drivers, PFD, bias and pump into a fixed control voltage
.subckt point rsrc fsrc out hold vdd vpfd vbias vbench hi lo
Xir 0 vbench rsrc ref INVx2_ASAP7_75t_L
Xif 0 vbench fsrc fb INVx2_ASAP7_75t_L
Xpfd ref fb hold up upb dn dnb vpfd 0 pfd
Iref vbench iref 10u
Xbias iref vco icp vset vbias 0 bias
Nvco vco vco 0 0 nmos_lvt l=20n nfin=40
Nvset vset vset svset 0 nmos_lvt l=20n nfin=8
Rvset svset 0 {{5k*rfac}}
Xcp up upb dn dnb pump icp {trim_pins(code)} vdd 0 cp
Vsense pump out 0
.ends point
"""


def pulse_deck(title, netlist, ref_source, fb_source, stop, output, points, hold="lo", extra=(), settled=False):
    """PFD and pump at each of `points` (volts) in one transient; `extra` probes follow the currents. With
    `settled`, the replica and vbp of every point follow `extra`, so that the run's start can be checked."""
    names = [f"x{index}" for index in range(len(points))]
    # The static pins come from sources, not the kit's tie cells. At ff the 20 nm pump's switching kicked
    # the tie cell's internal gate node through the trim switches' gates until the curve deck stopped with
    # a timestep too small there, under either set of pump options.
    lines = [title, header(netlist), spicerun.option_line("pump"),
             "Vdd vdd 0 {vdd}", "Vpfd vpfd 0 {vdd}", "Vbias vbias 0 {vdd}", "Vbench vbench 0 {vdd}",
             "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             f"Vr rsrc 0 {ref_source}", f"Vf fsrc 0 {fb_source}", point_subckt(CODE)]
    lines += [f"{name} rsrc fsrc out{index} {hold} vdd vpfd vbias vbench hi lo point"
              for index, name in enumerate(names)]
    # Each point's control voltage comes from a source rather than an .ic on a large capacitor, because
    # where the operating point falls back to a transient (optran) the .ic is lost and the point starts
    # near 0 V. A cycle's charge would move a 1 nF preset by microvolts, so the source changes nothing else.
    lines += [f"Vpoint{index} out{index} 0 {volts:.5f}" for index, volts in enumerate(points)]
    lines.append(pfd_state([f"{name}.xpfd" for name in names], "{vdd}"))
    probes = [f"i(v.{name}.vsense)" for name in names] + ["i(Vdd)", "i(Vpfd)"] + list(extra)
    if settled:
        probes += amplifiers.replica_probes([f"{name}.xcp" for name in names])
    lines += [".control", OPTRAN, f"tran {MAX_STEP:.4g} {stop:.4g} 0 {MAX_STEP:.4g}",
              f"wrdata {output} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_source(vdd, delay=0.0):
    """Inverted clock into a kit inverter, so the PFD sees a rising edge at FIRST_EDGE + delay plus whole periods."""
    return f"pulse({vdd} 0 {FIRST_EDGE + delay:.4g} 20p 20p {PERIOD / 2 - 20e-12:.4g} {PERIOD:.4g})"


def stepped_source(vdd, offsets):
    """Like clock_source, with edge k moved by offsets[k]."""
    points = [(0.0, vdd)]
    for index, offset in enumerate(offsets):
        fall = FIRST_EDGE + index * PERIOD + offset
        points += [(fall, vdd), (fall + 20e-12, 0.0), (fall + PERIOD / 2, 0.0), (fall + PERIOD / 2 + 20e-12, vdd)]
    return "pwl(" + " ".join(f"{time:.6e} {volts}" for time, volts in points) + ")"


def static_deck(title, netlist, vdd, output, hold="lo", delay=0.0, extra=(), settled=True):
    stop = STATIC_START + PERIOD + 50e-12
    return pulse_deck(title, netlist, clock_source(vdd), clock_source(vdd, delay), stop, output, window(vdd), hold,
                      extra, settled)


def read_run(path, columns):
    """A transient's wrdata with each repeated time point dropped but the last.

    At some source corners ngspice retries a step below the printed time resolution, so one time appears
    several times with the current of each try. The charge over those repeats is zero."""
    time, data = spicerun.read_wrdata(path, columns)
    keep = np.append(np.diff(time) != 0, True)
    return time[keep], data[keep]


# pump currents, the two supplies, then each point's replica and vbp
STATIC_COLUMNS = 3 * len(WINDOW) + 2


def static_charges(path, vdd=None):
    """Net charge into each window point over the judged cycle, the mean supply currents of pump and PFD, and
    the replica's worst error and vbp's worst drift there. A run whose replica loop had not settled raises."""
    time, data = read_run(path, STATIC_COLUMNS)
    start = STATIC_START
    points = len(WINDOW)
    settling = amplifiers.check_settled(time, data[:, points + 2:2 * points + 2], data[:, 2 * points + 2:],
                                        window(vdd or spicerun.corner_param("vdd")), start, start + PERIOD)
    charges = [charge.net_charge(time, data[:, index], start, start + PERIOD) for index in range(len(WINDOW))]
    inside = (time >= start) & (time <= start + PERIOD)
    span = time[inside][-1] - time[inside][0]
    supply = [-np.trapezoid(data[inside, column], time[inside]) / span for column in (points, points + 1)]
    return np.array(charges), supply, settling


def run_jobs(jobs, folder):
    """run_many for (deck, name) jobs, where a static deck that stops on a timestep runs once more under the
    pump's retry options. At ff with the passives at 1.15 mismatch seed 7's static deck stopped 77 ps after the
    judged cycle's reference edge, on the reference inverter's output, as the curve deck once did."""
    def run(deck, name):
        if name.startswith(("static", "hold")):
            return spicerun.run_retried(deck, name, "pump", "pump retry", folder)[0]
        return spicerun.run_deck(deck, name, folder)

    return dict(zip((name for _, name in jobs), spicerun.run_many(jobs, runner=run)))


def settled_static(folder, deck, name, log, vdd=None):
    """static_charges of a static run. Where its operating point fell back to a transient that left the
    replica loop unsettled, the deck runs once more with each pump's replica and dump nodes set to its point
    for the operating point and the longer fallback behind it, and a second failure raises."""
    try:
        return static_charges(folder / f"{name}.txt", vdd)
    except amplifiers.AmplifierError:
        if not re.search(r"transient op finished successfully", log, re.I):
            raise
    points = [float(volts) for volts in re.findall(r"(?m)^Vpoint\d+ \S+ 0 (\S+)$", deck)]
    if not points or deck.count(OPTRAN) != 1 or deck.count("\n.control\n") != 1:
        raise spicerun.SimulationError(f"{name}: the deck lacks its window points or holds its fallback twice")
    nodeset = amplifiers.settled_nodes([f"x{index}.xcp" for index in range(len(points))], points)
    second = deck.replace("\n.control\n", f"\n{nodeset}\n.control\n").replace(OPTRAN, spicerun.OPTRAN_SETTLE)
    spicerun.run_retried(second, f"{name}_settle", "pump", "pump retry", folder)
    return static_charges(folder / f"{name}.txt", vdd)


# Mismatch seeds
def seed_netlists(folder, library, seeds=SEEDS):
    paths = {}
    for seed in seeds:
        text, _ = charge.with_mismatch(library, MISMATCH_CELLS, seed)
        paths[seed] = Path(folder) / f"cells_seed{seed}.sp"
        paths[seed].write_text(text)
    return paths


def seed_currents(folder, netlists, vdd):
    """{seed: (volts, up, down)} at CODE over the window, up and down as magnitudes."""
    jobs, probes = [], None
    for seed, path in netlists.items():
        deck, probes = current_deck((CODE,), vdd, path, f"currents{seed}.txt")
        jobs.append((deck, f"currents{seed}"))
    spicerun.run_many(jobs)
    currents = {}
    for seed in netlists:
        volts, column = read_currents(Path(folder) / f"currents{seed}.txt", probes, vdd)
        currents[seed] = (volts, np.abs(column[f"i(Vup{CODE})"]), np.abs(column[f"i(Vdn{CODE})"]))
    return currents


# A curve deck that stops with a timestep too small runs again along CURVE_PATHS, each a source shape and a
# set of solver options, until one runs through. The pulse sources' corners are breakpoints, after which
# ngspice restarts with a short first-order step. At ss with 0.30 fF a net and at ss with the passives at
# 0.85, the worst seed stopped on the step after the divider-side source's corner at 34.35 ns, in a quiet
# part of the cycle, under both trapezoidal option sets. Smooth sources, with edges of tanh in time, have no
# breakpoints and run those through, but stop at ff at the reference inverter's output, where the pulse
# sources run. Gear runs all of them, and is last because it reads the curve about 0.03 fC low at tt.
CURVE_PATHS = (("pulse", "pump"), ("pulse", "pump retry"), ("smooth", "pump"), ("pulse", "pump gear"))
# Each smooth edge keeps the midpoint and the maximum slope of the ramp it replaces.
EDGE_RAMP = 20e-12


def smooth_pulses(vdd, falls, width):
    """A B-source expression that idles at vdd and falls to 0 at each of `falls` for `width` (s), with the
    timing of clock_source and stepped_source."""
    if len(falls) == 0 or width <= EDGE_RAMP:
        raise ValueError("a smooth source needs at least one pulse wider than its edges")
    sharpness = 2 / EDGE_RAMP
    pulses = " + ".join(f"(1 + tanh({sharpness:.6g}*(time - {fall + EDGE_RAMP / 2:.6e})))"
                        f"*(1 - tanh({sharpness:.6g}*(time - {fall + width + EDGE_RAMP / 2:.6e})))"
                        for fall in falls)
    return f"V = {vdd}*(1 - ({pulses})/4)"


def smooth_sources(deck, ref, fb):
    """A pulse deck made with both sources at 0 V, with B-sources of the expressions `ref` and `fb` in
    their place."""
    lines = {"Vr rsrc 0 0\n": f"Br rsrc 0 {ref}\n", "Vf fsrc 0 0\n": f"Bf fsrc 0 {fb}\n"}
    for line, source in lines.items():
        if deck.count(line) != 1:
            raise ValueError(f"the pulse deck holds no single line {line.strip()!r}")
        deck = deck.replace(line, source)
    return deck


def curve_deck(netlist, vdd, output, sources="pulse"):
    offsets = np.concatenate(([0.0], CURVE_OFFSETS))
    stop = FIRST_EDGE + PERIOD - CURVE_LEAD + len(CURVE_OFFSETS) * PERIOD + 50e-12
    title = "pump charge against phase offset"
    if sources == "pulse":
        return pulse_deck(title, netlist, clock_source(vdd), stepped_source(vdd, offsets), stop, output,
                          window(vdd)[1:2])
    if sources != "smooth":
        raise ValueError(f"no curve sources called {sources!r}")
    cycles = np.arange(int(np.ceil((stop - FIRST_EDGE) / PERIOD)) + 1)
    ref = smooth_pulses(vdd, FIRST_EDGE + cycles * PERIOD, PERIOD / 2)
    fb = smooth_pulses(vdd, FIRST_EDGE + np.arange(len(offsets)) * PERIOD + offsets, PERIOD / 2)
    deck = pulse_deck(title, netlist, "0", "0", stop, output, window(vdd)[1:2])
    return smooth_sources(deck, ref, fb)


def run_curve_deck(netlist, vdd, output, name, folder, paths=CURVE_PATHS):
    """Run the curve deck along `paths` until one runs through; return the index of that path. Only a
    timestep failure moves on to the next path."""
    failures = []
    for index, (sources, kind) in enumerate(paths):
        deck = spicerun.swap_options(curve_deck(netlist, vdd, output, sources), "pump", kind, name)
        try:
            spicerun.run_deck(deck, name if index == 0 else f"{name}_path{index}", folder)
            return index
        except spicerun.SimulationError as failure:
            if not spicerun.TIMESTEP.search(str(failure)):
                raise
            failures.append(str(failure))
    raise spicerun.SimulationError(f"{name}: every curve path stopped: {'; '.join(failures)}")


def curve_charges(path):
    time, data = read_run(path, 3)
    return charge.charges_per_cycle(time, data[:, 0], FIRST_EDGE + PERIOD - CURVE_LEAD, PERIOD, len(CURVE_OFFSETS))


def seed_sweeps(folder):
    """Every seed's netlist and currents over the window, their mismatch, and the worst seed by it."""
    vdd = spicerun.corner_param("vdd")
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    netlists = seed_netlists(folder, library)
    currents = seed_currents(folder, netlists, vdd)
    mismatch = {seed: charge.worst(charge.mismatch_pct(up, down)) for seed, (_, up, down) in currents.items()}
    return netlists, currents, mismatch, charge.worst_key(mismatch)


def run_curve(folder=None):
    """The curve of measure_curve, with every seed's netlist and currents."""
    folder = Path(folder or spicerun.run_dir())
    vdd = spicerun.corner_param("vdd")
    netlists, currents, mismatch, worst_seed = seed_sweeps(folder)
    path = run_curve_deck(netlists[worst_seed], vdd, "curve.txt", "curve", folder)
    _, up, down = currents[worst_seed]
    result = {**curve_record(folder / "curve.txt", up, down), "mismatch_pct": mismatch[worst_seed],
              "worst_seed": worst_seed, "retried": path}
    return result, netlists, currents, mismatch


def curve_record(path, up, down):
    """The curve of a curve run, its code, and the current a code: the mean of the up and down magnitudes
    at mid window."""
    middle = SWEEP_POINTS // 2
    return {"offsets_s": CURVE_OFFSETS.copy(), "charge_c": curve_charges(path), "code": CODE,
            "icp_lsb_a": 0.5 * (up[middle] + down[middle]) / CODE}


def measure_curve(folder=None):
    """Charge into vctl a reference cycle against phase offset, at mid window and CODE, for the worst of the
    mismatch seeds by up and down current over the window.

    Offsets are the divider edge less the reference edge, positive when the reference leads, and charge is
    positive when it raises vctl. icp_lsb_a is that seed's current a trim code, the mean of up and down at mid
    window, and mismatch_pct its up less down over their mean at the window point where they differ most.
    retried is the index in CURVE_PATHS of the run that gave the curve, 0 where the first ran through."""
    return run_curve(folder)[0]


def nominal_curve(folder=None):
    """The curve of measure_curve for the devices without a mismatch draw, and their current a trim code."""
    folder = Path(folder or spicerun.run_dir())
    vdd = spicerun.corner_param("vdd")
    currents, probes = current_deck((CODE,), vdd, None, "currents_nominal.txt")
    with ThreadPoolExecutor(max_workers=2) as pool:
        curve = pool.submit(run_curve_deck, None, vdd, "curve_nominal.txt", "curve_nominal", folder)
        pool.submit(spicerun.run_deck, currents, "currents_nominal", folder).result()
        path = curve.result()
    _, column = read_currents(folder / "currents_nominal.txt", probes, vdd)
    record = curve_record(folder / "curve_nominal.txt", np.abs(column[f"i(Vup{CODE})"]),
                          np.abs(column[f"i(Vdn{CODE})"]))
    record["retried"] = path
    return record


# Tap voltages, leakage and power of vset
def tap_deck(vdd):
    lines = ["vset taps and hold leakage", header(), spicerun.option_line("pump"),
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
             "Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L", "Xlo 0 vbench lo TIELOx1_ASAP7_75t_L"]
    for code in range(4):
        s0, s1 = ("hi" if code & 1 else "lo"), ("hi" if code & 2 else "lo")
        lines += [f"Iref{code} vbench iref{code} 10u", f"Xtap{code} vctl{code} hi {s0} {s1} iref{code} vdd 0 vset",
                  f"Xlpf{code} vctl{code} 0 lpf"]
    # hold low, the far tap selected and the filter pinned at the other window end
    lines += ["Ileak vbench ileak 10u", "Xleak vpin lo hi hi ileak vbench 0 vset", f"Vpin vpin 0 {window(vdd)[0]:.5f}",
              ".control", OPTRAN, "op", "print v(vctl0) v(vctl1) v(vctl2) v(vctl3) i(Vpin) i(Vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(vdd):
    """Tap 11 onto a filter charged to the window's low end, which is where tap 00 holds it."""
    start = window(vdd)[0]
    lines = ["vset settling into the loop filter", header(), spicerun.option_line("pump"),
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L",
             "Iref vbench iref 10u", "Xtap vctl hi hi hi iref vdd 0 vset", "Xlpf vctl 0 lpf",
             f".ic v(vctl)={start:.5f} v(xlpf.zero)={start:.5f}",
             # The run starts from the charged filter rather than from a select edge, because a select edge
             # needs a step of 20 ps or less, or the OSDI transistors return NaN, and the settling takes a
             # microsecond.
             ".control", OPTRAN, f"tran 1n {SETTLE_STOP:.4g} 0 {SETTLE_STEP:.4g}", "wrdata settle.txt v(vctl)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_gain(folder):
    """Band nearest the integer channel at the middle tap, found by bisection, and its largest gain between
    adjacent taps."""
    runs = {}

    def freq(code):
        if (code, oscillator.MID_TAP) not in runs:
            runs.update(oscillator.measure_codes([code], [oscillator.MID_TAP], folder))
        return runs[(code, oscillator.MID_TAP)].freq

    low, high = 0, len(oscillator.CODES) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if freq(middle) < CHANNEL else (low, middle)
    code = min((low, high), key=lambda candidate: abs(freq(candidate) - CHANNEL))
    runs.update(oscillator.measure_codes([code], [tap for tap in oscillator.TAPS if tap != oscillator.MID_TAP],
                                         folder))
    volts = np.array([runs[(code, tap)].vctl for tap in oscillator.TAPS])
    freqs = np.array([runs[(code, tap)].freq for tap in oscillator.TAPS])
    return code, float(np.max(np.abs(np.diff(freqs) / np.diff(volts))))


def main():
    folder = spicerun.run_dir()
    vdd = spicerun.corner_param("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    started = spicerun.cpu_seconds()

    # mismatch seeds and the worst of them
    # No row here reads the worst seed's charge curve, and loop_model measures its own, so it is not run.
    netlists, sweeps, seed_mismatch, worst_seed = seed_sweeps(folder)

    # nominal currents, statics of every seed, hold, vset
    currents, probes = current_deck((8, 16, 31), vdd)
    jobs = [(static_deck("pump static phase, nominal", None, vdd, "static0.txt"), "static0")]
    jobs += [(static_deck(f"pump static phase, mismatch seed {seed}", netlists[seed], vdd, f"static{seed}.txt"),
              f"static{seed}") for seed in SEEDS]
    jobs += [(static_deck("pump held off with a 200 ps phase offset", None, vdd, "hold.txt", "hi", 200e-12), "hold"),
             (settle_deck(vdd), "settle"), (currents, "currents"), (tap_deck(vdd), "taps"),
             (amplifiers.tail_deck(header(), spicerun.option_line("pump"), vdd, window(vdd)[::2], SWEEP_POINTS,
                                   trim_pins(CODE)), "tails")]
    logs = run_jobs(jobs, folder)
    decks = {name: deck for deck, name in jobs}
    statics = {name: settled_static(folder, decks[name], name, logs[name], vdd)
               for name in ["static0", "hold"] + [f"static{seed}" for seed in SEEDS]}
    bias_runs = bias_currents.measure({0: header(), **{seed: header(netlists[seed]) for seed in SEEDS}}, folder)
    spur_wanted = corner in SPUR_CORNERS
    if spur_wanted:
        kvco_code, kvco = oscillator_gain(folder)
    cpu = spicerun.cpu_seconds() - started

    # currents over the window
    volts, column = read_currents(folder / "currents.txt", probes, vdd)
    mismatch = [charge.mismatch_pct(column[f"i(Vup{code})"], column[f"i(Vdn{code})"]) for code in (8, 16, 31)]
    middle = SWEEP_POINTS // 2
    icp = {code: 0.5 * (abs(column[f"i(Vup{code})"][middle]) + abs(column[f"i(Vdn{code})"][middle]))
           for code in (8, 16, 31)}
    points = [0, middle, SWEEP_POINTS - 1]
    nominal_icp = 0.5 * (np.abs(column[f"i(Vup{CODE})"]) + np.abs(column[f"i(Vdn{CODE})"]))[points]
    seed_icp = {seed: 0.5 * (up + down)[points] for seed, (_, up, down) in sweeps.items()}

    # static phase at zero offset, each seed against its own current
    nominal_charge, supply, _ = statics["static0"]
    nominal = nominal_charge / nominal_icp
    seeded = {seed: statics[f"static{seed}"][0] / seed_icp[seed] for seed in SEEDS}
    held = statics["hold"][0]
    settling = sum((run[2] for run in statics.values()), ())

    # amplifier tails and offsets over the window
    tail_volts, tails = amplifiers.read_tails(folder / "tails.txt", window(vdd)[::2], SWEEP_POINTS)
    print(amplifiers.tail_table(tail_volts, tails))

    # reference spur on the integer channel, from the ripple left once the loop cancels the net charge
    values = charge.subckt_params(library, "lpf")
    impedance = charge.filter_impedance(F_REF, values["r1"] * spicerun.corner_param("rfac"),
                                        values["c1"] * spicerun.corner_param("cfac"),
                                        values["c2"] * spicerun.corner_param("cfac"))

    def spurs(name):
        time, data = read_run(folder / f"{name}.txt", STATIC_COLUMNS)
        start = STATIC_START
        edge = FIRST_EDGE + PERIOD + 10e-12
        return [charge.spur_dbc(charge.locked_fundamental(time, data[:, index], start, PERIOD, edge), impedance,
                                kvco, F_REF) for index in range(len(WINDOW))]

    if spur_wanted:
        spur_nominal = max(spurs("static0"))
        spur = max([spur_nominal] + [max(spurs(f"static{seed}")) for seed in SEEDS])

    # vset
    taps = [spicerun.measured(logs["taps"], f"v(vctl{code})") for code in range(4)]
    leak = spicerun.measured(logs["taps"], "i(vpin)")
    vset_supply = -spicerun.measured(logs["taps"], "i(vdd)") / 4
    time, data = spicerun.read_wrdata(folder / "settle.txt", 1)
    vctl = data[:, 0]
    final = vctl[-1]
    if final - vctl[0] < 0.1:
        raise spicerun.SimulationError(f"vset moved vctl by only {final - vctl[0]:.3f} V")
    error = np.abs(vctl - final)
    settle = time[error > 1e-3][-1]
    tail = (error > 1e-3) & (error < 20e-3)
    if np.count_nonzero(tail) < 10 or not settle < time[-1] - 220e-9:
        raise spicerun.SimulationError("vset did not settle within the run")
    tau = -1.0 / np.polyfit(time[tail], np.log(error[tail]), 1)[0]

    # bias and pump power
    bias_supply = -column["i(Vbias)"][middle] / 6
    devices = spicerun.count_transistors(jobs[0][0], library)

    static_worst = {seed: charge.worst(phases) for seed, phases in seeded.items()}
    figures = {
        "icp_ua": icp[16] * 1e6,
        "icp_code8_ua": icp[8] * 1e6,
        "icp_code31_ua": icp[31] * 1e6,
        "icp_lsb_worst_seed_ua": 0.5 * (sweeps[worst_seed][1][middle] + sweeps[worst_seed][2][middle]) / CODE * 1e6,
        "mismatch_pct": abs(charge.worst(np.concatenate(mismatch))),
        "mismatch_code16_pct": abs(charge.worst(mismatch[1])),
        "mismatch_seed_pct": abs(seed_mismatch[worst_seed]),
        "mismatch_worst_seed": worst_seed,
        "static_phase_nominal_ps": abs(charge.worst(nominal)) * 1e12,
        "static_phase_ps": abs(charge.worst([charge.worst(nominal)] + list(static_worst.values()))) * 1e12,
        "static_phase_worst_seed": charge.worst_key(static_worst),
        "hold_charge_fc": abs(charge.worst(held)) * 1e15,
        "pump_power_mw": sum(supply) * vdd / len(WINDOW) * 1e3,
        "cp_power_mw": supply[0] * vdd / len(WINDOW) * 1e3,
        "pfd_power_mw": supply[1] * vdd / len(WINDOW) * 1e3,
        "bias_power_mw": bias_supply * vdd * 1e3,
        "vset_power_mw": vset_supply * vdd * 1e3,
        "vset_tap00_v": taps[0], "vset_tap01_v": taps[1], "vset_tap10_v": taps[2], "vset_tap11_v": taps[3],
        "vset_tau_ns": tau * 1e9,
        "vset_settle_ns": settle * 1e9,
        "vset_leak_na": abs(leak) * 1e9,
        "static_replica_error_mv": amplifiers.worst(settling[0::2]) * 1e3,
        "static_vbp_drift_mv": amplifiers.worst(settling[1::2]) * 1e3,
        "cpu_s": cpu,
        "devices": devices,
    }
    figures.update({f"mismatch_seed{seed}_pct": value for seed, value in seed_mismatch.items()})
    figures.update(bias_currents.figures(bias_runs))
    figures.update(amplifiers.tail_figures(tails))
    if spur_wanted:
        figures.update({"ref_spur_dbc": spur, "ref_spur_nominal_dbc": spur_nominal, "kvco_mhz_per_v": kvco / 1e6,
                        "kvco_code": kvco_code})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def sweep(count):
    """Up and down mismatch at three codes and static phase at the three window points, for seeds 1 to count."""
    folder = spicerun.run_dir()
    vdd = spicerun.corner_param("vdd")
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    started = spicerun.cpu_seconds()
    seeds = list(range(1, count + 1))
    netlists = seed_netlists(folder, library, seeds)
    codes = (8, 16, 31)
    jobs, probes = [], None
    for seed in seeds:
        deck, probes = current_deck(codes, vdd, netlists[seed], f"currents{seed}.txt")
        jobs += [(deck, f"currents{seed}"),
                 (static_deck(f"pump static phase, mismatch seed {seed}", netlists[seed], vdd, f"static{seed}.txt"),
                  f"static{seed}")]
    logs = run_jobs(jobs, folder)
    decks = {name: deck for deck, name in jobs}

    mismatch, phases = {}, {}
    print("seed  mismatch_code8_pct  mismatch_code16_pct  mismatch_code31_pct  static_phase_ps_at_window_points")
    for seed in seeds:
        _, column = read_currents(folder / f"currents{seed}.txt", probes, vdd)
        up = {code: np.abs(column[f"i(Vup{code})"]) for code in codes}
        down = {code: np.abs(column[f"i(Vdn{code})"]) for code in codes}
        mismatch[seed] = [charge.worst(charge.mismatch_pct(up[code], down[code])) for code in codes]
        icp = 0.5 * (up[CODE] + down[CODE])[[0, SWEEP_POINTS // 2, SWEEP_POINTS - 1]]
        name = f"static{seed}"
        phases[seed] = settled_static(folder, decks[name], name, logs[name], vdd)[0] / icp
        print(f"{seed:4d}  " + "  ".join(f"{value:+18.3f}" for value in mismatch[seed]) + "  "
              + " ".join(f"{value * 1e12:+.2f}" for value in phases[seed]))
    figures = {f"mismatch_code{code}_pct": abs(charge.worst([mismatch[seed][index] for seed in seeds]))
               for index, code in enumerate(codes)}
    figures["mismatch_seed_pct"] = figures[f"mismatch_code{CODE}_pct"]
    figures["mismatch_worst_seed"] = charge.worst_key({seed: mismatch[seed][codes.index(CODE)] for seed in seeds})
    figures["static_phase_ps"] = abs(charge.worst(list(phases.values()))) * 1e12
    figures["static_phase_worst_seed"] = charge.worst_key(phases)
    figures["seeds"] = count
    figures["cpu_s"] = spicerun.cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# Replica settling after a trim change and after hold falls
TRIM_STEPS = ((20e-9, 16), (20e-9, 31), (520e-9, 8), (1020e-9, 16))
TRIM_STOP = 1520e-9
TRIM_STEP = 50e-12
HOLD_RELEASE = 20e-9
HOLD_CYCLES = 30
HOLD_LEAD = 100e-12


def trim_source(bit, vdd):
    """PWL of one trim pin through TRIM_STEPS, with 20 ps edges."""
    points, level = [(0.0, vdd * (TRIM_STEPS[0][1] >> bit & 1))], None
    for time, code in TRIM_STEPS[1:]:
        level = vdd * (code >> bit & 1)
        points += [(time, points[-1][1]), (time + 20e-12, level)]
    return "pwl(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")"


def trim_deck(vdd):
    """The idle pump with out at mid window while its trim code steps through TRIM_STEPS."""
    lines = ["replica settling after trim changes", header(), spicerun.option_line("pump"),
             "Vdd vdd 0 {vdd}", "Vbias vbias 0 {vdd}", "Vbench vbench 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             f"Vout out 0 {window(vdd)[1]:.5f}", "Iref vbench iref 10u", "Xbias iref vco icp vset vbias 0 bias",
             "Nvco vco vco 0 0 nmos_lvt l=20n nfin=40", "Nvset vset vset svset 0 nmos_lvt l=20n nfin=8",
             "Rvset svset 0 {5k*rfac}", "Xcp lo hi lo hi out icp t0 t1 t2 t3 t4 vdd 0 cp"]
    lines += [f"Vt{bit} t{bit} 0 {trim_source(bit, vdd)}" for bit in range(5)]
    lines += [".control", OPTRAN, f"tran {TRIM_STEP:.4g} {TRIM_STOP:.4g} 0 {TRIM_STEP:.4g}",
              "wrdata trim.txt v(xcp.srhead) v(xcp.replica)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(vdd):
    """One window point at mid window, held until HOLD_RELEASE, then pumping with the reference ahead."""
    stop = HOLD_RELEASE + HOLD_CYCLES * PERIOD
    deck = pulse_deck("replica settling after hold falls", None, clock_source(vdd), clock_source(vdd, HOLD_LEAD),
                      stop, "release.txt", window(vdd)[1:2], hold="vhold",
                      extra=("v(x0.xcp.srhead)", "v(x0.xcp.replica)"))
    release = f"Vhold vhold 0 pwl(0 {vdd} {HOLD_RELEASE:.4g} {vdd} {HOLD_RELEASE + 20e-12:.4g} 0)"
    return deck.replace("Vlo lo 0 0\n", f"Vlo lo 0 0\n{release}\n", 1)


def cycle_means(time, value, start, count):
    """Mean of value over each of `count` reference cycles from start."""
    means = []
    for index in range(count):
        inside = (time >= start + index * PERIOD) & (time < start + (index + 1) * PERIOD)
        if np.count_nonzero(inside) < 2:
            raise spicerun.SimulationError(f"cycle {index} after {start:g} s holds no time points")
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def settling():
    """Time for the replica's source current and voltage to settle within 1% after each trim change of
    TRIM_STEPS and after hold falls."""
    folder = spicerun.run_dir()
    vdd = spicerun.corner_param("vdd")
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    resistance = charge.subckt_params(library, "cp")["rsource"] * spicerun.corner_param("rfac")
    started = spicerun.cpu_seconds()
    spicerun.run_many([(trim_deck(vdd), "trim"), (hold_deck(vdd), "release")])

    figures = {}
    time, data = read_run(folder / "trim.txt", 2)
    source, replica = (vdd - data[:, 0]) / resistance, data[:, 1]
    events = [time for time, _ in TRIM_STEPS[1:]] + [TRIM_STOP]
    print("trim change  settle_source_ns  settle_replica_ns  source_ua  replica_v")
    for index, ((event, code), end) in enumerate(zip(TRIM_STEPS[1:], events[1:])):
        before = TRIM_STEPS[index][1]
        inside = time <= end
        current, final_current = amplifiers.settle_time(time[inside], source[inside], event, end - 50e-9)
        voltage, final_voltage = amplifiers.settle_time(time[inside], replica[inside], event, end - 50e-9)
        print(f"{before:5d} to {code:2d}  {current * 1e9:16.1f}  {voltage * 1e9:17.1f}  {final_current * 1e6:9.2f}  "
              f"{final_voltage:9.4f}")
        figures[f"trim_{before}_{code}_source_ns"] = current * 1e9
        figures[f"trim_{before}_{code}_replica_ns"] = voltage * 1e9

    time, data = read_run(folder / "release.txt", 5)
    source = cycle_means(time, (vdd - data[:, 3]) / resistance, HOLD_RELEASE - 4 * PERIOD + PERIOD / 2,
                         HOLD_CYCLES + 3)
    replica = cycle_means(time, data[:, 4], HOLD_RELEASE - 4 * PERIOD + PERIOD / 2, HOLD_CYCLES + 3)
    starts = HOLD_RELEASE - 4 * PERIOD + PERIOD / 2 + PERIOD * np.arange(HOLD_CYCLES + 3)
    print("cycle_start_ns  source_ua  replica_mv_from_out  (hold falls at "
          f"{HOLD_RELEASE * 1e9:.0f} ns, reference {HOLD_LEAD * 1e12:.0f} ps ahead)")
    for start, current, volts in zip(starts, source, replica):
        print(f"{start * 1e9:14.1f}  {current * 1e6:9.3f}  {(volts - window(vdd)[1]) * 1e3:+19.3f}")
    # each cycle's mean is timed at the cycle's end
    ends, final = starts + PERIOD, starts[-1] - 4 * PERIOD
    figures["release_source_ns"] = amplifiers.settle_time(ends, source, HOLD_RELEASE, final)[0] * 1e9
    figures["release_replica_ns"] = amplifiers.settle_time(ends, replica, HOLD_RELEASE, final)[0] * 1e9
    figures["release_source_step_pct"] = (source[-1] / source[0] - 1) * 100
    figures["cpu_s"] = spicerun.cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def step_check(fine):
    """Net charge of the nominal static run and curve at MAX_STEP and at a finer step."""
    global MAX_STEP
    folder = spicerun.run_dir()
    vdd = spicerun.corner_param("vdd")
    runs = {}
    for step in (MAX_STEP, fine):
        MAX_STEP = step
        name = f"{step * 1e12:g}ps"
        started = spicerun.cpu_seconds()
        spicerun.run_many([(static_deck("pump static phase, nominal", None, vdd, f"static_{name}.txt"),
                            f"static_{name}"), (curve_deck(None, vdd, f"curve_{name}.txt"), f"curve_{name}")])
        runs[step] = (static_charges(folder / f"static_{name}.txt", vdd)[0], curve_charges(folder / f"curve_{name}.txt"),
                      spicerun.cpu_seconds() - started)
    coarse, fine_run = runs.values()
    print(f"static charge at {', '.join(f'{v:.3f}' for v in window(vdd))} V (fC): "
          + " ".join(f"{a * 1e15:+.4f}/{b * 1e15:+.4f}" for a, b in zip(coarse[0], fine_run[0])))
    print("curve charge at mid window (fC), offset_ps coarse fine:")
    for offset, a, b in zip(CURVE_OFFSETS, coarse[1], fine_run[1]):
        print(f"  {round(offset * 1e12):+5d} {a * 1e15:+9.4f} {b * 1e15:+9.4f}")
    gain = charge.slope(CURVE_OFFSETS, fine_run[1], 0.0, 50e-12)
    icp = abs(gain)
    figures = {
        "static_difference_fc": abs(charge.worst(coarse[0] - fine_run[0])) * 1e15,
        "static_difference_ps": abs(charge.worst(coarse[0] - fine_run[0])) / icp * 1e12,
        "curve_difference_fc": abs(charge.worst(coarse[1] - fine_run[1])) * 1e15,
        "curve_difference_ps": abs(charge.worst(coarse[1] - fine_run[1])) / icp * 1e12,
        "gain_zero_coarse_ua": charge.slope(CURVE_OFFSETS, coarse[1], 0.0, 50e-12) * 1e6,
        "gain_zero_fine_ua": gain * 1e6,
        "cpu_coarse_s": coarse[2],
        "cpu_fine_s": fine_run[2],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def retry_check():
    """The worst seed's curve under the pump options and under the retry options, at a corner where both run."""
    folder = spicerun.run_dir()
    vdd = spicerun.corner_param("vdd")
    started = spicerun.cpu_seconds()
    netlists, _, _, worst_seed = seed_sweeps(folder)
    first = curve_deck(netlists[worst_seed], vdd, "curve_first.txt")
    second = spicerun.swap_options(curve_deck(netlists[worst_seed], vdd, "curve_second.txt"), "pump", "pump retry",
                                   "curve_second")
    spicerun.run_many([(first, "curve_first", folder), (second, "curve_second", folder)])
    curves = [curve_charges(folder / f"curve_{name}.txt") for name in ("first", "second")]
    deck_cpu = []
    for name in ("first", "second"):
        found = re.search(r"^\* deck cpu_s (\S+)$", (folder / f"curve_{name}.log").read_text(), re.M)
        if not found:
            raise spicerun.SimulationError(f"curve_{name}.log holds no deck cpu_s line")
        deck_cpu.append(float(found[1]))

    print(f"worst seed {worst_seed}, curve charge at mid window (fC), offset_ps pump retry:")
    for offset, a, b in zip(CURVE_OFFSETS, *curves):
        print(f"  {round(offset * 1e12):+5d} {a * 1e15:+9.4f} {b * 1e15:+9.4f}")
    gain = abs(charge.slope(CURVE_OFFSETS, curves[0], 0.0, 50e-12))
    difference = abs(charge.worst(curves[1] - curves[0]))
    figures = {
        "worst_seed": worst_seed,
        "retry_difference_fc": difference * 1e15,
        "retry_difference_ps": difference / gain * 1e12,
        "gain_zero_ua": gain * 1e6,
        "cpu_first_s": deck_cpu[0],
        "cpu_retry_s": deck_cpu[1],
        "cpu_s": spicerun.cpu_seconds() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--seeds"]:
            sweep(int(sys.argv[2]))
        elif sys.argv[1:2] == ["--step-check"]:
            step_check(float(sys.argv[2]) * 1e-12)
        elif sys.argv[1:2] == ["--retry-check"]:
            retry_check()
        elif sys.argv[1:2] == ["--settling"]:
            settling()
        else:
            main()
    except (spicerun.SimulationError, bias_currents.BiasError, charge.ChargeError, oscillator.BenchError, ValueError, KeyError,
            OSError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
