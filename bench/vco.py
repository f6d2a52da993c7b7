#!/usr/bin/env python3
"""Oscillator bench: every band code at the window ends (with --all-taps at the four vset taps), fed from bias
and loaded as in pll_core."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_currents
import bands
import charge
import spicerun
import waves

CODES = range(32)
TAPS = range(4)
MID_TAP = 1
# Coverage and overlap take each band at the window ends alone. A band that rises across the window has its
# lowest and highest frequency there, and the middle taps, which only the gain linearity needs, run in
# make vco_gain.
END_TAPS = (TAPS[0], TAPS[-1])
KVCO_TARGET = 4.1e9
IREF = 10e-6
IREF_LOW = 0.97 * IREF
SEEDS = range(1, 11)
MISMATCH_CELLS = ("vco", "bias")

# time steps
# Coverage and overlap take 3 ps, which reads up to 0.23% high against 1 ps, and 2 ps up to 0.07%. At 4 ps
# the ff decks stop with a timestep too small. The table that sets the loop's preset is read at the loop
# run's own step.
COVERAGE_STEP = 3e-12
TABLE_STEP = 2e-12

# timing of a run
# The first code gets START for the kick and the growth of the swing. Each code then runs for its settling
# cycles and two windows of WINDOW_CYCLES periods at the lowest frequency its code is expected to have at
# any corner, and its frequency is read from the last two windows. A step that changes more bits, or a
# jump of several codes, upsets the legs' gates and bias for longer, and the lowest codes settle slowest.
# A code whose two windows differ by more than AGREE is run again alone, twice as long each time up to
# LONGEST times.
START = 2.5e-9
SETTLE_CYCLES = 2
SETTLE_PER_BIT = 2
SETTLE_LOW_CODES = (8, 2)
SETTLE_JUMP = 12
WINDOW_CYCLES = 2
FLOOR = (2.0e9, 4.4e9)
# Once a code has been read, its windows are set from that reading instead, with these shares of it for
# the higher taps and for the mismatch draws, which move a band by up to 8%.
FLOOR_SHARE = (0.97, 0.88)
AGREE = 0.002
LONGEST = 16
EDGE = 20e-12

# One ngspice process a tap runs every code in turn. A process's start-up and operating point take 0.1
# to 0.3 CPU seconds against about 70 for its transient, so several runs in one process would save little.
GROUP = 32

# subcircuits a deck instantiates, which the bench's cell list must hand it
NEEDED = ("vco", "cml2cmos", "vset", "bias", "lpf", "div23", "BUFx2_ASAP7_75t_L")
OPERATING_POINT = ("", ".option gminsteps=0",
                   ".nodeset v(ivco)=0.4 v(xvco.vb1)=0.09 v(xvco.td)=0.45 v(xvco.gp)=0.4 v(xvco.gn)=0.4")


# codes run again for longer, as (tap, code, stretch)
RERUNS = []

# The band-order check takes the two codes on either side of the top bit, where every bit changes.
ORDER_CODES = (15, 16)


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    code: int
    tap: int
    freq: float
    vctl: float
    vco_power: float
    buffer_power: float
    duty: float
    drift: float


def bit_source(name, levels, times, vdd):
    """A band or select pin driven through 1 kohm, holding levels[i] from times[i] on, with EDGE edges."""
    if len(set(levels)) == 1:
        return [f"V{name} {name}_drive 0 {vdd * levels[0]:g}", f"R{name} {name}_drive {name} 1k"]
    points = [f"0 {vdd * levels[0]:g}"]
    for before, after, time in zip(levels, levels[1:], times[1:]):
        if after != before:
            points.append(f"{time:.6g} {vdd * before:g} {time + EDGE:.6g} {vdd * after:g}")
    return [f"V{name} {name}_drive 0 PWL({' '.join(points)})", f"R{name} {name}_drive {name} 1k"]


def settling_cycles(before, code):
    cycles = SETTLE_CYCLES + SETTLE_PER_BIT * (bin(before ^ code).count("1") - 1)
    if code < SETTLE_LOW_CODES[0]:
        cycles += SETTLE_LOW_CODES[1]
    return max(cycles, SETTLE_JUMP) if abs(code - before) > 1 else cycles


def segment_length(before, code, stretch=1, floors=None):
    """Settling and two windows at the lowest frequency expected of the code: from `floors` where it has
    been measured, else the lowest expected at any corner."""
    floor = (floors or {}).get(code) or FLOOR[0] * (FLOOR[1] / FLOOR[0]) ** (code / (len(CODES) - 1))
    return stretch * (settling_cycles(before, code) + 2 * WINDOW_CYCLES + 1) / floor


def segment_starts(codes, stretch=1, floors=None):
    """Start of each code's segment and the end of the last one."""
    starts = [0.0, START + segment_length(codes[0], codes[0], stretch, floors)]
    for before, code in zip(codes, codes[1:]):
        starts.append(starts[-1] + segment_length(before, code, stretch, floors))
    return starts


