"""Running ngspice decks inside a signoff command bench, and reading what they wrote."""

import os
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Lines of an ngspice log that make its results worthless.
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error"
                   r"|unable to open|no such command|undefined parameter|too (few|many) parameters|singular matrix"
                   r"|failed to load simulation binary",
                   re.I | re.M)
TIMESTEP = re.compile(r"timestep too small", re.I)
SINGULAR = re.compile(r"singular matrix", re.I)
STEPPING_END = re.compile(r"(gmin|source) stepping (completed|failed)|transient op (finished successfully|failed)",
                          re.I)
SEARCH_NOTE = re.compile(r"\s*(warning|note):", re.I)


class SimulationError(RuntimeError):
    pass


# Solver options, one set a kind of deck. Every deck takes its .option line from here.
OPTIONS = {
    # Oscillator decks. Every node gets 100 Mohm to ground, which keeps the matrix regular while gmin
    # stepping finds the operating point; the largest shift it causes is under a millivolt. A relative
    # tolerance of 0.2% cuts the CPU time by a quarter and moves no frequency by 0.01%.
    "oscillator": "method=trap rshunt=1e8 reltol=2e-3",
    # Divider decks. A current tolerance of 10 pA, because Newton crawls through the kit cells' extracted
    # networks at the default 1 pA. A charge tolerance of 0.1 fC, because at the default 10 fC the
    # truncation error of the fF nodes never limits the step, so a kit buffer's output jumps 0.4 V in one
    # step and at ff the next step then fails with a timestep too small.
    # Kick runs. A relative tolerance of 1e-4: at the default the crossings of a free-running oscillator
    # wandered by 0.06 ps rms about a smooth line (ff, band 1), as much as a small kick moves them, and at
    # 1e-4 by 0.007 ps, for 6% more CPU time at the same step. The current and charge tolerances of the
    # divider decks, for the divider cell and kit buffer on the output: without them the run without
    # charge stopped with a timestep too small at the end of a kick's breakpoints (tt, band 6, 0.833 ps,
    # vctl 0.393 and 0.404 V), and with them it ran through with 3% more time points.
    "kicks": "method=trap rshunt=1e8 reltol=1e-4 abstol=1e-11 chgtol=1e-16",
    # A relative tolerance of 0.2%, as in the oscillator decks: at ff on band search's fastest clock it took
    # 20% off the mmd bench's CPU time, moved the sampling lead by 0.4 ps and counted every period as
    # before (doc/runs/mmd_late_sdc_ff.txt).
    "divider": "method=trap abstol=1e-11 chgtol=1e-16 reltol=2e-3",
    # Pump decks. With the default iteration limits the operating point failed at ss -40 C under some
    # mismatch seeds, so source stepping may take 5000 steps, and without the 1 Tohm shunts the transistors'
    # internal thermal nodes can make the matrix singular on the way. The first Newton solve of a static run
    # fails however long it goes on, and at 5000 iterations it took over half the run, so it stops at 500.
    # A charge tolerance of 0.1 fC, as in the divider decks: at ss, with the PFD's later end of dn, the curve
    # deck stopped with a timestep too small at a falling edge of the divider-side source under the default.
    "pump": "method=trap itl1=500 itl6=5000 rshunt=1e12 chgtol=1e-16",
    # The pump's curve deck once more after a timestep failure, with the trapezoidal rule damped a little
    # (xmu 0.49 for 0.5). At ff with the passives at +15% the worst seed's curve stopped on the step after the
    # divider-side inverter's output fell 0.50 V in one 4 ps step, and ref and fb had rung point to point by
    # 20 uV from the start. Damped, it runs through. Where both run, the damped curve moves by at most
    # 0.008 fC at tt, 0.004 fC at ss and 0.032 fC at ff, against the 0.022 fC that the 4 ps step moves the
    # curve from a 1 ps run at tt (doc/runs/pump_curve_retry.txt).
    "pump retry": "method=trap itl1=500 itl6=5000 rshunt=1e12 chgtol=1e-16 xmu=0.49",
    # The pump's curve deck as a last resort, with Gear integration in place of the trapezoidal rule. It ran
    # through every curve deck that stopped under the other sets (ss with 0.30 fF a net, ss with the passives
    # at 0.85), but at tt it reads the curve 0.030 fC low on average and at most 0.041 fC off a 1 ps
    # trapezoidal run, against 0.024 fC for the trapezoidal rule at 4 ps (doc/runs/pump_curve_paths.txt).
    "pump gear": "method=gear itl1=500 itl6=5000 rshunt=1e12 chgtol=1e-16",
    # Closed-loop decks. KLU and 10 pA, because Newton crawls through the kit cells' extracted networks
    # under the sparse solver and the default 1 pA. A charge tolerance of 0.1 fC, as in the divider decks:
    # at ff, with the default, the settling run stopped with a timestep too small 4 ps after the reference
    # buffer's output fell (stand-in run, band 6, 4 ps step); the same deck runs through at 0.1 fC.
    # A deck with an XSPICE device has its truncation tolerance cut from the default 7 to 1 unless xtrtol
    # sets it. These decks keep 1: there the settling run at 4 ps agrees with one at 2 ps within 0.19 ps
    # (8-cycle means over its judged window, tt), where at 7, 3 and 2 it moved 0.88, 0.54 and 0.30 ps from
    # the 2 ps run at 1, for 34%, 16% and 11% fewer iterations (doc/runs/loop_tran_step_check.txt).
    # A relative tolerance of 0.2%, as in the pair's decks, moved the settling run's 8-cycle means over
    # the judged window by at most 0.23 ps from the CI run at 0.1% for 23% less CPU time (tt, 4 ps,
    # doc/runs/loop_tran_settling_reltol.txt). A maximum step of 4.9 ps, 50 steps a cycle, saved 4%.
    "loop": "method=trap klu abstol=1e-11 chgtol=1e-16 reltol=2e-3",
    # The transistor pair of loop_tran: the closed-loop options with the oscillator decks' relative
    # tolerance of 0.2%, which took a third of the solver iterations off the pair's runs at tt, and the
    # default truncation tolerance. The modulator's XSPICE devices are digital, and their events carry no
    # truncation error. At 1 the pair's 15 ns probe at 3 ps (tt) rejected 1502 of 8258 time points and read
    # the oscillator at 4.0856 GHz; at 7 it rejected 46, took 35% fewer iterations and read 4.0835 GHz,
    # against 4.0772 GHz at a 1 ps step under either tolerance. The pair's check against a finer run is in
    # loop_tran's PAIR_STEP comment.
    "transistor loop": "method=trap klu abstol=1e-11 chgtol=1e-16 xtrtol=7 reltol=2e-3",
    # Frozen-instant .noise decks of the oscillator, buffer and divider. Every node gets 1 Tohm to ground,
    # as in the pump decks. Without it, at one of the 30 instants of the noise bench's cycle (tt, band 6,
    # vctl 0.404 V, design trim), Newton went to NaN on a transistor's internal thermal node and the deck's
    # last operating point failed after 188 CPU s. With it that deck solves every operating point in 3.5 s,
    # and at the instant before it every source's density moves by under 2e-7 of itself (doc/runs/noise_tt.txt).
    # Dynamic gmin stepping takes steps of 3 rather than ngspice's 10. On the 20 nm bias, loop_model's tenth
    # instant at 12.8 (tt, band 8, vctl 0.410 V) went singular on the bias's PMOS gate through every
    # stepping method and the transient operating point, after 158 CPU s. With the smaller steps it solves
    # in 1.9 s, and at the instant before it every gain and every source's density that is over 1e-10 of
    # their sum moves by under 1e-8 of itself.
    "frozen": "rshunt=1e12 gminfactor=3",
}


