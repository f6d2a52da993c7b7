#!/usr/bin/env python3
"""Loop model bench: the blocks measured at the corner, then the real-number model around the logic."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bands  # noqa: E402
import charge  # noqa: E402
import loop_response  # noqa: E402
import mash  # noqa: E402
import spicerun  # noqa: E402
from loop_params import ModelError, read_params, small_signal, write_params  # noqa: E402

REF_PERIOD = 4e-9
# The noise runs go side by side, because one after another they would take half an hour. A BENCH_JOBS
# set by the caller caps them.
NOISE_JOBS = min(5, int(os.environ.get("BENCH_JOBS", 5)))
# The kit's model cards leave their noise section empty, so the devices' flicker is BSIM-CMG's default. The
# worst channel's jitter is also given with the oscillator's flicker at this many times.
FLICKER_SENSITIVITY = 10
CHANNELS = (Fraction(64, 5), Fraction(27, 2), 16 + Fraction(1, 3), Fraction(71, 4), Fraction(96, 5))
FRACTIONS = tuple(16 + Fraction(1, denominator) for denominator in (1024, 64, 32, 16, 8, 4, 2))
CROSSOVER = 8e6
STEP = 200e-12

SOURCES = ("rtl/mash3.sv", "rtl/pll_regs.sv", "rtl/pll_seq.sv", "rtl/band_search.sv", "rtl/cp_trim.sv",
           "rtl/lock_detect.sv", "rtl/pll_ctrl.sv", "model/pll_analog.sv", "model/loop_top.sv")

# timing of a model run
FIRST_REF = 1e-9
FIRST_DIVIDER = 20e-9
ENABLE = 0.2e-6
AFTER_LOCK = 2e-6
LIMIT = 400e-6
STEP_CYCLES = 200
SPUR_SETTLE_CYCLES = 1024
SPUR_CYCLES = 1 << 14
PHASE_SAMPLES = 8


class RailError(ModelError):
    """The model's rail assertion: vctl left 0 to vdd, so the loop ran away in that run."""


# parameter file

def with_pump(params_path, curve, path, title, codes=range(32)):
    """A copy of a parameter file with another pump curve and current a code (pump.measure_curve's keys).
    The file must list the oscillator codes in `codes`, and the copy lists the same codes."""
    values = read_params(params_path, codes)
    if int(curve["code"]) != int(values["pump_code"]):
        raise ModelError(f"the pump curve is at code {curve['code']}, the parameter file at {values['pump_code']:g}")
    values.update(icp_lsb_a=float(curve["icp_lsb_a"]),
                  pump=(np.asarray(curve["offsets_s"], float), np.asarray(curve["charge_c"], float)))
    write_params(path, values, title)
    return Path(path)


# model runs