def seeded_header(netlist=None):
    """Signoff's header, with `netlist` (a mismatch draw) in place of its netlist."""
    header = spicerun.header_lines()
    if netlist is not None:
        header = re.sub(r'(?m)^\.include "[^"]*"\n\Z', f'.include "{netlist}"\n', header)
    return header


def deck(tap, codes, data, step, stretch=1, netlist=None, iref=IREF, start="", floors=None):
    """Band codes one after another at one vset tap, the oscillator fed from bias and loaded as in pll_core.

    `netlist` replaces signoff's netlist (a mismatch draw), and `start` adds options for the operating point.
    """
    spicerun.netlist_holding(NEEDED, netlist)
    vdd = spicerun.corner_param("vdd")
    starts = segment_starts(codes, stretch, floors)
    stop = starts[-1]
    header = seeded_header(netlist)
    pins = []
    for bit in range(5):
        pins += bit_source(f"b{bit}", [code >> bit & 1 for code in codes], starts, vdd)
    pins += bit_source("s0", [tap & 1], [0.0], vdd) + bit_source("s1", [tap >> 1 & 1], [0.0], vdd)
    pins += bit_source("hold", [1], [0.0], vdd)
    pin_lines = "\n".join(pins)
    return f"""* vco bench, tap {tap}, codes {' '.join(map(str, codes))}
{header.rstrip()}
{spicerun.option_line("oscillator")}
{start}

* supplies, one for each block so that each power is read on its own
Vvco vdd_vco 0 {{vdd}}
Vbuf vdd_buf 0 {{vdd}}
Vtap vdd_tap 0 {{vdd}}
Vbias vdd_bias 0 {{vdd}}
Iref vdd_bias iref {iref:g}

* band bits and selects through 1 kohm, as from logic
{pin_lines}

* bias, as in pll_core, with the pump's input diode on icp
Xbias iref ivco icp ivset vdd_bias 0 bias
Npump icp icp spump 0 nmos_lvt l=20n nfin=512
Rpump spump 0 {{10k*rfac}}

* control voltage from the vset taps, with the loop filter on it
Xtap vctl hold s0 s1 ivset vdd_tap 0 vset
Xlpf vctl 0 lpf

* oscillator and output buffer
Xvco vctl b0 b1 b2 b3 b4 outp outn ivco vdd_vco 0 vco
Xbuf outp outn clk vdd_buf 0 cml2cmos

* clkout load as in pll_core, the divider's first cell and a clock-tree buffer
* Their supply ramps up from 0 V, because the keepers give the divider cell many states at DC and the
* operating point finds none of them.
Vload vdd_load 0 PWL(0 0 100p {{vdd}})
Xdiv clk div1 0 mod0 0 vdd_load 0 div23
Xclkload 0 vdd_load clk clkbuf BUFx2_ASAP7_75t_L

Cw_iref iref 0 {{cwire}}
Cw_ivco ivco 0 {{cwire}}
Cw_icp icp 0 {{cwire}}
Cw_ivset ivset 0 {{cwire}}
Cw_vctl vctl 0 {{cwire}}
Cw_outp outp 0 {{cwire}}
Cw_outn outn 0 {{cwire}}
Cw_clk clk 0 {{cwire}}
Cw_div1 div1 0 {{cwire}}
Cw_mod0 mod0 0 {{cwire}}
Cw_clkbuf clkbuf 0 {{cwire}}

* start kick
* A 200 uA, 20 ps pulse into outp stands in for noise and starts the oscillator. An .ic on the outputs
* would do the same, but the operating point under it passes through a singular matrix in about one run
* in ten, which loses the run.
Ikick 0 outp PULSE(0 200u 20p 5p 5p 20p 1)

.save v(outp) v(outn) v(clk) v(vctl) i(vvco) i(vbuf)
.control
tran {step:g} {stop:g} 0 {step:g}
wrdata {data} v(outp) v(outn) v(clk) v(vctl) i(vvco) i(vbuf)
.endc
.end
"""