# Where gmin and source stepping still fail (the pump decks at ff and at ss and -40 C, the bias operating
# point under some mismatch draws), ngspice finds the operating point by a transient. Its default 100 ns step
# makes the transistor model return NaN, so the step is 10 ps.
OPTRAN = "optran 1 1 1 10p 100n 0"

# The pump's static decks once more where that transient left the replica amplifier slewing. It starts with
# vbp at the supply and pulls it down at its tail current into 8 pF, which took about 330 ns at ss and -40 C.
# A 500 ns fallback at a 100 ps step settled mismatch seed 8 there in 40 CPU s, to within 0.1 mV of the
# same fallback at 10 ps, which took 209 CPU s.
OPTRAN_SETTLE = "optran 1 1 1 100p 500n 0"


def option_line(kind):
    return f".option {OPTIONS[kind]}"


def cpu_seconds():
    """CPU seconds used so far by the finished child processes (the ngspice runs) of this bench."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_dir():
    """The bench's own folder: signoff's, or a local one when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header_lines(cwire="0.15f"):
    """Defaults first, so that the corner's own .param lines in the header win."""
    lines = [f".param cwire={cwire}"]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path:
            raise SimulationError(f"{name} is not set; run the bench through 'signoff sim'")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def netlist_holding(cells, path=None):
    """Text of signoff's netlist, or of `path`, which must define every subcircuit in `cells`."""
    source = path or os.environ.get("SIGNOFF_NETLIST")
    if not source:
        raise SimulationError("SIGNOFF_NETLIST is not set; run the bench through 'signoff sim'")
    text = Path(source).read_text()
    absent = [cell for cell in cells if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text)]
    if absent:
        raise SimulationError(f"the netlist holds no {', '.join(absent)}; list them in the bench's cell")
    return text


