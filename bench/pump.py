"""Bench for the PFD, charge pump, tap source and bias at one corner."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

import charge
import spicerun
import vco as oscillator

WINDOW = (0.30, 0.40, 0.50)
PERIOD = 4e-9
FIRST_EDGE = 1e-9
CODE = 16
SEEDS = list(range(1, 11))
MISMATCH_CELLS = ("pfd", "cp", "bias")
CURVE_OFFSETS = np.round(np.arange(-500e-12, 501e-12, 50e-12), 15)
MAX_STEP = "2p"
F_REF = 250e6
CHANNEL = 16 * F_REF
# The specification binds the reference spur at the slow corner only, and the oscillator run that it needs is
# left out elsewhere so that an oscillator failure at another corner cannot hide the pump's own figures.
SPUR_CORNERS = ("ss",)
# The default iteration limits leave the operating point unsolved at ss -40 C under some mismatch seeds, and
# without the 1 Tohm shunts the transistors' internal thermal nodes can make the matrix singular on the way.
OPTIONS = ".option method=trap itl1=5000 itl6=5000 rshunt=1e12"
# Where gmin and source stepping still fail (ff and ss at -40 C), ngspice finds the operating point by a
# transient. Its default 100 ns step makes the transistor model return NaN, so the step is 10 ps.
OPTRAN = "optran 1 1 1 10p 100n 0"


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
def current_deck(codes, netlist=None, output="currents.txt"):
    lines = ["pump currents over the control window", header(netlist), OPTIONS,
             "Vdd vdd 0 {vdd}", "Vbias vbias 0 {vdd}", "Vbench vbench 0 {vdd}", "Vout vout 0 0.4",
             "Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L", "Xlo 0 vbench lo TIELOx1_ASAP7_75t_L"]
    probes = []
    for code in codes:
        for leg, switches in (("up", "hi lo lo hi"), ("dn", "lo hi hi lo")):
            name = f"{leg}{code}"
            # The bias block feeds the pump as in the core; its other outputs go into stand-ins for the
            # vco and vset input diodes.
            lines += [f"Iref{name} vbench iref{name} 10u",
                      f"Xbias{name} iref{name} vco{name} icp{name} vset{name} vbias 0 bias",
                      f"Nvco{name} vco{name} vco{name} 0 0 nmos_lvt l=40n nfin=8",
                      f"Nvset{name} vset{name} vset{name} 0 0 nmos_lvt l=40n nfin=8",
                      f"Xcp{name} {switches} out{name} icp{name} {trim_pins(code)} vdd 0 cp",
                      f"V{name} out{name} vout 0"]
            probes.append(f"i(V{name})")
    lines += [".control", OPTRAN, "dc Vout 0.30 0.50 0.025", f"wrdata {output} {' '.join(probes)}",
              "op", "print i(Vbias) i(Vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def point_subckt(code):
    return f"""* one window point: drivers, PFD, bias, pump and filter on a preset capacitor