def read_segments(path, tap, codes, stretch, vdd, floors=None):
    """{code: Run} from one deck's record; a code without two windows of oscillation gets None."""
    time, values = spicerun.read_wrdata(path, 6)
    starts = segment_starts(codes, stretch, floors)
    runs = {}
    for index, code in enumerate(codes):
        begin, end = starts[index], starts[index + 1]
        inside = (time >= begin) & (time <= end)
        difference = values[inside, 0] - values[inside, 1]
        if np.ptp(difference) < 0.05:
            runs[code] = None
            continue
        try:
            first, second, read_from = waves.last_windows(time[inside], difference, 0.0, begin + EDGE, end,
                                                          WINDOW_CYCLES)
        except waves.WaveError:
            runs[code] = None
            continue
        late = inside & (time >= read_from)
        windows = inside & (time >= read_from - WINDOW_CYCLES / first)
        duty = float("nan")
        try:
            clock = waves.frequency(time[windows], values[windows, 2], vdd / 2, least_cycles=WINDOW_CYCLES)
            if abs(clock / second - 1) > 0.01:
                raise waves.WaveError(f"it runs at {clock:.4g} Hz against {second:.4g} Hz")
            duty = waves.duty_cycle(time[windows], values[windows, 2], vdd / 2)
        except waves.WaveError as error:
            # Outside the served range the buffer is not asked to follow.
            if bands.SERVED[0] <= second <= bands.SERVED[1]:
                raise BenchError(f"band {code} tap {tap}: cml2cmos output: {error}") from None
        runs[code] = Run(code, tap, second, float(np.mean(values[late, 3])),
                         -vdd * float(np.mean(values[late, 4])), -vdd * float(np.mean(values[late, 5])),
                         duty, second / first - 1)
    return runs


def run_deck(tap, codes, name, folder, step, stretch=1, netlist=None, iref=IREF, floors=None):
    """Run one deck, and repeat it along another path to the operating point if the first one fails there.

    The first Newton solve fails in most of these runs, and the gmin stepping that follows passes through a
    singular matrix in a few percent of them. The repeat uses source stepping, then a start from the bias
    nodes' usual levels. Any other failure, or a failure on every path, stops the bench.
    """
    for start in OPERATING_POINT:
        try:
            spicerun.run_deck(deck(tap, codes, f"{name}.dat", step, stretch, netlist, iref, start, floors), name,
                              folder)
            return read_segments(Path(folder) / f"{name}.dat", tap, codes, stretch, spicerun.corner_param("vdd"),
                                 floors)
        except spicerun.SimulationError as error:
            if not re.search(r"singular matrix|op failed|source stepping failed", str(error), re.I):
                raise
            failure = error
    raise failure


def settled(tap, codes, name, folder, step, netlist=None, iref=IREF, floors=None):
    """{code: Run} read once settled; a code that has not settled is run alone for longer, up to LONGEST."""
    runs = run_deck(tap, codes, name, folder, step, 1, netlist, iref, floors)
    for code in codes:
        stretch = 1
        while runs[code] is None or abs(runs[code].drift) > AGREE:
            stretch *= 2
            if stretch > LONGEST:
                state = "no oscillation" if runs[code] is None else f"windows differ by {100 * runs[code].drift:.2f}%"
                raise BenchError(f"band {code} tap {tap} has not settled in {LONGEST} times its run: {state}")
            runs[code] = run_deck(tap, [code], f"{name}_band{code:02d}_x{stretch}", folder, step, stretch,
                                  netlist, iref, floors)[code]
            RERUNS.append((tap, code, stretch))
    return runs


