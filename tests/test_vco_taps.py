import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

VOLTS = (0.30, 0.36, 0.44, 0.50)


def frequency(code, tap, iref=10e-6):
    """A band table that rises with code and vctl, its slope growing across the window."""
    rise = VOLTS[tap] - VOLTS[0]
    return 2.5e9 * 1.045 ** code * (1 + 0.6 * rise + 4.0 * rise ** 2) * (iref / 10e-6) ** 0.5


@pytest.fixture
def fake_bench(monkeypatch, tmp_path):
    """The vco bench with its decks replaced by the table above; returns the (codes, taps, label) asked for."""
    import bias_currents
    import spicerun
    import vco

    asked = []

    def measure_codes(codes, taps, folder=None, step=vco.COVERAGE_STEP, netlist=None, iref=vco.IREF, label="",
                      floors=None):
        asked.append((tuple(sorted(codes)), tuple(taps), label))
        return {(code, tap): vco.Run(code, tap, frequency(code, tap, iref), VOLTS[tap], 4.6e-3, 1.4e-5, 0.5, 1e-4)
                for code in codes for tap in taps}

    monkeypatch.setattr(vco, "measure_codes", measure_codes)
    monkeypatch.setattr(vco, "seed_figures", lambda folder, seed, pair, floors: (2.0e9, 9.0e9, 0.9))
    monkeypatch.setattr(vco, "devices", lambda: {"vco": 40})
    monkeypatch.setattr(vco, "seeded_header", lambda netlist=None: "")
    monkeypatch.setattr(bias_currents, "measure",
                        lambda headers, folder: {seed: dict(bias_currents.DESIGN) for seed in headers})
    monkeypatch.setattr(spicerun, "run_dir", lambda: tmp_path)
    monkeypatch.setattr(spicerun, "cpu_seconds", lambda: 0.0)
    return asked


def figures(capsys, all_taps):
    import vco

    vco.main(all_taps=all_taps)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_coverage_from_the_window_ends_matches_the_four_taps(fake_bench, capsys):
    ends = figures(capsys, False)
    asked_ends = list(fake_bench)
    fake_bench.clear()
    every = figures(capsys, True)
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min", "f_low_ghz_nominal", "f_high_ghz_nominal",
                 "overlap_min_nominal", "overlap_worst_code", "step_max_pct", "fine_range_min_pct", "kvco_code",
                 "kvco_mhz_per_v"):
        assert ends[name] == every[name], name
    assert float(ends["f_low_ghz_nominal"]) == pytest.approx(2.5)
    assert float(ends["f_high_ghz_nominal"]) == pytest.approx(frequency(31, 3) / 1e9, rel=1e-5)
    assert float(ends["f_high_ghz"]) == pytest.approx(9.0)

    # the middle taps run in the four-tap sweep alone, and the ends once the mid tap of the gain code
    codes = tuple(range(32))
    assert (codes, (0,), "") in asked_ends and (codes, (3,), "") in asked_ends
    assert not [taps for _, taps, _ in asked_ends if 2 in taps]
    kvco = int(ends["kvco_code"])
    assert ((kvco,), (1,), "mid_") in asked_ends
    assert ((kvco,), (1,), "mid_") not in fake_bench
    assert "gain_ratio_max" not in ends and "tap1_v" not in ends
    assert float(ends["tap3_v"]) == pytest.approx(VOLTS[3])


def test_the_four_tap_sweep_gives_the_gain_linearity(fake_bench, capsys):
    every = figures(capsys, True)
    rise = np.array(VOLTS) - VOLTS[0]
    shape = 1 + 0.6 * rise + 4.0 * rise ** 2
    local = np.diff(shape) / np.diff(VOLTS)
    average = (shape[-1] - shape[0]) / (VOLTS[-1] - VOLTS[0])
    assert float(every["gain_ratio_max"]) == pytest.approx(local.max() / average, rel=1e-5)
    assert float(every["gain_ratio_min"]) == pytest.approx(local.min() / average, rel=1e-5)
    assert float(every["gain_ratio_max"]) > 1 > float(every["gain_ratio_min"])


def test_unknown_arguments_stop_the_bench():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "vco.py"), "--all-tap"], capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert "unknown arguments --all-tap" in done.stderr


def test_the_table_names_the_taps_it_holds(fake_bench, capsys, tmp_path):
    import bands

    figures(capsys, False)
    codes, volts, freq = bands.read_table(tmp_path / "vco_table.csv")
    assert codes == list(range(32))
    assert volts == pytest.approx([VOLTS[0], VOLTS[3]])
    assert freq[5] == pytest.approx([frequency(5, 0), frequency(5, 3)])
    rows = (tmp_path / "vco_table.csv").read_text().splitlines()
    assert rows[1].startswith("0,0,") and rows[2].startswith("0,3,")


def test_tap_numbers_must_name_each_column_once(tmp_path):
    import bands

    freq = np.array([[1.0, 1.2], [1.1, 1.3]]) * 1e9
    with pytest.raises(bands.BandError):
        bands.write_table(tmp_path / "table.csv", [0, 1], [0.3, 0.5], freq, taps=[0])
    with pytest.raises(bands.BandError):
        bands.write_table(tmp_path / "table.csv", [0, 1], [0.3, 0.5], freq, taps=[3, 3])