def build(folder):
    """Verilator binary of loop_top with the logic, in the run folder."""
    if not shutil.which("verilator"):
        raise ModelError("verilator is not installed")
    target = Path(folder) / "model_obj"
    command = ["verilator", "--binary", "--timing", "-Wall", "--top-module", "loop_top", "-j", "1",
               "--Mdir", str(target), "-o", "loop_top"] + [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    (Path(folder) / "model_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model did not build; see {Path(folder) / 'model_build.log'}")
    return target / "loop_top"


# The benches run the binary that 'make model' builds once, where each bench corner built its own.
BUILT = ROOT / "build" / "model" / "model_obj" / "loop_top"


def built():
    """The model's binary from 'make model', which must be newer than every one of its sources."""
    if not BUILT.is_file():
        raise ModelError(f"{BUILT} is missing; run make model")
    stale = [source for source in SOURCES if (ROOT / source).stat().st_mtime > BUILT.stat().st_mtime]
    if stale:
        raise ModelError(f"{BUILT} is older than {stale[0]}; run make model")
    return BUILT


def simulate(binary, arguments, folder, name):
    done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    fatal = [line for line in text.splitlines() if re.search(r"%(Fatal|Error)|FATAL", line)]
    if done.returncode != 0 or fatal:
        if fatal and re.search(r"pll_analog: vctl \S+ V is outside the rails", fatal[0]):
            raise RailError(f"{name}: {fatal[0].strip()}")
        raise ModelError(f"{name}: {fatal[0].strip() if fatal else f'exit {done.returncode}'}")
    return text


def channel_word(ratio):
    return mash.channel(Fraction(ratio))


def run_static(params_path, band, trim, vctl0, step_s, n_int, n_frac, cycles, folder, binary=None,
               phase_step_s=None, name="static"):
    """Run the model with static codes from the transistor loop's start and return its record per
    reference cycle: {'ref_s', 'div_s', 'vctl_v', 'ratio', 'loop_error_s'}, and 'phase' (times, cycles)
    when phase_step_s is given.

    The start is defined as follows. At time zero both filter capacitors hold vctl0, and the modulator
    leaves reset, takes the channel word and restarts from hold on clock edges of its own, so that the
    first ratio it hands the divider is the first of its sequence. The model's first divider edge comes
    at FIRST_DIVIDER. A locked loop would put the reference edge that pairs with it T (mean_phase) later,
    where T is the reference period over the mean ratio and mean_phase the modulator's long-run mean
    quantization phase (mash.mean_quantization_phase), as the transistor loop bench places it. The first
    reference edge comes step_s before that instant, so the first pair's loop error is step_s (the
    reference leads), and the reference runs on every period after it. Record k pairs the k-th reference
    edge with the k-th divider edge, and loop_error_s is their difference less the modulator's phase.
    """
    folder = Path(folder)
    values = read_params(params_path, codes=(band,))
    period = values["ref_period_s"]
    mean_ratio = n_int + n_frac / mash.MODULUS
    vco_period = period / mean_ratio
    mean_phase = mash.mean_quantization_phase(n_int, n_frac)
    first_ref = FIRST_DIVIDER + vco_period * mean_phase - step_s
    if first_ref <= FIRST_DIVIDER - period / 2:
        raise ModelError("the step puts the first reference edge half a period before the divider's")
    binary = binary or build(folder)
    trace = folder / f"{name}_edges.txt"
    arguments = [f"+params={Path(params_path).resolve()}", f"+band={band}", f"+trim={trim}", f"+n_int={n_int}",
                 f"+n_frac={n_frac}", f"+first_ref_s={first_ref:.15e}", f"+ref_period_s={period:.15e}",
                 f"+cycles={cycles}", f"+first_divider_s={FIRST_DIVIDER:.15e}", f"+vctl0={vctl0:.9f}",
                 f"+edge_trace={trace}"]
    if phase_step_s:
        arguments += [f"+phase_trace={folder / f'{name}_phase.txt'}", f"+phase_step_s={phase_step_s:.15e}"]
    simulate(binary, arguments, folder, name)

    references, dividers = edge_trace(trace)
    count = min(len(references), len(dividers))
    if count < cycles - 2:
        raise ModelError(f"{name}: {count} reference and divider pairs where {cycles} were run")
    ref_s = np.array([row[0] for row in references[:count]])
    vctl_v = np.array([row[1] for row in references[:count]])
    div_s = np.array([row[0] for row in dividers[:count]])
    ratio = np.array([row[1] for row in dividers[:count]], int)
    accumulated = np.concatenate(([0], np.cumsum(ratio[:-1] - mean_ratio)))
    record = {"ref_s": ref_s, "div_s": div_s, "vctl_v": vctl_v, "ratio": ratio,
              "loop_error_s": div_s - ref_s - vco_period * (accumulated - mean_phase)}
    if phase_step_s:
        data = np.loadtxt(folder / f"{name}_phase.txt", ndmin=2)
        record["phase"] = (data[:, 0], data[:, 1])
    return record


def edge_trace(path):
    references, dividers = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[0] == "R":
            references.append((float(words[1]), float(words[2])))
        elif words[0] == "D":
            dividers.append((float(words[1]), int(words[2])))
        else:
            raise ModelError(f"{path}: unparsed line '{line}'")
    return references, dividers


def logic_run(binary, params_path, ratio, folder, name, after_lock=AFTER_LOCK):
    """Cold start with the logic: reset, channel and enable on the register bus, until after_lock past lock
    or LIMIT. Returns the lock time from enable (s) or None, and the band, trim and vctl at the end."""
    n_int, n_frac = channel_word(ratio)
    text = simulate(binary, [f"+params={Path(params_path).resolve()}", "+logic", f"+n_int={n_int}",
                             f"+n_frac={n_frac}", f"+first_ref_s={FIRST_REF:.6e}", f"+ref_period_s={REF_PERIOD:.6e}",
                             f"+first_divider_s={FIRST_DIVIDER:.6e}", f"+enable_s={ENABLE:.6e}",
                             f"+after_lock_s={after_lock:.6e}", f"+limit_s={LIMIT:.6e}"], folder, name)
    enable = re.search(r"^enable_s (\S+)", text, re.M)
    locked = re.search(r"^locked_s (\S+) band (\d+) trim (\d+) vctl (\S+)", text, re.M)
    end = re.search(r"^(?:end_s|limit_s) (\S+) locked (\d)(?: cal_fail \d)? band (\d+) trim (\d+) vctl (\S+)", text, re.M)
    if not enable or not end:
        raise ModelError(f"{name}: the run printed no enable or end line")
    lost = re.findall(r"^lock_lost_s (\S+)", text, re.M)
    result = {"lock_time_s": None, "band": int(end[3]), "trim": int(end[4]), "vctl": float(end[5]),
              "locked_at_end": end[2] == "1", "lost": len(lost), "cal_fail": "cal_fail_s" in text}
    if locked and end[2] == "1":
        result["lock_time_s"] = float(locked[1]) - float(enable[1])
    return result


# block measurements

def vset_measurements(folder, vdd):
    """Tap voltages into the filter and the time constant of vctl settling onto the far tap, from the pump
    bench's decks."""
    import pump
    text = spicerun.run_deck(pump.tap_deck(vdd), "vset_taps", folder)
    taps = [spicerun.measured(text, f"v(vctl{code})") for code in range(4)]
    spicerun.run_deck(pump.settle_deck(vdd), "vset_settle", folder)
    time, data = spicerun.read_wrdata(folder / "settle.txt", 1)
    vctl = data[:, 0]
    error = np.abs(vctl - vctl[-1])
    tail = (error > 1e-3) & (error < 20e-3)
    if vctl[-1] - vctl[0] < 0.1 or np.count_nonzero(tail) < 10:
        raise ModelError("vset did not move vctl and settle within the run")
    tau = -1.0 / np.polyfit(time[tail], np.log(error[tail]), 1)[0]
    return taps, float(tau)


# The model's search counts divider edges over 128 cycles a tap with the modulator running, so where a code's
# mid-window mean lies within a count or two of the target its decision can differ from the table's. Every
# channel is followed 1% either side of its target as well, which is 2.5 counts in 256.
SEARCH_REACH = 0.01
# The codes that band search reaches are read at 3 ps, 50 steps a cycle at the fastest code it counts
# (6.73 GHz at ff), as loop_tran reads the table that its model comparison takes. The vco bench's step
# check has 3 ps up to 0.23% high against 1 ps, and 2 ps up to 0.07%. The full table for the logic bench's
# band-boundary sweep (make loop_model_params) stays at 2 ps.
SEARCH_TABLE_STEP = 3e-12


class OscillatorCodes:
    """Oscillator codes measured at SEARCH_TABLE_STEP, each (code, tap) once, for band search.

    The searches ask for the mid taps a step at a time. Their window-end checks come last, and then every
    code reached so far is completed at the four taps, together with the code below each one checked,
    which is the code below each kept code. That last round runs every code it needs in one deck a tap,
    because a deck's start and every jump between codes that are not next to each other take as long to
    settle as a few more codes. As in the vco bench, a code's windows are set from its lowest tap read so far.
    """

    def __init__(self, folder):
        self.folder = folder
        self.runs = {}

    def codes(self):
        return sorted({code for code, _ in self.runs})

    def measure(self, codes, taps):
        import search
        import vco
        codes = {int(code) for code in codes}
        if tuple(taps) == search.END_TAPS:
            codes |= {code - 1 for code in codes if code > 0} | set(self.codes())
            taps = vco.TAPS
        for tap in sorted(taps):
            new = sorted(code for code in codes if (code, tap) not in self.runs)
            floors = {}
            for code in new:
                lower = [self.runs[(code, below)].freq for below in range(tap) if (code, below) in self.runs]
                if lower:
                    floors[code] = vco.FLOOR_SHARE[0] * min(lower)
            if new:
                self.runs.update(vco.measure_codes(new, [tap], self.folder, SEARCH_TABLE_STEP, floors=floors))
        return {(code, tap): self.runs[(code, tap)].freq for code in codes for tap in taps}

    def table(self):
        """{code: (tap volts averaged over the codes, Hz at each tap)} for every code measured."""
        import vco
        codes = self.codes()
        missing = [(code, tap) for code in codes for tap in vco.TAPS if (code, tap) not in self.runs]
        if missing:
            raise ModelError(f"code {missing[0][0]} was not measured at tap {missing[0][1]}")
        freq, volts = vco.as_table(self.runs, codes)
        return {code: (volts, freq[index]) for index, code in enumerate(codes)}


def search_targets(ratios=CHANNELS, reach=SEARCH_REACH):
    """Mid-window frequency of each channel, and the same lowered and raised by `reach`, in Hz."""
    scales = (1 - reach, 1, 1 + reach)
    return {(ratio, scale): float(ratio) / REF_PERIOD * scale for ratio in ratios for scale in scales}


def search_codes(measure, ratios=CHANNELS, reach=SEARCH_REACH):
    """The codes that band search visits or checks for each channel at its target and `reach` either side of
    it, and the code below each kept code, with `measure(codes, taps)` asked for their frequencies as the
    searches go. Returns the sorted codes and the paths by (ratio, scale)."""
    import search
    targets = search_targets(ratios, reach)
    paths = dict(zip(targets, search.follow_together(measure, targets.values())))
    codes = set()
    for path in paths.values():
        codes.update(path.codes, path.checked, [path.kept - 1] if path.kept > 0 else [])
    return sorted(codes), paths


def check_spur_bands(values, fractions=FRACTIONS):
    """The band that static_codes takes for each spur fraction among the listed codes, {fraction: band},
    checked to be the band that it would take among all 32.

    The fractions lie from 2% below the 16 + 1/3 channel to just above 1% over it. The codes step by well
    over 1% in mid-window frequency, so the kept codes of that channel's three searches and their neighbours bracket every
    fraction by mid-window frequency, and a band's window holds more than a code step either side of its
    middle. The band nearest its window middle is then listed, and so is its neighbour on the far side of
    the middle, which is the only other code that could be nearer. Only a code whose mid-window frequency
    falls between 16 + 1/2 and the channel's raised target would leave the fraction 16 + 1/2 unbracketed,
    and then this check stops the bench.
    """
    middle = sum(values["taps"][1:3]) / 2
    listed = values["vco"]
    bands = {}
    for ratio in fractions:
        band, _, preset = static_codes(values, ratio)
        other = band + 1 if preset > middle else band - 1
        if preset != middle and 0 <= other < 32 and other not in listed:
            raise ModelError(f"fraction {label(ratio)} takes band {band} at {preset:.3f} V, but code {other}, "
                             "which could lie nearer the window middle, was not measured")
        bands[ratio] = band
    return bands


def measure_blocks(folder, title, full_table=False):
    """Every block at the corner, into the model's parameter file; returns its path and notes, with the
    oscillator codes that the file lists under 'table_codes'. The file lists every code with full_table,
    and otherwise only the codes that band search on the channel grid reaches (search_codes)."""
    import pump
    import vco
    vdd = spicerun.corner_param("vdd")
    notes = {}
    if full_table:
        volts, freq = vco.measure_table(folder, vco.TABLE_STEP)
        table = {code: (volts, freq[code]) for code in range(32)}
        notes["search_lines"] = []
    else:
        oscillator = OscillatorCodes(folder)
        codes, paths = search_codes(oscillator.measure)
        table = oscillator.table()
        if sorted(table) != codes:
            raise ModelError(f"the codes measured, {sorted(table)}, are not those that band search reaches, {codes}")
        reach = f"{100 * SEARCH_REACH:g}%"
        notes["search_lines"] = [
            f"band search at {label(ratio)}: path {' '.join(map(str, paths[(ratio, 1)].codes))}, kept "
            f"{paths[(ratio, 1)].kept}, and {paths[(ratio, 1 - SEARCH_REACH)].kept} at {reach} below the target and "
            f"{paths[(ratio, 1 + SEARCH_REACH)].kept} at {reach} above it" for ratio in CHANNELS]
    notes["table_codes"] = sorted(table)

    curve = pump.measure_curve(folder)
    offsets, charges = np.asarray(curve["offsets_s"], float), np.asarray(curve["charge_c"], float)
    code, icp_lsb = int(curve["code"]), float(curve["icp_lsb_a"])
    notes.update(pump_seed=curve["worst_seed"], pump_mismatch_pct=abs(curve["mismatch_pct"]),
                 pump_curve_retried=int(curve["retried"]))

    taps, tau = vset_measurements(folder, vdd)
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lpf = charge.subckt_params(library, "lpf")
    window = bands.control_window(vdd)
    values = {"ref_period_s": REF_PERIOD, "vdd": vdd, "r1_ohm": lpf["r1"] * spicerun.corner_param("rfac"),
              "c1_f": lpf["c1"] * spicerun.corner_param("cfac"), "c2_f": lpf["c2"] * spicerun.corner_param("cfac"),
              "window_low_v": window[0], "window_high_v": window[1],
              "vset_tau_s": tau, "icp_lsb_a": icp_lsb, "pump_code": code, "taps": taps, "pump": (offsets, charges),
              "vco": table}
    path = Path(folder) / "params.txt"
    write_params(path, values, title)
    check_spur_bands(read_params(path, notes["table_codes"]))
    return path, notes


# figures

def channel_jitter(values, locked, folder):
    """Jitter at each grid channel from the noise budget. The oscillator is measured at the lock point of
    the lowest channel, whose modulator term is largest, and the other channels take that noise scaled to
    their carrier. A channel that still comes out worst is measured as well and every figure is computed
    again, so the worst channel's figure always rests on a measured oscillator."""
    import noise
    import noise_budget
    hz, temp = noise_budget.offsets(), spicerun.corner_param("temp")
    on_time = noise.pump_on_time(folder, "noise_")
    measured, pumps, lines = {}, {}, []
    ratio = min(locked)
    while ratio is not None:
        band, _, vctl = locked[ratio]
        os.environ["BENCH_JOBS"] = str(NOISE_JOBS)
        result, _, _ = noise.measure_oscillator(band, vctl, float(ratio) / REF_PERIOD, folder, f"noise_{tag(ratio)}_")
        os.environ["BENCH_JOBS"] = "1"
        noise.check_kicks(result)
        measured[ratio] = result
        lines.append(f"oscillator measured at {label(ratio)}: band {band} vctl {vctl:.3f} V "
                     f"{result.frequency / 1e9:.4f} GHz L(1 MHz) {result.dbc(1e6):.1f} dBc/Hz "
                     f"L(10 MHz) {result.dbc(1e7):.1f} dBc/Hz kick sizes agree within {100 * result.agreement:.1f}%")

        budgets, origins = {}, {}
        for channel, (band, trim, vctl) in sorted(locked.items()):
            oscillator, origins[channel] = oscillator_estimate(channel, measured)
            if channel not in pumps:
                pumps[channel] = noise.pump_on_noise(trim, vctl, folder, f"noise_{tag(channel)}_")
            densities = noise.sources(hz, oscillator, pumps[channel], noise.on_share(on_time, channel),
                                      values["r1_ohm"], temp)
            loop = small_signal(values, trim, band, vctl, channel)
            budgets[channel] = noise_budget.budget(loop, REF_PERIOD, channel, densities, hz, pump_curve=values["pump"])
        ratio = next_channel({channel: budget.total_jitter_s for channel, budget in budgets.items()}, measured)
        if ratio is not None:
            lines.append(f"jitter at {label(ratio)} comes out worst at {budgets[ratio].total_jitter_s * 1e12:.2f} ps "
                         f"with a scaled oscillator, so the oscillator is measured there too")

    figures = {}
    for channel, budget in budgets.items():
        name = tag(channel)
        figures[f"jitter_{name}_ps"] = budget.total_jitter_s * 1e12
        origin = ("oscillator measured" if origins[channel] is None else
                  f"oscillator scaled from {label(origins[channel])} by the carrier squared, a design estimate")
        lines.append(f"jitter at {label(channel)}: {budget.total_jitter_s * 1e12:.2f} ps ({origin}), "
                     + ", ".join(f"{source} {value * 1e12:.2f}" for source, value in budget.jitter_s.items()))
        np.savetxt(Path(folder) / f"phase_noise_{name}.txt",
                   np.column_stack([hz, *budget.output.values(), budget.total_psd]),
                   header="offset_hz " + " ".join(budget.output) + " total (single-sided S_phi, rad^2/Hz)")
    worst = max(budgets, key=lambda channel: budgets[channel].total_jitter_s)
    figures["jitter_ps"] = budgets[worst].total_jitter_s * 1e12
    figures["jitter_measured_channel"] = float(worst)

    # flicker sensitivity at the worst channel, whose oscillator is measured
    band, trim, vctl = locked[worst]
    oscillator = measured[worst]
    densities = noise.sources(hz, oscillator, pumps[worst], noise.on_share(on_time, worst), values["r1_ohm"], temp)
    flicker = noise_budget.flicker_sensitivity(small_signal(values, trim, band, vctl, worst), REF_PERIOD, worst,
                                               densities, sum(oscillator.white.values()),
                                               sum(oscillator.flicker.values()), FLICKER_SENSITIVITY, hz,
                                               pump_curve=values["pump"])
    figures[f"jitter_ps_flicker{FLICKER_SENSITIVITY}"] = flicker.total_jitter_s * 1e12
    lines.append(f"jitter at {label(worst)} with the oscillator's flicker at {FLICKER_SENSITIVITY} times: "
                 f"{flicker.total_jitter_s * 1e12:.2f} ps (oscillator {flicker.jitter_s['oscillator'] * 1e12:.2f} ps), "
                 f"against {budgets[worst].total_jitter_s * 1e12:.2f} ps "
                 f"(oscillator {budgets[worst].jitter_s['oscillator'] * 1e12:.2f} ps)")
    others = [label(channel) for channel in budgets if channel not in measured]
    lines.append(f"jitter: worst channel {label(worst)}, oscillator measured at "
                 + ", ".join(label(channel) for channel in sorted(measured))
                 + (f", and at {', '.join(others)} scaled from the nearest measured channel by the carrier squared "
                    "(design estimate)" if others else ""))
    return figures, lines


def oscillator_estimate(ratio, measured):
    """The oscillator's noise at a channel, and the channel it was scaled from (None when measured there)."""
    import noise
    if not measured:
        raise ModelError("no channel's oscillator has been measured")
    if ratio in measured:
        return measured[ratio], None
    nearest = min(measured, key=lambda channel: abs(math.log(float(channel) / float(ratio))))
    return noise.scaled(measured[nearest], float(ratio) / REF_PERIOD), nearest


def next_channel(jitter, measured):
    """The channel whose jitter is worst if its oscillator has not been measured yet, else None."""
    if not jitter:
        raise ModelError("no channel's jitter to rank")
    for channel, value in jitter.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"jitter at {label(channel)} is {value!r}")
    worst = max(jitter, key=jitter.get)
    return None if worst in measured else worst