def measure_codes(codes, taps=TAPS, folder=None, step=COVERAGE_STEP, netlist=None, iref=IREF, label="",
                  floors=None):
    """Run every (code, tap), a group of codes a deck at each tap, side by side; return {(code, tap): Run}.

    Each deck runs its codes from the highest down, because the oscillator starts fastest at a high code
    and the lowest codes then settle from a running oscillator rather than from the kick.
    """
    folder = Path(folder or spicerun.run_dir())
    codes = sorted(codes, reverse=True)
    groups = [(tap, codes[index:index + GROUP]) for tap in taps for index in range(0, len(codes), GROUP)]
    workers = int(os.environ.get("BENCH_JOBS", 2))

    def measure(group):
        tap, part = group
        name = f"{label}tap{tap}_bands{part[-1]:02d}_{part[0]:02d}_{step * 1e12:g}ps"
        return settled(tap, part, name, folder, step, netlist, iref, floors)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(measure, groups))
    return {(code, tap): run for (tap, _), runs in zip(groups, results) for code, run in runs.items()}


def as_table(runs, codes, taps=TAPS):
    """Tap voltages (mean over codes) and freq[code, tap] in Hz."""
    freq = np.array([[runs[(code, tap)].freq for tap in taps] for code in codes])
    volts = np.array([np.mean([runs[(code, tap)].vctl for code in codes]) for tap in taps])
    return bands.checked(freq, volts)


def measure_all(folder=None, step=COVERAGE_STEP, taps=TAPS):
    """{(code, tap): Run} for every code at each of `taps`. The lowest tap runs first, and its frequencies,
    which are the lowest of each band, set the other taps' windows."""
    runs = measure_codes(CODES, taps[:1], folder, step)
    floors = {code: FLOOR_SHARE[0] * runs[(code, taps[0])].freq for code in CODES}
    runs.update(measure_codes(CODES, taps[1:], folder, step, floors=floors))
    return runs


def measure_table(folder=None, step=None):
    """(volts[4], freq[32, 4]): every code at the four vset taps, tap voltages averaged over codes, in Hz."""
    freq, volts = as_table(measure_all(folder, step or COVERAGE_STEP), CODES)
    return volts, freq


def bands_near(target_hz, folder=None, spread=2, step=TABLE_STEP):
    """{code: (tap voltages, frequencies in Hz)} for the codes around the one whose mid tap is nearest target."""
    low, high = 0, len(CODES) - 1
    while high - low > 1:
        middle = (low + high) // 2
        run = measure_codes([middle], [MID_TAP], folder, step)[(middle, MID_TAP)]
        low, high = (middle, high) if run.freq < target_hz else (low, middle)
    codes = range(max(0, low - spread), min(len(CODES), high + spread + 1))
    runs = measure_codes(codes, TAPS, folder, step)
    return {code: (np.array([runs[(code, tap)].vctl for tap in TAPS]),
                   np.array([runs[(code, tap)].freq for tap in TAPS])) for code in codes}


def devices(cells=("vco", "cml2cmos", "vset", "bias")):
    """Transistors of each cell in the netlist that signoff hands the bench."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    counts = {}
    for cell in cells:
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
        if not found:
            raise BenchError(f"the netlist holds no subcircuit {cell}")
        counts[cell] = len(re.findall(r"(?im)^\s*n\S*\s", found.group(0)))
    return counts


def mismatch_netlist(folder, seed):
    """Signoff's netlist with a seeded delvtrand on every device of the oscillator and its bias."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    drawn, count = charge.with_mismatch(text, MISMATCH_CELLS, seed)
    if count == 0:
        raise BenchError("the mismatch draw reached no device")
    path = Path(folder) / f"mismatch_seed{seed}.spice"
    path.write_text(drawn)
    return path


