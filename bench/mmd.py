"""mmd testbench: ratio sequences on the transistor divider at 5.28 GHz."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

import spicerun
from ratios import RatioError, counted_ratios, edges_from_wrdata, ratio_errors

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 5.28e9
PERIOD = 1 / FREQUENCY
CLOCK_EDGE = 20e-12
BIT_EDGE = 10e-12
WARMUP_RATIO = 16
WARMUP_CYCLES = 4
NOMINAL_DELAY = 150e-12
EARLIEST_DELAY = 50e-12

# The logic is timed against ratio 9 at 3.2 GHz (2.81 ns) at 2.6 ns, which leaves this much of the
# shortest cycle unused. The late run keeps the same slack on the shortest cycle of this bench.
LOGIC_SLACK = 2.81e-9 - 2.6e-9

SEQUENCE = ([17, 13, 12, 17, 9, 23, 15, 16, 15, 16]
            + [16, 16, 17, 16, 16, 15, 16, 16, 16, 17, 16, 15, 16, 16]
            + [9, 16, 9, 23, 12]
            + [16, 27, 31, 24, 17, 16])

# cycles of three cells (under 16) and of four cells, each followed by ratios on both sides of 15/16
LEAD_SEQUENCE = [9, 16, 9, 23, 12, 16, 17, 9, 15, 16, 12]
LEAD_ROUNDS = 4


class BenchError(RuntimeError):
    pass


class ShortRun(BenchError):
    pass


def bits(ratio):
    if not 8 <= ratio <= 31:
        raise BenchError(f"ratio {ratio} is outside 8 to 31")
    return [(ratio >> bit) & 1 for bit in range(5)]


def bit_sources(changes):
    """PWL source of each ratio bit from (time, ratio) changes; the first entry holds from time zero."""
    lines = []
    for bit in range(5):
        level = bits(changes[0][1])[bit]
        points = [(0.0, level)]
        for time, ratio in changes[1:]:
            new = bits(ratio)[bit]
            if new != level:
                points += [(time, level), (time + BIT_EDGE, new)]
                level = new
        text = " ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in points)
        lines.append(f"Vbit{bit} bit{bit} 0 pwl({text})")
        lines.append(f"Xbit{bit} 0 vdd bit{bit} n{bit} BUFx2_ASAP7_75t_L")
    return "\n".join(lines)


def deck(name, changes, stop, power_window=None):
    folder = spicerun.run_dir()
    measure = ""
    if power_window:
        measure = f"meas tran mmd_current avg i(Vmmd) from={power_window[0]:.6e} to={power_window[1]:.6e}"
    return f"""mmd bench {name}
{spicerun.header_lines()}.include "{ROOT / 'spice' / 'mmd.sp'}"

* supplies, ramped
* The keeper loops in div23 leave no unique operating point, and at the slow corner the DC solution fails,
* so the run starts from zero and powers up in 100 ps.
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vmmd vdd_mmd 0 pwl(0 0 100p {{vdd}})

* input clock through a kit inverter
Vclock clock 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})
Xclock 0 vdd clock fin INVx2_ASAP7_75t_L

* ratio bits
{bit_sources(changes)}

Xmmd fin fout n0 n1 n2 n3 n4 vdd_mmd 0 mmd

* PFD input as the load
Xload 0 vdd fout fout_load INVx2_ASAP7_75t_L

* The kit's extracted buffer cells hold Newton at 1 pA for many iterations with their input low, so abstol
* is raised to 10 pA, well under the nA leakage that the keepers in div23 hold against.
.option method=trap abstol=1e-11
.tran 1p {stop:.6e} 0 2p

