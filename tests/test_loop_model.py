import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import loop_model as lm
import loop_response as lr

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "params_nominal.txt"
CHANNEL = 16 + Fraction(1, 3)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    return lm.build(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    target = tmp_path_factory.mktemp("icarus") / "loop_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(lm.ROOT / source) for source in lm.SOURCES],
                   check=True)
    return target


def with_pump(tmp_path, name, change):
    """Copy of the nominal parameter file with every pump charge passed through change(offset, charge)."""
    lines = []
    for line in NOMINAL.read_text().splitlines():
        words = line.split()
        if words and words[0] == "pump":
            offset, charge = float(words[1]), float(words[2])
            line = f"pump {offset:.6e} {change(offset, charge):.6e}"
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def static_start(params):
    values = lm.read_params(params)
    band, trim, preset = lm.static_codes(values, CHANNEL)
    return values, band, trim, preset


def test_nominal_parameters_read():
    values = lm.read_params(NOMINAL)
    assert values["r1_ohm"] == 5800 and values["pump_code"] == 19
    assert lm.local_gain(values, 23, 0.40) == pytest.approx(3.28e9)


@pytest.mark.parametrize("name", ["params_missing.txt", "params_garbled.txt", "params_absent.txt"])
def test_bad_parameter_files_fail_in_python(name):
    with pytest.raises(lm.ModelError):
        lm.read_params(CASES / name)


@pytest.mark.parametrize("name", ["params_missing.txt", "params_garbled.txt", "params_absent.txt"])
def test_bad_parameter_files_stop_the_model(binary, icarus, tmp_path, name):
    arguments = [f"+params={CASES / name}", "+band=23", "+trim=19", "+n_int=16", "+n_frac=5592405",
                 "+first_ref_s=2e-8", "+ref_period_s=4e-9", "+cycles=10", "+first_divider_s=2e-8"]
    with pytest.raises(lm.ModelError):
        lm.simulate(binary, arguments, tmp_path, "verilator")
    done = subprocess.run(["vvp", "-n", str(icarus), *arguments], cwd=tmp_path, capture_output=True, text=True)
    assert "FATAL" in done.stdout + done.stderr


def test_static_model_holds_its_phase(binary, tmp_path):
    _, band, trim, preset = static_start(NOMINAL)
    n_int, n_frac = lm.channel_word(CHANNEL)
    record = lm.run_static(NOMINAL, band, trim, preset, 0.0, n_int, n_frac, 400, tmp_path, binary)
    error = record["loop_error_s"]
    assert np.max(np.abs(error)) < 40e-12
    assert abs(np.mean(error[-100:]) - np.mean(error[:100])) < 10e-12
    assert np.ptp(record["vctl_v"]) < 0.02


def test_icarus_and_verilator_agree(binary, icarus, tmp_path):
    _, band, trim, preset = static_start(NOMINAL)
    n_int, n_frac = lm.channel_word(CHANNEL)
    record = lm.run_static(NOMINAL, band, trim, preset, lm.STEP, n_int, n_frac, 60, tmp_path, binary, name="verilator")
    first_ref = lm.FIRST_DIVIDER + 4e-9 / float(CHANNEL) * lm.mash.mean_quantization_phase(n_int, n_frac) - lm.STEP
    trace = tmp_path / "icarus_edges.txt"
    subprocess.run(["vvp", "-n", str(icarus), f"+params={NOMINAL}", f"+band={band}", f"+trim={trim}", f"+n_int={n_int}",
                    f"+n_frac={n_frac}", f"+first_ref_s={first_ref:.15e}", "+ref_period_s=4e-9", "+cycles=60",
                    f"+first_divider_s={lm.FIRST_DIVIDER:.15e}", f"+vctl0={preset:.9f}", f"+edge_trace={trace}"],
                   cwd=tmp_path, check=True, capture_output=True)
    references, dividers = lm.edge_trace(trace)
    count = min(len(references), len(dividers), record["ref_s"].size)
    assert count > 50
    assert np.allclose([row[0] for row in dividers[:count]], record["div_s"][:count], rtol=0, atol=1e-15)
    assert np.allclose([row[1] for row in references[:count]], record["vctl_v"][:count], rtol=0, atol=1e-8)


def test_swapped_pump_sign_diverges(binary, tmp_path):
    params = with_pump(tmp_path, "swapped.txt", lambda offset, charge: -charge)
    _, band, trim, preset = static_start(params)
    n_int, n_frac = lm.channel_word(CHANNEL)
    try:
        record = lm.run_static(params, band, trim, preset, 0.0, n_int, n_frac, 400, tmp_path, binary)
    except lm.ModelError as failure:
        assert "outside the rails" in str(failure) or "no divider edge" in str(failure)
    else:
        assert np.max(np.abs(record["loop_error_s"])) > 1e-9


def test_step_answer_matches_the_small_signal_loop(binary, tmp_path):
    values, band, trim, preset = static_start(NOMINAL)
    difference = lm.step_difference(values, NOMINAL, binary, tmp_path, CHANNEL, band, trim, preset, "step")
    assert difference < 15


@pytest.mark.parametrize("ratio", [16 + Fraction(1, 1024), 16 + Fraction(1, 16)])
def test_mismatch_spur_matches_the_closed_form(binary, tmp_path, ratio):
    params = with_pump(tmp_path, "mismatch.txt", lambda offset, charge: charge * (1.2 if offset > 0 else 1.0))
    values = lm.read_params(params)
    spur, where, estimate, _, _ = lm.spur_run(values, params, binary, tmp_path, ratio)
    assert spur == pytest.approx(estimate, abs=2.0)


def test_logic_locks_the_model(binary, tmp_path):
    result = lm.logic_run(binary, NOMINAL, CHANNEL, tmp_path, "logic")
    assert result["lock_time_s"] is not None and result["lost"] == 0
    assert result["band"] == 23
    assert lr.crossover(lm.small_signal(lm.read_params(NOMINAL), result["trim"], result["band"], result["vctl"],
                                        CHANNEL))[0] == pytest.approx(8e6, rel=0.1)


def test_another_pump_replaces_only_the_pump(tmp_path):
    before = lm.read_params(NOMINAL)
    offsets = np.linspace(-400e-12, 400e-12, 9)
    curve = {"offsets_s": offsets, "charge_c": 2 * 40e-6 * offsets, "code": int(before["pump_code"]),
             "icp_lsb_a": 3e-6}
    after = lm.read_params(lm.with_pump(NOMINAL, curve, tmp_path / "other.txt", "other pump"))
    assert after["icp_lsb_a"] == pytest.approx(3e-6)
    assert np.allclose(after["pump"][0], offsets) and np.allclose(after["pump"][1], 80e-6 * offsets)
    for name in lm.SCALARS:
        if name != "icp_lsb_a":
            assert after[name] == pytest.approx(before[name])
    assert after["taps"] == pytest.approx(before["taps"])
    for code in range(32):
        assert np.allclose(after["vco"][code][1], before["vco"][code][1])


def test_a_pump_at_another_code_is_refused(tmp_path):
    before = lm.read_params(NOMINAL)
    curve = {"offsets_s": [-1e-10, 1e-10], "charge_c": [-1e-15, 1e-15], "code": int(before["pump_code"]) + 1,
             "icp_lsb_a": 3e-6}
    with pytest.raises(lm.ModelError):
        lm.with_pump(NOMINAL, curve, tmp_path / "other.txt", "other pump")
