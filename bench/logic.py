"""pll_ctrl closed around the loop model under Verilator, and the reset test under Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import spicerun

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import mash  # noqa: E402

RTL = [ROOT / "rtl" / name for name in
       ("pll_ctrl.sv", "pll_regs.sv", "pll_seq.sv", "band_search.sv", "cp_trim.sv", "lock_detect.sv", "mash3.sv")]
MODEL = ROOT / "model" / "pll_analog.sv"
PARAMS = ROOT / "model" / "params_tt.txt"
BENCH = ROOT / "bench" / "logic_tb.sv"
RESET_BENCH = ROOT / "bench" / "logic_reset_tb.sv"

CHANNEL = 16 + 1 / 3

# restarts made by the restarts case, and the ratios it prints after each release
RESTARTS = 400
RESTART_CYCLES = 64

# case name, plusargs, and whether it runs on the table with a gap
CASES = [
    ("hold_16.333", ["+case=hold", f"+channel={CHANNEL:.10f}"], False),
    ("hold_12.8", ["+case=hold", "+channel=12.8"], False),
    ("cold_13.5", ["+case=cold", "+channel=13.5"], False),
    ("cold_17.75", ["+case=cold", "+channel=17.75"], False),
    ("cold_19.2", ["+case=cold", "+channel=19.2"], False),
    ("sweep", ["+case=sweep", "+channel=16.0"], False),
    ("calfail", ["+case=calfail", f"+channel={CHANNEL:.10f}"], True),
    ("relock", ["+case=relock", f"+channel={CHANNEL:.10f}", "+scale=0.93"], False),
    ("pinned_1%", ["+case=pinned", f"+channel={CHANNEL:.10f}", "+offset=0.01"], False),
    ("pinned_0.3%", ["+case=pinned", f"+channel={CHANNEL:.10f}", "+offset=0.003"], False),
    ("writes", ["+case=writes"], False),
    ("registers", ["+case=registers", f"+channel={CHANNEL:.10f}"], False),
    ("tones", ["+case=tones"], False),
    ("grid", ["+case=grid"], False),
    ("restarts", ["+case=restarts", f"+channel={CHANNEL:.10f}", f"+restarts={RESTARTS}", "+fdiv_ps=4800"], False),
    ("fdiv_start", ["+case=fdiv_start", f"+channel={CHANNEL:.10f}"], False),
    ("fdiv_search", ["+case=fdiv_search", "+channel=17.75"], False),
]

# the fraction grid above 16 that the grid case runs, and the cycles it prints of each
GRID = [(16, mash.MODULUS >> shift) for shift in (10, 6, 5, 4, 3, 2, 1)]
GRID_CYCLES = 65536
GRID_OFFSET = 13

# The model's first divider edge waits until the logic is in reset.
MODEL_START = "+first_divider_s=3e-8"


class LogicBenchError(RuntimeError):
    pass


def case_result(text, name):
    """(checks, failures, failed check lines) from one case's output, which must end with its done line."""
    done = re.findall(r"^done (\S+) checks (\d+) failures (\d+)$", text, re.M)
    if len(done) != 1:
        raise LogicBenchError(f"case {name} did not finish: {last_lines(text)}")
    checks, failures = int(done[0][1]), int(done[0][2])
    passed = re.findall(r"^check \S+ pass: ", text, re.M)
    failed = re.findall(r"^check \S+ FAIL: (.*)$", text, re.M)
    if checks == 0 or len(passed) + len(failed) != checks or len(failed) != failures:
        raise LogicBenchError(f"case {name} printed {len(passed)} passes and {len(failed)} failures "
                              f"against its count of {checks} and {failures}")
    return checks, failures, failed