.control
run
wrdata {folder / (name + '.txt')} v(fin) v(fout)
{measure}
.endc
.end
"""


def edges(name):
    fin, fout = edges_from_wrdata(spicerun.run_dir() / f"{name}.txt", 0.5 * spicerun.corner_param("vdd"))
    return fin, fout


def warmup():
    """Output edges at the warm-up ratio; the last one is the reference for every sequence."""
    stop = (WARMUP_CYCLES + 1.5) * WARMUP_RATIO * PERIOD
    spicerun.run_deck(deck("warmup", [(0.0, WARMUP_RATIO)], stop), "warmup")
    fin, fout = edges("warmup")
    counted = counted_ratios(fin, fout[fout > fin[1]])
    if counted.size < 3 or np.any(counted[-3:] != WARMUP_RATIO):
        raise BenchError(f"the divider does not settle at {WARMUP_RATIO} in the warm-up: {counted.tolist()}")
    return fout[-1]


def sequence_job(name, asked, reference, delay, power=False):
    """Deck that loads each asked ratio at delay(length of the running cycle) after the predicted edge."""
    lengths = [WARMUP_RATIO] + list(asked)
    predicted = reference + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    changes = [(0.0, WARMUP_RATIO)] + [(predicted[k] + delay(lengths[k]), ratio) for k, ratio in enumerate(asked)]
    stop = predicted[-1] + 12 * PERIOD
    window = (predicted[1], predicted[-1]) if power else None
    return deck(name, changes, stop, window), name


def fixed(delay):
    return lambda length: delay


def lead_trial(lead):
    """Bits that settle `lead` before the next output edge, whatever the length of the cycle."""
    return lambda length: length * PERIOD - lead


def count_errors(name, asked, reference):
    fin, fout = edges(name)
    start = np.argmin(np.abs(fout - reference))
    if abs(fout[start] - reference) > PERIOD / 2:
        raise BenchError(f"{name}: no output edge at the reference {reference:.4e} s")
    counted = counted_ratios(fin, fout[start:])
    if counted.size < len(asked) + 1:
        raise ShortRun(f"{name}: {counted.size - 1} output periods seen where {len(asked)} were asked")
    wrong, _ = ratio_errors(counted[1:], asked)
    return wrong, counted[1:len(asked) + 1]


def passes(name, asked, reference):
    """A trial passes with every period right; a trial that loses periods fails like a miscount."""
    try:
        return count_errors(name, asked, reference)[0] == 0
    except ShortRun:
        return False


def shortest_lead(reference):
    """Least lead before the output edge at which the bits still apply, splitting the interval in three."""
    passing, failing = min(LEAD_SEQUENCE) * PERIOD - EARLIEST_DELAY, 0.0
    for round_number in range(LEAD_ROUNDS):
        step = (passing - failing) / 3
        trials = [passing - step, passing - 2 * step]
        names = [f"lead_{round_number}_{k}" for k in range(2)]
        jobs = [sequence_job(job, LEAD_SEQUENCE, reference, lead_trial(lead)) for job, lead in zip(names, trials)]
        spicerun.run_many(jobs)
        results = [passes(job, LEAD_SEQUENCE, reference) for job in names]
        if results[1] and not results[0]:
            raise BenchError(f"not monotonic, a lead of {trials[0]:.3e} s fails and {trials[1]:.3e} s passes")
        if results[1]:
            passing = trials[1]
        elif results[0]:
            passing, failing = trials[0], trials[1]
        else:
            failing = trials[0]
    return passing


def device_counts(deck_text):
    """Transistors of the whole deck and of one mmd, with every subcircuit instance expanded."""
    library = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n" + (ROOT / "spice" / "mmd.sp").read_text()
    return spicerun.count_transistors(deck_text, library), spicerun.count_transistors(deck_text, library, "mmd")


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = spicerun.corner_param("vdd")
    reference = warmup()
    early = sequence_job("lead_early", LEAD_SEQUENCE, reference, fixed(EARLIEST_DELAY))
    spicerun.run_deck(*early)
    if not passes("lead_early", LEAD_SEQUENCE, reference):
        raise BenchError(f"ratios fail already with the bits {EARLIEST_DELAY * 1e12:.0f} ps after the edge")
    lead = shortest_lead(reference)
    late_delay = 9 * PERIOD - LOGIC_SLACK - lead

    main_job = sequence_job("sequence", SEQUENCE, reference, fixed(NOMINAL_DELAY), power=True)
    late_job = sequence_job("sequence_late", SEQUENCE, reference, fixed(late_delay))
    logs = spicerun.run_many([main_job, late_job])

    wrong, counted = count_errors("sequence", SEQUENCE, reference)
    late_wrong, late_counted = count_errors("sequence_late", SEQUENCE, reference)
    power_mw = -spicerun.measured(logs[0], "mmd_current") * vdd * 1e3
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("asked:   " + " ".join(map(str, SEQUENCE)), file=sys.stderr)
    print("counted: " + " ".join(map(str, counted)), file=sys.stderr)
    print("late:    " + " ".join(map(str, late_counted)), file=sys.stderr)
    print(f"ratio_errors = {wrong}")
    print(f"periods_checked = {len(SEQUENCE)}")
    print(f"late_ratio_errors = {late_wrong}")
    print(f"late_delay_ns = {late_delay * 1e9:.3f}")
    print(f"sample_lead_ns = {lead * 1e9:.3f}")
    print(f"sample_lead_periods = {lead / PERIOD:.2f}")
    print(f"mmd_power_mw = {power_mw:.4f}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    devices, mmd_devices = device_counts(main_job[0])
    print(f"devices = {devices}")
    print(f"mmd_devices = {mmd_devices}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, RatioError, BenchError) as failure:
        print(f"mmd bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