.subckt point rsrc fsrc out hold vdd vpfd vbias vbench hi lo
Xir 0 vbench rsrc ref INVx2_ASAP7_75t_L
Xif 0 vbench fsrc fb INVx2_ASAP7_75t_L
Xpfd ref fb hold up upb dn dnb vpfd 0 pfd
Iref vbench iref 10u
Xbias iref vco icp vset vbias 0 bias
Nvco vco vco 0 0 nmos_lvt l=40n nfin=8
Nvset vset vset 0 0 nmos_lvt l=40n nfin=8
Xcp up upb dn dnb pump icp {trim_pins(code)} vdd 0 cp
Vsense pump out 0
Xlpf out 0 lpf
Cpreset out 0 1n
.ends point
"""


def pulse_deck(title, netlist, ref_source, fb_source, stop, output, vdd, hold="lo"):
    points = [f"x{index}" for index in range(len(WINDOW))]
    lines = [title, header(netlist), OPTIONS,
             "Vdd vdd 0 {vdd}", "Vpfd vpfd 0 {vdd}", "Vbias vbias 0 {vdd}", "Vbench vbench 0 {vdd}",
             "Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L", "Xlo 0 vbench lo TIELOx1_ASAP7_75t_L",
             f"Vr rsrc 0 {ref_source}", f"Vf fsrc 0 {fb_source}", point_subckt(CODE)]
    lines += [f"{point} rsrc fsrc out{index} {hold} vdd vpfd vbias vbench hi lo point"
              for index, point in enumerate(points)]
    lines.append(".ic " + " ".join(f"v(out{index})={volts} v({point}.xlpf.zero)={volts}"
                                   for index, (point, volts) in enumerate(zip(points, WINDOW))))
    lines.append(pfd_state([f"{point}.xpfd" for point in points], vdd))
    probes = [f"i(v.{point}.vsense)" for point in points] + ["i(Vdd)", "i(Vpfd)"]
    lines += [".control", OPTRAN, f"tran 1p {stop:.4g} 0 {MAX_STEP}", f"wrdata {output} {' '.join(probes)}",
              ".endc", ".end"]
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


# Tap voltages, leakage and power of vset
def tap_deck():
    lines = ["vset taps and hold leakage", header(), OPTIONS,
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
             "Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L", "Xlo 0 vbench lo TIELOx1_ASAP7_75t_L"]
    for code in range(4):
        s0, s1 = ("hi" if code & 1 else "lo"), ("hi" if code & 2 else "lo")
        lines += [f"Iref{code} vbench iref{code} 10u", f"Xtap{code} vctl{code} hi {s0} {s1} iref{code} vdd 0 vset",
                  f"Xlpf{code} vctl{code} 0 lpf"]
    # hold low, the far tap selected and the filter pinned at the other window end
    lines += ["Ileak vbench ileak 10u", "Xleak vpin lo hi hi ileak vbench 0 vset", "Vpin vpin 0 0.30",
              ".control", OPTRAN, "op", "print v(vctl0) v(vctl1) v(vctl2) v(vctl3) i(Vpin) i(Vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(vdd):
    """Tap 00 to tap 11 into the loop filter at 20 ns."""
    step = f"pwl(0 0 20n 0 20.02n {vdd})"
    lines = ["vset settling into the loop filter", header(), OPTIONS,
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Xhi 0 vbench hi TIEHIx1_ASAP7_75t_L",
             f"Vsel sel 0 {step}", "Xs0 0 vbench sel s0 BUFx2_ASAP7_75t_L", "Xs1 0 vbench sel s1 BUFx2_ASAP7_75t_L",
             "Iref vbench iref 10u", "Xtap vctl hi s0 s1 iref vdd 0 vset", "Xlpf vctl 0 lpf",
             # The OSDI transistors return NaN when a long step lands on a select edge, so the step is capped.
             ".control", OPTRAN, "tran 1n 1.5u 0 20p", "wrdata settle.txt v(vctl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_gain(folder):
    """Band nearest the integer channel at the middle tap, found by bisection, and its largest gain between
    adjacent taps."""
    middle_freq = {}

    def freq(code):
        if code not in middle_freq:
            runs = oscillator.measure_codes([code], [oscillator.MID_TAP], folder)
            middle_freq[code] = runs[(code, oscillator.MID_TAP)].freq
        return middle_freq[code]

    low, high = 0, len(oscillator.CODES) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if freq(middle) < CHANNEL else (low, middle)
    code = min((low, high), key=lambda candidate: abs(freq(candidate) - CHANNEL))
    runs = oscillator.measure_codes([code], oscillator.TAPS, folder)
    volts = np.array([runs[(code, tap)].vctl for tap in oscillator.TAPS])
    freqs = np.array([runs[(code, tap)].freq for tap in oscillator.TAPS])
    return code, float(np.max(np.abs(np.diff(freqs) / np.diff(volts))))


def main():
    folder = spicerun.run_dir()
    vdd = spicerun.corner_param("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # mismatch netlists
    netlists = []
    for seed in SEEDS:
        text, _ = charge.with_mismatch(library, MISMATCH_CELLS, seed)
        path = folder / f"cells_seed{seed}.sp"
        path.write_text(text)
        netlists.append(path)

    clock = clock_source(vdd)
    static_stop = FIRST_EDGE + 2.6 * PERIOD
    curve_stop = FIRST_EDGE + (len(CURVE_OFFSETS) + 1.6) * PERIOD
    offsets = np.concatenate(([0.0], CURVE_OFFSETS))
    currents, probes = current_deck((8, 16, 31))
    jobs = [(currents, "currents"), (tap_deck(), "taps"), (settle_deck(vdd), "settle"),
            (pulse_deck("pump static phase, nominal", None, clock, clock, static_stop, "static0.txt", vdd), "static0"),
            (pulse_deck("pump charge against phase offset", None, clock, stepped_source(vdd, offsets), curve_stop,
                        "curve.txt", vdd), "curve"),
            (pulse_deck("pump held off with a 200 ps phase offset", None, clock, clock_source(vdd, 200e-12),
                        static_stop, "hold.txt", vdd, hold="hi"), "hold")]
    jobs += [(pulse_deck(f"pump static phase, mismatch seed {seed}", path, clock, clock, static_stop,
                         f"static{seed}.txt", vdd), f"static{seed}") for seed, path in zip(SEEDS, netlists)]
    jobs += [(current_deck((CODE,), path, f"currents{seed}.txt")[0], f"currents{seed}")
             for seed, path in zip(SEEDS, netlists)]
    logs = dict(zip((name for _, name in jobs), spicerun.run_many(jobs)))

    # The seed with the worst up and down mismatch also gets its own pump curve, for the loop model.
    seed_mismatch = []
    for seed in SEEDS:
        volts, table = spicerun.read_wrdata(folder / f"currents{seed}.txt", 2)
        if volts.size != 9:
            raise spicerun.SimulationError(f"the current sweep of seed {seed} has {volts.size} points, not nine")
        seed_mismatch.append(charge.worst(charge.mismatch_pct(table[:, 0], table[:, 1])))
    worst_seed = SEEDS[int(np.argmax(np.abs(seed_mismatch)))]
    spicerun.run_deck(pulse_deck(f"pump charge against phase offset, mismatch seed {worst_seed}",
                                 netlists[SEEDS.index(worst_seed)], clock, stepped_source(vdd, offsets), curve_stop,
                                 "curve_worst.txt", vdd), "curve_worst")
    spur_wanted = corner in SPUR_CORNERS
    if spur_wanted:
        kvco_code, kvco = oscillator_gain(folder)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)

    # currents over the window
    volts, table = spicerun.read_wrdata(folder / "currents.txt", len(probes))
    if volts.size != 9 or abs(volts[0] - 0.30) > 1e-9 or abs(volts[-1] - 0.50) > 1e-9:
        raise spicerun.SimulationError("the current sweep did not cover 0.30 to 0.50 V in nine points")
    column = {probe: table[:, index] for index, probe in enumerate(probes)}
    mismatch = [charge.mismatch_pct(column[f"i(Vup{code})"], column[f"i(Vdn{code})"]) for code in (8, 16, 31)]
    middle = int(np.argmin(np.abs(volts - 0.40)))
    icp = {code: 0.5 * (abs(column[f"i(Vup{code})"][middle]) + abs(column[f"i(Vdn{code})"][middle]))
           for code in (8, 16, 31)}
    icp_at = {round(v, 3): 0.5 * (abs(up) + abs(down)) for v, up, down in
              zip(volts, column["i(Vup16)"], column["i(Vdn16)"])}

    # static phase at zero offset
    def static_phases(name):
        time, data = spicerun.read_wrdata(folder / f"{name}.txt", len(WINDOW) + 2)
        phases = []
        for index, point in enumerate(WINDOW):
            cycles = charge.charges_per_cycle(time, data[:, index], FIRST_EDGE + 0.5 * PERIOD, PERIOD, 2)
            phases.append(charge.static_phase(cycles[-1], icp_at[round(point, 3)]))
        window = (time >= FIRST_EDGE + 0.5 * PERIOD) & (time <= FIRST_EDGE + 2.5 * PERIOD)
        span = time[window][-1] - time[window][0]
        supply = [-np.trapezoid(data[window, column], time[window]) / span for column in (-2, -1)]
        return np.array(phases), supply

    nominal, supply = static_phases("static0")
    time, data = spicerun.read_wrdata(folder / "hold.txt", len(WINDOW) + 2)
    held = [charge.charges_per_cycle(time, data[:, index], FIRST_EDGE + 0.5 * PERIOD, PERIOD, 2)[-1]
            for index in range(len(WINDOW))]
    seeded = np.array([static_phases(f"static{seed}")[0] for seed in SEEDS])

    # reference spur on the integer channel, from the ripple left once the loop cancels the net charge
    values = charge.subckt_params(library, "lpf")
    impedance = charge.filter_impedance(F_REF, values["r1"] * spicerun.corner_param("rfac"),
                                        values["c1"] * spicerun.corner_param("cfac"),
                                        values["c2"] * spicerun.corner_param("cfac"))

    def spurs(name):
        time, data = spicerun.read_wrdata(folder / f"{name}.txt", len(WINDOW) + 2)
        start = FIRST_EDGE + 1.5 * PERIOD
        return [charge.spur_dbc(charge.locked_fundamental(time, data[:, index], start, PERIOD,
                                                          start + 0.5 * PERIOD + 10e-12), impedance, kvco, F_REF)
                for index in range(len(WINDOW))]

    if spur_wanted:
        spur_nominal = max(spurs("static0"))
        spur = max([spur_nominal] + [max(spurs(f"static{seed}")) for seed in SEEDS])

    # charge against phase offset
    def curve(name, csv):
        time, data = spicerun.read_wrdata(folder / f"{name}.txt", len(WINDOW) + 2)
        # Each window opens 1.5 ns before its reference edge, so it holds both pulses at +-500 ps.
        every = [charge.charges_per_cycle(time, data[:, index], FIRST_EDGE + PERIOD - 1.5e-9, PERIOD,
                                          len(CURVE_OFFSETS)) for index in range(len(WINDOW))]
        with open(folder / csv, "w") as out:
            out.write("offset_ps," + ",".join(f"charge_fc_at_{volts:.2f}V" for volts in WINDOW) + "\n")
            for row, offset in enumerate(CURVE_OFFSETS):
                out.write(f"{round(offset * 1e12)}," + ",".join(f"{point[row] * 1e15:.5f}" for point in every) + "\n")
        return every[1]

    cycles = curve("curve", "pump_curve.csv")
    curve("curve_worst", "pump_curve_worst_seed.csv")
    gain_zero = charge.slope(CURVE_OFFSETS, cycles, 0.0, 50e-12)
    gain_plus = charge.slope(CURVE_OFFSETS, cycles, 200e-12, 50e-12)
    gain_minus = charge.slope(CURVE_OFFSETS, cycles, -200e-12, 50e-12)

    # vset
    taps = [spicerun.measured(logs["taps"], f"v(vctl{code})") for code in range(4)]
    leak = spicerun.measured(logs["taps"], "i(vpin)")
    vset_supply = -spicerun.measured(logs["taps"], "i(vdd)") / 4
    time, data = spicerun.read_wrdata(folder / "settle.txt", 1)
    vctl = data[:, 0]
    start, final = vctl[np.searchsorted(time, 19e-9)], vctl[-1]
    if final - start < 0.1:
        raise spicerun.SimulationError(f"vset moved vctl by only {final - start:.3f} V")
    error = np.abs(vctl - final)
    settle = time[error > 1e-3][-1] - 20e-9
    tail = (time > 20e-9) & (error > 1e-3) & (error < 20e-3)
    if np.count_nonzero(tail) < 10 or not settle < time[-1] - 220e-9:
        raise spicerun.SimulationError("vset did not settle within the run")
    tau = -1.0 / np.polyfit(time[tail], np.log(error[tail]), 1)[0]

    # bias and pump power
    bias_supply = -spicerun.measured(logs["currents"], "i(vbias)") / 6
    devices = spicerun.count_transistors(jobs[3][0], library)

    figures = {
        "icp_ua": icp[16] * 1e6,
        "icp_code8_ua": icp[8] * 1e6,
        "icp_code31_ua": icp[31] * 1e6,
        "mismatch_pct": abs(charge.worst(np.concatenate(mismatch))),
        "mismatch_code16_pct": abs(charge.worst(mismatch[1])),
        "mismatch_seed_pct": abs(charge.worst(seed_mismatch)),
        "mismatch_worst_seed": worst_seed,
        "static_phase_nominal_ps": abs(charge.worst(nominal)) * 1e12,
        "static_phase_ps": abs(charge.worst(np.concatenate((nominal, seeded.ravel())))) * 1e12,
        "static_phase_worst_seed": int(SEEDS[np.argmax(np.max(np.abs(seeded), axis=1))]),
        "hold_charge_fc": abs(charge.worst(held)) * 1e15,
        "gain_zero_ua": gain_zero * 1e6,
        "gain_plus200_ua": gain_plus * 1e6,
        "gain_minus200_ua": gain_minus * 1e6,
        "pump_power_mw": sum(supply) * vdd / len(WINDOW) * 1e3,
        "cp_power_mw": supply[0] * vdd / len(WINDOW) * 1e3,
        "pfd_power_mw": supply[1] * vdd / len(WINDOW) * 1e3,
        "bias_power_mw": bias_supply * vdd * 1e3,
        "vset_power_mw": vset_supply * vdd * 1e3,
        "vset_tap00_v": taps[0], "vset_tap01_v": taps[1], "vset_tap10_v": taps[2], "vset_tap11_v": taps[3],
        "vset_tau_ns": tau * 1e9,
        "vset_settle_ns": settle * 1e9,
        "vset_leak_na": abs(leak) * 1e9,
        "cpu_s": (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime),
        "devices": devices,
    }
    if spur_wanted:
        figures.update({"ref_spur_dbc": spur, "ref_spur_nominal_dbc": spur_nominal, "kvco_mhz_per_v": kvco / 1e6,
                        "kvco_code": kvco_code})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, charge.ChargeError, oscillator.BenchError, ValueError, KeyError,
            OSError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