def corner_param(name, default=None):
    """A corner parameter such as rfac, from signoff's environment."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(value)


def run_deck(deck, name, folder=None, minutes=30):
    """Run one deck in batch mode; return the log text. Any fatal line raises. The log ends with the run's
    own CPU seconds."""
    folder = Path(folder or run_dir())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    streams = [folder / f"{name}.stdout", folder / f"{name}.stderr"]
    expired = threading.Event()
    with open(streams[0], "w") as out, open(streams[1], "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)

        def stop():
            expired.set()
            process.kill()

        # The child is reaped here rather than by subprocess, so that its own CPU time can be read.
        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    text = "".join(stream.read_text(errors="replace") for stream in streams)
    for stream in streams:
        stream.unlink()
    log.write_text(text + f"\n* deck cpu_s {usage.ru_utime + usage.ru_stime:.2f}\n")
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    bad = fatal_lines(text)
    if process.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0] if bad else f'exit {process.returncode}'}); see {log}")
    return text


def run_retried(deck, name, kind, retry, folder=None, minutes=30):
    """run_deck for a deck under the options of `kind`. A timestep failure, and only that, runs it once more
    as NAME_retry under the options of `retry`. Returns the log text and the kind that finished."""
    second = swap_options(deck, kind, retry, name)
    try:
        return run_deck(deck, name, folder, minutes), kind
    except SimulationError as failure:
        if not TIMESTEP.search(str(failure)):
            raise
    return run_deck(second, f"{name}_retry", folder, minutes), retry


def swap_options(deck, kind, other, name="deck"):
    """The deck with its options of `kind`, which it must hold exactly once, replaced by those of `other`."""
    line = option_line(kind) + "\n"
    if deck.count(line) != 1:
        raise SimulationError(f"{name}: the deck does not hold the {kind} options exactly once")
    return deck.replace(line, option_line(other) + "\n")


def fatal_lines(text):
    """Lines of an ngspice log that make its results worthless. A singular matrix met while the operating
    point is sought is forgiven only where the search that follows it, a run of notes and warnings in
    which dynamic gmin, true gmin and source stepping and then a transient (optran) are tried in turn, ends
    with one of them completed."""
    lines = text.splitlines()
    bad = []
    for index, line in enumerate(lines):
        if not FATAL.search(line):
            continue
        if SINGULAR.search(line) and recovered(lines[index + 1:]):
            continue
        bad.append(line.strip())
    return bad


def recovered(following):
    """Whether the operating-point search in these lines completes before anything else is printed."""
    for line in following:
        ending = STEPPING_END.search(line)
        if ending and (ending[2] or ending[3]).lower() in ("completed", "finished successfully"):
            return True
        if line.strip() and not SEARCH_NOTE.match(line):
            return False
    return False


def run_many(jobs, workers=None, runner=None):
    """jobs: list of (deck, name). Runs them side by side, one ngspice thread each, each through `runner`
    (run_deck where none is given)."""
    workers = workers or int(os.environ.get("BENCH_JOBS", max(1, (os.cpu_count() or 2) // 3)))
    runner = runner or run_deck
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: runner(*job), jobs))


def measured(text, name):
    """The value of a .meas line; a failed or absent measure raises."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.I | re.M)
    if not found:
        raise SimulationError(f"measure {name} is absent or failed")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"measure {name} reads {found[-1]!r}") from None


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors (time, value pairs) into time and a value array."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    return data[:, 0], data[:, 1::2]


def count_transistors(deck, library="", top=None):
    """Transistors below the top of a deck, or in the subcircuit `top`, expanding every subcircuit that the
    deck or the library defines. The deck's control section is left out."""
    deck = re.split(r"(?im)^\.control\b", deck)[0]
    bodies, name = {}, None
    for line in (library + "\n" + deck).splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif head == ".ends":
            name = None
        elif head[0] in "nx":
            bodies.setdefault(name, []).append(words)

    def count(body):
        total = 0
        for words in bodies.get(body, []):
            if words[0][0] in "nN":
                total += 1
            else:
                child = next((word.lower() for word in reversed(words) if word.lower() in bodies), None)
                if child is None:
                    raise SimulationError(f"instance {words[0]} calls an unknown subcircuit")
                total += count(child)
        return total

    if top is not None and top.lower() not in bodies:
        raise SimulationError(f"no subcircuit {top} to count")
    return count(top and top.lower())