def static_codes(values, ratio):
    """Band whose window holds the channel nearest its centre, the preset vctl there, and the trim code
    whose crossover lies nearest CROSSOVER: what the logic aims at, for runs with static codes."""
    target = float(ratio) / values["ref_period_s"]
    middle = sum(values["taps"][1:3]) / 2
    best = None
    for band, (volts, freq) in values["vco"].items():
        if not freq[0] <= target <= freq[-1]:
            continue
        preset = float(np.interp(target, freq, volts))
        if best is None or abs(preset - middle) < abs(best[1] - middle):
            best = (band, preset)
    if best is None:
        raise ModelError(f"no band holds {target / 1e9:.4f} GHz between the window ends")
    band, preset = best
    trims = {trim: loop_response.crossover(small_signal(values, trim, band, preset, ratio))[0] for trim in range(8, 32)}
    trim = min(trims, key=lambda code: abs(math.log(trims[code] / CROSSOVER)))
    return band, trim, preset


def step_difference(values, params_path, binary, folder, ratio, band, trim, vctl, name):
    """Largest difference between the model's answer to a STEP and the small-signal error response, as a
    share of the step (%). The model's answer is its loop error less that of the same start without the
    step, which takes out the loop's own answer to the modulator."""
    n_int, n_frac = channel_word(ratio)
    stepped = run_static(params_path, band, trim, vctl, STEP, n_int, n_frac, STEP_CYCLES, folder, binary, name=name)
    still = run_static(params_path, band, trim, vctl, 0.0, n_int, n_frac, STEP_CYCLES, folder, binary,
                       name=f"{name}_still")
    answer = stepped["loop_error_s"] - still["loop_error_s"]
    times = stepped["ref_s"] - stepped["ref_s"][0]
    expected = STEP * loop_response.error_step(small_signal(values, trim, band, vctl, ratio), times)
    return 100 * float(np.max(np.abs(answer - expected))) / STEP


