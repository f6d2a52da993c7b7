import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import loop_model as lm
import loop_params
import loop_response as lr

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "params_nominal.txt"
CHANNEL = 16 + Fraction(1, 3)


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
    assert loop_params.local_gain(values, 23, 0.40) == pytest.approx(3.28e9)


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
    for name in loop_params.SCALARS:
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


def oscillator(frequency, white):
    import noise
    return noise.OscillatorNoise(6, 0.35, frequency, 4e-3, {}, {"a": white}, {"a": 1e12})


def test_the_worst_channel_is_measured_next_in_either_order():
    low, high = Fraction(64, 5), Fraction(96, 5)
    assert lm.next_channel({low: 8.4e-12, high: 9.1e-12}, {low: None}) == high
    assert lm.next_channel({high: 9.1e-12, low: 8.4e-12}, {low: None}) == high
    assert lm.next_channel({low: 9.1e-12, high: 8.4e-12}, {low: None}) is None
    assert lm.next_channel({high: 8.4e-12, low: 9.1e-12}, {low: None}) is None
    assert lm.next_channel({low: 8.4e-12, high: 9.1e-12}, {low: None, high: None}) is None


def test_a_garbled_jitter_cannot_pick_a_channel():
    low, high = Fraction(64, 5), Fraction(96, 5)
    for jitter in ({}, {low: float("nan"), high: 9e-12}, {low: 8e-12, high: None}, {low: 0.0, high: 9e-12},
                   {low: 8e-12, high: float("inf")}):
        with pytest.raises(lm.ModelError):
            lm.next_channel(jitter, {low: None})


def test_an_unmeasured_channel_takes_the_nearest_measured_one_scaled():
    low, middle, high = Fraction(64, 5), Fraction(71, 4), Fraction(96, 5)
    measured = {low: oscillator(3.2e9, 1e6)}
    same, origin = lm.oscillator_estimate(low, measured)
    assert same is measured[low] and origin is None
    estimate, origin = lm.oscillator_estimate(high, measured)
    assert origin == low
    assert sum(estimate.white.values()) == pytest.approx(1e6 * 1.5 ** 2, rel=1e-12)

    measured[high] = oscillator(4.8e9, 5e6)
    estimate, origin = lm.oscillator_estimate(middle, measured)
    assert origin == high
    assert sum(estimate.white.values()) == pytest.approx(5e6 * (4.4375 / 4.8) ** 2, rel=1e-12)
    with pytest.raises(lm.ModelError):
        lm.oscillator_estimate(middle, {})


def stub_noise(monkeypatch, flicker):
    """channel_jitter with the oscillator's and the pump's simulations replaced by known densities."""
    import noise
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("BENCH_JOBS", "2")

    def measure(band, vctl, frequency, folder, label=""):
        result = noise.OscillatorNoise(band, vctl, frequency, 4e-3, {}, {"a": 2e6 * (frequency / 3.2e9) ** 2},
                                       {"a": flicker}, agreement=0.01, largest_move=0.004)
        return result, {}, None

    hz = np.logspace(3, 9, 31)
    monkeypatch.setattr(noise, "measure_oscillator", measure)
    monkeypatch.setattr(noise, "pump_on_time", lambda folder, label="": 60e-12)
    monkeypatch.setattr(noise, "pump_on_noise", lambda trim, vctl, folder, label="": (hz, 3e-23 + 1e-18 / hz))


def grid_jitter(monkeypatch, tmp_path, flicker):
    stub_noise(monkeypatch, flicker)
    values = lm.read_params(NOMINAL)
    locked = {ratio: lm.static_codes(values, ratio) for ratio in lm.CHANNELS}
    return lm.channel_jitter(values, locked, tmp_path)


def test_the_flicker_sensitivity_is_the_worst_channel_with_more_flicker(monkeypatch, tmp_path):
    figures, lines = grid_jitter(monkeypatch, tmp_path, 4e12)
    assert figures["jitter_ps_flicker10"] > figures["jitter_ps"]
    worst = lm.label(Fraction(figures["jitter_measured_channel"]).limit_denominator(100))
    assert any(line.startswith(f"jitter at {worst} with the oscillator's flicker at 10 times") for line in lines)

    # without flicker the sensitivity is the worst channel's own figure
    figures, _ = grid_jitter(monkeypatch, tmp_path, 0.0)
    assert figures["jitter_ps_flicker10"] == pytest.approx(figures["jitter_ps"], rel=1e-12)