def printed_figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError(f"expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


def grid_sequences(text, grid=GRID, cycles=GRID_CYCLES):
    """{(n_int, n_frac): ratios} from the grid case's lines, one digit (ratio - 13) a cycle."""
    found = {}
    for n_int, n_frac, digits in re.findall(r"^grid (\d+) (\d+) (\S*)$", text, re.M):
        word = (int(n_int), int(n_frac))
        if word not in grid or word in found:
            raise LogicBenchError(f"the grid case printed an unexpected or repeated channel {word}")
        if len(digits) != cycles or not digits.isdigit():
            raise LogicBenchError(f"the grid case printed {len(digits)} ratios for {word}, or a character "
                                  f"that is not a digit, where {cycles} digits were due")
        found[word] = np.frombuffer(digits.encode(), dtype=np.uint8).astype(np.int64) - ord("0") + GRID_OFFSET
    missing = [word for word in grid if word not in found]
    if missing:
        raise LogicBenchError(f"the grid case printed no sequence for {missing}")
    return found


def judge_grid(sequences):
    """Failure lines for the grid: each sequence against the model's from a hold's release, and its mean
    ratio against the channel. The mean of N ratios from the release is off the channel by the change in
    quantization phase over the run, which stays within 8 periods, so it is held within 8 / N."""
    failed, summary = [], []
    for (n_int, n_frac), sequence in sequences.items():
        label = f"16 + 1/{mash.MODULUS // n_frac}" if n_int == 16 and mash.MODULUS % n_frac == 0 else f"{n_int} {n_frac}"
        reference = mash.ratios(n_int, n_frac, sequence.size)
        wrong = np.flatnonzero(sequence != reference)
        if wrong.size:
            failed.append(f"{label}: the RTL's sequence leaves the model's at cycle {wrong[0]} "
                          f"({sequence[wrong[0]]} against {reference[wrong[0]]}), {wrong.size} cycles differ")
        error = sequence.mean() - (n_int + n_frac / mash.MODULUS)
        if abs(error) > 8 / sequence.size:
            failed.append(f"{label}: mean ratio {sequence.mean():.6f} is {error:+.2e} off the channel")
        summary.append(f"{label}: {wrong.size} of {sequence.size} ratios differ from the model, "
                       f"mean ratio {error:+.2e} off the channel")
    return failed, summary


def restart_sequences(text, count=RESTARTS, cycles=RESTART_CYCLES):
    """{restart: ((n_int, n_frac), ratios)} from the restarts case's lines, one digit (ratio - n_int + 3) a cycle.
    A restart that printed no line is left out here, and judge_restarts fails it."""
    found = {}
    for index, n_int, n_frac, digits in re.findall(r"^restart (\d+) (\d+) (\d+) (\S*)$", text, re.M):
        index = int(index)
        if index >= count or index in found:
            raise LogicBenchError(f"the restarts case printed an unexpected or repeated restart {index}")
        if len(digits) != cycles or not digits.isdigit():
            raise LogicBenchError(f"the restarts case printed {len(digits)} ratios for restart {index}, or a character "
                                  f"that is not a digit, where {cycles} digits were due")
        try:
            word = mash.check_channel(int(n_int), int(n_frac))
        except mash.ChannelError as error:
            raise LogicBenchError(f"the restarts case printed a bad channel for restart {index}: {error}") from None
        ratios = np.frombuffer(digits.encode(), dtype=np.uint8).astype(np.int64) - ord("0") + word[0] - 3
        found[index] = (word, ratios)
    if not found:
        raise LogicBenchError("the restarts case printed no ratios")
    return found


def judge_restarts(sequences, count=RESTARTS):
    """Failure lines for the restarts: each one's ratios from its release against the model's from a hold's
    release, and each restart that printed none."""
    failed = []
    reference = {}
    for index in range(count):
        if index not in sequences:
            failed.append(f"restart {index}: no ratios after the release")
            continue
        word, sequence = sequences[index]
        if word not in reference:
            reference[word] = mash.ratios(*word, sequence.size)
        wrong = np.flatnonzero(sequence != reference[word])
        if wrong.size:
            failed.append(f"restart {index}: the RTL's sequence leaves the model's at cycle {wrong[0]} "
                          f"({sequence[wrong[0]]} against {reference[word][wrong[0]]}), {wrong.size} cycles differ")
    summary = f"{count - len(failed)} of {count} restarts follow the model from the release"
    return failed, summary


def last_lines(text, count=3):
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return " | ".join(lines[-count:]) if lines else "no output"


def vco_lines(text):
    """Line index and (code, [v0, f0, ..., v3, f3]) of every vco line of a parameter file."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        words = line.split("#")[0].split()
        if not words or words[0] != "vco":
            continue
        if len(words) != 10:
            raise LogicBenchError(f"vco line {index + 1} has {len(words) - 1} numbers, not 9")
        try:
            code = int(words[1])
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise LogicBenchError(f"vco line {index + 1} holds a word that is not a number") from None
        if not 0 <= code < 32 or code in found:
            raise LogicBenchError(f"vco line {index + 1} has a bad or repeated code {words[1]}")
        found[code] = (index, numbers)
    if sorted(found) != list(range(32)):
        raise LogicBenchError(f"the parameter file has vco lines for {len(found)} codes, not 32")
    return found


def gap_table(text, target_hz, gap=0.01):
    """The parameter file with every band that reaches within `gap` of the target scaled away from it.

    A band whose window centre is below the target is scaled so that its high end sits `gap` under it,
    and one above so that its low end sits `gap` over it, so no band holds the target frequency.
    """
    lines = text.splitlines()
    for code, (index, numbers) in vco_lines(text).items():
        low, high = numbers[1], numbers[7]
        if high < target_hz * (1 - gap) or low > target_hz * (1 + gap):
            continue
        scale = target_hz * (1 - gap) / high if low + high < 2 * target_hz else target_hz * (1 + gap) / low
        points = [f"{numbers[k]:.6g} {numbers[k + 1] * scale:.6g}" for k in range(0, 8, 2)]
        lines[index] = f"vco {code} " + " ".join(points)
    return "\n".join(lines) + "\n"


def run(command, folder, minutes, name, failing_exit=False):
    """Output of a tool run in the bench folder. A non-zero exit fails, unless the output itself
    carries the verdict (failing_exit), as a lint's warnings do."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes,
                              env={**os.environ, "TMPDIR": "/tmp"})
    except FileNotFoundError as error:
        raise LogicBenchError(f"{name}: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{name} ran past {minutes} minutes") from None
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 and not failing_exit:
        raise LogicBenchError(f"{name} exited with {done.returncode}: {last_lines(done.stdout + done.stderr)}")
    return done.stdout + done.stderr