def spur_run(values, params_path, binary, folder, ratio):
    band, trim, preset = static_codes(values, ratio)
    n_int, n_frac = channel_word(ratio)
    record = run_static(params_path, band, trim, preset, 0.0, n_int, n_frac, SPUR_SETTLE_CYCLES + SPUR_CYCLES,
                        folder, binary, phase_step_s=values["ref_period_s"] / PHASE_SAMPLES,
                        name=f"spur_{n_frac}")
    times, cycles = record["phase"]
    start = record["ref_s"][0] + SPUR_SETTLE_CYCLES * values["ref_period_s"]
    keep = np.flatnonzero(times >= start)[:SPUR_CYCLES * PHASE_SAMPLES]
    mean_hz = float(ratio) / values["ref_period_s"]
    low = 4 / (SPUR_CYCLES * values["ref_period_s"])
    spur, where = loop_response.phase_spur(times[keep], cycles[keep], mean_hz, low, 0.5 / values["ref_period_s"])
    estimate, _ = loop_response.spur_estimate(small_signal(values, trim, band, preset, ratio), *values["pump"],
                                              n_int, n_frac, values["ref_period_s"])
    return spur, where, estimate, band, trim


def tag(ratio):
    return "n" + f"{float(ratio):.3f}".rstrip("0").replace(".", "_")