def search_table():
    import bands
    _, volts, freq = bands.read_table(CASES / "search_table_known.csv")
    return volts, freq


def table_measure(freq, asked=None):
    def measure(codes, taps):
        if asked is not None:
            asked.extend((code, tap) for code in codes for tap in taps)
        return {(code, tap): freq[code, tap] for code in codes for tap in range(4)}
    return measure


def test_band_search_codes_on_the_grid_and_a_percent_either_side():
    _, freq = search_table()
    asked = []
    codes, paths = lm.search_codes(table_measure(freq, asked))
    assert codes == [0, 1, 2, 3, 4, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16]
    assert set(codes) - {code for code, _ in asked} == {7}
    assert [paths[(ratio, 1)].kept for ratio in lm.CHANNELS] == [0, 2, 8, 11, 13]
    assert paths[(Fraction(96, 5), 1.01)].checked == [14, 15]
    assert paths[(Fraction(27, 2), 0.99)].kept == 1

    # code 15 is reached only by the raised target of the top channel
    alone, _ = lm.search_codes(table_measure(freq), reach=0)
    assert alone == [0, 1, 2, 3, 4, 7, 8, 9, 10, 11, 12, 13, 14, 16]


def near_tie(freq, ratio, code, above):
    """The code's mid-window mean half a percent above or below the channel's target."""
    freq = freq.copy()
    mean = float(ratio) / 4e-9 * (1.005 if above else 0.995)
    freq[code, 1:3] = [mean - 80e6, mean + 80e6]
    return freq


def off_by_counts(freq, codes, ratios=lm.CHANNELS):
    """Searches whose target is up to two counts in 256 off the table's that reach an unlisted code."""
    import search
    strays = []
    for ratio in ratios:
        for error in np.linspace(-2 / 256, 2 / 256, 41):
            path = search.follow_table(freq, float(ratio) / 4e-9 * (1 + error))
            if not set(path.codes + path.checked) <= set(codes):
                strays.append((ratio, error))
    return strays


@pytest.mark.parametrize("above", [True, False])
def test_a_near_tie_keeps_both_sides_in_the_table(above):
    _, freq = search_table()
    channel = Fraction(71, 4)
    freq = near_tie(freq, channel, 12, above)
    codes, paths = lm.search_codes(table_measure(freq), ratios=(channel,))
    kept = [paths[(channel, scale)].kept for scale in (0.99, 1, 1.01)]
    assert kept == ([10, 11, 12] if above else [10, 12, 12])
    assert codes == [8, 9, 10, 11, 12, 13, 14, 16]
    assert off_by_counts(freq, codes, (channel,)) == []

    # the target alone leaves the other side of the tie unmeasured
    alone, _ = lm.search_codes(table_measure(freq), ratios=(channel,), reach=0)
    assert off_by_counts(freq, alone, (channel,)) != []

    # and on the whole grid no search strays either
    codes, _ = lm.search_codes(table_measure(freq))
    assert off_by_counts(freq, codes) == []


def test_the_last_round_completes_every_code_reached_in_one_deck_a_tap(tmp_path, monkeypatch):
    import vco
    volts, freq = search_table()
    decks = []

    def measure_codes(codes, taps, folder, step, floors=None):
        tap, = taps
        decks.append((tap, sorted(codes), dict(floors or {})))
        return {(code, tap): vco.Run(code, tap, freq[code, tap], volts[tap], 0, 0, 0.5, 0) for code in codes}

    monkeypatch.setattr(vco, "measure_codes", measure_codes)
    oscillator = lm.OscillatorCodes(tmp_path)
    codes, _ = lm.search_codes(oscillator.measure)
    assert oscillator.codes() == codes
    assert sorted(oscillator.table()) == codes
    assert np.allclose(oscillator.table()[12][1], freq[12])

    # every (code, tap) once, the searches' mid taps a round at a time, then one deck a tap
    measured = [(code, tap) for tap, part, _ in decks for code in part]
    assert len(measured) == len(set(measured)) == 4 * len(codes)
    assert [part for tap, part, _ in decks[:4]] == [[16], [16], [8], [8]]
    last = decks[-4:]
    assert [tap for tap, _, _ in last] == [0, 1, 2, 3]
    assert last[0][1] == last[3][1] == codes
    assert last[1][1] == last[2][1] == [0, 7]

    # windows from the lowest tap read before, none for a code's first tap
    assert decks[0] == (1, [16], {}) and decks[2] == (1, [8], {})
    assert decks[1][2] == {16: pytest.approx(0.97 * freq[16, 1])}
    assert decks[3][2] == {8: pytest.approx(0.97 * freq[8, 1])}
    assert last[0][2] == {}
    assert last[1][2] == {0: pytest.approx(0.97 * freq[0, 0]), 7: pytest.approx(0.97 * freq[7, 0])}
    assert last[3][2] == {code: pytest.approx(0.97 * freq[code, 0]) for code in codes}


