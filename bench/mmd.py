"""mmd testbench: ratio sequences on the transistor divider at 5.28 GHz or at band search's fastest clock."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import search
import spicerun
import vco
import waves
from ratios import (RatioError, capture_instants, counted_ratios, edges_from_wrdata, path_delay, ratio_errors,
                    sampling_lead)

ROOT = Path(__file__).resolve().parent.parent
# the top frequency plus 10%; a record of the lead at the bottom frequency sets MMD_FREQUENCY
FREQUENCY = float(os.environ.get("MMD_FREQUENCY", 5.28e9))
PERIOD = 1 / FREQUENCY
# 50 steps a cycle; the step check sets a finer one through MMD_MAX_STEP
MAX_STEP = float(os.environ.get("MMD_MAX_STEP", PERIOD / 50))
CLOCK_EDGE = 20e-12
BIT_EDGE = 10e-12
POWER_RAMP = 100e-12
WARMUP_RATIO = 16
WARMUP_CYCLES = 1
TAIL_PERIODS = 3

# band search at the highest grid channel, N = 19.2 at the 250 MHz reference
# Each 128-cycle count can read up to one edge under the true count, and the oscillator decks' step reads
# up to 0.23% high, so the path is followed at a target raised by two counts and 0.25%. A higher target
# visits no slower code.
SEARCH_TARGET = 19.2 * 250e6 * (1 + 2 / 256) * 1.0025

# The modulator loads its ratio on the fdiv edge and drives the bits through one clock buffer, a flip-flop
# and an output buffer, so they can change this soon after the divider's output edge.
EARLY_DELAY = 50e-12

# The logic's timing of the ratio bits is the flow's SDC: fdiv's period and the output delay on the ratio
# bits, so the bits may change as late as the period less that delay after an fdiv edge. The late run
# changes them there.
SDC = ROOT / "flow" / "pll_ctrl.sdc"

# steps across 15/16, the range ends, and a stretch like 16 + 1/1024 with every change among 15, 16 and 17
SEQUENCE = ([17, 13, 12, 17]
            + [9, 23, 9, 16]
            + [15, 17, 15, 16, 17, 16])

PROBES = ["fin", "fout", "bit0", "bit1", "bit2", "bit4", "n0", "n1", "n2", "n4",
          "xmmd.div1", "xmmd.div2", "xmmd.div3", "xmmd.mod1", "xmmd.mod2", "xmmd.mod3_in"]

# clock, cell output and modulus input of the swallow flip-flop that takes in each ratio bit
# The fourth cell's bit is n3 and n4, which is low for every ratio from 9 to 23, so it sets no lead.
SAMPLERS = {0: ("fin", "xmmd.div1", "xmmd.mod1"),
            1: ("xmmd.div1", "xmmd.div2", "xmmd.mod2"),
            2: ("xmmd.div2", "xmmd.div3", "xmmd.mod3_in")}


class BenchError(RuntimeError):
    pass


def ratio_timing(text):
    """fdiv's period and the ratio bits' largest output delay in seconds, from the SDC's text in ps."""
    period = re.findall(r"^create_clock -name fdiv -period ([0-9.]+) \[get_ports fdiv\]$", text, re.M)
    delay = re.findall(r"^set_output_delay -clock fdiv -max ([0-9.]+) \[get_ports \{ratio\[\*\]\}\]$", text, re.M)
    if len(period) != 1 or len(delay) != 1:
        raise BenchError(f"the SDC gives {len(period)} fdiv periods and {len(delay)} largest output delays on the "
                         f"ratio bits, where the late run needs one of each")
    period, delay = float(period[0]) * 1e-12, float(delay[0]) * 1e-12
    if not 0 < delay < period:
        raise BenchError(f"the SDC's output delay on the ratio bits ({delay * 1e12:g} ps) is not within fdiv's "
                         f"period ({period * 1e12:g} ps)")
    return period, delay