def locked_vcd(vcd, params, folder, window_ns=4000):
    """The locked case at 16 + 1/3 with the logic's signals dumped over a window after lock."""
    run(["verilator", "--binary", "--timing", "--trace", "-Wno-WIDTHEXPAND", "-Wno-fatal", "-j", "2",
         "--top-module", "logic_tb", "-Mdir", "verilated_vcd", "-o", "logic_tb", *map(str, RTL), str(MODEL),
         str(BENCH)], folder, 10, "build_vcd")
    name, plusargs, _ = CASES[0]
    vcd.unlink(missing_ok=True)
    text = run([str(folder / "verilated_vcd" / "logic_tb"), *plusargs, f"+params={params}", MODEL_START,
                f"+vcd={vcd}", f"+vcd_ns={window_ns}"], folder, 5, f"case_{name}_vcd")
    window = re.findall(rf"^vcd window {window_ns} ns from (\d+) ns, locked 1$", text, re.M)
    if len(window) != 1 or not vcd.is_file() or vcd.stat().st_size == 0:
        raise LogicBenchError(f"the locked case wrote no VCD window in lock: {last_lines(text)}")
    print(f"vcd {vcd}: {window_ns} ns of the {name} case from {window[0]} ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file (default: the typical one)")
    parser.add_argument("--vcd", type=Path, help="only dump the logic's activity after lock in the locked case to this file")
    arguments = parser.parse_args()
    params = arguments.params.resolve()
    folder = spicerun.run_dir().resolve()
    if arguments.vcd:
        locked_vcd(arguments.vcd.resolve(), params, folder)
        return
    started = spicerun.cpu_seconds()
    for path in [*RTL, MODEL, BENCH, RESET_BENCH, params]:
        if not path.is_file():
            raise LogicBenchError(f"{path} is missing")

    gap_params = folder / "params_gap.txt"
    gap_params.write_text(gap_table(params.read_text(), CHANNEL * 250e6))

    # lint, build and the cases
    lint = run(["verilator", "--lint-only", "-Wall", "--top-module", "pll_ctrl", *map(str, RTL)], folder, 2, "lint",
               failing_exit=True)
    lint_warnings = len(re.findall(r"^%(Warning|Error)", lint, re.M))
    if lint_warnings == 0 and "V e r i l a t i o n   R e p o r t" not in lint:
        raise LogicBenchError(f"the lint printed neither warnings nor its report: {last_lines(lint)}")

    # The lint above holds the logic to -Wall. The build stops only on errors, so that a warning in
    # the model or the bench shows in its log without stopping the logic's cases.
    run(["verilator", "--binary", "--timing", "-Wno-WIDTHEXPAND", "-Wno-fatal", "-j", "2", "--top-module", "logic_tb",
         "-Mdir", "verilated", "-o", "logic_tb", *map(str, RTL), str(MODEL), str(BENCH)], folder, 10, "build")
    binary = folder / "verilated" / "logic_tb"

    failures = lint_warnings
    cases = 0
    cal_fail_flagged = 0
    restart_figures = {}
    for name, plusargs, with_gap in CASES:
        table = gap_params if with_gap else params
        text = run([str(binary), *plusargs, f"+params={table}", MODEL_START], folder, 5, f"case_{name}")
        checks, failed, lines = case_result(text, name)
        failures += failed
        cases += 1
        for line in lines:
            print(f"logic {name}: FAIL {line}")
        if name == "calfail":
            cal_fail_flagged = printed_figure(text, "cal_fail_flagged")
        if name == "grid":
            grid_failed, grid_summary = judge_grid(grid_sequences(text))
            failures += len(grid_failed)
            for line in grid_failed:
                print(f"logic grid: FAIL {line}")
            for line in grid_summary:
                print(f"logic grid: {line}")
        if name == "restarts":
            restart_failed, restart_summary = judge_restarts(restart_sequences(text))
            failures += len(restart_failed)
            for line in restart_failed:
                print(f"logic restarts: FAIL {line}")
            print(f"logic restarts: {restart_summary}")
            restart_figures = {"restart_holds_missed": printed_figure(text, "holds_missed"),
                               "restart_sequences_wrong": len(restart_failed)}
        for line in re.findall(r"^(?:lock|fdiv) .*$", text, re.M):
            print(f"logic {name}: {line}")

    # reset test under Icarus
    run(["iverilog", "-g2012", "-o", "reset.vvp", *map(str, RTL), str(RESET_BENCH)], folder, 2, "reset_build")
    text = run(["vvp", "-n", "reset.vvp"], folder, 2, "reset")
    reset_unknowns = printed_figure(text, "reset_unknowns")
    failures += printed_figure(text, "reset_wrong_values")
    cases += 1

    figures = {
        "failures": failures,
        "cal_fail_flagged": cal_fail_flagged,
        "reset_unknowns": reset_unknowns,
        "cases": cases,
        "lint_warnings": lint_warnings,
        **restart_figures,
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spicerun.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicBenchError, OSError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
