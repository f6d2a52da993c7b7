#!/usr/bin/env python3
"""Oscillator bench: every band code at the four vset taps, with cml2cmos and its load."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands
import spicerun
import waves

CODES = range(32)
TAPS = range(4)
# The bias of the AC-coupled cross-pair gates drifts with the swing over about 8 ns, so frequency is read
# from 7 to 12 ns. A 30 ns run reads up to 3% higher at code 0 and under 1% higher at mid codes.
STOP = 12e-9
SETTLE = 7e-9
MAX_STEP = 1e-12
KVCO_TARGET = 4.1e9
MID_TAP = 1
OPERATING_POINT = ("", ".option gminsteps=0",
                   ".nodeset v(iref_vco)=0.4 v(xvco.vb1)=0.09 v(xvco.td)=0.45 v(xvco.gp)=0.4 v(xvco.gn)=0.4")

# INVx2_ASAP7_75t_L input (1.24 fF in the kit's Liberty) for the divider, plus 5 fF for clkout.
CLOCK_LOAD = "6.25f"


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


def deck(code, tap, data, start=""):
    """One band code at one vset tap; `start` adds options for the operating point."""
    ties = {f"b{bit}": "vdd_vco" if code >> bit & 1 else "0" for bit in range(5)}
    ties.update(s0="vdd_tap" if tap & 1 else "0", s1="vdd_tap" if tap >> 1 & 1 else "0", hold="vdd_tap")
    tie_lines = "\n".join(f"Rtie_{pin} {pin} {rail} 1k" for pin, rail in ties.items())
    return f"""* vco bench, band {code}, tap {tap}
{spicerun.header_lines().rstrip()}
.option method=trap
* Every node gets 100 Mohm to ground, which keeps the matrix regular while gmin stepping finds the
* operating point. The largest shift it causes is under a millivolt, on the 100 kohm bias feeds.
.option rshunt=1e8
{start}

* supplies, one for each block so that each power is read on its own
Vvco vdd_vco 0 {{vdd}}
Vbuf vdd_buf 0 {{vdd}}
Vtap vdd_tap 0 {{vdd}}
Iref_vco vdd_tap iref_vco 10u
Iref_tap vdd_tap iref_tap 10u

* static selects and band bits, tied through 1 kohm as from tie cells
{tie_lines}

Xtap vctl hold s0 s1 iref_tap vdd_tap 0 vset
Xvco vctl b0 b1 b2 b3 b4 outp outn iref_vco vdd_vco 0 vco
Xbuf outp outn clk vdd_buf 0 cml2cmos
Cload clk 0 {CLOCK_LOAD}

Cw_vctl vctl 0 {{cwire}}
Cw_outp outp 0 {{cwire}}
Cw_outn outn 0 {{cwire}}
Cw_clk clk 0 {{cwire}}

* start kick
* A 20 uA, 20 ps pulse into outp stands in for noise and starts the oscillator. An .ic on the outputs
* would do the same, but the operating point under it passes through a singular matrix in about one run
* in ten, which loses the run.
Ikick 0 outp PULSE(0 20u 20p 5p 5p 20p 1)