def late_delay(fdiv_period, output_delay, early=EARLY_DELAY):
    """Time after an fdiv edge at which the late run changes the bits: the latest that the SDC allows."""
    delay = fdiv_period - output_delay
    if delay <= early:
        raise BenchError(f"the SDC leaves the logic {delay * 1e12:.0f} ps after an fdiv edge, no later than the "
                         f"early run's {early * 1e12:.0f} ps")
    return delay


def bits(ratio):
    if not 8 <= ratio <= 31:
        raise BenchError(f"ratio {ratio} is outside 8 to 31")
    return [(ratio >> bit) & 1 for bit in range(5)]


def bit_sources(changes):
    """Source and kit buffer of each ratio bit from (time, ratio) changes; the first holds from time zero."""
    lines = []
    for bit in range(5):
        level = bits(changes[0][1])[bit]
        steps = ""
        for time, ratio in changes[1:]:
            new = bits(ratio)[bit]
            if new != level:
                middle = time + BIT_EDGE / 2
                steps += f"{'+' if new else '-'}0.5*(1+tanh((time-{middle:.6e})/{BIT_EDGE / 2.2:.4e}))"
                level = new
        lines.append(f"Bbit{bit} bit{bit} 0 v={{vdd}}*({bits(changes[0][1])[bit]}{steps})")
        lines.append(f"Xbit{bit} 0 vdd bit{bit} n{bit} BUFx2_ASAP7_75t_L")
    return "\n".join(lines)


def deck(name, changes, stop, power_window=None, period=PERIOD, step=MAX_STEP):
    data = spicerun.run_dir() / f"{name}.txt"
    measure = ""
    if power_window:
        measure = f"meas tran mmd_current avg i(Vmmd) from={power_window[0]:.6e} to={power_window[1]:.6e}"
    return f"""mmd bench {name}
{spicerun.header_lines()}.include "{ROOT / 'spice' / 'mmd.sp'}"

* supplies, ramped
* The keepers in div23 leave no unique operating point, and at the slow corner the DC solution fails, so
* the run starts from zero and powers up in 100 ps.
Vdd vdd 0 pwl(0 0 {POWER_RAMP:.3e} {{vdd}})
Vmmd vdd_mmd 0 pwl(0 0 {POWER_RAMP:.3e} {{vdd}})

* input clock through two kit inverters, loaded like clkout in the loop by a clock-tree buffer
* A sinusoid would save 6% of the time points, but at ff the inverter that it drives stopped the run
* with a timestep too small.
Vclock clock 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {period / 2 - CLOCK_EDGE:.6e} {period:.6e})
Xclock 0 vdd clock clock_b INVx2_ASAP7_75t_L
Xclock_b 0 vdd clock_b fin INVx2_ASAP7_75t_L
Xclock_tree 0 vdd fin clock_tree BUFx2_ASAP7_75t_L

* ratio bits
* Each bit changes by a tanh step of 10 ps from 10 to 90%, which sets no breakpoint.
{bit_sources(changes)}

Xmmd fin fout n0 n1 n2 n3 n4 vdd_mmd 0 mmd

* loads, the PFD held in reset and the modulator's clock buffer
Xtie_ref 0 vdd ref TIELOx1_ASAP7_75t_L
Xtie_hold 0 vdd hold TIEHIx1_ASAP7_75t_L
Xpfd ref fout hold up upb dn dnb vdd 0 pfd
Xmash_clock 0 vdd fout mash_clock BUFx2_ASAP7_75t_L

{spicerun.option_line("divider")}
.save {" ".join(f"v({node})" for node in PROBES)} i(Vmmd)

.control
tran 1p {stop:.6e} 0 {step:.4e}
wrdata {data} {" ".join(f"v({node})" for node in PROBES)}
{measure}
.endc
.end
"""


def waves(name):
    time, values = spicerun.read_wrdata(spicerun.run_dir() / f"{name}.txt", len(PROBES))
    return time, dict(zip(PROBES, values.T))


def edges(name, level):
    """Rising edges of every probe of one run, by name."""
    return dict(zip(PROBES, edges_from_wrdata(spicerun.run_dir() / f"{name}.txt", level, len(PROBES))))