def label(ratio):
    whole = int(ratio)
    rest = Fraction(ratio) - whole
    return f"{whole}" if rest == 0 else f"{whole}+{rest.numerator}/{rest.denominator}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", metavar="FOLDER", help="build the model's binary in FOLDER and stop")
    parser.add_argument("--params-only", metavar="RUN_FOLDER",
                        help="copy the parameter file of a finished tt run to model/params_tt.txt and stop")
    parser.add_argument("--full-table", action="store_true",
                        help="measure the oscillator at all 32 codes, as the logic bench's parameter file needs, "
                             "rather than at the codes that band search reaches on the channel grid")
    args = parser.parse_args()
    if args.build:
        Path(args.build).mkdir(parents=True, exist_ok=True)
        build(Path(args.build))
        return

    if args.params_only:
        source = Path(args.params_only) / "params.txt"
        read_params(source)
        title, body = source.read_text().split("\n", 1)
        if "loop_model bench at tt" not in title:
            raise ModelError(f"{source} does not come from a loop_model run at tt")
        head = (f"# made by 'signoff sim signoff/pll.toml loop_model --corner tt' in {args.params_only} (block "
                f"measurements on the schematic), copied by 'python3 bench/loop_model.py --params-only {args.params_only}'")
        (ROOT / "model" / "params_tt.txt").write_text(head + "\n" + body)
        return

    # One ngspice process at a time, as the bench is budgeted.
    os.environ["BENCH_JOBS"] = "1"
    folder = spicerun.run_dir().resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    params_path, notes = measure_blocks(folder, f"loop_model bench at {corner}, block measurements (schematic)",
                                        args.full_table)
    for line in notes["search_lines"]:
        print(line, file=sys.stderr)
    print(f"oscillator codes measured at four taps: {' '.join(map(str, notes['table_codes']))}", file=sys.stderr,
          flush=True)
    values = read_params(params_path, notes["table_codes"])
    binary = built()
    figures, lines = {}, []

    # cold start, calibration and lock over the channel grid
    # A run whose vctl leaves the rails is a failing figure. Any other model failure stops the bench.
    failures, step_failures, lock_times, margins, crossovers, closed, differences = 0, 0, [], [], [], [], []
    locked = {}
    for ratio in CHANNELS:
        name = tag(ratio)
        try:
            result = logic_run(binary, params_path, ratio, folder, name)
        except RailError as failure:
            failures += 1
            lines.append(f"channel {label(ratio)}: no lock, {failure}")
            continue
        if result["lock_time_s"] is None or result["lost"]:
            failures += 1
            lines.append(f"channel {label(ratio)}: no lock (cal_fail {int(result['cal_fail'])}, band {result['band']}, "
                         f"trim {result['trim']}, vctl {result['vctl']:.3f} V, lock lost {result['lost']} times)")
            continue
        lock_times.append(result["lock_time_s"])
        band, trim, vctl = result["band"], result["trim"], result["vctl"]
        locked[ratio] = (band, trim, vctl)
        figures[f"band_{name}"] = band
        figures[f"trim_{name}"] = trim
        loop = small_signal(values, trim, band, vctl, ratio)
        hz, margin = loop_response.crossover(loop)
        margins.append(margin)
        crossovers.append(hz)
        closed.append(loop_response.closed_loop_3db(loop))
        try:
            differences.append(step_difference(values, params_path, binary, folder, ratio, band, trim, vctl,
                                               f"step_{name}"))
            step = f"step difference {differences[-1]:.1f} %"
        except RailError as failure:
            step_failures += 1
            step = f"step run failed, {failure}"
        lines.append(f"channel {label(ratio)}: band {band} trim {trim} vctl {vctl:.3f} V lock {result['lock_time_s'] * 1e6:.2f} us "
                     f"crossover {hz / 1e6:.2f} MHz margin {margin:.1f} deg {step}")
    figures["cal_failures"] = failures
    figures["step_failures"] = step_failures
    if lock_times:
        figures["pm_deg"] = min(margins)
        figures["bw_min_mhz"] = min(crossovers) / 1e6
        figures["bw_max_mhz"] = max(crossovers) / 1e6
        figures["bw_3db_mhz"] = max(closed) / 1e6
    # The longest lock time and the worst step are left unmeasured when a channel never locked or its
    # step run failed, because the others would understate them.
    if lock_times and not failures:
        figures["lock_time_us"] = max(lock_times) * 1e6
    if differences and not step_failures:
        figures["step_difference_pct"] = max(differences)

    # jitter over the locked grid channels, at the typical corner that binds it
    if corner == "tt":
        figures["jitter_channels"] = len(locked)
        if locked:
            jitter, jitter_lines = channel_jitter(values, locked, folder)
            figures.update(jitter)
            lines += jitter_lines
        else:
            lines.append("jitter: no grid channel locked, so no jitter figure")

    # fractional spurs with the measured pump curve
    # A fraction whose run leaves the rails leaves the worst spur unmeasured, because the others would
    # understate it.
    spurs, estimates, spur_failures = [], [], 0
    for ratio in FRACTIONS:
        try:
            spur, where, estimate, band, trim = spur_run(values, params_path, binary, folder, ratio)
        except RailError as failure:
            spur_failures += 1
            lines.append(f"fraction {label(ratio)}: spur run failed, {failure}")
            continue
        spurs.append(spur)
        estimates.append(estimate)
        lines.append(f"fraction {label(ratio)}: band {band} trim {trim} spur {spur:.1f} dBc at {where / 1e6:.3f} MHz, "
                     f"small-signal estimate {estimate:.1f} dBc")
    figures["spur_failures"] = spur_failures
    if spurs and not spur_failures:
        figures["frac_spur_dbc"] = max(spurs)
        figures["frac_spur_estimate_dbc"] = max(estimates)
    figures["pump_worst_seed"] = notes["pump_seed"]
    figures["pump_mismatch_pct"] = notes["pump_mismatch_pct"]
    figures["pump_curve_retried"] = notes["pump_curve_retried"]
    figures["table_codes"] = len(notes["table_codes"])
    # ngspice, the model's build and runs, and the spectra in this process
    figures["cpu_s"] = spicerun.cpu_seconds() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])

    for line in lines:
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, loop_response.LoopError, spicerun.SimulationError, charge.ChargeError, ValueError,
            OSError, subprocess.TimeoutExpired) as failure:
        print(f"loop_model failed: {failure}", file=sys.stderr)
        sys.exit(1)