.control
tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}
wrdata {data} v(outp) v(outn) v(clk) v(vctl) i(Vvco) i(Vbuf)
.endc
.end
"""


def read_run(folder, code, tap, vdd):
    time, values = spicerun.read_wrdata(Path(folder) / f"band{code:02d}_tap{tap}.dat", 6)
    late = time >= SETTLE
    try:
        freq = waves.differential_frequency(time, values[:, 0], values[:, 1], settle=SETTLE)
    except waves.WaveError as error:
        raise BenchError(f"band {code} tap {tap}: {error}") from None
    duty = float("nan")
    try:
        clock = waves.frequency(time, values[:, 2], vdd / 2, settle=SETTLE)
        if abs(clock / freq - 1) > 0.01:
            raise waves.WaveError(f"it runs at {clock:.4g} Hz against {freq:.4g} Hz")
        duty = waves.duty_cycle(time, values[:, 2], vdd / 2, settle=SETTLE)
    except waves.WaveError as error:
        # Outside the served range the buffer is not asked to follow.
        if bands.SERVED[0] <= freq <= bands.SERVED[1]:
            raise BenchError(f"band {code} tap {tap}: cml2cmos output: {error}") from None
    return Run(code, tap, freq, float(np.mean(values[late, 3])), -vdd * float(np.mean(values[late, 4])),
               -vdd * float(np.mean(values[late, 5])), duty)


def run_band(code, tap, folder):
    """Run one deck, and repeat it along another path to the operating point if the first one fails there.

    The first Newton solve fails in most of these runs, and the gmin stepping that follows passes through a
    singular matrix in a few percent of them. The repeat uses source stepping, then a start from the bias
    nodes' usual levels. Any other failure, or a failure on every path, stops the bench.
    """
    name = f"band{code:02d}_tap{tap}"
    for start in OPERATING_POINT:
        try:
            return spicerun.run_deck(deck(code, tap, f"{name}.dat", start), name, folder)
        except spicerun.SimulationError as error:
            if not re.search(r"singular matrix|op failed|source stepping failed", str(error), re.I):
                raise
            failure = error
    raise failure


def measure_codes(codes, taps=TAPS, folder=None):
    """Run every (code, tap) side by side and return {(code, tap): Run}."""
    folder = Path(folder or spicerun.run_dir())
    vdd = spicerun.corner_param("vdd")
    pairs = [(code, tap) for code in codes for tap in taps]
    workers = int(os.environ.get("BENCH_JOBS", 2))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda pair: run_band(*pair, folder), pairs))
    return {(code, tap): read_run(folder, code, tap, vdd) for code, tap in pairs}


def as_table(runs, codes, taps=TAPS):
    """Tap voltages (mean over codes) and freq[code, tap] in Hz."""
    freq = np.array([[runs[(code, tap)].freq for tap in taps] for code in codes])
    volts = np.array([np.mean([runs[(code, tap)].vctl for code in codes]) for tap in taps])
    return bands.checked(freq, volts)


def bands_near(target, folder=None, spread=2):
    """{code: (tap voltages, frequencies in Hz)} for the codes around the one whose mid tap is nearest target."""
    low, high = 0, len(CODES) - 1
    while high - low > 1:
        middle = (low + high) // 2
        run = measure_codes([middle], [MID_TAP], folder)[(middle, MID_TAP)]
        low, high = (middle, high) if run.freq < target else (low, middle)
    codes = range(max(0, low - spread), min(len(CODES), high + spread + 1))
    runs = measure_codes(codes, TAPS, folder)
    return {code: (np.array([runs[(code, tap)].vctl for tap in TAPS]),
                   np.array([runs[(code, tap)].freq for tap in TAPS])) for code in codes}


def devices(cells=("vco", "cml2cmos", "vset")):
    """Transistors of each cell in the netlist that signoff hands the bench."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    counts = {}
    for cell in cells:
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
        if not found:
            raise BenchError(f"the netlist holds no subcircuit {cell}")
        counts[cell] = len(re.findall(r"(?im)^\s*n\S*\s", found.group(0)))
    return counts


def main():
    folder = spicerun.run_dir()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = measure_codes(CODES, TAPS, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    freq, volts = as_table(runs, CODES)
    bands.write_table(folder / "vco_table.csv", list(CODES), volts, freq)

    # coverage and overlap
    share, worst = bands.least_overlap(freq)
    ratios = bands.gain_ratios(freq, volts)
    kvco_code = bands.nearest_code(freq, KVCO_TARGET)
    mid = runs[(kvco_code, MID_TAP)]
    duties = [run.duty for run in runs.values() if bands.SERVED[0] <= run.freq <= bands.SERVED[1]]
    if not np.isfinite(mid.duty) or not duties:
        raise BenchError(f"no duty cycle at band {kvco_code} tap {MID_TAP}, which runs at {mid.freq:.4g} Hz")

    figures = {
        "f_low_ghz": freq[0].min() / 1e9,
        "f_high_ghz": freq[-1].max() / 1e9,
        "overlap_min": share,
        "overlap_worst_code": worst,
        "step_max_pct": bands.largest_step_pct(freq),
        "fine_range_min_pct": bands.least_fine_range_pct(freq),
        "kvco_code": kvco_code,
        "kvco_mhz_per_v": bands.average_gain(freq, volts, kvco_code) / 1e6,
        "gain_ratio_max": ratios.max(),
        "gain_ratio_min": ratios.min(),
        "vco_power_mw": mid.vco_power * 1e3,
        "cml2cmos_power_mw": mid.buffer_power * 1e3,
        "duty_pct": mid.duty * 100,
        "duty_min_pct": min(duties) * 100,
        "duty_max_pct": max(duties) * 100,
    }
    figures.update({f"tap{tap}_v": volt for tap, volt in enumerate(volts)})
    counts = devices()
    figures.update({f"{cell}_devices": count for cell, count in counts.items()})
    figures["devices"] = sum(counts.values())
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bands.BandError, spicerun.SimulationError, waves.WaveError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