def warmup(level, name="warmup", period=PERIOD, step=MAX_STEP):
    """Output edges at the warm-up ratio; the last one is the reference for every sequence."""
    stop = (WARMUP_CYCLES + 1.25) * WARMUP_RATIO * period
    spicerun.run_deck(deck(name, [(0.0, WARMUP_RATIO)], stop, period=period, step=step), name)
    found = edges(name, level)
    fin, fout = found["fin"], found["fout"]
    fin = fin[fin > POWER_RAMP + period]
    counted = counted_ratios(fin, fout[fout > fin[1]])
    if counted.size < WARMUP_CYCLES or np.any(counted[-WARMUP_CYCLES:] != WARMUP_RATIO):
        raise BenchError(f"the divider does not settle at {WARMUP_RATIO} in the warm-up: {counted.tolist()}")
    return fout[-1]


def sequence_job(name, reference, delay, power=False, period=PERIOD, step=MAX_STEP):
    """Deck that changes the bits for each ratio asked at `delay` after the output edge before it."""
    lengths = [WARMUP_RATIO] + SEQUENCE
    predicted = reference + period * np.concatenate([[0], np.cumsum(lengths)])
    changes = [(0.0, WARMUP_RATIO)] + [(predicted[k] + delay, ratio) for k, ratio in enumerate(SEQUENCE)]
    stop = predicted[-1] + TAIL_PERIODS * period
    window = (predicted[1], predicted[-1]) if power else None
    return deck(name, changes, stop, window, period, step), name


def count_errors(name, reference, level, period=PERIOD):
    found = edges(name, level)
    fin, fout = found["fin"], found["fout"]
    start = np.argmin(np.abs(fout - reference))
    if abs(fout[start] - reference) > period / 2:
        raise BenchError(f"{name}: no output edge at the reference {reference:.4e} s")
    counted = counted_ratios(fin[fin > reference - 2 * period], fout[start:])[1:]
    wrong, _ = ratio_errors(counted, SEQUENCE)
    return wrong, counted[:len(SEQUENCE)]


def measured_lead(name, reference, level, period=PERIOD):
    """Sampling lead at the bit sources: from the change of a bit at its source to the output edge after
    the flip-flop that takes it in, the longest over the bits and the cycles of one run."""
    time, values = waves(name)
    found = edges(name, level)
    fout = found["fout"][found["fout"] > reference - period / 2]
    leads = {}
    for bit, (clock, output, modulus) in SAMPLERS.items():
        captures = capture_instants(time, values[clock], values[output], values[modulus], level)
        leads[bit] = sampling_lead(fout, captures[captures > reference])[0]
        leads[bit] += path_delay(time, values[f"bit{bit}"], values[f"n{bit}"], level)

    # n4 is taken in by the extension flip-flop on every rising edge of mod2
    captures = found["xmmd.mod2"]
    leads[4] = sampling_lead(fout, captures[captures > reference])[0]
    leads[4] += path_delay(time, values["bit4"], values["n4"], level)
    return max(leads.values()), leads


def search_frequencies(codes, taps):
    """{(code, tap): Hz} from the vco bench's decks at its coverage step, as search.follow asks for them."""
    runs = vco.measure_codes(codes, taps, label="search_")
    return {key: run.freq for key, run in runs.items()}


def bench_clock(search_top, floor=FREQUENCY):
    """The clock the sequences run at: band search's fastest, or `floor` where that is faster."""
    if not (np.isfinite(search_top) and search_top > 0):
        raise BenchError(f"band search's fastest clock {search_top!r} is not a frequency")
    return max(float(floor), float(search_top))


def device_counts(deck_text):
    """Transistors of the whole deck and of one mmd, with every subcircuit instance expanded."""
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n" + (ROOT / "spice" / "mmd.sp").read_text()
    return spicerun.count_transistors(deck_text, library), spicerun.count_transistors(deck_text, library, "mmd")