def test_a_missing_code_fails():
    import search
    _, freq = search_table()

    def without_code_9(codes, taps):
        return {(code, tap): freq[code, tap] for code in codes for tap in taps if code != 9}

    with pytest.raises(search.SearchError, match="code 9 tap 1"):
        lm.search_codes(without_code_9)
    with pytest.raises(lm.ModelError, match="vco 21"):
        lm.read_params(CASES / "params_partial.txt", [22, 21])


def listed_values(tmp_path, codes):
    """The nominal parameters with the oscillator of the known search table at the listed codes alone."""
    volts, freq = search_table()
    values = lm.read_params(NOMINAL)
    values["vco"] = {code: (volts, freq[code]) for code in codes}
    path = tmp_path / "listed.txt"
    lm.write_params(path, values, "known search table, listed codes")
    return lm.read_params(path, codes)


def test_the_parameter_file_lists_only_the_codes_measured(tmp_path):
    codes, _ = lm.search_codes(table_measure(search_table()[1]))
    values = listed_values(tmp_path, codes)
    assert sorted(values["vco"]) == codes
    with pytest.raises(lm.ModelError, match="vco 5"):
        lm.read_params(tmp_path / "listed.txt")


def test_the_spur_fractions_find_their_band_among_the_listed_codes(tmp_path):
    codes, _ = lm.search_codes(table_measure(search_table()[1]))
    bands = lm.check_spur_bands(listed_values(tmp_path, codes))
    assert [bands[ratio] for ratio in lm.FRACTIONS] == [8, 8, 8, 8, 8, 8, 9]
    every = lm.check_spur_bands(listed_values(tmp_path, range(32)))
    assert every == bands


@pytest.mark.parametrize("missing, fraction", [(7, "16\\+1/1024"), (9, "16\\+1/8")])
def test_a_spur_band_without_its_nearer_neighbour_fails(tmp_path, missing, fraction):
    # 16 + 1/1024 sits below code 8's window middle, so code 7 could be nearer, and 16 + 1/8 above it
    codes = [code for code in range(32) if code != missing]
    with pytest.raises(lm.ModelError, match=f"fraction {fraction} takes band 8 .* code {missing}"):
        lm.check_spur_bands(listed_values(tmp_path, codes))


def test_a_spur_fraction_outside_every_listed_band_fails(tmp_path):
    with pytest.raises(lm.ModelError, match="no band holds"):
        lm.check_spur_bands(listed_values(tmp_path, [0, 1, 2, 3]))


# runs that leave the rails

RAIL_LINE = ("[20000000] %Fatal: pll_analog.sv:326: Assertion failed in loop_top.analog.advance_to: pll_analog: "
             "vctl 0.777342 V is outside the rails at 2e-08 s")


def fake_binary(tmp_path, text, code):
    path = tmp_path / "fake_loop_top"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(0o755)
    return path


def test_only_the_rail_assertion_is_a_rail_failure(tmp_path):
    with pytest.raises(lm.RailError, match="outside the rails"):
        lm.logic_run(fake_binary(tmp_path, RAIL_LINE, 1), NOMINAL, CHANNEL, tmp_path, "rail")
    stopped = "%Fatal: pll_analog.sv:341: pll_analog: no divider edge within 1e-07 s"
    garbled = "enable_s 2e-07\nlocked_s 5.6e-05 band 12 trim nineteen\n"
    for text, code in ((stopped, 1), (garbled, 0), ("", 3)):
        with pytest.raises(lm.ModelError) as failure:
            lm.logic_run(fake_binary(tmp_path, text, code), NOMINAL, CHANNEL, tmp_path, "other")
        assert not isinstance(failure.value, lm.RailError)


