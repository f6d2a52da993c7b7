"""Reading the logic bench's case output, the gap table it writes, the modulator's grid against the model, and
the reset test against a broken copy."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import logic
import mash

ROOT = Path(__file__).resolve().parent.parent


def table_text(step=1.02, base=3.0e9, width=0.12):
    lines = ["ref_period_s 4e-9", "# oscillator"]
    for code in range(32):
        low = base * step ** code
        points = [(0.3, low), (0.36, low * (1 + 0.3 * width)), (0.44, low * (1 + 0.7 * width)), (0.5, low * (1 + width))]
        lines.append(f"vco {code} " + " ".join(f"{volts:.6g} {hz:.6g}" for volts, hz in points))
    lines.append("vdd 0.7")
    return "\n".join(lines) + "\n"


def band_ends(text):
    return {code: (numbers[1], numbers[7]) for code, (_, numbers) in logic.vco_lines(text).items()}


# case output

def test_case_result_counts_checks():
    text = "check cold pass: a\ncheck cold FAIL: b holds\ncheck cold pass: c\ndone cold checks 3 failures 1\n"
    assert logic.case_result(text, "cold") == (3, 1, ["b holds"])


def test_case_without_done_line_fails():
    with pytest.raises(logic.LogicBenchError, match="did not finish"):
        logic.case_result("check cold pass: a\n%Fatal: pll_analog: vctl outside the rails\n", "cold")


def test_case_whose_count_disagrees_fails():
    with pytest.raises(logic.LogicBenchError, match="against its count"):
        logic.case_result("check cold pass: a\ndone cold checks 2 failures 0\n", "cold")
    with pytest.raises(logic.LogicBenchError, match="against its count"):
        logic.case_result("check cold FAIL: a\ncheck cold pass: b\ndone cold checks 2 failures 0\n", "cold")


def test_case_with_no_checks_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.case_result("done cold checks 0 failures 0\n", "cold")


def test_printed_figure():
    assert logic.printed_figure("x\ncal_fail_flagged = 1\n", "cal_fail_flagged") == 1
    with pytest.raises(logic.LogicBenchError):
        logic.printed_figure("cal_fail_flagged = 1\ncal_fail_flagged = 0\n", "cal_fail_flagged")
    with pytest.raises(logic.LogicBenchError):
        logic.printed_figure("reset_unknowns = x\n", "reset_unknowns")


# gap table

def test_gap_leaves_no_band_holding_the_target():
    text = table_text()
    target = 4.0e9
    before = band_ends(text)
    assert sum(low < target < high for low, high in before.values()) >= 3
    after = band_ends(logic.gap_table(text, target, gap=0.01))
    for code, (low, high) in after.items():
        assert high <= target * 0.99 * (1 + 1e-6) or low >= target * 1.01 * (1 - 1e-6), code
    # both sides of the gap are reached, and the bands far from it are untouched
    assert any(abs(high - target * 0.99) < 1e3 for low, high in after.values())
    assert any(abs(low - target * 1.01) < 1e3 for low, high in after.values())
    assert after[0] == pytest.approx(before[0]) and after[31] == pytest.approx(before[31])


def test_gap_keeps_the_other_lines():
    text = table_text()
    out = logic.gap_table(text, 4.0e9)
    assert [line for line in out.splitlines() if not line.startswith("vco")] == \
           [line for line in text.splitlines() if not line.startswith("vco")]


def test_gap_scales_each_band_as_a_whole():
    text = table_text()
    before = logic.vco_lines(text)
    after = logic.vco_lines(logic.gap_table(text, 4.0e9))
    for code in range(32):
        ratios = [after[code][1][k] / before[code][1][k] for k in (1, 3, 5, 7)]
        assert max(ratios) == pytest.approx(min(ratios), rel=1e-5)
        assert after[code][1][0::2] == before[code][1][0::2]


@pytest.mark.parametrize("broken, message", [
    (lambda text: text.replace("vco 7 ", "vco 7 0.3 ", 1), "numbers"),
    (lambda text: re.sub(r"^vco 9 .*\n", "", text, flags=re.M), "31 codes"),
    (lambda text: text.replace("vco 9 ", "vco 8 ", 1), "repeated"),
    (lambda text: text.replace("vco 3 0.3", "vco 3 zero", 1), "not a number"),
])
def test_garbled_table_fails(broken, message):
    with pytest.raises(logic.LogicBenchError, match=message):
        logic.gap_table(broken(table_text()), 4.0e9)


# reset test

def run_reset_test(tmp_path, sources):
    binary = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(ROOT / "bench" / "logic_reset_tb.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=120)
    return logic.printed_figure(done.stdout, "reset_unknowns"), logic.printed_figure(done.stdout, "reset_wrong_values")


def patched_sequencer(tmp_path, old, new):
    """The RTL with a copy of the sequencer in which `old` is replaced once by `new`."""
    text = (ROOT / "rtl" / "pll_seq.sv").read_text()
    broken = text.replace(old, new, 1)
    assert broken != text
    (tmp_path / "pll_seq.sv").write_text(broken)
    return [tmp_path / "pll_seq.sv" if path.name == "pll_seq.sv" else path for path in logic.RTL]


def test_reset_test_passes_the_logic(tmp_path):
    assert run_reset_test(tmp_path, logic.RTL) == (0, 0)


def test_reset_test_catches_a_flop_left_out_of_reset(tmp_path):
    # a copy of the sequencer whose tap register has lost its reset
    sources = patched_sequencer(tmp_path, "      tap            <= 2'd1;\n      modulator_hold <= 1'b1;",
                                "      modulator_hold <= 1'b1;")
    unknowns, wrong = run_reset_test(tmp_path, sources)
    assert unknowns >= 2 and wrong >= 1


# the channel-word checker of the bench

def model_params(step=1.015, base=2.7e9):
    """A parameter file for the loop model with a straight pump curve and evenly stepped bands."""
    lines = ["ref_period_s 4e-9", "vdd 0.7", "r1_ohm 5800", "c1_f 1.16e-11", "c2_f 1.16e-12",
             "window_low_v 0.30", "window_high_v 0.50", "tap 0 0.3", "tap 1 0.36", "tap 2 0.44", "tap 3 0.5",
             "vset_tau_s 2.2e-7", "icp_lsb_a 2.5e-6", "pump_code 19"]
    lines += [f"pump {offset * 1e-10:.6g} {47.5e-6 * offset * 1e-10:.6g}" for offset in range(-20, 21, 2)]
    for code in range(32):
        low = base * step ** code
        points = [(0.3, low), (0.36, low + 0.06 * 3.3e9), (0.44, low + 0.14 * 3.3e9), (0.5, low + 0.2 * 3.3e9)]
        lines.append(f"vco {code} " + " ".join(f"{volts:.6g} {hz:.6g}" for volts, hz in points))
    return "\n".join(lines) + "\n"


def test_write_checker_catches_a_word_loaded_in_two_halves(tmp_path):
    # a copy of mash3 that takes n_int one edge before n_frac
    text = (ROOT / "rtl" / "mash3.sv").read_text()
    old = """    end else if (request_sync[1] != channel_ack) begin
      shadow_int  <= n_int;
      shadow_frac <= n_frac;
      frac_step   <= {1'b0, n_frac} + 25'd1;
      start_first <= |n_frac ? {1'b0, n_frac} + 25'd2 : 25'd1;
      fractional  <= |n_frac;
      channel_ack <= request_sync[1];
    end"""
    new = """    end else begin
      if (request_sync[0] != channel_ack) shadow_int <= n_int;
      if (request_sync[1] != channel_ack) begin
        shadow_frac <= n_frac;
        frac_step   <= {1'b0, n_frac} + 25'd1;
        start_first <= |n_frac ? {1'b0, n_frac} + 25'd2 : 25'd1;
        fractional  <= |n_frac;
        channel_ack <= request_sync[1];
      end
    end"""
    assert old in text
    (tmp_path / "mash3.sv").write_text(text.replace(old, new))
    (tmp_path / "params.txt").write_text(model_params())
    sources = [tmp_path / "mash3.sv" if path.name == "mash3.sv" else path for path in logic.RTL]
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(logic.MODEL), str(logic.BENCH)],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary), "+case=writes", "+writes=40", f"+params={tmp_path / 'params.txt'}",
                           logic.MODEL_START], check=True, capture_output=True, text=True, timeout=300)
    checks, failures, failed = logic.case_result(done.stdout, "writes")
    assert any(line.startswith("no fdiv edge took a partly changed word") for line in failed)
    torn = int(re.search(r"partly changed word \((\d+) torn", done.stdout)[1])
    assert torn >= 20


# the modulator's sequences on the fraction grid

def grid_text(sequences, cycles):
    return "".join(f"grid {n_int} {n_frac} " + "".join(str(value - logic.GRID_OFFSET) for value in sequence[:cycles]) + "\n"
                   for (n_int, n_frac), sequence in sequences.items())


GRID_SHORT = 4096


@pytest.fixture(scope="module")
def model_grid():
    return {word: mash.ratios(*word, GRID_SHORT) for word in logic.GRID}


def test_grid_of_the_model_passes(model_grid):
    sequences = logic.grid_sequences(grid_text(model_grid, GRID_SHORT), cycles=GRID_SHORT)
    assert sorted(sequences) == sorted(logic.GRID)
    assert all(np.array_equal(sequences[word], model_grid[word]) for word in logic.GRID)
    failed, summary = logic.judge_grid(sequences)
    assert failed == [] and len(summary) == len(logic.GRID)
    assert summary[0].startswith("16 + 1/1024: 0 of 4096 ratios differ from the model")


def test_grid_sequence_one_edge_late_fails(model_grid):
    late = dict(model_grid)
    late[(16, 1 << 20)] = np.concatenate(([16], model_grid[(16, 1 << 20)][:-1]))
    failed, _ = logic.judge_grid(late)
    assert len(failed) == 1 and failed[0].startswith("16 + 1/16: the RTL's sequence leaves the model's at cycle 4 (16 against 17)")


def test_grid_mean_of_twice_the_fraction_fails():
    # 1/512 in place of 1/1024, over the bench's own length
    cycles = logic.GRID_CYCLES
    failed, _ = logic.judge_grid({(16, 1 << 14): mash.ratios(16, 1 << 15, cycles)})
    assert any(line.startswith("16 + 1/1024: mean ratio 16.001") for line in failed)
    assert logic.judge_grid({(16, 1 << 15): mash.ratios(16, 1 << 15, cycles)})[0] == []


def test_grid_mean_of_half_the_fraction_fails():
    failed, _ = logic.judge_grid({(16, 1 << 21): mash.ratios(16, 1 << 20, 4096)})
    assert any(line.startswith("16 + 1/8: mean ratio") for line in failed)


@pytest.mark.parametrize("broken, message", [
    (lambda text: re.sub(r"^grid 16 262144 .*\n", "", text, flags=re.M), "no sequence"),
    (lambda text: re.sub(r"^(grid 16 16384 \d{10})\d", r"\1x", text, flags=re.M), "not a digit"),
    (lambda text: re.sub(r"^(grid 16 16384 \d+)\d$", r"\1", text, flags=re.M), "4095 ratios"),
    (lambda text: text + text.splitlines(keepends=True)[0], "repeated"),
    (lambda text: text.replace("grid 16 8388608", "grid 17 8388608"), "unexpected"),
])
def test_garbled_grid_fails(model_grid, broken, message):
    with pytest.raises(logic.LogicBenchError, match=message):
        logic.grid_sequences(broken(grid_text(model_grid, GRID_SHORT)), cycles=GRID_SHORT)


def run_grid_case(tmp_path, sources, cycles=GRID_SHORT):
    (tmp_path / "params.txt").write_text(model_params())
    binary = tmp_path / "grid.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(logic.MODEL), str(logic.BENCH)],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary), "+case=grid", f"+grid_cycles={cycles}",
                           f"+params={tmp_path / 'params.txt'}", logic.MODEL_START],
                          check=True, capture_output=True, text=True, timeout=300)
    checks, failures, _ = logic.case_result(done.stdout, "grid")
    assert checks == 14 and failures == 0
    return logic.judge_grid(logic.grid_sequences(done.stdout, cycles=cycles))[0]


def test_grid_case_of_the_rtl_follows_the_model(tmp_path):
    assert run_grid_case(tmp_path, logic.RTL) == []


def test_grid_case_catches_a_carry_one_edge_early(tmp_path):
    # a copy of mash3 that takes the first carry after one delay stage instead of two
    text = (ROOT / "rtl" / "mash3.sv").read_text()
    broken = text.replace("shadow_int + {4'd0, carry1_prior}", "shadow_int + {4'd0, carry1_last}", 1)
    assert broken != text
    (tmp_path / "mash3.sv").write_text(broken)
    sources = [tmp_path / "mash3.sv" if path.name == "mash3.sv" else path for path in logic.RTL]
    failed = run_grid_case(tmp_path, sources)
    assert sum("leaves the model's" in line for line in failed) == len(logic.GRID)


# the restarts case: each release against the model

RESTART_WORD = mash.channel(logic.CHANNEL)


def restarts_text(sequences, word=RESTART_WORD):
    return "".join(f"restart {index} {word[0]} {word[1]} " + "".join(str(value - word[0] + 3) for value in sequence) + "\n"
                   for index, sequence in sequences.items())


@pytest.fixture(scope="module")
def model_restarts():
    sequence = mash.ratios(*RESTART_WORD, logic.RESTART_CYCLES)
    return {index: sequence for index in range(logic.RESTARTS)}


def test_restart_line_reads_its_ratios():
    # one digit a cycle, ratio - n_int + 3
    found = logic.restart_sequences("check restarts pass: restart 0: released\nrestart 0 16 5592405 0347\n",
                                    count=1, cycles=4)
    assert list(found) == [0]
    word, ratios = found[0]
    assert word == (16, 5592405)
    assert ratios.tolist() == [13, 16, 17, 20]


def test_restarts_of_the_model_pass(model_restarts):
    sequences = logic.restart_sequences(restarts_text(model_restarts))
    assert sorted(sequences) == list(range(logic.RESTARTS))
    failed, summary = logic.judge_restarts(sequences)
    assert failed == []
    assert summary == "400 of 400 restarts follow the model from the release"


def test_missed_hold_is_caught(model_restarts):
    # Restart 7 missed its hold, so its modulator ran on from the release before it, 40 edges earlier.
    running = mash.ratios(*RESTART_WORD, 40 + logic.RESTART_CYCLES)[40:]
    first = int(np.flatnonzero(running != model_restarts[7])[0])
    missed = dict(model_restarts)
    missed[7] = running
    failed, summary = logic.judge_restarts(logic.restart_sequences(restarts_text(missed)))
    assert len(failed) == 1
    assert failed[0].startswith(f"restart 7: the RTL's sequence leaves the model's at cycle {first} "
                                f"({running[first]} against {model_restarts[7][first]})")
    assert summary.startswith("399 of 400")


def test_release_one_edge_late_is_caught(model_restarts):
    late = dict(model_restarts)
    late[399] = np.concatenate(([RESTART_WORD[0]], model_restarts[399][:-1]))
    failed, _ = logic.judge_restarts(logic.restart_sequences(restarts_text(late)))
    assert len(failed) == 1 and failed[0].startswith("restart 399: the RTL's sequence leaves the model's")


def test_restart_without_ratios_fails(model_restarts):
    text = re.sub(r"^restart 12 .*\n", "", restarts_text(model_restarts), flags=re.M)
    failed, summary = logic.judge_restarts(logic.restart_sequences(text))
    assert failed == ["restart 12: no ratios after the release"]
    assert summary.startswith("399 of 400")


@pytest.mark.parametrize("broken, message", [
    (lambda text: "", "no ratios"),
    (lambda text: "check restarts pass: restart 0: released\n", "no ratios"),
    (lambda text: re.sub(r"^(restart 3 16 5592405 \d{10})\d", r"\1x", text, flags=re.M), "not a digit"),
    (lambda text: re.sub(r"^(restart 3 16 5592405 \d+)\d$", r"\1", text, flags=re.M), "63 ratios"),
    (lambda text: text + text.splitlines(keepends=True)[5], "repeated restart 5"),
    (lambda text: text.replace("restart 399 ", "restart 400 "), "unexpected"),
    (lambda text: text.replace("restart 9 16 ", "restart 9 40 "), "bad channel"),
])
def test_garbled_restarts_fail(model_restarts, broken, message):
    with pytest.raises(logic.LogicBenchError, match=message):
        logic.restart_sequences(broken(restarts_text(model_restarts)))


def run_restarts_case(tmp_path, sources, count):
    (tmp_path / "params.txt").write_text(model_params())
    binary = tmp_path / "restarts.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(logic.MODEL), str(logic.BENCH)],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary), "+case=restarts", f"+restarts={count}", "+fdiv_ps=4800",
                           f"+channel={logic.CHANNEL:.10f}", f"+params={tmp_path / 'params.txt'}", logic.MODEL_START],
                          check=True, capture_output=True, text=True, timeout=300)
    checks, failures, _ = logic.case_result(done.stdout, "restarts")
    assert checks == count + 2
    missed = logic.printed_figure(done.stdout, "holds_missed")
    failed, _ = logic.judge_restarts(logic.restart_sequences(done.stdout, count=count), count=count)
    return failures, missed, failed


def test_restarts_case_of_the_rtl_takes_every_hold(tmp_path):
    assert run_restarts_case(tmp_path, logic.RTL, 40) == (0, 0, [])


def test_restarts_case_catches_a_one_cycle_hold(tmp_path):
    # a copy of the sequencer that drops the hold after one refclk cycle, without waiting for its acknowledge
    broken = (ROOT / "rtl" / "pll_seq.sv").read_text()
    for old, new in [("modulator_hold <= hold_wanted && (modulator_hold || !modulator_held);", "modulator_hold <= hold_wanted;"),
                     ("if ((channel_loaded && hold_taken) || timer != '0)", "if (channel_loaded || timer != '0)")]:
        assert old in broken
        broken = broken.replace(old, new, 1)
    (tmp_path / "pll_seq.sv").write_text(broken)
    sources = [tmp_path / "pll_seq.sv" if path.name == "pll_seq.sv" else path for path in logic.RTL]
    failures, missed, failed = run_restarts_case(tmp_path, sources, 40)
    assert missed >= 2 and failures == missed
    assert len(failed) == missed and all("leaves the model's" in line for line in failed)


# the fdiv cases: the time to cal_fail in both directions

def run_fdiv_case(tmp_path, sources, name, recover=True):
    (tmp_path / "params.txt").write_text(model_params())
    binary = tmp_path / "fdiv.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(logic.MODEL), str(logic.BENCH)],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary), f"+case={name}", "+channel=17.75", f"+recover={int(recover)}",
                           f"+params={tmp_path / 'params.txt'}", logic.MODEL_START],
                          check=True, capture_output=True, text=True, timeout=300)
    _, failures, lines = logic.case_result(done.stdout, name)
    cycles = re.findall(r"^fdiv .*: cal_fail after (\S+) reference cycles$", done.stdout, re.M)
    return failures, lines, [float(value) for value in cycles]


def sequencer_with_timeout(tmp_path, timeout):
    return patched_sequencer(tmp_path, "FDIV_TIMEOUT = 128;", f"FDIV_TIMEOUT = {timeout};")


def test_fdiv_search_case_of_the_rtl_fails_in_time_and_locks_again(tmp_path):
    failures, lines, cycles = run_fdiv_case(tmp_path, logic.RTL, "fdiv_search")
    assert failures == 0, lines
    assert len(cycles) == 1 and 128 <= cycles[0] <= 134


def test_fdiv_start_case_catches_half_the_timeout(tmp_path):
    failures, lines, cycles = run_fdiv_case(tmp_path, sequencer_with_timeout(tmp_path, 64), "fdiv_start", recover=False)
    assert failures == 1 and "cal_fail after" in lines[0]
    assert 64 <= cycles[0] <= 70


def test_fdiv_start_case_catches_twice_the_timeout(tmp_path):
    failures, lines, cycles = run_fdiv_case(tmp_path, sequencer_with_timeout(tmp_path, 256), "fdiv_start", recover=False)
    assert failures == 1 and "cal_fail after" in lines[0]
    assert 256 <= cycles[0] <= 262


def test_fdiv_search_case_catches_a_watchdog_that_never_fires(tmp_path):
    sources = patched_sequencer(tmp_path, "current <= FAIL;\n          starved <= 1'b1;", "starved <= 1'b0;")
    failures, lines, _ = run_fdiv_case(tmp_path, sources, "fdiv_search", recover=False)
    assert failures >= 3 and any("cal_fail after" in line for line in lines)