def main():
    start = spicerun.cpu_seconds()
    vdd = spicerun.corner_param("vdd")
    level = vdd / 2

    # band search's path, for the fastest clock it hands the divider
    path = search.follow(search_frequencies, SEARCH_TARGET)
    search_cpu = spicerun.cpu_seconds() - start

    # The sequences run once, at the faster of the top frequency plus 10% and band search's fastest clock,
    # at 50 steps a cycle. An MMD_FREQUENCY given for a record runs them there instead.
    frequency = FREQUENCY if "MMD_FREQUENCY" in os.environ else bench_clock(path.top)
    period = 1 / frequency
    step = MAX_STEP * FREQUENCY * period
    reference = warmup(level, period=period, step=step)

    # early run, bits changed just after each output edge, and the sampling instants read from it
    early_job = sequence_job("early", reference, EARLY_DELAY, power=True, period=period, step=step)
    log = spicerun.run_deck(*early_job)
    early_wrong, early_counted = count_errors("early", reference, level, period)
    power_mw = -spicerun.measured(log, "mmd_current") * vdd * 1e3
    lead, leads = measured_lead("early", reference, level, period)

    # late run, bits changed at the latest time that the logic's timing allows
    fdiv_period, output_delay = ratio_timing(SDC.read_text())
    late = late_delay(fdiv_period, output_delay)
    spicerun.run_deck(*sequence_job("late", reference, late, period=period, step=step))
    late_wrong, late_counted = count_errors("late", reference, level, period)
    cpu = spicerun.cpu_seconds() - start

    print("asked:   " + " ".join(map(str, SEQUENCE)), file=sys.stderr)
    print("early:   " + " ".join(map(str, early_counted)), file=sys.stderr)
    print("late:    " + " ".join(map(str, late_counted)), file=sys.stderr)
    print(f"search codes: {' '.join(map(str, path.codes))}, checked at the window ends: "
          f"{' '.join(map(str, path.checked))}", file=sys.stderr)
    print("search path (GHz at taps 1 and 2): " + ", ".join(
        f"{code} {path.frequencies[(code, 1)] * 1e-9:.4f} {path.frequencies[(code, 2)] * 1e-9:.4f}"
        for code in path.codes), file=sys.stderr)
    print("window ends (GHz at taps 0 and 3): " + ", ".join(
        f"{code} {path.frequencies[(code, 0)] * 1e-9:.4f} {path.frequencies[(code, 3)] * 1e-9:.4f}"
        for code in path.checked), file=sys.stderr)
    print("lead of each bit (ps, periods): " + " ".join(f"n{bit} {value * 1e12:.1f} {value / period:.3f}"
                                                        for bit, value in leads.items()), file=sys.stderr)
    print(f"ratio_errors = {early_wrong + late_wrong}")
    print(f"early_ratio_errors = {early_wrong}")
    print(f"late_ratio_errors = {late_wrong}")
    print(f"periods_checked = {2 * len(SEQUENCE)}")
    print(f"sampling_lead_ns = {lead * 1e9:.4f}")
    print(f"sampling_lead_periods = {lead / period:.3f}")
    print(f"late_delay_ns = {late * 1e9:.4f}")
    # what the bits keep ahead of the divider's sampling on the bench's shortest cycle, and the SDC's
    # output delay against the measured lead
    print(f"late_margin_ps = {(min(SEQUENCE) * period - lead - late) * 1e12:.1f}")
    print(f"output_delay_over_lead_ps = {(output_delay - lead) * 1e12:.1f}")
    print(f"mmd_power_mw = {power_mw:.4f}")
    print(f"frequency_ghz = {frequency * 1e-9:.4f}")
    print(f"max_step_ps = {step * 1e12:.3f}")
    print(f"search_frequency_ghz = {path.top * 1e-9:.4f}")
    print(f"search_top_code = {path.top_code}")
    print(f"search_top_tap = {path.top_tap}")
    print(f"search_longer_runs = {len(vco.RERUNS)}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    devices, mmd_devices = device_counts(early_job[0])
    print(f"devices = {devices}")
    print(f"mmd_devices = {mmd_devices}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, RatioError, BenchError, search.SearchError, vco.BenchError,
            waves.WaveError) as failure:
        print(f"mmd bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