def test_the_model_with_c2_a_thousand_times_small_leaves_the_rails(binary, tmp_path):
    # each pump pulse then drops Icp R1 straight onto vctl, about 0.28 V at trim 19
    params = tmp_path / "c2_slip.txt"
    params.write_text(NOMINAL.read_text().replace("c2_f 1.16e-12", "c2_f 1.16e-15"))
    values = lm.read_params(params)
    band, trim, _ = lm.static_codes(values, CHANNEL)
    n_int, n_frac = lm.channel_word(CHANNEL)
    with pytest.raises(lm.RailError):
        lm.run_static(params, band, trim, 0.55, lm.STEP, n_int, n_frac, 60, tmp_path, binary)
    record = lm.run_static(NOMINAL, band, trim, 0.55, lm.STEP, n_int, n_frac, 60, tmp_path, binary, name="nominal")
    assert np.max(record["vctl_v"]) < 0.7


def fake_bench(monkeypatch, tmp_path, logic_rails=(), step_rails=(), logic_garbled=(), step_garbled=(),
               spur_rails=()):
    """main() with the block measurements, the model's runs and the noise simulations replaced: the
    channels listed fail their logic or step run with the rail assertion or with a garbled output, and the
    fractions in spur_rails fail their spur run with the rail assertion."""
    import sys
    # without flicker a measured oscillator and one scaled by the carrier squared agree exactly
    stub_noise(monkeypatch, 0.0)
    values = lm.read_params(NOMINAL)
    notes = {"search_lines": [], "table_codes": list(range(32)), "pump_seed": 3, "pump_mismatch_pct": 1.2,
             "pump_curve_retried": 0}
    monkeypatch.setattr(sys, "argv", ["loop_model.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(lm, "measure_blocks", lambda folder, title, full_table=False: (NOMINAL, notes))
    monkeypatch.setattr(lm, "built", lambda: tmp_path / "loop_top")

    def logic_run(binary, params_path, ratio, folder, name, after_lock=lm.AFTER_LOCK):
        if ratio in logic_rails:
            raise lm.RailError(f"{name}: {RAIL_LINE}")
        if ratio in logic_garbled:
            raise lm.ModelError(f"{name}: the run printed no enable or end line")
        band, trim, vctl = lm.static_codes(values, ratio)
        return {"lock_time_s": 55e-6 + float(ratio) * 1e-8, "band": band, "trim": trim, "vctl": vctl,
                "locked_at_end": True, "lost": 0, "cal_fail": False}

    def step_difference(values, params_path, binary, folder, ratio, band, trim, vctl, name):
        if ratio in step_rails:
            raise lm.RailError(f"{name}: {RAIL_LINE}")
        if ratio in step_garbled:
            raise lm.ModelError(f"{name}_edges.txt: unparsed line 'X 1e-9'")
        return 5 + float(ratio) / 10

    monkeypatch.setattr(lm, "logic_run", logic_run)
    monkeypatch.setattr(lm, "step_difference", step_difference)
    def spur_run(values, params_path, binary, folder, ratio):
        if ratio in spur_rails:
            raise lm.RailError(f"spur_{lm.tag(ratio)}: {RAIL_LINE}")
        # the finer the fraction, the lower its spur: -40 dBc at 16 + 1/2, -59.96 dBc at 16 + 1/1024
        return -60.0 + 40.0 * float(ratio - 16), 1e6, -61.0 + 40.0 * float(ratio - 16), 8, 17

    monkeypatch.setattr(lm, "spur_run", spur_run)


def bench_figures(capsys):
    lm.main()
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, err


@pytest.mark.parametrize("logic_fails, step_fails, worst", [
    (Fraction(96, 5), Fraction(71, 4), Fraction(64, 5)),
    (Fraction(64, 5), Fraction(96, 5), Fraction(27, 2))])
def test_a_rail_failure_fails_its_figures_and_the_jitter_covers_the_rest(monkeypatch, tmp_path, capsys,
                                                                         logic_fails, step_fails, worst):
    fake_bench(monkeypatch, tmp_path)
    every, _ = bench_figures(capsys)
    assert every["cal_failures"] == 0 and every["step_failures"] == 0 and every["jitter_channels"] == 5
    assert every["step_difference_pct"] == pytest.approx(5 + 19.2 / 10, rel=1e-5)
    assert every["lock_time_us"] == pytest.approx(55 + 19.2e-2, rel=1e-5)

    fake_bench(monkeypatch, tmp_path, logic_rails=(logic_fails,), step_rails=(step_fails,))
    figures, err = bench_figures(capsys)
    assert figures["cal_failures"] == 1 and figures["step_failures"] == 1 and figures["jitter_channels"] == 4
    assert "lock_time_us" not in figures and "step_difference_pct" not in figures
    assert f"jitter_{lm.tag(logic_fails)}_ps" not in figures
    assert f"band_{lm.tag(logic_fails)}" not in figures and f"band_{lm.tag(step_fails)}" in figures
    others = [ratio for ratio in lm.CHANNELS if ratio != logic_fails]
    for ratio in others:
        name = f"jitter_{lm.tag(ratio)}_ps"
        assert figures[name] == pytest.approx(every[name], rel=1e-5)
    assert figures["jitter_ps"] == pytest.approx(max(every[f"jitter_{lm.tag(ratio)}_ps"] for ratio in others), rel=1e-5)
    assert figures["jitter_measured_channel"] == pytest.approx(float(worst), rel=1e-5)
    assert f"channel {lm.label(logic_fails)}: no lock" in err and "step run failed" in err
    assert figures["frac_spur_dbc"] == -40


def test_no_channel_locked_leaves_the_jitter_unmeasured(monkeypatch, tmp_path, capsys):
    # the bench still exits 0, so integrated_jitter reads as not measured and calibration fails
    fake_bench(monkeypatch, tmp_path, logic_rails=lm.CHANNELS)
    figures, err = bench_figures(capsys)
    assert figures["cal_failures"] == 5 and figures["jitter_channels"] == 0 and figures["step_failures"] == 0
    for name in ("jitter_ps", "pm_deg", "lock_time_us", "step_difference_pct", "jitter_ps_flicker10"):
        assert name not in figures
    assert "no grid channel locked" in err
    assert figures["frac_spur_dbc"] == -40 and figures["spur_failures"] == 0 and "cpu_s" in figures


@pytest.mark.parametrize("where", ["logic_garbled", "step_garbled"])
def test_a_garbled_model_output_still_stops_the_bench(monkeypatch, tmp_path, capsys, where):
    fake_bench(monkeypatch, tmp_path, **{where: (Fraction(71, 4),)})
    with pytest.raises(lm.ModelError) as failure:
        lm.main()
    assert not isinstance(failure.value, lm.RailError)


@pytest.mark.parametrize("c2_f", [1.16e-12, 1.16e-15])
def test_the_lock_point_is_the_filter_mean_not_its_ripple(binary, tmp_path, c2_f):
    # With C2 a thousand times small each pulse leaves Q / C2 on vctl, which put the control node 0.22 V
    # under the lock point at 12.8 at the instant the end line was printed. The filter's settled voltage
    # is where the table gives the carrier, within 2 mV at either C2.
    params = tmp_path / "c2.txt"
    params.write_text(NOMINAL.read_text().replace("c2_f 1.16e-12", f"c2_f {c2_f:.6e}"))
    values = lm.read_params(params)
    ratio = Fraction(64, 5)
    result = lm.logic_run(binary, params, ratio, tmp_path, "logic")
    assert result["lock_time_s"] is not None and result["lost"] == 0
    volts, freq = values["vco"][result["band"]]
    assert result["vctl"] == pytest.approx(np.interp(float(ratio) / values["ref_period_s"], freq, volts), abs=2e-3)


@pytest.mark.parametrize("fails", [Fraction(33, 2), 16 + Fraction(1, 1024)])
def test_a_spur_run_off_the_rails_leaves_the_spur_unmeasured_and_the_jitter_stands(monkeypatch, tmp_path, capsys,
                                                                                  fails):
    # the worst fraction in one case, the mildest in the other: either way the worst is not known
    fake_bench(monkeypatch, tmp_path, spur_rails=(fails,))
    figures, err = bench_figures(capsys)
    assert figures["spur_failures"] == 1
    assert "frac_spur_dbc" not in figures and "frac_spur_estimate_dbc" not in figures
    assert f"fraction {lm.label(fails)}: spur run failed" in err
    assert figures["jitter_channels"] == 5 and figures["jitter_ps"] > 0 and figures["cal_failures"] == 0