def seed_figures(folder, seed, pair, floors):
    """Coverage ends and the overlap of the pair (pair, pair + 1) under one mismatch draw, at the window ends."""
    netlist = mismatch_netlist(folder, seed)
    last = len(CODES) - 1
    low_codes = sorted({0, pair, pair + 1})
    high_codes = sorted({pair, pair + 1, last})
    runs = measure_codes(low_codes, [0], folder, netlist=netlist, label=f"seed{seed}_", floors=floors)
    runs.update(measure_codes(high_codes, [TAPS[-1]], folder, netlist=netlist, label=f"seed{seed}_",
                              floors=floors))
    ends = [[runs[(code, tap)].freq for tap in (0, TAPS[-1])] for code in (pair, pair + 1)]
    return runs[(0, 0)].freq, runs[(last, TAPS[-1])].freq, float(bands.overlaps(ends)[0])


def long_run(code, tap, stop, step, folder):
    """Frequency over the last fifth of one long run of a code, and over the fifth before it."""
    stretch = (stop - START) / segment_length(code, code)
    name = f"long_band{code:02d}_tap{tap}_{step * 1e12:g}ps"
    spicerun.run_deck(deck(tap, [code], f"{name}.dat", step, stretch), name, folder)
    time, values = spicerun.read_wrdata(Path(folder) / f"{name}.dat", 6)
    difference = values[:, 0] - values[:, 1]
    last = time >= 0.8 * stop
    before = (time >= 0.6 * stop) & ~last
    return (waves.frequency(time[before], difference[before], 0.0),
            waves.frequency(time[last], difference[last], 0.0))


def settling_check(code, tap, stop=100e-9):
    """The bench's reading of one code against a long run of the same deck, at both of the bench's steps."""
    folder = spicerun.run_dir()
    for step in (COVERAGE_STEP, TABLE_STEP):
        run = measure_codes(range(max(0, code - 2), min(len(CODES), code + 3)), [tap], folder, step)[(code, tap)]
        before, last = long_run(code, tap, stop, step, folder)
        print(f"band {code} tap {tap} step {step * 1e12:g} ps: vctl {run.vctl:.4f} V, bench {run.freq / 1e9:.5f} GHz, "
              f"long run {before / 1e9:.5f} GHz from {0.6 * stop * 1e9:g} to {0.8 * stop * 1e9:g} ns and "
              f"{last / 1e9:.5f} GHz to {stop * 1e9:g} ns, bench against long run {100 * (run.freq / last - 1):+.3f}%")
    print(f"cpu_s = {spicerun.cpu_seconds():.6g}")


def step_check(codes=(0, 12, 31), taps=(0, 3)):
    """Frequencies at the bench's steps against 1 ps on a few codes."""
    folder = spicerun.run_dir()
    reference = measure_codes(codes, taps, folder, 1e-12, label="check_")
    for step in (COVERAGE_STEP, TABLE_STEP):
        runs = measure_codes(codes, taps, folder, step, label="check_")
        for key in sorted(runs):
            print(f"band {key[0]} tap {key[1]}: {runs[key].freq / 1e9:.5f} GHz at {step * 1e12:g} ps, "
                  f"{reference[key].freq / 1e9:.5f} GHz at 1 ps, {100 * (runs[key].freq / reference[key].freq - 1):+.3f}%")
    print(f"cpu_s = {spicerun.cpu_seconds():.6g}")


def band_order(codes=ORDER_CODES, tap=MID_TAP):
    """Two codes at one tap in one deck, each frequency as a figure."""
    folder = spicerun.run_dir()
    runs = measure_codes(codes, [tap], folder)
    for code in codes:
        print(f"f_band{code}_ghz = {runs[(code, tap)].freq / 1e9:.6g}")
    low, high = sorted(codes)
    print(f"order_rise_pct = {100 * (runs[(high, tap)].freq / runs[(low, tap)].freq - 1):.6g}")
    print(f"tap = {tap}")
    print(f"cpu_s = {spicerun.cpu_seconds():.6g}")


def main(all_taps=False):
    folder = spicerun.run_dir()
    taps = TAPS if all_taps else END_TAPS
    runs = measure_all(folder, taps=taps)
    freq, volts = as_table(runs, CODES, taps)
    bands.write_table(folder / "vco_table.csv", list(CODES), volts, freq, taps)

    # coverage and overlap
    share, pair = bands.least_overlap(freq)
    kvco_code = bands.nearest_code(freq, KVCO_TARGET)
    if (kvco_code, MID_TAP) not in runs:
        runs.update(measure_codes([kvco_code], [MID_TAP], folder, label="mid_"))
    mid = runs[(kvco_code, MID_TAP)]
    duties = [run.duty for run in runs.values() if bands.SERVED[0] <= run.freq <= bands.SERVED[1]]
    if not np.isfinite(mid.duty) or not duties:
        raise BenchError(f"no duty cycle at band {kvco_code} tap {MID_TAP}, which runs at {mid.freq:.4g} Hz")

    # mismatch seeds
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_JOBS", 2))) as pool:
        floors = {code: FLOOR_SHARE[1] * freq[code].min() for code in CODES}
        seeds = dict(zip(SEEDS, pool.map(lambda seed: seed_figures(folder, seed, pair, floors), SEEDS)))
    low_seed = max(seeds, key=lambda seed: seeds[seed][0])
    high_seed = min(seeds, key=lambda seed: seeds[seed][1])
    overlap_seed = min(seeds, key=lambda seed: seeds[seed][2])

    # bias sensitivity
    lower = measure_codes([kvco_code], [MID_TAP], folder, iref=IREF_LOW, label="iref_low_")[(kvco_code, MID_TAP)]

    # bias currents into their loads, nominal and under every draw
    headers = {0: seeded_header()}
    headers.update({seed: seeded_header(folder / f"mismatch_seed{seed}.spice") for seed in SEEDS})
    bias_runs = bias_currents.measure(headers, folder)

    f_low, f_high = freq[0].min(), freq[-1].max()
    figures = {
        "f_low_ghz": max(f_low, seeds[low_seed][0]) / 1e9,
        "f_high_ghz": min(f_high, seeds[high_seed][1]) / 1e9,
        "overlap_min": min(share, seeds[overlap_seed][2]),
        "f_low_ghz_nominal": f_low / 1e9,
        "f_high_ghz_nominal": f_high / 1e9,
        "overlap_min_nominal": share,
        "overlap_worst_code": pair,
        "f_low_ghz_worst_seed": seeds[low_seed][0] / 1e9,
        "f_low_worst_seed": low_seed,
        "f_high_ghz_worst_seed": seeds[high_seed][1] / 1e9,
        "f_high_worst_seed": high_seed,
        "overlap_worst_seed_share": seeds[overlap_seed][2],
        "overlap_worst_seed": overlap_seed,
        "step_max_pct": bands.largest_step_pct(freq),
        "fine_range_min_pct": bands.least_fine_range_pct(freq),
        "kvco_code": kvco_code,
        "kvco_mhz_per_v": bands.average_gain(freq, volts, kvco_code) / 1e6,
        "iref_sensitivity_pct": 100 * (lower.freq / mid.freq - 1),
        "vco_power_mw": mid.vco_power * 1e3,
        "cml2cmos_power_mw": mid.buffer_power * 1e3,
        "duty_pct": mid.duty * 100,
        "duty_min_pct": min(duties) * 100,
        "duty_max_pct": max(duties) * 100,
        "settle_drift_max_pct": 100 * max(abs(run.drift) for run in runs.values()),
        "longer_runs": len(RERUNS),
    }
    if all_taps:
        ratios = bands.gain_ratios(freq, volts)
        figures.update({"gain_ratio_max": ratios.max(), "gain_ratio_min": ratios.min()})
    figures.update({f"tap{tap}_v": volt for tap, volt in zip(taps, volts)})
    figures.update(bias_currents.figures(bias_runs))
    counts = devices()
    figures.update({f"{cell}_devices": count for cell, count in counts.items()})
    figures["devices"] = sum(counts.values())
    figures["cpu_s"] = spicerun.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["settling"]:
            settling_check(int(sys.argv[2]), int(sys.argv[3]))
        elif sys.argv[1:2] == ["step"]:
            step_check()
        elif sys.argv[1:2] == ["order"]:
            band_order()
        elif sys.argv[1:] in ([], ["--all-taps"]):
            main(all_taps=bool(sys.argv[1:]))
        else:
            raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}")
    except (BenchError, bias_currents.BiasError, bands.BandError, charge.ChargeError, spicerun.SimulationError, waves.WaveError,
            ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
